"""One MOS unit: fingers side by side, source and drain alternating, and the layers over a group of units."""

from dataclasses import dataclass

from .. import tech
from ..cell import Device
from .contact import cut_positions

R = tech.RULES

SD_INNER = R["licon.1"] + 2 * R["licon.11"]          # contact between two gates
SD_END = R["licon.11"] + R["licon.1"] + 65           # licon.5c plus a grid step
SD_HALF = SD_INNER // 2                              # a region shared with the next unit
GATE_HEAD_GAP = 250                                  # diff to the poly head, clears licon.14 and li.3
GATE_HEAD = R["licon.1"] + 2 * R["licon.8a"]
ENDCAP = R["poly.8"]
STRAP = 260                                          # met1 that takes a via (via.4a on both sides)
# split contacts: each region is contacted over this share of the finger, drains away from the gate head
# and sources next to it, so that drain and source li and met1 never run side by side
SPLIT_SHARE = 0.4
SPLIT_FINGER = 1000


@dataclass
class Terminal:
    net: str
    kind: str
    x: int
    y0: int
    y1: int
    npc: object = None


def region_widths(nf, left_shared, right_shared):
    widths = [SD_HALF if left_shared else SD_END]
    widths += [SD_INNER] * (nf - 1)
    widths.append(SD_HALF if right_shared else SD_END)
    return widths


def junctions(w, nf, left_shared=False, right_shared=False, mirrored=False):
    """Drain and source areas (nm2) and perimeters (nm) of a unit as draw_unit draws it."""
    finger = w // nf
    widths = region_widths(nf, left_shared, right_shared)
    area = {"drain": 0, "source": 0}
    perimeter = {"drain": 0, "source": 0}
    for index, width in enumerate(widths):
        role = "source" if (index % 2 == 0) != mirrored else "drain"
        area[role] += width * finger
        # gate edges count, as in the models (permod = 1) and in Magic's extraction
        shared = (index == 0 and left_shared) or (index == nf and right_shared)
        end = index in (0, nf) and not shared
        gate_edges = 1 if index in (0, nf) else 2
        perimeter[role] += 2 * width + (finger if end else 0) + gate_edges * finger
    return area, perimeter


