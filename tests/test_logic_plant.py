"""The logic bench's plant: sampler signs, trim windows, band table and the ring's responses to the logic."""

import math

import numpy as np
import pytest

from model.cycle_map import locking_range
from rtl.tb.plant import (CORNERS, F_REF, POLARITY_TIMED, TIMED, TWO_STATES, BandTable, Controls, Plant,
                          dead_curve, misread_map, ratio, sampler, split_map, timed_curve, two_state_curve)

TT = CORNERS["tt"]


OTHER = 1 - POLARITY_TIMED


@pytest.mark.parametrize("offset, expected", [
    (0.1, (1, POLARITY_TIMED)),
    (-0.1, (0, POLARITY_TIMED)),
    (0.6, (1, OTHER)),
    (0.4, (0, OTHER)),
])
def test_sampler_sides_of_both_rests(offset, expected):
    assert sampler(0.2 + offset, 0.2) == expected


def test_sampler_wraps_the_cycle():
    assert sampler(0.95 + 0.1, 0.95) == (1, POLARITY_TIMED)
    assert sampler(0.05 - 0.1, 0.05) == (0, POLARITY_TIMED)


@pytest.mark.parametrize("phi, zero", [(math.nan, 0.2), (0.3, math.inf), (None, 0.2)])
def test_sampler_refuses_garbled_phase(phi, zero):
    with pytest.raises((ValueError, TypeError)):
        sampler(phi, zero)


@pytest.mark.parametrize("name, n, first, end", [
    ("tt", 16, 30, 76), ("slow", 16, 26, 52), ("fast", 16, 32, 112), ("tt", 12, 47, 98)])
def test_trim_windows_at_the_ring_zero(name, n, first, end):
    corner = CORNERS[name]
    readings = [corner.reading(0.2, 0.2, code, n) for code in range(128)]
    hits = [code for code, (early, polarity) in enumerate(readings) if early and polarity == POLARITY_TIMED]
    assert hits[0] == first == corner.first_early(n)
    assert hits == list(range(first, end + 1))
    assert readings[0][1] == POLARITY_TIMED and readings[end + 1][1] != POLARITY_TIMED


def test_decision_repeats_every_half_period_of_delay():
    corner = CORNERS["slow"]
    half = 416.667 / 2 / corner.step_ps
    for code in (0, 10, 26, 40):
        shifted = corner.reading(0.2, 0.2, code + half, 16)
        assert shifted[0] == corner.reading(0.2, 0.2, code, 16)[0]
        assert shifted[1] != corner.reading(0.2, 0.2, code, 16)[1]
    # the other state's turn that a search from code 63 would meet at slow
    readings = [corner.reading(0.2, 0.2, code, 16) for code in range(63, 128)]
    assert [code for code, (early, _) in zip(range(63, 128), readings) if early][0] == 88


def test_a_ring_ahead_of_its_zero_turns_at_a_lower_code():
    early = [code for code in range(128) if TT.reading(0.2 + 0.01, 0.2, code, 16)[0]]
    assert early[0] == 30 - round(0.01 * 416.667 / TT.step_ps)


def test_window_missing_at_a_mode():
    with pytest.raises(ValueError, match="N = 12"):
        CORNERS["slow"].reading(0.2, 0.2, 10, 12)


def test_timed_curve_has_one_stable_zero_and_a_branch_to_the_wrap():
    phi, beta = TIMED.zeros()
    assert phi == pytest.approx([0.2], abs=1e-6) and beta == pytest.approx([1.05], abs=1e-6)
    branch = TIMED.branch(0.2)
    assert branch["c_max"] == pytest.approx(0.315, abs=0.01) and branch["c_min"] == pytest.approx(-0.5)
    minus, plus = locking_range(TIMED, 16)
    assert minus == pytest.approx(0.5 / 16.5, rel=1e-6) and plus == pytest.approx(0.0197, abs=5e-4)
    assert timed_curve(0.92).zeros()[1] == pytest.approx([0.92], abs=1e-6)


def test_two_state_curve_has_its_stable_zeros_half_a_cycle_apart():
    phi, beta = two_state_curve().zeros()
    assert phi == pytest.approx([0.2, 0.7], abs=1e-6)
    assert beta == pytest.approx([1.508, 1.005], abs=2e-3)
    assert dead_curve().c_max == 0 and dead_curve().c_min == 0


