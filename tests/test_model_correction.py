"""Tests of the correction curve on curves with known zeros, slopes and extremes."""

import numpy as np
import pytest

from model.correction import Correction, fold, wrap

SCAN = np.arange(72) / 72


def sine_scan(amplitude, zero_phase, offset=0.0, phase=SCAN):
    return phase, offset - amplitude * np.sin(2 * np.pi * (phase - zero_phase))


# analytic sine

def test_sine_values_slope_and_extremes():
    curve = Correction.sine(0.1, zero_phase=0.2)
    phi = np.array([0.2, 0.45, 0.7, 0.95])
    assert curve(phi) == pytest.approx([0.0, -0.1, 0.0, 0.1], abs=1e-15)
    assert curve.slope(0.2) == pytest.approx(-2 * np.pi * 0.1)
    assert curve.slope(0.7) == pytest.approx(2 * np.pi * 0.1)
    assert curve.c_max == pytest.approx(0.1, abs=1e-12)
    assert curve.c_min == pytest.approx(-0.1, abs=1e-12)


def test_sine_falling_zero_only():
    phi, beta = Correction.sine(0.1, zero_phase=0.3).zeros()
    # the rising zero at 0.8 is unstable and must not be listed
    assert phi == pytest.approx([0.3], abs=1e-12)
    assert beta == pytest.approx([2 * np.pi * 0.1], rel=1e-9)


def test_sine_is_periodic():
    curve = Correction.sine(0.07, zero_phase=0.1)
    phi = np.linspace(-2, 3, 41)
    assert curve(phi) == pytest.approx(curve(phi + 1), abs=1e-15)
    assert curve(-0.3) == pytest.approx(curve(0.7), abs=1e-15)


def test_zero_at_the_wrap():
    for zero_phase, expected in ((0.999, 0.999), (0.0, 0.0), (1.0, 0.0)):
        phi, _ = Correction.sine(0.1, zero_phase=zero_phase).zeros()
        assert phi.size == 1
        assert phi[0] == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("amplitude", [0.0, -0.1, 0.5, np.nan, None, "a"])
def test_sine_refuses_a_bad_amplitude(amplitude):
    with pytest.raises(ValueError):
        Correction.sine(amplitude)


def test_sine_refuses_a_bad_zero_phase():
    with pytest.raises(ValueError):
        Correction.sine(0.1, zero_phase=np.nan)


# scans

@pytest.mark.parametrize("kind, tolerance", [("cubic", 1e-5), ("linear", 1e-3)])
def test_scan_follows_the_curve(kind, tolerance):
    curve = Correction(*sine_scan(0.12, 0.37), kind=kind)
    phi = np.linspace(0, 1, 1001)
    assert curve(phi) == pytest.approx(-0.12 * np.sin(2 * np.pi * (phi - 0.37)), abs=tolerance)
    zeros, beta = curve.zeros()
    assert zeros == pytest.approx([0.37], abs=tolerance)
    assert beta == pytest.approx([2 * np.pi * 0.12], rel=100 * tolerance)
    assert curve.c_max == pytest.approx(0.12, abs=tolerance)
    assert curve.c_min == pytest.approx(-0.12, abs=tolerance)


def test_linear_scan_is_exact_between_kicks():
    phase = np.arange(10) / 10
    shift = np.array([0.0, -0.1, -0.2, -0.1, 0.0, 0.05, 0.1, 0.15, 0.1, 0.05])
    curve = Correction(phase, shift, kind="linear")
    assert curve([0.05, 0.25, 0.95, 1.05]) == pytest.approx([-0.05, -0.15, 0.025, -0.05])
    assert curve.slope(0.05) == pytest.approx(-1.0)
    assert curve.slope(0.95) == pytest.approx(-0.5)
    assert curve.c_max == pytest.approx(0.15)
    assert curve.c_min == pytest.approx(-0.2)


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_unequal_extremes_in_both_orders(offset):
    curve = Correction(*sine_scan(0.1, 0.25, offset=offset))
    assert curve.c_max == pytest.approx(0.1 + offset, abs=1e-5)
    assert curve.c_min == pytest.approx(-0.1 + offset, abs=1e-5)
    zeros, beta = curve.zeros()
    theta = np.arcsin(offset / 0.1)
    assert zeros == pytest.approx([0.25 + theta / (2 * np.pi)], abs=1e-5)
    assert beta == pytest.approx([2 * np.pi * 0.1 * np.cos(theta)], rel=1e-4)


