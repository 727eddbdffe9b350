#!/usr/bin/env tclsh
# drift_test: tools/drift.tcl on made-up parameter files with known f0 shifts

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools drift.tcl]
source [file join $root tests check.tcl]

set vvp [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build model cf_system.vvp]}]
set cases [file join $root tests cases model]
set cold [file join $cases params_cold.txt]
set mid [file join $cases params_example.txt]
set hot [file join $cases params_hot.txt]

# every f0 x0.97 at -20 C and x1.02 at 85 C: with the code held, f0 moves by
# exactly those ratios from where the calibration left it
set rows [drift_table $vvp [list $hot $cold $mid]]
proc pick {rows tcal t} {
    foreach row $rows {
        if {[lindex $row 0] == $tcal && [lindex $row 3] == $t} { return [format %.3f [lindex $row 5]] }
    }
    return none
}
check "nine rows" {llength $rows} 9
check "sorted by temperature" {lindex $rows 0 0} -20*
check "cal 27, held at 85" {pick $rows 27 85} 2.000
check "cal 27, held at -20" {pick $rows 27 -20} -3.000
check "cal 85, held at 27" {pick $rows 85 27} -1.961
check "cal -20, held at 85" {pick $rows -20 85} 5.155
check "no drift at the calibration" {pick $rows 85 85} 0.000
check "colder calibration, higher code" {expr {[lindex $rows 0 1] > [lindex $rows end 1]}} 1

# the worst error, whichever order
check "worst, large first" {worst_error {{27 31 0 27 -3.5 0} {27 31 0 85 2.1 2}}} -3.5
check "worst, large last" {worst_error {{27 31 0 27 2.1 0} {27 31 0 85 -3.5 2}}} -3.5

# missing and garbled inputs
check "one file" {drift_table $vvp [list $mid]} "error: need parameter files*"
check "missing file" {drift_table $vvp [list $mid [file join $cases nothere.txt]]} "error: no file*"
check "no temperature" {drift_table $vvp [list $mid [file join $cases params_notemp.txt]]} "error: *no temp_c"
check "garbled file" {drift_table $vvp [list $mid [file join $cases params_garbled.txt]]} "error: model run failed*"
check "missing model" {drift_table [file join $root build nomodel.vvp] [list $mid $hot]} "error: model run failed*"

if {$failures > 0} {
    puts "drift_test: $failures failed"
    exit 1
}
puts "drift_test: all passed"
