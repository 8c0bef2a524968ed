"""Tests of the loop bench's transistor-run measures on synthetic runs with known answers."""

import numpy as np
import pytest

from benches import loop_transistor
from model import cycle_map
from model.correction import Correction

F_REF = 150e6
N = 16
TARGET = N * F_REF
VDD = 1.2
VCC = 2.5
CURVE = {"v0": 0.65, "f0": TARGET, "k1": 776e6, "k2": 0.0, "low": 0.6, "high": 0.75}
ZERO = 0.9
WINDOW = (0.75, 1.1)
SETUP = {"n": N, "target": TARGET, "rest": TARGET, "vdd": VDD, "s2_offset": 0.25, "curve": CURVE, "window": WINDOW}
CORRECTION = Correction.sine(0.12, zero_phase=ZERO)


def pulse_train(t, starts, width, high=VDD, edge=20e-12):
    v = np.zeros_like(t)
    for start in starts:
        v += high * (np.clip((t - start) / edge, 0, 1) - np.clip((t - start - width) / edge, 0, 1))
    return v


def transistor_run(lock_phase=ZERO, step_after=3, step_deg=10.0, missing=None, decision=1, stuck=False, seed=5,
                   turn_deg=0.0, flipped=None, correction=CORRECTION, pump=1):
    """Ten reference cycles locked at lock_phase, with a reference step; the ring follows the
    step as the sine correction's map does. missing names a phase that skips one edge; the
    sampler turns turn_deg above the zero, and flipped names a cycle whose decision is reversed.
    Each decision moves vc1 by 46 uV, down for early; pump = -1 reverses that, 0 leaves vc1 still."""
    rng = np.random.default_rng(seed)
    first = 4e-9
    step = step_deg / 360 / TARGET
    pulses = first + np.arange(loop_transistor.TRANSISTOR_CYCLES + 1) / F_REF
    pulses[step_after + 1:] += step
    stop = pulses[-1] + 1 / F_REF
    t = np.arange(0.0, stop, 8e-12)
    t[1:-1] += rng.uniform(-1e-12, 1e-12, t.size - 2)

    # phase at each pulse from the map; the ring runs at N f_ref between pulses and each
    # pulse moves its phase at once
    delta = 0.0
    phi = [lock_phase] * (step_after + 1)
    phi_new = lock_phase + step_deg / 360
    for _ in range(loop_transistor.TRANSISTOR_CYCLES - step_after):
        phi.append(phi_new)
        phi_new = phi_new + float(correction(phi_new))
    phi = np.array(phi)
    theta = phi + N * np.arange(phi.size) - TARGET * pulses
    held = theta[np.clip(np.searchsorted(pulses, t, side="left"), 0, theta.size - 1)]
    phase = TARGET * t + held

    data = {"time": t}
    for k in range(4):
        diff = 0.2 * np.sin(2 * np.pi * (phase - k / 8))
        data[f"v(xdut.s{k}p)"] = 2.3 + diff / 2
        data[f"v(xdut.s{k}n)"] = 2.3 - diff / 2
    for k in range(8):
        wave = np.sin(2 * np.pi * (phase - k / 8))
        if missing == f"ph{k}":
            # one edge lost in the sixth reference cycle: low for one period from a falling crossing
            falling = t[(t > pulses[5] + 0.5e-9) & (np.diff(np.floor(phase - k / 8 + 0.5), append=0) > 0)][0]
            hole = (t > falling) & (t < falling + 1 / TARGET)
            wave = np.where(hole, -1.0, wave)
        data[f"v(ph{k})"] = VDD / 2 * (1 + wave)
    width = 78e-12
    data["v(xdut.inj_p)"] = pulse_train(t, pulses - width / 2 - 10e-12, width)
    error = (np.mod(phi, 1.0) - ZERO - turn_deg / 360 + 0.5) % 1.0 - 0.5
    says_early = np.array([stuck or decision * e > 0 for e in error])
    if flipped is not None:
        says_early[flipped] = not says_early[flipped]
    early = [p + 0.4e-9 for p, e in zip(pulses, says_early) if e]
    late = [p + 0.4e-9 for p, e in zip(pulses, says_early) if not e]
    data["v(early)"] = pulse_train(t, early, 1e-9)
    data["v(late)"] = pulse_train(t, late, 1e-9)
    data["v(vctl)"] = np.full_like(t, 0.65)
    vc1 = np.full_like(t, 0.65)
    for p, e in zip(pulses, says_early):
        vc1[t >= p + 1.4e-9] -= pump * (46e-6 if e else -46e-6)
    data["v(xdut.vc1)"] = vc1
    data["v(vcc)"] = np.full_like(t, VCC)
    data["v(vdd)"] = np.full_like(t, VDD)
    data["i(vvcc)"] = np.full_like(t, -10e-3)
    data["i(vvdd)"] = np.full_like(t, -5e-3)
    return data, phi


