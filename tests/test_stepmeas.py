"""Tests of the model's agreement with the settling run."""

import numpy as np
import pytest

from pll import stepmeas

PERIOD = 4e-9
EDGES = 4e-9 + PERIOD * np.arange(40)
# a damped step response, 50 ps at the start and largest at -480 ps
RESPONSE = 1e-12 * (50 - 530 * np.sin(np.arange(40) / 6) * np.exp(-np.arange(40) / 12))


def test_phase_errors_of_known_edges():
    print("feedback 30 ps late, then 20 ps early")
    reference = EDGES[:4]
    feedback = reference + np.array([30e-12, 30e-12, -20e-12, -20e-12])
    edges, errors = stepmeas.phase_errors(reference, feedback, PERIOD)
    assert np.allclose(edges, reference)
    assert np.allclose(errors, [30e-12, 30e-12, -20e-12, -20e-12])
    print("swapped inputs flip the sign")
    _, swapped = stepmeas.phase_errors(feedback, reference, PERIOD)
    assert np.allclose(swapped, [-30e-12, -30e-12, 20e-12, 20e-12])


def test_phase_errors_leave_out_far_edges():
    reference = EDGES[:4]
    feedback = np.array([reference[0] + 10e-12, reference[3] - 5e-12])
    edges, errors = stepmeas.phase_errors(reference, feedback, PERIOD)
    assert len(edges) == 2
    assert np.allclose(errors, [10e-12, -5e-12])
    with pytest.raises(stepmeas.StepError):
        stepmeas.phase_errors(reference[:1], feedback, PERIOD)


def test_agreement_of_known_difference():
    print("a 24 ps difference on a 480 ps response is 5 %")
    largest = np.max(np.abs(RESPONSE))
    model = RESPONSE.copy()
    model[7] += 0.05 * largest
    assert stepmeas.step_error_pct(EDGES, RESPONSE, EDGES, model) == pytest.approx(5.0, rel=1e-9)
    print("either series may hold the larger values")
    assert stepmeas.step_error_pct(EDGES, RESPONSE, EDGES, RESPONSE) == 0.0


def test_agreement_catches_a_factor_of_two_and_a_sign():
    assert stepmeas.step_error_pct(EDGES, RESPONSE, EDGES, 2 * RESPONSE) == pytest.approx(100.0)
    assert stepmeas.step_error_pct(EDGES, RESPONSE, EDGES, -RESPONSE) == pytest.approx(200.0)
    print("the run's own largest error is the scale, so halving the model reads 50 %")
    assert stepmeas.step_error_pct(EDGES, RESPONSE, EDGES, RESPONSE / 2) == pytest.approx(50.0)
    assert stepmeas.step_error_pct(EDGES, 2 * RESPONSE, EDGES, RESPONSE) == pytest.approx(50.0)


def test_agreement_rejects_unequal_or_garbled_series():
    with pytest.raises(stepmeas.StepError):
        stepmeas.step_error_pct(EDGES, RESPONSE, EDGES[:-1], RESPONSE[:-1])
    with pytest.raises(stepmeas.StepError):
        stepmeas.step_error_pct(EDGES[:-1], RESPONSE[:-1], EDGES, RESPONSE)
    with pytest.raises(stepmeas.StepError):
        stepmeas.step_error_pct(EDGES, RESPONSE, EDGES + PERIOD, RESPONSE)
    with pytest.raises(stepmeas.StepError):
        stepmeas.step_error_pct(EDGES, RESPONSE, EDGES, np.where(EDGES > 0.1e-6, np.nan, RESPONSE))
    with pytest.raises(stepmeas.StepError):
        stepmeas.step_error_pct(EDGES, RESPONSE, EDGES[::-1], RESPONSE)
    with pytest.raises(stepmeas.StepError):
        stepmeas.step_error_pct(EDGES, np.zeros(40), EDGES, RESPONSE)
    with pytest.raises(stepmeas.StepError):
        stepmeas.step_error_pct([], [], [], [])


def test_window_keeps_the_run_span():
    edges, errors = stepmeas.window(EDGES, RESPONSE, EDGES[3], EDGES[9], PERIOD)
    assert np.allclose(edges, EDGES[3:10])
    assert np.allclose(errors, RESPONSE[3:10])
