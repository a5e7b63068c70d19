"""Long tone spectra through the ladder model: the ladder of hoyladder.model in the time domain, with each copy's
static transfer taken from a DC sweep of its integrator.

Each integrator is the small-signal cell of hoyladder.model written as node equations,

    C_A v_A' - C_fb v_B' = i_A - G_A v_A - gm v_B
    bank(v_B) - C_ab v_A' = i_B - gm_ab v_A - (G_D + g_own) v_B + P(0) R_B(v_B)
    tau_j i_j' = -g_j v_B + R_j(v_B) - i_j

where bank(v_B) is the current into C_B behind its series resistance tau_B / C_B, and i_j is copy j's current into
its load. R_B and R_j are the departures of the measured static curves from their tangents at the quiescent point:
R_B of the current into A that holds node B at v_B, R_j of copy j's current. Instead of R_B, each of the cell's
device groups (the A pair, the inverter, the feedback pair and B's diode with the own copy) can take its own curve,
its departure scaled to the fitted transconductance that it replaces. vtoi gives tau_v Is' = gv v_d + R_v(v_d)
- Is, and itov stays linear, a2 OUT'' + a1 OUT' + OUT = z i_S. With every curve missing the model is exactly the
small-signal ladder.
"""

import dataclasses
import math

import numpy as np
from scipy import signal
from scipy.interpolate import CubicSpline

from .model import ModelError

CURVES = ("vtoi", "integ1", "integ1.to2", "integ2", "integ2.to1", "integ2.to3", "integ3", "integ3.to2", "integ3.out")
# the cell's own devices, each from a sweep with the other node held: they replace the node-B curve
ELEMENTS = ("pair", "inverter", "feedback", "diode")
CURVES += tuple(f"integ{number}.{element}" for number in (1, 2, 3) for element in ELEMENTS)
TABLE_POINTS = 4097
MINIMUM_POINTS = 8
HARMONICS = 7
LOBE = 4  # bins each side of a tone that the Blackman-Harris window spreads it over
CHORD_ITERATIONS = 40
NEWTON_ITERATIONS = 20
TOLERANCE = 1e-10


def _strictly_monotonic(values):
    steps = np.diff(values)
    return bool(np.all(steps > 0) or np.all(steps < 0))


class Curve:
    """A measured static transfer y(x), kept as its departure from the tangent at the quiescent point x0."""

    def __init__(self, name, x, y, x0, monotonic=True):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape:
            raise ModelError(f"curve {name}: x and y must be two sequences of one length")
        if x.size < MINIMUM_POINTS:
            raise ModelError(f"curve {name}: {x.size} points, at least {MINIMUM_POINTS} are needed")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and math.isfinite(x0)):
            raise ModelError(f"curve {name}: a value is not finite")
        if not _strictly_monotonic(x):
            raise ModelError(f"curve {name}: x is not strictly monotonic")
        if monotonic and not _strictly_monotonic(y):
            raise ModelError(f"curve {name}: y is not strictly monotonic in x")
        order = np.argsort(x)
        x, y = x[order], y[order]
        if not x[0] < x0 < x[-1]:
            raise ModelError(f"curve {name}: the quiescent point {x0:.6g} lies outside the sweep")
        spline = CubicSpline(x, y)
        self.name = name
        self.x0 = float(x0)
        self.slope = float(spline(x0, 1))
        self.low = float(x[0] - x0)
        self.high = float(x[-1] - x0)
        grid = np.linspace(self.low, self.high, TABLE_POINTS)
        self.step = float(grid[1] - grid[0])
        # a dense table read linearly is exact to far below the harmonics and much faster than the spline
        self.table = (spline(x0 + grid) - spline(x0) - self.slope * grid).tolist()

    @classmethod
    def from_sweep(cls, name, swept, x, y, monotonic=True):
        """The curve y(x) of one DC sweep, its quiescent point where the swept quantity crosses zero.

        A copy's current must rise or fall throughout, while the current that holds an integrator's node B may turn
        (integ2's, whose cancellation gain is close to one), so monotonic can be left off for node B.
        """
        swept = np.asarray(swept, dtype=float)
        x = np.asarray(x, dtype=float)
        if swept.ndim != 1 or swept.shape != x.shape:
            raise ModelError(f"curve {name}: the swept values and x must be two sequences of one length")
        if swept.size < MINIMUM_POINTS or not np.all(np.isfinite(swept)):
            raise ModelError(f"curve {name}: the sweep is empty, short or not finite")
        if not _strictly_monotonic(swept):
            raise ModelError(f"curve {name}: the swept values are not strictly monotonic")
        order = np.argsort(swept)
        if not swept[order[0]] < 0 < swept[order[-1]]:
            raise ModelError(f"curve {name}: the sweep does not cross zero")
        x0 = float(np.interp(0.0, swept[order], x[order]))
        return cls(name, x, y, x0, monotonic)

    @classmethod
    def from_function(cls, name, function, low, high, points=401):
        """A curve of a known transfer with its quiescent point at x = 0, for tests and checks."""
        x = np.linspace(low, high, points)
        return cls(name, x, function(x), 0.0)

    def residual(self, v):
        """R(v) and its slope, v being the departure from x0."""
        position = (v - self.low) / self.step
        if not 0.0 <= position <= TABLE_POINTS - 1:
            raise ModelError(f"curve {self.name}: {v:+.4g} from the quiescent point lies outside the measured "
                             f"{self.low:+.4g} to {self.high:+.4g}")
        index = min(int(position), TABLE_POINTS - 2)
        low, high = self.table[index], self.table[index + 1]
        return low + (position - index) * (high - low), (high - low) / self.step


