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


# HOLDING DEVICES

NETLIST = """* cells
.subckt renpilot_bias vdd vss
XR1 vdd vs1 vss rppd w=1u l=92.8u b=0
XR2 vs1 vr vss rppd w=1u l=80.5u b=0
XM1c vp vcq p1 vs1 sg13_lv_pmos w=2u l=0.5u
.ends renpilot_bias
.subckt renpilot_ota vdd vss
XR1 a b vss rppd w=1u l=10u b=0
.ends renpilot_ota
"""


def test_held_offsets_only_the_matching_devices_of_the_cell():
    text, count = temperature.held(NETLIST, ["renpilot_bias"], r"^XR[12]\s", -73)
    assert count == 2
    assert "XR1 vdd vs1 vss rppd w=1u l=92.8u b=0 trise=-73" in text
    assert "XR2 vs1 vr vss rppd w=1u l=80.5u b=0 trise=-73" in text
    assert "XR1 a b vss rppd w=1u l=10u b=0\n" in text
    assert "XM1c vp vcq p1 vs1 sg13_lv_pmos w=2u l=0.5u\n" in text


def test_held_keeps_the_sign_of_the_offset():
    text, _ = temperature.held(NETLIST, ["renpilot_bias"], r"^XM1c\s", 47)
    assert "trise=47" in text
    text, _ = temperature.held(NETLIST, ["renpilot_bias"], r"^XM1c\s", -47)
    assert "trise=-47" in text


def test_held_without_a_match_or_cell_fails():
    with pytest.raises(DriftError):
        temperature.held(NETLIST, ["renpilot_bias"], r"^XQ\s", -73)
    with pytest.raises(DriftError):
        temperature.held(NETLIST, ["renpilot_buffer"], r"^XR1\s", -73)
    with pytest.raises(DriftError):
        temperature.held(NETLIST, ["renpilot_bias"], r"^XR1\s", float("nan"))


def test_held_twice_fails():
    text, _ = temperature.held(NETLIST, ["renpilot_bias"], r"^XR1\s", -73)
    with pytest.raises(DriftError):
        temperature.held(text, ["renpilot_bias"], r"^XR1\s", -73)


def test_with_parameter_sets_only_the_cell_line():
    netlist = NETLIST.replace("XR1 vdd", ".param ktap=0.25 $ tap ratio\nXR1 vdd", 1)
    netlist += ".subckt other a\n.param ktap=0.29\n.ends other\n"
    text = temperature.with_parameter(netlist, "renpilot_bias", "ktap", 0.2415)
    assert ".param ktap=0.2415 $ tap ratio" in text
    assert ".param ktap=0.29\n" in text
    assert ".param ktap=0.25" not in text


def test_with_parameter_needs_exactly_one_line_and_a_number():
    with pytest.raises(DriftError):
        temperature.with_parameter(NETLIST, "renpilot_bias", "ktap", 0.25)
    twice = NETLIST.replace("XR1 vdd", ".param ktap=0.25\n.param ktap=0.3\nXR1 vdd", 1)
    with pytest.raises(DriftError):
        temperature.with_parameter(twice, "renpilot_bias", "ktap", 0.25)
    once = NETLIST.replace("XR1 vdd", ".param ktap=0.25\nXR1 vdd", 1)
    with pytest.raises(DriftError):
        temperature.with_parameter(once, "renpilot_bias", "ktap", float("nan"))
    with pytest.raises(DriftError):
        temperature.with_parameter(once, "renpilot_buffer", "ktap", 0.25)


def test_forced_adds_one_source_inside_the_cell():
    text = temperature.forced(NETLIST, "renpilot_bias", "vcq", "vs1", -0.41)
    lines = text.splitlines()
    index = lines.index("Vhold_vcq vcq vs1 dc -0.41")
    assert lines[index + 1] == ".ends renpilot_bias"
    assert text.count("Vhold_") == 1


def test_forced_needs_the_nets_and_a_number():
    with pytest.raises(DriftError):
        temperature.forced(NETLIST, "renpilot_bias", "vbcn", "vss", 0.3)
    with pytest.raises(DriftError):
        temperature.forced(NETLIST, "renpilot_buffer", "vcq", "vs1", 0.3)
    with pytest.raises(DriftError):
        temperature.forced(NETLIST, "renpilot_bias", "vcq", "vs1", float("inf"))
