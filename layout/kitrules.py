#!/usr/bin/env python3
"""Our own measure of LU.b and the wide-metal spacing rules on SG13G2 GDS."""

import argparse
import math
import sys

import klayout.db as db

# Layers (GDS layer, datatype) as in the kit's sg13g2.map
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = {"Activ": ACTIV, "Metal1": METALS["Metal1"]}

LUB_LIMIT_UM = 20.0

# Name, layer, line wider than, parallel run above, least space (um), as in
# the kit's KLayout DRC rule tables 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and
# 5.25 (TM2.bR). LU.b is in table 7.2.
WIDE_RULES = [("m1_e", "Metal1", 0.3, 1.0, 0.22), ("m1_f", "Metal1", 10.0, 10.0, 0.6)]
for level in range(2, 6):
    WIDE_RULES.append((f"m{level}_e", f"Metal{level}", 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"m{level}_f", f"Metal{level}", 10.0, 10.0, 0.6))
WIDE_RULES.append(("tm2_br", "TopMetal2", 5.0, 50.0, 5.0))

# The disk is an inscribed polygon, so its error of r * (1 - cos(pi / n))
# is 1.5 nm at 20 um and always errs towards a violation.
DISK_POINTS = 256


class InputError(Exception):
    pass


def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"cannot read {path}: {error}")
    if not layout.top_cells():
        raise InputError(f"{path} holds no cell")
    return layout


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disk(radius):
    points = []
    for k in range(DISK_POINTS):
        angle = 2 * math.pi * k / DISK_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disk(radius))


def latchup(layout, cell):
    """Largest distance from N+ outside n-well to a tie (um) and the count of N+ areas past the limit."""
    get = lambda layer: shapes(layout, cell, layer)
    pwell_out = get(NWELL) + get(PWELL_BLOCK)

    # N+ and P+ active as the kit's deck derives them
    activ = get(ACTIV)
    psd = get(PSD)
    nplus = (activ - psd - get(NSD_BLOCK) - pwell_out).merged()
    pplus = (activ & psd) - pwell_out

    # A tie must carry a contact under Metal1, which the kit's deck does not ask
    contacts = get(CONT) & get(METALS["Metal1"])
    ties = pplus.merged().overlapping(contacts)

    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    # Bisect on the radius in database units until N+ is just covered
    box = (nplus + ties).bbox()
    low = -1
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_POINTS)) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    # Count every N+ area with any part out of reach. The kit's deck flags
    # only areas that lie wholly beyond the limit.
    limit = round(LUB_LIMIT_UM / layout.dbu)
    violations = nplus.overlapping(uncovered(nplus, ties, limit)).count()
    return high * layout.dbu, violations


def wide_spacing(layout, cell):
    counts = {}
    for name, layer, width, run, space in WIDE_RULES:
        metal = shapes(layout, cell, METALS[layer])
        lines = metal - shapes(layout, cell, IND) if layer == "TopMetal2" else metal

        # Open by half the width, which keeps only parts wider than it
        half = round(width / 2 / layout.dbu)
        wide = lines.sized(-half).sized(half)

        pairs = metal.separation_check(
            wide,
            round(space / layout.dbu),
            metrics=db.Region.Projection,
            min_projection=round(run / layout.dbu) + 1,
        )
        counts[name] = pairs.count()
    return counts


def measure(path):
    """Figures for each top cell of one GDS file, as {cell: {name: value}}."""
    layout = read_layout(path)
    results = {}
    for cell in layout.top_cells():
        for name, layer in REQUIRED.items():
            if shapes(layout, cell, layer).is_empty():
                raise InputError(f"{path}: cell {cell.name} has nothing on {name} {layer[0]}/{layer[1]}")
        lub_max, lub_violations = latchup(layout, cell)
        figures = {"lub_max_um": lub_max, "lub_violations": lub_violations}
        for name, count in wide_spacing(layout, cell).items():
            figures[f"{name}_violations"] = count
        results[cell.name] = figures
    return results


def main(argv):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on SG13G2 GDS")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    passed = True
    for path in args.gds:
        try:
            results = measure(path)
        except InputError as error:
            print(f"kitrules: {error}", file=sys.stderr)
            passed = False
            continue
        for cell, figures in results.items():
            for name, value in figures.items():
                if name == "lub_max_um":
                    print(f"{cell}.{name} = {value:.3f}")
                else:
                    print(f"{cell}.{name} = {value}")
                    passed = passed and value == 0

    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
