"""Row cells: nMOS and pMOS units in two rows between taps, routed on met1, met2 and met3.

The nMOS row sits above a p-tap strip on vss, the pMOS row below an n-tap strip on vdd,
with its units flipped so that both rows turn their gates to the channel between them.
Every terminal's met1 strap runs straight to a met2 track in the channel next to it:
nMOS sources and drains below the nMOS row, nMOS gates above it, pMOS gates below the
pMOS row and pMOS sources and drains above it. A net with tracks in more than one
channel is joined by one met3 wire. Sources on the body net run to their strip instead.
"""

import sys
from dataclasses import dataclass

from . import tech
from .cell import Cell
from .primitives.contact import via1, via2
from .primitives.mos import ENDCAP, GATE_HEAD, GATE_HEAD_GAP, STRAP, device_layers, draw_unit, region_widths
from .primitives.tap import INSET, ntap, ptap
from .primitives.wire import port_label

R = tech.RULES

STRIP = R["licon.1"] + 2 * INSET
TRACK = 280                                    # via2's met2 enclosure across the track
TRACK_PITCH = 500
TRACK_GAP = 200                                # between two tracks that share a line
VIA_REACH = R["via.1a"] // 2 + R["via.5a"]     # met1 past a via1 centre, along the strap
PAD = R["via2.1a"] // 2 + R["via2.5"]          # met2 past the outermost via centre, along the track
JOIN = R["via2.1a"] + 2 * R["m3.4"]
JOIN_PITCH = JOIN + R["m3.2"]
CLEARANCE = 300                                # diffusion or poly to the nearest track
MARGIN = 400                                   # drawn shapes to the ends of the strips
UNIT_GAP = R["difftap.3"]
FRINGE = 150                                   # a join this far from another net's strap still couples to it

CHANNELS = ("n_sd", "n_gate", "p_gate", "p_sd")
RAILS = {"n": "vss", "p": "vdd"}
EXIT = -1

# Magic's LU.2 and LU.3 grow 14.915 um from the tap contacts, licon.7 inside the strip
LATCHUP_REACH = 14500


@dataclass(frozen=True)
class Placement:
    """One schematic device drawn as one unit, its diffusion's left edge at x.

    mirrored puts the drain on the left. flip draws the unit as the mirror image of itself
    about its own centre, so the image of a unit is exact even where its gate contact snaps.
    """

    device: object
    x: int
    mirrored: bool = False
    flip: bool = False

    @property
    def width(self):
        return unit_width(self.device)

    @property
    def polarity(self):
        return tech.device(self.device.kind)["polarity"]


def unit_width(device):
    return sum(region_widths(device.nf, False, False)) + device.nf * device.l


def mirror_pair(left, right, x, mirrored=False, axis=0):
    """Two placements that are mirror images about the vertical line at axis."""
    width = unit_width(left)
    if unit_width(right) != width or (right.w, right.l, right.nf, right.kind) != (left.w, left.l, left.nf, left.kind):
        raise tech.TechError(f"{left.name} and {right.name} are not the same unit, so they cannot mirror each other")
    if axis % tech.GRID:
        raise tech.TechError(f"axis at {axis} nm is off the {tech.GRID} nm grid")
    return [Placement(left, x, mirrored), Placement(right, 2 * axis - x - width, mirrored, flip=True)]


