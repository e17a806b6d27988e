#!/usr/bin/env python3
import json
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, run_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 800e6
PHASES = ("i", "q", "ib", "qb")
NODES = ["v(clk)"] + [f"v(ph{phase})" for phase in PHASES]
HELD = ("xvco.ip", "xvco.in", "xvco.qp", "xvco.qn")   # nodes with an .ic
IDEAL_DEG = (0.0, 90.0, 180.0, 270.0)
DUTY_BITS, SKEW_BITS = 6, 7
DUTY_CENTRE, SKEW_CENTRE = 32, 64
DUTY_STEP_GUESS = -0.15      # % a code, duty falls as the code rises
SKEW_STEP_GUESS = 1.2e-12    # s a code, edges move later as the code rises
DUTY_SKEW_GUESS = -0.035     # % a skew code, the rising edge moves more than the falling one
BANDS = 16
FIRST_BANDS = (4, 10)
WINDOW_LOW = 0.6             # vctrl window, volts above vss
WINDOW_HEADROOM = 0.4        # and below vdd
KVCO_STEP = 0.1              # V between the two gain points
FREQ_TOLERANCE = 2e-3
CORRECTIONS = 2
STEP_S = 25e-12              # 50 steps a cycle
PROBE_SETTLE_S, PROBE_STOP_S = 2e-9, 7e-9
FIRST_SETTLE_S, FIRST_STOP_S = 10e-9, 20e-9
# A duty step waits as long as a skew step. Since the duty DAC fix no output of the runs of 7a6fb6d paused
# after a duty step (no rising-edge gap above 1.03 periods), and their duty settings read 5 ns earlier moved
# by up to 0.19 deg and 0.08 % at tt, ss and in sample 1, and by up to 0.63 deg and 0.16 % at ff, where the
# edges scatter by about 1 deg from cycle to cycle. The tolerance is 0.3 deg and 0.1 % a reading at the same
# codes (0.6 deg and 0.25 % at ff), and a search may end one code apart (three at ff).
SETTLE_S, MEASURE_S = 5e-9, 8.75e-9
EXTRA_WINDOWS = 3
TRIM_LIMIT_S = 400e-9
JOINT_RUNS = 3
SPREAD_DONE, DUTY_DONE = 0.3, 0.3   # deg and %, good enough to stop



# TRIM ARITHMETIC

def wrap_deg(angle):
    """wrap_deg(angle) -> angle folded into (-180, 180]."""
    folded = np.mod(np.asarray(angle, dtype=float) + 180.0, 360.0) - 180.0
    folded = np.where(folded == -180.0, 180.0, folded)
    return float(folded) if np.ndim(folded) == 0 else folded


def lag_deg(reference, edges_by_phase):
    """lag_deg(reference, edges_by_phase) -> each phase's lag behind the reference edges, in degrees.

    The reference and every phase hold rising or falling edges of one frequency. Each edge is taken
    against the reference edge before it, and a drift shared by the phases (the outputs moving against
    the reference while a bias settles) is fitted and removed, so every lag is read at the same instant.
    """
    reference = waves._edges(reference, 2, "reference edges")
    period = (reference[-1] - reference[0]) / (reference.size - 1)
    middle = (reference[0] + reference[-1]) / 2
    times, lags = {}, {}
    for phase, edges in edges_by_phase.items():
        edges = waves._edges(edges, 2, f"{phase} edges")
        own = (edges[-1] - edges[0]) / (edges.size - 1)
        if abs(own / period - 1) > 0.01:
            raise ValueError(f"{phase} and the reference differ in frequency by more than 1 %")
        inside = edges[(edges >= reference[0]) & (edges < reference[-1])]
        if inside.size < 1:
            raise ValueError(f"no {phase} edge inside the span of the reference edges")
        previous = reference[np.searchsorted(reference, inside, side="right") - 1]
        angle = 360.0 * (inside - previous) / period
        radians = np.radians(angle)
        centre = np.degrees(np.arctan2(np.mean(np.sin(radians)), np.mean(np.cos(radians))))
        times[phase] = inside - middle
        lags[phase] = centre + wrap_deg(angle - centre)

    spread = sum(np.sum((times[p] - times[p].mean()) ** 2) for p in times)
    drift = 0.0
    if spread > 0:
        drift = sum(np.sum((times[p] - times[p].mean()) * (lags[p] - lags[p].mean())) for p in times) / spread
    return {p: float(np.mod(lags[p].mean() - drift * times[p].mean(), 360.0)) for p in times}


