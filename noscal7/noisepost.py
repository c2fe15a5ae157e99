"""Largest .noise contributors of the ldo bench, referred to vctrl."""

import argparse
import math
import os
import pathlib
import re
import sys

from noscal7 import measure

FREQUENCIES = (("1mhz", "1 MHz"), ("3mhz", "3 MHz"), ("10mhz", "10 MHz"))
LARGEST = 3
PREFIX = "onoise_"
TOTAL = "onoise_spectrum"
# ngspice lists each device's total and then its generators under the same name with a suffix. Every resistor
# and transistor has a flicker generator, so a name with a flicker entry of its own is a device total.
FLICKER = "_1overf"
SUM_TOLERANCE = 1e-3
GAIN_LINE = re.compile(r"^ldo_gain = (\S+)\s*$", re.MULTILINE)


def contributors(pairs, gain):
    """Device names and their noise over gain, largest first, once the devices are checked to add up."""
    if not gain > 0:
        raise ValueError(f"gain {gain} is not positive")
    names = {name for name, _ in pairs}
    totals = [(name, value) for name, value in pairs if name == TOTAL]
    devices = [(name[len(PREFIX):], value) for name, value in pairs
               if name.startswith(PREFIX) and name != TOTAL and name + FLICKER in names]
    if len(totals) != 1:
        raise ValueError(f"{len(totals)} entries of {TOTAL}")
    if not devices:
        raise ValueError("no device contributions")
    if len({name for name, _ in devices}) != len(devices):
        raise ValueError("a device is listed twice")
    total = totals[0][1]
    summed = math.sqrt(sum(value ** 2 for _, value in devices))
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise ValueError(f"devices add up to {summed:.4g} V/rtHz against a total of {total:.4g}")
    return sorted(((name, value / gain) for name, value in devices), key=lambda item: item[1], reverse=True)


def read_gain(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    found = GAIN_LINE.findall(text)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} lines of ldo_gain")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"{path}: ldo_gain {found[0]!r} is not a number") from None


def report(folder):
    gain = read_gain(folder / "run.log")
    lines = []
    for tag, label in FREQUENCIES:
        largest = contributors(measure.read_raw(folder / f"contributors_{tag}.raw"), gain)[:LARGEST]
        listed = ", ".join(f"{name} {value * 1e9:.2f}" for name, value in largest)
        lines.append(f"largest noise at {label}: {listed} nV/rtHz referred to vctrl")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=pathlib.Path, help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("noisepost: no run folder given and SIGNOFF_DIR is not set")
    try:
        lines = report(pathlib.Path(folder))
    except ValueError as error:
        sys.exit(f"noisepost: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
