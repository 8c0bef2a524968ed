"""The logic bench's checks of the ignored decisions, the decision totals and the polarity rule."""

import pytest

from model.calibration import POLARITY_TIMED
from rtl.tb.bench import RULES_LEAD, Sample, countable, early_locks, quiet_since, totals_misses, tracking_runs

INJECTED_FROM = 4
TRACK_FROM = 30


def pulses(count=90, injected_from=INJECTED_FROM, track_from=TRACK_FROM, lock_at=None, other=()):
    """CAL with injection from injected_from, TRACK from track_from; polarity of the other
    state at the cycles in other."""
    samples = []
    for cycle in range(count):
        injecting = cycle >= injected_from
        state = "TRACK" if cycle >= track_from else "CAL" if injecting else "ACQ"
        outputs = {"inj_en": int(injecting), "bias_en": 1, "lock": int(lock_at is not None and cycle >= lock_at)}
        polarity = 1 - POLARITY_TIMED if cycle in other else POLARITY_TIMED
        samples.append(Sample(cycle, 0, outputs, False, 0.0, 0, polarity, True, state, cycle % 3 == 0,
                              16, None))
    return samples


def with_totals(samples, latency=4, extra=(), swap=False):
    """Totals as a correct logic keeps them, latency pulses late, plus the pulses in extra."""
    taken = countable(samples)
    early = late = 0
    for index, sample in enumerate(samples):
        if sample.cycle % 2 == 0:
            for j in (index - latency - 1, index - latency):
                if j < 0:
                    continue
                decision = samples[j].early if j in extra else taken[j]
                if decision is None:
                    continue
                if bool(decision) != swap:
                    early += 1
                else:
                    late += 1
        sample.totals = (early, late)
    return samples


def counted(samples):
    return [i for i, decision in enumerate(countable(samples)) if decision is not None]


def test_tracking_runs():
    samples = pulses()
    assert tracking_runs(samples) == [(TRACK_FROM, 89)]
    for sample in samples[50:55]:
        sample.state = "LOL"
    assert tracking_runs(samples) == [(TRACK_FROM, 49), (55, 89)]


def test_rules_ignore_the_sixteen_pulses_from_before_track():
    samples = pulses()
    first = TRACK_FROM - RULES_LEAD + 16
    assert counted(samples) == list(range(first, 90))
    assert [countable(samples)[i] for i in counted(samples)] == [samples[i].early for i in counted(samples)]


def test_without_cal_the_ignored_pulses_are_the_first_injected():
    samples = pulses(injected_from=TRACK_FROM + 2)
    assert counted(samples)[0] == TRACK_FROM + 2 + 16


def test_the_other_polarity_is_never_counted():
    samples = pulses(other=(60, 61))
    assert 60 not in counted(samples) and 61 not in counted(samples) and 62 in counted(samples)
    assert counted(samples)[0] == TRACK_FROM - RULES_LEAD + 16


def test_a_new_attempt_ignores_its_first_pulses_again():
    samples = pulses()
    for sample in samples[50:56]:
        sample.state = "BAND"
        sample.outputs["inj_en"] = 0
    assert 49 in counted(samples) and 55 not in counted(samples)
    assert 56 + 15 not in counted(samples) and 56 + 16 in counted(samples)


@pytest.mark.parametrize("lock_at, early", [(TRACK_FROM + 256, False), (TRACK_FROM + 255, True)])
def test_lock_counted_from_the_start_of_track(lock_at, early):
    samples = pulses(count=320, lock_at=lock_at)
    assert bool(early_locks(samples)) == early


def test_lock_counted_from_the_latest_run():
    samples = pulses(count=400, lock_at=350)
    for sample in samples[60:100]:
        sample.state = "BAND"
    assert quiet_since(samples, samples[350]) == 100
    assert early_locks(samples) == ["cycle 350 from 100"]
    samples = pulses(count=400, lock_at=356)
    for sample in samples[60:100]:
        sample.state = "BAND"
    assert early_locks(samples) == []


def test_lock_rise_outside_track_is_early():
    samples = pulses(count=40, track_from=100, lock_at=20)
    assert early_locks(samples) == ["cycle 20 from None"]


def test_correct_totals_pass():
    assert totals_misses(with_totals(pulses())) == ([], [], [])
    assert totals_misses(with_totals(pulses(other=(61,)))) == ([], [], [])


@pytest.mark.parametrize("fault", [
    {"extra": (TRACK_FROM - RULES_LEAD + 15,)},
    {"extra": (TRACK_FROM - RULES_LEAD - 1,)},
    {"latency": 5},
    {"latency": 3},
    {"swap": True},
])
def test_wrong_totals_are_found(fault):
    _, _, wrong = totals_misses(with_totals(pulses(), **fault))
    assert wrong


def test_a_counted_other_polarity_is_found():
    samples = pulses(other=(61,))
    _, _, wrong = totals_misses(with_totals(samples, extra=(61,)))
    assert wrong


def test_dropped_tail_allowed_only_outside_track_and_lock():
    samples = with_totals(pulses(count=60))
    for sample in samples[50:]:
        sample.totals = samples[49].totals
    assert totals_misses(samples)[2]
    for sample in samples[50:]:
        sample.state = "LOL"
    assert totals_misses(samples) == ([], [], [])


def test_unknown_totals_and_an_odd_stop_fail():
    samples = with_totals(pulses())
    samples[33].totals = None
    assert totals_misses(samples)[0] == [33]
    samples = with_totals(pulses())
    del samples[40]
    assert totals_misses(samples)[1]
