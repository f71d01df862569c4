import csv
import shlex
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from phetile import tech
from phetile.array import LATCHUP_REACH, Array, check_latchup, gap_bridges, ring_distance
from phetile.cell import Box

from conftest import ROOT

SIZE_CASES = ROOT / "tests" / "cases" / "array_sizes.tsv"
CONFIG = ROOT / "signoff" / "double_tail_comparator.toml"


def size_cases():
    with open(SIZE_CASES, newline="") as handle:
        return list(csv.DictReader(handle, delimiter="\t"))


def case_cells():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return {cell["name"]: cell for cell in config["cell"] if cell.get("layout", "").startswith("build/cases/")}


def make_commands():
    result = subprocess.run(["make", "-n", "-B", "views"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    commands = {}
    for line in result.stdout.splitlines():
        words = shlex.split(line)
        if words[1:3] == ["-m", "phetile.array"]:
            name = words[words.index("--name") + 1]
            assert name not in commands, name
            commands[name] = words[3:]
    return commands


def layer_region(path, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    # a region read from an iterator follows its layout, so a flat copy is returned
    return kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))).merged()


# the case list, the Makefile and the sign-off configuration

def test_every_case_is_a_signoff_cell():
    cases = size_cases()
    names = [case["name"] for case in cases]
    assert len(set(names)) == len(names)
    cells = case_cells()
    assert sorted(cells) == sorted(names)
    for name in names:
        assert cells[name]["layout"] == f"build/cases/{name}.gds"
        assert cells[name]["schematic"] == f"build/cases/{name}.spice"


def test_no_case_is_bare():
    for case in size_cases():
        assert "--bare" not in case["options"], case["name"]


def test_make_draws_each_case_from_its_row():
    commands = make_commands()
    assert sorted(commands) == sorted(case["name"] for case in size_cases())
    for case in size_cases():
        expected = [case["pattern"]]
        for option, column in (("--nf", "nf"), ("--w", "w_um"), ("--l", "l_um")):
            if case[column] != "-":
                expected += [option, case[column]]
        if case["options"] != "-":
            expected += shlex.split(case["options"])
        expected += ["--out", "build/cases", "--name", case["name"]]
        assert commands[case["name"]] == expected, case["name"]


