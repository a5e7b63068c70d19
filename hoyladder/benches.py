"""Command benches: each finds its own trim code, then measures at its corner."""

import math
import os
import pathlib
import re
import sys

import numpy as np

from . import measure, model, noise, rawfile, spice, trim

ROOT = spice.ROOT
RANGES = {
    "20m": {"rng": 0, "target": 20e6, "stop": 60e6, "tone": 0.93 * 18.26e6},
    "5m": {"rng": 1, "target": 5e6, "stop": 15e6, "tone": 0.93 * 4.57e6},
}
SEARCH = {"temp": 27, "vdd": 3.3, "dvdd": 1.2}
FULL_SCALE_RMS = 0.5 / math.sqrt(2)

# the ladder rings down in well under a microsecond in either range; a 100-point period gave the same THD
# within 0.01 dB as 200 points and twice the settling, and a 1 MHz tone within 0.001 dB at 5 ns steps as at
# 2 ns (tt, schematic)
SETTLE = {"20m": 1e-6, "5m": 2e-6}
MAX_STEP = 5e-9

# a full-scale 1 MHz tone counts as clipped beyond these
FULL_SCALE_COMPRESSION_DB = 0.5
FULL_SCALE_THD_DBC = -30.0

FIXTURE = ROOT / "benches" / "fixture.inc"
MODEL_FIXTURE = ROOT / "benches" / "model_blocks.inc"
NOISE_FIXTURE = (MODEL_FIXTURE, ROOT / "benches" / "model_noise.inc")

SOURCES = """
vvdda vdda_s 0 dc {vdd} ac {acsup}
rvdda vdda_s vdda 1
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
ven en 0 {dvdd}
vinp inp_src 0 dc {vcm} ac {acin/2} sin({vcm} {amp/2} {ftone} 0)
vinn inn_src 0 dc {vcm} ac {acin/2} 180 sin({vcm} {-amp/2} {ftone} 0)
"""


