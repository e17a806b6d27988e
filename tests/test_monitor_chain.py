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
