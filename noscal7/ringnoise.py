"""Phase noise of the ring from its impulse sensitivity function and the .noise of its own devices."""

import copy
import math
import re
import resource
from dataclasses import dataclass, field

import numpy as np

from noscal7 import characterise

STAGES = 3

# Charge kicks on ring_n1. The amplitude settles within a period of a kick, and the phase is read over the
# next two. The negative kicks check that the response is linear.
KICKS = 24
CHECK_KICKS = 6
KICK_CHARGE = 0.5e-15
KICK_HALF_WIDTH = 2e-12
SLOT_PERIODS = 3
QUIET_SLOTS = 2
SETTLE_S = 2e-9
# Both copies run on the same time steps, so the step's own error falls on the kicked and the quiet copy alike.
# Against 2 ps, a 3 ps step moved the rms ISF by 0.06 % and the ring's phase noise by less than 0.01 dB at tt.
ISF_STEP_PS = 3.0

# A short run of one copy gives the period for the schedule. The phase of the last kick moves by 90 periods times
# the error of that guess, so 1 % off would leave gaps in the period.
PROBE_S = 3.6e-9

# Edges read after a kick: from this many periods after it to just before the next
RECOVERY_PERIODS = 1.0
GUARD_PERIODS = 0.1

# Limits of the kick checks, as fractions of the rms phase shift of a kick
LINEARITY_LIMIT = 0.15
RECOVERY_LIMIT = 0.1
FLOOR_LIMIT = 0.05

# Noise at the cycle's bias points
BIAS_POINTS = 16
FLICKER_FREQUENCIES = (1e6, 1e7, 1e8)

RING_NODES = ("ring_n1", "ring_n2", "ring_n3", "vreg")
GRID_POINTS = 720


class NoiseTableError(ValueError):
    pass


@dataclass
class RingNoise:
    frequency: float
    thermal: float
    flicker: float
    kicks: int
    notes: list = field(default_factory=list)

    def spectrum(self, offsets):
        """One-sided S_phi in rad^2/Hz at the offsets (Hz)."""
        offsets = np.asarray(offsets, dtype=float)
        if offsets.size and not np.all(np.isfinite(offsets) & (offsets > 0)):
            raise ValueError("offsets must be positive and finite")
        return self.thermal / offsets ** 2 + self.flicker / offsets ** 3


def single_sideband_dbc(noise, offset):
    """L(f) in dBc/Hz, half of the one-sided S_phi."""
    return float(10 * np.log10(noise.spectrum([offset])[0] / 2))


# Edges

