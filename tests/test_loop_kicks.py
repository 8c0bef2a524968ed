"""Tests of the loop bench's kicks window: its extent, its gap-filling and the scan around it."""

import math

import numpy as np
import pytest

from benches import kicks, loop_kicks, spice
from model.correction import Correction

N = 16
ZERO = 0.3
MARGIN = 10 / 360
OFFSETS = (-920.0, -460.0, 0.0, 460.0, 920.0)


def sine(beta, zero=ZERO):
    return Correction.sine(beta / (2 * np.pi), zero_phase=zero)


def fixed_phase(beta, ppm, zero=ZERO):
    """The sine curve's stable point at a free-running offset of ppm from N f_ref."""
    delta = 1 / (1 + ppm * 1e-6) - 1
    level = N * delta / (1 + delta)
    return zero + math.asin(-level * 2 * np.pi / beta) / (2 * np.pi)


def test_window_covers_the_fixed_points_and_the_settling_path():
    zero, window = loop_kicks.settling_window(sine(0.8), N, OFFSETS, 0.2, 30, MARGIN)
    assert zero == pytest.approx(ZERO, abs=1e-6)
    # a fast ring needs a retard, above the zero; beta 0.8 settles from the fixed point plus
    # 0.2 down to it without overshoot
    assert fixed_phase(0.8, -920.0) < ZERO < fixed_phase(0.8, 920.0)
    assert window[0] == pytest.approx(fixed_phase(0.8, -920.0) - MARGIN, abs=1e-4)
    assert window[1] == pytest.approx(fixed_phase(0.8, 920.0) + 0.2 + MARGIN, abs=1e-4)


def test_window_follows_an_overshoot_below_the_zero():
    _, window = loop_kicks.settling_window(sine(1.5), N, OFFSETS, 0.2, 30, MARGIN)
    # at beta 1.5 the first correction carries the phase well below the lowest fixed point
    assert window[0] < fixed_phase(1.5, -920.0) - 0.03 - MARGIN
    assert window[1] == pytest.approx(fixed_phase(1.5, 920.0) + 0.2 + MARGIN, abs=1e-4)


def test_window_across_the_wrap_is_unwrapped_around_the_zero():
    zero, window = loop_kicks.settling_window(sine(0.8, zero=0.95), N, OFFSETS, 0.2, 30, MARGIN)
    assert zero == pytest.approx(0.95, abs=1e-6)
    assert window[0] < 0.95 < window[1] and window[1] > 1.1
    assert loop_kicks.in_window([0.0, 0.1, 0.95], window).all()
    assert not loop_kicks.in_window([0.5, 0.8], window).any()


def test_window_refuses_a_start_that_slips_or_no_zero():
    # a start past the unstable zero half a cycle up settles a whole cycle on
    with pytest.raises(spice.SimulationError, match="not to its fixed point"):
        loop_kicks.settling_window(sine(0.8), N, OFFSETS, 0.6, 30, MARGIN)
    # a weak curve holds no lock 920 ppm off
    with pytest.raises(spice.SimulationError, match="no stable lock"):
        loop_kicks.settling_window(sine(0.05), N, OFFSETS, 0.2, 30, MARGIN)
    with pytest.raises(spice.SimulationError, match="too little"):
        loop_kicks.settling_window(sine(0.8), N, OFFSETS, 0.2, 30, 0.3)


def test_window_point_takes_the_stable_point_inside():
    phase = np.arange(144) / 144
    amplitude = 0.06 - 0.02 * np.cos(2 * np.pi * (phase - 0.9))
    curve = Correction(phase, -amplitude * np.sin(4 * np.pi * (phase - 0.9)))
    assert loop_kicks.window_point(0.0, curve, N, (0.8, 1.0))[0] == pytest.approx(0.9, abs=1e-3)
    assert loop_kicks.window_point(0.0, curve, N, (0.3, 0.5))[0] == pytest.approx(0.4, abs=1e-3)
    assert loop_kicks.window_point(0.0, curve, N, (0.5, 0.8)) is None
    phi, beta = loop_kicks.window_zeros(curve, (0.8, 1.0))
    assert phi == pytest.approx([0.9], abs=1e-3) and beta == pytest.approx([0.16 * np.pi], abs=0.01)


