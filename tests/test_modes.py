import copy
import json

import numpy as np
import pytest

from noscal7 import jitter, model, modes
from noscal7.controller import OUTPUTS, run_relock

PERIOD = 4e-9


# Bench log

LOG = """note: ring ISF at band 10 and vctrl 0.3341 V from 24 kicks of 0.5 fC on ring_n1, rms 6.445 rad/pC
ring_noise_frequency_ghz = 3.5032
ring_thermal_rad2_hz = 9.9418e+02
ring_flicker_rad2_hz2 = 2.8868e+08
jitter_ps = 1.500
jitter_ps = 1.659
"""


def test_printed_figures_takes_the_last_of_each_name():
    figures = modes.printed_figures(LOG)
    assert figures["jitter_ps"] == pytest.approx(1.659)
    assert figures["ring_thermal_rad2_hz"] == pytest.approx(994.18)
    assert "note" not in figures


@pytest.mark.parametrize("text", ["", "note: nothing printed\n", "jitter_ps = n/a\n"])
def test_printed_figures_garbled(text):
    with pytest.raises(modes.ModesFailed):
        modes.printed_figures(text)


def test_missing_figure_and_log_fail(tmp_path):
    with pytest.raises(modes.ModesFailed, match="relock_us"):
        modes.figure(modes.printed_figures(LOG), "relock_us")
    with pytest.raises(modes.ModesFailed, match="jitter_ps"):
        modes.figure({"jitter_ps": float("nan")}, "jitter_ps")
    with pytest.raises(modes.ModesFailed):
        modes.bench_log(tmp_path / "command.log")


def test_bench_ring_known_answer():
    ring = modes.bench_ring(LOG, 10)
    assert ring.kicks == 24
    # thermal over f^2 plus flicker over f^3 at 1 MHz
    assert ring.spectrum([1e6])[0] == pytest.approx(994.18 / 1e12 + 2.8868e8 / 1e18)


def test_bench_ring_other_band_or_no_isf_fails():
    with pytest.raises(modes.ModesFailed, match="band 10"):
        modes.bench_ring(LOG, 9)
    with pytest.raises(modes.ModesFailed, match="ISF"):
        modes.bench_ring(LOG.split("\n", 1)[1], 10)


# Block noise read back from the bench's jitter folder

def write_spectrum(path, density):
    rows = "\n".join(f"{offset:.10e} {density:.6e}" for offset in jitter.OFFSETS)
    path.write_text("frequency onoise_spectrum\n" + rows + "\n")


def jitter_folder(folder, pump_density=2e-12):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring_load.log").write_text("ring_r = 190.0\nring_c = 2.5e-12\n")
    (folder / "noise_ldo.log").write_text("ldo_gain = 0.5\nwhite = 1e-9\n")
    write_spectrum(folder / "noise_ldo.txt", 4e-9)
    (folder / "noise_filter.log").write_text("white = 2e-9\n")
    write_spectrum(folder / "noise_filter.txt", 3e-9)
    (folder / "noise_pump.log").write_text("i(vhold) = -8e-05\nwhite = 1e-12\n")
    write_spectrum(folder / "noise_pump.txt", pump_density)
    for name in jitter.EDGE_DRIVERS:
        (folder / f"noise_{name}.log").write_text("i(vhold) = 5e-05\nwhite = 2e-12\n")
        write_spectrum(folder / f"noise_{name}.txt", 3e-12)
        (folder / f"load_{name}.log").write_text("node_c = -4e-15\n")
    return folder


def test_bench_noise_known_answer(tmp_path):
    measured = modes.bench_noise(jitter_folder(tmp_path))
    assert measured["ring_r"] == pytest.approx(190.0)
    # the LDO's vreg noise referred back to vctrl through its gain of 0.5
    assert measured["ldo"]["spectrum"] == pytest.approx(np.full(jitter.OFFSETS.size, 4 * 16e-18))
    assert measured["ldo"]["white"] == pytest.approx(4e-18)
    assert measured["pump"]["current"] == pytest.approx(8e-5)
    assert measured["divider"]["capacitance"] == pytest.approx(4e-15)
    assert measured["ck_out"]["white"] == pytest.approx(4e-24)


def test_bench_noise_missing_or_garbled_fails(tmp_path):
    folder = jitter_folder(tmp_path / "missing")
    (folder / "load_divider.log").unlink()
    with pytest.raises(modes.ModesFailed, match="load_divider"):
        modes.bench_noise(folder)

    folder = jitter_folder(tmp_path / "garbled")
    (folder / "noise_pump.txt").write_text("frequency onoise_spectrum\n1e4 1e-9\n")
    with pytest.raises(modes.ModesFailed, match="noise_pump"):
        modes.bench_noise(folder)

    folder = jitter_folder(tmp_path / "sinking")
    (folder / "noise_refbuf.log").write_text("i(vhold) = -5e-05\nwhite = 2e-12\n")
    with pytest.raises(modes.ModesFailed, match="refbuf"):
        modes.bench_noise(folder)


