"""Tests of the locking range bench's search on verdicts with known answers."""

import numpy as np
import pytest

from benches import kicks
from benches import range as lock_range


def verdicts(pairs):
    return {offset: {"locked": locked} for offset, locked in pairs}


def test_bracket_finds_the_edge_on_each_side():
    found = verdicts([(0.010, True), (0.012, True), (0.014, False), (-0.011, True), (-0.015, False)])
    assert lock_range.bracket(found, 1) == (0.012, 0.014)
    assert lock_range.bracket(found, -1) == (0.011, 0.015)


def test_bracket_is_none_without_a_locked_unlocked_pair():
    assert lock_range.bracket(verdicts([(0.01, True), (0.02, True)]), 1) is None
    assert lock_range.bracket(verdicts([(0.01, False), (0.02, False)]), 1) is None
    assert lock_range.bracket(verdicts([(0.01, False), (0.02, True)]), 1) is None
    assert lock_range.bracket(verdicts([(0.01, True), (-0.02, False)]), 1) is None


def test_rung_steps_by_the_bracket_on_either_side():
    assert lock_range.rung(0.008, -1) == pytest.approx(0.007)
    assert lock_range.rung(0.008, 1) == pytest.approx(0.009)
    assert lock_range.rung(0.008, 0.5) == pytest.approx(0.0085)
    assert lock_range.rung(0.016, 2) == pytest.approx(0.02)


def test_within_reads_the_map_against_the_bracket():
    assert lock_range.within(0.0073, 0.0064, 0.0082) == 1
    assert lock_range.within(0.0090, 0.0064, 0.0082) == 0
    assert lock_range.within(0.0060, 0.0064, 0.0082) == 0
    assert lock_range.within(0.0064, 0.0064, 0.0082) == 1


def test_next_step_goes_out_while_both_lock_and_in_while_neither_does():
    assert lock_range.next_step({-1: True, 1: True}) == 2
    assert lock_range.next_step({-1: True, 1: True, 2: True}) == 3
    assert lock_range.next_step({-1: False, 1: False}) == -2
    assert lock_range.next_step({-2: False, -1: False, 1: False}) == -3
    assert lock_range.next_step({-1: True, 1: False}) is None
    assert lock_range.next_step({-1: False, 1: True}) is None
    # never at or below a zero offset
    assert lock_range.next_step({k: False for k in range(-7, 2)}) is None


def test_reference_source_with_a_half_period_high_is_the_range_square_wave():
    f_ref = 150e6
    line = kicks.reference_source([5e-9, 5e-9 + 1 / f_ref], 1.2, high=0.5 / f_ref - kicks.EDGE)
    values = [float(x) for x in line[line.index("(") + 1:line.index(")")].split()]
    times, levels = values[0::2], values[1::2]
    assert np.interp(5e-9 + 0.5 / f_ref - 1e-12, times, levels) == pytest.approx(1.2)
    assert np.interp(5e-9 + 0.5 / f_ref + kicks.EDGE / 2, times, levels) == pytest.approx(0.6)
    assert np.interp(5e-9 + 1 / f_ref - 1e-12, times, levels) == pytest.approx(0.0)


class Ring:
    """Verdicts of a ring that locks from -lower to +upper, recording each run and whether it was watched."""

    def __init__(self, upper, lower, beats=True):
        self.upper, self.lower, self.beats = upper, lower, beats
        self.runs = []

    def __call__(self, offset, watched):
        self.runs.append((offset, watched))
        locked = -self.lower <= offset <= self.upper
        if locked:
            kind = "lock"
        elif watched:
            kind = "stopped"
        else:
            kind = "beat" if self.beats else "slip"
        return {"locked": locked, "kind": kind, "offset": offset, "full": locked or not watched,
                "counts": np.full(36, 16), "spread_deg": 0.0, "drift_deg": 0.0, "coverage": 1.0, "runts": 0, "early_off": 0,
                "orbit": None, "phase_deg": 0.0, "cycle": 20, "count": 17, "f_min": 0.0, "f_max": 0.0}


