* cf_refdiv: reference divider for the chopfront core (IHP SG13G2, rppd).
* Main string of 12 matched rppd units (83.5 kOhm each, 1.0 MOhm) on VREF:
* VCM1 = 10/12, VCM2 = 9/12, VCMI = 6/12 of VREF.  Test string (open when
* CAL = 0): 9 units, a 10 kOhm rppd, 9 units and an NMOS switch: TP - TN =
* VREF*10k/1.51M = 3.96 mV at a common mode of VREF/2 when CAL = 1.
*
* Ports (in order):
*   VSS      ground (also the resistors' substrate pin)
*   VREF     in: 0.600 V from the bench through 1 kOhm
*   CAL      in: VDD-level gate of the test-string switch (1 = test on)
*   TP TN    test input, 3.96 mV differential at ~0.30 V (CAL = 1)
*   VCMI     0.30 V: input common mode, thermocouple low lead; 2 pF cap_cmim
*            to VSS takes the chopper's kick-back
*   VCM1     0.50 V: CMFB1 reference (gates only)
*   VCM2     0.45 V: CMFB2 reference (gates only)
* Current from VREF: 0.60 uA (CAL = 0), 1.0 uA (CAL = 1).
* Output resistances: VCMI ~250 kOhm, TP/TN ~375 kOhm (x ~5 pF of switched
* input capacitance: ~2 us, << 25 us half period).
* Simulated: benches selamp_op / selamp_ac at tt (VCMI, VCM1, VCM2 read there).

.subckt cf_refdiv VSS VREF CAL TP TN VCMI VCM1 VCM2
XRM1 VREF a1 VSS rppd w=0.5u l=15.6u b=9 ; main unit 1/12, 83.5 kOhm (0.6 uA: 50 mV a unit)
XRM2 a1 VCM1 VSS rppd w=0.5u l=15.6u b=9 ; main unit 2/12, 83.5 kOhm (0.6 uA: 50 mV a unit)
XRM3 VCM1 VCM2 VSS rppd w=0.5u l=15.6u b=9 ; main unit 3/12, 83.5 kOhm (0.6 uA: 50 mV a unit)
XRM4 VCM2 b1 VSS rppd w=0.5u l=15.6u b=9 ; main unit 4/12, 83.5 kOhm (0.6 uA: 50 mV a unit)
XRM5 b1 b2 VSS rppd w=0.5u l=15.6u b=9 ; main unit 5/12, 83.5 kOhm (0.6 uA: 50 mV a unit)
XRM6 b2 VCMI VSS rppd w=0.5u l=15.6u b=9 ; main unit 6/12, 83.5 kOhm (0.6 uA: 50 mV a unit)
XRM7 VCMI c1 VSS rppd w=0.5u l=15.6u b=9 ; main unit 7/12, 83.5 kOhm (0.6 uA: 50 mV a unit)
XRM8 c1 c2 VSS rppd w=0.5u l=15.6u b=9 ; main unit 8/12, 83.5 kOhm (0.6 uA: 50 mV a unit)
XRM9 c2 c3 VSS rppd w=0.5u l=15.6u b=9 ; main unit 9/12, 83.5 kOhm (0.6 uA: 50 mV a unit)
XRM10 c3 c4 VSS rppd w=0.5u l=15.6u b=9 ; main unit 10/12, 83.5 kOhm (0.6 uA: 50 mV a unit)
XRM11 c4 c5 VSS rppd w=0.5u l=15.6u b=9 ; main unit 11/12, 83.5 kOhm (0.6 uA: 50 mV a unit)
XRM12 c5 VSS VSS rppd w=0.5u l=15.6u b=9 ; main unit 12/12, 83.5 kOhm (0.6 uA: 50 mV a unit)
XRT1 VREF t1 VSS rppd w=0.5u l=15.6u b=9 ; test upper unit 1/9
XRT2 t1 t2 VSS rppd w=0.5u l=15.6u b=9 ; test upper unit 2/9
XRT3 t2 t3 VSS rppd w=0.5u l=15.6u b=9 ; test upper unit 3/9
XRT4 t3 t4 VSS rppd w=0.5u l=15.6u b=9 ; test upper unit 4/9
XRT5 t4 t5 VSS rppd w=0.5u l=15.6u b=9 ; test upper unit 5/9
XRT6 t5 t6 VSS rppd w=0.5u l=15.6u b=9 ; test upper unit 6/9
XRT7 t6 t7 VSS rppd w=0.5u l=15.6u b=9 ; test upper unit 7/9
XRT8 t7 t8 VSS rppd w=0.5u l=15.6u b=9 ; test upper unit 8/9
XRT9 t8 TP VSS rppd w=0.5u l=15.6u b=9 ; test upper unit 9/9
XRTD TP TN VSS rppd w=0.5u l=19.4u b=0 ; 10 kOhm: 0.397 uA x 10k = 3.96 mV (ratio of rppd values only)
XRU1 TN u1 VSS rppd w=0.5u l=15.6u b=9 ; test lower unit 1/9
XRU2 u1 u2 VSS rppd w=0.5u l=15.6u b=9 ; test lower unit 2/9
XRU3 u2 u3 VSS rppd w=0.5u l=15.6u b=9 ; test lower unit 3/9
XRU4 u3 u4 VSS rppd w=0.5u l=15.6u b=9 ; test lower unit 4/9
XRU5 u4 u5 VSS rppd w=0.5u l=15.6u b=9 ; test lower unit 5/9
XRU6 u5 u6 VSS rppd w=0.5u l=15.6u b=9 ; test lower unit 6/9
XRU7 u6 u7 VSS rppd w=0.5u l=15.6u b=9 ; test lower unit 7/9
XRU8 u7 u8 VSS rppd w=0.5u l=15.6u b=9 ; test lower unit 8/9
XRU9 u8 sw VSS rppd w=0.5u l=15.6u b=9 ; test lower unit 9/9
XSW sw CAL VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; test-string switch, Ron ~ few kOhm << 750 kOhm
XCV1 VCMI VSS cap_cmim w=36.5u l=36.5u ; 2.0 pF on VCMI against the chopper's kick-back
Cw_a1 a1 VSS 2f ; estimated wire load until drawn
Cw_b1 b1 VSS 2f ; estimated wire load until drawn
Cw_b2 b2 VSS 2f ; estimated wire load until drawn
Cw_c1 c1 VSS 2f ; estimated wire load until drawn
Cw_c2 c2 VSS 2f ; estimated wire load until drawn
Cw_c3 c3 VSS 2f ; estimated wire load until drawn
Cw_c4 c4 VSS 2f ; estimated wire load until drawn
Cw_c5 c5 VSS 2f ; estimated wire load until drawn
Cw_t1 t1 VSS 2f ; estimated wire load until drawn
Cw_t2 t2 VSS 2f ; estimated wire load until drawn
Cw_t3 t3 VSS 2f ; estimated wire load until drawn
Cw_t4 t4 VSS 2f ; estimated wire load until drawn
Cw_t5 t5 VSS 2f ; estimated wire load until drawn
Cw_t6 t6 VSS 2f ; estimated wire load until drawn
Cw_t7 t7 VSS 2f ; estimated wire load until drawn
Cw_t8 t8 VSS 2f ; estimated wire load until drawn
Cw_u1 u1 VSS 2f ; estimated wire load until drawn
Cw_u2 u2 VSS 2f ; estimated wire load until drawn
Cw_u3 u3 VSS 2f ; estimated wire load until drawn
Cw_u4 u4 VSS 2f ; estimated wire load until drawn
Cw_u5 u5 VSS 2f ; estimated wire load until drawn
Cw_u6 u6 VSS 2f ; estimated wire load until drawn
Cw_u7 u7 VSS 2f ; estimated wire load until drawn
Cw_u8 u8 VSS 2f ; estimated wire load until drawn
Cw_sw sw VSS 2f ; estimated wire load until drawn
.ends cf_refdiv
