"""Settling of OUT's tone amplitudes after a mode change, from benches/blocks/mode_settling.sp at one corner.

    python3 -m hoyladder.settling --corner ss_hot

finds the corner's trim codes as the benches do, runs the deck with them (every cell as its schematic) and prints,
for each case and tone, the time from the event until the tone stays within 0.1 dB of its settled amplitude.
"""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys
import time as clock

import numpy as np
from scipy.interpolate import CubicSpline

from . import benches, measure, rawfile, spice, trim

DECK = spice.ROOT / "benches" / "blocks" / "mode_settling.sp"
TOLERANCE_DB = 0.1
# the settled amplitude is the mean over the record's last TAIL, where every window must agree within half the
# tolerance
TAIL = 6e-6
STEP = 50e-9
# a settled tone below this gain against its input means the filter never ran
LEAST_GAIN_DB = -6.0

EVENT = 4e-6
TONE = 0.125
LOW_TONE = 1e6
EDGE_TONE = {"20m": 0.9 * 18.26e6, "5m": 0.9 * 4.57e6}
# raw file, the range after the event and what happens at the event
CASES = {
    "range_down": ("settle_range_down.raw", "5m", "RANGE 0 to 1 (20 to 5 MHz), TRIM at the 5 MHz code"),
    "range_up": ("settle_range_up.raw", "20m", "RANGE 1 to 0 (5 to 20 MHz), TRIM at the 20 MHz code"),
    "trim": ("settle_trim.raw", "20m", "TRIM 16 to the 20 MHz code, 20 MHz range"),
    "supply_20m": ("settle_supply_20m.raw", "20m", "end of a 2 us VDDA ramp with EN high, 20 MHz range"),
    "supply_5m": ("settle_supply_5m.raw", "5m", "end of a 2 us VDDA ramp with EN high, 5 MHz range"),
}


class SettlingError(ValueError):
    pass


@dataclasses.dataclass
class Settling:
    frequency: float
    settled: float        # peak amplitude over the record's last TAIL (V)
    before: float         # peak amplitude of the last window that ends before the event (V), nan without one
    time: float           # from the event until the amplitude stays within the tolerance (s)


def envelope(time, value, frequencies, window, step=STEP):
    """Peak amplitude of each tone in windows of `window` seconds that slide by `step`.

    Each window is a least-squares fit of a constant, a slope and a sine and cosine of every tone, so the tones are
    demodulated apart and a drift of OUT's level stays out of them. Returns the window centres and one row of
    amplitudes per tone.
    """
    time, value = measure._series(time, value, ("time", "waveform"), 8)
    value = value.astype(float)
    if np.any(np.diff(time) <= 0):
        raise SettlingError("time is not strictly increasing")
    frequencies = [measure._frequency(f, "tone frequency") for f in frequencies]
    if not frequencies or len(set(frequencies)) != len(frequencies):
        raise SettlingError(f"tones must be distinct and at least one, got {frequencies}")
    window, step = float(window), float(step)
    if not (math.isfinite(window) and math.isfinite(step) and window > 0 and step > 0):
        raise SettlingError(f"window and step must be positive, got {window!r} and {step!r}")
    if window * min(frequencies) < 1 - 1e-9:
        raise SettlingError(f"a {window:g} s window holds less than one period of {min(frequencies):g} Hz")
    if time[-1] - time[0] < window:
        raise SettlingError(f"the record ({time[-1] - time[0]:g} s) is shorter than one window ({window:g} s)")

    # a uniform grid of 64 points a period of the highest tone
    spacing = 1 / (64 * max(frequencies))
    grid = np.arange(time[0], time[-1], spacing)
    uniform = CubicSpline(time, value)(grid)
    points = int(round(window / spacing))
    stride = max(1, int(round(step / spacing)))
    starts = np.arange(0, grid.size - points + 1, stride)

    local = (np.arange(points) - (points - 1) / 2) * spacing
    amplitudes = np.empty((len(frequencies), starts.size))
    for column, start in enumerate(starts):
        span = grid[start:start + points]
        basis = [np.ones(points), local / window]
        for frequency in frequencies:
            phase = 2 * np.pi * frequency * span
            basis += [np.cos(phase), np.sin(phase)]
        coefficients, *_ = np.linalg.lstsq(np.column_stack(basis), uniform[start:start + points], rcond=None)
        amplitudes[:, column] = np.hypot(coefficients[2::2], coefficients[3::2])
    centres = grid[starts] + (points - 1) / 2 * spacing
    return centres, amplitudes


