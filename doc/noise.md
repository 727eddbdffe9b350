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

The first version of this page chose family B (current-reusing
complementary cells) and was reviewed before any cell was built
(`doc/design_review.rst`, S1 to S11). Its six-device stack does not fit at
85 C. This version redoes the headroom at every corner and crossing first
and chooses again. The design it arrives at is family A in a four-device
stack: NMOS triplet cells under one regulated cascode a side, an
uncascoded long PMOS source on top, the input pair's DC returned through
g3's cells, a common-mode loop with a capacitive fast path and an
integrating DC path, and replica-held pseudo-resistors on the divided
gates.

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
| NMOS, weak inversion (w=40u l=4u ng=4) | 1.2 uA, VDS 0.3 V | VDSsat 110 / 94 / 131 mV, VA = I/gds 1.5 / 1.3 / 1.7 V (tt 27 C / ss -20 C / ff 85 C) | T1 |
| NMOS, weak inversion (w=40u l=16u ng=4) | 1.0 uA, VDS 0.3 V | VDSsat 118 / 101 / 139 mV, VA 2.5 / 2.3 / 2.8 V | T1 |
| NMOS sink unit (w=4u l=8u) | 0.26 uA, VDS 0.3 V | VDSsat 120 / 103 / 142 mV | T1 |
| NMOS, strong inversion (w=1u l=20u) | 0.5 uA | VDSsat 231 / 202 / 269 mV | T1 |
| PMOS, weak inversion (w=40u l=4u ng=4) | 1.0 uA, VSD 0.3 V | VDSsat 112 / 97 / 132 mV, VA 20 / 16 / 24 V | T1 |
| PMOS, weak inversion (w=40u l=16u ng=4) | 1.0 uA, VSD 0.3 V | VDSsat 137 / 120 / 156 mV, VA 35 / 31 / 38 V | T1 |
| PMOS source unit a (w=2u l=16u) | 0.24 uA, VSD 0.3 V | gm/ID 8.8, F 0.73 (0.67 / 0.80), VDSsat 205 / 186 / 224 mV, VA 21 / 24 / 16 V | T2 |
| PMOS source unit b (w=4u l=16u) | 0.24 uA | gm/ID 11.8, F 0.91 (0.84 / 1.00), VDSsat 165 / 148 / 183 mV, VA 31 / 30 / 31 V | T2 |
| PMOS source unit c (w=8u l=16u) | 0.23 uA | gm/ID 15.4, F 1.12 (1.05 / 1.22), VDSsat 139 / 124 / 156 mV | T2 |
| PMOS source unit d (w=16u l=16u) | 0.23 uA | gm/ID 19.3, F 1.34 (1.27 / 1.44), VDSsat 123 / 107 / 140 mV | T2 |
| PMOS pseudo-resistor (w=0.3u l=30u) held by a diode (w=1u l=10u) at 2 nA PTAT | VDS 1 mV | R 111 / 133 / 90 MOhm | T3 |
| NMOS, weak inversion (w=40u l=4u ng=4), gate current | 1.3 uA, VGS 0.18 V (0.10 V at ff), VDS 0.3 V | 2.7 pA at tt 27 C, 7.6 pA at ff 85 C | T4 |

The runs are S1 (the PMOS input device at 160 to 2560 um2 and at three
corners), S2 (the other single devices), S3 (slope factor and gmb over
temperature at three corners) and S4 (gate current and capacitance of one
640 um2 PMOS). The revision added T1 (operating points of the stack's
devices at tt 27 C, ss -20 C and ff 85 C, each mirrored from a diode of
its own size), T2 (four PMOS source units at 0.25 uA from a diode, the
gate held through 100 MOhm and 1 uF, drain noise at 20 kHz and 200 kHz,
at the same three corners), T3 (the small-signal resistance of a
pseudo-resistor whose gate follows a replica diode) and T4 (the gate
current of a weak-inversion NMOS cell device). Each is one operating point
and at most two `.noise` points. In T2 the first F is at tt and the two in
parentheses at ss -20 C and ff 85 C. T1's VA is I/gds at the operating
point.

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

