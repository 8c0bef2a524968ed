"""Tests of the measurements made by the blocks and loop bench drivers."""

import numpy as np
import pytest

from benches import blocks, loop, ring_tune
from benches.spice import SimulationError

F_REF = 150e6
RING = 16 * F_REF


def clock(frequency, stop, phase=0.0, step=8e-12, seed=1):
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(0.5, 1.0, int(stop / step * 1.4)) * step)
    t = t[t < stop]
    return t, np.sin(2 * np.pi * (frequency * t + phase))


def test_figures_reads_name_value_lines():
    text = "pulse width 75 ps\nlock_plus_pct = 2.5\n  span_min_pct = -1e-3\nnot = a number"
    assert blocks.figures(text) == {"lock_plus_pct": 2.5, "span_min_pct": -1e-3}


def test_figures_rejects_a_value_that_is_not_finite():
    with pytest.raises(SimulationError):
        blocks.figures("lock_plus_pct = nan")


def test_vctl_for_interpolates_a_rising_curve():
    curve = [2.2e9, 2.4e9, 2.7e9]
    assert blocks.vctl_for(curve, 2.4e9) == pytest.approx(0.6)
    assert blocks.vctl_for(curve, 2.55e9) == pytest.approx(0.75)
    assert blocks.vctl_for(curve, 2.3e9) == pytest.approx(0.45)


def test_vctl_for_refuses_a_falling_curve_or_a_target_outside():
    with pytest.raises(SimulationError):
        blocks.vctl_for([2.7e9, 2.4e9, 2.2e9], 2.4e9)
    with pytest.raises(SimulationError):
        blocks.vctl_for([2.2e9, 2.3e9, 2.35e9], 2.4e9)


def test_band_margin_takes_the_nearer_edge_in_either_order():
    assert ring_tune.margin(2.4e9, 2.2e9, 2.5e9) == pytest.approx(100 * (2.5 / 2.4 - 1))
    assert ring_tune.margin(2.4e9, 2.35e9, 2.8e9) == pytest.approx(100 * (1 - 2.35 / 2.4))
    assert ring_tune.margin(2.4e9, 2.45e9, 2.8e9) < 0


def test_tuning_frequency_of_a_sine():
    t, s = clock(2.4e9, 6e-9)
    table = {"time": t, "v(s0p)": 2.3 + 0.2 * s, "v(s0n)": 2.3 - 0.2 * s}
    assert ring_tune.frequency(table) == pytest.approx(2.4e9, rel=1e-5)
    t, s = clock(1.2e9, 6e-9)
    table = {"time": t, "v(s0p)": 2.3 + 0.2 * s, "v(s0n)": 2.3 - 0.2 * s}
    assert ring_tune.frequency(table) == pytest.approx(1.2e9, rel=1e-5)


def test_tuning_frequency_of_a_stopped_ring_fails():
    t = np.linspace(0, 6e-9, 1000)
    table = {"time": t, "v(s0p)": np.full_like(t, 2.3), "v(s0n)": np.full_like(t, 2.1)}
    with pytest.raises(Exception):
        ring_tune.frequency(table)


def test_reference_moves_every_edge_after_the_first():
    text = loop.reference_pwl(1.2, 2e-9, 50e-12, 30e-9)
    values = [float(word) for word in text.split("pwl(")[1].rstrip(")").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) >= 0)
    rises = times[1:][(levels[1:] > 0.6) & (levels[:-1] < 0.6)]
    assert rises[0] == pytest.approx(2e-9 + 100e-12)
    assert np.diff(rises) == pytest.approx([1 / F_REF + 50e-12] + [1 / F_REF] * (rises.size - 2))


