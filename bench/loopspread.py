"""Parts of the loop gain's spread at each N, from the figures and parameter file of a model bench run."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopdesign  # noqa: E402
from model import read_params  # noqa: E402

DIVIDES = (6, 7, 8)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PER_N = ("gain_code", "gain_code_low", "gain_code_high", "band", "kvco_secant_mhz_per_v", "kvco_start_mhz_per_v",
         "kvco_end_mhz_per_v", "kvco_lock_mhz_per_v", "bandwidth_lock_mhz", "phase_margin_lock_deg")
PARAMS = ("filter_r_ohm", "filter_c_f", "filter_c3_f", "pfd_delay_s", "div_delay_s", "fref_hz")
AGREEMENT = 0.01   # recomputed lock bandwidth against the bench's own
UNIT_A = 5e-6      # pump unit at gain 1
PRESET_SPACING_V = 0.388   # gain presets' spacing that kq_ctrl's target assumes, hold block bench at tt


def read_figures(path):
    """name -> list of values, from the 'name = value' lines of a bench's log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def one(figures, name):
    values = figures.get(name)
    if not values:
        raise ValueError(f"no figure {name}")
    if len(values) != 1 or not math.isfinite(values[0]):
        raise ValueError(f"figure {name} is {values}, one finite value expected")
    return values[0]


def spread(figures, params, logic, scale=1.0):
    """One row a N: the factors whose product is the loop gain Icp K R / N over the logic's target at R_FILTER.

    unit is the pump current at the picked code over the logic's pump table at 5 uA a unit, step the logic's
    product of table and count slope over its target (the code's step and the count's resolution), presets
    the gain presets' design spacing over the measured one (the count slope reads K times that spacing),
    r the filter resistor over its drawn value, and local the local gain over the secant at the window's
    ends and at the lock point. The bandwidth and margin are recomputed with the run's filter and delays;
    scale multiplies every pump current.
    """
    for name in PARAMS:
        if len(params.get(name, ())) != 1:
            raise ValueError(f"parameter {name} missing")
    presets = params.get("preset_v", ())
    if len(presets) != 3 or not presets[0] < presets[1] < presets[2]:
        raise ValueError(f"preset_v is {presets}, three rising values expected")
    r, c, c3, f_ref = (params[name][0] for name in ("filter_r_ohm", "filter_c_f", "filter_c3_f", "fref_hz"))
    delay = 0.5 / f_ref + params["pfd_delay_s"][0] + params["div_delay_s"][0]
    filt = {"r": r, "c": c, "c3": c3, "delay": delay}
    count = logic["GAIN_COUNT_CYCLES"]
    spacing = presets[2] - presets[0]
    rows = []
    for n in DIVIDES:
        got = {name: one(figures, f"{name}_n{n}") for name in PER_N}
        table = params.get(f"icp_a_n{n}")
        if not table or len(table) != 16:
            raise ValueError(f"parameter icp_a_n{n} needs 16 values")
        codes = [int(got[name]) for name in ("gain_code_low", "gain_code", "gain_code_high")]
        icp = {code: table[code] * scale for code in codes}
        secant = got["kvco_secant_mhz_per_v"] * 1e6
        ends = [got["kvco_start_mhz_per_v"] * 1e6, got["kvco_end_mhz_per_v"] * 1e6]
        lock = got["kvco_lock_mhz_per_v"] * 1e6
        if min(ends + [lock, secant]) <= 0:
            raise ValueError(f"oscillator gain not positive at N = {n}")
        bandwidths = [loopdesign.bandwidth(icp[code], k, n, **filt) for code in codes[::2] for k in ends]
        margins = [loopdesign.phase_margin(icp[code], k, n, **filt) for code in codes[::2] for k in ends]
        lock_bandwidth = loopdesign.bandwidth(icp[codes[1]], lock, n, **filt)
        lock_margin = loopdesign.phase_margin(icp[codes[1]], lock, n, **filt)
        # A count one off moves the code within its range, and the loop can lock with any of them.
        top_bandwidth = loopdesign.bandwidth(icp[codes[2]], lock, n, **filt)
        top_margin = loopdesign.phase_margin(icp[codes[2]], lock, n, **filt)
        if scale == 1.0 and abs(lock_bandwidth / 1e6 / got["bandwidth_lock_mhz"] - 1) > AGREEMENT:
            raise ValueError(f"lock bandwidth at N = {n} recomputes to {lock_bandwidth / 1e6:.3f} MHz against the "
                             f"bench's {got['bandwidth_lock_mhz']:.3f}")
        units = {code: logic["units"][code] for code in codes}
        slope = count * secant * spacing / f_ref
        rows.append({"n": n, "band": int(got["band"]), "codes": codes, "icp_ua": icp[codes[1]] * 1e6,
                     "secant_mhz_per_v": secant / 1e6,
                     "unit": icp[codes[1]] / (units[codes[1]] / 64 * n * UNIT_A),
                     "step": [units[code] * slope / logic["LOOP_TARGET"] for code in codes],
                     "presets": PRESET_SPACING_V / spacing, "r": r / loopdesign.R_FILTER,
                     "local": [k / secant for k in ends] + [lock / secant],
                     "bandwidth_ends_mhz": [b / 1e6 for b in bandwidths],
                     "bandwidth_lock_mhz": lock_bandwidth / 1e6, "margin_ends_deg": margins,
                     "margin_lock_deg": lock_margin, "bandwidth_lock_top_mhz": top_bandwidth / 1e6,
                     "margin_lock_top_deg": top_margin})
    return rows


def markdown(label, rows):
    lines = []
    for row in rows:
        step = row["step"]
        icp_r = row["unit"] * row["presets"] * row["r"]
        lines.append(
            f"| {label} | {row['n']} | {row['band']}, {row['codes'][1]} ({row['codes'][0]} to {row['codes'][2]}) | "
            f"{row['icp_ua']:.1f} | {row['unit']:.3f} | {row['presets']:.3f} | {row['r']:.3f} | {icp_r:.3f} | "
            f"{step[1]:.3f} ({step[0]:.3f} to {step[2]:.3f}) | {min(row['local'][:2]):.2f}, {row['local'][2]:.2f} | "
            f"{min(row['bandwidth_ends_mhz']):.2f} to {max(row['bandwidth_ends_mhz']):.2f}, "
            f"{row['bandwidth_lock_mhz']:.2f} ({row['bandwidth_lock_top_mhz']:.2f}) | "
            f"{min(row['margin_ends_deg'] + [row['margin_lock_deg'], row['margin_lock_top_deg']]):.1f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="model bench run folders (spec/model/CORNER) holding command.log "
                        "and model_params.txt")
    parser.add_argument("--scale", type=float, default=1.0, help="factor on every pump current")
    parser.add_argument("--rtl", default=str(loopdesign.LOGIC), help="kq_ctrl.sv whose loop target the runs used")
    args = parser.parse_args(argv)
    print("| Run | N | Band, code (range) | Icp (uA) | Unit | Presets | R | Icp R | Step (range) | Local, ends and lock | "
          "Bandwidth, ends and lock (top code) (MHz) | Worst margin (deg) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    logic = loopdesign.logic_constants(args.rtl)
    for run in args.runs:
        folder = Path(run)
        rows = spread(read_figures(folder / "command.log"), read_params(folder / "model_params.txt"), logic,
                      args.scale)
        print("\n".join(markdown(folder.name, rows)))


if __name__ == "__main__":
    main()