def test_locked_run_counts_edges_and_reads_power_and_step():
    data, phi = transistor_run()
    figures = loop_transistor.analyse_transistor(data, SETUP, CORRECTION)
    assert figures["counts_locked"] == 1
    assert list(figures["ring_cycles"]) == [N] * loop_transistor.TRANSISTOR_CYCLES
    assert all(list(edges) == [N] * loop_transistor.TRANSISTOR_CYCLES for edges in figures["edges"].values())
    assert figures["freq_err_ppm"] < 20
    assert figures["power_mw"] == pytest.approx(VCC * 10 + VDD * 5, rel=1e-6)
    # the response starts at the step and follows the map
    response = figures["step_response_deg"]
    assert response[0] == pytest.approx(10.0, abs=0.3)
    expected = 360 * (phi[loop_transistor.STEP_AFTER + 1:] - phi[loop_transistor.STEP_AFTER])
    assert response == pytest.approx(expected, abs=0.3)
    assert figures["step_err_pct"] < 3


def test_right_decisions_give_the_right_sign():
    data, _ = transistor_run()
    figures = loop_transistor.analyse_transistor(data, SETUP, CORRECTION)
    # 10 degrees after the step the ring leads its zero and must read early
    assert figures["early"] >= 1
    assert figures["decisions_agreeing"] >= 1
    assert figures["one_turn"] == 1
    assert figures["decisions_disagreeing"] == 0
    assert figures["correction_sign_ok"] == 1
    assert figures["locked"] == 1


def test_swapped_decisions_fail_the_sign():
    data, _ = transistor_run(decision=-1)
    figures = loop_transistor.analyse_transistor(data, SETUP, CORRECTION)
    assert figures["decisions_disagreeing"] >= 1
    assert figures["decisions_agreeing"] == 0
    assert figures["correction_sign_ok"] == 0
    assert figures["locked"] == 0


def test_a_missing_edge_on_one_phase_fails_the_count():
    for name in ("ph0", "ph7"):
        data, _ = transistor_run(missing=name)
        figures = loop_transistor.analyse_transistor(data, SETUP, CORRECTION)
        assert figures["counts_locked"] == 0
        assert list(figures["edges"][name]).count(N - 1) == 1
        assert figures["freq_err_ppm"] == pytest.approx(1e6 / (N * loop_transistor.TRANSISTOR_CYCLES), rel=0.02)
        assert figures["locked"] == 0


