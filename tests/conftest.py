"""Shared test inputs"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_cases  # noqa: E402


@pytest.fixture(scope="session")
def raw_cases(tmp_path_factory):
    """Write the synthetic raw files once a session, since waveforms are not committed."""
    folder = tmp_path_factory.mktemp("raw_cases")
    make_cases.write_cases(folder)
    return folder
