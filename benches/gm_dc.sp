* gm_dc: DC transfer of g2 and g3 inside cf_selamp
.param code=32
Vdd vdd 0 {vdd}
Bib vdd ibias I=1u*(temper+273.15)/300.15
Xbias vdd 0 ibias ibsel ibopa iref cf_bias
Vopa vdd ibopa_t 0.45
Ropa ibopa_t ibopa 1
Vref vr 0 {vref}
Rref vr vrefp 1k
Vcal cali 0 0
Xbcal cal cali vdd 0 sg13g2_buf_1
Xref 0 vrefp cal tp tn vcmi vcm1 vcm2 voref cf_refdiv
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
Rtp vcmi inp 700
Rtn vcmi inn 300
Xdut vdd 0 inp inn outp outn vocm vcm1 vcm2 ibsel itune cf_selamp
* forcing sources on the resonator nets, on copies of VCM1 and VCM2: the
* CMFB current they carry would otherwise move the divider's common mode
Ecm1 cm1 0 vcm1 0 1
Ecm2 cm2 0 vcm2 0 1
Vd1 dd1 0 0
Vd2 dd2 0 0
E1p f1p cm1 dd1 0 0.5
E1n f1n cm1 dd1 0 -0.5
E2p f2p cm2 dd2 0 0.5
E2n f2n cm2 dd2 0 -0.5
Vm1p f1p xdut.n1p 0
Vm1n f1n xdut.n1n 0
Vm2p f2p xdut.n2p 0
Vm2n f2n xdut.n2n 0
.control
set sfx="_pct"
* g2: sweep n1, read n2
dc vd1 -0.4 0.4 0.005
let is = (i(vm2p)-i(vm2n))/2
let g = 2*abs(deriv(is))
let g0 = g[80]
let gn = g/g0 - 1
let vv = v(dd1)
let m35 = abs(gn)*(abs(vv) lt 0.3501)
let m17 = abs(gn)*(abs(vv) lt 0.1751)
let e35 = 100*vecmax(m35)
let e17 = 100*vecmax(m17)
let gu = g0*1e6
let gm35 = g[10]*1e6
let gp35 = g[150]*1e6
echo "g_us = $&gu"
echo "glin_err_pct = $&e35"
echo "glin_err175_pct = $&e17"
echo "g2_at_m350mv_us = $&gm35"
echo "g2_at_p350mv_us = $&gp35"
wrdata gm_dc_g2.txt g
* g3: sweep n2, read n1
dc vd2 -0.4 0.4 0.005
let is = (i(vm1p)-i(vm1n))/2
let g = 2*abs(deriv(is))
let g0 = g[80]
let gn = g/g0 - 1
let vv = v(dd2)
let m35 = abs(gn)*(abs(vv) lt 0.3501)
let m17 = abs(gn)*(abs(vv) lt 0.1751)
let e35 = 100*vecmax(m35)
let e17 = 100*vecmax(m17)
let gu = g0*1e6
echo "g3_us = $&gu"
echo "g3lin_err_pct = $&e35"
echo "g3lin_err175_pct = $&e17"
wrdata gm_dc_g3.txt g
.endc
.end
