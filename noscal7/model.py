"""Edge-by-edge time-domain model of the noscal7 loop."""

import copy
import json
import math
import pathlib
from dataclasses import dataclass, field, fields

import numpy as np

from noscal7 import measure


@dataclass
class Band:
    """One band's static tuning curve, from vctrl (LDO included) to ring frequency."""

    vctrl: np.ndarray  # V, increasing
    frequency: np.ndarray  # Hz


@dataclass
class Parameters:
    """Everything the model knows about the blocks at one corner. Units are SI."""

    corner: str
    vdd: float
    f_ref: float

    # loop filter and hold path
    r1: float
    c1: float
    c2: float
    r_hold: float  # hold switch plus vcm output resistance
    vcm: float  # settled vcm
    vcm_current_limit: float  # largest current the vcm buffer delivers into C1 while slewing
    vcm_settling: tuple  # (time from the start of the supply ramp, vcm) from a cold start

    # oscillator
    bands: dict  # band code -> Band
    ldo_poles: tuple  # vreg over vctrl, unity DC gain, as real poles in Hz

    # pump: UP and DN currents (A, both positive) on a grid of codes and vctrl
    pump_codes: np.ndarray
    pump_vctrl: np.ndarray
    pump_up: np.ndarray  # shape (codes, vctrl)
    pump_dn: np.ndarray
    leak: float  # into vctrl with the pump idle, positive when it charges vctrl

    # detector, divider and buffer
    reset_pulse: float  # both outputs on after the later edge
    up_dn_skew: float  # UP turn-on minus DN turn-on delay
    up_width_offset: float  # UP pulse minus DN pulse width at coincident edges, in charge, beyond the timing above
    refbuf_delay: float
    buffer_delay: float  # ring node to ck_div
    divider_delay: float  # ck_div edge to fdiv edge
    divider_edge: tuple  # fdiv rising edge as (10-90% time of a tanh, RC time constant), which the detector sees

    # vcm auto-zero and the regulator's vcm input. vcm above is the level in hold, and the buffer adds its offset
    # in track and sample. The regulator gives vreg = vcm + 85 mV + G (vctrl - vcm) from vcm through its own filter,
    # which hold bypasses. Both are design values, since the characterisation holds vcm still.
    vcm_offset: float = 0.0
    regulator_gain: float = 0.78  # lowest G of the regulator over the corners, the largest share of a vcm step
    vcm_filter: float = 2e-6  # 20 kOhm and 100 pF

    # fractional mode: R1 with its second segment in series (0 where not measured), and a constant current into vctrl
    # that the pump adds in that mode, positive when it charges vctrl
    r1_frac: float = 0.0
    bleed: float = 0.0

    notes: list = field(default_factory=list)

    def to_json(self, path):
        record = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "bands":
                value = {str(code): {"vctrl": _list(band.vctrl), "frequency": _list(band.frequency)}
                         for code, band in value.items()}
            elif item.name == "vcm_settling":
                times, levels = settling(self)
                value = [_list(times), _list(levels)]
            elif isinstance(value, (np.ndarray, tuple, list)) and item.name != "notes":
                value = _list(value)
            elif isinstance(value, np.generic):
                value = value.item()
            record[item.name] = value
        pathlib.Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            record = json.loads(pathlib.Path(path).read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ValueError(f"{path}: cannot read model parameters ({error})") from None
        try:
            parameters = _from_record(cls, record)
            check(parameters)
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise ValueError(f"{path}: {error}") from None
        return parameters


# Fields that a parameter file may leave out, because sets made before them lack them
OPTIONAL = ("notes", "vcm_offset", "regulator_gain", "vcm_filter", "r1_frac", "bleed")


def _list(values):
    return np.asarray(values, dtype=float).tolist()


def _from_record(cls, record):
    if not isinstance(record, dict):
        raise ValueError("top level is not an object")
    known = {item.name for item in fields(cls)}
    unknown = sorted(set(record) - known)
    if unknown:
        raise ValueError(f"unknown fields {unknown}")
    missing = sorted(item.name for item in fields(cls) if item.name not in record and item.name not in OPTIONAL)
    if missing:
        raise ValueError(f"missing fields {missing}")

    values = dict(record)
    values["bands"] = {int(code): Band(np.array(band["vctrl"], dtype=float), np.array(band["frequency"], dtype=float))
                       for code, band in record["bands"].items()}
    times, levels = record["vcm_settling"]
    values["vcm_settling"] = (np.array(times, dtype=float), np.array(levels, dtype=float))
    values["ldo_poles"] = tuple(float(pole) for pole in record["ldo_poles"])
    values["divider_edge"] = tuple(float(value) for value in record["divider_edge"])
    for name in ("pump_codes", "pump_vctrl", "pump_up", "pump_dn"):
        values[name] = np.array(record[name], dtype=float)
    for name in ("vdd", "f_ref", "r1", "c1", "c2", "r_hold", "vcm", "vcm_current_limit", "leak", "reset_pulse",
                 "up_dn_skew", "up_width_offset", "refbuf_delay", "buffer_delay", "divider_delay",
                 *[name for name in OPTIONAL if name != "notes" and name in record]):
        if isinstance(record[name], bool) or not isinstance(record[name], (int, float)):
            raise ValueError(f"{name} is not a number")
        values[name] = float(record[name])
    values["notes"] = list(record.get("notes", []))
    return cls(**values)


def check(parameters):
    """Raise ValueError when the parameters cannot drive the model."""
    p = parameters
    for name in ("vdd", "f_ref", "r1", "c1", "c2", "r_hold", "vcm_current_limit", "reset_pulse"):
        value = getattr(p, name)
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value}")
    for name in ("vcm", "leak", "up_dn_skew", "up_width_offset", "vcm_offset", "bleed"):
        if not math.isfinite(getattr(p, name)):
            raise ValueError(f"{name} is not finite")
    if not (math.isfinite(p.regulator_gain) and 0 < p.regulator_gain <= 1):
        raise ValueError(f"regulator_gain must lie in (0, 1], got {p.regulator_gain}")
    if not (math.isfinite(p.r1_frac) and p.r1_frac >= 0):
        raise ValueError(f"r1_frac must be 0 (not measured) or positive, got {p.r1_frac}")
    if not (math.isfinite(p.vcm_filter) and p.vcm_filter > 0):
        raise ValueError(f"vcm_filter must be positive, got {p.vcm_filter}")
    for name in ("refbuf_delay", "buffer_delay", "divider_delay"):
        value = getattr(p, name)
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be 0 or more, got {value}")
    if not p.bands:
        raise ValueError("no bands")
    for code, band in p.bands.items():
        check_curve(band.vctrl, band.frequency, f"band {code}")
    if any(not (math.isfinite(pole) and pole > 0) for pole in p.ldo_poles):
        raise ValueError(f"ldo_poles must be positive, got {p.ldo_poles}")
    if len(p.divider_edge) != 2 or not (p.divider_edge[0] > 0 and p.divider_edge[1] >= 0) \
            or not all(math.isfinite(value) for value in p.divider_edge):
        raise ValueError(f"divider_edge must be a positive rise time and a time constant of 0 or more, "
                         f"got {p.divider_edge}")
    codes = np.asarray(p.pump_codes, dtype=float)
    vctrl = np.asarray(p.pump_vctrl, dtype=float)
    for name in ("pump_up", "pump_dn"):
        table = np.asarray(getattr(p, name), dtype=float)
        if table.shape != (codes.size, vctrl.size):
            raise ValueError(f"{name} has shape {table.shape}, expected {(codes.size, vctrl.size)}")
        if not np.all(np.isfinite(table)) or np.any(table < 0):
            raise ValueError(f"{name} must hold finite currents of 0 or more")
    for name, axis in (("pump_codes", codes), ("pump_vctrl", vctrl)):
        if axis.ndim != 1 or axis.size < 2 or np.any(np.diff(axis) <= 0):
            raise ValueError(f"{name} must increase, with 2 or more points")
    times, levels = settling(p)
    if times.size < 1 or times.shape != levels.shape or np.any(np.diff(times) <= 0):
        raise ValueError("vcm_settling must hold increasing times and one vcm for each")


