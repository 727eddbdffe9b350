* chain: the whole front end from power-up

.param t0=5.7m up_rate=1.25 peak=6.5 down_rate=1.25
.param t1={t0 + peak/up_rate*1m}
* clock runs until the -5 mV read is out of the LPF (lag 1.9 ms at ss_cold)
.param tstop={t1 + (peak + 5)/down_rate*1m + 2.5m}
.param tend={tstop + 0.85m}
.param nclk={floor(tstop/12.5u)}

VTC tcp vcmi pwl(0 0 {t0} 0 {t1} {peak*1m} {tend} {(peak - (tend - t1)/1m*down_rate)*1m})
VLOAD cload_a 0 0
VCI0 cin0_a 0 0
VCI1 cin1_a 0 0
VCI2 cin2_a 0 0
VCI3 cin3_a 0 0
VCI4 cin4_a 0 0
VCI5 cin5_a 0 0
VDD vdd 0 pwl(0 0 20u {vdd})
.include benches/cf_harness.inc
.include benches/cf_logic.inc

.save v(out) v(voref) v(xtop.fp) v(xtop.fn) v(cal_done) v(cal_fail)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) i(vdd) i(vrefs) v(rstb)
.csparam pvdd={vdd} pvref={vref} ct0={t0} ct1={t1} cup_rate={up_rate} cdown_rate={down_rate} cpeak={peak}
.csparam ctstop={tstop} ctend={tend}

* gear at reltol 5e-4 for this deck: trap, and gear at 1e-3, stopped with
* "timestep too small" on the ramp at ss_cold or ff_hot depending on small
* changes of the circuit (doc/failures.md 38, 46, 50)
.option method=gear reltol=5e-4

.control
tran 0.5u $&ctend 0 0.5u

* calibration: time from reset, code, cal_fail
meas tran trst when v(rstb)=0.6 rise=1
meas tran tdone when v(cal_done)=0.6 rise=1
let t_cal_ms = (tdone - trst)*1e3
meas tran vd0 find v(d0) at=$&ct0
meas tran vd1 find v(d1) at=$&ct0
meas tran vd2 find v(d2) at=$&ct0
meas tran vd3 find v(d3) at=$&ct0
meas tran vd4 find v(d4) at=$&ct0
meas tran vd5 find v(d5) at=$&ct0
meas tran vfail find v(cal_fail) at=$&ct0
let lev = 0.5*pvdd
let code = (vd0 gt lev) + 2*(vd1 gt lev) + 4*(vd2 gt lev) + 8*(vd3 gt lev) + 16*(vd4 gt lev) + 32*(vd5 gt lev)
let cal_fail = vfail gt lev

* LPF lag
let vo = v(out) - v(voref)
let tx0 = ct1 + cpeak/cdown_rate*1e-3
meas tran tz when vo=0 fall=1 td=$&ct1
let lag = tz - tx0

* reads: one chopping period centred on (time the input passes v) + lag
let t_up4 = ct0 + 4/cup_rate*1e-3 + lag
let t_up5 = ct0 + 5/cup_rate*1e-3 + lag
let t_down_p1 = ct1 + (cpeak - 1)/cdown_rate*1e-3 + lag
let t_down_m1 = ct1 + (cpeak + 1)/cdown_rate*1e-3 + lag
let t_down_m4 = ct1 + (cpeak + 4)/cdown_rate*1e-3 + lag
let t_down_m5 = ct1 + (cpeak + 5)/cdown_rate*1e-3 + lag
let a = t_up4 - 25u
let b = t_up4 + 25u
meas tran out_up4 avg vo from=$&a to=$&b
let a = t_up5 - 25u
let b = t_up5 + 25u
meas tran out_up5 avg vo from=$&a to=$&b
let a = t_down_p1 - 25u
let b = t_down_p1 + 25u
meas tran out_down_p1 avg vo from=$&a to=$&b
let a = t_down_m1 - 25u
let b = t_down_m1 + 25u
meas tran out_down_m1 avg vo from=$&a to=$&b
let a = t_down_m4 - 25u
let b = t_down_m4 + 25u
meas tran out_down_m4 avg vo from=$&a to=$&b
let a = t_down_m5 - 25u
let b = t_down_m5 + 25u
if b gt ctstop
  echo "chain: the -5 mV read ends after the clock stops"
  quit 1
end
meas tran out_down_m5 avg vo from=$&a to=$&b

* gains, signed dB (negative if the chain inverts)
let gain_center = (out_down_p1 - out_down_m1)/2e-3
let gain_top = (out_up5 - out_up4)/1e-3
let gain_bottom = (out_down_m4 - out_down_m5)/1e-3
let gain_full = (out_up5 - out_down_m5)/10e-3
let gain_db = 20*log10(abs(gain_center))*gain_center/abs(gain_center)
let fs_db = 20*log10(abs(gain_full))*gain_full/abs(gain_full)
let hi_db = 20*log10(abs(gain_top))*gain_top/abs(gain_top)
let lo_db = 20*log10(abs(gain_bottom))*gain_bottom/abs(gain_bottom)
let fs_gain_db = fs_db
if abs(hi_db - 38) gt abs(fs_gain_db - 38)
  let fs_gain_db = hi_db
end
if abs(lo_db - 38) gt abs(fs_gain_db - 38)
  let fs_gain_db = lo_db
end

* power after calibration, input near zero
let pa = ct1 + (cpeak - 0.5)/cdown_rate*1e-3
let pb = ct1 + (cpeak + 0.5)/cdown_rate*1e-3
meas tran idd avg i(vdd) from=$&pa to=$&pb
meas tran iref avg i(vrefs) from=$&pa to=$&pb
let p_uw = -(idd*pvdd + iref*pvref)*1e6

* ring-down with the clock stopped, read where n2 is under 50 mV: the
* derivative's zeros are the extrema, half a damped period apart
let tr = ctstop + 0.5m
let vr = v(xtop.fp) - v(xtop.fn)
let dvr = deriv(vr)
meas tran tn1 when dvr=0 rise=1 td=$&tr
meas tran tn4 when dvr=0 rise=4 td=$&tr
meas tran tx1 when dvr=0 fall=1 td=$&tn1
meas tran tx4 when dvr=0 fall=4 td=$&tn1
meas tran vn1 find vr at=$&tn1
meas tran vn4 find vr at=$&tn4
meas tran vx1 find vr at=$&tx1
meas tran vx4 find vr at=$&tx4
let fd = 3/(tn4 - tn1)
let q_ring = 3*pi/ln((vx1 - vn1)/(vx4 - vn4))
let f0_khz = fd/sqrt(1 - 1/(4*q_ring*q_ring))/1e3
let f0_err_pct = abs(f0_khz/20 - 1)*100
let ring_mv = (vx1 - vn1)*1e3

echo "gain_db = $&gain_db"
echo "fs_gain_db = $&fs_gain_db"
echo "fs_full_db = $&fs_db"
echo "fs_top_db = $&hi_db"
echo "fs_bottom_db = $&lo_db"
let lag_ms = lag*1e3
echo "lpf_lag_ms = $&lag_ms"
echo "t_cal_ms = $&t_cal_ms"
echo "f0_err_pct = $&f0_err_pct"
echo "f0_khz = $&f0_khz"
echo "q_ring = $&q_ring"
echo "ring_pp_mv = $&ring_mv"
echo "p_uw = $&p_uw"
echo "code = $&code"
echo "cal_fail = $&cal_fail"
rusage all
.endc
.end