def watched_at(ring, offset):
    return [w for o, w in ring.runs if o == pytest.approx(offset)]


def test_search_brackets_both_edges_from_the_first_runs_and_bisects_once():
    ring = Ring(upper=0.0075, lower=0.0200)
    verdicts = lock_range.search({1: 0.008, -1: 0.018}, ring, workers=2, bisections=1)
    assert sorted(verdicts) == pytest.approx(sorted([0.007, 0.009, 0.008, -0.01575, -0.02025, -0.0180]))
    assert lock_range.bracket(verdicts, 1) == pytest.approx((0.007, 0.008))
    assert lock_range.bracket(verdicts, -1) == pytest.approx((0.018, 0.02025))
    # the beat side's run beyond its edge goes its full length, every other run is watched
    assert watched_at(ring, 0.009) == [False]
    assert all(w for o, w in ring.runs if o != pytest.approx(0.009))


def test_search_steps_out_where_both_lock_and_in_where_neither_does():
    ring = Ring(upper=0.0101, lower=0.0120)
    verdicts = lock_range.search({1: 0.008, -1: 0.018}, ring, workers=2, bisections=1)
    # the upper side locks at 0.7% and 0.9%, then at 1.0%, slips at 1.1% and at 1.05%
    assert lock_range.bracket(verdicts, 1) == pytest.approx((0.010, 0.0105))
    # the lower side slips at 1.575% and 2.025%, then at 1.35%, locks at 1.125%, slips at 1.2375%
    assert lock_range.bracket(verdicts, -1) == pytest.approx((0.01125, 0.012375))
    assert watched_at(ring, 0.010) == [False] and watched_at(ring, 0.0105) == [True]
    assert all(w for o, w in ring.runs if o < 0)


def test_search_without_bisection_keeps_the_ladder_brackets():
    ring = Ring(upper=0.0075, lower=0.0200)
    verdicts = lock_range.search({1: 0.008, -1: 0.018}, ring, workers=2, bisections=0)
    assert sorted(verdicts) == pytest.approx(sorted([0.007, 0.009, -0.01575, -0.02025]))
    assert lock_range.bracket(verdicts, 1) == pytest.approx((0.007, 0.009))
    assert lock_range.bracket(verdicts, -1) == pytest.approx((0.01575, 0.02025))


def test_search_gives_up_on_a_side_after_its_steps():
    ring = Ring(upper=0.05, lower=0.0200)
    verdicts = lock_range.search({1: 0.008, -1: 0.018}, ring, workers=2)
    upper = sorted(o for o in verdicts if o > 0)
    assert upper == pytest.approx([0.007, 0.009, 0.010, 0.011, 0.012])
    assert lock_range.bracket(verdicts, 1) is None


def test_search_runs_the_other_sides_unlocked_run_in_full_when_no_full_run_beats():
    ring = Ring(upper=0.0075, lower=0.0200, beats=False)
    lock_range.search({1: 0.008, -1: 0.018}, ring, workers=2)
    # the lower side's first run beyond its edge, 2.025%, is run again without the monitor
    assert ring.runs[-1][0] == pytest.approx(-0.02025) and ring.runs[-1][1] is False


def test_gap_targets_fill_the_widest_gaps_first():
    targets = kicks.gap_targets([0.0, 0.1, 0.5], 3)
    assert targets[0] == pytest.approx(0.75)
    assert targets[1] == pytest.approx(0.3)
    assert sorted(targets[2:]) == [pytest.approx(0.625)] or sorted(targets[2:]) == [pytest.approx(0.875)]


def test_reference_source_rises_at_each_edge():
    line = kicks.reference_source([1e-9, 5e-9], 1.2)
    values = [float(x) for x in line[line.index("(") + 1:line.index(")")].split()]
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) >= 0)
    assert np.interp(1.05e-9, times, levels) == pytest.approx(0.6)
    assert np.interp(5.1e-9, times, levels) == pytest.approx(1.2)
    assert np.interp(4.9e-9, times, levels) == 0.0


def test_merged_kicks_average_close_phases_also_across_one():
    phase = np.array([0.5, 0.9995, 0.2, 0.0003, 0.2001])
    shift = np.array([0.1, -0.02, 0.05, -0.04, 0.07])
    runts = np.array([0, 1, 0, 0, 2])
    merged_phase, merged_shift, merged_runts = kicks.merged_kicks(phase, shift, runts)
    assert merged_phase == pytest.approx([0.20005, 0.5, 0.9999])
    assert merged_shift == pytest.approx([0.06, 0.1, -0.03])
    assert list(merged_runts) == [2, 0, 1]


def beat(offset, f_min, f_max):
    return {"locked": False, "kind": "beat", "offset": offset, "f_min": f_min, "f_max": f_max}


F0 = 2.4e9


@pytest.mark.parametrize("order", [1, -1])
def test_beat_reading_takes_one_run_the_nearest_its_edge(order):
    runs = [beat(0.009, F0 * 0.983, F0 * 1.0066), beat(-0.019, F0 * 0.981, F0 * 1.0042),
            {"locked": True, "kind": "lock", "offset": 0.005}][::order]
    verdicts = {run["offset"]: run for run in runs}
    reading = lock_range.beat_reading(verdicts, {1: 0.0064, -1: 0.017}, F0)
    assert reading["offset"] == -0.019
    assert reading["plus"] == pytest.approx(0.0042)
    assert reading["minus"] == pytest.approx(0.019)
    assert reading["gap"] == pytest.approx(0.0022 / 0.0064)


def test_beat_reading_compares_edges_relative_to_their_size():
    verdicts = {0.0075: beat(0.0075, F0 * 0.983, F0 * 1.0066), -0.021: beat(-0.021, F0 * 0.981, F0 * 1.0042)}
    reading = lock_range.beat_reading(verdicts, {1: 0.0064, -1: 0.017}, F0)
    assert reading["offset"] == 0.0075
    assert reading["plus"] == pytest.approx(0.0066) and reading["minus"] == pytest.approx(0.017)
    assert reading["gap"] == pytest.approx(0.0002 / 0.0064)


def test_beat_reading_needs_a_beat_and_both_edges():
    slip = {0.009: {"locked": False, "kind": "slip", "offset": 0.009}}
    assert lock_range.beat_reading(slip, {1: 0.0064, -1: 0.017}, F0) is None
    one = {0.009: beat(0.009, F0 * 0.983, F0 * 1.0066)}
    assert lock_range.beat_reading(one, {1: 0.0064}, F0) is None


def test_figures_of_a_sine_curve_give_its_edges_and_zero():
    phase = (np.arange(80) + 0.5) / 80
    shift = -0.05 * np.sin(2 * np.pi * (phase - 0.3))
    found = kicks.figures(phase, shift)
    assert found["c_max"] == pytest.approx(0.05, rel=1e-3) and found["c_min"] == pytest.approx(-0.05, rel=1e-3)
    assert found["zeros"] == pytest.approx([0.3], abs=1e-3)
    assert found["beta"] == pytest.approx([2 * np.pi * 0.05], rel=0.01)
    assert found["plus"] == pytest.approx(0.05 / (16 - 0.05), rel=2e-3)
    assert found["minus"] == pytest.approx(0.05 / (16 + 0.05), rel=2e-3)


def test_figures_cut_an_edge_where_beta_reaches_two():
    # falls gently from +0.1 through zero to -0.02, then at a slope of 4 towards -0.12
    phase = np.linspace(0, 1, 200, endpoint=False)
    shift = np.interp(phase, [0.0, 0.6, 0.625, 1.0], [0.1, -0.02, -0.12, 0.1])
    found = kicks.figures(phase, shift)
    assert found["c_min"] == pytest.approx(-0.12, rel=0.01)
    assert found["plus"] == pytest.approx(0.1 / (16 - 0.1), rel=0.01)
    assert found["minus"] == pytest.approx(0.02 / (16 + 0.02), rel=0.02)


