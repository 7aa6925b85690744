import dataclasses
import json
import math

from .kit import GRID
from .layers import gds_layer


def snap(value):
    return round(value / GRID) * GRID


def snapped(box):
    x1, y1, x2, y2 = (round(snap(v), 3) for v in box)
    return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)


@dataclasses.dataclass(frozen=True)
class Rect:
    layer: str
    box: tuple


@dataclasses.dataclass(frozen=True)
class Instance:
    pcell: str
    params: dict
    x: float
    y: float
    name: str = ""


@dataclasses.dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: float
    y: float


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    net: str
    layer: str
    box: tuple
    direction: str

    def as_dict(self):
        return {"name": self.name, "net": self.net, "layer": self.layer, "box": list(self.box), "direction": self.direction}


class Drawing:
    """Shapes, kit PCell instances and labelled pins of one cell, in um, before any layout tool is involved."""

    def __init__(self, name):
        self.name = name
        self.rects, self.instances, self.labels, self.pins = [], [], [], []

    def rect(self, layer, x1, y1, x2, y2):
        gds_layer(layer)
        box = snapped((x1, y1, x2, y2))
        if box[0] == box[2] or box[1] == box[3]:
            raise ValueError(f"{self.name}: empty {layer} box {box}")
        self.rects.append(Rect(layer, box))
        return box

    def place(self, pcell, params, x, y, name=""):
        self.instances.append(Instance(pcell, dict(params), snap(x), snap(y), name))

    def pin(self, name, layer, box, direction, net=None):
        box = self.rect(layer, *box)
        self.rect(f"{layer}.pin", *box)
        centre_x, centre_y = snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)
        self.labels.append(Label(f"{layer}.text", net or name, round(centre_x, 3), round(centre_y, 3)))
        self.pins.append(Pin(name, net or name, layer, box, direction))

    def pin_list(self, order):
        """The pins as JSON, grouped by net in the given port order (the SPICE .subckt order)."""
        unknown = sorted({pin.net for pin in self.pins} - set(order))
        if unknown:
            raise ValueError(f"{self.name}: pins on nets that are not ports: {' '.join(unknown)}")
        pins = sorted(self.pins, key=lambda pin: order.index(pin.net))
        return json.dumps({"cell": self.name, "pins": [pin.as_dict() for pin in pins]}, indent=1) + "\n"


def via_array(drawing, layer, box, size, space, margin_x, margin_y):
    """Fill box with square cuts of the given size and space, kept inside its edges by the margins; at least one cut."""
    x1, y1, x2, y2 = box
    pitch = size + space
    columns = max(1, math.floor((x2 - x1 - 2 * margin_x - size) / pitch + 1e-9) + 1)
    rows = max(1, math.floor((y2 - y1 - 2 * margin_y - size) / pitch + 1e-9) + 1)
    # a wider space applies to arrays of more than three rows and columns
    rows = min(rows, 3) if columns > 3 else rows
    width, height = (columns - 1) * pitch + size, (rows - 1) * pitch + size
    if width > x2 - x1 - 2 * margin_x + 1e-9 or height > y2 - y1 - 2 * margin_y + 1e-9:
        raise ValueError(f"{drawing.name}: no {layer} fits in {box}")
    left, bottom = snap((x1 + x2 - width) / 2), snap((y1 + y2 - height) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            drawing.rect(layer, x, y, x + size, y + size)
    return columns * rows


def merge(target, source, dx=0.0, dy=0.0):
    """Copy the shapes and PCell instances of a part's drawing into a larger one, moved by (dx, dy). The part's pins
    and labels stay behind, because the larger cell names its own ports."""
    for rect in source.rects:
        if rect.layer.endswith(".pin"):
            continue
        x1, y1, x2, y2 = rect.box
        target.rect(rect.layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
    for instance in source.instances:
        target.place(instance.pcell, instance.params, instance.x + dx, instance.y + dy, instance.name)
