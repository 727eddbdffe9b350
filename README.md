# chopfront: a self-tuning chopper front end for thermocouples on IHP SG13G2

chopfront amplifies a thermocouple's microvolts for an industrial
temperature-sensor chip: a low-pass selective chopper amplifier after Enz,
Vittoz and Krummenacher ("A CMOS Chopper Amplifier", IEEE JSSC, June 1987,
sections III and IV), whose gm-C resonator (Q = 10) is locked to the 20 kHz
chopping frequency by a calibration at start-up. Supply 1.14 to 1.32 V,
-20 to 85 C, +-5 mV of differential input, 38 dB of chopped gain, 25 uV or
less of offset after calibration. What is met today is in the results table
below; every row that is not is in `signoff/pending`.

Every analog block is a hand-written transistor netlist on the kit's devices
(cf_idac is typed out by `tools/gen_idac.tcl`). The core that carries the
signal at microvolts (cf_chopin, cf_selamp, cf_chopout) is drawn in KLayout
Python (`layout/`) and simulated as extracted. The calibration logic is
synthesisable SystemVerilog that runs inside the analog benches through
ngspice's d_cosim.

## Block diagram

```
 thermocouple          cf_chopin              cf_selamp                                  cf_chopout        cf_lpf
 Vtc, 700/300 Ohm  ->  select (CAL) + chop  ->  folded-cascode gin -> n1 -g2-> n2      ->   chop on CHQ  ->  MFB 200 Hz,  -> OUT
 INP, INN              on CHI phases          n1 <-g3- n2, g4 damps n2, CMFB1/2,         |                 x2.3 about VOREF
                       [TP, TN from            24 pF floating on n1 and n2,              +-> cf_sacomp (StrongARM) -> CMP
                        cf_refdiv]             PMOS followers -> OUTP/OUTN, VOCM
 VREF 0.6 V -> cf_refdiv (rppd): VCMI, VCM1, VCM2, VOREF, TP/TN (open when CAL = 0)
 IBIAS (PTAT) -> cf_bias -> IB_SEL, IB_OPA, IREF -> cf_idac (6 bit) -> ITUNE (g2, g3, g4 together)
 CLK 80 kHz -> cf_cal (SystemVerilog) -> CHI CHQ CAL CMPCLK D5..D0 -> cf_clkdrv (kit cells) -> phases
```

## Pins (cf_top)

| pin | type | direction | range and notes |
|---|---|---|---|
| VDD, VSS | supply | in | 1.14 to 1.32 V |
| INP, INN | analog | in | thermocouple, +-5 mV differential; INN's lead returns to VCMI |
| VCMI | analog | out | VREF/2 = 0.30 V, the thermocouple's low-lead reference (rppd tap, 2 pF on chip) |
| OUT | analog | out | VOREF + G (INP - INN), G = 38 dB: VOREF +- 0.42 V at +-5 mV; 10 pF load |
| VOREF | analog | out | 11/12 VREF = 0.55 V, 20 kOhm source, 2 pF on chip; OUT is read against it |
| VOCM | analog | out | monitor: the followers' average (0.65 to 0.72 V) |
| VREF | analog | in | 0.600 V (through 1 kOhm in the benches); draws 2.9 uA at tt |
| IBIAS | analog | in | 1.00 uA x T/300.15 K, sourced into the pin |
| CHI, CHQ | digital | in | 20 kHz in quadrature from cf_cal, CMOS levels |
| CAL | digital | in | 1 during calibration: test input on, demodulator open |
| CMPCLK | digital | in | comparator clock during calibration |
| D5..D0 | digital | in | tuning code, 0 to 63 |
| CMP | digital | out | comparator decision (CMOS) |

## Cells

