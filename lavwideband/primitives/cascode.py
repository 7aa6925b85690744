from ..drawing import Drawing, via_array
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


class Cascode(Primitive):
    """npn13G2 common emitter under an npn13G2 common base, inside a contacted substrate tie ring."""

    kind = "cascode"
    parameters = (Parameter("nx", 4, 1, 10, unit="", integer=True, about="emitters of each npn13G2 (PCell Nx)"),)
    ports = (("c", "output"), ("b", "input"), ("bcb", "input"), ("gnd", "inout"))

    def ring(self):
        outline = npn_boxes(self.nx)["outline"]
        x1, y1 = outline[0] - RING_CLEARANCE, outline[1] - RING_CLEARANCE
        x2, y2 = outline[2] + RING_CLEARANCE, outline[3] + STACK_PITCH + RING_CLEARANCE
        return TieRing({"width": x2 - x1, "height": y2 - y1, "ring": RING_WIDTH}, name=f"{self.name}_ring"), (x1, y1)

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
        drawn.rect("Metal2", base[0], bottom, base[2], base[3])
        drawn.pin("b", "Metal2", (base[0], bottom, base[2], bottom + 0.5), "input")

        # ce collector to cb emitter
        collector = boxes["collector"]
        via_array(drawn, "Via1", collector, *RAIL_VIA1)
        drawn.rect("Metal2", collector[0], collector[1], collector[2], upper + emitter[1] + 0.3)

        # cb base out to the right on Metal2
        cb_base = moved(base, upper)
        pad = (cb_base[2] + 0.625, cb_base[1] - 0.24, cb_base[2] + 1.425, cb_base[3] + 0.24)
        drawn.rect("Metal1", cb_base[2] - 0.1, cb_base[1], pad[2], cb_base[3])
        drawn.rect("Metal1", *pad)
        via_array(drawn, "Via1", pad, *VIA1)
        drawn.rect("Metal2", pad[0], pad[1], right, pad[3])
        drawn.pin("bcb", "Metal2", (right - 0.5, pad[1], right, pad[3]), "input")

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
