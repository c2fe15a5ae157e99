"""Logic bench: review cases of the controller, closed around the loop model at the design point."""

import functools
import json
import os
import traceback

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from noscal7 import mash, model
from noscal7.controller import (
    CTRL_AUTO_RELOCK,
    CTRL_FRAC_EN,
    CTRL_START,
    OUTPUTS,
    REGISTERS,
    STATUS_FRAC_MODE,
    STATUS_LOL,
    autozero_in_reset,
    autozero_misses,
    autozero_order,
    autozero_runs,
    code_from_count,
    count_for,
    first_phase,
    ideal_code,
    linear_bandwidth,
    n_sixteenths,
    phase_of,
    phases,
    search_band,
    time_domain_bandwidth,
)
from tb.harness import (
    PERIOD_PS,
    RELEASE_CYCLES,
    WINDOW_KINDS,
    CountLog,
    RAMP_CYCLES,
    Harness,
    bring_up,
    value_of,
    wait_locked,
)

PERIOD = PERIOD_PS * 1e-12
TEST_CODE = 24
K_TARGET = 90
FIXED_CODE = 20
DEFAULT_FIXED_CODE = 24
RELOCK_LIMIT = 5e-6
BANDWIDTH_LIMITS = (7.5e6, 12.5e6)
WAIT_LONG = 160
WAIT_SHORT = 48
TRACK_LONG, SAMPLE_LONG = 60, 100
TRACK_SHORT, SAMPLE_SHORT = 24, 24
AUTOZERO_OFFSET = 0.03
LOCK_WINDOW = 32
TIMEOUT_WINDOWS = 32


def report(name, finding, passed, figures, note=""):
    entry = {"case": name, "finding": finding, "pass": bool(passed), "figures": figures, "note": note}
    with open(os.environ["NOSCAL7_CASES"], "a") as stream:
        stream.write(json.dumps(entry) + "\n")


def case(finding):
    """A bench case: body(dut) returns (passed, figures, note). An exception is a failed case, not a crash."""
    def wrap(body):
        @functools.wraps(body)
        async def run(dut):
            try:
                passed, figures, note = await body(dut)
            except Exception as error:
                dut._log.error(traceback.format_exc())
                report(body.__name__, finding, False, {}, f"{type(error).__name__}: {error}")
                return
            report(body.__name__, finding, passed, figures, note)
        return cocotb.test()(run)
    return wrap


# Helpers

def cycles(seconds):
    """Reference cycles in a time, rounded half up, so that an edge half a cycle after the release counts as 1."""
    return int(np.floor(seconds / PERIOD + 0.5))


def predicted_code(parameters, n):
    """Pump code that the two-point estimate should give, from the static curves and the pump table."""
    band = model.band_for(parameters, n)
    grid, table = model.curve(parameters, band)
    total = parameters.r1 + parameters.r_hold
    swing = [parameters.vcm + sign * model.pump_current(parameters, TEST_CODE, parameters.vcm)[index] * total
             for sign, index in ((1, 0), (-1, 1))]
    high, low = np.interp(swing, grid, table)
    d = count_for(high - low, 128, parameters.f_ref)
    return ideal_code(TEST_CODE, K_TARGET, n, d)


def scale_for_code(n, code, **overrides):
    """kvco_scale of the design point at which the estimate should give this code."""
    low, high = 0.2, 2.0
    for _ in range(40):
        middle = np.sqrt(low * high)
        try:
            above = predicted_code(model.design_point(kvco_scale=middle, **overrides), n) > code
        except ValueError:
            above = False
        if above:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def gain_frequencies(harness, after=0.0):
    """The two frequencies of the first gain calibration at or after a case time, from the fcnt toggles."""
    sequence = phases(harness.record())
    up = first_phase(sequence, "gain_up", after)
    down = first_phase(sequence, "gain_down", after)
    divide = first_phase(sequence, "divide", after)
    if None in (up, down, divide):
        raise RuntimeError(f"no complete gain calibration in the record ({[e['phase'] for e in sequence]})")
    return harness.frequency(up + 20 * PERIOD, down - 2 * PERIOD), harness.frequency(down + 20 * PERIOD,
                                                                                      divide - 2 * PERIOD)


def gain_figures(harness, n, d_read):
    """The exact difference of the two gain frequencies against the count, and the code both should give."""
    f_up, f_down = gain_frequencies(harness)
    d_exact = count_for(f_up - f_down, 128)
    ideal = ideal_code(TEST_CODE, K_TARGET, n, d_exact)
    arithmetic = int(np.floor(ideal_code(TEST_CODE, K_TARGET, n, d_read) + 0.5)) if d_read else None
    return {"f_up_ghz": f_up / 1e9, "f_down_ghz": f_down / 1e9, "d_exact": d_exact, "code_ideal": ideal,
            "code_from_count": arithmetic}


async def settle_outputs(harness):
    """Outputs and registers once the loop has been released."""
    released = await harness.wait_until(lambda outputs: outputs["hold"] == 0, 2000)
    if released is None:
        raise RuntimeError("the loop was never released")
    await harness.cycles(2)
    values = {name: await harness.read(name) for name in ("band", "pump_code", "gain_count", "status")}
    values["released_s"] = released
    return values


async def calibrate_and_lock(harness, n, mode="cal"):
    await bring_up(harness, n, mode)
    locked = await wait_locked(harness)
    values = {name: await harness.read(name) for name in ("band", "pump_code", "gain_count", "status")}
    values["locked_s"] = locked
    values["cal_fail"] = harness.outputs["cal_fail"]
    return values


def round_figures(figures):
    return {key: (round(value, 4) if isinstance(value, float) else value) for key, value in figures.items()}


# Cases

@case("reset test M11")
async def reset_outputs(dut):
    """No output may be X or Z from 1 ns after reset is asserted, through reset and for 400 cycles after it, and
    ck_en rises after the logic has left reset, not from the first synchroniser stage."""
    dut.rst_n.value = 0
    dut.fcnt.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = REGISTERS["status"]
    dut.reg_wdata.value = 0
    await Timer(1, unit="ns")

    ports = (*OUTPUTS, "reg_rdata")
    seen = []
    samples = 0

    def check(when):
        nonlocal samples
        samples += 1
        bad = [name for name in ports if value_of(getattr(dut, name)) is None]
        if bad:
            seen.append((when, bad))

    check("reset asserted")
    harness = Harness(dut, model.design_point())
    await harness.start()
    for _ in range(32):
        check("in reset")
        await FallingEdge(dut.clk_ref)
        check("in reset")
        await RisingEdge(dut.clk_ref)
    await FallingEdge(dut.clk_ref)
    dut.rst_n.value = 1
    ck_en_edge = None
    for edge in range(1, 401):
        await RisingEdge(dut.clk_ref)
        check("after release")
        await FallingEdge(dut.clk_ref)
        check("after release")
        if ck_en_edge is None and value_of(dut.ck_en) == 1:
            ck_en_edge = edge
    figures = {"samples": samples, "unknown_samples": len(seen), "ck_en_edge": ck_en_edge or -1}
    note = "" if not seen else f"first X or Z {seen[0][1]} {seen[0][0]}"

    # The logic leaves reset on the second edge after rst_n rises, and ck_en comes from a flop one edge behind.
    passed = not seen and not harness.unknown and ck_en_edge == 3
    return passed, figures, note


