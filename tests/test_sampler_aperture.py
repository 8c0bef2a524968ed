"""The sampler bench's aperture search, hold check and pulse check on signals with known answers."""

import math
import pickle

import numpy as np
import pytest

from benches import sampler
from benches.sampler import EARLY, LATE, BenchError


# bisection and turn

def test_bisection_finds_a_known_turn():
    turn, gap = sampler.bisect(lambda x: (x < 37.3, x), -60.0, 140.0, 10)
    assert abs(turn - 37.3) <= gap
    assert gap < 0.25


def test_bisection_uses_the_measured_places():
    # every reading is taken 2 ps later than asked; the turn is where the latch turned
    turn, gap = sampler.bisect(lambda x: (x + 2.0 < 37.3, x + 2.0), -60.0, 140.0, 10)
    assert abs(turn - 37.3) <= gap


def test_a_reversed_reading_never_turns():
    with pytest.raises(BenchError, match="never turn"):
        sampler.bisect(lambda x: (x > 37.3, x), -60.0, 140.0, 10)


def test_a_reading_that_turns_twice_fails():
    with pytest.raises(BenchError, match="more than once"):
        sampler.turn_of([(1.0, True), (3.0, False), (5.0, True)])


@pytest.mark.parametrize("readings", [[(2.0, True), (4.0, False)], [(4.0, False), (2.0, True)]])
def test_turn_in_either_order(readings):
    assert sampler.turn_of(readings) == (3.0, 2.0)


def test_bisection_needs_a_step():
    with pytest.raises(BenchError):
        sampler.bisect(lambda x: (True, x), 0.0, 1.0, 0)


# hold check

def wave(values):
    time = np.linspace(0.0, 1e-9, len(values))
    return time, np.asarray(values, dtype=float)


def test_a_held_master_keeps_its_sign():
    time, master = wave([-0.1, 0.05, 0.2, 0.25, 0.22, 0.2])
    assert sampler.held(time, master, 0.3e-9, 1e-9) == 1


def test_a_master_that_turns_in_the_hold_is_counted():
    time, master = wave([0.1, 0.2, 0.2, 0.05, -0.02, -0.1])
    assert sampler.held(time, master, 0.3e-9, 1e-9) == 0


def test_the_hold_check_needs_samples():
    time, master = wave([0.1, 0.2])
    with pytest.raises(BenchError):
        sampler.held(time, master, 0.4e-9, 0.5e-9)


def hold_table(slave_open=0.5e-9, hold_end=1.5e-9, turn=None):
    time = np.linspace(0.0, 3e-9, 3001)
    master = np.full(time.size, 0.2)
    if turn is not None:
        master[time > turn] = -0.2
    return {
        "time": time,
        "slave_v": np.where(time > slave_open, 1.2, 0.0),
        "hold_v": np.where((time > 0.1e-9) & (time < hold_end), 1.2, 0.0),
        "ap_v": master,
        "bp_v": np.full(time.size, -0.2),
    }


def test_hold_checks_per_master():
    rows = [{"edge": 0.05e-9}]
    assert sampler.hold_checks(hold_table(), 1.2, rows) == [(1, 1)]
    assert sampler.hold_checks(hold_table(turn=1.0e-9), 1.2, rows) == [(0, 1)]
    # a turn after the hold's end is not the hold's
    assert sampler.hold_checks(hold_table(turn=2.0e-9), 1.2, rows) == [(1, 1)]


def test_a_hold_that_never_ends_fails():
    with pytest.raises(BenchError, match="never ends"):
        sampler.hold_checks(hold_table(hold_end=9e-9), 1.2, [{"edge": 0.05e-9}])


def test_a_hold_that_ends_before_the_slave_opens_fails():
    with pytest.raises(BenchError, match="before the slave opens"):
        sampler.hold_checks(hold_table(slave_open=1.8e-9), 1.2, [{"edge": 0.05e-9}])


# pulse check

PERIOD = 1e12 / 2.4e9


