"""Tests of the lock judges on synthetic ring runs with known answers."""

import numpy as np
import pytest

from benches import judge

F_REF = 150e6
T_REF = 1 / F_REF
N = 16
CYCLES = 40
PULSES = np.arange(1, CYCLES + 2) * T_REF


def sampled(theta_at_pulses, points=50, dip=None):
    """sin(2 pi theta) with theta linear in time between pulses; an optional dip at each pulse.

    theta_at_pulses holds the ring phase at t = 0 and at every pulse; dip(k, theta) gives the
    depth of a 15 ps dip at pulse k, which makes a runt where the stage is high."""
    knots = np.concatenate(([0.0], PULSES))
    t = np.linspace(0.0, PULSES[-1] + 0.5 * T_REF, int(points * N * (CYCLES + 2.5)))
    slope_end = (theta_at_pulses[-1] - theta_at_pulses[-2]) / T_REF
    theta = np.interp(t, knots, theta_at_pulses)
    beyond = t > knots[-1]
    theta[beyond] = theta_at_pulses[-1] + slope_end * (t[beyond] - knots[-1])
    v = np.sin(2 * np.pi * theta)
    if dip is not None:
        for k, pulse in enumerate(PULSES):
            depth = dip(k, np.interp(pulse, knots, theta_at_pulses))
            v -= depth * np.exp(-0.5 * ((t - pulse - 20e-12) / 6e-12) ** 2)
    return t, v


def from_residual(residual, n=N):
    """Ring phase at t = 0 and at the pulses for a residual phase (cycles) per pulse."""
    k = np.arange(1, residual.size + 1)
    theta = n * k + residual
    return np.concatenate(([theta[0] - n], theta))


def lock_residual(phase=0.3, start=0.1):
    return phase + start * 0.6 ** np.arange(CYCLES + 1)


def runt_where_high(k, theta):
    return 1.6 if np.sin(2 * np.pi * theta) > 0.3 else 0.0


# pulse_phase and ring_counts

def test_pulse_phase_and_counts_known_answer():
    t, v = sampled(from_residual(np.full(CYCLES + 1, 0.3)))
    phase = judge.pulse_phase(t, v, PULSES)
    assert phase[0] == pytest.approx(0.3, abs=1e-3)
    assert np.diff(phase) == pytest.approx(np.full(CYCLES, 16.0), abs=1e-3)
    assert np.all(judge.ring_counts(t, v, PULSES) == 16)


def test_counts_follow_a_runt_but_phase_stage_does_not():
    residual = np.full(CYCLES + 1, 0.3)
    s2 = sampled(from_residual(residual))
    s0 = sampled(from_residual(residual), dip=lambda k, theta: 1.6)
    assert np.all(judge.ring_counts(*s2, PULSES) == 16)
    assert np.all(judge.ring_counts(*s0, PULSES) == 17)


# injected_run

def test_true_lock():
    t, v = sampled(from_residual(lock_residual()))
    result = judge.injected_run(t, v, PULSES, N)
    assert result["locked"] and result["kind"] == "lock"
    assert result["spread_deg"] < 0.1
    assert result["phase_deg"] == pytest.approx(108.0, abs=0.5)


def test_true_lock_with_a_runt_on_the_injected_stage():
    residual = lock_residual()
    s2 = sampled(from_residual(residual))
    s0 = sampled(from_residual(residual), dip=runt_where_high)
    assert np.any(judge.ring_counts(*s0, PULSES) != N)
    assert judge.injected_run(*s2, PULSES, N)["kind"] == "lock"
    assert not judge.injected_run(*s0, PULSES, N)["locked"]


def test_spread_just_over_the_limit_is_not_lock():
    k = np.arange(CYCLES + 1)
    t, v = sampled(from_residual(0.3 + 5.0 / 360 * k / CYCLES))
    result = judge.injected_run(t, v, PULSES, N)
    assert not result["locked"] and result["kind"] == "slip"


