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


def correction():
    """A sine c(phi) with its stable zero at ZERO and slope -BETA there."""
    phase = np.arange(72) / 72
    return Correction(phase, -BETA / (2 * np.pi) * np.sin(2 * np.pi * (phase - ZERO)))


def ramp(turn_deg=92.0, step_deg=1.0, first_deg=80.0, sense=1, cycles=loop_settle.REST_SETTLE + loop_settle.REST_CYCLES,
         window=WINDOW):
    """Pulses whose ring phase rises by step_deg a cycle; late before turn_deg and early after.

    sense = -1 swaps the two decisions. The ring model marks each pulse by whether its phase
    lies in window."""
    first = 2e-9
    t = np.arange(0.0, first + (cycles + 0.5) / F_REF, 8e-12)
    pulses = first + np.arange(cycles + 1) / F_REF
    ratio = 1 + step_deg / 360 / N
    start = first_deg / 360 - (loop_settle.REST_SETTLE * step_deg) / 360
    phase = TARGET * ratio * (t - first) + start
    s0 = 0.2 * np.sin(2 * np.pi * phase)
    at = start + (pulses - first) * TARGET * ratio - N * np.arange(pulses.size)
    decided = np.where(360 * np.mod(at, 1.0) < turn_deg, -1, 1) * sense
    early = pulse_train(t, [p + 0.4e-9 for p, d in zip(pulses, decided) if d > 0], 1e-9)
    late = pulse_train(t, [p + 0.4e-9 for p, d in zip(pulses, decided) if d < 0], 1e-9)
    width = 78e-12
    # the model holds each pulse's phase and mark from just before the pulse to the next
    latest = np.clip(np.searchsorted(pulses - 0.2e-9, t) - 1, 0, pulses.size - 1)
    held = np.mod(at, 1.0)[latest]
    mark = loop_settle.in_window(at, window).astype(float)[latest]
    return {"time": t, "v(s0p)": 2.3 + s0 / 2, "v(s0n)": 2.3 - s0 / 2, "v(early)": early, "v(late)": late,
            "v(inj_p)": pulse_train(t, pulses - width / 2 - 10e-12, width), "v(xmodel.phase)": held,
            "v(xmodel.inside)": mark}


def test_turn_gives_its_phase_and_the_offset_it_needs():
    curve = correction()
    found = loop_settle.find_rest(ramp(turn_deg=92.0), curve, N, VDD, WINDOW)
    assert found is not None
    assert 360 * found["phase"] == pytest.approx(92.0, abs=0.6)
    assert found["step_deg"] == pytest.approx(1.0, abs=0.05)
    assert found["delta"] == pytest.approx(cycle_map.offset_for(float(curve(found["phase"])), N), rel=1e-9)
    # the turn lies between 92 and 93 degrees, 2.5 past the zero: at beta 0.8 that needs
    # about -0.8 * 2.5 / 360 / 16 of offset
    assert found["delta"] == pytest.approx(-BETA * 2.5 / 360 / N, rel=0.1)


def test_a_turn_on_the_other_side_of_the_zero_gives_the_other_sign():
    found = loop_settle.find_rest(ramp(turn_deg=86.0), correction(), N, VDD, WINDOW)
    assert found is not None and found["delta"] > 0


def test_no_turn_or_only_the_wrong_turn_gives_none():
    assert loop_settle.find_rest(ramp(turn_deg=200.0), correction(), N, VDD, WINDOW) is None
    assert loop_settle.find_rest(ramp(sense=-1), correction(), N, VDD, WINDOW) is None


def test_missing_or_garbled_input_fails():
    data = ramp()
    with pytest.raises(KeyError):
        loop_settle.find_rest({k: v for k, v in data.items() if k != "v(late)"}, correction(), N, VDD, WINDOW)
    flat = dict(data, **{"v(inj_p)": np.zeros_like(data["time"])})
    with pytest.raises(ValueError):
        loop_settle.find_rest(flat, correction(), N, VDD, WINDOW)
    with pytest.raises(KeyError):
        loop_settle.find_rest({k: v for k, v in data.items() if k != "v(xmodel.inside)"}, correction(), N, VDD, WINDOW)
    garbled = dict(data, **{"v(xmodel.inside)": np.full_like(data["time"], 0.5)})
    with pytest.raises(ValueError):
        loop_settle.find_rest(garbled, correction(), N, VDD, WINDOW)


@pytest.mark.parametrize("window", [(0.1, 0.22), (0.26, 0.45)])
def test_a_pulse_outside_the_kicks_window_fails_the_search(window):
    # the ramp's pulses run from 76 to 96 degrees, the windows end at 79.2 or start at 93.6
    with pytest.raises(SimulationError, match="outside the kicks window"):
        loop_settle.find_rest(ramp(window=window), correction(), N, VDD, window)
