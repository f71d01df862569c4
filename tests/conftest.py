import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MALFORMED = Path(__file__).parent / "cases" / "malformed_patterns.csv"


def pytest_generate_tests(metafunc):
    if "malformed" in metafunc.fixturenames:
        with open(MALFORMED, newline="") as handle:
            cases = list(csv.DictReader(handle))
        metafunc.parametrize("malformed", cases, ids=[case["case"] for case in cases])


@pytest.fixture
def cli():
    def run(*args):
        return subprocess.run([sys.executable, "-m", "phetile.array", *args], cwd=ROOT,
                              capture_output=True, text=True, timeout=60)
    return run