| cell | file | ports (in order) | what it is |
|---|---|---|---|
| cf_top | cells/cf_top.spice | VDD VSS INP INN VCMI OUT VOCM VOREF VREF IBIAS CHI CHQ CAL CMPCLK D5 D4 D3 D2 D1 D0 CMP | the whole analog front end (parent) |
| cf_chopin | cells/cf_chopin.spice, layout/cf_chopin.py | VDD VSS INP INN TP TN CAL CALB P1 P1B P2 P2B OUTP OUTN | input selector (CAL takes TP, TN) and chopper, CMOS transmission gates; drawn |
| cf_selamp | cells/cf_selamp.spice, layout/cf_selamp.py | VDD VSS INP INN OUTP OUTN VOCM VCM1 VCM2 IB ITUNE | resonator: PMOS input quad folded into regulated cascodes; g2, g3 V-to-I converters into gain cells tuned by ITUNE, g4 = g/10; CMFB1 on n1, CMFB2 on n2; 24 pF floating on each; PMOS followers; drawn |
| cf_chopout | cells/cf_chopout.spice, layout/cf_chopout.py | VDD VSS INP INN P1 P1B P2 P2B OUTP OUTN | demodulator on CHQ phases, transmission gates (W = 3 um); drawn |
| cf_idac | cells/cf_idac.spice (typed out) | VDD VSS IREF D5 D4 D3 D2 D1 D0 IOUT | IOUT = IREF/12 x (74 + code), sunk from ITUNE; each bit one device of 2^k unit fingers |
| cf_sacomp | cells/cf_sacomp.spice | VDD VSS INP INN CLK RST VCM OUT | StrongARM latch on 0.5 pF coupling capacitors whose gate side is tied to VCM while RST is high, so it decides on the change of INP - INN since RST fell; two kit inverters, NOR SR latch |
| cf_opamp | cells/cf_opamp.spice | VDD VSS INP INN OUT IB | two-stage Miller op-amp, NMOS input pair of 7000 um^2 a device |
| cf_lpf | cells/cf_lpf.spice | VDD VSS INP INN VOREF OUT FB IB | differential-input MFB low-pass, 200 Hz, DC gain k = 2.3 about VOREF; OUT is the op-amp's output, FB the network's side (joined in cf_top; apart for the loop-gain bench) |
| cf_refdiv | cells/cf_refdiv.spice | VSS VREF CAL TP TN VCMI VCM1 VCM2 VOREF | rppd strings: VCM1 0.50 V, VCM2 0.45 V, VCMI 0.30 V, VOREF 0.55 V (low-impedance string), test input 3.96 mV (open when CAL = 0) |
| cf_bias | cells/cf_bias.spice | VDD VSS IBIAS IB_SEL IB_OPA IREF | cascoded mirrors of the PTAT input current |
| cf_clkdrv | cells/cf_clkdrv.spice | VDD VSS CHI CHQ CAL PI1 PI1B PI2 PI2B PQ1 PQ1B PQ2 PQ2B CALB CMPRST | non-overlapping phases from kit cells at transistor level; PQ phases held low during calibration; CMPRST = CAL and CHQ and not CHI, the comparator's reset |
| cf_cal | rtl/cf_cal.sv, rtl/cf_cal_cosim.sv | clk rst_n cmp code_load code_in[5:0] -> chop_i chop_q cal_en cmp_clk code[5:0] cal_done cal_fail | I and Q clocks from the 80 kHz clock, successive approximation (4 decisions a bit), code load, cal_fail on codes 0 and 63 |

## Results

The tables below are written by `make results` (`tools/results.tcl`) from
the reports that `signoff run` leaves in `build/signoff/`, after a whole run
of every configuration. The results table has a line for each row of the
specification and of the drawn cells' own configurations. Its figures come
from each run's `spec/values.csv`, the limits from `spec/table.md` and the
status from `report.json`. Mismatch rows show the worst sample that signoff
judged. The tables are not edited by hand, because the next `make results`
writes over them.

<!-- results: begin -->
Written by `make results` from the reports of these runs (signoff 1.6c):

- `signoff run signoff/chopfront.toml`, FAIL, with lock, liberty, arcs, reference, spec, rebuilt, goals, faults not run
- `signoff run signoff/cf_chopin.toml`, PASS
- `signoff run signoff/cf_chopout.toml`, PASS
- `signoff run signoff/cf_selamp.toml`, PASS

