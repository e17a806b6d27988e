import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import loopdesign  # noqa: E402

NO_DELAY = {"delay": 0.0}


def test_crossover_matches_the_mid_band_asymptote():
    # Far above the zero and below the pole |G| = Icp Kvco R / (N 2 pi f)
    icp, kvco, n, r = 40e-6, 500e6, 8, 7.5e3
    expected = icp * kvco * r / (n * 2 * math.pi)
    found = loopdesign.crossover(icp, kvco, n, c3=1e-15, **NO_DELAY)
    assert found == pytest.approx(expected, rel=0.03)


def test_crossover_scales_with_pump_current_not_its_square():
    base = loopdesign.crossover(20e-6, 500e6, 8, c3=1e-15, **NO_DELAY)
    double = loopdesign.crossover(40e-6, 500e6, 8, c3=1e-15, **NO_DELAY)
    assert double / base == pytest.approx(2.0, rel=0.05)


def test_phase_margin_of_the_plan_values():
    margin = loopdesign.phase_margin(40e-6, 500e6, 8)
    assert 60 < margin < 68


def test_delay_costs_margin():
    with_delay = loopdesign.phase_margin(40e-6, 500e6, 8)
    without = loopdesign.phase_margin(40e-6, 500e6, 8, **NO_DELAY)
    fc = loopdesign.crossover(40e-6, 500e6, 8)
    lost = math.degrees(2 * math.pi * fc * (0.5 / 100e6 + 1e-9))
    assert without - with_delay == pytest.approx(lost, abs=0.5)


def test_bandwidth_above_crossover_for_this_filter():
    ratio = loopdesign.bandwidth(40e-6, 500e6, 8) / loopdesign.crossover(40e-6, 500e6, 8)
    assert 1.3 < ratio < 1.9


@pytest.mark.parametrize("order", [1, -1])
def test_gain_code_picks_nearest_in_either_order(order):
    currents = {0: 20e-6, 1: 30e-6, 2: 40e-6, 3: 55e-6}
    items = dict(sorted(currents.items(), reverse=order < 0))
    assert loopdesign.gain_code(items, 500e6, 8) == 2
    assert loopdesign.gain_code(items, 1000e6, 8) == 0
    assert loopdesign.gain_code(items, 370e6, 8) == 3


def test_gain_code_uses_the_divide_ratio():
    currents = {0: 30e-6, 1: 40e-6}
    assert loopdesign.gain_code(currents, 500e6, 6) == 0
    assert loopdesign.gain_code(currents, 500e6, 8) == 1


@pytest.mark.parametrize("bad", [{}, {0: 0.0}, {0: -1e-6}, {0: float("nan")}])
def test_gain_code_refuses_bad_currents(bad):
    with pytest.raises(ValueError):
        loopdesign.gain_code(bad, 500e6, 8)


@pytest.mark.parametrize("kvco", [0.0, -5e8, float("nan")])
def test_refuses_bad_gain(kvco):
    with pytest.raises(ValueError):
        loopdesign.crossover(40e-6, kvco, 8)
    with pytest.raises(ValueError):
        loopdesign.gain_code({0: 40e-6}, kvco, 8)
