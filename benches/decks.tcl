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

# A transient deck (CIRCUIT, then CONTROL) with the configuration's method;
# where trap stops at an edge with "timestep too small", the same deck again
# with gear, the method of the chain and cal decks. Returns the figures and
# gear (0 or 1); any other failure is an error.
proc tran_run {dir name circuit control names} {
    lassign [try_deck $dir $name "$circuit\n$control" $names] status result
    if {$status eq "ok"} {
        return [dict replace $result gear 0]
    }
    set log ""
    if {![catch {open [file join $dir $name.log]} f]} {
        set log [read $f]
        close $f
    }
    if {![string match -nocase "*timestep too small*" $log]} {
        error $result
    }
    lassign [try_deck $dir ${name}_gear "$circuit\n.option method=gear\n$control" $names] status result
    if {$status ne "ok"} {
        error $result
    }
    return [dict replace $result gear 1]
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
# is first simulated for 0.15 ms from power-up, and the last node voltages go
# into the returned deck as .nodeset lines ahead of CONTROL. START, when
# given, is the circuit for the power-up run. The 0.1 us step cap keeps the
# ramp from stopping with "timestep too small" at ss_cold. Ngspice's .op
# from these nodesets lands within its tolerance of the 0.3 ms run's.
proc powered_deck {dir name circuit control {start ""}} {
    if {$start eq ""} { set start $circuit }
    run_deck $dir ${name}_up "$start\n.control\ntran 0.1u 0.15m 0.14m 0.1u\nset filetype=ascii\nwrite ${name}_up.raw\n.endc\n.end\n" {}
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

# AC on the calibration's test path: the thermocouple's ac off and 1 uA ac
# injected across TP - TN, which cf_chopin's selector passes on while CAL
# is high. The injection sees the divider's own resistance, as the chopped
# test voltage does, and moves no other tap of cf_refdiv (an ac on VREF
# would move VCMI, VCM1 and VCM2 too and shift the lag by up to 3 degrees).
set test_stimulus "alter @vtc\[acmag\]=0\nalter @itest\[acmag\]=1e-6\n"
set test_current 1e-6

# The chopper's differential output per ampere must be about the test
# divider's 10 kOhm between TP and TN (within a factor of 2 over the
# corners); far less means that CAL was not high and the selector passed
# nothing of the injection.
proc check_test_path {volts} {
    if {![string is double -strict $volts]} {
        error "test path: xtop.ap - xtop.an is no number: $volts"
    }
    set ohms [expr {$volts / $::test_current}]
    if {$ohms < 5e3 || $ohms > 20e3} {
        error "test path: xtop.ap - xtop.an is [format %.4g $ohms] Ohm times the injected current, not about 10 kOhm (is CAL high?)"
    }
    return $ohms
}

# Successive approximation of the 6-bit code: a bit is kept while the lag
# at 20 kHz exceeds 90 degrees (f0 low). LAG is a command prefix that
# returns the lag in degrees (negative) for a code.
proc successive_approximation {lag} {
    set code 0
    for {set bit 32} {$bit >= 1} {set bit [expr {$bit / 2}]} {
        set trial [expr {$code + $bit}]
        set degrees [{*}$lag $trial]
        if {![string is double -strict $degrees]} {
            error "lag at code $trial is not a number: $degrees"
        }
        if {$degrees < -90} {
            set code $trial
        }
    }
    return $code
}

# The calibration's criterion as a trim search: the followers' outputs fp,
# fn of cf_top lag the chopped test input by 90 degrees at 20 kHz at lock,
# read against 1 Hz. CIRCUIT is a command prefix that returns the circuit
# for a code with the modulators held, CAL high, the thermocouple as VTC
# and the injection across TP - TN as ITEST. NAME heads the decks' names.
proc search_code {dir circuit {name search}} {
    return [successive_approximation [list search_lag $dir $circuit $name]]
}

proc search_lag {dir circuit name code} {
    set control ".control\n$::test_stimulus"
    append control {ac lin 3 1 20k
let ph = cph(v(xtop.fp) - v(xtop.fn))*180/pi
let lag = ph[2] - ph[0]
let lag = lag - 360*(lag gt 0) + 360*(lag le -360)
let tin = mag(v(xtop.ap) - v(xtop.an))
let test_in = tin[2]
echo "lag_deg = $&lag"
echo "test_in = $&test_in"
.endc}
    set figures [ac_run $dir $name$code [{*}$circuit $code] $control {lag_deg test_in}]
    if {[catch {check_test_path [dict get $figures test_in]} message]} {
        error "search at code $code: $message"
    }
    return [dict get $figures lag_deg]
}

# Chopped gain from the core's own gain at 20 kHz (chopper outputs to the
# followers) and the LPF's DC gain: a square wave's fundamental is 4/pi of
# it, and the demodulator's average of a sine is 2/pi of its peak.
proc chopped_gain {core lpf} {
    foreach value [list $core $lpf] {
        if {![string is double -strict $value] || $value <= 0} {
            error "gain $value is no positive number"
        }
    }
    return [expr {8 / acos(-1)**2 * $core * $lpf}]
}

# The usual thermocouple input filter on the board, 1 kOhm more in each
# lead and 100 nF across INP - INN, put into the harness's lead lines
proc board_filter {circuit} {
    foreach {line filtered} [list "RTP tcp inp 700" "RTP tcp bp 700\nRBP bp inp 1k" \
                                  "RTN vcmi inn 300" "RTN vcmi bn 300\nRBN bn inn 1k"] {
        set pattern "^[join $line {\s+}]\\s*\$"
        if {[regsub -line -all $pattern $circuit $filtered circuit] != 1} {
            error "board filter: the circuit has no single line \"$line\""
        }
    }
    return "$circuit\nCBOARD inp inn 100n\n"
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
# operating point, 1 V ac on the thermocouple, CAL at the level cal (0 or 1)
proc static_circuit {title code {cal 0}} {
    set text "* $title, code $code\n.param nclk=1 cal=$cal"
    for {set k 0} {$k < 6} {incr k} {
        append text " b$k=[expr {($code >> $k) & 1}]"
    }
    append text "\nVDD vdd 0 dc $::vdd pwl(0 0 20u $::vdd)\nVTC tcp vcmi dc 0 ac 1\n"
    append text [circuit cf_static.inc]
    return $text
}
