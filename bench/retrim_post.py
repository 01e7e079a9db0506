"""Figures of the retrim deck: gate error against VG at the end of the run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        once = measure.read_table(folder / "once.txt", 13)
        again = measure.read_table(folder / "again.txt", 13)
        if once[-1, 0] < 129e-6 or again[-1, 0] < 129e-6:
            raise measure.MeasureError("transient ends early")
    except (KeyError, measure.MeasureError) as error:
        print(f"retrim post failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"retrim_no_init_mv = {1e3 * measure.worst_abs(once[-1:, :]):.6g}")
    print(f"retrim_gate_mv = {1e3 * measure.worst_abs(again[-1:, :]):.6g}")


if __name__ == "__main__":
    main()
