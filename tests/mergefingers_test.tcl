#!/usr/bin/env tclsh
# mergefingers_test: tools/mergefingers.tcl on known netlists

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools mergefingers.tcl]
source [file join $root tests check.tcl]

proc mos_lines {text} {
    set out {}
    foreach l [split $text "\n"] {
        if {[string match -nocase "x*sg13_lv_*" $l]} { lappend out $l }
    }
    return $out
}

# three fingers of one device (the second drawn with drain and source
# exchanged), one of another length, a capacitor and a MIM left alone
set net {.subckt t a b g vss
X1 a g b vss sg13_lv_nmos w=2u l=1u ad=1p as=3p pd=1u ps=3u
X2 b g a vss sg13_lv_nmos w=2u l=1u ad=3p as=1p pd=3u ps=1u
X3 a g b vss sg13_lv_nmos w=2u l=1u ad=2p as=2p pd=2u ps=2u
X4 a g b vss sg13_lv_nmos w=2u l=2u ad=2p as=2p pd=2u ps=2u
C1 a vss 1.5e-15
X5 a b cap_cmim w=10u l=10u
.ends t}
set m [merge_fingers $net]
check "fingers merged" {llength [mos_lines $m]} 2
check "merged line, junctions oriented and averaged" {lindex [mos_lines $m] 0} \
    "X1 a g b vss sg13_lv_nmos l=1u w=2u ad=1.33333e-12 pd=1.33333e-06 as=2.66667e-12 ps=2.66667e-06 m=3"
check "other length kept apart" {lindex [mos_lines $m] 1} \
    "X4 a g b vss sg13_lv_nmos l=2u w=2u ad=2e-12 pd=2e-06 as=2e-12 ps=2e-06"
check "capacitor kept" {regexp -line {^C1 a vss 1.5e-15$} $m} 1
check "MIM kept" {regexp -line {^X5 a b cap_cmim w=10u l=10u$} $m} 1
check "subckt lines kept" {list [regexp -line {^\.subckt t a b g vss$} $m] [regexp -line {^\.ends t$} $m]} {1 1}

# a different gate or bulk is another device; an existing m counts
set net2 "X1 a g b vss sg13_lv_pmos w=1u l=1u m=2\nX2 a g b vdd sg13_lv_pmos w=1u l=1u\nX3 a h b vss sg13_lv_pmos w=1u l=1u\nX4 b g a vss sg13_lv_pmos w=1u l=1u"
set m2 [mos_lines [merge_fingers $net2]]
check "bulk and gate separate" {llength $m2} 3
check "existing m added" {regexp {m=3$} [lindex $m2 0]} 1

# continuation lines
check "continuation joined" {llength [mos_lines [merge_fingers "X1 a g b vss sg13_lv_nmos w=1u\n+ l=1u\nX2 b g a vss sg13_lv_nmos w=1u l=1u"]]} 1

# garbled and missing input
check "garbled parameter" {merge_fingers "X1 a g b vss sg13_lv_nmos w=1u l=1u ad"} "error: unparsed parameter*"
check "no length" {merge_fingers "X1 a g b vss sg13_lv_nmos w=1u"} "error: X1 has no l"
check "bad number" {merge_fingers "X1 a g b vss sg13_lv_nmos w=1u l=1u ad=1q"} "error: not a number*"
check "no MOS" {merge_fingers "C1 a b 1f\n"} "error: no MOS instance found"
check "empty" {merge_fingers ""} "error: no MOS instance found"
check "missing file" {exec tclsh [file join $root tools mergefingers.tcl] /nonexistent/x.spice /tmp/mergefingers_out.spice} "error: *"

if {$failures} {
    puts "mergefingers_test: $failures failed"
    exit 1
}
puts "mergefingers_test: all passed"
