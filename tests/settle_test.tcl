#!/usr/bin/env tclsh
# settle_test: benches/settle.sp's reads on a known decay after cal_done

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches decks.tcl]
source [file join $root tests check.tcl]
set tmp [file join $root build test_settle]
file delete -force $tmp
file mkdir $tmp
set names {t_done_ms settle_ms step_uv final_uv drift_uv}

# the deck with known waveforms (tests/cases/settle/ideal.inc) in place of
# the harness and the logic, 38 dB of gain; RENAME is a string map on the
# waveforms' text. Returns the figures, or an error from read_figures.
proc run {name done_at final amplitude tau {rename {}}} {
    global root tmp names
    set sp [ideal_deck [file join $root benches settle.sp] [file join $root tests cases settle ideal.inc] \
        ".include benches/cf_harness.inc\n.include benches/cf_logic.inc\n" \
        ".param done_at=$done_at final=$final amplitude=$amplitude tau=$tau\n" \
        $rename [file join $tmp $name.sp]]
    return [read_figures [exec ngspice -b $sp 2>@1] $names]
}

# settling time of amplitude exp(-t/tau) into the band of 25 uV at 38 dB,
# with the 100 uV ripple either side of the band's edge
set band [expr {25e-6 * pow(10, 38 / 20.0)}]
proc settle_bounds {amplitude tau} {
    global band
    set a [expr {abs($amplitude)}]
    return [list [expr {$tau * log($a / ($band + 1e-4)) * 1e3}] [expr {$tau * log($a / ($band - 1e-4)) * 1e3}]]
}
proc within {figures amplitude tau} {
    lassign [settle_bounds $amplitude $tau] low high
    set value [dict get $figures settle_ms]
    return [expr {$value >= $low && $value <= $high}]
}
proc near {figures name value tolerance} {
    return [expr {abs([dict get $figures $name] - $value) <= $tolerance}]
}

# a 30 mV step up, tau 1 ms: settles in about 2.7 ms
set figures [run up 5.66m 2m 30m 1m]
check "up settle_ms" {within $figures 30e-3 1e-3} 1
check "up t_done_ms" {near $figures t_done_ms 5.66 0.001} 1
check "up step_uv" {expr {abs([dict get $figures step_uv] / (30.1e-3 / pow(10, 1.9) * 1e6) - 1) < 0.01}} 1
check "up final_uv" {near $figures final_uv [expr {2e-3 / pow(10, 1.9) * 1e6}] 0.5} 1
check "up drift_uv" {expr {[dict get $figures drift_uv] < 0.5}} 1

# the same step down, and a slower one
check "down settle_ms" {within [run down 5.66m 2m -30m 1m] -30e-3 1e-3} 1
set figures [run slow 5.66m -1m 30m 1.25m]
check "slow settle_ms" {within $figures 30e-3 1.25e-3} 1
check "slow final_uv" {near $figures final_uv [expr {-1e-3 / pow(10, 1.9) * 1e6}] 0.5} 1

# a step inside the band: settled at cal_done
check "inside settle_ms" {expr {[dict get [run inside 5.66m 0 1m 1m] settle_ms] == 0}} 1

# a decay that has not ended by the end of the run shows as drift
check "unsettled drift_uv" {expr {[dict get [run unsettled 5.66m 0 30m 4m] drift_uv] > 5}} 1

# no node out
check "out missing" {run missing 5.66m 0 30m 1m {"BOUT out " "BOUT outx "}} "error: *"

file delete -force $tmp
if {$failures > 0} {
    puts "settle_test: $failures failed"
    exit 1
}
puts "settle_test: all passed"
