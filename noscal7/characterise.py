"""Loop-model parameters measured from the transistor blocks at one corner."""

import copy
import math
import os
import re
import resource

import numpy as np

from noscal7 import fitted, measure, model, runner

ROOT = runner.ROOT
F_REF = runner.F_REF

# Instances, with the top level's net names
REFBUF = "xrefbuf ref_in ref vdd 0 refbuf"
PFD = "xpfd ref fdiv ovr_en ovr_up up upb dn dnb vdd 0 pfd"
PUMP = "xpump up upb dn dnb code5 code4 code3 code2 code1 code0 vctrl ibias_pump vdd 0 pump"
# frac_mode low: integer mode, the segment switch closed
LOOPFILTER = "xlf vctrl vcm hold holdb 0 vdd 0 loopfilter"
BIAS = "xbias ibias_pump ibias_ldo vcm vdd 0 0 0 bias"
# hold low as in lock, so the regulator sees vcm through its 2 us filter
LDO = "xldo vctrl vcm vreg ibias_ldo 0 vdd 0 ldo"
RING = "xring vreg band4 band3 band2 band1 band0 ring_n1 ring_n2 ring_n3 0 ring"
BUFFER = "xbuf ring_n1 ck_out ck_div vdd 0 buffer"
DIVIDER = "xdiv ck_div ck_en n4 n3 n2 n1 n0 fdiv fcnt vdd 0 divider"

# Wire loads between blocks, as in the top level
WIRES = {
    "ref": "Cw_ref ref 0 {0.2f*20*wire_scale}",
    "fdiv": "Cw_fdiv fdiv 0 {0.2f*30*wire_scale}",
    "up": "Cw_up up 0 {0.2f*8*wire_scale}\nCw_upb upb 0 {0.2f*8*wire_scale}",
    "dn": "Cw_dn dn 0 {0.2f*8*wire_scale}\nCw_dnb dnb 0 {0.2f*8*wire_scale}",
    "vctrl": "Cw_vctrl vctrl 0 {0.2f*40*wire_scale}",
    "vcm": "Cw_vcm vcm 0 {0.2f*30*wire_scale}",
    "ibias_pump": "Cw_ibp ibias_pump 0 {0.2f*30*wire_scale}",
    "ibias_ldo": "Cw_ibl ibias_ldo 0 {0.2f*30*wire_scale}",
    "vreg": "Cw_vreg vreg 0 {0.2f*10*wire_scale}",
    "ring": "Cw_n1 ring_n1 0 {0.2f*5*wire_scale}\nCw_n2 ring_n2 0 {0.15f*wire_scale}\n"
            "Cw_n3 ring_n3 0 {0.15f*wire_scale}",
    "ck_div": "Cw_ckdiv ck_div 0 {0.2f*15*wire_scale}",
}

# Ring tuning
CURVE_OFFSETS = (-0.12, -0.08, -0.04, 0.0, 0.04, 0.08, 0.12)
# One curve is measured first, at the band nearest the middle of the range (N = 14, where the noise estimate locks),
# and the model bench measures the bands that its locks end on
SEED_N = 14
FIRST_SETTLE_NS = 3.0
# The LDO rings for about a nanosecond after each level step. Above vcm it nears dropout and settles with a time
# constant of 0.5 ns at tt and slower at ss, so those levels settle longer.
LEVEL_SETTLE_NS = 1.5
ABOVE_SETTLE_NS = 3.0
TOP_SETTLE_NS = 4.5
LEVEL_PERIODS = 3.2
# A band step switches the gate capacitance of every bit that flips, and the LDO's output recovers from that
# charge kick. The window's last three periods read within 0.03 % of the settled value with 1.6 ns of settling
# before the window at the step from 15 to 16, which flips all five bits, and 1.2 ns at four flips (bands_vcm at
# ss with doubled wires, the slowest), so half a nanosecond a bit leaves close to a nanosecond to spare.
BAND_SETTLE_NS = 0.5
BAND_WINDOW_NS = 0.9
# The upper half of the bank runs in a deck of its own, at a step set by the frequency of the last band below it
SWEEP_SPLIT = 16
STEPS_A_CYCLE = 50
DELAY_BAND_TARGET = 4.0e9
RING_SAVES = "v(ring_n1) v(ring_n2) v(vreg)"

# LDO step
LDO_STEP_V = 0.01
LDO_STEP_NS = 3.0
LDO_STOP_NS = 6.0

# Pump
PUMP_CODES = np.array([1, 2, 4, 8, 12, 16, 17, 20, 24, 27, 31, 32, 40, 48, 55, 63])
PUMP_VCTRL = np.array([0.25, 0.30, 0.35, 0.40, 0.45])
LEAK_CODE = 27

# Detector: the divider edge alternates late and early by this much
DETECTOR_OFFSET_PS = 50.0
DETECTOR_CODE = 27
EDGE_SEARCH_S = 300e-12
DETECTOR_CYCLES = 2

# R1 in both modes, at the C1 node's range
R1_PROBE_A = 10e-6
R1_LEVELS_V = (-0.1, -0.05, 0.0, 0.05, 0.1)

# Hold path
HOLD_PROBE_A = 10e-6
SLEW_LOAD_F = 74e-12
SLEW_NS = 150.0
RAMP_US = 1.0
# The vdd/2 reference is still some 20 mV low 2 us into a cold start, so the record runs on until it settles
SETTLING_US = 5.0
SETTLING_STEP_NS = 50.0

GRID = 20e-12

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CharacterisationFailed(RuntimeError):
    pass


# Netlist values

def spice_number(text):
    """A SPICE number with its scale suffix (1.5k, 62p, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def header_parameters(text):
    """The .param values of the corner header."""
    values = {}
    for name, value in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)", text):
        values[name.lower()] = spice_number(value)
    return values


def element_value(text, parameters):
    """Value of a product such as {1.5k*res_scale}."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    value = 1.0
    for factor in expression.split("*"):
        factor = factor.strip().lower()
        if factor in parameters:
            value *= parameters[factor]
        else:
            value *= spice_number(factor)
    return value


def filter_values(netlist, parameters):
    """R1's two segments, C1 and C2 of the loopfilter subcircuit in the corner's netlist."""
    block = re.search(r"(?ims)^\.subckt\s+loopfilter\b(.*?)^\.ends", netlist)
    if not block:
        raise ValueError("the netlist holds no loopfilter subcircuit")
    values = {}
    for name in ("r1a", "r1b", "c1", "c2"):
        line = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(\S+)", block.group(1))
        if not line:
            raise ValueError(f"the loopfilter subcircuit has no {name.upper()}")
        values[name] = element_value(line.group(1), parameters)
    return values


# Waveforms

def read_sweep(path):
    """A wrdata table of a dc sweep (first column v-sweep or i-sweep)."""
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names = lines[0]
    if names[0] not in ("v-sweep", "i-sweep"):
        raise ValueError(f"{path}: first column is '{names[0]}', expected a dc sweep")
    try:
        table = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: non-numeric data") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")
    return {name: table[:, column] for column, name in enumerate(names)}


