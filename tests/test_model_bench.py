import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import blockruns  # noqa: E402
import model  # noqa: E402


# PARAMETER FILE

def complete_params():
    points = [0.0, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]
    params = {}
    for name, count in model.FIXED_NAMES.items():
        params[name] = [1.0 + k for k in range(len(points) if count is None else count)]
    params["vctrl_points_v"] = points
    return params


def test_parameter_file_round_trip(tmp_path):
    params = complete_params()
    path = tmp_path / "model_params.txt"
    model.write_params(path, params, ["made by the test"])
    text = path.read_text()
    assert text.startswith("# made by the test\n")
    read = model.read_params(path)
    assert set(read) == set(model.FIXED_NAMES)
    assert read["skew_delay_s"] == pytest.approx(params["skew_delay_s"])
    assert read["vctrl_points_v"][0] == 0.0


@pytest.mark.parametrize("name", ["band_freq_hz_15", "pump_offset_s", "mon_duty_error_pct_chop1"])
def test_parameter_file_refuses_a_missing_name(tmp_path, name):
    params = complete_params()
    del params[name]
    with pytest.raises(model.BenchError, match=name):
        model.write_params(tmp_path / "p.txt", params, [])
    assert not (tmp_path / "p.txt").exists()


def test_parameter_file_refuses_a_short_or_unfinished_list(tmp_path):
    params = complete_params()
    params["duty_shift_pct"] = params["duty_shift_pct"][:-1]
    params["preset_v"][1] = math.nan
    problems = model.check_params(params)
    assert any("duty_shift_pct" in problem for problem in problems)
    assert any("preset_v" in problem for problem in problems)


def test_parameter_file_needs_vss_first():
    params = complete_params()
    params["vctrl_points_v"] = params["vctrl_points_v"][1:] + [1.5]
    assert model.check_params(params)


@pytest.mark.parametrize("line", ["pfd_reset_s 1.5e-10x", "pfd_reset_s"])
def test_reading_refuses_garbled_lines(tmp_path, line):
    path = tmp_path / "p.txt"
    path.write_text(f"vdd_v 1.8\n{line}\n")
    with pytest.raises(ValueError):
        model.read_params(path)


def test_window_grid_holds_the_presets():
    grid = model.window_grid(1.8, (0.8, 0.9, 1.2))
    assert grid[0] == pytest.approx(0.6) and grid[-1] == pytest.approx(1.4)
    assert {0.8, 0.9, 1.2} <= set(grid)
    assert len(grid) >= 8 and grid == sorted(grid)
    assert min(np.diff(grid)) > model.NEAR_V


def test_target_bands_span_a_target():
    # band b runs from 1000 - 60 b MHz at the low window end to 1.4 times that at the high end
    freq = {}
    for band in range(model.BANDS):
        freq[(band, model.WINDOW_LOW)] = (1000 - 60 * band) * 1e6
        freq[(band, 1.8 - model.WINDOW_HEADROOM)] = 1.4 * (1000 - 60 * band) * 1e6
    assert model.target_bands(freq, 1.8) == [4, 5, 6, 7, 8, 9]
    swapped = {(band, 1.8 - model.WINDOW_HEADROOM if v == model.WINDOW_LOW else model.WINDOW_LOW): f
               for (band, v), f in freq.items()}
    assert model.target_bands(swapped, 1.8) == []
    del freq[(3, model.WINDOW_LOW)]
    with pytest.raises(KeyError):
        model.target_bands(freq, 1.8)


# WAVEFORM FIGURES

def test_settle_time_of_an_exponential():
    # 1 - exp(-t / tau) is within 1 % of its end after tau ln(100) = 4.61 tau
    tau = 200e-9
    t = np.linspace(0, 4e-6, 40001)
    v = 1.8 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / tau))
    found = blockruns.settle_time(t, v, 0.018, start=1e-6)
    assert found == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_refuses_a_ramp():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        blockruns.settle_time(t, t * 1e6, 0.01)


def test_edge_delay_takes_the_latest_cause():
    causes = np.arange(10) * 1.25e-9
    effects = causes[[2, 6]] + 300e-12
    assert blockruns.edge_delay(causes, effects) == pytest.approx(300e-12)
    assert blockruns.edge_delay(causes, causes[[3, 7]] + 1.0e-9) == pytest.approx(1.0e-9)


def quadrature(shift_deg, period=1.25e-9, cycles=8):
    base = np.arange(cycles) * period
    return {phase: base + (90 * k + shift) / 360 * period + 0.2e-9
            for k, (phase, shift) in enumerate(zip(blockruns.PHASES, shift_deg))}


def test_phase_offsets_of_known_edges():
    offsets = blockruns.phase_offsets(quadrature((0, 2.0, -1.0, 0.5)))
    assert offsets == pytest.approx((0.0, 2.0, -1.0, 0.5), abs=1e-6)