with r = 1 for the input pair itself and n UT = 33.9 mV, which is 27.1 nV
times sqrt(sum / I_in in uA). Pair tails, CMFB sensing and cascodes add
common-mode noise only, with one exception that the first version missed
(review S6). The outer pairs of a multi-tanh cell sit at an offset, so each sends
tanh(offset/2nUT) of its tail's noise differentially. For a triplet (outer
offsets +-2.35 nUT, tails 3:2:3) that adds 0.689 F_tail I_tail / I_in for
each outer tail. The chain gain fixes g3 = g_in/5, so the peak current
that g2 and g3 must each deliver at tt full scale (0.32 V at n2) is 0.944
I_in, whatever C is. A class-A transconductor needs 0.944 I_in / m of DC
current a side, m being its modulation index at full scale.

Three terms do not scale with the current and are carried in every
budget as 9.7 nV together:

| term | raw | basis |
|---|---|---|
| input pair flicker at 20 kHz, 1280 um2 a device | 4.5 | 1/area law fitted to S1 (table below) |
| leads and input switches, 1 kOhm + 2 x 1.6 kOhm | 8.3 | hand, 4kTR; Ron from chop_sw at the crossings |
| bias resistors of four divided gates, Cs 6 pF, 250 MOhm at tt | 2.4 | hand, formula below; 2.9 at ff_hot with T3's spread |

## Linearity at 0.5%: what m a cell allows

The cells are multi-tanh weak-inversion pairs behind a divider of ratio
K. g follows the tail current, so the DAC tunes it and it tracks the PTAT
bias. The shapes were sized numerically from their describing functions
(hand analysis). K is set so that g changes by at most 0.5% up to
ss_fastpass's test swing, and m is then read at tt full scale.

| cell | divider K | m at tt full scale | DC current a side over peak | g at ss_fastpass test swing / full scale |
|---|---|---|---|---|
| single pair | 33 | 0.144 | 6.9 | 0.5% / 0.8% |
| doublet, 0.5% ripple (offsets +-1.42 nUT) | 6.0 | 0.498 | 2.0 | 0.5% / 1.5% |
| triplet, 0.5% ripple (offsets 0, +-2.35 nUT, tails 3:2:3) | 3.8 | 0.612 | 1.6 | 0.43% / 1.62% |

The swings are taken from the gain at each corner, not from the present
cell's compressed output (review S11). With a weak-inversion g on a PTAT current
the gain goes as 1/C, so the full-scale swing a side of n1 and n2 is 0.154
V at tt, 0.140 V with cap_wcs and 0.171 V with cap_bcs. The triplet loses
1.62% of g at ss_fastpass's full scale (0.342 V differential). That is a
high-gain crossing (cap_bcs), so the compression only pulls the gain
window's high side in by about 0.14 dB. The 0.5% at the test swing is what
sets K, and it holds.

