"""Waveform and edge-time measurements for the noscal7 benches."""

import math

import numpy as np


def _trace(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _edges(values, name, minimum=1):
    edges = _trace(values, name)
    if edges.size < minimum:
        raise ValueError(f"{name} holds {edges.size} edges, at least {minimum} needed")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return edges


def _find_fault(path, rows, width):
    for number, line in rows:
        fields = line.split()
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric field '{field}'") from None


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from column name (as in the header, e.g. 'v(xdut.fdiv)') to array.
    """
    with open(path) as handle:
        lines = handle.read().splitlines()
    rows = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise ValueError(f"{path}: file is empty")

    # Header
    names = rows.pop(0)[1].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: no header line, set wr_vecnames before wrdata")
    if names[0] != "time":
        raise ValueError(f"{path}: first column is '{names[0]}', expected 'time'")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names, set wr_singlescale before wrdata")
    if not rows:
        raise ValueError(f"{path}: header but no data")

    # Parse in bulk, then rescan line by line only to report a fault
    try:
        table = np.loadtxt([line for _, line in rows], dtype=float, comments=None, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape[1] != len(names):
        _find_fault(path, rows, len(names))
        raise ValueError(f"{path}: unreadable data")

    # Sanity
    bad = ~np.isfinite(table)
    if bad.any():
        row = int(np.argmax(bad.any(axis=1)))
        raise ValueError(f"{path}:{rows[row][0]}: NaN or infinite value")
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{path}:{rows[row][0]}: time does not increase")

    return {name: table[:, column].copy() for column, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Times where value crosses level, rising or falling, interpolated linearly."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = _trace(time, "time")
    value = _trace(value, "value")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples but value has {value.size}")

    # A sample exactly on the level counts as above it, so a touch gives one rise and one fall.
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    start, end = value[index], value[index + 1]
    fraction = (level - start) / (end - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def cycles_between(vco_edges, ref_edges):
    """Number of VCO edges in each interval [ref_k, ref_k+1) between reference edges."""
    vco = _edges(vco_edges, "vco_edges", minimum=0)
    ref = _edges(ref_edges, "ref_edges", minimum=2)
    return np.diff(np.searchsorted(vco, ref, side="left"))


def phase_error(ref_edges, div_edges, period=None):
    """Nearest divider edge minus each reference edge, in s (positive when the divider lags).

    Every reference edge must find a divider edge within half a reference period. The period
    is the median reference interval unless given.
    """
    ref = _edges(ref_edges, "ref_edges")
    div = _edges(div_edges, "div_edges")
    if period is None:
        if ref.size < 2:
            raise ValueError("one reference edge gives no period, pass period")
        period = float(np.median(np.diff(ref)))
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")

    # Nearest divider edge
    after = np.minimum(np.searchsorted(div, ref), div.size - 1)
    before = np.maximum(after - 1, 0)
    pick = np.where(np.abs(div[before] - ref) <= np.abs(div[after] - ref), before, after)
    error = div[pick] - ref

    lost = np.abs(error) > period / 2
    if lost.any():
        first = int(np.argmax(lost))
        raise ValueError(f"no divider edge within half a period of the reference edge at {ref[first]:.6g} s")
    if np.unique(pick).size != pick.size:
        raise ValueError("one divider edge pairs with two reference edges")
    return error


def lock_error_ps(ref_edges, div_edges, cycles=16):
    """Peak-to-peak phase error over the last `cycles` reference edges, in ps."""
    if cycles < 2:
        raise ValueError(f"cycles must be at least 2, got {cycles}")
    ref = _edges(ref_edges, "ref_edges")
    if ref.size < cycles:
        raise ValueError(f"{ref.size} reference edges, {cycles} needed")
    error = phase_error(ref[-cycles:], div_edges)
    return float(np.ptp(error) * 1e12)


def spur_dbc(vco_edges, f_ref):
    """Reference spur of the output clock in dBc, from its settled rising-edge times.

    Edge index k is fitted by least squares, on the nonuniform edge times t_k, to
    c0 + f_c*t + (a*cos(2*pi*f_ref*t) + b*sin(2*pi*f_ref*t)) / (2*pi). The line is the carrier
    and the sinusoid is the phase modulation at f_ref, with beta = sqrt(a^2 + b^2) rad peak.
    Fitting both together is the same as fitting the sinusoid to the residual phase of the
    line fit, but a partial reference period does not leak into the estimate. Each first
    sideband of narrowband PM is beta/2 of the carrier, so the spur is 20*log10(beta/2).
    Tones at other frequencies leak in slightly unless the record holds a whole number of
    their periods.
    """
    if not f_ref > 0:
        raise ValueError(f"f_ref must be positive, got {f_ref}")
    edges = _edges(vco_edges, "vco_edges", minimum=8)
    span = edges[-1] - edges[0]
    if span * f_ref < 2:
        raise ValueError(f"record spans {span * f_ref:.2f} reference periods, at least 2 needed")

    # Joint fit of carrier and tone
    elapsed = edges - edges[0]
    angle = 2 * np.pi * f_ref * elapsed
    design = np.column_stack([np.ones_like(elapsed), elapsed / span, np.cos(angle), np.sin(angle)])
    index = np.arange(edges.size, dtype=float)
    solution, *_ = np.linalg.lstsq(design, index, rcond=None)

    beta = 2 * np.pi * math.hypot(solution[2], solution[3])
    if beta == 0:
        return float("-inf")
    return float(20 * np.log10(beta / 2))


def power_mw(time, current, vdd, start, stop):
    """Mean supply power in mW over [start, stop] from the supply source current.

    ngspice reports the current of a source delivering power as negative, so power = -mean(i)*vdd.
    """
    time = _trace(time, "time")
    current = _trace(current, "current")
    if time.size != current.size:
        raise ValueError(f"time has {time.size} samples but current has {current.size}")
    if time.size < 2:
        raise ValueError("need at least two samples")
    if not start < stop:
        raise ValueError(f"window start {start} must precede stop {stop}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] lies outside the record [{time[0]}, {time[-1]}]")

    # Trapezoidal mean over the window
    inside = (time > start) & (time < stop)
    window_time = np.concatenate([[start], time[inside], [stop]])
    window_current = np.interp(window_time, time, current)
    charge = np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time))
    power = -charge / (stop - start) * vdd

    if not power > 0:
        raise ValueError(f"supply power is {power * 1e3:.4g} mW, check the probe and its sign")
    return float(power * 1e3)


def duty_cycle(time, value, level, settle, cycles):
    """Duty cycle in % of value about level over whole cycles from the first rising edge after settle.

    Returns the duty cycle with the rising edges (cycles + 1) and falling edges (cycles) it was taken from.
    A missing edge or falling edges that do not alternate with the rising ones raise ValueError.
    """
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises > settle]
    if rises.size < cycles + 1:
        raise ValueError(f"{rises.size} rising edges after {settle:.3g} s, {cycles + 1} needed")
    rises = rises[: cycles + 1]
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != cycles:
        raise ValueError(f"{falls.size} falling edges in {cycles} cycles")
    if np.any(falls > rises[1:]) or np.any(falls < rises[:-1]):
        raise ValueError("falling edges do not alternate with the rising edges")
    duty = 100 * np.sum(falls - rises[:-1]) / (rises[-1] - rises[0])
    return float(duty), rises, falls


def frequency(edges):
    """Mean frequency in Hz from rising-edge times, as the least-squares slope of index against time."""
    edges = _edges(edges, "edges", minimum=3)
    elapsed = edges - edges.mean()
    index = np.arange(edges.size) - (edges.size - 1) / 2
    return float(np.dot(elapsed, index) / np.dot(elapsed, elapsed))


def window_frequency(time, value, start, stop, swing=0.1):
    """Frequency in Hz of an oscillation inside [start, stop], from the zero crossings of value.

    value is a difference of two ring nodes, so it crosses zero twice a period. The period is
    taken over a whole number of periods from the first crossing in the window. Each crossing
    must be followed by a swing of at least swing/2, the half periods must lie within a quarter
    period of half, and neither end of the window may go three quarters of a period without a
    crossing. A ring that stalls or stops inside the window raises ValueError instead of
    returning the period of whatever edges remain.
    """
    time = _trace(time, "time")
    value = _trace(value, "value")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples but value has {value.size}")
    if not start < stop:
        raise ValueError(f"window start {start:.6g} s must precede stop {stop:.6g} s")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s lies outside the record [{time[0]:.6g}, {time[-1]:.6g}] s")

    # Crossings of both signs inside the window
    edges = np.sort(np.concatenate([crossings(time, value, 0.0, "rise"), crossings(time, value, 0.0, "fall")]))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s holds {edges.size} crossings, a full period needs 3")

    # Whole periods only, because the two half periods of a ring node pair need not be equal
    last = 2 * ((edges.size - 1) // 2)
    period = (edges[last] - edges[0]) / (last // 2)

    # Stall checks
    if edges[0] - start > 0.75 * period or stop - edges[-1] > 0.75 * period:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s goes most of a period without a crossing at one end")
    halves = np.diff(edges)
    if np.any(halves < 0.25 * period) or np.any(halves > 0.75 * period):
        raise ValueError(f"half periods of {halves.min():.4g} to {halves.max():.4g} s against a period of {period:.4g} s")
    for left, right in zip(edges[:-1], edges[1:]):
        inside = (time > left) & (time < right)
        if not inside.any() or np.max(np.abs(value[inside])) < swing / 2:
            raise ValueError(f"swing after the crossing at {left:.6g} s stays under {swing / 2:.3g} V")
    return float(1 / period)


def nearest_band(midrail, target):
    """Index of the band whose mid-rail frequency is nearest the target, the lower index on a tie."""
    midrail = _trace(midrail, "midrail")
    if midrail.size == 0:
        raise ValueError("no bands")
    return int(np.argmin(np.abs(midrail - target)))


def lock_slope(offsets, frequencies, target):
    """Control offset where one band's tuning curve meets the target, and the curve's slope there.

    offsets are the control levels (rising), frequencies the band's frequency at each. The
    curve is the parabola through the three levels nearest the crossing, and the slope is its
    derivative at the crossing, in frequency units per offset unit. Raises ValueError when the
    band does not reach the target or the curve does not rise through it.
    """
    offsets = _trace(offsets, "offsets")
    frequencies = _trace(frequencies, "frequencies")
    if offsets.size != frequencies.size or offsets.size < 3:
        raise ValueError(f"need equal lengths of at least 3, got {offsets.size} and {frequencies.size}")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must be strictly increasing")

    # Rising segment that holds the target
    above = np.nonzero((frequencies[:-1] <= target) & (frequencies[1:] >= target))[0]
    if above.size == 0:
        raise ValueError(
            f"the band spans {frequencies.min():.4g} to {frequencies.max():.4g} and does not rise through {target:.4g}"
        )
    segment = int(above[0])

    # Three levels around the segment, the outer one on the side nearer the target
    low, high = segment, segment + 1
    if low == 0:
        pick = [0, 1, 2]
    elif high == offsets.size - 1:
        pick = [high - 2, high - 1, high]
    else:
        share = (target - frequencies[low]) / (frequencies[high] - frequencies[low])
        pick = [low - 1, low, high] if share < 0.5 else [low, high, high + 1]
    a, b, c = np.polyfit(offsets[pick], frequencies[pick], 2)

    # Root of the parabola inside the segment
    roots = np.roots([a, b, c - target])
    roots = roots[np.isreal(roots)].real
    lo, hi = offsets[low], offsets[high]
    span = hi - lo
    roots = roots[(roots >= lo - 1e-9 * span) & (roots <= hi + 1e-9 * span)]
    if roots.size == 0:
        raise ValueError(f"the fitted curve does not meet {target:.4g} between {lo:.4g} and {hi:.4g}")
    offset = float(roots[0])
    slope = float(2 * a * offset + b)
    if not slope > 0:
        raise ValueError(f"the curve falls at the lock point ({slope:.4g})")
    return offset, slope

def settling(times, errors, window=16, tolerance=1e-12):
    """Where the phase-error history stops moving, judged on successive window means.

    At each reference edge k the pair is the window of `window` errors ending at k and the window before it. The
    history is settled from the first edge from which every pair up to the end agrees within `tolerance`, so a
    pair that agrees only while the error turns back does not count. Returns settled, index and time of that edge
    (None when the last pair disagrees), and mean_a, mean_b of the last two windows, earlier first.
    """
    if window < 2:
        raise ValueError(f"window must be at least 2, got {window}")
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    times = _edges(times, "times", minimum=2 * window)
    errors = _trace(errors, "errors")
    if errors.size != times.size:
        raise ValueError(f"{times.size} edge times but {errors.size} errors")

    # Means of every window, and the pair ending at each edge
    sums = np.concatenate([[0.0], np.cumsum(errors)])
    means = (sums[window:] - sums[:-window]) / window
    earlier, later = means[:-window], means[window:]
    agree = np.abs(later - earlier) <= tolerance

    result = {"settled": bool(agree[-1]), "index": None, "time": None,
              "mean_a": float(earlier[-1]), "mean_b": float(later[-1])}
    if result["settled"]:
        moving = np.nonzero(~agree)[0]
        first = int(moving[-1]) + 1 if moving.size else 0
        result["index"] = first + 2 * window - 1
        result["time"] = float(times[result["index"]])
    return result


def agreement_pct(reference_errors, other_errors, step=None):
    """Largest difference of two phase-error histories, edge by edge, in percent of the step.

    Both histories start at the same reference edge. The step is the first error of the reference history
    unless given. Only the edges that both histories hold are compared.
    """
    first = _trace(reference_errors, "reference_errors")
    second = _trace(other_errors, "other_errors")
    length = min(first.size, second.size)
    if length < 2:
        raise ValueError(f"histories of {first.size} and {second.size} edges, at least 2 each needed")
    step = first[0] if step is None else float(step)
    if not np.isfinite(step) or step == 0:
        raise ValueError(f"step must be finite and non-zero, got {step}")
    return float(np.max(np.abs(first[:length] - second[:length])) / abs(step) * 100)


def buffer_duty(wave, cycles=10, settle=3e-9):
    """Duty cycle of ck_out about v(half) over whole cycles after the settling time, with its edges."""
    half = wave["v(half)"]
    if np.ptp(half) > 1e-3:
        raise ValueError("v(half) is not steady")
    try:
        return duty_cycle(wave["time"], wave["v(ck_out)"], float(half.mean()), settle, cycles)
    except ValueError as error:
        raise ValueError(f"ck_out: {error}") from None


def divider_cycles(rises, period, moduli):
    """Length error in input periods of each divider cycle against the modulus set one cycle before it.

    rises are the fdiv rising edges from the first one after reset. The program source takes moduli[k + 1] at
    rises[k], and the divider loads it for the cycle after, so the cycle from rises[k] to rises[k + 1] must
    last moduli[k] periods (moduli[0] being the value held through reset). The last modulus is never timed.
    """
    values = np.asarray(moduli, dtype=float)
    if values.ndim != 1 or values.size < 2 or np.any(values != np.round(values)) or np.any(values < 1):
        raise ValueError("moduli must be at least two whole numbers of 1 or more")
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, got {period}")
    edges = _edges(rises, "rises", minimum=values.size)
    return np.diff(edges[:values.size]) / period - values[:-1]


def read_raw(path):
    """(name, value) pairs of a real ascii rawfile with one point, in file order."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise ValueError(f"{path}: not an ascii rawfile") from None
    if header.get("Flags") != "real" or points != 1:
        raise ValueError(f"{path}: expected one real point, found {points} with flags {header.get('Flags')!r}")
    names = []
    for line in lines[names_at:names_at + count]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise ValueError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    fields = " ".join(lines[values_at:]).split()
    if len(names) != count or len(fields) != count + 1 or fields[0] != "0":
        raise ValueError(f"{path}: {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise ValueError(f"{path}: non-numeric value") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path}: value not finite")
    return list(zip(names, values))
