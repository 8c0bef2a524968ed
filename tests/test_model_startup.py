"""Tests of the start-up sequence model, cycle by cycle, on plants with known answers."""

import re
from pathlib import Path

import numpy as np
import pytest

from model import calibration, startup
from model.correction import Correction
from model.ring_gain import TUNING_VCTL, RingTuning

RTL = Path(__file__).resolve().parent.parent / "rtl" / "drynx_ctrl.sv"
VCTL = np.array(TUNING_VCTL)
# The logic bench checks these counts against the RTL: BIAS, seven band counts of 30
# settling, 128 counted and 6 handshake cycles, ACQ's first window with its handshake, the
# second and 2 us, CAL's longest search (the turn at code 127), then the 256 cycles of
# unchanged polarity in TRACK.
CAL_LONGEST = 308
FASTEST_LOCK = 150 + 7 * (30 + 128 + 6) + (6 + 2 * 128 + 300) + CAL_LONGEST + 256


def tuning(top=3.2e9, ratio=0.962, gain=0.2):
    """32 bands, code 0 fastest, each rising by gain of its frequency a volt."""
    centre = top * ratio ** np.arange(32)
    return RingTuning(VCTL, centre[:, None] * (1 + gain * (VCTL[None, :] - 0.6)))


def plant(**options):
    settings = {"correction": Correction.sine(0.15, 0.2), "tuning": tuning(), "handover_phase": 0.2}
    settings.update(options)
    return startup.Plant(**settings)


def states(result):
    return [name for _, name in result.events]


# constants

def test_logic_constants():
    assert startup.LOGIC_CONSTANTS == {
        "IGNORE_CYCLES": 16, "COARSE_RUN": 64, "LOCK_WINDOW": 64, "LOCK_SIGN_CHANGES": 4,
        "POLARITY_STABLE": 256, "TRACK_TIMEOUT": 512, "SAME_SIGN_LIMIT": 512, "COUNT_CYCLES": 128,
        "LOL_RETRIES": 2, "COARSE_STEPS": 8, "BIAS_CYCLES_75": 75,
    }
    assert startup.SEQUENCE_CONSTANTS == {"BAND_SETTLE_75": 15, "BAND_TOLERANCE": 3, "ACQ_WINDOWS": 16,
                                          "ACQ_HOLD_75": 150}
    assert calibration.CONSTANTS == {"POLARITY_TIMED": 1, "CAL_COARSE_STEP": 16, "COARSE_DECISIONS": 8,
                                     "BISECTION_DECISIONS": 32, "CHECK_DECISIONS": 8, "CAL_RESTARTS": 1,
                                     "DLY_TOP": 127}
    assert calibration.IGNORE_CYCLES == startup.IGNORE_CYCLES
    assert startup.PW_DEFAULTS == {"PW_DEFAULT_2G4": 1, "PW_DEFAULT_1G8": 2}
    assert (startup.BIAS_CYCLES, startup.BAND_COUNT_CYCLES, startup.ACQ_CYCLES) == (150, 164, 562)


def verilog_number(text):
    match = re.fullmatch(r"(?:\d*\s*'\s*[sS]?([dDhHbBoO]))?\s*([0-9a-fA-F_]+)", text.strip())
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    base = {"d": 10, "h": 16, "b": 2, "o": 8}[(match.group(1) or "d").lower()]
    return int(match.group(2).replace("_", ""), base)


def test_rtl_declares_the_same_constants():
    text = RTL.read_text()
    declared = {}
    for name, value in re.findall(r"localparam\b[^;=]*?\b([A-Z][A-Z0-9_]*)\s*=\s*([^;,]+)", text):
        declared[name] = value
    shared = {**startup.LOGIC_CONSTANTS, **startup.SEQUENCE_CONSTANTS, **startup.PW_DEFAULTS,
              **calibration.CONSTANTS}
    missing = [name for name in shared if name not in declared]
    assert not missing, f"rtl/drynx_ctrl.sv does not declare {missing}"
    for name, value in shared.items():
        assert verilog_number(declared[name]) == value, name


def test_verilog_numbers():
    assert verilog_number("16") == 16
    assert verilog_number("1'b0") == 0
    assert verilog_number("9'd256") == 256
    assert verilog_number("8'h40") == 64
    assert verilog_number("'b1000") == 8
    with pytest.raises(ValueError):
        verilog_number("COUNT_CYCLES * 2")


