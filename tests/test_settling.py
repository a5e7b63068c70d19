import math

import numpy as np
import pytest

from hoyladder import settling
from hoyladder.measure import MeasurementError
from hoyladder.rawfile import RawFileError
from hoyladder.settling import SettlingError

EVENT = 4e-6
STOP = 30e-6
BAND = 10 ** (0.1 / 20) - 1


def amplitude(time, settled, excess, tau):
    """settled before the event and settled (1 + excess exp(-(t - event) / tau)) after it."""
    after = np.clip(time - EVENT, 0, None)
    return settled * (1 + excess * np.exp(-after / tau) * (time >= EVENT))


def expected(excess, tau):
    return tau * math.log(abs(excess) / BAND)


def record(tones, stop=STOP, step=1e-9, level=0.8):
    """OUT with each tone (frequency, settled, excess, tau) and a little jitter on the time steps."""
    generator = np.random.default_rng(7)
    time = np.cumsum(np.full(int(stop / step), step) * generator.uniform(0.6, 1.0, int(stop / step)))
    value = np.full_like(time, level)
    for frequency, settled, excess, tau in tones:
        value += amplitude(time, settled, excess, tau) * np.sin(2 * np.pi * frequency * time + 0.3)
    return time, value


def write_raw(path, time, value):
    lines = ["Title: settling test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 2", f"No. Points: {time.size}", "Variables:", "\t0\ttime\ttime", "\t1\tv(out)\tvoltage",
             "Values:"]
    for index, (moment, level) in enumerate(zip(time, value)):
        lines += [f" {index}\t{moment:.15e}", f"\t{level:.15e}"]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("excess, tau", [(0.5, 1e-6), (-0.4, 2e-6), (2.0, 0.5e-6)])
def test_known_exponential(excess, tau):
    time, value = record([(1e6, 0.12, excess, tau)])
    (result,) = settling.settling(time, value, [1e6], EVENT)
    assert result.time == pytest.approx(expected(excess, tau), rel=0.03)
    assert result.settled == pytest.approx(0.12, rel=1e-3)
    assert result.before == pytest.approx(0.12, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_two_tones_apart_in_both_orders(order):
    tones = [(1e6, 0.12, 0.5, 2e-6), (16.434e6, 0.10, -0.6, 0.8e-6)]
    time, value = record(tones)
    frequencies = [tone[0] for tone in tones][::order]
    results = {result.frequency: result for result in settling.settling(time, value, frequencies, EVENT)}
    for frequency, settled, excess, tau in tones:
        assert results[frequency].time == pytest.approx(expected(excess, tau), rel=0.03)
        assert results[frequency].settled == pytest.approx(settled, rel=2e-3)


def test_level_drift_stays_out_of_the_tones():
    time, value = record([(1e6, 0.12, 0.5, 1e-6), (4.113e6, 0.12, 0.0, 1e-6)])
    value += 0.05 * np.exp(-np.clip(time - EVENT, 0, None) / 3e-6) * (time >= EVENT)
    low, edge = settling.settling(time, value, [1e6, 4.113e6], EVENT)
    assert low.time == pytest.approx(expected(0.5, 1e-6), rel=0.05)
    assert edge.time < 0.5e-6


def test_a_step_within_the_band_settles_at_once():
    time, value = record([(1e6, 0.12, 0.5 * BAND, 1e-6)])
    (result,) = settling.settling(time, value, [1e6], EVENT)
    assert result.time == 0.0


def test_tone_that_keeps_growing_fails():
    time, value = record([(1e6, 0.12, 0.0, 1e-6)])
    value += 0.12 * 0.1 * (time / STOP) * np.sin(2 * np.pi * 1e6 * time + 0.3)
    with pytest.raises(SettlingError, match="does not settle"):
        settling.settling(time, value, [1e6], EVENT)


def test_tone_that_keeps_beating_fails():
    time, value = record([(1e6, 0.12, 0.0, 1e-6)])
    value += 0.12 * 0.03 * np.sin(2 * np.pi * 1e5 * time) * np.sin(2 * np.pi * 1e6 * time + 0.3)
    with pytest.raises(SettlingError, match="does not settle"):
        settling.settling(time, value, [1e6], EVENT)


def test_slow_exponential_fails():
    time, value = record([(1e6, 0.12, 0.5, 10e-6)])
    with pytest.raises(SettlingError, match="does not settle"):
        settling.settling(time, value, [1e6], EVENT)


def test_missing_tone_fails():
    time, value = record([(1e6, 0.12, 0.0, 1e-6)])
    with pytest.raises(SettlingError, match="no tone"):
        settling.settling(time, np.full_like(time, 0.8), [1e6], EVENT)


def test_record_too_short_for_the_tail_fails():
    time, value = record([(1e6, 0.12, 0.5, 1e-6)], stop=9e-6)
    with pytest.raises(SettlingError, match="too short"):
        settling.settling(time, value, [1e6], EVENT)


def test_window_under_a_period_fails():
    time, value = record([(1e6, 0.12, 0.5, 1e-6)])
    with pytest.raises(SettlingError, match="period"):
        settling.envelope(time, value, [1e6], 0.5e-6)


def test_not_finite_fails():
    time, value = record([(1e6, 0.12, 0.5, 1e-6)])
    value[100] = np.nan
    with pytest.raises(MeasurementError):
        settling.settling(time, value, [1e6], EVENT)


def test_raw_file_round_trip(tmp_path):
    time, value = record([(1e6, 0.12, 0.5, 1e-6)], step=2e-9)
    path = tmp_path / "case.raw"
    write_raw(path, time, value)
    (result,) = settling.case_settling(path, [1e6], EVENT)
    assert result.time == pytest.approx(expected(0.5, 1e-6), rel=0.03)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawFileError):
        settling.case_settling(tmp_path / "absent.raw", [1e6], EVENT)


def test_garbled_raw_file_fails(tmp_path):
    time, value = record([(1e6, 0.12, 0.5, 1e-6)], step=2e-9)
    path = tmp_path / "case.raw"
    write_raw(path, time, value)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(RawFileError):
        settling.case_settling(path, [1e6], EVENT)
    path.write_bytes(b"\x00\xff garbage \x13\x37" * 40)
    with pytest.raises(RawFileError):
        settling.case_settling(path, [1e6], EVENT)


def test_deck_takes_the_codes():
    text = settling.deck({"20m": 12, "5m": 9})
    assert ".param code20=12 code5=9" in text
    assert text.count(".param code20=") == 1


def test_deck_event_and_tone_match():
    text = settling.DECK.read_text()
    assert f"tevent={settling.EVENT * 1e6:g}u" in text
    assert f"tone={settling.TONE:g}" in text
    for raw, _, _ in settling.CASES.values():
        assert f"write {raw} v(out)" in text
