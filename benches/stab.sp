* stab: phase margin of the LPF loop and of the selective amplifier's two CMFB loops

.param inj=0
.param chold=1
VDD vdd 0 dc {vdd} pwl(0 0 20u {vdd})

* LPF loop, broken between OUT and FB
BIBL vdd ibiasl I=1u*(temper + 273.15)/300.15
Xbiasl vdd 0 ibiasl ibsl_t ibl irefl_t cf_bias
Vsl vdd ibsl_t 0.45
Vrl irefl_t 0 0.6
VCML cml 0 0.70
RCMP cml dp 10k
RCMN cml dn 10k
VOR vor 0 0.55
RVOR vor voref 20k
.include cells/cf_lpf.spice
XLPF vdd 0 dp dn voref out fb ibl cf_lpf
CLOAD out 0 10p
VPRB fb out dc 0 ac {1-inj}
IPRB 0 fb dc 0 ac {inj}

* selective amplifier with its own bias mirror and DAC, as in cf_top
.subckt stab_dut vdd vss d5 d4 d3 d2 d1 d0 inp inn vcm1 vcm2
BIB vdd ibias I=1u*(temper + 273.15)/300.15
Vopa vdd ibopa 0.45
Xbias vdd vss ibias ib ibopa iref cf_bias
Xdac vdd vss iref d5 d4 d3 d2 d1 d0 itune cf_idac
Xsel vdd vss inp inn op on vo vcm1 vcm2 ib itune cf_selamp
Cop op vss 50f
Con on vss 50f
.ends stab_dut

VCM1 vcm1 0 0.50
VCM2 vcm2 0 0.45
VCMI vcmi 0 0.30
Rtp vcmi inp 700
Rtn vcmi inn 300
VLO lo 0 0
VHI hi 0 dc {vdd} pwl(0 0 20u {vdd})
XBL lo_b lo vdd 0 sg13g2_buf_1
XBH hi_b hi vdd 0 sg13g2_buf_1

* closed (c) and held (h) copies for each loop, at code 0 and code 63
Xc1_0 vdd 0 lo_b lo_b lo_b lo_b lo_b lo_b inp inn vcm1 vcm2 stab_dut
Xh1_0 vdd 0 lo_b lo_b lo_b lo_b lo_b lo_b inp inn vcm1 vcm2 stab_dut
Xc2_0 vdd 0 lo_b lo_b lo_b lo_b lo_b lo_b inp inn vcm1 vcm2 stab_dut
Xh2_0 vdd 0 lo_b lo_b lo_b lo_b lo_b lo_b inp inn vcm1 vcm2 stab_dut
Xc1_63 vdd 0 hi_b hi_b hi_b hi_b hi_b hi_b inp inn vcm1 vcm2 stab_dut
Xh1_63 vdd 0 hi_b hi_b hi_b hi_b hi_b hi_b inp inn vcm1 vcm2 stab_dut
Xc2_63 vdd 0 hi_b hi_b hi_b hi_b hi_b hi_b inp inn vcm1 vcm2 stab_dut
Xh2_63 vdd 0 hi_b hi_b hi_b hi_b hi_b hi_b inp inn vcm1 vcm2 stab_dut
CH1_0 xh1_0.xsel.pcm1 0 {chold}
CH2_0 xh2_0.xsel.pcm2 0 {chold}
CH1_63 xh1_63.xsel.pcm1 0 {chold}
CH2_63 xh2_63.xsel.pcm2 0 {chold}
* half an ampere into each side: 1 A of common-mode current into each port
I1P_0 0 xc1_0.xsel.n1p dc 0 ac 0.5
I1N_0 0 xc1_0.xsel.n1n dc 0 ac 0.5
I2P_0 0 xh1_0.xsel.n1p dc 0 ac 0.5
I2N_0 0 xh1_0.xsel.n1n dc 0 ac 0.5
I3P_0 0 xc2_0.xsel.n2p dc 0 ac 0.5
I3N_0 0 xc2_0.xsel.n2n dc 0 ac 0.5
I4P_0 0 xh2_0.xsel.n2p dc 0 ac 0.5
I4N_0 0 xh2_0.xsel.n2n dc 0 ac 0.5
I1P_63 0 xc1_63.xsel.n1p dc 0 ac 0.5
I1N_63 0 xc1_63.xsel.n1n dc 0 ac 0.5
I2P_63 0 xh1_63.xsel.n1p dc 0 ac 0.5
I2N_63 0 xh1_63.xsel.n1n dc 0 ac 0.5
I3P_63 0 xc2_63.xsel.n2p dc 0 ac 0.5
I3N_63 0 xc2_63.xsel.n2n dc 0 ac 0.5
I4P_63 0 xh2_63.xsel.n2p dc 0 ac 0.5
I4N_63 0 xh2_63.xsel.n2n dc 0 ac 0.5

