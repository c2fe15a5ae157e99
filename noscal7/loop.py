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
# A step this close to the static error gives the ten cycles' correction no sign to judge
MINIMUM_STEP_PS = 10.0

# Preset: the free-running frequency must be this close to N f_ref before the release
PRESET_TOLERANCE_HZ = 0.3e6
ALIGN_ATTEMPTS = 4

# Release: the lock run starts with the override on, which holds the detector's flip-flops clear, and with the
# pump at code 0. Both are released this long before the first reference edge.
RELEASE_LEAD_NS = 0.5
CK_EN_RELEASE_NS = 0.5

# vcm auto-zero before the release. A charge held on Caz has no operating point, so every lock deck starts in the
# sample state, raises azh with ck_en and drops azs one reference cycle later, as the controller overlaps them.
# vcm settles on ref in hold within 0.1 mV 16 ns after azs falls at ss with doubled wires, so the release comes
# 20 ns after it. azh falls with the override, as it falls with hold in the product. The alignment reads the ring
# over the 10 ns after the earliest release.
AZH_RISE_NS = CK_EN_RELEASE_NS
AZS_FALL_NS = AZH_RISE_NS + 1e9 / F_REF
RELEASE_EARLIEST_NS = AZS_FALL_NS + 20.0
ALIGN_NS = RELEASE_EARLIEST_NS + 10.0

# The bench keeps hold low so that C1 keeps its preset, which leaves the regulator's own vcm-filter bypass open. A
# stand-in drives the filter to vcm while azh is high, as hold does in the product through the calibration, so the
# filter sits at ref at the release. It draws nothing from vcm: the product charges the filter over microseconds,
# and 120 pF hung on vcm through 10 Ohm made vcm overshoot and take 75 ns to settle at ss with doubled wires. The
# fitted oscillator's regulator has the same stand-in.
BYPASS = ("Bbypass 0 xdut.xldo.vcm_filtered I = v(xdut.vcm, xdut.xldo.vcm_filtered) * 0.05 * "
          "(1 + tanh(40 * (v(azh) / v(vdd) - 0.5)))")

# Regulator gain deck: the ring's mean current at vcm as its load, as in the bias testbench, and vctrl and vcm
# each swept by this much either side of the lock point
RING_LOAD_OHMS = 190
GAIN_SPAN_V = 0.025

# A stress run plants this much offset, at most, on the vcm buffer's input device (VCM_OFFSET_MV)
PLANTED_OFFSET_LIMIT_MV = 200.0

# The ring's operating point is its unstable balance point, and left there it starts from numerical noise at a
# time that depends on each deck's time steps. That moved the lock run's divider edges 310 ps away from its
# alignment run, so one ring node starts at vss in every deck.
RING_START = {"xdut.ring_n1": 0.0}

# A calibration that picks a band other than the one measured in full is run again with that band measured
CALIBRATION_ATTEMPTS = 3

BLOCKS = ("refbuf", "pfd", "pump", "loopfilter", "bias", "ldo", "ring", "buffer", "divider")


class Corner(runner.Corner):
    """The corner, the blocks that a bring-up run swaps for their behavioural stand-ins, and the vcm offset that a
    stress run plants on the buffer's input device."""

    behavioural = ()
    planted_offset_mv = 0.0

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

    top replaces the top level's text, as the settling run does with the fitted oscillator. Where clear drives azh,
    the transistor top gets the regulator's bypass stand-in."""
    clear = {"ck_en": enable_wave()} | (clear or {})
    bypass = f"\n{BYPASS}" if "azh" in clear and top is None else ""
    plant = ""
    if corner.planted_offset_mv:
        plant = f"alter @n.xdut.xbias.nin_fb[delvtrand]={-corner.planted_offset_mv / 1e3:.6g}\n"
    levels = dict(zip([f"band{bit}" for bit in reversed(range(BAND_BITS))], bits(band, BAND_BITS)))
    levels |= dict(zip([f"code{bit}" for bit in reversed(range(CODE_BITS))], bits(code, CODE_BITS)))
    levels |= dict(zip([f"n{bit}" for bit in reversed(range(5))], bits(n, 5)))
    levels |= {"hold": hold, "ovr_en": ovr_en, "ovr_up": ovr_up, "ck_en": 1, "azs": 0, "azh": 0, "frac_mode": 0}
    sources = "\n".join(f"v{name} {name}_drive 0 {{vdd*{level}}}\nr{name} {name}_drive {name} 1k"
                         for name, level in levels.items() if name not in clear)
    sources += "".join(f"\nv{name} {name}_drive 0 {wave}\nr{name} {name}_drive {name} 1k" for name, wave in clear.items())
    ports = " ".join(name for name in levels
                     if name not in ("hold", "ovr_en", "ovr_up", "ck_en", "azs", "azh", "frac_mode"))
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

