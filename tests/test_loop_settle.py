"""Tests of the loop bench's settling-run measures on synthetic runs with known answers."""

import numpy as np
import pytest

from benches import loop
from benches.spice import SimulationError

F_REF = 150e6
N = 16
TARGET = N * F_REF
VDD = 1.2
STEP_PPM = 9.0
CURVE = {"v0": 0.65, "f0": TARGET, "k1": 776e6, "k2": -2e8, "low": 0.6, "high": 0.75}


def pulse_train(t, starts, width, high=VDD, edge=20e-12):
    """Trapezoid pulses of `width` at half height, starting at each of starts."""
    v = np.zeros_like(t)
    for start in starts:
        rise = np.clip((t - start) / edge, 0, 1)
        fall = np.clip((t - start - width) / edge, 0, 1)
        v += high * (rise - fall)
    return v


def settle_run(pump=1, sampler=1, start_ppm=150.0, beat_ppm=0.0, cycles=36, seed=3):
    """A settling run whose tracking moves the free-running error by STEP_PPM a decision.

    pump = 1 moves towards the rest point, -1 away from it, 0 not at all; sampler = -1
    gives the opposite decision. beat_ppm detunes the ring from the reference, so that its
    phase is not held."""
    rng = np.random.default_rng(seed)
    first = 2e-9
    stop = first + (cycles + 0.5) / F_REF
    t = np.arange(0.0, stop, 8e-12)
    t[1:-1] += rng.uniform(-1e-12, 1e-12, t.size - 2)
    pulses = first + np.arange(cycles + 1) / F_REF
    error = [start_ppm]
    decided = []
    for _ in range(cycles + 1):
        d = sampler * (1 if error[-1] > 0 else -1)
        decided.append(d)
        error.append(error[-1] - pump * d * STEP_PPM)
    error = np.array(error[:-1])
    vctl_points = np.array([loop.vctl_for(CURVE, TARGET * (1 + e * 1e-6)) for e in error])
    # vctl moves 1 ns after each pulse, as the tracking pulse lands
    vctl = np.full_like(t, vctl_points[0])
    for k in range(1, cycles + 1):
        vctl[t >= pulses[k - 1] + 1e-9] = vctl_points[k]

    phase = TARGET * (1 + beat_ppm * 1e-6) * t + 0.2 - (TARGET * first) % 1.0
    s0 = 0.2 * np.sin(2 * np.pi * phase)
    s2 = 0.2 * np.sin(2 * np.pi * (phase - 0.25))
    early = pulse_train(t, [p + 0.4e-9 for p, d in zip(pulses, decided) if d > 0], 1e-9)
    late = pulse_train(t, [p + 0.4e-9 for p, d in zip(pulses, decided) if d < 0], 1e-9)
    width = 78e-12
    inj = pulse_train(t, pulses - width / 2 - 10e-12, width)
    clock = pulse_train(t, pulses + 40e-12, 300e-12)
    return {
        "time": t, "v(s0p)": 2.3 + s0 / 2, "v(s0n)": 2.3 - s0 / 2, "v(s2p)": 2.3 + s2 / 2,
        "v(s2n)": 2.3 - s2 / 2, "v(inj_p)": inj, "v(samp_clk)": clock, "v(vctl)": vctl,
        "v(vc1)": vctl, "v(early)": early, "v(late)": late,
    }


def analyse(data):
    return loop.analyse_settle(data, CURVE, N, TARGET, VDD)


def test_working_tracking_locks():
    figures = analyse(settle_run())
    assert figures["locked"] == 1
    assert figures["phase_settled"] == 1 and figures["error_shrunk"] == 1
    assert figures["start_ppm"] == pytest.approx(150.0, abs=0.5)
    # 150 ppm in 9 ppm steps: 17 early decisions, then one late and early in turn
    assert figures["early"] == 17 + 10
    assert figures["late"] == 10
    assert figures["sign_changes"] == 20
    assert abs(figures["end_ppm"]) <= STEP_PPM


def test_working_tracking_locks_from_the_slow_side():
    figures = analyse(settle_run(start_ppm=-150.0))
    assert figures["locked"] == 1
    assert figures["late"] > figures["early"]
    assert figures["start_ppm"] == pytest.approx(-150.0, abs=0.5)


def test_reversed_pump_is_not_lock():
    figures = analyse(settle_run(pump=-1))
    assert figures["phase_settled"] == 1
    assert figures["error_shrunk"] == 0
    assert figures["sign_changes"] == 0
    assert figures["locked"] == 0
    assert figures["end_ppm"] > 150.0 + 30 * STEP_PPM


