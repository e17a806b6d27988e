import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import needs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import stepresponse  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import run  # noqa: E402

needs_icarus = needs("iverilog")

F_REF = 100e6
T_REF = 1 / F_REF
STEP_S = 0.2e-9
R, C, C3 = 7.5e3, 40e-12, 1.2e-12
LOOP_GAIN = 2500.0                    # Icp Kvco / N, A Hz/V
CYCLES = 41                           # 0.4 us


# LOOP OF KNOWN GAIN

def loop(gain=1.0, offset_s=0.0, step_s=STEP_S, cycles=CYCLES):
    """Phase error at each reference edge of a type-II pump loop with the R-C-C3 filter.

    Each reference edge puts the charge of one pump pulse, Icp times the error less the static offset, on
    C3 at once, and the ring's frequency follows vctrl over the cycle. gain scales Icp.
    """
    tau = R * C * C3 / (C + C3)
    decay = math.exp(-T_REF / tau)
    shift = held = 0.0                 # divided-clock frequency offset from C3 and C, Hz
    error = step_s
    errors = []
    for _ in range(cycles):
        errors.append(error)
        shift += LOOP_GAIN * gain * (error - offset_s) / C3
        final = (C3 * shift + C * held) / (C + C3)
        area = final * T_REF + (shift - final) * tau * (1 - decay)
        shift, held = final + (shift - final) * decay, final - (shift - final) * C3 / C * decay
        error -= area / F_REF
    return np.arange(cycles) * T_REF, np.array(errors)


def loop_model(factor):
    return loop(gain=factor)


def ramp(end_s, cycles=CYCLES, bump_s=0.0, bumped=(), edge=None):
    """Error falling in a straight line from the step to zero at end_s and staying there."""
    t = np.arange(cycles) * T_REF
    e = np.interp(t, [0, end_s, 1], [STEP_S, 0, 0])
    e[list(bumped)] += bump_s
    if edge is not None:
        e[edge[0]] = edge[1]
    return t, e


# KNOWN ANSWERS

def test_identical_responses_read_zero():
    result = stepresponse.compare(*loop(), STEP_S, loop_model)
    assert result["model_error"] == 0
    assert result["gain_fit"] == 1.0
    assert result["settled_phase"] == result["model_settled_phase"]


def test_each_response_is_taken_about_its_own_settled_phase():
    t, e = loop()
    result = stepresponse.compare(t, e + 5e-12, STEP_S, lambda factor: (t, loop(factor)[1] - 5e-12))
    assert result["model_error"] == pytest.approx(0, abs=1e-9)
    settled = np.mean(e[-20:])
    assert result["settled_phase"] == pytest.approx(settled + 5e-12, abs=1e-16)
    assert result["model_settled_phase"] == pytest.approx(settled - 5e-12, abs=1e-16)


@pytest.mark.parametrize("offset_s", [3e-12, -3e-12])
@pytest.mark.parametrize("gain", [0.75, 1.25])
def test_a_loop_gain_a_quarter_off_fails(gain, offset_s):
    result = stepresponse.compare(*loop(gain, offset_s), STEP_S, loop_model)
    assert result["model_error"] > 0.2
    assert result["gain_fit"] == pytest.approx(gain, rel=0.03)


@pytest.mark.parametrize("offset_s", [3e-12, 0.0, -3e-12])
@pytest.mark.parametrize("gain", [0.9, 1.1])
def test_a_loop_gain_a_tenth_off_passes(gain, offset_s):
    result = stepresponse.compare(*loop(gain, offset_s), STEP_S, loop_model)
    assert result["model_error"] < 0.2
    assert result["gain_fit"] == pytest.approx(gain, rel=0.03)


def test_rms_share_known_answer():
    # A 10 ps bump on 10 of the 31 window edges against a ramp over 11 edges:
    # 10 sqrt(10 / 31) over 200 sqrt(3.85 / 31).
    result = stepresponse.compare(*ramp(100e-9), STEP_S,
                                  lambda factor: ramp(100e-9 / factor, bump_s=10e-12, bumped=range(11, 21)))
    assert result["rms_share"] == pytest.approx(10 * math.sqrt(10) / (200 * math.sqrt(3.85)), rel=1e-6)
    assert result["crossing_difference"] == pytest.approx(0, abs=1e-9)
    assert result["gain_fit"] == 1.0
    assert result["model_error"] == result["rms_share"]


