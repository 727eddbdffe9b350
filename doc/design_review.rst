Design review table
===================

One row for each finding of the plan's reviews (R1 to R15, the later cases
C1 to C6, B1 to B5 on the revised budgets, D1 to D5 on a worked noise
budget, F1 to F3 and G1 to G5 from the reading of the drawn core's netlists
and the plan's second generation of cf_selamp, V1 to V4 from the review of
the AC-coupled comparator and the grown tuning path, S1 to S11 on the
budgets for cf_selamp's second generation, W1 to W12 on their revision, and
E1 to E6 found in the runs): the failing case in short, its severity, the fix or the reason for
none, the test or run that covers it, and its status now. Severity: *high*
(a locked row fails), *medium* (a budget or design target fails, or a row
passes for the wrong reason), *low* (a method or bookkeeping fault).

"Schematic" means the hand-written netlists; "extracted" means the drawn
core (cf_chopin, cf_selamp, cf_chopout) as Magic extracts it, with parallel
fingers merged (``make pex``), and every other block as schematic. Figures
name their run: ``chain tt`` is ``signoff sim signoff/chopfront.toml chain
--corner tt``; ``make blocks`` and ``make crossings`` are the block benches.
The chain, offset, ripple, noise and stab figures below are on the extracted
core; the block benches (selamp_ac, gm_dc, selamp_op) run on the schematic
(``--schematic``, they probe devices by name).

