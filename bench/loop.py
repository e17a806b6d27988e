import json
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockruns  # noqa: E402
import loopdesign  # noqa: E402
import model as model_bench  # noqa: E402
import stepresponse  # noqa: E402
import waves  # noqa: E402
from spice import (LEVELS, BenchError, Session, bits, child_cpu_s, code_pins, gain_bits, header,  # noqa: E402
                   instance, level_path, ports, run_ngspice, same_names, side_by_side)

ROOT = Path(__file__).resolve().parent.parent
BEGAN = time.perf_counter()
F_REF = 100e6
N_DIV = 8
DUTY_CODE = 32
SKEW_CODE = 64
PRESET_MIDDLE, PRESET_LOW, PRESET_HIGH = (0, 0), (1, 0), (0, 1)
STEP_S = 0.2e-9                       # reference ahead of fb at the step
SETTLED_S = 20e-9                     # bias, converters and the filter settled after the start
RING_PERIODS = 16                     # ring periods a preset measurement
PRE_SETTLED_S = 48e-9                 # vctrl back from the dip at the ring's start, 3.4 R C3 at ss
PRE_RUN_S = 72e-9
REF_PROBE_S = 2e-9                    # reference start in the pre-runs, which measure its driver's delay
OFFSET_LIMIT = 1e-4                   # divided clock against the reference
PRESET_RUNS = 5                       # whole-core pre-runs at most
SLOPE_STEP_V = 0.03                   # half span of the local slope runs
LOCK_WINDOW = 20
LOCK_TOLERANCE_S = 20e-12
RUN_CAP_S = 0.8e-6                    # longest loop run
MODEL_AGREEMENT = 0.2                 # model_error_pct limit, as a share
# The model's lock time for the first look is read in the lock band widened by the model's agreement limit.
# At ff the model's undershoot peaked at 22 ps, which put its 20 ps lock 0.17 us after the transistors'.
MODEL_LOCK_TOL_S = LOCK_TOLERANCE_S * (1 + MODEL_AGREEMENT)
EXTEND_CYCLES = 5
COMPARED_S = 0.3e-6                   # the model comparison's window after the step
PAUSE_POINTS = 200                    # accepted points between two looks at the loop deck's time

# KLU and device bypass were each run against Sparse without bypass on the tt loop deck, and each would be
# used only where these figures of the two runs agree within the tolerance beside them. Neither is used.
# With KLU the whole core's operating point failed gmin and source stepping and had not ended its transient
# operating point after 7.5 minutes, where Sparse takes 75 s, and with bypass the loop was 1.26 ns off at 0.4 us.
SOLVER_TOLERANCES = {"residual_ps": 0.3, "power_pct": 0.1, "spacing_deg": 0.05}
LOOP_SOLVER = ""

# A time point that lands this close ahead of a corner of a source drops the corner as a breakpoint. Without
# it ngspice stepped 49 fs to reach a corner of the reference in a tt loop run and restarted its step pattern
# there, which deepened a vctrl dip already under way (0.29 against 0.23 mV with the same deck).
MIN_BREAK_S = 1e-12
STEP_MAX_S = 25e-12
ENABLE_NEVER_S = 1.0                  # enable edge of a pre-run, far past its stop
OSC_STOP_S = 44e-9
# Band trials only compare the ring with the target. Cut to 32 ns, the CI run's band runs read within 40 ppm
# of their 44 ns figures, where neighbouring bands lie 6 to 17 % apart.
TRIAL_STOP_S = 32e-9
BAND_RATIO = 0.9                      # guessed frequency ratio of neighbouring bands, slower with the number


# OSCILLATOR RUNS

