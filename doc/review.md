# Review table

One line for each finding of the plan's design review (R1-R15): the test or
run of this project that covers it, and its status now. "Schematic" means the
figure came from the hand-written transistor netlists with estimated wire
loads; no block is drawn or extracted yet.

| # | finding, in short | test or run that covers it | status |
|---|---|---|---|
| R1 | a pair into a floating C integrates at g/(2C) | `make blocks`: benches/selamp_ac.sp prints f0 and peak gain at codes 0/32/63 beside g/(4 pi C) and (g_in/2)Q/(2 pi f C) | closed at tt: peak gain 47.07 against 47.03 by the formula; f0 20.18 kHz against 20.96 (parasitic capacitance, 3.7%); chain locks at code 31 |
| R2 | +-0.32 V at n2 needs ~4 uA and a +-0.35 V linear transconductor | benches/gm_dc.sp (g over +-0.35 V); fullscale.fs_gain_db (rows function_tt, function) | partly: g2 4.1%, g3 6.5% over +-0.35 V at tt (target 5%); fullscale 38.26 / 37.13 / 38.99 dB at tt / ss_cold / ff_hot, within the rows; gm_dc not yet run at the corners in CI |
| R3 | uncascoded drains on n1/n2 cut Q | benches/selamp_ac.sp prints Q at codes 0, 32, 63 | closed at tt: Q 9.71 / 9.74 / 9.79 (regulated cascodes); the corners are run by the chain's ring-down (Q 9.80 tt, 9.74 ss_cold, 9.56 ff_hot), not by selamp_ac in CI |
| R4 | input pair and n1 loads have no common window | benches/selamp_op.sp: VDS - VDSsat of every cf_selamp device at full scale | open: 30.5 mV at tt against 50 mV; not yet run at ss_cold 1.14 V |
| R5 | tuning range; cal_fail on codes 0 and 63 | benches/selamp_ac.sp (f0 at codes 0 and 63); chain prints code and cal_fail | at tt: 14.87 to 24.96 kHz over the codes; the chain locks at codes 31 / 48 / 22 (tt / ss_cold / ff_hot), 15 LSB from the ends at worst, cal_fail 0; f0 at codes 0 and 63 is not yet run at the corners |
| R6 | only a weak-inversion g keeps f0 still over temperature | the model's lock-drift curve | open: the model is not built (signoff/pending: model) |
| R7 | a bench named fullscale prints fs_gain_db | signoff run: row function_tt measured from benches/fullscale.sp | closed: function_tt met, 38.26 dB at tt |
| R8 | LPF op-amp 3 sigma Vos <= 0.2 mV (large input devices) | op-amp offset over 8 mismatch samples (a development run of the op-amp alone, not in CI); offset.vos_uv | open: NMOS pair 7000 um^2 a device, loads 400 um^2; 8 samples gave sigma 117 uV, 3 sigma 0.35 mV (loads dominate) |
| R9 | gain budget: centre tt at 38.4 +- 0.4 dB | chain.gain_db at the three corners; a recorded sweep of gain against code | partly: 38.16 dB at tt (0.24 dB under the centre; k = 2.2 not yet trimmed), 37.14 ss_cold, 38.99 ff_hot; the gain-versus-code sweep is not run |
| R10 | DC at the comparator input acts like latch offset | comparator-input DC over 8 samples, and a chain run with 25 mV in series | open: not run yet |
| R11 | LPF resistors <= 10 MOhm; noise and area counted | cf_lpf uses rhigh <= 10 MOhm; LPF .noise in the datasheet | open: LPF noise not run, datasheet not built |
| R12 | a negative gain voids the log | chain.gain_db printed signed (a negative dB if inverted); lone-max figures printed as absolute values | closed: the chain is non-inverting, +38.16 dB at tt; vos_uv, dvos_uv, ripple_uv printed as absolute values |
| R13 | noise from OUT is attenuated by the LPF | benches/noise.sp reads OUTP-OUTN and prints the transfer gain_20k beside en_nv | closed as a method: gain_20k 45.1 at tt beside en_nv 229.1 (the row itself is missed) |
| R14 | offset bench too long for CI | benches/offset.sp calibrates in the same run; CI wall time in the README | open: the bench takes ~28 ms of simulated time, 90-100 minutes a run; its nine runs are a sweep outside CI (make offset) |
| R15 | LPF reference VOCM = follower average | cf_selamp makes VOCM; offset.vos_uv; a run with 0.1% mismatch in one MFB resistor | partly: VOCM is the followers' average through two rhigh (0.715 V at tt); the 0.1% resistor-mismatch run is not done |