def test_phase_offsets_refuse_swapped_i_and_q():
    rises = quadrature((0, 0, 0, 0))
    rises["i"], rises["q"] = rises["q"], rises["i"]
    with pytest.raises(ValueError):
        blockruns.phase_offsets(rises)


def test_interpolated_codes():
    values = blockruns.interpolate_codes({0: 4.0, 32: 0.0, 63: -8.0}, 64)
    assert len(values) == 64
    assert values[16] == pytest.approx(2.0)
    assert values[48] == pytest.approx(-8.0 * 16 / 31)
    with pytest.raises(ValueError):
        blockruns.interpolate_codes({0: 4.0, 32: 0.0}, 64)


def test_echoed_values_and_garbled_ones(tmp_path):
    (tmp_path / "pump_values.txt").write_text("pump up_2_4 3.55E-05\npump dn_2_4 3.49e-05\n")
    assert blockruns.echoed(tmp_path, "pump") == {"up_2_4": 3.55e-5, "dn_2_4": 3.49e-5}
    (tmp_path / "pump_values.txt").write_text("pump up_2_4 3.5Note\n")
    with pytest.raises(blockruns.BenchError):
        blockruns.echoed(tmp_path, "pump")
    with pytest.raises(blockruns.BenchError):
        blockruns.echoed(tmp_path, "support")


def test_table_refuses_a_short_run(tmp_path):
    path = tmp_path / "run.txt"
    rows = "\n".join(f"{k * 1e-10:.3e} {k * 0.1:.3f}" for k in range(20))
    path.write_text("time v(x)\n" + rows + "\n")
    t, (x,) = blockruns.table(path, 1, 1.9e-9)
    assert x[-1] == pytest.approx(1.9)
    with pytest.raises(blockruns.BenchError):
        blockruns.table(path, 1, 5e-9)
    with pytest.raises(blockruns.BenchError):
        blockruns.table(path, 2, 1.9e-9)
    with pytest.raises(blockruns.BenchError):
        blockruns.table(tmp_path / "none.txt", 1, 1e-9)


# CAPACITANCE ON VCTRL FROM ONE STEPPED RUN

def stepped_run(capacitance, step_v, leak=0.0, ripple=100e-6, step_at=30e-9, ramp=2e-9, stop=56e-9):
    """Current into vctrl: a leak, the ring's kicks (a sine locked to its edges, 1.25 ns before the step and
    1.22 ns after it) and the charge of the vctrl ramp, with the ring's rising edges."""
    t = np.arange(0, stop, 1e-12)
    phase = np.where(t < step_at, t / 1.25e-9, step_at / 1.25e-9 + (t - step_at) / 1.22e-9)
    current = leak + ripple * np.sin(2 * np.pi * phase)
    current += np.where((t >= step_at) & (t < step_at + ramp), capacitance * step_v / ramp, 0.0)
    edges = np.interp(np.arange(1, np.floor(phase[-1]) + 1), phase, t)
    return t, current, edges


def test_step_capacitance_known_answer_under_ring_kicks():
    t, current, edges = stepped_run(0.2e-12, 0.02)
    assert blockruns.step_capacitance(t, current, edges, 30e-9, 0.02) == pytest.approx(0.2e-12, rel=0.02)


def test_step_capacitance_takes_the_leak_out():
    # 50 nA over the 26 ns after the last edge before the step is 1.3 fC, a third of the step's 4 fC
    t, current, edges = stepped_run(0.2e-12, 0.02, leak=50e-9)
    assert blockruns.step_capacitance(t, current, edges, 30e-9, 0.02) == pytest.approx(0.2e-12, rel=0.02)
    t, current, edges = stepped_run(0.2e-12, 0.02, leak=-50e-9)
    assert blockruns.step_capacitance(t, current, edges, 30e-9, 0.02) == pytest.approx(0.2e-12, rel=0.02)


def test_step_capacitance_scales_with_the_step():
    t, current, edges = stepped_run(0.4e-12, 0.01)
    assert blockruns.step_capacitance(t, current, edges, 30e-9, 0.01) == pytest.approx(0.4e-12, rel=0.02)
    assert blockruns.step_capacitance(t, current, edges, 30e-9, 0.02) == pytest.approx(0.2e-12, rel=0.02)


def test_step_capacitance_without_edges_or_step_fails():
    t, current, edges = stepped_run(0.2e-12, 0.02)
    with pytest.raises(ValueError):
        blockruns.step_capacitance(t, current, edges, 30e-9, 0.0)
    with pytest.raises(ValueError):
        blockruns.step_capacitance(t, current, edges[edges > 30e-9], 30e-9, 0.02)
    with pytest.raises(ValueError):
        blockruns.step_capacitance(t, current, edges[edges < 40e-9], 30e-9, 0.02)
    with pytest.raises(ValueError):
        blockruns.step_capacitance(t, np.full(t.size, np.nan), edges, 30e-9, 0.02)


