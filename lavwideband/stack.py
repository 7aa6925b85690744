import dataclasses
import re
from pathlib import Path

from .kit import kit_root

ITF = Path("libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
LAYER = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}\s*$")
FIELD = re.compile(r"(\w+)\s*=\s*(\S+)")


class StackError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Layer:
    name: str
    thickness: float
    permittivity: float


@dataclasses.dataclass(frozen=True)
class Stack:
    """TopMetal2 over the top of Metal1, in um, as the kit's ITF file describes it."""

    strip_thickness: float
    strip_sheet_resistance: float
    ground_thickness: float
    ground_sheet_resistance: float
    height: float
    permittivity: float
    beside: Layer
    cover: tuple
    source: str = ""

    @property
    def resistivity(self):
        """TopMetal2 resistivity in ohm m."""
        return self.strip_sheet_resistance * self.strip_thickness * 1e-6

    @property
    def ground_resistivity(self):
        return self.ground_sheet_resistance * self.ground_thickness * 1e-6


def default_file():
    return kit_root() / ITF


def parse(text, source="<text>"):
    """Every DIELECTRIC and CONDUCTOR of an ITF file, top first, as (kind, name, fields)."""
    layers = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.split("$", 1)[0].strip()
        if not stripped or stripped.startswith("TECHNOLOGY"):
            continue
        match = LAYER.match(stripped)
        if not match:
            raise StackError(f"{source}:{number}: cannot read '{line.strip()}'")
        kind, name, body = match.groups()
        if kind == "VIA":
            continue
        if FIELD.sub("", body).strip():
            raise StackError(f"{source}:{number}: cannot read '{line.strip()}'")
        fields = {}
        for key, value in FIELD.findall(body):
            try:
                fields[key] = float(value)
            except ValueError:
                fields[key] = value
        layers.append((kind, name, fields, f"{source}:{number}"))
    return layers


def number(fields, key, where):
    value = fields.get(key)
    if not isinstance(value, float) or value <= 0:
        raise StackError(f"{where}: {key} is missing or not a positive number")
    return value


def read(path=None):
    path = Path(path) if path else default_file()
    if not path.is_file():
        raise StackError(f"{path}: no such ITF file")
    layers = parse(path.read_text(), str(path))

    # a conductor sits on the dielectric listed below it and is embedded in the ones above
    bottom = {}
    height = 0.0
    dielectrics = []
    for kind, name, fields, where in reversed(layers):
        if kind == "CONDUCTOR":
            bottom[name] = (height, fields, where)
        else:
            thickness = number(fields, "THICKNESS", where)
            dielectrics.append((height, height + thickness, Layer(name, thickness, number(fields, "ER", where))))
            height += thickness

    for conductor in ("Metal1", "TopMetal2"):
        if conductor not in bottom:
            raise StackError(f"{path}: no CONDUCTOR {conductor}")
    ground_bottom, ground, where = bottom["Metal1"]
    ground_thickness = number(ground, "THICKNESS", where)
    strip_bottom, strip, where = bottom["TopMetal2"]
    strip_thickness = number(strip, "THICKNESS", where)
    ground_top, strip_top = ground_bottom + ground_thickness, strip_bottom + strip_thickness

    # the oxide between the plates in series, as seen by a wide plate
    below = [(max(low, ground_top), min(high, strip_bottom), layer) for low, high, layer in dielectrics
             if high > ground_top and low < strip_bottom]
    height = strip_bottom - ground_top
    if height <= 0 or abs(sum(high - low for low, high, _ in below) - height) > 1e-6:
        raise StackError(f"{path}: the dielectrics do not fill the space from Metal1 to TopMetal2")
    permittivity = height / sum((high - low) / layer.permittivity for low, high, layer in below)

    beside = [layer for low, high, layer in dielectrics if low < strip_top - 1e-9 and high > strip_bottom + 1e-9]
    if not beside or len({layer.permittivity for layer in beside}) != 1:
        raise StackError(f"{path}: the strip's sides must lie in one dielectric")
    reach = max(high for low, high, layer in dielectrics if layer in beside)
    if reach < strip_top - 1e-6:
        raise StackError(f"{path}: no dielectric reaches the top of TopMetal2")
    side = Layer(beside[0].name, strip_thickness, beside[0].permittivity)

    # whatever lies above the strip's top: the rest of its oxide, then the passivation
    cover = []
    if reach > strip_top + 1e-6:
        cover.append(Layer(side.name, reach - strip_top, side.permittivity))
    cover += [layer for low, high, layer in sorted(dielectrics, key=lambda item: item[0]) if low >= reach - 1e-9]
    if not cover:
        raise StackError(f"{path}: nothing is described above TopMetal2")

    return Stack(
        strip_thickness=strip_thickness,
        strip_sheet_resistance=number(strip, "RPSQ", where),
        ground_thickness=ground_thickness,
        ground_sheet_resistance=number(ground, "RPSQ", bottom["Metal1"][2]),
        height=round(height, 6),
        permittivity=round(permittivity, 6),
        beside=side,
        cover=tuple(cover),
        source=str(path),
    )
