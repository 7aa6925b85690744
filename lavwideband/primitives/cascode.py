import math

from .. import inductance, rppd
from ..drawing import Drawing, merge, snap, via_array
from .base import Parameter, Primitive
from .tie_ring import TieRing

# npn13G2 PCell geometry about its origin, read from the kit's PCell code
FINGER_PITCH = 1.85
STACK_PITCH = 7.11  # pSD outlines of the CE and CB devices abut
VIA1 = (0.19, 0.22, 0.06, 0.06)  # size, space and margins inside the metal
RAIL_VIA1 = (0.19, 0.22, 0.06, 0.02)  # rails end-cap the vias along their length
RING_CLEARANCE = 0.25  # tie ring Activ to the PCell's pSD
RING_WIDTH = 0.6
EMITTER = (0.9, 0.07)  # PCell le and we in um; the model card's own defaults differ
# Mn.e: Metal2 wider than 0.39 um keeps 0.24 um to other Metal2 along a run of more than 1 um. The PCell's
# emitter Metal2 is such a line, 0.235 um above its base rail's top edge.
METAL2_WIDE_SPACE = 0.24

# cap_cmim at cap_typ, fF per um2 and per um of perimeter
MIM_AREA, MIM_PERIMETER = 1.5, 0.04
MIM_METAL5 = 0.6  # MIM.c
MIM_MAX_AREA = 5625.0  # MIM.g

# via columns: Via1 to Via4 three wide (wider arrays need a wider space), TopVia1 with its TopMetal1 enclosure
COLUMN = 2.1
STACK_VIA = (0.19, 0.22, 0.5, 0.06)
TOP_VIA = (0.42, 0.42, 0.42, 0.42)
METALS_UP = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS_UP = ("Via1", "Via2", "Via3", "Via4", "TopVia1")

# rppd PCell: body from (0, 0) to (w, l), Metal1 heads inset 0.02 um and 0.13 to 0.43 um beyond the body's ends
RPPD_HEAD = (0.02, 0.13, 0.43)
DAMPING_WIDTH = 10.0



def npn_boxes(nx):
    span = FINGER_PITCH * (nx - 1)
    collector = (-0.925, 1.020, span + 0.925, 1.460) if nx > 1 else (-0.925, 1.010, 0.925, 1.250)
    return {
        "emitter": (-0.925, -0.785, span + 0.925, 0.770),  # Metal2
        "base": (-0.975, -1.260, span + 0.975, -1.020),  # Metal1
        "collector": collector,  # Metal1
        "outline": (-3.350, -3.330, span + 3.350, 3.780),  # pSD
    }


def base_metal2_top(boxes):
    """Top edge of Metal2 drawn over the base rail: Mn.e below the PCell's emitter Metal2, which leaves 0.02 um of
    Metal2 above the rail's Via1 cuts (centred in the 0.24 um rail, 0.025 um from its edges)."""
    return boxes["emitter"][1] - METAL2_WIDE_SPACE


def moved(box, dy):
    return box[0], box[1] + dy, box[2], box[3] + dy


def mim_side(picofarad):
    """Side of a square cap_cmim on the 10 nm grid (so that its centre is on the grid) nearest the capacitance."""
    femtofarad = picofarad * 1000
    side = (-4 * MIM_PERIMETER + math.sqrt((4 * MIM_PERIMETER) ** 2 + 4 * MIM_AREA * femtofarad)) / (2 * MIM_AREA)
    return round(round(side / 0.01) * 0.01, 3)


def mim_capacitance(width, length):
    """cap_cmim in pF at cap_typ."""
    return (MIM_AREA * width * length + MIM_PERIMETER * 2 * (width + length)) / 1000


def damping_resistor(ohms):
    """rppd width and body length for the damping resistance: 10 um wide, widened in 0.5 um steps while the
    heads alone leave less than the minimum body length."""
    width = DAMPING_WIDTH
    while (length := rppd.length_for(ohms, width)) is None or length < rppd.MIN_LENGTH:
        width += 0.5
    return width, length


def stack(drawn, box, top, bottom="Metal1"):
    """A via column over box from the bottom metal up to the top one."""
    first = METALS_UP.index(bottom)
    if METALS_UP.index(top) <= first:
        drawn.rect(top, *box)
        return
    for lower, cut, upper in zip(METALS_UP[first:], CUTS_UP[first:], METALS_UP[first + 1:]):
        drawn.rect(lower, *box)
        via_array(drawn, cut, box, *(TOP_VIA if cut == "TopVia1" else STACK_VIA))
        if upper == top:
            break
    drawn.rect(top, *box)


