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
