import math
import types

import numpy as np
import pytest

from noscal7 import fractional, jitter, mash, model
from noscal7.fractional import (
    Modulator,
    integrated,
    spectrum,
    spur,
    spur_frequencies,
    vco_time_error,
)

F_REF = 250e6
CYCLES = 25000


def white(sigma, cycles=CYCLES, seed=1):
    return np.random.default_rng(seed).normal(0.0, sigma, cycles)


def tone(amplitude, frequency, cycles=CYCLES, phase=0.3):
    return amplitude * np.sin(2 * math.pi * frequency * np.arange(cycles) / F_REF + phase)


def shaped(level, cycles=CYCLES, seed=2):
    """Phase noise rising with f, as the modulator's through a low-pass loop looks below its bandwidth."""
    return level * np.diff(white(1.0, cycles + 1, seed))


def tone_dbc(amplitude):
    return 20 * math.log10(amplitude / 2)


# Integrated jitter

def test_white_sequence_integrates_to_its_share_of_the_band():
    sigma = 1e-12
    frequencies, density = spectrum(white(sigma), F_REF)
    rms, lowest = integrated(frequencies, density, 10e3, 100e6)
    assert lowest == pytest.approx(10e3)
    assert rms == pytest.approx(sigma * math.sqrt((100e6 - 10e3) / (F_REF / 2)), rel=0.02)


def test_tone_inside_the_band_gives_its_rms_and_tones_outside_give_nothing():
    inside = tone(2e-12, 1.23e6)
    frequencies, density = spectrum(inside, F_REF)
    assert integrated(frequencies, density)[0] == pytest.approx(2e-12 / math.sqrt(2), rel=0.01)

    cycles = 100000
    for frequency in (1e3, 115e6):
        frequencies, density = spectrum(tone(2e-12, frequency, cycles) + white(1e-15, cycles), F_REF)
        assert integrated(frequencies, density)[0] < 0.01e-12


def test_short_record_starts_at_its_first_bin():
    frequencies, density = spectrum(white(1e-12, 2500), F_REF)
    assert integrated(frequencies, density, 10e3, 100e6)[1] == pytest.approx(100e3)


def test_record_of_one_edge_more_starts_at_the_bin_nearest_the_band_edge():
    frequencies, density = spectrum(white(1e-12, 100001), F_REF)
    assert integrated(frequencies, density, 10e3, 100e6)[1] == pytest.approx(10e3, rel=1e-4)


def test_integral_rejects_bad_input():
    frequencies, density = spectrum(white(1e-12, 1000), F_REF)
    with pytest.raises(ValueError):
        integrated(frequencies, density, 10e3, 200e6)
    with pytest.raises(ValueError):
        integrated(frequencies, -density)
    with pytest.raises(ValueError):
        spectrum([1.0, math.nan] * 20, F_REF)
    with pytest.raises(ValueError):
        spectrum(white(1e-12, 8), F_REF)


# VCO time error

def test_time_error_reads_the_vco_not_the_modulator():
    fraction = 21845
    moduli = 14 + np.concatenate(([0], mash.sequence(fraction, 3999))).astype(float)
    crossings = np.cumsum(moduli)
    f_vco = fractional.mean_n(14, fraction) * F_REF
    planted = tone(3e-12, 2e6, 4000)
    edges = crossings / f_vco + 170e-12 + planted
    error = vco_time_error(edges, crossings, f_vco)
    assert np.max(np.abs(error - fractional.detrend(planted))) < 0.01e-12

    # the same edges read against the reference carry the modulator's own phase, hundreds of ps
    against_reference = edges - np.arange(1, 4001) / F_REF
    assert np.ptp(against_reference) > 300e-12


def test_time_error_rejects_bad_input():
    crossings = np.arange(1, 101) * 14.0
    edges = crossings / (14 * F_REF)
    with pytest.raises(ValueError):
        vco_time_error(edges[:-1], crossings, 14 * F_REF)
    with pytest.raises(ValueError):
        vco_time_error(edges[::-1], crossings, 14 * F_REF)
    with pytest.raises(ValueError):
        vco_time_error(edges, crossings, 0.0)


