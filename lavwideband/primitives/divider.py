from .. import rppd
from ..drawing import Drawing
from .base import Parameter, Primitive
from .microstrip_fixture import RPPD_HEAD
from .termination import PIN_DEPTH, RING, RING_GAP, SIDE, VIA_ROWS, place, strap
from .tie_ring import TieRing

# the mid strap holds Via1 between the two facing heads
GAP = 2 * RPPD_HEAD[2] + VIA_ROWS


class Divider(Primitive):
    """Two straight rppd in series from top to bottom with the tap mid between them, inside one substrate tie ring."""

    kind = "divider"
    parameters = (
        Parameter("top_resistance", 1000.0, 200.0, 10000.0, unit="ohm", about="top to mid at typ, heads included"),
        Parameter("bottom_resistance", 1800.0, 200.0, 10000.0, unit="ohm", about="mid to bottom at typ, heads included"),
        Parameter("current", 2.0, 0.1, 3.0, unit="mA", about="largest DC current through either resistor"),
    )
    ports = (("top", "inout"), ("mid", "inout"), ("bottom", "inout"), ("sub", "inout"))
    tie = "sub"

    def sizes(self):
        """(width, length) of the top and of the bottom resistor."""
        return rppd.size(self.top_resistance, self.current), rppd.size(self.bottom_resistance, self.current)

    def ring(self):
        (top_width, top_length), (bottom_width, bottom_length) = self.sizes()
        widest = max(top_width, bottom_width)
        reach = RPPD_HEAD[2] + VIA_ROWS + RING_GAP
        height = bottom_length + GAP + top_length + 2 * reach
        opening = (-widest / 2 - SIDE, -reach, widest + 2 * SIDE, height)
        return TieRing({"width": opening[2], "height": opening[3], "ring": RING}, name=f"{self.name}_ring"), opening

    def drawing(self):
        drawn = Drawing(self.name)
        (top_width, top_length), (bottom_width, bottom_length) = self.sizes()
        ring, (ring_x, ring_y, _, _) = self.ring()
        left, bottom, right, top = ring.draw(drawn, ring_x, ring_y)
        upper = bottom_length + GAP
        lower_span = place(drawn, bottom_width, bottom_length, 0.0, "lower")
        upper_span = place(drawn, top_width, top_length, upper, "upper")

        # bottom and top heads out on Metal2 across the ring
        low = strap(drawn, lower_span, 0.0, -1)
        high = strap(drawn, upper_span, upper + top_length, 1)
        drawn.rect("Metal2", low[0], bottom, low[2], low[3])
        drawn.rect("Metal2", high[0], high[1], high[2], top)

        # facing heads joined on Metal1, tapped on Metal2 out to the right
        wide = lower_span if bottom_width >= top_width else upper_span
        narrow = upper_span if wide is lower_span else lower_span
        _, near, far = RPPD_HEAD
        drawn.rect("Metal1", wide[0], bottom_length + near, wide[1], upper - near)
        tap = strap(drawn, narrow, bottom_length, 1)
        drawn.rect("Metal2", tap[0], tap[1], right, tap[3])

        drawn.pin("top", "Metal2", (high[0], top - PIN_DEPTH, high[2], top), "inout")
        drawn.pin("mid", "Metal2", (right - PIN_DEPTH, tap[1], right, tap[3]), "inout")
        drawn.pin("bottom", "Metal2", (low[0], bottom, low[2], bottom + PIN_DEPTH), "inout")
        drawn.pin("sub", "Metal1", (ring_x - RING, ring_y + 0.5, ring_x, ring_y + 1.5), "inout")
        return drawn

    def subcircuits(self):
        (top_width, top_length), (bottom_width, bottom_length) = self.sizes()
        return (f".subckt {self.name} top mid bottom sub\n"
                f"XR1 top mid sub rppd w={top_width:g}e-6 l={top_length:g}e-6 b=0\n"
                f"XR2 mid bottom sub rppd w={bottom_width:g}e-6 l={bottom_length:g}e-6 b=0\n"
                f".ends {self.name}\n")
