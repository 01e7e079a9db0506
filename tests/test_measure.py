import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def bandpass(freq, f0, q, gain=1.0):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    return np.abs(gain * s * w0 / q / (s * s + s * w0 / q + w0 * w0))


FREQ = np.logspace(4, 7, 301)


# CENTRE FREQUENCY AND Q

@pytest.mark.parametrize("f0, q", [(1e6, 2.0), (250e3, 2.0), (1.1e6, 1.6), (900e3, 4.0)])
def test_peak_and_q_of_known_bandpass(f0, q):
    mag = bandpass(FREQ, f0, q, gain=0.8)
    found, top = measure.peak(FREQ, mag)
    assert found == pytest.approx(f0, rel=2e-3)
    assert top == pytest.approx(0.8, rel=2e-3)
    assert measure.quality(FREQ, mag) == pytest.approx(q, rel=1e-2)


def test_q_tells_two_from_four():
    assert measure.quality(FREQ, bandpass(FREQ, 1e6, 4.0)) > 3.9
    assert measure.quality(FREQ, bandpass(FREQ, 1e6, 2.0)) < 2.1


def test_peak_at_edge_fails():
    with pytest.raises(MeasureError):
        measure.peak(FREQ, bandpass(FREQ, 20e6, 2.0))


def test_no_band_edge_fails():
    freq = np.logspace(5.9, 6.1, 21)
    with pytest.raises(MeasureError):
        measure.quality(freq, bandpass(freq, 1e6, 2.0))


def test_garbled_sweep_fails():
    mag = bandpass(FREQ, 1e6, 2.0)
    mag[50] = float("nan")
    with pytest.raises(MeasureError):
        measure.peak(FREQ, mag)
    with pytest.raises(MeasureError):
        measure.peak(FREQ[::-1], bandpass(FREQ, 1e6, 2.0)[::-1])


# BAND LIMITS

def test_worst_db_finds_either_end():
    freq = np.logspace(4, 7, 31)
    rising = 1e-3 * freq / 1e4
    assert measure.worst_db(freq, rising, 1e4, 2e6) == pytest.approx(20 * math.log10(0.2), abs=0.05)
    falling = rising[::-1].copy()
    top = falling[(freq >= 1e4) & (freq <= 2e6)].max()
    assert measure.worst_db(freq, falling, 1e4, 2e6) == pytest.approx(20 * math.log10(top))


def test_worst_db_needs_the_band():
    freq = np.logspace(5, 7, 31)
    with pytest.raises(MeasureError):
        measure.worst_db(freq, np.ones_like(freq), 1e4, 2e6)


def test_at_db_interpolates():
    freq = np.logspace(4, 7, 31)
    assert measure.at_db(freq, freq / 1e6, 1e6) == pytest.approx(0.0, abs=1e-6)
    assert measure.at_db(freq, freq / 1e6, 2e5) == pytest.approx(20 * math.log10(0.2), abs=0.01)


# TRIM CHOICE

def test_trim_picks_the_smaller_worse_error():
    # code 1 is better in the high range, code 2 in the low range; code 2 has the smaller worse error
    high = [0.8e6, 0.98e6, 1.06e6, 1.2e6]
    low = [0.2e6, 0.23e6, 0.255e6, 0.3e6]
    assert measure.trim_code(high, low)[0] == 2
    # same errors with the ranges swapped
    assert measure.trim_code([f * 4 for f in low], [f / 4 for f in high])[0] == 2


def test_trim_reports_signless_errors():
    code, high_error, low_error = measure.trim_code([1.05e6], [0.24e6])
    assert (code, high_error, low_error) == (0, pytest.approx(5.0), pytest.approx(4.0))


def test_trim_tie_takes_lower_code():
    assert measure.trim_code([1.25e6, 0.75e6], [0.25e6, 0.25e6])[0] == 0


def test_trim_missing_input_fails():
    with pytest.raises(MeasureError):
        measure.trim_code([], [])
    with pytest.raises(MeasureError):
        measure.trim_code([1e6, 1e6], [0.25e6])
    with pytest.raises(MeasureError):
        measure.trim_code([1e6, 0.0], [0.25e6, 0.25e6])



# TRIM SEARCH

def _table(bottom_high, bottom_low, step=1.059, codes=8):
    return ([bottom_high * step ** code for code in range(codes)],
            [bottom_low * step ** code for code in range(codes)])


def _search(high, low, **options):
    visited = []

    def centre(code):
        visited.append(code)
        return high[code], low[code]

    return measure.search_trim(centre, **options), visited


