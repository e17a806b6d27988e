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


# HAND-WORKED LOOP

def test_type_two_loop_worked_by_hand():
    # With C3 and the delay gone, G = A (1 + s R C) / s^2 with A = Icp Kvco / (N C) = 6.25e13.
    # |G| = 1 gives w^4 = A^2 (1 + w^2 R^2 C^2), so w = 1.9035e7 rad/s (3.030 MHz), and the margin
    # is atan(w R C) = atan(5.711) = 80.07 deg.
    found = loopdesign.crossover(40e-6, 500e6, 8, c3=1e-20, **NO_DELAY)
    assert found == pytest.approx(3.0296e6, rel=0.003)
    margin = loopdesign.phase_margin(40e-6, 500e6, 8, c3=1e-20, **NO_DELAY)
    assert margin == pytest.approx(80.07, abs=0.1)


# SPUR

def test_spur_worked_by_hand():
    # |Y(100 MHz)| = |j w C3 + j w C / (1 + j w R C)| = 7.664e-4 S, so |Z| = 1304.8 Ohm. A charge of
    # 0.2 fC gives dv = 2 q fref |Z| = 52.19 uV, and 500 MHz/V x 52.19 uV / 200 MHz = 1.305e-4.
    assert loopdesign.spur_dbc(2e-16, 500e6) == pytest.approx(-77.69, abs=0.05)


def test_spur_grows_with_charge_and_gain_not_sign():
    base = loopdesign.spur_dbc(2e-16, 500e6)
    assert loopdesign.spur_dbc(4e-16, 500e6) - base == pytest.approx(6.02, abs=0.01)
    assert loopdesign.spur_dbc(2e-16, 1000e6) - base == pytest.approx(6.02, abs=0.01)
    assert loopdesign.spur_dbc(-2e-16, 500e6) == pytest.approx(base)
    assert loopdesign.spur_dbc(0.0, 500e6) == -math.inf


@pytest.mark.parametrize("charge, kvco", [(float("nan"), 500e6), (2e-16, 0.0), (2e-16, float("nan"))])
def test_spur_refuses_bad_input(charge, kvco):
    with pytest.raises(ValueError):
        loopdesign.spur_dbc(charge, kvco)


# CREDITED WINDOW

VCTRL = [0.6 + 0.1 * k for k in range(9)]


def curve(linear, square):
    return [600e6 + linear * (v - 0.6) + square * (v - 0.6) ** 2 for v in VCTRL]


def test_window_of_a_falling_gain():
    # f = 600 + 500 x - 300 x^2 MHz with x = v - 0.6. The secant from 0.8 to 1.2 V is 260 MHz/V and the
    # gain 500 - 600 x meets 1.4 x 260 at 0.8267 V and 0.7 x 260 at 1.13 V.
    start, end, k_start, k_end, chord = loopdesign.credited_window(VCTRL, curve(500e6, -300e6), 0.8, 1.2,
                                                                   (0.6, 1.4))
    assert chord == pytest.approx(260e6, rel=1e-6)
    assert (start, end) == pytest.approx((0.82667, 1.13), abs=1e-4)
    assert (k_start, k_end) == pytest.approx((364e6, 182e6), rel=1e-6)


def test_window_of_a_rising_gain():
    # f = 600 + 200 x + 600 x^2 MHz: secant 680 MHz/V, 0.7 of it at 0.83 V and 1.4 of it at 1.2267 V.
    start, end, k_start, k_end, chord = loopdesign.credited_window(VCTRL, curve(200e6, 600e6), 0.8, 1.2,
                                                                   (0.6, 1.4))
    assert chord == pytest.approx(680e6, rel=1e-6)
    assert (start, end) == pytest.approx((0.83, 1.22667), abs=1e-4)
    assert (k_start, k_end) == pytest.approx((476e6, 952e6), rel=1e-6)


