"""Loop bench: the model's calibration at one corner, then the lock runs in its band and at its code.

The band and pump code come from the controller RTL calibrating the loop model, characterised from the blocks at
the corner. With --calibration the bench stops after the model's calibration and runs the band search and
two-point gain estimate on the whole transistor top instead, printing their band and code beside the model's
(bench loop_calibration, make loop-calibration, outside CI because no row reads it).

The whole transistor top took 38 to 51 CPU minutes a corner for a settled 460 ns lock run, over the specification's
30 minutes, so the bench uses its two-run scheme at every corner: a settling run with the fitted oscillator and
divider (noscal7/fitted.py) around the transistor detector, pump, loop filter and bias, and ten reference cycles
of the whole transistor top, started at the same preset, that show the count and the sign of the correction.
"""

import argparse
import json
import math
import os
import re
import sys

import numpy as np

from noscal7 import characterise, controller, fitted, measure, model
from noscal7.runner import (BAND_BITS, CODE_BITS, F_REF, GAIN_WINDOW_CYCLES, K_TARGET, OSCILLATOR_TOLERANCES, ROOT,
                            TEST_CODE, SimulationFailed, bits, cpu_seconds, simulate)
from noscal7 import runner

N_LOCK = 16

# Lock run. With the two-pair regulator the tt tail still closed by 1.4 ps between the last two 16-cycle windows at
# 360 ns and by about 0.56 times that a window later, so the run lasts 460 ns.
STEP_PS = 50.0
LOCK_NS = 460.0
TRANSISTOR_CYCLES = 10
MINIMUM_RUN_NS = 350.0
SETTLED_CYCLES = 16
SETTLE_TOLERANCE_PS = 1.0
REFBUF_DELAY_PS = 25.0

# Preset: the free-running frequency must be this close to N f_ref before the release
PRESET_TOLERANCE_HZ = 0.3e6
ALIGN_ATTEMPTS = 4

# Release: the lock run starts with the override on, which holds the detector's flip-flops clear, and with the
# pump at code 0. Both are released this long before the first reference edge.
RELEASE_LEAD_NS = 0.5
ALIGN_NS = 20.0
CK_EN_RELEASE_NS = 0.5

# The ring's operating point is its unstable balance point, and left there it starts from numerical noise at a
# time that depends on each deck's time steps. That moved the lock run's divider edges 310 ps away from its
# alignment run, so one ring node starts at vss in every deck.
RING_START = {"xdut.ring_n1": 0.0}

# A calibration that picks a band other than the one measured in full is run again with that band measured
CALIBRATION_ATTEMPTS = 3

BLOCKS = ("refbuf", "pfd", "pump", "loopfilter", "bias", "ldo", "ring", "buffer", "divider")


class Corner(runner.Corner):
    """The corner, and the blocks that a bring-up run swaps for their behavioural stand-ins."""

    behavioural = ()

    def top(self):
        """The top level, with the named blocks swapped for their behavioural stand-ins."""
        if not self.behavioural:
            return f".include {ROOT}/spice/divider.sp\n.include {ROOT}/spice/noscal7.sp"
        text = (ROOT / "spice" / "noscal7.sp").read_text()
        for block in self.behavioural:
            text, found = re.subn(rf"(?m)^(x\S+ .* ){block}$", rf"\g<1>{block}_behavioural", text)
            if found != 1:
                raise SystemExit(f"loop bench: the top instantiates {block} {found} times")
        path = self.folder / "noscal7_swapped.sp"
        path.write_text(text)
        return f".include {ROOT}/spice/divider.sp\n.include {ROOT}/benches/behavioural/blocks.sp\n.include {path}"