class Bench:
    def __init__(self, name, header, netlist, folder):
        self.name = name
        self.header = header
        self.netlist = netlist
        self.folder = pathlib.Path(folder)
        self.runs = 0

    @classmethod
    def from_signoff(cls, name):
        """The bench as signoff starts it, with the corner's models and the listed cells."""
        return cls(
            name,
            pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
            os.environ["SIGNOFF_DIR"],
        )

    def deck(self, body, params, conditions=None, fixture_path=FIXTURE, sources=SOURCES):
        header = self.header
        if conditions:
            header = re.sub(r"(?m)^\.temp .*$", f".temp {conditions['temp']}", header)
            header = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={conditions['vdd']}", header)
            header = re.sub(r"(?m)^\.param dvdd=.*$", f".param dvdd={conditions['dvdd']}", header)
        values = {"rng": 0, "code": 16, "vcm": 1.4, "acin": 0, "acsup": 0, "amp": 0, "ftone": 1e6}
        values.update(params)
        param_line = ".param " + " ".join(f"{key}={value}" for key, value in values.items())
        return "\n".join([
            f"* hoyladder {self.name} bench",
            header,
            self.netlist,
            param_line,
            fixture(self.netlist, fixture_path),
            sources,
            ".control",
            "set noaskquit",
            body,
            ".endc",
            ".end",
            "",
        ])

    def simulate(self, body, params, conditions=None, repeated=False, **deck):
        self.runs += 1
        name = f"{self.name}{self.runs:02d}"
        raw = self.folder / f"{name}.raw"
        body = body.replace("RAW", str(raw))
        if raw.exists():
            raw.unlink()
        spice.run(self.deck(body, params, conditions, **deck), self.folder, name)
        return rawfile.read(raw, repeated=repeated)

    def response(self, params, sweep, conditions=None, node="v(out)"):
        plots = self.simulate(f"ac {sweep}\nwrite RAW {node}", params, conditions)
        plot = rawfile.find(plots, "AC Analysis")
        return np.real(plot["frequency"]), plot[node]

    def points(self, params, frequencies, conditions=None, node="v(out)"):
        """Response at a few single frequencies, one small-signal run each in one deck."""
        if len(frequencies) == 2 and frequencies[0] != frequencies[1]:
            # the ends of one three-point sweep, so that the operating point is solved once
            low, high = sorted(frequencies)
            plot = rawfile.find(self.simulate(f"ac lin 3 {low:g} {high:g}\nwrite RAW {node}", params, conditions), "AC Analysis")
            freq = np.real(plot["frequency"])
            if len(freq) != 3 or not (math.isclose(freq[0], low, rel_tol=1e-9) and math.isclose(freq[-1], high, rel_tol=1e-9)):
                raise rawfile.RawFileError(f"expected a sweep from {low:g} to {high:g} Hz, found {list(freq)}")
            ends = {low: complex(plot[node][0]), high: complex(plot[node][-1])}
            return [ends[frequency] for frequency in frequencies]
        body = ["set appendwrite"]
        for frequency in frequencies:
            body += [f"ac lin 1 {frequency:g} {frequency:g}", f"write RAW {node}"]
        plots = [plot for plot in self.simulate("\n".join(body), params, conditions) if plot.name == "AC Analysis"]
        if len(plots) != len(frequencies):
            raise rawfile.RawFileError(f"expected {len(frequencies)} AC plots, found {len(plots)}")
        return [complex(plot[node][0]) for plot in plots]

    def trim_search(self, band, known=None):
        """Trim code at 27 C and 3.3 V: the code-16 cutoff predicts it, and it is checked against its neighbour."""
        result = trim.search(lambda codes: self.cutoffs(band, codes, SEARCH), RANGES[band]["target"], known=known)
        steps = " ".join(f"{code}:{value / 1e6:.4g}" for code, value in result.trials)
        print(f"search {band} code {result.code} after {result.calls} cutoffs (code and MHz {steps})")
        return result

    def find_code(self, band):
        return self.trim_search(band).code

    def series(self, sets, analysis, conditions=None, node="v(out)", **deck):
        """One small-signal analysis for each parameter set, all in one deck so that the netlist is read once."""
        sets = [dict(values) for values in sets]
        if not sets:
            raise measure.MeasurementError("no parameter sets to simulate")
        body = ["set appendwrite"]
        for index, values in enumerate(sets):
            if index:
                changed = {key: value for key, value in values.items() if sets[index - 1].get(key) != value}
                body += [f"alterparam {key}={value}" for key, value in changed.items()] + ["reset"]
            body += [analysis, f"write RAW {node}"]
        keys = set().union(*sets)
        for values in sets:
            if set(values) != keys:
                raise measure.MeasurementError(f"parameter sets must name the same parameters, {sorted(values)} against {sorted(keys)}")
        plots = [plot for plot in self.simulate("\n".join(body), sets[0], conditions, **deck) if plot.name == "AC Analysis"]
        if len(plots) != len(sets):
            raise rawfile.RawFileError(f"expected {len(sets)} AC plots, found {len(plots)}")
        return plots

    def cutoffs(self, band, codes, conditions=None):
        """Cutoff at each code."""
        spec = RANGES[band]
        codes = list(codes)
        plots = self.series([{"rng": spec["rng"], "code": code, "acin": 1} for code in codes], cutoff_sweep(band), conditions)
        return {code: plot_cutoff(plot) for code, plot in zip(codes, plots)}

    def held_cutoffs(self, band, code, conditions):
        """Cutoff at one code under each supply and temperature in turn, in one deck."""
        body = ["set appendwrite"]
        for each in conditions:
            # option temp after the reset, which would restore the header's .temp
            body += [f"alterparam vdd={each['vdd']}", f"alterparam dvdd={each['dvdd']}", "reset",
                     f"option temp={each['temp']}", cutoff_sweep(band), "write RAW v(out)"]
        plots = [plot for plot in self.simulate("\n".join(body), {"rng": RANGES[band]["rng"], "code": code, "acin": 1},
                                                conditions[0]) if plot.name == "AC Analysis"]
        if len(plots) != len(conditions):
            raise rawfile.RawFileError(f"expected {len(conditions)} AC plots, found {len(plots)}")
        return [plot_cutoff(plot) for plot in plots]


def cutoff_sweep(band):
    target = RANGES[band]["target"]
    return f"ac dec 40 {target / 20:g} {target * 4:g}"


def plot_cutoff(plot):
    freq = np.real(plot["frequency"])
    return measure.cutoff(freq, plot["v(out)"], ref_freq=freq[0])


