* cf_static.inc: static levels on the logic nodes, for AC analyses around the harness
VSCHI b_chi 0 0
VSCHQ b_chq 0 0
VSCAL b_cal 0 {cal*vdd}
VSCMP b_cmpclk 0 0
VS0 b_c0 0 {b0*vdd}
VS1 b_c1 0 {b1*vdd}
VS2 b_c2 0 {b2*vdd}
VS3 b_c3 0 {b3*vdd}
VS4 b_c4 0 {b4*vdd}
VS5 b_c5 0 {b5*vdd}
* test-path injection across TP - TN, zero unless an AC deck alters it
ITEST xtop.tn xtop.tp dc 0
