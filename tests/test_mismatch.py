import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from noscal7 import measure, mismatch

ROOT = Path(__file__).resolve().parents[1]

LIBRARY = """
.subckt inv a y vdd vss
Nn y a vss vss nmos_slvt l=20n nfin=2 $ pull-down
Np y a vdd vdd pmos_slvt l=20n nfin=3
.ends inv
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
Nkeep m y vss vss nmos_lvt l=20n nfin=1
C1 m vss 1f
.ends
.subckt other a vdd vss
Nq a a vss vss nmos_rvt l=40n nfin=1
.ends other
"""

TOP = """Vdd vdd 0 0.7
Xa in mid vdd 0 pair
Xb mid out vdd 0 pair
Xc out vdd 0 other
Ntop out out 0 0 nmos_lvt l=20n nfin=1
""".splitlines()

PAIR_DEVICES = {"nkeep", "x1.nn", "x1.np", "x2.nn", "x2.np"}


def library():
    return mismatch.parse(LIBRARY, "library")[0]


def device_lines(text):
    return [line for line in text.splitlines() if line.strip().lower().startswith("n")]


# netlist rewrite

def test_every_transistor_of_the_named_blocks_draws_once():
    text, lines, drawn, undrawn = mismatch.rewrite(library(), TOP, {"pair"}, False, lambda path: 0.004)
    expected = {f"{instance}.{device}" for instance in ("xa", "xb") for device in PAIR_DEVICES}
    assert sorted(drawn) == sorted(expected)
    assert undrawn == ["ntop", "xc.nq"]

    # Ten copies of the pair's devices carry one offset each, the rest none
    devices = device_lines(text + "\n" + "\n".join(lines))
    assert len(devices) == 12
    assert sum(line.count("delvtrand=") for line in devices) == 10
    for line in devices:
        assert line.count("delvtrand") == (0 if line.split()[0] in ("Nq", "Ntop") else 1)

    # Each instance has its own copy, and the comment stays after the offset
    assert len(re.findall(r"(?m)^\.subckt inv__", text)) == 4
    assert "nfin=2 delvtrand=0.004 $ pull-down" in text
    assert "Xa in mid vdd 0 pair__xa" in lines


def test_control_section_is_left_alone():
    top = TOP + [".control", "noise v(out) vdd dec 10 1 1g", "xgraph out.txt v(out)", ".endc"]
    _, lines, drawn, _ = mismatch.rewrite(library(), top, {"pair"}, True, lambda path: 0.001)
    assert lines[-3:] == top[-3:]
    assert "ntop" in drawn and len(drawn) == 11


def test_top_devices_draw_when_asked():
    _, _, drawn, undrawn = mismatch.rewrite(library(), TOP, set(), True, lambda path: 0.0)
    assert drawn == ["ntop"]
    assert len(undrawn) == 11


def test_draws_follow_seed_and_path():
    paths = [f"x{index}.n{index}" for index in range(4000)]
    first = mismatch.draw(paths, 7)
    assert first == mismatch.draw(list(reversed(paths)), 7)
    assert first != mismatch.draw(paths, 8)
    assert mismatch.draw(paths[:10], 7) == {path: first[path] for path in paths[:10]}

    # 10 mV sigma in volts, so a factor of 2 or a millivolt slip shows
    values = np.array(list(first.values()))
    assert values.std() == pytest.approx(0.010, rel=0.05)
    assert abs(values.mean()) < 0.001


def test_sample_netlist_uses_the_drawn_values():
    text, lines, offsets = mismatch.sample_netlist(library(), TOP, {"pair"}, False, 3)
    assert len(offsets) == 10
    for path, value in offsets.items():
        assert f"delvtrand={value:.6g}" in text
    _, _, nominal = mismatch.sample_netlist(library(), TOP, {"pair"}, False, None)
    assert set(nominal.values()) == {0.0}