def check_curve(vctrl, frequency, label):
    """Raise ValueError unless the tuning curve is usable: equal arrays, finite, vctrl rising, frequency positive."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 2:
        raise ValueError(f"{label}: vctrl and frequency must be equal 1-D arrays of 2 or more points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise ValueError(f"{label}: NaN in the tuning curve")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError(f"{label}: vctrl must increase")
    if np.any(frequency <= 0):
        raise ValueError(f"{label}: frequency must be positive")


def settling(parameters):
    """The cold-start vcm as (times, levels), given either as two sequences or as (time, vcm) pairs."""
    table = np.asarray(parameters.vcm_settling, dtype=float)
    if table.ndim != 2:
        raise ValueError("vcm_settling must be (times, levels)")
    if table.shape[0] != 2 and table.shape[1] == 2:
        table = table.T
    return table[0].copy(), table[1].copy()


# Tuning curves

# The characterisation measures each curve every 40 mV, and the loop locks within a few mV of vcm, which is one of
# those points. Joined by straight lines, Kvco at lock was the slope of the segment above or below vcm, which differ
# by about 20% at ss and -40 C, so we join them by a monotone cubic and sample it finely enough for np.interp.
CURVE_STEP_V = 1e-3


def curve(parameters, band):
    """The band's tuning curve as (vctrl, frequency), the measured points joined smoothly."""
    try:
        found = parameters.bands[band]
    except KeyError:
        raise ValueError(f"band {band} is not in the tuning table ({len(parameters.bands)} bands)") from None
    return smooth_curve(found.vctrl, found.frequency)


def smooth_curve(vctrl, frequency, step=CURVE_STEP_V):
    """Monotone piecewise cubic through the points (Fritsch and Carlson), sampled at least every step volts.

    The slope at each point is the three-point derivative, which is exact on a parabola, cut back only where it
    would make a segment overshoot. Every measured point is kept and the curve rises wherever the points rise, so
    the lock point stays unique.
    """
    x = np.asarray(vctrl, dtype=float)
    y = np.asarray(frequency, dtype=float)
    check_curve(x, y, "smooth curve")
    h = np.diff(x)
    secant = np.diff(y) / h

    # Slopes at the points
    slope = np.empty_like(x)
    if x.size == 2:
        slope[:] = secant[0]
    else:
        slope[1:-1] = (h[1:] * secant[:-1] + h[:-1] * secant[1:]) / (h[1:] + h[:-1])
        slope[0] = ((2 * h[0] + h[1]) * secant[0] - h[0] * secant[1]) / (h[0] + h[1])
        slope[-1] = ((2 * h[-1] + h[-2]) * secant[-1] - h[-1] * secant[-2]) / (h[-1] + h[-2])
    for index, value in enumerate(secant):
        if value == 0:
            slope[index] = slope[index + 1] = 0.0
            continue
        alpha, beta = slope[index] / value, slope[index + 1] / value
        if alpha < 0:
            slope[index] = alpha = 0.0
        if beta < 0:
            slope[index + 1] = beta = 0.0
        if alpha * alpha + beta * beta > 9:
            scale = 3 / math.hypot(alpha, beta)
            slope[index], slope[index + 1] = scale * alpha * value, scale * beta * value

    # Hermite segments
    pieces = np.maximum(1, np.ceil(h / step - 1e-9).astype(int))
    grid, values = [], []
    for index, count in enumerate(pieces):
        t = np.arange(count) / count
        h00 = (1 + 2 * t) * (1 - t) ** 2
        h10 = t * (1 - t) ** 2
        h01 = t * t * (3 - 2 * t)
        h11 = t * t * (t - 1)
        grid.append(x[index] + t * h[index])
        values.append(h00 * y[index] + h10 * h[index] * slope[index] + h01 * y[index + 1]
                      + h11 * h[index] * slope[index + 1])
    grid.append(x[-1:])
    values.append(y[-1:])
    return np.concatenate(grid), np.concatenate(values)