async def cold_start(dut, n):
    parameters = model.design_point()
    harness = Harness(dut, parameters)
    values = await calibrate_and_lock(harness, n)
    sequence = phases(harness.record())
    ideal = model.band_for(parameters, n)
    search = first_phase(sequence, "search")
    times, levels = model.settling(parameters)
    vcm_error = float("nan")
    if search is not None:
        vcm_error = np.interp(harness.case_to_model_s(search), times, levels) - parameters.vcm
    figures = {
        "band": values["band"], "band_ideal": ideal, "d": values["gain_count"], "code": values["pump_code"],
        "cal_fail": values["cal_fail"], "locked": int(values["locked_s"] is not None),
        "lock_time_us": (values["locked_s"] - harness.release_s) * 1e6 if values["locked_s"] else float("nan"),
        "vcm_error_first_trial_mv": vcm_error * 1e3,
        "bandwidth_linear_mhz": linear_bandwidth(parameters, values["band"], values["pump_code"], n) / 1e6,
    }
    passed = abs(values["band"] - ideal) <= 1 and values["locked_s"] is not None and not values["cal_fail"]
    return passed, round_figures(figures), ""


@case("R1 R3 L4")
async def cold_start_n12(dut):
    """Cold start from C1 = 0 V with the measured vcm settling at N = 12: band within one step, locked."""
    return await cold_start(dut, 12)


@case("R1 R3 L4")
async def cold_start_n16(dut):
    """The same at N = 16."""
    return await cold_start(dut, 16)


async def gain_case(dut, n, code, **overrides):
    """Calibration where the design point's gain is scaled to give a chosen code."""
    scale = scale_for_code(n, code, **overrides)
    parameters = model.design_point(kvco_scale=scale, **overrides)
    harness = Harness(dut, parameters)
    values = await calibrate_and_lock(harness, n)
    figures = {"kvco_scale": scale, "band": values["band"], "d": values["gain_count"], "code": values["pump_code"],
               "cal_fail": values["cal_fail"], "locked": int(values["locked_s"] is not None)}
    figures.update(gain_figures(harness, n, values["gain_count"]))
    error = abs(values["pump_code"] - figures["code_ideal"]) / figures["code_ideal"]
    figures["code_error_pct"] = error * 100
    passed = (not values["cal_fail"] and values["locked_s"] is not None and error <= 0.06
              and values["pump_code"] == figures["code_from_count"])
    return passed, round_figures(figures), ""


@case("R4")
async def lowest_gain(dut):
    """Lowest loop gain, D near 37 at N = 16: the code within 6 % of the ideal."""
    return await gain_case(dut, 16, ideal_code(TEST_CODE, K_TARGET, 16, 37))


@case("R10")
async def code_12(dut):
    """Highest gain at N = 12, code 12 expected. R1 is 50 % high, because the design point's curves turn
    negative at the low end before Kvco alone gets there."""
    passed, figures, note = await gain_case(dut, 12, 12, r1=1.5 * 1.5e3)
    return passed and figures["code"] == 12, figures, note


@case("R10 L5")
async def code_12_high_pump(dut):
    """The same, with the pump's unit current 50 % high instead of R1."""
    passed, figures, note = await gain_case(dut, 12, 12, i_lsb=1.5 * 1.65e-6)
    return passed and figures["code"] == 12, figures, note


@case("R10")
async def code_55(dut):
    """Half the nominal gain at N = 16, code 55 expected."""
    passed, figures, note = await gain_case(dut, 16, 55)
    return passed and figures["code"] == 55, figures, note


async def fallback(dut, parameters, n, writes=()):
    harness = Harness(dut, parameters)
    await bring_up(harness, n, "cal")
    await harness.write("fixed_code", FIXED_CODE)
    for name, value in writes:
        await harness.write(name, value)
    values = await settle_outputs(harness)
    sequence = [entry["phase"] for entry in phases(harness.record())]
    figures = {"band": values["band"], "d": values["gain_count"], "code": values["pump_code"],
               "cal_fail": harness.outputs["cal_fail"], "fixed_code": FIXED_CODE,
               "gain_run": int("gain_up" in sequence), "divided": int("divide" in sequence)}
    passed = harness.outputs["cal_fail"] == 1 and values["pump_code"] == FIXED_CODE
    return passed, figures, " ".join(sequence)


@case("R10")
async def code_beyond_63(dut):
    """Gain low enough for a code near 70 at N = 16: cal_fail raised and the fixed code used."""
    scale = scale_for_code(16, 70)
    passed, figures, note = await fallback(dut, model.design_point(kvco_scale=scale), 16)
    figures["kvco_scale"] = round(scale, 4)
    figures["code_predicted"] = round(predicted_code(model.design_point(kvco_scale=scale), 16), 2)
    return passed, figures, note


@case("R6")
async def out_of_reach(dut):
    """Every band 30 % slow, so the best band at mid-rail misses 4.0 GHz by far more than 8 %."""
    parameters = model.design_point(frequency_scale=0.7)
    passed, figures, note = await fallback(dut, parameters, 16)
    grid, table = model.curve(parameters, 0)
    figures["best_band_ghz"] = round(float(np.interp(parameters.vcm, grid, table)) / 1e9, 4)
    return passed and figures["band"] == 0, figures, note


@case("R5")
async def relock(dut):
    """Lock at N = 12, write N = 16: locked again within 5 us of the write."""
    parameters = model.design_point()
    harness = Harness(dut, parameters)
    first = await calibrate_and_lock(harness, 12)
    if first["locked_s"] is None:
        return False, {}, "no lock at N = 12"
    await harness.cycles(16)
    written = await harness.write("n_div", 16)
    await harness.wait_until(lambda outputs: outputs["locked"] == 0, 64)
    locked = await wait_locked(harness)
    band = await harness.read("band")
    code = await harness.read("pump_code")
    sequence = [entry for entry in phases(harness.record()) if entry["start_s"] > written]
    figures = {"relock_us": (locked - written) * 1e6 if locked else float("nan"), "band": band,
               "band_ideal": model.band_for(parameters, 16), "code": code, "cal_fail": harness.outputs["cal_fail"]}
    for entry in sequence:
        figures.setdefault(f"{entry['phase']}_us", (entry["start_s"] - written) * 1e6)
    passed = (locked is not None and locked - written <= RELOCK_LIMIT and not harness.outputs["cal_fail"]
              and abs(band - figures["band_ideal"]) <= 1)
    return passed, round_figures(figures), ""


@case("S1")
async def stuck_slow(dut):
    """After lock the band's curve is capped 2.7 % below N f_ref: locked must clear and lol be set."""
    n = 16
    parameters = model.design_point()
    harness = Harness(dut, parameters)
    values = await calibrate_and_lock(harness, n)
    if values["locked_s"] is None:
        return False, {}, "no lock before the fault"

    # The model reads the tuning table in place, so capping the arrays moves the ring at once.
    stuck = 0.973 * n * parameters.f_ref
    frequency = parameters.bands[values["band"]].frequency
    np.minimum(frequency, stuck, out=frequency)
    stuck_at = harness.now_s()

    lost = await harness.wait_until(lambda outputs: outputs["locked"] == 0 and outputs["lol"] == 1, 1000)
    relocked = await harness.wait_until(lambda outputs: outputs["locked"] == 1, 640)
    measured = harness.frequency(harness.now_s() - 600 * PERIOD, harness.now_s())
    figures = {"stuck_error_pct": (measured / (n * parameters.f_ref) - 1) * 100,
               "lol_after_us": (lost - stuck_at) * 1e6 if lost else float("nan"),
               "relocked": int(relocked is not None), "lol": harness.outputs["lol"]}
    override_took = abs(measured / stuck - 1) < 0.003
    passed = lost is not None and relocked is None and override_took and harness.outputs["lol"] == 1
    return passed, round_figures(figures), "" if override_took else "the frequency cap did not take"


