import pathlib
import shutil

import pytest

from hoyladder import tables

CASE = "tests/cases/values_small.csv"


def row(name):
    return next(item for item in tables.rows() if item["name"] == name)


def test_worst_of_a_maximum_and_of_a_minimum_in_both_orders():
    values = tables.read_values(CASE)
    assert tables.worst(row("ripple_20m"), values["ripple_20m"]) == ("ss_hot", 1.30)
    assert tables.worst(row("ripple_20m"), values["ripple_20m"][::-1]) == ("ss_hot", 1.30)
    assert tables.worst(row("atten_20m"), values["atten_20m"]) == ("ss_hot", 31.0)
    assert tables.worst(row("atten_20m"), values["atten_20m"][::-1]) == ("ss_hot", 31.0)


def test_a_row_with_two_limits_takes_the_side_that_is_out():
    values = tables.read_values(CASE)
    where, value = tables.worst(row("func"), values["func"])
    assert (where, value) == ("ss_hot", -1.2)
    assert tables.status(row("func"), value) == "missed"
    assert tables.status(row("ripple_20m"), 1.30) == "met"


def test_margin_is_signed_toward_the_nearer_limit():
    values = tables.read_values(CASE)
    assert tables.margin(row("ripple_20m"), 1.30) == pytest.approx(0.20)
    assert tables.margin(row("atten_20m"), 31.0) == pytest.approx(1.0)
    assert tables.margin(row("atten_20m"), 28.5) == pytest.approx(-1.5)
    assert tables.margin(row("func"), -1.2) == pytest.approx(-0.2)
    assert tables.margin(row("func"), 0.7) == pytest.approx(0.3)
    assert tables.margin(row("func"), -0.4) == pytest.approx(0.6)
    assert tables.margin(row("untrimmed_20m"), 12.0) is None
    lines = tables.results_table(values)
    assert any(line.startswith("| ripple_20m |") and "| 1.3 | 0.2 | ss_hot |" in line for line in lines)


def test_rows_without_values_are_listed_as_not_measured():
    lines = tables.results_table(tables.read_values(CASE))
    assert any(line.startswith("| dr_20m |") and "not measured" in line for line in lines)
    assert any(line.startswith("| ripple_20m |") and "| 1.3 | 0.2 | ss_hot |" in line for line in lines)


