"""pytest set-up"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Keep numpy's BLAS on one core
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

# Import the model package without PYTHONPATH
sys.path.insert(0, str(ROOT / "model"))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def raw_cases(tmp_path_factory):
    """The read_raw cases, made by ngspice from tests/cases/signals.spice for this session."""
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    import make_cases

    folder = tmp_path_factory.mktemp("raw_cases")
    make_cases.make(folder)
    return folder
