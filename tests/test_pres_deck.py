"""The pres deck's reading of the cycle-averaged current, run on sources with a known answer."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import spice  # noqa: E402

DECK = Path(__file__).resolve().parents[1] / "bench" / "pres.sp"

def reading():
    """The deck's own lines from the 1 MHz record to the end of its control section."""
    text = DECK.read_text()
    start = text.index("save i(Vb)")
    end = text.index(".endc", start)
    return text[start:end]


def run(tmp_path, current, conductance="1n", block=None):
    """Vb drives 40 fF, a conductance and a current source; 1 GOhm stands for the DC resistance."""
    deck = f"""* synthetic gate current
Vb b 0 dc 0 sin(0 0.134 1meg)
Cb b 0 40f
Gb b 0 b 0 {conductance}
Ib b 0 {current}
.control
set rdc = 1
{block if block is not None else reading()}
.endc
.end
"""
    try:
        return spice.run("deck", deck, tmp_path)
    except spice.SpiceError:
        return {}


def test_mean_current_gives_the_shift(tmp_path):
    figures = run(tmp_path, "dc 5p")
    assert figures["pres_shift_mv"] == pytest.approx(5.0, rel=0.02)
    assert figures["pres_drift_mv"] < 0.05


def test_shift_is_the_magnitude_either_sign(tmp_path):
    assert run(tmp_path, "dc -5p")["pres_shift_mv"] == pytest.approx(5.0, rel=0.02)


def test_ratio_is_the_worse_peak_in_both_orders(tmp_path):
    # 134 pA at the peaks from 1 nS, offset by 20 pA one way, then the other
    up = run(tmp_path, "dc 20p")["pres_ratio"]
    down = run(tmp_path, "dc -20p")["pres_ratio"]
    assert up == pytest.approx(154 / 114, rel=0.02)
    assert down == pytest.approx(154 / 114, rel=0.02)


def test_drifting_current_gives_no_figure(tmp_path):
    figures = run(tmp_path, "pwl(0 0 500u 0 600u 20p)")
    assert "pres_shift_mv" not in figures


def test_short_record_gives_no_figure(tmp_path):
    block = reading().replace("tran 5n 600u 0 5n", "tran 5n 400u 0 5n")
    assert "pres_shift_mv" not in run(tmp_path, "dc 5p", block=block)


def test_other_grid_gives_no_figure(tmp_path):
    block = reading().replace("tran 5n 600u 0 5n", "tran 4n 600u 0 4n")
    assert "pres_shift_mv" not in run(tmp_path, "dc 5p", block=block)
