# Block benches at the corner crossings

The locked corners move transistors, supply, temperature and passives
together. The specification's ranges also allow the crossings below, so each
block's shortest bench was run once at each of them, outside CI, from
`sweeps/crossings.toml`:

    signoff sim sweeps/crossings.toml BENCH --corner C --samples 0

| corner | MOS | VDD | temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -20 C | wcs (as locked) |
| ff_hot_lowv | ff | 1.14 V | 85 C | bcs |
| ss_fastpass | ss | 1.14 V | -20 C | bcs |
| ff_slowpass | ff | 1.32 V | 85 C | wcs |

Every figure below comes from the schematic (transistor netlists with
junction areas and estimated wire loads, no extraction), with no mismatch.
A figure in parentheses comes from a scratch copy of a bench or of the
configuration, run only to find the cause of a failure, and the note under
the table or the failure below says what the copy changed. Limits are the
locked rows where a bench maps to one, otherwise the block's design target.

These runs were made once, on the cells as they stood with the CMFB
degeneration at 5.1 MOhm (attempt 4 of doc/attempts/stab_cmfb.md), which
the design later dropped for 1.7 MOhm (doc/failures.md item 22). They were
not repeated on the present cells, and their failures stand in
`signoff/pending` (crossings) until they are.

## Results

**cf_selamp, bench selamp_ac.** Target: 20 kHz between f0 at code 0 and at
code 63 with 3 LSB to spare at each end, Q near 10.

| figure | ss_cold | ff_hot_lowv | ss_fastpass | ff_slowpass |
|---|---|---|---|---|
| f0 at code 0 / 32 / 63 (kHz) | no value (13.12 / 17.69 / 20.47) | 17.26 / 21.57 / 25.84 | no value (19.07 / 25.86 / 32.00) | 11.38 / 14.88 / **17.97** |
| Q at code 0 / 32 / 63 | (9.68 / 9.71 / **2.41**) | **7.40** / 9.39 / 9.60 | (9.93 / 10.03 / 10.16) | 8.96 / 9.28 / 9.32 |
| 20 kHz from each end (LSB) | (59 / 4.0, resonator fails above code 56) | 20.1 / 42.9 | (4.5 / 58.5) | **82.4 / -19.4** (out of range) |
| peak gain n2/in at code 32 | (46.2) | 48.7 | (39.9) | 57.3 |
| follower gain | (0.979) | 0.961 | (0.966) | 0.976 |

The bench as written stops at ss_cold and ss_fastpass: no operating point is
found at codes 32 and 63. The figures in parentheses come from a copy that
finds each operating point with a 1 ms transient from zero (`optran 0 0 0 1u
1m 0` after each `reset`); at tt that copy gives the bench's own figures
(f0 14.98 / 20.18 / 24.91 kHz). The same copy swept over codes 0 to 63 in
steps of 8 shows the resonator at ss_cold holding Q 9.67 at code 48 (f0
19.86 kHz), 9.08 at code 56 (20.81 kHz) and falling apart at 63, and Q at
ff_hot_lowv near the lock code (21) of about 9.1.

**cf_selamp g2 and g3, bench gm_dc.** Target: g within 5% over +-0.35 V
differential.

| figure | ss_cold | ff_hot_lowv | ss_fastpass | ff_slowpass |
|---|---|---|---|---|
| g2 at 0 V (uS) | 5.95 | 7.37 | 7.11 | 5.17 |
| g2 error over +-0.35 V / +-0.175 V (%) | **90.3** / 1.8 | **16.0** / **15.0** | **91.1** / 3.6 | **21.9** / 2.5 |
| g3 error over +-0.35 V / +-0.175 V (%) | **91.7** / 3.5 | **18.8** / **16.1** | **92.3** / 4.1 | **16.8** / 1.8 |
| VCM1 while forced (V; 0.50 unloaded) | (0.357) | (0.706) | (0.381) | (0.755) |
| g2 / g3 error over +-0.35 V, CM held (%) | (**86.0** / **89.3**) | (0.3 / 1.8) | (**90.9** / **92.5**) | (1.3 / 1.4) |

