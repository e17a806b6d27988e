import os
import sys
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import logic  # noqa: E402

UNITS = [(12 + code % 4) / 19 * (19 / 14 if (code // 4) % 2 else 1) * (11 / 6 if code >= 8 else 1)
         for code in range(16)]
# Pump unit at the loop target's own scale, so that the codes worked out at 40 uA x 500 MHz/V / 8 hold
UNIT_A = 5e-6 * logic.LOOP_TARGET / (40e-6 * 500e6 / 8)


def small_params(tmp_path, extra=""):
    path = tmp_path / "params.txt"
    lines = [
        "vdd_v 1.8  # supply",
        "vctrl_points_v 0.0 0.6 1.4",
        "preset_v 0.8 0.9 1.2",
        "band_freq_hz_3 300e6 700e6 900e6",
        "icp_a_n8 " + " ".join(f"{8 * UNIT_A * unit:.6e}" for unit in UNITS),
        "filter_r_ohm 7500",
        "skew_delay_s " + " ".join(f"{(code - 64) * 1e-12:.3e}" for code in range(128)),
        "duty_shift_pct " + " ".join(f"{(code - 32) * 0.25:.3f}" for code in range(64)),
    ]
    path.write_text("\n".join(lines) + "\n" + extra)
    return str(path)


# PARAMETER FILE

def test_parameters_are_read_with_comments(tmp_path):
    params = logic.parse_params(small_params(tmp_path, "# a comment line\n\n"))
    assert params["vdd_v"] == [1.8]
    assert params["band_freq_hz_3"] == [300e6, 700e6, 900e6]
    assert len(params["skew_delay_s"]) == 128


@pytest.mark.parametrize("extra", ["preset_v 1 2 3\n", "leg_tau_s 5O-9\n", "leg_tau_s\n", "Leg 1\n", "leg nan\n"])
def test_garbled_parameter_lines_fail(tmp_path, extra):
    with pytest.raises(logic.BenchError):
        logic.parse_params(small_params(tmp_path, extra))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.parse_params(str(tmp_path / "none.txt"))


def test_missing_or_short_parameter_fails(tmp_path):
    params = logic.parse_params(small_params(tmp_path))
    with pytest.raises(logic.BenchError):
        logic.need(params, "leg_tau_s")
    with pytest.raises(logic.BenchError):
        logic.need(params, "preset_v", 4)


# TABLE LOOK-UP

def test_band_frequency_between_points(tmp_path):
    params = logic.parse_params(small_params(tmp_path))
    assert logic.band_hz(params, 3, 1.0) == pytest.approx(800e6)
    assert logic.band_hz(params, 3, 0.3) == pytest.approx(500e6)
    assert logic.band_hz(params, 3, 0.6) == pytest.approx(700e6)
    assert logic.band_hz(params, 3, 1.8) == pytest.approx(900e6)


def test_gain_count_step_known_answer(tmp_path):
    params = logic.parse_params(small_params(tmp_path))
    # 750 and 850 MHz at the presets, N = 8: 12.5 MHz of fb over 64 cycles of 10 ns
    assert logic.gain_count_step(params, 3, 8) == pytest.approx(8.0)


def test_nearest_gain_code_known_gains(tmp_path):
    params = logic.parse_params(small_params(tmp_path))
    assert logic.nearest_gain_code(params, 8, 500e6) == 6
    assert logic.nearest_gain_code(params, 8, 250e6) == 15
    assert logic.nearest_gain_code(params, 8, 400e6) == 9
    assert logic.nearest_gain_code(params, 8, 900e6) == 0


def test_nearest_gain_code_follows_the_table_order(tmp_path):
    params = logic.parse_params(small_params(tmp_path))
    params["icp_a_n8"] = list(reversed(params["icp_a_n8"]))
    assert logic.nearest_gain_code(params, 8, 500e6) == 9
    assert logic.nearest_gain_code(params, 8, 250e6) == 0


def test_gain_codes_within_one_count(tmp_path):
    params = logic.parse_params(small_params(tmp_path))
    codes, exact = logic.gain_codes_within_count(params, 3, 8)
    # 8 counts over 0.4 V give 250 MHz/V, and 7 to 9 counts over the same 0.4 V span 219 to 281 MHz/V
    assert exact == 15
    assert codes == {14, 15}


def test_loop_constant_error_known_answer(tmp_path):
    params = logic.parse_params(small_params(tmp_path))
    # 250 MHz/V with code 15 (1.964 units at N = 8) against the loop target at 500 MHz/V
    assert logic.loop_constant_error(params, 3, 8, 15) == pytest.approx(UNITS[15] * 250 / 500 - 1, rel=1e-3)
    assert logic.loop_constant_error(params, 3, 8, 6) == pytest.approx(-0.5, abs=1e-3)


def test_trim_ends_known_answer(tmp_path):
    params = logic.parse_params(small_params(tmp_path))
    (skew_bottom, skew_top), (duty_bottom, duty_top) = logic.trim_ends(params)
    assert skew_bottom == pytest.approx(-64e-12 * 800e6 * 360)
    assert skew_top == pytest.approx(63e-12 * 800e6 * 360)
    assert (duty_bottom, duty_top) == pytest.approx((-8.0, 7.75))


def test_beyond_moves_away_from_the_other_end():
    assert logic.beyond(-8.0, 7.75, 2.0) == pytest.approx(-10.0)
    assert logic.beyond(7.75, -8.0, 2.0) == pytest.approx(9.75)
    assert logic.beyond(3.8, -8.8, 2.0) == pytest.approx(5.8)
    assert logic.beyond(-8.8, 3.8, 2.0) == pytest.approx(-10.8)


# SIMULATOR LOG

GOOD_LOG = """CHECK PASS cold_settled_in_40us N=8 lock and calibration done at 33.03 us
RESULT cold_band 6
CHECK FAIL cold_lock_held status=0019
SUMMARY checks=2 failures=1
../../bench/logic/kq_loop_tb.sv:288: $finish called at 35261000000 (1fs)
"""


def test_log_with_a_failure():
    parsed = logic.parse_log(GOOD_LOG)
    assert [(name, ok) for name, ok, _ in parsed["checks"]] == [("cold_settled_in_40us", True),
                                                              ("cold_lock_held", False)]
    assert parsed["results"] == {"cold_band": 6.0}


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("SUMMARY checks=2 failures=1\n", ""),
    GOOD_LOG.replace("failures=1", "failures=0"),
    GOOD_LOG.replace("CHECK FAIL", "CHECK MAYBE"),
    GOOD_LOG.replace("RESULT cold_band 6", "RESULT cold_band six"),
    GOOD_LOG + "FATAL: model/kq_cp_model.sv:45: pump input unknown\n",
    "",
])
def test_garbled_or_short_logs_fail(log):
    with pytest.raises(logic.BenchError):
        logic.parse_log(log)


