"""Charge-pump loop equations: open-loop gain, crossover, margin, bandwidth, and the pump gain code."""

import math
import re
from pathlib import Path

import numpy as np

# LOOP TARGET
# Icp * Kvco / N in A Hz/V, which with the filter below gives about 3.1 MHz of crossover. The pump unit is 1.08
# of the 5 uA that kq_ctrl's table counts in, which centres the bandwidth between the credited window's ends
# and the lock points.
LOOP_CONSTANT = 43.2e-6 * 500e6 / 8
F_REF = 100e6
EXTRA_DELAY_S = 1e-9

# FILTER (kq_lf)
R_FILTER = 7.5e3
C_FILTER = 40e-12
C3_FILTER = 1.2e-12
FILTER_NODE = "xcore.xlf.zero"


def open_loop(f, icp, kvco, n, r=R_FILTER, c=C_FILTER, c3=C3_FILTER, delay=0.5 / F_REF + EXTRA_DELAY_S):
    """G(j 2 pi f) = Icp Kvco Z(s) exp(-s delay) / (N s), with Kvco in Hz/V and Icp in A."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    series = c * c3 / (c + c3)
    impedance = (1 + s * r * c) / (s * (c + c3) * (1 + s * r * series))
    return icp * kvco * impedance * np.exp(-s * delay) / (n * s)


def _check(icp, kvco, n):
    for name, value in (("icp", icp), ("kvco", kvco), ("n", n)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")


def crossover(icp, kvco, n, **filter_values):
    """Frequency in Hz where the open-loop gain falls through 1."""
    _check(icp, kvco, n)
    grid = np.logspace(3, 9, 6001)
    gain = np.abs(open_loop(grid, icp, kvco, n, **filter_values))
    below = np.nonzero(gain < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no crossover between 1 kHz and 1 GHz")
    k = below[0]
    return float(np.interp(0.0, [-math.log(gain[k - 1]), -math.log(gain[k])], [grid[k - 1], grid[k]]))


def phase_margin(icp, kvco, n, **filter_values):
    """Phase margin in degrees at the crossover, delay included."""
    fc = crossover(icp, kvco, n, **filter_values)
    return 180.0 + math.degrees(np.angle(open_loop(fc, icp, kvco, n, **filter_values)))


def bandwidth(icp, kvco, n, **filter_values):
    """Closed-loop -3 dB bandwidth in Hz of G / (1 + G)."""
    _check(icp, kvco, n)
    grid = np.logspace(3, 9, 6001)
    g = open_loop(grid, icp, kvco, n, **filter_values)
    closed = np.abs(g / (1 + g))
    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no -3 dB point between 1 kHz and 1 GHz")
    return float(grid[below[0]])


def gain_code(currents, kvco, n, target=LOOP_CONSTANT):
    """The code whose Icp Kvco / N lies nearest the target on a log scale."""
    _check(1.0, kvco, n)
    if not currents:
        raise ValueError("no pump currents")
    best = None
    for code, current in sorted(currents.items()):
        if not (math.isfinite(current) and current > 0):
            raise ValueError(f"pump current for code {code} is not positive: {current!r}")
        distance = abs(math.log(current * kvco / n / target))
        if best is None or distance < best[0]:
            best = (distance, code)
    return best[1]


def filter_ic_nodes(vctrl):
    """.ic entry that starts the filter's main capacitor at the preset."""
    return f"v({FILTER_NODE})={vctrl:.4f}"


# FILTER IMPEDANCE AND SPUR

