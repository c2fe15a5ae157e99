import itertools
import json
import math

import numpy as np
import pytest

from noscal7.model import (
    pump_current,
    DEFAULT_FREQUENCIES,
    Band,
    LoopModel,
    Parameters,
    band_for,
    gain_slopes,
    bandwidth_3db,
    closed_loop_response,
    curve,
    design_point,
    kvco,
    lock_vctrl,
    open_loop_gain,
    phase_margin,
    smooth_curve,
)

F_REF = 250e6
T_REF = 1 / F_REF


def flat_pump(parameters, unit):
    """Pump tables with no vctrl dependence and no leak, so the filter sees exact steps."""
    codes = np.asarray(parameters.pump_codes)
    table = np.outer(codes * unit, np.ones(len(parameters.pump_vctrl)))
    return dict(pump_up=table, pump_dn=table.copy(), leak=0.0)


def linear_band(f_centre, slope, vcm=0.35):
    vctrl = np.linspace(0.0, 0.7, 15)
    return Band(vctrl, f_centre + slope * (vctrl - vcm))


# bandwidth_3db

def second_order(frequencies, natural, damping):
    s = 2j * np.pi * frequencies
    omega = 2 * np.pi * natural
    response = (2 * damping * omega * s + omega ** 2) / (s ** 2 + 2 * damping * omega * s + omega ** 2)
    return 20 * np.log10(np.abs(response))


@pytest.mark.parametrize("damping", [0.5, 0.9])
def test_bandwidth_of_type_two_response(damping):
    # |H| of the type-II closed loop falls through -3 dB at wn sqrt(1 + 2z^2 + sqrt((1 + 2z^2)^2 + 1))
    natural = 4e6
    expected = natural * math.sqrt(1 + 2 * damping ** 2 + math.sqrt((1 + 2 * damping ** 2) ** 2 + 1))
    frequencies = np.geomspace(1e5, 1e8, 300)
    gain = second_order(frequencies, natural, damping)
    assert gain.max() > 0.5
    assert bandwidth_3db(frequencies, gain) == pytest.approx(expected, rel=2e-3)


def test_bandwidth_takes_the_crossing_above_the_peak():
    # A dip below -3 dB ahead of the peak is not the bandwidth
    frequencies = np.array([1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 8e6])
    gain = np.array([0.0, -3.5, 0.0, 2.0, 0.0, -2.0, -4.0])
    assert bandwidth_3db(frequencies, gain) == pytest.approx(6e6 * (8 / 6) ** 0.5, rel=1e-9)


def test_bandwidth_rejects_garbled_input():
    frequencies = np.geomspace(1e5, 1e8, 50)
    gain = second_order(frequencies, 4e6, 0.7)
    with pytest.raises(ValueError):
        bandwidth_3db(frequencies, np.where(np.arange(50) == 20, np.nan, gain))
    with pytest.raises(ValueError):
        bandwidth_3db(frequencies[::-1], gain[::-1])
    with pytest.raises(ValueError):
        bandwidth_3db(frequencies[:10], gain[:10])
    with pytest.raises(ValueError):
        bandwidth_3db(frequencies, gain[:-1])
    with pytest.raises(ValueError):
        bandwidth_3db([1e6], [0.0])


# Loop filter

def test_filter_follows_the_exact_step_response():
    # Hold open, UP forced at 10 x 2 uA: the charge ramps while vctrl - C1 settles through R1 Cs
    parameters = design_point(**flat_pump(design_point(), 2e-6))
    model = LoopModel(parameters, vctrl=0.2, c1=0.2)
    model.ovr_en, model.ovr_up, model.code = True, True, 10
    trace = model.advance(40e-9)

    current, r1, c1, c2 = 20e-6, parameters.r1, parameters.c1, parameters.c2
    series = c1 * c2 / (c1 + c2)
    time = trace.reference
    difference = current * r1 * series / c2 * (1 - np.exp(-time / (r1 * series)))
    vctrl = 0.2 + (current * time + c1 * difference) / (c1 + c2)
    node = vctrl - difference
    assert time.size == 10
    assert np.max(np.abs(trace.vctrl - vctrl)) < 1e-9
    assert np.max(np.abs(trace.c1 - node)) < 1e-9
    assert trace.vctrl[-1] - 0.2 == pytest.approx(0.0382, abs=2e-4)


