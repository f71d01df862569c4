"""The comparator's core: latch, release devices, reset switches, both tails and the crossed sense and output stages."""

import functools
import sys

from .. import rows, tech
from ..cell import Cell
from ..primitives.contact import via1, via2
from ..primitives.mos import GATE_HEAD_GAP, STRAP, device_layers, draw_unit
from ..primitives.tap import ntap, ptap
from ..primitives.wire import port_label
from ..rows import STRIP
from .comparator_schematic import Sizes, direct

NAME = "comparator_core"
PORTS = ["clk", "clkb", "dip", "din", "tail", "outp", "outn", "vdd", "vss"]

R = tech.RULES
WIRE = 260                       # met1 and met2 wires that take a via
THIN = R["m2.1"]                 # met1 and met2 runs between vias
JOIN = R["via2.1a"] + 2 * R["m3.4"]
GAP = 340                        # between the diffusions of neighbouring columns, and from the tails
PAD = R["licon.8a"] + R["licon.1"] // 2          # gate contact centre above the head's lower edge
# a gate is tapped this far from its contact toward its source, so that the via stack's met2 clears the
# drain column on the contact's other side
TAP_OFFSET = 80

# rows and levels, bottom up, from the top of the nMOS diffusions (YN) and the bottom of the pMOS ones (YP)
TALLEST = 2000
YN = STRIP + 600 + TALLEST
TAP_LEVEL = GATE_HEAD_GAP + PAD                  # gate contacts of the nMOS heads, above YN
HEAD_REACH = R["ct.1"] // 2 + R["m1.5"]          # a head's met1 past its contact centre
# clk and senn in met1 on the one track between the two rows of heads, as far from either as from the other
# and wide enough for senn's via
MIDDLE_LEVEL = TAP_LEVEL + HEAD_REACH + R["m1.2"] + WIRE // 2
YP = YN + 2 * MIDDLE_LEVEL
# T2 alone turns its head up, so that clkb reaches it from the clock inverter without entering the gap
TOP_STRIP = YP + TALLEST + TAP_LEVEL + rows.VIA_REACH + R["m1.2"]
IN_ROW = 210                                     # met2 across a row, inside its shortest diffusion
# latp crosses the axis in met3 over the nMOS heads and latn over the pMOS heads, on via stacks at the
# gate contacts. The met3 that enters the gap (dip and din from below, the clk climbs from above) stops one
# met3 pitch short of the crossings, so its via2 sits inside a row, and the latch nodes' met2 joins are
# moved deeper into the nMOS row to clear it. Both levels are measured like TAP_LEVEL, up from YN and down
# from YP.
RISER_END = TAP_LEVEL - JOIN - R["m3.2"]
ROW_JOIN = RISER_END - (R["via2.1a"] // 2 + R["via2.4"]) - R["m2.2"] - (R["via.1a"] // 2 + R["via.5a"])

# the left half (latp side) by column from the axis outward: (nMOS, pMOS, drain on the left, gates linked)
LEFT = [("LNP", "LPP", True, True), ("QP", "RP", True, False), ("SNN", "SNP", True, True),
        ("ONN", "ONP", True, True)]
# terminals whose met1 is drawn only at the contact row where their via or rail meets it, low or high in the
# unit as draw_unit draws it, before a pMOS is flipped, so that neighbouring straps run side by side for
# as short a length as possible
PADS = {"T1": {"drain": "low", "source": "low"}, "QP": {"drain": "low", "source": "low"},
        "SNN": {"drain": "high", "source": "low"}, "LPP": {"drain": "high", "source": "low"},
        "ONP": {"drain": "high", "source": "low"}}
IMAGE = {"LNP": "LNN", "LPP": "LPN", "QP": "QN", "RP": "RN", "SNN": "SPN", "SNP": "SPP", "ONN": "OPN",
         "ONP": "OPP", "T1": "T1", "T2": "T2"}
NETS = {"latp": "latn", "senn": "senp", "outn": "outp", "dip": "din"}
NETS.update({value: key for key, value in list(NETS.items())})


class Core:
    """The core drawn device by device: one nMOS row and one pMOS row, gates of a column joined in poly."""

    def __init__(self, devices):
        wanted = set(IMAGE) | set(IMAGE.values())
        self.devices = {device.name: device for device in devices if device.name in wanted}
        missing = sorted(wanted - set(self.devices))
        if missing:
            raise tech.TechError(f"{NAME}: the schematic has no {', '.join(missing)}")
        for name in ("T1", "T2"):
            if self.unit_width(self.devices[name]) % (2 * tech.GRID):
                raise tech.TechError(f"{name} is {self.unit_width(self.devices[name])} nm wide, so it cannot be "
                                     f"centred on the axis on the grid")
        for device in self.devices.values():
            if device.nf != 1:
                raise tech.TechError(f"{NAME}: {device.name} has {device.nf} fingers; the core draws one a device")
            if device.w > TALLEST:
                raise tech.TechError(f"{NAME}: {device.name} is {device.w} nm wide, over the rows' {TALLEST} nm")

    @staticmethod
    def unit_width(device):
        return rows.unit_width(device)

    @staticmethod
    def shift(n_device, p_device):
        """How far the pMOS unit sits right of the nMOS unit, so that their gate centres line up."""
        return tech.snap((n_device.l - p_device.l) / 2)

    def columns(self):
        """Left diffusion edge of the left half's nMOS unit of each column, from the axis outward.

        Each column keeps GAP from its neighbour in both rows, whatever the lengths of its devices.
        """
        half = max(self.unit_width(self.devices[name]) for name in ("T1", "T2")) // 2
        edge = -half - GAP
        found = []
        for n_name, p_name, _, _ in LEFT:
            n_device, p_device = self.devices[n_name], self.devices[p_name]
            shift = self.shift(n_device, p_device)
            right = max(self.unit_width(n_device), shift + self.unit_width(p_device))
            x = edge - right
            found.append(x)
            edge = x + min(0, shift) - GAP
        return found

    # drawing

    def unit(self, cell, name, x_left, side, drain_left, below, head_up=False, levels=None):
        """One device, for side -1 at x_left, for side +1 its mirror image; returns its terminals by kind.

        A unit of another length than the device below it is shifted so that their gate centres line up.
        A pMOS unit turns its head down to the gap unless head_up is set. levels, given the unit's terminals,
        returns the height at which each padded terminal is joined, and a pad of PADS that would miss that
        height is drawn as a full strap.
        """
        pads = dict(PADS.get(name, {}))
        if pads and levels:
            found, _ = self.draw(Cell("unit"), name, x_left, side, drain_left, below, head_up, pads)
            for role, level in levels(found).items():
                _, y0, y1, _ = found[role]
                if role in pads and not y0 <= level - R["via.1a"] // 2 < level + R["via.1a"] // 2 <= y1:
                    del pads[role]
        return self.draw(cell, name, x_left, side, drain_left, below, head_up, pads)

    def draw(self, cell, name, x_left, side, drain_left, below, head_up, pads):
        device = self.devices[name if side < 0 else IMAGE[name]]
        pmos = tech.device(device.kind)["polarity"] == "p"
        width = self.unit_width(device)
        x = x_left + self.shift(below, device)
        scratch = Cell("unit")
        drawn, terminals, _ = draw_unit(scratch, device.kind, device.w, device.l, device.nf, device.drain,
                                        device.gate, device.source, device.body, 0, 0, device.name,
                                        mirrored=drain_left, pads=pads or None)
        scratch.devices.append(drawn)
        finger = device.w
        if side < 0:
            place_x, flip_x = x, False
        else:
            place_x, flip_x = -x, True
        if pmos and head_up:
            cell.place(scratch, place_x, YP, flip_x=flip_x)
        elif pmos:
            cell.place(scratch, place_x, YP + finger, flip_x=flip_x, flip_y=True)
        else:
            cell.place(scratch, place_x, YN - finger, flip_x=flip_x)
        found = {}
        for terminal in terminals:
            tx = place_x - terminal.x if flip_x else place_x + terminal.x
            if pmos and head_up:
                y0, y1 = YP + terminal.y0, YP + terminal.y1
            elif pmos:
                y0, y1 = YP + finger - terminal.y1, YP + finger - terminal.y0
            else:
                y0, y1 = YN - finger + terminal.y0, YN - finger + terminal.y1
            role = "gate" if terminal.kind == "gate" else ("drain" if terminal.net == device.drain else "source")
            found[role] = (tx, y0, y1, terminal.net)
        left = place_x - width if flip_x else place_x
        return found, (left, left + width)

    def build(self):
        cell = Cell(NAME, ports=list(PORTS))
        diffusion = {"n": [], "p": []}
        terminals = {}
        self.exit_x, self.labels = {}, {}

        # the tails on the axis
        for name, pmos in (("T1", False), ("T2", True)):
            device = self.devices[name]
            found, span = self.unit(cell, name, -self.unit_width(device) // 2, -1, False, device, head_up=pmos)
            terminals[name] = found
            diffusion["p" if pmos else "n"].append((span, device.w))

        # both halves, the right one the mirror image of the left
        for side in (-1, 1):
            for x, (n_name, p_name, drain_left, _) in zip(self.columns(), LEFT):
                n_device = self.devices[n_name]
                for name in (n_name, p_name):
                    levels = functools.partial(self.levels, name, terminals)
                    found, span = self.unit(cell, name, x, side, drain_left, n_device, levels=levels)
                    terminals[(name, side)] = found
                    device = self.devices[name]
                    diffusion["p" if tech.device(device.kind)["polarity"] == "p" else "n"].append((span, device.w))
            self.route(cell, terminals, side)

        # tails' own wiring
        t1, t2 = terminals["T1"], terminals["T2"]
        self.rail(cell, t1["source"], "vss")
        # T2's rail passes its gate contact, so it keeps to the outer part of its strap
        x, y0, _, _ = t2["source"]
        cell.add("met1", x - STRAP // 2, y0, -STRAP // 2 - R["m1.2"], TOP_STRIP + STRIP // 2)
        x, y0, y1, _ = t1["drain"]
        y = (y0 + y1) // 2
        via1(cell, x, y)
        via2(cell, x, y)
        cell.add("met3", x - JOIN // 2, 0, x + JOIN // 2, y)
        self.exit_x["tail"] = (x,)

        # clkb from the top edge onto T2's gate
        gate_y = (t2["gate"][1] + t2["gate"][2]) // 2
        via1(cell, 0, gate_y)
        via2(cell, 0, gate_y)
        self.top = TOP_STRIP + STRIP
        cell.add("met3", -JOIN // 2, gate_y, JOIN // 2, self.top)
        self.exit_x["clkb"] = (0,)

        # tail2 across the pMOS row, at the far end of the latch pMOS from their drains' vias
        ends = [t2["drain"]] + [terminals[("LPP", side)]["source"] for side in (-1, 1)]
        y = min(terminal[2] for terminal in ends) - WIRE // 2
        for terminal in ends:
            self.check_join(terminal, y)
            via1(cell, terminal[0], y, vertical_met1=False)
        xs = [terminal[0] for terminal in ends]
        cell.add("met2", min(xs) - 160, y - THIN // 2, max(xs) + 160, y + THIN // 2)

        # clk: T1's gate, both reset switches and the top edge
        level = YN + MIDDLE_LEVEL
        reset = [terminals[("RP", side)]["gate"][0] for side in (-1, 1)]
        cell.add("met1", min(reset) - THIN // 2, level - THIN // 2, max(reset) + THIN // 2, level + THIN // 2)
        cell.add("met1", -THIN // 2, YN + TAP_LEVEL, THIN // 2, level + THIN // 2)
        # the climb to the top sits over the reset switch's source, clear of its drain's met2
        riser = YP - RISER_END
        climbs = []
        for side in (-1, 1):
            x = terminals[("RP", side)]["gate"][0]
            climb = terminals[("RP", side)]["source"][0]
            cell.add("met1", x - THIN // 2, level - THIN // 2, x + THIN // 2, YP - TAP_LEVEL)
            cell.add("met1", min(x, climb) - 160, YP - TAP_LEVEL - 130, max(x, climb) + 160, YP - TAP_LEVEL + 130)
            via1(cell, climb, YP - TAP_LEVEL, vertical_met1=False)
            via2(cell, climb, riser)
            cell.add("met2", climb - THIN // 2, YP - TAP_LEVEL, climb + THIN // 2, riser)
            cell.add("met3", climb - JOIN // 2, riser, climb + JOIN // 2, self.top)
            climbs.append(climb)
        self.exit_x["clk"] = tuple(sorted(climbs))

        # strips, device layers and the n-well
        spans = [span for boxes in diffusion.values() for span, _ in boxes]
        x0 = tech.snap(min(s[0] for s in spans) - 600)
        x1 = tech.snap(max(s[1] for s in spans) + 600)
        ptap(cell, x0, 0, x1, STRIP)
        ntap(cell, x0, TOP_STRIP, x1, TOP_STRIP + STRIP)
        n_low = YN - max(w for _, w in diffusion["n"])
        p_high = YP + max(w for _, w in diffusion["p"])
        device_layers(cell, self.devices["LNP"].kind, min(s[0] for s, _ in diffusion["n"]), n_low,
                      max(s[1] for s, _ in diffusion["n"]), YN)
        device_layers(cell, self.devices["LPP"].kind, min(s[0] for s, _ in diffusion["p"]), YP,
                      max(s[1] for s, _ in diffusion["p"]), p_high)
        cell.add("nwell", x0 - R["difftap.10"], YP - R["difftap.8"], x1 + R["difftap.10"], TOP_STRIP)

        # labels
        port_label(cell, "met1", "vss", tech.snap((x0 + x1) / 2), STRIP // 2)
        port_label(cell, "met1", "vdd", tech.snap((x0 + x1) / 2), TOP_STRIP + STRIP // 2)
        port_label(cell, "met1", "clk", 0, level)
        port_label(cell, "met3", "clkb", 0, self.top - JOIN)
        port_label(cell, "met3", "tail", self.exit_x["tail"][0], JOIN)
        for net in ("dip", "din", "outp", "outn"):
            x, y = self.labels[net]
            port_label(cell, "met2" if net.startswith("out") else "met3", net, x, y)
        return cell

    @staticmethod
    def rail(cell, terminal, net):
        """A source strap on to its strip: vss below the nMOS row, vdd above the pMOS row."""
        x, y0, y1, _ = terminal
        if net == "vss":
            cell.add("met1", x - STRAP // 2, STRIP // 2, x + STRAP // 2, y1)
        else:
            cell.add("met1", x - STRAP // 2, y0, x + STRAP // 2, TOP_STRIP + STRIP // 2)

    @staticmethod
    def levels(name, terminals, found):
        """The heights at which the core joins a unit's padded terminals: the latch node's join in the
        nMOS row, and tail2 below the lower top of T2's drain and the latch pMOS's source."""
        if name in ("QP", "SNN"):
            return {"drain" if name == "QP" else "source": YN + ROW_JOIN}
        if name == "LPP":
            return {"source": min(terminals["T2"]["drain"][2], found["source"][2]) - WIRE // 2}
        return {}

    @staticmethod
    def check_join(terminal, y):
        """Refuse a join whose via1 would miss the strap it lands on."""
        x, y0, y1, net = terminal
        half = R["via.1a"] // 2
        if not y0 <= y - half < y + half <= y1:
            raise tech.TechError(f"{NAME}: the {net} join at y = {y} nm misses its strap at x = {x} nm, "
                                 f"which spans {y0} to {y1} nm")

    @staticmethod
    def column(cell, x, low, high):
        """An nMOS drain joined in met2 to the pMOS drain above it."""
        via1(cell, x, low, vertical_met1=False)
        via1(cell, x, high, vertical_met1=False)
        cell.add("met2", x - THIN // 2, low, x + THIN // 2, high)

    def route(self, cell, terminals, side):
        """One half's wiring; side -1 is the latp half."""
        def net(name):
            return name if side < 0 else NETS.get(name, name)

        def at(name):
            return terminals[(name, side)]

        tap_y = YN + TAP_LEVEL
        level = YN + MIDDLE_LEVEL
        n_mid, p_mid = YN - IN_ROW, YP + IN_ROW
        levels = {-1: tap_y, 1: YP - TAP_LEVEL}
        cross = levels[side]
        toward = -side                       # from a column's gate toward the axis

        # rails
        for name, role, rail_net in (("LNP", "source", "vss"), ("QP", "source", "vss"), ("ONN", "source", "vss"),
                                     ("RP", "source", "vdd"), ("SNP", "source", "vdd"), ("ONP", "source", "vdd")):
            self.rail(cell, at(name)[role], rail_net)

        # poly between the heads of a column whose gates are one net; a head's contact may be left
        # unwired, so its met1 is grown to m1.6's area
        for n_name, p_name, _, linked in LEFT:
            if linked:
                gate = at(n_name)["gate"][0]
                x = at(p_name)["gate"][0]
                cell.add("met1", x - WIRE // 2, YP - TAP_LEVEL - 145, x + WIRE // 2, YP - TAP_LEVEL + 200)
                cell.add("met1", gate - WIRE // 2, tap_y - 200, gate + WIRE // 2, tap_y + 145)
                length = self.devices[n_name].l
                cell.add("poly", gate - length // 2, YN + GATE_HEAD_GAP, gate + length // 2, YP - GATE_HEAD_GAP)

        # the latch node of this half: drains of LNP and QP, source of SNN, drain of LPP
        drain = at("LNP")["drain"][0]
        join_y = YN + ROW_JOIN
        ends = [at("QP")["drain"], at("SNN")["source"]]
        for terminal in ends:
            self.check_join(terminal, join_y)
            via1(cell, terminal[0], join_y, vertical_met1=False)
        xs = [drain] + [terminal[0] for terminal in ends]
        cell.add("met2", min(xs) - 160, join_y - THIN // 2, max(xs) + 160, join_y + THIN // 2)
        via1(cell, drain, n_mid, vertical_met1=False)
        top = at("LPP")["drain"][1] + WIRE // 2
        via1(cell, drain, top, vertical_met1=False)
        cell.add("met2", drain - THIN // 2, join_y, drain + THIN // 2, top)
        via2(cell, drain, cross)

        # across the axis onto the other half's latch and sense gates, each tapped beside its contact
        taps = []
        for name in ("LNP", "SNN"):
            gate = -at(name)["gate"][0]
            taps.append(gate + side * TAP_OFFSET)
        for x in taps:
            via2(cell, x, cross)
        ends = [drain] + taps
        cell.add("met3", min(ends), cross - R["m3.1"] // 2, max(ends), cross + R["m3.1"] // 2)

        # this half's latch and sense gates take the other node's vias
        level_in = levels[-side]
        for n_name, p_name in (("LNP", "LPP"), ("SNN", "SNP")):
            gate = at(n_name if level_in == tap_y else p_name)["gate"][0]
            x = gate + toward * TAP_OFFSET
            cell.add("met1", min(gate, x) - 160, level_in - 130, max(gate, x) + 160, level_in + 130)
            via1(cell, x, level_in, vertical_met1=False)

        # the release device's gate and the reset switch's drain, and the drain's way down to the pair
        gate = at("QP")["gate"][0]
        x = at("RP")["drain"][0]
        riser = YN + RISER_END
        cell.add("met1", min(gate, x) - 130, tap_y - 130, max(gate, x) + 130, tap_y + 130)
        via1(cell, x, tap_y, vertical_met1=False)
        via1(cell, x, p_mid, vertical_met1=False)
        via2(cell, x, riser)
        cell.add("met2", x - THIN // 2, riser, x + THIN // 2, p_mid)
        # the reset switch's drain lies on the column's outer side, away from the latch node's met2, and the
        # pair's join still enters at the inner contact, so the riser jogs out along the p-tap strip
        entry = min((at("RP")[role][0] for role in ("drain", "source")), key=abs)
        cell.add("met3", min(x, entry) - JOIN // 2, 0, max(x, entry) + JOIN // 2, JOIN)
        cell.add("met3", x - JOIN // 2, 0, x + JOIN // 2, riser)
        self.exit_x[net("dip")] = (entry,)
        self.labels[net("dip")] = (entry, JOIN // 2)

        # sense output: SNN and SNP drains, then the output inverter's gate
        x = at("SNN")["drain"][0]
        self.column(cell, x, n_mid, p_mid)
        via1(cell, x, level, vertical_met1=False)
        gate = at("ONN")["gate"][0]
        cell.add("met1", min(gate, x) - THIN // 2, level - THIN // 2, max(gate, x) + THIN // 2, level + THIN // 2)
        cell.add("met1", gate - THIN // 2, tap_y, gate + THIN // 2, level + THIN // 2)

        # output
        x = at("ONN")["drain"][0]
        self.column(cell, x, n_mid, p_mid)
        self.labels[net("outn")] = (x, (n_mid + p_mid) // 2)


def build(sizes=None):
    return Core(direct(sizes or Sizes())).build()


if __name__ == "__main__":
    sys.exit(rows.main(NAME, build))
