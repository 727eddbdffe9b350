* cf_chopout: output demodulator, CMOS transmission gates (IHP SG13G2)

.subckt cf_chopout VDD VSS INP INN P1 P1B P2 P2B OUTP OUTN

* W = 3 um at minimum L: at ss_cold both halves are near threshold around
* 0.6 V, and 1 um gave 55 kOhm there against cf_lpf's 4.3 MOhm (1.3 % of
* gain). NMOS and PMOS are equal so that their feedthrough cancels, and
* every switch is its own instance (own mismatch).

* --- P1: straight
XM1PN OUTP P1 INP VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM1PP OUTP P1B INP VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM1NN OUTN P1 INN VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM1NP OUTN P1B INN VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* --- P2: crossed
XM2PN OUTP P2 INN VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM2PP OUTP P2B INN VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM2NN OUTN P2 INP VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM2NP OUTN P2B INP VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends cf_chopout