def deck(corner, title, controls, band, code, n, hold, ovr_en, ovr_up, reference, initial, stop_ns, saves, clear=None,
         top=None):
    """The whole transistor top at fixed controller outputs. clear maps an output to a PWL that replaces its level.

    top replaces the top level's text, as the settling run does with the fitted oscillator."""
    clear = {"ck_en": enable_wave()} | (clear or {})
    levels = dict(zip([f"band{bit}" for bit in reversed(range(BAND_BITS))], bits(band, BAND_BITS)))
    levels |= dict(zip([f"code{bit}" for bit in reversed(range(CODE_BITS))], bits(code, CODE_BITS)))
    levels |= dict(zip([f"n{bit}" for bit in reversed(range(5))], bits(n, 5)))
    levels |= {"hold": hold, "ovr_en": ovr_en, "ovr_up": ovr_up, "ck_en": 1, "azs": 0, "azh": 0}
    sources = "\n".join(f"v{name} {name}_drive 0 {{vdd*{level}}}\nr{name} {name}_drive {name} 1k"
                         for name, level in levels.items() if name not in clear)
    sources += "".join(f"\nv{name} {name}_drive 0 {wave}\nr{name} {name}_drive {name} 1k" for name, wave in clear.items())
    ports = " ".join(name for name in levels if name not in ("hold", "ovr_en", "ovr_up", "ck_en", "azs", "azh"))
    conditions = " ".join(f"v({node})={volts:.6f}" for node, volts in (initial | RING_START).items())
    return f"""* noscal7 loop bench: {title}
{corner.includes()}
{top or corner.top()}

* supply through the package, with on-chip decoupling
vsupply vdd_pad 0 {{vdd}}
rsupply vdd_pad vdd 1
cdecap vdd 0 200p

* reference through its source impedance
{reference}
rref ref_source ref_in 1k

* controller outputs
{sources}

xdut ref_in {ports} hold ovr_en ovr_up ck_en azs azh ck_out fcnt vdd 0 noscal7
cload ck_out 0 {{50f}}
cfcnt fcnt 0 {{1f + 0.2f*20*wire_scale}}

{OSCILLATOR_TOLERANCES}
.ic {conditions}
.tran {corner.time_step_ps:g}p {stop_ns:g}n
.control
set wr_singlescale
set wr_vecnames
save {' '.join(saves)}
run
{controls}
.endc
.end
"""


def release(release_ns, code):
    """PWL levels of the controller outputs that change at the release."""
    waves = {"ovr_en": f"pwl(0 {{vdd}} {release_ns:.4f}n {{vdd}} {release_ns + 0.02:.4f}n 0)"}
    for bit, level in zip(reversed(range(CODE_BITS)), bits(code, CODE_BITS)):
        if level:
            waves[f"code{bit}"] = f"pwl(0 0 {release_ns:.4f}n 0 {release_ns + 0.02:.4f}n {{vdd}})"
    return waves


def first_regular_edge(edges, period):
    """The first divider edge after a whole period of regular division (the chain starts from any state)."""
    for index in range(2, len(edges)):
        if abs(edges[index] - edges[index - 1] - period) < 0.03 * period and edges[index] > 2 * period:
            return edges[index]
    raise SimulationFailed(f"alignment: no regular divider period among {len(edges)} edges")


def reference_pulse(vdd, first_edge_ns=None, period_ns=1e9 / F_REF):
    """A 250 MHz reference with 100 ps edges, or a quiet line when no edge is wanted."""
    if first_edge_ns is None:
        return "vref ref_source 0 0"
    width = period_ns / 2 - 0.1
    delay = first_edge_ns - 0.05
    return f"vref ref_source 0 pulse(0 {{vdd}} {delay:.6f}n 100p 100p {width:.6f}n {period_ns:.6f}n)"


def held_frequency(corner, name, band, code, ovr_up, stop_ns, vctrl_start):
    """Ring frequency with C1 held at vcm and the pump forced one way (code 0 leaves vctrl at vcm)."""
    vcm = corner.vdd / 2
    controls = f"wrdata {name}.txt v(ck_out) v(xdut.vctrl)\nquit"
    text = deck(corner, name, controls, band, code, N_LOCK, hold=1, ovr_en=1, ovr_up=ovr_up,
                reference=reference_pulse(corner.vdd), initial=filter_preset(vctrl_start, vcm),
                stop_ns=stop_ns, saves=["v(ck_out)", "v(xdut.vctrl)"])
    simulate(corner, name, text)
    wave = measure.read_wrdata(corner.folder / f"{name}.txt")
    time_s = wave["time"]
    settled = time_s > time_s[-1] * 0.5
    edges = measure.crossings(time_s, wave["v(ck_out)"], corner.vdd / 2, "rise")
    edges = edges[edges > time_s[-1] * 0.5]
    return measure.frequency(edges), float(wave["v(xdut.vctrl)"][settled].mean())


