* known waveforms in place of cf_harness.inc and cf_logic.inc
* the test sets f0, q, amplitude, code, fail and done_at
.param vdd=1.2
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
+ b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
+ b4={floor(code/16) - 2*floor(code/32)} b5={floor(code/32)}
RVC vcmi 0 1

* reset at 70 us, done and fail at done_at
VRST rstb 0 pwl(0 0 70u 0 70.005u {vdd})
VDONE cal_done 0 pwl(0 0 {done_at} 0 {done_at + 5n} {vdd})
VFAIL cal_fail 0 pwl(0 0 {done_at} 0 {done_at + 5n} {fail*vdd})

* the first trial (32) until done_at, then the code
VD0 d0 0 pwl(0 0 {done_at} 0 {done_at + 5n} {b0*vdd})
VD1 d1 0 pwl(0 0 {done_at} 0 {done_at + 5n} {b1*vdd})
VD2 d2 0 pwl(0 0 {done_at} 0 {done_at + 5n} {b2*vdd})
VD3 d3 0 pwl(0 0 {done_at} 0 {done_at + 5n} {b3*vdd})
VD4 d4 0 pwl(0 0 {done_at} 0 {done_at + 5n} {b4*vdd})
VD5 d5 0 pwl(0 {vdd} {done_at} {vdd} {done_at + 5n} {b5*vdd})
XTOP ideal_ring

* ring of f0, q and amplitude from the clock stop; before it a steady
* 25 kHz ripple of 5 mV, which a read from the wrong time would take for
* the ring
.subckt ideal_ring
BR ring 0 V = time < {tstop} ? 5m*sin(2*pi*25k*time) :
+ {amplitude}*exp(-{pi*f0/q}*(time - {tstop}))*sin({2*pi*f0*sqrt(1 - 1/(4*q*q))}*(time - {tstop}))
BP fp 0 V = 0.6 + 0.5*v(ring)
BN fn 0 V = 0.6 - 0.5*v(ring)
.ends
