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
them.) Each calibration locks within 0.7%, but with the code held f0 falls by
about 0.17% a kelvin: the 2% lock limit holds over about -10 to +12 K around
the calibration's temperature. The detuning costs chopped gain twice, in the
resonator's magnitude and in the demodulator's phase, about 1/(1 + (2Q·ε)^2):
with the code of the 27 C calibration held at 85 C (f0 7.3% low) the model's
chopped gain is 28.29 dB against 38.17 dB at that temperature's own code
(`cf_system +code=32` and `+code=42` on the 85 C parameters). The model's f0 comes from the transistors' AC
runs at each temperature; its tuning law is fitted to codes 0, 32 and 63.

## Noise records

`make noise_records` runs the model, noise and lpf_ac benches at tt
(extracted core), then `tools/noise_record.tcl` gives the model the
amplifier's raw input noise from the noise bench (208.2 nV/√Hz at 20 kHz,
white), lets it calibrate and settle, and records OUT at zero input for one
second, four times with seeds 1 to 4, each value OUT averaged over 1 ms.
The density is the mean power of the four Hann-windowed spectra
(`tools/spectrum.tcl`), referred to the input by the model's chopped gain
(80.37).

| frequency (Hz) | OUT (µV/√Hz) | input-referred (nV/√Hz) |
|---|---|---|
| 1 | 14.5 | 181 |
| 2 | 19.6 | 245 |
| 5 | 17.1 | 213 |
| 10 | 17.2 | 214 |
| 20 | 22.7 | 282 |
| 50 | 17.2 | 214 |
| 100 | 7.9 | 98 |

Over 5 to 15 Hz the records read 241.9 nV/√Hz against the row's estimate
of 231.3 (the raw .noise figure times π/(2√2)), 4.6% apart, within the
scatter of four records (single bins scatter by ±30%). Above 50 Hz the
LPF's corner and the 1 ms averaging roll the density off. The LPF's own
noise, not in the model, adds 32.2 nV/√Hz (lpf_ac) in power. The lowest bin
of a one-second record is 1 Hz; the 0.1 Hz end needs a ten-second record
(about 36 CPU-minutes of the model), which was not run.

## Not recorded yet

The gain over the whole input range in 21 steps is not recorded: the model
has no large-signal path, so it would print 21 equal gains. The
transistors' gain over the range is in the datasheet (the chain's segments
and the over-range bench). It is on `signoff/pending` (model_records).
