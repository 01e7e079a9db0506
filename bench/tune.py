"""Trim search, then centre frequency and Q of both ranges at the corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

def response(env, folder, code, rng, rs):
    freq, mag = bench.ac_response(env, folder / f"ac_{rng}_{rs}", code, rng, rs=rs)
    f0, _ = measure.peak(freq, mag)
    return f0, measure.quality(freq, mag)


def main():
    try:
        env = spice.environment()
        folder = Path(env["SIGNOFF_DIR"])
        extracted = spice.extracted_core(Path(env["SIGNOFF_NETLIST"]).read_text())

        code, _, _, _, _ = bench.trim_search(env, folder / "search")
        f0_high, q_high = response(env, folder, code, 0, "1k")
        f0_low, q_low = response(env, folder, code, 1, "1k")
        figures = {
            "trim_code": code,
            "f0_high_error_pct": 100 * abs(f0_high / 1e6 - 1),
            "f0_low_error_pct": 100 * abs(f0_low / 250e3 - 1),
            "q_high": q_high,
            "q_low": q_low,
            "f0_high_khz": f0_high / 1e3,
            "f0_low_khz": f0_low / 1e3,
            "range_ratio_error_pct": 100 * abs(f0_high / (4 * f0_low) - 1),
        }
        if env["SIGNOFF_CORNER"] == "tt":
            _, figures["q_high_rs0"] = response(env, folder, code, 0, "1m")
    except (spice.SpiceError, measure.MeasureError, OSError) as error:
        spice.fail(str(error))

    spice.report(figures, extracted, "f0 and Q")


if __name__ == "__main__":
    main()