# Fractional spur

def phase_spectrum(phase):
    return spectrum(phase, F_REF)


@pytest.mark.parametrize("frequency", [245094.0, 250e3, 1.2e6])
@pytest.mark.parametrize("level", [-50.0, -70.0])
def test_known_tone_reads_back_within_half_a_db(frequency, level):
    amplitude = 2 * 10 ** (level / 20)
    frequencies, density = phase_spectrum(tone(amplitude, frequency) + shaped(3e-5))
    found = spur(frequencies, density, [frequency])
    assert found.found
    assert found.level_dbc == pytest.approx(level, abs=0.5)
    assert found.frequency == pytest.approx(frequency, abs=1.5 * F_REF / CYCLES)


def test_noise_alone_reports_no_tone():
    for seed in range(5):
        frequencies, density = phase_spectrum(shaped(3e-5, seed=seed))
        found = spur(frequencies, density, spur_frequencies(mash.mean_fraction(64), F_REF))
        assert not found.found
        # the figure is then the detection limit, above the noise's own level in a bin
        assert found.level_dbc == found.limit_dbc
        assert found.limit_dbc > found.floor_dbc_hz + 10 * math.log10(F_REF / CYCLES)


def test_tone_at_another_frequency_is_not_the_spur():
    frequencies, density = phase_spectrum(tone(2 * 10 ** (-40 / 20), 1.37e6) + shaped(3e-5))
    found = spur(frequencies, density, spur_frequencies(mash.mean_fraction(64), F_REF))
    assert not found.found
    assert found.level_dbc < -55


@pytest.mark.parametrize("levels", [(-60.0, -70.0), (-70.0, -60.0)])
def test_largest_of_two_spur_tones_wins(levels):
    candidates = spur_frequencies(mash.mean_fraction(64), F_REF)
    phase = shaped(3e-5)
    for level, frequency in zip(levels, candidates):
        phase = phase + tone(2 * 10 ** (level / 20), frequency)
    frequencies, density = phase_spectrum(phase)
    found = spur(frequencies, density, candidates)
    assert found.found
    assert found.level_dbc == pytest.approx(-60, abs=0.5)
    assert found.frequency == pytest.approx(candidates[levels.index(-60.0)], abs=1.5 * F_REF / CYCLES)


def test_spur_rejects_bad_input():
    frequencies, density = phase_spectrum(shaped(3e-5))
    with pytest.raises(ValueError):
        spur(frequencies, density, [150e6])
    density[10] = math.nan
    with pytest.raises(ValueError):
        spur(frequencies, density, [1e6])


def test_spur_frequencies_fold_into_the_first_nyquist_zone():
    third = spur_frequencies(mash.mean_fraction(21845), F_REF, harmonics=4)
    assert third[0] == pytest.approx(83.333e6, rel=1e-4)
    assert third[1] == pytest.approx(83.333e6, rel=1e-4)
    assert third[2] < 1e4
    fine = spur_frequencies(mash.mean_fraction(64), F_REF, harmonics=3)
    assert fine == pytest.approx([245094, 490188, 735282], rel=1e-4)


# Modulator and the loop

class Loop:
    next_divide = 0.0


def test_modulator_is_one_cycle_late_and_keeps_the_crossings():
    loop = Loop()
    modulator = Modulator(loop, 14, 21845)
    moduli = []
    for _ in range(200):
        moduli.append(modulator())
        loop.next_divide += moduli[-1]
    expected = 14 + np.concatenate(([0], mash.sequence(21845, 199)))
    assert moduli == expected.tolist()
    assert modulator.crossings[:3] == [0.0, 14.0, 14.0 + moduli[1]]


