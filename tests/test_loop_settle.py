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


def test_reversed_pump_fails_on_vc1_against_the_decisions():
    figures = analyse(settle_run(pump=-1))
    assert figures["vc1_agreeing"] == 0 and figures["vc1_counted"] == 37 - IGNORED - 1
    assert any("against the decisions" in reason for reason in figures["reasons"])
    assert analyse(settle_run())["vc1_agreeing"] == figures["vc1_counted"]


@pytest.mark.parametrize("wrong, passes", [(1, True), (3, False)])
def test_vc1_must_step_with_nine_in_ten_counted_decisions(wrong, passes):
    decided = np.array([1, -1] * 10)
    steps = -decided * 30e-6
    steps[:wrong] *= -1
    agreeing, counted = loop_settle.pump_agreement(steps, decided)
    assert (agreeing, counted) == (20 - wrong, 20)
    assert (agreeing >= loop_settle.VC1_AGREEMENT * counted) is passes


def test_pump_agreement_counts_small_steps_against_and_skips_empty_cycles():
    decided = np.array([1, 0, -1, 1])
    steps = np.array([-30e-6, 1e-3, 2e-6, -6e-6])
    assert loop_settle.pump_agreement(steps, decided) == (2, 3)
    with pytest.raises(ValueError):
        loop_settle.pump_agreement(steps[:3], decided)


def test_vc1_steps_read_at_the_pulses():
    t = np.linspace(0.0, 30e-9, 3001)
    vc1 = 0.6 - 46e-6 * np.floor(t / 10e-9)
    steps = loop_settle.vc1_steps(t, vc1, [5e-9, 15e-9, 25e-9])
    assert steps == pytest.approx([-46e-6, -46e-6], abs=1e-9)
    with pytest.raises(ValueError):
        loop_settle.vc1_steps(t, np.full_like(t, np.nan), [5e-9, 15e-9])


def test_the_end_must_lie_within_300_ppm_of_n_f_ref():
    # the ring settles on its rest point, which here sits 400 ppm above N f_ref
    figures = loop_settle.analyse_settle(settle_run(), CURVE, N, TARGET, VDD, WINDOW, IGNORED,
                                         target=TARGET / (1 + 400e-6))
    assert figures["end_target_ppm"] == pytest.approx(400.0, abs=STEP_PPM + 1)
    assert figures["locked"] == 0
    assert any("300 ppm" in reason for reason in figures["reasons"])


def test_the_verdict_reads_only_its_own_cycles():
    data = settle_run(cycles=50)
    whole = analyse(data)
    first = loop_settle.analyse_settle(data, CURVE, N, TARGET, VDD, WINDOW, IGNORED, verdict=30)
    assert first["cycles"] == 30 and whole["cycles"] == 50
    with pytest.raises(ValueError):
        loop_settle.analyse_settle(data, CURVE, N, TARGET, VDD, WINDOW, IGNORED, verdict=60)


def locked_phases(cycles=44, error_ppm=0.0, missing=None, first=2e-9):
    """The ring's four stages at N f_ref (1 + error_ppm), with pulses at each reference edge.

    missing names a stage that loses one cycle in the tenth reference cycle."""
    t = np.arange(0.0, first + (cycles + 0.5) / F_REF, 8e-12)
    pulses = first + np.arange(cycles + 1) / F_REF
    phase = TARGET * (1 + error_ppm * 1e-6) * (t - first) + 0.2
    data = {"time": t}
    width = 200e-12
    data["v(inj_p)"] = pulse_train(t, pulses - width / 2, width)
    for k in range(4):
        wave = 0.2 * np.sin(2 * np.pi * (phase - k / 8))
        if missing == k:
            # held low for one period from a falling crossing, which takes out one rise
            after = t > pulses[10] + 1e-9
            falling = t[after][np.flatnonzero(np.diff(np.sign(wave[after])) < 0)[0] + 1]
            hole = (t >= falling) & (t < falling + 1 / TARGET)
            wave = np.where(hole, -0.2, wave)
        data[f"v(s{k}p)"], data[f"v(s{k}n)"] = 2.3 + wave / 2, 2.3 - wave / 2
    return data


def test_locked_cycles_give_the_mean_frequency_error_of_every_phase():
    figures = loop_settle.analyse_locked(locked_phases(), N, VDD, verdict=2)
    assert figures["locked"] == 1 and figures["every_edge"] == 1
    assert figures["freq_err_ppm"] < 1.0
    # a ring 150 ppm off drifts out of phase lock, and the error reads its offset
    off = loop_settle.analyse_locked(locked_phases(error_ppm=150.0), N, VDD, verdict=2)
    assert off["freq_err_ppm"] == pytest.approx(150.0, rel=0.02)
    assert off["phase_locked"] == 0 and off["locked"] == 0


@pytest.mark.parametrize("missing", [0, 3])
def test_a_lost_cycle_in_the_locked_cycles_fails(missing):
    figures = loop_settle.analyse_locked(locked_phases(missing=missing), N, VDD, verdict=2)
    assert figures["every_edge"] == 0 and figures["locked"] == 0
    assert figures["freq_err_ppm"] == pytest.approx(1e6 / (N * 40), rel=0.05)


def test_phases_four_to_seven_are_the_inverted_stages():
    data = locked_phases()
    worst, counts = loop_settle.phase_frequency_error(data["time"], data, 2e-9 + np.arange(41) / F_REF + 0.3e-9, N)
    assert sorted(counts) == [f"phase{k}" for k in range(8)]
    assert all(list(c) == [N] * 40 for c in counts.values())
    # a stage held at one level leaves its phases without crossings
    flat = dict(data, **{"v(s1p)": np.full_like(data["time"], 2.3), "v(s1n)": np.full_like(data["time"], 2.2)})
    with pytest.raises(ValueError):
        loop_settle.phase_frequency_error(flat["time"], flat, 2e-9 + np.arange(41) / F_REF + 0.3e-9, N)


