import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import waves  # noqa: E402
from spice import BenchError  # noqa: E402

PERIOD = 1.25e-9
EDGE = 75e-12
START = 0.2e-9
PHASES = ("i", "q", "ib", "qb")
NOMINAL_DEG = {"i": 0.0, "q": 90.0, "ib": 180.0, "qb": 270.0}
PAIRS = ("iq", "qib", "ibqb", "qbi")
PAIR_PHASES = {"iq": ("i", "q"), "qib": ("q", "ib"), "ibqb": ("ib", "qb"), "qbi": ("qb", "i")}
TRIMMED = {"iq": "q", "qib": "ib", "ibqb": "qb", "qbi": "qb"}
SKEW_BITS = 7
DUTY_BITS = 6
SKEW_CENTRE = 64
DUTY_CENTRE = 32

# A reading: the phases start, the leg inputs are averaged over two periods and the
# legs' residual is read at the end of that window. The window starts three periods
# after the phases, because the first pulse after the start is up to 10 ps short at
# ss and fell inside Qb's window one period earlier.
SETTLE_S = START + 3 * PERIOD
AVERAGE_PERIODS = 2
CLOCK_S = SETTLE_S + AVERAGE_PERIODS * PERIOD
READ_STOP_S = CLOCK_S + 20e-12
TAU_STOP_S = 20e-9
TAU_HOLD_S = 1.0           # phases held low for the whole run
TAU_STEP_S = 0.2e-9
STEP_MAX_S = 20e-12
OFFSET_BOUND_V = 10e-3
# Threshold bisection brackets. The idle legs move the threshold at the clock by 0.6 to
# 1.1 mV each way at the nominal corners and in the CI run's mismatch samples.
FIRST_HALF_V = 10e-3
SECOND_HALF_V = 1.25e-3
IDLE_DRIFT_V = 0.85e-3
START_GAIN = 0.8
SETTLE_ATTEMPTS = 5
SETTLE_RESIDUAL_V = 3e-3
CORRECTED_RESIDUAL_V = 25e-3
OFFSET_CLOCK_S = 0.4e-9
OFFSET_STOP_S = OFFSET_CLOCK_S + 1.2e-9

# ARITHMETIC

def mean(t, v, t0, t1):
    """Time average of v over [t0, t1] by the trapezoid rule, with the window ends interpolated."""
    t, v = waves._signal(t, v)
    t0, t1 = float(t0), float(t1)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window [{t0}, {t1}] is empty or outside the data [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2.0 / (t1 - t0))


def code_bits(name, code, width):
    """{name0: bit0, ...} for a code of width bits, checked for range."""
    code = int(code)
    if not 0 <= code < 2 ** width:
        raise ValueError(f"{name} code {code} is outside 0..{2 ** width - 1}")
    return {f"{name}{bit}": (code >> bit) & 1 for bit in range(width)}


def spacing_deg(early, late, period=PERIOD):
    """Mean lag in degrees from each early edge to the next late edge (one edge of each at least)."""
    early = waves._edges(early, 1, "early edges")
    late = waves._edges(late, 1, "late edges")
    period = waves._positive(period, "period")
    position = np.searchsorted(late, early, side="right")
    valid = position < late.size
    if not np.any(valid):
        raise ValueError("no late edge follows an early edge")
    lag = late[position[valid]] - early[valid]
    if np.any(lag >= period):
        raise ValueError("a late edge is more than a period after its early edge")
    return float(np.mean(lag) / period * 360.0)


def threshold(inputs, decisions, tolerance=0.0):
    """Comparator threshold bracket (low, high) from settled inputs and their decisions (True for out high).

    Decisions that overlap by up to tolerance give a bracket of zero width at the middle of the overlap.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.size != decisions.size or inputs.size == 0:
        raise ValueError("inputs and decisions must be non-empty and of one length")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("an input is not finite")
    if decisions.all() or not decisions.any():
        raise ValueError("every decision has one sign, so the threshold is not bracketed")
    low = float(inputs[~decisions].max())
    high = float(inputs[decisions].min())
    if low - high > tolerance:
        raise ValueError(f"decisions overlap: out low at {low:.6g} V and out high at {high:.6g} V")
    if low >= high:
        return (low + high) / 2, (low + high) / 2
    return low, high


def slope(x, y):
    """Least-squares slope of y against x (two distinct x at least)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2 or np.ptp(x) == 0:
        raise ValueError("need two or more points with distinct x")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a point is not finite")
    return float(np.polyfit(x, y, 1)[0])


