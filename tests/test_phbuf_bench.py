"""Tests of the buffer bench's own measures: device voltages and the common-mode pulse's edge moves."""

import numpy as np
import pytest

from benches import phbuf, spice

T = 1 / 2.4e9
VDD = 1.2

NETLIST = """* test cells
.subckt other a b
XM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt phbuf inp inn en out ibias_buf vcc vdd gnd
XQ1 vcc inp fp gnd npn13G2 Nx=1
XQ2 c2 fp e gnd npn13G2 Nx=1 $ a comment
XM1 out g gnd gnd sg13_lv_nmos w=1u l=0.13u ng=2
XM2 out g vdd vdd sg13_lv_pmos w=2u l=0.13u
XR1 g gnd gnd rhigh w=0.5u l=10u
.ends phbuf
"""

DECK = """* deck
XDUT sp sn en out ibias_buf vccd vdd 0 phbuf
.control
run
.endc
.end
"""


# netlist and deck

def test_buffer_devices_finds_each_kind_in_the_buffer_only():
    found = phbuf.buffer_devices(NETLIST)
    assert found["lv"] == [("XM1", ["out", "g", "gnd", "gnd"]), ("XM2", ["out", "g", "vdd", "vdd"])]
    assert found["npn"] == [("XQ1", ["vcc", "inp", "fp"]), ("XQ2", ["c2", "fp", "e"])]


def test_buffer_devices_fail_without_the_buffer_or_its_devices():
    with pytest.raises(spice.SimulationError):
        phbuf.buffer_devices(NETLIST.replace("phbuf", "other_name"))
    without_npn = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("XQ"))
    with pytest.raises(spice.SimulationError):
        phbuf.buffer_devices(without_npn)


def test_instance_ports_and_a_garbled_instance():
    ports = phbuf.instance_ports(DECK)
    assert ports["vcc"] == "vccd" and ports["gnd"] == "0" and ports["inp"] == "sp"
    with pytest.raises(spice.SimulationError):
        phbuf.instance_ports(DECK.replace("vdd 0 phbuf", "0 phbuf"))
    with pytest.raises(spice.SimulationError):
        phbuf.instance_ports(DECK.replace("XDUT", "XOTHER"))


def test_stress_deck_writes_every_device_net_but_ground():
    text, ports = phbuf.stress_deck(DECK, phbuf.buffer_devices(NETLIST))
    line = [row for row in text.splitlines() if row.startswith("wrdata")][0]
    vectors = line.split()[2:]
    assert set(vectors) == {"v(out)", "v(xdut.g)", "v(vdd)", "v(vccd)", "v(sp)", "v(xdut.fp)", "v(xdut.c2)", "v(xdut.e)"}
    assert text.index("wrdata") < text.index(".endc")
    with pytest.raises(spice.SimulationError):
        phbuf.stress_deck(DECK + ".control\n.endc\n", phbuf.buffer_devices(NETLIST))


# device voltages

def stress_table():
    t = np.linspace(0.0, 10e-9, 1001)
    return {"time": t, "v(out)": 0.6 + 0.62 * np.sin(2 * np.pi * t / 2e-9), "v(xdut.g)": np.full(t.size, 0.6),
            "v(vdd)": np.full(t.size, VDD), "v(vccd)": np.full(t.size, 2.5), "v(sp)": np.full(t.size, 2.3),
            "v(xdut.fp)": np.where(t < 5e-9, 1.4, 1.3), "v(xdut.c2)": np.full(t.size, 2.0), "v(xdut.e)": np.full(t.size, 0.5)}


def test_device_stress_known_answer():
    devices = phbuf.buffer_devices(NETLIST)
    ports = phbuf.instance_ports(DECK)
    lv, vce_max, vce_min = phbuf.device_stress(stress_table(), devices, ports)
    # out swings to 1.22 V above gnd on XM1 and 1.22 V below vdd on XM2
    assert lv == pytest.approx(1.22, abs=1e-4)
    # XQ1: vccd - fp is 1.1 V then 1.2 V; XQ2: 2.0 - 0.5
    assert vce_max == pytest.approx(1.5) and vce_min == pytest.approx(1.1)
    _, _, late_min = phbuf.device_stress(stress_table(), devices, ports, start=6e-9)
    assert late_min == pytest.approx(1.2)


def test_device_stress_takes_the_worst_device_in_either_order():
    devices = phbuf.buffer_devices(NETLIST)
    ports = phbuf.instance_ports(DECK)
    table = stress_table()
    table["v(out)"] = np.full(table["time"].size, 0.9)
    first, _, _ = phbuf.device_stress(table, devices, ports)
    swapped = dict(devices, lv=devices["lv"][::-1])
    second, _, _ = phbuf.device_stress(table, swapped, ports)
    # XM1 sees 0.9 V, XM2 sees vdd across its source and gate
    assert first == second == pytest.approx(0.9)