def filter_preset(vctrl, c1):
    """Operating-point voltages of the loop filter's two nodes."""
    return {"xdut.vctrl": vctrl, "xdut.xlf.c1": c1}


def enable_wave():
    """ck_en as the controller drives it: low in reset, so the divider's clock is held low at the operating point."""
    return f"pwl(0 0 {CK_EN_RELEASE_NS:.4f}n 0 {CK_EN_RELEASE_NS + 0.02:.4f}n {{vdd}})"


def band_search(corner):
    """Binary search at mid-rail, MSB first: keep a bit while the ring stays above the target."""
    target = N_LOCK * F_REF
    band, trials = 0, []
    for bit in reversed(range(BAND_BITS)):
        trial = band | (1 << bit)
        frequency, _ = held_frequency(corner, f"band_{trial:02d}", trial, 0, 1, 12, corner.vdd / 2)
        trials.append((trial, frequency))
        if frequency > target:
            band = trial
    # The search ends one step above or below the target: take the nearer of the two bands
    below = dict(trials).get(band) or held_frequency(corner, f"band_{band:02d}", band, 0, 1, 12, corner.vdd / 2)[0]
    above_band = band + 1 if band < 2 ** BAND_BITS - 1 else band
    above = dict(trials).get(above_band) or held_frequency(corner, f"band_{above_band:02d}", above_band, 0, 1, 12,
                                                           corner.vdd / 2)[0]
    chosen = band if abs(below - target) <= abs(above - target) else above_band
    return chosen, dict(trials) | {band: below, above_band: above}


def gain_estimate(corner, band):
    """Two-point estimate: the pump drives R1 at +/- the test code with C1 held, and the counter reads both."""
    f_plus, v_plus = held_frequency(corner, "gain_up", band, TEST_CODE, 1, 24, corner.vdd / 2)
    f_minus, v_minus = held_frequency(corner, "gain_down", band, TEST_CODE, 0, 24, corner.vdd / 2)
    return {"f_plus": f_plus, "f_minus": f_minus, "v_plus": v_plus, "v_minus": v_minus} | pump_code(f_plus, f_minus)


def pump_code(f_plus, f_minus, n=N_LOCK):
    """The counts that the counter reads over its window, their difference D, and the code test_code * K * N / D."""
    window = GAIN_WINDOW_CYCLES / F_REF
    count_plus = math.floor(f_plus * window / 8)
    count_minus = math.floor(f_minus * window / 8)
    difference = count_plus - count_minus
    if difference <= 0:
        raise SimulationFailed(f"gain estimate: D = {difference}, the ring does not follow vctrl")
    code = round(TEST_CODE * K_TARGET * n / difference)
    return {"count_plus": count_plus, "count_minus": count_minus, "difference": difference, "code": code}


def lock_vctrl(gain, target):
    """vctrl for the target frequency, from the straight line through the two held points."""
    slope = (gain["f_plus"] - gain["f_minus"]) / (gain["v_plus"] - gain["v_minus"])
    return gain["v_minus"] + (target - gain["f_minus"]) / slope, slope


def align(corner, band, vctrl, slope):
    """Alignment runs: correct the preset along the held slope until the free-running frequency is on target.

    The divider runs from its operating point with the pump idle (override on, code 0). The lock run is the same
    deck up to the release, so it starts from the last alignment's frequency and divider edges.
    """
    target = N_LOCK * F_REF
    for attempt in range(1, ALIGN_ATTEMPTS + 1):
        name = f"align{attempt}"
        controls = f"wrdata {name}.txt v(xdut.fdiv) v(xdut.ck_div)\nquit"
        simulate(corner, name, deck(corner, "alignment", controls, band, 0, N_LOCK, 0, 1, 1, reference_pulse(corner.vdd),
                                    filter_preset(vctrl, vctrl), ALIGN_NS, ["v(xdut.fdiv)", "v(xdut.ck_div)"]))
        wave = measure.read_wrdata(corner.folder / f"{name}.txt")
        ck_div = measure.crossings(wave["time"], wave["v(xdut.ck_div)"], corner.vdd / 2, "rise")
        error = measure.frequency(ck_div[ck_div > ALIGN_NS * 0.5e-9]) - target
        print(f"{name}_vctrl_v = {vctrl:.6f}")
        print(f"{name}_error_mhz = {error / 1e6:.3f}")
        if abs(error) <= PRESET_TOLERANCE_HZ:
            return vctrl, error, wave
        vctrl -= error / slope
    raise SimulationFailed(f"preset: the free-running frequency is still {error / 1e6:+.3f} MHz from "
                           f"{target / 1e9:g} GHz after {ALIGN_ATTEMPTS} alignment runs, "
                           f"{PRESET_TOLERANCE_HZ / 1e6:g} MHz needed")


