"""Bench surroundings of renpilot_analog and the trim search shared by the command benches."""

from pathlib import Path

import measure
import spice

CODES = range(8)
AC_SWEEP = "ac dec 40 10k 10meg"

# The operating point starts from the settled power-up state of the same code and range,
# then Newton, gmin and source stepping and a 5 us transient op. Without that start, and
# without 1 TOhm from every node to ground (rshunt), Newton fails at ss on the gigaohm
# gate nodes and the fallback transient leaves them wherever they happen to start.
OP_START = "optran 1 0 0 100n 20u 0"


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


def settle(env, folder, code=3, rng=0, trim=False):
    """The circuit after power-up and INIT, as a .nodeset line for the analyses that follow.

    The supply ramps in 5 us, INIT is held until 25 us, so that the bias has settled
    before the gates are released (about 13 us after the ramp at slow_cold), and the state
    is read at 40 us.
    """
    folder = Path(folder)
    supply = "pwl(0 0 5u {vdd})"
    init = "pwl(0 0 5u {vdd} 25u {vdd} 25.001u 0)"
    body = harness(code, rng, supply=supply, init=init) + """
.control
tran 20n 40u 39.99u 20n
set filetype=ascii
write settled.raw
.endc
"""
    spice.run("settle", spice.deck("power-up state", body, env, trim), folder)
    return spice.nodeset(spice.last_point(folder / "settled.raw"))


def trim_search(env, folder):
    """Centre frequency of every code in both ranges, at 27 C and 1.2 V without mismatch.

    Returns (code, high error %, low error %, f0_high list, f0_low list).
    """
    folder = Path(folder)
    f0 = {0: [], 1: []}
    for code in CODES:
        for rng in (0, 1):
            freq, mag = ac_response(env, folder / f"code_{code}_{rng}", code, rng, trim=True)
            f0[rng].append(measure.peak(freq, mag)[0])
    code, high_error, low_error = measure.trim_code(f0[0], f0[1])
    return code, high_error, low_error, f0[0], f0[1]


def ac_response(env, folder, code, rng, rs="1k", supply="{vdd}", source="dc 0.6 ac 1", trim=False):
    """Magnitude at VOUT over the AC sweep, from the settled power-up state."""
    folder = Path(folder)
    start = settle(env, folder / "settle", code, rng, trim)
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


# POWER-UP AND TRANSIENT RECORDS

RAMP = 5e-6
INIT_END = 25e-6


def power_up():
    """Supply ramp and INIT driver for a run from power-up.

    INIT is a logic high from VDD until 20 us after the ramp: the bias needs up to 14 us
    after the ramp (startup row), and the gates take the VG present at release.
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
