* cf_harness.inc: bench around cf_top for the whole-chain decks

* reference and PTAT bias, rising with the supply in a transient
VREFS vrefs 0 dc {vref} pwl(0 0 20u {vref})
RREF vrefs vref 1k
VPWR pwr 0 dc 1 pwl(0 0 20u 1)
BIB vdd ibias I = 1u*(temper+273.15)/300.15*v(pwr)

* thermocouple leads
RTP tcp inp 700
RTN vcmi inn 300

* 80 kHz clock to the logic: high, low for 100 ns before each rising edge
* at k*12.5 us (the logic uses rising edges only); held high after nclk
VCLK clkb 0 pulse({vdd} 0 12.4u 5n 5n 95n 12.5u {nclk})
VRST rstb 0 pwl(0 0 70u 0 70.005u {vdd})

* kit buffers drive the chopping phases into cf_clkdrv; CAL, CMPCLK and
* D5..D0 are the bridges' levels times VDD/vdd, as a logic output's high
* level follows its supply
XBCHI chi b_chi vdd 0 sg13g2_buf_1
XBCHQ chq b_chq vdd 0 sg13g2_buf_1
BCAL cal 0 V = v(b_cal)*v(vdd)/{vdd}
BCMP cmpclk 0 V = v(b_cmpclk)*v(vdd)/{vdd}
BD0 d0 0 V = v(b_c0)*v(vdd)/{vdd}
BD1 d1 0 V = v(b_c1)*v(vdd)/{vdd}
BD2 d2 0 V = v(b_c2)*v(vdd)/{vdd}
BD3 d3 0 V = v(b_c3)*v(vdd)/{vdd}
BD4 d4 0 V = v(b_c4)*v(vdd)/{vdd}
BD5 d5 0 V = v(b_c5)*v(vdd)/{vdd}

* device under test, 10 pF of ADC input on OUT
.include cells/cf_lpf.spice
.include cells/cf_top.spice
XTOP vdd 0 inp inn vcmi out vocm voref vref ibias chi chq cal cmpclk
+ d5 d4 d3 d2 d1 d0 cmp cf_top
CLOAD out 0 10p