def locked_table(frequency, stop=0.5e-6, current_vcc=-8e-3, current_vdd=-2e-3):
    """A run as loop.sp writes it: s0, pulses at the reference, supplies, ph0 and vctl."""
    t, s0 = clock(frequency, stop, phase=0.1)
    pulse = ((t * F_REF) % 1.0 < 0.0123).astype(float) * 1.2
    return {
        "time": t,
        "s0": 0.4 * s0,
        "v(xdut.inj_p)": pulse,
        "v(ph0)": 0.6 + 0.6 * np.tanh(4 * s0),
        "v(vctl)": np.full_like(t, 0.61),
        "v(vcc)": np.full_like(t, 2.5),
        "v(vdd)": np.full_like(t, 1.2),
        "i(vvcc)": np.full_like(t, current_vcc),
        "i(vvdd)": np.full_like(t, current_vdd),
    }


def test_analyse_a_locked_run():
    found = loop.analyse(locked_table(RING))
    assert found["locked"] == 1
    assert found["freq_err_ppm"] == pytest.approx(0, abs=5)
    assert found["power_mw"] == pytest.approx(2.5 * 8 + 1.2 * 2, rel=1e-6)
    assert found["vctl_end_v"] == pytest.approx(0.61)


def test_analyse_an_unlocked_run():
    found = loop.analyse(locked_table(RING * (1 + 1e-3)))
    assert found["locked"] == 0
    assert found["freq_err_ppm"] == pytest.approx(1000, rel=0.02)
    slow = loop.analyse(locked_table(RING * (1 - 1e-3)))
    assert slow["locked"] == 0
    assert slow["freq_err_ppm"] == pytest.approx(1000, rel=0.02)


def test_analyse_a_run_too_short_fails():
    with pytest.raises(ValueError):
        loop.analyse(locked_table(RING, stop=0.1e-6))


def test_analyse_a_run_without_supplies_fails():
    table = locked_table(RING)
    del table["i(vvcc)"]
    with pytest.raises(KeyError):
        loop.analyse(table)



def edge_run(limit, beat=(2.35e9, 2.45e9)):
    """Stand-in for one injected run: locked inside |offset| < limit; records each offset."""
    calls = []

    def run(setup, folder, f0, offset):
        calls.append(round(offset, 9))
        inside = abs(offset) < limit
        return inside, None if inside else beat

    return run, calls


def test_edge_searches_outwards_then_bisects_on_the_lower_side():
    from benches import ring_lock

    run, calls = edge_run(0.025)
    job = (None, "unused", 2.4e9, -1, 0.01, 2, run)
    side, last_in, last_out, runs, beat, beat_offset = ring_lock.edge(job)
    assert side == -1
    assert beat_offset == pytest.approx(0.0256)
    # 1%, 1.6%, 2.56% searched, then 2.08% and 2.32% bisected, every offset negative
    assert calls == [-0.01, -0.016, -0.0256, -0.0208, -0.0232]
    assert last_in == pytest.approx(0.0232) and last_out == pytest.approx(0.0256)
    assert runs == 5
    assert beat == (2.35e9, 2.45e9)


def test_edge_tries_below_the_estimate_when_the_estimate_is_outside():
    from benches import ring_lock

    run, calls = edge_run(0.008)
    side, last_in, last_out, runs, _, _ = ring_lock.edge((None, "unused", 2.4e9, 1, 0.01, 1, run))
    assert calls == [0.01, 0.00625, 0.008125]
    assert (last_in, last_out) == (pytest.approx(0.00625), pytest.approx(0.008125))


def test_edge_without_an_unlocked_run_has_no_answer():
    from benches import ring_lock

    run, _ = edge_run(1.0)
    with pytest.raises(ring_lock.NoAnswer):
        ring_lock.edge((None, "unused", 2.4e9, 1, 0.01, 2, run))


def test_edge_unlocked_below_the_estimate_has_no_answer():
    from benches import ring_lock

    run, _ = edge_run(0.001)
    with pytest.raises(ring_lock.NoAnswer):
        ring_lock.edge((None, "unused", 2.4e9, 1, 0.01, 2, run))