xdut ref_in {ports} hold ovr_en ovr_up ck_en azs azh frac_mode ck_out fcnt vdd 0 noscal7
cload ck_out 0 {{50f}}
cfcnt fcnt 0 {{1f + 0.2f*20*wire_scale}}{bypass}

{OSCILLATOR_TOLERANCES}
.ic {conditions}
.tran {corner.time_step_ps:g}p {stop_ns:g}n
.control
set wr_singlescale
set wr_vecnames
save {' '.join(saves)}
{plant}run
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


def auto_zero(release_ns=None):
    """azs and azh: sample at the operating point, hold from AZH_RISE_NS, and track again from the release."""
    if release_ns is not None and release_ns < AZS_FALL_NS:
        raise ValueError(f"a release at {release_ns} ns comes before azs falls at {AZS_FALL_NS:g} ns")
    azs = f"pwl(0 {{vdd}} {AZS_FALL_NS:.4f}n {{vdd}} {AZS_FALL_NS + 0.02:.4f}n 0)"
    azh = f"0 0 {AZH_RISE_NS:.4f}n 0 {AZH_RISE_NS + 0.02:.4f}n {{vdd}}"
    if release_ns is not None:
        azh += f" {release_ns:.4f}n {{vdd}} {release_ns + 0.02:.4f}n 0"
    return {"azs": azs, "azh": f"pwl({azh})"}


def planted_offset(environment):
    """The vcm offset in mV that a stress run plants on the buffer's input device (VCM_OFFSET_MV), 0 when unset."""
    stated = environment.get("VCM_OFFSET_MV", "").strip()
    if not stated:
        return 0.0
    try:
        value = float(stated)
    except ValueError:
        raise SimulationFailed(f"VCM_OFFSET_MV is {stated!r}, not a number") from None
    if not (math.isfinite(value) and abs(value) <= PLANTED_OFFSET_LIMIT_MV):
        raise SimulationFailed(f"VCM_OFFSET_MV is {stated!r}, not within +-{PLANTED_OFFSET_LIMIT_MV:g} mV")
    return value