F0 = 2.4e9
DELAY = 0.47e-9


def injected_table(offset, residual, stop_at=None):
    """Columns of an injected run: s2 and s0 from the ring's residual phase at each pulse, inj_p pulsing."""
    f_ref = F0 * (1 + offset) / 16
    pulses = lock_range.FIRST + DELAY + np.arange(lock_range.CYCLES + 1) / f_ref
    stop = lock_range.FIRST + lock_range.CYCLES / f_ref + 1e-9 + 3 / lock_range.TARGET
    end = stop_at or stop
    t = np.append(np.arange(0.0, end - 4e-12, 8e-12), end)
    knots = np.concatenate(([0.0], pulses))
    theta_at = np.concatenate(([residual[0] - 16 * pulses[0] * f_ref], 16 * np.arange(residual.size) + residual))
    theta = np.interp(t, knots, theta_at, right=np.nan)
    beyond = np.isnan(theta)
    theta[beyond] = theta_at[-1] + 16 * f_ref * (t[beyond] - knots[-1])
    inj_p = np.zeros_like(t)
    for pulse in pulses:
        # 20 ps ramps, so that the interpolated crossing of 0.6 V falls on the pulse itself
        rise = np.clip((t - pulse + 10e-12) / 20e-12, 0, 1) * np.clip((pulse + 95e-12 - t) / 20e-12, 0, 1)
        inj_p = np.maximum(inj_p, 1.2 * rise)
    return {"time": t, "s2": 0.4 * np.sin(2 * np.pi * theta), "s0": 0.4 * np.sin(2 * np.pi * (theta + 0.25)),
            "v(inj_p)": inj_p}


class Deck:
    """The range bench's simulate stand-in: gives back prepared tables in turn and records each watch and start."""

    def __init__(self, *tables):
        self.tables = list(tables)
        self.watches = []
        self.starts = []

    def __call__(self, setup, folder, edges, stop, drive=None, high=None, watch=None, start=None, outputs=()):
        self.watches.append(watch)
        self.starts.append(start)
        return self.tables.pop(0)


def test_injected_judges_a_full_run_as_the_judge_does(monkeypatch, tmp_path):
    residual = 0.3 + 0.1 * 0.5 ** np.arange(lock_range.CYCLES + 1)
    deck = Deck(injected_table(0.005, residual))
    monkeypatch.setattr(lock_range, "simulate", deck)
    verdict = lock_range.injected(("tt", 4, 0.6, 1, None), tmp_path / "run", F0, 0.005)
    assert verdict["locked"] and verdict["kind"] == "lock" and verdict["full"]
    assert verdict["early_off"] == 0 and deck.watches[0] is not None


def test_injected_reads_a_stopped_run_at_its_slip(monkeypatch, tmp_path):
    residual = np.full(lock_range.CYCLES + 1, 0.3)
    residual[21:] += 1
    f_ref = F0 * 1.01 / 16
    stopped = injected_table(0.01, residual, stop_at=lock_range.FIRST + DELAY + 21 / f_ref + 1.5e-9)
    monkeypatch.setattr(lock_range, "simulate", Deck(stopped))
    verdict = lock_range.injected(("tt", 4, 0.6, 1, None), tmp_path / "run", F0, 0.01)
    assert not verdict["locked"] and verdict["kind"] == "stopped" and not verdict["full"]
    assert verdict["cycle"] == 20 and verdict["count"] == 17


