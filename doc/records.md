# Records too long for CI

## Lock drift over temperature

`make drift` runs the model bench at tt at -20, 0, 27, 50 and 85 C (each run
makes the model's parameters from transistor AC runs at that temperature,
extracted core), then `tools/drift.tcl` calibrates the model at each
temperature with cf_cal and holds that code at every other one. The table
below is that run's output; f0 error is against 20 kHz.

| calibrated at (C) | code | held at (C) | f0 error (%) | drift from calibration (%) |
|---|---|---|---|---|
| -20 | 26 | -20 | -0.68 | 0.00 |
| -20 | 26 | 27 | -4.99 | -4.34 |
| -20 | 26 | 85 | -11.50 | -10.89 |
| 0 | 29 | -20 | +1.87 | +1.97 |
| 0 | 29 | 85 | -9.37 | -9.29 |
| 27 | 32 | -20 | +4.41 | +4.65 |
| 27 | 32 | 0 | +2.37 | +2.61 |
| 27 | 32 | 27 | -0.23 | 0.00 |
| 27 | 32 | 50 | -2.46 | -2.23 |
| 27 | 32 | 85 | -7.26 | -7.04 |
| 50 | 35 | 85 | -5.16 | -4.98 |
| 85 | 42 | -20 | +12.77 | +13.15 |
| 85 | 42 | 27 | +7.56 | +7.92 |
| 85 | 42 | 85 | -0.34 | 0.00 |

(The run prints all 25 pairs; the plot `doc/plots/lock_drift.png` shows
them.) Each calibration locks within 0.7%, but with the code held f0 moves
by about -0.11% a kelvin over the whole range. From the 27 C calibration it
reads +4.65% at -20 C (47 K colder) and -7.04% at 85 C (58 K hotter, about
-0.12% a kelvin), and it crosses the 2% lock limit near 6 C and 48 C, about
21 K either side of the calibration's temperature (linear between the
table's points). The detuning costs chopped gain twice, in the
resonator's magnitude and in the demodulator's phase, about 1/(1 + (2Q·ε)^2):
with the code of the 27 C calibration held at 85 C (f0 7.3% low) the model's
chopped gain is 28.29 dB against 38.17 dB at that temperature's own code
(`cf_system +code=32` and `+code=42` on the 85 C parameters). The model's f0 comes from the transistors' AC
runs at each temperature; its tuning law is fitted to codes 0, 32 and 63.

## Calibration and its code over the mismatch samples

The calibration bench (`benches/cal.sp`, extracted core) runs the
calibration from reset with the logic in d_cosim and reads the ring-down.
CI runs it over the 8 samples at ss_cold; `make cal_records` runs tt and
ff_hot (`tools/cal_table.tcl` prints the table). The search bench
(`benches/search.sp`, extracted core, CI at the three corners) gives the
code of the same dies by the calibration's criterion on small signals. The
runs below are `signoff sim signoff/chopfront.toml cal --corner C
--samples 8` and `... search --corner C --samples 8` on this design.

| corner | sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| tt | calibrated code | 24 | 25 | 29 | 23 | 26 | 20 | 21 | 29 |
| tt | search's code | 23 | 24 | 28 | 22 | 26 | 20 | 21 | 29 |
| tt | f0 error after calibration (%) | +0.10 | +0.03 | +0.14 | -0.05 | -0.42 | -0.10 | -0.32 | -0.15 |
| tt | LSB at the search's code (%) | 0.69 | 0.65 | 0.64 | 0.66 | 0.64 | 0.68 | 0.65 | 0.63 |
| ss_cold | calibrated code | 41 | 43 | 48 | 39 | 46 | 36 | 38 | 48 |
| ss_cold | search's code | 41 | 42 | 47 | 39 | 45 | 36 | 37 | 48 |
| ss_cold | f0 error after calibration (%) | -0.26 | +0.05 | +0.04 | -0.31 | +0.44 | +0.07 | +0.20 | -0.09 |
| ss_cold | LSB at the search's code (%) | 0.59 | 0.57 | 0.54 | 0.65 | 0.55 | 0.60 | 0.57 | 0.54 |
| ff_hot | calibrated code | 10 | 11 | 14 | 11 | 11 | 7 | 9 | 14 |
| ff_hot | search's code | 9 | 10 | 13 | 10 | 10 | 7 | 8 | 13 |
| ff_hot | f0 error after calibration (%) | +0.16 | +0.30 | +0.19 | +0.18 | +0.09 | -0.25 | -0.03 | +0.08 |
| ff_hot | LSB at the search's code (%) | 0.67 | 0.64 | 0.63 | 0.63 | 0.65 | 0.73 | 0.66 | 0.65 |

