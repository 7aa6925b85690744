from .base import Parameter, ParameterError, Primitive
from .cascode import Cascode
from .decap import Decap
from .microstrip import Microstrip
from .microstrip_fixture import MicrostripFixture
from .tie_ring import TieRing

PRIMITIVES = {kind.kind: kind for kind in (Cascode, Microstrip, TieRing, MicrostripFixture, Decap)}

__all__ = ["Cascode", "Decap", "Microstrip", "MicrostripFixture", "PRIMITIVES", "Parameter", "ParameterError", "Primitive", "TieRing"]
