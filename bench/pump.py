import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockruns  # noqa: E402
import waves  # noqa: E402
from spice import BenchError, run_ngspice  # noqa: E402

F_REF = 100e6
ERRORS_S = (0.0, 5e-12, -5e-12, 10e-12, -10e-12, 20e-12, -20e-12)
GAIN_ERROR_S = 10e-12
FIRST_EDGE_S = 3e-9
FIRST_MEASURED = 2
MEASURED_CYCLES = 2
NOMINAL_GAIN = 6
NOMINAL_N = 8
GAIN_FLOOR = 0.5
CLOCK_START_S = 0.5e-9
ALIGN_TOLERANCE_S = 0.5e-12
PROBE_AFTER_S = 2e-9       # run of the alignment probe into the second fb period


# ARITHMETIC

def net_charge(t, current, t0, t1):
    """net_charge(t, current, t0, t1) -> charge in C delivered over [t0, t1], by the trapezoid rule."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise ValueError("time and current must be equal-length vectors of at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise ValueError("NaN or infinity in the current")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, current)], current[inside], [np.interp(t1, t, current)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def pulse_width(t, v, threshold, t0, t1):
    """pulse_width(t, v, threshold, t0, t1) -> width in s of the one high pulse that starts inside [t0, t1]."""
    rise = waves.rising_edges(t, v, threshold)
    fall = waves.falling_edges(t, v, threshold)
    rise = rise[(rise >= t0) & (rise <= t1)]
    if rise.size != 1:
        raise ValueError(f"{rise.size} rising edges between {t0:g} and {t1:g} s, expected 1")
    fall = fall[fall > rise[0]]
    if fall.size == 0:
        raise ValueError(f"pulse from {rise[0]:g} s never falls")
    return float(fall[0] - rise[0])


def small_signal_gain(charges, icp, error):
    """small_signal_gain(charges, icp, error) -> (gain above zero, gain below zero) as fractions of icp error.

    charges maps phase error in s (fb later than ref is positive) to net charge in C into vctrl.
    """
    if not (np.isfinite(icp) and icp > 0):
        raise ValueError(f"pump current must be positive, got {icp}")
    if not error > 0:
        raise ValueError(f"error must be positive, got {error}")
    points = {round(key * 1e15): value for key, value in charges.items()}
    for key in (0, round(error * 1e15), round(-error * 1e15)):
        if key not in points:
            raise ValueError(f"no charge at a phase error of {key * 1e-3:g} ps")
    zero = points[0]
    above = (points[round(error * 1e15)] - zero) / (icp * error)
    below = (zero - points[round(-error * 1e15)]) / (icp * error)
    return float(above), float(below)


def zero_crossing(charges):
    """zero_crossing(charges) -> phase error in s at which the net charge crosses zero (the offset in lock)."""
    if len(charges) < 2:
        raise ValueError("at least 2 phase errors are needed")
    errors = np.array(sorted(charges))
    values = np.array([charges[key] for key in errors], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("NaN or infinity in the charges")
    for index in range(errors.size - 1):
        low, high = values[index], values[index + 1]
        if low == 0:
            return float(errors[index])
        if low < 0 < high:
            return float(errors[index] + (errors[index + 1] - errors[index]) * -low / (high - low))
    if values[-1] == 0:
        return float(errors[-1])
    raise ValueError("the net charge does not rise through zero over the phase errors given")


def bracket_error(charges, candidates):
    """bracket_error(charges, candidates) -> the candidate phase error in s to run as well, or None.

    charges maps phase error in s to net charge in C. When two errors bracket zero, the candidate between
    them nearest the straight-line crossing is taken. Without a bracket, the nearest candidate beyond the
    end whose charge still has the wrong sign is taken. With one candidate between each pair of errors, the
    crossing is then read between the same two errors as with every candidate run.
    """
    if len(charges) < 2:
        raise ValueError("at least 2 phase errors are needed")
    errors = sorted(charges)
    values = [charges[error] for error in errors]
    if not all(np.isfinite(values)):
        raise ValueError("NaN or infinity in the charges")
    if any(value == 0 for value in values):
        return None
    for low, high, below, above in zip(errors, errors[1:], values, values[1:]):
        if below < 0 < above:
            crossing = low + (high - low) * -below / (above - below)
            inside = [c for c in candidates if low < c < high]
            return min(inside, key=lambda c: abs(c - crossing)) if inside else None
    if values[-1] < 0:
        beyond = [c for c in candidates if c > errors[-1]]
        return min(beyond) if beyond else None
    beyond = [c for c in candidates if c < errors[0]]
    return max(beyond) if beyond else None


def edge_offset(ref_edges, fb_edges, t0, t1):
    """edge_offset(ref_edges, fb_edges, t0, t1) -> mean of fb less the nearest ref edge, over the ref edges
    inside [t0, t1]. Positive when fb is late."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    inside = ref_edges[(ref_edges >= t0) & (ref_edges <= t1)]
    if inside.size == 0 or fb_edges.size == 0:
        raise ValueError(f"no reference or fb edge between {t0:g} and {t1:g} s")
    nearest = fb_edges[np.abs(fb_edges[None, :] - inside[:, None]).argmin(axis=1)]
    return float(np.mean(nearest - inside))