def test_two_stable_zeros_sorted():
    phase = SCAN
    shift = -0.05 * np.sin(4 * np.pi * (phase - 0.1)) + 0.01 * np.sin(2 * np.pi * phase)
    zeros, beta = Correction(phase, shift).zeros()
    assert zeros.size == 2
    assert np.all(np.diff(zeros) > 0)
    assert zeros == pytest.approx([0.1, 0.6], abs=0.02)
    assert np.all(beta > 0)


def test_scan_with_an_uneven_spacing():
    golden = (5**0.5 - 1) / 2
    phase = np.sort((np.arange(40) * golden) % 1.0)
    curve = Correction(*sine_scan(0.1, 0.6, phase=phase))
    zeros, beta = curve.zeros()
    assert zeros == pytest.approx([0.6], abs=1e-3)
    assert beta == pytest.approx([2 * np.pi * 0.1], rel=1e-2)


def test_wrap_into_the_unit_interval():
    assert wrap(np.array([-1e-17, 1.0, 2.25, -0.25])) == pytest.approx([0.0, 0.0, 0.25, 0.75])
    assert np.all(wrap(np.array([-1e-17, -1e-300])) < 1.0)


# garbled input

def garbled():
    phase, shift = sine_scan(0.1, 0.3)
    nan_phase = phase.copy()
    nan_phase[5] = np.nan
    nan_shift = shift.copy()
    nan_shift[5] = np.nan
    unsorted = phase.copy()
    unsorted[[3, 4]] = unsorted[[4, 3]]
    duplicate = phase.copy()
    duplicate[4] = duplicate[3]
    return {
        "nan phase": (nan_phase, shift),
        "nan shift": (phase, nan_shift),
        "unsorted": (unsorted, shift),
        "duplicate": (duplicate, shift),
        "phase of 1": (np.append(phase[1:], 1.0), shift),
        "negative phase": (np.concatenate(([-0.01], phase[1:])), shift),
        "lengths differ": (phase, shift[:-1]),
        "too few": (phase[::12], shift[::12]),
        "half a cycle": (phase[:36], shift[:36]),
        "a whole cycle": (phase, shift + 0.95),
        "missing phase": (None, shift),
        "missing shift": (phase, None),
        "text": (phase, ["a"] * phase.size),
        "two-dimensional": (np.vstack([phase, phase]), np.vstack([shift, shift])),
    }


@pytest.mark.parametrize("case", list(garbled()))
def test_garbled_scan_fails(case):
    phase, shift = garbled()[case]
    with pytest.raises(ValueError):
        Correction(phase, shift)


def test_scan_in_run_order():
    phase, shift = sine_scan(0.1, 0.3)
    order = np.random.default_rng(3).permutation(phase.size)
    curve = Correction.from_scan(phase[order], shift[order])
    assert curve.zeros()[0] == pytest.approx([0.3], abs=1e-5)
    duplicate = phase[order].copy()
    duplicate[1] = duplicate[0]
    with pytest.raises(ValueError):
        Correction.from_scan(duplicate, shift[order])


def test_unknown_kind_fails():
    with pytest.raises(ValueError):
        Correction(*sine_scan(0.1, 0.3), kind="quadratic")


# curves that reset the phase