UPPER_LEVELS = ["integ1", "integ2", "integ3", "itov", "hoyladder"]
INCLUDE = re.compile(r"^\.include\s+cells/(\w+)\.spice\s*$", re.IGNORECASE)


def defined(netlist):
    return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist)}


def fixture(netlist, path=None):
    """A fixture (benches/fixture.inc by default, or several in turn) with its cell includes, less those that the
    netlist defines (a drawn cell's extraction)."""
    present = defined(netlist)
    paths = path if isinstance(path, tuple) else (path or FIXTURE,)
    lines = []
    for line in (text for each in paths for text in pathlib.Path(each).read_text().splitlines()):
        match = INCLUDE.match(line.strip())
        if match and match.group(1).lower() in present:
            continue
        lines.append(line.replace("cells/", f"{ROOT}/cells/") if match else line)
    return "\n".join(lines)


def levels(netlist):
    """The whole hierarchy's text: the netlist, then each upper level that it does not define."""
    present = defined(netlist)
    return netlist + "".join(
        (ROOT / "cells" / f"{name}.spice").read_text() for name in UPPER_LEVELS if name not in present)


def figure(name, value):
    if not math.isfinite(value):
        raise measure.MeasurementError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def ac_bench(bench):
    for band, spec in RANGES.items():
        code = bench.find_code(band)
        freq, h = bench.response({"rng": spec["rng"], "code": code, "acin": 1}, "dec 50 10k 200Meg")
        fc = measure.cutoff(freq, h)
        print(f"{band} code {code} cutoff {fc / 1e6:.4g} MHz passband gain {measure.gain_db(freq, h, 10e3):.3f} dB")
        figure(f"ripple_{band}_db", measure.ripple(freq, h, fc))
        figure(f"atten_{band}_db", measure.attenuation(freq, h, spec["stop"]))


def trim_bench(bench):
    held = [{"temp": temp, "vdd": vdd, "dvdd": 1.08 if vdd < 3.3 else 1.32} for temp in (-40, 85) for vdd in (3.0, 3.6)]
    for band, spec in RANGES.items():
        target = spec["target"]
        ends = bench.cutoffs(band, [16, 0, 31], SEARCH)
        result = bench.trim_search(band, known=ends)
        code = result.code
        fc_mid, fc_low, fc_high = ends[16], ends[0], ends[31]
        for neighbour, cutoff in sorted(result.trials):
            print(f"{band} at 27 C and 3.3 V code {neighbour} cutoff {cutoff / 1e6:.4g} MHz")
        print(f"{band} fixed capacitance share {100 * fc_mid / fc_low:.1f} % of the code-16 total (from fc16 over fc0)")

        errors = []
        for conditions, fc in zip(held, bench.held_cutoffs(band, code, held)):
            error = 100 * abs(fc - target) / target
            print(f"{band} held code {code} at {conditions['temp']} C and {conditions['vdd']} V cutoff {fc / 1e6:.4g} MHz "
                  f"error {error:.2f} %")
            errors.append(error)
        at_corner = bench.cutoffs(band, [code] + ([16] if code != 16 else []))
        errors.append(100 * abs(at_corner[code] - target) / target)
        print(f"{band} held code {code} at the corner cutoff {at_corner[code] / 1e6:.4g} MHz")

        figure(f"fc_err_{band}_pct", measure.worst(errors, "max"))
        figure(f"span_{band}_pct", 100 * min(fc_mid / fc_high - 1, 1 - fc_mid / fc_low))
        figure(f"untrimmed_{band}_pct", 100 * (at_corner[16] - target) / target)


def psrr_bench(bench):
    for band, spec in RANGES.items():
        code = bench.find_code(band)
        figures = []
        sets = [{"rng": spec["rng"], "code": code, "vcm": vcm, "acin": signal, "acsup": 1 - signal}
                for vcm in (1.2, 1.6) for signal in (1, 0)]
        gains = [complex(plot["v(out)"][0]) for plot in bench.series(sets, "ac lin 1 1e6 1e6")]
        for vcm, signal, supply in zip((1.2, 1.6), gains[0::2], gains[1::2]):
            value = measure.rejection_db(signal, supply)
            print(f"{band} common mode {vcm} V rejection {value:.2f} dB")
            figures.append(value)
        figure(f"psrr_{band}_db", measure.worst(figures, "min"))


