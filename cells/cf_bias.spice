* cf_bias: bias distribution for the chopfront core (IHP SG13G2 LV).
* Mirrors the bench's PTAT current IBIAS (1.00 uA at 27 C, sourced into the
* IBIAS pin) with cascoded NMOS mirrors; nothing self-biased.
*
* Ports (in order):
*   VDD VSS  supply 1.14..1.32 V
*   IBIAS    in: 1.00 uA*(T/300.15 K) from the bench into an NMOS diode
*            stack (pin sits at ~0.55 V at tt)
*   IB_SEL   out: SINKS 0.50 uA (x0.50 of IBIAS) from cf_selamp's IB diode
*   IB_OPA   out: SINKS 0.50 uA (x0.50 of IBIAS) from cf_opamp's IB diode
*   IREF     out: SOURCES 0.125 uA (x0.125 of IBIAS) into cf_idac's diode
* Supply current: IREF branch 0.125 uA (plus the outputs themselves).
* Unit: NMOS finger w=2u l=8u at 0.125 uA (long L for matching and output
* resistance; this kit's NMOS has only a few volts of Early voltage, so every
* output is cascoded by a device whose gate is the diode stack's top).
* Simulated: benches selamp_op / selamp_ac at tt (IB_SEL, IREF read there).
* Junction areas/perimeters from W and ng (tools/junctions.py).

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