def precise_crossings(time, value, edge):
    """Zero crossings of value, from the cubic through the two samples on each side.

    Linear interpolation moves a crossing by up to a few tens of femtoseconds with its place between the time
    points, which is as large as the shift of a small kick.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise ValueError("crossings need matching time and value records of four samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("crossings need finite samples")
    # ngspice now and then writes a breakpoint's sample twice, which would leave the cubic no span to fit. A
    # repeated time with another value is a step in the record, and is refused below.
    swing = np.ptp(value) if value.size else 0.0
    repeated = np.concatenate([[False], (np.diff(time) == 0) & (np.abs(np.diff(value)) <= 1e-6 * swing)])
    time, value = time[~repeated], value[~repeated]
    if time.size < 4 or np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    above = value >= 0
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    index = index[(index >= 1) & (index <= time.size - 3)]
    results = []
    for k in index:
        points_t = time[k - 1:k + 3]
        points_v = value[k - 1:k + 3]
        origin, scale = time[k], time[k + 1] - time[k]
        coefficients = np.polyfit((points_t - origin) / scale, points_v, 3)
        roots = np.roots(coefficients)
        real = roots[np.abs(roots.imag) < 1e-9].real
        inside = real[(real >= -1e-9) & (real <= 1 + 1e-9)]
        if inside.size != 1:
            fraction = -value[k] / (value[k + 1] - value[k])
        else:
            fraction = inside[0]
        results.append(origin + fraction * scale)
    return np.array(results)


def kick_schedule(start, period, kicks=KICKS, checks=CHECK_KICKS, quiet=QUIET_SLOTS):
    """(time, charge) of every slot in order, charge None for a quiet slot, and the end of the last slot.

    Each kick comes a whole number of periods after the one before plus the step to its own phase. The positive
    kicks step through the period, the negative ones repeat every few of their phases, and the quiet slots at
    the end carry no kick and show how far the two copies drift apart on their own.
    """
    if not (kicks >= 2 and 0 <= checks <= kicks and quiet >= 0):
        raise ValueError("a schedule needs two kicks or more, and at most as many checks as kicks")
    entries = [(index / kicks, KICK_CHARGE) for index in range(kicks)]
    if checks:
        entries += [(index * (kicks // checks) / kicks, -KICK_CHARGE) for index in range(checks)]
    schedule, time, fraction = [], start, 0.0
    for target, charge in entries:
        time += ((target - fraction) % 1.0) * period
        fraction = target
        schedule.append((time, charge))
        time += SLOT_PERIODS * period
    for _ in range(quiet):
        schedule.append((time, None))
        time += SLOT_PERIODS * period
    return schedule, time


def kick_source(name, node, schedule, scale):
    """Triangular current pulses on the 1 ps grid, each with its charge times scale."""
    points = [(0.0, 0.0)]
    for time, charge in schedule:
        if charge is None:
            continue
        centre = round(time * 1e12) * 1e-12
        peak = charge / KICK_HALF_WIDTH * scale
        points += [(centre - KICK_HALF_WIDTH, 0.0), (centre, peak), (centre + KICK_HALF_WIDTH, 0.0)]
    corners = " ".join(f"{time * 1e12:.0f}p {value:.6e}" for time, value in points)
    return f"{name} 0 {node} pwl({corners})"


def kick_response(kicked, quiet, schedule, period):
    """Phase shift of every kick and the phase at which it landed, from the edges of the two copies.

    kicked and quiet hold the rising and falling crossings of each copy (dicts 'rise' and 'fall'). Each slot's
    offset is the mean of the kicked minus quiet edge times over the settled part of the slot, and a kick's
    shift is the change of that offset across its slot, as a phase in rad (an earlier edge is a positive
    shift). The phase of a kick is counted from the kicked copy's last rising edge before it.

    Returns (phase, shift, charge, recovery): phase, shift and charge per kick, and the largest change of the
    offset between the first and second half of the settled edges of any slot.
    """
    edges = {}
    for edge in ("rise", "fall"):
        first = np.asarray(kicked[edge], dtype=float)
        second = np.asarray(quiet[edge], dtype=float)
        if first.size != second.size or first.size < 2:
            raise ValueError(f"{first.size} {edge} edges in the kicked copy, {second.size} in the quiet one")
        if np.any(np.abs(first - second) > period / 4):
            raise ValueError(f"a {edge} edge of the kicked copy lies over a quarter period from the quiet one")
        edges[edge] = (first, second)
    times = np.concatenate([edges[edge][1] for edge in edges])
    offsets = np.concatenate([edges[edge][0] - edges[edge][1] for edge in edges])
    order = np.argsort(times)
    times, offsets = times[order], offsets[order]

    rows, previous, recovery = [], 0.0, 0.0
    slot_times = [time for time, _ in schedule]
    for index, (time, charge) in enumerate(schedule):
        end = slot_times[index + 1] - KICK_HALF_WIDTH if index + 1 < len(schedule) else np.inf
        inside = (times > time + RECOVERY_PERIODS * period) & (times < end - GUARD_PERIODS * period)
        if np.sum(inside) < 2:
            raise ValueError(f"{np.sum(inside)} settled edges after the slot at {time * 1e9:.3f} ns")
        settled = offsets[inside]
        half = settled.size // 2
        recovery = max(recovery, abs(settled[half:].mean() - settled[:half].mean()))
        offset = float(settled.mean())
        shift = -2 * np.pi * (offset - previous) / period
        previous = offset
        if charge is None:
            rows.append((np.nan, shift, 0.0))
            continue
        rising = np.asarray(kicked["rise"], dtype=float)
        before = rising[rising < time]
        if before.size == 0:
            raise ValueError(f"no rising edge before the kick at {time * 1e9:.3f} ns")
        phase = 2 * np.pi * ((time - before[-1]) / period % 1.0)
        rows.append((phase, shift, charge))
    table = np.array(rows)
    return table[:, 0], table[:, 1], table[:, 2], -2 * np.pi * recovery / period


def isf(phase, shift, charge):
    """h(theta) in rad/C from the positive kicks, sorted by phase, with the checks of the kick set.

    Returns (theta, h, checks), where checks holds the linearity error of the negative kicks and the drift of
    the quiet slots, both as fractions of the rms shift of the positive kicks.
    """
    phase = np.asarray(phase, dtype=float)
    shift = np.asarray(shift, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if not (phase.shape == shift.shape == charge.shape) or phase.ndim != 1:
        raise ValueError("phase, shift and charge must be matching one-dimensional arrays")
    if not np.all(np.isfinite(shift)):
        raise ValueError("a kick's shift is not finite")
    positive = charge > 0
    negative = charge < 0
    quiet = charge == 0
    if np.sum(positive) < 8:
        raise ValueError(f"{np.sum(positive)} positive kicks, at least 8 needed")
    if not np.all(np.isfinite(phase[~quiet])):
        raise ValueError("a kick has no phase")
    order = np.argsort(phase[positive])
    theta = phase[positive][order]
    h = (shift[positive] / charge[positive])[order]
    if np.max(np.diff(np.concatenate([theta, [theta[0] + 2 * np.pi]]))) > 4 * np.pi / np.sum(positive):
        raise ValueError("the kicks leave a gap of more than two steps in the period")
    scale = float(np.sqrt(np.mean(shift[positive] ** 2)))
    if scale == 0:
        raise ValueError("the kicks moved no edge")
    checks = {"linearity": 0.0, "floor": 0.0}
    if np.any(negative):
        expected = np.interp(phase[negative], theta, h, period=2 * np.pi) * charge[negative]
        checks["linearity"] = float(np.max(np.abs(shift[negative] - expected)) / scale)
    if np.any(quiet):
        checks["floor"] = float(np.max(np.abs(shift[quiet])) / scale)
    return theta, h, checks


# Noise

def read_noise_table(path):
    """A wrdata table of a .noise run: frequency, then one density column (A/rtHz here) per vector."""
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseTableError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise NoiseTableError(f"{path}: no data")
    names = lines[0]
    if names[0] != "frequency":
        raise NoiseTableError(f"{path}: first column is '{names[0]}', expected frequency")
    if len(set(names)) != len(names):
        raise NoiseTableError(f"{path}: repeated column names")
    try:
        table = np.array([[float(item) for item in row] for row in lines[1:]])
    except ValueError:
        raise NoiseTableError(f"{path}: non-numeric data") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise NoiseTableError(f"{path}: rows do not match the {len(names)} columns")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] < 0):
        raise NoiseTableError(f"{path}: a density is negative or not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def merge_tables(parts):
    """One table from the runs at one bias point, which must hold the same columns."""
    if not parts:
        raise NoiseTableError("no noise tables to merge")
    columns = list(parts[0])
    for part in parts[1:]:
        if list(part) != columns:
            raise NoiseTableError("the noise tables of one bias point hold different columns")
    return {column: np.concatenate([part[column] for part in parts]) for column in columns}


def device_noise(table, devices, frequency):
    """White density at the ring frequency and flicker coefficient of each device, in A^2/Hz and A^2.

    The flicker part comes from each device's own 1/f generator. The white part is the rest of the device's
    noise at the ring frequency, where it upconverts most.
    """
    frequencies = table["frequency"]
    at_ring = int(np.argmin(np.abs(frequencies - frequency)))
    if abs(frequencies[at_ring] / frequency - 1) > 1e-3:
        raise NoiseTableError(f"no noise point at the ring frequency {frequency / 1e9:.4f} GHz")
    low = np.array([np.any(np.isclose(frequencies, point, rtol=1e-6)) for point in FLICKER_FREQUENCIES])
    if not np.all(low):
        raise NoiseTableError("the noise table misses a flicker frequency")
    low = np.isin(np.round(frequencies), np.round(FLICKER_FREQUENCIES))
    white, flicker, coefficients = {}, {}, {}
    for device in devices:
        total_name, flicker_name = f"onoise_{device}", f"onoise_{device}_1overf"
        if total_name not in table or flicker_name not in table:
            raise NoiseTableError(f"the noise table has no column for {device}")
        coefficients[device] = table[flicker_name][low] ** 2 * frequencies[low]
        white[device] = max(float(table[total_name][at_ring] ** 2 - table[flicker_name][at_ring] ** 2), 0.0)
    # A device on another node reaches ring_n1 only through capacitance, so its flicker there rises as f^2
    # (the buffer's input device, the bank's hold devices). Each device keeps its value at the lowest
    # frequency, which bounds a rising one from above at the offsets where flicker counts. Between the two
    # lowest points the devices that depart from 1/f by more than 1% must stay under 1% of the sum.
    total = sum(coefficients.values())[0]
    departing = sum(value[0] for value in coefficients.values() if abs(value[1] - value[0]) > 0.01 * value[0])
    if total <= 0 or departing > 0.01 * total:
        raise NoiseTableError("the flicker into ring_n1 does not fall as 1/f")
    for device, value in coefficients.items():
        flicker[device] = float(value[0])
    return white, flicker


def combine(theta, h, bias_theta, white, flicker, stages=STAGES):
    """Thermal and flicker coefficients of S_phi, as thermal / f^2 + flicker / f^3.

    white[k] is the white density (A^2/Hz, one-sided) into the kicked node at bias_theta[k], and flicker maps
    each device to its 1/f coefficients (A^2) at the same points. White noise enters through the mean of
    h^2 S, each device's flicker through the square of the mean of h sqrt(K), and the stages add in power.
    """
    theta = np.asarray(theta, dtype=float)
    h = np.asarray(h, dtype=float)
    bias_theta = np.asarray(bias_theta, dtype=float)
    white = np.asarray(white, dtype=float)
    if theta.shape != h.shape or theta.size < 2:
        raise ValueError("the ISF needs matching phase and value arrays")
    if bias_theta.shape != white.shape or bias_theta.size < 2:
        raise ValueError("the white noise needs a value at each bias point")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(white))) or np.any(white < 0):
        raise ValueError("the ISF and noise must be finite, the noise not negative")
    grid = np.linspace(0, 2 * np.pi, GRID_POINTS, endpoint=False)
    h_grid = np.interp(grid, theta, h, period=2 * np.pi)
    white_grid = np.interp(grid, bias_theta, white, period=2 * np.pi)
    thermal = stages * np.mean(h_grid ** 2 * white_grid) / (2 * np.pi) ** 2
    total_flicker = 0.0
    for device, coefficients in flicker.items():
        coefficients = np.asarray(coefficients, dtype=float)
        if coefficients.shape != bias_theta.shape or np.any(coefficients < 0) or not np.all(np.isfinite(coefficients)):
            raise ValueError(f"{device}: flicker needs a non-negative value at each bias point")
        amplitude = np.interp(grid, bias_theta, np.sqrt(coefficients), period=2 * np.pi)
        total_flicker += np.mean(h_grid * amplitude) ** 2
    return float(thermal), float(stages * total_flicker / (2 * np.pi) ** 2)


# Decks

def oscillator_subcircuit(band, vctrl):
    """The characterisation's oscillator as a subcircuit with the ring nodes and vreg as ports."""
    body = characterise.oscillator_body(characterise.band_levels(band), f"{vctrl:.6f}")
    return f".subckt isf_oscillator {' '.join(RING_NODES)}\n{body}\n.ends isf_oscillator"