class RowCell:
    def __init__(self, name, ports, placements, pairs=(), axis=0, exits=(), top_exits=(), exit_at=None, twins=(),
                 reverse_crossings=True):
        self.name = name
        self.exits = list(exits)
        self.top_exits = list(top_exits)
        self.exit_at = {net: tuple(xs) for net, xs in (exit_at or {}).items()}
        self.twins = set(twins)
        self.reversed = {"p_gate", "p_sd"} if reverse_crossings else set()
        self.ports = list(ports)
        self.placements = list(placements)
        self.pairs = [tuple(pair) for pair in pairs]
        self.axis = axis
        self.image = {}
        for a, b in self.pairs:
            self.image[a], self.image[b] = b, a
        names = [placement.device.name for placement in self.placements]
        if len(set(names)) != len(names):
            raise tech.TechError(f"{name}: a device is placed twice")
        if len(set(self.ports)) != len(self.ports):
            raise tech.TechError(f"{name}: a port is listed twice")
        if axis % tech.GRID:
            raise tech.TechError(f"{name}: axis at {axis} nm is off the {tech.GRID} nm grid")
        for placement in self.placements:
            device = placement.device
            if placement.x % tech.GRID:
                raise tech.TechError(f"{name}: {device.name} at x = {placement.x} nm is off the {tech.GRID} nm grid")
            rail = RAILS[placement.polarity]
            if device.body != rail:
                raise tech.TechError(f"{name}: the body of {device.name} is {device.body}, not the row's {rail}")
        for polarity in ("n", "p"):
            self.check_row([p for p in self.placements if p.polarity == polarity])

    def check_row(self, row):
        row = sorted(row, key=lambda placement: placement.x)
        for left, right in zip(row, row[1:]):
            gap = right.x - (left.x + left.width)
            if gap < UNIT_GAP:
                raise tech.TechError(f"{self.name}: {left.device.name} and {right.device.name} are {gap} nm apart, "
                                     f"under difftap.3 ({UNIT_GAP} nm)")

    # units and their terminals, before the rows get their heights

    def draw_units(self):
        units = []
        for placement in self.placements:
            device = placement.device
            scratch = Cell("unit")
            drawn, terminals, _ = draw_unit(
                scratch, device.kind, device.w, device.l, device.nf, device.drain, device.gate, device.source,
                device.body, 0, 0, device.name, mirrored=placement.mirrored)
            scratch.devices.append(drawn)
            if placement.flip:
                for terminal in terminals:
                    terminal.x = placement.width - terminal.x
            units.append((placement, scratch, drawn, terminals))
        return units

    def classify(self, placement, terminal):
        pmos = placement.polarity == "p"
        body = placement.device.body
        if terminal.kind == "gate":
            if terminal.net in RAILS.values():
                raise tech.TechError(f"{self.name}: the gate of {placement.device.name} on {terminal.net} is not routed")
            return "p_gate" if pmos else "n_gate"
        if terminal.net == body:
            return "rail"
        if terminal.net in RAILS.values():
            raise tech.TechError(f"{self.name}: {placement.device.name} has a source or drain on {terminal.net}, "
                                 f"the other row's rail")
        return "p_sd" if pmos else "n_sd"

    # routing

    def choose_joins(self, vias, straps):
        """The met3 joins of each net with tracks in more than one channel, as a tuple of x.

        Mirror images get mirrored x. A twin, a net that is its own mirror image, takes two joins
        that are mirror images of each other. A join is kept off the straps of other nets that lie
        along it, to keep their coupling small.
        """
        spans = {}
        for (channel, net) in vias:
            index = CHANNELS.index(channel)
            low, high = spans.get(net, (index, index))
            spans[net] = (min(low, index), max(high, index))

        # a net that leaves through the bottom or top edge joins a channel below or above the cell
        for net in self.exits + self.top_exits:
            if net not in spans:
                raise tech.TechError(f"{self.name}: exit {net} is on no track")
            low, high = spans[net]
            spans[net] = (EXIT, high) if net in self.exits else (low, len(CHANNELS))
        joined = sorted(net for net, (low, high) in spans.items() if high > low)
        every_x = sorted({x for xs in vias.values() for x in xs})
        joins = {}
        for net in sorted(joined, key=lambda name: (name not in self.exit_at, name)):
            if net in joins:
                continue
            partner = self.image.get(net)
            if net in self.exit_at:
                options = [self.exit_at[net]]
            elif net in self.twins:
                options = [(x, 2 * self.axis - x) for x in self.join_candidates(net, vias, every_x, spans[net], straps)
                           if 2 * (self.axis - x) >= JOIN_PITCH]
            else:
                options = [(x,) for x in self.join_candidates(net, vias, every_x, spans[net], straps)]
            for xs in options:
                choice = {net: xs}
                if partner in joined and partner not in self.exit_at:
                    choice[partner] = tuple(2 * self.axis - x for x in xs)
                    if partner != net and abs(choice[partner][0] - xs[0]) < JOIN_PITCH:
                        continue
                if all(self.join_fits(other, oxs, spans, joins) for other, oxs in choice.items()):
                    joins.update(choice)
                    break
            else:
                raise tech.TechError(f"{self.name}: no room for the met3 join of {net}")
        return joins, spans

    def join_candidates(self, net, vias, every_x, span, straps):
        own = sorted({x for (channel, name), xs in vias.items() if name == net for x in xs})
        centre = sum(own) / len(own)
        spare = range(every_x[0] - 4 * JOIN_PITCH, every_x[-1] + 4 * JOIN_PITCH + 1, tech.GRID * 10)
        reach = JOIN // 2 + STRAP // 2 + FRINGE
        alongside = [x for other, channel, x in straps
                     if other != net and span[0] <= CHANNELS.index(channel) <= span[1]]

        def overlap(x):
            return sum(max(0, reach - abs(x - other)) for other in alongside)

        # the net's own vias by least overlap, then any place by distance, since a far join lengthens the tracks
        return (sorted(own, key=lambda x: (overlap(x), abs(x - centre), x))
                + sorted(spare, key=lambda x: (abs(x - centre), overlap(x), x)))

    @staticmethod
    def join_fits(net, xs, spans, joins):
        """A join keeps m3.2 from every join that shares or neighbours one of its channels.

        The lines of neighbouring channels can sit one pitch apart, closer than two join ends and m3.2.
        """
        low, high = spans[net]
        for other, oxs in joins.items():
            other_low, other_high = spans[other]
            if other_low <= high + 1 and low <= other_high + 1:
                if any(abs(ox - x) < JOIN_PITCH for ox in oxs for x in xs):
                    return False
        return True

    def assign_lines(self, intervals, reverse=False):
        """Lines of one channel, lowest first.

        A mirror pair shares a line where its tracks do not overlap. A pair that crosses takes the
        lowest and the highest line, so the two run apart; reverse swaps which takes which, so the
        two gate channels meet on the same net.
        """
        lines = []

        def fits(line, span):
            return all(span[1] + TRACK_GAP <= other[0] or other[1] + TRACK_GAP <= span[0] for other in line.values())

        def put(net):
            for index in range(len(lines) + 1):
                if index == len(lines):
                    lines.append({})
                if fits(lines[index], intervals[net]):
                    lines[index][net] = intervals[net]
                    return index

        crossing = []
        done = set()
        for net in sorted(intervals, key=lambda name: (intervals[name][0], name)):
            if net in done:
                continue
            partner = self.image.get(net)
            if partner in intervals and partner not in done and partner != net:
                first, second = sorted((net, partner))
                done.update((first, second))
                index = put(first)
                if fits(lines[index], intervals[second]):
                    lines[index][second] = intervals[second]
                else:
                    del lines[index][first]
                    crossing.append((second, first) if reverse else (first, second))
            else:
                put(net)
                done.add(net)
        lines = [line for line in lines if line]
        for low, high in crossing:
            lines = [{low: intervals[low]}] + lines + [{high: intervals[high]}]
        return [{net: index for index, line in enumerate(lines) for net in line}, len(lines)]

    def build(self):
        cell = Cell(self.name, ports=list(self.ports))
        units = self.draw_units()
        rows = {polarity: [unit for unit in units if unit[0].polarity == polarity] for polarity in ("n", "p")}

        # terminals by channel, in x
        terminals = []
        for placement, _, _, unit_terminals in units:
            for terminal in unit_terminals:
                channel = self.classify(placement, terminal)
                terminals.append((placement, terminal, channel, placement.x + terminal.x))
        vias = {}
        for _, terminal, channel, x in terminals:
            if channel != "rail":
                vias.setdefault((channel, terminal.net), []).append(x)
        if not vias and not terminals:
            raise tech.TechError(f"{self.name}: nothing to draw")

        straps = [(terminal.net, "n_sd" if placement.polarity == "n" else "p_sd", x) if channel == "rail"
                  else (terminal.net, channel, x) for placement, terminal, channel, x in terminals]
        joins, spans = self.choose_joins(vias, straps)
        intervals = {channel: {} for channel in CHANNELS}
        for (channel, net), xs in vias.items():
            xs = xs + list(joins.get(net, ()))
            intervals[channel][net] = (min(xs) - PAD, max(xs) + PAD)
        lines = {channel: self.assign_lines(intervals[channel], reverse=channel in self.reversed)
                 for channel in CHANNELS}

        # heights, bottom up
        finger = {polarity: max((u[2].w // u[2].nf for u in rows[polarity]), default=0) for polarity in rows}
        track_y = {}
        rail_y = {}
        cursor = 0
        n_bottom = p_top = None
        if rows["n"]:
            cursor = STRIP + R["m1.2"] + VIA_REACH
            cursor = self.place_lines(track_y, "n_sd", lines, cursor)
            n_bottom = max(cursor - TRACK_PITCH + TRACK // 2, STRIP) + CLEARANCE + ENDCAP
            cursor = n_bottom + finger["n"] + GATE_HEAD_GAP + GATE_HEAD + CLEARANCE + TRACK // 2
            cursor = self.place_lines(track_y, "n_gate", lines, cursor)
        if rows["p"]:
            cursor = self.place_lines(track_y, "p_gate", lines, cursor)
            p_top = cursor - TRACK_PITCH + TRACK // 2 + CLEARANCE + finger["p"] + GATE_HEAD_GAP + GATE_HEAD
            cursor = p_top + ENDCAP + CLEARANCE + TRACK // 2
            cursor = self.place_lines(track_y, "p_sd", lines, cursor)
            strip_bottom = max(cursor - TRACK_PITCH + VIA_REACH + R["m1.2"], p_top + ENDCAP + CLEARANCE)

        # every source and drain within reach of its strip
        for placement, _, drawn, _ in units:
            f = drawn.w // drawn.nf
            if placement.polarity == "n":
                farthest, rule, strip = n_bottom + f - STRIP, "LU.2", "p-tap"
            else:
                farthest, rule, strip = strip_bottom - (p_top - f), "LU.3", "n-tap"
            if farthest > LATCHUP_REACH:
                raise tech.TechError(
                    f"{self.name}: {drawn.name} reaches {farthest / 1000:.3f} um from its {strip} strip, over the "
                    f"{LATCHUP_REACH / 1000:.1f} um that keeps {rule}; draw narrower fingers")

        # units, flipped in the pMOS row so that the heads face down
        diffusion = {"n": [], "p": []}
        for placement, scratch, drawn, _ in units:
            f = drawn.w // drawn.nf
            x = placement.x + (placement.width if placement.flip else 0)
            if placement.polarity == "n":
                cell.place(scratch, x, n_bottom, flip_x=placement.flip)
                diffusion["n"].append((placement.x, n_bottom, placement.x + placement.width, n_bottom + f))
            else:
                cell.place(scratch, x, p_top, flip_x=placement.flip, flip_y=True)
                diffusion["p"].append((placement.x, p_top - f, placement.x + placement.width, p_top))
        for polarity, boxes in diffusion.items():
            if boxes:
                kind = rows[polarity][0][0].device.kind
                device_layers(cell, kind, min(b[0] for b in boxes), min(b[1] for b in boxes),
                              max(b[2] for b in boxes), max(b[3] for b in boxes))

        # extent of the strips
        xs = [b[0] for boxes in diffusion.values() for b in boxes] + [b[2] for boxes in diffusion.values() for b in boxes]
        xs += [edge for channel in intervals.values() for span in channel.values() for edge in span]
        xs += [x + sign * JOIN // 2 for each in joins.values() for x in each for sign in (-1, 1)]
        x0, x1 = tech.snap(min(xs) - MARGIN), tech.snap(max(xs) + MARGIN)
        if rows["n"]:
            ptap(cell, x0, 0, x1, STRIP)
            rail_y["vss"] = STRIP // 2
        if rows["p"]:
            ntap(cell, x0, strip_bottom, x1, strip_bottom + STRIP)
            well_bottom = p_top - finger["p"] - R["difftap.8"]
            cell.add("nwell", x0 - R["difftap.10"], well_bottom, x1 + R["difftap.10"], strip_bottom)
            rail_y["vdd"] = strip_bottom + STRIP // 2
        top = strip_bottom + STRIP if rows["p"] else None
        if self.top_exits and top is None:
            raise tech.TechError(f"{self.name}: a top exit needs the pMOS row and its strip")

        # straps from every terminal to its track or rail
        for placement, terminal, channel, x in terminals:
            if placement.polarity == "n":
                y0, y1 = n_bottom + terminal.y0, n_bottom + terminal.y1
            else:
                y0, y1 = p_top - terminal.y1, p_top - terminal.y0
            if channel == "rail":
                target = rail_y[terminal.net]
            else:
                target = track_y[(channel, lines[channel][0][terminal.net])]
                via1(cell, x, target)
            low = min(y0, target - VIA_REACH)
            high = max(y1, target + VIA_REACH)
            cell.add("met1", x - STRAP // 2, low, x + STRAP // 2, high)

        # tracks and joins
        for channel in CHANNELS:
            for net, (start, stop) in intervals[channel].items():
                y = track_y[(channel, lines[channel][0][net])]
                cell.add("met2", start, y - TRACK // 2, stop, y + TRACK // 2)
        for net, each in joins.items():
            ys = [track_y[(channel, lines[channel][0][net])] for channel in CHANNELS if net in intervals[channel]]
            for x in each:
                for y in ys:
                    via2(cell, x, y)
                low = 0 if net in self.exits else min(ys) - JOIN // 2
                high = top if net in self.top_exits else max(ys) + JOIN // 2
                cell.add("met3", x - JOIN // 2, low, x + JOIN // 2, high)
        self.exit_x = {net: joins[net] for net in self.exits + self.top_exits}
        self.top = top

        # one label a port
        for net in self.ports:
            if net in rail_y:
                port_label(cell, "met1", net, tech.snap((x0 + x1) / 2), rail_y[net])
                continue
            channel = next((c for c in CHANNELS if net in intervals[c]), None)
            if channel is None:
                raise tech.TechError(f"{self.name}: port {net} is on no device")
            start, stop = intervals[channel][net]
            port_label(cell, "met2", net, tech.snap((start + stop) / 2), track_y[(channel, lines[channel][0][net])])
        return cell

    @staticmethod
    def place_lines(track_y, channel, lines, cursor):
        """Centres of a channel's lines from cursor up; returns the next free centre."""
        for index in range(lines[channel][1]):
            track_y[(channel, index)] = cursor
            cursor += TRACK_PITCH
        return cursor


def main(name, build, argv=None):
    """The command line of a row cell: python3 -m phetile.cells.NAME OUTDIR."""
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 1:
        print(f"usage: python3 -m phetile.cells.{name} OUTDIR", file=sys.stderr)
        return 2
    try:
        cell = build()
    except tech.TechError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    cell.write_views(args[0], f"python3 -m phetile.cells.{name} {args[0]}")
    return 0
