#!/usr/bin/env tclsh
# decks_test: read_figures and expand of benches/decks.tcl on known inputs

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches decks.tcl]
source [file join $root tests check.tcl]

# known answer, the last line of a name wins, signs and exponents kept
set log "Circuit: offset\nw0                  =  -3.120000e-04\nw0 = -3.120000e-04\ncode = 31\ngain_est = 8.1e1\n"
check "known values" {dict get [read_figures $log {w0 code gain_est}] w0} -3.120000e-04
check "integer code" {dict get [read_figures $log {code}] code} 31
check "exponent kept" {dict get [read_figures $log {gain_est}] gain_est} 8.1e1
set log2 "x = 1\nx = 2\n"
check "last line wins" {dict get [read_figures $log2 {x}] x} 2

# missing and garbled figures, ngspice errors
check "missing figure" {read_figures $log {w0 w1}} "error: no figure w1 *"
check "garbled value" {read_figures "w0 = 1.2.3e\n" {w0}} "error: figure w0 is not a number*"
check "nan" {read_figures "w0 = nan\n" {w0}} "error: figure w0 is not a number*"
check "failed measure" {read_figures "w0 = 1\n meas tran w1 avg vo from=1 to=2 failed!\n" {w0}} "error: ngspice*"
check "timestep" {read_figures "doAnalyses: TRAN:  Timestep too small; time = 0.0139\nw0 = 1\n" {w0}} "error: ngspice*"
check "error line" {read_figures "Error: no such vector vo\nw0 = 1\n" {w0}} "error: ngspice*"
check "empty log" {read_figures "" {w0}} "error: no figure w0 *"
check "cosim file missing" {read_figures "/tmp/ci.ab/x.vvp: Unable to open input file.\nw0 = 1\n" {w0}} "error: ngspice*"
check "cosim counts" {read_figures "Instance: acal   Message: Warning: mismatched XSPICE/co-simulator input counts: 10/0.\nw0 = 1\n" {w0}} "error: ngspice*"

# d_cosim paths go through lowercase links in the run folder
set tmp [file join [pwd] build test_decks]
file delete -force $tmp
file mkdir $tmp
set vvp [file join $tmp Logic.VVP]
close [open $vvp w]
set linked [link_cosim $tmp Tran ".model a d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]\nR1 a 0 1\n"]
check "cosim link in text" {set linked} {*sim_args=\["./tran_cosim0.vvp"\]*R1 a 0 1*}
check "cosim link target" {file readlink [file join $tmp tran_cosim0.vvp]} $vvp
check "no cosim, text kept" {link_cosim $tmp x "R1 a 0 1\n"} "R1 a 0 1\n"
file delete -force $tmp

# expand: relative includes inlined, $ROOT put in, absolute ones kept
set tmp [file join [pwd] build decks_test]
file mkdir [file join $tmp sub]
set f [open [file join $tmp top.sp] w]; puts $f "* top\n.include sub/a.inc\n.include /abs/path.lib\nX sim_args=\[\"\$ROOT/build/x.vvp\"\]"; close $f
set f [open [file join $tmp sub a.inc] w]; puts $f "R1 a b 1k"; close $f
set text [expand [file join $tmp top.sp] $tmp]
check "include inlined" {string match "*R1 a b 1k*" $text} 1
check "absolute kept" {string match "*.include /abs/path.lib*" $text} 1
check "root put in" {string match "*$tmp/build/x.vvp*" $text} 1
check "missing include" {expand [file join $tmp missing.sp] $tmp} "error: couldn't open*"
file delete -force $tmp

