"""Tests of the refbuf bench's pw choice on figures with known answers."""

import pytest

from benches import refbuf

PERIOD_2G4 = refbuf.MODES["2g4"]
PERIOD_1G8 = refbuf.MODES["1g8"]


def code_figures(widths, narrow=None):
    """A sweep's figures with both pulses of each code at its width, and inj_n's of `narrow` 70 ps short."""
    found = {}
    for code, width in enumerate(widths):
        found[code] = {"width_p_ps": width, "width_n_ps": width - (70.0 if code == narrow else 0.0),
                       "rise_p_ps": 30.0, "rise_n_ps": 30.0, "samp_delay_rise_ps": -140.0}
    return found


def test_each_mode_takes_its_default_code_though_another_lies_nearer_the_share():
    # 0.53 T is 220.8 ps at 2.4 GHz and 294.4 ps at 1.8 GHz
    figures = code_figures((221.0, 250.0, 330.0, 294.0))
    assert refbuf.choose(figures, PERIOD_2G4) == 1
    assert refbuf.choose(figures, PERIOD_1G8) == 2


@pytest.mark.parametrize("width", [109.0, 436.0])
def test_a_default_code_outside_the_window_fails_with_its_width_and_the_window(width):
    # the window is 179.2 to 262.5 ps at 2.4 GHz; half and twice the share lie outside it
    figures = code_figures((221.0, width, 294.0, 330.0))
    with pytest.raises(refbuf.PulseWidthError, match=rf"pw code 1 .*{width:.1f} ps .*179\.2 to 262\.5 ps"):
        refbuf.choose(figures, PERIOD_2G4)


def test_the_window_holds_both_pulses_and_its_edges():
    low, high = refbuf.window(PERIOD_1G8)
    assert (low, high) == pytest.approx((0.43 * PERIOD_1G8, 0.63 * PERIOD_1G8))
    figures = code_figures((200.0, 250.0, 300.0, 340.0), narrow=2)
    # inj_n's 230 ps lies below 238.9 ps, so the code fails though inj_p fits
    assert refbuf.fits(figures[2], PERIOD_1G8) is False
    with pytest.raises(refbuf.PulseWidthError, match="230.0 ps"):
        refbuf.choose(figures, PERIOD_1G8)
    figures = code_figures((200.0, 250.0, low + 0.01, 340.0))
    assert refbuf.choose(figures, PERIOD_1G8) == 2


def test_a_default_code_without_its_levels_or_figures_fails():
    figures = code_figures((221.0, 221.0, 294.0, 330.0))
    del figures[1]["samp_delay_rise_ps"]
    with pytest.raises(refbuf.PulseWidthError, match="does not reach"):
        refbuf.choose(figures, PERIOD_2G4)
    del figures[2]
    with pytest.raises(refbuf.PulseWidthError, match="no figures of pw code 2"):
        refbuf.choose(figures, PERIOD_1G8)


def test_a_period_of_neither_mode_is_refused():
    assert refbuf.mode_of(1e12 / 2.4e9) == "2g4"
    assert refbuf.mode_of(1e12 / 1.8e9) == "1g8"
    with pytest.raises(ValueError):
        refbuf.mode_of(400.0)
    with pytest.raises(ValueError):
        # a period in seconds, not ps
        refbuf.mode_of(1 / 2.4e9)
