import math

import numpy as np

SAMPLES_PER_PERIOD = 64
STOP_LOW = 1.5
STOP_HIGH = 10.0


def _vector(name, values, complex_ok=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _pair(x_name, x, y_name, y, complex_ok=False, minimum=2):
    x = _vector(x_name, x)
    y = _vector(y_name, y, complex_ok)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    if x.size < minimum:
        raise ValueError(f"{x_name} needs at least {minimum} points")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{x_name} must be strictly increasing")
    return x, y


def _positive(name, value):
    if value is None or not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def _frequency_response(freq, gain_db):
    freq, gain_db = _pair("freq", freq, "gain_db", gain_db)
    if freq[0] <= 0:
        raise ValueError("freq must be positive for log interpolation")
    return freq, gain_db


def _interpolate_log(freq, gain_db, f):
    return float(np.interp(math.log(f), np.log(freq), gain_db))


def gain_at(freq, gain_db, f):
    freq, gain_db = _frequency_response(freq, gain_db)
    f = _positive("f", f)
    if not freq[0] <= f <= freq[-1] * (1 + 1e-9):
        raise ValueError(f"{f:g} Hz lies outside the record {freq[0]:g}..{freq[-1]:g} Hz")
    return _interpolate_log(freq, gain_db, min(f, freq[-1]))


def cutoff(freq, gain_db):
    freq, gain_db = _frequency_response(freq, gain_db)
    top = int(np.argmax(gain_db))
    level = gain_db[top] - 3.0
    below = np.flatnonzero(gain_db[top:] < level)
    if below.size == 0:
        raise ValueError("the response never falls 3 dB below its maximum")
    index = top + int(below[0])
    x0, x1 = math.log(freq[index - 1]), math.log(freq[index])
    y0, y1 = gain_db[index - 1], gain_db[index]
    return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def bandpass_peak(freq, magnitude):
    """Centre frequency and Q of a band-pass magnitude (linear), from its -3 dB points."""
    freq, magnitude = _pair("freq", freq, "magnitude", magnitude, minimum=3)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(magnitude) - 1) or magnitude[peak] <= 0:
        raise ValueError("no band-pass peak inside the sweep")
    half = magnitude[peak] / math.sqrt(2)
    if magnitude[0] > half or magnitude[-1] > half:
        raise ValueError("the sweep does not reach both -3 dB points")
    low = float(np.interp(half, magnitude[:peak + 1], freq[:peak + 1]))
    high = float(np.interp(-half, -magnitude[peak:], freq[peak:]))
    centre = math.sqrt(low * high)
    return centre, centre / (high - low)


def _band(freq, gain_db, low, high):
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9):
        raise ValueError(f"the record {freq[0]:g}..{freq[-1]:g} Hz does not cover "
                         f"{low:g}..{high:g} Hz")
    low, high = max(low, freq[0]), min(high, freq[-1])
    inside = (freq > low) & (freq < high)
    return np.concatenate([[_interpolate_log(freq, gain_db, low)], gain_db[inside],
                           [_interpolate_log(freq, gain_db, high)]])


def ripple(freq, gain_db, fp):
    freq, gain_db = _frequency_response(freq, gain_db)
    passband = _band(freq, gain_db, freq[0], _positive("fp", fp))
    return float(passband.max() - passband.min())


def stopband(freq, gain_db, fp):
    freq, gain_db = _frequency_response(freq, gain_db)
    fp = _positive("fp", fp)
    peak = _band(freq, gain_db, freq[0], fp).max()
    return float(peak - _band(freq, gain_db, STOP_LOW * fp, STOP_HIGH * fp).max())


# tone analysis

def _resample(t, y, start, end, f_high):
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or end > t[-1] + slack:
        raise ValueError(f"window {start:g}..{end:g} s lies outside the record "
                         f"{t[0]:g}..{t[-1]:g} s")
    points = max(256, int(math.ceil(SAMPLES_PER_PERIOD * (end - start) * f_high)))
    grid = start + (end - start) * np.arange(points) / points
    return grid, np.interp(grid, t, y)


