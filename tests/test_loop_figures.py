import numpy as np
import pytest

from benches import loop_figures as lf

VDD = 1.2
F_REF = 150e6
N = 16
T = 1 / (N * F_REF)


def square(t, edges_up, edges_down, edge=20e-12):
    """A 0 to VDD signal with linear edges of `edge` at the given instants."""
    v = np.zeros_like(t)
    for up, down in zip(edges_up, edges_down):
        v += VDD * np.clip((t - up) / edge + 0.5, 0, 1) - VDD * np.clip((t - down) / edge + 0.5, 0, 1)
    return v


def test_pulse_centres_and_widths():
    t = np.arange(0, 30e-9, 1e-12)
    ups = np.array([2e-9, 8.667e-9, 15.333e-9])
    v = square(t, ups, ups + 220e-12)
    centres, widths = lf.pulse_centres(t, v, VDD)
    assert centres == pytest.approx(ups + 110e-12, abs=1e-13)
    assert widths == pytest.approx(np.full(3, 220e-12), abs=1e-13)
    with pytest.raises(ValueError):
        lf.pulse_centres(t, np.zeros_like(t), VDD)


def test_decisions_bins_each_cycle():
    t = np.arange(0, 40e-9, 5e-12)
    bounds = np.array([1e-9, 8e-9, 15e-9, 22e-9, 29e-9])
    early = square(t, [2e-9, 23e-9], [3e-9, 24e-9])
    late = square(t, [9e-9], [10e-9])
    assert list(lf.decisions(t, early, late, bounds, VDD)) == [1, -1, 0, 1]
    # what follows the last bound is not read
    assert list(lf.decisions(t, early + square(t, [31e-9, 33e-9], [32e-9, 34e-9]), late, bounds, VDD)) == [1, -1, 0, 1]
    with pytest.raises(ValueError):
        lf.decisions(t, early, square(t, [2.2e-9], [2.5e-9]), bounds, VDD)
    with pytest.raises(ValueError):
        lf.decisions(t, early, late, bounds[:1], VDD)


def test_pump_agreement_signs():
    steps = np.array([-2e-5, 2e-5, 1e-6, 2e-5])
    decided = np.array([1, -1, -1, 1])
    # an early decision must lower vc1; a step under the least counts against
    assert lf.pump_agreement(steps, decided) == (2, 4)
    assert lf.pump_agreement(-steps, -decided) == (2, 4)
    assert lf.pump_agreement(steps, np.array([0, 0, 0, 0])) == (0, 0)
    with pytest.raises(ValueError):
        lf.pump_agreement(steps[:3], decided)


def test_vc1_steps():
    t = np.linspace(0, 10e-9, 101)
    assert lf.vc1_steps(t, 0.6 + 1e6 * t * 1e-3, [1e-9, 3e-9, 7e-9]) == pytest.approx([2e-6, 4e-6])
    with pytest.raises(ValueError):
        lf.vc1_steps(t, np.full_like(t, np.nan), [1e-9, 2e-9])


def test_stage_lead_reads_a_quarter_cycle():
    t = np.arange(0, 10e-9, 1e-12)
    s0 = np.sin(2 * np.pi * t / T)
    for lag in (0.25, 0.20):
        s2 = np.sin(2 * np.pi * (t / T - lag))
        assert lf.stage_lead(t, s0, s2, 1e-9, 9e-9) == pytest.approx(lag, abs=2e-3)
    with pytest.raises(ValueError):
        lf.stage_lead(t, s0, np.zeros_like(t), 1e-9, 9e-9)


def test_settled_spread_and_growth():
    flat = 0.1 + np.full(21, 0.0)
    assert lf.settled(flat, 21)["settled"]
    wide = 0.1 + np.linspace(0, 3 / 360, 21)
    found = lf.settled(wide, 21)
    assert not found["settled"] and found["spread_deg"] == pytest.approx(3.0)
    growing = 0.1 + np.concatenate((np.zeros(11), [0, 0.5, -0.5, 0.7, -0.7, 0.8, -0.8, 0.9, -0.9, 0.9])) / 360
    assert not lf.settled(growing, 21)["settled"]
    shrinking = growing[::-1]
    assert lf.settled(shrinking, 21)["settled"]
    with pytest.raises(ValueError):
        lf.settled(flat[:10], 21)


def test_crossing_cycle_from_either_side():
    rising = np.array([0.55, 0.56, 0.57, 0.58])
    assert lf.crossing_cycle(rising, 0.565, -1) == 2
    assert lf.crossing_cycle(rising[::-1], 0.565, 1) == 2
    assert lf.crossing_cycle(rising, 0.6, -1) is None
    with pytest.raises(ValueError):
        lf.crossing_cycle(rising, 0.565, 0)


