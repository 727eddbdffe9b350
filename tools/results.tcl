#!/usr/bin/env tclsh
# results: the results and views tables of the documents, from the reports of signoff run

package require json
package require csv

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set markers {results views}

# The rows of an included NAME.limits.toml are the locked ones. They go
# first, in the order in which signoff writes spec/table.md.
set read_config {
import json, sys, tomllib
def load(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)
config = load(sys.argv[1])
included = config.pop("include", [])
rows, corners, kind = [], [], config.get("kind", "")
for path in [included] if isinstance(included, str) else included:
    part = load(path)
    kind = kind or part.get("kind", "")
    rows += [row | {"locked": path.endswith(".limits.toml")} for row in part.get("spec", [])]
    corners += part.get("corner", [])
rows += [row | {"locked": False} for row in config.get("spec", [])]
corners += config.get("corner", [])
print(json.dumps({"kind": kind, "rows": rows, "corners": [corner["name"] for corner in corners],
                  "benches": {bench["name"]: bench for bench in config.get("bench", [])},
                  "library": config.get("library", {}), "cells": {cell["name"]: cell for cell in config.get("cell", [])}}))
}

set read_area {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2]) or layout.top_cell()
box = cell.dbbox()
print(box.width() * box.height())
}

proc slurp {path} {
    if {![file readable $path]} { error "no $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc number {value} {
    return [format %.5g $value]
}

proc config_of {path} {
    global python read_config
    if {![file readable $path]} { error "no configuration $path" }
    if {[catch {exec $python -c $read_config $path} text]} { error "$path: can't be read: $text" }
    return [json::json2dict $text]
}

# report.json, and whether its spec check ran
proc run_of {path} {
    if {[catch {json::json2dict [slurp $path]} report]} { error "$path: not a readable report: $report" }
    if {[catch {dict size $report}]} { error "$path: not a report" }
    foreach key {version name verdict release not_run figures checks} {
        if {![dict exists $report $key]} { error "$path: no $key" }
    }
    if {[dict exists $report early]} { error "$path: an early run, not a sign-off" }
    dict set report folder [file dirname $path]
    dict set report spec_ran [expr {[dict exists $report checks spec] && "spec" ni [dict get $report not_run]}]
    if {![dict get $report spec_ran] && "spec" ni [dict get $report not_run]} { error "$path: no spec check, and none left out" }
    return $report
}

proc item_of {run check name} {
    if {![dict exists $run checks $check items]} { return "" }
    foreach item [dict get $run checks $check items] {
        if {[dict get $item name] eq $name} { return $item }
    }
    return ""
}

proc note_of {run check prefix} {
    if {![dict exists $run checks $check notes]} { return "" }
    foreach note [dict get $run checks $check notes] {
        if {[string first $prefix $note] == 0} { return [string range $note [string length $prefix] end] }
    }
    return ""
}

proc figure_of {run name} {
    if {[dict exists $run figures $name]} { return [dict get $run figures $name] }
    return ""
}

# spec/table.md: row text, limit and unit
proc table_of {folder} {
    set path [file join $folder spec table.md]
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"} {
        error "$path: not signoff's specification table"
    }
    set table {}
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [split [string map {\\| \x01} $line] |] {string trim [string map {\x01 |} $cell]}]
        if {[llength $cells] != 10} { error "$path: garbled line '$line'" }
        lappend table [lrange $cells 1 8]
    }
    return $table
}

# spec/values.csv: {where value netlist} for each row
proc values_of {folder} {
    set path [file join $folder spec values.csv]
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path: not signoff's values" }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != 5} { error "$path: garbled line '$line'" }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} { error "$path: $row at $where is '$value', not a number" }
        dict lappend values $row [list $where $value $netlist]
    }
    return $values
}

proc corner_of {where} {
    return [lindex [split $where " ,"] 0]
}

# One cell from the values at one corner. Worst is the row's figure in the
# report, so the worst sample is the one that signoff judged.
proc corner_text {values worst} {
    set numbers [lmap value $values {lindex $value 1}]
    if {[regexp {, (\S+ of \d+ samples)$} [lindex $values 0 0] -> statistic]} {
        return "[join [lmap value $numbers {number $value}] " to "] ($statistic)"
    }
    if {[llength $values] == 1} { return [number [lindex $numbers 0]] }
    set count [llength $values]
    if {$worst ne ""} {
        foreach value $values {
            lassign $value where number
            if {[regexp {sample (\d+)$} $where -> sample] && $number == $worst} {
                return "[number $number] (worst of $count, sample $sample)"
            }
        }
    }
    set sorted [lsort -real $numbers]
    return "[number [lindex $sorted 0]] to [number [lindex $sorted end]] ($count values)"
}

