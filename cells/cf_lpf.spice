* cf_lpf: differential-input MFB low-pass, 200 Hz, DC gain k, output about VOREF
.subckt cf_lpf VDD VSS INP INN VOREF OUT FB IB k=2.3

* R1, INN side: 10 MOhm/k in two segments; k = R2/R1 trims the chain gain
XR1Na INN R1N_1 VSS rhigh w=0.5u l={1544u/k}
XR1Nb R1N_1 X VSS rhigh w=0.5u l={1544u/k}

* R2, INN side: 10 MOhm to FB, plus the VOREF tap's Thevenin resistance
XR2Na X R2N_1 VSS rhigh w=0.5u l=772u
XR2Nb R2N_1 R2N_2 VSS rhigh w=0.5u l=772u
XR2Nc R2N_2 R2N_3 VSS rhigh w=0.5u l=772u
XR2Nd R2N_3 R2N_4 VSS rhigh w=0.5u l=772u
XR2Ne R2N_4 FB VSS rppd w=0.5u l=3.25u b=9 ; 20 kOhm replica of VOREF's source resistance (cf_refdiv): keeps R2 = R2' within 0.02 % over corners, which the 0.16 V between input CM and VOREF needs

* R3, INN side: 10 MOhm, X to the inverting input Y
XR3Na X R3N_1 VSS rhigh w=0.5u l=772u
XR3Nb R3N_1 R3N_2 VSS rhigh w=0.5u l=772u
XR3Nc R3N_2 R3N_3 VSS rhigh w=0.5u l=772u
XR3Nd R3N_3 Y VSS rhigh w=0.5u l=772u

* INP side: copies, R2' returns to VOREF
XR1Pa INP R1P_1 VSS rhigh w=0.5u l={1544u/k}
XR1Pb R1P_1 XP VSS rhigh w=0.5u l={1544u/k}
XR2Pa XP R2P_1 VSS rhigh w=0.5u l=772u
XR2Pb R2P_1 R2P_2 VSS rhigh w=0.5u l=772u
XR2Pc R2P_2 R2P_3 VSS rhigh w=0.5u l=772u
XR2Pd R2P_3 VOREF VSS rhigh w=0.5u l=772u
XR3Pa XP R3P_1 VSS rhigh w=0.5u l=772u
XR3Pb R3P_1 R3P_2 VSS rhigh w=0.5u l=772u
XR3Pc R3P_2 R3P_3 VSS rhigh w=0.5u l=772u
XR3Pd R3P_3 YP VSS rhigh w=0.5u l=772u

* C1: 101.5 pF floating X to XP, antiparallel halves
XC1a X XP cap_cmim w=75u l=75u ; floating C1 does the work of 2 x 234 pF grounded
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

* C2: 25.8 pF, Y to FB
XC2a Y FB cap_cmim w=75u l=75u
XC2b Y FB cap_cmim w=75u l=75u
XC2c Y FB cap_cmim w=75u l=75u
XC2d Y FB cap_cmim w=19u l=19u ; trims the corner to 200 Hz at k = 2.3

* C2': copy of C2, YP to VOREF, so that both sides charge alike at power-up
XC2Pa YP VOREF cap_cmim w=75u l=75u
XC2Pb YP VOREF cap_cmim w=75u l=75u
XC2Pc YP VOREF cap_cmim w=75u l=75u
XC2Pd YP VOREF cap_cmim w=19u l=19u

* op-amp: OUT drives FB in the parent, so the loop can be broken there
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
Cw_R2N_4 R2N_4 VSS 2f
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
