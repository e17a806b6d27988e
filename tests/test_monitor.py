import io
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import monitor  # noqa: E402
import monitor_chain  # noqa: E402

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


# DECISIONS ON SETTLED INPUTS

def line(null, chop, rising, per_code=0.007, threshold=0.001):
    """Settled input against code through the threshold at a fractional null code."""
    sign = (1.0 if chop == 0 else -1.0) * (1.0 if rising else -1.0)
    return lambda code: threshold + sign * per_code * (code - null)


def settled_search(null, chop, rising, low=0, bits=7, start=64, per_code=0.007, hint=0.006):
    """The search on settled inputs from a line, reading codes as the bench does: (code, codes read)."""
    value = line(null, chop, rising, per_code)
    inputs = {start: value(start)}
    high = low + 2 ** bits - 1
    while True:
        try:
            code = monitor.search(lambda trial: monitor.decision(inputs, 0.001, chop, rising, trial), low, bits, rising)
            return code, sorted(inputs)
        except monitor.Unsettled as unsettled:
            sign = (1.0 if chop == 0 else -1.0) * (1.0 if rising else -1.0)
            trial = monitor.next_code(inputs, 0.001, unsettled.code, low, high, sign * hint)
            assert trial not in inputs and len(inputs) < 12
            inputs[trial] = value(trial)


def test_decision_of_read_codes_and_of_codes_beyond_them():
    inputs = {64: -0.002, 65: 0.006}
    assert monitor.decision(inputs, 0.001, 0, True, 64) is False
    assert monitor.decision(inputs, 0.001, 0, True, 65) is True
    assert monitor.decision(inputs, 0.001, 0, True, 90) is True
    assert monitor.decision(inputs, 0.001, 0, True, 3) is False
    swapped = {65: -0.006, 64: 0.002}
    assert monitor.decision(swapped, 0.001, 1, True, 64) is False
    assert monitor.decision(swapped, 0.001, 1, True, 100) is True
    assert monitor.decision(swapped, 0.001, 1, True, 10) is False


def test_decision_of_a_falling_quantity_in_both_chop_states():
    inputs = {32: 0.010, 33: -0.004}
    assert [monitor.decision(inputs, 0.0, 0, False, code) for code in (0, 32, 33, 63)] == [True, True, False, False]
    inverted = {33: 0.004, 32: -0.010}
    assert [monitor.decision(inverted, 0.0, 1, False, code) for code in (0, 32, 33, 63)] == [True, True, False, False]


def test_decision_without_a_read_code_beyond_the_null_is_unsettled():
    with pytest.raises(monitor.Unsettled) as raised:
        monitor.decision({64: -0.002}, 0.001, 0, True, 70)
    assert raised.value.code == 70
    assert monitor.decision({64: -0.002}, 0.001, 0, True, 40) is False
    with pytest.raises(monitor.Unsettled):
        monitor.decision({60: -0.030, 70: 0.040}, 0.001, 0, True, 65)


def test_decision_of_garbled_input_fails():
    with pytest.raises(ValueError):
        monitor.decision({64: float("nan")}, 0.001, 0, True, 64)
    with pytest.raises(ValueError):
        monitor.decision({64: 0.01}, float("nan"), 0, True, 64)
    with pytest.raises(ValueError):
        monitor.decision({64: "garbled"}, 0.001, 0, True, 64)


def test_null_code_interpolates_between_the_codes_around_the_threshold():
    assert monitor.null_code({64: -0.002, 65: 0.006}, 0.0) == pytest.approx(64.25)
    assert monitor.null_code({65: 0.006, 64: -0.002}, 0.0) == pytest.approx(64.25)
    assert monitor.null_code({64: -0.002, 65: 0.006}, 0.002) == pytest.approx(64.5)
    assert monitor.null_code({40: 0.010, 44: -0.006, 90: -0.300}, 0.0) == pytest.approx(42.5)
    assert monitor.null_code({64: 0.005, 70: 0.001, 66: 0.003}, 0.0) == pytest.approx(72.0)
    assert monitor.null_code({64: 0.002}, 0.0) is None
    assert monitor.null_code({64: 0.002, 65: 0.002}, 0.0) is None


