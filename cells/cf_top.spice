* cf_top: chopfront analog front end
.subckt cf_top VDD VSS INP INN VCMI OUT VOCM VOREF VREF IBIAS CHI CHQ CAL CMPCLK
+ D5 D4 D3 D2 D1 D0 CMP

* bias and references
Xbias VDD VSS IBIAS ib_sel ib_opa iref cf_bias
Xref VSS VREF CAL tp tn VCMI vcm1 vcm2 VOREF cf_refdiv
Xclk VDD VSS CHI CHQ CAL pi1 pi1b pi2 pi2b pq1 pq1b pq2 pq2b calb cmprst cf_clkdrv

* signal path
Xin VDD VSS INP INN tp tn CAL calb pi1 pi1b pi2 pi2b ap an cf_chopin
Xsel VDD VSS ap an fp fn VOCM vcm1 vcm2 ib_sel itune cf_selamp
Xdac VDD VSS iref D5 D4 D3 D2 D1 D0 itune cf_idac
Xout VDD VSS fp fn pq1 pq1b pq2 pq2b dp dn cf_chopout ; output order makes the chain non-inverting
Xlpf VDD VSS dp dn VOREF OUT OUT ib_opa cf_lpf

* calibration comparator, AC-coupled, reset to the followers' average
Xcmp VDD VSS fp fn CMPCLK cmprst VOCM CMP cf_sacomp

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
Cw_cmprst cmprst VSS 10f
.ends cf_top
