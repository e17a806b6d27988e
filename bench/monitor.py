import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from monitor_chain import (AVERAGE_PERIODS, CLOCK_S, DUTY_BITS, DUTY_CENTRE, EDGE, NOMINAL_DEG,  # noqa: E402
                           OFFSET_BOUND_V, PAIR_PHASES, PAIRS, PERIOD, SKEW_BITS, SKEW_CENTRE,
                           START, STEP_MAX_S, STOP_S, TRIMMED, Chain, code_bits, mean, slope, spacing_deg,
                           threshold)
from spice import BenchError  # noqa: E402

SKEW_WINDOW = 8
DUTY_WINDOW = 4
SWEEP_DEG = (-10.0, 0.0, 10.0)
SAMPLE_SWEEP_DEG = (-10.0, 10.0)
DUTY_KNOWN_PCT = 0.4
DELAY_STOP_S = START + 3.2 * PERIOD
# The first edges after the start run up to 1.3 ps early at ss while the duty trim
# settles, so chain delays are timed on the same later cycles at every code.
DELAY_CYCLES = (3, 4)
DELAY_REACH_S = 1.8e-9     # longest chain delay at any corner and code, with margin
DELAY_STEP_S = 5e-12       # at 20 ps, single steps read up to 1 ps off
RUNS_PER_DECISION = 4
RESIDUAL_V = 1e-3          # 0.05 deg at 20 mV/deg
RESIDUAL_REACH = 1.5
THRESHOLD_GUARD_V = 2e-3
NOMINAL_STEP_DEG = 0.3
NOMINAL_DUTY_STEP_PCT = 0.25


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



# MONITOR

