import pytest

from noscal7 import loop


def test_bits_msb_first():
    assert loop.bits(6, 5) == [0, 0, 1, 1, 0]
    assert loop.bits(17, 6) == [0, 1, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        loop.bits(32, 5)
    with pytest.raises(ValueError):
        loop.bits(-1, 5)


def test_gain_target_puts_design_point_on_code_27():
    # Kvco 8 GHz/V, 24 x 1.65 uA into 1.5 kOhm each way: 950 MHz apart, about 60.8 counts
    swing = 8e9 * 2 * 24 * 1.65e-6 * 1.5e3
    centre = 3.5e9
    result = loop.pump_code(centre + swing / 2, centre - swing / 2, n=14)
    assert result["difference"] in (60, 61)
    assert result["code"] == 27


def test_code_follows_n_over_gain():
    # Twice the gain halves the code, and N = 16 needs 16/14 of the N = 14 code
    base = loop.pump_code(4.0e9 + 475e6, 4.0e9 - 475e6, n=14)["code"]
    double = loop.pump_code(4.0e9 + 950e6, 4.0e9 - 950e6, n=14)["code"]
    assert double in (base // 2, base // 2 + 1)
    assert loop.pump_code(4.0e9 + 475e6, 4.0e9 - 475e6, n=16)["code"] == 31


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


def test_corner_needs_signoff_environment(tmp_path):
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        loop.Corner({"SIGNOFF_DIR": str(tmp_path)})
    missing = {"SIGNOFF_HEADER": str(tmp_path / "none.spice"), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7"}
    with pytest.raises(SystemExit, match="does not exist"):
        loop.Corner(missing)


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