def test_spectra_agree(tmp_path):
    bench = modes.code_noise(jitter_folder(tmp_path / "bench"))
    close = modes.code_noise(jitter_folder(tmp_path / "close", pump_density=2e-12 * 1.002))
    far = modes.code_noise(jitter_folder(tmp_path / "far", pump_density=2e-12 * 1.05))
    difference, agree = modes.spectra_agree(close, bench)
    # a density 0.2 % higher is 0.4 % more power
    assert difference == pytest.approx(1.002 ** 2 - 1, rel=1e-3) and agree
    difference, agree = modes.spectra_agree(far, bench)
    assert difference == pytest.approx(1.05 ** 2 - 1, rel=1e-3) and not agree
    short = copy.deepcopy(bench)
    short["pump"]["spectrum"] = short["pump"]["spectrum"][:-1]
    with pytest.raises(modes.ModesFailed):
        modes.spectra_agree(short, bench)


def test_hand_corner_needs_the_spiceinit(tmp_path):
    run = tmp_path / "model.tt" / "spec" / "model" / "tt_wire_scale_1.0"
    run.mkdir(parents=True)
    with pytest.raises(modes.ModesFailed, match="spiceinit"):
        modes.hand_corner(run, tmp_path / "hand", 0.7)
    (tmp_path / "model.tt" / "spice").mkdir()
    (tmp_path / "model.tt" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    for name in ("header.spice", "cells.spice"):
        (run / name).write_text("* empty\n")
    corner = modes.hand_corner(run, tmp_path / "hand", 0.7)
    assert (tmp_path / "hand" / ".spiceinit").is_file()
    assert corner.vdd == pytest.approx(0.7) and corner.process == "tt"


# Lock transient

def settling_wave(write_s=1e-6, tau=100e-9, final=0.35, step=0.02, cycles=1500):
    time = np.arange(cycles) * PERIOD
    vctrl = np.where(time < write_s, final - step, final + step * np.exp(-(time - write_s) / tau))
    return {"time_s": time.tolist(), "vctrl": vctrl.tolist()}


def test_tail_known_answer():
    wave = settling_wave()
    ending = modes.tail(wave, 1e-6, 2e-6)
    # 20 mV decays to 1 mV after tau ln 20, and the sample after the last one outside is a cycle later at most
    assert ending["settled_s"] == pytest.approx(100e-9 * np.log(20), abs=PERIOD)
    assert ending["final_v"] == pytest.approx(0.35, abs=1e-6)
    assert ending["still"] and ending["swing_v"] < 1e-6
    assert ending["locked_v"] == pytest.approx(0.35 + 0.02 * np.exp(-10), abs=1e-5)


def test_tail_still_moving():
    wave = settling_wave()
    # a drift of 2 mV a microsecond moves 0.8 mV over the last 100 cycles
    wave["vctrl"] = (np.array(wave["vctrl"]) + 2e3 * np.array(wave["time_s"])).tolist()
    ending = modes.tail(wave, 1e-6, 2e-6)
    assert not ending["still"]
    assert ending["swing_v"] == pytest.approx(2e3 * 99 * PERIOD, rel=1e-3)


@pytest.mark.parametrize("wave", [
    {"time_s": [0.0, 1.0]},
    {"time_s": [0.0, 1.0], "vctrl": [0.3]},
    {"time_s": [0.0, 1.0, 2.0], "vctrl": [0.3, float("nan"), 0.3]},
    {"time_s": [0.0, 2.0, 1.0], "vctrl": [0.3, 0.3, 0.3]},
])
def test_tail_garbled(wave):
    with pytest.raises(modes.ModesFailed):
        modes.tail(wave, 0.0, 0.0)


def test_tail_too_short_fails():
    with pytest.raises(modes.ModesFailed, match="samples after locked"):
        modes.tail(settling_wave(), 1e-6, 5.5e-6)


def record(*rows):
    columns = ["time_s", *OUTPUTS, "status"]
    locked = columns.index("locked")
    lines = []
    for time_s, level in rows:
        line = [time_s] + [0] * (len(columns) - 1)
        line[locked] = level
        lines.append(line)
    return {"columns": columns, "rows": lines}


def test_stays_locked():
    assert modes.stays_locked(record((0.0, 0), (3e-6, 1)), 3e-6)
    assert not modes.stays_locked(record((0.0, 0), (3e-6, 1), (4e-6, 0)), 3e-6)
    with pytest.raises(modes.ModesFailed):
        modes.stays_locked({"rows": []}, 3e-6)


# Judging and the table

def test_verdict_and_margin():
    assert modes.verdict(10.0, (7.5, 12.5)) == "met"
    assert modes.verdict(7.4, (7.5, 12.5)) == "missed"
    assert modes.verdict(12.6, (7.5, 12.5)) == "missed"
    assert modes.verdict(35.0, (35.0, None)) == "met"
    assert modes.verdict(5.1, (None, 5.0)) == "missed"
    assert modes.margin(8.0, (7.5, 12.5)) == pytest.approx(0.5)
    assert modes.margin(13.0, (7.5, 12.5)) == pytest.approx(-0.5)
    for value in (None, float("nan")):
        with pytest.raises(modes.ModesFailed):
            modes.verdict(value, (7.5, 12.5))


@pytest.mark.parametrize("values, limits, expected", [
    ([10.0, 8.0], (7.5, 12.5), 8.0),
    ([12.2, 8.0], (7.5, 12.5), 12.2),
    ([60.0, 40.0], (35.0, None), 40.0),
    ([3.1, 3.7], (None, 5.0), 3.7),
    ([1.2, 2.4], (None, 4.0), 2.4),
])
def test_worst_in_both_orders(values, limits, expected):
    assert modes.worst(values, limits) == expected
    assert modes.worst(list(reversed(values)), limits) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(modes.ModesFailed):
        modes.worst([], (7.5, 12.5))


def mode_figures(bandwidth=(10.0, 10.0), margin=(58.0, 58.0), relock=3.2, jitter_ps=1.3, swing=0.1e-3,
                 stays=True):
    return {
        "n": {str(n): {"band": 10, "code": 30, "bandwidth_mhz": bw, "phase_margin_deg": pm, "crossover_mhz": 4.0}
              for n, bw, pm in zip((12, 16), bandwidth, margin)},
        "lock_point": {"band": 10, "code": 30, "jitter_ps": jitter_ps},
        "relock": {"relock_us": relock, "settled_s": 2.9e-6, "swing_v": swing, "still": swing <= modes.TAIL_STILL_V,
                   "stays_locked": stays, "final_v": 0.35, "lock_vctrl_v": 0.3502},
    }


def corner(name, fixed_bandwidth=(8.0, 6.8), **cal):
    return {"corner": name, "run": f"build/model.{name}", "cpu_s": 100.0, "commit": "abc1234",
            "bench": {"cpu_s": 300.0, "bw_n12_mhz": 10.0, "bw_n16_mhz": 10.0, "pm_fixed_deg": 61.0, "relock_us": 3.2,
                      "jitter_ps": 1.3},
            "modes": {"cal": mode_figures(**cal), "fixed": mode_figures(bandwidth=fixed_bandwidth, margin=(62, 61))}}


def test_table_marks_the_fixed_mode_miss_and_picks_the_worst_in_both_orders():
    results = [corner("tt", fixed_bandwidth=(8.0, 9.0)), corner("ss", fixed_bandwidth=(7.0, 6.8))]
    for ordered in (results, list(reversed(results))):
        table = modes.figures_table(ordered)
        rows = {line.split(" | ")[0].lstrip("| "): line for line in table.splitlines()}
        cells = rows["bandwidth at N = 16 (MHz)"].strip("| ").split(" | ")
        assert cells[1] == "7.5 to 12.5 MHz"
        assert cells[-1] == "**6.80 missed**" and cells[-2] == "10.00"
        assert "**7.00 missed**" in rows["bandwidth at N = 12 (MHz)"]
    sentences = modes.misses(results)
    assert sentences == ["Mode fixed misses the bandwidth at N = 12 (7.5 to 12.5 MHz) at ss (7.00 MHz).",
                         "Mode fixed misses the bandwidth at N = 16 (7.5 to 12.5 MHz) at ss (6.80 MHz)."]
    results[0]["modes"]["fixed"]["n"]["16"]["bandwidth_mhz"] = 13.1
    assert modes.misses(results)[1] == \
        "Mode fixed misses the bandwidth at N = 16 (7.5 to 12.5 MHz) at tt (13.10 MHz) and ss (6.80 MHz)."


def test_table_refuses_a_moving_tail_or_a_lost_lock():
    with pytest.raises(modes.ModesFailed, match="still moving"):
        modes.figures_table([corner("tt", swing=2e-3)])
    with pytest.raises(modes.ModesFailed, match="lost lock"):
        modes.figures_table([corner("tt", stays=False)])


def test_table_refuses_a_missing_mode_or_a_corner_twice():
    result = corner("tt")
    del result["modes"]["fixed"]
    with pytest.raises(modes.ModesFailed, match="fixed"):
        modes.figures_table([result])
    with pytest.raises(modes.ModesFailed, match="twice"):
        modes.figures_table([corner("tt"), corner("tt")])


def test_document_says_it_is_generated():
    text = modes.document([corner("tt"), corner("ss")], "make -j3 modes")
    assert text.startswith("<!-- Generated by `make -j3 modes`")
    assert "commit abc1234" in text and "characterised from the schematic" in text
    flat = " ".join(text.split())
    assert "Mode fixed misses the bandwidth at N = 16 (7.5 to 12.5 MHz) at tt (6.80 MHz) and ss" in flat
    assert "The gain calibration carries that spread, and the fixed mode's misses above come from it." in flat
    assert "no lock time is read off a moving transient" in flat
    assert "here it relocks 0.00 us sooner" in flat
    faster = corner("ss")
    faster["modes"]["fixed"]["relock"]["relock_us"] = 2.0
    assert "here it relocks 0.00 to 1.20 us sooner" in " ".join(modes.document([corner("tt"), faster], "make").split())
    assert max(len(line) for line in text.splitlines() if not line.startswith("|")) <= 116
    assert "what the gain calibration removes" not in modes.document([corner("tt", fixed_bandwidth=(9, 9))], "make")


def test_document_from_one_commit_only():
    other = corner("ss")
    other["commit"] = "def5678"
    with pytest.raises(modes.ModesFailed, match="commits"):
        modes.document([corner("tt"), other], "make -j3 modes")
    del other["commit"]
    with pytest.raises(modes.ModesFailed, match="commits"):
        modes.document([other], "make -j3 modes")


def test_settled_before_lock():
    results = [corner("tt"), corner("ss")]
    assert modes.settled_before_lock(results)
    # relock at 3.2 us, vctrl settled at 2.9 us; a settling after the lock is flagged, whichever corner has it
    for late in results:
        moved = copy.deepcopy(results)
        moved[results.index(late)]["modes"]["fixed"]["relock"]["settled_s"] = 3.3e-6
        assert not modes.settled_before_lock(moved)


def test_bench_figures_given_back():
    result = corner("tt")
    modes.check_against_bench(result)
    for name, change in (("bw_n16_mhz", 0.002), ("bw_n12_mhz", -0.002), ("pm_fixed_deg", 0.02),
                         ("relock_us", -0.002), ("jitter_ps", 0.002)):
        moved = copy.deepcopy(result)
        moved["bench"][name] += change
        with pytest.raises(modes.ModesFailed, match=name):
            modes.check_against_bench(moved)
    # the fixed code's margin is the worse of the two N, whichever that is
    swapped = copy.deepcopy(result)
    swapped["modes"]["fixed"]["n"]["12"]["phase_margin_deg"] = 61.0
    swapped["modes"]["fixed"]["n"]["16"]["phase_margin_deg"] = 62.0
    modes.check_against_bench(swapped)


def test_read_results(tmp_path):
    good = tmp_path / "tt.json"
    good.write_text(json.dumps(corner("tt")))
    assert modes.read_results([good])[0]["corner"] == "tt"
    garbled = tmp_path / "ss.json"
    garbled.write_text("{")
    other = tmp_path / "ff.json"
    other.write_text(json.dumps({"corner": "ff"}))
    for path in (tmp_path / "absent.json", garbled, other):
        with pytest.raises(modes.ModesFailed):
            modes.read_results([good, path])


def test_table_command_fails_on_a_missing_result(tmp_path, capsys):
    assert modes.main(["table", str(tmp_path / "tt.json"), "--out", str(tmp_path / "modes.md")]) == 1
    assert not (tmp_path / "modes.md").exists()


# The relock in fixed mode, in Icarus

def test_fixed_relock_run_with_a_tail(tmp_path):
    result = run_relock(model.design_point(), tmp_path, mode="fixed", tail_cycles=250)
    assert result["code"] == modes.FIXED_CODE and result["d"] is None
    assert result["relock_s"] < 5e-6
    ending = modes.tail(result["waveform"], result["write_s"], result["locked_s"])
    assert ending["tail_s"] > 250 * PERIOD
    assert modes.stays_locked(result["record"], result["locked_s"])


def test_relock_bad_mode(tmp_path):
    with pytest.raises(ValueError):
        run_relock(model.design_point(), tmp_path, mode="auto")
