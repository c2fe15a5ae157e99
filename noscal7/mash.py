"""MASH 1-1-1 modulator of the fractional mode, bit for bit as rtl/noscal7_dsm.sv.

Three 17-bit accumulators in cascade, clocked by fdiv. The first adds {fraction, d} each cycle, where fraction is the
16-bit register pair and d one dither bit from a 23-bit LFSR, so the first accumulator's input is 2 F + d against a
modulus of 2^17. The second adds the first's new sum and the third the second's, all in the same cycle, and the
carries are combined as

    y[k] = c1[k] + (c2[k] - c2[k-1]) + (c3[k] - 2 c3[k-1] + c3[k-2])

which runs from -3 to +4. y is registered and added to N_int, so the divider sees N_int + y in the cycle after the
one that made it. The mean of y is F / 2^16 + 2^-18: the dither bit adds half an LSB of the 17-bit accumulator, a
frequency offset of f_ref / 2^18 (0.95 kHz at 250 MHz, 0.27 ppm at 3.5 GHz) that keeps every fraction, 0 included,
off a limit cycle.

LFSR: Fibonacci, x^23 + x^18 + 1. Each cycle d is bit 0 of the present state, and the state then shifts left by one
with bit 22 xor bit 17 entering at bit 0. It restarts from SEED whenever the modulator is cleared.
"""

import numpy as np

WIDTH = 17
MODULUS = 1 << WIDTH
FRACTION_BITS = 16
LFSR_BITS = 23
LFSR_MASK = (1 << LFSR_BITS) - 1
SEED = 0x2F1A4B  # any nonzero 23-bit value; the RTL's reset value of the LFSR
OUTPUT_MIN, OUTPUT_MAX = -3, 4


def _check_fraction(fraction):
    if isinstance(fraction, bool) or not isinstance(fraction, (int, np.integer)):
        raise TypeError(f"the fraction is the 16-bit register value, an integer, not {fraction!r}")
    if not 0 <= fraction < 1 << FRACTION_BITS:
        raise ValueError(f"fraction {fraction} is outside the 16-bit register, 0 to {(1 << FRACTION_BITS) - 1}")
    return int(fraction)


def _check_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise TypeError(f"the LFSR seed is an integer, not {seed!r}")
    if not 0 < seed <= LFSR_MASK:
        raise ValueError(f"LFSR seed {seed:#x} must be a nonzero 23-bit value")
    return int(seed)


class Mash:
    """One modulator. step() returns y for the present fdiv cycle and advances the state."""

    def __init__(self, fraction, seed=SEED, dither=True):
        self.fraction = _check_fraction(fraction)
        self.seed = _check_seed(seed)
        self.dither = bool(dither)
        self.clear()

    def clear(self):
        self.acc = [0, 0, 0]
        self.c2_1 = 0
        self.c3_1 = 0
        self.c3_2 = 0
        self.lfsr = self.seed

    def step(self):
        d = self.lfsr & 1 if self.dither else 0
        feedback = ((self.lfsr >> 22) ^ (self.lfsr >> 17)) & 1
        self.lfsr = ((self.lfsr << 1) | feedback) & LFSR_MASK

        s1 = self.acc[0] + (self.fraction << 1) + d
        c1, self.acc[0] = s1 >> WIDTH, s1 & (MODULUS - 1)
        s2 = self.acc[1] + self.acc[0]
        c2, self.acc[1] = s2 >> WIDTH, s2 & (MODULUS - 1)
        s3 = self.acc[2] + self.acc[1]
        c3, self.acc[2] = s3 >> WIDTH, s3 & (MODULUS - 1)

        y = c1 + (c2 - self.c2_1) + (c3 - 2 * self.c3_1 + self.c3_2)
        self.c2_1 = c2
        self.c3_2, self.c3_1 = self.c3_1, c3
        return y


def sequence(fraction, cycles, seed=SEED, dither=True):
    """y for the first `cycles` fdiv cycles after a clear, as int8."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 0:
        raise ValueError(f"cycles must be a non-negative integer, not {cycles!r}")
    modulator = Mash(fraction, seed, dither)
    return np.fromiter((modulator.step() for _ in range(int(cycles))), dtype=np.int8, count=int(cycles))


def mean_fraction(fraction, dither=True):
    """The exact long-run mean of y: F / 2^16, plus 2^-18 with the dither."""
    return _check_fraction(fraction) / (1 << FRACTION_BITS) + (0.5 / MODULUS if dither else 0.0)


def accumulated_phase(values, fraction, dither=True):
    """The modulator's own phase in VCO periods after each cycle: the running sum of y less its mean. A perfect
    lock's divider edges sit this many VCO periods from the reference's, with the sign of a longer cycle late."""
    values = np.asarray(values, dtype=float)
    return np.cumsum(values - mean_fraction(fraction, dither))
