import csv
import shutil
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


def patched_copy(folder, patch=None):
    """A copy of the package with one of tests/faults applied, as signoff applies it."""
    copy = folder / "copy"
    shutil.copytree(ROOT / "phetile", copy / "phetile", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
    return copy


def run_in(copy, code):
    """Python code run in a patched copy; returns its standard output."""
    result = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, '.'); " + code],
                            cwd=copy, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout
