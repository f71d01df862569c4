import subprocess
import sys
from collections import Counter
from dataclasses import replace

import klayout.db as kdb
import pytest

from phetile import rows, tech
from phetile.cell import Cell
from phetile.cells import comparator_clock, comparator_core, double_tail_comparator
from phetile.primitives.guard_ring import ntap_ring
from phetile.primitives.tap import ntap
from phetile.rows import JOIN, Placement, RowCell, mirror_pair, unit_width

from conftest import ROOT

CELLS = {"comparator_core": comparator_core, "comparator_clock": comparator_clock}
DEVICE_LAYERS = ("diff", "tap", "poly", "licon", "npc", "li", "mcon", "nsdm", "psdm", "lvtn", "nwell")


@pytest.fixture(scope="module")
def built():
    return {name: module.build() for name, module in CELLS.items()}


def region(cell, layer, flip=False):
    boxes = [box.flipped(flip, False) for box in cell.boxes if box.layer == layer]
    return kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in boxes]).merged()


def same(first, second):
    return (first ^ second).is_empty()


# the sizing study's devices

def test_each_cell_carries_the_schematic_devices(built):
    schematic = {device.name: device for device in double_tail_comparator.direct(double_tail_comparator.Sizes())}
    for name, cell in built.items():
        for device in cell.devices:
            study = schematic[device.name]
            for field in ("kind", "w", "l", "nf", "drain", "gate", "source", "body", "ad", "as_", "pd", "ps"):
                assert getattr(device, field) == getattr(study, field), (name, device.name, field)


def test_every_schematic_device_outside_the_input_pair_is_drawn_once(built):
    drawn = Counter(device.name for cell in built.values() for device in cell.devices)
    assert set(drawn.values()) == {1}
    sizes = double_tail_comparator.Sizes()
    schematic = {device.name for device in double_tail_comparator.direct(sizes)}
    pair = {device.name for device in double_tail_comparator.pair_devices(sizes.pair, double_tail_comparator.NMOS)}
    assert set(drawn) == schematic - pair


def test_netlists_have_one_instance_a_unit_and_no_m(built):
    for name, cell in built.items():
        text = cell.spice("pytest")
        instances = [line for line in text.splitlines() if line.startswith("X")]
        assert len(instances) == len(cell.devices), name
        assert " m=" not in text.lower() and "\tm=" not in text.lower(), name


# symmetry

@pytest.mark.parametrize("name", sorted(CELLS))
def test_device_layers_are_mirror_images_about_the_axis(built, name):
    cell = built[name]
    for layer in DEVICE_LAYERS:
        assert same(region(cell, layer), region(cell, layer, flip=True)), (name, layer)


def test_mirror_devices_sit_at_mirrored_places_on_mirrored_nets(built):
    image = comparator_core.NETS
    devices = built["comparator_core"].devices
    for device in devices:
        if device.x == 0:
            continue
        partner = [other for other in devices if (other.x, other.y) == (-device.x, device.y)]
        assert len(partner) == 1, device.name
        for role in ("drain", "gate", "source"):
            assert getattr(partner[0], role) == image.get(getattr(device, role), getattr(device, role))


def test_the_cores_drain_and_clock_joins_are_mirror_images(built):
    core = double_tail_comparator.core_row(double_tail_comparator.Sizes())
    core.build()
    for first, second in (("dip", "din"), ("clk", "clk")):
        assert sorted(core.exit_x[first]) == sorted(-x for x in core.exit_x[second])


# row cell errors

def nmos(name, drain="d", gate="g", source="vss"):
    return double_tail_comparator.device(name, "nfet_01v8_lvt", double_tail_comparator.Unit(420), drain, gate, source)


def pmos(name, drain="d", gate="g", source="vdd"):
    return double_tail_comparator.device(name, "pfet_01v8_lvt", double_tail_comparator.Unit(420), drain, gate, source)