def kvco(parameters, band, vctrl, step=1e-3):
    """Local slope of the band's curve in Hz/V, as the model's own interpolation sees it."""
    grid, frequency = curve(parameters, band)
    return float((np.interp(vctrl + step, grid, frequency) - np.interp(vctrl - step, grid, frequency)) / (2 * step))


def lock_vctrl(parameters, band, n):
    grid, frequency = curve(parameters, band)
    target = n * parameters.f_ref
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"band {band}: frequency does not rise with vctrl, no unique lock point")
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"band {band} spans {frequency[0] / 1e9:.3f} to {frequency[-1] / 1e9:.3f} GHz "
                         f"and cannot reach {target / 1e9:.3f} GHz")
    return float(np.interp(target, frequency, grid))


def gain_slopes(parameters, band, n, test_code):
    """(Kvco at the lock point, the secant that the two-point estimate measures) in Hz/V.

    The estimate holds C1 at vcm and drives R1 and the hold path at plus and minus the test code, so its secant
    spans vcm - I_dn (R1 + r_hold) to vcm + I_up (R1 + r_hold), wherever the loop then locks.
    """
    p = parameters
    grid, frequency = curve(p, band)
    up, dn = pump_current(p, test_code, p.vcm)
    high, low = p.vcm + up * (p.r1 + p.r_hold), p.vcm - dn * (p.r1 + p.r_hold)
    secant = (np.interp(high, grid, frequency) - np.interp(low, grid, frequency)) / (high - low)
    return kvco(p, band, lock_vctrl(p, band, n)), float(secant)


def band_for(parameters, n):
    """The band that locks N x f_ref nearest vcm, as the band search would pick it."""
    best, distance = None, math.inf
    for band in sorted(parameters.bands):
        try:
            offset = abs(lock_vctrl(parameters, band, n) - parameters.vcm)
        except ValueError:
            continue
        if offset < distance:
            best, distance = band, offset
    if best is None:
        raise ValueError(f"no band reaches {n * parameters.f_ref / 1e9:.3f} GHz")
    return best


def pump_current(parameters, code, vctrl):
    """UP and DN currents (A, both positive) at a code and vctrl, interpolated in both."""
    up = _pump_row(parameters, parameters.pump_up, code)
    dn = _pump_row(parameters, parameters.pump_dn, code)
    grid = np.asarray(parameters.pump_vctrl, dtype=float)
    return float(np.interp(vctrl, grid, up)), float(np.interp(vctrl, grid, dn))


def _pump_row(parameters, table, code):
    codes = np.asarray(parameters.pump_codes, dtype=float)
    table = np.asarray(table, dtype=float)
    if code == 0:
        return np.zeros(table.shape[1])
    if not codes[0] <= code <= codes[-1]:
        raise ValueError(f"pump code {code} lies outside the table ({codes[0]:g} to {codes[-1]:g})")
    upper = min(int(np.searchsorted(codes, code, side="right")), codes.size - 1)
    lower = upper - 1
    weight = (code - codes[lower]) / (codes[upper] - codes[lower])
    return (1 - weight) * table[lower] + weight * table[upper]


# Filter and LDO as one linear network

class _Network:
    """State [vctrl, C1 node, LDO lags...] with inputs [current into vctrl, current into C1, vcm].

    We diagonalise the network once, so a segment with constant inputs is a sum of exponentials in each mode.
    """

    def __init__(self, parameters, conductance, r1=None):
        p = parameters
        r1 = p.r1 if r1 is None else r1
        poles = [2 * math.pi * pole for pole in p.ldo_poles]
        size = 2 + len(poles)
        a = np.zeros((size, size))
        b = np.zeros((size, 3))
        a[0, 0], a[0, 1] = -1 / (r1 * p.c2), 1 / (r1 * p.c2)
        a[1, 0], a[1, 1] = 1 / (r1 * p.c1), -1 / (r1 * p.c1) - conductance / p.c1
        b[0, 0], b[1, 1], b[1, 2] = 1 / p.c2, 1 / p.c1, conductance / p.c1
        for index, omega in enumerate(poles):
            a[2 + index, 1 + index if index else 0] = omega
            a[2 + index, 2 + index] = -omega

        # Equal LDO poles, or one on a filter pole, make the matrix defective. We spread them by a part in 1e5,
        # which moves no figure the model prints.
        rates, vectors = np.linalg.eig(a)
        spread = 0
        while np.linalg.cond(vectors) > 1e8 and spread < 5:
            spread += 1
            for index in range(len(poles)):
                a[2 + index, 2 + index] = -poles[index] * (1 + 1e-5 * spread * (index + 1))
            rates, vectors = np.linalg.eig(a)
        if np.max(np.abs(rates.imag)) > 1e-6 * np.max(np.abs(rates)) or np.linalg.cond(vectors) > 1e10:
            raise ValueError("loop filter and LDO network cannot be diagonalised")
        rates, vectors = rates.real, vectors.real
        rates[np.abs(rates) < 1e-9 * np.max(np.abs(rates))] = 0.0

        self.rates = rates
        self.vectors = vectors
        self.inverse = np.linalg.inv(vectors)
        self.drive = self.inverse @ b
        self.keep = (rates == 0.0).astype(float)
        self.reciprocal = np.divide(1.0, rates, out=np.zeros_like(rates), where=rates != 0.0)
        self.output = vectors[-1].copy()

    def modes(self, state, inputs):
        """Per mode: final value, decaying amplitude and ramp rate."""
        beta = self.drive @ inputs
        z = self.inverse @ state
        final = self.keep * z - beta * self.reciprocal
        return final, z - final, beta * self.keep

    def state(self, modes, tau):
        final, amplitude, ramp = modes
        return self.vectors @ (final + amplitude * np.exp(self.rates * tau) + ramp * tau)

    def control(self, modes, taus):
        final, amplitude, ramp = modes
        return final @ self.output + np.exp(taus[:, None] * self.rates) @ (amplitude * self.output) \
            + taus * (ramp @ self.output)


