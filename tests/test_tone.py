import dataclasses
import math

import numpy as np
import pytest

from hoyladder import model, rawfile, tone, tone_bench
from hoyladder.model import ModelError

RATE = 64.0      # samples per period of the ripple edge at 1
SAMPLES = 4096
SETTLE = 2048


def gain_db(ladder, frequency, curves=None, amplitude=1.0):
    exact, periods = tone.coherent(frequency, RATE, SAMPLES)
    record = tone.TimeModel(ladder, curves).run(amplitude, exact, RATE, SAMPLES, SETTLE)
    result = tone.analyse(record, RATE, periods, 3.0)
    return 20 * math.log10(result.amplitude / amplitude), exact, result


def parasitic_ladder():
    """The ideal ladder with a node-A pole, gate-drain terms, a bank zero, copy delays, vtoi's pole and itov's loop."""
    ladder = model.ideal()
    for integ in (ladder.integ1, ladder.integ2, ladder.integ3):
        integ.c_a = 0.004
        integ.c_ab = 0.0005
        integ.c_fb = 0.0003
        integ.tau_b = 0.002
        integ.delays = {copy: 0.003 for copy in integ.copies}
    ladder.vtoi = model.Vtoi(1.0, 0.004)
    ladder.itov = model.Itov(1.0, 0.006, 2e-5)
    return ladder


@pytest.mark.parametrize("frequency", [0.2, 0.6, 0.93])
def test_linear_model_has_the_small_signal_gain(frequency):
    ladder = model.ideal()
    gain, exact, _ = gain_db(ladder, frequency)
    assert gain == pytest.approx(20 * math.log10(abs(ladder.response([exact])[0])), abs=0.1)


@pytest.mark.parametrize("frequency", [0.2, 0.93])
def test_linear_model_with_parasitics_has_the_small_signal_gain(frequency):
    ladder = parasitic_ladder()
    gain, exact, _ = gain_db(ladder, frequency)
    assert gain == pytest.approx(20 * math.log10(abs(ladder.response([exact])[0])), abs=0.1)


def test_linear_model_has_no_harmonics():
    _, _, result = gain_db(model.ideal(), 0.3)
    assert result.thd_dbc < -150


def test_cubic_input_transfer_gives_its_third_harmonic():
    # v + c v^3 at amplitude A: c A^3 / 4 at 3f against A + 3 c A^3 / 4, then the ladder's gain at each
    cubic = 0.01
    ladder = model.ideal()
    curves = {"vtoi": tone.Curve.from_function("vtoi", lambda x: x + cubic * x ** 3, -1.5, 1.5)}
    _, exact, result = gain_db(ladder, 0.2, curves)
    low, high = np.abs(ladder.response([exact, 3 * exact]))
    expected = 20 * math.log10(cubic / 4 / (1 + 0.75 * cubic) * high / low)
    assert result.harmonics[1] == pytest.approx(expected, abs=0.1)
    assert result.harmonics[0] < expected - 60


def test_cubic_output_copy_gives_its_third_harmonic():
    # the output copy lies outside the ladder's loops, so node B3 stays a sine of amplitude V
    cubic = 2.0
    ladder = model.ideal()
    curves = {"integ3.out": tone.Curve.from_function("integ3.out", lambda x: -x - cubic * x ** 3, -0.5, 0.5)}
    _, _, result = gain_db(ladder, 0.2, curves, amplitude=0.4)
    amplitude = result.amplitude
    for _ in range(20):
        amplitude -= (amplitude + 0.75 * cubic * amplitude ** 3 - result.amplitude) / (1 + 2.25 * cubic * amplitude ** 2)
    expected = 20 * math.log10(cubic * amplitude ** 3 / 4 / result.amplitude)
    assert result.harmonics[1] == pytest.approx(expected, abs=0.1)


