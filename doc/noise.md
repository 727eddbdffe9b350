# Noise of the selective amplifier: budgets for the second generation

The noise row asks for 60 nV/rtHz at 10 Hz, estimated from `.noise` of the
unchopped amplifier at 20 kHz times pi/(2 sqrt 2) = 1.11. The bias is PTAT,
so shot and thermal noise grow as sqrt(T) and ff_hot binds: the raw figure
at tt must be 49.5 nV/rtHz or less. The first cut reads 206 raw for
cf_selamp alone (selamp_noise, tt) and 229 for the chain estimate. The
second generation of cf_selamp is sized on this page before anything is
built. The budgets take the lock split's 0.5% allowance: g2 and g3 may
change by 0.5% between small signal and the calibration's test swing at
every corner and crossing, and the largest swing over nUT is at
ss_fastpass (0.26 V peak differential against 28.1 mV, 1.28 times tt's).

Every figure below is raw (before the factor 1.11), referred to the input,
at tt, and hand analysis unless the table says it was measured. The device
figures come from small scratch runs (one device, ngspice batch, kit corner
libraries), listed in the first table. No candidate cell has been built or
simulated, so no budget on this page is verified.

## Device figures

Each noise run biases one device from a diode of the same size, grounds its
gate for AC and reads the drain current noise at 20 kHz and at 1 MHz. F is
the noise against 2qI. The 1 MHz figure is the white part, and the
difference is flicker at 20 kHz.

| device | bias | figure | run |
|---|---|---|---|
| PMOS, weak inversion (w=160u l=4u ng=16) | 0.8 uA, VSD 0.3 V | nUT 33.9 / 28.8 / 40.4 mV, VDSsat 104 / 88 / 123 mV, VSG 0.290 / 0.373 / 0.188 V (tt 27 C / ss -20 C / ff 85 C) | S1 |
| same | same | F 1.82 white, 1.90 at 20 kHz | S1, tt |
| NMOS, weak inversion (w=40u l=4u ng=4) | 1.1 uA, VDS 0.3 V | nUT 35.1 / 29.7 / 42.6 mV, VDSsat 110 / 94 / 131 mV, VGS 0.144 / 0.217 / 0.065 V | S2 |
| same | same | F 0.92 white, 1.09 at 20 kHz (160 um2), 0.96 at 640 um2, 1.56 at 40 um2 | S2, tt |
| PMOS, weak inversion (w=40u l=2u ng=4) | 1 uA | F 1.69 white, 2.42 at 20 kHz (80 um2) | S2, tt |
| quiet PMOS unit (w=2u l=16u) | 0.25 uA | F 0.72, VDSsat 0.21 V | S2, tt |
| NMOS sink unit (w=4u l=8u) | 0.26 uA | F 0.91, VDSsat 0.12 V | S2, tt |
| NMOS, strong inversion (w=1u l=20u) | 0.5 uA | F 0.38 (0.37 ss -20 C), VDSsat 0.23 V (0.20 ss -20 C) | S2 |
| PMOS, strong inversion (w=1u l=20u) | 0.5 uA | F 0.42, VDSsat 0.38 V, VSG 0.81 V | S2, tt |
| slope factor n at fixed current, -20 / 27 / 85 C | as S1, S2 | PMOS 1.3178 / 1.3100 / 1.3101, NMOS 1.3607 / 1.3564 / 1.3704 (tt); within 0.5% at ss and ff | S3 |
| PMOS bulk-to-gate transconductance gmb/gm | as S1 | 0.181 / 0.192 / 0.208 at -20 / 27 / 85 C (tt) | S3 |
| 640 um2 PMOS at VSG 0.32 V | tt 27 C | Cgg 2.4 pF, gate current 52 pA (0.5 nA at ff 85 C) | S4 |

The runs are S1 (the PMOS input device at 160 to 2560 um2 and at three
corners), S2 (the other single devices), S3 (slope factor and gmb over
temperature at three corners) and S4 (gate current and capacitance of one
640 um2 PMOS). Each is one operating point and two `.noise` points.

The first page used F = 1.3 for weak-inversion NMOS. That figure held a
small device's flicker: the white part is 0.92, so an NMOS output device
of 500 um2 or more is about half as noisy as a PMOS one (1.8 white, a model
property that no size removes). The budgets below put every output device
they can on the NMOS side. The cap_cmim corners are exactly +-10%
(`cap_bcs`, `cap_wcs`) and its model has TC1 = 3.6 ppm/K.

## How the budgets are counted

A device that carries a DC current I_k onto n1 or n2 adds 2q F_k I_k on
each side. With g2 = g3 a source on n2 weighs as much as one on n1, so

    e^2 = 4 q (n UT)^2 (sum of F_k r_k) / I_in,   r_k = I_k / I_in

with r = 1 for the input pair itself and n UT = 33.9 mV. Pair tails, CMFB
sensing and cascodes add common-mode noise only. The chain gain fixes
g3 = g_in/5, so the peak current that g2 and g3 must each deliver at tt
full scale (0.32 V at n2) is 0.944 I_in, whatever C is. A class-A
transconductor needs 0.944 I_in / m of DC current, m being its modulation
index at full scale. The budget is thus set by m and by the devices that
carry the current, and only the total current lowers it, as 1/sqrt(I).

Three terms do not scale with the current and are carried in every
budget as 10.7 nV together:

| term | raw | basis |
|---|---|---|
| input pair flicker at 20 kHz, 1280 um2 a device | 4.5 | 1/area law fitted to S1 (table below) |
| leads and input switches, 1 kOhm + 2 x 1.6 kOhm | 8.3 | hand, 4kTR; Ron from chop_sw at the crossings |
| bias resistors of the capacitive dividers | 5.0 | hand, a requirement on R and Cs (below) |

## Linearity at 0.5%: what m a cell allows

The cells are multi-tanh weak-inversion pairs behind a divider of ratio
K. g follows the tail current, so the DAC tunes it and it tracks the PTAT
bias. The shapes were sized numerically from their describing functions
(hand analysis): g may change by at most 0.5% for any amplitude up to
ss_fastpass's test swing and by at most 1.5% at ss_fastpass's full scale
(0.339 V). m is then read at tt full scale.

| cell | divider K | m at tt full scale | DC current a side over peak | g at ss_fastpass full scale |
|---|---|---|---|---|
| single pair | 33 | 0.144 | 6.9 | -0.8% |
| doublet, maximally flat (offsets +-1.32 nUT) | 8.2 | 0.386 | 2.6 | -1.3% |
| doublet, 0.5% ripple (offsets +-1.42 nUT) | 6.0 | 0.498 | 2.0 | -1.5% |
| triplet, 0.5% ripple (offsets 0, +-2.35 nUT, tails 3:2:3) | 3.8 | 0.612 | 1.6 | -1.5% |

The divider is a cap_cmim pair (Cs from the node, (K-1) Cs to ground), so
its ratio does not follow the cap corner or temperature, and its input
capacitance counts as part of the resonator's C. The divided gate needs a
DC bias. Its resistor's noise refers to the input as (g_half/g_in)
sqrt(4kT/R)/(2 pi f Cs), summed over eight gates. With Cs = 2 pF and 50
MOhm that is 22 nV, so the 5 nV line needs Cs = 4 pF and R of about 250
MOhm, which only a MOS pseudo-resistor gives. Two other dividers were
weighed and dropped. A bulk-driven PMOS pair divides by gm/gmb = 5.2
without capacitors, but gmb/gm moves from 0.181 to 0.208 over -20 to 85 C
(S3), which would move f0 by 8% with the code held. Diode degeneration
divides by about 2 and costs a VGS that the stack does not have.

## Candidate families

Family A puts every transconductor's output straight onto n1 and n2
through its own cascode, with NMOS cells (the quiet side) for g2 and g3.
There is no folded summing node for the transconductors. The input pair
cannot go straight onto n1, though: its source sits at VCMI + VSG, which
is 0.49 V at ff_hot and 0.67 V at ss_cold, and an unfolded PMOS stack onto
n1 fits neither. So the pair still folds into its own sinks (1.2 I_in a
side, F 0.91), and a PMOS source on each node must return the NMOS cells'
DC (F 0.72). These standing sources are what the family keeps.

Family B is the current-reusing stage. Each of g2, g3 and g4 is a
complementary pair of cells, a PMOS half and an NMOS half driven by the
same node through their own dividers, with equal tail currents from the
same ITUNE mirror. The halves return each other's DC, their peak currents
add, so each half carries only half of what a single-polarity cell needs,
and each half has its own regulated cascode onto the node. The only
standing sources are the pair's folding sinks and the CMFB actuators (0.2
I_in on n1, 0.1 I_in on n2).

