import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import monitor  # noqa: E402

PERIOD = 1.25e-9


# EDGES

def test_cycle_delay_times_the_chosen_cycles_only():
    edges = 0.3e-9 + 0.79e-9 + PERIOD * np.arange(6)
    edges[:2] -= 1.3e-12
    assert monitor.cycle_delay(0.3e-9, edges, 0.8e-9, (3, 4)) == pytest.approx(0.79e-9)
    assert monitor.cycle_delay(0.3e-9, edges, 0.8e-9, (1, 2)) == pytest.approx(0.79e-9 - 0.65e-12)


def test_cycle_delay_beyond_a_period_and_in_both_orders():
    edges = 0.3e-9 + 1.6e-9 + PERIOD * np.arange(6)
    assert monitor.cycle_delay(0.3e-9, edges, 1.55e-9, (3, 4)) == pytest.approx(1.6e-9)
    late = edges + np.array([0, 0, 0, 2e-12, 0, 0])
    assert monitor.cycle_delay(0.3e-9, late, 1.55e-9, (3, 4)) == pytest.approx(1.601e-9)
    assert monitor.cycle_delay(0.3e-9, late, 1.55e-9, (4, 3)) == pytest.approx(1.601e-9)


def test_cycle_delay_without_an_answering_edge_fails():
    edges = 0.3e-9 + 0.79e-9 + PERIOD * np.arange(4)
    with pytest.raises(ValueError):
        monitor.cycle_delay(0.3e-9, edges, 0.8e-9, (3, 4))
    with pytest.raises(ValueError):
        monitor.cycle_delay(0.3e-9, [], 0.8e-9, (3,))
    with pytest.raises(ValueError):
        monitor.cycle_delay(0.3e-9, [float("nan"), 1e-9], 0.8e-9, (0,))


# SEARCHES

@pytest.mark.parametrize("null", [0.4, 37.4, 63.6, 64.5, 126.5])
def test_search_rising_keeps_last_code_below_null(null):
    visited = []

    def decide(code):
        visited.append(code)
        return code > null

    assert monitor.search(decide, 0, 7, True) == int(np.floor(null))
    assert visited[0] == 64 and len(visited) == 7


@pytest.mark.parametrize("null", [5.5, 37.4, 100.2])
def test_search_falling_keeps_last_code_above_null(null):
    assert monitor.search(lambda code: code < null, 0, 7, False) == int(np.ceil(null)) - 1


def test_search_in_window_stays_inside():
    codes = []

    def decide(code):
        codes.append(code)
        return code > 50.5

    assert monitor.search(decide, 44, 4, True) == 50
    assert min(codes) >= 44 and max(codes) <= 59


def test_chop_window_is_clamped_to_the_code_range():
    assert monitor.chop_window(64, 8, 7) == (56, 4)
    assert monitor.chop_window(3, 8, 7) == (0, 4)
    assert monitor.chop_window(125, 8, 7) == (112, 4)
    assert monitor.chop_window(30, 4, 6) == (26, 3)
    with pytest.raises(ValueError):
        monitor.chop_window(30, 6, 6)


def test_mean_code_rounds_the_mean_null_half_up():
    assert monitor.mean_code(64, 64) == 65
    assert monitor.mean_code(65, 64) == 65
    assert monitor.mean_code(64, 65) == 65
    assert monitor.mean_code(40, 43) == 42
    assert monitor.mean_code(40, 42) == 42
    assert monitor.mean_code(127, 127) == 127
    assert monitor.mean_code(63, 63, 63) == 63


# BENCH SETTINGS

def test_sweep_points_from_environment():
    assert monitor.sweep_points({}) == (-10.0, 0.0, 10.0)
    assert monitor.sweep_points({"SIGNOFF_SEED": "3"}) == (-10.0, 10.0)
    assert monitor.sweep_points({"MONITOR_SWEEP_DEG": "-12,-10,12"}) == (-12.0, -10.0, 12.0)
    with pytest.raises(monitor.BenchError):
        monitor.sweep_points({"MONITOR_SWEEP_DEG": "-12;10"})


# DECISION RUN READ-OUT

def decision_data(la, lb, fx, fxn, out, on=0.0, op=1.8):
    t = np.linspace(0, monitor.STOP_S, 2001)
    ripple = 0.01 * np.sin(2 * np.pi * t / PERIOD * 2)
    data = {"v(xleg.la)": la + 0.5 * np.sign(ripple), "v(xleg.lb)": lb - 0.5 * np.sign(ripple),
            "v(fx)": fx + ripple, "v(fxn)": fxn - ripple, "v(out)": np.full(t.size, out),
            "v(xcomp.on)": np.full(t.size, on), "v(xcomp.op)": np.full(t.size, op)}
    return t, data


