#!/usr/bin/env tclsh
# cal_table_test: tools/cal_table.tcl on typed-in run logs of two corners

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
set runs [file join $root tests cases cal_table runs]
set tmp [file join $root build test_cal_table]
file delete -force $tmp
file mkdir $tmp

proc table {dir} {
    global root
    return [exec tclsh [file join $root tools cal_table.tcl] $dir]
}
# a copy of the runs with one log's line replaced
proc variant {name sample old new} {
    global runs tmp
    set dir [file join $tmp $name]
    file copy $runs $dir
    set log [file join $dir $sample run.log]
    set f [open $log]
    set text [read $f]
    close $f
    if {[string first $old $text] < 0} { error "$log: no $old" }
    set f [open $log w]
    puts -nonewline $f [string map [list $old $new] $text]
    close $f
    return $dir
}

# known table; the worst |f0 error| is the first sample's at ff_hot and the
# second's at tt, where the other sample's error is the larger signed value
check "known table" {table $runs} [string trim {
| corner | sample | code | cal_fail | f0 error (%) | Q | ring (mV pp) |
|---|---|---|---|---|---|---|
| ff_hot | 1 | 0 | 1 | +3.12 | 8.4 | 1.88 |
| ff_hot | 2 | 4 | 0 | -0.35 | 8.9 | 2.11 |
| tt | 1 | 27 | 0 | +0.42 | 10.3 | 3.20 |
| tt | 2 | 29 | 0 | -0.87 | 9.9 | 2.95 |

| corner | samples | worst f0 error (%) | cal_fail |
|---|---|---|---|
| ff_hot | 2 | +3.12 (sample 1) | 1 |
| tt | 2 | -0.87 (sample 2) | 0 |}]

# failures: exit 1 with the reason
check "missing figure" {table [variant missing tt_sample_2 "q_ring = 9.87\n" ""]} "*tt_sample_2*no figure q_ring*"
check "empty figure" {table [variant empty ff_hot_sample_1 "f0_signed_pct = 3.12" "f0_signed_pct = "]} "*no figure f0_signed_pct*"
check "garbled value" {table [variant garbled tt_sample_1 "ring_pp_mv = 3.204" "ring_pp_mv = 3.2O4"]} "*figure ring_pp_mv is not a number: 3.2O4*"
check "code not whole" {table [variant half ff_hot_sample_2 "code = 4\n" "code = 4.5\n"]} "*code 4.5 is not 0 to 63*"
check "ngspice error" {table [variant error tt_sample_1 "t_cal_ms" "Error: no such vector tdone\nt_cal_ms"]} "*ngspice: Error*"
file mkdir [file join $tmp nolog tt_sample_1]
check "missing log" {table [file join $tmp nolog]} "*no */tt_sample_1/run.log"
file mkdir [file join $tmp none]
check "no runs" {table [file join $tmp none]} "*no runs in*"
check "missing folder" {table [file join $tmp absent]} "*no folder*"
check "exit status" {catch {table [file join $tmp absent]} message options; lindex [dict get $options -errorcode] 2} 1

file delete -force $tmp
if {$failures > 0} {
    puts "cal_table_test: $failures failed"
    exit 1
}
puts "cal_table_test: all passed"
