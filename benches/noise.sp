* noise: input noise estimate from .noise of the unchopped front end

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1 cal=0
VDD vdd 0 dc {vdd} pwl(0 0 20u {vdd})
VREFS vrefs 0 {vref}
RREF vrefs vref 1k
BIB vdd ibias I = 1u*(temper+273.15)/300.15

* thermocouple: noise input and AC source; 700/300 Ohm leads
VTC tcp vcmi dc 0 ac 1
RTP tcp inp 700
RTN vcmi inn 300

* static digital pins through kit cells: CHI high, CHQ high, CAL at cal, CMPCLK low
VHI hi 0 {vdd}
VLO lo 0 0
VCAL scal 0 {cal*vdd}
XBCHI chi hi vdd 0 sg13g2_buf_1
XBCHQ chq hi vdd 0 sg13g2_buf_1
XBCAL cal scal vdd 0 sg13g2_buf_1
XBCMP cmpclk lo vdd 0 sg13g2_buf_1
VC0 s0 0 {b0*vdd}
VC1 s1 0 {b1*vdd}
VC2 s2 0 {b2*vdd}
VC3 s3 0 {b3*vdd}
VC4 s4 0 {b4*vdd}
VC5 s5 0 {b5*vdd}
XBD0 d0 s0 vdd 0 sg13g2_buf_1
XBD1 d1 s1 vdd 0 sg13g2_buf_1
XBD2 d2 s2 vdd 0 sg13g2_buf_1
XBD3 d3 s3 vdd 0 sg13g2_buf_1
XBD4 d4 s4 vdd 0 sg13g2_buf_1
XBD5 d5 s5 vdd 0 sg13g2_buf_1

.include cells/cf_lpf.spice
.include cells/cf_top.spice
* test-path injection across TP - TN for the code search, zero otherwise
ITEST xtop.tn xtop.tp dc 0

XTOP vdd 0 inp inn vcmi out vocm voref vref ibias chi chq cal cmpclk
+ d5 d4 d3 d2 d1 d0 cmp cf_top
CLOAD out 0 10p

.control
ac lin 1 20k 20k
let g20 = mag(v(xtop.fp) - v(xtop.fn))
* the spectrum plot becomes the current one
noise v(xtop.fp,xtop.fn) vtc lin 1 20k 20k
let en_raw_nv = inoise_spectrum*1e9
let en_nv = en_raw_nv*pi/(2*sqrt(2))
echo "note: en_nv is an estimate from .noise of the unchopped amplifier at 20 kHz times pi/(2 sqrt 2)"
echo "en_nv = $&en_nv"
echo "en_raw_nv = $&en_raw_nv"
echo "gain_20k = $&ac1.g20"
.endc
.end