@pytest.mark.parametrize("known, first", [([0.12, 0.2, 0.28], 0.34), ([0.22, 0.3, 0.38], 0.16)])
def test_targets_go_to_the_widest_gap_inside_the_window(known, first):
    targets = loop_kicks.window_targets(known, (0.1, 0.4), 3)
    assert targets[0] == pytest.approx(first)
    assert all(0.1 <= target <= 0.4 for target in targets)
    assert loop_kicks.window_gap(known, (0.1, 0.4)) == pytest.approx(0.12)
    assert loop_kicks.window_gap(known + targets, (0.1, 0.4)) == pytest.approx(0.06)


def test_targets_split_a_window_that_holds_no_kick():
    assert loop_kicks.window_targets([0.0, 0.5], (0.1, 0.3), 3) == pytest.approx([0.2, 0.15, 0.25])
    # across the wrap, from a kick half a cycle away
    assert loop_kicks.window_targets([0.5], (0.9, 1.1), 1) == pytest.approx([0.0])
    assert loop_kicks.window_gap([0.5], (0.9, 1.1)) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        loop_kicks.window_targets([], (0.1, 0.3), 1)


def test_cycle_targets_fill_a_hole_to_the_coarse_limits():
    # 34 phases 7.5 degrees apart leave a hole of 112.5 degrees, which takes 7 more to bring
    # under 15 degrees
    known = np.arange(34) * 7.5 / 360
    targets = kicks.gap_targets(known, 7)
    assert loop_kicks.cycle_targets(known, 36, 1.5 / 36) == pytest.approx(targets)
    ring = np.sort(np.append(known, targets))
    assert np.diff(np.append(ring, ring[0] + 1)).max() == pytest.approx(112.5 / 8 / 360)
    # under 72 degrees one would do, but the count needs two
    assert loop_kicks.cycle_targets(known, 36, 0.2) == pytest.approx(kicks.gap_targets(known, 2))
    assert loop_kicks.cycle_targets(np.arange(40) / 40, 36, 1.5 / 36) == []


def test_shortfall_counts_the_cycle_targets_inside_the_window():
    known = np.arange(36) / 36
    # the window holds 10 even phases; 22 needed, and 2 spare
    window = (4 / 36 - 1e-9, 13 / 36 + 1e-9)
    targets = loop_kicks.shortfall(known, window, 22, 2)
    assert len(targets) == 14
    assert loop_kicks.in_window(targets, window).all()
    assert loop_kicks.shortfall(known, window, 10, 2) == []


def test_covers_moves_the_inner_window_by_whole_cycles():
    assert loop_kicks.covers((0.1, 0.5), (0.15, 0.45))
    assert loop_kicks.covers((0.9, 1.3), (0.0, 0.2))
    assert not loop_kicks.covers((0.1, 0.5), (0.05, 0.45))
    assert not loop_kicks.covers((0.1, 0.5), (1.15, 1.55))


def curve(phase):
    return -0.05 * np.sin(2 * np.pi * (phase - 0.55))


