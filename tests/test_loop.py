import math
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
    assert loop.first_regular_edge(edges, period) == pytest.approx(10.9e-9)
    assert loop.first_regular_edge([0.5e-9, 3.1e-9, 5.0e-9, 9.0e-9], period) == pytest.approx(9.0e-9)
    with pytest.raises(loop.SimulationFailed):
        loop.first_regular_edge([1e-9, 3e-9, 5e-9, 7e-9, 9e-9], period)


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
