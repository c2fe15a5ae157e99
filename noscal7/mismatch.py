"""Threshold mismatch by BSIM-CMG's delvtrand: the output duty cycle and the vctrl offset at mid-rail.

ASAP7 has no mismatch models, so each sample is a copy of the corner's netlist in which every drawn transistor
gets its own Gaussian delvtrand. A positive delvtrand lowers |Vth| of nmos and pmos alike.
"""

import argparse
import concurrent.futures
import math
import os
import re
import sys
import zlib

import numpy as np

from noscal7 import characterise, measure, runner

ROOT = runner.ROOT

SIGMA_V = 0.010
SAMPLES = 30
FIRST_SEED = 1
WORKERS = 2

# Duty cycle. The slicer's operating point settles with a time constant of about 1 ns, and single cycles moved by at
# most 0.08 % after 3 ns in 29 mismatch samples at tt, so four cycles after 3 ns are read. The regulator's offset
# moves the ring to between 3.2 and 4.1 GHz at the fixed vctrl, and the run is long enough for four cycles at 3 GHz.
DUTY_DECK = "benches/buffer.sp"
DUTY_STOP_NS = 4.7
# The deck's 2 ps step moved single samples at ff, whose rings run up to 5.3 GHz, by up to 0.04 points of duty
# against 1 ps, so ff keeps at least as many steps a cycle as tt does at 2 ps.
DUTY_STEP_BY_PROCESS = {"ff": "1.5p"}
DUTY_SETTLE_S = 3e-9
DUTY_CYCLES = 4
DUTY_DRIFT_PCT = 0.1

# Offset at mid-rail
OFFSET_BLOCKS = ("bias", "loopfilter", "ldo")
GAIN_SPAN_V = 0.02
GAIN_STEP_V = 0.005

# Auto-zero sequence of the offset deck, in reference cycles from the operating point in track. The held vcm is a
# sampled charge with no operating point of its own, so the deck runs the controller's sample and hold as a
# transient. A running ring would cost about a million time steps, so a resistor of its mean current at vcm stands
# in for it, and the gain comes from a dc sweep with the ring.
CYCLE_S = 4e-9
SAMPLE_START_CYCLES = 2
SAMPLE_CYCLES = 100
CONTROL_EDGE_S = 50e-12
OFFSET_LOAD_OHM = 180
# The sample kicks the vdd/2 divider by about a sixth of the buffer's offset, and the held vcm follows the divider
# back over its 5 us time constant, so the offset is read while the band search runs, over its last trial (180 to
# 220 cycles into the hold). By then the regulator's vcm input, which follows the step at the hold through its
# bypass switch with a time constant of about 70 ns at tt and 125 ns at ss, has settled to 0.03 mV.
READ_CYCLES = (180, 220)
OFFSET_NAMES = ("vreg_hold", "vcm_hold", "vctrl_hold", "ibias_hold", "vcm_track", "shift_early", "shift_late")
OFFSET_STEP = "1n"
SETTLED_V = 0.05e-3

# Bias start-up from a supply ramp, with 180 Ohm (about 2.4 mA) in place of the ring. The operating point must find
# the bias current that the ramp reaches, within 2% of the nominal current, or it is not the state the chip powers up
# in. The two loads differ, so the current of a starved sample agrees only in absolute terms.
START_RAMP_US = 1.0
START_STOP_US = 3.0
START_LOAD_OHM = 180
START_AGREEMENT = 0.02

# Known-answer check of delvtrand on one device of each kind
CHECK_DEVICES = ("nmos_slvt", "nmos_lvt", "nmos_rvt", "pmos_slvt", "pmos_lvt", "pmos_rvt")
CHECK_CURRENT_A = 1e-6
CHECK_TOLERANCE_V = 0.5e-3

# Operating point. Newton's direct start fails on the duty deck, and gmin stepping took about a tenth of every sample's
# run. The circuit without mismatch is solved once, and every sample starts Newton from its node voltages as a
# nodeset, which reached the same sample's operating point within 1e-6 points of duty in all 90 samples. A sample
# whose Newton fails from there still falls back on gmin stepping.
OPERATING_POINT_RAW = "operating_point.raw"
NODESET_WIDTH = 100

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)(\s.*)?$")


class MismatchFailed(RuntimeError):
    pass


# Netlist rewrite

