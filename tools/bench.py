"""Bench surroundings of renpilot_analog and the trim search shared by the command benches."""

import fcntl
import hashlib
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
import spice

CODES = range(8)
TRIM_START = 4      # the reset code of renpilot_ctrl
TRIM_STEP = 1.075   # nominal f0 ratio between neighbouring codes, used only to guess the first code
TRIM_TARGET = 1.0   # f0 aimed at by the search at 27 C, as a fraction of nominal
AC_SWEEP = "ac dec 40 10k 10meg"

# POWER-UP AND SETTLING
RAMP = 5e-6
INIT_END = 45e-6
POWER_UP_STEP = 20e-9   # at 100 ns the state differs by 0.4 mV, and some slow_cold samples' ops then fail
SETTLE_RECORD = 1.0
SETTLE_STEP = 100e-6   # largest step of the DC record; its end state agrees within 5 uV with
                       # a 20 us step's; at 500 us ngspice stops it on an n-well junction
SETTLE_FINE_STEP = 20e-6
SETTLE_DRIFT = 0.1e-3

# Each analysis starts from a settled state (settle) as its .nodeset. Newton, gmin and source
# stepping then usually reach the operating point. When slow and cold they can fail on the
# gigaohm gate nodes, and the transient op that follows starts from the settled state, so
# it stays there.
OP_START = "optran 1 1 1 100n 20u 0"


def bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def harness(code=0, rng=0, supply="{vdd}", init="0", source="dc 0.6 ac 1", rs="1k", stimulus=None, range_wave=None,
            extra=""):
    """renpilot_analog with the bench's supply, IBIAS feed, control drivers, source and load.

    Control inputs and IBIAS are taken from the same supply node as the macro, so
    supply rejection counts every path. `init` is the driver's waveform in volts.
    """
    t0, t1, t2 = bits(code)
    stimulus = stimulus or f"Vsrc src 0 {source}"
    range_driver = f"Vrg rgd 0 {range_wave}" if range_wave else "Erg rgd 0 vdd 0 {rng}"
    return f"""
.param t0={t0} t1={t1} t2={t2} rng={rng}

* SUPPLY AND REFERENCE
Vdd vdd 0 {supply}
Ib vdd ibias 2u
Rb vdd ibias 20meg

* CONTROL DRIVERS
Et0 t0d 0 vdd 0 {{t0}}
Et1 t1d 0 vdd 0 {{t1}}
Et2 t2d 0 vdd 0 {{t2}}
{range_driver}
Rt0 t0d trim0 1k
Rt1 t1d trim1 1k
Rt2 t2d trim2 1k
Rrg rgd range 1k
Vinit initd 0 {init}
Rinit initd init 1k

* SOURCE AND LOAD
{stimulus}
Rsrc src vin {rs}
Cload vout 0 2p

Xdut vin vout ibias range trim0 trim1 trim2 init vdd 0 renpilot_analog
{extra}
"""


def settle(env, folder, code=3, rng=0, trim=False, record=True):
    """The circuit after power-up and INIT, settled to DC, as a .nodeset line.

    The trim search takes the power-up state alone (record=False): the code is chosen from
    that state, and every figure is then read from a settled one.
    """
    supply, init = power_up()
    ramp = harness(code, rng, supply=supply, init=init)
    steady = harness(code, rng)
    return settled_state(env, folder, ramp, steady, "circuit", trim, record)


def settled_state(env, folder, ramp, steady, title, trim=False, record=True):
    """A DC state of a circuit, as a .nodeset line (compute_state).

    Benches of one corner settle the same circuit many times (tune, noise, thd, psr and model
    at the corner's code), so a settled state is computed once for its decks among the runs of
    a configuration, and the others read it (cached_state). The power-up state alone
    (record=False) is not shared.
    """
    if not record:
        return compute_state(env, folder, ramp, steady, title, trim, record)
    return cached_state(Path(env["SIGNOFF_DIR"]).parents[1] / "settled",
                        state_key(env, ramp, steady, trim), folder,
                        lambda: compute_state(env, folder, ramp, steady, title, trim, record))


def state_key(env, ramp, steady, trim):
    """What a settled state depends on: the corner's header with its seed, the netlist with
    the drawn wells, the unlisted top level, both harnesses and the bench code."""
    return digest(spice.header(env["SIGNOFF_HEADER"], trim), *circuit_texts(env), ramp, steady)


def circuit_texts(env):
    """The netlist, with the drawn wells as the decks take it, the unlisted top level and the
    bench code, which every stored result depends on."""
    return (Path(env["SIGNOFF_NETLIST"]).read_text(), spice.netlist(env),
            (spice.ROOT / "cells" / "renpilot_analog.spice").read_text(), Path(__file__).read_text(),
            Path(measure.__file__).read_text(), Path(spice.__file__).read_text())


def digest(*texts):
    value = hashlib.sha256()
    for text in texts:
        value.update(text.encode())
        value.update(b"\0")
    return value.hexdigest()[:20]


