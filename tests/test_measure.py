import math

import numpy as np
import pytest
from scipy import signal

from hoyladder import measure
from hoyladder.measure import MeasurementError

EDGE_20 = 18.26e6
EDGE_5 = 4.57e6
CUTOFF_RATIO = 1.0945


def chebyshev(edge, scale=1.0):
    numerator, denominator = signal.cheby1(3, 1, 2 * math.pi * edge, analog=True)
    freq = np.logspace(3, math.log10(200e6), 3001)
    _, h = signal.freqs(numerator, denominator, worN=2 * math.pi * freq)
    return freq, scale * h, (numerator, denominator)


def exact_db(model, f):
    numerator, denominator = model
    s = 2j * math.pi * f
    return 20 * math.log10(abs(np.polyval(numerator, s) / np.polyval(denominator, s)))


# chebyshev responses

@pytest.mark.parametrize("edge, f_stop", [(EDGE_20, 60e6), (EDGE_5, 15e6)])
def test_chebyshev_figures(edge, f_stop):
    freq, h, model = chebyshev(edge)
    fc = measure.cutoff(freq, h)
    assert fc == pytest.approx(CUTOFF_RATIO * edge, rel=2e-3)
    assert measure.ripple(freq, h, fc) == pytest.approx(1.00, abs=0.02)

    expected = exact_db(model, freq[0]) - exact_db(model, f_stop)
    assert expected > 30
    assert measure.attenuation(freq, h, f_stop) == pytest.approx(expected, abs=0.05)
    assert measure.gain_db(freq, h, f_stop) == pytest.approx(exact_db(model, f_stop), abs=0.05)


@pytest.mark.parametrize("factor", [0.9, 1.1])
@pytest.mark.parametrize("edge", [EDGE_20, EDGE_5])
def test_shifted_edge_moves_cutoff(edge, factor):
    nominal = measure.cutoff(*chebyshev(edge)[:2])
    shifted = measure.cutoff(*chebyshev(edge * factor)[:2])
    assert shifted / nominal == pytest.approx(factor, rel=1e-3)


def test_gain_shift_keeps_cutoff_and_ripple():
    freq, h, _ = chebyshev(EDGE_20)
    fc = measure.cutoff(freq, h)
    assert measure.cutoff(freq, 0.5 * h) == pytest.approx(fc, rel=1e-9)
    assert measure.ripple(freq, 0.5 * h, fc) == pytest.approx(measure.ripple(freq, h, fc), abs=1e-9)
    assert measure.gain_db(freq, 0.5 * h, 1e6) == pytest.approx(measure.gain_db(freq, h, 1e6) - 6.0206, abs=1e-3)


def test_cutoff_from_reference_frequency():
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    h = 10 ** (np.array([-10.0, 0.0, 0.0, -2.0, -6.0]) / 20)
    assert measure.cutoff(freq, h, ref_freq=1e4) == pytest.approx(10 ** 6.25, rel=1e-9)


def test_cutoff_takes_first_crossing():
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    h = 10 ** (np.array([0.0, -4.0, 0.0, -6.0, -20.0]) / 20)
    assert measure.cutoff(freq, h) == pytest.approx(10 ** 3.75, rel=1e-9)


# refusals

def test_response_refusals():
    freq, h, _ = chebyshev(EDGE_20)
    with pytest.raises(MeasurementError):
        measure.cutoff([], [])
    with pytest.raises(MeasurementError):
        measure.cutoff(freq[::-1], h[::-1])
    with pytest.raises(MeasurementError):
        measure.cutoff(np.r_[freq[:10], freq[9:]], np.r_[h[:10], h[9:]])
    with pytest.raises(MeasurementError):
        measure.cutoff(freq, np.where(freq > 1e6, np.nan, h))
    with pytest.raises(MeasurementError):
        measure.cutoff(freq[freq < 15e6], h[freq < 15e6])
    with pytest.raises(MeasurementError):
        measure.gain_db(freq, h, 300e6)
    with pytest.raises(MeasurementError):
        measure.ripple(freq, h, 20e6, start=100.0)
    with pytest.raises(MeasurementError):
        measure.attenuation(freq[freq < 50e6], h[freq < 50e6], 60e6)


