import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pump  # noqa: E402

ICP = 40e-6
VDD = 1.8


def pulse(t, start, width, level, ramp=20e-12):
    """Trapezoid whose mid-level crossings sit at start and start + width."""
    rise = np.clip((t - start + ramp / 2) / ramp, 0, 1)
    fall = np.clip((t - start - width + ramp / 2) / ramp, 0, 1)
    return level * (rise - fall)


def linear_charges(above, below, offset=0.0, errors=pump.ERRORS_S):
    """Charge against phase error with its own slope on each side of zero, as fractions of ICP."""
    return {error: ICP * ((above if error > 0 else below) * error + offset) for error in errors}


# NET CHARGE

def test_up_pulse_gives_its_charge():
    t = np.arange(0, 10e-9, 1e-12)
    current = pulse(t, 3e-9, 200e-12, ICP)
    assert pump.net_charge(t, current, 1e-9, 9e-9) == pytest.approx(ICP * 200e-12, rel=1e-3)


def test_overlapping_up_and_down_leave_the_difference():
    t = np.arange(0, 10e-9, 1e-12)
    current = pulse(t, 3e-9, 210e-12, ICP) - pulse(t, 3e-9, 200e-12, 1.04 * ICP)
    expected = ICP * 210e-12 - 1.04 * ICP * 200e-12
    assert pump.net_charge(t, current, 1e-9, 9e-9) == pytest.approx(expected, rel=1e-3)
    assert pump.net_charge(t, -current, 1e-9, 9e-9) == pytest.approx(-expected, rel=1e-3)


def test_window_edges_are_interpolated():
    t = np.linspace(0, 10e-9, 11)
    current = np.full(t.size, ICP)
    assert pump.net_charge(t, current, 0.25e-9, 7.75e-9) == pytest.approx(ICP * 7.5e-9, rel=1e-12)


@pytest.mark.parametrize("t, current, window", [
    (np.linspace(0, 1e-8, 11), np.ones(11), (0, 2e-8)),
    (np.linspace(0, 1e-8, 11), np.ones(10), (0, 5e-9)),
    (np.linspace(0, 1e-8, 11)[::-1], np.ones(11), (0, 5e-9)),
    (np.linspace(0, 1e-8, 11), np.r_[np.ones(10), np.nan], (0, 5e-9)),
    (np.linspace(0, 1e-8, 11), np.ones(11), (5e-9, 5e-9)),
])
def test_bad_current_or_window_fails(t, current, window):
    with pytest.raises(ValueError):
        pump.net_charge(t, current, *window)


# PULSE WIDTH

def test_pulse_width_inside_window():
    t = np.arange(0, 10e-9, 1e-12)
    v = pulse(t, 3e-9, 201.5e-12, VDD) + pulse(t, 8e-9, 300e-12, VDD)
    assert pump.pulse_width(t, v, VDD / 2, 2e-9, 5e-9) == pytest.approx(201.5e-12, abs=0.1e-12)
    assert pump.pulse_width(t, v, VDD / 2, 7e-9, 9e-9) == pytest.approx(300e-12, abs=0.1e-12)


def test_missing_or_double_pulse_fails():
    t = np.arange(0, 10e-9, 1e-12)
    v = pulse(t, 3e-9, 200e-12, VDD) + pulse(t, 4e-9, 200e-12, VDD)
    with pytest.raises(ValueError):
        pump.pulse_width(t, v, VDD / 2, 5e-9, 9e-9)
    with pytest.raises(ValueError):
        pump.pulse_width(t, v, VDD / 2, 2e-9, 5e-9)
    stuck = pulse(t, 3e-9, 20e-9, VDD)
    with pytest.raises(ValueError):
        pump.pulse_width(t, stuck, VDD / 2, 2e-9, 5e-9)


# GAIN NEAR ZERO

