import math

import numpy as np
import pytest

from hoyladder import noise
from hoyladder.measure import MeasurementError

FREQ = np.logspace(3, 8, 101)
BANDS = [(1e3, 1e6), (1e6, 60e6)]


def test_band_power_of_white_noise():
    density = np.full_like(FREQ, 100e-9)
    assert noise.band_power(FREQ, density, 1e6, 60e6) == pytest.approx(1e-14 * 59e6, rel=1e-9)


def test_band_power_of_flicker_noise():
    # density squared of 1e-12/f gives 1e-12 ln(high/low)
    density = np.sqrt(1e-12 / FREQ)
    assert noise.band_power(FREQ, density, 1e3, 1e6) == pytest.approx(1e-12 * math.log(1e3), rel=2e-3)


def test_band_power_interpolates_band_ends():
    density = np.full_like(FREQ, 1e-6)
    edge = noise.band_power(FREQ, density, 1.5e3, 2.5e3)
    assert edge == pytest.approx(1e-12 * 1e3, rel=1e-9)


def test_band_power_refuses_bad_input():
    density = np.full_like(FREQ, 1e-9)
    with pytest.raises(MeasurementError):
        noise.band_power(FREQ, density, 1e6, 2e8)
    with pytest.raises(MeasurementError):
        noise.band_power(FREQ, density, 1e6, 1e6)
    with pytest.raises(MeasurementError):
        noise.band_power(FREQ[::-1], density, 1e3, 1e6)
    bad = density.copy()
    bad[5] = math.nan
    with pytest.raises(MeasurementError):
        noise.band_power(FREQ, bad, 1e3, 1e6)
    with pytest.raises(MeasurementError):
        noise.band_power(FREQ[:50], density, 1e3, 1e6)


def spectrum(core_white=200e-9, copy_flicker=3e-12, resistor=50e-9):
    """Three sources: a core device's drain noise, a copy's flicker (given twice, as PSP does) and a resistor."""
    core = np.full_like(FREQ, core_white)
    flicker = np.sqrt(copy_flicker / FREQ)
    rf = np.full_like(FREQ, resistor)
    total = np.sqrt(core ** 2 + flicker ** 2 + rf ** 2)
    return {
        "frequency": FREQ,
        "onoise_spectrum": total,
        "onoise_n.xdut.xi2.xcore.xm1.nsg13_hv_nmos_idid": core,
        "onoise_n.xdut.xi2.xcore.xm1.nsg13_hv_nmos": core * 1.3,
        "onoise_n.xdut.xi3.xout.xmn.nsg13_hv_nmos_flicker": np.zeros_like(FREQ),
        "onoise_n.xdut.xi3.xout.xmn.nsg13_hv_nmos_flicker#2": flicker,
        "onoise_n.xdut.xitov.xrf.nr1": rf,
        "inoise_spectrum": total,
    }


def test_split_known_answer():
    blocks, totals = noise.split(spectrum(), BANDS, ("xi2", "xi3", "xitov"))
    assert set(blocks) == {"xi2.xcore", "xi3.xout", "xitov.xrf"}
    assert blocks["xi2.xcore"][(BANDS[1], "white")] == pytest.approx(4e-14 * 59e6, rel=1e-6)
    assert blocks["xi2.xcore"].get((BANDS[1], "flicker"), 0) == 0
    assert blocks["xi3.xout"][(BANDS[0], "flicker")] == pytest.approx(3e-12 * math.log(1e3), rel=2e-3)
    assert blocks["xitov.xrf"][(BANDS[0], "white")] == pytest.approx(2.5e-15 * 999e3, rel=1e-6)
    whole = sum(totals.values())
    parts = sum(sum(values.values()) for values in blocks.values())
    assert parts == pytest.approx(whole, rel=1e-3)


def test_split_without_instances_groups_the_top():
    blocks, _ = noise.split(spectrum(), BANDS)
    assert set(blocks) == {"xi2", "xi3", "xitov"}


def test_split_refuses_parts_that_do_not_add_up():
    variables = spectrum()
    variables["onoise_spectrum"] = variables["onoise_spectrum"] * 1.2
    with pytest.raises(MeasurementError):
        noise.split(variables, BANDS)


def test_split_refuses_a_spectrum_without_parts():
    variables = {"frequency": FREQ, "onoise_spectrum": np.full_like(FREQ, 1e-7)}
    with pytest.raises(MeasurementError):
        noise.split(variables, BANDS)
    with pytest.raises(MeasurementError):
        noise.split({"frequency": FREQ}, BANDS)


def test_block_of_a_source_outside_the_filter():
    with pytest.raises(MeasurementError):
        noise.block_of("n.xbench.xm1.nsg13_hv_nmos", ())


def test_density_at():
    variables = spectrum()
    assert noise.density_at(variables, 1e4) == pytest.approx(
        math.sqrt(200e-9 ** 2 + 3e-12 / 1e4 + 50e-9 ** 2), rel=1e-3)
    with pytest.raises(MeasurementError):
        noise.density_at(variables, 1e9)