def shared_result(folder, key, compute, encode, decode):
    """compute() once for `key` among the runs that share `folder`; the others decode what it
    stored. A run that finds the lock taken waits for it, so the work never runs twice at once.
    decode(data) raises KeyError, TypeError, ValueError or AttributeError on a garbled store."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{key}.json"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            try:
                return decode(json.loads(path.read_text()))
            except (ValueError, KeyError, TypeError, AttributeError) as error:
                raise spice.SpiceError(f"{path}: garbled stored result ({error})")
        result = compute()
        path.write_text(json.dumps(encode(result)))
        return result


def cached_state(folder, key, run_folder, compute):
    """compute() once for `key` among the runs that share `folder`; the others read its state
    and name the run folder that computed it, in their own run folder and on the bench's log."""
    run_folder = Path(run_folder)

    def decode(data):
        state, source = data["nodeset"], data["folder"]
        if not isinstance(state, str) or not state.startswith(".nodeset "):
            raise ValueError("no .nodeset line")
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "shared.txt").write_text(f"settled state of {source}, whose decks are the same\n")
        print(f"note: settled state of {source} taken, whose decks are the same", file=sys.stderr)
        return state

    return shared_result(folder, key, compute, lambda state: {"nodeset": state, "folder": str(run_folder)},
                         decode)


def stepped_run(name, title, body, steps, env, trim, folder):
    """Run the transient deck body(step) at the first of `steps`, and at the next wherever
    ngspice stops it with "timestep too small"; return the deck that ran.

    At a coarse step ngspice can stop on an n-well junction (the DC record at 500 us, the
    power-up ramp of 3 of 60 slow_cold samples at 100 ns), which the fine steps have never done.
    """
    for index, step in enumerate(steps):
        text = spice.deck(title, body(step), env, trim)
        try:
            spice.run(name, text, folder)
            return text
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or index == len(steps) - 1:
                raise
            # the note holds no "=", which signoff would read as a garbled figure
            log = Path(folder) / f"{name}.log"
            kept = log.with_name(f"{name}_coarse.log")
            log.replace(kept)
            print(f"note: {title}: ngspice stopped at a {step:.3g} s step with timestep too small (see {kept}); "
                  f"run again at {steps[index + 1]:.3g} s", file=sys.stderr)
    raise spice.SpiceError(f"{title}: no time step to run")


def compute_state(env, folder, ramp, steady, title, trim=False, record=True):
    """A DC state of a circuit, as a .nodeset line.

    `ramp` is the circuit from a supply ramp with INIT, `steady` the same circuit at DC with
    INIT low. The power-up record gives the starting state. Where Newton, gmin or source
    stepping reach the operating point from there, that point is DC. Where they fail (the
    gigaohm gate nodes when slow and cold), a DC record of SETTLE_RECORD follows, and its
    state counts only if no node moves by more than SETTLE_DRIFT over the record's last tenth;
    a net that touches only capacitor plates, and so has no DC path, is named and not judged.
    """
    folder = Path(folder)

    def power_up_deck(step):
        return ramp + f"""
.control
tran {step:.6g} {INIT_END + 15e-6:.6g} {INIT_END + 14.99e-6:.6g} {step:.6g}
set filetype=ascii
write settled.raw
.endc
"""

    spice.run("power_up", spice.deck(f"{title}, power-up state", power_up_deck(POWER_UP_STEP), env, trim), folder)
    start = spice.nodeset(spice.last_point(folder / "settled.raw"))
    if not record:
        return start

    body = steady + start + """
.control
optran 1 1 1 100n 10u 0
op
set filetype=ascii
write op.raw
.endc
"""
    spice.run("op", spice.deck(f"{title}, operating point", body, env, trim), folder)
    if spice.newton_op(folder, "op"):
        return spice.nodeset(spice.last_point(folder / "op.raw"))

    # The record starts from the transient op's state: its own op from the power-up state
    # can stop with "timestep too small" where this one does not.
    start = spice.nodeset(spice.last_point(folder / "op.raw"))

    def record_deck(step):
        return steady + start + f"""
.control
{OP_START}
tran {step:.6g} {SETTLE_RECORD:.6g} {0.9 * SETTLE_RECORD:.6g} {step:.6g}
set filetype=ascii
write record.raw
.endc
"""

    text = stepped_run("record", f"{title}, DC record", record_deck, (SETTLE_STEP, SETTLE_FINE_STEP), env, trim,
                       folder)
    # A net that touches only capacitor plates has no DC path: gmin sets it, and it moves
    # no other net, so its drift is not judged (it is named on the bench's log).
    floating = sorted(spice.capacitor_only_nets(text))
    if floating:
        verb = "touches" if len(floating) == 1 else "touch"
        print(f"note: {title}: {', '.join(floating)} {verb} only capacitor plates; gmin alone "
              "sets them, and their drift over the DC record is not judged", file=sys.stderr)
    change, node = spice.drift(folder / "record.raw", skip=floating)
    if change > SETTLE_DRIFT:
        raise spice.SpiceError(f"{title}: {node} still moves {1e3 * change:.3g} mV over the last "
                               f"tenth of a {1e3 * SETTLE_RECORD:.3g} ms DC record")
    return spice.nodeset(spice.last_point(folder / "record.raw"))


