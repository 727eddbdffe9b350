* cf_chopout: output demodulator of the chopfront selective chopper (IHP SG13G2)
*
* CMOS transmission gates on the CHQ phases: P1 high: OUTP <- INP,
* OUTN <- INN; P2 high: crossed (OUTP <- INN, OUTN <- INP). P1 and P2 never
* high together. The chain's sign is fixed at cf_top by wiring.
*
* Ports (architecture order):
*   VDD VSS       supply 1.14..1.32 V, ground
*   INP INN       from the selective amplifier's PMOS followers, CM 0.6..0.7 V,
*                 +-0.35 V differential (each side 0.43..0.88 V)
*   P1 P1B P2 P2B demodulating phases (cf_clkdrv's PQ1 PQ1B PQ2 PQ2B) and
*                 complements, full-swing CMOS
*   OUTP OUTN     to cf_lpf's input resistors (R1 4.55 MOhm at INN,
*                 R1 + R2 = 14.5 MOhm at INP, tt)
* Bias current: none (switches only).
* Simulated to size it: benches/chop_sw.sp (the input modulator's bench;
*   the same gate at 0.43..0.88 V conducts through both halves), lpf_ac.sp
*   for the load.
* Sizing: both halves conduct over 0.43..0.88 V (NMOS VGS >= 0.26 V, PMOS
*   VSG >= 0.43 V at 1.14 V); W = 1 um, minimum L: Ron a few kOhm against
*   4.5 MOhm of load (< 0.1 % gain), half the charge of the input switches;
*   equal NMOS and PMOS W so that the overlap feedthrough of complementary
*   edges cancels. Each switch is its own instance (own mismatch).

.subckt cf_chopout VDD VSS INP INN P1 P1B P2 P2B OUTP OUTN

* --- P1: straight
XM1PN OUTP P1 INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1PP OUTP P1B INP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1NN OUTN P1 INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1NP OUTN P1B INN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- P2: crossed
XM2PN OUTP P2 INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2PP OUTP P2B INN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2NN OUTN P2 INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2NP OUTN P2B INP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads until drawn (clock wiring to the switches; no inner nets)
Cw_P1 P1 VSS 10f
Cw_P1B P1B VSS 10f
Cw_P2 P2 VSS 10f
Cw_P2B P2B VSS 10f
.ends cf_chopout
