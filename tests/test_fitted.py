import subprocess

import numpy as np
import pytest

from noscal7 import fitted, measure

# A straight curve of 8 GHz/V through 4.0 GHz at 0.35 V
CURVE_V = np.array([0.25, 0.35, 0.45])
CURVE_F = 4.0e9 + 8e9 * (CURVE_V - 0.35)
EDGE = (15e-12, 0.0)
# A 1 ns vcm filter, and vcm moving vreg a quarter as much as vctrl, referred to vctrl
VCM = fitted.VcmInput(1e3, 1e-12, 0.25)


def run_block(tmp_path, vctrl_wave, stop_ns, poles=(300e6,), edge=(15e-12, 0.0), vcm_wave="dc 0.35",
              azh_wave="dc 0", release_s=1e-9):
    block = fitted.subcircuit(CURVE_V, CURVE_F, poles, 16, 250e6, 2e-9, edge, VCM, release_s)
    deck = tmp_path / "block.sp"
    deck.write_text(f"""fitted block
{block}
vdd vdd 0 0.7
vc vctrl 0 {vctrl_wave}
vm vcm 0 {vcm_wave}
va azh 0 {azh_wave}
xo vctrl vcm azh fdiv fcnt ck_out ck_div vdd 0 oscillator_fitted
cf fdiv 0 5f
.ic v(xo.x)=0
.tran 4p {stop_ns}n
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(fdiv) v(xo.x) v(xo.lag{len(poles)}) v(xo.vcm_filtered) v(xo.vcm_held)
quit
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout[-2000:]
    return measure.read_wrdata(tmp_path / "out.txt")


def test_divider_period_follows_the_curve(tmp_path):
    # 5 mV above the lock point: 4.04 GHz, so fdiv runs at 252.5 MHz
    data = run_block(tmp_path, "dc 0.355", 40)
    edges = measure.crossings(data["time"], data["v(fdiv)"], 0.35, "rise")
    # x grows from 0 s, so the edge due at 2 ns comes early by x / (N f_ref): 2 ns / 1.01
    assert edges[0] == pytest.approx(2e-9 / 1.01, abs=1e-12)
    assert np.diff(edges)[-3:] == pytest.approx(16 / 4.04e9, abs=0.2e-12)
    ring = fitted.ring_edges(data["time"], data["v(xo.x)"], 16, 250e6, 2e-9)
    assert np.diff(ring)[-10:] == pytest.approx(1 / 4.04e9, abs=0.01e-12)


def test_slow_side_and_clamp(tmp_path):
    # Below the curve's lowest point the frequency holds at the end value, 3.2 GHz
    data = run_block(tmp_path, "dc 0.1", 40)
    edges = measure.crossings(data["time"], data["v(fdiv)"], 0.35, "rise")
    assert np.diff(edges)[-2:] == pytest.approx(16 / 3.2e9, abs=0.5e-12)


def test_regulator_pole(tmp_path):
    # A 10 mV step through one 300 MHz pole reaches 63% one time constant later
    data = run_block(tmp_path, "pwl(0 0.35 5n 0.35 5.001n 0.36)", 10)
    tau = 1 / (2 * np.pi * 300e6)
    level = np.interp(5.001e-9 + tau, data["time"], data["v(xo.lag1)"])
    assert level == pytest.approx(0.35 + 0.01 * (1 - np.exp(-1)), abs=0.2e-3)


def test_two_poles_in_series(tmp_path):
    data = run_block(tmp_path, "dc 0.3", 2, poles=(1e9, 2e9))
    assert data["v(xo.lag2)"][-1] == pytest.approx(0.3, abs=1e-6)


def test_bad_curves_fail():
    with pytest.raises(ValueError, match="increase"):
        fitted.subcircuit(CURVE_V[::-1], CURVE_F, (1e9,), 16, 250e6, 0, EDGE, VCM, 1e-9)
    with pytest.raises(ValueError, match="positive"):
        fitted.subcircuit(CURVE_V, -CURVE_F, (1e9,), 16, 250e6, 0, EDGE, VCM, 1e-9)
    with pytest.raises(ValueError, match="NaN"):
        fitted.subcircuit(CURVE_V, np.array([4e9, np.nan, 4.1e9]), (1e9,), 16, 250e6, 0, EDGE, VCM, 1e-9)
    with pytest.raises(ValueError, match="poles"):
        fitted.subcircuit(CURVE_V, CURVE_F, (), 16, 250e6, 0, EDGE, VCM, 1e-9)
    with pytest.raises(ValueError, match="divider"):
        fitted.subcircuit(CURVE_V, CURVE_F, (1e9,), 40, 250e6, 0, EDGE, VCM, 1e-9)


# vcm through the regulator's filter

def test_vcm_moves_the_ring_only_after_the_release(tmp_path):
    # 40 mV on vcm at 0.2 ns, while azh bypasses the filter before the release at 1 ns, is held out; 40 mV more at
    # 3 ns is 10 mV of vctrl after the 1 ns filter, 80 MHz at 8 GHz/V, so fdiv settles 0.5% fast
    data = run_block(tmp_path, "dc 0.35", 16, vcm_wave="pwl(0 0.35 0.2n 0.35 0.21n 0.39 3n 0.39 3.01n 0.43)",
                     azh_wave="pwl(0 0.7 1n 0.7 1.02n 0)")
    time_s = data["time"]
    before = (time_s > 2.5e-9) & (time_s < 3e-9)
    assert data["v(xo.lag1)"][before] == pytest.approx(0.35, abs=20e-6)
    assert data["v(xo.vcm_held)"][-1] == pytest.approx(0.39, abs=20e-6)
    assert data["v(xo.lag1)"][-1] == pytest.approx(0.36, abs=20e-6)
    edges = measure.crossings(time_s, data["v(fdiv)"], 0.35, "rise")
    assert np.diff(edges)[-1] == pytest.approx(16 / 4.08e9, abs=0.3e-12)


def test_vcm_filter_time_constant_and_sign(tmp_path):
    # A 40 mV fall of vcm after the release reaches 63% of its -10 mV one filter time constant later
    data = run_block(tmp_path, "dc 0.35", 8, poles=(100e9,), vcm_wave="pwl(0 0.35 2n 0.35 2.001n 0.31)")
    level = np.interp(2.001e-9 + 1e-9, data["time"], data["v(xo.lag1)"])
    assert level == pytest.approx(0.35 - 0.01 * (1 - np.exp(-1)), abs=0.1e-3)


def test_azh_bypasses_the_vcm_filter(tmp_path):
    # With azh high the filter follows vcm within 10 ps (0.1 S on 1 pF), not in 1 ns, and draws nothing from it
    data = run_block(tmp_path, "dc 0.35", 1, vcm_wave="pwl(0 0.35 0.2n 0.35 0.201n 0.39)", azh_wave="dc 0.7",
                     release_s=5e-9)
    level = np.interp(0.3e-9, data["time"], data["v(xo.vcm_filtered)"])
    assert level == pytest.approx(0.39, abs=0.1e-3)


def test_bad_vcm_input_fails():
    with pytest.raises(ValueError, match="vcm filter"):
        fitted.subcircuit(CURVE_V, CURVE_F, (1e9,), 16, 250e6, 0, EDGE, fitted.VcmInput(0, 1e-12, 0.25), 1e-9)
    with pytest.raises(ValueError, match="vcm filter"):
        fitted.subcircuit(CURVE_V, CURVE_F, (1e9,), 16, 250e6, 0, EDGE, VCM, float("nan"))
    with pytest.raises(ValueError, match="vcm gain"):
        fitted.subcircuit(CURVE_V, CURVE_F, (1e9,), 16, 250e6, 0, EDGE, fitted.VcmInput(1e3, 1e-12, -0.25), 1e-9)
    with pytest.raises(ValueError, match="vcm gain"):
        fitted.subcircuit(CURVE_V, CURVE_F, (1e9,), 16, 250e6, 0, EDGE, fitted.VcmInput(1e3, 1e-12, 4.0), 1e-9)


TOP = """.subckt noscal7 a b vdd vss
xldo vctrl vcm vreg ibias_ldo hold vdd vss ldo
xring vreg band4 band3 band2 band1 band0 ring_n1 ring_n2 ring_n3 vss ring
xbuf ring_n1 ck_out ck_div vdd vss buffer
xdiv ck_div ck_en n4 n3 n2 n1 n0 fdiv fcnt vdd vss divider
xpfd ref fdiv ovr_en ovr_up up upb dn dnb vdd vss pfd
.ends noscal7
"""


def test_swap_top():
    text = fitted.swap_top(TOP)
    assert "xosc vctrl vcm azh fdiv fcnt ck_out ck_div vdd vss oscillator_fitted" in text
    for block in ("ldo", "ring", "buffer", "divider"):
        assert not any(line.split()[-1] == block for line in text.splitlines() if line.startswith("x"))
    assert "xpfd" in text
    assert text.index("xosc") < text.index(".ends")


def test_swap_top_needs_every_block():
    with pytest.raises(ValueError, match="once"):
        fitted.swap_top(TOP.replace("xbuf ring_n1 ck_out ck_div vdd vss buffer\n", ""))
    with pytest.raises(ValueError, match="once"):
        fitted.swap_top(TOP + TOP)


def test_ring_edges_known_answer():
    # 1 MHz above N f_ref, so x grows by one cycle a microsecond
    time_s = np.linspace(0, 100e-9, 2001)
    edges = fitted.ring_edges(time_s, 1e6 * time_s, 16, 250e6, 0.0)
    assert np.diff(edges) == pytest.approx(1 / 4.001e9, rel=1e-9)
    assert edges[0] == 0.0
    # A slower ring, with the sign of x swapped, has longer periods
    edges = fitted.ring_edges(time_s, -1e6 * time_s, 16, 250e6, 0.0)
    assert np.diff(edges) == pytest.approx(1 / 3.999e9, rel=1e-9)


def test_ring_edges_bad_input():
    time_s = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="increase"):
        fitted.ring_edges(time_s[::-1], np.zeros(11), 16, 250e6, 0)
    with pytest.raises(ValueError, match="advance"):
        fitted.ring_edges(time_s, -5e9 * time_s, 16, 250e6, 0)


def test_edge_fit_round_trip():
    lower, upper = fitted.edge_intervals(34e-12, 28e-12)
    assert upper > 1.5 * lower
    rise, tau = fitted.fit_edge(lower, upper)
    assert rise == pytest.approx(34e-12, rel=0.01)
    assert tau == pytest.approx(28e-12, rel=0.01)


def test_symmetric_edge_has_no_rc():
    lower, upper = fitted.edge_intervals(20e-12, 0.0)
    assert lower == pytest.approx(10e-12, rel=1e-3) and upper == pytest.approx(10e-12, rel=1e-3)
    assert fitted.fit_edge(lower, upper) == pytest.approx((20e-12, 0.0), abs=0.1e-12)


def test_edge_fit_rejects_what_it_cannot_fit():
    with pytest.raises(ValueError, match="fits no"):
        fitted.fit_edge(10e-12, 40e-12)
    with pytest.raises(ValueError, match="fits no"):
        fitted.fit_edge(40e-12, 10e-12)
    with pytest.raises(ValueError, match="positive"):
        fitted.fit_edge(-1e-12, 10e-12)
    with pytest.raises(ValueError, match="positive"):
        fitted.fit_edge(float("nan"), 10e-12)
    with pytest.raises(ValueError, match="too slow"):
        fitted.edge_lines("fdiv", "0", 250e6, (400e-12, 0.0))


def test_simulated_edge_matches_its_fit(tmp_path):
    # The fitted edge in ngspice shows the 10-50% and 50-90% times it was fitted to, and it is not a mirror image
    data = run_block(tmp_path, "dc 0.35", 12, edge=fitted.fit_edge(25.9e-12, 46.9e-12))
    middles = measure.crossings(data["time"], data["v(fdiv)"], 0.35, "rise")
    lows = measure.crossings(data["time"], data["v(fdiv)"], 0.07, "rise")
    highs = measure.crossings(data["time"], data["v(fdiv)"], 0.63, "rise")
    assert middles[1] - lows[1] == pytest.approx(25.9e-12, abs=1e-12)
    assert highs[1] - middles[1] == pytest.approx(46.9e-12, abs=1.5e-12)


def test_slow_edge_still_crosses_half_at_the_first_edge(tmp_path):
    edge = fitted.fit_edge(25.9e-12, 46.9e-12)
    assert fitted.edge_delay(*edge) > 10e-12
    data = run_block(tmp_path, "dc 0.35", 4, edge=edge)
    first = measure.crossings(data["time"], data["v(fdiv)"], 0.35, "rise")[0]
    assert first == pytest.approx(2e-9, abs=0.5e-12)