def test_next_code_reads_around_the_predicted_null_inside_the_range():
    assert monitor.next_code({64: -0.0035}, 0.0, 96, 0, 127, 0.007) == 65
    assert monitor.next_code({64: -0.0112}, 0.0, 96, 0, 127, 0.007) == 66
    assert monitor.next_code({64: -0.0105}, 0.0, 96, 0, 127, -0.007) == 62
    assert monitor.next_code({64: -0.002, 66: 0.012}, 0.0, 65, 0, 127, 0.007) == 64 + 1
    assert monitor.next_code({64: 0.300}, 0.0, 32, 0, 127, 0.007) == 21
    assert monitor.next_code({64: 0.900}, 0.0, 32, 56, 71, 0.007) == 56
    assert monitor.next_code({64: -0.002, 65: 0.006}, 0.0, 100, 0, 127, 0.007) == 100
    assert monitor.next_code({64: -0.002}, 0.0, 100, 0, 127, 0.0) == 100


@pytest.mark.parametrize("null", [0.4, 37.4, 63.6, 64.5, 65.02, 101.7, 126.5])
@pytest.mark.parametrize("chop", [0, 1])
@pytest.mark.parametrize("rising", [True, False])
def test_search_on_settled_inputs_ends_where_the_whole_search_ends(null, chop, rising):
    code, read = settled_search(null, chop, rising)
    whole = monitor.search(lambda trial: (trial > null) == rising, 0, 7, rising)
    assert code == whole == int(np.floor(null))
    assert len(read) <= 4


@pytest.mark.parametrize("hint", [0.0035, 0.014, -0.007])
def test_search_on_settled_inputs_with_a_wrong_step_still_ends_on_the_null(hint):
    code, read = settled_search(83.3, 0, True, hint=hint)
    assert code == 83
    assert len(read) <= 5


def test_search_in_a_window_keeps_the_edge_when_the_null_lies_outside():
    assert settled_search(60.5, 1, True, low=32, bits=4, start=40)[0] == 47
    assert settled_search(20.5, 1, True, low=32, bits=4, start=40)[0] == 32
    assert settled_search(20.5, 0, False, low=32, bits=4, start=40)[0] == 32
    assert settled_search(40.5, 0, True, low=32, bits=4, start=47)[0] == 40


# SEARCHES OF THE BENCH

def scripted_monitor(nulls, rising=True, per_code=0.007, threshold=0.001, drift=0.0):
    """A monitor whose settled inputs follow a line through the threshold at a null code in each chop state.

    The idle legs' bisection reads the threshold drift volts high in chop 0 and low in chop 1.
    """
    bench = monitor.Monitor.__new__(monitor.Monitor)
    bench.vdd = 1.8
    bench.inputs, bench.deviations, bench.per_code, bench.nulls, bench.delays = {}, {}, {}, {}, {}
    bench.plain_spacings = {}
    bench.commons, bench.thresholds = [], []
    bench.duty_codes = {phase: 32 for phase in ("i", "q", "ib", "qb")}
    bench.session = types.SimpleNamespace(log=io.StringIO())
    bench.reads = []
    bench.brackets = []

    def read(kind, subject, chop, code, skew=0.0, width=0.0):
        value = line(nulls[chop], chop, rising, per_code, threshold)(code)
        bench.reads.append((chop, code))
        bench.commons.append(0.8 if kind == "pair" else 0.86)
        bench.inputs.setdefault((kind, subject, chop, float(skew), float(width)), {})[code] = value
        return value

    def bracket(resolution, common, chop, centre=0.0, half=0.02):
        bench.brackets.append((resolution, common, chop))
        bench.idle_shift = -0.0017
        return threshold + (drift if chop == 0 else -drift), 4e-5

    bench.read = read
    bench.threshold_bracket = bracket
    return bench