Findings R1 to R15
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 18 25

   * - #
     - failing case
     - severity
     - fix (or reason for none)
     - test or run
     - status
   * - R1
     - a pair into a floating C integrates at g/(2C): f0 halves and the SAR pins at 63
     - high
     - 24 pF floating on n1 and n2, g = 6 uS a device at lock
     - selamp_ac: f0 and peak gain beside g/(4 pi C) and (g_in/2)Q/(2 pi f C)
     - closed: tt peak gain 47.19 against 47.15, f0 20.18 kHz against 20.96 (parasitic C, 3.7%); ff_hot 49.41 against 49.85
   * - R2
     - +-0.32 V at n2 needs about 1 uA peak; 3 uA for g2 + g3 + g4 slews above 3.7 mV
     - high
     - g2, g3 linear V-to-I converters into gain cells, about 4 uA each
     - gm_dc at the three corners; chain.fs_gain_db (rows function_tt, function)
     - rows met (see README); the 5% target over +-0.35 V missed: g3 6.3% at tt; at ss_cold g falls 86 to 89% at +-0.35 V and 1.43% (g2) / 1.35% (g3) at +-0.175 V (gm_dc, schematic, common mode held by copies of VCM1 and VCM2): the V-to-I tails lose headroom at 1.14 V cold; listed in signoff/pending (crossings)
   * - R3
     - uncascoded drains on n1, n2 load g4: Q 6.7
     - high
     - every drain cascoded (regulated cascodes)
     - selamp_ac prints Q at codes 0, 32, 63; chain prints q_ring
     - closed: Q 9.73 / 9.77 / 9.81 at tt, 9.44 / 9.57 / 9.65 at ff_hot (selamp_ac); ring-down Q in the README
   * - R4
     - input pair and n1 loads have no common window
     - high
     - folded cascode, separate VCM1 and VCM2
     - selamp_op: smallest VDS - VDSsat at full scale
     - open: -55.6 mV at ff_hot, -98.6 mV at ss_cold (schematic, gear, a stack judged as one device; tt does not converge), -47 to -91 mV at the crossings on earlier cells (doc/records.md, doc/crossings.md) (signoff/pending: crossings)
   * - R5
     - tuning range: ss_cold needs x1.3, the code pins at 63 with cal_done high
     - high
     - K0, Iu from the measured f0 spread; cal_fail on 0 and 63; later sized for corners and 3 sigma of mismatch (F1)
     - search bench over the 8 samples at the three corners (rows search_margin, search_lsb); calibration bench over the samples (rows cal_lock, cal_fail); chain prints code and cal_fail
     - closed at the three corners with mismatch (F1): calibrated codes 29 to 32, 42 to 47 and 18 to 20 over the samples, no cal_fail; the twelve crossings of supply and temperature lock within 0.79% (make tuning_records); ff_slowpass falls outside (signoff/pending: crossings)
   * - R6
     - only a weak-inversion g keeps f0 still over temperature
     - medium
     - drift after calibration is the model's figure
     - the model's lock-drift curve (make drift, doc/records.md)
     - measured, open: with the code held after a calibration at 27 C the model puts f0 +0.86% off at -20 C and -2.10% at 85 C (make drift, parameters from transistor AC runs at tt, extracted core), since the converters' tails follow ITUNE/UT (doc/failures.md 49); a calibration at one end of the range read at the other misses by up to 3.24%, so the datasheet asks for a new calibration or a loaded code there
   * - R7
     - fs_gain_db read from a bench that did not print it
     - high
     - the chain prints chain.fs_gain_db (the locked rows now read it)
     - signoff run: function_tt, function
     - closed
   * - R8
     - LPF op-amp offset too large for its 8 uV share
     - high
     - NMOS pair 7000 um^2 a device, loads 400 um^2
     - offset.vos_uv over the 8 samples
     - see the offset rows in the README
   * - R9
     - gain budget: tt must sit at 38.4 +- 0.4 dB
     - high
     - LPF ratio, followers with bulk at source
     - chain.gain_db at three corners
     - rows met; tt below the 38.4 centre (README)
   * - R10
     - DC at the comparator input acts like latch offset
     - medium
     - counted in the lock budget at first; the comparator is now AC-coupled and reset at CHQ's fall, so it decides on the change of the followers' output over half a period (F2)
     - cmp_residue over the 8 samples at the three corners; the calibration bench over the samples at ss_cold
     - closed by F2. The first run of this row (a copy with 25 mV in series at the comparator's + input, chain tt, extracted core) moved the calibration from code 32 to 33 and f0 from 19.95 to 20.11 kHz, 0.8% or one code; it was booked as "about 0.3%", which was wrong. Over the 8 samples at tt the followers' DC read -17.8 to 22.1 mV (3 sigma about 42 mV, about 1% of lock)
   * - R11
     - LPF resistors' noise and area uncounted
     - medium
     - rhigh <= 10 MOhm; LPF noise in the datasheet
     - LPF .noise in the datasheet (lpf_ac)
     - measured: 2666 nV/rtHz at OUT at 10 Hz (lpf_ac, tt, schematic), 31.7 nV/rtHz referred to the input by the chain's gain; in doc/datasheet.md beside the estimate
   * - R12
     - a negative gain voids the log
     - low
     - chain non-inverting; lone-max figures printed as absolute values
     - chain.gain_db printed signed
     - closed
   * - R13
     - noise read at OUT is attenuated 80 dB by the LPF
     - low
     - .noise to the followers' output
     - noise.en_nv with gain_20k beside it
     - closed as a method (the row itself is missed)
   * - R14
     - the offset bench too long for CI
     - high
     - code by trim search in the same run, then one transient with it loaded
     - CI CPU time; offset rows in CI
     - closed: the offset bench runs in CI (README: CPU time a run)
   * - R15
     - LPF reference and CM mismatch times resistor mismatch
     - medium
     - superseded by VOREF (C1, B1); the INN side's R2 has a replica of the VOREF tap's resistance
     - offset.vos_uv; a run with 0.1% mismatch in one MFB resistor
     - closed: on a copy with the INP side's R2 0.1% high (XR2Pa 0.4% long), offset tt read -1.98 uV against -3.37 uV (extracted core, trap): 1.4 uV for 0.1%, inside the 25 uV row; the offset rows cover the samples

Later cases C1 to C6 (C1 to C4 also came as cases 1 to 4 of a second review)
-----------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 18 25

   * - #
     - failing case
     - severity
     - fix (or reason for none)
     - test or run
     - status
   * - C1
     - at 1.14 V OUT can't rise 0.42 V above the followers' average
     - high
     - held: OUT clipped at ss_cold (chain, schematic); fixed with VOREF = 0.55 V from cf_refdiv, every figure read against it
     - chain.fs_gain_db at ss_cold (segments, C2)
     - fixed (doc/failures.md 19 to 21)
   * - C2
     - fs_gain_db over -5..+5 mV passes with OUT clipped from 2 mV up
     - high
     - held as a method fault: fs_gain_db is the gain farthest from 38 dB of -5..+5, -5..-4 and +4..+5 mV, all from one calibration
     - rows function_tt, function; make transfer (20 steps of 0.5 mV, doc/records.md)
     - fixed: chain prints fs_full_db, fs_top_db, fs_bottom_db; no step clips (36.67 to 38.98 dB at the three corners)
   * - C3
     - the SAR locks the large-signal resonance; the ring-down from the test swing hides it
     - high
     - f0 read where n2 is small (ring-down from 0.5 ms after the clock stops)
     - chain.f0_err_pct with ring_pp_mv
     - fixed as a measurement (n2 25 to 31 mV peak to peak where f0 is read, chain at the three corners); g2, g3 change between small signal and the test swing not within 0.15% (gm_dc over +-0.175 V: 0.26% / 0.39% at tt, 1.43% / 1.35% at ss_cold, 0.49% / 0.50% at ff_hot; signoff/pending: review_B5)
   * - C4
     - the fallback gain split breaks the 150 mV test swing
     - medium
     - not taken; the rule stands in the plan
     - chain.fs_gain_db at the three corners, the bar that would call for the fallback
     - closed: the function row is met at the three corners (35.89 dB at ss_cold, 0.39 dB above the bar, after E4), so the fallback is not taken and needs no test (doc/failures.md 40)
   * - C5
     - noise budget counted g2, g3 as plain pairs
     - high
     - hand budgets per family first (doc/noise.md)
     - noise.en_nv; selamp_noise breakdown
     - open: no family closes; row missed (doc/attempts/noise.md)
   * - C6
     - CI over its CPU budget with the offset rows outside it
     - high
     - trap at reltol 1e-3, finger-merged extraction, trim-searched offset code, shorter windows; the harness's clock and static pins (doc/failures.md 36)
     - .ci/run prints CPU time
     - see README (CI)

Review of the revised budgets, B1 to B5
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 18 25

   * - #
     - failing case
     - severity
     - fix (or reason for none)
     - test or run
     - status
   * - B1
     - figures read against VOCM after a separate reference: -1.74 mV offset
     - high
     - every figure reads OUT against VOREF; the INN side's R2 carries a replica of the tap's resistance
     - offset.vos_uv
     - closed (offset rows in the README)
   * - B2
     - the benches as written need about 700 CPU-minutes
     - high
     - function rows on the chain; offset by trim search; ripple alone at tt
     - .ci/run CPU time
     - see README (CI)
   * - B3
     - a class-A family at the scaled peak needs about 45 uW
     - medium
     - each family's current in doc/noise.md
     - chain.p_uw at tt; doc/noise.md
     - power met at tt; no family built
   * - B4
     - the noise target leaves no margin; ss_cold gave no value
     - high
     - tt target 49.5 raw; ss_cold through a power-up operating point
     - noise.en_nv at three corners
     - ss_cold gives a value now; the row is missed at every corner
   * - B5
     - the lock lines summed to 2.0%
     - medium
     - comparator and DC 20 mV 3 sigma, g2 and g3 within 0.15%
     - chain.f0_err_pct; gm_dc at the test swing
     - lock met at three corners; the 0.15% line is not met (C3; signoff/pending: review_B5)

Worked noise budget, D1 to D5
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 18 25

   * - #
     - failing case
     - severity
     - fix (or reason for none)
     - test or run
     - status
   * - D1
     - a converter's g is 2/(R + 2nUT/I0), not 1/R
     - high
     - used in every hand budget of doc/noise.md
     - doc/noise.md
     - answered in the budget; the family was not built
   * - D2
     - the modulation index is fixed by the half drop: 0.4 V a half for 0.15%
     - high
     - answered in doc/noise.md (no common mode fits at 1.14 V)
     - doc/noise.md
     - answered; not built
   * - D3
     - the stack does not fit at 1.14 V; a splitter is no cascode
     - high
     - answered in doc/noise.md
     - selamp_op at ss_cold and ff_hot
     - answered; the built design's own stack misses at ff_hot (R4)
   * - D4
     - the sinks carry the sum of every source's current
     - medium
     - counted at the sum in doc/noise.md
     - selamp_noise breakdown
     - answered
   * - D5
     - the tuning must span corners and mismatch (about x1.8)
     - medium
     - the ITUNE path's mismatch cut to about 2% of f0 so that six bits with an LSB under 0.8% span the three corners and 3 sigma (F1); the crossings of passives against transistors stay outside
     - search bench over the samples at the three corners; search at the crossings
     - closed for the locked corners (F1); the crossings stay listed (signoff/pending: crossings)

Own findings from the runs, E1 to E6
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 18 25

   * - #
     - failing case
     - severity
     - fix (or reason for none)
     - test or run
     - status
   * - E1
     - the ripple figure moves with the time step (2.63 to 13.58 uV) and with the ripple's phase against the clock (0.37 to 6.08 uV): the stretch row read as met for the wrong reason
     - medium
     - the shift is a rectification in the LPF's op-amp of about 15 uV at OUT, below the integration error at reltol 1e-3 and 1e-4; the bench runs a quiet and a rippled run and the rippled one at reltol 1e-5 (doc/failures.md 37)
     - ripple tt at reltol 1e-3 to 1e-6 and step caps of 0.1 to 0.025 us; the supply split block by block; the LPF alone down to 6.25 ns
     - closed: 0.34 uV in CI (0.36 uV at 1e-6); the phase was not swept at the converged setting (a run at 90 degrees stopped in d_cosim)
   * - E2
     - at ss_cold the chain's end segments read about 1 dB under the settled record on the chain's 1.25 mV/ms ramp, beyond what the LPF's settling gives
     - medium
     - none yet; cause not identified (doc/failures.md 35)
     - chain ss_cold; transfer ss_cold; a linear model from the chain's own step response at ss_cold
     - open; the cause stands, and the function row at ss_cold now holds by 0.39 dB with trap (35.73 dB with gear at 1e-4 before the C2 trim) after E4
   * - E3
     - sacomp_tr decided wrong under the configuration's trap (decisions inverted at a 0.2 ns step): trap's growth factor turns negative on the latch's unstable pole; the crossings' gear had hidden it
     - medium
     - the bench sets gear at reltol 1e-4 for itself; the chain's calibration under trap landed on the trim search's code at tt (doc/failures.md 39)
     - sacomp_tr at tt, ss_cold, ff_hot and the four crossings
     - closed for the bench; a chain decision near balance is trusted to one LSB
   * - E4
     - the function row at ss_cold was met by 0.02 dB with trap at 1e-3 and missed with gear at 1e-4 (35.48 dB): the chain's gain sat under the band the gain budget centres tt on
     - high
     - the LPF's k from 2.2 to 2.3, C2 trimmed back to 200 Hz (doc/failures.md 41)
     - chain at the three corners; chain ss_cold with gear at 1e-4
     - closed: fs_gain_db 38.65 / 35.89 / 39.19 dB and gain 38.49 / 37.51 / 39.35 dB at tt / ss_cold / ff_hot in CI
   * - E5
     - search ends at code 63 (f0 3.1% low) at ss, 85 C and 0 (1.8% high) at ff, -20 C
     - high
     - tails' I0 from a UT-over-rppd reference; DAC IREF/16 (108 + code)
     - signoff/tuning.toml, make tuning_records
     - closed
   * - E6
     - OUT read at cal_done sits up to 579 uV (input-referred) off: the demodulator starts there
     - medium
     - the datasheet gives the wait to 25 uV: 3.2, 4.5, 2.1 ms
     - make settle_records
     - closed

Drawn core's netlists and the second generation's plan, F1 to F3 and G1 to G5
-----------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 18 25

   * - #
     - failing case
     - severity
     - fix (or reason for none)
     - test or run
     - status
   * - F1
     - the 8 samples at tt spread the code over 20 to 41 (sigma about 6 codes, 5% of f0) and ss_cold locked at code 50: a 2-sigma die pins at 63 there (the chain over the samples at ss_cold ended sample 2 at 63 with cal_fail and 30.64 dB)
     - high
     - the ITUNE path's mirrors grown as stacked groups of equal units; DAC unit 40 um2 (doc/failures.md 43); now K0 108 and a 16-unit diode, with the converters' tails on a UT reference (doc/failures.md 49)
     - search bench over the 8 samples at the three corners (row search_margin, at least 3 LSB from both ends; row search_lsb, at most 0.8%); calibration bench over the 8 samples at ss_cold (rows cal_lock, cal_fail)
     - closed: codes 28 to 31 (tt), 41 to 46 (ss_cold), 17 to 18 (ff_hot), sigma 0.6%, 0.8% and 0.3% of f0, LSB 0.44 to 0.65% (search, extracted core, 8 samples); the calibration over the samples locks within 0.45% with no cal_fail at the three corners (doc/records.md)
   * - F2
     - the comparator saw the followers' DC: -17.8 to 22.1 mV over the 8 samples, about 1% of lock at 3 sigma, 2.0 to 2.3% with one LSB
     - high
     - the comparator AC-coupled (0.5 pF) and reset to VOCM in the quarter period after each decision, released at CHQ's fall: it compares the samples at CHQ's fall and rise, so the DC cancels and the 20 kHz sample doubles (doc/failures.md 42)
     - cmp_residue over the 8 samples at the three corners (row cmp_residue, mean plus and minus 3 sigma within 15 mV); calibration bench over the samples
     - closed: residue mean plus and minus 3 sigma -6.0 to 6.2 mV at tt, -5.7 to 5.2 mV at ss_cold, -6.3 to 7.8 mV at ff_hot (schematic), the same within 0.05 mV at +40 and -40 mV of DC
   * - F3
     - at ss_cold the NMOS cascodes of n1 and n2 reach VDS of 0.001 and 0.000 V at the peaks beyond +-4 mV and n1, n2 sit 85 and 70 mV under VCM1, VCM2: the compression of the ends (E2); with mismatch fs_gain_db 34.44 dB on one sample
     - high
     - the stack budgeted at ss_cold 1.14 V and centred; part of cf_selamp's second generation
     - selamp_op at ss_cold and the crossings; chain at ss_cold with trap and gear; the chain over the samples at ss_cold
     - open: cf_selamp's second generation (signoff/pending: crossings)
   * - G1
     - the revised comparator line (15 mV at 3 sigma) contradicted the measured DC (3 sigma about 42 mV): the lock sum came to 2.54%
     - high
     - the line holds once the DC is cancelled before the latch (F2)
     - as F2
     - closed with F2: the residue's 3 sigma is under 8 mV at every corner
   * - G2
     - modulation indices sized at tt; at ss_fastpass the test swing over nUT is 1.28 times tt's, so the 0.5% designs read 0.8 to 1.2% there, and with that crossing's 1.10% LSB the lock sum is 2.49%
     - medium
     - m sized at the largest swing over nUT of any corner or crossing; part of cf_selamp's second generation
     - gm_dc at the crossings; search at the crossings (LSB)
     - open for the second generation; the present cell's g change is the review_B5 item in signoff/pending
   * - G3
     - a degenerated converter at V_half 0.26 V does not fit a 1.14 V stack at -20 C, and its g moves by 0.11 of its current
     - medium
     - dropped from the plan's families
     - none needed
     - closed
   * - G4
     - the 59 raw noise figure counted the sources at their old target; at the kit's factors and real currents the cell reads about 69 raw at 21 uA
     - medium
     - each candidate's hand budget at the measured factors (doc/noise.md)
     - selamp_noise breakdown; the candidates' budgets
     - open: cf_selamp's second generation
   * - G5
     - "the CMFB trims at most a fifth" leaves 0.6 to 0.73 uA of standing current a side against g3's 1.16 to 1.54 uA peaks, so the cascodes cut off on every negative peak
     - high
     - outputs straight onto n1 and n2 through their own cascodes, or the standing sources counted in power and noise; part of cf_selamp's second generation
     - selamp_op at full scale at ss_cold and the crossings; stab.cmfb_pm_deg
     - open: cf_selamp's second generation

The AC-coupled comparator and the grown tuning path, V1 to V4
-------------------------------------------------------------

One reader who had no part in the change took the specification, the plan
and the built cells after they were built, worked the cases below through
them by hand and with short runs on a scratch copy (operating points of
cf_bias, cf_idac and the ITUNE path at codes 0, 32 and 63 at the three
corners; cmp_residue with a 0.2 V half-sine between release and decision at
ss_cold), and found these faults. It found to hold: the reset's release two
clock periods before every decision, including a slot's first; the doubled,
DC-free decision up to 90 degrees of detuning; the reset switches at VOCM
0.65 and 0.72 V at ss_cold (residue -0.10 to +1.66 mV with the half-sine);
the kickback and the release's injection; start-up with CAL low; the
stacked mirrors' headroom; the ITUNE-tracking top sources at code 63.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 18 25

   * - #
     - failing case
     - severity
     - fix (or reason for none)
     - test or run
     - status
   * - V1
     - at ff_hot the DAC's units run under VDSsat: the diode XR at VDS = VGS = 64.7 mV against 129.8 mV, so the output's ratio to IREF at code 0 is 7.77 against 108/16 = 6.75 (+15%, +2.5% at tt and ss_cold) and the span 1.52 against 1.58; ff_hot's codes sit lower than the ratio alone would put them, which widens the corners' spread of codes
     - medium
     - none in this release: the three corners keep 16 codes or more from either end over the samples (calibration and search); the units' VDS (a denser XCB, so that cs sits above vg, or a replica cascode) goes with the DAC's next centring, which cf_selamp's second generation needs for its own g
     - an operating-point deck of cf_idac and cf_bias at the three corners, codes 0 and 63 (VDS - VDSsat, the group ratios), then the search bench at the three corners
     - open (signoff/pending: review_V1_V2)
   * - V2
     - the step at the major carry (31 to 32) exceeds the LSB line at 3 sigma: with 40 um2 units at gm/ID 29 (tt) and 35 (ss_cold) the carry's sigma is 0.14 and 0.17 LSB, so the step reaches about 0.88% and 0.89% of f0 against 0.8%, and the DNL alone 0.26 to 0.31% against the budget's 0.2% for settling and DNL; search_lsb reads the step at the calibrated code only, so it cannot see the carry; the lock row still closes (0.89 + 0.1 + 0.5 + settling under 1.9%)
     - medium
     - none in this release, for the reason of V1; with V1 mended, K0 and the diode raised by about 1.25 (3 sigma step about 0.7%), or the two MSBs as three unary segments
     - a DC deck of cf_idac with mismatch (32 samples or more at tt and ss_cold): the step at every carry in mean LSB
     - open (signoff/pending: review_V1_V2)
   * - V3
     - the span's 3 sigma rests on 8-sample sigmas: at ff_hot an earlier draw gave 0.9% of f0, the Pelgrom estimate at the operating point 1.3 to 1.5%, which puts ff_hot's 3 sigma low end at code 3.5 to 4.4 rather than 7 (still 3 LSB or more)
     - low
     - the larger of the two sigmas stated (doc/failures.md 43); the present draw reads 0.3% at ff_hot (codes 17 to 18), and the Pelgrom estimate's 1.5% puts the 3 sigma low end near code 10
     - the search bench at ff_hot with 32 samples or more
     - answered in doc/failures.md 43
   * - V4
     - while rst_n is low cal_en is high and CHQ low, so CMPRST is low and the comparator's gates float from power-up until the first reset window (about 100 us in the benches, the whole reset in silicon)
     - low
     - none: 28 resets come before the first decision; the cell's comment and doc/failures.md 46 say so (they first said the gates never float); holding the reset on during rst_n needs cal_en registered on the first clock, a change of cf_cal left for a later release
     - the cal bench (every sample calibrates)
     - answered; not mended

Budgets for cf_selamp's second generation, S1 to S11
----------------------------------------------------

One reader who had no part in the budgets took the specification, the plan,
the design review and doc/noise.md (hand budgets for the second generation,
with family B in triplet cells chosen) and worked the cases below through
them. Short scratch runs were made outside the repository, one ngspice
thread each, with the kit's corner libraries: operating points of the
budget's single devices at five process and temperature corners (VDSsat,
VGS, Cgg), their drain-current noise at 20 kHz, 1 MHz and 20 MHz at tt, the
small-signal resistance of three pseudo-resistor forms at seven corners,
and cf_bias with cf_idac into a diode the size of XPT at codes 0, 32 and 63
over temperature at tt, ss and ff. The stack windows, the noise sums, the
triplet's describing function and the CMFB's needs are hand analysis on
those figures. No candidate cell exists, so nothing below was run on one and
no finding is verified. Each window below takes a swing a side of 0.154 V
at tt (selamp_op) scaled by C, so 0.140 V with wcs and 0.171 V with bcs.

