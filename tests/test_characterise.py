import pathlib
import re
from types import SimpleNamespace

import numpy as np
import pytest

from noscal7 import characterise, measure, model

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parents[1]


# Netlist values

def test_spice_numbers():
    assert characterise.spice_number("1.5k") == pytest.approx(1500)
    assert characterise.spice_number("62p") == pytest.approx(62e-12)
    assert characterise.spice_number("2meg") == pytest.approx(2e6)
    assert characterise.spice_number("1m") == pytest.approx(1e-3)
    assert characterise.spice_number("0.8") == pytest.approx(0.8)
    with pytest.raises(ValueError):
        characterise.spice_number("res_scale")


FILTER = """.subckt loopfilter vctrl vcm hold holdb frac_mode vdd vss
R1a vctrl r1m {1.5k*res_scale}
R1b r1m c1 {1.5k*res_scale}
C1 c1 vss {62p*cap_scale}
C2 vctrl vss {3.2p*cap_scale}
Cw_c1 c1 vss {0.2f*40*wire_scale}
.ends loopfilter
"""


def test_filter_values_scale_with_the_corner():
    scales = characterise.header_parameters("* ff\n.param vdd=0.7\n.param res_scale=1.2\n.param cap_scale=0.8\n")
    values = characterise.filter_values(FILTER, scales)
    assert values["r1a"] == pytest.approx(1800)
    assert values["r1b"] == pytest.approx(1800)
    assert values["c1"] == pytest.approx(49.6e-12)
    assert values["c2"] == pytest.approx(2.56e-12)


def test_filter_values_fail_without_the_block_or_an_element():
    scales = {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0}
    with pytest.raises(ValueError, match="no loopfilter"):
        characterise.filter_values(FILTER.replace("loopfilter", "filter"), scales)
    with pytest.raises(ValueError, match="no C2"):
        characterise.filter_values(FILTER.replace("C2 vctrl", "Cx vctrl"), scales)
    with pytest.raises(ValueError, match="no R1B"):
        characterise.filter_values(FILTER.replace("R1b r1m", "R1 r1m"), scales)
    with pytest.raises(ValueError):
        characterise.filter_values(FILTER, {"res_scale": 1.0})


# R1 in both modes

R1_LEVELS = 0.348 + np.array([-0.1, -0.05, 0.0, 0.05, 0.1])


def r1_sweeps():
    return [characterise.read_sweep(CASES / f"r1_modes_{direction}.txt") for direction in ("rising", "falling")]


def test_segment_resistances_known_answer():
    # vctrl = level +- 10 uA * R, with R1 = 1517.3 to 1519.2 ohm closed and 2999.98 ohm open
    result = characterise.segment_resistances(*r1_sweeps(), 10e-6, 1500.0, 3000.0)
    assert result["levels"] == pytest.approx(R1_LEVELS)
    assert result["integer"] == pytest.approx([1519.2, 1518.1, 1517.5, 1517.3, 1517.7], abs=1e-3)
    assert result["fractional"] == pytest.approx(np.full(5, 2999.98), abs=1e-3)


def test_segment_resistances_fail_on_swapped_or_wrong_bounds():
    rising, falling = r1_sweeps()
    with pytest.raises(ValueError, match="integer mode reads -1519.2"):
        characterise.segment_resistances(falling, rising, 10e-6, 1500.0, 3000.0)
    # a probe stated at twice its size halves every reading
    with pytest.raises(ValueError, match="integer mode reads 759.6"):
        characterise.segment_resistances(rising, falling, 20e-6, 1500.0, 3000.0)
    # a second segment of 2.1 kOhm, which the open switch would leave in series
    with pytest.raises(ValueError, match="fractional mode reads 3000.0 ohm, outside 3564.0 to 3636.0"):
        characterise.segment_resistances(rising, falling, 10e-6, 1500.0, 3600.0)


def test_segment_resistances_fail_on_a_garbled_sweep():
    rising, falling = r1_sweeps()
    with pytest.raises(ValueError, match="v\\(vctrl_fractional\\)"):
        characterise.segment_resistances(rising, {k: v for k, v in falling.items() if "fractional" not in k},
                                         10e-6, 1500.0, 3000.0)
    shifted = dict(falling, **{"v-sweep": falling["v-sweep"] + 0.01})
    with pytest.raises(ValueError, match="different C1 levels"):
        characterise.segment_resistances(rising, shifted, 10e-6, 1500.0, 3000.0)
    with pytest.raises(ValueError, match="not positive"):
        characterise.segment_resistances(rising, falling, 0.0, 1500.0, 3000.0)


class FolderCorner:
    def __init__(self, folder):
        self.folder = folder

    def includes(self):
        return "* corner"


