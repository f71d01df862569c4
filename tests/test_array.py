import csv
import math
import re
from collections import Counter

import klayout.db as kdb
import pytest

from phetile import tech
from phetile.array import LATCHUP_REACH, Array
from phetile.cell import Cell
from phetile.pattern import PatternError
from phetile.primitives.mos import draw_unit
from phetile.cells import input_pair

STEP = 0.005
COLUMNS = ["device", "group", "row", "column", "x_um", "y_um", "w_um", "l_um", "nf", "mirrored"]
SHARED = ["DABBAD/DBAABD", "DABABD/DBABAD"]
SPLIT = ["DAABBD/DAABBD", "DBBAAD/DBBAAD"]


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    built = {}

    def compile_views(text, **options):
        key = (text, tuple(sorted(options.items())))
        if key not in built:
            folder = tmp_path_factory.mktemp("views")
            cell = Array(text, **options).build()
            built[key] = cell.write_views(str(folder), "pytest")
        return built[key]
    return compile_views


def read_record(base):
    """Notes from the netlist's header comments, and the record read as plain CSV."""
    with open(base + ".spice") as handle:
        header = []
        for line in handle:
            if not line.startswith("*"):
                break
            header.append(line[1:].strip())
    assert header[0].startswith("written by"), header
    with open(base + ".csv", newline="") as handle:
        reader = csv.DictReader(handle)
        units = list(reader)
    assert reader.fieldnames == COLUMNS
    return header[1:], units


def centroids(units):
    places = {}
    for unit in units:
        places.setdefault(unit["group"], []).append((float(unit["x_um"]), float(unit["y_um"])))
    return {group: (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))
            for group, points in places.items()}


def unit_count(text):
    return len(text.replace("/", ""))


# centroids in the record

@pytest.mark.parametrize("nf", [1, 2, 3])
@pytest.mark.parametrize("text", SHARED)
def test_record_centroids_coincide(views, text, nf):
    notes, units = read_record(views(text, nf=nf))
    a, b = centroids(units)["A"], centroids(units)["B"]
    assert math.dist(a, b) <= STEP, (a, b)
    assert any(note.startswith("common centroid") for note in notes), notes


@pytest.mark.parametrize("text", SPLIT)
def test_record_centroids_differ(views, text):
    notes, units = read_record(views(text))
    a, b = centroids(units)["A"], centroids(units)["B"]
    assert math.dist(a, b) > STEP, (a, b)
    assert (a[0] < b[0]) == text.startswith("DA")
    assert any("not share a centroid" in note for note in notes), notes
    assert not any(note.startswith("common centroid") for note in notes), notes


@pytest.mark.parametrize("nf", [1, 3])
def test_odd_fingers_keep_the_noted_centroid(views, nf):
    notes, units = read_record(views("DABBAD/DABBAD", nf=nf))
    assert any(note.startswith("common centroid") for note in notes)
    a, b = centroids(units)["A"], centroids(units)["B"]
    assert math.dist(a, b) <= STEP, (a, b)


@pytest.mark.parametrize("nf", [1, 3, 5])
def test_odd_fingers_keep_three_groups_on_one_centroid(views, nf):
    # taking the fewest flips alone draws these rows with an uneven column pitch
    notes, units = read_record(views("DABCCBAD/DCBAABCD", nf=nf, w=420 * nf, l=350))
    found = centroids(units)
    assert math.dist(found["A"], found["B"]) <= STEP, found
    assert math.dist(found["A"], found["C"]) <= STEP, found
    assert any(note.startswith("common centroid") for note in notes), notes


# record against the drawn gates

def drawn_gates(path):
    layout = kdb.Layout()
    layout.read(path)
    top = layout.top_cell()
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"])))
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
    gates = []
    for polygon in (poly & diff).each():
        box = polygon.bbox()
        gates.append(((box.left + box.right) / 2 * layout.dbu, (box.bottom + box.top) / 2 * layout.dbu))
    return gates