def window_frequencies(edges, windows, periods=3, spread=0.003):
    """Mean frequency over the last periods of the rising edges inside each (start, stop) window.

    Every window needs three edges, and the periods used must agree within the spread, so a stalled or
    unsettled level fails rather than borrowing edges from its neighbour.
    """
    edges = np.asarray(edges, dtype=float)
    result = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)][-(periods + 1):]
        if inside.size < 3:
            raise ValueError(f"{inside.size} edges in the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
        intervals = np.diff(inside)
        if intervals.max() > intervals.min() * (1 + spread):
            raise ValueError(f"periods from {intervals.min() * 1e12:.2f} to {intervals.max() * 1e12:.2f} ps in "
                             f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
        result.append(measure.frequency(inside))
    return np.array(result)


def edge_delays(causes, effects, longest):
    """For every effect edge, its delay after the latest cause edge before it."""
    causes = np.asarray(causes, dtype=float)
    effects = np.asarray(effects, dtype=float)
    if causes.size == 0 or effects.size == 0:
        raise ValueError("no edges to pair")
    index = np.searchsorted(causes, effects, side="right") - 1
    if np.any(index < 0):
        raise ValueError(f"an effect edge at {effects[index < 0][0]:.6g} s has no cause edge before it")
    delays = effects - causes[index]
    if np.any(delays > longest):
        raise ValueError(f"a delay of {delays.max() * 1e12:.1f} ps exceeds {longest * 1e12:.1f} ps")
    return delays


def detector_cycles(ref, fdiv, up_rise, up_fall, dn_rise, dn_fall, period):
    """Per reference edge: the divider offset, the time both outputs are on, and the UP minus DN delay.

    Each reference edge is paired with the edges within a quarter period of it.
    """
    ref = np.asarray(ref, dtype=float)
    rows = []
    for edge in ref:
        window = (edge - period / 4, edge + period / 4)

        def one(edges, name):
            edges = np.asarray(edges, dtype=float)
            found = edges[(edges > window[0]) & (edges < window[1])]
            if found.size != 1:
                raise ValueError(f"{found.size} {name} edges around the reference edge at {edge:.6g} s")
            return found[0]

        divider = one(fdiv, "fdiv")
        first = min(edge, divider)
        up_on, dn_on = one(up_rise, "UP rising"), one(dn_rise, "DN rising")
        up_off, dn_off = one(up_fall, "UP falling"), one(dn_fall, "DN falling")
        if min(up_on, dn_on) < first or up_off < up_on or dn_off < dn_on:
            raise ValueError(f"detector edges out of order around the reference edge at {edge:.6g} s")
        both = min(up_off, dn_off) - max(up_on, dn_on)
        if both <= 0:
            raise ValueError(f"UP and DN are never on together around the reference edge at {edge:.6g} s")
        rows.append((divider - edge, both, (up_on - edge) - (dn_on - divider)))
    return np.array(rows)


def width_offset(offsets, charges, up, dn, reset_pulse):
    """UP pulse minus DN pulse width, beyond the detector's timing, that the pump's charge per cycle shows.

    With the divider offset d (divider minus reference), the detector holds UP for max(d, 0) + reset and DN for
    max(-d, 0) + reset, so each cycle's charge gives (charge - that) / UP current. Returns the mean over the
    cycles and the largest difference between them.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape:
        raise ValueError("width offset needs a charge for each of two or more cycles")
    if not (offsets.max() > 0 > offsets.min()):
        raise ValueError("width offset needs cycles with the divider both late and early")
    if not (up > 0 and dn > 0 and reset_pulse > 0):
        raise ValueError("width offset needs positive pump currents and reset pulse")
    expected = up * (np.maximum(offsets, 0) + reset_pulse) - dn * (np.maximum(-offsets, 0) + reset_pulse)
    widths = (charges - expected) / up
    return float(widths.mean()), float(np.ptp(widths))


def _integrated_step(elapsed, poles):
    """Integral over time of the unit step response of real poles (Hz) at elapsed seconds."""
    elapsed = np.maximum(np.asarray(elapsed, dtype=float), 0.0)
    if len(poles) == 1:
        omega = 2 * np.pi * poles[0]
        return elapsed - (1 - np.exp(-omega * elapsed)) / omega
    first, second = sorted(2 * np.pi * np.asarray(poles, dtype=float))
    if second < first * (1 + 1e-6):
        second = first * (1 + 1e-6)
    tail = (second * (1 - np.exp(-first * elapsed)) / first
            - first * (1 - np.exp(-second * elapsed)) / second) / (second - first)
    return elapsed - tail


def _step_fit(starts, stops, values, step_time, poles):
    """Least-squares offset and height of a step through the poles, averaged over each interval."""
    shape = (_integrated_step(stops - step_time, poles) - _integrated_step(starts - step_time, poles)) / (stops - starts)
    design = np.column_stack([np.ones_like(shape), shape])
    solution, *_ = np.linalg.lstsq(design, values, rcond=None)
    residual = values - design @ solution
    return float(np.sqrt(np.mean(residual ** 2))), solution


def fit_poles(edges, values, step_time, lowest=20e6, highest=100e9):
    """One or two real poles of a step response sampled as averages between successive edges.

    values[k] is the mean over edges[k] to edges[k+1]. Returns (poles in Hz, rms residual over the step height).
    The second pole is kept only when it lowers the residual by a quarter and sits within 20 times the first.
    """
    edges = np.asarray(edges, dtype=float)
    values = np.asarray(values, dtype=float)
    if edges.size != values.size + 1:
        raise ValueError(f"{edges.size} edges for {values.size} intervals")
    if values.size < 8:
        raise ValueError(f"{values.size} intervals are too few for a fit")
    if not edges[0] < step_time < edges[-1]:
        raise ValueError("the step lies outside the record")
    if np.sum(edges[1:] <= step_time) < 2:
        raise ValueError("fewer than two intervals before the step")
    starts, stops = edges[:-1], edges[1:]

    # One pole, coarse grid then a finer one around the best
    def best_single(grid):
        scores = [(_step_fit(starts, stops, values, step_time, (pole,))[0], pole) for pole in grid]
        return min(scores)

    grid = np.geomspace(lowest, highest, 121)
    residual, pole = best_single(grid)
    residual, pole = best_single(pole * np.geomspace(0.93, 1.075, 41))
    single = (residual, (pole,))

    # Two poles
    best = (np.inf, None)
    grid = np.geomspace(lowest, highest, 61)
    for index, first in enumerate(grid):
        for second in grid[index:]:
            score = _step_fit(starts, stops, values, step_time, (first, second))[0]
            if score < best[0]:
                best = (score, (first, second))
    for _ in range(2):
        first, second = best[1]
        for a in first * np.geomspace(0.85, 1.18, 15):
            for b in second * np.geomspace(0.85, 1.18, 15):
                score = _step_fit(starts, stops, values, step_time, (a, b))[0]
                if score < best[0]:
                    best = (score, tuple(sorted((a, b))))
    double = best

    residual, poles = single
    if double[0] < 0.75 * single[0] and double[1][1] < 20 * double[1][0]:
        residual, poles = double
    height = _step_fit(starts, stops, values, step_time, poles)[1][1]
    if height == 0:
        raise ValueError("the record holds no step")
    return tuple(float(pole) for pole in poles), float(residual / abs(height))


def settling_pairs(time, value, spacing):
    """(time, value) samples every spacing seconds over the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise ValueError("settling record is empty or ragged")
    samples = np.arange(time[0], time[-1] + spacing / 2, spacing)
    samples = samples[samples <= time[-1]]
    return tuple((float(at), float(np.interp(at, time, value))) for at in samples)


# Decks

def bits(value, width):
    return dict(zip(range(width - 1, -1, -1), runner.bits(value, width)))


def deck(corner, title, body, analysis, controls, divider=False):
    include = f".include {ROOT}/spice/divider.sp\n" if divider else ""
    return f"""* noscal7 characterisation: {title}
{corner.includes()}
{include}
{body}

{analysis}
.control
set wr_singlescale
set wr_vecnames
{controls}
quit
.endc
.end
"""


def run(corner, name, text, ledger):
    """Run one deck and charge its CPU time to the ledger."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        runner.simulate(corner, name, text)
    except runner.SimulationFailed as error:
        raise CharacterisationFailed(str(error)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    ledger[name] = seconds
    print(f"{name}_ngspice_cpu_s = {seconds:.1f}")


# The pump's dc sweeps, the ring's noise at its bias points, the band sweeps and the LDO, delay, detector and jitter
# decks find their operating points by source stepping. It took a tenth of the time of gmin stepping or less (32
# operating points of the ring's noise deck in 1.9 s against 20.3 s at tt) and gave the same currents and noise
# within 4 ppm. Should it fail, the deck runs again as written, with gmin stepping. The tuning curves keep gmin
# stepping, because their operating point took a quarter of a second either way and source stepping failed on
# band 17 at ff.
SOURCE_STEPPING = ".option gminsteps=0"


def run_source_stepping(corner, name, text, ledger):
    """Run one deck with its operating points found by source stepping, and as written where that fails."""
    title, newline, rest = text.partition("\n")
    try:
        run(corner, name, f"{title}{newline}{SOURCE_STEPPING}\n{rest}", ledger)
        return
    except CharacterisationFailed as error:
        print(f"note: {name}: source stepping failed ({error}); the deck runs again with gmin stepping")
    log = corner.folder / f"{name}.log"
    if log.is_file():
        log.replace(corner.folder / f"{name}_source_stepping.log")
    run(corner, name, text, ledger)


def wave(corner, name):
    path = corner.folder / f"{name}.txt"
    if not path.is_file():
        raise CharacterisationFailed(f"{name}: ngspice wrote no {path.name}")
    try:
        return measure.read_wrdata(path)
    except ValueError as error:
        raise CharacterisationFailed(str(error)) from None


def control_sources(levels):
    """Controller outputs through 1 kOhm, each a level or a PWL given in volts."""
    lines = []
    for net, level in levels.items():
        value = level if isinstance(level, str) else f"{{vdd*{level}}}"
        lines.append(f"v{net} {net}_drive 0 {value}\nr{net} {net}_drive {net} 1k")
    return "\n".join(lines)


def supply(ramp=None):
    if ramp:
        return f"vsupply vdd 0 pwl(0 0 {ramp} {{vdd}})"
    return "vsupply vdd_pad 0 {vdd}\nrsupply vdd_pad vdd 1\ncdecap vdd 0 200p"


def oscillator_body(band_controls, vctrl_wave, divider=False):
    """LDO, ring and buffer on the bias block, ck_div loaded by the divider or its input stand-in."""
    lines = [supply(), BIAS, LDO, RING, BUFFER,
             "Nbias_pump ibias_pump ibias_pump 0 0 nmos_lvt l=40n nfin=6 $ the pump's bias input",
             f"vctrl vctrl 0 {vctrl_wave}", control_sources(band_controls), "cload ck_out 0 50f"]
    lines += [WIRES[net] for net in ("vctrl", "vcm", "ibias_pump", "ibias_ldo", "vreg", "ring", "ck_div")]
    if divider:
        # ck_en low at the operating point, as in reset, so the divider's dynamic nodes start precharged
        # fdiv loaded by the detector, held clear by its override, so that its edge is the one the loop sees
        lines += [DIVIDER, control_sources({"n4": 1, "n3": 0, "n2": 0, "n1": 0, "n0": 0,
                                            "ck_en": "pwl(0 0 0.5n 0 0.52n {vdd})", "ovr_en": 1, "ovr_up": 0}),
                  PFD, "vref_idle ref 0 0", WIRES["fdiv"], "cfcnt fcnt 0 {1f+0.2f*20*wire_scale}"]
    else:
        # The divider costs three quarters of the run time, so the tuning decks load ck_div with its clock
        # input only. The delay deck runs the real divider and checks the frequency against these decks.
        lines.append("cdivider ck_div 0 2f")
    # The operating point leaves the ring at its balance point, so a short pulse starts it
    lines.append("ikick 0 ring_n1 pulse(0 500u 0 10p 10p 40p 1)")
    lines.append(runner.OSCILLATOR_TOLERANCES)
    return "\n".join(lines)


def pwl(points):
    """A PWL source with its corners on the 20 ps grid, because corners off the grid of the time step made
    steps so short that wrdata printed the same time twice."""
    corners = [(round(time / GRID) * GRID, value) for time, value in points]
    return "pwl(" + " ".join(f"{time * 1e9:.3f}n {value:.6f}" for time, value in corners) + ")"


def stop_time(last_corner):
    """Stop time in ns, a little after the last PWL corner and on the same grid."""
    return (math.ceil(last_corner / GRID - 1e-6) + 3) * GRID * 1e9


def band_levels(band):
    return {f"band{bit}": level for bit, level in bits(band, 5).items()}


def ring_edges(data):
    """Rising crossings of ring_n1 over ring_n2, which do not move with the ring's swing."""
    return measure.crossings(data["time"], data["v(ring_n1)"] - data["v(ring_n2)"], 0.0, "rise")


def sweep_schedule(bands, vdd):
    """Band-code waves that step through the bands in one run, the window in which each band is read, and the
    time of the last step.

    Every step starts on the 20 ps grid, so that the two corners of a step never fall on the same point of the PWL.
    """
    start, previous, windows, steps = 0.0, None, [], []
    for band in bands:
        if previous is None:
            settle = FIRST_SETTLE_NS
        else:
            settle = BAND_SETTLE_NS * bin(band ^ previous).count("1")
        start = math.ceil(start / GRID - 1e-6) * GRID
        begin = start + settle * 1e-9
        # Higher bands run slower, so the windows stretch with the code and hold three periods at ss
        window = BAND_WINDOW_NS * 1e-9 * (1 + 0.075 * band)
        windows.append((begin, begin + window))
        steps.append((start, bits(band, 5)))
        start, previous = begin + window, band
    levels = {}
    for bit in range(5):
        points = []
        for time, code in steps:
            volts = code[bit] * vdd
            if not points:
                points.append((0.0, volts))
            elif points[-1][1] != volts:
                points.append((time, points[-1][1]))
                points.append((time + GRID, volts))
        points.append((start + 0.1e-9, points[-1][1]))
        levels[f"band{bit}"] = pwl(points)
    return levels, windows, start


def sweep_step(frequency, shortest):
    """Longest time step in ps, in tenths, that gives STEPS_A_CYCLE steps a cycle at the frequency, and never less
    than the shortest step given."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"no time step for a ring at {frequency} Hz")
    if not (math.isfinite(shortest) and shortest > 0):
        raise ValueError(f"the shortest step is {shortest} ps")
    return max(math.floor(1e13 / (STEPS_A_CYCLE * frequency) + 1e-9) / 10, shortest)


def sweep_run(corner, vcm, bands, step_ps, name, ledger):
    """Mid-rail frequencies of the bands stepped through in one run at the given time step."""
    levels, windows, start = sweep_schedule(bands, corner.vdd)
    body = oscillator_body(levels, f"{vcm:.6f}")
    text = deck(corner, f"bands {bands[0]} to {bands[-1]} at vcm", body,
                f".tran {step_ps:g}p {stop_time(start):.3f}n",
                f"save {RING_SAVES}\nrun\nwrdata {name}.txt {RING_SAVES}")
    run_source_stepping(corner, name, text, ledger)
    edges = ring_edges(wave(corner, name))
    try:
        return window_frequencies(edges, windows)
    except ValueError as error:
        raise CharacterisationFailed(f"{name}: {error}") from None


def band_sweep(corner, vcm, ledger):
    """Every band at vcm, stepped through as the band search does, each half of the bank in a run of its own.

    The upper half runs at the longest step that gives 50 steps a cycle at the last band of the lower half, which
    the bank's order makes faster than every band above it. Should a band of the upper half still run faster than
    that, the upper half runs again at the corner's own step.
    """
    lower = list(range(SWEEP_SPLIT))
    upper = list(range(SWEEP_SPLIT, 2 ** runner.BAND_BITS))
    shortest = corner.time_step_ps
    fast = sweep_run(corner, vcm, lower, shortest, f"bands_vcm_{lower[0]:02d}", ledger)
    try:
        step = sweep_step(float(fast[-1]), shortest)
    except ValueError as error:
        raise CharacterisationFailed(f"bands_vcm: {error}") from None
    name = f"bands_vcm_{upper[0]:02d}"
    slow = sweep_run(corner, vcm, upper, step, name, ledger)
    if step > shortest and slow.max() * STEPS_A_CYCLE * step * 1e-12 > 1 + 1e-9:
        slow = sweep_run(corner, vcm, upper, shortest, f"{name}_fine", ledger)
    return np.concatenate([fast, slow])


def expected_frequency(midrail, vcm, vctrl):
    """A cautious guess of the ring frequency at vctrl, used only to size the windows.

    It takes the ring as f = k (1.25 vctrl - 0.25 V) below vcm, and never less than a quarter of the mid-rail
    value. Above vcm the LDO runs into dropout, so the guess stays at the mid-rail value.
    """
    ratio = (1.25 * vctrl - 0.25) / (1.25 * vcm - 0.25)
    return midrail * min(max(ratio, 0.25), 1.0)


def tuning_curve(corner, band, vcm, midrail, ledger):
    """f(vctrl) of one band, the levels stepped upwards in one run."""
    name = f"curve_{band:02d}"
    points, windows, start = [], [], 0.0
    levels = [vcm + offset for offset in CURVE_OFFSETS]
    for index, level in enumerate(levels):
        settle = LEVEL_SETTLE_NS if level <= vcm else ABOVE_SETTLE_NS
        settle = {0: FIRST_SETTLE_NS, len(levels) - 1: TOP_SETTLE_NS}.get(index, settle)
        if points:
            points.append((start + GRID, level))
        else:
            points.append((0.0, level))
        begin = start + settle * 1e-9
        window = LEVEL_PERIODS / expected_frequency(midrail, vcm, level)
        windows.append((begin, begin + window))
        start = begin + window
        points.append((start, level))
    body = oscillator_body(band_levels(band), pwl(points))
    text = deck(corner, f"band {band} tuning", body, f".tran {corner.time_step_ps:g}p {stop_time(start):.3f}n",
                f"save {RING_SAVES} v(vctrl)\nrun\nwrdata {name}.txt {RING_SAVES} v(vctrl)")
    run(corner, name, text, ledger)
    data = wave(corner, name)
    edges = ring_edges(data)
    try:
        frequency = window_frequencies(edges, windows)
    except ValueError as error:
        raise CharacterisationFailed(f"{name}: {error}") from None
    vctrl = np.array([np.interp(0.5 * (a + b), data["time"], data["v(vctrl)"]) for a, b in windows])
    return model.Band(vctrl=vctrl, frequency=frequency)


def ldo_response(corner, band, vcm, ledger):
    """Poles of the ring frequency's response to a small vctrl step, the LDO loaded by the running ring."""
    name = "ldo_step"
    step = LDO_STEP_NS * 1e-9
    wave_text = pwl([(0.0, vcm), (step, vcm), (step + GRID, vcm + LDO_STEP_V)])
    body = oscillator_body(band_levels(band), wave_text)
    text = deck(corner, f"vctrl step at band {band}", body, f".tran {corner.time_step_ps:g}p {LDO_STOP_NS:g}n",
                f"save {RING_SAVES}\nrun\nwrdata {name}.txt {RING_SAVES}")
    run_source_stepping(corner, name, text, ledger)
    edges = ring_edges(wave(corner, name))
    edges = edges[edges > step - 1.0e-9]
    frequency = 1 / np.diff(edges)
    try:
        poles, residual = fit_poles(edges, frequency, step + GRID / 2)
    except ValueError as error:
        raise CharacterisationFailed(f"{name}: {error}") from None
    before = frequency[edges[1:] <= step]
    after = frequency[edges[:-1] >= step + 1.5e-9]
    gain = (after.mean() - before.mean()) / LDO_STEP_V
    peak = (frequency.max() - before.mean()) / (after.mean() - before.mean()) - 1
    return poles, residual, gain, peak


def delays(corner, band, vcm, ledger):
    """Buffer and divider delays, and the ring frequency with the real divider on ck_div."""
    name = "delays"
    stop = FIRST_SETTLE_NS + 2.5
    body = oscillator_body(band_levels(band), f"{vcm:.6f}", divider=True)
    saves = RING_SAVES.split() + ["v(ck_div)", "v(fdiv)"]
    text = deck(corner, f"buffer and divider delays at band {band}", body,
                f".tran {corner.time_step_ps:g}p {stop:g}n", f"save {' '.join(saves)}\nrun\nwrdata {name}.txt {' '.join(saves)}",
                divider=True)
    run_source_stepping(corner, name, text, ledger)
    data = wave(corner, name)
    time = data["time"]
    late = time > FIRST_SETTLE_NS * 1e-9
    node = data["v(ring_n1)"]
    ring = measure.crossings(time, node, float(node[late].mean()), "rise")
    ck_div = measure.crossings(time, data["v(ck_div)"], corner.vdd / 2, "rise")
    fdiv = measure.crossings(time, data["v(fdiv)"], corner.vdd / 2, "rise")
    late_ck_div = ck_div[ck_div > FIRST_SETTLE_NS * 1e-9]
    try:
        edge = fitted.fit_edge(*edge_times(time, data["v(fdiv)"], corner.vdd, fdiv[fdiv > 0.5e-9]))
    except ValueError as error:
        raise CharacterisationFailed(f"{name}: fdiv edge: {error}") from None
    fdiv = fdiv[fdiv > 0.5e-9]
    # The run still settles from its operating point by about 150 ppm a nanosecond, so the comparison with
    # the tuning deck takes the last nanosecond
    window = ((stop - 1.0) * 1e-9, stop * 1e-9)
    try:
        frequency = window_frequencies(ring_edges(data), [window])[0]
        period = 1 / frequency
        buffer_delay = edge_delays(ring, late_ck_div, period).mean()
        if fdiv.size < 1:
            raise ValueError("no fdiv edge after the first half nanosecond")
        divider_delay = edge_delays(ck_div, fdiv, period).mean()
    except ValueError as error:
        raise CharacterisationFailed(f"{name}: {error}") from None
    return float(buffer_delay), float(divider_delay), frequency, edge


def edge_times(time, value, vdd, middles):
    """Mean 10-50% and 50-90% times of the rising edges whose 50% crossings are given."""
    time = np.asarray(time, dtype=float)
    lows = measure.crossings(time, value, 0.1 * vdd, "rise")
    highs = measure.crossings(time, value, 0.9 * vdd, "rise")
    if len(middles) < 1:
        raise ValueError("no rising edge to time")
    lower, upper = [], []
    for middle in middles:
        low = lows[(lows < middle) & (lows > middle - EDGE_SEARCH_S)]
        high = highs[(highs > middle) & (highs < middle + EDGE_SEARCH_S)]
        if low.size != 1 or high.size != 1:
            raise ValueError(f"the edge at {middle:.6g} s has {low.size} 10% and {high.size} 90% crossings near it")
        lower.append(middle - low[0])
        upper.append(high[0] - middle)
    return float(np.mean(lower)), float(np.mean(upper))


def detector(corner, vcm, edge, tables, ledger, lag=0.0):
    """Reset pulse and UP/DN skew, the divider edge alternately late and early.

    lag moves every divider edge later, so that they straddle a slow reference buffer's output."""
    name = "detector" if lag == 0 else "detector_lagged"
    period = 1 / F_REF
    first = 1.5e-9
    offsets = [DETECTOR_OFFSET_PS * 1e-12 * (1 if cycle % 2 == 0 else -1) for cycle in range(DETECTOR_CYCLES)]

    # fdiv with the divider's fitted edge. Each cycle's offset takes over while fdiv is high, a quarter period
    # after the edge before, so that no edge moves while it switches.
    points = [(0.0, offsets[0])]
    for cycle in range(1, DETECTOR_CYCLES):
        change = first + lag + (cycle - 0.75) * period + offsets[cycle - 1]
        points += [(change, offsets[cycle - 1]), (change + 20e-12, offsets[cycle])]
    shift = "vshift shift 0 pwl(" + " ".join(f"{time * 1e9:.4f}n {value * 1e12:.3f}" for time, value in points) + ")"
    start = first + lag - fitted.edge_delay(*edge)
    divider = fitted.edge_lines("fdiv", f"{F_REF:.6e} * (time - {start:.6e} - v(shift) * 1e-12)", F_REF, edge,
                                ground="0")
    stop = first + lag + (DETECTOR_CYCLES - 0.25) * period
    code = {f"code{bit}": level for bit, level in bits(DETECTOR_CODE, 6).items()}
    code |= {"ovr_en": f"pwl(0 {{vdd}} 0.4n {{vdd}} 0.43n 0)", "ovr_up": 0}
    body = "\n".join([
        supply(), REFBUF, PFD, PUMP, BIAS, shift, *divider,
        f"vref ref_source 0 pulse(0 {{vdd}} {(first - 50e-12) * 1e9:.4f}n 100p 100p {period * 0.5e9 - 0.1:.4f}n "
        f"{period * 1e9:.4f}n)",
        "rref ref_source ref_in 1k",
        control_sources(code),
        f"vctrl vctrl 0 {vcm:.6f}",
        "Nbias_ldo ibias_ldo ibias_ldo 0 0 nmos_slvt l=40n nfin=4 $ the LDO's bias input",
        *[WIRES[net] for net in ("ref", "fdiv", "up", "dn", "vctrl", "vcm", "ibias_pump", "ibias_ldo")]])
    saves = ["v(ref_in)", "v(ref)", "v(fdiv)", "v(up)", "v(dn)", "i(vctrl)"]
    text = deck(corner, "detector reset pulse and skew", body, f".tran 2p {stop * 1e9:.3f}n",
                f"save {' '.join(saves)}\nrun\nwrdata {name}.txt {' '.join(saves)}")
    run_source_stepping(corner, name, text, ledger)
    data = wave(corner, name)
    time, half = data["time"], corner.vdd / 2
    edges = {net: {edge: measure.crossings(time, data[f"v({net})"], half, edge) for edge in ("rise", "fall")}
             for net in ("ref_in", "ref", "fdiv", "up", "dn")}
    try:
        rows = detector_cycles(edges["ref"]["rise"], edges["fdiv"]["rise"], edges["up"]["rise"],
                               edges["up"]["fall"], edges["dn"]["rise"], edges["dn"]["fall"], period)
        if rows.shape[0] != DETECTOR_CYCLES:
            raise ValueError(f"{rows.shape[0]} detector cycles, {DETECTOR_CYCLES} expected")
        refbuf_delay = edge_delays(edges["ref_in"]["rise"], edges["ref"]["rise"], period / 4).mean()

        # With doubled wires at tt the reference buffer takes 54 ps, more than the divider's 50 ps lead, so the
        # deck is run once more with the divider edges moved by the buffer's measured delay.
        if not (np.all(rows[::2, 0] > 0) and np.all(rows[1::2, 0] < 0)):
            if lag == 0 and refbuf_delay > 0:
                return detector(corner, vcm, edge, tables, ledger, lag=float(refbuf_delay))
            raise ValueError("the divider edge is not late and early in turn")

        # Charge into vctrl over each cycle, from a quarter period before its reference edge
        charges = []
        for reference in edges["ref"]["rise"]:
            inside = (time >= reference - period / 4) & (time <= min(reference + 0.75 * period, time[-1]))
            if time[inside][-1] - time[inside][0] < 0.95 * period:
                raise ValueError(f"the run ends {(time[-1] - reference) * 1e12:.0f} ps after a reference edge")
            charges.append(np.trapezoid(data["i(vctrl)"][inside], time[inside]))
        up = np.interp(vcm, PUMP_VCTRL, tables["up"][list(PUMP_CODES).index(DETECTOR_CODE)])
        dn = np.interp(vcm, PUMP_VCTRL, tables["dn"][list(PUMP_CODES).index(DETECTOR_CODE)])
        offset, spread = width_offset(rows[:, 0], charges, up, dn, rows[:, 1].mean())
    except ValueError as error:
        raise CharacterisationFailed(f"{name}: {error}") from None
    return rows, float(refbuf_delay), offset, spread


def pump_tables(corner, ledger):
    """UP and DN currents on the code and vctrl grid, from dc sweeps of vctrl."""
    name = "pump"
    directions = {"up": {"up": 1, "upb": 0, "dn": 0, "dnb": 1}, "dn": {"up": 0, "upb": 1, "dn": 1, "dnb": 0}}
    controls = ["save i(vset)"]
    for direction, levels in directions.items():
        for net, level in levels.items():
            controls.append(f"alter v{net} dc={level * corner.vdd:.6f}")
        for code in PUMP_CODES:
            for bit, level in bits(int(code), 6).items():
                controls.append(f"alter vcode{bit} dc={level * corner.vdd:.6f}")
            step = PUMP_VCTRL[1] - PUMP_VCTRL[0]
            controls.append(f"dc vset {PUMP_VCTRL[0]:.4f} {PUMP_VCTRL[-1] + step / 4:.4f} {step:.4f}")
            controls.append(f"wrdata {name}_{direction}_{code:02d}.txt i(vset)")
            controls.append("destroy all")
    sources = {net: 0 for net in ("up", "upb", "dn", "dnb")} | {f"code{bit}": 0 for bit in range(6)}
    body = "\n".join([supply(), PUMP, BIAS, control_sources(sources), "vset vctrl 0 0.35",
                      "Nbias_ldo ibias_ldo ibias_ldo 0 0 nmos_slvt l=40n nfin=4 $ the LDO's bias input",
                      *[WIRES[net] for net in ("up", "dn", "vctrl", "ibias_pump", "ibias_ldo")]])
    run_source_stepping(corner, name, deck(corner, "pump currents against code and vctrl", body, "", "\n".join(controls)),
                        ledger)
    tables = {}
    for direction in directions:
        rows = []
        for code in PUMP_CODES:
            try:
                sweep = read_sweep(corner.folder / f"{name}_{direction}_{code:02d}.txt")
            except ValueError as error:
                raise CharacterisationFailed(f"{name}: {error}") from None
            if sweep["v-sweep"].size != PUMP_VCTRL.size or np.any(np.abs(sweep["v-sweep"] - PUMP_VCTRL) > 1e-6):
                raise CharacterisationFailed(f"{name}: code {code} swept {sweep['v-sweep']}, not {PUMP_VCTRL}")
            current = sweep["i(vset)"]
            rows.append(current if direction == "up" else -current)
        tables[direction] = np.array(rows)
    return tables


def leak(corner, vcm, ledger):
    """Current into vctrl with the pump idle at the leak code, the switch open and the LDO input attached."""
    name = "leak"
    sources = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "hold": 0}
    sources |= {f"code{bit}": level for bit, level in bits(LEAK_CODE, 6).items()}
    sources |= {f"band{bit}": 0 for bit in range(5)}
    body = "\n".join([supply(), PUMP, LOOPFILTER, BIAS, LDO, RING, control_sources(sources), f"vset vctrl 0 {vcm:.6f}",
                      *[WIRES[net] for net in ("up", "dn", "vctrl", "vcm", "ibias_pump", "ibias_ldo", "vreg", "ring")]])
    controls = f"save i(vset)\ndc vset {vcm:.6f} {vcm + 0.0015:.6f} 0.001\nwrdata {name}.txt i(vset)"
    run(corner, name, deck(corner, "leak into vctrl", body, "", controls), ledger)
    try:
        sweep = read_sweep(corner.folder / f"{name}.txt")
    except ValueError as error:
        raise CharacterisationFailed(f"{name}: {error}") from None
    return float(sweep["i(vset)"][0])


def segment_resistances(rising, falling, probe, segment, series):
    """R1 in integer and fractional mode at each C1 level, from the vctrl levels at a probe current of +probe and
    -probe, with the netlist's segments as bounds.

    Integer mode must lie between the first segment and both in series, and fractional mode within 1 % of both.
    """
    for sweep in (rising, falling):
        missing = [name for name in ("v-sweep", "v(vctrl_integer)", "v(vctrl_fractional)") if name not in sweep]
        if missing:
            raise ValueError(f"the sweep has no {', '.join(missing)}")
    levels = rising["v-sweep"]
    if levels.size != falling["v-sweep"].size or np.any(np.abs(levels - falling["v-sweep"]) > 1e-9):
        raise ValueError("the two probe currents were swept over different C1 levels")
    if not probe > 0:
        raise ValueError(f"probe current {probe:g} A is not positive")
    result = {"levels": levels}
    for mode, low, high in (("integer", segment, series), ("fractional", 0.99 * series, 1.01 * series)):
        resistance = (rising[f"v(vctrl_{mode})"] - falling[f"v(vctrl_{mode})"]) / (2 * probe)
        outside = (resistance < low) | (resistance > high)
        if np.any(outside):
            raise ValueError(f"R1 in {mode} mode reads {resistance[outside][0]:.1f} ohm, outside "
                             f"{low:.1f} to {high:.1f} ohm")
        result[mode] = resistance
    return result


def r1_modes(corner, vcm, segment, series, ledger):
    """R1 with the segment switch closed and open, hold off, over the C1 node's range around vcm."""
    name = "r1_modes"
    body = "\n".join([supply(), control_sources({"hold": 0, "frac_integer": 0, "frac_fractional": 1}),
                      "vlevel level 0 0", "vvcm vcm level 0",
                      *[f"x{mode} vctrl_{mode} vcm hold holdb_{mode} frac_{mode} vdd 0 loopfilter\n"
                        f"vc1_{mode} x{mode}.c1 level 0\ni{mode} 0 vctrl_{mode} 0"
                        for mode in ("integer", "fractional")]])
    levels = vcm + np.array(R1_LEVELS_V)
    step = levels[1] - levels[0]
    controls = ["save v(vctrl_integer) v(vctrl_fractional)"]
    for direction, sign in (("rising", 1), ("falling", -1)):
        controls += [f"alter iinteger dc={sign * R1_PROBE_A:g}", f"alter ifractional dc={sign * R1_PROBE_A:g}",
                     f"dc vlevel {levels[0]:.6f} {levels[-1] + step / 4:.6f} {step:.6f}",
                     f"wrdata {name}_{direction}.txt v(vctrl_integer) v(vctrl_fractional)", "destroy all"]
    run(corner, name, deck(corner, "R1 in integer and fractional mode", body, "", "\n".join(controls)), ledger)
    try:
        sweeps = [read_sweep(corner.folder / f"{name}_{direction}.txt") for direction in ("rising", "falling")]
        result = segment_resistances(*sweeps, R1_PROBE_A, segment, series)
    except ValueError as error:
        raise CharacterisationFailed(f"{name}: {error}") from None
    if result["levels"].size != levels.size or np.any(np.abs(result["levels"] - levels) > 1e-6):
        raise CharacterisationFailed(f"{name}: C1 swept {result['levels']}, not {levels}")
    return result


def hold_path(corner, ledger):
    """Settled vcm and the resistance from the C1 node to it with hold on, from a dc sweep of a probe current."""
    name = "hold_dc"
    body = "\n".join([supply(), LOOPFILTER, BIAS, control_sources({"hold": 1}),
                      "iprobe 0 vctrl 0", "Npump_in ibias_pump ibias_pump 0 0 nmos_lvt l=40n nfin=6",
                      "Nldo_in ibias_ldo ibias_ldo 0 0 nmos_slvt l=40n nfin=4",
                      *[WIRES[net] for net in ("vctrl", "vcm", "ibias_pump", "ibias_ldo")]])
    controls = (f"save v(xlf.c1) v(vcm)\ndc iprobe {-HOLD_PROBE_A:g} {HOLD_PROBE_A * 1.01:g} {HOLD_PROBE_A / 2:g}\n"
                f"wrdata {name}.txt v(xlf.c1) v(vcm)")
    run(corner, name, deck(corner, "hold path resistance and vcm", body, "", controls), ledger)
    try:
        sweep = read_sweep(corner.folder / f"{name}.txt")
    except ValueError as error:
        raise CharacterisationFailed(f"{name}: {error}") from None
    current, c1 = sweep["i-sweep"], sweep["v(xlf.c1)"]
    middle = int(np.argmin(np.abs(current)))
    if current.size != 5 or abs(current[middle]) > 1e-12:
        raise CharacterisationFailed(f"{name}: the probe swept {current}")
    r_hold = float(np.polyfit(current, c1, 1)[0])
    return r_hold, float(sweep["v(vcm)"][middle]), float(c1[middle])


def vcm_slew(corner, c1, ledger):
    """Peak current from the vcm buffer into C1 at +20 %, the C1 node starting at 0 V."""
    name = "vcm_slew"
    extra = max(SLEW_LOAD_F - c1, 0.0)
    body = "\n".join([supply(), LOOPFILTER.replace(" vcm ", " vcm_filter "), BIAS, "vsense vcm vcm_filter 0",
                      control_sources({"hold": 1}), f"cextra xlf.c1 0 {extra:.6e}",
                      "Npump_in ibias_pump ibias_pump 0 0 nmos_lvt l=40n nfin=6",
                      "Nldo_in ibias_ldo ibias_ldo 0 0 nmos_slvt l=40n nfin=4",
                      *[WIRES[net] for net in ("vctrl", "vcm", "ibias_pump", "ibias_ldo")],
                      ".ic v(xlf.c1)=0 v(vctrl)=0"])
    controls = f"save v(xlf.c1) v(vcm) i(vsense)\nrun\nwrdata {name}.txt v(xlf.c1) v(vcm) i(vsense)"
    run(corner, name, deck(corner, "vcm slewing C1", body, f".tran 20p {SLEW_NS:g}n", controls), ledger)
    data = wave(corner, name)
    current = data["i(vsense)"]
    final = data["v(xlf.c1)"][-1]
    if abs(final - data["v(vcm)"][-1]) > 5e-3:
        raise CharacterisationFailed(f"{name}: C1 reached {final:.4f} V but vcm is {data['v(vcm)'][-1]:.4f} V "
                                     f"after {SLEW_NS:g} ns")
    near = measure.crossings(data["time"], data["v(xlf.c1)"], final - 0.01, "rise")
    if near.size == 0:
        raise CharacterisationFailed(f"{name}: C1 never comes within 10 mV of its final value")
    return float(np.max(np.abs(current))), float(near[-1])


def vcm_cold_start(corner, ledger):
    """vcm from a supply ramp of 1 us, the switch open."""
    name = "vcm_ramp"
    body = "\n".join([supply(f"{RAMP_US:g}u"), LOOPFILTER, BIAS, "vhold hold 0 0",
                      "Npump_in ibias_pump ibias_pump 0 0 nmos_lvt l=40n nfin=6",
                      "Nldo_in ibias_ldo ibias_ldo 0 0 nmos_slvt l=40n nfin=4",
                      *[WIRES[net] for net in ("vctrl", "vcm", "ibias_pump", "ibias_ldo")]])
    controls = f"save v(vcm)\nrun\nwrdata {name}.txt v(vcm)"
    run(corner, name, deck(corner, "vcm from a cold supply", body, f".tran 1n {SETTLING_US:g}u", controls), ledger)
    data = wave(corner, name)
    return settling_pairs(data["time"], data["v(vcm)"], SETTLING_STEP_NS * 1e-9)


# Whole characterisation

class ScaledBand(model.Band):
    """A band's tuning curve taken from a measured band's and scaled to its own mid-rail frequency."""


def nearest_band(midrail, target):
    """The band whose mid-rail frequency lies nearest the target."""
    midrail = np.asarray(midrail, dtype=float)
    if midrail.ndim != 1 or midrail.size < 2:
        raise ValueError(f"mid-rail frequencies of shape {midrail.shape}, not a bank of bands")
    if not np.all(np.isfinite(midrail)) or np.any(midrail <= 0):
        raise ValueError("a mid-rail frequency is missing, zero or negative")
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"target frequency {target}")
    return int(np.argmin(np.abs(midrail - target)))


