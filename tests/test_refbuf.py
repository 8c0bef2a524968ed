"""Tests of the refbuf bench's pw choice and its lv terminal checks, on figures with known answers."""

import subprocess

import pytest

from benches import refbuf, spice

PERIOD_2G4 = refbuf.MODES["2g4"]
PERIOD_1G8 = refbuf.MODES["1g8"]

CELLS = """
.subckt pair a b vdd gnd
XN b a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XP b a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends pair
.subckt block in out vdd gnd
XI in mid vdd gnd pair
XS out mid stack gnd sg13_lv_nmos w=1u l=0.13u ng=1
XR stack gnd gnd rppd w=0.5u l=2u
.ends block
"""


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


def test_lv_devices_follow_the_hierarchy_to_the_deck_nodes():
    cells = refbuf.definitions(CELLS)
    devices = dict(refbuf.lv_devices(cells, "block", ["ref", "inj_p", "vdd_block", "0"], "xdut"))
    assert devices == {
        "xdut.xi.xn": ("xdut.mid", "ref", "0", "0"),
        "xdut.xi.xp": ("xdut.mid", "ref", "vdd_block", "vdd_block"),
        "xdut.xs": ("inj_p", "xdut.mid", "xdut.stack", "0"),
    }


def test_lv_devices_refuse_a_wrong_port_count_or_an_unknown_cell():
    cells = refbuf.definitions(CELLS)
    with pytest.raises(ValueError):
        refbuf.lv_devices(cells, "block", ["ref", "inj_p", "vdd_block"], "xdut")
    with pytest.raises(ValueError):
        refbuf.lv_devices(cells, "nokit_cell", ["a"], "xdut")


def test_the_deck_holds_every_lv_device_of_the_refbuf_and_its_flip_flop():
    devices = dict(refbuf.deck_devices(refbuf.DECK.read_text(), refbuf.BLOCK.read_text(),
                                       spice.STDCELLS.read_text()))
    own = [line.split()[0].lower() for line in spice.logical_lines(refbuf.BLOCK.read_text())
           if any(model in line for model in refbuf.LV_MODELS)]
    assert sorted(name for name in devices if name.count(".") == 1) == sorted(f"xdut.{name}" for name in own)
    assert len([name for name in devices if name.startswith("xdut.xtoggle.")]) == 34
    assert devices["xdut.xnor_lead_p"] == ("inj_p", "xdut.lead_bar", "xdut.nor_stack", "vdd_block")
    # the dly bits are tied to gnd in the deck
    assert devices["xdut.xtrim_s0"] == ("xdut.trim_b0", "0", "0", "0")


def test_pairs_skip_terminals_on_one_node():
    devices = [("xdut.xs", ("inj_p", "xdut.mid", "0", "0")), ("xdut.xp", ("a", "b", "vdd", "vdd"))]
    found = [(figure, terminals) for figure, _, terminals, _ in refbuf.pairs(devices)]
    assert found == [("lv_0_dg", "dg"), ("lv_0_ds", "ds"), ("lv_0_db", "db"), ("lv_0_gs", "gs"),
                     ("lv_0_gb", "gb"), ("lv_1_dg", "dg"), ("lv_1_ds", "ds"), ("lv_1_db", "db"),
                     ("lv_1_gs", "gs"), ("lv_1_gb", "gb")]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pairs_put_the_largest_first_in_either_order(order):
    devices = [("xdut.xa", ("a", "b", "0", "0")), ("xdut.xb", ("c", "d", "0", "0"))][::order]
    figures = {}
    for figure, device, terminals, _ in refbuf.pairs(devices):
        figures[figure] = 1.3 if (device, terminals) == ("xdut.xb", "ds") else 1.1
    worst = refbuf.worst_pairs(figures, devices)
    assert worst[0] == (1.3, "xdut.xb", "ds")
    assert worst[1][0] == 1.1
    del figures[refbuf.pairs(devices)[-1][0]]
    with pytest.raises(spice.SimulationError):
        refbuf.worst_pairs(figures, devices)


def test_quiet_pairs_take_each_pair_at_its_worst_instant():
    devices = [("xdut.xa", ("a", "b", "0", "0"))]
    nodes = refbuf.nodes_of(devices)
    assert nodes == ["a", "b"]
    # a sits 0.2 V below gnd at the second instant while b is at vdd
    levels = {"a": [0.0, -0.2, 1.2], "b": [1.2, 1.2, 0.0]}
    figures = {f"lvq_{k}_{step}": levels[node][step] for k, node in enumerate(nodes) for step in range(3)}
    worst = dict(((device, terminals), volts) for volts, device, terminals in
                 refbuf.quiet_pairs(figures, devices, count=3))
    assert worst[("xdut.xa", "dg")] == pytest.approx(1.4)
    assert worst[("xdut.xa", "ds")] == pytest.approx(1.2)
    assert worst[("xdut.xa", "gs")] == pytest.approx(1.2)
    del figures["lvq_1_2"]
    with pytest.raises(spice.SimulationError):
        refbuf.quiet_pairs(figures, devices, count=3)


def test_the_pair_lines_read_known_waveforms_in_ngspice(tmp_path):
    devices = [("xdut.xa", ("a", "b", "0", "0"))]
    # a peaks at 1.3 V while b is at 0.1 V; at 3 ns a is at 0.5 V and b at 1.0 V
    lines = refbuf.pair_lines(devices, instants=(1e-9, 3e-9))
    deck = "\n".join([
        "* pair lines",
        "va a 0 pwl(0 0 1n 0 1.5n 1.3 2n 0.5 4n 0.5)",
        "vb b 0 pwl(0 0.1 2n 0.1 2.5n 1.0 4n 1.0)",
        "ra a 0 1k",
        "rb b 0 1k",
        ".tran 10p 4n",
        ".control",
        "run",
        *lines,
        "quit",
        ".endc",
        ".end",
    ])
    (tmp_path / "pairs.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pairs.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = spice.measures(result.stdout)
    worst = {terminals: volts for volts, _, terminals in refbuf.worst_pairs(figures, devices)}
    assert worst["dg"] == pytest.approx(1.2, abs=0.01)
    assert worst["ds"] == pytest.approx(1.3, abs=0.01)
    assert worst["gs"] == pytest.approx(1.0, abs=0.01)
    quiet = {terminals: volts for volts, _, terminals in refbuf.quiet_pairs(figures, devices, count=2)}
    assert quiet["dg"] == pytest.approx(0.5, abs=0.01)
    assert quiet["ds"] == pytest.approx(0.5, abs=0.01)


def test_the_deck_text_needs_its_one_mark(monkeypatch, tmp_path):
    devices = [("xdut.xa", ("a", "b", "0", "0"))]
    text = refbuf.deck_text(devices)
    assert refbuf.PAIRS_MARK not in text
    assert "let lv_0_dg = vecmax(abs(v(a) - v(b)))" in text
    deck = tmp_path / "refbuf.sp"
    deck.write_text(refbuf.DECK.read_text().replace(refbuf.PAIRS_MARK, "* nothing here"))
    monkeypatch.setattr(refbuf, "DECK", deck)
    with pytest.raises(spice.SimulationError):
        refbuf.deck_text(devices)