def test_crossing_known_answer_in_both_orders():
    # Ramps ending at 105 and 84 ns cross 10 % at 94.5 and 75.6 ns, between edges.
    result = stepresponse.compare(*ramp(105e-9), STEP_S, lambda factor: ramp(84e-9 / factor))
    assert result["crossing_time"] == pytest.approx(94.5e-9, rel=1e-9)
    assert result["model_crossing_time"] == pytest.approx(75.6e-9, rel=1e-9)
    assert result["crossing_difference"] == pytest.approx(0.2, rel=1e-9)
    assert result["gain_fit"] == pytest.approx(0.8, rel=0.01)
    swapped = stepresponse.compare(*ramp(84e-9), STEP_S, lambda factor: ramp(105e-9 / factor))
    assert swapped["crossing_difference"] == pytest.approx(0.25, rel=1e-9)
    assert swapped["gain_fit"] == pytest.approx(1.25, rel=0.01)


def test_a_negative_step_reads_as_a_positive_one():
    t, e = loop()
    plain = stepresponse.compare(t, e, STEP_S, lambda factor: loop(1.1 * factor))
    mirrored = stepresponse.compare(t, -e, -STEP_S, lambda factor: (t, -loop(1.1 * factor)[1]))
    for name in ("rms_share", "crossing_difference", "gain_fit"):
        assert mirrored[name] == pytest.approx(plain[name], rel=1e-9)


@pytest.mark.parametrize("worst", ["rms", "crossing", "gain"])
def test_the_model_error_is_the_worst_figure(worst):
    if worst == "rms":
        transistor, simulate = ramp(100e-9), lambda f: ramp(100e-9 / f, bump_s=20e-12, bumped=range(11, 21))
    elif worst == "crossing":
        # one edge of the model drops below 10 % early
        transistor, simulate = ramp(105e-9), lambda f: ramp(105e-9 / f, edge=(9, 10e-12))
    else:
        transistor, simulate = loop(0.75), loop_model
    result = stepresponse.compare(*transistor, STEP_S, simulate)
    figures = {"rms": result["rms_share"], "crossing": result["crossing_difference"], "gain": result["gain_figure"]}
    others = [value for name, value in figures.items() if name != worst]
    assert result["worst"] == worst
    assert result["model_error"] == figures[worst] > max(others) + 0.02


def test_gain_fit_finds_a_known_factor_within_its_budget():
    calls = []

    def misfit(factor):
        calls.append(factor)
        return math.log(factor / 1.3) ** 2

    factor, tried = stepresponse.fit_gain(misfit)
    assert factor == pytest.approx(1.3, rel=0.01)
    assert len(calls) == len(tried) <= stepresponse.GRID_RUNS + stepresponse.REFINE_RUNS


def test_gain_fit_stops_at_the_bound():
    factor, _ = stepresponse.fit_gain(lambda factor: 1 / factor)
    assert factor == pytest.approx(stepresponse.GAIN_HIGH)
    result = stepresponse.compare(*loop(3.0), STEP_S, loop_model)
    assert result["gain_at_bound"] and result["model_error"] >= 1.0


def test_printed_figures_are_named_in_percent_and_ps():
    names = dict(stepresponse.figures(stepresponse.compare(*loop(1.1, 3e-12), STEP_S, loop_model)))
    assert {"model_error_pct", "model_rms_pct", "model_crossing_pct", "model_gain_pct", "model_gain_fit",
            "settled_phase_ps", "model_settled_phase_ps", "overshoot_pct", "settling_10pct_us"} <= set(names)
    assert names["model_error_pct"] == max(names["model_rms_pct"], names["model_crossing_pct"],
                                           names["model_gain_pct"])
    assert names["model_gain_fit"] == pytest.approx(1.1, rel=0.03)
    assert 1 < names["settled_phase_ps"] - names["model_settled_phase_ps"] < 6


# FAILURES

def exponential(tau_s, cycles=CYCLES):
    t = np.arange(cycles) * T_REF
    return t, STEP_S * np.exp(-t / tau_s)


def test_a_response_that_never_falls_below_a_tenth_fails():
    # About its mean over 0.4 to 0.6 us (10.5 ps) a 160 ns decay is still 10.8 % of the step at 0.3 us.
    slow = exponential(160e-9, cycles=61)
    with pytest.raises(ValueError, match="stays above"):
        stepresponse.compare(*slow, STEP_S, lambda factor: slow)
    with pytest.raises(ValueError, match="stays above"):
        stepresponse.compare(*loop(cycles=61), STEP_S, lambda factor: slow)


def test_a_response_that_has_not_settled_fails():
    # About its own mean over its last 20 edges a 2 us decay falls below 10 % of the step within 0.3 us.
    slow = exponential(2e-6)
    with pytest.raises(ValueError, match="not settled"):
        stepresponse.compare(*slow, STEP_S, loop_model)
    with pytest.raises(ValueError, match="not settled"):
        stepresponse.compare(*loop(), STEP_S, lambda factor: slow)