def scale_far_bands(bands, midrail, vcm):
    """Fill every band without a measured curve with the nearest measured curve, scaled to its mid-rail frequency.

    A band change adds capacitance at the same vreg, so frequency and gain scale together. These bands serve the
    band search, which holds vctrl at vcm, where the scaled curve is the measured value. A band that a lock ends on
    has its own curve measured (measure_curves).
    """
    measured = sorted(bands)
    scaled = []
    for band, frequency in enumerate(midrail):
        if band in bands:
            continue
        nearest = min(measured, key=lambda other: abs(other - band))
        curve = bands[nearest]
        ratio = frequency / np.interp(vcm, curve.vctrl, curve.frequency)
        bands[band] = ScaledBand(vctrl=curve.vctrl.copy(), frequency=curve.frequency * ratio)
        scaled.append(band)
    return scaled


def scaled_bands(parameters):
    """Bands whose tuning curve was scaled from another band's rather than measured."""
    return sorted(band for band, curve in parameters.bands.items() if isinstance(curve, ScaledBand))


def checked_curve(corner, band, vcm, midrail, ledger, notes):
    """One band's tuning curve, with a note where the band sweep reads it differently at vcm."""
    curve = tuning_curve(corner, band, vcm, midrail, ledger)
    stepped = midrail / np.interp(vcm, curve.vctrl, curve.frequency) - 1
    if abs(stepped) > 2e-3:
        notes.append(f"band {band}: the band sweep reads {stepped * 100:+.2f} % against its own curve at vcm")
    return curve


