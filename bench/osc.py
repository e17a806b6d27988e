#!/usr/bin/env python3
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402
from spice import BenchError, child_cpu_s, run_bench, timed_ngspice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BANDS = range(16)
GRID = 9              # evenly spaced vctrl points in the bands near the target range
SKIP_NS = 4.0         # start-up and bias settling left out of the measure
SETTLE_NS = 2.0       # the sweeps' shorter start-up, at least
SETTLE_PERIODS = 2    # and at least this many guessed periods
CYCLES = 6            # measured cycles
STEPS = 50            # time steps a cycle
MARGIN = 1.07         # on the frequency guess, for both the step and the stop time
STARTUP_NS = 30.0     # start-up check length, at least
STARTUP_CYCLES = 16   # a symmetric start grows from numerical noise for several cycles
STARTUP_STEPS = 20    # enough steps a cycle to see toggling
TARGET_MHZ = 700.0
GAIN_MHZ = 800.0
DENSE_MHZ = (600.0, 800.0)
PUSH = (0.95, 1.0, 1.05)   # supplies for the pushing, as a share of the corner's vdd
BYPASS_FREQ_TOLERANCE = 1e-3   # share of a frequency that device bypass may move it by

BENCH = """\
* keaquad oscillator bench
.include {header}
.include {netlist}
{includes}
.option method=trap{options}

* LOADS
.subckt load_inv vdd vss in out wn=1 wp=2
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={{wn}} l=0.15 ad={{wn*0.29}} as={{wn*0.29}} pd={{2*(wn+0.29)}} ps={{2*(wn+0.29)}}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={{wp}} l=0.15 ad={{wp*0.29}} as={{wp*0.29}} pd={{2*(wp+0.29)}} ps={{2*(wp+0.29)}}
.ends load_inv

* SUPPLIES
Vring vdd_ring 0 {{vdd}}
Vd2s vdd_d2s 0 {{vdd}}
Vload vdd_load 0 {{vdd}}

* CONTROL AND CODES
Vctl vctl_src 0 dc 1.0
XRctl vctl_src vctrl 0 sky130_fd_pr__res_high_po w=1 l=2.5
Vb0 b0_src 0 dc 0
Vb1 b1_src 0 dc 0
Vb2 b2_src 0 dc 0
Vb3 b3_src 0 dc 0
XRb0 b0_src b0 0 sky130_fd_pr__res_high_po w=1 l=2.5
XRb1 b1_src b1 0 sky130_fd_pr__res_high_po w=1 l=2.5
XRb2 b2_src b2 0 sky130_fd_pr__res_high_po w=1 l=2.5
XRb3 b3_src b3 0 sky130_fd_pr__res_high_po w=1 l=2.5

* BIAS, 10 UA INTO THE DIODE
* The bias supply stays at the corner's vdd in the pushing runs, as kq_bias's current does not follow vdd.
Vbias vdd_bias 0 {{vdd}}
XRbias vdd_bias ib 0 sky130_fd_pr__res_high_po w=0.35 l=115
XMbias ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OSCILLATOR
Xvco vdd_ring vdd_d2s 0 ib vctrl b0 b1 b2 b3 ci cq cib cqb clk kq_vco

* DIVIDER CLOCK BUFFER
Xdiv_in vdd_load 0 clk clkn load_inv wn=0.64 wp=1.28
Xdiv_ck vdd_load 0 clkn ck load_inv wn=2 wp=4
Cck ck 0 25f $ the divider's sixteen flop clock gates

* DUTY TRIM INPUT SWITCHES
Xduty_i vdd_load 0 ci di load_inv wn=1.5 wp=2
Xduty_q vdd_load 0 cq dq load_inv wn=1.5 wp=2
Xduty_ib vdd_load 0 cib dib load_inv wn=1.5 wp=2
Xduty_qb vdd_load 0 cqb dqb load_inv wn=1.5 wp=2

.ic {ic}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
{runs}
rusage traniter tranpoints rejected
quit
.endc
.end
"""

STARTS = {
    "kick": "v(xvco.ip)={v} v(xvco.in)=0 v(xvco.qp)={m} v(xvco.qn)={m}",
    "imbalance": "v(xvco.ip)={a} v(xvco.in)={b} v(xvco.qp)={m} v(xvco.qn)={m}",
    "low": "v(xvco.ip)=0 v(xvco.in)=0 v(xvco.qp)=0 v(xvco.qn)=0",
    "high": "v(xvco.ip)={v} v(xvco.in)={v} v(xvco.qp)={v} v(xvco.qn)={v}",
}


def start_state(name, vdd):
    return STARTS[name].format(a=vdd / 2 + 0.01, b=vdd / 2 - 0.01, m=vdd / 2, v=vdd)


