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

if {$failures} {
    puts "decks_test: $failures failures"
    exit 1
}
puts "decks_test: all passed"