@case("S1")
async def stuck_at_release(dut):
    """The band's curve capped at 3.95 GHz from the release at N = 16: locked must never be asserted."""
    n = 16
    parameters = model.design_point()
    harness = Harness(dut, parameters)
    await bring_up(harness, n, "cal")
    released = await harness.wait_until(lambda outputs: outputs["hold"] == 0, 2000)
    if released is None:
        return False, {}, "the loop was never released"

    stuck = 3.95e9
    frequency = parameters.bands[harness.outputs["band"]].frequency
    np.minimum(frequency, stuck, out=frequency)

    locked = await harness.wait_until(lambda outputs: outputs["locked"] == 1, 1000)
    measured = harness.frequency(harness.now_s() - 600 * PERIOD, harness.now_s())
    figures = {"stuck_error_pct": (measured / (n * parameters.f_ref) - 1) * 100,
               "watched_us": 1000 * PERIOD * 1e6, "locked": int(locked is not None)}
    override_took = abs(measured / stuck - 1) < 0.003
    passed = locked is None and override_took
    return passed, round_figures(figures), "" if override_took else "the frequency cap did not take"


@case("S2")
async def early_n_write(dut):
    """N written ten cycles after reset from C1 = 0 V: the band search still waits the full 160 cycles."""
    n = 16
    parameters = model.design_point()
    harness = Harness(dut, parameters)
    await harness.start()
    await harness.reset(250)
    await harness.cycles(10 - RELEASE_CYCLES - 1)
    written = await harness.write("n_div", n)
    locked = await wait_locked(harness)
    band = await harness.read("band")
    search = first_phase(phases(harness.record()), "search")
    figures = {"write_cycle": cycles(written - harness.release_s),
               "wait_after_write": cycles(search - written) if search else -1,
               "wait_after_release": cycles(search - harness.release_s) if search else -1,
               "band": band, "band_ideal": model.band_for(parameters, n), "cal_fail": harness.outputs["cal_fail"],
               "locked": int(locked is not None)}
    passed = (search is not None and figures["wait_after_write"] >= 160 and figures["wait_after_release"] >= 160
              and abs(band - figures["band_ideal"]) <= 1 and not harness.outputs["cal_fail"] and locked is not None)
    return passed, figures, ""


@case("S4 M7")
async def fcnt_phase_sweep(dut):
    """fcnt phase against clk_ref swept over one reference period at N = 12 and 16: worst bandwidth from the
    calibrated code, an odd D among the runs and D within 2 at each N."""
    parameters = model.design_point()
    counts, codes, bands, settings = {}, {}, {}, {}
    for n in (12, 16):
        for step in range(8):
            harness = Harness(dut, parameters, cold=False, offset_s=step * PERIOD / 8)
            await harness.start()
            await harness.reset(4)
            await harness.write("n_div", n)
            values = await settle_outputs(harness)
            harness.stop()
            counts.setdefault(n, []).append(values["gain_count"])
            codes.setdefault(n, []).append(values["pump_code"])
            bands.setdefault(n, []).append(values["band"])
            key = (n, values["band"], values["pump_code"])
            if key not in settings:
                settings[key] = linear_bandwidth(parameters, *key[1:], n)

    # The swept response takes seconds a setting, so only the two extremes get it.
    linear = sorted(settings.values())
    low = min(settings, key=settings.get)
    high = max(settings, key=settings.get)
    swept = [time_domain_bandwidth(parameters, key[1], key[2], key[0]) for key in (low, high)]
    figures = {"runs": sum(map(len, counts.values())), "settings": len(settings),
               "bandwidth_linear_min_mhz": linear[0] / 1e6, "bandwidth_linear_max_mhz": linear[-1] / 1e6,
               "bandwidth_min_mhz": min(swept) / 1e6, "bandwidth_max_mhz": max(swept) / 1e6}
    for n in counts:
        figures.update({f"n{n}_d_min": min(counts[n]), f"n{n}_d_max": max(counts[n]),
                        f"n{n}_d_spread": max(counts[n]) - min(counts[n]),
                        f"n{n}_code_min": min(codes[n]), f"n{n}_code_max": max(codes[n])})

    # Counts that are always even, or that wander with the phase, mean that the counter lost its resolution.
    figures["d_odd_runs"] = sum(value % 2 for values in counts.values() for value in values)
    passed = (all(BANDWIDTH_LIMITS[0] <= value <= BANDWIDTH_LIMITS[1] for value in linear + swept)
              and figures["d_odd_runs"] > 0 and all(figures[f"n{n}_d_spread"] <= 2 for n in counts))
    note = "; ".join(f"D at N = {n} by phase " + " ".join(map(str, counts[n])) + ", bands "
                     + " ".join(map(str, bands[n])) for n in counts)
    return passed, round_figures(figures), note


@case("fixed mode")
async def fixed_mode(dut):
    """Mode fixed at N = 16: no gain calibration, the fixed code, locked."""
    n = 16
    parameters = model.design_point()
    harness = Harness(dut, parameters)
    values = await calibrate_and_lock(harness, n, mode="fixed")
    sequence = [entry["phase"] for entry in phases(harness.record())]
    margin, crossover = model.phase_margin(parameters, values["band"], values["pump_code"], n)
    figures = {"band": values["band"], "code": values["pump_code"], "cal_fail": values["cal_fail"],
               "locked": int(values["locked_s"] is not None),
               "lock_time_us": (values["locked_s"] - harness.release_s) * 1e6 if values["locked_s"] else float("nan"),
               "phase_margin_deg": margin}
    passed = (values["pump_code"] == DEFAULT_FIXED_CODE and "gain_up" not in sequence and not values["cal_fail"]
              and values["locked_s"] is not None)
    return passed, round_figures(figures), " ".join(sequence)


# Count accuracy

@case("M7")
async def count_accuracy(dut):
    """Every count of a calibration and of the lock detector's windows within one count of f T / 8: a cold start
    at N = 16 and a start from vcm at N = 13 with the analog side 1.5 ns late, each to lock and 16 windows on."""
    parameters = model.design_point()
    errors = {kind: [] for kind in (*WINDOW_KINDS.values(), "lock")}
    odd = invalid = locks = 0
    runs = ((16, True, 0.0), (13, False, 1.5e-9))
    for n, cold, offset in runs:
        harness = Harness(dut, parameters, cold=cold, offset_s=offset)
        if cold:
            await bring_up(harness, n, "cal")
        else:
            await harness.start()
            await harness.reset(4)
            await harness.write("n_div", n)
        log = CountLog(harness).start()
        locked = await wait_locked(harness)
        locks += locked is not None
        await harness.cycles(16 * LOCK_WINDOW)
        harness.stop()
        found, odd_counts = log.errors()
        for kind, values in found.items():
            errors[kind].extend(values)
        odd += odd_counts
        invalid += log.invalid

    figures = {"runs": len(runs), "locked_runs": locks, "odd_counts": odd, "invalid_snapshots": invalid}
    for kind, values in errors.items():
        figures[f"{kind}_counts"] = len(values)
        figures[f"{kind}_worst"] = max(map(abs, values), default=float("nan"))
    least = {"search": 5 * len(runs), "check": len(runs), "gain": 2 * len(runs), "lock": 8 * len(runs)}
    passed = (locks == len(runs) and invalid == 0 and odd > 0
              and all(len(errors[kind]) >= least[kind] for kind in least)
              and all(abs(value) <= 1 for values in errors.values() for value in values))
    return passed, round_figures(figures), ""


# Test code

