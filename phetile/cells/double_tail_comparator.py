"""The double-tail latch comparator's layout at its default sizes."""

import argparse
import os
import sys

from .. import tech
from ..array import RING_CLEARANCE, TRACK, VIA_REACH, check_latchup
from ..cell import Cell
from ..primitives.contact import via1, via2
from ..primitives.guard_ring import guard_ring
from ..primitives.wire import port_label
from ..rows import JOIN, Placement, RowCell, unit_width
from . import input_pair
from .comparator_core import Core
# the schematic's names, which the studies and tests take from this module too
from .comparator_schematic import (DRAWN, NAME, NMOS, PMOS, PORTS, Sizes, Unit, clk_first_stage, clock_buffer,
                                   crossed_outputs, device, direct, inverter, latch, nmos_first_stage, pair_devices,
                                   release, schematic, two_inverter_outputs, unit)

R_PSD = tech.RULES["psd.5a"]
R_M3 = tech.RULES["m3.2"]
R_M2 = tech.RULES["m2.2"]
R_VIA = tech.RULES["via.1a"] // 2
R_VIA2 = tech.RULES["via2.1a"] // 2

# the input pair inside the block, for the centroid check, which leaves the other devices out
PATTERN = input_pair.PATTERN
NETS = input_pair.NETS
BODY = input_pair.BODY
PAIR_ONLY = True


# layout

PAIR_GAP = 400
EXITS = ["dip", "din", "tail"]
EXIT_ON_TRACK = ["tail"]

CLOCKS = ["clk", "clkb"]


