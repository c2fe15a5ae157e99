"""Fractional-N runs of the loop model: the modulator's jitter, the fractional spur and the loop's figures."""

import argparse
import copy
import dataclasses
import math
import sys
from dataclasses import dataclass

import numpy as np

from noscal7 import controller, jitter, mash, measure, model

N_INTEGER = 14
FRACTIONS = (21845, 64)  # N = 14 + 1/3 and 14 + 2^-10
BAND_LIMITS = (10e3, 100e6)

# Settling after the start in lock, then the record. 25000 reference cycles (100 us) put the first bin at 10 kHz
# and hold 24 periods of the spur of F = 64 (245 kHz). Above f_ref / 8 the shaped noise is high enough that a
# spur of -50 dBc would not stand out in 10 kHz bins, so there the record is four times longer.
SETTLE_CYCLES = 2000
RUN_CYCLES = 25000
LONG_RUN_CYCLES = 100000
SPUR_PERIODS = 10

# Tones
SPUR_HARMONICS = 8
TONE_THRESHOLD_DB = 13.0
LOBE_BINS = 3
FLOOR_BINS = 16
SEARCH_BINS = 1


class Modulator:
    """The divider's modulus from the MASH, one cycle late as the controller's register gives it.

    Each call starts a divider cycle. The loop's phase at that crossing and the modulus are kept, so that the VCO's
    own time error can be read off the divider edges.
    """

    def __init__(self, loop, n_integer, fraction):
        self.loop = loop
        self.n_integer = int(n_integer)
        self.fraction = fraction
        self.mash = mash.Mash(fraction)
        self.output = 0
        self.crossings = []
        self.moduli = []

    def __call__(self):
        modulus = self.n_integer + self.output
        self.output = self.mash.step()
        self.crossings.append(self.loop.next_divide)
        self.moduli.append(modulus)
        return modulus


def mean_n(n_integer, fraction):
    return n_integer + mash.mean_fraction(fraction)


@dataclass
class Run:
    band: int
    code: int
    n: float  # mean N, the modulator's dither included
    reference: np.ndarray  # reference edges at the detector over the record
    divider: np.ndarray  # fdiv edges over the record
    crossings: np.ndarray  # the ring phase (cycles) at which each fdiv edge of the record was started
    moduli: np.ndarray
    vctrl: np.ndarray  # at each reference edge of the record


def record_cycles(fraction, f_ref):
    """Reference cycles of the record for a fraction: at least SPUR_PERIODS periods of its spur."""
    spur_frequency = spur_frequencies(mash.mean_fraction(fraction), f_ref, harmonics=1)[0]
    cycles = RUN_CYCLES if spur_frequency < f_ref / 8 else LONG_RUN_CYCLES
    return max(cycles, math.ceil(SPUR_PERIODS * f_ref / spur_frequency))


def locked_run(parameters, band, code, fraction, n_integer=N_INTEGER, settle_cycles=SETTLE_CYCLES, cycles=None):
    """The loop in fractional mode from lock at band and code, the modulus of every cycle from the MASH.

    The run starts with the filter at the lock point of the mean N and settles for settle_cycles before the
    record of `cycles` reference periods (record_cycles when None).
    """
    p = parameters
    cycles = record_cycles(fraction, p.f_ref) if cycles is None else cycles
    n = mean_n(n_integer, fraction)
    loop = model.LoopModel.locked(p, band, code, n)
    loop.n = n_integer
    loop.frac_mode = True
    modulator = Modulator(loop, n_integer, fraction)
    loop.modulus = modulator

    period = 1 / p.f_ref
    settled = loop.advance(loop.time + settle_cycles * period)
    trace = loop.advance(loop.time + cycles * period)

    # Edge k of the divider belongs to crossing k counted from the start
    first = settled.divider.size
    count = trace.divider.size
    crossings = np.asarray(modulator.crossings[first:first + count], dtype=float)
    moduli = np.asarray(modulator.moduli[first:first + count], dtype=float)
    if crossings.size != count:
        raise ValueError(f"{count} divider edges in the record but {crossings.size} crossings")
    return Run(band, code, n, trace.reference, trace.divider, crossings, moduli, trace.vctrl)


# Measurements