def branches(netlist):
    """NMOS current probes of the A side and the feedback pair of each integrator whose core is a schematic."""
    cells = subcircuits(levels(netlist))
    probes = {}
    for number in (1, 2, 3):
        if ("xcore", "integ") in cells.get(f"integ{number}", []):
            for side, device in (("A side", "xm1"), ("core", "xm7")):
                probes[f"integ{number} {side}"] = f"@n.xdut.xi{number}.xcore.{device}.nsg13_hv_nmos[ids]"
    return probes


def tone(bench, band, code, amplitude, frequency, periods, vcm=1.4, probes=()):
    """Output of a differential tone (amplitude is the peak of INP - INN) after the filter has settled.

    Probed currents come back as (quiescent, waveform over the settled record).
    """
    spec = RANGES[band]
    settle = SETTLE[band]
    stop = settle + periods / frequency
    step = min(MAX_STEP, 1 / frequency / 100)
    saved = " ".join(("v(out)",) + tuple(probes))
    body = f"save {saved}\ntran {step:g} {stop:g} 0 {step:g}\nwrite RAW {saved}"
    if probes:
        body = f"save {saved}\nop\nwrite RAW {saved}\nset appendwrite\ntran {step:g} {stop:g} 0 {step:g}\nwrite RAW {saved}"
    params = {"rng": spec["rng"], "code": code, "amp": amplitude, "ftone": frequency, "vcm": vcm}
    # an operating point has no scale, so ngspice repeats its first vector as one
    plots = bench.simulate(body, params, repeated=bool(probes))
    plot = rawfile.find(plots, "Transient Analysis")
    time = np.real(plot["time"])
    start = np.searchsorted(time, settle)
    currents = {}
    if probes:
        operating = rawfile.find(plots, "Operating Point")
        # ngspice writes a saved device current as i(@device[ids])
        currents = {probe: (float(np.real(operating[f"i({probe})"][0])), np.real(plot[f"i({probe})"])[start:])
                    for probe in probes}
    return time, np.real(plot["v(out)"]), currents


def print_branches(label, probes, currents):
    for name, probe in probes.items():
        quiescent, current = currents[probe]
        print(f"{label} {name} nmos current from {1e6 * current.min():.1f} to {1e6 * current.max():.1f} uA, "
              f"quiescent {1e6 * quiescent:.1f} uA, peak {current.max() / quiescent:.2f} times quiescent")


def thd_bench(bench):
    probes = branches(bench.netlist)
    if len(probes) < 6:
        drawn = sorted({f"integ{n}" for n in (1, 2, 3)} - {name.split()[0] for name in probes})
        print(f"branch currents are not probed in {', '.join(drawn)}, whose extracted netlist has no device names")

    code = bench.find_code("20m")
    values = []
    amplitudes = []
    for vcm in (1.2, 1.6):
        time, out, _ = tone(bench, "20m", code, 0.25, 1e6, 4, vcm)
        value = measure.thd_dbc(time, out, 1e6, periods=4)
        amplitudes.append(measure.amplitude(time, out, 1e6, periods=4))
        print(f"20m half-scale 1 MHz at common mode {vcm} V: THD {value:.2f} dBc, output amplitude {amplitudes[-1]:.4f} V")
        values.append(value)

    # a die whose output offset clips a full-scale tone must fail here, in its mismatch sample too
    time, out, currents = tone(bench, "20m", code, 0.5, 1e6, 4, probes=tuple(probes.values()))
    full = measure.thd_dbc(time, out, 1e6, periods=4)
    compression = 20 * math.log10(measure.amplitude(time, out, 1e6, periods=4) / (2 * min(amplitudes)))
    low = float(np.min(out[np.searchsorted(time, SETTLE["20m"]):]))
    print(f"20m full-scale 1 MHz: THD {full:.2f} dBc, gain {compression:+.2f} dB against twice the half-scale tone, "
          f"lowest OUT {low:.3f} V")
    print_branches("20m full-scale 1 MHz", probes, currents)
    if compression < -FULL_SCALE_COMPRESSION_DB or full > FULL_SCALE_THD_DBC:
        raise measure.MeasurementError(
            f"the full-scale 1 MHz tone is clipped ({compression:+.2f} dB, {full:.1f} dBc), so the die fails")
    figure("thd_dbc", measure.worst(values, "max"))



