"""Parameters of renpilot_model from the transistors at the corner, and the model's f0 against theirs."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench  # noqa: E402
import deckrun  # noqa: E402
import hdl  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

NOMINAL = {0: 1e6, 1: 250e3}
SUFFIX = {0: "HIGH", 1: "LOW"}

STEP = 5e-9
WORKERS = 4   # ngspice runs at once, one thread each

# The probes hold V1 and VOUTF through capacitors, so the DC state is the circuit's own.
# Y is solved from the node voltages they leave, so their value needs no care.
PROBES = """
Vpa pa 0 dc 0 ac 0
Cpa pa v1 10n
Vpb pb 0 dc 0 ac 0
Cpb pb voutf 10n
"""
DRIVES = {"a": "vpa", "b": "vpb", "s": "vsrc", "d": "vdd"}
QUANTITIES = {"ia": "-i(vpa)", "ib": "-i(vpb)", "is": "-i(vsrc)", "va": "v(v1)", "vb": "v(voutf)",
              "vs": "v(vin)", "vo": "v(vout)"}


# TOP LEVEL WITH V1 AND VOUTF REACHABLE

def analog_body():
    """renpilot_analog's ports and its instances and loads, to stand at the top level with VSS on ground."""
    ports, body, inside = [], [], False
    for line in (spice.ROOT / "cells" / "renpilot_analog.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", "renpilot_analog"]:
            ports = ["0" if word == "vss" else word for word in words[2:]]
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and not words[0].startswith("*"):
            body.append(" ".join("0" if word == "vss" else word for word in words))
    if not any(line.lower().startswith("xcore ") for line in body):
        raise spice.SpiceError("renpilot_analog holds no Xcore")
    return ports, "\n".join(body)


def flat(text):
    """The harness with its Xdut replaced by renpilot_analog's body. The body keeps its own net
    names, so the harness must reach every port by the port's own name."""
    lines = text.splitlines()
    calls = [index for index, line in enumerate(lines) if line.startswith("Xdut ")]
    if len(calls) != 1:
        raise spice.SpiceError("the harness must hold one Xdut")
    ports, body = analog_body()
    nodes = lines[calls[0]].split()[1:-1]
    if nodes != ports:
        raise spice.SpiceError(f"Xdut reaches renpilot_analog through {nodes}, not its ports {ports}")
    lines[calls[0]] = body
    return "\n".join(lines)


# SMALL SIGNAL AT THE RANGE'S CENTRE

def admittances(env, folder, code, rng, init="0"):
    """Y of V1, VOUTF and VIN at the range's nominal f0, and the response of each to VDD.

    Four AC runs drive V1, VOUTF, VIN and VDD in turn. Returns (Y, supply, figures), where
    supply holds the currents, node voltages and VOUT of the VDD run.
    """
    folder = Path(folder)
    supply, ramp_init = bench.power_up()
    ramp = flat(bench.harness(code, rng, supply=supply, init=ramp_init, rs="1m"))
    steady = flat(bench.harness(code, rng, init=init, rs="1m"))
    start = bench.settled_state(env, folder / "settle", ramp, steady, "filter with V1 and VOUTF at the top")

    body = flat(bench.harness(code, rng, supply="dc {vdd} ac 0", source="dc 0.6 ac 0", rs="1m", init=init,
                              extra=start + PROBES))
    frequency = NOMINAL[rng]
    control = [bench.OP_START]
    previous = None
    for key, source in DRIVES.items():
        if previous:
            control.append(f"alter {previous} acmag = 0")
        control += [f"alter {source} acmag = 1", f"ac lin 1 {frequency:.6g} {frequency:.6g}"]
        for name, expression in QUANTITIES.items():
            control += [f"let {name}_{key}_re = real({expression})",
                        f"let {name}_{key}_im = imag({expression})",
                        f"print {name}_{key}_re {name}_{key}_im"]
        previous = source
    text = body + "\n.control\n" + "\n".join(control) + "\n.endc\n"
    figures = spice.run("y", spice.deck(f"admittances, range {rng}", text, env), folder)

    def value(name, key):
        try:
            return figures[f"{name}_{key}_re"] + 1j * figures[f"{name}_{key}_im"]
        except KeyError as error:
            raise spice.SpiceError(f"admittances: {error} not printed") from error

    voltages = np.array([[value(name, key) for key in "abs"] for name in ("va", "vb", "vs")])
    currents = np.array([[value(name, key) for key in "abs"] for name in ("ia", "ib", "is")])
    if abs(np.linalg.det(voltages)) < 1e-12:
        raise spice.SpiceError("admittances: the drives left the node voltages dependent")
    matrix = currents @ np.linalg.inv(voltages)
    supply = {name: value(name, "d") for name in QUANTITIES}
    buffer = value("vo", "b") / value("vb", "b")
    return matrix, supply, buffer


