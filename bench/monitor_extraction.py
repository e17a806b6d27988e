import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from monitor_chain import PAIRS, PHASES, Chain, slope  # noqa: E402
from spice import BenchError  # noqa: E402

GAIN_SKEW_DEG = 2.0
GAIN_WIDTH_PCT = 1.0
OFFSET_RESOLUTION_V = 0.625e-3
SELECTS = ("m0", "m1", "m2", "m3", "chop")   # settings that change the operating point
MOVE_V = 1e-4           # smallest change of a node that moves its node set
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

    def __init__(self, env, directory):
        super().__init__(env, directory)
        self.commons = []         # legs' common mode of every reading, V
        self.solutions = {}       # mux select and chop -> node sets after the latest run there
        self.select = None
        self.plain_run = self.session.run
        self.session.run = self.run_from_nearest

    def run_from_nearest(self, changes, stop, *args, **kwargs):
        """A session run whose operating point starts from the latest run at the nearest mux select and chop.

        The session starts each operating point from the run before. At ff, after a reading of another pair or
        phase, that failed plain Newton at eight of the 34 runs and took 1250 to 2240 iterations of gmin
        stepping, about two thirds of a reading's transient. Started from the latest run that differs in the
        fewest select and chop bits, six of them took plain Newton. Counting a change of chop as half a bit
        made five others fail, because a change of chop alone mostly failed where one select bit did not.
        """
        session = self.session
        nodesets = getattr(session, "nodesets", None)
        select = tuple(int((session.settings | changes)[name]) for name in SELECTS)
        if nodesets and self.solutions and self.select is not None:
            def distance(other):
                return sum(a != b for a, b in zip(other, select))
            nearest = min(reversed(list(self.solutions)), key=distance)
            if distance(nearest) < distance(self.select):
                for name, value in self.solutions[nearest].items():
                    if name in nodesets and abs(value - nodesets[name]) > MOVE_V:
                        nodesets[name] = value
                        session.moved[session.nodeset_names[name]] = value
        result = self.plain_run(changes, stop, *args, **kwargs)
        if nodesets:
            self.solutions.pop(select, None)
            self.solutions[select] = dict(nodesets)
        self.select = select
        return result

    def pair_reading(self, pair, chop, skew=0.0):
        """Settled leg difference and the true spacing in degrees of a pair at skew code 64.

        The spacing is the mean of the rising and falling spacings, because the XOR averages both edges
        and the model adds the error to that mean.
        """
        reading = self.settle(self._pair_settings(pair, chop, skew, 0.0), "pair", chop, pair, skew)
        self.commons.append(reading.common)
        rising, falling = self.pair_spacing(reading.t, reading.data, pair)
        self.session.log.write(f"* spacing {pair} chop {chop}: rising {rising:.4f} deg, falling {falling:.4f} deg\n")
        return reading.difference, 90.0 + reading.deviation

    def duty_reading(self, phase, chop, width=0.0):
        """Settled leg difference and the true duty in percent of a phase at duty code 32."""
        reading = self.settle(self._duty_settings(phase, chop, width), "duty", chop, phase, width)
        self.commons.append(reading.common)
        return reading.difference, 50.0 + reading.deviation

    def gains(self):
        """Leg difference per degree of mean spacing (I-Q) and per percent of duty (I), chop 0."""
        spacing = [self.pair_reading("iq", 0, skew) for skew in (-GAIN_SKEW_DEG, GAIN_SKEW_DEG)]
        duty = [self.duty_reading("i", 0, width) for width in (-GAIN_WIDTH_PCT, GAIN_WIDTH_PCT)]
        return (slope([p[1] for p in spacing], [p[0] for p in spacing]),
                slope([p[1] for p in duty], [p[0] for p in duty]))

    def comparator_threshold(self, common):
        """Comparator threshold in fx - fxn with the idle legs at a common mode, the mean of chop 0 and chop 1.

        The idle legs relax toward the rails and move the input during the decision, one way in each chop
        state, so one state alone reads the threshold about 1 mV off at tt.
        """
        return sum(value[0] for value in self.idle_thresholds(OFFSET_RESOLUTION_V, common)) / 2


def model_parameters(env, directory):
    """The monitor's lines of the model parameter file, measured at the corner: {name: [values]}.

    The pair and duty errors are the legs' own reading errors, with the comparator threshold measured
    apart as comp_offset_v at the common mode of the gain readings, because the model adds that threshold
    on its own.
    """
    extraction = Extraction(env, directory)
    try:
        tau = extraction.leg_tau()
        gain_deg, gain_pct = extraction.gains()
        if gain_deg <= 0 or gain_pct <= 0:
            raise BenchError(f"monitor gains are not positive: {gain_deg:.6g} V/deg, {gain_pct:.6g} V/%")
        offset = extraction.comparator_threshold(sum(extraction.commons) / len(extraction.commons))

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
    except BaseException:
        extraction.session.kill()
        raise
    extraction.close()
    return checked_parameters(parameters)