The forcing sources return the common-mode current of n1 and n2 (0.41 to
0.96 uA at these corners, 0.04 uA at tt) into the rppd divider's VCM1 and
VCM2 taps, so the bench measures the transconductors 130 to 260 mV away from
their common mode. The last row comes from a copy that references the
forcing sources to VCM1 and VCM2 through a unity-gain bench buffer.

**cf_opamp, bench opamp_dc.** Limits: gain >= 60 dB, phase margin >= 45 deg.

| figure | ss_cold | ff_hot_lowv | ss_fastpass | ff_slowpass |
|---|---|---|---|---|
| A0 (dB) | 73.9 | 70.0 | 73.9 | 70.8 |
| unity gain (kHz) | 85.5 | 98.1 | 92.9 | 92.3 |
| phase margin in unity gain (deg) | 68.4 | 50.4 | 54.8 | 64.7 |
| supply current (uA) | 2.83 | 4.09 | 2.83 | 4.09 |
| offset, no mismatch (uV) | -39 | -54 | -39 | -40 |

**cf_lpf, bench lpf_ac.** Target: DC gain 2.2, corner near 200 Hz within the
rhigh and MIM spread. The last row is that spread: 200 Hz scaled by the kit's
rhigh sheet resistance (1020/1360/1700 Ohm for bcs/typ/wcs) with its
temperature coefficient (-2300 ppm/K) and cap_cmim's +-10%.

| figure | ss_cold | ff_hot_lowv | ss_fastpass | ff_slowpass |
|---|---|---|---|---|
| DC gain | 2.202 | 2.204 | 2.203 | 2.202 |
| -3 dB corner (Hz) | 130.9 | 338.3 | 266.1 | 166.5 |
| attenuation at 40 kHz (dB) | 98.0 | 80.9 | 85.2 | 93.7 |
| output offset from VOREF (mV) | -0.23 | -0.35 | -0.28 | -0.24 |
| corner from the passives alone (Hz) | 131 | 339 | 266 | 167 |

**cf_chopin and cf_chopout, benches chop_sw and chopout_sw.** Limits: Ron
<= 2 kOhm (chop_sw), <= 20 kOhm over 0.43 to 0.88 V (chopout_sw).

| figure | ss_cold | ff_hot_lowv | ss_fastpass | ff_slowpass |
|---|---|---|---|---|
| chop_sw Ron (kOhm) | 1.958 | 1.380 | 1.958 | 0.964 |
| chop_sw charge into 2 pF (fC) | -0.35 | -0.65 | -0.42 | -0.77 |
| chopout_sw worst Ron (kOhm) | 13.47 | 1.44 | 13.47 | 0.95 |
| chopout_sw Ron at 0.43 / 0.88 V (kOhm) | 1.52 / 1.50 | 0.68 / 0.93 | 1.52 / 1.50 | 0.40 / 0.93 |

**cf_sacomp and cf_clkdrv, benches sacomp_tr and clkdrv_tr.** Limits: right
decisions, positive dead time.

| figure | ss_cold | ff_hot_lowv | ss_fastpass | ff_slowpass |
|---|---|---|---|---|
| sacomp_tr decisions right at CM 0.65 / 0.50 / 0.80 V | no value (1 / 1 / 1) | 1 / 1 / 1 | no value (1 / 1 / 1) | 1 / 1 / 1 |
| sacomp_tr worst decision time (ns) | (1.17) | 0.68 | (1.17) | 0.57 |
| sacomp_tr charge a decision (pC) | (0.081) | 0.443 | (0.081) | 0.516 |
| clkdrv_tr dead time I rise / fall (ns) | 0.30 / 0.29 | 0.19 / 0.18 | 0.30 / 0.29 | 0.15 / 0.15 |
| clkdrv_tr dead time Q rise / fall (ns) | 0.44 / 0.44 | 0.27 / 0.27 | 0.44 / 0.44 | 0.22 / 0.22 |
| clkdrv_tr CALB and PQ hold during calibration | 1, 1 | 1, 1 | 1, 1 | 1, 1 |

**Loops and noise, benches stab and noise** (command benches through
benches/powerup.tcl). Limits: phase margins >= 45 deg; noise <= 60 nV/rtHz.

