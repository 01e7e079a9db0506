"""Builds and runs of renpilot_model and its testbenches in Icarus Verilog and Verilator."""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
MODEL_SOURCE = MODEL / "renpilot_model.sv"
SIMULATORS = ("icarus", "verilator")
PARAMS_NAME = "renpilot_params.svh"
END = re.compile(r"^end (\d+)$")
LOCALPARAM = re.compile(r"^localparam\s+(real|int)\s+([A-Z][A-Z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*;\s*(//.*)?$")
ERRORS = re.compile(r"^\s*(%Error|ERROR|FATAL|%Fatal)|\berror:|\bfatal\b|Segmentation fault", re.IGNORECASE)

# Tool flags inherited from the environment could bring in -march=native or -ffast-math, so the
# Verilator build gets none of them, and FMA contraction is kept off so that its arithmetic rounds
# as Icarus does.
SCRUBBED = ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS", "OPT", "OPT_FAST", "OPT_SLOW", "OPT_GLOBAL")
VERILATOR_CFLAGS = "-ffp-contract=off"

# Verilator 5.046's life analysis miscompiles a counter that is incremented in nested loops
# around an event control and read after them (it printed "end 0" after 500000 rows), so the
# pass is turned off.
VERILATOR_OPTIONS = ["-fno-life"]


class HdlError(Exception):
    pass


# PARAMETER FILES

def read_params(path):
    """The localparams of a parameter file as a dict; any other line but a comment fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise HdlError(f"{path}: {error}") from error
    params = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        match = LOCALPARAM.match(text)
        if not match:
            raise HdlError(f"{path}:{number}: not a localparam line: {text}")
        kind, name, value = match.group(1), match.group(2), match.group(3)
        try:
            params[name] = int(value) if kind == "int" else float(value)
        except ValueError as error:
            raise HdlError(f"{path}:{number}: {error}") from error
    return params


def range_values(params, rng):
    """Gm, go and capacitances of one range at the trim reference, outside INIT."""
    suffix = "LOW" if rng else "HIGH"
    names = ["GM1", "GM2", "GO1", "GO2", "C1", "CP1", "C2", "CX1", "CX2"]
    try:
        return {name.lower(): params[f"{name}_{suffix}"] for name in names}
    except KeyError as error:
        raise HdlError(f"parameter {error} missing") from error


# CONTINUOUS REFERENCE

def reference_response(params, rng, freq):
    """VOUT/VIN of the model's linear equations in continuous time."""
    v = range_values(params, rng)
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    voutf = v["c1"] * s * (v["gm2"] - s * v["cx2"]) / (
        (s * (v["c1"] + v["cp1"]) + v["go1"]) * (s * v["c2"] + v["gm2"] + v["go2"])
        + (v["gm1"] + s * v["cx1"]) * (v["gm2"] - s * v["cx2"]))
    pole = 2 * math.pi * params["BUF_POLE"]
    return params["BUF_GAIN"] * voutf * pole / (s + pole)


def ideal_f0_q(params, rng):
    """f0 and Q of the ideal biquad, with CP1 counted in the V1 capacitance."""
    v = range_values(params, rng)
    c1 = v["c1"] + v["cp1"]
    w0 = math.sqrt(v["gm1"] * v["gm2"] / (c1 * v["c2"]))
    return w0 / (2 * math.pi), math.sqrt(v["gm1"] * v["c2"] / (v["gm2"] * c1))


def grid(params, rng, points=481):
    """Log frequency grid from a third to three times the ideal f0."""
    f0, _ = ideal_f0_q(params, rng)
    return np.logspace(math.log10(f0 / 3), math.log10(3 * f0), points)


def reference_f0_q(params, rng):
    """f0 and Q of the continuous equations, measured as the transistor sweeps are."""
    freq = grid(params, rng)
    mag = np.abs(reference_response(params, rng, freq))
    return measure.peak(freq, mag)[0], measure.quality(freq, mag)


# BUILD AND RUN

def _check_log(log, what):
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if ERRORS.search(line):
            raise HdlError(f"{what} failed: {line.strip()} (log {log})")
    return text


def _digest(simulator, top, sources, params):
    digest = hashlib.sha256(f"{simulator} {top} {VERILATOR_CFLAGS} {VERILATOR_OPTIONS}".encode())
    for path in [*sources, params, MODEL / "renpilot_model_params.svh"]:
        digest.update(str(path).encode())
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


