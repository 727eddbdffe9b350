# Attempts on the g2 and g3 linearity line of the lock budget

The lock budget gives 0.15% to the change of g2 and g3 between small signal
and the calibration's test swing (+-0.175 V differential at n1 and n2),
because the SAR locks f0 at that swing (review B5 and C3). The figure is
gm_dc's error over +-0.175 V (`signoff sim signoff/chopfront.toml gm_dc
--corner C --schematic`, the forcing sources on copies of VCM1 and VCM2).
The lock row itself is met at the three corners in CI (chain.f0_err_pct
0.26, 0.19 and 0.10%); this line is a part of its budget.

Each attempt is a copy of cells/cf_selamp.spice. Besides gm_dc, each was run
on selamp_ac (f0 and Q at codes 0, 32, 63) and on the stab bench at tt (the
CMFB margin, 27.25 deg on this schematic at tt before any change). None was
run on the chain, the offset, the noise or the layout.

| # | change | g2 / g3 error, tt | ss_cold | ff_hot | other figures | kept? |
|---|---|---|---|---|---|---|
| 0 | design | 0.26 / 0.39% | 1.43 / 1.35% | 0.49 / 0.50% | f0 14.87 / 20.18 / 24.96 kHz, Q 9.73 / 9.77 / 9.81 at tt | yes |
| 1 | larger degeneration ratio at the same g: XR2, XR3 l=60u (1.57 MOhm), tails 50 units, XT4 5 units, top sources 12 and 13 units | 0.40 / 0.43% | 0.67 / 2.91% | 0.32 / 0.29% | Q 9.15 / 9.00 / 8.89 at tt, peak gain 47.2 to 43.6, CMFB margin 22.3 deg, about +3 uW (estimated) | no |
| 2 | a booster on each PMOS cascode XPC* (PMOS w=4u l=1u, NMOS load 0.0625 uA), so ft holds still | 0.03 / 0.16% | 3.33 / 0.39% | 0.49 / 0.50% | f0 +4% (15.32 / 21.00 / 26.21 kHz), Q unchanged, margin unchanged; selamp_op finds no operating point at ff_hot | no |
| 3a | 2, with the V-I tails from their own bias (w=8u l=8u, VSDsat 0.12 V at ss_cold), V-I devices 80u, a 200 kOhm rppd lift in place of the common diodes, and each gain-cell diode's gate held 80 mV below its drain | 0.010 / 0.029% | 0.135 / 0.043% | 0.037 / 0.090% | Q 11.5 at tt, g +31% at ff_hot: f0 22.3 kHz at code 0 there (out of range); margin 25.4 deg; no operating point at ss_cold | no |
| 3b | 3a, with the shift current returned from IB, the output pairs 25% denser than the diodes, XP3 back to 40u, 60 and 30 fF neutralizing capacitors | 0.017 / 0.043% | 0.083 / 0.038% | 0.024 / 0.103% | f0 14.45 / 19.73 / 24.53 kHz and Q 9.81 / 9.88 / 9.94 at tt; 19.34 / 25.80 / 31.46 kHz at ff_hot; g spreads 5.47 to 7.23 uS over the corners (x1.32, design x1.04); code 63 finds no operating point at ss_cold; margin 26.6 deg; +0.65 uW | no |

## What the attempts showed

At tt the design meets the line by a cancellation: the V-to-I converter
compresses by 0.5 to 0.6% over the test swing at every corner, and the
gain cell's law expands by about 0.4%, which leaves 0.1%; the PMOS cascode
path adds about 0.15% (ft follows the cascode's current). Two things break
the cancellation at the corners. At ss_cold the quiet tails (W/L 2/16)
have 0.267 V against a VSDsat of 0.172 V, so the tail current falls as
n1p rises and g2 expands by 1.4% (3.3% once attempt 2 removes the cascode
loss). At ff_hot the gain-cell diodes have only 72 mV across them, under
4 UT, and the cell no longer expands (a gain cell alone with its gate held
0.1 V below its drain expands 0.42% in place of 0.10%).

Attempt 3b meets the line at the three corners, so the line is within
reach of this topology. It is not taken because its cost falls on rows
that are met now: with the diodes lifted off weak inversion, g no longer
stays flat over the corners (x1.32), which moves the tuning range by the
same factor at a time when the range already misses at the crossings
(doc/attempts/crossings.md), f0 at code 63 at ss_cold is estimated just
under 20 kHz, the cell adds about thirty devices to the drawn cf_selamp, and
its noise (the shift sources and the tails at lower inversion) was not
run on a noise row that already misses. Taking it needs the tuning
reference that follows the capacitor first, then the redraw and every
locked figure again.