def test_units_at_difftap_3_apart_pass():
    width = unit_width(nmos("A"))
    placements = [Placement(nmos("A"), 0), Placement(nmos("B", drain="e"), width + tech.RULES["difftap.3"])]
    RowCell("pair", ["d", "e", "g", "vss"], placements).build()


def test_units_closer_than_difftap_3_fail_in_either_order():
    width = unit_width(nmos("A"))
    placements = [Placement(nmos("A"), 0), Placement(nmos("B", drain="e"), width + tech.RULES["difftap.3"] - 5)]
    for order in (placements, placements[::-1]):
        with pytest.raises(tech.TechError, match=r"difftap\.3"):
            RowCell("pair", ["d", "e", "g", "vss"], order)


def test_mirror_pair_of_unequal_units_fails():
    wide = replace(nmos("B"), w=840)
    with pytest.raises(tech.TechError, match="not the same unit"):
        mirror_pair(nmos("A"), wide, -2000)


def test_gate_on_a_rail_is_refused():
    with pytest.raises(tech.TechError, match="gate of A on vdd"):
        RowCell("tie", ["d", "vss"], [Placement(nmos("A", gate="vdd"), 0)]).build()


def test_source_on_the_other_rail_is_refused():
    with pytest.raises(tech.TechError, match="other row's rail"):
        RowCell("tie", ["d", "g", "vss"], [Placement(nmos("A", source="vdd"), 0)]).build()


def test_port_on_no_device_is_refused():
    with pytest.raises(tech.TechError, match="port nokit"):
        RowCell("lone", ["d", "g", "nokit", "vss"], [Placement(nmos("A"), 0)]).build()


def test_device_placed_twice_is_refused():
    with pytest.raises(tech.TechError, match="placed twice"):
        RowCell("twice", ["d", "g", "vss"], [Placement(nmos("A"), 0), Placement(nmos("A"), 5000)])


def test_unknown_device_kind_fails_naming_it():
    with pytest.raises(tech.TechError, match="nokit"):
        RowCell("kit", ["d", "g", "vss"], [Placement(replace(nmos("A"), kind="nokit"), 0)]).build()


def test_join_keeps_off_another_nets_strap_in_either_order():
    cell = RowCell("join", [], [])
    vias = {("n_sd", "a"): [0, 2000], ("p_sd", "a"): [0, 2000]}
    near_first = [("b", "n_sd", 50), ("a", "n_sd", 2000)]
    for straps in (near_first, near_first[::-1]):
        assert cell.join_candidates("a", vias, [0, 2000], (0, 3), straps)[0] == 2000


def test_crossing_pair_takes_the_outer_lines():
    cell = RowCell("cross", [], [], pairs=[("p", "q")])
    lines, count = cell.assign_lines({"p": (0, 3000), "q": (-3000, 500), "r": (5000, 6000)})
    assert count == 3 and lines["p"] == 0 and lines["q"] == 2 and lines["r"] == 1
    lines, _ = cell.assign_lines({"p": (0, 3000), "q": (-3000, 500)}, reverse=True)
    assert lines == {"q": 0, "p": 1}


def test_pair_apart_shares_a_line():
    cell = RowCell("apart", [], [], pairs=[("p", "q")])
    lines, count = cell.assign_lines({"p": (-3000, -1000), "q": (1000, 3000)})
    assert count == 1 and lines == {"p": 0, "q": 0}


def test_joins_of_a_pair_closer_than_a_pitch_are_not_taken():
    cell = RowCell("close", [], [], pairs=[("p", "q")])
    vias = {("n_sd", "p"): [-100], ("p_sd", "p"): [-100], ("n_sd", "q"): [100], ("p_sd", "q"): [100]}
    joins, _ = cell.choose_joins(vias, [])
    (p,), (q,) = joins["p"], joins["q"]
    assert p == -q and q - p >= JOIN + tech.RULES["m3.2"]


