* transfer: OUT at 21 inputs from -5 to +5 mV after calibration

* input: down to vlo at 2.5 mV/ms, hold 1 ms, slope raised in four 0.5 ms
* steps to r, r (mV/ms) up to vtop, then -r through -5 mV; reads 0 to +5
* on the rise, 0 to -5 on the fall, each 8.4 ms or more after the last
* change of slope (5 LPF lags at ss_cold); never over range (an earlier
* ramp from -8.5 mV stopped at ss_cold, doc/failures.md)
.param t0=5.7m r=0.5 vlo=-4.5 vtop=6.2
.param th={t0 - vlo/2.5*1m}
.param ts={th + 1m}
.param tr1={ts + 2m}
.param vr1={vlo + 1.25*r}
.param ttop={tr1 + (vtop - vr1)/r*1m}
* clock runs until the -5 mV read is out of the LPF (lag 1.9 ms at ss_cold)
.param tstop={ttop + (vtop + 5)/r*1m + 2.2m}
.param nclk={floor(tstop/12.5u)}

VTC tcp vcmi pwl(0 0 {t0} 0 {th} {vlo*1m} {ts} {vlo*1m}
+ {ts + 0.5m} {(vlo + 0.0625*r)*1m} {ts + 1m} {(vlo + 0.1875*r)*1m}
+ {ts + 1.5m} {(vlo + 0.375*r)*1m} {tr1} {vr1*1m} {ttop} {vtop*1m}
+ {tstop} {(vtop - (tstop - ttop)/1m*r)*1m})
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

.save v(out) v(voref)
.csparam ctr1={tr1} cvr1={vr1} cttop={ttop} cvtop={vtop} cr={r} ctstop={tstop}

.control
tran 0.5u $&ctstop 0 0.5u
let vo = (v(out) - v(voref))*1e3
let worst = 38

* the LPF lag: the delay from the input's zero to OUT's on the falling ramp,
* 12.4 ms after its change of slope; OUT at a level is four chopping periods
* centred on (time the input passes it) + lag, less OUT at zero on the same
* ramp; gains from it
let tz = -1
meas tran tz when vo=0 cross=1 td=$&cttop
if tz lt 0
  echo "transfer: OUT does not cross VOREF on the falling ramp"
  quit 1
end
let lag = tz - (cttop + cvtop/cr*1e-3)
let lag_ms = lag*1e3
echo "lpf_lag_ms = $&lag_ms"
echo "vin_mv = 0 out_mv = 0"
let dir = 1
while dir gt -2
  if dir gt 0
    let tx0 = ctr1 - cvr1/cr*1e-3 + lag
  else
    let tx0 = cttop + cvtop/cr*1e-3 + lag
  end
  let a = tx0 - 25u
  let b = tx0 + 25u
  meas tran ozero avg vo from=$&a to=$&b
  let oprev = 0
  let v = 0.5*dir
  while abs(v) lt 5.25
    if dir gt 0
      let tv = ctr1 + (v - cvr1)/cr*1e-3 + lag
    else
      let tv = cttop + (cvtop - v)/cr*1e-3 + lag
    end
    let a = tv - 25u
    let b = tv + 25u
    if b gt ctstop
      echo "transfer: the last read ends after the clock stops"
      quit 1
    end
    meas tran ov avg vo from=$&a to=$&b
    let ov = ov - ozero
    echo "vin_mv = $&v out_mv = $&ov"
    let g = (ov - oprev)/(0.5*dir)
    let step_db = 20*log10(abs(g))*g/abs(g)
    let vm = v - 0.25*dir
    echo "step_at_mv = $&vm step_gain_db = $&step_db"
    if abs(step_db - 38) gt abs(worst - 38)
      let worst = step_db
    end
    let g = ov/v
    let large_db = 20*log10(abs(g))*g/abs(g)
    echo "large_at_mv = $&v gain_db = $&large_db"
    let oprev = ov
    let v = v + 0.5*dir
  end
  let dir = dir - 2
end
echo "step_worst_db = $&worst"
rusage all
.endc
.end