class TimeModel:
    """The ladder as M x' = A x + b(t) + nonlinear(x), integrated with BDF2 at a fixed step."""

    def __init__(self, ladder, curves=None):
        curves = dict(curves or {})
        unknown = sorted(set(curves) - set(CURVES))
        if unknown:
            raise ModelError(f"no curve is called {', '.join(unknown)}, the curves are {', '.join(CURVES)}")
        self.ladder = ladder
        self.curves = curves
        self.names = []
        integrators = (ladder.integ1, ladder.integ2, ladder.integ3)
        for integ in integrators:
            self.names += [f"{integ.name}.a", f"{integ.name}.b"]
            if integ.tau_b > 0:
                self.names.append(f"{integ.name}.bank")
            self.names += [f"{integ.name}.{copy}" for copy in integ.copies]
        self.names.append("vtoi")
        itov = ladder.itov
        if itov.a1 < 0 or itov.a2 < 0:
            raise ModelError(f"itov's closed loop has a1 {itov.a1:.4g} and a2 {itov.a2:.4g}, the model needs them non-negative")
        self.output_states = itov.a1 > 0 or itov.a2 > 0
        if self.output_states:
            self.names += ["out", "out.slope"]
        index = {name: number for number, name in enumerate(self.names)}
        size = len(self.names)
        mass = np.zeros((size, size))
        gains = np.zeros((size, size))
        self.nonlinear = []

        # sources of each integrator's A and B currents
        inputs = {"integ1": ("vtoi", "integ2.to1"), "integ2": ("integ1.to2", "integ3.to2"), "integ3": ("integ2.to3", None)}
        for integ in integrators:
            a, b = index[f"{integ.name}.a"], index[f"{integ.name}.b"]
            source_a, source_b = inputs[integ.name]
            for copy in integ.copies:
                if integ.delays.get(copy, 0.0) < 0:
                    raise ModelError(f"{integ.name} copy {copy} has a negative delay, a lead the time-domain model cannot take")

            # node A
            mass[a, a] = integ.c_a
            mass[a, b] = -integ.c_fb
            gains[a, a] = -integ.g_a
            gains[a, b] = -integ.gm
            gains[a, index[source_a]] += 1.0

            # node B and its bank
            mass[b, a] = -integ.c_ab
            gains[b, a] = -integ.gm_ab
            gains[b, b] = -(integ.g_d + integ.g_own)
            if source_b:
                gains[b, index[source_b]] += 1.0
            if integ.tau_b > 0:
                bank = index[f"{integ.name}.bank"]
                conductance = integ.c_b / integ.tau_b
                gains[b, b] -= conductance
                gains[b, bank] += conductance
                mass[bank, bank] = integ.c_b
                gains[bank, b] = conductance
                gains[bank, bank] = -conductance
            else:
                mass[b, b] = integ.c_b
            if integ.name in curves:
                self.nonlinear.append((b, b, integ.node_a(0.0).real, curves[integ.name]))
            elements = [element for element in ELEMENTS if f"{integ.name}.{element}" in curves]
            if elements and integ.name in curves:
                raise ModelError(f"{integ.name}: the node-B curve and the curves of its devices would count twice")
            # each device's departure in volts of its controlling node, times the fitted transconductance
            for element, row, column, coefficient in (("pair", a, a, -integ.g_a), ("feedback", a, b, -integ.gm),
                                                      ("inverter", b, a, -integ.gm_ab),
                                                      ("diode", b, b, -(integ.g_d + integ.g_own))):
                curve = curves.get(f"{integ.name}.{element}")
                if curve:
                    if curve.slope == 0:
                        raise ModelError(f"{integ.name} {element}: the curve has no slope at its quiescent point")
                    self.nonlinear.append((row, column, coefficient / curve.slope, curve))

            # output copies
            for copy, gain in integ.copies.items():
                row = index[f"{integ.name}.{copy}"]
                mass[row, row] = integ.delays.get(copy, 0.0)
                gains[row, b] = -gain
                gains[row, row] = -1.0
                name = f"{integ.name}.{copy}"
                if name in curves:
                    self.nonlinear.append((row, b, 1.0, curves[name]))

        # vtoi and itov
        self.vtoi_row = index["vtoi"]
        mass[self.vtoi_row, self.vtoi_row] = ladder.vtoi.tau_v
        gains[self.vtoi_row, self.vtoi_row] = -1.0
        self.current_s = index["integ3.out"]
        if self.output_states:
            out, slope = index["out"], index["out.slope"]
            mass[out, out] = 1.0
            gains[out, slope] = 1.0
            mass[slope, slope] = itov.a2
            gains[slope, out] = -1.0
            gains[slope, slope] = -itov.a1
            gains[slope, self.current_s] = itov.z
        self.mass = mass
        self.gains = gains

    def _input(self, v_d):
        value = self.ladder.vtoi.gv * v_d
        if "vtoi" in self.curves:
            value += self.curves["vtoi"].residual(v_d)[0]
        return value

    def _nonlinear(self, x):
        values = np.zeros(len(x))
        slopes = []
        for row, column, weight, curve in self.nonlinear:
            value, slope = curve.residual(x[column])
            values[row] += weight * value
            slopes.append((row, column, weight * slope))
        return values, slopes

    def _solve(self, matrix, inverse, constant, guess, scale):
        """x with matrix x - nonlinear(x) = constant: chord steps on the linear part, then Newton if they stall."""
        x = guess.copy()
        for _ in range(CHORD_ITERATIONS):
            values, _ = self._nonlinear(x)
            change = inverse @ (matrix @ x - values - constant)
            x -= change
            if np.max(np.abs(change) / scale) < TOLERANCE:
                return x
        for _ in range(NEWTON_ITERATIONS):
            values, slopes = self._nonlinear(x)
            jacobian = matrix.copy()
            for row, column, slope in slopes:
                jacobian[row, column] -= slope
            change = np.linalg.solve(jacobian, matrix @ x - values - constant)
            x -= change
            if np.max(np.abs(change) / scale) < TOLERANCE:
                return x
        raise ModelError("the time step did not converge")

    def run(self, amplitude, frequency, sample_rate, samples, settle):
        """OUT at each sample for a differential tone of peak amplitude (V), after settle samples from rest."""
        if not (amplitude > 0 and frequency > 0 and sample_rate > 2 * frequency):
            raise ModelError("the tone needs a positive amplitude and a frequency below half the sample rate")
        if int(samples) != samples or samples < 16 or int(settle) != settle or settle < 0:
            raise ModelError("samples and settle must be counts, at least 16 samples")
        step = 1.0 / sample_rate
        total = int(settle) + int(samples)
        current_scale = abs(self.ladder.vtoi.gv) * amplitude
        scale = np.array([current_scale if self._is_current(name) else amplitude for name in self.names])
        if self.output_states:
            scale[self.names.index("out.slope")] = amplitude * sample_rate
        # BDF2 rather than the trapezoidal rule: it damps the far, unphysical modes that the fitted gate-drain
        # terms give the node pair, where the trapezoidal rule would let them ring at half the sample rate
        first = self.mass / step - self.gains
        second = 1.5 * self.mass / step - self.gains
        first_inverse = np.linalg.inv(first)
        second_inverse = np.linalg.inv(second)
        previous = np.zeros(len(self.names))
        present = np.zeros(len(self.names))
        record = np.empty(int(samples))
        omega = 2 * math.pi * frequency
        for number in range(1, total + 1):
            drive = np.zeros(len(self.names))
            drive[self.vtoi_row] = self._input(amplitude * math.sin(omega * number * step))
            if number == 1:
                constant = self.mass @ present / step + drive
                following = self._solve(first, first_inverse, constant, present, scale)
            else:
                constant = self.mass @ (2 * present - 0.5 * previous) / step + drive
                following = self._solve(second, second_inverse, constant, 2 * present - previous, scale)
            previous, present = present, following
            if number > settle:
                record[number - settle - 1] = self._output(present)
        return record

    def _is_current(self, name):
        return not (name.endswith((".a", ".b", ".bank")) or name.startswith("out"))

    def _output(self, x):
        if self.output_states:
            return x[self.names.index("out")]
        return self.ladder.itov.z * x[self.current_s]