The cell's overhead is taken as 4.5 uA in both: bias branches and the
ITUNE diode 2.0, CMFB sensing 0.75, followers 0.7, cascode boosters 0.6,
divider bias replicas 0.4. The power row leaves about 28 uA for cf_selamp
at 40 uW (35.1 uW measured in the first cut, of which cf_selamp is 23.95
uA), and 26.4 uA at the 38 uW target.

| family | m | raw at 26 uA in the cell | cell current for 49.5 raw | C on n1 and n2 at 49.5 | headroom at ss_cold, n1 window | f0 drift, code held from 27 C |
|---|---|---|---|---|---|---|
| first cut: converter into a x7.7 gain cell (measured) | 0.38 (plan) | 206 at 23.95 uA (selamp_noise) | out of reach | 24.5 pF | -90.8 mV (selamp_op) | +4.65% at -20 C, -7.04% at 85 C |
| folded class A with standing sources (plan) | 0.15 to 0.39 | 65 to 86 at 21 uA | 38 to 90 uA | | strong-inversion sources do not fit | as B |
| A, triplet | 0.612 | 51.3 | 27.7 uA | 62 pF | 106 mV wide; 30 mV at ss_fastpass | -0.3% at -20 C, -1.0% at 85 C |
| A, doublet | 0.498 | 59.0 | 35.5 uA | 72 pF | as A, triplet | as A, triplet |
| B, triplet | 0.612 | 41.2 | 19.1 uA | 57 pF | 90 mV wide; 14 mV at ss_fastpass | -0.45% at -20 C, -0.5% at 85 C |
| B, doublet | 0.498 | 46.2 | 23.1 uA | 64 pF | as B, triplet | as B, triplet |
| B with single pairs (capacitive attenuation) | 0.144 | 113 | 122 uA | 166 pF | as B, triplet | as B, triplet |
| class AB, strong-inversion complementary pairs | above 1 | not budgeted | | | VGS + VSG about 1.3 V (0.47 V NMOS at ss -20 C, 0.81 V PMOS at tt, S2) does not fit 1.14 V | about -4% at 85 C (square-law g on a PTAT current) |

