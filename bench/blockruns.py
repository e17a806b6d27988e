import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from spice import (BenchError, bits, code_pins, gain_bits, header, instance, ports, run_ngspice,  # noqa: E402
                   same_names)

F_REF = 100e6
REF_DELAY_S = 2.0137e-9    # off the round times, so the edges miss other breakpoints
PHASES = ("i", "q", "ib", "qb")
EDGE_S = 60e-12
DUTY_CENTRE = 32
LOAD_STEP_V = 0.02          # vctrl step that measures the capacitance on vctrl
LOAD_STEP_AT_S = 26e-9      # without the phase chains
LOAD_RUN_S = 40e-9          # ring edges after the step, two swings of its charge
LOAD_SETTLE_S = 12e-9       # step to the first edge the charge may end on
LOAD_LEAK_S = 10e-9         # ring periods before the step that give the leakage
LOOP_DELAY_AFTER_S = 2e-9   # run on after the measured reference edge
DIVIDER_STOP_S = 24e-9      # fb edges at 11.5 and 21.5 ns (tt) are measured
RING_STARTED = ("xvco.ip", "xvco.in", "xvco.qp", "xvco.qn", "vctrl")   # nodes with an .ic
RING_SHARED = ("xbias.", "xvco.", "xdiv.")   # instances whose operating point ring_start gives
CHAIN_NODES = ("xduty_", "xskew_", "xspine_", "u_", "w_", "ph_", "d0_", "d1_", "d2_", "d3_", "d4_", "d5_",
               "s0_", "s1_", "s2_", "s3_", "s4_", "s5_", "s6_")   # trim chain nodes that ring_start gives


# DECK PIECES

def code_sources(pins):
    """Code pins through 1 kOhm from sources that a control block can alter (vc_<pin>)."""
    lines = []
    for pin, level in pins.items():
        lines.append(f"Vc_{pin} c_{pin} 0 {'{vdd}' if level else 0}")
        lines.append(f"Rc_{pin} {pin} c_{pin} 1k")
    return "\n".join(lines)


def alter_codes(pins, vdd):
    return [f"alter vc_{pin} dc={vdd if level else 0}" for pin, level in pins.items()]


def clock_source(name, net, delay, period, vdd, stop):
    """Clock with real edges through two kit inverters, so net has the polarity of the source.

    The edges are written out as a PWL, because a pulse source whose breakpoints fall close to another
    source's made ngspice stop with a time step too small.
    """
    points = ["0 0"]
    start = delay
    while start < stop:
        for time, level in ((start, 0), (start + EDGE_S, vdd), (start + period / 2, vdd),
                            (start + period / 2 + EDGE_S, 0)):
            points.append(f"{time:.6e} {level}")
        start += period
    text = " ".join(points)
    return (f"V{name} {name}_src 0 pwl({text})\n"
            f"x{name}_a vdd 0 {name}_src {name}_b bench_inv wp=2 wn=1\n"
            f"x{name}_b vdd 0 {name}_b {net} bench_inv wp=4 wn=2")


def echo_line(label, name, vector):
    return f'echo "{label} {name} $&{vector}" >> {label}_values.txt'


def initial_solution(log, prefixes=None, skip=()):
    """Node voltages of the first Initial Transient Solution table in an ngspice log, without branch currents,
    kept to the nodes that start with one of prefixes (every node when None) and not in skip."""
    path = Path(log)
    return solution_table(path.read_text(errors="replace").splitlines(), path.name, prefixes, skip)


def solution_table(output, source, prefixes=None, skip=()):
    """Node voltages of the first Initial Transient Solution table in ngspice output lines (see
    initial_solution); source names the output in errors."""
    lines = iter(output)
    for line in lines:
        if line.strip() == "Initial Transient Solution":
            break
    else:
        raise BenchError(f"{source} holds no initial transient solution")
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
            raise BenchError(f"unexpected line in the initial transient solution of {source}: {line!r}")
        name = words[0]
        if "#" in name or name in skip or (prefixes is not None and not name.startswith(tuple(prefixes))):
            continue
        try:
            nodes[name] = float(words[1])
        except ValueError:
            raise BenchError(f"unparsed voltage {words[1]!r} of {name} in {source}") from None
    if not nodes:
        raise BenchError(f"the initial transient solution of {source} has no node voltage")
    return nodes


def nodeset_lines(nodes):
    names = sorted(nodes)
    return "\n".join(".nodeset " + " ".join(f"v({name})={nodes[name]:.9g}" for name in names[k:k + 6])
                     for k in range(0, len(names), 6))


def echoed(work, label):
    """Values that a control block wrote to LABEL_values.txt as 'label name value' lines.

    The control block echoes into a file, because ngspice's notes on stderr can land inside a line of
    the log.
    """
    path = Path(work) / f"{label}_values.txt"
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    found = {}
    for name, value in re.findall(rf"^{label} (\S+) (\S+)\s*$", path.read_text(), re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"unparsed value {value!r} for {label} {name}") from None
    return found