def test_hold_pulls_c1_to_vcm():
    # Pump idle, hold closed, both nodes 50 mV low and the buffer unlimited: compared with RK4 at 1 ps
    parameters = design_point(vcm_current_limit=1.0, **flat_pump(design_point(), 1e-6))
    model = LoopModel(parameters, vctrl=0.30, c1=0.30)
    model.hold = True
    trace = model.advance(12e-9)

    r1, c1, c2, r_hold, vcm = parameters.r1, parameters.c1, parameters.c2, parameters.r_hold, parameters.vcm

    def slope(state):
        v2, v1 = state
        through = (v2 - v1) / r1
        return np.array([-through / c2, (through + (vcm - v1) / r_hold) / c1])

    state, step, time, expected = np.array([0.30, 0.30]), 1e-12, 0.0, []
    for edge in trace.reference:
        while time < edge - step / 2:
            k1 = slope(state)
            k2 = slope(state + step / 2 * k1)
            k3 = slope(state + step / 2 * k2)
            k4 = slope(state + step * k3)
            state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            time += step
        expected.append(state.copy())
    expected = np.array(expected)
    assert np.max(np.abs(trace.vctrl - expected[:, 0])) < 1e-7
    assert np.max(np.abs(trace.c1 - expected[:, 1])) < 1e-7
    assert trace.c1[-1] == pytest.approx(vcm, abs=2e-3)


def test_cold_start_slews_c1_at_the_buffer_limit():
    # vcm at once, so a buffer limited to 40 uA stays at its limit while C1 and C2 charge together
    parameters = design_point(vcm_settling=([0.0, 1e-6], [0.35, 0.35]), vcm_current_limit=40e-6)
    model = LoopModel.cold_start(parameters)
    assert model.vctrl == 0.0 and model.c1 == 0.0 and not model.ck_en
    trace = model.advance(600e-9)
    rate = parameters.vcm_current_limit / (parameters.c1 + parameters.c2)
    crossing = trace.reference[np.argmax(trace.c1 > 0.2)]
    assert crossing == pytest.approx(0.2 / rate, rel=0.03)
    assert trace.c1[-1] == pytest.approx(0.35, abs=1e-3)
    assert trace.divider.size == 0 and trace.fcnt.size == 0
    assert any("clamped" in note for note in model.notes)


# vcm auto-zero and the regulator

@pytest.mark.parametrize("azs, azh, level", [(0, 0, 0.38), (1, 0, 0.38), (1, 1, 0.38), (0, 1, 0.35)])
def test_hold_pulls_c1_to_vcm_and_the_offset_outside_hold(azs, azh, level):
    parameters = design_point(vcm_offset=0.03)
    model = LoopModel(parameters, vctrl=0.30, c1=0.30)
    model.hold, model.ovr_en, model.azs, model.azh = True, True, azs, azh
    trace = model.advance(40e-9)
    assert trace.c1[-1] == pytest.approx(level, abs=1e-5)


def free_running(step=0.0, hold=False, **changes):
    """Band 4 idle at vcm with no leak, vcm stepping at 100 ns; mean frequencies over 200 ns windows."""
    parameters = design_point(**flat_pump(design_point(), 1e-6), **changes)
    model = LoopModel(parameters)
    model.band, model.hold, model.ovr_en, model.code = 4, hold, True, 0
    model.vcm_steps = [(100e-9, step)] if step else []
    trace = model.advance(4.1e-6)
    edges = trace.fcnt
    windows = [(start, start + 200e-9) for start in (-100e-9, 0.0, 1.9e-6, 3.9e-6)]
    return parameters, [8 * (np.count_nonzero((edges >= a + 100e-9) & (edges < b + 100e-9)) - 1)
                        / np.ptp(edges[(edges >= a + 100e-9) & (edges < b + 100e-9)]) for a, b in windows[1:]]


