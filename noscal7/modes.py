"""Mode cal against mode fixed at each corner: the controller RTL in Icarus around the model characterised there."""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

from noscal7 import controller, jitter, model, runner
from noscal7.ringnoise import RingNoise

ROOT = Path(__file__).resolve().parents[1]

MODES = controller.MODES
FIXED_CODE = 24
BANDWIDTH_N = (12, 16)
RELOCK_N = (12, 16)
CORNERS = ("tt", "ss", "ff")

# The relock runs on for 3 us after the registers are read. Its last 100 reference cycles must hold vctrl within
# 0.5 mV peak to peak, about 3.5 MHz of the ring, or the lock time is not quoted as settled.
TAIL_CYCLES = 750
TAIL_WINDOW_CYCLES = 100
TAIL_STILL_V = 0.5e-3
SETTLE_BAND_V = 1e-3

# Limits of the rows, as (min, max)
LIMITS = {
    "bandwidth": (7.5, 12.5),
    "phase_margin": (35.0, None),
    "relock": (None, 5.0),
    "jitter": (None, 4.0),
}

# The pump and filter decks are run again at each mode's code. At the cal code they must give back the bench's
# own spectra within this fraction, which shows that the hand runs load the same models and netlist.
RERUN_TOLERANCE = 0.01


class ModesFailed(RuntimeError):
    pass


# Model bench run

