"""The filter's response at the typical corner in both ranges, trimmed, plotted for the datasheet."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import benches, measure, spice


def main(argv=None):
    parser = argparse.ArgumentParser(description="simulate the trimmed filter at one corner and plot |H|")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", default=str(spice.ROOT / "build" / "response" / "response.png"))
    args = parser.parse_args(argv)

    corner = spice.corners()[args.corner]
    bench = benches.Bench(
        "response", spice.header(corner), spice.cell_netlist(leaves_only=True),
        spice.ROOT / "build" / "response" / args.corner)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for band, spec in benches.RANGES.items():
        code = bench.find_code(band)
        freq, h = bench.response({"rng": spec["rng"], "code": code, "acin": 1}, "dec 50 10k 200Meg")
        fc = measure.cutoff(freq, h)
        print(f"{band}: code {code}, cutoff {fc / 1e6:.3f} MHz, ripple {measure.ripple(freq, h, fc):.2f} dB, "
              f"attenuation at 3 fc {measure.attenuation(freq, h, spec['stop']):.1f} dB")
        axis.semilogx(freq, 20 * np.log10(np.abs(h)), label=f"{band[:-1]} MHz range, code {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-60, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    axis.set_title(f"hoyladder, schematic at {args.corner}, trimmed")
    figure.tight_layout()
    pathlib.Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.plot)
    print(f"plot written to {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
