"""Tests of the per-reference-cycle map on correction curves with known answers."""

import numpy as np
import pytest

from model import cycle_map
from model.correction import Correction, fold

N = 16
F_REF = 150e6


def sine_for(beta, zero_phase=0.3):
    return Correction.sine(beta / (2 * np.pi), zero_phase)


def flip_curve():
    """Linear curve whose falling branch turns steep (beta 3) from c = 0.06 up to c_max = 0.12."""
    knots = [0.6, 0.62, 0.78, 1.6]
    values = [0.12, 0.06, -0.1, 0.12]
    phase = np.arange(100) / 100
    unwrapped = np.where(phase < 0.6, phase + 1, phase)
    return Correction(phase, np.interp(unwrapped, knots, values), kind="linear")


def fitted_amplitude(series, omega):
    k = np.arange(series.size)
    basis = np.column_stack([np.sin(omega * k), np.cos(omega * k), np.ones(k.size)])
    coefficients, *_ = np.linalg.lstsq(basis, series, rcond=None)
    return np.hypot(coefficients[0], coefficients[1])


# the map itself

def test_step_is_exact_in_delta():
    curve = Correction.sine(0.1, 0.2)
    for delta in (0.01, -0.01):
        expected = 0.35 + curve(0.35) + N / (1 + delta) - N
        assert cycle_map.step(0.35, delta, curve, N) == pytest.approx(expected, abs=1e-15)
    # about phi - N delta + c(phi), but not that to second order
    delta = 0.01
    first_order = 0.35 - N * delta + curve(0.35)
    assert abs(cycle_map.step(0.35, delta, curve, N) - first_order) == pytest.approx(N * delta**2 / (1 + delta))


def test_run_slips_without_wrapping():
    curve = Correction.sine(0.001, 0.0)
    phi = cycle_map.run(0.5, 0.01, curve, N, 20)
    assert phi.size == 21
    assert phi[0] == 0.5
    # far outside the range the ring falls behind by about N delta a cycle
    assert phi[-1] < -2.0
    assert np.all(np.diff(phi) < 0)


def test_positive_delta_needs_an_advance():
    curve = Correction.sine(0.1, 0.3)
    delta = 0.004
    phi_star, beta = cycle_map.fixed_point(delta, curve, N)
    needed = N * delta / (1 + delta)
    assert curve(phi_star) == pytest.approx(needed, abs=1e-12)
    assert curve(phi_star) > 0
    theta = np.arcsin(needed / 0.1)
    assert phi_star == pytest.approx(0.3 - theta / (2 * np.pi), abs=1e-12)
    assert beta == pytest.approx(2 * np.pi * 0.1 * np.cos(theta), rel=1e-9)
    phi_minus, _ = cycle_map.fixed_point(-delta, curve, N)
    assert phi_minus == pytest.approx(0.3 + np.arcsin(N * delta / (1 - delta) / 0.1) / (2 * np.pi), abs=1e-12)


def test_map_settles_on_the_fixed_point():
    curve = Correction.sine(0.1, 0.3)
    phi_star, _ = cycle_map.fixed_point(0.003, curve, N)
    phi = cycle_map.run(0.5, 0.003, curve, N, 200)
    assert cycle_map.wrap(phi[-1]) == pytest.approx(phi_star, abs=1e-9)


def test_no_fixed_point_outside_the_range():
    curve = Correction.sine(0.1, 0.3)
    edge = 0.1 / (N - 0.1)
    assert cycle_map.fixed_point(0.999 * edge, curve, N) is not None
    assert cycle_map.fixed_point(1.001 * edge, curve, N) is None
    assert cycle_map.fixed_point(-1.001 * 0.1 / (N + 0.1), curve, N) is None


def test_flip_of_a_strong_sine():
    # beta = 2 pi A cos(2 pi x) at the fixed point: above 2 near the zero, so only the
    # offsets where 2 pi A cos(...) < 2 hold a stable point
    amplitude = 0.4
    flip = amplitude * np.sqrt(1 - (1 / (np.pi * amplitude)) ** 2)
    curve = Correction.sine(amplitude, 0.0)
    assert cycle_map.fixed_point(0.0, curve, N) is None
    assert cycle_map.fixed_point(cycle_map.offset_for(0.99 * flip, N), curve, N) is None
    phi_star, beta = cycle_map.fixed_point(cycle_map.offset_for(1.01 * flip, N), curve, N)
    assert 1.9 < beta < 2
    with pytest.raises(ValueError):
        cycle_map.locking_range(curve, N)


