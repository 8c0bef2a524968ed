"""The flow bench's report reading, on hand-written reports."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
READER = ROOT / "flow" / "reports.tcl"
CASES = ROOT / "tests" / "cases" / "flow"
PLACE = Path("ihp-sg13g2") / "drynx_ctrl" / "base"


def work_home(tmp_path, corners="corners_met.rpt", finish="finish_met.json", route="route_clean.json"):
    reports = tmp_path / "reports" / PLACE
    logs = tmp_path / "logs" / PLACE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, folder, name in ((corners, reports, "6_corners.rpt"), (finish, logs, "6_report.json"),
                               (route, logs, "5_2_route.json")):
        if case is not None:
            shutil.copyfile(CASES / case, folder / name)
    return tmp_path


def read(work):
    run = subprocess.run(["tclsh", str(READER), str(work)], capture_output=True, text=True, timeout=60)
    figures = {}
    for line in run.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return run, figures


def test_known_answers(tmp_path):
    run, figures = read(work_home(tmp_path))
    assert run.returncode == 0, run.stderr
    assert figures == {
        "setup_slack_slow_ns": 0.75,
        "hold_slack_slow_ns": 0.31,
        "setup_slack_fast_ns": 1.2,
        "hold_slack_fast_ns": 0.125,
        "route_violations": 0,
        "antenna_violations": 0,
        "core_area_um2": 124361,
        "cell_area_um2": 56761.7,
    }


def test_negative_slack_stays_negative(tmp_path):
    run, figures = read(work_home(tmp_path, corners="corners_violated.rpt", finish="finish_violated.json"))
    assert run.returncode == 0, run.stderr
    assert figures["setup_slack_slow_ns"] == -0.4321
    assert figures["hold_slack_fast_ns"] == -0.015
    assert figures["hold_slack_slow_ns"] == 0.2
    assert figures["setup_slack_fast_ns"] == 2.0


def test_violations_counted(tmp_path):
    run, figures = read(work_home(tmp_path, route="route_dirty.json"))
    assert run.returncode == 0, run.stderr
    assert figures["route_violations"] == 3
    assert figures["antenna_violations"] == 2


@pytest.mark.parametrize("case, message", [
    ({"corners": "corners_no_fast_hold.rpt"}, "no section for corner fast min"),
    ({"corners": "corners_no_paths.rpt"}, "corner fast min has no timed path"),
    ({"corners": "corners_garbled.rpt"}, "unparsed slack line"),
    ({"corners": "corners_cut.rpt"}, "no end marker"),
    ({"corners": "corners_mislabeled.rpt"}, "a path of corner slow under the marker of fast"),
    ({"corners": None}, "the flow wrote no"),
    ({"finish": None}, "the flow wrote no"),
    ({"route": None}, "the flow wrote no"),
    ({"finish": "finish_garbled.json"}, "not JSON"),
    ({"finish": "finish_violated.json"}, "differs from the flow's finish__timing__setup__ws"),
    ({"route": "route_no_antenna.json"}, "no metric detailedroute__antenna__violating__nets"),
])
def test_bad_reports_fail(tmp_path, case, message):
    run, figures = read(work_home(tmp_path, **case))
    assert run.returncode == 1
    assert figures == {}
    assert message in run.stderr


def test_marked_verdict_must_fit_the_sign(tmp_path):
    work = work_home(tmp_path)
    report = work / "reports" / PLACE / "6_corners.rpt"
    report.write_text(report.read_text().replace("0.7500   slack (MET)", "-0.7500   slack (MET)", 1))
    run, figures = read(work)
    assert run.returncode == 1
    assert "slack -0.7500 marked MET" in run.stderr


def times(tmp_path, name):
    script = tmp_path / "times.tcl"
    script.write_text(f"source {{{READER}}}\nputs [flow_reports::times {{{CASES / name}}}]\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


def test_times_add_user_and_system(tmp_path):
    run = times(tmp_path, "time.txt")
    assert run.returncode == 0, run.stderr
    wall, cpu = run.stdout.split()[1::2]
    assert float(wall) == 918.63
    assert float(cpu) == pytest.approx(1437.17)


def test_times_of_a_failed_run_fail(tmp_path):
    run = times(tmp_path, "time_failed.txt")
    assert run.returncode != 0
    assert "expected three times" in run.stderr


@pytest.mark.parametrize("change, message", [
    ({"FLOW_HOME": "/nonexistent"}, "FLOW_HOME does not name the stock flow"),
    ({"DRYNX_FLOW_CORES": "two"}, "DRYNX_FLOW_CORES is not a core count"),
])
def test_runner_refuses_a_bad_setup(tmp_path, change, message):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), **change}
    run = subprocess.run(["tclsh", str(ROOT / "flow" / "drynx_ctrl.tcl")], capture_output=True, text=True,
                         timeout=60, env=environment, cwd=ROOT)
    assert run.returncode == 1
    assert run.stdout == ""
    assert message in run.stderr
    assert not (tmp_path / "flow").exists()
