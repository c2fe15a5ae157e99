"""Ring jitter from seeded noise currents in a transient, against the prediction from the ring's ISF."""

import copy
import math
import os
import sys

import numpy as np

from noscal7 import characterise, measure, ringnoise, runner

N_CHECK = 14
SEED = 1

# The noise is raised 10 times in power over the ring's own, so that numerical noise stays far below it while
# the edge wander (9 ps rms after 1000 cycles at tt) stays small against the period
NOISE_SCALE = 10.0
SAMPLE_S = 5e-12
CYCLES = 1000
SETTLE_S = 3e-9
STEP_PS = 2.0
LAG = 4
RATIO_LIMITS = (0.7, 1.3)


def noise_values(count, seed=SEED, nodes=3):
    """Unit Gaussian samples, one row per ring node."""
    return np.random.default_rng(seed).standard_normal((nodes, count))


def source_sigma(density, sample=SAMPLE_S):
    """rms of samples held or joined linearly every sample seconds for a one-sided white density (A^2/Hz)."""
    if density < 0 or sample <= 0:
        raise ValueError("a noise source needs a non-negative density and a positive sample time")
    return math.sqrt(density / (2 * sample))


def predicted_variance(theta, h, density, frequency, sample=SAMPLE_S, stages=ringnoise.STAGES):
    """Variance of the edge wander per cycle (s^2) for white sources of one-sided density on every stage.

    The sources are joined linearly between samples, so their density falls as sinc^4, which weights each
    harmonic of the ISF (under 2 % at the third harmonic for 5 ps samples).
    """
    grid = np.linspace(0, 2 * np.pi, ringnoise.GRID_POINTS, endpoint=False)
    coefficients = np.fft.fft(np.interp(grid, theta, h, period=2 * np.pi)) / grid.size
    harmonics = np.fft.fftfreq(grid.size, 1 / grid.size)
    weights = np.sinc(harmonics * frequency * sample) ** 4
    return stages * density * np.sum(np.abs(coefficients) ** 2 * weights) / (8 * np.pi ** 2 * frequency ** 3)


def wander_variance(edges, lag=LAG):
    """Variance per cycle of the rising-edge wander, from the spread of the time over lag cycles."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 10 * lag:
        raise ValueError(f"{edges.size} edges are too few for a lag of {lag} cycles")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and increasing")
    return float(np.var(edges[lag:] - edges[:-lag]) / lag)


def pwl_source(name, node, values, sample):
    lines = [f"{name} 0 {node} pwl("]
    for start in range(0, values.size, 8):
        chunk = values[start:start + 8]
        lines.append("+ " + " ".join(f"{(start + index) * sample * 1e12:.0f}p {value:.6e}"
                                     for index, value in enumerate(chunk)))
    lines.append("+ )")
    return "\n".join(lines)


def lock_point(corner, ledger):
    """Band and vctrl where the ring runs at N_CHECK f_ref, from the band sweep and that band's curve."""
    _, vcm, _ = characterise.hold_path(corner, ledger)
    midrail = characterise.band_sweep(corner, vcm, ledger)
    target = N_CHECK * runner.F_REF
    band = measure.nearest_band(midrail, target)
    curve = characterise.tuning_curve(corner, band, vcm, midrail[band], ledger)
    if np.any(np.diff(curve.frequency) <= 0) or not curve.frequency[0] <= target <= curve.frequency[-1]:
        raise characterise.CharacterisationFailed(f"band {band} does not reach {target / 1e9:.3f} GHz once")
    return band, float(np.interp(target, curve.frequency, curve.vctrl))


def noisy_run(corner, band, vctrl, sigma, ledger):
    name = "ring_seeded"
    stop = SETTLE_S + (CYCLES + 2) / (N_CHECK * runner.F_REF)
    count = int(math.ceil(stop / SAMPLE_S)) + 2
    values = noise_values(count) * sigma
    sources = [pwl_source(f"inoise_{node}", f"ring_n{node}", values[node - 1], SAMPLE_S) for node in (1, 2, 3)]
    body = "\n".join([characterise.oscillator_body(characterise.band_levels(band), f"{vctrl:.6f}"), *sources])
    saves = "v(ring_n1) v(ring_n2)"
    characterise.run(corner, name, characterise.deck(corner, "ring with seeded noise currents", body,
                                                     f".tran {STEP_PS:g}p {stop * 1e9:.4f}n",
                                                     f"save {saves}\nrun\nwrdata {name}.txt {saves}"), ledger)
    data = characterise.wave(corner, name)
    edges = ringnoise.precise_crossings(data["time"], data["v(ring_n1)"] - data["v(ring_n2)"], "rise")
    return edges[edges > SETTLE_S]


def main():
    corner = runner.Corner(os.environ, bench="ringcheck")
    ledger = {}
    folder = corner.folder / "ringcheck"
    folder.mkdir(parents=True, exist_ok=True)
    work = copy.copy(corner)
    work.folder = folder

    try:
        # Lock point and the ring's own figures there
        band, vctrl = lock_point(work, ledger)
        print(f"check_band = {band}")
        print(f"check_vctrl_v = {vctrl:.5f}")
        sensitivity = ringnoise.measure_ring(work, band, vctrl, ledger)
        ringnoise.summarise(sensitivity, band, vctrl,
                            sum(ledger[name] for name in ("ring_probe", "ring_kicks", "ring_bias_noise")))

        # Seeded sources as loud as the mean white noise into ring_n1, scaled up
        density = float(np.mean(sensitivity.white)) * NOISE_SCALE
        sigma = source_sigma(density)
        edges = noisy_run(work, band, vctrl, sigma, ledger)
        measured = wander_variance(edges)
        predicted = predicted_variance(sensitivity.theta, sensitivity.h, density, sensitivity.frequency)
    except (ValueError, characterise.CharacterisationFailed) as error:
        sys.exit(f"ringcheck: {error}")

    ratio = measured / predicted
    print(f"check_cycles = {edges.size}")
    print(f"check_source_ua_rms = {sigma * 1e6:.3f}")
    print(f"check_noise_scale = {NOISE_SCALE:g}")
    print(f"check_measured_fs_per_cycle = {math.sqrt(measured / NOISE_SCALE) * 1e15:.2f}")
    print(f"check_predicted_fs_per_cycle = {math.sqrt(predicted / NOISE_SCALE) * 1e15:.2f}")
    print(f"check_lag1_ratio = {wander_variance(edges, 1) / predicted:.3f}")
    print(f"check_lag16_ratio = {wander_variance(edges, 16) / predicted:.3f}")
    print(f"ring_isf_check_ratio = {ratio:.3f}")
    print(f"ringcheck_cpu_s = {runner.cpu_seconds():.0f}")
    if not RATIO_LIMITS[0] <= ratio <= RATIO_LIMITS[1]:
        sys.exit(f"ringcheck: the seeded transient's jitter is {ratio:.3f} times the ISF estimate, outside "
                 f"{RATIO_LIMITS[0]} to {RATIO_LIMITS[1]}")


if __name__ == "__main__":
    main()