def test_vcm_step_reaches_the_ring_through_the_regulator_filter():
    # 50 mV at G = 0.78 is 14.1 mV of vctrl, reached with the filter's 2 us
    parameters, (early, middle, late) = free_running(0.05)
    share = (1 - 0.78) / 0.78 * 0.05
    slope = kvco(parameters, 4, parameters.vcm)
    _, (base, _, _) = free_running()

    def mean(start):
        t = np.linspace(start, start + 200e-9, 201)
        return base + slope * share * np.mean(1 - np.exp(-t / 2e-6))

    assert early - base == pytest.approx(mean(0.0) - base, rel=0.05)
    assert middle - base == pytest.approx(mean(1.9e-6) - base, rel=0.02)
    assert late - base == pytest.approx(mean(3.9e-6) - base, rel=0.02)
    assert late - base > 80e6


def test_vcm_step_down_and_without_regulator_share():
    _, (base, _, _) = free_running()
    _, (_, _, down) = free_running(-0.05)
    _, (_, _, unity) = free_running(0.05, regulator_gain=1.0)
    assert down < base - 80e6
    assert unity == pytest.approx(base, rel=1e-6)


def test_hold_bypasses_the_regulator_filter():
    # In hold C1 follows the step within a few ns and the ring sees the regulator's share at once, while a held
    # buffer (azh) cancels the offset altogether
    parameters, (early, middle, late) = free_running(0.05, hold=True)
    grid, table = curve(parameters, 4)
    expected = np.interp(parameters.vcm + 0.05 / 0.78, grid, table)
    assert middle == pytest.approx(expected, rel=1e-4)
    assert late == pytest.approx(expected, rel=1e-4)
    assert early == pytest.approx(expected, rel=5e-3)
    counts = []
    for offset in (0.0, 0.05):
        model = LoopModel(design_point(vcm_offset=offset))
        model.band, model.hold, model.ovr_en, model.code, model.azh = 4, True, True, 0, 1
        counts.append(model.advance(1e-6).fcnt)
    assert np.array_equal(counts[0], counts[1])


@pytest.mark.parametrize("offset", [-0.05, 0.05])
def test_locked_start_with_an_offset_stays_locked(offset):
    parameters = design_point(vcm_offset=offset)
    band = band_for(parameters, 14)
    model = LoopModel.locked(parameters, band, 27, 14)
    assert model.vctrl == pytest.approx(lock_vctrl(parameters, band, 14) - 0.282 * offset, abs=2e-4)
    trace = model.advance(1e-6)
    error = trace.divider[: trace.reference.size] - trace.reference[: trace.divider.size]
    assert np.max(np.abs(error)) < 1e-12


def test_locked_start_with_a_vcm_step_pulls_vctrl_by_the_regulator_share():
    parameters = design_point()
    band = band_for(parameters, 14)
    model = LoopModel.locked(parameters, band, 27, 14, vcm_step=0.05, step_time=200e-9)
    before = model.advance(200e-9)
    after = model.advance(12e-6)
    error = after.divider[: after.reference.size] - after.reference[: after.divider.size]
    assert before.vctrl[-1] == pytest.approx(lock_vctrl(parameters, band, 14), abs=1e-4)
    assert after.vctrl[-1] - before.vctrl[-1] == pytest.approx(-0.05 * 0.22 / 0.78, rel=0.03)
    assert 1e-12 < np.max(np.abs(error)) < 100e-12


# Linear loop

def textbook_parameters(**changes):
    band = linear_band(14 * F_REF, 8e9)
    values = dict(bands={0: band}, ldo_poles=(), c2=1e-18, buffer_delay=0.0, divider_delay=0.0)
    values.update(flat_pump(design_point(), 1.5e-6))
    values.update(changes)
    return design_point(**values)


