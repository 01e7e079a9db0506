"""Figures of the core's qfg deck from the tables it wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import qfg_post  # noqa: E402

GATES = 4


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        op = measure.read_table(folder / "op_gates.txt", GATES + 1)
        corners = []
        for probe in range(GATES):
            table = measure.read_table(folder / f"ac_{probe}.txt", 2)
            corners.append(measure.phase_corner(table[:, 0], table[:, 1]))
        ratios = qfg_post.held_coupling(folder)
    except (KeyError, measure.MeasureError) as error:
        print(f"core qfg post failed: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"gate_op_mv = {1e3 * measure.worst_abs(op):.6g}")
    print(f"corner_khz = {max(corners) / 1e3:.6g}")
    print(f"corner_min_khz = {min(corners) / 1e3:.6g}")
    qfg_post.print_coupling(ratios)


if __name__ == "__main__":
    main()
