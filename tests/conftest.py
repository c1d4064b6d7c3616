# ==============================================================================
# conftest.py            shared fixtures of the tool tests
# ==============================================================================
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def outside_signoff(monkeypatch):
    """An environment without the variables that signoff sets for a run."""
    for name in list(os.environ):
        if name.startswith("SIGNOFF_") or name == "SPICE_USERINIT_DIR":
            monkeypatch.delenv(name)