def test_device_stress_fails_on_a_missing_net_or_an_empty_window():
    devices = phbuf.buffer_devices(NETLIST)
    ports = phbuf.instance_ports(DECK)
    table = stress_table()
    del table["v(xdut.e)"]
    with pytest.raises(spice.SimulationError):
        phbuf.device_stress(table, devices, ports)
    with pytest.raises(ValueError):
        phbuf.device_stress(stress_table(), devices, ports, start=20e-9)


# edge moves

EDGES = 1e-9 + np.arange(40) * T


def test_edge_moves_known_answer_both_signs():
    pulsed = EDGES.copy()
    pulsed[10] += 0.8e-12
    pulsed[12] -= 2.5e-12
    kept, moves = phbuf.edge_moves(EDGES, pulsed, EDGES[8], EDGES[20], T)
    assert kept.size == 13
    assert moves[2] == pytest.approx(0.8e-12, abs=1e-16) and moves[4] == pytest.approx(-2.5e-12, abs=1e-16)
    assert phbuf.largest(moves) == pytest.approx(-2.5e-12, abs=1e-16)
    assert np.count_nonzero(np.abs(moves) > 1e-15) == 2


def test_edge_moves_fail_on_a_lost_or_added_edge():
    with pytest.raises(ValueError):
        phbuf.edge_moves(EDGES, np.delete(EDGES, 14), EDGES[8], EDGES[20], T)
    with pytest.raises(ValueError):
        phbuf.edge_moves(EDGES, np.sort(np.append(EDGES, EDGES[14] + 0.4 * T)), EDGES[8], EDGES[20], T)
    shifted = EDGES.copy()
    shifted[14] += 0.3 * T
    with pytest.raises(ValueError):
        phbuf.edge_moves(EDGES, shifted, EDGES[8], EDGES[20], T)


def test_edge_moves_refuse_garbled_input():
    with pytest.raises(ValueError):
        phbuf.edge_moves(EDGES[::-1], EDGES, EDGES[8], EDGES[20], T)
    with pytest.raises(ValueError):
        phbuf.edge_moves(EDGES, EDGES, EDGES[-1] + T, EDGES[-1] + 2 * T, T)
    with pytest.raises(ValueError):
        phbuf.edge_moves(EDGES, [np.nan], EDGES[8], EDGES[20], T)
    with pytest.raises(ValueError):
        phbuf.edge_moves(EDGES, EDGES, EDGES[8], EDGES[20], 0.0)


def test_largest_keeps_the_sign_in_either_order():
    assert phbuf.largest([1e-12, -3e-12]) == -3e-12
    assert phbuf.largest([-3e-12, 1e-12]) == -3e-12
    assert phbuf.largest([3e-12, -1e-12]) == 3e-12
    with pytest.raises(ValueError):
        phbuf.largest([])


# placements and moves of a run

def square(rise_times, fall_times, t, edge=20e-12):
    v = np.zeros_like(t)
    for up in rise_times:
        v += VDD * np.clip((t - up) / edge + 0.5, 0.0, 1.0)
    for down in fall_times:
        v -= VDD * np.clip((t - down) / edge + 0.5, 0.0, 1.0)
    return v


def run_table(shift=0.0, shift_b=0.0, shift_in=0.0, when=None):
    t = np.arange(0.0, 12e-9, T / 200)
    k = np.arange(30)
    rise, fall = 0.5e-9 + k * T + 150e-12, 0.5e-9 + (k + 0.5) * T + 150e-12
    if when is not None:
        rise = rise + shift * (np.abs(rise - when) < T)
        fall = fall + shift_b * (np.abs(fall - when) < T)
    vd = 0.4 * np.sin(2 * np.pi * (t - 0.5e-9 - shift_in * (np.abs(t - (when or 0)) < T)) / T)
    return {"time": t, "vd": vd, "v(out)": square(rise, fall, t), "v(outb)": square(fall, rise + T, t)}


def test_placements_on_a_sine():
    t = np.arange(0.0, 5e-9, T / 400)
    vd = 0.4 * np.sin(2 * np.pi * (t - 0.1e-9) / T)
    found = phbuf.placements(t, vd, 1e-9)
    first = 0.1e-9 + np.ceil((1e-9 - 0.1e-9) / T) * T
    assert found["rise"] == pytest.approx(first, abs=0.02e-12)
    assert found["fall"] == pytest.approx(first + T / 2, abs=0.02e-12)
    assert found["between"] == pytest.approx(first + T / 4, abs=0.02e-12)
    with pytest.raises(ValueError):
        phbuf.placements(t, vd, 6e-9)


def test_pulse_moves_known_answer_and_a_missing_output():
    reference = run_table()
    centre = 0.5e-9 + 10 * T + 150e-12
    pulsed = run_table(shift=0.6e-12, shift_b=-1.4e-12, when=centre)
    moved = phbuf.pulse_moves(reference, pulsed, centre, VDD, T)
    assert moved["output"] == pytest.approx(-1.4e-12, abs=0.02e-12)
    assert abs(moved["input"]) < 0.02e-12
    del pulsed["v(outb)"]
    with pytest.raises(spice.SimulationError):
        phbuf.pulse_moves(reference, pulsed, centre, VDD, T)