# the CB base leaves its rail on a Metal1 stub as tall as the rail's Via1 landing, into a pad where the two
# connections part: the decap's rises to TopMetal1 and the branch's runs on Metal2
STUB = 0.72
RAIL_END = 0.1  # the stub starts this far inside the rail's end
BRANCH_WIDTH = 2.0
BRANCH_DROP = 0.64  # branch strip centre under the stub's, so that the strip covers the pad
TONGUE_SPACE = 0.22  # M1.e, the ground under the branch strip to the pad, which is wider than 0.3 um

# rppd of the damping branch, carried to Metal2 and down to its rise column across its whole width
RPPD_SIDE = 1.2  # body side to the ring opening
STRAP = 1.2  # Metal1 beyond the top head that holds the Via1 rows
RPPD_VIA1 = (0.19, 0.22, 0.06, 0.06)

# both caps: TopMetal1 of the decap's run keeps TM1.b (1.64 um) from the branch's TopMetal1
TM1_SPACE = 1.64
TIE_MARGIN = 0.4  # tie ring opening beyond a cap's Metal5
RING_SPACE = 0.25  # Activ between two tie rings
COLUMN_SPACE = 0.6  # between a rise column and a return column
LEAD_OVERLAP = 0.5  # MIM edge inside the lead's band, so that the PCell's plate meets the lead
CAP_SPACE = 0.3  # rise column's Metal5 to the cap's Metal5
ENTRY = 8.0  # feed along the MIM edge, past its corner
PLATE_REACH = 2.0  # run above the decap's MIM edge, past the PCell's plate inset and at least TM1.a wide

LEVELS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
WIRE_WIDTH = 0.3  # M2.a to M5.a ask for 0.2 um
COLUMN_WIDTH = 0.72  # a row of stack vias with their margins


def ring(drawn, opening, name):
    """A tie ring round the opening (x1, y1, x2, y2)."""
    TieRing({"width": opening[2] - opening[0], "height": opening[3] - opening[1], "ring": RING_WIDTH},
            name=f"{name}_ring").draw(drawn, opening[0], opening[1])


def cap_with_return(drawn, mim, column, ring_left, name):
    """A square cap_cmim whose Metal5 returns to the ring's Metal1 through a column of its own, left of the MIM."""
    side = mim[2] - mim[0]
    drawn.place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, mim[0], mim[1], name)
    stack(drawn, column, "Metal5")
    drawn.rect("Metal5", column[0], column[1], mim[0], column[3])
    drawn.rect("Metal1", ring_left, column[1], column[2], column[3])


