* noise: input noise estimate of the chopfront (locked row noise).
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this is an ESTIMATE (specification, "Binding rows"): .noise of
* the unchopped amplifier, modulators held (CHI high: the input modulator
* passes straight; CAL = 0), from the thermocouple source to the followers'
* output OUTP - OUTN (not OUT, review R13), at 20 kHz, times pi/(2*sqrt(2))
* (the paper's eq. (24): chopping with a resonator tuned to f_chop raises the
* amplifier's white noise by pi^2/8 in power).
* The code is found first by a trim search on the AC phase at 20 kHz against
* the DC response (lock means -90 deg from the thermocouple to OUTP - OUTN, a low-pass resonator
* at its resonance): the calibration's aim, reached here with six AC runs.
* Prints en_nv (the estimate), en_raw_nv (before the factor), gain_20k (the
* transfer |v(OUTP-OUTN)/Vtc| at 20 kHz, printed beside it, R13) and code.

.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=1
VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 1k
BIB vdd ibias I = 1u*(temper+273.15)/300.15

* thermocouple: noise input and AC source; 700/300 Ohm leads
VTC tcp vcmi dc 0 ac 1
RTP tcp inp 700
RTN vcmi inn 300

* static digital pins through kit cells: CHI high, CHQ high, CAL low, CMPCLK low
VHI hi 0 {vdd}
VLO lo 0 0
XBCHI chi hi vdd 0 sg13g2_buf_1
XBCHQ chq hi vdd 0 sg13g2_buf_1
XBCAL cal lo vdd 0 sg13g2_buf_1
XBCMP cmpclk lo vdd 0 sg13g2_buf_1
VC0 s0 0 {c0*vdd}
VC1 s1 0 {c1*vdd}
VC2 s2 0 {c2*vdd}
VC3 s3 0 {c3*vdd}
VC4 s4 0 {c4*vdd}
VC5 s5 0 {c5*vdd}
XBD0 d0 s0 vdd 0 sg13g2_buf_1
XBD1 d1 s1 vdd 0 sg13g2_buf_1
XBD2 d2 s2 vdd 0 sg13g2_buf_1
XBD3 d3 s3 vdd 0 sg13g2_buf_1
XBD4 d4 s4 vdd 0 sg13g2_buf_1
XBD5 d5 s5 vdd 0 sg13g2_buf_1

.include cells/cf_lpf.spice
.include cells/cf_top.spice
XTOP vdd 0 inp inn vcmi out vocm vref ibias chi chq cal cmpclk
+ d5 d4 d3 d2 d1 d0 cmp cf_top
CLOAD out 0 10p

.control
* trim search, MSB first: keep a bit while f0 is low (lag beyond 90 deg at
* 20 kHz). The search state is kept in control variables, which survive the
* change of plot that each analysis makes.
set code = 0
set bitv = 32
repeat 6
  let trial = $code + $bitv
  let b0 = trial % 2
  let b1 = floor(trial/2) % 2
  let b2 = floor(trial/4) % 2
  let b3 = floor(trial/8) % 2
  let b4 = floor(trial/16) % 2
  let b5 = floor(trial/32) % 2
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  alterparam c4 = $&b4
  alterparam c5 = $&b5
  set trials = "$&trial"
  reset
  * phase at 20 kHz relative to the DC response (1 Hz; ngspice gives one point for "lin 2", so three), so that the block's
  * own sign doesn't matter; wrapped into (-360, 0]
  ac lin 3 1 20k
  let ph = cph(v(xtop.fp) - v(xtop.fn))*180/pi
  let phr = ph[2] - ph[0]
  let phr = phr - 360*(phr gt 0) + 360*(phr le -360)
  if phr lt -90
    set code = $trials
  end
  let nb = $bitv/2
  set bitv = "$&nb"
end
let code = $code
let b0 = code % 2
let b1 = floor(code/2) % 2
let b2 = floor(code/4) % 2
let b3 = floor(code/8) % 2
let b4 = floor(code/16) % 2
let b5 = floor(code/32) % 2
alterparam c0 = $&b0
alterparam c1 = $&b1
alterparam c2 = $&b2
alterparam c3 = $&b3
alterparam c4 = $&b4
alterparam c5 = $&b5
reset
ac lin 1 20k 20k
let g20 = mag(v(xtop.fp) - v(xtop.fn))
set g20s = "$&g20"
* the spectrum plot becomes the current one
noise v(xtop.fp,xtop.fn) vtc lin 1 20k 20k
let en_raw_nv = inoise_spectrum*1e9
let en_nv = en_raw_nv*pi/(2*sqrt(2))
echo "note: en_nv is an estimate from .noise of the unchopped amplifier at 20 kHz times pi/(2 sqrt 2)"
echo "en_nv = $&en_nv"
echo "en_raw_nv = $&en_raw_nv"
echo "gain_20k = $g20s"
echo "code = $code"
.endc
.end
