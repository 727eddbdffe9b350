* selamp_op: cf_selamp's smallest vds - vdsat at full scale, at the code where f0 is nearest 20 kHz (typed out by tools/gen_selamp_op.tcl)
.param code=32
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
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
* chopped full-scale input: +-5 mV square, 20 kHz, 100 ns edges
Vtc tcp vcmi dc 0 ac 1 pulse(-5m 5m 0 100n 100n 24.9u 50u)
Rtp tcp inp 700
Rtn vcmi inn 300
Xdut vdds 0 inp inn outp outn vocm vcm1 vcm2 ibsel itune cf_selamp
Cop outp 0 50f
Con outn 0 50f
.save v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n)
.save v(outp) v(outn) v(vocm) v(vcmi)
.save v(vcm1) v(vcm2) i(vdds) v(inp)
.save v(inn) @n.xdut.xpb.nsg13_lv_pmos[vds] @n.xdut.xpb.nsg13_lv_pmos[vdss] @n.xdut.xpt1.nsg13_lv_pmos[vds]
.save @n.xdut.xpt1.nsg13_lv_pmos[vdss] @n.xdut.xpt2.nsg13_lv_pmos[vds] @n.xdut.xpt2.nsg13_lv_pmos[vdss] @n.xdut.xpbn.nsg13_lv_pmos[vds]
.save @n.xdut.xpbn.nsg13_lv_pmos[vdss] @n.xdut.xnbd.nsg13_lv_nmos[vds] @n.xdut.xnbd.nsg13_lv_nmos[vdss] @n.xdut.xptn1.nsg13_lv_pmos[vds]
.save @n.xdut.xptn1.nsg13_lv_pmos[vdss] @n.xdut.xptn2.nsg13_lv_pmos[vds] @n.xdut.xptn2.nsg13_lv_pmos[vdss] @n.xdut.xptn3.nsg13_lv_pmos[vds]
.save @n.xdut.xptn3.nsg13_lv_pmos[vdss] @n.xdut.xptn4.nsg13_lv_pmos[vds] @n.xdut.xptn4.nsg13_lv_pmos[vdss] @n.xdut.xntd1.nsg13_lv_nmos[vds]
.save @n.xdut.xntd1.nsg13_lv_nmos[vdss] @n.xdut.xntd2.nsg13_lv_nmos[vds] @n.xdut.xntd2.nsg13_lv_nmos[vdss] @n.xdut.xntd3.nsg13_lv_nmos[vds]
.save @n.xdut.xntd3.nsg13_lv_nmos[vdss] @n.xdut.xntd4.nsg13_lv_nmos[vds] @n.xdut.xntd4.nsg13_lv_nmos[vdss] @n.xdut.xntd5.nsg13_lv_nmos[vds]
.save @n.xdut.xntd5.nsg13_lv_nmos[vdss] @n.xdut.xntd6.nsg13_lv_nmos[vds] @n.xdut.xntd6.nsg13_lv_nmos[vdss] @n.xdut.xpvn.nsg13_lv_pmos[vds]
.save @n.xdut.xpvn.nsg13_lv_pmos[vdss] @n.xdut.xnvn.nsg13_lv_nmos[vds] @n.xdut.xnvn.nsg13_lv_nmos[vdss] @n.xdut.xnvp.nsg13_lv_nmos[vds]
.save @n.xdut.xnvp.nsg13_lv_nmos[vdss] @n.xdut.xnvq.nsg13_lv_nmos[vds] @n.xdut.xnvq.nsg13_lv_nmos[vdss] @n.xdut.xnvqc.nsg13_lv_nmos[vds]
.save @n.xdut.xnvqc.nsg13_lv_nmos[vdss] @n.xdut.xpvq.nsg13_lv_pmos[vds] @n.xdut.xpvq.nsg13_lv_pmos[vdss] @n.xdut.xpvp.nsg13_lv_pmos[vds]
.save @n.xdut.xpvp.nsg13_lv_pmos[vdss] @n.xdut.xmb1.nsg13_lv_pmos[vds] @n.xdut.xmb1.nsg13_lv_pmos[vdss] @n.xdut.xmb2.nsg13_lv_pmos[vds]
.save @n.xdut.xmb2.nsg13_lv_pmos[vdss] @n.xdut.xpc2.nsg13_lv_pmos[vds] @n.xdut.xpc2.nsg13_lv_pmos[vdss] @n.xdut.xmn11.nsg13_lv_nmos[vds]
.save @n.xdut.xmn11.nsg13_lv_nmos[vdss] @n.xdut.xmn12.nsg13_lv_nmos[vds] @n.xdut.xmn12.nsg13_lv_nmos[vdss] @n.xdut.xmn13.nsg13_lv_nmos[vds]
.save @n.xdut.xmn13.nsg13_lv_nmos[vdss] @n.xdut.xmn14.nsg13_lv_nmos[vds] @n.xdut.xmn14.nsg13_lv_nmos[vdss] @n.xdut.xmn21.nsg13_lv_nmos[vds]
.save @n.xdut.xmn21.nsg13_lv_nmos[vdss] @n.xdut.xmn22.nsg13_lv_nmos[vds] @n.xdut.xmn22.nsg13_lv_nmos[vdss] @n.xdut.xmn23.nsg13_lv_nmos[vds]
.save @n.xdut.xmn23.nsg13_lv_nmos[vdss] @n.xdut.xmn24.nsg13_lv_nmos[vds] @n.xdut.xmn24.nsg13_lv_nmos[vdss] @n.xdut.xnc2.nsg13_lv_nmos[vds]
.save @n.xdut.xnc2.nsg13_lv_nmos[vdss] @n.xdut.xmn41.nsg13_lv_nmos[vds] @n.xdut.xmn41.nsg13_lv_nmos[vdss] @n.xdut.xmn42.nsg13_lv_nmos[vds]
.save @n.xdut.xmn42.nsg13_lv_nmos[vdss] @n.xdut.xmn43.nsg13_lv_nmos[vds] @n.xdut.xmn43.nsg13_lv_nmos[vdss] @n.xdut.xmn44.nsg13_lv_nmos[vds]
.save @n.xdut.xmn44.nsg13_lv_nmos[vdss] @n.xdut.xnc4.nsg13_lv_nmos[vds] @n.xdut.xnc4.nsg13_lv_nmos[vdss] @n.xdut.xmpr1.nsg13_lv_pmos[vds]
.save @n.xdut.xmpr1.nsg13_lv_pmos[vdss] @n.xdut.xmpr2.nsg13_lv_pmos[vds] @n.xdut.xmpr2.nsg13_lv_pmos[vdss] @n.xdut.xmpr3.nsg13_lv_pmos[vds]
.save @n.xdut.xmpr3.nsg13_lv_pmos[vdss] @n.xdut.xmpr4.nsg13_lv_pmos[vds] @n.xdut.xmpr4.nsg13_lv_pmos[vdss] @n.xdut.xprc.nsg13_lv_pmos[vds]
.save @n.xdut.xprc.nsg13_lv_pmos[vdss] @n.xdut.xnrc.nsg13_lv_nmos[vds] @n.xdut.xnrc.nsg13_lv_nmos[vdss] @n.xdut.xnrm1.nsg13_lv_nmos[vds]
.save @n.xdut.xnrm1.nsg13_lv_nmos[vdss] @n.xdut.xnrm2.nsg13_lv_nmos[vds] @n.xdut.xnrm2.nsg13_lv_nmos[vdss] @n.xdut.xnrm3.nsg13_lv_nmos[vds]
.save @n.xdut.xnrm3.nsg13_lv_nmos[vdss] @n.xdut.xnrm4.nsg13_lv_nmos[vds] @n.xdut.xnrm4.nsg13_lv_nmos[vdss] @n.xdut.xnrp.nsg13_lv_nmos[vds]
.save @n.xdut.xnrp.nsg13_lv_nmos[vdss] @n.xdut.xprp.nsg13_lv_pmos[vds] @n.xdut.xprp.nsg13_lv_pmos[vdss] @n.xdut.xprb.nsg13_lv_pmos[vds]
.save @n.xdut.xprb.nsg13_lv_pmos[vdss] @n.xdut.xmsu.nsg13_lv_pmos[vds] @n.xdut.xmsu.nsg13_lv_pmos[vdss] @n.xdut.xmsd.nsg13_lv_nmos[vds]
.save @n.xdut.xmsd.nsg13_lv_nmos[vdss] @n.xdut.xms1.nsg13_lv_nmos[vds] @n.xdut.xms1.nsg13_lv_nmos[vdss] @n.xdut.xms2.nsg13_lv_nmos[vds]
.save @n.xdut.xms2.nsg13_lv_nmos[vdss] @n.xdut.xpti.nsg13_lv_pmos[vds] @n.xdut.xpti.nsg13_lv_pmos[vdss] @n.xdut.xi1.nsg13_lv_pmos[vds]
.save @n.xdut.xi1.nsg13_lv_pmos[vdss] @n.xdut.xi2.nsg13_lv_pmos[vds] @n.xdut.xi2.nsg13_lv_pmos[vdss] @n.xdut.xi3.nsg13_lv_pmos[vds]
.save @n.xdut.xi3.nsg13_lv_pmos[vdss] @n.xdut.xi4.nsg13_lv_pmos[vds] @n.xdut.xi4.nsg13_lv_pmos[vdss] @n.xdut.xpm1p.nsg13_lv_pmos[vds]
.save @n.xdut.xpm1p.nsg13_lv_pmos[vdss] @n.xdut.xpt1p.nsg13_lv_pmos[vds] @n.xdut.xpt1p.nsg13_lv_pmos[vdss] @n.xdut.xpc1p.nsg13_lv_pmos[vds]
.save @n.xdut.xpc1p.nsg13_lv_pmos[vdss] @n.xdut.xnc1p.nsg13_lv_nmos[vds] @n.xdut.xnc1p.nsg13_lv_nmos[vdss] @n.xdut.xbb1p.nsg13_lv_nmos[vds]
.save @n.xdut.xbb1p.nsg13_lv_nmos[vdss] @n.xdut.xbs1p.nsg13_lv_pmos[vds] @n.xdut.xbs1p.nsg13_lv_pmos[vdss] @n.xdut.xnb1p.nsg13_lv_nmos[vds]
.save @n.xdut.xnb1p.nsg13_lv_nmos[vdss] @n.xdut.xpm1n.nsg13_lv_pmos[vds] @n.xdut.xpm1n.nsg13_lv_pmos[vdss] @n.xdut.xpt1n.nsg13_lv_pmos[vds]
.save @n.xdut.xpt1n.nsg13_lv_pmos[vdss] @n.xdut.xpc1n.nsg13_lv_pmos[vds] @n.xdut.xpc1n.nsg13_lv_pmos[vdss] @n.xdut.xnc1n.nsg13_lv_nmos[vds]
.save @n.xdut.xnc1n.nsg13_lv_nmos[vdss] @n.xdut.xbb1n.nsg13_lv_nmos[vds] @n.xdut.xbb1n.nsg13_lv_nmos[vdss] @n.xdut.xbs1n.nsg13_lv_pmos[vds]
.save @n.xdut.xbs1n.nsg13_lv_pmos[vdss] @n.xdut.xnb1n.nsg13_lv_nmos[vds] @n.xdut.xnb1n.nsg13_lv_nmos[vdss] @n.xdut.xpm2p.nsg13_lv_pmos[vds]
.save @n.xdut.xpm2p.nsg13_lv_pmos[vdss] @n.xdut.xpt2p.nsg13_lv_pmos[vds] @n.xdut.xpt2p.nsg13_lv_pmos[vdss] @n.xdut.xpc2p.nsg13_lv_pmos[vds]
.save @n.xdut.xpc2p.nsg13_lv_pmos[vdss] @n.xdut.xnc2p.nsg13_lv_nmos[vds] @n.xdut.xnc2p.nsg13_lv_nmos[vdss] @n.xdut.xbb2p.nsg13_lv_nmos[vds]
.save @n.xdut.xbb2p.nsg13_lv_nmos[vdss] @n.xdut.xbs2p.nsg13_lv_pmos[vds] @n.xdut.xbs2p.nsg13_lv_pmos[vdss] @n.xdut.xnb2p.nsg13_lv_nmos[vds]
.save @n.xdut.xnb2p.nsg13_lv_nmos[vdss] @n.xdut.xpm2n.nsg13_lv_pmos[vds] @n.xdut.xpm2n.nsg13_lv_pmos[vdss] @n.xdut.xpt2n.nsg13_lv_pmos[vds]
.save @n.xdut.xpt2n.nsg13_lv_pmos[vdss] @n.xdut.xpc2n.nsg13_lv_pmos[vds] @n.xdut.xpc2n.nsg13_lv_pmos[vdss] @n.xdut.xnc2n.nsg13_lv_nmos[vds]
.save @n.xdut.xnc2n.nsg13_lv_nmos[vdss] @n.xdut.xbb2n.nsg13_lv_nmos[vds] @n.xdut.xbb2n.nsg13_lv_nmos[vdss] @n.xdut.xbs2n.nsg13_lv_pmos[vds]
.save @n.xdut.xbs2n.nsg13_lv_pmos[vdss] @n.xdut.xnb2n.nsg13_lv_nmos[vds] @n.xdut.xnb2n.nsg13_lv_nmos[vdss] @n.xdut.xp2ta.nsg13_lv_pmos[vds]
.save @n.xdut.xp2ta.nsg13_lv_pmos[vdss] @n.xdut.xp2tb.nsg13_lv_pmos[vds] @n.xdut.xp2tb.nsg13_lv_pmos[vdss] @n.xdut.xp2a.nsg13_lv_pmos[vds]
.save @n.xdut.xp2a.nsg13_lv_pmos[vdss] @n.xdut.xp2b.nsg13_lv_pmos[vds] @n.xdut.xp2b.nsg13_lv_pmos[vdss] @n.xdut.xd2a.nsg13_lv_nmos[vds]
.save @n.xdut.xd2a.nsg13_lv_nmos[vdss] @n.xdut.xd2b.nsg13_lv_nmos[vds] @n.xdut.xd2b.nsg13_lv_nmos[vdss] @n.xdut.xds2.nsg13_lv_nmos[vds]
.save @n.xdut.xds2.nsg13_lv_nmos[vdss] @n.xdut.xq2a.nsg13_lv_nmos[vds] @n.xdut.xq2a.nsg13_lv_nmos[vdss] @n.xdut.xq2b.nsg13_lv_nmos[vds]
.save @n.xdut.xq2b.nsg13_lv_nmos[vdss] @n.xdut.xt2.nsg13_lv_nmos[vds] @n.xdut.xt2.nsg13_lv_nmos[vdss] @n.xdut.xp3ta.nsg13_lv_pmos[vds]
.save @n.xdut.xp3ta.nsg13_lv_pmos[vdss] @n.xdut.xp3tb.nsg13_lv_pmos[vds] @n.xdut.xp3tb.nsg13_lv_pmos[vdss] @n.xdut.xp3a.nsg13_lv_pmos[vds]
.save @n.xdut.xp3a.nsg13_lv_pmos[vdss] @n.xdut.xp3b.nsg13_lv_pmos[vds] @n.xdut.xp3b.nsg13_lv_pmos[vdss] @n.xdut.xd3a.nsg13_lv_nmos[vds]
.save @n.xdut.xd3a.nsg13_lv_nmos[vdss] @n.xdut.xd3b.nsg13_lv_nmos[vds] @n.xdut.xd3b.nsg13_lv_nmos[vdss] @n.xdut.xds3.nsg13_lv_nmos[vds]
.save @n.xdut.xds3.nsg13_lv_nmos[vdss] @n.xdut.xq3a.nsg13_lv_nmos[vds] @n.xdut.xq3a.nsg13_lv_nmos[vdss] @n.xdut.xq3b.nsg13_lv_nmos[vds]
.save @n.xdut.xq3b.nsg13_lv_nmos[vdss] @n.xdut.xt3.nsg13_lv_nmos[vds] @n.xdut.xt3.nsg13_lv_nmos[vdss] @n.xdut.xq4a.nsg13_lv_nmos[vds]
.save @n.xdut.xq4a.nsg13_lv_nmos[vdss] @n.xdut.xq4b.nsg13_lv_nmos[vds] @n.xdut.xq4b.nsg13_lv_nmos[vdss] @n.xdut.xt4.nsg13_lv_nmos[vds]
.save @n.xdut.xt4.nsg13_lv_nmos[vdss] @n.xdut.xpc1a.nsg13_lv_pmos[vds] @n.xdut.xpc1a.nsg13_lv_pmos[vdss] @n.xdut.xpc1ar.nsg13_lv_pmos[vds]
.save @n.xdut.xpc1ar.nsg13_lv_pmos[vdss] @n.xdut.xpc1b.nsg13_lv_pmos[vds] @n.xdut.xpc1b.nsg13_lv_pmos[vdss] @n.xdut.xpc1br.nsg13_lv_pmos[vds]
.save @n.xdut.xpc1br.nsg13_lv_pmos[vdss] @n.xdut.xca1.nsg13_lv_pmos[vds] @n.xdut.xca1.nsg13_lv_pmos[vdss] @n.xdut.xca2.nsg13_lv_pmos[vds]
.save @n.xdut.xca2.nsg13_lv_pmos[vdss] @n.xdut.xcb1.nsg13_lv_pmos[vds] @n.xdut.xcb1.nsg13_lv_pmos[vdss] @n.xdut.xcb2.nsg13_lv_pmos[vds]
.save @n.xdut.xcb2.nsg13_lv_pmos[vdss] @n.xdut.xnx1.nsg13_lv_nmos[vds] @n.xdut.xnx1.nsg13_lv_nmos[vdss] @n.xdut.xnx1m.nsg13_lv_nmos[vds]
.save @n.xdut.xnx1m.nsg13_lv_nmos[vdss] @n.xdut.xnx1c.nsg13_lv_nmos[vds] @n.xdut.xnx1c.nsg13_lv_nmos[vdss] @n.xdut.xpx1.nsg13_lv_pmos[vds]
.save @n.xdut.xpx1.nsg13_lv_pmos[vdss] @n.xdut.xpc2a.nsg13_lv_pmos[vds] @n.xdut.xpc2a.nsg13_lv_pmos[vdss] @n.xdut.xpc2ar.nsg13_lv_pmos[vds]
.save @n.xdut.xpc2ar.nsg13_lv_pmos[vdss] @n.xdut.xpc2b.nsg13_lv_pmos[vds] @n.xdut.xpc2b.nsg13_lv_pmos[vdss] @n.xdut.xpc2br.nsg13_lv_pmos[vds]
.save @n.xdut.xpc2br.nsg13_lv_pmos[vdss] @n.xdut.xcc1.nsg13_lv_pmos[vds] @n.xdut.xcc1.nsg13_lv_pmos[vdss] @n.xdut.xcc2.nsg13_lv_pmos[vds]
.save @n.xdut.xcc2.nsg13_lv_pmos[vdss] @n.xdut.xcd1.nsg13_lv_pmos[vds] @n.xdut.xcd1.nsg13_lv_pmos[vdss] @n.xdut.xcd2.nsg13_lv_pmos[vds]
.save @n.xdut.xcd2.nsg13_lv_pmos[vdss] @n.xdut.xnx2.nsg13_lv_nmos[vds] @n.xdut.xnx2.nsg13_lv_nmos[vdss] @n.xdut.xnx2m.nsg13_lv_nmos[vds]
.save @n.xdut.xnx2m.nsg13_lv_nmos[vdss] @n.xdut.xnx2c.nsg13_lv_nmos[vds] @n.xdut.xnx2c.nsg13_lv_nmos[vdss] @n.xdut.xpx2.nsg13_lv_pmos[vds]
.save @n.xdut.xpx2.nsg13_lv_pmos[vdss] @n.xdut.xpfop.nsg13_lv_pmos[vds] @n.xdut.xpfop.nsg13_lv_pmos[vdss] @n.xdut.xpfon.nsg13_lv_pmos[vds]
.save @n.xdut.xpfon.nsg13_lv_pmos[vdss] @n.xdut.xfp.nsg13_lv_pmos[vds] @n.xdut.xfp.nsg13_lv_pmos[vdss] @n.xdut.xfn.nsg13_lv_pmos[vds]
.save @n.xdut.xfn.nsg13_lv_pmos[vdss]
.control
* trim search, MSB first: a bit is kept while n2 lags the input by more than
* 90 degrees at 20 kHz (f0 low), the phase taken against the DC response.
* optran follows every reset, which clears it: each operating point then
* comes from a 1 ms transient from zero, because at ss_cold gmin and source
* stepping find none at the higher codes.
set code = 0
set bitv = 32
set lagk = 0
set lagr = 0
set sfx = "_deg"
repeat 6
  let trial = $code + $bitv
  set trials = "$&trial"
  alterparam code = $trials
  reset
  optran 0 0 0 1u 1m 0
  ac lin 3 1 20k
  let ph = cph(v(xdut.n2p) - v(xdut.n2n))*180/pi
  let lag = ph[2] - ph[0]
  let lag = lag - 360*(lag gt 0) + 360*(lag le -360)
  echo "lag_c$trials$sfx = $&lag"
  if lag lt -90
    set code = $trials
    set lagk = "$&lag"
  else
    set lagr = "$&lag"
  end
  let half = $bitv/2
  set bitv = "$&half"
