import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import needs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import run  # noqa: E402

STEP_PARAMS = ROOT / "tests" / "cases" / "model_step_params.txt"
needs_icarus = needs("iverilog")
needs_verilator = needs("verilator")


# PARAMETER FILES

def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    run.write_params({"filter_r_ohm": 7500, "preset_v": [0.8, 0.9, 1.2], "pump_offset_s": -1.5e-12},
                     path, comments=["typed in for a test"])
    text = path.read_text()
    assert text.startswith("# typed in for a test\n")
    assert run.read_params(path) == {"filter_r_ohm": [7500.0], "preset_v": [0.8, 0.9, 1.2],
                                     "pump_offset_s": [-1.5e-12]}


def test_read_params_skips_comments_and_blank_lines(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# header\n\nvdd_v 1.8   # supply\n  fref_hz\t1e8\n")
    assert run.read_params(path) == {"vdd_v": [1.8], "fref_hz": [1e8]}


@pytest.mark.parametrize("line", ["vdd_v 1.8.1", "vdd_v abc", "vdd_v", "Vdd 1.8", "vdd_v 1.8e", "vdd_v nan"])
def test_read_params_rejects_garbled_lines(tmp_path, line):
    path = tmp_path / "params.txt"
    path.write_text(f"fref_hz 1e8\n{line}\n")
    with pytest.raises(ValueError):
        run.read_params(path)


def test_read_params_rejects_a_repeated_name(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("vdd_v 1.8\nvdd_v 1.71\n")
    with pytest.raises(ValueError, match="twice"):
        run.read_params(path)


def test_read_params_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        run.read_params(tmp_path / "absent.txt")


@pytest.mark.parametrize("value", [math.nan, math.inf, [], True, "1.0"])
def test_write_params_rejects_bad_values(tmp_path, value):
    with pytest.raises(ValueError):
        run.write_params({"vdd_v": value}, tmp_path / "params.txt")


def test_typed_in_sets_hold_every_name():
    for corner in ("tt", "ss", "ff"):
        params = run.read_params(ROOT / "tests" / "cases" / f"model_params_{corner}.txt")
        run.require(params, run.ALL_NAMES)
        points = len(params["vctrl_points_v"])
        assert params["vctrl_points_v"][0] == 0.0 and points >= 9
        assert all(len(params[f"band_freq_hz_{band}"]) == points for band in range(16))
        assert len(params["duty_shift_pct"]) == 64 and len(params["skew_delay_s"]) == 128


# STEP RESPONSE

def first_correction(params, step_s):
    """Phase error at the second reference edge, from the filter and ring equations at 0.1 ps steps."""
    current = params["icp_a_n8"][0]
    gain = params["pump_gain"][0]
    r, c, c3 = params["filter_r_ohm"][0], params["filter_c_f"][0], params["filter_c3_f"][0]
    pfd_delay, div_delay = params["pfd_delay_s"][0], params["div_delay_s"][0]
    points = params["vctrl_points_v"]
    curve = params["band_freq_hz_0"]
    kvco = (curve[-1] - curve[1]) / (points[-1] - points[1])
    f0 = np.interp(1.0, points, curve)
    period = 8 / f0
    # The reference edge is at 0 and fb at step_s. Only the part of up or dn that the other
    # does not overlap carries net charge, between the two edges, both delayed by the PFD,
    # and its first 20 ps carry the pump's gain.
    dt = 0.1e-12
    t = np.arange(min(0.0, step_s), step_s + period - div_delay, dt)
    early, late = sorted((0.0, step_s))
    drive = np.where((t >= early + pfd_delay) & (t < late + pfd_delay), math.copysign(current, step_s), 0.0)
    drive = np.where(t < early + pfd_delay + 20e-12, gain * drive, drive)
    v3 = vc = phase = 0.0
    for i_pump in drive:
        flow = (v3 - vc) / r
        v3 += (i_pump - flow) / c3 * dt
        vc += flow / c * dt
        phase += kvco * v3 * dt
    return step_s - phase / f0


@needs_icarus
@pytest.mark.parametrize("step_s", [0.2e-9, -0.2e-9])
def test_step_response_known_first_correction(tmp_path, step_s):
    params = run.read_params(STEP_PARAMS)
    times, errors = run.step_response(STEP_PARAMS, 8, 3, 5, 1.0, 0.0, step_s, 60, tmp_path)
    assert times[0] == 0.0 and times[1] == pytest.approx(10e-9, rel=1e-6)
    assert errors[0] == pytest.approx(step_s, abs=1e-15)
    expected = first_correction(params, step_s)
    assert abs(step_s - expected) > 20e-12
    assert errors[1] == pytest.approx(expected, abs=0.5e-12)
    assert abs(errors[-1]) < 20e-12


def step_params(tmp_path, name, **changes):
    params = run.read_params(STEP_PARAMS) | {key: [value] for key, value in changes.items()}
    path = tmp_path / f"{name}.txt"
    run.write_params(params, path)
    return path


@needs_icarus
@pytest.mark.parametrize("step_s, ratio", [(10e-12, 1.2), (-10e-12, 1.2), (0.2e-9, 1.02)])
def test_pump_gain_acts_on_the_first_20_ps(tmp_path, step_s, ratio):
    # A lone pulse of 10 ps is all gain, one of 200 ps carries it over a tenth of its width.
    corrections = []
    for gain in (1.0, 1.2):
        path = step_params(tmp_path, f"gain_{gain}", pump_gain=gain)
        _, errors = run.step_response(path, 8, 3, 5, 1.0, 0.0, step_s, 3, tmp_path / f"run_{gain}")
        corrections.append(step_s - errors[1])
    assert corrections[0] * step_s > 0
    assert corrections[1] / corrections[0] == pytest.approx(ratio, rel=2e-3)


@needs_icarus
@pytest.mark.parametrize("offset_s", [6e-12, -30e-12])
def test_step_response_locks_at_the_pump_offset_with_gain(tmp_path, offset_s):
    path = step_params(tmp_path, "offset", pump_gain=1.2, pump_offset_s=offset_s, pump_mismatch=0.05)
    _, errors = run.step_response(path, 8, 3, 5, 1.0, 0.0, 0.0, 400, tmp_path)
    assert np.mean(errors[-20:]) == pytest.approx(offset_s, abs=0.1e-12)


@needs_icarus
@pytest.mark.parametrize("gain", [0.5, 1.5])
def test_step_response_refuses_a_pump_gain_out_of_range(tmp_path, gain):
    path = step_params(tmp_path, "wide", pump_gain=gain)
    with pytest.raises(run.ModelError, match="pump_gain"):
        run.step_response(path, 8, 3, 5, 1.0, 0.0, 0.2e-9, 10, tmp_path)


@needs_icarus
def test_step_response_frequency_offset_sign(tmp_path):
    # A ring 0.1 % fast with no phase step makes fb lead at first, so the error goes negative.
    times, errors = run.step_response(STEP_PARAMS, 8, 3, 5, 1.0, 1e-3, 0.0, 10, tmp_path)
    assert errors[0] == pytest.approx(0.0, abs=1e-15)
    assert errors[1] < -5e-12


@needs_icarus
@needs_verilator
def test_step_response_same_in_verilator(tmp_path):
    icarus = run.step_response(STEP_PARAMS, 8, 3, 5, 1.0, 0.0, 0.2e-9, 20, tmp_path / "icarus")
    verilator = run.step_response(STEP_PARAMS, 8, 3, 5, 1.0, 0.0, 0.2e-9, 20, tmp_path / "verilator",
                                  simulator="verilator")
    assert np.array_equal(icarus[0], verilator[0])
    assert np.allclose(icarus[1], verilator[1], rtol=0.0, atol=1e-15)


@pytest.mark.parametrize("name", ["filter_c3_f", "pump_gain"])
def test_step_response_missing_name_fails(tmp_path, name):
    params = run.read_params(STEP_PARAMS)
    del params[name]
    path = tmp_path / "short.txt"
    run.write_params(params, path)
    with pytest.raises(run.ModelError, match=name):
        run.step_response(path, 8, 3, 5, 1.0, 0.0, 0.2e-9, 10, tmp_path)


@needs_icarus
def test_step_response_fatal_in_model_fails(tmp_path):
    params = run.read_params(STEP_PARAMS)
    params["icp_a_n8"] = params["icp_a_n8"][:15]
    path = tmp_path / "short_table.txt"
    run.write_params(params, path)
    with pytest.raises(run.ModelError, match="icp_a_n8"):
        run.step_response(path, 8, 3, 5, 1.0, 0.0, 0.2e-9, 10, tmp_path)


@needs_icarus
def test_step_response_garbled_value_in_model_fails(tmp_path):
    # The runner's own reader would stop this file, so the model's reader is run on it directly.
    path = tmp_path / "garbled.txt"
    path.write_text(STEP_PARAMS.read_text().replace("filter_r_ohm 7500", "filter_r_ohm 7.5k"))
    command = run._build("tb_step", [run.MODEL / name for name in run.LOOP_SOURCES + ["tb_step.sv"]],
                         tmp_path, "icarus")
    with pytest.raises(run.ModelError, match="not a number"):
        run._run(command + [f"+params={path}"], tmp_path, "tb_step run")


def test_cold_start_missing_name_fails(tmp_path):
    with pytest.raises(run.ModelError, match="bias_settle_s"):
        run.cold_start(STEP_PARAMS, 8, tmp_path)


# COLD START SUMMARY

SUMMARY = """settled = 1
settle_s = 3.5e-05
spacing_deg = 90.1
spacing_deg = 89.8
spacing_deg = 90.3
spacing_deg = 89.8
duty_pct = 49.9
duty_pct = 50.1
duty_pct = 50.0
duty_pct = 49.7
band = 5
gain = 7
locked = 1
cal_done = 1
cal_fail = 0
- tb_coldstart.sv:120: Verilog $finish
"""


@pytest.fixture
def fake_simulator(monkeypatch):
    printed = {}
    monkeypatch.setattr(run, "_build", lambda top, sources, workdir, simulator: ["true"])
    monkeypatch.setattr(run, "_run", lambda command, workdir, what: printed["text"])
    return printed


def test_cold_start_reads_summary(tmp_path, fake_simulator):
    fake_simulator["text"] = SUMMARY
    result = run.cold_start(ROOT / "tests" / "cases" / "model_params_tt.txt", 8, tmp_path)
    assert result["settle_s"] == 3.5e-05
    assert result["spacing_deg"] == [90.1, 89.8, 90.3, 89.8]
    assert result["duty_pct"] == [49.9, 50.1, 50.0, 49.7]
    assert (result["band"], result["gain"]) == (5, 7)
    assert result["locked"] and result["cal_done"] and not result["cal_fail"]


def test_cold_start_not_settled_is_infinite(tmp_path, fake_simulator):
    fake_simulator["text"] = SUMMARY.replace("settled = 1", "settled = 0")
    assert run.cold_start(ROOT / "tests" / "cases" / "model_params_tt.txt", 8, tmp_path)["settle_s"] == math.inf


@pytest.mark.parametrize("change", [("spacing_deg = 90.3\n", ""), ("gain = 7", "gain = seven"),
                                    ("band = 5", "band 5"), ("cal_fail = 0\n", "")])
def test_cold_start_garbled_summary_fails(tmp_path, fake_simulator, change):
    fake_simulator["text"] = SUMMARY.replace(*change)
    with pytest.raises(run.ModelError):
        run.cold_start(ROOT / "tests" / "cases" / "model_params_tt.txt", 8, tmp_path)