def small_signal(env, folder, code, rng):
    """The model's parameters of one range, from its admittances.

    Rows and columns of Y are V1, VOUTF and VIN, with each current flowing into its node:
        Y[V1, V1]   = GO1 + jw (C1 + CP1)     Y[V1, VOUTF] = GM1 + jw CX1
        Y[VOUTF, V1] = -GM2 + jw CX2          Y[VOUTF, VOUTF] = GM2 + GO2 + jw C2
        Y[V1, VIN]  = -jw C1
    CX1 and CX2 carry the transconductors' excess phase. GO2 also holds the difference
    between OTA2's two input transconductances, so it can be negative.
    """
    omega = 2 * math.pi * NOMINAL[rng]
    y, supply, buffer = admittances(env, Path(folder) / "run", code, rng)
    y_init, _, _ = admittances(env, Path(folder) / "init", code, rng, init="{vdd}")
    gm1, gm2 = y[0, 1].real, -y[1, 0].real
    c1 = -y[0, 2].imag / omega
    values = {
        "GM1": gm1, "GM2": gm2,
        "GO1": y[0, 0].real, "GO2": y[1, 1].real - gm2,
        "C1": c1, "CP1": y[0, 0].imag / omega - c1, "C2": y[1, 1].imag / omega,
        "CX1": y[0, 1].imag / omega, "CX2": y[1, 0].imag / omega,
        "INIT_GM_RATIO": math.sqrt(y_init[0, 1].real * -y_init[1, 0].real / (gm1 * gm2)),
    }
    if min(gm1, gm2, c1, values["C2"]) <= 0:
        raise spice.SpiceError(f"range {rng}: Gm or C not positive ({values})")

    # supply path: what VDD drives into each node beyond the nodes' own response
    nodes = np.array([supply["va"], supply["vb"], supply["vs"]])
    injected = (y @ nodes)[:2] - np.array([supply["ia"], supply["ib"]])
    values.update({
        "G_VDD1": injected[0].real, "C_VDD1": injected[0].imag / omega,
        "G_VDD2": injected[1].real, "C_VDD2": injected[1].imag / omega,
    })
    direct = supply["vo"] - buffer * supply["vb"]
    values["BUF_VDD"] = math.copysign(abs(direct), direct.real)
    values["buffer"] = buffer
    return values


def buffer_fit(response, frequency):
    """Gain and pole of a one-pole follower with the buffer's response at `frequency`."""
    phase = -math.atan2(response.imag, response.real)
    if not 0 < phase < math.pi / 2:
        raise spice.SpiceError(f"buffer phase {math.degrees(-phase):.2f} deg at {frequency:.3g} Hz")
    pole = frequency / math.tan(phase)
    return abs(response) * math.hypot(1, frequency / pole), pole


def input_noise(env, folder, code, rng):
    """Input-referred noise density at the range's nominal f0, with the 1 kOhm source."""
    folder = Path(folder)
    start = bench.settle(env, folder / "settle", code, rng)
    frequency = NOMINAL[rng]
    body = bench.harness(code, rng, extra=start) + f"""
.control
{bench.OP_START}
noise v(vout) Vsrc lin 1 {frequency:.6g} {frequency:.6g}
setplot noise1
let input_density = inoise_spectrum
print input_density
.endc
"""
    figures = spice.run("noise", spice.deck(f"input noise, range {rng}", body, env), folder)
    if not figures.get("input_density", 0) > 0:
        raise spice.SpiceError(f"noise, range {rng}: no input density printed")
    return figures["input_density"]