def test_gain_each_side_in_order():
    above, below = pump.small_signal_gain(linear_charges(1.0, 0.6, offset=-14e-12), ICP, 10e-12)
    assert above == pytest.approx(1.0, rel=1e-9)
    assert below == pytest.approx(0.6, rel=1e-9)
    above, below = pump.small_signal_gain(linear_charges(0.6, 1.0), ICP, 10e-12)
    assert above == pytest.approx(0.6, rel=1e-9)
    assert below == pytest.approx(1.0, rel=1e-9)


def test_gain_scales_with_current():
    charges = linear_charges(1.0, 1.0)
    assert pump.small_signal_gain(charges, 2 * ICP, 10e-12) == pytest.approx((0.5, 0.5), rel=1e-9)


def test_dead_zone_reads_low():
    charges = {error: ICP * np.sign(error) * max(abs(error) - 8e-12, 0) for error in pump.ERRORS_S}
    above, below = pump.small_signal_gain(charges, ICP, 10e-12)
    assert above == pytest.approx(0.2, rel=1e-9)
    assert below == pytest.approx(0.2, rel=1e-9)
    assert max(above, below) < pump.GAIN_FLOOR


def test_swapped_sign_reads_negative():
    charges = {error: -value for error, value in linear_charges(1.0, 1.0).items()}
    assert pump.small_signal_gain(charges, ICP, 10e-12) == pytest.approx((-1.0, -1.0), rel=1e-9)


@pytest.mark.parametrize("charges, icp", [
    ({0.0: 0.0, 10e-12: 4e-16}, ICP),
    ({10e-12: 4e-16, -10e-12: -4e-16}, ICP),
    (linear_charges(1.0, 1.0), 0.0),
    (linear_charges(1.0, 1.0), float("nan")),
])
def test_gain_without_its_points_fails(charges, icp):
    with pytest.raises(ValueError):
        pump.small_signal_gain(charges, icp, 10e-12)


# OFFSET IN LOCK

def test_offset_is_where_charge_crosses_zero():
    charges = linear_charges(1.1, 1.1, offset=-14.7e-12 * 1.1)
    assert pump.zero_crossing(charges) == pytest.approx(14.7e-12, abs=1e-15)
    charges = linear_charges(1.1, 1.1, offset=3e-12)
    assert pump.zero_crossing(charges) == pytest.approx(-3e-12 / 1.1, abs=1e-15)


def test_offset_ignores_dict_order():
    charges = linear_charges(1.0, 0.5, offset=-2e-12)
    shuffled = dict(reversed(list(charges.items())))
    assert pump.zero_crossing(shuffled) == pytest.approx(pump.zero_crossing(charges), abs=1e-18)
    assert pump.zero_crossing(charges) == pytest.approx(2e-12, abs=1e-15)


def test_offset_outside_the_errors_fails():
    with pytest.raises(ValueError):
        pump.zero_crossing(linear_charges(1.0, 1.0, offset=-40e-12))
    with pytest.raises(ValueError):
        pump.zero_crossing({0.0: 1e-16})


# BRACKET RUN

FIRST = (0.0, -10e-12, 10e-12)
CANDIDATES = (-20e-12, -5e-12, 5e-12, 20e-12)


def curved_charges(crossing, errors):
    """Charge with a bend, so that the pair of errors around the crossing matters to the offset."""
    return {error: ICP * ((error - crossing) + 3e9 * (error - crossing) ** 2) for error in errors}


@pytest.mark.parametrize("crossing, picked", [(7.7e-12, 5e-12), (2e-12, 5e-12), (-3e-12, -5e-12),
                                              (-8e-12, -5e-12), (10.5e-12, 20e-12), (-12e-12, -20e-12)])
def test_bracket_picks_the_candidate_next_to_the_crossing(crossing, picked):
    charges = curved_charges(crossing, FIRST)
    assert pump.bracket_error(charges, CANDIDATES) == picked
    assert pump.bracket_error(dict(reversed(list(charges.items()))), CANDIDATES[::-1]) == picked