NOISY = {"sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos", "rppd": "nr1", "rhigh": "nr1"}


def subcircuits(text):
    cells = {}
    name = None
    for line in text.splitlines():
        words = re.sub(r"\{[^}]*\}", "0", line.split(";")[0]).split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "xX":
            model = next(word for word in reversed(words) if "=" not in word).lower()
            cells[name].append((words[0].lower(), model))
    return cells


def devices(cells, cell, path):
    """Noise-source names of every kit MOS and poly resistor below one instance."""
    found = []
    for instance, model in cells.get(cell, []):
        if model in NOISY:
            found.append((model, f"n.{path}.{instance}.{NOISY[model]}"))
        elif model in cells:
            found += devices(cells, model, f"{path}.{instance}")
    return found


def split_instances(cells):
    """Instances of the ladder's upper levels that hold cells of their own: their noise is shown one level down."""
    return tuple(instance for instance, model in cells.get("hoyladder", [])
                 if model in UPPER_LEVELS and any(child in cells for _, child in cells.get(model, [])))


def noise_table(band, blocks, totals):
    """One line per block, largest first, in uV rms at OUT: flicker and white in each band."""
    columns = [(edges, kind) for edges in totals for kind in ("flicker", "white")]
    heading = "".join(f"{kind} {low / 1e6:g}-{high / 1e6:g} MHz".rjust(22) for (low, high), kind in columns)
    print(f"{band} noise by block, uV rms at OUT:{heading}     all")
    ranked = sorted(blocks.items(), key=lambda item: -sum(item[1].values()))
    for name, values in ranked:
        whole = sum(values.values())
        if whole < 1e-12:
            continue
        cells = "".join(f"{1e6 * math.sqrt(values.get(column, 0.0)):22.1f}" for column in columns)
        print(f"{band} noise {name:<22s}{cells}{1e6 * math.sqrt(whole):8.1f}")
    flicker = sum(value for values in blocks.values() for (edges, kind), value in values.items() if kind == "flicker")
    white = sum(value for values in blocks.values() for (edges, kind), value in values.items() if kind == "white")
    print(f"{band} flicker {1e6 * math.sqrt(flicker):.1f} uV and white {1e6 * math.sqrt(white):.1f} uV rms in all")
    shares = {name: sum(value for (edges, kind), value in values.items() if kind == "flicker")
              for name, values in blocks.items()}
    for name, share in sorted(shares.items(), key=lambda item: -item[1]):
        if flicker > 0 and share / flicker >= 0.01:
            print(f"{band} flicker share {name} {100 * share / flicker:.1f} %")