def table(path, columns, stop):
    """A wrdata file with a single time scale, checked for its column count and its end time."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns + 1 or data.shape[0] < 10:
        raise BenchError(f"{path.name} has {data.shape} values, {columns} columns expected")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise BenchError(f"{path.name} ends at {data[-1, 0]:.4g} s, the run was cut short before {stop:.4g} s")
    return data[:, 0], [data[:, k + 1] for k in range(columns)]


# WAVEFORM FIGURES

def settle_time(t, v, tolerance, start=0.0):
    """Time after start at which v last leaves the band of tolerance around its final value.

    The signal must then stay in the band for the last tenth of the run at least.
    """
    t, v = waves._signal(t, v)
    final = v[-1]
    outside = np.flatnonzero((np.abs(v - final) > tolerance) & (t >= start))
    if outside.size == 0:
        return 0.0
    settled = float(t[outside[-1] + 1] - start)
    if settled > 0.9 * (t[-1] - start):
        raise ValueError("the signal stays in its final band for less than the last tenth of the run")
    return settled


def edge_delay(causes, effects):
    """Mean delay from each effect edge back to the latest cause edge before it."""
    causes = waves._edges(causes, 1, "cause edges")
    effects = waves._edges(effects, 1, "effect edges")
    effects = effects[effects > causes[0]]
    if effects.size == 0:
        raise ValueError("no effect edge after the first cause edge")
    before = causes[np.searchsorted(causes, effects) - 1]
    return float(np.mean(effects - before))


def phase_offsets(rises):
    """Rising-edge phase of I, Q, Ib and Qb against 0, 90, 180 and 270 deg, I being 0."""
    spacing = waves.spacings(*(rises[phase] for phase in PHASES))
    if abs(sum(spacing) - 360.0) > 1.0:
        raise ValueError(f"spacings add up to {sum(spacing):.1f} deg, the phases are out of order")
    return tuple(float(sum(spacing[:k]) - 90.0 * k) for k in range(4))


# BIAS, PRESETS, HOLD PATH AND FILTER

def support_deck(env, work):
    """Presets and hold resistance by operating points, the filter by AC, the bias start by a transient."""
    vdd = float(env["SIGNOFF_VDD"])
    pins = {"bias_en": 1, "hold": 1, "p0": 0, "p1": 0}
    bias = instance("xbias", "kq_bias", same_names(ports("kq_bias"), vss="0", en="bias_en"))
    hold = instance("xhold", "kq_vhold", same_names(ports("kq_vhold"), vss="0"))
    filt = instance("xlf", "kq_lf", same_names(ports("kq_lf"), vss="0"))
    alone = instance("xlfac", "kq_lf", same_names(ports("kq_lf"), vss="0", vctrl="zac"))
    # No vector may be called v, because ngspice then reads v(zac) below as an index into it.
    control = ["op", "let vc = v(vctrl)", echo_line("support", "preset_middle", "vc")]
    for name, codes in (("preset_low", {"p0": 1, "p1": 0}), ("preset_high", {"p0": 0, "p1": 1})):
        control += alter_codes(codes, vdd) + ["op", "let vc = v(vctrl)", echo_line("support", name, "vc")]
    control += alter_codes({"p0": 0, "p1": 0}, vdd)
    control += ["alter itest dc=1e-6", "op", "let vc = v(vctrl)", echo_line("support", "hold_plus", "vc"),
                "alter itest dc=0", "op"]
    control += ["ac dec 1 1k 1g", "let y = 1/v(zac)", "let yr = real(y[6])", "let yi = imag(y[6])",
                "let yl = imag(y[0])", echo_line("support", "y_real_high", "yr"),
                echo_line("support", "y_imag_high", "yi"), echo_line("support", "y_imag_low", "yl")]
    return f"""* keaquad presets, hold path and filter
{header(env)}
Vdd vdd 0 {{vdd}}
{code_sources(pins)}
{bias}
{hold}
{filt}
Itest 0 vctrl dc 0
{alone}
Iac 0 zac dc 0 ac 1
Rdc zac 0 1g
.control
{chr(10).join(control)}
.endc
.end
"""


def support(env, work):
    (work / "support_values.txt").unlink(missing_ok=True)
    run_ngspice(support_deck(env, work), "support", work)
    found = echoed(work, "support")
    needed = ["preset_low", "preset_middle", "preset_high", "hold_plus", "y_real_high", "y_imag_high",
              "y_imag_low"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise BenchError(f"support deck printed no {' '.join(missing)}")
    presets = (found["preset_low"], found["preset_middle"], found["preset_high"])
    if not presets[0] < presets[1] < presets[2]:
        raise BenchError(f"presets out of order: {presets}")
    hold_r = (found["hold_plus"] - found["preset_middle"]) / 1e-6

    # Y = s C3 + s C / (1 + s R C): its real part tends to 1/R far above the zero, and its imaginary part
    # over omega to C + C3 far below it and to C3 far above it.
    low, high = 2 * np.pi * 1e3, 2 * np.pi * 1e9
    r = 1 / found["y_real_high"]
    c3 = found["y_imag_high"] / high
    c = found["y_imag_low"] / low - c3
    if not (r > 0 and c > 0 and c3 > 0 and hold_r > 0):
        raise BenchError(f"filter or hold values not positive: R {r}, C {c}, C3 {c3}, hold {hold_r}")
    return {"presets": presets, "hold_r": hold_r, "r": r, "c": c, "c3": c3}


def bias_settle(env, work, tolerance=0.01, stop=6e-6):
    """Time from bias_en to the pump's up current within tolerance of its final value."""
    vdd = float(env["SIGNOFF_VDD"])
    pins = bits("n", 2, 2) | bits("g", 4, gain_bits()) | {"up": 1, "upb": 0, "dn": 0, "dnb": 1}
    bias = instance("xbias", "kq_bias", same_names(ports("kq_bias"), vss="0", en="bias_en"))
    pump = instance("xcp", "kq_cp", same_names(ports("kq_cp"), vss="0", ib="ib_cp", vctrl="vout"))
    start = 100e-9
    deck = f"""* keaquad bias start
{header(env)}
Vdd vdd 0 {{vdd}}
{code_sources(pins)}
Ven en_src 0 pwl(0 0 {start:.3e} 0 {start + 1e-9:.3e} {vdd})
Ren bias_en en_src 1k
{bias}
{pump}
Vout vout 0 {vdd / 2:.4f}
* Gear, because trap rings on the current of a source that holds a node.
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran 1n {stop:.3e} 0 5n
wrdata bias_settle.txt i(vout)
.endc
.end
"""
    run_ngspice(deck, "bias_settle", work)
    t, (current,) = table(work / "bias_settle.txt", 1, stop)
    final = current[-1]
    if not final > 1e-6:
        raise BenchError(f"pump current after the bias start is {final:.3g} A")
    return settle_time(t, current, tolerance * abs(final), start)