No sample ends in cal_fail, and the worst lock is 0.42% at tt (sample 5),
0.44% at ss_cold (sample 5) and 0.30% at ff_hot (sample 2); the rings
were read at 6.4 to 9.0 mV peak to peak, Q 9.5 to 10.0. Every sample keeps
at least 7 codes from either end (ff_hot sample 6 at code 7). Where the two
codes differ, the calibration sits one code above the search, on 4 of 8
samples at tt, 4 at ss_cold and 7 at ff_hot: it decides at the test swing,
where g2 and g3 are slightly compressed (f0 a little low), and with its
comparator's residue, which the small-signal search leaves out. The
search's mean code and spread (sigma 3.27, 4.49 and 2.14 codes, or 2.2%,
2.6% and 1.4% of f0, tt / ss_cold / ff_hot) put 3 sigma of each corner at
codes 3.6 (ff_hot) to 55.3 (ss_cold). These runs: ss_cold from the CI run
of this design, tt and ff_hot from `make cal_records`; the search from the
CI run.

## Offset over the mismatch samples

The offset bench (`offset --samples 8`, tt, extracted core) loads the code
of its own trim search; `make offset_next` loads the code one above, where
the calibration lands on some samples (above). Offsets in uV, signed; the
calibration's code from `make cal_records`. The offset runs are those of
`signoff sim signoff/chopfront.toml offset --corner tt --samples 8` and
`... offset_next ...` on this design (sample 5 of the first with trap, then
gear, doc/failures.md 47).

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| offset bench's code | 23 | 24 | 28 | 22 | 26 | 20 | 21 | 28 |
| calibration's code | 24 | 25 | 29 | 23 | 26 | 20 | 21 | 29 |
| vos at the offset bench's code | 6.93 | -1.61 | 0.06 | 2.83 | 6.31 | 15.48 | -20.78 | -15.53 |
| vos one code above | 6.88 | -1.58 | 0.12 | 2.92 | 6.41 | 15.54 | -20.84 | -15.35 |
| vos at the calibration's code | 6.88 | -1.58 | 0.12 | 2.92 | 6.31 | 15.48 | -20.78 | -15.35 |
| dvos at the offset bench's code | 0.58 | 0.56 | 0.61 | 0.58 | 0.58 | 0.68 | 0.65 | 0.61 |

The offset bench's search differs from the calibration on 5 of the 8
samples, always by one code (the calibration decides at the test swing and
with its comparator's residue). One code moves the offset by 0.18 uV at
most (sample 8), so the offset at the calibration's code is 20.78 uV at
worst (sample 7), the same as the row reads.

Block figures from `make blocks` on the cells before the tuning path and
the DAC were grown (schematic; `--schematic`, as these benches probe
devices by name). They were not repeated on the present cells; the search
at the corners and the crossings has the present tuning (above and
`doc/crossings.md`).

| block bench | figures |
|---|---|
| selamp_ac (R1, R3, R5) | tt: f0 14.87 / 20.18 / 24.96 kHz at codes 0 / 32 / 63, Q 9.73 / 9.77 / 9.81, peak gain n2/in 47.19 at code 32 against (g_in/2)Q/(2 pi f C) = 47.15, g/(4 pi C) = 20.96 kHz against 20.18 (parasitic C); ff_hot: f0 16.38 / 21.71 / 26.27 kHz, Q 9.44 / 9.57 / 9.65; ss_cold (operating point from a 1 ms transient): f0 13.07 / 17.75 / 21.99 kHz, Q 9.71 / 9.71 / 9.72; LSB at 20 kHz 0.80% (tt), 0.82% (ff_hot), 0.68% (ss_cold) |
| gm_dc (R2) | g = 6.24 uS a device at tt; over +-0.35 V g2 within 4.1% and g3 6.3% (tt), 2.5% and 2.6% (ff_hot), 86% and 89% (ss_cold: the V-to-I tails cut off); over +-0.175 V 0.26% / 0.39% (tt), 1.43% / 1.35% (ss_cold), 0.49% / 0.50% (ff_hot) |
| selamp_op (R4) | smallest VDS - VDSsat at full scale: -55.5 mV at ff_hot (code 21); the .op does not converge at tt and ss_cold with the configuration's trap at reltol 1e-3; with gear at 1e-4 (doc/crossings.md: ss_cold from `make crossings`, tt from a scratch copy of its configuration with a tt corner) 16.9 mV at tt (code 31) and -90.8 mV at ss_cold (code 48) |
| lpf_ac | DC gain 2.303, corner 199.8 Hz; output offset -0.27 mV at input CM 0.70 V (op-amp CMRR); output noise 2666 nV/rtHz at 10 Hz (31.7 referred to the input) |


## Noise records

`make noise_records RECORD_S=10` runs the model, noise and lpf_ac benches
at tt (extracted core), then `tools/noise_record.tcl` gives the model the
amplifier's raw input noise from the noise bench (208.2 nV/√Hz at 20 kHz,
white), lets it calibrate and settle, and records OUT at zero input for ten
seconds, four times with seeds 1 to 4, each value OUT averaged over 1 ms.
The density is the mean power of the four Hann-windowed spectra
(`tools/spectrum.tcl`, bins of 0.1 Hz), referred to the input by the
model's chopped gain (80.37), and averaged in power over bands of half a
decade. The run took 44 minutes on four cores (169 CPU-minutes).

