"""Tests of tools/run_times.py on folders with set file times"""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import run_times  # noqa: E402


def write(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (when, when))


def test_spans_add_up_by_bench(tmp_path):
    write(tmp_path / "dac/tt/run.sp", 1000.0)
    write(tmp_path / "dac/tt/dac_code15", 1080.0)
    write(tmp_path / "dac/tt_sample_1/run.sp", 2000.0)
    write(tmp_path / "dac/tt_sample_1/sub/out.txt", 2020.0)
    write(tmp_path / "wake/tt/run.log", 500.0)
    write(tmp_path / "wake/tt/06_wake/out.txt", 650.0)
    times = run_times.bench_times(tmp_path)
    assert times == {"dac": (2, pytest.approx(100.0)), "wake": (1, pytest.approx(150.0))}


def test_main_lists_the_largest_first(tmp_path, capsys):
    write(tmp_path / "a/tt/x", 0.0)
    write(tmp_path / "a/tt/y", 10.0)
    write(tmp_path / "b/tt/x", 0.0)
    write(tmp_path / "b/tt/y", 30.0)
    assert run_times.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["b 1 30", "a 1 10", "total 2 40"]


@pytest.mark.parametrize("layout", ["missing", "empty", "no_runs", "one_file"])
def test_refuses_what_it_can_not_time(tmp_path, layout):
    spec = tmp_path / "spec"
    if layout != "missing":
        spec.mkdir()
    if layout == "no_runs":
        (spec / "dac").mkdir()
    if layout == "one_file":
        write(spec / "dac/tt/run.sp", 0.0)
    with pytest.raises(run_times.RunTimesError):
        run_times.bench_times(spec)
    assert run_times.main([str(spec)]) == 1