def vco_time_error(divider, crossings, f_vco):
    """The VCO's time error at each divider edge (s, mean and slope removed): the edge time less the time at which
    an ideal carrier of f_vco reaches the same ring phase. The divider's constant delays drop out with the mean."""
    edges = np.asarray(divider, dtype=float)
    phases = np.asarray(crossings, dtype=float)
    if edges.ndim != 1 or edges.shape != phases.shape or edges.size < 16:
        raise ValueError("divider edges and their ring phases must be equal 1-D arrays of 16 or more")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(phases))):
        raise ValueError("NaN or infinite value in the divider edges or their phases")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(phases) <= 0):
        raise ValueError("divider edges and their phases must rise")
    if not f_vco > 0:
        raise ValueError(f"f_vco must be positive, got {f_vco}")
    return detrend(edges - phases / f_vco)


def detrend(values):
    values = np.asarray(values, dtype=float)
    index = np.arange(values.size, dtype=float)
    slope, offset = np.polyfit(index, values, 1)
    return values - offset - slope * index


def spectrum(values, f_sample):
    """One-sided power spectral density (units^2/Hz) of a sequence sampled at f_sample, from a Hann-windowed
    periodogram of the whole record with its mean and slope removed. Returns (frequencies, density)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 16:
        raise ValueError("the sequence must be 1-D with 16 or more samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("NaN or infinite value in the sequence")
    if not (math.isfinite(f_sample) and f_sample > 0):
        raise ValueError(f"f_sample must be positive, got {f_sample}")
    window = np.hanning(values.size)
    transform = np.fft.rfft(detrend(values) * window)
    density = 2 * np.abs(transform) ** 2 / (f_sample * np.sum(window ** 2))
    density[0] /= 2
    if values.size % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(values.size, 1 / f_sample), density


def integrated(frequencies, density, low=BAND_LIMITS[0], high=BAND_LIMITS[1]):
    """(rms, lowest bin taken) of a density summed over the bins whose centres lie within half a bin of low to
    high. A record too short for low starts at its first bin above DC, which the caller must report."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 3:
        raise ValueError("frequencies and density must be equal 1-D arrays of 3 or more")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("the density must be finite and not negative")
    step = frequencies[1] - frequencies[0]
    if not step > 0 or not np.allclose(np.diff(frequencies), step):
        raise ValueError("frequencies must be the evenly spaced bins of one record")
    if high > frequencies[-1] * (1 + 1e-9) or not 0 < low < high:
        raise ValueError(f"the band {low:g} to {high:g} Hz does not fit the bins up to {frequencies[-1]:g} Hz")
    # A record of one edge more than a round number of cycles puts its bins a hair below round frequencies
    inside = (frequencies >= max(low - step / 2, frequencies[1])) & (frequencies < high + step / 2)
    return math.sqrt(float(np.sum(density[inside])) * step), float(frequencies[inside][0])


def spur_frequencies(mean_fraction, f_sample, harmonics=SPUR_HARMONICS):
    """The fractional spur's frequency and its harmonics, each folded into 0 to f_sample / 2."""
    found = []
    for order in range(1, harmonics + 1):
        offset = (order * mean_fraction) % 1.0
        found.append(min(offset, 1.0 - offset) * f_sample)
    return found


@dataclass
class Tone:
    found: bool
    level_dbc: float  # the tone read at the strongest candidate, or the detection limit where none stands out
    frequency: float  # Hz, the candidate's bin
    floor_dbc_hz: float  # the shaped noise around it, as L(f)
    limit_dbc: float  # the weakest tone that would have been detected at the worst candidate


def _dbc(power):
    """Sideband of a phase tone of mean square power (rad^2) relative to the carrier: 20 log (beta / 2)."""
    return 10 * math.log10(power / 2) if power > 0 else -math.inf


# A Hann window's noise bandwidth in bins, and the most a tone between two bins loses in its peak bin
HANN_BANDWIDTH = 1.5
HANN_SCALLOP = 10 ** (-1.42 / 10)


