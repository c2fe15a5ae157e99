"""Measurements of the ring, buffer and pump benches, from the files their decks leave in the run folder."""

import argparse
import os
import pathlib
import sys

import numpy as np

from noscal7 import measure

BANDS = 32
TARGETS_GHZ = (3.0, 3.5, 4.0)
PUSHING_TARGET_GHZ = 3.5
OFFSET_SIGMA3_V = 0.075
KVCO_OFFSET_V = 0.075
SEARCH_STEP_GHZ = 0.0625
LEVELS_V = (-0.1, -0.075, 0.0, 0.075, 0.1)
RANGE_V = (-0.1, 0.0, 0.1)
BITS = ("v(band4)", "v(band3)", "v(band2)", "v(band1)", "v(band0)")


def read_rows(path, columns):
    """Numeric rows under a header line as wide as columns and starting with its first name, with line numbers."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows or rows[0][1][0] != columns[0] or len(rows[0][1]) != len(columns):
        raise ValueError(f"{path}: no header line of {' '.join(columns)}")
    result = []
    for number, fields in rows[1:]:
        if len(fields) != len(columns):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            result.append((number, [float(field) for field in fields]))
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
    return result


def read_levels(path):
    """Rows 'band value start stop' after a header line, grouped by band in file order."""
    levels = {}
    for number, (band, value, start, stop) in read_rows(path, ("band", "value", "start", "stop")):
        if band != int(band) or not start < stop:
            raise ValueError(f"{path}:{number}: bad band or window")
        levels.setdefault(int(band), []).append((value, start, stop))
    return levels


def read_windows(path):
    """Rows 'run band offset start stop' of the band sweeps, grouped by run in file order.

    Each offset is returned as its index in LEVELS_V, and a band or level may appear only once.
    """
    runs, seen = {}, set()
    for number, (run, band, offset, start, stop) in read_rows(path, ("run", "band", "offset", "start", "stop")):
        if run != int(run) or band != int(band) or not 0 <= band < BANDS or not start < stop:
            raise ValueError(f"{path}:{number}: bad run, band or window")
        matches = np.nonzero(np.isclose(LEVELS_V, offset, rtol=0, atol=1e-6))[0]
        if matches.size != 1:
            raise ValueError(f"{path}:{number}: offset {offset:g} V is none of {LEVELS_V}")
        level = int(matches[0])
        if (int(band), level) in seen:
            raise ValueError(f"{path}:{number}: band {int(band)} at {offset:+g} V appears twice")
        seen.add((int(band), level))
        runs.setdefault(int(run), []).append((int(band), level, start, stop))
    return runs


def level_frequencies(wave, levels, reference, name):
    """Frequency in GHz of each level, after checking that the reference column sits on the level."""
    time = wave["time"]
    difference = wave["v(n1)"] - wave["v(n2)"]
    base = None
    result = []
    for value, start, stop in levels:
        inside = (time >= start) & (time <= stop)
        held = wave[reference][inside]
        if held.size == 0 or np.ptp(held) > 1e-4 * max(1.0, abs(held.mean())):
            raise ValueError(f"{name}: {reference} is not steady in the window [{start:.6g}, {stop:.6g}] s")
        if base is None:
            base = held.mean() - value if reference == "v(vctrl)" else held.mean() / (1 + value)
        expected = base + value if reference == "v(vctrl)" else base * (1 + value)
        if abs(held.mean() - expected) > 2e-4:
            raise ValueError(f"{name}: {reference} reads {held.mean():.5g} V in a window meant for {expected:.5g} V")
        try:
            frequency = measure.window_frequency(time, difference, start, stop)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
        result.append(frequency / 1e9)
    return result


def band_code(wave, start, stop, high, name):
    """Band code read from the five bit columns, each steady at 0 or at the high level inside the window."""
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    code = 0
    for column in BITS:
        held = wave[column][inside]
        level = held.mean()
        if np.ptp(held) > 1e-3 or min(abs(level), abs(level - high)) > 1e-2 * high:
            raise ValueError(f"{name}: {column} is not steady at 0 or {high:.4g} V in [{start:.6g}, {stop:.6g}] s")
        code = 2 * code + int(level > high / 2)
    return code


def window_mean(wave, name, start, stop):
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    if not inside.any():
        raise ValueError(f"{name} has no samples in the window [{start:.6g}, {stop:.6g}] s")
    return float(wave[name][inside].mean())


def sweep_table(folder):
    """Frequency in GHz of every band and level that the sweeps ran, NaN where they ran none."""
    table = np.full((BANDS, len(LEVELS_V)), np.nan)
    half = None
    for run, windows in read_windows(folder / "levels.txt").items():
        name = f"sweep{run:02d}"
        try:
            wave = measure.read_wrdata(folder / f"{name}.txt")
        except OSError as error:
            raise ValueError(f"{name}.txt: {error.strerror}") from None
        missing = [column for column in ("v(n1)", "v(n2)", "v(vctrl)", *BITS) if column not in wave]
        if missing:
            raise ValueError(f"{name}: no column {', '.join(missing)}")

        # Every run holds vctrl at vdd/2 plus its offset, and the bits at the band of the window
        for band, level, start, stop in windows:
            (frequency,) = level_frequencies(wave, [(LEVELS_V[level], start, stop)], "v(vctrl)", f"{name}, band {band}")
            held = window_mean(wave, "v(vctrl)", start, stop) - LEVELS_V[level]
            half = held if half is None else half
            if abs(held - half) > 2e-4:
                raise ValueError(f"{name}, band {band}: vctrl less its offset reads {held:.5g} V against {half:.5g} V in the first window")
            code = band_code(wave, start, stop, 2 * half, f"{name}, band {band}")
            if code != band:
                raise ValueError(f"{name}: the window of band {band} holds band {code}")
            table[band, level] = frequency
    return table


def needed(table, band, levels, why):
    for level in levels:
        if np.isnan(table[band, level]):
            raise ValueError(f"band {band} ({why}) has no level at {LEVELS_V[level]:+g} V")
    return table[band, levels]


def ring(folder):
    table = sweep_table(folder)

    def column(offset):
        return LEVELS_V.index(offset)

    # Every band on the range levels
    for band in range(BANDS):
        needed(table, band, [column(offset) for offset in RANGE_V], "range")
    for level, offset in enumerate(LEVELS_V):
        print(f"vctrl_offset_v{level} = {offset:g}")
    for band in range(BANDS):
        print(f"band_{band:02d}_ghz = {table[band, column(0.0)]:.6g}")
        for level in range(len(LEVELS_V)):
            if not np.isnan(table[band, level]):
                print(f"f_b{band:02d}_v{level}_ghz = {table[band, level]:.6g}")

    # Range, overlap and band steps
    bottom, top = table[:, column(-0.1)], table[:, column(0.1)]
    midrail = table[:, column(0.0)]
    overlap = top[1:] - bottom[:-1]
    step = midrail[:-1] - midrail[1:]
    figures = {
        "f_low_ghz": bottom[-1],
        "f_high_ghz": top[0],
        "overlap_min_ghz": overlap.min(),
        "overlap_margin_min_ghz": (overlap - step - SEARCH_STEP_GHZ).min(),
        "band_step_max_pct": 100 * (step / midrail[1:]).max(),
        "midrail_low_ghz": midrail[-1],
        "midrail_high_ghz": midrail[0],
        "midrail_low_offset_ghz": needed(table, BANDS - 1, [column(OFFSET_SIGMA3_V)], "offset cover")[0],
        "midrail_high_offset_ghz": needed(table, 0, [column(-OFFSET_SIGMA3_V)], "offset cover")[0],
    }

    # Slope at the lock point of the band the search picks, on all five levels
    slopes = []
    for target in TARGETS_GHZ:
        band = measure.nearest_band(midrail, target)
        frequencies = needed(table, band, list(range(len(LEVELS_V))), f"nearest {target} GHz at mid-rail")
        try:
            offset, slope = measure.lock_slope(LEVELS_V, frequencies, target)
        except ValueError as error:
            raise ValueError(f"band {band} at {target} GHz: {error}") from None
        tag = f"{target:.1f}".replace(".", "p")
        print(f"lock_band_{tag} = {band}")
        print(f"lock_offset_{tag}_mv = {1e3 * offset:.4g}")
        print(f"kvco_lock_{tag} = {slope:.5g}")
        slopes.append(slope)
    figures["kvco_lock_min"] = min(slopes)
    figures["kvco_lock_max"] = max(slopes)

    # Only the lock bands and band 31 run at vcm + 75 mV, so the secant gain above mid-rail covers those bands
    above = table[:, column(KVCO_OFFSET_V)]
    kvco = ((above - midrail) / KVCO_OFFSET_V)[~np.isnan(above)]
    figures["kvco_min"] = kvco.min()
    figures["kvco_max"] = kvco.max()

    # Supply pushing at the band nearest 3.5 GHz, windows from the stepped run
    pushing = read_levels(folder / "pushing_levels.txt")
    nearest = measure.nearest_band(midrail, PUSHING_TARGET_GHZ)
    if list(pushing) != [nearest] or len(pushing[nearest]) != 2:
        raise ValueError(f"pushing ran in band {list(pushing)}, but band {nearest} is nearest {PUSHING_TARGET_GHZ} GHz")
    supply_step = pushing[nearest][1][0]
    if pushing[nearest][0][0] != 0 or not supply_step > 0:
        raise ValueError(f"{folder / 'pushing_levels.txt'}: supply steps {[row[0] for row in pushing[nearest]]}")
    held = [(0.0, start, stop) for _, start, stop in pushing[nearest]]

    # Run at 1.01 vdd from its own operating point, with no step, which also gives the drift between the windows
    raised = measure.read_wrdata(folder / "pushing_high.txt")
    raised_first, raised_second = level_frequencies(raised, held, "v(vdd)", "pushing at the raised supply")

    # Run at vdd, stepped to 1.01 vdd between its windows
    stepped = measure.read_wrdata(folder / "pushing.txt")
    before, after = level_frequencies(stepped, pushing[nearest], "v(vdd)", "pushing")
    supplies = [window_mean(run, "v(vdd)", *held[0][1:]) for run in (stepped, raised)]
    if abs(supplies[1] / supplies[0] - 1 - supply_step) > 1e-4:
        raise ValueError(
            f"pushing at the raised supply: vdd reads {supplies[1]:.5g} V against {supplies[0]:.5g} V, not a step of {supply_step:g}"
        )

    supply_pct = 100 * supply_step
    print(f"pushing_band = {nearest}")
    drift = raised_second / raised_first
    figures["pushing_pct_per_pct"] = 100 * (raised_first / before - 1) / supply_pct
    figures["pushing_fast_pct_per_pct"] = 100 * (after / before / drift - 1) / supply_pct
    figures["drift_ppm"] = 1e6 * (drift - 1)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def buffer(folder, cycles=10, settle=3e-9):
    wave = measure.read_wrdata(folder / "buffer.txt")
    duty, rises, _ = measure.buffer_duty(wave, cycles, settle)
    first, last = rises[0], rises[-1]
    period = last - first
    time = wave["time"]
    supply = float(wave["v(vdd_buf)"].mean())
    power = measure.power_mw(time, wave["i(vbuf)"], supply, first, last)
    print(f"duty_pct = {duty:.6g}")
    print(f"f_ghz = {cycles / period / 1e9:.6g}")
    print(f"power_mw = {power:.6g}")


def carry_dnl(rows):
    """DNL in LSB of the step from code 31 to 32, for UP and DN, against the full-scale LSB I(63)/63."""
    table = {}
    for number, (code, up, down) in rows:
        if code != int(code) or int(code) in table:
            raise ValueError(f"line {number}: bad or repeated code {code:g}")
        if not (up > 0 and down > 0):
            raise ValueError(f"line {number}: code {int(code)} has a current that is not positive")
        table[int(code)] = (up, down)
    missing = [code for code in (31, 32, 63) if code not in table]
    if missing:
        raise ValueError(f"no currents for code {', '.join(map(str, missing))}")
    result = []
    for side in (0, 1):
        lsb = table[63][side] / 63
        result.append((table[32][side] - table[31][side]) / lsb - 1)
    return tuple(result)


def pump(folder):
    path = folder / "codes.txt"
    try:
        rows = read_rows(path, ("code", "i_up_ua", "i_dn_ua"))
        up, down = carry_dnl(rows)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    print(f"carry_dnl_up_lsb = {up:.6g}")
    print(f"carry_dnl_dn_lsb = {down:.6g}")
    print(f"carry_dnl_lsb = {max(abs(up), abs(down)):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["ring", "buffer", "pump"])
    parser.add_argument("folder", nargs="?", type=pathlib.Path, help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("benchpost: no run folder given and SIGNOFF_DIR is not set")
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        sys.exit(f"benchpost: {folder} is not a run folder")
    try:
        {"ring": ring, "buffer": buffer, "pump": pump}[args.bench](folder)
    except (ValueError, OSError) as error:
        sys.exit(f"benchpost {args.bench}: {error}")


if __name__ == "__main__":
    main()