proc limit_of {row} {
    set words {}
    foreach {key word} {min least max most} {
        if {[dict exists $row $key]} { lappend words "at $word [format %.7g [dict get $row $key]]" }
    }
    if {$words eq ""} { return "no limit" }
    return [join $words ", "]
}

# The status is the report's own. A binding row has an item and a stretch
# row a note, and a row with values has its figure.
proc status_of {run row} {
    set name [dict get $row name]
    if {[dict exists $row stretch] && [dict get $row stretch]} {
        set note [note_of $run spec "stretch row $name, "]
        if {[regexp {^([^:]+): (.*)$} $note -> word text]} {
            if {$word eq "not measured"} { return [list $word $text] }
            return [list "stretch $word" $text]
        }
        error "[dict get $run name]: no note on the stretch row $name"
    }
    set item [item_of $run spec $name]
    if {$item eq ""} { error "[dict get $run name]: no spec item $name" }
    set text [dict get $item text]
    if {[dict get $item status] eq "pass"} { return [list met $text] }
    if {[figure_of $run spec.$name] ne ""} { return [list missed $text] }
    if {[figure_of $run spec.$name.schematic] ne ""} {
        set item [item_of $run spec $name/schematic]
        set word [expr {$item ne "" && [dict get $item status] eq "pass" ? "met" : "missed"}]
        return [list "$word on the schematic" [dict get $item text]]
    }
    return [list "not measured" $text]
}

# The cells with an extracted netlist ([[cell]] extracted) that the bench
# simulates: a command bench's own cell list, a deck every library cell.
# signoff says "schematic" for a bench in which any cell has no layout.
proc extracted_cells {config bench} {
    set used [dict get $config library cells]
    if {[dict exists $config benches $bench cell]} {
        set used [dict get $config benches $bench cell]
    }
    set drawn {}
    foreach name $used {
        if {[dict exists $config cells $name extracted]} { lappend drawn $name }
    }
    return $drawn
}

proc netlist_text {run config row words} {
    set bench [lindex [split [dict get $row figure] .] 0]
    set commands [note_of $run spec "commands that simulate no corner: "]
    set names {}
    foreach word $words {
        if {$word eq "layout"} {
            lappend names extracted
        } elseif {$word eq "configured" && [string first "$bench (" $commands] >= 0} {
            lappend names "command, no corner"
        } elseif {$word eq "schematic" && [set drawn [extracted_cells $config $bench]] ne ""} {
            lappend names "extracted [join $drawn {, }], rest schematic"
        } else {
            lappend names $word
        }
    }
    return [join $names ", "]
}

