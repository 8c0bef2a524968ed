import numpy as np
import pytest

from benches import refbuf_idle as idle
from benches import spice

F = 2.4e9
OMEGA = 2 * np.pi * F


def probe_figures(y, voltages):
    """The deck's printed probe lines for a refbuf of admittance y, each probe's output voltages given."""
    figures = {}
    for probe, column in zip(idle.PORTS, np.asarray(voltages, dtype=complex).T):
        currents = np.asarray(y) @ column
        for quantity, value in zip(("vp", "vn", "ip", "in"), (*column, *currents)):
            figures[f"{probe}_{quantity}_re"] = value.real
            figures[f"{probe}_{quantity}_im"] = value.imag
    return figures


def own(r, c):
    return 1 / r + 1j * OMEGA * c


Y = np.array([[own(60.0, 30e-15), 2e-5j], [1e-5j, own(90.0, 45e-15)]])
VOLTAGES = np.array([[0.011 - 0.004j, 1e-4j], [2e-4 + 1e-4j, 0.008 - 0.002j]])


# admittance and impedance

def test_admittance_of_known_outputs():
    assert idle.admittance(probe_figures(Y, VOLTAGES)) == pytest.approx(Y, rel=1e-9)


def test_impedance_keeps_the_outputs_apart():
    found, coupling = idle.output_impedance(Y, F)
    assert found["p"] == pytest.approx((60.0, 30e-15), rel=1e-9)
    assert found["n"] == pytest.approx((90.0, 45e-15), rel=1e-9)
    assert coupling == pytest.approx(2e-5 / abs(Y[1, 1]), rel=1e-9)
    swapped = Y[::-1, ::-1]
    assert idle.output_impedance(swapped, F)[0]["p"] == pytest.approx((90.0, 45e-15), rel=1e-9)
    assert idle.output_impedance(Y, 2 * F)[0]["p"][1] == pytest.approx(15e-15, rel=1e-9)


def test_admittance_refuses_missing_garbled_or_dependent_probes():
    figures = probe_figures(Y, VOLTAGES)
    del figures["n_in_im"]
    with pytest.raises(ValueError, match="n_in_im"):
        idle.admittance(figures)
    figures = probe_figures(Y, VOLTAGES)
    figures["p_vp_re"] = np.nan
    with pytest.raises(ValueError, match="finite"):
        idle.admittance(figures)
    with pytest.raises(ValueError, match="dependent"):
        idle.admittance(probe_figures(Y, [[0.01, 0.02], [0.005, 0.01]]))


def test_impedance_refuses_an_output_that_is_not_a_resistor_and_capacitor():
    with pytest.raises(ValueError, match="output n"):
        idle.output_impedance(np.array([[own(60.0, 30e-15), 0], [0, -own(90.0, 45e-15).conjugate()]]), F)
    with pytest.raises(ValueError):
        idle.output_impedance(Y[:1], F)


# source level

def loaded_output(r, c, level=1.2, amplitude=2e-4, f=2 * F, stop=4e-9, step=0.5e-12):
    """The output of a level behind r, with c on it, while the load draws amplitude sin(2 pi f t)."""
    t = np.arange(0.0, stop, step)
    current = amplitude * np.sin(2 * np.pi * f * t)
    z = r / (1 + 1j * 2 * np.pi * f * r * c)
    v = level - np.imag(z * amplitude * np.exp(1j * 2 * np.pi * f * t))
    return t, v, current


def test_source_level_takes_the_load_current_back():
    t, v, current = loaded_output(60.0, 30e-15)
    level, swing = idle.source_level(t, v, current, 60.0, 30e-15, 1e-9)
    assert level == pytest.approx(1.2, abs=1e-7)
    assert swing < 1e-5 and np.ptp(v) > 2e-2
    doubled = idle.source_level(t, v, current, 120.0, 30e-15, 1e-9)[1]
    assert doubled > 1e-2
    reversed_load = idle.source_level(t, v, -current, 60.0, 30e-15, 1e-9)[1]
    assert reversed_load > 4e-2


