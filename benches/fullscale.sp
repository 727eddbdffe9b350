* fullscale: the whole chopfront from power-up, calibration logic in d_cosim, then
* -5 mV and +5 mV (locked rows function_tt, function). Transistors in every
* analog block. fs_gain_db = (OUT(+5 mV) - OUT(-5 mV))/10 mV in dB, OUT read
* against VOCM, each level averaged over 20 chopping periods (1 ms) after
* 5.5 ms (-5 mV, from OUT near VOCM at the end of calibration) and 6.5 ms
* (+5 mV) of settling: the LPF settles as exp(-t/1.13 ms), leaving under 0.5%
* of the 0.84 V difference; signed (a negative dB means the chain inverted).
* Also prints the two levels (out_pos_v, out_neg_v) and the code.

.param tcal=5.75m tset1=5.5m tset2=6.5m tavg=1m
.param t1a={tcal+tset1} t1b={tcal+tset1+tavg}
.param t2a={t1b+tset2} t2b={t1b+tset2+tavg}
.param nclk={floor(t2b/12.5u)+4}
.param tend={t2b}

* thermocouple: -5 mV, then +5 mV from t1b
VTC tcp vcmi pwl(0 -5m {t1b} -5m {t1b+10u} 5m)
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

.save v(out) v(vocm) v(cal_done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.csparam pvdd={vdd} ct1a={t1a} ct1b={t1b} ct2a={t2a} ct2b={t2b} ctend={tend}

.control
tran 0.5u $&ctend 0 0.5u
let vo = v(out) - v(vocm)
meas tran vneg avg vo from=$&ct1a to=$&ct1b
meas tran vpos avg vo from=$&ct2a to=$&ct2b
let fs_gain_vv = (vpos - vneg)/10e-3
let fs_gain_db = 20*log10(abs(fs_gain_vv))*fs_gain_vv/abs(fs_gain_vv)
meas tran vd0 find v(d0) at=$&ct1a
meas tran vd1 find v(d1) at=$&ct1a
meas tran vd2 find v(d2) at=$&ct1a
meas tran vd3 find v(d3) at=$&ct1a
meas tran vd4 find v(d4) at=$&ct1a
meas tran vd5 find v(d5) at=$&ct1a
let lev = 0.5*pvdd
let code = (vd0 gt lev) + 2*(vd1 gt lev) + 4*(vd2 gt lev) + 8*(vd3 gt lev) + 16*(vd4 gt lev) + 32*(vd5 gt lev)
echo "fs_gain_db = $&fs_gain_db"
echo "out_pos_v = $&vpos"
echo "out_neg_v = $&vneg"
echo "code = $&code"
.endc
.end