def bare_monitor():
    bench = monitor.Monitor.__new__(monitor.Monitor)
    bench.vdd = 1.8
    return bench


def test_read_gives_settled_input_residual_and_decision():
    t, data = decision_data(0.95, 0.85, 0.952, 0.849, 1.8)
    result = bare_monitor()._read(t, data)
    assert result["settled"] == pytest.approx(0.10, abs=1e-3)
    assert result["error_a"] == pytest.approx(0.002, abs=5e-4)
    assert result["error_b"] == pytest.approx(-0.001, abs=5e-4)
    assert result["out"] is True
    swapped = bare_monitor()._read(*decision_data(0.85, 0.95, 0.849, 0.952, 0.0, on=1.8, op=0.0))
    assert swapped["settled"] == pytest.approx(-0.10, abs=1e-3) and swapped["out"] is False


def test_read_takes_a_late_decision_from_the_regenerated_nodes():
    t, data = decision_data(0.95, 0.85, 0.95, 0.85, 1.31)
    assert bare_monitor()._read(t, data)["out"] is True


def test_read_of_unresolved_comparator_fails():
    t, data = decision_data(0.9, 0.9, 0.9, 0.9, 0.9, on=0.9, op=0.95)
    with pytest.raises(monitor.BenchError):
        bare_monitor()._read(t, data)


def test_read_with_missing_vector_fails():
    t, data = decision_data(0.9, 0.9, 0.9, 0.9, 1.8)
    del data["v(fxn)"]
    with pytest.raises(KeyError):
        bare_monitor()._read(t, data)


# START PREDICTION

def search_monitor(decisions=(), slopes=None):
    bench = bare_monitor()
    bench.decisions = list(decisions)
    bench.slopes = slopes or {}
    bench.offsets = {}
    bench.guesses = {}
    return bench


def test_threshold_band_without_a_bracket_is_the_offset_bound():
    centre, bound = search_monitor([(-0.03, False), (-0.02, False)])._threshold_band()
    assert (centre, bound) == (0.0, monitor.OFFSET_BOUND_V)


def test_threshold_band_is_the_bracket_inside_the_offset_bound_in_both_orders():
    decisions = [(-0.103, False), (0.0435, True), (0.003, True), (-0.001, False)]
    for order in (decisions, decisions[::-1]):
        centre, bound = search_monitor(order)._threshold_band()
        assert centre == pytest.approx(0.001)
        assert bound == pytest.approx(0.002 + monitor.THRESHOLD_GUARD_V)
    centre, bound = search_monitor(decisions[:2])._threshold_band()
    assert centre == pytest.approx(0.0)
    assert bound == pytest.approx(monitor.OFFSET_BOUND_V + monitor.THRESHOLD_GUARD_V)


def test_threshold_band_outside_the_offset_bound_keeps_the_bracket():
    centre, bound = search_monitor([(0.012, False), (0.016, True)])._threshold_band()
    assert centre == pytest.approx(0.014)
    assert bound == pytest.approx(0.002 + monitor.THRESHOLD_GUARD_V)


def test_prediction_from_one_run_follows_the_measured_slope_both_ways():
    bench = search_monitor()
    guess = bench._guess("pair", 0)
    history = [(64, 0.90, 0.90, 0.91, 0.89)]
    nominal = bench._predict(history, 96, guess)
    step = 1.8 * monitor.NOMINAL_STEP_DEG / 180.0
    assert nominal == pytest.approx((0.90 + 32 * step, 0.90 - 32 * step, 0.91 + 32 * step, 0.89 - 32 * step))
    bench.slopes[guess.slope_key] = [(0.004, -0.006), (0.006, -0.004)]
    assert bench._predict(history, 96, guess) == pytest.approx((1.06, 0.74, 1.07, 0.73))
    assert bench._predict(history, 60, guess) == pytest.approx((0.88, 0.92, 0.89, 0.91))


def test_prediction_of_a_new_search_starts_at_the_centre_code_with_the_measured_slope():
    bench = search_monitor()
    guess = bench._guess("pair", 1, 10.0)
    bench.slopes[guess.slope_key] = [(-0.005, 0.005)]
    bench.offsets[guess.chop_state] = (0.01, -0.02)
    high = 1.8 * 100.0 / 180.0
    assert bench._predict([], 68, guess) == pytest.approx(
        (1.8 - high - 0.02, high + 0.02, 1.8 - high - 0.01, high))


