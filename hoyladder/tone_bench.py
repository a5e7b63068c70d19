"""The tone bench: a long full-scale tone through the ladder model, with the large-signal transfers from DC sweeps."""

import math
import os
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import benches, measure, model, rawfile, spice, tone, trim


# each sweep reaches well past the full-scale peaks of its block (the copies' comments in cells/integ*.spice)
SWEEPS = {
    "vd": (-0.75, 0.75, 0.005),
    "ia1": (-150e-6, 150e-6, 1e-6),
    "ix": (-250e-6, 250e-6, 2e-6),
    "ia3": (-250e-6, 250e-6, 2e-6),
}
VECTORS = {
    "vd": ("v(vd)", "i(vpv)"),
    "ia1": ("v(b1)", "i(vp12)"),
    "ix": ("v(b2)", "i(vpa2)", "i(vp21)", "i(vp23)"),
    "ia3": ("v(b3)", "i(vp32)", "i(vp3s)"),
}
RELEASED = benches.RELEASED
HELD = 1e-3

SAMPLES = 2 ** 16
SETTLE = 4096
SAMPLES_PER_PERIOD = 64
AMPLITUDE = 0.5   # full scale, peak of INP - INN
SEED = 1


# with every node B held, then every node A, each cell's device groups one at a time
HELD_B_SWEEPS = {"ia1": (-150e-6, 150e-6, 2e-6), "ia2": (-150e-6, 150e-6, 2e-6), "ia3": (-200e-6, 200e-6, 2e-6)}
HELD_A_SPAN = (-0.3, 0.3, 0.005)


def sweep_values(plot, name, low, high, step):
    """The swept values of one DC plot, checked against the sweep asked for."""
    values = np.real(next(iter(plot.variables.values())))
    count = int(round((high - low) / step)) + 1
    if values.size != count or not (math.isclose(values[0], low, abs_tol=step / 100)
                                    and math.isclose(values[-1], high, abs_tol=step / 100)):
        raise rawfile.RawFileError(f"sweep {name}: expected {count} points from {low:g} to {high:g}, found {values.size}")
    return values


def dc_curves(bench, conditions=None):
    """Every static curve of the time-domain model, from DC sweeps with VINT held at its operating point.

    Returns the curves of the node-B model and of the cell model, which share vtoi's and the copies'.
    """
    released = {**benches.MODEL_HOLDS, **{key: 0 for key in benches.MODEL_SELECTORS}}
    nodes = [f"v({node}{number})" for node in "ab" for number in (1, 2, 3)]
    plots = bench.simulate(f"op\nwrite RAW v(vint) {' '.join(nodes)}", released, conditions,
                           fixture_path=benches.MODEL_FIXTURE, sources="")
    operating = rawfile.find(plots, "Operating Point")
    vint = float(np.real(operating["v(vint)"][0]))
    held = dict(released, rhold=HELD, vhold=vint)
    for node in nodes:
        held[f"v{node[2:-1]}"] = float(np.real(operating[node][0]))

    sweeps = []
    body = ["set appendwrite"]
    for name, (low, high, step) in SWEEPS.items():
        body += [f"dc {name} {low:g} {high:g} {step:g}", f"write RAW {' '.join(VECTORS[name])}"]
        sweeps.append((name, low, high, step))
    # integ2's servo is switched off while its nodes are held, or it would drive its replica against the hold
    body += [f"alterparam rhb={HELD}", "alterparam kservo=0", "reset"]
    for name, (low, high, step) in HELD_B_SWEEPS.items():
        number = name[-1]
        body += [f"dc {name} {low:g} {high:g} {step:g}", f"write RAW v(a{number}) i(vhb{number})"]
        sweeps.append((f"held B {name}", low, high, step))
    body += [f"alterparam rha={HELD}", "reset"]
    for number in (1, 2, 3):
        level = held[f"vb{number}"]
        low, high, step = (level + HELD_A_SPAN[0], level + HELD_A_SPAN[1], HELD_A_SPAN[2])
        body += [f"dc vhb{number} {low:.6f} {high:.6f} {step:g}", f"write RAW v(b{number}) i(vha{number}) i(vhb{number})"]
        sweeps.append((f"held A vhb{number}", low, high, step))
    plots = [plot for plot in bench.simulate("\n".join(body), held, conditions, fixture_path=benches.MODEL_FIXTURE, sources="")
             if plot.name.lower().startswith("dc transfer")]
    if len(plots) != len(sweeps):
        raise rawfile.RawFileError(f"expected {len(sweeps)} DC sweeps, found {len(plots)}")
    runs = {name: plot for (name, *_), plot in zip(sweeps, plots)}
    swept = {name: sweep_values(runs[name], name, low, high, step) for name, low, high, step in sweeps}

    def vector(name, node):
        return np.real(runs[name][node])

    shared = {
        "vtoi": tone.Curve.from_sweep("vtoi", swept["vd"], swept["vd"], vector("vd", "i(vpv)")),
        "integ1.to2": tone.Curve.from_sweep("integ1.to2", swept["ia1"], vector("ia1", "v(b1)"), vector("ia1", "i(vp12)")),
        "integ2.to1": tone.Curve.from_sweep("integ2.to1", swept["ix"], vector("ix", "v(b2)"), vector("ix", "i(vp21)")),
        "integ2.to3": tone.Curve.from_sweep("integ2.to3", swept["ix"], vector("ix", "v(b2)"), vector("ix", "i(vp23)")),
        "integ3.to2": tone.Curve.from_sweep("integ3.to2", swept["ia3"], vector("ia3", "v(b3)"), vector("ia3", "i(vp32)")),
        "integ3.out": tone.Curve.from_sweep("integ3.out", swept["ia3"], vector("ia3", "v(b3)"), vector("ia3", "i(vp3s)")),
    }
    node_model = dict(shared)
    node_model["integ1"] = tone.Curve.from_sweep("integ1", swept["ia1"], vector("ia1", "v(b1)"), swept["ia1"], monotonic=False)
    node_model["integ2"] = tone.Curve.from_sweep("integ2", swept["ix"], vector("ix", "v(b2)"), vector("ix", "i(vpa2)"),
                                                 monotonic=False)
    node_model["integ3"] = tone.Curve.from_sweep("integ3", swept["ia3"], vector("ia3", "v(b3)"), swept["ia3"], monotonic=False)
    cell_model = dict(shared)
    for number in (1, 2, 3):
        name, a_sweep, b_sweep = f"integ{number}", f"held B ia{number}", f"held A vhb{number}"
        v_a = vector(a_sweep, f"v(a{number})")
        step_b = swept[b_sweep] - held[f"vb{number}"]
        v_b = vector(b_sweep, f"v(b{number})")
        cell_model[f"{name}.pair"] = tone.Curve.from_sweep(f"{name}.pair", swept[a_sweep], v_a, swept[a_sweep])
        cell_model[f"{name}.inverter"] = tone.Curve.from_sweep(f"{name}.inverter", swept[a_sweep], v_a,
                                                               vector(a_sweep, f"i(vhb{number})"))
        cell_model[f"{name}.feedback"] = tone.Curve.from_sweep(f"{name}.feedback", step_b, v_b,
                                                               vector(b_sweep, f"i(vha{number})"))
        cell_model[f"{name}.diode"] = tone.Curve.from_sweep(f"{name}.diode", step_b, v_b, vector(b_sweep, f"i(vhb{number})"))
    print(f"dc sweeps with VINT held at {vint:.4f} V")
    return node_model, cell_model


