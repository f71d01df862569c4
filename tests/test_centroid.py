import csv
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from phetile.array import Array
from phetile.cell import Cell
from phetile.cells import double_tail_comparator as comparator
from phetile.cells import input_pair
from phetile.checks import centroid
from phetile.pattern import DUMMY
from phetile.primitives.mos import draw_unit
from phetile.primitives.wire import port_label

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "centroid_layouts.csv"
PATCH = ROOT / "tests" / "faults" / "centroid_first_row.patch"

GATES = {"A": "inp", "B": "inn"}
PITCH = 2500
ROW_PITCH = 4000
WIDTH = 2000


def load_cases():
    with open(CASES, newline="") as handle:
        return list(csv.DictReader(handle))


def draw(folder, drawn, unit="", dx=0, dy=0, record_dx=0, record_dy=0, unit_w=WIDTH):
    """Loose units on a regular grid, one shifted, each gate labelled with its net; writes GDS and record."""
    cell = Cell("pair")
    rows = drawn.split("/")
    count = {}
    for r, row in enumerate(rows):
        for column, letter in enumerate(row):
            count[letter] = count.get(letter, 0) + 1
            name = f"{letter}{count[letter]}"
            gate = "vss" if letter == DUMMY else GATES.get(letter, f"g{letter.lower()}")
            x = column * PITCH + (dx if name == unit else 0)
            y = (len(rows) - 1 - r) * ROW_PITCH + (dy if name == unit else 0)
            width = unit_w if name == unit else WIDTH
            device, terminals, _ = draw_unit(cell, "nfet_01v8_lvt", width, 600, 2, f"d{r}{column}", gate,
                                             f"s{r}{column}", "vss", x, y, name)
            pin = next(terminal for terminal in terminals if terminal.kind == "gate")
            port_label(cell, "met1", gate, pin.x, (pin.y0 + pin.y1) // 2)
            if name == unit:
                device = replace(device, x=device.x + record_dx, y=device.y + record_dy)
            cell.devices.append(replace(device, name=name, group=letter, row=r, column=column))
    base = os.path.join(folder, "pair")
    cell.write_gds(base + ".gds")
    cell.write_record(base + ".csv")
    return base


@pytest.mark.parametrize("case", load_cases(), ids=lambda case: case["case"])
def test_drawn_case(tmp_path, case):
    base = draw(str(tmp_path), case["drawn"], case["unit"], int(case["dx_nm"]), int(case["dy_nm"]),
                int(case["record_dx_nm"]), int(case["record_dy_nm"]), int(case["unit_w_nm"]))
    result = centroid.check(base + ".gds", base + ".csv", case["expected"], GATES)
    if case["verdict"] == "pass":
        assert not result.failures, result.failures
    else:
        assert result.failures
        assert any(case["says"] in failure for failure in result.failures), result.failures

    # centroid of B less that of A, against the shift worked out for each case (gate-area weights)
    a, b = result.centroids["A"], result.centroids["B"]
    assert b[0] - a[0] == pytest.approx(float(case["centroid_dx_nm"]), abs=0.01)
    assert b[1] - a[1] == pytest.approx(float(case["centroid_dy_nm"]), abs=0.01)


def test_pattern_is_read_top_row_first(tmp_path):
    base = draw(str(tmp_path), "DABABD/DBABAD")
    result = centroid.check(base + ".gds", base + ".csv", "DABABD/DBABAD", GATES)
    assert result.pattern == "DABABD/DBABAD"
    (tmp_path / "flipped").mkdir()
    base = draw(str(tmp_path / "flipped"), "DBABAD/DABABD")
    result = centroid.check(base + ".gds", base + ".csv", "DABABD/DBABAD", GATES)
    assert result.pattern == "DBABAD/DABABD"
    assert any("is not the cell's" in failure for failure in result.failures)


@pytest.mark.parametrize("nf, w", [(1, 420), (3, 1260)])
def test_fingers_are_gates_alone(tmp_path, nf, w):
    # dummies carry gate, source and drain on one net, and must still give only their gate shapes
    cell = Array("DDABBADD/DDBAABDD", w=w, l=350, nf=nf).build()
    base = cell.write_views(str(tmp_path), "pytest")
    layout, top = centroid.read_layout(base + ".gds")
    units = centroid.extract_units(layout, top)
    assert len(units) == 16
    for unit in units:
        assert len(unit.fingers) == nf
        for finger in unit.fingers:
            assert (finger.width(), finger.height()) == (350, w // nf), (unit.gate, str(finger))
    result = centroid.check(base + ".gds", base + ".csv", "DDABBADD/DDBAABDD", {"A": "ga", "B": "gb"})
    assert result.failures == []


# inputs that cannot be read

@pytest.fixture
def good(tmp_path):
    return draw(str(tmp_path), "DABBAD")


def failures_of(base, gds=None, record=None):
    return centroid.check(gds or base + ".gds", record or base + ".csv", "DABBAD", GATES).failures


def test_good_case_passes(good):
    assert failures_of(good) == []


def test_missing_gds(good):
    failures = failures_of(good, gds=good + "_none.gds")
    assert failures and "no GDS" in failures[0]


def test_garbled_gds(good, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x05 not a stream " * 20)
    failures = failures_of(good, gds=str(garbled))
    assert failures and "cannot read" in failures[0]


def test_gds_without_devices(good, tmp_path):
    empty = Cell("pair")
    empty.add("met1", 0, 0, 1000, 1000)
    empty.write_gds(str(tmp_path / "empty.gds"))
    failures = failures_of(good, gds=str(tmp_path / "empty.gds"))
    assert failures and "no MOS device" in failures[0]


def test_missing_record(good):
    failures = failures_of(good, record=good + "_none.csv")
    assert failures and "no position record" in failures[0]


@pytest.mark.parametrize("damage, says", [
    (lambda text: text.replace("x_um", "x"), "lacks the columns x_um"),
    (lambda text: text.replace("A,0,1,", "A,0,one,"), "cannot be read"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("A1,")), "is drawn but not in"),
    (lambda text: text + "A9,A,0,9,30.000,0.000,1.500,0.600,2,0\n", "is not drawn"),
    (lambda text: text.replace("B1,B,", "B1,A,"), "record device B1 is group A"),
    (lambda text: text.split("\n")[0] + "\n", "lists no device"),
    (lambda text: "# pattern DABBAD\n" + text, "lacks the columns"),
])
def test_damaged_record(good, tmp_path, damage, says):
    text = Path(good + ".csv").read_text()
    damaged = tmp_path / "damaged.csv"
    damaged.write_text(damage(text))
    failures = failures_of(good, record=str(damaged))
    assert any(says in failure for failure in failures), failures


# the real input pair

def test_input_pair_passes(tmp_path):
    input_pair.build().write_views(str(tmp_path), "pytest")
    result = centroid.check_cell("input_pair", str(tmp_path))
    assert result.failures == []
    assert result.pattern == input_pair.PATTERN

    # both groups sit at the middle of columns 0 and 5 and of the two rows
    with open(tmp_path / "input_pair.csv", newline="") as handle:
        units = list(csv.DictReader(handle))
    x = {int(unit["column"]): float(unit["x_um"]) * 1000 for unit in units}
    y = {int(unit["row"]): float(unit["y_um"]) * 1000 for unit in units}
    for letter in "AB":
        assert result.centroids[letter][0] == pytest.approx((x[0] + x[5]) / 2, abs=0.5)
        assert result.centroids[letter][1] == pytest.approx((y[0] + y[1]) / 2, abs=0.5)


def test_the_comparators_pair_passes_among_its_other_devices(tmp_path):
    comparator.layout().write_views(str(tmp_path), "pytest")
    result = centroid.check_cell("double_tail_comparator", str(tmp_path))
    assert result.failures == [], result.failures
    assert result.pattern == input_pair.PATTERN
    assert any("units of other devices left out" in line for line in result.lines)


def test_the_comparator_fails_a_strict_check(tmp_path):
    # without pair_only every other device is a unit on no group of the pattern
    comparator.layout().write_views(str(tmp_path), "pytest")
    base = str(tmp_path / "double_tail_comparator")
    result = centroid.check(base + ".gds", base + ".csv", input_pair.PATTERN, GATES)
    assert any("which is no group of the pattern" in failure for failure in result.failures)


def test_unknown_cell_fails():
    result = centroid.check_cell("nokit_pair", "build")
    assert result.failures and "nokit_pair" in result.failures[0]


def test_command_exit_status(tmp_path):
    input_pair.build().write_views(str(tmp_path), "pytest")
    command = [sys.executable, "-m", "phetile.checks.centroid"]
    good = subprocess.run(command + ["input_pair", str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    assert good.returncode == 0, good.stdout + good.stderr
    assert "centroid check passed" in good.stdout
    missing = subprocess.run(command + ["input_pair", str(tmp_path / "none")], cwd=ROOT, capture_output=True,
                             text=True, timeout=120)
    assert missing.returncode == 1
    assert "no GDS" in missing.stdout


# the planted compiler fault

def test_patch_says_it_is_a_test_bug():
    first = PATCH.read_text().splitlines()[0]
    assert "deliberate test bug" in first.lower()


def test_planted_patch_moves_a_centroid_by_a_pitch(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "phetile", copy / "phetile", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True,
                             timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    out = tmp_path / "faulted"
    environment = dict(os.environ, PYTHONPATH=str(copy))
    built = subprocess.run([sys.executable, "-m", "phetile.cells.input_pair", str(out)], cwd=copy,
                           env=environment, capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stderr

    result = centroid.check_cell("input_pair", str(out))
    assert result.pattern == "DABABD/DABABD"
    assert any("centroids differ" in failure for failure in result.failures), result.failures

    clean = tmp_path / "clean"
    input_pair.build().write_views(str(clean), "pytest")
    with open(clean / "input_pair.csv", newline="") as handle:
        units = list(csv.DictReader(handle))
    x = sorted({float(unit["x_um"]) * 1000 for unit in units})
    pitch = min(b - a for a, b in zip(x, x[1:]))
    a, b = result.centroids["A"], result.centroids["B"]
    assert abs(b[0] - a[0]) >= pitch - 0.5


def test_make_target_fails_on_a_missing_cell():
    result = subprocess.run(["make", "-s", "check-layout", "PAIR_CELLS=nokit_pair"], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode != 0
    assert "nokit_pair: FAIL" in result.stdout
