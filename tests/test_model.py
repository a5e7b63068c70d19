import math

import numpy as np
import pytest
from scipy import signal

from hoyladder import measure, model

FREQ = np.logspace(-2, 1, 3001)  # normalised to the ripple edge at 1
SWEEP = np.logspace(4, 8.3, 88)  # Hz, as the block runs sweep


def cheby_cutoff(edge=1.0):
    numerator, denominator = signal.cheby1(3, 1, 2 * math.pi * edge, analog=True)
    _, h = signal.freqs(numerator, denominator, worN=2 * math.pi * FREQ)
    return measure.cutoff(FREQ, h)


def test_ideal_ladder_is_the_chebyshev_lowpass():
    h = model.ideal().response(FREQ)
    assert abs(model.ideal().response([1e-6])[0]) == pytest.approx(0.5, rel=1e-6)
    assert measure.cutoff(FREQ, h) == pytest.approx(cheby_cutoff(), rel=1e-3)
    assert measure.ripple(FREQ, h, measure.cutoff(FREQ, h), start=FREQ[0], edge=1 / measure.cutoff(FREQ, h)) \
        == pytest.approx(1.0, abs=0.02)


def test_doubling_every_capacitance_halves_the_cutoff():
    single = measure.cutoff(FREQ, model.ideal().response(FREQ))
    double = measure.cutoff(FREQ, model.ideal(c_scale=2.0).response(FREQ))
    assert double == pytest.approx(single / 2, rel=1e-3)


def edge_peak(t):
    h = np.abs(model.ideal(t=t).response(FREQ))
    band = (FREQ > 0.5) & (FREQ < 1.05)
    return h[band].max()


@pytest.mark.parametrize("position", [0, 1, 2])
def test_cancellation_gain_moves_the_peak_at_the_band_edge(position):
    def with_t(value):
        t = [1.0, 1.0, 1.0]
        t[position] = value
        return edge_peak(tuple(t))

    assert with_t(1.03) > with_t(1.0) > with_t(0.97)


def synthetic_integrator(freq, g_a=0.65e-3, c_a=140e-15, gm=65e-6, gm_ab=0.64e-3, g_b=0.45e-3, c_b=6.7e-12,
                         tau_b=0.18e-9, c_ab=18e-15, c_fb=12e-15, copy=0.77e-3, delay=0.12e-9):
    """Node voltages of a known two-node integrator for a unit current at A and at B, and its copy current."""
    s = 2j * np.pi * freq
    y_a = g_a + s * c_a
    y_b = g_b + s * c_b / (1 + s * tau_b)
    g_ab = gm_ab - s * c_ab
    g_fb = gm - s * c_fb
    det = y_a * y_b - g_fb * g_ab
    first = (y_b / det, -g_ab / det)        # unit current into A
    second = (-g_fb / det, y_a / det)       # unit current into B
    current = -copy / (1 + s * delay) * second[1]
    return first, second, current


def test_fit_recovers_a_known_integrator():
    first, second, current = synthetic_integrator(SWEEP)
    integ = model.fit_integrator("integ1", SWEEP, first, second, {"to2": current}, 0.5, (1e6, 60e6))
    assert integ.gm == pytest.approx(65e-6, rel=1e-3)
    assert integ.gm_ab == pytest.approx(0.64e-3, rel=1e-3)
    assert integ.g_a == pytest.approx(0.65e-3, rel=1e-3)
    assert integ.c_a == pytest.approx(140e-15, rel=2e-2)
    assert integ.c_b == pytest.approx(6.7e-12, rel=1e-2)
    assert integ.tau_b == pytest.approx(0.18e-9, rel=5e-2)
    assert integ.c_ab == pytest.approx(18e-15, rel=2e-2)
    assert integ.c_fb == pytest.approx(12e-15, rel=2e-2)
    assert integ.copies["to2"] == pytest.approx(0.77e-3, rel=1e-3)
    assert integ.delays["to2"] == pytest.approx(0.12e-9, rel=2e-2)
    # the own copy is half the listed copy, and the rest of the conductance at B is the core's
    assert integ.g_own == pytest.approx(0.385e-3, rel=1e-3)
    assert integ.g_d == pytest.approx(0.45e-3 - 0.385e-3, rel=1e-2)


def test_swapped_injection_runs_do_not_fit_as_the_same_integrator():
    first, second, current = synthetic_integrator(SWEEP)
    with pytest.raises(model.ModelError):
        # A and B exchanged: the cell would have a negative integrating capacitance
        model.fit_integrator("integ1", SWEEP, second, first, {"to2": current}, 0.5, (1e6, 60e6))


def test_itov_and_vtoi_fits_know_their_answers():
    s = 2j * np.pi * SWEEP
    z = -5600 / (1 + 1.9e-9 * s + 1.4e-18 * s * s)
    itov = model.fit_itov(SWEEP, z, (1e6, 60e6))
    assert itov.z == pytest.approx(-5600, rel=1e-6)
    assert itov.a1 == pytest.approx(1.9e-9, rel=1e-3)
    assert itov.a2 == pytest.approx(1.4e-18, rel=1e-2)
    current = -177e-6 / (1 + 0.35e-9 * s)
    vtoi = model.fit_vtoi(SWEEP, current, (1e6, 60e6))
    assert vtoi.gv == pytest.approx(-177e-6, rel=1e-6)
    assert vtoi.tau_v == pytest.approx(0.35e-9, rel=1e-3)


def test_missing_or_garbled_block_results_fail():
    first, second, current = synthetic_integrator(SWEEP)
    window = (1e6, 60e6)
    with pytest.raises(model.ModelError):
        model.fit_integrator("integ1", SWEEP, first, second, {}, 0.5, window)
    with pytest.raises(model.ModelError):
        model.fit_integrator("integ1", SWEEP, first, second, {"to2": np.array([])}, 0.5, window)
    garbled = (first[0].copy(), first[1])
    garbled[0][10] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_integrator("integ1", SWEEP, garbled, second, {"to2": current}, 0.5, window)
    with pytest.raises(model.ModelError):
        # one run twice: the runs are not independent
        model.fit_integrator("integ1", SWEEP, first, first, {"to2": current}, 0.5, window)
    with pytest.raises(model.ModelError):
        model.fit_integrator("integ1", SWEEP[::-1], first, second, {"to2": current}, 0.5, window)
    with pytest.raises(model.ModelError):
        model.fit_integrator("integ1", SWEEP, first, second, {"to2": current}, 0.5, (300e6, 400e6))
    with pytest.raises(model.ModelError):
        model.fit_itov(SWEEP[:5], np.ones(5), window)
    with pytest.raises(model.ModelError):
        model.fit_vtoi(SWEEP, np.full(SWEEP.size, np.inf), window)


def test_model_cutoff_follows_the_fitted_parameters():
    # a ladder built from synthetic block results sits where its capacitances put it
    ladder = model.ideal(f_edge=18.26e6)
    ladder.integ2.c_b *= 1.1
    h_slow = ladder.response(SWEEP)
    h_nominal = model.ideal(f_edge=18.26e6).response(SWEEP)
    assert measure.cutoff(SWEEP, h_slow) < measure.cutoff(SWEEP, h_nominal)
