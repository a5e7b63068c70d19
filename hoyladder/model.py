"""The ladder model: the filter's response from the small-signal parameters of its blocks.

The ladder (architecture, "Ladder and integrator"), in normalised time and before node scaling:

    I1 = (Is - I1 - I2) / (s c1),   I2 = (I1 - I3) / (s c2),   I3 = (I2 - I3) / (s c3)

Each integrator is the complementary cell: a node A with admittance Y_A = G_A + s C_A, a node B with
Y_B = G_D + g_own + s C_B / (1 + s tau_B), an inverter from A to B of transconductance gm_ab and the feedback
pair from B to A of transconductance Gm. The currents injected at A and B are

    i_A = Y_A v_A + Gm v_B
    i_B = gm_ab v_A + Y_B v_B

so that, with P = gm_ab / Y_A the node-A pole,

    v_B = (i_B - P i_A) / (Y_B - P Gm)

where gm_ab and Gm lose s C_ab and s C_fb to their gate-drain capacitances, and each output copy j delivers i_j = -g_j v_B / (1 + s tau_j) into its load, tau_j being the excess phase of its
long channel (about 0.1 to 0.2 ns in the block runs). The cancellation gain is T = P(0) Gm / G_D: at T = 1
node B is a pure integrating capacitance, and the own copy g_own of integ1 and integ3 is the ladder's termination.
tau_B is the series time constant of the bank, its zero. vtoi gives Is = Gv(s) (v_INP - v_INN) with
Gv = gv / (1 + s tau_v), and itov gives OUT = Z(s) i_S with Z = z / (1 + a1 s + a2 s^2), its closed loop.

The parameters come from block runs (hoyladder.benches, model) and are fitted here from the admittances that those
runs measure. No circuit solver is used: the three equations are solved by substitution from the load end.

The output noise adds, in power, each block's noise density from its own .noise run times its transfer to OUT: a
current at each node B for the integrators (vtoi is seen in integ1's), a voltage at OUT for itov.
"""

import copy
import dataclasses
import math
import re
import sys

import numpy as np

from . import measure

# the ladder's normalised element values and the cutoff of its 1 dB ripple edge
G_VALUES = (2.0236, 0.9941, 2.0236)
RIPPLE_EDGE_HZ = {"20m": 18.26e6, "5m": 4.57e6}


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Integrator:
    name: str
    gm: float          # feedback pair, B to A (S)
    gm_ab: float       # inverter, A to B (S)
    g_a: float         # conductance at A (S)
    c_a: float         # capacitance at A (F)
    g_d: float         # conductance at B besides the own copy (S)
    c_b: float         # integrating capacitance at B (F)
    tau_b: float       # series time constant of the bank at B, its zero (s)
    copies: dict       # output copies into other blocks: name -> transconductance (S)
    g_own: float = 0.0 # own copy back into B, the termination (S)
    c_ab: float = 0.0  # gate-drain capacitance of the inverter, A to B (F)
    c_fb: float = 0.0  # gate-drain capacitance of the feedback pair, B to A (F)
    delays: dict = dataclasses.field(default_factory=dict)  # each copy's excess phase as a delay (s)

    @property
    def t(self):
        """The cancellation gain T at DC."""
        return self.gm * self.gm_ab / (self.g_a * self.g_d)

    def node_a(self, s):
        """P: the current gain from A to B, with the parasitic pole of node A and the inverter's feedthrough."""
        return (self.gm_ab - s * self.c_ab) / (self.g_a + s * self.c_a)

    def feedback(self, s):
        """Gm, less the feedback pair's feedthrough."""
        return self.gm - s * self.c_fb

    def node_b(self, s):
        """Y_B: conductance, termination and the integrating capacitance behind the bank's series resistance."""
        return self.g_d + self.g_own + s * self.c_b / (1 + s * self.tau_b)

    def b_voltage(self, s, i_a, i_b):
        """v_B = (i_B - P i_A) / (Y_B - P Gm)."""
        p = self.node_a(s)
        return (i_b - p * i_a) / (self.node_b(s) - p * self.feedback(s))

    def gain(self, name, s):
        """g_j / (1 + s tau_j): copy j's transconductance with the excess phase of its long channel."""
        return self.copies[name] / (1 + s * self.delays.get(name, 0.0))

    def copy(self, name, s, v_b):
        """The current that copy `name` delivers into its load."""
        return -self.gain(name, s) * v_b