def test_source_level_refuses_a_short_or_garbled_recording():
    t, v, current = loaded_output(60.0, 30e-15)
    with pytest.raises(ValueError, match="before"):
        idle.source_level(t, v, current, 60.0, 30e-15, 5e-9)
    v[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        idle.source_level(t, v, current, 60.0, 30e-15, 1e-9)
    with pytest.raises(ValueError):
        idle.source_level(t, v[:-1], current, 60.0, 30e-15, 1e-9)


def test_rail_offset_names_the_nearer_rail():
    assert idle.rail_offset(3e-4, 1.2) == ("gnd", pytest.approx(3e-4))
    assert idle.rail_offset(1.1998, 1.2) == ("vdd", pytest.approx(-2e-4))
    assert idle.rail_offset(1.0798, 1.08) == ("vdd", pytest.approx(-2e-4))
    with pytest.raises(ValueError, match="not idle"):
        idle.rail_offset(0.6, 1.2)


# replay lines

IDLE = {"p": {"rail": "gnd", "offset": 1e-5, "r": 60.0, "c": 30e-15},
        "n": {"rail": "vdd", "offset": -2e-5, "r": 90.0, "c": 45e-15}}


def test_replay_holds_each_level_on_its_rail():
    lines = idle.replay_lines(IDLE).splitlines()
    assert "vidle_p idle_p 0 1e-05" in lines
    assert "vidle_n idle_n vdd -2e-05" in lines
    assert "ridle_n idle_n inj_n 90" in lines
    assert "cidle_p inj_p 0 3e-14" in lines


def test_replay_takes_the_place_of_the_refbuf_line_only():
    deck = f"* deck\nvref refsrc 0 0\n{idle.TRANSISTORS}\nxring inj_p inj_n ring\n"
    text = idle.replayed(deck, IDLE)
    assert idle.TRANSISTORS not in text and "xring inj_p inj_n ring" in text
    assert "ridle_p idle_p inj_p 60" in text
    assert idle.replayed(deck, None) == deck
    with pytest.raises(spice.SimulationError, match="0 idle refbuf"):
        idle.replayed("* deck\nxring inj_p inj_n ring\n", IDLE)
    with pytest.raises(spice.SimulationError, match="2 idle refbuf"):
        idle.replayed(deck + idle.TRANSISTORS + "\n", IDLE)


def test_the_ring_decks_hold_the_refbuf_line():
    for deck in ("model_isf.sp", "model_supply.sp"):
        text = (spice.ROOT / "benches" / deck).read_text()
        assert text.count(idle.TRANSISTORS + "\n") == 1


# the recording, on a made-up deck's output

def fake_run(monkeypatch, y=Y, levels=(2e-6, 1.19999), rail=1.2, drop=None, step=0.0):
    figures = probe_figures(y, VOLTAGES)
    figures.update(level_p_v=levels[0], level_n_v=levels[1], rail_v=rail)
    figures.pop(drop, None)
    log = "\n".join(f"{name} = {value:.9e}" for name, value in figures.items())
    found, _ = idle.output_impedance(y, F)
    columns = {"time": None}
    for port, level in zip(idle.PORTS, levels):
        t, v, current = loaded_output(*found[port], level=level, stop=3e-9)
        columns["time"], columns[f"v(out_{port})"], columns[f"i(vload_{port})"] = t, v + step * (t > 2.5e-9), current
    monkeypatch.setattr(idle.spice, "run", lambda *args, **kwargs: log)
    monkeypatch.setattr(idle.spice, "read_table", lambda path: columns)


def test_record_reads_levels_rails_and_impedances(monkeypatch):
    fake_run(monkeypatch)
    found = idle.record("tt", 4, 0.594, "unused")
    assert found["p"]["rail"] == "gnd" and found["p"]["offset"] == pytest.approx(2e-6, abs=1e-7)
    assert found["n"]["rail"] == "vdd" and found["n"]["offset"] == pytest.approx(-1e-5, abs=1e-7)
    assert found["p"]["r"] == pytest.approx(60.0) and found["n"]["c"] == pytest.approx(45e-15)
    assert found["n"]["ripple"] > 10 * found["n"]["swing"]


def test_record_refuses_a_moving_source_a_coupled_pair_or_a_missing_line(monkeypatch):
    fake_run(monkeypatch, step=2e-3)
    with pytest.raises(spice.SimulationError, match="not idle"):
        idle.record("tt", 4, 0.594, "unused")
    coupled = Y.copy()
    coupled[0, 1] = 0.2 * Y[1, 1]
    fake_run(monkeypatch, y=coupled)
    with pytest.raises(spice.SimulationError, match="mutual"):
        idle.record("tt", 4, 0.594, "unused")
    fake_run(monkeypatch, drop="rail_v")
    with pytest.raises(spice.SimulationError, match="rail_v"):
        idle.record("tt", 4, 0.594, "unused")
    fake_run(monkeypatch, levels=(0.3, 1.19999))
    with pytest.raises(ValueError, match="not idle"):
        idle.record("tt", 4, 0.594, "unused")


def test_report_prints_numbers_only_as_figures(capsys):
    found = {port: dict(IDLE[port], ripple=1e-4, swing=1e-5) for port in idle.PORTS}
    idle.report(dict(found, coupling=0.005))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "idle outputs replayed on inj_p on gnd and inj_n on vdd"
    for line in lines[1:]:
        name, value = line.split(" = ")
        assert float(value) == float(value)
    assert "refbuf_idle_n_r_ohm = 90.00" in lines