class CascodePair(Primitive):
    """npn13G2 common emitter under an npn13G2 common base, inside a contacted substrate tie ring. The CB base is
    reached at the end of its rail, where the cascode's connections start."""

    kind = "cascode_pair"
    parameters = (Parameter("nx", 4, 1, 10, unit="", integer=True, about="emitters of each npn13G2 (PCell Nx)"),)
    ports = (("c", "output"), ("b", "input"), ("bcb", "inout"), ("gnd", "inout"))

    def level(self):
        return STACK_PITCH + sum(npn_boxes(self.nx)["base"][1::2]) / 2

    def rail_end(self):
        return moved(npn_boxes(self.nx)["base"], STACK_PITCH)[2] - RAIL_END

    def pad(self):
        """Metal1 and Metal2 pad where the decap's and the branch's connections part."""
        span, level = FINGER_PITCH * (self.nx - 1), self.level()
        return span + 1.6, level - STUB / 2, span + 1.6 + COLUMN, level + STUB / 2

    def ring(self):
        outline = npn_boxes(self.nx)["outline"]
        x1, y1 = outline[0] - RING_CLEARANCE, outline[1] - RING_CLEARANCE
        x2, y2 = self.pad()[2] + RING_CLEARANCE, outline[3] + STACK_PITCH + RING_CLEARANCE
        return TieRing({"width": x2 - x1, "height": y2 - y1, "ring": RING_WIDTH}, name=f"{self.name}_ring"), (x1, y1)

    def outline(self):
        """Outer edges of the ring's Activ."""
        ring, (x, y) = self.ring()
        return x - RING_WIDTH, y - RING_WIDTH, x + ring.width + RING_WIDTH, y + ring.height + RING_WIDTH

    def drawing(self):
        drawn = Drawing(self.name)
        nx, boxes = self.nx, npn_boxes(self.nx)
        lower, upper = 0.0, STACK_PITCH
        length, width = EMITTER
        device = {"Nx": nx, "le": f"{length:g}u", "we": f"{width:g}u"}
        drawn.place("npn13G2", device, 0.0, lower, "ce")
        drawn.place("npn13G2", device, 0.0, upper, "cb")

        ring, (ring_x, ring_y) = self.ring()
        left, bottom, right, top = ring.draw(drawn, ring_x, ring_y)
        ring_left, ring_right = ring_x, ring_x + ring.width

        # ce emitter to the Metal1 plane on both sides
        emitter = boxes["emitter"]
        for side in (-1, 1):
            inner = emitter[0] if side < 0 else emitter[2]
            outer = inner + side * 1.475
            pad = (outer, emitter[1], inner + side * 0.275, emitter[3])
            drawn.rect("Metal2", min(inner, outer), emitter[1], max(inner, outer), emitter[3])
            drawn.rect("Metal1", *pad)
            via_array(drawn, "Via1", (min(pad[0], pad[2]), pad[1], max(pad[0], pad[2]), pad[3]), *VIA1)
            edge = ring_left if side < 0 else ring_right
            drawn.rect("Metal1", edge, emitter[1], pad[2], emitter[3])

        # ce base out through the bottom on Metal2
        base = boxes["base"]
        via_array(drawn, "Via1", base, *RAIL_VIA1)
        drawn.rect("Metal2", base[0], bottom, base[2], base_metal2_top(boxes))
        drawn.pin("b", "Metal2", (base[0], bottom, base[2], bottom + 0.5), "input")

        # ce collector to cb emitter
        collector = boxes["collector"]
        via_array(drawn, "Via1", collector, *RAIL_VIA1)
        drawn.rect("Metal2", collector[0], collector[1], collector[2], upper + emitter[1] + 0.3)

        # cb base at its rail's end
        level, end = self.level(), self.rail_end()
        drawn.pin("bcb", "Metal1", (end, level - STUB / 2, end + 0.5, level + STUB / 2), "inout")

        # cb collector out through the top on Metal2
        cb_collector = moved(collector, upper)
        via_array(drawn, "Via1", cb_collector, *RAIL_VIA1)
        drawn.rect("Metal2", cb_collector[0], cb_collector[1], cb_collector[2], top)
        drawn.pin("c", "Metal2", (cb_collector[0], top - 0.5, cb_collector[2], top), "output")

        drawn.pin("gnd", "Metal1", (ring_left - RING_WIDTH, ring_y + 1.0, ring_left, ring_y + 3.0), "inout")
        return drawn

    def subcircuits(self):
        length, width = EMITTER
        device = f"npn13G2 Nx={self.nx} le={length:g}e-6 we={width:g}e-6"
        return (f".subckt {self.name} c b bcb gnd\n"
                f"XQ1 mid b gnd gnd {device}\n"
                f"XQ2 c bcb mid gnd {device}\n"
                f".ends {self.name}\n")


