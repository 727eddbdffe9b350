# Benches: what each one does

Each deck opens with one line; this page holds the rest of its description
(moved out of the decks). The locked rows' benches are `chain`, `offset`
(`benches/offset.tcl`), `ripple` (the same script), `noise` and `stab`
(through `benches/powerup.tcl`); the others are block benches for the design
review (`make blocks`) and the analog configurations' rows.

## `benches/cal.sp`

cal: calibration from reset, then the ring-down with the clock stopped

The chain's harness with the logic in d_cosim and zero input: power-up,
reset released at 70 us, the calibration (cal_done about 5.66 ms), then the
clock stops at 5.75 ms and the resonator rings down. f0 and Q are read as
the chain reads them, from the zeros of d(fp - fn)/dt over three cycles
from 0.5 ms after the stop, where n2 swings under 10 mV peak to peak.
Prints t_cal_ms, code and cal_fail at the stop, f0_err_pct (and
f0_signed_pct), f0_khz, q_ring and ring_pp_mv. It runs 6.6 ms, about a
third of the chain. CI runs it over the 8 samples at ss_cold, where the
tuning range is tightest (rows cal_lock, cal_fail); `make cal_records`
runs tt and ff_hot and tabulates them with `tools/cal_table.tcl`. Sample k
is the same die as in the chain, offset and search benches, because all of
them use the same harness. Its short test (tests/cal_test.tcl) reads known
damped sines.

## `benches/cal_cosim.sp`

cal_cosim: cf_cal (SystemVerilog, Icarus) in d_cosim, logic alone

Build first: make build/rtl/cf_cal_cosim.vvp (rtl/Makefile.inc). signoff
replaces $ROOT by the project root and links a sim_args path under it into
the run folder (./cosimN); a path without $ROOT is not linked.

