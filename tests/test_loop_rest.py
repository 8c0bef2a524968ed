"""Tests of the loop bench's rest point search on synthetic ramps with known answers."""

import numpy as np
import pytest

from benches import loop_settle
from benches.spice import SimulationError
from model import cycle_map
from model.correction import Correction
from tests.test_loop_settle import pulse_train

F_REF = 150e6
N = 16
TARGET = N * F_REF
VDD = 1.2
BETA = 0.8
ZERO = 0.25
WINDOW = (0.1, 0.45)
FIRST_REST = 9


def correction():
    """A sine c(phi) with its stable zero at ZERO and slope -BETA there."""
    phase = np.arange(72) / 72
    return Correction(phase, -BETA / (2 * np.pi) * np.sin(2 * np.pi * (phase - ZERO)))


def ramp(turn_deg=92.0, step_deg=-1.0, first_deg=100.0, sense=1, readings=20, window=WINDOW, timed=True):
    """Pulses whose ring phase falls by -step_deg a cycle, with one reading a cycle from FIRST_REST on.

    The readings say late below turn_deg and early above it (sense = -1 swaps them); the ring
    model holds each pulse's phase and marks it by whether it lies in window."""
    first = 2e-9
    cycles = FIRST_REST + readings + 1
    t = np.arange(0.0, first + (cycles + 0.5) / F_REF, 8e-12)
    pulses = first + np.arange(cycles + 1) / F_REF
    ratio = 1 + step_deg / 360 / N
    start = first_deg / 360 - (FIRST_REST * step_deg) / 360
    phase = TARGET * ratio * (t - first) + start
    s0 = 0.2 * np.sin(2 * np.pi * phase)
    at = start + (pulses - first) * TARGET * ratio - N * np.arange(pulses.size)
    width = 78e-12
    latest = np.clip(np.searchsorted(pulses - 0.2e-9, t) - 1, 0, pulses.size - 1)
    held = np.mod(at, 1.0)[latest]
    mark = loop_settle.in_window(at, window).astype(float)[latest]
    data = {"time": t, "v(s0p)": 2.3 + s0 / 2, "v(s0n)": 2.3 - s0 / 2,
            "v(inj_p)": pulse_train(t, pulses - width / 2 - 10e-12, width), "v(xmodel.phase)": held,
            "v(xmodel.inside)": mark}
    found = []
    for k in range(readings):
        cycle = FIRST_REST + k
        early = (360 * np.mod(at[cycle], 1.0) >= turn_deg) == (sense > 0)
        found.append({"cycle": cycle, "code": 30, "early": int(early), "timed": int(timed), "kind": "rest",
                      "ppm": 100.0 - 100.0 * k})
    return data, [{"cycle": 4, "code": 16, "early": 0, "timed": 1, "kind": "cal"}] + found


def test_turn_gives_its_phase_and_the_offset_it_needs():
    curve = correction()
    data, readings = ramp(turn_deg=92.0)
    found = loop_settle.find_rest(data, readings, curve, N, VDD, WINDOW)
    assert found is not None
    assert 360 * found["phase"] == pytest.approx(91.5, abs=0.1)
    assert found["step_deg"] == pytest.approx(1.0, abs=0.05)
    assert found["delta"] == pytest.approx(cycle_map.offset_for(float(curve(found["phase"])), N), rel=1e-9)
    # the turn lies between 92 and 91 degrees, 1.5 past the zero: at beta 0.8 that needs
    # about -0.8 * 1.5 / 360 / 16 of offset
    assert found["delta"] == pytest.approx(-BETA * 1.5 / 360 / N, rel=0.1)
    # readings 8 and 9 of the ramp, at 100 and 99 degrees less 8 and 9, bracket the turn
    assert found["ppm_between"] == (-700.0, -800.0)


def test_a_turn_on_the_other_side_of_the_zero_gives_the_other_sign():
    data, readings = ramp(turn_deg=86.0)
    assert loop_settle.find_rest(data, readings, correction(), N, VDD, WINDOW)["delta"] > 0
    found = loop_settle.find_rest(data, readings, correction(), N, VDD, WINDOW)
    assert found is not None and found["delta"] > 0


def test_no_turn_or_only_the_wrong_turn_gives_none():
    for kwargs in ({"turn_deg": 200.0}, {"sense": -1}):
        data, readings = ramp(**kwargs)
        assert loop_settle.find_rest(data, readings, correction(), N, VDD, WINDOW) is None


def test_a_turn_that_goes_back_gives_none():
    data, readings = ramp()
    readings[-1]["early"] = 1
    assert loop_settle.find_rest(data, readings, correction(), N, VDD, WINDOW) is None


def test_a_polarity_out_of_the_timed_state_fails():
    data, readings = ramp(timed=False)
    with pytest.raises(SimulationError, match="polarity"):
        loop_settle.find_rest(data, readings, correction(), N, VDD, WINDOW)


def test_missing_or_garbled_input_fails():
    data, readings = ramp()
    with pytest.raises(KeyError):
        loop_settle.find_rest({k: v for k, v in data.items() if k != "v(inj_p)"}, readings, correction(), N, VDD,
                              WINDOW)
    flat = dict(data, **{"v(inj_p)": np.zeros_like(data["time"])})
    with pytest.raises(ValueError):
        loop_settle.find_rest(flat, readings, correction(), N, VDD, WINDOW)
    with pytest.raises(KeyError):
        loop_settle.find_rest({k: v for k, v in data.items() if k != "v(xmodel.inside)"}, readings, correction(), N,
                              VDD, WINDOW)
    garbled = dict(data, **{"v(xmodel.inside)": np.full_like(data["time"], 0.5)})
    with pytest.raises(ValueError):
        loop_settle.find_rest(garbled, readings, correction(), N, VDD, WINDOW)
    late = [dict(r, cycle=r["cycle"] + 40) for r in readings]
    with pytest.raises(SimulationError, match="ends before"):
        loop_settle.find_rest(data, late, correction(), N, VDD, WINDOW)
    assert loop_settle.find_rest(data, readings[:2], correction(), N, VDD, WINDOW) is None


@pytest.mark.parametrize("window", [(0.1, 0.22), (0.26, 0.45)])
def test_a_pulse_outside_the_kicks_window_fails_the_search(window):
    # the ramp's readings run from 100 to 81 degrees, the windows end at 79.2 or start at 93.6
    data, readings = ramp(window=window)
    with pytest.raises(SimulationError, match="outside the kicks window"):
        loop_settle.find_rest(data, readings, correction(), N, VDD, window)