def filter_impedance(f, r=R_FILTER, c=C_FILTER, c3=C3_FILTER):
    """Z(j 2 pi f) of R in series with C, with C3 across both."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return 1 / (s * c3 + s * c / (1 + s * r * c))


def spur_dbc(charge, kvco, f_ref=F_REF, r=R_FILTER, c=C_FILTER, c3=C3_FILTER):
    """Reference spur in dBc from a net pump charge each reference cycle.

    A charge q in a pulse much shorter than the reference period has a first harmonic of amplitude
    2 q f_ref, which leaves a ripple dv = 2 q f_ref |Z(f_ref)| on vctrl. Narrowband FM then gives each
    sideband beta / 2 with beta = Kvco dv / f_ref, so spur = 20 log10(Kvco dv / (2 f_ref)). The charge
    that cancels it later in the cycle is ignored, so the estimate is pessimistic.
    """
    _check(1.0, kvco, 1.0)
    charge = abs(float(charge))
    if not math.isfinite(charge):
        raise ValueError(f"charge must be finite, got {charge!r}")
    if charge == 0:
        return -math.inf
    ripple = 2 * charge * f_ref * abs(filter_impedance(f_ref, r, c, c3))
    return 20 * math.log10(kvco * ripple / (2 * f_ref))


# TUNING CURVES

def _curve(vctrl, freq):
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 3:
        raise ValueError("a tuning curve needs matching vctrl and frequency lists of three points or more")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise ValueError("a tuning curve holds a value that is not finite")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl points must be ascending")
    return vctrl, freq


def local_gain(vctrl, freq):
    """Slope df/dv at each point, second order at the ends too."""
    vctrl, freq = _curve(vctrl, freq)
    return np.gradient(freq, vctrl, edge_order=2)


def secant(vctrl, freq, v_low, v_high):
    """Gain between the two gain-measurement presets, as the start-up counts see it."""
    vctrl, freq = _curve(vctrl, freq)
    if not vctrl[0] <= v_low < v_high <= vctrl[-1]:
        raise ValueError(f"presets {v_low} and {v_high} V are not inside the curve")
    return float((np.interp(v_high, vctrl, freq) - np.interp(v_low, vctrl, freq)) / (v_high - v_low))


def credited_window(vctrl, freq, v_low, v_high, window, low=0.7, high=1.4):
    """Ends of the stretch around the presets where the local gain stays within low..high of the secant.

    Returns (v_start, v_end, kvco_start, kvco_end, secant). An end between two points is placed where the
    ratio crosses its bound, by linear interpolation.
    """
    vctrl, freq = _curve(vctrl, freq)
    inside = (vctrl >= window[0] - 1e-9) & (vctrl <= window[1] + 1e-9)
    vctrl, freq = vctrl[inside], freq[inside]
    chord = secant(vctrl, freq, v_low, v_high)
    if chord <= 0:
        raise ValueError(f"the secant gain is not positive: {chord}")
    ratio = local_gain(vctrl, freq) / chord
    ok = (ratio >= low) & (ratio <= high)
    centre = int(np.argmin(np.abs(vctrl - (v_low + v_high) / 2)))
    if not ok[centre]:
        raise ValueError(f"the gain at {vctrl[centre]:.3f} V is {ratio[centre]:.2f} of the secant")

    ends = []
    for step in (-1, 1):
        k = centre
        while 0 <= k + step < vctrl.size and ok[k + step]:
            k += step
        if 0 <= k + step < vctrl.size:
            outside = k + step
            bound = low if ratio[outside] < low else high
            share = (bound - ratio[k]) / (ratio[outside] - ratio[k])
            ends.append((vctrl[k] + share * (vctrl[outside] - vctrl[k]), bound * chord))
        else:
            ends.append((vctrl[k], ratio[k] * chord))
    (v_start, k_start), (v_end, k_end) = ends
    return float(v_start), float(v_end), float(k_start), float(k_end), chord


def lock_point(vctrl, freq, target):
    """vctrl where the curve reaches target, and the local gain there."""
    vctrl, freq = _curve(vctrl, freq)
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must rise with vctrl")
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"{target / 1e6:.1f} MHz is outside {freq[0] / 1e6:.1f} to {freq[-1] / 1e6:.1f} MHz")
    v = float(np.interp(target, freq, vctrl))
    return v, float(np.interp(v, vctrl, local_gain(vctrl, freq)))


# START-UP CHOICES

LOGIC = Path(__file__).resolve().parent.parent / "rtl" / "kq_ctrl.sv"
LOGIC_NAMES = ("BAND_TARGET", "GAIN_TARGET", "BAND_COUNT_CYCLES", "GAIN_COUNT_CYCLES", "LOOP_TARGET")


def logic_constants(path=LOGIC):
    """The counts, targets and pump table that kq_ctrl chooses its band and gain code with, read from the RTL.

    Read from the RTL so that the bench follows a change of the logic; a name or table entry not found is
    an error.
    """
    text = Path(path).read_text()
    found = {}
    for name in LOGIC_NAMES:
        match = re.search(rf"localparam\s+(?:int|logic\s*\[[^\]]*\])\s+{name}\s*=\s*(?:\d+'d)?(\d+)\s*;", text)
        if not match:
            raise ValueError(f"{path}: no localparam {name}")
        found[name] = int(match.group(1))
    body = re.search(r"function automatic logic \[\d+:0\] pump_units_x64\b(.*?)endfunction", text, re.DOTALL)
    if not body:
        raise ValueError(f"{path}: no function pump_units_x64")
    units = {int(code): int(value) for code, value in re.findall(r"4'd(\d+):\s*return\s+\d+'d(\d+);", body.group(1))}
    default = re.search(r"default:\s*return\s+\d+'d(\d+);", body.group(1))
    if default:
        units.update({code: int(default.group(1)) for code in range(16) if code not in units})
    if sorted(units) != list(range(16)):
        raise ValueError(f"{path}: pump_units_x64 gives codes {sorted(units)}, not 0 to 15")
    found["units"] = [units[code] for code in range(16)]
    return found


def fb_count(freq, n, cycles, f_ref=F_REF):
    """fb edges in a gate of cycles reference periods, as whole fb periods."""
    return math.floor(cycles * freq / (n * f_ref) + 1e-9)


def logic_start(f_middle, f_low, f_high, n, logic, first=8, bands=16):
    """(band, stepped, slope): the band that kq_ctrl settles on, whether it took the extra band step, and its
    gain count slope.

    A binary search from band 8 at the middle preset keeps a trial's bit when its count reads above the
    target (higher codes are slower), and the band of the four trials whose count lies nearest the target is
    kept, the earliest on a tie. When the low preset's count is above the target or the high preset's below
    it, the band is stepped once toward it and counted again. The slope is the count difference between the
    presets times N. Counts are whole fb periods, so a frequency within one count of a boundary may land
    either way in the logic.
    """
    for table in (f_middle, f_low, f_high):
        if len(table) != bands or not all(math.isfinite(value) and value > 0 for value in table):
            raise ValueError(f"need {bands} positive frequencies a preset")
    target = logic["BAND_TARGET"]
    band, bit = first, first
    best_error, best_band = math.inf, first
    while True:
        count = fb_count(f_middle[band], n, logic["BAND_COUNT_CYCLES"])
        error = abs(count - target)
        if bit == 1:
            band = band if error < best_error else best_band
            break
        if error < best_error:
            best_error, best_band = error, band
        band = (band if count > target else band & ~bit) | (bit >> 1)
        bit >>= 1

    stepped = False
    while True:
        low = fb_count(f_low[band], n, logic["GAIN_COUNT_CYCLES"])
        high = fb_count(f_high[band], n, logic["GAIN_COUNT_CYCLES"])
        fast = low > logic["GAIN_TARGET"] and band < bands - 1
        slow = high < logic["GAIN_TARGET"] and band > 0
        if stepped or not (fast or slow):
            break
        band += 1 if fast else -1
        stepped = True
    return band, stepped, (high - low) * n if high > low else 0


def logic_gain_code(slope, logic):
    """The code whose pump table entry times the count slope lies nearest the logic's loop target, the
    lowest code on a tie."""
    errors = [abs(units * slope - logic["LOOP_TARGET"]) for units in logic["units"]]
    return errors.index(min(errors))


def counted_gain_code(f_low, f_high, n, logic):
    """The code that kq_ctrl sets from its two gain counts with the ring at f_low and f_high."""
    low = fb_count(f_low, n, logic["GAIN_COUNT_CYCLES"])
    high = fb_count(f_high, n, logic["GAIN_COUNT_CYCLES"])
    return logic_gain_code((high - low) * n if high > low else 0, logic)