def first_regular_edge(edges, period, earliest):
    """The first divider edge at or after earliest that ends a whole period of regular division (the chain starts
    from any state)."""
    for index in range(2, len(edges)):
        if (abs(edges[index] - edges[index - 1] - period) < 0.03 * period and edges[index] > 2 * period
                and edges[index] >= earliest):
            return edges[index]
    raise SimulationFailed(f"alignment: no regular divider period ends after {earliest * 1e9:.2f} ns among "
                           f"{len(edges)} edges")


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

    The divider runs from its operating point with the pump idle (override on, code 0) and the vcm buffer in hold.
    The lock run is the same deck up to the release, so it starts from the last alignment's frequency and divider
    edges.
    """
    target = N_LOCK * F_REF
    for attempt in range(1, ALIGN_ATTEMPTS + 1):
        name = f"align{attempt}"
        controls = f"wrdata {name}.txt v(xdut.fdiv) v(xdut.ck_div)\nquit"
        simulate(corner, name, deck(corner, "alignment", controls, band, 0, N_LOCK, 0, 1, 1, reference_pulse(corner.vdd),
                                    filter_preset(vctrl, vctrl), ALIGN_NS, ["v(xdut.fdiv)", "v(xdut.ck_div)"],
                                    auto_zero()))
        wave = measure.read_wrdata(corner.folder / f"{name}.txt")
        ck_div = measure.crossings(wave["time"], wave["v(xdut.ck_div)"], corner.vdd / 2, "rise")
        error = measure.frequency(ck_div[ck_div > RELEASE_EARLIEST_NS * 1e-9]) - target
        print(f"{name}_vctrl_v = {vctrl:.6f}")
        print(f"{name}_error_mhz = {error / 1e6:.3f}")
        if abs(error) <= PRESET_TOLERANCE_HZ:
            return vctrl, error, wave
        vctrl -= error / slope
    raise SimulationFailed(f"preset: the free-running frequency is still {error / 1e6:+.3f} MHz from "
                           f"{target / 1e9:g} GHz after {ALIGN_ATTEMPTS} alignment runs, "
                           f"{PRESET_TOLERANCE_HZ / 1e6:g} MHz needed")


def release_timing(corner, alignment, step_ps, reference_delay_s):
    """First divider edge of the alignment, the release before it and the first reference edge at the source.

    At the release the override drops, the pump takes its code and the vcm buffer returns to track, as the
    controller does it, and the first reference edge at the detector leads the divider by the step. The reference
    is placed earlier by the reference buffer's delay, as measured at this corner and wire scale.
    """
    edges = measure.crossings(alignment["time"], alignment["v(xdut.fdiv)"], corner.vdd / 2, "rise")
    earliest = (RELEASE_EARLIEST_NS + RELEASE_LEAD_NS) * 1e-9 + step_ps * 1e-12
    edge_ns = first_regular_edge(edges, 1 / F_REF, earliest) * 1e9
    release_ns = edge_ns - step_ps / 1e3 - RELEASE_LEAD_NS
    return edge_ns, release_ns, edge_ns - step_ps / 1e3 - reference_delay_s * 1e9


def reference_delay(history, reference_ns):
    """Delay of the first reference edge at the detector from the source's 50% point."""
    first = float(np.asarray(history["reference_s"])[0])
    delay = first - reference_ns * 1e-9
    if not 0 < delay < 0.5 / F_REF:
        raise SimulationFailed(f"the first reference edge at the detector comes {delay * 1e12:.1f} ps after the "
                               f"source's, not within half a period")
    return delay


