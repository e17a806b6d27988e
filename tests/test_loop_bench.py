import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import loop  # noqa: E402
import waves  # noqa: E402

T_REF = 10e-9


# STEP RESPONSES OF KNOWN ANSWER

def triangle(step=0.2e-9, dip=0.3, spacing=T_REF, delay=0.0):
    """Error falling from step to -dip * step at 100 ns and back to zero at 200 ns, sampled every spacing."""
    times = np.arange(0, 400e-9 + spacing / 2, spacing)
    error = np.interp(times, [0, 100e-9, 200e-9, 400e-9], [step, -dip * step, 0, 0])
    return times + delay, error


def test_triangle_settling_and_overshoot():
    times, error = triangle()
    assert waves.overshoot(times, error, 0) == pytest.approx(0.3, abs=1e-9)
    # |error| comes back inside 0.1 of the step at 100 + 200/3 ns
    assert waves.settling_time(times, error, 0) == pytest.approx(166.667e-9, rel=1e-4)


def test_settling_between_samples_is_interpolated():
    times, error = triangle(spacing=T_REF)
    coarse = waves.settling_time(times, error, 0)
    times, error = triangle(spacing=1e-9)
    assert coarse == pytest.approx(waves.settling_time(times, error, 0), rel=1e-3)


def test_exponential_settling_known_answer():
    times = np.arange(0, 2e-6, T_REF)
    error = 0.2e-9 * np.exp(-times / 230e-9)
    assert waves.settling_time(times, error, 0) == pytest.approx(230e-9 * np.log(10), rel=2e-3)
    assert waves.overshoot(times, error, 0) == 0.0


def test_settling_counts_from_the_step_and_scales_with_time():
    times, error = triangle(delay=50e-9)
    assert waves.settling_time(times, error, 50e-9) == pytest.approx(166.667e-9, rel=1e-4)
    times, error = triangle()
    assert waves.settling_time(2 * times, error, 0) == pytest.approx(333.333e-9, rel=1e-4)


def test_step_size_and_sign_do_not_change_the_figures():
    for step in (0.1e-9, 0.4e-9, -0.2e-9):
        times, error = triangle(step=step)
        assert waves.overshoot(times, error, 0) == pytest.approx(0.3, abs=1e-9)
        assert waves.settling_time(times, error, 0) == pytest.approx(166.667e-9, rel=1e-4)


def test_undershoot_on_the_step_side_is_not_overshoot():
    times = np.arange(0, 400e-9, T_REF)
    error = np.interp(times, [0, 100e-9, 150e-9, 300e-9], [0.2e-9, 0.01e-9, 0.05e-9, 0])
    assert waves.overshoot(times, error, 0) == 0.0


def test_larger_dip_gives_larger_overshoot_and_later_settling():
    times, small = triangle(dip=0.15)
    times, large = triangle(dip=0.45)
    assert waves.overshoot(times, large, 0) == pytest.approx(3 * waves.overshoot(times, small, 0))
    assert waves.settling_time(times, large, 0) > waves.settling_time(times, small, 0)


def test_unsettled_zero_and_garbled_responses_fail():
    times = np.arange(0, 200e-9, T_REF)
    with pytest.raises(ValueError):
        waves.settling_time(times, 0.2e-9 * np.exp(-times / 1e-6), 0)
    with pytest.raises(ValueError):
        waves.overshoot(times, np.zeros(times.size), 0)
    times, error = triangle()
    with pytest.raises(ValueError):
        waves.settling_time(times, error, 1e-6)
    with pytest.raises(ValueError):
        waves.overshoot(times[::-1], error, 0)
    with pytest.raises(ValueError):
        waves.settling_time(times, np.where(times > 1e-7, np.nan, error), 0)
    with pytest.raises(ValueError):
        waves.overshoot(times, error[:-1], 0)


def test_figures_are_taken_against_the_final_value():
    times, shape = triangle(step=1.0)
    for final in (-20e-12, 20e-12):
        for step in (0.2e-9, -0.2e-9):
            error = final + (step - final) * shape
            assert waves.overshoot(times, error, 0, final) == pytest.approx(0.3, abs=1e-9)
            assert waves.settling_time(times, error, 0, final) == pytest.approx(166.667e-9, rel=1e-4)
    # the same response judged against zero instead of its final value reads differently
    error = -20e-12 + (0.2e-9 + 20e-12) * shape
    assert waves.overshoot(times, error, 0) == pytest.approx((0.3 * 0.22e-9 + 20e-12) / 0.2e-9, rel=1e-6)


