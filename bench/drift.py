"""Trim search at 27 C, then the 1 MHz centre frequency with that code held at -20 C and 100 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import temperature  # noqa: E402

TEMPS = {"cold": -20, "typical": 27, "hot": 100}


def centre(env, folder, code, temp):
    """f0 of the 1 MHz range at `temp`, with the corner's process and supply."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(temperature.header_at(Path(env["SIGNOFF_HEADER"]).read_text(), temp))
    freq, mag = bench.ac_response(dict(env, SIGNOFF_HEADER=str(header)), folder, code, 0)
    return measure.peak(freq, mag)[0]


def main():
    try:
        env = spice.environment()
        folder = Path(env["SIGNOFF_DIR"])
        extracted = spice.extracted_core(Path(env["SIGNOFF_NETLIST"]).read_text())

        code, _, _, _, _ = bench.trim_search(env, folder / "search")
        f0 = {name: centre(env, folder / name, code, temp) for name, temp in TEMPS.items()}
        cold = temperature.drift_pct(f0["typical"], f0["cold"])
        hot = temperature.drift_pct(f0["typical"], f0["hot"])
        figures = {
            "trim_code": code,
            "f0_cold_khz": f0["cold"] / 1e3,
            "f0_typical_khz": f0["typical"] / 1e3,
            "f0_hot_khz": f0["hot"] / 1e3,
            "cold_drift_pct": cold,
            "hot_drift_pct": hot,
            "worst_drift_pct": temperature.worst_drift([cold, hot]),
        }
    except (spice.SpiceError, measure.MeasureError, temperature.DriftError, OSError) as error:
        spice.fail(str(error))

    spice.report(figures, extracted, "f0")


if __name__ == "__main__":
    main()