.control
* voltage injection at the LPF break; the CMFB loops in the same run
ac dec 40 10 100meg
let vx = v(out)
let vy = v(fb)
* code 0, then code 63
let t1 = (v(xh1_0.xsel.n1p) + v(xh1_0.xsel.n1n))/(v(xc1_0.xsel.n1p) + v(xc1_0.xsel.n1n)) - 1
let t2 = (v(xh2_0.xsel.n2p) + v(xh2_0.xsel.n2n))/(v(xc2_0.xsel.n2p) + v(xc2_0.xsel.n2n)) - 1
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac c1fc_0 when t1db=0 fall=1
meas ac c1ph_0 find t1ph at=c1fc_0
meas ac c2fc_0 when t2db=0 fall=1
meas ac c2ph_0 find t2ph at=c2fc_0
let pm1_0 = 180 + c1ph_0
let pm2_0 = 180 + c2ph_0
let f1 = c1fc_0/1e3
let f2 = c2fc_0/1e3
echo "cmfb1_pm_c0 = $&pm1_0"
echo "cmfb1_fc_khz_c0 = $&f1"
echo "cmfb2_pm_c0 = $&pm2_0"
echo "cmfb2_fc_khz_c0 = $&f2"
let t1 = (v(xh1_63.xsel.n1p) + v(xh1_63.xsel.n1n))/(v(xc1_63.xsel.n1p) + v(xc1_63.xsel.n1n)) - 1
let t2 = (v(xh2_63.xsel.n2p) + v(xh2_63.xsel.n2n))/(v(xc2_63.xsel.n2p) + v(xc2_63.xsel.n2n)) - 1
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac c1fc_63 when t1db=0 fall=1
meas ac c1ph_63 find t1ph at=c1fc_63
meas ac c2fc_63 when t2db=0 fall=1
meas ac c2ph_63 find t2ph at=c2fc_63
let pm1_63 = 180 + c1ph_63
let pm2_63 = 180 + c2ph_63
let f1 = c1fc_63/1e3
let f2 = c2fc_63/1e3
echo "cmfb1_pm_c63 = $&pm1_63"
echo "cmfb1_fc_khz_c63 = $&f1"
echo "cmfb2_pm_c63 = $&pm2_63"
echo "cmfb2_fc_khz_c63 = $&f2"
let cmfb_pm_deg = min(min(pm1_0, pm2_0), min(pm1_63, pm2_63))
echo "cmfb_pm_deg = $&cmfb_pm_deg"

* current injection at the LPF break
alterparam inj = 1
reset
ac dec 40 10 100meg
let tv = -ac1.vx/ac1.vy
let inet = 1 - i(vprb)
let ti = i(vprb)/inet
let tl = (tv*ti - 1)/(tv + ti + 2)
let tldb = db(tl)
let tlph = 180/pi*cph(tl)
meas ac lpf_fc when tldb=0 fall=1
meas ac lpf_ph find tlph at=lpf_fc
meas ac lpf_dc find tldb at=10
let lpf_pm_deg = 180 + lpf_ph
let lpf_fc_khz = lpf_fc/1e3
echo "lpf_pm_deg = $&lpf_pm_deg"
echo "lpf_fc_khz = $&lpf_fc_khz"
echo "lpf_loop_dc_db = $&lpf_dc"
.endc
.end