def third_order(env, folder, code):
    """A3 of the transconductor (i = Gm (x - A3 x^3)) from the ota deck at the corner's code."""
    folder = Path(folder)
    deck = (spice.ROOT / "bench" / "ota.sp").read_text()
    trim = re.compile(r"^Rt(\d) (\S+) (trim\d) 1k$", re.MULTILINE)
    if len(trim.findall(deck)) != 3:
        raise spice.SpiceError("ota deck: expected three trim drivers")
    deck = trim.sub(lambda match: f"Rt{match.group(1)} {'vdd' if bench.bits(code)[int(match.group(1))] else '0'} "
                                  f"{match.group(3)} 1k", deck)
    title, body = deckrun.body_of_text(deck, "bench/ota.sp")
    deckrun.run_body(env, folder, title, body)
    result = deckrun.run_post(spice.ROOT / "bench" / "ota_post.py", folder)
    if result.returncode != 0:
        raise spice.SpiceError(f"ota post: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = spice.FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "a3_over_a1" not in figures:
        raise spice.SpiceError("ota post printed no a3_over_a1")
    return figures["a3_over_a1"]


def operating_point(env, folder, code):
    """VCM and the output offset (VOUT - VCM) in the settled 1 MHz range."""
    folder = Path(folder)
    # settled as the 1 MHz admittance run, whose 1 mOhm source carries no DC current either
    supply, init = bench.power_up()
    ramp = flat(bench.harness(code, 0, supply=supply, init=init, rs="1m"))
    steady = flat(bench.harness(code, 0, rs="1m"))
    start = bench.settled_state(env, folder / "settle", ramp, steady, "filter with VCM at the top")
    body = flat(bench.harness(code, 0, extra=start)) + f"""
.control
{bench.OP_START}
op
let vcm_dc = v(vcm)
let offset_dc = v(vout) - v(vcm)
print vcm_dc offset_dc
.endc
"""
    figures = spice.run("op", spice.deck("operating point", body, env), folder)
    if "vcm_dc" not in figures or "offset_dc" not in figures:
        raise spice.SpiceError("operating point: VCM or the offset not printed")
    return figures["vcm_dc"], figures["offset_dc"]


# PARAMETER FILE

def parameters(code, vdd, ranges, ratios, a3, noise, vcm, offset):
    """The model's parameters by name, in SI units."""
    high = ranges[0]
    gain, pole = buffer_fit(high["buffer"], NOMINAL[0])
    values = {"STEP": STEP, "VCM": vcm, "VDD_NOM": vdd, "VOUT_OFFSET": offset,
              "INIT_GM_RATIO": high["INIT_GM_RATIO"], "A3": a3, "BUF_GAIN": gain, "BUF_POLE": pole}
    for rng, suffix in SUFFIX.items():
        for name in ("GM1", "GM2", "GO1", "GO2", "C1", "CP1", "C2", "CX1", "CX2"):
            values[f"{name}_{suffix}"] = ranges[rng][name]
        values[f"NOISE_{suffix}"] = noise[rng]
    for name in ("G_VDD1", "C_VDD1", "G_VDD2", "C_VDD2", "BUF_VDD"):
        values[name] = high[name]
    values["TRIM_REF"] = code
    for index, ratio in enumerate(ratios):
        values[f"TRIM_RATIO{index}"] = ratio
    return values


def write_parameters(path, values, corner):
    lines = [f"// generated by bench/model.py from the transistors at {corner}; do not edit"]
    for name, value in values.items():
        kind = "int" if name == "TRIM_REF" else "real"
        number = f"{int(value)}" if kind == "int" else f"{value:.9g}"
        lines.append(f"localparam {kind} {name} = {number};")
    lines.append("localparam int NOISE_SEED = 1;  // the records' fixed seed")
    Path(path).write_text("\n".join(lines) + "\n")


def corner_vdd(env):
    for line in Path(env["SIGNOFF_HEADER"]).read_text().splitlines():
        match = re.match(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)", line.strip(), re.IGNORECASE)
        if match:
            return float(match.group(1))
    raise spice.SpiceError("the corner header sets no vdd")


def main():
    try:
        env = spice.environment()
        folder = Path(env["SIGNOFF_DIR"])
        extracted = spice.extracted_core(Path(env["SIGNOFF_NETLIST"]).read_text())

        code, _, _, search_high, _ = bench.trim_search(env, folder / "search", full=True, workers=WORKERS)

        # independent runs, each in its own folder; a settled state that two of them share
        # is computed by one while the other waits for it
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            responses = {rng: pool.submit(bench.ac_response, env, folder / f"ac_{rng}", code, rng) for rng in (0, 1)}
            blocks = {rng: pool.submit(small_signal, env, folder / f"blocks_{rng}", code, rng) for rng in (0, 1)}
            third = pool.submit(third_order, env, folder / "ota", code)
            noises = {rng: pool.submit(input_noise, env, folder / f"noise_{rng}", code, rng) for rng in (0, 1)}
            point = pool.submit(operating_point, env, folder / "op", code)
        transistor = {}
        for rng in (0, 1):
            freq, mag = responses[rng].result()
            transistor[rng] = (measure.peak(freq, mag)[0], measure.quality(freq, mag))
        ranges = {rng: blocks[rng].result() for rng in (0, 1)}
        noise = {rng: noises[rng].result() for rng in (0, 1)}
        a3 = third.result()
        vcm, offset = point.result()
        ratios = [search_high[c] / search_high[code] for c in bench.CODES]
        values = parameters(code, corner_vdd(env), ranges, ratios, a3, noise, vcm, offset)
        params = folder / "renpilot_params.svh"
        write_parameters(params, values, env["SIGNOFF_CORNER"])

        figures = {"trim_code": code}
        for rng, suffix in ((0, "high"), (1, "low")):
            figures[f"transistor_f0_{suffix}_khz"] = transistor[rng][0] / 1e3
            figures[f"transistor_q_{suffix}"] = transistor[rng][1]
        for simulator in hdl.SIMULATORS:
            response = hdl.model_response(simulator, params, folder / simulator)
            errors = []
            for rng, suffix in ((0, "high"), (1, "low")):
                f0, q = response[rng]
                errors.append(100 * abs(f0 / transistor[rng][0] - 1))
                figures[f"{simulator}_f0_{suffix}_khz"] = f0 / 1e3
                figures[f"{simulator}_q_{suffix}"] = q
            figures[f"{simulator}_f0_error_pct"] = max(errors)
        figures["q_high"] = figures["icarus_q_high"]
        figures["q_low"] = figures["icarus_q_low"]
    except (spice.SpiceError, measure.MeasureError, hdl.HdlError, OSError) as error:
        spice.fail(str(error))

    spice.report(figures, extracted, "the model's agreement")


if __name__ == "__main__":
    main()
