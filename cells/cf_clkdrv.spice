* cf_clkdrv: non-overlapping clock phases for the modulators, from kit cells
* at transistor level (hand-written).
*
* Ports (in order):
*   VDD VSS        supply, 1.14..1.32 V
*   CHI CHQ CAL    inputs, full-swing CMOS from kit buffers (the logic's pins)
*   PI1 PI1B PI2 PI2B   from CHI: PI1 high while CHI high, PI2 high while CHI
*                  low, both low for a dead time at each edge; PIxB = not PIx
*   PQ1 PQ1B PQ2 PQ2B   the same from CHQ, but both phases held low while
*                  CAL = 1 (the demodulator is open during calibration)
*   CALB           not CAL
* Each output drives the gates of a few minimum-length transmission gates
* (tens of fF). No static current (CMOS logic only).
*
* Each phase pair is a cross-coupled NOR pair: P1 = NOR(not CHx, P2),
* P2 = NOR(CHx, P1). A phase can rise only after the other has fallen, so the
* dead time is one NOR delay; sg13g2_nor2_2 for the phases and sg13g2_inv_2 for
* their complements, for edges of a few hundred ps into the switch gates.
* During calibration (CAL = 1) PQ1 and PQ2 are held low (NOR3): the output
* demodulator stays open, so the LPF doesn't integrate the test signal
* (about +0.34 V at OUT at the test input) and OUT starts after calibration
* from where it was, near VOCM, instead of recovering from the test level
* for about 11 ms (10 LPF time constants to the offset's resolution).
* Measured (clkdrv_tr, tt, schematic, 30 fF on every output): dead time
* 0.22 ns (I) and 0.32 ns (Q), PI1-to-PI1B skew 150 ps, edges 0.34 ns rise /
* 0.14 ns fall, CALB right, PQ1/PQ2 low while CAL is high, 0.59 pC from VDD a
* 50 us period.
* Two earlier cuts delayed the phases with chains (four sg13g2_dlygate4sd3_1,
* then NAND pairs with two inverters): about 10 gates in series at each clock
* edge, whose fast internal edges cost about 220, then 80, simulator time
* points an edge in the whole chain (docs/failures.md). This one has 3 gates.
*
* Kit cells only (transistor netlists supplied by signoff):
*   sg13g2_inv_1, sg13g2_inv_2, sg13g2_nor2_2, sg13g2_nor3_2
.subckt cf_clkdrv VDD VSS CHI CHQ CAL PI1 PI1B PI2 PI2B PQ1 PQ1B PQ2 PQ2B CALB
* ---- phases from CHI ----
XiINV ib CHI VDD VSS sg13g2_inv_1 ; not CHI, for P1's NOR
XiN1 PI1 ib PI2 VDD VSS sg13g2_nor2_2 ; P1 = NOR(not CHI, P2): rises after P2 has fallen
XiN2 PI2 CHI PI1 VDD VSS sg13g2_nor2_2 ; P2 = NOR(CHI, P1): rises after P1 has fallen
XiB1 PI1B PI1 VDD VSS sg13g2_inv_2 ; complement for the PMOS halves
XiB2 PI2B PI2 VDD VSS sg13g2_inv_2
* ---- phases from CHQ ----
XqINV qb CHQ VDD VSS sg13g2_inv_1
XqN1 PQ1 qb PQ2 CAL VDD VSS sg13g2_nor3_2 ; P1 = NOR(not CHQ, P2, CAL)
XqN2 PQ2 CHQ PQ1 CAL VDD VSS sg13g2_nor3_2 ; P2 = NOR(CHQ, P1, CAL)
XqB1 PQ1B PQ1 VDD VSS sg13g2_inv_2
XqB2 PQ2B PQ2 VDD VSS sg13g2_inv_2
* ---- CALB ----
XcINV CALB CAL VDD VSS sg13g2_inv_1
* estimated wire loads until drawn
Cw_ib ib VSS 2f
Cw_qb qb VSS 2f
Cw_PI1 PI1 VSS 10f
Cw_PI1B PI1B VSS 10f
Cw_PI2 PI2 VSS 10f
Cw_PI2B PI2B VSS 10f
Cw_PQ1 PQ1 VSS 10f
Cw_PQ1B PQ1B VSS 10f
Cw_PQ2 PQ2 VSS 10f
Cw_PQ2B PQ2B VSS 10f
Cw_CALB CALB VSS 10f
.ends cf_clkdrv