def logical_lines(text):
    """Lines with SPICE continuations ('+') joined onto the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def split_comment(line):
    match = re.search(r"\s[$;]", line)
    if not match:
        return line.rstrip(), ""
    return line[: match.start()].rstrip(), line[match.start():]


def parse(text, source):
    """Subcircuits (name: header after the name, body lines) and the lines outside every subcircuit."""
    subcircuits, top, current = {}, [], None
    for number, line in enumerate(logical_lines(text), start=1):
        opening = SUBCKT.match(line)
        if opening:
            if current:
                raise ValueError(f"{source}:{number}: .subckt inside {current}")
            current = opening.group(1).lower()
            if current in subcircuits:
                raise ValueError(f"{source}: subcircuit {current} is defined twice")
            subcircuits[current] = (opening.group(2).rstrip(), [])
        elif ENDS.match(line):
            if not current:
                raise ValueError(f"{source}:{number}: .ends with no .subckt")
            current = None
        elif current:
            subcircuits[current][1].append(line)
        else:
            top.append(line)
    if current:
        raise ValueError(f"{source}: subcircuit {current} has no .ends")
    return subcircuits, top


def merge(*libraries):
    merged = {}
    for library in libraries:
        for name, definition in library.items():
            if name in merged:
                raise ValueError(f"subcircuit {name} is defined twice")
            merged[name] = definition
    return merged


def _walk(subcircuits, lines, path, drawn, inside, blocks, offset, emitted, seen):
    result, control = [], False
    for line in lines:
        body, comment = split_comment(line)
        fields = body.split()
        if fields and fields[0].lower() in (".control", ".endc"):
            control = fields[0].lower() == ".control"
        if control or not fields or fields[0][0] in "*.":
            result.append(line)
            continue
        name = fields[0].lower()
        where = f"{path}.{name}" if path else name

        # Transistor
        if name[0] == "n":
            if any(field.lower().startswith("delvtrand") for field in fields):
                raise ValueError(f"{where} already sets delvtrand")
            if where in seen:
                raise ValueError(f"{where} appears twice")
            seen.add(where)
            if drawn:
                body = f"{body} delvtrand={offset(where):.6g}"

        # Instance, given its own copy of the subcircuit
        elif name[0] == "x":
            positions = [index for index, field in enumerate(fields) if index and "=" not in field]
            target = fields[positions[-1]].lower() if positions else ""
            if target not in subcircuits:
                raise ValueError(f"{where} instantiates {target or 'nothing'}, which is not defined")
            unique = f"{target}__{where.replace('.', '__')}"
            header, inner = subcircuits[target]
            below = inside or target in blocks
            inner = _walk(subcircuits, inner, where, below, below, blocks, offset, emitted, seen)
            emitted.append("\n".join([f".subckt {unique}{header}", *inner, f".ends {unique}"]))
            fields[positions[-1]] = unique
            body = " ".join(fields)
        result.append(body + comment)
    return result


def rewrite(subcircuits, top, blocks, top_drawn, offset):
    """The top lines with every instance given its own subcircuit copy, and that copy's transistors their offset.

    offset(path) gives the delvtrand in volts of the transistor at a hierarchical path (xbuf.nn1). A transistor
    draws when it sits in one of blocks at any depth, or at the top with top_drawn. Returns the subcircuit text,
    the top lines, and the paths of the transistors that drew and that did not.
    """
    blocks = {block.lower() for block in blocks}
    unknown = blocks - set(subcircuits)
    if unknown:
        raise ValueError(f"no subcircuit {', '.join(sorted(unknown))} in the netlist")
    drawn_paths = []

    def record(path):
        drawn_paths.append(path)
        return offset(path)

    emitted, seen = [], set()
    lines = _walk(subcircuits, top, "", top_drawn, False, blocks, record, emitted, seen)
    return "\n\n".join(emitted), lines, drawn_paths, sorted(seen - set(drawn_paths))


def draw(paths, seed, sigma=SIGMA_V):
    """One Gaussian offset a transistor, fixed by the seed and the transistor's own path.

    A device keeps its offset from deck to deck of the same seed, whatever else the deck holds.
    """
    if len(set(paths)) != len(paths):
        raise ValueError("a transistor path appears twice")
    return {path: float(np.random.default_rng([seed, zlib.crc32(path.encode())]).normal(0.0, sigma))
            for path in paths}


def sample_netlist(subcircuits, top, blocks, top_drawn, seed, sigma=SIGMA_V):
    """Text and top lines of one sample, with the offsets that were drawn (none for seed None)."""
    _, _, paths, _ = rewrite(subcircuits, top, blocks, top_drawn, lambda path: 0.0)
    offsets = draw(paths, seed, sigma) if seed is not None else dict.fromkeys(paths, 0.0)
    text, lines, _, _ = rewrite(subcircuits, top, blocks, top_drawn, offsets.__getitem__)
    return text, lines, offsets


# Figures

def worst_duty(duties):
    """The seed and duty cycle furthest from 50 %, from a mapping of seed to duty in %."""
    if not duties:
        raise ValueError("no duty cycles")
    seed = max(sorted(duties), key=lambda key: abs(duties[key] - 50.0))
    return seed, duties[seed]


def settled(rises, falls, limit_pct=DUTY_DRIFT_PCT):
    """Change of duty cycle from the first to the second half of the cycles read, which must stay within limit."""
    cycles = falls.size
    if cycles < 2 or rises.size != cycles + 1:
        raise ValueError(f"{rises.size} rising and {falls.size} falling edges do not make two or more cycles")
    duties = 100 * (falls - rises[:-1]) / np.diff(rises)
    half = cycles // 2
    drift = float(duties[cycles - half:].mean() - duties[:half].mean())
    if abs(drift) > limit_pct:
        raise ValueError(f"the duty cycle moves by {drift:+.3f} % across the cycles read, more than {limit_pct} %")
    return drift


def threshold_shift(gate, reference, shifted, current=CHECK_CURRENT_A):
    """Change of |Vgs| at one drain current between two transfer curves (|Vgs| rising, currents in A).

    Each curve is read where it first reaches the current, because leakage gives it a flat floor at low |Vgs|.
    """
    gate, reference, shifted = (np.abs(np.asarray(values, dtype=float)) for values in (gate, reference, shifted))
    if gate.size < 2 or gate.size != reference.size or gate.size != shifted.size:
        raise ValueError("the transfer curves must have the same two or more points")
    if np.any(np.diff(gate) <= 0):
        raise ValueError("the gate voltage must rise along the curves")
    found = []
    for values in (reference, shifted):
        above = np.nonzero(values >= current)[0]
        if above.size == 0 or above[0] == 0 or np.any(values[above[0]:] < current):
            raise ValueError(f"a transfer curve does not rise through {current:.3g} A once")
        index = above[0]
        low, high = np.log(np.maximum(values[index - 1:index + 1], 1e-30))
        found.append(gate[index - 1] + (np.log(current) - low) / (high - low) * (gate[index] - gate[index - 1]))
    return float(found[1] - found[0])


def vctrl_offsets(vreg, reference, gain):
    """Offsets of vctrl in V that give each sample's vreg in the circuit without mismatch."""
    if not gain > 0:
        raise ValueError(f"the regulator gain is {gain:.4g}, it must be positive")
    return (np.asarray(vreg, dtype=float) - reference) / gain


