* cf_refdiv: rppd reference divider, test input and output reference from VREF
.subckt cf_refdiv VSS VREF CAL TP TN VCMI VCM1 VCM2 VOREF

* main string: 12 units of 83.5 kOhm, 50 mV a unit at 0.6 uA
XRM1 VREF a1 VSS rppd w=0.5u l=15.6u b=9
XRM2 a1 VCM1 VSS rppd w=0.5u l=15.6u b=9
XRM3 VCM1 VCM2 VSS rppd w=0.5u l=15.6u b=9
XRM4 VCM2 b1 VSS rppd w=0.5u l=15.6u b=9
XRM5 b1 b2 VSS rppd w=0.5u l=15.6u b=9
XRM6 b2 VCMI VSS rppd w=0.5u l=15.6u b=9
XRM7 VCMI c1 VSS rppd w=0.5u l=15.6u b=9
XRM8 c1 c2 VSS rppd w=0.5u l=15.6u b=9
XRM9 c2 c3 VSS rppd w=0.5u l=15.6u b=9
XRM10 c3 c4 VSS rppd w=0.5u l=15.6u b=9
XRM11 c4 c5 VSS rppd w=0.5u l=15.6u b=9
XRM12 c5 VSS VSS rppd w=0.5u l=15.6u b=9

* test string, open when CAL = 0: 3.96 mV across the 10 kOhm at VREF/2
XRT1 VREF t1 VSS rppd w=0.5u l=15.6u b=9
XRT2 t1 t2 VSS rppd w=0.5u l=15.6u b=9
XRT3 t2 t3 VSS rppd w=0.5u l=15.6u b=9
XRT4 t3 t4 VSS rppd w=0.5u l=15.6u b=9
XRT5 t4 t5 VSS rppd w=0.5u l=15.6u b=9
XRT6 t5 t6 VSS rppd w=0.5u l=15.6u b=9
XRT7 t6 t7 VSS rppd w=0.5u l=15.6u b=9
XRT8 t7 t8 VSS rppd w=0.5u l=15.6u b=9
XRT9 t8 TP VSS rppd w=0.5u l=15.6u b=9
XRTD TP TN VSS rppd w=0.5u l=19.4u b=0 ; 10 kOhm of 1.51 MOhm: 3.96 mV, a ratio of rppd values only
XRU1 TN u1 VSS rppd w=0.5u l=15.6u b=9
XRU2 u1 u2 VSS rppd w=0.5u l=15.6u b=9
XRU3 u2 u3 VSS rppd w=0.5u l=15.6u b=9
XRU4 u3 u4 VSS rppd w=0.5u l=15.6u b=9
XRU5 u4 u5 VSS rppd w=0.5u l=15.6u b=9
XRU6 u5 u6 VSS rppd w=0.5u l=15.6u b=9
XRU7 u6 u7 VSS rppd w=0.5u l=15.6u b=9
XRU8 u7 u8 VSS rppd w=0.5u l=15.6u b=9
XRU9 u8 sw VSS rppd w=0.5u l=15.6u b=9
XSW sw CAL VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; Ron a few kOhm against 750 kOhm

* output reference: 11/12 of VREF from a low-impedance string
XRO1 VREF VOREF VSS rppd w=0.5u l=3.6u b=9 ; 21.8 kOhm units: 20 kOhm at VOREF, replicated in cf_lpf's R2
XRO2 VOREF o1 VSS rppd w=0.5u l=3.6u b=9
XRO3 o1 o2 VSS rppd w=0.5u l=3.6u b=9
XRO4 o2 o3 VSS rppd w=0.5u l=3.6u b=9
XRO5 o3 o4 VSS rppd w=0.5u l=3.6u b=9
XRO6 o4 o5 VSS rppd w=0.5u l=3.6u b=9
XRO7 o5 o6 VSS rppd w=0.5u l=3.6u b=9
XRO8 o6 o7 VSS rppd w=0.5u l=3.6u b=9
XRO9 o7 o8 VSS rppd w=0.5u l=3.6u b=9
XRO10 o8 o9 VSS rppd w=0.5u l=3.6u b=9
XRO11 o9 o10 VSS rppd w=0.5u l=3.6u b=9
XRO12 o10 VSS VSS rppd w=0.5u l=3.6u b=9

* decoupling
XCV1 VCMI VSS cap_cmim w=36.5u l=36.5u ; VCMI against the chopper's kick-back
XCV2 VOREF VSS cap_cmim w=36.5u l=36.5u ; 2 pF: VOREF against the next ADC's sampling

* estimated wire loads until drawn
Cw_a1 a1 VSS 2f
Cw_b1 b1 VSS 2f
Cw_b2 b2 VSS 2f
Cw_c1 c1 VSS 2f
Cw_c2 c2 VSS 2f
Cw_c3 c3 VSS 2f
Cw_c4 c4 VSS 2f
Cw_c5 c5 VSS 2f
Cw_t1 t1 VSS 2f
Cw_t2 t2 VSS 2f
Cw_t3 t3 VSS 2f
Cw_t4 t4 VSS 2f
Cw_t5 t5 VSS 2f
Cw_t6 t6 VSS 2f
Cw_t7 t7 VSS 2f
Cw_t8 t8 VSS 2f
Cw_u1 u1 VSS 2f
Cw_u2 u2 VSS 2f
Cw_u3 u3 VSS 2f
Cw_u4 u4 VSS 2f
Cw_u5 u5 VSS 2f
Cw_u6 u6 VSS 2f
Cw_u7 u7 VSS 2f
Cw_u8 u8 VSS 2f
Cw_sw sw VSS 2f
Cw_o1 o1 VSS 2f
Cw_o2 o2 VSS 2f
Cw_o3 o3 VSS 2f
Cw_o4 o4 VSS 2f
Cw_o5 o5 VSS 2f
Cw_o6 o6 VSS 2f
Cw_o7 o7 VSS 2f
Cw_o8 o8 VSS 2f
Cw_o9 o9 VSS 2f
Cw_o10 o10 VSS 2f
.ends cf_refdiv