def noise_bench(bench):
    cells = subcircuits(levels(bench.netlist))
    found = devices(cells, "hoyladder", "xdut")
    groups = {
        "bank switches": [name for model, name in found if ".xbank." in name and model == "sg13_hv_nmos"
                          and name.rsplit(".", 2)[-2].startswith(("xms", "xmr", "xmt"))],
        "poly resistors": [name for model, name in found if model in ("rppd", "rhigh")],
    }
    for label, names in groups.items():
        if not names:
            raise measure.MeasurementError(f"no {label} found in the netlist")
    shown = split_instances(cells)
    probes = branches(bench.netlist)

    for band, spec in RANGES.items():
        code = bench.find_code(band)
        listing = bench.folder / f"noise_{band}.txt"
        # the sweep runs past the band so that its edge is interpolated, not the last point
        plots = bench.simulate(
            f"noise v(out) vinp dec 20 1k {1.4 * spec['stop']:g} 1\nsetplot noise1\nwrite RAW all\n"
            f"setplot noise2\nprint all > {listing}",
            {"rng": spec["rng"], "code": code}, repeated=True)
        variables = rawfile.find(plots, "Noise Spectral Density Curves").variables
        bands = [(1e3, 1e6), (1e6, spec["stop"])]
        blocks, totals = noise.split(variables, bands, shown)
        total = math.sqrt(sum(totals.values()))
        print(f"{band} output noise {total * 1e6:.1f} uV rms from 1 kHz to {spec['stop'] / 1e6:g} MHz, "
              f"{1e6 * math.sqrt(totals[bands[0]]):.1f} uV below 1 MHz")
        figure(f"onoise_{band}_uv", total * 1e6)
        figure(f"density_10k_{band}_nv", 1e9 * noise.density_at(variables, 10e3))
        noise_table(band, blocks, totals)
        contributions = noise_listing(listing)

        # switches and poly resistors must add noise; a negative or undefined share voids the figure
        for label, names in groups.items():
            missing = [name for name in names if f"onoise_total_{name}" not in contributions]
            if missing:
                raise measure.MeasurementError(f"no noise figure for {len(missing)} {label}, e.g. {missing[0]}")
            values = [contributions[f"onoise_total_{name}"] for name in names]
            if not all(math.isfinite(value) and value > 0 for value in values):
                raise measure.MeasurementError(f"the {label} have a negative, zero or undefined noise contribution")
            largest = max(zip(values, names))
            print(f"{band} {label}: {len(values)} devices, integrated contributions as ngspice lists them"
                  f" from {min(values):.3g} to {largest[0]:.3g} V ({largest[1]})")
        negative = [name for name, value in contributions.items()
                    if name.startswith("onoise_total_") and not (math.isfinite(value) and value >= 0)]
        if negative:
            raise measure.MeasurementError(f"{len(negative)} noise contributions are negative or undefined, e.g. {negative[0]}")
        dynamic_range = 20 * math.log10(FULL_SCALE_RMS / total)
        print(f"{band} small-signal dynamic range {dynamic_range:.2f} dB")

        # the full-scale sine must really come out, at 1 MHz and near the band edge, where the scaled branches peak
        gains = bench.points({"rng": spec["rng"], "code": code, "acin": 1}, [1e6, spec["tone"]])
        for frequency, gain, periods, label in zip((1e6, spec["tone"]), gains, (4, 12), ("1mhz", "edge")):
            time, out, currents = tone(bench, band, code, 0.5, frequency, periods, probes=tuple(probes.values()))
            large = 20 * math.log10(measure.amplitude(time, out, frequency, periods=periods) / 0.5)
            small = 20 * math.log10(abs(gain))
            distortion = measure.thd_dbc(time, out, frequency, periods=periods)
            print(f"{band} full scale at {frequency / 1e6:.2f} MHz: {large:.2f} dB against {small:.2f} dB small-signal, "
                  f"THD {distortion:.2f} dBc")
            figure(f"thd_fs_{label}_{band}_dbc", distortion)
            print_branches(f"{band} full scale at {frequency / 1e6:.2f} MHz", probes, currents)
            if abs(large - small) > 0.5:
                raise measure.MeasurementError(
                    f"{band}: a full-scale tone at {frequency / 1e6:.2f} MHz is {large - small:+.2f} dB off its small-signal gain")
        figure(f"dr_{band}_db", dynamic_range)


def noise_listing(path):
    """name = value lines that ngspice prints for the integrated noise plot."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            try:
                values[name.strip().lower()] = float(value)
            except ValueError:
                raise measure.MeasurementError(f"{path}: unreadable noise line {line!r}") from None
    if not values:
        raise measure.MeasurementError(f"{path}: no noise figures")
    return values


# block runs for the model: one AC run for each injection, all in one deck of benches/model_blocks.inc
MODEL_SELECTORS = ("acin", "ja1", "jb1", "ja2", "jb2", "ja3", "jb3", "js")
COPY_PROBES = {
    "integ1": {"to2": "i(vp12)"},
    "integ2": {"to1": "i(vp21)", "to3": "i(vp23)"},
    "integ3": {"to2": "i(vp32)", "out": "i(vp3s)"},
}
MODEL_VECTORS = ("v(a1)", "v(b1)", "v(a2)", "v(b2)", "v(a3)", "v(b3)", "v(out)", "i(vpv)",
                 "i(vp12)", "i(vp21)", "i(vp23)", "i(vp32)", "i(vp3s)")
MODEL_SWEEP = "ac dec 20 10k 200Meg"
# the deck's holds, used by the tone model's dc sweeps, released: VINT, every node A and B and integ2's servo free
RELEASED = 1e15
MODEL_HOLDS = {"rhold": RELEASED, "vhold": 0, "rha": RELEASED, "rhb": RELEASED, "kservo": 1,
               **{f"v{node}{number}": 0 for node in "ab" for number in (1, 2, 3)}}


def fingers(netlist, cell, instance):
    """The fingers= of one icopy instance inside a cell's schematic text."""
    text = levels(netlist)
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", text)
    if not body:
        raise measure.MeasurementError(f"no schematic of {cell} in the netlist")
    line = re.search(rf"(?im)^{instance}\s.*\bicopy\b.*?\bfingers=(\d+)", body.group(1))
    if not line:
        raise measure.MeasurementError(f"no icopy {instance} with fingers= in {cell}")
    return int(line.group(1))


