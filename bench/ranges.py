"""Whole circuit from power-up in the 1 MHz range, then RANGE to 250 kHz: gain at the 250 kHz pilot."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

AMPLITUDE = 0.05
TONES_ON = bench.INIT_END + 1e-6
SWITCH = bench.INIT_END + 15e-6
START = SWITCH + 20e-6
STOP = START + 16e-6
STEP = 5e-9


def main():
    try:
        env = spice.environment()
        folder = Path(env["SIGNOFF_DIR"])
        code = bench.trim_search(env, folder / "search")[0]

        supply, init = bench.power_up()
        range_wave = f"pwl(0 0 {SWITCH} 0 {SWITCH + 1e-9} {{vdd}})"

        # the 1 MHz pilot is cancelled at the switch by an equal tone in phase opposition
        stimulus = (f"Vsrc base 0 dc 0.6\n"
                    f"Vhigh src stop dc 0 sin(0 {AMPLITUDE} 1meg {TONES_ON})\n"
                    f"Vstop stop low dc 0 sin(0 {-AMPLITUDE} 1meg {SWITCH})\n"
                    f"Vlow low base dc 0 sin(0 {AMPLITUDE} 250k {SWITCH})")
        body = bench.harness(code, 0, supply=supply, init=init, stimulus=stimulus, range_wave=range_wave)
        wave, _ = bench.record(env, folder / "ranges", "range change in the run", body, STEP, STOP)
        window = wave[wave[:, 0] >= START - STEP / 2]
        low, leftover = measure.tones(window[:, 0], window[:, 1], [250e3, 1e6])
        before = wave[(wave[:, 0] >= SWITCH - 8e-6 - STEP / 2) & (wave[:, 0] <= SWITCH)]
        high = measure.tones(before[:, 0], before[:, 1], [1e6])[0]
    except (spice.SpiceError, measure.MeasureError, OSError) as error:
        spice.fail(str(error))
    print(f"low_gain_db = {measure.db(low / AMPLITUDE):.6g}")
    print(f"high_gain_db = {measure.db(high / AMPLITUDE):.6g}")
    print(f"trim_code = {code}")


if __name__ == "__main__":
    main()
