"""Model bench: the loop model at one corner, calibrated and relocked by the controller RTL."""

import dataclasses
import os
import sys

from noscal7 import characterise, controller, fractional, jitter, model, runner

FIXED_CODE = 24
BANDWIDTH_N = (12, 16)
CURVE_ROUNDS = 4

# Three sigma of the vcm buffer's own offset, which vcm steps by at each release. The runs stay locked for 1500
# cycles (6 us, three time constants of the regulator's vcm filter) after the first lock and after the relock.
VCM_OFFSET = 0.05
OFFSET_LOCK_CYCLES = 1500


def lock_points(parameters, folder):
    """The calibrations at each N of the bench, the relock from 12 to 16, and their results."""
    calibrations = {n: controller.run_calibration(parameters, n, "cal", folder / f"calibration_n{n}")
                    for n in (*BANDWIDTH_N, jitter.N_LOCK)}
    relocked = controller.run_relock(parameters, folder / "relock", n_from=12, n_to=16)
    return calibrations, relocked


def measured_lock_points(corner, parameters):
    """Lock points whose bands all have measured tuning curves.

    A calibration or relock that ends on a band with a scaled curve has that curve measured, and every run is
    made again on the new curve.
    """
    for _ in range(CURVE_ROUNDS):
        calibrations, relocked = lock_points(parameters, corner.folder)
        ended = {result["band"] for result in calibrations.values()} | {relocked["band"]}
        scaled = sorted(ended & set(characterise.scaled_bands(parameters)))
        if not scaled:
            return calibrations, relocked
        characterise.measure_curves(corner, parameters, scaled)
    raise RuntimeError(f"the lock points still end on scaled curves after {CURVE_ROUNDS} rounds of measuring them")


def calibrated_bandwidth(parameters, n, result):
    """The controller's band search and gain calibration at N, then the -3 dB bandwidth at its code."""
    print(f"cal_n{n}_band = {result['band']}")
    print(f"cal_n{n}_d = {result['d']}")
    print(f"cal_n{n}_code = {result['code']}")
    print(f"cal_n{n}_fail = {int(result['cal_fail'])}")
    if result["lock_time_s"] is not None:
        print(f"cal_n{n}_lock_us = {result['lock_time_s'] * 1e6:.3f}")
    if result["cal_fail"] or not result["locked"]:
        print(f"note: no calibrated bandwidth at N = {n}, the calibration failed or the loop did not lock")
        return None

    vctrl = model.lock_vctrl(parameters, result["band"], n)
    at_lock, secant = model.gain_slopes(parameters, result["band"], n, runner.TEST_CODE)
    print(f"cal_n{n}_lock_offset_mv = {(vctrl - parameters.vcm) * 1e3:.2f}")
    print(f"cal_n{n}_kvco_lock_ghz_per_v = {at_lock / 1e9:.3f}")
    print(f"cal_n{n}_kvco_secant_ghz_per_v = {secant / 1e9:.3f}")

    gain_db = model.closed_loop_response(parameters, result["band"], result["code"], n)
    for frequency, gain in zip(model.DEFAULT_FREQUENCIES, gain_db):
        print(f"response_n{n}_{frequency / 1e6:07.3f}mhz_db = {gain:.3f}")
    bandwidth = model.bandwidth_3db(model.DEFAULT_FREQUENCIES, gain_db)
    print(f"bw_n{n}_mhz = {bandwidth / 1e6:.3f}")
    return bandwidth


def fixed_phase_margin(parameters, bands):
    """Worst phase margin at the fixed code over the bands that the search picked at each N."""
    margins = []
    for n, band in bands.items():
        margin, crossover = model.phase_margin(parameters, band, FIXED_CODE, n)
        print(f"pm_fixed_n{n}_deg = {margin:.2f}")
        print(f"pm_fixed_n{n}_crossover_mhz = {crossover / 1e6:.3f}")
        margins.append(margin)
    print(f"pm_fixed_deg = {min(margins):.2f}")


def relock(result):
    """The relock from N = 12 to 16, with the time at which each phase of the sequence starts."""
    for index, entry in enumerate(result["phases"]):
        print(f"relock_phase_{index:02d}_{entry['phase']}_us = {entry['start_s'] * 1e6:.3f}")
    print(f"relock_band = {result['band']}")
    print(f"relock_code = {result['code']}")
    if result["relock_s"] is None:
        print("note: the loop did not relock at N = 16")
        return
    print(f"relock_us = {result['relock_s'] * 1e6:.3f}")


