import math
import re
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



def test_split_instances_are_upper_levels_with_cells_below():
    text = """
.subckt leaf A VSSA
XM1 A A VSSA VSSA sg13_hv_nmos w=1u l=1u
.ends leaf
.subckt integ1 A VSSA
Xcore A VSSA leaf
.ends integ1
.subckt integ2 A VSSA
XM1 A A VSSA VSSA sg13_hv_nmos w=1u l=1u
.ends integ2
.subckt bias A VSSA
Xres A VSSA leaf
.ends bias
.subckt hoyladder A VSSA
Xi1 A VSSA integ1
Xi2 A VSSA integ2
Xbias A VSSA bias
.ends hoyladder
"""
    assert benches.split_instances(benches.subcircuits(text)) == ("xi1",)


def test_fixture_leaves_out_a_level_that_the_netlist_defines():
    plain = benches.fixture("")
    drawn = benches.fixture(".SUBCKT integ2 A2 B2\n.ends integ2\n")
    assert "cells/integ2.spice" in plain and "cells/integ2.spice" not in drawn
    assert "cells/integ1.spice" in drawn and "XDUT" in drawn


def test_noise_fixture_adds_its_lines_after_the_block_runs():
    text = benches.fixture(".SUBCKT integ2 A2 B2\n.ends integ2\n", benches.NOISE_FIXTURE)
    assert "cells/integ2.spice" not in text and "cells/integ1.spice" in text
    assert text.index("is 0 s dc 0") < text.index("xitovq ")


def test_levels_takes_a_drawn_cell_from_the_netlist():
    netlist = ".subckt integ2 A2 B2 B1 A3 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4\nXM1 A2 A2 VSSA VSSA sg13_hv_nmos\n.ends\n"
    text = benches.levels(netlist)
    assert text.lower().count(".subckt integ2 ") == 1
    assert ".subckt integ1 " in text.lower() and ".subckt hoyladder " in text.lower()


def test_branches_skip_a_drawn_integrator():
    schematic = benches.branches((benches.ROOT / "cells" / "integ.spice").read_text())
    assert len(schematic) == 6
    assert schematic["integ2 A side"] == "@n.xdut.xi2.xcore.xm1.nsg13_hv_nmos[ids]"
    drawn = benches.branches(".subckt integ2 A2 B2 B1 A3 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4\n"
                             "XM1 A2 A2 VSSA VSSA sg13_hv_nmos w=1u l=1u\n.ends integ2\n")
    assert sorted(drawn) == ["integ1 A side", "integ1 core", "integ3 A side", "integ3 core"]


def test_stab_copy_follows_integ3():
    stab = (benches.ROOT / "benches" / "stab.sp").read_text()
    integ3 = (benches.ROOT / "cells" / "integ3.spice").read_text()
    bench = re.search(r"(?m)^\.param copy_fingers=(\d+)", stab)
    cell = re.search(r"(?im)^Xout\s.*\bfingers=(\d+)", integ3)
    assert bench and cell and bench.group(1) == cell.group(1)


class FakePlot:
    name = "AC Analysis"

    def __init__(self, value):
        self.value = value

    def __getitem__(self, key):
        return [self.value]


def test_series_alters_only_what_changes(monkeypatch):
    bench = benches.Bench("series", "", "", "/nonexistent")
    seen = {}

    def simulate(body, params, conditions=None, repeated=False):
        seen["body"], seen["params"] = body, params
        return [FakePlot(1), FakePlot(2), FakePlot(3)]

    monkeypatch.setattr(bench, "simulate", simulate)
    sets = [{"code": 16, "vcm": 1.2}, {"code": 16, "vcm": 1.6}, {"code": 3, "vcm": 1.6}]
    plots = bench.series(sets, "ac lin 1 1e6 1e6")
    assert [plot.value for plot in plots] == [1, 2, 3]
    assert seen["params"] == sets[0]
    lines = seen["body"].splitlines()
    assert lines.count("reset") == 2
    assert "alterparam vcm=1.6" in lines and "alterparam code=3" in lines
    assert "alterparam code=16" not in lines and lines.count("ac lin 1 1e6 1e6") == 3


def test_series_refuses_missing_plots_and_unequal_sets(monkeypatch):
    bench = benches.Bench("series", "", "", "/nonexistent")
    monkeypatch.setattr(bench, "simulate", lambda body, params, conditions=None, repeated=False: [FakePlot(1)])
    with pytest.raises(benches.rawfile.RawFileError):
        bench.series([{"code": 1}, {"code": 2}], "ac lin 1 1e6 1e6")
    with pytest.raises(MeasurementError):
        bench.series([{"code": 1}, {"vcm": 2}], "ac lin 1 1e6 1e6")
    with pytest.raises(MeasurementError):
        bench.series([], "ac lin 1 1e6 1e6")


class FakeSweep:
    name = "AC Analysis"

    def __init__(self, freq, values):
        self.data = {"frequency": freq, "v(out)": values}

    def __getitem__(self, key):
        return self.data[key]


def test_points_takes_two_frequencies_from_one_sweep_in_either_order(monkeypatch):
    bench = benches.Bench("points", "", "", "/nonexistent")
    bodies = []

    def simulate(body, params, conditions=None, repeated=False):
        bodies.append(body)
        return [FakeSweep(benches.np.array([1e4, 1.0005e7, 2e7]), benches.np.array([1.0, 0.5, 0.25j]))]

    monkeypatch.setattr(bench, "simulate", simulate)
    assert bench.points({}, [1e4, 2e7]) == [1.0, 0.25j]
    assert bench.points({}, [2e7, 1e4]) == [0.25j, 1.0]
    assert all(body.startswith("ac lin 3 10000 2e+07") for body in bodies)


def test_points_refuses_a_sweep_with_other_ends(monkeypatch):
    bench = benches.Bench("points", "", "", "/nonexistent")
    monkeypatch.setattr(bench, "simulate", lambda body, params, conditions=None, repeated=False:
                        [FakeSweep(benches.np.array([1e4, 2e7]), benches.np.array([1.0, 0.5]))])
    with pytest.raises(benches.rawfile.RawFileError):
        bench.points({}, [1e4, 2e7])
