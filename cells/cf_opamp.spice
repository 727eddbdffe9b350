* cf_opamp: two-stage Miller op-amp of the LPF, NMOS input pair

.subckt cf_opamp VDD VSS INP INN OUT IB

* --- bias: IB diode, PMOS mirror into an NMOS diode, NMOS mirrors
* long L for mirror accuracy and output resistance; moderate inversion
XMPB IB IB VDD VDD sg13_lv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 1:1 copy of IB (0.5 uA) into the NMOS diode
XMPN NB IB VDD VDD sg13_lv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* NMOS diode, VGS ~0.2 V: unit 10u/10u of the tail and the sink
XMNB NB NB VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* tail 0.5 uA (1 unit); VDS ~0.45 V at the input CM
XMNT TAIL NB VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* second-stage sink 1.5 uA (3 units); VDSsat ~0.1 V sets the low output swing
XMNS OUT NB VSS VSS sg13_lv_nmos w=30u l=10u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* --- first stage
* input pair: 7000 um^2 a device, weak inversion at 0.25 uA (gm ~7 uS),
* 7 fingers of 20u for a common-centroid layout later
XM1 N1 INP TAIL VSS sg13_lv_nmos w=140u l=50u ng=7 as=29.6p ad=29.6p ps=163u pd=163u
XM2 ND INN TAIL VSS sg13_lv_nmos w=140u l=50u ng=7 as=29.6p ad=29.6p ps=163u pd=163u
* mirror load: 400 um^2 a device; W/L = 4 keeps VSG ~0.3 V (tt), so the
* pair keeps VDS >= 0.1 V at ss_cold with CM 0.7 V
XM3 ND ND VDD VDD sg13_lv_pmos w=40u l=10u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
XM4 N1 ND VDD VDD sg13_lv_pmos w=40u l=10u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* --- second stage
* six M4 units at 1.5 uA: same current density as the loads, gm ~40 uS;
* VDSsat ~0.1 V sets the high output swing
XM5 OUT N1 VDD VDD sg13_lv_pmos w=240u l=10u ng=12 as=51.6p ad=45.6p ps=285.2u pd=244.6u

* --- compensation
* Miller capacitor 2 x 7.5 pF = 15 pF: UGF ~ gm1/(2 pi Cc) ~ 75 kHz;
* bottom plate (MINUS) on the low-impedance OUT
XCC1 NZ OUT cap_cmim w=70u l=71u
XCC2 NZ OUT cap_cmim w=70u l=71u
* series resistor ~76 kOhm (~3/gm5): puts the zero in the left half-plane,
* near the UGF (pm_deg 53 with 49 kOhm, 60 with 76 kOhm, 50 with 125 kOhm, tt)
XRZ N1 NZ VSS rppd w=0.5u l=150u

* estimated wire loads until drawn
Cw_TAIL TAIL VSS 2f
Cw_N1 N1 VSS 2f
Cw_ND ND VSS 2f
Cw_NB NB VSS 2f
Cw_NZ NZ VSS 2f
.ends cf_opamp