@pytest.mark.parametrize("text, options", [
    ("DABBAD/DBAABD", {}),
    ("DABBAD/DBAABD", {"nf": 1}),
    ("DABBAD/DBAABD", {"nf": 3}),
    ("DABABD/DBABAD", {}),
    ("DABABD/DBABAD", {"bare": True}),
    ("DAABBD/DAABBD", {}),
])
def test_record_matches_drawn_gates(views, text, options):
    base = views(text, **options)
    _, units = read_record(base)
    gates = drawn_gates(base + ".gds")
    assert len(gates) == sum(int(unit["nf"]) for unit in units)

    # nearest unit centre, and only if the gate lies across that unit's finger
    members = {index: [] for index in range(len(units))}
    stray = []
    for gate in gates:
        index = min(range(len(units)),
                    key=lambda i: math.dist(gate, (float(units[i]["x_um"]), float(units[i]["y_um"]))))
        unit = units[index]
        finger = float(unit["w_um"]) / int(unit["nf"])
        if abs(gate[1] - float(unit["y_um"])) <= finger / 2:
            members[index].append(gate)
        else:
            stray.append(gate)
    assert not stray

    for index, unit in enumerate(units):
        found = members[index]
        assert len(found) == int(unit["nf"]), unit["device"]
        x = sum(g[0] for g in found) / len(found)
        y = sum(g[1] for g in found) / len(found)
        assert abs(x - float(unit["x_um"])) <= STEP, unit["device"]
        assert abs(y - float(unit["y_um"])) <= STEP, unit["device"]


# netlist

def instances(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines if line[:1].upper() in ("X", "M")]


@pytest.mark.parametrize("text, options", [
    ("DABBAD/DBAABD", {}),
    ("DABABD/DBABAD", {"nf": 3}),
    ("DAABBD/DAABBD", {"nf": 1, "w": 840, "l": 350}),
])
def test_netlist_has_one_instance_a_unit(views, text, options):
    base = views(text, **options)
    with open(base + ".spice") as handle:
        netlist = handle.read()
    _, units = read_record(base)
    words = [line.split()[0].lower() for line in netlist.splitlines() if line.strip()]
    assert words.count(".subckt") == 1
    assert words.count(".ends") == 1
    assert "m=" not in netlist.lower()

    found = instances(netlist)
    assert len(found) == unit_count(text) == len(units)
    record = {unit["device"]: unit for unit in units}
    assert sorted(line[0][1:] for line in found) == sorted(record)
    for line in found:
        unit = record[line[0][1:]]
        values = dict(word.split("=", 1) for word in line if "=" in word)
        assert float(values["W"]) == pytest.approx(float(unit["w_um"]), abs=1e-6), line[0]
        assert float(values["L"]) == pytest.approx(float(unit["l_um"]), abs=1e-6), line[0]
        assert int(values["nf"]) == int(unit["nf"]), line[0]


# device look-up

@pytest.mark.parametrize("device", ["nokit", "nokit__nfet_01v8_lvt"])
def test_unknown_device_is_refused(device):
    with pytest.raises(tech.TechError, match=re.escape(device)):
        Array("DABBAD/DBAABD", device=device)


@pytest.mark.parametrize("device", ["nokit", "nokit__nfet_01v8_lvt"])
def test_unknown_device_through_the_cli(cli, tmp_path, device):
    out = tmp_path / "out"
    result = cli("DABBAD/DBAABD", "--out", str(out), "--device", device)
    assert result.returncode == 2
    assert device in result.stderr
    assert not out.exists() or not any(out.iterdir())


# size limits

DEVICES = ["nfet_01v8_lvt", "pfet_01v8_lvt"]


@pytest.mark.parametrize("device", DEVICES)
def test_length_at_the_floor_passes(device):
    Array("DABBAD/DBAABD", device=device, l=350).build()