# normal sequence

SEQUENCE = ["BIAS", "BAND", "ACQ", "CAL", "TRACK", "LOCK"]


def test_normal_lock_at_the_fastest_count():
    result = startup.simulate(plant())
    assert result.outcome == "LOCK"
    assert states(result) == SEQUENCE
    assert [cycle for cycle, _ in result.events] == [0, 150, 150 + 7 * 164, 150 + 7 * 164 + 562,
                                                     FASTEST_LOCK - 256, FASTEST_LOCK]
    assert result.lock_cycle == FASTEST_LOCK
    assert result.lock_time_us == pytest.approx(FASTEST_LOCK / 150)
    assert result.band == tuning().best_band(2.4e9)[0]


def test_cal_takes_its_own_search():
    for turn in (26, 30, 47, 127):
        result = startup.simulate(plant(turn=turn))
        cal = dict((name, cycle) for cycle, name in result.events)
        assert cal["TRACK"] - cal["CAL"] == calibration.run(calibration.turn_map(turn)).cycles
        assert result.searches[0].final == turn
    assert startup.simulate(plant(turn=30)).lock_cycle == FASTEST_LOCK - CAL_LONGEST + 224


def test_band_search_counts_and_order():
    table = tuning()
    result = startup.simulate(plant())
    band_counts = [(band, count) for _, state, band, count in result.counts if state == "BAND"]
    trials = [band for band, _ in band_counts]
    # MSB first: 16 is too slow, so 8, then 4 too fast keeps it, and so on; the fifth count,
    # at 7, serves for the candidate, and only its neighbours are counted after it
    assert trials[:5] == [16, 8, 4, 6, 7]
    assert trials[5:] == [6, 8]
    for band, count in band_counts:
        expected = 128 * table.frequency_at(band, 0.6) / 2.4e9
        assert abs(count - expected) < 1
    assert result.band == 7


def count_table(counts):
    return lambda code: counts[code]


@pytest.mark.parametrize("counts, band, visited", [
    # the fifth count low: the candidate is the code below it, counted after its own neighbour below
    ({16: 90, 8: 130, 12: 112, 10: 121, 9: 125, 7: 134}, 8, [16, 8, 12, 10, 9, 7, 8]),
    # three equal distances: the lowest band wins, though it was not counted first
    ({16: 90, 8: 130, 12: 112, 10: 126, 9: 130}, 8, [16, 8, 12, 10, 9, 8, 10]),
])
def test_band_search_in_the_logic_order(counts, band, visited):
    seen = []

    def count(code):
        seen.append(code)
        return counts[code]

    assert startup.band_search(count, 5)[0] == band
    assert seen == visited


def test_band_search_at_both_edges_takes_six_counts():
    seen = []

    def fast(code):
        seen.append(code)
        return 127
    assert startup.band_search(fast, 5) == (0, 1) and len(seen) == 6
    seen.clear()

    def slow(code):
        seen.append(code)
        return 129
    assert startup.band_search(slow, 5) == (30, 1) and len(seen) == 6 and seen[-1] == 30


def test_target_in_the_top_band():
    # 2.4 GHz in code 0: the search never tries 0, only the final neighbours reach it
    result = startup.simulate(plant(tuning=tuning(top=2.41e9)))
    assert result.outcome == "LOCK"
    assert result.band == 0
    assert 0 in [band for _, state, band, _ in result.counts if state == "BAND"]


def test_held_error_at_cal_entry(monkeypatch):
    # a preset about 1.6% off; 2 us of PFD after the counts settle the slow pole
    table = tuning(top=3.2e9 * 1.016)
    held = startup.simulate(plant(tuning=table)).held_errors[0]
    assert abs(held) < 50
    monkeypatch.setattr(startup, "ACQ_HOLD_75", 0)
    early = startup.simulate(plant(tuning=table)).held_errors[0]
    assert abs(early) > 10 * abs(held) and abs(early) > 100


