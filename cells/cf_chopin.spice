* cf_chopin: input selector and chopper, CMOS transmission gates (IHP SG13G2)

.subckt cf_chopin VDD VSS INP INN TP TN CAL CALB P1 P1B P2 P2B OUTP OUTN

* Every switch is W = 2 um at minimum L and its own instance (own mismatch).
* At 0.30 V only the NMOS half conducts (about 0.5 kOhm); the PMOS half is
* kept at the same W so that the two halves' clock feedthrough cancels.
* W is set by noise, because the offset goes as dq*Ron and does not depend on W.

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

.ends cf_chopin