def test_garbled_or_empty_values_fail(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value\nripple_20m,tt,about one\n")
    with pytest.raises(tables.TableError):
        tables.read_values(garbled)
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(tables.TableError):
        tables.read_values(empty)
    nan = tmp_path / "nan.csv"
    nan.write_text("row,where,value\nripple_20m,tt,nan\n")
    with pytest.raises(tables.TableError):
        tables.read_values(nan)


PAIR = ("ff_hot", "ss_bcs_hot")


@pytest.fixture
def crossings(tmp_path):
    """The small crossing cases, each laid out as a signoff sim --out folder."""
    folders = []
    for case in sorted(pathlib.Path("tests/cases/crossings").glob("*.csv")):
        spec = tmp_path / case.stem / "spec"
        spec.mkdir(parents=True)
        shutil.copy(case, spec / "values.csv")
        folders.append(str(tmp_path / case.stem))
    assert len(folders) == 3
    return folders


def line_of(lines, name):
    return next(line for line in lines if line.startswith(f"| {name} |"))


def whole_run(folder, value):
    corners = tables.crossing_corners()
    for corner in corners:
        path = folder / corner / "all" / "spec"
        path.mkdir(parents=True)
        records = ["row,where,value,unit,netlist"]
        for item in tables.rows():
            places = [f"{corner} sample {index}" for index in range(1, item["samples"] + 1)] if "samples" in item \
                else [corner]
            records += [f"{item['name']},{place},{value(item)},,schematic" for place in places]
        (path / "values.csv").write_text("\n".join(records) + "\n")
    return [str(folder / corner / "all") for corner in corners]


def inside(item):
    return item.get("min", item.get("max", 0.0))


def test_the_crossings_are_those_of_benches_crossings_toml():
    assert tables.crossing_corners() == ("ff_hot", "ff_wcs", "ss_bcs_hot")


def test_crossings_column_takes_least_and_greatest_in_both_orders(crossings):
    found = tables.read_crossings(crossings, PAIR)
    assert tables.spread_text(found["ripple_20m"]) == "1.01 (ss_bcs_hot) to 1.11 (ff_hot)"
    assert tables.spread_text(found["ripple_20m"][::-1]) == "1.01 (ss_bcs_hot) to 1.11 (ff_hot)"
    assert tables.spread_text(found["ripple_20m_mm"]) == "1.06 (ss_bcs_hot sample 2) to 1.6 (ss_bcs_hot sample 1)"
    assert tables.spread_text(found["ripple_20m_mm"][::-1]) == "1.06 (ss_bcs_hot sample 2) to 1.6 (ss_bcs_hot sample 1)"


def test_crossings_stay_apart_from_the_locked_corners(crossings):
    lines = tables.characteristics_table(tables.read_values(CASE), tables.read_crossings(crossings, PAIR))
    assert lines[0].endswith("| limit | over | crossings |")
    assert line_of(lines, "ripple_20m").endswith(
        "| 1.1 | 1.1 | 1.3 | dB | at most 1.5 | tt, ss_hot, ff_cold | 1.01 (ss_bcs_hot) to 1.11 (ff_hot) |")
    assert line_of(lines, "psrr_20m").endswith("| not measured | not measured |")
    alone = tables.characteristics_table(tables.read_values(CASE))
    assert line_of(alone, "ripple_20m").endswith("| tt, ss_hot, ff_cold | not run |")


def test_crossings_table_shows_each_corner_and_the_misses_in_both_orders(crossings):
    found = tables.read_crossings(crossings, PAIR)
    for values in (found, {name: items[::-1] for name, items in found.items()}):
        lines, missed = tables.crossings_table(values, PAIR)
        assert lines[0] == "| row | limit | unit | ff_hot | ss_bcs_hot | status |"
        assert line_of(lines, "ripple_20m") == "| ripple_20m | at most 1.5 | dB | 1.11 | 1.01 | met |"
        assert line_of(lines, "ripple_20m_mm") == \
            "| ripple_20m_mm | at most 1.5 | dB | 1.35 (sample 2) | 1.6 (sample 1) | missed at ss_bcs_hot |"
        assert line_of(lines, "atten_20m") == "| atten_20m | at least 30 | dB | 35.4 | 29 | missed at ss_bcs_hot |"
        assert line_of(lines, "psrr_5m") == "| psrr_5m | at least 30 | dB |  | 26.5 | missed at ss_bcs_hot |"
        assert missed == ["ripple_20m_mm at ss_bcs_hot", "atten_20m at ss_bcs_hot", "psrr_5m at ss_bcs_hot"]


def test_a_partial_crossings_run_has_gaps(crossings):
    found = tables.gaps(tables.read_crossings(crossings, PAIR), PAIR)
    assert "ripple_20m_mm has 2 of 8 figures at ff_hot" in found
    assert "psrr_5m has 0 of 1 figures at ff_hot" in found
    assert not any(line.startswith("ripple_20m has") for line in found)


def test_a_whole_crossings_run_passes_and_a_miss_fails(tmp_path, capsys):
    assert tables.main(["--crossings", *whole_run(tmp_path / "met", inside)]) == 0
    out = capsys.readouterr().out
    assert "| func | -1 to 1 | dB | -1 | -1 | -1 | met |" in out
    assert "| power | at most 5 | mW | 5 | 5 | 5 | reported, bound at tt |" in out
    folders = whole_run(tmp_path / "low", lambda item: inside(item) - 0.5 if "min" in item else inside(item))
    assert tables.main(["--crossings", *folders]) == 1
    assert "psrr_5m at ff_hot" in capsys.readouterr().err


def test_missing_or_garbled_crossings_fail(tmp_path, crossings):
    with pytest.raises(tables.TableError):
        tables.read_crossings([tmp_path / "absent"], PAIR)
    with pytest.raises(tables.TableError):
        tables.read_crossings([], PAIR)
    garbled = tmp_path / "garbled" / "spec"
    garbled.mkdir(parents=True)
    (garbled / "values.csv").write_text("row,where,value\nripple_20m,ff_hot,about one\n")
    with pytest.raises(tables.TableError):
        tables.read_crossings([tmp_path / "garbled"], PAIR)
    locked = tmp_path / "locked" / "spec"
    locked.mkdir(parents=True)
    (locked / "values.csv").write_text("row,where,value\nripple_20m,tt,1.1\n")
    with pytest.raises(tables.TableError):
        tables.read_crossings([tmp_path / "locked"], PAIR)
    with pytest.raises(tables.TableError):
        tables.read_crossings([crossings[0], crossings[0]], PAIR)
    assert tables.main(["--crossings", crossings[0]]) == 1
    assert tables.main(["--crossings", str(tmp_path / "garbled")]) == 1