end

* the last kept trial is the code and the last rejected one is code + 1:
* take whichever lags nearer 90 degrees
let up = ($code lt 63) * (abs($lagr + 90) lt abs($lagk + 90))
if up
  let next = $code + 1
  set code = "$&next"
end
alterparam code = $code
reset
optran 0 0 0 1u 1m 0
echo "code = $code"

* full scale: 1.2 ms is 7.5 resonator time constants of 159 us
tran 0.2u 1.2m 1.15m 0.2u
let mmin = 1e9
let dmin = 1e9
let m = vecmin(@n.xdut.xpb.nsg13_lv_pmos[vds] - @n.xdut.xpb.nsg13_lv_pmos[vdss])
if m < dmin
  let dmin = m
  set dname = xpb
end
let m = vecmin(@n.xdut.xpt1.nsg13_lv_pmos[vds] + @n.xdut.xpt2.nsg13_lv_pmos[vds] - @n.xdut.xpt2.nsg13_lv_pmos[vdss])
if m < dmin
  let dmin = m
  set dname = xpt1
end
let m = vecmin(@n.xdut.xpbn.nsg13_lv_pmos[vds] - @n.xdut.xpbn.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpbn
end
let m = vecmin(@n.xdut.xnbd.nsg13_lv_nmos[vds] - @n.xdut.xnbd.nsg13_lv_nmos[vdss])
if m < dmin
  let dmin = m
  set dname = xnbd
end
let m = vecmin(@n.xdut.xptn1.nsg13_lv_pmos[vds] + @n.xdut.xptn2.nsg13_lv_pmos[vds] + @n.xdut.xptn3.nsg13_lv_pmos[vds] + @n.xdut.xptn4.nsg13_lv_pmos[vds] - @n.xdut.xptn4.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xptn1
end
let m = vecmin(@n.xdut.xntd1.nsg13_lv_nmos[vds] + @n.xdut.xntd2.nsg13_lv_nmos[vds] + @n.xdut.xntd3.nsg13_lv_nmos[vds] + @n.xdut.xntd4.nsg13_lv_nmos[vds] + @n.xdut.xntd5.nsg13_lv_nmos[vds] + @n.xdut.xntd6.nsg13_lv_nmos[vds] - @n.xdut.xntd6.nsg13_lv_nmos[vdss])
if m < dmin
  let dmin = m
  set dname = xntd1
end
let m = vecmin(@n.xdut.xpvn.nsg13_lv_pmos[vds] - @n.xdut.xpvn.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpvn
end
let m = vecmin(@n.xdut.xnvn.nsg13_lv_nmos[vds] - @n.xdut.xnvn.nsg13_lv_nmos[vdss])
if m < dmin
  let dmin = m
  set dname = xnvn
end
let m = vecmin(@n.xdut.xnvp.nsg13_lv_nmos[vds] - @n.xdut.xnvp.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnvp
end
let m = vecmin(@n.xdut.xnvq.nsg13_lv_nmos[vds] - @n.xdut.xnvq.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnvq
end
let m = vecmin(@n.xdut.xnvqc.nsg13_lv_nmos[vds] - @n.xdut.xnvqc.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnvqc
end
let m = vecmin(@n.xdut.xpvq.nsg13_lv_pmos[vds] - @n.xdut.xpvq.nsg13_lv_pmos[vdss])
if m < dmin
  let dmin = m
  set dname = xpvq
end
let m = vecmin(@n.xdut.xpvp.nsg13_lv_pmos[vds] - @n.xdut.xpvp.nsg13_lv_pmos[vdss])
if m < dmin
  let dmin = m
  set dname = xpvp
end
let m = vecmin(@n.xdut.xmb1.nsg13_lv_pmos[vds] - @n.xdut.xmb1.nsg13_lv_pmos[vdss])
if m < dmin
  let dmin = m
  set dname = xmb1
end
let m = vecmin(@n.xdut.xmb2.nsg13_lv_pmos[vds] - @n.xdut.xmb2.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xmb2
end
let m = vecmin(@n.xdut.xpc2.nsg13_lv_pmos[vds] - @n.xdut.xpc2.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpc2
end
let m = vecmin(@n.xdut.xmn11.nsg13_lv_nmos[vds] + @n.xdut.xmn12.nsg13_lv_nmos[vds] + @n.xdut.xmn13.nsg13_lv_nmos[vds] + @n.xdut.xmn14.nsg13_lv_nmos[vds] - @n.xdut.xmn14.nsg13_lv_nmos[vdss])
if m < dmin
  let dmin = m
  set dname = xmn11
end
let m = vecmin(@n.xdut.xmn21.nsg13_lv_nmos[vds] + @n.xdut.xmn22.nsg13_lv_nmos[vds] + @n.xdut.xmn23.nsg13_lv_nmos[vds] + @n.xdut.xmn24.nsg13_lv_nmos[vds] - @n.xdut.xmn24.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xmn21
end
let m = vecmin(@n.xdut.xnc2.nsg13_lv_nmos[vds] - @n.xdut.xnc2.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnc2
end
let m = vecmin(@n.xdut.xmn41.nsg13_lv_nmos[vds] + @n.xdut.xmn42.nsg13_lv_nmos[vds] + @n.xdut.xmn43.nsg13_lv_nmos[vds] + @n.xdut.xmn44.nsg13_lv_nmos[vds] - @n.xdut.xmn44.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xmn41
end
let m = vecmin(@n.xdut.xnc4.nsg13_lv_nmos[vds] - @n.xdut.xnc4.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnc4
end
let m = vecmin(@n.xdut.xmpr1.nsg13_lv_pmos[vds] + @n.xdut.xmpr2.nsg13_lv_pmos[vds] + @n.xdut.xmpr3.nsg13_lv_pmos[vds] + @n.xdut.xmpr4.nsg13_lv_pmos[vds] - @n.xdut.xmpr4.nsg13_lv_pmos[vdss])
if m < dmin
  let dmin = m
  set dname = xmpr1
end
let m = vecmin(@n.xdut.xprc.nsg13_lv_pmos[vds] - @n.xdut.xprc.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xprc
end
let m = vecmin(@n.xdut.xnrc.nsg13_lv_nmos[vds] - @n.xdut.xnrc.nsg13_lv_nmos[vdss])
if m < dmin
  let dmin = m
  set dname = xnrc
end
let m = vecmin(@n.xdut.xnrm1.nsg13_lv_nmos[vds] + @n.xdut.xnrm2.nsg13_lv_nmos[vds] + @n.xdut.xnrm3.nsg13_lv_nmos[vds] + @n.xdut.xnrm4.nsg13_lv_nmos[vds] - @n.xdut.xnrm4.nsg13_lv_nmos[vdss])
if m < dmin
  let dmin = m
  set dname = xnrm1
end
let m = vecmin(@n.xdut.xnrp.nsg13_lv_nmos[vds] - @n.xdut.xnrp.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnrp
end
let m = vecmin(@n.xdut.xprp.nsg13_lv_pmos[vds] - @n.xdut.xprp.nsg13_lv_pmos[vdss])
if m < dmin
  let dmin = m
  set dname = xprp
end
let m = vecmin(@n.xdut.xprb.nsg13_lv_pmos[vds] - @n.xdut.xprb.nsg13_lv_pmos[vdss])
if m < dmin
  let dmin = m
  set dname = xprb
end
let m = vecmin(@n.xdut.xmsu.nsg13_lv_pmos[vds] - @n.xdut.xmsu.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xmsu
end
let m = vecmin(@n.xdut.xpti.nsg13_lv_pmos[vds] - @n.xdut.xpti.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpti
end
let m = vecmin(@n.xdut.xi1.nsg13_lv_pmos[vds] - @n.xdut.xi1.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xi1
end
let m = vecmin(@n.xdut.xi2.nsg13_lv_pmos[vds] - @n.xdut.xi2.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xi2
end
let m = vecmin(@n.xdut.xi3.nsg13_lv_pmos[vds] - @n.xdut.xi3.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xi3
end
let m = vecmin(@n.xdut.xi4.nsg13_lv_pmos[vds] - @n.xdut.xi4.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xi4
end
let m = vecmin(@n.xdut.xpm1p.nsg13_lv_pmos[vds] - @n.xdut.xpm1p.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpm1p
end
let m = vecmin(@n.xdut.xpt1p.nsg13_lv_pmos[vds] - @n.xdut.xpt1p.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpt1p
end
let m = vecmin(@n.xdut.xpc1p.nsg13_lv_pmos[vds] - @n.xdut.xpc1p.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpc1p
end
let m = vecmin(@n.xdut.xnc1p.nsg13_lv_nmos[vds] - @n.xdut.xnc1p.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnc1p
end
let m = vecmin(@n.xdut.xbb1p.nsg13_lv_nmos[vds] - @n.xdut.xbb1p.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xbb1p
end
let m = vecmin(@n.xdut.xbs1p.nsg13_lv_pmos[vds] - @n.xdut.xbs1p.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xbs1p
end
let m = vecmin(@n.xdut.xnb1p.nsg13_lv_nmos[vds] - @n.xdut.xnb1p.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnb1p
end
let m = vecmin(@n.xdut.xpm1n.nsg13_lv_pmos[vds] - @n.xdut.xpm1n.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpm1n
end
let m = vecmin(@n.xdut.xpt1n.nsg13_lv_pmos[vds] - @n.xdut.xpt1n.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpt1n
end
let m = vecmin(@n.xdut.xpc1n.nsg13_lv_pmos[vds] - @n.xdut.xpc1n.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpc1n
end
let m = vecmin(@n.xdut.xnc1n.nsg13_lv_nmos[vds] - @n.xdut.xnc1n.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnc1n
end
let m = vecmin(@n.xdut.xbb1n.nsg13_lv_nmos[vds] - @n.xdut.xbb1n.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xbb1n
end
let m = vecmin(@n.xdut.xbs1n.nsg13_lv_pmos[vds] - @n.xdut.xbs1n.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xbs1n
end
let m = vecmin(@n.xdut.xnb1n.nsg13_lv_nmos[vds] - @n.xdut.xnb1n.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnb1n
end
let m = vecmin(@n.xdut.xpm2p.nsg13_lv_pmos[vds] - @n.xdut.xpm2p.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpm2p
end
let m = vecmin(@n.xdut.xpt2p.nsg13_lv_pmos[vds] - @n.xdut.xpt2p.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpt2p
end
let m = vecmin(@n.xdut.xpc2p.nsg13_lv_pmos[vds] - @n.xdut.xpc2p.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpc2p
end
let m = vecmin(@n.xdut.xnc2p.nsg13_lv_nmos[vds] - @n.xdut.xnc2p.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnc2p
end
let m = vecmin(@n.xdut.xbb2p.nsg13_lv_nmos[vds] - @n.xdut.xbb2p.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xbb2p
end
let m = vecmin(@n.xdut.xbs2p.nsg13_lv_pmos[vds] - @n.xdut.xbs2p.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xbs2p
end
let m = vecmin(@n.xdut.xnb2p.nsg13_lv_nmos[vds] - @n.xdut.xnb2p.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnb2p
end
let m = vecmin(@n.xdut.xpm2n.nsg13_lv_pmos[vds] - @n.xdut.xpm2n.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpm2n
end
let m = vecmin(@n.xdut.xpt2n.nsg13_lv_pmos[vds] - @n.xdut.xpt2n.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpt2n
end
let m = vecmin(@n.xdut.xpc2n.nsg13_lv_pmos[vds] - @n.xdut.xpc2n.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpc2n
end
let m = vecmin(@n.xdut.xnc2n.nsg13_lv_nmos[vds] - @n.xdut.xnc2n.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnc2n
end
let m = vecmin(@n.xdut.xbb2n.nsg13_lv_nmos[vds] - @n.xdut.xbb2n.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xbb2n
end
let m = vecmin(@n.xdut.xbs2n.nsg13_lv_pmos[vds] - @n.xdut.xbs2n.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xbs2n
end
let m = vecmin(@n.xdut.xnb2n.nsg13_lv_nmos[vds] - @n.xdut.xnb2n.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnb2n
end
let m = vecmin(@n.xdut.xp2ta.nsg13_lv_pmos[vds] - @n.xdut.xp2ta.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xp2ta
end
let m = vecmin(@n.xdut.xp2tb.nsg13_lv_pmos[vds] - @n.xdut.xp2tb.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xp2tb
end
let m = vecmin(@n.xdut.xp2a.nsg13_lv_pmos[vds] - @n.xdut.xp2a.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xp2a
end
let m = vecmin(@n.xdut.xp2b.nsg13_lv_pmos[vds] - @n.xdut.xp2b.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xp2b
end
let m = vecmin(@n.xdut.xd2a.nsg13_lv_nmos[vds] - @n.xdut.xd2a.nsg13_lv_nmos[vdss])
if m < dmin
  let dmin = m
  set dname = xd2a
end
let m = vecmin(@n.xdut.xd2b.nsg13_lv_nmos[vds] - @n.xdut.xd2b.nsg13_lv_nmos[vdss])
if m < dmin
  let dmin = m
  set dname = xd2b
end
let m = vecmin(@n.xdut.xds2.nsg13_lv_nmos[vds] - @n.xdut.xds2.nsg13_lv_nmos[vdss])
if m < dmin
  let dmin = m
  set dname = xds2
end
let m = vecmin(@n.xdut.xq2a.nsg13_lv_nmos[vds] - @n.xdut.xq2a.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xq2a
end
let m = vecmin(@n.xdut.xq2b.nsg13_lv_nmos[vds] - @n.xdut.xq2b.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xq2b
end
let m = vecmin(@n.xdut.xt2.nsg13_lv_nmos[vds] - @n.xdut.xt2.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xt2
end
let m = vecmin(@n.xdut.xp3ta.nsg13_lv_pmos[vds] - @n.xdut.xp3ta.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xp3ta
end
let m = vecmin(@n.xdut.xp3tb.nsg13_lv_pmos[vds] - @n.xdut.xp3tb.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xp3tb
end
let m = vecmin(@n.xdut.xp3a.nsg13_lv_pmos[vds] - @n.xdut.xp3a.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xp3a
end
let m = vecmin(@n.xdut.xp3b.nsg13_lv_pmos[vds] - @n.xdut.xp3b.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xp3b
end
let m = vecmin(@n.xdut.xd3a.nsg13_lv_nmos[vds] - @n.xdut.xd3a.nsg13_lv_nmos[vdss])
if m < dmin
  let dmin = m
  set dname = xd3a
end
let m = vecmin(@n.xdut.xd3b.nsg13_lv_nmos[vds] - @n.xdut.xd3b.nsg13_lv_nmos[vdss])
if m < dmin
  let dmin = m
  set dname = xd3b
end
let m = vecmin(@n.xdut.xds3.nsg13_lv_nmos[vds] - @n.xdut.xds3.nsg13_lv_nmos[vdss])
if m < dmin
  let dmin = m
  set dname = xds3
end
let m = vecmin(@n.xdut.xq3a.nsg13_lv_nmos[vds] - @n.xdut.xq3a.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xq3a
end
let m = vecmin(@n.xdut.xq3b.nsg13_lv_nmos[vds] - @n.xdut.xq3b.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xq3b
end
let m = vecmin(@n.xdut.xt3.nsg13_lv_nmos[vds] - @n.xdut.xt3.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xt3
end
let m = vecmin(@n.xdut.xq4a.nsg13_lv_nmos[vds] - @n.xdut.xq4a.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xq4a
end
let m = vecmin(@n.xdut.xq4b.nsg13_lv_nmos[vds] - @n.xdut.xq4b.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xq4b
end
let m = vecmin(@n.xdut.xt4.nsg13_lv_nmos[vds] - @n.xdut.xt4.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xt4
end
let m = vecmin(@n.xdut.xpc1a.nsg13_lv_pmos[vds] - @n.xdut.xpc1a.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpc1a
end
let m = vecmin(@n.xdut.xpc1ar.nsg13_lv_pmos[vds] - @n.xdut.xpc1ar.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpc1ar
end
let m = vecmin(@n.xdut.xpc1b.nsg13_lv_pmos[vds] - @n.xdut.xpc1b.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpc1b
end
let m = vecmin(@n.xdut.xpc1br.nsg13_lv_pmos[vds] - @n.xdut.xpc1br.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpc1br
end
let m = vecmin(@n.xdut.xca1.nsg13_lv_pmos[vds] - @n.xdut.xca1.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xca1
end
let m = vecmin(@n.xdut.xca2.nsg13_lv_pmos[vds] - @n.xdut.xca2.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xca2
end
let m = vecmin(@n.xdut.xcb1.nsg13_lv_pmos[vds] - @n.xdut.xcb1.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xcb1
end
let m = vecmin(@n.xdut.xcb2.nsg13_lv_pmos[vds] - @n.xdut.xcb2.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xcb2
end
let m = vecmin(@n.xdut.xnx1.nsg13_lv_nmos[vds] - @n.xdut.xnx1.nsg13_lv_nmos[vdss])
if m < dmin
  let dmin = m
  set dname = xnx1
end
let m = vecmin(@n.xdut.xnx1m.nsg13_lv_nmos[vds] - @n.xdut.xnx1m.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnx1m
end
let m = vecmin(@n.xdut.xnx1c.nsg13_lv_nmos[vds] - @n.xdut.xnx1c.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnx1c
end
let m = vecmin(@n.xdut.xpx1.nsg13_lv_pmos[vds] - @n.xdut.xpx1.nsg13_lv_pmos[vdss])
if m < dmin
  let dmin = m
  set dname = xpx1
end
let m = vecmin(@n.xdut.xpc2a.nsg13_lv_pmos[vds] - @n.xdut.xpc2a.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpc2a
end
let m = vecmin(@n.xdut.xpc2ar.nsg13_lv_pmos[vds] - @n.xdut.xpc2ar.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpc2ar
end
let m = vecmin(@n.xdut.xpc2b.nsg13_lv_pmos[vds] - @n.xdut.xpc2b.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpc2b
end
let m = vecmin(@n.xdut.xpc2br.nsg13_lv_pmos[vds] - @n.xdut.xpc2br.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpc2br
end
let m = vecmin(@n.xdut.xcc1.nsg13_lv_pmos[vds] - @n.xdut.xcc1.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xcc1
end
let m = vecmin(@n.xdut.xcc2.nsg13_lv_pmos[vds] - @n.xdut.xcc2.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xcc2
end
let m = vecmin(@n.xdut.xcd1.nsg13_lv_pmos[vds] - @n.xdut.xcd1.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xcd1
end
let m = vecmin(@n.xdut.xcd2.nsg13_lv_pmos[vds] - @n.xdut.xcd2.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xcd2
end
let m = vecmin(@n.xdut.xnx2.nsg13_lv_nmos[vds] - @n.xdut.xnx2.nsg13_lv_nmos[vdss])
if m < dmin
  let dmin = m
  set dname = xnx2
end
let m = vecmin(@n.xdut.xnx2m.nsg13_lv_nmos[vds] - @n.xdut.xnx2m.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnx2m
end
let m = vecmin(@n.xdut.xnx2c.nsg13_lv_nmos[vds] - @n.xdut.xnx2c.nsg13_lv_nmos[vdss])
if m < mmin
  let mmin = m
  set mname = xnx2c
end
let m = vecmin(@n.xdut.xpx2.nsg13_lv_pmos[vds] - @n.xdut.xpx2.nsg13_lv_pmos[vdss])
if m < dmin
  let dmin = m
  set dname = xpx2
end
let m = vecmin(@n.xdut.xpfop.nsg13_lv_pmos[vds] - @n.xdut.xpfop.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpfop
end
let m = vecmin(@n.xdut.xpfon.nsg13_lv_pmos[vds] - @n.xdut.xpfon.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xpfon
end
let m = vecmin(@n.xdut.xfp.nsg13_lv_pmos[vds] - @n.xdut.xfp.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xfp
end
let m = vecmin(@n.xdut.xfn.nsg13_lv_pmos[vds] - @n.xdut.xfn.nsg13_lv_pmos[vdss])
if m < mmin
  let mmin = m
  set mname = xfn
end
let mmv = 1000*mmin
let dmv = 1000*dmin
echo "vds_margin_min_mv = $&mmv"
echo "worst device: $mname"
echo "vds_margin_diode_min_mv = $&dmv"
echo "worst diode-connected device: $dname"
let v2 = v(xdut.n2p)-v(xdut.n2n)
let v1 = v(xdut.n1p)-v(xdut.n1n)
let vo = v(outp)-v(outn)
let n2pk = vecmax(abs(v2))
let n1pk = vecmax(abs(v1))
let outpk = vecmax(abs(vo))
let n2cm = mean((v(xdut.n2p)+v(xdut.n2n))/2)
let n1cm = mean((v(xdut.n1p)+v(xdut.n1n))/2)
let n2min = vecmin(v(xdut.n2p))
let n2max = vecmax(v(xdut.n2p))
let n1min = vecmin(v(xdut.n1p))
let n1max = vecmax(v(xdut.n1p))
let outcm = mean((v(outp)+v(outn))/2)
let vocm = mean(v(vocm))
let vcmi = mean(v(vcmi))
let vcm1 = mean(v(vcm1))
let vcm2 = mean(v(vcm2))
let idd = -1e6*mean(i(vdds))
let inpcm = mean((v(inp)+v(inn))/2)
echo "n2_pk_diff_v = $&n2pk"
echo "n1_pk_diff_v = $&n1pk"
echo "out_pk_diff_v = $&outpk"
echo "n1_cm_v = $&n1cm"
echo "n2_cm_v = $&n2cm"
echo "n1p_min_v = $&n1min"
echo "n1p_max_v = $&n1max"
echo "n2p_min_v = $&n2min"
echo "n2p_max_v = $&n2max"
echo "out_cm_v = $&outcm"
echo "vocm_v = $&vocm"
echo "vcmi_v = $&vcmi"
echo "vcm1_v = $&vcm1"
echo "vcm2_v = $&vcm2"
echo "in_cm_v = $&inpcm"
echo "idd_selamp_ua = $&idd"
.endc
.end