@dataclass
class Trace:
    reference: np.ndarray  # edge times at the detector input
    divider: np.ndarray  # fdiv rising edges
    fcnt: np.ndarray  # fcnt toggles, even index rising
    vctrl: np.ndarray  # at each reference edge
    c1: np.ndarray


class LoopModel:
    """The loop, stepped from edge to edge. Controls are plain attributes that may change between calls."""

    substep = 25e-12
    saturation_step = 20e-12
    vcm_step = 1e-9

    def __init__(self, parameters, vctrl=None, c1=None, time=0.0):
        check(parameters)
        self.parameters = parameters
        vctrl = parameters.vcm if vctrl is None else float(vctrl)
        c1 = vctrl if c1 is None else float(c1)

        # Controls
        self.band = sorted(parameters.bands)[len(parameters.bands) // 2]
        self.code = 0
        self.n = 16
        self.hold = False
        self.ovr_en = False
        self.ovr_up = False
        self.ck_en = True
        self.azs = False
        self.azh = False
        self.frac_mode = False
        self.reference_offset = None
        # None divides by n; otherwise called at each divider edge for the modulus of the cycle that starts there
        self.modulus = None

        # Loop state
        self.time = float(time)
        self.state = np.array([vctrl, c1] + [vctrl] * len(parameters.ldo_poles), dtype=float)
        self.phase = 0.0
        self.notes = []
        self.vcm_profile = None

        # vcm less its level in hold: steps as (time, size), and the regulator's filtered copy, settled in track
        self.vcm_steps = []
        self.regulator_offset = parameters.vcm_offset
        self._regulator_share = (1 - parameters.regulator_gain) / parameters.regulator_gain

        # Divider and counter tap, in ring cycles
        self.next_divide = float(self.n)
        self.next_toggle = 8.0
        self._held_at = None
        self._clocked = True
        self._pending_divider = []
        self._pending_fcnt = []
        self._output_delay = parameters.buffer_delay + parameters.divider_delay

        # Detector
        self._up_set = False
        self._dn_set = False
        self._reset_at = math.inf
        self._switches = []
        self._up_out = False
        self._dn_out = False
        self._overridden = False
        self._up_delay = max(parameters.up_dn_skew, 0.0)
        self._dn_delay = max(-parameters.up_dn_skew, 0.0)
        # The offset holds one output beyond the reset, UP when positive and DN when negative
        self._up_extra = max(parameters.up_width_offset, 0.0)
        self._dn_extra = max(-parameters.up_width_offset, 0.0)

        # Reference
        period = 1 / parameters.f_ref
        self.next_reference = max(0, math.ceil((self.time - parameters.refbuf_delay) / period - 1e-9))

        # Cached tables
        self._networks = {}
        for hold, conductance in ((False, 0.0), (True, 1 / parameters.r_hold)):
            self._networks[hold, False] = _Network(parameters, conductance)
            if parameters.r1_frac > 0:
                self._networks[hold, True] = _Network(parameters, conductance, parameters.r1_frac)
        self._pump_key = None
        self._pump_grid = np.asarray(parameters.pump_vctrl, dtype=float)
        self._curve_key = None
        self._clamped = set()

    @classmethod
    def cold_start(cls, parameters):
        """Power-up: both filter nodes at 0 V, vcm rising as measured, the loop held as the controller holds it in
        reset."""
        model = cls(parameters, vctrl=0.0, c1=0.0, time=0.0)
        model.vcm_profile = settling(parameters)
        model.hold = True
        model.ovr_en = True
        model.ovr_up = True
        model.code = 0
        model.ck_en = False
        return model

    @classmethod
    def locked(cls, parameters, band, code, n, time=0.0, vcm_step=0.0, step_time=None):
        """Started in lock in track: filter at the lock vctrl and the next divider edge on the next reference edge.

        vcm sits at its level in hold plus the buffer's offset, and the regulator's filter has settled there. A
        vcm_step moves vcm by that much at step_time (the start when None), and the regulator sees it through its
        filter, as at the release after a calibration, where vcm steps by the offset.
        """
        share = (1 - parameters.regulator_gain) / parameters.regulator_gain
        vctrl = lock_vctrl(parameters, band, n) - share * parameters.vcm_offset
        model = cls(parameters, vctrl=vctrl, c1=vctrl, time=time)
        model.band, model.code, model.n = band, code, n
        if vcm_step:
            model.vcm_steps = [(float(time if step_time is None else step_time), float(vcm_step))]

        period = 1 / parameters.f_ref
        model.next_reference = math.ceil((time + 0.5 * period - parameters.refbuf_delay) / period)
        edge = model.next_reference * period + parameters.refbuf_delay
        crossing = edge - model._output_delay
        model.phase = n - n * parameters.f_ref * (crossing - time)
        model.next_divide = float(n)
        model.next_toggle = 8.0 * math.floor(model.phase / 8) + 8.0
        return model

    def copy(self):
        """An independent model in the same state, sharing the parameters."""
        parameters = self.parameters
        self.parameters = None
        try:
            twin = copy.deepcopy(self)
        finally:
            self.parameters = parameters
        twin.parameters = parameters
        return twin

    @property
    def vctrl(self):
        return float(self.state[0])

    @property
    def c1(self):
        return float(self.state[1])

    @property
    def control(self):
        """The LDO's output as the ring sees it (vreg follows vctrl at unity DC gain)."""
        return float(self.state[-1])

    # Stepping

    def advance(self, t_stop):
        t_stop = float(t_stop)
        if not t_stop >= self.time:
            raise ValueError(f"t_stop {t_stop} lies before the model time {self.time}")
        self._take_controls()
        reference, divider, vctrl, c1 = [], [], [], []
        reference_time = self._reference_time()

        while True:
            t_next = min(t_stop, reference_time, self._reset_at, self._hold_limit(), self._next_vcm_step())
            if self._switches:
                t_next = min(t_next, self._switches[0][0])
            if self._pending_divider:
                t_next = min(t_next, self._pending_divider[0])
            if t_next > self.time:
                self._segment(t_next)
                if self.time < t_next:
                    continue

            # Events at this instant
            if self._pending_divider and self._pending_divider[0] <= self.time:
                divider.append(self._pending_divider.pop(0))
                self._edge(reference=False)
            if reference_time <= self.time:
                reference.append(reference_time)
                vctrl.append(self.state[0])
                c1.append(self.state[1])
                self._edge(reference=True)
                self.next_reference += 1
                reference_time = self._reference_time()
            if self._reset_at <= self.time:
                self._up_set = self._dn_set = False
                self._reset_at = math.inf
                self._schedule(self.time + self._up_delay + self._up_extra, "up", False)
                self._schedule(self.time + self._dn_delay + self._dn_extra, "dn", False)
            while self._switches and self._switches[0][0] <= self.time:
                _, which, level = self._switches.pop(0)
                if which == "up":
                    self._up_out = level
                else:
                    self._dn_out = level
            if self.time >= t_stop:
                break

        ready = [edge for edge in self._pending_fcnt if edge <= t_stop]
        self._pending_fcnt = self._pending_fcnt[len(ready):]
        return Trace(np.array(reference), np.array(divider), np.array(ready), np.array(vctrl), np.array(c1))

    def _reference_time(self):
        nominal = self.next_reference / self.parameters.f_ref
        offset = self.reference_offset(nominal) if self.reference_offset is not None else 0.0
        return nominal + self.parameters.refbuf_delay + offset

    def _take_controls(self):
        if self.code != self._pump_key:
            self._pump_up = _pump_row(self.parameters, self.parameters.pump_up, self.code)
            self._pump_dn = _pump_row(self.parameters, self.parameters.pump_dn, self.code)
            self._pump_key = self.code
        # A test may rewrite a band's table in place, so the key holds its values, not only the band
        found = self.parameters.bands.get(self.band)
        key = (self.band,) if found is None else (self.band, np.asarray(found.vctrl).tobytes(),
                                                  np.asarray(found.frequency).tobytes())
        if key != self._curve_key:
            self._curve = curve(self.parameters, self.band)
            self._curve_key = key

        # Override holds the detector clear
        if self.ovr_en and not self._overridden:
            self._up_set = self._dn_set = self._up_out = self._dn_out = False
            self._reset_at = math.inf
            self._switches = []
        self._overridden = bool(self.ovr_en)

        # ck_en low stops the divider clock. The circuit also clears the chain and fcnt then, while the model keeps
        # the count, which makes no difference because ck_en is low only in reset, before any count is used.
        if not self.ck_en and self._clocked:
            self._held_at = self.phase
            self._clocked = False
        elif self.ck_en and not self._clocked:
            resume = math.floor(self.phase) - math.floor(self._held_at)
            self.next_divide += resume
            self.next_toggle += resume
            self._clocked = True

    def _hold_limit(self):
        if not self.hold:
            return math.inf
        p = self.parameters
        limit = math.inf
        if self.vcm_profile is not None and self.time < self.vcm_profile[0][-1]:
            limit = self.time + self.vcm_step
        excess = abs(self._vcm() - self.state[1]) - p.vcm_current_limit * p.r_hold
        if excess > 0:
            limit = min(limit, self.time + max(self.saturation_step, 0.5 * excess * p.c1 / p.vcm_current_limit))
        return limit

    def _vcm(self):
        if self.vcm_profile is None:
            return self.parameters.vcm + self._vcm_offset()
        return float(np.interp(self.time, *self.vcm_profile)) + self._vcm_offset()

    def _vcm_offset(self):
        """vcm less its level in hold. The buffer cancels its offset only in hold (azh without azs), and the
        overlap cycle with both high still carries it."""
        offset = 0.0 if self.azh and not self.azs else self.parameters.vcm_offset
        return offset + sum(size for time, size in self.vcm_steps if time <= self.time)

    def _next_vcm_step(self):
        return min((time for time, _ in self.vcm_steps if time > self.time), default=math.inf)

    def _schedule(self, time, which, level):
        self._switches.append((time, which, level))
        self._switches.sort(key=lambda item: item[0])

    def _edge(self, reference):
        """A reference or divider edge at the detector."""
        if self.ovr_en or self._reset_at < math.inf:
            return
        if reference:
            if self._up_set:
                return
            self._up_set = True
            self._schedule(self.time + self._up_delay, "up", True)
        else:
            if self._dn_set:
                return
            self._dn_set = True
            self._schedule(self.time + self._dn_delay, "dn", True)
        if self._up_set and self._dn_set:
            self._reset_at = self.time + self.parameters.reset_pulse

    def _segment(self, t_end):
        """Run to t_end with constant currents, or to the first divider crossing before it."""
        p = self.parameters

        # Currents, with the pump read at the segment start (vctrl moves by microvolts in a pulse)
        if self.ovr_en:
            up, dn = bool(self.ovr_up), not self.ovr_up
        else:
            up, dn = self._up_out, self._dn_out
        current = p.leak + (p.bleed if self.frac_mode else 0.0)
        if up:
            current += float(np.interp(self.state[0], self._pump_grid, self._pump_up))
        if dn:
            current -= float(np.interp(self.state[0], self._pump_grid, self._pump_dn))
        inputs = np.array([current, 0.0, 0.0])
        hold = False
        if self.hold:
            vcm = self._vcm()
            pull = (vcm - self.state[1]) / p.r_hold
            if abs(pull) > p.vcm_current_limit:
                inputs[1] = math.copysign(p.vcm_current_limit, pull)
            else:
                hold = True
                inputs[2] = vcm
        if self.frac_mode and (hold, True) not in self._networks:
            raise ValueError("fractional mode needs r1_frac, which the parameters do not hold")
        network = self._networks[hold, bool(self.frac_mode)]
        modes = network.modes(self.state, inputs)

        # Ring phase on sub-steps
        span = t_end - self.time
        steps = max(1, math.ceil(span / self.substep))
        dt = span / steps
        taus = np.arange(steps + 1) * dt
        control = network.control(modes, taus)

        # The regulator sees vcm at once while hold bypasses its filter, and through the filter otherwise
        offset = self._vcm_offset()
        if self.hold:
            self.regulator_offset = offset
        if self.regulator_offset != 0.0 or offset != 0.0:
            regulator = offset + (self.regulator_offset - offset) * np.exp(-taus / p.vcm_filter)
            control = control + self._regulator_share * regulator
        grid, table = self._curve
        frequency = np.interp(control, grid, table)
        if (control[0] < grid[0] or control[-1] > grid[-1] or control.min() < grid[0] or control.max() > grid[-1]) \
                and self.band not in self._clamped:
            self._clamped.add(self.band)
            self.notes.append(f"band {self.band}: control {control.min():.3f} to {control.max():.3f} V left the "
                              f"measured {grid[0]:.3f} to {grid[-1]:.3f} V at {self.time * 1e9:.1f} ns; "
                              "frequency clamped to the curve's ends")
        phase = np.empty(steps + 1)
        phase[0] = self.phase
        np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * dt, out=phase[1:])
        phase[1:] += self.phase

        # Divider crossing ends the segment early
        end = span
        end_phase = phase[-1]
        if self._clocked and phase[-1] >= self.next_divide:
            crossing = self._cross(phase, frequency, dt, self.next_divide)
            if crossing < span:
                end, end_phase = crossing, self.next_divide
            self._pending_divider.append(self.time + crossing + self._output_delay)
            self._pending_divider.sort()
            self.next_divide += self.n if self.modulus is None else self.modulus()

        # Counter tap
        if self._clocked:
            while self.next_toggle <= end_phase:
                crossing = self._cross(phase, frequency, dt, self.next_toggle)
                self._pending_fcnt.append(self.time + crossing + self._output_delay)
                self.next_toggle += 8.0

        if end < span:
            self.state = network.state(modes, end)
            self.time += end
        else:
            self.state = network.state(modes, span)
            self.time = t_end
        self.phase = end_phase
        self.regulator_offset = offset + (self.regulator_offset - offset) * math.exp(-min(end, span) / p.vcm_filter)

    @staticmethod
    def _cross(phase, frequency, dt, target):
        """Time into the segment where the phase reaches target, exact for f linear over a sub-step."""
        index = max(int(np.searchsorted(phase, target)) - 1, 0)
        remaining = target - phase[index]
        start = frequency[index]
        curvature = (frequency[index + 1] - start) / (2 * dt)
        tau = 2 * remaining / (start + math.sqrt(max(start * start + 4 * curvature * remaining, 0.0)))
        return index * dt + min(max(tau, 0.0), dt)