def test_reset_log():
    log = "UNKNOWN cmp_clk = 000000000000000x\nSUMMARY unknown=1\n"
    assert logic.parse_log(log, reset=True) == {"unknown": 1}
    with pytest.raises(logic.BenchError):
        logic.parse_log("SUMMARY unknown=2\n" + log.splitlines()[0], reset=True)


# MODEL CHECKS

def test_model_checks_pass_and_fail(tmp_path):
    params = logic.parse_params(small_params(tmp_path))
    results = {"t_band": 3, "t_gain": 14, "t_n": 8, "t_vctrl_v": 1.0}
    assert all(ok for _, ok, _ in logic.model_checks(params, "t", results))

    outside = dict(results, t_vctrl_v=0.7)
    failed = {name for name, ok, _ in logic.model_checks(params, "t", outside) if not ok}
    assert failed == {"t_lock_point"}

    params["band_freq_hz_3"] = [300e6, 805e6, 1005e6]
    failed = {name for name, ok, _ in logic.model_checks(params, "t", results) if not ok}
    assert failed == {"t_band_window"}

    params = logic.parse_params(small_params(tmp_path))
    wrong_gain = dict(results, t_gain=6)
    failed = {name for name, ok, _ in logic.model_checks(params, "t", wrong_gain) if not ok}
    assert failed == {"t_gain_code"}


