import numpy as np
import pytest

from noscal7 import measure, model
from noscal7.model import agreement, from_release

F_REF = 250e6


def release_state(parameters, step, frequency_error=0.0, band=4, code=27, n=16):
    vctrl = model.lock_vctrl(parameters, band, n + frequency_error / F_REF)
    return {"band": band, "code": code, "n": n, "vctrl": vctrl, "c1": vctrl, "frequency_error_hz": frequency_error,
            "phase_error_s": step, "time_s": 1.3e-9}


def test_release_places_the_first_edges():
    parameters = model.design_point()
    state = release_state(parameters, 50e-12)
    first = 1.95e-9
    loop = from_release(parameters, state, first)
    trace = loop.advance(first + 0.3e-9)
    assert trace.reference[0] == pytest.approx(first, abs=1e-15)
    assert trace.divider[0] - trace.reference[0] == pytest.approx(50e-12, abs=0.05e-12)


def test_model_agrees_with_its_own_history():
    parameters = model.design_point()
    state = release_state(parameters, 40e-12, frequency_error=0.2e6)
    first = 1.95e-9
    run = from_release(parameters, state, first)
    trace = run.advance(first + 300.5 / F_REF)
    errors = measure.phase_error(trace.reference, trace.divider, period=1 / F_REF)
    history = {"reference_s": trace.reference, "error_s": errors}
    model_errors, percent = agreement(parameters, state, history)
    assert percent < 0.1
    assert model_errors[0] == pytest.approx(40e-12, abs=0.05e-12)
    assert np.abs(errors).max() > 20e-12


def test_opposite_step_disagrees():
    parameters = model.design_point()
    state = release_state(parameters, 40e-12)
    first = 1.95e-9
    trace = from_release(parameters, state, first).advance(first + 100.5 / F_REF)
    errors = measure.phase_error(trace.reference, trace.divider, period=1 / F_REF)
    flipped = {"reference_s": trace.reference, "error_s": -errors}
    _, percent = agreement(parameters, state, flipped)
    assert percent == pytest.approx(200, abs=2)


def test_divider_edge_before_the_release_fails():
    parameters = model.design_point()
    state = release_state(parameters, -0.7e-9)
    with pytest.raises(ValueError):
        from_release(parameters, state, 1.35e-9)
