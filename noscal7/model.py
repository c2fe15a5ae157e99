"""Edge-by-edge time-domain model of the noscal7 loop."""

from dataclasses import dataclass, field

import numpy as np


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
    refbuf_delay: float
    buffer_delay: float  # ring node to ck_div
    divider_delay: float  # ck_div edge to fdiv edge

    notes: list = field(default_factory=list)