def print_slopes(band, ladder, node_model, cell_model):
    """Each curve's slope at its quiescent point beside the small-signal fit that the model keeps."""
    print(f"{band} vtoi: dc slope {1e6 * node_model['vtoi'].slope:.2f} uS, small-signal {1e6 * ladder.vtoi.gv:.2f} uS")
    for integ in (ladder.integ1, ladder.integ2, ladder.integ3):
        leak = integ.g_d + integ.g_own - integ.node_a(0.0).real * integ.gm
        node = node_model[integ.name]
        print(f"{band} {integ.name} node B: dc slope {1e6 * node.slope:.2f} uA/V of current into A, "
              f"small-signal {-1e6 * leak / integ.node_a(0.0).real:.2f} uA/V, B at {node.x0:.4f} V")
        for copy, gain in integ.copies.items():
            curve = node_model[f"{integ.name}.{copy}"]
            print(f"{band} {integ.name} copy {copy}: dc slope {-1e3 * curve.slope:.4f} mS, small-signal {1e3 * gain:.4f} mS, "
                  f"B from {curve.low:+.3f} to {curve.high:+.3f} V around quiescent")
        fitted = {"pair": integ.g_a, "inverter": integ.gm_ab, "feedback": integ.gm, "diode": integ.g_d + integ.g_own}
        print(f"{band} {integ.name} devices, dc slope against small-signal in mS: " + ", ".join(
            f"{element} {1e3 * abs(cell_model[f'{integ.name}.{element}'].slope):.4f} against {1e3 * value:.4f}"
            for element, value in fitted.items()))


def tone_run(ladder, curves, band, frequency, density):
    spec = benches.RANGES[band]
    sample_rate = SAMPLES_PER_PERIOD * spec["target"]
    exact, periods = tone.coherent(frequency, sample_rate, SAMPLES)
    record = tone.TimeModel(ladder, curves).run(AMPLITUDE, exact, sample_rate, SAMPLES, SETTLE)
    noisy = tone.add_noise(record, sample_rate, density, seed=SEED)
    return tone.analyse(noisy, sample_rate, periods, spec["stop"]), tone.analyse(record, sample_rate, periods, spec["stop"])