@pytest.mark.parametrize("device", DEVICES)
def test_length_below_the_floor_names_l(device):
    with pytest.raises(tech.TechError, match=r"\bL\b"):
        Array("DABBAD/DBAABD", device=device, l=345)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("w, nf", [(420, 1), (840, 2)])
def test_finger_width_at_the_floor_passes(device, w, nf):
    Array("DABBAD/DBAABD", device=device, w=w, nf=nf).build()


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("w, nf", [(415, 1), (830, 2)])
def test_finger_width_below_the_floor_names_difftap_2(device, w, nf):
    with pytest.raises(tech.TechError, match=r"difftap\.2"):
        Array("DABBAD/DBAABD", device=device, w=w, nf=nf)


@pytest.mark.parametrize("w, l, rule", [(415, 350, r"difftap\.2"), (420, 345, r"\bL\b")])
def test_pmos_unit_below_the_floor_names_the_rule(w, l, rule):
    with pytest.raises(tech.TechError, match=rule):
        draw_unit(Cell("unit"), "pfet_01v8_lvt", w, l, 1, "d", "g", "s", "vdd", 0, 0, "P1")


def test_zero_fingers_is_a_tech_error():
    with pytest.raises(tech.TechError, match="nf"):
        Array("DABBAD/DBAABD", nf=0)


# upper bounds, held by the class wherever it is used, before anything is drawn

def test_finger_bound_is_twice_the_ring_reach():
    assert tech.MAX_W == 2 * LATCHUP_REACH


