import re

import pytest


def assert_refused(result, out, row=None, column=None):
    assert result.returncode == 2, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    if row:
        assert re.search(rf"\brow {row}\b", lines[0]), lines[0]
    if column:
        assert re.search(rf"\bcolumn {column}\b", lines[0]), lines[0]
    assert not out.exists() or not any(out.iterdir())


def test_malformed_pattern(cli, tmp_path, malformed):
    # the command takes its groups from the pattern, so a stray letter is refused for its count instead
    out = tmp_path / "out"
    result = cli(malformed["pattern"], "--out", str(out))
    if malformed["groups"]:
        assert_refused(result, out)
        return
    assert_refused(result, out, malformed["row"], malformed["column"])


def test_pattern_starting_with_a_dash(cli, tmp_path):
    out = tmp_path / "out"
    result = cli("-DABBAD/DBAABD", "--out", str(out))
    assert_refused(result, out, 1, 1)


@pytest.mark.parametrize("size", [["--l", "0.345"], ["--w", "0.83", "--nf", "2"], ["--w", "0.415", "--nf", "1"]],
                         ids=["L", "finger W", "single finger W"])
def test_size_below_the_floor(cli, tmp_path, size):
    out = tmp_path / "out"
    assert_refused(cli("DABBAD/DBAABD", "--out", str(out), *size), out)


def test_zero_fingers(cli, tmp_path):
    out = tmp_path / "out"
    assert_refused(cli("DABBAD/DBAABD", "--out", str(out), "--nf", "0"), out)


@pytest.mark.parametrize("size", [["--l", "0.348"], ["--w", "abc"]], ids=["off grid", "garbled"])
def test_size_that_cannot_be_drawn(cli, tmp_path, size):
    out = tmp_path / "out"
    assert_refused(cli("DABBAD/DBAABD", "--out", str(out), *size), out)


def test_good_pattern_writes_three_views(cli, tmp_path):
    out = tmp_path / "out"
    result = cli("DABBAD/DBAABD", "--out", str(out), "--name", "dabbad")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == ["dabbad.csv", "dabbad.gds", "dabbad.spice"]
    assert all(path.stat().st_size for path in out.iterdir())


# bounds of the sizes, held before anything is drawn

def assert_names(result, out, option, value, bound):
    """Refused in one line that names the option, the value as typed and the bound."""
    assert_refused(result, out)
    line = result.stderr.strip()
    assert line.startswith("error: "), line
    assert f"{option} {value} " in line, line
    assert bound in line, line


@pytest.mark.parametrize("size, option, value, bound", [
    (["--w", "58.005", "--nf", "2"], "--w", "58.005", "bound of 58 um for 2 fingers"),
    (["--w", "29.005", "--nf", "1"], "--w", "29.005", "bound of 29 um for 1 finger"),
    (["--w", "1e9"], "--w", "1e9", "bound of 58 um"),
    (["--l", "20.005"], "--l", "20.005", "bound of 20 um"),
    (["--l", "100000"], "--l", "100000", "bound of 20 um"),
    (["--nf", "17", "--w", "17"], "--nf", "17", "bound of 16 fingers"),
    (["--nf", "100000", "--w", "42000"], "--nf", "100000", "bound of 16 fingers"),
    (["--nf", "16", "--w", "8", "--l", "1.255"], "--nf", "16", "bound of 20 um a unit (nf times L)"),
    (["--nf", "2", "--l", "10.005"], "--l", "10.005", "bound of 20 um a unit (nf times L)"),
], ids=["W", "single finger W", "W of the issue", "L", "L of the issue", "nf", "nf of the issue",
        "gate span of many fingers", "gate span of long fingers"])
def test_size_just_past_its_bound(cli, tmp_path, size, option, value, bound):
    out = tmp_path / "out"
    assert_names(cli("DABBAD/DBAABD", "--out", str(out), *size), out, option, value, bound)


@pytest.mark.parametrize("option, value, bound", [
    ("--w", "nan", "W for 2 fingers runs from 0.84 to 58 um"),
    ("--w", "inf", "bound of 58 um"),
    ("--w", "-inf", "floor of 0.84 um"),
    ("--w", "-1", "floor of 0.84 um"),
    ("--l", "nan", "L runs from 0.35 to 20 um"),
    ("--l", "inf", "bound of 20 um"),
    ("--l", "-inf", "floor of 0.35 um"),
    ("--l", "-1", "floor of 0.35 um"),
])
def test_size_that_is_no_length(cli, tmp_path, option, value, bound):
    out = tmp_path / "out"
    result = cli("DABBAD/DBAABD", "--out", str(out), option, value)
    assert_names(result, out, option, value, bound)
    # the value is the one given, not a figure a finger, and Python's own words do not reach the user
    assert "-0.5" not in result.stderr and "cannot convert" not in result.stderr


@pytest.mark.parametrize("value, bound", [("0", "floor of 1 finger"), ("-1", "floor of 1 finger"),
                                          ("two", "from 1 to 16"), ("2.5", "from 1 to 16")])
def test_finger_count_out_of_bounds(cli, tmp_path, value, bound):
    out = tmp_path / "out"
    assert_names(cli("DABBAD/DBAABD", "--out", str(out), "--nf", value), out, "--nf", value, bound)


@pytest.mark.parametrize("option, bound", [("--w", "0.84 to 58 um"), ("--l", "0.35 to 20 um")])
def test_size_that_is_no_number(cli, tmp_path, option, bound):
    out = tmp_path / "out"
    assert_names(cli("DABBAD/DBAABD", "--out", str(out), option, "abc"), out, option, "abc", bound)


ROWS_8 = "/".join(["DABBAD", "DBAABD"] * 4)
COLUMNS_32 = "D" + "AB" * 15 + "D" + "/" + "D" + "BA" * 15 + "D"


@pytest.mark.parametrize("arguments", [
    ["DABBAD/DBAABD", "--w", "58", "--nf", "2"],
    ["DABBAD/DBAABD", "--w", "29", "--nf", "1"],
    ["DABBAD/DBAABD", "--l", "20", "--nf", "1", "--w", "0.42"],
    ["DABBAD/DBAABD", "--w", "16", "--nf", "16"],
    ["DABBAD/DBAABD", "--w", "8", "--nf", "16", "--l", "1.25"],
    [ROWS_8],
    [COLUMNS_32],
], ids=["W", "single finger W", "L", "nf", "gate span", "rows", "columns"])
def test_size_at_its_bound_is_drawn(cli, tmp_path, arguments):
    result = cli(*arguments, "--out", str(tmp_path), "--name", "bound")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bound.csv", "bound.gds", "bound.spice"]


@pytest.mark.parametrize("pattern, row, bound", [
    (ROWS_8 + "/DABBAD", None, "bound of 8 rows"),
    ("D" + "AB" * 16 + "/" + "D" + "BA" * 16, 1, "bound of 32 units a row"),
    ("DABBAD/" + "D" + "AB" * 16, 2, "bound of 32 units a row"),
], ids=["rows", "columns", "columns of row 2"])
def test_pattern_past_its_bound(cli, tmp_path, pattern, row, bound):
    out = tmp_path / "out"
    result = cli(pattern, "--out", str(out))
    assert_refused(result, out, row)
    assert bound in result.stderr
