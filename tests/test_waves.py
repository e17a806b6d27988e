import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import needs

BENCH = Path(__file__).resolve().parent.parent / "bench"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCH))
import osc  # noqa: E402
import waves  # noqa: E402

F_OUT = 800e6
F_REF = 100e6
VDD = 1.8


# SIGNALS OF KNOWN ANSWER

def clock(t, period, duty, delay, ramp=60e-12, vdd=VDD):
    """Trapezoid clock whose mid-swing crossings sit at delay + k period and delay + k period + duty period."""
    phase = np.mod(t - delay, period)
    up = np.clip((phase + ramp / 2) / ramp, 0, 1)
    down = np.clip((phase - duty * period + ramp / 2) / ramp, 0, 1)
    late = np.clip((phase - period + ramp / 2) / ramp, 0, 1)
    return vdd * (up - down + late)


def quadrature(degrees, cycles=30, start=1.3e-9):
    """Rising edges of I, Q, Ib, Qb with the given I->Q, Q->Ib, Ib->Qb spacings in degrees."""
    period = 1 / F_OUT
    offsets = np.cumsum([0.0] + list(degrees[:3])) / 360 * period
    return [start + offset + np.arange(cycles) * period for offset in offsets]


def test_square_wave_edges_frequency_and_duty():
    t = np.arange(0, 20e-9, 1e-12)
    v = clock(t, 1 / F_OUT, 0.47, delay=0.3137e-9)
    rise = waves.rising_edges(t, v, VDD / 2)
    fall = waves.falling_edges(t, v, VDD / 2)
    expected = 0.3137e-9 + np.arange(16) / F_OUT
    assert rise == pytest.approx(expected, abs=0.05e-12)
    assert fall == pytest.approx(expected + 0.47 / F_OUT, abs=0.05e-12)
    assert waves.frequency(rise) == pytest.approx(F_OUT, rel=1e-6)
    assert waves.duty(rise, fall) == pytest.approx(47.0, abs=0.01)
    # Swapped edges read the complement
    assert waves.duty(fall, rise) == pytest.approx(53.0, abs=0.01)


def test_hysteresis_ignores_glitch_and_runt():
    t = np.arange(0, 10e-9, 1e-12)
    v = clock(t, 5e-9, 0.5, delay=1e-9)
    dip = (t > 2.0e-9) & (t < 2.1e-9)
    v[dip] = 0.85
    runt = (t > 4.5e-9) & (t < 4.6e-9)
    v[runt] = 0.97
    chatter = (t > 6.0e-9 - 10e-12) & (t < 6.0e-9 - 5e-12)
    v[chatter] = 0.95
    rise = waves.rising_edges(t, v, VDD / 2)
    fall = waves.falling_edges(t, v, VDD / 2)
    assert rise.size == 2 and fall.size == 2
    assert rise[1] == pytest.approx(6.0e-9, abs=0.05e-12)
    assert fall == pytest.approx([3.5e-9, 8.5e-9], abs=0.05e-12)


def test_flat_signal_has_no_edges():
    t = np.linspace(0, 1e-9, 11)
    assert waves.rising_edges(t, np.full(11, 0.88), 0.9).size == 0


# PHASE AND LOCK

def test_phase_error_sign_and_size():
    ref = 5e-9 + np.arange(10) / F_REF
    assert waves.phase_error(ref, ref + 12e-12) == pytest.approx(np.full(10, 12e-12), abs=1e-16)
    assert waves.phase_error(ref, ref - 12e-12) == pytest.approx(np.full(10, -12e-12), abs=1e-16)


def settling_loop(cycles=80, offset=0.0, outlier=()):
    """Reference, feedback and output edges of a loop settling from a 2 ns lead with a 50 ns time constant.

    offset is the fractional frequency error of the output and so of the feedback.
    """
    ref = 10e-9 + np.arange(cycles) / F_REF
    fb = ref[0] + np.arange(cycles) / (F_REF * (1 + offset))
    fb = fb - 2e-9 * np.exp(-(ref - ref[0]) / 50e-9)
    for index, value in outlier:
        fb[index] += value
    out = fb[0] + np.arange(8 * cycles - 4) / (F_OUT * (1 + offset))
    return ref, fb, out