@pytest.mark.parametrize("crossing", [7.7e-12, 2e-12, -3e-12, 10.5e-12, -12e-12])
def test_bracket_offset_matches_every_error_run(crossing):
    everything = curved_charges(crossing, FIRST + CANDIDATES)
    first = curved_charges(crossing, FIRST)
    picked = pump.bracket_error(first, CANDIDATES)
    first[picked] = everything[picked]
    assert pump.zero_crossing(first) == pytest.approx(pump.zero_crossing(everything), abs=1e-18)
    assert abs(pump.zero_crossing(first) - crossing) < 1e-12


def test_bracket_needs_nothing_on_an_exact_zero_or_without_candidates():
    assert pump.bracket_error({0.0: 0.0, 10e-12: 4e-16, -10e-12: -4e-16}, CANDIDATES) is None
    assert pump.bracket_error(curved_charges(7.7e-12, FIRST), (-5e-12, -20e-12)) is None
    assert pump.bracket_error(curved_charges(30e-12, FIRST + (20e-12,)), (5e-12,)) is None


def test_bracket_on_a_swapped_sign_leaves_the_offset_failing():
    charges = {error: -value for error, value in curved_charges(7.7e-12, FIRST).items()}
    picked = pump.bracket_error(charges, CANDIDATES)
    charges[picked] = -curved_charges(7.7e-12, (picked,))[picked]
    with pytest.raises(ValueError):
        pump.zero_crossing(charges)


@pytest.mark.parametrize("charges", [{0.0: 1e-16}, {0.0: 1e-16, 10e-12: float("nan")}])
def test_bracket_without_two_good_charges_fails(charges):
    with pytest.raises(ValueError):
        pump.bracket_error(charges, CANDIDATES)


def test_transfer_refuses_a_candidate_among_the_errors(tmp_path):
    with pytest.raises(ValueError):
        pump.transfer(ENV, tmp_path, 6, 8, FIRST, 0.99, (10e-12, 20e-12))


# DECK

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8"}


def test_deck_sets_code_pins_and_moves_the_divider_clock():
    text = pump.deck(ENV, 9, 7, (0.0, 10e-12), 0.99, "run")
    for pin, rail in (("g0", "hi"), ("g1", "lo"), ("g2", "lo"), ("g3", "hi"), ("n0", "hi"), ("n1", "lo"),
                      ("rstb", "hi")):
        assert f"Rcode_{pin} {pin} bench_{rail} 1k" in text
    assert "Vclk sclk 0 PULSE(0 {vdd} {5.000000e-10 + err} 40p 40p 6.742857e-10 1.428571e-09)" in text
    assert "xdiv vdd 0 clk n0 n1 rstb fb kq_div" in text
    assert "Vref sref 0 PULSE(0 {vdd} 3.000000e-09 " in text
    assert "alterparam err = 1.000000e-11" in text
    assert text.count("\ntran ") == 2


def test_deck_shift_moves_reference_enable_and_stop():
    plain = pump.deck(ENV, 6, 8, (0.0,), 0.99, "run")
    shifted = pump.deck(ENV, 6, 8, (0.0,), 0.99, "run", shift=4e-9)
    assert "Vref sref 0 PULSE(0 {vdd} 7.000000e-09 " in shifted
    assert "Ven sen 0 PWL(0 0 5.000000e-09 0 5.060000e-09 {vdd})" in shifted
    assert "Ven sen 0 PWL(0 0 1.000000e-09 0 1.060000e-09 {vdd})" in plain
    assert "tran 1p 4.050000e-08 0 5p" in plain
    assert "tran 1p 4.450000e-08 0 5p" in shifted


# ALIGNMENT

def test_edge_offset_sign_and_size():
    ref = np.array([3e-9, 13e-9, 23e-9, 33e-9])
    assert pump.edge_offset(ref, ref + 3e-12, 10e-9, 30e-9) == pytest.approx(3e-12, abs=1e-18)
    assert pump.edge_offset(ref + 3e-12, ref, 10e-9, 30e-9) == pytest.approx(-3e-12, abs=1e-18)


def test_edge_offset_takes_the_nearest_fb_edge_in_the_window():
    ref = np.array([3e-9, 13e-9, 23e-9])
    fb = np.array([2.9e-9, 12.99e-9, 22.98e-9])
    assert pump.edge_offset(ref, fb, 10e-9, 30e-9) == pytest.approx(-15e-12, abs=1e-18)


