# Attempts on the items open at the crossings

The crossings are the corners that the specification's ranges allow besides
the locked three (doc/crossings.md). What still fails there is listed in
`signoff/pending` under `crossings`. Each attempt below was a copy of the
cells run on the block benches at the schematic level (gear at reltol 1e-4
in the benches that set it, `signoff sim ... --schematic` at the locked
corners and `signoff sim sweeps/crossings.toml ...` at the crossings). None
of them is in cells/: the reasons are given with each. The chain, offset,
noise and model benches were not run on any attempt.

## Tuning range (crossings item 1)

The figure is 20 kHz's distance from each end of the code range, in LSB,
and the LSB near 20 kHz in % of f0 (selamp_ac at codes 0, 32 and 63, a
parabola through them). Target: at least 3 LSB at each end and an LSB of at
most 0.8% at every corner.

| corner | design | 1: DAC only | 2: converter bias from rppd, DAC re-centred | 3: as 2, gain cells at 4x density, DAC re-centred |
|---|---|---|---|---|
| tt | 30.9 / 32.1, 0.80% | 22.8 / 40.2, 1.21% | 19.4 / 43.6, 0.94% | 25.6 / 37.4, 0.68% |
| ss_cold | 48.2 / 14.8, 0.68% | 34.3 / 28.7, 1.03% | 27.3 / 35.7, 0.86% | 38.0 / 25.0, 0.61% |
| ff_hot | 21.3 / 41.7, 0.82% | 18.1 / 44.9, 1.22% | 21.0 / 42.0, 0.86% | 11.4 / 51.6, 0.73% |
| ff_hot_lowv | 22.7 / 40.3, 0.78% | 18.9 / 44.1, 1.18% | 20.0 / 43.0, 0.85% | 9.7 / 53.3, 0.72% |
| ss_fastpass | 4.4 / 58.6, 1.10% | 5.2 / 57.8, 1.65% | 5.0 / 58.0, 1.13% | 4.9 / 58.1, **0.86%** |
| ff_slowpass | 85.8 / **-22.8**, 0.42% | 60.1 / **2.9**, 0.67% | 59.7 / 3.3, 0.55% | 57.7 / 5.3, 0.43% |

1. **DAC only.** IOUT = IREF/8 (47 + code) in place of IREF/12 (74 + code)
   (offset 74 to 47 units, diode 12 to 8 units, output cascode 9 to 10 um).
   20 kHz falls inside the range everywhere, but with 2.9 LSB at the top
   at ff_slowpass, and the LSB grows past 0.8% at five corners. Rejected.