def print_spectrum(label, small_signal, result, quiet):
    gain = 20 * math.log10(result.amplitude / AMPLITUDE)
    harmonics = " ".join(f"{order}:{value:.1f}" for order, value in enumerate(result.harmonics, start=2))
    print(f"{label}: tone {result.tone / 1e6:.4f} MHz, gain {gain:.3f} dB against {small_signal:.3f} dB small-signal, "
          f"THD {result.thd_dbc:.2f} dBc (without noise {quiet.thd_dbc:.2f} dBc), harmonics in dBc {harmonics}")
    print(f"{label}: noise floor {1e9 * result.floor:.1f} nV/sqrt(Hz), {1e6 * result.noise_rms:.0f} uV rms to the "
          f"stopband edge, {20 * math.log10(result.amplitude / math.sqrt(2) / result.noise_rms):.2f} dB below the tone")


def plot_spectra(results, path, corner):
    figure, axes = plt.subplots(1, len(results), figsize=(8.0, 3.0), dpi=80, sharey=True)
    for axis, (label, result) in zip(np.atleast_1d(axes), results.items()):
        band = result.frequency <= 8 * result.tone
        level = 10 * np.log10(np.maximum(result.density[band] * (result.frequency[1] - result.frequency[0]), 1e-30)
                              / (result.amplitude ** 2 / 2))
        axis.plot(result.frequency[band] / 1e6, level, linewidth=0.5)
        axis.set_title(f"{label}, THD {result.thd_dbc:.1f} dBc", fontsize=9)
        axis.set_xlabel("frequency (MHz)", fontsize=8)
        axis.set_ylim(-140, 5)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    np.atleast_1d(axes)[0].set_ylabel("dBc per bin", fontsize=8)
    figure.suptitle(f"hoyladder ladder model, full-scale tones at {corner}", fontsize=9)
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    print(f"spectrum written to {path}")


def model_density(bench, band, code, ladder):
    """The model's own output noise density at this corner and code, from the blocks' .noise runs."""
    sweep, densities = benches.block_noise(bench, band, code)
    grid = np.geomspace(sweep[0], sweep[-1], 400)
    power = sum(ladder.noise_parts(grid, sweep, densities).values())
    print(f"{band} output noise: the model's own spectrum, {1e9 * math.sqrt(power[0]):.0f} nV/sqrt(Hz) at "
          f"{grid[0]:g} Hz, held at {1e9 * math.sqrt(power[-1]):.1f} nV/sqrt(Hz) above {grid[-1] / 1e6:g} MHz")

    def density(frequency):
        # beyond the noise sweep the density is held at its ends, outside every band that the spectrum reads
        frequency = min(max(frequency, grid[0]), grid[-1])
        return math.sqrt(math.exp(np.interp(math.log(frequency), np.log(grid), np.log(power))))

    return density


def tone_bench(bench, white, plot):
    node_model, cell_model = dc_curves(bench)
    results = {}
    for band, spec in benches.RANGES.items():
        code = bench.find_code(band)
        ladder = benches.block_ladder(bench, band, code)
        print_slopes(band, ladder, node_model, cell_model)
        density = white if white is not None else model_density(bench, band, code, ladder)
        for frequency, label in ((1e6, "1mhz"), (spec["tone"], "edge")):
            for curves, kind in ((node_model, "node"), (cell_model, "cell")):
                result, quiet = tone_run(ladder, curves, band, frequency, density)
                small_signal = 20 * math.log10(abs(ladder.response([result.tone])[0]))
                print_spectrum(f"{band} code {code} full scale at {frequency / 1e6:.2f} MHz, {kind} curves, model",
                               small_signal, result, quiet)
                benches.figure(f"tone_{kind}_thd_{label}_{band}_dbc", result.thd_dbc)
                benches.figure(f"tone_{kind}_floor_{label}_{band}_nv", 1e9 * result.floor)
                if label == "edge" and kind == "cell":
                    results[f"{band[:-1]} MHz range, {result.tone / 1e6:.2f} MHz"] = result
    plot_spectra(results, plot, os.environ.get("SIGNOFF_CORNER", "its corner"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m hoyladder.tone_bench (a command bench of benches/tone.toml)", file=sys.stderr)
        return 2
    bench = benches.Bench.from_signoff("tone")
    white = None
    if os.environ.get("TONE_DENSITY_NV"):
        white = 1e-9 * float(os.environ["TONE_DENSITY_NV"])
        print(f"output noise: white, {1e9 * white:.1f} nV/sqrt(Hz), seed {SEED}")
    try:
        tone_bench(bench, white, bench.folder / "tone_spectrum.png")
    except (spice.SimulationError, rawfile.RawFileError, measure.MeasurementError, model.ModelError, trim.TrimError,
            KeyError, ValueError) as error:
        print(f"tone failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