def release_timing(corner, alignment, step_ps):
    """First divider edge of the alignment, the release before it and the first reference edge at the source.

    At the release the override drops and the pump takes its code, as the controller does it, and the first
    reference edge at the detector leads the divider by the step.
    """
    edges = measure.crossings(alignment["time"], alignment["v(xdut.fdiv)"], corner.vdd / 2, "rise")
    edge_ns = first_regular_edge(edges, N_LOCK / (N_LOCK * F_REF)) * 1e9
    release_ns = edge_ns - step_ps / 1e3 - RELEASE_LEAD_NS
    return edge_ns, release_ns, edge_ns - (step_ps + REFBUF_DELAY_PS) / 1e3


def phase_history(corner, wave, release_ns):
    """Reference edges and phase errors of a run. Every reference edge must find its divider edge."""
    time_s = wave["time"]
    ref = measure.crossings(time_s, wave["v(xdut.ref)"], corner.vdd / 2, "rise")
    fdiv = measure.crossings(time_s, wave["v(xdut.fdiv)"], corner.vdd / 2, "rise")
    ref = ref[ref > release_ns * 1e-9]
    return ref, measure.phase_error(ref, fdiv, period=1 / F_REF)


def settling_stage(corner, parameters, band, code, alignment, frequency_error, step_ps, lock_ns):
    """The settling run: the fitted oscillator and divider around the transistor detector, pump, filter and bias.

    The fitted divider's first edge falls where the transistor alignment put it, and vctrl sits where the fitted
    curve gives the transistor run's free-running frequency, so both runs start from the same timing and frequency.
    Returns the release state, the phase-error history, the waveform and the fitted ring's edges.
    """
    edge_ns, release_ns, reference_ns = release_timing(corner, alignment, step_ps)
    curve = model.Band(*model.curve(parameters, band))
    block = fitted.subcircuit(curve.vctrl, curve.frequency, parameters.ldo_poles, N_LOCK, F_REF, edge_ns * 1e-9,
                              parameters.divider_edge)
    path = corner.folder / "oscillator_fitted.sp"
    path.write_text(block)
    top = f".include {path}\n" + fitted.swap_top((ROOT / "spice" / "noscal7.sp").read_text())
    (corner.folder / "noscal7_fitted.sp").write_text(top)
    top = f".include {corner.folder / 'noscal7_fitted.sp'}"
    saves = ["v(xdut.ref)", "v(xdut.fdiv)", "v(xdut.vctrl)", "v(xdut.xlf.c1)", "v(xdut.xosc.x)"]

    def run(name, title, vctrl, stop_ns):
        controls = f"wrdata {name}.txt " + " ".join(saves) + "\nquit"
        initial = filter_preset(vctrl, vctrl) | {"xdut.xosc.x": 0.0}
        simulate(corner, name, deck(corner, title, controls, band, 0, N_LOCK, 0, 1, 1,
                                    reference_pulse(corner.vdd, reference_ns), initial, stop_ns, saves,
                                    release(release_ns, code), top=top))
        return measure.read_wrdata(corner.folder / f"{name}.txt")

    # While the override holds the pump, its off-state leakage lifts vctrl above C1 (0.2 mV at ss and 125 C). The
    # transistor alignment measured the ring with that lift in place, so a short run to the release reads it here
    # and the preset is lowered by the same amount.
    target = N_LOCK * F_REF + frequency_error
    vctrl = float(np.interp(target, curve.frequency, curve.vctrl))
    wave = run("settling_preset", "settling run up to the release", vctrl, release_ns)
    lift = float(np.interp(release_ns * 1e-9, wave["time"], wave["v(xdut.vctrl)"])) - vctrl
    vctrl -= lift
    print(f"settling_override_lift_mv = {lift * 1e3:.3f}")
    print(f"settling_preset_vctrl_v = {vctrl:.6f}")

    wave = run("settling", "settling run, fitted oscillator and divider", vctrl, release_ns + lock_ns)
    ref, errors = phase_history(corner, wave, release_ns)
    time_s = wave["time"]
    released = release_ns * 1e-9
    state = {"band": band, "code": code, "n": N_LOCK,
             "vctrl": float(np.interp(released, time_s, wave["v(xdut.vctrl)"])),
             "c1": float(np.interp(released, time_s, wave["v(xdut.xlf.c1)"])),
             "phase_error_s": float(errors[0]), "time_s": released}
    state["frequency_error_hz"] = float(np.interp(state["vctrl"], curve.vctrl, curve.frequency) - N_LOCK * F_REF)
    history = {"reference_s": ref, "error_s": errors}
    record = state | {"run": "settling", "reference_s": ref.tolist(), "error_s": errors.tolist()}
    (corner.folder / "release_state.json").write_text(json.dumps(record, indent=1) + "\n")
    ring = fitted.ring_edges(time_s, wave["v(xdut.xosc.x)"], N_LOCK, F_REF, edge_ns * 1e-9)
    return state, history, wave, ring


