import math

from .. import inductance, rppd
from ..drawing import Drawing, snap, via_array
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

# cap_cmim at cap_typ, fF per um2 and per um of perimeter
MIM_AREA, MIM_PERIMETER = 1.5, 0.04
MIM_METAL5 = 0.6  # MIM.c
MIM_MAX_AREA = 5625.0  # MIM.g

# via columns: Via1 to Via4 three wide (wider arrays need a wider space), TopVia1 with its TopMetal1 enclosure
COLUMN = 2.1
RUN_WIDTH = 6.0
STACK_VIA = (0.19, 0.22, 0.5, 0.06)
TOP_VIA = (0.42, 0.42, 0.42, 0.42)
METALS_UP = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS_UP = ("Via1", "Via2", "Via3", "Via4", "TopVia1")

# rppd PCell: body from (0, 0) to (w, l), Metal1 heads inset 0.02 um and 0.13 to 0.43 um beyond the body's ends
RPPD_HEAD = (0.02, 0.13, 0.43)
DAMPING_WIDTH = 10.0

# Metal4 feed of the damping branch: 5 um wide between the return columns, then 9 um wide under the caps' Metal5 out to
# the drop, which stays under Mn.f's 10 um and at least 0.5 um clear of the rise column's Metal4
FEED_BELOW = 2.0
FEED_WIDTH = 9.0
FEED_SPACE = 0.6

# the damping column sits in the gap between the caps, clear of the decap's TopMetal1 (TM1.b, 1.64 um, and the
# PCell's plate can stand 0.06 um past its MIM) and of both Metal5 plates
DAMP_OFFSET = 1.75
ISLAND_SPACE = 0.25
CAP_GAP = DAMP_OFFSET + COLUMN + ISLAND_SPACE + MIM_METAL5
RETURN_OFFSET = 0.1  # return columns start this far inside the decap's Metal5 margin
TIE_MARGIN = 0.4  # tie ring Activ beyond the caps' Metal5


def npn_boxes(nx):
    span = FINGER_PITCH * (nx - 1)
    collector = (-0.925, 1.020, span + 0.925, 1.460) if nx > 1 else (-0.925, 1.010, 0.925, 1.250)
    return {
        "emitter": (-0.925, -0.785, span + 0.925, 0.770),  # Metal2
        "base": (-0.975, -1.260, span + 0.975, -1.020),  # Metal1
        "collector": collector,  # Metal1
        "outline": (-3.350, -3.330, span + 3.350, 3.780),  # pSD
    }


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


def stack(drawn, box, top):
    """A via column over box from Metal1 up to the named metal."""
    for lower, cut, upper in zip(METALS_UP, CUTS_UP, METALS_UP[1:]):
        drawn.rect(lower, *box)
        via_array(drawn, cut, box, *(TOP_VIA if cut == "TopVia1" else STACK_VIA))
        if upper == top:
            break
    drawn.rect(top, *box)


