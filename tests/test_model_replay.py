import numpy as np
import pytest

from benches import model_replay

T = 1 / 2.4e9


def ring(offsets, step=0.2e-12):
    """A ring whose k-th rising crossing lies offsets[k] after 1 ns + k T, its phase linear between crossings."""
    edges = np.arange(len(offsets)) * T + np.asarray(offsets) + 1e-9
    t = np.arange(edges[0] - T / 2, edges[-1] + T / 2, step)
    knots = np.concatenate(([edges[0] - T], edges, [edges[-1] + T]))
    phase = np.interp(t, knots, np.arange(-1, len(offsets) + 1))
    return t, np.sin(2 * np.pi * phase)


def test_frequency_resolution_of_alternating_periods():
    delta = 2e-15
    offsets = delta * (np.arange(21) % 2)
    t, v = ring(offsets)
    # periods alternate T + delta and T - delta, so their standard deviation is delta
    span = 20 * T
    expected = (20 / span) * delta * np.sqrt(20 / 19) / span
    assert model_replay.frequency_resolution(t, v, 0.9e-9) == pytest.approx(expected, rel=0.05)
    doubled = model_replay.frequency_resolution(*ring(2 * offsets), 0.9e-9)
    assert doubled == pytest.approx(2 * expected, rel=0.05)


def test_frequency_resolution_refuses_a_short_ring():
    t, v = ring(np.zeros(3))
    with pytest.raises(ValueError, match="periods"):
        model_replay.frequency_resolution(t, v, 0.9e-9)


def test_kick_resolution_of_alternating_periods():
    delta = 2e-15
    t, v = ring(delta * (np.arange(21) % 2))
    expected = delta * np.sqrt(20 / 19) / T / np.sqrt(3)
    assert model_replay.kick_resolution(t, v, 0.9e-9, 3) == pytest.approx(expected, rel=0.05)
    assert model_replay.kick_resolution(t, v, 0.9e-9, 12) == pytest.approx(expected / 2, rel=0.05)
    with pytest.raises(ValueError, match="periods"):
        model_replay.kick_resolution(*ring(np.zeros(3)), 0.9e-9, 3)


def spread_inputs(h):
    phases = np.linspace(0, 1, h.size, endpoint=False)
    isf = {"phase": phases, "isf": h, "bias_phase": np.linspace(0, 1, 16, endpoint=False), "frequency": 2.4e9,
           "bias": {"s0p": np.full(16, 2.4), "s0n": np.full(16, 2.1)}}
    f = np.logspace(3, 10, 36)
    stage = (f, np.full(16, 1e-22), np.zeros((16, f.size)))
    supplies = {"nominal": 2.4e9, "vcc": 2.4e9 * (1 + 2e-4), "vdd": 2.4e9 * (1 - 1e-4)}
    return isf, stage, supplies


def test_isf_spread_of_one_ruling_kick():
    h = np.full(24, 1e11)
    h[5] = 3e12
    isf, stage, supplies = spread_inputs(h)
    spread = model_replay.isf_spread(isf, stage, supplies, 0.9, 1e10, draws=60)
    assert spread["isf_max_cycles_per_fc"] == pytest.approx(1e-5, rel=0.2)
    # the same seed draws the same errors, so a doubled kick error doubles every spread
    few = model_replay.isf_spread(isf, stage, supplies, 0.9, 1e10, draws=4)
    doubled = model_replay.isf_spread(isf, stage, supplies, 0.9, 2e10, draws=4)
    assert doubled["rj_ring_white_ps"] == pytest.approx(2 * few["rj_ring_white_ps"], rel=0.02)
    assert model_replay.isf_spread(isf, stage, supplies, 0.9, 0.0, draws=3)["rj_ring_ps"] < 1e-12 * few["rj_ring_ps"]
