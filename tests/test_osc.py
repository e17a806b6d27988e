import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import osc  # noqa: E402

VDD = 1.8


# SIGNALS OF KNOWN ANSWER

def square(t, freq_hz, delay, duty=0.5, ramp=20e-12):
    """Trapezoid clock with mid-swing rising edges at delay + k / freq_hz."""
    period = 1 / freq_hz
    phase = np.mod(t - delay, period)
    up = np.clip((phase + ramp / 2) / ramp, 0, 1)
    down = np.clip((phase - duty * period + ramp / 2) / ramp, 0, 1)
    late = np.clip((phase - period + ramp / 2) / ramp, 0, 1)
    return VDD * (up - down + late)


def wave(stop_ns, freq_mhz, lag=0.25, duty=0.5, ring_ma=1.0, d2s_ma=0.5, early_mhz=None, early_ns=0.0):
    """Columns time, ci, cq, i(vring), i(vd2s) of a ring at freq_mhz, another frequency before early_ns."""
    t = np.arange(0, stop_ns * 1e-9, 1e-12)
    freq = freq_mhz * 1e6
    out_i = square(t, freq, 0.3e-9, duty)
    out_q = square(t, freq, 0.3e-9 + lag / freq)
    if early_mhz is not None:
        early = t < early_ns * 1e-9
        out_i[early] = square(t[early], early_mhz * 1e6, 0.3e-9, duty)
    return np.column_stack([t, out_i, out_q, np.full(t.size, -ring_ma * 1e-3), np.full(t.size, -d2s_ma * 1e-3)])


# MEASURE

def test_measure_known_answer():
    freq, lag, duty, ring, d2s = osc.measure(wave(14, 700.0, lag=0.25, duty=0.4), VDD, osc.SKIP_NS)
    assert freq == pytest.approx(700.0, rel=1e-5)
    assert lag == pytest.approx(0.25, abs=1e-4)
    assert duty == pytest.approx(40.0, abs=0.01)
    assert ring == pytest.approx(1.8, rel=1e-6)
    assert d2s == pytest.approx(0.9, rel=1e-6)


def test_measure_swapped_i_and_q():
    # Q leading I by a quarter reads as I leading by three quarters.
    assert osc.measure(wave(14, 700.0, lag=-0.25), VDD, osc.SKIP_NS)[1] == pytest.approx(0.75, abs=1e-4)


def test_measure_fails_on_too_few_edges_or_a_stuck_output():
    with pytest.raises(ValueError):
        osc.measure(wave(7, 700.0), VDD, osc.SKIP_NS)
    stuck = wave(14, 700.0)
    stuck[:, 2] = 0.0
    with pytest.raises(ValueError):
        osc.measure(stuck, VDD, osc.SKIP_NS)


# START-UP LEFT OUT OF A SWEEP RUN

def step_of(freq_mhz):
    return 1e6 / (osc.STEPS * freq_mhz * osc.MARGIN)


def test_settle_known_answers():
    assert osc.settle_ns(step_of(1000.0)) == pytest.approx(2.0)
    assert osc.settle_ns(step_of(700.0)) == pytest.approx(2 / 0.7)
    assert osc.settle_ns(step_of(300.0)) == pytest.approx(osc.SKIP_NS)


def test_schedule_with_and_without_the_short_start():
    guess = lambda band, vctrl: 1000.0  # noqa: E731
    full = osc.schedule(3, 0.9, guess, VDD)
    short = osc.schedule(3, 0.9, guess, VDD, settle=True)
    assert full[2] == pytest.approx(osc.SKIP_NS + osc.CYCLES * osc.MARGIN)
    assert short[2] == pytest.approx(2.0 + osc.CYCLES * osc.MARGIN)
    assert short[3] == full[3]


class FakeRuns:
    """Stands in for ngspice: every point oscillates at freq_mhz, at early_mhz for its first early_ns."""

    def __init__(self, freq_mhz, early_mhz=None, early_ns=0.0):
        self.freq_mhz, self.early_mhz, self.early_ns = freq_mhz, early_mhz, early_ns
        self.calls = []

    def __call__(self, folder, name, points, start, vdd, includes=("kq_vco",), bypass=False):
        self.calls.append((name, list(points), bypass))
        return [wave(point[2], self.freq_mhz, early_mhz=self.early_mhz, early_ns=self.early_ns)
                for point in points]


def test_sweep_measures_after_the_short_start(monkeypatch):
    # A 2 GHz point runs 2 ns of start-up and six cycles. Measured from SKIP_NS it would have too few
    # edges and run again.
    runs = FakeRuns(2000.0, early_mhz=1500.0, early_ns=1.9)
    monkeypatch.setattr(osc, "simulate", runs)
    point = osc.schedule(0, 1.4, lambda band, vctrl: 2000.0, VDD, settle=True)
    rows = osc.sweep("unused", "coarse", [point], VDD, bypass=True, settle=True)
    assert len(runs.calls) == 1 and runs.calls[0][2]
    assert rows[(0, 1.4, VDD)][0] == pytest.approx(2000.0, rel=1e-5)


def test_sweep_reruns_a_point_whose_guess_was_slow(monkeypatch):
    # The guess of 1000 MHz gives too coarse a step for 1400 MHz, so the point runs again with the
    # measured frequency as its guess.
    runs = FakeRuns(1400.0)
    monkeypatch.setattr(osc, "simulate", runs)
    point = osc.schedule(5, 0.9, lambda band, vctrl: 1000.0, VDD, settle=True)
    rows = osc.sweep("unused", "dense", [point], VDD, settle=True)
    assert [name for name, _, _ in runs.calls] == ["dense0", "dense1"]
    assert runs.calls[1][1][0][3] == pytest.approx(step_of(1400.0), rel=1e-4)
    assert rows[(5, 0.9, VDD)][0] == pytest.approx(1400.0, rel=1e-5)


def test_sweep_fails_when_the_rerun_misses_too(monkeypatch):
    runs = FakeRuns(1400.0)
    monkeypatch.setattr(osc, "simulate", runs)
    short = (5, 0.9, 3.0, step_of(1400.0), VDD)
    with pytest.raises(osc.BenchError):
        osc.sweep("unused", "dense", [short], VDD)
