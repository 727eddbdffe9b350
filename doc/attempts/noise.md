# Attempts on the noise row (noise.en_nv <= 60 nV/rtHz)

Figure: `noise.en_nv`, the estimate from .noise of the unchopped chain at
20 kHz (modulators held, thermocouple to OUTP - OUTN) times pi/(2 sqrt 2);
bench `benches/noise.sp`; breakdown from `benches/selamp_noise.sp` (cf_selamp
alone, input-referred, before the factor). All at tt, on the schematic.

| # | change | en_nv (chain) | cf_selamp current | other figures |
|---|---|---|---|---|
| 0 | first cut: g2, g3, g4 each a linear V-to-I converter (PMOS pair, 0.5 uA a side, 1.26 MOhm rppd between the sources, two tail sources) into a weak-inversion translinear gain cell (x7.7) tuned by ITUNE | 269.2 (raw 242.3) | 28.9 uA | f0 20.57 kHz at code 32, Q 9.65, g linear 2.0-2.7% over +-0.35 V |
| 1a | long-L (16 um) quiet current-source units for the input tail, V-to-I tails and followers; CMFB top sources at l=16; cascode standing current 1.75 -> 1.25 uA; gain-cell devices at l=4 | not run (Q failed) | - | Q 11.3/12.2/13.3: the gain-cell diodes' gate capacitance added phase |
| 1b | 1a with the gain-cell devices back at l=2 | cell alone 193.9 raw | - | Q 9.70-9.79; common mode of n1/n2 oscillated at ~1 MHz (CMFB top sources' gate capacitance) |
| 1c | 1b with the CMFB top sources back at l=2 | 216.3 (estimate) | 26.5 uA | stable; margin 11 mV |
| 2 | CMFB tops at l=4, CMFB currents halved, fewer bias branches, followers 0.5 uA | 203.0 raw | 24.15 uA | g3 linear 6.3% over +-0.35 V |
| 3 | current-source unit w=6 l=16 | - | - | linearity worse (5.4%/6.8%), reverted |
| 4 | 2 with the cascode boosters at 0.0625 uA (the design now in cells/) | 225.8 (raw 203.3) | 23.95 uA | Q 9.73/9.76/9.81; g3 linear 6.5% |
| 4' | 4 plus 1 pF common-mode capacitors on n1/n2 (CMFB compensation) | see README | - | f0 20.18 kHz at code 32 |

Breakdown of attempt 4 (selamp_noise, raw, input-referred, nV/rtHz): g2 and
g3 about 123 each (gain-cell diodes 90, V-to-I tails 60, gain-cell outputs 42,
rppd 29), n1/n2 top sources 63/65, input pair 38, n1/n2 sinks 38/28, g4 13.

## Analysis: why 60 is out of reach in this architecture at this power
- A noise current i at n1 refers to the input as i/g_in, one at n2 as
  (i/g_in)*sqrt(g3/g2): g2's noise weighs as much as g3's.
- The peak current into 24 pF at 20 kHz and +-0.32 V is about 1 uA, so each
  class-A transconductor's output devices carry about 1.3 uA a side; with the
  kit's PSP models a weak-inversion NMOS gives 1.3x and a PMOS 1.8x of 2qI,
  so the output devices alone give at least ~35 nV/rtHz each, referred; the
  gain cell's diodes and the V-to-I tails add in proportion to the current
  gain (x7.7 here).
- The input pair alone at 1 uA a side gives 38 (42 after x1.11), not the
  budget's 27, for the same reason (excess white noise in these models).
- A transconductor whose g is set by a resistor with one tail (its noise
  then common mode) would be near 4kT/g, but is not tuned by a current; the
  split resistor such a design needs drops 0.2-0.35 V, which a PMOS
  V-to-I converter can't spare at 1.14 V.
- Moving gain to the LPF (26 dB core) doesn't help: doubling C leaves the
  transconductor noise unchanged (same peak current), halving g_in doubles
  the pair's noise power.
What would reach it: a different transconductor and tuning scheme (for
example resistor-defined g with capacitor-array tuning), or more current in
the input pair and transconductors than the 40 uW allow. Not built here.
