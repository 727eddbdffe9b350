* cf_lpf: differential-input multiple-feedback 2nd-order low-pass (IHP SG13G2)
*
* OUT - VOCM = +k*(v(INP) - v(INN)) at DC, k = R2/R1 = 2.2 (subcircuit
* parameter k: it sets the length of the four R1 segments alone, so the gain
* trim is one resistor ratio); f(-3 dB) 200 Hz at tt, Butterworth-like
* (Q ~ 0.7); OUT drives 10 pF.
*
* Topology: the MFB on the INN side (R1 INN-X, R2 X-OUT, R3 X-Y, C2 Y-OUT,
* the op-amp's inverting input at Y) and its copy on the INP side with VOCM
* in OUT's place (R1' INP-XP, R2' XP-VOCM, R3' XP-YP, C2' YP-VSS, the
* non-inverting input at YP). C1 is one floating capacitor between X and XP
* instead of a grounded C1 at each side: the two nodes move in opposite
* directions for the differential signal, so 102 pF floating does the work
* of 2 x 234 pF grounded (155 pF in all instead of 522 pF for the same
* response; found by nodal analysis with an ideal op-amp, checked in lpf_ac).
* C1 is MIM, not a MOS capacitor: a thin-oxide lv MOS capacitor of the
* needed area leaks 30 nA (tt) to 200 nA (ff_hot) at 0.65 V of gate bias
* (device check run here), which the MOhm network cannot carry.
*
* Ports (architecture order):
*   VDD   supply, 1.14..1.32 V
*   VSS   ground
*   INP   input, demodulated signal around VOCM (rectified 20 kHz, up to
*         +-0.35 V; DC part up to +-0.1 V a side at full scale)
*   INN   input, as INP; DC input resistance R1 = 4.55 MOhm at INN,
*         R1 + R2 = 14.5 MOhm at INP (tt)
*   VOCM  reference (followers' average, ~MOhm source). DC current from VOCM:
*         zero at balance; (v(INP) - VOCM)/(R1 + R2) otherwise, i.e.
*         6.5 nA into VOCM at INP - VOCM = +95 mV (OUT = VOCM + 0.42 V)
*   OUT   output, VOCM +- 0.42 V, 10 pF load
*   IB    op-amp bias, passed to cf_opamp: cf_bias sinks 0.50 uA out of it
* Current: cf_opamp's 3.0 uA (tt); the network adds none from VDD.
* Simulated to size it: benches/lpf_ac.sp (tt, ss_cold, ff_hot).
* Corner spread: rhigh moves +39 % (ss_cold) / -34 % (ff_hot) from tt and
* MIM +10 % / -10 %, so f(-3 dB) moves ~ -35 % / +55 %; the DC gain is a
* resistor ratio and does not move.
* Area (estimate, drawn later): MIM 18 units of 75 x 75 um + 2 of 28 x 28 um
* = 0.103 mm^2; rhigh 2 x 24.5 MOhm (15.2 mm of 0.5 um line) ~0.015 mm^2
* with spacing: ~0.12 mm^2 in all, over the 0.1 mm^2 target (C1 as MIM).
* Written by hand.

.subckt cf_lpf VDD VSS INP INN VOCM OUT IB k=2.2

* --- resistors: rhigh, w = 0.5 um, unit 772 um = 2.50 MOhm at tt; every
* resistor <= 10 MOhm (review R11); both sides built of the same units so
* the ratios match (R15)
* R1 (INN side): 10 MOhm/k = 4.55 MOhm at k = 2.2, two segments of 1544u/k
XR1Na INN R1N_1 VSS rhigh w=0.5u l={1544u/k}
XR1Nb R1N_1 X VSS rhigh w=0.5u l={1544u/k}
* R2: 10 MOhm (4 units), X to OUT; k = R2/R1
XR2Na X R2N_1 VSS rhigh w=0.5u l=772u
XR2Nb R2N_1 R2N_2 VSS rhigh w=0.5u l=772u
XR2Nc R2N_2 R2N_3 VSS rhigh w=0.5u l=772u
XR2Nd R2N_3 OUT VSS rhigh w=0.5u l=772u
* R3: 10 MOhm (4 units), X to the inverting input Y
XR3Na X R3N_1 VSS rhigh w=0.5u l=772u
XR3Nb R3N_1 R3N_2 VSS rhigh w=0.5u l=772u
XR3Nc R3N_2 R3N_3 VSS rhigh w=0.5u l=772u
XR3Nd R3N_3 Y VSS rhigh w=0.5u l=772u
* R1' (INP side): copy of R1
XR1Pa INP R1P_1 VSS rhigh w=0.5u l={1544u/k}
XR1Pb R1P_1 XP VSS rhigh w=0.5u l={1544u/k}
* R2': copy of R2, XP to VOCM (VOCM takes OUT's place)
XR2Pa XP R2P_1 VSS rhigh w=0.5u l=772u
XR2Pb R2P_1 R2P_2 VSS rhigh w=0.5u l=772u
XR2Pc R2P_2 R2P_3 VSS rhigh w=0.5u l=772u
XR2Pd R2P_3 VOCM VSS rhigh w=0.5u l=772u
* R3': copy of R3, XP to the non-inverting input YP
XR3Pa XP R3P_1 VSS rhigh w=0.5u l=772u
XR3Pb R3P_1 R3P_2 VSS rhigh w=0.5u l=772u
XR3Pc R3P_2 R3P_3 VSS rhigh w=0.5u l=772u
XR3Pd R3P_3 YP VSS rhigh w=0.5u l=772u

