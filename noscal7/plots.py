"""Plots for the datasheet, from the waveforms and logs that the benches leave in their run folders."""

import argparse
import json
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from noscal7 import measure  # noqa: E402


def _errors(wave):
    vdd = float(np.max(wave["v(xdut.ref)"]))
    time_s = wave["time"]
    ref = measure.crossings(time_s, wave["v(xdut.ref)"], vdd / 2, "rise")
    fdiv = measure.crossings(time_s, wave["v(xdut.fdiv)"], vdd / 2, "rise")
    return ref, measure.phase_error(ref, fdiv)


def lock(folder, output):
    """The settling run's vctrl and phase error, with the ten transistor cycles and the model on top."""
    wave = measure.read_wrdata(folder / "settling.txt")
    time_s = wave["time"]
    ref, errors = _errors(wave)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    step = max(1, len(time_s) // 4000)
    top.plot(time_s[::step] * 1e9, wave["v(xdut.vctrl)"][::step] * 1e3, lw=0.6, label="vctrl")
    top.plot(time_s[::step] * 1e9, wave["v(xdut.xlf.c1)"][::step] * 1e3, lw=1.0, label="C1 node")
    top.set_ylabel("mV")
    top.legend(loc="best", fontsize=8)
    bottom.plot(ref * 1e9, errors * 1e12, ".-", ms=3, lw=0.8,
                label="settling run: fitted oscillator, transistor detector, pump, filter")
    transistor = folder / "transistor.txt"
    if transistor.is_file():
        ten_ref, ten_errors = _errors(measure.read_wrdata(transistor))
        bottom.plot(ten_ref * 1e9, ten_errors * 1e12, "x", ms=5, label="whole transistor top, ten cycles")
    modelled = folder / "model_history.json"
    if modelled.is_file():
        record = json.loads(modelled.read_text())
        bottom.plot(np.asarray(record["reference_s"]) * 1e9, np.asarray(record["error_s"]) * 1e12, "-", lw=1.0,
                    label="model, same release state")
    bottom.legend(loc="best", fontsize=7)
    bottom.axhline(0, color="grey", lw=0.5)
    bottom.set_ylabel("divider - reference (ps)")
    bottom.set_xlabel("time (ns)")
    figure.suptitle(f"Lock transient, two-run scheme, {folder.name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def ring(folder, output):
    """Tuning curves from the ring bench's post log lines 'f_bBB_vK_ghz = F' and 'vctrl_offset_vK = V'."""
    text = (folder / "post.log").read_text(errors="replace")
    steps = {int(k): float(v) for k, v in re.findall(r"(?m)^vctrl_offset_v(\d+)\s*=\s*(\S+)", text)}
    curves = {}
    for band, k, value in re.findall(r"(?m)^f_b(\d+)_v(\d+)_ghz\s*=\s*(\S+)", text):
        curves.setdefault(int(band), {})[int(k)] = float(value)
    if not steps or not curves:
        raise ValueError(f"{folder / 'post.log'} has no tuning table")
    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    for band, points in sorted(curves.items()):
        order = sorted(points)
        axes.plot([steps[k] for k in order], [points[k] for k in order], lw=0.8, color=plt.cm.viridis(band / 31))
    axes.axhspan(3.0, 4.0, color="grey", alpha=0.15)
    axes.set_xlabel("vctrl - vcm (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning curves, bands 0 to 31, {folder.name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def phase_noise(folder, output):
    """L(f) of every jitter source and their total, from phase_noise.csv of a model run."""
    path = folder / "phase_noise.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    names = lines[0].split(",") if lines else []
    if len(names) < 3 or names[0] != "offset_hz":
        raise ValueError(f"{path} is not a phase-noise table")
    table = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path} has ragged or non-finite rows")
    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    for column, name in enumerate(names[1:], start=1):
        label = name.removesuffix("_dbc_hz")
        axes.semilogx(table[:, 0], table[:, column], lw=2.0 if label == "total" else 0.9,
                      color="black" if label == "total" else None, label=label)
    axes.set_ylim(max(table[:, 1:].min(), table[:, 1].max() - 80), table[:, 1].max() + 5)
    axes.set_xlabel("offset from 3.5 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="lower left", fontsize=7, ncol=2)
    axes.set_title(f"Phase noise by source, estimate from .noise and the ring ISF, model, {folder.name}",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["lock", "ring", "phase_noise"])
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)
    if not args.folder.is_dir():
        sys.exit(f"plots: {args.folder} is not a run folder")
    try:
        {"lock": lock, "ring": ring, "phase_noise": phase_noise}[args.kind](args.folder, args.output)
    except (OSError, ValueError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
