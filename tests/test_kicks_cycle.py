"""Tests of the kicks' reading a reference cycle after each pulse and of the lock train's after-effect."""

import numpy as np
import pytest

from benches import kicks, spice

F_FREE = 2.4e9
STEP = 2e-12
RAMP = 0.2e-9
VDD = 1.2


def ring(t, pulses):
    """s2 of a ring at F_FREE that each pulse (centre, advance, frequency step) moves.

    The advance, in cycles, comes over RAMP after the centre, and from the centre on the
    ring runs faster by the frequency step, a share of F_FREE that stays."""
    phase = F_FREE * t
    for centre, advance, step in pulses:
        phase = phase + advance * np.clip((t - centre) / RAMP, 0, 1) + F_FREE * step * np.maximum(t - centre, 0)
    return 0.4 * np.sin(2 * np.pi * phase)


def run_of(pulses, stop):
    t = np.arange(0.0, stop, STEP)
    return t, ring(t, pulses)


def test_each_shift_holds_what_the_pulse_leaves_until_a_reference_period_later():
    period = 1 / F_FREE
    centres = [5.3e-9, 5.3e-9 + 18.4 * period]
    pulses = [(centres[0], 0.05, 400e-6), (centres[1], -0.08, -250e-6)]
    t, s2 = run_of(pulses, centres[1] + kicks.READ_AFTER + 1e-9)
    phase, shift = kicks.cycle_shifts(t, s2, centres, period=period)
    assert phase == pytest.approx([(F_FREE * c) % 1.0 for c in centres[:1]] + [phase[1]], abs=1e-4)
    # the advance and the frequency step over one reference period, 6.4e-3 and -4.0e-3 cycles
    expected = [0.05 + F_FREE * 400e-6 * kicks.READ_AFTER, -0.08 - F_FREE * 250e-6 * kicks.READ_AFTER]
    assert shift == pytest.approx(expected, abs=2e-4)
    # the second pulse's phase is read on the line the first one left
    moved = F_FREE * centres[1] + 0.05 + F_FREE * 400e-6 * (centres[1] - centres[0])
    assert phase[1] == pytest.approx(moved % 1.0, abs=2e-4)


def test_a_shorter_reading_leaves_the_frequency_step_out():
    period = 1 / F_FREE
    centre = 5.3e-9
    t, s2 = run_of([(centre, 0.02, 600e-6)], centre + kicks.READ_AFTER + 1e-9)
    _, full = kicks.cycle_shifts(t, s2, [centre], period=period)
    _, early = kicks.cycle_shifts(t, s2, [centre], period=period, after=kicks.READ_AFTER / 2)
    assert full[0] == pytest.approx(0.02 + F_FREE * 600e-6 * kicks.READ_AFTER, abs=2e-4)
    assert early[0] == pytest.approx(0.02 + F_FREE * 600e-6 * kicks.READ_AFTER / 2, abs=2e-4)
    assert full[0] - early[0] > 4e-3


def test_cycle_shifts_refuse_close_pulses_short_runs_and_bad_input():
    period = 1 / F_FREE
    centres = [5.3e-9, 5.3e-9 + 10 * period]
    t, s2 = run_of([(c, 0.01, 0.0) for c in centres], centres[1] + kicks.READ_AFTER + 1e-9)
    with pytest.raises(ValueError, match="another pulse"):
        kicks.cycle_shifts(t, s2, centres, period=period)
    t, s2 = run_of([(5.3e-9, 0.01, 0.0)], 5.3e-9 + kicks.READ_AFTER / 2)
    with pytest.raises(ValueError, match="before its reading"):
        kicks.cycle_shifts(t, s2, [5.3e-9], period=period)
    t, s2 = run_of([(1.5e-9, 0.01, 0.0)], 1.5e-9 + kicks.READ_AFTER + 1e-9)
    with pytest.raises(ValueError, match="too few rising crossings"):
        kicks.cycle_shifts(t, s2, [1.5e-9], period=period)
    t, s2 = run_of([], 15e-9)
    for centres in ([], [6e-9, 5e-9], [np.nan]):
        with pytest.raises(ValueError):
            kicks.cycle_shifts(t, s2, centres, period=period)
    with pytest.raises(ValueError, match="crossing spacing"):
        kicks.cycle_shifts(t, s2, [5e-9], period=2 * period)
    with pytest.raises(ValueError):
        kicks.cycle_shifts(t, s2, [5e-9], fit=1)


