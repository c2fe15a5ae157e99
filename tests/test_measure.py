import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from noscal7.measure import (
    agreement_pct,
    crossings,
    cycles_between,
    frequency,
    lock_error_ps,
    phase_error,
    power_mw,
    read_wrdata,
    spur_dbc,
)

CASES = Path(__file__).parent / "cases"
SAMPLE = CASES / "rc_wrdata.txt"

F_VCO = 3.5e9
F_REF = 250e6
T_REF = 1 / F_REF


def edge_train(frequency_hz, count, start=0.0):
    return start + np.arange(count) / frequency_hz


# read_wrdata

def test_wrdata_sample():
    data = read_wrdata(SAMPLE)
    assert list(data) == ["time", "v(in)", "v(xdut.mid)", "v(out)", "i(vdd)"]
    assert all(len(column) == 67 for column in data.values())
    assert data["time"][0] == 0
    assert data["time"][-1] == pytest.approx(160e-12)
    assert np.all(data["i(vdd)"] == pytest.approx(-70e-6))
    assert data["v(in)"].max() == pytest.approx(0.7)


def test_wrdata_from_ngspice(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "rc step\n"
        "vin in 0 pulse(0 0.7 10p 10p 10p 1n 2n)\n"
        "r1 in out 1k\n"
        "c1 out 0 20f\n"
        ".tran 1p 100p\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "run\n"
        "wrdata out.txt v(in) v(out) i(vin)\n"
        ".endc\n"
        ".end\n"
    )
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, timeout=30)
    data = read_wrdata(tmp_path / "out.txt")
    assert list(data) == ["time", "v(in)", "v(out)", "i(vin)"]
    assert data["time"][-1] == pytest.approx(100e-12)

    # RC is 20 ps, so the output has nearly settled by 100 ps
    assert 0.6 < data["v(out)"][-1] < 0.7


def drop_field(lines):
    fields = lines[20].split()
    lines[20] = " ".join(fields[:-1])


def text_field(lines):
    fields = lines[30].split()
    fields[2] = "abc"
    lines[30] = " ".join(fields)


def nan_field(lines):
    fields = lines[30].split()
    fields[3] = "nan"
    lines[30] = " ".join(fields)


def drop_header(lines):
    del lines[0]


def header_only(lines):
    del lines[1:]


def swap_rows(lines):
    lines[10], lines[11] = lines[11], lines[10]


def repeat_row(lines):
    lines.insert(12, lines[12])


def repeat_time(lines):
    lines[0] = "time v(in) time v(xdut.mid) time"


@pytest.mark.parametrize(
    "garble, message",
    [
        (drop_field, "fields, expected"),
        (text_field, "non-numeric"),
        (nan_field, "NaN"),
        (drop_header, "no header"),
        (header_only, "no data"),
        (swap_rows, "time does not increase"),
        (repeat_row, "time does not increase"),
        (repeat_time, "wr_singlescale"),
    ],
)
def test_wrdata_garbled(tmp_path, garble, message):
    lines = SAMPLE.read_text().splitlines()
    garble(lines)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=message):
        read_wrdata(path)


def test_wrdata_empty(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n  \n")
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(path)


def test_wrdata_missing(tmp_path):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_wrdata(tmp_path / "absent.txt")


# crossings

def test_crossings_sine():
    # Nonuniform steps around 0.7 ps, like a SPICE time axis
    rng = np.random.default_rng(1)
    time = np.cumsum(rng.uniform(0.4e-12, 1.0e-12, 3000))
    phase = 0.3
    value = 0.35 + 0.3 * np.sin(2 * np.pi * F_VCO * time + phase)

    cycle = np.arange(8)
    first = time[0] * F_VCO + phase / (2 * np.pi)
    rise = (np.ceil(first) + cycle - phase / (2 * np.pi)) / F_VCO
    fall = (np.ceil(first - 0.5) + 0.5 + cycle - phase / (2 * np.pi)) / F_VCO

    found_rise = crossings(time, value, 0.35, "rise")
    found_fall = crossings(time, value, 0.35, "fall")
    assert found_rise.size >= 7 and found_fall.size >= 7
    assert found_rise[:7] == pytest.approx(rise[:7], abs=0.01e-12)
    assert found_fall[:7] == pytest.approx(fall[:7], abs=0.01e-12)


def test_crossings_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.2, 0.8, 1.0, 0.0])
    assert crossings(time, value, 0.5, "rise") == pytest.approx([1.5])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([3.5])
    assert crossings(time, value, 1.5, "rise").size == 0

    # A peak that just touches the level reads as one rise and one fall
    assert crossings(time, value, 1.0, "rise") == pytest.approx([3.0])
    assert crossings(time, value, 1.0, "fall") == pytest.approx([3.0])


