import ast
import re
import subprocess

import pytest

from phetile import wiring

from conftest import ROOT

CONFIG = "signoff/double_tail_comparator.toml"
REPORT = ROOT / "runs" / "input_pair.md"


def netlist(tmp_path, lines):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b c\n" + "\n".join(lines) + "\n.ends cell\n")
    return path


def test_sums_count_each_capacitor_on_both_nets(tmp_path):
    path = netlist(tmp_path, ["Cw0 a b 1.5e-15", "Cw1 b a 0.5f", "Cw2 a c 2e-15"])
    pairs = wiring.couplings(path)
    assert pairs == {("a", "b"): pytest.approx(2.0), ("a", "c"): pytest.approx(2.0)}
    assert wiring.totals(pairs) == {"a": pytest.approx(4.0), "b": pytest.approx(2.0), "c": pytest.approx(2.0)}


@pytest.mark.parametrize("line", ["Cw0 a b", "Cw0 a b 1.5x", "Cw0 a b c 1e-15"])
def test_a_garbled_capacitor_fails(tmp_path, line):
    with pytest.raises(wiring.WiringError):
        wiring.couplings(netlist(tmp_path, [line]))


def test_a_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError):
        wiring.couplings(tmp_path / "none.spice")
    with pytest.raises(wiring.WiringError):
        wiring.couplings(netlist(tmp_path, ["X0 a b c model"]))


def test_a_net_without_capacitance_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="nokit"):
        wiring.table(netlist(tmp_path, ["Cw0 a b 1e-15"]), ["a", "nokit"])


def studies_imported(path):
    """The imports of a module of phetile that name phetile.studies or one of its modules."""
    found = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found += [item.name for item in node.names if item.name.split(".")[:2] == ["phetile", "studies"]]
        elif isinstance(node, ast.ImportFrom):
            parent = path.parent.relative_to(ROOT).parts
            base = list(parent[:len(parent) - node.level + 1]) if node.level else []
            module = base + (node.module.split(".") if node.module else [])
            if module[:2] == ["phetile", "studies"]:
                found.append(".".join(module))
            elif module == ["phetile"]:
                found += [f"phetile.{item.name}" for item in node.names if item.name == "studies"]
    return found


def test_no_check_imports_a_study():
    """The symmetry check sums its wiring with phetile.wiring, below the checks and the studies."""
    checks = sorted((ROOT / "phetile" / "checks").glob("*.py"))
    assert ROOT / "phetile" / "checks" / "symmetry.py" in checks
    assert {path.name: studies_imported(path) for path in checks} == {path.name: [] for path in checks}
    # a relative import of a study is seen: the layout report imports the sizing study
    assert studies_imported(ROOT / "phetile" / "studies" / "comparator_layout.py") == ["phetile.studies"]


def reported():
    """The last column of the input pair's table in runs/."""
    found = {}
    for line in REPORT.read_text().splitlines():
        match = re.match(r"\| `(\w+)` \|.*\| ([\d.]+) \|$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def test_the_reported_wiring_is_the_extraction():
    for command in (["make", "build/input_pair/input_pair.gds"], ["signoff", "extract", CONFIG, "input_pair"]):
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
    sums = wiring.totals(wiring.couplings(ROOT / "build" / "extracted" / "input_pair.spice"))
    figures = reported()
    assert set(figures) == {"dip", "din", "inp", "inn", "tail", "vss"}
    for net, value in figures.items():
        assert sums[net] == pytest.approx(value, rel=0.01), net