def test_straight_curve_credits_the_whole_window():
    start, end, k_start, k_end, chord = loopdesign.credited_window(VCTRL, curve(400e6, 0.0), 0.8, 1.2,
                                                                   (0.6, 1.4))
    assert (start, end) == pytest.approx((0.6, 1.4))
    assert k_start == pytest.approx(400e6) and k_end == pytest.approx(400e6)


def test_window_ignores_points_outside_it():
    vctrl = [0.0] + VCTRL
    freq = [100e6] + curve(400e6, 0.0)
    start, end, *_ = loopdesign.credited_window(vctrl, freq, 0.8, 1.2, (0.6, 1.4))
    assert start == pytest.approx(0.6)


@pytest.mark.parametrize("vctrl, freq", [
    (VCTRL[:2], curve(400e6, 0.0)[:2]),
    (VCTRL[::-1], curve(400e6, 0.0)),
    (VCTRL, curve(400e6, 0.0)[:-1]),
    (VCTRL, [float("nan")] + curve(400e6, 0.0)[1:]),
])
def test_window_refuses_garbled_curves(vctrl, freq):
    with pytest.raises(ValueError):
        loopdesign.credited_window(vctrl, freq, 0.8, 1.2, (0.6, 1.4))


def test_window_refuses_a_kink_at_the_presets():
    freq = curve(400e6, 0.0)
    freq[3] += 60e6
    with pytest.raises(ValueError):
        loopdesign.credited_window(VCTRL, freq, 0.8, 1.2, (0.6, 1.4))


def test_lock_point_and_its_gain():
    v, gain = loopdesign.lock_point(VCTRL, curve(500e6, -300e6), 800e6)
    # 600 + 500 x - 300 x^2 = 800 at x = 2/3, where the gain is 500 - 600 x = 100 MHz/V. Both are read
    # between points 0.1 V apart, so they carry the interpolation's error.
    assert v == pytest.approx(1.2667, abs=0.01)
    assert gain == pytest.approx(100e6, rel=0.05)
    with pytest.raises(ValueError):
        loopdesign.lock_point(VCTRL, curve(500e6, -300e6), 950e6)


# START-UP CHOICES OF THE LOGIC

LOGIC = loopdesign.logic_constants()


def tables(spread):
    middle = [1200e6 - 40e6 * band for band in range(16)]
    return middle, [f - spread for f in middle], [f + spread for f in middle]


def test_logic_constants_from_the_rtl():
    assert LOGIC["BAND_TARGET"] == LOGIC["BAND_COUNT_CYCLES"]
    assert LOGIC["GAIN_TARGET"] == LOGIC["GAIN_COUNT_CYCLES"]
    assert LOGIC["LOOP_TARGET"] > 0
    assert len(LOGIC["units"]) == 16 and LOGIC["units"] == sorted(LOGIC["units"])


def test_logic_constants_refuse_garbled_rtl(tmp_path):
    text = loopdesign.LOGIC.read_text()
    for old, new in (("LOOP_TARGET", "LOOP_GOAL"), ("4'd7:", "4'd77:")):
        path = tmp_path / "kq_ctrl.sv"
        path.write_text(text.replace(old, new).replace("default:", "4'd15:") if "4'd7" in old else
                        text.replace(old, new))
        with pytest.raises(ValueError):
            loopdesign.logic_constants(path)


def test_fb_count_is_whole_fb_periods():
    assert loopdesign.fb_count(800e6, 8, 32) == 32
    assert loopdesign.fb_count(799e6, 8, 32) == 31
    assert loopdesign.fb_count(915.6e6, 8, 32) == 36
    assert loopdesign.fb_count(700e6, 7, 64) == 64


def test_search_keeps_the_slowest_band_that_reads_fast():
    # Band 10 reads 32 counts at 800 MHz, exactly the target, and is the nearest of the trials 8, 12, 10, 11.
    assert loopdesign.logic_start(*tables(80e6), 8, LOGIC)[:2] == (10, False)


