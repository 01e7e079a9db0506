"""Bench surroundings of renpilot_analog and the trim search shared by the command benches."""

from pathlib import Path

import measure
import spice

CODES = range(8)
AC_SWEEP = "ac dec 40 10k 10meg"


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


def trim_search(env, folder):
    """Centre frequency of every code in both ranges, at 27 C and 1.2 V without mismatch.

    Returns (code, high error %, low error %, f0_high list, f0_low list).
    """
    folder = Path(folder)
    lines = [".control"]
    for code in CODES:
        t0, t1, t2 = bits(code)
        for rng in (0, 1):
            lines += [
                f"alterparam t0={t0}", f"alterparam t1={t1}", f"alterparam t2={t2}",
                f"alterparam rng={rng}", "reset", AC_SWEEP,
                "let response = mag(v(vout))",
                f"wrdata search_{code}_{rng}.txt response",
            ]
    lines += [".endc"]
    text = spice.deck("trim search", harness() + "\n".join(lines), env, trim=True)
    spice.run("search", text, folder)
    f0 = {0: [], 1: []}
    for code in CODES:
        for rng in (0, 1):
            table = measure.read_table(folder / f"search_{code}_{rng}.txt", 2)
            f0[rng].append(measure.peak(table[:, 0], table[:, 1])[0])
    code, high_error, low_error = measure.trim_code(f0[0], f0[1])
    return code, high_error, low_error, f0[0], f0[1]