def pumped_codes(record):
    """pump_code values seen while the pump was forced for the gain calibration."""
    columns = record["columns"]
    codes = set()
    for row in record["rows"]:
        outputs = dict(zip(columns, row))
        if phase_of(outputs) in ("gain_up", "gain_down"):
            codes.add(outputs["pump_code"])
    return sorted(codes)


@case("M9")
async def test_code_write(dut):
    """test_code written to 48 during the gain calibration at N = 16: the code still comes from the 24 that the
    pump ran at."""
    n, written_code = 16, 48
    parameters = model.design_point()
    harness = Harness(dut, parameters)
    await bring_up(harness, n, "cal")
    gain = await harness.wait_until(lambda outputs: outputs["hold"] == 1 and outputs["pump_code"] != 0, 2000)
    if gain is None:
        return False, {}, "no gain calibration"
    await harness.cycles(100)
    written = await harness.write("test_code", written_code)
    values = await settle_outputs(harness)
    locked = await wait_locked(harness)
    register = await harness.read("test_code")

    record = harness.record()
    sequence = phases(record)
    divide = first_phase(sequence, "divide")
    d = values["gain_count"]
    pumped = pumped_codes(record)
    figures = {"d": d, "code": values["pump_code"],
               "code_expected": int(np.floor(ideal_code(TEST_CODE, K_TARGET, n, d) + 0.5)) if d else -1,
               "code_from_written": ideal_code(written_code, K_TARGET, n, d) if d else float("nan"),
               "pumped_code_min": min(pumped, default=-1), "pumped_code_max": max(pumped, default=-1),
               "write_before_divide_us": (divide - written) * 1e6 if divide else float("nan"),
               "test_code_read": register, "cal_fail": harness.outputs["cal_fail"],
               "locked": int(locked is not None)}
    passed = (divide is not None and gain < written < divide and pumped == [TEST_CODE]
              and values["pump_code"] == figures["code_expected"] and register == written_code
              and not harness.outputs["cal_fail"] and locked is not None)
    return passed, round_figures(figures), ""


# Lock timeout

async def cap_at_release(harness, stuck):
    """Cap the chosen band's curve at the release; returns the release time and a copy of the curve."""
    released = await harness.wait_until(lambda outputs: outputs["hold"] == 0, 2000)
    if released is None:
        raise RuntimeError("the loop was never released")
    frequency = harness.parameters.bands[harness.outputs["band"]].frequency
    saved = frequency.copy()
    np.minimum(frequency, stuck, out=frequency)
    return released, frequency, saved


@case("lock timeout")
async def lock_timeout(dut):
    """The band's curve capped at 3.95 GHz from the release at N = 16, auto_relock clear: lol rises at the end of
    the 32nd lock window, locked never, and the loop stays released."""
    n = 16
    parameters = model.design_point()
    harness = Harness(dut, parameters)
    await bring_up(harness, n, "cal")
    released, _, _ = await cap_at_release(harness, 3.95e9)
    failed = await harness.wait_until(lambda outputs: outputs["lol"] == 1 or outputs["locked"] == 1, 1200)
    after = await harness.wait_until(lambda outputs: outputs["locked"] == 1 or outputs["hold"] == 1, 500)
    measured = harness.frequency(harness.now_s() - 600 * PERIOD, harness.now_s())
    lol_cycles = cycles(failed - released) if failed else -1
    figures = {"stuck_error_pct": (measured / (n * parameters.f_ref) - 1) * 100, "lol_cycles": lol_cycles,
               "lol_windows": lol_cycles / LOCK_WINDOW, "lol": harness.outputs["lol"],
               "locked": int(harness.outputs["locked"] == 1 or after is not None)}
    passed = (failed is not None and harness.outputs["lol"] == 1 and after is None
              and TIMEOUT_WINDOWS * LOCK_WINDOW <= lol_cycles <= (TIMEOUT_WINDOWS + 1) * LOCK_WINDOW)
    return passed, round_figures(figures), ""


@case("lock timeout")
async def lock_timeout_relock(dut):
    """As lock_timeout with auto_relock set: the sequence restarts with the 160-cycle wait, and with the cap
    lifted at the timeout the loop locks again, on a band within one step of the ideal."""
    n = 16
    parameters = model.design_point()
    ideal = model.band_for(parameters, n)
    harness = Harness(dut, parameters)
    await bring_up(harness, n, "cal", auto_relock=True)
    released, frequency, saved = await cap_at_release(harness, 3.95e9)
    band = harness.outputs["band"]
    failed = await harness.wait_until(lambda outputs: outputs["lol"] == 1 or outputs["locked"] == 1, 1200)
    if failed is None or harness.outputs["locked"]:
        return False, {"locked": harness.outputs["locked"]}, "no timeout"
    frequency[:] = saved
    locked = await wait_locked(harness)
    relock_band = await harness.read("band")
    search = first_phase(phases(harness.record()), "search", after=failed)
    figures = {"lol_cycles": cycles(failed - released), "wait_cycles": cycles(search - failed) if search else -1,
               "relock_us": (locked - failed) * 1e6 if locked else float("nan"), "band_first": band,
               "band_relock": relock_band, "band_ideal": ideal, "lol": harness.outputs["lol"],
               "cal_fail": harness.outputs["cal_fail"]}
    passed = (TIMEOUT_WINDOWS * LOCK_WINDOW <= figures["lol_cycles"] <= (TIMEOUT_WINDOWS + 1) * LOCK_WINDOW
              and figures["wait_cycles"] >= WAIT_LONG and locked is not None and abs(relock_band - ideal) <= 1
              and harness.outputs["lol"] == 1 and not harness.outputs["cal_fail"])
    return passed, round_figures(figures), ""


# Loss of lock, start and lol

def phase_field(outputs):
    status = outputs.get("status")
    return None if status is None else (status >> 4) & 0x7


@case("M8")
async def auto_relock_slow(dut):
    """auto_relock set, lock at N = 16, then the band's curve capped 3 % slow: at least 160 cycles from lol to the
    first band trial, and lock again once the cap is lifted at that trial."""
    n = 16
    parameters = model.design_point()
    ideal = model.band_for(parameters, n)
    harness = Harness(dut, parameters)
    await bring_up(harness, n, "cal", auto_relock=True)
    first = await wait_locked(harness)
    if first is None:
        return False, {}, "no lock before the fault"
    band = harness.outputs["band"]
    frequency = parameters.bands[band].frequency
    saved = frequency.copy()
    np.minimum(frequency, 0.97 * n * parameters.f_ref, out=frequency)
    stuck_at = harness.now_s()

    lost = await harness.wait_until(lambda outputs: outputs["lol"] == 1, 1000)
    if lost is None:
        return False, {"locked": harness.outputs["locked"]}, "lol never set"
    measured = harness.frequency(stuck_at + 8 * PERIOD, lost)
    trial = await harness.wait_until(lambda outputs: phase_field(outputs) == 1, 400)
    frequency[:] = saved
    locked = await wait_locked(harness)
    relock_band = await harness.read("band")
    figures = {"stuck_error_pct": (measured / (n * parameters.f_ref) - 1) * 100,
               "lol_after_us": (lost - stuck_at) * 1e6,
               "wait_cycles": cycles(trial - lost) if trial else -1,
               "relock_after_lol_us": (locked - lost) * 1e6 if locked else float("nan"),
               "band_first": band, "band_relock": relock_band, "band_ideal": ideal, "lol": harness.outputs["lol"],
               "cal_fail": harness.outputs["cal_fail"]}
    passed = (figures["wait_cycles"] >= WAIT_LONG and locked is not None and abs(relock_band - ideal) <= 1
              and abs(figures["stuck_error_pct"] + 3) < 0.3 and harness.outputs["lol"] == 1
              and not harness.outputs["cal_fail"])
    return passed, round_figures(figures), ""