def test_r1_modes_reads_its_deck(monkeypatch, tmp_path):
    decks = []

    def fake_run(corner, name, text, ledger):
        decks.append(text)
        for direction in ("rising", "falling"):
            (corner.folder / f"{name}_{direction}.txt").write_text((CASES / f"r1_modes_{direction}.txt").read_text())

    monkeypatch.setattr(characterise, "run", fake_run)
    result = characterise.r1_modes(FolderCorner(tmp_path), 0.348, 1500.0, 3000.0, {})
    assert result["integer"][2] == pytest.approx(1517.5, abs=1e-3)
    # one filter with frac_mode low and one with it high, hold off, each C1 node held at the swept level
    assert "xinteger vctrl_integer vcm hold holdb_integer frac_integer vdd 0 loopfilter" in decks[0]
    assert "vfrac_integer frac_integer_drive 0 {vdd*0}" in decks[0]
    assert "vfrac_fractional frac_fractional_drive 0 {vdd*1}" in decks[0]
    assert "vhold hold_drive 0 {vdd*0}" in decks[0]
    assert "dc vlevel 0.248000 0.460500 0.050000" in decks[0]
    # the same sweep around another vcm is refused
    with pytest.raises(characterise.CharacterisationFailed, match="C1 swept"):
        characterise.r1_modes(FolderCorner(tmp_path), 0.33, 1500.0, 3000.0, {})


def test_r1_modes_fails_without_its_output(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "run", lambda corner, name, text, ledger: None)
    with pytest.raises(characterise.CharacterisationFailed, match="r1_modes: .*r1_modes_rising.txt"):
        characterise.r1_modes(FolderCorner(tmp_path), 0.348, 1500.0, 3000.0, {})