def test_phase_margin_of_a_textbook_type_two_loop():
    # Icp 45 uA, Kvco 8 GHz/V, N 14, R1 1.5 k, C1 62 p, C2 negligible. |A| = 1 is a quadratic in w^2, and
    # the margin is atan(wc/wz) less half a reference period of delay.
    parameters = textbook_parameters()
    gain = 45e-6 * 8e9 / (14 * 62e-12)
    zero = 1 / (1.5e3 * 62e-12)
    square = (gain ** 2 / zero ** 2 + math.sqrt(gain ** 4 / zero ** 4 + 4 * gain ** 2)) / 2
    crossover = math.sqrt(square) / (2 * math.pi)
    expected = math.degrees(math.atan(2 * math.pi * crossover / zero)) - 180 * crossover / F_REF

    margin, found = phase_margin(parameters, 0, 30, 14)
    assert found == pytest.approx(crossover, rel=1e-4)
    assert crossover == pytest.approx(6.357e6, rel=1e-3)
    assert margin == pytest.approx(expected, abs=0.05)
    assert margin == pytest.approx(70.36, abs=0.05)


def test_phase_margin_loses_the_ldo_pole_and_the_delays():
    plain, crossover = phase_margin(textbook_parameters(), 0, 30, 14)
    delayed, _ = phase_margin(textbook_parameters(buffer_delay=50e-12, divider_delay=150e-12), 0, 30, 14)
    assert plain - delayed == pytest.approx(360 * crossover * 200e-12, rel=1e-3)
    slowed, moved = phase_margin(textbook_parameters(ldo_poles=(100e6,)), 0, 30, 14)
    assert plain - slowed == pytest.approx(math.degrees(math.atan(moved / 100e6)), abs=0.05)


def test_open_loop_gain_scales_with_code_and_n():
    parameters = textbook_parameters()
    base = open_loop_gain(parameters, 0, 30, 14, [5e6])[0]
    assert open_loop_gain(parameters, 0, 15, 14, [5e6])[0] == pytest.approx(base / 2)
    assert abs(open_loop_gain(parameters, 0, 30, 7, [5e6])[0]) == pytest.approx(2 * abs(base), rel=0.01)


def test_design_point_tuning():
    parameters = design_point()
    band = band_for(parameters, 14)
    vctrl = lock_vctrl(parameters, band, 14)
    assert abs(vctrl - 0.35) < 0.02
    assert kvco(parameters, band, vctrl) == pytest.approx(8e9, rel=0.05)
    assert kvco(design_point(kvco_scale=0.55), band, 0.35) == pytest.approx(0.55 * kvco(parameters, band, 0.35))
    with pytest.raises(ValueError):
        lock_vctrl(parameters, 31, 16)
    with pytest.raises(ValueError):
        lock_vctrl(parameters, 32, 16)
    with pytest.raises(TypeError):
        design_point(kvco_gain=2)


# Tuning curve between its measured points

def measured_points(vcm=0.35):
    """Seven points 40 mV apart on a curve whose segments beside vcm differ by 24%, a little more than at ss, -40 C."""
    vctrl = vcm + np.array([-0.12, -0.08, -0.04, 0.0, 0.04, 0.08, 0.12])
    offset = vctrl - vcm
    return vctrl, 4e9 + 13.5e9 * offset - 40e9 * offset ** 2


def slope(grid, frequency, vctrl, step=1e-3):
    return (np.interp(vctrl + step, grid, frequency) - np.interp(vctrl - step, grid, frequency)) / (2 * step)