| row | about | limit | unit | tt | ss_cold | ff_hot | status | netlist |
|---|---|---|---|---|---|---|---|---|
| gain | Chopped gain after calibration, transistors | at least 35.5, at most 40.5 | dB | not run | not run | not run | not run | - |
| cal_time | Calibration time from reset, transistors | at most 8 | ms | not run | not run | not run | not run | - |
| lock | Resonance error from 20 kHz after calibration, transistors | at most 2 | % | not run | not run | not run | not run | - |
| offset | Input offset, calibrated code loaded, extracted core, fixed-seed mismatch | at most 25 | uV | not run | not run | not run | not run | - |
| supply_shift | Offset shift from 1.14 V to 1.32 V with the code held, transistors, fixed-seed mismatch | at most 30 | uV | not run | not run | not run | not run | - |
| noise | Input noise at 10 Hz, estimate from .noise of the unchopped amplifier at 20 kHz times pi/(2 sqrt 2) | at most 60 | nV/rtHz | not run | not run | not run | not run | - |
| power | Supply power after calibration | at most 40 | uW | not run | not run | not run | not run | - |
| function_tt | Gain over -5..+5 mV and its end segments, the worst, after calibration from power-up, typical | at least 35.5, at most 40.5 | dB | not run | not run | not run | not run | - |
| function | Gain over -5..+5 mV and its end segments, the worst, after calibration from power-up, every corner | at least 35.5, at most 40.5 | dB | not run | not run | not run | not run | - |
| stab_lpf | Phase margin of the low-pass filter's op-amp loop | at least 45 | deg | not run | not run | not run | not run | - |
| stab_cmfb | Phase margin of the worst common-mode feedback loop of the selective amplifier | at least 45 | deg | not run | not run | not run | not run | - |
| model | Model against transistors, chopped gain, same corner | at most 0.5 | dB | not run | not run | not run | not run | - |
| logic | Self-checking calibration-logic bench, errors | at most 0 | - | not run | not run | not run | not run | - |
| logic_reset | Unknown outputs after reset | at most 0 | - | not run | not run | not run | not run | - |
| setup_slack | Worst setup slack, slow and fast corners, 5% derate | at least 0 | ns | not run | not run | not run | not run | - |
| hold_slack | Worst hold slack, slow and fast corners, 5% derate | at least 0 | ns | not run | not run | not run | not run | - |
| route | Routing violations after detailed routing | at most 0 | - | not run | not run | not run | not run | - |
| offset_typ | Input offset at typical, no mismatch (stretch) | at most 5 | uV | not run | not run | not run | not run | - |
| ripple | Input-referred shift with 20 mV of 1 MHz ripple on VDD (stretch) | at most 5 | uV | not run | not run | not run | not run | - |
| ron (cf_chopin, own) | On-resistance of one path (selector and chopper gate) at 0.30 V, extracted layout | at most 2 | kOhm | 1.2933 | 1.9582 | 0.96356 | met | extracted |
| ron (cf_chopout, own) | Largest on-resistance of one path over its input range 0.43 V to 0.88 V, extracted layout | at most 20 | kOhm | 2.3825 | 13.467 | 0.95191 | met | extracted |
| q (cf_selamp, own) | Q of the resonator from n2, the cell alone at mid code, extracted layout | at least 8.5, at most 11.5 | - | 9.7752 | 9.6723 | 9.5638 | met | extracted |

Rows marked own are the project's own, and the others are the locked
specification's. A dash marks a corner at which the row does not run, and
none a row that the run did not measure. The netlist is signoff's word for
the row's runs. Extracted is the layout's extraction, and schematic means
that some cell of the bench has no layout (the drawn cells of a models
configuration are still simulated as extracted, as the views table shows).
Configured means that every cell came from its configured netlist.
<!-- results: end -->

The views of each block of the library, with DRC, LVS and extraction from
the drawn cells' configurations:

<!-- views: begin -->
Written by `make results` from the same reports as the results table.

