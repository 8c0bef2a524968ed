import numpy as np
import pytest

from benches import loop_step

N = 16


def linear_scan(zero, beta, low=-30, high=8, points=8):
    phase = zero + np.linspace(high, low, points) / 360
    return np.mod(phase, 1.0), -beta * (phase - zero)


def test_scan_targets_run_from_above_the_centre_down_past_the_step():
    targets = loop_step.scan_targets(0.07)
    assert len(targets) == loop_step.SCAN_PHASES
    assert 360 * targets[0] == pytest.approx(360 * 0.07 + 5)
    assert 360 * targets[-1] == pytest.approx(360 * 0.07 - 25)
    wrapped = loop_step.scan_targets(0.02)
    assert wrapped[-1] == pytest.approx((0.02 - 25 / 360) % 1.0)


def test_local_zero_and_beta_of_a_known_line():
    for zero, beta in ((0.06, 0.8), (0.01, 1.3)):
        phase, shift = linear_scan(zero, beta)
        found = loop_step.local_zero(phase, shift, zero)
        assert found[0] % 1.0 == pytest.approx(zero, abs=1e-9)
        assert found[1] == pytest.approx(beta, rel=1e-9)
    phase, shift = linear_scan(0.06, 0.8)
    assert loop_step.local_zero(phase, np.abs(shift) + 0.01, 0.06) is None


def test_step_response_of_a_linear_curve_is_geometric():
    zero, beta, step = 0.06, 0.8, 20 / 360
    phase, shift = linear_scan(zero, beta)
    path = loop_step.step_response(phase, shift, zero, zero, step, N, 6)
    expected = zero - step * (1 - beta) ** np.arange(6)
    assert path[0] == pytest.approx(zero)
    assert path[1:] == pytest.approx(expected, abs=1e-9)
    # a ring slowed before the step settles lower, by the offset's correction over beta
    slowed = loop_step.step_response(phase, shift, zero, zero, step, N, 40, offset=120e-6)
    assert slowed[-1] == pytest.approx(zero - N * 120e-6 / beta, rel=0.01)
    # tracking moves the fixed point back towards the turn at the zero
    tracked = loop_step.step_response(phase, shift, zero, zero, step, N, 40, offset=120e-6, track=16e-6)
    assert abs(tracked[-1] - zero) < abs(slowed[-1] - zero)
    with pytest.raises(ValueError, match="leaves the scan"):
        loop_step.step_response(phase, shift, zero, zero, 40 / 360, N, 6)


def test_tracking_fraction_and_compare():
    # one packet of I_cp / 8 for 1 ns on 82 pF, through 847 MHz/V, at 2.4 GHz
    assert loop_step.tracking_fraction(847e6, 2.4e9) == pytest.approx(3.75e-15 / 82e-12 * 847e6 / 2.4e9, rel=1e-9)
    assert loop_step.compare([0, -0.05, -0.01], [0, -0.05, 0.0], 0.05) == pytest.approx(20.0)
    assert loop_step.compare([0, -0.05, 0.0], [0, -0.05, -0.01], 0.05) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        loop_step.compare([0, 1], [0, 1, 2], 0.05)