def measure_curves(corner, parameters, bands):
    """Measure the tuning curves of bands whose curve was scaled, in place of the scaled ones."""
    if not bands:
        return 0.0
    local = copy.copy(corner)
    local.folder = corner.folder / "characterise"
    ledger = {}
    for band in bands:
        if not isinstance(parameters.bands.get(band), ScaledBand):
            raise ValueError(f"band {band} holds no scaled curve to measure")
        curve = parameters.bands[band]
        midrail = float(np.interp(parameters.vcm, curve.vctrl, curve.frequency))
        parameters.bands[band] = checked_curve(local, band, parameters.vcm, midrail, ledger, parameters.notes)
    named = " and ".join(str(band) for band in bands)
    plural = "s" if len(bands) > 1 else ""
    parameters.notes.append(f"tuning curve{plural} of band{plural} {named} measured in {sum(ledger.values()):.1f} CPU s "
                            f"after a lock ended on a scaled curve, and every lock run again")
    return sum(ledger.values())


def block_figures(corner, ledger, notes):
    """The loop filter's values at the corner, the hold path, vcm, the pump's tables and the leak into vctrl."""
    try:
        scales = header_parameters(corner.header.read_text())
        filter_at_corner = filter_values(corner.netlist.read_text(), scales)
    except ValueError as error:
        raise CharacterisationFailed(f"netlist: {error}") from None
    for name in ("res_scale", "cap_scale"):
        stated = os.environ.get(f"SIGNOFF_{name.upper()}")
        if stated and abs(float(stated) - scales.get(name, math.nan)) > 1e-9:
            raise CharacterisationFailed(f"the header sets {name} = {scales.get(name)}, the environment {stated}")

    # Hold path and vcm
    r_hold, vcm, _ = hold_path(corner, ledger)
    current_limit, slew_time = vcm_slew(corner, filter_at_corner["c1"], ledger)

    settling = vcm_cold_start(corner, ledger)
    notes.append(f"vcm slews 74 pF to within 10 mV in {slew_time * 1e9:.1f} ns")
    if abs(settling[-1][1] - vcm) > 2e-3:
        notes.append(f"vcm is {settling[-1][1]:.4f} V at {settling[-1][0] * 1e6:.1f} us of the cold start, "
                     f"{(settling[-1][1] - vcm) * 1e3:.1f} mV from its settled value")

    # R1 in both modes, taken at vcm
    segment, series = filter_at_corner["r1a"], filter_at_corner["r1a"] + filter_at_corner["r1b"]
    r1 = r1_modes(corner, vcm, segment, series, ledger)
    middle = int(np.argmin(np.abs(r1["levels"] - vcm)))
    filter_at_corner["r1"], filter_at_corner["r1_frac"] = float(r1["integer"][middle]), float(r1["fractional"][middle])
    switch = r1["integer"] - segment
    notes.append(f"R1 {filter_at_corner['r1']:.1f} ohm in integer mode and {filter_at_corner['r1_frac']:.1f} ohm in "
                 f"fractional mode at vcm; the segment switch reads {switch.min():.1f} to {switch.max():.1f} ohm "
                 f"over vcm +- {max(R1_LEVELS_V) * 1e3:.0f} mV")

    # Pump
    tables = pump_tables(corner, ledger)
    leak_current = leak(corner, vcm, ledger)
    return {"filter_at_corner": filter_at_corner, "r_hold": r_hold, "vcm": vcm, "current_limit": current_limit,
            "settling": settling, "tables": tables, "leak_current": leak_current}


