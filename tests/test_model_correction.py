"""Tests of the correction curve on curves with known zeros, slopes and extremes."""

import numpy as np
import pytest

from model.correction import Correction, wrap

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
        "folded shift": (phase, shift + 0.45),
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