def centred(device):
    width = unit_width(device)
    if width % (2 * tech.GRID):
        raise tech.TechError(f"{device.name} is {width} nm wide, so it cannot be centred on the axis on the grid")
    return Placement(device, -width // 2)


def clock_placements(sizes):
    """The clock inverter on the axis."""
    return [centred(device) for device in inverter("CK1", sizes.clock_n, sizes.clock_p, "clkb", "clk")]


CLOCK = "comparator_clock"
CLOCK_PORTS = ["clk", "clkb", "vdd", "vss"]


def pair_array(sizes):
    """The input pair as the block places it, built, with its axis at x = 0 after the shift it returns."""
    array = input_pair.array(w=sizes.pair.w, l=sizes.pair.l, nf=sizes.pair.nf, bare=True)
    cell = array.build()
    left = array.tiling.unit_x[0][0]
    right = max(box[2] for box in array.tiling.diffusion)
    if (left + right) % (2 * tech.GRID):
        raise tech.TechError("the input pair's axis is off the grid")
    return array, cell, -(left + right) // 2


def exit_point(tiling, net, toward):
    """Where a net leaves the pair for the core: x, y and the metal that the via stack starts on.

    A drain leaves from the head of its upper-row drain column nearest x = toward, so that both drains
    start their met3 at one height and none of it lies over the channel. The tail leaves its highest
    track at toward, or at its own join where that lies within m3.2.
    """
    if net in EXIT_ON_TRACK:
        y = max(ty for name, ty in tiling.tracks if name == net)
        xs = tiling.tracks[(net, y)]
        x = min(max(toward, min(xs)), max(xs))
        join = tiling.joins.get(net)
        if join and abs(join[0] - x) < JOIN + R_M3:
            x = join[0]
        return x, y, "met2"
    line = max(ty for name, ty in tiling.tracks if name == net)
    heads = [(x, head) for x, name, _, head in tiling.columns if name == net and head > line + VIA_REACH]
    if not heads:
        return min(tiling.tracks[(net, line)], key=lambda x: (abs(x - toward), x)), line, "met2"
    x, head = min(heads, key=lambda column: (abs(column[0] - toward), column[0]))
    return x, head - VIA_REACH, "met1"


# met2 of a via stack, half its height and half its width
PAD_HALF = max(R_VIA + tech.RULES["via.4a"], R_VIA2 + tech.RULES["via2.4"])
PAD_WIDTH = 2 * max(R_VIA + tech.RULES["via.5a"], R_VIA2 + tech.RULES["via2.5"])


def bridge(cell, tiling, net, x, y, dy):
    """Fill the met2 between a drain's exit and its upper channel line when they lie closer than m2.2.

    On narrow fingers the exit's via stack sits just above the line, and both are the drain's own met2,
    so the gap is filled rather than kept.
    """
    line = max(ty for name, ty in tiling.tracks if name == net)
    gap = (y - PAD_HALF) - (line + max(TRACK // 2, PAD_HALF))
    if 0 < gap < R_M2:
        cell.add("met2", x - PAD_WIDTH // 2, line + dy, x + PAD_WIDTH // 2, y + dy)


def core_row(sizes):
    """The core, drawn device by device (phetile.cells.comparator_core)."""
    return Core(direct(sizes))


def clock_row(sizes, core):
    """The clock inverter's row cell, its clocks leaving upward where the core's clocks rise."""
    if not hasattr(core, "exit_x"):
        core.build()
    return RowCell(CLOCK, CLOCK_PORTS, clock_placements(sizes), top_exits=CLOCKS,
                   exit_at={net: core.exit_x[net] for net in CLOCKS})


def tie_strip(cell, strip, hole, top=False):
    """Fill a p-tap strip's ends with tap up to the ring, so the implants merge, and tie it in met1.

    The top strip lies closer to the ring than psdm.1 allows, so it is filled up to the ring too.
    """
    x0, y0, x1, y1 = strip
    if top:
        y1 = hole[3]
    for start, stop in ((hole[0], x0), (x1, hole[2])):
        cell.add("tap", start, y0, stop, y1)
        cell.add("psdm", start, y0 - R_PSD, stop, y1 + R_PSD)
    if top:
        cell.add("tap", x0, strip[3], x1, y1)
        cell.add("psdm", x0, strip[3], x1, y1 + R_PSD)
    cell.add("met1", hole[0], y0, hole[2], y1)


def layout(sizes=None):
    """The comparator (direct, at the default of Sizes unless given) in one p-tap guard ring.

    The core sits above the input pair, whose drains and tail rise to it on the pair's own met3
    joins, and the clock inverter's row cell sits flipped on top of the core, so that the two share
    their n-tap strip and n-well.
    """
    sizes = sizes or Sizes()
    array, pair, dx = pair_array(sizes)
    pair.keep_labels(["inp", "inn"])
    tiling = array.tiling
    core_cell = core_row(sizes)
    core = core_cell.build()
    core.keep_labels(["outp", "outn", "vdd", "vss"])
    clock_cell = clock_row(sizes, core_cell)
    clock = clock_cell.build()
    clock.keep_labels(["clk"])
    dy = -R_PSD - PAIR_GAP - pair.bbox()[3]
    clock_dy = core_cell.top + clock_cell.top

    cell = Cell(NAME, ports=list(PORTS))
    cell.place(core)
    cell.place(clock, 0, clock_dy, flip_y=True)
    cell.place(pair, dx, dy)

    # the drains and the tail climb to the core's exits, jogging across m3.2 below the core's edge so
    # that the jogs keep clear of whatever met3 the core starts there
    jog = -(R_M3 + JOIN // 2)
    for net in EXITS:
        (core_x,) = core_cell.exit_x[net]
        x, y, metal = exit_point(tiling, net, core_x - dx)
        if metal == "met1":
            bridge(cell, tiling, net, x + dx, y, dy)
        x, y = x + dx, y + dy
        if metal == "met1":
            via1(cell, x, y)
        via2(cell, x, y)
        cell.add("met3", x - JOIN // 2, y - JOIN // 2, x + JOIN // 2, jog + JOIN // 2)
        cell.add("met3", min(x, core_x) - JOIN // 2, jog - JOIN // 2, max(x, core_x) + JOIN // 2, jog + JOIN // 2)
        cell.add("met3", core_x - JOIN // 2, jog - JOIN // 2, core_x + JOIN // 2, 0)

    # one p-tap ring round all three, tied to the pair's body straps and both p-tap strips
    x0, y0, x1, y1 = cell.bbox()
    hole = (x0 - RING_CLEARANCE, y0 - RING_CLEARANCE, x1 + RING_CLEARANCE, y1 + RING_CLEARANCE)
    check_latchup([(b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy) for b in tiling.diffusion], hole)
    outer = guard_ring(cell, *hole)
    array.tie_body_straps(cell, hole, 0, dx, dy)
    strip = next((box.x0, box.y0, box.x1, box.y1) for box in core.boxes if box.layer == "tap" and box.y0 == 0)
    tie_strip(cell, strip, hole)
    strip = next((box.x0, clock_dy - box.y1, box.x1, clock_dy - box.y0) for box in clock.boxes
                 if box.layer == "tap" and box.y0 == 0)
    tie_strip(cell, strip, hole, top=True)
    port_label(cell, "met1", "vss", tech.snap((outer[0] + hole[0]) / 2), tech.snap((hole[1] + hole[3]) / 2))

    cell.notes.append("topology direct: the clock inverter above the core above the input pair, in one p-tap ring")
    cell.notes.append(f"pattern {array.pattern.text}")
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.cells.double_tail_comparator")
    parser.add_argument("outdir")
    args = parser.parse_args(argv)
    os.makedirs(args.outdir, exist_ok=True)
    command = "python3 -m phetile.cells.double_tail_comparator " + args.outdir
    try:
        cell = layout()
    except tech.TechError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    cell.write_views(args.outdir, command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
