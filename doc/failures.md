# Design failures met on the way

Each entry: what failed, its cause, its fix. Figures name the run (bench,
corner) that showed them; entries 1 to 18 are from the schematic, before the
core was drawn; later ones say whether the core was the schematic or the
extracted layout.

## Selective amplifier (cf_selamp)

1. **Common mode latched near VDD.** With CMFB1/CMFB2 acting on the bottom
   sinks, the first operating point settled with n1 and n2 at 1.17 V: the
   transconductors' pairs and gain cells were off, and nothing sank the
   ITUNE-tracking top currents. *Cause:* a second stable state of the CM loop.
   *Fix:* the CMFBs drive the top sources; the ITUNE-tracking part of the top
   current (0.91 uA) stays below what the bottom can sink.
2. **CMFB mirror 41% off, 80 mV CM error.** *Cause:* the mirror's drains sat
   0.6 V apart, and this kit's weak-inversion NMOS has an Early voltage of
   only 1-2 V. *Fix:* a cascode on the mirror.
3. **Q = 8.5 instead of 10 (selamp_ac, tt).** *Cause:* plain NMOS cascodes
   (gm/gds ~ 30 in weak inversion) left ~57 nS on each resonator node, 10% of
   g4 (review R3). *Fix:* regulated cascodes (a 0.125 uA booster a side):
   Q = 9.65.
4. **g compressed 32% at +-0.35 V (gm_dc, tt).** *Cause:* the cascodes'
   standing current (1.25 uA) was below the transconductor's 1.1 uA peak
   output plus margin, so they cut off. *Fix:* 1.75 uA standing.
5. **Wide single-finger PMOS raised |VT|:** VSG at 0.5 uA went from 0.28 V to
   0.48 V at W/L = 100/1 in one finger. *Fix:* fingers of 10 um or less.
6. **Hand formula of Q** must use gm_Q/(gm_D + gds_D) of the gain cell, not
   the plain ratio.
7. **ss_cold at the lock code (53), full swing:** the n2 common mode collapses
   (0.354 V against VCM2 = 0.45 V) and a cascode goes 414 mV into triode; the
   V-to-I tails have no headroom at 1.14 V cold. *Still open as a stack
   margin* (selamp_op at the crossings, doc/crossings.md); the chain's
   fs_gain_db at ss_cold stays inside the function row (README).

8a. **Common mode of n1/n2 rang rail to rail at ~1.6 MHz after power-up in
    the whole chain** (first chain run at tt: about 5 ns time steps throughout,
    n1p swinging 0.04-0.93 V; the block benches start from .op and didn't
    show it). *Cause:* the CMFB loops had no dominant pole: the 24 pF are
    floating and add nothing to the common mode, so the mirror and gate poles
    of the CMFB path were as slow as the node. *Fix:* 1 pF cap_cmim from each
    of n1p, n1n, n2p, n2n to VSS (CM dominant poles; 0.5 pF more
    differentially, f0 -2%). A second pass met the same ringing once more
    with long-L CMFB top sources (their gate capacitance), kept at l=4.
8b. **Noise 269 nV/rtHz against 60 (noise, tt).** *Cause:* each
    transconductor is a V-to-I converter (1.26 MOhm, two tail sources) into a
    x7.7 translinear gain cell: the gain cell multiplies the converter's and
    its own diodes' noise; g2 weighs as much as g3. A second pass cut it to
    226-229 and the block current from 28.9 to 24 uA; the row stays open
    (doc/attempts/noise.md).

## Modulators, op-amp, low-pass filter

8. **No MOS capacitor for the LPF's C1.** *Cause:* the kit's thin-oxide lv
   devices leak 32 nA per 2500 um^2 at 0.65 V at tt (208 nA at ff_hot); the
   MOhm network can't carry that. *Fix:* one floating MIM C1 between the two
   sides' nodes (same response with 155 pF in all instead of 522 pF); LPF area
   about 0.12 mm^2 against the 0.1 mm^2 target.
