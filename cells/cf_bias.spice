* cf_bias: cascoded mirrors of the bench PTAT current

.subckt cf_bias VDD VSS IBIAS IB_SEL IB_OPA IREF
XNC   IBIAS IBIAS nb VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; cascode diode on top of the mirror diode: IBIAS pin = VGS(cascode)+VGS(unit)
XND   nb nb VSS VSS sg13_lv_nmos w=16u l=8u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; mirror diode, 8 fingers x 0.125 uA
XNS1  ns1 nb VSS VSS sg13_lv_nmos w=8u l=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; IB_SEL source: 4 fingers = 0.50 uA
XNS1C IB_SEL IBIAS ns1 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, same density as XNC: ns1 sits at nb's voltage
XNS2  ns2 nb VSS VSS sg13_lv_nmos w=8u l=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; IB_OPA source: 4 fingers = 0.50 uA (contract value)
XNS2C IB_OPA IBIAS ns2 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode
XNS3S1 ns3 nb ns3a VSS sg13_lv_nmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; IREF branch 0.125 uA: six stacked groups of 6 units, 36x a unit's area at 1 unit's W/L (its mismatch moves every code)
XNS3S2 ns3a nb ns3b VSS sg13_lv_nmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XNS3S3 ns3b nb ns3c VSS sg13_lv_nmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XNS3S4 ns3c nb ns3d VSS sg13_lv_nmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XNS3S5 ns3d nb ns3e VSS sg13_lv_nmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XNS3S6 ns3e nb VSS VSS sg13_lv_nmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XNS3C pr IBIAS ns3 VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascode, quarter width for the same density as XNC
XPRS1 pra pr VDD VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; PMOS diode 0.125 uA, stacked 6 x 6 units as XNS3
XPRS2 prb pr pra VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPRS3 prc pr prb VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPRS4 prd pr prc VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPRS5 pre pr prd VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPRS6 pr pr pre VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPOS1 poa pr VDD VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; IREF out, 1:1 with the stacked diode (IREF pin ~0.6 V, diode ~0.75 V)
XPOS2 pob pr poa VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPOS3 poc pr pob VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPOS4 pod pr poc VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPOS5 poe pr pod VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XPOS6 IREF pr poe VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
Cw_nb nb VSS 2f ; estimated wire load until drawn
Cw_ns1 ns1 VSS 2f ; estimated wire load until drawn
Cw_ns2 ns2 VSS 2f ; estimated wire load until drawn
Cw_ns3 ns3 VSS 2f ; estimated wire load until drawn
Cw_pr pr VSS 2f ; estimated wire load until drawn
Cw_ns3a ns3a VSS 2f ; estimated wire load until drawn
Cw_ns3b ns3b VSS 2f ; estimated wire load until drawn
Cw_pra pra VSS 2f ; estimated wire load until drawn
Cw_prb prb VSS 2f ; estimated wire load until drawn
Cw_poa poa VSS 2f ; estimated wire load until drawn
Cw_pob pob VSS 2f ; estimated wire load until drawn
Cw_ns3c ns3c VSS 2f ; estimated wire load until drawn
Cw_ns3d ns3d VSS 2f ; estimated wire load until drawn
Cw_ns3e ns3e VSS 2f ; estimated wire load until drawn
Cw_prc prc VSS 2f ; estimated wire load until drawn
Cw_prd prd VSS 2f ; estimated wire load until drawn
Cw_pre pre VSS 2f ; estimated wire load until drawn
Cw_poc poc VSS 2f ; estimated wire load until drawn
Cw_pod pod VSS 2f ; estimated wire load until drawn
Cw_poe poe VSS 2f ; estimated wire load until drawn
.ends cf_bias
