"""Agreement of the model's phase-step response with the settling run's."""

import numpy as np

from pll import loopmeas


class StepError(ValueError):
    pass


def _series(name, edges, errors):
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if edges.ndim != 1 or edges.shape != errors.shape:
        raise StepError(f"{name}: edges and errors must be equal one-dimensional arrays")
    if edges.size < 2:
        raise StepError(f"{name}: only {edges.size} compared cycles")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(errors))):
        raise StepError(f"{name}: an edge time or phase error is not finite")
    if np.any(np.diff(edges) <= 0):
        raise StepError(f"{name}: edge times do not rise")
    return edges, errors


def phase_errors(reference, feedback, period):
    """Feedback edge minus the nearest reference edge, one value a reference edge.

    A reference edge with no feedback edge within half a period is left out, as the
    settling run's measurement leaves it out.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 2:
        raise StepError(f"too few edges: {reference.size} reference, {feedback.size} feedback")
    edges, errors = loopmeas.nearest_pairs(reference, feedback, period)
    if edges.size < 2:
        raise StepError("fewer than two reference edges have a feedback edge within half a period")
    return edges, errors


def step_error_pct(run_edges, run_errors, model_edges, model_errors, tolerance=20e-12):
    """Largest difference of the two responses over the run's largest error, in percent.

    Both series must hold the same reference edges, each pair within tolerance (s).
    """
    run_edges, run_errors = _series("settling run", run_edges, run_errors)
    model_edges, model_errors = _series("model", model_edges, model_errors)
    if run_edges.size != model_edges.size:
        raise StepError(f"the settling run has {run_edges.size} compared cycles and the model {model_edges.size}")
    apart = np.max(np.abs(run_edges - model_edges))
    if apart > tolerance:
        raise StepError(f"reference edges of the two runs lie up to {apart * 1e12:.1f} ps apart")
    largest = np.max(np.abs(run_errors))
    if not largest > 0:
        raise StepError("the settling run's phase error is zero throughout")
    return float(100 * np.max(np.abs(model_errors - run_errors)) / largest)


def window(edges, errors, first, last, period):
    """The cycles whose edges lie within half a period of first to last."""
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    keep = (edges > first - period / 2) & (edges < last + period / 2)
    return edges[keep], errors[keep]
