* search: the calibration's code by its own criterion, AC through the test path

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
VDD vdd 0 dc {vdd} pwl(0 0 20u {vdd})
BIB vdd ibias I = 1u*(temper+273.15)/300.15*v(vdd)/{vdd}

* the reference carries the AC: with CAL high the test divider puts it on TP - TN
VREFS vrefs 0 dc {vref} pwl(0 0 20u {vref}) ac 1
RREF vrefs vref 1k

* thermocouple at zero, 700/300 Ohm leads
VTC tcp vcmi 0
RTP tcp inp 700
RTN vcmi inn 300

* modulators held (CHI, CHQ high), CAL high, comparator idle, code from b5..b0
VHI hi 0 dc {vdd} pwl(0 0 20u {vdd})
VLO lo 0 0
XBCHI chi hi vdd 0 sg13g2_buf_1
XBCHQ chq hi vdd 0 sg13g2_buf_1
XBCAL cal hi vdd 0 sg13g2_buf_1
XBCMP cmpclk lo vdd 0 sg13g2_buf_1
BC0 s0 0 V = {b0}*v(vdd)
BC1 s1 0 V = {b1}*v(vdd)
BC2 s2 0 V = {b2}*v(vdd)
BC3 s3 0 V = {b3}*v(vdd)
BC4 s4 0 V = {b4}*v(vdd)
BC5 s5 0 V = {b5}*v(vdd)
XBD0 d0 s0 vdd 0 sg13g2_buf_1
XBD1 d1 s1 vdd 0 sg13g2_buf_1
XBD2 d2 s2 vdd 0 sg13g2_buf_1
XBD3 d3 s3 vdd 0 sg13g2_buf_1
XBD4 d4 s4 vdd 0 sg13g2_buf_1
XBD5 d5 s5 vdd 0 sg13g2_buf_1

.include cells/cf_lpf.spice
.include cells/cf_top.spice
XTOP vdd 0 inp inn vcmi out vocm voref vref ibias chi chq cal cmpclk
+ d5 d4 d3 d2 d1 d0 cmp cf_top
CLOAD out 0 10p

.control
* Loop state lives in shell variables: a vector made with let belongs to the
* plot that was current, and each analysis starts a new plot.

* successive approximation as cf_cal runs it: a bit stays set while f0 is
* low, i.e. while the followers lag the test input by more than 90 degrees
set code = 0
set bit = 32
while $bit ge 1
  let trial = $code + $bit
  set trial = "$&trial"
  let t5 = floor(trial/32)
  let t4 = floor(trial/16) - 2*floor(trial/32)
  let t3 = floor(trial/8) - 2*floor(trial/16)
  let t2 = floor(trial/4) - 2*floor(trial/8)
  let t1 = floor(trial/2) - 2*floor(trial/4)
  let t0 = trial - 2*floor(trial/2)
  alterparam b5=$&t5
  alterparam b4=$&t4
  alterparam b3=$&t3
  alterparam b2=$&t2
  alterparam b1=$&t1
  alterparam b0=$&t0
  reset
  op
  ac lin 3 1 20k
  let phase = cph(v(xtop.fp) - v(xtop.fn))*180/pi
  let lag = phase[2] - phase[0]
  let lag = lag - 360*(lag gt 0) + 360*(lag le -360)
  echo "trial $trial: lag $&lag deg"
  if lag lt -90
    set code = $trial
  end
  let half = floor($bit/2)
  set bit = "$&half"
end
echo "code = $code"
let margin = min($code, 63 - $code)
echo "margin_lsb = $&margin"

* LSB at the code: the lag's step to the next code over its slope in
* frequency (raising f0 by x moves the lag as lowering f by x does)
let lower = $code - ($code ge 63)
set lower = "$&lower"
set step = 0
foreach trial $lower $lower
  let trial = $trial + $step
  let t5 = floor(trial/32)
  let t4 = floor(trial/16) - 2*floor(trial/32)
  let t3 = floor(trial/8) - 2*floor(trial/16)
  let t2 = floor(trial/4) - 2*floor(trial/8)
  let t1 = floor(trial/2) - 2*floor(trial/4)
  let t0 = trial - 2*floor(trial/2)
  alterparam b5=$&t5
  alterparam b4=$&t4
  alterparam b3=$&t3
  alterparam b2=$&t2
  alterparam b1=$&t1
  alterparam b0=$&t0
  reset
  op
  ac lin 3 19.9k 20.1k
  let phase = cph(v(xtop.fp) - v(xtop.fn))*180/pi
  let slope = (phase[2] - phase[0])/ln(20.1/19.9)
  let lagnow = phase[1]
  set lag$step = "$&lagnow"
  set slope$step = "$&slope"
  set step = 1
end
let dlag = $lag1 - $lag0
let dlag = dlag - 360*(dlag gt 180) + 360*(dlag le -180)
let lsb_pct = -2*dlag/($slope0 + ($slope1))*100
echo "lsb_pct = $&lsb_pct"
.endc
.end
