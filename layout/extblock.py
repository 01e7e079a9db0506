"""Add EXTBlock over every rppd of a GDS written by Magic, which leaves it out."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 0.18  # um of EXTBlock around the resistor poly, Rppd.d
CLOSE = 0.2       # um, fills the gap between the segments of a folded resistor (EXTB.b)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        sys.exit(f"extblock: {args.gds}: no such file")

    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"extblock: {args.gds}: expected one top cell, found {len(tops)}")
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    bodies = region(POLYRES)
    if bodies.is_empty():
        sys.exit(f"extblock: {args.gds}: no rppd body (128/0)")
    # Magic draws the contact heads on GatPoly and the body on PolyRes alone.
    resistors = (region(GATPOLY).interacting(bodies) + bodies).merged()
    grow = round(ENCLOSURE / layout.dbu)
    close = round(CLOSE / layout.dbu)
    block = resistors.sized(grow).sized(close).sized(-close).merged()

    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(args.gds)
    print(f"extblock: {block.count()} EXTBlock shapes over {resistors.count()} rppd segments")


if __name__ == "__main__":
    main()