@dataclasses.dataclass
class Vtoi:
    gv: float          # differential transconductance into A1 at DC (S)
    tau_v: float       # its pole (s)

    def current(self, s):
        return self.gv / (1 + s * self.tau_v)


@dataclasses.dataclass
class Itov:
    z: float           # transimpedance from S to OUT at DC (Ohm)
    a1: float          # closed-loop response 1 / (1 + a1 s + a2 s^2)
    a2: float

    def voltage(self, s):
        return self.z / (1 + self.a1 * s + self.a2 * s * s)


@dataclasses.dataclass
class Ladder:
    vtoi: Vtoi
    integ1: Integrator  # copies: to2 (into A2)
    integ2: Integrator  # copies: to1 (into B1), to3 (into A3)
    integ3: Integrator  # copies: to2 (into B2), out (into S)
    itov: Itov

    def response(self, freq):
        """OUT over the differential input at each frequency (Hz)."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        i1, i2, i3 = self.integ1, self.integ2, self.integ3
        # integ3: A3 takes x2's copy, B3 only its own copy:  v_B3 = r3 v_B2
        r3 = i3.b_voltage(s, i_a=i2.copy("to3", s, 1.0), i_b=0.0)
        # integ2: A2 takes x1's copy, B2 takes x3's copy:  v_B2 = r2 v_B1
        z2 = 1 / (i2.node_b(s) - i2.node_a(s) * i2.feedback(s))
        r2 = z2 * i2.node_a(s) * i1.gain("to2", s) / (1 + z2 * i3.gain("to2", s) * r3)
        # integ1: A1 takes Is, B1 takes x2's copy and its own
        z1 = 1 / (i1.node_b(s) - i1.node_a(s) * i1.feedback(s))
        v_b1 = -z1 * i1.node_a(s) * self.vtoi.current(s) / (1 + z1 * i2.gain("to1", s) * r2)
        i_s = i3.copy("out", s, r3 * r2 * v_b1)
        return self.itov.voltage(s) * i_s

    def noise_transfers(self, freq):
        """OUT per ampere injected into each node B, and per volt of noise at OUT, at each frequency (Hz).

        With a current n_k into node B_k, v_B3 = r3 v_B2 + z3 n3, v_B2 = r2 v_B1 + q2 with q2 = z2 (n2 - g32 z3 n3) / d2,
        and v_B1 = z1 (n1 - g21 q2) / d1, where z_k = 1 / (Y_B - P Gm) is integrator k alone and d2 and d1 close the
        loops through B2 and B1.
        """
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        i1, i2, i3 = self.integ1, self.integ2, self.integ3
        z1, z2, z3 = (1 / (integ.node_b(s) - integ.node_a(s) * integ.feedback(s)) for integ in (i1, i2, i3))
        r3 = z3 * i3.node_a(s) * i2.gain("to3", s)
        d2 = 1 + z2 * i3.gain("to2", s) * r3
        r2 = z2 * i2.node_a(s) * i1.gain("to2", s) / d2
        d1 = 1 + z1 * i2.gain("to1", s) * r2
        out = -self.itov.voltage(s) * i3.gain("out", s)
        return {
            "b1": out * r3 * r2 * z1 / d1,
            "b2": out * r3 * z2 / (d1 * d2),
            "b3": out * z3 * (1 - r3 * z2 * i3.gain("to2", s) / (d1 * d2)),
            "out": np.ones_like(s),
        }

    def noise_parts(self, freq, sweep, densities):
        """Each source's noise power density at OUT (V^2/Hz) at freq.

        densities maps every name of NOISE_SOURCES to its density over sweep: A/rtHz into a node B, V/rtHz at OUT.
        They are interpolated in log-log, so freq must lie within sweep.
        """
        sweep = _sweep("noise", sweep)
        freq = _finite("noise frequencies", freq).real
        tolerance = 1e-6
        if freq.min() < sweep[0] * (1 - tolerance) or freq.max() > sweep[-1] * (1 + tolerance):
            raise ModelError(f"noise wanted from {freq.min():g} to {freq.max():g} Hz, the runs cover "
                             f"{sweep[0]:g} to {sweep[-1]:g} Hz")
        if not isinstance(densities, dict) or set(densities) != set(NOISE_SOURCES):
            found = sorted(densities) if isinstance(densities, dict) else type(densities).__name__
            raise ModelError(f"noise densities must name {', '.join(NOISE_SOURCES)}, found {found}")
        transfers = self.noise_transfers(freq)
        parts = {}
        for name in NOISE_SOURCES:
            density = np.asarray(densities[name])
            if density.shape != sweep.shape or density.dtype.kind not in "fi" or not np.all(np.isfinite(density)) \
                    or np.any(density <= 0):
                raise ModelError(f"{name} noise density: expected {sweep.size} positive finite real values, "
                                 f"found {density.size} of {density.dtype}")
            at_freq = np.exp(np.interp(np.log(freq), np.log(sweep), np.log(density)))
            parts[name] = np.abs(transfers[name]) ** 2 * at_freq ** 2
        return parts

    def band_noise(self, sweep, densities, low, high, per_decade=200):
        """Output noise in V rms from low to high (Hz), in all and from each source."""
        if not 0 < low < high:
            raise ModelError(f"noise band {low:g} to {high:g} Hz is empty")
        freq = np.geomspace(low, high, max(2, int(per_decade * math.log10(high / low)) + 1))
        parts = self.noise_parts(freq, sweep, densities)
        shares = {name: band_rms(freq, power, low, high) for name, power in parts.items()}
        return band_rms(freq, sum(parts.values()), low, high), shares


# noise at OUT

NOISE_SOURCES = ("b1", "b2", "b3", "out")


def band_rms(freq, power, low, high):
    """The rms (V) of a power density (V^2/Hz) from low to high, trapezoidal over the points within the band."""
    freq = _sweep("noise", freq)
    power = np.asarray(power)
    if power.shape != freq.shape or power.dtype.kind not in "fi" or not np.all(np.isfinite(power)) or np.any(power < 0):
        raise ModelError(f"noise power: expected {freq.size} finite real values of zero or more, found {power.size}")
    tolerance = 1e-6
    if not 0 < low < high or low < freq[0] * (1 - tolerance) or high > freq[-1] * (1 + tolerance):
        raise ModelError(f"band {low:g} to {high:g} Hz is not within {freq[0]:g} to {freq[-1]:g} Hz")
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    values = np.interp(np.log(points), np.log(freq), power)
    return math.sqrt(float(np.trapezoid(values, points)))


def dynamic_range_db(noise_rms, full_scale_rms=0.5 / math.sqrt(2)):
    """Full-scale sine over the rms noise, in dB."""
    if not (math.isfinite(noise_rms) and noise_rms > 0):
        raise ModelError(f"output noise is {noise_rms}")
    return 20 * math.log10(full_scale_rms / noise_rms)


def ideal(f_edge=1.0, t=(1.0, 1.0, 1.0), c_scale=1.0):
    """The unscaled ladder with unit conductances: the doubly terminated 1 dB Chebyshev with its DC gain of one half.

    t sets each integrator's cancellation gain, c_scale multiplies every integrating capacitance.
    """
    wc = 2 * math.pi * f_edge

    def integrator(name, g, copies, own, t_k):
        return Integrator(name, gm=1.0, gm_ab=1.0, g_a=1.0, c_a=0.0, g_d=1.0 / t_k,
                          c_b=c_scale * g / wc, tau_b=0.0, copies=copies, g_own=1.0 if own else 0.0)

    return Ladder(
        Vtoi(gv=1.0, tau_v=0.0),
        integrator("integ1", G_VALUES[0], {"to2": 1.0}, True, t[0]),
        integrator("integ2", G_VALUES[1], {"to1": 1.0, "to3": 1.0}, False, t[1]),
        integrator("integ3", G_VALUES[2], {"to2": 1.0, "out": 1.0}, True, t[2]),
        Itov(z=1.0, a1=0.0, a2=0.0),
    )


# fitting the block runs

def _finite(name, values):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: missing or not finite")
    return values


def _window(freq, window):
    low, high = window
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 3:
        raise ModelError(f"fewer than 3 points between {low:g} and {high:g} Hz")
    return inside


def _per_omega(freq, values, inside):
    """c of values = g + s c over the fit window, as the median of Im(values) / w."""
    return float(np.median(values[inside].imag / (2 * np.pi * freq[inside])))


def identify(freq, first, second):
    """The two-node admittances of one integrator from two injection runs.

    first and second are (v_A, v_B) with a unit current injected at A and at B. Returns Y_A, Gm, gm_ab and Y_B at
    each frequency, from i_A = Y_A v_A + Gm v_B and i_B = gm_ab v_A + Y_B v_B.
    """
    va1, vb1 = (_finite("A run", x) for x in first)
    va2, vb2 = (_finite("B run", x) for x in second)
    det = va1 * vb2 - vb1 * va2
    if np.any(np.abs(det) == 0):
        raise ModelError("the injection runs are not independent")
    y_a = vb2 / det
    gm = -va2 / det
    gm_ab = -vb1 / det
    y_b = va1 / det
    return y_a, gm, gm_ab, y_b


def _sweep(name, freq):
    freq = _finite(f"{name} frequencies", freq).real
    if freq.size < 8 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ModelError(f"{name}: expected a rising sweep of positive frequencies with at least 8 points")
    return freq


def fit_integrator(name, freq, first, second, copy_currents, own_ratio, window):
    """Integrator parameters from its block runs.

    copy_currents maps each output copy to its current in the B run. own_ratio is the own copy's fingers over the
    fingers of the first copy listed (0 for integ2, which has none); it only splits the conductance at B. window is
    the band (Hz) over which the capacitances and the bank's series resistance are taken.
    """
    freq = _sweep(name, freq)
    inside = _window(freq, window)
    y_a, gm, gm_ab, y_b = identify(freq, first, second)
    g_b = float(y_b[0].real)
    # 1 / (Y_B - G_B) = R_s + 1 / (s C_B): the imaginary part gives C_B, the real part the series resistance
    z_b = 1 / (y_b - g_b)
    c_b = float(np.median(-1 / (2 * np.pi * freq[inside] * z_b[inside].imag)))
    tau_b = float(np.median(z_b[inside].real)) * c_b
    v_b = _finite(f"{name} B run", second[1])
    copies = {}
    delays = {}
    for copy, current in copy_currents.items():
        gain = -_finite(f"{name} copy {copy}", current) / v_b
        copies[copy] = float(gain[0].real)
        # g / g(s) - 1 = s tau
        delays[copy] = _per_omega(freq, copies[copy] / gain - 1, inside)
    if not copies:
        raise ModelError(f"{name}: no output copy")
    g_own = own_ratio * next(iter(copies.values()))
    values = dict(gm=float(gm[0].real), gm_ab=float(gm_ab[0].real), g_a=float(y_a[0].real),
                  c_a=_per_omega(freq, y_a, inside), g_d=g_b - g_own, c_b=c_b, tau_b=tau_b,
                  c_ab=-_per_omega(freq, gm_ab, inside), c_fb=-_per_omega(freq, gm, inside))
    for key, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"{name}: {key} is {value}")
    for key in ("gm", "gm_ab", "g_a", "c_b"):
        if values[key] <= 0:
            raise ModelError(f"{name}: {key} is {values[key]:.4g}, a working integrator has it positive")
    return Integrator(name, copies=copies, g_own=g_own, delays=delays, **values)


def fit_vtoi(freq, current, window):
    """Gv and its pole from the current into A1 per volt of differential input."""
    freq = _sweep("vtoi", freq)
    current = _finite("vtoi current", current)
    inside = _window(freq, window)
    gv = float(current[0].real)
    # gv / Gv(s) - 1 = s tau_v
    return Vtoi(gv, _per_omega(freq, gv / current - 1, inside))


def fit_itov(freq, voltage, window):
    """Transimpedance and its second-order closed loop from OUT per ampere into S."""
    freq = _sweep("itov", freq)
    voltage = _finite("itov response", voltage)
    inside = _window(freq, window)
    z = float(voltage[0].real)
    w = 2 * np.pi * freq[inside]
    # z / Z(s) - 1 = a1 s + a2 s^2: a1 from the imaginary part, a2 from the real part, each relative to its size
    rhs = z / voltage - 1
    a1 = _per_omega(freq, rhs, inside)
    a2 = float(np.median(-rhs[inside].real / w ** 2))
    return Itov(z, a1, a2)


# ripple budget: each term of the fitted ladder set to its ideal value in turn

def _each(ladder):
    return (ladder.integ1, ladder.integ2, ladder.integ3)


def _unit_t(integ):
    integ.g_d = integ.gm * integ.gm_ab / integ.g_a


def _no_node_a_pole(integ):
    integ.c_a = 0.0


def _no_feedthrough(integ):
    integ.c_ab = 0.0
    integ.c_fb = 0.0


def _no_delays(integ):
    integ.delays = {name: 0.0 for name in integ.delays}


def _no_zero(integ):
    integ.tau_b = 0.0


def _ideal_vtoi(ladder):
    ladder.vtoi.tau_v = 0.0


def _ideal_itov(ladder):
    ladder.itov.a1 = 0.0
    ladder.itov.a2 = 0.0


def _integrators(change, numbers=(1, 2, 3)):
    def apply(ladder):
        for number in numbers:
            change(_each(ladder)[number - 1])
    return apply


IDEAL_TERMS = {
    "T": _integrators(_unit_t),
    "node-A pole": _integrators(_no_node_a_pole),
    "node-A pole, integ2": _integrators(_no_node_a_pole, (2,)),
    "node-A pole, integ3": _integrators(_no_node_a_pole, (3,)),
    "feedthrough": _integrators(_no_feedthrough),
    "copy delays": _integrators(_no_delays),
    "bank zero": _integrators(_no_zero),
    "vtoi pole": _ideal_vtoi,
    "itov loop": _ideal_itov,
}
ALL_IDEAL = ("T", "node-A pole", "feedthrough", "copy delays", "bank zero", "vtoi pole", "itov loop")


def idealised(ladder, terms):
    """A copy of the ladder with each named term at its ideal value: T of one, no node-A pole and so on."""
    result = copy.deepcopy(ladder)
    for term in terms:
        if term not in IDEAL_TERMS:
            raise ModelError(f"no term {term!r}, the terms are {', '.join(IDEAL_TERMS)}")
        IDEAL_TERMS[term](result)
    return result


def ripple_db(ladder, freq):
    """Ripple of the ladder's response as the ac bench measures it, up to 0.913 of its own cutoff."""
    response = ladder.response(freq)
    return measure.ripple(freq, response, measure.cutoff(freq, response), start=freq[0])


