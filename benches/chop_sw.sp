* chop_sw: cf_chopin switch path Ron and charge injection
VDD vdd 0 {vdd}
* phases
VP1S p1s 0 pulse(0 {vdd} 0.1u 5n 5n 24.795u 50u)
VP2S p2s 0 pulse(0 {vdd} 25.1u 5n 5n 24.795u 50u)
VCALS cals 0 0
XB1 p1 p1s vdd 0 sg13g2_buf_1
XI1 p1b p1s vdd 0 sg13g2_inv_1
XB2 p2 p2s vdd 0 sg13g2_buf_1
XI2 p2b p2s vdd 0 sg13g2_inv_1
XB3 cal cals vdd 0 sg13g2_buf_1
XI3 calb cals vdd 0 sg13g2_inv_1
* DUT 1: Ron
VT tref 0 0.3
VINP1 inp1 0 0.3005
VINN1 inn1 0 0.2995
VOP1 outp1 0 0.3
VON1 outn1 0 0.3
X1 vdd 0 inp1 inn1 tref tref cal calb p1 p1b p2 p2b outp1 outn1 cf_chopin
* DUT 2: charge injection into 2 pF a side
VCMI vcmi 0 0.3
RLP vcmi inp2 700
RLN vcmi inn2 300
X2 vdd 0 inp2 inn2 tref tref cal calb p1 p1b p2 p2b outp2 outn2 cf_chopin
XCLP outp2 0 cap_cmim w=36.5u l=36.5u
XCLN outn2 0 cap_cmim w=36.5u l=36.5u
.control
tran 2n 26u 0 2n
let i_ua = i(VOP1)*1e6
let vop_mv = v(outp2)*1e3
meas tran i_path_ua find i_ua at=12u
let ron_kohm = 0.5/abs(i_path_ua)
meas tran v_before_mv find vop_mv at=24.85u
meas tran v_after_mv find vop_mv at=25.05u
let qinj_fc = 2*(v_after_mv - v_before_mv)
echo "ron_kohm = $&ron_kohm"
echo "qinj_fc = $&qinj_fc"
.endc
.end