def trim_search(env, folder, full=False, workers=1):
    """The trim code at 27 C and 1.2 V without mismatch, and the f0 of the codes visited.

    f0 rises with the code, so the search visits few codes (measure.search_trim); `full`
    visits all eight, for the model's trim ratios and for the comparison of the two. The
    few-code search runs once for all the runs of a configuration that share its models and
    netlist (cached_search), since it runs without mismatch.
    Returns (code, high error %, low error %, {code: f0_high}, {code: f0_low}), the errors
    taken against the target.
    """
    folder = Path(folder)

    def centre(code):
        f0 = []
        for rng in (0, 1):
            freq, mag = ac_response(env, folder / f"code_{code}_{rng}", code, rng, trim=True,
                                    settled=False)
            f0.append(measure.peak(freq, mag)[0])
        return tuple(f0)

    targets = {"high_target": TRIM_TARGET * 1e6, "low_target": TRIM_TARGET * 250e3}
    if full:
        # the codes are independent runs, each in its own folder
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {code: pool.submit(centre, code) for code in CODES}
        table = {code: futures[code].result() for code in CODES}
        code, high_error, low_error = measure.trim_code([table[c][0] for c in CODES],
                                                        [table[c][1] for c in CODES],
                                                        targets["high_target"], targets["low_target"])
        return (code, high_error, low_error, {c: f[0] for c, f in table.items()},
                {c: f[1] for c, f in table.items()})

    def search():
        code, high_error, low_error, table = measure.search_trim(
            centre, codes=len(CODES), start=TRIM_START, step=TRIM_STEP, **targets)
        return (code, high_error, low_error, {c: f[0] for c, f in table.items()},
                {c: f[1] for c, f in table.items()})

    return cached_search(Path(env["SIGNOFF_DIR"]).parents[1] / "trim_search", search_key(env), search)


def search_key(env):
    """What the search's decks depend on: the corner's nominal models, the netlist with the
    drawn wells, the unlisted top level and the bench code.

    The mismatch samples of a corner share it, since the search runs without mismatch.
    """
    header = "\n".join(re.sub(r"\bseed=\S+", "", line)
                       for line in spice.header(env["SIGNOFF_HEADER"], trim=True).splitlines()
                       if not line.startswith("*"))
    return digest(header, *circuit_texts(env))


def cached_search(folder, key, search):
    """search() once for `key` among the runs that share `folder`; the others read its result."""
    def encode(result):
        code, high_error, low_error, high, low = result
        return {"code": code, "high_error": high_error, "low_error": low_error, "high": high, "low": low}

    def decode(data):
        return (int(data["code"]), float(data["high_error"]), float(data["low_error"]),
                {int(c): float(f) for c, f in data["high"].items()},
                {int(c): float(f) for c, f in data["low"].items()})

    return shared_result(folder, key, search, encode, decode)


def ac_response(env, folder, code, rng, rs="1k", supply="{vdd}", source="dc 0.6 ac 1", trim=False,
                settled=True):
    """Magnitude at VOUT over the AC sweep, from the settled state (or the power-up state)."""
    folder = Path(folder)
    start = settle(env, folder / "settle", code, rng, trim, record=settled)
    body = harness(code, rng, supply=supply, source=source, rs=rs, extra=start) + f"""
.control
{OP_START}
{AC_SWEEP}
let response = mag(v(vout))
wrdata response.txt response
.endc
"""
    spice.run("ac", spice.deck(f"response, range {rng}", body, env, trim), folder)
    table = measure.read_table(folder / "response.txt", 2)
    return table[:, 0], table[:, 1]


# TRANSIENT RECORDS


def power_up():
    """Supply ramp and INIT driver for a run from power-up.

    INIT is a logic high from VDD until 40 us after the ramp, twice the worst settling of
    VG and VCM to 1 mV (18.3 us at ff, 1.08 V, 100 C), because the gates take the VG present
    at release.
    """
    supply = f"pwl(0 0 {RAMP} {{vdd}})"
    init = f"pwl(0 0 {RAMP} {{vdd}} {INIT_END} {{vdd}} {INIT_END + 1e-9} 0)"
    return supply, init


def record(env, folder, title, body, step, stop, measures="", setup=""):
    """Run a transient of `body` with a fixed step and return VOUT as (time, value) rows.

    `setup` lines come before the transient (the operating point start), `measures`
    after it; the figures they print are returned beside the record.
    """
    folder = Path(folder)
    control = f"""
.control
{setup}
save v(vout) i(Vdd) v(vdd)
tran {step:.6g} {stop:.6g} 0 {step:.6g}
{measures}
linearize v(vout)
wrdata wave.txt v(vout)
.endc
"""
    figures = spice.run("tran", spice.deck(title, body + control, env), folder)
    return measure.read_table(folder / "wave.txt", 2), figures