def test_model_checks_without_results_fail(tmp_path):
    params = logic.parse_params(small_params(tmp_path))
    assert [ok for _, ok, _ in logic.model_checks(params, "t", {"t_band": 3})] == [False]


# MONITOR CASES

MONITOR_LINES = """phase_offset_deg 0.5 -0.2 0.1 0.3
duty_untrimmed_pct 49.0 51.0 52.0 48.0
mon_pair_error_deg_chop0 -0.1 -0.3 -0.5 -0.7
mon_pair_error_deg_chop1 -0.2 -0.4 -0.6 -0.8
mon_duty_error_pct_chop0 -0.3 -0.4 -0.5 -0.6
mon_duty_error_pct_chop1 -0.5 -0.6 -0.7 -0.8
"""


def test_table_at_fractional_codes():
    table = [0.0, 2.0, 3.0, 7.0]
    assert logic.at_code(table, 0) == pytest.approx(0.0)
    assert logic.at_code(table, 0.25) == pytest.approx(0.5)
    assert logic.at_code(table, 2.5) == pytest.approx(5.0)
    assert logic.at_code(table, 3) == pytest.approx(7.0)
    for code in (-0.1, 3.1):
        with pytest.raises(logic.BenchError):
            logic.at_code(table, code)


def test_duty_null_by_each_end(tmp_path):
    params = logic.parse_params(small_params(tmp_path, MONITOR_LINES))
    bottom = logic.null_on_end(params, "duty", False)
    top = logic.null_on_end(params, "duty", True)
    # Ib reads its duty with -0.6 % of error, and the shift is (code - 32) x 0.25 %
    assert bottom["duty_untrimmed_pct"] == pytest.approx([49.0, 51.0, 50.6 + 7.925, 48.0])
    assert top["duty_untrimmed_pct"] == pytest.approx([49.0, 51.0, 50.6 - 7.675, 48.0])
    assert params["duty_untrimmed_pct"] == [49.0, 51.0, 52.0, 48.0]


def test_skew_null_by_each_end(tmp_path):
    params = logic.parse_params(small_params(tmp_path, MONITOR_LINES))
    bottom = logic.null_on_end(params, "skew", False)
    top = logic.null_on_end(params, "skew", True)
    # 1 ps a code is 0.288 deg at 800 MHz, and the I to Q pair reads -0.15 deg of error
    assert bottom["phase_offset_deg"] == pytest.approx([0.5, 0.5 + 63.7 * 0.288 + 0.15, 0.1, 0.3])
    assert top["phase_offset_deg"] == pytest.approx([0.5, 0.5 - 62.7 * 0.288 + 0.15, 0.1, 0.3])
    assert bottom["duty_untrimmed_pct"] == [49.0, 49.0, 52.0, 48.0]
    assert bottom["mon_duty_error_pct_chop0"] == [-0.3, -0.3, -0.5, -0.6]
    assert bottom["mon_duty_error_pct_chop1"] == [-0.5, -0.5, -0.7, -0.8]
    assert params["phase_offset_deg"] == [0.5, -0.2, 0.1, 0.3]


def test_null_needs_its_parameters(tmp_path):
    params = logic.parse_params(small_params(tmp_path))
    with pytest.raises(logic.BenchError):
        logic.null_on_end(params, "duty", False)
    with pytest.raises(logic.BenchError):
        logic.null_on_end(logic.parse_params(small_params(tmp_path, MONITOR_LINES)), "spacing", False)


def code_results(tag, duty, skew):
    results = {f"{tag}_duty_code_{k}": value for k, value in enumerate(duty)}
    results.update({f"{tag}_skew_code_{k + 1}": value for k, value in enumerate(skew)})
    return results