CLK 80 kHz (5 ns edges) through a kit inverter; VDD ramps from 0 in 20 us;
rst_n rises 70 us after t = 0. The comparator is a model of the resonator:
"f0 low" (cmp = F0_LOW_LEVEL) while the code on the buffered D5..D0 pins is
at or below {target}, i.e. f0 crosses 20 kHz between target and target+1,
so the SAR, which keeps the largest code whose f0 is still low, must land
on target. Two calibrations in one transient (Icarus's libvvp runs once a
process, so alterparam/reset can't restart it): target = 37 from the first
reset; rst_n low again from 6.0 to 6.05 ms, then target_b = 5.
Prints: code_final, cal_fail, t_cal_ms (cal_done rise - rst_n rise),
code_ok (1 when code_final = 37), quad_us (chop_q after chop_i),
cmpclk_ok (24 comparator clocks, all before cal_done, none after, and
cal_en low), then code_final_b, cal_fail_b, t_cal_ms_b, code_ok_b.

## `benches/chain.sp`

chain: the whole front end from power-up

Power-up and calibration with the input at zero (cal_done about 5.66 ms);
from t0 = 5.7 ms the thermocouple voltage ramps up at 1.25 mV/ms to
+6.5 mV, then down at 1.25 mV/ms through -5 mV; the clock runs until 2.5 ms
after the input passes -5 mV, then stops for the ring-down. Every read of
OUT is one chopping period centred on "input passes v" plus the LPF's lag,
which is measured on the down ramp (OUT - VOREF crossing zero); so a read
sees the gain at v. gain_db from +-1 mV on the down ramp, fs_top_db from +4
and +5 mV on the up ramp, fs_bottom_db from -4 and -5 mV, fs_full_db from
+5 and -5 mV; fs_gain_db is the one farthest from 38 dB. The deck stops
with an error if the -5 mV read would end after the clock stops. Power is
read over the down ramp's +-0.5 mV around zero. The ring-down: from 0.5 ms
after the clock stops, the zeros of d(n2)/dt give the damped period over
three cycles and Q from the decay, so f0 is read with n2 well under 50 mV
(ring_pp_mv). Step capped at 0.5 us (trap stopped at ss_cold without a
cap, doc/failures.md 25).

## `benches/chop_sw.sp`

chop_sw: cf_chopin switch path Ron and charge injection

Phases: 20 kHz, P1 high 0.1..24.9 us, P2 high 25.1..49.9 us (200 ns dead
time), bench pulse sources with 5 ns edges through kit cells
(sg13g2_buf_1 for the phase, sg13g2_inv_1 for its complement); CAL = 0.
ron_kohm: DUT 1, INP at 0.3005 V, OUTP held at 0.300 V by a source, P1 high:
Ron = 0.5 mV / I, one path = selector gate + P1 chopper gate.
qinj_fc: DUT 2, INP/INN from VCMI = 0.30 V through the thermocouple's
700 / 300 Ohm leads (Vtc = 0), OUTP and OUTN loaded by 2 pF cap_cmim
(the selective amplifier's input gates); charge kicked into OUTP's
2 pF by P1 turning off: 2 pF * (V(OUTP) in the dead time, 150 ns after
P1 falls - V(OUTP) 50 ns before it falls); 2 pF nominal (the kit's
cap_cmim is +-10 % at ss_cold / ff_hot).

## `benches/chopout_sw.sp`

chopout_sw: cf_chopout switch path Ron over the demodulator's input range

Phases held static by kit cells (sg13g2_buf_1 for the phase, sg13g2_inv_1
for its complement): P1 high, P2 low.
ron_kohm: INP at VCM + 0.25 mV, OUTP held at VCM - 0.25 mV by a source,
Ron = 0.5 mV / I of the P1 gate, swept over VCM = 0.43..0.88 V (the
follower outputs' swing); the largest value over the sweep.
ron_low_kohm, ron_high_kohm: the same at 0.43 V and 0.88 V.

## `benches/clkdrv_tr.sp`

clkdrv_tr: cf_clkdrv dead times, edges and skew

CHI, CHQ: 20 kHz squares in quadrature (5 ns edges) through kit buffers,
CHI high 5 to 30 us, CHQ 17.5 to 42.5 us, again 50 us later; CAL high from
2 us to 45 us, then low; 30 fF on every output (a few small transmission
gates).
Prints: dead_i_r_ns / dead_i_f_ns (PI2 falls to PI1 rises at CHI's rise;
PI1 falls to PI2 rises at CHI's fall, 50% points), the same for Q,
skew_i_ps (PI1 rise to PI1B fall), t_r_ns, t_f_ns (PI1 10-90%),
calb_ok (CALB low while CAL high), pq_hold_ok (PQ1 and PQ2 both low while
CAL is high: the demodulator open during calibration), q_pc (supply charge
a 50 us period, pC), rst_ok (CMPRST, the comparator's reset, high from
CHI's fall at 30 us to CHQ's fall at 42.5 us, the one window with CAL and
CHQ high and CHI low, low at the other times while CAL is high, and held
high once CAL has fallen at 45 us), rst_on_ns (CHI's fall to CMPRST's rise) and
rst_off_ns (CHQ's fall to CMPRST's fall), 50% points. The Q dead times are
read at the first CHQ edges after 50 us, once CAL has fallen.

## `benches/cmp_residue.sp`

cmp_residue: what the comparator adds at its decision after the reset

cf_sacomp alone, driven as in the chip. INP and INN come from sources
through 64 kOhm, the followers' output resistance (an AC current into
cf_selamp's OUTP at code 32: 64 kOhm at tt, 68 at ss_cold, 61 at ff_hot,
extracted core), with 10 fF of wire on each; VCM from the common mode
(0.68 V) through 1.2 MOhm, the followers' two 2.4 MOhm resistors to VOCM.
CLK and RST come from pulse sources (5 ns edges) through sg13g2_buf_1, on
the chip's timing: CLK high from 1 to 13.5 us (the previous decision),
RST high from 13.5 to 26 us (the quarter period before CHQ falls), CLK
high again at 51 us (the decision read, 25 us after the release); RST is
also high to 0.5 us, so that gp and gn start where a reset leaves them.
The inputs carry a DC difference (+40 mV, then -40 mV: 3 sigma of what the
followers showed over the samples) from the start; at 38.5 us, between the
release and the decision, the difference steps by a trial value. In the
.control section a bisection on the step (alterparam, reset and a 56 us
transient each, which keeps one mismatch sample), over -25 to +25 mV in
10 halvings (0.05 mV), finds the step at which OUT flips; the bracket's
ends are checked first (the deck quits with an error if they do not
bracket the decision). The residue is minus that step: the decision is
OUT = 1 when the step plus the residue is positive, the model's
cmp_offset_v. Gear at reltol 1e-4, as in sacomp_tr (a 100 ns step cap
gives the same residues as 20 ns over the 8 samples at tt). About 13 s of
CPU a run.
Prints: residue_pos_mv and residue_neg_mv (at +40 and -40 mV of DC),
residue_mv (the one farther from zero, signed; the row cmp_residue judges
its 3 sigma over 8 samples), and for each DC vcm_kick_pos_mv /
vcm_kick_neg_mv (how far the reset pulls VCM from the common mode, from
20 ns after RST's rise: the decision's common-mode kickback on gp and gn
shared with VCM) and vcm_rel_pos_mv / vcm_rel_neg_mv (VCM's distance from
the common mode just before the release).

## `benches/gm_dc.sp`

gm_dc: DC transfer of g2 and g3 inside cf_selamp

measured without changing the cell: top-level sources are tied to the
flattened inner nets xdut.n1p/xdut.n1n and xdut.n2p/xdut.n2n.  For g2 the
n1 pair is swept +-0.4 V differential about VCM1 while n2 is held at VCM2
through 0 V sources whose currents are read (g4 and the CMFB see a fixed
n2, so only g2's output moves); for g3 the roles swap.  The forcing
sources sit on copies of VCM1 and VCM2, so the current they carry does
not flow into the divider and move the common mode.  Per device
g = 2*d(i_side)/d(vd) (a pair's per-side current is g*vd/2).  Code 32,
real cf_bias, cf_idac, cf_refdiv.

## `benches/lpf_ac.sp`

lpf_ac: cf_lpf gain, corner, offset and noise

Inputs around the followers' common mode 0.70 V, VOREF 0.55 V through the
20 kOhm of its divider tap; OUT and FB joined as in cf_top.

## `benches/noise.sp`

noise: input noise estimate from .noise of the unchopped front end

ngspice has no periodic noise analysis and its devices are silent in a
transient, so this is an estimate: the modulators are held (CHI and CHQ
high), the code is found by the calibration's criterion on the test path
(search_code in decks.tcl, with the deck's cal = 1), and the noise is then
read with CAL low, from the thermocouple to the followers' outputs, not at
OUT, which the LPF attenuates by 80 dB at 20 kHz.

## `benches/opamp_dc.sp`

opamp_dc: cf_opamp open-loop gain, unity-gain frequency, phase margin, supply current

Open loop at AC, closed at DC: OUT feeds INN back through 1 GH with 1 F
from INN to ground (resonance ~5 uHz; an inductor rather than a resistor,
as the thin-oxide inputs draw gate current), so the operating point is
the unity-gain follower's at CM 0.65 V and the AC gain is the open-loop one.
vout_offset_uv: OUT - INP at that point (systematic offset, no mismatch).
Load: 10 pF (the next stage), the LPF's C2 (27 pF) into the op-amp input
capacitance (~20 pF), and 10 MOhm to the CM (the LPF's R2).
pm_deg: 180 + phase of the open-loop gain at the UGF, i.e. the phase margin
in unity-gain feedback (the LPF loop has feedback factor < 1: less demanding).

## `benches/ref_start.sp`

ref_start: power-up of cf_selamp's tail reference, fast and slow supply ramps

cf_selamp with cf_bias, cf_idac (code 28) and cf_refdiv as in selamp_ac,
the supply, the reference voltage and the PTAT bias current ramping from
zero together, once in 20 us and once in 1 ms, each followed by 300 us.
The reference is self-biased and has a second state with no current; the
drop VDD - v(vr) across the converter tails' diode is about 0.5 V while
it runs and near zero while it is off. Prints drop_fast_mv and
drop_slow_mv (the drop at the end of each run), drop_mv (the smaller of
the two, row ref_on) and settle_fast_us, the time from the end of the
20 us ramp to the last moment the drop is 1% or more off its final value
(row ref_settle; the chain releases rst_n 50 us after its ramp). Without
XMS1 and XMS2 (a copy of the cell, schematic) the fast ramp ends at
38 mV at ss_cold and at 249 mV, still rising, at tt: both rows fail.

## `benches/sacomp_tr.sp`

sacomp_tr: cf_sacomp transient, steps of +5 mV then -5 mV after successive resets

Input CM {cm} = 0.65 V (the followers' output CM), VCM from it through
1.2 MOhm; CLK 80 kHz-like (12.5 us period, 5 ns edges) and RST from bench
sources through kit buffers. The comparator sees the change of its input
since RST fell: RST is high to 1 us, 8.5 to 10.5 us and 21 to 23 us, each
time after CLK has fallen, and the differential input steps by -5 mV at
1.5 us, +5 mV at 11 us and -5 mV at 23.5 us (between +2.5 and -2.5 mV).
CLK rises at about 2 us (-5 mV: sets OUT = 0 whatever the SR latch held
at t = 0), 14.5 us (+5 mV) and 27 us (-5 mV). The comparator has its own
supply so its charge is read alone, the reset's inverter and gates with
it. The deck runs gear at reltol 1e-4 and a 2 ns step whatever the
configuration sets, because trap inverts the latch's regeneration
(doc/failures.md 39).
Prints: ok (1 when the +5 mV and the -5 mV decisions after it are right,
and the first sets OUT = 0), t_dec_ns (worst of the two: CLK rise at 50%
to OUT past 90% / 10% of VDD), q_pc (supply charge per decision, in pC:
the mean of two whole clock periods, both edges and a reset each), i_off_na (supply current
late in the precharge phase, CLK low, in nA); then the same decisions at
CM 0.5 V and 0.8 V: ok_cm050, ok_cm080, t_dec_ns_cm050, t_dec_ns_cm080.

## `benches/search.sp`

search: the calibration's code by its own criterion, AC through the test path

The chain's harness with static logic levels (cf_static.inc): modulators
held, CAL high, 1 uA ac injected across TP - TN. A successive
approximation in the control section sets the code on the static bit
sources by alter and keeps a bit while fp - fn at 20 kHz lags its 1 Hz
phase by more than 90 degrees, as cf_cal does with its comparator. At the
found code it also reads the lag at the next code and the lag's slope
against ln f, which give lsb_pct, the step of f0 from the code to the next
in per cent. Last, at the found code, an AC sweep gives f0_khz, the
frequency where fp - fn lags by 90 degrees, and f0_err_pct, its distance
from 20 kHz in per cent. Prints code, margin_lsb (the distance to code 0
or 63), lsb_pct, f0_khz, f0_err_pct and end_code (1 at code 0 or 63, which
cf_cal flags as cal_fail); it runs through powerup.tcl, which gives the
first operating point from a power-up transient. Each new code's
operating point needs a 10 GOhm shunt on every node at ss_cold
(doc/failures.md 44). CI runs it over the 8 samples at the three corners
(rows search_margin, search_lsb), and at four crossings of supply and
temperature without mismatch from `signoff/tuning.toml` (rows
search_lock, search_end): slow transistors and passives at 85 C and fast
ones at -20 C, each at 1.14 and 1.32 V.
It ignores the calibration's test swing and its comparator, and over the
samples the calibration lands on the search's code or the next one up
(calibration bench). Its short test (tests/search_test.tcl) runs it on a
resonator of known f0 at every code.

## `benches/selamp_ac.sp`

selamp_ac: f0, Q and peak gain of cf_selamp at codes 0, 32 and 63

codes 0, 32, 63 (reviews R1, R3, R5), with the real cf_bias, cf_idac and
cf_refdiv.  Prints f0, peak gain and Q, and the hand formulas beside them:
f0_hand = g/(4 pi C), g = sqrt(g2 g3) per device from the operating point
(V-I converter 2/(R + 1/gmPa + 1/gmPb) times the gain cell's
gmQ/(gmD+gdsD), the diodes' conductance),
C = 8 x 3.0 pF cap_cmim plus the two 1 pF common-mode capacitors in
series (0.5 pF across the pair), read from a copy at this corner, R from an rppd
copy held at the cell resistor's potential;
gpk_hand = (g_in/2) Q / (2 pi f C), g_in = gm of one input side.

## `benches/selamp_blk.sp`

selamp_blk: cf_selamp alone at mid code, AC from the thermocouple to n2: f0, Q and peak gain

## `benches/selamp_noise.sp`

selamp_noise: input-referred noise of cf_selamp alone at 20 kHz

breakdown.  Thermocouple (700/300 Ohm leads, low lead to VCMI) into INP/INN,
.noise from Vtc to OUTP-OUTN (the followers' outputs), real cf_bias, cf_idac
and cf_refdiv.  The code is found first, as in benches/noise.sp, by a trim
search on the phase at 20 kHz (lock = -90 deg against the DC response).
No modulators: this is the unchopped block; the chain's estimate (noise.sp)
adds the switches and the factor pi/(2 sqrt 2).
Prints en_sel_nv (input-referred, nV/rtHz), gain_20k, code, and the share of
each part of the cell, referred to the input the same way (sqrt of the sum of
its devices' output noise powers divided by the gain): the input pair, the
g2 and g3 transconductors (V-I tails, V-I devices and rppd, gain-cell diodes,
gain-cell outputs), g4's outputs, the top sources and the sinks of n1 and n2,
the thermocouple's leads.  ngspice's noise1 plot holds one vector a noise
generator (device total in V/rtHz); the sums below square them.

## `benches/selamp_op.sp`

selamp_op: cf_selamp's smallest vds - vdsat at full scale, at the code where f0 is nearest 20 kHz (typed out by tools/gen_selamp_op.tcl)

Typed out by tools/gen_selamp_op.tcl from the cell's device list.

## `benches/settle.sp`

settle: OUT after cal_done, zero input

The chain's harness with the logic in d_cosim and the input held at zero:
power-up, the calibration, then the clock runs on to 16 ms. The
demodulator starts at cal_done, so OUT steps there and settles through the
LPF. The final value is the mean of OUT - VOREF over the last millisecond
(20 chopping periods). The band is 25 uV times the gain gain_db (the
chain's gain at the corner, given with --at). Prints t_done_ms (cal_done's
rise), settle_ms (from cal_done to the last time OUT is outside the band),
step_uv (the largest distance from the final value after cal_done),
final_uv (the final value) and drift_uv (how far the millisecond before
the last one sits from it), all referred to the input. `make
settle_records` runs the three locked corners, outside CI. Its short test
(tests/settle_test.tcl) puts known decays in place of the harness.

## `benches/stab.sp`

stab: phase margin of the LPF loop and of the selective amplifier's two CMFB loops

LPF: Middlebrook's double injection at the break between the op-amp's OUT
and the network's FB pin, T = (Tv*Ti - 1)/(Tv + Ti + 2) from two AC runs.
CMFB: Blackman's formula at the common mode of n1 (n2), T = Zol/Zcl - 1,
where Zol is the port's impedance in a copy whose CMFB output node pcm1
(pcm2) is held by 1 F, which nulls the loop's controlled sources and leaves
the cell unchanged. Tuning codes 0 and 63 bound every code.

## `benches/cf_harness.inc`

cf_harness.inc: bench around cf_top for the whole-chain decks

The deck defines VDD (node vdd), .param nclk (clock periods before the clock
stops), VTC between tcp and vcmi, and includes what drives the logic nodes
b_*: cf_logic.inc (the calibration logic) or cf_static.inc (levels).

The 80 kHz clock goes from a pulse source straight to its bridge, with a
rising edge every 12.5 us; it is low for only 100 ns before each rising
edge, since cf_cal uses rising edges alone and an idle falling edge cost
about 14 time points a period. CHI and CHQ reach cf_clkdrv through kit
buffers on VDD. CAL, CMPCLK and D5..D0, which hold still after the
calibration, are behavioural sources at the bridge's level times VDD/vdd: a logic output's
level that follows its supply, without eight kit buffers' devices to
evaluate at every time point. Reset goes to its bridge directly
(doc/failures.md 36).

## `benches/cf_logic.inc`

cf_logic.inc: the calibration logic in d_cosim behind the bench's bridges

The deck defines the code-load levels cload_a and cin0_a..cin5_a; ivlng
takes each vector MSB first.

## `benches/cf_static.inc`

cf_static.inc: static levels on the logic nodes, for AC analyses around the harness

It also holds ITEST, a current source across TP - TN with no DC and no ac
unless an AC deck alters its ac magnitude (the test-path stimulus of the
search benches).

CHI and CHQ low hold both modulators in their crossed phase; CMPCLK low;
the deck sets CAL with .param cal and the code bits with .param b0..b5 (0
or 1). Note that CAL high also opens the demodulator, as cf_clkdrv holds
the PQ phases low during calibration.

## `benches/offset.tcl`

offset: input offset with the calibration's code loaded

The code is found by a trim search on the calibration's own criterion, and
the search reaches the core the way the calibration does. CAL is high, so
cf_chopin's selector takes TP and TN from cf_refdiv, and 1 uA ac is
injected across TP - TN (ITEST in cf_static.inc), where it sees the test
divider's own resistance as the chopped test voltage does and reaches the
core through the input modulator. The modulators are held in their crossed
phase (CHI and CHQ low) and the thermocouple carries no ac. A bit is kept
while fp - fn at 20 kHz lags its own phase at 1 Hz by more than 90 degrees
(f0 low). Every search run also reads xtop.ap - xtop.an at 20 kHz and
fails unless it is about the divider's 10 kOhm times the injected current,
so a search with CAL low stops. An ac on the bench reference would reach
TP - TN too, but it also moves VCMI, VCM1, VCM2 and VOREF, which the
calibration's chopped DC does not; on the extracted core at tt that moved
the lag by 0.8 degrees and the core's gain by 2.9%, and over the 8 samples
by up to 2.7 degrees and 5.3% (one sample's code moved by one). Another
ngspice run then powers the front end up with that code loaded through the
logic's code_load and reads OUT - VOREF. Every deck instantiates the same
kit devices in the same order, so the mismatch draws of a sample are the
same in all of them and in the chain and calibration benches (the logic in
d_cosim runs only in the first analysis of a process, hence separate
runs).

Each output is referred to the input by gain_est_db, from one AC deck at
the found code with CAL low as in operation: (8/pi^2) times the core's own
gain at 20 kHz, |fp - fn| / |ap - an| from the chopper's outputs to the
followers (core_gain), times the LPF's DC gain, |OUT - VOREF| / |dp - dn|
at 1 Hz (lpf_gain), both with 1 V ac on the thermocouple. Both are ratios
of the front end's own nodes, so a filter or any other source at the pins
moves neither (mode board shows it). With CAL high the demodulator is
open and the followers drive no LPF, which reads about 1% more core gain,
so the estimate is not taken on the test path. Also printed:
lock_phase_deg (the lag at 20 kHz from -90 degrees, on the test path),
cmp_dc_mv (the DC between the comparator's inputs, fp - fn, with CAL low
and the modulators held, a record only, as the comparator is AC-coupled),
settle_uv (the largest change between the halves of a window,
input-referred).

Mode next (bench `offset_next`, `make offset_next`; no row reads it) loads
the code one above the search's. The calibration itself decides at the
test swing with its comparator, and over the samples it lands on the
search's code or the next one up, so the two modes bracket the offset of
the calibrated code.

Timing: 4 ms from power-up to the first window; each window 1 ms (20
chopping periods); a supply step is a 50 us ramp followed by 1 ms before its
window. Mode offset: a window at the corner's supply (vos_uv), then at
whichever of 1.14 V and 1.32 V it is not (dvos_uv = |v(1.32) - v(1.14)|).
Mode ripple: two runs with the same window (2 to 3 ms after power-up), one
on a quiet supply and one with 20 mV at 1 MHz on VDD from power-up
(ripple_uv, the difference); the two settle alike, so the difference needs
less wait than a figure of its own. The rippled run uses gear at reltol
1e-5 and a 0.05 us step cap: the shift is the ripple rectified in the
LPF's op-amp, about 15 uV at OUT, which the configuration's reltol of 1e-3
does not resolve (doc/failures.md 37).

Mode board (bench `board`, `make board`; no row reads it) runs the search,
the gain estimate and the transient twice, with the thermocouple's leads
alone and with the usual board filter across the pins, 1 kOhm more in each
lead and 100 nF across INP - INN (board_filter in decks.tcl). Each variant
uses the code its own search finds. The transient is that of mode offset,
followed by a step back to the corner's supply (1 ms), a zero-input
window, 1 mV on the thermocouple (50 us ramp) and a window 8 ms later,
when the LPF has settled to about 0.1%. tran_gain_db is the difference of
the last two windows over 1 mV, and tran_settle_pct the change between the
halves of the last window in per cent of that difference. Every figure is
printed with _leads or _filter appended, and the filter's change (filter
minus leads) of code, gain_est_db, vos_signed_uv, dvos_uv and tran_gain_db
as NAME_change. Its two transients (20.2 ms each) took 8.5 and 10.0
minutes of ngspice analysis time at tt.

## `benches/model.tcl`

model: the real-number model's chopped gain against the transistors' at this corner

AC runs of the whole front end with the modulators held (from power-up, as
powerup.tcl does) at codes 0, 63 and 32 give f0 (n2 90 degrees behind the
thermocouple, phase taken against 200 Hz), Q (from the -3 dB points), the
peak gain to n2 and the followers' gain; at code 32 also the LPF's DC gain,
corner and Q. The cmp_residue deck's circuit (cf_sacomp alone) gives the
comparator's residue, the model's cmp_offset_v (also printed, as
cmp_residue_mv). An .op of cf_refdiv with CAL high gives the test input. These go into params.txt in
the run folder; `build/model/cf_system.vvp` (the model with cf_cal) then
calibrates and prints its gain at +-2 mV. A transient of the transistors
from power-up with that code loaded and +2 mV on the thermocouple averages
the demodulator's output (dp - dn) from 0.8 to 1.3 ms; times the LPF's DC
gain it is the transistors' chopped gain. Printed: gain_err_db (the
difference in dB), both gains, the code, the model's cal_fail and f0 error,
the AC figures, and settle_pct (the change between the window's halves, in
per cent of the reading). A nominal offset of a few uV moves the 2 mV
reading by under 0.5%, so one level serves.

## `benches/overrange.sp`

overrange: OUT for inputs beyond +-5 mV, after calibration from power-up

The chain's harness and logic; after the calibration (5.7 ms) the
thermocouple steps through +5, +7, +10, +20, +50, -5, -7, -10, -20 and
-50 mV, 2.5 ms each with 50 us ramps. Printed for each level: OUT - VOREF
averaged over its last 0.5 ms (out_p5_mv and so on) and the followers'
peak differential swing (n2_pk_p5_mv). About 29 CPU-minutes at tt; a block
bench (`make blocks`), read by no row.

## `benches/powerup.tcl`

powerup: run an AC deck from the operating point of a power-up transient of the same circuit

Usage, as a signoff command bench: tclsh benches/powerup.tcl DECK [-search] [NAME=VALUE ...]
At ss_cold, gmin and source stepping find no operating point for the whole
front end, and failing takes minutes. So every AC deck this script runs
starts from power-up: its circuit is simulated for 0.15 ms from a supply ramp
(the supply carries a dc value for the AC and a pwl ramp for this
transient), the last node voltages go to ngspice as .nodeset, and the deck
runs from them (ac_run in decks.tcl with powerup_first set; the offset
bench's AC runs try a plain .op first).
NAME=VALUE replaces the deck's ".param NAME=..." in the power-up run only:
a hold capacitor of a loop-gain bench would keep its node at zero there.
With -search the deck's tuning code (its ".param b0=... b5=... cal=..."
line) is first found by the calibration's criterion on the test path
(search_code in decks.tcl) with cal = 1, and the deck then runs with the
code found and cal = 0.