class Connection(Primitive):
    """A straight metal strip along x, centred on y = 0, with a via column at either end to another metal. It holds
    no device: LVS reads it as a wire, and a simulation carries it as the inductance of its part of a loop."""

    kind = "connection"
    parameters = (
        Parameter("length", 10.0, 0.5, 40.0, about="strip length"),
        Parameter("width", 2.0, 0.3, 8.0, about="strip width"),
        Parameter("metal", 2, 1, 6, unit="", integer=True, about="strip level, 1 for Metal1 to 6 for TopMetal1"),
        Parameter("start", 2, 1, 6, unit="", integer=True, about="level that the column at the start reaches"),
        Parameter("end", 2, 1, 6, unit="", integer=True, about="level that the column at the end reaches"),
    )
    ports = (("p", "inout"),)
    tie = "p"  # no device, so the substrate-tie rule has nothing to measure

    def check(self):
        columns = (self.start != self.metal) + (self.end != self.metal)
        if self.length < columns * COLUMN:
            self.fail("length", f"is {self.length:g} um, shorter than its {columns} via columns of {COLUMN:g} um")
        reached = max(self.metal, self.start, self.end)
        least = TM1_SPACE if reached == len(LEVELS) else (COLUMN_WIDTH if columns else WIRE_WIDTH)
        if self.width < least:
            self.fail("width", f"is {self.width:g} um, narrower than the {least:g} um that "
                               f"{'TopMetal1 (TM1.a)' if reached == len(LEVELS) else 'its via columns' if columns else 'Metal2 (M2.a)'} needs")

    def columns(self):
        """Box and the two levels of each end's column, start first."""
        half = self.width / 2
        return [((0.0, -half, COLUMN, half), self.start), ((self.length - COLUMN, -half, self.length, half), self.end)]

    def drawing(self):
        drawn = Drawing(self.name)
        half, metal = self.width / 2, LEVELS[self.metal - 1]
        drawn.rect(metal, 0.0, -half, self.length, half)
        for box, level in self.columns():
            low, high = sorted((self.metal, level))
            if low != high:
                stack(drawn, box, LEVELS[high - 1], LEVELS[low - 1])
        tip = min(1.0, self.length / 2)
        drawn.pin("p1", LEVELS[self.start - 1], (0.0, -half, tip, half), "inout", net="p")
        drawn.pin("p2", LEVELS[self.end - 1], (self.length - tip, -half, self.length, half), "inout", net="p")
        return drawn

    def subcircuits(self):
        return f".subckt {self.name} p\n* a wire in LVS: both ends are the net p\n.ends {self.name}\n"


class BaseDecap(Primitive):
    """The CB base's cap_cmim, fed on TopMetal1 at its lower left corner, its Metal5 returned to the Metal1 ring
    through a column of its own beside the feed."""

    kind = "base_decap"
    parameters = (Parameter("capacitance", 1.0, 0.5, 2.0, unit="pF", about="cap_cmim to gnd"),)
    ports = (("p", "inout"), ("gnd", "inout"))

    def plan(self):
        """Boxes from the ring opening's lower left corner."""
        side = mim_side(self.capacitance)
        column = (RPPD_SIDE, TIE_MARGIN + MIM_METAL5, RPPD_SIDE + COLUMN, TIE_MARGIN + MIM_METAL5 + COLUMN)
        mim_x = column[2] + MIM_METAL5
        mim = (mim_x, column[1], mim_x + side, column[1] + side)
        opening = (0.0, 0.0, mim[2] + MIM_METAL5 + TIE_MARGIN, mim[3] + MIM_METAL5 + TIE_MARGIN)
        entry = (mim[0], mim[1], mim[0] + ENTRY, mim[1] + PLATE_REACH)
        return {"mim": mim, "column": column, "opening": opening, "entry": entry}

    def draw(self, drawn, x, y):
        plan = {key: tuple(value + (x, y)[index % 2] for index, value in enumerate(box))
                for key, box in self.plan().items()}
        ring(drawn, plan["opening"], self.name)
        cap_with_return(drawn, plan["mim"], plan["column"], plan["opening"][0], "decap")
        return plan

    def drawing(self):
        drawn = Drawing(self.name)
        plan = self.draw(drawn, 0.0, 0.0)
        drawn.rect("TopMetal1", *plan["entry"])
        drawn.pin("p", "TopMetal1", plan["entry"], "inout")
        opening = plan["opening"]
        drawn.pin("gnd", "Metal1", (opening[0] - RING_WIDTH, opening[3] - 2.0, opening[0], opening[3] - 1.0), "inout")
        return drawn

    def subcircuits(self):
        side = mim_side(self.capacitance)
        return f".subckt {self.name} p gnd\nXC1 p gnd cap_cmim w={side:g}e-6 l={side:g}e-6\n.ends {self.name}\n"


