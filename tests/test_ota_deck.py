"""The ota deck's mirror VDS and cascode margin figures, run on kit devices at fixed voltages."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import spice  # noqa: E402

DECK = Path(__file__).resolve().parents[1] / "bench" / "ota.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

def reading():
    """The deck's own lines from the mirror VDS to the end of its control section."""
    text = DECK.read_text()
    start = text.index("* MIRROR VDS AT THE OPERATING POINT")
    return text[start:text.index(".endc", start)]


def stand_in(vds3=0.2, vds5=0.2, vsd7=0.2, vsd8=0.2, nmos_out=0.3, pmos_out=0.3, missing=""):
    """Devices named as in renpilot_ota, each held at a given VDS; the output cascodes' VDS
    moves with the held output: nMOS nmos_out + out, pMOS pmos_out - out."""
    nmos = {"xm3": vds3, "xm5": vds5, "xm4": 0.2, "xm6": 0.2, "xm3c": 0.3, "xm4c": 0.3, "xm6c": 0.3}
    pmos = {"xm7": vsd7, "xm8": vsd8, "xm7c": 0.3}
    lines = [".subckt renpilot_stand out", "Vdd vdd 0 1.2", "Vgn gn 0 0.4", "Vgp gp 0 0.85"]
    for name, vds in nmos.items():
        if name != missing:
            lines += [f"V{name} d{name} 0 {vds}", f"{name} d{name} gn 0 0 sg13_lv_nmos w=2u l=1u"]
    for name, vsd in pmos.items():
        if name != missing:
            lines += [f"V{name} d{name} 0 {1.2 - vsd}", f"{name} d{name} gp vdd vdd sg13_lv_pmos w=2u l=1u"]
    lines += [f"Vn5 d5 out {nmos_out}", "xm5c d5 gn 0 0 sg13_lv_nmos w=2u l=1u",
              f"Vn8 out d8 {pmos_out - 1.2}", "xm8c d8 gp vdd vdd sg13_lv_pmos w=2u l=1u", ".ends"]
    return "\n".join(lines)


def run(tmp_path, block=None, **devices):
    """Figures the block printed; a run with an ngspice error gives none, as the bench runner does."""
    return run_logged(tmp_path, block, **devices)[0]


def run_logged(tmp_path, block=None, **devices):
    """Figures and log text of one run of the block."""
    deck = f"""* stand-in transconductor
.lib {KIT / 'models/cornerMOSlv.lib'} mos_tt
.temp 27
Vo out 0 dc 0
Xota out renpilot_stand
{stand_in(**devices)}
.control
{block if block is not None else reading()}
.endc
.end
"""
    try:
        figures = spice.run("deck", deck, tmp_path)
    except spice.SpiceError:
        figures = {}
    return figures, (Path(tmp_path) / "deck.log").read_text(errors="replace")


def margin(tmp_path, name, kind, out, **devices):
    """VDS - VDSsat of one stand-in device with the output held at `out`."""
    block = f"""alter Vo dc = {out}
op
let value = abs(@n.xota.{name}.nsg13_lv_{kind}[vds]) - @n.xota.{name}.nsg13_lv_{kind}[vdss]
print value
"""
    return run(tmp_path, block=block, **devices)["value"]


def test_mirror_difference_in_both_orders(tmp_path):
    assert run(tmp_path, vds3=0.3, vds5=0.2)["mirror_vds_mismatch_mv"] == pytest.approx(100, abs=0.5)
    assert run(tmp_path, vds3=0.2, vds5=0.3)["mirror_vds_mismatch_mv"] == pytest.approx(100, abs=0.5)


def test_mirror_difference_takes_the_worst_mirror(tmp_path):
    figures = run(tmp_path, vds3=0.25, vds5=0.2, vsd7=0.1, vsd8=0.3)
    assert figures["mirror_vds_mismatch_mv"] == pytest.approx(200, abs=0.5)


def test_cascode_margin_at_the_high_peak(tmp_path):
    # pMOS output cascode at 0.25 - 0.168 V at the high peak, nMOS at 0.5 - 0.168 V at the low one
    held = {"nmos_out": 0.5, "pmos_out": 0.25}
    figure = run(tmp_path, **held)["cascode_margin_mv"]
    assert figure == pytest.approx(1e3 * margin(tmp_path, "xm8c", "pmos", 0.168, **held), abs=0.5)
    assert figure < 1e3 * margin(tmp_path, "xm5c", "nmos", -0.168, **held) - 50


def test_cascode_margin_at_the_low_peak(tmp_path):
    held = {"nmos_out": 0.25, "pmos_out": 0.5}
    figure = run(tmp_path, **held)["cascode_margin_mv"]
    assert figure == pytest.approx(1e3 * margin(tmp_path, "xm5c", "nmos", -0.168, **held), abs=0.5)
    assert figure < 1e3 * margin(tmp_path, "xm8c", "pmos", 0.168, **held) - 50


def test_missing_device_gives_no_figure(tmp_path):
    figures = run(tmp_path, missing="xm6")
    assert "mirror_vds_mismatch_mv" not in figures


def test_mirror_difference_names_its_copy(tmp_path):
    assert "largest on xm5\n" in run_logged(tmp_path, vds3=0.3, vds5=0.2)[1]
    assert "largest on xm8\n" in run_logged(tmp_path, vds3=0.25, vds5=0.2, vsd7=0.1, vsd8=0.3)[1]


def test_cascode_margin_names_device_and_peak(tmp_path):
    log = run_logged(tmp_path, nmos_out=0.5, pmos_out=0.25)[1]
    assert "cascode margin least on xm8c at the high peak" in log
    log = run_logged(tmp_path, nmos_out=0.25, pmos_out=0.5)[1]
    assert "cascode margin least on xm5c at the low peak" in log


def test_input_cascodes_kept_apart(tmp_path):
    # the stand-in's input cascodes sit at 0.3 V whatever the output does
    figures = run(tmp_path, nmos_out=0.25, pmos_out=0.5)
    inputs = [margin(tmp_path, "xm3c", "nmos", 0), margin(tmp_path, "xm7c", "pmos", 0)]
    assert figures["loop_margin_mv"] == pytest.approx(1e3 * min(inputs), abs=0.5)
    assert figures["loop_margin_mv"] > figures["cascode_margin_mv"] + 20