@pytest.mark.parametrize("text, top, message", [
    (LIBRARY.replace("nfin=3", "nfin=3 delvtrand=0.01"), TOP, "already sets delvtrand"),
    (LIBRARY, TOP + ["Xd out vdd 0 missing"], "not defined"),
    (LIBRARY.replace(".ends other", ""), TOP, "no .ends"),
    (LIBRARY + LIBRARY, TOP, "defined twice"),
    (LIBRARY.replace("Np y", "Nn y"), TOP, "appears twice"),
])
def test_bad_netlists_fail(text, top, message):
    with pytest.raises(ValueError, match=message):
        mismatch.rewrite(mismatch.parse(text, "library")[0], top, {"pair"}, False, lambda path: 0.0)


def test_unknown_block_fails():
    with pytest.raises(ValueError, match="no subcircuit ldo"):
        mismatch.rewrite(library(), TOP, {"ldo"}, False, lambda path: 0.0)


# decks built from the project's own files

def project_corner(tmp_path, cells):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    return SimpleNamespace(header=header, netlist=netlist, folder=tmp_path, vdd=0.7,
                           library=mismatch.parse(netlist.read_text(), "cells")[0])


def count_devices(cell):
    return len(device_lines((ROOT / "spice" / f"{cell}.sp").read_text()))


def count_clock_gate_devices():
    text = (ROOT / "spice" / "divider.sp").read_text()
    gate = text[text.index(".subckt divider_clock"):]
    return len(device_lines(gate[:gate.index(".ends")]))


def test_duty_deck_draws_on_every_transistor(tmp_path):
    corner = project_corner(tmp_path, ["bias", "ldo", "ring", "buffer", "divcell"])
    deck, offsets = mismatch.duty_deck(corner, 7)
    # the pump's input diode, the divider's clock gate and its two gate-load devices
    expected = (sum(count_devices(cell) for cell in ("bias", "ldo", "ring", "buffer")) + count_clock_gate_devices()
                + 3)
    assert len(offsets) == expected
    devices = device_lines(deck)
    assert len(devices) == expected
    assert all(line.count("delvtrand=") == 1 for line in devices)
    assert re.findall(r"(?m)^\.tran.*$", deck) == [".tran 2p 4.7n"]
    assert "wrdata buffer.txt" in deck
    assert ".nodeset" not in deck and ".ic" not in deck


def test_duty_deck_step_by_process(tmp_path):
    corner = project_corner(tmp_path, ["bias", "ldo", "ring", "buffer", "divcell"])
    assert mismatch.duty_step("ff") == "1.5p"
    assert mismatch.duty_step("tt") is None and mismatch.duty_step("ss") is None
    deck, _ = mismatch.duty_deck(corner, 7, step=mismatch.duty_step("ff"))
    assert re.findall(r"(?m)^\.tran.*$", deck) == [".tran 1.5p 4.7n"]
    with pytest.raises(mismatch.MismatchFailed, match="SIGNOFF_PROCESS"):
        mismatch.duty_step("")


