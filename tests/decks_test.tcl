#!/usr/bin/env tclsh
# decks_test: read_figures and expand of benches/decks.tcl on known inputs

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches decks.tcl]
set failures 0

proc check {label script expected} {
    global failures
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {![string match $expected $result]} {
        puts "FAIL $label: got {$result}, expected {$expected}"
        incr failures
    } else {
        puts "ok   $label"
    }
}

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

if {$failures} {
    puts "decks_test: $failures failures"
    exit 1
}
puts "decks_test: all passed"
