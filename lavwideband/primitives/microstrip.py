from ..drawing import Drawing
from .base import Parameter, Primitive

GROUND_WIDTH_MAX = 28.0  # Slt.c asks for a slit in Metal1 wider than 30 um


class Microstrip(Primitive):
    """A TopMetal2 strip over a Metal1 ground strip; both ends are one net."""

    kind = "microstrip"
    parameters = (
        Parameter("width", 4.0, 2.0, 20.0, about="TopMetal2 strip width (TM2.a)"),
        Parameter("length", 150.0, 5.0, 2000.0, about="strip length between its ends"),
        Parameter("ground_width", 20.0, 2.0, GROUND_WIDTH_MAX, about="Metal1 ground strip width"),
    )
    ports = (("p", "inout"), ("gnd", "inout"))

    def check(self):
        if self.ground_width < self.width:
            self.fail("ground_width", f"is {self.ground_width:g} um, narrower than the strip ({self.width:g} um)")

    def draw(self, drawn, x, y):
        """The strip from (x, y) along +x, centred on y, without pins."""
        half, ground = self.width / 2, self.ground_width / 2
        drawn.rect("TopMetal2", x, y - half, x + self.length, y + half)
        drawn.rect("Metal1", x, y - ground, x + self.length, y + ground)

    def drawing(self):
        drawn = Drawing(self.name)
        self.draw(drawn, 0.0, 0.0)
        half, ground, end = self.width / 2, self.ground_width / 2, self.length
        drawn.pin("p1", "TopMetal2", (0.0, -half, 1.0, half), "inout", net="p")
        drawn.pin("p2", "TopMetal2", (end - 1.0, -half, end, half), "inout", net="p")
        drawn.pin("gnd", "Metal1", (0.0, -ground, 1.0, -ground + 1.0), "inout")
        return drawn

    def subcircuits(self):
        return f".subckt {self.name} p gnd\n* a wire in LVS: both ends are the net p\n.ends {self.name}\n"