def spur(frequencies, density, candidates, threshold_db=TONE_THRESHOLD_DB):
    """The largest tone of a phase density (rad^2/Hz) at any of the candidate frequencies, in dBc.

    A tone is told from the shaped noise by its peak bin, searched within one bin of the candidate: the peak must
    stand threshold_db above the noise around it, taken as the median of the bins within FLOOR_BINS on either side
    outside the lobe (a median of exponentially distributed bins is ln 2 of their mean). A detected tone is read
    as the sum of its lobe less the noise under it, which holds for a tone anywhere between two bins. Where no
    candidate holds a tone, level_dbc is the detection limit, a tone of that level centred between two bins.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 4 * FLOOR_BINS:
        raise ValueError(f"frequencies and density must be equal 1-D arrays of {4 * FLOOR_BINS} or more")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("the density must be finite and not negative")
    step = frequencies[1] - frequencies[0]
    threshold = 10 ** (threshold_db / 10)
    margin = LOBE_BINS + SEARCH_BINS
    best, worst_limit = None, None
    for candidate in candidates:
        centre = int(round(candidate / step))
        if centre - margin < 1 or centre + margin >= frequencies.size - 1:
            continue
        near = np.arange(max(1, centre - margin - FLOOR_BINS), min(frequencies.size, centre + margin + FLOOR_BINS + 1))
        outside = near[np.abs(near - centre) > margin]
        floor = float(np.median(density[outside])) / math.log(2)
        limit = threshold * floor * step * HANN_BANDWIDTH / HANN_SCALLOP

        window = np.arange(centre - SEARCH_BINS, centre + SEARCH_BINS + 1)
        peak = int(window[np.argmax(density[window])])
        lobe = density[peak - LOBE_BINS:peak + LOBE_BINS + 1]
        power = (float(np.sum(lobe)) - lobe.size * floor) * step
        found = density[peak] > threshold * floor and power > 0
        tone = Tone(found, _dbc(power) if found else _dbc(limit), frequencies[peak], 10 * math.log10(floor / 2),
                    _dbc(limit))
        if worst_limit is None or tone.limit_dbc > worst_limit:
            worst_limit = tone.limit_dbc
        if best is None or (tone.found, tone.level_dbc) > (best.found, best.level_dbc):
            best = tone
    if best is None:
        raise ValueError("no candidate frequency lies inside the record's bins")
    if not best.found:
        best.level_dbc = best.limit_dbc = worst_limit
    return best


# Figures of one run

def pump_duty(parameters, run):
    """The pump's share of a reference period in the run: the reset pulse and the mean |phase error|, over which
    one current or both flow."""
    period = 1 / parameters.f_ref
    reference = np.asarray(run.reference, dtype=float)
    divider = np.asarray(run.divider, dtype=float)
    if divider.size < 2:
        raise ValueError("the run holds fewer than two divider edges")

    # A lock point far from zero phase leaves a reference edge at either end of the record whose divider edge
    # fell outside it, so only the edges within the divider's span are paired.
    inside = (reference > divider[0] - period / 2) & (reference < divider[-1] + period / 2)
    error = measure.phase_error(reference[inside], divider, period=period)
    return (parameters.reset_pulse + float(np.mean(np.abs(error)))) * parameters.f_ref, error


def sequence_figures(parameters, run, fraction):
    """The modulator's jitter through the loop (s rms and the lowest bin taken) and the fractional spur."""
    f_vco = run.n * parameters.f_ref
    error = vco_time_error(run.divider, run.crossings, f_vco)
    frequencies, density = spectrum(error, parameters.f_ref)
    jitter_s, lowest = integrated(frequencies, density)
    candidates = spur_frequencies(mash.mean_fraction(fraction), parameters.f_ref)
    tone = spur(frequencies, (2 * math.pi * f_vco) ** 2 * density, candidates)
    return jitter_s, lowest, tone


def linear_sequence_jitter(parameters, band, code, n, low=BAND_LIMITS[0], high=BAND_LIMITS[1]):
    """The MASH 1-1-1's jitter (s rms) in the linearised fractional loop, its last quantiser's error taken as white
    and uniform. The divider's phase carries that error shaped twice by (1 - 1/z), and the loop passes it to the
    output as it passes the reference."""
    frequencies = np.geomspace(low, high, 2000)
    gain = model.open_loop_gain(parameters, band, code, n, frequencies, frac_mode=True)
    shaped = 2 * (2 * math.pi) ** 2 / (12 * parameters.f_ref) * (2 * np.sin(math.pi * frequencies / parameters.f_ref)) ** 4
    s_phi = shaped * np.abs(gain / (1 + gain)) ** 2
    area = float(np.sum(0.5 * (s_phi[1:] + s_phi[:-1]) * np.diff(frequencies)))
    return math.sqrt(area) / (2 * math.pi * n * parameters.f_ref)


# Random jitter at the fractional loop's shape