# DECK

DRIVER = """
.subckt bench_inv vdd vss in out wp=2 wn=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bench_inv

.subckt bench_drv vdd vss in out
x1 vdd vss in mid bench_inv wp=2 wn=1
x2 vdd vss mid out bench_inv wp=8 wn=4
.ends bench_drv
"""

SAVED = ["v(ph_i)", "v(ph_q)", "v(ph_ib)", "v(ph_qb)", "v(xleg.la)", "v(xleg.lb)", "v(fx)", "v(fxn)",
         "v(out)", "v(xcomp.on)", "v(xcomp.op)"]


def default_settings():
    settings = {"tstart": START, "chop": 0, "tclk": CLOCK_S, "ma0": 0.9, "fx0": 0.9, "mb0": 0.9, "fxn0": 0.9, "qs": 0}
    settings |= code_bits("m", 0, 4)
    for phase in PHASES:
        settings[f"skew_{phase}"] = 0.0
        settings[f"width_{phase}"] = 0.0
        settings |= code_bits(f"s{phase}", SKEW_CENTRE, SKEW_BITS)
        settings |= code_bits(f"d{phase}", DUTY_CENTRE, DUTY_BITS)
    return settings


def deck(env, nodesets=None):
    """Four phases through duty trim, skew trim and spine, into the monitor; every setting is a parameter.
    nodesets maps node names to the voltages that start each operating point."""
    settings = default_settings()
    lines = ["* keaquad skew monitor at 800 MHz",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             DRIVER,
             f".param period={PERIOD} tedge={EDGE}"]
    names = sorted(settings)
    for k in range(0, len(names), 8):
        lines.append(".param " + " ".join(f"{name}={settings[name]}" for name in names[k:k + 8]))

    lines += ["", "* SUPPLIES",
              "* The monitor has its own supply so that its current can be read apart from the chains.",
              "Vdd vdd 0 {vdd}", "Vmon vmon 0 {vdd}", "Vhi bench_hi 0 {vdd}", "Rbias_en bias_en bench_hi 1k",
              "xbias vdd 0 bias_en ib_cp ib_d2s ib_duty ib_vhold kq_bias"]

    for phase in PHASES:
        delay = f"tstart+period*({NOMINAL_DEG[phase]}+skew_{phase})/360"
        width = f"period*(0.5+width_{phase}/100)-tedge"
        lines += ["", f"* PHASE {phase.upper()}",
                  f"Vsrc_{phase} src_{phase} 0 pulse(0 {{vdd}} {{{delay}}} {{tedge}} {{tedge}} {{{width}}} {{period}})",
                  f"xdrv_{phase} vdd 0 src_{phase} c_{phase} bench_drv"]
        for bit in range(DUTY_BITS):
            lines += [f"Vd{phase}{bit} dc{phase}{bit} 0 {{vdd*d{phase}{bit}}}", f"Rd{phase}{bit} dc{phase}{bit} d{phase}{bit} 1k"]
        for bit in range(SKEW_BITS):
            lines += [f"Vs{phase}{bit} sc{phase}{bit} 0 {{vdd*s{phase}{bit}}}", f"Rs{phase}{bit} sc{phase}{bit} s{phase}{bit} 1k"]
        duty_pins = " ".join(f"d{phase}{bit}" for bit in range(DUTY_BITS))
        skew_pins = " ".join(f"s{phase}{bit}" for bit in range(SKEW_BITS))
        lines += [f"xduty_{phase} vdd 0 ib_duty c_{phase} {duty_pins} u_{phase} kq_duty",
                  f"xskew_{phase} vdd 0 u_{phase} {skew_pins} w_{phase} kq_skew",
                  f"xspine_{phase} vdd 0 w_{phase} ph_{phase} kq_spine",
                  f"Cspine_{phase} ph_{phase} 0 150f"]

    lines += ["", "* MONITOR CODES"]
    for pin in ("m0", "m1", "m2", "m3", "chop"):
        lines += [f"V{pin} {pin}s 0 {{vdd*{pin}}}", f"R{pin} {pin}s {pin} 1k"]
    lines += ["", "* COMPARATOR CLOCK",
              "Vck ckp 0 pulse(0 {vdd} {tclk-tedge/2} {tedge} {tedge} 4n 10n)",
              "xdck vdd 0 ckp cclk bench_drv",
              "", "* MONITOR",
              "xmux vmon 0 ph_i ph_q ph_ib ph_qb m0 m1 m2 m3 chop a b kq_monmux",
              "xgate vmon 0 a b x xn kq_xor",
              "xleg vmon 0 chop x xn fx fxn kq_rcleg",
              "xcomp vmon 0 cclk fx fxn out kq_comp",
              "xlogic vdd 0 out outl bench_inv wp=0.84 wn=0.42",
              "", "* START",
              "* The legs start near their settled values so that a decision needs no 50 ns settling.",
              ".ic v(xleg.ma)={ma0} v(fx)={fx0} v(xleg.mb)={mb0} v(fxn)={fxn0}",
              ".ic v(xcomp.q)={qs*vdd} v(xcomp.qb)={vdd-qs*vdd}",
              "* KLU gave the waveforms of Sparse to six digits on a decision run, against 0.3 mV and",
              "* 0.05 deg allowed. Device bypass moved a reading by 0.74 mV and is not used.",
              ".option method=trap klu"]
    if nodesets:
        names = sorted(nodesets)
        lines += ["", "* OPERATING POINT", "* Each node starts at a parameter, which the session moves to the last run's solution."]
        for k in range(0, len(names), 6):
            lines.append(".param " + " ".join(f"{nodeset_parameter(index)}={nodesets[name]:.6g}"
                                              for index, name in enumerate(names[k:k + 6], k)))
            lines.append(".nodeset " + " ".join(f"v({name})={{{nodeset_parameter(index)}}}"
                                                for index, name in enumerate(names[k:k + 6], k)))
    return "\n".join(lines + [".end"]) + "\n"


