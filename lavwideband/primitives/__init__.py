from .base import Parameter, ParameterError, Primitive
from .cascode import Cascode
from .microstrip import Microstrip
from .microstrip_fixture import MicrostripFixture
from .tie_ring import TieRing

PRIMITIVES = {kind.kind: kind for kind in (Cascode, Microstrip, TieRing, MicrostripFixture)}

__all__ = ["Cascode", "Microstrip", "MicrostripFixture", "PRIMITIVES", "Parameter", "ParameterError", "Primitive", "TieRing"]
