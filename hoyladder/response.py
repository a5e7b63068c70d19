"""The filter's response at the typical corner in both ranges, trimmed, plotted for the datasheet."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import benches, measure, rawfile, spice


def main(argv=None):
    parser = argparse.ArgumentParser(description="simulate the trimmed filter at one corner and plot |H|")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", default=str(spice.ROOT / "build" / "response" / "response.png"))
    parser.add_argument("--trim-plot", help="also plot the cutoff at every code")
    parser.add_argument("--noise-plot", help="also plot the output noise density at the trimmed code")
    args = parser.parse_args(argv)

    corner = spice.corners()[args.corner]
    bench = benches.Bench(
        "response", spice.header(corner), spice.cell_netlist(leaves_only=True),
        spice.ROOT / "build" / "response" / args.corner)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    codes = {}
    for band, spec in benches.RANGES.items():
        code = codes[band] = bench.find_code(band)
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
    if args.trim_plot:
        trim_plot(bench, args.corner, args.trim_plot)
    if args.noise_plot:
        noise_plot(bench, args.corner, codes, args.noise_plot)
    return 0


def trim_plot(bench, corner, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for band, spec in benches.RANGES.items():
        found = bench.cutoffs(band, range(32))
        axis.plot(list(found), [100 * (fc / spec["target"] - 1) for fc in found.values()], "o-", markersize=3,
                  label=f"{band[:-1]} MHz range")
        print(f"{band} cutoff at codes 0, 16 and 31: {found[0] / 1e6:.3f}, {found[16] / 1e6:.3f}, {found[31] / 1e6:.3f} MHz")
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("cutoff error (%)")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    axis.set_title(f"hoyladder, schematic at {corner}, cutoff against code")
    figure.tight_layout()
    figure.savefig(path)
    print(f"plot written to {path}")


def noise_plot(bench, corner, codes, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for band, spec in benches.RANGES.items():
        plots = bench.simulate(f"noise v(out) vinp dec 20 1k {spec['stop']:g} 1\nsetplot noise1\nwrite RAW onoise_spectrum",
                               {"rng": spec["rng"], "code": codes[band]})
        plot = rawfile.find(plots, "Noise Spectral Density Curves")
        freq = np.real(plot["frequency"])
        density = np.abs(plot["onoise_spectrum"])
        axis.loglog(freq, 1e9 * density, label=f"{band[:-1]} MHz range, code {codes[band]}")
        print(f"{band} output noise density at 10 kHz {1e9 * np.interp(10e3, freq, density):.1f} nV/rtHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    axis.set_title(f"hoyladder, schematic at {corner}, .noise at OUT")
    figure.tight_layout()
    figure.savefig(path)
    print(f"plot written to {path}")


if __name__ == "__main__":
    sys.exit(main())
