#!/usr/bin/env python3
"""Tests for layout/kitrules.py (pytest, or run as a plain script)."""

import math
import os
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "kitrules.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import kitrules  # noqa: E402

ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}


class Drawing:
    def __init__(self, layout=None, name="top"):
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def nplus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(NSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)

    def pplus(self, x1, y1, x2, y2, contact=True):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        if contact:
            xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
            self.box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
            self.box(METAL1, xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)

    def write(self, folder, name="case.gds"):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


def measure(drawing):
    with tempfile.TemporaryDirectory() as folder:
        return kitrules.measure(drawing.write(folder))[drawing.cell.name]


def run_script(*paths):
    result = subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines(), result.stderr


def close(value, expected, tolerance=0.003):
    return abs(value - expected) <= tolerance


# LU.b

def lub_case(nplus_areas, ties=((0, 0, 1, 10),)):
    drawing = Drawing()
    for tie in ties:
        drawing.pplus(*tie)
    for area in nplus_areas:
        drawing.nplus(*area)
    figures = measure(drawing)
    return figures["lub_max_um"], figures["lub_violations"]


def test_lub_limit_along_axis():
    distance, violations = lub_case([(19, 2, 21, 8)])
    assert close(distance, 20.0) and violations == 0, (distance, violations)
    distance, violations = lub_case([(19, 2, 21.01, 8)])
    assert close(distance, 20.01) and violations == 1, (distance, violations)


def test_lub_diagonal_corner():
    tie = [(0, 0, 1, 1)]
    distance, violations = lub_case([(10, 10, 15.13, 15.13)], tie)
    assert close(distance, 14.13 * math.sqrt(2)) and violations == 0, (distance, violations)
    distance, violations = lub_case([(10, 10, 15.15, 15.15)], tie)
    assert close(distance, 14.15 * math.sqrt(2)) and violations == 1, (distance, violations)


def test_lub_whole_area_not_centre():
    # Centre 19 um from the tie, far end 34 um
    distance, violations = lub_case([(5, 4, 35, 6)])
    assert close(distance, 34.0) and violations == 1, (distance, violations)


def test_lub_worst_of_two_in_both_orders():
    near = (-13, 2, -2, 8)
    for far_right, expected, count in [(21.01, 20.01, 1), (20.99, 19.99, 0)]:
        far = (10, 2, far_right, 8)
        for order in ([far, near], [near, far]):
            distance, violations = lub_case(order)
            assert close(distance, expected) and violations == count, (order, distance, violations)

    # Mirrored, so the far area lies left of the tie
    far = (-20.01, 2, -10, 8)
    near = (2, 2, 13, 8)
    for order in ([far, near], [near, far]):
        distance, violations = lub_case(order)
        assert close(distance, 20.01) and violations == 1, (order, distance, violations)

    # Both past the limit
    distance, violations = lub_case([(-31, 2, -25, 8), (25, 2, 28, 8)])
    assert close(distance, 31.0) and violations == 2, (distance, violations)


def test_lub_tie_needs_contact_and_p_well():
    # Uncontacted P+ at 4 um, the contacted tie at 29 um
    drawing = Drawing()
    drawing.pplus(0, 0, 1, 10, contact=False)
    drawing.pplus(-20, 0, -19, 10)
    drawing.nplus(5, 2, 10, 8)
    figures = measure(drawing)
    assert close(figures["lub_max_um"], 29.0) and figures["lub_violations"] == 1, figures

    # Contacted P+ inside an n-well is a PMOS diffusion, not a tie
    drawing = Drawing()
    drawing.box(NWELL, -1, -1, 2, 11)
    drawing.pplus(0, 0, 1, 10)
    drawing.pplus(-20, 0, -19, 10)
    drawing.nplus(5, 2, 10, 8)
    figures = measure(drawing)
    assert close(figures["lub_max_um"], 29.0) and figures["lub_violations"] == 1, figures


def test_lub_nplus_in_nwell_ignored_thick_oxide_counted():
    drawing = Drawing()
    drawing.pplus(0, 0, 1, 10)
    drawing.nplus(5, 2, 10, 8)
    drawing.box(NWELL, 39, 0, 46, 10)
    drawing.nplus(40, 2, 45, 8)
    figures = measure(drawing)
    assert close(figures["lub_max_um"], 9.0) and figures["lub_violations"] == 0, figures

    drawing = Drawing()
    drawing.pplus(0, 0, 1, 10)
    drawing.box(THICK_OXIDE, 24, 0, 31, 10)
    drawing.nplus(25, 2, 30, 8)
    figures = measure(drawing)
    assert close(figures["lub_max_um"], 29.0) and figures["lub_violations"] == 1, figures


