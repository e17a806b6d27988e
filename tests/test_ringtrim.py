import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import ringtrim  # noqa: E402

F_OUT = 800e6
PERIOD = 1 / F_OUT
VDD = 1.8
GUESS = {"rise_skew": 0.35, "duty_duty": -0.15, "rise_duty": 0.54, "duty_skew": -0.035}


# SIGNALS OF KNOWN ANSWER

def clock(t, duty, delay, ramp=50e-12):
    """Trapezoid clock with mid-swing rising edges at delay + k period and duty as a fraction."""
    phase = np.mod(t - delay, PERIOD)
    up = np.clip((phase + ramp / 2) / ramp, 0, 1)
    down = np.clip((phase - duty * PERIOD + ramp / 2) / ramp, 0, 1)
    late = np.clip((phase - PERIOD + ramp / 2) / ramp, 0, 1)
    return VDD * (up - down + late)


def phases(lags_deg, duties, clock_delay=0.21e-9, stop=12e-9):
    """Time and waveforms of the divider clock and the four spine phases."""
    t = np.arange(0, stop, 1e-12)
    data = {"v(clk)": clock(t, 0.5, clock_delay)}
    for name, lag, duty in zip(("phi", "phq", "phib", "phqb"), lags_deg, duties):
        data[f"v({name})"] = clock(t, duty, clock_delay + lag / 360 * PERIOD)
    return t, data


def run(duty_codes, skew_codes, spread, duty):
    names = ringtrim.PHASES
    return {"duty_codes": dict(zip(names, duty_codes)), "skew_codes": dict(zip(names, skew_codes)),
            "rise_spread": dict(zip(names, spread)), "duty": dict(zip(names, duty))}


# LAG AND SPREAD

def test_lag_known_answer_and_wrap():
    reference = 0.1e-9 + np.arange(12) * PERIOD
    lags = ringtrim.lag_deg(reference, {"q": reference + 0.25 * PERIOD, "qb": reference + 0.75 * PERIOD})
    assert lags["q"] == pytest.approx(90.0, abs=1e-9)
    assert lags["qb"] == pytest.approx(270.0, abs=1e-9)
    # Edges that land just before and just after the reference from cycle to cycle average to zero.
    jitter = np.where(np.arange(12) % 2, 1e-12, -1e-12)
    lag = ringtrim.lag_deg(reference, {"i": reference + jitter})["i"]
    assert ringtrim.wrap_deg(lag) == pytest.approx(0.0, abs=1e-6)


def test_lag_removes_shared_drift():
    # Every output moves 0.5 deg a ns against the reference. The lags are read at one instant, so
    # phases that sit late in the cycle gain nothing over early ones.
    reference = np.arange(14) * PERIOD
    drift = 0.5e9 / 360 * PERIOD
    lags = {"i": 300.0, "q": 30.0, "ib": 120.0, "qb": 210.0}
    edges = {}
    for phase, lag in lags.items():
        times = reference + lag / 360 * PERIOD
        edges[phase] = times + drift * times
    measured = ringtrim.lag_deg(reference, edges)
    middle = reference[-1] / 2
    shift = 0.5e9 * middle
    for phase, lag in lags.items():
        assert ringtrim.wrap_deg(measured[phase] - lag - shift) == pytest.approx(0.0, abs=0.01), phase


def test_lag_rejects_bad_edges():
    reference = np.arange(12) * PERIOD
    with pytest.raises(ValueError):
        ringtrim.lag_deg(reference, {"i": np.arange(12) * PERIOD * 1.05})
    with pytest.raises(ValueError):
        ringtrim.lag_deg(reference, {"i": [1e-9]})
    with pytest.raises(ValueError):
        ringtrim.lag_deg(reference, {"i": [2e-9, 1e-9, 3e-9]})
    with pytest.raises(ValueError):
        ringtrim.lag_deg(reference, {"i": [1e-9, np.nan, 3e-9]})
    with pytest.raises(ValueError):
        ringtrim.lag_deg([1e-9], {"i": reference})


def test_spread_known_answer_and_swapped_phases():
    lag = {"i": 10.0, "q": 101.0, "ib": 190.0, "qb": 279.0}
    spread = ringtrim.spread_deg(lag)
    assert [spread[p] for p in ringtrim.PHASES] == pytest.approx([0.0, 1.0, 0.0, -1.0], abs=1e-9)
    # I and Q swapped put both far from their places.
    swapped = ringtrim.spread_deg({"i": 101.0, "q": 10.0, "ib": 190.0, "qb": 279.0})
    assert min(abs(swapped["i"] - swapped["q"]), abs(swapped["ib"] - swapped["q"])) > 45


# EDGE FIGURES

