"""The controller RTL in Icarus around the loop model: calibration, relock and their records."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TOP = "noscal7_ctrl"

OUTPUTS = ("band", "pump_code", "n_div", "hold", "ovr_en", "ovr_up", "ck_en", "azs", "azh", "locked", "lol",
           "cal_fail", "frac_mode")

REGISTERS = {
    "ctrl": 0x0,
    "n_div": 0x1,
    "fixed_code": 0x2,
    "test_code": 0x3,
    "k_target": 0x4,
    "band_override": 0x5,
    "frac_lo": 0x6,
    "frac_hi": 0x7,
    "status": 0x8,
    "band": 0x9,
    "pump_code": 0xA,
    "gain_count": 0xB,
    "k_frac": 0xC,
}

# ctrl and status fields
CTRL_START = 0x01
CTRL_MODE_FIXED = 0x02
CTRL_AUTO_RELOCK = 0x04
CTRL_FRAC_EN = 0x08
STATUS_LOL = 0x02
STATUS_FRAC_MODE = 0x08
STATUS_PHASES = ("wait", "search", "check", "gain", "divide", "released")

MODES = ("cal", "fixed")
FRACTION_BITS = 16
FREQUENCIES = np.logspace(5, 9, 401)
F_REF = 250e6


class SimulationError(RuntimeError):
    pass


# Record of a run

def phase_of(outputs):
    """Sequencer phase from the status register's phase field where it was read, else from the outputs alone."""
    if any(outputs.get(name) is None for name in OUTPUTS):
        return "unknown"
    if not outputs["ck_en"]:
        return "reset"
    status = outputs.get("status")
    if status is not None:
        field = (status >> 4) & 0x7
        if field >= len(STATUS_PHASES):
            return "unknown"
        name = STATUS_PHASES[field]
        if name == "gain":
            return "gain_up" if outputs["ovr_up"] else "gain_down"
        if name == "released":
            return "locked" if outputs["locked"] else "acquire"
        return name
    if outputs["hold"] and outputs["ovr_en"]:
        if outputs["pump_code"] == 0:
            return "search"
        return "gain_up" if outputs["ovr_up"] else "gain_down"
    if not outputs["hold"] and not outputs["ovr_en"]:
        return "locked" if outputs["locked"] else "acquire"
    return "other"


def phases(record):
    """Phases of a run's record, each with the case time at which it starts, in order."""
    try:
        columns = record["columns"]
        rows = record["rows"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"record has no columns or rows ({error!r})") from None
    sequence = []
    for row in rows:
        if len(row) != len(columns):
            raise ValueError(f"record row {row!r} does not match columns {columns!r}")
        name = phase_of(dict(zip(columns, row)))
        if not sequence or sequence[-1]["phase"] != name:
            sequence.append({"phase": name, "start_s": row[0]})
    return sequence


def first_phase(sequence, name, after=0.0):
    """Start of the first phase called name at or after a case time, or None."""
    for entry in sequence:
        if entry["phase"] == name and entry["start_s"] >= after:
            return entry["start_s"]
    return None


def _columns(record, names):
    try:
        columns = record["columns"]
        rows = record["rows"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"record has no columns or rows ({error!r})") from None
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"record has no column {', '.join(missing)}")
    indices = [columns.index(name) for name in ("time_s", *names)]
    for row in rows:
        if len(row) != len(columns):
            raise ValueError(f"record row {row!r} does not match columns {columns!r}")
    return [[row[index] for index in indices] for row in rows]


# Auto-zero of the vcm buffer

AUTOZERO_STATES = {(0, 0): "track", (1, 0): "sample", (1, 1): "overlap", (0, 1): "hold"}
AUTOZERO_ORDER = {("track", "sample"), ("sample", "overlap"), ("overlap", "hold"), ("hold", "track")}


def autozero_runs(record, period=1 / F_REF):
    """The buffer's states in a record as (state, start_s, cycles), cycles None for the last, which is open."""
    runs = []
    for time_s, azs, azh in _columns(record, ("azs", "azh")):
        state = AUTOZERO_STATES.get((azs, azh), "unknown")
        if not runs or runs[-1][0] != state:
            runs.append([state, time_s, None])
    for run, following in zip(runs, runs[1:]):
        run[2] = int(round((following[1] - run[1]) / period))
    return [tuple(run) for run in runs]


