import math

import numpy as np
import pytest
from scipy import optimize

from palm import measure

FP = 10e6
GARBLED = [
    ("empty", [], []),
    ("nan", [1e5, 1e6, 1e7], [0.0, float("nan"), -10.0]),
    ("unsorted", [1e6, 1e5, 1e7], [0.0, -1.0, -10.0]),
    ("mismatched", [1e5, 1e6, 1e7], [0.0, -1.0]),
    ("missing", None, [0.0, -1.0, -10.0]),
    ("text", [1e5, 1e6, 1e7], ["a", "b", "c"]),
]


def first_order(freq, corner):
    return -10 * np.log10(1 + (freq / corner) ** 2)


def tone(t, amplitude, f, phase=0.0):
    return amplitude * np.sin(2 * math.pi * f * t + phase)


def uneven_time(stop, points, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t * stop / t[-1]


# frequency response

def test_gain_at():
    freq = np.array([1e5, 1e6, 1e7])
    gain = np.array([0.0, -1.0, -21.0])
    assert measure.gain_at(freq, gain, math.sqrt(1e6 * 1e7)) == pytest.approx(-11.0)
    with pytest.raises(ValueError):
        measure.gain_at(freq, gain, 2e7)


def test_cutoff_first_order():
    freq = np.logspace(4, 9, 2001)
    expected = 1e6 * math.sqrt(10 ** 0.3 - 1)
    assert measure.cutoff(freq, first_order(freq, 1e6)) == pytest.approx(expected, rel=1e-4)


def test_cutoff_is_relative_to_peak():
    freq = np.logspace(5, 8, 3001)
    w0, q = 1e6, 2.0
    s = 1j * freq / w0
    gain = 20 * np.log10(np.abs(1 / (s * s + s / q + 1)))
    peak = gain.max()
    expected = optimize.brentq(
        lambda f: 20 * math.log10(abs(1 / ((1j * f / w0) ** 2 + 1j * f / w0 / q + 1))) - peak + 3,
        w0, 10 * w0)
    assert measure.cutoff(freq, gain) == pytest.approx(expected, rel=1e-4)
    assert measure.cutoff(freq, gain + 7.0) == pytest.approx(expected, rel=1e-4)


def test_cutoff_rejects_rising_response():
    freq = np.logspace(4, 9, 201)
    with pytest.raises(ValueError):
        measure.cutoff(freq, first_order(freq, 1e6)[::-1])


@pytest.mark.parametrize("label,freq,gain", GARBLED)
def test_cutoff_garbled(label, freq, gain):
    with pytest.raises(ValueError):
        measure.cutoff(freq, gain)


def test_cutoff_needs_positive_frequency():
    with pytest.raises(ValueError):
        measure.cutoff([0.0, 1e6, 1e7], [0.0, -1.0, -10.0])


def test_ripple_up_to_edge_only():
    freq = np.array([1e5, 1e6, 1e7, 1e8])
    gain = np.array([0.0, -0.2, -1.2, -30.0])
    # the edge falls between samples, so its gain is interpolated on log f
    assert measure.ripple(freq, gain, math.sqrt(1e6 * 1e7)) == pytest.approx(0.7)
    assert measure.ripple(freq, gain, 1e6) == pytest.approx(0.2)


def test_ripple_sees_peak_and_valley():
    freq = np.logspace(5, 8, 3001)
    gain = np.where(freq <= FP, 0.4 * np.sin(np.log(freq) * 7) - 0.1, -40.0)
    inside = gain[freq <= FP]
    assert measure.ripple(freq, gain, FP) == pytest.approx(inside.max() - inside.min(), abs=1e-9)
    assert measure.ripple(freq, gain, FP) == pytest.approx(0.8, abs=2e-3)


def test_ripple_edge_outside_record():
    freq = np.logspace(5, 6.5, 11)
    with pytest.raises(ValueError):
        measure.ripple(freq, np.zeros(11), FP)
    with pytest.raises(ValueError):
        measure.ripple(freq, np.zeros(11), -FP)


@pytest.mark.parametrize("label,freq,gain", GARBLED)
def test_ripple_garbled(label, freq, gain):
    with pytest.raises(ValueError):
        measure.ripple(freq, gain, FP)


def stopband_record(first, second):
    freq = np.logspace(5, 9, 4001)
    gain = np.full(freq.size, -80.0)
    gain[freq <= FP] = 0.2
    gain[(freq > 1.1 * FP) & (freq < 1.4 * FP)] = -5.0
    gain[np.argmin(np.abs(freq - 2.0 * FP))] = first
    gain[np.argmin(np.abs(freq - 6.0 * FP))] = second
    gain[freq > 11 * FP] = -10.0
    return freq, gain


def test_stopband_least_attenuation_both_orders():
    assert measure.stopband(*stopband_record(-45.0, -50.0), FP) == pytest.approx(45.2)
    assert measure.stopband(*stopband_record(-50.0, -45.0), FP) == pytest.approx(45.2)


def test_stopband_edges_interpolated():
    freq = np.array([1e5, 1e6, 1e7, 1.2e7, 1e8, 1e9])
    gain = np.array([0.0, 0.0, 0.0, -20.0, -70.0, -10.0])
    at_low = -20.0 + (math.log(1.5e7) - math.log(1.2e7)) / (math.log(1e8) - math.log(1.2e7)) * -50.0
    assert measure.stopband(freq, gain, FP) == pytest.approx(-at_low)


def test_stopband_record_too_short():
    freq = np.logspace(5, 7.9, 101)
    with pytest.raises(ValueError):
        measure.stopband(freq, first_order(freq, FP), FP)


@pytest.mark.parametrize("label,freq,gain", GARBLED)
def test_stopband_garbled(label, freq, gain):
    with pytest.raises(ValueError):
        measure.stopband(freq, gain, FP)


# tones

def test_tone_amplitude_uneven_samples():
    f = 1e6
    t = uneven_time(20e-6, 40000)
    y = 0.3 + tone(t, 0.05, f, 0.4) + tone(t, 0.02, 2 * f)
    assert measure.tone_amplitude(t, y, f, periods=10) == pytest.approx(0.05, rel=1e-3)
    assert measure.tone_amplitude(t, y, 2 * f, periods=10) == pytest.approx(0.02, rel=2e-3)


def test_tone_amplitude_uses_last_periods():
    f = 1e6
    t = np.linspace(0, 20e-6, 20001)
    y = np.where(t < 10e-6, tone(t, 0.2, f), tone(t, 0.1, f))
    assert measure.tone_amplitude(t, y, f, periods=8) == pytest.approx(0.1, rel=1e-3)
    assert measure.tone_amplitude(t, y, f, window=(1e-6, 9e-6)) == pytest.approx(0.2, rel=1e-3)


def test_tone_amplitude_bad_windows():
    f = 1e6
    t = np.linspace(0, 10e-6, 10001)
    y = tone(t, 0.1, f)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, y, f, periods=20)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, y, f, periods=0)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, y, f, periods=2.5)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, y, f, window=(1e-6, 3.5e-6))
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, y, f)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, y, float("nan"), periods=2)


