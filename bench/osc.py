#!/usr/bin/env python3
import csv
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tuning  # noqa: E402

BANDS = range(16)
INSIDE = 2            # vctrl points between the window ends
SKIP_NS = 4.0         # start-up and bias settling left out of the measure
CYCLES = 6            # measured cycles
STEPS = 50            # time steps a cycle
MARGIN = 1.07         # on the frequency guess, for both the step and the stop time
STARTUP_NS = 30.0     # start-up check length, at least
STARTUP_CYCLES = 16   # a symmetric start grows from numerical noise for several cycles
STARTUP_STEPS = 20    # enough steps a cycle to see toggling
TARGET_MHZ = 700.0
GAIN_MHZ = 800.0

BENCH = """\
* keaquad oscillator bench
.include {header}
.include {netlist}
.option method=trap

* LOADS
.subckt load_inv vdd vss in wn=1 wp=2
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
XRbias vdd_d2s ib 0 sky130_fd_pr__res_high_po w=0.35 l=115
XMbias ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RING AND CONVERTERS
Xring vdd_ring 0 vctrl b0 b1 b2 b3 ip in qp qn kq_ring
Xd2s_i vdd_d2s 0 ib ip in oi kq_d2s
Xd2s_q vdd_d2s 0 ib qp qn oq kq_d2s
Xd2s_ib vdd_d2s 0 ib in ip oib kq_d2s
Xd2s_qb vdd_d2s 0 ib qn qp oqb kq_d2s
Xtap_i vdd_d2s 0 oi ti kq_tap
Xtap_q vdd_d2s 0 oq tq kq_tap
Xtap_ib vdd_d2s 0 oib tib kq_tap
Xtap_qb vdd_d2s 0 oqb tqb kq_tap
Xdiv_i vdd_load 0 ti load_inv wn=1 wp=2
Xdiv_q vdd_load 0 tq load_inv wn=1 wp=2
Xdiv_ib vdd_load 0 tib load_inv wn=1 wp=2
Xdiv_qb vdd_load 0 tqb load_inv wn=1 wp=2
Xduty_i vdd_load 0 oi load_inv wn=1.1 wp=2.2
Xduty_q vdd_load 0 oq load_inv wn=1.1 wp=2.2
Xduty_ib vdd_load 0 oib load_inv wn=1.1 wp=2.2
Xduty_qb vdd_load 0 oqb load_inv wn=1.1 wp=2.2

.ic {ic}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{runs}
quit
.endc
.end
"""

STARTS = {
    "kick": "v(ip)={v} v(in)=0 v(qp)={m} v(qn)={m}",
    "imbalance": "v(ip)={a} v(in)={b} v(qp)={m} v(qn)={m}",
    "low": "v(ip)=0 v(in)=0 v(qp)=0 v(qn)=0",
    "high": "v(ip)={v} v(in)={v} v(qp)={v} v(qn)={v}",
}


def start_state(name, vdd):
    return STARTS[name].format(a=vdd / 2 + 0.01, b=vdd / 2 - 0.01, m=vdd / 2, v=vdd)


def run_lines(index, point, vdd):
    band, vctrl, stop_ns, step_ps = point
    lines = [f"alter vb{k} dc={vdd if band >> k & 1 else 0}" for k in range(4)]
    lines += [f"alter vctl dc={vctrl:.4f}",
              f"tran {step_ps / 2:.3g}p {stop_ns:.4g}n 0 {step_ps:.3g}p",
              f"wrdata run{index}.txt v(oi) v(oq) i(vring) i(vd2s)",
              "destroy all", ""]
    return "\n".join(lines)


def simulate(folder, name, points, start, vdd):
    """Run one ngspice process over points (band, vctrl, stop_ns, step_ps) and return the waveforms."""
    runs = "\n".join(run_lines(k, point, vdd) for k, point in enumerate(points))
    deck = BENCH.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                        ic=start_state(start, vdd), runs=runs)
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "osc.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(work, "osc.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "osc.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed in {work}, see osc.log")
    waves = []
    for k in range(len(points)):
        path = os.path.join(work, f"run{k}.txt")
        if not os.path.exists(path):
            raise RuntimeError(f"run {k} in {work} wrote no waveform")
        waves.append(np.loadtxt(path, skiprows=1))
    return waves


def measure(wave, vdd, skip_ns):
    """Frequency (MHz), I to Q delay (share of a period), I duty (%), ring and converter power (mW)."""
    time, out_i, out_q = wave[:, 0], wave[:, 1], wave[:, 2]
    keep = time >= skip_ns * 1e-9
    edges = tuning.crossings(time[keep], out_i[keep], vdd / 2)
    freq = tuning.frequency(edges)
    edges_q = tuning.crossings(time[keep], out_q[keep], vdd / 2)
    span = (time >= edges[0]) & (time <= edges[-1])

    def power(current):
        return -vdd * np.trapezoid(current[span], time[span]) / (edges[-1] - edges[0]) * 1e3

    later = [t for t in edges_q if t > edges[0]]
    if not later:
        raise ValueError("no Q edge after the first I edge")
    lag = (later[0] - edges[0]) * freq
    falls = tuning.crossings(time[keep], -out_i[keep], -vdd / 2)
    duty = tuning.duty(edges, falls)
    return freq / 1e6, lag, duty, power(wave[:, 3]), power(wave[:, 4])