def test_fractional_lock_runs_at_the_mean_n_and_the_sequence_jitter_is_a_few_ps():
    parameters = model.design_point(r1_frac=3.0e3)
    fraction = 21845
    n = fractional.mean_n(14, fraction)
    band = model.band_for(parameters, n)
    run = fractional.locked_run(parameters, band, 8, fraction, settle_cycles=1000, cycles=3000)
    assert run.divider.size >= 2999
    frequency = (run.crossings[-1] - run.crossings[0]) / (run.divider[-1] - run.divider[0])
    assert frequency == pytest.approx(n * F_REF, rel=2e-5)
    assert set(np.unique(run.moduli)) <= set(range(11, 19))
    jitter_s, lowest, _ = fractional.sequence_figures(parameters, run, fraction)
    assert lowest == pytest.approx(F_REF / run.divider.size, rel=1e-6)
    assert 0.5e-12 < jitter_s < 5e-12


def test_fractional_linear_loop_takes_r1_frac():
    parameters = model.design_point(r1_frac=3.0e3)
    doubled = model.design_point(r1=3.0e3)
    band = model.band_for(parameters, 14.5)
    frequencies = [1e5, 1e6, 1e7]
    assert np.allclose(model.open_loop_gain(parameters, band, 8, 14.5, frequencies, frac_mode=True),
                       model.open_loop_gain(doubled, band, 8, 14.5, frequencies))
    assert model.phase_margin(parameters, band, 8, 14.5, frac_mode=True) == \
        pytest.approx(model.phase_margin(doubled, band, 8, 14.5))
    with pytest.raises(ValueError, match="r1_frac"):
        model.phase_margin(model.design_point(), band, 8, 14.5, frac_mode=True)


def test_record_holds_ten_spur_periods_and_longer_where_the_spur_is_high():
    assert fractional.record_cycles(64, F_REF) == 25000
    assert fractional.record_cycles(21845, F_REF) == 100000
    assert fractional.record_cycles(1, F_REF) == math.ceil(10 / mash.mean_fraction(1))


# Command line and report

def test_command_line_rejects_a_fraction_outside_the_register(capsys):
    for fraction in ("0", "65536", "-3"):
        with pytest.raises(SystemExit):
            fractional.main(["--fraction", fraction])
    assert "fraction" in capsys.readouterr().err


def test_command_line_rejects_a_missing_parameter_file(tmp_path, capsys):
    with pytest.raises(SystemExit):
        fractional.main(["--fraction", "64", "--parameters", str(tmp_path / "none.json")])
    assert "none.json" in capsys.readouterr().err


def test_report_of_a_failed_calibration_prints_no_loop_figures(capsys):
    parameters = model.design_point(r1_frac=3.0e3)
    result = {"band": 6, "d": 0, "code": 0, "cal_fail": True, "locked": False, "lock_time_s": None}
    fractional.report(parameters, result, 21845)
    text = capsys.readouterr().out
    assert "frac21845_cal_fail = 1" in text
    assert "no fractional figures" in text
    assert "_bw_mhz" not in text and "_jitter_ps" not in text


def test_report_of_a_lock_prints_every_loop_figure(monkeypatch, capsys):
    monkeypatch.setattr(fractional, "RUN_CYCLES", 3000)
    monkeypatch.setattr(fractional, "SPUR_PERIODS", 2)
    parameters = model.design_point(r1_frac=3.0e3)
    band = model.band_for(parameters, fractional.mean_n(14, 64))
    result = {"band": band, "d": 61, "code": 8, "cal_fail": False, "locked": True, "lock_time_s": 2e-6}
    fractional.report(parameters, result, 64)
    text = capsys.readouterr().out
    for figure in ("pm_deg", "bw_mhz", "sequence_jitter_ps", "spur_dbc", "spur_limit_dbc"):
        assert f"frac64_{figure} = " in text
    assert "no random jitter" in text
    assert "frac64_jitter_ps" not in text


# Figures of one run

