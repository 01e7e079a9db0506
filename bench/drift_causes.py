"""Causes of the centre-frequency drift: f0 of the 1 MHz range at a held trim code, at 27 C and
hot, with one suspect at a time held as it was at 27 C."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import temperature  # noqa: E402

REFERENCE = 27
HOT = 100
BIAS = ["renpilot_bias"]
OTA = ["renpilot_core", "renpilot_ota"]
MIRROR = ["renpilot_core", "renpilot_ota", "renpilot_mirror"]
PRES = ["renpilot_core", "renpilot_pres"]
PAIR = ["renpilot_core", "renpilot_qfg"]

# DEVICES HELD AT 27 C
# Every device on a shared gate is held with the others, so a mirror keeps its ratio. The
# patterns also match the flat names of the extracted core (xota1_n3 for n3 of xota1).
HELD = {
    "loop_resistors": [(BIAS, r"^XR[12][0a-f]?\s")],
    "tap_switches": [(BIAS, r"^XMa\d\s|^XMb\ds\s")],
    "loop_cascodes": [(BIAS, r"^XM[12]c\s")],
    "vn_mirror_units": [(BIAS, r"^X\S+\s+\S+\s+vn\s")],
    "pair_and_replicas": [(BIAS, r"^XM(1|2|rep)\s"), (PAIR, r"^X\S+\s+\S+\s+xota\d_x\d_g\s.*sg13_lv_pmos|^XM\s")],
    "ota_nmos_mirrors": [(OTA, r"\b(xota\d_)?n[3-6]\b.*sg13_lv_nmos|^XM[3-6]c?\s")],
    "ota_pmos_mirrors": [(OTA, r"\b(xota\d_)?n[78]\b.*sg13_lv_pmos|^XM[78]c?\s")],
    "ota_degeneration": [(OTA, r"\b(xota\d_)?r[3-6]\b.*rppd|^XR[3-6]\s")],
    "tails_and_core_reference": [(MIRROR, r"\bicore\b.*sg13_lv_pmos|^XM(t|b|cn)\s")],
    "pseudo_resistors": [(PRES, r"\bxota\d_x\d_xr_\w+\b.*sg13_lv_[np]mos|^XM[ab]\s|^XMk[12]\s|^XMr\s")],
}

# NODES HELD AT THEIR 27 C VOLTAGE
# (cell, node, reference node); a source in the cell holds the difference of the 27 C point.
FORCED = {
    "bias_cascode_gates": [("renpilot_bias", "vcq", "vs1"), ("renpilot_bias", "vcn", "vss"),
                           ("renpilot_bias", "vcb", "vss"), ("renpilot_bias", "vcp", "vdd")],
    "vcq": [("renpilot_bias", "vcq", "vs1")],
    "vcn": [("renpilot_bias", "vcn", "vss")],
    "vcb": [("renpilot_bias", "vcb", "vss")],
    "vcp": [("renpilot_bias", "vcp", "vdd")],
    "core_cascode_gates": [("renpilot_core", "vbcn", "vss"), ("renpilot_core", "vbcp", "vdd")],
    "vcm": [("renpilot_bias", "vcm", "vss")],
}

TOP = {"renpilot_bias": "xdut.xbias", "renpilot_core": "xdut.xcore"}


def netlist_held(text, name):
    for subckts, pattern in HELD[name]:
        present = [cell for cell in subckts if f".subckt {cell} " in text]
        text, _ = temperature.held(text, present, pattern, REFERENCE - HOT)
    return text


def node_voltage(state, cell, node):
    if node == "vss":
        return 0.0
    if node == "vdd":
        return state["v(vdd)"]
    name = f"v({TOP[cell]}.{node})" if node != "vcm" else "v(xdut.vcm)"
    if name not in state:
        raise temperature.DriftError(f"{name} not in the 27 C operating point")
    return state[name]


def netlist_forced(text, name, state):
    for cell, node, reference in FORCED[name]:
        value = node_voltage(state, cell, node) - node_voltage(state, cell, reference)
        text = temperature.forced(text, cell, node, reference, value)
    return text


def run_env(env, folder, netlist, temp):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(temperature.header_at(Path(env["SIGNOFF_HEADER"]).read_text(), temp))
    cells = folder / "cells.spice"
    cells.write_text(netlist)
    return dict(env, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells))


def centre(env, folder, netlist, temp, code):
    freq, mag = bench.ac_response(run_env(env, folder, netlist, temp), folder, code, 0)
    return measure.peak(freq, mag)[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, default=3, help="the trim code chosen at tt")
    parser.add_argument("--k-pair", type=float, default=0.2415, help="coupling ratio of the drawn pair")
    parser.add_argument("--only", nargs="*", help="suspects to run")
    args = parser.parse_args()
    wanted = set(args.only or list(HELD) + list(FORCED) + ["tap_ratio"])
    try:
        env = spice.environment()
        folder = Path(env["SIGNOFF_DIR"])
        text = Path(env["SIGNOFF_NETLIST"]).read_text()
        extracted = spice.extracted_core(text)

        f0 = {"none_27": centre(env, folder / "none_27", text, REFERENCE, args.code)}
        # the settled 27 C state that the reference run's AC started from (stored, so not settled twice)
        reference = folder / "none_27"
        state = spice.state_of(bench.settle(run_env(env, reference, text, REFERENCE), reference / "settle",
                                            args.code, 0))
        cases = {"none_hot": (text, HOT)}
        for name in HELD:
            if name in wanted:
                cases[f"{name}_hot"] = (netlist_held(text, name), HOT)
        for name in FORCED:
            if name in wanted:
                cases[f"{name}_hot"] = (netlist_forced(text, name, state), HOT)
        if "tap_ratio" in wanted:
            matched = temperature.with_parameter(text, "renpilot_bias", "ktap", args.k_pair)
            cases["tap_ratio_27"] = (matched, REFERENCE)
            cases["tap_ratio_hot"] = (matched, HOT)

        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {name: pool.submit(centre, env, folder / name, netlist, temp, args.code)
                    for name, (netlist, temp) in cases.items()}
            f0.update({name: job.result() for name, job in jobs.items()})
    except (spice.SpiceError, measure.MeasureError, temperature.DriftError, OSError) as error:
        spice.fail(str(error))

    print(f"core extracted: {extracted}")
    for name, value in f0.items():
        print(f"f0_{name}_khz = {value / 1e3:.6g}")
    for name, value in f0.items():
        if name.endswith("_hot"):
            reference = f0["tap_ratio_27"] if name.startswith("tap_ratio") else f0["none_27"]
            print(f"drift_{name[:-4]}_pct = {temperature.drift_pct(reference, value):.4g}")


if __name__ == "__main__":
    main()