class Monitor(Chain):
    """The calibration's searches on the transistor monitor, one corner or sample."""

    def __init__(self, env, directory):
        super().__init__(env, directory)
        self.spacings = {}        # (pair, skew, width, code) -> (rising, mean) spacing, deg
        self.delays = {}          # (pair, code) -> trimmed chain's (rise, fall) delay, s
        self.history = {}         # context -> [(code, la, lb, zero-residual start a, b)]
        self.decisions = []       # (comparator input at the clock, out high)
        self.gain_points = []     # (spine spacing in deg, leg input difference) in chop 0
        self.offsets = {}         # (kind, chop) -> last zero-residual start less average, legs a and b
        self.guesses = {}
        self.slopes = {}          # (kind, chop[, sign]) -> [leg input change per code, legs a and b]
        self.decided = {}         # (pair, code, chop, skew, width) -> spacing found too large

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
        """Spacing of the pair (rising, mean of rising and falling), for this context."""
        early, late = PAIR_PHASES[pair]
        rise_a, fall_a = self._edges(t, data, early)
        rise_b, fall_b = self._edges(t, data, late)
        rising = spacing_deg(rise_a, rise_b)
        both = (rising + spacing_deg(fall_a, fall_b)) / 2
        key = (pair, float(skew), float(width), int(code))
        self.spacings.setdefault(key, (rising, both))
        return rising, both

    def spacing(self, pair, code, skew=0.0, width=0.0):
        """Rising and mean spacing of a pair in degrees at a code of its trimmed phase, from a short run if not yet measured."""
        key = (pair, float(skew), float(width), int(code))
        if key not in self.spacings:
            changes = self._pair_settings(pair, 0, skew, width) | code_bits(f"s{TRIMMED[pair]}", code, SKEW_BITS)
            t, data = self.edge_run(changes, DELAY_STOP_S)
            self._record(t, data, pair, code, skew, width)
        return self.spacings[key]

    def predicted_code(self, pair, skew):
        """Code of the pair's trimmed phase at which the rising spacing with skew injected is expected at 90 deg.

        A line is fitted to the rising spacings measured so far with no duty change, each less its own
        injected skew. None when fewer than two codes are known.
        """
        points = [(code, value[0] - known) for (name, known, width, code), value in self.spacings.items()
                  if name == pair and width == 0.0]
        if len({code for code, _ in points}) < 2:
            return None
        gain, offset = np.polyfit([p[0] for p in points], [p[1] for p in points], 1)
        if gain == 0:
            return None
        code = round((90.0 - float(skew) - offset) / gain)
        return min(max(int(code), 0), 2 ** SKEW_BITS - 1)

    def delay(self, pair, code):
        """Rising and falling delay of the pair's trimmed chain at a code, with no skew injected.

        Every code gets a run of its own, so that no delay mixes edges of a decision run with those
        of a shorter run.
        """
        key = (pair, int(code))
        if key not in self.delays:
            phase = TRIMMED[pair]
            changes = self._pair_settings(pair, 0, 0.0, 0.0) | code_bits(f"s{phase}", code, SKEW_BITS)
            first_rise = START + PERIOD * NOMINAL_DEG[phase] / 360 + EDGE / 2
            first_fall = first_rise + PERIOD / 2
            t, data = self.edge_run(changes, first_fall + DELAY_CYCLES[-1] * PERIOD + DELAY_REACH_S, DELAY_STEP_S)
            rough = self._first_rise(t, data, phase) - first_rise
            vector = data[f"v(ph_{phase})"]
            rise = waves.rising_edges(t, vector, self.vdd / 2)
            fall = waves.falling_edges(t, vector, self.vdd / 2)
            self.delays[key] = (cycle_delay(first_rise, rise, rough, DELAY_CYCLES),
                                cycle_delay(first_fall, fall, rough, DELAY_CYCLES))
        return self.delays[key]

    def _decision_run(self, changes, context, code, guess, settle=False):
        """Runs until the legs were within RESIDUAL_V of settled at the clock; returns the last run and its figures."""
        history = self.history.setdefault(context, [])
        _, _, start_a, start_b = self._predict(history, code, guess, self._related(context))
        tried = []
        for attempt in range(RUNS_PER_DECISION):
            run = {"ma0": start_a, "fx0": start_a, "mb0": start_b, "fxn0": start_b, "qs": 0}
            t, data = self.session.run(changes | run | {"tclk": CLOCK_S}, STOP_S)
            result = self._read(t, data)
            result["attempts"] = attempt + 1
            tried.append((start_a, start_b, result["error_a"], result["error_b"]))

            # A decision stands when the legs were within RESIDUAL_V of settled at the
            # clock, or so far from the comparator threshold that the residual cannot
            # change it. A start error moves the input at the clock by about 1.2 times
            # the residual it leaves, so the margin is RESIDUAL_REACH residuals.
            residual = abs(result["error_a"] - result["error_b"])
            centre, bound = self._threshold_band()
            self.session.log.write(f"* decision {context} code {code} run {attempt + 1}: settled {result['settled']:.6f} V, "
                                   f"at the clock {result['at_clock']:.6f} V, "
                                   f"residual {residual:.6f} V, out {int(result['out'])}\n")
            result["residual"] = residual
            if residual < RESIDUAL_V or (not settle and abs(result["at_clock"] - centre) > RESIDUAL_REACH * residual + bound):
                break

            # The residual is linear in the start, so a secant step finds the start
            # that leaves none. The slope comes from the last two runs when there are two.
            if len(tried) >= 2 and abs(tried[-1][0] - tried[-2][0]) > 1e-5 and abs(tried[-1][1] - tried[-2][1]) > 1e-5:
                gains = ((tried[-1][2] - tried[-2][2]) / (tried[-1][0] - tried[-2][0]),
                         (tried[-1][3] - tried[-2][3]) / (tried[-1][1] - tried[-2][1]))
                if all(0.3 < gain < 1.2 for gain in gains):
                    self.gain_a, self.gain_b = gains
            start_a -= result["error_a"] / self.gain_a
            start_b -= result["error_b"] / self.gain_b
        else:
            raise BenchError(f"legs not settled after {RUNS_PER_DECISION} runs at code {code} ({context})")
        last_a, last_b, error_a, error_b = tried[-1]
        entry = (code, result["la"], result["lb"], last_a - error_a / self.gain_a, last_b - error_b / self.gain_b)
        others = [known for known in history if known[0] != code]
        if others:
            other = min(others, key=lambda known: abs(known[0] - code))
            self.slopes.setdefault(guess.slope_key, []).append(
                ((entry[1] - other[1]) / (code - other[0]), (entry[2] - other[2]) / (code - other[0])))
        history.append(entry)
        self.offsets[guess.chop_state] = (entry[3] - entry[1], entry[4] - entry[2])
        self.decisions.append((result["at_clock"], result["out"]))
        return t, data, result

    def _threshold_band(self):
        """Centre and half-width of the range that holds the comparator threshold, in volts.

        Any offset up to OFFSET_BOUND_V is allowed for, narrowed by the bracket of the decisions so far.
        """
        low, high = -OFFSET_BOUND_V, OFFSET_BOUND_V
        try:
            below, above = threshold([d[0] for d in self.decisions], [d[1] for d in self.decisions], RESIDUAL_V)
        except ValueError:
            return 0.0, OFFSET_BOUND_V

        # A bracket that lies wholly outside the assumed offset range is taken as it is.
        if below > high or above < low:
            low, high = below, above
        else:
            low, high = max(low, below), min(high, above)
        return (low + high) / 2, (high - low) / 2 + THRESHOLD_GUARD_V

    def _shift(self, guess, start, code):
        """Change of the leg input averages (a, b) from code start to code.

        The slope comes from earlier searches of the same kind and chop state when there are any, else from
        the nominal step in guess.
        """
        measured = self.slopes.get(guess.slope_key)
        if measured:
            return np.mean(measured, axis=0) * (code - start)
        return np.subtract(guess(code), guess(start))

    def _related(self, context):
        """Searches already run that tell a new search where its legs start: [(history, guess, swapped)].

        The same pair or phase in the other chop state comes first, with legs a and b swapped, then the same
        chop state at another skew or duty change, latest first.
        """
        kind = context[0]
        if kind not in ("pair", "duty"):
            return []
        subject, chop = context[1], context[2]
        found = []
        for other, history in reversed(list(self.history.items())):
            if not history or other == context or other[0] != kind or other[1] != subject:
                continue
            if other[2] != chop and other[3:] != context[3:]:
                continue
            skew = other[3] if kind == "pair" else 0.0
            guess = self._guess(kind, other[2], skew, subject) if kind == "pair" else self._guess(kind, other[2])
            found.append((other[2] != chop, (history, guess, other[2] != chop)))
        return [entry for _, entry in sorted(found, key=lambda item: not item[0])]

    def _predict(self, history, code, guess, related=()):
        """Leg input averages and zero-residual starts for a code.

        From two runs of the same search they are interpolated in code. With one, it is shifted by the slope
        of _shift. With none, they come from the first related search, shifted by the change of the ideal
        averages between the two, or else guess gives the ideal averages at the centre code and the legs'
        start offsets come from the last run in the same chop state.
        """
        known = {entry[0]: entry for entry in history}
        nearest = sorted(known, key=lambda c: abs(c - code))
        if len(nearest) >= 2:
            first, second = known[nearest[0]], known[nearest[1]]
            share = (code - first[0]) / (second[0] - first[0])
            return tuple(first[k] + (second[k] - first[k]) * share for k in range(1, 5))
        if nearest:
            entry = known[nearest[0]]
            shift = self._shift(guess, entry[0], code)
            return entry[1] + shift[0], entry[2] + shift[1], entry[3] + shift[0], entry[4] + shift[1]
        for other, other_guess, swapped in related:
            values = self._predict(other, code, other_guess)
            ideal = other_guess(code)
            if swapped:
                values, ideal = (values[1], values[0], values[3], values[2]), ideal[::-1]
            shift = np.subtract(guess(code), ideal)
            return values[0] + shift[0], values[1] + shift[1], values[2] + shift[0], values[3] + shift[1]
        la, lb = np.add(guess(guess.centre), self._shift(guess, guess.centre, code))
        offset_a, offset_b = self.offsets.get(guess.chop_state, (0.0, 0.0))
        return la, lb, la + offset_a, lb + offset_b

    def _guess(self, kind, chop, skew=0.0, pair="iq"):
        """Ideal leg input averages against code, one function for each kind, chop state and skew.

        A spacing code moves the trimmed edge by about NOMINAL_STEP_DEG, and a duty code the duty by about
        NOMINAL_DUTY_STEP_PCT.
        """
        key = (kind, chop, float(skew), pair)
        if key not in self.guesses:
            vdd = self.vdd
            if kind == "pair":
                sign = 1.0 if TRIMMED[pair] == PAIR_PHASES[pair][1] else -1.0

                def share(code):
                    return (90.0 + skew + sign * (code - SKEW_CENTRE) * NOMINAL_STEP_DEG) / 180.0
            else:
                def share(code):
                    return 0.5 - (code - DUTY_CENTRE) * NOMINAL_DUTY_STEP_PCT / 100.0

            def guess(code):
                high = vdd * share(code)
                return (high, vdd - high) if chop == 0 else (vdd - high, high)

            guess.chop_state = (kind, chop)
            guess.centre = SKEW_CENTRE if kind == "pair" else DUTY_CENTRE
            guess.slope_key = (kind, chop, sign) if kind == "pair" else (kind, chop)
            self.guesses[key] = guess
        return self.guesses[key]

    def _read(self, t, data):
        t0 = CLOCK_S - AVERAGE_PERIODS * PERIOD
        la = mean(t, data["v(xleg.la)"], t0, CLOCK_S)
        lb = mean(t, data["v(xleg.lb)"], t0, CLOCK_S)
        fx = mean(t, data["v(fx)"], CLOCK_S - PERIOD, CLOCK_S)
        fxn = mean(t, data["v(fxn)"], CLOCK_S - PERIOD, CLOCK_S)
        error_a, error_b = fx - la, fxn - lb
        at_clock = float(np.interp(CLOCK_S, t, data["v(fx)"] - data["v(fxn)"]))
        on = float(data["v(xcomp.on)"][-1])
        op = float(data["v(xcomp.op)"][-1])
        out = float(data["v(out)"][-1])
        # The decision is read on the regenerated nodes, because a late decision in
        # a mismatch sample has not reached the latch output when the run ends. The
        # logic samples the output a reference period later, and the latch itself is
        # timed on the block bench.
        if abs(on - op) < 0.5 * self.vdd:
            raise BenchError(f"the comparator did not resolve (on {on:.3f} V, op {op:.3f} V, out {out:.3f} V)")
        decided = on < op
        return {"la": la, "lb": lb, "error_a": error_a, "error_b": error_b,
                "settled": la - lb, "at_clock": at_clock, "out": decided}

    # Searches

    def decide_pair(self, pair, code, chop, skew=0.0, width=0.0):
        """True when the monitor finds the pair's spacing too large at this code of the trimmed phase.

        A code decided before in the same context keeps its first decision.
        """
        key = (pair, int(code), int(chop), float(skew), float(width))
        if key in self.decided:
            return self.decided[key]
        changes = self._pair_settings(pair, chop, skew, width) | code_bits(f"s{TRIMMED[pair]}", code, SKEW_BITS)
        t, data, result = self._decision_run(changes, ("pair", pair, chop, skew, width), code,
                                             self._guess("pair", chop, skew, pair))
        _, both = self._record(t, data, pair, code, skew, width)
        if chop == 0 and result["residual"] < RESIDUAL_V:
            self.gain_points.append((both, result["settled"]))
        self.decided[key] = result["out"] if chop == 0 else not result["out"]
        return self.decided[key]

    def read_pair(self, pair, skew=0.0, width=0.0, around=None):
        """The calibration's search of one pair: the codes of chop 0 and 1 and the code loaded.

        around gives a code to search a window around in chop 0 instead of the whole range. A result on the
        window's edge leaves the null outside it or on the edge, so a second window is searched with that
        code inside it, and the whole range after a second result on an edge.
        """
        rising = TRIMMED[pair] == PAIR_PHASES[pair][1]

        def decide(chop):
            return lambda code: self.decide_pair(pair, code, chop, skew, width)

        if around is None:
            first = search(decide(0), 0, SKEW_BITS, rising)
        else:
            for _ in range(2):
                low, bits = chop_window(around, SKEW_WINDOW, SKEW_BITS)
                first = search(decide(0), low, bits, rising)
                if first not in (low, low + 2 ** bits - 1):
                    break
                around = first + 1 if first == low + 2 ** bits - 1 else first
            else:
                first = search(decide(0), 0, SKEW_BITS, rising)
        low, bits = chop_window(first, SKEW_WINDOW, SKEW_BITS)
        second = search(decide(1), low, bits, rising)
        return {"code_chop0": first, "code_chop1": second, "code": mean_code(first, second)}

    def pair_error(self, pair, skew=0.0, width=0.0, around=None):
        """Monitor reading less the skew at its inputs, in degrees, for chop 0, chop 1 and the loaded code.

        The reading is the rising-edge spacing that the trim took out against code 64, and the skew at the
        inputs is the rising-edge spacing at code 64 less 90 deg, both from runs with the same phases, so
        the error is 90 deg less the rising spacing left at the code.
        """
        result = self.read_pair(pair, skew, width, around)
        centre = self.spacing(pair, SKEW_CENTRE, skew, width)[0]
        errors = {name: 90.0 - self.spacing(pair, result[f"code{suffix}"], skew, width)[0]
                  for name, suffix in (("chop0", "_chop0"), ("chop1", "_chop1"), ("chopped", ""))}
        mean_edges = 90.0 - self.spacing(pair, result["code"], skew, width)[1]
        return result | errors | {"true": centre - 90.0, "reading": centre - 90.0 + errors["chopped"],
                                  "mean_edges": mean_edges}

    def duty_shift(self, plain, pair="iq", width=DUTY_KNOWN_PCT):
        """Shift of the chopped reading when the later phase of the pair has width percent more duty at its
        source, against a plain reading at 0 deg. Returns the shift and the spine duty difference (later less earlier)."""
        early, late = PAIR_PHASES[pair]
        wide = self.pair_error(pair, 0.0, width, plain["code_chop0"])
        changes = self._pair_settings(pair, 0, 0.0, width) | code_bits(f"s{TRIMMED[pair]}", wide["code"], SKEW_BITS)
        t, data = self.edge_run(changes, DELAY_STOP_S + PERIOD)
        duties = [waves.duty(*self._edges(t, data, phase)) for phase in (early, late)]
        return wide["reading"] - plain["reading"], duties[1] - duties[0]

    # Duty searches

    def decide_duty(self, phase, code, chop, width=0.0):
        """True when the monitor finds the phase's duty above 50 % at this duty code."""
        changes = self._duty_settings(phase, chop, width) | code_bits(f"d{phase}", code, DUTY_BITS)
        _, _, result = self._decision_run(changes, ("duty", phase, chop, width), code, self._guess("duty", chop))
        return result["out"] if chop == 0 else not result["out"]

    def calibrate_duty(self, phase):
        """The calibration's duty search of one phase in both chop states; the mean code is loaded and returned."""
        first = search(lambda code: self.decide_duty(phase, code, 0), 0, DUTY_BITS, False)
        low, bits = chop_window(first, DUTY_WINDOW, DUTY_BITS)
        second = search(lambda code: self.decide_duty(phase, code, 1), low, bits, False)
        self.duty_codes[phase] = mean_code(first, second, 2 ** DUTY_BITS - 1)
        return self.duty_codes[phase]

    def duty_at(self, phase, code, width=0.0):
        """Duty in percent at the spine output of one phase at a duty code."""
        changes = self._duty_settings(phase, 0, width) | code_bits(f"d{phase}", code, DUTY_BITS)
        t, data = self.edge_run(changes, DELAY_STOP_S + PERIOD)
        rise, fall = self._edges(t, data, phase)
        return waves.duty(rise, fall)

    def duty_error(self, phase):
        """Reading less true duty, in percent, of one phase for chop 0 and chop 1 (duty falls as the code rises)."""
        first = search(lambda code: self.decide_duty(phase, code, 0), 0, DUTY_BITS, False)
        low, bits = chop_window(first, DUTY_WINDOW, DUTY_BITS)
        second = search(lambda code: self.decide_duty(phase, code, 1), low, bits, False)
        return {"chop0": 50.0 - self.duty_at(phase, first), "chop1": 50.0 - self.duty_at(phase, second),
                "code_chop0": first, "code_chop1": second}

    # Small figures

    def duty_gain(self, phase="i", width=1.0):
        """Leg input difference per percent of duty in the duty pair of one phase, chop 0."""
        points = []
        for value in (-width, width):
            changes = self._duty_settings(phase, 0, value) | code_bits(f"d{phase}", DUTY_CENTRE, DUTY_BITS)
            t, data, result = self._decision_run(changes, ("duty gain", phase, value), DUTY_CENTRE,
                                                 self._guess("duty", 0), settle=True)
            rise, fall = self._edges(t, data, phase)
            points.append((waves.duty(rise, fall), result["settled"]))
        return slope([p[0] for p in points], [p[1] for p in points])

    def spacing_gain(self):
        """Leg input difference per degree of spine spacing (mean of rising and falling), from the chop 0 runs."""
        return slope([p[0] for p in self.gain_points], [p[1] for p in self.gain_points])

    def comparator_offset(self):
        """Threshold of the comparator from every decision so far, with the half-width of its bracket, in volts.

        The inputs are taken at the clock, so ripple and leg residual are in them. Where decisions of different
        runs overlap, the half-width is negative and gives how far the threshold moved between runs.
        """
        inputs = np.array([d[0] for d in self.decisions])
        decisions = np.array([d[1] for d in self.decisions], dtype=bool)
        threshold(inputs, decisions, OFFSET_BOUND_V)
        low, high = float(inputs[~decisions].max()), float(inputs[decisions].min())
        return (low + high) / 2, (high - low) / 2

    def step_table(self, pair="iq", transitions=None):
        """Rising-edge delay steps in seconds into each code of transitions, by default every carry into bit 4,
        5 or 6 and the first carry into bit 3 (codes 8, 16, 32, 48, 64, 80, 96 and 112)."""
        if transitions is None:
            transitions = [8] + list(range(16, 2 ** SKEW_BITS, 16))
        return {code: self.delay(pair, code)[0] - self.delay(pair, code - 1)[0] for code in transitions}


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

        # Skew 0 is searched first over the whole range. Each other skew is searched in a
        # window around the code that the spacings so far predict, and over the whole
        # range again when its result lands on the window's edge.
        points = sweep_points(env)
        results = {}
        for skew in sorted(points, key=lambda value: value != 0.0):
            around = monitor.predicted_code("iq", skew) if results else None
            results[skew] = monitor.pair_error("iq", skew, around=around)

        zero = None
        for skew in points:
            result = results[skew]
            figures += [("error_deg", result["chopped"]), ("error_chop0_deg", result["chop0"]),
                        ("error_chop1_deg", result["chop1"]), ("error_mean_edges_deg", result["mean_edges"])]
            print(f"skew {skew:+.1f} deg: codes {result['code_chop0']} and {result['code_chop1']}, loaded {result['code']}, "
                  f"{result['true']:+.3f} deg at the inputs, reading {result['reading']:+.3f} deg", file=sys.stderr)
            if skew == 0.0:
                zero = result
                figures += [("pair_error_deg_iq_chop0", result["chop0"]), ("pair_error_deg_iq_chop1", result["chop1"])]

        if not sample:
            if zero is None:
                zero = monitor.pair_error("iq", 0.0)
            for pair in PAIRS[1:]:
                result = monitor.pair_error(pair, 0.0, around=zero["code_chop0"])
                figures += [(f"pair_error_deg_{pair}_chop0", result["chop0"]),
                            (f"pair_error_deg_{pair}_chop1", result["chop1"])]
            shift, difference = monitor.duty_shift(zero, "iq", DUTY_KNOWN_PCT)
            figures += [("duty_shift_deg", shift), ("duty_difference_pct", difference),
                        ("duty_shift_expected_deg", 1.8 * difference)]
            figures.append(("gain_mv_per_pct", monitor.duty_gain() * 1e3))

        if not sample:
            steps = monitor.step_table("iq")
            figures.append(("step_deg", max(abs(value) for value in steps.values()) / PERIOD * 360.0))
            low, high = monitor.delay("iq", 16), monitor.delay("iq", 112)
            figures.append(("trim_fall_rise_ratio", (high[1] - low[1]) / (high[0] - low[0])))
        figures.append(("gain_mv_per_deg", monitor.spacing_gain() * 1e3))
        offset, resolution = monitor.comparator_offset()
        figures += [("comp_offset_mv", offset * 1e3), ("comp_offset_resolution_mv", resolution * 1e3)]
        figures.append(("runs", monitor.session.runs))
    finally:
        monitor.close()
    figures.append(("cpu_min", monitor.session.cpu_s() / 60))
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"monitor bench failed: {error}", file=sys.stderr)
        sys.exit(1)

