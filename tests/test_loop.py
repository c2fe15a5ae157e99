import math
import re
import types

import numpy as np
import pytest

from noscal7 import loop, measure


def test_gain_target_puts_design_point_on_code_31():
    # Kvco 8 GHz/V, 24 x 1.65 uA into 1.5 kOhm each way: 950 MHz apart, about 60.8 counts, and K = 5.625
    swing = 8e9 * 2 * 24 * 1.65e-6 * 1.5e3
    centre = 3.5e9
    result = loop.pump_code(centre + swing / 2, centre - swing / 2, n=14)
    assert result["difference"] in (60, 61)
    assert result["code"] == 31


def test_code_follows_n_over_gain():
    # Twice the gain halves the code, and N = 16 needs 16/14 of the N = 14 code
    base = loop.pump_code(4.0e9 + 475e6, 4.0e9 - 475e6, n=14)["code"]
    double = loop.pump_code(4.0e9 + 950e6, 4.0e9 - 950e6, n=14)["code"]
    assert double in (base // 2, base // 2 + 1)
    assert loop.pump_code(4.0e9 + 475e6, 4.0e9 - 475e6, n=16)["code"] == 35


def test_counts_are_whole_and_signed():
    # one count is 15.6 MHz over the 128-cycle window at both edges of f/16
    result = loop.pump_code(4.0e9 + 16e6, 4.0e9 + 1e6)
    assert (result["count_plus"], result["count_minus"], result["difference"]) == (257, 256, 1)
    with pytest.raises(loop.SimulationFailed):
        loop.pump_code(4.0e9, 4.0e9)
    with pytest.raises(loop.SimulationFailed):
        loop.pump_code(3.5e9, 4.5e9)


def test_lock_vctrl_on_the_line_through_both_points():
    gain = {"f_plus": 4.5e9, "f_minus": 3.5e9, "v_plus": 0.41, "v_minus": 0.29}
    vctrl, slope = loop.lock_vctrl(gain, 4.0e9)
    assert vctrl == pytest.approx(0.35)
    assert slope == pytest.approx(1e9 / 0.12)
    vctrl, _ = loop.lock_vctrl(gain, 4.25e9)
    assert vctrl == pytest.approx(0.38)


def test_first_regular_edge_skips_the_start_up_periods():
    period = 4e-9
    edges = [0.9e-9, 2.9e-9, 6.9e-9, 10.9e-9, 14.9e-9]
    assert loop.first_regular_edge(edges, period, 0) == pytest.approx(10.9e-9)
    assert loop.first_regular_edge([0.5e-9, 3.1e-9, 5.0e-9, 9.0e-9], period, 0) == pytest.approx(9.0e-9)
    with pytest.raises(loop.SimulationFailed):
        loop.first_regular_edge([1e-9, 3e-9, 5e-9, 7e-9, 9e-9], period, 0)


def test_first_regular_edge_waits_for_the_earliest_release():
    period = 4e-9
    edges = [0.9e-9, 2.9e-9, 6.9e-9, 10.9e-9, 14.9e-9, 18.9e-9]
    assert loop.first_regular_edge(edges, period, 11e-9) == pytest.approx(14.9e-9)
    assert loop.first_regular_edge(edges, period, 14.9e-9) == pytest.approx(14.9e-9)
    with pytest.raises(loop.SimulationFailed, match="after 19.00 ns"):
        loop.first_regular_edge(edges, period, 19e-9)


def test_release_places_the_reference_by_the_measured_buffer_delay():
    # Divider edges every 4 ns from 2.3 ns; the first regular one after 25.05 ns is 26.3 ns
    period_ns = 4.0
    time_s = np.arange(0, 40e-9, 1e-12)
    fdiv = np.where(((time_s * 1e9 - 2.3) % period_ns) < period_ns / 2, 0.7, 0.0)
    wave = {"time": time_s, "v(xdut.fdiv)": fdiv}
    corner = types.SimpleNamespace(vdd=0.7)
    edge_ns, release_ns, reference_ns = loop.release_timing(corner, wave, 50.0, 77.5e-12)
    assert edge_ns == pytest.approx(26.3, abs=1e-3)
    assert release_ns == pytest.approx(26.3 - 0.05 - 0.5, abs=1e-3)
    assert reference_ns == pytest.approx(26.3 - 0.05 - 0.0775, abs=1e-3)
    assert release_ns >= loop.RELEASE_EARLIEST_NS
    # A faster buffer moves only the reference, and a larger step waits for the next edge
    assert loop.release_timing(corner, wave, 50.0, 25e-12)[:2] == pytest.approx((edge_ns, release_ns))
    assert loop.release_timing(corner, wave, 50.0, 25e-12)[2] == pytest.approx(26.3 - 0.075, abs=1e-3)
    assert loop.release_timing(corner, wave, 1300.0, 25e-12)[0] == pytest.approx(30.3, abs=1e-3)


def test_reference_delay_from_the_source():
    history = {"reference_s": np.array([30.1775e-9, 34.1775e-9])}
    assert loop.reference_delay(history, 30.1) == pytest.approx(77.5e-12)
    with pytest.raises(loop.SimulationFailed, match="half a period"):
        loop.reference_delay(history, 30.2)
    with pytest.raises(loop.SimulationFailed, match="half a period"):
        loop.reference_delay(history, 27.0)


def test_auto_zero_samples_then_holds_then_tracks_from_the_release():
    waves = loop.auto_zero(30.0)
    assert waves["azs"] == f"pwl(0 {{vdd}} {loop.AZS_FALL_NS:.4f}n {{vdd}} {loop.AZS_FALL_NS + 0.02:.4f}n 0)"
    assert waves["azh"] == "pwl(0 0 0.5000n 0 0.5200n {vdd} 30.0000n {vdd} 30.0200n 0)"
    # azh rises one reference cycle before azs falls, and the alignment holds to its end
    assert loop.AZS_FALL_NS - loop.AZH_RISE_NS == pytest.approx(4.0)
    assert loop.auto_zero()["azh"] == "pwl(0 0 0.5000n 0 0.5200n {vdd})"
    with pytest.raises(ValueError, match="before azs falls"):
        loop.auto_zero(3.0)


def test_planted_offset_from_the_environment():
    assert loop.planted_offset({}) == 0.0
    assert loop.planted_offset({"VCM_OFFSET_MV": " "}) == 0.0
    assert loop.planted_offset({"VCM_OFFSET_MV": "50"}) == 50.0
    assert loop.planted_offset({"VCM_OFFSET_MV": "-48.5"}) == -48.5
    with pytest.raises(loop.SimulationFailed, match="not a number"):
        loop.planted_offset({"VCM_OFFSET_MV": "fifty"})
    with pytest.raises(loop.SimulationFailed, match="within"):
        loop.planted_offset({"VCM_OFFSET_MV": "nan"})
    with pytest.raises(loop.SimulationFailed, match="within"):
        loop.planted_offset({"VCM_OFFSET_MV": "500"})


class DeckCorner:
    time_step_ps = 4
    planted_offset_mv = 0.0

    def includes(self):
        return "* corner"

    def top(self):
        return "* transistor top"


def lock_deck(corner, clear, top=None):
    return loop.deck(corner, "test", "quit", 10, 0, 16, 0, 1, 1, loop.reference_pulse(0.7), {}, 30, ["v(vdd)"],
                     clear, top)


def test_lock_decks_carry_the_bypass_stand_in_and_the_planted_offset():
    corner = DeckCorner()
    text = lock_deck(corner, loop.auto_zero(30.0))
    assert loop.BYPASS in text and "delvtrand" not in text
    assert "vazs azs_drive 0 pwl(" in text and "vazh azh_drive 0 pwl(" in text
    # The fitted top has the stand-in in its own block, and a deck without the sequence ties both low
    assert loop.BYPASS not in lock_deck(corner, loop.auto_zero(30.0), top="* fitted top")
    text = lock_deck(corner, None)
    assert loop.BYPASS not in text and "vazh azh_drive 0 {vdd*0}" in text
    corner.planted_offset_mv = 50.0
    text = lock_deck(corner, loop.auto_zero(30.0))
    assert "alter @n.xdut.xbias.nin_fb[delvtrand]=-0.05\nrun\n" in text


def subcircuit_ports(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    assert found, f"{path} has no subcircuit {name}"
    return [port for port in found.group(1).split() if "=" not in port and port.lower() != "params:"]


def test_the_lock_deck_wires_every_port_of_the_top_and_runs_integer_mode():
    text = lock_deck(DeckCorner(), None)
    instance = next(line.split() for line in text.splitlines() if line.startswith("xdut "))
    ports = subcircuit_ports(loop.ROOT / "spice" / "noscal7.sp", "noscal7")
    assert len(instance) == len(ports) + 2 and instance[-1] == "noscal7"
    assert instance[1 + ports.index("frac_mode")] == "frac_mode"
    assert instance[1 + ports.index("ck_out")] == "ck_out"
    assert "vfrac_mode frac_mode_drive 0 {vdd*0}" in text


# Correction of the ten transistor cycles, judged against the settling run's static error

def test_correction_toward_the_static_error():
    # From 49.2 to 28.3 ps with vctrl +0.22 mV and a static error of 13.9 ps
    errors = np.array([49.2, 45.0, 39.5, 34.1, 28.3]) * 1e-12
    assert loop.correction_right(errors, 0.22e-3, 13.9e-12)
    assert not loop.correction_right(errors, -0.22e-3, 13.9e-12)
    assert not loop.correction_right(errors[::-1], 0.22e-3, 13.9e-12)


def test_a_step_below_the_static_error_pulls_down():
    # The review's case: -3.49 to +20.71 ps with vctrl -0.185 mV is wrong against zero but right against a static
    # error of +13.9 ps, because the error starts 17.4 ps below it and ends 6.8 ps above
    errors = np.array([-3.49, -2.0, 5.0, 14.0, 20.71]) * 1e-12
    assert loop.correction_right(errors, -0.185e-3, 13.9e-12)
    assert not loop.correction_right(errors, 0.185e-3, 13.9e-12)
    # Mirrored, the same answer
    assert loop.correction_right(-errors, 0.185e-3, -13.9e-12)
    with pytest.raises(ValueError, match="under the 10 ps"):
        loop.correction_right(errors, -0.185e-3, 0.0)


def test_correction_refuses_garbled_input():
    errors = np.array([49.2, 28.3]) * 1e-12
    with pytest.raises(ValueError, match="finite"):
        loop.correction_right(errors[:1], 0.2e-3, 13.9e-12)
    with pytest.raises(ValueError, match="finite"):
        loop.correction_right(np.array([49.2e-12, np.nan]), 0.2e-3, 13.9e-12)
    with pytest.raises(ValueError, match="finite"):
        loop.correction_right(errors, float("nan"), 13.9e-12)
    with pytest.raises(ValueError, match="finite"):
        loop.correction_right(errors, 0.2e-3, float("nan"))


# vcm at the release

def vcm_run(offset=16e-3, hold_error=0.2e-3, tau=30e-9):
    time_s = np.arange(0, 500e-9, 0.1e-9)
    ref = np.full(time_s.size, 0.35)
    vcm = 0.35 + hold_error + np.where(time_s > 100e-9, offset * (1 - np.exp(-(time_s - 100e-9) / tau)), 0.0)
    return time_s, vcm, ref


def test_vcm_hold_error_drift_and_track_step():
    time_s, vcm, ref = vcm_run()
    figures = loop.vcm_release(time_s, vcm, ref, 100e-9)
    assert figures["hold"] == pytest.approx(0.2e-3, abs=1e-9)
    assert figures["drift"] == pytest.approx(0.0, abs=1e-9)
    # The last 10 ns lie 12.7 to 13.3 time constants on, so the step is the whole offset, with its sign
    assert figures["step"] == pytest.approx(16e-3, rel=1e-5)
    assert loop.vcm_release(*vcm_run(offset=-50e-3), 100e-9)["step"] == pytest.approx(-50e-3, rel=1e-5)
    # A slow buffer shows the part it reached, and a drifting hold shows its drift
    assert loop.vcm_release(*vcm_run(tau=400e-9), 100e-9)["step"] == pytest.approx(16e-3 * (1 - np.exp(-0.9875)),
                                                                                   rel=2e-3)
    time_s, vcm, ref = vcm_run()
    drifting = vcm + np.where(time_s < 100e-9, 1e4 * (time_s - 100e-9), 0.0)
    assert loop.vcm_release(time_s, drifting, ref, 100e-9)["drift"] == pytest.approx(0.1e-3, rel=1e-6)


def test_vcm_release_refuses_garbled_input():
    time_s, vcm, ref = vcm_run()
    with pytest.raises(ValueError, match="window"):
        loop.vcm_release(time_s, vcm, ref, 5e-9)
    with pytest.raises(ValueError, match="window"):
        loop.vcm_release(time_s, vcm, ref, 495e-9)
    with pytest.raises(ValueError, match="same"):
        loop.vcm_release(time_s, vcm[:-1], ref, 100e-9)
    with pytest.raises(ValueError, match="finite"):
        loop.vcm_release(time_s, np.where(time_s > 200e-9, np.nan, vcm), ref, 100e-9)
    with pytest.raises(ValueError, match="finite"):
        loop.vcm_release(time_s[::-1], vcm, ref, 100e-9)


# The regulator's vcm input

LDO = """.subckt ldo vctrl vcm vreg ibias hold vdd vss
Rtail ibias tail_bias {1meg*res_scale}
Rvcm vcm vcm_filtered {20k*res_scale}
Cvcm vcm_filtered vss {100p*cap_scale}
.ends ldo
"""


def test_regulator_vcm_filter_from_the_netlist():
    ohms, farads = loop.regulator_vcm_filter(LDO, {"res_scale": 1.2, "cap_scale": 0.8})
    assert ohms == pytest.approx(24e3) and farads == pytest.approx(80e-12)
    with pytest.raises(ValueError, match="no ldo"):
        loop.regulator_vcm_filter(LDO.replace("ldo", "ldo_vt"), {"res_scale": 1, "cap_scale": 1})
    with pytest.raises(ValueError, match="no Cvcm"):
        loop.regulator_vcm_filter(LDO.replace("Cvcm", "Cbig"), {"res_scale": 1, "cap_scale": 1})
    with pytest.raises(ValueError, match="SPICE number"):
        loop.regulator_vcm_filter(LDO.replace("{20k*res_scale}", "{twenty*res_scale}"), {"res_scale": 1,
                                                                                          "cap_scale": 1})
    with pytest.raises(ValueError, match="positive"):
        loop.regulator_vcm_filter(LDO, {"res_scale": 0, "cap_scale": 1})


def test_vcm_gain_known_answer_in_either_sweep_order():
    # vreg = 0.8 vctrl + 0.2 vcm + 85 mV: 1 V of vcm acts as 0.25 V of vctrl
    vcm = np.linspace(0.325, 0.375, 5)
    vctrl = np.linspace(0.315, 0.365, 5)
    gain, from_vcm, from_vctrl = loop.vcm_gain(vcm, 0.8 * 0.34 + 0.2 * vcm + 0.085, vctrl,
                                               0.8 * vctrl + 0.2 * 0.35 + 0.085)
    assert (gain, from_vcm, from_vctrl) == pytest.approx((0.25, 0.2, 0.8))
    assert loop.vcm_gain(vcm[::-1], 0.2 * vcm[::-1], vctrl[::-1], 0.8 * vctrl[::-1])[0] == pytest.approx(0.25)
    # A regulator with G = 0.9 gives a ninth
    assert loop.vcm_gain(vcm, 0.1 * vcm, vctrl, 0.9 * vctrl)[0] == pytest.approx(1 / 9)


def test_vcm_gain_refuses_swapped_or_garbled_sweeps():
    vcm = np.linspace(0.325, 0.375, 5)
    vctrl = np.linspace(0.315, 0.365, 5)
    with pytest.raises(ValueError, match="swapped"):
        loop.vcm_gain(vctrl, 0.8 * vctrl, vcm, 0.2 * vcm)
    with pytest.raises(ValueError, match="outside 0 to 1.5"):
        loop.vcm_gain(vcm, -0.2 * vcm, vctrl, 0.8 * vctrl)
    with pytest.raises(ValueError, match="NaN"):
        loop.vcm_gain(vcm, np.where(vcm > 0.36, np.nan, 0.2 * vcm), vctrl, 0.8 * vctrl)
    with pytest.raises(ValueError, match="three or more"):
        loop.vcm_gain(vcm[:2], 0.2 * vcm[:2], vctrl, 0.8 * vctrl)
    with pytest.raises(ValueError, match="three or more"):
        loop.vcm_gain(vcm, 0.2 * vcm[:4], vctrl, 0.8 * vctrl)
    with pytest.raises(ValueError, match="does not move"):
        loop.vcm_gain(np.full(5, 0.35), 0.2 * vcm, vctrl, 0.8 * vctrl)


def test_release_switches_only_the_set_code_bits():
    waves = loop.release(10.0, 17)
    assert set(waves) == {"ovr_en", "code4", "code0"}
    assert waves["ovr_en"].startswith("pwl(0 {vdd} 10.0000n {vdd}")
    assert waves["code4"].endswith("10.0200n {vdd})")


# Settling of the phase-error history

def decay(cycles=120, amplitude=50e-12, tau=10.0):
    index = np.arange(cycles)
    return index * 4e-9, amplitude * np.exp(-index / tau)


def test_settles_where_the_window_means_first_agree_within_1_ps():
    # The pair ending at edge k differs by A r^(k-31) (1 - r^16)^2 / (16 (1 - r)) with r = exp(-1/10), which
    # falls below 1 ps between edges 61 and 62
    times, errors = decay()
    ratio = math.exp(-0.1)
    bound = 31 + math.log(16 * (1 - ratio) * 1e-12 / (50e-12 * (1 - ratio ** 16) ** 2)) / math.log(ratio)
    assert 61 < bound < 62
    result = measure.settling(times, errors)
    assert result["settled"]
    assert result["index"] == 62
    assert result["time"] == pytest.approx(248e-9)
    assert result["mean_b"] == pytest.approx(np.mean(errors[-16:]))
    assert result["mean_a"] == pytest.approx(np.mean(errors[-32:-16]))

    # Half the window or twice the tolerance settle elsewhere
    assert measure.settling(times, errors, window=8)["index"] != 62
    assert measure.settling(times, errors, tolerance=2e-12)["index"] < 62


def test_a_moving_tail_is_not_settled():
    times, errors = decay()
    drifting = errors + np.where(np.arange(errors.size) >= 80, 0.2e-12 * (np.arange(errors.size) - 80), 0.0)
    result = measure.settling(times, drifting)
    assert not result["settled"]
    assert result["index"] is None and result["time"] is None
    assert result["mean_b"] - result["mean_a"] == pytest.approx(16 * 0.2e-12)

    ramp = 20e-12 - 0.07e-12 * np.arange(120)
    assert not measure.settling(times, ramp)["settled"]


def test_a_pair_that_agrees_only_at_the_turn_does_not_count():
    # A hump centred between edges 29 and 30 gives equal means for the pair ending at edge 45
    index = np.arange(120)
    times = index * 4e-9
    errors = 30e-12 * np.exp(-((index - 29.5) / 12.0) ** 2)
    assert errors[30:46].mean() == pytest.approx(errors[14:30].mean())
    result = measure.settling(times, errors)
    assert result["settled"]
    assert result["index"] > 46


def test_window_means_keep_their_order():
    times = np.arange(64) * 4e-9
    rising = np.concatenate([np.zeros(32), np.full(16, 3e-12), np.full(16, 5e-12)])
    result = measure.settling(times, rising, tolerance=2.5e-12)
    assert (result["mean_a"], result["mean_b"]) == pytest.approx((3e-12, 5e-12))
    assert result["settled"]
    falling = np.concatenate([np.zeros(32), np.full(16, 5e-12), np.full(16, 3e-12)])
    result = measure.settling(times, falling, tolerance=2.5e-12)
    assert (result["mean_a"], result["mean_b"]) == pytest.approx((5e-12, 3e-12))
    assert not measure.settling(times, falling)["settled"]


def test_settling_rejects_garbled_input():
    times, errors = decay()
    with pytest.raises(ValueError, match="NaN"):
        measure.settling(times, np.where(np.arange(errors.size) == 50, np.nan, errors))
    with pytest.raises(ValueError, match="errors"):
        measure.settling(times, errors[:-1])
    with pytest.raises(ValueError, match="at least 32"):
        measure.settling(times[:31], errors[:31])
    with pytest.raises(ValueError, match="increasing"):
        measure.settling(times[::-1], errors)
    with pytest.raises(ValueError, match="window"):
        measure.settling(times, errors, window=1)
    with pytest.raises(ValueError, match="tolerance"):
        measure.settling(times, errors, tolerance=0)


def test_release_figures_carry_their_units():
    assert loop.release_figure("vctrl", 0.3125) == "release_vctrl_v = 0.3125"
    assert loop.release_figure("frequency_error_hz", -1.7e6) == "release_frequency_error_mhz = -1.7"
    assert loop.release_figure("phase_error_s", 43e-12) == "release_phase_error_ps = 43"
    assert loop.release_figure("time_s", 29.5e-9) == "release_time_ns = 29.5"
    assert loop.release_figure("band", 6) == "release_band = 6"


# Wire scale

HEADER = "* tt\n.include 7nm_TT.pm\n.param vdd=0.7\n.param res_scale=1.0\n.param cap_scale=1.0\n.param wire_scale={}\n"


def test_wire_scale_from_the_environment_and_the_header():
    assert loop.wire_scale({"SIGNOFF_WIRE_SCALE": "1.0"}, HEADER.format("1.0")) == 1.0
    assert loop.wire_scale({"SIGNOFF_WIRE_SCALE": "2.0"}, HEADER.format("2.0")) == 2.0


def test_wire_scale_missing_garbled_or_disagreeing_fails():
    with pytest.raises(loop.SimulationFailed, match="not set"):
        loop.wire_scale({}, HEADER.format("1.0"))
    with pytest.raises(loop.SimulationFailed, match="not a number"):
        loop.wire_scale({"SIGNOFF_WIRE_SCALE": "two"}, HEADER.format("2.0"))
    with pytest.raises(loop.SimulationFailed, match="positive"):
        loop.wire_scale({"SIGNOFF_WIRE_SCALE": "nan"}, HEADER.format("1.0"))
    with pytest.raises(loop.SimulationFailed, match="header sets no"):
        loop.wire_scale({"SIGNOFF_WIRE_SCALE": "1.0"}, HEADER.replace(".param wire_scale={}\n", ""))
    with pytest.raises(loop.SimulationFailed, match="header"):
        loop.wire_scale({"SIGNOFF_WIRE_SCALE": "1.0"}, HEADER.format("one"))
    with pytest.raises(loop.SimulationFailed, match="wire_scale = 2"):
        loop.wire_scale({"SIGNOFF_WIRE_SCALE": "1.0"}, HEADER.format("2.0"))


def result(band=10, code=30, cal_fail=False, locked=True):
    return {"band": band, "d": 73, "code": code, "cal_fail": cal_fail, "locked": locked}


def test_calibration_fails_on_cal_fail_no_lock_or_a_code_outside_the_dac():
    loop.check_calibration(result())
    with pytest.raises(loop.SimulationFailed, match="cal_fail"):
        loop.check_calibration(result(cal_fail=True))
    with pytest.raises(loop.SimulationFailed, match="did not lock"):
        loop.check_calibration(result(locked=False))
    with pytest.raises(loop.SimulationFailed, match="outside the DAC"):
        loop.check_calibration(result(code=0))
    with pytest.raises(loop.SimulationFailed, match="outside the DAC"):
        loop.check_calibration(result(code=64))


class Blocks:
    """A stand-in of the lock characterisation that records the bands it was asked for."""

    def __init__(self, measured, nearer):
        self.near, self.asked, self.curves = nearer, [], {band: None for band in measured}

    def nearer(self):
        return self.near

    def parameters(self, band):
        self.asked.append(band)
        self.curves.setdefault(band, None)
        return f"parameters at band {band}"


def calibrating(monkeypatch, bands):
    picks = iter(bands)
    monkeypatch.setattr(loop.controller, "run_calibration",
                        lambda parameters, n, mode, folder: result(band=next(picks)))


class Folder:
    folder = loop.ROOT / "build" / "unused"


def test_model_calibration_in_the_nearer_band_runs_once(monkeypatch):
    calibrating(monkeypatch, [10])
    blocks = Blocks([10], 10)
    parameters, found = loop.model_calibration(Folder, blocks)
    assert (parameters, found["band"], blocks.asked) == ("parameters at band 10", 10, [10])


def test_model_calibration_in_another_band_measures_it_and_runs_again(monkeypatch, capsys):
    # A band whose curve was only scaled, either side of the nearer band
    calibrating(monkeypatch, [11, 11])
    blocks = Blocks([10], 10)
    parameters, found = loop.model_calibration(Folder, blocks)
    assert (parameters, found["band"], blocks.asked) == ("parameters at band 11", 11, [10, 11])
    assert "a scaled curve" in capsys.readouterr().out

    calibrating(monkeypatch, [9, 9])
    blocks = Blocks([10], 10)
    parameters, found = loop.model_calibration(Folder, blocks)
    assert (parameters, found["band"], blocks.asked) == ("parameters at band 9", 9, [10, 9])

    # A measured curve whose LDO and delays were measured at another band
    calibrating(monkeypatch, [10, 10])
    blocks = Blocks([10, 11], 11)
    parameters, found = loop.model_calibration(Folder, blocks)
    assert (parameters, blocks.asked) == ("parameters at band 10", [11, 10])
    assert "a measured curve" in capsys.readouterr().out


def test_model_calibration_that_keeps_moving_fails(monkeypatch):
    calibrating(monkeypatch, [11, 10, 11])
    with pytest.raises(loop.SimulationFailed, match="another band"):
        loop.model_calibration(Folder, Blocks([10], 10))



# Which runs the loop bench and the calibration bench make

def bench_run(monkeypatch, argv, settled=True, right=True):
    made = []

    class Place:
        time_step_ps = 4
        header = types.SimpleNamespace(read_text=lambda: "")

        def __init__(self, environment, bench):
            made.append(("corner", bench))

    def lock_runs(corner, parameters, band, code, step_ps, lock_ns):
        made.append(("lock runs", band, code))
        return settled, right

    monkeypatch.setattr(loop, "Corner", Place)
    monkeypatch.setattr(loop, "wire_scale", lambda environment, header: 1.0)
    monkeypatch.setattr(loop, "calibrated_model", lambda corner: ("parameters", 10, 30))
    monkeypatch.setattr(loop, "transistor_calibration",
                        lambda corner, band, code: made.append(("transistor calibration", band, code)))
    monkeypatch.setattr(loop, "lock_runs", lock_runs)
    monkeypatch.setattr(loop, "cpu_seconds", lambda: 1.0)
    loop.main(argv)
    return made


def test_loop_bench_locks_at_the_model_calibration_without_the_transistor_one(monkeypatch):
    assert bench_run(monkeypatch, []) == [("corner", "loop"), ("lock runs", 10, 30)]


def test_calibration_bench_runs_the_transistor_calibration_and_no_lock_runs(monkeypatch):
    made = bench_run(monkeypatch, ["--calibration"])
    assert made == [("corner", "loop_calibration"), ("transistor calibration", 10, 30)]


def test_loop_bench_fails_on_an_unsettled_or_wrong_lock(monkeypatch, capsys):
    with pytest.raises(loop.SimulationFailed, match="not settled"):
        bench_run(monkeypatch, [], settled=False)
    assert "loop_bench_cpu_s = 1" in capsys.readouterr().out
    with pytest.raises(loop.SimulationFailed, match="miscounts"):
        bench_run(monkeypatch, [], right=False)


def held_points(monkeypatch, f_plus, f_minus):
    # The held points of the CI run of f51d2df at tt: D = 71 and code 30
    gain = {"f_plus": f_plus, "f_minus": f_minus, "v_plus": 0.4047, "v_minus": 0.2864}
    monkeypatch.setattr(loop, "band_search", lambda corner: (10, {10: 4.0518e9, 11: 3.8792e9}))
    monkeypatch.setattr(loop, "gain_estimate", lambda corner, band: gain | loop.pump_code(f_plus, f_minus))


def test_transistor_calibration_prints_its_band_and_code_beside_the_model(monkeypatch, capsys):
    held_points(monkeypatch, 4.5578e9, 3.4376e9)
    loop.transistor_calibration(None, 10, 30)
    out = capsys.readouterr().out
    assert "transistor_cal_band = 10\ntransistor_cal_d = 71\ntransistor_cal_code = 30\n" in out
    assert "note:" not in out
    loop.transistor_calibration(None, 11, 30)
    assert "the model's band 11 and code 30" in capsys.readouterr().out
    loop.transistor_calibration(None, 10, 31)
    assert "the model's band 10 and code 31" in capsys.readouterr().out


def test_transistor_calibration_fails_outside_the_dac(monkeypatch, capsys):
    # One count apart gives code 2160
    held_points(monkeypatch, 4.01e9, 3.99e9)
    with pytest.raises(loop.SimulationFailed, match="2160 is outside the DAC"):
        loop.transistor_calibration(None, 10, 30)
    assert "transistor_cal_code = 2160" in capsys.readouterr().out
