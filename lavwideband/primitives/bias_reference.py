import math

from .. import rppd
from .base import Parameter, Primitive

# npn13G2 emitter as in the cascode, so that the reference device matches the ce device per emitter
EMITTER = (0.9, 0.07)
PTAT_EMITTERS = 8

# sg13_hv_pmos fingers, all of one size so that every mirror ratio is a finger count
FINGER_WIDTH = 10.0
FINGER_LENGTH = 1.0
CORE_FINGERS = 4
VBE_FINGERS = 6
PTAT_OUT_FINGERS = 24
VBE_OUT_FINGERS = 72

# start-up: a small pmos injects into the core's bases while a long nmos holds its gate low
INJECTOR = (1.0, 1.0)
PULL_DOWN = (0.5, 40.0)

# rppd widths; the ptat and vbe resistors share one width so that their ratio tracks
CORE_RESISTOR_WIDTH = 1.0
COMPENSATION_WIDTH = 4.0
FOLLOWER_LOAD = 8200.0
FOLLOWER_LOAD_WIDTH = 1.0


class BiasReference(Primitive):
    """CE bias: a ptat current and a vbe-derived current, summed by pmos mirrors into an npn13G2 reference device whose
    base sits behind a compensation resistor, buffered onto vbe by an npn13G2 follower, with a start-up path."""

    kind = "bias_reference"
    parameters = (
        Parameter("ptat_resistance", 1100.0, 550.0, 2200.0, unit="ohm",
                  about="rppd under the eight-emitter device of the ptat core, heads included"),
        Parameter("vbe_resistance", 6800.0, 3400.0, 13600.0, unit="ohm",
                  about="rppd from the core's base line to gnd, which sets the vbe-derived current"),
        Parameter("compensation_resistance", 150.0, 50.0, 600.0, unit="ohm",
                  about="rppd from vbe to the reference device's base"),
    )
    ports = (("vcc", "inout"), ("vbe", "output"), ("gnd", "inout"))

    def resistors(self):
        """(name, a, b, width, length) of every rppd, lengths at typ from rppd.length_for."""
        table = (
            ("R1", "e2", "gnd", "ptat_resistance", CORE_RESISTOR_WIDTH),
            ("R2", "vb", "gnd", "vbe_resistance", CORE_RESISTOR_WIDTH),
            ("R3", "vbe", "bref", "compensation_resistance", COMPENSATION_WIDTH),
            ("R4", "vbe", "gnd", FOLLOWER_LOAD, FOLLOWER_LOAD_WIDTH),
        )
        sized = []
        for name, a, b, value, width in table:
            ohms = self.values[value] if isinstance(value, str) else value
            length = rppd.length_for(ohms, width)
            if length is None or length < rppd.MIN_LENGTH:
                self.fail(value, f"is {ohms:g} ohm, which an rppd {width:g} um wide cannot reach")
            sized.append((name, a, b, width, length))
        return sized

    def check(self):
        self.resistors()

    def transistors(self):
        """(name, drain, gate, source, bulk, model, w, l, ng) of every MOS device, in um."""
        def pmos(name, drain, gate, fingers):
            return (name, drain, gate, "vcc", "vcc", "sg13_hv_pmos", fingers * FINGER_WIDTH, FINGER_LENGTH, fingers)

        return (
            pmos("M1", "a", "g", CORE_FINGERS),
            pmos("M2", "g", "g", CORE_FINGERS),
            pmos("M3", "s", "g", CORE_FINGERS),
            pmos("M4", "h", "h", VBE_FINGERS),
            pmos("M5", "x", "g", PTAT_OUT_FINGERS),
            pmos("M6", "x", "h", VBE_OUT_FINGERS),
            ("M7", "vb", "s", "vcc", "vcc", "sg13_hv_pmos", *INJECTOR, 1),
            ("M8", "s", "vcc", "gnd", "gnd", "sg13_hv_nmos", *PULL_DOWN, 1),
        )

    def bipolars(self):
        """(name, collector, base, emitter, Nx) of every npn13G2."""
        return (
            ("Q1", "a", "vb", "gnd", 1),
            ("Q2", "g", "vb", "e2", PTAT_EMITTERS),
            ("Q3", "h", "a", "vb", 1),
            ("Q4", "x", "bref", "gnd", 1),
            ("Q5", "vcc", "x", "vbe", 1),
        )

    def ptat_current(self, temperature=27.0, emission=1.018, emitter_resistance=7.13):
        """Ptat core current in mA at typ: n VT ln(N) over R1 less the difference of the two emitter resistances.

        emission is the model card's nf, and emitter_resistance its re at Nx = 4, which scales as 4 / Nx.
        """
        thermal = 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19
        single, multiple = (emitter_resistance * 4 / count for count in (1, PTAT_EMITTERS))
        return emission * thermal * math.log(PTAT_EMITTERS) / (self.ptat_resistance + multiple - single) * 1e3

    def subcircuits(self):
        length, width = EMITTER
        lines = [f".subckt {self.name} vcc vbe gnd"]
        for name, drain, gate, source, bulk, model, w, l, ng in self.transistors():
            lines.append(f"X{name} {drain} {gate} {source} {bulk} {model} w={w:g}e-6 l={l:g}e-6 ng={ng}")
        for name, collector, base, emitter, nx in self.bipolars():
            lines.append(f"X{name} {collector} {base} {emitter} gnd npn13G2 Nx={nx} le={length:g}e-6 we={width:g}e-6")
        for name, a, b, w, l in self.resistors():
            lines.append(f"X{name} {a} {b} gnd rppd w={w:g}e-6 l={l:g}e-6 b=0")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