def test_missing_or_garbled_input_fails():
    data, _ = transistor_run()
    with pytest.raises(KeyError):
        loop_transistor.analyse_transistor({k: v for k, v in data.items() if k != "v(ph3)"}, SETUP, CORRECTION)
    short = {k: v[: v.size // 2] for k, v in data.items()}
    with pytest.raises(ValueError):
        loop_transistor.analyse_transistor(short, SETUP, CORRECTION)
    flat = dict(data)
    flat["v(ph5)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        loop_transistor.analyse_transistor(flat, SETUP, CORRECTION)


def test_a_sampler_stuck_early_fails():
    data, _ = transistor_run(stuck=True)
    figures = loop_transistor.analyse_transistor(data, SETUP, CORRECTION)
    # every cycle reads early, so no turn is shown
    assert figures["late"] == 0 and figures["one_turn"] == 0
    assert figures["correction_sign_ok"] == 0
    assert figures["locked"] == 0


@pytest.mark.parametrize("pump", [-1, 0])
def test_vc1_against_or_without_the_decisions_fails(pump):
    data, _ = transistor_run(pump=pump)
    figures = loop_transistor.analyse_transistor(data, SETUP, CORRECTION)
    assert figures["vc1_agreeing"] == 0 and figures["vc1_counted"] == loop_transistor.TRANSISTOR_CYCLES - 1
    assert figures["decisions_disagreeing"] == 0
    assert figures["correction_sign_ok"] == 0
    assert figures["locked"] == 0


def test_the_step_prints_its_own_phase_change():
    data, _ = transistor_run(step_deg=7.0)
    figures = loop_transistor.analyse_transistor(data, SETUP, CORRECTION)
    assert figures["step_own_deg"] == pytest.approx(7.0, abs=0.3)


def test_first_edge_puts_the_first_pulse_on_the_wanted_phase():
    t = np.arange(0.0, loop_transistor.PROBE_STOP, 8e-12)
    f = TARGET * (1 + 2e-3)
    start = 0.37
    data = {"time": t}
    s2 = 0.2 * np.sin(2 * np.pi * (f * t + start - 0.25))
    data["v(xdut.s2p)"], data["v(xdut.s2n)"] = 2.3 + s2 / 2, 2.3 - s2 / 2
    setup = dict(SETUP, pulse_delay=325e-12)
    for wanted in (0.05, 0.8):
        first = loop_transistor.first_edge_for(data, setup, wanted)
        assert loop_transistor.TRANSISTOR_FIRST_EDGE <= first < loop_transistor.TRANSISTOR_FIRST_EDGE + 1 / f
        centre = first + loop_transistor.EDGE / 2 + setup["pulse_delay"]
        assert (f * centre + start - wanted + 0.5) % 1.0 - 0.5 == pytest.approx(0.0, abs=1e-3)


def test_first_edge_refuses_a_probe_without_a_running_ring():
    t = np.arange(0.0, loop_transistor.PROBE_STOP, 8e-12)
    data = {"time": t, "v(xdut.s2p)": np.full_like(t, 2.3), "v(xdut.s2n)": np.full_like(t, 2.2)}
    with pytest.raises(ValueError):
        loop_transistor.first_edge_for(data, dict(SETUP, pulse_delay=325e-12), 0.2)


def test_a_sampler_turning_above_the_zero_passes():
    # the ring sits 3 degrees below the sampler's turn: late before the step, early in the
    # step's cycle, late again once it has come back within 3 degrees
    data, _ = transistor_run(turn_deg=3.0)
    figures = loop_transistor.analyse_transistor(data, SETUP, CORRECTION)
    assert figures["early"] >= 1 and figures["late"] >= 4
    assert figures["one_turn"] == 1
    assert figures["decisions_disagreeing"] == 0
    assert figures["correction_sign_ok"] == 1
    assert figures["locked"] == 1


@pytest.mark.parametrize("cycle", [2, 8])
def test_a_decision_that_fits_no_turn_fails(cycle):
    # one early decision at a phase below the late ones, before or after the step
    data, _ = transistor_run(turn_deg=3.0, flipped=cycle)
    figures = loop_transistor.analyse_transistor(data, SETUP, CORRECTION)
    assert figures["one_turn"] == 0
    assert figures["correction_sign_ok"] == 0
    assert figures["locked"] == 0


def two_zeros():
    """Stable zeros at ZERO (beta 0.16 pi) and half a cycle away (beta 0.32 pi)."""
    phase = np.arange(144) / 144
    amplitude = 0.06 - 0.02 * np.cos(2 * np.pi * (phase - ZERO))
    return Correction(phase, -amplitude * np.sin(4 * np.pi * (phase - ZERO)))


def test_zero_and_step_model_are_read_inside_the_window():
    curve = two_zeros()
    phi, beta = curve.zeros()
    order = np.argsort(phi)
    assert phi[order] == pytest.approx([0.4, 0.9], abs=1e-3)
    assert beta[order] == pytest.approx([0.32 * np.pi, 0.16 * np.pi], abs=0.01)
    data, phi = transistor_run(correction=curve)
    figures = loop_transistor.analyse_transistor(data, SETUP, curve)
    assert figures["zero_deg"] == pytest.approx(360 * ZERO, abs=0.1)
    expected = 360 * (phi[loop_transistor.STEP_AFTER + 1:] - phi[loop_transistor.STEP_AFTER])
    assert figures["model_step_response_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["step_err_pct"] < 3
    # the whole-cycle map would start the model from the zero with beta nearest 1
    assert cycle_map.fixed_point(0.0, curve, N)[0] == pytest.approx(0.4, abs=1e-3)


def test_a_window_without_a_stable_zero_fails():
    data, _ = transistor_run()
    with pytest.raises(ValueError, match="inside the kicks window"):
        loop_transistor.analyse_transistor(data, dict(SETUP, window=(0.2, 0.6)), CORRECTION)
