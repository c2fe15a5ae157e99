"""Model bench: the loop model at one corner, calibrated and relocked by the controller RTL."""

import math

import numpy as np

from noscal7 import characterise, controller, jitter, loop, measure, model

FIXED_CODE = 24
BANDWIDTH_N = (12, 16)


def parameters_at(corner, lock_band=None):
    """Characterise the blocks at the corner, print what the model takes from them and keep a copy in the run."""
    parameters = characterise.characterise(corner, lock_band)
    for line in characterise.figures(parameters):
        print(line)
    for note in parameters.notes:
        print(f"note: {note}")
    parameters.to_json(corner.folder / "parameters.json")
    return parameters


def calibrated_bandwidth(parameters, n, folder):
    """Band search and gain calibration by the controller at N, then the -3 dB bandwidth at its code."""
    result = controller.run_calibration(parameters, n, "cal", folder / f"calibration_n{n}")
    print(f"cal_n{n}_band = {result['band']}")
    print(f"cal_n{n}_d = {result['d']}")
    print(f"cal_n{n}_code = {result['code']}")
    print(f"cal_n{n}_fail = {int(result['cal_fail'])}")
    if result["lock_time_s"] is not None:
        print(f"cal_n{n}_lock_us = {result['lock_time_s'] * 1e6:.3f}")
    if result["cal_fail"] or not result["locked"]:
        print(f"note: no calibrated bandwidth at N = {n}, the calibration failed or the loop did not lock")
        return result, None

    vctrl = model.lock_vctrl(parameters, result["band"], n)
    at_lock, secant = model.gain_slopes(parameters, result["band"], n, loop.TEST_CODE)
    print(f"cal_n{n}_lock_offset_mv = {(vctrl - parameters.vcm) * 1e3:.2f}")
    print(f"cal_n{n}_kvco_lock_ghz_per_v = {at_lock / 1e9:.3f}")
    print(f"cal_n{n}_kvco_secant_ghz_per_v = {secant / 1e9:.3f}")

    gain_db = model.closed_loop_response(parameters, result["band"], result["code"], n)
    for frequency, gain in zip(model.DEFAULT_FREQUENCIES, gain_db):
        print(f"response_n{n}_{frequency / 1e6:07.3f}mhz_db = {gain:.3f}")
    bandwidth = model.bandwidth_3db(model.DEFAULT_FREQUENCIES, gain_db)
    print(f"bw_n{n}_mhz = {bandwidth / 1e6:.3f}")
    return result, bandwidth


def fixed_phase_margin(parameters, bands):
    """Worst phase margin at the fixed code over the bands that the search picked at each N."""
    margins = []
    for n, band in bands.items():
        margin, crossover = model.phase_margin(parameters, band, FIXED_CODE, n)
        print(f"pm_fixed_n{n}_deg = {margin:.2f}")
        print(f"pm_fixed_n{n}_crossover_mhz = {crossover / 1e6:.3f}")
        margins.append(margin)
    print(f"pm_fixed_deg = {min(margins):.2f}")


def relock(parameters, folder):
    """Lock at N = 12, write N = 16 and time the relock, printing when each phase of the sequence starts."""
    result = controller.run_relock(parameters, folder / "relock", n_from=12, n_to=16)
    for index, entry in enumerate(result["phases"]):
        print(f"relock_phase_{index:02d}_{entry['phase']}_us = {entry['start_s'] * 1e6:.3f}")
    print(f"relock_band = {result['band']}")
    print(f"relock_code = {result['code']}")
    if result["relock_s"] is None:
        print("note: the loop did not relock at N = 16")
        return
    print(f"relock_us = {result['relock_s'] * 1e6:.3f}")


def run(corner):
    parameters = parameters_at(corner)
    bands = {}
    for n in BANDWIDTH_N:
        result, _ = calibrated_bandwidth(parameters, n, corner.folder)
        bands[n] = result["band"]
    fixed_phase_margin(parameters, bands)
    relock(parameters, corner.folder)
    try:
        jitter.estimate(corner, parameters)
    except (jitter.JitterFailed, ValueError) as error:
        print(f"note: no jitter estimate: {error}")
    print(f"model_bench_cpu_s = {loop.cpu_seconds():.0f}")
    return parameters


def from_release(parameters, state, first_reference):
    """A model in the transistor run's release state: same band, code and N, the vctrl that gives the same
    free-running frequency on the model's curve, the same C1 offset, and the first reference and divider edges at
    the same instants."""
    period = 1 / parameters.f_ref
    n = state["n"]
    frequency = n * parameters.f_ref + state["frequency_error_hz"]
    vctrl = model.lock_vctrl(parameters, state["band"], frequency / parameters.f_ref)
    loop = model.LoopModel(parameters, vctrl=vctrl, c1=vctrl + state["c1"] - state["vctrl"], time=state["time_s"])
    loop.band, loop.code, loop.n = state["band"], state["code"], n

    # Reference edge k of the model falls on the transistor run's edge
    index = math.ceil((state["time_s"] - parameters.refbuf_delay) / period)
    offset = first_reference - index * period - parameters.refbuf_delay
    loop.reference_offset = lambda _nominal: offset
    loop.next_reference = index

    # Ring phase so that the first divider edge comes the same phase error after it
    crossing = first_reference + state["phase_error_s"] - loop._output_delay
    if crossing <= state["time_s"]:
        raise ValueError("the first divider edge lies too close to the release to place the ring phase")
    loop.phase = n - frequency * (crossing - state["time_s"])
    loop.next_divide = float(n)
    loop.next_toggle = 8.0 * math.floor(loop.phase / 8) + 8.0
    return loop


def agreement(parameters, state, history):
    """The model's phase-step response from the release state, against the transistor run's, edge by edge."""
    reference = np.asarray(history["reference_s"], dtype=float)
    transistor = np.asarray(history["error_s"], dtype=float)
    loop = from_release(parameters, state, reference[0])
    trace = loop.advance(reference[-1] + 0.5 / parameters.f_ref)
    errors = measure.phase_error(trace.reference, trace.divider, period=1 / parameters.f_ref)
    if not np.allclose(trace.reference[:reference.size], reference, atol=1e-13, rtol=0):
        raise ValueError("the model's reference edges do not fall on the transistor run's")
    return errors[:reference.size], measure.agreement_pct(transistor, errors, step=transistor[0])