def test_smooth_curve_keeps_kvco_continuous_across_a_measured_point():
    vctrl, frequency = measured_points()
    grid, smooth = smooth_curve(vctrl, frequency)
    assert np.allclose(np.interp(vctrl, grid, smooth), frequency, rtol=0, atol=1.0)
    # The true slope at vcm is 13.5 GHz/V; straight segments give 15.1 below and 11.9 above
    assert slope(vctrl, frequency, 0.347) == pytest.approx(15.1e9, rel=0.01)
    assert slope(vctrl, frequency, 0.353) == pytest.approx(11.9e9, rel=0.01)
    assert slope(grid, smooth, 0.347) == pytest.approx(13.5e9 + 2 * 40e9 * 0.003, rel=0.005)
    assert slope(grid, smooth, 0.353) == pytest.approx(13.5e9 - 2 * 40e9 * 0.003, rel=0.005)


def test_smooth_curve_is_exact_on_a_line_and_rises_where_the_points_rise():
    vctrl = np.linspace(0.23, 0.47, 7)
    grid, smooth = smooth_curve(vctrl, 3e9 + 8e9 * (vctrl - 0.35))
    assert np.allclose(smooth, 3e9 + 8e9 * (grid - 0.35), rtol=1e-12)
    assert np.max(np.diff(grid)) <= 1e-3 + 1e-12
    # A curve that flattens into dropout stays monotone, with no overshoot above its top point
    frequency = np.array([2.0, 2.9, 3.6, 4.0, 4.2, 4.25, 4.26]) * 1e9
    grid, smooth = smooth_curve(vctrl, frequency)
    assert np.all(np.diff(smooth) > 0)
    assert smooth.max() == frequency[-1]


def test_model_locks_on_the_smooth_curve():
    vctrl, frequency = measured_points()
    parameters = design_point(bands={0: Band(vctrl, frequency)})
    assert lock_vctrl(parameters, 0, 16) == pytest.approx(0.35, abs=1e-9)
    assert kvco(parameters, 0, 0.35) == pytest.approx(13.5e9, rel=0.005)


def test_gain_slopes_take_the_lock_point_and_the_test_swing():
    # Pump 20 uA at code 24 into 1.5 kOhm and 25 Ohm: the swing is +/- 30.5 mV about vcm
    vctrl, frequency = measured_points()
    parameters = design_point(bands={0: Band(vctrl, frequency + 0.1e9)}, **flat_pump(design_point(), 20e-6 / 24))
    at_lock, secant = gain_slopes(parameters, 0, 16, 24)
    # The ring is 100 MHz fast at vcm, so the loop locks 7.5 mV below it, where the curve is steeper
    below = 0.35 + (13.5 - math.sqrt(13.5 ** 2 + 4 * 40 * 0.1)) / (2 * 40)
    assert lock_vctrl(parameters, 0, 16) == pytest.approx(below, abs=2e-5)
    assert at_lock == pytest.approx(13.5e9 - 2 * 40e9 * (below - 0.35), rel=0.005)
    assert secant == pytest.approx(13.5e9, rel=0.005)
    assert at_lock > secant
    with pytest.raises(ValueError):
        gain_slopes(parameters, 1, 16, 24)


def test_smooth_curve_rejects_garbled_points():
    vctrl, frequency = measured_points()
    with pytest.raises(ValueError):
        smooth_curve(vctrl[::-1], frequency[::-1])
    with pytest.raises(ValueError):
        smooth_curve(vctrl, np.where(np.arange(7) == 3, np.nan, frequency))
    with pytest.raises(ValueError):
        smooth_curve(vctrl[:1], frequency[:1])


# Closed loop in the time domain

@pytest.fixture(scope="module")
def response_n14():
    parameters = design_point()
    band = band_for(parameters, 14)
    return parameters, band, closed_loop_response(parameters, band, 27, 14)


def test_time_domain_bandwidth_agrees_with_the_linear_loop(response_n14):
    parameters, band, gain = response_n14
    frequencies = np.geomspace(1e5, 1e8, 2000)
    loop = open_loop_gain(parameters, band, 27, 14, frequencies)
    linear = bandwidth_3db(frequencies, 20 * np.log10(np.abs(loop / (1 + loop))))
    measured = bandwidth_3db(DEFAULT_FREQUENCIES, gain)
    assert measured == pytest.approx(linear, rel=0.10)
    assert 7.5e6 < measured < 12.5e6


