import math
import pathlib

import pytest

from hoyladder import benches
from hoyladder.measure import MeasurementError

CASE = pathlib.Path(__file__).parent / "cases" / "noise_listing.txt"
NETLIST = """
.subckt leaf A B VSSA
XM1 A B VSSA VSSA sg13_hv_nmos w={2*1u} l=0.45u ng={max(1, floor(2))}    ; unit
XR1 A B VSSA rppd w=0.5u l=10u b=0
XC1 A B cap_cmim w=10u l=10u
.ends leaf
.subckt middle A VSSA
Xone A N VSSA leaf
Xtwo N A VSSA leaf
XMP A A VSSA VSSA sg13_hv_pmos w=4u l=0.45u
.ends middle
.subckt hoyladder A VSSA
Xmid A VSSA middle
.ends hoyladder
"""


def test_devices_walk_the_hierarchy():
    found = benches.devices(benches.subcircuits(NETLIST), "hoyladder", "xdut")
    assert sorted(found) == sorted([
        ("sg13_hv_nmos", "n.xdut.xmid.xone.xm1.nsg13_hv_nmos"),
        ("rppd", "n.xdut.xmid.xone.xr1.nr1"),
        ("sg13_hv_nmos", "n.xdut.xmid.xtwo.xm1.nsg13_hv_nmos"),
        ("rppd", "n.xdut.xmid.xtwo.xr1.nr1"),
        ("sg13_hv_pmos", "n.xdut.xmid.xmp.nsg13_hv_pmos"),
    ])


def test_devices_of_an_unknown_cell():
    assert benches.devices(benches.subcircuits(NETLIST), "nocell", "xdut") == []


def test_noise_listing_known_values():
    values = benches.noise_listing(CASE)
    assert values["onoise_total"] == pytest.approx(1.47e-3)
    assert values["onoise_total_n.xdut.xitov.xrf.nr1"] == pytest.approx(4e-5)
    assert len(values) == 4


def test_noise_listing_garbled_and_empty(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("onoise_total = 1.4e-03\nonoise_total_n.x = not-a-number\n")
    with pytest.raises(MeasurementError):
        benches.noise_listing(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        benches.noise_listing(empty)
    with pytest.raises(FileNotFoundError):
        benches.noise_listing(tmp_path / "absent.txt")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_figure_refuses_non_finite(value, capsys):
    with pytest.raises(MeasurementError):
        benches.figure("gain_db", value)
    assert capsys.readouterr().out == ""


def test_figure_prints_name_and_value(capsys):
    benches.figure("ripple_20m_db", 1.2345678)
    assert capsys.readouterr().out == "ripple_20m_db = 1.23457\n"