def test_lock_case():
    ref, fb, out = settling_loop()
    is_locked, lock_time, residual, f_out = waves.locked(ref, fb, out, 8, F_REF)
    assert is_locked
    # 2 ns e^(-k/5) falls below 20 ps at k = 24
    assert lock_time == pytest.approx(ref[24])
    assert residual < 1e-12
    assert f_out == pytest.approx(F_OUT, rel=1e-9)
    # Wrong divide ratio by one, and by a factor of 2
    assert not waves.locked(ref, fb, out, 7, F_REF)[0]
    assert not waves.locked(ref, fb, out, 8, F_REF / 2)[0]


def test_slow_frequency_error_is_not_locked():
    ref, fb, out = settling_loop(offset=1.5e-3)
    is_locked, lock_time, residual, f_out = waves.locked(ref, fb, out, 8, F_REF)
    assert not is_locked
    assert lock_time is None
    assert residual > 20e-12
    assert f_out == pytest.approx(F_OUT * 1.0015, rel=1e-6)


def test_frequency_error_alone_is_not_locked():
    ref, fb, _ = settling_loop()
    out = fb[0] + np.arange(8 * ref.size) * 1.002 / F_OUT
    is_locked, _, residual, f_out = waves.locked(ref, fb, out, 8, F_REF)
    assert residual < 20e-12
    assert f_out == pytest.approx(F_OUT / 1.002, rel=1e-6)
    assert not is_locked


@pytest.mark.parametrize("sign", [1, -1])
def test_one_sample_off_in_last_window(sign):
    ref, fb, out = settling_loop(outlier=[(-7, sign * 25e-12)])
    is_locked, lock_time, residual, _ = waves.locked(ref, fb, out, 8, F_REF)
    assert not is_locked
    assert residual == pytest.approx(25e-12, abs=0.1e-12)
    assert lock_time == pytest.approx(ref[-6])


@pytest.mark.parametrize("first, second", [(-25e-12, 31e-12), (31e-12, -25e-12)])
def test_residual_is_the_worst_in_both_orders(first, second):
    ref, fb, out = settling_loop(outlier=[(-12, first), (-4, second)])
    residual = waves.locked(ref, fb, out, 8, F_REF)[2]
    assert residual == pytest.approx(31e-12, abs=0.1e-12)


def test_old_error_outside_window_keeps_lock():
    ref, fb, out = settling_loop(outlier=[(-30, 40e-12)])
    is_locked, lock_time, _, _ = waves.locked(ref, fb, out, 8, F_REF)
    assert is_locked
    assert lock_time == pytest.approx(ref[-29])


# QUADRATURE SPACING

def test_spacings_in_order():
    spacing = waves.spacings(*quadrature([88, 92, 89]))
    assert spacing == pytest.approx((88, 92, 89, 91), abs=1e-6)
    assert sum(spacing) == pytest.approx(360, abs=1e-9)


def test_spacings_with_uncommon_first_and_last_cycles():
    i, q, ib, qb = quadrature([88, 92, 89])
    spacing = waves.spacings(i[:-3], q[2:], ib, qb[1:])
    assert spacing == pytest.approx((88, 92, 89, 91), abs=1e-6)


def test_spacings_catch_swapped_i_and_q():
    i, q, ib, qb = quadrature([88, 92, 89])
    spacing = waves.spacings(q, i, ib, qb)
    assert spacing == pytest.approx((272, 180, 89, 179), abs=1e-6)
    assert sum(spacing) == pytest.approx(720, abs=1e-9)