def test_edge_offset_without_edges_fails():
    ref = np.array([3e-9, 13e-9])
    with pytest.raises(ValueError):
        pump.edge_offset(ref, ref, 20e-9, 30e-9)
    with pytest.raises(ValueError):
        pump.edge_offset(ref, np.array([]), 0, 30e-9)


def test_divider_start_follows_the_regular_fb_sequence():
    # First edge out of the operating point 4.5 ps early, as at tt; the sequence from the second edge rules.
    fb = np.array([0.8475e-9, 10.852e-9, 20.852e-9])
    shift, delay = pump.divider_start(3.0867e-9, fb, 10e-9, 1.25e-9)
    assert shift == pytest.approx(0.2653e-9, abs=1e-15)
    assert delay == pytest.approx(2.5e-9, abs=1e-15)


def test_divider_start_on_an_fb_edge_needs_no_delay():
    assert pump.divider_start(10.852e-9, [0.85e-9, 10.852e-9], 10e-9, 1.25e-9) == pytest.approx((0.0, 0.0),
                                                                                                abs=1e-15)


def test_divider_start_at_n7_uses_its_own_clock():
    shift, delay = pump.divider_start(12e-9, [0.85e-9, 10.852e-9], 10e-9, 10e-9 / 7)
    assert shift == pytest.approx(10.852e-9 + 10e-9 / 7 - 12e-9, abs=1e-15)
    assert delay == pytest.approx(10e-9 / 7, abs=1e-15)


def test_divider_start_later_reference_wraps_the_clock_delay():
    shift, delay = pump.divider_start(19.9e-9, [0.85e-9, 10.852e-9], 10e-9, 1.25e-9)
    assert shift == pytest.approx(10.852e-9 + 8 * 1.25e-9 - 19.9e-9, abs=1e-15)
    assert delay == 0.0


@pytest.mark.parametrize("fb, period, clock", [(np.array([1.3e-9]), 10e-9, 1.25e-9), (np.array([]), 10e-9, 1.25e-9),
                                               (np.array([1.3e-9, 11.3e-9]), 10e-9, 1.3e-9)])
def test_divider_start_without_two_fb_edges_or_a_whole_clock_fails(fb, period, clock):
    with pytest.raises(ValueError):
        pump.divider_start(3.1e-9, fb, period, clock)


def test_deck_holds_no_dc_pump():
    text = pump.deck(ENV, 6, 8, (0.0,), 0.99, "run", stop=21e-9)
    assert "xcp_dc" not in text and "xbias_dc" not in text and "\nop\n" not in text
    assert "tran 1p 2.100000e-08 0 5p" in text


def test_deck_clock_delay_moves_the_divider_clock_alone():
    delayed = pump.deck(ENV, 6, 8, (0.0,), 0.99, "run", shift=0.3e-9, clock_delay=2.5e-9)
    assert "Vclk sclk 0 PULSE(0 {vdd} {3.000000e-09 + err} 40p 40p" in delayed
    assert "Vref sref 0 PULSE(0 {vdd} 3.300000e-09 " in delayed


@pytest.mark.parametrize("gain, n", [(16, 8), (-1, 8), (6, 5), (6, 9)])
def test_transfer_rejects_codes_out_of_range(tmp_path, gain, n):
    with pytest.raises(ValueError):
        pump.transfer(ENV, tmp_path, gain, n)


def test_deck_starts_each_operating_point_from_the_node_sets():
    plain = pump.deck(ENV, 6, 8, (0.0, 10e-12), 0.99, "run")
    started = pump.deck(ENV, 6, 8, (0.0, 10e-12), 0.99, "run", nodesets={"xcp.om": 0.95, "xdiv.q0": 0.0})
    assert ".nodeset" not in plain
    assert started.count(".nodeset v(xcp.om)=0.95 v(xdiv.q0)=0\n") == 1
    assert started.index(".nodeset") < started.index(".control")