def test_crossings_bad_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        crossings(time, np.zeros(10), 0.35, "rise")
    with pytest.raises(ValueError):
        crossings(time, np.zeros(11), 0.35, "rising")


# cycles_between

def test_cycles_between_counts():
    ref = 0.1e-9 + np.arange(5) * T_REF
    counts = [14, 15, 13, 14]
    vco = np.concatenate(
        [ref[k] + 10e-12 + np.arange(count) * (T_REF - 20e-12) / count for k, count in enumerate(counts)]
    )
    assert list(cycles_between(vco, ref)) == counts


def test_cycles_between_lock():
    ref = edge_train(F_REF, 6)
    vco = edge_train(F_VCO, 14 * 6, start=1e-12)
    assert list(cycles_between(vco, ref)) == [14] * 5


def test_cycles_between_shared_edge():
    # A VCO edge exactly on a reference edge counts in the interval that it starts
    assert list(cycles_between([0.0, 0.5, 1.0, 1.5], [0.0, 1.0, 2.0])) == [2, 2]


def test_cycles_between_bad_input():
    with pytest.raises(ValueError):
        cycles_between(edge_train(F_VCO, 20), [1e-9])
    with pytest.raises(ValueError):
        cycles_between(edge_train(F_VCO, 20), [2e-9, 1e-9, 3e-9])


# phase_error

@pytest.mark.parametrize("offset", [5e-12, -5e-12])
def test_phase_error_sign(offset):
    ref = 0.3e-9 + np.arange(20) * T_REF
    div = 0.3e-9 - 2 * T_REF + np.arange(24) * T_REF + offset
    assert phase_error(ref, div) == pytest.approx(np.full(20, offset), abs=1e-18)


def test_phase_error_follows_order():
    ref = 0.3e-9 + np.arange(10) * T_REF
    error = np.linspace(-40e-12, 60e-12, 10)
    assert phase_error(ref, ref + error) == pytest.approx(error, abs=1e-18)


def test_phase_error_unpaired():
    ref = 0.3e-9 + np.arange(10) * T_REF
    div = np.delete(ref + 5e-12, 4)
    with pytest.raises(ValueError, match="half a period"):
        phase_error(ref, div)
    with pytest.raises(ValueError):
        phase_error(ref, [])
    with pytest.raises(ValueError):
        phase_error([], div)


# lock_error_ps

def settle(first, last):
    ref = 0.3e-9 + np.arange(40) * T_REF
    error = np.concatenate([first, last])
    return ref, ref + error


BIG = np.tile([25e-12, -25e-12], 12)
SMALL = np.array([1, 4, 2, 3] * 4) * 1e-12


@pytest.mark.parametrize(
    "first, last, expected",
    [
        (BIG, SMALL, 3.0),
        (np.resize(SMALL, 24), np.resize(BIG, 16), 50.0),
        (np.resize(BIG, 24), SMALL[::-1], 3.0),
    ],
)
def test_lock_error_window(first, last, expected):
    ref, div = settle(first, last)
    assert lock_error_ps(ref, div) == pytest.approx(expected, abs=1e-6)


def test_lock_error_cycles():
    ref = 0.3e-9 + np.arange(20) * T_REF
    error = np.zeros(20)
    error[-9] = 8e-12
    assert lock_error_ps(ref, ref + error, cycles=8) == pytest.approx(0.0, abs=1e-6)
    assert lock_error_ps(ref, ref + error, cycles=9) == pytest.approx(8.0, abs=1e-6)


def test_lock_error_short():
    ref = 0.3e-9 + np.arange(10) * T_REF
    with pytest.raises(ValueError):
        lock_error_ps(ref, ref, cycles=16)


# spur_dbc

def modulated(peak, f_mod, periods, jitter=0.0, seed=2):
    rng = np.random.default_rng(seed)
    count = int(periods * F_VCO / F_REF)
    ideal = 0.17e-9 + np.arange(count) / F_VCO
    return ideal + peak * np.sin(2 * np.pi * f_mod * ideal + 0.7) + rng.normal(0, jitter, count)


