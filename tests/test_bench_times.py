import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import bench_times  # noqa: E402


def _run(folder, bench, corner, start, end):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "run.log.cmd").write_text("ngspice\n")
    (run / "run.log").write_text("done\n")
    os.utime(run / "run.log.cmd", (start, start))
    os.utime(run / "run.log", (end, end))


def test_times_come_from_command_and_log(tmp_path):
    _run(tmp_path, "loop", "tt", 1000, 1600)
    _run(tmp_path, "osc", "ss", 1000, 1030)
    assert bench_times.bench_times(tmp_path) == [("loop", "tt", 600), ("osc", "ss", 30)]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path / "nothing")


def test_empty_run_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)


def test_command_without_log_fails(tmp_path):
    _run(tmp_path, "loop", "tt", 1000, 1600)
    (tmp_path / "spec" / "loop" / "tt" / "run.log").unlink()
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)


def test_core_minutes_add_every_run(tmp_path):
    _run(tmp_path, "loop", "tt", 1000, 1600)
    _run(tmp_path, "osc", "ss", 1000, 1030)
    assert bench_times.core_minutes(bench_times.bench_times(tmp_path)) == pytest.approx(10.5)
