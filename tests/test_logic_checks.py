"""The logic bench's checks of the ignored decisions, the decision totals and the polarity rule."""

import pytest

from rtl.tb.bench import Sample, countable, early_locks, quiet_since, totals_misses

INJECTED_FROM = 4
CHANGE_AT = 30


def pulses(count=80, injected_from=INJECTED_FROM, changes=(CHANGE_AT,), lock_at=None, state="TRACK"):
    samples, polarity = [], 0
    for cycle in range(count):
        if cycle in changes:
            polarity ^= 1
        injecting = cycle >= injected_from
        outputs = {"inj_en": int(injecting), "bias_en": 1, "lock": int(lock_at is not None and cycle >= lock_at)}
        samples.append(Sample(cycle, 0, outputs, False, 0.0, 0, polarity, True, state if injecting else "ACQ",
                              cycle % 3 == 0, 16, None))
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


def test_ignored_pulses_after_inj_en_and_a_polarity_change():
    samples = pulses()
    expected = list(range(INJECTED_FROM + 16, CHANGE_AT)) + list(range(CHANGE_AT + 17, 80))
    assert counted(samples) == expected
    assert [countable(samples)[i] for i in expected] == [samples[i].early for i in expected]


def test_a_second_change_inside_the_window_restarts_it():
    samples = pulses(changes=(CHANGE_AT, CHANGE_AT + 5))
    assert counted(samples)[-1] == 79
    assert counted(samples)[10] == CHANGE_AT + 5 + 17


def test_a_new_attempt_ignores_its_first_pulses_again():
    samples = pulses(changes=())
    for sample in samples[40:44]:
        sample.outputs["inj_en"] = 0
    assert 43 not in counted(samples) and 44 + 15 not in counted(samples) and 44 + 16 in counted(samples)


@pytest.mark.parametrize("lock_at, early", [(INJECTED_FROM + 256, False), (INJECTED_FROM + 255, True)])
def test_lock_counted_from_inj_en(lock_at, early):
    samples = pulses(count=300, changes=(), lock_at=lock_at)
    assert bool(early_locks(samples)) == early


def test_lock_counted_from_the_later_of_inj_en_and_a_change():
    samples = pulses(count=320, changes=(40,), lock_at=290)
    rise = samples[290]
    assert quiet_since(samples, rise) == 40
    assert early_locks(samples) == ["cycle 290 from 40"]
    assert early_locks(pulses(count=320, changes=(40,), lock_at=296)) == []


def test_a_change_before_injection_does_not_count():
    samples = pulses(count=300, injected_from=10, changes=(5,), lock_at=266)
    assert quiet_since(samples, samples[266]) == 10
    assert early_locks(samples) == []


def test_lock_rise_without_injection_is_early():
    samples = pulses(count=40, injected_from=100, changes=(), lock_at=20)
    assert early_locks(samples) == ["cycle 20 from None"]


def test_correct_totals_pass():
    assert totals_misses(with_totals(pulses())) == ([], [], [])


@pytest.mark.parametrize("fault", [
    {"extra": (INJECTED_FROM + 15,)},
    {"extra": (CHANGE_AT,)},
    {"extra": (CHANGE_AT + 16,)},
    {"latency": 5},
    {"latency": 3},
    {"swap": True},
])
def test_wrong_totals_are_found(fault):
    _, _, wrong = totals_misses(with_totals(pulses(), **fault))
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
