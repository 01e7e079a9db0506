"""DC of V1, VOUTF and every quasi-floating gate over a long record with 150 mVpp at f0."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

RECORD = 2e-3
POINTS = 64
REPORT = 100e-6
GATES = ["xcore.xota1.x1", "xcore.xota1.x2", "xcore.xota2.x1", "xcore.xota2.x2",
         "xbuf.xinp1", "xbuf.xinp2", "xbuf.xinp3", "xbuf.xinp4",
         "xbuf.xinn1", "xbuf.xinn2", "xbuf.xinn3", "xbuf.xinn4"]
NODES = ["v1", "voutf"] + [f"{gate}.g" for gate in GATES]


def main():
    try:
        env = spice.environment()
        folder = Path(env["SIGNOFF_DIR"])
        code = bench.trim_search(env, folder / "search")[0]
        freq, mag = bench.ac_response(env, folder / "ac", code, 0)
        f0, _ = measure.peak(freq, mag)

        extracted = spice.extracted_core(Path(env["SIGNOFF_NETLIST"]).read_text())
        step = 1 / (f0 * POINTS)
        state = bench.settle(env, folder / "settle", code, 0)
        body = bench.harness(code, 0, source=f"dc 0.6 sin(0.6 0.075 {f0:.6g})", extra=state)
        probes = " ".join(f"v({spice.core_probe('xdut.' + node, extracted)})" for node in NODES)
        control = f"""
.control
{bench.OP_START}
save v(xdut.vg) {probes}
tran {step:.6g} {RECORD:.6g} 0 {step:.6g}
linearize
let vg = v(xdut.vg)
wrdata dc.txt vg {probes}
.endc
"""
        spice.run("record", spice.deck("rectification record", body + control, env), folder / "record")
        table = measure.read_table(folder / "record" / "dc.txt", 2 * (len(NODES) + 1))
        time = table[:, 0]
        means = {}
        for index, node in enumerate(["vg"] + NODES):
            centres, means[node] = measure.period_means(time, table[:, 2 * index + 1], f0)
    except (spice.SpiceError, measure.MeasureError, OSError) as error:
        spice.fail(str(error))

    rows = np.searchsorted(centres, np.arange(0, RECORD + 1e-12, REPORT))
    rows = np.unique(np.clip(rows, 0, len(centres) - 1))
    print("| Time (us) | V1 (mV) | VOUTF (mV) | " + " | ".join(f"{gate} (mV)" for gate in GATES) + " |")
    print("|---" * (len(NODES) + 1) + "|")
    for row in rows:
        cells = [means["v1"][row] - means["v1"][0], means["voutf"][row] - means["voutf"][0]]
        cells += [(means[f"{gate}.g"][row] - means["vg"][row]) - (means[f"{gate}.g"][0] - means["vg"][0])
                  for gate in GATES]
        print(f"| {1e6 * centres[row]:.0f} | " + " | ".join(f"{1e3 * cell:.2f}" for cell in cells) + " |")

    shifts = [(means[f"{gate}.g"][-1] - means["vg"][-1]) - (means[f"{gate}.g"][0] - means["vg"][0])
              for gate in GATES]
    print(f"v1_shift_mv = {1e3 * (means['v1'][-1] - means['v1'][0]):.6g}")
    print(f"voutf_shift_mv = {1e3 * (means['voutf'][-1] - means['voutf'][0]):.6g}")
    print(f"gate_shift_mv = {1e3 * max(shifts, key=abs):.6g}")
    print(f"f0_khz = {f0 / 1e3:.6g}")
    print(f"trim_code = {code}")


if __name__ == "__main__":
    main()