The divider is a cap_cmim pair (Cs from the node, a lower plate to
ground), and the cells' gate capacitance is part of the lower plate. The
divided gate needs a DC bias through a resistor, whose noise refers to the
input as (g_half/g_in) sqrt(4kT/R)/(2 pi f Cs) for each gate. Family A has
four divided gates (g4 shares g3's), so Cs = 6 pF and 250 MOhm give 2.4
nV. Only a MOS pseudo-resistor gives that R, and its spread is budgeted
with the CMFB below. A bulk-driven divider and diode degeneration were
dropped in the first version for f0 drift and headroom.

## Headroom at every corner and crossing

Signal devices (cell devices, cascodes and the sources on n1 and n2) are
held to VDS >= VDSsat + 50 mV at full scale and tails to VDSsat + 20 mV.
VDSsat is taken at each corner's own temperature from T1 and T2. In weak
inversion it is about 4 UT, so it is 94 / 110 / 131 mV (NMOS) and 88 /
104 / 123 mV (PMOS) at -20 / 27 / 85 C on every process. The table gives
the window for the common mode of n1 and n2 (upper limit minus lower
limit) for four stacks.

| stack (under the node / over it) | devices |
|---|---|
| B6: NMOS half tail, device, cascode / PMOS half cascode, device, tail (the first version) | 6 |
| A5: NMOS cell tail, device, cascode / PMOS cascode, quiet source (unit a) | 5 |
| B5: as B6 with the PMOS half uncascoded (l = 16 um) | 5 |
| A4: NMOS cell tail (sink unit), device, regulated cascode / PMOS source unit b, uncascoded | 4 |

| corner | VDD, T, cap | swing a side | B6 | A5 | B5 | A4 window (limits) |
|---|---|---|---|---|---|---|
| tt | 1.20 V, 27 C, typ | 0.154 V | 10 mV | 63 mV | 164 mV | 217 mV (0.614 to 0.831 V) |
| tt at 1.14 V | 1.14 V, 27 C, typ | 0.154 V | **-50** | 3 | 104 | 157 mV (0.614 to 0.771 V) |
| ss_cold | 1.14 V, -20 C, wcs | 0.140 V | 74 | 114 | 212 | 251 mV (0.551 to 0.802 V) |
| ss_fastpass | 1.14 V, -20 C, bcs | 0.171 V | 12 | 52 | 150 | 189 mV (0.582 to 0.771 V) |
| ff_hot | 1.32 V, 85 C, bcs | 0.171 V | **-24** | 48 | 149 | 221 mV (0.695 to 0.916 V) |
| ff_hot_lowv | 1.14 V, 85 C, bcs | 0.171 V | **-204** | **-132** | **-31** | 41 mV (0.695 to 0.736 V) |
| ff_slowpass | 1.32 V, 85 C, wcs | 0.140 V | 38 | 110 | 211 | 283 mV (0.664 to 0.947 V) |

No five- or six-device stack fits at ff_hot_lowv, and family B cannot be
stacked in fewer than five, because each half needs a tail and the NMOS
half needs a cascode. T1 shows why the NMOS cascodes cannot go: a
weak-inversion NMOS has VA of only 1.3 to 2.8 V even at l = 16 um, so
uncascoded NMOS cells on n1 or n2 would add about as much damping as g4
itself. A long PMOS has VA of 31 to 38 V (T1, T2), so an uncascoded PMOS
source of 1.7 I_in adds about 9% of g4 at tt. That share scales with the
current just as g4 does, so g4 is sized down by it. It moves by about 1%
of Q over the corners (VA 30 to 31 V for unit b), which costs under 0.1 dB
of gain. Cascodes are therefore kept only on the NMOS side, where go
matters, and the PMOS source is the only device above the node.

The source's unit trades F against VDSsat (T2). Unit a (F 0.73, 224 mV at
85 C) leaves ff_hot_lowv no window, unit b (F 0.91, 183 mV) leaves 41 mV,
and unit c (F 1.12) would leave 68 mV. We take unit b. A supply-tracking
common mode (review S2) is still needed, because the window's centre moves from
0.68 V at ss_cold to 0.81 V at ff_hot. VCM1 and VCM2 therefore come from a
replica stack (one cell tail unit, one cell device and one cascode under
one source unit, at the cell's current density) whose node sits at the
window's centre at every corner. n1 and n2 each have their own replica.
The CMFB budget below allows 15 mV either side of that centre, so a
window of 30 mV is needed. ff_hot_lowv keeps 11 mV beyond that, and every
other corner and crossing keeps 127 mV or more.

The input pair folds into n1. Its source sits at VCMI + VSG, which is 0.49
V at ff 85 C with VCMI at 0.30 V, and the folding node must sit at least
VDSsat + 50 mV below it. When the folding node also carries g3's cells
(below), it cannot sit lower than the cells' tail and device, 0.343 V at
85 C, which misses by 28 mV. Raising VCMI to 0.36 V (a tap of cf_refdiv)
leaves 32 mV at 85 C, about 55 mV with the larger pair current, and
leaves the pair's quiet tail 0.39 V at ss_cold against the 0.21 V it
needs.

## Candidate families

Family A puts every transconductor's output onto n1 and n2 through NMOS
cells (the quiet side) and returns their DC through a PMOS source on each
node. In the revised form (A4) the outputs of g2 and g4 share one
regulated cascode a side on n2. On n1, g3's cells and the input pair's
sinks share the folding node and its cascode, so the pair's DC (I_in a
side) is returned by g3's cells rather than by a sink of its own. The
cascode must keep at least 0.1 I_in at the peak of g3's current (0.944
I_in) and the pair's (0.074 I_in), so it carries 1.11 I_in. The sinks are
then 0.60 I_in and the n1 source 1.11 I_in. The n2 source returns g2 and
g4 (1.66 I_in). The CMFB acts on the sources themselves (below), so there
is no separate actuator current.

Family B (complementary halves with equal tails, current reuse) is the
quietest per microampere (eight divided gates, so 10.7 nV of fixed terms) but does not fit (table above). Class AB in
strong inversion was dropped in the first version (VGS + VSG about 1.3 V,
and about -4% of f0 drift at 85 C).

The power row allows cf_selamp 26.9 uA at 40 uW and 25.3 uA at the 38 uW
target. The chain reads 36.44 uW at tt with cf_selamp at 23.95 uA, so the
other blocks take 7.70 uW (review S10). The overhead inside the cell is 4.6 uA:
bias branches and the ITUNE diode 2.0, CMFB 0.75, followers 1.0, four
boosters 0.25, VCM replicas 0.3, divided-gate bias and pseudo-resistor
references 0.3. Each row below spends the rest (22.3 uA at 40 uW).

