* selamp_noise: input-referred noise of cf_selamp alone at 20 kHz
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
.control
set code = 0
set bitv = 32
repeat 6
  let trial = $code + $bitv
  alterparam code = $&trial
  set trials = "$&trial"
  reset
  ac lin 3 1 20k
  let ph = cph(v(outp) - v(outn))*180/pi
  let phr = ph[2] - ph[0]
  let phr = phr - 360*(phr gt 0) + 360*(phr le -360)
  if phr lt -90
    set code = $trials
  end
  let nb = $bitv/2
  set bitv = "$&nb"
end
alterparam code = $code
reset
ac lin 1 20k 20k
let g20 = mag(v(outp) - v(outn))
set g20s = "$&g20"
noise v(outp,outn) vtc lin 1 20k 20k 1
let en_sel_nv = inoise_spectrum*1e9
let gn = onoise_spectrum/inoise_spectrum
echo "en_sel_nv = $&en_sel_nv"
echo "gain_20k = $g20s"
echo "code = $code"
let s = v(onoise_n.xdut.xi1.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xi2.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xi3.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xi4.nsg13_lv_pmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_pair_nv = $&nv"
let s = v(onoise_n.xdut.xp2ta.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xp2tb.nsg13_lv_pmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_g2_tails_nv = $&nv"
let s = v(onoise_n.xdut.xp2a.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xp2b.nsg13_lv_pmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_g2_vi_devices_nv = $&nv"
let s = v(onoise_n.xdut.xd2a.nsg13_lv_nmos)^2 + v(onoise_n.xdut.xd2b.nsg13_lv_nmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_g2_diodes_nv = $&nv"
let s = v(onoise_n.xdut.xq2a.nsg13_lv_nmos)^2 + v(onoise_n.xdut.xq2b.nsg13_lv_nmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_g2_outputs_nv = $&nv"
let s = v(onoise_n.xdut.xp3ta.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xp3tb.nsg13_lv_pmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_g3_tails_nv = $&nv"
let s = v(onoise_n.xdut.xp3a.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xp3b.nsg13_lv_pmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_g3_vi_devices_nv = $&nv"
let s = v(onoise_n.xdut.xd3a.nsg13_lv_nmos)^2 + v(onoise_n.xdut.xd3b.nsg13_lv_nmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_g3_diodes_nv = $&nv"
let s = v(onoise_n.xdut.xq3a.nsg13_lv_nmos)^2 + v(onoise_n.xdut.xq3b.nsg13_lv_nmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_g3_outputs_nv = $&nv"
let s = v(onoise_n.xdut.xq4a.nsg13_lv_nmos)^2 + v(onoise_n.xdut.xq4b.nsg13_lv_nmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_g4_outputs_nv = $&nv"
let s = v(onoise_n.xdut.xpm1p.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xpm1n.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xpt1p.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xpt1n.nsg13_lv_pmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_n1_tops_nv = $&nv"
let s = v(onoise_n.xdut.xpm2p.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xpm2n.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xpt2p.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xpt2n.nsg13_lv_pmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_n2_tops_nv = $&nv"
let s = v(onoise_n.xdut.xnb1p.nsg13_lv_nmos)^2 + v(onoise_n.xdut.xnb1n.nsg13_lv_nmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_n1_sinks_nv = $&nv"
let s = v(onoise_n.xdut.xnb2p.nsg13_lv_nmos)^2 + v(onoise_n.xdut.xnb2n.nsg13_lv_nmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_n2_sinks_nv = $&nv"
let s = v(onoise_n.xdut.xpc1p.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xpc1n.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xnc1p.nsg13_lv_nmos)^2 + v(onoise_n.xdut.xnc1n.nsg13_lv_nmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_n1_cascodes_nv = $&nv"
let s = v(onoise_n.xdut.xpc2p.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xpc2n.nsg13_lv_pmos)^2 + v(onoise_n.xdut.xnc2p.nsg13_lv_nmos)^2 + v(onoise_n.xdut.xnc2n.nsg13_lv_nmos)^2
let nv = 1e9*sqrt(s)/gn
echo "en_n2_cascodes_nv = $&nv"
let s = v(onoise_n.xdut.xr2.nr1)^2
let nv = 1e9*sqrt(s)/gn
echo "en_g2_rppd_nv = $&nv"
let s = v(onoise_n.xdut.xr3.nr1)^2
let nv = 1e9*sqrt(s)/gn
echo "en_g3_rppd_nv = $&nv"
let s = v(onoise_rtp)^2 + v(onoise_rtn)^2
let nv = 1e9*sqrt(s)/gn
echo "en_leads_nv = $&nv"
.endc
.end
