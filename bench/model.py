import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockruns  # noqa: E402
import loopdesign  # noqa: E402
import monitor_extraction as monitor_bench  # noqa: E402
import osc  # noqa: E402
import pump  # noqa: E402
from spice import BenchError, child_cpu_s, run_bench  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import run as model_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 100e6
DIVIDES = (6, 7, 8)
BANDS = 16
WINDOW_LOW = 0.6
WINDOW_HEADROOM = 0.4
WINDOW_POINTS = 8
TARGETS_HZ = (600e6, 700e6, 800e6)
NEAR_V = 0.03                     # a window point this close to a preset is dropped
# The offset read between 0 and 10 ps rather than 5 and 10 ps, as with seven errors, moved by 0.006 ps at tt
# and 0.025 ps at ff, inside the 0.1 ps kept on it.
PFD_ERRORS_S = (0.0, -10e-12, 10e-12)
PFD_BRACKET_S = (-20e-12, 20e-12)   # run too when 0 and +-10 ps do not bracket the zero crossing
DUTY_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
SKEW_CODES = (0, 32, 64, 96, 127)
SETTLE_LIMIT_S = 40e-6            # the specification's lock and calibration time from cold start
COLD_START_S = 100e-6             # length of the model's cold start run

MONITOR_NAMES = ("leg_tau_s", "comp_offset_v", "mon_gain_v_per_deg", "mon_gain_v_per_pct",
                 "mon_pair_error_deg_chop0", "mon_pair_error_deg_chop1",
                 "mon_duty_error_pct_chop0", "mon_duty_error_pct_chop1")

FIXED_NAMES = {
    "vdd_v": 1, "fref_hz": 1, "vctrl_points_v": None,
    **{f"band_freq_hz_{band}": None for band in range(BANDS)},
    "icp_a_n6": 16, "icp_a_n7": 16, "icp_a_n8": 16, "pump_mismatch": 1, "pump_offset_s": 1,
    "pump_gain": 1, "pfd_reset_s": 1, "pfd_delay_s": 1, "div_delay_s": 1,
    "filter_r_ohm": 1, "filter_c_f": 1, "filter_c3_f": 1, "hold_r_ohm": 1, "preset_v": 3, "bias_settle_s": 1,
    "phase_offset_deg": 4, "duty_untrimmed_pct": 4, "duty_shift_pct": 64, "skew_delay_s": 128,
    "leg_tau_s": 1, "comp_offset_v": 1, "mon_gain_v_per_deg": 1, "mon_gain_v_per_pct": 1,
    "mon_pair_error_deg_chop0": 4, "mon_pair_error_deg_chop1": 4,
    "mon_duty_error_pct_chop0": 4, "mon_duty_error_pct_chop1": 4,
}


# PARAMETER FILE

def check_params(params):
    """Every fixed name present once, with its count of finite values."""
    points = len(params.get("vctrl_points_v", ()))
    problems = []
    for name, count in FIXED_NAMES.items():
        values = params.get(name)
        if values is None:
            problems.append(f"{name} missing")
            continue
        wanted = points if count is None else count
        if len(values) != wanted or not all(math.isfinite(v) for v in values):
            problems.append(f"{name} has {len(values)} values, {wanted} finite ones expected")
    if points < 9 or params["vctrl_points_v"][0] != 0.0:
        problems.append("vctrl_points_v must start at 0.0 and hold at least 8 window points")
    return problems