def correction_right(errors, moved, static):
    """Whether the cycles correct toward the static error: vctrl moves the way the step asks (up while the divider
    lags more than at lock), and the error ends nearer the static error than it began."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not (np.all(np.isfinite(errors)) and math.isfinite(moved) and math.isfinite(static)):
        raise ValueError("the correction needs two or more finite errors, a finite vctrl move and a static error")
    start, end = errors[0] - static, errors[-1] - static
    if abs(start) < MINIMUM_STEP_PS * 1e-12:
        raise ValueError(f"the first error lies {start * 1e12:+.2f} ps from the static error, under the "
                         f"{MINIMUM_STEP_PS:g} ps that give its correction a sign")
    return bool(np.sign(moved) == np.sign(start) and abs(end) < abs(start))


def phase_history(corner, wave, release_ns):
    """Reference edges and phase errors of a run. Every reference edge must find its divider edge."""
    time_s = wave["time"]
    ref = measure.crossings(time_s, wave["v(xdut.ref)"], corner.vdd / 2, "rise")
    fdiv = measure.crossings(time_s, wave["v(xdut.fdiv)"], corner.vdd / 2, "rise")
    ref = ref[ref > release_ns * 1e-9]
    return ref, measure.phase_error(ref, fdiv, period=1 / F_REF)


def settling_stage(corner, parameters, band, code, timing, frequency_error, lock_ns, vcm_input):
    """The settling run: the fitted oscillator and divider around the transistor detector, pump, filter and bias.

    The fitted divider's first edge falls where the transistor alignment put it, and vctrl sits where the fitted
    curve gives the transistor run's free-running frequency, so both runs start from the same timing and frequency.
    Returns the release state, the phase-error history, the waveform and the fitted ring's edges.
    """
    edge_ns, release_ns, reference_ns = timing
    curve = model.Band(*model.curve(parameters, band))
    block = fitted.subcircuit(curve.vctrl, curve.frequency, parameters.ldo_poles, N_LOCK, F_REF, edge_ns * 1e-9,
                              parameters.divider_edge, vcm_input, release_ns * 1e-9)
    path = corner.folder / "oscillator_fitted.sp"
    path.write_text(block)
    top = f".include {path}\n" + fitted.swap_top((ROOT / "spice" / "noscal7.sp").read_text())
    (corner.folder / "noscal7_fitted.sp").write_text(top)
    top = f".include {corner.folder / 'noscal7_fitted.sp'}"
    saves = ["v(xdut.ref)", "v(xdut.fdiv)", "v(xdut.vctrl)", "v(xdut.xlf.c1)", "v(xdut.xosc.x)", "v(xdut.vcm)",
             "v(xdut.xbias.ref)", "v(xdut.xosc.vcm_filtered)", "v(xdut.xosc.vcm_held)"]

    def run(name, title, vctrl, stop_ns, phase=0.0):
        controls = f"wrdata {name}.txt " + " ".join(saves) + "\nquit"
        initial = filter_preset(vctrl, vctrl) | {"xdut.xosc.x": phase}
        simulate(corner, name, deck(corner, title, controls, band, 0, N_LOCK, 0, 1, 1,
                                    reference_pulse(corner.vdd, reference_ns), initial, stop_ns, saves,
                                    auto_zero(release_ns) | release(release_ns, code), top=top))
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

    # The lift builds up over R1 C2 after the operating point, so the lowered preset runs the fitted ring slow until
    # then, and its divider fell 6 ps behind the transistor run's at ss with doubled wires. A second short run reads
    # the excess phase at the release, and the settling run starts the ring that much ahead.
    wave = run("settling_phase", "settling run up to the release, lowered preset", vctrl, release_ns)
    phase = -float(np.interp(release_ns * 1e-9, wave["time"], wave["v(xdut.xosc.x)"]))
    print(f"settling_phase_lead_ps = {phase / (N_LOCK * F_REF) * 1e12:.3f}")

    wave = run("settling", "settling run, fitted oscillator and divider", vctrl, release_ns + lock_ns, phase)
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
    print(f"reference_delay_ps = {reference_delay(history, reference_ns) * 1e12:.2f}")
    print_vcm("vcm", vcm_release(time_s, wave["v(xdut.vcm)"], wave["v(xdut.xbias.ref)"], released))
    shift = vcm_input.gain * (wave["v(xdut.xosc.vcm_filtered)"][-1] - wave["v(xdut.xosc.vcm_held)"][-1])
    print(f"regulator_vcm_shift_mv = {shift * 1e3:.4f}")
    ring = fitted.ring_edges(time_s, wave["v(xdut.xosc.x)"], N_LOCK, F_REF, edge_ns * 1e-9)
    return state, history, wave, ring


def vcm_release(time_s, vcm, ref, released, window=10e-9):
    """vcm against ref at the release, its drift over the window before the release, and its step from the release
    to the mean of the run's last window, all in V."""
    time_s, vcm, ref = (np.asarray(values, dtype=float) for values in (time_s, vcm, ref))
    if not (time_s.size == vcm.size == ref.size) or time_s.size < 2:
        raise ValueError("vcm, ref and time must have the same two or more samples")
    if not (np.all(np.isfinite(vcm)) and np.all(np.isfinite(ref))) or np.any(np.diff(time_s) <= 0):
        raise ValueError("vcm and ref must be finite and time must increase")
    if not time_s[0] + window <= released <= time_s[-1] - window:
        raise ValueError(f"the release at {released * 1e9:.2f} ns leaves no {window * 1e9:g} ns window either side "
                         f"within {time_s[0] * 1e9:.2f} to {time_s[-1] * 1e9:.2f} ns")
    at_release = float(np.interp(released, time_s, vcm))
    last = time_s >= time_s[-1] - window
    return {"hold": at_release - float(np.interp(released, time_s, ref)),
            "drift": at_release - float(np.interp(released - window, time_s, vcm)),
            "step": float(vcm[last].mean()) - at_release}


