"""Run a plain deck from the circuit's settled DC state, for benches with an operating point.

At slow_cold ngspice's own operating point often fails and falls back to a transient
that leaves the quasi-floating gates where they happen to start. The circuit of the deck
is therefore first taken from a supply ramp with INIT to a DC state (bench.settled_state),
and the deck then runs as written with that state as its .nodeset. The deck must feed the
circuit from a source `Vdd vdd 0 {vdd}` (an AC value may follow); where it has an INIT
driver `Vinit NODE 0 ...`, INIT is held during the ramp and low in the DC state.
A deck that is its own record from power-up runs as written with --from-power-up.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import spice  # noqa: E402

SUPPLY = re.compile(r"^Vdd\s+vdd\s+0\s+\{vdd\}(\s+ac\s+\S+)?\s*$", re.MULTILINE | re.IGNORECASE)
INIT = re.compile(r"^(Vinit\s+\S+\s+0)\s+.*$", re.MULTILINE | re.IGNORECASE)
CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.MULTILINE | re.DOTALL | re.IGNORECASE)
WAVE = re.compile(r"^([VI]\S*\s+\S+\s+\S+\s.*?)\s+(sin|pulse|pwl|exp|sffm|am)\s*\(.*\)\s*$",
                  re.MULTILINE | re.IGNORECASE)
CELL_INCLUDE = re.compile(r"^\.include\s+\S*cells/\S+\s*$", re.MULTILINE | re.IGNORECASE)


def body_of(path, ramp=True):
    return body_of_text(Path(path).read_text(), path, ramp)


def body_of_text(text, path="deck", ramp=True):
    lines = text.splitlines()
    if not lines or lines[0].startswith("."):
        raise spice.SpiceError(f"{path}: a deck starts with its title line")
    body = "\n".join(lines[1:])
    body = CELL_INCLUDE.sub("", body)
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE | re.IGNORECASE)
    if ramp and not SUPPLY.search(body):
        raise spice.SpiceError(f"{path}: no source 'Vdd vdd 0 {{vdd}}' to ramp")
    if len(CONTROL.findall(body)) != 1:
        raise spice.SpiceError(f"{path}: expected one .control section")
    return lines[0].lstrip("* "), body


def circuits(body):
    """The deck's circuit from a supply ramp with INIT, and the same circuit at DC with INIT low."""
    circuit = CONTROL.sub("", body)
    ramp = SUPPLY.sub(f"Vdd vdd 0 pwl(0 0 {bench.RAMP:.6g} {{vdd}})", circuit)
    ramp = INIT.sub(rf"\1 pwl(0 0 {bench.RAMP:.6g} {{vdd}} {bench.INIT_END:.6g} {{vdd}} "
                    rf"{bench.INIT_END + 1e-9:.6g} 0)", ramp)
    steady = WAVE.sub(r"\1", INIT.sub(r"\1 0", circuit))
    return ramp, steady


def flat_probes(body, extracted, core="xdut.xcore"):
    """Probes into the core instance `core` as the netlist names them: flat once it is extracted."""
    if not extracted:
        return body
    probe = re.compile(rf"\b{re.escape(core)}\.([A-Za-z0-9_.]+)")
    return probe.sub(lambda match: f"{core}.{match.group(1).replace('.', '_')}", body)


def from_state(body, start):
    control = CONTROL.search(body).group(0)
    opened = re.sub(r"^\.control\s*$", f".control\n{bench.OP_START}", control, count=1,
                    flags=re.MULTILINE | re.IGNORECASE)
    return body.replace(control, f"{start}\n{opened}")


def run_body(env, folder, title, body, from_power_up=False):
    """Run a deck's body from the circuit's settled DC state (or as written, from power-up)."""
    folder = Path(folder)
    if not from_power_up:
        ramp, steady = circuits(body)
        start = bench.settled_state(env, folder / "settle", ramp, steady, title)
        body = from_state(body, start)
    return spice.run("run", spice.deck(title, body, env), folder)


def run_post(script, folder):
    """A post script on the tables that a run wrote in `folder`."""
    return subprocess.run(["python3", str(script)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--post", help="script that reads the tables the deck wrote")
    parser.add_argument("--core", action="append",
                        help="instance path of renpilot_core in the deck (default xdut.xcore)")
    parser.add_argument("--from-power-up", action="store_true",
                        help="the deck records from its own supply ramp: no DC start")
    parser.add_argument("--include", action="append", default=[],
                        help="a cell of cells/ that the configuration does not list, by name")
    args = parser.parse_args()
    try:
        env = spice.environment()
        folder = Path(env["SIGNOFF_DIR"])
        title, body = body_of(args.deck, ramp=not args.from_power_up)
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        for core in args.core or ["xdut.xcore"]:
            if re.search(rf"\b{re.escape(core)}\.", body):
                body = flat_probes(body, spice.extracted_core(netlist), core)
        body = "".join(f".include {spice.ROOT / 'cells' / (name + '.spice')}\n" for name in args.include) + body
        figures = run_body(env, folder, title, body, args.from_power_up)
    except (spice.SpiceError, OSError) as error:
        spice.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.post:
        result = run_post(args.post, folder)
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            spice.fail(f"{args.post} exited {result.returncode}")


if __name__ == "__main__":
    main()
