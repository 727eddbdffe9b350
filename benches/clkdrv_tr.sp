* clkdrv_tr: cf_clkdrv dead times, edges and skew

VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VSS vss 0 0
VI si 0 pulse(0 {vdd} 5u 5n 5n 24.995u 50u)
VQ sq 0 pulse(0 {vdd} 17.5u 5n 5n 24.995u 50u)
VC sc 0 pwl(0 0 2u 0 2.005u {vdd} 45u {vdd} 45.005u 0)
XBI chi si vdd vss sg13g2_buf_1
XBQ chq sq vdd vss sg13g2_buf_1
XBC cal sc vdd vss sg13g2_buf_1
XDUT vdut vss chi chq cal pi1 pi1b pi2 pi2b pq1 pq1b pq2 pq2b calb cmprst cf_clkdrv
C1 pi1 vss 30f
C2 pi1b vss 30f
C3 pi2 vss 30f
C4 pi2b vss 30f
C5 pq1 vss 30f
C6 pq1b vss 30f
C7 pq2 vss 30f
C8 pq2b vss 30f
C9 calb vss 30f
C10 cmprst vss 30f
.save v(vdd) v(chi) v(chq) v(pi1) v(pi1b) v(pi2) v(pi2b) v(pq1) v(pq2) v(calb) v(cal) v(cmprst) i(vdut)

.control
tran 0.2n 110u 0 1n
let vv = vecmax(v(vdd))
let vh = vv / 2
let v90 = 0.9 * vv
let v10 = 0.1 * vv
meas tran a1 when v(pi2) = $&vh fall = 2
meas tran a2 when v(pi1) = $&vh rise = 2
meas tran b1 when v(pi1) = $&vh fall = 2
meas tran b2 when v(pi2) = $&vh rise = 2
meas tran c1 when v(pq2) = $&vh fall = 1 td = 50u
meas tran c2 when v(pq1) = $&vh rise = 1 td = 50u
meas tran e1 when v(pq1) = $&vh fall = 1 td = 50u
meas tran e2 when v(pq2) = $&vh rise = 1 td = 50u
meas tran s1 when v(pi1b) = $&vh fall = 2
meas tran r1 when v(pi1) = $&v10 rise = 2
meas tran r2 when v(pi1) = $&v90 rise = 2
meas tran f1 when v(pi1) = $&v90 fall = 2
meas tran f2 when v(pi1) = $&v10 fall = 2
meas tran vcb find v(calb) at = 20u
meas tran pq1h max v(pq1) from = 5u to = 44u
meas tran pq2h max v(pq2) from = 5u to = 44u
meas tran ri1 when v(chi) = $&vh fall = 1
meas tran ri2 when v(cmprst) = $&vh rise = 1
meas tran rf1 when v(chq) = $&vh fall = 1
meas tran rf2 when v(cmprst) = $&vh fall = 2
meas tran rsth min v(cmprst) from = 31u to = 42u
meas tran rstl1 max v(cmprst) from = 2.5u to = 29.9u
meas tran rstl2 max v(cmprst) from = 42.6u to = 44.9u
meas tran rsth2 min v(cmprst) from = 45.6u to = 110u
meas tran qq integ i(vdut) from = 52u to = 102u
let dead_i_r_ns = (a2 - a1) * 1e9
let dead_i_f_ns = (b2 - b1) * 1e9
let dead_q_r_ns = (c2 - c1) * 1e9
let dead_q_f_ns = (e2 - e1) * 1e9
let skew_i_ps = (s1 - a2) * 1e12
let t_r_ns = (r2 - r1) * 1e9
let t_f_ns = (f2 - f1) * 1e9
let calb_ok = vcb lt 0.1
let pq_hold_ok = (pq1h lt 0.1) * (pq2h lt 0.1)
let q_pc = -qq * 1e12
let rst_on_ns = (ri2 - ri1) * 1e9
let rst_off_ns = (rf2 - rf1) * 1e9
let rst_ok = (rsth gt v90) * (rstl1 lt v10) * (rstl2 lt v10) * (rsth2 gt v90) * (ri2 gt ri1) * (rf2 gt rf1)
echo "dead_i_r_ns = $&dead_i_r_ns"
echo "dead_i_f_ns = $&dead_i_f_ns"
echo "dead_q_r_ns = $&dead_q_r_ns"
echo "dead_q_f_ns = $&dead_q_f_ns"
echo "skew_i_ps = $&skew_i_ps"
echo "t_r_ns = $&t_r_ns"
echo "t_f_ns = $&t_f_ns"
echo "calb_ok = $&calb_ok"
echo "pq_hold_ok = $&pq_hold_ok"
echo "q_pc = $&q_pc"
echo "rst_ok = $&rst_ok"
echo "rst_on_ns = $&rst_on_ns"
echo "rst_off_ns = $&rst_off_ns"
.endc
.end