def test_lub_no_tie():
    drawing = Drawing()
    drawing.nplus(0, 0, 2, 2)
    drawing.nplus(5, 0, 7, 2)
    drawing.box(METAL1, 0, 5, 2, 6)
    figures = measure(drawing)
    assert math.isinf(figures["lub_max_um"]) and figures["lub_violations"] == 2, figures


def kit_library():
    klayout_tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    sys.path[:0] = [os.path.join(klayout_tech, "python"),
                    os.path.join(klayout_tech, "python", "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401
    return db.Library.library_by_name("SG13_dev")


def test_lub_kit_pcells():
    library = kit_library()

    def variant(drawing, name, params):
        declaration = library.layout().pcell_declaration(name)
        index = drawing.layout.add_pcell_variant(library, declaration.id(), params)
        return index, drawing.layout.cell(index).dbbox_per_layer(drawing.layout.layer(*ACTIV))

    def place(drawing, index, x):
        drawing.cell.insert(db.DCellInstArray(index, db.DTrans(db.DVector(x, 0))))

    # nmos Activ ends at the gap from the ptap1, with a pmos and ntap1 in an n-well just beyond
    for gap, count in [(19.5, 0), (20.5, 1)]:
        drawing = Drawing()
        tie_index, tie = variant(drawing, "ptap1", {"w": "1u", "l": "1u"})
        nmos_index, nmos = variant(drawing, "nmos", {"w": "1u", "l": "0.5u", "ng": "1"})
        pmos_index, pmos = variant(drawing, "pmos", {"w": "1u", "l": "0.5u", "ng": "1"})
        ntap_index, ntap = variant(drawing, "ntap1", {"w": "1u", "l": "1u"})
        assert nmos.top <= tie.top and nmos.bottom >= tie.bottom, (tie, nmos)

        place(drawing, tie_index, -tie.right)
        place(drawing, nmos_index, gap - nmos.right)
        place(drawing, pmos_index, gap + 3 - pmos.left)
        place(drawing, ntap_index, gap + 3 + pmos.width() + 1 - ntap.left)
        drawing.box(NWELL, gap + 2, -2, gap + 3 + pmos.width() + ntap.width() + 2, 4)

        figures = measure(drawing)
        assert close(figures["lub_max_um"], gap) and figures["lub_violations"] == count, (gap, figures)


# Wide-metal spacing

# Layer, line wider than, run above, least space (um), typed in from the kit's rule tables
RULES = {
    "m1_e": ("Metal1", 0.3, 1.0, 0.22),
    "m1_f": ("Metal1", 10.0, 10.0, 0.6),
    "tm2_br": ("TopMetal2", 5.0, 50.0, 5.0),
}
for level in range(2, 6):
    RULES[f"m{level}_e"] = (f"Metal{level}", 0.39, 1.0, 0.24)
    RULES[f"m{level}_f"] = (f"Metal{level}", 10.0, 10.0, 0.6)


def spacing_case(rule, width, run, space, wide_left=True):
    """Counts for a wide line and a narrow neighbour facing it over a given run."""
    layer, _, _, _ = RULES[rule]
    narrow = 2.0 if layer == "TopMetal2" else 0.2
    drawing = Drawing()
    drawing.pplus(-10, -10, -9, -9)
    x0 = 50.0
    if wide_left:
        drawing.box(LAYERS[layer], x0, 0, x0 + width, run + 2)
        drawing.box(LAYERS[layer], x0 + width + space, 1, x0 + width + space + narrow, 1 + run)
    else:
        drawing.box(LAYERS[layer], x0, 1, x0 + narrow, 1 + run)
        drawing.box(LAYERS[layer], x0 + narrow + space, 0, x0 + narrow + space + width, run + 2)
    figures = measure(drawing)
    return {name: value for name, value in figures.items() if name.endswith("_violations") and name != "lub_violations"}


def expect(rule, count):
    counts = {f"{name}_violations": 0 for name in RULES}
    counts[f"{rule}_violations"] = count
    return counts


def test_spacing_each_rule():
    failures = []
    for rule, (layer, width, run, space) in RULES.items():
        cases = [
            ("violating, wide left", width + 0.01, run + 0.5, space - 0.01, True, 1),
            ("violating, wide right", width + 0.01, run + 0.5, space - 0.01, False, 1),
            ("space at limit", width + 0.01, run + 0.5, space, True, 0),
            ("width at limit", width, run + 0.5, space - 0.01, True, 0),
            ("run at limit", width + 0.01, run, space - 0.01, True, 0),
            ("run just past", width + 0.01, run + 0.01, space - 0.01, False, 1),
        ]
        for label, case_width, case_run, case_space, wide_left, count in cases:
            counts = spacing_case(rule, case_width, case_run, case_space, wide_left)
            if counts != expect(rule, count):
                failures.append((rule, label, {k: v for k, v in counts.items() if v}))
    assert not failures, failures


# Command line

def test_command_clean_and_violating():
    with tempfile.TemporaryDirectory() as folder:
        clean = Drawing(name="cleancell")
        clean.pplus(0, 0, 1, 10)
        clean.nplus(5, 2, 10, 8)
        clean_path = clean.write(folder, "clean.gds")

        bad = Drawing(name="badcell")
        bad.pplus(0, 0, 1, 10)
        bad.nplus(5, 2, 25, 8)
        bad_path = bad.write(folder, "bad.gds")

        code, lines, _ = run_script(clean_path)
        assert code == 0 and lines[-1] == "PASS", lines
        assert "cleancell.lub_max_um = 9.000" in lines, lines
        assert len(lines) == 2 + len(RULES) + 1, lines

        for order in ([clean_path, bad_path], [bad_path, clean_path]):
            code, lines, _ = run_script(*order)
            assert code == 1 and lines[-1] == "FAIL", lines
            assert "badcell.lub_max_um = 24.000" in lines and "badcell.lub_violations = 1" in lines, lines
            assert "cleancell.lub_violations = 0" in lines, lines


def test_command_two_top_cells():
    with tempfile.TemporaryDirectory() as folder:
        first = Drawing(name="first")
        first.pplus(0, 0, 1, 10)
        first.nplus(5, 2, 10, 8)
        second = Drawing(first.layout, name="second")
        second.pplus(0, 0, 1, 10)
        second.box(METAL1, 2, 0, 2.31, 3)
        second.box(METAL1, 2.52, 0.5, 2.72, 2)
        path = first.write(folder)

        code, lines, _ = run_script(path)
        assert code == 1 and lines[-1] == "FAIL", lines
        assert "first.m1_e_violations = 0" in lines and "second.m1_e_violations = 1" in lines, lines
        assert "second.lub_max_um = 0.000" in lines, lines


def test_command_bad_inputs():
    with tempfile.TemporaryDirectory() as folder:
        good = Drawing()
        good.pplus(0, 0, 1, 10)
        good_path = good.write(folder, "good.gds")
        with open(good_path, "rb") as stream:
            data = stream.read()

        truncated = os.path.join(folder, "truncated.gds")
        with open(truncated, "wb") as stream:
            stream.write(data[: len(data) // 2])
        garbled = os.path.join(folder, "garbled.gds")
        with open(garbled, "w") as stream:
            stream.write("HEADER 600\nthis is no layout\n")

        metal_only = Drawing()
        metal_only.box(METAL1, 0, 0, 1, 1)
        metal_only_path = metal_only.write(folder, "metal_only.gds")

        empty_path = os.path.join(folder, "empty.gds")
        layout = db.Layout()
        layout.write(empty_path)

        missing = os.path.join(folder, "missing.gds")
        for path in (missing, truncated, garbled, metal_only_path, empty_path):
            code, lines, error = run_script(path)
            assert code == 1 and lines and lines[-1] == "FAIL" and error.strip(), (path, lines, error)

            # A bad file must fail the run in either place
            for order in ([good_path, path], [path, good_path]):
                code, lines, _ = run_script(*order)
                assert code == 1 and lines[-1] == "FAIL", (order, lines)

        code, lines, _ = run_script()
        assert code != 0


if __name__ == "__main__":
    failed = 0
    tests = [(name, test) for name, test in sorted(globals().items()) if name.startswith("test_") and callable(test)]
    for name, test in tests:
        try:
            test()
            print(f"ok    {name}")
        except Exception as error:
            failed += 1
            print(f"FAIL  {name}: {error!r}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
