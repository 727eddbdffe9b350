* search: the calibration's code by its own criterion, AC through the test path

* modulators held, CAL high, code from b5..b0
.param nclk=1 cal=1 b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
VDD vdd 0 dc {vdd} pwl(0 0 20u {vdd})
VTC tcp vcmi 0
.csparam vlevel={vdd}

* At ss_cold the operating points of codes far from the power-up's fail
* without a 10 GOhm shunt on every node; at tt and ff_hot the shunt moves no
* sample's code against 100 GOhm (0.1 nA a volt against bias currents of
* 60 nA and up)
.option rshunt=1e10
.include benches/cf_harness.inc
.include benches/cf_static.inc

.control
* Loop state lives in shell variables, because a vector made with let
* belongs to the plot that was current and each analysis starts a new one.
* The code goes onto the static bit sources by alter, without a reset.

* 1 uA ac across TP - TN, which the selector passes on while CAL is high
alter @itest[acmag]=1e-6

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
  let v5 = t5*vlevel
  let v4 = t4*vlevel
  let v3 = t3*vlevel
  let v2 = t2*vlevel
  let v1 = t1*vlevel
  let v0 = t0*vlevel
  alter vs5 dc = $&v5
  alter vs4 dc = $&v4
  alter vs3 dc = $&v3
  alter vs2 dc = $&v2
  alter vs1 dc = $&v1
  alter vs0 dc = $&v0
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
let margin = min($code, 63 - $code)
set margin = "$&margin"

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
  let v5 = t5*vlevel
  let v4 = t4*vlevel
  let v3 = t3*vlevel
  let v2 = t2*vlevel
  let v1 = t1*vlevel
  let v0 = t0*vlevel
  alter vs5 dc = $&v5
  alter vs4 dc = $&v4
  alter vs3 dc = $&v3
  alter vs2 dc = $&v2
  alter vs1 dc = $&v1
  alter vs0 dc = $&v0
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
set lsb_pct = "$&lsb_pct"

* lock at the code found: f0 where the followers lag the test input by 90
* degrees; an end code counts as a failed calibration, as cal_fail does
let t5 = floor($code/32)
let t4 = floor($code/16) - 2*floor($code/32)
let t3 = floor($code/8) - 2*floor($code/16)
let t2 = floor($code/4) - 2*floor($code/8)
let t1 = floor($code/2) - 2*floor($code/4)
let t0 = $code - 2*floor($code/2)
let v5 = t5*vlevel
let v4 = t4*vlevel
let v3 = t3*vlevel
let v2 = t2*vlevel
let v1 = t1*vlevel
let v0 = t0*vlevel
alter vs5 dc = $&v5
alter vs4 dc = $&v4
alter vs3 dc = $&v3
alter vs2 dc = $&v2
alter vs1 dc = $&v1
alter vs0 dc = $&v0
ac dec 400 1 100k
let lagf = (cph(v(xtop.fp) - v(xtop.fn)) - cph(v(xtop.fp) - v(xtop.fn))[0])*180/pi
meas ac fz when lagf=-90 cross=1
let f0_khz = fz/1000
let f0_err_pct = abs(fz/20k - 1)*100
let end_code = ($code eq 0) + ($code eq 63)

* figures last, after every analysis, so that no model warning written to
* stderr during a run can land inside one of their lines
echo "code = $code"
echo "margin_lsb = $margin"
echo "lsb_pct = $lsb_pct"
echo "f0_khz = $&f0_khz"
echo "f0_err_pct = $&f0_err_pct"
echo "end_code = $&end_code"
.endc
.end