def offset_statistics(offsets, nominal):
    """Sigma of the offsets about the circuit without mismatch, in V, so a shift of the mean counts too."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise ValueError("offset statistics need two or more finite samples")
    return float(np.sqrt(np.mean((offsets - nominal) ** 2)))


def linear_sigma(contributions):
    """Sigma in V of a sum of independent offsets, from each device's share (path: V at one sigma of its own draw).

    Returns the sigma and the (path, share) pairs ranked by the size of the share, largest first.
    """
    if not contributions:
        raise ValueError("the linear sigma needs one or more devices")
    bad = sorted(path for path, value in contributions.items() if not math.isfinite(value))
    if bad:
        raise ValueError(f"no finite share for {', '.join(bad)}")
    ranked = sorted(contributions.items(), key=lambda item: (-abs(item[1]), item[0]))
    return math.sqrt(sum(value ** 2 for _, value in ranked)), ranked


def linear_prediction(contributions, draws, sigma=SIGMA_V):
    """Offset in V that the shares predict for one sample's draws (path: delvtrand in V)."""
    missing = sorted(set(contributions) ^ set(draws))
    if missing:
        raise ValueError(f"the shares and the draws differ in {', '.join(missing)}")
    return sum(contributions[path] * draws[path] / sigma for path in contributions)


def linear_residual(measured, predicted):
    """Rms in V of the measured offsets less those that the shares predict, sample by sample."""
    measured, predicted = np.asarray(measured, dtype=float), np.asarray(predicted, dtype=float)
    if measured.size == 0 or measured.shape != predicted.shape:
        raise ValueError(f"{measured.size} measured and {predicted.size} predicted offsets")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise ValueError("the residual needs finite offsets")
    return float(np.sqrt(np.mean((measured - predicted) ** 2)))


def settling(values, limit=SETTLED_V):
    """Change of vreg over vcm from the first to the second half of the read window, which must stay within limit.

    vcm itself still moves as the divider recovers from the sample, so only the regulator's part is judged.
    """
    change = values["shift_late"] - values["shift_early"]
    if not abs(change) <= limit:
        raise ValueError(f"vreg - vcm moves by {change * 1e3:+.4f} mV across the read window, more than "
                         f"{limit * 1e3:g} mV")
    return change


def gain(vctrl, vreg):
    """Slope of vreg against vctrl by a straight-line fit."""
    vctrl, vreg = np.asarray(vctrl, dtype=float), np.asarray(vreg, dtype=float)
    if vctrl.size < 3 or vctrl.size != vreg.size or np.ptp(vctrl) == 0:
        raise ValueError("the gain needs three or more points of vctrl")
    slope, _ = np.polyfit(vctrl, vreg, 1)
    return float(slope)


def read_printed(text, names):
    """Values that ngspice printed as 'name = value' lines, every name exactly once."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in values:
                raise ValueError(f"{name} is printed twice")
            try:
                values[name] = float(match.group(2))
            except ValueError:
                values[name] = math.nan
            if not math.isfinite(values[name]):
                raise ValueError(f"{name} = {match.group(2)} is not a finite number")
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no value printed for {', '.join(missing)}")
    return values


# Runs

class Corner(runner.Corner):
    """The header, netlist and folder that signoff gives a command bench, and the netlist's subcircuits."""

    def __init__(self, environment):
        try:
            super().__init__(environment, bench="buffer_mismatch")
        except SystemExit as error:
            raise MismatchFailed(str(error)) from None
        try:
            self.library = parse(self.netlist.read_text(), str(self.netlist))[0]
        except ValueError as error:
            raise MismatchFailed(str(error)) from None