@case("M8")
async def start_restart(dut):
    """A write of start at N = 16 in lock reruns the sequence with the short wait and locks again, without lol."""
    n = 16
    parameters = model.design_point()
    harness = Harness(dut, parameters)
    first = await calibrate_and_lock(harness, n)
    if first["locked_s"] is None:
        return False, {}, "no lock before the start"
    await harness.cycles(16)
    written = await harness.write("ctrl", CTRL_START)
    left = await harness.wait_until(lambda outputs: outputs["locked"] == 0, 8)
    locked = await wait_locked(harness)
    values = {name: await harness.read(name) for name in ("band", "pump_code", "ctrl")}
    search = first_phase(phases(harness.record()), "search", after=written)
    figures = {"wait_cycles": cycles(search - written) if search else -1,
               "relock_us": (locked - written) * 1e6 if locked else float("nan"),
               "band_first": first["band"], "band": values["band"], "code_first": first["pump_code"],
               "code": values["pump_code"], "ctrl_read": values["ctrl"], "lol": harness.outputs["lol"],
               "cal_fail": harness.outputs["cal_fail"]}
    passed = (left is not None and locked is not None and figures["wait_cycles"] == WAIT_SHORT
              and abs(values["band"] - model.band_for(parameters, n)) <= 1 and values["ctrl"] == 0
              and harness.outputs["lol"] == 0 and not harness.outputs["cal_fail"])
    return passed, round_figures(figures), ""


@case("M8")
async def lol_clear(dut):
    """lol set by a 2.7 % slow cap at N = 16 without auto_relock, the cap lifted so that the loop locks again: lol
    stays set through the relock and a status write of 0, clears on a write of bit 1 and stays clear in lock."""
    n = 16
    parameters = model.design_point()
    harness = Harness(dut, parameters)
    first = await calibrate_and_lock(harness, n)
    if first["locked_s"] is None:
        return False, {}, "no lock before the fault"
    frequency = parameters.bands[first["band"]].frequency
    saved = frequency.copy()
    np.minimum(frequency, 0.973 * n * parameters.f_ref, out=frequency)
    lost = await harness.wait_until(lambda outputs: outputs["lol"] == 1, 1000)
    frequency[:] = saved
    locked = await wait_locked(harness)
    lol_relocked = harness.outputs["lol"]

    await harness.write("status", 0)
    await harness.cycles(1)
    lol_written_0 = harness.outputs["lol"]
    await harness.write("status", STATUS_LOL)
    await harness.cycles(1)
    lol_cleared = harness.outputs["lol"]
    broke = await harness.wait_until(lambda outputs: outputs["lol"] == 1 or outputs["locked"] == 0, 600)
    figures = {"lol_set": int(lost is not None), "relocked": int(locked is not None),
               "lol_after_relock": lol_relocked, "lol_after_write_0": lol_written_0,
               "lol_after_write_1": lol_cleared, "clear_cycles": 600 if broke is None else -1,
               "sequence_restarted": int(first_phase(phases(harness.record()), "wait", after=first["locked_s"])
                                         is not None)}
    passed = (lost is not None and locked is not None and lol_relocked == 1 and lol_written_0 == 1
              and lol_cleared == 0 and broke is None and not figures["sequence_restarted"])
    return passed, figures, ""


# Calibration failures

@case("M10")
async def gain_dropout(dut):
    """Every band's curve flat, as with the regulator in dropout, band 4 at exactly 4.0 GHz, N = 16: D is 0, so
    cal_fail is raised without a division and the fixed code is used."""
    n = 16
    parameters = model.design_point()
    vcm_index = int(np.argmin(np.abs(parameters.bands[4].vctrl - parameters.vcm)))
    scale = n * parameters.f_ref / parameters.bands[4].frequency[vcm_index]
    for entry in parameters.bands.values():
        entry.frequency[:] = scale * entry.frequency[vcm_index]
    passed, figures, note = await fallback(dut, parameters, n)
    figures["flat_band4_ghz"] = round(float(parameters.bands[4].frequency[0]) / 1e9, 6)
    passed = passed and figures["d"] == 0 and figures["gain_run"] == 1 and figures["divided"] == 0
    return passed, figures, note


@case("M10")
async def code_below_one(dut):
    """k_target written to 1 at N = 16, a code of about 0.35: cal_fail raised after the division and the fixed
    code used."""
    n = 16
    passed, figures, note = await fallback(dut, model.design_point(), n, writes=(("k_target", 1),))
    figures["code_from_count"] = round(ideal_code(TEST_CODE, 1, n, figures["d"]), 4) if figures["d"] else -1
    passed = passed and figures["divided"] == 1 and 0 < figures["code_from_count"] < 0.5
    return passed, figures, note


@case("M10")
async def check_miss_fast(dut):
    """Every band three times as fast, so that even band 31 is 19 % above 4.0 GHz at mid-rail: every trial is
    kept, and the band check misses on the fast side, raising cal_fail before the gain calibration."""
    n = 16
    parameters = model.design_point(frequency_scale=3.0)
    passed, figures, note = await fallback(dut, parameters, n)
    grid, table = model.curve(parameters, 31)
    slowest = float(np.interp(parameters.vcm, grid, table))
    figures["band31_ghz"] = round(slowest / 1e9, 4)
    figures["band31_error_pct"] = round((slowest / (n * parameters.f_ref) - 1) * 100, 2)
    passed = passed and figures["band"] == 31 and figures["gain_run"] == 0
    return passed, figures, note


# Auto-zero of the vcm buffer

def c1_at(harness, time_s):
    wave = harness.waveform()
    return float(np.interp(time_s, wave["time_s"], wave["c1"]))


def autozero_check(harness, restart_s, long_wait, prefix):
    """The buffer's states from a restart against the sequence, the overlap on the first cycle of the search, and
    the model's C1 at vcm plus the offset at the end of the sample and at vcm when the first trial counts."""
    record = harness.record()
    track, sample = (TRACK_LONG, SAMPLE_LONG) if long_wait else (TRACK_SHORT, SAMPLE_SHORT)
    misses = autozero_misses(record, restart_s, track, sample)
    runs = [run for run in autozero_runs(record) if run[1] > restart_s + 0.5 * PERIOD]
    overlap = next((run for run in runs if run[0] == "overlap"), None)
    search = first_phase(phases(record), "search", after=restart_s)
    figures = {f"{prefix}_track_cycles": cycles(runs[0][1] - restart_s) if runs else -1}
    figures.update({f"{prefix}_{state}_cycles": length for state, _, length in runs[:3] if length is not None})
    if overlap is None or search is None or abs(overlap[1] - search) > 0.5 * PERIOD:
        misses.append("the overlap is not the first cycle of the search")
    else:
        level = harness.parameters.vcm
        figures[f"{prefix}_c1_sample_mv"] = (c1_at(harness, overlap[1] - 0.5 * PERIOD) - level) * 1e3
        figures[f"{prefix}_c1_search_mv"] = (c1_at(harness, search + 8 * PERIOD) - level) * 1e3
        if abs(figures[f"{prefix}_c1_sample_mv"] - AUTOZERO_OFFSET * 1e3) > 2 \
                or abs(figures[f"{prefix}_c1_search_mv"]) > 2:
            misses.append("C1 did not follow vcm through the sample and the hold")
    return misses, figures