# PUMP

def pump_currents(env, work, vout, n_codes=(0, 1, 2), gains=range(16)):
    """Up and down currents of every N and gain code at a fixed vctrl, by operating points in one run."""
    vdd = float(env["SIGNOFF_VDD"])
    width = gain_bits()
    pins = {"bias_en": 1, "up": 1, "upb": 0, "dn": 0, "dnb": 1} | bits("n", 0, 2) | bits("g", 0, width)
    bias = instance("xbias", "kq_bias", same_names(ports("kq_bias"), vss="0", en="bias_en"))
    pump = instance("xcp", "kq_cp", same_names(ports("kq_cp"), vss="0", ib="ib_cp", vctrl="vout"))
    control = []
    for n in n_codes:
        for gain in gains:
            codes = bits("n", n, 2) | bits("g", gain % (1 << width), width)
            control += alter_codes(codes | {"up": 1, "upb": 0, "dn": 0, "dnb": 1}, vdd)
            control += ["op", "let i = i(vout)", echo_line("pump", f"up_{n}_{gain}", "i")]
            control += alter_codes({"up": 0, "upb": 1, "dn": 1, "dnb": 0}, vdd)
            control += ["op", "let i = -i(vout)", echo_line("pump", f"dn_{n}_{gain}", "i")]
    deck = f"""* keaquad pump currents
{header(env)}
Vdd vdd 0 {{vdd}}
{code_sources(pins)}
{bias}
{pump}
Vout vout 0 {vout:.4f}
.control
{chr(10).join(control)}
.endc
.end
"""
    (work / "pump_values.txt").unlink(missing_ok=True)
    run_ngspice(deck, "pump_currents", work)
    found = echoed(work, "pump")
    currents = {}
    for n in n_codes:
        for gain in gains:
            up, dn = found.get(f"up_{n}_{gain}"), found.get(f"dn_{n}_{gain}")
            if up is None or dn is None or min(up, dn) <= 0:
                raise BenchError(f"pump currents at N code {n}, gain {gain}: up {up}, down {dn}")
            currents[(n, gain)] = (up, dn)
    return currents, width


