import json
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from cocotb.types import Logic, LogicArray

from noscal7 import model, runner
from noscal7.controller import (
    FREQUENCIES,
    OUTPUTS,
    SimulationError,
    check_setting,
    code_from_count,
    autozero_in_reset,
    autozero_misses,
    autozero_order,
    autozero_runs,
    closed_loop_db,
    count_for,
    first_phase,
    ideal_code,
    lock_changes,
    n_sixteenths,
    phase_of,
    phases,
    read_result,
    run_calibration,
    run_relock,
    search_band,
)
from tb.harness import CONTROLS, CountLog, Harness, value_of
from tb.logic import case_names, judge, read_cases

CASES = Path(__file__).parent / "cases"
COLUMNS = ["time_s", *OUTPUTS, "status"]


def row(time_s, band=0, code=0, n=16, hold=1, ovr_en=1, ovr_up=1, ck_en=1, azs=0, azh=0, locked=0, lol=0,
        cal_fail=0, status=None, frac_mode=0):
    return [time_s, band, code, n, hold, ovr_en, ovr_up, ck_en, azs, azh, locked, lol, cal_fail, frac_mode, status]


def status(phase, locked=0):
    return (phase << 4) | locked


# Phases

def test_phases_from_outputs():
    record = {"columns": COLUMNS, "rows": [
        row(0.0, ck_en=0),
        row(1e-6),
        row(1.6e-6, band=16),
        row(2.9e-6, band=4, code=24),
        row(3.5e-6, band=4, code=24, ovr_up=0),
        row(4.1e-6, band=4, code=27, hold=0, ovr_en=0),
        row(4.8e-6, band=4, code=27, hold=0, ovr_en=0, locked=1),
    ]}
    sequence = phases(record)
    assert [entry["phase"] for entry in sequence] == \
        ["reset", "search", "gain_up", "gain_down", "acquire", "locked"]
    assert first_phase(sequence, "gain_down") == pytest.approx(3.5e-6)
    assert first_phase(sequence, "locked") == pytest.approx(4.8e-6)
    assert first_phase(sequence, "divide") is None


def test_phases_from_status():
    record = {"columns": COLUMNS, "rows": [
        row(0.0, ck_en=0, status=status(0)),
        row(1e-6, status=status(0)),
        row(1.6e-6, band=16, status=status(1)),
        row(2.5e-6, band=4, status=status(2)),
        row(2.8e-6, band=4, code=24, status=status(3)),
        row(3.4e-6, band=4, code=24, ovr_up=0, status=status(3)),
        row(4.0e-6, band=4, status=status(4)),
        row(4.1e-6, band=4, code=27, hold=0, ovr_en=0, status=status(5)),
        row(4.8e-6, band=4, code=27, hold=0, ovr_en=0, locked=1, status=status(5, 1)),
    ]}
    assert [entry["phase"] for entry in phases(record)] == \
        ["reset", "wait", "search", "check", "gain_up", "gain_down", "divide", "acquire", "locked"]


def test_phase_of_unknown_output():
    outputs = dict(zip(COLUMNS, row(0.0)))
    outputs["band"] = None
    assert phase_of(outputs) == "unknown"
    outputs = dict(zip(COLUMNS, row(0.0, status=0x70)))
    assert phase_of(outputs) == "unknown"


def test_phases_of_a_recorded_run():
    # N = 16 from a cold start at the design point; the relock case starts the same way
    record = json.loads((CASES / "calibration_n16_record.json").read_text())
    sequence = phases(record)
    names = [entry["phase"] for entry in sequence]
    assert names == ["reset", "wait", "search", "check", "gain_up", "gain_down", "divide", "acquire", "locked"]
    times = [entry["start_s"] for entry in sequence]
    assert times == sorted(times)
    wait = first_phase(sequence, "search") - first_phase(sequence, "wait")
    assert round(wait / 4e-9) >= 160


# Auto-zero

T = 4e-9


def autozero_record(track=60, sample=100, overlap=1, hold=500, restart=1e-6):
    """A wait from a restart at 1 us: track, sample, overlap and hold, then the release, in whole cycles."""
    times = np.cumsum([restart, track * T, sample * T, overlap * T, hold * T])
    rows = [row(0.0, ck_en=0), row(T), row(times[1], azs=1), row(times[2], azs=1, azh=1), row(times[3], azh=1),
            row(times[4], hold=0, ovr_en=0)]
    if not overlap:
        del rows[3]
    return {"columns": COLUMNS, "rows": rows}


