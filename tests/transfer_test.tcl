#!/usr/bin/env tclsh
# transfer_test: benches/transfer.sp's reads on an ideal chain with known gains

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
set tmp [file join $root build test_transfer]
file delete -force $tmp
file mkdir $tmp

# the deck with the ideal chain (tests/cases/transfer/ideal.inc) in place of
# the front end; returns ngspice's output, or an error when it exits non-zero
proc run {g c2 tau {name run}} {
    global root tmp
    set f [open [file join $root benches transfer.sp]]
    set deck [read $f]
    close $f
    set harness ".include benches/cf_harness.inc\n.include benches/cf_logic.inc\n"
    if {[string first $harness $deck] < 0} { error "transfer.sp: harness includes not found" }
    set ideal ".param g=$g c2=$c2 tau=$tau\n.include [file join $root tests cases transfer ideal.inc]\n"
    set deck [string map [list $harness $ideal "VLOAD cload_a 0 0\n" ""] $deck]
    set sp [file join $tmp $name.sp]
    set f [open $sp w]
    puts -nonewline $f $deck
    close $f
    return [exec ngspice -b $sp 2>@1]
}
# a figure of the output: the value after "key = " on the line where "at = " holds
proc figure {log at key} {
    foreach line [split $log \n] {
        if {[regexp "^$at (.*)$" $line -> rest] && [regexp "$key = (\\S+)" $rest -> value]} {
            return $value
        }
    }
    error "no $at $key"
}
proc value {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> v]} { error "no $name" }
    return $v
}
proc db {x} { return [expr {20 * log10(abs($x)) * ($x < 0 ? -1 : 1)}] }

# linear, gain 80, LPF lag 1.125 ms (tt): every step reads 38.06 dB
set log [run 80 0 1.125e-3 linear]
check "lag" {expr {abs([value $log lpf_lag_ms] - 1.125) < 0.01}} 1
check "step at -4.75" {expr {abs([figure $log {step_at_mv = -4.75} step_gain_db] - [db 80]) < 0.01}} 1
check "step at +4.75" {expr {abs([figure $log {step_at_mv = 4.75} step_gain_db] - [db 80]) < 0.01}} 1
check "out at +5" {expr {abs([figure $log {vin_mv = 5} out_mv] - 400) < 0.5}} 1
check "out at -5" {expr {abs([figure $log {vin_mv = -5} out_mv] + 400) < 0.5}} 1

# compressed at +5, expanded at -5 (c2 = -400/V): unequal gains in both
# orders, and the worst step is the one at -4.75 mV
set log [run 80 -400 1.125e-3 curved]
check "large gain +5" {expr {abs([figure $log {large_at_mv = 5} gain_db] - [db 78]) < 0.01}} 1
check "large gain -5" {expr {abs([figure $log {large_at_mv = -5} gain_db] - [db 82]) < 0.01}} 1
check "step at +4.75" {expr {abs([figure $log {step_at_mv = 4.75} step_gain_db] - [db 76.2]) < 0.01}} 1
check "step at -4.75" {expr {abs([figure $log {step_at_mv = -4.75} step_gain_db] - [db 83.8]) < 0.02}} 1
check "worst step" {expr {abs([value $log step_worst_db] - [db 83.8]) < 0.02}} 1

# every step within 0.01 dB at tt's LPF (lag 1.125 ms) and 0.05 dB at
# ss_cold's (1.7 ms), against the secant of 80 v - 400 v^2 over the step
proc worst_step {log} {
    set worst 0.0
    foreach line [split $log \n] {
        if {[regexp {^step_at_mv = (\S+) step_gain_db = (\S+)} $line -> at read]} {
            set hi [expr {$at + 0.25}]
            set lo [expr {$at - 0.25}]
            set exact [db [expr {(80 * ($hi - $lo) - 0.4 * ($hi * $hi - $lo * $lo)) / 0.5}]]
            set worst [expr {max($worst, abs($read - $exact))}]
        }
    }
    return $worst
}
check "every step, tt LPF" {expr {[worst_step $log] < 0.01}} 1
set log [run 80 -400 1.7e-3 slow]
check "every step, ss_cold LPF" {expr {[worst_step $log] < 0.05}} 1

# an inverting chain reads negative gains
set log [run -80 0 1.125e-3 inverted]
check "inverted step" {expr {abs([figure $log {step_at_mv = 0.25} step_gain_db] + [db 80]) < 0.01}} 1

# no signal through the chain: OUT never crosses VOREF, the deck fails
check "dead chain" {run 0 0 1.125e-3 dead} "error: *does not cross VOREF*"

file delete -force $tmp
if {$failures > 0} {
    puts "transfer_test: $failures failed"
    exit 1
}
puts "transfer_test: all passed"