def ripple_budget(ladder, freq):
    """The ripple as fitted, with each term ideal in turn, and with every term ideal ("all")."""
    freq = _sweep("ripple", freq)
    budget = {"fitted": ripple_db(ladder, freq)}
    for term in IDEAL_TERMS:
        budget[term] = ripple_db(idealised(ladder, [term]), freq)
    budget["all"] = ripple_db(idealised(ladder, ALL_IDEAL), freq)
    return budget


def all_pole_ripple_db(a, b, points=8000, scale=1.0, load=(0.0, 0.0)):
    """Ripple of 1 / (s^3 + a s^2 + b s + 1) as the ac bench measures it, from a thousandth of its cutoff.

    With load (a1, a2) the lowpass, its frequencies multiplied by scale, drives 1 / (1 + a1 s + a2 s^2), in units
    where the prototype's ripple edge is at 1 Hz.
    """
    a1, a2 = load

    def response(freq):
        s = 2j * np.pi * freq
        x = s / scale
        return 1 / (x ** 3 + a * x ** 2 + b * x + 1) / (1 + a1 * s + a2 * s * s)

    coarse = np.geomspace(1e-4, 10, points)
    fc = measure.cutoff(coarse, response(coarse))
    freq = np.geomspace(fc * 1e-3, fc * 3, points)
    return measure.ripple(freq, response(freq), fc, start=freq[0])


