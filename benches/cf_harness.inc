* cf_harness.inc: bench around cf_top for the whole-chain decks

* reference and PTAT bias, rising with the supply in a transient
VREFS vrefs 0 dc {vref} pwl(0 0 20u {vref})
RREF vrefs vref 1k
VPWR pwr 0 dc 1 pwl(0 0 20u 1)
BIB vdd ibias I = 1u*(temper+273.15)/300.15*v(pwr)

* thermocouple leads
RTP tcp inp 700
RTN vcmi inn 300

* 80 kHz clock and reset through kit cells
VCLK clks 0 pulse(0 {vdd} 6.25u 5n 5n 6.245u 12.5u {nclk})
XCKI clkb clks vdd 0 sg13g2_inv_1
VRST rsts 0 pwl(0 0 70u 0 70.005u {vdd})
XRSB rstb rsts vdd 0 sg13g2_buf_1

* kit buffers between the bridges and the front end's digital pins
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

* device under test, 10 pF of ADC input on OUT
.include cells/cf_lpf.spice
.include cells/cf_top.spice
XTOP vdd 0 inp inn vcmi out vocm voref vref ibias chi chq cal cmpclk
+ d5 d4 d3 d2 d1 d0 cmp cf_top
CLOAD out 0 10p
