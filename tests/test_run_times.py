"""Tests of benches/run_times.py"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import run_times as rt  # noqa: E402


def make_run(folder, start, stop):
    os.makedirs(folder)
    for name, when in (("run.sp", start), ("run.log", stop)):
        path = os.path.join(folder, name)
        open(path, "w").write("x\n")
        os.utime(path, (when, when))


def test_run_seconds_known(tmp_path):
    make_run(tmp_path / "r", 1000.0, 1600.0)
    assert rt.run_seconds(tmp_path / "r") == pytest.approx(600.0)


def test_run_seconds_link_counts_by_its_own_time(tmp_path):
    print("a run with a link to a file built 20 minutes before it")
    make_run(tmp_path / "r", 1000.0, 1600.0)
    target = tmp_path / "logic.vvp"
    target.write_text("x\n")
    os.utime(target, (-200.0, -200.0))
    link = tmp_path / "r" / "cosim1"
    os.symlink(target, link)
    os.utime(link, (1000.0, 1000.0), follow_symlinks=False)
    assert rt.run_seconds(tmp_path / "r") == pytest.approx(600.0)


def test_run_seconds_needs_two_files(tmp_path):
    os.makedirs(tmp_path / "r")
    (tmp_path / "r" / "run.sp").write_text("x\n")
    with pytest.raises(rt.RunTimeError):
        rt.run_seconds(tmp_path / "r")


@pytest.mark.parametrize("order", [(120.0, 900.0), (900.0, 120.0)])
def test_table_picks_longest_and_sorts(tmp_path, order):
    spec = tmp_path / "spec"
    make_run(spec / "slow" / "tt", 0.0, order[0])
    make_run(spec / "slow" / "ff_hot", 0.0, order[1])
    make_run(spec / "fast" / "tt", 0.0, 60.0)
    benches = rt.bench_times(str(spec))
    lines = rt.table(benches)
    assert lines[1].split()[:4] == ["slow", "2", "17.0", "15.0"]
    assert lines[1].split()[4] == ("ff_hot" if order[1] > order[0] else "tt")
    assert lines[2].split()[:4] == ["fast", "1", "1.0", "1.0"]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(rt.RunTimeError):
        rt.bench_times(str(tmp_path / "none"))


def test_bench_without_runs_fails(tmp_path):
    os.makedirs(tmp_path / "spec" / "empty")
    with pytest.raises(rt.RunTimeError):
        rt.bench_times(str(tmp_path / "spec"))