def reset_scan(scale, zero, points=36, offset=0.004):
    """c(phi) = scale * wrap(zero - phi) into (-0.5, 0.5]: a pulse that sets the phase to zero,
    with beta = scale everywhere, wrapping half a cycle from zero."""
    phase = np.arange(points) / points + offset
    return phase, scale * fold(zero - phase)


def test_fold_into_one_cycle():
    assert fold(np.array([0.3, -0.3, 0.5, -0.5, 0.6, -0.67, 0.99])) == pytest.approx(
        [0.3, -0.3, 0.5, 0.5, -0.4, 0.33, -0.01])


@pytest.mark.parametrize("kind", ["linear", "cubic"])
def test_reset_curve_has_one_zero_and_a_whole_cycle_branch(kind):
    curve = Correction(*reset_scan(1.0, 0.2), kind=kind)
    zeros, beta = curve.zeros()
    # the wrap at 0.7 is a jump from -0.5 to +0.5, not a zero
    assert zeros == pytest.approx([0.2], abs=1e-9)
    assert beta == pytest.approx([1.0], rel=1e-6)
    assert curve(np.array([0.1, 0.45, 0.69, 0.71])) == pytest.approx([0.1, -0.25, -0.49, 0.49], abs=1e-6)
    branch = curve.branch(0.2)
    assert branch["start"] == pytest.approx(0.7, abs=1e-9) and branch["end"] == pytest.approx(0.7, abs=1e-9)
    assert branch["span"] == pytest.approx(1.0)
    assert (branch["c_max"], branch["c_min"]) == pytest.approx((0.5, -0.5))
    assert branch["beta_min"] == pytest.approx(1.0, rel=1e-6) and branch["beta_max"] == pytest.approx(1.0, rel=1e-6)


def test_measured_retard_beyond_half_a_cycle_is_folded():
    # a retard of 0.67 cycles leaves the ring where an advance of 0.33 would
    phase, shift = reset_scan(1.0, 0.1)
    unfolded = np.where(shift > 0.25, shift - 1, shift)
    assert unfolded.min() < -0.6
    curve = Correction(phase, unfolded, kind="linear")
    assert curve(phase) == pytest.approx(fold(unfolded))
    assert curve.zeros()[0] == pytest.approx([0.1], abs=1e-9)


@pytest.mark.parametrize("scale", [0.8, 1.3])
def test_scaled_reset_branch_ends_at_the_wrap_or_the_jump(scale):
    # scale 0.8: c runs from +0.4 to -0.4 and jumps back by 0.8, which the fold reads as a
    # fall of 0.2 over one interval, steeper than beta 2, so the branch ends there. scale 1.3:
    # c reaches +-0.5 and wraps, 0.5 / 1.3 cycles either side of the zero.
    curve = Correction(*reset_scan(scale, 0.3, points=72), kind="linear")
    zeros, beta = curve.zeros()
    stable = (beta > 0) & (beta < 2)
    assert zeros[stable] == pytest.approx([0.3], abs=1e-9)
    branch = curve.branch(0.3)
    assert branch["beta_min"] == pytest.approx(scale, rel=1e-6)
    assert branch["beta_max"] == pytest.approx(scale, rel=1e-6)
    if scale < 1:
        # the jump lies between the kicks at 57 / 72 + 0.004 and 58 / 72 + 0.004
        before, after = 57 / 72 + 0.004, 58 / 72 + 0.004
        assert (branch["start"], branch["end"]) == pytest.approx((after, before), abs=1e-9)
        assert branch["c_max"] == pytest.approx(scale * (0.3 - after + 1), abs=1e-9)
        assert branch["c_min"] == pytest.approx(scale * (0.3 - before), abs=1e-9)
    else:
        assert branch["start"] == pytest.approx(0.3 - 0.5 / scale + 1, abs=1e-9)
        assert branch["end"] == pytest.approx(0.3 + 0.5 / scale, abs=1e-9)
        assert (branch["c_max"], branch["c_min"]) == pytest.approx((0.5, -0.5))


