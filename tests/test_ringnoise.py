import numpy as np
import pytest

from noscal7 import ringnoise

CASES = ringnoise.__file__.rsplit("/noscal7/", 1)[0] + "/tests/cases"
PERIOD = 1 / 3.5e9


# Edges

def sine(start, stop, step, frequency=3.5e9, phase=0.3):
    time = np.arange(start, stop, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def test_crossings_of_a_coarse_sine():
    time, value = sine(0, 2e-9, 7e-12)
    rising = ringnoise.precise_crossings(time, value, "rise")
    falling = ringnoise.precise_crossings(time, value, "fall")
    # sin rises through zero where 2 pi f t + 0.3 is a multiple of 2 pi and falls half a period later
    first = (2 * np.pi - 0.3) / (2 * np.pi * 3.5e9)
    assert rising[0] == pytest.approx(first, abs=1e-15)
    assert falling[0] == pytest.approx(first - PERIOD / 2, abs=1e-15)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, PERIOD), abs=1e-15)


def test_crossings_beat_linear_interpolation():
    time, value = sine(0, 2e-9, 7e-12)
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    linear = time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    exact = ((2 * np.pi - 0.3) + 2 * np.pi * np.arange(linear.size)) / (2 * np.pi * 3.5e9)
    cubic = ringnoise.precise_crossings(time, value, "rise")
    assert np.max(np.abs(cubic - exact)) < np.max(np.abs(linear - exact)) / 20


def test_crossings_pass_a_sample_written_twice():
    time, value = sine(0, 2e-9, 7e-12)
    after = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0][1] + 1
    twice = np.insert(time, after, time[after]), np.insert(value, after, value[after])
    assert ringnoise.precise_crossings(*twice, "rise") == pytest.approx(
        ringnoise.precise_crossings(time, value, "rise"), abs=1e-18)


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 1.0, 1.0, 2.0, 3.0]), np.array([-1.0, -0.5, 0.5, 1.0, 0.5])),
    (np.array([0.0, 1.0, 2.0, 1.5, 3.0, 4.0]), np.array([-1.0, -0.5, 0.5, 0.6, 1.0, 0.5])),
    (np.arange(5.0), np.array([-1.0, np.nan, 0.5, 1.0, 0.5])),
    (np.arange(3.0), np.array([-1.0, 1.0, -1.0])),
    (np.arange(5.0), np.arange(4.0)),
])
def test_crossings_refuse_bad_records(time, value):
    with pytest.raises(ValueError):
        ringnoise.precise_crossings(time, value, "rise")


def test_crossings_refuse_unknown_edge():
    time, value = sine(0, 1e-9, 5e-12)
    with pytest.raises(ValueError):
        ringnoise.precise_crossings(time, value, "both")


# Kicks

def test_schedule_steps_through_the_period():
    schedule, end = ringnoise.kick_schedule(2e-9, PERIOD, kicks=8, checks=2, quiet=2)
    times = np.array([time for time, _ in schedule])
    charges = [charge for _, charge in schedule]
    assert charges == [ringnoise.KICK_CHARGE] * 8 + [-ringnoise.KICK_CHARGE] * 2 + [None] * 2
    phases = ((times - 2e-9) / PERIOD) % 1.0
    assert phases[:8] == pytest.approx(np.arange(8) / 8, abs=1e-9)
    # the checks repeat the phases of kicks 0 and 4
    assert phases[8:10] == pytest.approx([0.0, 0.5], abs=1e-9)
    assert np.min(np.diff(times)) >= ringnoise.SLOT_PERIODS * PERIOD * (1 - 1e-9)
    assert end > times[-1]


def test_schedule_refuses_nonsense():
    with pytest.raises(ValueError):
        ringnoise.kick_schedule(0, PERIOD, kicks=1)
    with pytest.raises(ValueError):
        ringnoise.kick_schedule(0, PERIOD, kicks=8, checks=9)