def test_growing_wobble_is_not_lock():
    k = np.arange(CYCLES + 1)
    t, v = sampled(from_residual(0.3 + 0.9 / 360 * (-1.0) ** k * 1.06 ** (k - CYCLES)))
    result = judge.injected_run(t, v, PULSES, N)
    assert result["spread_deg"] < 2.0
    assert not result["locked"]


def test_period_two_hop():
    k = np.arange(CYCLES + 1)
    t, v = sampled(from_residual(0.3 + 0.1 * (-1.0) ** k))
    result = judge.injected_run(t, v, PULSES, N)
    assert not result["locked"] and result["kind"] == "period2"
    assert result["spread_deg"] == pytest.approx(72.0, abs=2.0)
    assert "f_min" not in result


def test_fractional_31_to_2_with_a_runt():
    k = np.arange(CYCLES + 1)
    residual = 0.3 - 0.5 * k + 0.04 * (-1.0) ** k
    s2 = sampled(from_residual(residual))
    s0 = sampled(from_residual(residual), dip=runt_where_high)
    result = judge.injected_run(*s2, PULSES, N)
    assert result["kind"] == "fractional" and result["orbit"] == (31, 2)
    assert result["coverage"] < 0.6
    assert sorted(set(result["counts"])) == [15, 16]
    # the runt's extra crossing makes the injected stage read as if locked
    assert np.all(judge.ring_counts(*s0, PULSES)[-20:] == 16)


def test_fractional_33_to_2():
    k = np.arange(CYCLES + 1)
    t, v = sampled(from_residual(0.3 + 0.5 * k))
    result = judge.injected_run(t, v, PULSES, N)
    assert result["kind"] == "fractional" and result["orbit"] == (33, 2)


def beat_residual(detune, strength):
    residual = [0.0]
    for _ in range(CYCLES):
        residual.append(residual[-1] + detune - strength * np.sin(2 * np.pi * residual[-1]))
    return np.array(residual)


@pytest.mark.parametrize("sign", [1, -1])
def test_beat_covers_the_circle_with_its_extremes(sign):
    detune, strength = sign * 0.1, 0.06
    t, v = sampled(from_residual(beat_residual(detune, strength)))
    result = judge.injected_run(t, v, PULSES, N)
    assert result["kind"] == "beat" and not result["locked"]
    assert result["coverage"] > 0.8
    assert result["extremes"] == "reference-cycle means"
    assert result["f_max"] / F_REF == pytest.approx(N + detune + strength, abs=0.01)
    assert result["f_min"] / F_REF == pytest.approx(N + detune - strength, abs=0.01)


def test_beat_with_large_steps_through_a_deep_correction():
    detune, strength = -0.3, 0.22
    residual = [0.0]
    for _ in range(CYCLES):
        phase = residual[-1] % 1.0
        residual.append(residual[-1] + detune + strength * np.exp(-((phase - 0.3) / 0.12) ** 2))
    t, v = sampled(from_residual(np.array(residual)))
    result = judge.injected_run(t, v, PULSES, N)
    assert result["kind"] == "beat"
    assert 0.5 < result["coverage"] < 0.8
    # one sample a reference cycle can fall short of the peak, never beyond it
    assert N + detune + 0.5 * strength < result["f_max"] / F_REF < N + detune + strength + 0.005
    assert result["f_min"] / F_REF == pytest.approx(N + detune, abs=0.01)


def test_slip_that_turns_back_is_not_a_beat():
    k = np.arange(CYCLES + 1)
    t, v = sampled(from_residual(0.07 * k + 0.3 * np.sin(0.9 * k)))
    result = judge.injected_run(t, v, PULSES, N)
    assert result["kind"] == "slip" and "f_min" not in result


def test_bottleneck_creep_inside_the_spread_is_not_lock():
    # 0.07 degrees a cycle through a bottleneck, 1.4 degrees over the judged cycles
    k = np.arange(CYCLES + 1)
    t, v = sampled(from_residual(0.3 + 0.07 / 360 * k))
    result = judge.injected_run(t, v, PULSES, N)
    assert result["spread_deg"] < 2.0
    assert result["drift_deg"] == pytest.approx(0.07, abs=0.002)
    assert not result["locked"] and result["kind"] != "lock"


