"""Tests of the kicks bench's pw probe and gap-filling rounds on signals with known answers."""

import re

import numpy as np
import pytest

from benches import kicks, spice

VDD = 1.2
F_RING = 2.4e9
WIDTHS = {0: 60e-12, 1: 80e-12, 2: 105e-12, 3: 125e-12}
DELAY = 0.35e-9
RAMP = 20e-12


def pulse_train(t, starts, widths):
    """Trapezoids from 0 to VDD whose width at VDD / 2 is each given width."""
    v = np.zeros_like(t)
    for start, width in zip(starts, widths):
        rise = np.clip((t - start + RAMP / 2) / RAMP, 0, 1)
        fall = np.clip((start + width + RAMP / 2 - t) / RAMP, 0, 1)
        v = np.maximum(v, VDD * np.minimum(rise, fall))
    return v


def probe_table(widths=WIDTHS, drop=None, stuck=False, late=None):
    edges, _ = kicks.probe_plan()
    t = np.arange(0.0, edges[-1] + kicks.PROBE_TAIL, 1e-12)
    starts = [edge + DELAY for edge in edges]
    if late is not None:
        starts[late] += kicks.PROBE_TAIL
    kept = [k for k in range(len(edges)) if k != drop]
    inj_p = pulse_train(t, [starts[k] for k in kept], [widths[kicks.PW_CODES[k]] for k in kept])
    if stuck:
        inj_p[t > starts[-1] + RAMP] = VDD
    return {"time": t, "v(inj_p)": inj_p, "s2": 0.4 * np.sin(2 * np.pi * F_RING * t)}, edges


def test_probe_reads_each_code_and_the_free_frequency():
    table, edges = probe_table()
    widths, free = kicks.probe_reading(table, VDD, edges)
    assert list(widths) == list(kicks.PW_CODES)
    for code, width in WIDTHS.items():
        assert widths[code] == pytest.approx(width, abs=0.05e-12)
    assert free == pytest.approx(F_RING, rel=1e-5)


def test_probe_plan_sets_each_code_between_reference_edges():
    edges, steps = kicks.probe_plan()
    assert [code for _, code in steps] == list(kicks.PW_CODES)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 1 / kicks.F_REF))
    for (start, _), before, after in zip(steps[1:], edges, edges[1:]):
        assert before + kicks.PROBE_TAIL < start < after - kicks.EDGE


@pytest.mark.parametrize("garble", [{"drop": 2}, {"stuck": True}, {"late": 1}])
def test_probe_fails_on_a_missing_stuck_or_misplaced_pulse(garble):
    table, edges = probe_table(**garble)
    with pytest.raises((spice.SimulationError, ValueError)):
        kicks.probe_reading(table, VDD, edges)


