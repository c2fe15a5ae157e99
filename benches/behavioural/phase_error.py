#!/usr/bin/env python3
"""Reference-to-divider phase error of a loop_behavioural.sp run."""
import sys

import numpy as np

REF_PERIOD = 4e-9
WINDOW = 16
SETTLE_BAND = 5e-12
LOCK_LIMIT = 10e-12


def rising_edges(time, wave, threshold):
    below = wave[:-1] < threshold
    above = wave[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def main(path):
    # ngspice leaves its progress line open when it calls this script
    print()
    data = np.loadtxt(path, skiprows=1)
    time, ref, fdiv, vctrl, vco = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    vdd = ref.max()

    ref_edges = rising_edges(time, ref, vdd / 2)
    fdiv_edges = rising_edges(time, fdiv, vdd / 2)
    vco_edges = rising_edges(time, vco, vco.max() / 2)

    # pair every reference edge with the nearest divider edge
    nearest = np.clip(np.searchsorted(fdiv_edges, ref_edges), 1, len(fdiv_edges) - 1)
    earlier = fdiv_edges[nearest - 1]
    later = fdiv_edges[nearest]
    paired = np.where(ref_edges - earlier < later - ref_edges, earlier, later)
    error = paired - ref_edges
    ref_edges, error = ref_edges[1:-1], error[1:-1]

    # The step shows as one reference period that is longer or shorter than the rest.
    periods = np.diff(ref_edges)
    moved = np.nonzero(np.abs(periods - REF_PERIOD) > 1e-12)[0]
    first = moved[0] + 1 if len(moved) else 0
    step = periods[moved[0]] - REF_PERIOD if len(moved) else 0.0

    print("cycle  time_ns  error_ps  vctrl_mv")
    for cycle, (edge, value) in enumerate(zip(ref_edges, error)):
        print(f"{cycle:5d} {edge * 1e9:8.2f} {value * 1e12:9.2f} {np.interp(edge, time, vctrl) * 1e3:9.2f}")

    # settling, lock window and VCO cycle count
    after = error[first:]
    outside = np.nonzero(np.abs(after) > SETTLE_BAND)[0]
    settled_index = first + outside[-1] + 1 if len(outside) else first
    settle = ref_edges[settled_index] - ref_edges[first] if settled_index < len(error) else np.nan

    # The lock window is the first 16-cycle window after which every later one stays below the limit.
    spread = np.array([np.ptp(error[end - WINDOW:end]) for end in range(first + WINDOW, len(error) + 1)])
    failing = np.nonzero(spread >= LOCK_LIMIT)[0]
    window_end = first + WINDOW - 1 + (failing[-1] + 1 if len(failing) else 0)
    last = ref_edges[-WINDOW - 1:]
    counts = [np.count_nonzero((vco_edges >= start) & (vco_edges < stop)) for start, stop in zip(last[:-1], last[1:])]

    print(f"step_ps = {step * 1e12:.2f}")
    print(f"step_time_ns = {ref_edges[first] * 1e9:.3f}")
    if step:
        print(f"overshoot_pct = {100 * max(0.0, np.max(after / step)):.2f}")
    print(f"settle_ns = {settle * 1e9:.2f}")
    if window_end < len(error):
        print(f"lock_window_ns = {(ref_edges[window_end] - ref_edges[first]) * 1e9:.2f}")
    print(f"lock_error_ps = {np.ptp(error[-WINDOW:]) * 1e12:.3f}")
    print(f"lock_mean_ps = {np.mean(error[-WINDOW:]) * 1e12:.3f}")
    print(f"vco_cycles_min = {min(counts)}")
    print(f"vco_cycles_max = {max(counts)}")
    print(f"vco_cycles_per_ref = {sum(counts) / len(counts):.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "loop_behavioural.dat")
