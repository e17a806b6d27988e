import math
import os
import random
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import tuning  # noqa: E402


# EDGES AND FREQUENCY

def sine(freq, stop, step, phase=0.0):
    times = [k * step for k in range(int(stop / step) + 1)]
    return times, [0.9 + 0.9 * math.sin(2 * math.pi * freq * t + phase) for t in times]


def test_frequency_of_a_sine():
    times, values = sine(800e6, 20e-9, 5e-12, phase=-0.5)
    edges = tuning.crossings(times, values, 0.9)
    assert len(edges) == 16
    assert edges[0] == pytest.approx(0.5 / (2 * math.pi * 800e6), abs=1e-13)
    assert tuning.frequency(edges) == pytest.approx(800e6, rel=1e-4)


def test_crossings_are_rising_only():
    times, values = sine(100e6, 50e-9, 10e-12, phase=math.pi / 2)
    edges = tuning.crossings(times, values, 0.9)
    # a rising crossing of sin(wt + pi/2) sits at three quarters of a period
    assert edges[0] == pytest.approx(7.5e-9, abs=1e-12)


def test_frequency_ignores_edge_noise():
    rng = random.Random(7)
    edges = [k / 700e6 + rng.uniform(-1e-12, 1e-12) for k in range(40)]
    assert tuning.frequency(edges) == pytest.approx(700e6, rel=1e-4)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9, 3e-9, 4e-9], [1e-9, 2e-9, 2e-9, 3e-9, 4e-9],
                                   [1e-9, 2e-9, float("nan"), 4e-9, 5e-9], [5e-9, 4e-9, 3e-9, 2e-9, 1e-9]])
def test_frequency_refuses_bad_edges(edges):
    with pytest.raises(ValueError):
        tuning.frequency(edges)


def test_crossings_refuse_garbled_waveforms():
    with pytest.raises(ValueError):
        tuning.crossings([0, 1e-9], [0.0], 0.9)
    with pytest.raises(ValueError):
        tuning.crossings([0, 1e-9, 1e-9], [0.0, 1.8, 0.0], 0.9)
    with pytest.raises(ValueError):
        tuning.crossings([0, 1e-9, 2e-9], [0.0, float("inf"), 0.0], 0.9)


def test_duty_known_answer_and_swapped_edges():
    period = 1.25e-9
    rises = [k * period for k in range(10)]
    falls = [t + 0.3 * period for t in rises]
    assert tuning.duty(rises, falls) == pytest.approx(30.0, abs=1e-9)
    assert tuning.duty(falls, rises[1:]) == pytest.approx(70.0, abs=1e-9)


def test_duty_refuses_missing_edges():
    with pytest.raises(ValueError):
        tuning.duty([0, 1e-9, 2e-9], [0.5e-9])
    with pytest.raises(ValueError):
        tuning.duty([0], [0.5e-9])


# BANDS AND COVERAGE

def linear_table(bands):
    """bands: {code: (frequency at 0.6 V, frequency at 1.4 V)}, five points each plus one at 0 V."""
    rows = []
    for band, (bottom, top) in bands.items():
        for k in range(5):
            vctrl = 0.6 + 0.2 * k
            rows.append((band, vctrl, bottom + (top - bottom) * k / 4))
        rows.append((band, 0.0, 0.5 * bottom))
    return rows


def test_band_ranges_use_the_window_only():
    ranges = tuning.band_ranges(linear_table({0: (900, 1200)}), 0.6, 1.4)
    assert ranges == {0: (pytest.approx(900), pytest.approx(1200))}


def test_band_ranges_refuse_a_missing_window_end():
    rows = [r for r in linear_table({0: (900, 1200), 1: (800, 1000)}) if not (r[0] == 1 and r[1] > 1.3)]
    with pytest.raises(ValueError):
        tuning.band_ranges(rows, 0.6, 1.4)


@pytest.mark.parametrize("row", [(0, 1.0), (0, 1.0, 0.0), (0, 1.0, float("nan")), (0, "x", 800.0)])
def test_band_ranges_refuse_garbled_rows(row):
    rows = linear_table({0: (900, 1200)}) + [row]
    with pytest.raises(ValueError):
        tuning.band_ranges(rows, 0.6, 1.4)