@pytest.mark.parametrize("sign", [1, -1])
def test_convergence_rule_sits_at_a_hundredth_of_a_degree(sign):
    k = np.arange(CYCLES + 1)
    below = judge.injected_run(*sampled(from_residual(0.3 + sign * 0.009 / 360 * k)), PULSES, N)
    above = judge.injected_run(*sampled(from_residual(0.3 + sign * 0.011 / 360 * k)), PULSES, N)
    assert below["drift_deg"] == pytest.approx(sign * 0.009, abs=2e-4)
    assert above["drift_deg"] == pytest.approx(sign * 0.011, abs=2e-4)
    assert below["locked"] and not above["locked"]


def test_converging_run_passes_the_drift_rule():
    # pulls in at (1 - beta) = 0.8 a cycle from 20 degrees off
    t, v = sampled(from_residual(0.3 - 20 / 360 * 0.8 ** np.arange(CYCLES + 1)))
    result = judge.injected_run(t, v, PULSES, N)
    assert result["locked"] and abs(result["drift_deg"]) < 0.01


def test_drift_limit_garbled_fails():
    t, v = sampled(from_residual(lock_residual()))
    for bad in (0.0, -0.01, float("nan"), "x", None):
        with pytest.raises(ValueError):
            judge.injected_run(t, v, PULSES, N, drift_deg=bad)


# branch_phase and on_branch

@pytest.mark.parametrize("lead", [0.0, 0.3, 0.85])
def test_branch_phase_reads_s0_at_the_pulse_centre(lead):
    residual = np.full(CYCLES + 1, 0.2)
    t, v = sampled(from_residual(residual), points=200)
    # centres 40 ps after the s2 phase of 0.2 cycles
    centres = PULSES + 40e-12
    phase = judge.branch_phase(t, v, centres[:-1], 1 / (N * F_REF), lead)
    assert phase == pytest.approx(np.full(CYCLES, (0.2 + 40e-12 * N * F_REF + lead) % 1.0), abs=1e-3)


def test_branch_phase_ignores_the_crossing_that_the_pulse_moves():
    # each pulse advances s2 by 0.1 cycles over the 60 ps before its centre, where the last
    # crossing before the centre lies, 0.07 cycles (29 ps) before it
    f_ring = N * F_REF
    centres = (np.arange(1, 12) * 16 + 0.07) / f_ring
    t = np.arange(0.0, centres[-1] + 2e-9, 1e-12)
    ramps = np.clip((t[:, None] - centres[None, :] + 60e-12) / 60e-12, 0, 1)
    v = np.sin(2 * np.pi * (f_ring * t + 0.1 * ramps.sum(axis=1)))
    phase = judge.branch_phase(t, v, centres, 1 / f_ring, 0.0)
    expected = (0.07 + 0.1 * np.arange(centres.size)) % 1.0
    assert phase == pytest.approx(expected, abs=1e-3)


def test_branch_phase_refuses_garbled_input():
    t, v = sampled(from_residual(np.full(CYCLES + 1, 0.2)))
    period = 1 / (N * F_REF)
    with pytest.raises(ValueError):
        judge.branch_phase(t, v, [1e-12], period, 0.0)
    with pytest.raises(ValueError):
        judge.branch_phase(t, v, PULSES, -period, 0.0)
    with pytest.raises(ValueError):
        judge.branch_phase(t, v, PULSES, period, float("nan"))
    with pytest.raises(ValueError):
        judge.branch_phase(t, v, None, period, 0.0)


def test_circular_mean_across_one():
    assert judge.circular_mean([0.98, 0.02, 0.0]) == pytest.approx(0.0, abs=1e-9) or \
        judge.circular_mean([0.98, 0.02, 0.0]) == pytest.approx(1.0, abs=1e-9)
    assert judge.circular_mean([0.2, 0.3]) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        judge.circular_mean([])