def test_codes_against_the_run_without_offset():
    base = code_results("cold", [24, 24, 24, 24], [65, 66, 65])
    near = code_results("offset", [23, 25, 24, 24], [64, 66, 66])
    assert all(ok for _, ok, _ in logic.same_codes_checks("offset", near, "cold", base))

    for far_duty, far_skew in (([24, 22, 24, 24], [65, 66, 65]), ([24, 24, 24, 24], [65, 66, 67])):
        far = code_results("offset", far_duty, far_skew)
        failed = {name for name, ok, _ in logic.same_codes_checks("offset", far, "cold", base) if not ok}
        assert failed == {"offset_duty_codes" if far_duty[1] == 22 else "offset_skew_codes"}
        # either run may hold the larger code
        failed = {name for name, ok, _ in logic.same_codes_checks("cold", base, "offset", far) if not ok}
        assert len(failed) == 1


def test_codes_missing_from_either_run_fail():
    base = code_results("cold", [24, 24, 24, 24], [65, 66, 65])
    short = code_results("offset", [24, 24, 24], [65, 66, 65])
    assert [ok for _, ok, _ in logic.same_codes_checks("offset", short, "cold", base)] == [False]
    assert [ok for _, ok, _ in logic.same_codes_checks("offset", base, "cold", {})] == [False]


def test_end_codes_read_ib_duty_and_q_skew():
    ends = (("duty", False), ("skew", True))
    good = code_results("nulls", [30, 30, 1, 30], [126, 60, 60])
    assert [ok for _, ok, _ in logic.end_code_checks("nulls", good, ends)] == [True, True]
    # I's duty and Ib's skew at the ends must not stand in for Ib's duty and Q's skew
    wrong = code_results("nulls", [0, 30, 2, 30], [125, 127, 60])
    assert [ok for _, ok, _ in logic.end_code_checks("nulls", wrong, ends)] == [False, False]
    top = code_results("nulls", [30, 30, 62, 30], [1, 60, 60])
    assert [ok for _, ok, _ in logic.end_code_checks("nulls", top, (("duty", True), ("skew", False)))] == [True, True]
    assert [ok for _, ok, _ in logic.end_code_checks("nulls", {}, ends)] == [False]


# JOBS AND PROCESSES

def python_job(processes, tmp_path, name, code, after=()):
    """A job that runs a short Python program as the bench runs a simulator."""
    return logic.Job(name, "icarus", lambda: processes.command("icarus", [sys.executable, "-c", code], tmp_path,
                                                               tmp_path / f"{name}.log"), after)


def test_jobs_keep_their_order_and_limit(tmp_path):
    processes = logic.Processes()
    marks = tmp_path / "marks"
    marks.mkdir()
    # Each job leaves a mark while it runs and counts the marks of the others
    code = ("import os, sys, time; mark = os.path.join(sys.argv[1], str(os.getpid())); open(mark, 'w').close(); "
            "time.sleep(0.3); print(len(os.listdir(sys.argv[1]))); os.remove(mark)")
    jobs = [logic.Job(f"job{k}", "icarus",
                      lambda k=k: processes.command("icarus", [sys.executable, "-c", code, str(marks)], tmp_path,
                                                    tmp_path / f"job{k}.log"))
            for k in range(6)]
    last = logic.Job("last", "verilator", lambda: processes.command("verilator", [sys.executable, "-c", "print(1)"],
                                                                     tmp_path, tmp_path / "last.log"), jobs)
    logic.run_jobs([last] + jobs, processes, limit=3)
    assert max(int(job.result[1]) for job in jobs) <= 3
    assert all(job.result[0] == 0 for job in jobs)
    assert last.started >= max(job.ended for job in jobs)
    assert processes.cpu_s["icarus"] > 0.0


