"""Tests of the loop bench's settling-run measures on synthetic runs with known answers."""

import numpy as np
import pytest

from benches import loop_ring, loop_settle

F_REF = 150e6
N = 16
TARGET = N * F_REF
VDD = 1.2
STEP_PPM = 9.0
IGNORED = 4
CURVE = {"v0": 0.65, "f0": TARGET, "k1": 776e6, "k2": -2e8, "low": 0.6, "high": 0.75}
WINDOW = (0.1, 0.45)


def pulse_train(t, starts, width, high=VDD, edge=20e-12):
    """Trapezoid pulses of `width` at half height, starting at each of starts."""
    v = np.zeros_like(t)
    for start in starts:
        rise = np.clip((t - start) / edge, 0, 1)
        fall = np.clip((t - start - width) / edge, 0, 1)
        v += high * (rise - fall)
    return v


def settle_run(pump=1, sampler=1, start_ppm=150.0, beat_ppm=0.0, cycles=36, seed=3, turn_ppm=0.0, early_first=0,
               stuck=None, outside=(), pattern=None):
    """A settling run whose tracking moves the free-running error by STEP_PPM a decision.

    pump = 1 moves towards the sampler's turn, -1 away from it, 0 not at all; sampler = -1
    gives the opposite decision, stuck = +1 or -1 one decision always. The sampler turns
    turn_ppm from the rest point, and its first early_first decisions read early whatever the
    error, as a start transient's would; pattern gives every decision (+1 or -1) instead. beat_ppm detunes the ring from the reference, so
    that its phase is not held. The ring model marks the pulses of the cycles in `outside`
    as outside the kicks window."""
    rng = np.random.default_rng(seed)
    first = 2e-9
    stop = first + (cycles + 0.5) / F_REF
    t = np.arange(0.0, stop, 8e-12)
    t[1:-1] += rng.uniform(-1e-12, 1e-12, t.size - 2)
    pulses = first + np.arange(cycles + 1) / F_REF
    error = [start_ppm]
    decided = []
    for k in range(cycles + 1):
        d = sampler * (1 if error[-1] > turn_ppm else -1)
        if k < early_first:
            d = 1
        if stuck is not None:
            d = stuck
        if pattern is not None:
            d = pattern[k]
        decided.append(d)
        error.append(error[-1] - pump * d * STEP_PPM)
    error = np.array(error[:-1])
    vctl_points = np.array([loop_ring.vctl_for(CURVE, TARGET * (1 + e * 1e-6)) for e in error])
    # vctl moves 1 ns after each pulse, as the tracking pulse lands
    vctl = np.full_like(t, vctl_points[0])
    for k in range(1, cycles + 1):
        vctl[t >= pulses[k - 1] + 1e-9] = vctl_points[k]

    phase = TARGET * (1 + beat_ppm * 1e-6) * t + 0.2 - (TARGET * first) % 1.0
    s0 = 0.2 * np.sin(2 * np.pi * phase)
    s2 = 0.2 * np.sin(2 * np.pi * (phase - 0.25))
    early = pulse_train(t, [p + 0.4e-9 for p, d in zip(pulses, decided) if d > 0], 1e-9)
    late = pulse_train(t, [p + 0.4e-9 for p, d in zip(pulses, decided) if d < 0], 1e-9)
    width = 78e-12
    inj = pulse_train(t, pulses - width / 2 - 10e-12, width)
    clock = pulse_train(t, pulses + 40e-12, 300e-12)
    # the model's held phase and its window mark, each changing only when a pulse starts
    held = np.full_like(t, 0.2)
    mark = np.ones_like(t)
    for k in outside:
        during = (t >= pulses[k] - 0.2e-9) & (t < pulses[k] + 0.5e-9)
        held[during] = 0.7
        mark[during] = 0.0
    return {
        "time": t, "v(s0p)": 2.3 + s0 / 2, "v(s0n)": 2.3 - s0 / 2, "v(s2p)": 2.3 + s2 / 2,
        "v(s2n)": 2.3 - s2 / 2, "v(inj_p)": inj, "v(samp_clk)": clock, "v(vctl)": vctl,
        "v(vc1)": vctl, "v(early)": early, "v(late)": late, "v(xmodel.phase)": held, "v(xmodel.inside)": mark,
    }


def analyse(data, ignored=IGNORED):
    return loop_settle.analyse_settle(data, CURVE, N, TARGET, VDD, WINDOW, ignored)