BRANCH = {"zero": 0.075, "start": 0.9, "end": 0.3}


@pytest.mark.parametrize("phase, inside", [(0.075, True), (0.95, True), (0.29, True), (0.31, False),
                                           (0.85, False), (0.6, False), (0.9, True)])
def test_on_branch_takes_the_arc_through_the_zero(phase, inside):
    assert judge.on_branch(phase, BRANCH) is inside


def test_on_branch_of_a_whole_cycle():
    whole = {"zero": 0.3, "start": 0.5655, "end": 0.5655, "span": 1.0}
    assert all(judge.on_branch(phase, whole) for phase in (0.0, 0.3, 0.5655, 0.9))
    # the span, when given, is the branch's own, in either order of start and end
    part = {"zero": 0.3, "start": 0.1, "end": 0.6, "span": 0.5}
    assert judge.on_branch(0.55, part) and not judge.on_branch(0.65, part)
    with pytest.raises(ValueError):
        judge.on_branch(0.1, {"zero": 0.3, "start": 0.5, "end": 0.5})
    with pytest.raises(ValueError):
        judge.on_branch(0.1, dict(whole, span=1.5))


def test_on_branch_refuses_a_garbled_or_missing_branch():
    with pytest.raises(ValueError):
        judge.on_branch(0.1, None)
    with pytest.raises(ValueError):
        judge.on_branch(0.1, {"zero": 0.1, "start": 0.0})
    with pytest.raises(ValueError):
        judge.on_branch(0.1, {"zero": 0.5, "start": 0.9, "end": 0.3})
    with pytest.raises(ValueError):
        judge.on_branch(0.1, {"zero": "x", "start": 0.9, "end": 0.3})
    with pytest.raises(ValueError):
        judge.on_branch(float("nan"), BRANCH)


def test_runs_too_short_or_garbled_fail():
    t, v = sampled(from_residual(lock_residual()))
    with pytest.raises(ValueError, match="at least 36"):
        judge.injected_run(t, v, PULSES[:30], N)
    with pytest.raises(ValueError):
        judge.injected_run(t, v, PULSES, N, judged=10)
    with pytest.raises(ValueError):
        judge.injected_run(t, v, PULSES, 0)
    with pytest.raises(ValueError):
        judge.injected_run(t, v, None, N)
    with pytest.raises(ValueError):
        judge.injected_run(t, v, PULSES[::-1], N)
    with pytest.raises(ValueError):
        judge.injected_run(t, v[:-5], PULSES, N)
    with pytest.raises(ValueError):
        judge.injected_run(t, np.full_like(v, 0.5), PULSES, N)
    stopped = v.copy()
    stopped[t > PULSES[30]] = 0.5
    with pytest.raises(ValueError, match="do not cover"):
        judge.injected_run(t, stopped, PULSES, N)
    with pytest.raises(ValueError):
        judge.pulse_phase(t, v, ["a", "b"])


# loop_lock

def loop_run(residual_s):
    """Ring phase from a timing error (s, > 0 leads) at every pulse."""
    return sampled(from_residual(residual_s * N * F_REF))


def test_loop_true_lock():
    t, v = loop_run(np.full(CYCLES + 1, 1e-10))
    result = judge.loop_lock(t, v, PULSES, N, F_REF, judged=CYCLES)
    assert result["locked"]
    assert abs(result["slope_ppm"]) < 1 and result["excursion_ps"] < 0.05
    assert np.all(result["counts"] == N)


def test_loop_wander_that_returns_is_not_lock():
    k = np.arange(CYCLES + 1)
    t, v = loop_run(1e-10 + 8e-12 * np.sin(np.pi * k / CYCLES) ** 2)
    result = judge.loop_lock(t, v, PULSES, N, F_REF, judged=CYCLES)
    assert abs(result["worst_mean_ppm"]) < 500
    assert result["excursion_ps"] > 3
    assert not result["locked"]