def pfd_pump_deck(env, n_code, gain, vout, error, stop, name, step):
    vdd = float(env["SIGNOFF_VDD"])
    width = gain_bits()
    pins = {"bias_en": 1, "pfd_en": 1} | bits("n", n_code, 2) | bits("g", gain, width)
    bias = instance("xbias", "kq_bias", same_names(ports("kq_bias"), vss="0", en="bias_en"))
    pfd = instance("xpfd", "kq_pfd", same_names(ports("kq_pfd"), vss="0", en="pfd_en"))
    pump = instance("xcp", "kq_cp", same_names(ports("kq_cp"), vss="0", ib="ib_cp", vctrl="vout"))
    period = 1 / F_REF
    return f"""* keaquad PFD and pump near lock
{header(env)}
Vdd vdd 0 {{vdd}}
{code_sources(pins)}
{bias}
{clock_source("ref", "ref", REF_DELAY_S, period, vdd, stop)}
{clock_source("fb", "fb", REF_DELAY_S + error, period, vdd, stop)}
{pfd}
{pump}
Vout vout 0 {vout:.4f}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.4e} 0 {step:.1e}
wrdata {name}.txt v(ref) v(fb) v(up) v(dn) i(vout)
.endc
.end
"""


def loop_delay(env, work, n_code, gain, vout, icp, error=1e-9):
    """Time from the reference edge to half the pump current, with fb late enough for the up current to settle.

    The second reference edge is measured, because the first one out of the operating point gave twice the
    delay at tt. A run that stops with a time step too small is run once more with half the step, because
    ngspice did so at 2 and 4 ps on some phase errors and not on others.
    """
    vdd = float(env["SIGNOFF_VDD"])
    period = 1 / F_REF
    edge = REF_DELAY_S + period
    stop = edge + LOOP_DELAY_AFTER_S
    for step in (2e-12, 1e-12):
        try:
            deck = pfd_pump_deck(env, n_code, gain, vout, error, stop, "loop_delay", step)
            run_ngspice(deck, "loop_delay", work)
            break
        except BenchError:
            if "too small" not in (work / "loop_delay.log").read_text() or step == 1e-12:
                raise
    t, (ref, fb, up, dn, current) = table(work / "loop_delay.txt", 5, stop)
    ref_edges = waves.rising_edges(t, ref, vdd / 2)
    ref_edge = ref_edges[np.argmin(np.abs(ref_edges - edge))]
    later = t > ref_edge
    half = waves.rising_edges(t[later], current[later], icp / 2, band=icp / 10)
    if half.size == 0:
        raise BenchError("the pump current never reached half its height after the reference edge")
    return float(half[0] - ref_edge)


# DIVIDER

def divider_delay(env, work, n_code=2, f_clk=800e6, stop=DIVIDER_STOP_S):
    """Delay from the divider's clock edge to fb, clocked through a tap as in the core, loaded by the PFD."""
    vdd = float(env["SIGNOFF_VDD"])
    pins = {"rstb": 1, "pfd_en": 0, "ref": 0} | bits("n", n_code, 2)
    tap = instance("xtap", "kq_tap", same_names(ports("kq_tap"), vss="0", **{"in": "ci", "out": "clk"}))
    divider = instance("xdiv", "kq_div", same_names(ports("kq_div"), vss="0"))
    pfd = instance("xpfd", "kq_pfd", same_names(ports("kq_pfd"), vss="0", en="pfd_en"))
    deck = f"""* keaquad divider delay
{header(env)}
Vdd vdd 0 {{vdd}}
{code_sources(pins)}
{clock_source("ck", "ci", 1e-9, 1 / f_clk, vdd, stop)}
{tap}
Cwclk clk 0 3f
{divider}
{pfd}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.3e} 0 5p
wrdata divider.txt v(clk) v(fb)
.endc
.end
"""
    run_ngspice(deck, "divider", work)
    t, (clk, fb) = table(work / "divider.txt", 2, stop)
    later = t > 8e-9
    clk_edges = waves.rising_edges(t[later], clk[later], vdd / 2)
    fb_edges = waves.rising_edges(t[later], fb[later], vdd / 2)
    ratio = waves.frequency(clk_edges) / waves.frequency(fb_edges)
    if abs(ratio - (n_code + 6)) > 0.05:
        raise BenchError(f"the divider divides by {ratio:.3f}, not {n_code + 6}")
    return edge_delay(clk_edges, fb_edges)


# TRIMS

RAILS = "Vhi bench_hi 0 {vdd}\nVlo bench_lo 0 0"


def chain(label, clock_net, duty, skew):
    """Duty trim, skew trim, spine buffer and 150 fF, codes through 1 kOhm to the bench rails."""
    lines = []
    for name, code, width in (("d", duty, 6), ("s", skew, 7)):
        for bit in range(width):
            rail = "bench_hi" if code >> bit & 1 else "bench_lo"
            lines.append(f"Rc_{label}_{name}{bit} {name}{bit}_{label} {rail} 1k")
    nets = {"vdd": "vdd", "vss": "0", "ib": "ib_duty", "in": clock_net, "out": f"u_{label}"}
    nets |= {f"d{bit}": f"d{bit}_{label}" for bit in range(6)}
    lines.append(instance(f"xduty_{label}", "kq_duty", nets))
    nets = {"vdd": "vdd", "vss": "0", "in": f"u_{label}", "out": f"w_{label}"}
    nets |= {f"s{bit}": f"s{bit}_{label}" for bit in range(7)}
    lines.append(instance(f"xskew_{label}", "kq_skew", nets))
    lines.append(instance(f"xspine_{label}", "kq_spine",
                          {"vdd": "vdd", "vss": "0", "in": f"w_{label}", "out": f"ph_{label}"}))
    lines.append(f"Cspine_{label} ph_{label} 0 150f")
    return "\n".join(lines)


