"""Add the n-well junction to the substrate (the kit's ddnwpsub) to an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

NWELL = (31, 0)
JUNCTION = "ddnwpsub"
SUBSTRATE = "vss"
TAG = "n-well junction"


class WellError(Exception):
    pass


def drawn_wells(gds):
    """Merged NWell shapes of the GDS as (polygon, area um2, perimeter um), in um."""
    if not Path(gds).is_file():
        raise WellError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise WellError(f"{gds}: unreadable ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WellError(f"{gds}: expected one top cell, found {len(tops)}")
    index = layout.find_layer(*NWELL)
    if index is None:
        return []
    merged = db.Region(tops[0].begin_shapes_rec(index)).merged()
    wells = []
    for polygon in merged.each():
        shape = polygon.to_dtype(layout.dbu)
        wells.append((shape, round(shape.area(), 4), round(shape.perimeter(), 4)))
    wells.sort(key=lambda well: (well[0].bbox().bottom, well[0].bbox().left))
    return wells


def read_points(path):
    """Points inside the wells as drawn by the layout script: x y net, one a line."""
    if not Path(path).is_file():
        raise WellError(f"{path}: no such file")
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            x, y, net = float(words[0]), float(words[1]), words[2]
        except (ValueError, IndexError) as error:
            raise WellError(f"{path}:{number}: not 'x y net': {line!r}") from error
        points.append((x, y, net))
    return points


def net_of(well, points, path):
    """The one net that the points inside a well name."""
    shape = well[0]
    nets = {net for x, y, net in points if shape.inside(db.DPoint(x, y))}
    box = shape.bbox()
    if not nets:
        raise WellError(f"{path}: no net for the n-well at {box}")
    if len(nets) > 1:
        raise WellError(f"{path}: the n-well at {box} joins {', '.join(sorted(nets))}")
    return nets.pop()


def netlist_nets(text):
    """Nets that devices of the netlist reach, to catch a well named after no net."""
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XxMmCcRrDd" and not line.startswith("*"):
            nets.update(word for word in words[1:] if "=" not in word)
    return nets


def add(gds, points_path, netlist_in, netlist_out):
    wells = drawn_wells(gds)
    points = read_points(points_path)
    if not Path(netlist_in).is_file():
        raise WellError(f"{netlist_in}: no such file")
    text = Path(netlist_in).read_text()
    if JUNCTION in text:
        raise WellError(f"{netlist_in}: already holds {JUNCTION}")
    ends = [match.start() for match in re.finditer(r"^\.ends\b", text, re.MULTILINE | re.IGNORECASE)]
    if len(ends) != 1:
        raise WellError(f"{netlist_in}: expected one .ends, found {len(ends)}")
    known = netlist_nets(text)

    lines = [f"* {TAG}s to the substrate from the drawn NWell shapes, added by layout/wells.py"]
    for number, well in enumerate(wells):
        net = net_of(well, points, points_path)
        if net not in known:
            raise WellError(f"{netlist_in}: the n-well at {well[0].bbox()} is on {net}, "
                            "which no device reaches")
        box = well[0].bbox()
        name = f"Xnwell{number}"
        lines.append(f"* {name}: {TAG} of {net} at ({box.left:.2f}, {box.bottom:.2f}), "
                     f"{well[1]:.4f} um2, {well[2]:.4f} um")
        lines.append(f"{name} {net} {SUBSTRATE} {JUNCTION} ab={well[1]:.4f}p pb={well[2]:.4f}u")
    block = "\n".join(lines) + "\n"
    Path(netlist_out).write_text(text[: ends[0]] + block + text[ends[0]:])
    return len(wells)


def junctions(text):
    """(name, net, area um2, perimeter um) of every ddnwpsub instance in a netlist."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*") or JUNCTION not in (word.lower() for word in words):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            area = float(values["ab"].removesuffix("p"))
            perimeter = float(values["pb"].removesuffix("u"))
        except (KeyError, ValueError) as error:
            raise WellError(f"line {number}: no ab in p and pb in u: {line!r}") from error
        found.append((words[0], words[1], area, perimeter))
    return found


def check(gds, netlist):
    """Each drawn well has exactly one junction of its area and perimeter, and no junction is spare."""
    if not Path(netlist).is_file():
        raise WellError(f"{netlist}: no such file")
    left = junctions(Path(netlist).read_text())
    failures = []
    for shape, area, perimeter in drawn_wells(gds):
        match = next((j for j in left if abs(j[2] - area) < 1e-3 and abs(j[3] - perimeter) < 1e-3), None)
        if match is None:
            failures.append(f"n-well at {shape.bbox()} ({area:.4f} um2, {perimeter:.4f} um) "
                            "has no junction in the netlist")
        else:
            left.remove(match)
    for name, net, area, perimeter in left:
        failures.append(f"{name} on {net} ({area:.4f} um2) matches no drawn n-well")
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("netlist", help="netlist extracted from the GDS")
    parser.add_argument("--points", help="x y net of a point inside each well, from the layout script")
    parser.add_argument("--out", help="netlist with the junctions added")
    args = parser.parse_args()
    try:
        if args.out:
            if not args.points:
                raise WellError("--out needs --points")
            count = add(args.gds, args.points, args.netlist, args.out)
            print(f"wells: {count} {TAG}s added to {args.out}")
            target = args.out
        else:
            target = args.netlist
        failures = check(args.gds, target)
    except WellError as error:
        print(f"wells: {error}", file=sys.stderr)
        sys.exit(2)
    for line in failures:
        print(line)
    print(f"wells: {len(failures)} n-wells without their junction in {target}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
