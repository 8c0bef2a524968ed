"""Tests of the loop bench's behavioural ring: tuning fit, tables and the subcircuit text."""

import numpy as np
import pytest

from benches import loop_ring
from benches.spice import SimulationError

F_REF = 150e6
N = 16
TARGET = N * F_REF
VDD = 1.2
CURVE = {"v0": 0.65, "f0": TARGET, "k1": 776e6, "k2": -2e8, "low": 0.6, "high": 0.75}
WINDOW = (0.1, 0.45)


def test_fitted_curve_and_its_inverse():
    points = [0.6, 0.65, 0.72]
    f = [2.35e9, 2.39e9, 2.44e9]
    curve = loop_ring.fit_curve(points, f)
    for v, target in zip(points, f):
        assert loop_ring.free_frequency(curve, v) == pytest.approx(target, rel=1e-12)
        assert loop_ring.vctl_for(curve, target) == pytest.approx(v, abs=1e-9)
    assert loop_ring.error_ppm(curve, 0.65, 2.4e9) == pytest.approx((2.39 / 2.4 - 1) * 1e6)


def test_fitted_curve_refuses_a_falling_curve_and_a_target_outside():
    with pytest.raises(SimulationError):
        loop_ring.fit_curve([0.6, 0.65, 0.7], [2.44e9, 2.40e9, 2.35e9])
    with pytest.raises(ValueError):
        loop_ring.fit_curve([0.6, 0.65], [2.4e9, 2.5e9])
    curve = loop_ring.fit_curve([0.6, 0.65, 0.7], [2.35e9, 2.40e9, 2.44e9])
    with pytest.raises(SimulationError):
        loop_ring.vctl_for(curve, 2.5e9)


def test_model_text_fills_every_value():
    shape = {"f": TARGET, "offsets": [0.0, 0.125, 0.25, 0.375], "common": 2.24, "swing": 0.4, "slope": 6e9}
    phase = np.arange(72) / 72
    table, _ = loop_ring.correction_table(phase, -0.1 * np.sin(2 * np.pi * (phase - 0.2)))
    # a pulse centre 0.1 ring cycle after a whole number of nominal cycles
    text = loop_ring.model_text(CURVE, shape, table, WINDOW, 80e-12, VDD, 2.5, TARGET, 2.4e-9 + 0.1 / TARGET)
    assert "$" not in text
    line = next(line for line in text.splitlines() if line.startswith("bphase"))
    assert line.endswith("+ 0.860000")
    assert any(line.startswith("binside inside gnd v = pwl(v(phase), ") for line in text.splitlines())


def table_points(text):
    values = [float(x) for x in text.replace("+", "").replace("\n", "").split(",")]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("window", [(0.1, 0.45), (0.8, 1.15), (-0.3, 0.05)])
def test_window_table_marks_the_window_in_every_cycle(window):
    x, y = table_points(loop_ring.window_table(window))
    assert np.all(np.diff(x) > 0)
    assert x[0] == pytest.approx(loop_ring.TABLE_SPAN[0]) and x[-1] == pytest.approx(loop_ring.TABLE_SPAN[1])
    low, high = window
    for k in (-1, 0, 1):
        for phi, mark in ((low + 0.002, 1), ((low + high) / 2, 1), (high - 0.002, 1), (low - 0.002, 0),
                          (high + 0.002, 0), (high + 0.3, 0)):
            if loop_ring.TABLE_SPAN[0] < phi + k < loop_ring.TABLE_SPAN[1]:
                assert np.interp(phi + k, x, y) == pytest.approx(mark), (phi + k, mark)


def test_window_table_refuses_an_empty_or_whole_window():
    for window in ((0.3, 0.3), (0.4, 0.2), (0.0, 1.0)):
        with pytest.raises(ValueError):
            loop_ring.window_table(window)