def noise_devices(netlist):
    """The FinFETs of the ring and buffer subcircuits as .noise names them (n.xring.nmp1)."""
    names = []
    for group, cell in (("xring", "ring"), ("xbuf", "buffer")):
        block = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", netlist)
        if not block:
            raise ValueError(f"the netlist holds no {cell} subcircuit")
        devices = re.findall(r"(?im)^(n\w+)\s", block.group(1))
        if not devices:
            raise ValueError(f"the {cell} subcircuit holds no FinFET")
        names += [f"n.{group}.{device.lower()}" for device in devices]
    return names


def probe_frequency(corner, band, vctrl, ledger):
    """Frequency of one copy over the last nanoseconds before the first kick would come."""
    name = "ring_probe"
    saves = "v(probe_ring_n1) v(probe_ring_n2)"
    body = "\n".join([oscillator_subcircuit(band, vctrl),
                      "xprobe " + " ".join(f"probe_{node}" for node in RING_NODES) + " isf_oscillator"])
    analysis = f".tran {ISF_STEP_PS:g}p {PROBE_S * 1e9:g}n"
    text = characterise.deck(corner, "ring frequency before the kicks", body, analysis,
                             f"save {saves}\nrun\nwrdata {name}.txt {saves}")
    characterise.run_source_stepping(corner, name, text, ledger)
    data = characterise.wave(corner, name)
    rising = precise_crossings(data["time"], data["v(probe_ring_n1)"] - data["v(probe_ring_n2)"], "rise")
    rising = rising[rising > SETTLE_S - 0.5e-9]
    if rising.size < 4:
        raise ValueError(f"{rising.size} rising edges in the probe run after {SETTLE_S * 1e9 - 0.5:g} ns")
    return 1 / np.mean(np.diff(rising))