def autozero_record_check(harness):
    """Changes of state out of order anywhere in the record, and azs or azh high in reset."""
    record = harness.record()
    order = autozero_order(record)
    in_reset = autozero_in_reset(record)
    misses = [f"{first} to {second} at {time_s * 1e6:.3f} us" for first, second, time_s in order]
    misses += [f"azs or azh high in reset at {time_s * 1e6:.3f} us" for time_s in in_reset[:1]]
    return misses, {"order_errors": len(order), "reset_rows_not_track": len(in_reset)}


def logic_release(harness):
    """Case time of the edge at which the logic leaves reset, one edge before ck_en rises."""
    for row in harness.record()["rows"]:
        if row[1 + OUTPUTS.index("ck_en")] == 1:
            return row[0] - PERIOD
    raise RuntimeError("ck_en never rose")


@case("auto-zero")
async def autozero_cold_start(dut):
    """Cold start at the reset value of N (16) with 30 mV of buffer offset and no write: track in reset and for 60
    cycles of the long wait, sample for 100, azh up one cycle before azs falls, hold to the release. Then reset
    asserted while the buffer holds after a write of N must leave both low at once."""
    n = 16
    parameters = model.design_point(vcm_offset=AUTOZERO_OFFSET)
    harness = Harness(dut, parameters)
    await harness.start()
    await harness.reset(RAMP_CYCLES)
    locked = await wait_locked(harness)
    if locked is None:
        return False, {}, "no lock"
    misses, figures = autozero_check(harness, logic_release(harness), True, "wait")

    await harness.write("n_div", n)
    holding = await harness.wait_until(lambda outputs: outputs["azh"] == 1 and outputs["azs"] == 0, 200)
    await harness.cycles(20)
    await FallingEdge(dut.clk_ref)
    dut.rst_n.value = 0
    await harness.edge()
    outputs = harness.sample()
    figures.update({"reset_azs": outputs["azs"], "reset_azh": outputs["azh"], "reset_hold": outputs["hold"]})
    if holding is None or outputs["azs"] != 0 or outputs["azh"] != 0 or outputs["hold"] != 1:
        misses.append("reset during hold did not return the buffer to track")
    await harness.cycles(4)

    found, counts = autozero_record_check(harness)
    figures.update(counts)
    misses += found
    figures.update({"lock_time_us": (locked - harness.release_s) * 1e6, "lol": harness.outputs["lol"],
                    "cal_fail": harness.outputs["cal_fail"]})
    passed = not misses and not harness.outputs["cal_fail"] and not harness.outputs["lol"]
    return passed, round_figures(figures), "; ".join(misses)


@case("auto-zero")
async def autozero_n_write(dut):
    """Lock at N = 12, then N = 16 written in lock: the short wait tracks 24 cycles and samples 24, and the buffer
    holds through the search and the gain calibration and tracks from the release."""
    parameters = model.design_point(vcm_offset=AUTOZERO_OFFSET)
    harness = Harness(dut, parameters)
    first_write = await bring_up(harness, 12, "cal")
    if await wait_locked(harness) is None:
        return False, {}, "no lock at N = 12"
    await harness.cycles(16)
    written = await harness.write("n_div", 16)
    await harness.wait_until(lambda outputs: outputs["locked"] == 0, 64)
    locked = await wait_locked(harness)

    misses, figures = autozero_check(harness, first_write, True, "first")
    found, more = autozero_check(harness, written, False, "write")
    misses += found
    figures.update(more)
    sequence = [entry["phase"] for entry in phases(harness.record()) if entry["start_s"] > written]
    if sequence[:7] != ["wait", "search", "check", "gain_up", "gain_down", "divide", "acquire"]:
        misses.append("the relock did not run the search and the gain calibration: " + " ".join(sequence))
    found, counts = autozero_record_check(harness)
    figures.update(counts)
    misses += found
    figures["relock_us"] = (locked - written) * 1e6 if locked else float("nan")
    passed = (not misses and locked is not None and locked - written <= RELOCK_LIMIT
              and not harness.outputs["cal_fail"] and not harness.outputs["lol"])
    return passed, round_figures(figures), "; ".join(misses)


@case("auto-zero")
async def autozero_lol(dut):
    """auto_relock set, lock at N = 16, then the band's curve capped 3 % slow: from lol the long wait tracks 60
    cycles and samples 100 before the search, and the loop locks again once the cap is lifted at that trial."""
    n = 16
    parameters = model.design_point(vcm_offset=AUTOZERO_OFFSET)
    harness = Harness(dut, parameters)
    await bring_up(harness, n, "cal", auto_relock=True)
    if await wait_locked(harness) is None:
        return False, {}, "no lock before the fault"
    frequency = parameters.bands[harness.outputs["band"]].frequency
    saved = frequency.copy()
    np.minimum(frequency, 0.97 * n * parameters.f_ref, out=frequency)

    lost = await harness.wait_until(lambda outputs: outputs["lol"] == 1, 1000)
    if lost is None:
        return False, {"locked": harness.outputs["locked"]}, "lol never set"
    trial = await harness.wait_until(lambda outputs: phase_field(outputs) == 1, 400)
    frequency[:] = saved
    locked = await wait_locked(harness)

    misses, figures = autozero_check(harness, lost, True, "wait")
    found, counts = autozero_record_check(harness)
    figures.update(counts)
    misses += found
    figures["wait_cycles"] = cycles(trial - lost) if trial else -1
    figures["relock_after_lol_us"] = (locked - lost) * 1e6 if locked else float("nan")
    passed = not misses and locked is not None and not harness.outputs["cal_fail"]
    return passed, round_figures(figures), "; ".join(misses)


@case("auto-zero")
async def autozero_write_in_hold(dut):
    """N written during the gain calibration at N = 16, while the buffer holds: azh falls at the write, and the
    long wait tracks 60 cycles and samples 100 before the search starts again."""
    n = 16
    parameters = model.design_point(vcm_offset=AUTOZERO_OFFSET)
    harness = Harness(dut, parameters)
    await bring_up(harness, n, "cal")
    gain = await harness.wait_until(lambda outputs: outputs["hold"] == 1 and outputs["pump_code"] != 0, 2000)
    if gain is None:
        return False, {}, "no gain calibration"
    await harness.cycles(40)
    written = await harness.write("n_div", n)
    locked = await wait_locked(harness)

    misses, figures = autozero_check(harness, written, True, "wait")
    found, counts = autozero_record_check(harness)
    figures.update(counts)
    misses += found
    figures["locked"] = int(locked is not None)
    passed = not misses and locked is not None and not harness.outputs["cal_fail"]
    return passed, round_figures(figures), "; ".join(misses)


# Fractional mode

# R1 of fractional mode with both 1.5 kOhm segments in series. The design point has no measured value, so the bench
# takes this design value.
R1_FRAC = 2 * 1.5e3
K_FRAC = 45
FRAC_TEST_CODE = TEST_CODE // 2
HOLD_WINDOWS = 32
FREQUENCY_TOLERANCE = 1e-3


def fractional_point(**overrides):
    return model.design_point(r1_frac=R1_FRAC, **overrides)


def mean_modulus(n, fraction):
    """N + F / 2^16 and the dither's half LSB, the mean that a run divides by."""
    return n + mash.mean_fraction(fraction)


async def stay_locked(harness, windows=HOLD_WINDOWS):
    """Run on for a number of lock windows; returns the case time at which locked fell or lol rose (None if
    neither) and the mean VCO frequency over the span."""
    start = harness.now_s()
    broke = await harness.wait_until(lambda outputs: outputs["locked"] != 1 or outputs["lol"] == 1,
                                     windows * LOCK_WINDOW)
    stop = harness.now_s()

    # the harness takes the outputs of an edge after the case has seen them, so it is one edge behind here
    await harness.cycles(1)
    return broke, harness.frequency(start, stop)


