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


def _fault(folder, name, start, end, runs=()):
    fault = folder / "faults" / name
    fault.mkdir(parents=True)
    for tool, (begin, finish) in (("patch", (start, start + 1)), ("run", (start + 1, end))):
        (fault / f"{tool}.log.cmd").write_text("signoff\n")
        (fault / f"{tool}.log").write_text("done\n")
        os.utime(fault / f"{tool}.log.cmd", (begin, begin))
        os.utime(fault / f"{tool}.log", (finish, finish))
    for bench, corner, begin, finish in runs:
        _run(fault / "run", bench, corner, begin, finish)


def test_fault_times_add_their_tool_runs_and_list_their_bench_runs(tmp_path):
    _run(tmp_path, "loop", "tt", 1000, 1600)
    _fault(tmp_path, "skew_trim_lsb_double", 2000, 2300, [("monitor", "tt", 2002, 2290), ("monitor", "ss", 2002, 2250)])
    _fault(tmp_path, "logic_search_skips_code_zero", 3000, 3240, [("logic", "-", 3001, 3239)])
    found = bench_times.fault_times(tmp_path)
    assert [(name, seconds) for name, seconds, _ in found] == [("logic_search_skips_code_zero", 240),
                                                               ("skew_trim_lsb_double", 300)]
    assert found[1][2] == [("monitor", "ss", 248), ("monitor", "tt", 288)]
    assert bench_times.fault_times(tmp_path / "nothing") == []


def test_fault_without_its_log_fails(tmp_path):
    _fault(tmp_path, "filter_resistor_tenth", 2000, 2900)
    (tmp_path / "faults" / "filter_resistor_tenth" / "run.log").unlink()
    with pytest.raises(ValueError):
        bench_times.fault_times(tmp_path)
    (tmp_path / "faults" / "filter_resistor_tenth" / "run.log.cmd").unlink()
    (tmp_path / "faults" / "filter_resistor_tenth" / "patch.log.cmd").unlink()
    with pytest.raises(ValueError):
        bench_times.fault_times(tmp_path)


def test_main_prints_fault_times_and_core_minutes_with_them(tmp_path, capsys):
    _run(tmp_path, "loop", "tt", 1000, 1600)
    _fault(tmp_path, "skew_trim_lsb_double", 2000, 2300, [("monitor", "tt", 2002, 2290)])
    assert bench_times.main(["bench_times.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "fault time skew_trim_lsb_double: 300 s" in out
    assert "fault time skew_trim_lsb_double monitor tt: 288 s" in out
    assert f"core minutes {tmp_path.name}: 10.0" in out
    assert f"core minutes {tmp_path.name} with fault reruns: 14.8" in out