def transistor_stage(corner, band, code, vctrl, alignment, step_ps):
    """Ten reference cycles of the whole transistor top from the aligned preset, with the same step.

    Returns the phase-error history, the waveform and the release time.
    """
    edge_ns, release_ns, reference_ns = release_timing(corner, alignment, step_ps)
    stop_ns = edge_ns + (TRANSISTOR_CYCLES - 0.5) * 1e9 / F_REF
    saves = ["v(xdut.ref)", "v(xdut.fdiv)", "v(ck_out)", "v(xdut.ck_div)", "v(xdut.vctrl)", "i(vsupply)"]
    controls = "wrdata transistor.txt " + " ".join(saves) + "\nquit"
    simulate(corner, "transistor", deck(corner, "ten cycles on transistors", controls, band, 0, N_LOCK, 0, 1, 1,
                                        reference_pulse(corner.vdd, reference_ns), filter_preset(vctrl, vctrl),
                                        stop_ns, saves, release(release_ns, code)))
    wave = measure.read_wrdata(corner.folder / "transistor.txt")
    ref, errors = phase_history(corner, wave, release_ns)
    if ref.size < TRANSISTOR_CYCLES:
        raise SimulationFailed(f"transistor run: {ref.size} reference edges after the release, "
                               f"{TRANSISTOR_CYCLES} needed")
    return {"reference_s": ref, "error_s": errors}, wave, release_ns * 1e-9


def transistor_report(corner, history, wave, released, settling_history):
    """Count, sign of the correction and power of the ten transistor cycles; their difference from the settling run.

    Returns whether the count and the correction are right.
    """
    half = corner.vdd / 2
    ref, errors = history["reference_s"], history["error_s"]
    for index, value in enumerate(errors):
        print(f"transistor_phase_error_{index:03d}_ps = {value * 1e12:.2f}")
    # Counted between divider edges, because a ck_div edge can fall within picoseconds of a reference edge
    fdiv = wave_edges(wave, "v(xdut.fdiv)", half)
    counts = measure.cycles_between(wave_edges(wave, "v(xdut.ck_div)", half), fdiv[fdiv > released])
    print(f"vco_cycles_per_fdiv_min = {min(counts)}")
    print(f"vco_cycles_per_fdiv_max = {max(counts)}")
    time_s = wave["time"]
    moved = np.interp(ref[-1], time_s, wave["v(xdut.vctrl)"]) - np.interp(released, time_s, wave["v(xdut.vctrl)"])
    print(f"transistor_vctrl_move_mv = {moved * 1e3:.3f}")
    # The divider lags when the error is positive, so the ring must speed up: vctrl rises, and the error shrinks
    right = bool(np.sign(moved) == np.sign(errors[0]) and abs(errors[-1]) < abs(errors[0]))
    count_right = bool(min(counts) == max(counts) == N_LOCK)
    print(f"transistor_correction_right = {int(right)}")
    print(f"transistor_count_right = {int(count_right)}")
    print(f"power_mw = {measure.power_mw(time_s, wave['i(vsupply)'], corner.vdd, ref[0], ref[-1]):.3f}")
    print(f"transistor_f_ghz = {measure.frequency(wave_edges(wave, 'v(ck_out)', half)[-33:]) / 1e9:.5f}")

    # The same cycles of the settling run, edge by edge
    settled_ref = np.asarray(settling_history["reference_s"])
    shared = min(ref.size, settled_ref.size)
    if not np.allclose(settled_ref[:shared], ref[:shared], atol=2e-12, rtol=0):
        print("note: the settling run's reference edges do not fall on the transistor run's; no difference printed")
    else:
        difference = np.abs(np.asarray(settling_history["error_s"])[:shared] - errors[:shared])
        print(f"ten_cycle_difference_ps = {difference.max() * 1e12:.3f}")
        print(f"ten_cycle_difference_pct = {difference.max() / abs(errors[0]) * 100:.2f}")
    return right and count_right


