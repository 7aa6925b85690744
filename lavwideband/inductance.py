"""Closed-form partial inductances of short on-chip connections, lengths in um, inductances in H."""
import dataclasses
import math
from pathlib import Path

from . import stack as stacks
from .linemodel import MU0, air_inductance

UM = 1e-6

# geometric mean distance of a rectangle from itself, over the sum of its sides (Grover, Rosa)
GMD_RECTANGLE = 0.2235


class InductanceError(ValueError):
    pass


def positive(zero=(), **values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InductanceError(f"{name} must be a number in um, not {value!r}")
        if value < 0 or (value == 0 and name not in zero):
            raise InductanceError(f"{name} must be positive, not {value!r}")


def filaments(length, distance):
    """Mutual partial inductance of two parallel filaments of equal length, side by side (Grover, eq. 7 of ch. 6)."""
    return MU0 / (2 * math.pi) * UM * (length * math.asinh(length / distance) - math.hypot(length, distance) + distance)


def bar(length, width, thickness):
    """Partial self-inductance of a straight rectangular bar carrying a uniform current.

    Grover's geometric-mean-distance method: the bar is the mutual inductance of two filaments of its length spaced by
    the GMD of its cross-section, 0.2235 (w + t). The exact filament form is kept, not its ln(2l/g) - 1 expansion,
    because a via column is not much longer than it is wide.
    """
    positive(length=length, width=width, thickness=thickness)
    return filaments(length, GMD_RECTANGLE * (width + thickness))


def strip(length, width, thickness, height):
    """A strip over a wide ground plane: Hammerstad and Jensen's air-filled L' (with its thickness correction) times length."""
    positive(zero=("thickness",), length=length, width=width, thickness=thickness, height=height)
    return air_inductance(width * UM, thickness * UM, height * UM) * length * UM


def plate(length, width, height):
    """A plate over a return plate: mu0 h l / w. Fringing only lowers it, so it is an upper bound."""
    positive(length=length, width=width, height=height)
    return MU0 * height * length / width * UM


def spreading(entry, reach, height):
    """A plate fed from its edge through an entry narrower than itself: a radial parallel-plate line over a half
    plane, mu0 h / pi ln(reach / (entry / 2)), from the entry's half width out to the reach."""
    positive(entry=entry, reach=reach, height=height)
    if reach <= entry / 2:
        raise InductanceError(f"reach {reach:g} um must exceed half the entry, {entry / 2:g} um")
    return MU0 * height / math.pi * math.log(2 * reach / entry) * UM


@dataclasses.dataclass(frozen=True)
class Conductor:
    name: str
    bottom: float  # above the top of Metal1
    thickness: float

    @property
    def top(self):
        return self.bottom + self.thickness


def conductors(path=None):
    """Every conductor of the kit's ITF from Metal1 up, its bottom measured from the top of Metal1."""
    path = Path(path) if path else stacks.default_file()
    if not path.is_file():
        raise stacks.StackError(f"{path}: no such ITF file")
    layers = stacks.parse(path.read_text(), str(path))

    # a conductor sits on the dielectric listed below it and is embedded in the ones above
    height, found = 0.0, {}
    for kind, name, fields, where in reversed(layers):
        if kind == "CONDUCTOR":
            found[name] = (height, stacks.number(fields, "THICKNESS", where))
        else:
            height += stacks.number(fields, "THICKNESS", where)
    if "Metal1" not in found:
        raise stacks.StackError(f"{path}: no CONDUCTOR Metal1")
    ground = found["Metal1"][0] + found["Metal1"][1]
    return {name: Conductor(name, round(bottom - ground, 6), thickness) for name, (bottom, thickness) in found.items()
            if bottom >= ground or name == "Metal1"}


def conductor(name, path=None):
    found = conductors(path)
    if name not in found:
        raise stacks.StackError(f"no CONDUCTOR {name} above Metal1 in the ITF file")
    return found[name]


@dataclasses.dataclass(frozen=True)
class Part:
    name: str
    henry: float
    how: str


@dataclasses.dataclass(frozen=True)
class Loop:
    parts: tuple

    @property
    def henry(self):
        return sum(part.henry for part in self.parts)

    @property
    def picohenry(self):
        return self.henry * 1e12

    def table(self):
        rows = [f"{part.name:<8} {part.henry * 1e12:6.2f} pH  {part.how}" for part in self.parts]
        return "\n".join(rows + [f"{'total':<8} {self.picohenry:6.2f} pH"])