def test_a_failed_job_stops_the_others(tmp_path):
    processes = logic.Processes()
    sleeper = python_job(processes, tmp_path, "sleeper", "import time; time.sleep(60)")

    def fail():
        time.sleep(0.5)
        raise logic.BenchError("run crashed")

    queued = python_job(processes, tmp_path, "queued", "print(1)", [sleeper])
    start = time.time()
    with pytest.raises(logic.BenchError, match="run crashed"):
        logic.run_jobs([sleeper, logic.Job("crash", "icarus", fail), queued], processes)
    assert time.time() - start < 30
    assert queued.started is None


def test_a_run_past_its_time_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RUN_TIMEOUT_S", 0.5)
    processes = logic.Processes()
    with pytest.raises(logic.BenchError, match="ran past"):
        processes.command("icarus", [sys.executable, "-c", "import time; time.sleep(60)"], tmp_path,
                          tmp_path / "slow.log")


def test_a_run_past_its_time_ends_with_its_children(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RUN_TIMEOUT_S", 1.0)
    code = ("import subprocess, sys, time; child = subprocess.Popen([sys.executable, '-c', 'import time; "
            "time.sleep(60)']); open(sys.argv[1], 'w').write(str(child.pid)); time.sleep(60)")
    with pytest.raises(logic.BenchError, match="ran past"):
        logic.Processes().command("icarus", [sys.executable, "-c", code, str(tmp_path / "pid")], tmp_path,
                                  tmp_path / "slow.log")
    time.sleep(0.2)
    stat = f"/proc/{(tmp_path / 'pid').read_text()}/stat"
    assert not os.path.exists(stat) or open(stat).read().rsplit(")", 1)[1].split()[0] == "Z"


def test_a_missing_program_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="can't be started"):
        logic.Processes().command("icarus", [str(tmp_path / "no_simulator")], tmp_path, tmp_path / "none.log")


def test_jobs_that_wait_for_each_other_fail(tmp_path):
    first = logic.Job("first", "icarus", lambda: None)
    second = logic.Job("second", "icarus", lambda: None, [first])
    first.after = (second,)
    with pytest.raises(logic.BenchError, match="never run"):
        logic.run_jobs([first, second], logic.Processes())


def fake_simulation(tmp_path, text, status=0):
    """An executable job whose program prints text and ends with status, in place of a simulator."""
    program = tmp_path / "simulation.py"
    program.write_text(f"import sys\nsys.stdout.write({text!r})\nsys.exit({status})\n")
    executable = logic.Job("build", "verilator", None)
    executable.result = [sys.executable, str(program)]
    return executable


def test_simulation_log_is_judged(tmp_path):
    executable = fake_simulation(tmp_path, GOOD_LOG)
    parsed = logic.simulate(logic.Processes(), "verilator", tmp_path, executable, "cold", [], None)
    assert parsed["results"] == {"cold_band": 6.0}


@pytest.mark.parametrize("text, status", [(GOOD_LOG + "Segmentation fault\n", 0), (GOOD_LOG, 139), ("", 0)])
def test_crashed_or_unparsed_simulation_fails(tmp_path, text, status):
    executable = fake_simulation(tmp_path, text, status)
    with pytest.raises(logic.BenchError):
        logic.simulate(logic.Processes(), "verilator", tmp_path, executable, "cold", [], None)


def test_missing_simulator_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "verilator" else "/usr/bin/" + tool)
    with pytest.raises(logic.BenchError, match="verilator is not on the PATH"):
        logic.main([])


def test_loop_constant_follows_the_filter_resistor(tmp_path):
    params = logic.parse_params(small_params(tmp_path))
    base = logic.loop_constant_error(params, 3, 8, 15)
    params["filter_r_ohm"] = [15000.0]
    assert logic.loop_constant_error(params, 3, 8, 15) + 1 == pytest.approx(2 * (base + 1), rel=1e-9)
    # a resistor twice as large halves the current that the target needs
    assert logic.nearest_gain_code(params, 8, 500e6) < 6
    del params["filter_r_ohm"]
    with pytest.raises(logic.BenchError):
        logic.loop_constant_error(params, 3, 8, 15)