def third_order_floor(load=None):
    """The least ripple that any third-order all-pole lowpass gives in the ac bench's window, and its a and b.

    The search starts from the 1 dB Chebyshev, whose window ends just inside its ripple edge. With load (a1, a2, with
    the ripple edge at 1 Hz) the lowpass drives that second-order response, as the ladder drives itov's closed loop,
    and the lowpass's frequency scale is searched as well.
    """
    from scipy.optimize import minimize

    numerator, denominator = _cheby1()
    cube = denominator[3] ** (1 / 3)
    start = np.array([denominator[1] / cube, denominator[2] / cube ** 2])
    if load is None:
        result = minimize(lambda x: all_pole_ripple_db(*(start * np.exp(x))), [0.0, 0.0], method="Nelder-Mead",
                          options={"xatol": 1e-6, "fatol": 1e-7})
        if not result.success:
            raise ModelError(f"floor search did not converge: {result.message}")
        return float(result.fun), *(start * np.exp(result.x))
    a1, a2 = (float(value) for value in load)
    if not (math.isfinite(a1) and math.isfinite(a2) and a1 >= 0 and a2 >= 0):
        raise ModelError(f"load must be two finite coefficients of zero or more, got {load!r}")
    # the Chebyshev's edge is at 1 rad/s, so a scale of 2 pi cube puts it at 1 Hz
    result = minimize(lambda x: all_pole_ripple_db(*(start * np.exp(x[:2])), scale=2 * math.pi * cube * math.exp(x[2]),
                                                   load=(a1, a2)),
                      [0.0, 0.0, 0.0], method="Nelder-Mead", options={"xatol": 1e-6, "fatol": 1e-7, "maxiter": 4000})
    if not result.success:
        raise ModelError(f"floor search did not converge: {result.message}")
    return float(result.fun), *(start * np.exp(result.x[:2]))