def test_a_copy_inside_the_loops_distorts_too():
    curves = {"integ1.to2": tone.Curve.from_function("integ1.to2", lambda x: -x - 0.5 * x ** 3, -0.5, 0.5)}
    _, _, result = gain_db(model.ideal(), 0.3, curves, amplitude=0.4)
    assert -80 < result.harmonics[1] < -20


def sine(samples, periods, amplitude=0.5):
    return amplitude * np.sin(2 * math.pi * periods * np.arange(samples) / samples)


@pytest.mark.parametrize("density", [1e-3, 4e-3])
def test_white_noise_floor_comes_out_at_its_density(density):
    samples = 2 ** 16
    record = tone.add_noise(sine(samples, 1001), RATE, density, seed=3)
    result = tone.analyse(record, RATE, 1001, RATE / 2)
    assert 20 * math.log10(result.floor / density) == pytest.approx(0.0, abs=0.2)
    assert result.noise_rms == pytest.approx(density * math.sqrt(RATE / 2), rel=0.03)
    assert result.amplitude == pytest.approx(0.5, rel=1e-3)


def test_noise_floor_of_the_model_output():
    samples = 2 ** 14
    exact, periods = tone.coherent(0.3, RATE, samples)
    record = tone.TimeModel(model.ideal()).run(1.0, exact, RATE, samples, SETTLE)
    result = tone.analyse(tone.add_noise(record, RATE, 2e-3, seed=3), RATE, periods, RATE / 2)
    assert 20 * math.log10(result.floor / 2e-3) == pytest.approx(0.0, abs=0.3)


def test_noise_density_as_a_function_of_frequency():
    samples = 2 ** 16
    record = tone.add_noise(sine(samples, 1001), RATE, lambda f: 2e-3 if f < 8 else 1e-3, seed=4)
    low = tone.analyse(record, RATE, 1001, 8.0)
    whole = tone.analyse(record, RATE, 1001, RATE / 2)
    assert low.floor == pytest.approx(2e-3, rel=0.03)
    assert whole.noise_rms == pytest.approx(math.sqrt(8 * 4e-6 + 24 * 1e-6), rel=0.03)


def test_noise_is_fixed_by_its_seed():
    record = np.zeros(1024)
    assert np.array_equal(tone.add_noise(record, RATE, 1e-3, seed=5), tone.add_noise(record, RATE, 1e-3, seed=5))
    with pytest.raises(ModelError):
        tone.add_noise(record, RATE, -1e-3)


def test_coherent_tone_has_an_odd_period_count():
    exact, periods = tone.coherent(1e6, 1.28e9, 2 ** 16)
    assert periods % 2 == 1
    assert exact == pytest.approx(periods * 1.28e9 / 2 ** 16)
    assert abs(exact - 1e6) <= 1.28e9 / 2 ** 16


def test_curve_keeps_the_departure_from_its_tangent():
    curve = tone.Curve.from_sweep("copy", np.linspace(-1, 1, 201), np.linspace(0.5, 1.5, 201),
                                  2.0 * np.linspace(0.5, 1.5, 201) + (np.linspace(0.5, 1.5, 201) - 1.0) ** 3)
    assert curve.x0 == pytest.approx(1.0)
    assert curve.slope == pytest.approx(2.0, rel=1e-4)
    value, slope = curve.residual(0.3)
    assert value == pytest.approx(0.027, rel=1e-3)
    assert slope == pytest.approx(0.27, rel=1e-2)


X = np.linspace(-1, 1, 41)


@pytest.mark.parametrize("x, y, message", [
    (np.array([]), np.array([]), "points"),
    (X[:5], X[:5], "points"),
    (np.where(X == X[7], np.nan, X), X, "not finite"),
    (X, np.where(X == X[7], np.nan, X), "not finite"),
    (np.concatenate([X[:20], X[:20][::-1] + 0.001]), X[:40], "x is not strictly monotonic"),
    (X, X ** 2 + X, "y is not strictly monotonic"),
    (X + 5, X, "outside the sweep"),
])
def test_garbled_curves_fail(x, y, message):
    with pytest.raises(ModelError, match=message):
        tone.Curve("copy", x, y, 0.0)


