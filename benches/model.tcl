#!/usr/bin/env tclsh
# model: the real-number model's chopped gain against the transistors' at this corner

foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VREF SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists env($var)]} {
        puts stderr "model.tcl: $var is not set (run it as a signoff command bench)"
        exit 2
    }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vref $env(SIGNOFF_VREF)
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set system [file join $root build model cf_system.vvp]
if {![file exists $system]} {
    puts stderr "model.tcl: $system is missing (make model)"
    exit 2
}

source [file join $root benches decks.tcl]
set powerup_first 1

# input of both gain runs (V)
set vin 2e-3

# test input from the reference divider with CAL high
set refdeck "* model: test input\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
append refdeck "VREFS vrefs 0 $vref\nRREF vrefs vref 1k\nVCAL cal 0 $vdd\n"
append refdeck "XREF 0 vref cal tp tn vcmi vcm1 vcm2 voref cf_refdiv\n"
append refdeck ".control\nop\nlet vt = v(tp) - v(tn)\necho \"vtest = \$&vt\"\n.endc\n.end\n"
set vtest [dict get [run_deck $dir refdiv $refdeck {vtest}] vtest]

# resonance, Q and peak gain to n2; followers; the LPF at code 32
set resonator {
ac dec 400 200 100k
let h2 = v(xtop.xsel.n2p) - v(xtop.xsel.n2n)
let m2 = mag(h2)
let p2 = cph(h2) - cph(h2)[0]
let mf = mag(v(xtop.fp) - v(xtop.fn))
meas ac gpk max m2
meas ac gfpk max mf
meas ac f0 when p2=-1.570796 cross=1
let lvl = gpk/sqrt(2)
meas ac fl when m2=lvl rise=1
meas ac fh when m2=lvl fall=1
let q = f0/(fh - fl)
let fol = gfpk/gpk
echo "f0 = $&f0"
echo "q = $&q"
echo "gpk = $&gpk"
echo "fol = $&fol"
}
set lowpass {
ac dec 100 1 2k
let hl = (v(out) - v(voref))/(v(xtop.dp) - v(xtop.dn))
let ml = mag(hl)
let lag = (cph(hl) - cph(hl)[0])*180/pi
meas ac lpf_f0 when lag=-90 cross=1
meas ac hf0 find ml when lag=-90 cross=1
let lpf_gain = ml[0]
let lpf_q = hf0/ml[0]
echo "lpf_gain = $&lpf_gain"
echo "lpf_f0 = $&lpf_f0"
echo "lpf_q = $&lpf_q"
}
foreach code {0 63 32} {
    set control ".control\n$resonator"
    set names {f0 q gpk fol}
    if {$code == 32} {
        append control $lowpass
        lappend names lpf_gain lpf_f0 lpf_q
    }
    append control ".endc"
    dict set ac $code [ac_run $dir ac$code [static_circuit "model parameters" $code] $control $names]
}

# the comparator's residue at the decision after its reset, the model's
# offset: the cmp_residue deck's circuit (cf_sacomp alone, +-40 mV of DC on
# its inputs, the step that flips the decision found by bisection)
set cmpdeck "* model: comparator residue\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $stdcells\n"
append cmpdeck [expand [file join $root benches cmp_residue.sp] $root]
set residue_mv [dict get [run_deck $dir cmp_residue $cmpdeck {residue_mv}] residue_mv]

# parameter file of the model
set at32 [dict get $ac 32]
set params [file join $dir params.txt]
set f [open $params w]
puts $f "# model parameters from transistor block simulations at corner $env(SIGNOFF_CORNER) (benches/model.tcl)"
foreach code {0 32 63} {
    puts $f "f0_c${code}_hz [dict get $ac $code f0]"
    puts $f "q_c$code [dict get $ac $code q]"
    puts $f "gpk_c$code [dict get $ac $code gpk]"
}
puts $f "fol_gain [dict get $at32 fol]"
puts $f "lpf_gain [dict get $at32 lpf_gain]"
puts $f "lpf_f0_hz [dict get $at32 lpf_f0]"
puts $f "lpf_q [dict get $at32 lpf_q]"
puts $f "vtest_v $vtest"
puts $f "cmp_offset_v [expr {$residue_mv * 1e-3}]"
puts $f "en_raw_nv 0"
puts $f "temp_c $env(SIGNOFF_TEMP)"
close $f

