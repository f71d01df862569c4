"""The array compiler: one pattern, one object, three views."""

import argparse
import math
import sys
from dataclasses import dataclass, field

from . import tech
from .cell import Cell
from .pattern import DUMMY, PatternError, letter_map, parse
from .primitives.contact import via1, via2
from .primitives.guard_ring import guard_ring, ntap_ring
from .primitives.mos import (ENDCAP, GATE_HEAD, GATE_HEAD_GAP, SPLIT_FINGER, STRAP, device_layers, draw_unit,
                             region_widths)
from .primitives.wire import port_label

R = tech.RULES

TRACK = 260
TRACK_PITCH = 540
# a comparator's drains keep this much more from their neighbouring tracks and straps, because coupling loads them
DRAIN_SPACING = 500
ISLAND_GAP = 340
STRAP_TO_UNITS = 400
VIA_REACH = R["via.1a"] // 2 + R["via.5a"]
JOIN = R["via2.1a"] + 2 * R["m3.4"]
RING_CLEARANCE = 400

# Magic's LU.2 check grows 14.915 um from the tap contacts, which sit licon.7 inside the ring,
# so sources and drains are kept within 14.5 um of the ring's inner edge
LATCHUP_REACH = 14500


@dataclass
class Tiling:
    """What the steps of Array.build share: unit and strap places, tracks, joins, drain columns and diffusion."""

    mirrored: list
    unit_x: list
    strap_left: list
    strap_right: list
    x_strap_left: list
    x_strap_right: list
    tracks: dict = field(default_factory=dict)
    diffusion: list = field(default_factory=list)
    joins: dict = field(default_factory=dict)
    links: dict = field(default_factory=dict)
    columns: list = field(default_factory=list)

    def straps(self):
        return list(zip(self.strap_left, self.x_strap_left)) + list(zip(self.strap_right, self.x_strap_right))


def default_nets(letter):
    low = letter.lower()
    return {"drain": f"d{low}", "gate": f"g{low}", "source": "s"}


