"""Tests of the ring's gain and band margins on tables with known answers."""

import numpy as np
import pytest

from model.ring_gain import TUNING_VCTL, RingTuning

VCTL = np.array(TUNING_VCTL)


def linear_table(bands=8, top=3.2e9, ratio=0.96, gain=0.5e9):
    """Bands about 4% apart, slowest at the highest code, each rising by gain Hz/V."""
    centre = top * ratio ** np.arange(bands)
    return centre[:, None] + gain * (VCTL[None, :] - 0.6) * (centre[:, None] / top)


def test_frequency_and_gain_of_a_linear_band():
    tuning = RingTuning(VCTL, linear_table())
    assert tuning.frequency_at(0, 0.6) == pytest.approx(3.2e9)
    assert tuning.frequency_at(0, 0.45) == pytest.approx(3.2e9 - 0.15 * 0.5e9)
    assert tuning.k_ring(0, np.array([0.3, 0.5, 0.9])) == pytest.approx([0.5e9] * 3)
    assert tuning.k_ring(3, 0.7) == pytest.approx(0.5e9 * 0.96**3)


def test_vctl_for_a_target():
    tuning = RingTuning(VCTL, linear_table())
    target = 3.2e9 * 0.96**2 + 0.5e9 * 0.96**2 * 0.1
    assert tuning.vctl_for(2, target) == pytest.approx(0.7, abs=1e-9)
    with pytest.raises(ValueError):
        tuning.vctl_for(0, 2.4e9)


def test_gain_follows_a_curved_band():
    # a band whose gain halves from the bottom to the top of vctl
    row = [2.2e9, 2.2e9 + 0.3 * 0.6e9, 2.2e9 + 0.3 * 0.6e9 + 0.3 * 0.3e9]
    tuning = RingTuning(VCTL, [row])
    assert tuning.frequency_at(0, VCTL) == pytest.approx(row)
    assert tuning.k_ring(0, 0.35) > 1.5 * tuning.k_ring(0, 0.85)
    assert np.all(np.diff(tuning.frequency_at(0, np.linspace(0.3, 0.9, 61))) > 0)


@pytest.mark.parametrize("low, high, expected", [(2.3e9, 2.6e9, 100 * (1 - 2.3 / 2.4)),
                                                 (2.2e9, 2.5e9, 100 * (2.5 / 2.4 - 1))])
def test_margin_to_the_nearer_edge_either_side(low, high, expected):
    tuning = RingTuning(VCTL, [[low, (low + high) / 2, high]])
    assert tuning.margin_pct(0, 2.4e9) == pytest.approx(expected)


def test_margin_outside_is_negative():
    tuning = RingTuning(VCTL, [[2.5e9, 2.6e9, 2.7e9]])
    assert tuning.margin_pct(0, 2.4e9) == pytest.approx(100 * (1 - 2.5 / 2.4))


def test_best_band_in_either_order():
    rows = [[2.25e9, 2.45e9, 2.6e9], [2.35e9, 2.5e9, 2.8e9], [2.1e9, 2.3e9, 2.45e9]]
    for order in ([0, 1, 2], [2, 1, 0]):
        tuning = RingTuning(VCTL, [rows[i] for i in order], codes=[order.index(i) for i in order])
        band, margin = tuning.best_band(2.4e9)
        assert band == order.index(0)
        assert margin == pytest.approx(100 * (1 - 2.25 / 2.4))


def test_from_the_tuning_figures():
    figures = {"f_low_07_ghz": 2.2, "f_mid_07_ghz": 2.4, "f_high_07_ghz": 2.6,
               "f_low_08_ghz": 2.1, "f_mid_08_ghz": 2.3, "f_high_08_ghz": 2.5, "span_07_pct": 16.7}
    tuning = RingTuning.from_figures(figures)
    assert list(tuning.codes) == [7, 8]
    assert tuning.frequency_at(8, 0.6) == pytest.approx(2.3e9)
    assert tuning.k_ring(7, 0.6) == pytest.approx(0.2e9 / 0.3)


@pytest.mark.parametrize("figures", [None, {}, {"f_low_07_ghz": 2.2, "f_high_07_ghz": 2.6},
                                     {"f_low_07_ghz": 2.6, "f_mid_07_ghz": 2.4, "f_high_07_ghz": 2.2},
                                     {"f_low_07_ghz": float("nan"), "f_mid_07_ghz": 2.4, "f_high_07_ghz": 2.6}])
def test_garbled_figures_fail(figures):
    with pytest.raises(ValueError):
        RingTuning.from_figures(figures)


def garbled_tables():
    table = linear_table(4)
    nan = table.copy()
    nan[1, 1] = np.nan
    falling = table.copy()
    falling[2] = falling[2][::-1]
    return {
        "nan": (VCTL, nan, None),
        "falling band": (VCTL, falling, None),
        "negative": (VCTL, -table, None),
        "unsorted vctl": (VCTL[::-1], table, None),
        "columns differ": (VCTL[:2], table, None),
        "one dimension": (VCTL, table[0], None),
        "missing": (VCTL, None, None),
        "codes twice": (VCTL, table, [0, 1, 1, 2]),
        "codes not integer": (VCTL, table, [0, 1.5, 2, 3]),
        "codes short": (VCTL, table, [0, 1]),
    }


@pytest.mark.parametrize("case", list(garbled_tables()))
def test_garbled_table_fails(case):
    vctl, table, codes = garbled_tables()[case]
    with pytest.raises(ValueError):
        RingTuning(vctl, table, codes)


@pytest.mark.parametrize("call", [
    lambda t: t.frequency_at(99, 0.6),
    lambda t: t.frequency_at(True, 0.6),
    lambda t: t.frequency_at(1.0, 0.6),
    lambda t: t.k_ring(0, 0.95),
    lambda t: t.k_ring(0, np.nan),
    lambda t: t.margin_pct(0, 0.0),
    lambda t: t.vctl_for(0, np.nan),
])
def test_bad_queries_fail(call):
    with pytest.raises(ValueError):
        call(RingTuning(VCTL, linear_table(4)))