def characterise(corner, lock_band=None):
    """Parameters of the loop model at the corner, every value from a deck of the blocks.

    One band's tuning curve is measured, and every other band holds it scaled to its own mid-rail frequency, which
    is exact at vcm, where the band search reads. A run that locks on such a band measures its curve first
    (measure_curves). With lock_band, only that band's tuning curve is measured, which is all that a run from a
    lock state needs.
    """
    ledger, notes = {}, []
    folder = corner.folder / "characterise"
    folder.mkdir(parents=True, exist_ok=True)
    corner = copy.copy(corner)
    corner.folder = folder
    measured = block_figures(corner, ledger, notes)
    vcm = measured["vcm"]

    # Ring: every band at vcm, then one band's curve
    if lock_band is not None:
        return lock_state_parameters(corner, lock_band, vcm, ledger, notes, measured)
    midrail = band_sweep(corner, vcm, ledger)
    try:
        seed = nearest_band(midrail, SEED_N * F_REF)
    except ValueError as error:
        raise CharacterisationFailed(f"band sweep: {error}") from None
    bands = {seed: checked_curve(corner, seed, vcm, midrail[seed], ledger, notes)}
    scale_far_bands(bands, midrail, vcm)
    notes.append(f"tuning curve measured at band {seed}, the nearest to {SEED_N * F_REF / 1e9:.1f} GHz at vcm, and "
                 f"scaled to every other band's mid-rail frequency until a lock ends on that band")

    # LDO and delays at the band nearest 4 GHz
    nearest = int(np.argmin(np.abs(midrail - DELAY_BAND_TARGET)))
    poles, residual, gain, peak = ldo_response(corner, nearest, vcm, ledger)
    notes.append(f"LDO fit at band {nearest}: residual {residual * 100:.1f} % of the step, "
                 f"peak {peak * 100:.1f} % over the final value, Kvco {gain / 1e9:.2f} GHz/V from the step")
    buffer_delay, divider_delay, with_divider, edge = delays(corner, nearest, vcm, ledger)
    pull = with_divider / np.interp(vcm, bands[nearest].vctrl, bands[nearest].frequency) - 1
    notes.append(f"band {nearest} with the real divider runs {pull * 1e6:+.0f} ppm from the tuning deck")

    # Detector and reference buffer, fdiv with the divider's own edge
    rows, refbuf_delay, offset, spread = detector(corner, vcm, edge, measured["tables"], ledger)
    notes.append(f"UP pulse {offset * 1e12:+.2f} ps wider than its timing, by the pump's charge "
                 f"({spread * 1e12:.2f} ps between the late and early cycles)")

    return assemble(corner, ledger, notes, dict(measured, bands=bands, poles=poles, buffer_delay=buffer_delay,
                                                divider_delay=divider_delay, edge=edge, rows=rows,
                                                refbuf_delay=refbuf_delay, offset=offset))