@pytest.mark.parametrize("label,t,y", GARBLED)
def test_tone_amplitude_garbled(label, t, y):
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, y, 1e6, periods=1)


def test_hd3():
    f = 1e6
    t = uneven_time(12e-6, 60000)
    y = 1.65 + tone(t, 0.1, f) + tone(t, 0.002, 2 * f) + tone(t, 0.001, 3 * f, 1.0)
    assert measure.hd3(t, y, f, periods=10) == pytest.approx(-40.0, abs=0.05)
    louder = 1.65 + tone(t, 0.1, f) + tone(t, 0.01, 3 * f)
    assert measure.hd3(t, louder, f, periods=10) == pytest.approx(-20.0, abs=0.05)


def test_hd3_without_fundamental():
    t = np.linspace(0, 4e-6, 4001)
    with pytest.raises(ValueError):
        measure.hd3(t, np.full(t.size, 0.5), 1e6, periods=3)


@pytest.mark.parametrize("label,t,y", GARBLED)
def test_hd3_garbled(label, t, y):
    with pytest.raises(ValueError):
        measure.hd3(t, y, 1e6, periods=1)


def test_rejection_db_order_of_tones():
    t = np.linspace(0, 6e-6, 60001)
    y = tone(t, 0.15, 1e6) + tone(t, 0.001, 15e6, 0.3)
    expected = 20 * math.log10(150)
    assert measure.rejection_db(t, y, 1e6, 15e6, periods=4) == pytest.approx(expected, abs=0.02)
    assert measure.rejection_db(t, y, 15e6, 1e6, periods=4) == pytest.approx(-expected, abs=0.02)
    window = (1e-6, 5e-6)
    assert measure.rejection_db(t, y, 1e6, 15e6, window=window) == pytest.approx(expected, abs=0.02)