def test_pulse_margin_known_answer():
    # the pulse reaches s3 three eighths of a period after s0
    margin = sampler.pulse_margin(10.0, -60.0, 30.0, PERIOD)
    assert margin == pytest.approx(-60.0 + 3 * PERIOD / 8 - 10.0)


def test_pulse_margin_follows_the_stage():
    assert sampler.pulse_margin(-60.0, -100.0, -10.0, PERIOD, stage=1) == pytest.approx(-100.0 + PERIOD / 8 + 60.0)
    with pytest.raises(BenchError, match="inside the pulse"):
        sampler.pulse_margin(10.0, -60.0, 30.0, PERIOD, stage=1)


def test_a_crossing_inside_the_pulse_fails():
    with pytest.raises(BenchError, match="inside the pulse"):
        sampler.pulse_margin(100.0, -60.0, 30.0, PERIOD)


def test_a_crossing_after_the_pulse_fails():
    with pytest.raises(BenchError, match="after the pulse"):
        sampler.pulse_margin(200.0, -60.0, 30.0, PERIOD)


@pytest.mark.parametrize("values", [(math.nan, -60.0, 30.0, PERIOD), (10.0, None, 30.0, PERIOD),
                                    (10.0, 30.0, -60.0, PERIOD), (10.0, -60.0, 30.0, 0.0)])
def test_pulse_check_refuses_garbled_input(values):
    with pytest.raises(BenchError):
        sampler.pulse_margin(*values)


# the whole search on a latch model

class Latch:
    """Timing latch that turns at turn_ps, leaning hysteresis_ps towards its last decision."""

    def __init__(self, turn_ps, hysteresis_ps, swapped_state=None, slip=None):
        self.turn = turn_ps
        self.hysteresis = hysteresis_ps
        self.swapped_state = swapped_state
        self.slip = slip
        self.previous = None

    def rows(self, search, state, first, step, cycles=2):
        search.count += 1
        rows = []
        for k in range(cycles):
            crossing = first - k * step
            lean = 0.0 if self.previous is None else (0.5 if self.previous else -0.5) * self.hysteresis
            early = crossing < self.turn + lean
            self.previous = early
            told = early != (state == self.swapped_state)
            rows.append({"edge": float(k), "offset": crossing * 1e-12, "a": early != (state == 1),
                         "polarity": state == 1, "early": told and k > 0, "late": (not told) and k > 0})
        search.holds += [(1, 1)] * cycles if self.slip is None else [(1, 0)] * cycles
        return rows


def model_aperture(monkeypatch, latch):
    monkeypatch.setattr(sampler.spice, "corners", lambda: {"tt": {"vdd": 1.2}})
    monkeypatch.setattr(sampler.Aperture, "run", lambda self, *args, **kwargs: latch.rows(self, *args, **kwargs))
    return sampler.aperture("tt", "unused")


def test_aperture_and_hysteresis_of_a_known_latch(monkeypatch):
    figures = model_aperture(monkeypatch, Latch(47.0, 1.0))
    assert figures["aperture_ps"] == pytest.approx(47.0, abs=figures["bracket_ps"])
    assert figures["hysteresis_ps"] == pytest.approx(1.0, abs=2 * figures["bracket_ps"])
    assert figures["bracket_ps"] < 0.3
    assert figures["hold_changed_timing"] == 0 and figures["hold_changed_polarity"] == 0
    pickle.dumps(figures)


def test_a_latch_without_memory_reads_no_hysteresis(monkeypatch):
    figures = model_aperture(monkeypatch, Latch(-20.0, 0.0))
    assert figures["aperture_ps"] == pytest.approx(-20.0, abs=figures["bracket_ps"])
    assert abs(figures["hysteresis_ps"]) < 2 * figures["bracket_ps"]


def test_a_master_that_does_not_hold_is_counted(monkeypatch):
    figures = model_aperture(monkeypatch, Latch(47.0, 0.5, slip=True))
    assert figures["hold_changed_polarity"] == figures["hold_cycles"] > 0
    assert figures["hold_changed_timing"] == 0


