"""Trim search against the full table of eight codes, at the corner's process."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402


def main():
    try:
        env = spice.environment()
        folder = Path(env["SIGNOFF_DIR"])
        extracted = spice.extracted_core(Path(env["SIGNOFF_NETLIST"]).read_text())

        code, _, _, high, low = bench.trim_search(env, folder / "search", full=True)
        visited = []

        # The search walks the table already simulated, so both choices see the same f0.
        def centre(code):
            visited.append(code)
            return high[code], low[code]

        found = measure.search_trim(centre, codes=len(bench.CODES), start=bench.TRIM_START,
                                    step=bench.TRIM_STEP, high_target=bench.TRIM_TARGET * 1e6,
                                    low_target=bench.TRIM_TARGET * 250e3)[0]
        figures = {"full_code": code, "search_code": found, "codes_visited": len(set(visited))}
        for c in bench.CODES:
            figures[f"f0_high_khz_code{c}"] = high[c] / 1e3
            figures[f"f0_low_khz_code{c}"] = low[c] / 1e3
    except (spice.SpiceError, measure.MeasureError, OSError) as error:
        spice.fail(str(error))

    spice.report(figures, extracted, "trim tables")


if __name__ == "__main__":
    main()