def autozero_order(record):
    """Every change of state that the buffer must not see, as (from, to, time_s)."""
    runs = autozero_runs(record)
    return [(first[0], second[0], second[1]) for first, second in zip(runs, runs[1:])
            if (first[0], second[0]) not in AUTOZERO_ORDER]


def autozero_misses(record, restart_s, track_cycles, sample_cycles, period=1 / F_REF):
    """How the buffer's states from a restart at restart_s differ from the sequence: track for track_cycles, sample
    for sample_cycles, one cycle with both high, hold until `hold` opens, then track from that edge. Returns one
    sentence for each miss, none when the sequence is right."""
    runs = autozero_runs(record, period)
    current = [index for index, run in enumerate(runs) if run[1] <= restart_s + 0.5 * period]
    if not current:
        return [f"no record at {restart_s * 1e6:.3f} us"]
    index = current[-1]
    expected = [("track", track_cycles), ("sample", sample_cycles), ("overlap", 1), ("hold", None), ("track", None)]
    found = runs[index:index + len(expected)]
    misses = []
    if len(found) < len(expected):
        misses.append(f"only {' '.join(run[0] for run in found)} after the restart")
    for position, ((state, start, cycles), (name, length)) in enumerate(zip(found, expected)):
        if state != name:
            misses.append(f"{state} where {name} was due at {start * 1e6:.3f} us")
            break
        if position == 0:
            if cycles is None:
                misses.append("track to the end of the record")
                break
            cycles = int(round((found[1][1] - restart_s) / period))
        if length is not None and cycles != length:
            misses.append(f"{name} for {cycles} cycles, {length} due")

    # hold of the loop and of the buffer open on the same edge
    if len(found) == len(expected) and not misses:
        opened = [time_s for (time_s, hold), (_, previous) in zip(_columns(record, ("hold",))[1:],
                                                                  _columns(record, ("hold",)))
                  if previous == 1 and hold == 0 and time_s > found[3][1]]
        if not opened or abs(opened[0] - found[4][1]) > 0.5 * period:
            at = f"{opened[0] * 1e6:.3f} us" if opened else "never"
            misses.append(f"the buffer tracks from {found[4][1] * 1e6:.3f} us, hold opens {at}")
    return misses


def autozero_in_reset(record):
    """Record times at which azs or azh is not low while ck_en is, that is in reset."""
    return [time_s for time_s, ck_en, azs, azh in _columns(record, ("ck_en", "azs", "azh"))
            if ck_en == 0 and (azs != 0 or azh != 0)]


# Lock record

def lock_changes(record, expected=(), period=1 / F_REF, grace_cycles=64):
    """(falls of locked, rises of lol) in a record. A fall of locked within grace_cycles after one of the expected
    times, such as a write of N, is not counted."""
    rows = _columns(record, ("locked", "lol"))
    falls = rises = 0
    for (time_s, locked, lol), (_, was_locked, had_lol) in zip(rows[1:], rows):
        if was_locked == 1 and locked != 1 \
                and not any(0 <= time_s - start <= grace_cycles * period for start in expected):
            falls += 1
        if had_lol != 1 and lol == 1:
            rises += 1
    return falls, rises


def read_result(path, keys=()):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"no result from the simulation: {path} ({error.strerror})") from None
    try:
        result = json.loads(text)
    except ValueError as error:
        raise SimulationError(f"garbled result {path}: {error}") from None
    if not isinstance(result, dict):
        raise SimulationError(f"garbled result {path}: not a JSON object")
    if "error" in result:
        raise SimulationError(f"the simulation failed: {result['error']} ({path})")
    missing = [key for key in keys if key not in result]
    if missing:
        raise SimulationError(f"result {path} lacks {', '.join(missing)}")
    return result


# Simulation

def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SimulationError(f"controller RTL not found under {ROOT / 'rtl'}")
    return sources