| figure | ss_cold | ff_hot_lowv | ss_fastpass | ff_slowpass |
|---|---|---|---|---|
| worst CMFB phase margin, codes 0 and 63 (deg) | 88.5 | 58.2 | 70.6 | 77.1 |
| CMFB1 crossover at code 0 / 63 (kHz) | 415 / 39 | 653 / 725 | 609 / 657 | 480 / 515 |
| LPF loop phase margin (deg) | 78.9 | 68.8 | 70.1 | 77.7 |
| code found by the search | 49 | 21 | 4 | 63 (rail) |
| input noise estimate (nV/rtHz) | **248.0** | **232.3** | **187.0** | **299.6** |
| gain to the followers at 20 kHz | 39.3 | 48.1 | 48.3 | 18.4 |

The noise figure is an estimate from .noise of the unchopped amplifier at
20 kHz times pi/(2 sqrt 2), at the code that the calibration's criterion
finds (`powerup.tcl ... -search`).

**cf_selamp headroom, bench selamp_op** (not a bench of
`sweeps/crossings.toml`; run at the crossings from a scratch configuration
with the same corners and without rshunt, and at tt, ss_cold and ff_hot
from `signoff/chopfront.toml` with `--schematic`). The deck
finds the code where f0 is nearest 20 kHz, then applies +-5 mV chopped at
20 kHz. Target: smallest VDS - VDSsat >= 50 mV.

| figure | tt | ss_cold | ff_hot | ff_hot_lowv | ss_fastpass | ff_slowpass |
|---|---|---|---|---|---|---|
| code | 31 | 49 | 21 | 21 | 4 | 63 (rail) |
| smallest VDS - VDSsat (mV) | **22.5** | **-467.5** | **-55.5** | **-107.2** | **-34.6** | **-55.5** |
| device | XNC2P | XNC2P | XNB1N | XPC1N | XNC2P | XNB1N |
| n1 / n2 CM (V; VCM1 0.498, VCM2 0.448) | 0.495 / 0.459 | 0.301 / 0.288 | 0.626 / 0.554 | 0.623 / 0.554 | 0.492 / 0.474 | 0.532 / 0.436 |
| n2 peak differential (V) | 0.308 | 0.178 | 0.338 | 0.265 | 0.335 | 0.120 |

## Failures

1. **The tuning range misses 20 kHz at ff_slowpass** (selamp_ac). f0 at
   code 63 is 17.97 kHz, so calibration will rail at 63 and lock about 10%
   low, against the 2% row (selamp_op confirms the search rails). At code
   32, g is 19% below tt (5.27 against 6.47 uS, rppd wcs and 85 C) and C is
   10% above it (27.0 against 24.6 pF, cap_cmim wcs). The DAC span (IOUT
   74 to 137 units, f0 x1.66) has to grow, or its centre must move up,
   until the range covers the spread of rppd against cap_cmim at every
   temperature with 3 LSB to spare.
2. **The resonator fails above code 56 at ss_cold** (selamp_ac copy: Q 2.41
   at code 63; stab: CMFB1 crossover 38 kHz at code 63 against 415 kHz at
   code 0), and at the lock code 49 the full-scale run puts XNC2P 467 mV
   into triode with n2 compressed to 0.178 V peak (0.26 V expected from the
   small-signal gain). See 3 and 4 for the two causes. The chain's gain and
   function rows at ss_cold are therefore at risk with the present cell;
   the chain bench was not run here.
3. **CMFB1 and CMFB2 hold the common mode only at tt.** The n1 and n2
   common modes sit 160 to 200 mV low at ss_cold and 105 to 130 mV high at
   ff_hot and ff_hot_lowv (selamp_op). The gain cells sink 2.0 ITUNE (n1)
   and 2.2 ITUNE (n2) from the tops, of which XPT* supply only 0.8 ITUNE,
   and the lock code moves ITUNE against the PTAT IB domain (-26% at code
   4, +30% at code 63, against code 31 at tt). The CMFB must supply the
   difference, 0.4 to 1 uA at code 32 (the current gm_dc forces into VCM1)
   and more at the lock codes, but the 5.1 MOhm rhigh degeneration (XRCA to
   XRCD, 1.7 MOhm before) leaves it about 3 to 6 uA/V at each top, hence
   100 to 200 mV of CM error. The stab bench shows 58 deg or more of
   CMFB margin at every crossing, so part of the degeneration can go back
   (or the CM capacitors grow) to raise the loop's DC gain; tracking tops
   closer to the gain cells' 2.0/2.2 ITUNE would shrink the error too, kept
   below the latch limit noted in doc/failures.md (item 1).
