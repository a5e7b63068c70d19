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