def divider_start(ref_edge, fb_edges, period, clock):
    """divider_start(ref_edge, fb_edges, period, clock) -> (reference delay, divider clock delay), both in s.

    Starting the divider's clock a whole number of cycles late moves every fb edge by as much, so the
    reference's first edge waits less than a clock cycle for the fb sequence instead of up to a period.
    The sequence is taken from fb's second edge on, because the first edge out of the operating point came
    4.5 ps early at tt.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise ValueError(f"{fb_edges.size} fb edges, 2 needed to align the reference")
    slots = round(period / clock)
    if slots < 1 or abs(slots * clock - period) > 1e-3 * clock:
        raise ValueError(f"the reference period is not a whole number of {clock:g} s clock cycles")
    steps = int(np.ceil((ref_edge - fb_edges[1]) / clock - 1e-9))
    landing = fb_edges[1] + steps * clock
    return float(landing - ref_edge), (steps % slots) * clock


# DECK

DRIVER = """
.subckt pump_inv vdd vss in out wp=2 wn=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pump_inv
"""


def code_pins(values):
    lines = ["Vhi bench_hi 0 {vdd}", "Vlo bench_lo 0 0"]
    for pin, level in values.items():
        lines.append(f"Rcode_{pin} {pin} {'bench_hi' if level else 'bench_lo'} 1k")
    return "\n".join(lines)


def deck(env, gain, n, errors_s, vctrl, prefix, shift=0.0, clock_delay=0.0, stop=None, nodesets=None):
    """One deck: one transient of the PFD and pump for each phase error.

    The reference comes through the loop bench's two inverters and fb from the divider, clocked at N fref
    through two more, so that both PFD inputs have the edges they have in the core. A phase error moves the
    divider's clock. shift delays the reference, its enable and the whole measurement, clock_delay the
    divider's clock. stop defaults to the end of the measured cycles. nodesets (node to volts) start each
    operating point.
    """
    vdd = float(env["SIGNOFF_VDD"])
    pins = {"bias_en": 1, "rstb": 1}
    for bit in range(4):
        pins[f"g{bit}"] = (gain >> bit) & 1
    for bit in range(2):
        pins[f"n{bit}"] = ((n - 6) >> bit) & 1
    period = 1 / F_REF
    clock = period / n
    first = FIRST_EDGE_S + shift
    if stop is None:
        stop = first + (FIRST_MEASURED + MEASURED_CYCLES - 0.25) * period
    runs = []
    for index, error in enumerate(errors_s):
        runs.append(f"""alterparam err = {error:.6e}
reset
tran 1p {stop:.6e} 0 5p
write {prefix}_{index}.raw i(vhold) v(up) v(dn) v(ref) v(fb)""")
    runs = "\n".join(runs)
    # KLU gave the default solver's net charges to 0.0002 fC (0.01 ps of Icp) at tt, inside the 0.1 ps kept
    # on the offset and 0.5 % on the gain. Device bypass moved the charge by 17 fC, so it stays off.
    return f"""* keaquad PFD and pump transfer near zero
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
{DRIVER}
.param err = 0
Vdd vdd 0 {{vdd}}
{code_pins(pins)}

* CLOCKS
Vref sref 0 PULSE(0 {{vdd}} {first:.6e} 60p 60p {period / 2 - 60e-12:.6e} {period:.6e})
xref1 vdd 0 sref refm pump_inv wp=2 wn=1
xref2 vdd 0 refm ref pump_inv wp=4 wn=2
Vclk sclk 0 PULSE(0 {{vdd}} {{{CLOCK_START_S + clock_delay:.6e} + err}} 40p 40p {clock / 2 - 40e-12:.6e} {clock:.6e})
xclk1 vdd 0 sclk clkm pump_inv wp=2 wn=1
xclk2 vdd 0 clkm clk pump_inv wp=4 wn=2
xdiv vdd 0 clk n0 n1 rstb fb kq_div

* ENABLE
* The PFD is held in reset through the operating point, so that the run starts with no pump current and
* the filter's main capacitor starts at vctrl. It is released 2 ns before the first reference edge.
Ven sen 0 PWL(0 0 {first - 2e-9:.6e} 0 {first - 1.94e-9:.6e} {{vdd}})
xen1 vdd 0 sen enm pump_inv wp=1 wn=0.5
xen2 vdd 0 enm pfd_en pump_inv

