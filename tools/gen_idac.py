#!/usr/bin/env python3
"""Type out cells/cf_idac.spice: 6-bit binary current DAC, IOUT = Iu*(K0+code).

NREF units form the diode that IREF feeds, K0 units are always on, bit k has
2**k units. Each group is written as one device with one 1 um finger a unit
(ng = units, no m=): the kit's mismatch model scales sigma with 1/sqrt(W*L)
of the whole device, so a group draws as its parallel units would, and the
netlist keeps 17 devices instead of 158 (whole-chain simulation time).  Run: python3 tools/gen_idac.py > cells/cf_idac.spice, then
python3 tools/junctions.py cells/cf_idac.spice.
"""
K0 = 74      # offset units: tt lock near code 32, see header
NREF = 12    # diode units: Iu = IREF/12
UNIT_W, UNIT_L = 1, 10   # unit: 1 um x 10 um finger, ~10 nA, weak/moderate inversion

def group(n):
    return f'w={n*UNIT_W}u l={UNIT_L}u ng={n}'

hdr = f"""* cf_idac: 6-bit binary current DAC for the resonator tuning (IHP SG13G2 LV).
* IOUT = Iu*(K0+code), K0 = {K0}, Iu = IREF/{NREF} (10.4 nA at tt with IREF
* 0.125 uA): IOUT = 0.77 uA at code 0, 1.10 uA at code 32, 1.43 uA at code 63.
* IOUT SINKS that current out of cf_selamp's ITUNE pin (PMOS diode there).
*
* Ports (in order):
*   VDD VSS   supply 1.14..1.32 V (VDD is only the always-on switch gate)
*   IREF      in: 0.125 uA (tt, PTAT) sourced by cf_bias into a cascoded
*             NMOS diode stack (pin sits at ~0.55 V)
*   D5..D0    code bits, CMOS levels from kit cells, high = on
*   IOUT      out: sinks Iu*(K0+code); needs >= ~0.45 V (it sits at the
*             ITUNE PMOS diode, ~0.8 V at tt)
* Structure: a diode of {NREF} unit fingers (gate vg) under a
* diode-connected cascode XCB whose gate (the IREF pin) also biases the output
* cascode XCO: the units' drains sit at vg's voltage, like the diode's. Each
* bit k is one device of 2**k unit fingers (1u x 10u each; the kit's mismatch
* scales with the device's whole W*L, so it draws as 2**k units would) with
* one NMOS switch (gate Dk) to node cs; the K0 group has a switch tied on
* (same drop as the others). Supply current: none of its own.
* K0 and Iu from f0 versus ITUNE of cf_selamp (bench selamp_ac at tt,
* ss_cold, ff_hot): f0 spread over corners x1.53 (rppd +-10% and cap_cmim
* +-10% move f0 the same way at the corners).
* Typed out by tools/gen_idac.py (a regular netlist); junction areas and
* perimeters from W and ng (tools/junctions.py).

.subckt cf_idac VDD VSS IREF D5 D4 D3 D2 D1 D0 IOUT
XCB IREF IREF vg VSS sg13_lv_nmos w=1u l=2u ng=1 ; diode-connected cascode on the unit diodes: sets cs = vg via XCO
XCO IOUT IREF cs VSS sg13_lv_nmos w=9u l=2u ng=1 ; output cascode, 9x XCB's width for ~9x its current at mid code
"""
lines = [hdr]
lines.append(f"XR vg vg VSS VSS sg13_lv_nmos {group(NREF)} ; diode: {NREF} unit fingers\n")
lines.append("XSK cs VDD dk VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; always-on switch of the K0 group\n")
lines.append(f"XK dk vg VSS VSS sg13_lv_nmos {group(K0)} ; K0 group: {K0} unit fingers, always on\n")
for b in range(5, -1, -1):
    n = 2 ** b
    wsw = {5: '2u', 4: '2u', 3: '1u', 2: '1u', 1: '0.5u', 0: '0.5u'}[b]
    lines.append(f"XS{b} cs D{b} db{b} VSS sg13_lv_nmos w={wsw} l=0.13u ng=1 ; bit {b} switch (drop << 10 mV at {n} units)\n")
    lines.append(f"XB{b} db{b} vg VSS VSS sg13_lv_nmos {group(n)} ; bit {b}: {n} unit finger{'s' if n > 1 else ''}\n")
for net in ['vg', 'cs', 'dk'] + [f'db{b}' for b in range(6)]:
    lines.append(f"Cw_{net} {net} VSS 2f ; estimated wire load until drawn\n")
lines.append(".ends cf_idac\n")
print(''.join(lines), end='')