def print_vcm(prefix, figures):
    print(f"{prefix}_hold_error_mv = {figures['hold'] * 1e3:.3f}")
    print(f"{prefix}_hold_drift_mv = {figures['drift'] * 1e3:.3f}")
    print(f"{prefix}_track_step_mv = {figures['step'] * 1e3:.3f}")


def regulator_vcm_input(corner, vctrl):
    """The regulator's vcm input as the fitted oscillator takes it: the filter from the corner's netlist, and from
    a dc deck of the regulator on the bias block, the move of vctrl that shifts vreg as 1 V of vcm does."""
    parameters = characterise.header_parameters(corner.header.read_text())
    ohms, farads = regulator_vcm_filter(corner.netlist.read_text(), parameters)
    name = "regulator_gain"
    vcm = corner.vdd / 2
    step = GAIN_SPAN_V / 2
    body = "\n".join([characterise.supply(), characterise.BIAS, "xldo vctrl vcm_input vreg ibias_ldo 0 vdd 0 ldo",
                      "Nbias_pump ibias_pump ibias_pump 0 0 nmos_lvt l=40n nfin=6 $ the pump's bias input",
                      f"vvctrl vctrl 0 {vctrl:.6f}", f"vvcm vcm_input 0 {vcm:.6f}", f"rring vreg 0 {RING_LOAD_OHMS}",
                      *[characterise.WIRES[net] for net in ("vctrl", "vcm", "ibias_pump", "ibias_ldo", "vreg")]])
    controls = (f"dc vvcm {vcm - GAIN_SPAN_V:.6f} {vcm + GAIN_SPAN_V + step / 4:.6f} {step:.6f}\n"
                f"wrdata {name}_vcm.txt v(vreg)\ndestroy all\n"
                f"dc vvctrl {vctrl - GAIN_SPAN_V:.6f} {vctrl + GAIN_SPAN_V + step / 4:.6f} {step:.6f}\n"
                f"wrdata {name}_vctrl.txt v(vreg)")
    simulate(corner, name, characterise.deck(corner, "regulator gain from vcm and vctrl", body, "", controls))
    by_vcm = characterise.read_sweep(corner.folder / f"{name}_vcm.txt")
    by_vctrl = characterise.read_sweep(corner.folder / f"{name}_vctrl.txt")
    gain, from_vcm, from_vctrl = vcm_gain(by_vcm["v-sweep"], by_vcm["v(vreg)"], by_vctrl["v-sweep"],
                                          by_vctrl["v(vreg)"])
    print(f"regulator_gain_vcm = {from_vcm:.4f}")
    print(f"regulator_gain_vctrl = {from_vctrl:.4f}")
    print(f"regulator_vcm_to_vctrl = {gain:.4f}")
    print(f"regulator_vcm_filter_ns = {ohms * farads * 1e9:.0f}")
    return fitted.VcmInput(ohms, farads, gain)


def regulator_vcm_filter(netlist, parameters):
    """Rvcm and Cvcm of the ldo subcircuit in the corner's netlist, scaled by the header's parameters."""
    block = re.search(r"(?ims)^\.subckt\s+ldo\b(.*?)^\.ends", netlist)
    if not block:
        raise ValueError("the netlist holds no ldo subcircuit")
    values = []
    for name in ("rvcm", "cvcm"):
        line = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(\S+)", block.group(1))
        if not line:
            raise ValueError(f"the ldo subcircuit has no {name.capitalize()}")
        values.append(characterise.element_value(line.group(1), parameters))
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"the regulator's vcm filter reads {values}, not two positive values")
    return tuple(values)