def itov_load(ladder, band):
    """itov's closed loop with the range's ripple edge at 1 Hz, as third_order_floor takes it."""
    edge = RIPPLE_EDGE_HZ[band]
    return ladder.itov.a1 * edge, ladder.itov.a2 * edge ** 2


def element_values(ladder):
    """The ladder's element values in the prototype's normalisation, c1 and c3 and l2 from each of its two loops.

    At T of one each integrator is its capacitance C_B, its own copy (the termination) and the copies that close the
    loops through the next integrator, the copy into a node A being scaled by that node's current gain gm_ab / G_A.
    Only ratios set the response's shape, so the frequency scale is taken where c1 c3 equals the prototype's. An
    equally terminated ladder gives the same l2 from both loops.
    """
    i1, i2, i3 = ladder.integ1, ladder.integ2, ladder.integ3
    for integ in (i1, i2, i3):
        for key in ("c_b", "gm_ab", "g_a"):
            if not getattr(integ, key) > 0:
                raise ModelError(f"{integ.name}: {key} is {getattr(integ, key)!r}, element values need it positive")
    for integ in (i1, i3):
        if not integ.g_own > 0:
            raise ModelError(f"{integ.name}: no own copy, the ladder has no termination there")
    gain = {integ.name: integ.gm_ab / integ.g_a for integ in (i1, i2, i3)}
    end1 = i1.g_own / i1.c_b
    end3 = i3.g_own / i3.c_b
    loop12 = i1.copies["to2"] * gain["integ2"] * i2.copies["to1"] / (i1.c_b * i2.c_b)
    loop23 = i2.copies["to3"] * gain["integ3"] * i3.copies["to2"] / (i2.c_b * i3.c_b)
    omega = math.sqrt(G_VALUES[0] * G_VALUES[2] * end1 * end3)
    return {"c1": omega / end1, "l2 from loop 1-2": omega * end1 / loop12, "l2 from loop 2-3": omega * end3 / loop23,
            "c3": omega / end3}