def test_slope_keys_keep_the_trimmed_edge_apart():
    bench = search_monitor()
    assert bench._guess("pair", 0, 0.0, "iq").slope_key != bench._guess("pair", 0, 0.0, "qbi").slope_key
    assert bench._guess("pair", 0).slope_key != bench._guess("pair", 1).slope_key
    assert bench._guess("duty", 0).slope_key == ("duty", 0)


def test_new_search_starts_from_the_other_chop_state_with_the_legs_swapped():
    bench = search_monitor()
    bench.history = {("pair", "iq", 0, 10.0, 0.0): [(36, 1.00, 0.80, 1.01, 0.79), (40, 1.04, 0.76, 1.05, 0.75)],
                     ("pair", "iq", 0, 0.0, 0.0): [(64, 0.90, 0.90, 0.91, 0.89), (68, 0.94, 0.86, 0.95, 0.85)],
                     ("pair", "qib", 1, 10.0, 0.0): [(30, 0.5, 0.5, 0.5, 0.5)]}
    context = ("pair", "iq", 1, 10.0, 0.0)
    related = bench._related(context)
    assert [entry[0] for entry in related] == [bench.history[("pair", "iq", 0, 10.0, 0.0)]]
    assert related[0][2] is True
    guess = bench._guess("pair", 1, 10.0)
    assert bench._predict([], 38, guess, related) == pytest.approx((0.78, 1.02, 0.77, 1.03))


def test_new_search_starts_from_another_skew_shifted_by_the_ideal_change():
    bench = search_monitor()
    bench.history = {("pair", "iq", 0, 0.0, 0.0): [(64, 0.90, 0.90, 0.91, 0.89), (68, 0.94, 0.86, 0.95, 0.85)]}
    related = bench._related(("pair", "iq", 0, -10.0, 0.0))
    assert related[0][2] is False
    shift = 1.8 * 10.0 / 180.0
    assert bench._predict([], 66, bench._guess("pair", 0, -10.0), related) == pytest.approx(
        (0.92 - shift, 0.88 + shift, 0.93 - shift, 0.87 + shift))
    assert bench._related(("duty gain", "i", 1.0)) == []


def scripted_monitor(null, rising=True):
    """A monitor whose pair decisions come from a fixed null code, counting the codes it runs."""
    bench = search_monitor()
    bench.decided = {}
    bench.runs = []

    def decide(pair, code, chop, skew=0.0, width=0.0):
        key = (pair, code, chop, skew, width)
        if key not in bench.decided:
            bench.runs.append(key)
            bench.decided[key] = (code > null) == rising
        return bench.decided[key]
    bench.decide_pair = decide
    return bench


@pytest.mark.parametrize("null, around", [(92, 92), (101, 92), (83, 92), (5, 20), (120, 100)])
def test_windowed_search_finds_the_null_of_the_whole_search(null, around):
    whole = scripted_monitor(null).read_pair("iq")
    windowed = scripted_monitor(null).read_pair("iq", around=around)
    assert windowed == whole
    assert whole["code_chop0"] == null


def test_a_second_window_beyond_the_edge_saves_the_whole_search():
    bench = scripted_monitor(101)
    bench.read_pair("iq", around=92)
    chop0 = [key for key in bench.runs if key[2] == 0]
    assert len(chop0) <= 8
    assert len(chop0) == len(set(chop0))


def recorded_monitor(step, skews=(0.0,), codes=(64, 96, 80)):
    bench = search_monitor()
    bench.spacings = {("iq", skew, 0.0, code): (90.0 + skew + step * (code - 64), 0.0)
                      for skew in skews for code in codes}
    bench.spacings[("iq", 0.0, 0.4, 70)] = (120.0, 0.0)
    bench.spacings[("qib", 0.0, 0.0, 10)] = (10.0, 0.0)
    return bench


def test_predicted_code_from_the_spacings_of_another_skew_both_signs():
    assert recorded_monitor(0.4).predicted_code("iq", -10.0) == 89
    assert recorded_monitor(0.4).predicted_code("iq", 10.0) == 39
    assert recorded_monitor(-0.4).predicted_code("iq", -10.0) == 39
    assert recorded_monitor(0.4, skews=(-10.0,), codes=(64, 96)).predicted_code("iq", 10.0) == 39


def test_predicted_code_is_clamped_and_needs_two_codes():
    assert recorded_monitor(0.4).predicted_code("iq", 60.0) == 0
    assert recorded_monitor(0.4).predicted_code("iq", -60.0) == 127
    assert recorded_monitor(0.4, codes=(64,)).predicted_code("iq", 10.0) is None