def test_locked_cycles_refuse_a_short_run_or_a_missing_stage():
    with pytest.raises(ValueError):
        loop_settle.analyse_locked(locked_phases(cycles=30), N, VDD, verdict=2)
    data = locked_phases()
    with pytest.raises(KeyError):
        loop_settle.analyse_locked({k: v for k, v in data.items() if k != "v(s3n)"}, N, VDD, verdict=2)


RING = """.subckt ring inj_p inj_n band4 band3 band2 band1 band0 vctl ibias_ring s0p s1p s2p s3p s0n s1n s2n s3n vcc vdd gnd pulsed=19
XV vctl ibias_ring unit sw_bias cc_bias casc vcc vdd gnd ring_vtoi
XS0 s3n s3p s0p s0n inj_n inj_p vdd unit sw_bias cc_bias casc band4 band3 band2 band1 band0 vcc gnd ring_stage pulsed={pulsed}
XS1 s0p s0n s1p s1n vdd gnd vdd unit sw_bias cc_bias casc band4 band3 band2 band1 band0 vcc gnd ring_stage pulsed={pulsed}
.ends ring
"""


def test_ring_copies_keep_the_v_to_i_and_the_injected_stage_only():
    copied = loop_settle.ring_copies(RING).splitlines()
    assert copied[0].startswith("xcopy_v vctl ibias_ring unit")
    assert copied[1].startswith("xcopy_s0 s3n s3p stage_p stage_n inj_n inj_p")
    assert copied[1].endswith("ring_stage pulsed=19")
    assert len(copied) == 2
    with pytest.raises(Exception, match="XV and XS0"):
        loop_settle.ring_copies(RING.replace("XV ", "XW "))


def test_dly_bits_count_from_the_lowest_bit():
    assert loop_settle.dly_bits(29) == [1, 0, 1, 1, 1, 0, 0]
    assert loop_settle.dly_bits(127) == [1] * 7
    for bad in (-1, 128):
        with pytest.raises(ValueError):
            loop_settle.dly_bits(bad)


def test_the_reversed_pump_verdict_reads_the_settling_run():
    from tests import reversed_pump

    caught = ("settle_locked = 0\nsettle not locked: vc1 moved with 0 of the 20 counted decisions, fewer than 90%: "
              "vc1 moved against the decisions\n")
    assert reversed_pump.verdict(caught) == (True, [caught.splitlines()[1][len("settle not locked: "):]])
    other = "settle_locked = 0\nsettle not locked: after the first 4 cycles the decisions read 20 early and 0 late\n"
    assert reversed_pump.verdict(other)[0] is False
    assert reversed_pump.verdict("settle_locked = 1\n")[0] is False
    with pytest.raises(ValueError):
        reversed_pump.verdict("settle_locked = yes\n")


@pytest.mark.parametrize("turn", [1, 25, 30, 127])
def test_the_session_search_lands_on_the_turn_with_one_reading_a_code(turn):
    from model import calibration

    search = calibration.Search(coarse=1, bisection=1, check=1)
    readings, codes = [], []

    def read(k):
        codes.append(search.code)
        return search.code >= turn, True

    changed = []
    last = loop_settle.run_search(search, read, changed.append, 2, 2 + loop_settle.search_readings(search), readings)
    assert search.end == calibration.FOUND and search.final == turn
    assert codes[0] == 0 and last == 1 + len(codes)
    assert [r["cycle"] for r in readings] == list(range(2, 2 + len(codes)))
    # every code read after the first was set in the cycle before
    assert changed == [c for previous, c in zip(codes, codes[1:]) if c != previous]


def test_the_session_search_fails_past_its_readings_or_at_code_0():
    from model import calibration

    search = calibration.Search(coarse=1, bisection=1, check=1)
    with pytest.raises(loop_settle.spice.SimulationError, match="readings"):
        loop_settle.run_search(search, lambda k: (False, True), lambda code: None, 2, 5, [])
    search = calibration.Search(coarse=1, bisection=1, check=1)
    loop_settle.run_search(search, lambda k: (True, True), lambda code: None, 2, 40, [])
    assert search.end == calibration.FAIL


BUFFER = """.subckt phbuf inp inn en out ibias_buf vcc vdd gnd
XMENP enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XQFP vcc inp fp gnd npn13G2 Nx=1
XMTP fp ibias_buf gnd gnd sg13_hv_nmos w=5u l=1u m=2
XCEP fp gnd cap_cmim w=1.37u l=1.37u
XQP1 cp fp e gnd npn13G2 Nx=1
XMT e ibias_buf gnd gnd sg13_hv_nmos w=5u l=1u m=3
XRC vcc top gnd rppd w=1u l=10.6u
XRLP top cp gnd rppd w=1u l=9.5u
XCCP gcp cp cap_cmim w=5.2u l=5.2u
XRFP xp gcp gnd rhigh w=0.5u l=31u
XMN1P xp gcp gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends phbuf
"""


def test_buffer_tails_keep_the_tails_with_their_drains_on_vcc():
    kept = loop_settle.buffer_tails(BUFFER).splitlines()
    assert kept == ["XMTP vcc ibias_buf gnd gnd sg13_hv_nmos w=5u l=1u m=2",
                    "XMT vcc ibias_buf gnd gnd sg13_hv_nmos w=5u l=1u m=3"]
    with pytest.raises(loop_settle.spice.SimulationError, match="hv tail"):
        loop_settle.buffer_tails(BUFFER.replace("sg13_hv_nmos", "sg13_lv_nmos"))