def spread_deg(lag):
    """spread_deg(lag) -> each phase's error from ideal quadrature, in degrees, with the mean error removed.

    lag maps i, q, ib and qb to their rising-edge lags behind any one reference, in degrees.
    """
    error = np.array([wrap_deg(lag[p] - ideal - lag["i"]) for p, ideal in zip(PHASES, IDEAL_DEG)])
    error -= error.mean()
    return dict(zip(PHASES, (float(value) for value in error)))


def fit_steps(runs, guess):
    """fit_steps(runs, guess) -> steps fitted to the code moves between consecutive runs.

    Each run holds duty_codes, skew_codes, duty (%) and rise_spread (deg) for the four phases. The steps
    are rise_duty and rise_skew (deg a code), duty_duty and duty_skew (% a code), alike in the four trims.
    The spread keeps only what differs from the mean move, and the duty takes a common offset for each
    pair of runs, so a slow drift shared by the phases drops out. A step keeps its guess where the codes
    did not move enough to fit it, or where the fit has the wrong sign or strays beyond a factor of 4.
    """
    rise_rows, rise_values, duty_rows, duty_values = [], [], [], []
    pairs = len(runs) - 1
    for k in range(pairs):
        before, after = runs[k], runs[k + 1]
        duty_move = np.array([after["duty_codes"][p] - before["duty_codes"][p] for p in PHASES], dtype=float)
        skew_move = np.array([after["skew_codes"][p] - before["skew_codes"][p] for p in PHASES], dtype=float)
        rise_shift = np.array([after["rise_spread"][p] - before["rise_spread"][p] for p in PHASES])
        duty_shift = np.array([after["duty"][p] - before["duty"][p] for p in PHASES])
        for index in range(len(PHASES)):
            rise_rows.append([duty_move[index] - duty_move.mean(), skew_move[index] - skew_move.mean()])
            rise_values.append(rise_shift[index])
            offset = np.zeros(pairs)
            offset[k] = 1
            duty_rows.append([duty_move[index], skew_move[index], *offset])
            duty_values.append(duty_shift[index])

    steps = dict(guess)
    for names, rows, values in ((("rise_duty", "rise_skew"), rise_rows, rise_values),
                                (("duty_duty", "duty_skew"), duty_rows, duty_values)):
        if not rows:
            continue
        rows = np.array(rows)
        values = np.array(values)
        free = [column for column in range(2) if np.sum(rows[:, column] ** 2) >= 4]

        # A step that fails is fixed at its guess and the rest are fitted again.
        for _ in range(3):
            fixed = [column for column in range(2) if column not in free]
            rest = values - rows[:, fixed] @ np.array([guess[names[c]] for c in fixed])
            columns = free + list(range(2, rows.shape[1]))
            if not columns:
                break
            fitted = dict(zip(columns, np.linalg.lstsq(rows[:, columns], rest, rcond=None)[0]))
            failed = [c for c in free if not 0.25 <= fitted[c] / guess[names[c]] <= 4]
            if not failed:
                break
            free = [c for c in free if c not in failed]
        for column in free:
            steps[names[column]] = float(fitted[column])
    return steps


