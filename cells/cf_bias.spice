* cf_bias: cascoded mirrors of the bench PTAT current

.subckt cf_bias VDD VSS IBIAS IB_SEL IB_OPA IREF
XNC   IBIAS IBIAS nb VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; cascode diode on top of the mirror diode: IBIAS pin = VGS(cascode)+VGS(unit)
XND   nb nb VSS VSS sg13_lv_nmos w=16u l=8u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; mirror diode, 8 fingers x 0.125 uA
XNS1  ns1 nb VSS VSS sg13_lv_nmos w=8u l=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; IB_SEL source: 4 fingers = 0.50 uA
XNS1C IB_SEL IBIAS ns1 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, same density as XNC: ns1 sits at nb's voltage
XNS2  ns2 nb VSS VSS sg13_lv_nmos w=8u l=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; IB_OPA source: 4 fingers = 0.50 uA (contract value)
XNS2C IB_OPA IBIAS ns2 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode
XNS3  ns3 nb VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; IREF branch: 1 finger = 0.125 uA
XNS3C pr IBIAS ns3 VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascode, quarter width for the same density as XNC
XPR   pr pr VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS diode, 0.125 uA
XPO   IREF pr VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; IREF out, 1:1, long L (IREF pin ~0.6 V, diode ~0.75 V)
Cw_nb nb VSS 2f ; estimated wire load until drawn
Cw_ns1 ns1 VSS 2f ; estimated wire load until drawn
Cw_ns2 ns2 VSS 2f ; estimated wire load until drawn
Cw_ns3 ns3 VSS 2f ; estimated wire load until drawn
Cw_pr pr VSS 2f ; estimated wire load until drawn
.ends cf_bias