| family | cell | m | sum of F r | DC current over I_in | raw at 40 uW | window at ff_hot_lowv |
|---|---|---|---|---|---|---|
| B6 (first version, with S6's tails and the n2 return) | triplet | 0.612 | 10.35 | 6.06 | 46.7 | -204 mV |
| B5 (PMOS halves uncascoded) | triplet | 0.612 | 10.35 | 6.06 | 46.7 | -31 mV |
| A5 (quiet cascoded sources, separate folding) | triplet | 0.612 | 9.86 | 8.74 | 54.2 | -132 mV |
| A4 with its own folding cascode and sinks of 1.2 I_in | triplet | 0.612 | 10.66 | 8.74 | 56.3 | 41 mV |
| A4 doublet, folding shared | doublet | 0.498 | 10.27 | 8.39 | 54.2 | 41 mV |
| **A4 triplet, folding shared** | triplet | 0.612 | 9.55 | 7.54 | **49.7** | **41 mV** |

## Noise by source of A4, triplet cells

The cell devices are 320 um2 each (F 1.01 at 20 kHz by the 1/area law
between S2's 160 and 640 um2 figures), a size chosen for the gate
capacitance in K (f0 drift, below). The tails are NMOS sink units (F 0.91).

| source | F | current a side over I_in | raw at I_in = 2.96 uA (40 uW) |
|---|---|---|---|
| input pair, white | 1.80 | 1 | 21.2 |
| n1 sinks | 0.91 | 0.60 | 11.7 |
| n1 sources (unit b) | 0.91 | 1.11 | 15.9 |
| g3, cell devices | 1.01 | 1.51 | 19.5 |
| g3, outer tails | 0.91 | 0.77 (equivalent) | 13.2 |
| g2, cell devices | 1.01 | 1.51 | 19.5 |
| g2, outer tails | 0.91 | 0.77 (equivalent) | 13.2 |
| g4, devices and tails | | 0.15 | 7.5 |
| n2 sources (unit b) | 0.91 | 1.66 | 19.4 |
| flicker, leads, switches, divider bias | | | 9.7 |
| total | | | 49.7 |

At 38 uW the same cell reads 51.6 raw (I_in = 2.74 uA), and at 36 uW 53.7.
At ff_hot the sources' and tails' F rise by about 10% (T2), which the
row's sqrt(T) scaling does not hold, so 49.7 raw at tt gives about 61
nV/rtHz estimated at ff_hot rather than 60.1.

## Common-mode feedback

In A4 each node's common mode is the balance of a PMOS source and the NMOS
tails. The source's fixed part comes from the same ITUNE mirror as the
tails and is centred by the replica of the stack, so the loop corrects
only mismatch and the replica's own error (about 3% of 1.66 I_in, 0.15 uA
at n2). The review asked for about 47 uS of DC transconductance a side
with a sensor linear over 0.17 V (review S3), which a continuous-time sensor at
sub-microampere currents cannot give. We split the loop in two.

The fast path is capacitive. Each node drives the gate of its own two
sources through a capacitor Cc a side, so the gate sees the exact average
of the two sides and nothing of the difference. With the gates of 42
source units on n2 (about 13 pF, hand at 5 fF/um2) and Cc = 6.5 pF a
side, the loop's transconductance is about 58 uS at n2 and 39 uS at n1
(28 units, Cc 4.5 pF), with no DC gain. Differentially each Cc is a
capacitor to an AC ground, so it adds to C and tracks cap_cmim. The DC
path is a differential-difference pair per side, degenerated as in the
first cut, whose output current charges the same gate node. It is an
integrator, so the static error is its offset alone (3 sigma about 8 mV,
hand) and not the ratio of an error current to a transconductance. Its
compression at 0.17 V a side slows it but does not shift the balance,
because the pairs are symmetric about the common mode.

| figure | n1 | n2 | basis |
|---|---|---|---|
| transconductance of the fast path | 39 uS | 58 uS | gm of the sources times Cc/(Cc + Cgate) |
| common-mode capacitance a side | 8 pF | 8 pF | 3 pF CM capacitor, divider 4.4 pF, drains |
| unity-gain frequency at tt | 390 kHz | 580 kHz | 0.3 to 0.75 MHz over the corners and codes |
| DC path zero | 1.8 kHz | 1.8 kHz | 0.3 uS over the gate node's 26 pF |
| phase margin | about 65 deg | about 60 deg | 90 deg less the zero (3 deg) and the sources' own delay (fT about 1.4 MHz at l = 16 um) |
| static error, 3 sigma | 8 mV | 8 mV | the DC path's offset |
| replica error | 5 mV | 5 mV | hand |
| range | +-0.3 uA | +-0.5 uA | the source's gate swing times its gm |
| current | 0.35 uA | 0.4 uA | DC path tails and mirror |

The margin rests on a loop of first order up to the sources' own
channel delay, which a quasi-static model does not show. The PSP model's
NQS variant must be used for the stab row of this loop, and the 3 pF CM
capacitors can be raised to buy margin at the cost of settling.

Start-up (review S5) is handled by a reset held through power-up and released
before the first calibration slot. It closes three switches: every
divided gate to its bias replica, each source gate to the replica's source
bias, and the DC path's integrating node with it. The nodes then start
from the balance of two nominal currents, whichever rail they sat at, and
reach the window in about C_cm x 0.6 V / 0.15 uA, some 30 us. With the
gates at their bias the halves cannot sit off, and the capacitive path
has no DC state that could latch. The DC path must still pull the right
way with a node at either rail, which the start-up bench checks.

The pseudo-resistor on each divided gate (review S4) is a long PMOS whose gate
follows a replica diode at a PTAT reference current. T3 reads 111 MOhm at
tt, 90 at ff 85 C and 133 at ss -20 C (a spread of 1.48, against 93 times
for an off PMOS in the review), since R goes as UT over the reference
current. At a reference near 0.9 nA it is 250 MOhm at tt, 202 at ff 85 C
and 300 at ss -20 C. The divider line is then 2.9 nV at ff_hot. The gate
settles with R times K Cs (23 pF), 4.6 to 6.9 ms, which the reset covers,
and the high-pass corner is near 28 Hz. The cells' gate current (T4, 7.6
pA per 160 um2 at ff 85 C, about 16 times less than S4's PMOS at 0.32 V)
is 46 pA a divided gate. It shifts both gates of a pair by about 9 mV and
their difference by under 1 mV, which is under 4 mV at the node.

## Tuning span and DAC

With a weak-inversion g on the PTAT current, f0 follows I_TUNE/(n UT K C).
At one code f0 then moves with C (+-10%), n (within 1%, S3) and the ITUNE
path's corner error. The review measured that error as -3.3% at ss -20 C
and +12.9% at ff 85 C (review V1 and S7), because the DAC's units run under VDSsat
when hot. With 3 sigma of mismatch (2.9% at ss_cold, 1.4% at ff_hot,
scaled from the search records' 2.6% and 1.4%) and 6 LSB of 0.8% for the
3-LSB ends, the span needed is:

| ITUNE path | span at the corners and 3 sigma | with the ends |
|---|---|---|
| as measured (V1 not mended) | 1.65 | 1.73 |
| V1 mended, +-2% over corners | 1.47 | 1.55 |
| V1 mended, sigma 1.8% at ss_cold | 1.43 | 1.50 |

A linear DAC (IOUT = Iu (K0 + code)) has its widest LSB at the lowest code
used. With 0.8% there and every sample at code 3 or above it spans 1.46
between codes 3 and 60 (K0 = 122) against the 1.47 needed there, so it
falls short by about 1% even with V1 mended. A DAC whose six bits are binary weights of the exponent
(IOUT = I0 x 1.008^code, each bit a switched mirror ratio of 1.008^(2^k))
has a constant LSB of 0.8% and spans 1.58 between codes 3 and 60, which
covers 1.47 with 7% to spare. It does not cover the unmended path (1.65).
So V1's mend comes first (the units and the output cascode held at
VDSsat + 50 mV at ff 85 C, 1.14 V), then this DAC. Its step at each bit's
carry (V2) must be budgeted before it is drawn. The linear DAC would do
only if the ITUNE path's mismatch fell to 1.8% at ss_cold, about 2.6
times its present area.

## f0 drift with the code held

With the code held from a 27 C calibration, f0 moves with n (-0.46% at -20
C, -0.52% at 85 C, S3), with the cells' gate capacitance in K and with the
ITUNE path (review S8). Each divided gate carries three 320 um2 devices, about
3.6 pF of 22.8 pF, and a PMOS's Cgg moves +3.8% at -20 C and -2.3% at 85
C (review), so f0 moves -0.6% and +0.4%. cap_cmim's TC adds 0.02%. The
ITUNE path measured -1.8% at -20 C and +5.9% at 85 C at tt (review), which
gives -2.9% and +5.8% in all, against the 2% target. Held to +-0.5% (V1's
mend, checked over temperature), the total is -1.6% at -20 C and -0.6% to
+0.4% at 85 C. So the target is met only with the ITUNE path flat to
0.5%, and no run shows that yet.

## Followers

A PMOS follower cannot sit above an n2 near 0.70 V. Its output would be
near 1.0 V plus 0.17 V of swing. The followers become NMOS with the bulk at
VSS (review S9). Their gain is about 1/n = 0.74 against 0.973 today, which takes
2.4 dB from the chain. The LPF's k goes from 2.3 to about 3.3 to restore
38.4 dB, so the op-amp's offset term grows from 7.5 to about 9.9 uV and
the offset budget reads about 17 uV against its 15 uV target (the row is
25 uV). Their output sits near n2 - 0.25 V, about 0.45 V, at the low edge
of chopout_sw's 0.43 to 0.88 V range, so the demodulator and the
comparator must be checked at that common mode. They keep 0.5 uA each.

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
| followers | 2 x 0.5 uA | 0.3 uA | bandwidth into the demodulator; not simulated as NMOS |
| bias branches in cf_selamp | 2.7 uA | 0.7 uA | separate cascode and booster biases merged |
| LPF op-amp | 3.4 uA | about 1 uA | unity gain 85 to 98 kHz today against a 200 Hz LPF; not simulated |

The overhead of 4.6 uA above takes the bias branches' saving. With the
op-amp's 1 uA given to cf_selamp at 40 uW, A4 reads 48.7 raw.

## Decision

We build family A in the four-device stack (A4) with triplet cells: NMOS
cells under one regulated cascode a side, g3's cells sharing n1's folding
node so that they return the input pair's DC, uncascoded PMOS sources of
unit b on top, VCMI at 0.36 V, VCM1 and VCM2 from replica stacks, the
common-mode loop with a capacitive fast path and an integrating DC path,
replica-held pseudo-resistors with a reset at power-up, and NMOS
followers. It is the only structure on this page whose window stays open
at every corner and crossing (41 mV at ff_hot_lowv, 157 mV at tt with
1.14 V). Family B is quieter per microampere (46.7 raw at 40 uW) but no
stack of it fits at ff_hot_lowv.

The noise row does not close with margin by hand. A4 reads 49.7 raw at tt
with cf_selamp at 26.9 uA, which puts the chain at the 40 uW limit, and
about 61 nV/rtHz estimated at ff_hot. At the 38 uW target it reads 51.6.
With 1 uA taken from the LPF's op-amp it reads 48.7 at 40 uW. So 49.5 raw
within 40 uW is at the edge of what these budgets allow, and only with
the op-amp's current.

What was measured is the device table (T1 to T4 added here, S1 to S4
before). The windows, noise sums, CMFB loop, pseudo-resistor sizing,
tuning span and drift are hand analysis on those figures, and the ITUNE
path's figures are the review's. Before the cell is drawn these remain
open: V1's mend and the exponent DAC (span and drift hang on them), the
CMFB's margin with the NQS model, the demodulator and comparator at the
NMOS followers' common mode, VCMI at 0.36 V through the input switches,
and area (C near 70 pF on each node and about 150 pF of dividers).

The attempts at the noise row in the first generation are in
`doc/attempts/noise.md`.

## After the second review

A4 was reviewed in turn (`doc/design_review.rst`, W1 to W12), and it does
not stand as budgeted. The window at ff_hot_lowv leaves out the cells'
common-source movement with the gate swing, the swing with cap_bcs and Q
high, and the gate-current shift, which together take it to about -41 mV.
n1's folding cascode runs short of current at the peaks at ss_fastpass,
and sinks from IB that mend it put the cell at about 53.5 raw at 40 uW.
The outer cells' flicker at 20 kHz adds 1 raw more, so A4 reads about
54.5 raw at tt, about 67 nV/rtHz estimated at ff_hot. The exponent DAC is
not the binary-weighted DAC that the specification asks for, and the
power-up reset has no source in the present ports. By these budgets the
noise row is out of reach within 40 uW with the families known so far;
the next step is to recover the window by one of the routes W1 names and
to size n1's folding balance, then to build the quietest cell that holds
every other row.
