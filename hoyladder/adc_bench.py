"""The adc bench: OUT into the track switch and capacitor of a sampling ADC input, against the static 1 pF load."""

import dataclasses
import math
import os
import sys

import numpy as np

from . import benches, measure, rawfile, spice, trim

SAMPLER = benches.ROOT / "benches" / "adc.inc"
CLOCKS = benches.ROOT / "benches" / "adc_clock.inc"

RATES = {"20m": 80e6, "5m": 20e6}
RIPPLE_EDGES = {"20m": 18.26e6, "5m": 4.57e6}
AMPLITUDE = 0.25   # half scale, peak of INP - INN

# shares of the clock period; the track edge is the sampled one, so the switch is open for every reset edge
TRACK = 0.45
RESET_START = 0.55
RESET_WIDTH = 0.3
EDGE = 200e-12
RESET_EDGE = 1e-9
LEAD_PERIODS = 4

# the clocks start LEAD_PERIODS before the record, because every edge costs about 40 time points and the settling
# ladder needs none; 0.4 and 1.6 us are ten times the slowest decay of the prototype's poles in each range
SETTLE = {"20m": 0.4e-6, "5m": 1.6e-6}
STEPS_PER_PERIOD = 20
# steps of 1 ns and more stopped ngspice at some track edges in the 5 MHz range (timestep too small); each run that
# had stopped went through with 0.5 ns
MAX_STEP = 0.5e-9

RESETS = {"vssa": "reset to VSSA", "mid": "reset to the output's rest level"}

# the sets, chosen by ADC_SET: every tone, reset case and range (full, make adc); the 20 MHz range alone, where the
# track phase is a quarter as long and the loss is found, with shorter records (20m, a 40-sample record puts the
# 1 MHz tone at 2 MHz); the 5 MHz range alone as in the full set (5m); and the edge tone of the 20 MHz range reset to
# VSSA, which CI runs at every corner in 19 samples (16.84 MHz, bin 4) to stay near 10 CPU minutes for the four corners
SETS = {
    "full": {"bands": ("20m", "5m"), "tones": ("1mhz", "edge"), "resets": ("vssa", "mid"),
             "counts": {"1mhz": {"20m": 80, "5m": 20}, "edge": {"20m": 53, "5m": 53}}},
    "20m": {"bands": ("20m",), "tones": ("1mhz", "edge"), "resets": ("vssa", "mid"),
            "counts": {"1mhz": {"20m": 40}, "edge": {"20m": 29}}},
    "5m": {"bands": ("5m",), "tones": ("1mhz", "edge"), "resets": ("vssa", "mid"),
           "counts": {"1mhz": {"5m": 20}, "edge": {"5m": 53}}},
    "ci": {"bands": ("20m",), "tones": ("edge",), "resets": ("vssa",), "counts": {"edge": {"20m": 19}}},
}


