* cf_clkdrv: non-overlapping modulator phases from kit cells

.subckt cf_clkdrv VDD VSS CHI CHQ CAL PI1 PI1B PI2 PI2B PQ1 PQ1B PQ2 PQ2B CALB CMPRST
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
* ---- comparator reset: while calibrating, the quarter period after a
* decision (CHQ and not CHI), ending at CHQ's fall; outside calibration held
* on. During rst_n low (CAL high, CHQ low) the comparator's gates float until
* the first CHQ fall; no decision comes before 28 resets. ----
XrA rq CHQ ib VDD VSS sg13g2_nand2_1 ; low in the quarter period after a decision (CHQ high, CHI low)
XrB CMPRST CAL rq VDD VSS sg13g2_nand2_1 ; reset in that quarter while calibrating, and held on outside calibration
* estimated wire loads until drawn
Cw_ib ib VSS 2f
Cw_qb qb VSS 2f
Cw_rq rq VSS 2f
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