@pytest.mark.parametrize("periods", [16, 10.37])
def test_spur_known_tone(periods):
    beta = 2 * np.pi * F_VCO * 0.2e-12
    expected = 20 * math.log10(beta / 2)
    assert spur_dbc(modulated(0.2e-12, F_REF, periods, jitter=0.02e-12), F_REF) == pytest.approx(expected, abs=0.3)
    assert spur_dbc(modulated(0.4e-12, F_REF, periods), F_REF) == pytest.approx(expected + 6.02, abs=0.3)


def test_spur_other_tone():
    tone = spur_dbc(modulated(0.2e-12, F_REF, 16), F_REF)
    half = spur_dbc(modulated(0.2e-12, F_REF / 2, 16), F_REF)
    assert half < tone - 30


def test_spur_clean_carrier():
    assert spur_dbc(modulated(0.0, F_REF, 16, jitter=0.01e-12), F_REF) < -90


def test_spur_bad_input():
    with pytest.raises(ValueError, match="reference periods"):
        spur_dbc(modulated(0.2e-12, F_REF, 1.5), F_REF)
    with pytest.raises(ValueError):
        spur_dbc(modulated(0.2e-12, F_REF, 16), 0.0)
    with pytest.raises(ValueError):
        spur_dbc(modulated(0.2e-12, F_REF, 16)[::-1], F_REF)


# power_mw

def test_power_constant():
    time = np.linspace(0, 10e-9, 101)
    assert power_mw(time, np.full(101, -2e-3), 0.7, 1e-9, 9e-9) == pytest.approx(1.4, rel=1e-9)


def test_power_ramp_window():
    # Current ramps from -1 mA to -3 mA, so the mean over a window follows its midpoint
    rng = np.random.default_rng(3)
    time = np.concatenate([[0.0], np.sort(rng.uniform(0, 10e-9, 200)), [10e-9]])
    current = -1e-3 - 2e-3 * time / 10e-9
    middle = (2.05e-9 + 7.33e-9) / 2
    expected = (1e-3 + 2e-3 * middle / 10e-9) * 0.7 * 1e3
    assert power_mw(time, current, 0.7, 2.05e-9, 7.33e-9) == pytest.approx(expected, rel=1e-9)
    assert power_mw(time, current, 0.7, 0.0, 4e-9) == pytest.approx(0.98, rel=1e-9)


def test_power_wrong_sign():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="sign"):
        power_mw(time, np.full(101, 2e-3), 0.7, 1e-9, 9e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (6e-9, 5e-9)])
def test_power_bad_window(start, stop):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        power_mw(time, np.full(101, -2e-3), 0.7, start, stop)


def test_power_unequal_lengths():
    with pytest.raises(ValueError):
        power_mw(np.linspace(0, 10e-9, 101), np.full(100, -2e-3), 0.7, 1e-9, 9e-9)


# frequency

def test_frequency():
    rng = np.random.default_rng(4)
    edges = edge_train(F_VCO, 200, start=0.123e-9) + rng.normal(0, 0.05e-12, 200)
    assert frequency(edges) == pytest.approx(F_VCO, rel=1e-5)
    assert frequency(edges[::2]) == pytest.approx(F_VCO / 2, rel=1e-5)


def test_frequency_bad_input():
    with pytest.raises(ValueError):
        frequency([0.0, 1e-9])
    with pytest.raises(ValueError):
        frequency([0.0, 2e-9, 1e-9, 3e-9])


# agreement_pct

def test_agreement_known_difference():
    time = np.arange(40) / F_REF
    transistor = 50e-12 * np.exp(-time / 40e-9)
    model = transistor.copy()
    model[10] += 4e-12
    assert agreement_pct(transistor, model) == pytest.approx(8.0)
    assert agreement_pct(model, transistor, step=50e-12) == pytest.approx(8.0)


def test_agreement_sign_and_length():
    transistor = np.array([-50e-12, -20e-12, -5e-12, 0.0])
    model = np.array([-50e-12, -30e-12, -5e-12])
    assert agreement_pct(transistor, model) == pytest.approx(20.0)
    assert agreement_pct(transistor, -transistor) == pytest.approx(200.0)


@pytest.mark.parametrize("first, second, step", [
    ([1e-12], [1e-12], None),
    ([0.0, 1e-12], [0.0, 1e-12], None),
    ([1e-12, float("nan")], [1e-12, 0.0], None),
    ([1e-12, 2e-12], [1e-12, 2e-12], 0.0),
])
def test_agreement_bad_input(first, second, step):
    with pytest.raises(ValueError):
        agreement_pct(first, second, step)
