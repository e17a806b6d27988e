import os

import numpy as np


# INPUT CHECKS

def _signal(t, v, name="v"):
    """_signal(t, v, name) -> (t, v) as float arrays, checked for length, NaN and time order."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"time and {name} must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples but {name} has {v.size}")
    if t.size < 2:
        raise ValueError(f"need at least 2 samples, got {t.size}")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError(f"time or {name} holds NaN or infinity")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time is not monotonic")
    return t, v


def _edges(edges, minimum, name="edges"):
    """_edges(edges, minimum, name) -> float array of at least minimum strictly increasing times."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if edges.size < minimum:
        raise ValueError(f"{name}: need at least {minimum} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} holds NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return edges


def _positive(value, name):
    """_positive(value, name) -> value as a finite float greater than zero."""
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value}")
    return value


# RAW FILES

def _header_line(data, offset):
    """_header_line(data, offset) -> (decoded line, offset of the next line)."""
    end = data.find(b"\n", offset)
    if end < 0:
        raise ValueError("raw file header is truncated")
    return data[offset:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(data, offset, path):
    """_read_plot(data, offset, path) -> (plot dict, offset after the plot's data)."""
    fields = {}
    names = []
    kinds = []
    while True:
        line, offset = _header_line(data, offset)
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        if not sep:
            raise ValueError(f"{path}: garbled header line {line!r}")
        key = key.strip().lower()
        value = value.strip()
        if key == "variables":
            try:
                count = int(fields["no. variables"])
            except (KeyError, ValueError):
                raise ValueError(f"{path}: variable count missing before the variable list") from None
            for _ in range(count):
                line, offset = _header_line(data, offset)
                parts = line.split()
                if len(parts) < 3:
                    raise ValueError(f"{path}: garbled variable line {line!r}")
                names.append(parts[1].lower())
                kinds.append(parts[2].lower())
            continue
        if key in ("binary", "values"):
            fields["format"] = key
            break
        fields[key] = value

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: variable or point count missing or garbled") from None
    if count < 1 or points < 1 or not names:
        raise ValueError(f"{path}: no variables or no points")
    flags = fields.get("flags", "").lower().split()
    complex_data = "complex" in flags
    if not complex_data and "real" not in flags:
        raise ValueError(f"{path}: unknown flags {fields.get('flags')!r}")

    width = 2 if complex_data else 1
    if fields["format"] == "binary":
        size = points * count * width * 8
        if len(data) - offset < size:
            raise ValueError(f"{path}: truncated, {len(data) - offset} of {size} data bytes")
        values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=offset)
        offset += size
    else:
        values, offset = _ascii_values(data, offset, points, count, complex_data, path)
    plot = {
        "plotname": fields.get("plotname", ""),
        "complex": complex_data,
        "names": names,
        "kinds": kinds,
        "values": values.reshape(points, count * width) if not complex_data else None,
    }
    return plot, offset


def _ascii_values(data, offset, points, count, complex_data, path):
    """_ascii_values(data, offset, points, count, complex_data, path) -> (values, offset after them)."""
    wanted = points * (count + 1)
    tokens = []
    while len(tokens) < wanted:
        if offset >= len(data):
            raise ValueError(f"{path}: truncated, {len(tokens)} of {wanted} values")
        end = data.find(b"\n", offset)
        end = len(data) if end < 0 else end
        line = data[offset:end].decode("latin-1")
        if line.startswith("Title:"):
            raise ValueError(f"{path}: truncated, {len(tokens)} of {wanted} values")
        tokens.extend(line.split())
        offset = end + 1
    if complex_data:
        return np.zeros(0), offset
    if len(tokens) != wanted:
        raise ValueError(f"{path}: garbled value list")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: garbled value list") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: garbled point index in value list")
    return table[:, 1:], offset


