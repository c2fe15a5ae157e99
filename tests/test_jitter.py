import math
import types

import numpy as np
import pytest

from noscal7 import jitter, model

F_OUT = 3.5e9


def flat(level_dbc, offsets):
    return np.full(offsets.shape, 2 * 10 ** (level_dbc / 10))


# Integral

def test_flat_phase_noise_known_answer():
    sigma = jitter.integrate(jitter.OFFSETS, flat(-100, jitter.OFFSETS))
    assert sigma == pytest.approx(0.1414, rel=2e-3)
    assert jitter.seconds(sigma, F_OUT) * 1e12 == pytest.approx(6.43, abs=0.01)


def test_one_over_f_squared_known_answer():
    # S = A / f^2 integrates to A (1/f1 - 1/f2), exactly even on a grid of five points a decade
    area = 1e-2
    for offsets in (jitter.OFFSETS, np.geomspace(1e4, 1e8, 21)):
        sigma = jitter.integrate(offsets, area / offsets ** 2)
        assert sigma == pytest.approx(math.sqrt(area * (1e-4 - 1e-8)), rel=1e-6)


def test_part_of_the_grid_uses_interpolated_ends():
    offsets = np.geomspace(1e3, 1e9, 25)
    sigma = jitter.integrate(offsets, 1e-6 / offsets, 1e4 * 1.5, 1e8 / 1.5)
    assert sigma == pytest.approx(math.sqrt(1e-6 * math.log(1e8 / 1.5 / (1.5e4))), rel=1e-6)