def test_rejection_db_needs_whole_periods_of_both():
    t = np.linspace(0, 6e-6, 60001)
    y = tone(t, 0.15, 1e6) + tone(t, 0.001, 15.3e6)
    with pytest.raises(ValueError):
        measure.rejection_db(t, y, 1e6, 15.3e6, periods=4)


@pytest.mark.parametrize("label,t,y", GARBLED)
def test_rejection_db_garbled(label, t, y):
    with pytest.raises(ValueError):
        measure.rejection_db(t, y, 1e6, 15e6, periods=1)


# wake-up and settling

def window_amplitude(envelope, f, start, points=4000):
    period = 1 / f
    u = start + period * np.arange(points + 1) / points
    product = envelope(u) * np.sin(2 * math.pi * f * u) * np.exp(-2j * math.pi * f * u)
    return 2 * abs(np.sum((product[1:] + product[:-1]) / 2) / points)


def last_window_out(envelope, f, starts, tolerance=0.06):
    amplitudes = np.array([window_amplitude(envelope, f, start) for start in starts])
    bad = np.flatnonzero(np.abs(amplitudes - 1) > tolerance)
    return starts[bad[-1] + 1]


def test_wakeup_step_envelope():
    f, enable, start = 1e6, 0.5e-6, 3.0e-6
    t = np.linspace(0, 12e-6, 24001)
    y = 1.2 + np.where(t >= start, tone(t, 0.1, f), 0.0)
    result = measure.wakeup_time(t, y, f, 0.1, t_enable=enable)

    # the first good window still misses the start of the tone by a fraction of a period
    starts = np.linspace(start - 0.5e-6, start, 2001)
    expected = last_window_out(lambda u: (u >= start).astype(float), f, starts) - enable
    assert expected == pytest.approx(start - enable - 0.14e-6, abs=0.02e-6)
    assert result == pytest.approx(expected, abs=1e-6 / measure.SAMPLES_PER_PERIOD)


def test_wakeup_exponential_envelope():
    f, tau = 1e6, 0.3e-6
    t = np.linspace(0, 10e-6, 40001)
    y = 0.1 * np.sin(2 * math.pi * f * t) * (1 - np.exp(-t / tau))
    starts = np.linspace(0, 2e-6, 4001)
    expected = last_window_out(lambda u: 1 - np.exp(-u / tau), f, starts)
    result = measure.wakeup_time(t, y, f, 0.1)
    assert result == pytest.approx(expected, abs=1e-6 / measure.SAMPLES_PER_PERIOD)
    assert 0.3e-6 < result < 0.8e-6
    tighter = measure.wakeup_time(t, y, f, 0.1, tolerance=0.01)
    assert tighter > result + 0.3e-6