class Ring:
    """A free-running ring whose s2 rises at 0 and s0 a quarter cycle earlier, advanced by curve() at each pulse.

    In the rounds listed in `collide`, the first kicks of each run are reported at the phase
    of a first-round kick, as kicks that landed on one already known."""

    period = 1 / kicks.TARGET
    delay = 0.4e-9
    lead = 0.25

    def __init__(self, collide=None):
        self.collide = collide or {}
        self.results = {}
        self.first = []

    def __call__(self, setup, folder, edges, drive=None):
        name = folder.name.rstrip("0123456789")
        phase, advanced = [], 0.0
        for centre in np.asarray(edges) + self.delay:
            phase.append((centre / self.period + advanced) % 1.0)
            advanced += curve(phase[-1] + self.lead)
        phase = np.array(phase)
        if name == "first":
            self.first.extend(phase)
        count = self.collide.get(name, 0)
        phase[:count] = self.first[:count]
        rise = np.arange(0.0, edges[0], self.period)
        result = {"phase_s2": phase, "shift": curve(phase + self.lead), "period": self.period, "lead": self.lead,
                  "delay": self.delay, "width": 80e-12, "runts": np.zeros(len(edges), dtype=int),
                  "free_rise": rise[rise >= kicks.LEAD_IN], "taps": np.zeros((len(edges), 4, 2))}
        self.results.setdefault(name, []).append(result)
        return result

    def kicks(self, name):
        return sum(run["shift"].size for run in self.results.get(name, []))

    def phases(self, name):
        return (np.concatenate([run["phase_s2"] for run in self.results[name]]) + self.lead) % 1.0


WINDOW = (0.45, 0.75)


def scan(ring, monkeypatch, tmp_path):
    monkeypatch.setattr(kicks, "run_kicks", ring)
    seen = []

    def window_for(first):
        seen.append(first)
        return 0.55, WINDOW

    return loop_kicks.scan("tt", 4, 0.6, 1, tmp_path, window_for, workers=2), seen


def test_scan_covers_the_cycle_and_fills_the_window(monkeypatch, tmp_path):
    ring = Ring()
    found, seen = scan(ring, monkeypatch, tmp_path)
    needed = math.ceil(0.3 * loop_kicks.WINDOW_DENSITY)
    assert ring.kicks("first") == loop_kicks.FIRST_KICKS == found["first_kicks"]
    # the window comes from the first round's curve alone
    assert seen[0].phase.size == found["first_phases"] and seen[0].kind == "linear"
    assert found["phase"].size >= loop_kicks.COARSE_PHASES
    assert found["largest_gap"] <= loop_kicks.COARSE_GAP
    assert found["window_phases"] >= needed and found["window_needed"] == needed
    assert found["window_gap"] < 1.5 / loop_kicks.WINDOW_DENSITY
    # every kick of every run, unmerged, with its stage crossings, for the taps
    assert found["single_phase"].size == found["kicks"] == found["taps"].shape[0]
    assert found["taps"].shape[1:] == (4, 2)
    # the window holds 72 phases a cycle, the rest of the cycle far fewer
    outside = found["phase"].size - found["window_phases"]
    assert outside < 0.7 * 0.7 * loop_kicks.WINDOW_DENSITY
    assert ring.kicks("fill") > 0
    assert found["kicks"] == ring.kicks("first") + ring.kicks("fill") + ring.kicks("fill_more")
    # merging averages kicks less than a degree apart
    assert np.all(np.abs(found["shift"] - curve(found["phase"])) < 1e-5)


def test_scan_fills_a_shortfall_one_pulse_a_run_and_fails_after_it(monkeypatch, tmp_path):
    ring = Ring(collide={"fill": 4})
    found, _ = scan(ring, monkeypatch, tmp_path / "short")
    runs = len(ring.results["fill_more"])
    assert runs >= 1 and ring.kicks("fill_more") == runs
    assert found["window_phases"] >= found["window_needed"]

    with pytest.raises(spice.SimulationError, match="after merging"):
        scan(Ring(collide={"fill": 4, "fill_more": 1}), monkeypatch, tmp_path / "failed")


def test_scan_hands_the_recorded_drive_to_every_kick_run(monkeypatch, tmp_path):
    ring = Ring()
    given = []

    def recorded(setup, folder, edges, drive=None):
        given.append(drive)
        return ring(setup, folder, edges)

    monkeypatch.setattr(kicks, "run_kicks", recorded)
    drive = {"record": "stand-in"}
    loop_kicks.scan("tt", 4, 0.6, 1, tmp_path, lambda first: (0.55, WINDOW), workers=2, drive=drive)
    assert given and all(item is drive for item in given)
