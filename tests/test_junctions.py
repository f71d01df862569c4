import subprocess

import pytest

from phetile.array import Array
from phetile.cells import input_pair

from conftest import ROOT

CONFIG = "signoff/double_tail_comparator.toml"

# vss is left out: Magic counts part of the shorted dummies' diffusion twice
COMPARED = [
    ("input_pair", "build/input_pair/input_pair.gds", ["dip", "din", "tail"]),
    ("array_min_nf3", "build/cases/array_min_nf3.gds", ["da", "db", "s"]),
    ("array_three", "build/cases/array_three.gds", ["da", "db", "dc", "s"]),
]


def junctions(path):
    """Junction area (um2) and perimeter (um) summed by net over the drain and source of every device."""
    sums = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0][0] not in "Xx":
                continue
            values = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                values[key.lower()] = float(value)
            drain, _, source = words[1:4]
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                total = sums.setdefault(net, [0.0, 0.0])
                total[0] += values[area]
                total[1] += values[perimeter]
    if not sums:
        raise ValueError(f"{path}: no devices")
    return sums


def instance(cell, name):
    return next(device for device in cell.devices if device.name == name)


# hand calculation, 0.75 um fingers

def test_unit_with_an_inner_drain():
    # A1 of DABBAD: source end 0.29 um, inner drain 0.28 um, source half of a shared 0.28 um region
    cell = Array("DABBAD/DBAABD", w=1500, l=600, nf=2).build()
    unit = instance(cell, "A1")
    assert unit.ad == 280 * 750
    assert unit.pd == 2 * 280 + 2 * 750
    assert unit.as_ == 290 * 750 + 140 * 750
    assert unit.ps == (2 * 290 + 750 + 750) + (2 * 140 + 750)


def test_dummy_island():
    # two end regions of 0.29 um with an outer edge and one gate edge each
    cell = input_pair.build()
    unit = instance(cell, "D1")
    # the pair's unit has two fingers of 2 um
    assert unit.pd == 2 * 280 + 2 * 2000
    assert unit.ps == 2 * (2 * 290 + 2000 + 2000)


def test_single_flipped_finger():
    # A1 of DABBAD with one 0.42 um finger is flipped to share its source with B1:
    # drain end 0.29 um with its outer edge, source half of a shared 0.28 um region
    cell = Array("DABBAD/DBAABD", w=420, l=350, nf=1).build()
    unit = instance(cell, "A1")
    assert unit.mirrored
    assert unit.ad == 290 * 420
    assert unit.pd == 2 * 290 + 420 + 420
    assert unit.as_ == 140 * 420
    assert unit.ps == 2 * 140 + 420


def test_netlist_writes_the_perimeters_in_um():
    line = next(line for line in input_pair.build().spice("pytest").splitlines() if line.startswith("XD1 "))
    assert "pd=4.56 ps=9.16" in line


# against signoff's extraction

@pytest.fixture(scope="module")
def extracted():
    cells = [cell for cell, _, _ in COMPARED]
    for command in (["make"] + [layout for _, layout, _ in COMPARED], ["signoff", "extract", CONFIG, *cells]):
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
    return {cell: junctions(ROOT / "build" / "extracted" / f"{cell}.spice") for cell in cells}


@pytest.mark.parametrize("cell, layout, nets", COMPARED, ids=[cell for cell, _, _ in COMPARED])
def test_junctions_match_the_extraction(extracted, cell, layout, nets):
    drawn = junctions(ROOT / layout.replace(".gds", ".spice"))
    for net in nets:
        assert drawn[net][0] == pytest.approx(extracted[cell][net][0], rel=0.01), (net, "area")
        assert drawn[net][1] == pytest.approx(extracted[cell][net][1], rel=0.01), (net, "perimeter")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        junctions(tmp_path / "none.spice")


@pytest.mark.parametrize("line", [
    "X1 d g s b model ad=0.1 as=0.1 pd=1",
    "X1 d g s b model ad=0.1 as=abc pd=1 ps=1",
    "X1 d g",
])
def test_garbled_netlist_fails(tmp_path, line):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt x d g s b\n" + line + "\n.ends\n")
    with pytest.raises((KeyError, ValueError)):
        junctions(path)


def test_netlist_without_devices_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt x d\n.ends\n")
    with pytest.raises(ValueError):
        junctions(path)