def test_pair_search_reads_a_few_codes_in_each_chop_state():
    bench = scripted_monitor({0: 65.3, 1: 64.6})
    assert bench.read_pair("iq") == {"code_chop0": 65, "code_chop1": 64, "code": 65}
    assert len([read for read in bench.reads if read[0] == 0]) <= 3
    assert len([read for read in bench.reads if read[0] == 1]) <= 2
    assert bench.brackets == [(monitor.THRESHOLD_RESOLUTION_V, 0.8, 0), (monitor.THRESHOLD_RESOLUTION_V, 0.8, 1)]
    assert bench.nulls[("pair", "iq", 0, 0.0, 0.0)] == pytest.approx(65.3)


def test_pair_search_of_the_falling_pair_and_the_chop_window():
    bench = scripted_monitor({0: 63.4, 1: 62.9}, rising=False)
    assert bench.read_pair("qbi") == {"code_chop0": 63, "code_chop1": 62, "code": 63}
    window = scripted_monitor({0: 40.5, 1: 60.5})
    assert window.read_pair("iq", around=38) == {"code_chop0": 40, "code_chop1": 47, "code": 44}


def test_duty_search_loads_the_mean_code():
    bench = scripted_monitor({0: 7.6, 1: 9.2}, rising=False)
    assert bench.calibrate_duty("q") == 9
    assert bench.duty_codes["q"] == 9 and bench.duty_codes["i"] == 32


def test_threshold_is_taken_at_the_common_mode_of_the_first_readings():
    bench = scripted_monitor({0: 7.6, 1: 9.2}, rising=False)
    bench.calibrate_duty("i")
    bench.read_pair("qbi")
    assert [bracket[1:] for bracket in bench.brackets] == [(pytest.approx(0.86), 0), (pytest.approx(0.86), 1)]


def test_threshold_is_measured_once_in_each_chop_state():
    bench = scripted_monitor({0: 65.3, 1: 64.6})
    bench.read_pair("iq")
    bench.read_pair("iq", 10.0)
    assert len(bench.brackets) == 2


@pytest.mark.parametrize("drift", [0.001, -0.001])
def test_searches_take_the_mean_of_the_idle_thresholds(drift):
    bench = scripted_monitor({0: 64.9, 1: 64.9}, drift=drift)
    assert bench.read_pair("iq") == {"code_chop0": 64, "code_chop1": 64, "code": 65}
    assert bench.comparator_threshold() == pytest.approx(0.001)


def test_expected_deviation_from_the_readings_so_far():
    bench = scripted_monitor({0: 64.0, 1: 64.0})
    assert bench._expected("pair", "iq", 70, 0.0, 0.0) == pytest.approx(6 * monitor.NOMINAL_STEP_DEG)
    assert bench._expected("pair", "qbi", 70, 0.0, 0.0) == pytest.approx(-6 * monitor.NOMINAL_STEP_DEG)
    assert bench._expected("pair", "iq", 64, 0.0, 0.4) == pytest.approx(0.72)
    assert bench._expected("duty", "i", 36, 0.0, 0.0) == pytest.approx(-4 * monitor.NOMINAL_DUTY_STEP_PCT)
    bench.deviations[("pair", "iq", 0.0, 0.0)] = {64: 0.1, 65: 0.5}
    assert bench._expected("pair", "iq", 40, 10.0, 0.0) == pytest.approx(0.1 - 24 * 0.4 + 10.0)
    bench.deviations = {("pair", "iq", -10.0, 0.0): {90: -0.2}}
    assert bench._expected("pair", "iq", 92, -10.0, 0.0) == pytest.approx(-0.2 + 2 * monitor.NOMINAL_STEP_DEG)


# CODE PREDICTION