def test_working_tracking_locks():
    figures = analyse(settle_run())
    assert figures["locked"] == 1 and figures["reasons"] == []
    assert figures["phase_settled"] == 1 and figures["crossed_rest"] == 1 and figures["both_signs"] == 1
    assert figures["start_ppm"] == pytest.approx(150.0, abs=0.5)
    # 150 ppm in 9 ppm steps: 17 early decisions, then one late and early in turn
    assert figures["early"] == 17 + 10
    assert figures["late"] == 10
    assert figures["sign_changes"] == 20
    assert figures["counted_early"] == 13 + 10 and figures["counted_late"] == 10
    assert figures["ignored_cycles"] == IGNORED
    assert figures["tracking_step_ppm"] == pytest.approx(STEP_PPM, rel=0.1)
    assert abs(figures["end_ppm"]) <= STEP_PPM
    assert figures["pulses_outside_window"] == 0


def test_working_tracking_locks_from_the_slow_side():
    figures = analyse(settle_run(start_ppm=-150.0))
    assert figures["locked"] == 1
    assert figures["late"] > figures["early"]
    assert figures["start_ppm"] == pytest.approx(-150.0, abs=0.5)
    assert figures["tracking_step_ppm"] == pytest.approx(STEP_PPM, rel=0.1)


@pytest.mark.parametrize("start_ppm, turn_ppm", [(150.0, 40.0), (-150.0, -40.0)])
def test_a_run_that_stops_short_of_the_rest_point_is_not_lock(start_ppm, turn_ppm):
    # the sampler turns 40 ppm on the start's side: the run dithers there with its phase held
    figures = analyse(settle_run(start_ppm=start_ppm, turn_ppm=turn_ppm))
    assert figures["phase_settled"] == 1 and figures["both_signs"] == 1
    assert figures["crossed_rest"] == 0
    assert figures["locked"] == 0
    assert np.sign(figures["vc1_end_ppm"]) == np.sign(start_ppm)
    assert abs(figures["vc1_end_ppm"]) > STEP_PPM
    assert len(figures["reasons"]) == 1 and "rest point" in figures["reasons"][0]


@pytest.mark.parametrize("start_ppm, turn_ppm", [(150.0, -40.0), (-150.0, 40.0)])
def test_a_run_that_crosses_the_rest_point_to_a_turn_beyond_it_locks(start_ppm, turn_ppm):
    figures = analyse(settle_run(start_ppm=start_ppm, turn_ppm=turn_ppm))
    assert np.sign(figures["vc1_end_ppm"]) == -np.sign(start_ppm)
    assert figures["crossed_rest"] == 1
    assert figures["locked"] == 1


@pytest.mark.parametrize("start_ppm", [120.0, -120.0])
def test_a_run_that_crosses_and_swings_back_locks(start_ppm):
    # as the bench's run from above the rest point at tt: 17 decisions one way and 14 back,
    # which end on the start's side
    sign = 1 if start_ppm > 0 else -1
    pattern = [sign] * 17 + [-sign] * 14
    figures = analyse(settle_run(start_ppm=start_ppm, cycles=30, pattern=pattern))
    assert figures["vc1_nearest_ppm"] == pytest.approx(start_ppm - sign * 17 * STEP_PPM, abs=0.5)
    assert np.sign(figures["vc1_end_ppm"]) == sign and abs(figures["vc1_end_ppm"]) > STEP_PPM
    assert figures["tracking_step_ppm"] == pytest.approx(STEP_PPM, rel=1e-3)
    assert figures["crossed_rest"] == 1 and figures["both_signs"] == 1
    assert figures["locked"] == 1
    # the same run whose decisions turn before the ignored cycles end has one sign left
    assert analyse(settle_run(start_ppm=start_ppm, cycles=30, pattern=pattern), ignored=18)["locked"] == 0


@pytest.mark.parametrize("start_ppm", [150.0, -150.0])
def test_decisions_of_one_sign_only_are_not_lock(start_ppm):
    # a sampler stuck on the decision that the start wants drives the error through the
    # rest point and on, so the error crosses but the decisions never turn
    stuck = 1 if start_ppm > 0 else -1
    figures = analyse(settle_run(start_ppm=start_ppm, stuck=stuck))
    assert figures["crossed_rest"] == 1
    assert figures["both_signs"] == 0
    assert figures["counted_early" if stuck > 0 else "counted_late"] == 37 - IGNORED
    assert figures["tracking_step_ppm"] == pytest.approx(STEP_PPM, rel=1e-3)
    assert figures["locked"] == 0
    assert any("decisions" in reason for reason in figures["reasons"])


def test_sign_changes_inside_the_ignored_cycles_do_not_count():
    # two early decisions from the start transient, then late from a run below the rest point
    # whose sampler turns beyond its reach
    figures = analyse(settle_run(start_ppm=-150.0, turn_ppm=400.0, early_first=2))
    assert figures["sign_changes"] == 1
    assert figures["counted_early"] == 0 and figures["counted_late"] == 37 - IGNORED
    assert figures["both_signs"] == 0
    assert figures["locked"] == 0


