"""Charge-pump loop equations: open-loop gain, crossover, margin, bandwidth, and the pump gain code."""

import math

import numpy as np

# LOOP TARGET
# Icp * Kvco / N in A Hz/V, which with the filter below gives about 3 MHz of crossover.
LOOP_CONSTANT = 40e-6 * 500e6 / 8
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

def search_band(f_middle, f_low, f_high, target, first=8, bands=16):
    """The band that the sequencer settles on, and whether it took the extra band step.

    A binary search from band 8 at the middle preset keeps a trial that reads at or above target (higher
    codes are slower). The target must then lie between the counts at the low and high presets, else the
    band is stepped once toward it.
    """
    for table in (f_middle, f_low, f_high):
        if len(table) != bands or not all(math.isfinite(value) and value > 0 for value in table):
            raise ValueError(f"need {bands} positive frequencies a preset")
    band = 0
    bit = first
    while bit:
        trial = band | bit
        if f_middle[trial] >= target:
            band = trial
        bit >>= 1
    if target < f_low[band] and band < bands - 1:
        return band + 1, True
    if target > f_high[band] and band > 0:
        return band - 1, True
    return band, False