def read_monitor(per_code_deg=0.45, nulls=None):
    bench = scripted_monitor({0: 64.0, 1: 64.0})
    bench.deviations = {("pair", "iq", 0.0, 0.0): {63: -0.4 - per_code_deg * 0.2, 64: -0.4 + per_code_deg * 0.8},
                        ("pair", "iq", 0.0, 0.4): {70: 3.0}, ("pair", "qib", 0.0, 0.0): {10: 9.0, 11: 8.0}}
    bench.nulls = nulls if nulls is not None else {("pair", "iq", 0, 0.0, 0.0): 63.2, ("pair", "iq", 1, 0.0, 0.0): 80.0,
                                                   ("pair", "qib", 0, 0.0, 0.0): 10.0}
    return bench


def test_predicted_null_moves_the_known_null_by_the_skew_both_signs():
    assert read_monitor().predicted_null("iq", -10.0) == 85
    assert read_monitor().predicted_null("iq", 10.0) == 40
    assert read_monitor(-0.45).predicted_null("iq", -10.0) == 40
    assert read_monitor(0.9).predicted_null("iq", 10.0) == 52


def test_predicted_null_follows_the_chain_delays_once_timed():
    # Q's chain: 3 ps a code below 64 and 2 ps a code from 64 up, so 10 deg (34.7 ps) moves
    # the null 11.6 codes down but 17.4 codes up; with falling edges 1 ps later.
    bench = read_monitor()
    def delay(code):
        return 0.9e-9 + (3e-12 * (code - 64) if code < 64 else 2e-12 * (code - 64))
    for phase, code in (("i", 7), ("i", 8), ("q", 31), ("q", 32), ("ib", 63), ("ib", 64), ("qb", 95), ("qb", 96)):
        bench.delays[(phase, code)] = (delay(code), delay(code) + 1e-12)
    step = 10.0 / 360 * PERIOD
    assert bench.predicted_null("iq", 10.0) == math.floor(63.2 - step / 3e-12)
    assert bench.predicted_null("iq", -10.0) == math.floor(64 + (step - 0.8 * 3e-12) / 2e-12)
    # Qb-I trims Qb, the early phase of that pair, so the null moves the other way.
    bench.nulls[("pair", "qbi", 0, 0.0, 0.0)] = 64.5
    assert bench.predicted_null("qbi", 10.0) == math.floor(64 + (step + 0.5 * 2e-12) / 2e-12)
    bench.delays = {key: (value[0], None) for key, value in bench.delays.items()}
    assert bench.predicted_null("iq", -10.0) == 85


def test_predicted_null_from_the_nearest_skew_is_clamped_and_needs_a_search():
    bench = read_monitor()
    bench.nulls[("pair", "iq", 0, -10.0, 0.0)] = 85.5
    bench.deviations[("pair", "iq", -10.0, 0.0)] = {85: -0.5, 86: -0.1}
    assert bench.predicted_null("iq", -12.0) == 85 + 4
    assert read_monitor().predicted_null("iq", 60.0) == 0
    assert read_monitor().predicted_null("iq", -60.0) == 127
    step = monitor.NOMINAL_STEP_DEG
    assert read_monitor(nulls={}).predicted_null("iq", 10.0) == math.floor(64 - 10.0 / step)
    assert read_monitor(nulls={}).predicted_null("qbi", 0.0) == 64
    assert read_monitor(nulls={}).predicted_null("qbi", -3.0) == math.floor(64 - 3.0 / step)


def test_predicted_null_before_any_search_adds_the_spacing_of_the_duty_readings():
    # A sample 8.5 deg short on I-Q at the centre codes needs 18.5 deg of trim at -10 deg.
    step = monitor.NOMINAL_STEP_DEG
    bench = read_monitor(nulls={})
    bench.plain_spacings = {"iq": 81.5, "qbi": 92.0}
    assert bench.predicted_null("iq", -10.0) == math.floor(64 + 18.5 / step)
    assert bench.predicted_null("iq", 10.0) == math.floor(64 - 1.5 / step)
    assert bench.predicted_null("qbi", 0.0) == math.floor(64 + 2.0 / step)


