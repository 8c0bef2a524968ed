import numpy as np
import pytest

from benches import loop_analysis, loop_session
from benches.loop_session import F_REF, READ_AFTER, Plan, Record, edge_time
from model import calibration

VDD = 1.2
N = 16
TARGET = N * F_REF
K_RING = 847e6
VCTL = 0.5667
REST_PPM = -80.0
DELAY = 0.4e-9
WIDTH = 220e-12
BETA = 0.8
DT = 4e-12
STEP = loop_session.step_seconds(N)
PACKET = 20e-6


def volts(ppm):
    return ppm * 1e-6 * TARGET / K_RING


def session(reverse=False, skew=None, missing=None, first=-1, drift_ppm=0.0, cross=True, after_ppm=300.0, dt=DT):
    """A table and record of a loop session whose ring locks to every pulse, with the faults asked for."""
    plan = Plan(N)
    search = calibration.run(calibration.turn_map(65), coarse=1, bisection=1, check=1, restarts=0)
    cal_edges = loop_session.INJECTION_EDGE + loop_session.CAL_SETTLE + np.arange(len(search.steps))
    rest_edges = cal_edges[-1] + loop_session.REST_DWELL * np.arange(1, loop_session.REST_READINGS)
    track_edge = int(rest_edges[-1]) + 1
    track_end = track_edge + loop_session.TRACK_CYCLES[N]
    stop = edge_time(track_end) + 3e-9
    t = np.arange(0.0, stop, dt)

    # pulses, the stepped ones from TRACK's first edge
    edges = np.arange(loop_session.INJECTION_EDGE, track_end + 1)
    centres = np.array([edge_time(k) + DELAY - (STEP if k >= track_edge else 0.0) for k in edges])

    # the ring: locked at phase 0.08 of s0 at every pulse, pulled back after the step by 1 - beta a pulse
    lock = 0.08
    phase_at = np.full(edges.size, lock)
    shift = np.zeros(edges.size)
    j0 = int(np.flatnonzero(edges == track_edge)[0])
    for j in range(j0, edges.size):
        shift[j] = STEP * TARGET * (1 - (1 - BETA) ** (j - j0 + 1))
    # each pulse's correction comes in just after its centre
    knots = np.ravel(np.column_stack((centres + 0.1e-9, centres + 0.3e-9)))
    values = np.ravel(np.column_stack((np.append(0.0, shift[:-1]), shift)))
    ring_shift = np.interp(t, knots, values, left=0.0)
    drift = np.where(t > centres[j0], (t - centres[j0]) * TARGET * drift_ppm * 1e-6, 0.0)
    theta = TARGET * t + lock - TARGET * centres[0] + ring_shift + drift
    del phase_at

    table = {"time": t}
    for k in (0, 2):
        wave = 0.2 * np.sin(2 * np.pi * (theta - k / 8))
        table[f"v(xdut.s{k}p)"], table[f"v(xdut.s{k}n)"] = 2.3 + wave, 2.3 - wave
    inj = np.zeros_like(t)
    for c in centres:
        inj += VDD * np.clip((t - (c - WIDTH / 2)) / 20e-12 + 0.5, 0, 1) - VDD * np.clip((t - (c + WIDTH / 2)) / 20e-12 + 0.5, 0, 1)
    table["v(xdut.inj_p)"] = inj
    table["v(xdut.samp_clk)"] = np.zeros_like(t)
    for k in range(8):
        level = np.sin(2 * np.pi * (theta - k / 8 - (skew.get(k, 0.0) * TARGET if skew else 0.0)))
        wave = VDD * (np.tanh(6 * level) + 1) / 2
        if missing == k:
            gap = (t > centres[-10] + 1e-9) & (t < centres[-10] + 1.3e-9)
            wave[gap] = 0.0
        table[f"v(ph{k})"] = wave

    # decisions: late for the step and the offset, then both ways once vc1 has crossed the rest
    cycles = track_end - track_edge
    rest = VCTL + volts(REST_PPM)
    start = rest + volts(-loop_session.TRACK_OFFSET_PPM)
    crossing = int(np.ceil((rest - start) / PACKET)) if cross else cycles + 1
    decided = np.array([-1] * min(crossing, cycles) + [1 if k % 2 else -1 for k in range(max(cycles - crossing, 0))])
    decided[0] = first
    if not cross:
        decided[:] = -1
        decided[0] = first
    packet = (-PACKET if not reverse else PACKET) * decided
    if not cross:
        packet = np.where(decided == -1, 1e-7, packet)
    vc1 = np.full_like(t, start)
    level = start
    track_pulses = centres[j0:]
    for k in range(cycles):
        level += packet[k]
        vc1[t >= track_pulses[k] + 0.5e-9] = level
    vc1[t < edge_time(int(rest_edges[-1])) + READ_AFTER] = rest
    table["v(xdut.vc1)"] = vc1
    table["v(vctl)"] = vc1.copy()
    early, late = np.zeros_like(t), np.zeros_like(t)
    for k, d in enumerate(decided):
        pulse = VDD * ((t > track_pulses[k] + 0.2e-9) & (t < track_pulses[k] + 1.2e-9))
        if d == 1:
            early += pulse
        elif d == -1:
            late += pulse
    table["v(early)"], table["v(late)"] = early, late
    table["v(early_level)"], table["v(polarity)"] = np.zeros_like(t), np.full_like(t, VDD)
    table["v(vcc)"], table["v(vdd)"] = np.full_like(t, 2.5), np.full_like(t, VDD)
    table["i(vvcc)"], table["i(vvdd)"] = np.full_like(t, -0.012), np.full_like(t, -0.006)

    record = Record(vdd=VDD)
    record.free = {"f_hz": TARGET * (1 + 400e-6), "vctl_start": VCTL, "vctl": VCTL}
    record.late_free = {"f_hz": TARGET * (1 - after_ppm * 1e-6), "vctl": VCTL + volts(50.0),
                        "start": stop - 1e-9, "stop": stop}
    record.cal = search
    record.readings = [{"edge": int(e), "kind": "cal", "code": code, "early": int(hit), "timed": 1}
                       for e, (_, code, hit, _) in zip(cal_edges, search.steps)]
    record.readings += [{"edge": int(e), "kind": "rest", "ppm": -200.0, "early": 0, "timed": 1} for e in rest_edges]
    record.rest = {"ppm": REST_PPM, "vctl": rest, "start_ppm": REST_PPM - 120, "start_vctl": start,
                   "bracket_ppm": (REST_PPM - 12.5, REST_PPM + 12.5), "steps": []}
    record.hold = [(edge_time(int(rest_edges[-1])) + READ_AFTER, start)]
    record.track_edge, record.track_end = track_edge, track_end
    return table, record, plan


