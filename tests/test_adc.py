import math

import numpy as np
import pytest

from hoyladder import adc_bench, measure
from hoyladder.spice import ROOT
from hoyladder.measure import MeasurementError

RATE = 80e6


def record(count, cycles, amplitude=0.25, offset=0.8, phase=0.3):
    n = np.arange(count)
    return offset + amplitude * np.sin(2 * math.pi * cycles * n / count + phase)


def tone(count, cycles):
    return cycles * RATE / count


# known answers

def test_harmonic_sets_sndr():
    count, cycles = 64, 13
    n = np.arange(count)
    samples = record(count, cycles) + 0.0025 * np.cos(2 * math.pi * 3 * cycles * n / count)
    assert measure.sndr_db(samples, tone(count, cycles), RATE) == pytest.approx(40.0, abs=1e-6)


def test_two_spurs_add_in_power():
    count, cycles = 53, 11
    n = np.arange(count)
    spurs = 0.0025 * np.sin(2 * math.pi * 2 * cycles * n / count) + 0.005 * np.cos(2 * math.pi * 5 * n / count)
    expected = 10 * math.log10(0.25 ** 2 / (0.0025 ** 2 + 0.005 ** 2))
    assert measure.sndr_db(record(count, cycles) + spurs, tone(count, cycles), RATE) == pytest.approx(expected, abs=1e-6)


def test_nyquist_bin_counts_once():
    count, cycles = 32, 7
    alternating = 0.01 * (-1.0) ** np.arange(count)
    expected = 10 * math.log10(0.25 ** 2 / 2 / 0.01 ** 2)
    assert measure.sndr_db(record(count, cycles) + alternating, tone(count, cycles), RATE) == pytest.approx(expected, abs=1e-6)


def test_white_noise():
    count, cycles = 4096, 1021
    noise = np.random.default_rng(3).standard_normal(count) * 1e-3
    expected = 10 * math.log10(0.25 ** 2 / 2 / 1e-6)
    assert measure.sndr_db(record(count, cycles) + noise, tone(count, cycles), RATE) == pytest.approx(expected, abs=0.15)


def test_offset_and_scale():
    count, cycles = 29, 6
    n = np.arange(count)
    samples = record(count, cycles) + 0.001 * np.sin(2 * math.pi * 4 * n / count)
    reference = measure.sndr_db(samples, tone(count, cycles), RATE)
    assert measure.sndr_db(samples + 0.3, tone(count, cycles), RATE) == pytest.approx(reference, abs=1e-9)
    assert measure.sndr_db(3 * samples, tone(count, cycles), RATE) == pytest.approx(reference, abs=1e-9)


# refusals

def test_tone_not_coherent():
    samples = record(64, 13)
    with pytest.raises(MeasurementError, match="coherent"):
        measure.sndr_db(samples, 13.3 * RATE / 64, RATE)


@pytest.mark.parametrize("count, cycles", [(64, 12), (80, 5), (63, 9)])
def test_bin_not_coprime(count, cycles):
    with pytest.raises(MeasurementError, match="factor"):
        measure.sndr_db(record(count, cycles), tone(count, cycles), RATE)


@pytest.mark.parametrize("cycles", [0, 32, 33])
def test_bin_outside_the_band(cycles):
    with pytest.raises(MeasurementError):
        measure.sndr_db(record(64, 13), tone(64, cycles) if cycles else 0.0, RATE)


def test_wrong_tone_is_refused():
    count = 64
    with pytest.raises(MeasurementError, match="largest"):
        measure.sndr_db(record(count, 13), tone(count, 11), RATE)


@pytest.mark.parametrize("samples", [[], record(8, 3), record(15, 4)])
def test_short_or_empty(samples):
    with pytest.raises(MeasurementError):
        measure.sndr_db(samples, 3 * RATE / max(len(samples), 1), RATE)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite(bad):
    samples = record(64, 13)
    samples[5] = bad
    with pytest.raises(MeasurementError):
        measure.sndr_db(samples, tone(64, 13), RATE)


