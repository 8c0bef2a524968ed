"""CAL's search in the logic against the model's, on the decision maps of the logic bench's cal_maps case."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_logic_ends_each_map_as_the_model_does(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    environment.update(SIGNOFF_DIR=str(tmp_path), PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, "-B", "-m", "rtl.tb.run", "--case", "cal_maps"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert re.search(r"^case cal_maps: pass \(14 checks\)$", output, re.MULTILINE), output
    assert re.search(r"^failures = 0$", output, re.MULTILINE), output
