"""The long forms (`make test-long`): the CI test modules in tests/ hold the shared helpers and
fixtures these import; the long form runs with SHUNTPEAK_LONG=1 (block.Options, the long
benches)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests"))
os.environ["SHUNTPEAK_LONG"] = "1"