# raw_last_voltages: the last point's node voltages, inner device nodes and
# currents left out; garbled and missing files fail
set raw [file join [pwd] build decks_test.raw]
file mkdir [file dirname $raw]
set f [open $raw w]
puts $f "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\nNo. Points: 2\nVariables:"
puts $f "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(n.x1.r#i1)\tvoltage\n\t3\ti(v1)\tcurrent"
puts $f "Values:\n 0\t0.0\n\t0.1\n\t0.2\n\t-1e-3\n 1\t1e-3\n\t0.55\n\t0.3\n\t-2e-3"
close $f
check "last point" {dict get [raw_last_voltages $raw] v(a)} 0.55
check "inner node out" {dict exists [raw_last_voltages $raw] v(n.x1.r#i1)} 0
check "current out" {dict size [raw_last_voltages $raw]} 1
set f [open $raw w]; puts $f "Title: t\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\tgarbage"; close $f
check "garbled raw" {raw_last_voltages $raw} "error: *not a number*"
set f [open $raw w]; puts $f "no header here"; close $f
check "not a raw file" {raw_last_voltages $raw} "error: *not an ngspice ASCII raw file"
file delete $raw
check "missing raw" {raw_last_voltages $raw} "error: couldn't open*"

# successive approximation on a resonator whose lag passes -90 degrees
# between codes 37 and 38 (8.8 degrees a code, as at tt); the ends and a
# garbled lag
proc resonator_lag {lock code} { expr {-90 - 8.8 * ($lock + 0.5 - $code)} }
check "search known code" {successive_approximation {resonator_lag 37}} 37
check "search code 0" {successive_approximation {resonator_lag -5}} 0
check "search code 63" {successive_approximation {resonator_lag 70}} 63
check "garbled lag" {successive_approximation {apply {code {return "-9x"}}}} "error: lag at code 32 is not a number*"

# the test path: 1 uA across about 10 kOhm passes (9.9 mV), a quarter of
# it, four times it, none (CAL low) and a garbled value fail
check "test path ratio" {format %.0f [check_test_path 9.9e-3]} 9900
check "test path a quarter" {check_test_path 2.5e-3} "error: test path:*"
check "test path four times" {check_test_path 40e-3} "error: test path:*"
check "test path off" {check_test_path 2e-6} "error: test path:*"
check "test path garbled" {check_test_path abc} "error: test path:*"

# search_code through a stand-in for ac_run: the stimulus must be the
# injection across TP - TN with CAL high, and a search with CAL low must fail
rename ac_run real_ac_run
proc ac_run {dir name circuit control names} {
    regexp {code (\d+)} $circuit -> code
    if {![regexp {^search(_filter_)?\d+$} $name]} { error "deck name $name" }
    set on [expr {[string match "*cal=1*" $circuit] && [string match {*alter @itest\[acmag\]=1e-6*} $control]
        && [string match {*alter @vtc\[acmag\]=0*} $control]}]
    return [dict create lag_deg [resonator_lag 41 $code] test_in [expr {$on * 9.9e-3}]]
}
proc fake_circuit {cal code} { return "* search, code $code\n.param cal=$cal\n" }
check "search through the test path" {search_code . {fake_circuit 1}} 41
check "search with CAL low" {search_code . {fake_circuit 0}} "error: search at code 32: test path:*"
check "search decks' names" {search_code . {fake_circuit 1} search_filter_} 41
rename ac_run {}
rename real_ac_run ac_run

# chopped gain, 8/pi^2 times the core's and the LPF's gains (the offset
# bench's tt figures); zero and garbled gains fail
check "chopped gain" {format %.3f [chopped_gain 45.0041 2.30226]} 83.984
check "chopped gain zero" {chopped_gain 0 2.3} "error: gain 0 is no positive number"
check "chopped gain garbled" {chopped_gain 45 2.3.1} "error: gain 2.3.1 is no positive number"

# static_circuit carries CAL and the code, and the board filter finds the
# harness's two lead lines in it; a circuit without them fails
set stdcells /kit/stdcells.spice
set vdd 1.2
array set env {SIGNOFF_HEADER /run/header.spice SIGNOFF_NETLIST /run/cells.spice}
set text [static_circuit "search" 37 1]
check "static CAL and code" {string match "*.param nclk=1 cal=1 b0=1 b1=0 b2=1 b3=0 b4=0 b5=1\n*" $text} 1
check "static CAL source" {string match "*VSCAL b_cal 0 {cal\*vdd}*" $text} 1
set board [board_filter $text]
check "board leads" {regexp {RTP tcp bp 700\nRBP bp inp 1k\n} $board} 1
check "board return lead" {regexp {RTN vcmi bn 300\nRBN bn inn 1k\n} $board} 1
check "board capacitor" {regexp {\nCBOARD inp inn 100n\n} $board} 1
check "board old lines gone" {regexp {RTP tcp inp|RTN vcmi inn} $board} 0
check "board without leads" {board_filter "RTP tcp inp 700\n"} "error: board filter: the circuit has no single line \"RTN vcmi inn 300\""
check "board twice" {board_filter $board} "error: board filter:*"

# tran_run through a stand-in for try_deck: a trap stop ("timestep too
# small" in the log) runs the deck again with gear; a stop for another
# reason, or a gear run that stops too, fails
set tmp [file join [pwd] build decks_tran]
file delete -force $tmp
file mkdir $tmp
rename try_deck real_try_deck
proc try_deck {dir name text names} {
    lappend ::decks $name
    set gear [string match "*\n.option method=gear\n.control*" $text]
    set f [open [file join $dir $name.log] w]
    if {[string match *gear* $::plan] && !$gear} {
        puts $f "doAnalyses: TRAN:  Timestep too small; time = 0.00833751"
    } elseif {$::plan eq "other"} {
        puts $f "Error: no such vector vo"
    }
    close $f
    if {$::plan eq "ok" || ($::plan eq "gear" && $gear)} {
        return [list ok [dict create w0 [lindex {-1.67628e-3 -1.67437e-3} $gear]]]
    }
    return [list failed "$name: stopped"]
}
set plan ok; set decks {}
check "tran, trap" {dict get [tran_run $tmp tran "* c\n" ".control\n" {w0}] w0} -1.67628e-3
check "tran, trap, one deck" {set decks} {tran}
check "tran, trap, no gear" {dict get [tran_run $tmp tran "* c\n" ".control\n" {w0}] gear} 0
set plan gear; set decks {}
check "tran, gear after a trap stop" {dict get [tran_run $tmp tran "* c\n" ".control\n" {w0}] w0} -1.67437e-3
check "tran, both decks" {set decks} {tran tran_gear}
check "tran, gear flagged" {dict get [tran_run $tmp tran "* c\n" ".control\n" {w0}] gear} 1
set plan other
check "tran, other stop fails" {tran_run $tmp tran "* c\n" ".control\n" {w0}} "error: tran: stopped"
set plan gear_stops
check "tran, gear stops too" {tran_run $tmp tran "* c\n" ".control\n" {w0}} "error: tran_gear: stopped"
rename try_deck {}
rename real_try_deck try_deck
file delete -force $tmp

if {$failures} {
    puts "decks_test: $failures failures"
    exit 1
}
puts "decks_test: all passed"