def test_injected_runs_again_in_full_when_the_stop_shows_no_slip(monkeypatch, tmp_path):
    residual = np.full(lock_range.CYCLES + 1, 0.3)
    f_ref = F0 * 1.01 / 16
    stopped = injected_table(0.01, residual, stop_at=lock_range.FIRST + DELAY + 21 / f_ref + 1.5e-9)
    deck = Deck(stopped, injected_table(0.01, residual))
    monkeypatch.setattr(lock_range, "simulate", deck)
    verdict = lock_range.injected(("tt", 4, 0.6, 1, None), tmp_path / "run", F0, 0.01)
    assert verdict["full"] and verdict["kind"] == "lock"
    assert deck.watches[0] is not None and deck.watches[1] is None


def timing_for(offset, branch):
    # the synthetic ring spreads each correction over the reference cycle, so its crossings
    # before a pulse run at N f_ref
    return {"branch": branch, "lead": 0.25, "period": 1 / (F0 * (1 + offset))}


def s0_at_centre(residual_end, offset):
    # s0 leads s2 by a quarter cycle, and the pulse's centre comes 42.5 ps after its rising crossing
    return (residual_end + 0.25 + 42.5e-12 * F0 * (1 + offset)) % 1.0


@pytest.mark.parametrize("start, end, locked", [(0.4, 0.9, True), (0.8, 0.3, False)])
def test_injected_counts_a_lock_only_on_the_timed_branch(monkeypatch, tmp_path, start, end, locked):
    residual = 0.3 + 0.1 * 0.5 ** np.arange(lock_range.CYCLES + 1)
    monkeypatch.setattr(lock_range, "simulate", Deck(injected_table(0.005, residual)))
    phase = s0_at_centre(0.3, 0.005)
    assert 0.6 < phase < 0.7
    branch = {"zero": (start + ((end - start) % 1.0) / 2) % 1.0, "start": start, "end": end}
    verdict = lock_range.injected(("tt", 4, 0.6, 1, None), tmp_path / "run", F0, 0.005,
                                  timing=timing_for(0.005, branch))
    assert verdict["lock_phase_deg"] == pytest.approx(360 * phase, abs=0.3)
    assert verdict["on_branch"] is locked and verdict["locked"] is locked
    assert verdict["kind"] == ("lock" if locked else "off_branch")
    assert "off the timed branch" in lock_range.describe(verdict) or locked


@pytest.mark.parametrize("runts, locked", [(0, True), (1, False), (20, False)])
def test_injected_counts_no_lock_while_s0_makes_runts(monkeypatch, tmp_path, runts, locked):
    residual = 0.3 + 0.1 * 0.5 ** np.arange(lock_range.CYCLES + 1)
    monkeypatch.setattr(lock_range, "simulate", Deck(injected_table(0.005, residual)))
    monkeypatch.setattr(lock_range.judge, "runts", lambda *args: runts)
    branch = {"zero": 0.65, "start": 0.4, "end": 0.9}
    verdict = lock_range.injected(("tt", 4, 0.6, 1, None), tmp_path / "run", F0, 0.005,
                                  timing=timing_for(0.005, branch))
    assert verdict["on_branch"] and verdict["locked"] is locked
    assert verdict["kind"] == ("lock" if locked else "runts")
    assert f"s0 runts {runts}" in lock_range.describe(verdict)


def test_injected_without_a_branch_keeps_the_judges_verdict_and_says_so(monkeypatch, tmp_path):
    residual = 0.3 + 0.1 * 0.5 ** np.arange(lock_range.CYCLES + 1)
    monkeypatch.setattr(lock_range, "simulate", Deck(injected_table(0.005, residual)))
    verdict = lock_range.injected(("tt", 4, 0.6, 1, None), tmp_path / "run", F0, 0.005,
                                  timing=timing_for(0.005, None))
    assert verdict["locked"] and verdict["on_branch"] is None
    assert "no branch" in lock_range.describe(verdict)


def test_injected_refuses_a_garbled_branch(monkeypatch, tmp_path):
    residual = 0.3 + 0.1 * 0.5 ** np.arange(lock_range.CYCLES + 1)
    monkeypatch.setattr(lock_range, "simulate", Deck(injected_table(0.005, residual)))
    with pytest.raises(ValueError):
        lock_range.injected(("tt", 4, 0.6, 1, None), tmp_path / "run", F0, 0.005,
                            timing=timing_for(0.005, {"zero": 0.1, "start": 0.4}))


