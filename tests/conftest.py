import sys
from pathlib import Path

# the project root, so that benches imports from any working directory
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
