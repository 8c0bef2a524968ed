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


NETLIST = """* cells
.subckt ring a b
r1 a b 1k
.ends ring
.subckt ring_stage a b
r1 a b 2k
.ends
.subckt div2 a b
r1 a b 3k
.ends div2
"""


def test_drop_subcircuits_takes_out_exactly_the_named_definitions():
    from benches import spice

    kept = spice.drop_subcircuits(NETLIST, ["ring", "DIV2"])
    assert ".subckt ring a b" not in kept and ".subckt div2" not in kept
    assert ".subckt ring_stage a b\nr1 a b 2k\n.ends\n" in kept
    assert kept.count(".ends") == 1


def test_drop_subcircuits_refuses_a_missing_double_or_open_definition():
    from benches import spice

    with pytest.raises(SimulationError, match="div34 0 times"):
        spice.drop_subcircuits(NETLIST, ["div34"])
    with pytest.raises(SimulationError, match="ring 2 times"):
        spice.drop_subcircuits(NETLIST + ".subckt ring c d\n.ends\n", ["ring"])
    with pytest.raises(SimulationError, match="no .ends"):
        spice.drop_subcircuits(NETLIST + ".subckt open a\nr1 a 0 1\n", ["open"])


RC = """* session test
v1 a 0 dc 0
r1 a b 1k
c1 b 0 1p
.end
"""


def test_a_session_halts_reads_and_alters_a_transient(tmp_path):
    import math

    from benches import spice

    with spice.Session(RC, tmp_path / "rc", corner="tt", name="rc", tstep=10e-12, tstop=6e-9) as session:
        assert session.advance(2e-9) >= 2e-9
        assert session.value("v(b)") == pytest.approx(0.0, abs=1e-9)
        session.alter("v1", 1.0)
        session.advance(4e-9)
        # 2 ns of a 1 ns time constant
        assert session.value("v(b)") == pytest.approx(1 - math.exp(-2), abs=0.01)
        session.alter("v1", 0.5)
        session.finish("rc.txt", ["v(b)"])
    table = spice.read_table(tmp_path / "rc" / "rc.txt")
    assert table["time"][-1] == pytest.approx(6e-9)
    assert table["v(b)"][-1] == pytest.approx(0.5 + (1 - math.exp(-2) - 0.5) * math.exp(-2), abs=0.01)


DIVIDER = """* session precision test
v1 a 0 dc 0
r1 a b 1k
r2 b 0 2k
c1 b 0 1p
.end
"""


def test_a_session_halts_and_reads_in_full_precision(tmp_path):
    from benches import spice

    # a halt at 61/30 ns: at 6 digits the stop condition would read 2.03333 ns
    until = 61 / 30 * 1e-9
    with spice.Session(DIVIDER, tmp_path / "div", corner="tt", name="div", tstep=10e-12, tstop=30e-9) as session:
        session.alter("v1", 1.0)
        assert session.advance(until) >= until
        session.log.flush()
        assert f"stop when time > {until:.15g}" in session.log_path.read_text()
        session.advance(25e-9)
        # 34 time constants of 0.667 ns after the step: v(b) is 2/3 V to 1e-9, where 7
        # printed digits would give 0.6666667
        assert session.value("v(b)") == pytest.approx(2 / 3, abs=1e-9)


def test_a_session_fails_on_a_bad_command_an_unknown_vector_or_a_time_out_of_range(tmp_path):
    from benches import spice

    with pytest.raises(ValueError):
        spice.Session(RC, tmp_path / "bad", corner="tt", name="rc", tstep=10e-12, tstop=1e-12)
    session = spice.Session(RC, tmp_path / "rc", corner="tt", name="rc", tstep=10e-12, tstop=6e-9)
    try:
        with pytest.raises(ValueError):
            session.advance(7e-9)
        session.advance(1e-9)
        with pytest.raises(SimulationError):
            session.value("v(nowhere)")
        with pytest.raises(SimulationError):
            session.alter("vmissing", 1.0)
    finally:
        session.process.kill()
        session.process.wait()
        session.log.close()


def test_a_session_keeps_only_its_saved_vectors(tmp_path):
    from benches import spice

    for saved, kept in (((), {"a", "b"}), (("v(b)",), {"b"})):
        folder = tmp_path / f"saved{len(saved)}"
        with spice.Session(RC, folder, corner="tt", name="rc", tstep=10e-12, tstop=6e-9, saved=saved) as session:
            session.advance(1e-9)
            session.advance(2e-9)
            listed = session.command("display")
        names = {line.split(":")[0].strip() for line in listed.splitlines() if ": voltage" in line}
        assert names == kept
