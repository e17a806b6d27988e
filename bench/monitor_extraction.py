import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from monitor_chain import (AVERAGE_PERIODS, CLOCK_S, OFFSET_BOUND_V, PAIR_PHASES, PAIRS, PERIOD,  # noqa: E402
                           PHASES, SETTLE_S, STEP_MAX_S, Chain, code_bits, mean, slope, spacing_deg,
                           threshold)
from spice import BenchError  # noqa: E402

SETTLE_ATTEMPTS = 5
SETTLE_RESIDUAL_V = 3e-3
CORRECTED_RESIDUAL_V = 12e-3
GAIN_SKEW_DEG = 2.0
GAIN_WIDTH_PCT = 1.0
OFFSET_CLOCK_S = 0.4e-9
OFFSET_STOP_S = OFFSET_CLOCK_S + 1.2e-9
OFFSET_STEPS = 6
MONITOR_COUNTS = {"leg_tau_s": 1, "comp_offset_v": 1, "mon_gain_v_per_deg": 1, "mon_gain_v_per_pct": 1,
                  "mon_pair_error_deg_chop0": 4, "mon_pair_error_deg_chop1": 4,
                  "mon_duty_error_pct_chop0": 4, "mon_duty_error_pct_chop1": 4}


def reading_error(difference, gain, true_error, chop):
    """Leg reading less the true error, in the unit of gain (deg or %), for a settled leg difference fx - fxn.

    A high chop swaps the legs, so its difference is negated before it is scaled.
    """
    values = [float(difference), float(gain), float(true_error)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"a reading input is not finite: {values}")
    if values[1] <= 0:
        raise ValueError(f"monitor gain {values[1]:.6g} is not positive")
    if chop not in (0, 1):
        raise ValueError(f"chop state {chop!r} is not 0 or 1")
    sign = -1.0 if chop else 1.0
    return sign * values[0] / values[1] - values[2]


def checked_parameters(parameters):
    """The monitor's parameter lines as {name: [floats]}, failing on a missing, extra, short or non-finite entry."""
    missing = [name for name in MONITOR_COUNTS if name not in parameters]
    extra = [name for name in parameters if name not in MONITOR_COUNTS]
    if missing or extra:
        raise BenchError(f"monitor parameters missing {missing}, unknown {extra}")
    checked = {}
    for name, count in MONITOR_COUNTS.items():
        try:
            values = [float(value) for value in parameters[name]]
        except (TypeError, ValueError):
            raise BenchError(f"{name} does not parse: {parameters[name]!r}") from None
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{name} needs {count} finite values, got {values}")
        checked[name] = values
    for name in ("leg_tau_s", "mon_gain_v_per_deg", "mon_gain_v_per_pct"):
        if checked[name][0] <= 0:
            raise BenchError(f"{name} is not positive: {checked[name][0]:.6g}")
    return checked


