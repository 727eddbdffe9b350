* settle: OUT after cal_done, zero input

.param tstop=16m gain_db=38
.param nclk={floor(tstop/12.5u)}

VTC tcp vcmi 0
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

.save v(out) v(voref) v(cal_done)
.csparam pvdd={vdd} ctstop={tstop} cgain={gain_db}

* gear, as in the chain and the calibration bench (doc/failures.md 46)
.option method=gear

.control
tran 0.5u $&ctstop 0 0.5u

* final value: OUT - VOREF over the last millisecond (20 chopping
* periods); the millisecond before it shows how far OUT still moves
let lev = 0.5*pvdd
meas tran tdone when v(cal_done)=$&lev rise=1
let vo = v(out) - v(voref)
let a = ctstop - 1m
meas tran final avg vo from=$&a to=$&ctstop
let b = ctstop - 2m
meas tran before avg vo from=$&b to=$&a

* last time after cal_done that OUT is 25 uV or more off its final value,
* referred to the input by the gain gain_db; OUT - VOREF is far off while
* the calibration runs, so the crossing is after cal_done when OUT moves
let g = 10^(cgain/20)
let band = 25u*g
let outside = abs(vo - final) - band
meas tran tlast when outside=0 cross=last
let settle_ms = (tlast - tdone)*1e3
let settle_ms = settle_ms*(settle_ms gt 0)

* largest step of OUT after cal_done, and the drift of the final value,
* both referred to the input
let late = vo*(time gt tdone) + final*(time le tdone)
let step_uv = vecmax(abs(late - final))/g*1e6
let drift_uv = abs(final - before)/g*1e6
let t_done_ms = tdone*1e3
let final_uv = final/g*1e6

echo "t_done_ms = $&t_done_ms"
echo "settle_ms = $&settle_ms"
echo "step_uv = $&step_uv"
echo "final_uv = $&final_uv"
echo "drift_uv = $&drift_uv"
rusage all
.endc
.end