def test_expected_input_change_a_code_takes_the_sign_of_chop_and_trim():
    bench = scripted_monitor({0: 64.0, 1: 64.0})
    nominal = monitor.NOMINAL_STEP_DEG * monitor.NOMINAL_GAIN_V_PER_DEG
    assert bench._per_code("pair", 0, True) == pytest.approx(nominal)
    assert bench._per_code("pair", 1, True) == pytest.approx(-nominal)
    assert bench._per_code("pair", 0, False) == pytest.approx(-nominal)
    bench.per_code = {"pair": [0.010, 0.012]}
    assert bench._per_code("pair", 1, False) == pytest.approx(0.011)
    assert bench._per_code("duty", 0, False) == pytest.approx(
        -monitor.NOMINAL_DUTY_STEP_PCT * monitor.NOMINAL_GAIN_V_PER_PCT)


# STEP TABLE RUNS

def delay_monitor(delay_at):
    """A monitor whose edge runs give each phase's chain a rising delay of delay_at(phase, code) after its own
    source, with a falling edge 10 ps later."""
    bench = scripted_monitor({0: 64.0, 1: 64.0})
    bench.delays, bench.stops = {}, []
    bench._pair_settings = lambda *args: {}

    def edge_run(changes, stop, step):
        codes = {phase: sum(value << int(name[len(phase) + 1:]) for name, value in changes.items()
                            if name[:len(phase) + 1] == f"s{phase}" and name[len(phase) + 1:].isdigit())
                 for phase in monitor_chain.PHASES}
        bench.stops.append((codes, stop))
        t = np.arange(0.0, stop, 1e-12)
        data = {}
        for phase, code in codes.items():
            source = 0.2e-9 + PERIOD * monitor_chain.NOMINAL_DEG[phase] / 360 + 37.5e-12 + delay_at(phase, code)
            position = np.mod(t - source + 10e-12, PERIOD)
            rise = np.clip(position / 20e-12, 0, 1)
            fall = np.clip((position - PERIOD / 2 - 10e-12) / 20e-12, 0, 1)
            data[f"v(ph_{phase})"] = 1.8 * (rise - fall) * (t >= source - 10e-12)
        return t, data
    bench.edge_run = edge_run
    return bench


def test_delay_runs_end_a_margin_past_the_nearest_code():
    bench = delay_monitor(lambda phase, code: 0.9e-9 + code * 2e-12)
    rise, fall = bench.delays_at({"q": 16}, falling=True)["q"]
    assert rise == pytest.approx(0.932e-9, abs=1.5e-12) and fall == pytest.approx(0.942e-9, abs=1.5e-12)
    first_rise = 0.2e-9 + PERIOD / 4 + 37.5e-12
    assert bench.stops[-1][1] == pytest.approx(first_rise + PERIOD / 2 + 4 * PERIOD + monitor.DELAY_REACH_S)
    rise, fall = bench.delays_at({"q": 20})["q"]
    assert rise == pytest.approx(0.940e-9, abs=1.5e-12) and fall is None
    assert bench.stops[-1][1] == pytest.approx(first_rise + 4 * PERIOD + 0.942e-9 + monitor.DELAY_MARGIN_S
                                               + 4 * monitor.DELAY_PER_CODE_S)
    assert bench.delays_at({"q": 20}, falling=True)["q"][1] == pytest.approx(0.950e-9, abs=1.5e-12)
    assert len(bench.stops) == 3
    bench.delays_at({"q": 20})
    assert len(bench.stops) == 3