def isf_run(corner, band, vctrl, ledger):
    """One transient of two copies of the oscillator, one kicked on ring_n1 and one not."""
    name = "ring_kicks"
    period = 1 / probe_frequency(corner, band, vctrl, ledger)
    schedule, stop = kick_schedule(SETTLE_S, period)
    saves = [f"v(kicked_{node})" for node in RING_NODES[:2]] + [f"v(quiet_{node})" for node in RING_NODES]
    body = "\n".join([
        oscillator_subcircuit(band, vctrl),
        "xkicked " + " ".join(f"kicked_{node}" for node in RING_NODES) + " isf_oscillator",
        "xquiet " + " ".join(f"quiet_{node}" for node in RING_NODES) + " isf_oscillator",
        kick_source("ikicked", "kicked_ring_n1", schedule, 1.0),
        kick_source("iquiet", "quiet_ring_n1", schedule, 0.0)])
    analysis = f".tran {ISF_STEP_PS:g}p {(stop + period) * 1e9:.4f}n"
    text = characterise.deck(corner, "ring ISF from charge kicks", body, analysis,
                             f"save {' '.join(saves)}\nrun\nwrdata {name}.txt {' '.join(saves)}")
    characterise.run_source_stepping(corner, name, text, ledger)
    return characterise.wave(corner, name), schedule