def solve_codes(duty_code, skew_code, rise_spread, duty, steps):
    """solve_codes(duty_code, skew_code, rise_spread, duty, steps) -> (duty_code, skew_code) for one phase.

    The linear model of the steps gives the code move that nulls the spread and brings the duty to
    50 %. The codes around its rounded value are then compared on the predicted result, weighing a
    degree of spread and a percent of duty as 1.5 to 1, as the specification's limits do. Where the
    duty code would leave its range, it stays at the end and the skew code nulls the spread alone.
    """
    jacobian = np.array([[steps["rise_duty"], steps["rise_skew"]], [steps["duty_duty"], steps["duty_skew"]]])
    if abs(np.linalg.det(jacobian)) < 1e-9:
        raise ValueError("the duty and skew steps do not set spread and duty apart")
    move = np.linalg.solve(jacobian, [-rise_spread, 50.0 - duty])
    duty_moves = np.rint(move[0]) + np.array([-1, 0, 1])
    pinned = not 0 <= duty_code + np.rint(move[0]) <= 63

    # A duty code held at the end of its range leaves the skew code to null the spread alone.
    if pinned:
        duty_moves = [int(np.clip(duty_code + np.rint(move[0]), 0, 63)) - duty_code]
        move[1] = -(rise_spread + steps["rise_duty"] * duty_moves[0]) / steps["rise_skew"]
    best = None
    for duty_move in duty_moves:
        for skew_move in np.rint(move[1]) + np.array([-1, 0, 1]):
            new_duty = int(np.clip(duty_code + duty_move, 0, 63))
            new_skew = int(np.clip(skew_code + skew_move, 0, 127))
            move = [new_duty - duty_code, new_skew - skew_code]
            spread, level = np.array([rise_spread, duty]) + jacobian @ move
            cost = (spread / 1.5) ** 2 + (0.0 if pinned else (level - 50.0) ** 2)
            if best is None or cost < best[0] - 1e-12:
                best = (cost, new_duty, new_skew)
    return best[1], best[2]


def bits(name, value, width):
    if not 0 <= value < 1 << width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


# DECK

def deck(env, band, vctrl, nodesets=None):
    vdd = float(env["SIGNOFF_VDD"])
    codes = {"bias_en": 1, "rstb": 1, "m0": 0, "m1": 0, "m2": 0, "m3": 1, "chop": 0}
    codes |= bits("n", 2, 2) | bits("b", band, 4)
    for phase in PHASES:
        codes |= bits(f"d{phase}", DUTY_CENTRE, DUTY_BITS) | bits(f"s{phase}", SKEW_CENTRE, SKEW_BITS)
    sources = "\n".join(f"Vc_{pin} src_{pin} 0 {vdd * level:g}\nRc_{pin} src_{pin} {pin} 1k"
                        for pin, level in codes.items())

    chains = []
    for phase in PHASES:
        duty_pins = " ".join(f"d{phase}{bit}" for bit in range(DUTY_BITS))
        skew_pins = " ".join(f"s{phase}{bit}" for bit in range(SKEW_BITS))
        chains.append(f"""xduty_{phase} vdd 0 ib_duty c{phase} {duty_pins} u{phase} kq_duty
xskew_{phase} vdd 0 u{phase} {skew_pins} w{phase} kq_skew
xspine_{phase} vdd 0 w{phase} ph{phase} kq_spine
Cspine_{phase} ph{phase} 0 150f""")
    chains = "\n\n".join(chains)

    start = ""
    if nodesets:
        names = sorted(nodesets)
        start = "\n* OPERATING POINT\n" + "\n".join(
            ".nodeset " + " ".join(f"v({name})={nodesets[name]:.6g}" for name in names[k:k + 6])
            for k in range(0, len(names), 6)) + "\n"

    return f"""* keaquad ring and trims at 800 MHz
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/ip/kq_vco.spice
* KLU gave the same edges as the default solver to 0.001 deg and 0.001 % (tolerance 0.05 deg of spacing and
* 0.02 % of duty) in a third less time. Device bypass stopped the ring and the phases, so it is not used.
.option method=trap klu
* Bins are chosen by the width of one finger. Without wnflag ngspice picks them by the total width, and
* the skew trim's 16-finger switches then fail the kit's parameter check.
.option wnflag=1

* SUPPLY AND CODES
Vdd vdd 0 {{vdd}}
{sources}

* CONTROL VOLTAGE
Vctl vctl_src 0 {vctrl:.5f}
XRctl vctl_src vctrl 0 sky130_fd_pr__res_high_po w=1 l=2.5
xhold vdd 0 hold p0 p1 vctrl kq_vhold
Rc_hold hold 0 1k
Rc_p0 p0 0 1k
Rc_p1 p1 0 1k
xfilter vctrl 0 kq_lf

* BIAS, OSCILLATOR AND DIVIDER
xbias vdd 0 bias_en ib_cp ib_d2s ib_duty ib_vhold kq_bias
xvco vdd vdd 0 ib_d2s vctrl b0 b1 b2 b3 ci cq cib cqb clk kq_vco
xdiv vdd 0 clk n0 n1 rstb fb kq_div
XMfbn fbb fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ PFD input
XMfbp fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE CHAINS
{chains}

* MONITOR MUX
xmux vdd 0 phi phq phib phqb m0 m1 m2 m3 chop ma mb kq_monmux
Cma ma 0 4f $ XOR input and wire
Cmb mb 0 4f $ XOR input and wire

.ic v(xvco.ip)={vdd} v(xvco.in)=0 v(xvco.qp)={vdd / 2} v(xvco.qn)={vdd / 2}
{start}.control
set num_threads=1
set filetype=binary
.endc
.end
"""