def test_edge_figures_known_answer():
    lags = (30.0, 121.0, 209.5, 300.0)
    t, data = phases(lags, (0.49, 0.50, 0.512, 0.50))
    figures = ringtrim.edge_figures(t, data, VDD)
    assert figures["spacing"] == pytest.approx((91.0, 88.5, 90.5, 90.0), abs=0.01)
    assert [figures["duty"][p] for p in ringtrim.PHASES] == pytest.approx([49.0, 50.0, 51.2, 50.0], abs=0.01)
    assert figures["freq"] == pytest.approx(F_OUT, rel=1e-6)
    rise = [figures["rise_spread"][p] for p in ringtrim.PHASES]
    assert rise == pytest.approx([-0.125, 0.875, -0.625, -0.125], abs=0.01)
    # A falling edge sits 3.6 deg a percent of duty away from its rising edge.
    duties = np.array([49.0, 50.0, 51.2, 50.0])
    fall = np.array([figures["fall_spread"][p] for p in ringtrim.PHASES])
    assert fall - np.array(rise) == pytest.approx(3.6 * (duties - duties.mean()), abs=0.02)


def test_edge_figures_rejects_swapped_i_and_q():
    t, data = phases((30.0, 120.0, 210.0, 300.0), (0.5, 0.5, 0.5, 0.5))
    data["v(phi)"], data["v(phq)"] = data["v(phq)"], data["v(phi)"]
    with pytest.raises(ValueError):
        ringtrim.edge_figures(t, data, VDD)


def test_edge_figures_rejects_missing_or_garbled_node():
    t, data = phases((30.0, 120.0, 210.0, 300.0), (0.5, 0.5, 0.5, 0.5))
    missing = dict(data)
    del missing["v(phqb)"]
    with pytest.raises(KeyError):
        ringtrim.edge_figures(t, missing, VDD)
    stuck = dict(data)
    stuck["v(phib)"] = np.zeros_like(t)
    with pytest.raises(ValueError):
        ringtrim.edge_figures(t, stuck, VDD)
    garbled = dict(data)
    garbled["v(phq)"] = garbled["v(phq)"].copy()
    garbled["v(phq)"][5000] = np.nan
    with pytest.raises(ValueError):
        ringtrim.edge_figures(t, garbled, VDD)


def test_toggling_finds_a_held_output():
    t, data = phases((30.0, 120.0, 210.0, 300.0), (0.5, 0.5, 0.5, 0.5))
    assert ringtrim.toggling(t, data, VDD)
    held = dict(data)
    held["v(phib)"] = np.where(t < 4e-9, VDD, data["v(phib)"])
    assert not ringtrim.toggling(t, held, VDD)
    late = dict(data)
    late["v(phqb)"] = np.where(t > 9e-9, 0.0, data["v(phqb)"])
    assert not ringtrim.toggling(t, late, VDD)
    with pytest.raises(KeyError):
        ringtrim.toggling(t, {"v(clk)": data["v(clk)"]}, VDD)


# STEPS AND CODES

def linear_trims(duty_codes, skew_codes, steps, base_spread, base_duty, drift=0.0):
    """Spread and duty of four trims that follow the steps exactly, with a drift shared by the phases."""
    duty_move = np.array(duty_codes) - 32
    skew_move = np.array(skew_codes) - 64
    rise = np.array(base_spread) + steps["rise_duty"] * duty_move + steps["rise_skew"] * skew_move
    rise -= rise.mean()
    duty = np.array(base_duty) + steps["duty_duty"] * duty_move + steps["duty_skew"] * skew_move + drift
    return run(duty_codes, skew_codes, rise, duty)


def test_fit_recovers_steps_despite_shared_drift():
    steps = {"rise_skew": 0.31, "duty_duty": -0.21, "rise_duty": 0.70, "duty_skew": -0.05}
    base_spread, base_duty = (1.0, -2.0, 0.5, 0.5), (49.0, 49.4, 50.2, 48.8)
    codes = [((32, 32, 32, 32), (64, 64, 64, 64), 0.0), ((32, 32, 32, 32), (61, 70, 62, 66), 0.3),
             ((38, 35, 30, 40), (61, 70, 62, 66), -0.2), ((37, 36, 31, 39), (63, 69, 62, 65), 0.1)]
    runs = [linear_trims(d, s, steps, base_spread, base_duty, drift) for d, s, drift in codes]
    fitted = ringtrim.fit_steps(runs, GUESS)
    for name, value in steps.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6), name