def read_raw(path):
    """read_raw(path) -> (time, {name: values}) from the first real transient plot of an ngspice raw file."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such raw file")
    with open(path, "rb") as handle:
        data = handle.read()
    if not data.strip():
        raise ValueError(f"{path}: empty raw file")

    offset = 0
    while offset < len(data):
        if not data[offset:].strip():
            break
        plot, offset = _read_plot(data, offset, path)
        if plot["complex"]:
            raise ValueError(f"{path}: complex data ({plot['plotname']}), not a transient")
        if plot["kinds"][0] != "time" or not plot["plotname"].lower().startswith("transient"):
            continue
        if len(set(plot["names"])) != len(plot["names"]):
            raise ValueError(f"{path}: repeated variable names")
        values = plot["values"]
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: NaN or infinity in the data")
        time = values[:, 0].copy()
        if time.size > 1 and np.any(np.diff(time) < 0):
            raise ValueError(f"{path}: time is not monotonic")
        vectors = {name: values[:, index].copy() for index, name in enumerate(plot["names"])}
        return time, vectors
    raise ValueError(f"{path}: no transient plot")


# EDGES

def rising_edges(t, v, threshold, band=0.1):
    """rising_edges(t, v, threshold, band=0.1) -> array of upward crossing times (may be empty)."""
    t, v = _signal(t, v)
    threshold = float(threshold)
    band = float(band)
    if not np.isfinite(threshold) or not np.isfinite(band) or band < 0:
        raise ValueError("threshold must be finite and band finite and not negative")

    low = v < threshold - band
    high = v > threshold + band
    armed = np.flatnonzero(low | high)
    if armed.size < 2:
        return np.zeros(0)
    zone_high = high[armed]
    steps = np.flatnonzero(~zone_high[:-1] & zone_high[1:]) + 1
    # The last threshold crossing before the upper band is taken, so a slow
    # noisy edge gives one time and a runt or a glitch gives none.
    index = np.arange(v.size)
    last_below = np.maximum.accumulate(np.where(v < threshold, index, -1))
    before = last_below[armed[steps]]
    after = before + 1
    slope = (v[after] - v[before])
    return t[before] + (threshold - v[before]) * (t[after] - t[before]) / slope


def falling_edges(t, v, threshold, band=0.1):
    """falling_edges(t, v, threshold, band=0.1) -> array of downward crossing times (may be empty)."""
    t, v = _signal(t, v)
    return rising_edges(t, -v, -float(threshold), band)


# CLOCK FIGURES

def frequency(edges):
    """frequency(edges) -> mean frequency in Hz from at least 2 edges of one sense."""
    edges = _edges(edges, 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def fitted_frequency(edges):
    """fitted_frequency(edges) -> frequency in Hz from a least-squares line through at least 3 edges of one
    sense against their count."""
    edges = _edges(edges, 3)
    count = np.arange(edges.size, dtype=float)
    count -= count.mean()
    return float(np.sum(count * count) / np.sum(count * (edges - edges.mean())))


def phase_error(ref_edges, fb_edges):
    """phase_error(ref_edges, fb_edges) -> nearest fb edge minus each ref edge in s (1 edge each at least)."""
    ref_edges = _edges(ref_edges, 1, "reference edges")
    fb_edges = _edges(fb_edges, 1, "feedback edges")
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    late = fb_edges[after] - ref_edges
    early = fb_edges[before] - ref_edges
    return np.where(np.abs(early) < np.abs(late), early, late)


def locked(ref_edges, fb_edges, out_edges, n, f_ref, window=20, tol=20e-12, ftol=1e-3):
    """locked(ref_edges, fb_edges, out_edges, n, f_ref, window, tol, ftol) -> (bool, lock_time, residual, f_out)."""
    window = int(window)
    if window < 1:
        raise ValueError("window must be at least one reference cycle")
    n = _positive(n, "n")
    f_ref = _positive(f_ref, "f_ref")
    tol = _positive(tol, "tol")
    ftol = _positive(ftol, "ftol")
    ref_edges = _edges(ref_edges, window + 1, "reference edges")
    out_edges = _edges(out_edges, 2, "output edges")

    error = phase_error(ref_edges, fb_edges)
    residual = float(np.max(np.abs(error[-window:])))
    outside = np.flatnonzero(np.abs(error) > tol)
    if outside.size == 0:
        lock_time = float(ref_edges[0])
    elif outside[-1] + 1 < ref_edges.size:
        lock_time = float(ref_edges[outside[-1] + 1])
    else:
        lock_time = None

    start, stop = ref_edges[-window - 1], ref_edges[-1]
    inside = out_edges[(out_edges >= start) & (out_edges <= stop)]
    if inside.size < 2:
        raise ValueError(f"need at least 2 output edges in the last {window} reference cycles")
    f_out = float(frequency(inside))
    target = n * f_ref
    is_locked = residual <= tol and abs(f_out - target) <= ftol * target
    return bool(is_locked), lock_time, residual, f_out


def spacings(i, q, ib, qb):
    """spacings(i, q, ib, qb) -> degrees I->Q, Q->Ib, Ib->Qb, Qb->I (2 edges each, 1 whole cycle)."""
    phases = [_edges(edges, 2, name) for edges, name in ((i, "i"), (q, "q"), (ib, "ib"), (qb, "qb"))]
    periods = np.array([(edges[-1] - edges[0]) / (edges.size - 1) for edges in phases])
    if periods.max() > 1.01 * periods.min():
        raise ValueError("the four phases differ in frequency by more than 1 %")

    # Chain each I edge through the next Q, Ib, Qb and I edges.
    chains = [phases[0][:-1]]
    for edges in phases[1:] + phases[:1]:
        position = np.searchsorted(edges, chains[-1], side="right")
        valid = position < edges.size
        chains = [chain[valid] for chain in chains]
        chains.append(edges[position[valid]])
    steps = np.diff(np.array(chains), axis=0)

    # Cycles where one list has not started yet or has ended are dropped.
    common = np.all(steps < 1.05 * periods.mean(), axis=0)
    if not np.any(common):
        raise ValueError("no whole I->Q->Ib->Qb->I cycle common to the four phases")
    steps = steps[:, common]
    starts = np.searchsorted(phases[0], chains[0][common])
    period = np.mean(phases[0][starts + 1] - phases[0][starts])
    # In order the four add up to 360; with I and Q swapped they add up to 720.
    return tuple(float(value) for value in steps.mean(axis=1) / period * 360.0)


def duty(rise, fall):
    """duty(rise, fall) -> duty cycle in percent, from at least 2 rising edges with one fall between each."""
    rise = _edges(rise, 2, "rising edges")
    fall = _edges(fall, 1, "falling edges")
    position = np.searchsorted(fall, rise[:-1], side="right")
    count = np.searchsorted(fall, rise[1:], side="left") - position
    if np.any(count != 1):
        raise ValueError("rising and falling edges do not alternate")
    high = fall[position] - rise[:-1]
    return float(np.sum(high) / (rise[-1] - rise[0]) * 100.0)


def power(t, i_supply, vdd, t0, t1):
    """power(t, i_supply, vdd, t0, t1) -> mean power in mW delivered by a supply source over [t0, t1]."""
    t, i_supply = _signal(t, i_supply, "i_supply")
    vdd = _positive(vdd, "vdd")
    t0 = float(t0)
    t1 = float(t1)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"interval [{t0}, {t1}] is empty or outside the data [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    current = np.concatenate(([np.interp(t0, t, i_supply)], i_supply[inside], [np.interp(t1, t, i_supply)]))
    charge = np.sum((current[1:] + current[:-1]) * np.diff(grid)) / 2.0
    # ngspice gives a source's current as negative while it delivers power.
    return float(-vdd * charge / (t1 - t0) * 1e3)


# STEP RESPONSE

def _step(times, error, start, final):
    """_step(times, error, start, final) -> (times, error less final, step less final) from the first sample
    at or after start."""
    times, error = _signal(times, error, "error")
    start = float(start)
    final = float(final)
    if not np.isfinite(start) or start > times[-2]:
        raise ValueError(f"step time {start} leaves fewer than 2 samples")
    if not np.isfinite(final):
        raise ValueError("the final value is not finite")
    first = int(np.searchsorted(times, start))
    error = error[first:] - final
    if error[0] == 0:
        raise ValueError("the error at the step equals the final value")
    return times[first:], error, error[0]


def settling_time(times, error, start, final=0.0, fraction=0.1):
    """settling_time(times, error, start, final=0, fraction=0.1) -> time from start until the error stays
    within fraction of the step of its final value, interpolated between samples."""
    fraction = _positive(fraction, "fraction")
    times, error, step = _step(times, error, start, final)
    limit = fraction * abs(step)
    outside = np.flatnonzero(np.abs(error) > limit)
    last = outside[-1]
    if last == error.size - 1:
        raise ValueError(f"the error is still beyond {fraction:.0%} of the step at the last sample")
    high, low = abs(error[last]), abs(error[last + 1])
    crossing = times[last] + (high - limit) / (high - low) * (times[last + 1] - times[last])
    return float(crossing - times[0])


def overshoot(times, error, start, final=0.0):
    """overshoot(times, error, start, final=0) -> the output's overshoot after a phase step, as a fraction
    of the step.

    The output follows the reference, so its overshoot is the largest excursion of the error past its final
    value, on the side opposite to the step. A response that never crosses the final value gives 0.
    """
    times, error, step = _step(times, error, start, final)
    return float(max(0.0, np.max(-error / step)))


# TUNING CURVES

def band_curves(table, low, high):
    """band_curves(table, low, high) -> {band: (vctrl, frequency)} of the points inside [low, high], by vctrl."""
    low = float(low)
    high = float(high)
    if not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise ValueError(f"window [{low}, {high}] is empty")
    points = {}
    for row in table:
        if len(row) != 3:
            raise ValueError(f"row {row!r} is not (band, vctrl, frequency)")
        try:
            band, vctrl, freq = int(row[0]), float(row[1]), float(row[2])
        except (TypeError, ValueError):
            raise ValueError(f"row {row!r} is not (band, vctrl, frequency)") from None
        if band != row[0] or not (np.isfinite(vctrl) and np.isfinite(freq)) or freq <= 0:
            raise ValueError(f"row {row!r} has no valid band, vctrl or frequency")
        if low - 1e-9 <= vctrl <= high + 1e-9:
            points.setdefault(band, []).append((vctrl, freq))
    if not points:
        raise ValueError("no point inside the window")

    curves = {}
    for band, pairs in sorted(points.items()):
        pairs.sort()
        vctrl = np.array([v for v, _ in pairs])
        freq = np.array([f for _, f in pairs])
        if np.any(np.diff(vctrl) < 1e-6):
            raise ValueError(f"band {band} has two points at one vctrl")
        if vctrl[0] > low + 1e-6 or vctrl[-1] < high - 1e-6:
            raise ValueError(f"band {band} is not swept to both window ends")
        curves[band] = (vctrl, freq)
    return curves


def _point(vctrl, level):
    """_point(vctrl, level) -> index of the sample at level, which must have been sampled."""
    index = int(np.argmin(np.abs(vctrl - level)))
    if abs(vctrl[index] - level) > 1e-6:
        raise ValueError(f"no sample at {level:.4f} V")
    return index


def secant(vctrl, freq, v_low, v_high):
    """secant(vctrl, freq, v_low, v_high) -> frequency change per volt between the samples at v_low and v_high."""
    if not v_low < v_high:
        raise ValueError("the secant needs v_low below v_high")
    first, last = _point(vctrl, v_low), _point(vctrl, v_high)
    return float((freq[last] - freq[first]) / (vctrl[last] - vctrl[first]))


def credited_window(vctrl, freq, v_low, v_high, middle, floor=0.7, ceiling=1.4):
    """credited_window(vctrl, freq, v_low, v_high, middle) -> (first, last) sample index, or None.

    A segment between neighbouring samples is credited when its slope lies within floor to ceiling
    times the secant between v_low and v_high. The window is the run of credited segments that
    reaches the middle preset.
    """
    gain = secant(vctrl, freq, v_low, v_high)
    if gain <= 0:
        raise ValueError(f"secant gain {gain:g} is not positive")
    slopes = np.diff(freq) / np.diff(vctrl)
    good = (slopes >= floor * gain) & (slopes <= ceiling * gain)
    seeds = [k for k in range(slopes.size)
             if good[k] and vctrl[k] <= middle + 1e-6 and vctrl[k + 1] >= middle - 1e-6]
    if not seeds:
        return None
    first, last = seeds[0], seeds[-1]
    while first > 0 and good[first - 1]:
        first -= 1
    while last + 1 < slopes.size and good[last + 1]:
        last += 1
    return first, last + 1


def credited_ranges(curves, v_low, v_high, middle):
    """credited_ranges(curves, v_low, v_high, middle) -> {band: window}, bands with no credit left out.

    Each window holds the sample span, start_v, stop_v, low_mhz, high_mhz, secant, start_gain and
    stop_gain, with the gains taken from the end segments of the credited run (frequency in the
    table's unit per volt).
    """
    windows = {}
    for band, (vctrl, freq) in sorted(curves.items()):
        span = credited_window(vctrl, freq, v_low, v_high, middle)
        if span is None:
            continue
        first, last = span
        part = freq[first:last + 1]
        windows[band] = {
            "span": (first, last),
            "start_v": float(vctrl[first]),
            "stop_v": float(vctrl[last]),
            "low_mhz": float(part.min()),
            "high_mhz": float(part.max()),
            "secant": secant(vctrl, freq, v_low, v_high),
            "start_gain": float((freq[first + 1] - freq[first]) / (vctrl[first + 1] - vctrl[first])),
            "stop_gain": float((freq[last] - freq[last - 1]) / (vctrl[last] - vctrl[last - 1])),
        }
    return windows


def overlap(slower, faster):
    """overlap(slower, faster) -> top of the slower band less bottom of the faster, in percent of the latter."""
    return 100.0 * (float(slower[1]) - float(faster[0])) / float(faster[0])


def coverage(ranges, target):
    """coverage(ranges, target) -> (covered low, covered high, overlap of each pair, fastest pair first).

    ranges maps a band code to its (low, high). A higher code is the slower band, and the run of
    overlapping neighbours around the band that holds target ends at a missing code or a gap.
    """
    if not ranges:
        raise ValueError("no band range")
    home = [b for b in sorted(ranges) if ranges[b][0] <= target <= ranges[b][1]]
    if not home:
        raise ValueError(f"no band reaches {target}")
    first = last = home[0]
    while first - 1 in ranges and overlap(ranges[first], ranges[first - 1]) > 0:
        first -= 1
    while last + 1 in ranges and overlap(ranges[last + 1], ranges[last]) > 0:
        last += 1
    pairs = [overlap(ranges[b + 1], ranges[b]) for b in range(first, last)]
    low = min(ranges[b][0] for b in range(first, last + 1))
    high = max(ranges[b][1] for b in range(first, last + 1))
    return low, high, pairs


def gain_at(curves, windows, target, middle):
    """gain_at(curves, windows, target, middle) -> band, vctrl and gain where a credited segment crosses target.

    windows maps a band to its credited (first, last) sample indices. Where several bands reach target,
    the one that puts it nearest the middle preset is taken, as the band search aims there. The vctrl is
    interpolated within the segment, and the gain is the segment's slope.
    """
    found = []
    for band, (first, last) in sorted(windows.items()):
        vctrl, freq = curves[band]
        for k in range(first, last):
            if freq[k] <= target <= freq[k + 1] and freq[k + 1] > freq[k]:
                slope = (freq[k + 1] - freq[k]) / (vctrl[k + 1] - vctrl[k])
                found.append((band, float(vctrl[k] + (target - freq[k]) / slope), float(slope)))
                break
    if not found:
        raise ValueError(f"no credited window reaches {target}")
    return min(found, key=lambda item: abs(item[1] - middle))


def pushing(supply, freq):
    """pushing(supply, freq) -> frequency change per volt of supply, by a least-squares line (2 points at least)."""
    supply = np.asarray(supply, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if supply.ndim != 1 or supply.shape != freq.shape or supply.size < 2:
        raise ValueError("pushing needs matching supply and frequency lists of two or more points")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(freq))):
        raise ValueError("supply or frequency holds NaN or infinity")
    if np.ptp(supply) <= 0:
        raise ValueError("the supply points are all equal")
    return float(np.polyfit(supply, freq, 1)[0])