def _cheby1():
    from scipy import signal

    return signal.cheby1(3, 1, 1.0, analog=True)


# the ladder back from the parameters that the model bench prints

_NUMBER = r"(-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)"


def _field(line, key, scale, where):
    match = re.search(rf"(?:^|[ ,:]){re.escape(key)} {_NUMBER}(?=[ ,]|$)", line)
    if not match:
        raise ModelError(f"{where}: no {key} in {line!r}")
    return float(match.group(1)) * scale


def _line(text, pattern, where):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise ModelError(f"expected one line of {where}, found {len(matches)}")
    return matches[0]


def read_ladder(text, band):
    """The ladder of one range from a model bench log (its "BAND model ..." lines).

    Gm is taken back from the printed T, which carries more digits than the printed Gm.
    """
    line = _line(text, rf"^{band} model vtoi: (.*)$", f"{band} vtoi")
    if "no pole found" in line:
        raise ModelError(f"{band} vtoi: the log holds no pole")
    vtoi = Vtoi(_field(line, "Gv", 1e-6, "vtoi"), 1 / (2 * math.pi * _field(line, "pole", 1e6, "vtoi")))
    integrators = []
    for number in (1, 2, 3):
        name = f"integ{number}"
        line = _line(text, rf"^{band} model {name}: (.*)$", f"{band} {name}")
        copies, delays = {}, {}
        for match in re.finditer(rf"(\w+) {_NUMBER} mS delay {_NUMBER} ps", line.split("copies", 1)[-1]):
            copies[match.group(1)] = float(match.group(2)) * 1e-3
            delays[match.group(1)] = float(match.group(3)) * 1e-12
        if not copies:
            raise ModelError(f"{band} {name}: no copies in {line!r}")
        gm_ab = _field(line, "gm_ab", 1e-3, name)
        g_a = _field(line, "G_A", 1e-3, name)
        g_d = _field(line, "G_D", 1e-6, name)
        values = dict(gm_ab=gm_ab, g_a=g_a, g_d=g_d, gm=_field(line, "T", 1.0, name) * g_a * g_d / gm_ab,
                      c_a=_field(line, "C_A", 1e-15, name), c_b=_field(line, "C_B", 1e-12, name),
                      tau_b=_field(line, "tau_B", 1e-12, name), g_own=_field(line, "own copy", 1e-3, name),
                      c_ab=_field(line, "C_ab", 1e-15, name), c_fb=_field(line, "C_fb", 1e-15, name))
        if abs(values["gm"] - _field(line, "Gm", 1e-3, name)) > 1e-7:
            raise ModelError(f"{band} {name}: Gm and T disagree in {line!r}")
        integrators.append(Integrator(name, copies=copies, delays=delays, **values))
    line = _line(text, rf"^{band} model itov: (.*)$", f"{band} itov")
    itov = Itov(_field(line, "Z", 1.0, "itov"), _field(line, "a1", 1e-12, "itov"), _field(line, "a2", 1e-24, "itov"))
    return Ladder(vtoi, *integrators, itov)


# the model bench's sweep, dec 50 from 10 kHz to 200 MHz
BENCH_SWEEP = 10 ** (4 + np.arange(round(50 * math.log10(2e8 / 1e4)) + 1) / 50)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m hoyladder.model LOG...  (the model bench's command.log)", file=sys.stderr)
        return 2
    terms = ["fitted", *IDEAL_TERMS, "all"]
    print("ripple in dB of the fitted ladder and with one term ideal at a time")
    for number, term in enumerate(terms):
        print(f"  column {number + 1}: {term}")
    for path in argv:
        try:
            with open(path) as handle:
                text = handle.read()
            for band in ("20m", "5m"):
                ladder = read_ladder(text, band)
                budget = ripple_budget(ladder, BENCH_SWEEP)
                print(f"{band} " + " ".join(f"{budget[term]:.3f}" for term in terms) + f"  {path}")
                elements = ", ".join(f"{name} {value:.4f}" for name, value in element_values(ladder).items())
                floor = third_order_floor(itov_load(ladder, band))[0]
                print(f"{band} element values {elements}; least ripple of a third-order lowpass into this itov "
                      f"{floor:.3f} dB")
        except (OSError, ModelError, measure.MeasurementError) as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