def test_reversed_pump_is_not_lock():
    figures = analyse(settle_run(pump=-1))
    assert figures["phase_settled"] == 1
    assert figures["error_shrunk"] == 0
    assert figures["sign_changes"] == 0
    assert figures["crossed_rest"] == 0 and figures["both_signs"] == 0
    assert figures["tracking_step_ppm"] == pytest.approx(-STEP_PPM, rel=0.1)
    assert figures["locked"] == 0
    assert figures["end_ppm"] > 150.0 + 30 * STEP_PPM


def test_reversed_sampler_is_not_lock():
    figures = analyse(settle_run(sampler=-1, start_ppm=-150.0))
    assert figures["locked"] == 0
    assert figures["error_shrunk"] == 0
    assert figures["crossed_rest"] == 0


def test_dead_pump_is_not_lock():
    figures = analyse(settle_run(pump=0))
    assert figures["error_shrunk"] == 0
    assert figures["sign_changes"] == 0
    assert figures["tracking_step_ppm"] == pytest.approx(0.0, abs=1e-6)
    assert figures["crossed_rest"] == 0
    assert figures["locked"] == 0
    assert figures["end_ppm"] == pytest.approx(figures["start_ppm"])


def test_a_ring_whose_phase_drifts_is_not_lock():
    figures = analyse(settle_run(beat_ppm=40.0))
    assert figures["phase_settled"] == 0
    assert figures["locked"] == 0
    assert any("phase" in reason for reason in figures["reasons"])


@pytest.mark.parametrize("cycles", [(3,), (35,), (0, 20)])
def test_a_pulse_outside_the_kicks_window_is_not_lock(cycles):
    figures = analyse(settle_run(outside=cycles))
    assert figures["pulses_outside_window"] == len(cycles)
    assert figures["phase_settled"] == 1 and figures["crossed_rest"] == 1 and figures["both_signs"] == 1
    assert figures["locked"] == 0
    assert len(figures["reasons"]) == 1
    assert f"in cycle {cycles[0]} at 252.0 degrees" in figures["reasons"][0]


def test_lock_phase_and_sampling_instant():
    figures = analyse(settle_run())
    # the ring's phase is 0.2 cycles at every pulse centre, and samp_clk rises 50 ps later
    assert figures["lock_phase_deg"] == pytest.approx(72.0, abs=0.5)
    assert figures["clock_phase_deg"] == pytest.approx(72.0 + 360 * TARGET * 50e-12, abs=0.5)


def test_missing_or_garbled_input_fails():
    data = settle_run(cycles=24)
    for name in ("v(early)", "v(xmodel.inside)", "v(xmodel.phase)", "v(vc1)"):
        with pytest.raises(KeyError):
            analyse({k: v for k, v in data.items() if k != name})
    for name, value in (("v(inj_p)", 0.0), ("v(s2p)", np.nan), ("v(xmodel.inside)", np.nan),
                        ("v(xmodel.inside)", 0.5 * VDD), ("v(xmodel.phase)", np.nan)):
        garbled = dict(data)
        garbled[name] = np.full_like(data["time"], value)
        with pytest.raises(ValueError):
            analyse(garbled)
    # a run as short as the ignored cycles leaves no decision to count
    with pytest.raises(ValueError):
        analyse(settle_run(cycles=IGNORED))
    garbled = dict(data, **{"v(vc1)": np.full_like(data["time"], np.nan)})
    with pytest.raises(ValueError):
        analyse(garbled)


@pytest.mark.parametrize("errors, step, crossed", [
    ([120.0, 60.0, -3.0], 9.0, True), ([-120.0, -60.0, 3.0], 9.0, True),
    ([120.0, 8.0, 30.0], 9.0, True), ([-120.0, -8.0, -30.0], 9.0, True),
    ([120.0, 10.0, 30.0], 9.0, False), ([-120.0, -10.0, -30.0], 9.0, False),
    # crossed and back
    ([120.0, -80.0, 82.0], 9.0, True), ([-120.0, 80.0, -82.0], 9.0, True),
    ([120.0, 8.0], 0.0, False), ([120.0, 8.0], -9.0, False), ([120.0, 8.0], float("nan"), False),
    ([120.0, -30.0], float("nan"), True), ([120.0, 120.0, 120.0], 0.0, False),
])
def test_crossing_of_the_rest_point(errors, step, crossed):
    assert loop_settle.crossed_rest(errors, step) is crossed


@pytest.mark.parametrize("errors", [[120.0], [0.0, 5.0], [120.0, float("nan")], []])
def test_crossing_refuses_a_missing_error(errors):
    with pytest.raises(ValueError):
        loop_settle.crossed_rest(errors, 9.0)