def test_edge_runs_once_farther_out_when_the_first_unlocked_run_has_no_beat():
    from benches import ring_lock

    calls = []

    def run(setup, folder, f0, offset):
        calls.append(round(offset, 9))
        if abs(offset) < 0.0123:
            return True, None
        return False, ((2.3e9, 2.5e9) if abs(offset) > 0.02 else None)

    side, last_in, last_out, runs, beat, beat_offset = ring_lock.edge((None, "unused", 2.4e9, 1, 0.01, 1, run))
    assert calls == [0.01, 0.016, 0.0256, 0.013]
    assert beat == (2.3e9, 2.5e9)
    # the beat came from the run 1.6 times beyond the first unlocked one, not from the bisection
    assert beat_offset == pytest.approx(0.0256)
    assert runs == 4
    assert (last_in, last_out) == (pytest.approx(0.01), pytest.approx(0.013))


def test_rising_bands_counts_only_curves_that_rise_at_every_step():
    curves = {0: [2.0e9, 2.2e9, 2.4e9], 1: [2.0e9, 2.2e9, 2.1e9], 2: [2.4e9, 2.2e9, 2.0e9], 3: [2.1e9, 2.1e9, 2.2e9]}
    assert blocks.rising_bands(curves) == 1
    assert blocks.rising_bands({0: [1.0, 2.0, 3.0], 1: [1.5, 2.5, 3.5]}) == 2


def stand_in_injected(setup, folder, f0, offset):
    """Locked from -2% to +1.23%; only a run far above the upper edge shows a whole beat."""
    if -0.02 < offset < 0.0123:
        return True, None
    return False, ((2.376e9, 2.424e9) if offset > 0.02 else None)


def test_ring_lock_prints_both_edges_the_beat_run_and_the_gap(monkeypatch, tmp_path, capsys):
    from benches import ring_lock

    monkeypatch.setattr(ring_lock, "free_running", lambda setup, folder: 2.4e9)
    monkeypatch.setattr(ring_lock, "injected", stand_in_injected)
    assert ring_lock.main(["--corner", "tt", "--band", "7", "--vctl", "0.6", "--kring", "8e8",
                           "--plus", "0.01", "--minus", "0.01", "--folder", str(tmp_path)]) == 0
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    assert found["lock_plus_inside_pct"] == pytest.approx(1.0)
    assert found["lock_plus_outside_pct"] == pytest.approx(1.3)
    assert found["lock_minus_inside_pct"] == pytest.approx(1.6)
    assert found["lock_minus_outside_pct"] == pytest.approx(2.08)
    assert found["lock_beat_offset_pct"] == pytest.approx(2.56)
    assert found["lock_beat_plus_pct"] == pytest.approx(1.0)
    assert found["lock_beat_minus_pct"] == pytest.approx(1.0)
    # plus bisected to 1.15%, minus to 1.84%: the beat's 1% is 45.7% off the minus edge
    assert found["lock_method_gap_pct"] == pytest.approx(100 * (1.84 - 1.0) / 1.84, abs=0.01)


def test_read_table_keeps_the_later_of_two_rows_at_one_time(tmp_path):
    from benches import spice

    path = tmp_path / "run.dat"
    path.write_text("time s0\n0 0.0\n1e-12 0.5\n2e-12 0.25\n2e-12 0.75\n")
    table = spice.read_table(path)
    assert list(table["time"]) == [0.0, 1e-12, 2e-12]
    assert list(table["s0"]) == [0.0, 0.5, 0.75]


def test_read_table_refuses_time_that_runs_backwards_or_a_missing_file(tmp_path):
    from benches import spice

    path = tmp_path / "run.dat"
    path.write_text("time s0\n0 0.0\n2e-12 0.5\n1e-12 0.25\n")
    with pytest.raises(SimulationError):
        spice.read_table(path)
    with pytest.raises(SimulationError):
        spice.read_table(tmp_path / "absent.dat")
