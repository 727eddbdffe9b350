* selamp_blk: cf_selamp alone at mid code, AC from the thermocouple to n2: f0, Q and peak gain
.param vcm1=0.50 vcm2=0.45 vcmi=0.30
Vdd vdd 0 {vdd}

* PTAT bias and tuning currents sunk out of IB and ITUNE (ITUNE at code 32).
* They scale with v(vdd) so that ngspice's source stepping also ramps them: at ss_cold the
* operating point failed with the currents held while the supply was stepped.
Bib ib 0 I=0.50u*(temper+273.15)/300.15*v(vdd)/{vdd}
Bit itune 0 I=1.14u*(temper+273.15)/300.15*v(vdd)/{vdd}

* CMFB references
Vc1 vcm1 0 {vcm1}
Vc2 vcm2 0 {vcm2}

* thermocouple: 700 Ohm in the INP lead, 300 Ohm in the INN lead, low lead at the input CM
Vci vcmi 0 {vcmi}
Vtc tcp vcmi dc 0 ac 1
Rtp tcp inp 700
Rtn vcmi inn 300

Xdut vdd 0 inp inn outp outn vocm vcm1 vcm2 ib itune cf_selamp

* follower loads: comparator gates and chopout switches
Cop outp 0 50f
Con outn 0 50f

* The extracted netlist holds every poly resistor body as a floating node (tied off at 1e15 Ohm),
* which defeats source stepping at ss_cold; a 1 TOhm shunt on each node lets it converge.
.option rshunt=1e12

.control
* operating point from a 1 ms transient from zero: at ss_cold source
* stepping lands on a state with the top sources off and no gain
optran 0 0 0 1u 1m 0
ac dec 400 3k 100k
let h2 = v(xdut.n2p)-v(xdut.n2n)
let m2 = mag(h2)
let p2 = cph(h2)
meas ac gpk max m2
meas ac f0 when p2=-1.570796 cross=1
let lvl = gpk/sqrt(2)
meas ac fl when m2=lvl rise=1
meas ac fh when m2=lvl fall=1
let q = f0/(fh-fl)
let f0k = f0/1000
echo "q = $&q"
echo "f0_khz = $&f0k"
echo "gpk = $&gpk"
.endc
.end
