"""Output noise by block, from the parts that ngspice's .noise spectrum gives for every device."""

import collections
import math
import re

import numpy as np

from .measure import MeasurementError

# PSP's noise parts; a device's own total in the spectrum overstates white noise, so only parts are summed
PARTS = ("flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs",
         "rbulk", "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell")
PART = re.compile(r"^onoise_(n\..+)_(%s)(#\d+)?$" % "|".join(PARTS))
RESISTOR = re.compile(r"^onoise_(n\..+\.nr1)$")
TOTAL = "onoise_spectrum"


def band_power(freq, density, low, high):
    """Integral of density squared from low to high (V^2), trapezoidal on log-spaced points."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or density.shape != freq.shape or freq.size < 2:
        raise MeasurementError("frequency and density must be 1-D of one length, with two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasurementError("noise density holds a NaN or an infinite value")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies are not strictly increasing")
    if not 0 < low < high:
        raise MeasurementError(f"band {low:g} to {high:g} Hz is empty")
    tolerance = 1e-6
    if low < freq[0] * (1 - tolerance) or high > freq[-1] * (1 + tolerance):
        raise MeasurementError(f"band {low:g} to {high:g} Hz is not covered by the data, {freq[0]:g} to {freq[-1]:g} Hz")

    # density squared is interpolated in log-log at the band ends
    grid = np.log(freq)
    power = 2 * np.log(np.maximum(density, 1e-150))
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    values = np.exp(np.interp(np.log(points), grid, power))
    values[np.concatenate(([False], density[inside] == 0, [False]))] = 0
    return float(np.trapezoid(values, points))


def block_of(device, split):
    """Block name of a noise source such as n.xdut.xi2.xcore.xm1.nsg13_hv_nmos (split: instances shown one level down)."""
    path = device.split(".")
    if len(path) < 4 or path[0] != "n" or path[1] != "xdut":
        raise MeasurementError(f"noise source {device!r} is not under the filter instance xdut")
    inner = path[2:-1]
    if inner[0] in split and len(inner) >= 2:
        return f"{inner[0]}.{inner[1]}"
    return inner[0]


def split(variables, bands, split_instances=(), tolerance=0.01):
    """Flicker and white power (V^2) of each block in each band, and the total in each band.

    The parts must add up to the total spectrum within tolerance, or the split is refused.
    """
    if "frequency" not in variables or TOTAL not in variables:
        raise MeasurementError(f"noise spectrum lacks frequency or {TOTAL}")
    freq = np.real(variables["frequency"])
    blocks = collections.defaultdict(lambda: collections.defaultdict(float))
    sources = 0
    for name, density in variables.items():
        part = PART.match(name)
        resistor = RESISTOR.match(name)
        if part:
            device, kind = part.group(1), "flicker" if part.group(2) == "flicker" else "white"
        elif resistor:
            device, kind = resistor.group(1), "white"
        else:
            continue
        sources += 1
        block = block_of(device, split_instances)
        for band in bands:
            blocks[block][(band, kind)] += band_power(freq, np.real(density), *band)
    if not sources:
        raise MeasurementError("noise spectrum has no device parts (was it written with 'write FILE all'?)")

    totals = {band: band_power(freq, np.real(variables[TOTAL]), *band) for band in bands}
    parts = sum(sum(values.values()) for values in blocks.values())
    whole = sum(totals.values())
    if not whole > 0:
        raise MeasurementError(f"total output noise is {whole}")
    if abs(parts / whole - 1) > tolerance:
        raise MeasurementError(
            f"the devices' parts add up to {math.sqrt(parts) * 1e6:.1f} uV, the total is {math.sqrt(whole) * 1e6:.1f} uV")
    return {name: dict(values) for name, values in blocks.items()}, totals


def density_at(variables, frequency):
    """Total output density (V/rtHz) at one frequency, interpolated in log-log."""
    freq = np.real(variables["frequency"])
    density = np.real(variables[TOTAL])
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasurementError(f"{frequency:g} Hz is outside the noise sweep")
    return float(np.exp(np.interp(math.log(frequency), np.log(freq), np.log(density))))
