# Review table

One line for each finding of the plan's design review (R1-R15): the test or
run of this project that covers it, and its status now. "Schematic" means the
figure came from the hand-written transistor netlists with estimated wire
loads; no block is drawn or extracted yet.

| # | finding, in short | test or run that covers it | status |
|---|---|---|---|
| R1 | a pair into a floating C integrates at g/(2C) | `make blocks`: benches/selamp_ac.sp prints f0 and peak gain at codes 0/32/63 beside g/(4 pi C) and (g_in/2)Q/(2 pi f C) | TBD |
| R2 | +-0.32 V at n2 needs ~4 uA and a +-0.35 V linear transconductor | benches/gm_dc.sp (g over +-0.35 V); fullscale.fs_gain_db (rows function_tt, function) | TBD |
| R3 | uncascoded drains on n1/n2 cut Q | benches/selamp_ac.sp prints Q at codes 0, 32, 63 | TBD |
| R4 | input pair and n1 loads have no common window | benches/selamp_op.sp: VDS - VDSsat of every cf_selamp device at full scale | TBD |
| R5 | tuning range; cal_fail on codes 0 and 63 | benches/selamp_ac.sp (f0 at codes 0 and 63); chain prints code and cal_fail | TBD |
| R6 | only a weak-inversion g keeps f0 still over temperature | the model's lock-drift curve | open: the model is not built (signoff/pending: model) |
| R7 | a bench named fullscale prints fs_gain_db | signoff run: row function_tt measured from benches/fullscale.sp | TBD |
| R8 | LPF op-amp 3 sigma Vos <= 0.2 mV (large input devices) | op-amp offset over 8 mismatch samples (helper run, not in CI); offset.vos_uv | TBD |
| R9 | gain budget: centre tt at 38.4 +- 0.4 dB | chain.gain_db at tt (three corners next); a recorded sweep of gain against code | TBD |
| R10 | DC at the comparator input acts like latch offset | comparator-input DC over 8 samples, and a chain run with 25 mV in series | open: not run yet |
| R11 | LPF resistors <= 10 MOhm; noise and area counted | cf_lpf uses rhigh <= 10 MOhm; LPF .noise in the datasheet | open: LPF noise not run, datasheet not built |
| R12 | a negative gain voids the log | chain.gain_db printed signed (a negative dB if inverted); lone-max figures printed as absolute values | TBD |
| R13 | noise from OUT is attenuated by the LPF | benches/noise.sp reads OUTP-OUTN and prints the transfer gain_20k beside en_nv | TBD |
| R14 | offset bench too long for CI | benches/offset.sp calibrates in the same run; CI wall time in the README | TBD |
| R15 | LPF reference VOCM = follower average | cf_selamp makes VOCM; offset.vos_uv; a run with 0.1% mismatch in one MFB resistor | TBD |