def test_band_ranges_refuse_an_empty_table():
    with pytest.raises(ValueError):
        tuning.band_ranges([], 0.6, 1.4)


def test_overlap_known_answer_and_order():
    assert tuning.overlap((500, 660), (600, 800)) == pytest.approx(10.0)
    assert tuning.overlap((600, 800), (500, 660)) == pytest.approx(60.0)
    assert tuning.overlap((500, 570), (600, 800)) == pytest.approx(-5.0)


def test_coverage_known_answer():
    ranges = {0: (900, 1200), 1: (750, 1000), 2: (620, 820), 3: (520, 680)}
    low, high, pairs = tuning.coverage(ranges, 700)
    assert (low, high) == (520, 1200)
    assert pairs == [pytest.approx(100 * 100 / 900), pytest.approx(100 * 70 / 750),
                     pytest.approx(100 * 60 / 620)]


def test_coverage_picks_the_extremes_in_either_order():
    # the fastest top and slowest bottom need not sit in the end bands
    ranges = {0: (900, 1100), 1: (750, 1250), 2: (620, 820), 3: (640, 680)}
    low, high, _ = tuning.coverage(ranges, 700)
    assert (low, high) == (620, 1250)
    ranges = {0: (900, 1250), 1: (750, 1100), 2: (640, 820), 3: (620, 680)}
    low, high, _ = tuning.coverage(ranges, 700)
    assert (low, high) == (620, 1250)


def test_a_band_gap_breaks_coverage():
    ranges = {0: (900, 1200), 1: (750, 880), 2: (620, 820), 3: (520, 680)}
    low, high, pairs = tuning.coverage(ranges, 700)
    assert (low, high) == (520, 880)
    assert len(pairs) == 2
    low, high, _ = tuning.coverage(ranges, 1000)
    assert (low, high) == (900, 1200)


def test_coverage_refuses_an_unreached_target_and_missing_codes():
    with pytest.raises(ValueError):
        tuning.coverage({0: (900, 1200), 1: (750, 880)}, 700)
    with pytest.raises(ValueError):
        tuning.coverage({0: (900, 1200), 2: (650, 950)}, 700)


# GAIN

def test_gain_known_answer():
    rows = linear_table({0: (900, 1300), 1: (700, 900), 2: (600, 760)})
    band, vctrl, freq, gain = tuning.gain_near(rows, 800, 0.6, 1.4)
    assert (band, vctrl, freq) == (1, pytest.approx(1.0), pytest.approx(800))
    assert gain == pytest.approx(250.0)


def test_gain_keeps_its_sign():
    rows = [(0, 0.6, 900.0), (0, 1.0, 800.0), (0, 1.4, 700.0)]
    assert tuning.gain_near(rows, 800, 0.6, 1.4)[3] == pytest.approx(-250.0)


def test_gain_picks_the_nearest_point_in_either_order():
    near = [(0, 0.6, 700.0), (0, 1.0, 795.0), (0, 1.4, 900.0)]
    far = [(1, 0.6, 780.0), (1, 1.0, 830.0), (1, 1.4, 880.0)]
    assert tuning.gain_near(near + far, 800, 0.6, 1.4)[:2] == (0, 1.0)
    assert tuning.gain_near(far + near, 800, 0.6, 1.4)[:2] == (0, 1.0)


def test_gain_uses_one_sided_slope_at_a_window_end():
    rows = [(0, 0.6, 800.0), (0, 1.0, 900.0), (0, 1.4, 950.0)]
    assert tuning.gain_near(rows, 800, 0.6, 1.4)[3] == pytest.approx(250.0)


def test_gain_refuses_a_single_point_or_no_point():
    with pytest.raises(ValueError):
        tuning.gain_near([(0, 1.0, 800.0)], 800, 0.6, 1.4)
    with pytest.raises(ValueError):
        tuning.gain_near([(0, 0.0, 800.0)], 800, 0.6, 1.4)