@pytest.mark.parametrize("sizes", [
    {"w": 2 * tech.MAX_W, "nf": 2},
    {"w": tech.MAX_W, "nf": 1},
    {"l": tech.MAX_L, "w": 420, "nf": 1},
    {"w": tech.MAX_NF * 420, "nf": tech.MAX_NF},
    {"w": tech.MAX_NF * 420, "nf": tech.MAX_NF, "l": tech.MAX_GATE_SPAN // tech.MAX_NF},
], ids=["W", "single finger W", "L", "nf", "gate span"])
def test_sizes_at_their_bounds_are_drawn(sizes):
    cell = Array("DABBAD/DBAABD", **sizes).build()
    assert len(cell.devices) == 12


@pytest.mark.parametrize("sizes, message", [
    ({"w": 2 * tech.MAX_W + 10, "nf": 2}, "W = 58.01 um is over the bound of 58 um for 2 fingers"),
    ({"w": tech.MAX_W + 5, "nf": 1}, "W = 29.005 um is over the bound of 29 um for 1 finger"),
    ({"w": 1e12}, "W = 1e+09 um is over the bound of 58 um"),
    ({"w": math.inf}, "W = inf um is over the bound of 58 um"),
    ({"w": -math.inf}, "W = -inf um is under the floor of 0.84 um"),
    ({"w": -1000}, "W = -1 um is under the floor of 0.84 um"),
    ({"w": math.nan}, "W = nan um is not a number; W for 2 fingers runs from 0.84 to 58 um"),
    ({"l": tech.MAX_L + 5}, "L = 20.005 um is over the bound of 20 um"),
    ({"l": math.inf}, "L = inf um is over the bound of 20 um"),
    ({"l": -math.inf}, "L = -inf um is under the floor of 0.35 um"),
    ({"l": -1000}, "L = -1 um is under the floor of 0.35 um"),
    ({"l": math.nan}, "L = nan um is not a number; L runs from 0.35 to 20 um"),
    ({"nf": tech.MAX_NF + 1, "w": 420 * (tech.MAX_NF + 1)}, "nf = 17 is over the bound of 16 fingers"),
    ({"nf": -1}, "nf = -1 is under the floor of 1 finger"),
    ({"nf": 2.5}, "nf = 2.5 is not a whole number of fingers; nf runs from 1 to 16"),
    ({"nf": 16, "w": 16 * 420, "l": 1255}, "nf = 16 with L = 1.255 um spans 20.08 um of gate, over the bound of 20 um a unit"),
    ({"nf": 2, "l": 10005}, "nf = 2 with L = 10.005 um spans 20.01 um of gate, over the bound of 20 um a unit"),
], ids=lambda value: "" if isinstance(value, str) else "-".join(f"{k}={v}" for k, v in value.items()))
def test_sizes_past_their_bounds_are_refused_before_drawing(monkeypatch, sizes, message):
    monkeypatch.setattr("phetile.array.draw_unit", lambda *args, **kwargs: pytest.fail("drawn"))
    with pytest.raises(tech.TechError) as error:
        Array("DABBAD/DBAABD", **sizes)
    assert str(error.value).startswith(message), error.value


def test_cells_hold_the_bounds():
    with pytest.raises(tech.TechError, match="over the bound of 20 um"):
        input_pair.array(l=tech.MAX_L + 5)


def test_huge_pattern_is_refused_unread():
    # twenty million units, refused by their count without parsing them
    with pytest.raises(PatternError, match="bound of 32 units a row"):
        Array("DAB" * 10 ** 7)
    with pytest.raises(PatternError, match="bound of 8 rows"):
        Array("/".join(["DAB"] * 10 ** 6))


# input pair

@pytest.fixture(scope="module")
def pair():
    return input_pair.build()


def test_input_pair_ports(pair):
    assert pair.ports == ["dip", "din", "inp", "inn", "tail", "vss"]
    subckt = next(line for line in pair.spice("pytest").splitlines() if line.startswith(".subckt"))
    assert subckt.split()[2:] == ["dip", "din", "inp", "inn", "tail", "vss"]


def test_input_pair_devices(pair):
    assert len(pair.devices) == 12
    assert Counter(device.group for device in pair.devices) == {"A": 4, "B": 4, "D": 4}


def test_input_pair_dummies_sit_on_vss(pair):
    dummies = [device for device in pair.devices if device.group == "D"]
    assert dummies
    for device in dummies:
        assert (device.drain, device.gate, device.source, device.body) == ("vss",) * 4, device.name
    for line in instances(pair.spice("pytest")):
        if line[0].startswith("XD"):
            assert line[1:5] == ["vss"] * 4, line[0]


# record and netlist header, as the command writes them

@pytest.mark.parametrize("text", SHARED + SPLIT)
def test_record_is_plain_csv_with_one_row_a_device(cli, tmp_path, text):
    result = cli(text, "--out", str(tmp_path), "--name", "case")
    assert result.returncode == 0, result.stderr
    with open(tmp_path / "case.csv", newline="") as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
    assert reader.fieldnames == COLUMNS
    netlist = (tmp_path / "case.spice").read_text()
    assert len(rows) == len(instances(netlist)) == unit_count(text)
    assert sorted("X" + row["device"] for row in rows) == sorted(line[0] for line in instances(netlist))


@pytest.mark.parametrize("text, verdict", [(text, "common centroid") for text in SHARED]
                         + [(text, "groups do not share a centroid") for text in SPLIT])
def test_netlist_header_names_pattern_and_verdict(cli, tmp_path, text, verdict):
    result = cli(text, "--out", str(tmp_path), "--name", "case")
    assert result.returncode == 0, result.stderr
    header = (tmp_path / "case.spice").read_text().split(".subckt")[0].splitlines()
    assert all(line.startswith("*") for line in header)
    assert f"* pattern {text}" in header
    assert sum(line.startswith(f"* {verdict}:") for line in header) == 1, header


def test_gate_on_another_groups_drain_keeps_its_track():
    # a current mirror: B's gate is A's diode-connected drain, which the row letter map renames away
    nets = {"A": {"source": "vss", "gate": "da"}, "B": {"source": "vss", "gate": "da"}}
    cell = Array("DABBAD/DBAABD", nets=nets).build()
    assert cell.ports == ["vss", "da", "db"]
    assert Counter(device.gate for device in cell.devices if device.group != "D") == {"da": 8}


def test_pmos_array_sits_in_an_n_tap_ring_on_vdd():
    array = Array("DABABD/DBABAD", device="pfet_01v8_lvt")
    cell = array.build()
    assert cell.ports[0] == "vdd"
    assert {device.body for device in cell.devices} == {"vdd"}
    dummies = [device for device in cell.devices if device.group == "D"]
    assert dummies and all({d.drain, d.gate, d.source} == {"vdd"} for d in dummies)
    layers = {box.layer for box in cell.boxes}
    assert {"nwell", "nsdm", "psdm", "tap"} <= layers

    # the ring's taps are n-taps, the units' implant is psdm, and the well holds both
    taps = [box for box in cell.boxes if box.layer == "tap"]
    well = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in cell.boxes if b.layer == "nwell"]).merged()
    nsdm = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in cell.boxes if b.layer == "nsdm"]).merged()
    for box in taps + [b for b in cell.boxes if b.layer == "diff"]:
        shape = kdb.Region(kdb.Box(box.x0, box.y0, box.x1, box.y1))
        assert (shape.sized(tech.RULES["difftap.8"]) - well).is_empty(), box
    for box in taps:
        assert (kdb.Region(kdb.Box(box.x0, box.y0, box.x1, box.y1)) - nsdm).is_empty(), box


