"""Run the core's qfg deck from the settled power-up state, on the schematic or the extracted core."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import deckrun  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["renpilot_bias.spice", "renpilot_vcmfilter.spice"]
# The deck assembly sets rshunt=1e12, under which the tt corner read three times its value
# at 1e14 and above, so this later option replaces it. Above 1e14 slow_cold does not converge.
SHUNT = ".option rshunt=1e14"
EXTRACTED = re.compile(r"^\* renpilot_core, extracted", re.MULTILINE)
PROBE = re.compile(r"\bxdut\.((?:x\w+\.)+\w+)", re.IGNORECASE)


def flat_names(body):
    """Inner nets of the extracted core are flat: xdut.xota1.x1.g becomes xdut.xota1_x1_g."""
    return PROBE.sub(lambda match: "xdut." + match.group(1).replace(".", "_"), body)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--post", help="script that reads the tables the deck wrote")
    args = parser.parse_args()
    try:
        env = spice.environment()
        folder = Path(env["SIGNOFF_DIR"])
        title, body = deckrun.body_of(args.deck)
        if EXTRACTED.search(Path(env["SIGNOFF_NETLIST"]).read_text()):
            body = flat_names(body)
        blocks = "\n".join(f".include {ROOT / 'cells' / name}" for name in BLOCKS)
        body = f"{blocks}\n{SHUNT}\n{body}"
        spice.run("settle", spice.deck(f"{title}, power-up state", deckrun.power_up(body), env),
                  folder / "settle")
        start = spice.nodeset(spice.last_point(folder / "settle" / "settled.raw"))
        figures = spice.run("run", spice.deck(title, deckrun.from_state(body, start), env), folder)
    except (spice.SpiceError, OSError) as error:
        spice.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.post:
        result = subprocess.run(["python3", args.post], env=dict(os.environ), capture_output=True,
                                text=True)
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            spice.fail(f"{args.post} exited {result.returncode}")


if __name__ == "__main__":
    main()