def bias_points(data, frequency, start):
    """Node voltages of the quiet copy at BIAS_POINTS phases of one period from its rising edge after start."""
    time = data["time"]
    rising = precise_crossings(time, data["v(quiet_ring_n1)"] - data["v(quiet_ring_n2)"], "rise")
    rising = rising[rising > start]
    if rising.size == 0 or rising[0] + 1 / frequency > time[-1]:
        raise ValueError("no whole period of the quiet copy after the last kick")
    theta = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    instants = rising[0] + theta / (2 * np.pi * frequency)
    levels = {node: np.interp(instants, time, data[f"v(quiet_{node})"]) for node in RING_NODES}
    return theta, levels


def noise_run(corner, band, frequency, levels, devices, ledger):
    """Short-circuit noise into ring_n1 with the ring nodes and vreg held at each bias point."""
    name = "ring_bias_noise"
    count = len(levels["vreg"])
    columns = " ".join(f"onoise_{device} onoise_{device}_1overf" for device in devices)
    decades = round(math.log10(FLICKER_FREQUENCIES[-1] / FLICKER_FREQUENCIES[0]))
    sweeps = {"low": f"dec 1 {FLICKER_FREQUENCIES[0]:.6e} {FLICKER_FREQUENCIES[-1]:.6e}",
              "ring": f"lin 1 {frequency:.6e} {frequency:.6e}"}
    if decades != len(FLICKER_FREQUENCIES) - 1:
        raise ValueError("the flicker frequencies must be one a decade")
    controls = []
    for index in range(count):
        for node in RING_NODES:
            controls.append(f"alter vforce_{node} dc={levels[node][index]:.6f}")
        # Each run's densities are in plot noise1 once the plots before it are destroyed
        for part, sweep in sweeps.items():
            controls += [f"noise v(sense) vnoise_in {sweep} 1", "setplot noise1",
                         f"wrdata {name}_{index:02d}_{part}.txt {columns}", "destroy all"]
    # KLU gives wrong .noise results in this ngspice, so this deck uses the sparse solver
    body = "\n".join([
        ".option sparse", "vsupply vdd 0 {vdd}", characterise.RING, characterise.BUFFER,
        characterise.control_sources(characterise.band_levels(band)), "cload ck_out 0 50f", "cdivider ck_div 0 2f",
        characterise.WIRES["ring"], characterise.WIRES["vreg"],
        *[f"vforce_{node} {node} 0 {levels[node][0]:.6f}" for node in RING_NODES],
        "hsense sense 0 vforce_ring_n1 1", "vnoise_in noise_in 0 dc 0 ac 1"])
    text = characterise.deck(corner, "ring noise at its bias points", body, "", "\n".join(controls))
    characterise.run_source_stepping(corner, name, text, ledger)
    tables = []
    for index in range(count):
        tables.append(merge_tables([read_noise_table(corner.folder / f"{name}_{index:02d}_{part}.txt")
                                    for part in sweeps]))
    return tables


