* overrange: OUT for inputs beyond +-5 mV, after calibration from power-up

.param t0=5.7m tl=2.5m
.param tend={t0 + 10*tl}
.param nclk={floor(tend/12.5u) + 4}

* levels (mV): +5 +7 +10 +20 +50 -5 -7 -10 -20 -50, each for tl, 50 us ramps
VTC tcp vcmi pwl(0 0 {t0} 0
+ {t0+50u} 5m {t0+1*tl} 5m {t0+1*tl+50u} 7m {t0+2*tl} 7m {t0+2*tl+50u} 10m
+ {t0+3*tl} 10m {t0+3*tl+50u} 20m {t0+4*tl} 20m {t0+4*tl+50u} 50m
+ {t0+5*tl} 50m {t0+5*tl+50u} -5m {t0+6*tl} -5m {t0+6*tl+50u} -7m
+ {t0+7*tl} -7m {t0+7*tl+50u} -10m {t0+8*tl} -10m {t0+8*tl+50u} -20m
+ {t0+9*tl} -20m {t0+9*tl+50u} -50m {tend} -50m)
VLOAD cload_a 0 0
VCI0 cin0_a 0 0
VCI1 cin1_a 0 0
VCI2 cin2_a 0 0
VCI3 cin3_a 0 0
VCI4 cin4_a 0 0
VCI5 cin5_a 0 0
VDD vdd 0 pwl(0 0 20u {vdd})
.include benches/cf_harness.inc
.include benches/cf_logic.inc

.save v(out) v(voref) v(xtop.fp) v(xtop.fn) v(cal_done)
.csparam ct0={t0} ctl={tl} ctend={tend}

.control
tran 0.5u $&ctend 0 0.5u
let vo = (v(out) - v(voref))*1e3
let vf = (v(xtop.fp) - v(xtop.fn))*1e3

* each level's last 0.5 ms: OUT - VOREF and the followers' peak swing (mV)
let k = 1
foreach name p5 p7 p10 p20 p50 m5 m7 m10 m20 m50
  let b = ct0 + k*ctl
  let a = b - 0.5m
  meas tran out_$name avg vo from=$&a to=$&b
  meas tran fpk_$name max vf from=$&a to=$&b
  let o = out_$name
  let f = fpk_$name
  echo "out_${name}_mv = $&o"
  echo "n2_pk_${name}_mv = $&f"
  let k = k + 1
end
rusage all
.endc
.end