* --- C1: 12 x 8.46 pF = 101.5 pF floating between X and XP, in two
* antiparallel halves so each node sees the same bottom-plate load
XC1a X XP cap_cmim w=75u l=75u
XC1b X XP cap_cmim w=75u l=75u
XC1c X XP cap_cmim w=75u l=75u
XC1d X XP cap_cmim w=75u l=75u
XC1e X XP cap_cmim w=75u l=75u
XC1f X XP cap_cmim w=75u l=75u
XC1g XP X cap_cmim w=75u l=75u
XC1h XP X cap_cmim w=75u l=75u
XC1i XP X cap_cmim w=75u l=75u
XC1j XP X cap_cmim w=75u l=75u
XC1k XP X cap_cmim w=75u l=75u
XC1l XP X cap_cmim w=75u l=75u
* --- C2: 3 x 8.46 pF + 1.18 pF = 26.6 pF, Y to OUT (the small unit trims
* f(-3 dB) to 200 Hz at tt: 210 Hz without it); bottom plate (MINUS) on OUT
XC2a Y OUT cap_cmim w=75u l=75u
XC2b Y OUT cap_cmim w=75u l=75u
XC2c Y OUT cap_cmim w=75u l=75u
XC2d Y OUT cap_cmim w=28u l=28u
* --- C2': the INP side's copy of C2 (26.6 pF), YP to VSS (with C2' = C2 the INP-only
* and INN-only responses agree within 0.002 dB from 1 Hz to 1 kHz, tt)
XC2Pa YP VSS cap_cmim w=75u l=75u
XC2Pb YP VSS cap_cmim w=75u l=75u
XC2Pc YP VSS cap_cmim w=75u l=75u
XC2Pd YP VSS cap_cmim w=28u l=28u

* --- op-amp: a separate instance, so the loop can be broken at its pins
XOA VDD VSS YP Y OUT IB cf_opamp

* estimated wire loads until drawn
Cw_X X VSS 2f
Cw_XP XP VSS 2f
Cw_Y Y VSS 2f
Cw_YP YP VSS 2f
Cw_R1N_1 R1N_1 VSS 2f
Cw_R2N_1 R2N_1 VSS 2f
Cw_R2N_2 R2N_2 VSS 2f
Cw_R2N_3 R2N_3 VSS 2f
Cw_R3N_1 R3N_1 VSS 2f
Cw_R3N_2 R3N_2 VSS 2f
Cw_R3N_3 R3N_3 VSS 2f
Cw_R1P_1 R1P_1 VSS 2f
Cw_R2P_1 R2P_1 VSS 2f
Cw_R2P_2 R2P_2 VSS 2f
Cw_R2P_3 R2P_3 VSS 2f
Cw_R3P_1 R3P_1 VSS 2f
Cw_R3P_2 R3P_2 VSS 2f
Cw_R3P_3 R3P_3 VSS 2f
.ends cf_lpf