def nodeset_parameter(index):
    return f"kq_nodeset{index}"


STARTED = {"xleg.ma", "fx", "xleg.mb", "fxn", "xcomp.q", "xcomp.qb"}   # nodes with an .ic
NODESET_MOVE_V = 1e-4      # smallest change of a node that moves its nodeset


def initial_solution(output):
    """Node voltages of the first Initial Transient Solution table in ngspice output lines, without branch
    currents and the nodes that have an .ic."""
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
        if words[0] in ("Node", "----") or set(words[0]) == {"-"}:
            continue
        if len(words) != 2:
            raise BenchError(f"unexpected line in the initial transient solution: {line!r}")
        if "#" not in words[0] and words[0] not in STARTED:
            nodes[words[0]] = float(words[1])
    if not nodes:
        raise BenchError("the initial transient solution has no node voltage")
    return nodes


# SESSION

# A stop condition that is met prints a doAnalyses line of its own, so only the lines of
# a transient that gave up count as failures.
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Undefined parameter|Unable to open|singular matrix|is not a valid .* line, ignored",
                   re.I)


class Session(spice.Session):
    """One ngspice process in pipe mode, so that every run of a corner shares one mismatch sample."""

    def __init__(self, env, directory, nodesets=None, name="monitor"):
        self.vdd = float(env["SIGNOFF_VDD"])
        self.settings = default_settings()
        self.runs = 0
        self.output = []
        self.nodesets = dict(nodesets or {})
        self.nodeset_names = {name: nodeset_parameter(index) for index, name in enumerate(sorted(self.nodesets))}
        self.moved = {}
        super().__init__(deck(env, nodesets), name, directory, failed=ERROR)

    def run(self, changes, stop, step=STEP_MAX_S, vectors=SAVED):
        """One transient with some settings changed; returns (time, vectors). The phases start at START
        unless the changes hold them."""
        changes = {"tstart": START} | changes
        self.settings |= changes
        alters = "\n".join(f"alterparam {name}={value:.9g}" for name, value in (changes | self.moved).items())
        self.runs += 1
        raw = self.directory / "run.raw"
        if raw.exists():
            raw.unlink()
        self.output = self.command(f"{alters}\nreset\ntran 5p {stop:.6e} 0 {step:.3e}\n"
                                   f"write {raw} {' '.join(vectors)}\nrusage all\ndestroy all")
        self.moved = {}
        if self.nodesets:
            for name, value in initial_solution(self.output).items():
                if name in self.nodesets and abs(value - self.nodesets[name]) > NODESET_MOVE_V:
                    self.nodesets[name] = value
                    self.moved[self.nodeset_names[name]] = value
        return waves.read_raw(raw)

    def close(self):
        """Quit ngspice, or end it and fail when it no longer runs."""
        if self.process.poll() is None:
            super().close()
        else:
            self.kill()
            raise BenchError(f"ngspice ended early, see {self.log.name}")

    def cpu_s(self):
        """CPU time of this process and its finished children."""
        usage = os.times()
        return usage.user + usage.system + usage.children_user + usage.children_system


