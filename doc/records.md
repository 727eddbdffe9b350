# Records too long for CI

## Lock drift over temperature

`make drift` runs the model bench at tt at -20, 0, 27, 50 and 85 C (each run
makes the model's parameters from transistor AC runs at that temperature,
extracted core), then `tools/drift.tcl` calibrates the model at each
temperature with cf_cal and holds that code at every other one. The table
below is that run's output; f0 error is against 20 kHz.

| calibrated at (C) | code | held at (C) | f0 error (%) | drift from calibration (%) |
|---|---|---|---|---|
| -20 | 28 | -20 | -0.40 | 0.00 |
| -20 | 28 | 27 | -1.71 | -1.31 |
| -20 | 28 | 85 | -3.24 | -2.85 |
| 0 | 29 | -20 | +0.23 | +0.57 |
| 0 | 29 | 85 | -2.67 | -2.34 |
| 27 | 30 | -20 | +0.86 | +1.36 |
| 27 | 30 | 0 | +0.29 | +0.78 |
| 27 | 30 | 27 | -0.48 | 0.00 |
| 27 | 30 | 50 | -1.03 | -0.55 |
| 27 | 30 | 85 | -2.10 | -1.63 |
| 50 | 31 | 85 | -1.54 | -1.11 |
| 85 | 33 | -20 | +2.75 | +3.18 |
| 85 | 33 | 27 | +1.34 | +1.76 |
| 85 | 33 | 85 | -0.41 | 0.00 |

(The run prints all 25 pairs.) Each calibration locks within 0.5%, and
with the code held f0 moves by about -0.03% a kelvin: from the 27 C
calibration it reads +0.86% at -20 C and -2.10% at 85 C, so that code
keeps the lock within 2% from -20 C to about 80 C (linear between the
table's points). The largest moves are between the ends of the range:
-2.85% from a calibration at -20 C held at 85 C, +3.18% the other way.
The converters' g follows ITUNE/UT (doc/failures.md 49); the drift
that remains was not broken down. The model's f0 comes from the
transistors' AC runs at each temperature; its tuning law is fitted to
codes 0, 32 and 63. The plot `doc/plots/lock_drift.png` was made on the
earlier cells (f0 falling about 0.12% a kelvin) and was not renewed.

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
| tt | calibrated code | 32 | 31 | 31 | 30 | 30 | 32 | 29 | 31 |
| tt | search's code | 31 | 30 | 29 | 29 | 29 | 30 | 28 | 30 |
| tt | f0 error after calibration (%) | -0.43 | -0.14 | +0.07 | -0.42 | -0.21 | +0.17 | -0.16 | -0.21 |
| tt | LSB at the search's code (%) | 0.44 | 0.61 | 0.64 | 0.65 | 0.64 | 0.63 | 0.63 | 0.63 |
| ss_cold | calibrated code | 47 | 45 | 45 | 45 | 44 | 46 | 42 | 46 |
| ss_cold | search's code | 46 | 44 | 43 | 43 | 42 | 44 | 41 | 44 |
| ss_cold | f0 error after calibration (%) | -0.16 | -0.24 | -0.00 | +0.06 | +0.10 | +0.13 | -0.33 | +0.16 |
| ss_cold | LSB at the search's code (%) | 0.55 | 0.54 | 0.53 | 0.54 | 0.54 | 0.57 | 0.55 | 0.57 |
| ff_hot | calibrated code | 20 | 18 | 19 | 19 | 19 | 20 | 19 | 19 |
| ff_hot | search's code | 18 | 17 | 17 | 17 | 17 | 18 | 17 | 17 |
| ff_hot | f0 error after calibration (%) | +0.09 | -0.06 | +0.11 | +0.27 | +0.45 | +0.14 | +0.26 | -0.03 |
| ff_hot | LSB at the search's code (%) | 0.59 | 0.61 | 0.62 | 0.63 | 0.64 | 0.61 | 0.60 | 0.61 |

No sample ends in cal_fail, and the worst lock is 0.43% at tt (sample 1),
0.33% at ss_cold (sample 7) and 0.45% at ff_hot (sample 5); the rings
were read at 6.4 to 9.9 mV peak to peak, Q 9.5 to 10.1. Every sample keeps
at least 16 codes from either end (ss_cold sample 1 at code 47). The
calibration sits one or two codes above the search on every sample: it
decides at the test swing, where g2 and g3 are slightly compressed (f0 a
little low), and with its comparator's residue, which the small-signal
search leaves out. The search's code spreads 28 to 31, 41 to 46 and 17 to
18 (sigma 0.93, 1.51 and 0.46 codes, or 0.6%, 0.8% and 0.3% of f0, tt /
ss_cold / ff_hot). The step of 0.44% on tt sample 1 is the major carry
(31 to 32), which this sample's search reads at its own code (review V2).
These runs: ss_cold from `signoff sim signoff/chopfront.toml cal --corner
ss_cold --samples 8`, tt and ff_hot from `make cal_records`, the search
from `signoff sim signoff/chopfront.toml search --corner C --samples 8`,
all on this design.

The same search over the 8 samples at every crossing of supply,
temperature and process is `make tuning_records` (`doc/crossings.md`).

## Offset over the mismatch samples

The offset bench (`offset --samples 8`, tt, extracted core) loads the code
of its own trim search; `make offset_next` loads the code one above, where
the calibration lands on some samples. Offsets in uV, signed; the
calibration's code from `make cal_records` (above). The runs are the CI
run's `signoff run signoff/chopfront.toml` (offset at tt and its 8
samples) and `make offset_next`, both on this design.

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| offset bench's code | 32 | 30 | 30 | 30 | 30 | 31 | 29 | 31 |
| calibration's code | 32 | 31 | 31 | 30 | 30 | 32 | 29 | 31 |
| vos at the offset bench's code | 2.65 | -4.44 | 3.93 | -5.18 | 0.66 | -4.85 | -3.42 | 6.37 |
| vos one code above | 2.65 | -4.37 | 3.94 | -5.06 | 0.62 | -4.71 | -3.44 | 6.42 |
| vos at the calibration's code | 2.65 | -4.37 | 3.94 | -5.18 | 0.66 | -4.71 | -3.42 | 6.37 |
| dvos at the offset bench's code | 0.70 | 0.87 | 0.53 | 0.48 | 0.54 | 0.72 | 0.73 | 0.49 |