def simulate(test_module, folder, environment, testcase=None):
    """Build the controller in folder and run cocotb tests on it; raises SimulationError if the run fails."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build_dir = folder / "sim_build"
    log = folder / "sim.log"
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    sources = rtl_sources()
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     timescale=("1ps", "1ps"), log_file=folder / "build.log")
    except (SystemExit, RuntimeError) as error:
        raise SimulationError(f"Icarus could not build {TOP} ({error}), see {folder / 'build.log'}") from None
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=folder,
                    testcase=testcase, extra_env=environment, log_file=log, seed=1,
                    results_xml=str(folder / "results.xml"))
    except (SystemExit, RuntimeError) as error:
        raise SimulationError(f"the simulation of {test_module} failed ({error}), see {log}") from None
    return log


def run_job(kind, parameters, folder, keys, **settings):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / "parameters.json"
    job_file = folder / "job.json"
    result_file = folder / "result.json"
    result_file.unlink(missing_ok=True)
    parameters.to_json(parameter_file)
    job_file.write_text(json.dumps({"kind": kind, "result": str(result_file), **settings}))
    simulate("tb.jobs", folder, {"NOSCAL7_PARAMETERS": str(parameter_file), "NOSCAL7_JOB": str(job_file)},
             testcase=kind)
    return read_result(result_file, keys)


def check_setting(parameters, n, fraction):
    """N and the fraction as a run takes them. A fraction of None is integer mode, where N is 12 to 16. With a
    fraction N is 12 to 15, or 16 with a fraction of 0, and the parameters must hold R1 of fractional mode."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)):
        raise ValueError(f"N must be an integer, not {n!r}")
    if fraction is None:
        if not 12 <= n <= 16:
            raise ValueError(f"N must be 12 to 16, not {n}")
        return
    if isinstance(fraction, bool) or not isinstance(fraction, (int, np.integer)):
        raise ValueError(f"the fraction is the 16-bit register value, an integer, not {fraction!r}")
    if not 0 <= fraction < 1 << FRACTION_BITS:
        raise ValueError(f"fraction {fraction} is outside the 16-bit register, 0 to {(1 << FRACTION_BITS) - 1}")
    if not 12 <= n <= (16 if fraction == 0 else 15):
        raise ValueError(f"N must be 12 to 15 with a fraction (16 only with a fraction of 0), not {n}")
    if not parameters.r1_frac > 0:
        raise ValueError("fractional mode needs r1_frac, which the parameters do not hold")


def run_calibration(parameters, n, mode, folder, offset_s=0.0, cold=True, fraction=None):
    """Start from power-up (or from vcm with cold=False), calibrate in mode cal or fixed at N, and lock.

    A fraction F (0 to 65535) writes frac_lo, frac_hi and frac_en before N, so the loop locks in fractional mode at
    N + F / 2^16; None leaves integer mode. Returns band, d (gain_count, None in fixed mode), code, cal_fail,
    locked, lock_time_s (from reset release to locked, None when the loop did not lock), phases and the record of
    the run.
    """
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    check_setting(parameters, n, fraction)
    keys = ("band", "d", "code", "cal_fail", "locked", "lock_time_s", "phases")
    settings = {} if fraction is None else {"fraction": int(fraction)}
    return run_job("calibration", parameters, folder, keys, n=n, mode=mode, offset_s=offset_s, cold=cold,
                   **settings)


def run_relock(parameters, folder, n_from=12, n_to=16, mode="cal", tail_cycles=0, lock_cycles=16, fraction=None):
    """Lock at n_from in mode cal or fixed, stay locked for lock_cycles, write n_to and time the relock.

    A fraction F sets fractional mode before the first lock, as in run_calibration, and both locks then run at
    their N plus F / 2^16. Returns relock_s (from the clk_ref edge that takes the write to locked, None when it did
    not relock), phases with their times from that edge, and band, d, code and cal_fail after the relock. The loop
    runs on for tail_cycles after the registers are read, and the record and waveform include that tail.
    """
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    if fraction is not None:
        check_setting(parameters, n_from, fraction)
        check_setting(parameters, n_to, fraction)
    keys = ("relock_s", "phases", "band", "d", "code", "cal_fail")
    settings = {} if fraction is None else {"fraction": int(fraction)}
    return run_job("relock", parameters, folder, keys, n_from=n_from, n_to=n_to, mode=mode,
                   tail_cycles=tail_cycles, lock_cycles=lock_cycles, **settings)


# Figures

def count_for(frequency, cycles, f_ref=F_REF):
    """Count of both edges of f/16 over a window of reference cycles."""
    return frequency * cycles / (8 * f_ref)


def ideal_code(test_code, k_target, n, d):
    """Pump code from an exact gain difference d; k_target has four fractional bits."""
    return test_code * k_target * n / (16.0 * d)


