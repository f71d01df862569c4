from dataclasses import fields

import pytest

from phetile import tech
from phetile.array import JOIN, TRACK, VIA_REACH, Array
from phetile.cell import Cell
from phetile.primitives.mos import SPLIT_FINGER, draw_unit

NETS = {"A": {"drain": "dip", "gate": "inp", "source": "tail"}, "B": {"drain": "din", "gate": "inn", "source": "tail"}}
SPACE = JOIN + tech.RULES["m3.2"]


def facing(pattern="DABABD/DBABAD", w=4000, l=350, nf=2, nets=NETS, **options):
    array = Array(pattern, w=w, l=l, nf=nf, nets=nets, facing=True, **options)
    return array, array.build()


@pytest.mark.parametrize("options, match", [
    ({"nf": 1, "w": 2000}, "2 fingers"),
    ({"nf": 4, "w": 8000}, "2 fingers"),
    ({"pattern": "DABD/DBAD/DABD"}, "one or two rows"),
    ({"w": 2 * SPLIT_FINGER - 10}, "at least 1 um"),
    ({"nets": {"A": {"drain": "d", "gate": "inp", "source": "tail"},
               "B": {"drain": "d", "gate": "inn", "source": "tail"}}}, "own"),
    ({"nets": {"A": {"drain": "inn", "gate": "inp", "source": "tail"},
               "B": {"drain": "din", "gate": "inn", "source": "tail"}}}, "own"),
])
def test_what_facing_rows_cannot_draw_is_refused(options, match):
    with pytest.raises(tech.TechError, match=match):
        facing(**options)


def test_fingers_of_exactly_the_split_minimum_are_drawn():
    facing(w=2 * SPLIT_FINGER)


def test_split_contacts_keep_drain_and_source_apart_along_the_finger():
    cell = Cell("unit")
    _, terminals, _ = draw_unit(cell, "nfet_01v8_lvt", 4000, 350, 2, "d", "g", "s", "vss", 0, 0, "A", split=True)
    drains = [t for t in terminals if t.kind == "sd" and t.net == "d"]
    sources = [t for t in terminals if t.kind == "sd" and t.net == "s"]
    # the head is above the diffusion: drains contacted low, sources high
    assert max(t.y1 for t in drains) < min(t.y0 for t in sources)
    with pytest.raises(tech.TechError, match="too narrow for split contacts"):
        draw_unit(Cell("unit"), "nfet_01v8_lvt", 2 * SPLIT_FINGER - 10, 350, 2, "d", "g", "s", "vss", 0, 0, "A",
                  split=True)


@pytest.mark.parametrize("pattern", ["DABBAD/DBAABD", "DABABD/DBABAD", "ABBA/BAAB", "DABAD/DBABD"])
def test_met3_joins_keep_m3_2_where_they_overlap(pattern):
    array, cell = facing(pattern)
    joins = list(array.tiling.joins.values())
    for index, (x, low, high) in enumerate(joins):
        for other, other_low, other_high in joins[index + 1:]:
            if low <= other_high and other_low <= high:
                assert abs(x - other) >= SPACE, (pattern, x, other)


def test_rows_with_one_drain_each_take_one_line_and_no_join():
    array, _ = facing("DAAAAD/DBBBBD")
    assert "dip" not in array.tiling.joins and "din" not in array.tiling.joins
    assert sorted(net for net, _ in array.tiling.tracks if net in ("dip", "din")) == ["din", "dip"]


def test_side_places_are_a_join_apart():
    array, _ = facing("DABCABCD/DCBACBAD", nets=dict(NETS, C={"drain": "dc", "gate": "gc", "source": "tail"}))
    for places in (array.tiling.x_strap_left, array.tiling.x_strap_right):
        assert all(abs(a - b) >= SPACE for a, b in zip(places, places[1:]))


def test_facing_rows_carry_the_devices_of_plain_rows():
    # the comparator's schematic takes its pair from plain rows, so the junctions must agree
    plain = Array("DABABD/DBABAD", w=4000, l=350, nf=2, nets=NETS).build().devices
    _, cell = facing()
    keep = [item.name for item in fields(plain[0]) if item.name not in ("x", "y", "mirrored")]
    assert [[getattr(d, name) for name in keep] for d in cell.devices] == \
        [[getattr(d, name) for name in keep] for d in plain]


def test_the_drains_and_gates_face_away_from_each_other():
    array, cell = facing()
    channel = [y for (net, y) in array.tiling.tracks if net in ("dip", "din")]
    outer = [y for (net, y) in array.tiling.tracks if net not in ("dip", "din")]
    rows = sorted({d.y for d in cell.devices})
    assert rows[0] < min(channel) and max(channel) < rows[-1]
    assert all(y < rows[0] or y > rows[-1] for y in outer)


def channel_lines(array):
    drains = {net["drain"] for net in array.nets.values()} - {array.body}
    return {(net, y): xs for (net, y), xs in array.tiling.tracks.items() if net in drains}


@pytest.mark.parametrize("pattern", ["DABABD/DBABAD", "DABBAD/DBAABD"])
def test_each_drain_line_runs_only_between_its_own_columns(pattern):
    array, _ = facing(pattern)
    for (net, y), xs in channel_lines(array).items():
        columns = [x for x, name, foot, head in array.tiling.columns if name == net and foot <= y <= head]
        assert (min(xs), max(xs)) == (min(columns), max(columns)), (net, y)


def test_a_drain_whose_lines_lie_side_by_side_is_linked_without_met3():
    array, _ = facing()
    assert "din" in array.tiling.links and "din" not in array.tiling.joins
    low, high = sorted(y for (net, y) in channel_lines(array) if net == "din")
    assert not [y for (net, y) in channel_lines(array) if low < y < high]


@pytest.mark.parametrize("pattern", ["DABABD/DBABAD", "DABBAD/DBAABD", "ABBA/BAAB", "DABCCBAD/DCBAABCD"])
def test_the_source_joins_its_rows_clear_of_the_channel(pattern):
    nets = dict(NETS, C={"drain": "dc", "gate": "gc", "source": "tail"})
    array, _ = facing(pattern, nets=nets)
    x, _, _ = array.tiling.links["tail"]
    reach = TRACK // 2 + tech.RULES["m2.2"] + VIA_REACH
    for xs in channel_lines(array).values():
        assert x + reach <= min(xs) or x - reach >= max(xs)


def test_a_gate_with_a_column_on_the_axis_is_still_joined_at_its_side_place():
    nets = {"A": {"drain": "da", "gate": "ga", "source": "s"}, "B": {"drain": "db", "gate": "gb", "source": "s"}}
    array, _ = facing("DDABBAD/DABBADD", w=5000, nets=nets)
    middle = array.axis(array.tiling)
    for gate in ("ga", "gb"):
        x, _, _ = array.tiling.joins[gate]
        assert abs(x - middle) >= SPACE, gate


def test_drain_spacing_parts_other_nets_but_not_a_drains_own_two_lines():
    array, _ = facing(drain_spacing=500)
    lines = sorted(channel_lines(array), key=lambda key: key[1])
    steps = [(first[0], second[0], second[1] - first[1]) for first, second in zip(lines, lines[1:])]
    own = [step for first, second, step in steps if first == second]
    other = [step for first, second, step in steps if first != second]
    assert own and other
    assert max(own) + 500 <= min(other)