def run_lines(index, point):
    band, vctrl, stop_ns, step_ps, supply = point
    lines = [f"alter v{name} dc={supply:.4f}" for name in ("ring", "d2s", "load")]
    lines += [f"alter vb{k} dc={supply if band >> k & 1 else 0:.4f}" for k in range(4)]
    lines += [f"alter vctl dc={vctrl:.4f}",
              f"tran {step_ps / 2:.3g}p {stop_ns:.4g}n 0 {step_ps:.3g}p",
              f"wrdata run{index}.txt v(ci) v(cq) i(vring) i(vd2s)",
              "destroy all", ""]
    return "\n".join(lines)


def simulate(folder, name, points, start, vdd, includes=("kq_vco",), bypass=False):
    """Run one ngspice process over points (band, vctrl, stop_ns, step_ps, supply) and return the waveforms.

    bypass lets ngspice skip the evaluation of a device whose terminal voltages have not moved, which
    about halves the time of a run. Against the full evaluation it moved frequencies by 0.03 % (0.07 %
    with the shorter start of settle_ns), within BYPASS_FREQ_TOLERANCE, but the duty by up to 0.1 % and
    the D2S power by up to 1 %, so it is kept for runs whose frequency alone is used.
    """
    runs = "\n".join(run_lines(k, point) for k, point in enumerate(points))
    extra = "\n".join(f".include {ROOT}/ip/{cell}.spice" for cell in includes)
    deck = BENCH.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                        includes=extra, options=" bypass=1" if bypass else "", ic=start_state(start, vdd),
                        runs=runs)
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    log, cpu = timed_ngspice(deck, "osc", work)
    counts = {key: re.search(rf"^Transient {key}\s*=\s*(\d+)", log, re.MULTILINE)
              for key in ("iterations", "timepoints")}
    work_done = ""
    if all(counts.values()):
        iterations, timepoints = (int(counts[key].group(1)) for key in ("iterations", "timepoints"))
        work_done = f", {timepoints} time points, {iterations / max(timepoints, 1):.1f} iterations a point"
    print(f"{name}: {len(points)} runs{work_done}, ngspice CPU {cpu:.1f} s, {child_cpu_s():.1f} s so far",
          file=sys.stderr)
    result = []
    for k in range(len(points)):
        path = work / f"run{k}.txt"
        if not path.exists():
            raise BenchError(f"run {k} in {work} wrote no waveform")
        result.append(np.loadtxt(path, skiprows=1))
    return result


def measure(wave, supply, skip_ns):
    """Frequency (MHz), I to Q delay (share of a period), I duty (%), ring and converter power (mW)."""
    time_s, out_i, out_q = wave[:, 0], wave[:, 1], wave[:, 2]
    keep = time_s >= skip_ns * 1e-9
    rises = waves.rising_edges(time_s[keep], out_i[keep], supply / 2)
    falls = waves.falling_edges(time_s[keep], out_i[keep], supply / 2)
    if rises.size < CYCLES - 1:
        raise ValueError(f"{rises.size} rising edges, {CYCLES - 1} needed")
    freq = waves.frequency(rises)
    rises_q = waves.rising_edges(time_s[keep], out_q[keep], supply / 2)
    later = rises_q[rises_q > rises[0]]
    if later.size == 0:
        raise ValueError("no Q edge after the first I edge")
    lag = (later[0] - rises[0]) * freq
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    duty = waves.duty(rises, falls)
    ring = waves.power(time_s, wave[:, 3], supply, rises[0], rises[-1])
    d2s = waves.power(time_s, wave[:, 4], supply, rises[0], rises[-1])
    return freq / 1e6, lag, duty, ring, d2s


def settle_ns(step_ps):
    """Start-up left out of a sweep run: two periods of the guess that set its step, within SETTLE_NS to SKIP_NS.

    After a kick the period is within 0.03 % of its final value from the second cycle on, so the fast
    bands need not wait the whole SKIP_NS (frequencies moved by 0.022 % at most over a tt sweep).
    """
    period_ns = STEPS * step_ps * MARGIN / 1e3
    return min(SKIP_NS, max(SETTLE_NS, SETTLE_PERIODS * period_ns))


def schedule(band, vctrl, guess, supply, settle=False):
    """Stop time and time step of one run from a frequency guess (MHz) for its point."""
    freq = guess(band, vctrl)
    step = 1e6 / (STEPS * freq * MARGIN)
    skip = settle_ns(step) if settle else SKIP_NS
    return (band, vctrl, skip + CYCLES * 1e3 / (freq / MARGIN), step, supply)