def test_delays_of_four_chains_in_one_run_end_after_the_latest_phase():
    bench = delay_monitor(lambda phase, code: 0.9e-9 + code * 2e-12 + (5e-12 if phase == "ib" else 0.0))
    found = bench.delays_at({"i": 7, "q": 15, "ib": 31, "qb": 47})
    assert len(bench.stops) == 1
    assert found["i"][0] == pytest.approx(0.914e-9, abs=1.5e-12)
    assert found["ib"][0] == pytest.approx(0.967e-9, abs=1.5e-12)
    assert found["qb"][0] == pytest.approx(0.994e-9, abs=1.5e-12)
    first_qb = 0.2e-9 + PERIOD * 3 / 4 + 37.5e-12
    assert bench.stops[-1][1] == pytest.approx(first_qb + 4 * PERIOD + monitor.DELAY_REACH_S)
    assert bench.stops[-1][0] == {"i": 7, "q": 15, "ib": 31, "qb": 47}


def test_step_table_known_steps_on_each_chain_and_a_lost_edge_fails():
    def delay_at(phase, code):
        return 0.9e-9 + code * 2e-12 + (1e-12 if code >= 64 else 0.0) + (3e-12 if phase == "qb" else 0.0)
    bench = delay_monitor(delay_at)
    steps = bench.step_table()
    assert len(bench.stops) == 5
    assert sorted(steps) == [8, 16, 17, 32, 33, 48, 49, 64, 65, 80, 96, 112]
    assert steps[17] == pytest.approx(2e-12, abs=1e-13) and steps[65] == pytest.approx(2e-12, abs=1e-13)
    assert steps[8] == pytest.approx(2e-12, abs=1e-13) and steps[64] == pytest.approx(3e-12, abs=1e-13)
    assert steps[48] == pytest.approx(2e-12, abs=1e-13) and steps[96] == pytest.approx(2e-12, abs=1e-13)
    assert bench.delays[("q", 16)][1] is not None and bench.delays[("q", 112)][1] is not None
    # A step of the other sign keeps its sign, so the bench's largest magnitude sees it.
    falling = delay_monitor(lambda phase, code: 0.9e-9 + code * 2e-12 - (4e-12 if code == 80 else 0.0))
    assert falling.step_table()[80] == pytest.approx(-2e-12, abs=1e-13)
    # Bit 0 at twice its weight shows in the odd codes and takes the carries to zero.
    heavy = delay_monitor(lambda phase, code: 0.9e-9 + code * 2e-12 + (2e-12 if code % 2 else 0.0))
    steps = heavy.step_table()
    assert [steps[code] for code in (17, 33, 49, 65)] == pytest.approx([4e-12] * 4, abs=1e-13)
    assert [steps[code] for code in (8, 16, 64, 112)] == pytest.approx([0.0] * 4, abs=1e-13)
    short = delay_monitor(lambda phase, code: 0.9e-9 if code < 100 else 2.5e-9)
    short.delays_at({"q": 99})
    with pytest.raises(ValueError):
        short.delays_at({"q": 100})


def test_chop_shift_from_the_same_subject_else_the_same_kind():
    bench = scripted_monitor({0: 64.0, 1: 64.0})
    assert bench.chop_shift("pair", "iq") == 0.0
    bench.nulls = {("pair", "iq", 0, -10.0, 0.0): 113.9, ("pair", "iq", 1, -10.0, 0.0): 104.6,
                   ("duty", "i", 0, 0.0, 0.0): 52.6, ("duty", "i", 1, 0.0, 0.0): 49.9,
                   ("pair", "qib", 0, 0.0, 0.0): 64.2, ("pair", "qib", 1, 0.0, 0.0): 66.2,
                   ("pair", "ibqb", 0, 0.0, 0.0): 60.0}
    assert bench.chop_shift("pair", "iq") == pytest.approx(-9.3)
    assert bench.chop_shift("pair", "qib") == pytest.approx(2.0)
    assert bench.chop_shift("pair", "qbi") == pytest.approx((-9.3 + 2.0) / 2)
    assert bench.chop_shift("duty", "q") == pytest.approx(-2.7)