def test_spacing_clears_a_reference_period_in_both_modes():
    assert kicks.spacing(1 / (16 * kicks.F_REF)) == 16 + kicks.CLEARANCE
    assert kicks.spacing(1 / (12 * kicks.F_REF)) == 12 + kicks.CLEARANCE
    # a ring 1% off still rounds to its mode
    assert kicks.spacing(1.01 / (16 * kicks.F_REF)) == 16 + kicks.CLEARANCE
    with pytest.raises(ValueError):
        kicks.spacing(0.0)
    for n in (16, 12):
        period = 1 / (n * kicks.F_REF)
        for plan in kicks.first_schedule(4, 9, period):
            gaps = np.diff(plan) / period
            assert gaps.min() > n + kicks.CLEARANCE - 1e-9 and gaps.max() < n + kicks.CLEARANCE + 1


def pulse_table(edges, shifts, stop, delay=0.4e-9, width=0.2e-9, step=0.0):
    """A run of the injection deck as simulate returns it: each pulse on inj_p advances s2 by its shift."""
    t = np.arange(0.0, stop, STEP)
    centres = np.asarray(edges) + delay
    s2 = ring(t, [(c, a, step) for c, a in zip(centres, shifts)])
    inj_p = np.zeros_like(t)
    for c in centres:
        inj_p[(t > c - width / 2) & (t < c + width / 2)] = VDD
    table = {"time": t, "s2": s2, "v(inj_p)": inj_p}
    for k in range(4):
        table[f"s{k}"] = ring(t + (2 - k) / (8 * F_FREE), [(c, a, step) for c, a in zip(centres, shifts)])
    return table


def test_run_kicks_reads_each_pulse_a_reference_period_later_on_a_lock_like_reference(monkeypatch, tmp_path):
    period = 1 / F_FREE
    edges = list(kicks.FIRST + np.cumsum([0.0, 18.3 * period, 18.6 * period]))
    calls = {}

    def simulate(setup, folder, given, stop, drive=None, high=kicks.HIGH, **kwargs):
        calls.update(stop=stop, high=high)
        return pulse_table(given, [0.03, -0.02, 0.01], stop, step=100e-6)

    monkeypatch.setattr(kicks, "simulate", simulate)
    found = kicks.run_kicks(("tt", 11, 0.56, 1, None), tmp_path, edges)
    assert calls["high"] == pytest.approx(0.5 / kicks.F_REF - kicks.EDGE)
    assert calls["stop"] > edges[-1] + kicks.READ_AFTER + 0.4e-9
    each = F_FREE * 100e-6 * kicks.READ_AFTER
    assert found["shift"] == pytest.approx([0.03 + each, -0.02 + each, 0.01 + each], abs=3e-4)
    assert found["period"] == pytest.approx(period, rel=1e-5)


# the lock train

def train(excess, n=16, cycles=kicks.AFTER_PULSES, start=kicks.AFTER_START, lock=True):
    """(t, s2, centres, leads) of a ring at F_FREE pulsed every n / F_FREE from start.

    Between pulses the ring runs `excess` faster, and with lock each pulse takes back what
    it gained, so that every reference period holds n cycles."""
    t_ref = n / F_FREE
    centres = start + 0.45e-9 + np.arange(cycles) * t_ref
    back = -F_FREE * excess * t_ref if lock else 0.0
    pulses = [(c, back, 0.0) for c in centres]
    t = np.arange(0.0, centres[-1] + 0.5e-9, STEP)
    phase = F_FREE * t + F_FREE * excess * np.maximum(t - centres[0], 0)
    for c, advance, _ in pulses:
        phase = phase + advance * np.clip((t - c) / RAMP, 0, 1)
    return t, 0.4 * np.sin(2 * np.pi * phase), centres, centres - 0.1e-9