# Linear loop

def loop_r1(parameters, frac_mode=False):
    """R1 as the loop sees it: both segments in fractional mode, the first alone otherwise."""
    if not frac_mode:
        return parameters.r1
    if not parameters.r1_frac > 0:
        raise ValueError("fractional mode needs r1_frac, which the parameters do not hold")
    return parameters.r1_frac


def _loop_terms(parameters, band, code, n, frac_mode=False):
    p = parameters
    vctrl = lock_vctrl(p, band, n)
    up, dn = pump_current(p, code, vctrl)
    return {"icp": 0.5 * (up + dn), "kvco": kvco(p, band, vctrl), "vctrl": vctrl, "r1": loop_r1(p, frac_mode),
            "delay": 0.5 / p.f_ref + p.buffer_delay + p.divider_delay}


def open_loop_gain(parameters, band, code, n, frequencies, sampling_delay=True, frac_mode=False):
    """A(j 2 pi f) at the lock point, hold open. The reference buffer sits outside the loop and is left out.

    The detector's sampling is taken as half a reference period of delay, which is pessimistic: the edge model
    follows the loop without it (sampling_delay=False) within a few tenths of a dB up to f_ref/10. N may carry a
    fraction, and frac_mode takes R1 with its second segment.
    """
    p = parameters
    terms = _loop_terms(p, band, code, n, frac_mode)
    if not sampling_delay:
        terms["delay"] -= 0.5 / p.f_ref
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    r1 = terms["r1"]
    series = p.c1 * p.c2 / (p.c1 + p.c2)
    impedance = (1 + s * r1 * p.c1) / (s * (p.c1 + p.c2) * (1 + s * r1 * series))
    ldo = np.ones_like(s)
    for pole in p.ldo_poles:
        ldo = ldo / (1 + s / (2 * np.pi * pole))
    return (terms["icp"] / (2 * np.pi) * impedance * ldo * 2 * np.pi * terms["kvco"] / s / n
            * np.exp(-s * terms["delay"]))


