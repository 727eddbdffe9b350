# cf_chopin layout: input selector and chopper, eight transmission gates in mirrored columns
#
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -r layout/cf_chopin.py -rd out=build/gds/cf_chopin.gds

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from pcells import Canvas, Mos, WIRE_M1, fail, tap_strip  # noqa: E402

W = "2u"
L = "0.13u"
PITCH = 1.2
X0 = 1.0
TRACK = 0.55

# Columns left to right: (left strip, right strip, NMOS gate, PMOS gate).
# The N side (columns 4 to 7) mirrors the P side with SP/SN, INP/INN,
# TP/TN and OUTP/OUTN swapped, so both phases see the same wiring.
COLUMNS = [
    ("TP", "SP", "CAL", "CALB"),
    ("INP", "SP", "CALB", "CAL"),
    ("SP", "OUTP", "P1", "P1B"),
    ("SP", "OUTN", "P2", "P2B"),
    ("OUTP", "SN", "P2", "P2B"),
    ("OUTN", "SN", "P1", "P1B"),
    ("SN", "INN", "CALB", "CAL"),
    ("SN", "TN", "CAL", "CALB"),
]

# Rows. CAL and CALB are static while chopping, so their buses go next to
# the devices and screen the signal tracks from the phase buses.
RAIL_VSS = (0.0, 0.5)
Y_NMOS = 3.3
HEIGHT = float(W.rstrip("u"))
Y_PMOS = Y_NMOS + HEIGHT + 6 * TRACK
BOTTOM = {"CALB": Y_NMOS - 0.75, "P2": Y_NMOS - 0.75 - TRACK,
          "P1": Y_NMOS - 0.75 - 2 * TRACK, "CAL": Y_NMOS - 0.75 - 3 * TRACK}
TOP = {"CAL": Y_PMOS + HEIGHT + 0.75, "P2B": Y_PMOS + HEIGHT + 0.75 + TRACK,
       "P1B": Y_PMOS + HEIGHT + 0.75 + 2 * TRACK, "CALB": Y_PMOS + HEIGHT + 0.75 + 3 * TRACK}
MIDDLE = {"S": Y_NMOS + HEIGHT + TRACK, "OUTP": Y_NMOS + HEIGHT + 2 * TRACK,
          "OUTN": Y_NMOS + HEIGHT + 3 * TRACK, "T": Y_NMOS + HEIGHT + 4 * TRACK,
          "IN": Y_NMOS + HEIGHT + 5 * TRACK}
RAIL_VDD = (TOP["CALB"] + 0.4, TOP["CALB"] + 1.5)

out = globals().get("out")
if not out:
    fail("cf_chopin.py: give the output path (-rd out=PATH)")

canvas = Canvas("cf_chopin")
columns = []
for i, (left, right, ngate, pgate) in enumerate(COLUMNS):
    x = X0 + i * PITCH
    nmos = Mos(canvas, "nmos", x, Y_NMOS, W, L, "below", BOTTOM[ngate] - 0.145)
    pmos = Mos(canvas, "pmos", x, Y_PMOS, W, L, "above", TOP[pgate] + 0.145)
    columns.append((x, nmos, pmos, left, right, ngate, pgate))
right_edge = X0 + 7 * PITCH + columns[0][1].activ.width() + X0

# Source and drain strips between the rows
strips = {}
for x, nmos, pmos, left, right, ngate, pgate in columns:
    for which, net in (("left", left), ("right", right)):
        sx = nmos.strip_x(which)
        canvas.vwire("Metal1", sx, Y_NMOS + HEIGHT - 0.1, Y_PMOS + 0.1, WIRE_M1)
        strips.setdefault(net, []).append(sx)

# Gate buses
nets_bottom = {}
nets_top = {}
for x, nmos, pmos, left, right, ngate, pgate in columns:
    nets_bottom.setdefault(ngate, []).append(nmos.gate_x)
    nets_top.setdefault(pgate, []).append(pmos.gate_x)

# CAL and CALB reach both rows through Metal3 at the cell's two sides.
x_cal = X0 - 0.55
x_calb = right_edge - X0 + 0.55
pins = {}
pins["P2"] = canvas.track(BOTTOM["P2"], nets_bottom["P2"])
pins["P1"] = canvas.track(BOTTOM["P1"], nets_bottom["P1"])
canvas.track(BOTTOM["CALB"], nets_bottom["CALB"], x_to=x_calb + 0.2)
pins["CAL"] = canvas.track(BOTTOM["CAL"], nets_bottom["CAL"], x_from=x_cal - 0.2)
pins["P2B"] = canvas.track(TOP["P2B"], nets_top["P2B"])
pins["P1B"] = canvas.track(TOP["P1B"], nets_top["P1B"])
canvas.track(TOP["CAL"], nets_top["CAL"], x_from=x_cal - 0.2)
pins["CALB"] = canvas.track(TOP["CALB"], nets_top["CALB"], x_to=x_calb + 0.2)
for x, y1, y2 in ((x_cal, BOTTOM["CAL"], TOP["CAL"]), (x_calb, BOTTOM["CALB"], TOP["CALB"])):
    canvas.via2(x, y1)
    canvas.via2(x, y2)
    canvas.vwire("Metal3", x, y1 - 0.145, y2 + 0.145, WIRE_M1)

# Signal tracks
canvas.track(MIDDLE["S"], strips["SP"])
canvas.track(MIDDLE["S"], strips["SN"])
pins["OUTP"] = canvas.track(MIDDLE["OUTP"], strips["OUTP"])
pins["OUTN"] = canvas.track(MIDDLE["OUTN"], strips["OUTN"])
for net, key in (("TP", "T"), ("INP", "IN")):
    wire = canvas.track(MIDDLE[key], strips[net], x_from=0.0)
    pins[net] = pya.DBox(0.0, wire.bottom, 0.4, wire.top)
for net, key in (("TN", "T"), ("INN", "IN")):
    wire = canvas.track(MIDDLE[key], strips[net], x_to=right_edge)
    pins[net] = pya.DBox(right_edge - 0.4, wire.bottom, right_edge, wire.top)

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