def test_spacings_from_waveforms():
    t = np.arange(0, 15e-9, 0.5e-12)
    period = 1 / F_OUT
    delays = 0.2e-9 + np.cumsum([0, 91, 88, 92]) / 360 * period
    edges = [waves.rising_edges(t, clock(t, period, 0.5, delay), VDD / 2) for delay in delays]
    assert waves.spacings(*edges) == pytest.approx((91, 88, 92, 89), abs=0.01)


# SUPPLY POWER

def test_power_of_known_current():
    t = np.linspace(0, 10e-9, 2001)
    current = -5e-3 + 2e-3 * np.sin(2 * np.pi * 800e6 * t)
    assert waves.power(t, current, VDD, 0, 10e-9) == pytest.approx(9.0, abs=1e-3)
    assert waves.power(t, -current, VDD, 0, 10e-9) == pytest.approx(-9.0, abs=1e-3)


def test_power_interval_between_samples():
    t = np.linspace(0, 10e-9, 11)
    current = -1e-3 * t / 1e-9
    current[[1, 9]] = -50e-3
    # Mean of -1 mA/ns * t over [2.5, 7.5] ns is -5 mA, and the spikes outside must not count
    assert waves.power(t, current, 2.0, 2.5e-9, 7.5e-9) == pytest.approx(10.0, rel=1e-9)


# SINE EDGES AND FREQUENCY

def sine(freq, stop, step, phase=0.0):
    t = np.arange(0, stop + step / 2, step)
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * freq * t + phase)


def test_frequency_of_a_sine():
    t, v = sine(800e6, 20e-9, 5e-12, phase=-0.5)
    edges = waves.rising_edges(t, v, 0.9)
    assert edges.size == 16
    assert edges[0] == pytest.approx(0.5 / (2 * np.pi * 800e6), abs=1e-13)
    assert waves.frequency(edges) == pytest.approx(800e6, rel=1e-4)


def test_sine_edges_are_rising_only():
    t, v = sine(100e6, 50e-9, 10e-12, phase=np.pi / 2)
    # A rising crossing of sin(wt + pi/2) sits at three quarters of a period
    assert waves.rising_edges(t, v, 0.9)[0] == pytest.approx(7.5e-9, abs=1e-12)
    assert waves.falling_edges(t, v, 0.9)[0] == pytest.approx(2.5e-9, abs=1e-12)


def test_frequency_ignores_edge_noise():
    rng = np.random.default_rng(7)
    edges = np.arange(40) / 700e6 + rng.uniform(-1e-12, 1e-12, 40)
    assert waves.frequency(edges) == pytest.approx(700e6, rel=1e-4)


def test_duty_known_answer_and_swapped_edges():
    period = 1.25e-9
    rises = np.arange(10) * period
    falls = rises + 0.3 * period
    assert waves.duty(rises, falls) == pytest.approx(30.0, abs=1e-9)
    assert waves.duty(falls, rises[1:]) == pytest.approx(70.0, abs=1e-9)


# TUNING CURVES

VDD_TT = 1.8
PRESETS = (0.8, 0.9, 1.2)          # 4/9, 1/2 and 6/9 of 1.8 V
GRID_TT = np.round(np.linspace(0.6, 1.4, 9), 6)


def curve(slopes, start=600.0):
    """Frequency over GRID_TT with the given slope (MHz/V) in each of the eight 0.1 V segments."""
    return start + np.concatenate(([0.0], np.cumsum(np.asarray(slopes, dtype=float) * 0.1)))


def table(bands):
    """bands: {code: (frequency at 0.6 V, slopes)}. Rows (band, vctrl, frequency) and one at 0 V, outside the window."""
    rows = []
    for band, (start, slopes) in bands.items():
        freq = curve(slopes, start)
        rows += [(band, v, f) for v, f in zip(GRID_TT, freq)]
        rows.append((band, 0.0, freq[0] * 0.9))
    return rows


def test_band_curves_keep_the_window_only_and_sort():
    rows = table({3: (700.0, [400] * 8)})
    curves = waves.band_curves(rows[::-1], 0.6, 1.4)
    vctrl, freq = curves[3]
    assert vctrl == pytest.approx(GRID_TT)
    assert freq[0] == pytest.approx(700.0) and freq[-1] == pytest.approx(1020.0)


