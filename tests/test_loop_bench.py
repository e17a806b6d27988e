import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import blockruns  # noqa: E402
import loop  # noqa: E402
import waves  # noqa: E402

sys.path.insert(0, str(BENCH.parent / "model"))
import run  # noqa: E402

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


# PRESET ESTIMATE

def test_tuning_point_on_a_bent_curve():
    def curve(v):
        return 800e6 + 700e6 * (v - 0.97) - 1500e6 * (v - 0.97) ** 2
    voltages = [0.94, 0.97, 1.0]
    vctrl, slope = loop.tuning_point(voltages, [curve(v) for v in voltages], 810e6)
    assert curve(vctrl) == pytest.approx(810e6, abs=1.0)
    assert slope == pytest.approx(700e6 - 3000e6 * (vctrl - 0.97), rel=1e-9)
    # the chord through the outer points lands 0.9 MHz low at its own estimate
    chord = 0.94 + (810e6 - curve(0.94)) / ((curve(1.0) - curve(0.94)) / 0.06)
    assert abs(curve(chord) - 810e6) > 0.5e6


def test_tuning_point_on_a_straight_curve_and_in_any_order():
    voltages = [1.0, 0.94, 0.97]
    vctrl, slope = loop.tuning_point(voltages, [800e6 + 500e6 * (v - 0.97) for v in voltages], 790e6)
    assert vctrl == pytest.approx(0.95, abs=1e-9)
    assert slope == pytest.approx(500e6, rel=1e-6)


@pytest.mark.parametrize("voltages, frequencies, target", [
    ([0.94, 0.97, 1.0], [820e6, 800e6, 780e6], 800e6),
    ([0.94, 0.97, 1.0], [780e6, 800e6, 820e6], 900e6),
    ([0.94, 0.97], [780e6, 800e6], 790e6),
    ([0.94, 0.94, 1.0], [780e6, 781e6, 820e6], 800e6),
    ([0.94, 0.97, 1.0], [780e6, float("nan"), 820e6], 800e6),
])
def test_tuning_point_without_a_rising_crossing_fails(voltages, frequencies, target):
    with pytest.raises((ValueError, loop.BenchError)):
        loop.tuning_point(voltages, frequencies, target)


# CAPACITANCE ON VCTRL

def ring_run(period_after, step_v, capacitance, ripple=100e-6, step_at=26e-9, ramp=2e-9, stop=46e-9):
    """Current into vctrl: the ring's kicks (a sine locked to its edges) and the charge of a vctrl ramp."""
    t = np.arange(0, stop, 1e-12)
    period = 1.25e-9
    phase = np.where(t < step_at, t / period, step_at / period + (t - step_at) / period_after)
    current = ripple * np.sin(2 * np.pi * phase)
    current += np.where((t >= step_at) & (t < step_at + ramp), capacitance * step_v / ramp, 0.0)
    edges = np.interp(np.arange(np.ceil(phase[-1]) - 1, 0, -1)[::-1], phase, t)
    return t, current, edges[edges > step_at + 12e-9]


def test_load_capacitance_known_answer_under_ring_kicks():
    base = ring_run(1.25e-9, 0.0, 0.2e-12)
    stepped = ring_run(1.22e-9, 0.02, 0.2e-12)
    assert blockruns.load_capacitance(base, stepped, 0.02, 22e-9) == pytest.approx(0.2e-12, rel=0.02)
    assert blockruns.load_capacitance(stepped, base, 0.02, 22e-9) == pytest.approx(-0.2e-12, rel=0.02)


def test_load_capacitance_scales_with_the_step():
    base = ring_run(1.25e-9, 0.0, 0.4e-12)
    stepped = ring_run(1.22e-9, 0.01, 0.4e-12)
    assert blockruns.load_capacitance(base, stepped, 0.01, 22e-9) == pytest.approx(0.4e-12, rel=0.02)


def test_load_capacitance_without_edges_or_step_fails():
    base = ring_run(1.25e-9, 0.0, 0.2e-12)
    stepped = ring_run(1.22e-9, 0.02, 0.2e-12)
    with pytest.raises(ValueError):
        blockruns.load_capacitance(base, (stepped[0], stepped[1], np.array([])), 0.02, 22e-9)
    with pytest.raises(ValueError):
        blockruns.load_capacitance(base, stepped, 0.0, 22e-9)
    with pytest.raises(ValueError):
        blockruns.load_capacitance(base, (stepped[0], np.full(stepped[0].size, np.nan), stepped[2]), 0.02, 22e-9)


# PUMP MODEL IN LOCK

STEP_PARAMS = BENCH.parent / "tests" / "cases" / "model_step_params.txt"


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
@pytest.mark.parametrize("offset_s", [12e-12, -12e-12])
def test_model_locks_at_the_pump_offset(tmp_path, offset_s):
    # The mismatch makes the up and down currents differ, so the side that pulses alone must scale the overlap.
    params = run.read_params(STEP_PARAMS) | {"pump_offset_s": [offset_s], "pump_mismatch": [0.05]}
    path = tmp_path / "params.txt"
    run.write_params(params, path)
    _, errors = run.step_response(path, 8, 3, 5, 1.0, 0.0, 0.0, 200, tmp_path)
    assert np.mean(errors[-20:]) == pytest.approx(offset_s, abs=0.05e-12)


# CORE PINS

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
