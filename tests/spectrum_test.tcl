#!/usr/bin/env tclsh
# spectrum_test: tools/spectrum.tcl on signals with known densities

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools spectrum.tcl]
source [file join $root tests check.tcl]

set pi [expr {acos(-1)}]
set n 1000
set dt 1e-3

# white noise, sigma 1 mV: one-sided density sigma*sqrt(2 dt) = 44.7 uV/rtHz
expr {srand(7)}
proc gauss {} {
    return [expr {sqrt(-2 * log(1 - rand())) * cos(2 * acos(-1) * rand())}]
}
set records {}
for {set r 0} {$r < 4} {incr r} {
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [expr {1e-3 * [gauss]}] }
    lappend records $x
}
set d [density $records $dt 1 100]
set power 0.0
foreach row $d { set power [expr {$power + [lindex $row 1] ** 2}] }
set mean [expr {sqrt($power / [llength $d])}]
check "white density" {expr {abs($mean / 44.72e-6 - 1) < 0.1}} 1
check "bin frequencies" {lindex $d 9 0} 10.0

# 1 mV sine on the 10 Hz bin: the bins around it hold A^2/2
set sine {}
for {set i 0} {$i < $n} {incr i} { lappend sine [expr {1e-3 * sin(2 * $pi * 10 * $i * $dt) + 0.5}] }
set d [density [list $sine] $dt 1 20]
set power 0.0
set peak {0 0}
foreach row $d {
    set power [expr {$power + [lindex $row 1] ** 2 / ($n * $dt)}]
    if {[lindex $row 1] > [lindex $peak 1]} { set peak $row }
}
check "sine power" {expr {abs($power / 0.5e-6 - 1) < 0.02}} 1
check "sine bin" {lindex $peak 0} 10.0
check "offset removed" {expr {[lindex $d 0 1] < 1e-6}} 1

# bands: power means of the bins inside each band, edges inclusive below
set rows {{0.1 1.0} {0.2 3.0} {0.3 2.0} {1.0 4.0}}
set b [bands $rows {0.1 0.3 0.3 2}]
check "band bins" {list [lindex $b 0 3] [lindex $b 1 3]} {2 2}
check "band power mean" {expr {abs([lindex $b 0 2] - sqrt(5.0)) < 1e-12}} 1
check "second band" {expr {abs([lindex $b 1 2] - sqrt(10.0)) < 1e-12}} 1
check "empty band" {bands $rows {2 3}} "error: no bin in 2 to 3 Hz"

# bad inputs
set tmp [file join $root build test_spectrum]
file mkdir $tmp
set f [open [file join $tmp garbled.txt] w]
puts $f "1.0\n2.0\nx3\n"
close $f
check "garbled record" {read_record [file join $tmp garbled.txt]} "error: *not a number*"
check "missing record" {read_record [file join $tmp none.txt]} "error: no record*"
check "unequal records" {density [list [lrange $sine 0 99] [lrange $sine 0 98]] $dt 1 10} "error: records of unequal length"
check "above Nyquist" {density [list [lrange $sine 0 99]] $dt 1 50} "error: bin 50 is above*"

if {$failures > 0} {
    puts "spectrum_test: $failures failed"
    exit 1
}
puts "spectrum_test: all passed"