def block_ladder(bench, band, code):
    """The ladder model of this corner, band and code, fitted from the block runs."""
    spec = RANGES[band]
    sets = [{"rng": spec["rng"], "code": code, **MODEL_HOLDS, **{key: int(key == run) for key in MODEL_SELECTORS}}
            for run in MODEL_SELECTORS]
    plots = bench.series(sets, MODEL_SWEEP, node=" ".join(MODEL_VECTORS), fixture_path=MODEL_FIXTURE, sources="")
    runs = dict(zip(MODEL_SELECTORS, plots))
    freq = np.real(runs["acin"]["frequency"])
    # the parameters are taken over the band from a twentieth of the cutoff to the stopband edge
    window = (spec["target"] / 20, spec["stop"])
    for name, plot in runs.items():
        if not np.array_equal(np.real(plot["frequency"]), freq):
            raise rawfile.RawFileError(f"block run {name} has another frequency sweep")
    # the own copy only splits the conductance at B into the core's and the termination's
    own = {"integ1": fingers(bench.netlist, "integ1", "xown") / fingers(bench.netlist, "integ1", "xto2"),
           "integ2": 0.0,
           "integ3": fingers(bench.netlist, "integ3", "xown") / fingers(bench.netlist, "integ3", "xto2")}
    integrators = []
    for number in (1, 2, 3):
        name = f"integ{number}"
        at_a, at_b = runs[f"ja{number}"], runs[f"jb{number}"]
        nodes = (f"v(a{number})", f"v(b{number})")
        integrators.append(model.fit_integrator(
            name, freq, tuple(at_a[node] for node in nodes), tuple(at_b[node] for node in nodes),
            {copy: at_b[probe] for copy, probe in COPY_PROBES[name].items()}, own[name], window))
    return model.Ladder(model.fit_vtoi(freq, runs["acin"]["i(vpv)"], window), *integrators,
                        model.fit_itov(freq, runs["js"]["v(out)"], window))


# noise runs of the same deck: each integrator's noise as a current at its node B, itov's as a voltage at OUT
NOISE_RUNS = {"b1": ("v(b1)", "ib1"), "b2": ("v(b2)", "ib2"), "b3": ("v(b3)", "ib3"), "out": ("v(outq)", "isq")}
NOISE_LABELS = {
    "b1": "integ1 with vtoi and integ2's copy into B1",
    "b2": "integ2 with integ1's copy into A2 and integ3's into B2",
    "b3": "integ3 with integ2's copy into A3",
    "out": "itov with integ3's output copy",
}


def block_noise(bench, band, code):
    """The block noise densities of this corner, band and code: A/rtHz at each node B, V/rtHz at OUT."""
    spec = RANGES[band]
    body = ["set appendwrite"]
    for index, (node, source) in enumerate(NOISE_RUNS.values()):
        # each noise analysis adds a spectrum plot and an integrated one, so the spectra are noise1, noise3 and so on
        body += [f"noise {node} {source} dec 20 1k {1.4 * spec['stop']:g}", f"setplot noise{2 * index + 1}",
                 "write RAW onoise_spectrum inoise_spectrum"]
    params = {"rng": spec["rng"], "code": code, **MODEL_HOLDS, **{key: 0 for key in MODEL_SELECTORS}}
    plots = bench.simulate("\n".join(body), params, fixture_path=NOISE_FIXTURE, sources="")
    spectra = [plot for plot in plots if plot.name == "Noise Spectral Density Curves"]
    if len(spectra) != len(NOISE_RUNS):
        raise rawfile.RawFileError(f"expected {len(NOISE_RUNS)} noise spectra, found {len(spectra)}")
    sweep = np.real(spectra[0]["frequency"])
    densities = {}
    for name, plot in zip(NOISE_RUNS, spectra):
        if not np.array_equal(np.real(plot["frequency"]), sweep):
            raise rawfile.RawFileError(f"noise run {name} has another frequency sweep")
        densities[name] = np.real(plot["onoise_spectrum" if name == "out" else "inoise_spectrum"])
    return sweep, densities