@pytest.mark.parametrize("early,late", [(0.6e-6, 0.3e-6), (0.3e-6, 0.6e-6)])
def test_wakeup_takes_last_disturbance(early, late):
    f = 1e6
    t = np.linspace(0, 16e-6, 32001)
    gap = ((t > 3e-6) & (t < 3e-6 + early)) | ((t > 8e-6) & (t < 8e-6 + late))
    y = np.where(gap, 0.0, tone(t, 0.1, f))
    result = measure.wakeup_time(t, y, f, 0.1)
    assert 8e-6 + late - 1e-6 < result <= 8e-6 + late


def test_wakeup_wrong_reference_never_settles():
    t = np.linspace(0, 10e-6, 10001)
    y = tone(t, 0.1, 1e6)
    assert measure.wakeup_time(t, y, 1e6, 0.1) == 0.0
    with pytest.raises(ValueError):
        measure.wakeup_time(t, y, 1e6, 0.2)
    with pytest.raises(ValueError):
        measure.wakeup_time(t, y, 1e6, -0.1)
    with pytest.raises(ValueError):
        measure.wakeup_time(t, y, 1e6, 0.1, t_enable=20e-6)


@pytest.mark.parametrize("label,t,y", GARBLED)
def test_wakeup_garbled(label, t, y):
    with pytest.raises(ValueError):
        measure.wakeup_time(t, y, 1e6, 0.1)


def test_settle_exponential_either_sign():
    tau = 100e-9
    t = np.linspace(0, 2e-6, 200001)
    expected = tau * math.log(0.2 / 0.002)
    assert measure.settle_time(t, 1.2 + 0.2 * np.exp(-t / tau), 1.2, 0.002) == pytest.approx(
        expected, rel=1e-4)
    assert measure.settle_time(t, 1.2 - 0.2 * np.exp(-t / tau), 1.2, 0.002) == pytest.approx(
        expected, rel=1e-4)


def test_settle_from_start_time():
    tau = 100e-9
    t = np.linspace(0, 3e-6, 300001)
    step = 1e-6
    v = np.where(t < step, 0.0, 1.0 - np.exp(-(t - step) / tau))
    expected = tau * math.log(1 / 0.016)
    assert measure.settle_time(t, v, 1.0, 0.016, t_start=step) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("first,second", [(0.05, 0.02), (0.02, 0.05)])
def test_settle_takes_last_excursion(first, second):
    t = np.linspace(0, 4e-6, 4001)
    v = np.full(t.size, 1.0)
    v[(t > 1e-6) & (t < 1.2e-6)] += first
    v[(t > 2e-6) & (t < 2.5e-6)] -= second
    assert measure.settle_time(t, v, 1.0, 0.01) == pytest.approx(2.5e-6, abs=2e-9)


def test_settle_never_settles():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.settle_time(t, np.exp(t * 1e6), 0.0, 0.01)
    with pytest.raises(ValueError):
        measure.settle_time(t, np.zeros(101), 0.0, 0.0)
    with pytest.raises(ValueError):
        measure.settle_time(t, np.zeros(101), float("nan"), 0.01)


@pytest.mark.parametrize("label,t,v", GARBLED)
def test_settle_garbled(label, t, v):
    with pytest.raises(ValueError):
        measure.settle_time(t, v, 0.0, 0.01)


# loop stability

def two_pole(freq, dc_gain=1000.0, p1=1e3, p2=1e6):
    s = 1j * freq
    return dc_gain / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_two_pole():
    freq = np.logspace(1, 9, 4001)
    crossing = optimize.brentq(lambda f: abs(two_pole(f)) - 1, 1e3, 1e9)
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert measure.phase_margin(freq, two_pole(freq)) == pytest.approx(expected, abs=0.05)
    assert 50 < expected < 60
    inverted = measure.phase_margin(freq, -two_pole(freq))
    assert inverted == pytest.approx(expected - 180, abs=0.05)