def test_nmos_array_keeps_its_p_tap_ring_and_no_well():
    cell = Array("DABABD/DBABAD").build()
    assert cell.ports[0] == "vss"
    assert not [box for box in cell.boxes if box.layer == "nwell"]


def test_pmos_array_through_the_cli(cli, tmp_path):
    result = cli("DABBAD/DBAABD", "--device", "pfet_01v8_lvt", "--out", str(tmp_path), "--name", "parray")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "parray.spice").read_text()
    assert ".subckt parray vdd da db ga gb s" in text
    assert "sky130_fd_pr__pfet_01v8_lvt" in text and "nfet" not in text
    assert " m=" not in text


@pytest.mark.parametrize("spacing", [-5, 3])
def test_drain_spacing_off_the_grid_or_negative_fails(spacing):
    with pytest.raises(tech.TechError, match="drain spacing"):
        Array("DABABD/DBABAD", drain_spacing=spacing)


def test_drain_spacing_moves_only_the_drains_neighbours():
    plain = Array("DABABD/DBABAD").build()
    spaced = Array("DABABD/DBABAD", drain_spacing=500).build()
    assert spaced.bbox()[2] - plain.bbox()[2] > 0 and spaced.bbox()[3] - plain.bbox()[3] > 0
    assert [d.w for d in plain.devices] == [d.w for d in spaced.devices]


@pytest.mark.parametrize("pad", ["low", "high"])
def test_a_padded_strap_keeps_only_its_end_of_the_full_strap(pad):
    def drain_strap(pads):
        _, terminals, _ = draw_unit(Cell("unit"), "nfet_01v8_lvt", 2000, 350, 1, "d", "g", "s", "vss", 0, 0, "N1",
                                    pads=pads)
        (terminal,) = [terminal for terminal in terminals if terminal.net == "d"]
        return terminal.y0, terminal.y1

    full, padded = drain_strap(None), drain_strap({"drain": pad})
    assert padded[1] - padded[0] < (full[1] - full[0]) / 3
    assert padded[0] == full[0] if pad == "low" else padded[1] == full[1]


@pytest.mark.parametrize("pads", [{"drain": "middle"}, {"gate": "low"}])
def test_a_pad_of_another_role_or_end_is_refused(pads):
    with pytest.raises(tech.TechError, match="pads"):
        draw_unit(Cell("unit"), "nfet_01v8_lvt", 2000, 350, 1, "d", "g", "s", "vss", 0, 0, "N1", pads=pads)
