import os

import pytest

from hoyladder import cputime

START = 1_800_000_000


def run(folder, seconds):
    folder.mkdir(parents=True)
    for name, offset in (("deck.sp", 0), ("header.spice", 0.5), ("run.log", seconds)):
        path = folder / name
        path.write_text(name)
        os.utime(path, (START + offset, START + offset))


def test_known_minutes_in_both_orders(tmp_path):
    run(tmp_path / "ac" / "tt", 90)
    run(tmp_path / "ac" / "ss_hot", 30)
    run(tmp_path / "thd" / "tt", 240)
    found = cputime.bench_seconds(tmp_path)
    assert sorted(found["ac"]) == pytest.approx([30, 90])
    assert found["thd"] == pytest.approx([240])
    lines = cputime.table(found)
    assert "| ac | 2 | 2.0 |" in lines and "| thd | 1 | 4.0 |" in lines and lines[-1] == "| all | 3 | 6.0 |"


def test_the_first_file_need_not_be_the_deck(tmp_path):
    folder = tmp_path / "stab" / "tt"
    run(folder, 20)
    late = folder / "deck.sp"
    os.utime(late, (START + 60, START + 60))
    assert cputime.run_seconds(folder) == pytest.approx(59.5)


def test_missing_or_empty_runs_fail(tmp_path):
    with pytest.raises(cputime.CpuTimeError):
        cputime.bench_seconds(tmp_path / "absent")
    with pytest.raises(cputime.CpuTimeError):
        cputime.bench_seconds(tmp_path)
    (tmp_path / "ac").mkdir()
    with pytest.raises(cputime.CpuTimeError):
        cputime.bench_seconds(tmp_path)
    lone = tmp_path / "ac" / "tt"
    lone.mkdir()
    (lone / "run.log").write_text("")
    with pytest.raises(cputime.CpuTimeError):
        cputime.bench_seconds(tmp_path)