def test_time_domain_response_follows_the_unsampled_loop(response_n14):
    # Without the half-period sampling delay the linear loop matches the edge model closely
    parameters, band, gain = response_n14
    loop = open_loop_gain(parameters, band, 27, 14, DEFAULT_FREQUENCIES, sampling_delay=False)
    linear = 20 * np.log10(np.abs(loop / (1 + loop)))
    assert np.max(np.abs(gain - linear)[DEFAULT_FREQUENCIES <= 25e6]) < 0.3
    assert gain[:3].max() > 1.0


def phase_step(step):
    parameters = design_point()
    band = band_for(parameters, 16)
    model = LoopModel.locked(parameters, band, 31, 16)
    before = model.advance(200e-9)
    model.reference_offset = lambda t: step if t > 199e-9 else 0.0
    after = model.advance(2.2e-6)
    error = after.divider[: after.reference.size] - after.reference[: after.divider.size]
    return before, after, error


def test_reference_leading_charges_vctrl_and_the_error_decays():
    before, after, error = phase_step(-50e-12)
    assert abs(before.divider[-1] - before.reference[-1]) < 0.2e-12
    assert error[0] == pytest.approx(50e-12, abs=1e-12)
    assert after.vctrl[1] > before.vctrl[-1] + 1e-4
    assert np.min(np.diff(after.divider[:6])) < T_REF - 1e-12
    assert np.all(np.abs(error[-50:]) < 0.5e-12)


def test_reference_lagging_discharges_vctrl():
    before, after, error = phase_step(50e-12)
    assert error[0] == pytest.approx(-50e-12, abs=1e-12)
    assert after.vctrl[1] < before.vctrl[-1] - 1e-4
    assert np.max(np.diff(after.divider[:6])) > T_REF + 1e-12
    assert np.all(np.abs(error[-50:]) < 0.5e-12)


# Divider and counter tap

@pytest.mark.parametrize("n", [12, 16])
def test_fcnt_counts_f_over_8_in_lock(n):
    parameters = design_point()
    model = LoopModel.locked(parameters, band_for(parameters, n), 27, n)
    model.advance(100e-9)
    trace = model.advance(1.1e-6)
    assert trace.fcnt.size == pytest.approx(n * F_REF * 1e-6 / 8, abs=1)
    assert np.diff(trace.divider) == pytest.approx(T_REF, abs=1e-12)


def test_fcnt_counts_a_free_running_ring():
    # Held at vcm with the pump idle, band 20 runs at its mid-rail frequency
    parameters = design_point()
    model = LoopModel(parameters)
    model.band, model.hold, model.ovr_en, model.code = 20, True, True, 0
    trace = model.advance(2e-6)
    frequency = np.interp(parameters.vcm, parameters.bands[20].vctrl, parameters.bands[20].frequency)
    assert frequency < 2.2e9
    assert trace.fcnt.size == pytest.approx(frequency * 2e-6 / 8, abs=1)
    assert np.diff(trace.divider) == pytest.approx(16 / frequency, rel=1e-6)


def test_ck_en_low_holds_divider_and_fcnt():
    parameters = design_point()
    model = LoopModel(parameters)
    model.hold, model.ovr_en = True, True
    first = model.advance(100e-9)
    model.ck_en = False
    held = model.advance(200e-9)
    model.ck_en = True
    resumed = model.advance(300e-9)
    assert first.fcnt.size > 20 and resumed.fcnt.size > 20
    assert held.divider.size == 0 and held.fcnt.size == 0
    assert resumed.fcnt.size == pytest.approx(first.fcnt.size, abs=1)


# Parameter files