def coherent(frequency, sample_rate, samples):
    """The tone nearest frequency with an odd whole number of periods in the record, and that number."""
    periods = max(1, int(round(frequency * samples / sample_rate)))
    if periods % 2 == 0:
        periods += 1 if frequency * samples / sample_rate >= periods else -1
    return periods * sample_rate / samples, periods


def add_noise(record, sample_rate, density, seed=1):
    """The record with Gaussian noise of a one-sided density (V/sqrt(Hz)), a number or a function of frequency."""
    record = np.asarray(record, dtype=float)
    frequencies = np.fft.rfftfreq(record.size, 1.0 / sample_rate)
    if callable(density):
        shape = np.asarray([density(f) if f > 0 else 0.0 for f in frequencies], dtype=float)
    else:
        shape = np.full(frequencies.size, float(density))
        shape[0] = 0.0
    if not np.all(np.isfinite(shape)) or np.any(shape < 0):
        raise ModelError("the noise density must be finite and non-negative")
    white = np.random.default_rng(seed).standard_normal(record.size) * math.sqrt(sample_rate / 2)
    return record + np.fft.irfft(np.fft.rfft(white) * shape, n=record.size)


@dataclasses.dataclass
class Spectrum:
    frequency: np.ndarray    # Hz
    density: np.ndarray      # one-sided, V^2/Hz
    tone: float              # Hz
    amplitude: float         # fundamental, V peak
    harmonics: list          # harmonics 2 to 7, dBc
    thd_dbc: float
    floor: float             # noise density between the tones, V/sqrt(Hz)
    noise_rms: float         # noise from the first bins to the band's end, V rms