@pytest.mark.parametrize("samples", [np.zeros((2, 32)), ["a"] * 32, [None] * 32, "0.1 0.2"])
def test_garbled(samples):
    with pytest.raises(MeasurementError):
        measure.sndr_db(samples, tone(32, 7), RATE)


def test_constant_and_pure_records():
    with pytest.raises(MeasurementError):
        measure.sndr_db(np.full(64, 0.8), tone(64, 13), RATE)
    count, cycles = 64, 13
    pure = 0.25 * np.cos(2 * math.pi * cycles * np.arange(count) / count)
    with pytest.raises(MeasurementError):
        measure.sndr_db(pure, tone(count, cycles), RATE)


@pytest.mark.parametrize("rate", [0, -80e6, math.nan, "fast"])
def test_bad_sample_rate(rate):
    with pytest.raises(MeasurementError):
        measure.sndr_db(record(64, 13), 16.25e6, rate)


# tone choice and fixture

@pytest.mark.parametrize("target, rate, count, expected", [
    (1e6, 80e6, 80, 1), (1e6, 20e6, 20, 1), (0.9 * 18.26e6, 80e6, 53, 11), (0.9 * 4.57e6, 20e6, 53, 11),
    (0.9 * 18.26e6, 80e6, 29, 6), (16.43e6, 80e6, 80, 17), (1e6, 80e6, 64, 1)])
def test_coherent_bin(target, rate, count, expected):
    number, frequency = adc_bench.coherent_bin(target, rate, count)
    assert number == expected
    assert math.gcd(number, count) == 1
    assert frequency == pytest.approx(number * rate / count, rel=1e-12)


def test_coherent_bin_takes_the_lower_of_a_tie():
    assert adc_bench.coherent_bin(2 * 80e6 / 64, 80e6, 64)[0] == 1
    assert adc_bench.coherent_bin(2.01 * 80e6 / 64, 80e6, 64)[0] == 3


@pytest.mark.parametrize("target, count", [(0.0, 64), (-1e6, 64), (math.nan, 64), (1e6, 2), (1e6, 1)])
def test_coherent_bin_refusals(target, count):
    with pytest.raises(MeasurementError):
        adc_bench.coherent_bin(target, 80e6, count)


def test_sampler_fixture_follows_the_static_one():
    static = (ROOT / "benches" / "fixture.inc").read_text().splitlines()[1:]
    sampled = (ROOT / "benches" / "adc.inc").read_text().splitlines()[1:]
    load = [line for line in static if line.startswith("XCL ")]
    assert len(load) == 1
    assert [line for line in static if line not in load] == sampled[:len(static) - 1]
    assert not any(line.startswith("XCL ") for line in sampled)


def test_sample_times_end_each_track_phase():
    starts, ends = adc_bench.sample_times("20m", 3)
    period = 1 / 80e6
    assert np.allclose(np.diff(starts), period)
    assert np.allclose(ends - starts, adc_bench.TRACK * period)
    assert starts[0] == pytest.approx(adc_bench.SETTLE["20m"])


@pytest.mark.parametrize("name", sorted(adc_bench.SETS))
def test_each_set_has_a_record_for_every_tone_and_range(name):
    chosen = adc_bench.SETS[name]
    for tone in chosen["tones"]:
        for band in chosen["bands"]:
            count = chosen["counts"][tone][band]
            target = 1e6 if tone == "1mhz" else 0.9 * adc_bench.RIPPLE_EDGES[band]
            number, frequency = adc_bench.coherent_bin(target, adc_bench.RATES[band], count)
            assert count >= measure.SAMPLED_RECORD_LEAST
            assert abs(frequency - target) < adc_bench.RATES[band] / count
    assert set(chosen["resets"]) <= set(adc_bench.RESETS)


def test_unknown_set_is_refused(monkeypatch, capsys):
    monkeypatch.setenv("ADC_SET", "nokit")
    assert adc_bench.main([]) == 2
    assert "ADC_SET" in capsys.readouterr().err
