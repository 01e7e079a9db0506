"""Figures of the qfg deck from the tables it wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

GATES = 12
RELEASE = 11.5e-6

# Inputs of the core's pairs in the order of the held tables, and each half with the
# input that drives it, in the order of the tables' gate columns
INPUTS = ["vcmf", "v1", "voutf"]
HELD_HALVES = [("ota1_x1", "vcmf"), ("ota1_x2", "voutf"), ("ota2_x1", "v1"), ("ota2_x2", "voutf")]
HELD = 1e-3  # most that an input held at AC ground may move, against the driven one


def ratio(gate, bulk):
    """Coupling ratio k' of a pair half from the AC magnitudes of its gate and its input."""
    if not bulk > 0:
        raise measure.MeasureError("input not driven")
    value = gate / bulk
    if not 0 < value < 1:
        raise measure.MeasureError(f"coupling ratio {value:.4g} outside 0 to 1")
    return value


def held_coupling(folder):
    """k' of every core pair half, each input driven alone with the other two held.

    Table coupling_N.txt is the run that drives INPUTS[N], with the frequency, the four
    gates and the three inputs in a row. A held input that moved fails, because the
    closed filter then adds the tail's movement to the gate.
    """
    gates = len(HELD_HALVES)
    inputs = {}
    for index, driven in enumerate(INPUTS):
        row = measure.read_table(Path(folder) / f"coupling_{index}.txt", 1 + gates + len(INPUTS))[0]
        levels = dict(zip(INPUTS, row[1 + gates:]))
        if not levels[driven] > 0:
            raise measure.MeasureError(f"{driven} not driven in coupling_{index}.txt")
        for other, level in levels.items():
            if other != driven and not abs(level) < HELD * levels[driven]:
                raise measure.MeasureError(f"{other} not held while {driven} is driven "
                                           f"({level:.3g} against {levels[driven]:.3g})")
        inputs[driven] = row
    ratios = {}
    for column, (name, driven) in enumerate(HELD_HALVES):
        row = inputs[driven]
        ratios[name] = ratio(float(row[1 + column]), float(row[1 + gates + INPUTS.index(driven)]))
    return ratios


def print_coupling(ratios):
    values = list(ratios.values())
    for name, value in ratios.items():
        print(f"kprime_{name} = {value:.6g}")
    print(f"kprime_min = {min(values):.6g}")
    print(f"kprime_spread_pct = {100 * (max(values) - min(values)) / min(values):.6g}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        op = measure.read_table(folder / "op_gates.txt", GATES + 1)
        tran = measure.read_table(folder / "tran_gates.txt", GATES + 1)
        junctions = measure.read_table(folder / "tran_junctions.txt", 7)
        if tran[-1, 0] < RELEASE:
            raise measure.MeasureError("transient ends before the release")
        release = tran[np.argmin(np.abs(tran[:, 0] - RELEASE))]
        corners = []
        for probe in range(GATES):
            table = measure.read_table(folder / f"ac_{probe}.txt", 2)
            corners.append(measure.phase_corner(table[:, 0], table[:, 1]))
    except (KeyError, measure.MeasureError) as error:
        print(f"qfg post failed: {error}", file=sys.stderr)
        sys.exit(1)

    junction = float(junctions[-1, 1:].max())
    print(f"gate_op_mv = {1e3 * measure.worst_abs(op):.6g}")
    print(f"init_release_mv = {1e3 * measure.worst_abs(release[None, :]):.6g}")
    print(f"forward_mv = {1e3 * max(junction, 0.0):.6g}")
    print(f"junction_mv = {1e3 * junction:.6g}")
    print(f"corner_khz = {max(corners) / 1e3:.6g}")
    print(f"corner_min_khz = {min(corners) / 1e3:.6g}")


if __name__ == "__main__":
    main()
