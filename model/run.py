"""Parameter files of the real-number model and its two testbenches, run in Icarus or Verilator."""

import math
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
ROOT = MODEL.parent

# PARAMETER NAMES
LOOP_NAMES = (
    ["vdd_v", "fref_hz", "vctrl_points_v"]
    + [f"band_freq_hz_{band}" for band in range(16)]
    + ["icp_a_n6", "icp_a_n7", "icp_a_n8", "pump_mismatch", "pump_offset_s", "pump_gain",
       "pfd_reset_s", "pfd_delay_s", "div_delay_s",
       "filter_r_ohm", "filter_c_f", "filter_c3_f", "hold_r_ohm", "preset_v"]
)
ALL_NAMES = LOOP_NAMES + [
    "bias_settle_s", "phase_offset_deg", "duty_untrimmed_pct", "duty_shift_pct", "skew_delay_s",
    "leg_tau_s", "comp_offset_v", "mon_gain_v_per_deg", "mon_gain_v_per_pct",
    "mon_pair_error_deg_chop0", "mon_pair_error_deg_chop1",
    "mon_duty_error_pct_chop0", "mon_duty_error_pct_chop1",
]

NAME = re.compile(r"[a-z_][a-z0-9_]*$")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")

# SOURCES
LOOP_SOURCES = ["kq_params.sv", "kq_pfd_model.sv", "kq_cp_model.sv", "kq_vhold_model.sv",
                "kq_lf_model.sv", "kq_vco_model.sv", "kq_div_model.sv"]
CORE_SOURCES = LOOP_SOURCES + ["kq_bias_model.sv", "kq_trim_model.sv", "kq_monitor_model.sv",
                               "kq_core_model.sv"]
COLD_START_SUMMARY = ("settled", "settle_s", "spacing_deg", "duty_pct", "band", "gain",
                      "locked", "cal_done", "cal_fail")

# A bound on a hung simulator only. Every run ends on its own cycle or time limit.
HANG_S = 3600


class ModelError(RuntimeError):
    pass


# PARAMETER FILES

def write_params(values, path, comments=()):
    """Write name and values a line, with the comment lines first."""
    lines = [f"# {text}" for text in comments]
    for name, value in values.items():
        if not NAME.match(name):
            raise ValueError(f"{name!r} is not a parameter name")
        numbers = list(value) if isinstance(value, (list, tuple, np.ndarray)) else [value]
        if not numbers:
            raise ValueError(f"{name} has no value")
        for number in numbers:
            if isinstance(number, bool) or not isinstance(number, (int, float, np.floating, np.integer)) \
                    or not math.isfinite(number):
                raise ValueError(f"{name} has a value that is not a finite number: {number!r}")
        lines.append(name + " " + " ".join(f"{float(number):.9g}" for number in numbers))
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """name -> list of floats. A garbled line, a repeated name or a name without values raises."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        name, values = fields[0], fields[1:]
        if not NAME.match(name):
            raise ValueError(f"{path}:{number}: {name!r} is not a parameter name")
        if name in params:
            raise ValueError(f"{path}:{number}: {name} is given twice")
        if not values:
            raise ValueError(f"{path}:{number}: {name} has no value")
        for value in values:
            if not NUMBER.match(value):
                raise ValueError(f"{path}:{number}: {value!r} is not a number")
        params[name] = [float(value) for value in values]
    return params


def require(params, names):
    missing = [name for name in names if name not in params]
    if missing:
        raise ModelError("parameters missing: " + ", ".join(missing))


# SIMULATOR RUNS

def _run(command, workdir, what):
    try:
        done = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=HANG_S,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise ModelError(f"{what}: {command[0]} not found") from error
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{what}: no end after {HANG_S} s") from error
    text = done.stdout + done.stderr
    (Path(workdir) / f"{what.replace(' ', '_')}.log").write_text(text)
    failed = [line for line in text.splitlines()
              if re.match(r"\s*(FATAL|ERROR|%Error|%Fatal)", line) or "Assertion failed" in line]
    if done.returncode != 0 or failed:
        raise ModelError(f"{what} failed (exit {done.returncode}): " + " | ".join(failed[:3] or text.splitlines()[-3:]))
    return done.stdout


def _build(top, sources, workdir, simulator):
    """Compile and return the command that runs the testbench."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    files = [str(source) for source in sources]
    if simulator == "icarus":
        image = workdir / f"{top}.vvp"
        _run(["iverilog", "-g2012", "-I", str(MODEL), "-o", str(image), "-s", top] + files, workdir,
             f"{top} compile")
        return ["vvp", "-n", str(image)]
    if simulator == "verilator":
        objects = workdir / f"{top}_obj"
        _run(["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
              "-Wno-TIMESCALEMOD", "-Wno-ZERODLY", "--top-module", top, "-Mdir", str(objects), "-o", top, f"-I{MODEL}"]
             + files, workdir, f"{top} compile")
        return [str(objects / top)]
    raise ValueError(f"unknown simulator {simulator!r}")


