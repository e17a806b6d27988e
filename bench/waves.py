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
