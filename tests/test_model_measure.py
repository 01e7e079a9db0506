import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402
import model_records  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 5e-9


# SETTLING

def settling_tone(freq, final, start_amplitude, tau, span):
    time = np.arange(int(span / STEP)) * STEP
    amplitude = final + (start_amplitude - final) * np.exp(-time / tau)
    return time, 0.6 + amplitude * np.sin(2 * math.pi * freq * time)


def test_envelope_follows_the_amplitude():
    time, value = settling_tone(1e6, 0.02, 0.0, 5e-6, 40e-6)
    starts, amplitudes = measure.envelope(time, value, 1e6, 0.0, time[-1])
    assert len(starts) == 39
    expected = 0.02 * (1 - np.exp(-(starts + 0.5e-6) / 5e-6))
    # one period's fit lags a fast rise, so the first periods are left out
    assert np.allclose(amplitudes[3:], expected[3:], rtol=0.01)
    assert amplitudes[0] < 0.2 * amplitudes[-1]


def test_envelope_needs_a_whole_period():
    time, value = settling_tone(250e3, 0.02, 0.0, 5e-6, 3e-6)
    with pytest.raises(MeasureError):
        measure.envelope(time, value, 250e3, 0.0, 3e-6)


@pytest.mark.parametrize("start_amplitude", [0.0, 0.04])
def test_settling_from_below_and_above(start_amplitude):
    # 1% of the final amplitude is left after ln(100) time constants, from either side
    time = np.linspace(0, 100e-6, 10001)
    value = 0.02 + (start_amplitude - 0.02) * np.exp(-time / 5e-6)
    assert measure.settling_time(time, value, 0.02, 0.01) == pytest.approx(5e-6 * math.log(100), abs=2e-8)


def test_settling_takes_the_last_excursion_either_way():
    time = np.linspace(0, 10, 11)
    value = np.ones(11)
    value[3] = 1.05
    value[6] = 0.95
    assert measure.settling_time(time, value, 1.0, 0.01) == 7.0
    value[6], value[3] = 1.05, 0.95
    assert measure.settling_time(time, value, 1.0, 0.01) == 7.0
    value[8] = 1.02
    assert measure.settling_time(time, value, 1.0, 0.01) == 9.0
    assert measure.settling_time(time, value, 1.0, 0.06) == 0.0


def test_settling_not_reached_fails():
    time = np.linspace(0, 10, 11)
    value = np.ones(11)
    value[-1] = 1.5
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling_time(time, value, 1.0, 0.01)
    value[-1] = float("nan")
    with pytest.raises(MeasureError):
        measure.settling_time(time, value, 1.0, 0.01)
    with pytest.raises(MeasureError):
        measure.settling_time(time, np.ones(11), 0.0, 0.01)


# SPECTRA, THD AND SNR

def tone_record(count=20000, freq=1.28e6, amplitude=0.1, harmonics=(), noise=0.0, seed=3):
    time = np.arange(count) * STEP
    value = 0.6 + amplitude * np.sin(2 * math.pi * freq * time + 0.3)
    for order, level in harmonics:
        value += level * np.cos(2 * math.pi * order * freq * time)
    if noise:
        value += np.random.default_rng(seed).normal(0, noise, count)
    return time, value


def test_spectrum_of_a_known_tone():
    time, value = tone_record(harmonics=[(3, 1e-3)])
    freq, amplitude = measure.spectrum(time, value)
    assert freq[1] == pytest.approx(10e3)
    assert amplitude[0] == pytest.approx(0.6)
    assert amplitude[128] == pytest.approx(0.1, rel=1e-9)
    assert amplitude[384] == pytest.approx(1e-3, rel=1e-9)
    assert measure.largest_line(freq, amplitude, 2e6, 5e6) == pytest.approx((3.84e6, 1e-3))


def test_spectrum_of_an_uneven_record_fails():
    time, value = tone_record()
    with pytest.raises(MeasureError, match="evenly"):
        measure.spectrum(np.delete(time, 500), np.delete(value, 500))


def test_largest_line_either_order():
    freq = np.array([0.4e6, 0.6e6, 1.0e6, 1.5e6, 2.5e6])
    assert measure.largest_line(freq, [9, 1, 3, 2, 9], 0.5e6, 2e6) == (1.0e6, 3.0)
    assert measure.largest_line(freq, [9, 3, 1, 2, 9], 0.5e6, 2e6) == (0.6e6, 3.0)
    assert measure.largest_line(freq, [9, 1, 2, 3, 9], 0.5e6, 2e6) == (1.5e6, 3.0)
    with pytest.raises(MeasureError):
        measure.largest_line(freq, [9, 1, 2, 3, 9], 3e6, 4e6)
    with pytest.raises(MeasureError):
        measure.largest_line(freq, [9, 1, float("nan"), 3, 9], 0.5e6, 2e6)


def test_band_limit_keeps_only_the_band():
    time = np.arange(20000) * STEP
    inside = 1e-3 * np.sin(2 * math.pi * 1e6 * time)
    outside = 0.1 * np.sin(2 * math.pi * 10e6 * time) + 0.05 * np.sin(2 * math.pi * 100e3 * time)
    limited = measure.band_limit(time, inside + outside + 0.6, 0.5e6, 2e6)
    assert np.abs(limited - inside).max() < 1e-12