def synthetic_copies(schedule, isf, periods=120):
    """Edges of a quiet copy and of a copy whose edges move by -isf(theta) q T / 2 pi after each kick."""
    quiet = {"rise": np.arange(periods) * PERIOD, "fall": (np.arange(periods) + 0.5) * PERIOD}
    kicked = {}
    for edge, times in quiet.items():
        moved = times.copy()
        for time, charge in schedule:
            if charge is None:
                continue
            theta = 2 * np.pi * ((time / PERIOD) % 1.0)
            moved[times > time + PERIOD / 2] -= isf(theta) * charge * PERIOD / (2 * np.pi)
        kicked[edge] = moved
    return kicked, quiet


def test_kick_response_recovers_a_known_isf():
    schedule, _ = ringnoise.kick_schedule(4 * PERIOD, PERIOD, kicks=12, checks=3, quiet=1)

    def known(theta):
        return 6e11 * np.sin(theta) + 1e11

    kicked, quiet = synthetic_copies(schedule, known)
    phase, shift, charge, recovery = ringnoise.kick_response(kicked, quiet, schedule, PERIOD)
    assert recovery == pytest.approx(0.0, abs=1e-12)
    theta, h, checks = ringnoise.isf(phase, shift, charge)
    # The phase is the kicked copy's own, which the kicks before have moved a little
    assert theta == pytest.approx(np.arange(12) * 2 * np.pi / 12, abs=3e-3)
    assert h == pytest.approx(known(theta), rel=0.01, abs=2e9)
    assert checks["linearity"] == pytest.approx(0.0, abs=0.01)
    assert checks["floor"] == pytest.approx(0.0, abs=1e-9)


def test_earlier_edges_are_a_positive_shift():
    schedule = [(4.25 * PERIOD, 1e-15), (7.25 * PERIOD, None)]
    quiet = {"rise": np.arange(40) * PERIOD, "fall": (np.arange(40) + 0.5) * PERIOD}
    kicked = {edge: np.where(times > 5 * PERIOD, times - 1e-13, times) for edge, times in quiet.items()}
    phase, shift, charge, _ = ringnoise.kick_response(kicked, quiet, schedule, PERIOD)
    assert phase[0] == pytest.approx(np.pi / 2, abs=1e-9)
    assert shift[0] == pytest.approx(2 * np.pi * 1e-13 / PERIOD, rel=1e-9)
    assert shift[1] == pytest.approx(0.0, abs=1e-12)


def test_kick_response_refuses_missing_edges():
    schedule, _ = ringnoise.kick_schedule(4 * PERIOD, PERIOD, kicks=8, checks=0, quiet=0)
    kicked, quiet = synthetic_copies(schedule, lambda theta: 1e12 * np.cos(theta))
    kicked["rise"] = kicked["rise"][:-1]
    with pytest.raises(ValueError):
        ringnoise.kick_response(kicked, quiet, schedule, PERIOD)


def test_isf_flags_a_nonlinear_check_and_a_drift():
    theta = np.arange(12) * 2 * np.pi / 12
    h = 5e12 * np.cos(theta)
    phase = np.concatenate([theta, [theta[0]], [np.nan]])
    shift = np.concatenate([h * 1e-15, [-1.1 * h[0] * 1e-15], [0.01 * 5e-3]])
    charge = np.concatenate([np.full(12, 1e-15), [-1e-15], [0.0]])
    _, _, checks = ringnoise.isf(phase, shift, charge)
    rms = np.sqrt(np.mean((h * 1e-15) ** 2))
    assert checks["linearity"] == pytest.approx(0.1 * 5e-3 / rms, rel=1e-6)
    assert checks["floor"] == pytest.approx(0.01 * 5e-3 / rms, rel=1e-6)


def test_isf_refuses_a_gap_and_bad_values():
    theta = np.linspace(0, np.pi, 12)
    with pytest.raises(ValueError):
        ringnoise.isf(theta, np.ones(12) * 1e-3, np.full(12, 1e-15))
    theta = np.arange(12) * 2 * np.pi / 12
    shift = np.ones(12) * 1e-3
    shift[3] = np.nan
    with pytest.raises(ValueError):
        ringnoise.isf(theta, shift, np.full(12, 1e-15))
    with pytest.raises(ValueError):
        ringnoise.isf(theta[:4], np.ones(4), np.full(4, 1e-15))


