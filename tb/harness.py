"""The controller in Icarus, closed around the loop model one reference period at a time."""

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from noscal7 import mash, model
from noscal7.controller import CTRL_AUTO_RELOCK, CTRL_FRAC_EN, CTRL_MODE_FIXED, OUTPUTS, REGISTERS

PERIOD_PS = 4000
RELEASE_CYCLES = 3
FDIV_HIGH_PS = 1000

# The first fdiv edge after the run request rises takes it into the first synchroniser stage. The third edge
# steps the modulator for the first time, so the cycle from the fourth divides by N + y.
MODULATOR_LATENCY = 3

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
    "frac_mode": "frac_mode",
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

        # Fractional mode. fdiv edges are numbered from the first of the case, and moduli holds the modulus that
        # the model took for the cycle from each edge. A run of the modulator starts at check_from, the first edge
        # after the release, and divides by N + y from run_first on. runs lists the first and the end edge of
        # each run (end None while it lasts).
        self.registers = {}
        self.fdiv_ps = []
        self.fdiv_values = []
        self.moduli = []
        self.modulator = None
        self.run_n = None
        self.run_first = None
        self.check_from = None
        self.runs = []
        self.checked = 0
        self.mismatch = None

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
        dut.fdiv.value = 0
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
        self.loop.modulus = self._modulus
        self.registers = {"n_div": 16, "frac_lo": 0, "fraction": 0}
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
        if self.mismatch is not None:
            raise RuntimeError(f"n_div differs from the modulus the model used: {self.mismatch}")

    def sample(self):
        outputs = {name: value_of(getattr(self.dut, name)) for name in OUTPUTS}
        outputs["status"] = value_of(self.dut.reg_rdata) if self.status_idle else self.outputs.get("status")
        return outputs

    def _step(self):
        now_ps = get_sim_time("ps")
        previous = self.outputs
        outputs = self.sample()
        self.outputs = outputs
        time_s = (now_ps - self.start_ps) * 1e-12
        self._follow_modulator(previous, outputs, now_ps)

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

        # An fdiv edge on a clk_ref edge is driven 1 ps late, so that the controller sees it after that edge, as
        # the modulus the harness predicts assumes.
        edges = [self.model_to_sim_ps(t) for t in trace.divider]
        edges = [ps + 1 if (ps - self.start_ps) % PERIOD_PS == 0 else ps for ps in edges]
        if edges:
            first = len(self.fdiv_ps)
            self.fdiv_ps.extend(edges)
            self.tasks.append(cocotb.start_soon(self._drive_fdiv(edges, first)))

    async def _drive_fcnt(self, toggles, first):
        for index, t in enumerate(toggles, first):
            target = self.model_to_sim_ps(t)
            now = get_sim_time("ps")
            await Timer(max(target - now, 1), unit="ps")
            # even toggles rise, because fcnt starts low
            self.dut.fcnt.value = 1 - index % 2

    # Modulator

    def _follow_modulator(self, previous, outputs, now_ps):
        """Start the harness's own modulator on a release in fractional mode, and stop it on the restart."""
        released = previous.get("hold") == 1 and outputs["hold"] == 0
        if released and outputs["frac_mode"] == 1:
            first = int(np.searchsorted(self.fdiv_ps, now_ps, side="right"))
            if len(self.moduli) > first + MODULATOR_LATENCY:
                raise RuntimeError(f"the model divided {len(self.moduli) - first} cycles past the release before "
                                   "the harness saw it, so their moduli are unknown")
            self.modulator = mash.Mash(self.registers["fraction"])
            self.run_n = self.registers["n_div"]
            self.check_from = first
            self.run_first = first + MODULATOR_LATENCY
            self.runs.append([first, None])
        elif outputs["hold"] != 0 and self.check_from is not None:
            self.modulator = self.run_n = self.run_first = self.check_from = None
            self.runs[-1][1] = int(np.searchsorted(self.fdiv_ps, now_ps, side="right"))

    def _modulus(self):
        """The model's modulus for the cycle from its next divider edge: N + y from the harness's modulator in a
        run, N from the controller otherwise."""
        index = len(self.moduli)
        if self.check_from is not None and index >= self.check_from:
            value = self.run_n + (self.modulator.step() if index >= self.run_first else 0)
        else:
            value = self.loop.n
        self.moduli.append(value)
        return value

    async def _drive_fdiv(self, edges, first):
        for index, ps in enumerate(edges, first):
            await Timer(max(ps - get_sim_time("ps"), 1), unit="ps")

            # n_div before the edge is the modulus of the cycle that the edge starts
            value = value_of(self.dut.n_div)
            self.fdiv_values.append(value)
            # The model asked for this edge's modulus before it made the edge.
            if self.check_from is not None and index >= self.check_from:
                self.checked += 1
                if value != self.moduli[index] and self.mismatch is None:
                    self.mismatch = (f"fdiv edge {index - self.check_from} of the run at "
                                     f"{(ps - self.start_ps) * 1e-6:.4f} us reads {value}, the model divided by "
                                     f"{self.moduli[index]}")
            self.dut.fdiv.value = 1

            following = index + 1 - first
            high = FDIV_HIGH_PS if following >= len(edges) else min(FDIV_HIGH_PS, (edges[following] - ps) // 2)
            await Timer(max(high, 1), unit="ps")
            self.dut.fdiv.value = 0

    def run_values(self, run=-1):
        """n_div at each fdiv edge of a modulator run so far, as the controller drove it (the last run by
        default)."""
        if not self.runs:
            return []
        first, end = self.runs[run]
        return self.fdiv_values[first:end]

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
        if name == "n_div":
            self.registers["n_div"] = value & 0x1F
        elif name == "frac_lo":
            self.registers["frac_lo"] = value & 0xFF
        elif name == "frac_hi":
            self.registers["fraction"] = (value & 0xFF) << 8 | self.registers["frac_lo"]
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


async def bring_up(harness, n, mode, ramp_cycles=RAMP_CYCLES, auto_relock=False, fraction=None):
    """Supply ramp with reset asserted, then the fraction if one is given, mode and N; returns the case time of the
    N write."""
    await harness.start()
    await harness.reset(ramp_cycles)
    if fraction is not None:
        await harness.write("frac_lo", fraction & 0xFF)
        await harness.write("frac_hi", fraction >> 8)
    ctrl = (CTRL_MODE_FIXED if mode == "fixed" else 0) | (CTRL_AUTO_RELOCK if auto_relock else 0)
    if fraction is not None:
        ctrl |= CTRL_FRAC_EN
    await harness.write("ctrl", ctrl)
    return await harness.write("n_div", n)


async def wait_locked(harness, cycles=LOCK_TIMEOUT_CYCLES):
    return await harness.wait_until(lambda outputs: outputs["locked"] == 1, cycles)


async def settings(harness):
    return {name: await harness.read(name) for name in ("band", "pump_code", "gain_count", "status")}