def oscillator_deck(env, band, vctrl, raw, loaded=False, stop=OSC_STOP_S):
    """Oscillator with its core loads (four duty trims, the divider), vctrl from a preset (p0, p1) or a voltage.
    A loaded deck adds everything else that the core hangs on the four phases: the skew trims, the spine
    buffers into 150 fF and the parked monitor."""
    vdd = float(env["SIGNOFF_VDD"])
    pins = {"bias_en": 1, "hold": 1, "rstb": 1} | bits("b", band, 4) | bits("n", N_DIV - 6, 2)
    for phase in ("i", "q", "ib", "qb"):
        pins |= bits(f"d{phase}", DUTY_CODE, 6)
    if isinstance(vctrl, tuple):
        pins |= {"p0": vctrl[0], "p1": vctrl[1]}
        hold = instance("xhold", "kq_vhold", same_names(ports("kq_vhold"), vss="0"))
        start = vdd * 0.55
    else:
        hold = f"Vset vset 0 {vctrl:.5f}\nXRset vset vctrl 0 sky130_fd_pr__res_high_po w=1 l=2.5"
        start = vctrl
    loads = []
    for phase, net in (("i", "ci"), ("q", "cq"), ("ib", "cib"), ("qb", "cqb")):
        nets = {"vdd": "vdd", "vss": "0", "ib": "ib_duty", "in": net, "out": f"u{phase}"}
        nets |= {f"d{bit}": f"d{phase}{bit}" for bit in range(6)}
        loads.append(instance(f"xduty_{phase}", "kq_duty", nets))
    if loaded:
        pins |= {"m0": 0, "m1": 0, "m2": 0, "m3": 1, "chop": 0, "cclk": 0}
        for phase in ("i", "q", "ib", "qb"):
            pins |= bits(f"s{phase}", SKEW_CODE, 7)
            nets = {"vdd": "vdd", "vss": "0", "in": f"u{phase}", "out": f"w{phase}"}
            nets |= {f"s{bit}": f"s{phase}{bit}" for bit in range(7)}
            loads.append(instance(f"xskew_{phase}", "kq_skew", nets))
            loads.append(instance(f"xspine_{phase}", "kq_spine",
                                  {"vdd": "vdd", "vss": "0", "in": f"w{phase}", "out": f"ph{phase}"}))
            loads.append(f"Cspine_{phase} ph{phase} 0 150f")
        loads.append(instance("xmux", "kq_monmux", same_names(ports("kq_monmux"), vss="0", i="phi", q="phq",
                                                                ib="phib", qb="phqb", a="ma", b="mb")))
        loads.append(instance("xxor", "kq_xor", same_names(ports("kq_xor"), vss="0", a="ma", b="mb", x="mx",
                                                             xn="mxn")))
        loads.append(instance("xleg", "kq_rcleg", same_names(ports("kq_rcleg"), vss="0", x="mx", xn="mxn")))
        loads.append(instance("xcomp", "kq_comp", same_names(ports("kq_comp"), vss="0", clk="cclk", inp="fx",
                                                               inn="fxn", out="cmp")))
    bias = instance("xbias", "kq_bias", same_names(ports("kq_bias"), vss="0", en="bias_en"))
    vco = instance("xvco", "kq_vco", same_names(ports("kq_vco"), vring="vdd", vss="0", ib="ib_d2s"))
    divider = instance("xdiv", "kq_div", same_names(ports("kq_div"), vss="0"))
    loads_text = "\n".join(loads)

    # The time step is capped as in the loop deck, because the ring's frequency follows the cap: at 20 ps
    # against 25 ps the same deck read 409, 260 and 583 ppm faster at tt, ss and ff.
    return f"""* keaquad oscillator at one band, loaded as in the core
{header(env)}
Vdd vdd 0 {{vdd}}
{code_pins(pins)}
{bias}
{hold}
{vco}
{divider}
{loads_text}
Cvctrl vctrl 0 1p
.ic v(xvco.ip)={vdd} v(xvco.in)=0 v(xvco.qp)={vdd / 2} v(xvco.qn)={vdd / 2} v(vctrl)={start:.5f}
.option method=trap minbreak={MIN_BREAK_S:.3e}
.tran {STEP_MAX_S:.3e} {stop:.3e} 0 {STEP_MAX_S:.3e}
.control
set num_threads=1
set filetype=binary
save v(clk) v(vctrl)
run
write {raw} v(clk) v(vctrl)
.endc
.end
"""


def oscillator(env, directory, band, vctrl, loaded=False, stop=OSC_STOP_S):
    """Ring frequency and mean vctrl after the start-up."""
    label = f"p{vctrl[0]}{vctrl[1]}" if isinstance(vctrl, tuple) else f"v{vctrl * 1e3:.0f}"
    name = f"osc_b{band}_{label}" + ("_loaded" if loaded else "")
    raw = directory / f"{name}.raw"
    run_ngspice(oscillator_deck(env, band, vctrl, raw, loaded, stop), name, directory)
    t, data = waves.read_raw(raw)
    vdd = float(env["SIGNOFF_VDD"])
    later = t > SETTLED_S
    edges = waves.rising_edges(t[later], data["v(clk)"][later], vdd / 2)
    return waves.fitted_frequency(edges), float(np.mean(data["v(vctrl)"][later]))


def band_search(env, directory):
    """Binary search of the band, as the sequencer does, with vctrl at the middle preset."""
    def measure(numbers):
        return side_by_side([(oscillator, env, directory, number, PRESET_MIDDLE, False, TRIAL_STOP_S)
                             for number in numbers])

    return searched_band(measure, N_DIV * F_REF)


def search_path(frequencies, target, guess):
    """Bands that the sequencer's binary search and its check of the next slower band read, given the
    frequencies measured so far (band -> Hz) and guess(band) for the others -> (band, bands not measured)."""
    band = 0
    unknown = []
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if trial not in frequencies:
            unknown.append(trial)
        if frequencies.get(trial, guess(trial)) >= target:
            band = trial
    for number in (band, band + 1) if band < 15 else (band,):
        if number not in frequencies and number not in unknown:
            unknown.append(number)
    return band, unknown


def searched_band(measure, target, lanes=2):
    """searched_band(measure, target) -> (band, frequency, vctrl) of the sequencer's binary search, where
    measure(bands) runs the middle preset of each band, lanes at a time.

    The first band that the search still lacks is run with the next ones that it would read if the bands
    not yet run lay on the line of log frequency through those that were. A wrong guess costs one run and
    never the answer, because only measured frequencies decide.
    """
    runs = {}

    def guess(number):
        known = sorted(runs)
        if not known:
            return 0.0
        if len(known) == 1:
            return runs[known[0]][0] * BAND_RATIO ** (number - known[0])
        slope, level = np.polyfit(known, [math.log(runs[k][0]) for k in known], 1)
        return math.exp(level + slope * number)

    while True:
        _, unknown = search_path({number: run[0] for number, run in runs.items()}, target, guess)
        if not unknown:
            break
        numbers = unknown[:lanes]
        runs |= dict(zip(numbers, measure(numbers)))
    band, _ = search_path({number: run[0] for number, run in runs.items()}, target, guess)
    frequency, vctrl = runs[band]
    if band < 15 and abs(runs[band + 1][0] - target) < abs(frequency - target):
        band += 1
        frequency, vctrl = runs[band]
    return band, frequency, vctrl