# Combination

THETA = np.arange(36) * 2 * np.pi / 36


def test_white_noise_through_the_rms_isf():
    # h = A cos: mean(h^2) = A^2 / 2, and three stages add in power
    amplitude, density = 6e12, 2e-22
    thermal, flicker = ringnoise.combine(THETA, amplitude * np.cos(THETA), THETA, np.full(36, density), {})
    assert thermal == pytest.approx(3 * amplitude ** 2 / 2 * density / (2 * np.pi) ** 2, rel=0.02)
    assert flicker == 0


def test_cyclostationary_white_noise():
    # h = A (1 + cos) and S = S0 (1 + cos): mean((1 + cos)^3) = 5 / 2
    amplitude, density = 2e12, 1e-22
    thermal, _ = ringnoise.combine(THETA, amplitude * (1 + np.cos(THETA)), THETA,
                                   density * (1 + np.cos(THETA)), {}, stages=1)
    assert thermal == pytest.approx(2.5 * amplitude ** 2 * density / (2 * np.pi) ** 2, rel=0.02)


def test_flicker_adds_by_device_through_the_isf_mean():
    # sqrt(K) = sqrt(K0) (1 + cos) against h = A cos gives a mean of A sqrt(K0) / 2 for each device. Two
    # devices add in power, twice one device, where a node total would give four times.
    amplitude, coefficient = 5e12, 4e-16
    shape = coefficient * (1 + np.cos(THETA)) ** 2
    one = ringnoise.combine(THETA, amplitude * np.cos(THETA), THETA, np.zeros(36), {"a": shape}, stages=1)[1]
    two = ringnoise.combine(THETA, amplitude * np.cos(THETA), THETA, np.zeros(36), {"a": shape, "b": shape},
                            stages=1)[1]
    assert one == pytest.approx(amplitude ** 2 * coefficient / 4 / (2 * np.pi) ** 2, rel=0.02)
    assert two == pytest.approx(2 * one, rel=1e-12)


def test_combine_refuses_bad_input():
    with pytest.raises(ValueError):
        ringnoise.combine(THETA, np.cos(THETA), THETA, np.full(36, -1e-22), {})
    with pytest.raises(ValueError):
        ringnoise.combine(THETA, np.cos(THETA), THETA[:10], np.ones(36), {})
    with pytest.raises(ValueError):
        ringnoise.combine(THETA, np.cos(THETA), THETA, np.ones(36), {"a": np.ones(10)})


def test_spectrum_and_single_sideband():
    noise = ringnoise.RingNoise(frequency=3.5e9, thermal=500.0, flicker=2e8, kicks=24)
    assert noise.spectrum([1e6, 1e7]) == pytest.approx([500 / 1e12 + 2e8 / 1e18, 500 / 1e14 + 2e8 / 1e21])
    # S_phi = 7e-10 at 1 MHz, L = S_phi / 2
    assert ringnoise.single_sideband_dbc(noise, 1e6) == pytest.approx(10 * np.log10(3.5e-10), abs=1e-9)
    with pytest.raises(ValueError):
        noise.spectrum([0.0, 1e6])


# Noise tables

def noise_table():
    return ringnoise.merge_tables([ringnoise.read_noise_table(f"{CASES}/ring_noise_{part}.txt")
                                   for part in ("low", "ring")])


def test_device_noise_splits_white_and_flicker():
    white, flicker = ringnoise.device_noise(noise_table(), ["n.xring.nmp1", "n.xring.nmn1"], 3.5e9)
    assert white["n.xring.nmp1"] == pytest.approx(2e-22, rel=1e-6)
    assert white["n.xring.nmn1"] == pytest.approx(5e-23, rel=1e-6)
    assert flicker["n.xring.nmp1"] == pytest.approx(4e-16, rel=1e-6)
    assert flicker["n.xring.nmn1"] == pytest.approx(1e-18, rel=1e-6)