def estimator(probe, low, high):
    """Frequency guess over bands and vctrl from three probe points.

    probe holds band 0 at vss, band 0 at the window top and the last band at the window top. The
    band capacitance is taken as linear in the code and the gain as linear in vctrl above low.
    """
    slow, fast, last = probe
    per_code = (fast / last - 1) / BANDS[-1]

    def guess(band, vctrl):
        share = min(max((vctrl - low) / (high - low), 0.0), 1.0)
        return (slow + (fast - slow) * share) / (1 + per_code * band)
    return guess


def sweep(folder, name, points, vdd, bypass=False, settle=False):
    """Measure every point, and run again with a finer guess where the first run fell short.

    settle marks points scheduled with the shorter start-up of settle_ns.
    """
    rows = {}
    for attempt in range(2):
        result = simulate(folder, f"{name}{attempt}", points, "kick", vdd, bypass=bypass)
        retry = []
        for point, wave in zip(points, result):
            band, vctrl, stop, step, supply = point
            skip = settle_ns(step) if settle else SKIP_NS
            try:
                row = measure(wave, supply, skip)
            except ValueError as error:
                if attempt:
                    raise BenchError(f"band {band} at vctrl {vctrl:.3f} V: {error}")
                retry.append((band, vctrl, 2 * stop, step, supply))
                continue
            period_ps = 1e6 / row[0]
            if period_ps < STEPS * step * 0.9 or stop - skip < CYCLES * period_ps / 1e3:
                if attempt:
                    raise BenchError(f"band {band} at vctrl {vctrl:.3f} V: guess missed")
                retry.append(schedule(band, vctrl, lambda b, v: row[0], supply, settle))
                continue
            rows[(band, round(vctrl, 6), round(supply, 6))] = row
        if not retry:
            break
        print(f"{name}: {len(retry)} runs again with a measured guess", file=sys.stderr)
        points = retry
    return rows


def startup(folder, vdd, guess):
    """Count the I edges in the second half of a run from each starting state, with vctrl at vss.

    The starved tail is where a stage could hold its state, and the sweep itself starts every other
    point from a kick.
    """
    failures = []
    points = []
    for band in (BANDS[0], BANDS[-1]):
        freq = guess(band, 0.0)
        stop = max(STARTUP_NS, STARTUP_CYCLES * 1e3 * MARGIN / freq)
        points.append((band, 0.0, stop, 1e6 / (STARTUP_STEPS * freq * MARGIN), vdd))
    for state in ("low", "high", "imbalance"):
        result = simulate(folder, f"start_{state}", points, state, vdd, bypass=True)
        for (band, vctrl, stop, step, supply), wave in zip(points, result):
            late = wave[:, 0] >= stop * 0.5e-9
            edges = waves.rising_edges(wave[late, 0], wave[late, 1], supply / 2)
            if edges.size < 3:
                failures.append(f"{state} start, band {band}, vctrl {vctrl:.2f} V: {edges.size} edges")
    return failures