def clock_reading(t, v, vdd, period):
    """(duty %, rising edges, passing) of one output over whole periods from t[0].

    The output passes the clock when its rising edges come one period apart from the start to the end and
    it swings below 10 % and above 90 % of vdd between each two. An output that does not pass reads its share of time above vdd / 2 as its duty (0 % when
    held low), which no trim limit accepts, and its rising edges are whatever crossings it has.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 10 or not np.all(np.isfinite(v)):
        raise BenchError("clock_reading needs one finite waveform on its time scale")
    count = int(np.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    if count < 2:
        raise BenchError(f"clock_reading needs two periods, got {(t[-1] - t[0]) / period:.2f}")
    rise = waves.rising_edges(t, v, vdd / 2)
    fall = waves.falling_edges(t, v, vdd / 2)
    bounds = np.concatenate(([t[0]], rise, [t[0] + count * period]))
    passing = rise.size >= count - 1 and np.max(np.diff(bounds)) < 1.05 * period
    if passing and np.min(np.diff(rise)) < 0.95 * period:
        passing = False
    for start, end in zip(rise[:-1], rise[1:]) if passing else ():
        part = v[(t >= start) & (t <= end)]
        if part.min() > 0.1 * vdd or part.max() < 0.9 * vdd:
            passing = False
    if passing:
        duty = waves.duty(rise, fall[fall > rise[0]])
    else:
        end = t[0] + count * period
        grid = np.linspace(t[0], end, 1000 * count + 1)
        duty = float(np.mean(np.interp(grid, t, v) > vdd / 2) * 100)
    return duty, rise, passing


def trim_tables(env, work, duty_codes=(0, 16, 32, 48, 63), skew_codes=(0, 32, 64, 96, 127), f_clk=800e6,
                cycles=2, passing=None):
    """Duty change against code 32 and delay against code 64 from chains side by side in one run.

    Every chain has its own clock driver, so the chains do not load one another. The chains settle within
    the two periods left out, so two measured cycles give the duty steps and delays of three to 0.0025 % and
    0.005 ps (tt, ss, ff), inside the 0.01 % and 0.1 ps kept on them.

    A duty code whose chain passes no full-swing edge each cycle gets the duty it reads from its time above
    vdd / 2 (0 % when held low), and a skew code such a delay of NaN, so a model that reaches it fails its
    rows instead of the bench stopping. passing, a dict when given, takes each code's ("d" or "s", code)
    and whether it passed.
    """
    vdd = float(env["SIGNOFF_VDD"])
    period = 1 / f_clk
    chains = [("d", code, 64) for code in duty_codes] + [("s", 32, code) for code in skew_codes if code != 64]
    bias = instance("xbias", "kq_bias", same_names(ports("kq_bias"), vss="0", en="bias_en"))
    stop = 0.5e-9 + (cycles + 3) * period
    lines = [RAILS, "Rc_bias_en bias_en bench_hi 1k"]
    for kind, duty, skew in chains:
        label = f"{kind}{duty if kind == 'd' else skew}"
        lines.append(clock_source(f"ck_{label}", f"c_{label}", 0.5e-9, period, vdd, stop))
        lines.append(chain(label, f"c_{label}", duty, skew))
    labels = [f"{kind}{duty if kind == 'd' else skew}" for kind, duty, skew in chains]
    saved = " ".join(f"v(ph_{label})" for label in labels)
    # KLU gave the default solver's duty steps and delays to 0.0001 % and 0.001 ps at tt, inside the 0.01 %
    # and 0.1 ps kept on them.
    deck = f"""* keaquad duty and skew trims
{header(env)}
Vdd vdd 0 {{vdd}}
{bias}
{chr(10).join(lines)}
.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.4e} 0 {period / 200:.3e}
wrdata trims.txt {saved}
.endc
.end
"""
    run_ngspice(deck, "trims", work)
    t, columns = table(work / "trims.txt", len(labels), stop)
    return trim_readings(t, dict(zip(labels, columns)), vdd, period, 0.5e-9 + 2 * period, duty_codes,
                         skew_codes, passing)


def trim_readings(t, outputs, vdd, period, start, duty_codes, skew_codes, passing=None):
    """(duty shift against code 32, delay against code 64) from the chain outputs d<code> and s<code>, read
    over the whole periods after start (see trim_tables)."""
    later = t >= start
    count = int(np.floor((t[-1] - start) / period * (1 + 1e-9)))
    later &= t <= start + count * period
    rises, duties, passed = {}, {}, {}
    for label, v in outputs.items():
        duties[label], rises[label], passed[label] = clock_reading(t[later], v[later], vdd, period)
    if not passed.get("d32", False):
        raise BenchError("the reference chain at duty code 32 and skew code 64 passes no clock")
    duty_shift = {code: duties[f"d{code}"] - duties["d32"] for code in duty_codes}
    delay = {}
    for code in skew_codes:
        label = "d32" if code == 64 else f"s{code}"
        if not passed[label]:
            delay[code] = float("nan")
            continue
        offset = rises[label][:, None] - rises["d32"][None, :]
        nearest = offset[np.arange(offset.shape[0]), np.argmin(np.abs(offset), axis=1)]
        delay[code] = float(np.mean(nearest))
    if passing is not None:
        passing |= {("d", code): passed[f"d{code}"] for code in duty_codes}
        passing |= {("s", code): passed["d32" if code == 64 else f"s{code}"] for code in skew_codes}
    return duty_shift, delay


def interpolate_codes(measured, count):
    """Values at every code 0..count-1, linear between the measured codes."""
    codes = sorted(measured)
    if codes[0] != 0 or codes[-1] != count - 1:
        raise ValueError("the end codes must be measured")
    return [float(value) for value in np.interp(range(count), codes, [measured[c] for c in codes])]


# RING WITH TRIMS

def ring_phases(env, work, band, vctrl, stop=30e-9, settled=14e-9, nodesets=None):
    """Untrimmed phase offsets and duties at the spine outputs, from the ring with every core load.

    nodesets (node to volts) start the operating point, as ring_start gives them.
    """
    vdd = float(env["SIGNOFF_VDD"])
    pins = {"rstb": 1, "bias_en": 1} | bits("b", band, 4) | bits("n", 2, 2)
    bias = instance("xbias", "kq_bias", same_names(ports("kq_bias"), vss="0", en="bias_en"))
    vco = instance("xvco", "kq_vco", same_names(ports("kq_vco"), vring="vdd", vss="0", ib="ib_d2s"))
    divider = instance("xdiv", "kq_div", same_names(ports("kq_div"), vss="0"))
    chains = "\n".join(chain(phase, f"c{phase}", 32, 64) for phase in PHASES)
    saved = " ".join(f"v(ph_{phase})" for phase in PHASES)
    # KLU gave the default solver's phase offsets, duties and frequency to 0.0001 deg, 0.0001 % and 0.2 ppm
    # at tt, inside the 0.05 deg and 0.02 % kept on them. A 10 ps step in place of 6 ps moved the offsets by
    # up to 0.011 deg and the duties by up to 0.018 % (tt, ss, ff). It moved the frequency by up to 163 ppm,
    # which no parameter takes.
    deck = f"""* keaquad ring, converters, trims and spine buffers
{header(env)}
Vdd vdd 0 {{vdd}}
{RAILS}
{code_sources(pins)}
{bias}
Vset vset 0 {vctrl:.5f}
XRset vset vctrl 0 sky130_fd_pr__res_high_po w=1 l=2.5
Cvctrl vctrl 0 1p
{vco}
{divider}
{chains}
.ic v(xvco.ip)={vdd} v(xvco.in)=0 v(xvco.qp)={vdd / 2} v(xvco.qn)={vdd / 2} v(vctrl)={vctrl:.4f}
{nodeset_lines(nodesets) if nodesets else ""}
.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.3e} 0 10p
wrdata ring.txt {saved}
.endc
.end
"""
    run_ngspice(deck, "ring", work)
    t, columns = table(work / "ring.txt", 4, stop)
    later = t > settled
    rises, duties = {}, []
    for phase, v in zip(PHASES, columns):
        rise = waves.rising_edges(t[later], v[later], vdd / 2)
        fall = waves.falling_edges(t[later], v[later], vdd / 2)
        rises[phase] = rise
        duties.append(waves.duty(rise, fall[fall > rise[0]]))
    return phase_offsets(rises), tuple(duties), waves.frequency(rises["i"])


def ring_start(env, work, band, vctrl):
    """Node sets (node to volts) for the ring with trims: the operating point of the bias, oscillator and
    divider with the ring's .ic, and that of the four trim chains with their inputs held where the
    oscillator's outputs sit.

    The ring's own operating point leaves the divider's flops half-way between their states, which only true
    gmin stepping finds, and that took a third of the ring run (16 of 51 s at tt). The first deck finds the
    same point with far fewer devices. At ff the chains failed plain Newton from no start as well, so their
    nodes come from a second deck of chains alone. Started from both, the ring's operating point took plain
    Newton and came within 10 uV of its own (tt, ss, ff), with the same phases and duties in six digits (tt).
    """
    vdd = float(env["SIGNOFF_VDD"])
    pins = {"rstb": 1, "bias_en": 1} | bits("b", band, 4) | bits("n", 2, 2)
    bias = instance("xbias", "kq_bias", same_names(ports("kq_bias"), vss="0", en="bias_en"))
    vco = instance("xvco", "kq_vco", same_names(ports("kq_vco"), vring="vdd", vss="0", ib="ib_d2s"))
    divider = instance("xdiv", "kq_div", same_names(ports("kq_div"), vss="0"))
    deck = f"""* keaquad bias, oscillator and divider operating point
{header(env)}
Vdd vdd 0 {{vdd}}
{code_sources(pins)}
{bias}
Vset vset 0 {vctrl:.5f}
XRset vset vctrl 0 sky130_fd_pr__res_high_po w=1 l=2.5
{vco}
{divider}
.ic v(xvco.ip)={vdd} v(xvco.in)=0 v(xvco.qp)={vdd / 2} v(xvco.qn)={vdd / 2} v(vctrl)={vctrl:.4f}
.option method=trap klu
.control
tran 1p 2e-11 0 1p
.endc
.end
"""
    run_ngspice(deck, "ring_start", work)
    core = initial_solution(Path(work) / "ring_start.log", skip=RING_STARTED)

    # CHAINS AT THE OSCILLATOR'S LEVELS
    lines = [RAILS, "Rc_bias_en bias_en bench_hi 1k", bias]
    for phase in PHASES:
        level = vdd if core.get(f"c{phase}", 0.0) > vdd / 2 else 0.0
        lines += [f"Vlevel_{phase} level_{phase} 0 {level}",
                  f"xlevel_{phase}_a vdd 0 level_{phase} level_{phase}_b bench_inv wp=2 wn=1",
                  f"xlevel_{phase}_b vdd 0 level_{phase}_b c{phase} bench_inv wp=4 wn=2",
                  chain(phase, f"c{phase}", 32, 64)]
    deck = f"""* keaquad trim chains operating point
{header(env)}
Vdd vdd 0 {{vdd}}
{chr(10).join(lines)}
.option method=trap klu
.control
tran 1p 2e-11 0 1p
.endc
.end
"""
    run_ngspice(deck, "chain_start", work)
    return core, initial_solution(Path(work) / "chain_start.log", CHAIN_NODES)


# CAPACITANCE ON VCTRL

def vctrl_deck(env, band, gain, width, vctrl, raw, n=8, nodesets=None):
    """Everything the core hangs on vctrl except the filter: the oscillator loaded by the duty trims and the
    divider, the idle pump and the released hold, with vctrl from a source that steps it by LOAD_STEP_V.

    vctrl comes through a kit resistor and holds about 1 pF of kit capacitor behind an ammeter, which stands
    in for the filter's C3 in the ripple and is taken out of the charge. With vctrl on the source itself the
    operating point of the deck with the phase chains failed gmin and source stepping at tt. nodesets (node to
    volts) start the operating point.
    """
    vdd = float(env["SIGNOFF_VDD"])
    pins = {"bias_en": 1, "hold": 0, "p0": 0, "p1": 0, "rstb": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    pins |= bits("b", band, 4) | bits("n", n - 6, 2) | bits("g", gain, width)
    loads = []
    for phase in PHASES:
        pins |= bits(f"d{phase}", DUTY_CENTRE, 6)
        nets = {"vdd": "vdd", "vss": "0", "ib": "ib_duty", "in": f"c{phase}", "out": f"u{phase}"}
        nets |= {f"d{bit}": f"d{phase}{bit}" for bit in range(6)}
        loads.append(instance(f"xduty_{phase}", "kq_duty", nets))
    parts = [instance("xbias", "kq_bias", same_names(ports("kq_bias"), vss="0", en="bias_en")),
             instance("xvco", "kq_vco", same_names(ports("kq_vco"), vring="vdd", vss="0", ib="ib_d2s")),
             instance("xdiv", "kq_div", same_names(ports("kq_div"), vss="0")),
             instance("xcp", "kq_cp", same_names(ports("kq_cp"), vss="0", ib="ib_cp")),
             instance("xhold", "kq_vhold", same_names(ports("kq_vhold"), vss="0"))] + loads
    parts = "\n".join(parts)
    stop = LOAD_STEP_AT_S + 2e-9 + LOAD_RUN_S
    vectors = "v(clk) i(vset) i(vdecouple)"
    return f"""* keaquad capacitance on vctrl besides the filter
{header(env)}
Vdd vdd 0 {{vdd}}
{code_pins(pins)}
{parts}
Vset vset 0 pwl(0 {vctrl:.5f} {LOAD_STEP_AT_S:.3e} {vctrl:.5f} {LOAD_STEP_AT_S + 2e-9:.3e} {vctrl + LOAD_STEP_V:.5f})
XRset vset vctrl 0 sky130_fd_pr__res_high_po w=1 l=2.5
Vdecouple vctrl decouple 0
XCdecouple decouple 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ic v(xvco.ip)={vdd} v(xvco.in)=0 v(xvco.qp)={vdd / 2} v(xvco.qn)={vdd / 2} v(vctrl)={vctrl:.5f}
{nodeset_lines(nodesets) if nodesets else ""}
.option method=trap klu
.control
set filetype=binary
save {vectors}
tran 1p {stop:.3e} 0 20p
write {raw} {vectors}
.endc
.end
""", stop


def charge_to_edge(t, current, edges, start):
    """charge_to_edge(t, current, edges, start) -> charge in C from start to the last edge, by the
    trapezoid rule."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time and current must be equal-length vectors with rising time")
    if not np.all(np.isfinite(current)):
        raise ValueError("NaN or infinity in the current")
    if edges.size == 0 or not t[0] <= start < edges[-1] <= t[-1]:
        raise ValueError(f"no edge after {start:g} s inside the run")
    inside = (t > start) & (t < edges[-1])
    times = np.concatenate(([start], t[inside], [edges[-1]]))
    values = np.interp(times, t, current)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def load_capacitance(base, stepped, step_v, start):
    """load_capacitance(base, stepped, step_v, start) -> capacitance in F from two runs, each (t, current into
    the node, ring edges after the step): the extra charge of the stepped run over step_v.

    Each charge runs to its run's last ring edge, so that the ring's own kicks on the node, which do not
    average out over a part of a period, cancel between the two runs.
    """
    if not step_v > 0:
        raise ValueError(f"step must be positive, got {step_v}")
    return (charge_to_edge(*stepped, start) - charge_to_edge(*base, start)) / step_v