# NGSPICE SESSION

# The runner's own failed lines and these two
FAILED = re.compile(spice.FAILED_LINE.pattern + "|singular matrix|no convergence", re.IGNORECASE)


class Session(spice.Session):
    """One ngspice process in pipe mode, so that a mismatch sample stays the same through the search.

    paused holds the band and control voltage of a probe that waits at its end to be carried on.
    """

    def __init__(self, deck_text, directory, name="ringtrim"):
        super().__init__(deck_text, name, directory, failed=FAILED)
        self.output = []
        self.paused = None

    def simulate(self, name, stop, vectors, alters, pause=None):
        """A fresh transient to stop, or one that pauses at pause and is carried on by resume."""
        # The stops of earlier runs are deleted, since a fresh run would halt at them too.
        self.paused = None
        lines = alters + ["destroy all", "delete all", "save " + " ".join(vectors)]
        if pause is not None:
            lines.append(f"stop when time={pause:.6g}")
        lines.append(f"tran {STEP_S:.3g} {stop:.4g} 0 {STEP_S:.3g}")
        return self.write(name, vectors, lines)

    def resume(self, name, pause, vectors, alters):
        self.paused = None
        return self.write(name, vectors, alters + [f"stop when time={pause:.6g}", "resume"])

    def write(self, name, vectors, lines):
        raw = self.directory / f"{name}.raw"
        if raw.exists():
            raw.unlink()
        self.output = self.command(lines + [f"write {raw.name} " + " ".join(vectors),
                                            "rusage traniter tranpoints trantime"])
        if not raw.exists():
            raise BenchError(f"run {name} wrote no waveform")
        return waves.read_raw(raw)


def code_alters(vdd, name, value, width):
    return [f"alter vc_{pin} dc={vdd * level:g}" for pin, level in bits(name, value, width).items()]


