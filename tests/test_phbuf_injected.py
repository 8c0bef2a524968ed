"""Tests of the injected-stage buffer check's measures on synthetic edges with known answers."""

import numpy as np
import pytest

from benches import kicks, spice
from benches import phbuf_injected as check

N = 16
T = 1 / 2.4e9
T_REF = N * T
CYCLES = 12
VDD = 1.2


def square(edges_up, edges_down, stop, points=80, edge=5e-12):
    """A 0 to VDD square wave with linear edges centred on the given instants."""
    t = np.arange(0.0, stop, T / points)
    v = np.zeros_like(t)
    for up in edges_up:
        v += VDD * np.clip((t - up) / edge + 0.5, 0.0, 1.0)
    for down in edges_down:
        v -= VDD * np.clip((t - down) / edge + 0.5, 0.0, 1.0)
    return t, v


def buffer_wave(shift=0.0, drop=None, extra=None):
    """A clock at N f_ref with its rising edges at k T + shift, one rising edge removed or one glitch added."""
    count = N * (CYCLES + 2)
    up = list(np.arange(count) * T + shift + 0.1 * T)
    down = list(np.arange(count) * T + shift + 0.6 * T)
    if drop is not None:
        up.pop(drop)
        down.pop(drop)
    if extra is not None:
        up.append(extra)
        down.append(extra + 0.1 * T)
    return square(sorted(up), sorted(down), (CYCLES + 2) * T_REF)


PULSES = 0.37 * T + np.arange(1, CYCLES + 1) * T_REF


# edge_counts

def test_edge_counts_known_answer():
    t, v = buffer_wave()
    rising, falling = check.edge_counts(t, v, VDD / 2, PULSES)
    assert rising.size == CYCLES - 1
    assert np.all(rising == N) and np.all(falling == N)


def test_edge_counts_see_a_dropped_edge_in_its_cycle():
    index = 5 * N + 7
    t, v = buffer_wave(drop=index)
    rising, falling = check.edge_counts(t, v, VDD / 2, PULSES)
    wrong = np.flatnonzero(rising != N)
    assert wrong.size == 1 and rising[wrong[0]] == N - 1
    assert np.all(falling[wrong] == N - 1)
    assert np.sum(rising) == N * (CYCLES - 1) - 1


def test_edge_counts_see_an_added_edge():
    t, v = buffer_wave(extra=7 * T_REF + 3.75 * T)
    rising, _ = check.edge_counts(t, v, VDD / 2, PULSES)
    assert sorted(set(rising.tolist())) == [N, N + 1]
    assert np.count_nonzero(rising == N + 1) == 1


def test_edge_counts_refuse_a_signal_without_edges():
    t = np.linspace(0.0, (CYCLES + 2) * T_REF, 5000)
    with pytest.raises(ValueError):
        check.edge_counts(t, np.zeros_like(t), VDD / 2, PULSES)


# grid_deviation

GRID = 0.2 * T + np.arange(N * (CYCLES + 2)) * T


def test_grid_deviation_known_answer_both_ways():
    late, early = 3e-12, -1.7e-12
    ph0 = GRID - T / 4 + late
    ph4 = GRID + T / 4 + early
    start, stop = GRID[N], GRID[-N]
    assert check.grid_deviation(ph0, GRID, -2, start, stop) == pytest.approx(np.full(ph0[(ph0 >= start) & (ph0 <= stop)].size, late), abs=1e-15)
    assert check.grid_deviation(ph4, GRID, 2, start, stop) == pytest.approx(np.full(ph4[(ph4 >= start) & (ph4 <= stop)].size, early), abs=1e-15)


def test_grid_deviation_catches_a_swapped_phase():
    ph0 = GRID - T / 4 + 2e-12
    swapped = check.grid_deviation(ph0, GRID, 2, GRID[N], GRID[-N])
    assert np.all(np.abs(np.abs(swapped) - (T / 2 - 2e-12)) < 1e-15)


def test_grid_deviation_follows_the_local_cycle():
    grid = 0.2 * T + np.cumsum(np.full(N * 4, T * 1.01))
    edges = grid[:-1] + 0.25 * np.diff(grid) + 1e-12
    found = check.grid_deviation(edges, grid, 2, grid[2], grid[-3])
    assert found == pytest.approx(np.full(found.size, 1e-12), abs=1e-15)


def test_grid_deviation_refuses_garbled_input():
    with pytest.raises(ValueError):
        check.grid_deviation(GRID[::-1], GRID, 2, GRID[0], GRID[-1])
    with pytest.raises(ValueError):
        check.grid_deviation(GRID, GRID, 2.0, GRID[1], GRID[-2])
    with pytest.raises(ValueError):
        check.grid_deviation(GRID + T / 4, GRID, 2, GRID[-1] + T, GRID[-1] + 2 * T)
    with pytest.raises(ValueError):
        check.grid_deviation(GRID - T, GRID, 2, GRID[0] - T, GRID[-1])
    with pytest.raises(ValueError):
        check.grid_deviation([0.0, np.nan], GRID, 2, GRID[0], GRID[-1])