def test_band_curves_refuse_a_missing_window_end():
    rows = [r for r in table({0: (1000.0, [400] * 8), 1: (900.0, [400] * 8)}) if not (r[0] == 1 and r[1] > 1.35)]
    with pytest.raises(ValueError, match="both window ends"):
        waves.band_curves(rows, 0.6, 1.4)


@pytest.mark.parametrize("row", [(0, 1.0), (0, 1.0, 0.0), (0, 1.0, float("nan")), (0, "x", 800.0),
                                 ("0", 1.0, 800.0), (0.5, 1.0, 800.0), (0, 1.0, 800.0, 1)])
def test_band_curves_refuse_garbled_rows(row):
    with pytest.raises(ValueError):
        waves.band_curves(table({0: (1000.0, [400] * 8)}) + [row], 0.6, 1.4)


def test_band_curves_refuse_an_empty_table_and_a_repeated_point():
    with pytest.raises(ValueError):
        waves.band_curves([], 0.6, 1.4)
    with pytest.raises(ValueError, match="two points"):
        waves.band_curves(table({0: (1000.0, [400] * 8)}) + [(0, 1.0, 900.0)], 0.6, 1.4)


def test_secant_known_answer_and_order():
    freq = curve([100, 100, 300, 500, 500, 300, 100, 100])
    # (30 + 50 + 50 + 30) MHz over 0.4 V
    assert waves.secant(GRID_TT, freq, 0.8, 1.2) == pytest.approx(400.0)
    with pytest.raises(ValueError):
        waves.secant(GRID_TT, freq, 1.2, 0.8)
    with pytest.raises(ValueError, match="no sample"):
        waves.secant(GRID_TT, freq, 0.76, 1.2)


def test_credited_window_known_answer():
    # Secant 400 MHz/V, so 280 to 560 MHz/V is credited
    freq = curve([200, 300, 400, 400, 400, 400, 300, 200])
    assert waves.credited_window(GRID_TT, freq, 0.8, 1.2, 0.9) == (1, 7)
    freq = curve([300, 250, 400, 400, 400, 400, 500, 700])
    assert waves.credited_window(GRID_TT, freq, 0.8, 1.2, 0.9) == (2, 7)


@pytest.mark.parametrize("slopes, window", [
    ([400, 400, 400, 400, 400, 400, 400, 270], (0, 7)),
    ([270, 400, 400, 400, 400, 400, 400, 400], (1, 8)),
    ([400, 400, 400, 400, 400, 400, 400, 570], (0, 7)),
    ([570, 400, 400, 400, 400, 400, 400, 400], (1, 8)),
])
def test_credited_window_cuts_a_low_or_high_gain_at_either_end(slopes, window):
    assert waves.credited_window(GRID_TT, curve(slopes), 0.8, 1.2, 0.9) == window


def test_credited_window_stops_at_the_first_bad_segment_from_the_middle():
    # The credited segment at 0.6 V is cut off from the middle by the bad one at 0.7 V
    freq = curve([400, 200, 400, 400, 400, 400, 400, 400])
    assert waves.credited_window(GRID_TT, freq, 0.8, 1.2, 0.9) == (2, 8)


def test_credited_window_is_none_when_the_middle_fails():
    freq = curve([400, 400, 900, 900, 100, 100, 400, 400])
    assert waves.credited_window(GRID_TT, freq, 0.8, 1.2, 0.9) is None


def test_credited_window_refuses_a_falling_secant():
    freq = curve([-400] * 8, start=1500.0)
    with pytest.raises(ValueError, match="not positive"):
        waves.credited_window(GRID_TT, freq, 0.8, 1.2, 0.9)


