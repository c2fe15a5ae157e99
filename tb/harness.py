"""The controller in Icarus, closed around the loop model one reference period at a time."""

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from noscal7 import model
from noscal7.controller import CTRL_AUTO_RELOCK, CTRL_MODE_FIXED, OUTPUTS, REGISTERS

PERIOD_PS = 4000
RELEASE_CYCLES = 3

# controller output -> LoopModel attribute
CONTROLS = {
    "band": "band",
    "pump_code": "code",
    "n_div": "n",
    "hold": "hold",
    "ovr_en": "ovr_en",
    "ovr_up": "ovr_up",
    "ck_en": "ck_en",
    "azs": "azs",
    "azh": "azh",
}


def value_of(signal):
    """Integer value of a port, or None while any bit is X or Z."""
    value = signal.value
    if not value.is_resolvable:
        return None
    return int(value)


class Harness:
    def __init__(self, dut, parameters, *, cold=True, offset_s=0.0):
        self.dut = dut
        self.parameters = parameters
        self.cold = cold
        self.offset_ps = round(offset_s * 1e12)
        if not 0 <= self.offset_ps < PERIOD_PS:
            raise ValueError(f"analog offset {offset_s} s is outside one reference period")
        self.loop = None
        self.start_ps = None
        self.origin_ps = None
        self.release_s = None
        self.outputs = {}
        self.rows = []
        self.unknown = []
        self.toggles = []
        self.reference = []
        self.vctrl = []
        self.c1 = []
        self.status_idle = True
        self.tasks = []
        self.error = None

    # Time bases: case time starts at the first clk_ref edge of the case, model time at that edge plus the offset.
    # The model takes the controls sampled at each edge from its own time of that edge, so the analog side, fcnt
    # included, lags clk_ref by the offset as a clock tree would make it.

    def now_s(self):
        return (get_sim_time("ps") - self.start_ps) * 1e-12

    def model_to_sim_ps(self, t):
        return self.origin_ps + int(round(t * 1e12))

    def model_to_case_s(self, t):
        return t + self.offset_ps * 1e-12

    def case_to_model_s(self, t):
        return t - self.offset_ps * 1e-12

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fcnt.value = 0
        dut.reg_we.value = 0
        dut.reg_wdata.value = 0
        dut.reg_addr.value = REGISTERS["status"]
        self.tasks.append(Clock(dut.clk_ref, PERIOD_PS, unit="ps").start())
        await RisingEdge(dut.clk_ref)

        self.start_ps = get_sim_time("ps")
        self.origin_ps = self.start_ps + self.offset_ps
        if self.cold:
            self.loop = model.LoopModel.cold_start(self.parameters)
        else:
            self.loop = model.LoopModel(self.parameters)
        self.tasks.append(cocotb.start_soon(self._run()))

    def stop(self):
        """Stop the clock, the model and fcnt, so that another harness can take the controller."""
        for task in self.tasks:
            if not task.done():
                task.cancel()
        self.tasks = []

    async def _run(self):
        # A model error stops the stepping and is raised in the case at its next clock edge, so that the case
        # fails with the model's message instead of the whole test being torn down.
        while True:
            await ReadOnly()
            try:
                self._step()
            except Exception as error:
                self.error = error
                return
            await RisingEdge(self.dut.clk_ref)

    async def edge(self):
        await RisingEdge(self.dut.clk_ref)
        if self.error is not None:
            raise RuntimeError(f"the loop model stopped: {type(self.error).__name__}: {self.error}")

    def sample(self):
        outputs = {name: value_of(getattr(self.dut, name)) for name in OUTPUTS}
        outputs["status"] = value_of(self.dut.reg_rdata) if self.status_idle else self.outputs.get("status")
        return outputs

    def _step(self):
        now_ps = get_sim_time("ps")
        outputs = self.sample()
        self.outputs = outputs
        time_s = (now_ps - self.start_ps) * 1e-12

        # record
        unknown = [name for name in OUTPUTS if outputs[name] is None]
        if unknown:
            self.unknown.append((time_s, unknown))
        row = [time_s] + [outputs[name] for name in OUTPUTS] + [outputs["status"]]
        if not self.rows or self.rows[-1][1:] != row[1:]:
            self.rows.append(row)

        # controls, holding the last known value of an unknown output
        for port, attribute in CONTROLS.items():
            if outputs[port] is not None:
                setattr(self.loop, attribute, outputs[port])

        stop = (now_ps + PERIOD_PS - self.start_ps) * 1e-12
        trace = self.loop.advance(stop)
        self.reference.extend(trace.reference)
        self.vctrl.extend(trace.vctrl)
        self.c1.extend(trace.c1)

        toggles = np.asarray(trace.fcnt, dtype=float)
        if len(toggles):
            first = len(self.toggles)
            self.toggles.extend(toggles)
            self.tasks = [task for task in self.tasks if not task.done()]
            self.tasks.append(cocotb.start_soon(self._drive_fcnt(toggles, first)))

    async def _drive_fcnt(self, toggles, first):
        for index, t in enumerate(toggles, first):
            target = self.model_to_sim_ps(t)
            now = get_sim_time("ps")
            await Timer(max(target - now, 1), unit="ps")
            # even toggles rise, because fcnt starts low
            self.dut.fcnt.value = 1 - index % 2

    # Reset and register port

    async def reset(self, cycles):
        """Hold reset for a number of cycles, release it, and return once the controller takes writes."""
        await self.cycles(cycles)
        await FallingEdge(self.dut.clk_ref)
        self.dut.rst_n.value = 1
        self.release_s = self.now_s()

        # The reset release passes two synchroniser stages, and writes before it are lost.
        await self.cycles(RELEASE_CYCLES)

    async def write(self, name, value):
        """Write a register; returns the case time of the clk_ref edge that takes it."""
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        self.status_idle = False
        dut.reg_addr.value = REGISTERS[name]
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await RisingEdge(dut.clk_ref)
        taken = self.now_s()
        await FallingEdge(dut.clk_ref)
        dut.reg_we.value = 0
        dut.reg_addr.value = REGISTERS["status"]
        await RisingEdge(dut.clk_ref)
        self.status_idle = True
        return taken

    async def read(self, name):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        self.status_idle = False
        dut.reg_addr.value = REGISTERS[name]
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        value = value_of(dut.reg_rdata)
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = REGISTERS["status"]
        await RisingEdge(dut.clk_ref)
        self.status_idle = True
        if value is None:
            raise RuntimeError(f"register {name} reads X or Z")
        return value

    async def wait_until(self, condition, cycles):
        """Case time of the first clk_ref edge at which condition(outputs) holds, or None."""
        for _ in range(cycles):
            await self.edge()
            await ReadOnly()
            if condition(self.sample()):
                return self.now_s()
        return None

    async def cycles(self, count):
        for _ in range(count):
            await self.edge()

    # Record

    def record(self):
        return {
            "columns": ["time_s", *OUTPUTS, "status"],
            "rows": self.rows,
            "release_s": self.release_s,
            "offset_s": self.offset_ps * 1e-12,
            "unknown": self.unknown,
        }

    def waveform(self):
        """vctrl and the C1 node at each reference edge, against case time."""
        return {"time_s": [self.model_to_case_s(t) for t in self.reference],
                "vctrl": [float(v) for v in self.vctrl], "c1": [float(v) for v in self.c1]}

    def frequency(self, start_s, stop_s):
        """Mean VCO frequency from the fcnt toggles between two case times."""
        toggles = np.array([self.model_to_case_s(t) for t in self.toggles])
        inside = toggles[(toggles >= start_s) & (toggles <= stop_s)]
        if len(inside) < 3:
            raise ValueError(f"only {len(inside)} fcnt toggles between {start_s} and {stop_s} s")
        return 8.0 * (len(inside) - 1) / (inside[-1] - inside[0])


