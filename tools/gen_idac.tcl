#!/usr/bin/env tclsh
# gen_idac: type out cells/cf_idac.spice (then tools/junctions.tcl fills in the junctions)

# Each group is one device with one finger a unit (ng = units, no m=).
# The kit's mismatch scales with the whole device's W*L, so a group draws as
# its parallel units would, and the netlist keeps 17 devices instead of 190.
# Units of 40 um2 hold the step at the major carry within about 40% of an
# LSB at 3 sigma; K0 and the diode's units set the span that the corners and
# 3 sigma of mismatch need (doc/failures.md).
set offset_units 108
set diode_units 16
set unit_w 2
set unit_l 20

proc group {n} {
    global unit_w unit_l
    return "w=[expr {$n * $unit_w}]u l=${unit_l}u ng=$n"
}

# header
set header [string map [list @K0@ $offset_units @NREF@ $diode_units] {* cf_idac: 6-bit binary current DAC, IOUT = IREF/@NREF@*(@K0@+code) (typed out by tools/gen_idac.tcl, junctions by tools/junctions.tcl)

.subckt cf_idac VDD VSS IREF D5 D4 D3 D2 D1 D0 IOUT
XCB IREF IREF vg VSS sg13_lv_nmos w=1u l=2u ng=1 ; diode-connected cascode on the unit diodes: sets cs = vg via XCO
XCO IOUT IREF cs VSS sg13_lv_nmos w=9u l=2u ng=1 ; output cascode, 9x XCB's width for ~9x its current at mid code
}]

set out $header
append out "XR vg vg VSS VSS sg13_lv_nmos [group $diode_units] ; diode: $diode_units unit fingers\n"
append out "XSK cs VDD dk VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; always-on switch of the K0 group\n"
append out "XK dk vg VSS VSS sg13_lv_nmos [group $offset_units] ; K0 group: $offset_units unit fingers, always on\n"

# bits, MSB first: switch, then the unit group
set switch_w {5 2u 4 2u 3 1u 2 1u 1 0.5u 0 0.5u}
for {set b 5} {$b >= 0} {incr b -1} {
    set n [expr {1 << $b}]
    set plural [expr {$n > 1 ? "s" : ""}]
    append out "XS$b cs D$b db$b VSS sg13_lv_nmos w=[dict get $switch_w $b] l=0.13u ng=1 ; bit $b switch (drop << 10 mV at $n units)\n"
    append out "XB$b db$b vg VSS VSS sg13_lv_nmos [group $n] ; bit $b: $n unit finger$plural\n"
}

# wire loads
foreach net {vg cs dk db0 db1 db2 db3 db4 db5} {
    append out "Cw_$net $net VSS 2f ; estimated wire load until drawn\n"
}
append out ".ends cf_idac\n"

fconfigure stdout -translation lf -encoding utf-8
puts -nonewline $out
