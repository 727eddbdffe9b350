# chopfront: a self-tuning chopper front end for thermocouples on IHP SG13G2

chopfront amplifies a thermocouple's microvolts for an industrial
temperature-sensor chip. It is a low-pass selective chopper amplifier after
Enz, Vittoz and Krummenacher ("A CMOS Chopper Amplifier", IEEE JSSC, June
1987, sections III and IV): a gm-C resonator with Q = 10 sits between the
input and output modulators, and a calibration at start-up locks its
resonance to the 20 kHz chopping frequency. It runs from 1.14 to 1.32 V
and -20 to 85 C, takes +-5 mV of differential input, and gives 38 dB of
chopped gain with 25 uV or less of offset after calibration.

Every analog block is a hand-written transistor netlist on the kit's
devices (cf_idac is typed out by `tools/gen_idac.tcl`). The core that
carries the signal at microvolts (cf_chopin, cf_selamp, cf_chopout) is
drawn in KLayout Python (`layout/`) and simulated as extracted. The
calibration logic is synthesisable SystemVerilog that runs inside the
analog benches through ngspice's d_cosim. The datasheet is
`doc/datasheet.md`.

## Block diagram

```
 thermocouple          cf_chopin              cf_selamp                                  cf_chopout        cf_lpf
 Vtc, 700/300 Ohm  ->  select (CAL) + chop  ->  folded-cascode gin -> n1 -g2-> n2      ->   chop on CHQ  ->  MFB 200 Hz,  -> OUT
 INP, INN              on CHI phases          n1 <-g3- n2, g4 damps n2, CMFB1/2,         |                 x2.3 about VOREF
                       [TP, TN from            24 pF floating on n1 and n2,              +-> cf_sacomp -> CMP
                        cf_refdiv]             PMOS followers -> OUTP/OUTN, VOCM              0.5 pF coupling, reset to VOCM
                                                                                             on CMPRST, StrongARM
 VREF 0.6 V -> cf_refdiv (rppd): VCMI, VCM1, VCM2, VOREF, TP/TN (open when CAL = 0)
 IBIAS (PTAT) -> cf_bias -> IB_SEL, IB_OPA, IREF -> cf_idac (6 bit) -> ITUNE (g2, g3, g4 together)
 CLK 80 kHz -> cf_cal (SystemVerilog) -> CHI CHQ CAL CMPCLK D5..D0 -> cf_clkdrv (kit cells) -> phases, CMPRST
```

During calibration (CAL high) the selector takes the test voltage TP - TN,
the demodulator is open, and the comparator decides at each CHQ rise on
the change of the followers' output since the previous CHQ fall, which
cancels their DC and doubles the 20 kHz sample. The successive
approximation keeps a bit while the followers lag the chopped test input
by more than 90 degrees.

## Results

The tables are written by `make results` (`tools/results.tcl`) from the
reports that a whole `signoff run` leaves in `build/signoff/`; they are not
edited by hand. Rows marked own are the project's own, the others the
specification's locked rows. Every row that is not met is in
`signoff/pending`.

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

## Commands

Set up and run the main job (the whole chain at tt from power-up, with the
calibration logic in d_cosim; prints gain, calibration time, lock error and
the code):

    make sim

Pass the tests (builds from source, runs the short tests of the project's
scripts, runs `signoff run` on each configuration in `signoff/`, prints
`signoff/pending`):

    make test