def coherent_bin(target, sample_rate, count):
    """The bin nearest target that is coprime with count and below Nyquist, and its frequency."""
    target = float(target)
    if not (math.isfinite(target) and target > 0 and sample_rate > 0 and count >= 2):
        raise measure.MeasurementError(f"no coherent bin for {target!r} Hz at {sample_rate!r} Hz in {count!r} samples")
    allowed = [number for number in range(1, (count + 1) // 2) if math.gcd(number, count) == 1]
    if not allowed:
        raise measure.MeasurementError(f"a {count}-sample record has no coprime bin")
    ideal = target * count / sample_rate
    chosen = min(allowed, key=lambda number: (abs(number - ideal), number))
    return chosen, chosen * sample_rate / count


@dataclasses.dataclass
class Record:
    samples: np.ndarray
    out_start: np.ndarray = None    # OUT as each track phase starts
    out_swing: np.ndarray = None    # the farthest OUT goes from there within the track phase
    charge: np.ndarray = None       # charge into the sampling capacitor in each track phase


def sample_times(band, count):
    period = 1 / RATES[band]
    return SETTLE[band] + np.arange(count) * period, SETTLE[band] + (np.arange(count) + TRACK) * period


def rest_level(bench, band, code):
    """OUT with no signal, from an operating point of the static fixture."""
    params = {"rng": benches.RANGES[band]["rng"], "code": code}
    plot = rawfile.find(bench.simulate("op\nwrite RAW v(out)", params, repeated=True), "Operating Point")
    return float(np.real(plot["v(out)"][0]))


def run(bench, band, code, frequency, count, reset=None, level=0.0):
    """One transient: the static 1 pF (reset None), or the sampling input with its capacitor reset to level each period."""
    period = 1 / RATES[band]
    settle = SETTLE[band]
    params = {"rng": benches.RANGES[band]["rng"], "code": code, "amp": AMPLITUDE, "ftone": frequency,
              "period": period, "edge": EDGE, "resetedge": RESET_EDGE, "track": TRACK, "resetstart": RESET_START,
              "resetwidth": RESET_WIDTH, "vrst": level, "clockstart": settle - LEAD_PERIODS * period}
    stop = settle + count * period
    if reset is None:
        fixture_path, saved = (benches.FIXTURE, CLOCKS), "v(out)"
    else:
        fixture_path, saved = (SAMPLER, CLOCKS), "v(out) v(cs) i(vsense)"
    body = (f"save {saved}\ntran {period / 100:g} {stop:g} {settle - period:g} {min(period / STEPS_PER_PERIOD, MAX_STEP):g}\n"
            f"write RAW {saved}")
    plot = rawfile.find(bench.simulate(body, params, fixture_path=fixture_path), "Transient Analysis")
    time = np.real(plot["time"])
    starts, ends = sample_times(band, count)
    if time[0] > starts[0] or time[-1] < ends[-1]:
        raise rawfile.RawFileError(f"the transient covers {time[0]:.4g} to {time[-1]:.4g} s, not the record")
    out = np.real(plot["v(out)"])
    if reset is None:
        return Record(np.interp(ends, time, out))

    capacitor = np.real(plot["v(cs)"])
    current = np.real(plot["i(vsense)"])
    record = Record(np.interp(ends, time, capacitor), np.interp(starts, time, out), np.empty(count), np.empty(count))
    for index, (start, end) in enumerate(zip(starts, ends)):
        inside = (time > start) & (time < end)
        window_time = np.concatenate(([start], time[inside], [end]))
        window_out = np.interp(window_time, time, out)
        farthest = np.argmax(np.abs(window_out - record.out_start[index]))
        record.out_swing[index] = window_out[farthest] - record.out_start[index]
        record.charge[index] = np.trapezoid(np.interp(window_time, time, current), window_time)
    return record


def tone_case(bench, band, code, label, count, resets):
    """The static run and each sampled run of one tone; returns the loss and the mean shift of each reset case."""
    rate = RATES[band]
    target = 1e6 if label == "1mhz" else 0.9 * RIPPLE_EDGES[band]
    number, frequency = coherent_bin(target, rate, count)
    static = run(bench, band, code, frequency, count)
    static_sndr = measure.sndr_db(static.samples, frequency, rate)
    prefix = f"{band} {label} {frequency / 1e6:.4f} MHz (bin {number} of {count} at {rate / 1e6:g} MS/s)"
    print(f"{prefix} static 1 pF: SNDR {static_sndr:.2f} dB, mean {static.samples.mean():.4f} V")
    benches.figure(f"sndr_static_{label}_{band}_db", static_sndr)

    found = {}
    for reset in resets:
        level = 0.0
        if reset == "mid":
            level = rest_level(bench, band, code)
            print(f"{prefix} reset level {level:.4f} V")
        sampled = run(bench, band, code, frequency, count, reset, level)
        sndr = measure.sndr_db(sampled.samples, frequency, rate)
        shift = 1e3 * (sampled.samples.mean() - static.samples.mean())
        error = sampled.samples - static.samples
        # the share of the track-end error that a gain and an offset leave, which is what costs SNDR
        fit = np.polyfit(static.samples, error, 1)
        residue = error - np.polyval(fit, static.samples)
        print(f"{prefix} {RESETS[reset]}: SNDR {sndr:.2f} dB, loss {static_sndr - sndr:.2f} dB, mean shift {shift:.2f} mV")
        print(f"{prefix} {RESETS[reset]}: track-end error against the static run {1e3 * error.mean():.2f} mV mean, "
              f"{1e3 * error.std():.2f} mV rms, gain {100 * fit[0]:+.3f} %, {1e3 * residue.std():.3f} mV rms beyond gain and offset")
        print(f"{prefix} {RESETS[reset]}: OUT at track start from {sampled.out_start.min():.4f} to {sampled.out_start.max():.4f} V, "
              f"step from {1e3 * sampled.out_swing.min():.1f} to {1e3 * sampled.out_swing.max():.1f} mV, "
              f"charge from {1e12 * sampled.charge.min():.3f} to {1e12 * sampled.charge.max():.3f} pC")
        benches.figure(f"sndr_{label}_{band}_{reset}_db", sndr)
        benches.figure(f"sndr_loss_{label}_{band}_{reset}_db", static_sndr - sndr)
        benches.figure(f"mean_shift_{label}_{band}_{reset}_mv", shift)
        found[reset] = (static_sndr - sndr, shift)
    return found


def adc_bench(bench, chosen):
    losses = []
    for band in chosen["bands"]:
        code = bench.find_code(band)
        shifts = []
        for label in chosen["tones"]:
            found = tone_case(bench, band, code, label, chosen["counts"][label][band], chosen["resets"])
            loss = measure.worst([value for value, _ in found.values()], "max")
            benches.figure(f"sndr_loss_{label}_{band}_db", loss)
            losses.append(loss)
            shifts += [shift for _, shift in found.values()]
        benches.figure(f"mean_shift_{band}_mv", measure.worst(shifts, "abs"))
    benches.figure("sndr_loss_db", measure.worst(losses, "max"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m hoyladder.adc_bench (a command bench of signoff/hoyladder.toml)", file=sys.stderr)
        return 2
    name = os.environ.get("ADC_SET") or "ci"
    if name not in SETS:
        print(f"adc: ADC_SET must be one of {', '.join(SETS)}, not {name!r}", file=sys.stderr)
        return 2
    chosen = SETS[name]
    print(f"adc set {name}: ranges {', '.join(chosen['bands'])}, tones {', '.join(chosen['tones'])}, "
          f"resets {', '.join(chosen['resets'])}, track {TRACK:.2f} of the period, {1e12 * EDGE:.0f} ps edges")
    bench = benches.Bench.from_signoff("adc")
    try:
        adc_bench(bench, chosen)
    except (spice.SimulationError, rawfile.RawFileError, measure.MeasurementError, trim.TrimError, KeyError) as error:
        print(f"adc failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