def test_device_noise_refuses_a_missing_device_or_frequency():
    with pytest.raises(ringnoise.NoiseTableError):
        ringnoise.device_noise(noise_table(), ["n.xring.nmp2"], 3.5e9)
    with pytest.raises(ringnoise.NoiseTableError):
        ringnoise.device_noise(noise_table(), ["n.xring.nmp1"], 3.0e9)


def test_device_noise_refuses_flicker_that_is_not_one_over_f():
    table = noise_table()
    table["onoise_n.xring.nmp1_1overf"] = table["onoise_n.xring.nmp1_1overf"] * np.array([1, 2, 1, 1])
    with pytest.raises(ringnoise.NoiseTableError):
        ringnoise.device_noise(table, ["n.xring.nmp1", "n.xring.nmn1"], 3.5e9)


def test_device_noise_passes_a_small_coupled_device_that_lifts_the_sum():
    # a hold device at 0.05% of the sum at 1 MHz that rises 80 times by 10 MHz lifts the sum by 4%
    table = noise_table()
    table["onoise_n.xring.nmn1_1overf"] = table["onoise_n.xring.nmp1_1overf"] * np.sqrt(np.array([5e-4, 4e-2, 1, 0]))
    white, flicker = ringnoise.device_noise(table, ["n.xring.nmp1", "n.xring.nmn1"], 3.5e9)
    assert flicker["n.xring.nmn1"] == pytest.approx(4e-16 * 5e-4, rel=1e-6)


@pytest.mark.parametrize("share, rise", [(0.02, 100.0), (0.02, 0.5)])
def test_device_noise_refuses_a_large_coupled_or_a_falling_device(share, rise):
    table = noise_table()
    table["onoise_n.xring.nmn1_1overf"] = table["onoise_n.xring.nmp1_1overf"] * np.sqrt(
        np.array([share, share * rise, share * rise, 0]))
    with pytest.raises(ringnoise.NoiseTableError):
        ringnoise.device_noise(table, ["n.xring.nmp1", "n.xring.nmn1"], 3.5e9)


def test_device_noise_takes_coupled_flicker_at_its_lowest_point():
    table = noise_table()
    coupled = table["onoise_n.xring.nmp1_1overf"] * np.sqrt(np.array([1, 100, 1e4, 0]) * 3e-6)
    table["onoise_n.xring.nmn1_1overf"] = coupled
    white, flicker = ringnoise.device_noise(table, ["n.xring.nmp1", "n.xring.nmn1"], 3.5e9)
    assert flicker["n.xring.nmp1"] == pytest.approx(4e-16, rel=1e-6)
    assert flicker["n.xring.nmn1"] == pytest.approx(4e-16 * 3e-6, rel=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "frequency onoise_a\n1e6 abc\n",
    "time onoise_a\n1e6 1e-11\n",
    "frequency onoise_a\n1e6 1e-11 3\n",
    "frequency onoise_a\n1e6 -1e-11\n",
    "frequency onoise_a onoise_a\n1e6 1e-11 1e-11\n",
])
def test_read_noise_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ringnoise.NoiseTableError):
        ringnoise.read_noise_table(path)


def test_read_noise_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(ringnoise.NoiseTableError):
        ringnoise.read_noise_table(tmp_path / "absent.txt")


def test_noise_devices_from_the_netlist():
    netlist = """.subckt ring vreg n1 vss
Nmp1 n1 n3 vreg vreg pmos_slvt l=20n nfin=250
Cw_n1 n1 vss 1f
.ends ring
.subckt buffer n1 out vdd vss
Nn1 s1 ac vss vss nmos_slvt l=20n nfin=3
.ends buffer
"""
    assert ringnoise.noise_devices(netlist) == ["n.xring.nmp1", "n.xbuf.nn1"]
    with pytest.raises(ValueError):
        ringnoise.noise_devices(netlist.replace("buffer", "other"))
