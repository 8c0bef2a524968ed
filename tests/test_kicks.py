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


def ring_taps(phase, shift, reached=(0, 1, 2), period=1 / kicks.TARGET):
    """Stage crossings nearest each pulse centre, in s, for pulses at s0 phase `phase`: stage k
    rises k / 8 of a cycle after s0, and the stages in `reached` carry the pulse's shift."""
    from model.correction import fold

    taps = np.empty((np.size(phase), 4, 2))
    for k in range(4):
        moved = shift if k in reached else 0.0
        for edge in (0, 1):
            taps[:, k, edge] = -fold(phase - k / 8 - edge / 2 + moved) * period
    return taps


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
                  "free_rise": rise[rise >= kicks.LEAD_IN], "taps": ring_taps(phase + 0.25, curve(phase))}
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


# tap gains

def test_tap_gains_of_crossings_before_and_after_the_pulse():
    period = 1 / kicks.TARGET
    beta = 0.6
    zero = 0.1
    phase = np.array([0.05, 0.08, 0.13, 0.3])
    shift = -beta * (phase - zero)
    gains = kicks.tap_gains(phase, ring_taps(phase, shift, reached=(0, 1)), zero, period)
    # the kicks at 0.08 and 0.13 are read; s2 and s3 cross before the pulse reaches them
    assert [tap["gain"] for tap in gains] == pytest.approx([1 - beta, 1 - beta, 1.0, 1.0], abs=1e-9)
    # s0 rises 0.1 cycle before the centre, s3 falls 0.225 cycle before it
    assert gains[0]["edge"] == "rise" and gains[0]["time_s"] == pytest.approx(-0.1 * period, abs=1e-15)
    assert gains[3]["edge"] == "fall" and gains[3]["time_s"] == pytest.approx(-0.225 * period, abs=1e-15)
    # the kicks may come in any order
    order = np.array([3, 1, 0, 2])
    again = kicks.tap_gains(phase[order], ring_taps(phase, shift, reached=(0, 1))[order], zero, period)
    assert [tap["gain"] for tap in again] == pytest.approx([tap["gain"] for tap in gains], abs=1e-12)


def test_tap_gain_of_a_crossing_that_carries_twice_the_correction():
    period = 1 / kicks.TARGET
    phase = np.array([0.28, 0.31])
    taps = ring_taps(phase, -0.5 * (phase - 0.3), reached=(0,))
    gains = kicks.tap_gains(phase, taps, 0.3, period)
    assert gains[0]["gain"] == pytest.approx(0.5) and gains[1]["gain"] == pytest.approx(1.0)
    taps = ring_taps(phase, -1.0 * (phase - 0.3), reached=(0,))
    assert kicks.tap_gains(phase, taps, 0.3, period)[0]["gain"] == pytest.approx(0.0, abs=1e-9)


def test_tap_gains_need_a_kick_on_each_side_and_whole_input():
    period = 1 / kicks.TARGET
    phase = np.array([0.2, 0.25, 0.28])
    taps = ring_taps(phase, 0.0 * phase)
    with pytest.raises(ValueError, match="both sides"):
        kicks.tap_gains(phase, taps, 0.3, period)
    broken = ring_taps(np.array([0.28, 0.31]), np.zeros(2))
    broken[1, 2, 0] = np.nan
    with pytest.raises(ValueError):
        kicks.tap_gains(np.array([0.28, 0.31]), broken, 0.3, period)
    with pytest.raises(ValueError):
        kicks.tap_gains(np.array([0.28, 0.31]), broken[:, :, :1], 0.3, period)
    with pytest.raises(ValueError):
        kicks.tap_gains(np.array([0.28, 0.31]), ring_taps(np.array([0.28, 0.31]), np.zeros(2)), 0.3, None)


# figures of the timed branch

def reset_kicks(scale, zero, points=36):
    from model.correction import fold

    phase = np.arange(points) / points + 0.004
    return phase, scale * fold(zero - phase)