The reader found these to hold:

- the device table (noise factors at 20 kHz reproduced within 0.01, and
  VDSsat and VGS at tt, ss -20 C and ff 85 C within 1 mV)
- the noise table's sums (41.2 raw at 26 uA, each line within 0.1) and the
  peak current of 0.944 I_in
- the triplet's describing function (0.43% at most up to 0.26 V with nUT
  28.1 mV, m = 0.61 at tt full scale)
- the divider's noise formula (4.6 nV for eight gates at Cs 4 pF and a fixed
  250 MOhm)
- the tuning arithmetic as written (1.46, about 1.60 against 1.50, or a
  sigma of 1.8% at ss_cold)
- the CMFB's range over the code (the PMOS-to-NMOS ratio error times the
  code span moves it by about 0.03 I_in)
- the drift from n alone (-0.46% at -20 C, -0.52% at 85 C)

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 18 25

   * - #
     - failing case
     - severity
     - fix (or reason for none)
     - test or run
     - status
   * - S1
     - the headroom column takes VDSsat at ss -20 C, the smallest. In weak inversion VDSsat is about 4 UT, so it is 123 mV (PMOS) and 131 mV (NMOS) at 85 C on every process (measured at ff and ss), against 88 and 94 mV. Family B stacks six devices between the rails, so the n1 and n2 window (hand) is 9 mV at tt, 74 at ss_cold, 12 at ss_fastpass, 37 at ff_slowpass, -25 at ff_hot (1.32 V), -205 at ff_hot_lowv and -51 at tt with 1.14 V (the supply_shift step). With no margin at all ff_hot_lowv keeps 35 mV. Family A counted alike reads +42 mV at ff_hot and about -140 at ff_hot_lowv
     - high
     - family A in a four-device stack (NMOS cell tail, cell device, one regulated cascode under the node, an uncascoded long PMOS source unit b above it), with VDSsat at each corner's temperature (doc/noise.md, headroom). The window is 41 mV at ff_hot_lowv, 157 mV at tt with 1.14 V and 189 to 283 mV elsewhere; B6, B5 and A5 stay closed at ff_hot_lowv (-204, -31, -132 mV). NMOS cascodes are kept because the NMOS VA is 1.3 to 2.8 V (T1); the PMOS source goes uncascoded at VA about 31 V (T2). VCMI moves to 0.36 V so that the shared folding node fits at 85 C
     - a stack deck of each half at ff 85 C and ss -20 C, 1.14 V, then selamp_op at the three corners, the four crossings and tt at 1.14 V
     - answered by hand analysis on device runs T1 and T2; no stack deck or selamp_op run on a cell
   * - S2
     - the windows of different corners do not overlap. ss_fastpass needs the common mode of n1 and n2 within 0.573 to 0.585 V and tt at 1.2 V within 0.605 to 0.614 V, so a VCM1 or VCM2 at a fixed fraction of VREF cannot sit in both. The budget's 0.58 V +- 7 mV misses tt by about 20 mV
     - high
     - VCM1 and VCM2 from replica stacks (tail unit, cell device and cascode under one source unit) whose node sits at each corner's window centre (0.68 V at ss_cold to 0.81 V at ff_hot); 5 mV of replica error and 8 mV of loop error counted against a 30 mV window, which every corner and crossing keeps (11 mV spare at ff_hot_lowv)
     - the replica's output against each corner's window (hand, then selamp_op)
     - answered by hand analysis; the replica not simulated
   * - S3
     - the CMFB must hold the common mode to about 6 mV against the 0.08 I_in (0.285 uA at 26 uA) that the budget gives it, so its DC transconductance must reach about 47 uS a side while its sensor stays linear over 0.17 V a side. The present CMFB errs by 46 to 77 mV at ss_cold and ff_hot_lowv and has 29.5 degrees at ff_hot (extracted) and 14.9 to 39 degrees at the crossings. The budget gives the CMFB 0.75 uA of sensing and no gain, sensor range or phase margin
     - high
     - a CMFB budget in doc/noise.md: a capacitive fast path onto the sources' own gates (39 and 58 uS, no DC gain, unity gain 0.3 to 0.75 MHz over corners and codes, about 60 to 65 deg) and an integrating DC path through degenerated differential-difference pairs, so that the static error is their offset (3 sigma about 8 mV) and not a ratio to a transconductance; 0.75 uA for both nodes
     - stab (row stab_cmfb) at the three corners and the crossings, codes 0 and 63; selamp_op's common mode against VCM1 and VCM2
     - answered by hand analysis; the margin rests on the sources' channel delay (fT about 1.4 MHz at l = 16 um), which needs stab with the NQS model; open until then
   * - S4
     - the 250 MOhm on each divided gate moves with the corner. An off PMOS (w 0.3 um, l 10 um) reads 297 GOhm at tt 27 C, 3.4 GOhm at ff 85 C and 27 TOhm at ss -20 C, a back-to-back pair 93 times from tt to ff 85 C (measured). Sized at tt, the divider line becomes about 47 nV at ff_hot and the estimate about 77 nV/rtHz against 60 (hand). Sized at ff_hot, R·K·Cs is 4 to 30 s at ss_cold. The gate current (0.78 pA/um2 at ff 85 C, S4 in the budget) also shifts each gate's DC by about 0.2 mV per um2 of gate at 250 MOhm
     - high
     - pseudo-resistors held by a replica diode at a PTAT reference current (about 0.9 nA): measured (T3) 111 / 90 / 133 MOhm at tt / ff 85 C / ss -20 C at 2 nA, a spread of 1.48, so 250 / 202 / 300 MOhm; divider line 2.4 nV at tt and 2.9 nV at ff_hot (four divided gates, Cs 6 pF); settling 4.6 to 6.9 ms, covered by the reset (S5); the NMOS cells' gate current is 7.6 pA per 160 um2 at ff 85 C (T4), 9 mV common and under 1 mV differential on each gate
     - .noise of one divided gate at the three corners; noise.en_nv at ff_hot
     - answered: R's spread measured on one device (T3), the rest hand analysis; the divided gate's .noise at three corners not run
   * - S5
     - start-up. The CMFB moves 0.08 I_in, while a half whose divided gates are not at their bias is off and leaves its 0.77 I_in unbalanced, so the node sits at a rail until the gates settle through S4's resistance (seconds at ss_cold). Nothing else returns it (hand)
     - high
     - a reset held through power-up and released before the first calibration slot closes every divided gate onto its bias replica and each source gate and DC-path node onto the replica's bias, so the nodes start from the balance of two nominal currents from either rail (about 30 us); the capacitive fast path has no DC state to latch
     - a start-up run of the cell from n1 and n2 at either rail, gates at either rail, at ss_cold and ff_hot
     - answered by hand analysis; the DC path's sign with a node at either rail is left to the start-up run, open
   * - S6
     - the tails of the offset pairs are not common mode. At +-2.35 nUT each outer pair sends tanh(1.175) = 0.83 of its tail's noise differentially, which adds 0.39 F_tail I_in to the sum of F·r for each half, 2.4 in all for g2, g3 and g4 with weak-inversion tails (hand). The cell then reads 46.9 raw at 26 uA (56.8 nV/rtHz estimated at ff_hot with S4's line held at 5 nV) and needs about 24 uA, not 19.1, for 49.5 raw. The 0.1 I_in that CMFB2 feeds into n2 also needs a return that the table leaves out (about 4 raw)
     - medium
     - counted: 0.689 F_tail I_tail / I_in for each outer tail of a triplet (0.77 I_in equivalent a cell in family A, 13.2 raw each for g2 and g3); the n2 return is the n2 source itself, so CMFB2 injects no current of its own; A4 reads 49.7 raw at 40 uW with them
     - selamp_noise's breakdown; noise.en_nv at the three corners
     - answered by hand analysis; no selamp_noise breakdown on a cell
   * - S7
     - the tuning span takes the ITUNE mirrors as +-2% over corners. cf_bias with cf_idac reads ITUNE/IBIAS at code 32 as 1.120 at tt, 1.083 at ss -20 C 1.14 V, 1.265 at ff 85 C 1.32 V and 1.256 at ff 85 C 1.14 V (measured), which is -3.3% and +12.9% (V1). With C +-10% and 3 sigma of 2.9% (ss) and 1.4% (ff), the current must span 1.62, and about 1.70 with 3 LSB at each end. That is beyond the linear DAC's 1.50 and beyond the 1.65 of the geometric DAC that the budget names
     - high
     - span taken with the measured ITUNE path: 1.65 (1.73 with the ends) unmended, 1.47 between codes 3 and 60 with V1 mended to +-2%; a linear DAC with LSB <= 0.8% at code 3 spans 1.46 there and falls short by about 1%; a DAC whose six bits weight the exponent (1.008^code) spans 1.58 and covers it with 7% to spare, but not the unmended path; V1's mend first, then that DAC with its carry steps (V2) budgeted
     - the DAC deck at the corners; search bench over the 8 samples at every corner and crossing
     - hand analysis on the review's DAC deck; open until V1 is mended and the DAC deck and search bench run at the corners and crossings
   * - S8
     - f0 follows ITUNE/(n·UT), and the budget's drift (-0.45% and -0.5%) counts n alone. With code 32 held from 27 C, ITUNE/IBIAS moves -1.8% at -20 C and +5.9% at 85 C on tt, +11.2% at 85 C on ff and +3.1% on ss (measured, same deck), so f0 moves about -2.3% and +5.4% on tt against the 2% target. The gate capacitance of the halves also sits in each divider's lower plate (about 4 pF a side if the flicker lines are met by area), and a 640 um2 PMOS's Cgg moves +3.8% at -20 C and -2.3% at 85 C (measured), about 1% of K
     - medium
     - drift column redone: n (-0.46 / -0.52%), the cells' gate capacitance in K (three 320 um2 devices, 3.6 of 22.8 pF, -0.6 / +0.4%), cap_cmim TC (0.02%) and the ITUNE path; with the path as measured -2.9% at -20 C and +5.8% at 85 C; with the path held to +-0.5% by V1's mend, -1.6% and -0.6 to +0.4%
     - make drift on the built cell; the DAC deck at -20, 27 and 85 C at the three processes
     - hand analysis; the 2% target is met only if the ITUNE path is flat to 0.5%, which no run shows yet, so open
   * - S9
     - the budget notes that the PMOS followers do not fit but counts no cost. At ss_cold OUTP would sit near 1.1 V against about 0.90 V that the quiet source allows. An NMOS follower with its bulk at VSS has a gain of about 1/n = 0.74 against the 0.95 of the gain budget (-2.2 dB, k from 2.3 to about 3.0, and the op-amp's offset scaled by (1 + k)/G), and it puts the demodulator and comparator near 0.36 to 0.51 V, under chopout_sw's 0.43 to 0.88 V (hand)
     - medium
     - NMOS followers with the bulk at VSS, 0.5 uA each: gain about 0.74, so the LPF's k goes from 2.3 to about 3.3 and the op-amp's offset term from 7.5 to about 9.9 uV (offset budget about 17 uV against its 15 uV target, row 25 uV); output common mode about 0.45 V
     - chopout_sw and sacomp_tr at the new common mode; chain at the three corners
     - budgeted by hand; chopout_sw and sacomp_tr at 0.45 V not run, open
   * - S10
     - power. The chain now reads 36.44 uW at tt (doc/failures.md 45), not 35.1, so 26 uA in cf_selamp gives about 38.9 uW, over the 38 uW target with 1.1 uW to the limit. The overhead counts 0.6 uA for boosters, while each half's own regulated cascode and the folding cascodes make 14 of them (0.875 uA at the present 62.5 nA each). S6 asks for more current on top
     - medium
     - base taken from the present chain (36.44 uW, cf_selamp 23.95 uA, the rest 7.70 uW), so cf_selamp may draw 26.9 uA at 40 uW and 25.3 uA at 38 uW; overhead recounted at 4.6 uA with four boosters (the cascodes are shared, 0.25 uA); A4 reads 49.7 raw at 40 uW, 51.6 at 38 uW, 48.7 with 1 uA taken from the LPF op-amp
     - chain.p_uw at tt
     - answered by hand analysis; the noise row does not close with margin within 40 uW
   * - S11
     - ss_cold's 0.132 V a side is the present cell's compressed swing (XNC2P in triode). Uncompressed it is about 0.140 V, so the window is 74 mV, not 90, and ss_fastpass's is 12 mV, not 14. The triplet falls 1.62% at 0.339 V and 2.2% at 0.353 V (describing function, hand), against the 1.5% stated
     - low
     - swings taken from the gain at each corner (0.154 V a side at tt, 0.140 V with cap_wcs, 0.171 V with cap_bcs); K is set by 0.43% at ss_fastpass's test swing; the triplet's 1.62% at ss_fastpass full scale falls on a high-gain crossing and pulls the gain window's high side by about 0.14 dB
     - selamp_op's n2 swing on the built cell
     - answered by hand analysis; selamp_op on the built cell not run

The choice of family B does not stand as budgeted. S1 applies to family A
as well, so the choice between the families is taken again once the
headroom column is redone at 85 C. S4, S7 and S8 concern parts that every
weak-inversion family shares, and they are answered before any cell is
built.

The revised budget for cf_selamp's second generation (A4), W1 to W12
--------------------------------------------------------------------

One reader who had no part in the revision took the specification, the
plan, the rows above and doc/noise.md as revised (family A in the
four-device stack, A4), with the present cells, and worked the cases below
through them. Short scratch runs were made outside the repository, one
ngspice thread each, with the kit's corner libraries and no mismatch: a copy
of chop_sw with VCMI at 0.30 and 0.36 V at ss_cold, tt (1.2 and 1.14 V),
ff_hot and ff_hot_lowv; the common source of a triplet of 320 um² NMOS
devices (outer pairs at a W/L ratio of 10.5, ideal tails 3:2:3 at the PTAT
current) swept over the full-scale gate swing at tt, ss and ff 85 C; the
drain-noise factor at 20 kHz and 1 MHz of a centre and an outer cell device
at tt; the transadmittance phase of one PMOS source unit b from 0.1 to 1.5
MHz and the loop gain of n2's capacitive common-mode path (lumped, loop
broken at Cc) with the kit's quasi-static and NQS models at three and four
corners; an NMOS follower's operating point at each corner's window centre;
a copy of sacomp_tr at a common mode of 0.42 and 0.35 V at ss_cold; and the
cf_chopout path at 0.32 and 0.425 V at ss_cold. The DAC's steps come from a Monte Carlo
of unit errors in Python with the unit sigma that V2 implies (1.76% for a
40 um² unit). The triplet's describing function and everything else are hand
analysis. No candidate cell exists, so nothing below was run on one and no
finding is verified.