def simulate(folder, name, text):
    """Run one deck in its folder and return its log. A failed or aborted run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return runner.run_ngspice(folder, name, text)[0]
    except runner.SimulationFailed as error:
        raise MismatchFailed(str(error)) from None


def library_for(corner, deck_lines):
    """The corner's cells, plus the project's files that a deck includes for the levels above them."""
    extra = {}
    for line in deck_lines:
        match = INCLUDE.match(line)
        if not match:
            continue
        path = (ROOT / "benches" / match.group(1)).resolve()
        if path.stem in corner.library:
            continue
        if not path.is_file():
            raise MismatchFailed(f"{DUTY_DECK} includes {match.group(1)}, which does not exist")
        extra = merge(extra, parse(path.read_text(), str(path))[0])
    return merge(corner.library, extra)


def duty_step(process):
    """The time step of the duty deck at a process, None for the buffer deck's own."""
    if not process:
        raise MismatchFailed("SIGNOFF_PROCESS is not set, so the duty deck's time step is not known")
    return DUTY_STEP_BY_PROCESS.get(process)


def duty_deck(corner, seed, blocks=None, step=None, nodeset=None):
    """The buffer testbench for one sample, run to DUTY_STOP_NS at the deck's step or the one given. Every
    transistor draws unless blocks are named, and nodeset maps nodes to the voltages that Newton starts from."""
    lines = logical_lines((ROOT / DUTY_DECK).read_text())
    subcircuits = library_for(corner, lines)
    body = [line for line in lines[1:] if not INCLUDE.match(line)]
    stops = [index for index, line in enumerate(body) if re.match(r"^\s*\.tran\s", line, re.I)]
    if len(stops) != 1 or not any("wrdata buffer.txt" in line for line in body):
        raise MismatchFailed(f"{DUTY_DECK} must hold one .tran and write buffer.txt")
    step = step or body[stops[0]].split()[1]
    body[stops[0]] = f".tran {step} {DUTY_STOP_NS}n"
    everything = blocks is None
    text, body, offsets = sample_netlist(subcircuits, body, subcircuits if everything else blocks, everything, seed)
    title = f"* noscal7 buffer duty cycle, {'no mismatch' if seed is None else f'mismatch seed {seed}'}"
    deck = "\n".join([title, f".include {corner.header}", "", text, "", *body, ""])
    return (with_nodeset(deck, nodeset) if nodeset else deck), offsets


def duty_sample(corner, seed, blocks=None, step=None, nodeset=None):
    folder = corner.folder / f"duty_seed_{seed:02d}"
    deck, offsets = duty_deck(corner, seed, blocks, step, nodeset)
    simulate(folder, "buffer", deck)
    path = folder / "buffer.txt"
    if not path.is_file():
        raise MismatchFailed("ngspice wrote no buffer.txt")
    try:
        wave = measure.read_wrdata(path)
        duty, rises, falls = measure.buffer_duty(wave, DUTY_CYCLES, DUTY_SETTLE_S)
        drift = settled(rises, falls)
    except ValueError as error:
        raise MismatchFailed(str(error)) from None
    frequency = DUTY_CYCLES / (rises[-1] - rises[0])
    return {"duty": duty, "frequency": frequency, "drift": drift} | summary(offsets)


def operating_point_deck(deck):
    """The deck's circuit with its transient taken out, solved at its operating point and written as ASCII."""
    circuit, found, _ = deck.partition("\n.control")
    if not found:
        raise MismatchFailed("the deck has no .control section to replace")
    lines = [line for line in circuit.splitlines() if not re.match(r"^\s*\.tran\s", line, re.I)]
    return "\n".join([*lines, ".control", "op", "set filetype=ascii", f"write {OPERATING_POINT_RAW}", "quit", ".endc",
                      ".end", ""])


def read_operating_point(path):
    """Node voltages of an ASCII rawfile of one operating point, without the devices' internal nodes (NAME#x)."""
    voltages = {name[2:-1]: value for name, value in measure.read_raw(path)
                if "#" not in name and re.fullmatch(r"v\(.+\)", name)}
    if not voltages:
        raise ValueError(f"{path}: no node voltages")
    return voltages


def with_nodeset(deck, voltages):
    """The deck with a .nodeset of the node voltages before its .control section."""
    circuit, found, control = deck.partition("\n.control")
    if not found:
        raise MismatchFailed("the deck has no .control section to place the nodeset before")
    entries = [f"v({node})={volts:.9g}" for node, volts in voltages.items()]
    lines, line = [], ".nodeset"
    for entry in entries:
        if len(line) + len(entry) > NODESET_WIDTH and line not in (".nodeset", "+"):
            lines.append(line)
            line = "+"
        line += f" {entry}"
    lines.append(line)
    return "\n".join([circuit, *lines]) + found + control


def nominal_nodeset(corner, deck, name):
    """Node voltages at the operating point of the deck, which must hold no mismatch."""
    folder = corner.folder / name
    simulate(folder, "operating_point", operating_point_deck(deck))
    try:
        return read_operating_point(folder / OPERATING_POINT_RAW)
    except ValueError as error:
        raise MismatchFailed(f"{name}: {error}") from None


def offset_times():
    """Start of the sample, start of the hold and the read window, in s from the operating point."""
    sample = SAMPLE_START_CYCLES * CYCLE_S
    hold = sample + SAMPLE_CYCLES * CYCLE_S
    return sample, hold, hold + READ_CYCLES[0] * CYCLE_S, hold + READ_CYCLES[1] * CYCLE_S