def tuning_point(voltages, frequencies, target):
    """tuning_point(voltages, frequencies, target) -> (vctrl, slope in Hz/V) where the parabola through three
    (vctrl, frequency) points meets target, with a rising slope and within half their span of them."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.shape != (3,) or frequencies.shape != (3,) or not np.all(np.isfinite(frequencies)):
        raise ValueError("three voltages and three finite frequencies are needed")
    span = float(np.ptp(voltages))
    if span <= 0 or np.min(np.diff(np.sort(voltages))) < 0.1 * span:
        raise ValueError(f"voltages {voltages} are too close together")
    centre = float(np.mean(voltages))
    bend, rise, level = np.polyfit(voltages - centre, frequencies, 2)
    if abs(bend) * span < 1e-6 * abs(rise):
        roots = np.array([(target - level) / rise]) if rise != 0 else np.array([])
    else:
        roots = np.roots([bend, rise, level - target])
        roots = roots[np.abs(roots.imag) < 1e-12 * span].real
    inside = [x for x in roots if abs(x) <= span and 2 * bend * x + rise > 0]
    if not inside:
        raise BenchError(f"the tuning through {voltages} V does not rise through {target / 1e6:.3f} MHz nearby")
    x = min(inside, key=abs)
    return centre + float(x), float(2 * bend * x + rise)


# START STATE

STATE_PREFIXES = ("xbias.", "xvco.xring.")
STATE_NETS = ("ib_cp", "ib_d2s", "ib_duty", "ib_vhold")


def start_state(env, directory, band, gain, width, vctrl0):
    """Operating point of the bias, pump, hold, filter and oscillator at the preset, as .nodeset entries for
    the core.

    Without them the whole core's operating point fails gmin and source stepping at ss and falls back to a
    pseudo-transient that took over 30 minutes. The ring's nodes are set too, because a ring whose tails were
    biased by a mirror chain with 1 pF on it kept that fallback above 10 minutes at ss. Node sets on the pump's nodes made it
    slower, so they are left out. The idle monitor mux is left out too. Its nodes, solved here with the ring at its
    symmetric point, once let the core pass at ss, but with the pump reference in kq_bias they kept the core's
    operating point under the ring's .ic from converging at ss, and without them it converges at tt, ss and ff.
    """
    vdd = float(env["SIGNOFF_VDD"])
    pins = {"bias_en": 1, "hold": 0, "p0": 0, "p1": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    pins |= bits("n", N_DIV - 6, 2) | bits("g", gain, width) | bits("b", band, 4)
    bias = instance("xbias", "kq_bias", same_names(ports("kq_bias"), vss="0", en="bias_en"))
    pump = instance("xcp", "kq_cp", same_names(ports("kq_cp"), vss="0", ib="ib_cp"))
    hold = instance("xhold", "kq_vhold", same_names(ports("kq_vhold"), vss="0"))
    vco = instance("xvco", "kq_vco", same_names(ports("kq_vco"), vring="vdd", vss="0", ib="ib_d2s"))
    deck = f"""* keaquad bias, pump and oscillator operating point at the preset
{header(env)}
Vdd vdd 0 {{vdd}}
{code_pins(pins)}
{bias}
{pump}
{hold}
{vco}
xlf vctrl 0 kq_lf
Vpreset vctrl 0 {vctrl0:.4f}
.ic v(xvco.ip)={vdd} v(xvco.in)=0 v(xvco.qp)={vdd / 2} v(xvco.qn)={vdd / 2}
.control
op
print all
.endc
.end
"""
    text = run_ngspice(deck, "start_state", directory)
    ring = {"ip", "in", "qp", "qn"}
    entries = []
    for line in text.splitlines():
        found = re.match(r"^([\w.]+) = (\S+)$", line.strip())
        if not found:
            continue
        name, value = found.group(1).lower(), float(found.group(2))
        if (name.startswith(STATE_PREFIXES) or name in STATE_NETS) and name.split(".")[-1] not in ring:
            entries.append(f"v(xcore.{name})={value:.5f}")
    if not any(name.startswith("v(xcore.xbias.") for name in entries) or len(entries) < 6:
        raise BenchError(f"start state has too few nodes ({len(entries)})")
    return "\n".join("+ " + " ".join(entries[k:k + 4]) for k in range(0, len(entries), 4))


# CLOSED LOOP

CORE_OUTPUTS = ("ref", "pfd_en", "phi", "phq", "phib", "phqb", "fb", "cmp", "vctrl")


def core_pins(band, gain, width):
    """Level of every code pin of the core. The monitor is parked on its idle code (m3 high)."""
    pins = {"bias_en": 1, "rstb": 1, "hold": 0, "p0": 0, "p1": 0,
            "m0": 0, "m1": 0, "m2": 0, "m3": 1, "chop": 0, "cclk": 0}
    pins |= bits("n", N_DIV - 6, 2) | bits("b", band, 4) | bits("g", gain, max(width, 4))
    for phase in ("i", "q", "ib", "qb"):
        pins |= bits(f"d{phase}", DUTY_CODE, 6) | bits(f"s{phase}", SKEW_CODE, 7)
    return pins


def loop_deck(env, band, gain, width, vctrl0, start, ref_delay, enable_at, stop=None, raw=None, saved=(),
              solver=""):
    """The core with every code preset; the PFD is enabled at enable_at (never when None). Without a stop
    the deck has no analysis, for a run in pipe mode."""
    vdd = float(env["SIGNOFF_VDD"])
    pins = core_pins(band, gain, width)
    core = instance("xcore", "kq_core", same_names(list(pins) + list(CORE_OUTPUTS), vss="0") | {"vdd": "vdd"})
    half = 0.5 / F_REF

    # The pre-runs hold the enable low with the same source that the loop run ramps, long after their stop,
    # so both decks solve one operating point. At ss a deck that differed only in this source failed gmin
    # and source stepping and fell back to a pseudo-transient that ran for over an hour.
    rise = ENABLE_NEVER_S if enable_at is None else enable_at
    enable = (f"Vensrc ensrc 0 pwl(0 0 {rise:.6e} 0 {rise + 60e-12:.6e} {vdd})\n"
              "Ren pfd_en ensrc 1k")
    # vctrl and the filter's main capacitor start at one voltage. With the capacitor at four decimals and vctrl
    # at five they differed by up to 50 uV, and vctrl took the capacitor's value within about 10 ns (R C3),
    # which moved the ring by up to 40 ppm at tt.
    vectors = " ".join(saved)
    analysis = "" if stop is None else f""".tran {STEP_MAX_S:.3e} {stop:.6e} 0 {STEP_MAX_S:.3e}