def test_tracking_step_is_fitted_against_the_summed_decisions():
    decided = np.array([1, 1, 1, -1, 1, -1, -1, 1])
    made = np.concatenate(([0], np.cumsum(decided[:-1])))
    assert loop_settle.tracking_step(120.0 - 9.0 * made, decided) == pytest.approx(9.0)
    assert loop_settle.tracking_step(120.0 + 12.0 * made, decided) == pytest.approx(-12.0)
    assert loop_settle.tracking_step(np.full(8, 120.0), decided) == pytest.approx(0.0)
    assert np.isnan(loop_settle.tracking_step(np.full(8, 120.0), np.zeros(8, dtype=int)))


def test_ignored_cycles_cover_the_pull_in_of_the_start_phase():
    from benches.loop_kicks import window_point
    from model.correction import Correction

    beta = 0.76
    curve = Correction.sine(beta / (2 * np.pi), zero_phase=0.225)
    window = (0.1, 0.5)
    delta_start, delta_rest = 120e-6, -430e-6
    start = window_point(delta_start, curve, N, window)[0]
    rest = window_point(delta_rest, curve, N, window)[0]
    # near the zero the error shrinks by 1 - beta a cycle; count until it is under half the
    # distance between the two fixed points
    offset = abs(rest - start)
    path = [0.2]
    while path[-1] > offset / 2:
        path.append(path[-1] * (1 - beta))
    found = loop_settle.ignored_cycles(curve, N, delta_start, delta_rest, start + 0.2, window, 30)
    assert abs(found - (len(path) - 1)) <= 1
    assert 3 <= found <= 6
    # a larger start error takes longer, a weaker curve far longer
    assert loop_settle.ignored_cycles(curve, N, delta_start, delta_rest, start + 0.3, window, 30) >= found
    weak = Correction.sine(0.1 / (2 * np.pi), zero_phase=0.225)
    assert loop_settle.ignored_cycles(weak, N, 20e-6, -20e-6, 0.4, (0.1, 0.5), 30) == 31
    with pytest.raises(ValueError):
        loop_settle.ignored_cycles(curve, N, delta_start, delta_rest, start + 0.2, (0.6, 0.9), 30)


@pytest.mark.parametrize("plus, minus, rest_ppm, side", [
    (0.0071, 0.0194, 0.0, 1), (0.0194, 0.0071, 0.0, -1),
    # a rest point 800 ppm fast sits 800 ppm nearer the minus edge
    (0.0070, 0.0080, 0.0, 1), (0.0070, 0.0080, 800.0, -1), (0.0080, 0.0070, -800.0, 1),
])
def test_the_nearer_edge_picks_the_side(plus, minus, rest_ppm, side):
    found, to_plus, to_minus = loop_settle.nearer_side(TARGET * (1 + rest_ppm * 1e-6), TARGET, minus, plus)
    assert found == side
    at = 1 / (1 + rest_ppm * 1e-6) - 1
    assert to_plus == pytest.approx(plus - at) and to_minus == pytest.approx(minus + at)


def test_decisions_read_each_cycle_and_refuse_both_signs():
    t = np.arange(0.0, 40e-9, 10e-12)
    pulses = np.array([1e-9, 11e-9, 21e-9, 31e-9])
    early = pulse_train(t, [1.5e-9, 31.5e-9], 1e-9)
    late = pulse_train(t, [11.5e-9], 1e-9)
    assert list(loop_settle.decisions(t, early, late, pulses, VDD)) == [1, -1, 0, 1]
    assert loop_settle.sign_changes(np.array([1, -1, 0, 1])) == 2
    assert loop_settle.sign_changes(np.array([1, 1, 0, 1])) == 0
    both = pulse_train(t, [1.5e-9, 13e-9], 1e-9)
    with pytest.raises(ValueError):
        loop_settle.decisions(t, both, late, pulses, VDD)


def test_stage_at_names_the_nearest_crossing():
    assert loop_settle.stage_at(0.0)[0] == "s0 rise"
    name, distance = loop_settle.stage_at(0.26)
    assert name == "s2 rise" and distance == pytest.approx(0.01)
    name, distance = loop_settle.stage_at(0.74)
    assert name == "s2 fall" and distance == pytest.approx(-0.01)
    name, distance = loop_settle.stage_at(0.9)
    assert name == "s3 fall" and distance == pytest.approx(0.025)


def test_reference_edges_and_the_step():
    text = loop_settle.reference_pwl(1.2, 4e-9, 5, step_after=2, step=11.6e-12)
    values = [float(x) for x in text[text.index("(") + 1:-1].split()]
    times = values[0::2]
    rises = times[1::4]
    assert rises[:3] == pytest.approx([4e-9, 4e-9 + 1 / F_REF, 4e-9 + 2 / F_REF])
    assert rises[3] - (4e-9 + 3 / F_REF) == pytest.approx(11.6e-12, abs=1e-15)
    assert len(rises) == 6
