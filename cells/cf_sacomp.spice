* cf_sacomp: StrongARM comparator with a NOR SR latch, decides on the rising CLK edge

.subckt cf_sacomp VDD VSS INP INN CLK OUT

* tail switch: 2 um / 0.13 um, tens of uA peak for a ns-scale integration
XMNT tail CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair: WL = 2 um2 a device for 3.9 mV sigma of the pair (Pelgrom);
* L = 0.5 um keeps short-channel Vt roll-off out of the match; 2 fingers
* of 2 um. Vgs at CM 0.5 V still clears Vt with the tail at ~0.05 V.
XMN1 A INP tail VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN2 B INN tail VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* NMOS latch pair: 1 um / 0.3 um, 0.3 um2 (10 mV sigma, divided by the
* input stage's gain), small enough to keep the latch nodes light
XMN3 on op A VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4 op on B VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS latch pair: 1 um / 0.3 um (5.7 mV sigma before division)
XMP5 on op VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP6 op on VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
.ends cf_sacomp