.control
set num_threads=1
set filetype=binary
save {vectors}
run
rusage all
write {raw} {vectors}
.endc"""
    return f"""* keaquad closed loop, N = 8
{header(env)}
Vdd vdd 0 {{vdd}}
Vbench bench_vdd 0 {{vdd}}
{code_pins(pins)}
Vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} 60p 60p {half - 60e-12:.6e} {1 / F_REF:.6e})
xref1 bench_vdd 0 refsrc refb bench_inv wp=2 wn=1
xref2 bench_vdd 0 refb ref bench_inv wp=4 wn=2
{enable}
{core}
.ic v(xcore.xvco.ip)={vdd} v(xcore.xvco.in)=0 v(xcore.xvco.qp)={vdd / 2} v(xcore.xvco.qn)={vdd / 2}
+ v(vctrl)={vctrl0:.6f} v({loopdesign.FILTER_NODE})={vctrl0:.6f}
.nodeset
{start}
.option method=trap minbreak={MIN_BREAK_S:.3e} {solver}
{analysis}
.end
"""


def preset_run(env, directory, band, gain, width, vctrl0, start, index):
    """Whole core with the PFD held off: ring frequency from a line through its edges (16 periods at least),
    the divider's edges, and the delay of the reference's driver from its source.

    The ring's start draws vctrl down by about 0.7 mV, and C3 recovers through R over tens of ns, so the
    ring is measured only from PRE_SETTLED_S on. Measured from 20 ns, an ss pre-run read 45 ppm below its
    periods after 44 ns.
    """
    name = f"loop_pre{index}"
    raw = directory / f"{name}.raw"
    saved = ("v(ref)", "v(fb)", "v(vctrl)", "v(xcore.clk)")
    run_ngspice(loop_deck(env, band, gain, width, vctrl0, start, REF_PROBE_S, None, PRE_RUN_S, raw, saved),
                name, directory)
    t, data = waves.read_raw(raw)
    vdd = float(env["SIGNOFF_VDD"])
    later = t > SETTLED_S
    recovered = t > PRE_SETTLED_S
    ring = waves.rising_edges(t[recovered], data["v(xcore.clk)"][recovered], vdd / 2)
    fb = waves.rising_edges(t[later], data["v(fb)"][later], vdd / 2)
    if ring.size < RING_PERIODS + 1 or fb.size < 2:
        raise BenchError(f"{name}: {ring.size} ring edges after {PRE_SETTLED_S * 1e9:.0f} ns and {fb.size} "
                         f"divider edges after {SETTLED_S * 1e9:.0f} ns, too few")
    ref = waves.rising_edges(t, data["v(ref)"], vdd / 2)
    if ref.size < 2:
        raise BenchError(f"{name}: the reference gave {ref.size} edges")
    ref_driver = float(np.mean(ref - REF_PROBE_S - np.arange(ref.size) / F_REF))
    # Edges read from the raw file's 25 ps points scatter by 0.5 to 0.8 ps a period, so the two end edges of
    # 16 periods gave the tt pre-run +14 ppm where a line through all of them gives -31 ppm and 400 ns of
    # the same deck -30 ppm.
    ring_frequency = waves.fitted_frequency(ring)
    fb_frequency = waves.frequency(fb)
    if abs(fb_frequency * N_DIV / ring_frequency - 1) > 0.01:
        raise BenchError(f"{name}: the divider does not divide by {N_DIV} "
                         f"({ring_frequency / 1e6:.2f} and {fb_frequency / 1e6:.3f} MHz)")
    return ring_frequency / N_DIV / F_REF - 1, fb, ref_driver


def corrected_preset(env, directory, band, gain, width, vctrl0, slope, start):
    """Whole-core pre-runs until the divided clock is within OFFSET_LIMIT of the reference."""
    target = N_DIV * F_REF
    history = []
    vctrl = vctrl0
    for index in range(PRESET_RUNS):
        offset, fb, ref_driver = preset_run(env, directory, band, gain, width, vctrl, start, index)
        history.append((vctrl, offset))
        print(f"preset run {index}: vctrl {vctrl:.5f} V, offset {offset * 1e6:.1f} ppm", file=sys.stderr)
        if abs(offset) <= OFFSET_LIMIT:
            return vctrl, offset, fb, ref_driver, history
        local = slope
        if len(history) > 1:
            (v_a, o_a), (v_b, o_b) = history[-2], history[-1]
            secant = (o_b - o_a) * target / (v_b - v_a) if v_b != v_a else 0.0
            if 0.5 * slope < secant < 2 * slope:
                local = secant
        vctrl -= offset * target / local
    raise BenchError(f"the divided clock is still {history[-1][1] * 1e6:.0f} ppm off after "
                     f"{PRESET_RUNS} pre-runs (limit {OFFSET_LIMIT * 1e6:.0f} ppm)")


# LOOP RUN

class LoopRun:
    """The loop deck in one ngspice session, paused every PAUSE_POINTS accepted points so that the bench can
    look at the waveform and let the run go on.

    A pause set by a count of points leaves the time steps as they are, so the waveform is the one that an
    uninterrupted run gives. `stop when time > t` is not used, because ngspice puts a breakpoint at t and
    restarts the step there.
    """

    def __init__(self, deck_text, name, directory, saved):
        self.vectors = " ".join(saved)
        self.points = 0
        self.time = 0.0
        self.started = False
        self.finished = False
        self.profile = []
        self.session = Session(deck_text, name, directory)
        try:
            self.session.command(f"save {self.vectors}")
        except BaseException:
            self.session.kill()
            raise

    def command(self, text):
        return self.session.command(text)

    def points_to(self, until):
        """Accepted points still to run up to until, at the run's mean spacing so far."""
        spacing = self.time / self.points if self.points else STEP_MAX_S
        return math.ceil((until - self.time) / spacing)

    def advance(self, until, cap):
        """Run on to the first pause at or after until; the transient itself ends at cap."""
        while self.time < until and not self.finished:
            self.pause_after(max(10, min(PAUSE_POINTS, self.points_to(until))), cap)
        return self.time

    def approach(self, until, cap):
        """Run on by whole PAUSE_POINTS while more than that many points remain to until.

        These pauses are the first ones that advance gives for until or any later time, so a run that
        approaches one time and then advances to a later one pauses where a single advance would have.
        """
        while not self.finished and self.points_to(until) >= PAUSE_POINTS:
            self.pause_after(PAUSE_POINTS, cap)
        return self.time

    def pause_after(self, points, cap):
        self.points += points
        if self.started:
            output = self.command(f"delete all\nstop after {self.points}\nresume")
        else:
            output = self.command(f"stop after {self.points}\n"
                                  f"tran {STEP_MAX_S:.3e} {cap:.6e} 0 {STEP_MAX_S:.3e}")
            self.started = True
        self.finished = not any("interrupted" in line for line in output)
        reply = self.command("let kq_now = time[length(time) - 1]\necho loop time $&kq_now")
        found = [line for line in reply if line.startswith("loop time ")]
        if not found:
            raise BenchError("the loop run did not report its time")
        self.time = float(found[-1].split()[2])

    def write(self, raw):
        if raw.exists():
            raw.unlink()
        self.command(f"write {raw} {self.vectors}")
        return waves.read_raw(raw)

    def close(self):
        """End the process -> its own CPU seconds; the profile lines are kept in self.profile."""
        self.profile = rusage_lines("\n".join(self.command("rusage all")))
        return self.session.close()

    def kill(self):
        self.session.kill()