@pytest.mark.parametrize("ppm", [31.0, -31.0])
def test_loop_slow_drift_is_not_lock(ppm):
    k = np.arange(CYCLES + 1)
    t, v = loop_run(1e-10 + ppm * 1e-6 * k * T_REF)
    result = judge.loop_lock(t, v, PULSES, N, F_REF, judged=CYCLES)
    assert result["slope_ppm"] == pytest.approx(ppm, abs=0.5)
    assert result["worst_mean_ppm"] == pytest.approx(ppm, abs=0.5)
    assert result["drift_ps"] == pytest.approx(abs(ppm) * 1e-6 * CYCLES * T_REF * 1e12, rel=0.02)
    assert not result["locked"]


@pytest.mark.parametrize("first, second", [(300e-6, -700e-6), (-700e-6, 300e-6)])
def test_loop_worst_mean_picks_the_larger_in_either_order(first, second):
    k = np.arange(CYCLES + 1)
    step = np.zeros(CYCLES)
    step[10], step[25] = first, second
    residual_s = 1e-10 + np.concatenate(([0.0], np.cumsum(step))) * T_REF
    t, v = loop_run(residual_s)
    result = judge.loop_lock(t, v, PULSES, N, F_REF, judged=CYCLES)
    assert result["worst_mean_ppm"] == pytest.approx(-700, abs=25)
    assert not result["locked"]


def test_loop_garbled_inputs_fail():
    t, v = loop_run(np.full(CYCLES + 1, 1e-10))
    with pytest.raises(ValueError):
        judge.loop_lock(t, v, PULSES, N, F_REF, judged=CYCLES + 5)
    with pytest.raises(ValueError):
        judge.loop_lock(t, v, PULSES, N, -F_REF, judged=CYCLES)
    with pytest.raises(ValueError):
        judge.loop_lock(t, v, PULSES * 2, N, F_REF, judged=CYCLES)
    with pytest.raises(ValueError):
        judge.loop_lock(None, v, PULSES, N, F_REF, judged=CYCLES)
    with pytest.raises(ValueError):
        judge.loop_lock(t, v, PULSES, 16.0, F_REF, judged=CYCLES)


# runts

def test_runts_counts_each_dip_across_zero():
    residual = np.full(CYCLES + 1, 0.3)
    clean = sampled(from_residual(residual))
    dipped = sampled(from_residual(residual), dip=lambda k, theta: 1.6 if k % 2 == 0 else 0.0)
    assert judge.runts(*clean, PULSES[0], PULSES[-1]) == 0
    assert judge.runts(*dipped, PULSES[0] - 1e-12, PULSES[-1] + T_REF / 4) == 21
    assert judge.runts(*dipped, PULSES[10] - 1e-12, PULSES[20] - 1e-12) == 5


def test_runts_finds_a_shallow_wide_runt():
    residual = np.full(CYCLES + 1, 0.7)
    t, v = sampled(from_residual(residual))
    bump = 1.15 * np.exp(-0.5 * ((t[:, None] - PULSES[None, ::4] - 20e-12) / 25e-12) ** 2).sum(axis=1)
    assert judge.runts(t, v + bump, PULSES[0] - 1e-12, PULSES[-1] + T_REF / 4) == 11
    assert judge.runts(t, v + 0.3 * bump, PULSES[0] - 1e-12, PULSES[-1] + T_REF / 4) == 0


def test_runts_needs_a_running_stage():
    t = np.linspace(0, 1e-8, 1000)
    with pytest.raises(ValueError):
        judge.runts(t, np.full_like(t, 0.4), 0, 1e-8)
    with pytest.raises(ValueError):
        judge.runts(t, None, 0, 1e-8)


# cycle_counts: reference cycles bounded between the ring's edges

RING = N * F_REF
STEP = 10.0 / 360 / RING  # a 10 degree reference step, 11.6 ps
STEP_AFTER = 3
COUNT = 10


def stepped_pulses():
    pulses = 4e-9 + np.arange(COUNT + 1) * T_REF
    pulses[STEP_AFTER + 1:] += STEP
    return pulses


