"""renpilot_ctrl through the stock OpenROAD flow: worst slack over its corners and the route violations."""

import json
import math
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "renpilot_ctrl"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
CORNERS = ("slow", "fast")
CORES = 2


class FlowError(Exception):
    pass


def corner_slack(path, corners=CORNERS):
    """Worst setup and hold slack in ns over `corners`, from the report that flow/corner_slack.tcl writes."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            corner, check, value = fields
            value = float(value)
        except ValueError:
            raise FlowError(f"{path}:{number}: cannot read '{line}'") from None
        if check not in ("setup", "hold") or not math.isfinite(value):
            raise FlowError(f"{path}:{number}: cannot read '{line}'")
        slack[corner, check] = value
    missing = [f"{corner} {check}" for corner in corners for check in ("setup", "hold") if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    setup = min(slack[corner, "setup"] for corner in corners)
    hold = min(slack[corner, "hold"] for corner in corners)
    return setup, hold


def route_errors(path):
    """Detailed-routing DRC errors plus nets that break the antenna rule, from the route step's metrics."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}: {key} is {value!r}")
        total += value
    return total


def drc_errors(path):
    """Items in a KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def run(command, log):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {status}, see {log}:\n" + "\n".join(tail))


def flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise FlowError("klayout is not on PATH")

    # FRESH RUN
    for kind in ("objects", "logs", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN / VARIANT, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # SYNTHESIS TO FINAL REPORT
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
         f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}", "finish"], work / "flow.log")

    # KLAYOUT DRC
    # The density rules are left to the chip, because they are judged over the filled chip
    # and a block this small fails them whatever is routed.
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    deck = Path(flow_home) / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc"
    run([klayout, "-b", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={reports / 'drc.lyrdb'}",
         "-rd", "densityRules=false", "-r", str(deck)], work / "drc.log")

    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    setup, hold = corner_slack(reports / "6_corner_slack.rpt")
    violations = route_errors(logs / "5_2_route.json") + drc_errors(reports / "drc.lyrdb")
    return setup, hold, violations


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    start = time.monotonic()
    try:
        setup, hold, violations = flow(work.resolve())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {time.monotonic() - start:.0f} s on {CORES} cores in {work}", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