def schedule(band, vctrl, guess):
    """Stop time and time step of one run from a frequency guess (MHz) for its point."""
    freq = guess(band, vctrl)
    stop = SKIP_NS + CYCLES * 1e3 / (freq / MARGIN)
    return (band, vctrl, stop, 1e6 / (STEPS * freq * MARGIN))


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


def sweep(folder, points, vdd):
    """Measure every point, and run again with a finer guess where the first run fell short."""
    rows = {}
    for attempt in range(2):
        waves = simulate(folder, f"sweep{attempt}", points, "kick", vdd)
        retry = []
        for point, wave in zip(points, waves):
            band, vctrl, stop, step = point
            try:
                row = measure(wave, vdd, SKIP_NS)
            except ValueError as error:
                if attempt:
                    raise SystemExit(f"band {band} at vctrl {vctrl:.3f} V: {error}")
                retry.append((band, vctrl, 2 * stop, step))
                continue
            period_ps = 1e6 / row[0]
            if period_ps < STEPS * step * 0.9 or stop - SKIP_NS < CYCLES * period_ps / 1e3:
                if attempt:
                    raise SystemExit(f"band {band} at vctrl {vctrl:.3f} V: guess missed")
                retry.append(schedule(band, vctrl, lambda b, v: row[0]))
                continue
            rows[(band, vctrl)] = row
        if not retry:
            break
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
        points.append((band, 0.0, stop, 1e6 / (STARTUP_STEPS * freq * MARGIN)))
    for state in ("low", "high", "imbalance"):
        waves = simulate(folder, f"start_{state}", points, state, vdd)
        for (band, vctrl, stop, step), wave in zip(points, waves):
            late = wave[:, 0] >= stop * 0.5e-9
            edges = tuning.crossings(wave[late, 0], wave[late, 1], vdd / 2)
            if len(edges) < 3:
                failures.append(f"{state} start, band {band}, vctrl {vctrl:.2f} V: {len(edges)} edges")
    return failures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    low, high = 0.6, vdd - 0.4
    window = [low + (high - low) * k / (INSIDE + 1) for k in range(INSIDE + 2)]

    # PROBE
    probe_points = [(BANDS[0], 0.0, 20.0, 20.0), (BANDS[0], high, 20.0, 20.0), (BANDS[-1], high, 40.0, 40.0)]
    waves = simulate(folder, "probe", probe_points, "kick", vdd)
    probe = [measure(wave, vdd, SKIP_NS)[0] for wave in waves]
    guess = estimator(probe, low, high)

    # SWEEP
    points = [schedule(b, v, guess) for b in BANDS for v in window + [0.0]]
    measured = sweep(folder, points, vdd)
    rows = [(b, v) + measured[(b, v)] for b, v, _, _ in points]

    with open(os.path.join(folder, "osc_table.csv"), "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["band", "vctrl_v", "freq_mhz", "iq_lag_period", "duty_pct", "ring_mw", "d2s_tap_mw"])
        for row in rows:
            out.writerow([row[0], f"{row[1]:.4f}", f"{row[2]:.3f}", f"{row[3]:.4f}", f"{row[4]:.2f}",
                          f"{row[5]:.4f}", f"{row[6]:.4f}"])

    # START-UP
    failures = startup(folder, vdd, guess)
    if failures:
        raise SystemExit("no oscillation: " + "; ".join(failures))

    table = [(b, v, f) for b, v, f, *_ in rows]
    ranges = tuning.band_ranges(table, low, high)
    covered_low, covered_high, pairs = tuning.coverage(ranges, TARGET_MHZ)
    band, vctrl, freq, gain = tuning.gain_near(table, GAIN_MHZ, low, high)
    at_gain = next(r for r in rows if r[0] == band and r[1] == vctrl)
    vss_freq = min(f for b, v, f in table if v == 0.0)

    print(f"covered_low_mhz = {covered_low:.2f}")
    print(f"covered_high_mhz = {covered_high:.2f}")
    for pair in pairs:
        print(f"overlap_pct = {pair:.2f}")
    print(f"kvco_mhz_per_v = {gain:.1f}")
    print(f"vss_freq_mhz = {vss_freq:.2f}")
    print(f"band_800 = {band}")
    print(f"vctrl_800_v = {vctrl:.3f}")
    print(f"freq_800_mhz = {freq:.2f}")
    print(f"duty_800_pct = {at_gain[4]:.2f}")
    print(f"ring_power_mw = {at_gain[5]:.3f}")
    print(f"d2s_tap_power_mw = {at_gain[6]:.3f}")


if __name__ == "__main__":
    main()
