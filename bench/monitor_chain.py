import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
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

# One decision run: the phases start, the leg inputs are averaged over two
# periods and the comparator is clocked at the end of that window.
SETTLE_S = START + 2 * PERIOD
AVERAGE_PERIODS = 2
CLOCK_S = SETTLE_S + AVERAGE_PERIODS * PERIOD
STOP_S = CLOCK_S + 0.9e-9
TAU_STOP_S = 20e-9
STEP_MAX_S = 20e-12
OFFSET_BOUND_V = 10e-3
START_GAIN = 0.8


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
    settings = {"chop": 0, "tclk": CLOCK_S, "ma0": 0.9, "fx0": 0.9, "mb0": 0.9, "fxn0": 0.9, "qs": 0}
    settings |= code_bits("m", 0, 4)
    for phase in PHASES:
        settings[f"skew_{phase}"] = 0.0
        settings[f"width_{phase}"] = 0.0
        settings |= code_bits(f"s{phase}", SKEW_CENTRE, SKEW_BITS)
        settings |= code_bits(f"d{phase}", DUTY_CENTRE, DUTY_BITS)
    return settings


def deck(env):
    """Four phases through duty trim, skew trim and spine, into the monitor; every setting is a parameter."""
    settings = default_settings()
    lines = ["* keaquad skew monitor at 800 MHz",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             DRIVER,
             f".param period={PERIOD} tedge={EDGE} tstart={START}"]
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
              ".option method=trap klu",
              ".end"]
    return "\n".join(lines) + "\n"


# SESSION

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Undefined parameter|Unable to open|singular matrix|doAnalyses:", re.I)


class Session:
    """One ngspice process in pipe mode, so that every run of a corner shares one mismatch sample."""

    def __init__(self, env, directory):
        self.env = env
        self.directory = Path(directory)
        self.vdd = float(env["SIGNOFF_VDD"])
        self.settings = default_settings()
        self.count = 0
        self.runs = 0
        deck_path = self.directory / "monitor.sp"
        deck_path.write_text(deck(env))
        self.log = open(self.directory / "monitor.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck_path)], cwd=self.directory,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.command("set num_threads=1\nset filetype=binary")

    def command(self, text):
        """Send commands and return their output, failing on any ngspice error."""
        self.count += 1
        marker = f"@@done{self.count}@@"
        self.log.write(text + "\n")
        began = time.perf_counter()
        self.process.stdin.write(text + f"\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended during: {text.splitlines()[0]}")
            if line.strip() == marker:
                break
            output.append(line.rstrip("\n"))
        self.log.write("\n".join(output) + f"\n* wall {time.perf_counter() - began:.3f} s\n")
        self.log.flush()
        failed = [line for line in output if ERROR.search(line)]
        if failed:
            raise BenchError(f"ngspice failed on {text.splitlines()[0]!r}: {failed[:3]}")
        return output

    def run(self, changes, stop, step=STEP_MAX_S):
        """One transient with some settings changed; returns (time, vectors)."""
        self.settings |= changes
        alters = "\n".join(f"alterparam {name}={value:.9g}" for name, value in changes.items())
        self.runs += 1
        raw = self.directory / "run.raw"
        if raw.exists():
            raw.unlink()
        self.command(f"{alters}\nreset\ntran 5p {stop:.6e} 0 {step:.3e}\n"
                     f"write {raw} {' '.join(SAVED)}\nrusage all\ndestroy all")
        return waves.read_raw(raw)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        self.log.close()

    def cpu_s(self):
        """CPU time of this process and its finished children."""
        usage = os.times()
        return usage.user + usage.system + usage.children_user + usage.children_system


# CHAIN

class Chain:
    """The four chains and the monitor in one simulator process, one corner or sample."""

    settle_s = SETTLE_S

    def __init__(self, env, directory):
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not env.get(key):
                raise BenchError(f"{key} is not set")
        self.session = Session(env, directory)
        self.vdd = self.session.vdd
        self.tau = None
        self.gain_a = self.gain_b = START_GAIN
        self.duty_codes = {phase: DUTY_CENTRE for phase in PHASES}

    def close(self):
        self.session.close()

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

    def leg_tau(self):
        """Main time constant of the legs, from the idle monitor's legs relaxing to the rails."""
        middle = self.vdd / 2
        changes = code_bits("m", 8, 4) | {"chop": 0, "ma0": middle, "fx0": middle, "mb0": middle, "fxn0": middle,
                                          "tclk": TAU_STOP_S + 1e-9}
        t, data = self.session.run(changes, TAU_STOP_S)
        times = (TAU_STOP_S / 2, TAU_STOP_S)
        fx = [float(np.interp(point, t, data["v(fx)"])) for point in times]
        fxn = [self.vdd - float(np.interp(point, t, data["v(fxn)"])) for point in times]
        if min(fx + fxn) <= 0 or fx[1] >= fx[0] or fxn[1] >= fxn[0]:
            raise BenchError(f"the legs did not relax toward the rails (fx {fx}, vdd - fxn {fxn})")
        estimates = [(times[1] - times[0]) / math.log(first / last) for first, last in (fx, fxn)]
        self.tau = float(np.mean(estimates))
        return self.tau