@dataclass
class Sensitivity:
    """What the kicks and the bias points give, before the noise is combined."""

    frequency: float
    theta: np.ndarray
    h: np.ndarray
    bias_theta: np.ndarray
    white: np.ndarray
    flicker: dict
    checks: dict
    drift: float


def measure_ring(corner, band, vctrl, ledger):
    """ISF of ring_n1 and the noise into it at the cycle's bias points, run in corner.folder."""
    try:
        devices = noise_devices(corner.netlist.read_text())

        # ISF from the kicks
        data, schedule = isf_run(corner, band, vctrl, ledger)
        time = data["time"]
        edges = {}
        for copy_name in ("kicked", "quiet"):
            difference = data[f"v({copy_name}_ring_n1)"] - data[f"v({copy_name}_ring_n2)"]
            edges[copy_name] = {}
            for edge in ("rise", "fall"):
                found = precise_crossings(time, difference, edge)
                edges[copy_name][edge] = found[found > SETTLE_S / 2]
        late = edges["quiet"]["rise"][edges["quiet"]["rise"] > SETTLE_S]
        if late.size < 12:
            raise ValueError(f"the quiet copy has {late.size} rising edges after settling")
        frequency = 1 / np.median(np.diff(late))
        thirds = np.array_split(late, 3)
        drift = np.mean(np.diff(thirds[0])) / np.mean(np.diff(thirds[-1])) - 1
        phase, shift, charge, recovery = kick_response(edges["kicked"], edges["quiet"], schedule, 1 / frequency)
        theta, h, checks = isf(phase, shift, charge)
        checks["recovery"] = abs(recovery) / float(np.sqrt(np.mean(shift[charge > 0] ** 2)))
        for check, limit in (("linearity", LINEARITY_LIMIT), ("recovery", RECOVERY_LIMIT), ("floor", FLOOR_LIMIT)):
            if checks[check] > limit:
                raise ValueError(f"kick {check} error {checks[check] * 100:.1f} % of the rms shift, over "
                                 f"{limit * 100:.0f} %")

        # Noise at the bias points of one period
        bias_theta, levels = bias_points(data, frequency, time[-1] - 2.2 / frequency)
        tables = noise_run(corner, band, frequency, levels, devices, ledger)
        white = np.zeros(len(tables))
        flicker = {device: np.zeros(len(tables)) for device in devices}
        for index, table in enumerate(tables):
            device_white, device_flicker = device_noise(table, devices, frequency)
            white[index] = sum(device_white.values())
            for device in devices:
                flicker[device][index] = device_flicker[device]
    except (ValueError, OSError) as error:
        raise characterise.CharacterisationFailed(f"ring noise: {error}") from None
    return Sensitivity(frequency=float(frequency), theta=theta, h=h, bias_theta=bias_theta, white=white,
                       flicker=flicker, checks=checks, drift=float(drift))


