"""Latch-up tie distance (LU.b) and wide-line spacing, measured on a GDS."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as tree
from pathlib import Path

import klayout.db as db

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

TIE_DISTANCE = 20.0  # um, LU.b

# layer, wider than (um), parallel run above (um), least space (um)
SPACING = [("Metal1", 0.3, 1.0, 0.22)]
SPACING += [(f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
SPACING += [(f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)]
SPACING += [("TopMetal2", 5.0, 50.0, 5.0)]


class RuleError(Exception):
    pass


def layer_map(path=LAYER_PROPERTIES):
    """Drawing layers by name, from the kit's KLayout layer properties."""
    try:
        root = tree.parse(path).getroot()
    except (OSError, tree.ParseError) as error:
        raise RuleError(f"{path}: {error}") from error
    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name") or ""
        source = entry.findtext("source") or ""
        if name.endswith(".drawing") and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            layers[name[: -len(".drawing")]] = (int(number), int(datatype))
    for needed in ["Activ", "pSD", "NWell", "Cont", "TopMetal2"] + [f"Metal{n}" for n in range(1, 6)]:
        if needed not in layers:
            raise RuleError(f"{path}: no drawing layer {needed}")
    return layers


def load(path):
    if not Path(path).is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layers, name):
    number, datatype = layers[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius, dbu, points=256):
    """A polygon inside the circle of `radius`, so a distance is never under-read as a pass."""
    step = 2 * math.pi / points
    return db.Polygon([db.Point(round(radius / dbu * math.cos(k * step)),
                                round(radius / dbu * math.sin(k * step))) for k in range(points)])


def tie_violations(layout, top, layers):
    """Parts of N+ active outside NWell farther than TIE_DISTANCE from every substrate tie."""
    active = region(layout, top, layers, "Activ")
    well = region(layout, top, layers, "NWell")
    plus = region(layout, top, layers, "pSD")
    contacts = region(layout, top, layers, "Cont")
    nplus = (active - plus) - well
    ties = ((active & plus) - well).interacting(contacts)
    reach = ties.minkowski_sum(circle(TIE_DISTANCE, layout.dbu)).merged()
    return nplus - reach


def spacing_violations(layout, top, layers, name, wider, run, space):
    """Edge pairs closer than `space` beside a part wider than `wider`, over a run above `run`."""
    dbu = layout.dbu
    metal = region(layout, top, layers, name)
    half = round(wider / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    near = round(space / dbu)
    pairs = metal.space_check(near, False, db.Metrics.Projection, None,
                              round(run / dbu) + 1, None)
    zone = wide.sized(1)
    found = []
    for pair in pairs.each():
        along = 0.0
        for edge in (pair.first, pair.second):
            inside = db.Edges([edge]).inside_part(zone)
            along = max(along, inside.length() * dbu)
        if along > run:
            found.append(pair)
    return found


def check(path):
    layers = layer_map()
    layout, top = load(path)
    failures = []
    far = tie_violations(layout, top, layers)
    for polygon in far.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        failures.append(f"LU.b: N+ active farther than {TIE_DISTANCE:g} um from a substrate tie at {box}")
    for name, wider, run, space in SPACING:
        for pair in spacing_violations(layout, top, layers, name, wider, run, space):
            box = pair.bbox().to_dtype(layout.dbu)
            gap = pair.distance() * layout.dbu
            failures.append(f"wide {name}: space {gap:.3f} um beside a line wider than {wider:g} um "
                            f"(at least {space:g} um) at {box}")
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args()
    try:
        failures = check(args.gds)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)
    for line in failures:
        print(line)
    print(f"rules: {len(failures)} violations of LU.b and the wide-line spacing rules in {args.gds}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
