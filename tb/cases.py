"""Logic bench: review cases of the controller, closed around the loop model at the design point."""

import functools
import json
import os
import traceback

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from noscal7 import model
from noscal7.controller import (
    OUTPUTS,
    REGISTERS,
    count_for,
    first_phase,
    ideal_code,
    linear_bandwidth,
    phases,
    time_domain_bandwidth,
)
from tb.harness import PERIOD_PS, RELEASE_CYCLES, Harness, bring_up, value_of, wait_locked

PERIOD = PERIOD_PS * 1e-12
TEST_CODE = 24
K_TARGET = 90
FIXED_CODE = 20
DEFAULT_FIXED_CODE = 24
RELOCK_LIMIT = 5e-6
BANDWIDTH_LIMITS = (7.5e6, 12.5e6)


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


def gain_figures(harness, n, d_read):
    """The exact difference of the two gain frequencies against the count, and the code both should give."""
    sequence = phases(harness.record())
    up = first_phase(sequence, "gain_up")
    down = first_phase(sequence, "gain_down")
    divide = first_phase(sequence, "divide")
    if None in (up, down, divide):
        raise RuntimeError(f"no complete gain calibration in the record ({[e['phase'] for e in sequence]})")
    f_up = harness.frequency(up + 20 * PERIOD, down - 2 * PERIOD)
    f_down = harness.frequency(down + 20 * PERIOD, divide - 2 * PERIOD)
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

@case("reset test")
async def reset_outputs(dut):
    """No output may be X or Z from 1 ns after reset is asserted, through reset and for 400 cycles after it."""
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
    for _ in range(400):
        await RisingEdge(dut.clk_ref)
        check("after release")
        await FallingEdge(dut.clk_ref)
        check("after release")
    figures = {"samples": samples, "unknown_samples": len(seen)}
    note = "" if not seen else f"first X or Z {seen[0][1]} {seen[0][0]}"
    return not seen and not harness.unknown, figures, note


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


async def fallback(dut, parameters, n):
    harness = Harness(dut, parameters)
    await bring_up(harness, n, "cal")
    await harness.write("fixed_code", FIXED_CODE)
    values = await settle_outputs(harness)
    sequence = phases(harness.record())
    figures = {"band": values["band"], "d": values["gain_count"], "code": values["pump_code"],
               "cal_fail": harness.outputs["cal_fail"], "fixed_code": FIXED_CODE}
    passed = harness.outputs["cal_fail"] == 1 and values["pump_code"] == FIXED_CODE
    return passed, figures, " ".join(entry["phase"] for entry in sequence)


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


@case("S4")
async def fcnt_phase_sweep(dut):
    """fcnt phase against clk_ref swept over one reference period at N = 12 and 16: worst bandwidth from the
    calibrated code."""
    parameters = model.design_point()
    counts, codes, settings = {}, {}, {}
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
                        f"n{n}_code_min": min(codes[n]), f"n{n}_code_max": max(codes[n])})
    passed = all(BANDWIDTH_LIMITS[0] <= value <= BANDWIDTH_LIMITS[1] for value in linear + swept)
    note = "; ".join(f"D at N = {n} by phase " + " ".join(map(str, counts[n])) for n in counts)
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