class Damping(Primitive):
    """The CB base's damping branch: an rppd carried across its whole width to Metal2 at one end and to a TopMetal1
    rise at the other, into a cap_cmim whose Metal5 returns to the Metal1 ring through a column of its own."""

    kind = "damping"
    parameters = (
        Parameter("resistance", 20.0, 10.0, 40.0, unit="ohm", about="rppd, heads included"),
        Parameter("capacitance", 1.0, 0.5, 2.0, unit="pF", about="cap_cmim to gnd"),
    )
    ports = (("p", "inout"), ("gnd", "inout"))

    def plan(self):
        """Boxes from the top head's strap centre at (0, 0), with the body's left side at x = 0."""
        width, length = damping_resistor(self.resistance)
        body_top = -STRAP / 2 - RPPD_HEAD[2]
        body = (0.0, snap(body_top - length), width, body_top)
        inset = RPPD_HEAD[0]
        strap = (inset, body[3] + RPPD_HEAD[1], width - inset, body[3] + RPPD_HEAD[2] + STRAP)
        vias = (inset, body[3] + RPPD_HEAD[2], width - inset, strap[3])
        rise_top = body[1] - RPPD_HEAD[2]
        rise = (inset, rise_top - COLUMN, width - inset, rise_top)
        foot = (inset, rise[1], width - inset, body[1] - RPPD_HEAD[1])
        back = (inset, rise[1] - COLUMN_SPACE - COLUMN, width - inset, rise[1] - COLUMN_SPACE)
        side = mim_side(self.capacitance)
        mim_x = rise[2] + CAP_SPACE + MIM_METAL5
        mim = (mim_x, rise_top - LEAD_OVERLAP - side, mim_x + side, rise_top - LEAD_OVERLAP)
        lead = (rise[0], rise[1], mim[0] + ENTRY, rise[3])
        opening = (-RPPD_SIDE, mim[1] - MIM_METAL5 - TIE_MARGIN, mim[2] + MIM_METAL5 + TIE_MARGIN,
                   strap[3] + RING_SPACE + TIE_MARGIN)
        return {"body": body, "strap": strap, "vias": vias, "rise": rise, "foot": foot, "return": back, "mim": mim,
                "lead": lead, "opening": opening, "resistor_width": width, "resistor_length": length}

    def draw(self, drawn, x, y):
        plan = {key: tuple(value + (x, y)[index % 2] for index, value in enumerate(box)) if isinstance(box, tuple)
                else box for key, box in self.plan().items()}
        ring(drawn, plan["opening"], self.name)

        body, width, length = plan["body"], plan["resistor_width"], plan["resistor_length"]
        drawn.place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}, body[0], body[1], "damping")
        drawn.rect("Metal1", *plan["strap"])
        via_array(drawn, "Via1", plan["vias"], *RPPD_VIA1)
        drawn.rect("Metal2", *plan["vias"])

        # rise to TopMetal1 and the lead into the cap
        drawn.rect("Metal1", *plan["foot"])
        stack(drawn, plan["rise"], "TopMetal1")
        drawn.rect("TopMetal1", *plan["lead"])

        # the return column sits under the rise
        cap_with_return(drawn, plan["mim"], plan["return"], plan["opening"][0], "damping")
        return plan

    def drawing(self):
        drawn = Drawing(self.name)
        plan = self.draw(drawn, 0.0, 0.0)
        drawn.pin("p", "Metal2", plan["vias"], "inout")
        opening = plan["opening"]
        drawn.pin("gnd", "Metal1", (opening[0] - RING_WIDTH, opening[1] + 1.0, opening[0], opening[1] + 2.0), "inout")
        return drawn

    def subcircuits(self):
        plan = self.plan()
        side = mim_side(self.capacitance)
        return (f".subckt {self.name} p gnd\n"
                f"XR1 p mid gnd rppd w={plan['resistor_width']:g}e-6 l={plan['resistor_length']:g}e-6 b=0\n"
                f"XC1 mid gnd cap_cmim w={side:g}e-6 l={side:g}e-6\n"
                f".ends {self.name}\n")


def mutual(length, first, second, distance):
    """Mutual inductance of two parallel filaments at heights first and second over a ground plane, distance apart
    across, each with its image in the plane: mu0 / 4 pi ln(((h1 + h2)^2 + d^2) / ((h1 - h2)^2 + d^2)) per length."""
    inductance.positive(zero=("distance",), length=length, first=first, second=second, distance=distance)
    ratio = ((first + second) ** 2 + distance ** 2) / ((first - second) ** 2 + distance ** 2)
    return inductance.MU0 / (4 * math.pi) * math.log(ratio) * length * inductance.UM


def corner_spreading(entry, reach, height):
    """A plate fed at its corner: the radial spread over a quarter plane, twice that over a half plane."""
    return 2 * inductance.spreading(entry, reach, height)