def _open_loop_phase(parameters, band, code, n, frequency, frac_mode=False):
    """Unwrapped angle of A in degrees, from its factors."""
    p = parameters
    terms = _loop_terms(p, band, code, n, frac_mode)
    omega = 2 * np.pi * frequency
    r1 = terms["r1"]
    series = p.c1 * p.c2 / (p.c1 + p.c2)
    angle = -np.pi + np.arctan(omega * r1 * p.c1) - np.arctan(omega * r1 * series)
    for pole in p.ldo_poles:
        angle -= np.arctan(frequency / pole)
    angle -= omega * terms["delay"]
    return np.degrees(angle)


def phase_margin(parameters, band, code, n, frac_mode=False):
    """(phase margin in degrees, crossover in Hz) of the linearised loop."""
    def magnitude(frequency):
        return abs(open_loop_gain(parameters, band, code, n, [frequency], frac_mode=frac_mode)[0])

    grid = np.geomspace(1e3, parameters.f_ref, 400)
    above = np.abs(open_loop_gain(parameters, band, code, n, grid, frac_mode=frac_mode)) >= 1
    if not above[0] or above[-1]:
        raise ValueError("open-loop gain does not cross 1 between 1 kHz and f_ref")
    index = int(np.argmin(above))
    low, high = grid[index - 1], grid[index]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if magnitude(middle) >= 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    return float(180 + _open_loop_phase(parameters, band, code, n, crossover, frac_mode)), float(crossover)