# the model calibrates itself with cf_cal, then gives its chopped gain at +-vin
set vin_uv [expr {$vin * 1e6}]
if {[catch {exec -ignorestderr vvp -n $system +params=$params +seed=1 +vin_uv=$vin_uv 2>@1} log]} {
    puts stderr "model.tcl: the model run failed: $log"
    exit 1
}
set f [open [file join $dir model.log] w]
puts $f $log
close $f
if {[catch {read_figures $log {code cal_fail gain f0_err_pct}} model]} {
    puts stderr "model.tcl: $model"
    exit 1
}
set code [expr {int([dict get $model code])}]

# transistors with the model's code loaded and +vin from power-up, read on
# the demodulator's output over 10 periods once the resonator has settled;
# a zero-input offset of a few uV moves this by under 0.5% of the 2 mV read
set settle 0.8e-3
set window 0.5e-3
set tend [expr {$settle + $window}]
set bitlevels ""
for {set k 0} {$k < 6} {incr k} {
    append bitlevels "VCI$k cin${k}_a 0 [expr {(($code >> $k) & 1) * $vdd}]\n"
}
set tran "* model: transistors' chopped gain, code $code loaded\n.param nclk=[expr {int($tend / 12.5e-6) + 4}]\n"
append tran "VDD vdd 0 pwl(0 0 20u $vdd)\nVTC tcp vcmi $vin\n"
append tran "VLOAD cload_a 0 $vdd\n$bitlevels[circuit cf_logic.inc]"
append tran ".save v(xtop.dp) v(xtop.dn)\n.control\ntran 0.5u $tend 0 1u\nlet vd = v(xtop.dp) - v(xtop.dn)\n"
set middle [expr {$settle + $window / 2}]
append tran "meas tran up avg vd from=$settle to=$tend\nmeas tran early avg vd from=$settle to=$middle\nmeas tran late avg vd from=$middle to=$tend\n"
append tran "echo \"up = \$&up\"\necho \"early = \$&early\"\necho \"late = \$&late\"\nrusage all\n.endc\n.end\n"
set out [run_deck $dir tran $tran {up early late}]

# chopped gains and their difference
set up [dict get $out up]
set gain_t [expr {$up / $vin * [dict get $at32 lpf_gain]}]
if {$gain_t <= 0} {
    puts stderr "model.tcl: transistors' chopped gain $gain_t at code $code"
    exit 1
}
set drift [expr {abs([dict get $out late] - [dict get $out early]) / $up * 100}]
set gain_m [dict get $model gain]
set db_t [expr {20 * log10($gain_t)}]
set db_m [expr {20 * log10($gain_m)}]
puts "code = $code"
puts "model_cal_fail = [dict get $model cal_fail]"
puts "model_f0_err_pct = [dict get $model f0_err_pct]"
foreach code {0 32 63} {
    puts "f0_c${code}_khz = [expr {[dict get $ac $code f0] / 1e3}]"
}
puts "q_c32 = [dict get $at32 q]"
puts "gpk_c32 = [dict get $at32 gpk]"
puts "fol_gain = [dict get $at32 fol]"
puts "lpf_gain = [dict get $at32 lpf_gain]"
puts "vtest_mv = [expr {$vtest * 1e3}]"
puts "cmp_residue_mv = $residue_mv"
puts "settle_pct = $drift"
puts "model_gain_db = $db_m"
puts "transistor_gain_db = $db_t"
puts "gain_err_db = [expr {abs($db_m - $db_t)}]"