def test_injected_creep_inside_the_spread_is_no_lock(monkeypatch, tmp_path):
    residual = 0.3 + 0.07 / 360 * np.arange(lock_range.CYCLES + 1)
    monkeypatch.setattr(lock_range, "simulate", Deck(injected_table(0.005, residual)))
    verdict = lock_range.injected(("tt", 4, 0.6, 1, None), tmp_path / "run", F0, 0.005,
                                  timing=timing_for(0.005, {"zero": 0.6, "start": 0.4, "end": 0.9}))
    assert verdict["spread_deg"] < 2 and not verdict["locked"]
    assert "lock_phase_deg" not in verdict


@pytest.mark.parametrize("ppm", [-190.0, 40.0])
def test_free_frequency_reads_a_ring_that_slows_or_speeds_up(ppm):
    # frequency F0 (1 + ppm 1e-6 t / 200 ns) from 0 to 300 ns, read over 100 to 300 ns
    rate = F0 * ppm * 1e-6 / 200e-9
    t = np.arange(0.0, 300e-9, 4e-12)
    v = np.sin(2 * np.pi * (F0 * t + 0.5 * rate * t ** 2))
    frequency, drift = lock_range.free_frequency(t, v, 100e-9, 300e-9)
    assert frequency == pytest.approx(F0 + rate * 200e-9, rel=2e-7)
    assert drift == pytest.approx(ppm, rel=0.02)


def test_free_frequency_refuses_a_window_the_run_does_not_cover():
    t = np.arange(0.0, 100e-9, 4e-12)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(ValueError):
        lock_range.free_frequency(t, v, 50e-9, 300e-9)
    with pytest.raises(ValueError):
        lock_range.free_frequency(t, v, 60e-9, 50e-9)
    with pytest.raises(ValueError):
        lock_range.free_frequency(t, np.full_like(t, 0.3), 10e-9, 90e-9)


def test_toward_zero_goes_the_short_way_round():
    branch = {"zero": 0.05, "start": 0.8, "end": 0.3}
    assert lock_range.toward_zero(0.85, branch) == 1
    assert lock_range.toward_zero(0.25, branch) == -1


def test_settle_plan_puts_the_first_centre_at_the_target_phase():
    period = 1 / F0
    rise = 2e-9 + np.arange(400) * period
    # s0 leads s2 by 0.3 cycles, so s0 is at 0.55 cycles 0.25 periods after an s2 crossing
    edge = lock_range.settle_plan(rise, period, 0.3, 0.6e-9, 0.55, 100e-9)
    centre = edge + 0.6e-9
    last = rise[rise <= centre][-1]
    assert ((centre - last) / period + 0.3) % 1.0 == pytest.approx(0.55, abs=1e-9)
    assert 100e-9 - period < centre - 0.25 * period <= 100e-9
    with pytest.raises(ValueError):
        lock_range.settle_plan(rise, period, 0.3, 0.6e-9, 0.55, 300e-9)


def sine_model(delta, tolerance=2.0):
    from model import cycle_map
    from model.correction import Correction
    curve = Correction.sine(0.12, 0.3)
    return curve, (lambda phi0: cycle_map.settling_cycles(delta, curve, 16, phi0, tolerance))


@pytest.mark.parametrize("start", [0.08, -0.08])
def test_edge_settling_of_the_models_own_map_agrees_with_the_model(start):
    from model import cycle_map
    delta = 0.9 * 0.12 / 16
    curve, model = sine_model(delta)
    phi_star = cycle_map.fixed_point(delta, curve, 16)[0]
    phase = cycle_map.run(phi_star + start, delta, curve, 16, 60) % 1.0
    bench, counted, settled = lock_range.edge_settling(phase, model, 2.0, 16, 4)
    assert bench == counted and bench > 3
    assert settled == pytest.approx(phi_star, abs=1e-3)