def test_credited_ranges_known_answer_and_uncredited_band():
    curves = waves.band_curves(table({4: (600.0, [200, 300, 400, 400, 400, 400, 300, 200]),
                                      5: (500.0, [400, 400, 900, 900, 100, 100, 400, 400])}), 0.6, 1.4)
    windows = waves.credited_ranges(curves, *PRESETS[::2], PRESETS[1])
    assert list(windows) == [4]
    window = windows[4]
    assert (window["start_v"], window["stop_v"]) == (pytest.approx(0.7), pytest.approx(1.3))
    assert (window["low_mhz"], window["high_mhz"]) == (pytest.approx(620.0), pytest.approx(840.0))
    assert window["secant"] == pytest.approx(400.0)
    assert (window["start_gain"], window["stop_gain"]) == (pytest.approx(300.0), pytest.approx(300.0))


# BANDS AND COVERAGE

def test_overlap_known_answer_and_order():
    assert waves.overlap((500, 660), (600, 800)) == pytest.approx(10.0)
    assert waves.overlap((600, 800), (500, 660)) == pytest.approx(60.0)
    assert waves.overlap((500, 570), (600, 800)) == pytest.approx(-5.0)


def test_coverage_known_answer():
    ranges = {0: (900, 1200), 1: (750, 1000), 2: (620, 820), 3: (520, 680)}
    low, high, pairs = waves.coverage(ranges, 700)
    assert (low, high) == (520, 1200)
    assert pairs == [pytest.approx(100 * 100 / 900), pytest.approx(100 * 70 / 750),
                     pytest.approx(100 * 60 / 620)]


def test_coverage_picks_the_extremes_in_either_order():
    # The fastest top and slowest bottom need not sit in the end bands
    ranges = {0: (900, 1100), 1: (750, 1250), 2: (620, 820), 3: (640, 680)}
    assert waves.coverage(ranges, 700)[:2] == (620, 1250)
    ranges = {0: (900, 1250), 1: (750, 1100), 2: (640, 820), 3: (620, 680)}
    assert waves.coverage(ranges, 700)[:2] == (620, 1250)


def test_a_band_gap_breaks_coverage():
    ranges = {0: (900, 1200), 1: (750, 880), 2: (620, 820), 3: (520, 680)}
    low, high, pairs = waves.coverage(ranges, 700)
    assert (low, high) == (520, 880)
    assert len(pairs) == 2
    assert waves.coverage(ranges, 1000)[:2] == (900, 1200)


def test_an_uncredited_band_ends_coverage():
    ranges = {0: (900, 1200), 2: (650, 950), 3: (560, 700)}
    assert waves.coverage(ranges, 700) == (560, 950, [pytest.approx(100 * 50 / 650)])


def test_coverage_refuses_an_unreached_target_or_no_band():
    with pytest.raises(ValueError):
        waves.coverage({0: (900, 1200), 1: (750, 880)}, 700)
    with pytest.raises(ValueError):
        waves.coverage({}, 700)


# GAIN AND PUSHING

def gain_case():
    curves = waves.band_curves(table({2: (600.0, [200] * 8), 3: (700.0, [250] * 8)}), 0.6, 1.4)
    return curves, {2: (0, 8), 3: (0, 8)}


def test_gain_at_known_answer():
    curves, windows = gain_case()
    # Band 3 reaches 800 MHz at 1.0 V, band 2 only at 1.6 V, beyond its window
    assert waves.gain_at(curves, windows, 800, 0.9) == (3, pytest.approx(1.0), pytest.approx(250.0))
    assert waves.gain_at(curves, windows, 720, 0.9) == (3, pytest.approx(0.68), pytest.approx(250.0))


@pytest.mark.parametrize("middle, band", [(0.9, 3), (1.3, 2)])
def test_gain_at_takes_the_band_nearest_the_middle_in_either_order(middle, band):
    curves, windows = gain_case()
    # 740 MHz sits at 0.76 V in band 3 and at 1.3 V in band 2
    assert waves.gain_at(curves, windows, 740, middle)[0] == band
    assert waves.gain_at(curves, dict(reversed(list(windows.items()))), 740, middle)[0] == band