def analyse(record, sample_rate, periods, band):
    """Fundamental, harmonics, THD and noise floor of a coherent record of periods whole tone periods."""
    record = np.asarray(record, dtype=float)
    samples = record.size
    if samples < 64 or not np.all(np.isfinite(record)):
        raise ModelError("the record is short or not finite")
    if periods <= 2 * LOBE:
        raise ModelError(f"{periods} tone periods in the record, more than {2 * LOBE} are needed to part the tone from DC")
    if HARMONICS * periods + LOBE >= samples // 2:
        raise ModelError(f"harmonic {HARMONICS} lies beyond half the sample rate")
    window = signal.windows.blackmanharris(samples, sym=False)
    spectrum = np.fft.rfft((record - record.mean()) * window)
    density = 2 * np.abs(spectrum) ** 2 / (sample_rate * np.sum(window ** 2))
    density[0] /= 2
    resolution = sample_rate / samples
    frequency = np.arange(density.size) * resolution

    def power(center):
        return float(np.sum(density[center - LOBE:center + LOBE + 1]) * resolution)

    fundamental = power(periods)
    if not fundamental > 0:
        raise ModelError("no fundamental in the record")
    harmonics = [10 * math.log10(max(power(order * periods), 1e-300) / fundamental) for order in range(2, HARMONICS + 1)]
    thd = 10 * math.log10(sum(10 ** (value / 10) for value in harmonics))

    last = min(int(band / resolution), density.size - 1)
    keep = np.zeros(density.size, dtype=bool)
    keep[LOBE + 1:last + 1] = True
    for center in range(periods, last + LOBE + 1, periods):
        keep[max(center - LOBE, 0):center + LOBE + 1] = False
    if np.count_nonzero(keep) < 16:
        raise ModelError("too few bins between the tones for a noise floor")
    mean = float(np.mean(density[keep]))
    return Spectrum(frequency, density, periods * resolution, math.sqrt(2 * fundamental), harmonics, thd,
                    math.sqrt(mean), math.sqrt(mean * (last - LOBE) * resolution))