def test_band_table_steps_down_from_the_top():
    table = BandTable(top_hz=3.1e9, step=0.032)
    assert table.centre(0) == pytest.approx(3.1e9)
    assert table.centre(1) == pytest.approx(3.1e9 / 1.032)
    assert table.frequency(0, 0.9) == pytest.approx(3.1e9 + 0.3 * 470e6)
    assert table.frequency(0, 1.5) == table.frequency(0, 0.9)
    assert table.count(8, 16) == pytest.approx(128 * 3.1e9 / 1.032 ** 8 / 2.4e9)


def test_closest_band_in_both_modes_and_at_both_edges():
    table = BandTable()
    assert table.closest(16) == 8
    assert table.closest(12) == 17
    assert BandTable.holding(0, 2.4e9, -6e-3).closest(16) == 0
    assert BandTable.holding(31, 1.8e9, 6e-3).closest(12) == 31
    assert BandTable.holding(0, 2.4e9, -6e-3).count(0, 16) == pytest.approx(128 * 0.994)


@pytest.mark.parametrize("band", [-1, 32, 2.0, True, None])
def test_band_table_refuses_a_band_outside_the_bank(band):
    with pytest.raises(ValueError):
        BandTable().centre(band)


@pytest.mark.parametrize("setting", [{"top_hz": math.nan}, {"step": 0}, {"gain_hz_per_v": -1.0}, {"top_hz": "3e9"}])
def test_band_table_refuses_garbled_settings(setting):
    with pytest.raises(ValueError):
        BandTable(**setting)


def test_ratio_per_mode():
    assert ratio(1) == 16 and ratio(0) == 12


def run_plant(plant, controls, cycles):
    for _ in range(cycles):
        plant.pulse(controls)
    return plant


def acquired(**settings):
    return run_plant(Plant(**settings), Controls(bias_en=1, band=8, pfd_en=1), 800)


def tracking(dly=30):
    return Controls(bias_en=1, band=8, inj_en=1, trk_en=1, dly=dly)


def test_preset_holds_the_band_centre_and_pfd_pulls_to_the_target():
    plant = run_plant(Plant(), Controls(bias_en=1, band=8, preset=1), 3)
    assert plant.frequency == pytest.approx(BandTable().centre(8))
    run_plant(plant, Controls(bias_en=1, band=8, pfd_en=1), 400)
    assert plant.frequency == pytest.approx(16 * F_REF, rel=1e-5)


def test_acquisition_leaves_the_slow_pole_to_vc1():
    # 1.5% fast at the preset: vc1 follows with the slow pole, vctl with the fast one
    table = BandTable.holding(8, 2.4e9, 0.015)
    plant = run_plant(Plant(table=table), Controls(bias_en=1, band=8, pfd_en=1), 262)
    assert plant.frequency == pytest.approx(16 * F_REF, rel=1e-5)
    assert plant.free_running_error(8) == pytest.approx(0.015 * np.exp(-262 / 90), rel=0.05)
    run_plant(plant, Controls(bias_en=1, band=8, pfd_en=1), 300)
    assert abs(plant.free_running_error(8)) < 50e-6


def test_ring_is_off_without_bias():
    plant = run_plant(Plant(), Controls(bias_en=0, band=8), 4)
    assert plant.frequency == 0.0


@pytest.mark.parametrize("error", [2e-3, -2e-3])
def test_tracking_pulls_the_offset_in_from_either_side(error):
    plant = acquired(handover_error=error)
    run_plant(plant, tracking(), 1)
    start = plant.delta
    run_plant(plant, tracking(), 150)
    assert abs(plant.delta) < abs(start) / 2
    assert plant.locked()


def test_dead_pump_and_dead_injection():
    plant = acquired(pump_alive=False, handover_error=1e-3)
    run_plant(plant, tracking(), 1)
    start = plant.delta
    run_plant(plant, tracking(), 150)
    assert plant.delta == pytest.approx(start, rel=1e-3)
    assert plant.locked()
    plant = acquired(injection_alive=False, acq_residual=3e-3)
    run_plant(plant, tracking(), 40)
    assert not plant.locked()


def test_second_state_is_held_from_its_basin():
    plant = run_plant(acquired(curve=TWO_STATES, handover_phase=0.8), Controls(bias_en=1, band=8, inj_en=1), 100)
    assert plant.state() == 1 and plant.polarity != POLARITY_TIMED and not plant.locked()


