import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import run as model_run  # noqa: E402

WINDOW_S = 0.3e-6                     # from the step
SETTLED_EDGES = 20                    # the lock window
FRACTION = 0.1                        # of the step, for the crossing time
SETTLED_LIMIT = 0.25                  # of the step, for a settled phase
GAIN_LOW, GAIN_HIGH = 0.5, 2.0        # pump current factors of the fit
GRID_RUNS = 9                         # log-spaced over the factors, 1.0 among them
REFINE_RUNS = 8                       # golden section around the best grid point
LOCK_TOL_S = 20e-12
PUMP_NAMES = ("icp_a_n6", "icp_a_n7", "icp_a_n8")
GOLDEN = (math.sqrt(5) - 1) / 2


# MODEL RUNS

def model_step(params, n, band, gain, vctrl0, offset, step, cycles, work, factor=1.0):
    """(t, e) of the real-number model after a reference phase step, with every pump current times factor.

    Each factor gets its own folder under work for its parameter file and simulator files.
    """
    factor = float(factor)
    if not (math.isfinite(factor) and factor > 0):
        raise ValueError(f"pump factor must be a positive number, got {factor}")
    missing = [name for name in PUMP_NAMES if name not in params]
    if missing:
        raise model_run.ModelError("parameters missing: " + ", ".join(missing))
    scaled = dict(params)
    for name in PUMP_NAMES:
        scaled[name] = [factor * float(value) for value in params[name]]
    folder = Path(work) / f"pump_x{factor:.6f}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "params.txt"
    model_run.write_params(scaled, path, comments=[f"pump currents times {factor:.6g}"])
    return model_run.step_response(path, n, band, gain, vctrl0, offset, step, cycles, folder)


def simulation(params, n, band, gain, vctrl0, offset, step, cycles, work):
    """simulate(factor) -> (t, e) of model_step with everything else fixed, for compare."""
    return lambda factor: model_step(params, n, band, gain, vctrl0, offset, step, cycles, work, factor)


class NotHeld(ValueError):
    """A response that does not hold the lock window up to its end."""


def lock_time(t, e, window=SETTLED_EDGES, tol=LOCK_TOL_S):
    """Time of the edge that completes the first run of window edges within tol of the reference that the
    response then keeps to its end.

    The error is taken as it is, with whatever settled offset the run gives. A response that never holds
    the window raises, so the caller lengthens its run rather than reading a lock time of zero.
    """
    t, e = _edges_and_errors(t, e, "response")
    window = int(window)
    if window < 1:
        raise ValueError("the lock window needs at least one edge")
    outside = np.flatnonzero(np.abs(e) > float(tol))
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first + window > e.size:
        raise NotHeld(f"the response holds {e.size - first} edges within {tol * 1e12:.0f} ps at its end, "
                         f"fewer than {window}")
    return float(t[first + window - 1])


# INPUT CHECKS

def _edges_and_errors(t, e, name):
    try:
        t, e = waves._signal(t, e, "errors")
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{name}: times are not strictly increasing")
    return t, e


def _step_response(t, e, step, name):
    """Edges of a response that starts at the step (t = 0) with evenly spaced reference edges."""
    t, e = _edges_and_errors(t, e, name)
    spacing = np.diff(t)
    period = float(np.median(spacing))
    if spacing.max() > 1.1 * period or spacing.min() < 0.9 * period:
        raise ValueError(f"{name}: reference edges are not evenly spaced "
                         f"({spacing.min() * 1e9:.3f} to {spacing.max() * 1e9:.3f} ns)")
    if abs(t[0]) > period / 4:
        raise ValueError(f"{name}: the first edge is at {t[0] * 1e9:.3f} ns, not at the step")
    if abs(e[0] - step) > 0.1 * abs(step):
        raise ValueError(f"{name}: the first edge sees {e[0] * 1e12:.1f} ps, not the step of {step * 1e12:.1f} ps")
    return t, e, period


def _settled(errors, step, name):
    """Mean of errors, which must lie within SETTLED_LIMIT of the step of the reference.

    About a phase taken from a run that has not settled, a slow response would still read as falling
    below 10 % of the step, so such a run raises instead.
    """
    settled = float(np.mean(errors))
    if abs(settled) > SETTLED_LIMIT * abs(step):
        raise ValueError(f"{name} has not settled: {settled * 1e12:.1f} ps over its last {SETTLED_EDGES} edges, "
                         f"beyond {SETTLED_LIMIT:.0%} of the step")
    return settled


