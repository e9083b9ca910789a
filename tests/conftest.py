# ============================================================================
# conftest.py  Puts the test helpers and flow reader on the path
# ============================================================================

import sys
from pathlib import Path

TESTS = Path(__file__).resolve().parent

sys.path.insert(0, str(TESTS))
sys.path.insert(0, str(TESTS.parent / "flow"))
