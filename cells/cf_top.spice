* cf_top: the whole chopfront analog front end (hand-written parent netlist).
*
* Ports (in order):
*   VDD VSS      supply, 1.14..1.32 V
*   INP INN      thermocouple leads, +-5 mV differential at VCMI common mode
*   VCMI         input common mode (~0.30 V) from cf_refdiv, to the thermocouple's low lead
*   OUT          filtered output, OUT - VOCM = +G*(INP - INN), G ~ 38.4 dB, drives 10 pF
*   VOCM         output reference: average of the followers' outputs (read OUT against it)
*   VREF         0.600 V bench reference (through 1 kOhm on the bench)
*   IBIAS        PTAT bias current from the bench, 1.00 uA at 27 C, into the pin
*   CHI CHQ      20 kHz chopping clocks, in phase and quadrature (from cf_cal)
*   CAL          1 during calibration: the input modulator takes the test divider
*   CMPCLK       comparator clock (rising edge = decision), from cf_cal
*   D5..D0       tuning code from cf_cal (binary, D5 = MSB)
*   CMP          comparator decision to cf_cal
*
* Signal path (Enz, Vittoz, Krummenacher, "A CMOS Chopper Amplifier", 1987,
* sections III-IV): cf_chopin (CHI phases) -> cf_selamp (gm-C resonator,
* Q = 10 at 20 kHz, PMOS followers) -> cf_chopout (CHQ phases) -> cf_lpf (MFB
* 200 Hz) -> OUT. The comparator cf_sacomp samples the followers at CMPCLK.
* Estimated wire loads on this level's nets until drawn: 2 fF a net, 10 fF on
* the followers' outputs; the clock-phase nets carry theirs in cf_clkdrv and
* the modulators (10 fF at each end).
.subckt cf_top VDD VSS INP INN VCMI OUT VOCM VREF IBIAS CHI CHQ CAL CMPCLK
+ D5 D4 D3 D2 D1 D0 CMP

* bias: PTAT IBIAS mirrored to the selective amplifier, the op-amp and the DAC
Xbias VDD VSS IBIAS ib_sel ib_opa iref cf_bias
* reference divider: VCMI, CMFB references, test input (open when CAL = 0)
Xref VSS VREF CAL tp tn VCMI vcm1 vcm2 cf_refdiv
* non-overlapping phases from kit cells
Xclk VDD VSS CHI CHQ CAL pi1 pi1b pi2 pi2b pq1 pq1b pq2 pq2b calb cf_clkdrv
* input modulator: selects the thermocouple or the test input, chops on CHI
Xin VDD VSS INP INN tp tn CAL calb pi1 pi1b pi2 pi2b ap an cf_chopin
* low-pass selective amplifier, tuned by the DAC
Xsel VDD VSS ap an fp fn VOCM vcm1 vcm2 ib_sel itune cf_selamp
Xdac VDD VSS iref D5 D4 D3 D2 D1 D0 itune cf_idac
* output demodulator on CHQ; its output pair order sets the chain's sign
* (non-inverting: OUT - VOCM = +G*(INP - INN))
Xout VDD VSS fp fn pq1 pq1b pq2 pq2b dp dn cf_chopout
Xlpf VDD VSS dp dn VOCM OUT ib_opa cf_lpf
* comparator on the followers' outputs
Xcmp VDD VSS fp fn CMPCLK CMP cf_sacomp

* estimated wire loads until drawn
Cw_ib_sel ib_sel VSS 2f
Cw_ib_opa ib_opa VSS 2f
Cw_iref iref VSS 2f
Cw_tp tp VSS 2f
Cw_tn tn VSS 2f
Cw_vcm1 vcm1 VSS 2f
Cw_vcm2 vcm2 VSS 2f
Cw_itune itune VSS 2f
Cw_ap ap VSS 2f
Cw_an an VSS 2f
Cw_dp dp VSS 2f
Cw_dn dn VSS 2f
Cw_fp fp VSS 10f
Cw_fn fn VSS 10f
.ends cf_top