def vcm_gain(vcm_sweep, vreg_by_vcm, vctrl_sweep, vreg_by_vctrl):
    """vreg's slopes from vcm and from vctrl, and their ratio, the move of vctrl that shifts vreg as 1 V of vcm
    does. Returns (ratio, slope from vcm, slope from vctrl)."""
    slopes = []
    for swept, vreg, name in ((vcm_sweep, vreg_by_vcm, "vcm"), (vctrl_sweep, vreg_by_vctrl, "vctrl")):
        swept, vreg = np.asarray(swept, dtype=float), np.asarray(vreg, dtype=float)
        if swept.size < 3 or swept.shape != vreg.shape:
            raise ValueError(f"the {name} sweep needs three or more points with a vreg for each")
        if not (np.all(np.isfinite(swept)) and np.all(np.isfinite(vreg))) or np.ptp(swept) <= 0:
            raise ValueError(f"the {name} sweep holds NaN or does not move")
        slope = float(np.polyfit(swept, vreg, 1)[0])
        if not 0 < slope < 1.5:
            raise ValueError(f"vreg moves {slope:.3f} V a volt of {name}, outside 0 to 1.5")
        slopes.append(slope)
    if slopes[0] >= slopes[1]:
        raise ValueError(f"vreg follows vcm ({slopes[0]:.3f}) at least as much as vctrl ({slopes[1]:.3f}); "
                         f"the sweeps may be swapped")
    return slopes[0] / slopes[1], slopes[0], slopes[1]


def transistor_stage(corner, band, code, vctrl, timing):
    """Ten reference cycles of the whole transistor top from the aligned preset, with the same step.

    Returns the phase-error history, the waveform and the release time.
    """
    edge_ns, release_ns, reference_ns = timing
    stop_ns = edge_ns + (TRANSISTOR_CYCLES - 0.5) * 1e9 / F_REF
    saves = ["v(xdut.ref)", "v(xdut.fdiv)", "v(ck_out)", "v(xdut.ck_div)", "v(xdut.vctrl)", "i(vsupply)",
             "v(xdut.vcm)", "v(xdut.xbias.ref)"]
    controls = "wrdata transistor.txt " + " ".join(saves) + "\nquit"
    simulate(corner, "transistor", deck(corner, "ten cycles on transistors", controls, band, 0, N_LOCK, 0, 1, 1,
                                        reference_pulse(corner.vdd, reference_ns), filter_preset(vctrl, vctrl),
                                        stop_ns, saves, auto_zero(release_ns) | release(release_ns, code)))
    wave = measure.read_wrdata(corner.folder / "transistor.txt")
    ref, errors = phase_history(corner, wave, release_ns)
    if ref.size < TRANSISTOR_CYCLES:
        raise SimulationFailed(f"transistor run: {ref.size} reference edges after the release, "
                               f"{TRANSISTOR_CYCLES} needed")
    print_vcm("transistor_vcm", vcm_release(wave["time"], wave["v(xdut.vcm)"], wave["v(xdut.xbias.ref)"],
                                            release_ns * 1e-9))
    return {"reference_s": ref, "error_s": errors}, wave, release_ns * 1e-9