def wire_scale(environment, header):
    """The corner's wire scale, which the environment and the header's .param line must both give, alike."""
    stated = environment.get("SIGNOFF_WIRE_SCALE", "").strip()
    if not stated:
        raise SimulationFailed("SIGNOFF_WIRE_SCALE is not set, so the bench cannot tell the wire loads")
    try:
        value = float(stated)
    except ValueError:
        raise SimulationFailed(f"SIGNOFF_WIRE_SCALE is {stated!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SimulationFailed(f"SIGNOFF_WIRE_SCALE is {stated!r}, not a positive scale")
    try:
        in_header = characterise.header_parameters(header).get("wire_scale")
    except ValueError as error:
        raise SimulationFailed(f"corner header: {error}") from None
    if in_header is None:
        raise SimulationFailed("the corner header sets no wire_scale")
    if abs(in_header - value) > 1e-9:
        raise SimulationFailed(f"the corner header sets wire_scale = {in_header:g}, the environment {stated}")
    return value


def model_calibration(corner, blocks):
    """Band, D and code from the controller RTL calibrating the model at N = 16, as the model bench runs it.

    The first calibration has the LDO, delays and detector measured at the band of the pair nearer the target. A
    calibration that ends in another band is run again with that band's curve, LDO, delays and detector measured,
    so the lock band never takes a scaled curve.
    """
    band = blocks.nearer()
    for attempt in range(1, CALIBRATION_ATTEMPTS + 1):
        parameters = blocks.parameters(band)
        result = controller.run_calibration(parameters, N_LOCK, "cal", corner.folder / f"calibration_{attempt}")
        if result["band"] == band:
            return parameters, result
        kind = "measured" if result["band"] in blocks.curves else "scaled"
        print(f"note: the model's calibration ended in band {result['band']} (a {kind} curve), with the LDO and "
              f"delays measured in band {band}; that band is measured and the calibration run again")
        band = result["band"]
    raise SimulationFailed(f"the model's calibration still ended in another band after {CALIBRATION_ATTEMPTS} runs")


def check_calibration(result):
    """Fail on cal_fail, on no lock, or on a code outside the DAC."""
    if result["cal_fail"]:
        raise SimulationFailed(f"the model's calibration flagged cal_fail in band {result['band']}: the band check "
                               f"missed by more than 8 % or the gain count was not positive")
    if not result["locked"]:
        raise SimulationFailed(f"the loop model did not lock after its calibration (band {result['band']}, "
                               f"code {result['code']})")
    if not 1 <= result["code"] < 2 ** CODE_BITS:
        raise SimulationFailed(f"the model's calibration set pump code {result['code']}, outside the DAC")


def transistor_calibration(corner, model_band, model_code):
    """Band search and two-point estimate on the whole transistor top, printed beside the model's calibration."""
    band, table = band_search(corner)
    for trial, frequency in sorted(table.items()):
        print(f"band_trial_{trial:02d}_ghz = {frequency / 1e9:.4f}")
    gain = gain_estimate(corner, band)
    print(f"gain_f_plus_ghz = {gain['f_plus'] / 1e9:.4f}")
    print(f"gain_f_minus_ghz = {gain['f_minus'] / 1e9:.4f}")
    print(f"gain_vctrl_plus_v = {gain['v_plus']:.4f}")
    print(f"gain_vctrl_minus_v = {gain['v_minus']:.4f}")
    print(f"gain_count_plus = {gain['count_plus']}")
    print(f"gain_count_minus = {gain['count_minus']}")
    vctrl, slope = lock_vctrl(gain, N_LOCK * F_REF)
    print(f"kvco_held_ghz_per_v = {slope / 1e9:.3f}")
    print(f"vctrl_line_v = {vctrl:.5f}")
    print(f"transistor_cal_band = {band}")
    print(f"transistor_cal_d = {gain['difference']}")
    print(f"transistor_cal_code = {gain['code']}")
    if (band, gain["code"]) != (model_band, model_code):
        print(f"note: the transistor calibration gives band {band} and code {gain['code']}, the model's band "
              f"{model_band} and code {model_code}; the loop bench locks at the model's")
    if not 1 <= gain["code"] < 2 ** CODE_BITS:
        raise SimulationFailed(f"transistor pump code {gain['code']} is outside the DAC; the calibration would flag "
                               f"cal_fail")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--calibration", action="store_true",
                        help="band search and gain estimate on transistors beside the model's, and no lock runs")
    parser.add_argument("--lock-ns", type=float, default=LOCK_NS, help="length of the lock run after the release")
    parser.add_argument("--step-ps", type=float, default=STEP_PS, help="reference phase lead at the start")
    parser.add_argument("--behavioural", default="", metavar="BLOCKS",
                        help="blocks, with commas between them, replaced by their stand-ins (bring-up only)")
    args = parser.parse_args(argv)
    corner = Corner(os.environ, "loop_calibration" if args.calibration else "loop")
    corner.behavioural = [block for block in args.behavioural.split(",") if block]
    if unknown := [block for block in corner.behavioural if block not in BLOCKS]:
        parser.error(f"no block {', '.join(unknown)}; the blocks are {', '.join(BLOCKS)}")
    if corner.behavioural:
        print(f"note: behavioural stand-ins for {', '.join(corner.behavioural)}; not a transistor run")
    print(f"time_step_ps = {corner.time_step_ps:g}")
    print(f"wire_scale = {wire_scale(os.environ, corner.header.read_text()):g}")
    parameters, band, code = calibrated_model(corner)

    if args.calibration:
        transistor_calibration(corner, band, code)
        print(f"loop_bench_cpu_s = {cpu_seconds():.0f}")
        return

    settled, right = lock_runs(corner, parameters, band, code, args.step_ps, args.lock_ns)
    print(f"loop_bench_cpu_s = {cpu_seconds():.0f}")
    if not settled:
        raise SimulationFailed("the settling run has not settled by its end (see settled and the window means above)")
    if not right:
        raise SimulationFailed("the transistor run miscounts or corrects the wrong way (see transistor_* above)")


