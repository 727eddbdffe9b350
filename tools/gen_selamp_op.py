#!/usr/bin/env python3
"""Type out benches/selamp_op.sp from the device list of cells/cf_selamp.spice.

The deck saves vds and vdss of every MOS in cf_selamp during a transient with
the chopped full-scale input, and prints the smallest vds - vdss over the last
chopping period (diode-connected devices are listed apart: their VDS = VGS).
Run: python3 tools/gen_selamp_op.py > benches/selamp_op.sp
"""
import re

devs = []
for line in open('cells/cf_selamp.spice'):
    m = re.match(r'(X\w+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\b', line)
    if m:
        name, d, g, kind = m.groups()
        devs.append((name.lower(), kind, d == g))

head = r"""* selamp_op: operating-point table of cf_selamp at full scale (R4).
* A 20 kHz square of +-5 mV (as cf_chopin gives for a 5 mV thermocouple)
* through the thermocouple's 700/300 Ohm into INP-INN, at code 29 (f0 nearest
* 20 kHz at tt), for 1.2 ms (7.5 resonator time constants of 159 us); then
* the minimum over the last chopping period of vds - vdss of every device of
* cf_selamp.  Prints vds_margin_min_mv and the device (echo line), the same
* for diode-connected devices, the swings, the CM voltages and the supply
* current of cf_selamp (own VDD source).  Real cf_bias, cf_idac, cf_refdiv.
* Typed out by tools/gen_selamp_op.py from the cell's device list.
.param code=29
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Bib vdd ibias I=1u*(temper+273.15)/300.15
Xbias vdd 0 ibias ibsel ibopa iref cf_bias
Vopa vdd ibopa_t 0.45
Ropa ibopa_t ibopa 1
Vref vr 0 {vref}
Rref vr vrefp 1k
Vcal cali 0 0
Xbcal cal cali vdd 0 sg13g2_buf_1
Xref 0 vrefp cal tp tn vcmi vcm1 vcm2 cf_refdiv
Vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Xbf5 d5 b5 vdd 0 sg13g2_buf_1
Xbf4 d4 b4 vdd 0 sg13g2_buf_1
Xbf3 d3 b3 vdd 0 sg13g2_buf_1
Xbf2 d2 b2 vdd 0 sg13g2_buf_1
Xbf1 d1 b1 vdd 0 sg13g2_buf_1
Xbf0 d0 b0 vdd 0 sg13g2_buf_1
Xdac vdd 0 iref d5 d4 d3 d2 d1 d0 itune cf_idac
* chopped full-scale input: +-5 mV square, 20 kHz, 100 ns edges
Vtc tcp vcmi pulse(-5m 5m 0 100n 100n 24.9u 50u)
Rtp tcp inp 700
Rtn vcmi inn 300
Xdut vdds 0 inp inn outp outn vocm vcm1 vcm2 ibsel itune cf_selamp
Cop outp 0 50f
Con outn 0 50f
"""
lines = [head]
saves = ['v(xdut.n1p)', 'v(xdut.n1n)', 'v(xdut.n2p)', 'v(xdut.n2n)', 'v(outp)',
         'v(outn)', 'v(vocm)', 'v(vcmi)', 'v(vcm1)', 'v(vcm2)', 'i(vdds)', 'v(inp)', 'v(inn)']
for name, kind, diode in devs:
    k = 'nsg13_lv_nmos' if 'nmos' in kind else 'nsg13_lv_pmos'
    saves += [f'@n.xdut.{name}.{k}[vds]', f'@n.xdut.{name}.{k}[vdss]']
for i in range(0, len(saves), 4):
    lines.append('.save ' + ' '.join(saves[i:i + 4]) + '\n')
lines.append(""".control
tran 0.2u 1.2m 1.15m 0.2u
set worst = 1e9
set worstd = 1e9
""")
# the devices' margins, one let/meas pair each, the running minimum in a vector
lines.append("let mmin = 1e9\nlet dmin = 1e9\n")
for name, kind, diode in devs:
    k = 'nsg13_lv_nmos' if 'nmos' in kind else 'nsg13_lv_pmos'
    p = f'@n.xdut.{name}.{k}'
    var = 'dmin' if diode else 'mmin'
    tag = 'dname' if diode else 'mname'
    lines.append(f"let m = vecmin({p}[vds] - {p}[vdss])\n"
                 f"if m < {var}\n  let {var} = m\n  set {tag} = {name}\nend\n")
lines.append("""let mmv = 1000*mmin
let dmv = 1000*dmin
echo "vds_margin_min_mv = $&mmv"
echo "worst device: $mname"
echo "vds_margin_diode_min_mv = $&dmv"
echo "worst diode-connected device: $dname"
let v2 = v(xdut.n2p)-v(xdut.n2n)
let v1 = v(xdut.n1p)-v(xdut.n1n)
let vo = v(outp)-v(outn)
let n2pk = vecmax(abs(v2))
let n1pk = vecmax(abs(v1))
let outpk = vecmax(abs(vo))
let n2cm = mean((v(xdut.n2p)+v(xdut.n2n))/2)
let n1cm = mean((v(xdut.n1p)+v(xdut.n1n))/2)
let n2min = vecmin(v(xdut.n2p))
let n2max = vecmax(v(xdut.n2p))
let n1min = vecmin(v(xdut.n1p))
let n1max = vecmax(v(xdut.n1p))
let outcm = mean((v(outp)+v(outn))/2)
let vocm = mean(v(vocm))
let vcmi = mean(v(vcmi))
let vcm1 = mean(v(vcm1))
let vcm2 = mean(v(vcm2))
let idd = -1e6*mean(i(vdds))
let inpcm = mean((v(inp)+v(inn))/2)
echo "n2_pk_diff_v = $&n2pk"
echo "n1_pk_diff_v = $&n1pk"
echo "out_pk_diff_v = $&outpk"
echo "n1_cm_v = $&n1cm"
echo "n2_cm_v = $&n2cm"
echo "n1p_min_v = $&n1min"
echo "n1p_max_v = $&n1max"
echo "n2p_min_v = $&n2min"
echo "n2p_max_v = $&n2max"
echo "out_cm_v = $&outcm"
echo "vocm_v = $&vocm"
echo "vcmi_v = $&vcmi"
echo "vcm1_v = $&vcm1"
echo "vcm2_v = $&vcm2"
echo "in_cm_v = $&inpcm"
echo "idd_selamp_ua = $&idd"
.endc
.end
""")
print(''.join(lines), end='')