class ScaledRing:
    """The ring's phase noise at another output frequency of the same ring, S_phi growing with f^2."""

    def __init__(self, ring, scale):
        self.ring = ring
        self.scale = scale

    def spectrum(self, offsets):
        return self.scale * np.asarray(self.ring.spectrum(offsets), dtype=float)


def random_estimate(parameters, estimate, band, code, n, duty, noise):
    """Random jitter (s rms) and its sources at the fractional lock point, shaped by the fractional loop.

    The ring, regulator and edge noise come from the integer estimate at N = 14, the ring's scaled to the output
    frequency. noise holds the filter's spectrum with both R1 segments and the pump's at the fractional code.
    """
    vctrl = model.lock_vctrl(parameters, band, n)
    measured = dict(estimate.measured) | noise
    ring = ScaledRing(estimate.ring, (n / jitter.N_LOCK) ** 2)
    spectra = jitter.source_spectra(parameters, band, code, vctrl, measured, ring, estimate.corner.vdd, n=n,
                                    frac_mode=True, duty=duty)
    f_out = n * parameters.f_ref
    by_source = {name: jitter.seconds(jitter.integrate(jitter.OFFSETS, values), f_out)
                 for name, values in spectra.items()}
    return jitter.seconds(jitter.integrate(jitter.OFFSETS, sum(spectra.values())), f_out), by_source


def code_noise(estimate, vctrl, code, name):
    """The filter deck of the jitter estimate in fractional mode and its pump deck at the fractional code, run in a
    folder of their own."""
    local = copy.copy(estimate.corner)
    local.folder = estimate.corner.folder / name
    local.folder.mkdir(parents=True, exist_ok=True)
    ring_r, ring_c = estimate.measured["ring_r"], estimate.measured["ring_c"]
    filter_log = jitter.run_deck(local, "noise_filter", "loop filter noise, both R1 segments",
                                 *jitter.filter_deck(vctrl, code, ring_r, ring_c, frac_mode=True), {})
    pump_log = jitter.run_deck(local, "noise_pump", "pump noise, both currents on", *jitter.pump_deck(vctrl, code),
                               {})
    return {"filter": {"spectrum": jitter.read_spectrum(local.folder / "noise_filter.txt"),
                       "white": jitter.printed(filter_log, "white") ** 2},
            "pump": {"spectrum": jitter.read_spectrum(local.folder / "noise_pump.txt"),
                     "white": jitter.printed(pump_log, "white") ** 2,
                     "current": abs(jitter.printed(pump_log, "i(vhold)"))}}


# Figures of a calibrated lock

def with_r1_frac(parameters):
    """The parameters with r1_frac as characterised, else with the design value of twice R1."""
    if parameters.r1_frac > 0:
        print(f"r1_frac_ohm = {parameters.r1_frac:.1f}")
        return parameters
    print(f"r1_frac_design_ohm = {2 * parameters.r1:.1f}")
    print("note: r1_frac is the design value, twice R1, because the parameters hold no measured value")
    return dataclasses.replace(parameters, r1_frac=2 * parameters.r1)