def two_state_scan():
    """Linear curve with a strong zero at 0.2 (beta 0.9) and a weak one at 0.7 (beta 0.4)."""
    knots = [0.05, 0.2, 0.35, 0.55, 0.7, 0.85, 1.05]
    values = [0.135, 0.0, -0.135, 0.06, 0.0, -0.06, 0.135]
    phase = np.arange(80) / 80
    unwrapped = np.where(phase < 0.05, phase + 1, phase)
    return phase, np.interp(unwrapped, knots, values)


def test_two_stable_zeros_give_two_branches():
    curve = Correction(*two_state_scan(), kind="linear")
    zeros, beta = curve.zeros()
    assert zeros == pytest.approx([0.2, 0.7], abs=1e-9)
    assert beta == pytest.approx([0.9, 0.4], rel=1e-6)
    strong, weak = curve.branch(0.21), curve.branch(0.69)
    assert (strong["start"], strong["end"]) == pytest.approx((0.05, 0.35), abs=1e-9)
    assert (strong["c_max"], strong["c_min"]) == pytest.approx((0.135, -0.135))
    assert (weak["start"], weak["end"]) == pytest.approx((0.55, 0.85), abs=1e-9)
    assert (weak["c_max"], weak["c_min"]) == pytest.approx((0.06, -0.06))
    assert weak["beta_max"] == pytest.approx(0.4)


def test_branch_stops_where_beta_reaches_two():
    # beta 1 from c = 0.1 down to -0.1, then 2.5 to c_min = -0.2
    knots = [0.2, 0.4, 0.44, 1.2]
    values = [0.1, -0.1, -0.2, 0.1]
    phase = np.arange(100) / 100
    unwrapped = np.where(phase < 0.2, phase + 1, phase)
    branch = Correction(phase, np.interp(unwrapped, knots, values), kind="linear").branch(0.3)
    assert (branch["start"], branch["end"]) == pytest.approx((0.2, 0.4), abs=1e-9)
    assert (branch["c_max"], branch["c_min"]) == pytest.approx((0.1, -0.1))
    assert branch["beta_max"] == pytest.approx(1.0)


def test_branch_of_a_curve_without_a_stable_zero_fails():
    curve = Correction.sine(0.4)
    with pytest.raises(ValueError, match="no stable zero"):
        curve.branch(0.0)


def test_inner_part_of_a_branch():
    # beta 0.5 from c = +0.25 to -0.1, then 1.5 down to c = -0.25
    knots = [0.1, 0.8, 0.9, 1.1]
    values = [0.25, -0.1, -0.25, 0.25]
    phase = np.arange(100) / 100
    curve = Correction(phase, np.interp(np.where(phase < 0.1, phase + 1, phase), knots, values), kind="linear")
    branch = curve.branch(0.6, inner=0.2)
    assert (branch["start"], branch["end"]) == pytest.approx((0.1, 0.9), abs=1e-9)
    assert branch["beta_min"] == pytest.approx(0.5) and branch["beta_max"] == pytest.approx(1.5)
    # c = +0.2 at 0.2, c = -0.2 two thirds of the way from 0.8 to 0.9
    assert branch["inner_start"] == pytest.approx(0.2, abs=1e-9)
    assert branch["inner_end"] == pytest.approx(0.8 + 0.1 / 1.5, abs=1e-9)
    assert branch["inner_beta_min"] == pytest.approx(0.5) and branch["inner_beta_max"] == pytest.approx(1.5)
    narrow = curve.branch(0.6, inner=0.05)
    assert narrow["inner_beta_min"] == pytest.approx(0.5) and narrow["inner_beta_max"] == pytest.approx(0.5)
    wide = curve.branch(0.6, inner=0.3)
    assert (wide["inner_start"], wide["inner_end"]) == pytest.approx((0.1, 0.9), abs=1e-9)
    with pytest.raises(ValueError):
        curve.branch(0.6, inner=-0.1)