The tuning span (below) is the same for every weak-inversion family and
is not in the table. The class-AB family is the only one whose noise is
set by g (about 4kT g per output) rather than by its current, but it
cannot be stacked at 1.14 V and its f0 drift misses the 2% target, so it
was not carried further.

## Noise by source of family B, triplet cells

| source | F | current a side | raw at I_in = 2.41 uA (19.1 uA) | raw at I_in = 3.56 uA (26.0 uA) |
|---|---|---|---|---|
| input pair, white | 1.80 | I_in | 23.4 | 19.3 |
| input pair, flicker at 1280 um2 a device | | | 4.5 | 4.5 |
| folding sinks | 0.91 | 1.2 I_in | 18.3 | 15.0 |
| CMFB1 actuator | 0.72 | 0.2 I_in | 6.6 | 5.5 |
| g3, PMOS half | 1.85 | 0.77 I_in | 20.9 | 17.2 |
| g3, NMOS half | 0.96 | 0.77 I_in | 15.0 | 12.4 |
| g2, PMOS half | 1.85 | 0.77 I_in | 20.9 | 17.2 |
| g2, NMOS half | 0.96 | 0.77 I_in | 15.0 | 12.4 |
| g4, both halves | | 0.077 I_in | 8.1 | 6.7 |
| CMFB2 actuator | 0.72 | 0.1 I_in | 4.7 | 3.9 |
| leads, switches, divider bias | | | 9.7 | 9.7 |
| total | | | 49.5 | 41.2 |

The folding sinks are the largest term after the PMOS halves. In strong
inversion (F 0.38) they would give 11.8 in place of 18.3, but their 0.23 V
of VDSsat leaves the folding node almost no room at ff_hot, where the
pair's source sits at 0.49 V. We kept the moderate-inversion unit.