def drawn_top(corner, top, seed, blocks, shifted):
    """Subcircuit text, top lines, offsets and a description of one sample of a deck's top lines."""
    if shifted is None:
        text, top, offsets = sample_netlist(corner.library, top, blocks, False, seed)
        return text, top, offsets, "no mismatch" if seed is None else f"mismatch seed {seed}"
    text, top, paths, _ = rewrite(corner.library, top, blocks, False, lambda path: SIGMA_V if path == shifted else 0.0)
    if shifted not in paths:
        raise MismatchFailed(f"no drawn transistor {shifted} in the offset deck")
    offsets = {path: SIGMA_V if path == shifted else 0.0 for path in paths}
    return text, top, offsets, f"{SIGMA_V * 1e3:+g} mV on {shifted} alone"


def offset_deck(corner, seed, blocks=OFFSET_BLOCKS, shifted=None, step=None):
    """Bias, loop filter with hold asserted and regulator into a resistor, through one sample and hold of the vcm
    buffer's offset, as the controller runs it at the end of a wait.

    With shifted, the transistor at that path gets +SIGMA_V and every other drawn transistor none, in place of the
    seed's draws.
    """
    sample, hold, read_start, read_stop = offset_times()
    edge = CONTROL_EDGE_S
    azs = f"pwl(0 0 {sample:.6g} 0 {sample + edge:.6g} {{vdd}} {hold + CYCLE_S:.6g} {{vdd}} {hold + CYCLE_S + edge:.6g} 0)"
    azh = f"pwl(0 0 {hold:.6g} 0 {hold + edge:.6g} {{vdd}})"
    top = f"""Vdd vdd 0 {{vdd}}
Xbias ibias_pump ibias_ldo_out vcm vdd 0 azs azh bias
Npump_in ibias_pump ibias_pump 0 0 nmos_lvt l=40n nfin=6
Vibias ibias_ldo_out ibias_ldo 0
Vazs azs_drive 0 {azs}
Razs azs_drive azs 1k
Cw_azs azs 0 {{0.2f*30*wire_scale}}
Vazh azh_drive 0 {azh}
Razh azh_drive azh 1k
Cw_azh azh 0 {{0.2f*30*wire_scale}}
Vhold hold_drive 0 {{vdd}}
Rhold hold_drive hold 1k
Xlf vctrl vcm hold holdb 0 vdd 0 loopfilter
Xldo vctrl vcm vreg ibias_ldo vdd vdd 0 ldo
Rload vreg 0 {OFFSET_LOAD_OHM}
""".splitlines()
    text, top, offsets, state = drawn_top(corner, top, seed, blocks, shifted)
    middle = (read_start + read_stop) / 2
    window = f"from={read_start:.6g} to={read_stop:.6g}"
    control = [f"tran {step or OFFSET_STEP} {read_stop:.6g}",
               f"meas tran vcm_track avg v(vcm) from=0 to={sample:.6g}",
               f"meas tran vreg_hold avg v(vreg) {window}",
               f"meas tran vcm_hold avg v(vcm) {window}",
               f"meas tran vctrl_hold avg v(vctrl) {window}",
               f"meas tran ibias_hold avg i(vibias) {window}",
               "let shift = v(vreg) - v(vcm)",
               f"meas tran shift_early avg shift from={read_start:.6g} to={middle:.6g}",
               f"meas tran shift_late avg shift from={middle:.6g} to={read_stop:.6g}"]
    title = f"* noscal7 vctrl offset at mid-rail, {state}"
    return "\n".join([title, f".include {corner.header}", "", text, "", *top, ".control", *control, "quit",
                      ".endc", ".end", ""]), offsets


def offset_sample(corner, seed, blocks=OFFSET_BLOCKS, shifted=None):
    if shifted is not None:
        name = "shift_" + shifted.replace(".", "_")
    else:
        name = "nominal" if seed is None else f"seed_{seed:02d}"
    deck, offsets = offset_deck(corner, seed, blocks, shifted)
    output = simulate(corner.folder / f"offset_{name}", "offset", deck)
    try:
        values = read_printed(output, OFFSET_NAMES)
        settling(values)
    except ValueError as error:
        raise MismatchFailed(f"offset {name}: {error}") from None
    return values | summary(offsets)


def gain_deck(corner):
    """Regulator with the ring and a copy with the offset deck's resistor, each on its own bias block in track,
    both swept with vctrl from an ideal source around vdd/2."""
    top = f"""Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {{vdd/2}}
Xbias ibias_pump ibias_ldo vcm vdd 0 0 0 bias
Npump_in ibias_pump ibias_pump 0 0 nmos_lvt l=40n nfin=6
Xldo vctrl vcm vreg ibias_ldo vdd vdd 0 ldo
Xring vreg 0 0 0 0 0 n1 n2 n3 0 ring
Xbias_load ibias_pump_load ibias_ldo_load vcm_load vdd 0 0 0 bias
Npump_load ibias_pump_load ibias_pump_load 0 0 nmos_lvt l=40n nfin=6
Xldo_load vctrl vcm_load vreg_load ibias_ldo_load vdd vdd 0 ldo
Rload vreg_load 0 {OFFSET_LOAD_OHM}
""".splitlines()
    text, top, _ = sample_netlist(corner.library, top, (), False, None)
    sweep = (f"dc Vctrl {corner.vdd / 2 - GAIN_SPAN_V:.6f} {corner.vdd / 2 + GAIN_SPAN_V + 1e-9:.6f} "
             f"{GAIN_STEP_V}")
    return "\n".join(["* noscal7 regulator gain around mid-rail", f".include {corner.header}", "", text, "", *top,
                      ".control", "set wr_singlescale", "set wr_vecnames", sweep, "wrdata gain.txt v(vreg) v(vreg_load)",
                      "quit", ".endc", ".end", ""])


