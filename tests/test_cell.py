import klayout.db as kdb
import pytest

from phetile.array import Array
from phetile.cell import Cell
from phetile.primitives.wire import wire
from phetile.cells import input_pair


def drawn_junction_area(cell):
    layout = cell.layout()
    top = layout.top_cell()
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(66, 20)))
    return (diff - poly).area()


@pytest.mark.parametrize("build", [
    lambda: input_pair.build(),
    lambda: Array("DABBAD/DBAABD").build(),
    lambda: Array("DAABBD", w=840, l=350, nf=1).build(),
])
def test_netlist_junctions_add_up_to_the_drawn_diffusion(build):
    cell = build()
    listed = sum(device.ad + device.as_ for device in cell.devices)
    assert listed == drawn_junction_area(cell)


def test_shared_source_is_split_between_neighbours():
    cell = Array("DABD", w=1500, l=600, nf=2).build()
    devices = {device.name: device for device in cell.devices}
    # both outer sources of A and B are ends or shared halves; the drain is always an inner region
    assert devices["A1"].ad == devices["B1"].ad == 280 * 750
    assert devices["A1"].as_ == devices["B1"].as_ == (290 + 140) * 750


def test_placed_cell_moves_its_devices_and_shapes():
    core = Array("DABBAD/DBAABD").build()
    top = Cell("top")
    top.place(core, 1000, -2000)
    assert [(d.x, d.y) for d in top.devices] == [(d.x + 1000, d.y - 2000) for d in core.devices]
    assert top.bbox() == tuple(edge + shift for edge, shift in zip(core.bbox(), (1000, -2000, 1000, -2000)))


def test_wire_is_a_box_around_its_centre_line():
    cell = Cell("wire")
    box = wire(cell, "met1", 0, 0, 2000, 0, 260)
    assert (box.x0, box.y0, box.x1, box.y1) == (-130, -130, 2130, 130)


@pytest.mark.parametrize("points, width", [((0, 0, 1000, 1000), 260), ((0, 0, 1000, 0), 265)],
                         ids=["bent", "width off the grid"])
def test_wire_that_cannot_be_drawn_is_refused(points, width):
    with pytest.raises(ValueError):
        wire(Cell("wire"), "met1", *points, width)
