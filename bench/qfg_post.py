"""Figures of the qfg deck from the tables it wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

GATES = 12
RELEASE = 11.5e-6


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