def test_ring_rests_past_the_wrap_with_the_polarity_inverted():
    plant = run_plant(acquired(), tracking(), 100)
    assert plant.locked() and plant.polarity == POLARITY_TIMED
    plant.past_the_wrap()
    decisions, polarities = [], set()
    for _ in range(600):
        plant.pulse(tracking())
        decisions.append(plant.early)
        polarities.add(plant.polarity)
    changes = sum(1 for a, b in zip(decisions[300:], decisions[301:]) if a != b)
    assert polarities == {1 - POLARITY_TIMED}
    assert changes > 100
    assert plant.harmonic == 16 and plant.delta == pytest.approx(-0.031, abs=2e-3)
    assert not plant.locked()


def test_decision_map_takes_the_sampler_place():
    plant = acquired(decision_map=lambda code: (int(code >= 40), 0))
    plant.pulse(Controls(bias_en=1, band=8, inj_en=1, dly=41))
    assert (plant.early, plant.polarity) == (1, 1 - POLARITY_TIMED)


def test_misreads_turn_over_the_next_injected_pulses_alone():
    plant = run_plant(acquired(), tracking(), 100)
    plant.misreads = 2
    plant.pulse(Controls(bias_en=1, band=8, preset=1))
    assert plant.misreads == 2
    readings = []
    for _ in range(4):
        plant.pulse(tracking())
        readings.append((plant.early, plant.polarity))
    other = 1 - POLARITY_TIMED
    assert [polarity for _, polarity in readings] == [other, other, POLARITY_TIMED, POLARITY_TIMED]
    assert plant.misreads == 0


def test_misread_turns_the_decision_over_with_the_polarity():
    base = Plant(sampler_noise=0.0)
    flipped = Plant(sampler_noise=0.0, misreads=1)
    for plant in (base, flipped):
        run_plant(plant, Controls(bias_en=1, band=8, pfd_en=1), 800)
        plant.pulse(tracking(dly=40))
    assert flipped.early == 1 - base.early and flipped.polarity == 1 - base.polarity


def test_split_map_reads_half_of_every_even_run_early():
    reading = split_map(lambda code: (int(code >= 30), 1), 29)
    runs = [[reading(29) for _ in range(32)], [reading(29) for _ in range(8)]]
    assert [sum(early for early, _ in run) for run in runs] == [16, 4]
    assert all(timed == 1 for run in runs for _, timed in run)
    assert reading(30) == (1, 1) and reading(28) == (0, 1)


@pytest.mark.parametrize("place", [1, 8])
def test_misread_map_marks_one_place_in_each_run_at_its_code(place):
    reading = misread_map(lambda code: (int(code >= 30), 1), 30, place)
    first = [reading(30) for _ in range(10)]
    between = [reading(29) for _ in range(3)]
    second = [reading(30) for _ in range(10)]
    for run in (first, second):
        assert [index for index, (_, timed) in enumerate(run, 1) if not timed] == [place]
        assert run[place - 1] == (0, 0)
    assert between == [(0, 1)] * 3


@pytest.mark.parametrize("place", [0, -1, 1.5, True, None])
def test_misread_map_refuses_a_place_that_is_not_a_reading(place):
    with pytest.raises(ValueError, match="place"):
        misread_map(lambda code: (0, 1), 30, place)


def test_ring_at_17_16_is_held_at_n_plus_one():
    plant = acquired()
    plant.scale *= 17 / 16
    run_plant(plant, tracking(), 150)
    _, frequency = plant.pulse(tracking())
    assert plant.harmonic == 17 and plant.locked()
    assert frequency / F_REF == pytest.approx(17, abs=0.05)
    assert plant.delta == pytest.approx(16 / 17 - 1, abs=2e-3)
    assert plant.locking_range() == pytest.approx(locking_range(TIMED, 17), rel=1e-9)


def test_locking_range_follows_the_harmonic():
    plant = Plant()
    ranges = {}
    for harmonic in (12, 16, 17):
        plant.harmonic = harmonic
        ranges[harmonic] = plant.locking_range()
    assert ranges[12] == pytest.approx(locking_range(TIMED, 12), rel=1e-9)
    assert ranges[16][1] == pytest.approx(ranges[12][1] * 12 / 16, rel=0.02)
    assert ranges[17][0] < ranges[16][0] < ranges[12][0]


def test_ring_between_harmonics_is_not_held():
    plant = acquired(curve=TWO_STATES)
    plant.scale *= 16.5 / 16
    run_plant(plant, tracking(), 150)
    assert not plant.locked()
