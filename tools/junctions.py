#!/usr/bin/env python3
"""Fill in as/ad/ps/pd on every sg13_lv_nmos/pmos line of a SPICE file.

Values follow the kit's own formulas for a drawn device (sg13g2_moslv_mod.lib):
outer diffusion z1 = 0.34 um, shared inner diffusion z2 = 0.38 um, fingers of
w/ng.  Usage: junctions.py FILE [FILE ...]  (rewrites the files in place).
"""
import re, sys

Z1, Z2 = 0.34, 0.38

def num(s):
    m = re.fullmatch(r'([0-9.eE+-]+)([a-zA-Z]*)', s)
    v = float(m.group(1)); u = m.group(2).lower()
    return v * {'': 1, 'u': 1, 'n': 1e-3, 'm': 1e3}[u]  # in um

def fmt(x, unit):
    return f'{x:.4g}{unit}'

def junctions(w, ng):
    wf = w / ng
    if ng % 2 == 1:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    as_ = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    ad = wf * Z2 / 2 * ng
    ps = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    pd = (wf + Z2) * ng
    return as_, ad, ps, pd

for fn in sys.argv[1:]:
    out = []
    for line in open(fn):
        code, sep, comment = line.partition(';')
        if re.search(r'\bsg13_lv_[np]mos\b', code):
            code = re.sub(r'\s+(as|ad|ps|pd)=\S+', '', code).rstrip()
            w = num(re.search(r'\bw=(\S+)', code).group(1))
            ngm = re.search(r'\bng=(\d+)', code)
            ng = int(ngm.group(1)) if ngm else 1
            a, d, ps, pd = junctions(w, ng)
            # areas in um^2 (p = 1e-12 m^2), perimeters in um
            code = (f'{code} as={fmt(a, "p")} ad={fmt(d, "p")} '
                    f'ps={fmt(ps, "u")} pd={fmt(pd, "u")}')
            line = code + (' ' + sep + comment if sep else '\n')
        out.append(line)
    open(fn, 'w').write(''.join(out))
