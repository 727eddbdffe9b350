* offset: input offset of the chopfront after calibration, this mismatch sample
* (locked rows offset, supply_shift, offset_typ, ripple). Transistors in every
* analog block, calibration logic in d_cosim.
* The code is the one this sample's calibration gives, in the same run: the
* logic calibrates from power-up and then holds the code (as a loaded code).
* Sequence:
*   calibration        Vtc = 0 (the input modulator takes the test input)
*   vos at {vdd}       OUT - VOCM over 20 chopping periods (1 ms) after 5.5 ms
*                      of settling from the end of calibration (OUT starts near
*                      VOCM: the demodulator is open during calibration; the
*                      LPF settles as exp(-t/1.13 ms): 5.5 ms leaves <1% of a
*                      few-mV offset step)
*   1.14 V, 1.32 V     VDD stepped (10 us ramps), code held; 3 ms settling each
*   gain               back at {vdd}, Vtc = +1 mV; 4 ms settling: the gain of
*                      this run refers the offsets to the input
*   ripple             still +1 mV, 20 mV peak of 1 MHz on VDD; 2 ms settling;
*                      the shift of OUT against the +1 mV level, referred
* The figures include the LPF op-amp's offset (review R14).
* Prints vos_uv, dvos_uv, ripple_uv (absolute values, review R12) and the
* signed helpers vos_signed_uv, vos_114_uv, vos_132_uv, gain_vv, code.

.param tcal=5.75m tavg=1m
.param ta0={tcal+5.5m} tb0={ta0+tavg}
.param ta1={tb0+3m}    tb1={ta1+tavg}
.param ta2={tb1+3m}    tb2={ta2+tavg}
.param ta3={tb2+4m}    tb3={ta3+tavg}
.param ta4={tb3+2m}    tb4={ta4+tavg}
.param nclk={floor(tb4/12.5u)+4}
.param tend={tb4}

* thermocouple: 0, then +1 mV for the gain and the ripple
VTC tcp vcmi pwl(0 0 {tb2} 0 {tb2+10u} 1m)
* no code load: the run's own calibration sets the code
VLOAD cload_a 0 0
VCI0 cin0_a 0 0
VCI1 cin1_a 0 0
VCI2 cin2_a 0 0
VCI3 cin3_a 0 0
VCI4 cin4_a 0 0
VCI5 cin5_a 0 0

* supply: ramp, then 1.14 V and 1.32 V with the code held, then back; the
* 1 MHz ripple source in series starts at tb3
VDD vdd vrip pwl(0 0 20u {vdd} {tb0} {vdd} {tb0+10u} 1.14 {tb1} 1.14 {tb1+10u} 1.32
+ {tb2} 1.32 {tb2+10u} {vdd})
VRIP vrip 0 sin(0 20m 1meg {tb3})
.include benches/cf_harness.inc
.save v(out) v(vocm) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.csparam pvdd={vdd} cta0={ta0} ctb0={tb0} cta1={ta1} ctb1={tb1} cta2={ta2} ctb2={tb2}
.csparam cta3={ta3} ctb3={tb3} cta4={ta4} ctb4={tb4} ctend={tend}

.control
tran 0.5u $&ctend 0 0.5u
let vo = v(out) - v(vocm)
meas tran v0 avg vo from=$&cta0 to=$&ctb0
meas tran v114 avg vo from=$&cta1 to=$&ctb1
meas tran v132 avg vo from=$&cta2 to=$&ctb2
meas tran vp1 avg vo from=$&cta3 to=$&ctb3
meas tran vrip avg vo from=$&cta4 to=$&ctb4
let gain_vv = (vp1 - v0)/1e-3
let vos_signed_uv = v0/gain_vv*1e6
let vos_uv = abs(vos_signed_uv)
let vos_114_uv = v114/gain_vv*1e6
let vos_132_uv = v132/gain_vv*1e6
let dvos_uv = abs(vos_132_uv - vos_114_uv)
let ripple_uv = abs((vrip - vp1)/gain_vv*1e6)
meas tran vd0 find v(d0) at=$&cta0
meas tran vd1 find v(d1) at=$&cta0
meas tran vd2 find v(d2) at=$&cta0
meas tran vd3 find v(d3) at=$&cta0
meas tran vd4 find v(d4) at=$&cta0
meas tran vd5 find v(d5) at=$&cta0
let lev = 0.5*pvdd
let code = (vd0 gt lev) + 2*(vd1 gt lev) + 4*(vd2 gt lev) + 8*(vd3 gt lev) + 16*(vd4 gt lev) + 32*(vd5 gt lev)
echo "vos_uv = $&vos_uv"
echo "dvos_uv = $&dvos_uv"
echo "ripple_uv = $&ripple_uv"
echo "vos_signed_uv = $&vos_signed_uv"
echo "vos_114_uv = $&vos_114_uv"
echo "vos_132_uv = $&vos_132_uv"
echo "gain_vv = $&gain_vv"
echo "code = $&code"
.endc
.end