def isf_statistics(theta, h):
    """rms and mean of h over the period, on the phase grid."""
    grid = np.linspace(0, 2 * np.pi, GRID_POINTS, endpoint=False)
    values = np.interp(grid, theta, h, period=2 * np.pi)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


def ring_phase_noise(corner, band, vctrl, ledger):
    """Phase noise of the free-running ring at band and vctrl, from its ISF and the .noise of its devices."""
    corner = copy.copy(corner)
    corner.folder = corner.folder / "ringnoise"
    corner.folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_SELF)
    sensitivity = measure_ring(corner, band, vctrl, ledger)
    after = resource.getrusage(resource.RUSAGE_SELF)
    seconds = (after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
               + sum(ledger.get(name, 0.0) for name in ("ring_probe", "ring_kicks", "ring_bias_noise")))
    return summarise(sensitivity, band, vctrl, seconds)


def summarise(sensitivity, band, vctrl, seconds):
    """Combine the ISF with the noise, print the ring's figures and return them."""
    try:
        thermal, flicker = combine(sensitivity.theta, sensitivity.h, sensitivity.bias_theta, sensitivity.white,
                                   sensitivity.flicker)
    except ValueError as error:
        raise characterise.CharacterisationFailed(f"ring noise: {error}") from None
    result = RingNoise(frequency=sensitivity.frequency, thermal=thermal, flicker=flicker,
                       kicks=int(sensitivity.theta.size))
    h_rms, h_mean = isf_statistics(sensitivity.theta, sensitivity.h)
    checks = sensitivity.checks
    result.notes += [
        f"ring ISF at band {band} and vctrl {vctrl:.4f} V from {result.kicks} kicks of {KICK_CHARGE * 1e15:g} fC "
        f"on ring_n1, rms {h_rms * 1e-12:.3f} rad/pC and mean {h_mean * 1e-12:+.3f} rad/pC",
        f"kick checks against the rms shift are linearity {checks['linearity'] * 100:.1f} %, recovery "
        f"{checks['recovery'] * 100:.1f} % and quiet drift {checks['floor'] * 100:.1f} %, and the quiet copy's "
        f"frequency moves {sensitivity.drift * 1e6:+.0f} ppm over the kicks",
        f"ring noise is ring_n1's times {STAGES} stages, white density read at the ring frequency, flicker from "
        "BSIM-CMG's default parameters because the ASAP7 cards carry none",
        f"the ring's flicker corner is {flicker / thermal / 1e3:.0f} kHz",
    ]
    for line in result.notes:
        print(f"note: {line}")
    print(f"ring_noise_frequency_ghz = {result.frequency / 1e9:.4f}")
    print(f"ring_isf_rms_rad_per_pc = {h_rms * 1e-12:.4f}")
    print(f"ring_isf_mean_rad_per_pc = {h_mean * 1e-12:.4f}")
    print(f"ring_white_current_a2_per_hz = {np.mean(sensitivity.white):.4e}")
    print(f"ring_thermal_rad2_hz = {thermal:.4e}")
    print(f"ring_flicker_rad2_hz2 = {flicker:.4e}")
    for offset in (1e6, 10e6):
        print(f"ring_pn_{offset / 1e6:.0f}mhz_dbc = {single_sideband_dbc(result, offset):.2f}")
    print(f"ring_noise_cpu_s = {seconds:.1f}")
    return result
