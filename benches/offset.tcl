#!/usr/bin/env tclsh
# offset: input offset with the calibration's code loaded

set mode [lindex $argv 0]
if {$mode ni {offset next ripple board}} {
    puts stderr "usage: offset.tcl offset|next|ripple|board"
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

# mode board: 1 mV on the thermocouple after a zero-input window, read
# 8 ms after its ramp, as the LPF's 200 Hz settles to 0.1% in about 7.8 ms
set vstep 1e-3
set settle_gain 8e-3

# the search's circuit at a code: test path (CAL high), modulators held
proc search_circuit {filter code} {
    set text [static_circuit "offset trim search" $code 1]
    if {$filter} {
        set text [board_filter $text]
    }
    return $text
}

# chopped gain estimate at the found code: the lock's phase on the test
# path, then, with CAL low as in operation, the core's own gain at 20 kHz
# (the chopper's outputs to the followers, which no filter before the pins
# moves) and the LPF's DC gain. With CAL high the demodulator is open and
# the core's gain reads about 1% high.
set gain_control ".control\n$test_stimulus"
append gain_control {ac lin 3 1 20k
let ph = cph(v(xtop.fp) - v(xtop.fn))*180/pi
let lag = ph[2] - ph[0]
let lag = lag - 360*(lag gt 0) + 360*(lag le -360)
let lock_deg = lag + 90
echo "lock_phase_deg = $&lock_deg"
alter @vscal[dc]=0
alter @itest[acmag]=0
alter @vtc[acmag]=1
op
* DC at the comparator's inputs (the followers), modulators held
let cmp_dc = (v(xtop.fp) - v(xtop.fn))*1e3
echo "cmp_dc_mv = $&cmp_dc"
ac lin 3 1 20k
let hcore = mag(v(xtop.fp) - v(xtop.fn))/mag(v(xtop.ap) - v(xtop.an))
let core_gain = hcore[2]
let hlpf = mag(v(out) - v(voref))/mag(v(xtop.dp) - v(xtop.dn))
let lpf_gain = hlpf[0]
echo "core_gain = $&core_gain"
echo "lpf_gain = $&lpf_gain"
.endc}

proc gain_estimate {name filter code} {
    global dir gain_control
    set result [ac_run $dir $name [search_circuit $filter $code] $gain_control {core_gain lpf_gain lock_phase_deg cmp_dc_mv}]
    if {[catch {chopped_gain [dict get $result core_gain] [dict get $result lpf_gain]} gain]} {
        puts stderr "offset.tcl: $gain at code $code"
        exit 1
    }
    dict set result gain $gain
    dict set result code $code
    return $result
}

# The front end with the logic and this code loaded through code_load
proc loaded_circuit {code supply input filter} {
    global vdd
    set text "$supply\n$input\nVLOAD cload_a 0 $vdd\n"
    for {set k 0} {$k < 6} {incr k} {
        append text "VCI$k cin${k}_a 0 [expr {(($code >> $k) & 1) * $vdd}]\n"
    }
    append text [circuit cf_logic.inc]
    if {$filter} {
        set text [board_filter $text]
    }
    return $text
}

# One transient; returns each window's mean of OUT - VOREF and the means of
# its two halves (NAME_early, NAME_late)
proc transient {name code circuit windows tend tmax accuracy} {
    global dir mode
    set tran "* offset $mode, code $code loaded\n.param nclk=[expr {int($tend / 12.5e-6) + 4}]\n$circuit"
    set control ".save v(out) v(voref)\n.control\ntran 0.5u $tend 0 $tmax\nlet vo = v(out) - v(voref)\n"
    set names {}
    foreach {window span} $windows {
        lassign $span a b
        set m [expr {($a + $b) / 2}]
        append control "meas tran $window avg vo from=$a to=$b\n"
        append control "meas tran ${window}a avg vo from=$a to=$m\n"
        append control "meas tran ${window}b avg vo from=$m to=$b\n"
        append control "echo \"$window = \$&$window\"\necho \"${window}_early = \$&${window}a\"\necho \"${window}_late = \$&${window}b\"\n"
        lappend names $window ${window}_early ${window}_late
    }
    append control "rusage all\n.endc\n.end\n"
    if {$accuracy ne ""} {
        return [run_deck $dir $name "$tran\n$accuracy$control" $names]
    }
    if {[catch {tran_run $dir $name $tran $control $names} result]} {
        puts stderr $result
        exit 1
    }
    if {[dict get $result gear]} {
        puts "${name}_gear = 1"
    }
    return $result
}

# referred to the input by a gain estimate
proc input_microvolts {volts gain} { return [expr {$volts / $gain * 1e6}] }

# the largest change between a window's halves, input-referred
proc settling {out windows gain} {
    set settle 0
    foreach {name span} $windows {
        set drift [expr {abs([input_microvolts [dict get $out ${name}_late] $gain] - [input_microvolts [dict get $out ${name}_early] $gain])}]
        set settle [expr {max($settle, $drift)}]
    }
    return $settle
}

# supply schedule and windows: the corner's own supply first, then whichever
# of 1.14 V and 1.32 V it is not, the code held throughout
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
    set name w[dict size $windows]
    dict set windows $name [list $t [expr {$t + $window}]]
    dict set at $level $name
    set t [expr {$t + $window}]
    set previous $level
}
set input "VTC tcp vcmi 0"

