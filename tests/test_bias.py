import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bias.sp"
CYCLE = 4e-9


def deck_lines():
    text = re.sub(r"\n\+", " ", DECK.read_text())
    return text.splitlines()


def group(label):
    """The deck's lines from a comment label to the next blank line."""
    lines = deck_lines()
    start = next(index for index, line in enumerate(lines) if line.startswith(label))
    end = next(index for index in range(start, len(lines)) if not lines[index].strip())
    return lines[start:end]


def source(name):
    line = next(line for line in deck_lines() if line.split()[:1] == [name])
    return line


# output resistance in hold

def run_rout(tmp_path, ohms, drift, quiet=True):
    """The deck's output resistance lines on an ideal source of known resistance whose level drifts linearly."""
    circuit = [f"Bsource source 0 V=0.35+{drift}*time", f"Rout source vcm {ohms}", source("Iload")]
    if quiet:
        circuit.append(f"Bquiet vcm_quiet 0 V=0.35+{drift}*time")
    deck = tmp_path / "rout.sp"
    deck.write_text("\n".join(["* held vcm stand-in", *circuit, ".tran 10n 4.2u", ".control", "run",
                               *group("* output resistance"), "print vcm_rout_ohm vcm_drift_uv_per_us", ".endc",
                               ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = dict(re.findall(r"(?m)^(vcm_rout_ohm|vcm_drift_uv_per_us)\s*=\s*(\S+)", done.stdout))
    return {name: float(value) for name, value in values.items()}, done.stdout + done.stderr


@pytest.mark.parametrize("ohms, drift", [(12.0, 500.0), (24.0, -300.0), (8.0, 0.0)])
def test_rout_known_with_drift_removed(tmp_path, ohms, drift):
    # A drift of 500 V/s (0.5 mV/us) alone would read as 6.25 Ohm more
    values, _ = run_rout(tmp_path, ohms, drift)
    assert values["vcm_rout_ohm"] == pytest.approx(ohms, abs=0.01)
    assert values["vcm_drift_uv_per_us"] == pytest.approx(drift, abs=0.5)


def test_rout_without_the_unloaded_copy_fails(tmp_path):
    values, output = run_rout(tmp_path, 12.0, 500.0, quiet=False)
    assert "vcm_rout_ohm" not in values
    assert re.search(r"(?m)^Error", output)


# auto-zero controls

def pwl_edges(name):
    """Rising and falling 50% times of a drive's PWL, in s."""
    fields = re.search(r"pwl\((.*)\)", source(name)).group(1).split()
    times = [float(field.rstrip("nu")) * {"n": 1e-9, "u": 1e-6}.get(field[-1], 1) for field in fields[0::2]]
    levels = [0 if field == "0" else 1 for field in fields[1::2]]
    rises, falls = [], []
    for index in range(1, len(times)):
        if levels[index] != levels[index - 1]:
            (rises if levels[index] else falls).append((times[index] + times[index - 1]) / 2)
    return rises, falls


@pytest.mark.parametrize("sample, hold, wait_start", [
    ("Vazs_drive", "Vazh_drive", 0.0),
    ("Vazs_cold_drive", "Vazh_cold_drive", 1e-6),
])
def test_controls_follow_the_long_wait(sample, hold, wait_start):
    sample_rises, sample_falls = pwl_edges(sample)
    hold_rises, _ = pwl_edges(hold)

    # Track for 60 cycles, sample for 100, azh up at the end of the wait and azs down a cycle later
    assert sample_rises[0] - wait_start == pytest.approx(60 * CYCLE, abs=0.1e-9)
    assert hold_rises[0] - wait_start == pytest.approx(160 * CYCLE, abs=0.1e-9)
    assert sample_falls[0] - hold_rises[0] == pytest.approx(CYCLE, abs=0.1e-9)


def test_controls_follow_the_release_and_the_short_wait():
    sample_rises, sample_falls = pwl_edges("Vazs_drive")
    hold_rises, hold_falls = pwl_edges("Vazh_drive")

    # azh falls as hold opens at 1.0 us, and hold closes at 1.6 us for 24 cycles of track and 24 of sample
    assert hold_falls == [pytest.approx(1.0e-6, abs=0.1e-9)]
    assert sample_rises[1] - 1.6e-6 == pytest.approx(24 * CYCLE, abs=0.1e-9)
    assert hold_rises[1] - 1.6e-6 == pytest.approx(48 * CYCLE, abs=0.1e-9)
    assert sample_falls[1] - hold_rises[1] == pytest.approx(CYCLE, abs=0.1e-9)