def test_chop_1_search_starts_at_the_null_moved_by_the_earlier_searches():
    bench = scripted_monitor({0: 59.6, 1: 51.2})
    bench.nulls = {("pair", "iq", 0, -10.0, 0.0): 113.9, ("pair", "iq", 1, -10.0, 0.0): 105.5}
    result = bench.read_pair("iq", 10.0, around=59)
    assert result["code_chop0"] == 59 and result["code_chop1"] == 51
    chop1 = [code for chop, code in bench.reads if chop == 1]
    assert chop1[0] == 51 and len(chop1) == 2


def test_duty_shift_search_starts_where_the_equal_skew_would_put_the_null():
    bench = scripted_monitor({0: 62.3, 1: 62.3})
    bench.nulls = {("pair", "iq", 0, 0.0, 0.0): 64.24}
    bench.deviations = {("pair", "iq", 0.0, 0.0): {64: -0.09, 65: 0.29}}
    bench.spacing = lambda pair, code, skew=0.0, width=0.0: (90.0 - 0.38 * (code - 64.24) + 1.8 * width, 90.0, 50.0, 50.4)
    bench.reading = lambda pair, result, skew=0.0, width=0.0: (0.0, result["chopped"])
    plain = {"code_chop0": 64, "code_chop1": 64, "code": 65, "chopped": 0.0}
    bench.duty_shift(plain, "iq", 0.4)
    assert bench.reads[0] == (0, 62)
    assert len([read for read in bench.reads if read[0] == 0]) == 2


def test_spacing_gain_fits_the_codes_around_each_plain_i_q_null_of_chop_0():
    bench = scripted_monitor({0: 64.0, 1: 64.0})
    # I-Q at skew 0 and -10: a far code on the way, then the two codes around the null.
    bench.inputs = {("pair", "iq", 0, 0.0, 0.0): {64: -0.0024, 65: 0.0096, 70: 0.090},
                    ("pair", "iq", 0, -10.0, 0.0): {89: -0.006, 90: 0.006},
                    ("pair", "iq", 1, 0.0, 0.0): {64: 0.5, 65: -0.5},
                    ("pair", "qib", 0, 0.0, 0.0): {63: 0.3, 64: 0.4},
                    ("pair", "iq", 0, 0.0, 0.4): {61: 0.2, 62: 0.3}}
    bench.deviations = {("pair", "iq", 0.0, 0.0): {64: -0.1, 65: 0.4, 70: 2.0},
                        ("pair", "iq", -10.0, 0.0): {89: -0.25, 90: 0.25},
                        ("pair", "qib", 0.0, 0.0): {63: 0.0, 64: 1.0}, ("pair", "iq", 0.0, 0.4): {61: 0.0, 62: 0.4}}
    bench.nulls = {("pair", "iq", 0, 0.0, 0.0): 64.2, ("pair", "iq", 0, -10.0, 0.0): 89.5,
                   ("pair", "iq", 1, 0.0, 0.0): 64.5, ("pair", "qib", 0, 0.0, 0.0): 63.5,
                   ("pair", "iq", 0, 0.0, 0.4): 61.5}
    assert bench.spacing_gain() == pytest.approx(0.024)
    bench.nulls = {("pair", "iq", 0, 0.0, 0.0): 64.2}
    assert bench.spacing_gain() == pytest.approx(0.024)
    # Unequal slopes of two searches are averaged, in either order.
    bench.inputs[("pair", "iq", 0, -10.0, 0.0)] = {89: -0.008, 90: 0.008}
    bench.nulls = {("pair", "iq", 0, 0.0, 0.0): 64.2, ("pair", "iq", 0, -10.0, 0.0): 89.5}
    assert bench.spacing_gain() == pytest.approx(0.028)
    bench.nulls = dict(reversed(list(bench.nulls.items())))
    assert bench.spacing_gain() == pytest.approx(0.028)
    bench.nulls = {("pair", "iq", 1, 0.0, 0.0): 64.5}
    with pytest.raises(ValueError):
        bench.spacing_gain()
