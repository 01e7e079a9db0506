"""Small layouts with a known answer for layout/rules.py, written as GDS into a folder."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, CONT, NWELL, PSD = (1, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(Path(folder) / f"{name}.gds"))


def tie(x):
    return [(ACTIV, (x, 0, x + 1, 1)), (PSD, (x - 0.2, -0.2, x + 1.2, 1.2)),
            (CONT, (x + 0.42, 0.42, x + 0.58, 0.58))]


def nplus(x):
    return [(ACTIV, (x, 0, x + 2, 1))]


def pair(layer, width, run, space, y=50.0):
    """Two parallel lines `width` wide, `space` apart, side by side over `run`."""
    return [(layer, (0, y, run, y + width)), (layer, (0, y + width + space, run, y + 2 * width + space))]


CASES = {
    # latch-up: N+ at 15 um passes, at 25 um fails; the same N+ inside NWell needs no tie
    "tie_near": tie(0) + nplus(16),
    "tie_far": tie(0) + nplus(26),
    "tie_in_well": tie(0) + nplus(40) + [(NWELL, (39, -1, 43, 2))],
    "tie_no_contact": [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))] + nplus(5),
    # Metal1 wider than 0.3 um: 0.22 um over a run above 1 um
    "m1_wide_close": pair(METAL[1], 0.5, 2.0, 0.20),
    "m1_wide_clear": pair(METAL[1], 0.5, 2.0, 0.23),
    "m1_narrow_close": pair(METAL[1], 0.25, 2.0, 0.20),
    "m1_short_run": pair(METAL[1], 0.5, 0.8, 0.20),
    # Metal2 to Metal5 wider than 0.39 um: 0.24 um
    "m3_wide_close": pair(METAL[3], 0.5, 2.0, 0.23),
    "m3_wide_clear": pair(METAL[3], 0.5, 2.0, 0.25),
    "m5_wide_close": pair(METAL[5], 0.5, 2.0, 0.22),
    "m2_narrow_close": pair(METAL[2], 0.35, 2.0, 0.22),
    # width and run above 10 um: 0.6 um
    "m2_huge_close": pair(METAL[2], 11.0, 12.0, 0.5),
    "m2_huge_clear": pair(METAL[2], 11.0, 12.0, 0.61),
    "m4_huge_short": pair(METAL[4], 11.0, 9.0, 0.5),
    # TopMetal2 wider than 5 um over a run above 50 um: 5 um
    "tm2_close": pair(TOPMETAL2, 6.0, 60.0, 4.0),
    "tm2_clear": pair(TOPMETAL2, 6.0, 60.0, 5.1),
    "tm2_short": pair(TOPMETAL2, 6.0, 45.0, 4.0),
    # a narrow line beside a wide one, in both orders
    "m1_wide_below": [(METAL[1], (0, 0, 3, 0.5)), (METAL[1], (0, 0.7, 3, 0.9))],
    "m1_wide_above": [(METAL[1], (0, 0, 3, 0.2)), (METAL[1], (0, 0.4, 3, 0.9))],
}


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in CASES.items():
        write(folder, name, shapes)
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02not a stream file")
    clean = tie(0) + nplus(10) + pair(METAL[1], 0.5, 2.0, 0.23) + pair(METAL[3], 0.5, 2.0, 0.25, y=60)
    clean += pair(METAL[2], 11.0, 12.0, 0.61, y=70) + pair(TOPMETAL2, 6.0, 60.0, 5.1, y=100)
    write(folder, "clean", clean)


if __name__ == "__main__":
    main()
