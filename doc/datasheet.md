# chopfront datasheet

chopfront is a chopper front end for a thermocouple channel on IHP SG13G2.
It amplifies a differential input of up to ±5 mV by 38 dB into a
single-ended output about a 0.55 V reference, for the next ADC. Its input
offset after calibration is a few microvolts. The amplifier is a low-pass
selective chopper ("A CMOS Chopper Amplifier", Enz, Vittoz and
Krummenacher, IEEE JSSC, June 1987, sections III and IV): a gm-C resonator
with Q = 10 sits between the input and output modulators, and a start-up
calibration tunes its resonance to the 20 kHz chopping frequency with a
6-bit current DAC. The calibration logic (`rtl/cf_cal.sv`) runs from the
same 80 kHz clock and takes 5.6 ms from reset.

## Pins

| pin | type | direction | range |
|---|---|---|---|
| VDD, VSS | supply | in | 1.14 to 1.32 V |
| INP, INN | analog | in | ±5 mV differential; the thermocouple's low lead returns to VCMI |
| VCMI | analog | out | 0.30 V (VREF/2), the input's common-mode reference |
| OUT | analog | out | VOREF + G·(INP − INN), G = 38 dB, into 10 pF |
| VOREF | analog | out | 0.55 V (11/12 of VREF), 20 kOhm source; read OUT against it |
| VOCM | analog | out | monitor only, 0.65 to 0.72 V |
| VREF | analog | in | 0.600 V reference, 2.9 µA at tt |
| IBIAS | analog | in | 1.00 µA × T/300.15 K, sourced into the pin |
| CHI, CHQ, CAL, CMPCLK, D5..D0 | digital | in | from cf_cal, CMOS levels of VDD |
| CMP | digital | out | comparator decision, to cf_cal |

The logic `cf_cal` has clk (80 kHz), rst_n (asynchronous, active low), cmp,
code_load and code_in[5:0] as inputs, and chop_i, chop_q, cal_en, cmp_clk,
code[5:0], cal_done and cal_fail as outputs. code_load = 1 forces code_in
and ends or skips the calibration; the load is stored on a clk edge, so hold
it for one clock period at least. cal_done rises with the code set, and the
demodulator starts then, so OUT steps: read OUT from 4.5 ms after cal_done
(the slowest locked corner, see Calibration). rst_n is not synchronised inside the
block: release it away from clk's rising edge, or put a synchroniser in the
digital core.

## Conditions

Unless a row says otherwise: the thermocouple as a source with 700 Ohm in the
INP lead and 300 Ohm in the INN lead; VREF = 0.600 V through 1 kOhm; IBIAS
PTAT from VDD; CLK 80 kHz; VDD ramped from zero in 20 µs and rst_n released
50 µs later; 10 pF on OUT. The corners are tt (1.2 V, 27 C), ss_cold (slow
devices and passives, 1.14 V, −20 C) and ff_hot (fast, 1.32 V, 85 C). "Extracted" means the drawn core
(cf_chopin, cf_selamp, cf_chopout) from its layout with capacitance, the
other blocks as schematics.