# one line of the results table for each row of one configuration
proc rows_of {run config corners own_label} {
    set name [dict get $run name]
    set rows [dict get $config rows]
    set lines {}
    if {[dict get $run spec_ran]} {
        set table [table_of [dict get $run folder]]
        set values [values_of [dict get $run folder]]
        if {[llength $table] != [llength $rows]} {
            error "$name: spec/table.md has [llength $table] rows, the configuration [llength $rows]"
        }
    }
    set index -1
    foreach row $rows {
        incr index
        set label [dict get $row name]
        if {![dict get $row locked]} { set label "$label ($own_label)" }
        set about [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : "-"}]
        set limit [limit_of $row]
        if {![dict get $run spec_ran]} {
            lappend lines [list $label $about $limit $unit {*}[lrepeat [llength $corners] "not run"] "not run" -]
            continue
        }
        lassign [lindex $table $index] text limit
        set unit [lindex $table $index 3]
        if {$unit eq ""} { set unit - }
        if {$text ne $about} { error "$name: spec/table.md has '$text' where the configuration has '$about'" }
        lassign [status_of $run $row] status said
        set found [expr {[dict exists $values [dict get $row name]] ? [dict get $values [dict get $row name]] : {}}]
        if {$status eq "not measured"} {
            if {$found ne ""} { error "$name: [dict get $row name] has values in spec/values.csv, and no figure in the report" }
            lappend lines [list $label $about $limit $unit {*}[lrepeat [llength $corners] none] $status -]
            continue
        }

        # the report's figure and count of values against values.csv
        set worst [figure_of $run spec.[dict get $row name]]
        if {$worst eq ""} { set worst [figure_of $run spec.[dict get $row name].schematic] }
        if {$worst eq ""} { error "$name: no figure spec.[dict get $row name] for the $status row" }
        set count [expr {[regexp {; (\d+) values from } $said -> count] ? $count : 1}]
        if {[llength $found] != $count} {
            error "$name: [dict get $row name] has [llength $found] values in spec/values.csv, the report says $count"
        }
        if {[lsearch -exact -real -index 1 $found $worst] < 0} {
            error "$name: the figure of [dict get $row name], $worst, is not among its values"
        }
        set groups [dict create]
        foreach value $found {
            set corner [corner_of [lindex $value 0]]
            if {$corner ni $corners} { error "$name: [dict get $row name] has a value at [lindex $value 0], which is no corner" }
            dict lappend groups $corner $value
        }
        set cells {}
        foreach corner $corners {
            lappend cells [expr {[dict exists $groups $corner] ? [corner_text [dict get $groups $corner] $worst] : "-"}]
        }
        set words [lsort -unique [lmap value $found {lindex $value 2}]]
        lappend lines [list $label $about $limit $unit {*}$cells $status [netlist_text $run $config $row $words]]
    }
    return $lines
}

proc markdown {header lines} {
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach line $lines {
        append text "| [join [lmap cell $line {string map {| \\|} $cell}] { | }] |\n"
    }
    return $text
}

proc made_by {runs main_config} {
    set versions [lsort -unique [lmap run $runs {dict get $run version}]]
    set text "Written by `make results` from the reports of these runs (signoff [join $versions {, }]):\n\n"
    foreach run $runs {
        set config [file join [file dirname $main_config] [dict get $run name].toml]
        append text "- `signoff run $config[expr {[dict get $run release] ? " --release" : ""}]`, [dict get $run verdict]"
        if {[dict get $run not_run] ne ""} { append text ", with [join [dict get $run not_run] {, }] not run" }
        append text \n
    }
    return $text
}

proc results_block {runs configs corners main_config} {
    set lines {}
    foreach run $runs {
        set name [dict get $run name]
        set own [expr {$name eq [dict get [lindex $runs 0] name] ? "own" : "$name, own"}]
        lappend lines {*}[rows_of $run [dict get $configs $name] $corners $own]
    }
    set text "[made_by $runs $main_config]\n"
    append text [markdown [list row about limit unit {*}$corners status netlist] $lines]
    append text "
Rows marked own are the project's own, and the others are the locked
specification's. A dash marks a corner at which the row does not run, and
none a row that the run did not measure. The netlist is signoff's word for
the row's runs. Extracted is the layout's extraction, and schematic means
that some cell of the bench has no layout; where the bench also simulates
drawn cells from their extraction, they are named. Configured means that
every cell came from its configured netlist.
"
    return $text
}

proc drawn {config cell} {
    foreach entry [list [dict get $config library] [expr {[dict exists $config cells $cell] ? [dict get $config cells $cell] : {}}]] {
        foreach key {layout extracted} {
            if {[dict exists $entry $key]} { return [string map [list \{cell\} $cell] [dict get $entry $key]] }
        }
    }
    return ""
}

proc in_config {config cell} {
    set listed [expr {[dict exists $config library cells] ? [dict get $config library cells] : {}}]
    return [expr {$cell in $listed || [dict exists $config cells $cell]}]
}

proc view_text {runs check cell} {
    set words {}
    foreach run $runs {
        set item [item_of $run $check $cell]
        if {$item eq ""} continue
        lappend words [expr {[dict get $item status] eq "pass" ? "pass" : "fail"}]
    }
    if {$words eq ""} { return "not run" }
    return [join [lsort -unique $words] ", "]
}