CI (`.ci/run`) installs what is missing, calls `make test` and prints its
CPU time (`doc/ci.md`). Records outside CI (`doc/records.md`,
`doc/crossings.md`): `make blocks`, `make crossings`, `make
tuning_records`, `make cal_records`, `make offset_next`, `make
settle_records`, `make board`, `make drift`, `make noise_records`, `make
transfer`, and `make plots` for the datasheet's curves (needs gnuplot).
After a whole `signoff run`, `make results` renews the tables above and
the datasheet's.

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
| cf_selamp | cells/cf_selamp.spice, layout/cf_selamp.py | VDD VSS INP INN OUTP OUTN VOCM VCM1 VCM2 IB ITUNE | resonator: PMOS input quad folded into regulated cascodes; g2, g3 V-to-I converters into gain cells tuned by ITUNE through a stacked mirror, g4 = g/10; the converters' tails from a self-biased reference with I0 R = UT ln 8 over a matched rppd, so g follows ITUNE/UT; CMFB1 on n1, CMFB2 on n2; 24 pF floating on each; PMOS followers; drawn |
| cf_chopout | cells/cf_chopout.spice, layout/cf_chopout.py | VDD VSS INP INN P1 P1B P2 P2B OUTP OUTN | demodulator on CHQ phases, transmission gates (W = 3 um); drawn |
| cf_idac | cells/cf_idac.spice (typed out) | VDD VSS IREF D5 D4 D3 D2 D1 D0 IOUT | IOUT = IREF/16 x (108 + code), sunk from ITUNE; each bit one device of 2^k unit fingers of 40 um^2 |
| cf_sacomp | cells/cf_sacomp.spice | VDD VSS INP INN CLK RST VCM OUT | StrongARM latch on 0.5 pF coupling capacitors whose gate side is tied to VCM while RST is high, so it decides on the change of INP - INN since RST fell; two kit inverters, NOR SR latch |
| cf_opamp | cells/cf_opamp.spice | VDD VSS INP INN OUT IB | two-stage Miller op-amp, NMOS input pair of 7000 um^2 a device |
| cf_lpf | cells/cf_lpf.spice | VDD VSS INP INN VOREF OUT FB IB | differential-input MFB low-pass, 200 Hz, DC gain k = 2.3 about VOREF; OUT is the op-amp's output, FB the network's side (joined in cf_top; apart for the loop-gain bench) |
| cf_refdiv | cells/cf_refdiv.spice | VSS VREF CAL TP TN VCMI VCM1 VCM2 VOREF | rppd strings: VCM1 0.50 V, VCM2 0.45 V, VCMI 0.30 V, VOREF 0.55 V (low-impedance string), test input 3.96 mV (open when CAL = 0) |
| cf_bias | cells/cf_bias.spice | VDD VSS IBIAS IB_SEL IB_OPA IREF | cascoded mirrors of the PTAT input current; the IREF branch as stacked unit groups for matching |
| cf_clkdrv | cells/cf_clkdrv.spice | VDD VSS CHI CHQ CAL PI1 PI1B PI2 PI2B PQ1 PQ1B PQ2 PQ2B CALB CMPRST | non-overlapping phases from kit cells at transistor level; PQ phases held low during calibration; CMPRST, the comparator's reset: CHQ and not CHI while CAL is high, held high otherwise |
| cf_cal | rtl/cf_cal.sv, rtl/cf_cal_cosim.sv | clk rst_n cmp code_load code_in[5:0] -> chop_i chop_q cal_en cmp_clk code[5:0] cal_done cal_fail | I and Q clocks from the 80 kHz clock, successive approximation (4 decisions a bit), code load, cal_fail on codes 0 and 63 |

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

## Where things are

- `signoff/chopfront.toml`: the sign-off configuration of the front end
  (kind models); it includes `signoff/chopfront.limits.toml`, the locked copy
  of the specification's rows. `signoff/cf_chopin.toml`, `cf_chopout.toml`,
  `cf_selamp.toml`: the drawn cells (DRC, LVS, extraction, their own rows).
  `signoff/tuning.toml`: the calibration's criterion at the crossings of
  supply and temperature that the locked corners leave out (slow and hot,
  fast and cold). `signoff/pending`: every open row and part.
- `benches/`: plain ngspice decks and the command benches
  (`offset.tcl`, `powerup.tcl`, `model.tcl`); what each one does is in
  `doc/benches.md`.
- `model/`: the real-number model, its top with cf_cal, the logic bench and
  the reset test (`model/README.md`). `flow/`: the OpenROAD flow of cf_cal
  (`flow/README.md`).
- `layout/`: KLayout Python of the drawn cells, `kitrules.py` (own
  measurement of LU.b and the wide-metal spacing rules, `make kitrules`).
- `tools/`: netlist generators, `mergefingers.tcl`, the records' scripts
  (`drift.tcl`, `noise_record.tcl`, `spectrum.tcl`, `cal_table.tcl`),
  `plots.tcl` and `results.tcl` (the results and views tables), with their
  tests in `tests/`.
- `doc/datasheet.md` (the datasheet, its curves in `doc/plots/`),
  `doc/records.md` (records too long for CI, the samples' codes and
  offsets, the block benches), `doc/ci.md` (CI, its CPU time, the
  simulation settings and the planted faults),
  `doc/design_review.rst` (review findings and what covers them),
  `doc/failures.md` (design failures met, cause and fix), `doc/noise.md` (the
  noise decision), `doc/attempts/` (recorded attempts on rows still missed),
  `doc/crossings.md` (`make crossings`), `doc/layout/` (layout pictures).
