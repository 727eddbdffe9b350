# chopfront: a self-tuning chopper front end for thermocouples on IHP SG13G2

chopfront amplifies a thermocouple's microvolts for an industrial
temperature-sensor chip: a low-pass selective chopper amplifier after Enz,
Vittoz and Krummenacher ("A CMOS Chopper Amplifier", IEEE JSSC, June 1987,
sections III-IV), whose gm-C resonator (Q = 10) is locked to the 20 kHz
chopping frequency by a calibration at start-up. Supply 1.14-1.32 V,
-20 to 85 C, +-5 mV of differential input, 38 dB of chopped gain, 25 uV or
less of offset after calibration (the specification's targets; what is met
today is in the table below and in `signoff/pending`).

This is a first cut: every block is a transistor netlist on the kit's
devices, hand-written but for cf_idac, which tools/gen_idac.py types out (no
block is drawn yet), and the calibration logic is
synthesisable SystemVerilog that runs inside the analog benches through
ngspice's d_cosim.

## Block diagram

```
 thermocouple          cf_chopin              cf_selamp                                  cf_chopout        cf_lpf
 Vtc, 700/300 Ohm  ->  select (CAL) + chop  ->  folded-cascode gin -> n1 -g2-> n2      ->   chop on CHQ  ->  MFB 200 Hz,  -> OUT
 INP, INN              on CHI phases          n1 <-g3- n2, g4 damps n2, CMFB1/2,         |                 x2.2 (VOCM ref)
                       [TP, TN from            24 pF floating on n1 and n2,              +-> cf_sacomp (StrongARM) -> CMP
                        cf_refdiv]             PMOS followers -> OUTP/OUTN, VOCM
 VREF 0.6 V -> cf_refdiv (rppd): VCMI, VCM1, VCM2, TP/TN (open when CAL = 0)
 IBIAS (PTAT) -> cf_bias -> IB_SEL, IB_OPA, IREF -> cf_idac (6 bit) -> ITUNE (g2, g3, g4 together)
 CLK 80 kHz -> cf_cal (SystemVerilog) -> CHI CHQ CAL CMPCLK D5..D0 -> cf_clkdrv (kit cells) -> phases
```

| cell | file | what it is |
|---|---|---|
| cf_top | cells/cf_top.spice | the whole analog front end (parent) |
| cf_chopin, cf_chopout | cells/ | CMOS transmission-gate modulators |
| cf_selamp | cells/cf_selamp.spice | resonator: PMOS input quad, V-to-I converters with translinear gain cells tuned by ITUNE, CMFBs, followers, VOCM |
| cf_idac | cells/cf_idac.spice | 6-bit binary current DAC, IOUT = Iu(74 + code) (typed out by tools/gen_idac.py) |
| cf_sacomp | cells/cf_sacomp.spice | StrongARM latch and SR latch |
| cf_opamp, cf_lpf | cells/ | two-stage Miller op-amp; differential-input MFB low-pass (parent) |
| cf_refdiv, cf_bias | cells/ | rppd reference divider with the test input; PTAT bias mirrors |
| cf_clkdrv | cells/cf_clkdrv.spice | non-overlapping phases from kit cells |
| cf_cal | rtl/cf_cal.sv, rtl/cf_cal_cosim.sv | clocks, successive-approximation calibration, code load |

## Results

All figures are from the schematic: the transistor netlists of every analog
block with estimated wire loads (no block is drawn or extracted yet),
the calibration logic in d_cosim. Each names the bench and corner that made
it (`signoff sim signoff/chopfront.toml BENCH --corner C`, or the CI run).

