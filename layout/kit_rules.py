import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS (SG13G2 GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LATCHUP_REACH = 20.0

# WIDE-LINE RULES
# name, metal, layer, spacing, line wider than, parallel run above (all um)
SPACING_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", (8, 0), 0.6, 10.0, 10.0),
]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    SPACING_RULES += [
        (f"M{number}.e", f"Metal{number}", layer, 0.24, 0.39, 1.0),
        (f"M{number}.f", f"Metal{number}", layer, 0.6, 10.0, 10.0),
    ]
# The kit runs TM2.bR only as a recommended rule and leaves out inductor areas (IND, 27/0).
# Here it is always checked, over inductors too, as the specification words it.
SPACING_RULES.append(("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0))


class LayoutError(Exception):
    pass


def load(path):
    if not path.is_file():
        raise LayoutError("no such file")
    if path.stat().st_size == 0:
        raise LayoutError("empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"unreadable: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"top cell {top.name} holds no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius, points=360):
    # The vertices sit on the circle, so the reach falls short of the radius by at most
    # radius * (1 - cos(pi / points)), about 1.5 nm at 20 um, which errs on the side of a violation.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                 round(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


def latchup(layout, top):
    # Derivations follow the kit's deck: N+ is Activ without pSD or nSD block, PWell is the
    # cell extent less PWell block, NWell and the DigiSub edge, and a substrate tie is pSD
    # Activ in PWell.
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nactiv = activ - (psd + region(layout, top, NSD_BLOCK))
    digisub = region(layout, top, DIGISUB)
    pwell = (db.Region(top.bbox()) - region(layout, top, PWELL_BLOCK)
             - region(layout, top, NWELL) - (digisub - digisub.sized(-1)))
    n_plus = nactiv & pwell
    ties = (activ & psd) & pwell

    # The kit flags only N+ shapes that touch no part of the grown ties. The specification
    # asks that every part of an N+ area lies within reach, so what is left of N+ outside the
    # grown ties is flagged, and the growth is round (Euclidean), not the kit's octagon.
    reach = ties.minkowski_sum(circle(LATCHUP_REACH / dbu)) if not ties.is_empty() else db.Region()
    violations = []
    for piece in (n_plus - reach).each():
        centre = piece.bbox().center()
        violations.append(f"Activ {ACTIV[0]}/{ACTIV[1]} LU.b N+ beyond {LATCHUP_REACH:g} um of a "
                          f"substrate tie at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um")
    return violations


def spacing(layout, top):
    dbu = layout.dbu
    violations = []
    for rule, metal, layer, space, width, run in SPACING_RULES:
        drawn = region(layout, top, layer)

        # Opening by half the width keeps only the parts strictly wider than the width.
        half = round(width / dbu / 2)
        wide = drawn.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Shielding stays off, because a line's own wide part lies on its edges and shields
        # the neighbour from it. The kit's deck keeps shielding on and misses these violations.
        pairs = drawn.separation_check(
            wide, round(space / dbu), metrics=db.Metrics.Projection,
            min_projection=round(run / dbu) + 1, shielded=False)

        # Each gap between two wide lines is found from both sides, so the markers are merged.
        for marker in pairs.polygons().merged().each():
            centre = marker.bbox().center()
            violations.append(f"{metal} {layer[0]}/{layer[1]} {rule} space below {space:g} um at "
                              f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um")
    return violations


def main(arguments):
    if not arguments:
        print("usage: kit_rules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    failed = False
    for name in arguments:
        try:
            layout, top = load(Path(name))
        except LayoutError as error:
            print(f"{name}: {error}")
            failed = True
            continue
        latchup_lines = latchup(layout, top)
        spacing_lines = spacing(layout, top)
        for line in latchup_lines + spacing_lines:
            print(f"{name}: {line}")
        print(f"{name}: LU.b {len(latchup_lines)} violations, spacing {len(spacing_lines)} violations")
        failed = failed or bool(latchup_lines or spacing_lines)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
