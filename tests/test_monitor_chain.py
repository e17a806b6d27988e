import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import monitor_chain  # noqa: E402

PERIOD = 1.25e-9


def square(t, delay, duty=0.5, vdd=1.8, edge=20e-12):
    """Trapezoid clock at 800 MHz with linear edges, high from delay for duty of a period."""
    phase = np.mod(t - delay, PERIOD)
    high = duty * PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return vdd * (rise - fall)


# AVERAGES

def test_mean_of_square_wave_is_its_duty():
    t = np.linspace(0, 10 * PERIOD, 20001)
    v = square(t, 0.1e-9, duty=0.3)
    assert monitor_chain.mean(t, v, 2 * PERIOD, 6 * PERIOD) == pytest.approx(0.3 * 1.8, abs=2e-3)


def test_mean_of_ramp_interpolates_window_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 2.0, 3.0])
    assert monitor_chain.mean(t, v, 0.5, 2.5) == pytest.approx(1.5)


def test_mean_window_outside_data_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        monitor_chain.mean(t, np.zeros(11), 0.5e-9, 2e-9)


def test_mean_garbled_input_fails():
    with pytest.raises(ValueError):
        monitor_chain.mean([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.0, 2.0)
    with pytest.raises(ValueError):
        monitor_chain.mean([0.0, 1.0], [0.0, 1.0, 2.0], 0.0, 1.0)


def test_spacing_of_quadrature_pair_and_swapped_order():
    i = np.arange(5) * PERIOD + 0.2e-9
    q = i + PERIOD * 92 / 360
    assert monitor_chain.spacing_deg(i, q) == pytest.approx(92.0)
    assert monitor_chain.spacing_deg(q, i) == pytest.approx(268.0)


def test_spacing_without_following_edge_fails():
    with pytest.raises(ValueError):
        monitor_chain.spacing_deg([1e-9], [0.5e-9])
    with pytest.raises(ValueError):
        monitor_chain.spacing_deg([], [1e-9])


def test_code_bits_lsb_first_and_range():
    assert monitor_chain.code_bits("s", 64, 7) == {"s0": 0, "s1": 0, "s2": 0, "s3": 0, "s4": 0, "s5": 0, "s6": 1}
    assert monitor_chain.code_bits("m", 9, 4) == {"m0": 1, "m1": 0, "m2": 0, "m3": 1}
    with pytest.raises(ValueError):
        monitor_chain.code_bits("s", 128, 7)


# COMPARATOR AND GAINS

def test_threshold_bracket_in_both_orders():
    inputs = [-0.030, 0.004, -0.002, 0.020, 0.001]
    decisions = [False, True, False, True, False]
    assert monitor_chain.threshold(inputs, decisions) == (pytest.approx(0.001), pytest.approx(0.004))
    assert monitor_chain.threshold(inputs[::-1], decisions[::-1]) == (pytest.approx(0.001), pytest.approx(0.004))


def test_threshold_needs_both_decisions_and_no_overlap():
    with pytest.raises(ValueError):
        monitor_chain.threshold([0.01, 0.02], [True, True])
    with pytest.raises(ValueError):
        monitor_chain.threshold([0.01, 0.02], [True, False])
    assert monitor_chain.threshold([0.0100, 0.0105], [True, False], 1e-3) == (pytest.approx(0.01025), pytest.approx(0.01025))
    with pytest.raises(ValueError):
        monitor_chain.threshold([], [])


def test_slope_known_answer_and_sign():
    assert monitor_chain.slope([88.0, 92.0], [-0.040, 0.040]) == pytest.approx(0.020)
    assert monitor_chain.slope([92.0, 88.0], [-0.040, 0.040]) == pytest.approx(-0.020)
    with pytest.raises(ValueError):
        monitor_chain.slope([90.0, 90.0], [0.0, 0.1])


# DECK

def test_deck_orders_the_idle_bit_after_m2():
    text = monitor_chain.deck({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"})
    assert "xmux vmon 0 ph_i ph_q ph_ib ph_qb m0 m1 m2 m3 chop a b kq_monmux" in text
    assert ".include header.spice" in text and ".include cells.spice" in text
    for phase in monitor_chain.PHASES:
        assert f"Cspine_{phase} ph_{phase} 0 150f" in text


# READINGS

def phase_data(delays, duties=None, stop=None):
    """Phase waveforms at 800 MHz with 20 ps edges, each phase delayed and at its own duty."""
    stop = monitor_chain.READ_STOP_S if stop is None else stop
    t = np.linspace(0, stop, 40001)
    duties = duties or {}
    return t, {f"v(ph_{phase})": square(t, delay, duties.get(phase, 0.5)) for phase, delay in delays.items()}


def bare_chain():
    bench = monitor_chain.Chain.__new__(monitor_chain.Chain)
    bench.vdd = 1.8
    return bench


def test_deviation_of_a_pair_is_its_mean_spacing_less_90_deg_in_both_orders():
    t, data = phase_data({"i": 0.2e-9, "q": 0.2e-9 + PERIOD * 92 / 360})
    assert bare_chain().deviation(t, data, "pair", "iq") == pytest.approx(2.0, abs=0.02)
    late = phase_data({"i": 0.2e-9, "q": 0.2e-9 + PERIOD * 92 / 360}, {"q": 0.51})
    assert bare_chain().deviation(*late, "pair", "iq") == pytest.approx(2.0 + 1.8, abs=0.02)
    assert bare_chain().pair_spacing(*late, "iq") == (pytest.approx(92.0, abs=0.02), pytest.approx(95.6, abs=0.02))
    t, data = phase_data({"qb": 0.2e-9 + PERIOD * 3 / 4, "i": 0.2e-9 + PERIOD * 0.99})
    assert bare_chain().deviation(t, data, "pair", "qbi") == pytest.approx(-3.6, abs=0.02)


def test_deviation_of_a_duty_and_missing_edges_fail():
    t, data = phase_data({"ib": 0.8e-9}, {"ib": 0.52})
    assert bare_chain().deviation(t, data, "duty", "ib") == pytest.approx(2.0, abs=0.02)
    with pytest.raises(KeyError):
        bare_chain().deviation(t, data, "duty", "qb")
    t, data = phase_data({"ib": 0.8e-9}, stop=monitor_chain.SETTLE_S)
    with pytest.raises(monitor_chain.BenchError):
        bare_chain().deviation(t, data, "duty", "ib")


def test_ideal_leg_inputs_swap_with_chop():
    assert bare_chain()._ideal("pair", 0, 9.0) == pytest.approx((0.99, 0.81))
    assert bare_chain()._ideal("pair", 1, 9.0) == pytest.approx((0.81, 0.99))
    assert bare_chain()._ideal("duty", 0, -1.0) == pytest.approx((0.882, 0.918))


# THRESHOLD

def scripted_threshold(threshold, drift=-0.0017, unresolved=None):
    bench = bare_chain()
    bench.runs = []

    def run(difference, common, chop):
        bench.runs.append((difference, common, chop))
        at_clock = difference + drift
        if unresolved is not None and abs(at_clock - unresolved) < 1e-4:
            return at_clock, None
        return at_clock, at_clock > threshold
    bench.threshold_run = run
    return bench


@pytest.mark.parametrize("threshold", [0.0009, -0.0025, 0.0121])
def test_threshold_bracket_finds_a_known_threshold_in_the_input_at_the_clock(threshold):
    bench = scripted_threshold(threshold)
    centre, half = bench.threshold_bracket(40e-3 / 256, 0.74, 1)
    assert centre == pytest.approx(threshold, abs=1e-4) and 0 < half <= 0.08e-3
    assert len(bench.runs) == 8 and all(run[1:] == (0.74, 1) for run in bench.runs)
    assert bench.idle_shift == pytest.approx(-0.0017)


@pytest.mark.parametrize("threshold", [0.0009, -0.0025])
def test_threshold_bracket_from_a_narrow_start_ends_on_the_same_step(threshold):
    wide = scripted_threshold(threshold)
    narrow = scripted_threshold(threshold)
    resolution = 40e-3 / 256
    assert narrow.threshold_bracket(resolution, 0.74, 0, threshold + 0.0017 + 0.0004, 1.25e-3) == \
        pytest.approx(wide.threshold_bracket(resolution, 0.74, 0))
    assert len(narrow.runs) == 4


@pytest.mark.parametrize("side", [-1, 1])
def test_threshold_bracket_runs_an_end_only_when_every_decision_fell_on_one_side(side):
    resolution = 40e-3 / 256
    # threshold inside the lowest or highest step of a bracket from -1.25 to +1.25 mV
    threshold = side * (1.25e-3 - resolution / 2) - 0.0017
    bench = scripted_threshold(threshold)
    centre, half = bench.threshold_bracket(resolution, 0.74, 0, 0.0, 1.25e-3)
    assert centre == pytest.approx(threshold, abs=1e-4) and 0 < half <= 0.08e-3
    assert len(bench.runs) == 5 and bench.runs[-1][0] == pytest.approx(side * 1.25e-3)


@pytest.mark.parametrize("threshold", [0.0121, -0.0121])
def test_threshold_outside_a_narrow_start_moves_an_end_out_to_the_range(threshold):
    bench = scripted_threshold(threshold)
    centre, half = bench.threshold_bracket(40e-3 / 256, 0.74, 0, 0.0, 1.25e-3)
    assert centre == pytest.approx(threshold, abs=1e-4) and 0 < half <= 0.08e-3
    starts = [run[0] for run in bench.runs]
    assert starts[4:6] == pytest.approx([math.copysign(1.25e-3, threshold), math.copysign(0.02, threshold)])


def test_threshold_bracket_fails_outside_its_range_and_stops_on_a_balanced_comparator():
    resolution = 40e-3 / 256
    with pytest.raises(monitor_chain.BenchError):
        scripted_threshold(0.030).threshold_bracket(resolution)
    with pytest.raises(monitor_chain.BenchError):
        scripted_threshold(-0.030).threshold_bracket(resolution, None, 0, 0.0, 1.25e-3)
    bench = scripted_threshold(0.0, drift=0.0, unresolved=0.0)
    assert bench.threshold_bracket(resolution) == (pytest.approx(0.0), 0.0)
    assert len(bench.runs) == 1


@pytest.mark.parametrize("offset", [0.0, 0.002, -0.001])
def test_idle_thresholds_of_both_chop_states_with_drift_and_offset(offset):
    # The idle legs read the threshold 0.9 mV high in chop 0 and low in chop 1, and move
    # the input by -1.7 mV before the clock in chop 0 and +1.7 mV in chop 1.
    bench = bare_chain()
    bench.runs = []

    def run(difference, common, chop):
        bench.runs.append((difference, chop))
        drift = -0.0017 if chop == 0 else 0.0017
        at_clock = difference + drift
        return at_clock, at_clock > offset + (0.0009 if chop == 0 else -0.0009)
    bench.threshold_run = run
    first, second = bench.idle_thresholds(40e-3 / 256, 0.74)
    assert first[0] == pytest.approx(offset + 0.0009, abs=1e-4)
    assert second[0] == pytest.approx(offset - 0.0009, abs=1e-4)
    assert [chop for _, chop in bench.runs] == [0] * 7 + [1] * 4


def test_session_failure_pattern_takes_a_failed_transient_and_not_a_met_stop():
    for line in ("Error: there aren't any circuits loaded.", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                 "tran simulation(s) aborted", "Warning: singular matrix", "Undefined parameter [sq7]"):
        assert monitor_chain.ERROR.search(line.lower())
    for line in ("doAnalyses: Too many iterations without convergence", "1 : condition met: stop  when time = 6.47e-09",
                 "Total iterations = 2367", "No. of Data Rows : 479"):
        assert not monitor_chain.ERROR.search(line.lower())


SOLUTION = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
xbias.nb                              0.755881
fx                                        0.76
xcomp.q                                      0
vdd#branch                        -0.000299767

No. of Data Rows : 2""".splitlines()


def test_initial_solution_reads_node_voltages_without_branches_or_started_nodes():
    assert monitor_chain.initial_solution(SOLUTION) == {"vdd": 1.8, "xbias.nb": 0.755881}


def test_initial_solution_missing_or_garbled_fails():
    with pytest.raises(monitor_chain.BenchError):
        monitor_chain.initial_solution(SOLUTION[:2])
    with pytest.raises(monitor_chain.BenchError):
        monitor_chain.initial_solution(SOLUTION[:7] + ["xbias.nb 0.75 extra"])
    with pytest.raises(monitor_chain.BenchError):
        monitor_chain.initial_solution(SOLUTION[:7])


def test_deck_sets_the_nodes_given_before_its_end():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    plain = monitor_chain.deck(env)
    assert ".nodeset" not in plain and plain.rstrip().endswith(".end")
    text = monitor_chain.deck(env, {f"n{k}": k / 10 for k in range(8)})
    lines = [line for line in text.splitlines() if line.startswith((".nodeset", ".param kq_"))]
    assert lines[0] == ".param kq_nodeset0=0 kq_nodeset1=0.1 kq_nodeset2=0.2 kq_nodeset3=0.3 kq_nodeset4=0.4 kq_nodeset5=0.5"
    assert lines[1].startswith(".nodeset v(n0)={kq_nodeset0} v(n1)={kq_nodeset1} ")
    assert lines[2] == ".param kq_nodeset6=0.6 kq_nodeset7=0.7"
    assert lines[3] == ".nodeset v(n6)={kq_nodeset6} v(n7)={kq_nodeset7}" and text.rstrip().endswith(".end")


def test_session_moves_the_nodesets_to_the_last_solution(tmp_path, monkeypatch):
    commands = []

    def command(self, text):
        commands.append(text)
        return SOLUTION if "tran" in text else []
    monkeypatch.setattr(monitor_chain.spice.Session, "__init__", lambda self, *args, **kwargs: None)
    monkeypatch.setattr(monitor_chain.Session, "command", command)
    monkeypatch.setattr(monitor_chain.waves, "read_raw", lambda path: (None, None))
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8"}
    session = monitor_chain.Session(env, tmp_path, nodesets={"vdd": 1.8, "xbias.nb": 0.70, "ib_duty": 0.78})
    session.directory = tmp_path
    session.run({"chop": 1}, 1e-9)
    assert "kq_nodeset" not in commands[-1]
    session.run({"chop": 0}, 1e-9)
    assert "alterparam kq_nodeset2=0.755881" in commands[-1] and "kq_nodeset1" not in commands[-1]
    assert "kq_nodeset0" not in commands[-1]
    session.run({"chop": 0}, 1e-9)
    assert "kq_nodeset" not in commands[-1]
