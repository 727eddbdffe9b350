* cf_harness.inc: the bench around cf_top shared by the whole-chain decks
* (chain, fullscale, offset). Architecture, "Bench conditions (every bench)":
*  - VDD ramps from 0 to {vdd} in 20 us (the deck's VDD source); rst_n rises
*    50 us later (70 us).
*  - VREF = {vref} through 1 kOhm; IBIAS = 1.00 uA*(T/300.15 K) from VDD
*    (a B-source of temper, so it counts in supply power), following the ramp.
*  - CLK 80 kHz, 5 ns edges, through a kit inverter; it stops after
*    {nclk} periods (the decks use that for a ring-down of the resonator).
*  - The calibration logic cf_cal runs in d_cosim (Icarus); bridges drive kit
*    cells, never an analog pin; the kit buffers take the logic's supply, VDD.
*  - OUT loaded by 10 pF.
* The deck defines: the supply source VDD (node vdd, its ramp), .param nclk, the thermocouple source Vtc between tcp and
* vcmi, and the code-load inputs cload_a, cin5_a..cin0_a (analog levels into
* the logic's bridges).
*
* d_cosim vectors (rtl/cf_cal_cosim.sv); ivlng takes each vector's nodes
* most significant bit first:
*   din[9:0]  = {code_in[5:0], code_load, cmp, rst_n, clk}
*   dout[11:0] = {cal_fail, cal_done, code[5:0], cmp_clk, cal_en, chop_q, chop_i}
* sim_args names the .vvp under $ROOT, which signoff links into the run folder.

VREFS vrefs 0 {vref}
RREF vrefs vref 1k
BIB vdd ibias I = 1u*(temper+273.15)/300.15*min(time/20u, 1)

* thermocouple leads: 700 Ohm in the INP lead, 300 Ohm in the INN lead
RTP tcp inp 700
RTN vcmi inn 300

* 80 kHz clock and reset from the bench, through kit cells
VCLK clks 0 pulse(0 {vdd} 6.25u 5n 5n 6.245u 12.5u {nclk})
XCKI clkb clks vdd 0 sg13g2_inv_1
VRST rsts 0 pwl(0 0 70u 0 70.005u {vdd})
XRSB rstb rsts vdd 0 sg13g2_buf_1

AIN [clkb rstb cmp cload_a cin0_a cin1_a cin2_a cin3_a cin4_a cin5_a]
+ [l_clk l_rst l_cmp l_load l_ci0 l_ci1 l_ci2 l_ci3 l_ci4 l_ci5] bridge_in
* one threshold: an unknown state between two would give Icarus two posedges an edge
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
ACAL [l_ci5 l_ci4 l_ci3 l_ci2 l_ci1 l_ci0 l_load l_cmp l_rst l_clk]
+ [l_fail l_done l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_cmpclk l_cal l_chq l_chi] null cf_cal_logic
.model cf_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cf_cal_cosim.vvp"]
AOUT [l_chi l_chq l_cal l_cmpclk l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_done l_fail]
+ [b_chi b_chq b_cal b_cmpclk b_c0 b_c1 b_c2 b_c3 b_c4 b_c5 cal_done cal_fail] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* kit buffers between the bridges and the analog block's digital pins
XBCHI chi b_chi vdd 0 sg13g2_buf_1
XBCHQ chq b_chq vdd 0 sg13g2_buf_1
XBCAL cal b_cal vdd 0 sg13g2_buf_1
XBCMP cmpclk b_cmpclk vdd 0 sg13g2_buf_1
XBD0 d0 b_c0 vdd 0 sg13g2_buf_1
XBD1 d1 b_c1 vdd 0 sg13g2_buf_1
XBD2 d2 b_c2 vdd 0 sg13g2_buf_1
XBD3 d3 b_c3 vdd 0 sg13g2_buf_1
XBD4 d4 b_c4 vdd 0 sg13g2_buf_1
XBD5 d5 b_c5 vdd 0 sg13g2_buf_1

.include cells/cf_lpf.spice
.include cells/cf_top.spice
XTOP vdd 0 inp inn vcmi out vocm vref ibias chi chq cal cmpclk
+ d5 d4 d3 d2 d1 d0 cmp cf_top
CLOAD out 0 10p