def edges_following(pulses, lead, follow=(0.8, 1.0)):
    """A locked ring's rising edges, lead seconds after each pulse before the step;
    after it the ring takes the step in the shares of follow, one per reference cycle.
    A pulse moves only the edges after it, so the first edge of each cycle keeps the
    shift of the cycle before."""
    def shift(k):
        after = k - STEP_AFTER - 1
        return 0.0 if after < 0 else STEP * follow[min(after, len(follow) - 1)]
    edges = []
    for k in range(-1, COUNT + 2):
        base = 4e-9 + k * T_REF + lead
        moved = np.where(np.arange(N) == 0, shift(k - 1), shift(k))
        edges.extend(base + moved + np.arange(N) / RING)
    return np.array(edges)


def test_cycle_counts_keep_a_locked_ring_whose_edge_sits_at_the_pulse():
    pulses = stepped_pulses()
    edges = edges_following(pulses, lead=3e-12)
    # bounds at the pulses themselves read the step as a gained and a lost cycle
    naive = np.diff(np.searchsorted(edges, pulses, side="right"))
    assert sorted(set(naive.tolist())) == [15, 16, 17]
    assert np.all(judge.cycle_counts(edges, pulses) == N)


def test_cycle_counts_show_a_ring_that_gains_a_cycle():
    pulses = 4e-9 + np.arange(COUNT + 1) * T_REF
    # one ring cycle more over the ten reference cycles, edges starting 3 ps after the first pulse
    period = COUNT * T_REF / (N * COUNT + 1)
    edges = pulses[0] - 2 * period + 3e-12 + np.arange(N * (COUNT + 2)) * period
    counts = judge.cycle_counts(edges, pulses)
    assert counts.sum() == N * COUNT + 1
    assert np.count_nonzero(counts == N + 1) == 1 and np.count_nonzero(counts != N) == 1


def test_cycle_counts_show_a_ring_that_loses_a_cycle():
    pulses = 4e-9 + np.arange(COUNT + 1) * T_REF
    period = COUNT * T_REF / (N * COUNT - 1)
    edges = pulses[0] - 2 * period + 100e-12 + np.arange(N * (COUNT + 2)) * period
    counts = judge.cycle_counts(edges, pulses)
    assert counts.sum() == N * COUNT - 1
    assert np.count_nonzero(counts == N - 1) == 1


@pytest.mark.parametrize("case", ["short", "nan", "unsorted", "uncovered", "pulses_backwards"])
def test_cycle_counts_refuse_bad_input(case):
    pulses = stepped_pulses()
    edges = edges_following(pulses, lead=3e-12)
    if case == "short":
        edges = edges[:2]
    elif case == "nan":
        edges = edges.copy()
        edges[40] = np.nan
    elif case == "unsorted":
        edges = edges[::-1]
    elif case == "uncovered":
        edges = edges[edges < pulses[-1]]
    elif case == "pulses_backwards":
        pulses = pulses[::-1]
    with pytest.raises(ValueError):
        judge.cycle_counts(edges, pulses)


# stopped_run: the slip monitor's verdict, read again from the waveform

CHECKED = 16


def slipping_at(cycle, direction=1, start=0.3):
    """A locked residual that slips by one whole cycle over reference cycle `cycle`, then relocks."""
    residual = np.full(CYCLES + 1, start)
    residual[cycle + 1:] += direction
    return residual


@pytest.mark.parametrize("direction, count", [(1, 17), (-1, 15)])
def test_stopped_run_names_the_first_checked_cycle_without_n(direction, count):
    t, v = sampled(from_residual(slipping_at(20, direction)))
    verdict = judge.stopped_run(t, v, PULSES, N, CHECKED)
    assert not verdict["locked"] and verdict["kind"] == "stopped"
    assert verdict["cycle"] == 20 and verdict["count"] == count


