* selamp_ac: f0, Q and peak gain of cf_selamp at codes 0, 32 and 63
.param code=32
Vdd vdd 0 {vdd}
* PTAT bias current from VDD into IBIAS
Bib vdd ibias I=1u*(temper+273.15)/300.15
Xbias vdd 0 ibias ibsel ibopa iref cf_bias
* IB_OPA goes to cf_opamp's PMOS diode in the chain; here a source near its level
Vopa vdd ibopa_t 0.45
Ropa ibopa_t ibopa 1
* reference through 1 kOhm, CAL = 0 through a kit buffer
Vref vr 0 {vref}
Rref vr vrefp 1k
Vcal cali 0 0
Xbcal cal cali vdd 0 sg13g2_buf_1
Xref 0 vrefp cal tp tn vcmi vcm1 vcm2 voref cf_refdiv
* code bits from DC sources through kit buffers
Vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Xbf5 d5 b5 vdd 0 sg13g2_buf_1
Xbf4 d4 b4 vdd 0 sg13g2_buf_1
Xbf3 d3 b3 vdd 0 sg13g2_buf_1
Xbf2 d2 b2 vdd 0 sg13g2_buf_1
Xbf1 d1 b1 vdd 0 sg13g2_buf_1
Xbf0 d0 b0 vdd 0 sg13g2_buf_1
Xdac vdd 0 iref d5 d4 d3 d2 d1 d0 itune cf_idac
* thermocouple: 700 Ohm in the INP lead, 300 Ohm in the INN lead, low lead to VCMI
Vtc tcp vcmi dc 0 ac 1
Rtp tcp inp 700
Rtn vcmi inn 300
Xdut vdd 0 inp inn outp outn vocm vcm1 vcm2 ibsel itune cf_selamp
* follower loads: comparator gates and chopout switches
Cop outp 0 50f
Con outn 0 50f
* copies read for the hand formula: the degeneration resistor and 24 pF of cap_cmim
* (the copy sits at the cell resistor's own potential, +-5 mV: rppd depends on its voltage to the substrate)
Brca rca 0 V=v(xdut.s2a)+0.005
Brcb rcb 0 V=v(xdut.s2a)-0.005
Vrc rca rcm 0
XRchk rcm rcb 0 rppd w=0.5u l=48u b=50
Vcc cc 0 dc 0 ac 1
XCk1 cc 0 cap_cmim w=44.72u l=44.72u
XCk2 cc 0 cap_cmim w=44.72u l=44.72u
XCk3 cc 0 cap_cmim w=44.72u l=44.72u
XCk4 cc 0 cap_cmim w=44.72u l=44.72u
XCk5 cc 0 cap_cmim w=44.72u l=44.72u
XCk6 cc 0 cap_cmim w=44.72u l=44.72u
XCk7 cc 0 cap_cmim w=44.72u l=44.72u
XCk8 cc 0 cap_cmim w=44.72u l=44.72u
Vcm ccm 0 dc 0 ac 1
XCk9 ccm 0 cap_cmim w=26u l=26u
.control
set pi=3.14159265
set sfx="_khz"
* operating point from a 1 ms transient, set again after each reset: gmin
* and source stepping find none at ss_cold and ss_fastpass; gear at 1e-4,
* as trap's ringing left the rppd copy's current 10 to 25% off
foreach cd 0 63 32
  alterparam code=$cd
  reset
  option method=gear reltol=1e-4
  optran 0 0 0 1u 1m 0
  ac dec 400 3k 100k
  let h2 = v(xdut.n2p)-v(xdut.n2n)
  let m2 = mag(h2)
  let p2 = cph(h2)
  let mo = mag(v(outp)-v(outn))
  meas ac gpk max m2
  meas ac gopk max mo
  meas ac f0 when p2=-1.570796 cross=1
  let lvl = gpk/sqrt(2)
  meas ac fl when m2=lvl rise=1
  meas ac fh when m2=lvl fall=1
  let q = f0/(fh-fl)
  let f0k = f0/1000
  let fol = gopk/gpk
  echo "f0_c$cd$sfx = $&f0k"
  echo "q_c$cd = $&q"
  echo "gpk_c$cd = $&gpk"
  echo "gpk_out_c$cd = $&gopk"
  echo "follower_gain_c$cd = $&fol"
end
* hand formulas at code 32 (last run): capacitor copy, then operating point
let qv = q
let f0v = f0
set qs = "$&qv"
set f0s = "$&f0v"
ac lin 1 20k 20k
let c = imag(-i(vcc))/(2*$pi*20k) + 0.5*imag(-i(vcm))/(2*$pi*20k)
set cs = "$&c"
op
let r = 0.01/abs(i(vrc))
let gvi2 = 2/(r + 1/@n.xdut.xp2a.nsg13_lv_pmos[gm] + 1/@n.xdut.xp2b.nsg13_lv_pmos[gm])
let gvi3 = 2/(r + 1/@n.xdut.xp3a.nsg13_lv_pmos[gm] + 1/@n.xdut.xp3b.nsg13_lv_pmos[gm])
let g2 = gvi2*@n.xdut.xq2a.nsg13_lv_nmos[gm]/(@n.xdut.xd2a.nsg13_lv_nmos[gm]+@n.xdut.xd2a.nsg13_lv_nmos[gds])
let g3 = gvi3*@n.xdut.xq3a.nsg13_lv_nmos[gm]/(@n.xdut.xd3a.nsg13_lv_nmos[gm]+@n.xdut.xd3a.nsg13_lv_nmos[gds])
let g4 = gvi3*@n.xdut.xq4a.nsg13_lv_nmos[gm]/(@n.xdut.xd3a.nsg13_lv_nmos[gm]+@n.xdut.xd3a.nsg13_lv_nmos[gds])
let gin = @n.xdut.xi3.nsg13_lv_pmos[gm] + @n.xdut.xi4.nsg13_lv_pmos[gm]
let itune_ua = 1e6*@n.xdut.xpt1.nsg13_lv_pmos[ids]
let g = sqrt(g2*g3)
let f0h = g/(4*$pi*$cs)/1000
let gpkh = (gin/2)*$qs/(2*$pi*$f0s*$cs)
let g2u = g2*1e6
let g3u = g3*1e6
let g4u = g4*1e6
let ginu = gin*1e6
let cp = $cs*1e12
let qh = g/g4
echo "f0_hand_c32_khz = $&f0h"
echo "gpk_hand_c32 = $&gpkh"
echo "q_hand_c32 = $&qh"
echo "g2_us = $&g2u"
echo "g3_us = $&g3u"
echo "g4_us = $&g4u"
echo "gin_us = $&ginu"
echo "c_pf = $&cp"
echo "itune_c32_ua = $&itune_ua"
.endc
.end