9. **opamp_dc first read 0.4 V of offset and 57 dB.** *Cause:* a node with
   only capacitors on it: the operating point failed and silently became a
   transient one. *Fix:* a DC path on that node in the bench (an inductor in
   the DC feedback, so the input gate current doesn't shift it).
10. **LPF corner at 210 Hz.** *Cause:* adding to C1 raises Q more than it moves
    the corner. *Fix:* a small extra unit in C2 and its copy.
11. **The op-amp's PMOS input pair (2500 um^2) did not fit at ss_cold** with
    the input near 0.7 V (tail under 0.1 V). *Fix:* an NMOS pair of 7000 um^2
    a device (R8's NMOS alternative) in weak inversion.

## Calibration logic, clock driver, comparator

12. **StrongARM offset from its SR latch.** *Cause:* a NAND SR latch hung
    straight on the latch nodes loaded them by its state: 5-20 mV of offset
    toward the last decision, and both +-5 mV inputs read 1 (sacomp_tr).
    *Fix:* two identical kit inverters, then a NOR SR latch.
13. **The Icarus reset test gave X** with `logic rst_n = 0` at declaration (no
    negedge, so the asynchronous reset never fired). Under d_cosim the inputs
    arrive as an x-to-0 edge. Matters for the reset test to come.
42. **The comparator saw n2's DC.** cf_sacomp's gates sat on the
    followers' outputs fp, fn, so the DC between them (A0 times the input
    quad's offset, with g3's and the followers') acted as latch offset:
    -17.8 to 22.1 mV over the 8 samples at tt (offset bench's cmp_dc_mv,
    extracted core), 3 sigma about 42 mV against 37 mV per 1% of f0 at the
    test swing, so a 3-sigma die would lock about 1% off. *Cause:* each
    decision read one sample of fp - fn, the 20 kHz signal and the DC
    together. *Fix:* the comparator is AC-coupled and reset. 0.5 pF of
    cap_cmim couples fp, fn to the latch's gates gp, gn, and two small
    transmission gates tie gp, gn to VOCM while CMPRST is high, which in
    calibration is the quarter period after a decision (CHQ and not CHI),
    released at CHQ's fall, and outside calibration always (item 46). The decision at CHQ's next rise,
    25 us later, sees s(rise) - s(fall): the DC cancels, the 20 kHz sample
    doubles with the same sign (cf_cal keeps F0_LOW_LEVEL = 0), and after
    calibration nothing toggles. Sampling fp - fn on capacitors at both
    CHQ edges and comparing the samples doubles the signal too, but needs
    two capacitors a side, a switch on each for each edge and a way to
    subtract the samples before the latch; here the coupling capacitor
    holds the sample taken at the release, the latch takes the other, and
    two switches do it, both opening with their gate side at VCM, so their
    charge injection is common-mode to first order. What remains is the
    latch's own offset: the input pair went from 2 to 16 um2 a device and
    the latch pairs from 0.3 to 2 um2 (NMOS) and 1.2 um2 (PMOS), because
    the NMOS latch pair's offset, divided only by the input pair's gain of
    about 4, was as large as the pair's own (cmp_residue with mismatch on
    one group of devices at a time, tt: sigma 2.0 mV from the 8 um2 input
    pair, 2.3 from the 0.3 um2 NMOS latch pair, 0.8 from the PMOS pair,
    0.35 or less from the reset gates and the precharge switches, 0.5 from
    the kit cells). The coupling capacitors pass 94% of a step to the
    gates; 1 pF moved the residues by 2% only. sacomp_tr decides right at
    the three corners in 1.43 to 1.81 ns (0.68 ns at tt before) with 0.28
    pC a decision and its reset at tt (0.10 pC before). *Figures* (cmp_residue, 8 samples, schematic),
    residue per sample in mV, the same within 0.05 mV at +40 and -40 mV
    of DC:

    | corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | mean | sigma | mean +- 3 sigma |
    |---|---|---|---|---|---|---|---|---|---|---|---|
    | tt | -2.03 | 4.27 | -1.15 | -0.02 | 1.68 | -1.54 | -0.42 | 0.02 | 0.10 | 2.03 | -6.00 .. 6.21 |
    | ss_cold | -2.03 | 3.15 | -1.59 | -0.42 | 1.49 | -2.03 | -0.51 | 0.22 | -0.21 | 1.81 | -5.65 .. 5.22 |
    | ff_hot | -1.64 | 5.74 | -0.07 | 0.81 | 2.32 | -0.95 | -0.07 | -0.32 | 0.73 | 2.34 | -6.30 .. 7.75 |

    Against the doubled sample, 74 mV per 1% of f0 at the test swing, 7.75
    mV is about 0.1% of lock. With a half-sine of 0.2 V differential
    between the release and the decision (the test swing, as at lock) in a
    copy of the deck, the reset gates' leakage moved the nominal residue
    by +0.05 mV at tt and ss_cold and +0.49 mV at ff_hot. The reset pulls
    VOCM by 6.3 mV at tt (3.5 at ss_cold, 18.6 at ff_hot: the decision's
    common-mode kickback on gp, gn), and it is back within 0.07 mV at the
    release. The chain (`signoff sim signoff/chopfront.toml chain --corner
    tt --samples 0`, extracted core) calibrates as before: code 32, no
    cal_fail, 5.59 ms, lock 0.26% (f0 19.949 kHz), gain 38.49 dB,
    fs_gain_db 38.65 dB, 36.44 uW (765 s of analysis).

46. **The chain stopped at ff_hot with trap after the comparator became
    AC-coupled** ("timestep too small" with trouble at the thermocouple's
    node tcp, at a clock edge 12.71 ms into the run; CI run, extracted
    core). With a 0.4 us step cap, or 10 pF on VCMI in place of 2 pF, it
    stopped at 9.81 ms instead; with the earlier comparator on the same
    cells it ran to the end (12.2 CPU-minutes), and gear at reltol 1e-3
    ran too (15.3). *Cause:* after calibration the reset was open, so the
    comparator's gates gp, gn floated on their coupling capacitors with
    only the switches' leakage to VOCM, and each chopping edge kicked
    them. *Fix:* CMPRST is held high whenever CAL is low (two kit NAND2 in
    cf_clkdrv in place of the NOR3), so outside calibration the gates sit
    on VOCM through the closed switches and nothing toggles. (While rst_n
    is low, cal_en is high and CHQ low, so the gates still float from
    power-up until the first reset window, about 100 us in the benches;
    the first decision comes 28 resets later.) The chain then
    ran to the end at ff_hot with trap (13.3 CPU-minutes, gain 39.35 dB)
    and at tt (code 26, lock 0.11%, fs_gain_db 38.88 dB), but stopped at
    ss_cold at 22.09 ms, 2 ms after the input passed -5 mV. With a
    0.25 us step cap trap ran at ss_cold (fs_gain_db 35.71 dB, 15.9
    CPU-minutes); gear at reltol 1e-3 with the 0.5 us cap ran at tt and
    ss_cold (38.82 and 35.60 dB, 16.9 and 17.1 CPU-minutes) and, on the
    earlier comparator, at ff_hot. Which harness or cell change stops trap
    cannot be told in advance, so the chain now sets gear for itself. The
    calibration bench followed: in the CI run with the held reset its
    sample 3 at ss_cold stopped with trap 10.5 us into the supply ramp. Its
    fs_gain_db at ss_cold is 0.2 dB under the earlier cells' 35.89 dB
    with trap (35.69 dB with trap on these cells), inside the row by 0.1
    dB: the ends compress at ss_cold (review F3), which cf_selamp's next
    generation must mend.
43. **The tuning range did not hold over mismatch.** Over the 8 samples
    at tt the trim search spread the code over 20 to 41 (sigma about 6
    codes, 5% of f0), and ss_cold locked at code 50, so a 2-sigma die
    pinned at 63 there: the chain over the samples at ss_cold ended
    sample 2 at code 63 with cal_fail = 1 and fs_gain_db 30.64 dB.
    *Cause:* the small mirrors of the ITUNE path. From each device's gm/ID
    at the operating point (tt) and the kit's Pelgrom coefficients, the
    current reaching g2's and g3's tails moved by 2.3% from XNS3 against
    XND (16 um2), 2.5% from XNTD against XT2 and XT3 (16 um2), 1.2% each
    from XPR against XPO and XPTN against XPT, and 1.1% from the DAC's
    diode, 3.9% in all, which f0 follows as I^0.84; the gain cells' diodes
    add about 1% of f0. *Fix:* the mirrors grown at the same W/L as
    stacked groups of the same unit, so the ratios stay those of equal
    units: XNS3, XPR and XPO three stacked groups of three units (9 units'
    area), XPTN two groups of four (8), XNTD three groups of six (18). The
    DAC's unit went from 10 to 40 um2 (the step at the major carry within
    about 40% of an LSB at 3 sigma), and K0 and the diode from 74 and 12
    to 105 and 15 units, which puts the codes of the three corners where
    3 sigma of each corner's spread stays 3 LSB inside both ends. The
    search bench (extracted core, 8 samples, CI run) now reads codes 20
    to 29 at tt (sigma 3.27 codes, 2.2% of f0), 36 to 48 at ss_cold (4.49
    codes, 2.6%) and 7 to 13 at ff_hot (2.14 codes, 1.4%), with LSBs of
    0.54 to 0.73%; 3 sigma about each corner's mean reaches code 55.3 at
    ss_cold and 3.6 at ff_hot. The Pelgrom sigma from each device's
    gm/ID at the operating point (1.3 to 1.5% of f0 at ff_hot) matches
    ff_hot's samples; at tt and ss_cold these samples spread more than an
    earlier draw did (1.7 and 1.9%), and a sigma from 8 samples is known
    to about 25%. ff_hot sits low because the DAC's units run under VDSsat
    there (review V1). The stacked XNTD also raised f0 at code 32 by 4% at
    tt and 8% at ss_cold (selamp_blk), which the codes take up. cf_selamp's
    layout follows (XPTN1, XPTN2 beside XPT, XNTD1 to XNTD3 between the
    halves of XT2), 30 um wider.