def test_stopped_run_passes_over_a_pull_in_across_the_bound_or_a_slip_in_the_first_cycles():
    # a ring that pulls in across the count's bound, 0.92 to 1.1 cycles, reads N + 1 once and locks
    pull_in = 1.1 - 0.18 * 0.5 ** np.arange(CYCLES + 1)
    t, v = sampled(from_residual(pull_in))
    assert judge.ring_counts(t, v, PULSES)[0] == N + 1
    assert judge.stopped_run(t, v, PULSES, N, CHECKED) is None
    assert judge.injected_run(t, v, PULSES, N)["kind"] == "lock"
    t, v = sampled(from_residual(slipping_at(2)))
    assert judge.ring_counts(t, v, PULSES)[2] == N + 1
    assert judge.stopped_run(t, v, PULSES, N, CHECKED) is None
    assert judge.injected_run(t, v, PULSES, N)["kind"] == "lock"
    # with two slips, the later one inside the checked cycles is the one named
    residual = slipping_at(2) + np.where(np.arange(CYCLES + 1) > 25, 1.0, 0.0)
    t, v = sampled(from_residual(residual))
    assert judge.stopped_run(t, v, PULSES, N, CHECKED)["cycle"] == 25


def test_a_run_that_keeps_n_cycles_but_drifts_is_not_stopped_and_is_judged_in_full():
    k = np.arange(CYCLES + 1)
    t, v = sampled(from_residual(0.3 + 0.3 / 360 * k))
    assert np.all(judge.ring_counts(t, v, PULSES) == N)
    assert judge.stopped_run(t, v, PULSES, N, CHECKED) is None
    verdict = judge.injected_run(t, v, PULSES, N)
    assert not verdict["locked"] and verdict["kind"] == "slip"


def test_stopped_run_refuses_a_run_stopped_before_its_checked_cycles_or_garbled():
    t, v = sampled(from_residual(slipping_at(20)))
    with pytest.raises(ValueError, match="first checked"):
        judge.stopped_run(t, v, PULSES[:10], N, CHECKED)
    with pytest.raises(ValueError):
        judge.stopped_run(t, v, None, N, CHECKED)
    with pytest.raises(ValueError):
        judge.stopped_run(t, v, PULSES, 0, CHECKED)
    with pytest.raises(ValueError):
        judge.stopped_run(t, v, PULSES, N, -1)
    with pytest.raises(ValueError):
        judge.stopped_run(t, np.full_like(v, 0.5), PULSES, N, CHECKED)


# settling_count

@pytest.mark.parametrize("start", [40.0, -40.0])
def test_settling_count_of_a_geometric_pull_in(start):
    # error 40 (1 - 0.3)^k degrees: under 2 degrees from k = 9 on (1.61 degrees)
    k = np.arange(40)
    phase = 0.2 + start / 360 * 0.7 ** k
    assert judge.settling_count(phase, 0.2, 2.0, 16) == 9
    assert judge.settling_count(phase, 0.2, 1.0, 16) == 11
    # twice as fast a pull-in settles in about half the cycles
    assert judge.settling_count(0.2 + start / 360 * 0.49 ** k, 0.2, 2.0, 16) == 5


def test_settling_count_needs_the_whole_hold_and_wraps_across_one():
    phase = np.full(30, 0.999)
    phase[:4] = 0.3
    phase[10] = 0.9
    # the excursion at pulse 10 restarts the hold
    assert judge.settling_count(phase, 0.001, 2.0, 16) == 11
    assert judge.settling_count(phase, 0.001, 2.0, 6) == 4
    assert judge.settling_count(phase, 0.001, 2.0, 7) == 11
    with pytest.raises(ValueError, match="does not stay"):
        judge.settling_count(phase, 0.001, 2.0, 20)


def test_settling_count_refuses_garbled_input():
    phase = np.full(30, 0.2)
    for args in ((None, 0.2, 2.0, 16), (phase, "x", 2.0, 16), (phase, 0.2, 0.0, 16), (phase, 0.2, 200.0, 16),
                 (phase, 0.2, 2.0, 0), (phase[:5], 0.2, 2.0, 16), (np.append(phase, np.nan), 0.2, 2.0, 16),
                 (phase, 0.2, 2.0, 16.0)):
        with pytest.raises(ValueError):
            judge.settling_count(*args)