# Closed loop from the time-domain model

DEFAULT_FREQUENCIES = np.array([1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 14, 17, 25, 40]) * 1e6


def closed_loop_response(parameters, band, code, n, frequencies=None, amplitude=5e-12, settle=500e-9,
                         window=400e-9, frac_mode=False):
    """Divider phase over reference phase in dB, from a sinusoidal phase modulation of the reference.

    Each frequency runs from the same settled lock, lets the start of the modulation die out for `settle`, then
    fits the divider edges over a whole number of modulation periods at least `window` long. A fractional N
    divides by exactly N every cycle, which is the fractional loop with its modulator removed.
    """
    p = parameters
    frequencies = DEFAULT_FREQUENCIES if frequencies is None else np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)) \
            or np.any(frequencies <= 0) or np.any(frequencies >= p.f_ref / 2):
        raise ValueError("modulation frequencies must be finite, positive and below f_ref/2")
    period = 1 / p.f_ref

    base = LoopModel.locked(p, band, code, n)
    base.frac_mode = frac_mode
    base.advance(base.time + 100 * period)

    gains = []
    for modulation in frequencies:
        model = base.copy()
        start = model.time
        model.reference_offset = lambda t, f=modulation: amplitude * math.sin(2 * math.pi * f * (t - start))
        periods = max(1, math.ceil(window * modulation))
        first = start + settle
        trace = model.advance(first + periods / modulation + 0.5 * period)

        edges = trace.divider[(trace.divider >= first) & (trace.divider < first + periods / modulation)]
        index = np.round((edges - p.refbuf_delay) / period)
        nominal = index * period
        error = edges - nominal - p.refbuf_delay
        angle = 2 * math.pi * modulation * (nominal - start)
        design = np.column_stack([np.ones_like(angle), (nominal - nominal.mean()) / (np.ptp(nominal) or 1),
                                  np.cos(angle), np.sin(angle)])
        solution, *_ = np.linalg.lstsq(design, error, rcond=None)
        gains.append(20 * math.log10(math.hypot(solution[2], solution[3]) / amplitude))
    return np.array(gains)


