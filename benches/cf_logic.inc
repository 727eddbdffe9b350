* cf_logic.inc: the calibration logic in d_cosim behind the bench's bridges
AIN [clkb rstb cmp cload_a cin0_a cin1_a cin2_a cin3_a cin4_a cin5_a]
+ [l_clk l_rst l_cmp l_load l_ci0 l_ci1 l_ci2 l_ci3 l_ci4 l_ci5] bridge_in
* one threshold: an unknown state between two gives Icarus two posedges an edge
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
ACAL [l_ci5 l_ci4 l_ci3 l_ci2 l_ci1 l_ci0 l_load l_cmp l_rst l_clk]
+ [l_fail l_done l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_cmpclk l_cal l_chq l_chi] null cf_cal_logic
.model cf_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cf_cal_cosim.vvp"]
AOUT [l_chi l_chq l_cal l_cmpclk l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_done l_fail]
+ [b_chi b_chq b_cal b_cmpclk b_c0 b_c1 b_c2 b_c3 b_c4 b_c5 cal_done cal_fail] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