def n_sixteenths(n, fraction=0):
    """N + F / 2^16 in sixteenths, rounded half up, as the controller takes it for the gain code."""
    return ((n << FRACTION_BITS) + fraction + (1 << 11)) >> 12


def code_from_count(test_code, k, sixteenths, d):
    """The controller's code from its own count D: round(test_code k N / (16 D)) with N in sixteenths, rounded
    half up as its divider does it. test_code is the code the pump ran at."""
    if d <= 0:
        raise ValueError(f"no code from a gain count of {d}")
    quotient = (test_code * k * sixteenths) // 16 // (8 * d)
    return (quotient + 1) // 2


def search_band(counts, n, fraction=0):
    """The band that the search takes from its five trial counts, MSB first, against 4 (N + F / 2^16): a bit is
    kept when its count is above the target, and the nearer of the last kept and rejected trials wins."""
    if len(counts) != 5:
        raise ValueError(f"the search makes 5 trials, not {len(counts)}")
    target = (n << FRACTION_BITS) + fraction  # 4N in units of 2^-14
    band, kept, rejected = 16, None, None
    for bit, count in zip(range(4, -1, -1), counts):
        if count << 14 > target:
            kept = count
        else:
            band &= ~(1 << bit)
            rejected = count
        if bit:
            band |= 1 << (bit - 1)
    if kept is not None and rejected is not None and target - (rejected << 14) < (kept << 14) - target:
        band += 1
    return band


def closed_loop_db(open_loop):
    open_loop = np.asarray(open_loop)
    return 20 * np.log10(np.abs(open_loop / (1 + open_loop)))


def linear_bandwidth(parameters, band, code, n):
    """-3 dB bandwidth of the linearised loop at the lock point."""
    from noscal7 import model

    gain = model.open_loop_gain(parameters, band, code, n, FREQUENCIES)
    return model.bandwidth_3db(FREQUENCIES, closed_loop_db(gain))


def time_domain_bandwidth(parameters, band, code, n):
    """-3 dB bandwidth from the model's swept phase modulation of the reference."""
    from noscal7 import model

    gain_db = model.closed_loop_response(parameters, band, code, n)
    return model.bandwidth_3db(model.DEFAULT_FREQUENCIES, gain_db)


def load_parameters(path):
    from noscal7 import model

    if path is None:
        return model.design_point()
    return model.Parameters.from_json(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noscal7.controller",
                                     description="calibrate and lock the controller around the loop model")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--mode", choices=MODES, default="cal")
    parser.add_argument("--parameters", help="model parameters (JSON); the design point when omitted")
    parser.add_argument("--folder", help="run folder (default: build/cal/nN_MODE)")
    arguments = parser.parse_args(argv)

    try:
        parameters = load_parameters(arguments.parameters)
    except ValueError as error:
        parser.error(str(error))
    folder = arguments.folder or ROOT / "build" / "cal" / f"n{arguments.n}_{arguments.mode}"

    try:
        result = run_calibration(parameters, arguments.n, arguments.mode, folder)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"parameters: {arguments.parameters or 'design point'}")
    print(f"band = {result['band']}")
    print(f"d = {result['d'] if result['d'] is not None else 'n/a'}")
    print(f"code = {result['code']}")
    print(f"cal_fail = {int(result['cal_fail'])}")
    if result["lock_time_s"] is None:
        print("lock_time_us = n/a (not locked)")
    else:
        print(f"lock_time_us = {result['lock_time_s'] * 1e6:.3f}")

    from noscal7 import model

    try:
        linear = linear_bandwidth(parameters, result["band"], result["code"], arguments.n)
        swept = time_domain_bandwidth(parameters, result["band"], result["code"], arguments.n)
        margin, crossover = model.phase_margin(parameters, result["band"], result["code"], arguments.n)
    except ValueError as error:
        print(f"error: no bandwidth at band {result['band']}, code {result['code']}: {error}", file=sys.stderr)
        return 1
    print(f"bandwidth_mhz = {swept / 1e6:.2f}")
    print(f"bandwidth_linear_mhz = {linear / 1e6:.2f}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    print("phases, from the start of the supply ramp (reset is released at "
          f"{result['release_s'] * 1e6:.3f} us):")
    for entry in result["phases"]:
        print(f"  {entry['start_s'] * 1e6:8.3f} us  {entry['phase']}")
    print(f"run folder: {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