def test_reversed_sampler_is_not_lock():
    figures = analyse(settle_run(sampler=-1, start_ppm=-150.0))
    assert figures["locked"] == 0
    assert figures["error_shrunk"] == 0


def test_dead_pump_is_not_lock():
    figures = analyse(settle_run(pump=0))
    assert figures["error_shrunk"] == 0
    assert figures["sign_changes"] == 0
    assert figures["locked"] == 0
    assert figures["end_ppm"] == pytest.approx(figures["start_ppm"])


def test_a_ring_whose_phase_drifts_is_not_lock():
    figures = analyse(settle_run(beat_ppm=40.0))
    assert figures["phase_settled"] == 0
    assert figures["locked"] == 0


def test_lock_phase_and_sampling_instant():
    figures = analyse(settle_run())
    # the ring's phase is 0.2 cycles at every pulse centre, and samp_clk rises 50 ps later
    assert figures["lock_phase_deg"] == pytest.approx(72.0, abs=0.5)
    assert figures["clock_phase_deg"] == pytest.approx(72.0 + 360 * TARGET * 50e-12, abs=0.5)


def test_missing_or_garbled_input_fails():
    data = settle_run(cycles=24)
    with pytest.raises(KeyError):
        loop.analyse_settle({k: v for k, v in data.items() if k != "v(early)"}, CURVE, N, TARGET, VDD)
    garbled = dict(data)
    garbled["v(inj_p)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        loop.analyse_settle(garbled, CURVE, N, TARGET, VDD)
    garbled = dict(data)
    garbled["v(s2p)"] = np.full_like(data["time"], np.nan)
    with pytest.raises(ValueError):
        loop.analyse_settle(garbled, CURVE, N, TARGET, VDD)


def test_decisions_read_each_cycle_and_refuse_both_signs():
    t = np.arange(0.0, 40e-9, 10e-12)
    pulses = np.array([1e-9, 11e-9, 21e-9, 31e-9])
    early = pulse_train(t, [1.5e-9, 31.5e-9], 1e-9)
    late = pulse_train(t, [11.5e-9], 1e-9)
    assert list(loop.decisions(t, early, late, pulses, VDD)) == [1, -1, 0, 1]
    assert loop.sign_changes(np.array([1, -1, 0, 1])) == 2
    assert loop.sign_changes(np.array([1, 1, 0, 1])) == 0
    both = pulse_train(t, [1.5e-9, 13e-9], 1e-9)
    with pytest.raises(ValueError):
        loop.decisions(t, both, late, pulses, VDD)


def test_stage_at_names_the_nearest_crossing():
    assert loop.stage_at(0.0)[0] == "s0 rise"
    name, distance = loop.stage_at(0.26)
    assert name == "s2 rise" and distance == pytest.approx(0.01)
    name, distance = loop.stage_at(0.74)
    assert name == "s2 fall" and distance == pytest.approx(-0.01)
    name, distance = loop.stage_at(0.9)
    assert name == "s3 fall" and distance == pytest.approx(0.025)


def test_fitted_curve_and_its_inverse():
    points = [0.6, 0.65, 0.72]
    f = [2.35e9, 2.39e9, 2.44e9]
    curve = loop.fit_curve(points, f)
    for v, target in zip(points, f):
        assert loop.free_frequency(curve, v) == pytest.approx(target, rel=1e-12)
        assert loop.vctl_for(curve, target) == pytest.approx(v, abs=1e-9)
    assert loop.error_ppm(curve, 0.65, 2.4e9) == pytest.approx((2.39 / 2.4 - 1) * 1e6)


def test_fitted_curve_refuses_a_falling_curve_and_a_target_outside():
    with pytest.raises(SimulationError):
        loop.fit_curve([0.6, 0.65, 0.7], [2.44e9, 2.40e9, 2.35e9])
    with pytest.raises(ValueError):
        loop.fit_curve([0.6, 0.65], [2.4e9, 2.5e9])
    curve = loop.fit_curve([0.6, 0.65, 0.7], [2.35e9, 2.40e9, 2.44e9])
    with pytest.raises(SimulationError):
        loop.vctl_for(curve, 2.5e9)


def test_reference_edges_and_the_step():
    text = loop.reference_pwl(1.2, 4e-9, 5, step_after=2, step=11.6e-12)
    values = [float(x) for x in text[text.index("(") + 1:-1].split()]
    times = values[0::2]
    rises = times[1::4]
    assert rises[:3] == pytest.approx([4e-9, 4e-9 + 1 / F_REF, 4e-9 + 2 / F_REF])
    assert rises[3] - (4e-9 + 3 / F_REF) == pytest.approx(11.6e-12, abs=1e-15)
    assert len(rises) == 6


RING_TEXT = """
.subckt ring inj_p inj_n band4 band3 band2 band1 band0 vctl ibias_ring s0p s1p s2p s3p s0n s1n s2n s3n vcc vdd gnd pulsed=8
XV vctl ibias_ring sw_bias cc_bias casc vcc vdd gnd ring_vtoi $ V-to-I
XS0 s3n s3p s0p s0n inj_n inj_p vdd ibias_ring sw_bias cc_bias casc band4 band3 band2 band1 band0 vcc gnd ring_stage
+ pulsed={pulsed}
XS1 s0p s0n s1p s1n vdd gnd vdd ibias_ring sw_bias cc_bias casc band4 band3 band2 band1 band0 vcc gnd ring_stage pulsed={pulsed}
.ends ring
"""


def test_injected_stage_copies_s0_and_the_v_to_i():
    text = loop.injected_stage(RING_TEXT)
    lines = text.splitlines()
    assert len(lines) == 2
    assert lines[0].split()[0] == "xring_v" and lines[0].split()[-2:] == ["0", "ring_vtoi"]
    words = lines[1].split()
    assert words[:5] == ["xring_s0", "s3n", "s3p", "stage_p", "stage_n"]
    assert words[-1] == "pulsed=8"
    assert "s0p" not in words and "gnd" not in words


def test_injected_stage_refuses_a_ring_without_s0():
    with pytest.raises(SimulationError):
        loop.injected_stage(RING_TEXT.replace("XS0 ", "XS9 "))


def test_model_text_fills_every_value():
    shape = {"f": TARGET, "offsets": [0.0, 0.125, 0.25, 0.375], "common": 2.24, "swing": 0.4, "slope": 6e9}
    phase = np.arange(72) / 72
    table, _ = loop.correction_table(phase, -0.1 * np.sin(2 * np.pi * (phase - 0.2)))
    # a pulse centre 0.1 ring cycle after a whole number of nominal cycles
    text = loop.model_text(CURVE, shape, table, 80e-12, VDD, 2.5, TARGET, 2.4e-9 + 0.1 / TARGET)
    assert "$" not in text
    line = next(line for line in text.splitlines() if line.startswith("bphase"))
    assert line.endswith("+ 0.860000")


def test_correction_table_is_periodic_and_in_order():
    phase = np.arange(72) / 72
    shift = -0.1 * np.sin(2 * np.pi * (phase - 0.2))
    table, curve = loop.correction_table(phase[::-1], shift[::-1])
    values = [float(x) for x in table.replace("+", "").replace("\n", "").split(",")]
    x, y = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(x) > 0) and x[0] < -0.5 and x[-1] > 1.5
    assert np.interp(0.2, x, y) == pytest.approx(0.0, abs=2e-3)
    assert np.interp(1.2, x, y) == pytest.approx(np.interp(0.2, x, y), abs=1e-6)
    assert np.interp(-0.05, x, y) == pytest.approx(0.1 * np.sin(2 * np.pi * 0.25), abs=2e-3)