def gain_sample(corner):
    """Gain of the regulator with the ring and with the resistor, and the resistor copy's vreg at vdd/2."""
    folder = corner.folder / "offset_gain"
    simulate(folder, "gain", gain_deck(corner))
    try:
        wave = characterise.read_sweep(folder / "gain.txt")
        values = {"gain": gain(wave["v-sweep"], wave["v(vreg)"]),
                  "gain_resistive": gain(wave["v-sweep"], wave["v(vreg_load)"])}
    except (ValueError, KeyError) as error:
        raise MismatchFailed(f"offset gain: {error}") from None
    values["vreg_midrail"] = float(np.interp(corner.vdd / 2, wave["v-sweep"], wave["v(vreg_load)"]))
    return values


def start_deck(corner, seed, blocks=OFFSET_BLOCKS):
    """Bias block and regulator from a supply ramp, with the draws of the offset deck."""
    top = f"""Vdd vdd 0 pwl(0 0 {START_RAMP_US}u {{vdd}})
Xbias ibias_pump ibias_ldo_out vcm vdd 0 0 0 bias
Npump_in ibias_pump ibias_pump 0 0 nmos_lvt l=40n nfin=6
Vibias ibias_ldo_out ibias_ldo 0
Xldo vcm vcm vreg ibias_ldo vdd vdd 0 ldo
Rload vreg 0 {START_LOAD_OHM}
""".splitlines()
    text, top, _ = sample_netlist(corner.library, top, blocks, False, seed)
    title = f"* noscal7 bias start-up, {'no mismatch' if seed is None else f'mismatch seed {seed}'}"
    stop = START_STOP_US
    return "\n".join([title, f".include {corner.header}", "", text, "", *top, ".control",
                      f"tran 1n {stop}u", f"meas tran ibias_end avg i(vibias) from={stop - 0.5}u to={stop}u",
                      f"meas tran vcm_end avg v(vcm) from={stop - 0.5}u to={stop}u", "quit", ".endc", ".end", ""])


def started(corner, seed, blocks=OFFSET_BLOCKS):
    """Bias current into the regulator at the end of a supply ramp, in A."""
    name = "nominal" if seed is None else f"seed_{seed:02d}"
    output = simulate(corner.folder / f"start_{name}", "start", start_deck(corner, seed, blocks))
    try:
        return read_printed(output, ["ibias_end", "vcm_end"])["ibias_end"]
    except ValueError as error:
        raise MismatchFailed(f"start-up {name}: {error}") from None


def check_delvtrand(corner):
    """Transfer curves of one device of each kind with and without +SIGMA_V of delvtrand."""
    lines = ["* noscal7 delvtrand check", f".include {corner.header}", "Vdd vdd 0 {vdd}", "Vg g 0 0",
             "* the pmos gates sit at vdd - v(g), so |Vgs| is v(g) for both kinds", "Egp gp 0 vdd g 1"]
    for index, model in enumerate(CHECK_DEVICES):
        for shifted in (0, 1):
            drain = f"d{index}_{shifted}"
            extra = f" delvtrand={SIGMA_V}" if shifted else ""
            if model.startswith("p"):
                lines.append(f"Vm{index}_{shifted} {drain} 0 0")
                lines.append(f"Ncheck{index}_{shifted} {drain} gp vdd vdd {model} l=20n nfin=2{extra}")
            else:
                lines.append(f"Vm{index}_{shifted} vdd {drain} 0")
                lines.append(f"Ncheck{index}_{shifted} {drain} g 0 0 {model} l=20n nfin=2{extra}")
    saves = " ".join(f"i(vm{index}_{shifted})" for index in range(len(CHECK_DEVICES)) for shifted in (0, 1))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc Vg 0 {corner.vdd:.4f} 0.001",
              f"wrdata check.txt {saves}", "quit", ".endc", ".end", ""]
    folder = corner.folder / "delvtrand_check"
    simulate(folder, "check", "\n".join(lines))

    try:
        wave = characterise.read_sweep(folder / "check.txt")
        shifts = {model: threshold_shift(wave["v-sweep"], wave[f"i(vm{index}_0)"], wave[f"i(vm{index}_1)"])
                  for index, model in enumerate(CHECK_DEVICES)}
    except (ValueError, KeyError) as error:
        raise MismatchFailed(f"delvtrand check: {error}") from None
    for model, shift in shifts.items():
        print(f"delvtrand_shift_{model}_mv = {shift * 1e3:.3f}")
        if abs(shift + SIGMA_V) > CHECK_TOLERANCE_V:
            raise MismatchFailed(f"delvtrand of {SIGMA_V * 1e3:g} mV moves |Vgs| of {model} by {shift * 1e3:.3f} mV "
                                 f"at {CHECK_CURRENT_A:g} A, expected {-SIGMA_V * 1e3:g} mV")


# Benches

