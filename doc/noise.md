# Noise of the selective amplifier: hand budgets and the decision

The noise row asks for 60 nV/rtHz at 10 Hz, estimated from `.noise` of the
unchopped amplifier at 20 kHz times pi/(2 sqrt 2) = 1.11. Because the bias
is PTAT, shot and thermal noise grow as sqrt(T) and the row binds at ff_hot,
so the raw figure at tt must be 49.5 nV/rtHz or less. The first cut reads
206 raw for cf_selamp alone (selamp_noise, tt) and 229 for the chain estimate
(noise bench, tt). This page budgets each transconductor family by hand
before anything is built. Every budget uses the same referral rules and this
kit's measured noise factors, and every figure is raw (before the factor
1.11) and referred to the input.

## Rules and numbers used

| quantity | value | where it comes from |
|---|---|---|
| input pair, per side | 1 uA, g_in = 30 uS (n UT = 33.3 mV) | selamp_ac, tt |
| g2 = g3 at lock | 6.24 uS a device, C = 24.5 pF floating | selamp_ac, tt |
| peak current into C at +-0.32 V, 20 kHz | 0.97 uA | 2 pi f0 C V_pk |
| test swing at n2 | 0.19 to 0.24 V peak | architecture, lock budget |
| noise factor F against 2qI | NMOS sink unit 1.07, long PMOS unit 0.72, weak-inversion NMOS 1.3, weak-inversion PMOS 1.8 | selamp_noise, tt |
| current into n1 or n2, referred | i/g_in (n2: times sqrt(g3/g2) = 1) | the resonator's equations |
| a source of I on both sides, referred | sqrt(2 F 2qI)/g_in | same |
| power left for cf_selamp at 40 uW | about 27 uA | 36.3 uW measured at tt (chain), of which cf_selamp draws 24 uA |

With these, the input pair alone gives 35.8 nV/rtHz at 1 uA a side (38
measured), and 28.3 at 1.6 uA a side, which leaves sqrt(49.5^2 - 28.3^2) =
40.6 nV/rtHz for everything else at the larger pair current.

## Current sources on n1 and n2

The folded summing nodes carry the pair's current plus a standing current in
each NMOS sink, and the tops supply the transconductors' DC. At 1.6 uA a side
an n1 sink carries about 2.85 uA: sqrt(2 x 1.07 x 2q x 2.85 uA)/48 uS = 29
nV/rtHz, and the same again on n2, before any top source. Strongly inverted
sources (F about 0.23 at V_ov = 0.3 V) would cut that to about 13 each, but
at 1.14 V a sink of 0.35 V plus a cascode leaves n1 too little room under
the PMOS cascodes, and the tops would need the same. The sources alone come
to about 23 to 47 nV/rtHz; the target line was 20.

## Families

| family | current for g2 + g3 + g4 | g2 + g3 noise | other constraint | closes? |
|---|---|---|---|---|
| first cut: V-to-I converter (1.26 MOhm, 0.5 uA a side) into a x7.7 weak-inversion gain cell, tuned by the gain cell's tail | 12.6 uA | 174 (measured, selamp_noise) | linear 4.1 / 6.5 % over +-0.35 V, within 0.4 % over +-0.175 V | no: the gain cell multiplies the converter's noise |
| converter with a gain near 1, tuned by a steered fraction x | 11.9 uA (I0 = 2.7 uA a side for V_half = 0.4 V at g = 6.24 uS) | 52 with a tail on each side (34 tails, 14.5 resistor), 21 with one tail at the split resistor's midpoint, then about x 1.4 for the splitter's partition noise 2qI x(1 - x) at x = 0.55 | V_half = 0.4 V (D2): a PMOS converter's gate must sit below 1.14 - 0.2 - 0.4 - 0.45 = 0.09 V, an NMOS one above 1.05 V | no: no common mode for n1 and n2 fits at 1.14 V |
| capacitively attenuated weak-inversion pair | 38 uA (attenuation 46 for 0.15 % at 0.24 V, so gm = 287 uS, 9.6 uA a side) | 220 (110 each) | the gates need a DC path | no: power and noise both |
| resistor-defined converter, tuning by a steered fraction (the worked example of D1 to D5) | 11.9 uA | as the second row | D3 (stack at 1.14 V), D4 (sinks at the sum), D5 (x 1.8 span needs x down to 0.55) | no |
| class AB, weak inversion, translinear | under 2 uA quiescent | about 12 each at 0.2 uA quiescent | a translinear output is exponential in the input; 0.15 % from small signal to 0.24 V needs a linear V-to-I ahead of it, which brings back the converter's drop and noise | no |

A transconductor with thermal noise near 4kT g (the second and fourth rows
with one tail) would fit the 30 nV/rtHz line for g2 and g3, but only with
about 0.4 V across each half of its resistor, which no stack at 1.14 V and
-20 C can spare while n1 and n2 keep their folded cascodes. Moving gain to
the LPF does not help: the converter's noise against the pair's depends on
Q, the full-scale input and the modulation index only, not on C or on the
gain split.

## Decision

No family closes 49.5 nV/rtHz raw inside 40 uW at 1.14 V with a tuning span
of x 1.8 and 0.15 % linearity between small signal and the test swing, so
none was built. The first cut's transconductors stay, as the quietest
design that holds every other row, and the noise row stays open with its
measured figures (noise bench: 229 nV/rtHz at tt, 248 at ss_cold; see the
README's table) and this analysis. The recorded attempts are in
`doc/attempts/noise.md`.