def draw_unit(cell, kind, w, l, nf, drain, gate, source, body, x, y, name,
              left_shared=False, right_shared=False, mirrored=False, split=False, pads=None):
    """Draw a unit with its left diffusion edge at x and its diffusion bottom at y.

    w is the unit's total width over all fingers.  Returns the device and its terminals,
    whose met1 the caller carries on to the tracks.  split contacts each drain near the
    diffusion's bottom edge and each source near its top edge, under the gate head.
    pads maps a role to "low" or "high": that role's met1 covers only its contact row
    nearest the diffusion's bottom or top edge, and its li joins the other rows, so that
    less met1 runs beside the other terminal.
    """
    spec = tech.device(kind)
    if nf < 1:
        raise tech.TechError(f"{name}: nf = {nf}, at least one finger is needed")
    if w % nf or (w // nf) % tech.GRID:
        raise tech.TechError(f"{name}: W = {w} nm does not split into {nf} fingers on the {tech.GRID} nm grid")
    finger = w // nf
    tech.check_size(finger, l)
    for role, pad in (pads or {}).items():
        if role not in ("drain", "source") or pad not in ("low", "high"):
            raise tech.TechError(f"{name}: pads takes drain or source, each low or high, not {role} {pad}")

    widths = region_widths(nf, left_shared, right_shared)
    total = sum(widths) + nf * l
    cell.add("diff", x, y, x + total, y + finger)

    # gates and the poly head that joins them
    gates = []
    edge = x
    for index in range(nf):
        edge += widths[index]
        gates.append(edge)
        edge += l
    head_y0 = y + finger + GATE_HEAD_GAP
    head_y1 = head_y0 + GATE_HEAD
    for gx in gates:
        cell.add("poly", gx, y - ENDCAP, gx + l, head_y0)
    cell.add("poly", gates[0], head_y0, gates[-1] + l, head_y1)

    # gate contact, centred on the head
    terminals = []
    gate_x = tech.snap((gates[0] + gates[-1] + l) / 2)
    half = R["licon.1"] // 2
    licon_y0 = head_y0 + R["licon.8a"]
    cell.add("licon", gate_x - half, licon_y0, gate_x + half, licon_y0 + R["licon.1"])
    npc = cell.add("npc", gate_x - half - R["licon.15"], licon_y0 - R["licon.15"],
                   gate_x + half + R["licon.15"], licon_y0 + R["licon.1"] + R["licon.15"])
    cell.add("li", gate_x - half - 100, licon_y0, gate_x + half + 100, licon_y0 + R["licon.1"])
    cell.add("mcon", gate_x - half, licon_y0, gate_x + half, licon_y0 + R["ct.1"])
    met1_y0 = licon_y0 - R["m1.5"]
    cell.add("met1", gate_x - STRAP // 2, met1_y0, gate_x + STRAP // 2, licon_y0 + R["ct.1"] + R["m1.5"])
    terminals.append(Terminal(gate, "gate", gate_x, met1_y0, licon_y0 + R["ct.1"] + R["m1.5"], npc))

    # source and drain contacts
    roles = ["source" if (index % 2 == 0) != mirrored else "drain" for index in range(nf + 1)]
    nets = [source if role == "source" else drain for role in roles]
    if split and finger < SPLIT_FINGER:
        raise tech.TechError(f"{name}: fingers of {finger} nm are too narrow for split contacts "
                             f"(at least {SPLIT_FINGER} nm)")
    low, high = y + R["licon.5a"], y + finger - R["licon.5a"]
    windows = {"drain": (low, high), "source": (low, high)}
    if split:
        reach = tech.snap(SPLIT_SHARE * finger)
        windows = {"drain": (low, y + reach), "source": (y + finger - reach, high)}
    edge = x
    for index, (net, role) in enumerate(zip(nets, roles)):
        licon_rows = cut_positions(*windows[role], R["licon.1"], R["licon.2"])
        li_y0 = licon_rows[0] - R["li.5"]
        li_y1 = licon_rows[-1] + R["licon.1"] + R["li.5"]
        mcon_rows = cut_positions(li_y0, li_y1, R["ct.1"], R["ct.2"])
        strap_y0 = mcon_rows[0] - R["m1.5"]
        strap_y1 = mcon_rows[-1] + R["ct.1"] + R["m1.5"]
        width = widths[index]
        if index == 0:
            centre = x if left_shared else x + width - R["licon.11"] - half
        elif index == nf:
            centre = edge + width if right_shared else edge + R["licon.11"] + half
        else:
            centre = edge + width // 2
        for row in licon_rows:
            cell.add("licon", centre - half, row, centre + half, row + R["licon.1"])
        cell.add("li", centre - half, li_y0, centre + half, li_y1)
        pad = (pads or {}).get(role)
        if pad:
            mcon_rows = mcon_rows[:1] if pad == "low" else mcon_rows[-1:]
            strap_y0 = mcon_rows[0] - R["m1.5"]
            strap_y1 = mcon_rows[0] + R["ct.1"] + R["m1.5"]
            # one contact's met1 is under m1.6's area, so it grows away from the diffusion's edge
            length = -(-R["m1.6"] // (STRAP * tech.GRID)) * tech.GRID
            if pad == "low":
                strap_y1 = max(strap_y1, strap_y0 + length)
            else:
                strap_y0 = min(strap_y0, strap_y1 - length)
        for row in mcon_rows:
            cell.add("mcon", centre - half, row, centre + half, row + R["ct.1"])
        cell.add("met1", centre - STRAP // 2, strap_y0, centre + STRAP // 2, strap_y1)
        terminals.append(Terminal(net, "sd", centre, strap_y0, strap_y1))
        edge += width + (l if index < nf else 0)

    centre_x = tech.snap((gates[0] + gates[-1] + l) / 2)
    area, perimeter = junctions(w, nf, left_shared, right_shared, mirrored)
    device = Device(name=name, kind=spec["name"], w=w, l=l, nf=nf,
                    drain=drain, gate=gate, source=source, body=body,
                    x=centre_x, y=y + finger // 2, mirrored=mirrored,
                    ad=area["drain"], as_=area["source"],
                    pd=perimeter["drain"], ps=perimeter["source"])
    return device, terminals, total


def device_layers(cell, kind, x0, y0, x1, y1):
    """Implant and threshold layers over the diffusions in the box, and for a pMOS the n-well."""
    spec = tech.device(kind)
    grow = R["psd.5a"] if spec["implant"] == "psdm" else R["nsd.5a"]
    cell.add(spec["implant"], x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    grow = R["lvtn.4b"]
    cell.add(spec["vt_layer"], x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    if spec["polarity"] == "p":
        grow = R["difftap.8"]
        cell.add("nwell", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