def test_second_lock_state_reads_the_other_polarity_in_track():
    # two stable zeros half a cycle apart, hand-over beside the second: CAL does not see the
    # state here, and TRACK takes each attempt's first reading of the other state as lost
    curve = Correction(np.arange(72) / 72, -0.08 * np.sin(4 * np.pi * (np.arange(72) / 72 - 0.2)))
    result = startup.simulate(plant(correction=curve, handover_phase=0.68, sampler_phase=0.2), max_cycles=60000)
    assert result.outcome == "FAIL"
    assert result.lol_events == startup.LOL_RETRIES + 1
    tracking = [k for k, name in enumerate(result.trace["state"]) if name == "TRACK"]
    assert result.trace["phi"][tracking[-1]] == pytest.approx(0.7, abs=0.01)
    entries = [cycle for cycle, name in result.events if name == "TRACK"]
    leaves = [cycle for cycle, name in result.events if name == "LOL"]
    assert [leave - entry for entry, leave in zip(entries, leaves)] == [startup.IGNORE_CYCLES + 1] * 3


def test_hand_over_far_from_the_zero_settles_in_cal():
    # from 0.4 the ring slides to 0.2 during CAL, so TRACK starts in the timed state
    result = startup.simulate(plant(handover_phase=0.4))
    assert result.outcome == "LOCK"
    assert result.lock_cycle == FASTEST_LOCK
    assert result.trace["phi"][result.lock_cycle - 1] == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("fraction", [0.003, -0.003])
def test_step_inside_the_range_holds_lock(fraction):
    result = startup.simulate(plant(frequency_step=(FASTEST_LOCK + 200, fraction)), cycles_after_lock=2000)
    assert result.outcome == "LOCK"
    assert states(result) == SEQUENCE
    decisions = result.trace["decision"][FASTEST_LOCK + 200:FASTEST_LOCK + 260]
    # a faster ring is early (+1) and the pump lowers vctl
    assert np.mean(decisions) == pytest.approx(np.sign(fraction), abs=0.1)
    assert abs(np.mean(result.trace["delta"][-200:])) < 2e-4


def test_step_beyond_the_range_loses_lock_and_relocks():
    result = startup.simulate(plant(frequency_step=(FASTEST_LOCK + 200, 0.03)), cycles_after_lock=500)
    assert result.outcome == "LOCK"
    assert states(result) == SEQUENCE + ["LOL"] + SEQUENCE[1:]
    assert result.lol_events == 1
    assert result.band == 8


def test_lock_at_1g8():
    table = tuning(top=2.4e9)
    result = startup.simulate(plant(tuning=table, n=12))
    assert result.outcome == "LOCK"
    assert result.band == table.best_band(1.8e9)[0]
    assert result.lock_cycle == FASTEST_LOCK


# failures

def test_calibration_that_cannot_succeed():
    result = startup.simulate(plant(tuning=tuning(top=2.3e9)))
    assert result.outcome == "FAIL"
    assert states(result) == ["BIAS", "BAND", "FAIL"]
    assert result.lock_time_us is None
    with pytest.raises(RuntimeError):
        startup.lock_time_us(plant(tuning=tuning(top=2.3e9)))


@pytest.mark.parametrize("handover", [0.2, 0.45])
def test_dead_injection_ends_in_fail(handover):
    result = startup.simulate(plant(injection=0.0, handover_phase=handover), max_cycles=60000)
    assert result.outcome == "FAIL"
    assert result.lock_cycle is None
    assert result.lol_events == startup.LOL_RETRIES + 1
    assert states(result).count("TRACK") == startup.LOL_RETRIES + 1


def test_run_past_its_count_fails():
    with pytest.raises(RuntimeError):
        startup.simulate(plant(), max_cycles=1000)


@pytest.mark.parametrize("options", [
    {"vmid": np.nan}, {"vmid": 1.0}, {"n": 0}, {"n": 16.0}, {"i_cp": 0.0}, {"c1": -1e-12},
    {"correction": "sine"}, {"tuning": None}, {"injection": -1.0}, {"handover_phase": np.inf},
    {"tuning": RingTuning(VCTL, [[2.2e9, 2.4e9, 2.6e9]] * 3)},
    {"frequency_step": (100,)}, {"frequency_step": (100, -1.5)}, {"frequency_step": "soon"},
    {"turn": 0}, {"turn": 128}, {"turn": 30.0}, {"turn": True},
])
def test_garbled_plant_fails(options):
    with pytest.raises(ValueError):
        plant(**options)