def test_largest_keeps_the_sign_in_either_order():
    assert check.largest([3e-12, -5e-12]) == -5e-12
    assert check.largest([-5e-12, 3e-12]) == -5e-12
    assert check.largest([5e-12, -3e-12]) == 5e-12
    with pytest.raises(ValueError):
        check.largest([])


# deck and report

def test_buffer_lines_swap_three_stand_ins_and_keep_the_rest():
    text = check.buffer_lines(kicks.deck_text(None))
    assert "xp0 s0p s0n vdd ph0 ibias_buf vcc vdd 0 phbuf" in text
    assert "xp4 s0n s0p vdd ph4 ibias_buf vcc vdd 0 phbuf" in text
    assert "xp2 s2p s2n vdd ph2 ibias_buf vcc vdd 0 phbuf" in text
    assert text.count("bench_buffer_input\n") == 5 + 1
    assert "cadc_ph4 ph4 0 30f" in text and "cwire_ph4 ph4 0 20f" in text


def test_buffer_lines_fail_without_a_stand_in():
    text = kicks.deck_text(None).replace("xp4 s0n s0p ibias_buf vcc 0 bench_buffer_input", "")
    with pytest.raises(spice.SimulationError):
        check.buffer_lines(text)


def test_chosen_buffers_in_each_mode():
    assert check.chosen_buffers(eight=False, stand_ins=True) == {}
    assert check.chosen_buffers(eight=True, stand_ins=False) is check.PHASES
    assert check.chosen_buffers(eight=False, stand_ins=False) is check.BUFFERS
    with pytest.raises(ValueError):
        check.chosen_buffers(eight=True, stand_ins=True)


def test_buffer_lines_without_buffers_keep_every_stand_in():
    deck = kicks.deck_text(None)
    text = check.buffer_lines(deck, check.chosen_buffers(eight=False, stand_ins=True))
    assert text == deck
    assert text.count("bench_buffer_input\n") == 8 + 1 and " phbuf\n" not in text


def test_stand_ins_refuse_the_eight_phase_check(capsys):
    with pytest.raises(SystemExit):
        check.main(["--stand-ins", "--eight", "--band", "4", "--vctl", "0.5", "--pw", "1"])
    assert "--stand-ins" in capsys.readouterr().err


def test_reading_fails_on_a_missing_buffer():
    t, v = buffer_wave()
    table = {"time": t, "s0": np.sin(2 * np.pi * t / T), "s2": np.sin(2 * np.pi * t / T), "v(inj_p)": v,
             "v(ph0)": v, "v(ph2)": v}
    with pytest.raises(spice.SimulationError):
        check.reading(table, VDD, N)


def found_with(counts, locked=True):
    verdict = {"locked": locked, "kind": "lock" if locked else "slip", "spread_deg": 0.1, "phase_deg": 20.0}
    entry = {"rising": np.array(counts), "falling": np.array(counts)}
    return {"verdict": verdict, "buffers": {"ph0": dict(entry, deviation=np.array([1e-12, -2e-12]), worst=-2e-12),
                                           "ph2": entry}}


def test_report_passes_a_clean_run_and_fails_a_lost_edge_or_lock(capsys):
    assert check.report(0.01, found_with([N] * 10), N) == []
    assert "plus1.ph0_grid_worst_ps = -2.00" in capsys.readouterr().out
    problems = check.report(-0.01, found_with([N] * 4 + [N - 1] + [N] * 5), N)
    assert len(problems) == 4 and all("ph" in p for p in problems)
    assert check.report(0.0, found_with([N] * 10, locked=False), N)


def test_label_names_each_offset():
    assert [check.label(o) for o in (0.01, -0.01, 0.0, -0.005)] == ["plus1", "minus1", "zero", "minus0p5"]