def write_params(path, params, notes):
    problems = check_params(params)
    if problems:
        raise BenchError("parameter file incomplete: " + "; ".join(problems))
    lines = [f"# {note}" for note in notes]
    for name in FIXED_NAMES:
        lines.append(name + " " + " ".join(f"{value:.6g}" for value in params[name]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """name -> list of floats; a line that does not parse is an error."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, *values = line.split()
        try:
            params[name] = [float(value) for value in values]
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed value in {line!r}") from None
        if not values:
            raise ValueError(f"{path}:{number}: {name} has no value")
    return params


# OSCILLATOR

def window_grid(vdd, presets):
    """Evenly spaced window points with the three presets put in their place."""
    low, high = WINDOW_LOW, vdd - WINDOW_HEADROOM
    even = [low + (high - low) * k / (WINDOW_POINTS - 1) for k in range(WINDOW_POINTS)]
    kept = [v for v in even[1:-1] if min(abs(v - p) for p in presets) > NEAR_V]
    return sorted([low, high, *presets, *kept])


def sweep(work, name, pairs, guess, vdd):
    """Frequency in Hz of each (band, vctrl), from runs with device bypass and the short start-up.

    Against full runs at tt these moved band frequencies by up to 0.021 %, window ends and lock points by
    0.22 mV and local gains by 0.055 %, inside the 0.05 %, 1 mV and 1 % kept on them.
    """
    points = [osc.schedule(band, vctrl, guess, vdd, settle=True) for band, vctrl in pairs]
    rows = osc.sweep(str(work), name, points, vdd, bypass=True, settle=True)
    found = {(band, vctrl): rows[(band, round(vctrl, 6), round(vdd, 6))][0] * 1e6 for band, vctrl in pairs}
    return found


def frequency_guess(work, vdd):
    low, high = WINDOW_LOW, vdd - WINDOW_HEADROOM
    probe_points = [(0, 0.0, 12.0, 20.0, vdd), (0, high, 12.0, 20.0, vdd), (BANDS - 1, high, 24.0, 40.0, vdd)]
    probe = [osc.measure(wave, vdd, osc.SKIP_NS)[0] for wave in
             osc.simulate(str(work / "osc"), "probe", probe_points, "kick", vdd, bypass=True)]
    return osc.estimator(probe, low, high)


def oscillator_table(work, vdd, presets):
    """Every band at vss, the window ends and the presets, and the bands that the start-up picks for N = 6, 7
    and 8 at every window point.

    The logic's band search and gain counts read the presets alone, and the loop figures and the cold start
    read the picked bands, so no other band is run at the other window points.
    """
    low, high = WINDOW_LOW, vdd - WINDOW_HEADROOM
    guess = frequency_guess(work, vdd)

    coarse = [0.0, low, *presets, high]
    freq = sweep(work / "osc", "coarse", [(b, v) for b in range(BANDS) for v in coarse], guess, vdd)
    f_low, f_mid, f_high = ([freq[(b, p)] for b in range(BANDS)] for p in presets)

    logic = loopdesign.logic_constants()
    chosen = {n: loopdesign.logic_start(f_mid, f_low, f_high, n, logic) for n in DIVIDES}
    fine = {band for band, _, _ in chosen.values()}
    grid = window_grid(vdd, presets)
    extra = [(b, v) for b in sorted(fine) for v in grid if (b, v) not in freq]
    freq |= sweep(work / "osc", "fine", extra, guess, vdd)
    return freq, sorted(fine), chosen, [0.0, *grid]


def target_bands(freq, vdd):
    """Bands whose window ends span one of the target frequencies."""
    low, high = WINDOW_LOW, vdd - WINDOW_HEADROOM
    return [band for band in range(BANDS)
            if any(freq[(band, low)] <= target <= freq[(band, high)] for target in TARGETS_HZ)]


def band_table(work, vdd, presets, band):
    """One band at vss and every window point, for a model that runs in that band alone."""
    points = [0.0, *window_grid(vdd, presets)]
    return sweep(work / "osc", "band", [(band, v) for v in points], frequency_guess(work, vdd), vdd), points


def band_curve(freq, band, points):
    measured = sorted((v, f) for (b, v), f in freq.items() if b == band)
    vctrl = np.array([v for v, _ in measured])
    values = np.array([f for _, f in measured])
    return vctrl, values, np.interp(points, vctrl, values)


# MONITOR AND MODEL RUNS FROM OTHER PARTS

def monitor_figures(env, work):
    """Monitor lines of the parameter file, measured at this corner."""
    folder = work / "monitor"
    folder.mkdir(exist_ok=True)
    figures = monitor_bench.model_parameters(env, folder)
    missing = [name for name in MONITOR_NAMES if name not in figures]
    if missing:
        return None, "the monitor extraction gave no " + " ".join(missing)
    return {name: [float(value) for value in figures[name]] for name in MONITOR_NAMES}, None


def cold_start(params_path):
    """The model's run from reset with kq_ctrl."""
    return model_run.cold_start(params_path, n=8, workdir=params_path.parent / "cold_start",
                                limit_s=COLD_START_S), None


def cold_start_figures(result):
    """Figures and notes of a cold start. A run that never settles gets failing figures, and a result with a
    value missing or not finite raises."""
    try:
        flags = [int(result[name]) for name in ("band", "gain", "locked", "cal_done", "cal_fail")]
        settle = float(result["settle_s"])
        spacing = [float(value) for value in result["spacing_deg"]]
        duty = [float(value) for value in result["duty_pct"]]
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the cold start gave a garbled result: {error!r}") from None
    if len(spacing) != 4 or len(duty) != 4 or not all(map(math.isfinite, spacing + duty)) \
            or math.isnan(settle) or settle <= 0:
        raise BenchError(f"the cold start gave a garbled result: settle {settle}, spacing {spacing}, duty {duty}")

    band, gain, locked, cal_done, cal_fail = flags
    figures = [("model_band", band), ("model_gain_code", gain), ("model_locked", locked),
               ("model_cal_done", cal_done), ("model_cal_fail", cal_fail)]
    if math.isfinite(settle):
        figures += [("settle_us", settle * 1e6), ("settle_margin_pct", (1 - settle / SETTLE_LIMIT_S) * 100)]
        figures += [("spacing_calibrated_deg", value) for value in spacing]
        figures += [("duty_calibrated_pct", value) for value in duty]
        return figures, []

    # No calibrated spacing or duty exists without a settled run, so those rows get a failing 0.
    figures += [("settle_us", COLD_START_S * 1e6), ("settle_margin_pct", (1 - COLD_START_S / SETTLE_LIMIT_S) * 100)]
    figures += [("spacing_calibrated_deg", 0.0)] * 4 + [("duty_calibrated_pct", 0.0)] * 4
    notes = [f"the model did not lock and calibrate within its {COLD_START_S * 1e6:.0f} us cold start (locked "
             f"{locked}, cal_done {cal_done} at the end), so settle_us is the run's length and "
             "spacing_calibrated_deg and duty_calibrated_pct are printed as 0",
             "spacing at the end of the cold start " + " ".join(f"{value:.2f}" for value in spacing)
             + " deg, duty " + " ".join(f"{value:.2f}" for value in duty) + " %"]
    return figures, notes


# LOOP BENCH'S MODEL

def loop_params(env, directory, vdd, band, gain, vctrl_lock, n=8, support=None, currents=None):
    """The loop's model parameters from block runs at this corner, with the figures behind the pump and
    filter entries.

    The step response runs in one band, so that band alone is measured and its curve stands in every
    band's line. C3 carries everything else that hangs on vctrl (oscillator, pump, hold), which the
    filter's own run leaves out. A caller that has run blockruns.support, or blockruns.pump_currents at the
    middle preset, passes the result, so neither runs twice.
    """
    work = directory / "model_blocks"
    work.mkdir(exist_ok=True)
    if support is None:
        support = blockruns.support(env, work)
    presets = support["presets"]
    if currents is None:
        currents, _ = blockruns.pump_currents(env, work, presets[1])
    missing = [(divide - 6, code) for divide in DIVIDES for code in range(16) if (divide - 6, code) not in currents]
    if missing:
        raise BenchError(f"pump currents missing at N and gain codes {missing[:3]}")
    freq, points = band_table(work, vdd, presets, band)
    near = pump.transfer(env, work, gain, n, PFD_ERRORS_S, vctrl_lock, PFD_BRACKET_S)
    pfd_delay = blockruns.loop_delay(env, work, n - 6, gain, vctrl_lock, near["icp_a"])
    div_delay = blockruns.divider_delay(env, work)
    load = blockruns.vctrl_load(env, work, band, gain, blockruns.gain_bits(), vctrl_lock)

    params = {"vdd_v": [vdd], "fref_hz": [F_REF], "vctrl_points_v": list(points),
              "pump_mismatch": [near["icp_up_a"] / near["icp_dn_a"] - 1], "pump_offset_s": [near["offset_s"]],
              "pump_gain": [(near["gain_above"] + near["gain_below"]) / 2],
              "pfd_reset_s": [near["reset_s"]], "pfd_delay_s": [pfd_delay], "div_delay_s": [div_delay],
              "filter_r_ohm": [support["r"]], "filter_c_f": [support["c"]], "filter_c3_f": [support["c3"] + load],
              "hold_r_ohm": [support["hold_r"]], "preset_v": list(presets)}
    for divide in DIVIDES:
        params[f"icp_a_n{divide}"] = [sum(currents[(divide - 6, code)]) / 2 for code in range(16)]
    curve = list(band_curve(freq, band, points)[2])
    for number in range(16):
        params[f"band_freq_hz_{number}"] = curve
    figures = {"pump_offset_ps": near["offset_s"] * 1e12, "pump_alignment_ps": near["alignment_s"] * 1e12,
               "pump_gain_frac": min(near["gain_above"], near["gain_below"]), "filter_c3_pf": support["c3"] * 1e12,
               "vctrl_load_pf": load * 1e12}
    return params, figures


# LOOP EQUATIONS

def loop_figure(equation, icp, kvco, n, notes, **filt):
    """A loop equation's value, or 0 with a note where the loop has no crossover or -3 dB point in the
    equation's range. Pump current and gain that are not positive still raise."""
    for name, value in (("pump current", icp), ("oscillator gain", kvco)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} {value!r} at N = {n} is not a positive number")
    try:
        return equation(icp, kvco, n, **filt)
    except ValueError as error:
        notes.append(f"{equation.__name__} at N = {n}, {icp * 1e6:.2f} uA and {kvco / 1e6:.0f} MHz/V: {error}, "
                     "so it is printed as 0")
        return 0.0


# MAIN

def main():
    env = os.environ
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not env.get(key):
            raise BenchError(f"{key} is not set")
    work = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    low, high = WINDOW_LOW, vdd - WINDOW_HEADROOM
    figures, gaps, notes, shortfalls = [], [], [], []
    lap = {}

    def mark(step):
        lap[step] = child_cpu_s() + time.process_time()

    # SUPPORT BLOCKS
    support = blockruns.support(env, work)
    presets = support["presets"]
    settle = blockruns.bias_settle(env, work)
    mark("support")

    # OSCILLATOR
    freq, fine, chosen, points = oscillator_table(work, vdd, presets)
    mark("oscillator")

    # PUMP CURRENTS AT THE MIDDLE PRESET
    currents, width = blockruns.pump_currents(env, work, presets[1])
    if width < 4:
        notes.append(f"kq_cp has {width} gain bits, so codes {1 << width} to 15 repeat the lower codes")
    icp = {n: {g: sum(currents[(n - 6, g)]) / 2 for g in range(16)} for n in DIVIDES}
    mark("pump_currents")

    # START-UP CHOICES AND LOOP FIGURES
    # The logic's counts are whole fb periods, and each can land one count either side of the frequency's
    # own share, so the loop figures are taken at every code that a count difference one off gives.
    logic = loopdesign.logic_constants()
    loop_rows = {}
    for n in DIVIDES:
        band, stepped, slope = chosen[n]
        vctrl, f, _ = band_curve(freq, band, points)
        inside = vctrl >= low - 1e-9
        v_start, v_end, k_start, k_end, chord = loopdesign.credited_window(
            vctrl[inside], f[inside], presets[0], presets[2], (low, high))
        code = loopdesign.logic_gain_code(slope, logic)
        codes = sorted({loopdesign.logic_gain_code(slope + step * n, logic) for step in (-1, 0, 1)})
        v_lock, k_lock = loopdesign.lock_point(vctrl[inside], f[inside], n * F_REF)
        loop_rows[n] = dict(band=band, stepped=stepped, window=(v_start, v_end), kvco=(k_start, k_end),
                            secant=chord, code=code, codes=codes, icp=icp[n][code], v_lock=v_lock,
                            k_lock=k_lock, floor=float(f[0]))

    # PFD AND PUMP AT THE 800 MHZ LOCK POINT
    row8 = loop_rows[8]
    near = pump.transfer(env, work, row8["code"], 8, PFD_ERRORS_S, row8["v_lock"], PFD_BRACKET_S)
    up, dn, icp_lock = near["icp_up_a"], near["icp_dn_a"], near["icp_a"]
    charges, reset, offset = near["charge_c"], near["reset_s"], near["offset_s"]
    pump_gain = (near["gain_above"] + near["gain_below"]) / 2
    mark("pfd_pump")
    pfd_delay = blockruns.loop_delay(env, work, 2, row8["code"], row8["v_lock"], icp_lock)
    div_delay = blockruns.divider_delay(env, work)
    mark("delays")

    # TRIMS, AND THE RING WITH ITS LOADS AT 800 MHZ
    duty_shift, skew_delay = blockruns.trim_tables(env, work, DUTY_CODES, SKEW_CODES)
    mark("trims")
    core, chains = blockruns.ring_start(env, work, row8["band"], row8["v_lock"])
    offsets, duties, ring_hz = blockruns.ring_phases(env, work, row8["band"], row8["v_lock"],
                                                     nodesets=core | chains)
    mark("ring")
    shared = {name: value for name, value in core.items() if name.startswith(blockruns.RING_SHARED)}
    load = blockruns.vctrl_load(env, work, row8["band"], row8["code"], blockruns.gain_bits(), row8["v_lock"],
                                nodesets=shared | near["pump_nodes"])
    c3 = support["c3"] + load
    mark("vctrl_load")

    # LOOP EQUATIONS
    filt = {"r": support["r"], "c": support["c"], "c3": c3, "delay": 0.5 / F_REF + pfd_delay + div_delay}
    for n in DIVIDES:
        row = loop_rows[n]
        currents = [icp[n][code] for code in row["codes"]]
        row["bandwidth"] = [loop_figure(loopdesign.bandwidth, i, k, n, shortfalls, **filt)
                            for i in currents for k in row["kvco"]]
        row["margin"] = [loop_figure(loopdesign.phase_margin, i, k, n, shortfalls, **filt)
                         for i in currents for k in row["kvco"]]
        row["bandwidth_lock"] = loop_figure(loopdesign.bandwidth, row["icp"], row["k_lock"], n, shortfalls, **filt)
        row["margin_lock"] = loop_figure(loopdesign.phase_margin, row["icp"], row["k_lock"], n, shortfalls, **filt)
        row["spur"] = [loopdesign.spur_dbc(charges[0.0] * i / icp_lock, row["k_lock"], F_REF, filt["r"], filt["c"],
                                           filt["c3"]) for i in currents]

    # FIGURES
    # The rows judge the credited window's ends and the lock point alike, because the loop locks near the
    # middle of the window, where the local gain is highest.
    for n in DIVIDES:
        for value in loop_rows[n]["bandwidth"] + [loop_rows[n]["bandwidth_lock"]]:
            figures.append(("bandwidth_mhz", value / 1e6))
    for n in DIVIDES:
        for value in loop_rows[n]["margin"] + [loop_rows[n]["margin_lock"]]:
            figures.append(("phase_margin_deg", value))
    for n in DIVIDES:
        figures += [("spur_dbc", value) for value in loop_rows[n]["spur"]]
    for n in DIVIDES:
        row = loop_rows[n]
        figures += [(f"band_n{n}", row["band"]), (f"band_step_n{n}", int(row["stepped"])),
                    (f"gain_code_n{n}", row["code"]), (f"gain_code_low_n{n}", row["codes"][0]),
                    (f"gain_code_high_n{n}", row["codes"][-1]), (f"icp_ua_n{n}", row["icp"] * 1e6),
                    (f"kvco_secant_mhz_per_v_n{n}", row["secant"] / 1e6),
                    (f"window_start_v_n{n}", row["window"][0]), (f"window_end_v_n{n}", row["window"][1]),
                    (f"kvco_start_mhz_per_v_n{n}", row["kvco"][0] / 1e6),
                    (f"kvco_end_mhz_per_v_n{n}", row["kvco"][1] / 1e6),
                    (f"vctrl_lock_v_n{n}", row["v_lock"]), (f"kvco_lock_mhz_per_v_n{n}", row["k_lock"] / 1e6),
                    (f"bandwidth_lock_mhz_n{n}", row["bandwidth_lock"] / 1e6),
                    (f"phase_margin_lock_deg_n{n}", row["margin_lock"]),
                    (f"vss_floor_mhz_n{n}", row["floor"] / 1e6)]
    figures.append(("bands_swept", len(fine)))
    for band in sorted(set(fine) | set(target_bands(freq, vdd))):
        figures += [(f"band_vss_mhz_b{band}", freq[(band, 0.0)] / 1e6),
                    (f"band_low_mhz_b{band}", freq[(band, low)] / 1e6),
                    (f"band_high_mhz_b{band}", freq[(band, high)] / 1e6)]
    for n in DIVIDES:
        figures += [(f"icp_ua_n{n}_g{g}", icp[n][g] * 1e6) for g in (0, 7, 15)]
    for error, charge in sorted(charges.items()):
        label = ("m" if error < 0 else "p") + f"{abs(error) * 1e12:.0f}"
        figures.append((f"pump_net_ps_{label}", charge / icp_lock * 1e12))
    figures += [("pump_gain_frac", near["gain_below"]), ("pump_gain_frac", near["gain_above"]),
                ("pump_gain", pump_gain)]
    figures += [("pump_mismatch_pct", (up / dn - 1) * 100), ("pump_offset_ps", offset * 1e12),
                ("pfd_reset_ps", reset * 1e12), ("pfd_pump_delay_ps", pfd_delay * 1e12),
                ("div_delay_ps", div_delay * 1e12),
                ("filter_r_kohm", support["r"] / 1e3), ("filter_c_pf", support["c"] * 1e12),
                ("filter_c3_pf", support["c3"] * 1e12), ("vctrl_load_pf", load * 1e12),
                ("hold_r_kohm", support["hold_r"] / 1e3),
                ("preset_low_v", presets[0]), ("preset_middle_v", presets[1]), ("preset_high_v", presets[2]),
                ("bias_settle_us", settle * 1e6), ("ring_800_mhz", ring_hz / 1e6)]
    figures += [(f"phase_offset_{p}_deg", value) for p, value in zip(blockruns.PHASES, offsets)]
    figures += [(f"duty_untrimmed_{p}_pct", value) for p, value in zip(blockruns.PHASES, duties)]
    figures += [("duty_shift_code0_pct", duty_shift[0]), ("duty_shift_code63_pct", duty_shift[63]),
                ("skew_delay_code0_ps", skew_delay[0] * 1e12), ("skew_delay_code127_ps", skew_delay[127] * 1e12)]

    # PARAMETER FILE
    params = {"vdd_v": [vdd], "fref_hz": [F_REF], "vctrl_points_v": points,
              "pump_mismatch": [up / dn - 1], "pump_offset_s": [offset], "pump_gain": [pump_gain],
              "pfd_reset_s": [reset],
              "pfd_delay_s": [pfd_delay], "div_delay_s": [div_delay], "filter_r_ohm": [support["r"]],
              "filter_c_f": [support["c"]], "filter_c3_f": [c3], "hold_r_ohm": [support["hold_r"]],
              "preset_v": list(presets), "bias_settle_s": [settle], "phase_offset_deg": list(offsets),
              "duty_untrimmed_pct": list(duties), "duty_shift_pct": blockruns.interpolate_codes(duty_shift, 64),
              "skew_delay_s": blockruns.interpolate_codes(skew_delay, 128)}
    for n in DIVIDES:
        params[f"icp_a_n{n}"] = [icp[n][g] for g in range(16)]
    for band in range(BANDS):
        params[f"band_freq_hz_{band}"] = list(band_curve(freq, band, points)[2])
    coarse = [band for band in range(BANDS) if band not in fine]
    notes += [f"keaquad model parameters, generated by bench/model.py at corner {env['SIGNOFF_CORNER']}",
              "bands " + " ".join(map(str, coarse)) + " were run at vss, the window ends and the presets only, "
              "and their other points are linear between those",
              "duty_shift_pct and skew_delay_s are linear between the codes run: duty "
              + " ".join(map(str, DUTY_CODES)) + ", skew " + " ".join(map(str, SKEW_CODES)),
              "pfd_delay_s runs from the reference edge to half the pump current",
              "pump_offset_s is the phase error at which the net pump charge crosses zero",
              "pump_gain is the mean charge slope over -10 to +10 ps as a fraction of the static pump current",
              "filter_c3_f is the filter's C3 and the rest of the capacitance on vctrl (ring, idle pump, released "
              "hold) at the 800 MHz lock point"]

    # The block figures go out before the monitor runs, so that a failed monitor run still leaves them in
    # the log.
    show(figures)
    figures = []
    try:
        monitor, reason = monitor_figures(env, work)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        monitor, reason = None, f"the monitor extraction of bench/monitor_extraction.py failed: {error}"
    if monitor is None:
        gaps.append(reason)
    else:
        params |= monitor
        figures += [("leg_tau_ns", monitor["leg_tau_s"][0] * 1e9),
                    ("comp_offset_mv", monitor["comp_offset_v"][0] * 1e3),
                    ("mon_gain_mv_per_deg", monitor["mon_gain_v_per_deg"][0] * 1e3),
                    ("mon_gain_mv_per_pct", monitor["mon_gain_v_per_pct"][0] * 1e3)]
        for name in MONITOR_NAMES[4:]:
            figures += [(name, value) for value in monitor[name]]
    mark("monitor")

    if not gaps:
        params_path = work / "model_params.txt"
        write_params(params_path, params, notes)
        try:
            result, reason = cold_start(params_path)
            if result is not None:
                found, missed = cold_start_figures(result)
                figures += found
                shortfalls += missed
        except (RuntimeError, ValueError, KeyError, OSError) as error:
            result, reason = None, f"the cold start of model/run.py failed: {error}"
        if result is None:
            gaps.append(reason)
        mark("cold start")

    previous = 0.0
    for step, value in lap.items():
        figures.append((f"lap_{step.replace(' ', '_')}_min", (value - previous) / 60))
        previous = value
    figures.append(("cpu_min", previous / 60))
    show(figures)
    for note in notes + shortfalls:
        print(f"note: {note}", file=sys.stderr)
    if gaps:
        raise BenchError("; ".join(gaps))


def show(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    run_bench(main, "model")