def first_stop(ref_start, step_time, model_lock_s, least_s=COMPARED_S):
    """Transient time of the first look at the transistors: the middle of the reference cycle after the edge
    that lies the model's lock time, and least_s at the least, after the step. A model that never holds lock
    (None) sends the run to RUN_CAP_S.

    No margin is added, because a look costs a write and a read of the waveform (under 0.1 s) and a late
    look costs deck time (2.3 minutes each five cycles at ff)."""
    if model_lock_s is None:
        return RUN_CAP_S
    if not (math.isfinite(model_lock_s) and model_lock_s > 0):
        raise ValueError(f"the model's lock time {model_lock_s} is not a positive time")
    if not 0 <= step_time - ref_start < 0.25 / F_REF:
        raise ValueError("the step must come within a quarter period after the reference source starts")
    cycles = math.ceil(max(model_lock_s, least_s) * F_REF - 1e-6)
    return min(ref_start + (cycles + 0.5) / F_REF, RUN_CAP_S)


def next_stop(stop):
    """The next look, EXTEND_CYCLES reference cycles on, or None once the run has reached RUN_CAP_S."""
    if stop >= RUN_CAP_S:
        return None
    return min(stop + EXTEND_CYCLES / F_REF, RUN_CAP_S)


def support_and_pump(env, blocks):
    """blockruns.support and the pump table of every code at the middle preset."""
    support = blockruns.support(env, blocks)
    table, _ = blockruns.pump_currents(env, blocks, support["presets"][1])
    return support, table


def timed(function, *args):
    began = time.perf_counter()
    return function(*args), time.perf_counter() - began