def test_shape_gain_matches_the_crossing_slope():
    sine = {"f": TARGET, "swing": 0.4, "slope": 2 * np.pi * TARGET * 0.4}
    assert loop.shape_gain(sine) == pytest.approx(0.01)
    steep = dict(sine, slope=1.5 * sine["slope"])
    gain = loop.shape_gain(steep)
    assert gain / np.tanh(gain) == pytest.approx(1.5, rel=1e-6)


def test_choose_pw_takes_the_code_nearest_the_middle_of_the_window():
    period = 1e12 / TARGET
    figures = {code: {"width_p_ps": width, "width_n_ps": width, "rise_p_ps": 30.0, "rise_n_ps": 30.0,
                      "samp_delay_rise_ps": 47.0} for code, width in enumerate((57.5, 81.7, 104.7, 122.7))}
    assert loop.choose_pw(figures, period) == 1
    # 104.7 ps lies beyond T/4 (104.2 ps), so code 2 counts only once it is shortened
    figures[1]["width_p_ps"] = figures[1]["width_n_ps"] = 60.0
    assert loop.choose_pw(figures, period) == 1
    figures[2]["width_p_ps"] = figures[2]["width_n_ps"] = 95.0
    assert loop.choose_pw(figures, period) == 2
    for code in figures:
        figures[code]["width_p_ps"] = figures[code]["width_n_ps"] = 200.0
    with pytest.raises(SimulationError):
        loop.choose_pw(figures, period)