4. **The V-to-I converters lose their tails at ss** (gm_dc copy with the CM
   held). g2 holds within 2.5% to +-0.24 V and g3 within 4% to +-0.22 V,
   and both collapse past +-0.26 V (0.84 and 0.65 uS at 0.35 V): at 0.32 V
   XP2TA is 40 mV into triode, with s2a at 1.01 V under a 1.14 V supply.
   The quiet tail units (W/L 2/16, VSDsat about 0.2 V) need about 50 mV
   more headroom at the top of each side. Lower VCM1 and VCM2 (with a lower
   VNC so the NMOS cascodes keep theirs) or tail units with a lower VSDsat,
   checked against the noise budget, would give it.
5. **Headroom misses 50 mV at every corner** (selamp_op): 22.5 mV at tt
   (XNC2P), and below zero elsewhere. At ff_hot the n1 sinks XNB1P/N are
   54 mV into triode already at the operating point: the boosters hold f1
   at their own VGS, 0.09 V at ff and 85 C against 0.17 V at tt. At
   ff_hot_lowv the high common mode leaves XPC1P/N 5 mV at the operating
   point and 107 mV into triode at full scale. Items 3 and 4 come first,
   then a booster reference that does not follow VT down.
6. **Q falls to 7.40 at code 0 at ff_hot_lowv** (selamp_ac), 9.1 near the
   lock code. The n1 and n2 common modes sit 105 to 125 mV high there and
   squeeze the PMOS cascodes (item 5), most likely lowering the node
   resistance against g4, which is smallest at low codes. It follows from
   item 3.
7. **selamp_ac gives no value at ss_cold and ss_fastpass**: no operating
   point at codes 32 and 63 (gmin stepping, source stepping and ngspice's
   default 10 us transient operating point all fail). The bench needs its
   operating points from a longer transient (optran with a 1 ms run, as
   the copy and selamp_op now do, or benches/powerup.tcl).
8. **gm_dc measures at the wrong common mode at every crossing**: its
   forcing sources load VCM1 and VCM2 (see its table). The bench should
   reference them to a copy of VCM1 and VCM2 that carries no current. The
   ff figures it prints (16 to 22%) are this fault; held at the right CM
   the ff corners pass.
9. **The noise row misses at every crossing** (187.0 to 299.6 nV/rtHz, an
   estimate), as it does at the locked corners. At ff_slowpass the code
   rails at 63 (item 1), so that figure is read off resonance.
10. **sacomp_tr stops at ss_cold and ss_fastpass with `rshunt=1e12`** in
    `[spice] options` ("timestep too small" at t = 20.75 us, node
    xckb.net1, the bench's clock buffer). The same bench at the same
    corners without rshunt decides right at all three common modes (the
    figures in parentheses, from a first pass of `sweeps/crossings.toml`
    without that option). The locked ss_cold of `signoff/chopfront.toml`
    fails the same way (`make blocks` runs tt only). This is a convergence
    failure, not the comparator's. A smaller maximum step in the bench, or
    rshunt only where extracted cells are simulated, are the first things
    to try; neither was tried here.

The op-amp, the low-pass filter, both modulators, the comparator (at ss
without rshunt, item 10), the clock driver and every feedback loop meet
their limits at all four crossings.
chop_sw's Ron at ss (1.958 kOhm) leaves 2% to the 2 kOhm limit, and the
low-pass corner moves from 131 to 338 Hz, which is the rhigh and MIM spread
itself.

## What was not run

The whole chain (chain, fullscale) was not run at the crossings, so the
lock and gain rows there are inferred from the block figures above. No
mismatch samples were run. No cell and no bench of the tables above was
changed for these runs; the scratch copies named above live outside the
project, and benches/selamp_op.sp is the regenerated deck with its trim
search.