def window_points(vdd):
    """Window ends, the three hold presets, the coarse set of ends and presets, and the dense grid.

    Each preset takes the place of the nearest point of an even grid, so no two samples crowd together.
    """
    low, high = 0.6, vdd - 0.4
    presets = [round(vdd * 4 / 9, 6), round(vdd / 2, 6), round(vdd * 6 / 9, 6)]
    coarse = sorted({low, round(high, 6)} | set(presets))
    grid = [round(float(v), 6) for v in np.linspace(low, high, GRID)]
    for preset in presets:
        nearest = min(range(1, GRID - 1), key=lambda k: abs(grid[k] - preset))
        grid[nearest] = preset
    if sorted(set(grid)) != grid:
        raise ValueError(f"presets {presets} do not fit a {GRID}-point grid from {low} to {high} V")
    return low, round(high, 6), presets, coarse, grid


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    low, high, presets, coarse, grid = window_points(vdd)

    # PROBE
    probe_points = [(BANDS[0], 0.0, 12.0, 20.0, vdd), (BANDS[0], high, 12.0, 20.0, vdd),
                    (BANDS[-1], high, 24.0, 40.0, vdd)]
    probe = [measure(wave, vdd, SKIP_NS)[0]
             for wave in simulate(folder, "probe", probe_points, "kick", vdd, bypass=True)]
    guess = estimator(probe, low, high)

    # COARSE SWEEP AND VSS
    points = [schedule(b, v, guess, vdd, settle=True) for b in BANDS for v in coarse]
    points += [schedule(b, 0.0, guess, vdd, settle=True) for b in (BANDS[0], BANDS[-1])]
    measured = sweep(folder, "coarse", points, vdd, bypass=True, settle=True)

    # DENSE SWEEP
    dense = []
    for band in BANDS:
        span = [measured[(band, v, round(vdd, 6))][0] for v in coarse]
        if min(span) <= DENSE_MHZ[1] and max(span) >= DENSE_MHZ[0]:
            dense.append(band)
    points = [schedule(b, v, guess, vdd, settle=True) for b in dense for v in grid if v not in coarse]
    measured.update(sweep(folder, "dense", points, vdd, bypass=True, settle=True))

    rows = sorted((b, v) + row for (b, v, s), row in measured.items())
    with open(os.path.join(folder, "osc_table.csv"), "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["band", "vctrl_v", "freq_mhz", "iq_lag_period", "duty_pct", "ring_mw", "d2s_tap_mw"])
        for row in rows:
            out.writerow([row[0], f"{row[1]:.4f}", f"{row[2]:.3f}", f"{row[3]:.4f}", f"{row[4]:.2f}",
                          f"{row[5]:.4f}", f"{row[6]:.4f}"])

    # CREDITED WINDOW AND COVERAGE
    curves = waves.band_curves([(b, v, f) for b, v, f, *_ in rows], low, high)
    credited = waves.credited_ranges(curves, presets[0], presets[2], presets[1])
    with open(os.path.join(folder, "osc_credited.csv"), "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["band", "points", "start_v", "stop_v", "low_mhz", "high_mhz", "secant_mhz_per_v",
                      "start_gain_mhz_per_v", "stop_gain_mhz_per_v"])
        for band in BANDS:
            window = credited.get(band)
            if window is None:
                out.writerow([band, curves[band][0].size] + [""] * 7)
                continue
            out.writerow([band, curves[band][0].size, f"{window['start_v']:.4f}", f"{window['stop_v']:.4f}",
                          f"{window['low_mhz']:.3f}", f"{window['high_mhz']:.3f}", f"{window['secant']:.1f}",
                          f"{window['start_gain']:.1f}", f"{window['stop_gain']:.1f}"])
    ranges = {b: (w["low_mhz"], w["high_mhz"]) for b, w in credited.items()}
    covered_low, covered_high, pairs = waves.coverage(ranges, TARGET_MHZ)

    # GAIN AND PUSHING AT 800 MHZ
    spans = {b: credited[b]["span"] for b in dense if b in credited}
    band, vctrl, gain = waves.gain_at(curves, spans, GAIN_MHZ, presets[1])
    ends = credited[band]
    push_points = [schedule(band, vctrl, lambda b, v: GAIN_MHZ * share ** 2, vdd * share) for share in PUSH]
    pushed = sweep(folder, "pushing", push_points, vdd)
    supplies = [p[4] for p in push_points]
    at_gain = [pushed[(band, round(vctrl, 6), round(s, 6))] for s in supplies]
    push = waves.pushing(supplies, [row[0] for row in at_gain])
    nominal = at_gain[PUSH.index(1.0)]

    # BYPASS AGAINST THE FULL EVALUATION
    # The 800 MHz point is run once more with bypass, and the bench fails if the two frequencies part by
    # more than the tolerance that the sweeps rely on.
    check = sweep(folder, "bypass", [push_points[PUSH.index(1.0)]], vdd, bypass=True)
    bypass_error = check[(band, round(vctrl, 6), round(vdd, 6))][0] / nominal[0] - 1
    if abs(bypass_error) > BYPASS_FREQ_TOLERANCE:
        raise BenchError(f"device bypass moves the 800 MHz point by {bypass_error:.2%}, more than "
                         f"{BYPASS_FREQ_TOLERANCE:.1%}")

    # START-UP
    failures = startup(folder, vdd, guess)
    if failures:
        raise BenchError("no oscillation: " + "; ".join(failures))

    vss_freq = min(row[0] for (b, v, s), row in measured.items() if v == 0.0)
    print(f"covered_low_mhz = {covered_low:.2f}")
    print(f"covered_high_mhz = {covered_high:.2f}")
    for pair in pairs:
        print(f"overlap_pct = {pair:.2f}")
    print(f"vss_freq_mhz = {vss_freq:.2f}")
    print(f"band_800 = {band}")
    print(f"vctrl_800_v = {vctrl:.3f}")
    print(f"freq_800_mhz = {nominal[0]:.2f}")
    print(f"bypass_error_pct = {100 * bypass_error:.4f}")
    print(f"kvco_mhz_per_v = {gain:.1f}")
    print(f"kvco_low_end_mhz_per_v = {ends['start_gain']:.1f}")
    print(f"kvco_high_end_mhz_per_v = {ends['stop_gain']:.1f}")
    print(f"pushing_mhz_per_v = {push:.1f}")
    print(f"freq_800_low_supply_mhz = {at_gain[0][0]:.2f}")
    print(f"freq_800_high_supply_mhz = {at_gain[-1][0]:.2f}")
    print(f"duty_800_pct = {nominal[2]:.2f}")
    print(f"ring_power_mw = {nominal[3]:.3f}")
    print(f"d2s_tap_power_mw = {nominal[4]:.3f}")


if __name__ == "__main__":
    run_bench(main, "oscillator")
