"""Calibration and relock runs for noscal7.controller, set up through the environment."""

import json
import os
import traceback
from pathlib import Path

import cocotb

from noscal7 import model
from noscal7.controller import phases
from tb.harness import Harness, bring_up, settings, wait_locked


def load_job():
    job = json.loads(Path(os.environ["NOSCAL7_JOB"]).read_text())
    parameters = model.Parameters.from_json(os.environ["NOSCAL7_PARAMETERS"])
    return job, parameters


def write_result(job, result):
    Path(job["result"]).write_text(json.dumps(result))


async def run_and_write(dut, body):
    job, parameters = load_job()
    try:
        result = await body(dut, job, parameters)
    except Exception as error:
        # The result file carries the error, and noscal7.controller raises it.
        dut._log.error(traceback.format_exc())
        write_result(job, {"error": f"{type(error).__name__}: {error}"})
        return
    write_result(job, result)


async def calibrate(dut, job, parameters):
    harness = Harness(dut, parameters, cold=job.get("cold", True), offset_s=job.get("offset_s", 0.0))
    await bring_up(harness, job["n"], job["mode"], fraction=job.get("fraction"))
    locked_s = await wait_locked(harness)
    registers = await settings(harness)
    record = harness.record()
    return {
        "n": job["n"],
        "mode": job["mode"],
        "fraction": job.get("fraction"),
        "modulus_checked": harness.checked,
        "band": registers["band"],
        "d": registers["gain_count"] if job["mode"] == "cal" else None,
        "code": registers["pump_code"],
        "status": registers["status"],
        "cal_fail": bool(harness.outputs["cal_fail"]),
        "locked": locked_s is not None,
        "lock_time_s": None if locked_s is None else locked_s - harness.release_s,
        "release_s": harness.release_s,
        "phases": phases(record),
        "record": record,
        "waveform": harness.waveform(),
    }


async def change_n(dut, job, parameters):
    mode = job.get("mode", "cal")
    harness = Harness(dut, parameters)
    await bring_up(harness, job["n_from"], mode, fraction=job.get("fraction"))
    first_lock = await wait_locked(harness)
    if first_lock is None:
        raise RuntimeError(f"no lock at N = {job['n_from']} to start the relock from")
    await harness.cycles(job.get("lock_cycles", 16))

    written = await harness.write("n_div", job["n_to"])
    left = await harness.wait_until(lambda outputs: outputs["locked"] == 0, 64)
    if left is None:
        raise RuntimeError(f"locked stayed high after N = {job['n_to']} was written")
    locked_s = await wait_locked(harness)
    registers = await settings(harness)

    # the loop keeps running after the reads, so that the record shows whether it has settled
    await harness.cycles(job.get("tail_cycles", 0))
    record = harness.record()
    sequence = phases(record)
    current = [entry for entry in sequence if entry["start_s"] <= written][-1:]
    after = [dict(entry, start_s=max(entry["start_s"] - written, 0.0)) for entry in current]
    after += [dict(entry, start_s=entry["start_s"] - written) for entry in sequence if entry["start_s"] > written]
    return {
        "n_from": job["n_from"],
        "n_to": job["n_to"],
        "mode": mode,
        "fraction": job.get("fraction"),
        "modulus_checked": harness.checked,
        "relock_s": None if locked_s is None else locked_s - written,
        "locked_s": locked_s,
        "first_lock_s": first_lock - harness.release_s,
        "band": registers["band"],
        "d": registers["gain_count"] if mode == "cal" else None,
        "code": registers["pump_code"],
        "cal_fail": bool(harness.outputs["cal_fail"]),
        "phases": after,
        "write_s": written,
        "record": record,
        "waveform": harness.waveform(),
    }


@cocotb.test()
async def calibration(dut):
    await run_and_write(dut, calibrate)


@cocotb.test()
async def relock(dut):
    await run_and_write(dut, change_n)
