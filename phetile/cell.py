"""The cell object that both the tiler and the netlister read."""

import csv
import os
from dataclasses import dataclass, field, replace

import klayout.db as kdb

from . import tech


@dataclass(frozen=True)
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.layer not in tech.LAYERS:
            raise tech.TechError(f"unknown layer '{self.layer}'")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty box on {self.layer}: {self.x0} {self.y0} {self.x1} {self.y1}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % tech.GRID:
                raise ValueError(f"box on {self.layer} is off the {tech.GRID} nm grid: {value}")

    def moved(self, dx, dy):
        return replace(self, x0=self.x0 + dx, y0=self.y0 + dy, x1=self.x1 + dx, y1=self.y1 + dy)

    def flipped(self, flip_x, flip_y):
        x0, x1 = (-self.x1, -self.x0) if flip_x else (self.x0, self.x1)
        y0, y1 = (-self.y1, -self.y0) if flip_y else (self.y0, self.y1)
        return replace(self, x0=x0, y0=y0, x1=x1, y1=y1)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int

    def moved(self, dx, dy):
        return replace(self, x=self.x + dx, y=self.y + dy)

    def flipped(self, flip_x, flip_y):
        return replace(self, x=-self.x if flip_x else self.x, y=-self.y if flip_y else self.y)


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: int
    l: int
    nf: int
    drain: str
    gate: str
    source: str
    body: str
    x: int
    y: int
    group: str = ""
    row: int = -1
    column: int = -1
    mirrored: bool = False
    ad: int = 0
    as_: int = 0
    pd: int = 0
    ps: int = 0

    def moved(self, dx, dy):
        return replace(self, x=self.x + dx, y=self.y + dy)

    def flipped(self, flip_x, flip_y):
        # a mirror about x reverses the drawn order of source and drain
        return replace(self, x=-self.x if flip_x else self.x, y=-self.y if flip_y else self.y,
                       mirrored=self.mirrored != flip_x)


RECORD_COLUMNS = ["device", "group", "row", "column", "x_um", "y_um", "w_um", "l_um", "nf", "mirrored"]


@dataclass
class Cell:
    name: str
    ports: list = field(default_factory=list)
    boxes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        box = Box(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.boxes.append(box)
        return box

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, x, y))

    def place(self, other, dx=0, dy=0, flip_x=False, flip_y=False):
        """Copy another cell's shapes and devices into this one, flat.

        A flip mirrors about the other cell's own axis (x = 0 or y = 0) before the move.
        """
        for items, own in ((other.boxes, self.boxes), (other.labels, self.labels), (other.devices, self.devices)):
            own.extend(item.flipped(flip_x, flip_y).moved(dx, dy) for item in items)

    def keep_labels(self, names):
        """Drop the port labels and pin shapes of every net not named, for a cell placed inside another."""
        dropped = [label for label in self.labels if label.text not in names]
        centres = {(label.x, label.y) for label in dropped}
        self.labels = [label for label in self.labels if label.text in names]
        self.boxes = [box for box in self.boxes if not (box.layer.endswith("_pin")
                      and ((box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2) in centres)]

    def bbox(self, layers=None):
        boxes = [b for b in self.boxes if layers is None or b.layer in layers]
        if not boxes:
            raise ValueError(f"cell {self.name} has no shapes")
        return (min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                max(b.x1 for b in boxes), max(b.y1 for b in boxes))

    # views

    def layout(self):
        layout = kdb.Layout()
        layout.dbu = tech.DBU_UM
        top = layout.create_cell(self.name)
        indexes = {name: layout.layer(*number) for name, number in tech.LAYERS.items()}
        for box in self.boxes:
            top.shapes(indexes[box.layer]).insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
        for label in self.labels:
            top.shapes(indexes[label.layer]).insert(kdb.Text(label.text, kdb.Trans(label.x, label.y)))
        # merge each layer so the GDS holds one polygon a connected shape
        for index in indexes.values():
            shapes = top.shapes(index)
            region = kdb.Region(shapes)
            if region.is_empty():
                continue
            texts = [s.text for s in shapes.each() if s.is_text()]
            shapes.clear()
            shapes.insert(region.merged())
            for text in texts:
                shapes.insert(text)
        return layout

    def write_gds(self, path):
        self.layout().write(path)

    def spice(self, command):
        lines = [f"* written by {command}"] + [f"* {note}" for note in self.notes]
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        for device in self.devices:
            model = tech.device(device.kind)["model"]
            lines.append(
                f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {model} "
                f"L={device.l / 1000:g} W={device.w / 1000:g} nf={device.nf} "
                f"ad={device.ad * 1e-6:.6g} as={device.as_ * 1e-6:.6g} "
                f"pd={device.pd / 1000:.6g} ps={device.ps / 1000:.6g}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write_spice(self, path, command):
        with open(path, "w") as handle:
            handle.write(self.spice(command))

    def write_record(self, path):
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(RECORD_COLUMNS)
            for device in self.devices:
                writer.writerow([device.name, device.group, device.row, device.column,
                                 f"{device.x / 1000:.3f}", f"{device.y / 1000:.3f}",
                                 f"{device.w / 1000:.3f}", f"{device.l / 1000:.3f}",
                                 device.nf, int(device.mirrored)])

    def write_views(self, directory, command):
        os.makedirs(directory, exist_ok=True)
        base = os.path.join(directory, self.name)
        self.write_gds(base + ".gds")
        self.write_spice(base + ".spice", command)
        self.write_record(base + ".csv")
        return base
