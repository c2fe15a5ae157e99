"""Random-jitter estimate at the N = 14 lock point, from the .noise of each block and the ring's phase noise."""

import copy
import csv
import math
import re
from dataclasses import dataclass

import numpy as np

from noscal7 import characterise, controller, model, runner

N_LOCK = 14
BAND_LIMITS = (10e3, 100e6)
OFFSETS = np.geomspace(BAND_LIMITS[0], BAND_LIMITS[1], 161)
POINTS_PER_DECADE = 40
WHITE_HZ = 5e9

# Active stages from the block's input edge to its output, each taken as noisy as the output driver. The
# detector's count covers both the UP and the DN path, whose edges the loop compares.
STAGES = {"refbuf": 2, "detector": 4, "divider": 5, "ck_div": 4, "ck_out": 6}

SOURCES = ("ring", "filter", "ldo", "pump", "refbuf", "detector", "divider", "ck_div", "ck_out")


class JitterFailed(RuntimeError):
    pass


@dataclass
class Estimate:
    """What the estimate measured at its lock point, kept so that another loop shape can reuse it."""

    corner: object  # its decks' folder and settings
    band: int
    code: int
    vctrl: float
    measured: dict
    ring: object
    spectra: dict


# Integral

def integrate(offsets, s_phi, low=BAND_LIMITS[0], high=BAND_LIMITS[1]):
    """sigma_phi in rad from a one-sided S_phi in rad^2/Hz, integrated from low to high.

    Each interval is integrated as a power law between its end points, which is exact for the 1/f^n shapes of
    phase noise and stays within a percent on a grid of 40 points a decade otherwise.
    """
    offsets = np.asarray(offsets, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if offsets.ndim != 1 or s_phi.shape != offsets.shape or offsets.size < 2:
        raise ValueError("offsets and S_phi must be two 1-D arrays of the same length, at least two points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(s_phi))):
        raise ValueError("offsets or S_phi hold NaN or infinite values")
    if np.any(offsets <= 0):
        raise ValueError("offsets must be positive")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must rise strictly")
    if np.any(s_phi < 0):
        raise ValueError("S_phi must not be negative")
    if not offsets[0] * (1 - 1e-9) <= low < high <= offsets[-1] * (1 + 1e-9):
        raise ValueError(f"the range {low:g} to {high:g} Hz is not inside the grid "
                         f"{offsets[0]:g} to {offsets[-1]:g} Hz")

    low, high = max(low, offsets[0]), min(high, offsets[-1])
    inside = (offsets > low) & (offsets < high)
    grid = np.concatenate(([low], offsets[inside], [high]))
    values = np.concatenate(([_log_interp(low, offsets, s_phi)], s_phi[inside], [_log_interp(high, offsets, s_phi)]))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def _log_interp(frequency, offsets, values):
    index = int(np.clip(np.searchsorted(offsets, frequency), 1, offsets.size - 1))
    f1, f2, s1, s2 = offsets[index - 1], offsets[index], values[index - 1], values[index]
    if s1 <= 0 or s2 <= 0:
        return float(np.interp(frequency, offsets, values))
    return float(s1 * (s2 / s1) ** (math.log(frequency / f1) / math.log(f2 / f1)))


def seconds(sigma_phi, f_out):
    return sigma_phi / (2 * math.pi * f_out)


def dbc(s_phi):
    """L(f) in dBc/Hz from a one-sided S_phi."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


# Transfers to the output phase

def reference_transfer(gain, f_out):
    """Timing noise at the detector's input (s^2/Hz) to output phase (rad^2/Hz)."""
    gain = np.asarray(gain)
    return (2 * math.pi * f_out) ** 2 * np.abs(gain / (1 + gain)) ** 2


def vco_input_transfer(gain, offsets, kvco, ldo_poles=()):
    """Voltage noise on vctrl (V^2/Hz) to output phase, through the LDO's poles where given."""
    gain = np.asarray(gain)
    offsets = np.asarray(offsets, dtype=float)
    response = np.ones_like(gain)
    for pole in ldo_poles:
        response = response / (1 + 1j * offsets / pole)
    return np.abs(response * kvco / offsets) ** 2 / np.abs(1 + gain) ** 2


def ring_transfer(gain):
    return 1 / np.abs(1 + np.asarray(gain)) ** 2


# Sampled and gated noise

def split_white(spectrum, white):
    """The part of a spectrum above its white floor, never negative."""
    return np.clip(np.asarray(spectrum, dtype=float) - white, 0, None)


def gated_current(spectrum, white, duty):
    """Average of a noise current that flows for a fraction duty of every period.

    Slow noise is scaled with the duty cycle like a signal, while white noise adds its power for the on-time only.
    """
    if not 0 < duty <= 1:
        raise ValueError(f"duty {duty} is not in (0, 1]")
    return duty ** 2 * split_white(spectrum, white) + duty * white


def edge_timing(spectrum, white, current, capacitance, vdd, f_edge, stages):
    """Timing noise (s^2/Hz) of an edge that a driver makes by charging its node to vdd/2 with current.

    The noise current is integrated over the transition time t = C vdd / 2 I. Slow noise moves every edge by
    t i / I, and the white part gives each edge its own error of variance S t / 2 I^2, seen at the edge rate.
    """
    if current <= 0 or capacitance <= 0:
        raise ValueError(f"driver current {current:g} A and node capacitance {capacitance:g} F must be positive")
    transition = capacitance * vdd / 2 / current
    return stages * ((transition / current) ** 2 * split_white(spectrum, white)
                     + white * transition / (current ** 2 * f_edge))


# Decks

def _sources(levels):
    return [f"v{net} {net} 0 {{vdd*{level}}}" for net, level in levels.items()]


def _code(code):
    return {f"code{bit}": level for bit, level in characterise.bits(code, 6).items()}


def _wires(*nets):
    return [characterise.WIRES[net] for net in nets]


PUMP_BIAS = "Nbias_pump ibias_pump ibias_pump 0 0 nmos_lvt l=40n nfin=6 $ the pump's bias input"
LDO_BIAS = "Nbias_ldo ibias_ldo ibias_ldo 0 0 nmos_slvt l=40n nfin=4 $ the LDO's bias input"
SUPPLY = "vsupply vdd 0 {vdd}"
# KLU returns wrong .noise results in this ngspice, so the noise decks use the sparse solver
SPARSE = ".option sparse"


def probe(node, level="{vdd/2}"):
    """A source that holds the node, and a unity transresistance that turns its current into a voltage."""
    return [f"vhold {node} 0 dc {level} ac 0", "hsense sense 0 vhold 1"]


def spectrum_controls(output, source, name):
    sweep = f"dec {POINTS_PER_DECADE} {BAND_LIMITS[0]:g} {BAND_LIMITS[1]:g}"
    # Each noise run leaves its spectrum in the first of two new plots, and the decks run no other noise
    return [f"noise {output} {source} {sweep}", "setplot noise1", f"wrdata {name}.txt onoise_spectrum",
            f"noise {output} {source} lin 1 {WHITE_HZ:g} {WHITE_HZ:g}", "setplot noise3",
            "let white = onoise_spectrum", "print white"]


def ring_load_deck(band, vctrl, time_step_ps):
    """The ring running on its LDO at the lock point: its mean current and its capacitance at vreg."""
    body = [SUPPLY, characterise.BIAS, characterise.LDO, characterise.RING.replace(" vreg ", " vring ", 1),
            "vring vreg vring 0", characterise.BUFFER, "cload ck_out 0 50f", "cdivider ck_div 0 2f",
            f"vctrl vctrl 0 {vctrl:.6f}", PUMP_BIAS, "iprobe 0 vreg dc 0 ac 0",
            "ikick 0 ring_n1 pulse(0 500u 0 10p 10p 40p 1)",
            *_sources({f"band{bit}": level for bit, level in characterise.bits(band, 5).items()}),
            *_wires("vctrl", "vcm", "ibias_pump", "ibias_ldo", "vreg", "ring", "ck_div")]
    controls = ["save v(vreg) v(vring) i(vring) v(ring_n1) v(ring_n2)", f"tran {time_step_ps:g}p 6n",
                "meas tran ring_current avg i(vring) from=3n to=6n", "meas tran ring_vreg avg v(vreg) from=3n to=6n",
                "let ring_r = ring_vreg/ring_current", "print ring_r",
                "wrdata ring_load.txt v(vreg) v(ring_n1) v(ring_n2)", "alter iprobe acmag = 1",
                "ac lin 1 100Meg 100Meg", "let ring_c = imag(i(vring)/v(vring))/(2*pi*100e6)", "print ring_c"]
    return body, controls


def ldo_deck(vctrl, ring_r, ring_c):
    """LDO with the bias block's vcm, loaded by the ring's resistance and capacitance."""
    body = [SPARSE, SUPPLY, characterise.BIAS, characterise.LDO, PUMP_BIAS, f"vctrl vctrl 0 dc {vctrl:.6f} ac 1",
            f"rring vreg 0 {ring_r:.6g}", f"cring vreg 0 {ring_c:.6g}",
            *_wires("vctrl", "vcm", "ibias_pump", "ibias_ldo", "vreg")]
    controls = ["ac lin 1 10k 10k", "let ldo_gain = mag(v(vreg))", "print ldo_gain",
                *spectrum_controls("v(vreg)", "vctrl", "noise_ldo")]
    return body, controls


FRACTIONAL_LOOPFILTER = "xlf vctrl vcm hold holdb frac_mode vdd 0 loopfilter"


def filter_deck(vctrl, code, ring_r, ring_c, frac_mode=False):
    """vctrl's open-circuit noise with the pump off, the hold switch open and the segment switch closed, so the
    switch's channel noise counts with R1's, or open in fractional mode, so both segments count. A 1 MH inductor
    sets its DC level and is 60 MOhm at 10 kHz, far above the filter's impedance."""
    controls = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "hold": 0} | ({"frac_mode": 1} if frac_mode else {})
    loopfilter = FRACTIONAL_LOOPFILTER if frac_mode else characterise.LOOPFILTER
    body = [SPARSE, SUPPLY, characterise.BIAS, characterise.PUMP, loopfilter, characterise.LDO,
            f"rring vreg 0 {ring_r:.6g}", f"cring vreg 0 {ring_c:.6g}", f"vlevel level 0 dc {vctrl:.6f} ac 0",
            "lset level vctrl 1e6", characterise.control_sources(controls | _code(code)),
            *_wires("up", "dn", "vctrl", "vcm", "ibias_pump", "ibias_ldo", "vreg")]
    return body, spectrum_controls("v(vctrl)", "vlevel", "noise_filter")


def pump_deck(vctrl, code):
    """Output noise current with both currents on at the lock code and vctrl."""
    body = [SPARSE, SUPPLY, characterise.BIAS, characterise.PUMP, LDO_BIAS, *probe("vctrl", f"{vctrl:.6f}"),
            characterise.control_sources({"up": 1, "upb": 0, "dn": 1, "dnb": 0} | _code(code)),
            *_wires("up", "dn", "ibias_pump", "ibias_ldo")]
    return body, ["op", "print i(vhold)", *spectrum_controls("v(sense)", "vhold", "noise_pump")]


# Edge drivers. The driver's input is held low, so its PMOS pulls the output, which a source holds at vdd/2.
# The noise copy has no load because a held node passes no load noise, and the loaded copy gives the node's
# capacitance.
EDGE_DRIVERS = {
    "refbuf": ("ref", [characterise.REFBUF, "vforce xrefbuf.mid 0 0", "vref_in ref_in 0 0"],
               [characterise.PFD, *_sources({"fdiv": 0, "ovr_en": 0, "ovr_up": 0}), *_wires("ref")]),
    "detector": ("up", [characterise.PFD, "vforce xpfd.yu_d 0 0", *_sources({"ref": 0, "fdiv": 0, "ovr_en": 0,
                                                                             "ovr_up": 0})],
                 [characterise.PUMP, characterise.BIAS, LDO_BIAS, "vctrl vctrl 0 {vdd/2}",
                  *_sources(_code(characterise.DETECTOR_CODE)),
                  *_wires("up", "dn", "vctrl", "ibias_pump", "ibias_ldo")]),
    "divider": ("fdiv", [characterise.DIVIDER, "vforce xdiv.mod0 0 0", "cfcnt fcnt 0 1f",
                         *_sources({"ck_div": 0, "ck_en": 0}
                                   | dict(zip(("n4", "n3", "n2", "n1", "n0"), runner.bits(N_LOCK, 5))))],
                [characterise.PFD, *_sources({"ref": 0, "ovr_en": 0, "ovr_up": 0}), *_wires("fdiv")]),
    "ck_div": ("ck_div", [characterise.BUFFER, "vforce xbuf.p 0 0", "vring ring_n1 0 {vdd/2}",
                          "vforce_out xbuf.d 0 0", "vout ck_out 0 {vdd/2}"],
               ["cdivider ck_div 0 2f", *_wires("ck_div")]),
    "ck_out": ("ck_out", [characterise.BUFFER, "vforce xbuf.d 0 0", "vring ring_n1 0 {vdd/2}",
                          "vforce_div xbuf.p 0 0", "vdiv ck_div 0 {vdd/2}"],
               ["cload ck_out 0 50f"]),
}


def edge_decks(name):
    """(noise deck, capacitance deck) of one edge driver."""
    node, driver, load = EDGE_DRIVERS[name]
    noise = [SPARSE, SUPPLY, *driver, *probe(node)]
    loaded = [SUPPLY, *driver, *load, *probe(node)]
    return ((noise, ["op", "print i(vhold)", *spectrum_controls("v(sense)", "vhold", f"noise_{name}")]),
            (loaded, ["alter vhold acmag = 1", "ac lin 1 1G 1G", "let node_c = imag(i(vhold))/(2*pi*1e9)",
                      "print node_c"]))


# Runs

def printed(log, name):
    """A value that the deck printed as 'name = value'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise JitterFailed(f"the log holds no value of {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise JitterFailed(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise JitterFailed(f"{name} = {value}")
    return value


def read_spectrum(path, offsets=OFFSETS):
    """A noise density in V/rtHz written by wrdata, on the offset grid, returned as V^2/Hz."""
    try:
        rows = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise JitterFailed(f"{path}: {error.strerror}") from None
    if len(rows) < 2 or rows[0][:2] != ["frequency", "onoise_spectrum"]:
        raise JitterFailed(f"{path}: not a noise spectrum")
    try:
        table = np.array([[float(field) for field in row[:2]] for row in rows[1:]])
    except ValueError:
        raise JitterFailed(f"{path}: non-numeric data") from None
    if table.shape[0] != len(offsets) or not np.allclose(table[:, 0], offsets, rtol=1e-6):
        raise JitterFailed(f"{path}: {table.shape[0]} frequencies, not the {len(offsets)} of the offset grid")
    if not np.all(np.isfinite(table[:, 1])) or np.any(table[:, 1] < 0):
        raise JitterFailed(f"{path}: NaN or negative noise density")
    return table[:, 1] ** 2


def run_deck(corner, name, title, body, controls, ledger, divider=False):
    text = characterise.deck(corner, title, "\n".join(body), "", "\n".join(controls), divider=divider)
    try:
        characterise.run_source_stepping(corner, name, text, ledger)
    except characterise.CharacterisationFailed as error:
        raise JitterFailed(str(error)) from None
    return (corner.folder / f"{name}.log").read_text(errors="replace")


def block_noise(corner, band, code, vctrl, ledger):
    """Noise spectra and the values that scale them, from a deck of each block at the lock point."""
    measured = {}
    log = run_deck(corner, "ring_load", "ring load on the LDO", *ring_load_deck(band, vctrl, corner.time_step_ps),
                   ledger)
    ring_r, ring_c = printed(log, "ring_r"), printed(log, "ring_c")
    if not 20 < ring_r < 2e3 or not 0 < ring_c < 100e-12:
        raise JitterFailed(f"ring load {ring_r:.1f} Ohm and {ring_c * 1e12:.3f} pF is not a running ring")
    measured["ring_r"], measured["ring_c"] = ring_r, ring_c

    log = run_deck(corner, "noise_ldo", "LDO noise", *ldo_deck(vctrl, ring_r, ring_c), ledger)
    gain = printed(log, "ldo_gain")
    measured["ldo_gain"] = gain
    measured["ldo"] = {"spectrum": read_spectrum(corner.folder / "noise_ldo.txt") / gain ** 2,
                       "white": printed(log, "white") ** 2 / gain ** 2}

    log = run_deck(corner, "noise_filter", "loop filter noise", *filter_deck(vctrl, code, ring_r, ring_c), ledger)
    measured["filter"] = {"spectrum": read_spectrum(corner.folder / "noise_filter.txt"),
                          "white": printed(log, "white") ** 2}

    log = run_deck(corner, "noise_pump", "pump noise, both currents on", *pump_deck(vctrl, code), ledger)
    measured["pump"] = {"spectrum": read_spectrum(corner.folder / "noise_pump.txt"),
                        "white": printed(log, "white") ** 2, "current": abs(printed(log, "i(vhold)"))}

    for name in EDGE_DRIVERS:
        (noise_body, noise_controls), (loaded_body, loaded_controls) = edge_decks(name)
        divider = name == "divider"
        log = run_deck(corner, f"noise_{name}", f"{name} driver noise", noise_body, noise_controls, ledger, divider)
        current = printed(log, "i(vhold)")
        white = printed(log, "white") ** 2
        spectrum = read_spectrum(corner.folder / f"noise_{name}.txt")
        log = run_deck(corner, f"load_{name}", f"{name} node capacitance", loaded_body, loaded_controls, ledger,
                       divider)
        capacitance = abs(printed(log, "node_c"))
        if current <= 0:
            raise JitterFailed(f"{name}: the driver does not pull its output up ({current:g} A into the source)")
        measured[name] = {"spectrum": spectrum, "white": white, "current": current, "capacitance": capacitance}
    return measured


def source_spectra(parameters, band, code, vctrl, measured, ring, vdd, n=N_LOCK, frac_mode=False, duty=None):
    """S_phi of every source at the output, in rad^2/Hz on the offset grid.

    N may carry a fraction, and frac_mode shapes by the loop with R1's second segment. duty is the pump's share
    of each reference period, the reset pulse alone unless given.
    """
    f_out = n * parameters.f_ref
    gain = model.open_loop_gain(parameters, band, code, n, OFFSETS, frac_mode=frac_mode)
    kvco = model.kvco(parameters, band, vctrl)
    up, dn = model.pump_current(parameters, code, vctrl)
    icp = 0.5 * (up + dn)
    reference = reference_transfer(gain, f_out)

    spectra = {"ring": np.asarray(ring.spectrum(OFFSETS), dtype=float) * ring_transfer(gain)}
    spectra["filter"] = measured["filter"]["spectrum"] * vco_input_transfer(gain, OFFSETS, kvco,
                                                                            parameters.ldo_poles)
    spectra["ldo"] = measured["ldo"]["spectrum"] * vco_input_transfer(gain, OFFSETS, kvco)
    pump = measured["pump"]
    duty = parameters.reset_pulse * parameters.f_ref if duty is None else duty
    spectra["pump"] = gated_current(pump["spectrum"], pump["white"], duty) / (icp * parameters.f_ref) ** 2 * reference
    for name in ("refbuf", "detector", "divider", "ck_div", "ck_out"):
        edge = measured[name]
        f_edge = f_out if name == "ck_out" else parameters.f_ref
        timing = edge_timing(edge["spectrum"], edge["white"], edge["current"], edge["capacitance"], vdd, f_edge,
                             STAGES[name])
        spectra[name] = timing * ((2 * math.pi * f_out) ** 2 if name == "ck_out" else reference)
    return spectra


def write_csv(path, spectra):
    total = sum(spectra.values())
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["offset_hz", "total_dbc_hz", *[f"{name}_dbc_hz" for name in spectra]])
        for index, offset in enumerate(OFFSETS):
            row = [dbc(total[index]), *[dbc(values[index]) for values in spectra.values()]]
            writer.writerow([f"{offset:.6e}", *[f"{value:.3f}" for value in row]])


def estimate(corner, parameters):
    """Calibrate at N = 14, measure every source at the lock point and print the integrated jitter."""
    begun = runner.cpu_seconds()
    folder = corner.folder / "jitter"
    folder.mkdir(parents=True, exist_ok=True)
    local = copy.copy(corner)
    local.folder = folder
    ledger = {}

    result = controller.run_calibration(parameters, N_LOCK, "cal", folder / f"calibration_n{N_LOCK}")
    if result["cal_fail"] or not result["locked"]:
        raise JitterFailed(f"no lock point: the calibration at N = {N_LOCK} failed or the loop did not lock")
    band, code = result["band"], result["code"]
    vctrl = model.lock_vctrl(parameters, band, N_LOCK)
    print(f"jitter_band = {band}")
    print(f"jitter_code = {code}")
    print(f"jitter_vctrl_v = {vctrl:.4f}")
    print(f"jitter_kvco_ghz_per_v = {model.kvco(parameters, band, vctrl) / 1e9:.3f}")

    measured = block_noise(local, band, code, vctrl, ledger)
    from noscal7 import ringnoise
    try:
        ring = ringnoise.ring_phase_noise(local, band, vctrl, ledger)
    except characterise.CharacterisationFailed as error:
        raise JitterFailed(f"ring: {error}") from None
    print(f"jitter_ldo_gain = {measured['ldo_gain']:.4f}")
    for name in ("pump", "refbuf", "detector", "divider", "ck_div", "ck_out"):
        print(f"jitter_{name}_white_pa_rthz = {math.sqrt(measured[name]['white']) * 1e12:.3f}")
    for name in ("refbuf", "detector", "divider", "ck_div", "ck_out"):
        print(f"jitter_{name}_drive_ua = {measured[name]['current'] * 1e6:.2f}")
        print(f"jitter_{name}_node_ff = {measured[name]['capacitance'] * 1e15:.3f}")

    spectra = source_spectra(parameters, band, code, vctrl, measured, ring, corner.vdd)
    f_out = N_LOCK * parameters.f_ref
    for name, values in spectra.items():
        print(f"jitter_{name}_ps = {seconds(integrate(OFFSETS, values), f_out) * 1e12:.3f}")
    total = sum(spectra.values())
    for offset in (1e5, 1e6, 1e7):
        print(f"phase_noise_{offset / 1e6:g}mhz_dbc_hz = {float(dbc(_log_interp(offset, OFFSETS, total))):.2f}")
    write_csv(corner.folder / "phase_noise.csv", spectra)
    print(f"jitter_ps = {seconds(integrate(OFFSETS, total), f_out) * 1e12:.3f}")
    print(f"jitter_cpu_s = {runner.cpu_seconds() - begun:.0f}")
    return Estimate(local, band, code, vctrl, measured, ring, spectra)
