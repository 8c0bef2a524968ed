"""Tests of the transient measures on signals with known answers."""

import numpy as np
import pytest

from benches import measure

F_REF = 150e6
T_REF = 1 / F_REF
N = 16
F_RING = N * F_REF


def clock(phase, t_stop, period, points=50, seed=1):
    """Samples of sin(2 pi phase(t)) on jittered steps about period / points, with some tiny ones."""
    rng = np.random.default_rng(seed)
    steps = period / points * (0.5 + rng.random(int(1.2 * points * t_stop / period) + 10))
    # breakpoints make ngspice take very short steps now and then
    steps[rng.random(steps.size) < 0.02] *= 1e-3
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= t_stop]
    return t, np.sin(2 * np.pi * phase(t))


def smoothstep(x):
    x = np.clip(x, 0.0, 1.0)
    return x * x * (3 - 2 * x)


def garbled(t, v):
    """Broken (t, v) pairs, each of which must raise."""
    nan_v = v.copy()
    nan_v[len(v) // 2] = np.nan
    inf_t = t.copy()
    inf_t[3] = np.inf
    repeated = t.copy()
    repeated[5] = repeated[4]
    return {
        "empty": (np.array([]), np.array([])),
        "missing t": (None, v),
        "missing v": (t, None),
        "nan in v": (t, nan_v),
        "inf in t": (inf_t, v),
        "reversed t": (t[::-1], v),
        "repeated time": (repeated, v),
        "mismatched lengths": (t, v[:-1]),
        "one sample": (t[:1], v[:1]),
        "two-dimensional": (np.vstack([t, t]), np.vstack([v, v])),
        "text": (t, ["a"] * len(t)),
    }


SINE_T, SINE_V = clock(lambda t: F_RING * t, 20 / F_RING, 1 / F_RING)


# crossings

def test_crossings_rise_and_fall_at_a_level():
    t, v = clock(lambda t: F_RING * t, 30 / F_RING, 1 / F_RING, points=200)
    cycle = np.arange(29)
    rise = (cycle + 1 / 12) / F_RING
    fall = (cycle + 5 / 12) / F_RING
    found_rise = measure.crossings(t, v, 0.5, "rise")
    found_fall = measure.crossings(t, v, 0.5, "fall")
    both = measure.crossings(t, v, 0.5, "both")
    # off the zero, linear interpolation of a sine errs by about h^2 / 8 of the curvature
    assert found_rise[:29] == pytest.approx(rise, abs=1e-4 / F_RING)
    assert found_fall[:29] == pytest.approx(fall, abs=1e-4 / F_RING)
    assert both[:58] == pytest.approx(np.sort(np.concatenate([rise, fall])), abs=1e-4 / F_RING)


def test_crossings_default_is_rising_zero():
    t, v = clock(lambda t: F_RING * t + 0.25, 10 / F_RING, 1 / F_RING, points=200)
    cycle = np.arange(10)
    assert measure.crossings(t, v) == pytest.approx((cycle + 0.75) / F_RING, abs=1e-6 / F_RING)
    assert measure.crossings(t, -v) == pytest.approx((cycle + 0.25) / F_RING, abs=1e-6 / F_RING)


def test_crossings_sample_exactly_on_the_level():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.crossings(t, [-1.0, 0.0, 1.0, 2.0]) == pytest.approx([1.0])
    assert measure.crossings(t, [1.0, 0.0, -1.0, -2.0], edge="fall") == pytest.approx([1.0])
    assert measure.crossings(t, [2.0, 1.0, -1.0, -2.0], edge="fall") == pytest.approx([1.5])


@pytest.mark.parametrize("case", sorted(garbled(SINE_T, SINE_V)))
def test_crossings_rejects_garbled_input(case):
    t, v = garbled(SINE_T, SINE_V)[case]
    with pytest.raises(ValueError):
        measure.crossings(t, v)


def test_crossings_rejects_no_crossing_bad_edge_and_level():
    with pytest.raises(ValueError, match="no rise crossing"):
        measure.crossings(SINE_T, SINE_V + 2)
    with pytest.raises(ValueError, match="no fall crossing"):
        measure.crossings([0.0, 1.0], [-1.0, 1.0], edge="fall")
    with pytest.raises(ValueError, match="edge"):
        measure.crossings(SINE_T, SINE_V, edge="up")
    with pytest.raises(ValueError, match="level"):
        measure.crossings(SINE_T, SINE_V, level=np.nan)


# periods and instantaneous frequency

def test_sine_frequency_on_jittered_steps():
    t, v = clock(lambda t: F_RING * t + 0.3, 300 / F_RING, 1 / F_RING, points=200)
    times, frequency = measure.instantaneous_frequency(t, v)
    edges = measure.crossings(t, v)
    assert frequency.size == 299
    assert np.max(np.abs(frequency / F_RING - 1)) < 1e-6
    assert times == pytest.approx((edges[:-1] + edges[1:]) / 2, rel=1e-12)
    middle, period = measure.periods(t, v)
    assert middle == pytest.approx(times, rel=1e-12)
    assert period == pytest.approx(1 / frequency, rel=1e-12)


def test_sine_mean_frequency_at_fifty_points_a_cycle():
    t, v = clock(lambda t: F_RING * t + 0.3, 1000 / F_RING, 1 / F_RING, points=50, seed=2)
    _, period = measure.periods(t, v)
    assert period.size / np.sum(period) == pytest.approx(F_RING, rel=1e-7)


def test_chirp_frequency_at_period_midpoints():
    rate = 0.2e9 / 100e-9
    t, v = clock(lambda t: 2.3e9 * t + rate * t * t / 2, 100e-9, 1 / F_RING, points=200)
    times, frequency = measure.instantaneous_frequency(t, v)
    assert frequency == pytest.approx(2.3e9 + rate * times, rel=1e-6)
    assert frequency[-1] > frequency[0] + 0.19e9


def test_periods_at_a_level():
    t, v = clock(lambda t: F_RING * t, 40 / F_RING, 1 / F_RING, points=200)
    _, period = measure.periods(t, 0.5 + 0.5 * v, level=0.5)
    assert period.size == 38
    assert period == pytest.approx(1 / F_RING, rel=1e-6)
    with pytest.raises(ValueError):
        measure.periods(t, 0.5 + 0.5 * v)


def test_periods_reject_a_single_crossing_and_garbled_input():
    t, v = clock(lambda t: F_RING * t + 0.5, 1.2 / F_RING, 1 / F_RING)
    with pytest.raises(ValueError, match="two"):
        measure.periods(t, v)
    with pytest.raises(ValueError, match="two"):
        measure.instantaneous_frequency(t, v)
    for bad_t, bad_v in garbled(SINE_T, SINE_V).values():
        with pytest.raises(ValueError):
            measure.instantaneous_frequency(bad_t, bad_v)


# reference-cycle mean frequency

def test_cycle_mean_frequency_of_a_chirp():
    rate = 0.1e9 / 200e-9
    t, v = clock(lambda t: 2.35e9 * t + rate * t * t / 2, 200e-9, 1 / 2.4e9)
    t_ref = (np.arange(29) + 0.4) * T_REF
    times, frequency = measure.cycle_mean_frequency(t, v, t_ref, N)
    assert times == pytest.approx((np.arange(28) + 0.9) * T_REF, rel=1e-12)
    assert frequency == pytest.approx(2.35e9 + rate * times, rel=1e-5)


def test_cycle_mean_frequency_counts_fractions_of_cycles():
    t, v = clock(lambda t: 16.25 * F_REF * t, 12 * T_REF, 1 / F_RING)
    _, frequency = measure.cycle_mean_frequency(t, v, (np.arange(11) + 0.5) * T_REF, N)
    assert frequency == pytest.approx(16.25 * F_REF, rel=1e-5)


def test_cycle_mean_frequency_rejects_bad_input():
    t, v = clock(lambda t: F_RING * t, 12 * T_REF, 1 / F_RING)
    t_ref = (np.arange(11) + 0.5) * T_REF
    for bad_n in (4, 64, 0, -16, np.nan, None):
        with pytest.raises(ValueError):
            measure.cycle_mean_frequency(t, v, t_ref, bad_n)
    shifted = (t_ref - T_REF, t_ref + 2 * T_REF)
    for bad_ref in ([], t_ref[:1], t_ref[::-1], np.append(t_ref, np.nan), *shifted, None):
        with pytest.raises(ValueError):
            measure.cycle_mean_frequency(t, v, bad_ref, N)
    for bad_t, bad_v in garbled(t, v).values():
        with pytest.raises(ValueError):
            measure.cycle_mean_frequency(bad_t, bad_v, t_ref, N)


# phase to the reference

@pytest.mark.parametrize("offset, error", [(0.3, 1e-3), (0.7, -1e-3), (0.3, 0.0)])
def test_phase_to_reference_leads_and_lags(offset, error):
    t_ref = (np.arange(101) + 0.5) * T_REF
    f_ring = F_RING * (1 + error)

    def phase(t):
        return f_ring * (t - t_ref[0]) + offset

    t, v = clock(phase, 102 * T_REF, 1 / F_RING, points=40)
    found = measure.phase_to_reference(t, v, t_ref, F_RING)
    expected = offset + N * error * np.arange(101)
    assert found == pytest.approx(expected, abs=1e-4)


def test_phase_to_reference_rejects_bad_input():
    t, v = clock(lambda t: F_RING * t, 12 * T_REF, 1 / F_RING)
    t_ref = (np.arange(11) + 0.5) * T_REF
    for bad_f in (0, -F_RING, np.nan, None):
        with pytest.raises(ValueError):
            measure.phase_to_reference(t, v, t_ref, bad_f)
    for bad_ref in ([], t_ref[::-1], t_ref + 2 * T_REF, [np.nan, 1e-9]):
        with pytest.raises(ValueError):
            measure.phase_to_reference(t, v, bad_ref, F_RING)
    for bad_t, bad_v in garbled(t, v).values():
        with pytest.raises(ValueError):
            measure.phase_to_reference(bad_t, bad_v, t_ref, F_RING)


# lock decision

LOCK_REF = (np.arange(49) + 1 / 3) * T_REF


def ring(extra, stop=49):
    return clock(lambda t: F_RING * t + 0.2 + extra(t), stop * T_REF, 1 / F_RING)


def test_lock_decision_locked_with_injection_wobble():
    # 1.2 % instantaneous swing within each reference cycle, none across it
    t, v = ring(lambda t: 0.03 * np.sin(2 * np.pi * F_REF * t))
    result = measure.lock_decision(t, v, LOCK_REF, N, F_REF)
    assert result["locked"] is True
    assert abs(result["freq_err_ppm"]) < 1
    assert abs(result["worst_window_ppm"]) < 1
    assert abs(result["drift_cycles"]) < 1e-4


@pytest.mark.parametrize("error", [1e-3, -1e-3])
def test_lock_decision_rejects_a_clock_off_by_a_tenth_percent(error):
    t, v = ring(lambda t: error * F_RING * t)
    result = measure.lock_decision(t, v, LOCK_REF, N, F_REF)
    assert result["locked"] is False
    assert result["freq_err_ppm"] == pytest.approx(error * 1e6, abs=1)
    assert result["worst_window_ppm"] == pytest.approx(error * 1e6, abs=1)
    assert result["drift_cycles"] == pytest.approx(error * N * 40, abs=1e-4)


@pytest.mark.parametrize("drift", [0.05, -0.05])
def test_lock_decision_rejects_a_slow_phase_drift(drift):
    t, v = ring(lambda t: drift * t / (40 * T_REF))
    result = measure.lock_decision(t, v, LOCK_REF, N, F_REF)
    assert result["locked"] is False
    assert result["drift_cycles"] == pytest.approx(drift, abs=1e-4)
    assert result["freq_err_ppm"] == pytest.approx(drift / (40 * N) * 1e6, abs=1)
    assert abs(result["worst_window_ppm"]) < 500


def test_lock_decision_accepts_a_drift_under_the_limit():
    t, v = ring(lambda t: 0.01 * t / (40 * T_REF))
    result = measure.lock_decision(t, v, LOCK_REF, N, F_REF)
    assert result["locked"] is True
    assert result["drift_cycles"] == pytest.approx(0.01, abs=1e-4)


@pytest.mark.parametrize("first, second, worst", [
    (300e-6, -100e-6, 300e-6),
    (-100e-6, 300e-6, 300e-6),
    (100e-6, -300e-6, -300e-6),
    (-300e-6, 100e-6, -300e-6),
])
def test_lock_decision_worst_window_in_both_orders(first, second, worst):
    # the judged cycles run from LOCK_REF[8]; the error steps after 20 of them
    step = LOCK_REF[28]

    def extra(t):
        return F_RING * (first * np.minimum(t, step) + second * np.maximum(t - step, 0))

    t, v = ring(extra)
    result = measure.lock_decision(t, v, LOCK_REF, N, F_REF)
    assert result["worst_window_ppm"] == pytest.approx(worst * 1e6, abs=2)
    assert result["freq_err_ppm"] == pytest.approx((first + second) / 2 * 1e6, abs=2)
    assert result["drift_cycles"] == pytest.approx(N * 20 * (first + second), abs=1e-3)
    assert result["locked"] is False


def test_lock_decision_window_tolerance_alone():
    # a 2 % burst for one reference cycle, undone over the 17 after it: no drift, but a window sees it
    burst = LOCK_REF[30]

    def extra(t):
        ramp = np.clip((t - burst) / T_REF, 0, 1) - np.clip((t - burst - T_REF) / (17 * T_REF), 0, 1)
        return 0.02 * N * ramp

    t, v = ring(extra)
    result = measure.lock_decision(t, v, LOCK_REF, N, F_REF)
    assert abs(result["drift_cycles"]) < 1e-3
    assert result["worst_window_ppm"] == pytest.approx(0.02 / 16 * 1e6, rel=1e-2)
    assert result["locked"] is False
    assert measure.lock_decision(t, v, LOCK_REF, N, F_REF, tolerance=2e-3)["locked"] is True


def test_lock_decision_rejects_bad_input():
    t, v = ring(lambda t: 0 * t)
    with pytest.raises(ValueError, match="cover"):
        measure.lock_decision(t, v, LOCK_REF[:30], N, F_REF)
    short_t, short_v = ring(lambda t: 0 * t, stop=30)
    with pytest.raises(ValueError, match="cover"):
        measure.lock_decision(short_t, short_v, LOCK_REF, N, F_REF)
    with pytest.raises(ValueError, match="spacing"):
        measure.lock_decision(t, v, LOCK_REF, N / 2, 2 * F_REF)
    with pytest.raises(ValueError, match="window"):
        measure.lock_decision(t, v, LOCK_REF, N, F_REF, window=41)
    for keyword in ({"cycles": 0}, {"window": 2.5}, {"tolerance": -1e-4}, {"drift_limit": np.nan}):
        with pytest.raises(ValueError):
            measure.lock_decision(t, v, LOCK_REF, N, F_REF, **keyword)
    for bad_n, bad_f in ((0, F_REF), (N, None), (N, -F_REF)):
        with pytest.raises(ValueError):
            measure.lock_decision(t, v, LOCK_REF, bad_n, bad_f)
    for bad_ref in ([], LOCK_REF[::-1], np.append(LOCK_REF, np.nan)):
        with pytest.raises(ValueError):
            measure.lock_decision(t, v, bad_ref, N, F_REF)
    for bad_t, bad_v in garbled(t, v).values():
        with pytest.raises(ValueError):
            measure.lock_decision(bad_t, bad_v, LOCK_REF, N, F_REF)


# beat extremes

BEAT = F_REF / 50
SWING = 20e6
BEAT_REF = (np.arange(1, 151) - 0.5) * T_REF


def beating(amplitude, stop=150):
    """A ring beating against the reference: mean offset BEAT, one ring cycle slipped per beat."""

    def phase(t):
        return (F_RING + BEAT) * t + amplitude(t) / (2 * np.pi * BEAT) * np.sin(2 * np.pi * BEAT * t)

    t, v = clock(phase, stop * T_REF, 1 / F_RING, points=40)
    return t, v, phase


def test_beat_extremes_of_a_known_beat():
    t, v, _ = beating(lambda t: SWING)
    f_min, f_max = measure.beat_extremes(t, v, BEAT_REF, N)
    # cycle means are SWING cos(2 pi k / 50) sinc(pi / 50) about the mean, with k on the peaks
    spread = SWING * np.sinc(1 / 50)
    assert f_max == pytest.approx(F_RING + BEAT + spread, abs=5e3)
    assert f_min == pytest.approx(F_RING + BEAT - spread, abs=5e3)


@pytest.mark.parametrize("growth", [0.4, -0.4])
def test_beat_extremes_with_unequal_beats_in_both_orders(growth):
    t, v, phase = beating(lambda t: SWING * (1 + growth * t / (150 * T_REF)))
    exact = np.diff(phase(BEAT_REF)) / T_REF
    kept = exact[exact.size // 10:]
    f_min, f_max = measure.beat_extremes(t, v, BEAT_REF, N)
    assert f_max == pytest.approx(kept.max(), abs=5e3)
    assert f_min == pytest.approx(kept.min(), abs=5e3)
    late = growth > 0
    assert (np.argmax(kept) > kept.size / 2) == late
    assert (np.argmin(kept) > kept.size / 2) == late


def test_beat_extremes_drop_the_first_tenth():
    start = BEAT_REF[5]

    def kick(t):
        return 0.5 * smoothstep((t - start) / (2 * T_REF))

    def phase(t):
        return (F_RING + BEAT) * t + SWING / (2 * np.pi * BEAT) * np.sin(2 * np.pi * BEAT * t) + kick(t)

    t, v = clock(phase, 150 * T_REF, 1 / F_RING, points=40)
    _, frequency = measure.cycle_mean_frequency(t, v, BEAT_REF, N)
    assert frequency.max() > F_RING + BEAT + 1.5 * SWING
    spread = SWING * np.sinc(1 / 50)
    assert measure.beat_extremes(t, v, BEAT_REF, N) == pytest.approx(
        (F_RING + BEAT - spread, F_RING + BEAT + spread), abs=5e3)


def test_beat_extremes_reject_no_beat():
    locked_t, locked_v = clock(lambda t: F_RING * t + 0.2, 150 * T_REF, 1 / F_RING, points=40)
    with pytest.raises(ValueError, match="no beat"):
        measure.beat_extremes(locked_t, locked_v, BEAT_REF, N)
    wobble_t, wobble_v = clock(lambda t: F_RING * t + 0.1 * np.sin(2 * np.pi * BEAT * t), 150 * T_REF,
                               1 / F_RING, points=40)
    with pytest.raises(ValueError, match="slip"):
        measure.beat_extremes(wobble_t, wobble_v, BEAT_REF, N)
    short_t, short_v, _ = beating(lambda t: SWING, stop=70)
    with pytest.raises(ValueError, match="no beat"):
        measure.beat_extremes(short_t, short_v, BEAT_REF[:70], N)


def test_beat_extremes_reject_bad_input():
    t, v, _ = beating(lambda t: SWING)
    for bad_n in (4, 64, 0, None):
        with pytest.raises(ValueError):
            measure.beat_extremes(t, v, BEAT_REF, bad_n)
    for bad_ref in ([], BEAT_REF[::-1], BEAT_REF + 200 * T_REF, np.append(BEAT_REF, np.inf)):
        with pytest.raises(ValueError):
            measure.beat_extremes(t, v, bad_ref, N)
    for bad_t, bad_v in garbled(t, v).values():
        with pytest.raises(ValueError):
            measure.beat_extremes(bad_t, bad_v, BEAT_REF, N)


# bisection

class Recorder:
    def __init__(self, rule):
        self.rule, self.calls = rule, []

    def __call__(self, value):
        self.calls.append(value)
        return self.rule(value)


def test_bisect_upward_boundary():
    predicate = Recorder(lambda x: x < 0.3)
    assert measure.bisect(predicate, 0.0, 1.0, 10) == (307 / 1024, 308 / 1024)
    assert predicate.calls[:2] == [0.0, 1.0]
    assert len(predicate.calls) == 12


def test_bisect_downward_boundary():
    predicate = Recorder(lambda x: x > 0.7)
    assert measure.bisect(predicate, 1.0, 0.0, 10) == (717 / 1024, 716 / 1024)
    assert len(predicate.calls) == 12


def test_bisect_checks_both_ends_first():
    for rule, message in ((lambda x: False, "False at inside"), (lambda x: True, "True at outside")):
        predicate = Recorder(rule)
        with pytest.raises(ValueError, match=message):
            measure.bisect(predicate, 0.0, 1.0, 5)
        assert predicate.calls == [0.0, 1.0]


def test_bisect_rejects_bad_input():
    for steps in (0, -1, 2.5, 1e-3, True, None):
        with pytest.raises(ValueError):
            measure.bisect(lambda x: x < 0.3, 0.0, 1.0, steps)
    for inside, outside in ((0.5, 0.5), (np.nan, 1.0), (0.0, None)):
        with pytest.raises(ValueError):
            measure.bisect(lambda x: x < 0.3, inside, outside, 5)
    with pytest.raises(ValueError, match="not a bool"):
        measure.bisect(lambda x: None if x > 0.5 else True, 0.0, 1.0, 5)


# kicks

KICK_PHASE = np.array([0.1, 0.3, 0.5, 0.7, 0.9, 0.2, 0.45, 0.8])
KICK_SHIFT = np.array([0.1, -0.15, 0.05, -0.2, 0.12, -0.08, 0.2, -0.1])


def kicked(phases=KICK_PHASE, shifts=KICK_SHIFT):
    """An ideal oscillator whose phase steps by shifts[i] within half a cycle after pulse i."""
    start = 0.37
    before = np.concatenate(([0.0], np.cumsum(shifts)[:-1]))
    cycles = 12 + 16 * np.arange(phases.size)
    pulses = (cycles + phases - start - before) / F_RING

    def phase(t):
        steps = sum(s * smoothstep((t - p) * F_RING / 0.5) for s, p in zip(shifts, pulses))
        return F_RING * t + start + steps

    t, v = clock(phase, (cycles[-1] + 16) / F_RING, 1 / F_RING)
    return t, v, pulses


@pytest.mark.parametrize("period", [None, 1 / F_RING])
def test_kick_shifts_of_an_ideal_oscillator(period):
    t, v, pulses = kicked()
    phase, shift = measure.kick_shifts(t, v, pulses, period=period)
    assert phase == pytest.approx(KICK_PHASE, abs=1e-4)
    assert shift == pytest.approx(KICK_SHIFT, abs=1e-4)


def test_kick_shifts_near_a_crossing():
    t, v, pulses = kicked(phases=np.array([0.02, 0.98]), shifts=np.array([0.1, -0.1]))
    phase, shift = measure.kick_shifts(t, v, pulses)
    assert phase == pytest.approx([0.02, 0.98], abs=1e-4)
    assert shift == pytest.approx([0.1, -0.1], abs=1e-4)


def test_kick_shifts_reject_bad_input():
    t, v, pulses = kicked()
    for bad_pulses in ([], [np.nan], pulses[::-1], [2 / F_RING], [t[-1] - 3 / F_RING], None):
        with pytest.raises(ValueError):
            measure.kick_shifts(t, v, bad_pulses)
    with pytest.raises(ValueError, match="another pulse"):
        measure.kick_shifts(t, v, [pulses[0], pulses[0] + 5 / F_RING])
    with pytest.raises(ValueError, match="too few"):
        measure.kick_shifts(t, v, [pulses[0]], fit=20)
    with pytest.raises(ValueError, match="spacing"):
        measure.kick_shifts(t, v, pulses, period=2 / F_RING)
    for keyword in ({"fit": 1}, {"settle": 0}, {"period": -1.0}, {"fit": 6.0}):
        with pytest.raises(ValueError):
            measure.kick_shifts(t, v, pulses, **keyword)
    for bad_t, bad_v in garbled(t, v).values():
        with pytest.raises(ValueError):
            measure.kick_shifts(bad_t, bad_v, pulses)


# stable zero of the kick curve

def test_stable_zero_of_a_half_cycle_periodic_curve():
    rng = np.random.default_rng(3)
    phase = rng.permutation((np.arange(64) + 0.5) / 64)
    shift = -0.1 * np.sin(4 * np.pi * (phase - 0.23))
    result = measure.stable_zero(phase, shift)
    assert result["zeros"] == pytest.approx([0.23, 0.73], abs=1e-4)
    assert result["beta"] == pytest.approx([0.4 * np.pi] * 2, rel=1e-2)
    assert result["c_max"] == pytest.approx(0.1, rel=1e-2)
    assert result["c_min"] == pytest.approx(-0.1, rel=1e-2)


@pytest.mark.parametrize("shift, zero, c_max, c_min", [
    ([0.2, 0.1, -0.05, -0.1, 0.05], 0.3 + 0.1 * 0.2 / 0.15, 0.2, -0.1),
    ([-0.2, -0.1, 0.05, 0.1, -0.05], 0.7 + 0.1 * 0.2 / 0.15, 0.1, -0.2),
])
def test_stable_zero_extremes_in_both_orders(shift, zero, c_max, c_min):
    result = measure.stable_zero([0.1, 0.3, 0.5, 0.7, 0.9], shift)
    assert result["zeros"] == pytest.approx([zero], abs=1e-12)
    assert result["beta"] == pytest.approx([0.75], rel=1e-12)
    assert result["c_max"] == c_max
    assert result["c_min"] == c_min


def test_stable_zero_wraps_past_one():
    result = measure.stable_zero([0.4, 0.1, 0.6, 0.9], [0.05, -0.05, 0.02, 0.1])
    assert result["zeros"] == pytest.approx([0.1 / 0.15 * 0.2 - 0.1], abs=1e-12)
    assert result["beta"] == pytest.approx([0.75], rel=1e-12)


def test_stable_zero_on_a_kick_exactly_at_zero():
    result = measure.stable_zero([0.1, 0.3, 0.5, 0.7], [0.1, 0.0, -0.1, 0.05])
    assert result["zeros"] == pytest.approx([0.3])
    assert result["beta"] == pytest.approx([0.5])


def test_stable_zero_rejects_bad_input():
    for phase, shift in (
        ([0.1, 0.5, 0.9], [0.1, 0.2, 0.05]),
        ([0.1, 0.5, 0.9], [-0.1, -0.2, -0.05]),
        ([0.1, 0.5, 1.0], [0.1, -0.2, 0.05]),
        ([-0.1, 0.5, 0.9], [0.1, -0.2, 0.05]),
        ([0.1, 0.5, 0.5], [0.1, -0.2, 0.05]),
        ([0.1, 0.5, 0.9], [0.1, -0.2]),
        ([0.1, 0.5, 0.9], [0.1, np.nan, 0.05]),
        ([0.1, 0.5], [0.1, -0.2]),
        ([], []),
        (None, [0.1]),
    ):
        with pytest.raises(ValueError):
            measure.stable_zero(phase, shift)


# mean power

POWER_T = np.sort(np.random.default_rng(4).uniform(0, 10e-9, 400))


def test_mean_power_of_a_supply_takes_ngspice_sign():
    drawn = np.full(POWER_T.size, -10e-3)
    assert measure.mean_power(POWER_T, [(drawn, 2.5)], POWER_T[0], POWER_T[-1]) == pytest.approx(25e-3)
    assert measure.mean_power(POWER_T, [(-drawn, 2.5)], POWER_T[0], POWER_T[-1]) == pytest.approx(-25e-3)


def test_mean_power_of_two_supplies_over_an_unaligned_window():
    ramp = -(1e-3 + 1e5 * POWER_T)
    steady = np.full(POWER_T.size, -2e-3)
    vdd = np.full(POWER_T.size, 1.2)
    start, stop = 1.234e-9, 7.89e-9
    expected = 2.5 * (1e-3 + 1e5 * (start + stop) / 2) + 1.2 * 2e-3
    found = measure.mean_power(POWER_T, [(ramp, 2.5), (steady, vdd)], start, stop)
    assert found == pytest.approx(expected, rel=1e-12)


def test_mean_power_integrates_over_time_not_samples():
    t = np.concatenate((np.linspace(0, 1e-9, 1001), [2e-9, 3e-9]))
    current = np.where(t <= 1e-9, -1e-3, -5e-3)
    expected = (1e-3 * 1e-9 + 3e-3 * 1e-9 + 5e-3 * 1e-9) / 3e-9
    assert measure.mean_power(t, [(current, 1.0)], 0.0, 3e-9) == pytest.approx(expected, rel=1e-12)


def test_mean_power_rejects_bad_input():
    current = np.full(POWER_T.size, -1e-3)
    start, stop = POWER_T[0], POWER_T[-1]
    for pairs in ([], None, [(current[:-1], 2.5)], [(current, np.nan)], [(current, np.ones(3))],
                  [current], [(current, 2.5, 1.0)], [(np.full(POWER_T.size, np.nan), 2.5)]):
        with pytest.raises(ValueError):
            measure.mean_power(POWER_T, pairs, start, stop)
    for window in ((start - 1e-9, stop), (start, stop + 1e-9), (stop, start), (start, start), (np.nan, stop)):
        with pytest.raises(ValueError):
            measure.mean_power(POWER_T, [(current, 2.5)], *window)
    for bad_t in ([], POWER_T[::-1], None):
        with pytest.raises(ValueError):
            measure.mean_power(bad_t, [(current, 2.5)], start, stop)
