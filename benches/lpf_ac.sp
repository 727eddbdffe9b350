* lpf_ac: cf_lpf gain, corner, offset and noise
.include cells/cf_lpf.spice
VDD vdd 0 {vdd}
* bias: PTAT current sunk out of IB (the cf_bias contract)
BIB ib 0 I=0.5u*(temper+273.15)/300.15
VCM cm 0 0.70
VOR vor 0 0.55
RVOR vor voref 20k
VD vd 0 dc 0 ac 1
EP inp cm vd 0 0.5
EN inn cm vd 0 -0.5
XLPF vdd 0 inp inn voref out out ib cf_lpf
CL out 0 10p
.control
dc VD -0.05 0.05 0.05
let lpf_gain = (v(out)[2] - v(out)[0])/0.1
* OUT - VOREF at zero input: op-amp offset times (1 + k), and the input CM
* (0.15 V above VOREF) times any R2/R2' mismatch
let out_offset_mv = (v(out)[1] - v(voref)[1])*1e3
echo "lpf_gain = $&lpf_gain"
echo "out_offset_mv = $&out_offset_mv"
ac dec 50 0.1 1Meg
let hdb = db(v(out))
meas ac h_dc_db find hdb at=0.1
let h3 = h_dc_db - 3
meas ac f3db_hz when hdb=h3 cross=1
meas ac h_40k_db find hdb at=40k
let att_40k_db = h_dc_db - h_40k_db
echo "f3db_hz = $&f3db_hz"
echo "att_40k_db = $&att_40k_db"
* the LPF's own output noise at 10 Hz (resistors and op-amp), for the
* datasheet beside the chopped noise estimate
noise v(out) VD dec 20 1 1k
setplot noise1
* point 20 of dec 20 from 1 Hz is 10 Hz
let lpf_noise_f = frequency[20]
let lpf_onoise_nv = onoise_spectrum[20]*1e9
echo "lpf_noise_f = $&lpf_noise_f"
echo "lpf_onoise_nv = $&lpf_onoise_nv"
.endc
.end