def test_edge_settling_sees_a_ring_that_settles_half_as_fast():
    from model import cycle_map
    delta = 0.9 * 0.12 / 16
    curve, model = sine_model(delta)
    phi_star, beta = cycle_map.fixed_point(delta, curve, 16)
    k = np.arange(80)
    # the same first error, pulled in at half the model's beta
    phase = (phi_star + 0.08 * (1 - beta / 2) ** k) % 1.0
    bench, counted, _ = lock_range.edge_settling(phase, model, 2.0, 16, 4)
    assert bench > 1.6 * counted


def test_edge_settling_refuses_an_unsettled_or_short_run():
    _, model = sine_model(0.9 * 0.12 / 16)
    k = np.arange(40)
    with pytest.raises(ValueError, match="spread"):
        lock_range.edge_settling(0.3 + 0.02 * k, model, 2.0, 16, 4)
    with pytest.raises(ValueError):
        lock_range.edge_settling(np.full(10, 0.3), model, 2.0, 16, 4)
    with pytest.raises(ValueError):
        lock_range.edge_settling(np.full(40, 0.3), lambda phi0: 0, 2.0, 16, 4)


def test_simulate_holds_the_start_nodes_in_the_operating_point(monkeypatch, tmp_path):
    written = {}

    def run_deck(setup, folder, stop, injection, source=None, drive_lines=None, outputs=(), files=None, watch=None):
        written.update(source=source, files=files, outputs=outputs)
        return {}

    monkeypatch.setattr(kicks, "run_deck", run_deck)
    monkeypatch.setattr(kicks, "matching", lambda drive, setup: None)
    monkeypatch.setattr(lock_range.replay, "source_table", lambda record, rises, falls: np.zeros((2, 5)))
    lock_range.simulate(("tt", 4, 0.6, 1, None), tmp_path, [5e-9], 10e-9, {"record": None},
                        start={"xring.casc": 1.64855}, outputs=("v(xring.casc)",))
    assert written["source"].startswith("vref refsrc 0 pwl(")
    assert "bhold0 xring.casc 0 i=(v(xring.casc) - 1.648550) * 0.1 * max(0, min(1, (1e-09 - time) / 1e-10))\n" \
        in written["source"]
    assert written["outputs"] == ("v(xring.casc)",)
    with pytest.raises(ValueError):
        lock_range.simulate(("tt", 4, 0.6, 1, None), tmp_path, [5e-9], 10e-9, None)


def test_settled_ring_holds_the_cascode_line_at_its_operating_point(monkeypatch, tmp_path):
    calls = []

    def simulate(setup, folder, edges, stop, drive, high=None, watch=None, start=None, outputs=()):
        calls.append((stop, start, outputs))
        t = np.arange(0.0, stop, 2e-12)
        # the start-up's step on the line, 13 mV relaxing in 48 ns, is gone while it is held
        line = 1.6486 + (0.0 if start else 0.0129) * (t > 0.3e-9) * np.exp(-t / 48e-9)
        return {"time": t, "s2": np.sin(2 * np.pi * F0 * t), f"v({lock_range.CASCODE})": line}

    monkeypatch.setattr(lock_range, "simulate", simulate)
    held, f0, drift, rise, levels = lock_range.settled_ring(("tt", 4, 0.6, 1, None), tmp_path, {"record": None})
    assert held == {lock_range.CASCODE: pytest.approx(1.6486)}
    assert calls[0][1] is None and calls[1][1] == held
    assert calls[1][0] == pytest.approx(lock_range.F0_START + lock_range.F0_WINDOW)
    assert levels["window"] == pytest.approx(1.6486)
    assert f0 == pytest.approx(F0, rel=1e-7) and abs(drift) < 0.1
    assert rise.size > 100