def _window(t, periods, f, window):
    if window is not None:
        try:
            start, end = (float(x) for x in window)
        except (TypeError, ValueError):
            raise ValueError(f"window must be a (start, end) pair, got {window!r}") from None
        if not end > start:
            raise ValueError("window end must follow its start")
        return start, end
    if periods is None or int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, got {periods!r}")
    return t[-1] - periods / f, t[-1]


def _whole(duration, f, name):
    cycles = duration * f
    if abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1.0) or round(cycles) < 1:
        raise ValueError(f"the window holds {cycles:.6f} periods of {name}, not a whole number")


def _bin(grid, samples, f):
    return 2.0 / grid.size * abs(np.sum(samples * np.exp(-2j * math.pi * f * grid)))


def tone_amplitude(t, y, f, periods=None, window=None):
    t, y = _pair("t", t, "y", y)
    f = _positive("f", f)
    start, end = _window(t, periods, f, window)
    _whole(end - start, f, "the tone")
    grid, samples = _resample(t, y, start, end, f)
    return _bin(grid, samples, f)


def hd3(t, y, f, periods=None, window=None):
    t, y = _pair("t", t, "y", y)
    f = _positive("f", f)
    start, end = _window(t, periods, f, window)
    _whole(end - start, f, "the tone")
    grid, samples = _resample(t, y, start, end, 3 * f)
    fundamental = _bin(grid, samples, f)
    if fundamental <= 1e-9 * np.abs(samples).max():
        raise ValueError("the record holds no fundamental")
    return 20 * math.log10(max(_bin(grid, samples, 3 * f), 1e-300) / fundamental)


def rejection_db(t, y, f_pass, f_stop, periods=None, window=None):
    t, y = _pair("t", t, "y", y)
    f_pass = _positive("f_pass", f_pass)
    f_stop = _positive("f_stop", f_stop)
    start, end = _window(t, periods, min(f_pass, f_stop), window)
    _whole(end - start, f_pass, "the passband tone")
    _whole(end - start, f_stop, "the stopband tone")
    grid, samples = _resample(t, y, start, end, max(f_pass, f_stop))
    passed, stopped = _bin(grid, samples, f_pass), _bin(grid, samples, f_stop)
    if passed <= 1e-9 * np.abs(samples).max():
        raise ValueError("the record holds no passband tone")
    return 20 * math.log10(passed / max(stopped, 1e-300))


def cycle_amplitudes(t, y, f, t_start=None):
    t, y = _pair("t", t, "y", y)
    f = _positive("f", f)
    start = t[0] if t_start is None else float(t_start)
    period = 1.0 / f
    if t[-1] - start < period:
        raise ValueError("the record is shorter than one period after its start")
    steps = int(math.floor((t[-1] - start) * f * SAMPLES_PER_PERIOD + 1e-9))
    grid = start + np.arange(steps + 1) * period / SAMPLES_PER_PERIOD
    samples = np.interp(grid, t, y) * np.exp(-2j * math.pi * f * grid)

    # trapezoid sum over each one-period window, so each window holds exactly one period
    weights = np.concatenate([[0.0], np.cumsum((samples[1:] + samples[:-1]) / 2)])
    sums = weights[SAMPLES_PER_PERIOD:] - weights[:-SAMPLES_PER_PERIOD]
    return grid[:sums.size], 2.0 / SAMPLES_PER_PERIOD * np.abs(sums)