def planted_run(fraction, amplitude_s, cycles=CYCLES, offset_s=0.0):
    """A run whose divider edges carry the modulator's own phase and a planted VCO tone at the spur frequency."""
    moduli = 14 + np.concatenate(([0], mash.sequence(fraction, cycles - 1))).astype(float)
    crossings = np.cumsum(moduli)
    n = fractional.mean_n(14, fraction)
    f_vco = n * F_REF
    frequency = spur_frequencies(mash.mean_fraction(fraction), F_REF, harmonics=1)[0]
    planted = amplitude_s * np.sin(2 * math.pi * frequency * crossings / f_vco)
    divider = crossings / f_vco + offset_s + planted + white(1e-15, cycles, seed=7)
    reference = np.arange(1, cycles + 1) / F_REF
    return fractional.Run(band=6, code=8, n=n, reference=reference, divider=divider, crossings=crossings,
                          moduli=moduli, vctrl=np.full(cycles, 0.35))


@pytest.mark.parametrize("level", [-45.0, -60.0])
def test_sequence_figures_read_a_planted_vco_tone_in_dbc_and_ps(level):
    fraction = 64
    f_vco = fractional.mean_n(14, fraction) * F_REF
    amplitude_s = 2 * 10 ** (level / 20) / (2 * math.pi * f_vco)
    jitter_s, lowest, found = fractional.sequence_figures(model.design_point(), planted_run(fraction, amplitude_s),
                                                          fraction)
    assert found.found
    assert found.level_dbc == pytest.approx(level, abs=0.5)
    assert found.frequency == pytest.approx(245094, abs=1.5 * F_REF / CYCLES)
    assert jitter_s == pytest.approx(amplitude_s / math.sqrt(2), rel=0.02)
    assert lowest == pytest.approx(10e3)


def test_pump_duty_takes_the_mean_size_of_the_phase_error():
    parameters = model.design_point()
    cycles = 400
    reference = np.arange(1, cycles + 1) / F_REF
    error = np.where(np.arange(cycles) % 2 == 0, 30e-12, -10e-12)
    run = fractional.Run(band=6, code=8, n=14.0, reference=reference, divider=reference + error,
                         crossings=np.arange(1, cycles + 1) * 14.0, moduli=np.full(cycles, 14.0),
                         vctrl=np.full(cycles, 0.35))
    duty, measured = fractional.pump_duty(parameters, run)
    assert measured == pytest.approx(error)
    assert duty == pytest.approx((parameters.reset_pulse + 20e-12) * F_REF)

    # a divider edge lost inside the record fails, one missing at its ends does not
    run.divider = np.delete(reference + error, 200)
    with pytest.raises(ValueError):
        fractional.pump_duty(parameters, run)
    run.divider = (reference - 1.2e-9)[1:]
    duty, _ = fractional.pump_duty(parameters, run)
    assert duty == pytest.approx((parameters.reset_pulse + 1.2e-9) * F_REF)


# Random jitter at the fractional loop's shape

def quiet_measurements():
    quiet = {"spectrum": np.zeros(jitter.OFFSETS.size), "white": 0.0}
    edge = quiet | {"current": 100e-6, "capacitance": 5e-15}
    return {"filter": quiet, "ldo": quiet, "pump": quiet | {"current": 20e-6},
            **{name: edge for name in ("refbuf", "detector", "divider", "ck_div", "ck_out")}}


def test_ring_scales_with_the_square_of_the_output_frequency():
    ring = types.SimpleNamespace(spectrum=lambda offsets: 1e4 / np.asarray(offsets) ** 2)
    scaled = fractional.ScaledRing(ring, (14.5 / 14) ** 2)
    assert scaled.spectrum([1e6])[0] == pytest.approx(1e-8 * (14.5 / 14) ** 2)


