from .. import rppd
from ..drawing import Drawing, via_array
from .base import Parameter, Primitive
from .microstrip_fixture import RPPD_HEAD, RPPD_OUTLINE
from .tie_ring import TieRing

VIA1 = (0.19, 0.22, 0.06, 0.06)  # size, space and margins inside the metal
VIA_ROWS = 1.2  # Metal1 beyond a head that holds three rows of Via1
RING_GAP = 0.4  # Metal1 strap to the ring's Metal1
SIDE = RPPD_OUTLINE[0] + 1.0  # body side to the ring opening
RING = 0.6
PIN_DEPTH = 0.5


def place(drawn, width, length, y, name):
    """Place a straight rppd centred on x = 0 with its body from y to y + length; the heads' Metal1 x span is returned."""
    drawn.place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}, -width / 2, y, name)
    inset = RPPD_HEAD[0]
    return -width / 2 + inset, width / 2 - inset


def strap(drawn, span, edge, direction):
    """Carry a head out to Metal2 across its whole width: Metal1 from the head's inner edge to VIA_ROWS beyond its
    outer edge, and Via1 and Metal2 over the part beyond. edge is the body end, direction +1 above it, -1 below."""
    left, right = span
    _, near, far = RPPD_HEAD
    inner, outer, end = edge + direction * near, edge + direction * far, edge + direction * (far + VIA_ROWS)
    drawn.rect("Metal1", left, inner, right, end)
    via_array(drawn, "Via1", (left, min(outer, end), right, max(outer, end)), *VIA1)
    return left, min(outer, end), right, max(outer, end)


class Termination(Primitive):
    """A straight rppd from a to b inside a contacted substrate tie ring, as wide as its current and resistance need."""

    kind = "termination"
    parameters = (
        Parameter("resistance", 50.0, 20.0, 200.0, unit="ohm", about="resistance at typ, heads included"),
        Parameter("current", 10.0, 0.0, 40.0, unit="mA", about="largest DC current through the resistor"),
    )
    ports = (("a", "inout"), ("b", "inout"), ("sub", "inout"))
    tie = "sub"

    def size(self):
        return rppd.size(self.resistance, self.current)

    def ring(self):
        width, length = self.size()
        reach = RPPD_HEAD[2] + VIA_ROWS + RING_GAP
        opening = (-width / 2 - SIDE, -reach, width + 2 * SIDE, length + 2 * reach)
        return TieRing({"width": opening[2], "height": opening[3], "ring": RING}, name=f"{self.name}_ring"), opening

    def drawing(self):
        drawn = Drawing(self.name)
        width, length = self.size()
        ring, (ring_x, ring_y, _, _) = self.ring()
        left, bottom, right, top = ring.draw(drawn, ring_x, ring_y)
        span = place(drawn, width, length, 0.0, "load")

        # heads out on Metal2 across the ring
        low = strap(drawn, span, 0.0, -1)
        high = strap(drawn, span, length, 1)
        drawn.rect("Metal2", low[0], bottom, low[2], low[3])
        drawn.rect("Metal2", high[0], high[1], high[2], top)
        drawn.pin("a", "Metal2", (low[0], bottom, low[2], bottom + PIN_DEPTH), "inout")
        drawn.pin("b", "Metal2", (high[0], top - PIN_DEPTH, high[2], top), "inout")
        drawn.pin("sub", "Metal1", (ring_x - RING, ring_y + 0.5, ring_x, ring_y + 1.5), "inout")
        return drawn

    def subcircuits(self):
        width, length = self.size()
        return (f".subckt {self.name} a b sub\n"
                f"XR1 a b sub rppd w={width:g}e-6 l={length:g}e-6 b=0\n"
                f".ends {self.name}\n")
