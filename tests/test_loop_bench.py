import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import needs  # noqa: E402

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


# BAND SEARCH

def sequential_band(frequency, target):
    """The sequencer's binary search one run at a time, with its check of the next slower band."""
    band = 0
    for bit in (3, 2, 1, 0):
        if frequency(band | (1 << bit)) >= target:
            band |= 1 << bit
    if band < 15 and abs(frequency(band + 1) - target) < abs(frequency(band) - target):
        band += 1
    return band


def band_table(ratio=0.9, top=1.6e9, bumps=()):
    table = {number: top * ratio ** number for number in range(16)}
    for number, factor in bumps:
        table[number] *= factor
    return table


@pytest.mark.parametrize("table", [band_table(), band_table(0.84), band_table(0.95, 1.0e9),
                                   band_table(bumps=((6, 1.3), (9, 0.8), (12, 1.25)))])
def test_band_search_two_at_a_time_finds_the_sequential_band(table):
    for target in [0.5e9, 0.7e9, 0.8e9, 0.95e9, 1.2e9, 1.7e9, *(0.999 * f for f in table.values())]:
        rounds = []

        def measure(numbers):
            assert 1 <= len(numbers) <= 2 and len(set(numbers)) == len(numbers)
            rounds.append(numbers)
            return [(table[number], 0.5 + number / 100) for number in numbers]

        band, frequency, vctrl = loop.searched_band(measure, target)
        assert band == sequential_band(table.get, target)
        assert (frequency, vctrl) == (table[band], 0.5 + band / 100)
        measured = [number for numbers in rounds for number in numbers]
        assert len(measured) == len(set(measured)) and len(rounds) <= 5


def test_band_search_on_a_geometric_table_takes_two_or_three_turns():
    table = band_table(0.9, 1.6e9)
    for target, turns in ((0.8e9, 2), (1.4e9, 2), (0.5e9, 3)):
        count = []
        loop.searched_band(lambda numbers: count.append(1) or [(table[n], 0.0) for n in numbers], target)
        assert len(count) <= turns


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


@needs("iverilog")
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


# OSCILLATOR DECK

def test_loaded_oscillator_deck_adds_the_phase_loads_and_keeps_the_loop_step(tmp_path):
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
           "SIGNOFF_NETLIST": "cells.spice"}
    plain = loop.oscillator_deck(env, 4, 0.95, tmp_path / "plain.raw")
    loaded = loop.oscillator_deck(env, 4, 0.95, tmp_path / "loaded.raw", loaded=True)
    for deck in (plain, loaded):
        assert ".tran 2.500e-11 4.400e-08 0 2.500e-11" in deck and "set num_threads=1" in deck
        assert deck.count(" kq_duty\n") == 4
    assert not any(cell in plain for cell in ("kq_skew", "kq_spine", "kq_monmux", "150f"))
    trial = loop.oscillator_deck(env, 4, (0, 0), tmp_path / "trial.raw", stop=loop.TRIAL_STOP_S)
    assert ".tran 2.500e-11 3.200e-08 0 2.500e-11" in trial and "Rcode_p0 p0 bench_lo 1k" in trial
    for cell, count in (("kq_skew", 4), ("kq_spine", 4), ("kq_monmux", 1), ("kq_xor", 1), ("kq_rcleg", 1),
                        ("kq_comp", 1)):
        assert loaded.count(f" {cell}\n") == count, cell
    assert loaded.count(" 0 150f") == 4
    assert "xspine_qb vdd 0 wqb phqb kq_spine" in loaded
    assert "Rcode_sq6 sq6 bench_hi 1k" in loaded and "Rcode_sq5 sq5 bench_lo 1k" in loaded
    assert "Rcode_m3 m3 bench_hi 1k" in loaded and "Rcode_cclk cclk bench_lo 1k" in loaded


def test_model_parameters_fail_on_a_pump_table_without_every_code(tmp_path):
    import model
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
           "SIGNOFF_NETLIST": "cells.spice"}
    table = {(n, code): (40e-6, 41e-6) for n in range(3) for code in range(16)}
    del table[(2, 9)]
    with pytest.raises(loop.BenchError, match=r"\(2, 9\)"):
        model.loop_params(env, tmp_path, 1.8, 4, 4, 0.95, support={"presets": (0.8, 0.99, 1.18)}, currents=table)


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


# RUN LENGTH