def stubbed_bench(monkeypatch, branch):
    """The bench's main with every simulation stubbed: a ring that locks from -1.6% to +0.62% on its timed branch."""
    from benches import band as bands
    monkeypatch.setattr(bands, "preset", lambda corner, target, folder: {"band": 4, "vctl": 0.58,
                                                                        "k_ring_hz_per_v": 1e9})
    monkeypatch.setattr(kicks, "choose_pw", lambda *args: (1, {1: 80e-12}, kicks.TARGET))
    monkeypatch.setattr(kicks, "record_drive", lambda *args: {"record": {"levels": {}}})
    monkeypatch.setattr(lock_range, "settled_ring", lambda *args: ({lock_range.CASCODE: 1.6486}, F0, 0.5,
                                                                   np.arange(100) / F0,
                                                                   {"operating_point": 1.6486,
                                                                    "window": 1.6487}))
    phase = (np.arange(40) + 0.5) / 40
    scan = {"phase": phase, "shift": -0.1 * np.sin(2 * np.pi * (phase - 0.25)), "ring_period_s": 1 / F0,
            "s0_lead_cycles": 0.5, "pulse_delay_s": 0.6e-9, "plus": 0.0064, "minus": 0.0064}
    if branch:
        # kicks.figures gives the map's edges on the branch at the top level beside it
        scan.update(stable_zeros=1, plus=0.007, minus=0.017,
                    branch={"zero": 0.25, "start": 0.02, "end": 0.48, "c_max": 0.1, "c_min": -0.1,
                            "beta_min": 0.3, "beta_max": 0.63, "runts": 0})
    monkeypatch.setattr(kicks, "scan", lambda *args, **keywords: scan)
    monkeypatch.setattr(kicks, "report", lambda found: None)
    monkeypatch.setattr(kicks, "lock_train", lambda setup, folder, drive: {
        "cycles_ppm": np.array([40.0, 44.0]), "free_hz": F0, "target_hz": kicks.TARGET, "after_effect_ppm": 42.0})
    ring = Ring(upper=0.0062, lower=0.0160)
    monkeypatch.setattr(lock_range, "injected",
                        lambda setup, folder, f0, offset, drive, watched, timing: dict(ring(offset, watched),
                                                                                        lock_phase_deg=100.0,
                                                                                        on_branch=True))
    monkeypatch.setattr(lock_range, "settle_run", lambda *args: {
        "offset": 0.9 * 0.006125, "cycles": 30, "target": 0.1, "phi_star": 0.05, "first": 0.1, "settled": 0.05,
        "bench": 6, "model": 5, "slips": 0, "on_branch": True})
    return ring


def test_bench_with_a_branch_prints_the_edges_on_it_and_the_settling(monkeypatch, capsys, tmp_path):
    ring = stubbed_bench(monkeypatch, branch=True)
    assert lock_range.main(["--corner", "tt", "--folder", str(tmp_path), "--workers", "2"]) == 0
    out = capsys.readouterr().out
    # the ladder starts from the branch's own edges, +0.7% and -1.7%
    assert ring.runs[0][0] == pytest.approx(0.007 * 0.875) or ring.runs[0][0] == pytest.approx(-0.017 * 0.875)
    assert "plus_pct = 0.613" in out and "minus_pct = 1.488" in out
    assert "plus_inside_phase_deg = 100.0" in out
    assert "edge_settle_cycles = 6" in out and "edge_settle_model_cycles = 5" in out
    assert "edge_settle_err_pct = 20.0" in out
    assert "f0_drift_ppm = 0.5" in out
    assert "kicks_after_effect_ppm = 42.0" in out


def test_bench_without_a_branch_prints_no_edge_figure_and_fails(monkeypatch, capsys, tmp_path):
    stubbed_bench(monkeypatch, branch=False)
    with pytest.raises(lock_range.NoAnswer, match="no timed branch"):
        lock_range.main(["--corner", "tt", "--folder", str(tmp_path), "--workers", "2"])
    out = capsys.readouterr().out
    assert "plus_pct =" not in out and "minus_pct =" not in out
    assert "on no known branch" in out