| cell | schematic | drawn | DRC | LVS | extracted | simulated as extracted | area (um^2) |
|---|---|---|---|---|---|---|---|
| cf_bias | yes | no | - | - | - | - | - |
| cf_refdiv | yes | no | - | - | - | - | - |
| cf_idac | yes | no | - | - | - | - | - |
| cf_clkdrv | yes | no | - | - | - | - | - |
| cf_chopin | yes | yes | pass | pass | pass | cf_chopin, chopfront not run | 165.2 |
| cf_selamp | yes | yes | pass | pass | pass | cf_selamp, chopfront not run | 151986.4 |
| cf_chopout | yes | yes | pass | pass | pass | cf_chopout, chopfront not run | 93.2 |
| cf_sacomp | yes | no | - | - | - | - | - |
| cf_opamp | yes | no | - | - | - | - | - |
<!-- views: end -->

The function rows at ss_cold hold by 0.39 dB: the bottom segment (-4 to
-5 mV) reads 35.89 dB there, the top 35.96. With k = 2.2 they held by 0.02
dB with trap and missed with gear at reltol 1e-4 (35.48 dB), so the LPF's
gain went to 2.3 (doc/failures.md 41); gear at 1e-4 on k = 2.3 (before C2's
trim) read 35.73 dB against trap's 35.77. The transfer record (`make
transfer`, extracted core, k = 2.2, 0.5 mV/ms, reads 8.4 ms or more after
any change of slope; `doc/records.md`) reads 36.88 dB over -5..-4 mV and
36.67 to 37.10 dB for every 0.5 mV step at ss_cold. The ends depend on the ramp: an
earlier chain run with slower ramps (0.75 mV/ms up, 1 down, code 49) read
fs_gain_db = 36.21 dB at ss_cold. The LPF's settling (131 Hz at ss_cold)
explains the chain's +-1 mV reading (37.15 dB against 36.84 settled, k = 2.2) but
not the ends: a linear model built from the chain's own step response at
ss_cold gives 36.59 and 36.87 dB for the top and bottom segments on the
chain's ramp (doc/failures.md 35). A large-signal effect in the core with a
time constant of milliseconds at ss_cold, not identified yet, costs the ends
about 1 dB on the chain's 1.25 mV/ms ramp; the large-signal headroom of
cf_selamp at ss_cold is open (doc/crossings.md, selamp_op).

The offset bench loads the code found by a trim search on the calibration's
own criterion, reached the way the calibration reaches the core: CAL high,
1 V ac on the bench reference VREFS, which the test divider puts onto
TP - TN, and the modulators held (AC). A bit is kept while fp - fn at
20 kHz lags its own phase at 1 Hz by more than 90 degrees. The bench then
powers the front end up with that code, waits 4 ms, averages OUT - VOREF
over 20 chopping periods (1 ms) and refers it to the input by a gain
estimate, then steps the supply (1 ms settling) to the other ends. The
estimate is (8/pi^2) times the core's gain at 20 kHz from the chopper's
outputs (ap, an) to the followers on the test path, times the LPF's DC
gain at 1 Hz. Both are ratios of the front end's own nodes, so a board
filter across the pins moves neither the code nor the estimate (board
record in doc/datasheet.md). At tt with no mismatch the search gives code
32 and the calibration of the chain bench code 32; at ss_cold 49 against
the chain's 50, and at ff_hot 23 against 23.

The former search and estimate took both from a 20 kHz tone on the
thermocouple with CAL low. At tt the new ones give the same code and
38.34 dB against 38.48, so the offset now reads 1.7% more (3.32 uV against
3.27; offset, tt, extracted core); at ss_cold the code is again 49 and the
estimate 0.30 dB lower, at ff_hot the code 23 and the estimate 0.14 dB
higher. A 1 mV step on the thermocouple reads 38.45 dB on the transient
(board record, tt, extracted core), so at tt the new estimate sits 0.11 dB
under the chopped gain and the former one 0.03 dB over it.

Two things move the estimate, both measured on copies of the bench's gain
decks (extracted core) with 1 uA ac between xtop.tn and xtop.tp in place
of the ac on VREFS. With CAL high the demodulator is open and the
followers drive no LPF, which raises the core's gain at 20 kHz against CAL
low by 1.2% at tt, 0.7% at ss_cold and 2.0% at ff_hot. The ac on VREFS
also moves every other tap of cf_refdiv (VCMI, VCM1, VCM2, VOREF), while
the calibration's test input is a chopped DC, and this lowers the core's
gain against the drive of TP - TN alone by 2.9% at tt, 4.1% at ss_cold,
0.4% at ff_hot and 1.5 to 5.3% over the 8 samples at tt. It also moves the
lag, by -0.8, -0.9 and -0.6 degrees at the three corners and by -2.7 to
+0.95 degrees over the samples (a code is about 8.8 degrees at tt). That
moved sample 2 from code 41 to 42, and over the samples it lowers the
estimate against the former one by 0.02 to 0.39 dB, so their offsets read
up to 4.6% more (sample 4). The ripple bench uses the same search and
estimate; its 0.34 uV above comes from the former estimate and was not
rerun.

Settling: with the supply held, the worst sample's output of an earlier
draw (sample 7, code 42) moved by 0.37 uV (input-referred) between the 4-5 ms window and 6.5-7 ms
(a 7 ms record of the same deck). The bench prints settle_uv, the largest
difference between a window's two halves, input-referred: 1.56 uV at tt,
2.09 at ss_cold, 0.22 at ff_hot (offset runs above, no mismatch), all of it
in the windows that follow a supply step (1 ms after the ramp), so dvos_uv
is good to about 2 uV of its 30; the first window, which gives vos_uv, moved
0.03, 0.35 and 0.03 uV between its halves.

Offset samples (`offset --samples 8`, tt, extracted core; code from the
search, signed offset, shift, gain estimate, and the DC at the
comparator's inputs with the modulators held and CAL low, kept as a
record):

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| code | 37 | 42 | 32 | 35 | 34 | 34 | 20 | 37 |
| vos (uV) | -1.76 | -9.57 | 5.50 | 8.88 | -0.51 | 4.06 | -2.62 | -6.74 |
| dvos (uV) | 0.61 | 0.66 | 0.41 | 0.57 | 0.69 | 0.66 | 0.65 | 0.52 |
| gain_est (dB) | 38.66 | 38.56 | 38.38 | 38.43 | 38.43 | 38.27 | 37.72 | 38.64 |
| settle_uv | 1.51 | 1.57 | 1.49 | 1.50 | 1.54 | 1.58 | 1.62 | 1.51 |
| cmp_dc (mV) | 8.66 | -17.82 | 0.23 | -15.04 | -8.28 | 22.10 | -4.06 | 18.68 |

These eight are a new draw of the same seed: the bench's kit cells take
their mismatch draws before the core's devices, and the harness change of
doc/failures.md 36 removed ten of them (the earlier draw: worst offset
13.73 uV, sample 7; worst shift 0.69 uV; cmp_dc -21.9 to 14.7 mV). With the earlier windows (2.5 ms before
the first, 2 ms after each step) sample 7 of the earlier draw read 16.99
uV: the first window had not settled.

Block figures (`make blocks`, schematic; `--schematic`, as these benches
probe devices by name):

| block bench | figures |
|---|---|
| selamp_ac (R1, R3, R5) | tt: f0 14.87 / 20.18 / 24.96 kHz at codes 0 / 32 / 63, Q 9.73 / 9.77 / 9.81, peak gain n2/in 47.19 at code 32 against (g_in/2)Q/(2 pi f C) = 47.15, g/(4 pi C) = 20.96 kHz against 20.18 (parasitic C); ff_hot: f0 16.38 / 21.71 / 26.27 kHz, Q 9.44 / 9.57 / 9.65; ss_cold (operating point from a 1 ms transient): f0 13.07 / 17.75 / 21.99 kHz, Q 9.71 / 9.71 / 9.72; LSB at 20 kHz 0.80% (tt), 0.82% (ff_hot), 0.68% (ss_cold) |
| gm_dc (R2) | g = 6.24 uS a device at tt; over +-0.35 V g2 within 4.1% and g3 6.3% (tt), 2.5% and 2.6% (ff_hot), 86% and 89% (ss_cold: the V-to-I tails cut off); over +-0.175 V 0.26% / 0.39% (tt), 1.43% / 1.35% (ss_cold), 0.49% / 0.50% (ff_hot) |
| selamp_op (R4) | smallest VDS - VDSsat at full scale: -55.5 mV at ff_hot (code 21); the .op does not converge at tt and ss_cold with the configuration's trap at reltol 1e-3; with gear at 1e-4 (doc/crossings.md: ss_cold from `make crossings`, tt from a scratch copy of its configuration with a tt corner) 16.9 mV at tt (code 31) and -90.8 mV at ss_cold (code 48) |
| lpf_ac | DC gain 2.303, corner 199.8 Hz; output offset -0.27 mV at input CM 0.70 V (op-amp CMRR); output noise 2666 nV/rtHz at 10 Hz (31.7 referred to the input) |

## Model, logic bench and flow

The real-number model (`model/cf_model.sv`) reads like the block diagram:
input modulator, the resonator as a second-order low-pass section whose f0,
Q and peak gain follow the code, followers, demodulator, the LPF's biquad
and the comparator with its offset. It runs with the real `cf_cal` in
Icarus. Its parameters come from transistor AC runs at the same corner
(`benches/model.tcl`), never from a typed table; the model row compares its
chopped gain with the transistors' at the code its own calibration finds
(`model/README.md`). The logic bench (`model/tb_logic.sv`) calibrates the
model from f0 errors across the tuning range and checks the code, the time,
cal_fail at both ends, code_load and a reset during calibration; the reset
test (`model/tb_reset.sv`) drives the inputs as d_cosim does and counts
unknown outputs. `flow/run.tcl` takes cf_cal through the kit's stock
OpenROAD flow and times it at the slow and fast corners (`flow/README.md`).

With the code held after a calibration at 27 C, f0 moves by -0.12% a
kelvin on the hot side (model with parameters from transistor AC runs at tt
and five temperatures, `make drift`, `doc/records.md`: -7.04% at 85 C,
+4.65% at -20 C), so the lock stays within 2% for about 21 K either side
of the calibration's temperature. The datasheet
(`doc/datasheet.md`) has the curves, made by `make plots` from a whole
signoff run and the records.

Over the input range the step gain (0.5 mV steps, `make transfer`,
extracted core) spans 38.09 to 38.22 dB at tt, 36.67 to 37.10 dB at
ss_cold and 38.05 to 38.98 dB at ff_hot, expanding slightly towards the
ends at tt and ss_cold and compressing at ff_hot (`doc/records.md`).

Beyond the input range the output folds back: +20 mV reads as about
+3.2 mV and +50 mV as +1.9 mV (overrange bench, tt, extracted core;
`doc/datasheet.md`), so an over-range or open thermocouple must be caught
by another test in the digital core.

Planted faults, each a patch applied by `signoff run` to a copy:

| patch | slip | caught by |
|---|---|---|
| tests/faults/opamp_miller_half.patch | half of the op-amp's Miller capacitor deleted | stab_lpf (36.2 deg at ff_hot; two of the three corners under 45) |
| tests/faults/idac_bit5_on_d4.patch | the DAC's bit-5 switch on the D4 line | model (15.9 / 4.1 / 13.2 dB at tt / ss_cold / ff_hot) |
| tests/faults/cal_tie_keeps.patch | a 2-2 vote tie keeps the bit | logic (errors = 1) |
| tests/faults/chopin_gate_phase.patch | a switch gate drawn on the wrong phase bus | LVS of cf_chopin |

## CI

`.ci/run` prints the CPU time of the whole run (user plus system of it and
its children) and its wall time. The last run of this code on a fresh clone
with 8 cores: 9916 s of CPU (165 CPU-minutes) and 2369 s of wall time.
Budget: 200 CPU-minutes, no run over 30. The previous code (before the
ripple bench's two runs at reltol 1e-5 and the LPF's k = 2.3) took 110 to
114 CPU-minutes in three runs. Of the rise, the ripple bench accounts for
13.6 CPU-minutes; the chain took 17.4 CPU-minutes a corner against 12.8
then, and the offset runs 6.2 to 7.1 against 4.7 to 5.1. Whether that part
comes from the LPF's new values or from the host's speed on the day was
not separated. Before the
harness change of doc/failures.md 36, four runs of one code took 172 to
202 CPU-minutes, the host's speed moving the figure by up to 8%.

CPU time of each run in CPU-minutes (ngspice's analysis time in that CI run;
the rows marked "earlier" are user time of `signoff sim ... --corner C` from
a run before the harness change, with up to 11 runs side by side):

| bench | tt | ss_cold | ff_hot | runs in CI |
|---|---|---|---|---|
| chain (23.45 ms simulated, step cap 0.5 us) | 17.5 | 17.4 | 17.4 | 3 |
| offset (9.1 ms) | 6.3 nominal, 6.2 to 7.1 a sample | - | - | 9 (tt and its 8 samples) |
| ripple: quiet run (3 ms, trap at 1e-3) and rippled run (3 ms, gear at 1e-5, step 0.05 us) | 2.1 + 17.8 | - | - | 1 |
| model: its runs (AC and the 1.3 ms transient) | 0.9 | 0.8 | 0.9 | 3, and 3 more for the planted fault |
| noise (seven AC runs from power-up), earlier | 1.3 | 1.4 | 1.3 | 3 |
| stab, earlier | 1.0 | 1.1 | 1.1 | 3, and 3 more for the planted fault |
| model (three AC runs, the model, the transient), earlier | 1.9 | 2.0 | 2.0 | 3, and 3 more for the planted fault |
| flow (one thread), earlier | 1.5 | - | - | 1 |
| logic (Icarus), earlier | 0.4 | - | - | 1, and 1 more for the planted fault |

The transients add up to 135 CPU-minutes of the 165; the rest is the
build, the drawn cells' configurations, the AC benches, the flow and the
unit tests. The model bench was first written with a
second input level (-1 mV after +1 mV); a single +2 mV level from power-up
reads the same gain at tt (38.104 against 38.082 dB, the first run's second
level not yet settled) in 1.9 CPU-minutes instead of 3.4. A shorter offset
wait was tried (3.5 ms to the first window, 0.5 ms after each supply step,
`offset --samples 8` at tt, earlier draw): sample 7 read 14.04 uV against 13.73 and dvos_uv 3.9 to
4.3 uV against 0.5 to 0.7, because the windows after the steps had not
settled (settle_uv 3.5 uV), so the offset bench keeps 4 ms and 1 ms.

## Commands

Set up and run the main job (the whole chain at tt from power-up, with the
calibration logic in d_cosim; prints gain, calibration time, lock error and
the code):

    make sim

Pass the tests (builds from source, runs the short tests of the project's
scripts, runs `signoff run` on each configuration in `signoff/`, prints
`signoff/pending`):

    make test

CI (`.ci/run`) installs what is missing and calls `make test`.

Outside CI: `make blocks` (the design-review block benches and the
over-range bench at tt), `make crossings` (`doc/crossings.md`), the records
`make drift`, `make noise_records RECORD_S=10` (the model's) and `make
transfer` (OUT at 21 inputs over the range on the transistors), all three in
`doc/records.md`, `make board` (the offset bench's transient and a 1 mV
step with and without the thermocouple's board filter, in
`doc/datasheet.md`), `make cal_records` (the calibration over the samples
at tt and ff_hot, `doc/records.md`) and `make plots` (the datasheet's
curves from a whole `signoff run` and those records; needs gnuplot). After
a whole `signoff run`, `make results` writes the results and views tables
of this file and the datasheet from its reports.

## Tools this project needs

- `signoff`, the project's sign-off command (installed on these machines;
  `signoff help`). Its last line is the verdict: only `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means everything that failed is listed in
  `signoff/pending`.