The reader found these to hold:

- the windows table as written (every limit within 1 mV of T1 and T2, for
  example 0.695 to 0.736 V at ff_hot_lowv)
- the noise table's sum (49.75 raw, each line within 0.1) and 27.1 nV for
  nUT 33.9 mV
- the triplet's describing function: g moves by 0.41% at most up to 0.26 V
  peak differential with nUT 28.1 mV, and by 1.7% at 0.342 V
- the comparator and the demodulator at the NMOS followers' common mode:
  right decisions at 0.42 and 0.35 V at ss_cold (2.1 and 4.2 ns), and the
  cf_chopout path at 0.68 and 1.45 kOhm at 0.32 and 0.425 V
- the followers' gain of 1/n, which moves by under 1% over process and
  temperature, and the op-amp's offset term at k = 3.3 (9.8 uV)
- the CMFB's sign, the fast path's phase margin (W8), and the DC path's
  sign with a node at either rail for a DC path with NMOS inputs
- the input pair's tail at VCMI 0.36 V at ss_cold (0.39 V against 0.21 V)
- the pseudo-resistors' reset injection (a few fC on 22.8 pF, about 0.2 mV
  on a gate)
- differential DC from the sources' and cells' mismatch, about 4 mV on n1
  and n2 at 3 sigma with 3.9 mV um for both device types (hand)
