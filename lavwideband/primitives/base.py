import dataclasses
import math
from pathlib import Path

from ..kit import KIT, check_kit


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
        return int(value) if self.integer else float(value)


class Primitive:
    """One parameter set, checked against its legal range, from which the layout, SPICE and pin list are made."""

    kind = ""
    parameters = ()
    ports = ()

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

    def pin_list(self):
        return self.drawing().pin_list()

    def write_views(self, folder, gds=True):
        """Write build/spice, build/pins and, inside KLayout, build/gds; nothing is written unless all can be made."""
        folder = Path(folder)
        drawn, text = self.drawing(), self.spice()
        layout = None
        if gds:
            from ..render import render_gds
            layout = render_gds(drawn)
        for sub in ("spice", "pins") + ("gds",) * gds:
            (folder / sub).mkdir(parents=True, exist_ok=True)
        (folder / "spice" / f"{self.name}.spice").write_text(text)
        (folder / "pins" / f"{self.name}.json").write_text(drawn.pin_list())
        if layout is not None:
            layout.write(str(folder / "gds" / f"{self.name}.gds"))
        return drawn
