"""Tests of the slip monitor: its counter's wiring, and ngspice runs of a ring that slips at a known cycle."""

import subprocess

import pytest

from benches import monitor

F_REF = 150e6
N = 16
FIRST = 5e-9
DELAY = 0.47e-9
CYCLES = 36
ARM = FIRST + 16.5 / F_REF


def test_counter_compares_each_bit_of_n():
    lines, vector, files = monitor.watch(16, ARM, 1.2)
    assert "amon_equal [nq5 q4 nq3 nq2 nq1 nq0] equal_d monitor_and" in lines
    assert vector == monitor.SLIPPED
    assert "amon_equal [nq5 nq4 q3 q2 nq1 nq0] equal_d" in monitor.watch(12, ARM, 1.2)[0]
    rows = [[float(x) for x in row.split()] for row in files[monitor.ARM_TABLE].splitlines()]
    assert rows[1] == pytest.approx([ARM, 0.0]) and rows[2][1] == pytest.approx(1.2)
    with pytest.raises(ValueError):
        monitor.watch(32, ARM, 1.2)
    with pytest.raises(ValueError):
        monitor.watch(0, ARM, 1.2)


def ring_deck(slip_cycle, direction):
    """s2 at N f_ref from an ideal source, gaining (or losing) one cycle over reference cycle
    slip_cycle, and inj_p pulsing DELAY after each reference edge."""
    if slip_cycle is None:
        extra = "0"
    else:
        start = FIRST + DELAY + (slip_cycle + 0.3) / F_REF
        extra = f"{direction}*u(time-{start:.6g})*min((time-{start:.6g})*{F_REF / 0.4:.6g},1)"
    lines, vector, files = monitor.watch(N, ARM, 1.2)
    stop = FIRST + CYCLES / F_REF + 1e-9
    deck = f"""* monitor test
bs2 s2p 0 v=0.2*sin(2*3.14159265358979*({N * F_REF:.6g}*time+{extra}))
vs2n s2n 0 0
vinj inj_p 0 pulse(0 1.2 {FIRST + DELAY:.6g} 20p 20p 60p {1 / F_REF:.9g})
{lines}
.tran 8p {stop:.6g} 0 8p
.control
stop when {vector} > 0.5
run
let last = time[length(time)-1]
print last
quit
.endc
.end
"""
    return deck, files


def stop_time(tmp_path, slip_cycle, direction=1):
    deck, files = ring_deck(slip_cycle, direction)
    (tmp_path / "monitor.sp").write_text(deck)
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", "monitor.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = [line for line in result.stdout.splitlines() if line.strip().startswith("last")]
    assert found, result.stdout
    return float(found[-1].split("=")[1])


@pytest.mark.parametrize("direction", [1, -1])
def test_a_slip_in_a_checked_cycle_stops_the_run_after_the_next_pulse(tmp_path, direction):
    # the slip spans cycle 20, so the pulse that ends cycle 20 finds N + 1 or N - 1
    stopped = stop_time(tmp_path, 20, direction)
    assert stopped == pytest.approx(FIRST + DELAY + 21 / F_REF + monitor.HOLD, abs=20e-12)


def test_a_ring_that_keeps_n_cycles_or_slips_before_the_checked_cycles_runs_to_the_end(tmp_path):
    end = FIRST + CYCLES / F_REF + 1e-9
    assert stop_time(tmp_path, None) == pytest.approx(end, abs=1e-12)
    assert stop_time(tmp_path, 5) == pytest.approx(end, abs=1e-12)
    # cycle 15 is the last that the judge does not read, cycle 16 the first it does
    assert stop_time(tmp_path, 15) == pytest.approx(end, abs=1e-12)
    assert stop_time(tmp_path, 16) == pytest.approx(FIRST + DELAY + 17 / F_REF + monitor.HOLD, abs=20e-12)