def wakeup_time(t, y, f, reference_amplitude, tolerance=0.06, t_enable=None):
    reference_amplitude = _positive("reference_amplitude", reference_amplitude)
    tolerance = _positive("tolerance", tolerance)
    t_vector = _vector("t", t)
    t_enable = t_vector[0] if t_enable is None else float(t_enable)
    if not t_vector[0] <= t_enable < t_vector[-1]:
        raise ValueError("t_enable lies outside the record")
    starts, amplitudes = cycle_amplitudes(t, y, f, t_enable)
    bad = np.flatnonzero(np.abs(amplitudes / reference_amplitude - 1) > tolerance)
    if bad.size == 0:
        return 0.0
    if bad[-1] == starts.size - 1:
        raise ValueError("the tone amplitude is still outside its tolerance at the end of the record")
    return float(starts[bad[-1] + 1] - t_enable)


def settle_time(t, v, final, band, t_start=None):
    t, v = _pair("t", t, "v", v)
    band = _positive("band", band)
    if final is None or not np.isfinite(final):
        raise ValueError(f"final must be a finite number, got {final!r}")
    t_start = t[0] if t_start is None else float(t_start)
    if not t[0] <= t_start < t[-1]:
        raise ValueError("t_start lies outside the record")
    error = np.abs(v - final)
    after = np.flatnonzero(t >= t_start)
    outside = after[error[after] >= band]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == t.size - 1:
        raise ValueError("the signal is still outside its band at the end of the record")
    t0, t1, e0, e1 = t[last], t[last + 1], error[last], error[last + 1]
    crossing = t0 + (e0 - band) * (t1 - t0) / (e0 - e1)
    return float(max(crossing, t_start) - t_start)


def phase_margin(freq, loop_gain_complex):
    freq, loop = _pair("freq", freq, "loop_gain_complex", loop_gain_complex, complex_ok=True)
    if freq[0] <= 0:
        raise ValueError("freq must be positive for log interpolation")
    if np.any(loop == 0):
        raise ValueError("loop gain holds zeros")
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossings = np.flatnonzero(np.sign(magnitude[:-1]) * np.sign(magnitude[1:]) <= 0)
    crossings = [i for i in crossings if magnitude[i] != magnitude[i + 1]]
    if not crossings:
        raise ValueError("the loop gain never crosses unity")
    margins = []
    for i in crossings:
        fraction = magnitude[i] / (magnitude[i] - magnitude[i + 1])
        at = phase[i] + fraction * (phase[i + 1] - phase[i])
        margins.append((180.0 + at + 180.0) % 360.0 - 180.0)
    return float(min(margins))


def rational_fit(freq, response, poles=3, zeros=1, iterations=20):
    """Poles of a rational fit to a complex response (Sanathanan-Koerner iteration).

    Frequencies are scaled by their geometric mean before the fit, and the poles returned in
    rad/s. The fit is linear in the coefficients once each step divides by the last
    denominator, which removes the low-frequency bias of Levy's method.
    """
    freq, response = _pair("freq", freq, "response", response, complex_ok=True,
                           minimum=2 * (poles + zeros) + 2)
    scale = 2 * math.pi * math.sqrt(freq[0] * freq[-1])
    s = 1j * 2 * math.pi * freq / scale
    weight = np.ones_like(s)
    for _ in range(iterations):
        # unknowns: b0..b_zeros, a1..a_poles with a0 = 1
        columns = [s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.array(columns).T / weight[:, None]
        target = response / weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)[0]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = np.polyval(denominator[::-1], s)
    numerator = solution[:zeros + 1]
    fitted = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    error = float(np.max(np.abs(fitted / response - 1)))
    return np.roots(denominator[::-1]) * scale, error


def pole_pair(freq, response, expected_f0, poles=3, zeros=1):
    """f0 and Q of the complex pole pair nearest expected_f0, and the fit's worst error."""
    roots, error = rational_fit(freq, response, poles, zeros)
    pairs = [root for root in roots if root.imag > 0]
    if not pairs:
        raise ValueError("the fit has no complex pole pair")
    best = min(pairs, key=lambda root: abs(math.log(abs(root) / (2 * math.pi * expected_f0))))
    return abs(best) / (2 * math.pi), abs(best) / (-2 * best.real), error