def frequency_error(frequency, n, fraction, f_ref=250e6):
    return frequency / (mean_modulus(n, fraction) * f_ref) - 1


def frac_changes(record):
    """Each change of frac_mode in a record as (time_s, hold on the row before, hold on the row itself)."""
    columns = record["columns"]
    mode, hold = columns.index("frac_mode"), columns.index("hold")
    rows = record["rows"]
    return [(row[0], before[hold], row[hold]) for before, row in zip(rows, rows[1:]) if row[mode] != before[mode]]


@case("fractional mode")
async def frac_target_code(dut):
    """Cold start in fractional mode at N = 12 + 58982 / 2^16 (12.9) with k_frac written to 90: the band that the
    five trial counts give against 4 (N + F / 2^16), within one step of the ideal, the pump at half the test code,
    the code from its own D with N in sixteenths, and 32 windows in lock on N + F / 2^16."""
    n, fraction, k = 12, 58982, 90
    parameters = fractional_point()
    harness = Harness(dut, parameters)
    await bring_up(harness, n, "cal", fraction=fraction)
    log = CountLog(harness).start()
    await harness.write("k_frac", k)
    locked = await wait_locked(harness)
    if locked is None:
        return False, {"checked_edges": harness.checked}, "no lock"
    values = {name: await harness.read(name)
              for name in ("band", "pump_code", "gain_count", "status", "k_frac", "frac_lo", "frac_hi", "ctrl")}
    broke, frequency = await stay_locked(harness)

    searches = [count for cycles, _, _, count in log.windows if cycles == 32][:5]
    band_from_counts = search_band(searches, n, fraction) if len(searches) == 5 else -1
    ideal_band = model.band_for(parameters, mean_modulus(n, fraction))
    d = values["gain_count"]
    f_up, f_down = gain_frequencies(harness)
    d_exact = count_for(f_up - f_down, 128)
    ideal = ideal_code(FRAC_TEST_CODE, k, n + fraction / 2 ** 16, d_exact)
    pumped = pumped_codes(harness.record())
    figures = {"band": values["band"], "band_from_counts": band_from_counts, "band_ideal": ideal_band,
               "search_trials": len(searches), "target_4n": 4 * (n + fraction / 2 ** 16),
               "pumped_code": pumped[0] if len(pumped) == 1 else -1, "d": d, "d_exact": d_exact,
               "code": values["pump_code"], "code_from_count": code_from_count(FRAC_TEST_CODE, k,
                                                                                n_sixteenths(n, fraction), d),
               "code_without_fraction": code_from_count(FRAC_TEST_CODE, k, n_sixteenths(n), d),
               "code_ideal": ideal, "code_error_pct": (values["pump_code"] / ideal - 1) * 100,
               "frequency_error_ppm": frequency_error(frequency, n, fraction) * 1e6,
               "lock_time_us": (locked - harness.release_s) * 1e6, "held_windows": HOLD_WINDOWS if broke is None
               else cycles(broke - locked) // LOCK_WINDOW, "checked_edges": harness.checked,
               "cal_fail": harness.outputs["cal_fail"]}
    passed = (values["band"] == band_from_counts and abs(values["band"] - ideal_band) <= 1
              and pumped == [FRAC_TEST_CODE] and values["pump_code"] == figures["code_from_count"]
              and abs(figures["code_error_pct"]) <= 6 and abs(figures["frequency_error_ppm"]) <= 1e6 * FREQUENCY_TOLERANCE
              and broke is None and not harness.outputs["cal_fail"] and harness.checked > 0
              and values["status"] & STATUS_FRAC_MODE and values["k_frac"] == k and values["ctrl"] == CTRL_FRAC_EN
              and (values["frac_hi"] << 8 | values["frac_lo"]) == fraction)
    return passed, round_figures(figures), "trial counts " + " ".join(map(str, searches))


@case("fractional mode")
async def frac_lock_detect(dut):
    """Lock at N = 14 + 21845 / 2^16 (about 14 + 1/3), where each lock window expects 57.33 counts: locked within
    the acquisition of integer mode and held for 32 windows without lol, every lock window within one count of
    f T / 8, and the VCO on N + F / 2^16."""
    n, fraction = 14, 21845
    parameters = fractional_point()
    harness = Harness(dut, parameters)
    await bring_up(harness, n, "cal", fraction=fraction)
    log = CountLog(harness).start()
    locked = await wait_locked(harness)
    if locked is None:
        return False, {"checked_edges": harness.checked, "lol": harness.outputs["lol"]}, "no lock"
    sequence = phases(harness.record())
    acquire = first_phase(sequence, "acquire")
    broke, frequency = await stay_locked(harness)
    found, odd = log.errors()
    lock_errors = found["lock"]
    figures = {"band": harness.outputs["band"], "band_ideal": model.band_for(parameters, mean_modulus(n, fraction)),
               "code": harness.outputs["pump_code"], "acquire_us": (locked - acquire) * 1e6 if acquire else -1,
               "lock_windows": len(lock_errors), "lock_worst": max(map(abs, lock_errors), default=float("nan")),
               "odd_counts": odd, "held_windows": HOLD_WINDOWS if broke is None else cycles(broke - locked) // LOCK_WINDOW,
               "frequency_error_ppm": frequency_error(frequency, n, fraction) * 1e6, "lol": harness.outputs["lol"],
               "checked_edges": harness.checked, "cal_fail": harness.outputs["cal_fail"]}
    passed = (broke is None and len(lock_errors) >= HOLD_WINDOWS and figures["lock_worst"] <= 1
              and abs(figures["frequency_error_ppm"]) <= 1e6 * FREQUENCY_TOLERANCE and harness.outputs["lol"] == 0
              and not harness.outputs["cal_fail"] and harness.checked > 0 and log.invalid == 0)
    return passed, round_figures(figures), ""


