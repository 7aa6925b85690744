import dataclasses
import math
import os
import shutil
import tempfile
from pathlib import Path

from ..kit import GRID, KIT, check_kit


class ParameterError(ValueError):
    def __init__(self, primitive, parameter, message):
        self.primitive, self.parameter = primitive, parameter
        super().__init__(f"{primitive}: parameter '{parameter}' {message}")


@dataclasses.dataclass(frozen=True)
class Parameter:
    name: str
    default: float
    low: float
    high: float
    unit: str = "um"
    integer: bool = False
    about: str = ""

    def read(self, primitive, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(primitive, self.name, f"must be a number, not {value!r}")
        if not math.isfinite(value):
            raise ParameterError(primitive, self.name, f"must be finite, not {value!r}")
        if self.integer and value != int(value):
            raise ParameterError(primitive, self.name, f"must be a whole number, not {value!r}")
        if not self.low <= value <= self.high:
            raise ParameterError(primitive, self.name, f"is {value:g} {self.unit}, outside its range {self.low:g} to {self.high:g} {self.unit}".replace("  ", " "))
        # refused, because the kit's PCells draw a length as given and would leave the grid
        if self.unit == "um" and abs(value / GRID - round(value / GRID)) > 1e-6:
            raise ParameterError(primitive, self.name, f"is {value:g} um, not on the {GRID * 1000:g} nm grid")
        return int(value) if self.integer else float(value)


class Primitive:
    """One parameter set, checked against its legal range, from which the layout, SPICE and pin list are made."""

    kind = ""
    parameters = ()
    ports = ()
    tie = "gnd"  # the port that holds the contacted substrate tie

    def __init__(self, values, name=None, kit=KIT):
        check_kit(kit)
        if not isinstance(values, dict):
            raise ParameterError(self.kind, "*", f"takes a dictionary of parameters, not {type(values).__name__}")
        known = {parameter.name: parameter for parameter in self.parameters}
        for key in values:
            if key not in known:
                raise ParameterError(self.kind, key, f"is not a parameter of {self.kind} ({', '.join(known)})")
        for parameter in self.parameters:
            if parameter.name not in values:
                raise ParameterError(self.kind, parameter.name, "is missing")
        self.values = {key: parameter.read(self.kind, values[key]) for key, parameter in known.items()}
        self.name = name or self.kind
        self.check()

    @classmethod
    def default(cls, name=None, **changes):
        return cls({parameter.name: parameter.default for parameter in cls.parameters} | changes, name=name)

    def __getattr__(self, key):
        values = self.__dict__.get("values", {})
        if key in values:
            return values[key]
        raise AttributeError(key)

    def fail(self, parameter, message):
        raise ParameterError(self.kind, parameter, message)

    def check(self):
        """Limits that tie one parameter to another."""

    def drawing(self):
        raise NotImplementedError

    def subcircuits(self):
        """SPICE text of this cell's .subckt and of any own subcircuit it instantiates."""
        raise NotImplementedError

    def spice(self):
        settings = " ".join(f"{key}={value:g}" for key, value in self.values.items())
        return f"* {self.name}: {self.kind} {settings}\n* written by lavwideband from the same parameters as its layout\n{self.subcircuits()}"

    def port_order(self):
        return [name for name, _ in self.ports]

    def pin_list(self):
        return self.drawing().pin_list(self.port_order())

    def write_views(self, folder, gds=True):
        """Write build/spice, build/pins and, inside KLayout, build/gds; nothing is written unless all can be made."""
        folder = Path(folder)
        drawn, text = self.drawing(), self.spice()
        views = {
            Path("spice", f"{self.name}.spice"): text,
            Path("pins", f"{self.name}.json"): drawn.pin_list(self.port_order()),
        }
        with tempfile.TemporaryDirectory(prefix=f"lavwideband-{self.name}-") as staging:
            staged = {}
            for relative, content in views.items():
                staged[relative] = Path(staging, relative.name)
                staged[relative].write_text(content)
            if gds:
                from ..render import render_gds
                relative = Path("gds", f"{self.name}.gds")
                staged[relative] = Path(staging, relative.name)
                render_gds(drawn).write(str(staged[relative]))
                if not staged[relative].is_file():
                    raise OSError(f"{self.name}: KLayout wrote no {relative}")
            commit(folder, staged)
        return drawn


def commit(folder, staged):
    """Copy the staged files next to their targets, then rename them into place.

    Every copy is made before the first rename, so a failed copy (a full disk, a folder in the way) is removed and
    the old views stay. The renames stay on one file system and do not fail in practice.
    """
    for relative in staged:
        if (folder / relative).is_dir():
            raise IsADirectoryError(f"{folder / relative} is a folder")
    partial = {}
    try:
        for relative, source in staged.items():
            target = folder / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            partial[target] = target.with_name(f".{target.name}.partial")
            shutil.copyfile(source, partial[target])
    except BaseException:
        for path in partial.values():
            path.unlink(missing_ok=True)
        raise
    for target, path in partial.items():
        os.replace(path, target)