def test_autozero_runs_known_answer():
    runs = autozero_runs(autozero_record())
    assert [run[0] for run in runs] == ["track", "sample", "overlap", "hold", "track"]
    assert [run[2] for run in runs] == [round((1e-6 + 60 * T) / T), 100, 1, 500, None]
    assert runs[1][1] == pytest.approx(1e-6 + 60 * T)


def test_autozero_sequence_is_met():
    record = autozero_record()
    assert autozero_misses(record, 1e-6, 60, 100) == []
    assert autozero_order(record) == []
    assert autozero_in_reset(record) == []


@pytest.mark.parametrize("changes, restart, expected", [
    ({"track": 59}, 1e-6, "track for 59 cycles, 60 due"),
    ({"track": 120}, 1e-6, "track for 120 cycles, 60 due"),
    ({"sample": 50}, 1e-6, "sample for 50 cycles, 100 due"),
    ({"sample": 200}, 1e-6, "sample for 200 cycles, 100 due"),
    ({"overlap": 2}, 1e-6, "overlap for 2 cycles, 1 due"),
    ({}, 1e-6 - 24 * T, "track for 84 cycles, 60 due"),
])
def test_autozero_sequence_misses(changes, restart, expected):
    assert expected in autozero_misses(autozero_record(**changes), restart, 60, 100)


def test_autozero_short_wait_against_the_long():
    record = autozero_record(track=24, sample=24)
    assert autozero_misses(record, 1e-6, 24, 24) == []
    assert len(autozero_misses(record, 1e-6, 60, 100)) == 2


def test_autozero_wrong_order():
    # sample straight to hold, and a gap with both low between them
    record = autozero_record(overlap=0)
    assert autozero_order(record) == [("sample", "hold", pytest.approx(1e-6 + 160 * T))]
    assert any("hold where overlap was due" in miss for miss in autozero_misses(record, 1e-6, 60, 100))
    gap = autozero_record()
    gap["rows"][3][COLUMNS.index("azh")] = 0
    gap["rows"][3][COLUMNS.index("azs")] = 0
    assert autozero_order(gap) == [("sample", "track", pytest.approx(1e-6 + 160 * T)),
                                   ("track", "hold", pytest.approx(1e-6 + 161 * T))]
    assert autozero_misses(gap, 1e-6, 60, 100)


def test_autozero_hold_opens_apart_from_the_loop():
    record = autozero_record()
    record["rows"][5][COLUMNS.index("hold")] = 1
    assert any("hold opens" in miss for miss in autozero_misses(record, 1e-6, 60, 100))


def test_autozero_high_in_reset():
    record = autozero_record()
    record["rows"][0][COLUMNS.index("azh")] = 1
    assert autozero_in_reset(record) == [0.0]


def test_autozero_unknown_and_garbled():
    record = autozero_record()
    record["rows"][2][COLUMNS.index("azs")] = None
    assert autozero_runs(record)[1][0] == "unknown"
    assert autozero_misses(record, 1e-6, 60, 100)
    with pytest.raises(ValueError, match="azs"):
        autozero_runs({"columns": COLUMNS[:8], "rows": []})
    with pytest.raises(ValueError):
        autozero_runs({"columns": COLUMNS, "rows": [[0.0, 1]]})
    assert autozero_misses(autozero_record(), 0.5e-6 - 1e-6, 60, 100) == ["no record at -0.500 us"]


def test_autozero_of_a_recorded_run():
    # the cold start restarts its long wait at the write of N, four cycles after the logic leaves reset
    record = json.loads((CASES / "calibration_n16_record.json").read_text())
    runs = autozero_runs(record)
    assert [run[0] for run in runs] == ["track", "sample", "overlap", "hold", "track"]
    assert [run[2] for run in runs[1:4]] == [100, 1, 619]
    search = first_phase(phases(record), "search")
    assert runs[2][1] == pytest.approx(search)
    assert autozero_misses(record, search - 160 * T, 60, 100) == []
    assert autozero_order(record) == [] and autozero_in_reset(record) == []


# Lock record

def test_lock_changes():
    rows = [row(0.0), row(1e-6, locked=1), row(2e-6, locked=0), row(2.1e-6, locked=1), row(3e-6, locked=0),
            row(3.2e-6, lol=1), row(3.3e-6, lol=0), row(3.4e-6, lol=1)]
    record = {"columns": COLUMNS, "rows": rows}
    assert lock_changes(record) == (2, 2)
    # the fall 32 cycles after a write of N is expected, the one 72 cycles after the other write is not
    assert lock_changes(record, expected=[2e-6 - 32 * T]) == (1, 2)
    assert lock_changes(record, expected=[3e-6 - 72 * T]) == (2, 2)
    with pytest.raises(ValueError, match="lol"):
        lock_changes({"columns": COLUMNS[:10], "rows": []})