* LOOP SIDE
xbias vdd 0 bias_en ib_cp ib_d2s ib_duty ib_vhold kq_bias
xpfd vdd 0 pfd_en ref fb up upb dn dnb kq_pfd
xcp vdd 0 ib_cp up upb dn dnb n0 n1 g0 g1 g2 g3 vctrl kq_cp
xlf vctrl 0 kq_lf
Vhold held 0 {vctrl:.6f}
XRhold vctrl held 0 sky130_fd_pr__res_high_po w=5.73 l=0.5
{blockruns.nodeset_lines(nodesets) if nodesets else ""}
.option method=trap klu
.control
set filetype=binary
{runs}
.endc
.end
"""


# TRANSFER

def transfer(env, directory, gain, n, errors_s=ERRORS_S, vctrl=None, bracket_s=()):
    """transfer(env, directory, gain, n, errors_s, vctrl, bracket_s) -> dict of the PFD and pump transfer
    near zero.

    Keys: charge_c (phase error asked for, in s, to net charge in C into vctrl over one reference cycle),
    alignment_s (fb less ref at their mid-level crossings, less the error asked for), icp_up_a, icp_dn_a,
    icp_a (their mean, static), reset_s (overlap of up and dn at the smallest error), offset_s (phase error
    at the mid-level crossings at which the charge crosses zero, given two errors or more), pump_nodes (the
    operating point of the idle pump's nodes, node to volts) and, when 0 and +-10 ps are among the errors,
    gain_above and gain_below (charge slope as a fraction of icp). vctrl defaults to 0.55 vdd.

    bracket_s holds further errors, of which the one that bracket_error picks from the charges of errors_s
    is run in a second deck, so that the offset comes from the same pair as with every error run.
    """
    directory = Path(directory)
    vdd = float(env["SIGNOFF_VDD"])
    if not 6 <= n <= 8 or not 0 <= gain <= 15:
        raise ValueError(f"N {n} or gain code {gain} out of range")
    if len(set(errors_s) | set(bracket_s)) != len(errors_s) + len(bracket_s) or not errors_s:
        raise ValueError("phase errors must be given once each")
    vctrl = 0.55 * vdd if vctrl is None else vctrl
    prefix = f"pump_g{gain}_n{n}_v{round(vctrl * 1000)}"
    period = 1 / F_REF

    # STATIC CURRENTS
    # The PFD can not hold one side on, so the static currents come from the pump alone at vctrl.
    static = directory / f"{prefix}_dc"
    static.mkdir(exist_ok=True)
    currents, _ = blockruns.pump_currents(env, static, vctrl, n_codes=(n - 6,), gains=(gain,))
    up, down = currents[(n - 6, gain)]

    # ALIGNMENT
    # The divider starts from its operating point, so where its edges fall is found by a first run up to fb's
    # second edge. The first edge came 0.3 ns after the clock's start (tt, ff), so the run ends PROBE_AFTER_S
    # into the second period, and it runs two whole periods only when that leaves fewer than two edges.
    probe = f"{prefix}_probe"
    for probe_stop in (CLOCK_START_S + period + PROBE_AFTER_S, CLOCK_START_S + 2 * period + 0.5e-9):
        run_ngspice(deck(env, gain, n, (0.0,), vctrl, probe, stop=probe_stop), probe, directory)
        t, data = waves.read_raw(directory / f"{probe}_0.raw")
        if "v(ref)" not in data or "v(fb)" not in data:
            raise BenchError(f"{probe}_0.raw lacks v(ref) or v(fb)")
        fb_edges = waves.rising_edges(t, data["v(fb)"], vdd / 2)
        if fb_edges.size >= 2:
            break
    ref_edges = waves.rising_edges(t, data["v(ref)"], vdd / 2)
    if ref_edges.size == 0:
        raise BenchError(f"{probe}: the reference never rises")
    shift, clock_delay = divider_start(ref_edges[0], fb_edges, period, period / n)

    # Every source sits at its level of time zero through the operating point, so each run of the transfer
    # has the probe's. Started from its nodes, an operating point takes plain Newton in place of gmin stepping,
    # and the net charges came out within 3e-23 C of their own (tt).
    start = blockruns.initial_solution(directory / f"{probe}.log")

    # TRANSFER
    event = FIRST_EDGE_S + shift + FIRST_MEASURED * period
    t0, t1 = event - 0.3 * period, event + (MEASURED_CYCLES - 0.3) * period
    charges, widths, measured = {}, {}, {}

    def measure(errors, name):
        run_ngspice(deck(env, gain, n, errors, vctrl, name, shift, clock_delay, nodesets=start), name, directory)
        for index, error in enumerate(errors):
            t, data = waves.read_raw(directory / f"{name}_{index}.raw")
            current = data.get("i(vhold)")
            if current is None or any(key not in data for key in ("v(up)", "v(dn)", "v(ref)", "v(fb)")):
                raise BenchError(f"{name}_{index}.raw lacks i(vhold), v(up), v(dn), v(ref) or v(fb)")
            charges[error] = net_charge(t, current, t0, t1) / MEASURED_CYCLES
            widths[error] = min(pulse_width(t, data["v(up)"], vdd / 2, t0, t0 + period),
                                pulse_width(t, data["v(dn)"], vdd / 2, t0, t0 + period))
            measured[error] = edge_offset(waves.rising_edges(t, data["v(ref)"], vdd / 2),
                                          waves.rising_edges(t, data["v(fb)"], vdd / 2), t0, t1)

    measure(errors_s, prefix)
    if bracket_s and len(errors_s) > 1:
        extra = bracket_error({error: charges[error] for error in errors_s}, bracket_s)
        if extra is not None:
            measure((extra,), f"{prefix}_bracket")
    errors_s = tuple(charges)

    # Every run must land where its error says, since the errors move the divider's clock.
    alignment = {error: measured[error] - error for error in errors_s}
    spread = max(alignment.values()) - min(alignment.values())
    if spread > ALIGN_TOLERANCE_S or abs(alignment[errors_s[0]]) > 10 * ALIGN_TOLERANCE_S:
        raise BenchError("fb did not land where the errors put it: "
                         + ", ".join(f"{e * 1e12:+.0f} ps at {a * 1e12:+.2f}" for e, a in alignment.items()))

    icp = (up + down) / 2
    result = {"charge_c": charges, "alignment_s": float(np.mean(list(alignment.values()))),
              "icp_up_a": up, "icp_dn_a": down, "icp_a": icp, "reset_s": widths[min(errors_s, key=abs)],
              "pump_nodes": {name: value for name, value in start.items() if name.startswith("xcp.")}}
    if len(errors_s) > 1:
        result["offset_s"] = zero_crossing({measured[error]: charges[error] for error in errors_s})
    if all(any(abs(error - point) < 1e-15 for error in errors_s) for point in (0, GAIN_ERROR_S, -GAIN_ERROR_S)):
        result["gain_above"], result["gain_below"] = small_signal_gain(charges, icp, GAIN_ERROR_S)
    return result


# BENCH

def main():
    env = os.environ
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if key not in env:
            raise BenchError(f"{key} is not set")
    directory = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    start = time.process_time() + sum(os.times()[2:4])
    result = transfer(env, directory, NOMINAL_GAIN, NOMINAL_N)
    cpu = time.process_time() + sum(os.times()[2:4]) - start
    ends = {vctrl: transfer(env, directory, NOMINAL_GAIN, NOMINAL_N, (0.0,), vctrl) for vctrl in (0.6, vdd - 0.4)}

    icp = result["icp_a"]
    print(f"config: {env['SIGNOFF_CORNER']}, N {NOMINAL_N}, gain code {NOMINAL_GAIN}, vctrl 0.55 vdd")
    print(f"icp_ua = {icp * 1e6:.6g}")
    print(f"icp_up_ua = {result['icp_up_a'] * 1e6:.6g}")
    print(f"icp_dn_ua = {result['icp_dn_a'] * 1e6:.6g}")
    for error in sorted(result["charge_c"]):
        charge = result["charge_c"][error]
        print(f"config: phase error {error * 1e12:+.0f} ps")
        print(f"net_charge_fc = {charge * 1e15:.6g}")
        print(f"net_ps = {charge / icp * 1e12:.6g}")
    print(f"alignment_ps = {result['alignment_s'] * 1e12:.6g}")
    print(f"reset_pulse_ps = {result['reset_s'] * 1e12:.6g}")
    print(f"offset_ps = {result['offset_s'] * 1e12:.6g}")
    print(f"gain_above = {result['gain_above']:.6g}")
    print(f"gain_below = {result['gain_below']:.6g}")
    print(f"transfer_cpu_s = {cpu:.3g}")
    for vctrl, end in ends.items():
        print(f"config: zero phase error, vctrl {vctrl:.3g} V")
        print(f"window_net_ps = {end['charge_c'][0.0] / end['icp_a'] * 1e12:.6g}")
    if min(result["gain_above"], result["gain_below"]) < GAIN_FLOOR:
        print(f"pump gain below {GAIN_FLOOR} of Icp near zero phase error", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
