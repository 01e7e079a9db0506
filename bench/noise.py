"""Output noise from 10 kHz to 5 MHz in the 1 MHz range, from .noise."""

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
        code = bench.trim_search(env, folder / "search")[0]

        # the 1 kOhm source resistor's own noise is part of the figure
        start = bench.settle(env, folder / "settle", code, 0)
        body = bench.harness(code, 0, extra=start) + f"""
.control
{bench.OP_START}
noise v(vout) Vsrc dec 20 10k 5meg
setplot noise2
let output_uv = onoise_total * 1e6
print output_uv
setplot noise1
wrdata spectrum.txt onoise_spectrum
.endc
"""
        figures = spice.run("noise", spice.deck("output noise", body, env), folder / "noise")
        if "output_uv" not in figures:
            raise spice.SpiceError("noise: no output_uv printed")
        spectrum = measure.read_table(folder / "noise" / "spectrum.txt", 2)
        density = 10 ** (measure.at_db(spectrum[:, 0], spectrum[:, 1], 1e6) / 20)
    except (spice.SpiceError, measure.MeasureError, OSError) as error:
        spice.fail(str(error))
    print(f"output_uv = {figures['output_uv']:.6g}")
    print(f"density_1mhz_nv = {density * 1e9:.6g}")
    print(f"trim_code = {code}")


if __name__ == "__main__":
    main()
