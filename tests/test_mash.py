import numpy as np
import pytest

from noscal7 import mash


def _run(fraction, cycles, dither=True):
    """y and the first accumulator's input x / 2^17 of each cycle."""
    modulator = mash.Mash(fraction, dither=dither)
    ys, xs = [], []
    for _ in range(cycles):
        d = modulator.lfsr & 1 if dither else 0
        xs.append((2 * fraction + d) / mash.MODULUS)
        ys.append(modulator.step())
    return np.array(ys, dtype=float), np.array(xs)


def test_fraction_zero_without_dither_is_silent():
    assert not np.any(mash.sequence(0, 1000, dither=False))


def test_half_without_dither_alternates_about_one_half():
    ys = mash.sequence(1 << 15, 4000, dither=False)
    assert ys.mean() == pytest.approx(0.5, abs=1e-3)
    assert set(np.unique(ys)) <= set(range(-3, 5))


@pytest.mark.parametrize("fraction", [21845, 64, 0, 65535])
def test_third_order_shaping(fraction):
    # y = x + (1 - z^-1)^3 e with e bounded by one, so the triple running sum of y - x stays within one. A missing
    # delay or a wrong sign in the carry combination makes it grow without bound.
    ys, xs = _run(fraction, 20000)
    triple = np.cumsum(np.cumsum(np.cumsum(ys - xs)))
    assert triple.min() > -1.0 and triple.max() < 1.0


@pytest.mark.parametrize("fraction", [21845, 1 << 6, 40000])
def test_mean_is_fraction_plus_half_lsb_of_dither(fraction):
    ys = mash.sequence(fraction, 100000)
    expected = mash.mean_fraction(fraction)
    assert expected == pytest.approx(fraction / 65536 + 2 ** -18)
    # the sum of y is the first accumulator's total input over 2^17 to within the carries still in flight
    assert abs(ys.sum() - expected * len(ys)) < 4


def test_output_stays_within_minus_three_to_four():
    ys = mash.sequence(21845, 100000)
    assert ys.min() >= -3 and ys.max() <= 4
    assert ys.min() == -3


def test_dither_breaks_the_limit_cycle_of_a_simple_fraction():
    plain = mash.sequence(1 << 14, 4096, dither=False)
    dithered = mash.sequence(1 << 14, 4096)
    # a quarter without dither repeats with a short period; with dither it does not
    assert np.array_equal(plain[:64], plain[64:128])
    assert not np.array_equal(dithered[:64], dithered[64:128])


def test_lfsr_follows_its_polynomial():
    modulator = mash.Mash(0, seed=1)
    states = []
    for _ in range(30):
        states.append(modulator.lfsr)
        modulator.step()
    # from a seed of 1, the state doubles until bit 17 reaches the feedback, which then sets bit 0 as well
    assert states[:18] == [1 << k for k in range(18)]
    assert states[18] == (1 << 18) | 1
    assert all(state != 0 for state in states)


def test_clear_restarts_the_sequence():
    modulator = mash.Mash(12345)
    first = [modulator.step() for _ in range(500)]
    modulator.clear()
    assert [modulator.step() for _ in range(500)] == first


def test_accumulated_phase_of_a_constant_sequence():
    phase = mash.accumulated_phase([1, 0, 0, 0], 1 << 14, dither=False)
    assert phase.tolist() == pytest.approx([0.75, 0.5, 0.25, 0.0])


@pytest.mark.parametrize("fraction", [-1, 65536, 1.5, True, "1"])
def test_bad_fraction(fraction):
    with pytest.raises((ValueError, TypeError)):
        mash.Mash(fraction)


@pytest.mark.parametrize("seed", [0, 1 << 23, -5])
def test_bad_seed(seed):
    with pytest.raises(ValueError):
        mash.Mash(100, seed=seed)


@pytest.mark.parametrize("cycles", [-1, 2.5, None])
def test_bad_cycle_count(cycles):
    with pytest.raises(ValueError):
        mash.sequence(100, cycles)
