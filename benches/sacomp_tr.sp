* sacomp_tr: cf_sacomp transient, steps of +5 mV then -5 mV after successive resets

* gear at 1e-4: trap turns the latch's regeneration into a sign that flips
* every step (steps well past 2/lambda), and the decisions come out inverted
.option method=gear reltol=1e-4

.param cm = 0.65
.param vd = 5m

VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VSS vss 0 0

VCK ck_src 0 pulse(0 {vdd} 2u 5n 5n 6.245u 12.5u)
XCKB clk ck_src vdd vss sg13g2_buf_1

VRS rs_src 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 8.5u 0 8.505u {vdd} 10.5u {vdd} 10.505u 0
+ 21u 0 21.005u {vdd} 23u {vdd} 23.005u 0)
XRSB rst rs_src vdd vss sg13g2_buf_1
VCMS scm 0 {cm}
RCM scm vcm 1.2meg

VIP inp 0 pwl(0 {cm + vd/4} 1.5u {cm + vd/4} 1.51u {cm - vd/4} 11u {cm - vd/4} 11.01u {cm + vd/4}
+ 23.5u {cm + vd/4} 23.51u {cm - vd/4})
VIN inn 0 pwl(0 {cm - vd/4} 1.5u {cm - vd/4} 1.51u {cm + vd/4} 11u {cm + vd/4} 11.01u {cm - vd/4}
+ 23.5u {cm - vd/4} 23.51u {cm + vd/4})

XDUT vdut vss inp inn clk rst vcm out cf_sacomp
* load: one kit gate input and wire (estimated)
Cl_out out vss 10f

.save v(vdd) v(clk) v(out) i(vdut) v(xdut.on) v(xdut.op)

.control
tran 1n 40u 0 2n
let vv = vecmax(v(vdd))
let vh = vv / 2
let v90 = 0.9 * vv
let v10 = 0.1 * vv
meas tran tc1 when v(clk) = $&vh rise = 2
meas tran tc2 when v(clk) = $&vh rise = 3
meas tran to1 when v(out) = $&v90 rise = 1
meas tran to2 when v(out) = $&v10 fall = last
meas tran v0 find v(out) at = 8u
meas tran v1 find v(out) at = 20u
meas tran v2 find v(out) at = 33u
meas tran qtot integ i(vdut) from = 14u to = 39u
meas tran ioff avg i(vdut) from = 24u to = 26.5u
let ok = (v0 lt v10) * (v1 gt v90) * (v2 lt v10) * (to1 gt tc1) * (to2 gt tc2)
let td1 = (to1 - tc1) * 1e9
let td2 = (to2 - tc2) * 1e9
let t_dec_ns = td1
if td2 gt td1
  let t_dec_ns = td2
end
let q_pc = -qtot / 2 * 1e12
let i_off_na = abs(ioff) * 1e9
echo "ok = $&ok"
echo "t_dec_ns = $&t_dec_ns"
echo "q_pc = $&q_pc"
echo "i_off_na = $&i_off_na"

foreach c 0.50 0.80
  alterparam cm = $c
  reset
  tran 1n 40u 0 2n
  let vv = vecmax(v(vdd))
  let vh = vv / 2
  let v90 = 0.9 * vv
  let v10 = 0.1 * vv
  meas tran tc1 when v(clk) = $&vh rise = 2
  meas tran tc2 when v(clk) = $&vh rise = 3
  meas tran to1 when v(out) = $&v90 rise = 1
  meas tran to2 when v(out) = $&v10 fall = last
  meas tran v0 find v(out) at = 8u
  meas tran v1 find v(out) at = 20u
  meas tran v2 find v(out) at = 33u
  let okc = (v0 lt v10) * (v1 gt v90) * (v2 lt v10) * (to1 gt tc1) * (to2 gt tc2)
  let td1 = (to1 - tc1) * 1e9
  let td2 = (to2 - tc2) * 1e9
  let tdc = td1
  if td2 gt td1
    let tdc = td2
  end
  if $c eq 0.50
    echo "ok_cm050 = $&okc"
    echo "t_dec_ns_cm050 = $&tdc"
  else
    echo "ok_cm080 = $&okc"
    echo "t_dec_ns_cm080 = $&tdc"
  end
end
.endc
.end
