import numpy as np
import pytest

from benches import band


def table(top=3.2e9, ratio=1.031, span=0.16):
    """A band table whose code c runs at top / ratio**c at mid vctl, +-span/2 over vctl."""
    def mid(code):
        return top / ratio ** code

    def curve(code):
        return [mid(code) * (1 - span / 2), mid(code), mid(code) * (1 + span / 2)]
    return mid, curve


def test_search_finds_the_code_nearest_the_target_and_counts_its_neighbours():
    mid, curve = table()
    target = mid(7) * 1.004
    code, curves, visited = band.search(target, 0.6, mid, curve)
    assert code == 7
    assert visited == [16, 8, 4, 6, 7, 5, 6, 7]


def test_search_reads_the_whole_curve_of_the_chosen_band_alone():
    mid, curve = table()
    read = []

    def counted_curve(code):
        read.append(code)
        return curve(code)

    code, curves, _ = band.search(mid(7) * 1.004, 0.6, mid, counted_curve)
    assert read == [7]
    assert sorted(curves) == [7]
    assert curves[7] == pytest.approx(curve(7))


def test_search_compares_neighbours_at_mid_range_not_on_their_curves():
    # band 7's curve is skewed so that its interpolation at vmid would pick it, while its
    # frequency at vmid is the farthest of the three from the target
    mid, curve = table()
    target = mid(6) * 0.998

    def skewed(code):
        values = curve(code)
        return [values[0], target, values[2]] if code == 7 else values

    assert band.search(target, 0.6, mid, skewed)[0] == 6


def test_search_picks_the_closer_neighbour_either_side():
    mid, curve = table()
    for code in (12, 13):
        target = mid(code) * 0.999
        assert band.search(target, 0.6, mid, curve)[0] == code


def test_search_reaches_both_end_codes():
    mid, curve = table()
    assert band.search(mid(0) * 1.01, 0.6, mid, curve)[0] == 0
    assert band.search(mid(31) * 0.99, 0.6, mid, curve)[0] == 31


def test_margin_takes_the_nearer_edge_in_either_order():
    assert band.margin_pct(2.4e9, 2.2e9, 2.7e9) == pytest.approx(100 * (1 - 2.2 / 2.4))
    assert band.margin_pct(2.4e9, 2.3e9, 2.5e9) == pytest.approx(100 * (2.5 / 2.4 - 1))
    assert band.margin_pct(2.4e9, 2.5e9, 2.7e9) < 0


def test_frequency_of_a_sine_and_of_a_stopped_ring():
    t = np.linspace(0, 4e-9, 20001)
    f = band.frequency(t, np.sin(2 * np.pi * 2.4e9 * t + 0.3))
    assert f == pytest.approx(2.4e9, rel=1e-4)
    with pytest.raises(Exception):
        band.frequency(t, np.full_like(t, 0.2))


def test_frequency_refuses_garbled_samples():
    t = np.linspace(0, 4e-9, 2001)
    v = np.sin(2 * np.pi * 2.4e9 * t)
    v[1500] = np.nan
    with pytest.raises(ValueError):
        band.frequency(t, v)


def test_divider_counts_ring_cycles_per_divided_cycle():
    t = np.linspace(0, 40e-9, 400001)
    ring = np.sin(2 * np.pi * 3.2e9 * t)
    div_clk = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 3.2e9 / 16 * t + 0.1))
    counts = band.divider_counts(t, ring, div_clk, 0.6)
    assert np.all(counts == 16)
    slower = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 3.2e9 / 12 * t + 0.1))
    assert np.all(band.divider_counts(t, ring, slower, 0.6) == 12)


def test_divider_counts_need_enough_divided_edges():
    t = np.linspace(0, 5e-9, 50001)
    ring = np.sin(2 * np.pi * 3.2e9 * t)
    div_clk = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 3.2e9 / 16 * t + 0.1))
    with pytest.raises(Exception):
        band.divider_counts(t, ring, div_clk, 0.6)
