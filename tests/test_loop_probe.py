import numpy as np
import pytest

from benches import loop_session, spice
from benches.loop_session import F_REF

TARGET = 16 * F_REF
K_RING = 825e6


def test_second_probe_keeps_a_distant_correction():
    assert loop_session.second_probe_hold(0.5900, 0.5860) == pytest.approx(0.5860)
    assert loop_session.second_probe_hold(0.5900, 0.5950) == pytest.approx(0.5950)


def test_second_probe_moves_out_to_the_span_either_way():
    span = loop_session.PROBE_SPAN
    assert loop_session.second_probe_hold(0.5900, 0.5901) == pytest.approx(0.5900 + span)
    assert loop_session.second_probe_hold(0.5900, 0.5899) == pytest.approx(0.5900 - span)
    assert loop_session.second_probe_hold(0.5900, 0.5900) == pytest.approx(0.5900 + span)


def test_gain_of_a_known_line_in_both_orders():
    gain = 0.82 * K_RING

    def f(v):
        return TARGET + gain * (v - 0.58)

    first, second = (0.590, f(0.590)), (0.586, f(0.586))
    assert loop_session.whole_deck_gain(first, second, K_RING) == pytest.approx(gain, rel=1e-9)
    assert loop_session.whole_deck_gain(second, first, K_RING) == pytest.approx(gain, rel=1e-9)


def test_two_probes_land_the_hold_on_target():
    gain = 0.82 * K_RING

    def f(v):
        return TARGET * (1 + 2366e-6) + gain * (v - 0.59)

    first = 0.59
    second = loop_session.second_probe_hold(first, loop_session.corrected_hold(first, f(first), TARGET, K_RING))
    found = loop_session.whole_deck_gain((first, f(first)), (second, f(second)), K_RING)
    hold = loop_session.corrected_hold(second, f(second), TARGET, found)
    assert f(hold) == pytest.approx(TARGET, rel=1e-9)
    # the ring deck's gain alone leaves the 18% short of the correction
    assert abs(f(second) / TARGET - 1) == pytest.approx(0.18 * 2366e-6, rel=1e-3)


def test_gain_with_the_wrong_sign_or_size_fails():
    with pytest.raises(spice.SimulationError):
        loop_session.whole_deck_gain((0.59, TARGET), (0.588, TARGET + 1e6), K_RING)
    with pytest.raises(spice.SimulationError):
        loop_session.whole_deck_gain((0.59, TARGET), (0.588, TARGET - 2 * 0.002 * K_RING), K_RING)
    with pytest.raises(spice.SimulationError):
        loop_session.whole_deck_gain((0.59, TARGET), (0.59, TARGET), K_RING)


def pulse_corners(line, stop):
    """Breakpoint times of a 'vgrid grid 0 pulse(...)' line up to stop, as ngspice places them."""
    args = line.split("pulse(")[1].split(")")[0].split()
    start, rise, top, fall, period = (float(word) for word in args[2:7])
    count = int(args[7])
    times = []
    for k in range(count):
        base = start + k * period
        times += [base, base + rise, base + rise + top, base + rise + top + fall]
    return np.array([time for time in times if time <= stop])


def test_the_spur_grid_places_a_corner_every_step_over_its_cycles():
    start = 400e-9
    line = loop_session.grid_source(start, 16).splitlines()[0]
    step = 1 / (loop_session.SPUR_POINTS * TARGET)
    corners = pulse_corners(line, 1.0)
    gaps = np.diff(corners)
    assert gaps.max() == pytest.approx(step, rel=1e-3)
    assert gaps.min() == pytest.approx(step, rel=1e-3)
    assert corners[0] == pytest.approx(start + step / 2)
    # the spur's edges start at the first pulse's centre, up to 0.74 ns after its edge
    assert corners[-1] >= start + loop_session.SPUR_CYCLES / F_REF + 1.5e-9
    assert corners[-1] < start + (loop_session.SPUR_CYCLES + 0.5) / F_REF


def test_the_spur_grid_keeps_off_the_reference_corners():
    # the reference's corners lie on 100 ps (48 steps) from each edge, stepped or not
    start = loop_session.edge_time(81)
    step = 1 / (loop_session.SPUR_POINTS * TARGET)
    corners = pulse_corners(loop_session.grid_source(start, 16).splitlines()[0], 1.0)
    for shift in (0.0, -loop_session.step_seconds(16)):
        reference = [loop_session.edge_time(k) + shift + offset for k in range(81, 86)
                     for offset in (0.0, loop_session.EDGE, 0.5 / F_REF, 0.5 / F_REF + loop_session.EDGE)]
        nearest = min(np.min(np.abs(corners - time)) for time in reference)
        assert nearest > 0.25 * step


def test_the_spur_grid_has_no_degenerate_pulse():
    # a pulse whose rise and fall fill its period sets breakpoints over its first period only
    line = loop_session.grid_source(400e-9, 12).splitlines()[0]
    args = line.split("pulse(")[1].split(")")[0].split()
    rise, top, fall, period = (float(word) for word in args[3:7])
    assert top > 0 and rise + top + fall < period


def test_the_plan_ends_after_the_late_free_run():
    plan = loop_session.Plan(16)
    spur = loop_session.Plan(16, spur=True)
    assert plan.stop > loop_session.edge_time(plan.track_end_latest + loop_session.LATE_FREE_CYCLES)
    assert spur.stop - plan.stop == pytest.approx(loop_session.SPUR_CYCLES / F_REF)