def test_node_curve_may_turn():
    curve = tone.Curve("integ2", X, 1e-7 + X ** 2, 0.0, monotonic=False)
    assert curve.slope == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("swept", [np.array([]), np.linspace(0.1, 1, 41), np.where(X == X[3], np.nan, X),
                                   np.concatenate([X[:10], X[:10], X[20:]])])
def test_garbled_sweeps_fail(swept):
    with pytest.raises(ModelError):
        tone.Curve.from_sweep("copy", swept, X[:swept.size] if swept.size <= X.size else X, X[:swept.size])


def test_excursion_beyond_the_sweep_fails():
    curves = {"vtoi": tone.Curve.from_function("vtoi", lambda x: x + 0.01 * x ** 3, -0.5, 0.5)}
    with pytest.raises(ModelError, match="outside the measured"):
        gain_db(model.ideal(), 0.3, curves, amplitude=1.0)


def test_unknown_curve_and_negative_delay_fail():
    with pytest.raises(ModelError, match="no curve"):
        tone.TimeModel(model.ideal(), {"integ4.to1": tone.Curve.from_function("x", lambda x: x, -1, 1)})
    ladder = model.ideal()
    ladder.integ2.delays = {"to1": -1e-3}
    with pytest.raises(ModelError, match="negative delay"):
        tone.TimeModel(ladder)


def test_garbled_records_fail():
    with pytest.raises(ModelError):
        tone.analyse(np.full(4096, np.nan), RATE, 101, 3.0)
    with pytest.raises(ModelError):
        tone.analyse(np.zeros(4096), RATE, 101, 3.0)
    with pytest.raises(ModelError, match="part the tone"):
        tone.analyse(np.sin(np.arange(4096) * 2 * math.pi * 3 / 4096), RATE, 3, 3.0)


def test_dc_sweep_of_another_range_fails():
    low, high, step = tone_bench.SWEEPS["ia1"]
    good = rawfile.Plot("dc", "DC transfer characteristic", ("real",),
                        {"i(i-sweep)": np.arange(low, high + step / 2, step)})
    assert tone_bench.sweep_values(good, "ia1", low, high, step).size == 301
    short = dataclasses.replace(good, variables={"i(i-sweep)": np.arange(low, high / 2, step)})
    with pytest.raises(rawfile.RawFileError):
        tone_bench.sweep_values(short, "ia1", low, high, step)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_device_curve_matches_the_node_curve_it_replaces(sign):
    # at integ1 of the ideal ladder (leak 1, diode and own copy 2) an extra 2 k v^3 through B's diode is the
    # node curve -v - 2 k v^3 of the current into A
    cubic = 0.5
    ladder = model.ideal()
    node = {"integ1": tone.Curve.from_function("integ1", lambda x: -x - 2 * cubic * x ** 3, -0.6, 0.6)}
    device = {"integ1.diode": tone.Curve.from_function("integ1.diode", lambda x: sign * 2 * (x + cubic * x ** 3),
                                                       -0.6, 0.6)}
    _, _, by_node = gain_db(ladder, 0.3, node, amplitude=0.4)
    _, _, by_device = gain_db(ladder, 0.3, device, amplitude=0.4)
    assert by_node.harmonics[1] > -70
    assert by_device.harmonics[1] == pytest.approx(by_node.harmonics[1], abs=0.01)
    assert by_device.amplitude == pytest.approx(by_node.amplitude, rel=1e-6)


def test_node_and_device_curves_of_one_cell_fail():
    curve = tone.Curve.from_function("any", lambda x: x, -1, 1)
    with pytest.raises(ModelError, match="twice"):
        tone.TimeModel(model.ideal(), {"integ2": curve, "integ2.pair": curve})