def test_a_locked_session_has_no_reason_and_its_figures():
    table, record, plan = session()
    found, reasons = loop_analysis.analyse(table, record, plan, K_RING)
    assert reasons == []
    assert found["dly_code"] == 65
    assert found["pw_width_ps"] == pytest.approx(220.0, abs=0.5)
    assert found["cal_phase_deg"] == pytest.approx(0.08 * 360, abs=0.5)
    assert found["power_mw"] == pytest.approx(2.5 * 12 + 1.2 * 6, rel=1e-3)
    assert found["spacing_err_ps"] < 0.3
    assert 49.5 < found["duty_low_pct"] <= found["duty_high_pct"] < 50.5
    assert found["freq_err_ppm"] < 2.0
    window = (table["time"] > found["lock_window"][0]) & (table["time"] < found["lock_window"][1])
    free = record.late_free["f_hz"] + K_RING * (np.mean(table["v(vctl)"][window]) - record.late_free["vctl"])
    assert found["after_effect_ppm"] == pytest.approx((TARGET / free - 1) * 1e6, abs=5.0)
    assert 400 < found["after_effect_ppm"] < 450
    assert found["late_free_error_ppm"] == pytest.approx(-300.0, abs=1e-6)
    assert found["one_way"] == 1 and found["both_after"] == 1
    response = 360 * found["step_response"]
    assert response[1] == pytest.approx(-20, abs=0.5)
    assert response[2] == pytest.approx(-20 * (1 - BETA), abs=0.5)


