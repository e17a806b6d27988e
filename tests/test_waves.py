import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCH))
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
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("name", sorted(GOOD_CALLS))
def test_minimum_input_is_accepted(name):
    assert np.isfinite(GOOD_CALLS[name]())


# RAW FILES

def test_binary_and_ascii_raw_agree():
    t, data = waves.read_raw(CASES / "rc_tran_binary.raw")
    t_ascii, data_ascii = waves.read_raw(CASES / "rc_tran_ascii.raw")
    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert t.size == 234 and t[-1] == pytest.approx(20e-9)
    assert t_ascii == pytest.approx(t, rel=1e-12)
    for name in data:
        assert data_ascii[name] == pytest.approx(data[name], abs=1e-12)


def test_raw_values_match_the_circuit():
    t, data = waves.read_raw(CASES / "rc_tran_binary.raw")
    assert waves.rising_edges(t, data["v(in)"], 0.5) == pytest.approx([1.05e-9, 11.05e-9], abs=1e-15)
    assert waves.falling_edges(t, data["v(in)"], 0.5) == pytest.approx([6.05e-9, 16.05e-9], abs=1e-15)
    # The source delivers current into the resistor, which ngspice reads as negative
    expected = -(data["v(in)"] - data["v(out)"]) / 1e3
    assert data["i(v1)"] == pytest.approx(expected, abs=1e-9)
    assert data["i(v1)"].min() < -0.5e-3


def binary_case(tmp_path, edit):
    data = (CASES / "rc_tran_binary.raw").read_bytes()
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
def test_bad_binary_raw_raises(tmp_path, edit):
    with pytest.raises(ValueError):
        waves.read_raw(binary_case(tmp_path, edit))


@pytest.mark.parametrize("edit", [
    lambda text: text[:-200],
    lambda text: text.replace("1.000000000000000e-12", "1.0000000000x0000e-12", 1),
    lambda text: text.replace("No. Points: 234", "No. Points: 235"),
])
def test_bad_ascii_raw_raises(tmp_path, edit):
    path = tmp_path / "case.raw"
    path.write_text(edit((CASES / "rc_tran_ascii.raw").read_text()))
    with pytest.raises(ValueError):
        waves.read_raw(path)


def test_complex_and_missing_raw_raise(tmp_path):
    with pytest.raises(ValueError, match="complex"):
        waves.read_raw(CASES / "rc_ac.raw")
    with pytest.raises(ValueError, match="no such"):
        waves.read_raw(tmp_path / "absent.raw")


# LOCK PLOT

def test_plot_lock_writes_png(tmp_path):
    pytest.importorskip("matplotlib")
    png = tmp_path / "lock.png"
    subprocess.run([sys.executable, str(BENCH / "plot_lock.py"), str(CASES / "lock_small.csv"), str(png),
                    "lock tt N=8"], check=True)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
