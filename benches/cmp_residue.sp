* cmp_residue: what the comparator adds at its decision after the reset

* gear at 1e-4, as in sacomp_tr: trap inverts the latch's regeneration
.option method=gear reltol=1e-4

.param cm = 0.68
.param vdc = 40m
.param vs = 0
.param rfol = 64k
* (64 kOhm: the followers' output resistance at tt, code 32; 68k at ss_cold, 61k at ff_hot)

VDD vdd 0 {vdd}
VSS vss 0 0

* the followers: common mode, half the DC and, from 38.5 us, half the step
* on each side, through the followers' output resistance
VIP sp 0 pwl(0 {cm + vdc/2} 38.5u {cm + vdc/2} 38.505u {cm + vdc/2 + vs/2})
VIN sn 0 pwl(0 {cm - vdc/2} 38.5u {cm - vdc/2} 38.505u {cm - vdc/2 - vs/2})
RFP sp inp {rfol}
RFN sn inn {rfol}
Cw_inp inp vss 10f
Cw_inn inn vss 10f

* VOCM: the followers' average through their 2.4 MOhm resistors in parallel
VCMS scm 0 {cm}
RCM scm vcm 1.2meg

* the chip's timing: CLK high 1 to 13.5 us (the previous decision), RST
* high 13.5 to 26 us, CLK high again at 51 us (the decision read); RST
* also high to 0.5 us, so that gp and gn start where a reset leaves them
VCK ck_src 0 pulse(0 {vdd} 1u 5n 5n 12.495u 50u)
VRS rs_src 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0 13.5u 0 13.505u {vdd} 26u {vdd} 26.005u 0)
XBCK clk ck_src vdd vss sg13g2_buf_1
XBRS rst rs_src vdd vss sg13g2_buf_1
Cw_rst rst vss 10f

XDUT vdd vss inp inn clk rst vcm out cf_sacomp
* load: one kit gate input and wire (estimated)
Cl_out out vss 10f

.save v(vdd) v(out) v(vcm)

.csparam pcm = {cm}
.control
set lo_mv = -25
set hi_mv = 25
foreach dc 40 -40
  let v = $dc / 1000
  set vs = "$&v"
  alterparam vdc = $vs
  * the bracket's ends must decide 0 and 1
  let v = $lo_mv / 1000
  set vs = "$&v"
  alterparam vs = $vs
  reset
  tran 1n 56u 0 100n
  let vh = vecmax(v(vdd)) / 2
  set vhs = "$&vh"
  meas tran vqlo find v(out) at = 55u
  set qlo = "$&vqlo"
  let v = $hi_mv / 1000
  set vs = "$&v"
  alterparam vs = $vs
  reset
  tran 1n 56u 0 100n
  meas tran vqhi find v(out) at = 55u
  let bad = (vqhi lt $vhs) + ($qlo gt $vhs)
  if bad gt 0
    echo "cmp_residue: the steps $lo_mv and $hi_mv mV do not bracket the decision at $dc mV of DC"
    quit 1
  end
  * bisection on the step, 10 halvings of 50 mV: 0.05 mV
  set lo = $lo_mv
  set hi = $hi_mv
  repeat 10
    let mid = ($lo + $hi) / 2
    set mids = "$&mid"
    let v = mid / 1000
    set vs = "$&v"
    alterparam vs = $vs
    reset
    tran 1n 56u 0 100n
    meas tran vq find v(out) at = 55u
    if vq gt $vhs
      set hi = $mids
    else
      set lo = $mids
    end
  end
  * OUT = 1 when the step plus the residue is positive
  let res = -($lo + $hi) / 2
  * how far the reset pulls VCM from the followers' average (after the
  * few ns of RST's edge coupling), and where it leaves it at the release
  let dvcm = abs(v(vcm) - pcm)
  meas tran vcm_kick max dvcm from = 13.6u to = 25.9u
  meas tran vcm_rel find dvcm at = 25.99u
  let vcm_kick_mv = vcm_kick * 1e3
  let vcm_rel_mv = vcm_rel * 1e3
  if $dc gt 0
    echo "residue_pos_mv = $&res"
    set rpos = "$&res"
    echo "vcm_kick_pos_mv = $&vcm_kick_mv"
    echo "vcm_rel_pos_mv = $&vcm_rel_mv"
  else
    echo "residue_neg_mv = $&res"
    set rneg = "$&res"
    echo "vcm_kick_neg_mv = $&vcm_kick_mv"
    echo "vcm_rel_neg_mv = $&vcm_rel_mv"
  end
end
let residue_mv = $rpos
if abs($rneg) gt abs($rpos)
  let residue_mv = $rneg
end
echo "residue_mv = $&residue_mv"
rusage all
.endc
.end