| band (Hz) | bins | OUT (µV/√Hz) | input-referred (nV/√Hz) |
|---|---|---|---|
| 0.1 to 0.3 | 2 | 19.42 | 241.6 |
| 0.3 to 1 | 7 | 18.78 | 233.6 |
| 1 to 3 | 20 | 18.33 | 228.0 |
| 3 to 10 | 70 | 19.16 | 238.4 |
| 10 to 30 | 200 | 18.25 | 227.1 |
| 30 to 100 | 701 | 17.95 | 223.3 |

Over 5 to 15 Hz the records read 240.9 nV/√Hz against the row's estimate
of 231.3 (the raw .noise figure times π/(2√2)), 4% apart; the bands from
0.1 to 100 Hz lie within 223 to 242, so the chopped output is white down to
0.1 Hz in the model. That is the model's assumption, not a finding: its
noise source is white and has no 1/f part, so the record says that the
chopping and demodulation add no low-frequency noise of their own, not that
the transistors' residual 1/f is absent (the .noise estimate is taken at
20 kHz, where the chopper puts the signal). The two lowest bands average 8 and
28 bins (two and seven a record), so they scatter by roughly ±18% and ±10%
in density, more where Hann's neighbouring bins are correlated. The LPF's own noise,
not in the model, adds 31.7 nV/√Hz (lpf_ac, k = 2.3) in power. An earlier run with
one-second records (`make noise_records`, bins of 1 Hz from 1 Hz) read
241.9 nV/√Hz over 5 to 15 Hz.

## Gain over the input range in 21 steps

`make transfer` runs `benches/transfer.sp` on the transistors (extracted
core) at tt, ss_cold and ff_hot, one corner a core: calibration from
power-up, then OUT at the 21 inputs -5, -4.5, ..., +5 mV, read 0 to +5 mV
on a ramp rising at 0.5 mV/ms from -4.5 mV and 0 to -5 mV on one falling at
0.5 mV/ms from +6.2 mV. This record was made with the bench harness as it
was before doc/failures.md 36 (the clock through a kit inverter, kit
buffers on the static pins) and with the LPF's gain at k = 2.2, not rerun
since; the chain bench reads the same figures with either harness within
0.001 dB, and k = 2.3 (doc/failures.md 41) adds 0.39 dB to every gain in
the LPF alone (lpf_ac: 2.303 against 2.203), a little less at the ends at
ss_cold, where OUT's larger swing compresses. Each read is four chopping periods centred on the
time the input passes the level plus the LPF's lag (taken on the falling
ramp), less OUT at zero on the same ramp, and comes 8.4 ms or more after any
change of slope, so the LPF's transient has died down; the input never goes
over range. On an ideal chain with the LPF of tt and of ss_cold every step
reads within 0.01 and 0.05 dB of its known answer (`tests/transfer_test.tcl`).
The model is linear (no compression or clipping), so this record is made on
the transistors; the model's chopped gain is one figure a corner (row model).

Step gain, the slope over each 0.5 mV step (dB):

