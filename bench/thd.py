"""THD of the output for a 150 mVpp input at the measured centre frequency, 1 MHz range."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

PERIODS = 14
WINDOW = 6
POINTS = 256


def main():
    try:
        env = spice.environment()
        folder = Path(env["SIGNOFF_DIR"])
        code = bench.trim_search(env, folder / "search")[0]

        freq, mag = bench.ac_response(env, folder / "ac", code, 0)
        f0, _ = measure.peak(freq, mag)

        # fixed step of 1/256 period; the fit window holds whole periods
        step = 1 / (f0 * POINTS)
        stop = PERIODS / f0
        start = (PERIODS - WINDOW) / f0
        state = bench.settle(env, folder / "settle", code, 0)
        body = bench.harness(code, 0, source=f"dc 0.6 sin(0.6 0.075 {f0:.6g})", extra=state)
        wave, _ = bench.record(env, folder / "tran", "distortion at f0", body, step, stop,
                               setup=bench.OP_START)
        window = wave[wave[:, 0] >= start - step / 2]
        thd = measure.thd_dbc(window[:, 0], window[:, 1], f0)
        amplitude = measure.tones(window[:, 0], window[:, 1], [f0])[0]
    except (spice.SpiceError, measure.MeasureError, OSError) as error:
        spice.fail(str(error))
    print(f"thd_dbc = {thd:.6g}")
    print(f"f0_khz = {f0 / 1e3:.6g}")
    print(f"output_mvpp = {2e3 * amplitude:.6g}")
    print(f"trim_code = {code}")


if __name__ == "__main__":
    main()