# locking range

@pytest.mark.parametrize("n", [16, 12])
def test_range_of_a_sine(n):
    amplitude = 0.1
    minus, plus = cycle_map.locking_range(Correction.sine(amplitude, 0.7), n)
    # |N delta / (1 + delta)| <= A
    assert plus == pytest.approx(amplitude / (n - amplitude), rel=1e-5)
    assert minus == pytest.approx(amplitude / (n + amplitude), rel=1e-5)


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_range_with_unequal_extremes(offset):
    phase = np.arange(72) / 72
    shift = offset - 0.1 * np.sin(2 * np.pi * (phase - 0.4))
    minus, plus = cycle_map.locking_range(Correction(phase, shift), N)
    assert plus == pytest.approx((0.1 + offset) / (N - 0.1 - offset), rel=1e-3)
    assert minus == pytest.approx((0.1 - offset) / (N + 0.1 - offset), rel=1e-3)


def test_range_stops_at_the_flip():
    curve = flip_curve()
    assert curve.c_max == pytest.approx(0.12)
    minus, plus = cycle_map.locking_range(curve, N)
    assert plus == pytest.approx(0.06 / (N - 0.06), rel=1e-6)
    assert minus == pytest.approx(0.1 / (N + 0.1), rel=1e-6)


def reset_curve(scale, zero, points=36):
    phase = np.arange(points) / points + 0.004
    return Correction(phase, scale * fold(zero - phase), kind="linear")


@pytest.mark.parametrize("n", [16, 12])
def test_range_of_a_reset_curve(n):
    # the branch runs the whole cycle, to +-0.5 at the wrap
    minus, plus = cycle_map.locking_range(reset_curve(1.0, 0.2), n)
    assert plus == pytest.approx(0.5 / (n - 0.5), rel=1e-9)
    assert minus == pytest.approx(0.5 / (n + 0.5), rel=1e-9)


def test_map_of_a_reset_curve_lands_on_the_zero_in_one_cycle():
    curve = reset_curve(1.0, 0.2)
    for start in (0.3, 0.65, 0.75, 0.05):
        phi = cycle_map.wrap(cycle_map.run(start, 0.0, curve, N, 3))
        assert phi[1:] == pytest.approx([0.2] * 3, abs=1e-9)


def test_range_of_two_states_is_the_timed_branch_only():
    # strong zero at 0.2 (beta 0.9, c from +0.135 to -0.135), weak one at 0.7 (beta 0.4, +-0.06)
    knots = [0.05, 0.2, 0.35, 0.55, 0.7, 0.85, 1.05]
    values = [0.135, 0.0, -0.135, 0.06, 0.0, -0.06, 0.135]
    phase = np.arange(80) / 80
    curve = Correction(phase, np.interp(np.where(phase < 0.05, phase + 1, phase), knots, values), kind="linear")
    minus, plus = cycle_map.locking_range(curve, N)
    assert (minus, plus) == pytest.approx((0.135 / (N + 0.135), 0.135 / (N - 0.135)), rel=1e-9)
    minus, plus = cycle_map.locking_range(curve, N, zero=0.7)
    assert (minus, plus) == pytest.approx((0.06 / (N + 0.06), 0.06 / (N - 0.06)), rel=1e-9)
    assert cycle_map.timed_zero(curve) == pytest.approx(0.2)
    # a level of 0.1 is held on the timed branch alone, a level of 0.05 on both
    delta = cycle_map.offset_for(0.05, N)
    assert cycle_map.fixed_points(delta, curve, N)[0].size == 2
    on, _ = cycle_map.fixed_points(delta, curve, N, zero=0.2)
    assert on == pytest.approx([0.2 - 0.05 / 0.9], abs=1e-9)
    weak, _ = cycle_map.fixed_point(delta, curve, N, zero=0.7)
    assert weak == pytest.approx(0.7 - 0.05 / 0.4, abs=1e-9)
    assert cycle_map.fixed_point(cycle_map.offset_for(0.1, N), curve, N, zero=0.7) is None