def in_parallel(job, seeds, workers, what="seed"):
    """job(seed) for every seed, workers at a time. Returns the results by seed and the failures."""
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(job, seed): seed for seed in seeds}
        for future in concurrent.futures.as_completed(futures):
            seed = futures[future]
            try:
                results[seed] = future.result()
            except (MismatchFailed, ValueError, OSError) as error:
                failures.append(f"{what} {seed}: {error}")
    return results, sorted(failures)


def summary(offsets):
    drawn = np.array(list(offsets.values()))
    return {"devices": drawn.size, "squares": float(np.sum(drawn ** 2))}


def drawn_sigma(results):
    """Check that every sample drew the same transistors at the stated sigma, and return the pooled sigma.

    The pooled sigma of n draws has a relative standard error of 1/sqrt(2n), and four of those are allowed.
    """
    counts = {result["devices"] for result in results.values()}
    if len(counts) != 1:
        raise MismatchFailed(f"the samples drew {sorted(counts)} transistors")
    total = sum(result["devices"] for result in results.values())
    pooled = math.sqrt(sum(result["squares"] for result in results.values()) / total)
    if abs(pooled / SIGMA_V - 1) > 4 / math.sqrt(2 * total):
        raise MismatchFailed(f"the offsets drawn have a sigma of {pooled * 1e3:.2f} mV, stated {SIGMA_V * 1e3:g} mV")
    return counts.pop(), pooled


def duty_bench(corner, workers, blocks=None):
    step = duty_step(os.environ.get("SIGNOFF_PROCESS", ""))
    check_delvtrand(corner)
    nodeset = nominal_nodeset(corner, duty_deck(corner, None, blocks, step)[0], "duty_nominal")
    seeds = range(FIRST_SEED, FIRST_SEED + SAMPLES)
    results, failures = in_parallel(lambda seed: duty_sample(corner, seed, blocks, step, nodeset), seeds, workers)
    duties = {seed: result["duty"] for seed, result in results.items()}
    for seed in sorted(duties):
        print(f"duty_pct_seed_{seed:02d} = {duties[seed]:.5g}")
        print(f"f_ghz_seed_{seed:02d} = {results[seed]['frequency'] / 1e9:.4g}")
    for seed in sorted(duties):
        print(f"duty_pct = {duties[seed]:.5g}")
    if failures:
        raise MismatchFailed("; ".join(failures))

    devices, pooled = drawn_sigma(results)
    seed, worst = worst_duty(duties)
    values = np.array(list(duties.values()))
    print(f"samples = {len(duties)}")
    print(f"sigma_mv = {SIGMA_V * 1e3:g}")
    print(f"drawn_sigma_mv = {pooled * 1e3:.4g}")
    print(f"transistors_drawn = {devices}")
    print(f"duty_worst_pct = {worst:.5g}")
    print(f"duty_worst_seed = {seed}")
    print(f"duty_min_pct = {values.min():.5g}")
    print(f"duty_max_pct = {values.max():.5g}")
    print(f"duty_mean_pct = {values.mean():.5g}")
    print(f"duty_sigma_pct = {values.std(ddof=1):.4g}")
    print(f"duty_drift_max_pct = {max(abs(result['drift']) for result in results.values()):.3g}")


def offset_job(corner, seed, blocks=OFFSET_BLOCKS):
    current = started(corner, seed, blocks)
    return offset_sample(corner, seed, blocks=blocks) | {"start": current}


def release_steps(values):
    """Step of vcm at the release in V, where the buffer goes from hold back to track, for one sample."""
    return values["vcm_track"] - values["vcm_hold"]