class Cascode(Primitive):
    """npn13G2 common emitter under an npn13G2 common base, inside a contacted substrate tie ring, with the CB base
    decoupled by a cap_cmim and damped by an rppd and a second cap_cmim to ground beside it."""

    kind = "cascode"
    parameters = (
        Parameter("nx", 4, 1, 10, unit="", integer=True, about="emitters of each npn13G2 (PCell Nx)"),
        Parameter("decap", 1.0, 0.5, 2.0, unit="pF", about="CB-base cap_cmim to gnd"),
        Parameter("damping_resistance", 20.0, 10.0, 40.0, unit="ohm", about="rppd of the damping branch"),
        Parameter("damping_capacitance", 1.0, 0.5, 2.0, unit="pF", about="cap_cmim of the damping branch"),
    )
    ports = (("c", "output"), ("b", "input"), ("bcb", "input"), ("gnd", "inout"))

    def ring(self):
        outline = npn_boxes(self.nx)["outline"]
        x1, y1 = outline[0] - RING_CLEARANCE, outline[1] - RING_CLEARANCE
        x2, y2 = self.plan()["column"][2] + RING_CLEARANCE, outline[3] + STACK_PITCH + RING_CLEARANCE
        return TieRing({"width": x2 - x1, "height": y2 - y1, "ring": RING_WIDTH}, name=f"{self.name}_ring"), (x1, y1)

    def plan(self):
        """Boxes of the decoupling, in the cell's um, from which the layout is drawn and the loop is estimated."""
        span = FINGER_PITCH * (self.nx - 1)
        level = STACK_PITCH + sum(npn_boxes(self.nx)["base"][1::2]) / 2
        half = RUN_WIDTH / 2
        column = (span + 1.6, level - half, span + 1.6 + COLUMN, level + half)

        # the caps' own tie ring opens one ring width and an Activ space past the first ring's right side
        ring_right = column[2] + RING_CLEARANCE + RING_WIDTH
        ties_left = ring_right + 0.25 + RING_WIDTH
        decap = mim_side(self.decap)
        damping = mim_side(self.damping_capacitance)
        mim_x = ties_left + COLUMN + 0.8
        decap_box = (mim_x, snap(level - decap / 2), mim_x + decap, snap(level - decap / 2) + decap)
        damping_x = decap_box[2] + CAP_GAP
        damping_box = (damping_x, snap(level - damping / 2), damping_x + damping, snap(level - damping / 2) + damping)

        returns = []
        for sign in (1, -1):
            near, far = level + sign * (half + 0.4), level + sign * (half + 0.4 + COLUMN)
            right = mim_x - MIM_METAL5 - RETURN_OFFSET
            returns.append((right - COLUMN, min(near, far), right, max(near, far)))

        width, length = damping_resistor(self.damping_resistance)
        damp_x = decap_box[2] + DAMP_OFFSET
        head_top = level - 1.0
        body_y = snap(head_top - RPPD_HEAD[2] - length)
        body_x = snap(damp_x + COLUMN / 2 - width / 2)
        body = (body_x, body_y, body_x + width, body_y + length)
        bottom_head = body_y - RPPD_HEAD[2]
        damp_column = (damp_x, bottom_head - 0.2 - COLUMN, damp_x + COLUMN, bottom_head - 0.2)
        feed_column = (damp_x, body[3] + RPPD_HEAD[2] + 0.1, damp_x + COLUMN, level + 1.5)
        widening = returns[0][2] + FEED_SPACE
        feed_bottom = level - FEED_BELOW
        feed = [(column[0], feed_bottom, widening, level + half),
                (widening, feed_bottom, feed_column[2], feed_bottom + FEED_WIDTH)]

        reach = max(decap, damping) / 2 + MIM_METAL5 + TIE_MARGIN
        ties = (ties_left, snap(level - reach), damping_box[2] + MIM_METAL5 + TIE_MARGIN, snap(level + reach))
        return {
            "column": column, "run": (column[0], level - half, decap_box[0] + 0.5, level + half), "level": level,
            "decap": decap_box, "damping": damping_box, "returns": returns, "resistor": body, "resistor_width": width,
            "resistor_length": length, "damp_column": damp_column, "feed_column": feed_column, "feed": feed,
            "ties": ties,
        }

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
        plan = self.plan()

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
        drawn.rect("Metal2", base[0], bottom, base[2], base[3])
        drawn.pin("b", "Metal2", (base[0], bottom, base[2], bottom + 0.5), "input")

        # ce collector to cb emitter
        collector = boxes["collector"]
        via_array(drawn, "Via1", collector, *RAIL_VIA1)
        drawn.rect("Metal2", collector[0], collector[1], collector[2], upper + emitter[1] + 0.3)

        # cb base to its column, and the bias in from the top on Metal2
        cb_base = moved(base, upper)
        column = plan["column"]
        drawn.rect("Metal1", cb_base[2] - 0.1, cb_base[1] - 0.24, column[0], cb_base[3] + 0.24)
        stack(drawn, column, "TopMetal1")
        drawn.rect("Metal2", column[0], column[3], column[2], top)
        drawn.pin("bcb", "Metal2", (column[0], top - 0.5, column[2], top), "input")

        # cb collector out through the top on Metal2
        cb_collector = moved(collector, upper)
        via_array(drawn, "Via1", cb_collector, *RAIL_VIA1)
        drawn.rect("Metal2", cb_collector[0], cb_collector[1], cb_collector[2], top)
        drawn.pin("c", "Metal2", (cb_collector[0], top - 0.5, cb_collector[2], top), "output")

        self.draw_decoupling(drawn, plan, ring_right)
        drawn.pin("gnd", "Metal1", (ring_left - RING_WIDTH, ring_y + 1.0, ring_left, ring_y + 3.0), "inout")
        return drawn

    def draw_decoupling(self, drawn, plan, ring_right):
        level, decap, damping = plan["level"], plan["decap"], plan["damping"]
        ties = plan["ties"]
        TieRing({"width": ties[2] - ties[0], "height": ties[3] - ties[1], "ring": RING_WIDTH},
                name=f"{self.name}_ties").draw(drawn, ties[0], ties[1])

        # ground under the run, joining both rings
        returns = plan["returns"]
        drawn.rect("Metal1", ring_right, returns[1][1], decap[0], returns[0][3])

        # both caps
        for box, name in ((decap, "decap"), (damping, "damping")):
            side = box[2] - box[0]
            drawn.place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, box[0], box[1], name)

        # decap run from the column, and its returns to Metal1
        drawn.rect("TopMetal1", *plan["run"])
        drawn.rect("Metal5", returns[0][0], returns[1][1], decap[0], returns[0][3])
        for box in returns:
            stack(drawn, box, "Metal5")

        # ground Metal5 across the gap, round the damping column's island
        damp = plan["damp_column"]
        reach = min(decap[3] - decap[1], damping[3] - damping[1]) / 2
        drawn.rect("Metal5", decap[2], level - reach, damping[0], damp[1] - ISLAND_SPACE)
        drawn.rect("Metal5", decap[2], damp[3] + ISLAND_SPACE, damping[0], level + reach)

        # damping branch: the base on Metal4 under the decap, down to the rppd, then up into the damping cap
        body = plan["resistor"]
        width, length = plan["resistor_width"], plan["resistor_length"]
        drawn.place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}, body[0], body[1], "damping")
        feed = plan["feed_column"]
        drawn.rect("Metal1", feed[0], body[3] + RPPD_HEAD[1], feed[2], feed[3])
        stack(drawn, feed, "Metal4")
        for box in plan["feed"]:
            drawn.rect("Metal4", *box)
        drawn.rect("Metal1", damp[0], damp[1], damp[2], body[1] - RPPD_HEAD[1])
        stack(drawn, damp, "TopMetal1")

        # the PCell's plate can start up to 0.57 um inside its MIM, so the column's TopMetal1 reaches 0.8 um in
        drawn.rect("TopMetal1", damp[0], damp[1], damping[0] + 0.8, damp[3])

    def loop(self):
        """L_b from the drawn plan: the base column up to TopMetal1, the run over the Metal1 ground to the decap,
        its plate over its own Metal5 out to the centre, and one return column down to Metal1.

        The plate is the larger of a full-width plate and the spread from the run's width. The two return columns
        are taken as one, and no mutual inductance between the columns is subtracted, so the estimate errs high.
        """
        plan = self.plan()
        top, fifth = inductance.conductor("TopMetal1"), inductance.conductor("Metal5")
        column, run, decap, back = plan["column"], plan["run"], plan["decap"], plan["returns"][0]
        side = decap[2] - decap[0]
        reach = decap[0] - (column[0] + column[2]) / 2
        run_width = run[3] - run[1]
        gap = top.bottom - fifth.top
        parts = (
            inductance.Part("column", inductance.bar(top.bottom, column[2] - column[0], column[3] - column[1]),
                            f"Metal1 to TopMetal1, {top.bottom:g} um"),
            inductance.Part("run", inductance.strip(reach, run_width, top.thickness, top.bottom),
                            f"{reach:g} um of TopMetal1 {run_width:g} um wide, {top.bottom:g} um over Metal1"),
            inductance.Part("plate", max(inductance.plate(side / 2, side, gap), inductance.spreading(run_width, side / 2, gap)),
                            f"{side / 2:g} um to the centre of a {side:g} um plate, {gap:g} um over Metal5"),
            inductance.Part("return", inductance.bar(fifth.bottom, back[2] - back[0], back[3] - back[1]),
                            f"Metal5 to Metal1, {fifth.bottom:g} um"),
        )
        return inductance.Loop(parts)

    def branch_loop(self):
        """The damping branch's own loop from the drawn plan: the base column up to Metal4, the Metal4 feed, the drop to
        the rppd, the path through it to the rise column, the rise to TopMetal1, the lead and plate of the damping cap out
        to its centre, and one return column.

        No Metal1 lies under the decap, so the feed is a strip over the Metal1 ground only as far as the return column,
        and from there a strip under the decap's grounded Metal5, which carries the return current back. The path
        through the rppd is taken as narrow as the columns, and the column and return that the branch shares with L_b
        are counted in full, so the estimate errs high.
        """
        plan = self.plan()
        first, fourth, fifth, top = (inductance.conductor(name) for name in ("Metal1", "Metal4", "Metal5", "TopMetal1"))
        column, feed, rise, damping = (plan[key] for key in ("column", "feed_column", "damp_column", "damping"))
        back = plan["returns"][0]

        def centre(box):
            return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2

        # feed: over Metal1 to the return column, then under Metal5, widening past the return columns
        narrow, wide = plan["feed"]
        narrow_width, wide_width = narrow[3] - narrow[1], wide[3] - wide[1]
        open_run = centre(back)[0] - centre(column)[0]
        covered_run = wide[0] - centre(back)[0]
        wide_run = centre(feed)[0] - wide[0]
        under = fifth.bottom - fourth.top
        feed_henry = (inductance.strip(open_run, narrow_width, fourth.thickness, fourth.bottom)
                      + inductance.strip(covered_run, narrow_width, fourth.thickness, under)
                      + inductance.strip(wide_run, wide_width, fourth.thickness, under))

        # rppd: from the drop's foot to the rise's foot
        across = math.dist(centre(feed), centre(rise))
        rise_width = rise[2] - rise[0]

        # damping cap: TopMetal1 lead to the plate's edge, then to its centre
        gap = top.bottom - fifth.top
        side = damping[2] - damping[0]
        lead = damping[0] - centre(rise)[0]
        lead_width = rise[3] - rise[1]
        reach = math.dist((damping[0], centre(rise)[1]), centre(damping))
        parts = (
            inductance.Part("column", inductance.bar(fourth.bottom, column[2] - column[0], column[3] - column[1]),
                            f"base column, Metal1 to Metal4, {fourth.bottom:g} um"),
            inductance.Part("feed", feed_henry,
                            f"Metal4, {open_run:g} um {narrow_width:g} um wide {fourth.bottom:g} um over Metal1, then "
                            f"{covered_run:g} um {narrow_width:g} um wide and {wide_run:g} um {wide_width:g} um wide "
                            f"{under:g} um under Metal5"),
            inductance.Part("drop", inductance.bar(fourth.bottom, feed[2] - feed[0], feed[3] - feed[1]),
                            f"Metal4 to Metal1, {fourth.bottom:g} um"),
            inductance.Part("resistor", inductance.strip(across, rise_width, first.thickness, fifth.bottom),
                            f"{across:.3g} um through the rppd {rise_width:g} um wide, {fifth.bottom:g} um under Metal5"),
            inductance.Part("rise", inductance.bar(top.bottom, rise_width, rise[3] - rise[1]),
                            f"Metal1 to TopMetal1, {top.bottom:g} um"),
            inductance.Part("lead", inductance.strip(lead, lead_width, top.thickness, gap),
                            f"{lead:.3g} um of TopMetal1 {lead_width:g} um wide, {gap:g} um over Metal5"),
            inductance.Part("plate", max(inductance.plate(side / 2, side, gap), inductance.spreading(lead_width, reach, gap)),
                            f"{reach:.3g} um to the centre of a {side:g} um plate, {gap:g} um over Metal5"),
            inductance.Part("return", inductance.bar(fifth.bottom, back[2] - back[0], back[3] - back[1]),
                            f"Metal5 to Metal1, {fifth.bottom:g} um"),
        )
        return inductance.Loop(parts)

    def subcircuits(self):
        length, width = EMITTER
        device = f"npn13G2 Nx={self.nx} le={length:g}e-6 we={width:g}e-6"
        plan = self.plan()
        decap, damping = (plan[key][2] - plan[key][0] for key in ("decap", "damping"))
        return (f".subckt {self.name} c b bcb gnd\n"
                f"XQ1 mid b gnd gnd {device}\n"
                f"XQ2 c bcb mid gnd {device}\n"
                f"XC1 bcb gnd cap_cmim w={decap:g}e-6 l={decap:g}e-6\n"
                f"XR1 bcb damp gnd rppd w={plan['resistor_width']:g}e-6 l={plan['resistor_length']:g}e-6 b=0\n"
                f"XC2 damp gnd cap_cmim w={damping:g}e-6 l={damping:g}e-6\n"
                f".ends {self.name}\n")
