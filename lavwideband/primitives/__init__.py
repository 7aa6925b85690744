from .base import Parameter, ParameterError, Primitive
from .bias_reference import BiasReference
from .cascode import BaseDecap, Cascode, CascodePair, Connection, Damping
from .decap import Decap
from .divider import Divider
from .microstrip import Microstrip
from .microstrip_fixture import MicrostripFixture
from .termination import Termination
from .tie_ring import TieRing

PRIMITIVES = {kind.kind: kind for kind in (Cascode, CascodePair, BaseDecap, Damping, Connection, Microstrip, TieRing, MicrostripFixture, Termination, Divider, Decap,
                                           BiasReference)}

__all__ = ["BaseDecap", "BiasReference", "Cascode", "CascodePair", "Connection", "Damping", "Decap", "Divider", "Microstrip", "MicrostripFixture", "PRIMITIVES", "Parameter", "ParameterError", "Primitive",
           "Termination", "TieRing"]