def lock_state_parameters(corner, band, vcm, ledger, notes, measured, curves=None, midrail=None):
    """The lock band's curve, and the LDO and delays at that band.

    A curve already in curves is not measured again. With midrail, every band without a measured curve takes the
    nearest measured one, scaled to its own mid-rail frequency.
    """
    bands = dict(curves or {})
    if band not in bands:
        bands[band] = tuning_curve(corner, band, vcm, DELAY_BAND_TARGET, ledger)
    poles, residual, gain, peak = ldo_response(corner, band, vcm, ledger)
    notes.append(f"LDO fit at band {band}: residual {residual * 100:.1f} % of the step, "
                 f"peak {peak * 100:.1f} % over the final value, Kvco {gain / 1e9:.2f} GHz/V from the step")
    buffer_delay, divider_delay, with_divider, edge = delays(corner, band, vcm, ledger)
    pull = with_divider / np.interp(vcm, bands[band].vctrl, bands[band].frequency) - 1
    notes.append(f"band {band} with the real divider runs {pull * 1e6:+.0f} ppm from the tuning deck")
    rows, refbuf_delay, offset, spread = detector(corner, vcm, edge, measured["tables"], ledger)
    notes.append(f"UP pulse {offset * 1e12:+.2f} ps wider than its timing, by the pump's charge "
                 f"({spread * 1e12:.2f} ps between the late and early cycles)")
    if midrail is None:
        notes.append(f"only band {band} characterised, for a run from the lock state")
    else:
        measured_bands = sorted(bands)
        scaled = [band for band in scale_far_bands(bands, midrail, vcm) if band is not None]
        plural = "s" if len(measured_bands) > 1 else ""
        notes.append(f"tuning curve{plural} measured in band{plural} {band_ranges(measured_bands)}, and bands "
                     f"{band_ranges(scaled)} take the nearest one scaled to their own mid-rail frequency")
    return assemble(corner, ledger, notes, dict(measured, bands=bands, poles=poles, buffer_delay=buffer_delay,
                                                divider_delay=divider_delay, edge=edge, rows=rows,
                                                refbuf_delay=refbuf_delay, offset=offset))


