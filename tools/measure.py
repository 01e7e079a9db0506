"""Measurements on ngspice results: f0, Q, band limits, tone amplitudes, THD and the trim choice."""

import math

import numpy as np


class MeasureError(Exception):
    pass


# TABLES

def read_table(path, columns):
    """Read a wrdata file: one row a point, `columns` numbers a row."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path}: empty")
    try:
        data = np.array([[float(word) for word in line] for line in lines])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from error
    if data.ndim != 2 or data.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: not a number in the table")
    return data


def _check_sweep(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 5:
        raise MeasureError("sweep too short or ragged")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("not a number in the sweep")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("sweep not increasing")
    return x, y


# BANDPASS RESPONSE

def peak(freq, mag):
    """Centre frequency and peak gain of a bandpass magnitude response.

    A parabola through the three samples around the largest one, in log
    frequency and dB, refines both. A maximum on the first or last point
    means the sweep missed the peak, which is an error.
    """
    freq, mag = _check_sweep(freq, mag)
    if np.any(mag <= 0):
        raise MeasureError("magnitude must be positive")
    index = int(np.argmax(mag))
    if index == 0 or index == len(mag) - 1:
        raise MeasureError("peak at the edge of the sweep")
    x = np.log10(freq[index - 1:index + 2])
    y = 20 * np.log10(mag[index - 1:index + 2])
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return float(freq[index]), float(mag[index])
    top = -b / (2 * a)
    return float(10 ** top), float(10 ** (np.polyval([a, b, c], top) / 20))


def _crossing(freq, level, start, stop, step):
    """Frequency where the response falls through `level` (dB), walking from start."""
    for index in range(start, stop, step):
        nxt = index + step
        if level[index] >= 0 > level[nxt] or level[index] > 0 >= level[nxt]:
            x0, x1 = math.log10(freq[index]), math.log10(freq[nxt])
            fraction = level[index] / (level[index] - level[nxt])
            return 10 ** (x0 + fraction * (x1 - x0))
    raise MeasureError("no -3 dB point inside the sweep")


def quality(freq, mag):
    """Q as f0 over the -3 dB bandwidth."""
    freq, mag = _check_sweep(freq, mag)
    f0, top = peak(freq, mag)
    level = 20 * np.log10(mag / top) + 20 * math.log10(math.sqrt(2))
    index = int(np.argmax(mag))
    low = _crossing(freq, level, index, 0, -1)
    high = _crossing(freq, level, index, len(freq) - 1, 1)
    return f0 / (high - low)


def worst_db(freq, mag, fmin, fmax):
    """Largest gain in dB from fmin to fmax."""
    freq, mag = _check_sweep(freq, mag)
    band = (freq >= fmin * (1 - 1e-9)) & (freq <= fmax * (1 + 1e-9))
    if band.sum() < 2 or freq[0] > fmin * 1.001 or freq[-1] < fmax * 0.999:
        raise MeasureError("sweep does not cover the band")
    if np.any(mag[band] <= 0):
        raise MeasureError("magnitude must be positive")
    return float(20 * np.log10(mag[band].max()))


def at_db(freq, mag, target):
    """Gain in dB at one frequency, interpolated in log frequency."""
    freq, mag = _check_sweep(freq, mag)
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError("frequency outside the sweep")
    if np.any(mag <= 0):
        raise MeasureError("magnitude must be positive")
    return float(np.interp(math.log10(target), np.log10(freq), 20 * np.log10(mag)))


# TRIM CHOICE

def trim_code(f0_high, f0_low, high_nominal=1e6, low_nominal=250e3):
    """Code whose worse range lies closest to nominal, and both errors in %.

    f0_high and f0_low list the centre frequency of each code. On a tie the
    lower code wins, so the choice does not depend on dictionary order.
    """
    if len(f0_high) != len(f0_low) or not f0_high:
        raise MeasureError("trim tables missing or of unequal length")
    best = None
    for code, (high, low) in enumerate(zip(f0_high, f0_low)):
        high_error, low_error = _trim_errors(code, high, low, high_nominal, low_nominal)
        worse = max(high_error, low_error)
        if best is None or worse < best[1]:
            best = (code, worse, high_error, low_error)
    return best[0], best[2], best[3]


def _trim_errors(code, high, low, high_nominal, low_nominal):
    if not (high > 0 and low > 0):
        raise MeasureError(f"code {code}: no centre frequency")
    return 100 * abs(high / high_nominal - 1), 100 * abs(low / low_nominal - 1)


def search_trim(centre, codes=8, start=4, step=1.059, high_target=1e6, low_target=250e3):
    """The code of trim_code, found from few codes.

    centre(code) gives (f0_high, f0_low). f0 rises with the code in both ranges, so the
    worse error of the two is unimodal in the code. The first code's f0 predicts the best
    one by the nominal step ratio; from there the search walks towards the range whose
    error is the worse until the worse error rises. Returns (code, high error %, low
    error %, {code: (f0_high, f0_low)} of the codes visited). A visited table in which f0
    does not rise with the code in either range is an error.
    """
    if not 0 <= start < codes or step <= 1:
        raise MeasureError("trim search: start code outside the range or step not above 1")
    table = {}

    def visit(code):
        if code not in table:
            high, low = centre(code)
            _trim_errors(code, high, low, high_target, low_target)
            table[code] = (high, low)
            ordered = sorted(table)
            for rng in (0, 1):
                values = [table[c][rng] for c in ordered]
                if any(b <= a for a, b in zip(values, values[1:])):
                    raise MeasureError(f"trim search: f0 of range {rng} does not rise with the code "
                                       f"over codes {ordered}")
        return worse_of(code)

    def worse_of(code):
        return max(_trim_errors(code, *table[code], high_target, low_target))

    visit(start)
    high, low = table[start]
    ratio = math.sqrt(high / high_target * low / low_target)
    guess = start - round(math.log(ratio) / math.log(step))
    code = min(codes - 1, max(0, guess))
    worse = visit(code)

    high, low = table[code]
    high_error = high / high_target - 1
    low_error = low / low_target - 1
    above = high_error if abs(high_error) >= abs(low_error) else low_error
    direction = -1 if above > 0 else 1
    while 0 <= code + direction < codes:
        following = visit(code + direction)
        if following > worse:
            break
        code, worse = code + direction, following

    best = min(table, key=lambda c: (worse_of(c), c))
    high_error, low_error = _trim_errors(best, *table[best], high_target, low_target)
    return best, high_error, low_error, dict(table)


# TRANSIENT TONES

def tones(time, value, freqs):
    """Amplitude of each tone in `freqs`, by a least-squares fit with a DC term and a slow drift.

    The drift (a line and a parabola over the window) keeps a settling DC level out of the
    tones. The window should hold whole periods of every tone. Samples may be uneven in time.
    """
    time, value = _check_sweep(time, value)
    if not freqs or any(f <= 0 for f in freqs):
        raise MeasureError("tone frequencies must be positive")
    span = time[-1] - time[0]
    if span * min(freqs) < 0.999:
        raise MeasureError("window shorter than one period of the lowest tone")
    if len(time) < 8 * len(freqs) + 3:
        raise MeasureError("too few samples for the fit")
    centred = (time - time[0]) / span - 0.5
    columns = [np.ones_like(time), centred, centred ** 2]
    for f in freqs:
        columns += [np.sin(2 * math.pi * f * time), np.cos(2 * math.pi * f * time)]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return [float(math.hypot(solution[3 + 2 * k], solution[4 + 2 * k])) for k in range(len(freqs))]


def thd_dbc(time, value, f0, harmonics=5):
    """THD in dBc from the fitted fundamental and harmonics 2 to `harmonics`."""
    if harmonics < 2:
        raise MeasureError("need at least the second harmonic")
    amplitudes = tones(time, value, [f0 * k for k in range(1, harmonics + 1)])
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(sum(a * a for a in amplitudes[1:]))
    if distortion == 0:
        return -300.0
    return 20 * math.log10(distortion / amplitudes[0])


def db(ratio):
    """Amplitude ratio in dB; a ratio that is not positive is an error."""
    if not ratio > 0:
        raise MeasureError("gain must be positive")
    return 20 * math.log10(ratio)


def phase_corner(freq, phase_deg, target=-45.0):
    """First frequency where the phase falls through `target` degrees (a one-pole corner at -45)."""
    freq, phase_deg = _check_sweep(freq, phase_deg)
    above = phase_deg - target
    for index in range(len(freq) - 1):
        if above[index] >= 0 > above[index + 1]:
            x0, x1 = math.log10(freq[index]), math.log10(freq[index + 1])
            fraction = above[index] / (above[index] - above[index + 1])
            return 10 ** (x0 + fraction * (x1 - x0))
    raise MeasureError(f"phase never falls through {target} degrees")


def worst_abs(rows):
    """Largest magnitude over a table's value columns; the first column is the scale."""
    rows = np.atleast_2d(np.asarray(rows, dtype=float))
    if rows.shape[1] < 2 or rows.shape[0] < 1:
        raise MeasureError("no values")
    return float(np.abs(rows[:, 1:]).max())