def bench_log(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ModesFailed(f"no bench log {path}: {error.strerror}") from None


def printed_figures(text):
    """Every 'name = number' line of a bench log, the last of each name."""
    figures = {}
    for name, value in re.findall(r"(?m)^([A-Za-z]\w*)\s*=\s*(\S+)\s*$", text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModesFailed(f"the bench log holds {name} = {value}, not a number") from None
    if not figures:
        raise ModesFailed("the bench log holds no figures")
    return figures


def figure(figures, name):
    if name not in figures:
        raise ModesFailed(f"the model bench's log has no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise ModesFailed(f"the model bench's log has {name} = {value}")
    return value


def bench_ring(text, band):
    """The ring's phase noise as the bench's ISF estimate printed it, which must be at band."""
    found = re.findall(r"(?m)^note: ring ISF at band (\d+) and vctrl \S+ V from (\d+) kicks", text)
    if not found:
        raise ModesFailed("the model bench's log has no ring ISF")
    if int(found[-1][0]) != band:
        raise ModesFailed(f"the bench's ring ISF is at band {found[-1][0]}, its jitter estimate at band {band}")
    figures = printed_figures(text)
    return RingNoise(frequency=figure(figures, "ring_noise_frequency_ghz") * 1e9,
                     thermal=figure(figures, "ring_thermal_rad2_hz"),
                     flicker=figure(figures, "ring_flicker_rad2_hz2"), kicks=int(found[-1][1]))


def bench_noise(folder):
    """The block noise that the bench's jitter estimate measured, read back from its decks' logs and spectra."""
    folder = Path(folder)

    def log(name):
        path = folder / f"{name}.log"
        try:
            return path.read_text(errors="replace")
        except OSError as error:
            raise ModesFailed(f"no {path}: {error.strerror}") from None

    try:
        measured = {}
        text = log("ring_load")
        measured["ring_r"], measured["ring_c"] = jitter.printed(text, "ring_r"), jitter.printed(text, "ring_c")
        text = log("noise_ldo")
        gain = jitter.printed(text, "ldo_gain")
        measured["ldo_gain"] = gain
        measured["ldo"] = {"spectrum": jitter.read_spectrum(folder / "noise_ldo.txt") / gain ** 2,
                           "white": jitter.printed(text, "white") ** 2 / gain ** 2}
        measured.update(code_noise(folder))
        for name in jitter.EDGE_DRIVERS:
            text = log(f"noise_{name}")
            current = jitter.printed(text, "i(vhold)")
            if current <= 0:
                raise ModesFailed(f"{name}: the driver does not pull its output up ({current:g} A)")
            measured[name] = {"spectrum": jitter.read_spectrum(folder / f"noise_{name}.txt"),
                              "white": jitter.printed(text, "white") ** 2, "current": current,
                              "capacitance": abs(jitter.printed(log(f"load_{name}"), "node_c"))}
    except jitter.JitterFailed as error:
        raise ModesFailed(f"{folder}: {error}") from None
    return measured


def code_noise(folder):
    """The two spectra that depend on the pump code: the filter's with the pump off, and the pump's."""
    folder = Path(folder)
    try:
        filter_log = (folder / "noise_filter.log").read_text(errors="replace")
        pump_log = (folder / "noise_pump.log").read_text(errors="replace")
    except OSError as error:
        raise ModesFailed(f"no {error.filename}: {error.strerror}") from None
    try:
        return {"filter": {"spectrum": jitter.read_spectrum(folder / "noise_filter.txt"),
                           "white": jitter.printed(filter_log, "white") ** 2},
                "pump": {"spectrum": jitter.read_spectrum(folder / "noise_pump.txt"),
                         "white": jitter.printed(pump_log, "white") ** 2,
                         "current": abs(jitter.printed(pump_log, "i(vhold)"))}}
    except jitter.JitterFailed as error:
        raise ModesFailed(f"{folder}: {error}") from None


def hand_corner(run, folder, vdd):
    """A corner for decks run by hand in folder, with the header and netlist that signoff wrote for run."""
    run, folder = Path(run).resolve(), Path(folder).resolve()
    spiceinit = run.parents[2] / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise ModesFailed(f"no {spiceinit}, which loads the OSDI models for hand runs")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    environment = {"SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice"),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": repr(vdd), "SIGNOFF_CORNER": run.name,
                   "SIGNOFF_PROCESS": run.name.split("_")[0]}
    try:
        return runner.Corner(environment, bench="modes")
    except SystemExit as error:
        raise ModesFailed(str(error)) from None


def rerun_code_noise(corner, vctrl, code, ring_r, ring_c):
    """The filter and pump decks of the jitter estimate at another pump code."""
    ledger = {}
    try:
        jitter.run_deck(corner, "noise_filter", "loop filter noise", *jitter.filter_deck(vctrl, code, ring_r, ring_c),
                        ledger)
        jitter.run_deck(corner, "noise_pump", "pump noise, both currents on", *jitter.pump_deck(vctrl, code), ledger)
    except jitter.JitterFailed as error:
        raise ModesFailed(str(error)) from None
    return code_noise(corner.folder)


def spectra_agree(rerun, bench, tolerance=RERUN_TOLERANCE):
    """Largest relative difference of the rerun spectra and white floors from the bench's, and whether it is
    within tolerance."""
    worst = 0.0
    for name in ("filter", "pump"):
        for key in ("spectrum", "white"):
            new, old = np.asarray(rerun[name][key], dtype=float), np.asarray(bench[name][key], dtype=float)
            if new.shape != old.shape or np.any(old <= 0):
                raise ModesFailed(f"{name} {key}: the rerun and the bench's are not comparable")
            worst = max(worst, float(np.max(np.abs(new / old - 1))))
    return worst, worst <= tolerance


def jitter_figures(parameters, band, code, vctrl, measured, ring, vdd):
    """Integrated jitter in ps at N = 14, in total and by source."""
    spectra = jitter.source_spectra(parameters, band, code, vctrl, measured, ring, vdd)
    f_out = jitter.N_LOCK * parameters.f_ref
    by_source = {name: jitter.seconds(jitter.integrate(jitter.OFFSETS, values), f_out) * 1e12
                 for name, values in spectra.items()}
    total = jitter.seconds(jitter.integrate(jitter.OFFSETS, sum(spectra.values())), f_out) * 1e12
    return total, by_source


# Lock transient

def tail(waveform, write_s, locked_s, window_cycles=TAIL_WINDOW_CYCLES, still_v=TAIL_STILL_V,
         band_v=SETTLE_BAND_V):
    """How the relock's vctrl ends: its final level (the mean of the last window), its peak to peak over that
    window, whether that is still, and when it last left a band of band_v around the final level, counted from
    the write of N."""
    try:
        time = np.asarray(waveform["time_s"], dtype=float)
        vctrl = np.asarray(waveform["vctrl"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ModesFailed(f"garbled waveform ({error!r})") from None
    if time.ndim != 1 or time.shape != vctrl.shape or not np.all(np.isfinite(time)) \
            or not np.all(np.isfinite(vctrl)):
        raise ModesFailed("garbled waveform: time and vctrl differ in length or hold NaN")
    if np.any(np.diff(time) <= 0):
        raise ModesFailed("garbled waveform: time does not rise")
    after = time > locked_s
    if np.count_nonzero(after) < 2 * window_cycles:
        raise ModesFailed(f"the waveform has {np.count_nonzero(after)} samples after locked, fewer than the "
                          f"{2 * window_cycles} that the tail needs")
    last = vctrl[-window_cycles:]
    final = float(np.mean(last))
    swing = float(np.ptp(last))
    outside = np.nonzero((np.abs(vctrl - final) > band_v) & (time >= write_s))[0]
    if not outside.size:
        settled = 0.0
    elif outside[-1] + 1 < time.size:
        settled = float(time[outside[-1] + 1] - write_s)
    else:
        settled = None
    return {"final_v": final, "swing_v": swing, "still": swing <= still_v, "settled_s": settled,
            "locked_v": float(np.interp(locked_s, time, vctrl)), "tail_s": float(time[-1] - locked_s)}


def stays_locked(record, locked_s):
    """Whether locked stays high from locked_s to the end of the record."""
    try:
        column = record["columns"].index("locked")
        rows = record["rows"]
    except (KeyError, TypeError, ValueError) as error:
        raise ModesFailed(f"garbled record ({error!r})") from None
    return all(row[column] == 1 for row in rows if row[0] >= locked_s)


# Runs

def calibrated_loop(parameters, n, result):
    """Bandwidth (the bench's swept -3 dB) and phase margin at the code a calibration left."""
    if not result["locked"]:
        raise ModesFailed(f"no lock at N = {n} in mode {result.get('mode')}")
    band, code = result["band"], result["code"]
    bandwidth = controller.time_domain_bandwidth(parameters, band, code, n)
    margin, crossover = model.phase_margin(parameters, band, code, n)
    return {"band": band, "code": code, "d": result["d"], "cal_fail": bool(result["cal_fail"]),
            "bandwidth_mhz": bandwidth / 1e6, "phase_margin_deg": margin, "crossover_mhz": crossover / 1e6}


def measure_mode(parameters, mode, folder):
    folder = Path(folder)
    figures = {"mode": mode, "n": {}}
    for n in (*BANDWIDTH_N, jitter.N_LOCK):
        result = controller.run_calibration(parameters, n, mode, folder / f"calibration_n{n}")
        if mode == "fixed" and result["code"] != FIXED_CODE:
            raise ModesFailed(f"mode fixed left code {result['code']} at N = {n}, not the fixed code {FIXED_CODE}")
        if n in BANDWIDTH_N:
            figures["n"][str(n)] = calibrated_loop(parameters, n, result)
        else:
            if not result["locked"]:
                raise ModesFailed(f"no lock at N = {n} in mode {mode}")
            figures["lock_point"] = {"band": result["band"], "code": result["code"],
                                     "cal_fail": bool(result["cal_fail"])}

    relocked = controller.run_relock(parameters, folder / "relock", *RELOCK_N, mode=mode, tail_cycles=TAIL_CYCLES)
    if relocked["relock_s"] is None:
        raise ModesFailed(f"mode {mode} did not relock at N = {RELOCK_N[1]}")
    ending = tail(relocked["waveform"], relocked["write_s"], relocked["locked_s"])
    ending["stays_locked"] = stays_locked(relocked["record"], relocked["locked_s"])
    ending["lock_vctrl_v"] = model.lock_vctrl(parameters, relocked["band"], RELOCK_N[1])
    figures["relock"] = {"relock_us": relocked["relock_s"] * 1e6, "band": relocked["band"],
                         "code": relocked["code"], "cal_fail": bool(relocked["cal_fail"]),
                         "phases": relocked["phases"], **ending}
    return figures


def measure_corner(corner, run, folder):
    """Both modes at one corner, from the model bench's run folder of that corner."""
    begun = runner.cpu_seconds()
    run, folder = Path(run), Path(folder)
    try:
        parameters = model.Parameters.from_json(run / "parameters.json")
    except ValueError as error:
        raise ModesFailed(str(error)) from None
    text = bench_log(run / "command.log")
    figures = printed_figures(text)
    bench = {"jitter_ps": figure(figures, "jitter_ps"), "band": int(figure(figures, "jitter_band")),
             "code": int(figure(figures, "jitter_code")), "cpu_s": figure(figures, "model_bench_cpu_s")}
    for name in ("bw_n12_mhz", "bw_n16_mhz", "pm_fixed_deg", "relock_us"):
        bench[name] = figure(figures, name)
    measured = bench_noise(run / "jitter")
    ring = bench_ring(text, bench["band"])

    result = {"corner": corner, "run": str(run), "parameters": str(run / "parameters.json"), "commit": commit(),
              "bench": bench, "modes": {}}
    for mode in MODES:
        print(f"{corner}: mode {mode}", flush=True)
        figures_of_mode = measure_mode(parameters, mode, folder / mode)
        point = figures_of_mode["lock_point"]
        if point["band"] != bench["band"]:
            raise ModesFailed(f"mode {mode} locks N = {jitter.N_LOCK} on band {point['band']}, and the bench measured "
                              f"the block noise on band {bench['band']}")
        if mode == "cal" and point["code"] != bench["code"]:
            raise ModesFailed(f"mode cal locks N = {jitter.N_LOCK} at code {point['code']}, the bench's jitter "
                              f"estimate at code {bench['code']}")

        # The filter and pump decks at the mode's code. At the bench's own code the bench's spectra are used, and
        # the rerun only checks the hand runs.
        vctrl = model.lock_vctrl(parameters, point["band"], jitter.N_LOCK)
        hand = hand_corner(run, folder / mode / "jitter", parameters.vdd)
        rerun = rerun_code_noise(hand, vctrl, point["code"], measured["ring_r"], measured["ring_c"])
        difference, agree = spectra_agree(rerun, measured)
        if mode == "cal":
            point["rerun_difference"] = difference
            if not agree:
                raise ModesFailed(f"the filter and pump decks rerun at code {point['code']} differ from the bench's "
                                  f"by {difference * 100:.1f} %")
            noise = measured
        else:
            noise = measured | rerun
        total, by_source = jitter_figures(parameters, point["band"], point["code"], vctrl, noise, ring,
                                          parameters.vdd)
        point.update(vctrl_v=vctrl, jitter_ps=total, jitter_by_source_ps=by_source)
        result["modes"][mode] = figures_of_mode

    check_against_bench(result)
    result["cpu_s"] = runner.cpu_seconds() - begun
    return result


def against_bench(result):
    """(name, this run's figure, the bench's printed figure, what half its last digit is) of each figure that mode cal
    or mode fixed measures the way the model bench does."""
    cal, fixed, bench = result["modes"]["cal"], result["modes"]["fixed"], result["bench"]
    pairs = [(f"bw_n{n}_mhz", cal["n"][str(n)]["bandwidth_mhz"], bench[f"bw_n{n}_mhz"], 0.0005) for n in BANDWIDTH_N]
    pairs.append(("pm_fixed_deg", min(fixed["n"][str(n)]["phase_margin_deg"] for n in BANDWIDTH_N),
                  bench["pm_fixed_deg"], 0.005))
    pairs.append(("relock_us", cal["relock"]["relock_us"], bench["relock_us"], 0.0005))
    pairs.append(("jitter_ps", cal["lock_point"]["jitter_ps"], bench["jitter_ps"], 0.0005))
    return pairs


def check_against_bench(result):
    """The model bench's rows, given back by mode cal (and the fixed code's margin by mode fixed) on the same model.

    A difference means that the runs here are not the bench's, and then neither mode's figures can stand beside its
    rows.
    """
    for name, value, printed, rounding in against_bench(result):
        if abs(value - printed) > rounding * 1.2:
            raise ModesFailed(f"{result['corner']}: {name} is {value:.4f} here and {printed} in the model bench")


def print_corner(result):
    corner = result["corner"]
    for mode, figures in result["modes"].items():
        prefix = f"{corner}_{mode}"
        for n, loop in figures["n"].items():
            print(f"{prefix}_n{n}_band = {loop['band']}")
            print(f"{prefix}_n{n}_code = {loop['code']}")
            print(f"{prefix}_bw_n{n}_mhz = {loop['bandwidth_mhz']:.3f}")
            print(f"{prefix}_pm_n{n}_deg = {loop['phase_margin_deg']:.2f}")
        relock = figures["relock"]
        print(f"{prefix}_relock_us = {relock['relock_us']:.3f}")
        settled = relock["settled_s"]
        print(f"{prefix}_settled_us = " + ("not settled" if settled is None else f"{settled * 1e6:.3f}"))
        print(f"{prefix}_tail_swing_mv = {relock['swing_v'] * 1e3:.3f}")
        print(f"{prefix}_tail_final_v = {relock['final_v']:.4f}")
        print(f"{prefix}_stays_locked = {int(relock['stays_locked'])}")
        point = figures["lock_point"]
        print(f"{prefix}_jitter_band = {point['band']}")
        print(f"{prefix}_jitter_code = {point['code']}")
        print(f"{prefix}_jitter_ps = {point['jitter_ps']:.3f}")
    print(f"{corner}_modes_cpu_s = {result['cpu_s']:.0f}")


# Table

def verdict(value, limits):
    """'met' or 'missed' against (min, max), either of which may be None."""
    low, high = limits
    if value is None or not math.isfinite(value):
        raise ModesFailed(f"no figure to judge ({value!r})")
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def margin(value, limits):
    """Distance to the nearer limit, negative when the value is outside."""
    low, high = limits
    distances = [value - low if low is not None else math.inf, high - value if high is not None else math.inf]
    return min(distances)


def worst(values, limits):
    """The value nearest to or furthest beyond its limits."""
    values = list(values)
    if not values:
        raise ModesFailed("no values to pick the worst of")
    return min(values, key=lambda value: margin(value, limits))


def limit_text(limits, unit):
    low, high = limits
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    if low is not None:
        return f"at least {low:g} {unit}"
    return f"at most {high:g} {unit}"


def cell(value, limits, digits):
    text = f"{value:.{digits}f}"
    return text if verdict(value, limits) == "met" else f"**{text} missed**"


ROWS = (
    ("bandwidth at N = 12 (MHz)", "bandwidth", "MHz", 2, lambda mode: mode["n"]["12"]["bandwidth_mhz"]),
    ("bandwidth at N = 16 (MHz)", "bandwidth", "MHz", 2, lambda mode: mode["n"]["16"]["bandwidth_mhz"]),
    ("phase margin at N = 12 (deg)", "phase_margin", "deg", 1, lambda mode: mode["n"]["12"]["phase_margin_deg"]),
    ("phase margin at N = 16 (deg)", "phase_margin", "deg", 1, lambda mode: mode["n"]["16"]["phase_margin_deg"]),
    ("relock, N = 12 to 16, write to `locked` (us)", "relock", "us", 3,
     lambda mode: mode["relock"]["relock_us"]),
    ("jitter at N = 14, estimate (ps rms)", "jitter", "ps", 3, lambda mode: mode["lock_point"]["jitter_ps"]),
)


def check_results(results):
    corners = [result.get("corner") for result in results]
    if len(set(corners)) != len(corners):
        raise ModesFailed(f"a corner appears twice in {corners}")
    for result in results:
        for mode in MODES:
            if mode not in result.get("modes", {}):
                raise ModesFailed(f"{result.get('corner')}: no figures of mode {mode}")
            relock = result["modes"][mode]["relock"]
            if not relock["still"] or not relock["stays_locked"]:
                raise ModesFailed(f"{result['corner']}, mode {mode}: the relock's tail is still moving "
                                  f"({relock['swing_v'] * 1e3:.2f} mV over the last {TAIL_WINDOW_CYCLES} cycles) or "
                                  "lost lock, so its lock time is no result")


def figures_table(results):
    """One markdown table: a row a figure with its limit, columns of corner and mode, and the worst of each mode."""
    check_results(results)
    columns = [(result, mode) for result in results for mode in MODES]
    header = ["Figure", "Limit"] + [f"{result['corner']} {mode}" for result, mode in columns] \
        + [f"worst {mode}" for mode in MODES]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for label, limit, unit, digits, read in ROWS:
        limits = LIMITS[limit]
        values = {(result["corner"], mode): read(result["modes"][mode]) for result, mode in columns}
        cells = [cell(values[(result["corner"], mode)], limits, digits) for result, mode in columns]
        cells += [cell(worst([values[(result["corner"], mode)] for result in results], limits), limits, digits)
                  for mode in MODES]
        lines.append("| " + " | ".join([label, limit_text(limits, unit)] + cells) + " |")
    return "\n".join(lines)


def microseconds(seconds):
    return "not settled" if seconds is None else f"{seconds * 1e6:.3f}"


def points_table(results):
    """Bands and codes of each run, the relock's tail and the CPU time."""
    columns = [(result, mode) for result in results for mode in MODES]
    header = ["", *[f"{result['corner']} {mode}" for result, mode in columns]]
    rows = []
    for n in BANDWIDTH_N:
        rows.append((f"band, code at N = {n}", [f"{result['modes'][mode]['n'][str(n)]['band']}, "
                                                f"{result['modes'][mode]['n'][str(n)]['code']}"
                                                for result, mode in columns]))
    rows.append((f"band, code at N = {jitter.N_LOCK}", [f"{result['modes'][mode]['lock_point']['band']}, "
                                                       f"{result['modes'][mode]['lock_point']['code']}"
                                                       for result, mode in columns]))
    rows.append(("crossover at N = 12, 16 (MHz)",
                 [", ".join(f"{result['modes'][mode]['n'][str(n)]['crossover_mhz']:.2f}" for n in BANDWIDTH_N)
                  for result, mode in columns]))
    rows.append(("vctrl within 1 mV of its end, from the write (us)",
                 [microseconds(result["modes"][mode]["relock"]["settled_s"]) for result, mode in columns]))
    rows.append(("vctrl swing over the last 100 cycles of the tail (mV)",
                 [f"{result['modes'][mode]['relock']['swing_v'] * 1e3:.3f}" for result, mode in columns]))
    rows.append(("vctrl at the end of the tail, and the model's lock point (V)",
                 [f"{result['modes'][mode]['relock']['final_v']:.4f}, "
                  f"{result['modes'][mode]['relock']['lock_vctrl_v']:.4f}" for result, mode in columns]))
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join([label, *cells]) + " |" for label, cells in rows]
    return "\n".join(lines)


def misses(results):
    """A sentence for each missed figure of a mode, naming the corners and values."""
    found = []
    for label, limit, unit, digits, read in ROWS:
        for mode in MODES:
            missed = [f"{result['corner']} ({read(result['modes'][mode]):.{digits}f} {unit})" for result in results
                      if verdict(read(result["modes"][mode]), LIMITS[limit]) == "missed"]
            if missed:
                corners = missed[0] if len(missed) == 1 else ", ".join(missed[:-1]) + " and " + missed[-1]
                found.append(f"Mode {mode} misses the {label.split(' (')[0]} ({limit_text(LIMITS[limit], unit)}) "
                             f"at {corners}.")
    return found


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    changed = [line for line in changed if line.strip() and not line.endswith("doc/modes.md")]
    return f"{head} with local changes" if changed else head


def revision_of(results):
    """The one commit that every corner's figures were measured at."""
    commits = {result.get("commit") for result in results}
    if len(commits) != 1 or None in commits:
        raise ModesFailed(f"the corners were measured at commits {sorted(map(str, commits))}, not at one")
    return commits.pop()


def settled_before_lock(results):
    """Whether vctrl is within the settling band of its end before locked rises, in every run."""
    return all(relock["settled_s"] is not None and relock["settled_s"] * 1e6 < relock["relock_us"]
               for relock in (result["modes"][mode]["relock"] for result in results for mode in MODES))


def reflow(text, width=116):
    """Fill every prose paragraph of a page to width, leaving headings, tables and comments as they are."""
    blocks = []
    for block in text.strip("\n").split("\n\n"):
        if block.startswith(("|", "#", "<!--")):
            blocks.append(block)
        else:
            blocks.append(textwrap.fill(" ".join(block.split()), width=width))
    return "\n\n".join(blocks) + "\n"


def document(results, command):
    revision = revision_of(results)
    corners = ", ".join(result["corner"] for result in results)
    runs = "\n".join(f"| {result['corner']} | `{result['run']}` | {result['bench']['cpu_s']:.0f} | "
                     f"{result['cpu_s']:.0f} |" for result in results)
    missed = misses(results)
    summary = " ".join(missed) if missed else "Both modes meet every limit at every corner."
    if any(sentence.startswith("Mode fixed misses the bandwidth") for sentence in missed):
        summary += (" The fixed code leaves the bandwidth to follow Kvco and N. Kvco at the lock point spreads about "
                    "3.5 times over the corners on the built regulator, and its two rows stay unmet and out of reach "
                    "(`doc/records/kvco_threshold_reference.md`). The gain calibration carries that spread, and the "
                    "fixed mode's misses above come from it.")
    summary += (" A missed figure is in bold. The worst column of a mode gives the corner with the least margin to "
                "the limit.")
    gains = sorted(result["modes"]["cal"]["relock"]["relock_us"] - result["modes"]["fixed"]["relock"]["relock_us"]
                   for result in results)
    low, high = f"{gains[0]:.2f}", f"{gains[-1]:.2f}"
    sooner = f"{low} us" if low == high else f"{low} to {high} us"
    if settled_before_lock(results):
        settling = (f"In every run vctrl is within {SETTLE_BAND_V * 1e3:g} mV of its final level before `locked` "
                    "rises, so no lock time is read off a moving transient.")
    else:
        settling = (f"In some runs vctrl is still more than {SETTLE_BAND_V * 1e3:g} mV from its final level when "
                    "`locked` rises (see the table below).")
    return reflow(f"""<!-- Generated by `{command}` (noscal7/modes.py). Edit the generator, not this page. -->
# Calibration modes

The controller sets the pump code in one of two modes. In mode cal it runs the two-point gain estimate and sets
the code so that Icp·R1·Kvco follows N, and in mode fixed it loads `fixed_code` from its register (24 after
reset). Both modes run the same band search. This page measures both at every corner with the controller RTL in
Icarus, closed around the loop model characterised from the schematic at that corner.

This file is generated by `{command}` at commit {revision}, which runs the model bench at {corners}
(`signoff sim signoff/noscal7.toml model --corner C --at wire_scale=1.0`) and then `python3 -m noscal7.modes`
on its parameters. Every figure comes from the model, none from a transistor run.

## Figures

{figures_table(results)}

{summary}

The bandwidth is the model bench's swept -3 dB of the closed loop at the band and code that the calibration at
that N left, and the phase margin is `model.phase_margin` of the linearised loop there. The sign-off rows hold the
cal mode's bandwidth (`bandwidth_n12`, `bandwidth_n16`) and the fixed mode's phase margin (`phase_margin_fixed`),
and the other two are given for comparison. Mode cal gives back the model bench's `bw_n12_mhz`, `bw_n16_mhz`,
`relock_us` and `jitter_ps`, and mode fixed its `pm_fixed_deg`, to their last printed digit, or the page is not
made.

The relock is the model bench's relock row run in each mode. The loop locks at N = 12 from a cold start, N = 16 is
written, and the time runs from the clk_ref edge that takes the write to the rise of `locked`. The loop then runs
for {TAIL_CYCLES} more reference cycles, and a lock time is only quoted when `locked` stays high and vctrl moves
less than {TAIL_STILL_V * 1e3:g} mV peak to peak over the last {TAIL_WINDOW_CYCLES} cycles. {settling} Mode fixed
leaves out the gain calibration and the code division, about 313 reference cycles or 1.25 us, and here it relocks
{sooner} sooner than mode cal.

The jitter is an estimate from `.noise` and the ring ISF, made the way the model bench makes its jitter row, at
the band and code that each mode leaves at N = 14. The ring, LDO and edge-driver noise are the model bench's own
measurements at that band, read back from its `jitter/` folder and its log. The filter and pump decks depend on
the code, so they are run again at each mode's code, and at the cal code they must give back the bench's spectra
within {RERUN_TOLERANCE * 100:g}%. The cal mode's estimate is checked against the bench's `jitter_ps`.

## Lock points and the relock's tail

{points_table(results)}

## Runs

| Corner | Model bench run | Model bench CPU (s) | Both modes CPU (s) |
|---|---|---|---|
{runs}
""")


# Command line

def read_results(paths):
    results = []
    for path in paths:
        try:
            result = json.loads(Path(path).read_text())
        except OSError as error:
            raise ModesFailed(f"no result {path}: {error.strerror}") from None
        except ValueError as error:
            raise ModesFailed(f"garbled result {path}: {error}") from None
        if not isinstance(result, dict) or "corner" not in result or "modes" not in result:
            raise ModesFailed(f"garbled result {path}: not the figures of one corner")
        results.append(result)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noscal7.modes",
                                     description="mode cal against mode fixed around the model of each corner")
    commands = parser.add_subparsers(dest="command", required=True)
    measure = commands.add_parser("measure", help="both modes at one corner, from the model bench's run")
    measure.add_argument("--corner", required=True, choices=CORNERS)
    measure.add_argument("--run", required=True, help="the model bench's run folder of that corner")
    measure.add_argument("--folder", required=True, help="folder for the controller runs and decks")
    measure.add_argument("--out", required=True, help="figures of the corner (JSON)")
    table = commands.add_parser("table", help="the page of every corner's figures")
    table.add_argument("results", nargs="+")
    table.add_argument("--out", required=True)
    table.add_argument("--command", default="make modes")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "measure":
            result = measure_corner(arguments.corner, arguments.run, arguments.folder)
            print_corner(result)
            Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.out).write_text(json.dumps(result, indent=1) + "\n")
            return 0
        results = read_results(arguments.results)
        text = document(results, arguments.command)
    except (ModesFailed, controller.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(figures_table(results))
    for line in misses(results):
        print(line)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
