import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

# A 2 um substrate tie at the origin, and N+ Activ placed by its gap to the tie
TIE = [(ACTIV, 0, 0, 2, 2), (PSD, -0.2, -0.2, 2.2, 2.2)]


def n_plus(gap_x, gap_y=None, length=1):
    if gap_y is None:
        return (ACTIV, 2 + gap_x, 0, 2 + gap_x + length, 2)
    return (ACTIV, 2 + gap_x, 2 + gap_y, 3 + gap_x, 3 + gap_y)


def pair(layer, width, gap, run, offset=0):
    # two lines of the same width side by side, the second shifted along the run by offset
    return [(layer, 0, 0, width, run),
            (layer, width + gap, offset, 2 * width + gap, offset + run)]


CASES = {
    "lu_near": TIE + [n_plus(15)],
    "lu_far": TIE + [n_plus(25)],
    "lu_diagonal": TIE + [n_plus(15, 15)],
    "lu_long": TIE + [n_plus(15, length=10)],
    "lu_in_nwell": TIE + [n_plus(25), (NWELL, 24, -3, 31, 5)],
    "lu_tie_in_nwell": [(ACTIV, 0, 0, 2, 2), (PSD, -0.2, -0.2, 2.2, 2.2),
                        (NWELL, -3, -3, 5, 5), n_plus(5)],
    "m1_wide_pass": pair(METAL1, 1, 0.25, 2),
    "m1_wide_fail": pair(METAL1, 1, 0.2, 2),
    "m1_at_m2_space": pair(METAL1, 1, 0.23, 2),
    "m1_narrow": pair(METAL1, 0.3, 0.2, 2),
    "m1_short_run": pair(METAL1, 1, 0.2, 2, offset=1),
    "m2_wide_pass": pair(METAL2, 1, 0.24, 2),
    "m2_wide_fail": pair(METAL2, 1, 0.23, 2),
    "m2_narrow": pair(METAL2, 0.39, 0.23, 2),
    "m5_wide_fail": pair(METAL5, 1, 0.23, 2),
    "m3_huge_pass": pair(METAL3, 11, 0.6, 12),
    "m3_huge_fail": pair(METAL3, 11, 0.5, 12),
    "m3_big_narrow": pair(METAL3, 9, 0.5, 12),
    "tm2_pass": pair(TOPMETAL2, 6, 5, 60),
    "tm2_fail": pair(TOPMETAL2, 6, 4.5, 60),
    "tm2_short_run": pair(TOPMETAL2, 6, 4.5, 40),
    "tm2_narrow": pair(TOPMETAL2, 5, 4.5, 60),
    "tm1_at_tm2_space": pair(TOPMETAL1, 6, 4.5, 60),
}


def draw(folder):
    for name, boxes in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for (layer, datatype), left, bottom, right, top_edge in boxes:
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top_edge))
        layout.write(str(folder / f"{name}.gds"))

    # a GDS with no cell at all, and one whose only cell is empty
    db.Layout().write(str(folder / "no_cell.gds"))
    layout = db.Layout()
    layout.create_cell("empty_cell")
    layout.write(str(folder / "empty_cell.gds"))


if __name__ == "__main__":
    draw(Path(sys.argv[1]))