def test_joins_of_neighbouring_channels_keep_apart():
    # an nMOS diode and a pMOS diode at the same x: their joins end one line pitch apart
    placements = [Placement(nmos("N", drain="a", gate="a"), 0), Placement(pmos("P", drain="b", gate="b"), 0)]
    cell = RowCell("diodes", ["a", "b", "vdd", "vss"], placements).build()
    joins = sorted((box for box in cell.boxes if box.layer == "met3" and box.y1 - box.y0 > JOIN),
                   key=lambda box: box.x0)
    assert len(joins) == 2
    low, high = joins
    apart = max(high.x0 - low.x1, high.y0 - low.y1, low.y0 - high.y1)
    assert apart >= tech.RULES["m3.2"]


@pytest.mark.parametrize("kind, source, rule", [("nfet_01v8_lvt", "vss", r"LU\.2"), ("pfet_01v8_lvt", "vdd", r"LU\.3")])
def test_finger_out_of_reach_of_its_strip_fails(kind, source, rule):
    wide = double_tail_comparator.device("W", kind, double_tail_comparator.Unit(14000), "a", "g", source)
    with pytest.raises(tech.TechError, match=rule):
        RowCell("wide", ["a", "g", source], [Placement(wide, 0)]).build()


def test_finger_within_reach_of_its_strip_is_drawn():
    wide = double_tail_comparator.device("W", "nfet_01v8_lvt", double_tail_comparator.Unit(13500), "a", "g", "vss")
    RowCell("wide", ["a", "g", "vss"], [Placement(wide, 0)]).build()


def test_full_kit_name_takes_the_nmos_body():
    device = double_tail_comparator.device("N", "sky130_fd_pr__nfet_01v8_lvt", double_tail_comparator.Unit(1000),
                                           "a", "g", "vss")
    assert device.body == "vss"
    RowCell("kit", ["a", "g", "vss"], [Placement(device, 0)]).build()


def test_body_off_the_rows_rail_is_refused():
    with pytest.raises(tech.TechError, match="body of N is vsub"):
        RowCell("body", ["a", "g", "vss"], [Placement(replace(nmos("N"), body="vsub"), 0)])


def test_off_grid_place_or_axis_is_refused():
    with pytest.raises(tech.TechError, match="N at x = 3 nm"):
        RowCell("grid", ["d", "g", "vss"], [Placement(nmos("N"), 3)])
    with pytest.raises(tech.TechError, match="axis"):
        mirror_pair(nmos("A"), nmos("B"), -2000, axis=1)


def test_port_listed_twice_is_refused():
    with pytest.raises(tech.TechError, match="port is listed twice"):
        RowCell("twice", ["d", "d", "g", "vss"], [Placement(nmos("A"), 0)])


def test_mirror_pair_is_exact_where_the_gate_contact_snaps():
    # 0.355 um gates put the contact half a grid step off the unit's centre
    cell = comparator_core.build(double_tail_comparator.Sizes().changed(reset="1/0.355"))
    for layer in DEVICE_LAYERS:
        assert same(region(cell, layer), region(cell, layer, flip=True)), layer


def test_latch_tail_that_cannot_be_centred_is_refused():
    with pytest.raises(tech.TechError, match="centred on the axis"):
        comparator_core.build(double_tail_comparator.Sizes().changed(latch_tail="1.5/0.355"))


# n-tap and its ring

def test_ntap_sits_in_its_own_well():
    cell = Cell("tap")
    ntap(cell, 0, 0, 1000, 410)
    well = region(cell, "nwell")
    tap = region(cell, "tap")
    assert (tap.sized(tech.RULES["difftap.10"]) - well).is_empty()
    assert (tap - region(cell, "nsdm")).is_empty() and region(cell, "psdm").is_empty()


def test_ntap_too_narrow_for_a_contact_fails():
    with pytest.raises(tech.TechError, match=r"licon\.7"):
        ntap(Cell("tap"), 0, 0, 1000, 405)


