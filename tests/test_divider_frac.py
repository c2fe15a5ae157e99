from pathlib import Path

import numpy as np
import pytest

from noscal7 import benchpost
from noscal7.measure import divider_cycles

VDD = 0.7
STEP = 5e-12
FIRST = 17  # input periods from the start to the first fdiv rise
STEPS = [15, 16, 15, 15, 16, 15, 15, 15, 16]
RANDOM = [12, 9, 20, 11, 16, 18, 9, 14]


def sequence(late_steps):
    moduli = [16] + STEPS + RANDOM
    late = [0] + [late_steps] * len(STEPS) + [0, 1] * (len(RANDOM) // 2)
    return moduli, late


def write_states(path, moduli, late):
    lines = ["* program sequence"]
    for state, value in enumerate(moduli):
        following = min(state + 1, len(moduli) - 1)
        flag = late[following] if following != state else 0
        bits = " ".join(f"{(value >> bit) & 1}s" for bit in range(4, -1, -1))
        lines.append(f"{state} {bits} {flag}s 0 -> {following}")
    path.write_text("\n".join(lines) + "\n")


def ramp(time, edges, levels, width=20e-12):
    """A waveform that moves linearly to each level over width, starting at each edge, from levels[0]."""
    value = np.full(time.shape, float(levels[0]))
    for edge, before, after in zip(edges, levels, levels[1:]):
        inside = np.clip((time - edge) / width, 0, 1)
        value += (after - before) * inside
    return value


def write_clock(folder, tag, moduli, late, lengths=None, high=None, rises=None, drop=None):
    """Waveforms of a divider whose cycles last the given input periods (default the intended ones).

    fdiv is high for high[k] periods of cycle k (default 1), the pins take moduli[k + 1] 30 ps (early) or
    300 ps (late) after rise k, and the register's master enable is high from one to two periods after each
    rise. rises keeps only that many fdiv edges, and drop leaves out one column."""
    period = 1 / benchpost.CLOCKS[tag]
    lengths = list(moduli[:-1]) if lengths is None else lengths
    high = [1] * len(lengths) if high is None else high
    edges = [FIRST * period]
    for length in lengths:
        edges.append(edges[-1] + length * period)
    edges = edges[:rises]
    stop = edges[-1] + 8 * period
    time = np.arange(0, stop, STEP)
    wave = {"time": time}

    fdiv_edges, fdiv_levels = [], [0]
    enable_edges, enable_levels = [], [0]
    for index, edge in enumerate(edges):
        width = high[min(index, len(high) - 1)] * period
        fdiv_edges += [edge - 10e-12, edge + width - 10e-12]
        fdiv_levels += [VDD, 0]
        enable_edges += [edge + period - 10e-12, edge + 2 * period - 10e-12]
        enable_levels += [VDD, 0]
    wave["v(fdiv)"] = ramp(time, fdiv_edges, fdiv_levels)
    wave["v(xdiv.master_en)"] = ramp(time, enable_edges, enable_levels)

    for bit in range(4, -1, -1):
        pin_edges, pin_levels = [], [VDD * ((moduli[0] >> bit) & 1)]
        for index, edge in enumerate(edges[:len(moduli) - 1]):
            delay = 290e-12 if late[index + 1] else 20e-12
            pin_edges.append(edge + delay)
            pin_levels.append(VDD * ((moduli[index + 1] >> bit) & 1))
        wave[f"v(n{bit})"] = ramp(time, pin_edges, pin_levels)
    wave["v(vdd)"] = np.full(time.shape, VDD)

    names = [name for name in wave if name != drop]
    with open(folder / f"divider_frac_{tag}.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(wave[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    write_states(folder / f"sequence_{tag}.states", moduli, late)


def exact_folder(folder, **changes):
    for tag, late_steps in (("f3000", 0), ("f4000", 1)):
        moduli, late = sequence(late_steps)
        write_clock(folder, tag, moduli, late, **changes.get(tag, {}))
    return folder


def figures(folder, capsys):
    benchpost.divider_frac(folder)
    output = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


# divider_cycles

def test_cycles_known_answer():
    period = 1 / 3e9
    rises = np.cumsum([0, 16, 15, 16, 9]) * period + 1e-9
    errors = divider_cycles(rises, period, [16, 15, 16, 9, 20])
    assert errors == pytest.approx([0, 0, 0, 0], abs=1e-9)


def test_cycles_one_period_off_in_both_directions():
    period = 1 / 4e9
    rises = np.cumsum([0, 17, 15, 15, 9]) * period
    errors = divider_cycles(rises, period, [16, 15, 16, 9, 20])
    assert errors == pytest.approx([1, 0, -1, 0], abs=1e-9)


def test_cycles_need_one_rise_a_modulus():
    period = 1 / 3e9
    with pytest.raises(ValueError, match="at least 4"):
        divider_cycles(np.arange(3) * 16 * period, period, [16, 16, 16, 16])
    with pytest.raises(ValueError, match="increasing"):
        divider_cycles([0, 2e-9, 1e-9], period, [16, 16, 16])
    with pytest.raises(ValueError, match="whole"):
        divider_cycles([0, 2e-9, 4e-9], period, [16, 15.5, 16])


# read_states

def test_states_known_answer(tmp_path):
    write_states(tmp_path / "s.states", [16, 15, 9, 20], [0, 1, 0, 1])
    assert benchpost.read_states(tmp_path / "s.states") == ([16, 15, 9, 20], [0, 1, 0, 1])


@pytest.mark.parametrize("line, message", [
    ("1 0s 1s 1s 1s 1s 0s 0 -> 2", "where 2 was due"),
    ("2 0s 1s 1s 1s 2s 0s 0 -> 3", "not a state line"),
    ("2 0s 1s 1s 1s 1s 0s 0 -> 4", "goes to 4"),
    ("2 0s 1s 1s 1s 1s 0s 0 3", "not a state line"),
    ("two 0s 1s 1s 1s 1s 0s 0 -> 3", "integers"),
])
def test_garbled_states_fail(tmp_path, line, message):
    write_states(tmp_path / "s.states", [16, 15, 9, 20], [0, 1, 0, 1])
    lines = (tmp_path / "s.states").read_text().splitlines()
    lines[3] = line
    (tmp_path / "s.states").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=message):
        benchpost.read_states(tmp_path / "s.states")


# the bench's figures

def test_exact_divider_has_no_wrong_cycle(tmp_path, capsys):
    values = figures(exact_folder(tmp_path), capsys)
    count = len(STEPS) + len(RANDOM)
    assert values["cycles_f3000"] == count and values["cycles_f4000"] == count
    assert values["steps_15_16_f3000"] == 6 and values["x3_phases_f4000"] == 3
    assert values["wrong_cycles_f3000"] == 0 and values["wrong_cycles_f4000"] == 0
    assert values["wrong_cycles"] == 0
    assert values["worst_error_periods_f3000"] < 0.01 and values["worst_error_periods_f4000"] < 0.01


def test_change_times_and_register_close_known_answer(tmp_path, capsys):
    # Pins cross vdd/2 at 30 and 300 ps, the master enable falls two periods after fdiv rises
    values = figures(exact_folder(tmp_path), capsys)
    for tag, frequency in benchpost.CLOCKS.items():
        assert values[f"change_last_ps_{tag}"] == pytest.approx(300, abs=0.5)
        assert values[f"register_close_min_ps_{tag}"] == pytest.approx(2e12 / frequency, abs=0.5)
    assert values["setup_margin_ps_f4000"] == pytest.approx(200, abs=1)
    assert values["setup_margin_ps_f3000"] == pytest.approx(367, abs=1)


def test_early_changes_alone_known_answer(tmp_path, capsys):
    moduli, _ = sequence(0)
    write_clock(tmp_path, "f3000", moduli, [0] * len(moduli))
    write_clock(tmp_path, "f4000", moduli, [1] * len(moduli))
    values = figures(tmp_path, capsys)
    assert values["change_last_ps_f3000"] == pytest.approx(30, abs=0.5)
    assert values["setup_margin_ps_f3000"] == pytest.approx(637, abs=1)
    assert values["change_last_ps_f4000"] == pytest.approx(300, abs=0.5)


def test_rising_edges_are_timed(tmp_path, capsys):
    # fdiv stays high for one to three periods, so cycles timed from its falling edge would be wrong
    high = [1, 3, 1, 2] * 5
    values = figures(exact_folder(tmp_path, f3000={"high": high}, f4000={"high": high[::-1]}), capsys)
    assert values["wrong_cycles"] == 0


def test_long_and_short_cycles_are_counted_in_either_order(tmp_path, capsys):
    moduli, _ = sequence(0)
    first, second = list(moduli[:-1]), list(moduli[:-1])
    first[3] += 1
    first[12] -= 2
    second[3] -= 2
    second[12] += 1
    values = figures(exact_folder(tmp_path, f3000={"lengths": first}, f4000={"lengths": second}), capsys)
    assert values["wrong_cycles_f3000"] == 2 and values["wrong_cycles_f4000"] == 2
    assert values["wrong_cycles"] == 4
    assert values["worst_error_periods_f3000"] == pytest.approx(2, abs=0.01)
    assert values["worst_error_periods_f4000"] == pytest.approx(2, abs=0.01)


def test_modulus_taken_a_cycle_early_is_wrong(tmp_path, capsys):
    # A divider without the register's latency
    moduli, _ = sequence(1)
    values = figures(exact_folder(tmp_path, f4000={"lengths": moduli[1:]}), capsys)
    changes = sum(1 for here, there in zip(moduli, moduli[1:]) if here != there)
    assert values["wrong_cycles_f3000"] == 0 and values["wrong_cycles_f4000"] == changes


def test_missing_fdiv_edges_fail(tmp_path, capsys):
    with pytest.raises(ValueError, match="rises holds"):
        figures(exact_folder(tmp_path, f4000={"rises": 10}), capsys)


@pytest.mark.parametrize("drop", ["v(n2)", "v(xdiv.master_en)"])
def test_missing_column_fails(tmp_path, capsys, drop):
    with pytest.raises(ValueError, match="lacks"):
        figures(exact_folder(tmp_path, f3000={"drop": drop}), capsys)


def test_missing_or_garbled_files_fail(tmp_path):
    exact_folder(tmp_path)
    (tmp_path / "sequence_f4000.states").unlink()
    with pytest.raises(SystemExit, match="divider_frac"):
        benchpost.main(["divider_frac", str(tmp_path)])
    exact_folder(tmp_path)
    path = tmp_path / "divider_frac_f3000.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="non-numeric"):
        benchpost.main(["divider_frac", str(tmp_path)])


def test_wrong_program_pins_fail(tmp_path, capsys):
    # The source must drive the sequence that the state file holds
    exact_folder(tmp_path)
    moduli, late = sequence(0)
    write_states(tmp_path / "sequence_f3000.states", moduli[:5] + [moduli[5] ^ 4] + moduli[6:], late)
    with pytest.raises(ValueError, match="program pins read"):
        figures(tmp_path, capsys)


@pytest.mark.parametrize("flag, message", [(0, "later than 35 ps"), (1, "earlier than 295 ps")])
def test_source_outside_its_window_fails(tmp_path, capsys, flag, message):
    # The state file claims one timing for every change while the pins follow the other
    moduli, late = sequence(0)
    write_clock(tmp_path, "f3000", moduli, [1 - flag] * len(late))
    write_clock(tmp_path, "f4000", moduli, late)
    write_states(tmp_path / "sequence_f3000.states", moduli, [flag] * len(late))
    with pytest.raises(ValueError, match=message):
        figures(tmp_path, capsys)
