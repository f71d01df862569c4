"""The double-tail latch comparator: the third attempt's schematic, and the second attempt's layout."""

import argparse
import os
import sys
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

from .. import tech
from ..array import RING_CLEARANCE, VIA_REACH, check_latchup
from ..cell import Cell, Device
from ..primitives.contact import via2
from ..primitives.guard_ring import guard_ring
from ..primitives.mos import junctions
from ..primitives.wire import port_label
from ..rows import JOIN, PAD, STRIP, Placement, RowCell, mirror_pair, unit_width
from . import input_pair

R_PSD = tech.RULES["psd.5a"]

# the input pair inside the block, for the centroid check, which leaves the other devices out
PATTERN = input_pair.PATTERN
NETS = input_pair.NETS
BODY = input_pair.BODY
PAIR_ONLY = True

NAME = "double_tail_comparator"
PORTS = ["clk", "inp", "inn", "outp", "outn", "vdd", "vss"]
NMOS = "nfet_01v8_lvt"
PMOS = "pfet_01v8_lvt"


@dataclass(frozen=True)
class Unit:
    w: int
    l: int = 350
    nf: int = 1

    def __post_init__(self):
        if self.nf < 1 or self.w % self.nf or (self.w // self.nf) % tech.GRID:
            raise tech.TechError(f"W = {self.w} nm does not split into {self.nf} fingers on the {tech.GRID} nm grid")
        tech.check_size(self.w // self.nf, self.l)

    def text(self):
        fingers = f" x{self.nf}" if self.nf > 1 else ""
        return f"{self.w / 1000:g}/{self.l / 1000:g}{fingers}"


def unit(text):
    """Parse W/L in um with an optional finger count, as '2/0.35' or '3/0.6x2'."""
    size, mark, fingers = text.partition("x")
    try:
        if mark and not fingers:
            raise ValueError(text)
        w, l = size.split("/")
        return Unit(tech.um(float(w)), tech.um(float(l)), int(fingers or 1))
    except ValueError as error:
        if isinstance(error, tech.TechError):
            raise
        raise tech.TechError(f"'{text}' is not a size (give W/L in um, as 2/0.35 or 3/0.6x2)") from None


@dataclass(frozen=True)
class Sizes:
    """One unit a device role; a mirrored pair takes the same unit on each side.

    The defaults are the third attempt's point (third_direct_mid in runs/sizing.md), which the
    layout does not draw yet; DRAWN below is the point that it draws.
    """

    pair: Unit = field(default_factory=lambda: Unit(4000, 350, 2))
    tail: Unit = field(default_factory=lambda: Unit(2000))
    reset: Unit = field(default_factory=lambda: Unit(420))
    latch_tail: Unit = field(default_factory=lambda: Unit(2000))
    trigger: Unit = field(default_factory=lambda: Unit(840))
    latch_p: Unit = field(default_factory=lambda: Unit(1500))
    latch_n: Unit = field(default_factory=lambda: Unit(420))
    release: Unit = field(default_factory=lambda: Unit(840))
    clock_n: Unit = field(default_factory=lambda: Unit(420))
    clock_p: Unit = field(default_factory=lambda: Unit(420, 500))
    driver_n: Unit = field(default_factory=lambda: Unit(840))
    driver_p: Unit = field(default_factory=lambda: Unit(1500))
    sense_n: Unit = field(default_factory=lambda: Unit(840))
    sense_p: Unit = field(default_factory=lambda: Unit(420, 500))
    output_n: Unit = field(default_factory=lambda: Unit(420))
    output_p: Unit = field(default_factory=lambda: Unit(840, 500))
    bias_stack: Unit = field(default_factory=lambda: Unit(420, 8000))
    bias_p: Unit = field(default_factory=lambda: Unit(420, 2000))
    bias_n: Unit = field(default_factory=lambda: Unit(420, 1000))
    bias_cap: Unit = field(default_factory=lambda: Unit(2000, 2000))
    limit_n: Unit = field(default_factory=lambda: Unit(8000, 350, 4))
    limit_p: Unit = field(default_factory=lambda: Unit(8000, 350, 4))
    precharge: Unit = field(default_factory=lambda: Unit(420))
    keeper: Unit = field(default_factory=lambda: Unit(420, 500))
    side_switch: Unit = field(default_factory=lambda: Unit(2000))
    control: Unit = field(default_factory=lambda: Unit(840))

    def changed(self, **texts):
        return replace(self, **{name: unit(text) if isinstance(text, str) else text for name, text in texts.items()})

    def table(self):
        return {item.name: getattr(self, item.name) for item in fields(self)}


# the point that the layout draws: the second attempt's choice, second_reset_min in runs/sizing.md, with
# reset switches and the clkd pull-down (driver_n) of 0.84/0.35
DRAWN = Sizes().changed(reset="0.84/0.35", latch_tail="1.5/0.35", release="0.6/0.35", clock_p="0.84/0.5",
                        sense_n="0.42/0.35")


def device(name, kind, size, drain, gate, source):
    body = "vss" if tech.device(kind)["polarity"] == "n" else "vdd"
    area, perimeter = junctions(size.w, size.nf)
    return Device(name=name, kind=kind, w=size.w, l=size.l, nf=size.nf,
                  drain=drain, gate=gate, source=source, body=body, x=0, y=0,
                  ad=area["drain"], as_=area["source"], pd=perimeter["drain"], ps=perimeter["source"])


def inverter(name, n_size, p_size, output, input_):
    return [device(name + "N", NMOS, n_size, output, input_, "vss"),
            device(name + "P", PMOS, p_size, output, input_, "vdd")]


def pair_devices(size, kind):
    """The input pair's units with the junctions that the compiler draws.

    A pMOS pair takes the nMOS array's geometry, because the pMOS unit is the same
    diffusion drawn in an n-well, with its dummies on vdd.
    """
    units = input_pair.array(w=size.w, l=size.l, nf=size.nf).build().devices
    if kind == NMOS:
        return [replace(unit, x=0, y=0) for unit in units]
    nets = {"vss": "vdd"}
    return [replace(unit, x=0, y=0, kind=PMOS, **{role: nets.get(getattr(unit, role), getattr(unit, role))
                                                    for role in ("drain", "gate", "source", "body")})
            for unit in units]


def nmos_first_stage(sizes, tail_source="vss"):
    devices = [device("T1", NMOS, sizes.tail, "tail", "clkd", tail_source)]
    devices += pair_devices(sizes.pair, NMOS)
    devices.append(device("RP", PMOS, sizes.reset, "dip", "clkd", "vdd"))
    devices.append(device("RN", PMOS, sizes.reset, "din", "clkd", "vdd"))
    return devices


def two_inverter_outputs(sizes):
    # the sense inverter trips below the latch's balance point (runs/trip_point.md)
    devices = []
    devices += inverter("SP", sizes.sense_n, sizes.sense_p, "senp", "latp")
    devices += inverter("SN", sizes.sense_n, sizes.sense_p, "senn", "latn")
    devices += inverter("OP", sizes.output_n, sizes.output_p, "outp", "senp")
    devices += inverter("ON", sizes.output_n, sizes.output_p, "outn", "senn")
    return devices


def clock_buffer(sizes):
    return inverter("CK1", sizes.clock_n, sizes.clock_p, "clkb", "clk") + \
        inverter("CK2", sizes.driver_n, sizes.driver_p, "clkd", "clkb")


def latch(sizes, gate, supply="vdd"):
    # pMOS tail on while evaluating; dip and din hold the latch low until they fall
    devices = [device("T2", PMOS, sizes.latch_tail, "tail2", gate, supply)]
    devices.append(device("LPP", PMOS, sizes.latch_p, "latp", "latn", "tail2"))
    devices.append(device("LPN", PMOS, sizes.latch_p, "latn", "latp", "tail2"))
    devices.append(device("LNP", NMOS, sizes.latch_n, "latp", "latn", "vss"))
    devices.append(device("LNN", NMOS, sizes.latch_n, "latn", "latp", "vss"))
    devices.append(device("QP", NMOS, sizes.release, "latp", "dip", "vss"))
    devices.append(device("QN", NMOS, sizes.release, "latn", "din", "vss"))
    return devices


def release(sizes):
    """The second attempt's design, which the layout draws: the nMOS first stage, whose falling dip and din release the latch."""
    return clock_buffer(sizes) + nmos_first_stage(sizes) + latch(sizes, "clkb") + two_inverter_outputs(sizes)


def crossed_outputs(sizes):
    """Sense inverters whose nMOS sources sit on the opposite latch node, so equal latch nodes leave both outputs low."""
    devices = []
    for side, node, other, sense, output in (("P", "latp", "latn", "senp", "outp"), ("N", "latn", "latp", "senn", "outn")):
        devices.append(device(f"S{side}N", NMOS, sizes.sense_n, sense, node, other))
        devices.append(device(f"S{side}P", PMOS, sizes.sense_p, sense, node, "vdd"))
        devices += inverter(f"O{side}", sizes.output_n, sizes.output_p, output, sense)
    return devices


def clk_first_stage(sizes):
    """The nMOS first stage with its tail and reset switches on clk itself."""
    return [replace(unit, gate="clk") if unit.gate == "clkd" else unit for unit in nmos_first_stage(sizes)]


def direct(sizes):
    """The third attempt's design: the first stage on clk, and one clock inverter for the latch's tail."""
    devices = inverter("CK1", sizes.clock_n, sizes.clock_p, "clkb", "clk")
    return devices + clk_first_stage(sizes) + latch(sizes, "clkb") + crossed_outputs(sizes)


def schematic(sizes=None):
    """The comparator's schematic at the third attempt's point; phetile.studies.topologies builds the study's variants."""
    cell = Cell(NAME, ports=list(PORTS))
    cell.devices = direct(sizes or Sizes())
    cell.notes.append("topology direct, schematic only")
    return cell


# layout

GAP = 340
PAIR_GAP = 1000
PAIRS = [("dip", "din"), ("latp", "latn"), ("senp", "senn"), ("outp", "outn")]
EXITS = ["dip", "din", "tail"]

# each side of the core from the axis outward, nMOS row then pMOS row: (left device, right device, drain outward)
CORE_SIDES = (
    [("LNP", "LNN", True), ("QP", "QN", False), ("SPN", "SNN", False), ("OPN", "ONN", False)],
    [("LPP", "LPN", True), ("RP", "RN", True), ("SPP", "SNP", False), ("OPP", "ONP", False)],
)
CLOCKS = ["clkb", "clkd"]


def core_placements(sizes):
    """Every device but the input pair and the clock buffer, mirror pairs about the axis, the two tails on it."""
    devices = {device.name: device for device in release(sizes)}
    found = []
    for tail, sides in (("T1", CORE_SIDES[0]), ("T2", CORE_SIDES[1])):
        width = unit_width(devices[tail])
        if width % (2 * tech.GRID):
            raise tech.TechError(f"{tail} is {width} nm wide, so it cannot be centred on the axis on the grid")
        found.append(Placement(devices[tail], -width // 2))
        x = -width // 2
        for left, right, outward in sides:
            x -= GAP + unit_width(devices[left])
            found += mirror_pair(devices[left], devices[right], x, mirrored=outward)
    return found


def clock_placements(sizes):
    """The clock buffer's first inverter left of the axis and its second right of it."""
    devices = {device.name: device for device in clock_buffer(sizes)}
    found = []
    for left, right in (("CK1N", "CK2N"), ("CK1P", "CK2P")):
        found.append(Placement(devices[left], -GAP // 2 - unit_width(devices[left])))
        found.append(Placement(devices[right], GAP // 2))
    return found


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
    """The second attempt's comparator (release, at DRAWN unless given) in one p-tap guard ring.

    The core row cell sits above the bare input pair, and the clock buffer's row cell sits
    flipped on top of the core, so that the two share their n-tap strip and n-well and the
    clocks enter the core on its axis rather than along the latch.
    """
    sizes = sizes or DRAWN
    core_cell = RowCell(NAME + "_core", ["outp", "outn", "vdd", "vss"], core_placements(sizes),
                        pairs=PAIRS, exits=EXITS, top_exits=CLOCKS, twins=["clkd"], reverse_crossings=False)
    core = core_cell.build()
    clock_cell = RowCell(NAME + "_clock", ["clk"], clock_placements(sizes), top_exits=CLOCKS,
                         exit_at={net: core_cell.exit_x[net] for net in CLOCKS})
    clock = clock_cell.build()
    pair_array = input_pair.array(w=sizes.pair.w, l=sizes.pair.l, nf=sizes.pair.nf, bare=True)
    pair = pair_array.build()
    pair.keep_labels(["inp", "inn"])

    # the pair's mirror axis on the core's, its top a gap below the core's p-tap strip
    tiling = pair_array.tiling
    left = tiling.unit_x[0][0]
    right = max(box[2] for box in tiling.diffusion)
    if (left + right) % (2 * tech.GRID):
        raise tech.TechError("the input pair's axis is off the grid")
    dx = -(left + right) // 2
    dy = -R_PSD - PAIR_GAP - pair.bbox()[3]
    clock_dy = core_cell.top + clock_cell.top

    cell = Cell(NAME, ports=list(PORTS))
    cell.place(core)
    cell.place(clock, 0, clock_dy, flip_y=True)
    cell.place(pair, dx, dy)

    # each exit drops from the core to the pair's track of its net nearest the core; both drains
    # reach down as far as the lower of their two tracks, so their met3 is of equal length
    landing = {}
    for net in EXITS:
        (x,) = core_cell.exit_x[net]
        covering = [ty for (track_net, ty), xs in tiling.tracks.items()
                    if track_net == net and min(xs) - VIA_REACH + dx <= x - PAD and x + PAD <= max(xs) + VIA_REACH + dx]
        if not covering:
            raise tech.TechError(f"the core's exit of {net} at x = {x} nm lies over no track of the input pair")
        landing[net] = max(covering) + dy
    bottom = dict(landing)
    for a, b in PAIRS:
        if a in landing and b in landing:
            bottom[a] = bottom[b] = min(landing[a], landing[b])
    for net in EXITS:
        (x,) = core_cell.exit_x[net]
        via2(cell, x, landing[net])
        cell.add("met3", x - JOIN // 2, bottom[net] - JOIN // 2, x + JOIN // 2, 0)

    # one p-tap ring round all three, tied to the pair's body straps and both p-tap strips
    x0, y0, x1, y1 = cell.bbox()
    hole = (x0 - RING_CLEARANCE, y0 - RING_CLEARANCE, x1 + RING_CLEARANCE, y1 + RING_CLEARANCE)
    check_latchup([(b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy) for b in tiling.diffusion], hole)
    outer = guard_ring(cell, *hole)
    pair_array.tie_body_straps(cell, hole, 0, dx, dy)
    strip = next((box.x0, box.y0, box.x1, box.y1) for box in core.boxes if box.layer == "tap" and box.y0 == 0)
    tie_strip(cell, strip, hole)
    strip = next((box.x0, clock_dy - box.y1, box.x1, clock_dy - box.y0) for box in clock.boxes
                 if box.layer == "tap" and box.y0 == 0)
    tie_strip(cell, strip, hole, top=True)
    port_label(cell, "met1", "vss", tech.snap((outer[0] + hole[0]) / 2), tech.snap((hole[1] + hole[3]) / 2))

    cell.notes.append("topology release, drawn: the clock buffer above the core above the input pair, in one p-tap ring")
    cell.notes.append(f"pattern {pair_array.pattern.text}")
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
    # the third attempt's point, whose layout is not drawn yet
    (Path(args.outdir) / f"{NAME}_schematic.spice").write_text(schematic().spice(command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