def test_double_power_gives_sqrt_two():
    single = jitter.integrate(jitter.OFFSETS, flat(-110, jitter.OFFSETS))
    double = jitter.integrate(jitter.OFFSETS, 2 * flat(-110, jitter.OFFSETS))
    assert double / single == pytest.approx(math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("offsets, s_phi, limits", [
    (np.array([1e4, 1e6, 1e5, 1e8]), np.ones(4), {}),
    (np.array([0.0, 1e4, 1e6, 1e8]), np.ones(4), {}),
    (np.array([-1e4, 1e4, 1e6, 1e8]), np.ones(4), {}),
    (np.array([1e4, 1e5, 1e5, 1e8]), np.ones(4), {}),
    (np.array([1e4, 1e6, 1e7, 1e8]), np.array([1.0, np.nan, 1.0, 1.0]), {}),
    (np.array([1e4, 1e6, 1e7, np.inf]), np.ones(4), {}),
    (np.array([1e4, 1e6, 1e7, 1e8]), np.array([1.0, -1.0, 1.0, 1.0]), {}),
    (np.array([1e4, 1e6, 1e7, 1e8]), np.ones(3), {}),
    (np.array([1e5, 1e6, 1e7, 1e8]), np.ones(4), {}),
    (np.array([1e4, 1e6, 1e7]), np.ones(3), {}),
    (np.array([1e4, 1e6, 1e7, 1e8]), np.ones(4), {"low": 1e6, "high": 1e6}),
])
def test_bad_input_fails(offsets, s_phi, limits):
    with pytest.raises(ValueError):
        jitter.integrate(offsets, s_phi, **limits)


def test_dbc_is_half_of_s_phi():
    assert jitter.dbc(2e-10) == pytest.approx(-100.0)


# Transfers

@pytest.fixture(scope="module")
def loop_gain():
    parameters = model.design_point()
    band = model.band_for(parameters, 14)
    return parameters, band, model.open_loop_gain(parameters, band, 27, 14, jitter.OFFSETS)


def test_reference_transfer_is_n_squared_times_phase_inside_the_band(loop_gain):
    _, _, gain = loop_gain
    transfer = jitter.reference_transfer(gain, F_OUT)
    assert transfer[0] == pytest.approx((2 * math.pi * F_OUT) ** 2, rel=1e-3)
    assert transfer[-1] < 0.01 * transfer[0]


def test_ring_transfer_rejects_inside_and_passes_outside(loop_gain):
    _, _, gain = loop_gain
    transfer = jitter.ring_transfer(gain)
    assert transfer[0] < 1e-4
    assert transfer[-1] == pytest.approx(1.0, rel=0.05)


def test_vco_input_transfer_slopes():
    offsets = np.array([1e4, 1e5, 1e7, 1e8])
    kvco = 8e9
    open_loop = jitter.vco_input_transfer(np.zeros(4), offsets, kvco)
    assert open_loop == pytest.approx((kvco / offsets) ** 2, rel=1e-12)
    assert open_loop[2] / open_loop[3] == pytest.approx(100.0)

    # A type-II loop's gain falls as 1/f^2 far below its crossover, so the noise rises at 20 dB a decade there
    gain = (1e6 / offsets[:2]) ** 2
    closed = jitter.vco_input_transfer(gain, offsets[:2], kvco)
    assert closed == pytest.approx((kvco / offsets[:2]) ** 2 / (1 + gain) ** 2, rel=1e-12)
    assert closed[1] / closed[0] == pytest.approx(100.0, rel=0.02)

    pole = jitter.vco_input_transfer(np.zeros(1), np.array([1e7]), kvco, ldo_poles=(1e7,))
    assert pole[0] == pytest.approx(0.5 * (kvco / 1e7) ** 2)


# Gating and edges

def test_gated_current_weights_slow_and_white_noise():
    spectrum = np.array([1e-20, 1e-22])
    gated = jitter.gated_current(spectrum, 1e-22, 0.02)
    assert gated[1] == pytest.approx(0.02 * 1e-22)
    assert gated[0] == pytest.approx(0.02 ** 2 * (1e-20 - 1e-22) + 0.02 * 1e-22)
    with pytest.raises(ValueError):
        jitter.gated_current(spectrum, 1e-22, 0.0)


def test_edge_timing_known_answer():
    # 10 fF to vdd/2 = 0.35 V with 100 uA takes 35 ps
    white = 4e-24
    timing = jitter.edge_timing(np.array([white, 10 * white]), white, 100e-6, 10e-15, 0.7, 250e6, 2)
    per_edge = white * 35e-12 / (100e-6 ** 2 * 250e6)
    assert timing[0] == pytest.approx(2 * per_edge)
    assert timing[1] == pytest.approx(2 * (per_edge + (35e-12 / 100e-6) ** 2 * 9 * white))
    with pytest.raises(ValueError):
        jitter.edge_timing(np.array([white]), white, 0.0, 10e-15, 0.7, 250e6, 1)


# Reading the decks' output

def test_read_spectrum(tmp_path):
    path = tmp_path / "noise.txt"
    rows = "\n".join(f"{offset:.10e} {1e-9:.4e}" for offset in jitter.OFFSETS)
    path.write_text("frequency onoise_spectrum\n" + rows + "\n")
    assert jitter.read_spectrum(path) == pytest.approx(np.full(jitter.OFFSETS.size, 1e-18))


@pytest.mark.parametrize("text", [
    "",
    "time v(out)\n1 2\n3 4\n",
    "frequency onoise_spectrum\n1e4 1e-9\n1e5 1e-9\n",
    "frequency onoise_spectrum\n" + "\n".join(f"{offset:.10e} nan" for offset in jitter.OFFSETS),
])
def test_read_spectrum_bad_input_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(jitter.JitterFailed):
        jitter.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(jitter.JitterFailed):
        jitter.read_spectrum(tmp_path / "absent.txt")


def test_printed_values():
    log = "white = 1.5e-12\nring_r = 1.9e+02\nring_c = nan\n"
    assert jitter.printed(log, "ring_r") == pytest.approx(190.0)
    with pytest.raises(jitter.JitterFailed):
        jitter.printed(log, "ring_c")
    with pytest.raises(jitter.JitterFailed):
        jitter.printed(log, "node_c")


# Sources together

def test_sources_with_a_synthetic_ring(loop_gain):
    parameters, band, gain = loop_gain
    vctrl = model.lock_vctrl(parameters, band, 14)
    quiet = {"spectrum": np.zeros(jitter.OFFSETS.size), "white": 0.0}
    edge = quiet | {"current": 100e-6, "capacitance": 5e-15}
    measured = {"filter": quiet, "ldo": quiet, "pump": quiet, **{name: edge for name in
                                                                 ("refbuf", "detector", "divider", "ck_div", "ck_out")}}
    ring = types.SimpleNamespace(spectrum=lambda offsets: 1e4 / np.asarray(offsets) ** 2)
    spectra = jitter.source_spectra(parameters, band, 27, vctrl, measured, ring, 0.7)
    assert set(spectra) == set(jitter.SOURCES)
    assert spectra["ring"] == pytest.approx(1e4 / jitter.OFFSETS ** 2 * jitter.ring_transfer(gain))
    assert spectra["ring"][-1] == pytest.approx(1e4 / 1e16, rel=0.05)
    assert jitter.integrate(jitter.OFFSETS, spectra["pump"]) == 0.0


def test_phase_noise_table_and_plot(tmp_path):
    from noscal7 import plots

    spectra = {"ring": 1e4 / jitter.OFFSETS ** 2, "pump": flat(-120, jitter.OFFSETS)}
    jitter.write_csv(tmp_path / "phase_noise.csv", spectra)
    lines = (tmp_path / "phase_noise.csv").read_text().splitlines()
    assert lines[0] == "offset_hz,total_dbc_hz,ring_dbc_hz,pump_dbc_hz"
    first = [float(field) for field in lines[1].split(",")]
    assert first[2] == pytest.approx(10 * math.log10(1e4 / 1e8 / 2), abs=1e-3)
    assert first[3] == pytest.approx(-120.0, abs=1e-3)
    plots.phase_noise(tmp_path, tmp_path / "plot.png")
    assert (tmp_path / "plot.png").stat().st_size > 0

    (tmp_path / "phase_noise.csv").write_text("offset_hz,total_dbc_hz,ring_dbc_hz\n1e4,-80,nan\n")
    with pytest.raises(ValueError):
        plots.phase_noise(tmp_path, tmp_path / "plot.png")