def test_one_way_then_both():
    decided = np.array([-1, 1, -1, -1, -1, -1, 1, -1, 1])
    assert lf.one_way(decided, 2, 5, -1) == (True, True, 1)
    assert lf.one_way(decided, 2, 6, 1) == (False, True, 1)
    assert lf.one_way(decided, 1, 5, -1) == (False, True, 1)
    assert lf.one_way(np.array([-1, -1, -1, -1, -1]), 1, 2, -1) == (True, False, None)
    assert lf.one_way(np.array([-1, -1, -1, -1]), 1, None, -1) == (True, False, None)
    late_turn = np.array([-1] * 20 + [1, -1, 1])
    assert lf.one_way(late_turn, 4, 3, -1) == (True, True, 17)


def test_frequency_error_of_a_fast_phase():
    for ppm in (100.0, -250.0):
        edges = np.arange(0, 700) * T / (1 + ppm * 1e-6)
        found = lf.frequency_error_ppm(edges, 1e-9, 1e-9 + 40 / F_REF, N, 40)
        assert found == pytest.approx(ppm, abs=1.0)
    with pytest.raises(ValueError):
        lf.frequency_error_ppm(np.arange(10) * T, 0.0, 40 / F_REF, N, 40)


def phase_edges(skews):
    return [np.arange(0, 400) * T + k * T / 8 + skews.get(k, 0.0) for k in range(8)]


def test_spacing_error_takes_the_worst_pair_in_either_order():
    edges = phase_edges({3: 2e-12, 6: -4e-12})
    worst, where = lf.spacing_errors(edges, 1e-9, 100 * T, T)
    assert worst == pytest.approx(-4e-12 - 0.0, abs=1e-15) or abs(worst) == pytest.approx(4e-12, abs=1e-15)
    assert where[0] in (5, 6)
    edges = phase_edges({3: -4e-12, 6: 2e-12})
    worst, where = lf.spacing_errors(edges, 1e-9, 100 * T, T)
    assert abs(worst) == pytest.approx(4e-12, abs=1e-15) and where[0] in (2, 3)
    # the injected stage's edge in one cycle of sixteen
    edges = phase_edges({})
    edges[0] = edges[0].copy()
    edges[0][50] += 6e-12
    assert abs(lf.spacing_errors(edges, 1e-9, 100 * T, T)[0]) == pytest.approx(6e-12, abs=1e-15)
    with pytest.raises(ValueError):
        lf.spacing_errors(edges[:7], 1e-9, 100 * T, T)


def test_duty_cycle_known_share():
    rises = np.arange(0, 400) * T
    for share in (0.48, 0.53):
        assert lf.duty_cycle(rises, rises + share * T, 1e-9, 320) == pytest.approx(share, abs=1e-9)
    missing = np.delete(rises + 0.5 * T, 60)
    with pytest.raises(ValueError):
        lf.duty_cycle(rises, missing, 1e-9, 320)
    with pytest.raises(ValueError):
        lf.duty_cycle(rises[:100], rises[:100] + 0.5 * T, 1e-9, 320)


def test_spur_of_a_known_modulation():
    k = np.arange(4 * N + 5)
    for amplitude in (0.2e-12, 0.4e-12):
        edges = k * T + amplitude * np.sin(2 * np.pi * k / N + 0.3)
        expected = 20 * np.log10(np.pi * amplitude / T)
        assert lf.spur_dbc(edges, N, 4) == pytest.approx(expected, abs=0.05)
    # a factor of two in amplitude is 6 dB
    assert lf.spur_dbc(k * T + 0.4e-12 * np.cos(2 * np.pi * k / N), N, 4) - \
        lf.spur_dbc(k * T + 0.2e-12 * np.cos(2 * np.pi * k / N), N, 4) == pytest.approx(6.02, abs=0.01)
    # a frequency offset alone is no spur, nor is a tone at twice the reference
    assert lf.spur_dbc(k * T * (1 + 1e-4), N, 4) < -200
    assert lf.spur_dbc(k * T + 0.4e-12 * np.sin(4 * np.pi * k / N), N, 4) < 20 * np.log10(np.pi * 0.4e-12 / T) - 25
    with pytest.raises(ValueError):
        lf.spur_dbc(k[:40] * T, N, 4)
    with pytest.raises(ValueError):
        lf.spur_dbc(np.full(80, np.nan), N, 4)


def test_between_pulses_frequency():
    t = np.arange(0, 30e-9, 1e-12)
    f = 2.4e9 * (1 + 500e-6)
    s2 = np.sin(2 * np.pi * f * t)
    pulses = 2e-9 + np.arange(4) / F_REF
    assert lf.between_pulses(t, s2, pulses) == pytest.approx(f, rel=2e-6)
    with pytest.raises(ValueError):
        lf.between_pulses(t, np.sin(2 * np.pi * 0.1e9 * t), pulses)