def test_figures_of_a_reset_curve():
    phase, shift = reset_kicks(1.0, 0.1)
    # the scan measures a retard of up to 0.6 cycles where the fold gives an advance
    measured = np.where(shift > 0.4, shift - 1, shift)
    runts = np.zeros(phase.size, dtype=int)
    runts[20] = 2
    found = kicks.figures(phase, measured, runts=runts)
    assert found["stable_zeros"] == 1
    branch = found["branch"]
    assert branch["zero"] == pytest.approx(0.1, abs=1e-9)
    assert branch["start"] == pytest.approx(0.6, abs=1e-9) and branch["end"] == pytest.approx(0.6, abs=1e-9)
    assert (branch["c_max"], branch["c_min"]) == pytest.approx((0.5, -0.5))
    assert branch["beta_min"] == pytest.approx(1.0) and branch["beta_max"] == pytest.approx(1.0)
    assert branch["runts"] == 2
    assert found["plus"] == pytest.approx(0.5 / 15.5) and found["minus"] == pytest.approx(0.5 / 16.5)


def test_figures_of_two_states_take_the_timed_branch():
    knots = [0.05, 0.2, 0.35, 0.55, 0.7, 0.85, 1.05]
    values = [0.135, 0.0, -0.135, 0.06, 0.0, -0.06, 0.135]
    phase = np.arange(80) / 80
    shift = np.interp(np.where(phase < 0.05, phase + 1, phase), knots, values)
    runts = np.zeros(80, dtype=int)
    runts[[10, 60]] = 1
    found = kicks.figures(phase, shift, runts=runts)
    assert found["stable_zeros"] == 2
    branch = found["branch"]
    assert branch["zero"] == pytest.approx(0.2, abs=1e-9)
    assert (branch["start"], branch["end"]) == pytest.approx((0.05, 0.35), abs=1e-9)
    assert (branch["c_max"], branch["c_min"]) == pytest.approx((0.135, -0.135))
    assert branch["runts"] == 1
    assert found["plus"] == pytest.approx(0.135 / (16 - 0.135))


def report_of(phase, shift, taps=None):
    found = kicks.figures(phase, shift, runts=np.zeros(phase.size, dtype=int))
    found.update(phase=phase, shift=shift, runts=np.zeros(phase.size, dtype=int), kicks=phase.size, rounds=2,
                 ring_period_s=1 / kicks.TARGET, pulse_width_s=208e-12, timing_tap=3, taps=taps)
    return found


def test_report_prints_the_branch_and_passes_one_state(capsys):
    kicks.report(report_of(*reset_kicks(0.9, 0.1)))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for key in ("stable_zeros", "branch_start_deg", "branch_end_deg", "branch_c_max_deg", "branch_c_min_deg",
                "branch_beta_min", "branch_beta_max", "branch_runts", "map_plus_pct", "map_minus_pct", "c_max_deg"):
        assert f"kicks_{key}" in printed
    assert printed["kicks_stable_zeros"] == "1"
    assert float(printed["kicks_branch_beta_min"]) == pytest.approx(0.9, abs=1e-3)


def test_report_fails_on_a_second_state_after_printing(capsys):
    knots = [0.05, 0.2, 0.35, 0.55, 0.7, 0.85, 1.05]
    values = [0.135, 0.0, -0.135, 0.06, 0.0, -0.06, 0.135]
    phase = np.arange(80) / 80
    shift = np.interp(np.where(phase < 0.05, phase + 1, phase), knots, values)
    with pytest.raises(spice.SimulationError, match="2 stable zeros"):
        kicks.report(report_of(phase, shift))
    out = capsys.readouterr().out
    assert "kicks_stable_zeros = 2" in out and "kicks_branch_c_max_deg = 48.60" in out


@pytest.mark.parametrize("gains, fails", [((0.3, 0.3, 0.3, 0.79), True), ((0.3, 0.3, 0.3, 0.81), False),
                                          ((0.9, 0.9, 0.9, 0.5), True)])
def test_report_fails_on_a_weak_timing_tap(capsys, gains, fails):
    taps = [{"gain": gain, "time_s": 0.0, "edge": "rise"} for gain in gains]
    found = report_of(*reset_kicks(0.9, 0.1), taps=taps)
    if fails:
        with pytest.raises(spice.SimulationError, match="timing tap s3"):
            kicks.report(found)
    else:
        kicks.report(found)
    assert f"kicks_tap_gain_s3 = {gains[3]:.3f}" in capsys.readouterr().out