def filter_ports(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    assert found, f"{path} has no subcircuit {name}"
    return [port for port in found.group(1).split() if "=" not in port and port.lower() != "params:"]


def test_every_filter_instance_wires_frac_mode():
    ports = filter_ports(ROOT / "spice" / "loopfilter.sp", "loopfilter")
    assert ports == ["vctrl", "vcm", "hold", "holdb", "frac_mode", "vdd", "vss"]
    assert filter_ports(ROOT / "benches" / "behavioural" / "blocks.sp", "loopfilter_behavioural") == ports
    # the characterisation decks run integer mode
    words = characterise.LOOPFILTER.split()
    assert len(words) == len(ports) + 2 and words[1 + ports.index("frac_mode")] == "0"
    decks = [*(ROOT / "benches").glob("*.sp"), *(ROOT / "benches" / "behavioural").glob("*.sp")]
    instances = [line.split() for deck in decks for line in deck.read_text().splitlines()
                 if re.match(r"(?i)^x\S+\s.*\bloopfilter(_behavioural)?\b", line)]
    assert len(instances) >= 6
    for words in instances:
        nodes = [word for word in words[1:] if "=" not in word]
        assert len(nodes) == len(ports) + 1, words


# Sweeps

def test_read_sweep_of_a_pump_run():
    sweep = characterise.read_sweep(CASES / "pump_sweep.txt")
    assert sweep["v-sweep"] == pytest.approx([0.25, 0.30, 0.35, 0.40, 0.45])
    assert sweep["i(vset)"][2] == pytest.approx(45.34e-6, rel=1e-3)


def test_read_sweep_rejects_bad_files(tmp_path):
    with pytest.raises(ValueError, match="missing.txt"):
        characterise.read_sweep(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text((CASES / "pump_sweep.txt").read_text().replace("4.5341332623e-05", "nan"))
    with pytest.raises(ValueError, match="NaN"):
        characterise.read_sweep(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" v-sweep i(vset)\n 0.25 1e-6 2e-6\n")
    with pytest.raises(ValueError, match="columns"):
        characterise.read_sweep(short)
    transient = tmp_path / "transient.txt"
    transient.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    with pytest.raises(ValueError, match="dc sweep"):
        characterise.read_sweep(transient)


# Ring windows

def test_window_frequencies_read_each_level():
    # 4 GHz up to 5 ns, then 3 GHz
    edges = np.concatenate([np.arange(0.1e-9, 5e-9, 0.25e-9), 5e-9 + np.arange(0, 5e-9, 1 / 3e9)])
    result = characterise.window_frequencies(edges, [(2e-9, 3e-9), (6e-9, 8e-9)])
    assert result == pytest.approx([4e9, 3e9], rel=1e-9)


def test_window_frequencies_fail_on_a_stalled_or_moving_level():
    edges = np.arange(0.1e-9, 5e-9, 0.25e-9)
    with pytest.raises(ValueError, match="0 edges"):
        characterise.window_frequencies(edges, [(6e-9, 7e-9)])
    with pytest.raises(ValueError, match="2 edges"):
        characterise.window_frequencies(edges, [(1.0e-9, 1.4e-9)])
    moving = np.concatenate([np.arange(0.1e-9, 2e-9, 0.25e-9), 2e-9 + np.arange(0, 2e-9, 1 / 3e9)])
    with pytest.raises(ValueError, match="periods"):
        characterise.window_frequencies(moving, [(1e-9, 2.5e-9)])

    # A level still creeping by 0.2 % a period fails too
    creeping = np.cumsum(0.25e-9 * (1 + 0.002 * np.arange(12)))
    with pytest.raises(ValueError, match="periods"):
        characterise.window_frequencies(creeping, [(0, 3.5e-9)])


def test_window_frequencies_use_the_last_periods():
    # 1 % slow for four periods, then settled at 4 GHz
    periods = np.concatenate([np.full(4, 0.2525e-9), np.full(3, 0.25e-9)])
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert characterise.window_frequencies(edges, [(0, 2e-9)]) == pytest.approx([4e9], rel=1e-9)
    assert characterise.window_frequencies(edges, [(0, 2e-9)], periods=7, spread=0.02)[0] < 3.98e9


# Delays

def test_edge_delays_pair_each_effect_with_its_cause():
    causes = np.arange(10) * 250e-12
    assert characterise.edge_delays(causes, causes[2:] + 30e-12, 250e-12) == pytest.approx(np.full(8, 30e-12))
    with pytest.raises(ValueError, match="no cause"):
        characterise.edge_delays(causes + 1e-9, causes[2:], 250e-12)
    with pytest.raises(ValueError, match="exceeds"):
        characterise.edge_delays(causes[::4], causes[1::4] + 30e-12, 250e-12)
    with pytest.raises(ValueError):
        characterise.edge_delays([], causes, 250e-12)


def square(time, rises, falls, vdd=0.7, edge=10e-12):
    """A two-level wave with linear edges of the given length centred on the given times."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        value += up - down
    return vdd * value


def detector_edges(up_delay=20e-12, dn_delay=25e-12, reset=60e-12):
    time = np.arange(0, 10e-9, 1e-12)
    ref = np.array([1e-9, 5e-9])
    divider = ref + np.array([50e-12, -50e-12])
    up_on, dn_on = ref + up_delay, divider + dn_delay
    off = np.maximum(up_on, dn_on) + reset
    waves = {"ref": square(time, ref, ref + 1e-9), "fdiv": square(time, divider, divider + 0.3e-9),
             "up": square(time, up_on, off), "dn": square(time, dn_on, off)}
    return {name: {edge: measure.crossings(time, wave, 0.35, edge) for edge in ("rise", "fall")}
            for name, wave in waves.items()}


def cycles(edges, swap=False):
    up, dn = ("dn", "up") if swap else ("up", "dn")
    return characterise.detector_cycles(edges["ref"]["rise"], edges["fdiv"]["rise"], edges[up]["rise"],
                                        edges[up]["fall"], edges[dn]["rise"], edges[dn]["fall"], 4e-9)


def test_detector_cycles_known_answer():
    rows = cycles(detector_edges())
    assert rows[:, 0] == pytest.approx([50e-12, -50e-12], abs=0.1e-12)
    assert rows[:, 1] == pytest.approx([60e-12, 60e-12], abs=0.1e-12)
    assert rows[:, 2] == pytest.approx([-5e-12, -5e-12], abs=0.1e-12)


def test_detector_cycles_see_swapped_outputs():
    # Swapped outputs are timed from the wrong inputs, so the divider offset shows up twice in the skew
    assert cycles(detector_edges(), swap=True)[:, 2] == pytest.approx([105e-12, -95e-12], abs=0.1e-12)
    rows = cycles(detector_edges(up_delay=25e-12, dn_delay=20e-12))
    assert rows[:, 2] == pytest.approx([5e-12, 5e-12], abs=0.1e-12)


def test_detector_cycles_fail_on_a_missing_edge():
    edges = detector_edges()
    edges["fdiv"]["rise"] = edges["fdiv"]["rise"][:1]
    with pytest.raises(ValueError, match="0 fdiv"):
        cycles(edges)
    edges = detector_edges()
    edges["dn"]["fall"] = edges["dn"]["fall"][1:]
    with pytest.raises(ValueError, match="DN falling"):
        cycles(edges)


# LDO fit

def cycle_means(time, value, edges):
    """Mean of value over each interval between successive edges."""
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    area = np.interp(edges, time, cumulative)
    return np.diff(area) / np.diff(edges)


def sampled_step(poles, step=2e-9, period=0.25e-9, stop=8e-9, height=0.14e9):
    """Per-period means of f0 + height times the step response of the poles, on a fine grid."""
    time = np.arange(0, stop, 0.2e-12)
    elapsed = np.maximum(time - step, 0)
    if len(poles) == 1:
        response = 1 - np.exp(-2 * np.pi * poles[0] * elapsed)
    else:
        a, b = 2 * np.pi * np.asarray(poles)
        response = 1 - (b * np.exp(-a * elapsed) - a * np.exp(-b * elapsed)) / (b - a)
    value = 3.9e9 + height * response
    edges = np.arange(0.1e-9, stop - period, period)
    return edges, cycle_means(time, value, edges), step


def test_fit_finds_a_single_pole():
    poles, residual = characterise.fit_poles(*sampled_step((1.5e9,)))
    assert len(poles) == 1
    assert poles[0] == pytest.approx(1.5e9, rel=0.02)
    assert residual < 1e-3


def test_fit_finds_two_poles():
    poles, residual = characterise.fit_poles(*sampled_step((0.6e9, 2.4e9), stop=12e-9))
    assert len(poles) == 2
    assert poles[0] == pytest.approx(0.6e9, rel=0.05)
    assert poles[1] == pytest.approx(2.4e9, rel=0.15)


def test_fit_rejects_short_or_misplaced_records():
    edges, values, step = sampled_step((1.5e9,))
    with pytest.raises(ValueError, match="edges for"):
        characterise.fit_poles(edges[:-2], values, step)
    with pytest.raises(ValueError, match="too few"):
        characterise.fit_poles(edges[:5], values[:4], step)
    with pytest.raises(ValueError, match="outside"):
        characterise.fit_poles(edges, values, 20e-9)
    with pytest.raises(ValueError, match="before the step"):
        characterise.fit_poles(edges, values, edges[1])


# Cold start and output

def test_settling_pairs_sample_the_record():
    time = np.linspace(0, 1e-6, 101)
    pairs = characterise.settling_pairs(time, 0.35 * time / 1e-6, 0.25e-6)
    assert [round(at * 1e6, 3) for at, _ in pairs] == [0, 0.25, 0.5, 0.75, 1.0]
    assert pairs[2][1] == pytest.approx(0.175)
    with pytest.raises(ValueError):
        characterise.settling_pairs(time[:1], time[:1], 0.25e-6)


def small_parameters():
    return model.Parameters(
        corner="tt", vdd=0.7, f_ref=250e6, r1=1.52e3, r1_frac=3.0e3, c1=62e-12, c2=3.2e-12, r_hold=25.0, vcm=0.35,
        vcm_current_limit=1.6e-3, vcm_settling=((0.0, 0.0), (1e-6, 0.3)),
        bands={6: model.Band(vctrl=np.array([0.31, 0.35]), frequency=np.array([3.6e9, 4.0e9])),
               7: model.Band(vctrl=np.array([0.35]), frequency=np.array([3.8e9]))},
        ldo_poles=(1.9e9,), pump_codes=np.array([1, 27]), pump_vctrl=np.array([0.25, 0.45]),
        pump_up=np.array([[1.6e-6, 1.7e-6], [44e-6, 46e-6]]), pump_dn=np.array([[1.7e-6, 1.6e-6], [46e-6, 44e-6]]),
        leak=-2e-9, reset_pulse=60e-12, up_dn_skew=-2e-12, up_width_offset=-3e-12, refbuf_delay=31e-12, buffer_delay=25e-12,
        divider_delay=57e-12, divider_edge=(34e-12, 28e-12))


def test_figures_flatten_arrays_with_indices():
    lines = characterise.figures(small_parameters())
    assert "model_band_06_f_000_ghz = 3.600000" in lines
    assert "model_band_07_vctrl_000_v = 0.350000" in lines
    assert "model_pump_up_27_1 = 4.6e-05" in lines
    assert "model_pump_dn_01_0 = 1.7e-06" in lines
    assert "model_ldo_poles_0 = 1.9e+09" in lines
    assert "model_r1 = 1520" in lines and "model_r1_frac = 3000" in lines
    assert "model_vcm_settling_001_vcm = 0.3" in lines
    assert all(" = " in line and line.startswith("model_") for line in lines)


def test_stop_time_lies_on_the_grid_after_the_last_corner():
    assert characterise.stop_time(1.0e-9) == pytest.approx(1.06)
    assert characterise.stop_time(1.005e-9) == pytest.approx(1.08)


def test_far_bands_take_the_nearest_curve_scaled_to_their_own_midrail():
    vcm = 0.35
    bands = {5: model.Band(vctrl=np.array([0.25, 0.35, 0.45]), frequency=np.array([3.0e9, 4.0e9, 4.8e9])),
             6: model.Band(vctrl=np.array([0.25, 0.35, 0.45]), frequency=np.array([2.8e9, 3.8e9, 4.5e9]))}
    midrail = [5.0e9, 4.5e9, 4.0e9, 3.8e9, 3.7e9, 4.0e9, 3.8e9, 3.1e9]
    scaled = characterise.scale_far_bands(bands, midrail, vcm)
    assert scaled == [0, 1, 2, 3, 4, 7]
    assert bands[0].frequency == pytest.approx([3.75e9, 5.0e9, 6.0e9])
    assert bands[7].frequency == pytest.approx(np.array([2.8e9, 3.8e9, 4.5e9]) * 3.1 / 3.8)
    assert bands[5].frequency[1] == 4.0e9

    parameters = small_parameters()
    parameters.bands = bands
    assert characterise.scaled_bands(parameters) == [0, 1, 2, 3, 4, 7]


# Mid-rail frequencies of the tt bank (bands_vcm, tt)
TT_MIDRAIL = np.array([7.816, 7.183, 6.622, 6.161, 5.734, 5.386, 5.055, 4.786, 4.517, 4.302, 4.084, 3.910, 3.718,
                       3.574, 3.420, 3.300, 3.164, 3.061, 2.947, 2.859, 2.746, 2.671, 2.583, 2.518, 2.424, 2.367,
                       2.298, 2.247, 2.172, 2.127, 2.072, 2.031]) * 1e9


def test_nearest_band_known_answers():
    assert characterise.nearest_band(TT_MIDRAIL, 3.5e9) == 13
    assert characterise.nearest_band(TT_MIDRAIL, 4.0e9) == 10
    assert characterise.nearest_band(TT_MIDRAIL, 3.0e9) == 18
    # just above and just below the middle of bands 13 and 14
    middle = (TT_MIDRAIL[13] + TT_MIDRAIL[14]) / 2
    assert characterise.nearest_band(TT_MIDRAIL, middle + 1e6) == 13
    assert characterise.nearest_band(TT_MIDRAIL, middle - 1e6) == 14
    # a bank in the other order gives the mirrored band
    assert characterise.nearest_band(TT_MIDRAIL[::-1], 3.5e9) == 31 - 13
    # beyond the bank, the band at that end
    assert characterise.nearest_band(TT_MIDRAIL, 9.0e9) == 0
    assert characterise.nearest_band(TT_MIDRAIL, 1.0e9) == 31


def test_nearest_band_fails_on_a_garbled_bank_or_target():
    with pytest.raises(ValueError, match="missing"):
        characterise.nearest_band(np.where(np.arange(32) == 12, np.nan, TT_MIDRAIL), 3.5e9)
    with pytest.raises(ValueError, match="missing"):
        characterise.nearest_band(-TT_MIDRAIL, 3.5e9)
    with pytest.raises(ValueError, match="shape"):
        characterise.nearest_band([], 3.5e9)
    with pytest.raises(ValueError, match="shape"):
        characterise.nearest_band(TT_MIDRAIL.reshape(4, 8), 3.5e9)
    with pytest.raises(ValueError, match="target"):
        characterise.nearest_band(TT_MIDRAIL, float("nan"))
    with pytest.raises(ValueError, match="target"):
        characterise.nearest_band(TT_MIDRAIL, 0.0)


def test_measure_curves_takes_only_scaled_bands(tmp_path):
    parameters = small_parameters()

    class Corner:
        folder = tmp_path

    with pytest.raises(ValueError, match="band 6 holds no scaled curve"):
        characterise.measure_curves(Corner(), parameters, [6])
    with pytest.raises(ValueError, match="band 12 holds no scaled curve"):
        characterise.measure_curves(Corner(), parameters, [12])


# Band sweep

def test_sweep_step_gives_fifty_steps_a_cycle():
    assert characterise.sweep_step(3.300e9, 4.0) == pytest.approx(6.0)
    assert characterise.sweep_step(2.0e9, 4.0) == pytest.approx(10.0)
    assert characterise.sweep_step(2.0e9, 3.0) == pytest.approx(10.0)
    # never shorter than the corner's own step
    assert characterise.sweep_step(6.0e9, 4.0) == pytest.approx(4.0)
    assert characterise.sweep_step(6.0e9, 3.0) == pytest.approx(3.3)
    for frequency in (3.3e9, 2.81e9, 3.9e9):
        assert characterise.sweep_step(frequency, 1.0) * 1e-12 * frequency * 50 <= 1


def test_sweep_step_fails_without_a_frequency():
    for frequency in (0.0, -3e9, float("nan"), float("inf")):
        with pytest.raises(ValueError, match="no time step"):
            characterise.sweep_step(frequency, 4.0)
    with pytest.raises(ValueError, match="shortest"):
        characterise.sweep_step(3e9, 0.0)


def test_sweep_schedule_steps_on_the_grid():
    levels, windows, last = characterise.sweep_schedule(range(16, 32), 0.7)
    assert len(windows) == 16
    # band 16 from the operating point, band 17 after one flip, band 24 after four
    assert windows[0][0] == pytest.approx(characterise.FIRST_SETTLE_NS * 1e-9)
    assert windows[1][0] - windows[0][1] == pytest.approx(characterise.BAND_SETTLE_NS * 1e-9, abs=20e-12)
    assert windows[8][0] - windows[7][1] == pytest.approx(4 * characterise.BAND_SETTLE_NS * 1e-9, abs=20e-12)
    assert windows[-1][1] - windows[-1][0] == pytest.approx(0.9e-9 * (1 + 0.075 * 31))
    for text in levels.values():
        times = [float(value[:-1]) for value in text[4:-1].split()[::2]]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert levels["band4"].startswith("pwl(0.000n 0.700000 ")
    assert levels["band0"].startswith("pwl(0.000n 0.000000 ")
    assert last > windows[-1][1] - 1e-15


def test_edge_times_of_a_ramp_and_an_rc_edge():
    # A 100 ps ramp of 0.7 V: 40 ps from 10% to 50%, 40 ps from 50% to 90%
    time = np.linspace(0, 2e-9, 20001)
    ramp = np.clip((time - 0.5e-9) / 100e-12, 0, 1) * 0.7
    middles = measure.crossings(time, ramp, 0.35, "rise")
    assert characterise.edge_times(time, ramp, 0.7, middles) == pytest.approx((40e-12, 40e-12), abs=0.2e-12)

    # An RC edge of 30 ps: ln(1.8) tau below the middle and ln(5) tau above, so the order of the two matters
    rc = np.where(time > 0.5e-9, 0.7 * (1 - np.exp(-(time - 0.5e-9) / 30e-12)), 0.0)
    middles = measure.crossings(time, rc, 0.35, "rise")
    lower, upper = characterise.edge_times(time, rc, 0.7, middles)
    assert lower == pytest.approx(30e-12 * np.log(1.8), abs=0.2e-12)
    assert upper == pytest.approx(30e-12 * np.log(5), abs=0.2e-12)


def test_edge_times_needs_whole_edges():
    time = np.linspace(0, 2e-9, 20001)
    stalled = np.clip((time - 0.5e-9) / 100e-12, 0, 0.8) * 0.7
    middles = measure.crossings(time, stalled, 0.35, "rise")
    with pytest.raises(ValueError, match="90%"):
        characterise.edge_times(time, stalled, 0.7, middles)
    with pytest.raises(ValueError, match="no rising edge"):
        characterise.edge_times(time, stalled, 0.7, [])


def test_width_offset_known_answer():
    # 40 uA each way, 60 ps reset: a 3 ps wider UP shows in both cycles, in either order
    up = dn = 40e-6
    offsets = np.array([50e-12, -50e-12])
    charges = np.array([up * (50e-12 + 60e-12 + 3e-12) - dn * 60e-12, up * (60e-12 + 3e-12) - dn * 110e-12])
    offset, spread = characterise.width_offset(offsets, charges, up, dn, 60e-12)
    assert offset == pytest.approx(3e-12, abs=1e-16) and spread == pytest.approx(0, abs=1e-16)
    offset, _ = characterise.width_offset(offsets[::-1], charges[::-1], up, dn, 60e-12)
    assert offset == pytest.approx(3e-12, abs=1e-16)
    # Narrower UP, and DN stronger than UP
    charges = np.array([41e-6 * (110e-12 - 2e-12) - 42e-6 * 60e-12, 41e-6 * (60e-12 - 2e-12) - 42e-6 * 110e-12])
    offset, _ = characterise.width_offset(offsets, charges, 41e-6, 42e-6, 60e-12)
    assert offset == pytest.approx(-2e-12, abs=1e-16)


def test_width_offset_bad_input():
    with pytest.raises(ValueError, match="late and early"):
        characterise.width_offset([50e-12, 40e-12], [1e-15, 1e-15], 40e-6, 40e-6, 60e-12)
    with pytest.raises(ValueError, match="two or more"):
        characterise.width_offset([50e-12], [1e-15], 40e-6, 40e-6, 60e-12)
    with pytest.raises(ValueError, match="positive"):
        characterise.width_offset([50e-12, -50e-12], [1e-15, 1e-15], 0.0, 40e-6, 60e-12)


# Bands for a lock

def test_the_pair_lies_either_side_of_the_target():
    # 7.5 % steps from 6.5 GHz: band 7 runs at 3.906 GHz and band 6 at 4.199 GHz
    midrail = 6.5e9 / 1.075 ** np.arange(32)
    assert characterise.bracketing_bands(midrail, 4.0e9) == (6, 7)
    assert characterise.bracketing_bands(midrail, 3.0e9) == (10, 11)
    # a band exactly on the target counts as the faster one
    assert characterise.bracketing_bands(midrail, midrail[9]) == (9, 10)


def test_the_pair_fails_off_the_range_or_on_a_garbled_sweep():
    midrail = 6.5e9 / 1.075 ** np.arange(32)
    with pytest.raises(ValueError, match="not on both sides"):
        characterise.bracketing_bands(midrail, 7.0e9)
    with pytest.raises(ValueError, match="not on both sides"):
        characterise.bracketing_bands(midrail, 0.5e9)
    with pytest.raises(ValueError, match="band 5 runs no slower than band 4"):
        characterise.bracketing_bands(np.where(np.arange(32) == 5, midrail[3], midrail), 4.0e9)
    with pytest.raises(ValueError, match="NaN"):
        characterise.bracketing_bands(np.where(np.arange(32) == 20, np.nan, midrail), 4.0e9)
    with pytest.raises(ValueError, match="fewer than two"):
        characterise.bracketing_bands(midrail[:1], 4.0e9)


def test_the_nearer_band_in_both_orders():
    midrail = {6: 4.20e9, 7: 3.95e9}
    assert characterise.nearer_band(midrail, (6, 7), 4.0e9) == 7
    assert characterise.nearer_band(midrail, (7, 6), 4.0e9) == 7
    midrail = {6: 4.03e9, 7: 3.80e9}
    assert characterise.nearer_band(midrail, (6, 7), 4.0e9) == 6
    assert characterise.nearer_band(midrail, (7, 6), 4.0e9) == 6
    assert characterise.nearer_band({6: 4.1e9, 7: 3.9e9}, (6, 7), 4.0e9) == 6
    with pytest.raises(ValueError, match="not a number"):
        characterise.nearer_band({6: np.nan, 7: 3.9e9}, (6, 7), 4.0e9)
    with pytest.raises(ValueError, match="no band"):
        characterise.nearer_band(midrail, (), 4.0e9)


def test_band_ranges_join_neighbours():
    assert characterise.band_ranges([12, 0, 1, 2, 13, 31]) == "0 to 2, 12, 13 and 31"
    assert characterise.band_ranges([0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 12, 13, 14]) == "0 to 9 and 12 to 14"
    assert characterise.band_ranges([10, 11]) == "10 and 11"
    assert characterise.band_ranges([7]) == "7"
    assert characterise.band_ranges([]) == "none"

# Lock points of the model bench on measured curves

def bench_runs(monkeypatch, picks):
    """Calibrations that end on picks[n] (the relock on picks[16]) and a curve measurement that records its bands."""
    from noscal7 import controller, model_bench

    measured = []

    def calibration(parameters, n, mode, folder):
        return {"band": picks[n], "code": 30}

    def relocked(parameters, folder, n_from, n_to):
        return {"band": picks[n_to], "code": 30}

    def measure(corner, parameters, bands):
        measured.append(list(bands))
        for band in bands:
            parameters.bands[band] = model.Band(parameters.bands[band].vctrl, parameters.bands[band].frequency)

    monkeypatch.setattr(controller, "run_calibration", calibration)
    monkeypatch.setattr(controller, "run_relock", relocked)
    monkeypatch.setattr(characterise, "measure_curves", measure)
    return model_bench, measured


def scaled_bank():
    parameters = small_parameters()
    midrail = [4.4e9, 4.2e9, 4.0e9, 3.8e9, 3.6e9, 3.4e9, 3.6e9, 3.4e9]
    characterise.scale_far_bands(parameters.bands, midrail, parameters.vcm)
    return parameters


def test_lock_points_on_measured_curves_run_once(monkeypatch, tmp_path):
    model_bench, measured = bench_runs(monkeypatch, {12: 7, 14: 6, 16: 7})
    parameters = scaled_bank()

    class Corner:
        folder = tmp_path

    calibrations, relocked = model_bench.measured_lock_points(Corner(), parameters)
    assert measured == []
    assert {n: result["band"] for n, result in calibrations.items()} == {12: 7, 16: 7, 14: 6}
    assert relocked["band"] == 7


def test_a_lock_on_a_scaled_curve_measures_it_and_runs_again(monkeypatch, tmp_path):
    parameters = scaled_bank()

    class Corner:
        folder = tmp_path

    # the relock and N = 16 end on band 3, N = 14 on band 0, both scaled
    model_bench, measured = bench_runs(monkeypatch, {12: 6, 14: 0, 16: 3})
    model_bench.measured_lock_points(Corner(), parameters)
    assert measured == [[0, 3]]
    assert characterise.scaled_bands(parameters) == [1, 2, 4, 5]

    # in the other order of the picks, the same bands
    parameters = scaled_bank()
    model_bench, measured = bench_runs(monkeypatch, {12: 3, 14: 6, 16: 0})
    model_bench.measured_lock_points(Corner(), parameters)
    assert measured == [[0, 3]]


def test_a_lock_that_moves_after_a_measurement_is_measured_in_the_next_round(monkeypatch, tmp_path):
    parameters = scaled_bank()

    class Corner:
        folder = tmp_path

    model_bench, measured = bench_runs(monkeypatch, {12: 6, 14: 6, 16: 2})
    from noscal7 import controller

    # N = 16 ends on band 2 while band 2 is scaled, then on band 3
    def calibration(parameters, n, mode, folder):
        if n == 16 and not isinstance(parameters.bands[2], characterise.ScaledBand):
            return {"band": 3, "code": 30}
        return {"band": {12: 6, 14: 6, 16: 2}[n], "code": 30}

    monkeypatch.setattr(controller, "run_calibration", calibration)
    monkeypatch.setattr(controller, "run_relock", lambda parameters, folder, n_from, n_to: {"band": 6, "code": 30})
    calibrations, _ = model_bench.measured_lock_points(Corner(), parameters)
    assert measured == [[2], [3]]
    assert calibrations[16]["band"] == 3


def test_lock_points_that_never_reach_a_measured_curve_fail(monkeypatch, tmp_path):
    from noscal7 import model_bench

    parameters = scaled_bank()

    class Corner:
        folder = tmp_path

    monkeypatch.setattr(characterise, "measure_curves", lambda corner, parameters, bands: None)
    monkeypatch.setattr(model_bench.controller, "run_calibration", lambda *args: {"band": 2, "code": 30})
    monkeypatch.setattr(model_bench.controller, "run_relock", lambda *args, **kwargs: {"band": 2, "code": 30})
    with pytest.raises(RuntimeError, match="scaled curves after 4 rounds"):
        model_bench.measured_lock_points(Corner(), parameters)

    # a result without its band is an error, not a pass
    monkeypatch.setattr(model_bench.controller, "run_relock", lambda *args, **kwargs: {"code": 30})
    with pytest.raises(KeyError):
        model_bench.measured_lock_points(Corner(), parameters)


# Source stepping with gmin stepping behind it

def stepping_runs(monkeypatch, tmp_path, failures):
    """Decks that reach the simulator, failing the first `failures` of them with a log left behind."""
    texts = []

    def simulate(corner, name, text):
        texts.append(text)
        (corner.folder / f"{name}.log").write_text(f"attempt {len(texts)}\n")
        if len(texts) <= failures:
            raise characterise.runner.SimulationFailed(f"{name}: ngspice exit 1, ['simulation(s) aborted']")

    monkeypatch.setattr(characterise.runner, "simulate", simulate)
    return texts


DECK = "* noscal7 characterisation: pump\n.include header\nvset vctrl 0 0.35\n.end\n"


def test_source_stepping_goes_after_the_title(monkeypatch, tmp_path):
    texts = stepping_runs(monkeypatch, tmp_path, 0)
    ledger = {}
    characterise.run_source_stepping(SimpleNamespace(folder=tmp_path), "pump", DECK, ledger)
    assert texts == [DECK.replace("pump\n", "pump\n.option gminsteps=0\n", 1)]
    assert "pump" in ledger
    assert not (tmp_path / "pump_source_stepping.log").exists()


def test_gmin_stepping_runs_where_source_stepping_fails(monkeypatch, tmp_path, capsys):
    texts = stepping_runs(monkeypatch, tmp_path, 1)
    characterise.run_source_stepping(SimpleNamespace(folder=tmp_path), "pump", DECK, {})
    assert texts[1] == DECK and "gminsteps=0" in texts[0]
    assert (tmp_path / "pump_source_stepping.log").read_text() == "attempt 1\n"
    assert (tmp_path / "pump.log").read_text() == "attempt 2\n"
    assert "source stepping failed" in capsys.readouterr().out


def test_both_steppings_failing_fails(monkeypatch, tmp_path):
    texts = stepping_runs(monkeypatch, tmp_path, 2)
    with pytest.raises(characterise.CharacterisationFailed, match="aborted"):
        characterise.run_source_stepping(SimpleNamespace(folder=tmp_path), "pump", DECK, {})
    assert len(texts) == 2
