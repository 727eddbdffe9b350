* cf_clkdrv: non-overlapping clock phases for the modulators, kit cells.
*
* From CHI: PI1 high while CHI high, PI2 high while CHI low, both low for a
* dead time at each edge; PI1B, PI2B their complements. The same from CHQ:
* PQ1, PQ1B, PQ2, PQ2B. CALB = not CAL.
* Ports: VDD (1.14-1.32 V), VSS; inputs CHI, CHQ, CAL (full-swing CMOS from
* kit buffers); outputs full-swing CMOS, each for the gates of a few small
* transmission gates (tens of fF). No static current (CMOS logic only).
*
* Each phase pair is the cross-coupled NAND generator: NAND(CHx, n2d) ->
* two inverters -> n1d, NAND(not CHx, n1d) -> two inverters -> n2d;
* P1 = not n1d, P1B = n1d (buffered), P2 = not n2d, P2B = n2d. A phase rises
* only after the other's delayed output has risen, so the dead time is one
* NAND plus two inverters. P1 (inverter) and P1B (buffer) are skewed by about
* one gate delay, small against the dead time. Dead time and edges: bench
* clkdrv_tr (tt, schematic): dead time 0.17-0.18 ns, edges 0.11-0.13 ns,
* 0.75 pC from VDD a 50 us period. A first cut with four sg13g2_dlygate4sd3_1 a chain (1.6 ns
* of dead time) cost about 220 simulator time points at every clock edge in
* the whole chain (their slow internal edges); plain inverters need far fewer
* and still leave a dead time longer than the edges.
* Kit cells only (transistor netlists supplied by signoff):
*   sg13g2_inv_1, sg13g2_nand2_1, sg13g2_inv_2, sg13g2_buf_2
.subckt cf_clkdrv VDD VSS CHI CHQ CAL PI1 PI1B PI2 PI2B PQ1 PQ1B PQ2 PQ2B CALB
* ---- phases from CHI ----
XiINV ib CHI VDD VSS sg13g2_inv_1
XiNA1 in1 CHI in2d VDD VSS sg13g2_nand2_1
XiNA2 in2 ib in1d VDD VSS sg13g2_nand2_1
XiD10 in1_0 in1 VDD VSS sg13g2_inv_1
XiD11 in1d in1_0 VDD VSS sg13g2_inv_1
XiD20 in2_0 in2 VDD VSS sg13g2_inv_1
XiD21 in2d in2_0 VDD VSS sg13g2_inv_1
* drivers: inverter for the phase, buffer for its complement
XiO1 PI1 in1d VDD VSS sg13g2_inv_2
XiO1B PI1B in1d VDD VSS sg13g2_buf_2
XiO2 PI2 in2d VDD VSS sg13g2_inv_2
XiO2B PI2B in2d VDD VSS sg13g2_buf_2
* estimated wire loads until drawn
Cw_ib ib VSS 2f
Cw_in1 in1 VSS 2f
Cw_in2 in2 VSS 2f
Cw_in1d in1d VSS 2f
Cw_in2d in2d VSS 2f
Cw_in1_0 in1_0 VSS 2f
Cw_in2_0 in2_0 VSS 2f
Cw_PI1 PI1 VSS 10f
Cw_PI1B PI1B VSS 10f
Cw_PI2 PI2 VSS 10f
Cw_PI2B PI2B VSS 10f
* ---- phases from CHQ ----
XqINV qb CHQ VDD VSS sg13g2_inv_1
XqNA1 qn1 CHQ qn2d VDD VSS sg13g2_nand2_1
XqNA2 qn2 qb qn1d VDD VSS sg13g2_nand2_1
XqD10 qn1_0 qn1 VDD VSS sg13g2_inv_1
XqD11 qn1d qn1_0 VDD VSS sg13g2_inv_1
XqD20 qn2_0 qn2 VDD VSS sg13g2_inv_1
XqD21 qn2d qn2_0 VDD VSS sg13g2_inv_1
* drivers: inverter for the phase, buffer for its complement
XqO1 PQ1 qn1d VDD VSS sg13g2_inv_2
XqO1B PQ1B qn1d VDD VSS sg13g2_buf_2
XqO2 PQ2 qn2d VDD VSS sg13g2_inv_2
XqO2B PQ2B qn2d VDD VSS sg13g2_buf_2
* estimated wire loads until drawn
Cw_qb qb VSS 2f
Cw_qn1 qn1 VSS 2f
Cw_qn2 qn2 VSS 2f
Cw_qn1d qn1d VSS 2f
Cw_qn2d qn2d VSS 2f
Cw_qn1_0 qn1_0 VSS 2f
Cw_qn2_0 qn2_0 VSS 2f
Cw_PQ1 PQ1 VSS 10f
Cw_PQ1B PQ1B VSS 10f
Cw_PQ2 PQ2 VSS 10f
Cw_PQ2B PQ2B VSS 10f
* ---- CALB = not CAL ----
XCALI CALB CAL VDD VSS sg13g2_inv_1
* estimated wire loads until drawn
Cw_CALB CALB VSS 10f
Cw_CHI CHI VSS 10f
Cw_CHQ CHQ VSS 10f
.ends cf_clkdrv