def vcm_offset_relock(parameters, folder):
    """The relock run with the buffer's offset at plus and minus three sigma: locked must rise at N = 12 and after
    the write of 16, never fall otherwise, and lol must stay clear."""
    print(f"vcm_offset_mv = {VCM_OFFSET * 1e3:g}")
    relocks, falls, rises = [], 0, 0
    for sign, name in ((1, "plus"), (-1, "minus")):
        shifted = dataclasses.replace(parameters, vcm_offset=sign * VCM_OFFSET)
        result = controller.run_relock(shifted, folder / f"relock_vcm_{name}", n_from=12, n_to=16,
                                       tail_cycles=OFFSET_LOCK_CYCLES, lock_cycles=OFFSET_LOCK_CYCLES)
        fell, rose = controller.lock_changes(result["record"], expected=[result["write_s"]])
        falls += fell
        rises += rose
        print(f"first_lock_vcm_{name}_us = {result['first_lock_s'] * 1e6:.3f}")
        print(f"unlock_vcm_{name} = {fell}")
        print(f"lol_vcm_{name} = {rose}")
        if result["relock_s"] is None:
            print(f"note: the loop did not relock at N = 16 with vcm offset {sign * VCM_OFFSET * 1e3:+g} mV")
            relocks.append(None)
            continue
        print(f"relock_vcm_{name}_us = {result['relock_s'] * 1e6:.3f}")
        relocks.append(result["relock_s"])
    print(f"unlock_vcm_offset = {falls}")
    print(f"lol_vcm_offset = {rises}")
    if None not in relocks:
        print(f"relock_vcm_offset_us = {max(relocks) * 1e6:.3f}")


def noise_estimate(corner, parameters, expected):
    """The jitter estimate, which calibrates again at its own N and must end on the band checked before."""
    try:
        estimate = jitter.estimate(corner, parameters)
    except (jitter.JitterFailed, ValueError) as error:
        print(f"note: no jitter estimate: {error}")
        return None
    ended = controller.read_result(corner.folder / "jitter" / f"calibration_n{jitter.N_LOCK}" / "result.json",
                                   ("band",))["band"]
    if ended != expected:
        raise RuntimeError(f"the jitter estimate locked on band {ended}, the check before it on band {expected}")
    return estimate


# Fractional mode

def fractional_lock(corner, parameters, estimate, fraction):
    """Calibration at N = 14 + F / 2^16 by the controller, then the loop's figures at its band and code."""
    result = controller.run_calibration(parameters, fractional.N_INTEGER, "cal",
                                        corner.folder / f"calibration_frac{fraction}", fraction=fraction)
    fractional.report(parameters, result, fraction, estimate)


def fractional_relock(corner, parameters, fraction):
    """Lock in fractional mode at N = 12 + F / 2^16, write 14 and time the relock to N = 14 + F / 2^16."""
    name = f"frac{fraction}"
    result = controller.run_relock(parameters, corner.folder / f"relock_{name}", n_from=12,
                                   n_to=fractional.N_INTEGER, fraction=fraction)
    print(f"{name}_relock_band = {result['band']}")
    print(f"{name}_relock_code = {result['code']}")
    if result["relock_s"] is None:
        print(f"note: the loop did not relock into fractional mode at F = {fraction}")
        return
    print(f"{name}_relock_us = {result['relock_s'] * 1e6:.3f}")


def fractional_figures(corner, parameters, estimate, wire_scale=1.0):
    """Both fractions' calibration, figures and relock. The fractional rows read the normal wire loads only, so
    the variant with doubled wires skips them to save their CPU time."""
    if wire_scale != 1.0:
        print(f"note: no fractional figures at wire_scale {wire_scale:g}, which no fractional row reads")
        return
    begun = runner.cpu_seconds()
    parameters = fractional.with_r1_frac(parameters)
    for fraction in fractional.FRACTIONS:
        fractional_lock(corner, parameters, estimate, fraction)
        fractional_relock(corner, parameters, fraction)
    print(f"fractional_cpu_s = {runner.cpu_seconds() - begun:.0f}")


def wire_scale(corner):
    scales = characterise.header_parameters(corner.header.read_text())
    if "wire_scale" not in scales:
        raise ValueError(f"the header {corner.header} sets no wire_scale")
    return scales["wire_scale"]


def run(corner):
    scale = wire_scale(corner)
    parameters = characterise.characterise(corner)
    calibrations, relocked = measured_lock_points(corner, parameters)
    characterise.record(corner, parameters)
    for n in BANDWIDTH_N:
        calibrated_bandwidth(parameters, n, calibrations[n])
    fixed_phase_margin(parameters, {n: calibrations[n]["band"] for n in BANDWIDTH_N})
    relock(relocked)
    vcm_offset_relock(parameters, corner.folder)
    estimate = noise_estimate(corner, parameters, calibrations[jitter.N_LOCK]["band"])
    fractional_figures(corner, parameters, estimate, scale)
    print(f"model_bench_cpu_s = {runner.cpu_seconds():.0f}")
    return parameters


def main():
    corner = runner.Corner(os.environ, bench="model")
    run(corner)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