def settling(time, value, frequencies, event, tolerance_db=TOLERANCE_DB, window=None, step=STEP, tail=TAIL):
    """Settling of each tone after the event (s): the last time its amplitude lies outside tolerance_db of the
    amplitude at the end of the record, interpolated between window centres.

    The window defaults to one period of the lowest tone. The record must end in a tail in which every window lies
    within half the tolerance of the settled amplitude, or the tone is taken as never settled.
    """
    window = 1 / min(measure._frequency(f, "tone frequency") for f in frequencies) if window is None else window
    centres, amplitudes = envelope(time, value, frequencies, window, step)
    event, tail = float(event), float(tail)
    tolerance_db = float(tolerance_db)
    if not tolerance_db > 0:
        raise SettlingError(f"tolerance must be positive, got {tolerance_db!r} dB")
    half = window / 2
    last = centres[-1] + half
    in_tail = centres - half >= last - tail
    if not (np.count_nonzero(in_tail) >= 2 and last - tail > event):
        raise SettlingError(f"the record ends {last - event:.3g} s after the event, too short for a {tail:g} s tail")

    value = np.asarray(value, dtype=float)
    scale = max(np.ptp(value), np.abs(value).max())
    results = []
    for frequency, amplitude in zip(frequencies, amplitudes):
        settled = float(amplitude[in_tail].mean())
        if not settled > 1e-9 * scale:
            raise SettlingError(f"no tone at {frequency:g} Hz at the end of the record")
        error = np.abs(20 * np.log10(np.maximum(amplitude, 1e-300) / settled))
        if error[in_tail].max() > tolerance_db / 2:
            raise SettlingError(f"the {frequency:g} Hz tone does not settle: its amplitude still moves by "
                                f"{error[in_tail].max():.3f} dB in the record's last {tail:g} s")
        after = centres + half > event
        outside = np.nonzero(after & (error > tolerance_db))[0]
        if outside.size == 0:
            moment = event
        else:
            index = outside[-1]
            # the next window lies inside, as the tail does
            share = (error[index] - tolerance_db) / (error[index] - error[index + 1])
            moment = centres[index] + share * (centres[index + 1] - centres[index])
        ended = np.nonzero(centres + half <= event)[0]
        before = float(amplitude[ended[-1]]) if ended.size else math.nan
        results.append(Settling(frequency, settled, before, max(0.0, float(moment - event))))
    return results


def case_settling(path, frequencies, event, **options):
    """settling() of v(out) in the transient plot of one raw file."""
    plot = rawfile.find(rawfile.read(path), "Transient Analysis")
    time = np.real(plot["time"])
    out = np.real(plot["v(out)"])
    return settling(time, out, frequencies, event, **options)


def codes(corner, folder):
    """Each range's trim code at the corner, searched at 27 C and 3.3 V as the benches do (integ2 as its schematic)."""
    bench = benches.Bench("search", spice.header(corner), spice.cell_netlist(leaves_only=True), folder)
    return {band: bench.find_code(band) for band in ("20m", "5m")}


def deck(found):
    text = DECK.read_text()
    line = re.compile(r"(?m)^\.param code20=\d+ code5=\d+")
    if len(line.findall(text)) != 1:
        raise SettlingError(f"{DECK}: no single '.param code20=N code5=N' line")
    return line.sub(f".param code20={found['20m']} code5={found['5m']}", text, count=1)


def run(corner_name, folder):
    corner = spice.corners()[corner_name]
    # absolute, since ngspice runs in the folder and writes the raw files that the search names
    folder = pathlib.Path(folder).resolve()
    started = clock.process_time()
    found = codes(corner, folder / "search")
    print(f"{corner_name} trim codes: {found['20m']} in the 20 MHz range, {found['5m']} in the 5 MHz range")

    text = deck(found).split("\n", 1)
    body = text[0] + "\n" + spice.header(corner) + spice.cell_netlist() + text[1]
    spice.run(body, folder, DECK.stem, timeout=7200)

    worst = 0.0
    for name, (raw, band, label) in CASES.items():
        tones = (LOW_TONE, EDGE_TONE[band])
        for result in case_settling(folder / raw, tones, EVENT):
            gain = 20 * math.log10(result.settled / TONE)
            if gain < LEAST_GAIN_DB:
                raise SettlingError(f"{name}: the {result.frequency / 1e6:.2f} MHz tone settles at {gain:.1f} dB, "
                                    "so the filter did not run")
            before = "none" if math.isnan(result.before) else f"{1e3 * result.before:.2f} mV"
            print(f"{name} ({label}): {result.frequency / 1e6:.3f} MHz settles in {1e6 * result.time:.2f} us, "
                  f"to {1e3 * result.settled:.2f} mV ({gain:+.2f} dB), before the event {before}")
            benches.figure(f"settle_{name}_{'low' if result.frequency == LOW_TONE else 'edge'}_us", 1e6 * result.time)
            worst = max(worst, result.time)
    benches.figure("settle_worst_us", 1e6 * worst)
    # ngspice runs as a child, so its time is in the children's share
    used = os.times()
    print(f"CPU time {(clock.process_time() - started + used.children_user + used.children_system) / 60:.1f} minutes")


def main(argv=None):
    parser = argparse.ArgumentParser(description="tone settling after a RANGE edge, a TRIM step and a VDDA ramp")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    if args.corner not in spice.corners():
        print(f"unknown corner {args.corner}", file=sys.stderr)
        return 2
    folder = args.out or spice.ROOT / "build" / "settling" / args.corner
    try:
        run(args.corner, folder)
    except (spice.SimulationError, rawfile.RawFileError, measure.MeasurementError, SettlingError, trim.TrimError,
            KeyError) as error:
        print(f"settling failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