The calibration lands one code above the offset bench's search on samples
2, 3 and 6 and on the same code on the rest. One code moves the offset by
0.13 uV at most (sample 6), so the offset at the calibration's code is
6.37 uV at worst (sample 8), the same as the row reads.

Block figures on the schematic (`--schematic`, as these benches probe
devices by name). selamp_ac and gm_dc are `signoff sim
signoff/chopfront.toml selamp_ac gm_dc --corner C --schematic` on the
present cells, and selamp_op is as its row says; lpf_ac is from `make
blocks` on the cells before the tuning path and the DAC were grown and
was not repeated. The search at the corners and the crossings has the
present tuning (above and `doc/crossings.md`).

| block bench | figures |
|---|---|
| selamp_ac (R1, R3, R5) | tt: f0 16.32 / 20.38 / 24.09 kHz at codes 0 / 32 / 63, Q 9.77 / 9.81 / 9.85, peak gain n2/in 46.97 at code 32 against (g_in/2)Q/(2 pi f C) = 46.94, g/(4 pi C) = 21.16 kHz against 20.38 (parasitic C); ss_cold: f0 15.05 / 18.77 / 22.18 kHz, Q 9.73 / 9.77 / 9.80; ff_hot: f0 17.98 / 21.90 / 25.29 kHz, Q 9.47 / 9.57 / 9.65 (operating points from a 1 ms transient) |
| gm_dc (R2) | at code 32, g = 6.30 uS a device at tt; over +-0.35 V g2 within 6.0% and g3 8.8% (tt), 2.7% and 2.7% (ff_hot), 89% and 91% (ss_cold: the V-to-I tails cut off); over +-0.175 V 0.34% / 0.46% (tt), 2.07% / 4.12% (ss_cold), 0.51% / 0.52% (ff_hot) |
| selamp_op (R4) | smallest VDS - VDSsat at full scale, a stack judged as one device: -55.6 mV at ff_hot (code 16, xnc2p; the diode xd2b -74.4 mV) and -98.6 mV at ss_cold (code 43, xnb1n), n2's common mode 0.383 V at ss_cold, from a scratch copy of the configuration with gear on the present cells; at tt the operating point's transient stops ("timestep too small") |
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