def test_final_value_is_the_mean_of_the_last_samples():
    error = np.concatenate((np.linspace(0.2e-9, 0, 30), np.full(10, 2e-12), np.full(20, 4e-12)))
    assert waves.final_value(error, 20) == pytest.approx(4e-12)
    assert waves.final_value(error, 30) == pytest.approx((10 * 2e-12 + 20 * 4e-12) / 30)
    with pytest.raises(ValueError):
        waves.final_value(error[:20], 20)
    with pytest.raises(ValueError):
        waves.final_value(np.append(error, np.nan), 20)


def test_relative_difference_in_both_orders():
    assert waves.relative_difference(100e-9, 120e-9) == pytest.approx(0.2)
    assert waves.relative_difference(120e-9, 100e-9) == pytest.approx(1 / 6)
    assert waves.relative_difference(0.25, 0.125) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        waves.relative_difference(0, 1)
    with pytest.raises(ValueError):
        waves.relative_difference(1, float("nan"))


# PORT LISTS

def write_cell(tmp_path, text):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "kq_demo.spice").write_text(text)
    return tmp_path


def test_port_list_reads_continuation_lines(tmp_path, monkeypatch):
    root = write_cell(tmp_path, ".subckt kq_demo vdd vss a\n+ b c\n* BODY\nx1 a b c kq_other\n.ends kq_demo\n")
    monkeypatch.setattr(loop, "ROOT", root)
    assert loop.ports("kq_demo") == ["vdd", "vss", "a", "b", "c"]
    line = loop.instance("x1", "kq_demo", {"vdd": "vdd", "vss": "0", "a": "n1", "b": "n2", "c": "n3", "d": "n4"})
    assert line == "x1 vdd 0 n1 n2 n3 kq_demo"


def test_undriven_port_and_missing_cell_fail(tmp_path, monkeypatch):
    root = write_cell(tmp_path, ".subckt kq_demo vdd vss a m3\n.ends kq_demo\n")
    monkeypatch.setattr(loop, "ROOT", root)
    with pytest.raises(loop.BenchError, match="m3"):
        loop.instance("x1", "kq_demo", {"vdd": "vdd", "vss": "0", "a": "a"})
    with pytest.raises(OSError):
        loop.ports("kq_absent")


def test_parameters_on_the_port_line_fail(tmp_path, monkeypatch):
    root = write_cell(tmp_path, ".subckt kq_demo vdd vss a w=2\n.ends kq_demo\n")
    monkeypatch.setattr(loop, "ROOT", root)
    with pytest.raises(loop.BenchError):
        loop.ports("kq_demo")


def test_core_pins_park_the_monitor_and_carry_four_gain_bits():
    pins = loop.core_pins(band=5, gain=9, width=4)
    assert pins["m3"] == 1 and pins["cclk"] == 0
    assert [pins[f"g{bit}"] for bit in range(4)] == [1, 0, 0, 1]
    assert [pins[f"b{bit}"] for bit in range(4)] == [1, 0, 1, 0]
    assert [pins[f"n{bit}"] for bit in range(2)] == [0, 1]
    assert [pins[f"si{bit}"] for bit in range(7)] == [0, 0, 0, 0, 0, 0, 1]


# LOCK PLOT INPUT

def lock_csv(tmp_path, extra):
    text = "time_s,vctrl_v\n0,0.9\n1e-8,0.91\n\ntime_s,phase_error_s\n1e-8,2e-10\n2e-8,1e-10\n" + extra
    path = tmp_path / "lock.csv"
    path.write_text(text)
    return path


def test_lock_plot_reads_the_model_section(tmp_path):
    import plot_lock
    tables = plot_lock.read_sections(lock_csv(tmp_path, "\ntime_s,model_phase_error_s\n1e-8,2e-10\n2e-8,0.9e-10\n"))
    assert len(tables) == 3
    assert tables[2][1, 1] == pytest.approx(0.9e-10)
    assert len(plot_lock.read_sections(lock_csv(tmp_path, ""))) == 2


def test_lock_plot_rejects_a_wrong_or_extra_section(tmp_path):
    import plot_lock
    with pytest.raises(ValueError):
        plot_lock.read_sections(lock_csv(tmp_path, "\ntime_s,phase_error_s\n1e-8,2e-10\n2e-8,1e-10\n"))
    with pytest.raises(ValueError):
        plot_lock.read_sections(lock_csv(tmp_path, "\ntime_s,model_phase_error_s\n1e-8,2e-10\n2e-8,x\n"))
    four = "\ntime_s,model_phase_error_s\n1e-8,2e-10\n2e-8,1e-10\n\ntime_s,vctrl_v\n0,1\n1,1\n"
    with pytest.raises(ValueError):
        plot_lock.read_sections(lock_csv(tmp_path, four))