def model_part(blocks_run, env, directory, vdd, band, gain, estimate, vctrl0, offset, support, pump_table,
               ref_delay, step_time):
    """Model parameters at the loop's preset, the model's step response and the first look it sets.

    blocks_run holds the block runs at the estimate. They are run again when the pre-runs moved the preset.
    """
    params, figures = blocks_run.result()[0]
    if vctrl0 != estimate:
        params, figures = model_bench.loop_params(env, directory, vdd, band, gain, vctrl0, support=support,
                                                  currents=pump_table)
    cycles = math.ceil((RUN_CAP_S - step_time) * F_REF) + 1
    t_model, e_model = stepresponse.model_step(params, N_DIV, band, gain, vctrl0, offset, STEP_S, cycles,
                                               directory / "model_step")
    lock = model_time(t_model, e_model, LOCK_TOLERANCE_S)
    band_lock = model_time(t_model, e_model, MODEL_LOCK_TOL_S)
    if band_lock is None:
        print("the model does not hold the widened band before the cap, so the run goes there", file=sys.stderr)
    return {"params": params, "figures": figures, "lock": lock, "band_lock": band_lock,
            "stop": first_stop(ref_delay, step_time, band_lock)}


def whole_cycles(ref_edges, end):
    """Reference edges with at least a quarter of a reference period of run after them, so each has its fb
    edge."""
    return ref_edges[ref_edges <= end - 0.25 / F_REF]


def lock_figures(t, data, vdd):
    """(locked, lock time, residual, f_out, ref edges, fb edges) over the run so far, by waves.locked."""
    threshold = vdd / 2
    ref_edges = whole_cycles(waves.rising_edges(t, data["v(ref)"], threshold), t[-1])
    fb_edges = waves.rising_edges(t, data["v(fb)"], threshold)
    out_edges = waves.rising_edges(t, data["v(phi)"], threshold)
    figures = waves.locked(ref_edges, fb_edges, out_edges, N_DIV, F_REF, window=LOCK_WINDOW,
                           tol=LOCK_TOLERANCE_S)
    return (*figures, ref_edges, fb_edges)


def run_figures(t, data, vdd):
    """Lock, residual, output frequency, spacing, duty, power and vctrl over the last LOCK_WINDOW reference
    cycles of a loop run, with the reference edges and the phase error at each."""
    threshold = vdd / 2
    is_locked, lock_time, residual, f_out, ref_edges, fb_edges = lock_figures(t, data, vdd)
    window_start, window_end = ref_edges[-LOCK_WINDOW - 1], ref_edges[-1]
    rises, falls = {}, {}
    for phase in ("phi", "phq", "phib", "phqb"):
        edges = waves.rising_edges(t, data[f"v({phase})"], threshold)
        rises[phase] = edges[(edges >= window_start) & (edges <= window_end)]
        edges = waves.falling_edges(t, data[f"v({phase})"], threshold)
        falls[phase] = edges[edges >= window_start]
    inside = (t >= window_start) & (t <= window_end)
    return {"locked": is_locked, "lock_time": lock_time, "residual": residual, "f_out": f_out,
            "spacing": waves.spacings(rises["phi"], rises["phq"], rises["phib"], rises["phqb"]),
            "duty": [waves.duty(rises[phase], falls[phase]) for phase in ("phi", "phq", "phib", "phqb")],
            "power": waves.power(t, data["i(vdd)"], vdd, window_start, window_end),
            "vctrl_lock": float(np.mean(data["v(vctrl)"][inside])),
            "ref_edges": ref_edges, "error": waves.phase_error(ref_edges, fb_edges)}


def solver_differences(reference, trial):
    """Differences of two run_figures results in the units of SOLVER_TOLERANCES. Runs that differ in lock
    fail."""
    if reference["locked"] != trial["locked"]:
        raise BenchError("one run locks and the other does not")
    spacing = np.subtract(trial["spacing"], reference["spacing"])
    return {"residual_ps": abs(trial["residual"] - reference["residual"]) * 1e12,
            "power_pct": abs(trial["power"] / reference["power"] - 1) * 100,
            "spacing_deg": float(np.max(np.abs(spacing)))}


def compare_solvers(reference_raw, trial_raw, vdd):
    """Figures of two runs of one deck, each cut at the earlier end -> (differences, whether they agree)."""
    reference_t, reference = waves.read_raw(reference_raw)
    trial_t, trial = waves.read_raw(trial_raw)
    end = min(reference_t[-1], trial_t[-1])
    figures = []
    for t, data in ((reference_t, reference), (trial_t, trial)):
        kept = t <= end
        figures.append(run_figures(t[kept], {name: values[kept] for name, values in data.items()}, vdd))
    differences = solver_differences(*figures)
    return differences, solver_agrees(differences)


def solver_agrees(differences):
    return all(differences[name] <= limit for name, limit in SOLVER_TOLERANCES.items())


def loop_run(deck_text, directory, saved, vdd, stop, floor=None):
    """Transistor loop from its first look at stop, on EXTEND_CYCLES at a time until the last LOCK_WINDOW
    edges hold lock or the run reaches RUN_CAP_S -> (time, vectors, looks, CPU seconds, profile).

    stop can be a function that gives the first look, no earlier than floor, while the deck runs. It is
    called once the deck has come within PAUSE_POINTS points of floor.
    """
    raw = directory / "loop.raw"
    run = LoopRun(deck_text, "loop", directory, saved)
    looks = []
    try:
        if callable(stop):
            run.approach(floor, RUN_CAP_S)
            stop = stop()
            if stop < floor:
                raise ValueError(f"the first look at {stop * 1e9:.1f} ns comes before {floor * 1e9:.1f} ns")
        while True:
            run.advance(stop, RUN_CAP_S)
            t, data = run.write(raw)
            held = lock_figures(t, data, vdd)[0]
            looks.append((float(t[-1]), held))
            print(f"loop run at {t[-1] * 1e9:.1f} ns: {'locked' if held else 'not yet locked'}", file=sys.stderr)
            stop = next_stop(stop)
            if held or stop is None or run.finished:
                break
        cpu_s = run.close()
    finally:
        run.kill()
    return t, data, looks, cpu_s, run.profile