- the power arithmetic (26.9 uA in cf_selamp gives 39.98 uW)

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 20 18 25

   * - #
     - failing case
     - severity
     - fix (or reason for none)
     - test or run
     - status
   * - W1
     - the window at ff_hot_lowv leaves out three terms. The cells' common source moves with the gate swing (0.342 V over K = 3.8, 90 mV differential at the gates). At ff 85 C the centre pair's source rises 15.9 mV and the outer pairs' moves from -18.9 to +29.7 mV, a span of 48.6 mV (46.8 mV at tt, scratch triplet). The tails need their 20 mV at the lowest point and the devices their 50 mV at the highest, so the stack needs 48.6 mV more. The swing is the present cell's 0.308 V at Q 9.77. At the design point (gain 50, Q 10) it is (4/pi) x 5 mV x 50 = 0.318 V, which is 0.177 V a side with cap_bcs and 0.183 V with the gain budget's Q +0.3 dB, and that takes 24 mV. The cells' gate current shifts the divided gates by 9 mV (doc/noise.md), which moves the common source too. The window at ff_hot_lowv is then about -41 mV against the 30 mV that the CMFB needs (hand). The shared folding node at 85 C keeps 6 mV of its 55 mV (0.392 to 0.398 V). tt at 1.14 V keeps about 85 mV and every other corner 120 mV or more
     - high
     - none within the budget as it stands. The levers, each with its cost by hand, are source unit d (+43 mV, F 1.34), doublet cells (span about 23 mV at K = 6.0, so +25 mV, 54.2 raw before W2), or less swing on n1 and n2 by moving gain into the LPF (3 dB gives about +100 mV at ff_hot_lowv, with k about 4.7 and the op-amp's term about 13 uV). The folding node also needs a reference that stays inside its range at 85 C, which a booster's own VGS (about 0.1 V there) does not give
     - a stack deck of one triplet half with its tails, cascode and source at ff 85 C and 1.14 V over the full-scale gate swing (smallest VDS - VDSsat), then selamp_op at the three corners, the four crossings and tt at 1.14 V
     - open
   * - W2
     - the shared folding node balances the pair's current (IB, PTAT) against g3's cells (ITUNE). The n1 cascode therefore carries 1.51x + 0.60 - 1 in units of I_in, x being g3's current at lock over tt's. x follows C (0.9 with cap_bcs), while the peak current of g3 and the pair (1.018 I_in at tt) does not follow C, and against the PTAT currents it grows as 1/T (1.207 I_in at -20 C), because the input is a fixed voltage. At the peak the cascode keeps 0.092 I_in at tt and 0.054 I_in at ss_cold, and at ss_fastpass it is short by 0.25 I_in, so it cuts off on each negative peak there as in G5 (hand). With the sinks on ITUNE it is worse. n2, whose cells and source all follow ITUNE, keeps 0.26 I_in or more
     - high
     - n1's sinks on the IB side, sized so that 0.1 I_in remains at ss_fastpass (0.95 I_in rather than 0.60), and the n1 source's fixed part split the same way (1.51 from ITUNE, the rest from IB) so that the DC path does not carry the difference over the search's codes. This adds 0.70 I_in of DC current, so at 40 uW I_in falls to 2.71 uA and the cell reads about 53.5 raw (hand)
     - selamp_op at full scale at ss_fastpass, ss_cold and tt (smallest current of the n1 cascodes at the peaks)
     - open
   * - W3
     - the replica that sets VCM1 and VCM2 (a tail unit, a cell device and a cascode under one source unit) has no defined node voltage, because a node between a sink and a source of equal nominal current goes wherever their error drives it. The window's centre is the mean of two limits, (stack minimum + VDD - source minimum)/2, which moves by half of any supply change (0.68 V at ss_cold, 0.81 V at ff_hot). No circuit for it is in the budget, so its 5 mV of error has no basis. After W1 the two limits are also no longer symmetric about the node's swing
     - medium
     - two replica levels (the NMOS stack's minimum with its margins and W1's excursion, and VDD less the source's VSDsat and 50 mV) averaged by a matched divider, with its error budgeted at every corner
     - a DC deck of the replica at the corners and crossings against each corner's window from W1's stack deck
     - open
   * - W4
     - VCMI at 0.36 V has three faults. cf_refdiv's main string has taps every 50 mV (0.35 or 0.40 V). Its test string centres TP and TN at VREF/2 = 0.30 V, so during the calibration the pair sits 60 mV under VCMI and the folding node at 85 C loses the 60 mV that the change bought. The input path (selector and chopper gate in series, an operating point of cf_chopin and a chop_sw copy) reads 2.84 kOhm at ss_cold and 2.08 kOhm at tt with 1.14 V against cf_chopin's 2 kOhm row, and 1.66 kOhm at ff_hot_lowv and 1.62 kOhm at tt with 1.2 V (1.96, 1.57, 1.38 and 1.29 kOhm at 0.30 V, measured). The charge into 2 pF falls a little (-0.41 and -0.60 fC against -0.45 and -0.67 fC at ss_cold and ff_hot_lowv)
     - medium
     - switches of W = 3 um, which take Ron to about two thirds and leave the charge times Ron, which sets the spike offset, as it is. Both strings are retapped so that VCMI and the test input's centre sit at the chosen level, and chop_sw is read at that level
     - chop_sw at the new VCMI at the three corners and the crossings; selamp_op during the calibration at ff_hot (folding node with the test input)
     - open
   * - W5
     - the lock split prices the comparator's 15 mV line at 37 mV per 1% (0.196 of 190 mV at n2). The comparator sees n2 through the followers, whose gain falls from 0.973 to 0.74, so 1% shows 28 mV and the line costs 0.53%. The linear sum is then 0.8 + 0.53 + 0.2 + 0.5 = 2.03% against the 1.9% target and the 2% row, on the split's own basis of one sample (with the doubled sample of F2 counted, the line costs 0.27%). The followers' outputs sit at 0.43 V at ss_cold and 0.71 V at ff_hot with a 40 um by 1 um device (scratch operating point), where the comparator and the demodulator work (above)
     - medium
     - the line restated at 11 mV, which the measured residue meets (3 sigma 7.8 mV at most, F2), and cmp_residue's limit tightened to it. A larger test input would instead raise ss_fastpass's swing beyond the one that K was set for
     - cmp_residue over the 8 samples at the three corners against 11 mV; the calibration bench at ss_cold
     - open
   * - W6
     - the offset budget with k = 3.3 sums to about 17 uV against its own 15 uV target, and the worst measured sample is 20.78 uV with k = 2.3. The op-amp's term grows by 4.3/3.3 = 1.30, which adds up to about 2.3 uV if that sample carries the whole 7.5 uV, so about 23 uV against the 25 uV row (hand)
     - low
     - the op-amp's input pair grown by 1.7 in area to hold its term at 7.5 uV, or the target restated
     - offset over the 8 samples at tt on the chain with NMOS followers
     - open
   * - W7
     - the specification names a binary-weighted current DAC, and the plan's cf_idac gives IOUT = Iu (K0 + code). A DAC whose bits weight the exponent is a chain of six switched mirror ratios, so it departs from both. Its nominal step is 0.8% at every code, which is the search_lsb line itself, so any mismatch takes some step over it. Built from today's 40 um² units (each ratio a base group and a switched group, 714 units in all), the carry from 31 to 32 has a sigma of 0.21% of f0 against the linear DAC's 0.10%, and 3 sigma of the largest step over codes 3 to 60 is 1.43% (Monte Carlo of unit errors). The lock sum is then about 2.5%. Holding the largest step to 0.8% at 3 sigma with a span of 1.47 (nominal LSB 0.68% or more) needs about 0.8 mm² of units. The six base ratios also add 0.94% of sigma to the ITUNE path, which the span table does not carry, and their branches are not in the overhead
     - high
     - the binary-weighted DAC kept. With V1 mended, the 1% that it lacks is closed by the ITUNE path's area (sigma 1.8% at ss_cold, doc/noise.md), and V2's carry fix is taken
     - the DAC deck with mismatch (32 samples or more at tt and ss_cold, the step at every carry); the search bench over the 8 samples at every corner and crossing
     - open
   * - W8
     - the fast path's figures take the sources' gate capacitance at 5 fF/um², 13 pF for 42 units. Unit b at 0.24 uA sits at a VSG of about 0.47 V, in moderate inversion, and a lumped run of the n2 path (42 units as one device, Cc 13 pF, C_cm 16 pF, the loop broken at Cc with the other side's load replicated, no DC path) reads 19.8 pF. The fast path's transconductance is then about 46 uS at n2 rather than 58, its crossover 0.24 to 0.29 MHz rather than 0.58, and its margin 84 to 86 degrees at tt, ss_cold, ff_hot and ff_hot_lowv with the kit's quasi-static and NQS models alike (measured). So the margin holds. The unit's transadmittance alone lags by 31 degrees at 0.45 MHz and 42 degrees at 0.8 MHz (measured), well beyond the 18 and 30 degrees of a pole at fT, and the gate's own admittance returns most of it inside the loop, so a single-pole estimate is no basis for the margin. The DC path's zero moves to about 1.5 kHz with the 33 pF gate node
     - low
     - the figures restated from the run (46 uS, 0.25 MHz, 33 pF on the gate node), and the stab row run with the kit's usual model, which shows the channel's delay as the NQS variant does
     - stab (row stab_cmfb) at the three corners and the four crossings, codes 0 and 63
     - open
   * - W9
     - the DC path's offset (3 sigma about 8 mV) is not derived. Its transconductance is 0.3 uS from tails of about 0.07 to 0.1 uA (0.35 to 0.4 uA for four tails and a mirror), so each 1% of mismatch in a tail or mirror current is 2.3 to 3.3 mV at its input. With six such currents a node, 8 mV at 3 sigma needs each within about 0.45% (about 80 um² a device in strong inversion, 500 um² in weak). The pairs are to be degenerated as in the first cut, whose inputs are PMOS. At ss_cold a PMOS sense device at a node of 0.68 V with 0.14 V of swing needs about 0.82 + 0.36 + 0.11 = 1.29 V against 1.14 V, so it cuts off on the high peaks and its compression is not symmetric (hand)
     - medium
     - NMOS inputs, which fit at every corner, and the tails and mirrors sized for 0.45%, with the offset stated from them
     - a DC deck of the DC path over 32 mismatch samples at tt and ss_cold (offset at its input); selamp_op's common mode against the window
     - open
   * - W10
     - the power-up reset has no source. cf_selamp and cf_top have no port for it, cf_cal has no output for it, and rst_n does not reach the analog top (V4). A power-on circuit of its own would be a self-biased block with a start-up row. Its release order also fails. While the reset holds the DC path's node and the source gates, n1 and n2 have no DC control, so the sources' 3% error (0.15 uA into 16 pF) takes them to a rail in under 0.1 ms. Released together, the nodes come back by 0.46 to 0.81 V, and each divided gate follows by that over K, 0.12 to 0.21 V of common mode, which decays through the pseudo-resistors in 4.6 to 6.9 ms. The cells' tails or devices then sit out of their headroom for most of the 5.6 ms calibration, and the first bits are decided with g wrong (hand)
     - high
     - a reset port from the logic (cf_cal's rst_n, covered by the logic's reset test), with the source gates and the DC path released first and the divided gates about 50 us later, once n1 and n2 sit in the window
     - a start-up run of the cell from n1 and n2 at either rail at ss_cold and ff_hot that reads the divided gates' DC at the first decision; the logic's reset test; the calibration bench at ss_cold
     - open
   * - W11
     - the noise row does not close by the budget's own figure (about 61 nV/rtHz estimated at ff_hot at 40 uW), and one term is low. The outer pairs' wide devices carry 3.06 uA in 320 um², 2.7 times S2's current per area. Their factor at 20 kHz is 1.24 at 3.6 uA and a centre device's 1.05 at 1.3 uA (measured at tt, with S2's device reproduced at 1.10), so the cells weighted by current read 1.14 rather than 1.01, which adds 1.0 raw. With W2's sinks the cell reads about 54.5 raw at 40 uW, about 67 nV/rtHz estimated at ff_hot, and W1's levers add to it
     - high
     - none within these budgets. Unless a structure with less standing current on n1 is found, the row stays printed as unmet with its best figure and the recorded attempts, as the specification allows
     - selamp_noise's breakdown and noise.en_nv at the three corners on the built cell
     - open
   * - W12
     - Q's damping counts the n2 source's output conductance (9% of g4) but not n1's (1.11 I_in at VA 31 V, 6% of g4, 8% with W2's sinks), which counts as much, so Q is about 9.5 if g4 is trimmed for n2 alone. Q stays within 8.5 to 11.5 at codes 0, 32 and 63 at every corner, because g2, g3, g4 and the n2 source follow ITUNE and the n1 source's share moves by under 1% of g4 over the code (hand). The chain's 39.98 uW also leaves out the exponent DAC's branches and W3's circuit
     - low
     - g4 trimmed for both sources' conductance, and those circuits counted in the overhead
     - selamp_ac (Q at codes 0, 32 and 63) at the corners and crossings; chain.p_uw at tt
     - open

A4 does not stand as budgeted. W1 closes the window at ff_hot_lowv that
chose it, W2 brings back G5's cut-off at ss_fastpass, W7 takes the lock sum
past 2% at 3 sigma, and W10 leaves the first decisions with the cells out of
their headroom. Before the cell is built, the windows are redone with W1's
terms and one of its levers, the n1 balance is sized at ss_fastpass, the DAC
stays binary-weighted, and the reset gets a source and a release order. With
W2 and W11 the cell reads about 54.5 raw at 40 uW before W1's lever, so the
noise row is out of reach by these budgets.
