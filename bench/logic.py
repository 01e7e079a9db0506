import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "renpilot_ctrl.sv"
BENCHES = {"ctrl_tb": "failures", "ctrl_reset_tb": "reset_unknown"}
TOOLS = ["iverilog", "vvp"]
SHOWN_FAILURES = 20


class LogicError(Exception):
    pass


def folder():
    if not os.environ.get("SIGNOFF_DIR"):
        raise LogicError("not run by signoff: SIGNOFF_DIR unset")
    path = Path(os.environ["SIGNOFF_DIR"]) / "icarus"
    path.mkdir(parents=True, exist_ok=True)
    return path


def count(text, name):
    """The count a testbench printed exactly once as `name = N`."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise LogicError(f"no '{name} = N' line: the simulation did not reach its end")
    if len(lines) > 1:
        raise LogicError(f"'{name}' printed {len(lines)} times")
    match = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
    if not match:
        raise LogicError(f"unreadable line {lines[0]!r}")
    return int(match.group(1))


def simulate(name, path):
    """Compile and run one testbench in `path`; return what it printed."""
    binary = path / f"{name}.vvp"
    compile_log = path / f"{name}.compile.log"
    log = path / f"{name}.log"
    sources = [str(ROOT / "bench" / f"{name}.sv"), str(RTL)]
    with open(compile_log, "w") as handle:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise LogicError(f"{name}: iverilog exit {result.returncode} (see {compile_log})")
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", binary.name], cwd=path, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise LogicError(f"{name}: vvp exit {result.returncode} (see {log})")
    return log.read_text(errors="replace")


def main():
    figures = {}
    try:
        path = folder()
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise LogicError("not found: " + ", ".join(missing))
        for name, figure in BENCHES.items():
            text = simulate(name, path)
            figures[figure] = count(text, figure)
            failed = [line for line in text.splitlines() if line.startswith("FAIL")]
            for line in failed[:SHOWN_FAILURES]:
                print(f"{name}: {line}", file=sys.stderr)
    except LogicError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