# mode board: back to the corner's supply, a zero-input window, then 1 mV
set step_windows {}
if {$mode eq "board"} {
    append pwl " $t $previous [expr {$t + $ramp}] $vdd"
    set t [expr {$t + $ramp + $settle1}]
    set zero w[dict size $windows]
    dict set windows $zero [list $t [expr {$t + $window}]]
    set t [expr {$t + $window}]
    set input "VTC tcp vcmi pwl(0 0 $t 0 [expr {$t + $ramp}] $vstep)"
    set t [expr {$t + $ramp + $settle_gain}]
    set step w[dict size $windows]
    set step_windows [list $step [list $t [expr {$t + $window}]]]
    set t [expr {$t + $window}]
}

# offset at each supply from one run's windows, referred by its gain estimate
proc offsets {out gain} {
    global at
    set vos [input_microvolts [dict get $out w0] $gain]
    set vos_low [input_microvolts [dict get $out [dict get $at 1.14]] $gain]
    set vos_high [input_microvolts [dict get $out [dict get $at 1.32]] $gain]
    return [dict create vos_signed_uv $vos vos_114_uv $vos_low vos_132_uv $vos_high \
        vos_uv [expr {abs($vos)}] dvos_uv [expr {abs($vos_high - $vos_low)}]]
}

if {$mode eq "board"} {
    # the same search, estimate and transient with the thermocouple's leads
    # alone and with the board filter across the pins
    foreach {variant filter} {leads 0 filter 1} {
        set code [search_code $dir [list search_circuit $filter] search_${variant}_]
        set result [gain_estimate gain_$variant $filter $code]
        set gain [dict get $result gain]
        set circuit [loaded_circuit $code "VDD vdd 0 pwl($pwl)" $input $filter]
        set out [transient tran_$variant $code $circuit [concat $windows $step_windows] $t 1u ""]
        set read [expr {([dict get $out $step] - [dict get $out $zero]) / $vstep}]
        if {$read <= 0} {
            puts stderr "offset.tcl: transient gain $read with the $variant"
            exit 1
        }
        set early [expr {[dict get $out ${step}_early] - [dict get $out $zero]}]
        set late [expr {[dict get $out ${step}_late] - [dict get $out $zero]}]
        dict set figures $variant [dict merge [offsets $out $gain] [dict create \
            code $code \
            gain_est_db [expr {20 * log10($gain)}] \
            lock_phase_deg [dict get $result lock_phase_deg] \
            settle_uv [settling $out $windows $gain] \
            tran_gain_db [expr {20 * log10($read)}] \
            tran_settle_pct [expr {abs($late - $early) / $read / $vstep * 100}]]]
    }
    foreach variant {leads filter} {
        dict for {name value} [dict get $figures $variant] {
            puts "${name}_$variant = $value"
        }
    }
    foreach name {code gain_est_db vos_signed_uv dvos_uv tran_gain_db} {
        puts "${name}_change = [expr {[dict get $figures filter $name] - [dict get $figures leads $name]}]"
    }
    exit 0
}

set code [search_code $dir [list search_circuit 0]]

# mode next: one code above the search's, where the calibration's large
# test swing and its comparator put about half the samples
if {$mode eq "next"} {
    set code [expr {min($code + 1, 63)}]
}
set result [gain_estimate gain 0 $code]
set gain [dict get $result gain]

if {$mode in {offset next}} {
    set runs [list tran [transient tran $code [loaded_circuit $code "VDD vdd 0 pwl($pwl)" $input 0] $windows $t 1u ""]]
} else {
    # the same window without and with the ripple, each settled from
    # power-up. The rippled run needs reltol 1e-5: the shift is the ripple
    # rectified in the LPF's op-amp, about 15 uV at OUT, and at 1e-3 or 1e-4
    # the integration error of the 1 MHz is larger and moves with the step.
    set tend [expr {$settle_ripple + $window}]
    set windows [list w0 [list $settle_ripple $tend]]
    set quiet [transient quiet $code [loaded_circuit $code "VDD vdd 0 pwl(0 0 20u $vdd)" $input 0] $windows $tend 1u ""]
    set supply "VDD vdd vrip pwl(0 0 20u $vdd)\nVRIP vrip 0 sin(0 20m 1meg)"
    set rippled [transient ripple $code [loaded_circuit $code $supply $input 0] $windows $tend 0.05u ".option method=gear reltol=1e-5\n"]
    set runs [list quiet $quiet ripple $rippled]
}

set settle 0
foreach {run out} $runs {
    set settle [expr {max($settle, [settling $out $windows $gain])}]
}
puts "code = $code"
puts "gain_est_db = [expr {20 * log10($gain)}]"
puts "core_gain = [dict get $result core_gain]"
puts "lpf_gain = [dict get $result lpf_gain]"
puts "lock_phase_deg = [dict get $result lock_phase_deg]"
puts "cmp_dc_mv = [dict get $result cmp_dc_mv]"
puts "settle_uv = $settle"
if {$mode in {offset next}} {
    dict for {name value} [offsets [dict get $runs tran] $gain] {
        puts "$name = $value"
    }
} else {
    set shift [expr {[input_microvolts [dict get $rippled w0] $gain] - [input_microvolts [dict get $quiet w0] $gain]}]
    puts "ripple_uv = [expr {abs($shift)}]"
}