proc views_block {runs configs main} {
    global python read_area
    set config [dict get $configs $main]
    set library [dict get $config library]
    set lines {}
    set measured 0
    foreach cell [dict get $library cells] {
        set schematic [string map [list \{cell\} $cell] [dict get $library schematic]]
        set line [list $cell [expr {[file exists $schematic] ? "yes" : "no"}]]
        set layout [expr {[dict exists $config cells $cell layout] ? [dict get $config cells $cell layout] : ""}]
        if {$layout eq ""} {
            lappend lines [concat $line no - - - - -]
            continue
        }
        lappend line yes
        foreach check {drc lvs pex} { lappend line [view_text $runs $check $cell] }

        # where the drawn cell was simulated from its extraction
        set where {}
        set idle {}
        foreach run $runs {
            set name [dict get $run name]
            set other [dict get $configs $name]
            if {![in_config $other $cell] || [drawn $other $cell] eq ""} continue
            if {![dict get $run spec_ran]} {
                lappend idle "$name not run"
            } elseif {[dict get $other kind] eq "models"} {
                lappend where $name
            } elseif {"layout" in [lmap value [concat {*}[dict values [values_of [dict get $run folder]]]] {lindex $value 2}]} {
                lappend where $name
            }
        }
        set where [concat $where $idle]
        lappend line [expr {$where eq "" ? "no" : [join $where ", "]}]

        set area ""
        foreach run $runs {
            if {[set area [figure_of $run $cell.area_um2]] ne ""} break
        }
        if {$area eq ""} {
            if {![file readable $layout]} { error "$cell: no area in the reports and no $layout" }
            if {[catch {exec $python -c $read_area $layout $cell} area] || ![string is double -strict $area]} {
                error "$cell: can't read the area of $layout: $area"
            }
            set area "[format %.1f $area] *"
            set measured 1
        } else {
            set area [format %.1f $area]
        }
        lappend lines [concat $line [list $area]]
    }
    set text "Written by `make results` from the same reports as the results table.\n\n"
    append text [markdown {cell schematic drawn DRC LVS extracted "simulated as extracted" "area (um^2)"} $lines]
    if {$measured} {
        append text "\nNo report gives the areas marked with an asterisk. They are the bounding\nbox of the GDS, read with KLayout.\n"
    }
    return $text
}

# the text between <!-- NAME: begin --> and <!-- NAME: end -->
proc replace_block {text name block path} {
    set begin "<!-- $name: begin -->"
    set end "<!-- $name: end -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < 0} { error "$path: no marker $begin or $end" }
    if {[string first $begin $text [expr {$first + 1}]] >= 0 || [string first $end $text [expr {$last + 1}]] >= 0} {
        error "$path: marker $name twice"
    }
    if {$last < $first} { error "$path: $end before $begin" }
    return "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$block[string range $text $last end]"
}

proc main {argv} {
    global markers
    set documents {}
    while {[lindex $argv 0] eq "-doc"} {
        lappend documents [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {$documents eq ""} { set documents {README.md doc/datasheet.md} }
    if {[llength $argv] < 2} { error "usage: tclsh tools/results.tcl ?-doc FILE ...? CONFIG REPORT ..." }
    set reports [lassign $argv main_config]
    set main [file rootname [file tail $main_config]]

    # the main configuration's run first, then the others by name
    set runs {}
    set configs [dict create]
    foreach path $reports {
        set run [run_of $path]
        set name [dict get $run name]
        if {[dict exists $configs $name]} { error "two reports of $name" }
        dict set configs $name [config_of [file join [file dirname $main_config] $name.toml]]
        lappend runs $run
    }
    if {![dict exists $configs $main]} { error "no report of $main" }
    set runs [lsort -command [list apply {{main a b} {
        set a [dict get $a name]
        set b [dict get $b name]
        expr {$a eq $main ? -1 : $b eq $main ? 1 : [string compare $a $b]}
    }} $main] $runs]

    set corners {}
    foreach run $runs {
        foreach corner [dict get $configs [dict get $run name] corners] {
            if {$corner ni $corners} { lappend corners $corner }
        }
    }
    set blocks [dict create results [results_block $runs $configs $corners $main_config] views [views_block $runs $configs $main]]

    # every document is checked before any is written
    set texts {}
    foreach path $documents {
        set text [slurp $path]
        foreach name $markers { set text [replace_block $text $name [dict get $blocks $name] $path] }
        lappend texts $text
    }
    foreach path $documents text $texts {
        set f [open $path.new w]
        puts -nonewline $f $text
        close $f
        file rename -force $path.new $path
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "results.tcl: $message"
        exit 1
    }
}
