* cal_cosim: cf_cal (SystemVerilog, Icarus) in d_cosim, logic alone

.param target = 37
.param target_b = 5
* F0_LOW_LEVEL in rtl/cf_cal.sv (keep the two equal)
.param f0low = 0

VDD vdd 0 pwl(0 0 20u {vdd})
VSS vss 0 0

* clock: bench source through a kit inverter
VCK ck_src 0 pulse(0 {vdd} 0 5n 5n 6.245u 12.5u)
XCKI clk ck_src vdd vss sg13g2_inv_1
Cw_clk clk vss 10f

* reset and static inputs from bench sources
VRST rst_n 0 pwl(0 0 70u 0 70.005u {vdd} 6m {vdd} 6.005m 0 6.05m 0 6.05005m {vdd})
VLD code_load 0 0
VCI5 ci5 0 0
VCI4 ci4 0 0
VCI3 ci3 0 0
VCI2 ci2 0 0
VCI1 ci1 0 0
VCI0 ci0 0 0

* comparator model from the buffered code pins
BCODE code 0 V = (v(d5) > {vdd/2})*32 + (v(d4) > {vdd/2})*16 + (v(d3) > {vdd/2})*8
+ + (v(d2) > {vdd/2})*4 + (v(d1) > {vdd/2})*2 + (v(d0) > {vdd/2})
BCMP cmp 0 V = (v(code) < (time < 6m ? {target} : {target_b}) + 0.5) ? {f0low*vdd} : {(1-f0low)*vdd}

* into the logic
AIN [ci5 ci4 ci3 ci2 ci1 ci0 code_load cmp rst_n clk]
+ [i_ci5 i_ci4 i_ci3 i_ci2 i_ci1 i_ci0 i_load i_cmp i_rst i_clk] a2d
.model a2d adc_bridge in_low = {vdd/2} in_high = {vdd/2}

* cf_cal_cosim: din = {code_in[5:0], code_load, cmp, rst_n, clk},
* dout = {cal_fail, cal_done, code[5:0], cmp_clk, cal_en, chop_q, chop_i},
* each listed most significant bit first
ACAL [i_ci5 i_ci4 i_ci3 i_ci2 i_ci1 i_ci0 i_load i_cmp i_rst i_clk]
+ [o_fail o_done o_d5 o_d4 o_d3 o_d2 o_d1 o_d0 o_cmpclk o_cal o_chq o_chi] null cal
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cf_cal_cosim.vvp"]

* out of the logic: bridges drive kit buffers only
AOUT [o_fail o_done o_d5 o_d4 o_d3 o_d2 o_d1 o_d0 o_cmpclk o_cal o_chq o_chi]
+ [b_fail b_done b_d5 b_d4 b_d3 b_d2 b_d1 b_d0 b_cmpclk b_cal b_chq b_chi] d2a
.model d2a dac_bridge out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 1n t_fall = 1n
XBF fail b_fail vdd vss sg13g2_buf_1
XBDN done b_done vdd vss sg13g2_buf_1
XB5 d5 b_d5 vdd vss sg13g2_buf_1
XB4 d4 b_d4 vdd vss sg13g2_buf_1
XB3 d3 b_d3 vdd vss sg13g2_buf_1
XB2 d2 b_d2 vdd vss sg13g2_buf_1
XB1 d1 b_d1 vdd vss sg13g2_buf_1
XB0 d0 b_d0 vdd vss sg13g2_buf_1
XBCC cmpclk b_cmpclk vdd vss sg13g2_buf_1
XBCA cal b_cal vdd vss sg13g2_buf_1
XBQ chq b_chq vdd vss sg13g2_buf_1
XBI chi b_chi vdd vss sg13g2_buf_1
* loads: about what cf_clkdrv, cf_idac and cf_sacomp present (estimated)
Cl_chi chi vss 10f
Cl_chq chq vss 10f
Cl_cal cal vss 10f
Cl_cmpclk cmpclk vss 10f
Cl_d5 d5 vss 10f
Cl_d4 d4 vss 10f
Cl_d3 d3 vss 10f
Cl_d2 d2 vss 10f
Cl_d1 d1 vss 10f
Cl_d0 d0 vss 10f

.save v(vdd) v(rst_n) v(done) v(fail) v(code) v(chi) v(chq) v(cmpclk) v(cal)

.control
tran 20n 11.8m 0 1u
let vv = vecmax(v(vdd))
let vh = vv / 2
* calibration 1: target 37
meas tran t_rst when v(rst_n) = $&vh rise = 1
meas tran t_done when v(done) = $&vh rise = 1
let t_rd = t_done + 20u
meas tran code_final find v(code) at = $&t_rd
meas tran fail_v find v(fail) at = $&t_rd
meas tran cal_v find v(cal) at = $&t_rd
let t_cal_ms = (t_done - t_rst) * 1e3
let cal_fail = fail_v gt vh
let code_ok = abs(code_final - 37) lt 0.5
* chop_q lags chop_i by one clk period (12.5 us)
meas tran t_i when v(chi) = $&vh rise = 10
meas tran t_q when v(chq) = $&vh rise = 10
let quad_us = (t_q - t_i) * 1e6
* comparator clock: 24 pulses before cal_done, none after it
meas tran t_cc24 when v(cmpclk) = $&vh rise = 24
meas tran cc_late max v(cmpclk) from = $&t_rd to = 5.95m
let cmpclk_ok = (t_cc24 lt t_done) * (cc_late lt vh) * (cal_v lt vh)
* calibration 2: target 5, after the second reset
meas tran t_rst_b when v(rst_n) = $&vh rise = 2
meas tran t_done_b when v(done) = $&vh rise = 2
let t_rd_b = t_done_b + 20u
meas tran code_final_b find v(code) at = $&t_rd_b
meas tran fail_vb find v(fail) at = $&t_rd_b
let t_cal_ms_b = (t_done_b - t_rst_b) * 1e3
let cal_fail_b = fail_vb gt vh
let code_ok_b = abs(code_final_b - 5) lt 0.5
echo "code_final = $&code_final"
echo "cal_fail = $&cal_fail"
echo "t_cal_ms = $&t_cal_ms"
echo "code_ok = $&code_ok"
echo "quad_us = $&quad_us"
echo "cmpclk_ok = $&cmpclk_ok"
echo "code_final_b = $&code_final_b"
echo "cal_fail_b = $&cal_fail_b"
echo "t_cal_ms_b = $&t_cal_ms_b"
echo "code_ok_b = $&code_ok_b"
.endc
.end