def test_ntap_ring_is_closed_and_holds_its_hole_in_the_well():
    cell = Cell("ring")
    outer = ntap_ring(cell, 0, 0, 5000, 3000)
    tap = region(cell, "tap")
    polygons = list(tap.each())
    assert len(polygons) == 1 and polygons[0].holes() == 1
    assert (kdb.Region(kdb.Box(*outer)) - tap - kdb.Region(kdb.Box(0, 0, 5000, 3000))).is_empty()
    assert (kdb.Region(kdb.Box(*outer)).sized(tech.RULES["difftap.10"]) - region(cell, "nwell")).is_empty()


# command line

@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_command_needs_one_folder(name):
    result = subprocess.run([sys.executable, "-m", f"phetile.cells.{name}"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 2 and "usage" in result.stderr


def test_cell_command_writes_three_views(tmp_path):
    assert rows.main("comparator_clock", comparator_clock.build, [str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == \
        ["comparator_clock.csv", "comparator_clock.gds", "comparator_clock.spice"]


# the hand-drawn core

def test_the_core_refuses_what_it_cannot_draw():
    sizes = double_tail_comparator.Sizes()
    with pytest.raises(tech.TechError, match="fingers"):
        comparator_core.build(sizes.changed(latch_p="1.5/0.35x2"))
    with pytest.raises(tech.TechError, match="over the rows"):
        comparator_core.build(sizes.changed(latch_p="2.5/0.35"))
    # a long device widens its column rather than being refused
    comparator_core.build(sizes.changed(output_p="0.84/1"))
    devices = [device for device in double_tail_comparator.direct(sizes) if device.name != "QN"]
    with pytest.raises(tech.TechError, match="QN"):
        comparator_core.Core(devices)



CORE_SIZES = [{"tail": "0.42/0.35"}, {"latch_p": "1.5/0.5"}, {"latch_tail": "2/0.5"}, {"output_n": "0.42/0.5"},
              {"latch_n": "0.42/0.6"}, {"latch_p": "1.005/0.35"},
              {"sense_p": "0.84/0.5", "output_p": "1.2/0.5", "latch_n": "0.84/0.35"},
              {"release": "1/0.35"}, {"sense_n": "1.2/0.35", "release": "2/0.35"}, {"latch_tail": "0.84/0.35"},
              {"latch_tail": "0.42/0.35"}, {"release": "0.81/0.35"}]


@pytest.mark.parametrize("changes", CORE_SIZES, ids=lambda changes: ",".join(f"{k}={v}" for k, v in changes.items()))
def test_the_core_keeps_its_diffusions_apart_at_other_sizes(changes):
    sizes = double_tail_comparator.Sizes().changed(**changes)
    core = comparator_core.Core(double_tail_comparator.direct(sizes))
    cell = core.build()
    diffusion = region(cell, "diff")
    assert diffusion.space_check(tech.RULES["difftap.3"]).is_empty()
    # the tail's via lands on T1's drain, however narrow T1 is
    (x,) = core.exit_x["tail"]
    vias = [box for box in cell.boxes if box.layer == "via" and box.x0 < x < box.x1 and box.y1 <= comparator_core.YN]
    assert len(vias) == 1
    assert (diffusion & kdb.Region(kdb.Box(vias[0].x0, vias[0].y0, vias[0].x1, vias[0].y1))).area() > 0


@pytest.mark.parametrize("role", ["release", "sense_n"])
def test_a_release_or_sense_device_too_narrow_for_the_latch_join_is_refused(role):
    core = comparator_core.Core(double_tail_comparator.direct(double_tail_comparator.Sizes().changed(**{role: "0.8/0.35"})))
    with pytest.raises(tech.TechError, match="latp join"):
        core.build()


@pytest.mark.parametrize("changes", [{"release": "1/0.35"}, {"latch_tail": "0.84/0.35"}])
def test_a_pad_that_would_miss_its_join_is_drawn_as_a_full_strap(changes):
    sizes = double_tail_comparator.Sizes().changed(**changes)
    core = comparator_core.Core(double_tail_comparator.direct(sizes))
    cell = core.build()
    vias = region(cell, "via")
    met1 = region(cell, "met1")
    # every via1 sits on met1 and under met2
    assert (vias - met1).is_empty() and (vias - region(cell, "met2")).is_empty()