@pytest.mark.parametrize("first,third", [(-120.0, -150.0), (-150.0, -120.0)])
def test_phase_margin_worst_crossing(first, third):
    freq = np.logspace(3, 9, 6001)
    x = np.log10(freq)
    magnitude_db = np.interp(x, [3, 5, 6, 7, 8, 9], [40, -10, -10, 10, -20, -40])
    phase = np.interp(x, [3, 4.5, 5, 6, 7.5, 9], [first, first, first, third, third, third])
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    assert measure.phase_margin(freq, loop) == pytest.approx(180 + min(first, third), abs=0.1)


def test_phase_margin_no_crossing():
    freq = np.logspace(1, 9, 401)
    with pytest.raises(ValueError):
        measure.phase_margin(freq, two_pole(freq, dc_gain=0.5))


@pytest.mark.parametrize("label,freq,loop", GARBLED)
def test_phase_margin_garbled(label, freq, loop):
    with pytest.raises(ValueError):
        measure.phase_margin(freq, loop)


def bandpass(freq, centre, q):
    x = freq / centre
    return (x / q) / np.sqrt((1 - x ** 2) ** 2 + (x / q) ** 2)


@pytest.mark.parametrize("centre, q", [(10e6, 9.5), (4.7e6, 0.7), (8.3e6, 2.2)])
def test_bandpass_peak_reads_centre_and_q(centre, q):
    freq = np.linspace(0.3e6, 100e6, 200001)
    found_centre, found_q = measure.bandpass_peak(freq, bandpass(freq, centre, q))
    assert found_centre == pytest.approx(centre, rel=1e-3)
    assert found_q == pytest.approx(q, rel=1e-3)


def test_bandpass_peak_tells_two_sections_apart():
    freq = np.linspace(1e6, 40e6, 40001)
    narrow = measure.bandpass_peak(freq, bandpass(freq, 10e6, 8.0))[1]
    wide = measure.bandpass_peak(freq, bandpass(freq, 10e6, 4.0))[1]
    assert narrow == pytest.approx(2 * wide, rel=1e-2)


def test_bandpass_peak_refuses_a_sweep_without_both_edges():
    freq = np.linspace(9e6, 40e6, 3001)
    with pytest.raises(ValueError):
        measure.bandpass_peak(freq, bandpass(freq, 10e6, 2.0))
    with pytest.raises(ValueError):
        measure.bandpass_peak(freq, bandpass(freq, 50e6, 2.0))


@pytest.mark.parametrize("name, freq, magnitude", GARBLED)
def test_bandpass_peak_refuses_garbled_input(name, freq, magnitude):
    with pytest.raises(ValueError):
        measure.bandpass_peak(freq, magnitude)


def test_pole_pair_of_biquad_behind_real_pole():
    f0, q, f_pole = 10e6, 9.5, 40e6
    freq = np.logspace(6, np.log10(4e7), 300)
    s = 1j * 2 * np.pi * freq
    w0 = 2 * np.pi * f0
    response = -3 * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2) / (1 + s / (2 * np.pi * f_pole))
    fitted_f0, fitted_q, error = measure.pole_pair(freq, response, 9e6)
    assert abs(fitted_f0 / f0 - 1) < 1e-6
    assert abs(fitted_q / q - 1) < 1e-5
    assert error < 1e-6


def test_pole_pair_low_q_with_zero():
    f0, q = 4.7e6, 0.7
    freq = np.logspace(5.5, 7.5, 200)
    s = 1j * 2 * np.pi * freq
    w0 = 2 * np.pi * f0
    response = (1 + s / (2 * np.pi * 80e6)) * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2) / (
        1 + s / (2 * np.pi * 30e6))
    fitted_f0, fitted_q, _ = measure.pole_pair(freq, response, 5e6)
    assert abs(fitted_f0 / f0 - 1) < 1e-5
    assert abs(fitted_q / q - 1) < 1e-4


def test_pole_pair_needs_points():
    with pytest.raises(ValueError):
        measure.pole_pair([1e6, 2e6], [1.0, 1.0], 1e6)