# Simulator lines that are not results: Verilator's report and finish lines.
def _is_trailer(line):
    return line.startswith("- ") or not line.strip()


def step_response(params_path, n, band, gain, vctrl0, freq_offset, step_s, cycles, workdir,
                  simulator="icarus"):
    """(t, phase error) in s for a reference phase step, one pair per reference edge."""
    params_path = Path(params_path).resolve()
    require(read_params(params_path), LOOP_NAMES)
    if not (6 <= n <= 8 and 0 <= band <= 15 and 0 <= gain <= 15 and int(cycles) > 0):
        raise ValueError("n, band, gain or cycles out of range")
    command = _build("tb_step", [MODEL / name for name in LOOP_SOURCES + ["tb_step.sv"]], workdir, simulator)
    command += [f"+params={params_path}", f"+n={int(n)}", f"+band={int(band)}", f"+gain={int(gain)}",
                f"+vctrl0={vctrl0:.9g}", f"+freq_offset={freq_offset:.9g}", f"+step_s={step_s:.9g}",
                f"+cycles={int(cycles)}"]
    output = _run(command, Path(workdir).resolve(), "tb_step run")

    times, errors = [], []
    for line in output.splitlines():
        if _is_trailer(line):
            continue
        fields = line.split()
        if len(fields) != 2 or not all(NUMBER.match(field) for field in fields):
            raise ModelError(f"tb_step printed an unparsed line: {line!r}")
        times.append(float(fields[0]))
        errors.append(float(fields[1]))
    if len(times) != int(cycles):
        raise ModelError(f"tb_step printed {len(times)} reference cycles, {int(cycles)} asked for")
    return np.array(times), np.array(errors)


def cold_start(params_path, n=8, workdir=None, skew_error_deg=None, duty_error_pct=None,
               simulator="icarus", limit_s=100e-6):
    """Settle time, the four calibrated spacings and duties, band, gain and flags from reset."""
    params_path = Path(params_path).resolve()
    require(read_params(params_path), ALL_NAMES)
    if workdir is None:
        workdir = Path(tempfile.mkdtemp(prefix="coldstart_", dir=ROOT / "build"))
    sources = [MODEL / name for name in CORE_SOURCES] + [ROOT / "rtl" / "kq_ctrl.sv", MODEL / "tb_coldstart.sv"]
    for source in sources:
        if not source.exists():
            raise ModelError(f"{source} is missing")
    command = _build("tb_coldstart", sources, workdir, simulator)
    command += [f"+params={params_path}", f"+n={int(n)}", f"+limit_s={limit_s:.9g}"]
    if skew_error_deg is not None:
        command.append(f"+skew_error_deg={skew_error_deg:.9g}")
    if duty_error_pct is not None:
        command.append(f"+duty_error_pct={duty_error_pct:.9g}")
    output = _run(command, Path(workdir).resolve(), "tb_coldstart run")

    summary = {}
    for line in output.splitlines():
        if _is_trailer(line):
            continue
        match = re.match(r"(\w+) = (\S+)$", line.strip())
        if not match or match.group(1) not in COLD_START_SUMMARY or not NUMBER.match(match.group(2)):
            raise ModelError(f"tb_coldstart printed an unparsed line: {line!r}")
        summary.setdefault(match.group(1), []).append(float(match.group(2)))
    for name in COLD_START_SUMMARY:
        wanted = 4 if name in ("spacing_deg", "duty_pct") else 1
        if len(summary.get(name, [])) != wanted:
            raise ModelError(f"tb_coldstart gave {len(summary.get(name, []))} values of {name}, {wanted} expected")

    settled = bool(summary["settled"][0])
    return {
        "settle_s": summary["settle_s"][0] if settled else math.inf,
        "spacing_deg": summary["spacing_deg"],
        "duty_pct": summary["duty_pct"],
        "band": int(summary["band"][0]),
        "gain": int(summary["gain"][0]),
        "cal_fail": bool(summary["cal_fail"][0]),
        "cal_done": bool(summary["cal_done"][0]),
        "locked": bool(summary["locked"][0]),
    }