def test_json_round_trip(tmp_path):
    parameters = design_point(notes=["round trip"])
    path = tmp_path / "tt.json"
    parameters.to_json(path)
    again = Parameters.from_json(path)
    assert again.notes == ["round trip"]
    assert sorted(again.bands) == list(range(32))
    assert np.array_equal(again.bands[7].frequency, parameters.bands[7].frequency)
    assert np.array_equal(again.pump_up, parameters.pump_up)
    assert again.ldo_poles == parameters.ldo_poles
    for name in ("vdd", "f_ref", "r1", "c1", "c2", "reset_pulse", "divider_delay", "leak"):
        assert getattr(again, name) == getattr(parameters, name)
    assert phase_margin(again, 6, 24, 14) == phase_margin(parameters, 6, 24, 14)


def test_garbled_parameter_files_raise(tmp_path):
    path = tmp_path / "tt.json"
    design_point().to_json(path)
    record = json.loads(path.read_text())

    with pytest.raises(ValueError, match="missing.json"):
        Parameters.from_json(tmp_path / "missing.json")

    broken = tmp_path / "broken.json"
    broken.write_text(path.read_text()[:-200])
    with pytest.raises(ValueError, match="broken.json"):
        Parameters.from_json(broken)

    for change in ({"c1": "62p"}, {"pump_up": [[1.0, 2.0]]}, {"bands": {}}, {"r1": -1.0}, {"extra": 1}):
        garbled = dict(record, **change)
        target = tmp_path / "garbled.json"
        target.write_text(json.dumps(garbled))
        with pytest.raises(ValueError, match="garbled.json"):
            Parameters.from_json(target)

    for change in ({"regulator_gain": 1.5}, {"vcm_filter": 0.0}, {"vcm_offset": "50m"}, {"vcm_offset": True}):
        garbled = dict(record, **change)
        target.write_text(json.dumps(garbled))
        with pytest.raises(ValueError, match=next(iter(change))):
            Parameters.from_json(target)

    del record["ldo_poles"]
    target.write_text(json.dumps(record))
    with pytest.raises(ValueError, match="ldo_poles"):
        Parameters.from_json(target)


def test_parameter_files_from_before_the_auto_zero(tmp_path):
    path = tmp_path / "tt.json"
    design_point(vcm_offset=0.04, regulator_gain=0.8, vcm_filter=1e-6).to_json(path)
    again = Parameters.from_json(path)
    assert (again.vcm_offset, again.regulator_gain, again.vcm_filter) == (0.04, 0.8, 1e-6)
    record = json.loads(path.read_text())
    for name in ("vcm_offset", "regulator_gain", "vcm_filter"):
        del record[name]
    path.write_text(json.dumps(record))
    again = Parameters.from_json(path)
    assert (again.vcm_offset, again.regulator_gain, again.vcm_filter) == (0.0, 0.78, 2e-6)


# Detector and pump

def static_error(**changes):
    parameters = design_point(**changes)
    model = LoopModel.locked(parameters, band_for(parameters, 14), 27, 14)
    model.advance(3e-6)
    trace = model.advance(3.2e-6)
    return np.mean(trace.divider[: trace.reference.size] - trace.reference[: trace.divider.size])


def test_pump_mismatch_sets_the_static_phase_error():
    # In lock the charges balance, so the divider lags by t_reset (Idn/Iup - 1) or leads by t_reset (Iup/Idn - 1)
    base = design_point()
    pump = flat_pump(base, 1.65e-6)
    strong_dn = static_error(**dict(pump, pump_dn=pump["pump_dn"] * 1.1))
    strong_up = static_error(**dict(pump, pump_up=pump["pump_up"] * 1.1))
    assert strong_dn == pytest.approx(60e-12 * 0.1, abs=0.1e-12)
    assert strong_up == pytest.approx(-60e-12 * 0.1, abs=0.1e-12)


def test_wider_up_pulse_makes_the_divider_lead():
    # The charges balance when the divider leads by the extra UP width, and a narrower UP makes it lag
    pump = flat_pump(design_point(), 1.65e-6)
    assert static_error(**dict(pump, up_width_offset=4e-12)) == pytest.approx(-4e-12, abs=0.1e-12)
    assert static_error(**dict(pump, up_width_offset=-3e-12)) == pytest.approx(3e-12, abs=0.1e-12)