def test_duty_bench_needs_the_process(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    monkeypatch.setattr(mismatch, "check_delvtrand", lambda corner: pytest.fail("ran without a process"))
    with pytest.raises(mismatch.MismatchFailed, match="SIGNOFF_PROCESS"):
        mismatch.duty_bench(SimpleNamespace(), 2)


def test_offset_deck_draws_on_bias_switch_and_regulator_only(tmp_path):
    corner = project_corner(tmp_path, ["bias", "loopfilter", "ldo", "ring"])
    deck, offsets = mismatch.offset_deck(corner, 4)
    assert len(offsets) == sum(count_devices(cell) for cell in ("bias", "loopfilter", "ldo"))
    assert {path.split(".")[0] for path in offsets} == {"xbias", "xlf", "xldo"}
    assert "Npump_in ibias_pump ibias_pump 0 0 nmos_lvt l=40n nfin=6\n" in deck

    # A resistor stands in for the ring, and the bias block gets its controls
    assert ".subckt ring" not in deck
    assert "Rload vreg 0 180\n" in deck
    assert re.search(r"(?m)^Xbias ibias_pump ibias_ldo_out vcm vdd 0 azs azh bias__xbias$", deck)
    assert re.findall(r"(?m)^tran .*$", deck) == ["tran 1n 1.288e-06"]
    assert ".op" not in deck and "\nop\n" not in deck


def pwl_edges(deck, name):
    """Rising and falling 50% times of a PWL source in the deck, in s."""
    fields = re.search(rf"(?m)^{name} \S+ 0 pwl\((.*)\)$", deck).group(1).split()
    times = [float(field) for field in fields[0::2]]
    levels = [field != "0" for field in fields[1::2]]
    rises, falls = [], []
    for index in range(1, len(times)):
        if levels[index] != levels[index - 1]:
            (rises if levels[index] else falls).append((times[index] + times[index - 1]) / 2)
    return rises, falls


def test_offset_deck_runs_the_controller_sequence(tmp_path):
    corner = project_corner(tmp_path, ["bias", "loopfilter", "ldo", "ring"])
    deck, _ = mismatch.offset_deck(corner, None)
    cycle = 4e-9
    sample_rises, sample_falls = pwl_edges(deck, "Vazs")
    hold_rises, hold_falls = pwl_edges(deck, "Vazh")
    assert len(sample_rises) == len(sample_falls) == len(hold_rises) == 1 and not hold_falls

    # 100 cycles of sample, azh up at its end and azs down a cycle later
    assert hold_rises[0] - sample_rises[0] == pytest.approx(100 * cycle, abs=1e-12)
    assert sample_falls[0] - hold_rises[0] == pytest.approx(cycle, abs=1e-12)

    # track read before the sample, hold read over the band search's last trial
    track = re.search(r"meas tran vcm_track avg v\(vcm\) from=(\S+) to=(\S+)", deck)
    assert float(track.group(2)) <= sample_rises[0]
    window = re.search(r"meas tran vreg_hold avg v\(vreg\) from=(\S+) to=(\S+)", deck)
    start, stop = (float(value) - hold_rises[0] for value in window.groups())
    assert start == pytest.approx(180 * cycle, abs=0.1e-9)
    assert stop == pytest.approx(220 * cycle, abs=0.1e-9)


def test_gain_deck_has_the_ring_and_the_resistor(tmp_path):
    corner = project_corner(tmp_path, ["bias", "loopfilter", "ldo", "ring"])
    deck = mismatch.gain_deck(corner)
    assert "Xring vreg 0 0 0 0 0 n1 n2 n3 0 ring__xring" in deck
    assert "Rload vreg_load 0 180" in deck
    assert "delvtrand" not in deck
    assert "wrdata gain.txt v(vreg) v(vreg_load)" in deck
    assert re.search(r"(?m)^dc Vctrl 0\.330000 0\.370000 0\.005$", deck)


# duty cycle

def clock(duty, stop=4.3e-9, frequency=4.0e9, invert=False):
    time = np.arange(0, stop, 1e-12)
    shape = np.tanh((np.cos(2 * np.pi * frequency * time) - np.cos(np.pi * duty)) / 0.05)
    return {"time": time, "v(ck_out)": 0.35 - 0.35 * shape if invert else 0.35 + 0.35 * shape,
            "v(half)": np.full(time.size, 0.35)}


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_duty_known(duty):
    found, rises, falls = measure.buffer_duty(clock(duty), mismatch.DUTY_CYCLES, mismatch.DUTY_SETTLE_S)
    assert found == pytest.approx(100 * duty, abs=0.05)
    assert rises.size == 5 and falls.size == 4
    assert mismatch.settled(rises, falls) == pytest.approx(0, abs=0.01)


def test_duty_swapped_edges():
    found, _, _ = measure.buffer_duty(clock(0.47, invert=True), mismatch.DUTY_CYCLES, mismatch.DUTY_SETTLE_S)
    assert found == pytest.approx(53.0, abs=0.05)


def test_duty_record_too_short():
    with pytest.raises(ValueError, match="rising edges"):
        measure.buffer_duty(clock(0.5, stop=3.9e-9), mismatch.DUTY_CYCLES, mismatch.DUTY_SETTLE_S)


def edges(duties, period=250e-12):
    rises = np.arange(len(duties) + 1) * period
    return rises, rises[:-1] + np.array(duties) / 100 * period


def test_settled_drift_sign_and_limit():
    assert mismatch.settled(*edges([50.0, 50.02, 50.06, 50.08])) == pytest.approx(0.06)
    assert mismatch.settled(*edges([50.08, 50.06, 50.02, 50.0])) == pytest.approx(-0.06)
    with pytest.raises(ValueError, match="moves"):
        mismatch.settled(*edges([50.0, 50.0, 50.3, 50.3]))
    with pytest.raises(ValueError, match="cycles"):
        mismatch.settled(*edges([50.0]))


def test_failing_sample_fails_the_duty_bench(monkeypatch):
    calls = []

    def sample(corner, seed, blocks=None, step=None, nodeset=None):
        calls.append(seed)
        if seed == 5:
            raise mismatch.MismatchFailed("buffer: ngspice exit 1, ['could not be simulated']")
        return {"duty": 50.0 + 0.01 * seed, "frequency": 4e9, "drift": 0.0, "devices": 1000, "squares": 0.1}

    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setattr(mismatch, "check_delvtrand", lambda corner: None)
    monkeypatch.setattr(mismatch, "duty_sample", sample)
    monkeypatch.setattr(mismatch, "duty_deck", lambda *arguments: ("deck", {}))
    monkeypatch.setattr(mismatch, "nominal_nodeset", lambda corner, deck, name: {"vcm": 0.33})
    with pytest.raises(mismatch.MismatchFailed, match="seed 5: buffer"):
        mismatch.duty_bench(SimpleNamespace(), 2)

    # One run a seed, with no second attempt on the failing one
    assert sorted(calls) == list(range(mismatch.FIRST_SEED, mismatch.FIRST_SEED + mismatch.SAMPLES))


def test_every_sample_starts_from_the_nominal_operating_point(monkeypatch, capsys):
    given, nominal = [], []

    def sample(corner, seed, blocks=None, step=None, nodeset=None):
        given.append(nodeset)
        return {"duty": 50.0, "frequency": 4e9, "drift": 0.0, "devices": 1000,
                "squares": 1000 * mismatch.SIGMA_V ** 2}

    def deck(corner, seed, blocks=None, step=None, nodeset=None):
        nominal.append((seed, step, nodeset))
        return "deck", {}

    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    monkeypatch.setattr(mismatch, "check_delvtrand", lambda corner: None)
    monkeypatch.setattr(mismatch, "duty_sample", sample)
    monkeypatch.setattr(mismatch, "duty_deck", deck)
    monkeypatch.setattr(mismatch, "nominal_nodeset", lambda corner, text, name: {"vcm": 0.33, "xbias.ng": 0.52})
    mismatch.duty_bench(SimpleNamespace(), 2)
    assert nominal == [(None, "1.5p", None)]
    assert given == [{"vcm": 0.33, "xbias.ng": 0.52}] * mismatch.SAMPLES


def test_worst_duty_both_orders():
    assert mismatch.worst_duty({1: 48.0, 2: 52.5}) == (2, 52.5)
    assert mismatch.worst_duty({1: 52.5, 2: 48.0}) == (1, 52.5)
    assert mismatch.worst_duty({1: 47.2, 2: 52.5}) == (1, 47.2)
    assert mismatch.worst_duty({5: 52.5, 2: 47.2}) == (2, 47.2)
    with pytest.raises(ValueError):
        mismatch.worst_duty({})


# threshold check and offsets

def transfer(shift=0.0, slope=0.028):
    gate = np.linspace(0.0, 0.7, 701)
    return gate, 1e-8 * np.exp((gate + shift) / slope) / (1 + np.exp((gate + shift - 0.25) / 0.05))


def test_threshold_shift_known():
    gate, reference = transfer()
    _, stronger = transfer(0.010)
    assert mismatch.threshold_shift(gate, reference, stronger) == pytest.approx(-0.010, abs=2e-5)
    assert mismatch.threshold_shift(gate, stronger, reference) == pytest.approx(0.010, abs=2e-5)
    assert mismatch.threshold_shift(gate, -reference, -stronger) == pytest.approx(-0.010, abs=2e-5)


def test_threshold_shift_past_a_leakage_floor():
    gate, reference = transfer()
    _, stronger = transfer(0.010)
    floor = 3e-8
    assert mismatch.threshold_shift(gate, np.maximum(reference, floor), np.maximum(stronger, floor)) == \
        pytest.approx(-0.010, abs=2e-5)


def test_threshold_shift_out_of_range():
    gate, reference = transfer()
    with pytest.raises(ValueError, match="does not rise through"):
        mismatch.threshold_shift(gate, reference, reference, current=1.0)
    with pytest.raises(ValueError, match="same"):
        mismatch.threshold_shift(gate[:-1], reference, reference)


def test_offsets_referred_to_vctrl():
    # 16 mV more vreg at a gain of 0.8 is 20 mV more vctrl
    assert mismatch.vctrl_offsets([0.436, 0.404], 0.42, 0.8) == pytest.approx([0.020, -0.020])
    with pytest.raises(ValueError, match="gain"):
        mismatch.vctrl_offsets([0.43], 0.42, -0.8)


def test_gain_known():
    vctrl = np.linspace(0.33, 0.37, 9)
    assert mismatch.gain(vctrl, 0.1 + 0.82 * vctrl) == pytest.approx(0.82)
    with pytest.raises(ValueError):
        mismatch.gain([0.35, 0.36], [0.4, 0.41])


def test_offset_sigma_about_the_nominal():
    offsets = np.array([0.01, -0.01, 0.03, -0.03])
    assert mismatch.offset_statistics(offsets, 0.0) == pytest.approx(np.sqrt(5) * 0.01)
    assert mismatch.offset_statistics(offsets + 0.004, 0.004) == pytest.approx(np.sqrt(5) * 0.01)

    # A shifted mean counts
    assert mismatch.offset_statistics([0.02, 0.02, 0.02], 0.0) == pytest.approx(0.02)
    with pytest.raises(ValueError):
        mismatch.offset_statistics([0.01, np.nan], 0.0)
    with pytest.raises(ValueError):
        mismatch.offset_statistics([0.01], 0.0)


# ngspice output

PRINTOUT = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
v(vreg) = 4.3550285734e-01
v(vcm) = 3.4814161624e-01
ibias_end           =  1.013559e-05 from=  2.500000e-06 to=  3.000000e-06
"""


def test_read_printed():
    values = mismatch.read_printed(PRINTOUT, ["v(vreg)", "v(vcm)", "ibias_end"])
    assert values == {"v(vreg)": 0.43550285734, "v(vcm)": 0.34814161624, "ibias_end": 1.013559e-05}


@pytest.mark.parametrize("text, message", [
    (PRINTOUT.replace("v(vcm) = 3.4814161624e-01\n", ""), "no value printed for v\\(vcm\\)"),
    (PRINTOUT.replace("3.4814161624e-01", "3.48x"), "not a finite number"),
    (PRINTOUT.replace("3.4814161624e-01", "nan"), "not a finite number"),
    (PRINTOUT + "v(vreg) = 0.1\n", "printed twice"),
    ("", "no value printed"),
])
def test_read_printed_fails(text, message):
    with pytest.raises(ValueError, match=message):
        mismatch.read_printed(text, ["v(vreg)", "v(vcm)", "ibias_end"])


def test_bench_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        mismatch.main(["duty"])


def test_duty_deck_breakdown_by_block(tmp_path):
    corner = project_corner(tmp_path, ["bias", "ldo", "ring", "buffer", "divcell"])
    _, offsets = mismatch.duty_deck(corner, 7, blocks={"ring", "buffer", "divider_clock"})
    assert {path.split(".")[0] for path in offsets} == {"xring", "xbuf", "xdivclk"}
    assert len(offsets) == count_devices("ring") + count_devices("buffer") + count_clock_gate_devices()


def test_duty_deck_divider_as_gate_load(tmp_path):
    corner = project_corner(tmp_path, ["bias", "ldo", "ring", "buffer", "divcell"])
    deck, _ = mismatch.duty_deck(corner, None)
    lines = deck.splitlines()
    assert not any(line.split()[:1] == ["Xdiv"] for line in lines)
    assert any(line.startswith("Xdivclk ck_div ck_en ck_int") for line in lines)


# linear sigma

def test_linear_sigma_known():
    # 3 and 4 mV add in power to 5 mV, and the larger share ranks first whatever its sign
    sigma, ranked = mismatch.linear_sigma({"xbias.nin_ref": 0.003, "xldo.nin_ctrl": -0.004, "xlf.nsw_n": 0.0})
    assert sigma == pytest.approx(0.005)
    assert ranked == [("xldo.nin_ctrl", -0.004), ("xbias.nin_ref", 0.003), ("xlf.nsw_n", 0.0)]


def test_linear_sigma_ranks_in_both_orders():
    shares = [("xbias.nload_g", -0.0075), ("xbias.nin_fb", -0.0124), ("xldo.nfb_ctrl", 0.0101), ("xldo.npass", 0.0015)]
    expected = ["xbias.nin_fb", "xldo.nfb_ctrl", "xbias.nload_g", "xldo.npass"]
    for order in (shares, shares[::-1]):
        sigma, ranked = mismatch.linear_sigma(dict(order))
        assert [path for path, _ in ranked] == expected
        assert sigma == pytest.approx(0.017728, abs=1e-6)


@pytest.mark.parametrize("shares, message", [
    ({}, "one or more"),
    ({"xbias.nin_fb": 0.01, "xldo.npass": float("nan")}, "no finite share for xldo.npass"),
    ({"xbias.nin_fb": float("inf")}, "no finite share for xbias.nin_fb"),
])
def test_linear_sigma_fails(shares, message):
    with pytest.raises(ValueError, match=message):
        mismatch.linear_sigma(shares)


def test_linear_prediction_known():
    # A draw of -2 sigma on a device with a share of +3 mV gives -6 mV
    shares = {"xbias.nin_fb": 0.003, "xldo.nin_ctrl": -0.001}
    draws = {"xbias.nin_fb": -0.020, "xldo.nin_ctrl": 0.005}
    assert mismatch.linear_prediction(shares, draws) == pytest.approx(-0.0065)
    with pytest.raises(ValueError, match="differ in xldo.nin_ctrl"):
        mismatch.linear_prediction(shares, {"xbias.nin_fb": 0.01})
    with pytest.raises(ValueError, match="differ in xldo.npass"):
        mismatch.linear_prediction(shares, draws | {"xldo.npass": 0.01})


def test_offset_deck_shifts_one_transistor(tmp_path):
    corner = project_corner(tmp_path, ["bias", "loopfilter", "ldo", "ring"])
    deck, offsets = mismatch.offset_deck(corner, None, shifted="xldo.nin_ctrl")
    assert offsets["xldo.nin_ctrl"] == mismatch.SIGMA_V
    assert sum(offsets.values()) == mismatch.SIGMA_V
    shifted = [line for line in device_lines(deck) if "delvtrand=0.01" in line]
    assert len(shifted) == 1 and shifted[0].startswith("Nin_ctrl gate vctrl")
    assert len(offsets) == sum(count_devices(cell) for cell in ("bias", "loopfilter", "ldo"))
    with pytest.raises(mismatch.MismatchFailed, match="no drawn transistor xring.nn1"):
        mismatch.offset_deck(corner, None, shifted="xring.nn1")


def test_linear_residual():
    # Misses of +3 and -4 mV give an rms of 3.54 mV, whichever sample misses which way
    assert mismatch.linear_residual([0.013, -0.004], [0.010, 0.0]) == pytest.approx(0.0035355, abs=1e-7)
    assert mismatch.linear_residual([-0.004, 0.013], [0.0, 0.010]) == pytest.approx(0.0035355, abs=1e-7)
    assert mismatch.linear_residual([0.02, -0.01], [0.02, -0.01]) == 0.0
    with pytest.raises(ValueError, match="2 measured and 1 predicted"):
        mismatch.linear_residual([0.01, 0.02], [0.01])
    with pytest.raises(ValueError, match="0 measured"):
        mismatch.linear_residual([], [])
    with pytest.raises(ValueError, match="finite"):
        mismatch.linear_residual([0.01, np.nan], [0.01, 0.0])


# transient offset bench

def test_settling_judges_the_regulator_only():
    assert mismatch.settling({"shift_early": 0.0585, "shift_late": 0.05853}) == pytest.approx(3e-5)
    assert mismatch.settling({"shift_early": 0.05853, "shift_late": 0.0585}) == pytest.approx(-3e-5)
    for early, late in ((0.0585, 0.05856), (0.05856, 0.0585), (0.0585, float("nan"))):
        with pytest.raises(ValueError, match="moves"):
            mismatch.settling({"shift_early": early, "shift_late": late})


def test_release_step_sign():
    # The buffer's offset is back in vcm after the release, so a buffer 30 mV low steps vcm down by 30 mV
    assert mismatch.release_steps({"vcm_track": 0.318, "vcm_hold": 0.348}) == pytest.approx(-0.030)
    assert mismatch.release_steps({"vcm_track": 0.370, "vcm_hold": 0.350}) == pytest.approx(0.020)


def held(offset_v, step_v, gain=0.8):
    """One sample's printed values for a vctrl offset and a release step about the nominal below."""
    return {"vreg_hold": 0.43 + gain * offset_v, "vcm_hold": 0.35, "vctrl_hold": 0.35, "ibias_hold": 10e-6,
            "vcm_track": 0.351 + step_v, "shift_early": 0.08, "shift_late": 0.08, "start": 10e-6, "devices": 100,
            "squares": 100 * mismatch.SIGMA_V ** 2}


def run_offset_bench(monkeypatch, capsys, samples):
    monkeypatch.setattr(mismatch, "check_delvtrand", lambda corner: None)
    monkeypatch.setattr(mismatch, "gain_sample",
                        lambda corner: {"gain": 0.8, "gain_resistive": 0.79, "vreg_midrail": 0.428})
    monkeypatch.setattr(mismatch, "offset_job", lambda corner, seed, blocks=None: samples[seed])
    monkeypatch.setattr(mismatch, "linear_figures", lambda *arguments: None)
    mismatch.offset_bench(SimpleNamespace(), 2)
    return mismatch.read_printed(capsys.readouterr().out,
                                 ["vctrl_offset_3sigma_mv", "vctrl_offset_nominal_mv", "vctrl_offset_worst_mv",
                                  "vctrl_offset_worst_seed", "vcm_release_step_3sigma_mv",
                                  "vcm_release_step_nominal_mv", "regulator_gain_resistive"])


def seeds():
    return range(mismatch.FIRST_SEED, mismatch.FIRST_SEED + mismatch.SAMPLES)


@pytest.mark.parametrize("worst_seed, other_seed", [(7, 12), (12, 7)])
def test_offset_bench_figures(monkeypatch, capsys, worst_seed, other_seed):
    # Offsets of +-20 mV about the nominal give about 60 mV of three sigma and release steps of +-16 mV give 48 mV.
    # The nominal sample sits 2.5 mV above mid-rail, and the larger offset from mid-rail is the worst whichever of
    # the two seeds holds it.
    samples = {seed: held(0.02 * (-1) ** seed, 0.016 * (-1) ** seed) for seed in seeds()}
    samples[None] = held(0.0, 0.0)
    samples[worst_seed] = held(-0.03, 0.016)
    samples[other_seed] = held(0.021, -0.016)
    figures = run_offset_bench(monkeypatch, capsys, samples)
    sigma = np.sqrt((28 * 0.02 ** 2 + 0.03 ** 2 + 0.021 ** 2) / 30)
    assert figures["vctrl_offset_3sigma_mv"] == pytest.approx(3e3 * sigma, rel=1e-3)
    assert figures["vctrl_offset_nominal_mv"] == pytest.approx(2.5, rel=1e-3)
    assert figures["vctrl_offset_worst_seed"] == worst_seed
    assert figures["vctrl_offset_worst_mv"] == pytest.approx(-30 + 2.5, rel=1e-3)
    assert figures["vcm_release_step_3sigma_mv"] == pytest.approx(48.0, rel=1e-3)
    assert figures["vcm_release_step_nominal_mv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["regulator_gain_resistive"] == 0.79


def test_offset_bench_fails_on_an_open_hold(monkeypatch, capsys):
    samples = {seed: held(0.0, 0.0) for seed in seeds()}
    samples[None] = held(0.0, 0.0)
    samples[9] = held(0.0, 0.0) | {"vctrl_hold": 0.34}
    with pytest.raises(mismatch.MismatchFailed, match="9: vctrl is 0.34000 V with hold asserted"):
        run_offset_bench(monkeypatch, capsys, samples)


# operating point as a nodeset

RAW = """Title: * noscal7 buffer duty cycle, no mismatch
Date: Tue Dec 22 13:54:32  2026
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xbias.ng)\tvoltage
\t2\tv(n.xbias.nmir_a#t)\tvoltage
\t3\tv(vcm)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t7.000000000000000e-01
\t5.247286286800000e-01
\t3.311208300200000e-01
\t3.309280000000000e-01
\t-2.914990000000000e-03
"""


def test_read_operating_point_known(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert mismatch.read_operating_point(path) == {"vdd": 0.7, "xbias.ng": 0.52472862868, "vcm": 0.330928}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("No. Points: 1", "No. Points: 2"), "found 2"),
    (lambda text: text.replace("Values:", "Value:"), "not an ascii rawfile"),
    (lambda text: text.rstrip("\n").rsplit("\n", 1)[0] + "\n", "4 values for 5 variables"),
    (lambda text: text.replace("\t-2.9", "\t1\t-2.9"), "6 values for 5 variables"),
    (lambda text: text.replace("5.247286286800000e-01", "nan"), "not finite"),
    (lambda text: text.replace("5.247286286800000e-01", "0.52x"), "non-numeric"),
    (lambda text: "", "not an ascii rawfile"),
])
def test_read_operating_point_fails(tmp_path, edit, message):
    path = tmp_path / "op.raw"
    path.write_text(edit(RAW))
    with pytest.raises(ValueError, match=message):
        mismatch.read_operating_point(path)
    with pytest.raises(ValueError, match="No such file"):
        mismatch.read_operating_point(tmp_path / "missing.raw")


