"""Common-centroid check of a drawn input pair, read from the GDS."""

import argparse
import csv
import importlib
import os
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from .. import tech
from ..pattern import DUMMY

# gate region of any MOS, and the kit's connections from diffusion and poly up to met3
CONDUCTORS = ["diff", "tap", "poly", "licon", "npc", "li", "mcon", "met1", "via", "met2", "via2", "met3"]
TEXTS = {"li": "li_label", "met1": "met1_label", "met2": "met2_label", "met3": "met3_label"}
STEPS = [("sd", "licon"), ("tap", "licon"), ("poly", "licon_npc"), ("licon_npc", "licon"), ("licon", "li"),
         ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3")]


class LayoutError(Exception):
    pass


@dataclass
class Unit:
    gate: str
    fingers: list = field(default_factory=list)

    @property
    def box(self):
        box = kdb.Box()
        for finger in self.fingers:
            box += finger
        return box

    @property
    def area(self):
        return sum(finger.area() for finger in self.fingers)

    @property
    def centre(self):
        box = self.box
        return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


@dataclass
class Result:
    lines: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    pattern: str = ""
    centroids: dict = field(default_factory=dict)

    def fail(self, message):
        self.failures.append(message)


def read_layout(path):
    if not os.path.isfile(path):
        raise LayoutError(f"no GDS at {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, one is needed")
    if abs(layout.dbu - tech.DBU_UM) > 1e-12:
        raise LayoutError(f"{path} has a database unit of {layout.dbu} um, not {tech.DBU_UM}")
    return layout, layout.cell(tops[0])


def extract_units(layout, top):
    """MOS units of the layout, one a poly island, each named by the net of its gate."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in CONDUCTORS}
    texts = {name: l2n.make_text_layer(layout.layer(*tech.LAYERS[label]), label) for name, label in TEXTS.items()}

    layers["gate"] = layers["poly"] & layers["diff"] - layers["tap"]
    layers["sd"] = layers["diff"] - layers["poly"] - layers["tap"]
    layers["licon_npc"] = layers["licon"] & layers["npc"]
    for name in ("gate", "sd", "licon_npc"):
        l2n.register(layers[name], name)
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"),
                        {"SD": layers["sd"], "G": layers["gate"], "tG": layers["poly"]})

    for layer in layers.values():
        l2n.connect(layer)
    for lower, upper in STEPS:
        l2n.connect(layers[lower], layers[upper])
    for name, text in texts.items():
        l2n.connect(layers[name], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        return []
    islands = list(kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"]))).merged().each())
    units = {}
    for device in circuit.each_device():
        terminal = device.terminal_ref("G")
        if terminal.net() is None:
            raise LayoutError(f"device {device.id()} has no gate net")
        name = terminal.net().name or "(unlabelled)"
        finger = kdb.Box()
        for region in l2n.shapes_of_terminal(terminal, kdb.ICplxTrans()).values():
            finger += region.bbox()
        if finger.empty():
            raise LayoutError(f"device {device.id()} has no gate shape")
        owners = [index for index, island in enumerate(islands) if island.inside(finger.center())]
        if len(owners) != 1:
            raise LayoutError(f"gate at {finger.center()} lies in {len(owners)} poly islands")
        unit = units.setdefault(owners[0], Unit(name))
        if unit.gate != name:
            raise LayoutError(f"one poly island carries gates on {unit.gate} and {name}")
        unit.fingers.append(finger)
    return list(units.values())


def arrange(units):
    """Rows of units, top row first, each sorted left to right; a row is a run of overlapping gates in y."""
    ordered = sorted(units, key=lambda unit: -unit.box.top)
    rows = []
    for unit in ordered:
        if rows and unit.box.top > min(other.box.bottom for other in rows[-1]):
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return [sorted(row, key=lambda unit: unit.centre[0]) for row in rows]


def read_record(path):
    if not os.path.isfile(path):
        raise LayoutError(f"no position record at {path}")
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    reader = csv.DictReader(lines)
    missing = {"device", "group", "row", "column", "x_um", "y_um"} - set(reader.fieldnames or [])
    if missing:
        raise LayoutError(f"{path} lacks the columns {', '.join(sorted(missing))}")
    entries = []
    for number, row in enumerate(reader, start=2):
        try:
            entries.append({"device": row["device"], "group": row["group"], "row": int(row["row"]),
                            "column": int(row["column"]), "x": float(row["x_um"]) * 1000,
                            "y": float(row["y_um"]) * 1000})
        except (TypeError, ValueError):
            raise LayoutError(f"{path}: line {number} cannot be read: {row}") from None
    if not entries:
        raise LayoutError(f"{path} lists no device")
    return entries


def check(gds, record, pattern, gates, body="vss", pair_only=False):
    """Hold a drawn pair to its pattern; gates maps each group letter to its gate net.

    pair_only is for a block that draws the pair among other devices: units whose gate is on
    no group and not on the body, and record entries without a group, are left out.
    """
    result = Result()
    try:
        layout, top = read_layout(gds)
        units = extract_units(layout, top)
        entries = read_record(record)
    except LayoutError as error:
        result.fail(str(error))
        return result
    if not units:
        result.fail(f"{gds} holds no MOS device")
        return result

    # pattern read back
    letters = {net: letter for letter, net in gates.items()}
    letters[body] = DUMMY
    if pair_only:
        others = [unit for unit in units if unit.gate not in letters]
        units = [unit for unit in units if unit.gate in letters]
        entries = [entry for entry in entries if entry["group"]]
        result.lines.append(f"{len(others)} units of other devices left out")
        if not units:
            result.fail(f"{gds} holds no unit of the pair")
            return result
    rows = arrange(units)
    drawn = []
    for row in rows:
        text = ""
        for unit in row:
            if unit.gate not in letters:
                x, y = unit.centre
                result.fail(f"unit at x {x / 1000:.3f} y {y / 1000:.3f} um has its gate on {unit.gate}, "
                            "which is no group of the pattern")
            text += letters.get(unit.gate, "?")
        drawn.append(text)
    result.pattern = "/".join(drawn)
    result.lines.append(f"pattern read back {result.pattern}")
    if result.pattern != pattern:
        result.fail(f"pattern read back {result.pattern} is not the cell's {pattern}")
    for index, text in enumerate(drawn):
        if not (text.startswith(DUMMY) and text.endswith(DUMMY)):
            result.fail(f"row {index + 1} ({text}) does not start and end with a dummy")

    # gate centroids, weighted by gate area
    for letter in sorted(gates):
        members = [unit for row in rows for unit in row if unit.gate == gates[letter]]
        if not members:
            result.fail(f"no unit has its gate on {gates[letter]} (group {letter})")
            continue
        area = sum(unit.area for unit in members)
        x = sum(unit.centre[0] * unit.area for unit in members) / area
        y = sum(unit.centre[1] * unit.area for unit in members) / area
        result.centroids[letter] = (x, y)
        result.lines.append(f"centroid of {letter} ({gates[letter]}, {len(members)} units): "
                            f"x {x / 1000:.4f} y {y / 1000:.4f} um")
    if len(result.centroids) > 1:
        first, *others = sorted(result.centroids)
        for letter in others:
            dx = result.centroids[letter][0] - result.centroids[first][0]
            dy = result.centroids[letter][1] - result.centroids[first][1]
            if abs(dx) > tech.GRID or abs(dy) > tech.GRID:
                result.fail(f"centroids differ: {letter} lies {dx:+.1f} nm in x and {dy:+.1f} nm in y from "
                            f"{first}, more than one grid step ({tech.GRID} nm)")

    # position record against the drawn units
    placed = {(r, c): unit for r, row in enumerate(rows) for c, unit in enumerate(row)}
    listed = {(entry["row"], entry["column"]): entry for entry in entries}
    if len(listed) != len(entries):
        result.fail(f"{record} lists a row and column twice")
    for place in sorted(set(placed) - set(listed)):
        result.fail(f"unit at row {place[0]}, column {place[1]} is drawn but not in the record")
    for place in sorted(set(listed) - set(placed)):
        result.fail(f"record device {listed[place]['device']} at row {place[0]}, column {place[1]} is not drawn")
    for place in sorted(set(listed) & set(placed)):
        entry, unit = listed[place], placed[place]
        x, y = unit.centre
        if entry["group"] != letters.get(unit.gate, "?"):
            result.fail(f"record device {entry['device']} is group {entry['group']}, "
                        f"drawn with its gate on {unit.gate}")
        if abs(entry["x"] - x) > tech.GRID or abs(entry["y"] - y) > tech.GRID:
            result.fail(f"record device {entry['device']} at x {entry['x'] / 1000:.3f} y {entry['y'] / 1000:.3f} um, "
                        f"drawn at x {x / 1000:.3f} y {y / 1000:.3f} um")
    return result


def check_cell(name, folder):
    """Check a cell of phetile.cells by its pattern and gate nets."""
    try:
        module = importlib.import_module(f"phetile.cells.{name}")
        pattern, nets, body = module.PATTERN, module.NETS, module.BODY
    except (ImportError, AttributeError) as error:
        result = Result()
        result.fail(f"cell {name}: {error}")
        return result
    gates = {letter: roles["gate"] for letter, roles in nets.items()}
    base = os.path.join(folder, name)
    return check(base + ".gds", base + ".csv", pattern, gates, body, getattr(module, "PAIR_ONLY", False))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.checks.centroid",
                                     description="Hold a cell's drawn input pair to its common centroid.")
    parser.add_argument("cell", help="a cell of phetile.cells with PATTERN, NETS and BODY")
    parser.add_argument("folder", help="folder holding CELL.gds and CELL.csv")
    args = parser.parse_args(argv)
    result = check_cell(args.cell, args.folder)
    for line in result.lines:
        print(f"{args.cell}: {line}")
    for failure in result.failures:
        print(f"{args.cell}: FAIL {failure}")
    print(f"{args.cell}: centroid check {'failed' if result.failures else 'passed'}")
    return 1 if result.failures else 0


if __name__ == "__main__":
    sys.exit(main())