def test_first_stop_takes_the_middle_of_the_cycle_after_the_model_lock():
    # reference source at 12 ns, step at 12.1 ns, model locked 335 ns after it: the edge 340 ns after the
    # step, and the middle of the cycle after it
    assert loop.first_stop(12e-9, 12.1e-9, 335e-9) == pytest.approx(12e-9 + 34.5e-8)
    assert loop.first_stop(12e-9, 12.1e-9, 450e-9) == pytest.approx(12e-9 + 45.5e-8)
    assert loop.first_stop(12e-9, 12.1e-9, 341e-9) == pytest.approx(12e-9 + 35.5e-8)


def test_first_stop_covers_the_compared_window_and_the_cap():
    assert loop.first_stop(12e-9, 12.1e-9, 90e-9) == pytest.approx(12e-9 + 30.5e-8)
    assert loop.first_stop(12e-9, 12.1e-9, 790e-9) == pytest.approx(loop.RUN_CAP_S)
    assert loop.first_stop(12e-9, 12.1e-9, None) == pytest.approx(loop.RUN_CAP_S)


def test_first_stop_keeps_the_edge_it_was_set_for():
    stop = loop.first_stop(12e-9, 12.1e-9, 375e-9)
    edges = 12.1e-9 + T_REF * np.arange(50)
    kept = loop.whole_cycles(edges, stop)
    assert kept[-1] - 12.1e-9 == pytest.approx(380e-9)


def undershoot(peak, edges=80, at=15):
    """Model response: the step until edge 10, 5 ps after it, and peak on edge at alone."""
    times = 12.1e-9 + T_REF * np.arange(edges)
    errors = np.where(np.arange(edges) < 10, 0.2e-9, 5e-12)
    errors[at] = peak
    return times, errors


@pytest.mark.parametrize("sign", [1, -1])
def test_model_lock_in_the_widened_band_passes_a_shallow_undershoot(sign):
    times, errors = undershoot(sign * 22e-12)
    # in the 20 ps band the window starts after edge 15, in the 24 ps band after edge 9
    assert loop.model_time(times, errors, loop.LOCK_TOLERANCE_S) == pytest.approx(times[16 + 19])
    assert loop.model_time(times, errors, loop.MODEL_LOCK_TOL_S) == pytest.approx(times[10 + 19])
    times, errors = undershoot(sign * 25e-12)
    assert loop.model_time(times, errors, loop.MODEL_LOCK_TOL_S) == pytest.approx(times[16 + 19])


def test_model_lock_is_none_when_the_band_is_not_held():
    times, errors = undershoot(22e-12, edges=30)
    assert loop.model_time(times, errors, loop.LOCK_TOLERANCE_S) is None
    assert loop.model_time(times, errors, loop.MODEL_LOCK_TOL_S) == pytest.approx(times[29])


def test_model_lock_of_a_garbled_response_fails():
    times, errors = undershoot(22e-12)
    with pytest.raises(loop.BenchError):
        loop.model_time(times, np.where(times > 0.3e-6, np.nan, errors), loop.MODEL_LOCK_TOL_S)
    with pytest.raises(loop.BenchError):
        loop.model_time(times[:-1], errors, loop.MODEL_LOCK_TOL_S)
    with pytest.raises(loop.BenchError):
        loop.model_time(times[::-1], errors, loop.MODEL_LOCK_TOL_S)


@pytest.mark.parametrize("model_lock", [0.0, -1e-7, float("nan")])
def test_first_stop_rejects_a_garbled_lock_time(model_lock):
    with pytest.raises(ValueError):
        loop.first_stop(12e-9, 12.1e-9, model_lock)
    with pytest.raises(ValueError):
        loop.first_stop(12e-9, 15e-9, 285e-9)


def test_next_stop_goes_five_cycles_on_up_to_the_cap():
    assert loop.next_stop(0.4e-6) == pytest.approx(0.45e-6)
    assert loop.next_stop(0.78e-6) == pytest.approx(loop.RUN_CAP_S)
    assert loop.next_stop(loop.RUN_CAP_S) is None


def test_whole_cycles_drop_an_edge_without_its_fb_edge():
    edges = np.array([10e-9, 20e-9, 30e-9])
    assert loop.whole_cycles(edges, 32.5e-9).size == 3
    assert loop.whole_cycles(edges, 32.4e-9).size == 2


def pwl_clock(edges, width=4.9e-9, ramp=60e-12):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - ramp / 2:.6e} 0", f"{edge + ramp / 2:.6e} 1.8",
                   f"{edge + width - ramp / 2:.6e} 1.8", f"{edge + width + ramp / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def fake_loop(errors):
    """Deck of sources only: ref from 10 ns, fb late by errors[k] at reference edge k, phi at 800 MHz."""
    ref = 10e-9 + T_REF * np.arange(errors.size)
    return f"""* fake loop
Vref ref 0 {pwl_clock(ref)}
Vfb fb 0 {pwl_clock(ref + errors)}
Vphi phi 0 pulse(0 1.8 1n 60p 60p 0.565n 1.25n)
.option method=trap
.end
"""