# TRANSFER CURVES

def slope(x, y):
    """Least-squares slope."""
    x, y = _check_sweep(x, y)
    return float(np.polyfit(x, y, 1)[0])


# SLOW DRIFT UNDER A TONE

def period_means(time, value, freq):
    """Mean of `value` over each whole period of `freq`, as (period centres, means).

    Samples may be uneven; each period is integrated by the trapezoid rule on the samples
    inside it, with its ends interpolated.
    """
    time, value = _check_sweep(time, value)
    if not freq > 0:
        raise MeasureError("tone frequency must be positive")
    period = 1 / freq
    count = int((time[-1] - time[0]) / period + 1e-9)
    if count < 1:
        raise MeasureError("record shorter than one period")
    centres, means = [], []
    for index in range(count):
        start = time[0] + index * period
        stop = start + period
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
        centres.append(start + period / 2)
        means.append(float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / period))
    return np.array(centres), np.array(means)


# STEP RECORDS

def step_spectrum(time, value, step, origin, freq, settle=1e-4):
    """Complex response at `freq` of a system whose record `value` answers an input step of `step`.

    The record must be evenly sampled. Its first difference is the impulse response, placed at
    the later sample of each pair, and a direct DFT with time measured from `origin` (the first
    sample that has seen the step) gives the response. The record must be flat before the
    origin, and its impulse response must have fallen below `settle` of its peak over the last
    tenth of the record, or the record is too short to settle.
    """
    time, value = _check_sweep(time, value)
    freq = np.asarray(freq, dtype=float)
    if not step or not math.isfinite(step):
        raise MeasureError("step size must be finite and not zero")
    if freq.ndim != 1 or len(freq) < 1 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise MeasureError("frequencies must be positive")
    interval = np.diff(time)
    sample = float(np.median(interval))
    if np.any(np.abs(interval / sample - 1) > 1e-6):
        raise MeasureError("record not evenly sampled (a missing or repeated line)")
    if freq.max() >= 0.5 / sample:
        raise MeasureError("frequency above half the sample rate")

    impulse = np.diff(value) / step
    lag = time[1:] - origin
    before = lag < -0.5 * sample
    after = ~before
    if not np.any(before) or after.sum() < 10:
        raise MeasureError("origin outside the record")
    largest = np.abs(impulse[after]).max()
    if largest == 0:
        raise MeasureError("no response to the step")
    if np.abs(impulse[before]).max() > settle * largest:
        raise MeasureError("record moves before the step")
    impulse, lag = impulse[after], lag[after]
    tail = max(2, len(impulse) // 10)
    if np.abs(impulse[-tail:]).max() > settle * largest:
        raise MeasureError("record too short to settle")

    response = np.empty(len(freq), dtype=complex)
    for start in range(0, len(freq), 32):
        block = freq[start:start + 32]
        response[start:start + 32] = np.exp(-2j * math.pi * np.outer(block, lag)) @ impulse
    return response


# SETTLING

def envelope(time, value, freq, start, stop):
    """Amplitude of the tone `freq` over each whole period from start to stop, as (period starts, amplitudes)."""
    time, value = _check_sweep(time, value)
    if not freq > 0:
        raise MeasureError("tone frequency must be positive")
    period = 1 / freq
    count = int((stop - start) / period + 1e-9)
    if count < 1 or start < time[0] or start + count * period > time[-1] * (1 + 1e-12):
        raise MeasureError("no whole period inside the record")
    starts, amplitudes = [], []
    for index in range(count):
        begin = start + index * period
        inside = (time >= begin - 1e-15) & (time <= begin + period + 1e-15)
        starts.append(begin)
        amplitudes.append(tones(time[inside], value[inside], [freq])[0])
    return np.array(starts), np.array(amplitudes)


def settling_time(time, value, final, tolerance):
    """First time after which `value` stays within `tolerance` (a fraction) of `final`.

    Excursions above and below count alike. A record whose last point is still outside has not
    settled, which is an error.
    """
    time, value = _check_sweep(time, value)
    if not final or not math.isfinite(final) or not tolerance > 0:
        raise MeasureError("final value and tolerance must be finite and not zero")
    outside = np.flatnonzero(np.abs(value / final - 1) > tolerance)
    if len(outside) == 0:
        return float(time[0])
    if outside[-1] == len(value) - 1:
        raise MeasureError("not settled by the end of the record")
    return float(time[outside[-1] + 1])


# SPECTRA

def spectrum(time, value):
    """Peak amplitude of each DFT bin of an evenly sampled record, as (frequencies, amplitudes).

    The record is taken as one period of a periodic signal, so every tone should complete
    whole periods in it.
    """
    time, value = _check_sweep(time, value)
    interval = np.diff(time)
    sample = float(np.median(interval))
    if np.any(np.abs(interval / sample - 1) > 1e-6):
        raise MeasureError("record not evenly sampled (a missing or repeated line)")
    count = len(value)
    amplitude = np.abs(np.fft.rfft(value)) * 2 / count
    amplitude[0] /= 2
    if count % 2 == 0:
        amplitude[-1] /= 2
    return np.fft.rfftfreq(count, sample), amplitude


def tone_bin(freq, target):
    """Index of the bin of `spectrum` frequencies `freq` that holds the tone `target` exactly."""
    index = int(round(target / freq[1]))
    if index < 1 or index >= len(freq) or abs(freq[index] - target) > 1e-6 * target:
        raise MeasureError(f"{target:g} Hz is not a bin of the record")
    return index


def largest_line(freq, amplitude, fmin, fmax):
    """Frequency and amplitude of the largest spectral line from fmin to fmax."""
    freq = np.asarray(freq, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if freq.shape != amplitude.shape or not np.all(np.isfinite(amplitude)):
        raise MeasureError("spectrum ragged or not a number")
    band = np.flatnonzero((freq >= fmin) & (freq <= fmax))
    if len(band) < 1:
        raise MeasureError("no line inside the band")
    index = band[np.argmax(amplitude[band])]
    return float(freq[index]), float(amplitude[index])


def band_limit(time, value, fmin, fmax):
    """The record with every bin outside fmin to fmax removed."""
    freq, _ = spectrum(time, value)
    transform = np.fft.rfft(np.asarray(value, dtype=float))
    transform[(freq < fmin) | (freq > fmax)] = 0
    if not np.any(transform):
        raise MeasureError("no bin inside the band")
    return np.fft.irfft(transform, len(value))


def tone_figures(time, value, freq, harmonics=5, band=(10e3, 5e6)):
    """Fundamental amplitude, THD (dBc, harmonics 2 to `harmonics`), noise (V rms in `band`) and SNR (dB).

    The record must hold whole periods of `freq`. Noise is every bin of the band except DC and
    the bins of the fundamental and its harmonics.
    """
    if harmonics < 2:
        raise MeasureError("need at least the second harmonic")
    bins, amplitude = spectrum(time, value)
    fundamental = tone_bin(bins, freq)
    lines = [fundamental * k for k in range(1, harmonics + 1)]
    if lines[-1] >= len(bins):
        raise MeasureError("harmonics above half the sample rate")
    if amplitude[fundamental] <= 0:
        raise MeasureError("no fundamental")
    noise_bins = (bins >= band[0]) & (bins <= band[1])
    noise_bins[0] = False
    noise_bins[lines] = False
    if noise_bins.sum() < 10:
        raise MeasureError("too few noise bins in the band")
    noise = math.sqrt(float(np.sum(amplitude[noise_bins] ** 2)) / 2)
    distortion = math.sqrt(float(np.sum(amplitude[lines[1:]] ** 2)))
    signal = float(amplitude[fundamental])
    thd = 20 * math.log10(distortion / signal) if distortion > 0 else -300.0
    snr = 20 * math.log10(signal / math.sqrt(2) / noise) if noise > 0 else 300.0
    return signal, thd, noise, snr


def level_crossing(x, y, level, last=False):
    """x where y rises through `level`, interpolated in log x; the first rising crossing, or the last.

    x must increase. A curve that never rises through the level is an error.
    """
    x, y = _check_sweep(x, y)
    if np.any(x <= 0):
        raise MeasureError("x must be positive")
    rising = [index for index in range(len(x) - 1) if y[index] < level <= y[index + 1]]
    if not rising:
        raise MeasureError(f"never rises through {level:g}")
    index = rising[-1] if last else rising[0]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return float(10 ** (math.log10(x[index]) + fraction * (math.log10(x[index + 1]) - math.log10(x[index]))))