class Extraction(Chain):
    """Settled leg readings and the comparator threshold, measured apart for the model."""

    # The readings start one period later than the decisions, because the first pulse after the
    # phases start is up to 10 ps short at ss and fell inside Qb's window.
    settle_s = SETTLE_S + PERIOD
    clock_s = CLOCK_S + PERIOD

    def __init__(self, env, directory):
        super().__init__(env, directory)
        self.start_offsets = {}   # (kind, chop, pair or phase) -> [zero-residual start less the ideal leg input, legs a and b]
        self.loading = {}         # kind -> [change of la - lb per volt of residual]

    def _ideal(self, kind, chop, amount):
        """Ideal leg input averages (a, b) for a skew in degrees or a duty change in percent."""
        share = (90.0 + amount) / 180.0 if kind == "pair" else 0.5 + amount / 100.0
        high = self.vdd * share
        return (high, self.vdd - high) if chop == 0 else (self.vdd - high, high)

    def _start(self, kind, chop, subject, amount):
        """Leg starts from the mean offset of earlier runs of the same pair or phase, else of this kind.

        Runs in this chop state come first, then runs in the other one with the legs swapped.
        """
        ideal = self._ideal(kind, chop, amount)

        def same_subject(state):
            return self.start_offsets.get((kind, state, subject), [])

        def same_kind(state):
            return [value for key, values in self.start_offsets.items() if key[:2] == (kind, state) for value in values]

        for offsets_in in (same_subject, same_kind):
            for state, swapped in ((chop, False), (1 - chop, True)):
                found = offsets_in(state)
                if found:
                    offset = np.mean(found, axis=0)
                    offset = offset[::-1] if swapped else offset
                    return ideal[0] + offset[0], ideal[1] + offset[1]
        return ideal

    def settle(self, changes, kind, chop, subject, amount=0.0):
        """Runs with the comparator unclocked until the legs are near settled at the clock time.

        Returns the last run and the leg input difference la - lb, corrected to no residual.
        """
        start_a, start_b = self._start(kind, chop, subject, amount)
        changes = changes | {"chop": int(chop), "tclk": self.clock_s + 2e-9}
        tried = []
        for attempt in range(SETTLE_ATTEMPTS):
            run = {"ma0": start_a, "fx0": start_a, "mb0": start_b, "fxn0": start_b, "qs": 0}
            t, data = self.session.run(changes | run, self.clock_s + 20e-12)
            t0 = self.clock_s - AVERAGE_PERIODS * PERIOD
            la = mean(t, data["v(xleg.la)"], t0, self.clock_s)
            lb = mean(t, data["v(xleg.lb)"], t0, self.clock_s)
            error_a = mean(t, data["v(fx)"], self.clock_s - PERIOD, self.clock_s) - la
            error_b = mean(t, data["v(fxn)"], self.clock_s - PERIOD, self.clock_s) - lb
            residual = error_a - error_b
            tried.append((start_a, start_b, error_a, error_b, la - lb, residual))
            difference = la - lb
            if len(tried) >= 2 and abs(tried[-1][5] - tried[-2][5]) > 1e-3:
                loading = (tried[-1][4] - tried[-2][4]) / (tried[-1][5] - tried[-2][5])
                self.loading.setdefault(kind, []).append(loading)
                difference -= loading * residual
            elif self.loading.get(kind):
                difference -= float(np.mean(self.loading[kind])) * residual
            self.session.log.write(f"* settle {kind} chop {chop} {amount:+.2f} run {attempt + 1}: la - lb {la - lb:.6f} V, "
                                   f"residual {residual:.6f} V, reading {difference:.6f} V\n")

            # The leg inputs move by a steady share of the residual (about 0.17 for a
            # pair, 0.12 for a duty), measured wherever two runs differ. The reading
            # is corrected by it, so one run stands once that share is known.
            if abs(residual) < (CORRECTED_RESIDUAL_V if self.loading.get(kind) else SETTLE_RESIDUAL_V):
                break

            if len(tried) >= 2 and abs(tried[-1][0] - tried[-2][0]) > 1e-5 and abs(tried[-1][1] - tried[-2][1]) > 1e-5:
                gains = ((tried[-1][2] - tried[-2][2]) / (tried[-1][0] - tried[-2][0]),
                         (tried[-1][3] - tried[-2][3]) / (tried[-1][1] - tried[-2][1]))
                if all(0.3 < gain < 1.2 for gain in gains):
                    self.gain_a, self.gain_b = gains
            start_a -= error_a / self.gain_a
            start_b -= error_b / self.gain_b
        else:
            raise BenchError(f"legs not settled after {SETTLE_ATTEMPTS} runs ({kind}, chop {chop}, {amount:+.2f})")
        ideal = self._ideal(kind, chop, amount)
        zero = (start_a - error_a / self.gain_a - ideal[0], start_b - error_b / self.gain_b - ideal[1])
        self.start_offsets.setdefault((kind, chop, subject), []).append(zero)
        return t, data, difference

    def pair_reading(self, pair, chop, skew=0.0):
        """Settled leg difference and the true spacing in degrees of a pair at skew code 64.

        The spacing is the mean of the rising and falling spacings, because the XOR averages both edges
        and the model adds the error to that mean.
        """
        changes = self._pair_settings(pair, chop, skew, 0.0)
        t, data, difference = self.settle(changes, "pair", chop, pair, skew)
        early, late = PAIR_PHASES[pair]
        rise_a, fall_a = self._edges(t, data, early)
        rise_b, fall_b = self._edges(t, data, late)
        rising, falling = spacing_deg(rise_a, rise_b), spacing_deg(fall_a, fall_b)
        self.session.log.write(f"* spacing {pair} chop {chop}: rising {rising:.4f} deg, falling {falling:.4f} deg\n")
        return difference, (rising + falling) / 2

    def duty_reading(self, phase, chop, width=0.0):
        """Settled leg difference and the true duty in percent of a phase at duty code 32."""
        changes = self._duty_settings(phase, chop, width)
        t, data, difference = self.settle(changes, "duty", chop, phase, width)
        return difference, waves.duty(*self._edges(t, data, phase))

    def gains(self):
        """Leg difference per degree of mean spacing (I-Q) and per percent of duty (I), chop 0."""
        spacing = [self.pair_reading("iq", 0, skew) for skew in (-GAIN_SKEW_DEG, GAIN_SKEW_DEG)]
        duty = [self.duty_reading("i", 0, width) for width in (-GAIN_WIDTH_PCT, GAIN_WIDTH_PCT)]
        return (slope([p[1] for p in spacing], [p[0] for p in spacing]),
                slope([p[1] for p in duty], [p[0] for p in duty]))

    def threshold_run(self, difference):
        """Idle legs started difference volts apart, clocked at OFFSET_CLOCK_S: (input at the clock, out high or None)."""
        middle = self.vdd / 2
        start_a, start_b = middle + difference / 2, middle - difference / 2
        changes = code_bits("m", 8, 4) | {"chop": 0, "tclk": OFFSET_CLOCK_S, "qs": 0,
                                          "ma0": start_a, "fx0": start_a, "mb0": start_b, "fxn0": start_b}
        self.session.settings |= changes
        alters = "\n".join(f"alterparam {name}={value:.9g}" for name, value in changes.items())
        self.session.runs += 1
        raw = self.session.directory / "run.raw"
        if raw.exists():
            raw.unlink()
        self.session.command(f"{alters}\nreset\ntran 5p {OFFSET_STOP_S:.6e} 0 {STEP_MAX_S:.3e}\n"
                             f"write {raw} v(fx) v(fxn) v(cclk) v(xcomp.on) v(xcomp.op)\ndestroy all")
        t, data = waves.read_raw(raw)

        # The idle legs drift toward the rails, so the input is read where cclk
        # crosses half supply rather than at the source edge.
        edges = waves.rising_edges(t, data["v(cclk)"], self.vdd / 2)
        if edges.size != 1:
            raise BenchError(f"the comparator clock has {edges.size} rising edges in an offset run")
        at_clock = float(np.interp(edges[0], t, data["v(fx)"] - data["v(fxn)"]))
        on, op = float(data["v(xcomp.on)"][-1]), float(data["v(xcomp.op)"][-1])
        decided = None if abs(on - op) < 0.5 * self.vdd else on < op
        self.session.log.write(f"* threshold start {difference:.6f} V: at the clock {at_clock:.6f} V, out {decided}\n")
        return at_clock, decided

    def comparator_threshold(self):
        """Comparator threshold in fx - fxn, from a bisection of the idle legs' start difference over +-2 OFFSET_BOUND_V."""
        low, high = -2 * OFFSET_BOUND_V, 2 * OFFSET_BOUND_V
        inputs, decisions = [], []
        for start in (low, high):
            at_clock, decided = self.threshold_run(start)
            if decided is None:
                raise BenchError(f"the comparator did not resolve {at_clock * 1e3:.2f} mV")
            inputs.append(at_clock)
            decisions.append(decided)
        if decisions != [False, True]:
            raise BenchError(f"the offset bracket gave decisions {decisions} at {inputs} V")

        for _ in range(OFFSET_STEPS):
            start = (low + high) / 2
            at_clock, decided = self.threshold_run(start)

            # A comparator still balanced 1.2 ns after the clock sits on its own
            # threshold, so that input ends the bisection.
            if decided is None:
                return at_clock
            inputs.append(at_clock)
            decisions.append(decided)
            if decided:
                high = start
            else:
                low = start
        low_input, high_input = threshold(inputs, decisions)
        return (low_input + high_input) / 2


