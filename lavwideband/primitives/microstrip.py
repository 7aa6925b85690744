import math

from ..drawing import Drawing, snap
from ..kit import GRID
from .base import Parameter, Primitive

# slotted Metal1 plane, a solid core under the strip with a row of slits and a rail on each side
CORE = 30.0  # Slt.c, the widest Metal1 that needs no slit
SLIT = 3.0  # Slt.a asks for 2.8 um, and the extra keeps Slt.i above 6 % on the widest plane
SLIT_LENGTH = 20.0  # the kit's deck applies Slt.b to every slit edge, along the line too, so a row is cut into slits
BRIDGE = 2.0  # Metal1 between two slits of a row, and twice the plane's end beyond its last slit (Slt.f)
RAIL = 1.0  # Slt.f
FIELD = 9.73  # TopMetal2 bottom over Metal1 top, about the field's reach beyond each strip edge
GROUND_WIDTH_LOW, GROUND_WIDTH_HIGH = CORE + 2 * (SLIT + RAIL), 80.0


class Microstrip(Primitive):
    """A TopMetal2 strip over a slotted Metal1 ground plane, with both ends on one net."""

    kind = "microstrip"
    parameters = (
        Parameter("width", 4.0, 2.0, 20.0, about="TopMetal2 strip width (TM2.a)"),
        Parameter("length", 150.0, 5.0, 2000.0, about="strip length between its ends"),
        Parameter("ground_width", 60.0, GROUND_WIDTH_LOW, GROUND_WIDTH_HIGH, about="Metal1 ground plane width, slits included"),
    )
    ports = (("p", "inout"), ("gnd", "inout"))

    def check(self):
        if round(self.width / GRID) % 2:
            self.fail("width", f"is {self.width:g} um, an odd number of {GRID * 1000:g} nm steps, so the strip could not be "
                               f"centred on its line")
        # whole grid steps, so that a plane one step short is refused and one that just fits is not
        needed = math.ceil((self.width + 2 * FIELD) / GRID - 1e-6)
        if round(self.ground_width / GRID) < needed:
            self.fail("ground_width", f"is {self.ground_width:g} um, narrower than the strip ({self.width:g} um) and "
                                      f"{FIELD:g} um of field beyond each edge, so its range is {needed * GRID:g} to "
                                      f"{GROUND_WIDTH_HIGH:g} um")

    def plane(self, y=0.0):
        """Lower and upper edge of the plane about the centre line y. A width of an odd number of grid steps has its
        extra half step above."""
        bottom = snap(y - GRID * math.floor(self.ground_width / 2 / GRID + 1e-6))
        return bottom, snap(bottom + self.ground_width)

    def slits(self):
        """Metal1.slit boxes from the strip's start along +x, about its centre line.

        Every section is slit, even one too short to need it, so that sections placed end to end meet at a
        bridge and stay within Slt.c.
        """
        count = math.ceil(self.length / (SLIT_LENGTH + BRIDGE) - 1e-9)
        cuts = [snap(self.length * index / count) for index in range(count + 1)]
        inner, outer = CORE / 2, CORE / 2 + SLIT
        boxes = []
        for start, end in zip(cuts, cuts[1:]):
            boxes.append((start + BRIDGE / 2, -outer, end - BRIDGE / 2, -inner))
            boxes.append((start + BRIDGE / 2, inner, end - BRIDGE / 2, outer))
        return boxes

    def draw(self, drawn, x, y):
        """The strip from (x, y) along +x, centred on y, without pins."""
        half = self.width / 2
        drawn.rect("TopMetal2", x, y - half, x + self.length, y + half)
        bottom, top = self.plane(y)
        drawn.rect("Metal1", x, bottom, x + self.length, top)
        for x1, y1, x2, y2 in self.slits():
            drawn.rect("Metal1.slit", x + x1, y + y1, x + x2, y + y2)

    def drawing(self):
        drawn = Drawing(self.name)
        self.draw(drawn, 0.0, 0.0)
        half, end = self.width / 2, self.length
        bottom, _ = self.plane()
        drawn.pin("p1", "TopMetal2", (0.0, -half, 1.0, half), "inout", net="p")
        drawn.pin("p2", "TopMetal2", (end - 1.0, -half, end, half), "inout", net="p")
        drawn.pin("gnd", "Metal1", (0.0, bottom, 1.0, bottom + 1.0), "inout")
        return drawn

    def subcircuits(self):
        return f".subckt {self.name} p gnd\n* a wire in LVS: both ends are the net p\n.ends {self.name}\n"