def test_report_fails_when_the_taps_cannot_be_read():
    found = report_of(*reset_kicks(0.9, 0.1))
    found["taps_error"] = "no kick within 20 degrees on both sides"
    with pytest.raises(spice.SimulationError, match="cannot be read"):
        kicks.report(found)


def test_scan_gives_the_tap_gains(monkeypatch, tmp_path):
    ring = Ring()
    monkeypatch.setattr(kicks, "run_kicks", ring)
    found = kicks.scan("tt", 4, 0.6, 1, tmp_path, phases=36, workers=4)
    beta = 2 * np.pi * 0.05
    assert found["branch"]["zero"] == pytest.approx(0.55, abs=4e-3)
    # the chord between the kicks on either side bends a little off the slope at the zero
    assert [tap["gain"] for tap in found["taps"]] == pytest.approx([1 - beta] * 3 + [1.0], abs=0.02)


def test_figures_give_the_inner_part_of_the_branch():
    phase, shift = reset_kicks(1.0, 0.1)
    runts = np.zeros(phase.size, dtype=int)
    # a runt 100 degrees from the zero is on the branch but outside its inner +-70 degrees
    runts[np.argmin(np.abs(phase - (0.1 + 100 / 360)))] = 1
    branch = kicks.figures(phase, shift, runts=runts)["branch"]
    assert branch["inner_start"] == pytest.approx(1.1 - 70 / 360, abs=1e-9)
    assert branch["inner_end"] == pytest.approx(0.1 + 70 / 360, abs=1e-9)
    assert branch["runts"] == 1 and branch["inner_runts"] == 0
    runts[np.argmin(np.abs(phase - (0.1 - 60 / 360)))] = 2
    assert kicks.figures(phase, shift, runts=runts)["branch"]["inner_runts"] == 2


@pytest.mark.parametrize("n, expected", [(16, 1), (12, 2)])
def test_choose_pw_takes_the_modes_default_code(monkeypatch, tmp_path, n, expected):
    # 0.53 T is 220.8 ps at 2.4 GHz and 294.4 ps at 1.8 GHz: code 3 lies nearer it in both
    # modes, and each default still lies inside its window
    widths = {0: 190e-12, 1: 250e-12, 2: 330e-12, 3: 294e-12 if n == 12 else 221e-12}
    table, _ = probe_table(widths)
    monkeypatch.setattr(kicks, "simulate", lambda *args, **kwargs: table)
    code, read, _ = kicks.choose_pw("tt", 11, 0.56, tmp_path, n=n)
    assert code == expected
    assert read[expected] == pytest.approx(widths[expected], abs=0.05e-12)
    assert read[3] == pytest.approx(widths[3], abs=0.05e-12)


@pytest.mark.parametrize("width", [109e-12, 436e-12])
def test_choose_pw_fails_with_the_width_and_the_window_when_the_default_lies_outside(monkeypatch, tmp_path,
                                                                                    width):
    # half and twice the share at 2.4 GHz, whose window is 179.2 to 262.5 ps; code 2 would fit
    table, _ = probe_table({0: 150e-12, 1: width, 2: 221e-12, 3: 330e-12})
    monkeypatch.setattr(kicks, "simulate", lambda *args, **kwargs: table)
    with pytest.raises(spice.SimulationError, match=rf"pw code 1 .*{width * 1e12:.1f} ps .*179\.2 to 262\.5 ps"):
        kicks.choose_pw("tt", 11, 0.56, tmp_path)


def test_choose_pw_refuses_a_ratio_of_no_mode(monkeypatch, tmp_path):
    table, _ = probe_table({0: 150e-12, 1: 221e-12, 2: 294e-12, 3: 330e-12})
    monkeypatch.setattr(kicks, "simulate", lambda *args, **kwargs: table)
    with pytest.raises(ValueError):
        kicks.choose_pw("tt", 11, 0.56, tmp_path, n=14)