- The OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`)
  with OpenROAD and Yosys, for `flow/run.tcl`.
- ngspice 45 with d_cosim (Icarus through ivlng), Icarus Verilog, Magic
  (through `signoff extract`), KLayout with its Python module (`$PYTHON_EXE`),
  Tcl (`tclsh`), make, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Simulation settings

`[spice] options = "method=trap reltol=1e-3 rshunt=1e12"`. Compared at tt on
whole runs: trap at reltol 1e-3 against gear at 1e-4 moved the chain's gain by
0.007 dB and left the code, calibration time and power unchanged; the offset
bench read -5.011, -1.728 and -1.620 uV against gear's -4.985, -1.716 and
-1.601 (the architecture's "CI time"). On the extracted core at tt the
offset bench reads -3.32 uV with trap at 1e-3 (-3.27 with the former gain
estimate from the thermocouple, -3.37 with k = 2.2 and that estimate) and read
-3.53 uV with gear at 1e-3 in an earlier run (doc/failures.md 29); its
window's mean moved by 0.02 uV between reltol 1e-3, 1e-4, 1e-5 and 1e-6 in
the ripple study of doc/failures.md 37. Trap stopped once ("timestep too
small" at the thermocouple node) where the input overdrove the amplifier at
ss_cold; the chain bench caps its step at 0.5 us, with which it runs to the
end at every corner (with the earlier harness, a cap of 0.2 us took 1545 to 1661 s of CPU a corner
against 1160 to 1274 s, and read fs_gain_db 35.545 dB at ss_cold against
35.516, the lock 0.23, 0.22 and 0.07% against 0.26, 0.18 and 0.11%, and the
gain within 0.003 dB), and the offset bench ramps each supply step over 50 us:
all three corners and all eight samples ran to the end. That the chain runs
to the end at ss_cold is not robust: two other forms of the harness stopped
there (doc/failures.md 38); gear at reltol 1e-3 ran one of them at every
corner (`signoff sim signoff/chopfront.toml chain`, extracted core, on a
copy with `.option method=gear`). The chain's full-scale gain at ss_cold
moves with the method: with k = 2.2 it read 35.52 dB with trap at 1e-3,
35.44 with gear at 1e-3 and 35.48 with gear at 1e-4, a margin inside the
methods' difference, so the LPF's gain went to k = 2.3 (doc/failures.md
41), which reads 35.89 dB with trap.
Three benches set their own method after the configuration's line:
sacomp_tr runs gear at reltol 1e-4, because trap inverts the latch's
regeneration (doc/failures.md 39); selamp_ac takes its operating points from
a 1 ms transient in gear at 1e-4; the ripple bench's rippled run uses gear
at reltol 1e-5, because the shift it measures is about 15 uV at OUT and the
integration error at 1e-3 or 1e-4 is larger (doc/failures.md 37).
xmu (trap's damping) is not used: 0.4 lowered the ring-down Q by about 10%.
rshunt gives the bodies of the extracted poly resistors a DC path.

The extracted core is simulated from `build/pex/` (`make pex`): Magic's
extraction of each drawn cell (`signoff extract` through the cell's own
analog configuration) with parallel fingers merged into one instance with
m = N by `tools/mergefingers.tcl`; nets and capacitances are Magic's. Magic
writes every finger as its own device (459 in cf_selamp against the
schematic's 114), which doubled a run's time.

## Where things are

- `signoff/chopfront.toml`: the sign-off configuration of the front end
  (kind models); it includes `signoff/chopfront.limits.toml`, the locked copy
  of the specification's rows. `signoff/cf_chopin.toml`, `cf_chopout.toml`,
  `cf_selamp.toml`: the drawn cells (DRC, LVS, extraction, their own rows).
  `signoff/pending`: every open row and part.
- `benches/`: plain ngspice decks and the command benches
  (`offset.tcl`, `powerup.tcl`, `model.tcl`); what each one does is in `doc/benches.md`.
- `model/`: the real-number model, its top with cf_cal, the logic bench and
  the reset test (`model/README.md`). `flow/`: the OpenROAD flow of cf_cal
  (`flow/README.md`).
- `layout/`: KLayout Python of the drawn cells, `kitrules.py` (own
  measurement of LU.b and the wide-metal spacing rules, `make kitrules`).
- `tools/`: netlist generators, `mergefingers.tcl`, the records' scripts
  (`drift.tcl`, `noise_record.tcl`, `spectrum.tcl`), `plots.tcl` and
  `results.tcl` (the results and views tables), with their tests in `tests/`.
- `doc/datasheet.md` (the datasheet, its curves in `doc/plots/`),
  `doc/records.md` (the model's records),
  `doc/design_review.rst` (review findings and what covers them),
  `doc/failures.md` (design failures met, cause and fix), `doc/noise.md` (the
  noise decision), `doc/attempts/` (recorded attempts on rows still missed),
  `doc/crossings.md` (`make crossings`), `doc/layout/` (layout pictures).