| figure | limit | tt | ss_cold (1.14 V, -20 C) | ff_hot (1.32 V, 85 C) | bench |
|---|---|---|---|---|---|
| chopped gain, +-1 mV (dB) | 35.5 .. 40.5 | 38.16 | 37.14 | 38.99 | chain |
| gain, -5 mV to +5 mV (dB) | 35.5 .. 40.5 | 38.26 | 37.13 | 38.99 | fullscale |
| calibration time from reset (ms) | <= 8 | 5.59 | 5.59 | 5.59 | chain |
| lock error, ring-down f0 (%) | <= 2 | 0.04 (19.991 kHz) | 0.26 | 0.32 | chain |
| calibrated code (0..63), cal_fail | - | 31, 0 | 48, 0 | 22, 0 | chain |
| supply power after calibration (uW) | <= 40 at tt | 35.1 | 29.4 | 45.6 | chain |
| input noise, estimate (nV/rtHz) | <= 60 | **229.1** (missed) | no value (.noise op fails) | **234.6** | noise |
| input offset, 8 samples (uV) | <= 25 (extracted core) | OFFSET_ROW | - | - | offset (make offset) |
| offset shift 1.14 -> 1.32 V (uV) | <= 30 | SHIFT_ROW | - | - | offset (make offset) |
| offset at tt, no mismatch (uV) | 5 (stretch) | OFFSET_TYP | - | - | offset (make offset) |
| shift with 20 mV at 1 MHz on VDD (uV) | 5 (stretch) | RIPPLE_ROW | - | - | offset (make offset) |

Block figures at tt (`make blocks`, schematic):

| block bench | figures |
|---|---|
| selamp_ac (R1, R3, R5) | f0 14.87 / 20.18 / 24.96 kHz at codes 0 / 32 / 63; Q 9.71 / 9.74 / 9.79; peak gain n2/in 47.07 at code 32 against (g_in/2)Q/(2 pi f C) = 47.03; g/(4 pi C) = 20.96 kHz against 20.18 measured (parasitic capacitance); follower gain 0.973 |
| gm_dc (R2) | g = 6.24 uS a device; g2 linear within 4.1%, g3 within 6.5% over +-0.35 V (target 5%); 0.25% / 0.38% over +-0.175 V |
| selamp_op (R4) | smallest VDS - VDSsat at full scale 30.5 mV (target 50 mV, at ss_cold 1.14 V: not yet run there); n2 0.290 V peak differential; VOCM 0.715 V; cf_selamp 23.95 uA |
| selamp_noise | cf_selamp alone 206 nV/rtHz input-referred at 20 kHz before the pi/(2 sqrt 2) factor, with its breakdown |
| opamp_dc | A0 73.1 dB, unity gain 91.5 kHz, 60.2 deg in unity gain, 3.38 uA |
| lpf_ac | DC gain 2.199, corner 200.4 Hz, 90.5 dB down at 40 kHz |
| chop_sw | switch path 1.29 kOhm, 0.71 fC into 2 pF a switching |
| sacomp_tr | right at +-5 mV, 0.68 ns decision, 0.10 pC a decision |
| clkdrv_tr | dead time 0.22 ns (I), 0.32 ns (Q), PQ phases held low in calibration |
| cal_cosim | the logic alone lands on codes 37 and 5 exactly, 5.60 ms |

CI: CI_WALL. The architecture aimed at 30 minutes; a whole-chain run takes
about 67 minutes (20 ms simulated, eight runs side by side), so the offset
bench's nine runs are a sweep outside CI (`make offset`, docs/failures.md).


## Commands

Set up and run the main job (the whole chain at tt from power-up, with the
calibration logic in d_cosim; prints gain, calibration time, lock error and
the code):

    make sim

Pass the tests (builds from source, runs the block benches, runs
`signoff run` on each configuration in `signoff/`, prints `signoff/pending`):

    make test

CI (`.ci/run`) installs what is missing and calls `make test`.

## Tools this project needs

- `signoff` (the project's sign-off command, installed on these machines;
  `signoff help`). Its last line is the verdict: only `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means everything that failed is listed in
  `signoff/pending`.
- ngspice 45 with d_cosim (Icarus through ivlng), Icarus Verilog, the IHP
  SG13G2 kit under `$PDK_ROOT`, make, python3 (for the netlist generators in
  tools/ only).

## Where things are

- `signoff/chopfront.toml`: the sign-off configuration (kind models); it
  includes `signoff/chopfront.limits.toml`, the locked copy of the
  specification's rows. `signoff/pending`: every open row and part.
- `benches/`: plain ngspice decks. `chain`, `fullscale`, `offset`, `noise`
  are the locked rows' benches (`cf_harness.inc` is their common bench around
  cf_top); the others are block benches for the design review.
- `docs/review.md` (design-review findings and what covers them),
  `docs/failures.md` (design failures met, cause and fix),
  `docs/attempts/` (recorded attempts on rows still missed).