| step (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -5.00 to -4.50 | 38.12 | 36.67 | 38.05 |
| -4.50 to -4.00 | 38.18 | 37.08 | 38.48 |
| -4.00 to -3.50 | 38.18 | 37.09 | 38.71 |
| -3.50 to -3.00 | 38.17 | 37.04 | 38.84 |
| -3.00 to -2.50 | 38.15 | 36.98 | 38.90 |
| -2.50 to -2.00 | 38.13 | 36.94 | 38.94 |
| -2.00 to -1.50 | 38.11 | 36.90 | 38.95 |
| -1.50 to -1.00 | 38.10 | 36.87 | 38.96 |
| -1.00 to -0.50 | 38.09 | 36.86 | 38.96 |
| -0.50 to +0.00 | 38.09 | 36.85 | 38.96 |
| +0.00 to +0.50 | 38.09 | 36.83 | 38.96 |
| +0.50 to +1.00 | 38.09 | 36.85 | 38.97 |
| +1.00 to +1.50 | 38.10 | 36.87 | 38.97 |
| +1.50 to +2.00 | 38.12 | 36.90 | 38.98 |
| +2.00 to +2.50 | 38.14 | 36.94 | 38.98 |
| +2.50 to +3.00 | 38.17 | 36.99 | 38.95 |
| +3.00 to +3.50 | 38.20 | 37.05 | 38.89 |
| +3.50 to +4.00 | 38.22 | 37.10 | 38.77 |
| +4.00 to +4.50 | 38.22 | 37.09 | 38.56 |
| +4.50 to +5.00 | 38.16 | 36.69 | 38.15 |

Large-signal gain, (OUT(v) - OUT(0))/v (dB), and OUT - VOREF at the ends:

| input (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -5.0 | 38.13 | 36.93 | 38.78 |
| -4.5 | 38.13 | 36.96 | 38.86 |
| -4.0 | 38.13 | 36.94 | 38.90 |
| -3.5 | 38.12 | 36.92 | 38.93 |
| -3.0 | 38.11 | 36.90 | 38.95 |
| -2.5 | 38.10 | 36.88 | 38.95 |
| -2.0 | 38.09 | 36.87 | 38.96 |
| -1.5 | 38.09 | 36.86 | 38.96 |
| -1.0 | 38.09 | 36.85 | 38.96 |
| -0.5 | 38.09 | 36.85 | 38.96 |
| +0.5 | 38.09 | 36.83 | 38.96 |
| +1.0 | 38.09 | 36.84 | 38.97 |
| +1.5 | 38.09 | 36.85 | 38.97 |
| +2.0 | 38.10 | 36.87 | 38.97 |
| +2.5 | 38.11 | 36.88 | 38.97 |
| +3.0 | 38.12 | 36.90 | 38.97 |
| +3.5 | 38.13 | 36.92 | 38.96 |
| +4.0 | 38.14 | 36.94 | 38.93 |
| +4.5 | 38.15 | 36.96 | 38.89 |
| +5.0 | 38.15 | 36.93 | 38.82 |
| OUT - VOREF at -5 / +5 mV (mV) | -403.2 / +404.1 | -351.1 / +351.2 | -434.4 / +436.6 |

CPU: 51, 53 and 49 minutes (tt, ss_cold, ff_hot; ngspice's analysis time).
LPF lag: 1.26, 1.85 and 0.80 ms.

At tt the chain expands slightly towards the ends: the step gain rises
from 38.09 dB at the centre to 38.22 dB near ±4 mV and falls back to
38.12 to 38.16 dB in the last step. At ff_hot it compresses: 38.96 dB at
the centre, 38.05 and 38.15 dB in the last steps; the -5..+5 mV gain is
38.80 dB. At ss_cold the gain is lowest, 36.83 to 37.10 dB, and the last
steps read 36.67 and 36.69 dB. Every step at every corner lies within the
function rows' 35.5 to 40.5 dB.

The chain bench, which CI runs, reads its segments on faster ramps (1.25
mV/ms) with reads 3.2 to 9.2 ms after a change of slope. At ss_cold, with
the same k = 2.2 as this record, it read 35.52 dB over -5..-4 mV (its
fs_gain_db) and 37.15 dB over ±1 mV,
where this record reads 36.88 dB (secant of the -4 and -5 mV reads) and
36.84 dB. The LPF's settling (lag 1.85 ms there) accounts for the ±1 mV
difference; the ends' come from a large-signal effect in the core that
depends on the ramp's rate (doc/failures.md 35).
At tt and ff_hot the chain's gain_db agrees with this record within
0.02 dB, and its fs_gain_db (38.28 and 38.82 dB) with this record's
farthest from 38 dB of the same three spans (38.19 and 38.80 dB) within
0.1 dB. So the function row's margin at ss_cold in CI (0.02 dB with k =
2.2, 0.39 dB with k = 2.3) is that of the chain's faster ramp; on this
record's ramp it was about 1.4 dB with k = 2.2.

An earlier form of this bench, one ramp rising from -8.5 mV, stopped at
ss_cold (doc/failures.md item 34). At tt it read the same steps within
0.01 dB. At ff_hot its first steps, 4 to 6 ms after the input came back
from beyond -7 mV, read up to 0.24 dB lower (37.81 against 38.05 dB over
-5 to -4.5 mV, 0.03 dB lower by -3 to -2.5 mV): the chain takes some milliseconds
to recover its gain after an over-range input. That recovery was not
measured further.