The rows were judged with the thermocouple as that source, its 700 Ohm
and 300 Ohm leads straight on the pins. A board filter as usual before a
thermocouple input, 1 kOhm more in each lead and 100 nF across INP and
INN, changes neither the offset nor the gain measurably. At tt without
mismatch the input offset reads −3.237 µV without the filter and
−3.239 µV with it, its shift from 1.14 to 1.32 V 0.609 and 0.605 µV, and
the chopped gain from a 1 mV step on the thermocouple, read against the
zero-input window before it, 38.367 and 38.365 dB. The trim search finds
code 27 with and without the filter, and the gain estimate that refers the
offset to the input reads 38.462 and 38.459 dB, as both come from the
front end's own nodes. Run: `make board` (`signoff sim
signoff/chopfront.toml board --corner tt --samples 0`, the offset bench's
mode board), extracted core, on the cells before the converters' UT
reference; it was not repeated on the present cells. Mismatch samples
were not run with the filter.

## Results

The figures below are those of the last `signoff run` of each
configuration, written into this page by `make results`. Each row of the
specification gives its figure at every corner it is judged at, and the
mismatch rows give the worst of their samples.

<!-- results: begin -->
Written by `make results` from the reports of these runs (signoff 1.6c):

- `signoff run signoff/chopfront.toml`, OPEN
- `signoff run signoff/cf_chopin.toml`, PASS
- `signoff run signoff/cf_chopout.toml`, PASS
- `signoff run signoff/cf_selamp.toml`, PASS
- `signoff run signoff/tuning.toml`, PASS

| row | about | limit | unit | tt | ss_cold | ff_hot | ss_hot_lowv | ss_hot | ff_cold_lowv | ff_cold | status | netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gain | Chopped gain after calibration, transistors | at least 35.5, at most 40.5 | dB | 38.545 | 37.55 | 39.357 | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| cal_time | Calibration time from reset, transistors | at most 8 | ms | 5.5925 | 5.5925 | 5.5925 | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| lock | Resonance error from 20 kHz after calibration, transistors | at most 2 | % | 0.0058616 | 0.04474 | 0.20788 | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| offset | Input offset, calibrated code loaded, extracted core, fixed-seed mismatch | at most 25 | uV | 6.3689 (worst of 8, sample 8) | - | - | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| supply_shift | Offset shift from 1.14 V to 1.32 V with the code held, transistors, fixed-seed mismatch | at most 30 | uV | 0.87457 (worst of 8, sample 2) | - | - | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| noise | Input noise at 10 Hz, estimate from .noise of the unchopped amplifier at 20 kHz times pi/(2 sqrt 2) | at most 60 | nV/rtHz | 228.6 | 243.8 | 235.91 | - | - | - | - | missed | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| power | Supply power after calibration | at most 40 | uW | 37.046 | - | - | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| function_tt | Gain over -5..+5 mV and its end segments, the worst, after calibration from power-up, typical | at least 35.5, at most 40.5 | dB | 38.856 | - | - | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| function | Gain over -5..+5 mV and its end segments, the worst, after calibration from power-up, every corner | at least 35.5, at most 40.5 | dB | 38.856 | 35.633 | 39.33 | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| stab_lpf | Phase margin of the low-pass filter's op-amp loop | at least 45 | deg | 74.097 | 79.018 | 69.222 | - | - | - | - | met | extracted cf_selamp, rest schematic |
| stab_cmfb | Phase margin of the worst common-mode feedback loop of the selective amplifier | at least 45 | deg | 46.572 | 61.323 | 30.906 | - | - | - | - | missed | extracted cf_selamp, rest schematic |
| model | Model against transistors, chopped gain, same corner | at most 0.5 | dB | 0.049127 | 0.08265 | 0.12474 | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| logic | Self-checking calibration-logic bench, errors | at most 0 | - | 0 | - | - | - | - | - | - | met | command, no corner |
| logic_reset | Unknown outputs after reset | at most 0 | - | 0 | - | - | - | - | - | - | met | command, no corner |
| setup_slack | Worst setup slack, slow and fast corners, 5% derate | at least 0 | ns | 7498.8 | - | - | - | - | - | - | met | command, no corner |
| hold_slack | Worst hold slack, slow and fast corners, 5% derate | at least 0 | ns | 0.1499 | - | - | - | - | - | - | met | command, no corner |
| route | Routing violations after detailed routing | at most 0 | - | 0 | - | - | - | - | - | - | met | command, no corner |
| offset_typ | Input offset at typical, no mismatch (stretch) | at most 5 | uV | 3.2724 | - | - | - | - | - | - | stretch met on the schematic | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| ripple | Input-referred shift with 20 mV of 1 MHz ripple on VDD (stretch) | at most 5 | uV | 0.34752 | - | - | - | - | - | - | stretch met on the schematic | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| cmp_residue (own) | Comparator's residue at the decision (latch offset, charge injection) at +-40 mV of DC on its inputs, referred to its pins, fixed-seed mismatch; 3 sigma within 15 mV holds the lock within 0.4% | at least -15, at most 15 | mV | -5.999 to 6.2066 (3sigma of 8 samples) | -5.6499 to 5.2226 (3sigma of 8 samples) | -6.3019 to 7.7545 (3sigma of 8 samples) | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| search_margin (own) | Distance of the code that the calibration's criterion picks from codes 0 and 63, every sample at every corner | at least 3 | LSB | 28 to 31 (8 values) | 17 (worst of 8, sample 1) | 17 (worst of 8, sample 2) | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| search_lsb (own) | Step of f0 from the calibration's code to the next, as a share of f0, every sample at every corner | at most 0.8 | % | 0.64904 (worst of 8, sample 4) | 0.52599 to 0.57317 (8 values) | 0.5917 to 0.64232 (8 values) | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| cal_lock (own) | Resonance error of the ring-down after a calibration from reset, transistors, fixed-seed mismatch | at most 2 | % | - | 0.33042 (worst of 8, sample 7) | - | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| cal_fail (own) | Calibrations that end at code 0 or 63, fixed-seed mismatch | at most 0 | - | - | 0 (worst of 8, sample 1) | - | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| ref_on (own) | Drop across the converter tails' diode after power-up, 20 us and 1 ms supply ramps, the smaller (about 0.5 V running, near zero with the reference off) | at least 300 | mV | 546.03 | 576.73 | 510.92 | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| ref_settle (own) | Settling of the converter tails' reference to 1% after a 20 us supply ramp, before rst_n rises 50 us later | at most 50 | us | 9.2005 | 8.5874 | 25.573 | - | - | - | - | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| ron (cf_chopin, own) | On-resistance of one path (selector and chopper gate) at 0.30 V, extracted layout | at most 2 | kOhm | 1.2933 | 1.9582 | 0.96356 | - | - | - | - | met | extracted |
| ron (cf_chopout, own) | Largest on-resistance of one path over its input range 0.43 V to 0.88 V, extracted layout | at most 20 | kOhm | 2.3825 | 13.467 | 0.95191 | - | - | - | - | met | extracted |
| q (cf_selamp, own) | Q of the resonator from n2, the cell alone at mid code, extracted layout | at least 8.5, at most 11.5 | - | 9.8048 | 9.7565 | 9.5553 | - | - | - | - | met | extracted |
| search_lock (tuning, own) | Resonance error from 20 kHz at the code that the calibration's criterion picks | at most 2 | % | - | - | - | 0.43975 | 0.28175 | 0.5789 | 0.6015 | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |
| search_end (tuning, own) | The calibration's criterion ends at code 0 or 63 (a failed calibration) | at most 0 | - | - | - | - | 0 | 0 | 0 | 0 | met | extracted cf_chopin, cf_selamp, cf_chopout, rest schematic |

Rows marked own are the project's own, and the others are the locked
specification's. A dash marks a corner at which the row does not run, and
none a row that the run did not measure. The netlist is signoff's word for
the row's runs. Extracted is the layout's extraction, and schematic means
that some cell of the bench has no layout; where the bench also simulates
drawn cells from their extraction, they are named. Configured means that
every cell came from its configured netlist.
<!-- results: end -->

The noise row's estimate is that of the chopped amplifier alone. The LPF
after the demodulator adds its resistors' and op-amp's noise in the
baseband, unchopped: 31.7 nV/√Hz referred to the input at tt, which adds in
power to the estimate (block bench lpf_ac at tt, `.noise` of cf_lpf at 10 Hz).

## Calibration

The calibration applies the test voltage TP - TN (3.96 mV at VREF = 0.6 V)
through the input modulator, and a successive approximation sets the 6-bit
code so that the followers lag its fundamental by 90 degrees. The
comparator is AC-coupled: its gates are tied to VOCM in the quarter period
after each decision and released at CHQ's fall, so at the next CHQ rise it
compares the two samples half a period apart. The followers' DC (up to
about 42 mV at 3 sigma of mismatch) cancels and the 20 kHz sample doubles.
Outside calibration its gates stay tied to VOCM and nothing toggles. The
DAC gives ITUNE = IREF/16 x (108 + code). The converters in the resonator
take their tail current from a reference whose current through an rppd
matched to theirs drops UT ln 8, so g2 and g3 follow ITUNE/UT: with the
PTAT bias, f0 at one code then moves with the capacitors and little with
temperature or the resistors' spread.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| calibrated code, no mismatch | 31 | 45 | 19 | chain, extracted |
| calibrated code over 8 samples | 29 to 32 | 42 to 47 | 18 to 20 | cal, extracted (`doc/records.md`) |
| lock after calibration over 8 samples, worst (%) | 0.43 | 0.33 | 0.45 | cal, extracted |
| step of f0 a code at the search's code, 8 samples (%) | 0.44 to 0.65 | 0.53 to 0.57 | 0.59 to 0.64 | search, extracted |
| comparator's residue, mean +- 3 sigma over 8 samples (mV) | -6.0 to 6.2 | -5.7 to 5.2 | -6.3 to 7.8 | cmp_residue, schematic (CI run) |

No sample ends at code 0 or 63 (cal_fail), and every one keeps 16 codes
or more from either end. Against the comparator's residue, a 1% error of
f0 moves the doubled sample by about 74 mV at the test swing.

OUT steps when the demodulator starts at cal_done, by up to 368 uV
referred to the input at tt (236 at ss_cold, 579 at ff_hot), and stays
within 25 uV of its final value, referred to the input, from 3.2 ms after
cal_done at tt, 4.5 ms at ss_cold and 2.1 ms at ff_hot (settle, extracted
core, zero input, no mismatch, `make settle_records`).

The calibration's criterion (search bench, extracted core) holds over the
whole supply and temperature range with tt, ss and ff devices and
passives following them: over the 8 samples at each of the twelve
crossings of 1.14 and 1.32 V, -20 and 85 C it lands on codes 9 (ff, -20 C)
to 53 (ss, 85 C) with f0 within 0.80% of 20 kHz, and with slow devices
and fast passives at -20 C on codes 8 to 12 (`make tuning_records`,
`doc/crossings.md`). With fast devices and slow passives at 85 C
(ff_slowpass) it still ends at code 63 with f0 3.0 to 4.2% low
(`signoff/pending`).

## Curves

Made by `tools/plots.tcl` (`make plots`) from the values of a whole
`signoff run` (its `spec/values.csv`, the chain's logs and the model
bench's parameter files) and the records of `make drift`, `make
noise_records RECORD_S=10` and `make transfer`.

![f0 against code](plots/f0_code.png)

f0 against the tuning code at each corner: the points are the transistors'
AC runs at codes 0, 32 and 63 (model bench, extracted core), the lines the
model's law through them. This plot was made on the cells before the
tuning path and the DAC changed (then 74 + code units, now 108 + code of a
smaller unit over a 16-unit diode) and was not renewed; the present codes are in the
calibration table above.

![gain against input](plots/gain_input.png)

Chopped gain against input: the slope of OUT over −5..−4, −1..+1 and
+4..+5 mV (solid) and over −5..+5 mV (dotted), from one input ramp after
the calibration (chain bench, extracted core), and the slope of each
0.5 mV step with the LPF settled (points; transfer bench, extracted core,
`doc/records.md`). The points come from a record made with the LPF's gain
at k = 2.2 and sit about 0.39 dB under what the present k = 2.3 gives; the
segments come from the chain run before the comparator and the tuning
changed (the present chain's figures are in the results table). At ss_cold the chain bench's end segments
sit 1.6 dB under its centre; on the transfer bench's slower ramp, settled, the steps
at ss_cold span 36.67 to 37.10 dB. The LPF's settling explains the chain's
centre reading there, not its ends: a large-signal effect in the core with
a time constant of milliseconds lowers them on the chain's faster ramp
(doc/failures.md 35).

![offset samples](plots/offset_samples.png)

Input offset and its shift from 1.14 to 1.32 V over the eight mismatch
samples at tt (offset bench, extracted core, each with the code that the
calibration's criterion gives on small signals; recorded on the cells
before the comparator and the tuning changed, not repeated, as the plot
needs the records of `make plots`; the present samples are in
`doc/records.md`).

![lock drift](plots/lock_drift.png)

f0 error with the code held after a calibration at each temperature (model
with parameters from transistor AC runs at tt and five temperatures,
extracted core; `doc/records.md`; the plot was made on earlier cells,
where f0 fell about 0.12% a kelvin, and was not renewed). On the present
cells f0 falls about 0.03% a kelvin with the code held: the code of a
27 C calibration keeps the lock within 2% from -20 to about 80 C, and the
ends of the range are 2.85% apart, so a channel that calibrates at one
end and runs at the other must calibrate again (pulse rst_n) or load a
code for its temperature.

![noise](plots/noise.png)

Input noise from 0.1 to 100 Hz: the model's four ten-second records at
zero input (raw amplifier noise from the noise bench, white;
`doc/records.md`), the row's estimate, and the LPF's own baseband noise
(lpf_ac), all at tt. The records agree with the estimate within 5% over 5
to 15 Hz and lie between 223 and 242 nV/√Hz in every half-decade band from
0.1 Hz; the model has no 1/f source, so the flat low end is its assumption.
Both miss the 60 nV/√Hz limit by a factor of four.

The views of each block, from the same reports:

<!-- views: begin -->
Written by `make results` from the same reports as the results table.

| cell | schematic | drawn | DRC | LVS | extracted | simulated as extracted | area (um^2) |
|---|---|---|---|---|---|---|---|
| cf_bias | yes | no | - | - | - | - | - |
| cf_refdiv | yes | no | - | - | - | - | - |
| cf_idac | yes | no | - | - | - | - | - |
| cf_clkdrv | yes | no | - | - | - | - | - |
| cf_chopin | yes | yes | pass | pass | pass | chopfront, cf_chopin, tuning | 165.2 |
| cf_selamp | yes | yes | pass | pass | pass | chopfront, cf_selamp, tuning | 194801.0 |
| cf_chopout | yes | yes | pass | pass | pass | chopfront, cf_chopout, tuning | 93.2 |
| cf_sacomp | yes | no | - | - | - | - | - |
| cf_opamp | yes | no | - | - | - | - | - |
<!-- views: end -->

Layout of the drawn core (KLayout, from the GDS that `make layout` writes):

| cf_selamp | cf_chopin | cf_chopout |
|---|---|---|
| ![cf_selamp](layout/cf_selamp.png) | ![cf_chopin](layout/cf_chopin.png) | ![cf_chopout](layout/cf_chopout.png) |

## Beyond ±5 mV of input

Above about 7 mV of input the resonator saturates and OUT folds back
towards VOREF, so **an input far over range reads as one in range**: +20 mV
gives the OUT of about +3.2 mV and +50 mV that of about +1.9 mV. The
channel cannot tell an open or over-range thermocouple from a valid one by
OUT alone; the digital core needs another test (for instance a
burn-out current or a range check of its own).

| input (mV) | +5 | +7 | +10 | +20 | +50 |
|---|---|---|---|---|---|
| OUT − VOREF (mV) | 372 | 506 | 416 | 261 | 153 |
| followers' peak, differential (mV) | 292 | 393 | 419 | 441 | 471 |

Negative inputs mirror these within 10 mV. Run: `signoff sim
signoff/chopfront.toml overrange --corner tt` (block bench
`benches/overrange.sp`, extracted core): calibration from power-up, then
each level for 2.5 ms and OUT averaged over its last 0.5 ms. The LPF has
not fully settled in 2.5 ms (it reads 372 mV at +5 mV where the gain gives
404 mV), which does not change the fold-back. This run used the bench
harness as it was before doc/failures.md 36 and the LPF's gain at k = 2.2
(now 2.3, which scales OUT by 1.045), and was not rerun since.

After an input beyond about −7 mV the gain takes some milliseconds to
return: at ff_hot, 4 to 6 ms after a ramp came back from −8.5 mV, the
0.5 mV steps near −5 mV read up to 0.24 dB low (an earlier form of the
transfer bench, `doc/records.md`); this was not measured further.

## Not met, or not measured

| item | best figure | note |
|---|---|---|
| input noise, 60 nV/√Hz | 228.6 nV/√Hz at tt, 243.8 at ss_cold (noise, CI run) | the second generation's hand budget (`doc/noise.md`) is not built; its review found the stack's window closed at 85 C (`doc/design_review.rst` S1 to S11); `doc/attempts/noise.md` |
| CMFB phase margin, 45 deg | 30.9 deg at ff_hot (stab, CI run) | `doc/attempts/stab_cmfb.md` |
| tuning range at the crossings: 20 kHz inside codes 0 to 63 with 3 LSB spare, LSB at most 0.8% of f0 | the search ends at code 63 at ff_slowpass (f0 3.0 to 4.2% low over 8 samples); the step at the code reaches 0.83% on one sample at ff, -20 C, 1.32 V (search, `make tuning_records`) | slow passives with fast transistors at 85 C; `doc/crossings.md`, `doc/attempts/crossings.md` |
| headroom of cf_selamp at full scale, 50 mV | -55.6 mV at ff_hot, -98.6 mV at ss_cold, a stack judged as one device (selamp_op, schematic, gear; tt does not converge) | `doc/crossings.md` 5, `doc/attempts/crossings.md` |
| g2 and g3 within 0.5% between small signal and the test swing (lock budget) | 0.34 / 0.46% at tt, 2.07 / 4.12% at ss_cold, 0.51 / 0.52% at ff_hot (gm_dc, schematic) | the lock rows are met; four attempts in `doc/attempts/review_B5.md` |
| lock over temperature with the code held | within 2% from -20 to about 80 C for a calibration at 27 C; f0 3.24% low at 85 C for one at -20 C | not a locked row; f0 falls about 0.03% a kelvin (model, `doc/records.md`) |
| DAC at ff_hot and its major carry | units under VDSsat at ff_hot; carry step about 0.88 to 0.89% of f0 at 3 sigma against 0.8% | review V1, V2 (`doc/design_review.rst`) |

Every open item is also listed in `signoff/pending`.