@case("fractional mode")
async def frac_write_in_lock(dut):
    """Lock at N = 13 + 1/2, then the fraction 2/3 written in lock: the low byte alone changes nothing, and the
    write of the high byte restarts with the short wait and locks on 13 + 2/3 within 5 us."""
    n, first, second = 13, 1 << 15, 43690
    parameters = fractional_point()
    harness = Harness(dut, parameters)
    await bring_up(harness, n, "cal", fraction=first)
    if await wait_locked(harness) is None:
        return False, {"checked_edges": harness.checked}, "no lock at the first fraction"
    await harness.cycles(16)

    await harness.write("frac_lo", second & 0xFF)
    moved = await harness.wait_until(lambda outputs: outputs["locked"] != 1 or outputs["hold"] == 1, 64)
    low_before = await harness.read("frac_lo")
    written = await harness.write("frac_hi", second >> 8)
    left = await harness.wait_until(lambda outputs: outputs["locked"] == 0, 8)
    locked = await wait_locked(harness)
    if locked is None:
        return False, {"lol": harness.outputs["lol"], "runs": len(harness.runs)}, "no lock after the write"
    values = {name: await harness.read(name) for name in ("band", "pump_code", "frac_lo", "frac_hi")}
    broke, frequency = await stay_locked(harness, HOLD_WINDOWS // 2)

    search = first_phase(phases(harness.record()), "search", after=written)
    figures = {"locked_through_low_byte": int(moved is None), "frac_lo_before_commit": low_before,
               "wait_cycles": cycles(search - written) if search else -1, "relock_us": (locked - written) * 1e6,
               "band": values["band"], "band_ideal": model.band_for(parameters, mean_modulus(n, second)),
               "code": values["pump_code"], "fraction_read": values["frac_hi"] << 8 | values["frac_lo"],
               "frequency_error_ppm": frequency_error(frequency, n, second) * 1e6, "runs": len(harness.runs),
               "checked_edges": harness.checked, "lol": harness.outputs["lol"],
               "cal_fail": harness.outputs["cal_fail"]}
    passed = (moved is None and low_before == first & 0xFF and left is not None
              and locked - written <= RELOCK_LIMIT and figures["wait_cycles"] == WAIT_SHORT
              and abs(values["band"] - figures["band_ideal"]) <= 1 and figures["fraction_read"] == second
              and abs(figures["frequency_error_ppm"]) <= 1e6 * FREQUENCY_TOLERANCE and broke is None
              and len(harness.runs) == 2 and harness.outputs["lol"] == 0 and not harness.outputs["cal_fail"])
    return passed, round_figures(figures), ""


@case("fractional mode")
async def frac_mode_switch(dut):
    """Integer lock at N = 14, the fraction 21845 written (no restart in integer mode), frac_en set and later
    cleared: each change restarts with the short wait, frac_mode moves only while hold is high, and each mode
    locks on its own N with the code of its own calibration."""
    n, fraction = 14, 21845
    parameters = fractional_point()
    harness = Harness(dut, parameters)
    first = await calibrate_and_lock(harness, n)
    if first["locked_s"] is None:
        return False, {}, "no integer lock"
    await harness.write("frac_lo", fraction & 0xFF)
    await harness.write("frac_hi", fraction >> 8)
    moved = await harness.wait_until(lambda outputs: outputs["locked"] != 1 or outputs["hold"] == 1, 64)

    locks = {}
    for name, ctrl in (("frac", CTRL_FRAC_EN), ("integer", 0)):
        written = await harness.write("ctrl", ctrl)
        left = await harness.wait_until(lambda outputs: outputs["locked"] == 0, 8)
        locked = await wait_locked(harness)
        if left is None or locked is None:
            return False, {"switch": name}, f"no relock into {name} mode"
        values = {key: await harness.read(key) for key in ("band", "pump_code", "gain_count", "status")}
        broke, frequency = await stay_locked(harness, HOLD_WINDOWS // 2)
        search = first_phase(phases(harness.record()), "search", after=written)
        locks[name] = dict(values, written=written, locked=locked, broke=broke, frequency=frequency,
                           wait=cycles(search - written) if search else -1)

    frac, integer = locks["frac"], locks["integer"]
    changes = frac_changes(harness.record())
    in_hold = [before == 1 and hold == 1 for _, before, hold in changes]
    after_ps = harness.start_ps + integer["locked"] * 1e12
    tail = [value for ps, value in zip(harness.fdiv_ps, harness.fdiv_values) if ps > after_ps]
    figures = {"locked_through_fraction": int(moved is None), "mode_changes": len(changes),
               "mode_changes_in_hold": sum(in_hold),
               "frac_wait_cycles": frac["wait"], "frac_relock_us": (frac["locked"] - frac["written"]) * 1e6,
               "frac_band": frac["band"], "frac_d": frac["gain_count"], "frac_code": frac["pump_code"],
               "frac_code_from_count": code_from_count(FRAC_TEST_CODE, K_FRAC, n_sixteenths(n, fraction),
                                                       frac["gain_count"]),
               "frac_status_mode": int(bool(frac["status"] & STATUS_FRAC_MODE)),
               "frac_frequency_error_ppm": frequency_error(frac["frequency"], n, fraction) * 1e6,
               "integer_wait_cycles": integer["wait"],
               "integer_relock_us": (integer["locked"] - integer["written"]) * 1e6,
               "integer_band": integer["band"], "integer_d": integer["gain_count"], "integer_code": integer["pump_code"],
               "integer_code_from_count": code_from_count(TEST_CODE, K_TARGET, n_sixteenths(n), integer["gain_count"]),
               "integer_status_mode": int(bool(integer["status"] & STATUS_FRAC_MODE)),
               "integer_frequency_error_ppm": (integer["frequency"] / (n * parameters.f_ref) - 1) * 1e6,
               "integer_n_div_values": len(set(tail)), "runs": len(harness.runs), "checked_edges": harness.checked,
               "lol": harness.outputs["lol"], "cal_fail": harness.outputs["cal_fail"]}
    passed = (moved is None and len(changes) == 2 and all(in_hold)
              and frac["wait"] == WAIT_SHORT and integer["wait"] == WAIT_SHORT
              and frac["pump_code"] == figures["frac_code_from_count"]
              and integer["pump_code"] == figures["integer_code_from_count"]
              and figures["frac_status_mode"] == 1 and figures["integer_status_mode"] == 0
              and abs(figures["frac_frequency_error_ppm"]) <= 1e6 * FREQUENCY_TOLERANCE
              and abs(figures["integer_frequency_error_ppm"]) <= 1e6 * FREQUENCY_TOLERANCE
              and set(tail) == {n} and frac["broke"] is None and integer["broke"] is None and len(harness.runs) == 1
              and harness.outputs["lol"] == 0 and not harness.outputs["cal_fail"])
    return passed, round_figures(figures), ""


@case("fractional mode")
async def frac_zero(dut):
    """frac_en with a fraction of 0 at N = 16: fractional mode all the same (R1 doubled, half the test code), the
    dither keeps the modulator moving, and the loop locks on 16 f_ref for 32 windows."""
    n, fraction = 16, 0
    parameters = fractional_point()
    harness = Harness(dut, parameters)
    await bring_up(harness, n, "cal", fraction=fraction)
    locked = await wait_locked(harness)
    if locked is None:
        return False, {"checked_edges": harness.checked}, "no lock"
    values = {name: await harness.read(name) for name in ("band", "pump_code", "gain_count", "status")}
    broke, frequency = await stay_locked(harness)
    moduli = [value for value in harness.run_values() if value is not None]
    pumped = pumped_codes(harness.record())
    figures = {"band": values["band"], "band_ideal": model.band_for(parameters, mean_modulus(n, fraction)),
               "pumped_code": pumped[0] if len(pumped) == 1 else -1, "d": values["gain_count"],
               "code": values["pump_code"],
               "code_from_count": code_from_count(FRAC_TEST_CODE, K_FRAC, n_sixteenths(n), values["gain_count"]),
               "status_mode": int(bool(values["status"] & STATUS_FRAC_MODE)),
               "modulus_min": min(moduli, default=-1), "modulus_max": max(moduli, default=-1),
               "modulus_mean": float(np.mean(moduli)) if moduli else float("nan"),
               "frequency_error_ppm": frequency_error(frequency, n, fraction) * 1e6,
               "held_windows": HOLD_WINDOWS if broke is None else cycles(broke - locked) // LOCK_WINDOW,
               "checked_edges": harness.checked, "lol": harness.outputs["lol"],
               "cal_fail": harness.outputs["cal_fail"]}
    passed = (figures["status_mode"] == 1 and pumped == [FRAC_TEST_CODE]
              and values["pump_code"] == figures["code_from_count"] and abs(values["band"] - figures["band_ideal"]) <= 1
              and len(set(moduli)) > 1 and 13 <= figures["modulus_min"] and figures["modulus_max"] <= 20
              and abs(figures["frequency_error_ppm"]) <= 1e6 * FREQUENCY_TOLERANCE and broke is None
              and harness.checked > 0 and harness.outputs["lol"] == 0 and not harness.outputs["cal_fail"])
    return passed, round_figures(figures), ""
