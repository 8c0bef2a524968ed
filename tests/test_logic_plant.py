"""The logic bench's plant: sampler signs, band table and the ring's responses to the logic."""

import math

import pytest

from model.cycle_map import locking_range
from rtl.tb.plant import F_REF, TWO_STATES, BandTable, Controls, Plant, dead_curve, ratio, sampler, two_state_curve


@pytest.mark.parametrize("offset, expected", [
    (0.1, (1, 0)),
    (-0.1, (0, 0)),
    (0.6, (1, 1)),
    (0.4, (0, 1)),
])
def test_sampler_sides_of_both_zeros(offset, expected):
    assert sampler(0.2 + offset, 0.2) == expected


def test_sampler_wraps_the_cycle():
    assert sampler(0.95 + 0.1, 0.95) == (1, 0)
    assert sampler(0.05 - 0.1, 0.05) == (0, 0)


@pytest.mark.parametrize("phi, zero", [(math.nan, 0.2), (0.3, math.inf), (None, 0.2)])
def test_sampler_refuses_garbled_phase(phi, zero):
    with pytest.raises((ValueError, TypeError)):
        sampler(phi, zero)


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


def test_preset_holds_the_band_centre_and_pfd_pulls_to_the_target():
    plant = run_plant(Plant(), Controls(bias_en=1, band=8, preset=1), 3)
    assert plant.frequency == pytest.approx(BandTable().centre(8))
    run_plant(plant, Controls(bias_en=1, band=8, pfd_en=1), 400)
    assert plant.frequency == pytest.approx(16 * F_REF * (1 + 1e-3), rel=1e-5)


def test_ring_is_off_without_bias():
    plant = run_plant(Plant(), Controls(bias_en=0, band=8), 4)
    assert plant.frequency == 0.0


@pytest.mark.parametrize("residual", [2e-3, -2e-3])
def test_tracking_pulls_the_offset_in_from_either_side(residual):
    plant = run_plant(Plant(acq_residual=residual), Controls(bias_en=1, band=8, pfd_en=1), 400)
    start = plant.delta
    run_plant(plant, Controls(bias_en=1, band=8, inj_en=1, trk_en=1), 150)
    assert abs(plant.delta) < abs(start) / 2
    assert plant.locked()


def test_dead_pump_and_dead_injection():
    locked = Controls(bias_en=1, band=8, inj_en=1, trk_en=1)
    plant = run_plant(Plant(pump_alive=False), Controls(bias_en=1, band=8, pfd_en=1), 400)
    start = plant.delta
    run_plant(plant, locked, 150)
    assert plant.delta == pytest.approx(start, rel=1e-6)
    assert plant.locked()
    plant = run_plant(Plant(injection_alive=False, acq_residual=3e-3), Controls(bias_en=1, band=8, pfd_en=1), 400)
    run_plant(plant, locked, 40)
    assert not plant.locked()


def test_second_state_is_held_from_its_basin():
    plant = run_plant(Plant(handover_phase=0.8), Controls(bias_en=1, band=8, pfd_en=1), 400)
    run_plant(plant, Controls(bias_en=1, band=8, inj_en=1, trk_en=1), 100)
    assert plant.state() == 1 and plant.polarity == 1 and plant.locked()


def test_ring_at_17_16_is_held_at_n_plus_one():
    plant = run_plant(Plant(), Controls(bias_en=1, band=8, pfd_en=1), 400)
    plant.scale *= 17 / 16
    tracking = Controls(bias_en=1, band=8, inj_en=1, trk_en=1)
    run_plant(plant, tracking, 150)
    _, frequency = plant.pulse(tracking)
    assert plant.harmonic == 17 and plant.locked()
    assert frequency / F_REF == pytest.approx(17, abs=0.05)
    assert plant.delta == pytest.approx(16 / 17 - 1, abs=2e-3)
    assert plant.locking_range() == pytest.approx(locking_range(TWO_STATES, 17), rel=1e-9)


def test_locking_range_follows_the_harmonic():
    plant = Plant()
    ranges = {}
    for harmonic in (12, 16, 17):
        plant.harmonic = harmonic
        ranges[harmonic] = plant.locking_range()
    assert ranges[12] == pytest.approx(locking_range(TWO_STATES, 12), rel=1e-9)
    assert ranges[16][1] == pytest.approx(ranges[12][1] * 12 / 16, rel=0.02)
    assert ranges[17][0] < ranges[16][0] < ranges[12][0]


def test_ring_between_harmonics_is_not_held():
    plant = run_plant(Plant(), Controls(bias_en=1, band=8, pfd_en=1), 400)
    plant.scale *= 16.5 / 16
    run_plant(plant, Controls(bias_en=1, band=8, inj_en=1, trk_en=1), 150)
    assert not plant.locked()