# window length in reference cycles -> kind of count
WINDOW_KINDS = {32: "search", 64: "check", 128: "gain"}
SNAPSHOT_MODULO = 1024


class CountLog:
    """Every count the fcnt counter returns, with the clk_ref edges of its window.

    The counts and their strobes are read on the controller's own nets, where it takes them from the counter, so a
    fault on the way in shows. The window edges and requests are read inside the counter. windows holds (cycles,
    start_s, stop_s, count) for each windowed count, whose enable rose at start_s and fell at stop_s. tracks holds
    one list for each release of the loop, starting with (enable_s, 0) and followed by (request_s, count) for each
    valid snapshot, the count being modulo the counter's 1024. invalid counts the snapshots that came back empty.
    """

    def __init__(self, harness):
        self.harness = harness
        self.windows = []
        self.tracks = []
        self.invalid = 0

    def start(self):
        self.harness.tasks.append(cocotb.start_soon(self._run()))
        return self

    async def _run(self):
        dut = self.harness.dut
        counter = dut.counter
        enable_last = 0
        request_last = value_of(counter.request)
        opened = closed = requested = None
        while True:
            await RisingEdge(dut.clk_ref)
            await ReadOnly()
            now = self.harness.now_s()
            enable = value_of(counter.enable)
            request = value_of(counter.request)

            # window edges
            if enable and not enable_last:
                opened = (now, value_of(counter.track))
                if opened[1]:
                    self.tracks.append([(now, 0)])
            if not enable and enable_last and opened is not None and not opened[1]:
                closed = (opened[0], now)
            enable_last = enable

            # counts returned
            if value_of(dut.measure_done) and closed is not None:
                cycles = int(round((closed[1] - closed[0]) * 1e12 / PERIOD_PS))
                self.windows.append((cycles, closed[0], closed[1], value_of(dut.measure_count)))
                closed = None
            if request != request_last:
                requested = now
            request_last = request
            if value_of(dut.sample_done):
                if value_of(dut.sample_valid) and requested is not None and self.tracks:
                    self.tracks[-1].append((requested, value_of(dut.sample_count)))
                else:
                    self.invalid += 1
                requested = None

    def errors(self):
        """Each count less f T / 8, by kind (search, check, gain, lock), with f the mean frequency of the harness's
        fcnt toggles over its window of T; and the number of odd counts."""
        errors = {kind: [] for kind in (*WINDOW_KINDS.values(), "lock")}
        odd = 0
        for length, start, stop, count in self.windows:
            if length not in WINDOW_KINDS:
                raise ValueError(f"a count window of {length} cycles")
            errors[WINDOW_KINDS[length]].append(count - self.harness.frequency(start, stop) * (stop - start) / 8)
            odd += count % 2

        # The snapshots are running totals, so each lock window is the difference of two of them.
        for track in self.tracks:
            for (start, first), (stop, last) in zip(track, track[1:]):
                count = (last - first) % SNAPSHOT_MODULO
                errors["lock"].append(count - self.harness.frequency(start, stop) * (stop - start) / 8)
                odd += count % 2
        return errors, odd


# Sequences shared by the bench and the jobs

RAMP_CYCLES = 250
LOCK_TIMEOUT_CYCLES = 3000


async def bring_up(harness, n, mode, ramp_cycles=RAMP_CYCLES, auto_relock=False):
    """Supply ramp with reset asserted, then mode and N; returns the case time of the N write."""
    await harness.start()
    await harness.reset(ramp_cycles)
    ctrl = (CTRL_MODE_FIXED if mode == "fixed" else 0) | (CTRL_AUTO_RELOCK if auto_relock else 0)
    await harness.write("ctrl", ctrl)
    return await harness.write("n_div", n)


async def wait_locked(harness, cycles=LOCK_TIMEOUT_CYCLES):
    return await harness.wait_until(lambda outputs: outputs["locked"] == 1, cycles)


async def settings(harness):
    return {name: await harness.read(name) for name in ("band", "pump_code", "gain_count", "status")}
