# ============================================================================
# test_bench_times.py : bench run times from run folders
# ============================================================================

import os

import pytest

from blocksizer.bench import BenchError
from blocksizer.bench.times import bench_times, main


def run(folder, start, end):
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", end)):
        (folder / name).write_text("x")
        os.utime(folder / name, (when, when))


def test_sums_each_bench(tmp_path):
    run(tmp_path / "offset" / "tt", 100, 107.5)
    run(tmp_path / "offset" / "tt_sample_1", 100, 106)
    run(tmp_path / "noise" / "tt", 50, 53)
    assert bench_times(tmp_path) == {"noise": (1, 3.0), "offset": (2, 13.5)}


def test_prints_a_table(tmp_path, capsys):
    run(tmp_path / "noise" / "tt", 50, 53)
    assert main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].split() == ["total", "1", "3.0"]


@pytest.mark.parametrize("damage", ["no_log", "log_older", "empty_bench", "no_spec"])
def test_bad_folders_fail(tmp_path, damage):
    run(tmp_path / "noise" / "tt", 50, 53)
    if damage == "no_log":
        (tmp_path / "noise" / "tt" / "run.log").unlink()
    elif damage == "log_older":
        os.utime(tmp_path / "noise" / "tt" / "run.log", (40, 40))
    elif damage == "empty_bench":
        (tmp_path / "offset").mkdir()
    else:
        tmp_path = tmp_path / "absent"
    with pytest.raises(BenchError):
        bench_times(tmp_path)
    assert main([str(tmp_path)]) == 1