## Headroom at ss_cold, 1.14 V

Signal devices (pairs and cascodes) are held to VDS >= VDSsat + 50 mV and
tails to VDSsat + 20 mV, with VDSsat from S1 and S2 at ss -20 C. At full
scale each side of n1 and n2 swings 0.132 V at ss_cold (selamp_op) and
0.170 V at ss_fastpass.

| stack (family B) | needs | limit on the node's common mode |
|---|---|---|
| NMOS half: tail, device, cascode | 0.114 + 0.144 + 0.144 V under the node | at least 0.534 V (0.572 V at ss_fastpass) |
| PMOS half: tail, device, cascode | 0.108 + 0.138 + 0.138 V above the node | at most 0.624 V (0.586 V at ss_fastpass) |
| CMFB1 actuator (quiet PMOS unit) and PMOS cascode | 0.23 + 0.138 V above n1 | at most 0.640 V (0.602 V at ss_fastpass) |
| folding NMOS cascode over the sinks (folding node at 0.25 V) | 0.144 V | at least 0.526 V (0.564 V at ss_fastpass) |
| input pair (source 0.673 V at VCMI 0.3 V) | folding node at most 0.535 V | met with 0.285 V to spare |

n1 and n2 fit between 0.534 and 0.624 V at ss_cold, so the CMFB must hold
them to within +-45 mV of 0.58 V there, and to within +-7 mV at
ss_fastpass's full scale. Family A, whose PMOS sources need no tail, has
0.534 to 0.640 V at ss_cold and 30 mV at ss_fastpass. Both are far from
the first cut's -90.8 mV.

Note that the PMOS followers do not fit above such an n2. Their output
sits at n2 plus a VSG of about 0.37 V at ss_cold (hand, from 0.28 V at
tt), which puts OUTP at 1.03 V at the peak, against 1.0 V that the
followers' own current source allows. The followers and the
demodulator's input range must be redesigned with this cell.

## Tuning span and mismatch

With a weak-inversion g on the PTAT current, f0 follows I_TUNE/(n UT K C).
Across corners only C (+-10%), n (within 1%, S3) and the ITUNE mirrors'
corner errors (taken as +-2%) remain, so the corners need a span of 1.22 x
1.05. The search bench reads a mismatch sigma of 2.2%, 2.6% and 1.4% of f0
at tt, ss_cold and ff_hot over 8 samples. In the first cut f0 follows
I^0.84 and the gain cells add about 1%, so for these families we take
2.4%, 2.9% and 1.4%. With C at its two corners and three sigma at
ss_cold and ss_fastpass, the current must span 1.1 x 1.087 over 0.9 x
0.913, which is 1.46. With the factor 1.05 and 3 LSB at each end the
code range must span about 1.60.

The DAC gives IOUT = Iu (K0 + code), so its LSB is widest at code 0. An
LSB of 0.8% or less there needs K0 >= 125, which spans 188/125 = 1.50. The
span is short by about 6% for every weak-inversion family. A DAC whose step
is a fixed fraction of its current (1.008^63 = 1.65) covers it with the
same six bits, and so does a mismatch sigma of 1.8% at ss_cold. Either must
be chosen before the cell is built.

## What the CMFB must move

In family B the PMOS and NMOS halves of each transconductor take their
tails from the same ITUNE mirror, so their DC balances at every code. The
CMFB moves only the standing part and the errors: on n1 it holds 0.2 I_in
a side (0.48 uA at I_in = 2.41 uA) with a range of +-0.08 I_in (three sigma
of the halves' and the sinks' mirrors, plus +-3% between the PMOS and NMOS
mirrors over corners), and on n2 0.1 +- 0.06 I_in. Both are independent of
the code to first order. In family A the PMOS sources must follow the
code, so they come from ITUNE too, and the CMFB trims +-0.1 I_in around
1.74 I_in. In the first cut the CMFB sources carry 2.5 and 2.75 uA a side
and the gain cells draw 2 ITUNE from each summing node over the whole code
range.

## Input pair flicker against gate area

