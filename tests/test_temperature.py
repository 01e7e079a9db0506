import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import temperature  # noqa: E402
from temperature import DriftError  # noqa: E402

HEADER = """* run at tt, 1.2 V, 27 C
.lib /models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
"""


# HEADER

def test_header_keeps_process_and_supply():
    text = temperature.header_at(HEADER, -20)
    assert ".temp -20\n" in text
    assert ".temp 27" not in text
    assert ".param vdd=1.2" in text
    assert "mos_tt" in text


def test_header_without_temperature_fails():
    with pytest.raises(DriftError):
        temperature.header_at(HEADER.replace(".temp 27\n", ""), 100)


def test_header_with_two_temperatures_fails():
    with pytest.raises(DriftError):
        temperature.header_at(HEADER + ".TEMP 50\n", 100)


def test_header_needs_a_number():
    with pytest.raises(DriftError):
        temperature.header_at(HEADER, float("nan"))


# DRIFT

def test_drift_of_the_first_cut():
    assert temperature.drift_pct(985e3, 892e3) == pytest.approx(-9.442, abs=1e-3)
    assert temperature.drift_pct(985e3, 1077e3) == pytest.approx(9.340, abs=1e-3)


def test_drift_sign_follows_the_change():
    assert temperature.drift_pct(1e6, 1.02e6) == pytest.approx(2.0)
    assert temperature.drift_pct(1e6, 0.98e6) == pytest.approx(-2.0)
    assert temperature.drift_pct(1e6, 2e6) == pytest.approx(100.0)


@pytest.mark.parametrize("reference, value", [(0, 1e6), (1e6, 0), (-1e6, 1e6), (1e6, float("nan"))])
def test_missing_centre_frequency_fails(reference, value):
    with pytest.raises(DriftError):
        temperature.drift_pct(reference, value)


# WORST

def test_worst_takes_the_larger_magnitude_in_either_order():
    assert temperature.worst_drift([-5.0, 3.0]) == 5.0
    assert temperature.worst_drift([3.0, -5.0]) == 5.0
    assert temperature.worst_drift([-2.0, 4.0]) == 4.0
    assert temperature.worst_drift([4.0, -2.0]) == 4.0


def test_worst_of_nothing_fails():
    with pytest.raises(DriftError):
        temperature.worst_drift([])
    with pytest.raises(DriftError):
        temperature.worst_drift([1.0, math.inf])
