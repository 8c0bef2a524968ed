"""Tests of the bias bench's measurements."""

import numpy as np
import pytest

from benches import bias
from benches.spice import SimulationError


def exponential(tau, start=0.5e-6, final=50e-6, stop=3e-6, step=1e-9):
    time = np.arange(0, stop, step)
    values = np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, values


def test_settling_of_an_exponential():
    time, values = exponential(20e-9)
    delay, final = bias.settling(time, values, 0.5e-6, 2.9e-6)
    assert final == pytest.approx(50e-6, rel=1e-6)
    assert delay == pytest.approx(20e-9 * np.log(100), abs=2e-9)


def test_settling_tells_time_constants_apart():
    time, fast = exponential(20e-9)
    _, slow = exponential(40e-9)
    fast_delay, _ = bias.settling(time, fast, 0.5e-6, 2.9e-6)
    slow_delay, _ = bias.settling(time, slow, 0.5e-6, 2.9e-6)
    assert slow_delay == pytest.approx(2 * fast_delay, rel=0.05)


def test_settling_sees_a_late_glitch():
    time, values = exponential(20e-9)
    values[np.searchsorted(time, 1.5e-6)] *= 1.05
    delay, _ = bias.settling(time, values, 0.5e-6, 2.9e-6)
    assert delay == pytest.approx(1.0e-6, abs=2e-9)


def test_settling_without_current_fails():
    time = np.arange(0, 3e-6, 1e-9)
    with pytest.raises(SimulationError):
        bias.settling(time, np.zeros_like(time), 0.5e-6, 2.9e-6)


def test_crossing_of_a_ramp():
    time = np.linspace(0, 1e-6, 101)
    assert bias.crossing(time, 2.5 * time / 1e-6, 1.25) == pytest.approx(0.5e-6)
    assert bias.crossing(time, 2.5 * time / 1e-6, 2.0) == pytest.approx(0.8e-6)


def test_crossing_never_reached_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(SimulationError):
        bias.crossing(time, np.zeros_like(time), 0.6)


def test_pair_mean_removes_step_alternation():
    time = np.arange(0, 1e-6, 2e-9)
    ripple = 0.3e-6 * (-1) ** np.arange(len(time))
    table = bias.pair_mean({"time": time, "i_cp": 10e-6 + ripple})
    assert np.allclose(table["i_cp"], 10e-6, rtol=1e-9)
    assert len(table["time"]) == len(time) - 1