# Light characterisation for a lock

def band_ranges(bands):
    """Band codes as runs: 0 to 9 and 12 to 31."""
    runs = []
    for band in sorted(bands):
        if runs and band == runs[-1][1] + 1:
            runs[-1][1] = band
        else:
            runs.append([band, band])
    if not runs:
        return "none"
    text = []
    for first, last in runs:
        text += [f"{first} to {last}"] if last > first + 1 else [str(band) for band in range(first, last + 1)]
    return text[0] if len(text) == 1 else ", ".join(text[:-1]) + " and " + text[-1]


def bracketing_bands(midrail, target):
    """The two neighbouring bands whose mid-rail frequencies lie either side of the target, faster band first.

    The band search at the target ends on one of these two. The frequencies must fall with the band code.
    """
    frequency = np.asarray(midrail, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("the band sweep holds fewer than two bands")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("the band sweep holds a NaN, infinite or non-positive frequency")
    rising = np.flatnonzero(np.diff(frequency) >= 0)
    if rising.size:
        raise ValueError(f"band {rising[0] + 1} runs no slower than band {rising[0]} at vcm")
    faster = np.flatnonzero(frequency >= target)
    if faster.size == 0 or faster[-1] == frequency.size - 1:
        raise ValueError(f"the bands run from {frequency[-1] / 1e9:.3f} to {frequency[0] / 1e9:.3f} GHz at vcm, "
                         f"not on both sides of {target / 1e9:.3f} GHz")
    band = int(faster[-1])
    return band, band + 1


def nearer_band(midrail, bands, target):
    """Of the bands, the one whose mid-rail frequency lies nearest the target, the first on a tie."""
    if not bands:
        raise ValueError("no band to choose from")
    distances = [abs(float(midrail[band]) - target) for band in bands]
    if not all(math.isfinite(distance) for distance in distances):
        raise ValueError(f"a mid-rail frequency of bands {list(bands)} is not a number")
    return bands[distances.index(min(distances))]


class LockCharacterisation:
    """The blocks at one corner as a lock at one target frequency needs them.

    Every band is measured at vcm. Of the two bands either side of the target, where the band search ends, the
    nearer one gets its tuning curve. The other bands take scaled curves, which the band search reads only at vcm.
    parameters(band) adds the curve of a band not measured yet, and measures the LDO, delays and detector there.
    """

    def __init__(self, corner, target):
        self.ledger, self.notes = {}, []
        folder = corner.folder / "characterise"
        folder.mkdir(parents=True, exist_ok=True)
        self.corner = copy.copy(corner)
        self.corner.folder = folder
        self.target = target
        self.block_band = None
        self.last = None
        corner, ledger = self.corner, self.ledger
        self.measured = block_figures(corner, ledger, self.notes)
        self.vcm = vcm = self.measured["vcm"]

        # Every band at vcm. Only the nearer band of the pair around the target gets its curve now, because the
        # other's curve goes unused unless the calibration ends there, and then parameters() measures it.
        self.midrail = band_sweep(corner, vcm, ledger)
        try:
            self.pair = bracketing_bands(self.midrail, target)
        except ValueError as error:
            raise CharacterisationFailed(f"bands_vcm: {error}") from None
        self.curves = {}
        self.measure_curve(self.nearer())

    def nearer(self):
        """The band of the pair nearer the target at vcm."""
        return nearer_band(self.midrail, self.pair, self.target)

    def measure_curve(self, band):
        curve = tuning_curve(self.corner, band, self.vcm, self.midrail[band], self.ledger)
        stepped = self.midrail[band] / np.interp(self.vcm, curve.vctrl, curve.frequency) - 1
        if abs(stepped) > 2e-3:
            self.notes.append(f"band {band}: the band sweep reads {stepped * 100:+.2f} % against its own curve at vcm")
        self.curves[band] = curve

    def parameters(self, band):
        """The model's parameters with the band's measured curve and the LDO, delays and detector at that band."""
        if band == self.block_band:
            return self.last
        if band not in self.curves:
            self.measure_curve(band)
        # The LDO, delay and detector decks keep their names, so the CPU time of an earlier band is kept apart
        if self.block_band is not None:
            for name in ("ldo_step", "delays", "detector", "detector_lagged"):
                if name in self.ledger:
                    self.ledger[f"{name}_band_{self.block_band:02d}"] = self.ledger.pop(name)
        self.last = lock_state_parameters(self.corner, band, self.vcm, self.ledger, list(self.notes), self.measured,
                                          curves=self.curves, midrail=self.midrail)
        self.block_band = band
        return self.last


def assemble(corner, ledger, notes, measured):
    print(f"characterise_cpu_s = {sum(ledger.values()):.1f}")
    filter_at_corner, rows, tables = measured["filter_at_corner"], measured["rows"], measured["tables"]
    return model.Parameters(
        corner=corner.name, vdd=corner.vdd, f_ref=F_REF,
        r1=filter_at_corner["r1"], r1_frac=filter_at_corner["r1_frac"], c1=filter_at_corner["c1"],
        c2=filter_at_corner["c2"],
        r_hold=measured["r_hold"], vcm=measured["vcm"], vcm_current_limit=measured["current_limit"],
        vcm_settling=measured["settling"], bands=measured["bands"], ldo_poles=measured["poles"],
        pump_codes=PUMP_CODES.copy(), pump_vctrl=PUMP_VCTRL.copy(), pump_up=tables["up"], pump_dn=tables["dn"],
        leak=measured["leak_current"],
        reset_pulse=float(rows[:, 1].mean()), up_dn_skew=float(rows[:, 2].mean()),
        refbuf_delay=measured["refbuf_delay"], buffer_delay=measured["buffer_delay"],
        divider_delay=measured["divider_delay"], divider_edge=measured["edge"], up_width_offset=measured["offset"],
        notes=notes)


# Output

def figures(parameters):
    """model_<name> = <number> lines, arrays flattened with their indices."""
    lines = []
    for name in ("vdd", "f_ref", "r1", "r1_frac", "c1", "c2", "r_hold", "vcm", "vcm_current_limit", "leak",
                 "reset_pulse", "up_dn_skew", "up_width_offset", "refbuf_delay", "buffer_delay", "divider_delay"):
        lines.append(f"model_{name} = {getattr(parameters, name):.6g}")
    for index, (time, value) in enumerate(parameters.vcm_settling):
        lines.append(f"model_vcm_settling_{index:03d}_time = {time:.6g}")
        lines.append(f"model_vcm_settling_{index:03d}_vcm = {value:.6g}")
    for index, pole in enumerate(parameters.ldo_poles):
        lines.append(f"model_ldo_poles_{index} = {pole:.6g}")
    lines.append(f"model_divider_edge_rise = {parameters.divider_edge[0]:.6g}")
    lines.append(f"model_divider_edge_tau = {parameters.divider_edge[1]:.6g}")
    for band, curve in sorted(parameters.bands.items()):
        for index, (vctrl, frequency) in enumerate(zip(curve.vctrl, curve.frequency)):
            lines.append(f"model_band_{band:02d}_vctrl_{index:03d}_v = {vctrl:.6f}")
            lines.append(f"model_band_{band:02d}_f_{index:03d}_ghz = {frequency / 1e9:.6f}")
    for index, vctrl in enumerate(parameters.pump_vctrl):
        lines.append(f"model_pump_vctrl_{index} = {vctrl:.6g}")
    for row, code in enumerate(parameters.pump_codes):
        lines.append(f"model_pump_codes_{row:02d} = {code}")
        for column in range(len(parameters.pump_vctrl)):
            lines.append(f"model_pump_up_{code:02d}_{column} = {parameters.pump_up[row, column]:.6g}")
            lines.append(f"model_pump_dn_{code:02d}_{column} = {parameters.pump_dn[row, column]:.6g}")
    return lines


def record(corner, parameters):
    """Print what the model takes from the blocks and keep a copy in the run."""
    for line in figures(parameters):
        print(line)
    for note in parameters.notes:
        print(f"note: {note}")
    parameters.to_json(corner.folder / "parameters.json")
