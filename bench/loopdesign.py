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
