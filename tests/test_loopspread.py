import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import loopdesign  # noqa: E402
import loopspread  # noqa: E402

LOGIC = loopdesign.logic_constants()
F_REF = 100e6
CODE = 7
SECANT = 600e6


def design_spacing():
    return loopspread.PRESET_SPACING_V


def case(unit=1.0, spacing_factor=1.0, r=7.5e3, ends=(0.7, 0.8), lock=1.2):
    """A run whose every factor is known: the step factor is set to exactly 1 by the secant at each N."""
    spacing = design_spacing() * spacing_factor
    params = {"filter_r_ohm": [r], "filter_c_f": [40e-12], "filter_c3_f": [1.2e-12], "pfd_delay_s": [0.5e-9],
              "div_delay_s": [0.5e-9], "fref_hz": [F_REF], "preset_v": [0.8, 0.8 + spacing / 2, 0.8 + spacing]}
    figures = {}
    filt = {"r": r, "c": 40e-12, "c3": 1.2e-12, "delay": 0.5 / F_REF + 1e-9}
    for n in loopspread.DIVIDES:
        params[f"icp_a_n{n}"] = [LOGIC["units"][code] / 64 * n * loopspread.UNIT_A * unit for code in range(16)]
        units = LOGIC["units"][CODE]
        secant = LOGIC["LOOP_TARGET"] * F_REF / (units * LOGIC["GAIN_COUNT_CYCLES"] * spacing)
        icp = params[f"icp_a_n{n}"][CODE]
        values = {"gain_code": CODE, "gain_code_low": CODE - 1, "gain_code_high": CODE + 1, "band": 4,
                  "kvco_secant_mhz_per_v": secant / 1e6, "kvco_start_mhz_per_v": ends[0] * secant / 1e6,
                  "kvco_end_mhz_per_v": ends[1] * secant / 1e6, "kvco_lock_mhz_per_v": lock * secant / 1e6,
                  "bandwidth_lock_mhz": loopdesign.bandwidth(icp, lock * secant, n, **filt) / 1e6,
                  "phase_margin_lock_deg": 60.0}
        for name, value in values.items():
            figures[f"{name}_n{n}"] = [float(value)]
    return figures, params


def test_every_factor_at_its_known_value():
    rows = loopspread.spread(*case(), LOGIC)
    assert [row["n"] for row in rows] == [6, 7, 8]
    for row in rows:
        assert row["unit"] == pytest.approx(1.0, rel=1e-9)
        assert row["presets"] == pytest.approx(1.0, rel=1e-9)
        assert row["r"] == pytest.approx(1.0, rel=1e-9)
        assert row["step"][1] == pytest.approx(1.0, rel=1e-9)
        assert row["step"][0] == pytest.approx(LOGIC["units"][CODE - 1] / LOGIC["units"][CODE], rel=1e-9)
        assert row["local"] == pytest.approx([0.7, 0.8, 1.2], rel=1e-9)


def test_factor_of_two_in_current_spacing_and_resistor():
    figures, params = case(unit=2.0, spacing_factor=2.0, r=15e3)
    for n in loopspread.DIVIDES:
        figures[f"bandwidth_lock_mhz_n{n}"] = [loopspread.spread(figures, params, LOGIC)[n - 6]["bandwidth_lock_mhz"]]
    row = loopspread.spread(figures, params, LOGIC)[0]
    assert row["unit"] == pytest.approx(2.0, rel=1e-9)
    assert row["presets"] == pytest.approx(0.5, rel=1e-9)
    assert row["r"] == pytest.approx(2.0, rel=1e-9)


def test_scale_moves_bandwidth_up_and_unit_with_it():
    base = loopspread.spread(*case(), LOGIC)[2]
    scaled = loopspread.spread(*case(), LOGIC, scale=1.25)[2]
    assert scaled["unit"] == pytest.approx(1.25 * base["unit"], rel=1e-9)
    assert scaled["bandwidth_lock_mhz"] > base["bandwidth_lock_mhz"] * 1.1


def test_worst_window_end_in_either_order():
    low_first = loopspread.markdown("x", loopspread.spread(*case(ends=(0.7, 0.9)), LOGIC))
    low_last = loopspread.markdown("x", loopspread.spread(*case(ends=(0.9, 0.7)), LOGIC))
    assert low_first == low_last
    assert "| 0.70, 1.20 |" in low_first[0]


def test_lock_at_the_top_code_of_the_range():
    row = loopspread.spread(*case(), LOGIC)[1]
    ratio = LOGIC["units"][CODE + 1] / LOGIC["units"][CODE]
    assert row["bandwidth_lock_top_mhz"] > row["bandwidth_lock_mhz"] * (1 + (ratio - 1) / 2)
    assert row["margin_lock_top_deg"] < row["margin_lock_deg"]


def test_bench_lock_bandwidth_disagreeing_fails():
    figures, params = case()
    figures["bandwidth_lock_mhz_n7"] = [figures["bandwidth_lock_mhz_n7"][0] * 1.05]
    with pytest.raises(ValueError, match="N = 7"):
        loopspread.spread(figures, params, LOGIC)


def test_missing_or_doubled_figure_fails():
    figures, params = case()
    del figures["kvco_lock_mhz_per_v_n8"]
    with pytest.raises(ValueError, match="kvco_lock_mhz_per_v_n8"):
        loopspread.spread(figures, params, LOGIC)
    figures, params = case()
    figures["gain_code_n6"] = [7.0, 8.0]
    with pytest.raises(ValueError, match="gain_code_n6"):
        loopspread.spread(figures, params, LOGIC)


def test_missing_parameter_or_short_table_fails():
    figures, params = case()
    del params["filter_r_ohm"]
    with pytest.raises(ValueError, match="filter_r_ohm"):
        loopspread.spread(figures, params, LOGIC)
    figures, params = case()
    params["icp_a_n6"] = params["icp_a_n6"][:15]
    with pytest.raises(ValueError, match="icp_a_n6"):
        loopspread.spread(figures, params, LOGIC)


def test_garbled_files_fail(tmp_path):
    params = tmp_path / "model_params.txt"
    params.write_text("# header\nfilter_r_ohm 7.5k\n")
    with pytest.raises(ValueError, match="unparsed"):
        loopspread.read_params(params)
    log = tmp_path / "command.log"
    log.write_text("gain_code_n6 = 7\ngain_code_n6 = 8\nnoise line\n")
    assert loopspread.read_figures(log) == {"gain_code_n6": [7.0, 8.0]}
