"""rtl/noscal7_dsm.sv in Icarus against noscal7.mash, bit for bit."""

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


def run_rtl(binary, fraction, n_int, cycles, restart=None):
    out = binary.parent / f"n_div_{fraction}_{n_int}_{restart}.txt"
    arguments = [f"+fraction={fraction}", f"+n_int={n_int}", f"+cycles={cycles}", f"+out={out}"]
    if restart is not None:
        arguments.append(f"+restart={restart}")
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not out.is_file():
        raise RuntimeError(f"vvp failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    values = np.loadtxt(out, dtype=int, ndmin=1)
    if values.size != cycles:
        raise RuntimeError(f"the bench wrote {values.size} values, {cycles} due")
    return values


# a simple fraction, one near 1/3 and the smallest step but for one
@pytest.mark.parametrize("fraction, n_int", [(1 << 14, 13), (21845, 14), (64, 15)])
def test_matches_the_reference(bench, fraction, n_int):
    rtl = run_rtl(bench, fraction, n_int, CYCLES)
    expected = n_int + mash.sequence(fraction, CYCLES).astype(int)
    mismatches = np.flatnonzero(rtl != expected)
    assert mismatches.size == 0, (f"{mismatches.size} of {CYCLES} cycles differ, the first at cycle "
                                  f"{mismatches[0]}: RTL {rtl[mismatches[0]]}, reference {expected[mismatches[0]]}")
    # the vector reaches both ends of the output range, so a wrong sign or weight in the carry combination shows
    assert rtl.min() == n_int - 3 and rtl.max() >= n_int + 3


def test_clear_restarts_the_sequence(bench):
    fraction, n_int, restart, cycles = 40000, 12, 700, 2000
    rtl = run_rtl(bench, fraction, n_int, cycles, restart=restart)
    expected = np.concatenate([mash.sequence(fraction, restart), [0, 0],
                               mash.sequence(fraction, cycles - restart - 2)]) + n_int
    assert np.array_equal(rtl, expected)


def test_missing_argument_fails(bench, tmp_path):
    result = subprocess.run(["vvp", "-n", str(bench), "+fraction=5", "+cycles=10", f"+out={tmp_path / 'x.txt'}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 or "no +n_int" in result.stdout + result.stderr
    assert "no +n_int" in result.stdout + result.stderr
