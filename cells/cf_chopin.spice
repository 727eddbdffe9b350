* cf_chopin: input modulator of the chopfront selective chopper (IHP SG13G2)
*
* CMOS transmission gates (Enz, Vittoz, Krummenacher 1987, section IV-C,
* Fig. 9). First a selector: CAL = 1 (CALB = 0) takes TP, TN; CAL = 0 takes
* INP, INN. Then the chopper on the CHI phases: P1 high: OUTP <- selected P,
* OUTN <- selected N; P2 high: crossed. P1 and P2 never high together.
*
* Ports (architecture order):
*   VDD VSS       supply 1.14..1.32 V, ground
*   INP INN       thermocouple leads, CM ~0.30 V (VCMI), +-5 mV differential
*   TP TN         calibration test input from cf_refdiv, CM ~0.30 V
*   CAL CALB      selector control, full-swing CMOS (CALB = not CAL)
*   P1 P1B P2 P2B chopping phases and complements, full-swing CMOS
*   OUTP OUTN     to cf_selamp's PMOS input quad (~2 pF of gate a side)
* Bias current: none (switches only).
* Simulated to size it: benches/chop_sw.sp (tt, ss_cold, ff_hot): Ron of
*   one path (selector + chopper switch) at 0.30 V, charge kicked into 2 pF
*   by one switching.
* Sizing: at 0.30 V the NMOS half carries the gate (VGS = VDD - 0.3 V =
*   0.84 V at ss_cold, 1.14 V): 0.65 kOhm (tt), 0.98 kOhm (ss_cold) for
*   W = 2 um. The PMOS half (VSG = 0.3 V, below its threshold) does not
*   conduct at 0.3 V at any width (17 MOhm tt, 2 GOhm ss_cold, device check
*   run here); it is kept of the same
*   W as the NMOS so that the two halves' overlap capacitances, driven by
*   complementary edges, cancel their clock feedthrough. W = 2 um,
*   minimum L: Ron ~0.5 kOhm a switch (two in a path ~1 kOhm), the
*   switches' share of the noise budget (5.8 nV/rtHz for both paths);
*   Ron*Cin = 1 kOhm * 2 pF = 2 ns << 25 us. The offset of eq. (26) goes as
*   dq*Ron, which does not depend on W (section IV-C), so W is set by noise.
*   All switches are equal and each is its own instance (own mismatch).

.subckt cf_chopin VDD VSS INP INN TP TN CAL CALB P1 P1B P2 P2B OUTP OUTN

* --- selector, P side: INP when CAL = 0, TP when CAL = 1
XMSPN SP CALB INP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSPP SP CAL INP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTPN SP CAL TP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTPP SP CALB TP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- selector, N side: INN when CAL = 0, TN when CAL = 1
XMSNN SN CALB INN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSNP SN CAL INN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTNN SN CAL TN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTNP SN CALB TN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* --- chopper, P1: straight (OUTP <- SP, OUTN <- SN)
XM1PN OUTP P1 SP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1PP OUTP P1B SP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1NN OUTN P1 SN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1NP OUTN P1B SN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- chopper, P2: crossed (OUTP <- SN, OUTN <- SP)
XM2PN OUTP P2 SN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2PP OUTP P2B SN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2NN OUTN P2 SP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2NP OUTN P2B SP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads until drawn (inner nets; clock wiring to the switches)
Cw_SP SP VSS 2f
Cw_SN SN VSS 2f
Cw_P1 P1 VSS 10f
Cw_P1B P1B VSS 10f
Cw_P2 P2 VSS 10f
Cw_P2B P2B VSS 10f
.ends cf_chopin