@pytest.mark.parametrize("record", [
    {},
    {"columns": COLUMNS},
    {"columns": COLUMNS, "rows": [[0.0, 1, 2]]},
    [1, 2, 3],
])
def test_garbled_record(record):
    with pytest.raises(ValueError):
        phases(record)


# Result files

def test_result_read(tmp_path):
    path = tmp_path / "result.json"
    path.write_text(json.dumps({"band": 4, "code": 27}))
    assert read_result(path, ("band", "code")) == {"band": 4, "code": 27}


def test_result_missing(tmp_path):
    with pytest.raises(SimulationError, match="no result"):
        read_result(tmp_path / "result.json")


@pytest.mark.parametrize("text, message", [
    ('{"band": 4, "code"', "garbled"),
    ("[4, 27]", "garbled"),
    ('{"error": "RuntimeError: no lock"}', "failed"),
    ('{"band": 4}', "lacks code"),
])
def test_result_garbled(tmp_path, text, message):
    path = tmp_path / "result.json"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        read_result(path, ("band", "code"))


def test_case_results(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text(
        json.dumps({"case": "a", "finding": "R1", "pass": True, "figures": {"band": 4, "lock_us": 3.5}}) + "\n"
        + json.dumps({"case": "b", "finding": "R6", "pass": False, "figures": {}, "note": "no cal_fail"}) + "\n")
    lines, failures = judge(read_cases(path), ["a", "b", "c"])
    assert failures == 2
    assert "a_pass = 1" in lines and "a_band = 4" in lines and "a_lock_us = 3.5" in lines
    assert "b_pass = 0" in lines and "c_pass = 0" in lines
    assert any(line.startswith("note: c") and "no result" in line for line in lines)


def test_case_results_missing(tmp_path):
    with pytest.raises(SimulationError, match="no case results"):
        read_cases(tmp_path / "cases.jsonl")


@pytest.mark.parametrize("text", ['{"case": "a", "pass": true', '{"case": "a"}'])
def test_case_results_garbled(tmp_path, text):
    path = tmp_path / "cases.jsonl"
    path.write_text(text + "\n")
    with pytest.raises(SimulationError):
        read_cases(path)


def test_case_names(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all"><testcase name="tb.cases.relock"/>'
                    '<testcase name="tb.cases.fixed_mode"/></testsuite></testsuites>')
    assert case_names(path) == ["tb.cases.relock", "tb.cases.fixed_mode"]
    path.write_text("<testsuites><testsuite")
    with pytest.raises(SimulationError):
        case_names(path)
    with pytest.raises(SimulationError):
        case_names(tmp_path / "none.xml")


# Figures

def test_count_for():
    # in lock at N = 16 a 32-cycle window counts 4N, and the design point's gain estimate D is about 61
    assert count_for(16 * 250e6, 32) == pytest.approx(64)
    assert count_for(2 * 24 * 1.65e-6 * 1.5e3 * 8e9, 128) == pytest.approx(60.8, abs=0.05)


def test_ideal_code():
    assert ideal_code(24, 78, 14, 60.8) == pytest.approx(26.9, abs=0.05)
    assert ideal_code(24, 78, 16, 37) > ideal_code(24, 78, 12, 37)
    assert ideal_code(24, 78, 16, 74) == pytest.approx(ideal_code(24, 78, 16, 37) / 2)


def test_gain_target_is_the_same_everywhere():
    # The RTL's reset value of k_target against the model bench's K and the logic bench's ideal codes
    from tb.cases import K_TARGET

    rtl = (Path(__file__).parents[1] / "rtl" / "noscal7_ctrl.sv").read_text()
    reset = re.findall(r"k_target\s*<=\s*8'd(\d+);", rtl)
    assert len(reset) == 1
    assert int(reset[0]) == K_TARGET == runner.K_TARGET * 16


def test_fractional_gain_target_is_the_same_everywhere():
    from tb.cases import K_FRAC

    rtl = (Path(__file__).parents[1] / "rtl" / "noscal7_ctrl.sv").read_text()
    reset = re.findall(r"k_frac\s*<=\s*8'd(\d+);", rtl)
    assert len(reset) == 1
    assert int(reset[0]) == K_FRAC == 45


# Fractional arithmetic

def test_n_sixteenths():
    assert n_sixteenths(14) == 224
    assert n_sixteenths(14, 21845) == 229  # 14.3333 rounds to 14 + 5/16
    assert n_sixteenths(12, 58982) == 206  # 12.9 rounds to 12 + 14/16
    assert n_sixteenths(12, 2048) == 193  # half a sixteenth rounds up
    assert n_sixteenths(12, 2047) == 192
    assert n_sixteenths(15, 65535) == 256


def test_code_from_count():
    # integer mode: the rounded 24 x 90 x N / (16 D)
    for n, d in ((16, 73), (12, 52), (16, 37), (14, 61)):
        assert code_from_count(24, 90, n_sixteenths(n), d) == int(np.floor(ideal_code(24, 90, n, d) + 0.5))
    # 12 x 90 x 12.875 / (16 x 57) = 15.25, and 14.21 with N = 12
    assert code_from_count(12, 90, n_sixteenths(12, 58982), 57) == 15
    assert code_from_count(12, 90, n_sixteenths(12), 57) == 14
    # exactly half rounds up, as the divider's (q + 1) / 2 does: 16 x 32 x 16 / (16 x 64) = 8.0, and 8.5 at 17
    assert code_from_count(16, 32, 256, 64) == 8
    assert code_from_count(17, 32, 256, 64) == 9
    with pytest.raises(ValueError):
        code_from_count(12, 45, 229, 0)


def test_search_band_integer():
    # N = 16, target 64: bands 16 and 8 read 40 and 50 and drop, 4, 6 and 7 read 66, 70 and 68 and stay. Band 7
    # (68) is nearer than band 8 (50).
    assert search_band([40, 50, 66, 70, 68], 16) == 7
    # every trial rejected leaves band 0, every trial kept band 31
    assert search_band([10, 10, 10, 10, 10], 16) == 0
    assert search_band([99, 99, 99, 99, 99], 16) == 31


def test_search_band_nearer_of_two():
    # Band 6 reads 62 and drops, band 5 is kept with the last count. It stays against 62 when it is nearer the
    # target of 64, and band 6 is taken when 62 is nearer, in both orders.
    assert search_band([40, 50, 70, 62, 65], 16) == 5
    assert search_band([40, 50, 70, 62, 67], 16) == 6
    assert search_band([40, 50, 70, 63, 66], 16) == 6
    assert search_band([40, 50, 70, 61, 66], 16) == 5
    # a tie keeps the lower band
    assert search_band([40, 50, 70, 62, 66], 16) == 5


def test_search_band_takes_the_fraction():
    # 4 (12 + 0.9) = 51.6: a count of 51 is below it, though above 4 N_int
    counts = [38, 51, 63, 56, 53]
    assert search_band(counts, 12, 58982) == 8
    assert search_band(counts, 12) != 8
    with pytest.raises(ValueError):
        search_band(counts[:4], 12)


def test_fractional_settings():
    parameters = model.design_point(r1_frac=3e3)
    check_setting(parameters, 14, 21845)
    check_setting(parameters, 16, 0)
    check_setting(model.design_point(), 16, None)
    for n, fraction in ((16, 1), (11, 5), (14, -1), (14, 1 << 16), (14, 0.5), (14, True)):
        with pytest.raises(ValueError):
            check_setting(parameters, n, fraction)
    with pytest.raises(ValueError, match="r1_frac"):
        check_setting(model.design_point(), 14, 21845)


def test_closed_loop_bandwidth():
    # a first-order loop G = fc / (j f) closes with its -3 dB point at fc
    for crossover in (5e6, 10e6):
        gain_db = closed_loop_db(crossover / (1j * FREQUENCIES))
        assert model.bandwidth_3db(FREQUENCIES, gain_db) == pytest.approx(crossover, rel=0.01)


def test_toggle_frequency():
    harness = Harness(None, None, offset_s=1e-9)
    f_vco = 3.9e9
    harness.toggles = list(8 / f_vco * np.arange(400))
    assert harness.frequency(100e-9, 500e-9) == pytest.approx(f_vco, rel=1e-9)
    with pytest.raises(ValueError):
        harness.frequency(900e-9, 901e-9)


def steady_log(f_vco=3.9e9, phase_s=0.3e-9):
    harness = Harness(None, None)
    harness.toggles = list(phase_s + 8 / f_vco * np.arange(2000))
    return harness, CountLog(harness)


def edges_between(harness, start, stop):
    toggles = np.asarray(harness.toggles)
    return int(np.count_nonzero((toggles > start) & (toggles <= stop)))


def test_count_errors_known_answer():
    # 3.9 GHz over 32 reference cycles is 62.4 counts
    harness, log = steady_log()
    start, stop = 100e-9, 228e-9
    count = edges_between(harness, start, stop)
    log.windows = [(32, start, stop, count), (128, 300e-9, 812e-9, 250)]
    log.tracks = [[(start, 1000), (stop, (1000 + count) % 1024)]]
    errors, odd = log.errors()
    assert errors["search"] == [pytest.approx(count - 62.4, abs=1e-6)]
    assert errors["gain"] == [pytest.approx(250 - 249.6, abs=1e-6)]
    assert errors["lock"] == [pytest.approx(count - 62.4, abs=1e-6)]
    assert errors["check"] == []
    assert odd == 2 * (count % 2)


def test_count_errors_doubled_and_halved():
    harness, log = steady_log()
    rises = 31
    log.windows = [(32, 100e-9, 228e-9, 2 * 62), (32, 228e-9, 356e-9, rises)]
    errors, odd = log.errors()
    assert errors["search"][0] > 60 and errors["search"][1] < -30
    assert odd == 1


def test_count_errors_garbled():
    harness, log = steady_log()
    log.windows = [(48, 100e-9, 292e-9, 94)]
    with pytest.raises(ValueError, match="48 cycles"):
        log.errors()
    log.windows = [(32, 9e-6, 9.128e-6, 62)]
    with pytest.raises(ValueError, match="fcnt toggles"):
        log.errors()


def test_value_of():
    assert value_of(SimpleNamespace(value=LogicArray("10110"))) == 22
    assert value_of(SimpleNamespace(value=Logic("1"))) == 1
    for unknown in (LogicArray("10X10"), LogicArray("Z0000"), Logic("X"), Logic("Z")):
        assert value_of(SimpleNamespace(value=unknown)) is None


def test_every_analog_control_reaches_the_model():
    loop = model.LoopModel(model.design_point())
    assert {"hold", "azs", "azh"} <= set(CONTROLS)
    assert set(CONTROLS) <= set(OUTPUTS)
    assert all(hasattr(loop, attribute) for attribute in CONTROLS.values())


def test_offset_limits():
    with pytest.raises(ValueError):
        Harness(None, None, offset_s=4e-9)
    with pytest.raises(ValueError):
        Harness(None, None, offset_s=-1e-12)


# Whole runs in Icarus

def test_calibration_run(tmp_path):
    parameters = model.design_point()
    result = run_calibration(parameters, 16, "cal", tmp_path)
    # Bands 3 and 4 read 66 and 62 at some fcnt phases, a tie that keeps band 3, so one step is the resolution.
    assert abs(result["band"] - model.band_for(parameters, 16)) <= 1
    assert result["locked"] and not result["cal_fail"]
    assert 55 <= result["d"] <= 80
    assert result["code"] == round(ideal_code(24, runner.K_TARGET * 16, 16, result["d"]))
    assert 2e-6 < result["lock_time_s"] < 5e-6


def test_relock_run(tmp_path):
    result = run_relock(model.design_point(), tmp_path)
    assert result["relock_s"] < 5e-6
    assert [entry["phase"] for entry in result["phases"]][-1] == "locked"


def test_fractional_calibration_run(tmp_path):
    parameters = model.design_point(r1_frac=3e3)
    result = run_calibration(parameters, 14, "cal", tmp_path, fraction=21845)
    assert result["locked"] and not result["cal_fail"]
    assert abs(result["band"] - model.band_for(parameters, 14 + 21845 / 65536)) <= 1
    assert result["code"] == code_from_count(12, 45, n_sixteenths(14, 21845), result["d"])
    assert result["modulus_checked"] > 50
    columns = result["record"]["columns"]
    assert any(row[columns.index("frac_mode")] == 1 for row in result["record"]["rows"])


def test_fractional_run_without_its_r1(tmp_path):
    with pytest.raises(ValueError, match="r1_frac"):
        run_calibration(model.design_point(), 14, "cal", tmp_path, fraction=21845)
    with pytest.raises(ValueError):
        run_relock(model.design_point(r1_frac=3e3), tmp_path, n_from=12, n_to=16, fraction=100)


def test_calibration_bad_mode(tmp_path):
    with pytest.raises(ValueError):
        run_calibration(model.design_point(), 16, "auto", tmp_path)
    with pytest.raises(ValueError):
        run_calibration(model.design_point(), 17, "cal", tmp_path)


def test_calibration_model_error(tmp_path):
    # the search tries band 16 first, which these parameters lack
    parameters = model.design_point()
    parameters.bands = {band: curve for band, curve in parameters.bands.items() if band < 8}
    with pytest.raises(SimulationError, match="band 16"):
        run_calibration(parameters, 16, "cal", tmp_path)