def model_time(t, e, tolerance):
    """The model's lock time in a band of tolerance, or None when it does not hold the band before its end."""
    if np.size(t) < LOCK_WINDOW:
        raise BenchError(f"the model's step response has {np.size(t)} edges")
    try:
        return stepresponse.lock_time(t, e, tol=tolerance)
    except stepresponse.NotHeld:
        return None
    except ValueError as error:
        raise BenchError(f"the model's step response is garbled: {error}") from None


def rusage_lines(text):
    keys = ("Total iterations", "Total analysis time", "Transient", "Accepted timepoints", "Rejected timepoints",
            "Matrix", "Circuit Equations")
    return [line.strip() for line in text.splitlines() if line.strip().startswith(keys)]


def main():
    env = os.environ
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not env.get(key):
            raise BenchError(f"{key} is not set")
    directory = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    target = N_DIV * F_REF
    for cell in LEVELS:
        level_path(env, cell)
    laps = []

    def lap(step):
        laps.append((step, time.perf_counter() - BEGAN - sum(seconds for _, seconds in laps)))

    # BAND, GAIN AND PRESET
    # Sign-off counts a bench as one core and starts the three loop benches together, so the bench never
    # has more than two ngspice processes running.
    band, f_middle, v_middle = band_search(env, directory)
    lap("band search")
    width = gain_bits()
    (f_low, v_low), (f_high, v_high) = side_by_side([
        (oscillator, env, directory, band, PRESET_LOW), (oscillator, env, directory, band, PRESET_HIGH)])
    kvco = (f_high - f_low) / (v_high - v_low)
    if kvco <= 0:
        raise BenchError(f"oscillator gain is not positive: {kvco}")

    # The tuning curve bends by up to 1.5 GHz/V^2 near the lock point at ss, which put a chord's estimate
    # 870 ppm off there, so a parabola through three points takes its place. The third run shares its turn
    # with the support and pump table runs.
    estimate = float(np.clip(v_middle + (target - f_middle) / kvco, v_low, v_high))
    voltages = [estimate - SLOPE_STEP_V, estimate, estimate + SLOPE_STEP_V]
    blocks = directory / "model_blocks"
    blocks.mkdir(exist_ok=True)
    *tuning, (support, pump_table) = side_by_side([(oscillator, env, directory, band, v) for v in voltages]
                                                  + [(support_and_pump, env, blocks)])
    estimate, slope = tuning_point(voltages, [frequency for frequency, _ in tuning], target)
    currents = {code: sum(pump_table[(N_DIV - 6, code)]) / 2 for code in range(1 << width)}
    # The code that the sequencer's counts give, which sees Kvco only and not the pump's unit current
    gain = loopdesign.counted_gain_code(f_low, f_high, N_DIV, loopdesign.logic_constants())
    lap("presets, tuning runs and pump table")

    # Without the skew trims, spine buffers and monitor that the core hangs on the phases, these runs read
    # the ring 98, 529 and -189 ppm above the core at tt, ss and ff, and with them 28, 16 and 56 ppm above.
    # A run with them costs four of the others, so only the one at the estimate carries them.
    loaded, _ = oscillator(env, directory, band, estimate, loaded=True)
    unloaded = estimate
    estimate -= (loaded - target) / slope
    if abs(estimate - unloaded) > SLOPE_STEP_V:
        raise BenchError(f"the loaded oscillator is {(loaded / target - 1) * 1e6:+.0f} ppm off at {unloaded:.4f} V")
    print(f"loaded oscillator at {unloaded:.5f} V: {(loaded / target - 1) * 1e6:+.1f} ppm, preset "
          f"{estimate:.5f} V", file=sys.stderr)
    lap("loaded oscillator")

    # PRE-RUNS, WITH THE MODEL BESIDE THEM AND THE LOOP DECK
    # The model's block runs start at the estimate, which the first pre-run keeps whenever it lands inside
    # the limit, and are repeated at the new preset only after a second pre-run. They and the model step
    # run in one side process, beside the pre-runs and then the loop deck, whose first look can come no
    # earlier than COMPARED_S after the step.
    start = start_state(env, directory, band, gain, width, estimate)
    with ThreadPoolExecutor(max_workers=1) as side:
        blocks_run = side.submit(timed, model_bench.loop_params, env, directory, vdd, band, gain, estimate, 8,
                                 support, pump_table)
        try:
            vctrl0, offset, fb_edges, ref_driver, history = corrected_preset(env, directory, band, gain, width,
                                                                             estimate, slope, start)
        except BaseException:
            blocks_run.cancel()
            raise
        lap("pre-runs")

        ref_delay = fb_edges[1] - STEP_S - ref_driver
        enable_at = (fb_edges[0] + ref_delay) / 2
        step_time = fb_edges[1] - STEP_S
        floor = first_stop(ref_delay, step_time, COMPARED_S)
        modelled = side.submit(timed, model_part, blocks_run, env, directory, vdd, band, gain, estimate, vctrl0,
                               offset, support, pump_table, ref_delay, step_time)
        waited = []

        def model_stop():
            began = time.perf_counter()
            try:
                stop = modelled.result()[0]["stop"]
            finally:
                waited.append(time.perf_counter() - began)
            return stop

        # CLOSED LOOP
        saved = ("v(ref)", "v(fb)", "v(vctrl)", "v(phi)", "v(phq)", "v(phib)", "v(phqb)", "i(vdd)")
        deck = loop_deck(env, band, gain, width, vctrl0, start, ref_delay, enable_at, solver=LOOP_SOLVER)
        try:
            t, data, looks, loop_run_s, profile = loop_run(deck, directory, saved, vdd, model_stop, floor)
        except BaseException:
            modelled.cancel()
            raise
        lap("loop run")
    model, model_s = modelled.result()
    params, block_figures = model["params"], model["figures"]
    model_lock, model_band_lock = model["lock"], model["band_lock"]
    work = directory / "model_step"
    beside = [("model block runs at the estimate, beside", blocks_run.result()[1]),
              ("model block runs at a moved preset and model step, beside", model_s),
              ("the loop run's wait for the model", sum(waited))]
    (directory / "loop_profile.txt").write_text("\n".join(profile) + "\n")
    for line in profile:
        print(f"loop profile: {line}", file=sys.stderr)

    run = run_figures(t, data, vdd)
    ref_edges = run["ref_edges"]
    error = run["error"]
    initial_error = float(error[0])
    if abs(initial_error / STEP_S - 1) > 0.1:
        raise BenchError(f"the first reference edge sees {initial_error * 1e9:.3f} ns, not about "
                         f"{STEP_S * 1e9:.1f} ns")

    stride = max(1, len(t) // 4000)
    with open(directory / "lock.csv", "w") as stream:
        stream.write("time_s,vctrl_v\n")
        for time_value, vctrl_value in zip(t[::stride], data["v(vctrl)"][::stride]):
            stream.write(f"{time_value:.6e},{vctrl_value:.5f}\n")
        stream.write("\ntime_s,phase_error_s\n")
        for time_value, error_value in zip(ref_edges, error):
            stream.write(f"{time_value:.6e},{error_value:.6e}\n")

    # LOOP FIGURES
    # They print ahead of the comparison, so that lock and power are judged even when the comparison fails.
    figures = [
        ("band", band), ("gain_code", gain), ("kvco_mhz_per_v", kvco / 1e6),
        ("icp_ua", currents[gain] * 1e6), ("vctrl_preset_v", vctrl0), ("preset_offset_ppm", offset * 1e6),
        ("initial_error_ns", initial_error * 1e9),
        ("locked", int(run["locked"])),
        ("phase_error_ps", run["residual"] * 1e12), ("fout_mhz", run["f_out"] / 1e6),
        ("vctrl_lock_v", run["vctrl_lock"]), ("power_mw", run["power"]),
    ]
    if run["lock_time"] is not None:
        figures.append(("lock_time_us", (run["lock_time"] - ref_delay) * 1e6))
    if model_lock is not None:
        figures.append(("model_lock_us", model_lock * 1e6))
    if model_band_lock is not None:
        figures.append(("model_band_lock_us", model_band_lock * 1e6))
    figures += [("first_stop_us", looks[0][0] * 1e6), ("run_us", t[-1] * 1e6), ("run_cap_us", RUN_CAP_S * 1e6),
                ("loop_run_min", loop_run_s / 60)]
    figures += [("spacing_deg", value) for value in run["spacing"]]
    figures += [("duty_pct", value) for value in run["duty"]]
    figures += list(block_figures.items())
    show(figures)

    # MODEL COMPARISON
    step_time = ref_edges[0]
    simulate = stepresponse.simulation(params, N_DIV, band, gain, vctrl0, offset, initial_error, ref_edges.size,
                                       work)
    comparison = stepresponse.compare(ref_edges - step_time, error, initial_error, simulate)
    with open(directory / "lock.csv", "a") as stream:
        stream.write("\ntime_s,model_phase_error_s\n")
        for time_value, error_value in zip(*comparison["model"]):
            stream.write(f"{step_time + time_value:.6e},{error_value:.6e}\n")
    lap("comparison")

    summary = {"corner": env["SIGNOFF_CORNER"], "band": band, "gain_code": gain, "kvco_mhz_per_v": kvco / 1e6,
               "local_kvco_mhz_per_v": slope / 1e6, "icp_ua": currents[gain] * 1e6, "vctrl_preset_v": vctrl0,
               "preset_runs": [[v, o * 1e6] for v, o in history], "ref_delay_s": ref_delay,
               "ref_driver_s": ref_driver, "enable_s": enable_at, "looks": looks,
               "model_error_worst": comparison["worst"],
               "model_fit_runs": [[k, v] for k, v in comparison["fit_runs"].items()],
               "wall_s": dict(laps), "beside_wall_s": dict(beside), "profile": profile}
    (directory / "loop_summary.json").write_text(json.dumps(summary, indent=1))
    for step, seconds in laps:
        print(f"wall time of {step}: {seconds / 60:.2f} min", file=sys.stderr)
    for step, seconds in beside:
        print(f"wall time of {step}: {seconds / 60:.2f} min", file=sys.stderr)

    own = resource.getrusage(resource.RUSAGE_SELF)
    show(stepresponse.figures(comparison) + [("cpu_min", (child_cpu_s() + own.ru_utime + own.ru_stime) / 60),
                                             ("wall_min", (time.perf_counter() - BEGAN) / 60)])


def show(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--solvers"]:
            found, agree = compare_solvers(Path(sys.argv[2]), Path(sys.argv[3]), float(sys.argv[4]))
            for name, value in found.items():
                print(f"{name} = {value:.4g} (tolerance {SOLVER_TOLERANCES[name]})")
            sys.exit(0 if agree else 1)
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
