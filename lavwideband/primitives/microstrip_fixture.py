from ..drawing import Drawing
from .base import Parameter, Primitive
from .microstrip import Microstrip
from .tie_ring import TieRing

# rppd PCell geometry about its origin (body from (0, 0) to (w, l)), read from the kit's PCell code
RPPD_HEAD = (0.02, 0.13, 0.43)  # Metal1 inset from the body's sides, and its span beyond the body's ends
RPPD_OUTLINE = (0.2, 0.61)  # pSD and EXTBlock beyond the body, across and along
STACK_OFFSET = 1.7
STUB = 2.7


class MicrostripFixture(Primitive):
    """A microstrip ending through a via stack in an rppd to gnd, so that LVS has a device to match."""

    kind = "microstrip_fixture"
    parameters = Microstrip.parameters + (
        Parameter("resistor_width", 2.0, 0.5, 10.0, about="rppd width"),
        Parameter("resistor_length", 2.0, 0.5, 20.0, about="rppd body length"),
    )
    ports = (("p", "inout"), ("gnd", "inout"))

    def line(self):
        return Microstrip({key: self.values[key] for key in ("width", "length", "ground_width")}, name=f"{self.name}_line")

    def check(self):
        self.line()

    def layout_plan(self):
        """Resistor origin and tie ring opening (x, y, width, height)."""
        end, width, length = self.length, self.resistor_width, self.resistor_length
        resistor = (end + 3.2, -length / 2)
        opening_x, half = end + 0.3, max(3.5, length / 2 + RPPD_OUTLINE[1] + 0.8)
        opening_width = max(7.0, resistor[0] + width + RPPD_OUTLINE[0] + 1.0 - opening_x)
        return resistor, (opening_x, -half, opening_width, 2 * half)

    def ring(self):
        _, (_, _, width, height) = self.layout_plan()
        return TieRing({"width": width, "height": height, "ring": 0.6}, name=f"{self.name}_ring")

    def drawing(self):
        drawn = Drawing(self.name)
        line = self.line()
        line.draw(drawn, 0.0, 0.0)
        end, half = self.length, self.width / 2
        (resistor_x, resistor_y), (ring_x, ring_y, _, ring_height) = self.layout_plan()
        self.ring().draw(drawn, ring_x, ring_y)

        # strip end down to Metal1
        stack_x = end + STACK_OFFSET
        drawn.rect("TopMetal2", end, -half, end + STUB, half)
        drawn.place("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal2", "vn_columns": 4, "vn_rows": 4,
                                  "vt1_columns": 2, "vt1_rows": 2, "vt2_columns": 1, "vt2_rows": 1}, stack_x, 0.0, "stack")

        # rppd between the stack and the ring
        width, length = self.resistor_width, self.resistor_length
        drawn.place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}, resistor_x, resistor_y, "load")
        inset, near, far = RPPD_HEAD
        low_head = (resistor_x + inset, resistor_y - far, resistor_x + width - inset, resistor_y - near)
        drawn.rect("Metal1", stack_x + 0.3, low_head[1], low_head[0] + 0.3, low_head[3])
        drawn.rect("Metal1", stack_x + 0.3, low_head[1], stack_x + 0.8, -0.5)
        high_head_bottom = resistor_y + length + near
        drawn.rect("Metal1", low_head[0], high_head_bottom, low_head[2], ring_y + ring_height)

        bottom, _ = line.plane()
        drawn.pin("p", "TopMetal2", (0.0, -half, 1.0, half), "inout")
        drawn.pin("gnd", "Metal1", (0.0, bottom, 1.0, bottom + 1.0), "inout")
        return drawn

    def subcircuits(self):
        line = self.line()
        width, length = self.resistor_width, self.resistor_length
        return (f".subckt {self.name} p gnd\n"
                f"X1 p gnd {line.name}\n"
                f"XR1 p gnd gnd rppd w={width:g}e-6 l={length:g}e-6 b=0\n"
                f".ends {self.name}\n\n"
                f"{line.subcircuits()}")