def test_beyond_the_flip_the_map_hops():
    curve = flip_curve()
    delta = cycle_map.offset_for(0.09, N)
    assert cycle_map.fixed_point(delta, curve, N) is None
    phi = cycle_map.wrap(cycle_map.run(0.61, delta, curve, N, 400))[-40:]
    assert np.ptp(phi) > 0.01
    inside = cycle_map.offset_for(0.05, N)
    phi = cycle_map.wrap(cycle_map.run(0.61, inside, curve, N, 400))[-40:]
    assert np.ptp(phi) < 1e-9


# settling

def test_settling_at_beta_one_half():
    # the error halves each cycle: 3.6 degrees to 0.036 takes log2(100), so 7 cycles
    curve = sine_for(0.5, 0.3)
    assert cycle_map.settling_cycles(0.0, curve, N, 0.31, 0.036) == 7
    assert cycle_map.settling_cycles(0.0, curve, N, 0.29, 0.036) == 7


def bottleneck_cycles(beta, curvature, start, tolerance):
    """Cycles of de/dk = -beta e - curvature e^2 from start down to tolerance."""
    return np.log(start * (beta + curvature * tolerance) / (tolerance * (beta + curvature * start))) / beta


def test_settling_is_slow_near_the_edge():
    amplitude = 0.1
    curve = Correction.sine(amplitude, 0.3)
    edge = amplitude / (N - amplitude)
    start, tolerance = 0.05, 0.1 / 360
    cycles = {}
    for share in (0.3, 0.9, 0.99, 0.9999):
        delta = share * edge
        phi_star, beta = cycle_map.fixed_point(delta, curve, N)
        cycles[share] = cycle_map.settling_cycles(delta, curve, N, phi_star + start, 0.1)
        if share < 0.9:
            continue
        # c'' = -4 pi^2 c for a sine, so the error loses 2 pi^2 c(phi*) e^2 a cycle besides
        # beta e; small beta makes the map close to its differential equation
        needed = N * delta / (1 + delta)
        expected = bottleneck_cycles(beta, 2 * np.pi**2 * needed, start, tolerance)
        assert cycles[share] == pytest.approx(expected, rel=0.15)
    assert cycles[0.3] < cycles[0.9] < cycles[0.99] < cycles[0.9999]
    assert cycles[0.9999] > 20 * cycles[0.3]


def test_settling_outside_the_range_fails():
    curve = Correction.sine(0.1, 0.3)
    with pytest.raises(ValueError):
        cycle_map.settling_cycles(1.01 * 0.1 / (N - 0.1), curve, N, 0.3, 0.1)


def test_settling_past_the_count_fails():
    curve = Correction.sine(0.1, 0.3)
    with pytest.raises(RuntimeError):
        cycle_map.settling_cycles(0.0, curve, N, 0.5, 0.01, max_cycles=5)


@pytest.mark.parametrize("tolerance", [0.0, -1.0, 180.0, np.nan, "a"])
def test_settling_bad_tolerance_fails(tolerance):
    with pytest.raises(ValueError):
        cycle_map.settling_cycles(0.0, Correction.sine(0.1, 0.3), N, 0.3, tolerance)


# step response

@pytest.mark.parametrize("beta", [0.5, 1.5])
@pytest.mark.parametrize("size", [1e-4, -1e-4])
def test_small_step_decays_by_one_minus_beta(beta, size):
    response = cycle_map.step_response(sine_for(beta), N, 0.0, size, 8)
    assert response.size == 9
    assert response == pytest.approx(size * (1 - beta) ** np.arange(9), abs=1e-6 * abs(size))


def test_step_response_around_an_offset_rest_point():
    curve = Correction.sine(0.1, 0.3)
    delta = 0.003
    _, beta = cycle_map.fixed_point(delta, curve, N)
    response = cycle_map.step_response(curve, N, delta, 1e-4, 5)
    assert response == pytest.approx(1e-4 * (1 - beta) ** np.arange(6), rel=1e-3)


