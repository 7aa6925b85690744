import math

from ..drawing import Drawing
from ..kit import GRID
from .base import Parameter, Primitive
from .tie_ring import TieRing

# cap_cmim coefficients of the kit at cap_typ
AREA_CAPACITANCE = 1.5  # fF/um2
EDGE_CAPACITANCE = 0.04  # fF/um
UNIT_AREA_MAX = 5625.0  # MIM.g

# cmim PCell geometry, read from the kit's PCell code
MIM_ENCLOSURE = 0.6  # Metal5 beyond the MIM (MIM.c)
VMIM = 0.42
VMIM_PITCH = 1.26
VMIM_ENCLOSURE = 0.36  # MIM around a Vmim (MIM.d)
TOP_ENCLOSURE = 0.42  # TopMetal1 around a Vmim

GAP = 1.2  # MIM to MIM, so that the Metal5 of neighbours meets
UNIT_STEP = 0.01  # even grid steps keep the PCell's Vmim array centred
MARGIN = 1.5  # MIM edge to the tie ring's opening
RING_WIDTH = 0.6
STACK_HALF = 0.31  # via_stack PCell, Metal1 to Metal5, 2 by 2 cuts about its origin
PIN = 1.0


def unit_capacitance(side):
    """fF of one square unit at cap_typ."""
    return AREA_CAPACITANCE * side * side + EDGE_CAPACITANCE * 4 * side


def unit_side(capacitance):
    """Side in um of the square unit holding capacitance fF, on even grid steps."""
    edge = 4 * EDGE_CAPACITANCE
    side = (math.sqrt(edge * edge + 4 * AREA_CAPACITANCE * capacitance) - edge) / (2 * AREA_CAPACITANCE)
    return round(round(side / UNIT_STEP) * UNIT_STEP, 3)


def top_plate_inset(side):
    """TopMetal1 edge of the cmim PCell inside its MIM edge: its Vmim array is centred with TopMetal1 around it."""
    count = math.floor((side - 2 * VMIM_ENCLOSURE + VMIM_PITCH - VMIM) / VMIM_PITCH + 1e-3)
    span = count * VMIM_PITCH - (VMIM_PITCH - VMIM) + 2 * VMIM_ENCLOSURE
    offset = math.floor((side - span) / 2 / GRID + 1e-3) * GRID
    return round(offset + VMIM_ENCLOSURE - TOP_ENCLOSURE, 3)


class Decap(Primitive):
    """A square array of equal cap_cmim units, plates joined on TopMetal1 and Metal5, inside a tie ring on minus."""

    kind = "decap"
    parameters = (Parameter("capacitance", 2.0, 0.1, 30.0, unit="pF", about="total at cap_typ, area and edge"),)
    ports = (("plus", "inout"), ("minus", "inout"))
    tie = "minus"

    def array(self):
        """Units along each side, and the unit's side in um.

        The array is square, with the fewest units that keep each MIM within MIM.g, so that the plates stay
        compact and the loop to the decoupled node stays short.
        """
        largest = unit_capacitance(math.sqrt(UNIT_AREA_MAX))
        count = math.ceil(math.sqrt(self.capacitance * 1000 / largest) - 1e-9)
        return count, unit_side(self.capacitance * 1000 / count ** 2)

    def nominal(self):
        """pF at cap_typ of the units as drawn."""
        count, side = self.array()
        return count * count * unit_capacitance(side) / 1000

    def units(self):
        """Lower left corner of each MIM."""
        count, side = self.array()
        pitch = side + GAP
        return [(round(column * pitch, 3), round(row * pitch, 3)) for row in range(count) for column in range(count)]

    def span(self):
        count, side = self.array()
        return round(count * side + (count - 1) * GAP, 3)

    def ring(self):
        opening = self.span() + 2 * MARGIN
        return TieRing({"width": opening, "height": opening, "ring": RING_WIDTH}, name=f"{self.name}_ring")

    def drawing(self):
        drawn = Drawing(self.name)
        _, side = self.array()
        span, inset = self.span(), top_plate_inset(side)
        for index, (x, y) in enumerate(self.units()):
            drawn.place("cmim", {"w": side, "l": side}, x, y, f"c{index + 1}")

        # plates joined
        drawn.rect("TopMetal1", inset, inset, span - inset, span - inset)
        drawn.rect("Metal5", -MARGIN, -MIM_ENCLOSURE, span + MIM_ENCLOSURE, span + MIM_ENCLOSURE)

        # tie ring up to the Metal5 plate
        self.ring().draw(drawn, -MARGIN, -MARGIN)
        stack_x, middle = -MARGIN + STACK_HALF, span / 2
        stack = {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}
        drawn.place("via_stack", stack, stack_x, middle, "tie")
        drawn.rect("Metal1", -MARGIN - RING_WIDTH, middle - STACK_HALF, stack_x + STACK_HALF, middle + STACK_HALF)

        drawn.pin("plus", "TopMetal1", (middle - PIN, middle - PIN, middle + PIN, middle + PIN), "inout")
        drawn.pin("minus", "Metal5", (-MARGIN, middle - PIN, -MIM_ENCLOSURE, middle + PIN), "inout")
        return drawn

    def subcircuits(self):
        _, side = self.array()
        units = "".join(f"XC{index} plus minus cap_cmim w={side:g}e-6 l={side:g}e-6\n"
                        for index in range(1, len(self.units()) + 1))
        return f".subckt {self.name} plus minus\n{units}.ends {self.name}\n"