def step_capacitance(t, current, edges, step_at, step_v):
    """step_capacitance(t, current, edges, step_at, step_v) -> capacitance in F from one run whose source
    steps the node by step_v at step_at, with current into the node and the ring's rising edges.

    The charge runs from the last ring edge before the step to each ring edge from LOAD_SETTLE_S after the
    step on, whole ring periods at both ends, so that the ring's own kicks cancel, and the mean over those
    edges is taken. The mean current over the ring periods of the LOAD_LEAK_S before the step is the
    leakage, taken out over the same spans.

    The charge after the step swings about its final value with a period of about 17 ns, by a fifth at first
    (tt), so one end edge alone would read the capacitance up to 0.02 pF off.
    """
    if not step_v > 0:
        raise ValueError(f"step must be positive, got {step_v}")
    edges = np.asarray(edges, dtype=float)
    before = edges[(edges >= step_at - LOAD_LEAK_S) & (edges < step_at)]
    after = edges[edges > step_at + LOAD_SETTLE_S]
    if before.size < 2 or after.size == 0:
        raise ValueError(f"{before.size} ring edges before the step and {after.size} after it settled, "
                         "2 and 1 needed")
    start = before[-1]
    leak = charge_to_edge(t, current, before[-1:], before[0]) / (start - before[0])
    charges = [charge_to_edge(t, current, [end], start) - leak * (end - start) for end in after]
    return float(np.mean(charges)) / step_v