def garbled(case):
    t, e = loop()
    if case == "nan":
        e = e.copy()
        e[12] = np.nan
    elif case == "lengths":
        e = e[:-1]
    elif case == "short":
        t, e = t[:26], e[:26]
    elif case == "unordered":
        t = t.copy()
        t[[5, 6]] = t[[6, 5]]
    elif case == "late start":
        t = t + 5e-9
    elif case == "wrong step":
        e = e * 0.5
    elif case == "gap":
        t = np.delete(t, 7)
        e = np.delete(e, 7)
    elif case == "empty":
        t, e = [], []
    return t, e


CASES = ["nan", "lengths", "short", "unordered", "late start", "wrong step", "gap", "empty"]


@pytest.mark.parametrize("case", CASES)
def test_a_garbled_transistor_response_fails(case):
    with pytest.raises(ValueError):
        stepresponse.compare(*garbled(case), STEP_S, loop_model)


@pytest.mark.parametrize("case", CASES)
def test_a_garbled_model_response_fails(case):
    with pytest.raises(ValueError):
        stepresponse.compare(*loop(), STEP_S, lambda factor: garbled(case))


def test_a_missing_model_response_fails():
    with pytest.raises(ValueError, match="not \\(t, e\\)"):
        stepresponse.compare(*loop(), STEP_S, lambda factor: None)


def test_a_model_run_shorter_than_the_transistor_run_fails():
    with pytest.raises(ValueError, match="model run ends"):
        stepresponse.compare(*loop(cycles=60), STEP_S, loop_model)


@pytest.mark.parametrize("step", [0.0, math.nan])
def test_a_step_that_is_not_a_number_fails(step):
    with pytest.raises(ValueError):
        stepresponse.compare(*loop(), step, loop_model)


def test_a_misfit_that_is_not_finite_fails():
    with pytest.raises(ValueError):
        stepresponse.fit_gain(lambda factor: math.nan)


# LOCK TIME

def test_lock_time_known_answer():
    t = np.arange(60) * T_REF
    e = np.full(60, 5e-12)
    e[:12] = 30e-12
    assert stepresponse.lock_time(t, e) == pytest.approx(t[12 + 19])
    e[25] = -21e-12
    assert stepresponse.lock_time(t, e) == pytest.approx(t[26 + 19])


def test_lock_time_keeps_the_settled_offset():
    t = np.arange(60) * T_REF
    e = np.full(60, 25e-12)
    with pytest.raises(ValueError, match="fewer than 20"):
        stepresponse.lock_time(t, e)
    assert stepresponse.lock_time(t, e - 10e-12) == t[19]


def test_lock_time_of_the_loop():
    t, e = loop(cycles=100)
    locked = stepresponse.lock_time(t, e)
    entry = t[np.flatnonzero(np.abs(e) > 20e-12)[-1] + 1]
    assert locked == pytest.approx(entry + 19 * T_REF)
    # its undershoot stays beyond 20 ps up to 0.3 us
    assert entry == pytest.approx(0.31e-6)


def test_lock_time_of_a_garbled_response_fails():
    with pytest.raises(ValueError):
        stepresponse.lock_time(*garbled("nan"))


# MODEL RUNS

def test_model_step_refuses_a_bad_factor_or_missing_currents(tmp_path):
    params = run.read_params(ROOT / "tests" / "cases" / "model_step_params.txt")
    with pytest.raises(ValueError):
        stepresponse.model_step(params, 8, 3, 5, 1.0, 0.0, STEP_S, 10, tmp_path, factor=0.0)
    del params["icp_a_n7"]
    with pytest.raises(run.ModelError, match="icp_a_n7"):
        stepresponse.model_step(params, 8, 3, 5, 1.0, 0.0, STEP_S, 10, tmp_path)


@needs_icarus
def test_model_step_scales_every_pump_current(tmp_path):
    params = run.read_params(ROOT / "tests" / "cases" / "model_step_params.txt")
    corrections = {}
    for factor in (1.0, 2.0):
        t, e = stepresponse.model_step(params, 8, 3, 5, 1.0, 0.0, STEP_S, 3, tmp_path, factor=factor)
        corrections[factor] = e[0] - e[1]
        written = run.read_params(tmp_path / f"pump_x{factor:.6f}" / "params.txt")
        for name in stepresponse.PUMP_NAMES:
            assert written[name] == pytest.approx([factor * value for value in params[name]])
        assert written["filter_c3_f"] == params["filter_c3_f"]
    assert corrections[1.0] > 20e-12
    assert corrections[2.0] / corrections[1.0] == pytest.approx(2.0, rel=0.1)