def print_ladder(band, ladder):
    print(f"{band} model vtoi: Gv {1e6 * ladder.vtoi.gv:.2f} uS, pole {1e-6 / (2 * math.pi * ladder.vtoi.tau_v):.4g} MHz"
          if ladder.vtoi.tau_v > 0 else f"{band} model vtoi: Gv {1e6 * ladder.vtoi.gv:.2f} uS, no pole found")
    for integ in (ladder.integ1, ladder.integ2, ladder.integ3):
        copies = ", ".join(f"{name} {1e3 * value:.4f} mS delay {1e12 * integ.delays[name]:.0f} ps"
                           for name, value in integ.copies.items())
        print(f"{band} model {integ.name}: Gm {1e3 * integ.gm:.4f} mS, gm_ab {1e3 * integ.gm_ab:.4f} mS, "
              f"G_A {1e3 * integ.g_a:.4f} mS, C_A {1e15 * integ.c_a:.1f} fF, G_D {1e6 * integ.g_d:.2f} uS, "
              f"own copy {1e3 * integ.g_own:.4f} mS, C_B {1e12 * integ.c_b:.4f} pF, tau_B {1e12 * integ.tau_b:.1f} ps, "
              f"C_ab {1e15 * integ.c_ab:.1f} fF, C_fb {1e15 * integ.c_fb:.1f} fF, "
              f"T {integ.t:.4f}, copies {copies}")
    print(f"{band} model itov: Z {ladder.itov.z:.1f} Ohm, a1 {1e12 * ladder.itov.a1:.1f} ps, "
          f"a2 {1e24 * ladder.itov.a2:.0f} ps^2")


def model_bench(bench):
    for band, spec in RANGES.items():
        code = bench.find_code(band)
        freq, h = bench.response({"rng": spec["rng"], "code": code, "acin": 1}, "dec 50 10k 200Meg")
        ladder = block_ladder(bench, band, code)
        print_ladder(band, ladder)
        h_model = ladder.response(freq)
        fc = measure.cutoff(freq, h)
        fc_model = measure.cutoff(freq, h_model)
        for label, response, cut in (("transistors", h, fc), ("model", h_model, fc_model)):
            print(f"{band} code {code} {label}: cutoff {cut / 1e6:.4f} MHz, passband gain "
                  f"{measure.gain_db(freq, response, 10e3):.3f} dB, ripple {measure.ripple(freq, response, cut):.3f} dB, "
                  f"attenuation {measure.attenuation(freq, response, spec['stop']):.2f} dB")
        figure(f"fc_err_{band}_pct", 100 * abs(fc_model - fc) / fc)

        sweep, densities = block_noise(bench, band, code)
        total, shares = ladder.band_noise(sweep, densities, 1e3, spec["stop"])
        for name, density in densities.items():
            unit, scale = ("nV", 1e9) if name == "out" else ("pA", 1e12)
            low, half = (scale * np.exp(np.interp(math.log(f), np.log(sweep), np.log(density))) for f in (10e3, spec["target"] / 2))
            print(f"{band} model noise density {name}: {low:.4g} {unit}/rtHz at 10 kHz, {half:.4g} at half the cutoff")
        for name, share in sorted(shares.items(), key=lambda item: -item[1]):
            print(f"{band} model noise at OUT from {NOISE_LABELS[name]}: {1e6 * share:.1f} uV rms")
        figure(f"onoise_{band}_uv", 1e6 * total)
        figure(f"dr_{band}_db", model.dynamic_range_db(total, FULL_SCALE_RMS))


BENCHES = {"ac": ac_bench, "trim": trim_bench, "psrr": psrr_bench, "thd": thd_bench, "noise": noise_bench, "model": model_bench}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m hoyladder.benches {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = Bench.from_signoff(argv[0])
    try:
        BENCHES[argv[0]](bench)
    except (spice.SimulationError, rawfile.RawFileError, measure.MeasurementError, model.ModelError, trim.TrimError, KeyError) as error:
        print(f"{argv[0]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