class Array:
    def __init__(self, pattern, device="nfet_01v8_lvt", w=1500, l=600, nf=2, nets=None,
                 body=None, name="array", ratio=None, groups=None, bare=False, ports=None, drain_spacing=0,
                 facing=False):
        self.spec = tech.device(device)
        # sizes and the pattern's extent are bounded before the pattern is read or anything drawn
        tech.check_array_size(w, l, nf)
        check_pattern_size(pattern)
        self.pattern = parse(pattern, groups=groups, ratio=ratio)
        self.device = self.spec["name"]
        self.w, self.l, self.nf = w, l, nf
        if w % nf or (w // nf) % tech.GRID:
            raise tech.TechError(f"W = {w} nm does not split into {nf} fingers on the {tech.GRID} nm grid")
        tech.check_size(w // nf, l)
        self.pmos = self.spec["polarity"] == "p"
        self.body = body or ("vdd" if self.pmos else "vss")
        self.name = name
        self.nets = {letter: dict(default_nets(letter), **(nets or {}).get(letter, {}))
                     for letter in self.pattern.groups}
        self.nets[DUMMY] = {"drain": self.body, "gate": self.body, "source": self.body}
        self.mirror = self.pattern.mirror_map()
        self.bare = bare
        self.port_order = ports
        if drain_spacing < 0 or drain_spacing % tech.GRID:
            raise tech.TechError(f"drain spacing of {drain_spacing} nm is not a length on the {tech.GRID} nm grid")
        self.drain_spacing = drain_spacing
        self.facing = facing
        if facing:
            self.check_facing()

    def check_facing(self):
        """Facing rows take two fingers a unit, at most two rows, and drains on nets of their own."""
        if self.nf != 2:
            raise tech.TechError(f"facing rows take units of 2 fingers, not {self.nf}, so that the sources lie "
                                 f"at the unit's ends, clear of the gate contact")
        if len(self.pattern.rows) > 2:
            raise tech.TechError(f"facing rows take one or two rows, not {len(self.pattern.rows)}")
        if self.w // self.nf < SPLIT_FINGER:
            raise tech.TechError(f"facing rows take fingers of at least {SPLIT_FINGER / 1000:g} um for their split "
                                 f"contacts, not {self.w // self.nf / 1000:g} um")
        drains = {self.nets[letter]["drain"] for letter in self.pattern.groups}
        others = {self.nets[letter][role] for letter in self.pattern.groups for role in ("gate", "source")}
        shared = sorted(drains & (others | {self.body}))
        if shared or len(drains) != len(self.pattern.groups):
            raise tech.TechError(f"facing rows need each group's drain on a net of its own "
                                 f"({', '.join(shared) or 'two groups share a drain'})")

    # net orders

    def source_nets(self):
        return sorted({self.nets[g]["source"] for g in self.pattern.groups} - {self.body})

    def base_sd_order(self):
        order = self.source_nets()
        for letter in self.pattern.groups:
            net = self.nets[letter]["drain"]
            if net not in order and net != self.body:
                order.append(net)
        return order + [self.body]

    def base_gate_order(self):
        order = []
        for letter in self.pattern.groups:
            net = self.nets[letter]["gate"]
            if net not in order and net != self.body:
                order.append(net)
        return order + [self.body]

    def rename(self, order, mapping):
        """Apply a letter map to a list of nets, by the groups that own them."""
        if not mapping:
            return list(order)
        lookup = {}
        for letter, image in mapping.items():
            for role in ("drain", "gate", "source"):
                lookup.setdefault(self.nets[letter][role], self.nets[image][role])
        return [lookup.get(net, net) for net in order]

    def row_order(self, base, mapping, present):
        """Track order of a row's nets; a net that two groups share keeps a track where renaming drops it."""
        order = []
        for net in self.rename(base, mapping) + base:
            if net in present and net not in order:
                order.append(net)
        return order

    def row_nets(self, row):
        sd = {self.nets[letter][role] for letter in set(row) for role in ("drain", "source")}
        gates = {self.nets[letter]["gate"] for letter in set(row)}
        return sd, gates

    def strapped_nets(self):
        """Nets whose tracks lie in more than one row, and the body.

        Facing rows carry their drains on one channel between them, so only sources and gates count.
        """
        tracks = {}
        for row in self.pattern.rows:
            sd, gates = self.row_nets(row)
            if self.facing:
                sd = {self.nets[letter]["source"] for letter in set(row)}
            for net in list(sd) + list(gates):
                tracks[net] = tracks.get(net, 0) + 1
        return {net for net, count in tracks.items() if count > 1} | {self.body}

    def strap_order(self, side):
        """Straps on one side, innermost first; the body strap is always outermost.

        A net goes on one side only, and its mirror image on the other, so the two
        halves of a mirror-symmetric pattern carry equal wiring.
        """
        strapped = self.strapped_nets()
        order = self.source_nets()
        for letter in self.pattern.groups:
            for role in ("drain", "gate"):
                net = self.nets[letter][role]
                if net not in order and net != self.body:
                    order.append(net)
        order = [net for net in order if net in strapped]
        if self.mirror:
            image = dict(zip(order, self.rename(order, self.mirror)))
            left = [net for net in order
                    if image[net] not in order or order.index(net) <= order.index(image[net])]
        else:
            left = order
        if side == "right":
            left = self.rename(left, self.mirror) if self.mirror else []
        return left + [self.body]

    def pitches(self, order, pitch=TRACK_PITCH):
        """Offsets of tracks or straps in this order from the first.

        Neighbours lie a pitch apart, and drain_spacing more where a drain meets another net.
        """
        drains = {self.nets[letter]["drain"] for letter in self.pattern.groups} - {self.body}
        offsets, offset = [], 0
        for index, net in enumerate(order):
            if index:
                apart = net != order[index - 1] and {net, order[index - 1]} & drains
                offset += pitch + (self.drain_spacing if apart else 0)
            offsets.append(offset)
        return offsets

    def axis(self, tiling):
        """The x of the array's vertical axis, midway between its outer units' edges."""
        width = sum(region_widths(self.nf, False, False)) + self.nf * self.l
        return (tiling.unit_x[0][0] + tiling.unit_x[-1][0] + width) // 2

    # unit terminals

    def terminal_nets(self, letter, mirrored):
        nets = self.nets[letter]
        return [nets["source"] if (index % 2 == 0) != mirrored else nets["drain"] for index in range(self.nf + 1)]

    def touches(self, left, left_flip, right, right_flip):
        return self.terminal_nets(left, left_flip)[-1] == self.terminal_nets(right, right_flip)[0]

    def most_shared(self, row, closing=None):
        """Flips of a row with the most shared boundaries, then the fewest flips.

        closing(flip) scores the last unit's outer boundary; a symmetric row counts its half twice.
        """
        weight = 1 if closing is None else 2
        best = {flip: (0, [flip]) for flip in (False, True)}
        for column in range(1, len(row)):
            step = {}
            for flip in (False, True):
                options = [(score + weight * self.touches(row[column - 1], previous, row[column], flip),
                            flips + [flip]) for previous, (score, flips) in best.items()]
                step[flip] = max(options, key=lambda option: (option[0], -sum(option[1])))
            best = step
        if closing is not None:
            best = {flip: (score + closing(flip), flips) for flip, (score, flips) in best.items()}
        return max(best.values(), key=lambda option: (option[0], -sum(option[1])))

    def best_flips(self, row):
        """Mirror odd-finger units so that the most neighbours share a terminal.

        Where the pattern is mirror-symmetric, a symmetric choice is taken whenever it shares as
        many boundaries, so the columns keep a symmetric pitch and a common centroid stays common.
        """
        if self.nf % 2 == 0:
            return [False] * len(row)
        score, flips = self.most_shared(row)
        if self.mirror and len(row) % 2 == 0:
            left = row[:len(row) // 2]
            image = self.mirror[left[-1]]
            mirrored_score, mirrored = self.most_shared(left, lambda flip: self.touches(left[-1], flip, image, not flip))
            if mirrored_score >= score:
                return mirrored + [not flip for flip in reversed(mirrored)]
        return flips

    def build(self):
        cell = Cell(self.name)
        tiling = self.columns()
        (self.tile_facing if self.facing else self.tile)(cell, tiling)
        self.strap(cell, tiling)
        self.finish(cell, tiling)
        self.tiling = tiling
        return cell

    def columns(self):
        """Flips, shared boundaries, strap places and unit places, all fixed before any row is drawn."""
        rows = self.pattern.rows
        columns = len(rows[0])
        mirrored = [self.best_flips(row) for row in rows]

        # a column boundary is shared only where it is shared in every row
        shared = []
        for column in range(columns - 1):
            shared.append(all(
                self.terminal_nets(row[column], mirrored[r][column])[-1]
                == self.terminal_nets(row[column + 1], mirrored[r][column + 1])[0]
                for r, row in enumerate(rows)))

        strap_left = self.strap_order("left")
        strap_right = self.strap_order("right")
        # facing rows join their sections on met3 at the strap places, which need m3.2 between joins
        pitch = max(TRACK_PITCH, JOIN + R["m3.2"]) if self.facing else TRACK_PITCH
        steps = self.pitches(list(reversed(strap_left)), pitch)
        x_strap_left = list(reversed([TRACK // 2 + step for step in steps]))
        x = x_strap_left[0] + STRAP // 2 + STRAP_TO_UNITS
        unit_x = []
        for column in range(columns):
            left = column > 0 and shared[column - 1]
            right = column < columns - 1 and shared[column]
            unit_x.append((x, left, right))
            x += sum(region_widths(self.nf, left, right)) + self.nf * self.l
            if column < columns - 1 and not shared[column]:
                x += ISLAND_GAP
        x_strap_right = [x + STRAP_TO_UNITS + STRAP // 2 + step for step in self.pitches(strap_right, pitch)]
        return Tiling(mirrored, unit_x, strap_left, strap_right, x_strap_left, x_strap_right)

    def tile(self, cell, tiling):
        """Rows of units, bottom row first, each terminal strapped to its row's track."""
        rows = self.pattern.rows
        finger = self.w // self.nf
        cursor = 0
        row_devices = {}
        for r in reversed(range(len(rows))):
            row = rows[r]
            mapping = letter_map(rows[0], row)
            present, gates = self.row_nets(row)
            sd_order = self.row_order(self.base_sd_order(), mapping, present)
            gate_order = self.row_order(self.base_gate_order(), mapping, gates)

            bottom_up = list(reversed(sd_order))
            sd_y = {net: cursor + TRACK // 2 + step for net, step in zip(bottom_up, self.pitches(bottom_up))}
            cursor = sd_y[bottom_up[-1]] - TRACK // 2 + TRACK_PITCH
            y_diff = cursor - TRACK_PITCH + TRACK + 300 + ENDCAP
            head_top = y_diff + finger + GATE_HEAD_GAP + GATE_HEAD
            gate_y = {}
            for index, net in enumerate(gate_order):
                gate_y[net] = head_top + 300 + TRACK // 2 + index * TRACK_PITCH
            cursor = head_top + 300 + len(gate_order) * TRACK_PITCH

            gate_npc = []
            for column, letter in enumerate(row):
                x0, left, right = tiling.unit_x[column]
                nets = self.nets[letter]
                device, terminals, width = draw_unit(
                    cell, self.device, self.w, self.l, self.nf, nets["drain"], nets["gate"], nets["source"],
                    self.body, x0, y_diff, letter, left_shared=left, right_shared=right,
                    mirrored=tiling.mirrored[r][column])
                # source and drain regions, as LU.2 leaves the channel out
                edge = x0
                for region in region_widths(self.nf, left, right):
                    tiling.diffusion.append((edge, y_diff, edge + region, y_diff + finger))
                    edge += region + self.l
                row_devices[(r, column)] = (device, letter)
                gate_npc += [terminal.npc for terminal in terminals if terminal.kind == "gate"]
                for terminal in terminals:
                    if terminal.kind == "gate":
                        ty = gate_y[terminal.net]
                        cell.add("met1", terminal.x - STRAP // 2, terminal.y0, terminal.x + STRAP // 2, ty + VIA_REACH)
                    else:
                        ty = sd_y[terminal.net]
                        cell.add("met1", terminal.x - STRAP // 2, ty - VIA_REACH, terminal.x + STRAP // 2, terminal.y1)
                    via1(cell, terminal.x, ty)
                    tiling.tracks.setdefault((terminal.net, ty), set()).add(terminal.x)

            # npc of neighbouring gate contacts closer than npc.2 is merged
            for bridge in gap_bridges(gate_npc, R["npc.2"]):
                cell.add("npc", *bridge)

        self.number(cell, row_devices)

    def number(self, cell, row_devices):
        """Name the devices in reading order, top row first."""
        count = {}
        for r, row in enumerate(self.pattern.rows):
            for column in range(len(row)):
                device, letter = row_devices[(r, column)]
                count[letter] = count.get(letter, 0) + 1
                name = f"{letter}{count[letter]}"
                cell.devices.append(device.__class__(**{**device.__dict__, "name": name, "group": letter,
                                                        "row": r, "column": column}))

    def tile_facing(self, cell, tiling):
        """Rows that turn their drains into one channel between them, sources and gates outward.

        The lower row is drawn upside down, so both rows have their gate heads on their outer side.
        Each outer side holds, from the heads outward, the row's source tracks, its gate tracks and
        the body track; a dummy's drain runs outward through its gate contact to the body track.
        Contacts are split (draw_unit), so no drain wire runs beside a source wire. A drain's lines
        are joined inside the channel (join_drain) and a source's tracks beside it (join_sources).
        """
        rows = self.pattern.rows
        finger = self.w // self.nf
        bottom = rows[-1]
        drains = [net for net in self.base_sd_order() if net in {self.nets[g]["drain"] for g in self.pattern.groups}]

        def outer(row):
            mapping = letter_map(bottom, row) if row is not bottom else None
            present = {self.nets[letter][role] for letter in set(row) for role in ("source", "gate")}
            if DUMMY in row or self.body in present:
                present.add(self.body)
            gates = self.row_order(self.base_gate_order()[:-1], mapping, present)
            sources = self.row_order(self.source_nets() + [self.body], mapping, present)
            return [net for net in sources if net != self.body] + gates + [self.body] * (self.body in present)

        def lines(order, start, step):
            offsets = self.pitches(order)
            return {net: start + step * offset for net, offset in zip(order, offsets)}, start + step * offsets[-1]

        # heights, bottom up; each row's drains take lines of their own in the channel, the upper row's
        # nested round the lower row's, so that a net drained in both rows has its two lines side by side
        def present(row):
            return {self.nets[letter]["drain"] for letter in set(row) if letter != DUMMY}

        below = outer(bottom)
        outer_y, last = lines(list(reversed(below)), TRACK // 2, 1)
        y_low = last + TRACK // 2 + GATE_HEAD + GATE_HEAD_GAP
        lower = [net for net in drains if net in present(bottom)]
        channel = [(net, len(rows) - 1) for net in lower]
        if len(rows) == 2:
            upper = self.row_order(drains, letter_map(bottom, rows[0]), present(rows[0]))
            upper.sort(key=lambda net: -lower.index(net) if net in lower else len(upper))
            channel += [(net, 0) for net in upper]
        offsets = self.pitches([net for net, _ in channel])
        start = y_low + finger + TRACK // 2
        channel_y = {(net, r): start + offset for (net, r), offset in zip(channel, offsets)}
        last = start + offsets[-1]
        places = [(len(rows) - 1, y_low, True)]
        if len(rows) == 2:
            y_high = last + TRACK // 2
            above = outer(rows[0])
            top_y, _ = lines(above, y_high + finger + GATE_HEAD_GAP + GATE_HEAD + TRACK // 2, 1)
            places.append((0, y_high, False))
        else:
            top_y = {}

        row_devices = {}
        columns = []
        for r, y_diff, flipped in places:
            row = rows[r]
            section = outer_y if flipped else top_y
            gate_npc = []
            for column, letter in enumerate(row):
                x0, left, right = tiling.unit_x[column]
                nets = self.nets[letter]
                scratch = Cell("unit")
                device, terminals, _ = draw_unit(
                    scratch, self.device, self.w, self.l, self.nf, nets["drain"], nets["gate"], nets["source"],
                    self.body, x0, 0, letter, left_shared=left, right_shared=right, split=True)
                scratch.devices.append(device)
                if flipped:
                    cell.place(scratch, 0, y_diff + finger, flip_y=True)
                else:
                    cell.place(scratch, 0, y_diff)
                row_devices[(r, column)] = (cell.devices.pop(), letter)
                edge = x0
                for region in region_widths(self.nf, left, right):
                    tiling.diffusion.append((edge, y_diff, edge + region, y_diff + finger))
                    edge += region + self.l
                for terminal in terminals:
                    y0, y1 = terminal.y0 + y_diff, terminal.y1 + y_diff
                    if flipped:
                        y0, y1 = y_diff + finger - terminal.y1, y_diff + finger - terminal.y0
                    if terminal.kind == "gate":
                        npc = terminal.npc.flipped(False, True).moved(0, y_diff + finger) if flipped \
                            else terminal.npc.moved(0, y_diff)
                        gate_npc.append(npc)
                    inward = terminal.kind == "sd" and terminal.net == nets["drain"] and letter != DUMMY
                    ty = channel_y[(terminal.net, r)] if inward else section[terminal.net]
                    foot, head = min(y0, ty - VIA_REACH), max(y1, ty + VIA_REACH)
                    cell.add("met1", terminal.x - STRAP // 2, foot, terminal.x + STRAP // 2, head)
                    if inward:
                        columns.append((terminal.x, terminal.net, foot, head))
                    via1(cell, terminal.x, ty)
                    tiling.tracks.setdefault((terminal.net, ty), set()).add(terminal.x)
            for bridge in gap_bridges(gate_npc, R["npc.2"]):
                cell.add("npc", *bridge)

        tiling.columns = columns
        self.join_sources(cell, tiling, channel_y)
        for net in drains:
            self.join_drain(cell, tiling, net, channel_y)

        self.number(cell, row_devices)

    def join_sources(self, cell, tiling, channel_y):
        """Join each source net's rows on a column of its own beside the drain channel.

        The join is met2 where no other net's track lies between the rows' tracks, else met3. With
        no column clear of the channel, a net takes the axis where it has a column there on every
        track, and otherwise a side strap (strap).
        """
        middle = self.axis(tiling)
        ends = [x for (net, y), xs in tiling.tracks.items() if y in channel_y.values() for x in xs]
        clear = JOIN // 2 + VIA_REACH + R["m3.2"]
        for net in self.source_nets():
            ys = sorted(y for name, y in tiling.tracks if name == net)
            if len(ys) < 2:
                continue
            common = set.intersection(*(tiling.tracks[(net, y)] for y in ys))
            outside = [x for x in common if not ends or x < min(ends) - clear or x > max(ends) + clear]
            if not outside:
                if middle in common:
                    self.join(cell, tiling, net, middle, ys, ys[0], ys[-1])
                continue
            column = min(outside, key=lambda x: (abs(x - middle), x))
            gap = self.island_gap(tiling, column)
            x = column if gap is None else gap
            crossed = any(name != net and ys[0] < y < ys[-1] and min(xs) - clear <= x <= max(xs) + clear
                          for (name, y), xs in tiling.tracks.items())
            if crossed:
                self.join(cell, tiling, net, column, ys, ys[0], ys[-1])
                continue
            for y in ys:
                tiling.tracks[(net, y)].add(x)
            cell.add("met2", x - TRACK // 2, ys[0], x + TRACK // 2, ys[-1])
            tiling.links[net] = (x, ys[0], ys[-1])

    def island_gap(self, tiling, x):
        """The middle of the gap between the unit with its end column at x and its outer neighbour."""
        spans = [(x0, x0 + sum(region_widths(self.nf, left, right)) + self.nf * self.l)
                 for x0, left, right in tiling.unit_x]
        for column, (x0, x1) in enumerate(spans):
            if not x0 <= x <= x1:
                continue
            if x < (x0 + x1) / 2 and column > 0 and spans[column - 1][1] < x0:
                return tech.snap((spans[column - 1][1] + x0) / 2)
            if x > (x0 + x1) / 2 and column < len(spans) - 1 and x1 < spans[column + 1][0]:
                return tech.snap((x1 + spans[column + 1][0]) / 2)
        return None

    def join_drain(self, cell, tiling, net, channel_y):
        """Join a drain's line in each row: in met1 where the lines lie side by side, else in met3.

        The met3 join is placed where no other net's column runs between the lines, then where the
        lines need the least extension, then nearest the axis, m3.2 clear of every other join.
        """
        ys = sorted(y for (name, _), y in channel_y.items() if name == net)
        if len(ys) < 2:
            return
        low, high = ys
        channel, columns = channel_y.values(), tiling.columns
        middle = self.axis(tiling)
        spans = {y: (min(tiling.tracks[(net, y)]), max(tiling.tracks[(net, y)])) for y in (low, high)}

        def crossed(x, bottom, top):
            return any(cx == x and name != net and y1 > bottom and y0 < top for cx, name, y0, y1 in columns)

        def reach(x):
            return sum(max(first - x, x - last, 0) for first, last in spans.values())

        if not any(low < y < high for y in channel):
            links = sorted((abs(x - middle), x) for y in (low, high) for x in tiling.tracks[(net, y)]
                           if not reach(x) and not crossed(x, low - VIA_REACH, high + VIA_REACH))
            if links:
                x = links[0][1]
                cell.add("met1", x - STRAP // 2, low - VIA_REACH, x + STRAP // 2, high + VIA_REACH)
                for y in (low, high):
                    if x not in tiling.tracks[(net, y)]:
                        via1(cell, x, y)
                        tiling.tracks[(net, y)].add(x)
                tiling.links[net] = (x, low, high)
                return
        # a line stretched to its join must stay clear of a source's met2 join beside the channel
        walls = [x for name, (x, _, _) in tiling.links.items() if name in self.source_nets()]
        clear = TRACK // 2 + VIA_REACH + R["m2.2"]
        places = {x for xs in tiling.tracks.values() for x in xs} | {middle}
        free = [x for x in places if all(abs(x - other) >= JOIN + R["m3.2"] or top < low or high < bottom
                                         for other, bottom, top in tiling.joins.values())
                and not any(min(x, *(span[0] for span in spans.values())) - clear <= wall
                            <= max(x, *(span[1] for span in spans.values())) + clear for wall in walls)]
        if not free:
            raise tech.TechError(f"facing rows: no place for the met3 join of {net}")
        x = min(free, key=lambda x: (crossed(x, low, high), reach(x), abs(x - middle), x))
        self.join(cell, tiling, net, x, [low, high], low, high)

    def strap(self, cell, tiling):
        """Side straps that join the rows, and each track from its first to its last via.

        A strap spans its mirror image's rows too, so both halves carry equal metal.
        """
        tracks = tiling.tracks
        self.body_straps = []
        span = {}
        for net, ty in tracks:
            low, high = span.get(net, (ty, ty))
            span[net] = (min(low, ty), max(high, ty))
        image = dict(zip(tiling.strap_left, tiling.strap_right)) if self.mirror else {}
        image.update({value: key for key, value in image.items()})
        # facing rows join their sections in met3, a net on its own strap in the middle where it has one
        middle = self.middle_joins(tiling) if self.facing else {}
        for net, sx in tiling.straps():
            ys = sorted(ty for track_net, ty in tracks if track_net == net)
            if not ys or net in middle or net in tiling.joins or net in tiling.links:
                continue
            low, high = span[net]
            partner = image.get(net)
            if partner in span:
                low, high = min(low, span[partner][0]), max(high, span[partner][1])
            if self.facing and net != self.body:
                self.join(cell, tiling, net, sx, ys, low, high)
                continue
            strap = cell.add("met1", sx - STRAP // 2, low - VIA_REACH, sx + STRAP // 2, high + VIA_REACH)
            if net == self.body:
                self.body_straps.append(strap)
            for ty in ys:
                via1(cell, sx, ty)
                tracks[(net, ty)].add(sx)
        for net, x in middle.items():
            ys = sorted(ty for track_net, ty in tracks if track_net == net)
            self.join(cell, tiling, net, x, ys, ys[0], ys[-1])
        for (net, ty), xs in tracks.items():
            cell.add("met2", min(xs) - VIA_REACH, ty - TRACK // 2, max(xs) + VIA_REACH, ty + TRACK // 2)

    @staticmethod
    def join(cell, tiling, net, x, ys, low, high):
        for ty in ys:
            via2(cell, x, ty)
            tiling.tracks[(net, ty)].add(x)
        cell.add("met3", x - JOIN // 2, low - JOIN // 2, x + JOIN // 2, high + JOIN // 2)
        tiling.joins[net] = (x, low, high)

    def middle_joins(self, tiling):
        """Drains and sources with a strap on the array's axis on every one of their tracks, joined there.

        A gate keeps to its side places, because on the axis its join would cross the drain channel.
        """
        middle = self.axis(tiling)
        gates = {nets["gate"] for nets in self.nets.values()}
        found = {}
        for net, _ in tiling.straps():
            ys = [ty for track_net, ty in tiling.tracks if track_net == net]
            if net == self.body or net in gates or net in tiling.joins or net in tiling.links:
                continue
            if len(ys) > 1 and all(middle in tiling.tracks[(net, ty)] for ty in ys):
                found[net] = middle
        return found

    def finish(self, cell, tiling):
        """Port labels, implants, ports, header notes and the ring."""
        tracks = tiling.tracks

        # one port label a net, on a strap or else on its track
        self.labelled = {}
        for net, sx in tiling.straps():
            ys = sorted(ty for track_net, ty in tracks if track_net == net)
            if ys and net not in self.labelled and net not in tiling.joins and net not in tiling.links:
                self.labelled[net] = ("met1", sx, tech.snap((ys[0] + ys[-1]) / 2))
        for (net, ty), xs in sorted(tracks.items(), key=lambda item: item[0][1]):
            if net not in self.labelled:
                self.labelled[net] = ("met2", tech.snap((min(xs) + max(xs)) / 2), ty)
        for net, (metal, lx, ly) in self.labelled.items():
            port_label(cell, metal, net, lx, ly)

        # implant, threshold layer and n-well over every unit
        diffusion = tiling.diffusion
        device_layers(cell, self.device, min(d[0] for d in diffusion), min(d[1] for d in diffusion),
                      max(d[2] for d in diffusion), max(d[3] for d in diffusion))

        nets = {net for net, _ in tracks}
        self.ports = [self.body] + sorted(nets - {self.body})
        if self.port_order is not None:
            if sorted(self.port_order) != sorted(self.ports):
                raise ValueError(f"ports {self.port_order} are not the array's nets {self.ports}")
            self.ports = list(self.port_order)
        cell.ports = self.ports
        cell.notes.append(f"pattern {self.pattern.text}")
        cell.notes.append(self.centroid_note(cell))
        if self.bare:
            rule = "LU.3" if self.pmos else "LU.2"
            cell.notes.append(f"bare array without taps: the parent cell must tie {self.body} within {rule} of every unit")
        else:
            self.add_ring(cell, diffusion)

    def add_ring(self, cell, diffusion):
        """Close the array in a tap ring of the body's kind and tie the outer body straps to it.

        An nMOS array takes a p-tap ring on the substrate, a pMOS array an n-tap ring in its n-well.
        """
        x0, y0, x1, y1 = cell.bbox()
        hole = (x0 - RING_CLEARANCE, y0 - RING_CLEARANCE, x1 + RING_CLEARANCE, y1 + RING_CLEARANCE)
        check_latchup(diffusion, hole, "n-tap" if self.pmos else "p-tap")
        outer = (ntap_ring if self.pmos else guard_ring)(cell, *hole)
        self.tie_body_straps(cell, hole, (x0 + x1) // 2)
        port_label(cell, "met1", self.body, tech.snap((outer[0] + hole[0]) / 2), tech.snap((hole[1] + hole[3]) / 2))

    def tie_body_straps(self, cell, hole, middle_x, dx=0, dy=0):
        """Tie each outer body strap in met1 to the near side of a ring whose hole is given.

        dx and dy are where a parent cell placed the array, and middle_x is in the parent's frame.
        """
        for strap in self.body_straps:
            middle = tech.snap((strap.y0 + strap.y1) / 2) + dy
            if strap.x1 + dx < middle_x:
                cell.add("met1", hole[0], middle - 200, strap.x1 + dx, middle + 200)
            else:
                cell.add("met1", strap.x0 + dx, middle - 200, hole[2], middle + 200)

    def centroid_note(self, cell):
        """Say whether the drawn groups share a centroid, within one grid step."""
        centres = {}
        for letter in self.pattern.groups:
            devices = [device for device in cell.devices if device.group == letter]
            centres[letter] = (sum(d.x for d in devices) / len(devices), sum(d.y for d in devices) / len(devices))
        first = centres[self.pattern.groups[0]]
        common = all(abs(c[0] - first[0]) <= tech.GRID and abs(c[1] - first[1]) <= tech.GRID for c in centres.values())
        text = ", ".join(f"{letter} at x {c[0] / 1000:.3f} y {c[1] / 1000:.3f} um" for letter, c in centres.items())
        verdict = "common centroid" if common else "groups do not share a centroid"
        return f"{verdict}: {text}"


def gap_bridges(boxes, space):
    """Boxes that fill each gap narrower than space between boxes side by side in one row."""
    ordered = sorted(boxes, key=lambda box: box.x0)
    return [(left.x1, left.y0, right.x0, left.y1) for left, right in zip(ordered, ordered[1:])
            if 0 < right.x0 - left.x1 < space]


def check_latchup(diffusion, hole, kind="p-tap"):
    rule = "LU.3" if kind == "n-tap" else "LU.2"
    farthest = max(ring_distance(box, hole) for box in diffusion)
    if farthest > LATCHUP_REACH:
        raise tech.TechError(
            f"source or drain diffusion lies {farthest / 1000:.3f} um inside the {kind} ring, over the "
            f"{LATCHUP_REACH / 1000:.1f} um that keeps {rule}; draw fewer or smaller units")


def ring_distance(box, hole):
    """Distance from the point of box farthest inside hole to the nearest side of hole."""
    x = min(max((hole[0] + hole[2]) / 2, box[0]), box[2])
    y = min(max((hole[1] + hole[3]) / 2, box[1]), box[3])
    return min(x - hole[0], hole[2] - x, y - hole[1], hole[3] - y)


def check_pattern_size(text):
    """Refuse a pattern of more rows or a row of more units than tech bounds, without reading it whole."""
    if not isinstance(text, str):
        return
    rows = text.count("/") + 1
    if rows > tech.MAX_ROWS:
        raise PatternError(f"the pattern has {rows} rows, over the bound of {tech.MAX_ROWS} rows (a practical size)")
    start = 0
    for row in range(rows):
        end = text.find("/", start)
        end = len(text) if end < 0 else end
        if end - start > tech.MAX_COLUMNS:
            raise PatternError(f"{end - start} units, over the bound of {tech.MAX_COLUMNS} units a row "
                               "(a practical size)", row)
        start = end + 1


def grid_size(text, what):
    """A size in um that must lie on the drawing grid."""
    value = float(text)
    nm = value * 1000
    if abs(nm - tech.snap(nm)) > 1e-6:
        raise tech.TechError(f"{what} = {text} um is off the {tech.GRID} nm grid")
    return tech.snap(nm)


def given_sizes(args):
    """The sizes as typed, in nm and as a whole number of fingers where they are numbers at all.

    A width or length that is no number comes back as NaN and a finger count as the text typed,
    so that tech.check_array_size names it with its bounds.
    """
    sizes = {}
    for key in ("w", "l"):
        try:
            nm = float(getattr(args, key)) * 1000
        except ValueError:
            nm = math.nan
        # on the grid where it is a finite number, so that a bound typed in um is met exactly
        sizes[key] = tech.snap(nm) if math.isfinite(nm) else nm
    try:
        sizes["nf"] = int(args.nf)
    except ValueError:
        sizes["nf"] = args.nf
    return sizes


def joined_sizes(argv):
    """Join each size option to its value, which may start with a dash (-1, -inf) that argparse takes for an option."""
    words, index = [], 0
    while index < len(argv):
        if argv[index] in ("--w", "--l", "--nf") and index + 1 < len(argv):
            words.append(f"{argv[index]}={argv[index + 1]}")
            index += 2
        else:
            words.append(argv[index])
            index += 1
    return words


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m phetile.array", description="Compile a placement pattern.")
    parser.add_argument("pattern", nargs="?")
    parser.add_argument("--out", required=True)
    parser.add_argument("--name", default="array")
    parser.add_argument("--device", default="nfet_01v8_lvt")
    parser.add_argument("--w", default="1.5", help=f"unit width over all fingers, um: "
                        f"{tech.MIN_W / 1000:g} to {tech.MAX_W / 1000:g} um a finger")
    parser.add_argument("--l", default="0.6", help=f"gate length, um: {tech.MIN_L / 1000:g} to {tech.MAX_L / 1000:g}")
    parser.add_argument("--nf", default="2", help=f"fingers a unit: 1 to {tech.MAX_NF}")
    parser.add_argument("--bare", action="store_true",
                        help="leave out the tap ring, for an array placed inside a parent cell that ties the body; "
                             "a bare array fails DRC (LU.2 or LU.3) and LVS on its own")
    parser.add_argument("--facing", action="store_true",
                        help="one or two rows of 2-finger units that turn their drains into one channel, with split "
                             "contacts, so that no drain wire runs beside a source or gate wire")
    # a malformed pattern may start with a dash, so it is taken from what argparse leaves over
    args, extra = parser.parse_known_args(joined_sizes(argv))
    unknown = [word for word in extra if word.startswith("--")]
    if unknown:
        parser.error(f"unrecognized option {unknown[0]}")
    if args.pattern is None and len(extra) == 1:
        args.pattern = extra[0]
    elif extra or args.pattern is None:
        parser.error("give one pattern")
    try:
        # every size is held to its bounds before anything is drawn
        sizes = given_sizes(args)
        tech.check_array_size(sizes["w"], sizes["l"], sizes["nf"], given={"w": args.w, "l": args.l, "nf": args.nf})
        array = Array(args.pattern, device=args.device, w=grid_size(args.w, "W"), l=grid_size(args.l, "L"),
                      nf=sizes["nf"], name=args.name, bare=args.bare, facing=args.facing)
        cell = array.build()
    except (PatternError, tech.TechError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    command = "python3 -m phetile.array " + " ".join(argv)
    base = cell.write_views(args.out, command)
    print(base + ".gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
