* cf_idac: 6-bit binary current DAC, IOUT = IREF/16*(108+code) (typed out by tools/gen_idac.tcl, junctions by tools/junctions.tcl)

.subckt cf_idac VDD VSS IREF D5 D4 D3 D2 D1 D0 IOUT
XCB IREF IREF vg VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode-connected cascode on the unit diodes: sets cs = vg via XCO
XCO IOUT IREF cs VSS sg13_lv_nmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u ; output cascode, 9x XCB's width for ~9x its current at mid code
XR vg vg VSS VSS sg13_lv_nmos w=32u l=20u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; diode: 16 unit fingers
XSK cs VDD dk VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; always-on switch of the K0 group
XK dk vg VSS VSS sg13_lv_nmos w=216u l=20u ng=108 as=41.64p ad=41.04p ps=261.6u pd=257u ; K0 group: 108 unit fingers, always on
XS5 cs D5 db5 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bit 5 switch (drop << 10 mV at 32 units)
XB5 db5 vg VSS VSS sg13_lv_nmos w=64u l=20u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u ; bit 5: 32 unit fingers
XS4 cs D4 db4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bit 4 switch (drop << 10 mV at 16 units)
XB4 db4 vg VSS VSS sg13_lv_nmos w=32u l=20u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; bit 4: 16 unit fingers
XS3 cs D3 db3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bit 3 switch (drop << 10 mV at 8 units)
XB3 db3 vg VSS VSS sg13_lv_nmos w=16u l=20u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; bit 3: 8 unit fingers
XS2 cs D2 db2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bit 2 switch (drop << 10 mV at 4 units)
XB2 db2 vg VSS VSS sg13_lv_nmos w=8u l=20u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; bit 2: 4 unit fingers
XS1 cs D1 db1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bit 1 switch (drop << 10 mV at 2 units)
XB1 db1 vg VSS VSS sg13_lv_nmos w=4u l=20u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; bit 1: 2 unit fingers
XS0 cs D0 db0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bit 0 switch (drop << 10 mV at 1 units)
XB0 db0 vg VSS VSS sg13_lv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bit 0: 1 unit finger
Cw_vg vg VSS 2f ; estimated wire load until drawn
Cw_cs cs VSS 2f ; estimated wire load until drawn
Cw_dk dk VSS 2f ; estimated wire load until drawn
Cw_db0 db0 VSS 2f ; estimated wire load until drawn
Cw_db1 db1 VSS 2f ; estimated wire load until drawn
Cw_db2 db2 VSS 2f ; estimated wire load until drawn
Cw_db3 db3 VSS 2f ; estimated wire load until drawn
Cw_db4 db4 VSS 2f ; estimated wire load until drawn
Cw_db5 db5 VSS 2f ; estimated wire load until drawn
.ends cf_idac
