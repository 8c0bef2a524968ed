"""Tests of CAL's search in the model, on decision maps with known answers."""

import math

import pytest

from model import calibration
from model.calibration import FAIL, FOUND, Search, longest, run, step_cycles, turn_map

PERIOD_PS = 416.667


def periodic_map(step_ps, turn, window_end, shift=0.0, period_ps=PERIOD_PS):
    """Readings of a sampler whose decision turns early at `turn` and whose polarity leaves the
    timed state at `window_end`, both repeating every ring period of delay; shift moves the
    ring by that share of a cycle (0.5 for a state half a cycle away)."""
    def reading(code):
        x = shift + (code - turn) * step_ps / period_ps
        timing = (x % 1.0) < 0.5
        timed = ((x - (window_end - turn) * step_ps / period_ps + 0.5) % 1.0) < 0.5
        return int(timing != (not timed)), int(timed)
    return reading


CORNERS = {
    "tt": (2.15, 29.5, 76.5, PERIOD_PS),
    "slow": (3.34, 25.5, 52.5, PERIOD_PS),
    "fast": (1.32, 31.5, 112.5, PERIOD_PS),
    "tt at 1.8 GHz": (2.15, 46.5, 98.5, 555.556),
}


def corner(name, shift=0.0):
    step, turn, end, period = CORNERS[name]
    return periodic_map(step, turn, end, shift, period)


@pytest.mark.parametrize("name, final, cycles", [
    ("slow", 26, 224), ("tt", 30, 224), ("fast", 32, 224), ("tt at 1.8 GHz", 47, 238)])
def test_search_lands_on_the_turn_at_every_corner(name, final, cycles):
    search = run(corner(name))
    assert (search.end, search.final, search.restarts) == (FOUND, final, 0)
    assert search.cycles == cycles
    coarse = [code for kind, code, _, _ in search.steps if kind == calibration.COARSE]
    assert coarse == list(range(0, final + calibration.CAL_COARSE_STEP, calibration.CAL_COARSE_STEP))[:len(coarse)]
    assert coarse[-1] >= final > coarse[-1] - calibration.CAL_COARSE_STEP


@pytest.mark.parametrize("name", sorted(CORNERS))
def test_one_reading_a_code_ends_on_the_same_code(name):
    assert run(corner(name), coarse=1, bisection=1, check=1).final == run(corner(name)).final


def test_a_search_started_above_the_window_meets_the_other_state_at_slow():
    # the reason for starting at code 0: from 63 the first early code at slow is 88
    reading = corner("slow")
    assert [code for code in range(63, 128) if reading(code)[0]][0] == 88
    assert reading(88)[1] == 0


def test_second_state_at_slow_is_calibrated_at_its_own_turn():
    # half a cycle away every polarity reading inverts and every decision stays, so the
    # trim, a whole period at slow, brackets that state's turn with the timed polarity
    search = run(corner("slow", 0.5))
    assert (search.end, search.final) == (FOUND, 88)


def test_second_state_at_fast_cannot_be_bracketed():
    search = run(corner("fast", 0.5))
    assert search.end == FAIL and search.restarts == 1
    assert search.misses == [f"no code up to {calibration.DLY_TOP} reads early in the timed state"] * 2


def test_turn_below_the_trim_fails_after_one_restart():
    search = run(turn_map(0))
    assert search.end == FAIL and search.restarts == 1 and search.final is None
    assert "below the trim" in search.misses[0]
    assert search.cycles == 2 * step_cycles(8, 16)


@pytest.mark.parametrize("first, steps", [(1, 7), (16, 7), (17, 8), (112, 13), (113, 13), (120, 14), (127, 14)])
def test_edges_of_the_trim(first, steps):
    search = run(turn_map(first))
    assert search.final == first and len(search.steps) == steps


def test_a_hit_needs_more_than_half():
    # 4 of 8 early is no hit, 5 of 8 is one
    search = Search()
    for k in range(8):
        search.tell(int(k < 4), 1)
    assert search.steps[-1] == (calibration.COARSE, 0, False, False) and search.code == 16
    search = Search()
    for k in range(8):
        search.tell(int(k < 5), 1)
    assert search.end is None and search.misses == ["code 0 reads early in the timed state: the turn lies below the trim"]


def test_other_state_at_the_final_check_restarts_then_fails():
    search = Search()
    hopped = False
    while search.end is None:
        if search.kind == calibration.CHECK:
            hopped = True
        early, timed = turn_map(30)(search.code)
        search.tell(early, 0 if hopped and search.kind == calibration.CHECK else timed)
    assert search.end == FAIL and search.restarts == 1
    assert search.misses == ["the final code 30 reads the other state"] * 2


def test_one_reading_of_the_other_state_is_enough_at_the_check():
    search = Search()
    while search.kind != calibration.CHECK:
        search.tell(*turn_map(30)(search.code))
    for k in range(8):
        search.tell(1, int(k != 5))
    assert search.restarts == 1 and search.end is None and search.code == 0


def test_step_cycles_of_the_logic():
    assert step_cycles(8) == 14
    assert step_cycles(32) == 38
    assert step_cycles(8, 16) == 30
    assert step_cycles(1) == 6
    assert step_cycles(9) == 14 and step_cycles(10) == 16


def test_longest_search_over_the_trim():
    code, search = longest()
    assert code == 127 and search.cycles == 308
    # every other turn is shorter or as long, and of equal lengths the highest is taken
    assert all(run(turn_map(first)).cycles <= search.cycles for first in range(1, 128))
    assert run(turn_map(120)).cycles == search.cycles and run(turn_map(113)).cycles < search.cycles


def test_cycles_add_up_a_restart():
    first = run(turn_map(30))
    search = Search()
    while search.end is None:
        early, timed = turn_map(30)(search.code)
        search.tell(early, 0 if search.kind == calibration.CHECK and search.restarts == 0 else timed)
    assert search.end == FOUND and search.restarts == 1
    assert search.cycles == 2 * first.cycles


@pytest.mark.parametrize("reading", [(2, 1), (1, None), (0.5, 1), ("1", 0)])
def test_garbled_reading_fails(reading):
    with pytest.raises(ValueError):
        Search().tell(*reading)


@pytest.mark.parametrize("options", [{"coarse": 0}, {"bisection": -1}, {"check": 1.0}, {"coarse": True},
                                     {"restarts": -1}, {"restarts": None}])
def test_garbled_options_fail(options):
    with pytest.raises(ValueError):
        Search(**options)


def test_no_reading_after_the_end():
    search = run(turn_map(30))
    with pytest.raises(RuntimeError):
        search.tell(1, 1)
    assert math.isfinite(search.cycles)