def test_fit_keeps_guess_without_moves_or_with_wrong_sign():
    still = run((32,) * 4, (64,) * 4, (0.1, -0.1, 0.2, -0.2), (49.0, 49.0, 49.0, 49.0))
    assert ringtrim.fit_steps([still, still], GUESS) == GUESS
    # Skew moves that shift the spread the wrong way leave the skew steps at their guesses.
    moved = run((32,) * 4, (66, 62, 64, 64), (-0.6, 0.5, 0.2, -0.2), (49.0, 49.0, 49.0, 49.0))
    fitted = ringtrim.fit_steps([still, moved], GUESS)
    assert fitted["rise_skew"] == GUESS["rise_skew"]
    assert fitted["duty_skew"] == GUESS["duty_skew"]


def test_solve_codes_known_answer_and_signs():
    steps = {"rise_skew": 0.35, "duty_duty": -0.15, "rise_duty": 0.54, "duty_skew": -0.035}
    # A late edge at the right duty takes a lower skew code and a duty code that makes up for it.
    duty_code, skew_code = ringtrim.solve_codes(32, 64, 3.5, 50.0, steps)
    assert skew_code < 64
    spread = 3.5 + steps["rise_duty"] * (duty_code - 32) + steps["rise_skew"] * (skew_code - 64)
    duty = 50.0 + steps["duty_duty"] * (duty_code - 32) + steps["duty_skew"] * (skew_code - 64)
    assert abs(spread) <= 0.35 and abs(duty - 50) <= 0.15
    # A low duty takes a lower duty code, since the duty falls as the code rises.
    duty_code, _ = ringtrim.solve_codes(32, 64, 0.0, 49.0, steps)
    assert duty_code < 32
    duty_code, _ = ringtrim.solve_codes(32, 64, 0.0, 51.0, steps)
    assert duty_code > 32


def test_solve_codes_stays_in_range():
    steps = {"rise_skew": 0.35, "duty_duty": -0.15, "rise_duty": 0.54, "duty_skew": -0.035}
    assert ringtrim.solve_codes(2, 120, -60.0, 40.0, steps)[1] == 127
    assert ringtrim.solve_codes(2, 120, 0.0, 40.0, steps)[0] == 0
    # A duty beyond the range pins the duty code, and the skew code still nulls the spread.
    duty_code, skew_code = ringtrim.solve_codes(60, 64, -7.0, 58.0, steps)
    assert duty_code == 63
    spread = -7.0 + steps["rise_duty"] * 3 + steps["rise_skew"] * (skew_code - 64)
    assert abs(spread) <= steps["rise_skew"] / 2 + 1e-9
    with pytest.raises(ValueError):
        ringtrim.solve_codes(32, 64, 0.0, 50.0, dict(steps, rise_duty=0.35 * -0.15 / -0.035))


# SEARCH ON A LINEAR CHAIN

class LinearChain:
    """Stands in for the trim run, with the linear steps of linear_trims, and records every setting."""

    steps = {"rise_skew": 0.31, "duty_duty": -0.21, "rise_duty": 0.70, "duty_skew": -0.05}

    def __init__(self, base_spread, base_duty):
        self.base_spread, self.base_duty = base_spread, base_duty
        self.settings = []

    def __call__(self, session, vdd, resume=False):
        return self

    def measure(self, duty_codes, skew_codes):
        self.settings.append((dict(duty_codes), dict(skew_codes)))
        names = ringtrim.PHASES
        return linear_trims([duty_codes[p] for p in names], [skew_codes[p] for p in names], self.steps,
                            self.base_spread, self.base_duty, 0.0)


def test_search_meets_the_done_limits(monkeypatch):
    chain = LinearChain((2.0, -1.5, 0.8, -1.3), (48.6, 49.2, 50.9, 49.7))
    monkeypatch.setattr(ringtrim, "TrimRun", chain)
    last = ringtrim.search(None, VDD)[-1]
    for phase in ringtrim.PHASES:
        assert abs(last["rise_spread"][phase]) <= ringtrim.SPREAD_DONE
        assert abs(last["duty"][phase] - 50) <= ringtrim.DUTY_DONE
    assert last["steps"]["duty_duty"] == pytest.approx(chain.steps["duty_duty"], rel=0.05)


def test_search_measures_no_setting_twice(monkeypatch):
    # The untrimmed spread is already nulled, so the skew codes stay at their centre and only the duty
    # step is measured after the first run.
    chain = LinearChain((0.05, -0.05, 0.05, -0.05), (49.4, 49.4, 49.4, 49.4))
    monkeypatch.setattr(ringtrim, "TrimRun", chain)
    results = ringtrim.search(None, VDD)
    assert len(chain.settings) == len(results)
    assert all(before != after for before, after in zip(chain.settings, chain.settings[1:]))
    assert chain.settings[1][1] == {p: ringtrim.SKEW_CENTRE for p in ringtrim.PHASES}
    assert chain.settings[1][0] != chain.settings[0][0]


