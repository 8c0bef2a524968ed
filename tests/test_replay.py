"""Tests of the refbuf replay: its recorded source and resistances, its table, and the comparison with the full deck."""

import functools

import numpy as np
import pytest

from benches import kicks, replay

VDD = 1.2
EDGE_AT = 5e-9
FALL_AT = EDGE_AT + kicks.EDGE + kicks.HIGH
R_IDLE = {"p": 40.0, "n": 90.0}
R_PULSE = {"p": 200.0, "n": 220.0}
LOAD = 30e-15
STEP = 0.5e-12


def source_of(name, t):
    """The refbuf's own voltage: a 170 ps pulse 0.47 ns after the edge, with a 20 mV glitch after the fall."""
    rise = np.clip((t - EDGE_AT - 0.46e-9) / 30e-12, 0, 1) * np.clip((EDGE_AT + 0.66e-9 - t) / 30e-12, 0, 1)
    glitch = 0.02 * np.exp(-0.5 * ((t - FALL_AT - 0.45e-9) / 20e-12) ** 2)
    return VDD * rise + glitch if name == "p" else VDD * (1 - rise) - glitch


@functools.lru_cache(maxsize=None)
def lines_of(test_current, r_pulse):
    """Lines driven by source_of through a conductance that follows the line, into LOAD and a
    small ring current, integrated by backward Euler with the conductance taken at each new
    sample."""
    t = np.arange(0.0, FALL_AT + replay.AFTER + 0.15e-9, STEP)
    table = {"time": t}
    for name, r_active in zip(replay.LINES, r_pulse):
        source = source_of(name, t)
        idle, active = (0.0, VDD) if name == "p" else (VDD, 0.0)
        ring = 2e-6 * np.sin(2 * np.pi * 2.4e9 * t)
        v = np.empty_like(t)
        i = np.empty_like(t)
        previous = source[0] + (test_current - ring[0]) * R_IDLE[name]
        for k in range(t.size):
            guess = previous
            for _ in range(4):
                g = replay.conductance(guess, idle, active, R_IDLE[name], r_active)
                guess = (LOAD / STEP * previous + g * source[k] + test_current - ring[k]) / (LOAD / STEP + g)
            v[k] = previous = guess
            i[k] = g * (source[k] - v[k])
        table[f"v(inj_{name})"] = v
        table[f"i(vout_{name})"] = i
    return table


def recording(test_current=0.0, r_pulse=R_PULSE, sign=1.0):
    """A recording of both lines; `sign` flips the current's reading."""
    table = dict(lines_of(test_current, tuple(r_pulse[name] for name in replay.LINES)))
    for name in replay.LINES:
        table[f"i(vout_{name})"] = sign * table[f"i(vout_{name})"]
    return table


@pytest.fixture(scope="module")
def found():
    return replay.record(recording(), recording(20e-6), EDGE_AT, FALL_AT, VDD)


def test_thevenin_and_conductance_known_answers():
    assert replay.thevenin(0.5, 1e-3, 1 / 200) == pytest.approx(0.7)
    assert replay.thevenin(0.5, -1e-3, 1 / 200) == pytest.approx(0.3)
    g = replay.conductance([0.0, 0.6, 1.2, 1.5], 0.0, 1.2, 40.0, 200.0)
    assert g == pytest.approx([1 / 40, 0.5 / 40 + 0.5 / 200, 1 / 200, 1 / 200])
    assert replay.fraction([1.2, 0.3, -0.1], 1.2, 0.0) == pytest.approx([0.0, 0.75, 1.0])


def test_record_reads_both_resistances_of_each_line(found):
    for name in replay.LINES:
        levels = found["levels"][name]
        assert levels["r_idle"] == pytest.approx(R_IDLE[name], rel=0.01)
        assert levels["r_active"] == pytest.approx(R_PULSE[name], rel=0.02)


def test_record_gives_back_the_source_in_both_windows(found):
    for key, start in (("rise", EDGE_AT), ("fall", FALL_AT)):
        t = found[key]["t"] + start
        assert found[key]["t"][0] == pytest.approx(-replay.BEFORE, abs=STEP)
        assert found[key]["t"][-1] == pytest.approx(replay.AFTER, abs=STEP)
        for name in replay.LINES:
            # the resistances as read, up to 1% off, leave about a millivolt on the edges
            assert np.max(np.abs(found[key][f"th_{name}"] - source_of(name, t))) < 1.5e-3


def test_record_tells_a_doubled_resistance_apart():
    doubled = {name: 2 * r for name, r in R_PULSE.items()}
    again = replay.record(recording(r_pulse=doubled), recording(20e-6, r_pulse=doubled), EDGE_AT, FALL_AT, VDD)
    for name in replay.LINES:
        assert again["levels"][name]["r_active"] == pytest.approx(doubled[name], rel=0.03)


def test_record_refuses_a_reversed_current_a_missing_column_or_a_short_run():
    with pytest.raises(ValueError, match="resistance"):
        replay.record(recording(sign=-1.0), recording(20e-6, sign=-1.0), EDGE_AT, FALL_AT, VDD)
    table = recording()
    del table["i(vout_n)"]
    with pytest.raises(ValueError, match="i\\(vout_n\\)"):
        replay.record(table, recording(20e-6), EDGE_AT, FALL_AT, VDD)
    short = {key: values[: int(0.8 * values.size)] for key, values in recording().items()}
    with pytest.raises(ValueError, match="fall"):
        replay.record(short, recording(20e-6), EDGE_AT, FALL_AT, VDD)
    with pytest.raises(ValueError, match="test current"):
        replay.record(recording(), recording(), EDGE_AT, FALL_AT, VDD)