def test_random_estimate_shapes_the_ring_by_the_fractional_loop():
    parameters = model.design_point(r1_frac=3.0e3)
    n = fractional.mean_n(14, 21845)
    band = model.band_for(parameters, n)
    ring = types.SimpleNamespace(spectrum=lambda offsets: 1e4 / np.asarray(offsets) ** 2)
    estimate = jitter.Estimate(types.SimpleNamespace(vdd=0.7), band, 27, 0.35, quiet_measurements(), ring, {})
    random_s, by_source = fractional.random_estimate(parameters, estimate, band, 8, n, 0.02, {})
    gain = model.open_loop_gain(parameters, band, 8, n, jitter.OFFSETS, frac_mode=True)
    expected = (n / 14) ** 2 * 1e4 / jitter.OFFSETS ** 2 * jitter.ring_transfer(gain)
    assert by_source["ring"] == pytest.approx(jitter.seconds(jitter.integrate(jitter.OFFSETS, expected), n * F_REF))
    assert random_s == pytest.approx(by_source["ring"])

    # the integer loop's shape, with R1 half as large, reads otherwise
    integer = model.open_loop_gain(parameters, band, 8, n, jitter.OFFSETS)
    other = (n / 14) ** 2 * 1e4 / jitter.OFFSETS ** 2 * jitter.ring_transfer(integer)
    assert abs(jitter.seconds(jitter.integrate(jitter.OFFSETS, other), n * F_REF) / random_s - 1) > 0.02


def test_pump_noise_grows_with_the_pump_duty():
    parameters = model.design_point(r1_frac=3.0e3)
    n = fractional.mean_n(14, 64)
    band = model.band_for(parameters, n)
    ring = types.SimpleNamespace(spectrum=lambda offsets: np.zeros(len(offsets)))
    estimate = jitter.Estimate(types.SimpleNamespace(vdd=0.7), band, 27, 0.35, quiet_measurements(), ring, {})
    pump = {"pump": {"spectrum": np.full(jitter.OFFSETS.size, 1e-22), "white": 1e-22, "current": 20e-6}}
    short, _ = fractional.random_estimate(parameters, estimate, band, 8, n, 0.02, pump)
    long, _ = fractional.random_estimate(parameters, estimate, band, 8, n, 0.08, pump)
    assert long / short == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(ValueError):
        fractional.random_estimate(parameters, estimate, band, 8, n, 0.0, pump)


# Bandwidth with the modulator removed

def test_fractional_bandwidth_is_the_loop_with_r1_frac():
    parameters = model.design_point(r1_frac=3.0e3)
    doubled = model.design_point(r1=3.0e3)
    n = fractional.mean_n(14, 21845)
    band = model.band_for(parameters, n)
    frequencies = [1e6, 4e6, 8e6]
    fractional_db = model.closed_loop_response(parameters, band, 8, n, frequencies, frac_mode=True)
    assert fractional_db == pytest.approx(model.closed_loop_response(doubled, band, 8, n, frequencies), abs=0.02)
    integer_db = model.closed_loop_response(parameters, band, 8, n, frequencies)
    assert max(abs(a - b) for a, b in zip(fractional_db, integer_db)) > 0.3


def test_linear_sequence_jitter_known_answer_inside_a_wide_loop():
    # Far inside a wide loop |T| = 1, and the shaped error integrates in closed form to its share of 10 kHz to 100 kHz
    parameters = model.design_point(r1_frac=3.0e3)
    n = fractional.mean_n(14, 64)
    band = model.band_for(parameters, n)
    low, high = 10e3, 100e3
    found = fractional.linear_sequence_jitter(parameters, band, 8, n, low, high)
    k = 2 * math.pi / F_REF
    area = 2 * (2 * math.pi) ** 2 / (12 * F_REF) * k ** 4 * (high ** 5 - low ** 5) / 5
    assert found == pytest.approx(math.sqrt(area) / (2 * math.pi * n * F_REF), rel=0.03)


def test_linear_sequence_jitter_falls_with_the_bandwidth():
    parameters = model.design_point(r1_frac=3.0e3)
    n = fractional.mean_n(14, 21845)
    band = model.band_for(parameters, n)
    narrow, wide = (fractional.linear_sequence_jitter(parameters, band, code, n) for code in (4, 16))
    assert 0.3e-12 < narrow < wide < 10e-12