def test_probe_fails_without_its_columns_or_with_a_flat_line():
    table, edges = probe_table()
    del table["s2"]
    with pytest.raises(spice.SimulationError, match="s2"):
        kicks.probe_reading(table, VDD, edges)
    table, edges = probe_table()
    table["v(inj_p)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        kicks.probe_reading(table, VDD, edges)


def pwl_points(line):
    values = [float(x) for x in line[line.index("(") + 1:line.index(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_pw_source_holds_a_code_or_steps_through_codes():
    held = kicks.pw_source(2, VDD).splitlines()
    assert held == [f"vpw1 pw1src 0 {VDD:.4g}", "vpw0 pw0src 0 0"]
    lines = kicks.pw_source([(0.0, 0), (3e-9, 1), (9e-9, 2), (16e-9, 3)], VDD).splitlines()
    bits = {}
    for line in lines:
        bit = int(re.match(r"vpw(\d) pw\d+src 0 pwl", line).group(1))
        times, levels = pwl_points(line)
        assert np.all(np.diff(times) > 0)
        bits[bit] = [np.interp(t, times, levels) for t in (1e-9, 5e-9, 12e-9, 20e-9)]
    assert bits[1] == pytest.approx([0, 0, VDD, VDD])
    assert bits[0] == pytest.approx([0, VDD, 0, VDD])


def test_pw_source_refuses_bad_steps():
    with pytest.raises(ValueError):
        kicks.pw_source([(1e-9, 0), (3e-9, 1)], VDD)
    with pytest.raises(ValueError):
        kicks.pw_source([(0.0, 0), (3e-9, 4)], VDD)
    with pytest.raises(ValueError):
        kicks.pw_source([(0.0, 0), (3e-9, 1), (3.05e-9, 2)], VDD)


def test_growth_puts_the_steep_part_of_a_curve_last():
    knots = np.array([-0.5, 0.0, 0.5, 0.55, 1.0, 1.5])
    values = np.array([0.0, -0.05, 0.0, 0.3, -0.05, 0.0])
    flat, steep, falling = kicks.growth([0.25, 0.52, 0.8], knots, values)
    assert flat == pytest.approx(1.1)
    assert steep == pytest.approx(7.0)
    assert falling == pytest.approx(abs(1 - 0.35 / 0.45))
    assert falling < flat < steep


def curve(phase):
    return -0.05 * np.sin(2 * np.pi * (phase - 0.3))


class Ring:
    """A free-running ring of period T whose s2 rises at 0, advanced by curve(phase) at each pulse.

    In the rounds listed in `collide`, the first kicks of each run are reported at the phase of
    a first-round kick, as kicks that landed on one already known."""

    period = 1 / kicks.TARGET
    delay = 0.4e-9

    def __init__(self, collide=None):
        self.collide = collide or {}
        self.runs = []
        self.drives = []
        self.first = []
        self.results = {}

    def __call__(self, setup, folder, edges, drive=None):
        name = folder.name.rstrip("0123456789")
        self.runs.append(name)
        self.drives.append(drive)
        centres = np.asarray(edges) + self.delay
        phase, shift, advanced = [], [], 0.0
        for centre in centres:
            phi = (centre / self.period + advanced) % 1.0
            phase.append(phi)
            shift.append(curve(phi))
            advanced += shift[-1]
        phase = np.array(phase)
        if name == "first":
            self.first.extend(phase)
        else:
            count = self.collide.get(name, 0)
            phase[:count] = self.first[:count]
        rise = np.arange(0.0, edges[0], self.period)
        result = {"phase_s2": phase, "shift": curve(phase), "period": self.period, "lead": 0.25,
                  "delay": self.delay, "width": 80e-12, "runts": np.zeros(len(edges), dtype=int),
                  "free_rise": rise[rise >= kicks.LEAD_IN]}
        self.results.setdefault(name, []).append(result)
        return result

    def distinct(self, *names):
        return kicks.joined([run for name in names for run in self.results[name]])[0].size

    def kicks(self, name):
        return sum(run["shift"].size for run in self.results.get(name, []))


def test_scan_places_the_second_round_in_the_gaps(monkeypatch, tmp_path):
    ring = Ring()
    monkeypatch.setattr(kicks, "run_kicks", ring)
    found = kicks.scan("tt", 4, 0.6, 1, tmp_path, phases=72, workers=4)
    assert ring.runs == ["first"] * 4 + ["second"] * 4
    assert ring.kicks("first") == 36
    assert ring.kicks("second") == 72 - ring.distinct("first") + kicks.SPARE
    assert found["rounds"] == 2 and found["kicks"] == ring.kicks("first") + ring.kicks("second")
    assert found["phase"].size >= 72 + kicks.SPARE
    assert found["largest_gap"] < 2 / 72
    assert found["c_max"] == pytest.approx(0.05, rel=0.01) and found["c_min"] == pytest.approx(-0.05, rel=0.01)
    assert found["zeros"] == pytest.approx([0.55], abs=2e-3)


def test_scan_fills_a_shortfall_in_a_third_round_and_fails_after_it(monkeypatch, tmp_path):
    ring = Ring(collide={"second": 2})
    monkeypatch.setattr(kicks, "run_kicks", ring)
    found = kicks.scan("tt", 4, 0.6, 1, tmp_path / "short", phases=72, workers=4)
    short = 72 - ring.distinct("first", "second")
    assert short > 0
    assert found["rounds"] == 3 and ring.kicks("third") == short and ring.runs.count("third") == short
    assert found["phase"].size == 72 and found["kicks"] == ring.kicks("first") + ring.kicks("second") + short

    monkeypatch.setattr(kicks, "run_kicks", Ring(collide={"second": 2, "third": 1}))
    with pytest.raises(spice.SimulationError, match="after merging"):
        kicks.scan("tt", 4, 0.6, 1, tmp_path / "failed", phases=72, workers=4)


def test_scan_of_36_phases_keeps_its_rounds_and_hands_each_run_the_drive(monkeypatch, tmp_path):
    ring = Ring()
    monkeypatch.setattr(kicks, "run_kicks", ring)
    drive = {"record": "recorded"}
    found = kicks.scan("tt", 4, 0.6, 1, tmp_path, phases=36, workers=4, drive=drive)
    assert ring.kicks("first") == 20
    assert ring.kicks("second") == 36 - ring.distinct("first") + kicks.SPARE
    assert found["phase"].size >= 36 and found["largest_gap"] < 2 / 36
    assert found["zeros"] == pytest.approx([0.55], abs=4e-3)
    assert all(given is drive for given in ring.drives)


def test_zero_targets_split_a_wide_bracket_into_narrow_pieces():
    phase = np.arange(10) / 10
    # a stable zero at 0.15, between the kicks at 0.1 and 0.2
    shift = -0.2 * (phase - 0.15)
    shift[phase > 0.6] = 0.02
    targets = kicks.zero_targets(phase, shift, 0.03)
    assert targets == pytest.approx([0.125, 0.15, 0.175])
    assert kicks.zero_targets(phase, shift, 0.1) == []
    # half the width gives twice the pieces, not the same
    assert len(kicks.zero_targets(phase, shift, 0.015)) == 6


def test_zero_targets_across_the_wrap_and_not_for_a_steep_zero():
    phase = np.array([0.02, 0.3, 0.5, 0.7, 0.9])
    shift = np.array([-0.01, -0.02, 0.0001, 0.03, 0.01])
    # the zero lies between 0.9 and 1.02, which wraps
    targets = kicks.zero_targets(phase, shift, 0.05)
    assert targets == pytest.approx([0.94, 0.98])
    # a falling zero with beta above 2 is not a lock state and gets no kicks
    steep = np.array([0.0, 0.1, 0.11, 0.5, 0.9])
    assert kicks.zero_targets(steep, np.array([0.01, 0.03, -0.02, -0.01, 0.005]), 0.001) == []


def test_zero_targets_refuse_no_width_and_a_curve_without_a_zero():
    phase = np.arange(10) / 10
    with pytest.raises(ValueError):
        kicks.zero_targets(phase, -0.2 * (phase - 0.15), 0.0)
    with pytest.raises(ValueError):
        kicks.zero_targets(phase, np.full(10, 0.01), 0.01)


def test_scan_splits_the_bracket_of_its_stable_zero(monkeypatch, tmp_path):
    from benches.model_bench import bracket

    ring = Ring()
    monkeypatch.setattr(kicks, "run_kicks", ring)
    plain = kicks.scan("tt", 4, 0.6, 1, tmp_path / "plain", phases=36, workers=4)
    assert "zero" not in "".join(ring.runs)
    assert bracket(plain["phase"], plain["zeros"][0]) > 3 / 360

    ring = Ring()
    monkeypatch.setattr(kicks, "run_kicks", ring)
    found = kicks.scan("tt", 4, 0.6, 1, tmp_path / "split", phases=36, workers=4, zero_bracket=3 / 360)
    assert ring.runs.count("zero") >= 1 and found["rounds"] >= 3
    assert bracket(found["phase"], found["zeros"][0]) <= 3 / 360
    assert found["zeros"] == pytest.approx([0.55], abs=1e-3)
