* cf_sacomp: AC-coupled StrongARM comparator with a NOR SR latch, decides on the rising CLK edge

* INP, INN reach the latch's gates gp, gn through coupling capacitors; while
* RST is high, gp and gn are tied to VCM, so the decision sees the change of
* INP - INN since RST fell, not its DC

.subckt cf_sacomp VDD VSS INP INN CLK RST VCM OUT

* coupling capacitors, top plate (PLUS) on the floating gate node
XCP gp INP cap_cmim w=18.26u l=18.26u ; 0.5 pF: 94% of a step reaches the gate
XCN gn INN cap_cmim w=18.26u l=18.26u ; matched partner

* reset: transmission gates to VCM while RST is high
XRI rstb RST VDD VSS sg13g2_inv_1 ; complement for the PMOS halves
XSNP gp RST VCM VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small: little charge to inject; long: low leakage in the hold
XSPP gp rstb VCM VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; carries the reset at 1.14 V, where the NMOS barely opens
XSNN gn RST VCM VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XSNP
XSPN gn rstb VCM VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XSPP

* tail switch: 2 um / 0.13 um, tens of uA peak for a ns-scale integration
XMNT tail CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair on gp, gn
XMN1 A gp tail VSS sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; WL = 16 um2: 1.4 mV sigma of the pair (3.9 mV um)
XMN2 B gn tail VSS sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; matched partner

* latch pairs: their offset reaches the input divided by the input pair's
* gain, only about 4, so they are sized for matching too
XMN3 on op A VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um2: 3.9 mV sigma before the pair's gain
XMN4 op on B VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched partner
XMP5 on op VDD VDD sg13_lv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.2 um2: 2.8 mV sigma before the gain
XMP6 op on VDD VDD sg13_lv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched partner

* precharge switches on on, op, A, B (CLK low): minimum-length 0.5 um,
* a few ns to precharge tens of fF; A and B reset so no decision leaves a
* memory in the next one
XMP1 A CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 B CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP3 on CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP4 op CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch-node buffers: identical kit inverters, in the same state (input
* high) on both sides at every decision's onset, so the StrongARM nodes see
* matched, history-free loads (an SR latch on on/op directly loads them by
* its own state: about 10 mV of systematic offset toward the last decision)
XIN onb on VDD VSS sg13g2_inv_1
XIP opb op VDD VSS sg13g2_inv_1
* SR latch (kit NORs): onb rises (on fell: INP > INN) sets q = 1, opb rises
* resets it; both low (precharge) holds
XSRS qb onb q VDD VSS sg13g2_nor2_1
XSRR q opb qb VDD VSS sg13g2_nor2_1
* output buffer: the SR latch's q never sees the external load
XBO OUT q VDD VSS sg13g2_buf_1

* estimated wire loads until drawn
Cw_tail tail VSS 2f
Cw_A A VSS 2f
Cw_B B VSS 2f
Cw_on on VSS 2f
Cw_op op VSS 2f
Cw_onb onb VSS 2f
Cw_opb opb VSS 2f
Cw_q q VSS 2f
Cw_qb qb VSS 2f
Cw_CLK CLK VSS 10f
Cw_gp gp VSS 2f
Cw_gn gn VSS 2f
Cw_rstb rstb VSS 2f
.ends cf_sacomp