class Cascode(Primitive):
    """The gain cell: the cascode pair, the CB base's decap and damping branch, each in its own tie ring, and the
    three connections between them. The branch and the decap part at a pad at the end of the CB base's rail, and
    each returns to the Metal1 ring through a column of its own."""

    kind = "cascode"
    parameters = (
        Parameter("nx", 4, 1, 10, unit="", integer=True, about="emitters of each npn13G2 (PCell Nx)"),
        Parameter("decap", 1.0, 0.5, 2.0, unit="pF", about="CB-base cap_cmim to gnd"),
        Parameter("damping_resistance", 20.0, 10.0, 40.0, unit="ohm", about="rppd of the damping branch"),
        Parameter("damping_capacitance", 1.0, 0.5, 2.0, unit="pF", about="cap_cmim of the damping branch"),
    )
    ports = (("c", "output"), ("b", "input"), ("bcb", "input"), ("gnd", "inout"))

    def parts(self):
        """The three devices' cells, named after this cell."""
        return {
            "pair": CascodePair({"nx": self.nx}, name=f"{self.name}_pair"),
            "decap": BaseDecap({"capacitance": self.decap}, name=f"{self.name}_base_decap"),
            "damping": Damping({"resistance": self.damping_resistance, "capacitance": self.damping_capacitance},
                               name=f"{self.name}_damping"),
        }

    def plan(self):
        """Where each part and connection sits, in the cell's um, from which the layout is drawn and the loop is
        estimated."""
        parts = self.parts()
        pair, decap, damping = parts["pair"], parts["decap"], parts["damping"]
        level, pad, outline = pair.level(), pair.pad(), pair.outline()
        inner = outline[2] + RING_SPACE + RING_WIDTH

        branch_y = level - BRANCH_DROP
        damping_at = (inner + RPPD_SIDE, branch_y)
        damping_plan = damping.plan()
        damping_top = damping_at[1] + damping_plan["opening"][3] + RING_WIDTH
        decap_at = (inner, damping_top + RING_SPACE + RING_WIDTH)
        decap_plan = decap.plan()
        entry = decap_plan["entry"]
        run = (pad[0], pad[1], decap_at[0] + entry[2], decap_at[1] + entry[3])
        strap = damping_plan["vias"]
        strip = (pad[0], branch_y - BRANCH_WIDTH / 2, damping_at[0] + strap[2], branch_y + BRANCH_WIDTH / 2)
        stub = (pair.rail_end(), pad[1], pad[2], pad[3])

        def moved_box(box, at):
            return tuple(value + at[index % 2] for index, value in enumerate(box))

        return {
            "level": level, "pad": pad, "pair": outline, "inner": inner,
            "damping_at": damping_at, "decap_at": decap_at,
            "damping": {key: moved_box(box, damping_at) if isinstance(box, tuple) else box
                        for key, box in damping_plan.items()},
            "decap": {key: moved_box(box, decap_at) for key, box in decap_plan.items()},
            "stub": stub, "run": run, "strip": strip,
        }

    def connections(self):
        """The shared, decap and branch connections, each as a Connection and the point where its strip starts."""
        plan = self.plan()
        stub, run, strip = plan["stub"], plan["run"], plan["strip"]

        def along(box):
            return box[2] - box[0], box[3] - box[1], (box[0], (box[1] + box[3]) / 2)

        found = {}
        for key, box, metal, start, end in (("shared", stub, 1, 1, 2), ("decap", run, 6, 2, 6),
                                            ("branch", strip, 2, 2, 2)):
            length, width, at = along(box)
            values = {"length": round(length, 3), "width": round(width, 3), "metal": metal, "start": start, "end": end}
            found[key] = (Connection(values, name=f"{self.name}_{key}_connection"), at)
        return found

    def drawing(self):
        drawn = Drawing(self.name)
        parts, plan = self.parts(), self.plan()
        pair_drawn = parts["pair"].drawing()
        merge(drawn, pair_drawn)
        parts["damping"].draw(drawn, *plan["damping_at"])
        parts["decap"].draw(drawn, *plan["decap_at"])
        for connection, (x, y) in self.connections().values():
            merge(drawn, connection.drawing(), x, y)

        # ground: the rings joined, and Metal1 under the branch strip inside the pair's ring
        pad, pair, inner = plan["pad"], plan["pair"], plan["inner"]
        damping_ring, decap_ring = plan["damping"]["opening"], plan["decap"]["opening"]
        low = max(pair[1], damping_ring[1] - RING_WIDTH)
        high = min(pair[3], decap_ring[3] + RING_WIDTH)
        drawn.rect("Metal1", pair[2] - RING_WIDTH, low, inner, high)
        drawn.rect("Metal1", inner - RING_WIDTH, damping_ring[3] + RING_WIDTH,
                   min(damping_ring[2], decap_ring[2]) + RING_WIDTH, decap_ring[1] - RING_WIDTH)
        strip = plan["strip"]
        drawn.rect("Metal1", pad[0], strip[1], pair[2] - RING_WIDTH, pad[1] - TONGUE_SPACE)

        # cb bias in from the top on Metal2
        run = plan["run"]
        drawn.rect("Metal2", pad[0], run[1], pad[2], pair[3])
        drawn.pin("bcb", "Metal2", (pad[0], pair[3] - 0.5, pad[2], pair[3]), "input")

        for pin in pair_drawn.pins:
            if pin.net != "bcb":
                drawn.pin(pin.name, pin.layer, pin.box, pin.direction, net=pin.net)
        return drawn

    def loops(self):
        """The CB-base loop in three parts from the drawn plan, in the T form of two coupled paths: the part shared
        by the decap's and the branch's paths (with their mutual inductance), and each path's own (less it).

        Columns are bars by Grover's method, strips are over the Metal1 ring and ground, and a plate is the larger of
        a parallel plate to its centre and the spread from its feed. No mutual inductance between a column and its
        return is subtracted, so the paths err high.
        """
        plan = self.plan()
        first, second, fifth, top = (inductance.conductor(name) for name in ("Metal1", "Metal2", "Metal5", "TopMetal1"))
        pad, stub, run, strip = plan["pad"], plan["stub"], plan["run"], plan["strip"]
        decap, damping = plan["decap"], plan["damping"]
        gap = top.bottom - fifth.top

        def centre(box):
            return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2

        def size(box):
            return box[2] - box[0], box[3] - box[1]

        # shared: the rail fed from its end carries the base current spread along it, a third of its bar
        rail = npn_boxes(self.nx)["base"]
        rail_length = rail[2] - rail[0]
        rail_henry = inductance.bar(rail_length, rail[3] - rail[1], first.thickness) / 3
        stub_length = pad[0] - stub[0]
        run_width, strip_width = run[3] - run[1], strip[3] - strip[1]
        # over the decap's Metal5 the run's field stays above the plate, so the two paths couple only up to its edge
        side_by_side = min(decap["mim"][0] - MIM_METAL5, strip[2]) - pad[2]
        coupling = mutual(side_by_side, top.bottom + top.thickness / 2, second.bottom + second.thickness / 2,
                          abs(centre(run)[1] - centre(strip)[1]))
        shared = (
            inductance.Part("rail", rail_henry, f"a third of the CB base rail, {rail_length:g} um of Metal1"),
            inductance.Part("stub", inductance.bar(stub_length, STUB, first.thickness),
                            f"{stub_length:g} um of Metal1 {STUB:g} um wide to the pad"),
            inductance.Part("via", inductance.bar(second.bottom, *size(pad)), f"Via1 up to Metal2, {second.bottom:g} um"),
            inductance.Part("coupling", coupling,
                            f"the run over the branch strip for {side_by_side:.3g} um up to the decap's Metal5, their mutual inductance"),
        )

        # decap's own: rise, run, plate from its corner, return
        entry = decap["entry"]
        reach = entry[0] - centre(pad)[0]
        side = decap["mim"][2] - decap["mim"][0]
        plate = max(inductance.plate(side / 2, side, gap),
                    corner_spreading(entry[2] - entry[0], math.dist(centre(entry), centre(decap["mim"])), gap))
        decap_parts = (
            inductance.Part("column", inductance.bar(top.bottom - second.bottom, pad[2] - pad[0], run_width),
                            f"Metal2 to TopMetal1, {top.bottom - second.bottom:g} um"),
            inductance.Part("run", inductance.strip(reach, run_width, top.thickness, top.bottom),
                            f"{reach:.3g} um of TopMetal1 {run_width:.3g} um wide, {top.bottom:g} um over Metal1"),
            inductance.Part("plate", plate, f"from its corner to the centre of a {side:g} um plate, {gap:g} um over Metal5"),
            inductance.Part("return", inductance.bar(fifth.bottom, *size(decap["column"])),
                            f"Metal5 to Metal1, {fifth.bottom:g} um"),
            inductance.Part("coupling", -coupling, "less the mutual inductance counted as shared"),
        )

        # branch's own: strip to the middle of the strap, the rppd, rise, lead, plate, return
        body, rise, lead, mim = damping["body"], damping["rise"], damping["lead"], damping["mim"]
        along = centre(body)[0] - centre(pad)[0]
        through = damping["strap"][3] - rise[3]
        side = mim[2] - mim[0]
        lead_length = mim[0] - centre(rise)[0]
        entry = (mim[0], lead[1], lead[2], mim[3])
        plate = max(inductance.plate(side / 2, side, gap),
                    corner_spreading(entry[2] - entry[0], math.dist(centre(entry), centre(mim)), gap))
        branch_parts = (
            inductance.Part("strip", inductance.strip(along, strip_width, second.thickness, second.bottom),
                            f"{along:.3g} um of Metal2 {strip_width:g} um wide, {second.bottom:g} um over Metal1"),
            inductance.Part("resistor", inductance.bar(through, *size(body)),
                            f"{through:.3g} um down the strap, the rppd and its foot"),
            inductance.Part("rise", inductance.bar(top.bottom, *size(rise)), f"Metal1 to TopMetal1, {top.bottom:g} um"),
            inductance.Part("lead", inductance.strip(lead_length, rise[3] - rise[1], top.thickness, top.bottom),
                            f"{lead_length:.3g} um of TopMetal1 to the cap's edge"),
            inductance.Part("plate", plate, f"from its corner to the centre of a {side:g} um plate, {gap:g} um over Metal5"),
            inductance.Part("return", inductance.bar(fifth.bottom, *size(damping["return"])),
                            f"Metal5 to Metal1, {fifth.bottom:g} um"),
            inductance.Part("coupling", -coupling, "less the mutual inductance counted as shared"),
        )
        return {"shared": inductance.Loop(shared), "decap": inductance.Loop(decap_parts),
                "branch": inductance.Loop(branch_parts)}

    def subcircuits(self):
        """The LVS view: every device of the parts in one subcircuit, the connections shorted."""
        length, width = EMITTER
        device = f"npn13G2 Nx={self.nx} le={length:g}e-6 we={width:g}e-6"
        decap = mim_side(self.decap)
        damping = mim_side(self.damping_capacitance)
        resistor_width, resistor_length = damping_resistor(self.damping_resistance)
        return (f".subckt {self.name} c b bcb gnd\n"
                f"XQ1 mid b gnd gnd {device}\n"
                f"XQ2 c bcb mid gnd {device}\n"
                f"XC1 bcb gnd cap_cmim w={decap:g}e-6 l={decap:g}e-6\n"
                f"XR1 bcb damp gnd rppd w={resistor_width:g}e-6 l={resistor_length:g}e-6 b=0\n"
                f"XC2 damp gnd cap_cmim w={damping:g}e-6 l={damping:g}e-6\n"
                f".ends {self.name}\n")

    def connection_models(self, scale=1.0):
        """The simulation models of the three connections, {part: (model name, SPICE)}, each an inductor of its
        estimate times scale, for a schematic whose connection symbols name them."""
        from ..connections import model

        found = {}
        for key, loop in self.loops().items():
            name = f"{self.name}_{key}_loop"
            found[key] = (name, model(name, loop.henry * scale))
        return found

    def stitched(self, name=None, scale=1.0):
        """The simulation view: the parts' subcircuits joined through the three connections, each an inductor of
        its estimate times scale. The CB bias enters where the decap's and the branch's connections part."""
        name = name or f"{self.name}_stitched"
        parts = self.parts()
        henry = {key: loop.henry * scale for key, loop in self.loops().items()}
        text = "".join(part.subcircuits() for part in parts.values())
        return text + (f".subckt {name} c b bcb gnd\n"
                       f"Xpair c b base gnd {parts['pair'].name}\n"
                       f"Lshared base bcb {henry['shared']:.4e}\n"
                       f"Ldecap bcb decap_top {henry['decap']:.4e}\n"
                       f"Xdecap decap_top gnd {parts['decap'].name}\n"
                       f"Lbranch bcb branch_top {henry['branch']:.4e}\n"
                       f"Xdamping branch_top gnd {parts['damping'].name}\n"
                       f".ends {name}\n")