def test_leak_makes_the_divider_lead():
    # A leak charging vctrl is cancelled by a longer DN pulse, leak T / Idn
    pump = flat_pump(design_point(), 1.65e-6)
    error = static_error(**dict(pump, leak=100e-9))
    assert error == pytest.approx(-100e-9 * T_REF / (27 * 1.65e-6), abs=0.1e-12)
    assert static_error(**dict(pump, leak=100e-9, up_dn_skew=-10e-12)) == pytest.approx(error, abs=0.1e-12)


def test_override_drives_r1_against_held_c1():
    # Test code 24 each way: vctrl sits I R1 from vcm, and C1 I r_hold the other way
    parameters = design_point(**flat_pump(design_point(), 1.65e-6))
    model = LoopModel(parameters)
    model.hold, model.ovr_en, model.code = True, True, 24
    current = 24 * 1.65e-6
    for up, sign in ((True, 1), (False, -1)):
        model.ovr_up = up
        trace = model.advance(model.time + 200e-9)
        assert trace.vctrl[-1] - 0.35 == pytest.approx(sign * current * (1.5e3 + 25), abs=1e-5)
        assert trace.c1[-1] - 0.35 == pytest.approx(sign * current * 25, abs=1e-5)
        band = parameters.bands[model.band]
        ring = np.interp(trace.vctrl[-1], band.vctrl, band.frequency)
        assert np.diff(trace.divider[-10:]) == pytest.approx(16 / ring, rel=1e-6)


def test_pump_code_zero_is_off_and_codes_beyond_the_table_fail():
    parameters = design_point()
    assert pump_current(parameters, 0, parameters.vcm) == (0.0, 0.0)
    up, dn = pump_current(parameters, 27, parameters.vcm)
    assert up > 40e-6 and dn > 40e-6
    with pytest.raises(ValueError):
        pump_current(parameters, 64, parameters.vcm)


# Fractional mode hooks

def test_fractional_mode_doubles_r1_in_the_override_swing():
    parameters = design_point(r1_frac=3.0e3, **flat_pump(design_point(), 1.65e-6))
    model = LoopModel(parameters)
    model.hold, model.ovr_en, model.code, model.frac_mode = True, True, 12, True
    for up, sign in ((True, 1), (False, -1)):
        model.ovr_up = up
        trace = model.advance(model.time + 200e-9)
        assert trace.vctrl[-1] - 0.35 == pytest.approx(sign * 12 * 1.65e-6 * (3.0e3 + 25), abs=1e-5)


def test_fractional_mode_without_r1_frac_fails():
    model = LoopModel(design_point())
    model.frac_mode = True
    with pytest.raises(ValueError, match="r1_frac"):
        model.advance(10e-9)


def test_bleed_acts_only_in_fractional_mode():
    parameters = design_point(r1_frac=3.0e3, bleed=2e-6)
    for frac_mode, expected in ((False, 1e-9), (True, 1e-9 + 2e-6)):
        model = LoopModel(parameters, vctrl=0.3, c1=0.3)
        model.frac_mode = frac_mode
        trace = model.advance(40e-9)
        charge = (trace.vctrl[-1] - 0.3) * parameters.c2 + (trace.c1[-1] - 0.3) * parameters.c1
        assert charge == pytest.approx(expected * trace.reference[-1], rel=0.02)


def test_modulus_hook_sets_each_divider_cycle():
    parameters = design_point()
    model = LoopModel(parameters)
    model.band, model.hold, model.ovr_en, model.code = 20, True, True, 0
    lengths = itertools.cycle([9, 20])
    model.modulus = lambda: next(lengths)
    trace = model.advance(1e-6)
    frequency = np.interp(parameters.vcm, parameters.bands[20].vctrl, parameters.bands[20].frequency)
    cycles = np.round(np.diff(trace.divider) * frequency)
    assert cycles.size > 100
    assert set(cycles.tolist()) == {9, 20}
    assert np.all(cycles[1:] != cycles[:-1])