def test_nodeset_goes_before_the_control_section():
    voltages = {f"xring.n{index}": 0.3 + index * 1e-3 for index in range(40)}
    deck = mismatch.with_nodeset("* title\nVdd vdd 0 0.7\n.tran 2p 4.7n\n.control\nrun\n.endc\n.end\n", voltages)
    circuit, control = deck.split("\n.control\n")
    assert control == "run\n.endc\n.end\n"
    lines = circuit.splitlines()
    assert lines[:3] == ["* title", "Vdd vdd 0 0.7", ".tran 2p 4.7n"]
    assert lines[3].startswith(".nodeset v(xring.n0)=0.3 ")
    assert all(line.startswith("+ v(") for line in lines[4:]) and len(lines) > 5
    assert " ".join(lines[3:]).replace(" + ", " ").split()[1:] == [f"v({node})={volts:.9g}"
                                                                for node, volts in voltages.items()]
    with pytest.raises(mismatch.MismatchFailed, match="no .control"):
        mismatch.with_nodeset("* title\n.end\n", voltages)


def test_operating_point_deck_drops_the_transient(tmp_path):
    corner = project_corner(tmp_path, ["bias", "ldo", "ring", "buffer", "divcell"])
    deck, _ = mismatch.duty_deck(corner, None)
    solved = mismatch.operating_point_deck(deck)
    assert ".tran" not in solved and "wrdata" not in solved
    assert solved.endswith(".control\nop\nset filetype=ascii\nwrite operating_point.raw\nquit\n.endc\n.end\n")
    assert solved.split("\n.control")[0] == "\n".join(line for line in deck.split("\n.control")[0].splitlines()
                                                      if not line.startswith(".tran"))
    assert set(re.findall(r"delvtrand=(\S+)", solved)) == {"0"}
    with pytest.raises(mismatch.MismatchFailed, match="no .control"):
        mismatch.operating_point_deck("* title\n.end\n")


def test_duty_deck_takes_the_nodeset(tmp_path):
    corner = project_corner(tmp_path, ["bias", "ldo", "ring", "buffer", "divcell"])
    deck, _ = mismatch.duty_deck(corner, 7, nodeset={"vcm": 0.33})
    assert re.findall(r"(?m)^\.nodeset.*$", deck) == [".nodeset v(vcm)=0.33"]
    assert deck.index(".nodeset") < deck.index("\n.control") < deck.index("wrdata buffer.txt")
