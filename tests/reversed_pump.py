"""The loop bench's session at tt on a copy of the project with the pump's tracking inputs swapped."""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "loop_pump_reversed.patch"
COPIED = ("blocks", "benches", "model", "signoff")
REASON = "vc1 stepped the decisions' way"


def verdict(output):
    """(caught, reasons): caught when the session is not locked and vc1's reason is among its reasons."""
    match = re.search(r"^locked = (\d+)$", output, re.MULTILINE)
    if match is None:
        raise ValueError("the loop bench printed no locked")
    reasons = re.findall(r"^not locked: (.*)$", output, re.MULTILINE)
    return int(match.group(1)) == 0 and any(REASON in reason for reason in reasons), reasons


def main():
    with tempfile.TemporaryDirectory(prefix="reversed_pump_") as top:
        where = Path(top)
        for name in COPIED:
            shutil.copytree(ROOT / name, where / name, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        applied = subprocess.run(["patch", "-p1", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(PATCH)], cwd=where,
                                 capture_output=True, text=True)
        if applied.returncode != 0 or re.search(r"offset|fuzz|reject", applied.stdout + applied.stderr, re.I):
            print(f"reversed pump: the patch does not apply cleanly: {applied.stdout}{applied.stderr}")
            return 2
        run = subprocess.run([sys.executable, "-B", "-m", "benches.loop", "--corner", "tt", "--folder", str(where / "runs")],
                             cwd=where, capture_output=True, text=True)
        print(run.stdout)
        if run.returncode != 0:
            print(f"reversed pump: the loop bench failed on the copy (exit {run.returncode}): {run.stderr[-2000:]}")
            return 2
    caught, reasons = verdict(run.stdout)
    print(f"reversed_pump_caught = {int(caught)}")
    for reason in reasons:
        print(f"reason: {reason}")
    return 0 if caught else 1


if __name__ == "__main__":
    sys.exit(main())
