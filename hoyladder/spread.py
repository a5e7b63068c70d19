"""The model's spread under mismatch: block runs of one kit mismatch sample, at code 16, fitted as the model bench fits them.

Each sample's block runs draw their own mismatch, which is not the draw of the same sample's whole-filter runs, so
only the spreads compare with the transistors' sampled rows, never one sample with another.
"""

import sys

import numpy as np

from . import benches, measure, model, rawfile, spice, trim

CODE = 16


def spread_bench(bench):
    for band, spec in benches.RANGES.items():
        ladder = benches.block_ladder(bench, band, CODE)
        benches.print_ladder(band, ladder)
        freq = np.logspace(4, np.log10(spec["stop"] * 3), 600)
        response = ladder.response(freq)
        cutoff = measure.cutoff(freq, response)
        benches.figure(f"fc_{band}_mhz", cutoff / 1e6)
        benches.figure(f"ripple_{band}_db", measure.ripple(freq, response, cutoff))
        for integ in (ladder.integ1, ladder.integ2, ladder.integ3):
            benches.figure(f"t_{integ.name}_{band}", integ.t)
        i2, i3 = ladder.integ2, ladder.integ3
        benches.figure(f"ratio_integ2_{band}", i2.copies["to3"] / i2.copies["to1"])
        benches.figure(f"ratio_integ3_{band}", i3.copies["out"] / i3.copies["to2"])


def main():
    bench = benches.Bench.from_signoff("spread")
    try:
        spread_bench(bench)
    except (spice.SimulationError, rawfile.RawFileError, measure.MeasurementError, model.ModelError,
            trim.TrimError, KeyError) as error:
        print(f"spread failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
