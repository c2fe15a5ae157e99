"""rtl/noscal7_dsm.sv in Icarus against a vector from noscal7.mash, bit for bit."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from noscal7 import mash

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "noscal7_dsm.sv"
BENCH = Path(__file__).parent / "cases" / "dsm_bench.sv"
CYCLES = 100_000


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the modulator RTL cannot be run")
    folder = tmp_path_factory.mktemp("dsm")
    binary = folder / "dsm.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "dsm_bench", str(RTL), str(BENCH)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"iverilog could not build the modulator bench:\n{build.stdout}{build.stderr}")
    return binary


def write_vector(path, values):
    np.savetxt(path, np.asarray(values, dtype=int), fmt="%d")
    return path


def run_rtl(binary, fraction, n_int, expected, restart=None):
    """Runs the bench against an expected n_div vector; returns the RTL's n_div and the bench's mismatch count."""
    cycles = len(expected)
    stem = binary.parent / f"{fraction}_{n_int}_{restart}"
    out = stem.with_suffix(".out")
    vector = write_vector(stem.with_suffix(".vec"), expected)
    arguments = [f"+fraction={fraction}", f"+n_int={n_int}", f"+cycles={cycles}", f"+out={out}", f"+expected={vector}"]
    if restart is not None:
        arguments.append(f"+restart={restart}")
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=600)
    summary = re.search(r"^cycles (\d+) mismatches (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or summary is None or not out.is_file():
        raise RuntimeError(f"vvp failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    if int(summary.group(1)) != cycles:
        raise RuntimeError(f"the bench checked {summary.group(1)} cycles, {cycles} due")
    values = np.loadtxt(out, dtype=int, ndmin=1)
    if values.size != cycles:
        raise RuntimeError(f"the bench wrote {values.size} values, {cycles} due")
    return values, int(summary.group(2)), result.stdout


# a simple fraction, one near 1/3 and the smallest step but for one
@pytest.mark.parametrize("fraction, n_int", [(1 << 14, 13), (21845, 14), (64, 15)])
def test_matches_the_reference(bench, fraction, n_int):
    expected = n_int + mash.sequence(fraction, CYCLES).astype(int)
    rtl, mismatches, log = run_rtl(bench, fraction, n_int, expected)
    assert mismatches == 0, log
    # the vector reaches both ends of the output range, so a wrong sign or weight in the carry combination shows
    assert expected.min() == n_int - 3 and expected.max() >= n_int + 3
    assert np.array_equal(rtl, expected)


def test_clear_restarts_the_sequence(bench):
    fraction, n_int, restart, cycles = 40000, 12, 700, 2000
    expected = np.concatenate([mash.sequence(fraction, restart), [0, 0],
                               mash.sequence(fraction, cycles - restart - 2)]) + n_int
    _, mismatches, log = run_rtl(bench, fraction, n_int, expected, restart=restart)
    assert mismatches == 0, log


def test_the_bench_counts_each_mismatch(bench):
    fraction, n_int, cycles = 21845, 14, 3000
    expected = n_int + mash.sequence(fraction, cycles).astype(int)
    expected[[5, 2100]] += 1
    _, mismatches, log = run_rtl(bench, fraction, n_int, expected)
    assert mismatches == 2
    assert "first mismatch at cycle 5:" in log


def test_short_vector_fails(bench, tmp_path):
    vector = write_vector(tmp_path / "short.vec", [14] * 10)
    result = subprocess.run(["vvp", "-n", str(bench), "+fraction=5", "+n_int=14", "+cycles=20",
                             f"+out={tmp_path / 'x.txt'}", f"+expected={vector}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "the vector ends at cycle 10" in result.stdout + result.stderr


def test_missing_argument_fails(bench, tmp_path):
    result = subprocess.run(["vvp", "-n", str(bench), "+fraction=5", "+cycles=10", f"+out={tmp_path / 'x.txt'}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no +n_int" in result.stdout + result.stderr
