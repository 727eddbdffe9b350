#!/usr/bin/env tclsh
# cal_test: benches/cal.sp's reads on known edges, code and ring-down

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches decks.tcl]
source [file join $root tests check.tcl]
set tmp [file join $root build test_cal]
file delete -force $tmp
file mkdir $tmp
set pi [expr {acos(-1)}]
set names {t_cal_ms code cal_fail f0_err_pct f0_signed_pct f0_khz q_ring ring_pp_mv}

# the deck with known waveforms (tests/cases/cal/ideal.inc) in place of the
# harness and the logic; RENAME is a string map on the waveforms' text.
# Returns the figures, or an error from read_figures.
proc run {name f0 q amplitude code fail done_at {rename {}}} {
    global root tmp names
    set sp [ideal_deck [file join $root benches cal.sp] [file join $root tests cases cal ideal.inc] \
        ".include benches/cf_harness.inc\n.include benches/cf_logic.inc\n" \
        ".param f0=$f0 q=$q amplitude=$amplitude code=$code fail=$fail done_at=$done_at\n" \
        $rename [file join $tmp $name.sp]]
    return [read_figures [exec ngspice -b $sp 2>@1] $names]
}

# peak to peak of amplitude exp(-decay t) sin(omega t) from its first
# minimum after 0.5 ms to the maximum that follows
proc ring_pp_mv {f0 q amplitude} {
    global pi
    set decay [expr {$pi * $f0 / $q}]
    set omega [expr {2 * $pi * $f0 * sqrt(1 - 1 / (4.0 * $q * $q))}]
    set phase [expr {atan($omega / $decay)}]
    set k [expr {int(ceil(($omega * 0.5e-3 - $phase) / $pi))}]
    if {$k % 2 == 0} { incr k }
    set t_min [expr {($phase + $k * $pi) / $omega}]
    set t_max [expr {$t_min + $pi / $omega}]
    return [expr {$amplitude * sin($phase) * (exp(-$decay * $t_min) + exp(-$decay * $t_max)) * 1e3}]
}
proc near {figures name value tolerance} {
    return [expr {abs([dict get $figures $name] - $value) <= $tolerance}]
}

# f0 1% high, Q 10, code 41 (101001), done 3.2 ms after reset
set figures [run high 20.2k 10 50m 41 0 3.27m]
check "high f0_err_pct" {near $figures f0_err_pct 1.0 0.02} 1
check "high f0_signed_pct" {near $figures f0_signed_pct 1.0 0.02} 1
check "high f0_khz" {near $figures f0_khz 20.2 0.004} 1
check "high q_ring" {near $figures q_ring 10 0.2} 1
check "high ring_pp_mv" {expr {abs([dict get $figures ring_pp_mv] / [ring_pp_mv 20.2e3 10 50e-3] - 1) < 0.01}} 1
check "high code" {dict get $figures code} 41
check "high cal_fail" {dict get $figures cal_fail} 0
check "high t_cal_ms" {near $figures t_cal_ms 3.2 0.001} 1

# f0 1% low, Q 20, code 50 (110010)
set figures [run low 19.8k 20 20m 50 0 2.57m]
check "low f0_err_pct" {near $figures f0_err_pct 1.0 0.02} 1
check "low f0_signed_pct" {near $figures f0_signed_pct -1.0 0.02} 1
check "low q_ring" {near $figures q_ring 20 0.4} 1
check "low ring_pp_mv" {expr {abs([dict get $figures ring_pp_mv] / [ring_pp_mv 19.8e3 20 20e-3] - 1) < 0.01}} 1
check "low code" {dict get $figures code} 50
check "low cal_fail" {dict get $figures cal_fail} 0
check "low t_cal_ms" {near $figures t_cal_ms 2.5 0.001} 1

# a failed calibration at code 63; code 21 (010101) with 41 and 50 gives
# each bit a pattern of its own
set figures [run failed 19.5k 10 50m 63 1 3.27m]
check "failed code" {dict get $figures code} 63
check "failed cal_fail" {dict get $figures cal_fail} 1
check "failed f0_signed_pct" {near $figures f0_signed_pct -2.5 0.02} 1
check "code 21" {dict get [run code21 20.2k 10 50m 21 0 3.27m] code} 21

# missing signals: no cal_done, no d3, no ring after the stop
check "no cal_done" {run done 20.2k 10 50m 41 0 3.27m {"VDONE cal_done" "VDONE cal_dome"}} "error: ngspice: *"
check "no d3" {run d3 20.2k 10 50m 41 0 3.27m {"VD3 d3" "VD3 e3"}} "error: ngspice: *"
check "no ring" {run ring 20.2k 10 0 41 0 3.27m} "error: ngspice: *"

file delete -force $tmp
if {$failures > 0} {
    puts "cal_test: $failures failed"
    exit 1
}
puts "cal_test: all passed"