@pytest.fixture(scope="module")
def drawn_cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    commands = make_commands()
    for name, words in commands.items():
        words = list(words)
        words[words.index("--out") + 1] = str(folder)
        result = subprocess.run([sys.executable, "-m", "phetile.array", *words], cwd=ROOT,
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, (name, result.stderr)
    return folder


def test_signoff_ports_are_the_cases_ports(drawn_cases):
    for name, cell in case_cells().items():
        with open(drawn_cases / f"{name}.spice") as handle:
            subckt = next(line for line in handle if line.startswith(".subckt"))
        assert subckt.split()[2:] == cell["ports"].split(), name


def test_cases_carry_their_ring(drawn_cases):
    # array_dabbad is drawn with the command's defaults
    for case in size_cases():
        assert not layer_region(drawn_cases / f"{case['name']}.gds", "tap").is_empty(), case["name"]


# npc of neighbouring gate contacts

def npc(x0, x1):
    return Box("npc", x0, 100, x1, 470)


def test_gap_just_under_npc_2_is_bridged():
    assert gap_bridges([npc(0, 370), npc(635, 1005)], 270) == [(370, 100, 635, 470)]


@pytest.mark.parametrize("gap", [270, 0, -20])
def test_gap_of_npc_2_or_none_is_left(gap):
    assert gap_bridges([npc(0, 370), npc(370 + gap, 740 + gap)], 270) == []


def test_bridges_do_not_depend_on_order():
    boxes = [npc(0, 370), npc(635, 1005), npc(1270, 1640)]
    assert gap_bridges(boxes, 270) == gap_bridges(list(reversed(boxes)), 270)
    assert len(gap_bridges(boxes, 270)) == 2


def test_single_short_fingers_get_bridged():
    cell = Array("DABBAD/DBAABD", w=420, l=350, nf=1).build()
    contacts = [box for box in cell.boxes if box.layer == "npc" and box.x1 - box.x0 == 370]
    bridges = [box for box in cell.boxes if box.layer == "npc" and box.x1 - box.x0 < tech.RULES["npc.2"]]
    assert len(contacts) == 12
    assert bridges


# reach of the ring (LU.2)

HOLE = (0, 0, 40000, 40000)


@pytest.mark.parametrize("box, distance", [
    ((1000, 10000, 2000, 30000), 2000),       # near the left side
    ((38000, 10000, 39000, 30000), 2000),     # near the right side
    ((10000, 1000, 30000, 3000), 3000),       # near the bottom
    ((10000, 36000, 30000, 39500), 4000),     # near the top
    ((15000, 15000, 25000, 25000), 20000),    # over the centre
])
def test_ring_distance_takes_the_nearest_side(box, distance):
    assert ring_distance(box, HOLE) == distance


def test_latchup_takes_the_farthest_box_in_either_order():
    near = (1000, 1000, 2000, 2000)
    far = (LATCHUP_REACH, 20000, LATCHUP_REACH + 5, 20010)
    for order in ([near, far], [far, near]):
        with pytest.raises(tech.TechError, match=r"LU\.2"):
            check_latchup(order, HOLE)


def test_latchup_at_the_reach_passes():
    check_latchup([(LATCHUP_REACH - 5, 20000, LATCHUP_REACH, 20005)], HOLE)


def test_latchup_just_past_the_reach_fails():
    with pytest.raises(tech.TechError, match=r"LU\.2"):
        check_latchup([(LATCHUP_REACH, 20000, LATCHUP_REACH + 5, 20005)], HOLE)


LARGE = ["DABBAD/DBAABD/DABBAD/DBAABD", "--nf", "8", "--l", "0.35"]


def test_large_array_is_refused_naming_lu_2(cli, tmp_path):
    # 28 um units put the middle rows 14.55 um inside the ring
    out = tmp_path / "out"
    result = cli(*LARGE, "--w", "28", "--out", str(out))
    assert result.returncode == 2
    assert "LU.2" in result.stderr
    assert not out.exists() or not any(out.iterdir())


def test_large_pmos_array_is_refused_naming_lu_3(cli, tmp_path):
    out = tmp_path / "out"
    result = cli(*LARGE, "--w", "28", "--device", "pfet_01v8_lvt", "--out", str(out))
    assert result.returncode == 2
    assert "LU.3" in result.stderr and "n-tap" in result.stderr
    assert not out.exists() or not any(out.iterdir())


def test_large_array_inside_the_reach_is_drawn(cli, tmp_path):
    # 27.2 um units: 14.35 um
    result = cli(*LARGE, "--w", "27.2", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr


def test_channel_is_left_out_of_the_reach(cli, tmp_path):
    # 9 um gates: the sources and drains lie 13.46 um inside the ring, the middle of the channels 17.64 um
    result = cli("ABA/BAB", "--nf", "1", "--l", "9", "--w", "28", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr


def test_bare_array_is_not_held_to_the_ring_reach(cli, tmp_path):
    result = cli(*LARGE, "--w", "28", "--bare", "--out", str(tmp_path), "--name", "bare")
    assert result.returncode == 0, result.stderr
    assert layer_region(tmp_path / "bare.gds", "tap").is_empty()
    header = (tmp_path / "bare.spice").read_text().split(".subckt")[0]
    assert "bare array without taps" in header


def test_bare_option_says_what_it_leaves_out(cli):
    result = cli("--help")
    text = " ".join(result.stdout.split())
    assert "--bare" in text
    assert "fails DRC (LU.2 or LU.3) and LVS on its own" in text


def test_removed_ring_option_is_named(cli, tmp_path):
    out = tmp_path / "out"
    result = cli("DABBAD/DBAABD", "--ring", "--out", str(out))
    assert result.returncode == 2
    assert "unrecognized option --ring" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("nf, l", [(1, 350), (3, 600), (2, 9000)])
def test_reach_is_measured_on_the_drawn_sources_and_drains(monkeypatch, tmp_path, nf, l):
    measured = []
    monkeypatch.setattr("phetile.array.check_latchup", lambda diffusion, hole, kind: measured.extend(diffusion))
    cell = Array("DABBAD/DBAABD", w=840 * nf, l=l, nf=nf).build()
    base = cell.write_views(str(tmp_path), "pytest")
    regions = layer_region(base + ".gds", "diff") - layer_region(base + ".gds", "poly")
    drawn = sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in regions.each()))
    # regions shared by two units are measured as two halves
    merged = kdb.Region([kdb.Box(*box) for box in measured]).merged()
    assert sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in merged.each())) == drawn
