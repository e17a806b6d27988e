import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import monitor_extraction  # noqa: E402

# LEG STARTS

def test_extraction_start_prefers_the_same_phase_then_the_same_kind_then_the_other_kind():
    bench = monitor_extraction.Extraction.__new__(monitor_extraction.Extraction)
    bench.vdd = 1.8
    bench.start_offsets = {("duty", 0, "i"): [(0.010, 0.030)], ("duty", 0, "q"): [(0.030, 0.050)]}
    assert bench._start("duty", 1, "i", 0.0) == pytest.approx((0.9 + 0.030, 0.9 + 0.010))
    assert bench._start("duty", 0, "q", 0.0) == pytest.approx((0.9 + 0.030, 0.9 + 0.050))
    assert bench._start("duty", 0, "ib", 0.0) == pytest.approx((0.9 + 0.020, 0.9 + 0.040))
    assert bench._start("duty", 1, "qb", 1.0) == pytest.approx((0.882 + 0.040, 0.918 + 0.020))
    assert bench._start("pair", 0, "iq", 0.0) == pytest.approx((0.9 + 0.020, 0.9 + 0.040))
    assert bench._start("pair", 1, "iq", 0.0) == pytest.approx((0.9 + 0.040, 0.9 + 0.020))
    bench.start_offsets = {}
    assert bench._start("pair", 0, "iq", 0.0) == pytest.approx((0.9, 0.9))


def test_extraction_threshold_is_the_mean_of_both_chop_states():
    bench = monitor_extraction.Extraction.__new__(monitor_extraction.Extraction)
    calls = []

    def bracket(resolution, common, chop, centre=0.0, half=0.02):
        calls.append((resolution, common, chop))
        bench.idle_shift = -0.0017
        return (0.0015, 3e-4) if chop == 0 else (-0.0005, 3e-4)
    bench.threshold_bracket = bracket
    assert bench.comparator_threshold(0.74) == pytest.approx(0.0005)
    resolution = monitor_extraction.OFFSET_RESOLUTION_V
    assert calls == [(resolution, 0.74, 0), (resolution, 0.74, 1)]


# MODEL PARAMETERS

def test_reading_error_of_a_known_leg_difference_in_both_chop_states():
    # 24 mV at 20 mV/deg reads 1.2 deg, against a true spacing error of 0.5 deg
    assert monitor_extraction.reading_error(0.024, 0.020, 0.5, 0) == pytest.approx(0.7)
    assert monitor_extraction.reading_error(-0.024, 0.020, 0.5, 1) == pytest.approx(0.7)
    assert monitor_extraction.reading_error(0.024, 0.020, 0.5, 1) == pytest.approx(-1.7)
    assert monitor_extraction.reading_error(0.020, 0.040, -1.0, 0) == pytest.approx(1.5)
    assert monitor_extraction.reading_error(0.040, 0.020, -1.0, 0) == pytest.approx(3.0)


def test_reading_error_of_garbled_input_fails():
    with pytest.raises(ValueError):
        monitor_extraction.reading_error(float("nan"), 0.02, 0.0, 0)
    with pytest.raises(ValueError):
        monitor_extraction.reading_error("garbled", 0.02, 0.0, 0)
    with pytest.raises(ValueError):
        monitor_extraction.reading_error(0.01, 0.0, 0.0, 0)
    with pytest.raises(ValueError):
        monitor_extraction.reading_error(0.01, -0.02, 0.0, 0)
    with pytest.raises(ValueError):
        monitor_extraction.reading_error(0.01, 0.02, 0.0, 2)


def parameter_lines():
    return {"leg_tau_s": [58e-9], "comp_offset_v": [0.004], "mon_gain_v_per_deg": [0.024],
            "mon_gain_v_per_pct": [0.037],
            "mon_pair_error_deg_chop0": [-0.3, -0.2, -0.1, -0.4], "mon_pair_error_deg_chop1": [0.1, 0.2, 0.3, 0.0],
            "mon_duty_error_pct_chop0": [-2.3, -3.4, -4.3, -4.2], "mon_duty_error_pct_chop1": [-2.1, -3.2, -4.0, -4.2]}


def test_checked_parameters_keep_every_value():
    lines = parameter_lines()
    assert monitor_extraction.checked_parameters(lines) == lines


@pytest.mark.parametrize("name, value", [
    ("comp_offset_v", None),
    ("mon_pair_error_deg_chop1", [0.1, 0.2, 0.3]),
    ("mon_duty_error_pct_chop0", [-2.3, float("nan"), -4.3, -4.2]),
    ("mon_gain_v_per_deg", ["garbled"]),
    ("mon_gain_v_per_pct", [-0.037]),
    ("leg_tau_s", 58e-9),
])
def test_checked_parameters_with_missing_or_garbled_value_fail(name, value):
    lines = parameter_lines()
    if value is None:
        del lines[name]
    else:
        lines[name] = value
    with pytest.raises(monitor_extraction.BenchError):
        monitor_extraction.checked_parameters(lines)


def test_checked_parameters_with_unknown_name_fail():
    with pytest.raises(monitor_extraction.BenchError):
        monitor_extraction.checked_parameters(parameter_lines() | {"mon_pair_error_deg": [0.0]})


# OPERATING POINT STARTS

class StubSession:
    """Records the node sets that each run would start from and ends at the solution given for its select."""

    def __init__(self, ends):
        self.settings = {"m0": 0, "m1": 0, "m2": 0, "m3": 1, "chop": 0}
        self.nodesets = {"xmux.a": 0.0}
        self.nodeset_names = {"xmux.a": "kq_nodeset0"}
        self.moved = {}
        self.ends = ends
        self.starts = []

    def run(self, changes, stop):
        self.settings |= changes
        self.starts.append(dict(self.moved))
        self.moved = {}
        end = self.ends[tuple(self.settings[name] for name in monitor_extraction.SELECTS)]
        if abs(end - self.nodesets["xmux.a"]) > monitor_extraction.MOVE_V:
            self.nodesets["xmux.a"] = end
            self.moved["kq_nodeset0"] = end
        return end


def select(m, chop):
    return {f"m{bit}": (m >> bit) & 1 for bit in range(4)} | {"chop": chop}


def test_runs_start_from_the_nearest_select_and_chop_run():
    ends = {(0, 0, 0, 1, 0): 0.1, (0, 0, 0, 0, 0): 0.2, (1, 0, 0, 0, 0): 0.3, (0, 1, 0, 0, 0): 0.4,
            (0, 1, 0, 0, 1): 0.5, (1, 1, 0, 0, 1): 0.6, (1, 1, 0, 0, 0): 0.7}
    bench = monitor_extraction.Extraction.__new__(monitor_extraction.Extraction)
    bench.session = StubSession(ends)
    bench.solutions, bench.select = {}, None
    bench.plain_run = bench.session.run
    for m, chop in ((8, 0), (0, 0), (1, 0), (2, 0), (3, 0), (2, 1), (3, 1)):
        bench.run_from_nearest(select(m, chop), 1e-9)
    starts = [start.get("kq_nodeset0") for start in bench.session.starts]
    # I-Q for Ib-Qb (one bit against two), Ib-Qb in chop 0 for it in chop 1 (one bit against two), and the
    # run before for Qb-I in chop 1, as it is no farther than Qb-I in chop 0
    assert starts == [None, 0.1, 0.2, 0.2, 0.4, 0.4, 0.5]
