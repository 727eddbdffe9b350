# cf_chopout layout: output demodulator, four transmission gates in mirrored columns
#
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -r layout/cf_chopout.py -rd out=build/gds/cf_chopout.gds

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from pcells import Canvas, Mos, WIRE_M1, fail, tap_strip  # noqa: E402

W = "3u"
L = "0.13u"
PITCH = 1.2
X0 = 1.0
TRACK = 0.55

# Columns left to right: (left strip, right strip, NMOS gate, PMOS gate).
# Columns 2 and 3 mirror 0 and 1 with INP/INN and OUTP/OUTN swapped.
COLUMNS = [
    ("INP", "OUTP", "P1", "P1B"),
    ("INP", "OUTN", "P2", "P2B"),
    ("OUTP", "INN", "P2", "P2B"),
    ("OUTN", "INN", "P1", "P1B"),
]

# Rows. A supply track next to each device row screens the signal tracks
# from the phase buses, which the tracks' centre gap would otherwise expose
# to the nearer output only.
RAIL_VSS = (0.0, 0.5)
Y_NMOS = 2.75
HEIGHT = float(W.rstrip("u"))
Y_PMOS = Y_NMOS + HEIGHT + 4 * TRACK
BOTTOM = {"P2": Y_NMOS - 0.75 - TRACK, "P1": Y_NMOS - 0.75 - 2 * TRACK}
TOP = {"P2B": Y_PMOS + HEIGHT + 0.75 + TRACK, "P1B": Y_PMOS + HEIGHT + 0.75 + 2 * TRACK}
SHIELD = {"VSS": Y_NMOS - 0.75, "VDD": Y_PMOS + HEIGHT + 0.75}
MIDDLE = {"IN": Y_NMOS + HEIGHT + TRACK, "OUTP": Y_NMOS + HEIGHT + 2 * TRACK,
          "OUTN": Y_NMOS + HEIGHT + 3 * TRACK}
RAIL_VDD = (TOP["P1B"] + 0.4, TOP["P1B"] + 1.5)

out = globals().get("out")
if not out:
    fail("cf_chopout.py: give the output path (-rd out=PATH)")

canvas = Canvas("cf_chopout")
columns = []
for i, (left, right, ngate, pgate) in enumerate(COLUMNS):
    x = X0 + i * PITCH
    nmos = Mos(canvas, "nmos", x, Y_NMOS, W, L, "below", BOTTOM[ngate] - 0.145)
    pmos = Mos(canvas, "pmos", x, Y_PMOS, W, L, "above", TOP[pgate] + 0.145)
    columns.append((nmos, pmos, left, right, ngate, pgate))
right_edge = X0 + (len(COLUMNS) - 1) * PITCH + columns[0][0].activ.width() + X0

# Source and drain strips between the rows
strips = {}
for nmos, pmos, left, right, ngate, pgate in columns:
    for which, net in (("left", left), ("right", right)):
        sx = nmos.strip_x(which)
        canvas.vwire("Metal1", sx, Y_NMOS + HEIGHT - 0.1, Y_PMOS + 0.1, WIRE_M1)
        strips.setdefault(net, []).append(sx)

# Clock buses
gates = {}
for nmos, pmos, left, right, ngate, pgate in columns:
    gates.setdefault(ngate, []).append(nmos.gate_x)
    gates.setdefault(pgate, []).append(pmos.gate_x)
pins = {}
for net, y in list(BOTTOM.items()) + list(TOP.items()):
    pins[net] = canvas.track(y, gates[net])

# Supply screens, tied to the rails at both ends
for net, y in SHIELD.items():
    rail = RAIL_VSS if net == "VSS" else RAIL_VDD
    ends = (0.45, right_edge - 0.45)
    canvas.track(y, ends, x_from=ends[0] - 0.145, x_to=ends[1] + 0.145)
    for x in ends:
        canvas.vwire("Metal1", x, min(y, rail[0] + 0.1), max(y, rail[1] - 0.1), WIRE_M1)

# Signal tracks
wire = canvas.track(MIDDLE["IN"], strips["INP"], x_from=0.0)
pins["INP"] = pya.DBox(0.0, wire.bottom, 0.4, wire.top)
wire = canvas.track(MIDDLE["IN"], strips["INN"], x_to=right_edge)
pins["INN"] = pya.DBox(right_edge - 0.4, wire.bottom, right_edge, wire.top)
pins["OUTP"] = canvas.track(MIDDLE["OUTP"], strips["OUTP"])
pins["OUTN"] = canvas.track(MIDDLE["OUTN"], strips["OUTN"])

# Substrate and well ties
tap_strip(canvas, "ptap1", 0.3, right_edge - 0.3, RAIL_VSS[0] + 0.05, 0.4)
pins["VSS"] = canvas.rect("Metal1", 0.0, RAIL_VSS[0], right_edge, RAIL_VSS[1])
tap_strip(canvas, "ntap1", 0.3, right_edge - 0.3, RAIL_VDD[0] + 0.05, 1.0)
pins["VDD"] = canvas.rect("Metal1", 0.0, RAIL_VDD[0], right_edge, RAIL_VDD[1])

# One well and one implant over the PMOS row, so the devices' own edges leave no gaps
canvas.rect("NWell", 0.0, Y_PMOS - 0.31, right_edge, RAIL_VDD[1] + 0.24)
canvas.rect("pSD", X0 - 0.18, Y_PMOS - 0.3, right_edge - X0 + 0.18, Y_PMOS + HEIGHT + 0.3)

# Ports
for net, box in pins.items():
    metal = "Metal1" if net in ("VDD", "VSS") else "Metal2"
    canvas.label(net, metal, box)

canvas.write(out)