def test_session_failure_words_beside_the_runners_own():
    for line in ("Warning: singular matrix:  check nodes", "Note: No convergence in transient", "Error: unknown node",
                 "doAnalyses: TRAN:  Timestep too small"):
        assert ringtrim.FAILED.search(line.lower())
    assert not ringtrim.FAILED.search("reltol = 0.001 converged".replace("reltol", ""))
    assert not ringtrim.FAILED.search("no. of data rows : 479")


# OPERATING POINT AND PAUSED PROBE

SOLUTION = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
xvco.ip                                    1.8
xvco.in                                      0
xdiv.qb2                              0.412345
vctrl                                 0.951650
xduty_q.xm1#dbody                        1e-06
vctl#branch                        1.49973e-12


No. of Data Rows : 318
"""


def test_initial_solution_known_answer():
    nodes = ringtrim.initial_solution(SOLUTION.splitlines())
    # Branch currents, device nodes and the ring nodes held by the .ic are left out.
    assert nodes == {"vdd": 1.8, "xdiv.qb2": 0.412345, "vctrl": 0.95165}
    twice = SOLUTION.replace("0.412345", "0.5") + SOLUTION
    assert ringtrim.initial_solution(twice.splitlines())["xdiv.qb2"] == 0.5


def test_initial_solution_rejects_missing_or_garbled_table():
    with pytest.raises(ringtrim.BenchError):
        ringtrim.initial_solution(SOLUTION.replace("Initial Transient Solution", "Operating point").splitlines())
    with pytest.raises(ringtrim.BenchError):
        ringtrim.initial_solution(SOLUTION.replace("0.412345", "0.41 2345").splitlines())
    with pytest.raises(ringtrim.BenchError):
        ringtrim.initial_solution(SOLUTION.replace("0.412345", "nan").splitlines())
    with pytest.raises(ringtrim.BenchError):
        ringtrim.initial_solution(SOLUTION.replace("0.412345", "0.4x").splitlines())
    # A table of branch currents and held nodes alone gives nothing to start from.
    held = "Initial Transient Solution\n\nNode Voltage\n---- -------\nxvco.ip 1.8\nvdd#branch -0.001\n\n"
    with pytest.raises(ringtrim.BenchError):
        ringtrim.initial_solution(held.splitlines())


def test_deck_sets_every_node_given():
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    nodes = {f"node{k}": k / 10 for k in range(8)}
    text = ringtrim.deck(env, 4, 0.95, nodes)
    lines = [line.split() for line in text.splitlines() if line.startswith(".nodeset")]
    assert [len(line) for line in lines] == [7, 3]
    assert [word for line in lines for word in line[1:]] == [f"v({name})={nodes[name]:g}" for name in sorted(nodes)]
    assert ".nodeset" not in ringtrim.deck(env, 4, 0.95)


class PausedSession:
    """Stands in for the session and records whether the first trim setting starts afresh or carries on."""

    def __init__(self):
        self.calls = []

    def run(self, kind, stop):
        self.calls.append((kind, stop))
        return phases((30.0, 120.0, 210.0, 300.0), (0.5, 0.5, 0.5, 0.5), stop=stop)

    def simulate(self, name, stop, vectors, alters, pause=None):
        return self.run("simulate", pause)

    def resume(self, name, pause, vectors, alters):
        return self.run("resume", pause)


@pytest.mark.parametrize("resume", [False, True])
def test_first_trim_setting_carries_on_the_probe_only_when_asked(resume):
    session = PausedSession()
    codes = ({p: ringtrim.DUTY_CENTRE for p in ringtrim.PHASES}, {p: ringtrim.SKEW_CENTRE for p in ringtrim.PHASES})
    figures = ringtrim.TrimRun(session, VDD, resume).measure(*codes)
    assert session.calls == [("resume" if resume else "simulate", ringtrim.FIRST_STOP_S)]
    assert figures["spacing"] == pytest.approx((90.0, 90.0, 90.0, 90.0), abs=0.01)


def test_duty_and_skew_steps_wait_alike():
    session = PausedSession()
    run = ringtrim.TrimRun(session, VDD, True)
    duty = {p: ringtrim.DUTY_CENTRE for p in ringtrim.PHASES}
    skew = {p: ringtrim.SKEW_CENTRE for p in ringtrim.PHASES}
    run.measure(duty, skew)
    run.measure(duty, dict(skew, q=70))
    run.measure(dict(duty, ib=20), dict(skew, q=70))
    window = ringtrim.SETTLE_S + ringtrim.MEASURE_S
    stops = [stop for _, stop in session.calls]
    assert stops == pytest.approx([ringtrim.FIRST_STOP_S, ringtrim.FIRST_STOP_S + window,
                                   ringtrim.FIRST_STOP_S + 2 * window], abs=1e-15)