def calibrated_model(corner):
    """The blocks characterised for the lock and the model's calibration at this corner. Returns the lock band's
    parameters, the band and the code, and fails where the calibration does."""
    blocks = characterise.LockCharacterisation(corner, N_LOCK * F_REF)
    for band, frequency in enumerate(blocks.midrail):
        print(f"band_vcm_{band:02d}_ghz = {frequency / 1e9:.4f}")
    print(f"model_pair_fast_band = {blocks.pair[0]}")
    print(f"model_pair_slow_band = {blocks.pair[1]}")
    parameters, calibration = model_calibration(corner, blocks)
    characterise.record(corner, parameters)
    print(f"model_cal_band = {calibration['band']}")
    print(f"model_cal_d = {calibration['d']}")
    print(f"model_cal_code = {calibration['code']}")
    print(f"model_cal_fail = {int(calibration['cal_fail'])}")
    if calibration["lock_time_s"] is not None:
        print(f"model_cal_lock_us = {calibration['lock_time_s'] * 1e6:.3f}")
    check_calibration(calibration)
    return parameters, calibration["band"], calibration["code"]


def lock_runs(corner, parameters, band, code, step_ps, lock_ns):
    """Preset, alignment, the settling run with the model beside it, then ten cycles on transistors.

    Returns whether the settling run settled and whether the transistor run counts and corrects right.
    """
    # Preset from the model's curve of the lock band
    vctrl = model.lock_vctrl(parameters, band, N_LOCK)
    slope = model.kvco(parameters, band, vctrl)
    print(f"model_kvco_ghz_per_v = {slope / 1e9:.3f}")
    print(f"model_preset_vctrl_v = {vctrl:.5f}")

    vctrl, frequency_error, alignment = align(corner, band, vctrl, slope)
    print(f"vctrl_preset_v = {vctrl:.6f}")

    # Run 1, settling: the lock band's blocks characterised at this corner feed the fitted oscillator
    state, history, wave, ring = settling_stage(corner, parameters, band, code, alignment, frequency_error,
                                                step_ps, lock_ns)
    print(f"settling_preset_offset_mv = {(state['c1'] - vctrl) * 1e3:.3f}")
    for key, value in state.items():
        print(release_figure(key, value))
    settled = report(corner, wave, state, history, ring)
    compare_with_model(corner, parameters, state, history)

    # Run 2: ten cycles of the whole transistor top
    transistor, transistor_wave, released = transistor_stage(corner, band, code, vctrl, alignment, step_ps)
    return settled, transistor_report(corner, transistor, transistor_wave, released, history)


