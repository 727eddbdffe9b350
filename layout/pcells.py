# Shared drawing helpers for the hand-placed SG13G2 blocks (KLayout Python)

import os
import sys

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
}

# Rule values (um) that the helpers build on
CONT = 0.16
CONT_POLY_ENCLOSURE = 0.07
CONT_POLY_TO_ACTIV = 0.24
VIA = 0.19
VIA_PAD = 0.29
WIRE_M1 = 0.29
WIRE_M2 = 0.24


def fail(message):
    # KLayout exits with 0 on SystemExit("text"), so give it a number.
    sys.stderr.write(message + "\n")
    sys.exit(1)


class Canvas:
    def __init__(self, top_name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(top_name)
        self.library = pya.Library.library_by_name("SG13_dev", "sg13g2")
        if self.library is None:
            self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            fail("PCell library SG13_dev not found: set KLAYOUT_PATH to the kit's libs.tech/klayout")

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def rect(self, name, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(name)).insert(box)
        return box

    def hwire(self, name, x1, x2, y, width):
        return self.rect(name, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, name, x, y1, y2, width):
        return self.rect(name, x - width / 2, y1, x + width / 2, y2)

    def pcell(self, name, params, x, y):
        # One instance a call: the kit's PCells misdraw overlapping segments.
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            fail(f"PCell {name} {params} could not be made")
        trans = pya.DCplxTrans(1.0, 0, False, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes_of(self, cell, trans, name):
        boxes = []
        for shape in cell.shapes(self.layer(name)).each():
            if not shape.is_text():
                boxes.append(shape.dbbox().transformed(trans))
        return boxes

    def via1(self, x, y):
        half = VIA / 2
        pad = VIA_PAD / 2
        self.rect("Via1", x - half, y - half, x + half, y + half)
        self.rect("Metal1", x - pad, y - pad, x + pad, y + pad)
        self.rect("Metal2", x - pad, y - pad, x + pad, y + pad)

    def via2(self, x, y):
        half = VIA / 2
        pad = VIA_PAD / 2
        self.rect("Via2", x - half, y - half, x + half, y + half)
        self.rect("Metal2", x - pad, y - pad, x + pad, y + pad)
        self.rect("Metal3", x - pad, y - pad, x + pad, y + pad)

    def track(self, y, xs, x_from=None, x_to=None):
        """A horizontal Metal2 track with a Via1 down at every x in xs."""
        for x in xs:
            self.via1(x, y)
        x1 = min(xs) - 0.2 if x_from is None else x_from
        x2 = max(xs) + 0.2 if x_to is None else x_to
        return self.hwire("Metal2", x1, x2, y, WIRE_M2)

    def label(self, net, metal, box):
        self.top.shapes(self.layer(metal + ".pin")).insert(box)
        text = pya.DText(net, pya.DTrans(box.center().x, box.center().y))
        text.size = 0.2
        self.top.shapes(self.layer(metal + ".text")).insert(text)

    def write(self, path):
        folder = os.path.dirname(os.path.abspath(path))
        os.makedirs(folder, exist_ok=True)
        self.layout.write(path)


class Mos:
    """One-finger nmos or pmos, gate contacted "below" or "above" with a Metal1 stub to stub_end."""

    def __init__(self, canvas, kind, x, y, w, l, side, stub_end):
        params = {"w": w, "l": l, "ng": "1"}
        cell, trans = canvas.pcell(kind, params, x, y)
        activ = max(canvas.shapes_of(cell, trans, "Activ"), key=lambda b: b.area())
        poly = canvas.shapes_of(cell, trans, "GatPoly")[0]
        strips = sorted(canvas.shapes_of(cell, trans, "Metal1"), key=lambda b: b.left)
        self.activ = activ
        self.left = strips[0]
        self.right = strips[-1]
        self.gate_x = poly.center().x

        # Gate contact
        sign = -1 if side == "below" else 1
        edge = activ.bottom if side == "below" else activ.top
        cont_near = edge + sign * CONT_POLY_TO_ACTIV
        cont_far = cont_near + sign * CONT
        pad_near = cont_near - sign * CONT_POLY_ENCLOSURE
        pad_far = cont_far + sign * CONT_POLY_ENCLOSURE
        pad_half = CONT / 2 + CONT_POLY_ENCLOSURE
        poly_end = poly.bottom if side == "below" else poly.top
        canvas.rect("GatPoly", poly.left, poly_end, poly.right, pad_near)
        canvas.rect("GatPoly", self.gate_x - pad_half, pad_near, self.gate_x + pad_half, pad_far)
        canvas.rect("Cont", self.gate_x - CONT / 2, cont_near, self.gate_x + CONT / 2, cont_far)
        self.stub = canvas.vwire("Metal1", self.gate_x, cont_near - sign * 0.05, stub_end, WIRE_M1)

    def strip_x(self, which):
        strip = self.left if which == "left" else self.right
        return strip.center().x


def tap_strip(canvas, kind, x1, x2, y, height):
    """A ptap1 or ntap1 row from x1 to x2 with its bottom edge at y."""
    width = round(x2 - x1, 3)
    params = {"w": f"{width}u", "l": f"{height}u"}
    canvas.pcell(kind, params, x1, y)
    return pya.DBox(x1, y, x2, y + height)
