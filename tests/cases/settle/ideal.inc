* known waveforms in place of cf_harness.inc and cf_logic.inc
* the test sets done_at, final, amplitude and tau
.param vdd=1.2
RVC vcmi 0 1
VDONE cal_done 0 pwl(0 0 {done_at} 0 {done_at + 5n} {vdd})
VOREF voref 0 0.55

* OUT far off until done_at, then final + amplitude exp(-(t - done_at)/tau)
* with a 40 kHz ripple of 100 uV
BOUT out 0 V = 0.55 + {final} + 0.1m*sin(2*pi*40k*time) +
+ (time < {done_at} ? 0.3 : {amplitude}*exp(-(time - {done_at})/{tau}))
