* ref_start: power-up of cf_selamp's tail reference, fast and slow supply ramps
.param code=28 tramp=20u
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* PTAT bias current from VDD, rising with it
Bib vdd ibias I=1u*(temper+273.15)/300.15*v(vdd)/{vdd}
Xbias vdd 0 ibias ibsel ibopa iref cf_bias
* IB_OPA goes to cf_opamp's PMOS diode in the chain; here a source near its level
Vopa vdd ibopa_t 0.45
Ropa ibopa_t ibopa 1
* reference through 1 kOhm, CAL = 0 through a kit buffer
Vref vr0 0 dc {vref} pwl(0 0 {tramp} {vref})
Rref vr0 vrefp 1k
Vcal cali 0 0
Xbcal cal cali vdd 0 sg13g2_buf_1
Xref 0 vrefp cal tp tn vcmi vcm1 vcm2 voref cf_refdiv
* code bits at the supply's level
Bb5 d5 0 V=v(vdd)*(floor(code/32)-2*floor(code/64))
Bb4 d4 0 V=v(vdd)*(floor(code/16)-2*floor(code/32))
Bb3 d3 0 V=v(vdd)*(floor(code/8)-2*floor(code/16))
Bb2 d2 0 V=v(vdd)*(floor(code/4)-2*floor(code/8))
Bb1 d1 0 V=v(vdd)*(floor(code/2)-2*floor(code/4))
Bb0 d0 0 V=v(vdd)*(code-2*floor(code/2))
Xdac vdd 0 iref d5 d4 d3 d2 d1 d0 itune cf_idac
* thermocouple at zero
Rtp vcmi inp 700
Rtn vcmi inn 300
Xdut vdd 0 inp inn outp outn vocm vcm1 vcm2 ibsel itune cf_selamp
Cop outp 0 50f
Con outn 0 50f

.control
* the drop across the tails' diode, VDD - vr, is about 0.5 V while the
* reference runs and near zero while it is off; settle_fast_us counts from
* the end of the 20 us ramp to the last time the drop is 1% off its final
* value, and the slow ramp (1 ms) must reach the same state
option method=gear reltol=1e-4
foreach ramp 20u 1m
  alterparam tramp=$ramp
  reset
  let tstop = $ramp + 300u
  tran 0.1u $&tstop 0 0.1u
  let drop = (v(vdd) - v(xdut.vr))*1000
  let final = drop[length(drop) - 1]
  let outside = abs(drop - final) - 0.01*abs(final)
  meas tran tlast when outside=0 cross=last
  let settle = (tlast - $ramp)*1e6
  set drop$ramp = "$&final"
  set settle$ramp = "$&settle"
end
let lowest = min($drop20u, $drop1m)
echo "drop_fast_mv = $drop20u"
echo "drop_slow_mv = $drop1m"
echo "drop_mv = $&lowest"
echo "settle_fast_us = $settle20u"
.endc
.end