def test_tone_figures_of_known_tone():
    time, value = tone_record(harmonics=[(2, 1e-3), (3, 2e-3), (5, 0.5e-3)], noise=1e-3)
    signal, thd, noise, snr = measure.tone_figures(time, value, 1.28e6)
    assert signal == pytest.approx(0.1, rel=1e-3)
    assert thd == pytest.approx(20 * math.log10(math.sqrt(1 + 4 + 0.25) * 1e-2), abs=0.05)
    # white noise of 1 mV rms over the 100 MHz Nyquist band, 10 kHz to 5 MHz of it
    assert noise == pytest.approx(1e-3 * math.sqrt(4.99e6 / 100e6), rel=0.05)
    assert snr == pytest.approx(20 * math.log10(signal / math.sqrt(2) / noise), abs=1e-9)
    assert snr == pytest.approx(49.9, abs=0.3)


def test_tone_figures_tell_twice_the_distortion():
    time, value = tone_record(harmonics=[(3, 2e-3)])
    thd = measure.tone_figures(time, value, 1.28e6)[1]
    time, value = tone_record(harmonics=[(3, 4e-3)])
    assert measure.tone_figures(time, value, 1.28e6)[1] - thd == pytest.approx(6.02, abs=0.01)


def test_tone_figures_need_the_tone_on_a_bin():
    time, value = tone_record()
    with pytest.raises(MeasureError, match="bin"):
        measure.tone_figures(time, value, 1.285e6)
    value[100] = float("nan")
    with pytest.raises(MeasureError):
        measure.tone_figures(time, value, 1.28e6)


# CROSSINGS

def test_level_crossing_first_and_last():
    amplitude = np.array([1e-3, 1e-2, 1e-1, 1.0, 10.0])
    thd = np.array([-20.0, -40.0, -60.0, -40.0, -20.0])
    assert measure.level_crossing(amplitude, thd, -30.0, last=True) == pytest.approx(10 ** 0.5)
    assert measure.level_crossing(amplitude, thd, -50.0) == pytest.approx(10 ** -0.5)
    snr = np.array([-20.0, 0.0, 20.0, 40.0, 60.0])
    assert measure.level_crossing(amplitude, snr, 0.0) == pytest.approx(1e-2)
    assert measure.level_crossing(amplitude, snr, 10.0) == pytest.approx(10 ** -1.5)


def test_level_crossing_missing_fails():
    amplitude = np.array([1e-3, 1e-2, 1e-1])
    with pytest.raises(MeasureError):
        measure.level_crossing(amplitude, [-60.0, -50.0, -40.0], -32.0, last=True)
    with pytest.raises(MeasureError):
        measure.level_crossing(amplitude, [0.0, -10.0, -20.0], -5.0)
    with pytest.raises(MeasureError):
        measure.level_crossing(amplitude[::-1], [-60.0, -50.0, -40.0], -45.0)


# SWITCH RECORD

def switch_record(tau, ready_at, span=100e-6, freq=1e6):
    """Columns of tb_switch after a request at 10 us: the pilot settles with `tau`, READY rises at `ready_at`."""
    time = np.arange(int(span / STEP)) * STEP
    edge = int(round(10e-6 / STEP))
    after = np.clip(time - time[edge], 0, None)
    amplitude = np.where(time < time[edge], 0.01, 0.02 - 0.01 * np.exp(-after / tau))
    vout = 0.6 + amplitude * np.sin(2 * math.pi * freq * time)
    vin = 0.6 + 0.025 * np.sin(2 * math.pi * freq * time)
    ready = ((time < time[edge] + 0.3e-6) | (time >= time[edge] + ready_at)).astype(float)
    zeros = np.zeros_like(time)
    return np.column_stack([time, vout, vin, zeros + 1.2, zeros, zeros, ready, zeros]), edge


def test_switch_change_settled_before_ready():
    data, edge = switch_record(tau=1e-6, ready_at=25e-6)
    ready_rise, settled, gain, failures = model_records.switch_change(data, edge, len(data), edge, 0)
    assert ready_rise == pytest.approx(25e-6, abs=STEP)
    assert 4e-6 <= settled <= 6e-6  # ln(100) = 4.6 time constants, to a period
    assert gain == pytest.approx(20 * math.log10(0.8), abs=0.01)
    assert failures == []


def test_switch_change_ready_too_early_fails():
    data, edge = switch_record(tau=6e-6, ready_at=20e-6)
    ready_rise, settled, _, failures = model_records.switch_change(data, edge, len(data), edge, 0)
    assert settled > ready_rise
    assert failures == ["READY rose before the pilot had settled"]


def test_switch_change_without_ready_fails():
    data, edge = switch_record(tau=1e-6, ready_at=25e-6)
    data[:, 6] = 1.0
    assert model_records.switch_change(data, edge, len(data), edge, 0)[3] == ["READY did not fall"]
    data[:, 6] = 0.0
    assert model_records.switch_change(data, edge, len(data), edge, 0)[3] == ["READY did not rise"]