def test_reading_of_a_locked_run_known_answer():
    cycles, judged = 24, 20
    stop = (cycles + 1.5) * T_REF
    t = np.arange(0.0, stop, T / 50)
    s2 = np.sin(2 * np.pi * t / T)
    s0 = np.sin(2 * np.pi * (t / T + 0.25))
    pulses = 0.3 * T + np.arange(1, cycles + 2) * T_REF
    _, inj = square(pulses, pulses + 0.4 * T, stop, points=50)
    count = int(stop / T) + 2
    k = np.arange(count) * T

    def clock(shift):
        return square(k + shift, k + shift + T / 2, stop, points=50, edge=30e-12)[1]

    delay, early, late = 0.3 * T, -2.5e-12, 1.5e-12
    table = {"time": t, "s0": s0, "s2": s2, "v(inj_p)": inj, "v(ph2)": clock(delay),
             "v(ph0)": clock(delay - T / 4 + late), "v(ph4)": clock(delay + T / 4 + early)}
    found = check.reading(table, VDD, N, judged=judged, least=cycles)
    assert found["verdict"]["locked"]
    for name in ("ph0", "ph4", "ph2"):
        assert np.all(found["buffers"][name]["rising"] == N) and np.all(found["buffers"][name]["falling"] == N)
    assert found["buffers"]["ph0"]["worst"] == pytest.approx(late, abs=0.05e-12)
    assert found["buffers"]["ph4"]["worst"] == pytest.approx(early, abs=0.05e-12)
    assert abs(found["ring"]["rise"]) < 0.05e-12 and abs(found["ring"]["fall"]) < 0.05e-12


# eight phases in lock

def eight_edges(shift=None, duty=0.5, cycles=6, drop=None):
    """Rising and falling edges of ph0..ph7 on a T/8 grid; shift = (phase, s) moves one phase's rising edges."""
    rising, falling = {}, {}
    count = N * cycles + 4
    for k in range(8):
        up = 1e-9 + (np.arange(count) + k / 8) * T
        if shift is not None and shift[0] == k:
            up = up + shift[1]
        down = up + duty * T
        if drop is not None and drop[0] == k:
            up = np.delete(up, drop[1])
        rising[f"ph{k}"], falling[f"ph{k}"] = up, down
    return rising, falling


ORDER = [f"ph{k}" for k in range(8)]


def test_phase_sequence_and_spacing_known_answer_both_signs():
    rising, _ = eight_edges(shift=(3, 1.5e-12))
    start, stop = 1e-9 + 2 * T - T / 16, 1e-9 + 5 * T - T / 16
    times, phases = check.phase_sequence(rising, ORDER, start, stop)
    assert times.size == 3 * 8 + 1 and phases[0] == 0
    errors = check.spacing_errors(times, phases, T)
    assert errors.size == 24
    late = errors[phases[:-1] == 2]
    early = errors[phases[:-1] == 3]
    assert late == pytest.approx(np.full(3, 1.5e-12), abs=1e-16)
    assert early == pytest.approx(np.full(3, -1.5e-12), abs=1e-16)
    assert np.all(np.abs(errors[(phases[:-1] != 2) & (phases[:-1] != 3)]) < 1e-16)


def test_spacing_fails_on_a_swapped_or_lost_edge():
    rising, _ = eight_edges()
    rising["ph2"], rising["ph3"] = rising["ph3"], rising["ph2"]
    times, phases = check.phase_sequence(rising, ORDER, 1e-9 + T, 1e-9 + 3 * T)
    with pytest.raises(ValueError):
        check.spacing_errors(times, phases, T)
    rising, _ = eight_edges(drop=(5, 2))
    times, phases = check.phase_sequence(rising, ORDER, 1e-9 + T, 1e-9 + 4 * T)
    with pytest.raises(ValueError):
        check.spacing_errors(times, phases, T)


def test_spacing_refuses_garbled_input():
    with pytest.raises(ValueError):
        check.spacing_errors([2e-9, 1e-9], [0, 1], T)
    with pytest.raises(ValueError):
        check.spacing_errors([1e-9, 2e-9], [0], T)
    rising, _ = eight_edges()
    del rising["ph6"]
    with pytest.raises(ValueError):
        check.phase_sequence(rising, ORDER, 1e-9, 2e-9)
    rising, _ = eight_edges(cycles=1)
    with pytest.raises(ValueError):
        check.phase_sequence(rising, ORDER, 1e-9, 1e-9 + 40 * T)


def test_duty_cycles_known_answer_and_a_missing_falling_edge():
    rising, falling = eight_edges(duty=0.47)
    duty = check.duty_cycles(rising["ph1"], falling["ph1"], 1e-9 + T, 1e-9 + 5 * T)
    assert duty.size == 4 and duty == pytest.approx(np.full(4, 0.47), abs=1e-9)
    rising, falling = eight_edges(duty=0.53)
    assert check.duty_cycles(rising["ph6"], falling["ph6"], 1e-9, 1e-9 + 3 * T) == pytest.approx(np.full(3, 0.53), abs=1e-9)
    with pytest.raises(ValueError):
        check.duty_cycles(rising["ph1"], np.delete(falling["ph1"], 3), 1e-9, 1e-9 + 6 * T)