def compare_with_model(corner, parameters, state, history):
    """The model's step response from the settling run's release state, with the parameters of this corner."""
    model_errors, percent = model.agreement(parameters, state, history)
    for index, value in enumerate(model_errors):
        print(f"model_phase_error_{index:03d}_ps = {value * 1e12:.2f}")
    print(f"agreement_pct = {percent:.2f}")
    record = {"reference_s": list(map(float, history["reference_s"])), "error_s": list(map(float, model_errors))}
    (corner.folder / "model_history.json").write_text(json.dumps(record) + "\n")


def release_figure(key, value):
    """One line of the release state, in the units the log uses."""
    scale, unit = {"vctrl": (1, "_v"), "c1": (1, "_v"), "frequency_error_hz": (1e-6, "_mhz"),
                   "phase_error_s": (1e12, "_ps"), "time_s": (1e9, "_ns")}.get(key, (1, ""))
    name = re.sub(r"_(hz|s)$", "", key)
    if unit:
        return f"release_{name}{unit} = {value * scale:.6g}"
    return f"release_{name} = {value}"


def report(corner, wave, state, history, ring):
    """Settling of the settling run, then its lock figures. ring holds the fitted ring's edges.

    Returns whether the run settled.
    """
    half = corner.vdd / 2
    time_s = wave["time"]
    ref, errors = history["reference_s"], history["error_s"]
    for index, value in enumerate(errors):
        print(f"phase_error_{index:03d}_ps = {value * 1e12:.2f}")

    # Settling: successive 16-cycle window means within 1 ps, and a run of at least 350 ns
    run_ns = (time_s[-1] - state["time_s"]) * 1e9
    print(f"run_after_release_ns = {run_ns:.1f}")
    settling = measure.settling(ref, errors, SETTLED_CYCLES, SETTLE_TOLERANCE_PS * 1e-12)
    print(f"window_mean_a_ps = {settling['mean_a'] * 1e12:.3f}")
    print(f"window_mean_b_ps = {settling['mean_b'] * 1e12:.3f}")
    settled = settling["settled"] and run_ns >= MINIMUM_RUN_NS
    print(f"settled = {int(settled)}")
    if settling["settled"]:
        print(f"settle_ns = {(settling['time'] - state['time_s']) * 1e9:.1f}")
        first = min(settling["index"], len(ref) - SETTLED_CYCLES - 1)
    else:
        print("note: the last two 16-cycle window means differ by more than 1 ps; the run has not settled, and the "
              "figures below come from its last 16 cycles")
        first = len(ref) - SETTLED_CYCLES - 1
    if run_ns < MINIMUM_RUN_NS:
        print(f"note: the run ends {run_ns:.1f} ns after the release, {MINIMUM_RUN_NS:g} ns needed")

    # Lock figures: peak-to-peak over the last 16 cycles, the spur over the settled part
    print(f"lock_error_ps = {measure.lock_error_ps(ref, wave_edges(wave, 'v(xdut.fdiv)', half), SETTLED_CYCLES):.3f}")
    print(f"lock_mean_ps = {errors[-SETTLED_CYCLES:].mean() * 1e12:.3f}")
    start, stop = ref[first], ref[-1]
    print(f"settled_from_ns = {(start - state['time_s']) * 1e9:.1f}")
    vco = ring[(ring > start) & (ring <= stop)]
    print(f"f_settled_ghz = {measure.frequency(vco) / 1e9:.5f}")
    print(f"spur_dbc = {measure.spur_dbc(vco, F_REF):.2f}")
    return settled


def wave_edges(wave, column, level):
    return measure.crossings(wave["time"], wave[column], level, "rise")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