def vctrl_load(env, directory, band, gain, width, vctrl, nodesets=None):
    """Capacitance on vctrl besides the filter, from one run with a vctrl step.

    nodesets (node to volts) start the operating point: those of ring_start with the idle pump's nodes from
    the PFD and pump transfer at the same vctrl and gain code gave the run's own operating point to 1 pV (tt).
    """
    name = "vctrl_load"
    raw = directory / f"{name}.raw"
    deck, stop = vctrl_deck(env, band, gain, width, vctrl, raw, nodesets=nodesets)
    run_ngspice(deck, name, directory)
    t, data = waves.read_raw(raw)
    missing = [vector for vector in ("v(clk)", "i(vset)", "i(vdecouple)") if vector not in data]
    if missing:
        raise BenchError(f"{name}.raw lacks {' '.join(missing)}")
    if t[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} ends at {t[-1]:.4g} s, the run was cut short before {stop:.4g} s")
    vdd = float(env["SIGNOFF_VDD"])
    edges = waves.rising_edges(t, data["v(clk)"], vdd / 2)
    try:
        load = step_capacitance(t, -data["i(vset)"] - data["i(vdecouple)"], edges, LOAD_STEP_AT_S, LOAD_STEP_V)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    if not 0 < load < 5e-12:
        raise BenchError(f"capacitance on vctrl of {load * 1e12:.3f} pF is out of range")
    return load