# FIGURES

def rms_share(transistor, model):
    """rms of the difference of two deviations (each about its own settled phase) over the rms of the first."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size < 2:
        raise ValueError("the two deviations must have the same number of edges, 2 at least")
    scale = math.sqrt(np.mean(transistor ** 2))
    if not scale > 0:
        raise ValueError("the transistor response has no deviation about its settled phase")
    return math.sqrt(np.mean((model - transistor) ** 2)) / scale


def crossing_time(t, deviation, fraction=FRACTION):
    """First time the deviation, as a share of its value at the first edge, falls below fraction,
    interpolated between edges. A response that never does raises."""
    t = np.asarray(t, dtype=float)
    deviation = np.asarray(deviation, dtype=float)
    if deviation[0] == 0:
        raise ValueError("the step equals the settled phase")
    share = deviation / deviation[0]
    below = np.flatnonzero(share < fraction)
    if below.size == 0:
        raise ValueError(f"the response stays above {fraction:.0%} of the step up to {t[-1] * 1e6:.3f} us")
    index = int(below[0])
    high, low = share[index - 1], share[index]
    return float(t[index - 1] + (high - fraction) / (high - low) * (t[index] - t[index - 1]))


def gain_figure(factor):
    return max(factor, 1 / factor) - 1


def fit_gain(misfit, low=GAIN_LOW, high=GAIN_HIGH, grid=GRID_RUNS, refine=REFINE_RUNS):
    """(factor, {factor: misfit}) minimising misfit(factor) over [low, high] in grid + refine calls.

    A log-spaced grid finds the basin and a golden-section search between the best point's neighbours
    refines it. Every call is kept, so a factor tried twice runs once.
    """
    if not (0 < low < 1 < high) or grid < 3 or refine < 2:
        raise ValueError("the fit needs low < 1 < high, 3 grid points and 2 refinements at least")
    tried = {}

    def value(factor):
        factor = float(factor)
        if factor not in tried:
            result = float(misfit(factor))
            if not math.isfinite(result):
                raise ValueError(f"the misfit at a pump factor of {factor:.4f} is not finite")
            tried[factor] = result
        return tried[factor]

    exponents = np.linspace(math.log(low), math.log(high), grid)
    exponents[np.argmin(np.abs(exponents))] = 0.0
    scores = [value(math.exp(x)) for x in exponents]
    best = int(np.argmin(scores))
    a = exponents[max(best - 1, 0)]
    b = exponents[min(best + 1, grid - 1)]

    # GOLDEN SECTION IN LOG FACTOR
    c, d = b - GOLDEN * (b - a), a + GOLDEN * (b - a)
    score_c, score_d = value(math.exp(c)), value(math.exp(d))
    for _ in range(refine - 2):
        if score_c <= score_d:
            b, d, score_d = d, c, score_c
            c = b - GOLDEN * (b - a)
            score_c = value(math.exp(c))
        else:
            a, c, score_c = c, d, score_d
            d = a + GOLDEN * (b - a)
            score_d = value(math.exp(d))
    factor = min(tried, key=tried.get)
    return factor, dict(sorted(tried.items()))


# COMPARISON

def compare(transistor_t, transistor_e, step, simulate, window=WINDOW_S):
    """Model error of a phase-step response, from the transistor run's edges and simulate(factor) -> (t, e),
    the model's response with its pump currents times factor.

    Both responses are the phase error (fb edge less reference edge, s) at the reference edges, with t = 0
    at the step. The settled phase of each run is the mean of its error over the transistor run's last
    SETTLED_EDGES reference edges, the model's read at those times, so the model must run at least as long
    as the transistors. Taken over the same span, a slow tail common to both cancels. Each response is then
    taken about its own settled phase over the edges from the step to window, the model's interpolated to
    the transistor's edges. A settled phase beyond SETTLED_LIMIT of the step raises, as does a response
    that never falls below FRACTION of the step within the window.

    The model error is the largest of three fractions:
    - rms: the rms difference of the two deviations over the rms of the transistor's
    - crossing: the difference of the times at which each deviation first falls below FRACTION of its
      value at the step, relative to the transistor's
    - gain: max(g, 1/g) - 1, where g is the pump factor whose model run has the least rms difference
    Overshoot and the 10 % settling time of each are given beside them and hold nothing.
    """
    step = float(step)
    window = float(window)
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"the step must be a non-zero number, got {step}")
    if not (math.isfinite(window) and window > 0):
        raise ValueError(f"the window must be positive, got {window}")
    t, e, period = _step_response(transistor_t, transistor_e, step, "transistor response")
    if t[-1] < window - period / 4:
        raise ValueError(f"the transistor run ends at {t[-1] * 1e6:.3f} us, before the window's end")
    if t.size < SETTLED_EDGES + 1:
        raise ValueError(f"the transistor run has {t.size} edges, fewer than {SETTLED_EDGES + 1}")
    span = t[-SETTLED_EDGES:]
    inside = t <= window + period / 4
    settled = _settled(e[-SETTLED_EDGES:], step, "transistor run")
    deviation = e[inside] - settled
    t_window = t[inside]

    # MODEL RUNS
    runs = {}

    def model(factor):
        if factor not in runs:
            name = f"model response at a pump factor of {factor:.4f}"
            answer = simulate(factor)
            if not (isinstance(answer, tuple) and len(answer) == 2):
                raise ValueError(f"{name}: simulate gave {type(answer).__name__}, not (t, e)")
            t_model, e_model, _ = _step_response(*answer, step, name)
            if t_model[-1] < t[-1] - period / 4:
                raise ValueError(f"the model run ends at {t_model[-1] * 1e6:.3f} us, before the transistor "
                                 f"run's {t[-1] * 1e6:.3f} us")
            on_edges = np.interp(t, t_model, e_model)
            level = float(np.mean(np.interp(span, t_model, e_model)))
            runs[factor] = (t_model, e_model, on_edges, level)
        return runs[factor]

    def misfit(factor):
        _, _, on_edges, level = model(factor)
        return math.sqrt(np.mean((on_edges[inside] - level - deviation) ** 2))

    t_model, e_model, on_edges, model_settled = model(1.0)
    _settled(model_settled, step, "model run")
    model_deviation = on_edges[inside] - model_settled
    rms = rms_share(deviation, model_deviation)
    crossing = crossing_time(t_window, deviation)
    model_crossing = crossing_time(t_window, model_deviation)
    crossing_figure = abs(model_crossing - crossing) / crossing
    factor, tried = fit_gain(misfit)
    figures = {"rms": rms, "crossing": crossing_figure, "gain": gain_figure(factor)}
    worst = max(figures, key=figures.get)
    return {
        "model_error": figures[worst], "worst": worst,
        "rms_share": rms, "crossing_difference": crossing_figure, "gain_figure": figures["gain"],
        "gain_fit": factor, "gain_at_bound": not (GAIN_LOW < factor < GAIN_HIGH), "fit_runs": tried,
        "settled_phase": settled, "model_settled_phase": model_settled,
        "crossing_time": crossing, "model_crossing_time": model_crossing,
        "settling_time": waves.settling_time(t, e, 0.0, settled),
        "model_settling_time": waves.settling_time(t, on_edges, 0.0, model_settled),
        "overshoot": waves.overshoot(t, e, 0.0, settled),
        "model_overshoot": waves.overshoot(t, on_edges, 0.0, model_settled),
        "window": window,
        "transistor": (t, e), "model": (t_model, e_model), "fitted_model": runs[factor][:2],
    }


def figures(result):
    """(name, value) pairs of a comparison, in the units the bench prints."""
    return [
        ("model_error_pct", result["model_error"] * 100),
        ("model_rms_pct", result["rms_share"] * 100),
        ("model_crossing_pct", result["crossing_difference"] * 100),
        ("model_gain_pct", result["gain_figure"] * 100),
        ("model_gain_fit", result["gain_fit"]),
        ("settled_phase_ps", result["settled_phase"] * 1e12),
        ("model_settled_phase_ps", result["model_settled_phase"] * 1e12),
        ("crossing_10pct_us", result["crossing_time"] * 1e6),
        ("model_crossing_10pct_us", result["model_crossing_time"] * 1e6),
        ("settling_10pct_us", result["settling_time"] * 1e6),
        ("model_settling_10pct_us", result["model_settling_time"] * 1e6),
        ("overshoot_pct", result["overshoot"] * 100),
        ("model_overshoot_pct", result["model_overshoot"] * 100),
    ]