def test_a_reversed_pump_is_not_locked():
    found, reasons = loop_analysis.analyse(*session(reverse=True)[:3], K_RING)
    assert any("vc1 stepped the decisions' way" in reason for reason in reasons)


def test_a_lost_edge_and_a_skewed_phase():
    _, reasons = loop_analysis.analyse(*session(missing=5), K_RING)
    assert any("ph5" in reason for reason in reasons)
    found, _ = loop_analysis.analyse(*session(skew={3: 3e-12}), K_RING)
    assert found["spacing_err_ps"] == pytest.approx(3.0, abs=0.3)
    found, _ = loop_analysis.analyse(*session(skew={6: -1.5e-12, 2: 4e-12}), K_RING)
    assert found["spacing_err_ps"] == pytest.approx(4.0, abs=0.3)


def test_the_step_must_read_its_sign_and_vc1_must_cross():
    _, reasons = loop_analysis.analyse(*session(first=1), K_RING)
    assert any("step's first cycle" in reason for reason in reasons)
    _, reasons = loop_analysis.analyse(*session(cross=False), K_RING)
    assert any("did not reach the rest" in reason for reason in reasons)


def test_the_turn_after_the_crossing_is_counted():
    found, reasons = loop_analysis.analyse(*session(), K_RING)
    early = found["decisions"].split().index("+1")
    assert found["turn_after_crossing"] == early - found["vc1_crossed_cycle"]
    table, record, plan = session()
    record.rest["vctl"] -= volts(100.0)
    later, _ = loop_analysis.analyse(table, record, plan, K_RING)
    assert later["turn_after_crossing"] > found["turn_after_crossing"]


def test_a_rest_search_that_never_turns_is_not_locked():
    table, record, plan = session()
    record.rest["bracket_ppm"] = (-400.0, -375.0)
    _, reasons = loop_analysis.analyse(table, record, plan, K_RING)
    assert any("rest search read one way" in reason for reason in reasons)


def test_a_drifting_ring_is_not_settled():
    _, reasons = loop_analysis.analyse(*session(drift_ppm=300.0), K_RING)
    assert any("spreads by" in reason for reason in reasons)


def test_a_missing_column_fails():
    table, record, plan = session()
    del table["v(late)"]
    with pytest.raises(loop_analysis.SessionError, match="v\\(late\\)"):
        loop_analysis.analyse(table, record, plan, K_RING)


def test_the_after_effect_needs_the_late_free_run():
    table, record, plan = session()
    record.late_free = {}
    with pytest.raises(loop_analysis.SessionError):
        loop_analysis.analyse(table, record, plan, K_RING)


def test_the_after_effect_follows_the_late_free_run_not_the_early_one():
    table, record, plan = session(after_ppm=100.0)
    found, _ = loop_analysis.analyse(table, record, plan, K_RING)
    record.free["f_hz"] = TARGET * (1 - 900e-6)
    again, _ = loop_analysis.analyse(table, record, plan, K_RING)
    assert again["after_effect_ppm"] == pytest.approx(found["after_effect_ppm"], abs=1e-9)
    assert 200 < found["after_effect_ppm"] < 250


def spur_session(dt):
    table, record, plan = session(dt=dt)
    record.spur_edge = record.track_end - loop_session.SPUR_CYCLES
    return table, record, plan


def test_the_spur_is_read_at_two_hundred_points_a_cycle():
    found, _ = loop_analysis.analyse(*spur_session(1.5e-12), K_RING)
    assert found["spur_step_ps"] == pytest.approx(1.5, abs=1e-3)
    assert found["spur_dbc"] < -60
    assert found["spur_phase"] in ("ph0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7")


def test_the_spur_is_not_read_on_a_coarser_step():
    found, _ = loop_analysis.analyse(*spur_session(4e-12), K_RING)
    assert "spur_dbc" not in found
    assert "step" in found["spur_note"]
    assert found["spur_step_ps"] == pytest.approx(4.0, abs=1e-3)