# CHAIN

Reading = namedtuple("Reading", "t data difference common deviation")


class Chain:
    """The four chains and the monitor in one simulator process, one corner or sample.

    A reading is the settled leg input difference of one pair or one phase's duty at one setting of the
    codes, from runs with the comparator unclocked and the legs started near their settled values.
    """

    # Readings at fixed codes miss their expected deviation by the same amount every time,
    # which offsets against the expected deviation absorb. Searches predict it from a line
    # instead, and keep their offsets against the deviation measured.
    offsets_measured = False
    settle_s = SETTLE_S
    average_periods = AVERAGE_PERIODS

    @property
    def clock_s(self):
        return self.settle_s + self.average_periods * PERIOD

    @property
    def read_stop_s(self):
        return self.clock_s + 20e-12

    def __init__(self, env, directory):
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not env.get(key):
                raise BenchError(f"{key} is not set")
        self.session = self.start_session(env, directory)
        self.vdd = self.session.vdd
        self.tau = None
        self.gain_a = self.gain_b = START_GAIN
        self.duty_codes = {phase: DUTY_CENTRE for phase in PHASES}
        self.start_offsets = {}   # (kind, chop, pair or phase) -> [zero-residual start less the ideal leg input, legs a and b]
        self.loading = {}         # kind -> [change of la - lb per volt of residual]

    def close(self):
        self.session.close()

    @staticmethod
    def start_session(env, directory):
        """The session of the bench, started from the node voltages of one operating point.

        Without them the operating point of every run gave up plain Newton and took 200 (tt) to 1700 (ff)
        iterations of gmin stepping, 40 % of a reading's at ff. With them it takes about 10, and the readings
        came out the same to every digit. The nodes are those of a first process on the same deck and
        seed, with the phases held and the monitor idle. Each run then starts from the solution of the run
        before, because nodes left free or set to the levels of codes far away sent the step table's runs
        back to gmin stepping.
        """
        first = Session(env, directory, name="monitor_start")
        try:
            first.run(code_bits("m", 8, 4) | {"tstart": TAU_HOLD_S, "tclk": 1.0}, 20e-12)
            nodes = initial_solution(first.output)
        except BaseException:
            first.kill()
            raise
        first.close()
        return Session(env, directory, nodesets=nodes)

    # Settings

    def _pair_settings(self, pair, chop, skew, width):
        early, late = PAIR_PHASES[pair]
        changes = {f"skew_{phase}": 0.0 for phase in PHASES} | {f"width_{phase}": 0.0 for phase in PHASES}
        changes[f"skew_{late}"] = float(skew)
        changes[f"width_{late}"] = float(width)
        changes |= code_bits("m", PAIRS.index(pair), 4) | {"chop": int(chop)}
        for phase in PHASES:
            changes |= code_bits(f"s{phase}", SKEW_CENTRE, SKEW_BITS)
            changes |= code_bits(f"d{phase}", self.duty_codes[phase], DUTY_BITS)
        return changes

    def _duty_settings(self, phase, chop, width):
        changes = {f"skew_{p}": 0.0 for p in PHASES} | {f"width_{p}": 0.0 for p in PHASES}
        changes[f"width_{phase}"] = float(width)
        changes |= code_bits("m", 4 + PHASES.index(phase), 4) | {"chop": int(chop)}
        for p in PHASES:
            changes |= code_bits(f"s{p}", SKEW_CENTRE, SKEW_BITS) | code_bits(f"d{p}", self.duty_codes[p], DUTY_BITS)
        return changes

    def _edges(self, t, data, phase):
        threshold = self.vdd / 2
        later = t > self.settle_s - PERIOD / 2
        rise = waves.rising_edges(t[later], data[f"v(ph_{phase})"][later], threshold)
        fall = waves.falling_edges(t[later], data[f"v(ph_{phase})"][later], threshold)
        if rise.size < 1 or fall.size < 1:
            raise BenchError(f"phase {phase} has no edge after {self.settle_s * 1e9:.2f} ns")
        return rise, fall

    def pair_spacing(self, t, data, pair):
        """Rising and falling spacing of a pair in degrees."""
        early, late = PAIR_PHASES[pair]
        rise_a, fall_a = self._edges(t, data, early)
        rise_b, fall_b = self._edges(t, data, late)
        return spacing_deg(rise_a, rise_b), spacing_deg(fall_a, fall_b)

    def deviation(self, t, data, kind, subject):
        """What the XOR reads against its null: mean spacing less 90 deg of a pair, or duty less 50 % of a phase."""
        if kind == "pair":
            return sum(self.pair_spacing(t, data, subject)) / 2 - 90.0
        return waves.duty(*self._edges(t, data, subject)) - 50.0

    # Settled readings

    def _ideal(self, kind, chop, amount):
        """Ideal leg input averages (a, b) for a spacing deviation in degrees or a duty deviation in percent."""
        share = (90.0 + amount) / 180.0 if kind == "pair" else 0.5 + amount / 100.0
        high = self.vdd * share
        return (high, self.vdd - high) if chop == 0 else (self.vdd - high, high)

    def _start(self, kind, chop, subject, amount):
        """Leg starts from the mean offset of earlier runs of the same pair or phase, else of this kind, else of
        the other kind.

        Runs in this chop state come first, then runs in the other one with the legs swapped.
        """
        ideal = self._ideal(kind, chop, amount)

        def same_subject(state):
            return self.start_offsets.get((kind, state, subject), [])

        def same_kind(state):
            return [value for key, values in self.start_offsets.items() if key[:2] == (kind, state) for value in values]

        def other_kind(state):
            return [value for key, values in self.start_offsets.items() if key[:2] == (other, state) for value in values]

        # The first run of a kind starts from the other kind's offsets. From the ideal averages
        # the first pair and duty runs at tt both came 39 mV from settled, so a second run was needed.
        other = "duty" if kind == "pair" else "pair"
        for offsets_in in (same_subject, same_kind, other_kind):
            for state, swapped in ((chop, False), (1 - chop, True)):
                found = offsets_in(state)
                if found:
                    offset = np.mean(found, axis=0)
                    offset = offset[::-1] if swapped else offset
                    return ideal[0] + offset[0], ideal[1] + offset[1]
        return ideal

    def settle(self, changes, kind, chop, subject, expected=0.0):
        """Runs with the comparator unclocked until the legs are near settled at the clock time.

        expected is the deviation that the run should show. The legs start at its ideal averages moved by the
        offsets found in earlier runs, against the deviation measured in them when offsets_measured is set,
        else against the one expected. The reading's difference is la - lb, corrected to no residual, and
        its deviation is the one measured on the phases.
        """
        start_a, start_b = self._start(kind, chop, subject, expected)
        clock = self.clock_s
        changes = changes | {"chop": int(chop), "tclk": clock + 2e-9}
        tried = []
        for attempt in range(SETTLE_ATTEMPTS):
            run = {"ma0": start_a, "fx0": start_a, "mb0": start_b, "fxn0": start_b, "qs": 0}
            t, data = self.session.run(changes | run, self.read_stop_s)
            la = mean(t, data["v(xleg.la)"], self.settle_s, clock)
            lb = mean(t, data["v(xleg.lb)"], self.settle_s, clock)
            error_a = mean(t, data["v(fx)"], clock - PERIOD, clock) - la
            error_b = mean(t, data["v(fxn)"], clock - PERIOD, clock) - lb
            residual = error_a - error_b
            tried.append((start_a, start_b, error_a, error_b, la - lb, residual))
            difference = la - lb
            if len(tried) >= 2 and abs(tried[-1][5] - tried[-2][5]) > 1e-3:
                loading = (tried[-1][4] - tried[-2][4]) / (tried[-1][5] - tried[-2][5])
                self.loading.setdefault(kind, []).append(loading)
                difference -= loading * residual
            elif self.loading.get(kind):
                difference -= float(np.mean(self.loading[kind])) * residual
            self.session.log.write(f"* settle {kind} {subject} chop {chop} {expected:+.2f} run {attempt + 1}: "
                                   f"start {start_a:.6f} and {start_b:.6f} V, la - lb {la - lb:.6f} V, "
                                   f"residual {residual:.6f} V ({error_a:.6f} and {error_b:.6f}), reading {difference:.6f} V\n")

            # The leg inputs move by a steady share of the residual (about 0.17 for a
            # pair, 0.12 for a duty), measured wherever two runs differ. The reading
            # is corrected by it, so one run stands once that share is known. Corrected
            # readings at 12 to 41 mV of residual came within 0.33 mV (0.015 deg) of
            # settled reruns at tt and ss.
            if abs(residual) < (CORRECTED_RESIDUAL_V if self.loading.get(kind) else SETTLE_RESIDUAL_V):
                break

            if len(tried) >= 2 and abs(tried[-1][0] - tried[-2][0]) > 1e-5 and abs(tried[-1][1] - tried[-2][1]) > 1e-5:
                gains = ((tried[-1][2] - tried[-2][2]) / (tried[-1][0] - tried[-2][0]),
                         (tried[-1][3] - tried[-2][3]) / (tried[-1][1] - tried[-2][1]))
                if all(0.3 < gain < 1.2 for gain in gains):
                    self.gain_a, self.gain_b = gains
            start_a -= error_a / self.gain_a
            start_b -= error_b / self.gain_b
        else:
            raise BenchError(f"legs not settled after {SETTLE_ATTEMPTS} runs ({kind} {subject}, chop {chop})")
        deviation = self.deviation(t, data, kind, subject)
        ideal = self._ideal(kind, chop, deviation if self.offsets_measured else expected)
        zero = (start_a - error_a / self.gain_a - ideal[0], start_b - error_b / self.gain_b - ideal[1])
        self.start_offsets.setdefault((kind, chop, subject), []).append(zero)
        return Reading(t, data, difference, (la + lb) / 2, deviation)

    # Comparator threshold

    def threshold_run(self, difference, common=None, chop=0):
        """Idle legs started difference volts apart about common, clocked at OFFSET_CLOCK_S: (input at the clock, out high or None)."""
        middle = self.vdd / 2 if common is None else float(common)
        start_a, start_b = middle + difference / 2, middle - difference / 2
        # The idle mux holds a and b low, so the phases are held too. That takes a quarter off
        # a run, and the input at the clock came out the same to 1 uV at tt.
        changes = code_bits("m", 8, 4) | {"chop": int(chop), "tclk": OFFSET_CLOCK_S, "qs": 0, "tstart": TAU_HOLD_S,
                                          "ma0": start_a, "fx0": start_a, "mb0": start_b, "fxn0": start_b}
        t, data = self.session.run(changes, OFFSET_STOP_S, vectors=("v(fx)", "v(fxn)", "v(cclk)", "v(xcomp.on)", "v(xcomp.op)"))

        # The idle legs drift toward the rails, so the input is read where cclk
        # crosses half supply rather than at the source edge.
        edges = waves.rising_edges(t, data["v(cclk)"], self.vdd / 2)
        if edges.size != 1:
            raise BenchError(f"the comparator clock has {edges.size} rising edges in an offset run")
        at_clock = float(np.interp(edges[0], t, data["v(fx)"] - data["v(fxn)"]))
        on, op = float(data["v(xcomp.on)"][-1]), float(data["v(xcomp.op)"][-1])
        decided = None if abs(on - op) < 0.5 * self.vdd else on < op
        self.session.log.write(f"* threshold start {difference:.6f} V about {middle:.4f} V, chop {chop}: "
                               f"at the clock {at_clock:.6f} V, out {decided}\n")
        return at_clock, decided

    def threshold_bracket(self, resolution, common=None, chop=0, centre=0.0, half=2 * OFFSET_BOUND_V):
        """Comparator threshold in fx - fxn as (centre, half-width), from a bisection of the idle legs' start
        difference until its bracket is resolution wide.

        The bisection starts about half each way of centre, with its ends on a grid of resolution and a
        power of two of it apart, so that it ends on a step of the same grid from any start. An end is run
        only when no decision inside fell on its side, because a decision of each sign bounds the threshold
        without it. A threshold outside that bracket moves its near end to the far end of the +-2
        OFFSET_BOUND_V range. The mean change from the start difference to the input at the clock is kept in
        idle_shift.
        """
        bound = 2 * OFFSET_BOUND_V
        width = resolution * 2 ** math.ceil(math.log2(round(2 * half / resolution, 6)))
        low = round((centre - width / 2) / resolution) * resolution
        low, high = max(low, -bound), min(low + width, bound)
        inputs, decisions, shifts = [], [], []

        def decide(start):
            at_clock, decided = self.threshold_run(start, common, chop)
            shifts.append(at_clock - start)
            self.idle_shift = float(np.mean(shifts))
            return at_clock, decided

        def bisect(low, high):
            while high - low > resolution * (1 + 1e-9):
                start = (low + high) / 2
                at_clock, decided = decide(start)

                # A comparator still balanced 1.2 ns after the clock sits on its own
                # threshold, so that input ends the bisection.
                if decided is None:
                    return at_clock
                inputs.append(at_clock)
                decisions.append(decided)
                if decided:
                    high = start
                else:
                    low = start
            return None

        balanced = bisect(low, high)
        if balanced is not None:
            return balanced, 0.0

        # ends not bounded by a decision
        for end, far, side in ((low, -bound, False), (high, bound, True)):
            if side in decisions:
                continue
            at_clock, decided = decide(end)
            if decided is None:
                raise BenchError(f"the comparator did not resolve {at_clock * 1e3:.2f} mV")
            inputs.append(at_clock)
            decisions.append(decided)
            if decided == side:
                continue
            if end == far:
                raise BenchError(f"the offset bracket gave decisions {decisions} at {inputs} V")
            at_clock, decided = decide(far)
            if decided is None or decided != side:
                raise BenchError(f"the offset bracket gave decisions {decisions + [decided]} at {inputs + [at_clock]} V")
            inputs.append(at_clock)
            decisions.append(decided)
            balanced = bisect(min(end, far), max(end, far))
            if balanced is not None:
                return balanced, 0.0
            break
        low_input, high_input = threshold(inputs, decisions)
        return (low_input + high_input) / 2, (high_input - low_input) / 2

    def idle_thresholds(self, resolution, common=None):
        """Threshold brackets (centre, half-width) in chop 0 and chop 1, each bisected to resolution.

        Chop 1 starts from a narrow bracket around the start difference that chop 0 predicts. The idle legs
        drift the other way in chop 1, which moves the start difference by the opposite change and the
        threshold at the clock by twice IDLE_DRIFT_V, and a mismatch sample moves both by its offset.
        """
        first = self.threshold_bracket(resolution, common, 0, 0.0, FIRST_HALF_V)
        guess = first[0] - 2 * IDLE_DRIFT_V + self.idle_shift
        return [first, self.threshold_bracket(resolution, common, 1, guess, SECOND_HALF_V)]

    # Small figures

    def leg_tau(self):
        """Main time constant of the legs, from the idle monitor's legs relaxing to the rails.

        The idle mux holds a and b low whatever the phases do, so the phases are held too and the run takes
        200 ps steps. Against the phases running and 20 ps steps, tau moved by under 0.01 % at tt.
        """
        middle = self.vdd / 2
        changes = code_bits("m", 8, 4) | {"chop": 0, "ma0": middle, "fx0": middle, "mb0": middle, "fxn0": middle,
                                          "tclk": TAU_STOP_S + 1e-9}
        changes["tstart"] = TAU_HOLD_S
        t, data = self.session.run(changes, TAU_STOP_S, TAU_STEP_S)
        times = (TAU_STOP_S / 2, TAU_STOP_S)
        fx = [float(np.interp(point, t, data["v(fx)"])) for point in times]
        fxn = [self.vdd - float(np.interp(point, t, data["v(fxn)"])) for point in times]
        if min(fx + fxn) <= 0 or fx[1] >= fx[0] or fxn[1] >= fxn[0]:
            raise BenchError(f"the legs did not relax toward the rails (fx {fx}, vdd - fxn {fxn})")
        estimates = [(times[1] - times[0]) / math.log(first / last) for first, last in (fx, fxn)]
        self.tau = float(np.mean(estimates))
        return self.tau