The flicker of a weak-inversion device, referred to its gate, does not
depend on its current (S1 gives 12.6 nV at 0.5 uA and 12.9 nV at 0.8 uA
for 160 um2). For the quad it is 12.7 nV sqrt(160 um2 / A), A being one
device's area.

| area a device | flicker at 20 kHz, quad | from | Cgg a side (3.8 fF/um2, S4) |
|---|---|---|---|
| 160 um2 (first cut) | 12.9 | S1 | 1.2 pF |
| 320 um2 | 8.9 | S1 | 2.4 pF |
| 640 um2 | 6.1 | S1 | 4.8 pF |
| 1280 um2 | 4.5 | 1/area law (below the run's resolution) | 9.6 pF |

At 1280 um2 a device, Ron Cin is about 20 ns against a 25 us half period.
The gate current (about 2 nA a side at ff_hot, scaled from S4) flows
through both leads, and the 400 Ohm difference between them turns it into
under 1 uV of offset, so the offset budget keeps its lines.

## Current that other blocks can give up

| block | today | could give up | limit |
|---|---|---|---|
| followers | 2 x 0.5 uA | 0.3 uA | follower gain >= 0.95 (0.973 at tt today) |
| bias branches in cf_selamp | 2.7 uA | 0.7 uA | separate cascode and booster biases merged |
| CMFB sensing | 1.5 uA | 0.75 uA | the loop's gain at a smaller controlled part |
| LPF op-amp | 3.4 uA | about 1 uA | unity gain 85 to 98 kHz today against a 200 Hz LPF; not simulated |

The overhead of 4.5 uA above already takes the first three.

## Decision

Family B with triplet cells has the best budget. By hand it reaches 49.5
nV/rtHz raw at tt with about 19 uA in cf_selamp, and 41 raw at 26 uA,
which is inside 40 uW with the present op-amp (cf_selamp may draw 28 uA).
At 26 uA ff_hot would read about 41 x 1.09 x 1.11 = 50 nV/rtHz as
estimated by the row. Its f0 drift with the code held is within about
0.5% over -20 to 85 C, against the 2% target (n measured at a fixed
current; the PTAT current changes the inversion level slightly). Family A, triplet, misses at
26 uA (51.3 raw) and would need 27.7 uA.

So the budgets allow the noise row to close within 40 uW, but no part of
that is verified: no cell was built and no cell-level noise, headroom or
tuning run exists. The figures rest on device runs and on hand analysis.
A reviewer should attack these first:

- headroom at ss_fastpass full scale, where the n1 and n2 windows are 14
  mV wide and the CMFB's error must stay inside them (F3 in a new
  form);
- the followers above an n2 near 0.58 V, which do not fit at ss_cold;
- the code range, which needs about 1.60 against 1.50 from a linear DAC;
- the CMFB, whose actuator is small (0.2 I_in and 0.1 I_in) and whose
  loop now balances two large tails in each node; its phase margin is
  already 29.5 degrees at ff_hot in the first cut;
- start-up, because the divided gates settle through about 250 MOhm and
  need a reset path at power-up, and because each node's common mode is
  the balance of a PMOS and an NMOS tail, which can latch (as the first
  cut's CM did near VDD);
- area, since C grows to 57 to 84 pF on each node and the eight dividers
  add about 120 pF of cap_cmim.

The attempts at the noise row in the first generation are in
`doc/attempts/noise.md`.

## After the review

The budget was reviewed before any cell was built (`doc/design_review.rst`,
S1 to S11), and family B does not stand as written. The stack's windows
were taken with VDSsat at ss -20 C, the smallest. At 85 C VDSsat is 123 mV
(PMOS) and 131 mV (NMOS) on any process, and the n1 and n2 window of a
six-device stack closes at ff_hot (-25 mV at 1.32 V) and at tt 1.14 V (-51
mV), which hits family A too. The tails of the offset pairs add
differential noise (46.9 raw at 26 uA, about 24 uA for 49.5), the ITUNE
path itself moves -1.8% and +5.9% with temperature at tt, so the drift
target is not met by n alone, and the code range needs a span of about
1.70 once the DAC's corner error (review V1) is counted. The next step is
the headroom column at every corner and crossing with the 85 C figures,
then the choice between families again, with the CMFB, the followers, the
pseudo-resistors' spread and start-up budgeted before the cell is drawn.
