import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from monitor_chain import (DUTY_BITS, DUTY_CENTRE, EDGE, NOMINAL_DEG, PAIR_PHASES, PAIRS, PERIOD,  # noqa: E402
                           SKEW_BITS, SKEW_CENTRE, START, STEP_MAX_S, TRIMMED, Chain, code_bits,
                           slope)
from spice import BenchError, run_bench  # noqa: E402

SKEW_WINDOW = 8
DUTY_WINDOW = 4
SWEEP_DEG = (-10.0, 0.0, 10.0)
SAMPLE_SWEEP_DEG = (-10.0, 10.0)
DUTY_KNOWN_PCT = 0.4
# The first edges after the start run up to 1.3 ps early at ss while the duty trim
# settles, so chain delays are timed on the same later cycles at every code.
DELAY_CYCLES = (3, 4)
DELAY_REACH_S = 1.8e-9     # longest chain delay at any corner and code, with margin
DELAY_MARGIN_S = 0.1e-9    # past the delay of the nearest code timed
DELAY_PER_CODE_S = 3e-12   # above the largest step at any corner
# At 20 ps single steps read up to 1 ps off. Against 5 ps, 10 ps moved every step of
# the table by under 0.02 deg at tt and ss (0.05 deg allowed) and takes 40 % less time.
DELAY_STEP_S = 10e-12
# Every carry into bit 4, 5 or 6 and the first carry into bit 3. The four chains are alike
# at the nominal corners, so one run times a code on each of them. Q takes 16 and 112,
# whose falling delays give the fall-to-rise ratio.
# A carry step is the new bit less every lower one, so a bit 0 too heavy makes it smaller.
# The third group steps from codes already timed into odd codes, which times bit 0 alone
# for one more run.
STEP_GROUPS = ({"q": 16, "i": 8, "ib": 32, "qb": 48}, {"q": 112, "i": 64, "ib": 80, "qb": 96},
               {"q": 17, "i": 65, "ib": 33, "qb": 49})
THRESHOLD_RESOLUTION_V = 0.15625e-3  # bracket width, against 6 to 12 mV a code
CODES_PER_SEARCH = 8
# The skew trim moved 0.36 to 0.39 deg a code and the spacing gain was 22 to 25 mV a
# degree at tt, in the samples as well.
NOMINAL_STEP_DEG = 0.37
NOMINAL_GAIN_V_PER_DEG = 0.024
# The duty trim moved 0.11 to 0.14 % a code near the null in the first searches of
# mismatch samples, and the duty gain was 39 to 44 mV a percent at the corners.
NOMINAL_DUTY_STEP_PCT = 0.13
NOMINAL_GAIN_V_PER_PCT = 0.041


# ARITHMETIC

def cycle_delay(source, edges, rough, cycles, period=PERIOD):
    """Mean delay of the edges that answer the source edges of the given cycles (0 is the first source edge).

    Each edge is looked for a rough delay after its own source edge, so the delay may exceed a period.
    """
    edges = waves._edges(edges, 1)
    period = waves._positive(period, "period")
    delays = []
    for cycle in cycles:
        expected = float(source) + cycle * period + float(rough)
        nearest = edges[np.argmin(np.abs(edges - expected))]
        if abs(nearest - expected) > period / 4:
            raise ValueError(f"no edge within a quarter period of cycle {cycle}")
        delays.append(nearest - float(source) - cycle * period)
    return float(np.mean(delays))


def search(decide, low, width, rising):
    """Successive approximation over codes low .. low + 2**width - 1.

    decide(code) is True when the spacing (or duty) at that code is too large. rising says the
    quantity grows with the code. The result is the last code on the small side of the null
    (rising) or on the large side of it (falling), as the logic keeps a bit.
    """
    code = int(low)
    for bit in reversed(range(int(width))):
        trial = code + (1 << bit)
        large = bool(decide(trial))
        if large != bool(rising):
            code = trial
    return code