def test_cycle_bounds_fall_between_edges():
    rising, _ = eight_edges()
    merged = np.sort(np.concatenate(list(rising.values())))
    pulses = 1e-9 + 0.02 * T + np.arange(1, 5) * T_REF
    bounds = check.cycle_bounds(merged, pulses)
    place = np.mod(np.interp(bounds, merged, np.arange(merged.size, dtype=float)), 1.0)
    assert place == pytest.approx(np.full(4, 0.5), abs=1e-6)
    with pytest.raises(ValueError):
        check.cycle_bounds(merged, pulses + 10 * T_REF)


def eight_table(shift=None, duty=0.5, cycles=22, drop=None):
    stop = (cycles + 1.6) * T_REF
    t = np.arange(0.0, stop, T / 64)
    table = {"time": t}
    for k in range(4):
        table[f"s{k}"] = np.sin(2 * np.pi * (t / T - 0.2 - k / 8))
    pulses = 0.3 * T + np.arange(1, cycles + 2) * T_REF
    _, inj = square(pulses, pulses + 0.4 * T, stop, points=64)
    table["v(inj_p)"] = inj
    count = int(stop / T) + 2
    for k in range(8):
        up = (np.arange(count) + k / 8 + 0.45) * T
        if shift is not None and shift[0] == k:
            up = up + shift[1]
        down = up + duty * T
        if drop is not None and drop[0] == k:
            up, down = np.delete(up, drop[1]), np.delete(down, drop[1])
        table[f"v(ph{k})"] = square(up, down, stop, points=64, edge=20e-12)[1]
    return table


def test_eight_reading_of_a_locked_run_known_answer():
    found = check.eight_reading(eight_table(shift=(5, -2.2e-12), duty=0.48), VDD, N, judged=20, least=20)
    assert found["verdict"]["locked"]
    assert found["spacing"].size == 20 * N * 8
    assert check.largest(found["spacing"]) == pytest.approx(-2.2e-12, abs=0.05e-12) or \
        check.largest(found["spacing"]) == pytest.approx(2.2e-12, abs=0.05e-12)
    assert np.max(found["spacing"][found["pairs"] == 4]) == pytest.approx(-2.2e-12, abs=0.05e-12)
    assert np.min(found["spacing"][found["pairs"] == 5]) == pytest.approx(2.2e-12, abs=0.05e-12)
    assert abs(check.largest(found["ring_spacing"])) < 0.05e-12
    for name in ORDER:
        assert np.all(found["buffers"][name]["rising"] == N)
        assert found["buffers"][name]["duty"] == pytest.approx(np.full(20 * N, 0.48), abs=1e-3)


def test_eight_reading_fails_on_a_lost_edge_or_a_missing_phase():
    with pytest.raises(ValueError):
        check.eight_reading(eight_table(drop=(2, 150)), VDD, N, judged=20, least=20)
    table = eight_table()
    del table["v(ph7)"]
    with pytest.raises(spice.SimulationError):
        check.eight_reading(table, VDD, N, judged=20, least=20)


def eight_found(spacing=1e-12, duty=(0.49, 0.51), counts=N, locked=True):
    verdict = {"locked": locked, "kind": "lock" if locked else "slip", "spread_deg": 0.2, "phase_deg": 20.0}
    errors = np.tile([spacing, -spacing / 2], 8)
    pairs = np.tile(np.repeat(np.arange(8), 1), 2)
    entry = {"rising": np.full(20, N), "falling": np.full(20, N), "duty": np.array(duty)}
    buffers = {name: dict(entry) for name in ORDER}
    buffers["ph3"] = dict(entry, rising=np.array([N] * 19 + [counts]))
    return {"verdict": verdict, "spacing": errors, "pairs": pairs, "ring_spacing": np.array([0.3e-12]),
            "buffers": buffers}


def test_eight_report_passes_a_clean_run_and_fails_each_limit(capsys):
    assert check.eight_report(eight_found(), N) == []
    out = capsys.readouterr().out
    assert "eight.spacing_err_ps = +1.00" in out and "eight.duty_min_pct = 49.00" in out
    assert len(check.eight_report(eight_found(spacing=5.5e-12), N)) == 1
    assert len(check.eight_report(eight_found(spacing=-5.5e-12), N)) == 1
    assert len(check.eight_report(eight_found(duty=(0.465, 0.5)), N)) == 1
    assert len(check.eight_report(eight_found(duty=(0.5, 0.535)), N)) == 1
    assert len(check.eight_report(eight_found(counts=N - 1), N)) == 1
    assert len(check.eight_report(eight_found(locked=False), N)) == 1


def test_phases_cover_each_stage_side_once():
    assert check.PHASES["ph0"] == ("s0p", "s0n", 0) and check.PHASES["ph4"] == ("s0n", "s0p", 4)
    assert check.PHASES["ph7"] == ("s3n", "s3p", 7)
    text = check.buffer_lines(kicks.deck_text(None), check.PHASES)
    assert "bench_buffer_input\n" in text and text.count(" phbuf\n") == 8
