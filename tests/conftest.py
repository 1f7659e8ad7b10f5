"""Shared test fixtures"""

import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "sg13g2_dldo.toml"
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def spec_text():
    return SPEC.read_text()


@pytest.fixture
def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