@pytest.mark.parametrize("size", [0.0, 0.5, -0.6, np.nan])
def test_bad_step_fails(size):
    with pytest.raises(ValueError):
        cycle_map.step_response(Correction.sine(0.1), N, 0.0, size, 5)


def test_step_outside_the_range_fails():
    with pytest.raises(ValueError):
        cycle_map.step_response(Correction.sine(0.1), N, 0.02, 0.01, 5)


# noise transfer

@pytest.mark.parametrize("beta", [0.5, 1.0, 1.5])
@pytest.mark.parametrize("f", [0.3e6, 3e6, 20e6, 60e6])
def test_noise_transfer_against_the_map(beta, f):
    curve = sine_for(beta)
    phi_star, _ = cycle_map.fixed_point(0.0, curve, N)
    omega = 2 * np.pi * f / F_REF
    cycles = 6000
    amplitude = 1e-7
    free = amplitude * np.sin(omega * np.arange(cycles + 1))
    phi = np.empty(cycles + 1)
    phi[0] = phi_star
    for k in range(cycles):
        phi[k + 1] = cycle_map.step(phi[k], 0.0, curve, N) + free[k + 1] - free[k]
    kept = slice(1000, None)
    ratio = fitted_amplitude(phi[kept] - phi_star, omega) / fitted_amplitude(free[kept], omega)
    assert ratio**2 == pytest.approx(cycle_map.noise_transfer(beta, f, F_REF), rel=2e-3)


def test_noise_transfer_known_values():
    # at f_ref / 2, z = -1: 4 / (2 - beta)^2; far below, (w / beta)^2
    for beta in (0.5, 1.0, 1.5):
        assert cycle_map.noise_transfer(beta, F_REF / 2, F_REF) == pytest.approx(4 / (2 - beta) ** 2)
        omega = 2 * np.pi * 1e4 / F_REF
        assert cycle_map.noise_transfer(beta, 1e4, F_REF) == pytest.approx((omega / beta) ** 2, rel=1e-3)
    values = cycle_map.noise_transfer(0.5, np.array([1e4, 1e6, 75e6]), F_REF)
    assert values.shape == (3,)
    assert np.all(np.diff(values) > 0)


@pytest.mark.parametrize("beta", [0.0, 2.0, -0.1, 2.5, np.nan, None])
def test_noise_transfer_outside_its_beta_fails(beta):
    with pytest.raises(ValueError):
        cycle_map.noise_transfer(beta, 1e6, F_REF)


@pytest.mark.parametrize("f, f_ref", [(np.nan, F_REF), (None, F_REF), ([], F_REF), (1e6, 0.0), (1e6, np.nan)])
def test_noise_transfer_garbled_frequency_fails(f, f_ref):
    with pytest.raises(ValueError):
        cycle_map.noise_transfer(0.5, f, f_ref)


def test_corner_frequency():
    assert cycle_map.corner_frequency(0.5, F_REF) == pytest.approx(np.log(2) * F_REF / (2 * np.pi))
    assert cycle_map.corner_frequency(0.1, F_REF) < cycle_map.corner_frequency(0.5, F_REF)


@pytest.mark.parametrize("beta", [0.0, 1.0, 1.5, -0.2, np.nan])
def test_corner_frequency_only_below_one(beta):
    with pytest.raises(ValueError):
        cycle_map.corner_frequency(beta, F_REF)


# garbled arguments

@pytest.mark.parametrize("call", [
    lambda c: cycle_map.step(0.1, -1.0, c, N),
    lambda c: cycle_map.step(0.1, np.nan, c, N),
    lambda c: cycle_map.step(0.1, 0.0, c, 0),
    lambda c: cycle_map.step(0.1, 0.0, "curve", N),
    lambda c: cycle_map.run(np.nan, 0.0, c, N, 5),
    lambda c: cycle_map.run(0.1, 0.0, c, N, 0),
    lambda c: cycle_map.run(0.1, 0.0, c, N, 2.5),
    lambda c: cycle_map.fixed_point(None, c, N),
    lambda c: cycle_map.locking_range(None, N),
    lambda c: cycle_map.locking_range(c, -16),
])
def test_garbled_arguments_fail(call):
    with pytest.raises(ValueError):
        call(Correction.sine(0.1))
