* chain: the whole chopfront from power-up at this corner, calibration logic in d_cosim
* (locked rows gain, cal_time, lock, power). Transistors in every analog block.
* Sequence (architecture, "Figures and their benches"):
*   0..~5.7 ms   power-up, reset, calibration (CAL = 1, test input), Vtc = +1 mV
*   +1 mV level  OUT - VOCM averaged over 20 chopping periods (1 ms) after
*                5.5 ms of settling from the end of calibration (OUT starts
*                near VOCM: the demodulator is open during calibration)
*   -1 mV level  the same after the step, 6.5 ms of settling
* The LPF (200 Hz, Q ~ 0.7) settles as exp(-t/1.13 ms): 5.5 ms leaves 0.8% of
* the 85 mV first step, 6.5 ms 0.5% of the 170 mV second one, so the gain
* reads within about 0.5% (0.04 dB).
*   ring-down    the clock stops; the resonator rings at the locked code's f0,
*                read at the followers' outputs (extrema of the derivative, free
*                of the settling DC), corrected from fd to f0 with the measured Q
* Power = VDD*I(VDD) + VREF*I(VREF), averaged over the +1 mV window.
* Prints gain_db (signed: a negative dB means the chain inverted), t_cal_ms,
* f0_err_pct, p_uw, code, cal_fail, and helpers (gain_vv, f0_khz, q_ring).

.param tcal=5.75m tset1=5.5m tset2=6.5m tavg=1m
.param t1a={tcal+tset1} t1b={tcal+tset1+tavg}
.param t2a={t1b+tset2} t2b={t1b+tset2+tavg}
.param nclk={floor(t2b/12.5u)}
.param tend={t2b+0.35m}

* thermocouple: +1 mV, then -1 mV from t1b
VTC tcp vcmi pwl(0 1m {t1b} 1m {t1b+10u} -1m)
* no code load
VLOAD cload_a 0 0
VCI0 cin0_a 0 0
VCI1 cin1_a 0 0
VCI2 cin2_a 0 0
VCI3 cin3_a 0 0
VCI4 cin4_a 0 0
VCI5 cin5_a 0 0

VDD vdd 0 pwl(0 0 20u {vdd})
.include benches/cf_harness.inc

.save v(out) v(vocm) v(xtop.fp) v(xtop.fn) v(cal_done) v(cal_fail)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) i(vdd) i(vrefs) v(rsts) v(cal)

.csparam pvdd={vdd} pvref={vref} ct1a={t1a} ct1b={t1b} ct2a={t2a} ct2b={t2b} ctend={tend}

.control
tran 0.5u $&ctend 0 0.5u
* calibration time from rst_n rising
meas tran trst when v(rsts)=0.6 rise=1
meas tran tdone when v(cal_done)=0.6 rise=1
let t_cal_ms = (tdone - trst)*1e3
* code and cal_fail after calibration, read at the kit buffers' outputs
meas tran vd0 find v(d0) at=$&ct1a
meas tran vd1 find v(d1) at=$&ct1a
meas tran vd2 find v(d2) at=$&ct1a
meas tran vd3 find v(d3) at=$&ct1a
meas tran vd4 find v(d4) at=$&ct1a
meas tran vd5 find v(d5) at=$&ct1a
meas tran vfail find v(cal_fail) at=$&ct1a
let lev = 0.5*pvdd
let code = (vd0 gt lev) + 2*(vd1 gt lev) + 4*(vd2 gt lev) + 8*(vd3 gt lev) + 16*(vd4 gt lev) + 32*(vd5 gt lev)
let cal_fail = vfail gt lev
* the two levels, OUT read against VOCM
let vo = v(out) - v(vocm)
meas tran vpos avg vo from=$&ct1a to=$&ct1b
meas tran vneg avg vo from=$&ct2a to=$&ct2b
let gain_vv = (vpos - vneg)/2e-3
let gain_db = 20*log10(abs(gain_vv))*gain_vv/abs(gain_vv)
* power after calibration
meas tran idd avg i(vdd) from=$&ct1a to=$&ct1b
meas tran iref avg i(vrefs) from=$&ct1a to=$&ct1b
let p_uw = -(idd*pvdd + iref*pvref)*1e6
* ring-down after the clock stops (20 us after the last clock edge): the
* response is a constant plus one damped sinusoid; its derivative's zeros are
* the extrema, spaced by exactly half the damped period.
let tstop = ct2b + 20u
let vr = v(xtop.fp) - v(xtop.fn)
let dvr = deriv(vr)
meas tran tn1 when dvr=0 rise=1 td=$&tstop
meas tran tn4 when dvr=0 rise=4 td=$&tstop
meas tran tx1 when dvr=0 fall=1 td=$&tn1
meas tran tx4 when dvr=0 fall=4 td=$&tn1
meas tran vn1 find vr at=$&tn1
meas tran vn4 find vr at=$&tn4
meas tran vx1 find vr at=$&tx1
meas tran vx4 find vr at=$&tx4
* damped frequency over 3 periods; Q from the decay of the peak-to-peak
* swing over the same 3 periods, exp(3*pi/Q); f0 = fd/sqrt(1 - 1/(4Q^2))
let fd = 3/(tn4 - tn1)
let q_ring = 3*pi/ln((vx1 - vn1)/(vx4 - vn4))
let f0_khz = fd/sqrt(1 - 1/(4*q_ring*q_ring))/1e3
let f0_err_pct = abs(f0_khz/20 - 1)*100
echo "gain_db = $&gain_db"
echo "gain_vv = $&gain_vv"
echo "t_cal_ms = $&t_cal_ms"
echo "f0_err_pct = $&f0_err_pct"
echo "f0_khz = $&f0_khz"
echo "q_ring = $&q_ring"
echo "p_uw = $&p_uw"
echo "code = $&code"
echo "cal_fail = $&cal_fail"
.endc
.end
