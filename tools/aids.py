"""Figures that a simulator aid sets: the same benches run with two settings of a node shunt or gmin.

Reads the figures that each bench printed in two `signoff sim --out` folders and lists every
figure that moves by more than 1% between them. Both folders must hold the same benches and
corners, each with its figures.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

TOLERANCE = 0.01
LOGS = ("command.log", "run.log")


class AidError(Exception):
    pass


def figures(folder):
    """{(bench, corner): {figure: value}} from the logs of one signoff sim folder."""
    runs = {}
    for log in sorted(Path(folder).glob("spec/*/*/*.log")):
        if log.name not in LOGS:
            continue
        bench, corner = log.parent.parent.name, log.parent.name
        found = {}
        for line in log.read_text(errors="replace").splitlines():
            match = spice.FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
        if not found:
            raise AidError(f"{log}: no figures")
        runs.setdefault((bench, corner), {}).update(found)
    if not runs:
        raise AidError(f"{folder}: no bench logs")
    return runs


def moved(base, other, tolerance=TOLERANCE):
    """(bench, corner, figure, base value, other value) for every figure that moves."""
    if set(base) != set(other):
        raise AidError(f"the runs differ in benches or corners: {sorted(set(base) ^ set(other))}")
    rows = []
    for key in sorted(base):
        if set(base[key]) != set(other[key]):
            raise AidError(f"{key}: the runs differ in figures: {sorted(set(base[key]) ^ set(other[key]))}")
        for name, value in sorted(base[key].items()):
            changed = other[key][name]
            if abs(changed - value) > tolerance * max(abs(value), abs(changed)):
                rows.append((*key, name, value, changed))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("base")
    parser.add_argument("other")
    parser.add_argument("--label", default="the other setting")
    args = parser.parse_args()
    try:
        rows = moved(figures(args.base), figures(args.other))
    except (AidError, OSError) as error:
        print(f"aids: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"Figures set by the simulator aid ({args.label}), more than 1% apart:")
    print("| Bench | Corner | Figure | Base | Other |")
    print("|---|---|---|---|---|")
    for bench, corner, name, value, changed in rows:
        print(f"| {bench} | {corner} | {name} | {value:.4g} | {changed:.4g} |")
    print(f"{len(rows)} figures moved")


if __name__ == "__main__":
    main()
