* resonator in place of cf_harness.inc
* f0 = 20 kHz (k0 + code)/(k0 + crossing); the test sets k0, crossing and q
.param vdd=1.2 vref=0.6 ratio=0.1
VREFS vrefs 0 dc {vref} pwl(0 0 20u {vref})
RVC vcmi 0 1
XTOP b_c0 b_c1 b_c2 b_c3 b_c4 b_c5 ideal_front

* two gm-C integrators, gm proportional to k0 + code, input the test
* injection's voltage across 10 kOhm between tp and tn times ratio; the
* low-pass output x2 lags by 90 degrees at f0
.subckt ideal_front b_c0 b_c1 b_c2 b_c3 b_c4 b_c5
RTD tp tn 10k
RTN tn 0 1meg
* code from the bit sources as logic levels
BCODE code 0 V = (v(b_c0) > {vdd/2}) + 2*(v(b_c1) > {vdd/2}) + 4*(v(b_c2) > {vdd/2})
+ + 8*(v(b_c3) > {vdd/2}) + 16*(v(b_c4) > {vdd/2}) + 32*(v(b_c5) > {vdd/2})
BI1 0 x1 I = {2*pi*20k*1n/(k0 + crossing)}*(k0 + v(code))*({ratio}*v(tp,tn) - v(x2) - v(x1)/{q})
C1 x1 0 1n
BI2 0 x2 I = {2*pi*20k*1n/(k0 + crossing)}*(k0 + v(code))*v(x1)
C2 x2 0 1n
* followers' differential output
EP fp 0 x2 0 0.5
EN fn 0 x2 0 -0.5
.ends
