* opamp_dc: cf_opamp open-loop gain, unity-gain frequency, phase margin, supply current
VDD vdd 0 {vdd}
* bias: PTAT current sunk out of IB (the cf_bias contract)
BIB ib 0 I=0.5u*(temper+273.15)/300.15
VCM cm 0 0.65
VIN inp cm dc 0 ac 1
XOA vdd 0 inp inn out ib cf_opamp
LFB out inn 1e9
CFB inn 0 1
CL out 0 10p
CC2 out yl 27p
CY yl 0 20p
* DC path for the capacitive node (else the operating point fails)
RY yl 0 1G
RL out cm 10Meg
.control
op
let iq = -i(VDD)*1e6
echo "iq_ua = $&iq"
let vos = (v(out) - v(inp))*1e6
echo "vout_offset_uv = $&vos"
ac dec 20 1m 100Meg
let a = v(out)/(v(inp) - v(inn))
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac a0_db find adb at=1m
meas ac ugf_hz find frequency when adb=0
meas ac ph_ugf_deg find aph when adb=0
let ugf_khz = ugf_hz/1e3
let pm_deg = 180 + ph_ugf_deg
echo "a0_db = $&a0_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
