import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "divider_frac.sp"
STEPS = [15, 16, 15, 15, 16, 15, 15, 15, 16, 15, 15, 15, 15, 16]
FIRST_RISE = 10  # input periods from the start to the stand-in's first fdiv rise


def sequence():
    """Moduli and late flags as the deck's generator makes them."""
    moduli, late = [16] + STEPS + STEPS, [0] + [0] * len(STEPS) + [1] * len(STEPS)
    x = 2026
    for _ in range(100):
        x = (75 * x + 74) % 65537
        moduli.append(9 + 12 * x // 65537)
        x = (75 * x + 74) % 65537
        late.append(2 * x // 65537)
    return moduli, late


def deck_text():
    return re.sub(r"\n\+", " ", DECK.read_text())


def group(label):
    """The deck's lines from a comment label to the next blank line."""
    lines = deck_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(label))
    end = next(index for index in range(start, len(lines)) if not lines[index].strip())
    return lines[start:end]


def control():
    text = deck_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")].splitlines()


def pwl(points):
    return "pwl(" + " ".join(f"{{{time}*tper{shift:+d}p}} {level}" for time, shift, level in points) + ")"


def run(tmp_path, lengths, pins=None, rises=None):
    """The deck's source and measurement around a stand-in divider whose cycles last the given input periods.

    fdiv rises at FIRST_RISE and then after each length in turn, high for one period; the register stand-in's
    master enable falls two periods after each rise. pins replaces a program pin's driver line."""
    times = [FIRST_RISE]
    for length in lengths:
        times.append(times[-1] + length)
    times = times[:rises]
    fdiv, close = [(0, 0, 0)], [(0, 0, 0)]
    for time in times:
        fdiv += [(time, -10, 0), (time, 10, "{vdd}"), (time + 1, -10, "{vdd}"), (time + 1, 10, 0)]
        close += [(time + 1, -10, 0), (time + 1, 10, "{vdd}"), (time + 2, -10, "{vdd}"), (time + 2, 10, 0)]
    source = group("* program source")
    if pins:
        source = [pins if line.split()[:1] == pins.split()[:1] else line for line in source]
    lines = ["* divider stand-in for the fractional bench's measurement", ".param vdd=0.7 fck=3e9 tper={1/fck}",
             "vdd_div vdd 0 {vdd}", f"vfdiv fdiv 0 {pwl(fdiv)}", ".subckt register_standin vdd",
             f"vclose master_en 0 {pwl(close)}", ".ends", "xdiv vdd register_standin", *source, *control(), ".end", ""]
    (tmp_path / "standin.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return values, done.stdout + done.stderr


@pytest.fixture(scope="module")
def exact(tmp_path_factory):
    moduli, _ = sequence()
    return run(tmp_path_factory.mktemp("exact"), moduli[:-1])


def test_generator_matches_the_deck():
    # The count and 15/16 steps of the deck's own generator, which the stand-in below relies on
    moduli, late = sequence()
    assert len(moduli) == 129 and min(moduli[29:]) == 9 and max(moduli[29:]) == 20
    assert sum(late[29:]) == 44


def test_exact_divider_counts_no_wrong_cycle(exact):
    values, output = exact
    assert "Error" not in output
    assert values["cycles_each_clock"] == 129
    moduli, _ = sequence()
    assert values["steps_15_16"] == sum(1 for pair in zip(moduli, moduli[1:]) if sorted(pair) == [15, 16])
    assert values["wrong_cycles_f3000"] == 0 and values["wrong_cycles_f4000"] == 0
    assert values["wrong_cycles"] == 0
    assert values["worst_error_periods_f3000"] < 0.01


def test_change_times_are_the_window_ends(exact):
    # The source's two copies cross vdd/2 at the ends of the 30 to 300 ps window
    values, _ = exact
    for tag in ("f3000", "f4000"):
        assert 28 < values[f"change_early_min_ps_{tag}"] <= values[f"change_early_max_ps_{tag}"] <= 30.5
        assert 299.5 < values[f"change_late_min_ps_{tag}"] <= values[f"change_late_max_ps_{tag}"] < 302


def test_register_close_is_two_periods_after_fdiv(exact):
    values, _ = exact
    assert values["register_close_min_ps_f3000"] == pytest.approx(2e12 / 3e9, abs=1)
    assert values["register_close_min_ps_f4000"] == pytest.approx(2e12 / 4e9, abs=1)


def test_planted_long_and_short_cycles_are_counted(tmp_path):
    # The first cycle after reset one period short and one random cycle one period long
    moduli, _ = sequence()
    lengths = moduli[:-1]
    lengths[0] -= 1
    lengths[60] += 1
    values, _ = run(tmp_path, lengths)
    assert values["wrong_cycles_f3000"] == 2 and values["wrong_cycles_f4000"] == 2
    assert values["wrong_cycles"] == 4
    assert values["worst_error_periods_f3000"] == pytest.approx(1, abs=0.01)


def test_no_latency_is_wrong(tmp_path):
    # A divider that takes each modulus in the cycle it is set, one cycle early
    moduli, _ = sequence()
    values, _ = run(tmp_path, moduli[1:])
    early = sum(1 for here, there in zip(moduli, moduli[1:]) if here != there)
    assert values["wrong_cycles_f3000"] == early and values["wrong_cycles_f4000"] == early


def test_stuck_pin_is_an_error(tmp_path):
    moduli, _ = sequence()
    _, output = run(tmp_path, moduli[:-1], pins="bn2 n2 0 v = 0")
    assert re.search(r"(?m)^Error: the program pins differ from the sequence in \d+ cycles at f3000", output)


def test_missing_fdiv_rise_fails_a_measure(tmp_path):
    moduli, _ = sequence()
    _, output = run(tmp_path, moduli[:-1], rises=100)
    assert re.search(r"(?im)^.*meas.*edge.*failed", output) or re.search(r"(?m)^Error: measure +edge", output)
