#!/usr/bin/env tclsh
# results_test: tools/results.tcl on a small project with known reports

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools results.tcl]
source [file join $root tests check.tcl]
set case [file join $root tests cases results]
set tmp [file join $root build test_results]
set reports {runs/top/report.json runs/blk/report.json}

proc slurp_file {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}
proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}
proc edit {path from to} {
    global tmp
    set path [file join $tmp $path]
    set text [slurp_file $path]
    if {[string first $from $text] < 0} { error "test: '$from' not in $path" }
    write_file $path [string map [list $from $to] $text]
}

# a fresh copy of the case, with pad's GDS (4 x 2.5 um) drawn by KLayout
file delete -force $tmp
file mkdir [file join $tmp gds]
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("pad")
cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 4000, 2500))
layout.write(sys.argv[1])
} [file join $tmp pad.gds]
proc fresh {} {
    global case tmp
    foreach path [glob -directory $tmp *] {
        if {[file tail $path] ne "pad.gds"} { file delete -force $path }
    }
    foreach path [glob -directory $case *] { file copy $path $tmp }
    file mkdir [file join $tmp gds]
    file copy [file join $tmp pad.gds] [file join $tmp gds pad.gds]
}
proc results {args} {
    global tmp reports
    set here [pwd]
    cd $tmp
    set code [catch {main [list -doc README.md -doc doc/datasheet.md signoff/top.toml {*}$args {*}$reports]} message]
    cd $here
    if {$code} { error $message }
    return ok
}

# known answer, and the same again on a second run
fresh
set expected [slurp_file [file join $case expected.md]]
check "run" {results} ok
check "README" {expr {[slurp_file [file join $tmp README.md]] eq $expected}} 1
check "second run" {results} ok
check "README unchanged" {expr {[slurp_file [file join $tmp README.md]] eq $expected}} 1
set datasheet [slurp_file [file join $tmp doc datasheet.md]]
check "datasheet results" {string match "*| ripple | Shift with ripple on VDD (stretch) | at most 5 | uV | 7.2 | - | - | stretch missed | extracted blk, rest schematic |*" $datasheet} 1
check "datasheet views" {string match "*| pad | yes | yes | not run | not run | not run | top | 10.0 * |*" $datasheet} 1
if {[slurp_file [file join $tmp README.md]] ne $expected} {
    puts "got:\n[slurp_file [file join $tmp README.md]]"
}

# extracted cells named only where the bench simulates them
set demo [dict create library {cells {blk pad}} cells {blk {extracted pex/blk.spice} pad {layout gds/pad.gds}} benches {deck {} own {cell {pad}}}]
check "deck sees the extracted cell" {extracted_cells $demo deck} blk
check "command without it" {extracted_cells $demo own} {}

# the status column, row by row
cd $tmp
set run [run_of runs/top/report.json]
set lines [rows_of $run [config_of signoff/top.toml] {tt ss_cold ff_hot} own]
cd $root
proc status {name} {
    global lines
    foreach line $lines {
        if {[lindex $line 0] eq $name} { return [lindex $line end-1] }
    }
}
check "met" {status gain} met
check "missed" {status noise} missed
check "stretch met" {status typ} "stretch met"
check "stretch missed" {status ripple} "stretch missed"
check "not measured" {status lost} "not measured"
check "own row" {status "power (own)"} met

# the worst sample as the report names it, first or last; ranges either way
check "worst last" {corner_text {{{tt sample 1} 1.74} {{tt sample 2} 9.34}} 9.34} "9.34 (worst of 2, sample 2)"
check "worst first" {corner_text {{{tt sample 1} 9.34} {{tt sample 2} 1.74}} 9.34} "9.34 (worst of 2, sample 1)"
check "negative worst" {corner_text {{{tt sample 1} -1} {{tt sample 2} -12.5}} -12.5} "-12.5 (worst of 2, sample 2)"
check "range rising" {corner_text {{{tt temp=0} 0.1} {{tt temp=50} 0.3}} 0.6} "0.1 to 0.3 (2 values)"
check "range falling" {corner_text {{{tt temp=0} 0.3} {{tt temp=50} -0.1}} 0.6} "-0.1 to 0.3 (2 values)"
check "statistic" {corner_text {{{tt, mean of 8 samples} 2.5}} 2.5} "2.5 (mean of 8 samples)"
check "one value" {corner_text {{tt 38.4912}} 38.4912} 38.491

