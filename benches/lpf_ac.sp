* lpf_ac: cf_lpf DC gain k, -3 dB frequency, attenuation at 40 kHz
* Input: ideal differential source VD around VOCM = 0.65 V (input CM 0.65 V);
* VOCM from an ideal source. Load: 10 pF (the next ADC's input).
* lpf_gain   = (OUT(+50 mV) - OUT(-50 mV)) / 100 mV, DC (sign kept: +k)
* f3db_hz    = frequency where |OUT/VD| falls 3 dB below its 0.1 Hz value
* att_40k_db = 20 log10(|H(0.1 Hz)| / |H(40 kHz)|), attenuation of the
*              demodulator's 40 kHz ripple relative to the DC gain (positive)
.include cells/cf_lpf.spice
VDD vdd 0 {vdd}
* bias: PTAT current sunk out of IB (the cf_bias contract)
BIB ib 0 I=0.5u*(temper+273.15)/300.15
VOCM vocm 0 0.65
VD vd 0 dc 0 ac 1
EP inp vocm vd 0 0.5
EN inn vocm vd 0 -0.5
XLPF vdd 0 inp inn vocm out ib cf_lpf
CL out 0 10p
.control
dc VD -0.05 0.05 0.1
let lpf_gain = (v(out)[1] - v(out)[0])/0.1
echo "lpf_gain = $&lpf_gain"
ac dec 50 0.1 1Meg
let hdb = db(v(out))
meas ac h_dc_db find hdb at=0.1
let h3 = h_dc_db - 3
meas ac f3db_hz when hdb=h3 cross=1
meas ac h_40k_db find hdb at=40k
let att_40k_db = h_dc_db - h_40k_db
echo "f3db_hz = $&f3db_hz"
echo "att_40k_db = $&att_40k_db"
.endc
.end