@pytest.mark.parametrize("best", range(8))
def test_search_finds_known_code_from_few(best):
    # code `best` sits 1% above nominal in the high range and 0.5% below in the low one
    high, low = _table(1.01e6 / 1.059 ** best, 0.995 * 250e3 / 1.059 ** best)
    (code, high_error, low_error, table), visited = _search(high, low)
    assert code == best == measure.trim_code(high, low)[0]
    assert (high_error, low_error) == (pytest.approx(1.0), pytest.approx(0.5))
    assert len(set(visited)) <= 4
    assert set(table) == set(visited)


def test_search_agrees_with_full_table():
    # uneven steps of 4 to 8% and a range offset, from every start code
    rng = np.random.default_rng(7)
    for _ in range(300):
        steps = rng.uniform(1.04, 1.08, size=7)
        high = list(rng.uniform(0.7e6, 1.0e6) * np.concatenate([[1], np.cumprod(steps)]))
        low = list(np.array(high) / 4 * rng.uniform(0.97, 1.03))
        for start in range(8):
            assert _search(high, low, start=start)[0][0] == measure.trim_code(high, low)[0]


def test_search_tie_takes_lower_code_from_either_side():
    # codes 2 and 3 lie 3% below and above nominal in both ranges
    high = [0.87e6, 0.92e6, 0.97e6, 1.03e6, 1.09e6, 1.15e6, 1.21e6, 1.27e6]
    low = [f / 4 for f in high]
    assert measure.trim_code(high, low)[0] == 2
    for start in range(8):
        assert _search(high, low, start=start)[0][0] == 2


def test_search_follows_the_worse_range_in_both_orders():
    # at code 4 the high range is on nominal and the low range 6% low: the worse range wins, code 5
    high = [1e6 * 1.059 ** (code - 4) for code in range(8)]
    low = [0.94 * 250e3 * 1.059 ** (code - 4) for code in range(8)]
    assert _search(high, low)[0][0] == 5 == measure.trim_code(high, low)[0]
    # the same errors with the ranges' roles swapped
    assert _search([f * 4 for f in low], [f / 4 for f in high])[0][0] == 5


def test_search_moves_down_when_high_and_up_when_low():
    high, low = _table(1.2e6, 0.3e6)          # every code too high: code 0
    assert _search(high, low)[0][0] == 0
    high, low = _table(0.5e6, 0.125e6)        # every code too low: code 7
    assert _search(high, low)[0][0] == 7


def test_search_target_below_nominal():
    # a 1% lower target moves the choice from code 4 to code 3 on a table 0.5% high at code 4
    high, low = _table(1.005e6 / 1.059 ** 4, 1.005 * 250e3 / 1.059 ** 4)
    assert _search(high, low)[0][0] == 4
    chosen = _search(high, low, high_target=0.97e6, low_target=0.97 * 250e3)[0][0]
    assert chosen == 3


def test_search_non_monotonic_table_fails():
    high, low = _table(0.8e6, 0.2e6)
    high[3], high[4] = high[4], high[3]
    low[3], low[4] = low[4], low[3]
    with pytest.raises(MeasureError):
        _search(high, low)


def test_search_missing_or_garbled_input_fails():
    high, low = _table(0.8e6, 0.2e6)
    for bad in (0.0, float("nan"), -1.0):
        broken = list(low)
        broken[4] = bad
        with pytest.raises(MeasureError):
            _search(high, broken)
    with pytest.raises(MeasureError):
        _search(high, low, start=8)
    with pytest.raises(MeasureError):
        _search(high, low, step=0.95)


# TONES AND THD

def test_tones_of_known_mixture():
    time = np.linspace(0, 16e-6, 4001)
    value = 0.6 + 0.3 * np.sin(2 * math.pi * 1e6 * time + 0.4) - 0.1 * np.cos(2 * math.pi * 125e3 * time)
    pilot, interferer = measure.tones(time, value, [1e6, 125e3])
    assert pilot == pytest.approx(0.3, rel=1e-4)
    assert interferer == pytest.approx(0.1, rel=1e-4)


def test_tones_ignore_a_settling_level():
    time = np.linspace(0, 16e-6, 4001)
    settling = 0.6 - 0.05 * np.exp(-time / 10e-6)
    value = settling + 0.02 * np.sin(2 * math.pi * 125e3 * time) + 0.2 * np.sin(2 * math.pi * 1e6 * time)
    interferer, pilot = measure.tones(time, value, [125e3, 1e6])
    assert interferer == pytest.approx(0.02, rel=0.02)
    assert pilot == pytest.approx(0.2, rel=1e-3)


