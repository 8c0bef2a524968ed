"""Planted faults of the control logic, each of which the logic bench must fail."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
WORKERS = 3
COPIED = ("rtl", "model")
HEADER = "Deliberate test bug"

# mutant: the cases that must miss, which are the only ones its run simulates
MUTANTS = {
    "logic_track_no_count": ("harmonic_track",),
    "logic_lock_no_count": ("harmonic_lock",),
    "logic_polarity_rule_halved": ("lock_2g4",),
    "logic_no_ignore_window": ("lock_2g4",),
    "logic_enable_no_reset": ("reset",),
    "logic_watchdog_synchronous": ("reference_stops",),
    "logic_bias_short": ("lock_2g4",),
    "logic_coarse_flag_no_reset": ("reset",),
    "logic_cal_no_coarse": ("lock_slow",),
    "logic_cal_no_bisection": ("lock_2g4",),
    "logic_cal_no_final_check": ("hop_in_cal",),
    "logic_cal_restart_forever": ("second_state",),
    "logic_acq_exact_count": ("acq_counts",),
    "logic_acq_no_hold": ("acq_slow_pole",),
    "logic_other_state_taken": ("wrap_in_track",),
    "logic_lock_polarity_ignored": ("wrap_in_lock", "polarity_change_in_lock"),
    "logic_polarity_one_slot": ("polarity_slots",),
    "logic_cal_restarts_kept": ("reenable_after_fail",),
}

# mutants that the bench passes, kept as listed misses
MISSES = {}


def copy_project(where):
    for name in COPIED:
        shutil.copytree(ROOT / name, where / name, ignore=shutil.ignore_patterns("__pycache__", "runs", "*.pyc"))


def apply(patch, where):
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(patch)], cwd=where,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"offset|fuzz|reject", output, re.IGNORECASE):
        raise AssertionError(f"{patch.name} does not apply cleanly: {output.strip()}")


def figures(text):
    found = {}
    for name in ("failures", "reset_unknowns", "cal_fail_flagged"):
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if match is not None and not match.group(1).isdigit():
            raise AssertionError(f"the bench printed {name} = {match.group(1)}, not a count")
        if match is None and name == "failures":
            raise AssertionError("the bench printed no failures")
        found[name] = None if match is None else int(match.group(1))
    found["missed"] = re.findall(r"^case (\w+): miss", text, re.MULTILINE)
    found["passed"] = re.findall(r"^case (\w+): pass", text, re.MULTILINE)
    return found


def run_mutant(name, top):
    where = top / name
    copy_project(where)
    apply(FAULTS / f"{name}.patch", where)
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "PYTHONPATH")}
    environment["PYTHONDONTWRITEBYTECODE"] = "1"
    cases = [argument for case in MUTANTS[name] for argument in ("--case", case)]
    result = subprocess.run([sys.executable, "-B", "-m", "rtl.tb.run", *cases], cwd=where, env=environment,
                            capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise AssertionError(f"the bench could not run on {name} (exit {result.returncode}): "
                             f"{result.stderr.strip()[-2000:]}")
    return figures(result.stdout), result.stdout


@pytest.fixture(scope="module")
def mutant_runs(tmp_path_factory):
    top = tmp_path_factory.mktemp("logic_faults")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_mutant, name, top) for name in MUTANTS}
    return {name: future for name, future in futures.items()}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_patch_applies_cleanly(name, tmp_path):
    patch = FAULTS / f"{name}.patch"
    assert patch.read_text().startswith(HEADER)
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl", ignore=shutil.ignore_patterns("__pycache__"))
    before = (tmp_path / "rtl" / "drynx_ctrl.sv").read_text()
    apply(patch, tmp_path)
    assert (tmp_path / "rtl" / "drynx_ctrl.sv").read_text() != before


def test_garbled_patch_is_refused(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl", ignore=shutil.ignore_patterns("__pycache__"))
    patch = tmp_path / "garbled.patch"
    text = (FAULTS / "logic_polarity_rule_halved.patch").read_text()
    patch.write_text(text.replace("POLARITY_STABLE = 256", "POLARITY_STABLE = 255"))
    with pytest.raises(AssertionError, match="does not apply cleanly"):
        apply(patch, tmp_path)


def test_every_patch_is_listed():
    assert sorted(path.stem for path in FAULTS.glob("logic_*.patch")) == sorted(MUTANTS)


def test_figures_refuse_a_missing_line():
    assert figures("failures = 2\ncal_fail_flagged = 1\nreset_unknowns = 0\ncase reset: miss\ncase lock_2g4: pass (3 checks)\n") == {
        "failures": 2, "reset_unknowns": 0, "cal_fail_flagged": 1, "missed": ["reset"], "passed": ["lock_2g4"]}
    assert figures("failures = 1\ncase hop_in_cal: miss, no result (the case did not finish)\n")["missed"] == ["hop_in_cal"]
    with pytest.raises(AssertionError, match="failures"):
        figures("cal_fail_flagged = 1\nreset_unknowns = 0\n")
    with pytest.raises(AssertionError, match="failures"):
        figures("failures = none\ncal_fail_flagged = 1\nreset_unknowns = 0\n")
    with pytest.raises(AssertionError, match="reset_unknowns"):
        figures("failures = 0\nreset_unknowns = x\n")


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=False, reason=MISSES[name])) if name in MISSES else name
    for name in sorted(MUTANTS)
])
def test_bench_fails_the_mutant(name, mutant_runs):
    found, output = mutant_runs[name].result()
    assert found["failures"] > 0 or (found["reset_unknowns"] or 0) > 0, output
    assert set(MUTANTS[name]) <= set(found["missed"]), output