def chop_window(code, half, width):
    """Low end and width in bits of the second search, half codes each way around code, kept inside 0 .. 2**width - 1."""
    half = int(half)
    if half < 1 or half & (half - 1):
        raise ValueError(f"window half-width {half} is not a power of two")
    low = min(max(int(code) - half, 0), 2 ** width - 2 * half)
    return low, int(math.log2(2 * half))


def mean_code(first, second, top=2 ** SKEW_BITS - 1):
    """The code the logic loads after both chop states.

    Each search ends on the last code below its null, so each null is taken half a code above it, and the
    mean of the two nulls is rounded half up.
    """
    return min((int(first) + int(second) + 2) // 2, int(top))


class Unsettled(Exception):
    """A decision of a search that the codes read so far do not give."""

    def __init__(self, code):
        super().__init__(f"code {code} is not settled")
        self.code = code


def decision(inputs, threshold, chop, rising, code):
    """The comparator's decision at a code (True when the spacing or duty is too large).

    inputs maps the codes read to their settled comparator input fx - fxn. A code read is decided by its
    input against the threshold, inverted in chop 1. The input moves one way with the code, so any other
    code takes the decision of a read code beyond the null on its side, and raises Unsettled without one.
    """
    def large(value):
        return (float(value) > threshold) != bool(chop)

    if not all(math.isfinite(float(value)) for value in inputs.values()) or not math.isfinite(threshold):
        raise ValueError(f"a settled input or the threshold is not finite: {inputs}, {threshold}")
    if code in inputs:
        return large(inputs[code])

    # past: the code lies beyond the null in the direction of rising codes
    past = {known: large(value) == bool(rising) for known, value in inputs.items()}
    if any(beyond and known <= code for known, beyond in past.items()):
        return bool(rising)
    if any(not beyond and known >= code for known, beyond in past.items()):
        return not rising
    raise Unsettled(code)


def null_code(inputs, threshold):
    """Fractional code at which the settled input crosses the threshold.

    It is interpolated between the read codes on either side of the threshold, or else extrapolated from
    the two read codes nearest to it. None from fewer than two codes.
    """
    codes = sorted(inputs)
    offsets = [float(inputs[code]) - threshold for code in codes]
    for code, offset in zip(codes, offsets):
        if offset == 0:
            return float(code)
    for (low, below), (high, above) in zip(zip(codes, offsets), zip(codes[1:], offsets[1:])):
        if below * above < 0:
            return low + below / (below - above) * (high - low)
    if len(codes) < 2:
        return None
    low, high = sorted(sorted(codes, key=lambda code: abs(float(inputs[code]) - threshold))[:2])
    below, above = float(inputs[low]) - threshold, float(inputs[high]) - threshold
    if below == above:
        return None
    return low + below / (below - above) * (high - low)


def next_code(inputs, threshold, asked, low, high, per_code):
    """The code to read next: the unread one of the two codes around the predicted null, nearest first.

    With one code read the null is extrapolated with per_code, the expected input change a code. The
    code the search asked for is read when both codes around the null are known.
    """
    null = null_code(inputs, threshold)
    if null is None and inputs and per_code:
        known = min(inputs, key=lambda code: abs(float(inputs[code]) - threshold))
        null = known + (threshold - float(inputs[known])) / per_code
    if null is None or not math.isfinite(null):
        return asked
    base = math.floor(null)
    for code in sorted((base, base + 1), key=lambda code: abs(code - null)):
        code = min(max(code, low), high)
        if code not in inputs:
            return code
    return asked


# MONITOR

class Monitor(Chain):
    """The calibration's searches on the transistor monitor, one corner or sample.

    Each decision of a search is taken on settled leg readings against the comparator's threshold, which
    is measured once in each chop state. Only the codes around the null are read, because every other
    decision follows from them.
    """

    offsets_measured = True

    def __init__(self, env, directory):
        super().__init__(env, directory)
        self.spacings = {}        # (pair, skew, width, code) -> rising and mean spacing, deg; early and late duty, %
        self.delays = {}          # (phase, code) -> that chain's (rise, fall) delay, s
        self.inputs = {}          # (kind, subject, chop, skew, width) -> {code: settled comparator input, V}
        self.deviations = {}      # (kind, subject, skew, width) -> {code: mean spacing less 90 deg or duty less 50 %}
        self.commons = []         # legs' common mode of every reading, V
        self.thresholds = []      # idle legs' threshold and its bracket's half-width in chop 0 and 1, V
        self.per_code = {}        # kind -> [size of the input change a code, V]
        self.nulls = {}           # context -> fractional null code
        self.plain_spacings = {}  # pair -> mean spacing at the centre codes in the last duty reading, deg

    # Runs

    def edge_run(self, changes, stop, step=STEP_MAX_S):
        """A run for edges alone, with the comparator clock after its end so that no decision disturbs the spine."""
        return self.session.run(changes | {"tclk": stop + 1e-9}, stop, step)

    def _first_rise(self, t, data, phase):
        edges = waves.rising_edges(t, data[f"v(ph_{phase})"], self.vdd / 2)
        if edges.size < 1:
            raise BenchError(f"phase {phase} never rises")
        return float(edges[0])

    def _record(self, t, data, pair, code, skew, width):
        rising, falling = self.pair_spacing(t, data, pair)
        duties = [waves.duty(*self._edges(t, data, phase)) for phase in PAIR_PHASES[pair]]
        self.spacings.setdefault((pair, float(skew), float(width), int(code)), (rising, (rising + falling) / 2, *duties))

    def spacing(self, pair, code, skew=0.0, width=0.0):
        """Rising and mean spacing of a pair in degrees, and the duty of its early and late phase in percent, at a
        code of its trimmed phase. A code not read gets an edge run of a reading's length, so that every spacing
        is timed on the same cycles."""
        key = (pair, float(skew), float(width), int(code))
        if key not in self.spacings:
            changes = self._pair_settings(pair, 0, skew, width) | code_bits(f"s{TRIMMED[pair]}", code, SKEW_BITS)
            t, data = self.edge_run(changes, self.read_stop_s)
            self._record(t, data, pair, code, skew, width)
        return self.spacings[key]

    def predicted_null(self, pair, skew):
        """Code at which the chop 0 search of the pair with skew injected is expected to end.

        The null of the search at the nearest other skew is moved by the skew difference over the mean
        spacing's change a code, fitted to every code read on the pair so far, each less its own skew.
        Before any search of the pair, the centre code is moved by the nominal step, with the pair's spacing
        in the last duty reading (a mismatch sample's untrimmed skew) added to the skew. Once the step table has
        timed the chains, the null moves along their delays instead, which follow the trim's uneven steps.
        """
        known = [(other, null) for (kind, name, chop, other, width), null in self.nulls.items()
                 if (kind, name, chop, width) == ("pair", pair, 0, 0.0) and null is not None]
        points = [(code, value - other) for (kind, name, other, width), codes in self.deviations.items()
                  if (kind, name, width) == ("pair", pair, 0.0) for code, value in codes.items()]
        line = self.delay_line()
        if known and line is not None:
            other, null = min(known, key=lambda entry: abs(entry[0] - skew))
            return self._null_on_delays(pair, line, null, float(skew) - other)
        if known and len({code for code, _ in points}) >= 2:
            per_code = np.polyfit([p[0] for p in points], [p[1] for p in points], 1)[0]
            other, null = min(known, key=lambda entry: abs(entry[0] - skew))
        else:
            per_code = NOMINAL_STEP_DEG if TRIMMED[pair] == PAIR_PHASES[pair][1] else -NOMINAL_STEP_DEG
            other, null = 90.0 - self.plain_spacings.get(pair, 90.0), float(SKEW_CENTRE)
        if per_code == 0:
            return None
        code = math.floor(null + (other - float(skew)) / per_code)
        return min(max(code, 0), 2 ** SKEW_BITS - 1)

    def delay_line(self):
        """Codes timed on the chains and the mean of their rising and falling delays, in code order, or None
        before four codes have both."""
        timed = sorted((code, (rise + fall) / 2) for (phase, code), (rise, fall) in self.delays.items()
                       if fall is not None)
        if len({code for code, _ in timed}) < 4:
            return None
        codes = sorted({code for code, _ in timed})
        return np.array(codes, dtype=float), np.array([np.mean([d for c, d in timed if c == code]) for code in codes])

    def _null_on_delays(self, pair, line, null, skew):
        """The code below which the null moves when skew is added, along the delay line (codes, delays)."""
        codes, delays = line
        late = TRIMMED[pair] == PAIR_PHASES[pair][1]
        target = float(np.interp(null, codes, delays)) - (1.0 if late else -1.0) * skew * PERIOD / 360.0
        grid = np.linspace(0.0, 2 ** SKEW_BITS - 1, 100 * (2 ** SKEW_BITS - 1) + 1)
        along = np.interp(grid, codes, delays, left=np.nan, right=np.nan)
        inside = np.isfinite(along)
        if not inside.any():
            return None
        code = math.floor(grid[inside][np.argmin(np.abs(along[inside] - target))])
        return min(max(code, 0), 2 ** SKEW_BITS - 1)

    def _reach(self, code):
        """Longest delay a run for a code must wait for: a margin past the nearest code timed on any chain."""
        if not self.delays:
            return DELAY_REACH_S
        nearest = min(self.delays, key=lambda known: abs(known[1] - code))
        return min(max(value for value in self.delays[nearest] if value is not None) + DELAY_MARGIN_S
                   + DELAY_PER_CODE_S * abs(nearest[1] - code), DELAY_REACH_S)

    def delays_at(self, codes, falling=False):
        """Rising delay of each phase's own chain at its skew code ({phase: code}) with no skew injected, and the
        falling delay when falling is set (else None), all from one run.

        The run ends a margin past the last edge timed, at the delay of the nearest code timed, since the
        edges before the end come out the same as in a longer run. No delay mixes edges of a reading with
        those of a shorter run.
        """
        keys = {phase: (phase, int(code)) for phase, code in codes.items()}
        if all(key in self.delays and (not falling or self.delays[key][1] is not None) for key in keys.values()):
            return {phase: self.delays[key] for phase, key in keys.items()}

        changes = self._pair_settings("iq", 0, 0.0, 0.0)
        first_rises = {}
        stop = 0.0
        for phase, code in codes.items():
            changes |= code_bits(f"s{phase}", code, SKEW_BITS)
            first_rises[phase] = START + PERIOD * NOMINAL_DEG[phase] / 360 + EDGE / 2
            last = first_rises[phase] + (PERIOD / 2 if falling else 0.0)
            stop = max(stop, last + DELAY_CYCLES[-1] * PERIOD + self._reach(code))
        t, data = self.edge_run(changes, stop, DELAY_STEP_S)

        for phase, key in keys.items():
            rough = self._first_rise(t, data, phase) - first_rises[phase]
            vector = data[f"v(ph_{phase})"]
            rise = cycle_delay(first_rises[phase], waves.rising_edges(t, vector, self.vdd / 2), rough, DELAY_CYCLES)
            fall = None
            if falling:
                fall = cycle_delay(first_rises[phase] + PERIOD / 2, waves.falling_edges(t, vector, self.vdd / 2),
                                   rough, DELAY_CYCLES)
            self.delays[key] = (rise, fall)
            self.session.log.write(f"* delay {phase} code {key[1]}: rise {rise * 1e12:.3f} ps, fall "
                                   f"{'-' if fall is None else f'{fall * 1e12:.3f} ps'}\n")
        return {phase: self.delays[key] for phase, key in keys.items()}

    # Readings

    def _expected(self, kind, subject, code, skew, width):
        """Deviation that a reading at code should show, to start its legs.

        It comes from a line through the deviations read so far for the same pair or phase and duty change,
        each less its own skew, or the nominal step from the one code read or from the centre code.
        """
        if kind == "pair":
            step = NOMINAL_STEP_DEG if TRIMMED[subject] == PAIR_PHASES[subject][1] else -NOMINAL_STEP_DEG
            centre, base = SKEW_CENTRE, 1.8 * width
        else:
            step, centre, base = -NOMINAL_DUTY_STEP_PCT, DUTY_CENTRE, width
        points = [(known, value - other) for (name, which, other, change), codes in self.deviations.items()
                  if (name, which, change) == (kind, subject, width) for known, value in codes.items()]
        if len({known for known, _ in points}) >= 2:
            gain, offset = np.polyfit([p[0] for p in points], [p[1] for p in points], 1)
            return float(offset + gain * code + skew)
        if points:
            known, value = points[-1]
            return value + step * (code - known) + skew
        return base + step * (code - centre) + skew

    def read(self, kind, subject, chop, code, skew=0.0, width=0.0):
        """Settled comparator input at one code of a pair's trimmed phase or of a phase's duty trim."""
        if kind == "pair":
            changes = self._pair_settings(subject, chop, skew, width) | code_bits(f"s{TRIMMED[subject]}", code, SKEW_BITS)
        else:
            changes = self._duty_settings(subject, chop, width) | code_bits(f"d{subject}", code, DUTY_BITS)
        reading = self.settle(changes, kind, chop, subject, self._expected(kind, subject, code, skew, width))
        self.deviations.setdefault((kind, subject, float(skew), float(width)), {})[int(code)] = reading.deviation
        if kind == "pair":
            self._record(reading.t, reading.data, subject, code, skew, width)
        elif width == 0.0:
            self.plain_spacings = {pair: sum(self.pair_spacing(reading.t, reading.data, pair)) / 2 for pair in PAIRS}
        self.commons.append(reading.common)
        self.inputs.setdefault((kind, subject, int(chop), float(skew), float(width)), {})[int(code)] = reading.difference
        self.session.log.write(f"* read {kind} {subject} chop {chop} skew {skew:+.1f} width {width:+.2f} code {code}: "
                               f"{reading.difference:.6f} V, deviation {reading.deviation:+.4f}\n")
        return reading.difference

    def comparator_threshold(self):
        """Threshold of the comparator in fx - fxn, from one bisection in each chop state with the idle legs at
        the common mode of the readings so far.

        The idle legs relax toward the rails and move the input during the decision, by about 1 mV at tt,
        one way in chop 0 and the other in chop 1. Settled legs do not move, so they meet the mean of the two.
        In two mismatch samples at tt the mean moved by 0.08 and 0.15 mV between the common modes of duty
        and pair readings (0.80 and 0.74 V), which the chop removes like an offset, so one threshold serves both.
        """
        if not self.thresholds:
            common = float(np.mean(self.commons)) if self.commons else None
            self.thresholds = self.idle_thresholds(THRESHOLD_RESOLUTION_V, common)
        return float(np.mean([value[0] for value in self.thresholds]))

    def _per_code(self, kind, chop, rising):
        """Expected input change a code: the mean size measured in earlier searches of this kind, else the nominal
        step and gain, with the sign that the chop state and the direction of the trim give."""
        measured = self.per_code.get(kind)
        if measured:
            size = float(np.mean(measured))
        elif kind == "pair":
            size = NOMINAL_STEP_DEG * NOMINAL_GAIN_V_PER_DEG
        else:
            size = NOMINAL_DUTY_STEP_PCT * NOMINAL_GAIN_V_PER_PCT
        return size * (1.0 if rising else -1.0) * (1.0 if chop == 0 else -1.0)

    def find(self, kind, subject, chop, low, bits, rising, skew=0.0, width=0.0, start=None):
        """The code that the calibration's search over low .. low + 2**bits - 1 keeps in one chop state."""
        context = (kind, subject, int(chop), float(skew), float(width))
        inputs = self.inputs.setdefault(context, {})
        high = low + 2 ** bits - 1
        if not inputs:
            first = (low + high + 1) // 2 if start is None else min(max(int(start), low), high)
            self.read(kind, subject, chop, first, skew, width)
        threshold = self.comparator_threshold()
        while True:
            try:
                code = search(lambda trial: decision(inputs, threshold, chop, rising, trial), low, bits, rising)
                break
            except Unsettled as unsettled:
                if len(inputs) >= CODES_PER_SEARCH:
                    raise BenchError(f"{context}: the search needs more than {CODES_PER_SEARCH} codes read") from None
                trial = next_code(inputs, threshold, unsettled.code, low, high, self._per_code(kind, chop, rising))
                self.read(kind, subject, chop, trial, skew, width)
        if len(inputs) >= 2:
            codes = sorted(inputs)
            self.per_code.setdefault(kind, []).append(abs(slope(codes, [inputs[c] for c in codes])))
        self.nulls[context] = null_code(inputs, threshold)
        self.session.log.write(f"* search {context}: code {code}, null {self.nulls[context]}, "
                               f"{len(inputs)} codes read\n")
        return code

    def chop_shift(self, kind, subject):
        """Mean move of the null from chop 0 to chop 1 in the finished searches of the same pair or phase, else
        of the same kind, else 0. Offsets of a mismatch sample move it by up to 9 codes, by about as much in
        every search of a kind."""
        moves = {}
        for (name, which, chop, skew, width), null in self.nulls.items():
            other = self.nulls.get((name, which, 1, skew, width))
            if name == kind and chop == 0 and null is not None and other is not None:
                moves.setdefault(which, []).append(other - null)
        found = moves.get(subject) or [move for values in moves.values() for move in values]
        return float(np.mean(found)) if found else 0.0

    # Searches

    def read_pair(self, pair, skew=0.0, width=0.0, around=None):
        """The calibration's search of one pair: the codes of chop 0 and 1 and the code loaded.

        Chop 0 searches the whole range and chop 1 a window around the code of chop 0. around is the code
        read first in chop 0, and chop 1 starts at the null that chop 0 found.
        """
        rising = TRIMMED[pair] == PAIR_PHASES[pair][1]
        first = self.find("pair", pair, 0, 0, SKEW_BITS, rising, skew, width, SKEW_CENTRE if around is None else around)
        low, bits = chop_window(first, SKEW_WINDOW, SKEW_BITS)
        null = self.nulls[("pair", pair, 0, float(skew), float(width))]
        second = self.find("pair", pair, 1, low, bits, rising, skew, width,
                           first if null is None else math.floor(null + self.chop_shift("pair", pair)))
        return {"code_chop0": first, "code_chop1": second, "code": mean_code(first, second)}

    def pair_error(self, pair, skew=0.0, width=0.0, around=None):
        """Monitor error in degrees for chop 0, chop 1 and the loaded code, 90 deg less the rising spacing left
        at the code, with the search's codes."""
        result = self.read_pair(pair, skew, width, around)
        errors = {name: 90.0 - self.spacing(pair, result[f"code{suffix}"], skew, width)[0]
                  for name, suffix in (("chop0", "_chop0"), ("chop1", "_chop1"), ("chopped", ""))}
        return result | errors | {"mean_edges": 90.0 - self.spacing(pair, result["code"], skew, width)[1]}

    def reading(self, pair, result, skew=0.0, width=0.0):
        """The skew at the monitor inputs and the monitor's reading of it, in degrees.

        The reading is the rising-edge spacing that the trim took out against code 64, and the skew at the
        inputs is the rising-edge spacing at code 64 less 90 deg, both from runs with the same phases.
        """
        true = self.spacing(pair, SKEW_CENTRE, skew, width)[0] - 90.0
        return true, true + result["chopped"]

    def duty_shift(self, plain, pair="iq", width=DUTY_KNOWN_PCT):
        """Shift of the chopped reading when the later phase of the pair has width percent more duty at its
        source, against a plain reading at 0 deg. Returns the shift and the spine duty difference (later less earlier).

        The search starts where a skew of 1.8 deg a percent would put the null, since the XOR reads the mean
        of the rising and falling spacing."""
        around = self.predicted_null(pair, 1.8 * width)
        wide = self.pair_error(pair, 0.0, width, plain["code_chop0"] if around is None else around)
        early, late = self.spacing(pair, wide["code"], 0.0, width)[2:]
        shift = self.reading(pair, wide, 0.0, width)[1] - self.reading(pair, plain)[1]
        return shift, late - early

    def calibrate_duty(self, phase):
        """The calibration's duty search of one phase in both chop states; the mean code is loaded and returned."""
        first = self.find("duty", phase, 0, 0, DUTY_BITS, False, start=DUTY_CENTRE)
        low, bits = chop_window(first, DUTY_WINDOW, DUTY_BITS)
        null = self.nulls[("duty", phase, 0, 0.0, 0.0)]
        second = self.find("duty", phase, 1, low, bits, False,
                           start=first if null is None else math.floor(null + self.chop_shift("duty", phase)))
        self.duty_codes[phase] = mean_code(first, second, 2 ** DUTY_BITS - 1)
        return self.duty_codes[phase]

    # Small figures

    def duty_gain(self, phase="i", width=1.0):
        """Leg input difference per percent of duty in the duty pair of one phase, chop 0."""
        points = []
        for value in (-width, width):
            changes = self._duty_settings(phase, 0, value) | code_bits(f"d{phase}", DUTY_CENTRE, DUTY_BITS)
            reading = self.settle(changes, "duty", 0, phase, value)
            points.append((50.0 + reading.deviation, reading.difference))
        return slope([p[0] for p in points], [p[1] for p in points])

    def spacing_gain(self):
        """Leg input difference per degree of spine spacing (mean of rising and falling): the mean over the chop 0
        searches of I-Q with no duty change of the slope between the two codes around each null.

        Every search reads those two codes, whichever others it reads on the way, so the figure does not move
        with the search's path. The other pairs each read with an offset of their own.
        """
        slopes = []
        for (kind, subject, chop, skew, width), null in self.nulls.items():
            if (kind, subject, chop, width) != ("pair", PAIRS[0], 0, 0.0) or null is None:
                continue
            read = self.inputs[(kind, subject, chop, skew, width)]
            below = [code for code in read if code <= null]
            above = [code for code in read if code > null]
            if below and above:
                codes = (max(below), min(above))
                spacings = [90.0 + self.deviations[(kind, subject, skew, width)][code] for code in codes]
                slopes.append(slope(spacings, [read[code] for code in codes]))
        if not slopes:
            raise ValueError("no I-Q search of chop 0 has read codes on both sides of its null")
        return float(np.mean(slopes))

    def step_table(self, groups=STEP_GROUPS):
        """Rising-edge delay steps in seconds into each code of the groups ({phase: code}), each group timed
        on its codes less one and on its codes, one run each, with falling edges too."""
        steps = {}
        for group in groups:
            below = self.delays_at({phase: code - 1 for phase, code in group.items()}, falling=True)
            at = self.delays_at(group, falling=True)
            steps |= {code: at[phase][0] - below[phase][0] for phase, code in group.items()}
        return steps


# BENCH

def sweep_points(env):
    """Injected skews: the environment's MONITOR_SWEEP_DEG (comma list) if set, else the CI points."""
    text = env.get("MONITOR_SWEEP_DEG", "").strip()
    if text:
        try:
            return tuple(float(value) for value in text.split(","))
        except ValueError:
            raise BenchError(f"MONITOR_SWEEP_DEG is not a comma list of numbers: {text!r}") from None
    return SAMPLE_SWEEP_DEG if env.get("SIGNOFF_SEED") else SWEEP_DEG


def main():
    env = os.environ
    if not env.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    directory = Path(env["SIGNOFF_DIR"])
    sample = bool(env.get("SIGNOFF_SEED"))
    figures = []
    monitor = Monitor(env, directory)
    try:
        tau = monitor.leg_tau()
        figures.append(("leg_tau_ns", tau * 1e9))

        # Duty first, as the calibration does. A mismatch sample leaves the two
        # chains with unequal duty, which the XOR would read as skew. At the
        # nominal corners the chains are alike and the search is left out.
        if sample:
            for phase in PAIR_PHASES["iq"]:
                figures.append((f"duty_code_{phase}", monitor.calibrate_duty(phase)))

        # The step table comes first at the nominal corners, because its delays place
        # the nulls of the other skews.
        if not sample:
            steps = monitor.step_table()

        # Skew 0 is read first from the centre code. Each other skew starts at the
        # code that the readings so far predict.
        points = sweep_points(env)
        results = {}
        for skew in sorted(points, key=lambda value: value != 0.0):
            around = monitor.predicted_null("iq", skew)
            results[skew] = monitor.pair_error("iq", skew, around=around)

        zero = None
        for skew in points:
            result = results[skew]
            figures += [("error_deg", result["chopped"]), ("error_chop0_deg", result["chop0"]),
                        ("error_chop1_deg", result["chop1"]), ("error_mean_edges_deg", result["mean_edges"])]
            print(f"skew {skew:+.1f} deg: codes {result['code_chop0']} and {result['code_chop1']}, loaded {result['code']}, "
                  f"error {result['chopped']:+.3f} deg", file=sys.stderr)
            if skew == 0.0:
                zero = result
                figures += [("pair_error_deg_iq_chop0", result["chop0"]), ("pair_error_deg_iq_chop1", result["chop1"])]

        if not sample:
            if zero is None:
                zero = monitor.pair_error("iq", 0.0)
            # The other pairs start at the code nearest to the null of I-Q.
            null = monitor.nulls.get(("pair", "iq", 0, 0.0, 0.0))
            around = zero["code_chop0"] if null is None else int(round(null))
            for pair in PAIRS[1:]:
                result = monitor.pair_error(pair, 0.0, around=around)
                figures += [(f"pair_error_deg_{pair}_chop0", result["chop0"]),
                            (f"pair_error_deg_{pair}_chop1", result["chop1"])]
            shift, difference = monitor.duty_shift(zero, "iq", DUTY_KNOWN_PCT)
            figures += [("duty_shift_deg", shift), ("duty_difference_pct", difference),
                        ("duty_shift_expected_deg", 1.8 * difference)]
            figures.append(("gain_mv_per_pct", monitor.duty_gain() * 1e3))

        if not sample:
            low, high = monitor.delays[("q", 16)], monitor.delays[("q", 112)]
            figures.append(("trim_fall_rise_ratio", (high[1] - low[1]) / (high[0] - low[0])))
            figures.append(("step_deg", max(abs(value) for value in steps.values()) / PERIOD * 360.0))
        figures.append(("gain_mv_per_deg", monitor.spacing_gain() * 1e3))
        idle = monitor.thresholds
        figures += [("comp_offset_mv", monitor.comparator_threshold() * 1e3),
                    ("comp_offset_resolution_mv", max(value[1] for value in idle) * 1e3),
                    ("comp_offset_drift_mv", (idle[0][0] - idle[1][0]) / 2 * 1e3)]
        figures.append(("runs", monitor.session.runs))
    except BaseException:
        monitor.session.kill()
        raise
    monitor.close()
    figures.append(("cpu_min", monitor.session.cpu_s() / 60))
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_bench(main, "monitor")