def bandwidth_3db(frequencies, gain_db):
    """First -3 dB crossing above the peak, interpolated on log f."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gain_db.shape or frequencies.size < 2:
        raise ValueError("frequencies and gain_db must be equal 1-D arrays of 2 or more points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gain_db))):
        raise ValueError("NaN or infinite value in the response")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and strictly increasing")

    peak = int(np.argmax(gain_db))
    below = np.nonzero(gain_db[peak:] <= -3.0)[0]
    if below.size == 0 or gain_db[peak] <= -3.0:
        raise ValueError(f"the response does not fall through -3 dB above its peak at {frequencies[peak]:.4g} Hz")
    index = peak + int(below[0])
    low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
    fraction = (-3.0 - gain_db[index - 1]) / (gain_db[index] - gain_db[index - 1])
    return float(math.exp(low + fraction * (high - low)))


# Design point

def design_point(**overrides):
    """Synthetic parameters of the design point. Besides any Parameters field, kvco_scale scales every band's
    slope about mid-rail, frequency_scale every band's frequency, and i_lsb the pump's unit current."""
    kvco_scale = overrides.pop("kvco_scale", 1.0)
    frequency_scale = overrides.pop("frequency_scale", 1.0)
    i_lsb = overrides.pop("i_lsb", 1.65e-6)
    unknown = sorted(set(overrides) - {item.name for item in fields(Parameters)})
    if unknown:
        raise TypeError(f"design_point: unknown overrides {unknown}")

    vdd, vcm = 0.7, 0.35

    # Bands
    # The bank adds capacitance in equal steps, so f falls as 1/(1 + x b), by 6.5 % at band 0 and 2.2 % at band 31.
    # The slope is 8 GHz/V at 3.5 GHz and mid-rail, and 15 % lower 0.1 V above mid-rail.
    step = 1 / (1 - 0.065) - 1
    vctrl = np.linspace(0.15, 0.55, 81)
    offset = vctrl - vcm
    slope = 8e9 / 3.5e9 * kvco_scale
    shape = 1 + slope * offset - 0.75 * slope * offset ** 2
    bands = {band: Band(vctrl.copy(), frequency_scale * 5.0e9 / (1 + step * band) * shape) for band in range(32)}

    # Pump
    # Each side loses 1 % per 0.1 V towards its own rail and collapses within about 0.1 V of it.
    codes = np.arange(64, dtype=float)
    pump_vctrl = np.linspace(0.0, vdd, 36)
    up_shape = (1 - 0.1 * (pump_vctrl - vcm)) * (1 - np.exp(-(vdd - pump_vctrl) / 0.05))
    dn_shape = (1 + 0.1 * (pump_vctrl - vcm)) * (1 - np.exp(-pump_vctrl / 0.05))

    # Cold vcm
    # The supply ramps in 1 us and vcm follows vdd/2 with a 100 ns lag.
    times = np.linspace(0.0, 2e-6, 201)
    supply = vcm * np.minimum(times / 1e-6, 1.0)
    levels = np.empty_like(times)
    levels[0] = 0.0
    for index in range(1, times.size):
        weight = 1 - math.exp(-(times[index] - times[index - 1]) / 100e-9)
        levels[index] = levels[index - 1] + weight * (supply[index] - levels[index - 1])

    # The class-AB vcm buffer delivers 1.0 mA into C1 at ss and 2.7 mA at ff (characterisation), far above the
    # test current of the gain calibration, so the design point takes the lower figure.
    values = dict(
        corner="design", vdd=vdd, f_ref=250e6,
        r1=1.5e3, c1=62e-12, c2=3.2e-12, r_hold=25.0, vcm=vcm, vcm_current_limit=1e-3,
        vcm_settling=(times, levels),
        bands=bands, ldo_poles=(300e6,),
        pump_codes=codes, pump_vctrl=pump_vctrl,
        pump_up=np.outer(codes * i_lsb, up_shape), pump_dn=np.outer(codes * i_lsb, dn_shape), leak=1e-9,
        reset_pulse=60e-12, up_dn_skew=2e-12, up_width_offset=0.0, refbuf_delay=25e-12, buffer_delay=30e-12,
        divider_delay=140e-12, divider_edge=(35e-12, 28e-12), notes=["synthetic design point, not measured"],
    )
    values.update(overrides)
    parameters = Parameters(**values)
    check(parameters)
    return parameters


# The model from a transistor run's release state

def from_release(parameters, state, first_reference):
    """A model in the transistor run's release state: same band, code and N, the vctrl that gives the same
    free-running frequency on the model's curve, the same C1 offset, and the first reference and divider edges at
    the same instants."""
    period = 1 / parameters.f_ref
    n = state["n"]
    frequency = n * parameters.f_ref + state["frequency_error_hz"]
    vctrl = lock_vctrl(parameters, state["band"], frequency / parameters.f_ref)
    placed = LoopModel(parameters, vctrl=vctrl, c1=vctrl + state["c1"] - state["vctrl"], time=state["time_s"])
    placed.band, placed.code, placed.n = state["band"], state["code"], n

    # Reference edge k of the model falls on the transistor run's edge
    index = math.ceil((state["time_s"] - parameters.refbuf_delay) / period)
    offset = first_reference - index * period - parameters.refbuf_delay
    placed.reference_offset = lambda _nominal: offset
    placed.next_reference = index

    # Ring phase so that the first divider edge comes the same phase error after it
    crossing = first_reference + state["phase_error_s"] - placed._output_delay
    if crossing <= state["time_s"]:
        raise ValueError("the first divider edge lies too close to the release to place the ring phase")
    placed.phase = n - frequency * (crossing - state["time_s"])
    placed.next_divide = float(n)
    placed.next_toggle = 8.0 * math.floor(placed.phase / 8) + 8.0
    return placed


def agreement(parameters, state, history):
    """The model's phase-step response from the release state, against the transistor run's, edge by edge."""
    reference = np.asarray(history["reference_s"], dtype=float)
    transistor = np.asarray(history["error_s"], dtype=float)
    placed = from_release(parameters, state, reference[0])
    trace = placed.advance(reference[-1] + 0.5 / parameters.f_ref)
    errors = measure.phase_error(trace.reference, trace.divider, period=1 / parameters.f_ref)
    if not np.allclose(trace.reference[:reference.size], reference, atol=1e-13, rtol=0):
        raise ValueError("the model's reference edges do not fall on the transistor run's")
    return errors[:reference.size], measure.agreement_pct(transistor, errors, step=transistor[0])
