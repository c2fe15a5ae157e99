#!/usr/bin/env python3
"""Ring frequencies, count difference D and pump code of a calibration_behavioural.sp run."""
import sys

import numpy as np

from phase_error import rising_edges

REF_FREQUENCY = 250e6
WINDOW_CYCLES = 128
TEST_CODE = 24
RATIO = 16
MEASURE = 30e-9

# design point: Kvco 8 GHz/V from vctrl, R1 1.5 kOhm, unit 1.65 uA, code 27
DESIGN_CODE = 27
DESIGN_KVCO = 8e9
DESIGN_R1 = 1.5e3
UNIT_CURRENT = 1.65e-6


def counts(frequency):
    """Counts in a window of 128 reference cycles, both edges of f/16."""
    return frequency * WINDOW_CYCLES / (8 * REF_FREQUENCY)


def frequency(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    return (len(inside) - 1) / (inside[-1] - inside[0])


def main(path):
    # ngspice leaves its progress line open when it calls this script
    print()
    data = np.loadtxt(path, skiprows=1)
    time, ovr_up, vctrl, vco = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    vco_edges = rising_edges(time, vco, vco.max() / 2)

    switch = time[np.nonzero(ovr_up < ovr_up.max() / 2)[0][0]]
    f_up = frequency(vco_edges, switch - MEASURE, switch)
    f_dn = frequency(vco_edges, time[-1] - MEASURE, time[-1])
    difference = counts(f_up) - counts(f_dn)

    # K puts the design point on code 27 with the hold switch left out
    design_difference = counts(DESIGN_KVCO * 2 * TEST_CODE * UNIT_CURRENT * DESIGN_R1)
    k = DESIGN_CODE * design_difference / (TEST_CODE * RATIO)

    print(f"vctrl_up_mv = {1e3 * np.interp(switch, time, vctrl):.2f}")
    print(f"vctrl_dn_mv = {1e3 * vctrl[-1]:.2f}")
    print(f"f_up_ghz = {f_up * 1e-9:.4f}")
    print(f"f_dn_ghz = {f_dn * 1e-9:.4f}")
    print(f"count_up = {counts(f_up):.2f}")
    print(f"count_dn = {counts(f_dn):.2f}")
    print(f"d_counts = {difference:.2f}")
    print(f"d_design_counts = {design_difference:.2f}")
    print(f"k = {k:.4f}")
    print(f"code_exact = {TEST_CODE * k * RATIO / difference:.3f}")
    print(f"code = {round(TEST_CODE * k * RATIO / difference)}")

    # A real counter reads each window as a whole number, so D moves by up to one count either way.
    low = np.floor(counts(f_up)) - np.ceil(counts(f_dn))
    high = np.ceil(counts(f_up)) - np.floor(counts(f_dn))
    print(f"code_min = {round(TEST_CODE * k * RATIO / high)}")
    print(f"code_max = {round(TEST_CODE * k * RATIO / low)}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "calibration_behavioural.dat")
