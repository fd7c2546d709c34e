# ----------------------------------------------------------------------------
# conftest.py    shared paths for the measurement tests
# ----------------------------------------------------------------------------
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