def report(parameters, result, fraction, estimate=None, n_integer=N_INTEGER):
    """Print the calibration at N = n_integer + F / 2^16 and the loop's figures at its band and code. The random
    jitter and the total need the integer estimate's measurements."""
    name = f"frac{fraction}"
    n = mean_n(n_integer, fraction)
    print(f"{name}_n = {n:.6f}")
    print(f"{name}_cal_band = {result['band']}")
    print(f"{name}_cal_d = {result['d']}")
    print(f"{name}_cal_code = {result['code']}")
    print(f"{name}_cal_fail = {int(result['cal_fail'])}")
    if result["lock_time_s"] is not None:
        print(f"{name}_cal_lock_us = {result['lock_time_s'] * 1e6:.3f}")
    if result["cal_fail"] or not result["locked"]:
        print(f"note: no fractional figures at F = {fraction}, the calibration failed or the loop did not lock")
        return
    band, code = result["band"], result["code"]
    vctrl = model.lock_vctrl(parameters, band, n)
    print(f"{name}_lock_offset_mv = {(vctrl - parameters.vcm) * 1e3:.2f}")
    print(f"{name}_kvco_lock_ghz_per_v = {model.kvco(parameters, band, vctrl) / 1e9:.3f}")

    # Linear loop, and the edge model with the modulator removed
    margin, crossover = model.phase_margin(parameters, band, code, n, frac_mode=True)
    print(f"{name}_pm_deg = {margin:.2f}")
    print(f"{name}_crossover_mhz = {crossover / 1e6:.3f}")
    gain_db = model.closed_loop_response(parameters, band, code, n, frac_mode=True)
    for frequency, gain in zip(model.DEFAULT_FREQUENCIES, gain_db):
        print(f"{name}_response_{frequency / 1e6:07.3f}mhz_db = {gain:.3f}")
    print(f"{name}_bw_mhz = {model.bandwidth_3db(model.DEFAULT_FREQUENCIES, gain_db) / 1e6:.3f}")

    # The modulator's sequence through the loop
    run = locked_run(parameters, band, code, fraction, n_integer)
    sequence_s, lowest, tone = sequence_figures(parameters, run, fraction)
    duty, error = pump_duty(parameters, run)
    print(f"{name}_record_cycles = {run.divider.size}")
    print(f"{name}_phase_error_rms_ps = {float(np.std(error)) * 1e12:.2f}")
    print(f"{name}_phase_error_mean_ps = {float(np.mean(error)) * 1e12:.2f}")
    print(f"{name}_pump_duty_pct = {duty * 100:.2f}")
    print(f"{name}_sequence_low_khz = {lowest / 1e3:.3f}")
    print(f"{name}_sequence_jitter_ps = {sequence_s * 1e12:.3f}")
    print(f"{name}_sequence_linear_ps = {linear_sequence_jitter(parameters, band, code, n) * 1e12:.3f}")
    print(f"{name}_spur_found = {int(tone.found)}")
    print(f"{name}_spur_mhz = {tone.frequency / 1e6:.4f}")
    print(f"{name}_spur_floor_dbc_hz = {tone.floor_dbc_hz:.2f}")
    print(f"{name}_spur_limit_dbc = {tone.limit_dbc:.2f}")
    print(f"{name}_spur_dbc = {tone.level_dbc:.2f}")
    if not tone.found:
        print(f"note: no tone stands out at the spur frequencies of F = {fraction}, so {name}_spur_dbc is the "
              "detection limit")

    # Random jitter at the fractional loop's shape, and the sum with the sequence's
    if estimate is None:
        print(f"note: no random jitter at F = {fraction} without the integer estimate's block noise")
        return
    try:
        noise = code_noise(estimate, vctrl, code, name)
    except jitter.JitterFailed as error:
        print(f"note: no random jitter at F = {fraction}: {error}")
        return
    random_s, by_source = random_estimate(parameters, estimate, band, code, n, duty, noise)
    for source, value in by_source.items():
        print(f"{name}_random_{source}_ps = {value * 1e12:.3f}")
    print(f"{name}_random_jitter_ps = {random_s * 1e12:.3f}")
    print(f"{name}_jitter_ps = {math.hypot(random_s, sequence_s) * 1e12:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noscal7.fractional",
                                     description="calibrate and lock the controller around the loop model in "
                                                 "fractional mode")
    parser.add_argument("--n", type=int, default=N_INTEGER, help="integer part of N")
    parser.add_argument("--fraction", type=int, required=True, help="F, for N + F / 2^16")
    parser.add_argument("--mode", choices=controller.MODES, default="cal")
    parser.add_argument("--parameters", help="model parameters (JSON); the design point when omitted")
    parser.add_argument("--folder", help="run folder (default: build/cal/nN_fF_MODE)")
    arguments = parser.parse_args(argv)
    if not 0 < arguments.fraction < 1 << mash.FRACTION_BITS:
        parser.error(f"the fraction must be 1 to {(1 << mash.FRACTION_BITS) - 1}, not {arguments.fraction}")
    try:
        parameters = controller.load_parameters(arguments.parameters)
    except ValueError as error:
        parser.error(str(error))
    folder = arguments.folder or controller.ROOT / "build" / "cal" / \
        f"n{arguments.n}_f{arguments.fraction}_{arguments.mode}"

    print(f"parameters: {arguments.parameters or 'design point'}")
    try:
        parameters = with_r1_frac(parameters)
        result = controller.run_calibration(parameters, arguments.n, arguments.mode, folder,
                                            fraction=arguments.fraction)
        report(parameters, result, arguments.fraction, n_integer=arguments.n)
    except (controller.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"run folder: {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