@needs("ngspice")
@pytest.mark.parametrize("inside_from, looks", [(5, 1), (40, 7), (70, 11)])
def test_loop_run_goes_on_until_the_window_holds(tmp_path, inside_from, looks):
    # 30 ps out until reference edge inside_from, 5 ps in after it: the window is held from edge
    # inside_from + 19 on, and the looks fall at 30.5 cycles and every 5 cycles after it, up to the cap
    errors = np.where(np.arange(90) < inside_from, 30e-12, 5e-12)
    stop = loop.first_stop(10e-9, 10e-9, 100e-9)
    t, data, seen, cpu_s, profile = loop.loop_run(fake_loop(errors), tmp_path, ("v(ref)", "v(fb)", "v(phi)"),
                                                  1.8, stop)
    assert len(seen) == looks
    assert [held for _, held in seen] == [False] * (looks - 1) + [inside_from < 60]
    assert seen[0][0] == pytest.approx(10e-9 + 30.5 * T_REF, abs=1e-9)
    assert t[-1] == pytest.approx(min(10e-9 + (30.5 + 5 * (looks - 1)) * T_REF, loop.RUN_CAP_S), abs=1e-9)
    assert cpu_s > 0 and any(line.startswith("Accepted timepoints") for line in profile)


@needs("ngspice")
@pytest.mark.parametrize("later_cycles", [0, 12])
def test_loop_run_with_a_later_first_look_pauses_as_one_run(tmp_path, later_cycles):
    # the first look is given while the deck runs, at the floor or 12 cycles past it
    errors = np.where(np.arange(90) < 40, 30e-12, 5e-12)
    floor = loop.first_stop(10e-9, 10e-9, 100e-9)
    stop = floor + later_cycles * T_REF
    saved = ("v(ref)", "v(fb)", "v(phi)")
    for folder in ("one", "two"):
        (tmp_path / folder).mkdir()
    t, _, seen, _, _ = loop.loop_run(fake_loop(errors), tmp_path / "one", saved, 1.8, stop)
    given = []
    later = loop.loop_run(fake_loop(errors), tmp_path / "two", saved, 1.8, lambda: given.append(1) or stop, floor)
    assert given == [1]
    assert later[2] == seen
    assert np.array_equal(later[0], t)


@needs("ngspice")
def test_loop_run_rejects_a_first_look_before_the_floor(tmp_path):
    floor = loop.first_stop(10e-9, 10e-9, 100e-9)
    with pytest.raises(ValueError):
        loop.loop_run(fake_loop(np.zeros(60)), tmp_path, ("v(ref)", "v(fb)", "v(phi)"), 1.8,
                      lambda: floor - T_REF, floor)


@needs("ngspice")
def test_loop_run_fails_on_a_garbled_deck(tmp_path):
    deck = fake_loop(np.zeros(40)).replace("Vphi phi 0", "Rbad phi 0\nVphi phi 0")
    with pytest.raises(loop.BenchError):
        loop.loop_run(deck, tmp_path, ("v(ref)", "v(fb)", "v(phi)"), 1.8, 0.3e-6)


# SOLVER CHECK

def figures(residual_ps=5.66, power_mw=9.3, spacing=(90.0, 90.0, 90.0, 90.0), locked=True):
    return {"locked": locked, "residual": residual_ps * 1e-12, "power": power_mw, "spacing": spacing}


def test_solver_differences_known_answer_in_both_orders():
    reference = figures()
    trial = figures(residual_ps=5.86, power_mw=9.309, spacing=(90.03, 89.96, 90.0, 90.01))
    for a, b in ((reference, trial), (trial, reference)):
        found = loop.solver_differences(a, b)
        assert found["residual_ps"] == pytest.approx(0.2)
        assert found["power_pct"] == pytest.approx(0.0968, rel=0.01)
        assert found["spacing_deg"] == pytest.approx(0.04)
        assert loop.solver_agrees(found)


@pytest.mark.parametrize("trial", [
    figures(residual_ps=5.36 - 0.01),
    figures(power_mw=9.3 * 1.0011),
    figures(power_mw=9.3 / 1.0011),
    figures(spacing=(90.0, 90.0, 89.94, 90.0)),
])
def test_solver_disagrees_past_one_tolerance(trial):
    assert not loop.solver_agrees(loop.solver_differences(figures(), trial))


def test_solver_check_fails_when_only_one_run_locks():
    with pytest.raises(loop.BenchError):
        loop.solver_differences(figures(), figures(locked=False))