def test_correction_table_is_periodic_and_in_order():
    phase = np.arange(72) / 72
    shift = -0.1 * np.sin(2 * np.pi * (phase - 0.2))
    table, curve = loop_ring.correction_table(phase[::-1], shift[::-1])
    x, y = table_points(table)
    assert np.all(np.diff(x) > 0) and x[0] < -0.5 and x[-1] > 1.5
    assert np.interp(0.2, x, y) == pytest.approx(0.0, abs=2e-3)
    assert np.interp(1.2, x, y) == pytest.approx(np.interp(0.2, x, y), abs=1e-6)
    assert np.interp(-0.05, x, y) == pytest.approx(0.1 * np.sin(2 * np.pi * 0.25), abs=2e-3)


def test_shape_gain_matches_the_crossing_slope():
    sine = {"f": TARGET, "swing": 0.4, "slope": 2 * np.pi * TARGET * 0.4}
    assert loop_ring.shape_gain(sine) == pytest.approx(0.01)
    steep = dict(sine, slope=1.5 * sine["slope"])
    gain = loop_ring.shape_gain(steep)
    assert gain / np.tanh(gain) == pytest.approx(1.5, rel=1e-6)


def test_choose_pw_takes_the_modes_default_code():
    period = 1e12 / TARGET
    # 416.7 ps: the window is 179.2 to 262.5 ps around 220.8 ps, which code 3 lies nearer
    figures = {code: {"width_p_ps": width, "width_n_ps": width, "rise_p_ps": 30.0, "rise_n_ps": 30.0,
                      "samp_delay_rise_ps": -140.0} for code, width in enumerate((175.0, 250.0, 294.0, 221.0))}
    assert loop_ring.choose_pw(figures, period) == 1
    assert loop_ring.choose_pw(figures, 1e12 / (12 * F_REF)) == 2
    # half the width is out of the window, twice the width too, whatever the other codes give
    figures[1]["width_p_ps"] = figures[1]["width_n_ps"] = 109.0
    with pytest.raises(SimulationError, match="109.0 ps"):
        loop_ring.choose_pw(figures, period)
    figures[1]["width_p_ps"] = figures[1]["width_n_ps"] = 436.0
    with pytest.raises(SimulationError, match="436.0 ps"):
        loop_ring.choose_pw(figures, period)
    # one pulse of the pair out of the window rules the code out
    figures[1]["width_p_ps"] = 225.0
    figures[1]["width_n_ps"] = 270.0
    with pytest.raises(SimulationError):
        loop_ring.choose_pw(figures, period)
    # a code without its rise figures is not usable
    figures[1]["width_n_ps"] = 225.0
    assert loop_ring.choose_pw(figures, period) == 1
    del figures[1]["rise_p_ps"]
    with pytest.raises(SimulationError):
        loop_ring.choose_pw(figures, period)
    # a ring period of neither mode
    with pytest.raises(ValueError):
        loop_ring.choose_pw(figures, 1e12 / (14 * F_REF))


def test_placed_offsets_move_the_taps_onto_the_kicks_crossings():
    shape = {"f": TARGET, "offsets": [0.0, 0.125, 0.25, 0.375], "common": 2.24, "swing": 0.4, "slope": 6e9}
    zero = 0.07
    # s3 falls 3/8 + 1/2 - 0.07 cycles after the pulse centre in the model; the kicks put it 2 ps later
    period = 1 / TARGET
    taps = [{"time_s": 0.0, "edge": "rise"}, {"time_s": (0.125 - zero) * period - 1e-12, "edge": "rise"},
            {"time_s": 0.0, "edge": "rise"}, {"time_s": ((0.875 - zero + 0.5) % 1.0 - 0.5) * period + 2e-12,
                                              "edge": "fall"}]
    placed, moves = loop_ring.placed_offsets(shape, taps, zero, TARGET)
    assert moves[1] == pytest.approx(-1e-12) and moves[3] == pytest.approx(2e-12)
    assert placed["offsets"][3] == pytest.approx(0.375 + 2e-12 * TARGET)
    assert placed["offsets"][1] == pytest.approx(0.125 - 1e-12 * TARGET)
    assert placed["offsets"][0] == 0.0 and placed["offsets"][2] == 0.25
    assert shape["offsets"][3] == 0.375
    far = [dict(tap) for tap in taps]
    far[3]["time_s"] += 0.2 * period
    with pytest.raises(SimulationError):
        loop_ring.placed_offsets(shape, far, zero, TARGET)