2. **The spread of g taken out of the converters.** The V-to-I tails take
   their current from a new delta-VGS/R reference (two NMOS at 1:8 with
   their bulks at VSS, so the drop is UT ln 8 whatever n is, over an rppd
   of 11 of XR2's segments, 275 kOhm, with a start-up), so R I0 follows the
   rppd and g follows ITUNE/UT. f0 at code 32 spreads x1.52 in place of
   x1.745; the DAC re-centred to IREF/10 (70 + code). The range is met
   everywhere, and the LSB misses 0.8% at five corners. Rejected.
3. **As 2, and the gain cells at four times the current density** (XD2 and
   XD3 w=5u l=2u, XQ2 and XQ3 w=20u in 4 fingers, XQ4 w=2u), which lifts
   the diodes' VGS past 4 UT at ff_hot, where gds had been 16 to 19% of
   gm; spread x1.41, DAC IREF/12 (83 + code). The range holds 4.9 LSB or
   more at every corner, and the LSB is within 0.8% at five of six
   distinct corners; ss_fastpass reads 0.86%. Its costs, measured on the
   same copy: Q at code 32 down by about 0.3 (9.44 at tt), peak gain at
   code 32 47.2 to 44.2 at tt, g2 and g3 over +-0.35 V at the lock code at
   tt from 3.3 and 5.5% to 5.9 and 8.7%, 0.3 to 0.8 uA more supply
   current, the CMFB margin 27.2 to 28.6 deg at tt and 14.9 to 16.5 deg at
   ff_hot (still short), headroom -83.9 mV at ss_cold in place of -90.8.
   The gain cells' area falls to a quarter, so their flicker noise and
   mismatch rise, on a noise row that already misses; not run. Not taken:
   it misses the LSB budget at ss_fastpass, and it changes the drawn
   cf_selamp, whose every locked figure would have to be run again.

**Analysis.** With six bits, every step at or under 0.8% and 3 codes spare
at each end, the range covers at most 1.008^57 = x1.58 of f0. The design's
spread at one code is x1.745 (ss_fastpass 25.92 kHz against ff_slowpass
14.85 kHz at code 32): about x1.52 from rppd against cap_cmim, and the rest
from the gain cells' diodes near weak inversion at ff_hot. A linear DAC
covers less than the geometric bound, and a coarse range bit on top of it
does not help after integer rounding (worked by hand, not simulated). A fit
through attempt 3's runs shows no linear DAC that meets both budgets at
ss_fastpass: the spread must fall by about another 6%. What would reach it
is a tuning reference that follows the capacitor, such as an ITUNE set by
a switched capacitor at the 80 kHz clock, so that g/C no longer carries the
passives' spread.

The present cells take that course in part: the converter tails' current
comes from a reference with I0 R = UT ln 8 over an rppd matched to the
converters' (doc/failures.md 49), so g follows ITUNE/UT and the passives
reach f0 through cap_cmim alone. Over the 8 samples the search then holds
every crossing with passives following the process and ss_fastpass
(codes 8 to 12), and ff_slowpass still ends at code 63 with f0 3.0 to
4.2% low (doc/crossings.md).

## V-to-I tails at ss (crossings item 4)

The figure is gm_dc's error of g2 and g3 over +-0.35 V (target 5%) at
ss_cold, where the quiet tails (W/L 2/16) leave the converters 0.267 V
against a VSDsat of 0.172 V. The attempts are those of
doc/attempts/review_B5.md, which aimed at the same devices.

| # | change | g2 / g3 error over +-0.35 V, ss_cold | tt | ff_hot |
|---|---|---|---|---|
| design | | 86.1 / 89.3% | 4.10 / 6.33% | 2.52 / 2.59% |
| B5-2 | boosted PMOS cascodes | 87.7 / 90.5% | - | - |
| B5-3a | tails from their own bias at W/L 8/8 (VSDsat 0.12 V), V-to-I devices 80u, resistor lift | 84.9 / 86.4% | - | - |
| B5-3b | 3a with the output pairs denser than the diodes and XP3 back to 40u | 1.69 / 1.10% | 0.65 / 1.03% | 2.12 / 4.71% |

Attempt B5-3b meets the 5% target at the three locked corners. It was not
run at the other crossings, and it is not taken for the reasons given in
doc/attempts/review_B5.md (g spreads x1.32 over the corners, which the
tuning range above cannot carry).

## Headroom (crossings item 5)

The figure is selamp_op's smallest VDS - VDSsat at full scale (target
50 mV). No attempt aimed at it; two attempts above moved it and were
measured:

| corner | design | tuning attempt 3 | B5-3b |
|---|---|---|---|
| ss_cold | -90.8 mV (XNC2P) | -83.9 mV | - |
| ff_hot | -55.5 mV (XNB1N) | - | -55.55 mV (XNB1N) |
| ff_hot_lowv | -85.1 mV (XPC1N) | -81.4 mV | - |
| ss_fastpass | -47.1 mV | -53.6 mV | - |
| ff_slowpass | -55.5 mV | -55.6 mV | - |

The worst devices are the n1 sinks' cascodes at ss and ff, whose boosters
hold f1 at their own VGS, which follows VT, and XPC1N where the common mode
runs high (item 3). A booster reference that does not follow VT, after the
common mode is held (item 3), is the next step; it was not tried.

## Common mode and CMFB margin (crossings items 3 and 11)

These are the CMFB loops of the locked row stab_cmfb, whose eight attempts
are in doc/attempts/stab_cmfb.md: a larger degeneration buys margin and
loses the common mode at the corners (attempt 4 there, 5.1 MOhm, was the
first run at the crossings: margins 58 to 89 deg, common mode 100 to 200 mV
off), and the present 1.7 MOhm holds the common mode within 46 to 77 mV with
margins of 14.9 to 39.0 deg. The tuning attempt 3 moved the margin from
27.2 to 28.6 deg at tt and from 14.9 to 16.5 deg at ff_hot on the schematic.

## Noise (crossings item 9)

The noise row misses at every corner; its attempts are in
doc/attempts/noise.md.
