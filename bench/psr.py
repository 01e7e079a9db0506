"""Gain from VDD to VOUT in both ranges, with the corner's trim code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

def supply_gain(env, folder, code, rng):
    return bench.ac_response(env, folder / f"psr_{rng}", code, rng, supply="dc {vdd} ac 1",
                             source="dc 0.6 ac 0")


def main():
    try:
        env = spice.environment()
        folder = Path(env["SIGNOFF_DIR"])
        extracted = spice.extracted_core(Path(env["SIGNOFF_NETLIST"]).read_text())
        code = bench.trim_search(env, folder / "search")[0]
        freq, high = supply_gain(env, folder, code, 0)
        figures = {"high_worst_db": measure.worst_db(freq, high, 10e3, 2e6),
                   "high_at_1mhz_db": measure.at_db(freq, high, 1e6)}
        freq, low = supply_gain(env, folder, code, 1)
        figures["low_worst_db"] = measure.worst_db(freq, low, 10e3, 2e6)
        figures["trim_code"] = code
    except (spice.SpiceError, measure.MeasureError, OSError) as error:
        spice.fail(str(error))

    spice.report(figures, extracted, "supply rejection")


if __name__ == "__main__":
    main()