def transistor_report(corner, history, wave, released, settling_history, static):
    """Count, sign of the correction and power of the ten transistor cycles; their difference from the settling run.
    The correction and the difference are judged against the settling run's static error.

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
    print(f"transistor_step_ps = {(errors[0] - static) * 1e12:.2f}")
    print(f"transistor_end_step_ps = {(errors[-1] - static) * 1e12:.2f}")
    count_right = bool(min(counts) == max(counts) == N_LOCK)
    print(f"transistor_count_right = {int(count_right)}")
    print(f"power_mw = {measure.power_mw(time_s, wave['i(vsupply)'], corner.vdd, ref[0], ref[-1]):.3f}")
    print(f"transistor_f_ghz = {measure.frequency(wave_edges(wave, 'v(ck_out)', half)[-33:]) / 1e9:.5f}")
    try:
        right = correction_right(errors, moved, static)
    except ValueError as error:
        print(f"note: {error}")
        right = False
    print(f"transistor_correction_right = {int(right)}")

    # The same cycles of the settling run, edge by edge
    settled_ref = np.asarray(settling_history["reference_s"])
    shared = min(ref.size, settled_ref.size)
    if not np.allclose(settled_ref[:shared], ref[:shared], atol=2e-12, rtol=0):
        print("note: the settling run's reference edges do not fall on the transistor run's; no difference printed")
    else:
        difference = np.abs(np.asarray(settling_history["error_s"])[:shared] - errors[:shared])
        print(f"ten_cycle_difference_ps = {difference.max() * 1e12:.3f}")
        print(f"ten_cycle_difference_pct = {difference.max() / abs(errors[0] - static) * 100:.2f}")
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
    corner.planted_offset_mv = planted_offset(os.environ)
    if corner.planted_offset_mv:
        if args.calibration:
            parser.error("VCM_OFFSET_MV plants the offset in the lock runs, which the calibration bench leaves out")
        print(f"planted_vcm_offset_mv = {corner.planted_offset_mv:g}")
        print(f"note: delvtrand of {-corner.planted_offset_mv:g} mV on xbias.nin_fb in every lock deck; a stress "
              f"run, not a CI run")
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

    vcm_input = regulator_vcm_input(corner, vctrl)
    vctrl, frequency_error, alignment = align(corner, band, vctrl, slope)
    print(f"vctrl_preset_v = {vctrl:.6f}")
    timing = release_timing(corner, alignment, step_ps, parameters.refbuf_delay)
    print(f"placed_reference_delay_ps = {parameters.refbuf_delay * 1e12:.2f}")

    # Run 1, settling: the lock band's blocks characterised at this corner feed the fitted oscillator
    state, history, wave, ring = settling_stage(corner, parameters, band, code, timing, frequency_error, lock_ns,
                                                vcm_input)
    print(f"settling_preset_offset_mv = {(state['c1'] - vctrl) * 1e3:.3f}")
    for key, value in state.items():
        print(release_figure(key, value))
    settled, static = report(corner, wave, state, history, ring)
    compare_with_model(corner, parameters, state, history, static)

    # Run 2: ten cycles of the whole transistor top
    transistor, transistor_wave, released = transistor_stage(corner, band, code, vctrl, timing)
    return settled, transistor_report(corner, transistor, transistor_wave, released, history, static)


def compare_with_model(corner, parameters, state, history, static):
    """The model's step response from the settling run's release state, with the parameters of this corner, and
    its largest difference from the settling run in percent of the step from the static error."""
    model_errors, _ = model.agreement(parameters, state, history)
    for index, value in enumerate(model_errors):
        print(f"model_phase_error_{index:03d}_ps = {value * 1e12:.2f}")
    percent = measure.agreement_pct(history["error_s"], model_errors, step=history["error_s"][0] - static)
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

    Returns whether the run settled, and its static error, the mean of its last 16 cycles.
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
    static = float(errors[-SETTLED_CYCLES:].mean())
    print(f"lock_mean_ps = {static * 1e12:.3f}")
    print(f"settling_step_ps = {(errors[0] - static) * 1e12:.2f}")
    start, stop = ref[first], ref[-1]
    print(f"settled_from_ns = {(start - state['time_s']) * 1e9:.1f}")
    vco = ring[(ring > start) & (ring <= stop)]
    print(f"f_settled_ghz = {measure.frequency(vco) / 1e9:.5f}")
    print(f"spur_dbc = {measure.spur_dbc(vco, F_REF):.2f}")
    return settled, static


def wave_edges(wave, column, level):
    return measure.crossings(wave["time"], wave[column], level, "rise")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