def offset_bench(corner, workers, blocks=OFFSET_BLOCKS):
    check_delvtrand(corner)
    sweep = gain_sample(corner)
    nominal = offset_job(corner, None)
    if not (nominal["start"] > 0 and nominal["ibias_hold"] > 0):
        raise MismatchFailed(f"the bias current into the regulator reads {nominal['start']:.3g} A after the ramp and "
                             f"{nominal['ibias_hold']:.3g} A in hold without mismatch")
    seeds = range(FIRST_SEED, FIRST_SEED + SAMPLES)
    results, failures = in_parallel(lambda seed: offset_job(corner, seed, blocks), seeds, workers)
    if failures:
        raise MismatchFailed("; ".join(failures))

    for seed, result in sorted(results.items()) + [("nominal", nominal)]:
        if abs(result["ibias_hold"] - result["start"]) > START_AGREEMENT * nominal["start"]:
            failures.append(f"{seed}: the bias current is {result['ibias_hold'] * 1e6:.4g} uA in hold "
                            f"and {result['start'] * 1e6:.4g} uA after the supply ramp")
        if abs(result["vctrl_hold"] - result["vcm_hold"]) > 1e-4:
            failures.append(f"{seed}: vctrl is {result['vctrl_hold']:.5f} V with hold asserted, vcm "
                            f"{result['vcm_hold']:.5f} V")
    if failures:
        raise MismatchFailed("; ".join(failures))

    # Offsets referred to vctrl, zero where the ring testbench puts mid-rail (vdd/2 from an ideal source)
    seeds = sorted(results)
    offsets = vctrl_offsets([results[seed]["vreg_hold"] for seed in seeds], sweep["vreg_midrail"], sweep["gain"])
    own = float(vctrl_offsets([nominal["vreg_hold"]], sweep["vreg_midrail"], sweep["gain"])[0])
    sigma = offset_statistics(offsets, own)
    vcm = offset_statistics([results[seed]["vcm_hold"] for seed in seeds], nominal["vcm_hold"])
    steps = np.array([release_steps(results[seed]) for seed in seeds])
    step_sigma = offset_statistics(steps, release_steps(nominal))
    worst = int(np.argmax(np.abs(offsets)))
    devices, pooled = drawn_sigma(results)
    currents = np.array([results[seed]["start"] for seed in seeds])
    for seed, offset, step, current in zip(seeds, offsets, steps, currents):
        print(f"vctrl_offset_seed_{seed:02d}_mv = {offset * 1e3:.4g}")
        print(f"vcm_release_step_seed_{seed:02d}_mv = {step * 1e3:.4g}")
        print(f"bias_current_seed_{seed:02d}_ua = {current * 1e6:.4g}")
    print(f"bias_current_nominal_ua = {nominal['start'] * 1e6:.4g}")
    print(f"bias_current_min_ua = {currents.min() * 1e6:.4g}")
    print(f"bias_current_max_ua = {currents.max() * 1e6:.4g}")
    print(f"regulator_gain = {sweep['gain']:.4g}")
    print(f"regulator_gain_resistive = {sweep['gain_resistive']:.4g}")
    print(f"vcm_nominal_v = {nominal['vcm_hold']:.5f}")
    print(f"vctrl_offset_nominal_mv = {own * 1e3:.4g}")
    print(f"vctrl_offset_mean_mv = {offsets.mean() * 1e3:.4g}")
    print(f"vcm_sigma_mv = {vcm * 1e3:.4g}")
    print(f"vcm_release_step_nominal_mv = {release_steps(nominal) * 1e3:.4g}")
    print(f"vcm_release_step_sigma_mv = {step_sigma * 1e3:.4g}")
    print(f"vcm_release_step_3sigma_mv = {3 * step_sigma * 1e3:.4g}")
    print(f"vctrl_offset_sigma_mv = {sigma * 1e3:.4g}")
    print(f"vctrl_offset_3sigma_mv = {3 * sigma * 1e3:.4g}")
    print(f"vctrl_offset_worst_mv = {offsets[worst] * 1e3:.4g}")
    print(f"vctrl_offset_worst_seed = {seeds[worst]}")
    print(f"offset_samples = {len(seeds)}")
    linear_figures(corner, workers, blocks, sweep["gain"], nominal, seeds, offsets - own)
    print(f"sigma_mv = {SIGMA_V * 1e3:g}")
    print(f"drawn_sigma_mv = {pooled * 1e3:.4g}")
    print(f"transistors_drawn = {devices}")


def linear_figures(corner, workers, blocks, regulator_gain, nominal, seeds, deviations):
    """Each drawn transistor's share of the offset from +SIGMA_V on it alone, their sum in power, and the residual
    of the seeds' offsets about the sum of the shares of their own draws."""
    paths = list(offset_deck(corner, None, blocks=blocks)[1])
    shifted, failures = in_parallel(lambda path: offset_sample(corner, None, blocks=blocks, shifted=path), paths,
                                    workers, what="transistor")
    if failures:
        raise MismatchFailed("; ".join(failures))
    shares = {path: float(vctrl_offsets([shifted[path]["vreg_hold"]], nominal["vreg_hold"], regulator_gain)[0])
              for path in paths}
    step_shares = {path: release_steps(shifted[path]) - release_steps(nominal) for path in paths}
    try:
        sigma, ranked = linear_sigma(shares)
        predicted = [linear_prediction(shares, draw(paths, seed)) for seed in seeds]
        residual = linear_residual(deviations, predicted)
        step_sigma, _ = linear_sigma(step_shares)
    except ValueError as error:
        raise MismatchFailed(f"linear sigma: {error}") from None

    for path, share in ranked:
        print(f"vctrl_offset_share {path} {share * 1e3:+.3f} mV")
    for rank, (path, share) in enumerate(ranked[:3], start=1):
        print(f"vctrl_offset_contributor_{rank}_device: {path}")
        print(f"vctrl_offset_contributor_{rank}_mv = {share * 1e3:.4g}")
    print(f"vctrl_offset_linear_sigma_mv = {sigma * 1e3:.4g}")
    print(f"vctrl_offset_linear_3sigma_mv = {3 * sigma * 1e3:.4g}")
    print(f"vctrl_offset_linear_residual_mv = {residual * 1e3:.3g}")
    print(f"vcm_release_step_linear_3sigma_mv = {3 * step_sigma * 1e3:.4g}")
    print(f"linear_transistors = {len(paths)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["duty", "offset"])
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--blocks", nargs="+", help="draw on these blocks only, for a breakdown by hand; by default "
                        "every transistor of the duty deck and the bias, hold switch and regulator of the offset deck")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    try:
        corner = Corner(os.environ)
        if args.bench == "duty":
            duty_bench(corner, args.workers, args.blocks)
        else:
            offset_bench(corner, args.workers, args.blocks or OFFSET_BLOCKS)
    except MismatchFailed as error:
        print(f"cpu_minutes = {runner.cpu_seconds() / 60:.2f}")
        sys.exit(f"mismatch {args.bench}: {error}")
    print(f"cpu_minutes = {runner.cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    main()
