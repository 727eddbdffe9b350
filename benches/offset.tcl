#!/usr/bin/env tclsh
# offset: input offset with this sample's calibrated code loaded (mode offset), or its shift under supply ripple (mode ripple)

set mode [lindex $argv 0]
if {$mode ni {offset ripple}} {
    puts stderr "usage: offset.tcl offset|ripple"
    exit 2
}
foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VREF PDK_ROOT} {
    if {![info exists env($var)]} {
        puts stderr "offset.tcl: $var is not set (run it as a signoff command bench)"
        exit 2
    }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vref $env(SIGNOFF_VREF)
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

source [file join $root benches decks.tcl]

# timing (s): settling before each 20-period window, windows of 1 ms; the
# ripple's two runs settle alike, so their difference needs less
set settle0 4e-3
set settle1 1e-3
set settle_ripple 2e-3
set ramp 50e-6
set window 1e-3

# code by the trim search, then the chopped gain estimate at that code
proc search_circuit {code} {
    return [static_circuit "offset trim search" $code]
}
set code [search_code $dir search_circuit]
set gain_control {
.control
op
* DC at the comparator's inputs (the followers), modulators held
let cmp_dc = (v(xtop.fp) - v(xtop.fn))*1e3
echo "cmp_dc_mv = $&cmp_dc"
ac lin 3 1 20k
* chopped gain: (8/pi^2) |n2 followers at 20 kHz| times the LPF's DC gain
let h20 = mag(v(xtop.fp) - v(xtop.fn))
let hlpf = mag(v(out) - v(voref))/mag(v(xtop.dp) - v(xtop.dn))
let ph = cph(v(xtop.fp) - v(xtop.fn))*180/pi
let lock_deg = ph[2] - ph[0] + 90
let gest = 8/pi^2*h20[2]*hlpf[0]
echo "gain_est = $&gest"
echo "lock_phase_deg = $&lock_deg"
.endc}
set result [ac_run $dir gain [search_circuit $code] $gain_control {gain_est lock_phase_deg cmp_dc_mv}]
set gain [dict get $result gain_est]
if {$gain <= 0} {
    puts stderr "offset.tcl: gain estimate $gain at code $code"
    exit 1
}

# the code's levels for code_load
set bitlevels {}
for {set k 0} {$k < 6} {incr k} {
    append bitlevels "VCI$k cin${k}_a 0 [expr {(($code >> $k) & 1) * $vdd}]\n"
}

# One transient with the code loaded; returns each window's mean of OUT -
# VOREF and the means of its two halves (NAME_early, NAME_late)
proc transient {name supply windows tend tmax accuracy} {
    global dir mode code bitlevels vdd
    set tran "* offset $mode, code $code loaded\n.param nclk=[expr {int($tend / 12.5e-6) + 4}]\n$supply\n"
    append tran "VTC tcp vcmi 0\nVLOAD cload_a 0 $vdd\n$bitlevels"
    append tran [circuit cf_logic.inc]
    append tran $accuracy
    append tran ".save v(out) v(voref)\n.control\ntran 0.5u $tend 0 $tmax\nlet vo = v(out) - v(voref)\n"
    set names {}
    foreach {window span} $windows {
        lassign $span a b
        set m [expr {($a + $b) / 2}]
        append tran "meas tran $window avg vo from=$a to=$b\n"
        append tran "meas tran ${window}a avg vo from=$a to=$m\n"
        append tran "meas tran ${window}b avg vo from=$m to=$b\n"
        append tran "echo \"$window = \$&$window\"\necho \"${window}_early = \$&${window}a\"\necho \"${window}_late = \$&${window}b\"\n"
        lappend names $window ${window}_early ${window}_late
    }
    append tran "rusage all\n.endc\n.end\n"
    return [run_deck $dir $name $tran $names]
}

# supply schedule and windows: the corner's own supply first, then whichever
# of 1.14 V and 1.32 V it is not, the code held throughout
if {$mode eq "offset"} {
    set levels [list $vdd]
    foreach level {1.14 1.32} {
        if {abs($level - $vdd) > 1e-6} { lappend levels $level }
    }
    set pwl "0 0 20u $vdd"
    set windows {}
    set t $settle0
    set previous $vdd
    foreach level $levels {
        if {$level != $previous} {
            append pwl " $t $previous [expr {$t + $ramp}] $level"
            set t [expr {$t + $ramp + $settle1}]
        }
        set name w[llength [dict keys $windows]]
        dict set windows $name [list $t [expr {$t + $window}]]
        dict set at $level $name
        set t [expr {$t + $window}]
        set previous $level
    }
    set runs [list tran [transient tran "VDD vdd 0 pwl($pwl)" $windows $t 1u ""]]
} else {
    # the same window without and with the ripple, each settled from
    # power-up. The rippled run needs reltol 1e-5: the shift is the ripple
    # rectified in the LPF's op-amp, about 15 uV at OUT, and at 1e-3 or 1e-4
    # the integration error of the 1 MHz is larger and moves with the step.
    set tend [expr {$settle_ripple + $window}]
    set windows [list w0 [list $settle_ripple $tend]]
    set quiet [transient quiet "VDD vdd 0 pwl(0 0 20u $vdd)" $windows $tend 1u ""]
    set supply "VDD vdd vrip pwl(0 0 20u $vdd)\nVRIP vrip 0 sin(0 20m 1meg)"
    set rippled [transient ripple $supply $windows $tend 0.05u ".option method=gear reltol=1e-5\n"]
    set runs [list quiet $quiet ripple $rippled]
}

# referred to the input by the search's gain estimate
proc uv {volts} { return [expr {$volts / $::gain * 1e6}] }
set settle 0
foreach {run out} $runs {
    foreach {name span} $windows {
        set drift [expr {abs([uv [dict get $out ${name}_late]] - [uv [dict get $out ${name}_early]])}]
        set settle [expr {max($settle, $drift)}]
    }
}
puts "code = $code"
puts "gain_est_db = [expr {20 * log10($gain)}]"
puts "lock_phase_deg = [dict get $result lock_phase_deg]"
puts "cmp_dc_mv = [dict get $result cmp_dc_mv]"
puts "settle_uv = $settle"
if {$mode eq "offset"} {
    set out [dict get $runs tran]
    set vos [uv [dict get $out w0]]
    set v114 [uv [dict get $out [dict get $at 1.14]]]
    set v132 [uv [dict get $out [dict get $at 1.32]]]
    puts "vos_signed_uv = $vos"
    puts "vos_114_uv = $v114"
    puts "vos_132_uv = $v132"
    puts "vos_uv = [expr {abs($vos)}]"
    puts "dvos_uv = [expr {abs($v132 - $v114)}]"
} else {
    set shift [expr {[uv [dict get $rippled w0]] - [uv [dict get $quiet w0]]}]
    puts "ripple_uv = [expr {abs($shift)}]"
}