def test_tones_on_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 8e-6, 3000))
    value = 0.05 * np.sin(2 * math.pi * 1e6 * time)
    assert measure.tones(time, value, [1e6])[0] == pytest.approx(0.05, rel=1e-3)


def test_tones_window_too_short_fails():
    time = np.linspace(0, 4e-6, 1001)
    with pytest.raises(MeasureError):
        measure.tones(time, np.sin(2 * math.pi * 125e3 * time), [125e3])


def test_thd_of_known_harmonics():
    time = np.linspace(0, 10e-6, 5001)
    f0 = 1e6
    value = (np.sin(2 * math.pi * f0 * time) + 0.0316 * np.sin(4 * math.pi * f0 * time)
             + 0.01 * np.sin(6 * math.pi * f0 * time + 1.0))
    expected = 20 * math.log10(math.hypot(0.0316, 0.01))
    assert measure.thd_dbc(time, value, f0) == pytest.approx(expected, abs=0.05)
    # half the fundamental: the real one is taken for a harmonic
    assert measure.thd_dbc(time, value, f0 / 2) > 20


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e4 2.0e-1\n 2.0e4 3.0e-1\n")
    assert measure.read_table(good, 2).shape == (2, 2)
    bad = tmp_path / "bad.txt"
    bad.write_text(" 1.0e4 nan\n")
    with pytest.raises(MeasureError):
        measure.read_table(bad, 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e4 abc\n")
    with pytest.raises(MeasureError):
        measure.read_table(garbled, 2)
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "missing.txt", 2)
    with pytest.raises(MeasureError):
        measure.read_table(good, 3)


def test_db():
    assert measure.db(10.0) == pytest.approx(20.0)
    assert measure.db(0.5) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        measure.db(0.0)
    with pytest.raises(MeasureError):
        measure.db(-1.0)


# QUASI-FLOATING GATE CORNER

def test_phase_corner_of_one_pole():
    freq = np.logspace(0, 6, 121)
    for corner in (300.0, 1.5e3, 40e3):
        phase = -np.degrees(np.arctan(freq / corner))
        assert measure.phase_corner(freq, phase) == pytest.approx(corner, rel=0.01)


def test_phase_corner_needs_a_crossing():
    freq = np.logspace(0, 6, 121)
    with pytest.raises(MeasureError):
        measure.phase_corner(freq, -np.degrees(np.arctan(freq / 1e8)))
    with pytest.raises(MeasureError):
        measure.phase_corner(freq, np.degrees(np.arctan(freq / 1e3)))


def test_worst_abs_either_sign_and_order():
    assert measure.worst_abs([[0, 0.003, -0.007], [1, 0.001, 0.002]]) == pytest.approx(0.007)
    assert measure.worst_abs([[0, -0.007, 0.003]]) == pytest.approx(0.007)
    with pytest.raises(MeasureError):
        measure.worst_abs([[0]])


# TRANSFER CURVES

def test_slope_sign():
    x = np.linspace(-1, 1, 11)
    assert measure.slope(x, -3 * x + 1) == pytest.approx(-3)
    assert measure.slope(x, 2 * x) == pytest.approx(2)


def test_period_means_remove_the_tone_and_keep_a_ramp():
    f0 = 1e6
    time = np.linspace(0, 20e-6, 20 * 97 + 1)
    drift = 5e3 * time                      # 5 mV per us
    value = 0.6 + drift + 0.2 * np.sin(2 * np.pi * f0 * time)
    centres, means = measure.period_means(time, value, f0)
    assert len(centres) == 20
    assert means == pytest.approx(0.6 + 5e3 * centres, abs=1e-5)
    # a falling ramp gives a falling mean, so the sign of a drift is kept
    _, falling = measure.period_means(time, 0.6 - drift, f0)
    assert falling[-1] < falling[0]
    # twice the tone frequency halves the period and doubles the count
    assert len(measure.period_means(time, value, 2 * f0)[0]) == 40


def test_period_means_refuse_short_or_bad_records():
    time = np.linspace(0, 0.5e-6, 50)
    with pytest.raises(measure.MeasureError):
        measure.period_means(time, np.zeros(50), 1e6)
    with pytest.raises(measure.MeasureError):
        measure.period_means(time, np.zeros(50), 0)
    with pytest.raises(measure.MeasureError):
        measure.period_means(time[::-1], np.zeros(50), 1e7)