def test_gain_at_keeps_to_the_credited_span():
    curves, _ = gain_case()
    # Band 3 may only use 0.6 to 0.8 V (700 to 750 MHz), so band 2 at 1.4 V is the one left for 760 MHz
    assert waves.gain_at(curves, {2: (0, 8), 3: (0, 2)}, 760, 0.9) == (2, pytest.approx(1.4), pytest.approx(200.0))
    with pytest.raises(ValueError, match="no credited window"):
        waves.gain_at(curves, {2: (0, 8), 3: (0, 2)}, 800, 0.9)
    with pytest.raises(ValueError):
        waves.gain_at(curves, {}, 740, 0.9)


def test_gain_at_uses_the_segment_slope_not_a_chord():
    curves = waves.band_curves(table({3: (700.0, [100, 100, 300, 500, 500, 300, 100, 100])}), 0.6, 1.4)
    # 700, 710, 720, 750, 800, 850, 880, 890, 900: 800 MHz is the end of the 500 MHz/V segment
    band, vctrl, gain = waves.gain_at(curves, {3: (2, 6)}, 790, 0.9)
    assert (band, vctrl, gain) == (3, pytest.approx(0.98), pytest.approx(500.0))


def test_pushing_known_answer_and_sign():
    supply = [1.71, 1.8, 1.89]
    assert waves.pushing(supply, [737.0, 800.0, 863.0]) == pytest.approx(700.0)
    assert waves.pushing(supply[::-1], [737.0, 800.0, 863.0]) == pytest.approx(-700.0)
    assert waves.pushing([1.89, 1.71], [863.0, 737.0]) == pytest.approx(700.0)


# OSCILLATOR BENCH POINTS AND MEASURE

@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_window_points_hold_the_presets(vdd):
    low, high, presets, coarse, grid = osc.window_points(vdd)
    assert (low, high) == (pytest.approx(0.6), pytest.approx(vdd - 0.4))
    assert presets == pytest.approx([vdd * 4 / 9, vdd / 2, vdd * 6 / 9], abs=1e-6)
    assert len(grid) == 9 and grid == sorted(grid)
    assert set(coarse) <= set(grid)
    assert max(np.diff(grid)) < 0.16


def oscillator_wave(q_delay, duty=0.47, period=1 / F_OUT):
    t = np.arange(0, 14e-9, 1e-12)
    return np.column_stack([t, clock(t, period, duty, 0.2e-9), clock(t, period, 0.5, 0.2e-9 + q_delay * period),
                            np.full(t.size, -1e-3), np.full(t.size, -0.5e-3)])


def test_oscillator_measure_known_answer():
    freq, lag, duty, ring, d2s = osc.measure(oscillator_wave(0.25), VDD, 4.0)
    assert freq == pytest.approx(800.0, rel=1e-6)
    assert lag == pytest.approx(0.25, abs=1e-4)
    assert duty == pytest.approx(47.0, abs=0.01)
    assert (ring, d2s) == (pytest.approx(1.8, rel=1e-6), pytest.approx(0.9, rel=1e-6))


def test_oscillator_measure_catches_swapped_i_and_q():
    assert osc.measure(oscillator_wave(-0.25), VDD, 4.0)[1] == pytest.approx(0.75, abs=1e-4)


def test_oscillator_measure_refuses_too_few_cycles():
    with pytest.raises(ValueError):
        osc.measure(oscillator_wave(0.25), VDD, 11.0)


# BAD INPUT

T4 = np.arange(4) * 1e-9
GOOD_CALLS = {
    "frequency": lambda: waves.frequency([1e-9, 2e-9]),
    "duty": lambda: waves.duty([0, 2e-9], [1e-9]),
}


