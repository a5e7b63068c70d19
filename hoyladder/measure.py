"""Filter figures from simulated responses. Frequencies in Hz, magnitudes linear unless named dB."""

import math

import numpy as np
from scipy.interpolate import CubicSpline


class MeasurementError(ValueError):
    pass


def _series(x, y, names, least):
    """Two finite 1-D arrays of one length, with at least `least` points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasurementError(f"{names[0]} and {names[1]} must be 1-D of one length, got {x.shape} and {y.shape}")
    if x.size < least:
        raise MeasurementError(f"{names[1]} has {x.size} points, at least {least} are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{names[1]} holds a NaN or an infinite value")
    return x, y


def _response(freq, h):
    freq, h = _series(freq, h, ("frequency", "response"), 2)
    if freq[0] <= 0:
        raise MeasurementError(f"frequencies must be positive, the first is {freq[0]:g} Hz")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies are not strictly increasing (unsorted or duplicated)")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasurementError("response is exactly zero at some frequency, its gain in dB is undefined")
    return freq, 20 * np.log10(magnitude)


def _frequency(f, name="frequency"):
    try:
        f = float(f)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} {f!r} is not a number") from None
    if not math.isfinite(f) or f <= 0:
        raise MeasurementError(f"{name} must be positive and finite, got {f!r}")
    return f


def _interpolate(freq, db, f):
    if f < freq[0] or f > freq[-1]:
        raise MeasurementError(f"{f:.6g} Hz is outside the data, {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    return float(np.interp(math.log(f), np.log(freq), db))


def _reference(freq, db, ref_freq):
    if ref_freq is None:
        return float(db[0])
    return _interpolate(freq, db, _frequency(ref_freq, "reference frequency"))


def gain_db(freq, h, f):
    freq, db = _response(freq, h)
    return _interpolate(freq, db, _frequency(f))


def cutoff(freq, h, ref_freq=None, drop_db=3.0):
    """First frequency above the reference where the gain is drop_db below it."""
    freq, db = _response(freq, h)
    drop_db = float(drop_db)
    if not drop_db > 0:
        raise MeasurementError(f"drop must be positive, got {drop_db!r} dB")
    reference = _reference(freq, db, ref_freq)
    level = reference - drop_db
    start = freq[0] if ref_freq is None else float(ref_freq)

    above = np.nonzero(freq > start)[0]
    under = above[db[above] <= level]
    if under.size == 0:
        raise MeasurementError(
            f"gain never falls to {level:.3f} dB ({drop_db:g} dB under the reference) up to {freq[-1]:.6g} Hz")
    index = under[0]
    if index == above[0]:
        low_f, low_db = start, reference
    else:
        low_f, low_db = freq[index - 1], db[index - 1]

    fraction = (low_db - level) / (low_db - db[index])
    log_f = math.log(low_f) + fraction * (math.log(freq[index]) - math.log(low_f))
    return math.exp(log_f)


def ripple(freq, h, fc, start=10e3, edge=0.913):
    """Peak-to-peak gain in dB over [start, edge*fc]."""
    freq, db = _response(freq, h)
    start = _frequency(start, "window start")
    stop = _frequency(fc, "cutoff") * float(edge)
    if not stop > start:
        raise MeasurementError(f"ripple window is empty, {start:.6g} to {stop:.6g} Hz")
    if start < freq[0] or stop > freq[-1]:
        raise MeasurementError(
            f"ripple window {start:.6g} to {stop:.6g} Hz is not covered by the data, {freq[0]:.6g} to {freq[-1]:.6g} Hz")

    inside = db[(freq > start) & (freq < stop)]
    window = np.concatenate(([_interpolate(freq, db, start), _interpolate(freq, db, stop)], inside))
    return float(window.max() - window.min())


def attenuation(freq, h, f_stop, ref_freq=None):
    """Passband gain minus gain at f_stop, in dB."""
    freq, db = _response(freq, h)
    reference = _reference(freq, db, ref_freq)
    return reference - _interpolate(freq, db, _frequency(f_stop, "stop frequency"))


def rejection_db(signal_gain, supply_gain):
    """Supply rejection referred to the output through the signal gain, in dB."""
    magnitudes = []
    for name, gain in (("signal gain", signal_gain), ("supply gain", supply_gain)):
        if np.ndim(gain) != 0:
            raise MeasurementError(f"{name} must be a single value")
        magnitude = abs(complex(gain))
        if not math.isfinite(magnitude) or magnitude == 0:
            raise MeasurementError(f"{name} is {gain!r}, rejection is undefined")
        magnitudes.append(magnitude)
    return 20 * math.log10(magnitudes[0] / magnitudes[1])


def _harmonics(time, value, f0, harmonics, periods):
    """Peak amplitudes of harmonics 1..harmonics over the last whole periods."""
    time, value = _series(time, value, ("time", "waveform"), 4)
    value = value.astype(float)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    f0 = _frequency(f0, "fundamental frequency")
    if int(harmonics) != harmonics or harmonics < 1:
        raise MeasurementError(f"harmonic count must be a positive integer, got {harmonics!r}")
    harmonics = int(harmonics)

    # a small allowance keeps a record of exactly n periods from counting as n - 1
    available = math.floor((time[-1] - time[0]) * f0 + 1e-6)
    count = available if periods is None else periods
    if int(count) != count or count < 2:
        raise MeasurementError(f"need at least 2 whole periods of {f0:.6g} Hz, have {available} (asked {periods})")
    count = int(count)
    if count > available:
        raise MeasurementError(f"asked for {count} periods of {f0:.6g} Hz, the record holds {available}")

    samples = count * 64 * harmonics
    span = count / f0
    start = max(time[-1] - span, time[0])
    first = max(np.searchsorted(time, start) - 2, 0)
    spline = CubicSpline(time[first:], value[first:])
    grid = start + span * np.arange(samples) / samples
    uniform = spline(grid)
    uniform -= uniform.mean()

    spectrum = np.fft.rfft(uniform) / samples
    amplitudes = 2 * np.abs(spectrum[count * np.arange(1, harmonics + 1)])
    if not amplitudes[0] > 1e-9 * max(np.abs(uniform).max(), np.finfo(float).tiny):
        raise MeasurementError(f"fundamental at {f0:.6g} Hz is zero")
    return amplitudes


def thd_dbc(time, value, f0, harmonics=7, periods=None):
    """Harmonics 2..harmonics against the fundamental, in dBc."""
    if int(harmonics) != harmonics or harmonics < 2:
        raise MeasurementError(f"THD needs harmonics of 2 or more, got {harmonics!r}")
    amplitudes = _harmonics(time, value, f0, harmonics, periods)
    distortion = np.sum(amplitudes[1:] ** 2)
    if distortion == 0:
        raise MeasurementError("no harmonic power at all, THD is below resolution")
    return float(10 * np.log10(distortion / amplitudes[0] ** 2))


def amplitude(time, value, f0, periods=None):
    """Peak amplitude of the fundamental."""
    return float(_harmonics(time, value, f0, 1, periods)[0])


def worst(values, key):
    """Worst of several figures: the largest for key 'max', the smallest for 'min', the farthest from zero (with its
    sign) for 'abs'."""
    if key not in ("max", "min", "abs"):
        raise MeasurementError(f"key must be 'max', 'min' or 'abs', got {key!r}")
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise MeasurementError("figures must be numbers") from None
    if not values:
        raise MeasurementError("no figures to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"a figure is not finite: {values}")
    if key == "abs":
        return max(values, key=abs)
    return max(values) if key == "max" else min(values)


SAMPLED_RECORD_LEAST = 16
# rounding of a double-precision FFT lies near -300 dB; SNDR is only read down to -200 dB
SAMPLED_RESOLUTION = 1e-20


def sndr_db(samples, tone, sample_rate):
    """SNDR of a coherently sampled tone: its bin against every other bin up to Nyquist, DC left out."""
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("samples must be numbers") from None
    if samples.ndim != 1:
        raise MeasurementError(f"samples must be one record, got shape {samples.shape}")
    count = samples.size
    if count < SAMPLED_RECORD_LEAST:
        raise MeasurementError(f"the record has {count} samples, at least {SAMPLED_RECORD_LEAST} are needed")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the record holds a NaN or an infinite value")
    tone = _frequency(tone, "tone")
    sample_rate = _frequency(sample_rate, "sample rate")

    cycles = tone * count / sample_rate
    tone_bin = round(cycles)
    if abs(cycles - tone_bin) > 1e-6:
        raise MeasurementError(f"{tone:.6g} Hz is not coherent: {cycles:.6f} periods in {count} samples")
    if not 0 < tone_bin < count / 2:
        raise MeasurementError(f"tone bin {tone_bin} is outside 1 to {(count - 1) // 2} of a {count}-sample record")
    if math.gcd(tone_bin, count) != 1:
        raise MeasurementError(f"tone bin {tone_bin} shares a factor with the record length {count}")

    # one-sided power of each bin, the Nyquist bin of an even record counted once
    power = np.abs(np.fft.rfft(samples) / count) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    signal = power[tone_bin]
    rest = power[1:tone_bin].sum() + power[tone_bin + 1:].sum()
    if not signal > 0 or int(np.argmax(power[1:])) + 1 != tone_bin:
        raise MeasurementError(f"bin {tone_bin} is not the largest in the record, so it holds no tone at {tone:.6g} Hz")
    if not rest > SAMPLED_RESOLUTION * signal:
        raise MeasurementError("the record holds nothing but the tone, SNDR is below resolution")
    return float(10 * np.log10(signal / rest))
