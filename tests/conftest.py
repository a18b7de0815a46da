"""pytest set-up"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Import the model package without PYTHONPATH
sys.path.insert(0, str(ROOT / "model"))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"
