* chopout_sw: cf_chopout switch path Ron over the demodulator's input range
VDD vdd 0 {vdd}
* phases
VP1S p1s 0 {vdd}
VP2S p2s 0 0
XB1 p1 p1s vdd 0 sg13g2_buf_1
XI1 p1b p1s vdd 0 sg13g2_inv_1
XB2 p2 p2s vdd 0 sg13g2_buf_1
XI2 p2b p2s vdd 0 sg13g2_inv_1
* DUT: P1 path INP -> OUTP; INN and OUTN parked at VCM
VCM vcm 0 0.43
VINP inp vcm 0.25m
VOP vcm outp 0.25m
VINN inn vcm 0
VON outn vcm 0
X1 vdd 0 inp inn p1 p1b p2 p2b outp outn cf_chopout
.control
dc VCM 0.43 0.88 0.005
let ron = 0.5/abs(i(VOP)*1e6)
meas dc r_max max ron
meas dc r_low find ron at=0.43
meas dc r_high find ron at=0.88
echo "ron_kohm = $&r_max"
echo "ron_low_kohm = $&r_low"
echo "ron_high_kohm = $&r_high"
.endc
.end
