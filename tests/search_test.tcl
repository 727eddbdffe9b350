#!/usr/bin/env tclsh
# search_test: benches/search.sp on a resonator whose f0 is known at every code

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches decks.tcl]
source [file join $root tests check.tcl]
set tmp [file join $root build test_search]
file delete -force $tmp
file mkdir $tmp

# the deck with the resonator (tests/cases/search/ideal.inc) in place of
# the harness, f0 = 20 kHz (k0 + code)/(k0 + crossing); RENAME is a string
# map on the resonator's text. Returns the figures, or an error from
# read_figures.
proc run {name k0 crossing {rename {}}} {
    global root tmp
    set sp [ideal_deck [file join $root benches search.sp] [file join $root tests cases search ideal.inc] \
        ".include benches/cf_harness.inc\n" ".param k0=$k0 crossing=$crossing q=5\n" \
        $rename [file join $tmp $name.sp] [list ".include benches/" ".include $root/benches/"]]
    return [read_figures [exec ngspice -b $sp 2>@1] {code margin_lsb lsb_pct f0_khz f0_err_pct end_code}]
}
# lsb_pct against 100/(k0 + code), relative
proc lsb_error {figures k0 code} {
    return [expr {abs([dict get $figures lsb_pct] * ($k0 + $code) / 100.0 - 1)}]
}
# f0 at the code found against 20 kHz (k0 + code)/(k0 + crossing), in kHz
proc f0_error {figures k0 crossing} {
    set code [dict get $figures code]
    return [expr {abs([dict get $figures f0_khz] - 20.0 * ($k0 + $code) / ($k0 + $crossing))}]
}
# the lock figure against the known f0 error, in per cent
proc lock_error {figures k0 crossing} {
    set code [dict get $figures code]
    set want [expr {abs(($k0 + $code) / double($k0 + $crossing) - 1) * 100}]
    return [expr {abs([dict get $figures f0_err_pct] - $want)}]
}

# f0 crosses 20 kHz between codes 25 and 26
set figures [run middle 107 25.5]
check "middle code" {dict get $figures code} 25
check "middle margin" {dict get $figures margin_lsb} 25
check "middle lsb" {expr {[lsb_error $figures 107 25] < 0.02}} 1
check "middle f0" {expr {[f0_error $figures 107 25.5] < 0.01}} 1
check "middle lock" {expr {[lock_error $figures 107 25.5] < 0.01}} 1
check "middle end" {dict get $figures end_code} 0

# a tenth of an LSB either side of 20 kHz at code 25
check "just under" {dict get [run under 107 25.1] code} 25
check "just over" {dict get [run over 107 24.9] code} 24

# near the top
set figures [run top 107 60.5]
check "top code" {dict get $figures code} 60
check "top margin" {dict get $figures margin_lsb} 3
check "top lsb" {expr {[lsb_error $figures 107 60] < 0.02}} 1
check "top lock" {expr {[lock_error $figures 107 60.5] < 0.01}} 1
check "top end" {dict get $figures end_code} 0

# f0 above 20 kHz at every code, and below at every code; at 63 the LSB is
# the step from 62
set figures [run bottom 107 -0.5]
check "bottom code" {dict get $figures code} 0
check "bottom margin" {dict get $figures margin_lsb} 0
check "bottom lsb" {expr {[lsb_error $figures 107 0] < 0.02}} 1
check "bottom lock" {expr {[lock_error $figures 107 -0.5] < 0.01}} 1
check "bottom end" {dict get $figures end_code} 1
set figures [run full 107 63.5]
check "full code" {dict get $figures code} 63
check "full margin" {dict get $figures margin_lsb} 0
check "full lsb" {expr {[lsb_error $figures 107 62] < 0.02}} 1
check "full lock" {expr {[lock_error $figures 107 63.5] < 0.01}} 1
check "full end" {dict get $figures end_code} 1

# f0 far below 20 kHz at the top code: the lock reads the whole error
set figures [run far 107 120]
check "far code" {dict get $figures code} 63
check "far lock" {expr {[lock_error $figures 107 120] < 0.05}} 1

# a smaller k0, a larger LSB
set figures [run coarse 20 40.5]
check "coarse code" {dict get $figures code} 40
check "coarse lsb" {expr {[lsb_error $figures 20 40] < 0.02}} 1
check "coarse lock" {expr {[lock_error $figures 20 40.5] < 0.01}} 1

# no node fp in the front end
check "fp missing" {run missing 107 25.5 {"EP fp " "EP fq "}} "error: ngspice: *"

file delete -force $tmp
if {$failures > 0} {
    puts "search_test: $failures failed"
    exit 1
}
puts "search_test: all passed"