@pytest.mark.parametrize("call", [
    lambda: waves.rising_edges([], [], 0.9),
    lambda: waves.rising_edges([0.0], [0.0], 0.9),
    lambda: waves.rising_edges(T4, [0, 1.8, np.nan, 0], 0.9),
    lambda: waves.falling_edges(T4[::-1], [0, 1.8, 0, 1.8], 0.9),
    lambda: waves.rising_edges(T4, [0, 1.8, 0], 0.9),
    lambda: waves.frequency([]),
    lambda: waves.frequency([1e-9]),
    lambda: waves.frequency([2e-9, 1e-9, 3e-9]),
    lambda: waves.frequency([1e-9, np.nan, 3e-9]),
    lambda: waves.phase_error([], [1e-9]),
    lambda: waves.phase_error([1e-9], []),
    lambda: waves.locked(np.arange(20) * 1e-8, np.arange(20) * 1e-8, np.arange(160) * 1.25e-9, 8, F_REF),
    lambda: waves.locked(np.arange(30) * 1e-8, np.arange(30) * 1e-8, [1e-9], 8, F_REF),
    lambda: waves.locked(np.arange(30) * 1e-8, np.arange(30) * 1e-8, np.arange(240) * 1.25e-9, 0, F_REF),
    lambda: waves.spacings([0.0], [1e-9], [2e-9], [3e-9]),
    lambda: waves.spacings(*quadrature([88, 92, 89], cycles=1)),
    lambda: waves.spacings(np.arange(10) * 1e-9, *quadrature([88, 92, 89], cycles=10)[1:]),
    lambda: waves.duty([0.0], [1e-9]),
    lambda: waves.duty([0, 2e-9, 4e-9], [1e-9, 1.5e-9, 3e-9]),
    lambda: waves.duty([0, 2e-9, 4e-9], [3e-9]),
    lambda: waves.power(T4, [-1e-3] * 4, VDD, 1e-9, 1e-9),
    lambda: waves.power(T4, [-1e-3] * 4, VDD, -1e-9, 2e-9),
    lambda: waves.power(T4, [-1e-3, np.nan, 0, 0], VDD, 0, 2e-9),
    lambda: waves.power(T4, [-1e-3] * 4, 0.0, 0, 2e-9),
    lambda: waves.rising_edges([0, 2e-9, 1e-9], [0.0, 1.8, 0.0], 0.9),
    lambda: waves.rising_edges(T4, [0, np.inf, 0, 1.8], 0.9),
    lambda: waves.duty([0, 1e-9, 2e-9], [0.5e-9]),
    lambda: waves.frequency([1e-9, 2e-9, 2e-9, 3e-9]),
    lambda: waves.band_curves([(0, 0.6, 800.0), (0, 1.4, 900.0)], 1.4, 0.6),
    lambda: waves.pushing([1.8], [800.0]),
    lambda: waves.pushing([1.71, 1.89], [800.0]),
    lambda: waves.pushing([1.8, 1.8], [790.0, 810.0]),
    lambda: waves.pushing([1.71, 1.89], [790.0, np.nan]),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("name", sorted(GOOD_CALLS))
def test_minimum_input_is_accepted(name):
    assert np.isfinite(GOOD_CALLS[name]())


# RAW FILES

@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    """The folder of the raw files that ngspice writes from the RC case deck."""
    folder = tmp_path_factory.mktemp("raws")
    deck = folder / "rc_raw.cir"
    deck.write_text((CASES / "rc_raw.cir").read_text())
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder


@needs("ngspice")
def test_binary_and_ascii_raw_agree(raws):
    t, data = waves.read_raw(raws / "rc_tran_binary.raw")
    t_ascii, data_ascii = waves.read_raw(raws / "rc_tran_ascii.raw")
    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert t.size == 234 and t[-1] == pytest.approx(20e-9)
    assert t_ascii == pytest.approx(t, rel=1e-12)
    for name in data:
        assert data_ascii[name] == pytest.approx(data[name], abs=1e-12)


@needs("ngspice")
def test_raw_values_match_the_circuit(raws):
    t, data = waves.read_raw(raws / "rc_tran_binary.raw")
    assert waves.rising_edges(t, data["v(in)"], 0.5) == pytest.approx([1.05e-9, 11.05e-9], abs=1e-15)
    assert waves.falling_edges(t, data["v(in)"], 0.5) == pytest.approx([6.05e-9, 16.05e-9], abs=1e-15)
    # The source delivers current into the resistor, which ngspice reads as negative
    expected = -(data["v(in)"] - data["v(out)"]) / 1e3
    assert data["i(v1)"] == pytest.approx(expected, abs=1e-9)
    assert data["i(v1)"].min() < -0.5e-3


def binary_case(tmp_path, raws, edit):
    data = (raws / "rc_tran_binary.raw").read_bytes()
    path = tmp_path / "case.raw"
    path.write_bytes(edit(data))
    return path


@pytest.mark.parametrize("edit", [
    lambda data: data[:-8],
    lambda data: data[:data.index(b"Binary:") + 100],
    lambda data: data[:data.index(b"Variables:\n") + 20],
    lambda data: data.replace(b"No. Points: 234", b"No. Points: 0  "),
    lambda data: data.replace(b"No. Variables: 4", b"No. Variables: 0"),
    lambda data: data.replace(b"No. Points: 234", b"No. Points: 2x4"),
    lambda data: data.replace(b"Flags: real", b"Flags: odd "),
    lambda data: b"",
    lambda data: bytes(range(256)) * 4,
])
@needs("ngspice")
def test_bad_binary_raw_raises(tmp_path, raws, edit):
    with pytest.raises(ValueError):
        waves.read_raw(binary_case(tmp_path, raws, edit))


@pytest.mark.parametrize("edit", [
    lambda text: text[:-200],
    lambda text: text.replace("1.000000000000000e-12", "1.0000000000x0000e-12", 1),
    lambda text: text.replace("No. Points: 234", "No. Points: 235"),
])
@needs("ngspice")
def test_bad_ascii_raw_raises(tmp_path, raws, edit):
    path = tmp_path / "case.raw"
    path.write_text(edit((raws / "rc_tran_ascii.raw").read_text()))
    with pytest.raises(ValueError):
        waves.read_raw(path)


@needs("ngspice")
def test_complex_and_missing_raw_raise(tmp_path, raws):
    with pytest.raises(ValueError, match="complex"):
        waves.read_raw(raws / "rc_ac.raw")
    with pytest.raises(ValueError, match="no such"):
        waves.read_raw(tmp_path / "absent.raw")


# LOCK PLOT

def test_plot_lock_writes_png(tmp_path):
    png = tmp_path / "lock.png"
    subprocess.run([sys.executable, str(BENCH / "plot_lock.py"), str(CASES / "lock_small.csv"), str(png),
                    "lock tt N=8"], check=True)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_fitted_frequency_beats_end_edges_on_scattered_edges():
    # Alternate edges 0.6 ps early and late, as linear interpolation on a coarse grid leaves them.
    scatter = 0.6e-12 * (-1.0) ** np.arange(19)
    scatter[-1] = 0.6e-12
    scatter[0] = -0.6e-12
    edges = 40e-9 + np.arange(19) / 800.024e6 + scatter
    end_edges = waves.frequency(edges[:17]) / 800.024e6 - 1
    fitted = waves.fitted_frequency(edges) / 800.024e6 - 1
    assert end_edges == pytest.approx(-60e-6, rel=0.02)
    assert abs(fitted) < 20e-6
    assert abs(fitted) < abs(end_edges) / 3


def test_fitted_frequency_of_exact_edges():
    assert waves.fitted_frequency(np.arange(5) / 700e6) == pytest.approx(700e6, rel=1e-12)
    assert waves.fitted_frequency(3e-9 + np.arange(40) / 123e6) == pytest.approx(123e6, rel=1e-12)


@pytest.mark.parametrize("edges", [[1e-9, 2e-9], [1e-9, np.nan, 3e-9], [3e-9, 2e-9, 1e-9], [[1e-9, 2e-9, 3e-9]]])
def test_fitted_frequency_refuses_bad_edges(edges):
    with pytest.raises(ValueError):
        waves.fitted_frequency(edges)