@pytest.mark.parametrize("excess", [300e-6, -300e-6, 40e-6])
def test_after_effect_reads_the_ring_between_pulses_against_its_free_run(excess):
    t, s2, centres, leads = train(excess)
    found = kicks.after_effect(t, s2, centres, leads, kicks.AFTER_FREE, kicks.AFTER_START, 16)
    assert found["after_effect_ppm"] == pytest.approx(1e6 * excess, abs=2.0)
    assert found["cycles_ppm"].size == kicks.AFTER_READ
    assert found["free_hz"] == pytest.approx(F_FREE, rel=1e-6)
    assert found["counts"] == [16] * kicks.AFTER_READ


def test_after_effect_at_twelve_cycles_a_reference_period():
    t, s2, centres, leads = train(150e-6, n=12)
    found = kicks.after_effect(t, s2, centres, leads, kicks.AFTER_FREE, kicks.AFTER_START, 12)
    assert found["after_effect_ppm"] == pytest.approx(150.0, abs=2.0)
    with pytest.raises(ValueError, match="not locked"):
        kicks.after_effect(t, s2, centres, leads, kicks.AFTER_FREE, kicks.AFTER_START, 16)


def test_after_effect_fails_on_an_unlocked_train_and_on_garbled_input():
    t, s2, centres, leads = train(0.02, lock=False)
    with pytest.raises(ValueError, match="not locked"):
        kicks.after_effect(t, s2, centres, leads, kicks.AFTER_FREE, kicks.AFTER_START, 16)
    t, s2, centres, leads = train(100e-6)
    with pytest.raises(ValueError, match="free window"):
        kicks.after_effect(t, s2, centres, leads, kicks.AFTER_FREE, centres[1], 16)
    with pytest.raises(ValueError, match="rising crossings in the free window"):
        kicks.after_effect(t, s2, centres, leads, kicks.AFTER_START - 1e-9, kicks.AFTER_START, 16)
    with pytest.raises(ValueError):
        kicks.after_effect(t, s2, centres, centres + 0.1e-9, kicks.AFTER_FREE, kicks.AFTER_START, 16)
    with pytest.raises(ValueError):
        kicks.after_effect(t, s2, centres, leads[:-1], kicks.AFTER_FREE, kicks.AFTER_START, 16)
    with pytest.raises(ValueError, match="intervals"):
        kicks.after_effect(t, s2, centres, leads, kicks.AFTER_FREE, kicks.AFTER_START, 16, read=centres.size)
    flat = np.zeros_like(s2)
    with pytest.raises(ValueError):
        kicks.after_effect(t, flat, centres, leads, kicks.AFTER_FREE, kicks.AFTER_START, 16)


def test_hold_lines_hold_each_node_until_the_release():
    lines = kicks.hold_lines({"xring.casc": 1.618093, "xring.unit": 0.8373}).splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("bstart0 xring.casc 0 i=(v(xring.casc) - 1.618093) * 0.1 *")
    assert "(v(xring.unit) - 0.837300)" in lines[1]
    assert f"({kicks.HOLD_UNTIL:.6g} - time) / {kicks.HOLD_RAMP:.6g}" in lines[1]


def test_lock_train_needs_the_replayed_drive(tmp_path):
    with pytest.raises(ValueError, match="drive"):
        kicks.lock_train(("tt", 11, 0.56, 1, None), tmp_path, None)


def test_report_after_effect_prints_and_fails_beyond_the_budget(capsys):
    found = {"cycles_ppm": np.array([150.0, 160.0]), "free_hz": 2.3995e9, "target_hz": 2.4e9,
             "after_effect_ppm": 155.0}
    kicks.report_after_effect(found)
    out = capsys.readouterr().out
    assert "kicks_after_effect_ppm = 155.0" in out and "kicks_after_effect_cycle1_ppm = 160.0" in out
    assert "kicks_after_effect_free_err_ppm = -208.3" in out
    for value in (230.0, -230.0):
        found["after_effect_ppm"] = value
        with pytest.raises(spice.SimulationError, match="beyond 200 ppm"):
            kicks.report_after_effect(found)
        kicks.report_after_effect(found, check=False)
