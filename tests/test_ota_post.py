"""Excess phase and pole of the ota deck, on responses with a known answer."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import ota_post  # noqa: E402

FREQ = np.logspace(4, 8, 81)


def response(pole=40e6, corner=2e3, gate_share=0.45, sign=1):
    """A transconductor whose gate share passes a high-pass, followed by one pole."""
    s = 2j * math.pi * FREQ
    gate = gate_share * (s / (2 * math.pi * corner)) / (1 + s / (2 * math.pi * corner))
    value = sign * (1 - gate_share + gate) / (1 + s / (2 * math.pi * pole))
    return np.degrees(np.angle(value))


def pole_of(degrees):
    excess = ota_post.excess_phase(FREQ, degrees)
    return 10 / math.tan(math.radians(float(np.interp(7.0, np.log10(FREQ), excess))))


def test_pole_is_found_behind_the_gates_high_pass():
    assert pole_of(response()) == pytest.approx(40, rel=0.01)


def test_first_point_lead_is_not_counted():
    excess = ota_post.excess_phase(FREQ, response(corner=5e3))
    assert excess[0] < -1
    assert pole_of(response(corner=5e3)) == pytest.approx(40, rel=0.01)


def test_inverted_output_gives_the_same_pole():
    assert pole_of(response(sign=-1)) == pytest.approx(40, rel=0.01)


def test_lower_pole_gives_more_lag():
    assert pole_of(response(pole=25e6)) == pytest.approx(25, rel=0.01)
