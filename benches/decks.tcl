# decks.tcl: write an ngspice deck, run it, read back the figures it prints

# Inline every relative .include of a bench file (ngspice would look for it
# beside the deck, in the run folder) and put the project root in for $ROOT.
proc expand {path root} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set text ""
    foreach line $lines {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> inc] && [file pathtype $inc] eq "relative"} {
            append text [expand [file join $root $inc] $root]
        } else {
            append text [string map [list {$ROOT} $root] $line] \n
        }
    }
    return $text
}

# Figures are the last "name = number" line of each name. A missing name,
# a value that is no number, or an ngspice error fails the run.
proc read_figures {log names} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR)\y|failed!|[Tt]imestep too small|interrupted|can not be reused|Unable to open input file|co-simulator (input|output) counts} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no figure $name in the log"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "figure $name is not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

# ngspice lowercases a model line, so each d_cosim file is given to it
# through a link with a lowercase name in the run folder
proc link_cosim {dir name text} {
    set out ""
    set k 0
    while {[regexp -indices {sim_args=\["(/[^"]+)"\]} $text -> span]} {
        lassign $span a b
        set link [string tolower ${name}_cosim$k.vvp]
        file delete [file join $dir $link]
        file link -symbolic [file join $dir $link] [string range $text $a $b]
        append out [string range $text 0 [expr {$a - 1}]] ./$link
        set text [string range $text [expr {$b + 1}] end]
        incr k
    }
    return $out$text
}

# Runs a deck; returns {ok FIGURES} or {failed REASON}. Gmin and source
# stepping that both fail count as a failure even when ngspice goes on with
# a transient operating point, whose state can be a wrong one.
proc try_deck {dir name text names} {
    set deck [file join $dir $name.sp]
    set text [link_cosim $dir $name $text]
    set f [open $deck w]
    puts -nonewline $f $text
    close $f
    set log [file join $dir $name.log]
    if {[catch {exec -ignorestderr sh -c "cd [list $dir] && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        return [list failed "ngspice failed on $deck: $message"]
    }
    set f [open $log]
    set text [read $f]
    close $f
    if {[regexp {source stepping failed} $text]} {
        return [list failed "$deck: no DC operating point by gmin or source stepping"]
    }
    if {[catch {read_figures $text $names} result]} {
        return [list failed "$deck: $result"]
    }
    return [list ok $result]
}

proc run_deck {dir name text names} {
    lassign [try_deck $dir $name $text $names] status result
    if {$status ne "ok"} {
        puts stderr $result
        exit 1
    }
    return $result
}

# Node voltages at the last point of an ngspice ASCII raw file, as a dict
# from "v(node)" to the value; a device's inner nodes (names with #) are left
# out. A file that is not such a raw file fails.
proc raw_last_voltages {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set count -1
    set start -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {$line eq "Variables:"} { set start [expr {$i + 1}] }
        if {$line eq "Values:"} { set values [lrange $lines [expr {$i + 1}] end]; break }
    }
    if {$count < 1 || $start < 0 || ![info exists values]} {
        error "$path: not an ngspice ASCII raw file"
    }
    set names {}
    set kinds {}
    foreach line [lrange $lines $start [expr {$start + $count - 1}]] {
        set fields [split [string trim $line] \t]
        if {[llength $fields] < 3} { error "$path: garbled variable line: $line" }
        lappend names [lindex $fields 1]
        lappend kinds [lindex $fields 2]
    }
    set numbers {}
    foreach line $values {
        set fields [split [string trim $line] \t]
        if {[llength $fields] == 0 || [lindex $fields end] eq ""} continue
        lappend numbers [lindex $fields end]
    }
    if {[llength $numbers] < $count} { error "$path: fewer values than variables" }
    set last [lrange $numbers end-[expr {$count - 1}] end]
    set result [dict create]
    foreach name $names kind $kinds value $last {
        if {![string is double -strict $value]} { error "$path: $name is not a number: $value" }
        if {$kind eq "voltage" && [string first # $name] < 0} {
            dict set result $name $value
        }
    }
    return $result
}

# A deck whose operating point is found from power-up: CIRCUIT (title line,
# includes, elements; its supplies carry a dc value and a pwl ramp from zero)
# is first simulated for 0.3 ms from power-up, and the last node voltages go
# into the returned deck as .nodeset lines ahead of CONTROL. START, when
# given, is the circuit for the power-up run. The 0.1 us step cap keeps the
# ramp from stopping with "timestep too small" at ss_cold.
proc powered_deck {dir name circuit control {start ""}} {
    if {$start eq ""} { set start $circuit }
    run_deck $dir ${name}_up "$start\n.control\ntran 0.1u 0.3m 0.29m 0.1u\nset filetype=ascii\nwrite ${name}_up.raw\n.endc\n.end\n" {}
    if {[catch {raw_last_voltages [file join $dir ${name}_up.raw]} state]} {
        puts stderr "$name: $state"
        exit 1
    }
    set nodesets ""
    dict for {node value} $state {
        append nodesets ".nodeset $node=$value\n"
    }
    return "$circuit\n$nodesets$control\n.end\n"
}

# An AC deck run as it is, and again from a power-up operating point if
# ngspice finds none by itself (ss_cold); with ::powerup_first set, from the
# power-up at once (a failed .op of the whole loop took 11 minutes)
set powerup_first 0
proc ac_run {dir name circuit control names {start ""}} {
    if {!$::powerup_first} {
        lassign [try_deck $dir $name "$circuit\n$control\n.end\n" $names] status result
        if {$status eq "ok"} {
            return $result
        }
    }
    return [run_deck $dir ${name}_p [powered_deck $dir $name $circuit $control $start] $names]
}

# The calibration's criterion as a trim search: n2 (the followers' outputs
# fp, fn of cf_top) lags the thermocouple by 90 degrees at 20 kHz at lock;
# a bit is kept while f0 is low (more lag). CIRCUIT is a command prefix that
# returns the circuit for a code, with the modulators held and VTC ac 1.
proc search_code {dir circuit} {
    set control {
.control
ac lin 3 1 20k
let ph = cph(v(xtop.fp) - v(xtop.fn))*180/pi
let lag = ph[2] - ph[0]
let lag = lag - 360*(lag gt 0) + 360*(lag le -360)
echo "lag_deg = $&lag"
.endc}
    set code 0
    for {set bit 32} {$bit >= 1} {set bit [expr {$bit / 2}]} {
        set trial [expr {$code + $bit}]
        set lag [dict get [ac_run $dir search$trial [{*}$circuit $trial] $control {lag_deg}] lag_deg]
        if {$lag < -90} {
            set code $trial
        }
    }
    return $code
}

# The whole front end in the bench harness, with the calibration logic
# (cf_logic.inc) or static logic levels (cf_static.inc); needs ::root,
# ::stdcells and the signoff header and netlist.
proc circuit {logic} {
    global root stdcells
    set text "\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n.include $stdcells\n"
    append text [expand [file join $root benches cf_harness.inc] $root]
    append text [expand [file join $root benches $logic] $root]
    return $text
}

# AC circuit at a code: modulators held, supply ramped for a power-up
# operating point, 1 V ac on the thermocouple
proc static_circuit {title code} {
    set text "* $title, code $code\n.param nclk=1"
    for {set k 0} {$k < 6} {incr k} {
        append text " b$k=[expr {($code >> $k) & 1}]"
    }
    append text "\nVDD vdd 0 dc $::vdd pwl(0 0 20u $::vdd)\nVTC tcp vcmi dc 0 ac 1\n"
    append text [circuit cf_static.inc]
    return $text
}