def test_search_keeps_the_nearest_trial_not_the_last():
    # Slow corner at N = 8: band 0 reads 36 counts and band 1 reads 31, so the logic stays on band 1.
    middle = [915.6e6, 779.6e6] + [700e6 - 20e6 * band for band in range(14)]
    low = [f - 170e6 for f in middle]
    high = [f + 130e6 for f in middle]
    assert loopdesign.logic_start(middle, low, high, 8, LOGIC)[:2] == (1, False)


def test_search_steps_once_toward_the_target():
    # Band 10 wins the search at 800 MHz. Its low preset reading 820 MHz (65 counts) steps it to the slower
    # band 11, its high preset reading 790 MHz (63 counts) to the faster band 9, and only once.
    middle, low, high = tables(200e6)
    low[10] = 820e6
    assert loopdesign.logic_start(middle, low, high, 8, LOGIC)[:2] == (11, True)
    middle, low, high = tables(200e6)
    high[10] = 790e6
    assert loopdesign.logic_start(middle, low, high, 8, LOGIC)[:2] == (9, True)
    low[9] = 820e6
    assert loopdesign.logic_start(middle, low, high, 8, LOGIC)[:2] == (9, True)


def test_search_starts_at_band_eight():
    middle, low, high = tables(200e6)
    middle[8] = 700e6
    # Band 8 reads slow (28 counts), so the search tries 4, 6 and 7 and never 9 to 15. Band 7 reads 36,
    # as far from 32 as band 8, and the earlier trial is kept.
    assert loopdesign.logic_start(middle, low, high, 8, LOGIC)[:2] == (8, False)
    middle[7] = 810e6
    assert loopdesign.logic_start(middle, low, high, 8, LOGIC)[:2] == (7, False)


def test_gain_slope_is_the_count_difference_times_n():
    middle, low, high = tables(120e6)
    # Band 10 at N = 8: 680 and 920 MHz read 54 and 73 counts over 64 cycles.
    assert loopdesign.logic_start(middle, low, high, 8, LOGIC) == (10, False, (73 - 54) * 8)


def test_gain_code_nearest_the_loop_target_both_ways():
    units = [40, 44, 47, 50, 55, 59, 63, 68, 73, 79, 85, 91, 99, 107, 115, 123]
    logic = {"LOOP_TARGET": 7941, "units": units}
    assert loopdesign.logic_gain_code(160, logic) == 3     # 8000 against 7520 and 8800
    assert loopdesign.logic_gain_code(144, logic) == 4     # 7920
    assert loopdesign.logic_gain_code(50, logic) == 15     # every product below the target
    assert loopdesign.logic_gain_code(0, logic) == 0       # no slope, every code equally far
    assert loopdesign.logic_gain_code(400, logic) == 0     # every product above the target


def test_search_refuses_short_tables():
    middle, low, high = tables(80e6)
    with pytest.raises(ValueError):
        loopdesign.logic_start(middle[:15], low, high, 8, LOGIC)
    with pytest.raises(ValueError):
        loopdesign.logic_start(middle, low, [float("nan")] + high[1:], 8, LOGIC)


def test_counted_gain_code_from_the_presets_frequencies():
    units = [40, 44, 47, 50, 55, 59, 63, 68, 73, 79, 85, 91, 99, 107, 115, 123]
    logic = {"LOOP_TARGET": 7941, "units": units, "GAIN_COUNT_CYCLES": 64}
    # N = 8: 750 and 850 MHz read 60 and 68 counts, a slope of 64, and 123 x 64 = 7872 is nearest
    assert loopdesign.counted_gain_code(750e6, 850e6, 8, logic) == 15
    # N = 7: 700 and 897 MHz read 64 and 82 counts, a slope of 126, and 63 x 126 = 7938 is nearest
    assert loopdesign.counted_gain_code(700e6, 897e6, 7, logic) == 6
    # the same frequencies at N = 6 read 74 and 95 counts, a slope of 126 again
    assert loopdesign.counted_gain_code(700e6, 897e6, 6, logic) == 6
    # presets swapped: no slope, code 0
    assert loopdesign.counted_gain_code(897e6, 700e6, 7, logic) == 0