def build(simulator, top, sources, folder, params):
    """Compile `sources` with `top` as the top module in `folder`; return the command that runs it.

    The parameter file is copied into the folder as renpilot_params.svh, which the testbenches
    include. A build whose inputs have not changed since the last one in the folder is reused.
    """
    if simulator not in SIMULATORS:
        raise HdlError(f"unknown simulator {simulator!r}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(source).resolve() for source in sources]
    params = Path(params).resolve()
    for path in [*sources, params]:
        if not path.is_file():
            raise HdlError(f"missing source {path}")
    read_params(params)
    tool = "iverilog" if simulator == "icarus" else "verilator"
    if shutil.which(tool) is None:
        raise HdlError(f"missing tool: {tool}")

    if simulator == "icarus":
        program = folder / f"{top}.vvp"
        command = ["vvp", "-n", str(program)]
    else:
        program = folder / "obj_dir" / f"V{top}"
        command = [str(program)]
    stamp = folder / f"{top}.{simulator}.build"
    digest = _digest(simulator, top, sources, params)
    if program.is_file() and stamp.is_file() and stamp.read_text() == digest:
        return command
    stamp.unlink(missing_ok=True)

    shutil.copyfile(params, folder / PARAMS_NAME)
    includes = [f"-I{folder}", f"-I{MODEL}"]
    log = folder / f"{top}.{simulator}.build.log"
    environment = {key: value for key, value in os.environ.items() if key not in SCRUBBED}
    if simulator == "icarus":
        compile_command = ["iverilog", "-g2012", "-o", str(program), "-s", top, *includes, *map(str, sources)]
    else:
        compile_command = ["verilator", "--binary", "--timing", "-j", "2", "--top-module", top,
                           "-Mdir", str(folder / "obj_dir"), "-CFLAGS", VERILATOR_CFLAGS, *VERILATOR_OPTIONS,
                           *includes, *map(str, sources)]
    with open(log, "w") as handle:
        handle.write(" ".join(compile_command) + "\n")
        handle.flush()
        result = subprocess.run(compile_command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment)
    _check_log(log, f"{simulator} build of {top}")
    if result.returncode != 0 or not program.is_file():
        raise HdlError(f"{simulator} build of {top} failed with status {result.returncode} (log {log})")
    stamp.write_text(digest)
    return command


def run(command, folder, plusargs, output):
    """Run a built testbench with +out=`output`; return the output path once its end line is found."""
    folder = Path(folder).resolve()
    output = folder / output
    output.unlink(missing_ok=True)
    log = output.with_suffix(".log")
    arguments = [*command, *(f"+{arg.lstrip('+')}" for arg in plusargs), f"+out={output}"]
    with open(log, "w") as handle:
        handle.write(" ".join(arguments) + "\n")
        handle.flush()
        result = subprocess.run(arguments, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    _check_log(log, f"run of {command[-1]}")
    if result.returncode != 0:
        raise HdlError(f"run failed with status {result.returncode} (log {log})")
    if not output.is_file():
        raise HdlError(f"run wrote no {output.name} (log {log})")
    read_record(output)
    return output


def simulate(simulator, top, sources, folder, params, plusargs=(), output=None):
    """Build and run one simulation in `folder` on one thread; return the path of its record."""
    command = build(simulator, top, sources, folder, params)
    return run(command, folder, plusargs, output or f"{top}.txt")


# RECORDS

def read_record(path, columns=None):
    """The rows of a testbench record, which must end in `end N` after exactly N rows of numbers."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise HdlError(f"{path}: {error}") from error
    if not lines:
        raise HdlError(f"{path}: empty")
    match = END.match(lines[-1].strip())
    if not match:
        raise HdlError(f"{path}: no end line, the run did not finish")
    rows = lines[:-1]
    if int(match.group(1)) != len(rows):
        raise HdlError(f"{path}: {len(rows)} rows where the end line counts {match.group(1)}")
    if not rows:
        raise HdlError(f"{path}: no rows")
    try:
        data = np.array([[float(word) for word in row.split()] for row in rows])
    except ValueError as error:
        raise HdlError(f"{path}: unreadable row ({error})") from error
    if data.ndim != 2 or (columns is not None and data.shape[1] != columns):
        raise HdlError(f"{path}: rows of unequal length or not {columns} columns")
    if not np.all(np.isfinite(data)):
        raise HdlError(f"{path}: not a number in the record")
    return data


# MODEL RESPONSE

STEP_AT = 8            # tb_response steps VIN after this sample
STEP_SIZE = 1e-3
SETTLE_CONSTANTS = 40  # record length in filter time constants 2Q/w0


def response_steps(params, rng):
    f0, q = ideal_f0_q(params, rng)
    constant = 2 * q / (2 * math.pi * f0)
    return int(math.ceil(SETTLE_CONSTANTS * constant / params["STEP"])) + STEP_AT + 2


def response_from_record(path, params, rng):
    data = read_record(path, 2)
    freq = grid(params, rng)
    origin = (STEP_AT + 1) * params["STEP"]
    response = measure.step_spectrum(data[:, 0], data[:, 1], STEP_SIZE, origin, freq)
    return freq, response


def model_response(simulator, params, folder):
    """f0 (Hz) and Q of both ranges, {0: (f0, q), 1: (f0, q)}, from the model's step records."""
    values = read_params(params)
    command = build(simulator, "tb_response", [MODEL / "tb_response.sv", MODEL_SOURCE], folder, params)
    results = {}
    for rng in (0, 1):
        path = run(command, folder, [f"range={rng}", f"steps={response_steps(values, rng)}"],
                   f"response_range{rng}.txt")
        freq, response = response_from_record(path, values, rng)
        mag = np.abs(response)
        results[rng] = (measure.peak(freq, mag)[0], measure.quality(freq, mag))
    (Path(folder) / "response.json").write_text(json.dumps(results, indent=1) + "\n")
    return results
