* cal: calibration from reset, then the ring-down with the clock stopped

.param tstop=5.75m
.param tend={tstop + 0.85m}
.param nclk={floor(tstop/12.5u)}

VTC tcp vcmi 0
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

.save v(xtop.fp) v(xtop.fn) v(cal_done) v(cal_fail) v(rstb)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.csparam pvdd={vdd} ctstop={tstop} ctend={tend}

* gear, as in the chain: with trap one sample at ss_cold stopped with
* "timestep too small" during the supply ramp (doc/failures.md 46), and
* trap can invert the comparator's regeneration (doc/failures.md 39)
.option method=gear

.control
tran 0.5u $&ctend 0 0.5u

* calibration: time from reset, code, cal_fail
meas tran trst when v(rstb)=0.6 rise=1
meas tran tdone when v(cal_done)=0.6 rise=1
let t_cal_ms = (tdone - trst)*1e3
meas tran vd0 find v(d0) at=$&ctstop
meas tran vd1 find v(d1) at=$&ctstop
meas tran vd2 find v(d2) at=$&ctstop
meas tran vd3 find v(d3) at=$&ctstop
meas tran vd4 find v(d4) at=$&ctstop
meas tran vd5 find v(d5) at=$&ctstop
meas tran vfail find v(cal_fail) at=$&ctstop
let lev = 0.5*pvdd
let code = (vd0 gt lev) + 2*(vd1 gt lev) + 4*(vd2 gt lev) + 8*(vd3 gt lev) + 16*(vd4 gt lev) + 32*(vd5 gt lev)
let cal_fail = vfail gt lev

* ring-down as the chain reads it: from 0.5 ms after the clock stops, the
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
let f0_signed_pct = (f0_khz/20 - 1)*100
let ring_mv = (vx1 - vn1)*1e3

echo "t_cal_ms = $&t_cal_ms"
echo "code = $&code"
echo "cal_fail = $&cal_fail"
echo "f0_err_pct = $&f0_err_pct"
echo "f0_signed_pct = $&f0_signed_pct"
echo "f0_khz = $&f0_khz"
echo "q_ring = $&q_ring"
echo "ring_pp_mv = $&ring_mv"
rusage all
.endc
.end
