# chopfront: a self-tuning chopper front end for thermocouples on IHP SG13G2

chopfront amplifies a thermocouple's microvolts for an industrial
temperature-sensor chip: a low-pass selective chopper amplifier after Enz,
Vittoz and Krummenacher ("A CMOS Chopper Amplifier", IEEE JSSC, June 1987,
sections III-IV), whose gm-C resonator (Q = 10) is locked to the 20 kHz
chopping frequency by a calibration at start-up. Supply 1.14-1.32 V,
-20 to 85 C, +-5 mV of differential input, 38 dB of chopped gain, 25 uV or
less of offset after calibration (the specification's targets; what is met
today is in the table below and in `signoff/pending`).

This is a first cut: every block is a hand-written transistor netlist on the
kit's devices (no block is drawn yet), and the calibration logic is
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

RESULTS_TABLE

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
