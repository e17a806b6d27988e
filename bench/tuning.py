import math


def crossings(times, values, level):
    """Rising crossings of level, by linear interpolation between samples."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("waveform needs matching time and value lists of two or more samples")
    edges = []
    for k in range(1, len(times)):
        t0, t1 = float(times[k - 1]), float(times[k])
        v0, v1 = float(values[k - 1]), float(values[k])
        if not all(math.isfinite(x) for x in (t0, t1, v0, v1)):
            raise ValueError("waveform holds a value that is not finite")
        if t1 <= t0:
            raise ValueError("waveform time does not increase")
        if v0 < level <= v1:
            edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return edges


def frequency(edges, minimum=5):
    """Frequency from rising-edge times, by a least-squares fit of edge time against edge count."""
    edges = [float(t) for t in edges]
    if len(edges) < minimum:
        raise ValueError(f"{len(edges)} edges, {minimum} needed")
    if not all(math.isfinite(t) for t in edges):
        raise ValueError("edge time is not finite")
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise ValueError("edge times do not increase")
    n = len(edges)
    mean_k = (n - 1) / 2
    mean_t = sum(edges) / n
    num = sum((k - mean_k) * (t - mean_t) for k, t in enumerate(edges))
    den = sum((k - mean_k) ** 2 for k in range(n))
    return den / num


def band_ranges(table, low, high):
    """Lowest and highest frequency of each band over the vctrl window [low, high].

    table holds (band, vctrl, frequency) rows. Every band must have a point at each window end.
    """
    if not table:
        raise ValueError("empty table")
    points = {}
    for row in table:
        if len(row) != 3:
            raise ValueError(f"row {row!r} is not (band, vctrl, frequency)")
        band, vctrl, freq = int(row[0]), float(row[1]), float(row[2])
        if not (math.isfinite(vctrl) and math.isfinite(freq)) or freq <= 0:
            raise ValueError(f"row {row!r} has no valid frequency")
        if low - 1e-9 <= vctrl <= high + 1e-9:
            points.setdefault(band, []).append((vctrl, freq))
    ranges = {}
    for band, pts in points.items():
        volts = [v for v, _ in pts]
        if min(volts) > low + 1e-6 or max(volts) < high - 1e-6:
            raise ValueError(f"band {band} is not swept to both window ends")
        freqs = [f for _, f in pts]
        ranges[band] = (min(freqs), max(freqs))
    return ranges


def overlap(slower, faster):
    """Overlap of two adjacent bands, as a share of the faster band's bottom, in percent."""
    return 100.0 * (slower[1] - faster[0]) / faster[0]


def coverage(ranges, target):
    """Continuous run of overlapping bands that contains target.

    Bands are adjacent by code, and a higher code is the slower band. Returns covered low, covered
    high and the overlap of each adjacent pair inside the run, fastest pair first.
    """
    bands = sorted(ranges)
    if bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError("band codes are not consecutive")
    home = [b for b in bands if ranges[b][0] <= target <= ranges[b][1]]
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


def gain_near(table, target, low, high):
    """Band, vctrl, frequency and gain (frequency per volt) at the window point nearest target.

    The gain is the slope between the neighbouring points of the same band.
    """
    rows = [(int(b), float(v), float(f)) for b, v, f in table]
    inside = [r for r in rows if low - 1e-9 <= r[1] <= high + 1e-9]
    if not inside:
        raise ValueError("no point inside the window")
    band, vctrl, freq = min(inside, key=lambda r: abs(r[2] - target))
    curve = sorted((v, f) for b, v, f in inside if b == band)
    k = [v for v, _ in curve].index(vctrl)
    below = curve[max(k - 1, 0)]
    above = curve[min(k + 1, len(curve) - 1)]
    if above[0] == below[0]:
        raise ValueError(f"band {band} has one point in the window")
    return band, vctrl, freq, (above[1] - below[1]) / (above[0] - below[0])


def duty(rises, falls):
    """Mean high time as a share of the period, in percent, over the whole cycles between rises."""
    rises = [float(t) for t in rises]
    falls = [float(t) for t in falls]
    shares = []
    for start, stop in zip(rises, rises[1:]):
        inside = [t for t in falls if start < t < stop]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling edges in the cycle from {start:g}")
        shares.append((inside[0] - start) / (stop - start))
    if not shares:
        raise ValueError("no whole cycle")
    return 100.0 * sum(shares) / len(shares)
