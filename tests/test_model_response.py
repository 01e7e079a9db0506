import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import hdl  # noqa: E402
import measure  # noqa: E402
from hdl import HdlError  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 5e-9
START = 8


def biquad_step(f0, q, gain=1.0, samples=20000, step=1e-3, level=0.6):
    """Step record of a bilinear bandpass biquad, pre-warped so that its peak sits at f0."""
    w0 = 2 * math.pi * f0
    k = w0 / math.tan(w0 * STEP / 2)
    bw = w0 / q
    d = k * k + bw * k + w0 * w0
    b0, b2 = gain * bw * k / d, -gain * bw * k / d
    a1, a2 = 2 * (w0 * w0 - k * k) / d, (k * k - bw * k + w0 * w0) / d
    u = np.where(np.arange(samples) > START, step, 0.0)
    y = np.zeros(samples)
    for n in range(2, samples):
        y[n] = b0 * u[n] + b2 * u[n - 2] - a1 * y[n - 1] - a2 * y[n - 2]
    return np.arange(samples) * STEP, level + y


def analyse(time, value, f0, step=1e-3):
    freq = np.logspace(math.log10(f0 / 3), math.log10(3 * f0), 481)
    response = measure.step_spectrum(time, value, step, (START + 1) * STEP, freq)
    mag = np.abs(response)
    return freq, response, measure.peak(freq, mag), measure.quality(freq, mag)


# KNOWN BIQUADS

@pytest.mark.parametrize("f0, q", [(1e6, 2.0), (250e3, 2.0), (1.27e6, 1.6), (320e3, 2.4)])
def test_step_record_gives_f0_and_q(f0, q):
    time, value = biquad_step(f0, q, gain=0.9, samples=int(50 * 2 * q / (2 * math.pi * f0) / STEP))
    freq, response, (found, top), quality = analyse(time, value, f0)
    assert found == pytest.approx(f0, rel=2e-4)
    assert top == pytest.approx(0.9, rel=1e-4)
    assert quality == pytest.approx(q, rel=1e-3)
    # zero phase at the centre, so a record of the wrong sign shows
    assert response[np.argmax(np.abs(response))].real > 0.89


def test_step_record_tells_f0_from_twice_f0():
    time, value = biquad_step(2e6, 2.0)
    _, _, (found, _), _ = analyse(time, value, 1e6)
    assert found == pytest.approx(2e6, rel=1e-3)


def test_inverted_record_has_negative_centre_gain():
    time, value = biquad_step(1e6, 2.0)
    _, response, _, _ = analyse(time, 1.2 - value, 1e6)
    assert response[np.argmax(np.abs(response))].real < -0.99
    _, response, _, _ = analyse(time, value, 1e6, step=-1e-3)
    assert response[np.argmax(np.abs(response))].real < -0.99


def test_step_size_scales_the_gain():
    time, value = biquad_step(1e6, 2.0, step=2e-3)
    _, _, (_, top), _ = analyse(time, value, 1e6)
    assert top == pytest.approx(2.0, rel=1e-4)


# BAD RECORDS

def test_record_too_short_to_settle_fails():
    time, value = biquad_step(250e3, 2.0, samples=2000)
    with pytest.raises(MeasureError, match="settle"):
        analyse(time, value, 250e3)


def test_missing_sample_fails():
    time, value = biquad_step(1e6, 2.0)
    keep = np.ones(len(time), dtype=bool)
    keep[5000] = False
    with pytest.raises(MeasureError, match="evenly"):
        analyse(time[keep], value[keep], 1e6)


def test_movement_before_the_step_fails():
    time, value = biquad_step(1e6, 2.0)
    value[3] += 1e-4
    with pytest.raises(MeasureError, match="before"):
        analyse(time, value, 1e6)


def test_garbled_value_fails():
    time, value = biquad_step(1e6, 2.0)
    value[700] = float("nan")
    with pytest.raises(MeasureError):
        analyse(time, value, 1e6)


def test_flat_record_fails():
    time = np.arange(5000) * STEP
    with pytest.raises(MeasureError, match="no response"):
        analyse(time, np.full(5000, 0.6), 1e6)


# RECORD FILES

def write_record(path, rows, end=None):
    lines = [f"{t:.9e} {v:.12e}" for t, v in rows]
    if end is not False:
        lines.append(f"end {len(rows) if end is None else end}")
    path.write_text("\n".join(lines) + "\n")


def test_read_record(tmp_path):
    path = tmp_path / "good.txt"
    write_record(path, [(0.0, 0.6), (5e-9, 0.61)])
    assert hdl.read_record(path, 2).shape == (2, 2)


def test_record_without_end_line_fails(tmp_path):
    path = tmp_path / "cut.txt"
    write_record(path, [(0.0, 0.6), (5e-9, 0.61)], end=False)
    with pytest.raises(HdlError, match="end line"):
        hdl.read_record(path, 2)


def test_record_with_a_missing_line_fails(tmp_path):
    path = tmp_path / "short.txt"
    write_record(path, [(0.0, 0.6), (5e-9, 0.61)], end=3)
    with pytest.raises(HdlError):
        hdl.read_record(path, 2)


def test_record_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0.0 0.6\n5e-9 0.6x1\nend 2\n")
    with pytest.raises(HdlError, match="unreadable"):
        hdl.read_record(path, 2)
    path.write_text("0.0 0.6\n5e-9\nend 2\n")
    with pytest.raises(HdlError):
        hdl.read_record(path, 2)
    path.write_text("0.0 0.6\n5e-9 nan\nend 2\n")
    with pytest.raises(HdlError):
        hdl.read_record(path, 2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(HdlError):
        hdl.read_record(tmp_path / "absent.txt", 2)


# PARAMETER FILES

def test_params_file_is_read(tmp_path):
    path = tmp_path / "p.svh"
    path.write_text("// values\nlocalparam real STEP = 5e-9;\nlocalparam int  NOISE_SEED = 3;  // seed\n")
    assert hdl.read_params(path) == {"STEP": 5e-9, "NOISE_SEED": 3}


def test_garbled_params_file_fails(tmp_path):
    path = tmp_path / "p.svh"
    path.write_text("localparam real STEP = 5e-9\n")
    with pytest.raises(HdlError):
        hdl.read_params(path)


def test_reference_of_the_ideal_biquad():
    params = hdl.read_params(hdl.MODEL / "params" / "example.svh")
    params.update(GO1_HIGH=0.0, GO2_HIGH=0.0, CP1_HIGH=0.0, BUF_GAIN=1.0, BUF_POLE=1e15,
                  GM1_HIGH=12.6e-6, GM2_HIGH=12.6e-6, C1_HIGH=1e-12, C2_HIGH=4e-12)
    f0, q = hdl.reference_f0_q(params, 0)
    assert f0 == pytest.approx(12.6e-6 / (2 * 1e-12) / (2 * math.pi), rel=1e-4)
    assert q == pytest.approx(2.0, rel=1e-3)