# a figure missing from values.csv, or from the report; nothing is written
fresh
edit runs/top/spec/values.csv "gain,ss_cold,37.51,dB,schematic\n" ""
check "missing value" {results} "error: top: gain has 2 values in spec/values.csv, the report says 3"
check "README untouched" {expr {[slurp_file [file join $tmp README.md]] eq [slurp_file [file join $case README.md]]}} 1
fresh
edit runs/top/report.json "\"spec.noise\": 248.5,\n" ""
check "missing figure" {results} "error: top: noise has values in spec/values.csv, and no figure in the report"
fresh
edit runs/top/spec/values.csv "offset,tt sample 4,9.34" "offset,tt sample 4,9.43"
check "figure not among values" {results} "error: top: the figure of offset, 9.34, is not among its values"
fresh
edit runs/top/report.json {"spec.typ": 3.27,} ""
check "stretch figure missing" {results} "error: top: no figure spec.typ for the stretch met row"
fresh
edit runs/top/spec/values.csv "ripple,tt,7.2," "ripple,tt,7.2x,"
check "value not a number" {results} "error: runs/top/spec/values.csv: ripple at tt is '7.2x', not a number"

# garbled or missing reports
fresh
write_file [file join $tmp runs top report.json] [string range [slurp_file [file join $case runs top report.json]] 0 400]
check "garbled report" {results} "error: runs/top/report.json: not a readable report*"
fresh
write_file [file join $tmp runs top report.json] {{"version": "1.6c", "name": "top"}}
check "report without checks" {results} "error: runs/top/report.json: no verdict"
fresh
file delete [file join $tmp runs blk spec table.md]
check "no table" {results} "error: no runs/blk/spec/table.md"
fresh
edit runs/top/spec/table.md "| Chopped gain |" "| Gain |"
check "table of another configuration" {results} "error: top: spec/table.md has 'Gain' where the configuration has 'Chopped gain'"
fresh
set reports {runs/blk/report.json}
check "no report of the main configuration" {results} "error: no report of top"
set reports {runs/top/report.json runs/blk/report.json}

# a run whose spec check was left out says so in every cell
fresh
edit runs/top/report.json {"not_run": [],} {"not_run": ["spec"],}
edit runs/top/report.json "  \"spec\": \{" "  \"left_out\": \{"
check "spec not run" {results} ok
check "not run row" {string match "*| gain | Chopped gain | at least 35.5, at most 40.5 | dB | not run | not run | not run | not run | - |*" [slurp_file [file join $tmp README.md]]} 1
check "not run simulation" {string match "*| blk | yes | yes | pass | pass | fail | blk, top not run | 165.2 |*" [slurp_file [file join $tmp README.md]]} 1

# markers
fresh
edit doc/datasheet.md "<!-- views: end -->\n" ""
check "marker missing" {results} "error: doc/datasheet.md: no marker <!-- views: begin --> or <!-- views: end -->"
check "other document untouched" {expr {[slurp_file [file join $tmp README.md]] eq [slurp_file [file join $case README.md]]}} 1
fresh
edit README.md "<!-- views: begin -->\n" "<!-- views: begin -->\n<!-- views: begin -->\n"
check "marker twice" {results} "error: README.md: marker views twice"

# from the command line: exit 1 and a message
fresh
edit runs/blk/report.json "\"verdict\": \"FAIL\"," "\"verdict\": \"FAIL\""
cd $tmp
set code [catch {exec tclsh [file join $root tools results.tcl] signoff/top.toml {*}$reports} message]
cd $root
check "exit status" {list $code [lindex $::errorCode 0] [lindex $::errorCode 2]} {1 CHILDSTATUS 1}
check "message" {set message} "results.tcl: runs/blk/report.json: not a readable report*"

file delete -force $tmp
if {$failures > 0} {
    puts "results_test: $failures failed"
    exit 1
}
puts "results_test: all passed"