def model_parameters(env, directory):
    """The monitor's lines of the model parameter file, measured at the corner: {name: [values]}.

    The pair and duty errors are the legs' own reading errors, with the comparator threshold measured
    apart as comp_offset_v, because the model adds that threshold on its own.
    """
    extraction = Extraction(env, directory)
    try:
        tau = extraction.leg_tau()
        offset = extraction.comparator_threshold()
        gain_deg, gain_pct = extraction.gains()
        if gain_deg <= 0 or gain_pct <= 0:
            raise BenchError(f"monitor gains are not positive: {gain_deg:.6g} V/deg, {gain_pct:.6g} V/%")

        parameters = {"leg_tau_s": [tau], "comp_offset_v": [offset],
                      "mon_gain_v_per_deg": [gain_deg], "mon_gain_v_per_pct": [gain_pct]}
        for chop in (0, 1):
            pairs, duties = [], []
            for pair in PAIRS:
                difference, spacing = extraction.pair_reading(pair, chop)
                pairs.append(reading_error(difference, gain_deg, spacing - 90.0, chop))
            for phase in PHASES:
                difference, duty = extraction.duty_reading(phase, chop)
                duties.append(reading_error(difference, gain_pct, duty - 50.0, chop))
            parameters[f"mon_pair_error_deg_chop{chop}"] = pairs
            parameters[f"mon_duty_error_pct_chop{chop}"] = duties
        extraction.session.log.write(f"* runs {extraction.session.runs}\n")
        return checked_parameters(parameters)
    finally:
        extraction.close()