def test_events_place_falls_after_each_edge_and_refuse_overlaps():
    rises, falls = replay.events([5e-9, 12e-9], kicks.EDGE, 3.23e-9)
    assert list(rises) == [5e-9, 12e-9]
    assert falls == pytest.approx([8.33e-9, 15.33e-9])
    with pytest.raises(ValueError):
        replay.events([5e-9, 6e-9], kicks.EDGE, kicks.HIGH)
    with pytest.raises(ValueError):
        replay.events([5e-9], kicks.EDGE, 1.0e-9)
    with pytest.raises(ValueError):
        replay.events([12e-9, 5e-9], kicks.EDGE, kicks.HIGH)
    with pytest.raises(ValueError):
        replay.events([], kicks.EDGE, kicks.HIGH)


def test_source_table_puts_each_record_at_its_edge(found):
    rises, falls = replay.events([5e-9, 20e-9], kicks.EDGE, kicks.HIGH)
    rows = replay.source_table(found, rises, falls)
    assert rows[0, 0] == 0.0 and rows[-1, 0] == replay.HOLD
    assert np.all(np.diff(rows[:, 0]) > 0)
    t = rows[:, 0]
    column = 1 + replay.COLUMNS.index("th_p")
    for start in rises:
        # the pulse's middle lies 0.56 ns after each rising edge
        assert np.interp(start + 0.56e-9, t, rows[:, column]) == pytest.approx(VDD, abs=0.01)
        assert np.interp(start - 0.05e-9, t, rows[:, column]) == pytest.approx(0.0, abs=1e-3)
    # the fall's glitch, 0.45 ns after each fall, and nothing between the records
    for start in falls:
        assert np.interp(start + 0.45e-9, t, rows[:, column]) == pytest.approx(0.02, abs=2e-3)
    assert np.interp(15e-9, t, rows[:, column]) == pytest.approx(0.0, abs=1e-3)
    assert rows[0, column] == pytest.approx(0.0, abs=1e-3)


def test_netlist_reads_every_column_and_keeps_the_truncation_tolerance():
    text = replay.netlist("drive.txt")
    assert "%vd([th_p 0 g_p 0 th_n 0 g_n 0])" in text
    assert 'file="drive.txt"' in text
    assert ".option xtrtol=7" in text
    for name in replay.LINES:
        assert f"bdrive_{name} inj_{name} 0 i=(v(inj_{name})-v(th_{name}))*v(g_{name})" in text


def test_deck_with_the_replay_has_no_refbuf_and_keeps_the_ring_and_the_reference():
    text = kicks.deck_text(None, drive_lines=replay.netlist("drive.txt"))
    assert "xrefbuf" not in text and "cclk_clk75" not in text
    assert "xring inj_p inj_n" in text and "adrive" in text
    # the reference's corners stay as breakpoints, into its 50 ohm alone
    assert ".include reference.spice" in text and "rref refsrc 0 50" in text
    assert "xrefbuf" in kicks.deck_text(None)


def degrees(values):
    return np.asarray(values, dtype=float) / 360


PHASES = degrees([10, 55, 100, 145, 190, 235, 280, 325])
SHIFTS = degrees([-80, -60, -20, 5, 30, 40, 10, -40])


def test_compare_known_answer():
    replayed = SHIFTS + degrees([0.1, -0.2, 0.0, 0.3, -0.1, 0.0, 0.2, -0.05])
    verdict = replay.compare(PHASES, SHIFTS, PHASES + degrees(0.01), replayed)
    assert verdict["difference"] * 360 == pytest.approx([0.1, -0.2, 0.0, 0.3, -0.1, 0.0, 0.2, -0.05])
    assert verdict["worst"] * 360 == pytest.approx(0.3)
    assert verdict["passed"]


@pytest.mark.parametrize("order", [1, -1])
def test_compare_keeps_the_sign_of_the_larger_difference_in_either_order(order):
    errors = degrees([0.0, 0.35, 0.0, 0.0, -0.45, 0.0, 0.0, 0.0])[::order]
    verdict = replay.compare(PHASES, SHIFTS, PHASES, SHIFTS + errors)
    assert verdict["worst"] * 360 == pytest.approx(-0.45)
    assert verdict["passed"]


@pytest.mark.parametrize("error", [0.6, -0.6, 1.0])
def test_compare_fails_past_half_a_degree_either_way(error):
    errors = np.zeros(PHASES.size)
    errors[3] = error / 360
    verdict = replay.compare(PHASES, SHIFTS, PHASES, SHIFTS + errors)
    assert not verdict["passed"]
    assert verdict["worst"] * 360 == pytest.approx(error)


def test_compare_refuses_other_phases_or_missing_and_unequal_rows():
    with pytest.raises(ValueError, match="apart"):
        replay.compare(PHASES, SHIFTS, PHASES + degrees(0.2), SHIFTS)
    with pytest.raises(ValueError, match="missing"):
        replay.compare(PHASES, None, PHASES, SHIFTS)
    with pytest.raises(ValueError, match="number"):
        replay.compare(PHASES, SHIFTS, PHASES[:-1], SHIFTS[:-1])
    with pytest.raises(ValueError):
        replay.compare(PHASES, SHIFTS, PHASES, np.full(PHASES.size, np.nan))
    with pytest.raises(ValueError):
        replay.compare([], [], [], [])