# rejection and worst case

def test_rejection_sign():
    assert measure.rejection_db(1.0, 0.01) == pytest.approx(40.0, abs=1e-9)
    assert measure.rejection_db(0.01, 1.0) == pytest.approx(-40.0, abs=1e-9)
    assert measure.rejection_db(0.5j, 0.005) == pytest.approx(40.0, abs=1e-9)
    for bad in (0.0, math.nan, math.inf):
        with pytest.raises(MeasurementError):
            measure.rejection_db(1.0, bad)
        with pytest.raises(MeasurementError):
            measure.rejection_db(bad, 1.0)


def test_worst_in_both_orders():
    assert measure.worst([1.5, -2.0, 0.3], "max") == 1.5
    assert measure.worst([0.3, -2.0, 1.5], "max") == 1.5
    assert measure.worst([1.5, -2.0, 0.3], "min") == -2.0
    assert measure.worst([0.3, 1.5, -2.0], "min") == -2.0
    with pytest.raises(MeasurementError):
        measure.worst([], "max")
    with pytest.raises(MeasurementError):
        measure.worst([1.0, math.nan], "min")
    with pytest.raises(MeasurementError):
        measure.worst([1.0], "mean")


def test_worst_by_magnitude_keeps_the_sign_in_both_orders():
    assert measure.worst([1.3, -10.5, 2.0], "abs") == -10.5
    assert measure.worst([2.0, -10.5, 1.3], "abs") == -10.5
    assert measure.worst([-0.4, 9.0, -1.0], "abs") == 9.0
    assert measure.worst([-1.0, 9.0, -0.4], "abs") == 9.0
    with pytest.raises(MeasurementError):
        measure.worst([], "abs")
    with pytest.raises(MeasurementError):
        measure.worst([1.0, math.inf], "abs")
    with pytest.raises(MeasurementError):
        measure.worst(["shift"], "abs")


# distortion

F0 = 1e6


def uneven_time(periods, seed=7):
    rng = np.random.default_rng(seed)
    step = 1 / F0 / 100
    steps = step * rng.uniform(0.2, 1.8, size=int(periods * 100 * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods / F0]


def tone(time, amplitude=0.25, second=-40.0, third=-46.0, offset=1.65):
    phase = 2 * math.pi * F0 * time
    return (offset + amplitude * np.sin(phase + 0.3)
            + amplitude * 10 ** (second / 20) * np.sin(2 * phase + 1.1)
            + amplitude * 10 ** (third / 20) * np.sin(3 * phase + 2.0))


def test_thd_on_uneven_grid():
    time = uneven_time(5.37)
    expected = 10 * math.log10(10 ** -4.0 + 10 ** -4.6)
    assert measure.thd_dbc(time, tone(time), F0) == pytest.approx(expected, abs=0.3)
    assert measure.thd_dbc(time, tone(time), F0, periods=2) == pytest.approx(expected, abs=0.3)
    assert measure.thd_dbc(time, tone(time), F0, harmonics=2) == pytest.approx(-40.0, abs=0.3)


def test_amplitude_on_uneven_grid():
    time = uneven_time(4.6)
    assert measure.amplitude(time, tone(time, second=-200, third=-200), F0) == pytest.approx(0.25, rel=5e-3)


def test_distortion_refusals():
    time = uneven_time(5.37)
    with pytest.raises(MeasurementError):
        measure.thd_dbc(time[time < 1.9 / F0], tone(time[time < 1.9 / F0]), F0)
    with pytest.raises(MeasurementError):
        measure.thd_dbc(time, tone(time), F0, periods=6)
    with pytest.raises(MeasurementError):
        measure.thd_dbc(time, np.full_like(time, 1.65), F0)
    with pytest.raises(MeasurementError):
        measure.amplitude(time, np.where(time > 3e-6, np.nan, tone(time)), F0)