# OPERATING POINTS

SOLUTION_LOG = """Note: True gmin stepping completed
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
xdiv.q0                               0.367302
xvco.ip                                    1.8
xvco.xring.t1                        0.0316494
vdd#branch                        -0.000643727

Initial Transient Solution
--------------------------

xdiv.q0                                    1.8
"""


def test_initial_solution_keeps_the_first_table_by_prefix(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(SOLUTION_LOG)
    assert blockruns.initial_solution(log) == {"vdd": 1.8, "xdiv.q0": 0.367302, "xvco.ip": 1.8,
                                               "xvco.xring.t1": 0.0316494}
    assert blockruns.initial_solution(log, ("xdiv.", "xvco."), ("xvco.ip",)) == {"xdiv.q0": 0.367302,
                                                                                "xvco.xring.t1": 0.0316494}


@pytest.mark.parametrize("text", ["Circuit: * no analysis\n", SOLUTION_LOG.replace("0.367302", "0.36x"),
                                  SOLUTION_LOG.replace("xdiv.q0                               0.367302",
                                                       "xdiv.q0 0.367302 extra")])
def test_initial_solution_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(blockruns.BenchError):
        blockruns.initial_solution(log)


def test_initial_solution_without_a_kept_node_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(SOLUTION_LOG)
    with pytest.raises(blockruns.BenchError):
        blockruns.initial_solution(log, ("xcp.",))


def test_nodeset_lines_hold_every_node_six_a_line():
    nodes = {f"xdiv.n{k}": k / 10 for k in range(8)}
    lines = blockruns.nodeset_lines(nodes).splitlines()
    assert len(lines) == 2 and all(line.startswith(".nodeset ") for line in lines)
    assert "v(xdiv.n7)=0.7" in lines[1] and lines[0].count("v(") == 6


# COLD START AND LOOP EQUATIONS

def cold_result(**changes):
    result = {"settle_s": 21.5e-6, "spacing_deg": [89.8, 90.1, 90.3, 89.8], "duty_pct": [50.1, 49.9, 50.2, 49.8],
              "band": 7, "gain": 9, "cal_fail": False, "cal_done": True, "locked": True}
    return result | changes


def test_cold_start_figures_of_a_settled_run():
    figures, notes = model.cold_start_figures(cold_result())
    found = dict(figures)
    assert found["settle_us"] == pytest.approx(21.5)
    assert found["settle_margin_pct"] == pytest.approx((1 - 21.5 / 40) * 100)
    assert [value for name, value in figures if name == "spacing_calibrated_deg"] == [89.8, 90.1, 90.3, 89.8]
    assert [value for name, value in figures if name == "duty_calibrated_pct"] == [50.1, 49.9, 50.2, 49.8]
    assert found["model_locked"] == 1 and found["model_cal_fail"] == 0
    assert not notes


def test_cold_start_that_never_settles_fails_its_figures():
    figures, notes = model.cold_start_figures(cold_result(settle_s=math.inf, locked=False, cal_done=False))
    found = dict(figures)
    assert found["settle_us"] == pytest.approx(model.COLD_START_S * 1e6) and found["settle_us"] > 40
    assert found["settle_margin_pct"] == pytest.approx(-150.0)
    spacing = [value for name, value in figures if name == "spacing_calibrated_deg"]
    duty = [value for name, value in figures if name == "duty_calibrated_pct"]
    assert len(spacing) == 4 and all(value < 87.5 for value in spacing)
    assert len(duty) == 4 and all(value < 49 for value in duty)
    assert found["model_locked"] == 0 and found["model_cal_done"] == 0
    assert any("did not lock and calibrate" in note for note in notes)
    assert any("89.80 90.10 90.30 89.80" in note for note in notes)


@pytest.mark.parametrize("changes", [{"spacing_deg": [89.8, 90.1, 90.3]}, {"duty_pct": [50.1, math.nan, 50.2, 49.8]},
                                     {"settle_s": math.nan}, {"settle_s": None}, {"band": "seven"}])
def test_cold_start_figures_refuse_a_garbled_result(changes):
    with pytest.raises(model.BenchError):
        model.cold_start_figures(cold_result(**changes))


def test_cold_start_figures_refuse_a_missing_value():
    result = cold_result()
    del result["gain"]
    with pytest.raises(model.BenchError):
        model.cold_start_figures(result)


def test_loop_figure_passes_a_value_and_fails_a_loop_without_crossover():
    notes = []
    filt = {"r": 7.5e3, "c": 40e-12, "c3": 1.5e-12, "delay": 6e-9}
    margin = model.loop_figure(model.loopdesign.phase_margin, 40e-6, 500e6, 8, notes, **filt)
    assert margin == model.loopdesign.phase_margin(40e-6, 500e6, 8, **filt) and not notes
    # a pump of 1 fA leaves the gain below 1 down to 1 kHz
    assert model.loop_figure(model.loopdesign.phase_margin, 1e-15, 500e6, 8, notes, **filt) == 0.0
    assert model.loop_figure(model.loopdesign.bandwidth, 1e-15, 500e6, 8, notes, **filt) == 0.0
    assert len(notes) == 2 and "no crossover" in notes[0] and "-3 dB" in notes[1]


@pytest.mark.parametrize("icp, kvco", [(0.0, 500e6), (40e-6, -500e6), (math.nan, 500e6), (40e-6, math.inf)])
def test_loop_figure_refuses_a_current_or_gain_that_is_not_positive(icp, kvco):
    with pytest.raises(model.BenchError):
        model.loop_figure(model.loopdesign.phase_margin, icp, kvco, 8, [], r=7.5e3, c=40e-12, c3=1.5e-12)


# TRIM READINGS

def trim_clock(t, duty, delay, period=1.25e-9, vdd=1.8, ramp=40e-12):
    phase = np.mod(t - delay, period)
    up = np.clip((phase + ramp / 2) / ramp, 0, 1)
    down = np.clip((phase - duty * period + ramp / 2) / ramp, 0, 1)
    late = np.clip((phase - period + ramp / 2) / ramp, 0, 1)
    return vdd * (up - down + late)


def test_clock_reading_known_answer_and_dead_outputs():
    t = np.arange(0, 6.25e-9, 1e-12)
    duty, rises, passing = blockruns.clock_reading(t, trim_clock(t, 0.47, 0.3e-9), 1.8, 1.25e-9)
    assert passing and duty == pytest.approx(47.0, abs=0.05) and rises.size == 5

    # Held low, held high and a pulse too short to reach the upper rail read as failing duties.
    for v, expected in ((np.zeros_like(t), 0.0), (np.full_like(t, 1.8), 100.0)):
        duty, _, passing = blockruns.clock_reading(t, v, 1.8, 1.25e-9)
        assert not passing and duty == pytest.approx(expected)
    runt = 0.8 * trim_clock(t, 0.3, 0.3e-9)
    duty, _, passing = blockruns.clock_reading(t, runt, 1.8, 1.25e-9)
    assert not passing and duty == pytest.approx(30.0, abs=1.0)

    # Two of the four whole periods pass their pulse.
    gated = np.where((t > 1.0e-9) & (t < 4.0e-9), 0.0, trim_clock(t, 0.5, 0.3e-9))
    duty, _, passing = blockruns.clock_reading(t, gated, 1.8, 1.25e-9)
    assert not passing and duty == pytest.approx(25.0, abs=0.5)
    with pytest.raises(blockruns.BenchError):
        blockruns.clock_reading(t[:5], gated[:5], 1.8, 1.25e-9)
    with pytest.raises(blockruns.BenchError):
        blockruns.clock_reading(t, np.where(t > 3e-9, np.nan, gated), 1.8, 1.25e-9)


def test_trim_readings_known_answer_and_a_dead_code():
    t = np.arange(0, 6.25e-9, 1e-12)
    outputs = {"d0": trim_clock(t, 0.54, 0.30e-9), "d32": trim_clock(t, 0.50, 0.31e-9),
               "d63": np.zeros_like(t), "s0": trim_clock(t, 0.5, 0.29e-9), "s127": trim_clock(t, 0.5, 0.36e-9)}
    passing = {}
    shift, delay = blockruns.trim_readings(t, outputs, 1.8, 1.25e-9, 2.5e-9, (0, 32, 63), (0, 64, 127),
                                           passing)
    assert shift[0] == pytest.approx(4.0, abs=0.05) and shift[32] == 0.0
    # The dead code reads the whole duty of the reference as its shift, which no trim limit accepts.
    assert shift[63] == pytest.approx(-50.0, abs=0.05)
    assert delay[0] == pytest.approx(-20e-12, abs=0.5e-12) and delay[127] == pytest.approx(50e-12, abs=0.5e-12)
    assert delay[64] == 0.0
    assert passing == {("d", 0): True, ("d", 32): True, ("d", 63): False, ("s", 0): True, ("s", 64): True,
                       ("s", 127): True}

    outputs["s127"] = np.full_like(t, 1.8)
    shift, delay = blockruns.trim_readings(t, outputs, 1.8, 1.25e-9, 2.5e-9, (0, 32, 63), (0, 64, 127))
    assert np.isnan(delay[127])
    outputs["d32"] = np.zeros_like(t)
    with pytest.raises(blockruns.BenchError):
        blockruns.trim_readings(t, outputs, 1.8, 1.25e-9, 2.5e-9, (0, 32, 63), (0, 64, 127))