@pytest.mark.parametrize("state", [0, 1])
def test_a_swapped_sign_in_either_state_fails(monkeypatch, state):
    with pytest.raises(BenchError, match="expected late then early"):
        model_aperture(monkeypatch, Latch(47.0, 0.5, swapped_state=state))


def test_a_turn_outside_the_window_fails(monkeypatch):
    with pytest.raises(BenchError):
        model_aperture(monkeypatch, Latch(400.0, 0.5))


# pulse timing from the refbuf run

def refbuf_log(monkeypatch, log):
    seen = {}

    def run(text, folder, params=None, corner=None, name=None):
        seen["text"] = text
        return log

    monkeypatch.setattr(sampler.spice, "run", run)
    return seen


def test_pulse_timing_against_samp_clk(monkeypatch):
    seen = refbuf_log(monkeypatch, "samp_delay_rise_ps = 60\nwidth_p_ps = 90\nsamp_width_ps = 175\n")
    start, end, width, _ = sampler.pulse_timing("tt", "unused", 63, 1)
    assert width == 175.0
    # samp_clk rises 60 ps after inj_p, so the pulse starts 60 ps before the edge
    assert (start, end) == (-60.0, 30.0)
    assert "pw1 pw0 0 vdd_load vdd_load vdd_load vdd_load vdd_load vdd_load " in seen["text"]


def test_pulse_timing_needs_its_measures(monkeypatch):
    refbuf_log(monkeypatch, "width_p_ps = 90\nsamp_width_ps = 175\n")
    with pytest.raises(BenchError, match="samp_delay_rise_ps"):
        sampler.pulse_timing("tt", "unused", 63, 1)


def test_the_short_form_gives_the_turn_after_a_late_decision(monkeypatch):
    latch = Latch(47.0, 1.0)
    monkeypatch.setattr(sampler.spice, "corners", lambda: {"tt": {"vdd": 1.2}})
    monkeypatch.setattr(sampler.Aperture, "run", lambda self, *args, **kwargs: latch.rows(self, *args, **kwargs))
    figures = sampler.aperture("tt", "unused", bisections=8, hysteresis_bisections=0, signs=False)
    assert figures["aperture_ps"] == pytest.approx(46.5, abs=figures["bracket_ps"])
    assert math.isnan(figures["hysteresis_ps"])
    assert figures["runs"] == 8 and figures["sign_checked"] == 0


def test_the_bracket_follows_a_reading_taken_off_its_place():
    # the first run lands 0.4 ps late, as after a change of the previous decision
    calls = []

    def test(x):
        place = x + (0.4 if not calls else 0.0)
        calls.append(place)
        return place < 75.3, place

    turn, gap = sampler.bisect(test, 71.3, 79.3, 5)
    assert abs(turn - 75.3) <= gap
    assert gap < 0.3


def test_a_steady_miss_is_asked_away():
    # every reading lands 0.17 ps later than asked; the bracket still closes
    turn, gap = sampler.bisect(lambda x: (x + 0.17 < 98.9, x + 0.17), -40.0, 160.0, 11)
    assert abs(turn - 98.9) <= gap
    assert gap < 0.15


@pytest.mark.parametrize("misses, shift", [((0.3, 0.1), 0.1), ((0.1, 0.3), 0.1), ((-0.3, -0.1), -0.1),
                                           ((0.3, -0.1), 0.0)])
def test_the_third_step_asks_away_the_smaller_agreeing_miss(misses, shift):
    asked = []

    def test(x):
        place = x + (misses[len(asked)] if len(asked) < 2 else 0.0)
        asked.append(x)
        return place < 10.0, place

    sampler.bisect(test, 0.0, 40.0, 3)
    low, high = 0.0, 40.0
    for x, miss in zip(asked[:2], misses):
        place = x + miss
        low, high = (place, high) if place < 10.0 else (low, place)
    assert asked[2] == pytest.approx(0.5 * (low + high) - shift)