def initial_solution(output):
    """initial_solution(output) -> node voltages of the first Initial Transient Solution table in ngspice
    output lines, without branch currents, device nodes and the nodes that have an .ic."""
    lines = iter(output)
    for line in lines:
        if line.strip() == "Initial Transient Solution":
            break
    else:
        raise BenchError("the run printed no initial transient solution")
    nodes = {}
    for line in lines:
        words = line.split()
        if not words:
            if nodes:
                break
            continue
        if words[0] == "Node" or set(words[0]) == {"-"}:
            continue
        if len(words) != 2:
            raise BenchError(f"unexpected line in the initial transient solution: {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise BenchError(f"unexpected line in the initial transient solution: {line!r}") from None
        if not np.isfinite(value):
            raise BenchError(f"node {words[0]} starts at {value}")
        if "#" not in words[0] and words[0] not in HELD:
            nodes[words[0]] = value
    if not nodes:
        raise BenchError("the initial transient solution has no node voltage")
    return nodes


def start_session(env, directory, vdd, middle):
    """(session, frequency): the first band probe in a process of its own, and the session for every later
    run, whose operating points start from that probe's node voltages.

    Without them every operating point gave up plain Newton and took about 3400 iterations of gmin stepping
    at tt, two thirds of a probe's time. With them it takes 10 to 70, and the divider's dynamic nodes came
    out up to 0.4 mV apart, the other nodes by microvolts. At ff plain Newton still fails, and gmin
    stepping takes as long as before.
    """
    band = FIRST_BANDS[0]
    first = Session(deck(env, 0, middle), directory, "ringtrim_start")
    try:
        frequency = probe(first, vdd, band, middle, f"probe_b{band}")
        nodes = initial_solution(first.output)
    except BaseException:
        first.kill()
        raise
    first.close()
    return Session(deck(env, 0, middle, nodes), directory), frequency


# FREQUENCY

def probe(session, vdd, band, vctrl, name):
    """Ring frequency at one band and control voltage, from the divider clock.

    The run pauses at its end with the trim nodes saved, so that the trim run can go on from it.
    """
    alters = code_alters(vdd, "b", band, 4) + [f"alter vctl dc={vctrl:.5f}"]
    t, data = session.simulate(name, TRIM_LIMIT_S, NODES, alters, pause=PROBE_STOP_S)
    if abs(t[-1] - PROBE_STOP_S) > STEP_S:
        raise BenchError(f"probe {name} stopped at {t[-1] * 1e9:.3f} ns, not at {PROBE_STOP_S * 1e9:.3f} ns")
    session.paused = (band, f"{vctrl:.5f}")
    later = t >= PROBE_SETTLE_S
    return waves.frequency(waves.rising_edges(t[later], data["v(clk)"][later], vdd / 2))


def tune(session, vdd, period=None):
    """Band and vctrl for 800 MHz, from probes at the middle of the window, a gain point and corrections.

    period holds the periods of bands already probed at the middle.
    """
    low, high = WINDOW_LOW, vdd - WINDOW_HEADROOM
    middle = (low + high) / 2
    period = dict(period or {})
    for band in FIRST_BANDS:
        if band not in period:
            period[band] = 1 / probe(session, vdd, band, middle, f"probe_b{band}")

    # The period is close to linear in the band code, since each code adds the same capacitance.
    for _ in range(3):
        first, second = sorted(period, key=lambda b: abs(period[b] - 1 / TARGET_HZ))[:2]
        slope = (period[second] - period[first]) / (second - first)
        if slope <= 0:
            raise BenchError(f"bands {first} and {second} do not slow the ring as the code rises")
        band = int(np.clip(np.rint(first + (1 / TARGET_HZ - period[first]) / slope), 0, BANDS - 1))
        if band in period:
            break
        period[band] = 1 / probe(session, vdd, band, middle, f"probe_b{band}")
    band = min(period, key=lambda b: abs(period[b] - 1 / TARGET_HZ))

    # The gain point is taken on the target's side, and a secant then corrects for the curvature.
    points = [(middle, 1 / period[band])]
    side = KVCO_STEP if points[0][1] < TARGET_HZ else -KVCO_STEP
    points.append((middle + side, probe(session, vdd, band, middle + side, "probe_gain")))
    for k in range(CORRECTIONS + 1):
        (v0, f0), (v1, f1) = points[-2:]
        kvco = (f1 - f0) / (v1 - v0)
        if kvco <= 0:
            raise BenchError(f"oscillator gain is not positive in band {band}: {kvco:.3g} Hz/V")
        vctrl = v1 + (TARGET_HZ - f1) / kvco
        if not low <= vctrl <= high:
            raise BenchError(f"band {band} needs vctrl = {vctrl:.3f} V, outside {low:.2f} to {high:.2f} V")
        if abs(f1 / TARGET_HZ - 1) < FREQ_TOLERANCE or k == CORRECTIONS:
            break
        points.append((vctrl, probe(session, vdd, band, vctrl, f"probe_correction{k}")))
    best = min(points, key=lambda point: abs(point[1] - TARGET_HZ))
    return band, best[0], kvco


# TRIM RUNS

def edge_figures(t, data, vdd):
    """edge_figures(t, data, vdd) -> rising-edge spacings (deg), duties (%), frequency (Hz), spreads (deg).

    data holds v(clk) and v(phi) to v(phqb). Each spread is the phase's rising or falling edge error from
    ideal quadrature, with the mean error of the four removed.
    """
    half = vdd / 2
    clock = waves.rising_edges(t, data["v(clk)"], half)
    rises = {p: waves.rising_edges(t, data[f"v(ph{p})"], half) for p in PHASES}
    falls = {p: waves.falling_edges(t, data[f"v(ph{p})"], half) for p in PHASES}
    spacing = waves.spacings(*(rises[p] for p in PHASES))
    if abs(sum(spacing) - 360) > 1:
        raise ValueError(f"spacings add up to {sum(spacing):.1f} deg, so the phases are out of order")
    duty = {}
    for phase in PHASES:
        rise = rises[phase]
        fall = falls[phase][(falls[phase] > rise[0]) & (falls[phase] < rise[-1])]
        duty[phase] = waves.duty(rise, fall)
    return {"spacing": spacing, "duty": duty, "freq": waves.frequency(clock),
            "rise_spread": spread_deg(lag_deg(clock, rises)),
            "fall_spread": spread_deg(lag_deg(clock, falls))}


def toggling(t, data, vdd):
    """toggling(t, data, vdd) -> True when each phase has one rising edge in every clock period."""
    clock = waves.rising_edges(t, data["v(clk)"], vdd / 2)
    if clock.size < 3:
        return False
    period = (clock[-1] - clock[0]) / (clock.size - 1)
    for phase in PHASES:
        rises = waves.rising_edges(t, data[f"v(ph{phase})"], vdd / 2)
        bounds = np.concatenate(([t[0]], rises, [t[-1]]))
        if rises.size < 2 or np.max(np.diff(bounds)) > 1.02 * period:
            return False
        if np.min(np.diff(rises)) < 0.98 * period:
            return False
    return True


class TrimRun:
    """One transient that pauses after each code setting, so the ring and the bias never restart."""

    def __init__(self, session, vdd, resume=False):
        self.session = session
        self.vdd = vdd
        self.nodes = NODES
        self.resume = resume
        self.pause = None

    def measure(self, duty_codes, skew_codes):
        """Spacings, duties, frequency and spreads after the codes are set and have settled."""
        alters = []
        for phase in PHASES:
            alters += code_alters(self.vdd, f"d{phase}", duty_codes[phase], DUTY_BITS)
            alters += code_alters(self.vdd, f"s{phase}", skew_codes[phase], SKEW_BITS)
        if self.pause is None:
            start, self.pause = FIRST_SETTLE_S, FIRST_STOP_S
            if self.resume:
                t, data = self.session.resume("trim", self.pause, self.nodes, alters)
            else:
                t, data = self.session.simulate("trim", TRIM_LIMIT_S, self.nodes, alters, pause=self.pause)
        else:
            start = self.pause + SETTLE_S
            self.pause = start + MEASURE_S
            t, data = self.session.resume("trim", self.pause, self.nodes, alters)

        # An output that still misses edges after the wait moves the window on until all four toggle
        # steadily.
        for extra in range(EXTRA_WINDOWS + 1):
            if abs(t[-1] - self.pause) > STEP_S:
                stopped, wanted = t[-1] * 1e9, self.pause * 1e9
                raise BenchError(f"the trim run stopped at {stopped:.3f} ns, not at {wanted:.3f} ns")
            later = t >= start
            window = {node: values[later] for node, values in data.items()}
            if toggling(t[later], window, self.vdd):
                break
            if extra == EXTRA_WINDOWS:
                waited = (t[-1] - start) * 1e9
                raise BenchError(f"an output still misses edges {waited:.1f} ns after a code step")
            start, self.pause = self.pause, self.pause + MEASURE_S
            t, data = self.session.resume("trim", self.pause, self.nodes, [])
        figures = edge_figures(t[later], window, self.vdd)
        return figures | {"duty_codes": dict(duty_codes), "skew_codes": dict(skew_codes)}


def search(session, vdd, resume=False):
    """Skew codes alone, duty codes alone, then both together from the fitted steps. With resume the first
    setting carries on the paused probe."""
    run = TrimRun(session, vdd, resume)
    guess = {"rise_skew": SKEW_STEP_GUESS * TARGET_HZ * 360, "duty_duty": DUTY_STEP_GUESS,
             "rise_duty": -3.6 * DUTY_STEP_GUESS, "duty_skew": DUTY_SKEW_GUESS}
    duty_codes = {p: DUTY_CENTRE for p in PHASES}
    skew_codes = {p: SKEW_CENTRE for p in PHASES}
    results = [run.measure(duty_codes, skew_codes)]

    # Each trim is first moved alone, so that the fit has a clean step of each. Codes that do not move
    # are not measured again.
    last = results[-1]
    skew_codes = {p: int(np.clip(np.rint(SKEW_CENTRE - last["rise_spread"][p] / guess["rise_skew"]), 0, 127))
                  for p in PHASES}
    if skew_codes != last["skew_codes"]:
        results.append(run.measure(duty_codes, skew_codes))
    last = results[-1]
    duty_codes = {p: int(np.clip(np.rint(DUTY_CENTRE + (50.0 - last["duty"][p]) / guess["duty_duty"]), 0, 63))
                  for p in PHASES}
    if duty_codes != last["duty_codes"]:
        results.append(run.measure(duty_codes, skew_codes))

    for _ in range(JOINT_RUNS):
        steps = fit_steps(results, guess)
        last = results[-1]
        if all(abs(last["rise_spread"][p]) <= SPREAD_DONE and abs(last["duty"][p] - 50) <= DUTY_DONE
               for p in PHASES):
            break
        for phase in PHASES:
            duty_codes[phase], skew_codes[phase] = solve_codes(
                duty_codes[phase], skew_codes[phase], last["rise_spread"][phase], last["duty"][phase], steps)
        if duty_codes == last["duty_codes"] and skew_codes == last["skew_codes"]:
            break
        results.append(run.measure(duty_codes, skew_codes))
    results[-1]["steps"] = fit_steps(results, guess)
    return results


def main():
    env = os.environ
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not env.get(key):
            raise BenchError(f"{key} is not set")
    directory = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    started = time.monotonic()

    middle = (WINDOW_LOW + vdd - WINDOW_HEADROOM) / 2
    session, frequency = start_session(env, directory, vdd, middle)
    try:
        band, vctrl, kvco = tune(session, vdd, {FIRST_BANDS[0]: 1 / frequency})

        # The trim run goes on from the last probe where that probe ran at the chosen point. With the
        # seeded operating points this moved each reading by up to 0.17 deg and 0.05 % at tt, ss and in
        # a sample, and by 0.37 deg and 0.22 % at ff, about what moving its window by 1 ns does. The
        # tolerance is 0.3 deg and 0.1 % a reading at the same codes (0.6 deg and 0.25 % at ff). A search
        # may end one code apart (three at ff), which moves its trimmed readings by up to a code's step.
        resume = session.paused == (band, f"{vctrl:.5f}")
        if not resume:
            session.command([f"alter vctl dc={vctrl:.5f}"])
        results = search(session, vdd, resume)
    except BaseException:
        session.kill()
        raise
    session.close()
    (directory / "ringtrim.json").write_text(json.dumps(
        {"band": band, "vctrl_v": vctrl, "kvco_hz_per_v": kvco, "runs": results}, indent=1))

    untrimmed, final = results[0], results[-1]
    cpu = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures = [("band", band), ("vctrl_v", vctrl), ("kvco_mhz_per_v", kvco / 1e6),
               ("freq_mhz", final["freq"] / 1e6)]
    figures += [("spacing_untrimmed_deg", value) for value in untrimmed["spacing"]]
    figures += [("duty_untrimmed_pct", untrimmed["duty"][p]) for p in PHASES]
    figures += [("spacing_deg", value) for value in final["spacing"]]
    figures += [("duty_pct", final["duty"][p]) for p in PHASES]
    figures += [(f"duty_code_{p}", final["duty_codes"][p]) for p in PHASES]
    figures += [(f"skew_code_{p}", final["skew_codes"][p]) for p in PHASES]
    figures += [(f"step_{name}", value) for name, value in sorted(final["steps"].items())]
    figures += [("trim_runs", len(results)), ("cpu_min", sum(u.ru_utime + u.ru_stime for u in cpu) / 60),
                ("wall_min", (time.monotonic() - started) / 60)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_bench(main, "ringtrim")