## Benches and tools (ngspice, d_cosim, signoff)

14. **d_cosim ran with no logic** ("Unable to open input file", "mismatched
    input counts 10/0") for 10 minutes. *Cause:* `sim_args` without `$ROOT/`:
    signoff links only paths under the root. *Fix:* `$ROOT/build/rtl/...`.
15. **d_cosim's vector order:** ivlng takes each vector's nodes most
    significant bit first; a list from bit 0 up put clk on code_in[5].
    *Fix:* the harness lists them MSB first.
16. **Icarus's libvvp runs once a process:** alterparam plus reset can't
    restart the logic. *Fix:* a second reset pulse in the same transient.
17. **ngspice control language:** `<` and `>` in `let` are file redirections
    (use `lt`, `gt`); `log()` is the natural log (use `log10`); `ac lin 2`
    gives one point (use three); a one-point vector can't be indexed; after
    `noise` the spectrum plot is the current one; `{vdd}` is not expanded in
    `.control` (the decks use `.csparam`).
17a. **adc_bridge with in_low < in_high counted every clock edge twice.** The
    first chain run calibrated in 2.8 ms instead of 5.6 ms and landed on code
    60. *Cause:* between the two thresholds the bridge outputs an unknown
    state, and for Icarus both 0->x and x->1 are posedges. *Fix:* one
    threshold, in_low = in_high = vdd/2.
17b. **The whole chain simulated at 3.5 to 6 minutes a millisecond** (first
    runs at tt), which puts a 22 ms chain bench past an hour. *Causes found by
    counting time points:* the CM ringing above (x7); the clock driver's
    delay chains (four dlygate4sd3 cells a chain: about 220 time points at
    each clock edge, then 80 with NAND pairs and inverters), and 158 DAC unit
    devices (one PSP evaluation each, every iteration). *Fixes:* CMFB
    compensation; a cross-coupled NOR clock driver (3 gates in series); each
    DAC bit one device of 2**k unit fingers (17 devices; the kit's mismatch
    scales with the device's whole W*L, so the draw is that of its units).
17c. **CI can't hold the whole-chain benches in 30 minutes.** After the fixes
    of 17b a whole-chain run still costs about 800 time points a chopping
    period (each CHI/CHQ edge ~110 points through the kit buffer and the clock
    driver at reltol 1e-4, each 80 kHz clock edge ~30-40) at ~2 ms a Newton
    iteration for ~270 PSP devices: 2.4 minutes a simulated ms alone, 3.3 with
    eight runs side by side. chain and fullscale (20 ms each) took 67 minutes
    a run at tt; the offset bench (28 ms, nine runs) would need over two
    hours more. *Fix for now:* the offset bench is a sweep outside CI
    (sweeps/offset.toml, `make offset`), its rows stand in signoff/pending
    with the sweep's figures; tried and dropped: slower bridge edges, kit
    inverters in place of buffers, extra wire loads (3% or worse). *Open:*
    a cheaper offset method (the model for long records, as the
    specification allows) is the next work. *Closed later* by entries 24
    and 25: the offset bench loads a trim-searched code, and the runs use
    trap at reltol 1e-3 on a finger-merged extraction.
17d. **.noise at ss_cold: the operating point does not converge** (gmin and
    source stepping fail, NaN node voltages; noise bench, ss_cold). The
    transient benches at ss_cold start from the supply ramp and run. *Fix:*
    benches/powerup.tcl runs the AC deck's own circuit from a supply ramp,
    hands the last node voltages to ngspice as .nodeset and runs the deck
    again; noise, stab and the offset search use it where plain .op fails.
18. **cal_cosim took 7 minutes for 5.9 ms** with `tran 20n`: the step cap.
    *Fix:* tmax 1 us.

44. **The search bench's operating points failed at ss_cold.** With the
    code changed by `alter` after a power-up at code 32, the operating
    point of a distant code failed gmin and source stepping on 4 of the 8
    samples at ss_cold, and on one sample it converged to a wrong state
    (lag -328 degrees). *Fix:* a 10 GOhm shunt on every node in that deck
    (`.option rshunt=1e10`): every sample converges at the three corners,
    and at tt and ff_hot the codes equal those with 100 GOhm. A power-up
    transient for every trial code also works, at three times the CPU.
45. **Two benches saw different dies under the same sample number.** The
    search bench first had its own static harness with ten kit buffers
    ahead of cf_top, and its codes over the 8 samples at ss_cold did not
    match the calibration bench's sample by sample. *Cause:* the kit draws
    mismatch device by device in netlist order, so a different harness
    shifts every draw. *Fix:* the search bench uses the chain's harness
    (cf_harness.inc with cf_static.inc), as the offset and calibration
    benches do, so sample k is the same die in all three.
47. **The offset bench stopped on one sample with trap.** In the CI run
    with K0 = 105, the offset transient of sample 5 at tt stopped at
    8.34 ms ("timestep too small", trouble at tcp), so the offset and
    supply_shift rows had 7 of 8 values. *Cause:* the same trap stop at a
    chopping edge as the chain's (item 46), which moves from run to run
    with small changes of the circuit. *Fix:* the offset transient runs
    with the configuration's trap and, only where trap stops that way,
    again with gear (`tran_run` in benches/decks.tcl; the bench then
    prints tran_gear = 1). Gear on every run would cost about 11
    CPU-minutes more in CI (25% more time points at sample 7), over the
    budget's margin. On sample 7 trap and gear read OUT's first window
    at -1.67628 and -1.67437 mV, 0.1% apart (scratch copies of the CI
    run's decks).
48. **CI's CPU time near its budget again.** With the gear repeat the
    whole run took 194 CPU-minutes against 200 (fresh clone, 8 cores).
    *Cause:* the AC benches' power-up transients: 0.3 ms at a 0.1 us cap
    for every search sample, every code of the noise bench's search, every
    stab and model run, about a quarter of those benches' time. *Fix:*
    0.15 ms. The power-up only seeds .nodeset, and ngspice's .op from it
    lands within its tolerance of the old one: over the 24 search runs the
    codes are the same and the LSB moves by 0.35% at most (0.537152 to
    0.539027% at ss_cold sample 3); noise, stab_cmfb and the model row at
    ff_hot and ss_cold read the same to every printed digit, stab_lpf at
    tt 74.097 against 74.114 deg (`signoff sim` of those benches, scratch
    copies). A coarser step for the ripple bench's rippled run (0.1 us in
    place of 0.05 us) saves nothing, because gear at reltol 1e-5 takes
    shorter steps than either cap (200110 time points both ways, the same
    0.33313 uV); raising ngspice's DC iteration limit made the search
    slower (32 against 20 s).

## Corners, the output reference, the drawn core (later work)

19. **OUT clipped at ss_cold** (review C1; chain, ss_cold, schematic): the
    LPF's reference was VOCM, the followers' average, 0.73 to 0.76 V, and OUT
    must reach its reference + 0.42 V under one saturated PMOS at 1.14 V.
    *Fix:* a port VOREF = 11/12 VREF (0.55 V) from its own low-impedance rppd
    string in cf_refdiv (12 units, about 22 kOhm, 2 pF to VSS); the LPF and
    every figure read OUT against VOREF; VOCM stays a monitor.
20. **The VOREF tap unbalanced the MFB network:** its 20 kOhm Thevenin
    resistance sat in series with the INP side's R2 only, a ratio error of
    the CM difference (0.15 V) times the network's CM gain. *Fix:* a 20 kOhm
    rppd replica in series with the INN side's R2 (XR2Ne).
21. **The LPF took about 13 ms to settle after power-up** with C2' returned
    to VSS (its bottom plate charged through MOhm from VOREF). *Fix:* C2'
    returned to VOREF: about 2 ms.
22. **CMFB phase margin about 27 deg at tt** (stab, schematic) once the
    bench could measure it. Raising the degeneration R raised the margin
    and lost the common mode at the corners (n1 and n2 100 to 200 mV off at
    5.1 MOhm; chain ss_cold fs_gain_db 30.7 dB). *Open:* the design keeps
    1.7 MOhm; the attempts and analysis are in doc/attempts/stab_cmfb.md.
23. **The demodulator's switches had 55 kOhm at ss_cold** (chopout_sw, the
    followers' high swing) against the 20 kOhm of its row. *Fix:* W 1 to 3 um
    (13.5 kOhm).
24. **The extracted core doubled a run's CPU time** (a 1.5 ms chain test:
    253 s against 116 s on the schematic). *Cause:* Magic writes every finger
    of a multi-finger device as its own instance: 459 PSP instances in
    cf_selamp against the schematic's 114, each evaluated every iteration.
    *Fix:* the simulated netlist is Magic's (through `signoff extract`) with
    parallel fingers merged into one instance with m = N
    (tools/mergefingers.tcl, make pex), capacitances and nets untouched:
    71.6 s against 160.2 s for the chain's first 2 ms at tt.
25. **Trap stopped with "timestep too small"** at the thermocouple node tcp
    (offset sample 5 at tt, at a 10 us supply step; and the chain at ss_cold
    while the input overdrove the amplifier). *Fix:* the supply steps of the
    offset bench are 50 us ramps, and the chain caps its step (0.2 us
    first, 0.5 us now, which runs every corner to the end in three quarters
    of the CPU time); see the README for the setting taken and its
    comparison with gear.
26. **xmu = 0.4 (trap's damping) lowered the ring-down Q by about 10%**, a
    numerical loss that reads as a circuit one: not used.
27. **Tcl regular expressions:** `\b` is a backspace in Tcl's ARE, not a word
    boundary (use `\y`, or `\m` and `\M`); a figure read with `\b` found
    nothing.
28. **f0 read at the calibration swing** (review C3): the ring-down read
    from the clock stop includes the large-signal resonance. *Fix:* the
    chain reads the ring-down from 0.5 ms after the clock stops, where n2 is
    25 to 31 mV peak to peak at the three corners (under 50 mV), and prints ring_pp_mv beside f0_err_pct.
29. **The AC trim search and the calibration disagree by one code at tt**
    (no mismatch: the chain's calibration 31, the search 30 or 32 by run).
    *Cause:* 20 kHz falls within a fraction of an LSB of a code boundary and
    the calibration decides at the test swing, with the comparator's own
    offset. The offset bench read -3.55 uV at code 30 (schematic, trap) and
    -3.53 uV at code 32 (extracted core, gear at reltol 1e-3) at tt: a code's
    step moves the figure far less than the row's margin. On the extracted
    core with trap at reltol 1e-3 both give 32 at tt.
30. **A failed .op cost 11 CPU-minutes** (stab at ss_cold: gmin stepping,
    source stepping and ngspice's transient operating point all fail before
    benches/powerup.tcl falls back to its power-up run; the noise search
    lost about a minute on each of its seven AC runs the same way). *Fix:*
    powerup.tcl starts every AC deck from the power-up operating point:
    stab and noise take 1.0 to 1.4 CPU-minutes at each corner (12.1 and 9.2
    at ss_cold before), with the same figures at tt, ss_cold and ff_hot.
31. **The offset bench ran without its logic** when the project's path had
    capitals (a CI clone under /tmp/ci.Jz3e): ngspice lowercases a .model
    line, so d_cosim's sim_args path named no file; ngspice only warned
    ("Unable to open input file", "mismatched XSPICE/co-simulator input
    counts") and the run went on with the clocks undriven, reading 38 to
    703 uV over the samples. *Fix:* benches/decks.tcl gives each d_cosim
    file to ngspice through a link with a lowercase name in the run folder
    (as signoff does for its own decks), and both warnings now fail a run
    (tests/decks_test.tcl).
32. **An input far over range reads as one in range** (overrange bench,
    tt, extracted core): above about 7 mV the resonator saturates and OUT
    folds back, +20 mV reading as +3.2 mV and +50 mV as +1.9 mV. *Cause:*
    the chopped gain needs the resonator's sine at n2; a saturated n2 is a
    square whose fundamental stops growing while the followers' swing
    limits. *Fix:* none in the block; the datasheet tells the user that an
    over-range or open thermocouple must be caught by another test.
33. **The planted DAC fault stopped the model instead of failing its row**
    (CI, fault idac_bit5_on_d4): with f0 equal at codes 0 and 32 no power
    law fits, the model ended with $fatal, and signoff counts a row with no
    value as not caught. *Fix:* where no power law fits, the model's f0
    follows the three points linearly (it still stops if f0 does not rise
    from code 0 to 63); the fault now reads 4.1 to 15.9 dB of model error.
34. **The transfer bench stopped at ss_cold** (its first form: one rising
    ramp from -8.5 mV): "timestep too small" at node tcp at 16.6 ms with
    trap and at 15.6 ms with gear, both while the input was beyond -7.5 mV,
    where the resonator saturates (item 32); tt and ff_hot ran to the end.
    *Fix:* the bench never goes over range: reads 0 to +5 mV on a ramp from
    -4.5 mV and 0 to -5 mV on one falling from +6.2 mV, with the lag taken
    on the falling ramp; on an ideal chain with ss_cold's LPF every step
    reads within 0.05 dB (tests/transfer_test.tcl).
35. **The chain bench reads its end segments low at ss_cold** (found with
    the transfer record, extracted core): it reads 35.52 dB over -5..-4 mV,
    35.61 over +4..+5 and 37.15 dB over ±1 mV, where the settled record
    reads 36.88, 36.67 to 37.10 and 36.84 dB. *Cause, in part:* its reads
    come 3.2 to 9.2 ms after a change of slope, and at ss_cold the LPF
    (131 Hz, lag 1.88 ms) is still settling; a linear model built from the
    chain's own response at ss_cold (a scratch copy of the chain deck,
    extracted core, with
    the input stepped to +2 mV at 5.7 ms, and one with it held at zero,
    17.7 ms each; the step settles to 139.5 mV, 36.87 dB, with 2.7%
    overshoot) gives 37.14 dB over ±1 mV, so the LPF explains the ±1 mV
    reading. It does not explain the ends: the same model gives 36.59 dB
    (top) and 36.87 dB (bottom); the chain's reads at ±5 mV are 5.5 and
    8.6 mV short of it at OUT. On the transfer bench's slower ramp (0.5
    mV/ms) they are not. So a large-signal effect in the core with a time
    constant of milliseconds lowers the ends on the chain's 1.25 mV/ms
    ramp; not identified yet (the headroom at full scale at ss_cold is
    -90.8 mV, doc/crossings.md). *Fix:* none yet; the function row at
    ss_cold is met by 0.02 dB on this bench.
36. **CI's CPU time at the edge of its budget**: 172 to 202 CPU-minutes
    over four runs of the same code against 200. *Cause, from counting time
    points* (1.5 ms of the offset deck at tt, extracted core, code loaded,
    one run at a time): about 80 accepted points a 12.5 us clock period, of
    which about 48 at the chopping edge (cf_clkdrv and the switches), 14 at
    the clock's falling edge, which the logic does not use (the pulse
    source's breakpoints and the kit inverter), and 12 between edges; and
    46 of the 338 PSP devices were the harness's kit cells (the clock
    inverter, the reset buffer and ten buffers), eight of them on CAL,
    CMPCLK and D5..D0, which hold still after the calibration. *Fix:* the
    clock goes straight to its bridge, low for 100 ns before each rising
    edge; CAL, CMPCLK and D5..D0 are behavioural sources at the bridge's
    level times VDD/vdd; reset goes to its bridge; CHI and CHQ keep their
    kit buffers. On the same 1.5 ms (those pins then as fixed levels):
    60.2 s of CPU against 71.5 s (38866 Newton iterations against 40486);
    two CI runs then took 114 and 110 CPU-minutes (README, CI). The chain
    (extracted core) reads the same gains within 0.001 dB at the three
    corners, the lock within 0.01% and the power within 0.08 uW (the
    removed buffers' leakage no longer counts in I(VDD)); the offset at tt
    reads the same within 0.003 uV; the mismatch samples are a new draw
    (the harness's kit cells draw before the core's devices, and ten of
    them are gone). *Tried and dropped:* the clock from a digital
    oscillator (d_osc) saved 23% of the points, but d_cosim then took
    clock events at time points that ngspice rejected afterwards ("XSPICE
    time is behind vtime", "time reversal" in the Icarus shim); those pins
    as fixed levels (the same figures, but a logic output's level follows
    its supply, which the offset's supply steps need); the clock inverter
    kept with the shorter pulse: the chain stopped at ss_cold (item 38).
37. **The ripple figure was not converged** (ripple bench, tt, extracted
    core, 20 mV at 1 MHz on VDD, code 32; the bench form of that time, a
    window before the ripple and one 1 ms after its start, 7.05 ms). It
    moved with the step cap and the method: at reltol 1e-3, 5.85 / 12.24 /
    7.40 uV with trap at 0.1 / 0.05 / 0.025 us and 9.90 uV with gear at
    0.05 us (2.63 and 13.58 uV with the earlier harness); at reltol 1e-4,
    1.45 / 0.21 uV with trap at 0.1 / 0.05 us and 0.76 / 0.52 / 5.49 uV
    with gear at 0.1 / 0.05 / 0.025 us; at 1e-5, 0.38 uV (gear, 0.05 us);
    at 1e-6, 0.360 and 0.366 uV (gear, 0.1 and 0.05 us, 2611 and 2724 s
    of CPU). At 0.1 us and 1e-3 it also moved with the ripple's phase
    (0.37 to 6.08 uV over four phases). *Cause, from splitting the supply*
    (gear, 1e-4, 0.025 us, one block at a time on a clean copy of VDD): with
    the LPF on the clean supply the shift fell to 0.04 uV; with the clock
    driver, the resonator and its bias, or the modulators and the
    comparator on it, it stayed at 5.5 uV. The 5.49 uV scaled as the square
    of the ripple (1.39 uV at 10 mV, 0.03 uV with none), as a rectification
    does. The LPF alone (a scratch deck of cf_lpf at tt, inputs at 0.70 V)
    shifts OUT by +15.2, +15.2, +15.0, +14.5 and +14.2 uV at 0.1, 0.05,
    0.025, 0.0125 and 0.00625 us with gear at 1e-6 (trap: +12.1 uV), by
    +29 uV at 1e-5, and by anything from -2 to +486 uV at 1e-4. So the
    physics is a rectification of about 15 uV at OUT (0.2 uV at the input)
    in the op-amp, and the integration error of a 1 MHz waveform at the
    looser tolerances is larger than that. *Fix:* the bench runs the window
    twice from power-up (2 to 3 ms), on a quiet supply (the
    configuration's trap at 1e-3, as the offset bench) and with the ripple
    from the start (gear at reltol 1e-5, 0.05 us); the difference is the
    figure. In CI it reads 0.34 uV (the quiet run 127 s and the rippled run
    1065 s of ngspice's analysis time), against 0.36 uV from the one-run
    form at 1e-6, and the stretch row is met. One run at 1e-6
    with the ripple 90 degrees later stopped with a d_cosim "time reversal"
    at 6.41 ms, so the phase was not swept again.
38. **The chain bench stops at ss_cold with trap in some forms of the
    harness** (extracted core; "timestep too small" at node tcp, 10.83 ms
    in one CI run and 11.06 ms in a `signoff sim ... chain --corner
    ss_cold` trial, both near the top of the up ramp, +6.4 mV, where the
    resonator is overdriven at ss_cold). Of five forms of the harness that
    differ only in the drivers of the clock and the other logic pins and
    the order of two kit buffers, three ran to the end at ss_cold and two
    stopped: the 0.5 us step cap makes this run end, not every run.
    *Tried:* gear at reltol 1e-3 on the chain bench (`signoff sim ...
    chain` at the three corners, on a form that had stopped with trap)
    runs all three, but reads fs_gain_db 35.44 dB at ss_cold against
    trap's 35.52 (gain 37.14 against 37.15 dB, lock 0.35% against 0.26% at
    tt): the function row's margin at ss_cold lies inside the two methods'
    difference, and gear misses the row. *Fix:* none yet; the harness in
    the benches is one of the three forms that run (a run is
    deterministic, so CI repeats it), which keeps the bench running but
    mends nothing. The mend belongs in the core: headroom at ss_cold for
    the ramp's +6.5 mV (selamp_op reads -90.8 mV at full scale there,
    doc/crossings.md), or a method that is robust and agrees with trap.
39. **sacomp_tr decided wrong under the configuration's trap** (`signoff
    sim signoff/chopfront.toml sacomp_tr --corner tt --schematic`, trap at
    reltol 1e-3): ok = 0 at tt, ss_cold and ff_hot. With the step held to
    0.2 ns every decision came out inverted (-5 mV read 1, +5 mV read 0);
    at 2 ns they were mixed. The same deck with gear decided right at
    every step tried. *Cause:* the latch's regeneration is an unstable
    pole, and trap's growth factor (1 + hλ/2)/(1 - hλ/2) turns negative
    once the step passes 2/λ, so the sign of the latch nodes flips every
    step and the decision follows the step count, not the input. The
    crossings (gear at 1e-4) read right, which hid it. *Fix:* the deck
    sets gear at reltol 1e-4 for itself, with a 2 ns step (8 s of CPU): it
    decides right at the three corners (0.68, 0.94 and 0.52 ns) and at the
    four crossings. The chain's calibration runs its comparator under
    trap too; at tt it landed on code 32, the code the offset bench's
    static trim search finds, so its decisions there were right at the
    swing they met (tens of mV at the comparator), but a decision near
    balance in a chain run is not to be trusted to better than an LSB.
40. **The +-0.35 V linear range is not reached at ss, and the fallback
    gain split is not taken.** gm_dc (common mode held) reads g2 and g3
    86 to 89% down at +-0.35 V at ss_cold, since the V-to-I tails run out
    of headroom at 1.14 V cold (doc/crossings.md 4). The bar for the
    range is the function row (fullscale.fs_gain_db inside the gain
    window), and the chain meets it at the three corners (35.89 dB at
    ss_cold in CI, extracted core), so the gain stays in the core (38 dB)
    and the LPF stays near x2.2 (x2.3 since item 41). The fallback (core 26 dB, LPF x4.4) would
    not lower the noise, would need the op-amp's input devices grown and
    the calibration's test input rescaled to 190 mV at n2 at the
    lowest-gain corner, with g2 and g3 linear to the larger swing that
    gives at the highest-gain corner. The margin at ss_cold was 0.02 dB,
    inside the difference between trap and gear (item 38), until item 41
    raised it to 0.39 dB; a change that costs the core headroom at ss_cold
    can still fail the row there.
41. **The function row at ss_cold rested on the integration method.** The
    chain (extracted core, k = 2.2) read fs_gain_db 35.52 dB at ss_cold
    with the configuration's trap at reltol 1e-3, 35.44 with gear at 1e-3
    (item 38) and 35.48 with gear at 1e-4 (`signoff sim ... chain
    --corner ss_cold` on a copy with `method=gear reltol=1e-4`, 1905 s):
    the tighter run misses the 35.5 dB bar. *Cause:* the chain's gain sat
    low in its window. tt read 38.11 dB, under the 38.4 to 38.8 dB that the
    gain budget centres tt on, and the ends of the ramp at ss_cold lose
    about 1.6 dB to compression (item 35). *Fix:* the LPF's DC gain k from
    2.2 to 2.3 (R1 shorter), and C2 trimmed (C2d and C2Pd 19 um in place of
    28 um) to bring the corner back to 200 Hz (lpf_ac: 2.303, 199.8 Hz;
    194.6 Hz before the trim). On copies with k = 2.3 and the old C2 the
    chain read 38.49 / 37.50 / 39.35 dB (tt / ss_cold / ff_hot) and
    fs_gain_db 38.63 / 35.77 / 39.19 dB with trap at 1e-3, and 37.49 and
    35.73 dB at ss_cold with gear at 1e-4 (2010 s of CPU). The ends
    compress more as OUT swings further at 1.14 V, so fs_gain_db at
    ss_cold gained 0.25 dB of the 0.39 dB.
49. **The calibration failed with slow devices at 85 C and fast ones at
    -20 C.** The search bench there (`signoff/tuning.toml`, extracted
    core, no mismatch) ended at code 63 with f0 3.11% low (ss, 85 C,
    1.14 V) and 2.37% low (1.32 V), and at code 0 with f0 1.66% and
    1.81% high (ff, -20 C, 1.14 and 1.32 V), so cal_fail rose.
    *Cause:* with the code held, f0 spread x1.55 over the twelve
    crossings of process, supply and temperature, against the DAC's span
    of x1.42 to x1.50. The converters' g followed 1/R of their rppd, and
    rppd moves with cap_cmim at ss and at ff, so R C alone spread about
    x1.46. f0 also fell about 0.09% a kelvin, mostly in the gain cells
    and not in rppd (170 ppm/K): from -20 to 85 C at tt their current
    ratio fell 3.8% through the mirrors of the ITUNE and IB paths, and
    their diodes' gds/gm rose from 3.1 to 7.6% (VDS = VGS = 3.5 UT at
    85 C). The locked corners pair slow devices with cold and fast ones
    with hot, where temperature offsets process, and the search bench's
    margin rows ran only there. *Fix:* the converter tails take I0 from a
    reference in cf_selamp with I0 R_ref = UT ln 8 (a PMOS pair 1:8 in
    weak inversion over an rppd of XR2's segment width and bends, a
    cascoded 1:1:1 NMOS mirror, a start-up), so g2 and g3 follow
    ITUNE/UT rather than 1/R and f0 keeps cap_cmim's +-10%. The mirrors
    that set ITUNE at the tails (cf_bias's IREF branch, XPT, XPTN, XNTD)
    are four times the area at the same W/L, and the DAC is IREF/16
    (108 + code). With the code held, f0 at code 32 spreads x1.29 over
    the twelve crossings (schematic, scratch runs of the calibration's
    criterion), and the search lands on codes 49 to 51 at ss, 85 C and 11
    to 12 at ff, -20 C (extracted). Over the 8 samples the search's code
    spreads 28 to 31, 41 to 46 and 17 to 18 at tt, ss_cold and ff_hot
    (sigma 0.9, 1.5 and 0.5 codes, against 3.3, 4.5 and 2.1 before), as
    the tails' bias no longer carries the small IB-domain mirrors. A
    review of the plan before it was built found that the first sizing
    (I0 0.54 uA at tt) raised ITUNE at lock and with it the CMFB's static
    error at ss_cold, so that n2 clipped at full scale; I0 R2 at tt went
    back to 0.60 V (I0 0.48 uA), which puts ITUNE at lock at ss_cold 6%
    under the earlier cells'. The same review found the reference's NMOS
    mirror in triode and its start-up device leaking 3% of its current at
    ff, 85 C: the mirror's cascodes now take a replica bias that puts
    each mirror's drain at the diode's own VDS, and the start-up device
    is stacked and held at VSS.
50. **The chain stopped at ss_cold on the present cells.** With gear at
    reltol 1e-3 the chain bench stopped with "timestep too small" at
    22.34 ms (node tcp), after its last gain read and before the
    ring-down, with the input ramp past -7.8 mV and n2 overdriven (0.22 V
    differential). *Cause:* as in 38 and 46, the run sits at the edge of
    convergence where the resonator is overdriven, and a small change of
    the circuit moves it across. *Fix:* the deck runs gear at reltol
    5e-4, which ran to the end at the three corners (`signoff sim` on a
    scratch copy of the configuration, extracted core): gain 38.545,
    37.55 and 39.357 dB, fs_gain_db 38.856, 35.633 and 39.33 dB, lock
    0.006, 0.045 and 0.21% at tt, ss_cold and ff_hot. Also run at
    ss_cold: gear at 1e-4 (gain 37.55 dB, fs_gain_db 35.675 dB, lock
    0.045%), and gear at 1e-3 on a copy that holds the input after the
    last read (fs_gain_db 35.624 dB, lock 0.063%); both ran to the end.
    At ss_cold 5e-4 took 894,521 Newton iterations against that copy's
    781,471 (14% more).
