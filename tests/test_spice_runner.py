"""Tests of the bench runner: tables and the lines of a log that void a run."""

import pytest

from benches.spice import SimulationError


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


def test_a_singular_pivot_solved_by_gmin_stepping_is_excused():
    from benches import spice

    log = ("Warning: singular matrix:  check node xdiv2.clkn\n\n"
           "Note: Dynamic gmin stepping completed\n\nInitial Transient Solution\n")
    assert spice.failures(log) == []


def test_a_singular_pivot_without_recovery_or_other_errors_fail():
    from benches import spice

    assert spice.failures("Warning: singular matrix:  check node a\n\nError: no convergence in op\n") != []
    assert spice.failures("Warning: singular matrix:  check node a\nTimestep too small\n") != []
    assert spice.failures("Warning from checkvalid: vce exceeds 1.6 V\n") != []
    assert spice.failures("doAnalyses: TRAN:  Timestep too small\n") != []


def test_singular_pivots_inside_a_completed_gmin_stepping_are_excused():
    from benches import spice

    log = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xtd2.ep\n\n"
           "Warning: singular matrix:  check node q.xring.xs1\n\n\n\nThe temperature limiting function\n"
           "Please check\n   shown once.\n\nNote: Dynamic gmin stepping completed\n")
    assert spice.failures(log) == []
