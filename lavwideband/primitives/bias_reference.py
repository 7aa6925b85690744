import math

from .. import rppd
from ..drawing import Drawing, via_array
from .base import Parameter, Primitive
from .cascode import FINGER_PITCH, RAIL_VIA1, base_metal2_top, npn_boxes
from .microstrip_fixture import RPPD_HEAD, RPPD_OUTLINE
from .termination import strap
from .tie_ring import TieRing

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
INJECTOR = (1.0, 0.45)
PULL_DOWN = (0.5, 10.0)  # nmosHV_maxL of the kit

# rppd widths; the ptat and vbe resistors share one width so that their ratio tracks
CORE_RESISTOR_WIDTH = 1.0
COMPENSATION_WIDTH = 4.0
FOLLOWER_LOAD = 8200.0
FOLLOWER_LOAD_WIDTH = 1.0

# pmosHV and nmosHV PCells about their Activ's lower left corner, read from the kit's PCell code: a contact column
# 0.3 um wide at each end and between gates, the gates l + 0.38 um apart
COLUMN = 0.3
GATE_START = 0.34
GATE_SPACE = 0.11  # Cnt.f
GATE_OVERHANG = 0.18  # Gat.c
CONTACT = 0.16
MOS_WELL = 0.62  # NWell and ThickGateOx beyond the Activ

# pmos rows: the lower one on gate g with its gate bar underneath, the upper one on gate h with its bar on top
ROW_LOW = 17.5
ROW_PITCH = 13.0
ROW_LEFT = 2.0
DEVICE_GAP = 1.0
INJECTOR_GAP = 1.2
TAP = (11.0, 12.0)  # ntap Activ, above the lower row
LOWER_BAND, UPPER_BAND = (0.3, 4.7), (5.3, 9.7)  # Via1 bands of the contact columns, to a drain or to the vcc plate
STRAP_COLUMN = (0.005, 0.295)  # Metal1 widened over each contact column to hold Via1
BARS = {"low": ((-0.9, -0.18), (-0.83, -0.67), (-1.4, -0.62)),
        "high": ((10.18, 10.9), (10.67, 10.83), (10.62, 11.4))}  # poly, contacts and Metal1, from the row's Activ
WELL_MARGIN = 1.0

# cuts: size, space and margins inside the metals
VIA = (0.19, 0.22, 0.06, 0.06)
COLUMN_VIA1 = (0.19, 0.22, 0.05, 0.06)
PAD_VIA1 = (0.19, 0.22, 0.05, 0.05)
CONTACT_PITCH = 0.36

# npn13G2 row, with Metal3 tracks under it out to the rppd column
NPN_Y = 9.5
NPN_PITCH = 6.7  # pSD outlines of neighbours abut
TRACKS = {"vbe": 1.2, "bref": 2.8, "e2": 4.4, "vb": 6.0}
TRACK_WIDTH = 1.0
COLLECTOR_TOP = 15.0
LANDING = 13.9
JOG = (14.0, 15.0)
EMITTER_REACH = 1.175  # emitter Metal2 beyond the PCell's before it turns down

PULL_DOWN_AT = (1.5, 1.5)

# rppd column right of the pmos rows, bodies from RESISTOR_Y up
RESISTOR_Y = 9.5
RESISTOR_ORDER = ("R3", "R4", "R2", "R1")
RESISTOR_GAPS = (2.0, 1.5, 1.5)  # R3 to R4 holds the vbe link
RESISTOR_SIDE = 1.5  # NWell to the first body
RING_SIDE = 1.2
RING_CLEARANCE = 0.9  # rppd pSD to the ring's pSD, which reaches 0.25 um inside the opening (pSD.b)
RING = 2.0
PIN_DEPTH = 0.5

# metal for the 2 mA of the output mirror (x and Q4's emitter), and for the rest
WIDE, NARROW = 3.0, 0.8
SPACE = 0.6


def pitch(length=FINGER_LENGTH):
    return length + 2 * GATE_SPACE + CONTACT


def mos_width(fingers, length=FINGER_LENGTH):
    return COLUMN + pitch(length) * fingers


def gate_centres(x, fingers, length=FINGER_LENGTH):
    return [x + GATE_START + pitch(length) * index + length / 2 for index in range(fingers)]


def via(drawn, layer, box, margins=VIA):
    via_array(drawn, layer, box, *margins)


def centred(x, width):
    return x - width / 2, x + width / 2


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

    def plan(self):
        """Positions in the cell's um from which the layout is drawn: the Activ's lower left corner of each MOS device,
        the origin of each npn13G2, each rppd body, the s and vb drops and the ring's opening."""
        low, high = ROW_LOW, ROW_LOW + ROW_PITCH
        fingers = {name: ng for name, *_, ng in self.transistors()}

        # the s drop stands on the pull-down's drain column, the injector's vb drop one space to its right
        pull_x, _ = PULL_DOWN_AT
        s_drop = centred(pull_x + mos_width(1, PULL_DOWN[1]) - COLUMN / 2, NARROW)
        vb_drop = (s_drop[1] + SPACE, s_drop[1] + SPACE + NARROW)
        injector = vb_drop[0] + 0.2

        pmos = {"M7": (injector, low)}
        x = injector + mos_width(1, INJECTOR[1]) + INJECTOR_GAP
        for name in ("M3", "M1", "M2", "M5"):
            pmos[name] = (x, low)
            x += mos_width(fingers[name]) + DEVICE_GAP
        pmos["M4"] = (ROW_LEFT, high)
        pmos["M6"] = (ROW_LEFT + mos_width(fingers["M4"]) + DEVICE_GAP, high)
        row_right = pmos["M6"][0] + mos_width(fingers["M6"])

        # Q1 under the middle of M1
        q1 = pmos["M1"][0] + mos_width(fingers["M1"]) / 2
        npn = {"Q3": q1 - NPN_PITCH, "Q1": q1, "Q2": q1 + NPN_PITCH}
        npn["Q4"] = npn["Q2"] + FINGER_PITCH * (PTAT_EMITTERS - 1) + NPN_PITCH
        npn["Q5"] = npn["Q4"] + NPN_PITCH

        sizes = {name: (width, length) for name, _, _, width, length in self.resistors()}
        resistors = {}
        x = row_right + WELL_MARGIN + RESISTOR_SIDE
        for name, gap in zip(RESISTOR_ORDER, RESISTOR_GAPS + (RING_SIDE,)):
            width, length = sizes[name]
            resistors[name] = (x, RESISTOR_Y, x + width, RESISTOR_Y + length)
            x += width + gap
        tallest = max(box[3] for box in resistors.values())
        height = max(high + BARS["high"][2][1] + 1.6, tallest + RPPD_OUTLINE[1] + RING_CLEARANCE)
        return {"pmos": pmos, "npn": npn, "resistors": resistors, "s_drop": s_drop, "vb_drop": vb_drop,
                "row_right": row_right, "opening": (0.0, 0.0, x, height)}

    def drawing(self):
        drawn = Drawing(self.name)
        plan = self.plan()
        _, _, width, height = plan["opening"]
        ring = TieRing({"width": width, "height": height, "ring": RING}, name=f"{self.name}_ring")
        left, bottom, _, _ = ring.draw(drawn, 0.0, 0.0)
        drains = self.draw_pmos(drawn, plan, left)
        self.draw_injector(drawn, plan, drains["M3"])
        self.draw_pull_down(drawn, plan)
        stubs = self.draw_npn(drawn, plan)
        for net, found in self.draw_resistors(drawn, plan).items():
            stubs[net] += found
        self.draw_drops(drawn, plan, drains)

        # vbe leaves on Metal2 through the bottom, between the npn13G2 row and the rppd column
        vbe = (plan["resistors"]["R3"][0] - 6.0, plan["resistors"]["R3"][0] - 5.0)
        stubs["vbe"].append((*vbe, TRACKS["vbe"] + TRACK_WIDTH))
        drawn.rect("Metal2", vbe[0], bottom, vbe[1], TRACKS["vbe"])

        # tracks, each reached by Metal2 stubs from above
        for net, low in TRACKS.items():
            ends = [stub[0] for stub in stubs[net]] + [stub[1] for stub in stubs[net]]
            if net == "vb":
                ends += plan["vb_drop"]
            drawn.rect("Metal3", min(ends), low, max(ends), low + TRACK_WIDTH)
            for x1, x2, top in stubs[net]:
                drawn.rect("Metal2", x1, low, x2, top)
                via(drawn, "Via2", (x1, low, x2, low + TRACK_WIDTH))

        drawn.pin("vcc", "Metal2", (left, ROW_LOW + UPPER_BAND[0], left + PIN_DEPTH, ROW_LOW + ROW_PITCH + LOWER_BAND[1]),
                  "inout")
        drawn.pin("vbe", "Metal2", (vbe[0], bottom, vbe[1], bottom + PIN_DEPTH), "output")
        drawn.pin("gnd", "Metal1", (-RING, 1.0, 0.0, 3.0), "inout")
        return drawn

    def draw_pmos(self, drawn, plan, left):
        """Both pmos rows with their gate bars, wells, ntap and vcc plate; the drain Metal2 of each device is returned."""
        pmos = plan["pmos"]
        low, high = ROW_LOW, ROW_LOW + ROW_PITCH
        devices = {name: (w, l, ng) for name, _, _, _, _, _, w, l, ng in self.transistors()}
        rows = {"low": (("M3", "M1", "M2", "M5"), low, (LOWER_BAND, UPPER_BAND)),
                "high": (("M4", "M6"), high, (UPPER_BAND, LOWER_BAND))}
        drains = {}
        for row, (names, y, (drain, source)) in rows.items():
            for name in names:
                drains[name] = draw_fingers(drawn, name, *pmos[name], *devices[name], drain, source)

            # gate bar under or over the row, contacted under every gate
            poly, contacts, metal = BARS[row]
            x1 = pmos[names[0]][0] + GATE_START
            x2 = pmos[names[-1]][0] + mos_width(devices[names[-1]][2]) - GATE_START
            drawn.rect("GatPoly", x1, y + poly[0], x2, y + poly[1])
            for name in names:
                for centre in gate_centres(pmos[name][0], devices[name][2]):
                    drawn.rect("Cont", centre - CONTACT / 2, y + contacts[0], centre + CONTACT / 2, y + contacts[1])
            drawn.rect("Metal1", x1, y + metal[0], x2, y + metal[1])

        # wells and thick oxide over each row and its bar
        low_left, low_right = pmos["M7"][0], pmos["M5"][0] + mos_width(devices["M5"][2])
        high_left, high_right = ROW_LEFT, plan["row_right"]
        low_bottom, high_top = low + BARS["low"][2][0], high + BARS["high"][2][1]
        drawn.rect("ThickGateOx", low_left - MOS_WELL, low_bottom - 0.1, low_right + MOS_WELL, low + FINGER_WIDTH + MOS_WELL)
        drawn.rect("ThickGateOx", high_left - MOS_WELL, high - MOS_WELL, high_right + MOS_WELL, high_top + 0.1)
        drawn.rect("NWell", low_left - WELL_MARGIN, low_bottom - 0.2, low_right + WELL_MARGIN, low + TAP[1] - 0.5)
        drawn.rect("NWell", high_left - WELL_MARGIN, low + TAP[0] - 0.5, high_right + WELL_MARGIN, high_top + 0.2)

        # ntap along the upper row, contacted over its whole length (LU.d)
        tap = (high_left, low + TAP[0], high_right, low + TAP[1])
        drawn.rect("Activ", *tap)
        drawn.rect("Metal1", *tap)
        count = int((tap[2] - tap[0] - 0.2 - CONTACT) // CONTACT_PITCH) + 1
        start = (tap[0] + tap[2] - (count - 1) * CONTACT_PITCH - CONTACT) / 2
        middle = (tap[1] + tap[3] - CONTACT) / 2
        for index in range(count):
            x = start + index * CONTACT_PITCH
            drawn.rect("Cont", x, middle, x + CONTACT, middle + CONTACT)
        via(drawn, "Via1", tap)

        # vcc plate over both source bands and the ntap, out to the left edge
        drawn.rect("Metal2", left, low + UPPER_BAND[0], high_right, high + LOWER_BAND[1])

        # diodes: M2's drain down onto the g bar, M4's up onto the h bar
        for name, y, row in (("M2", low, "low"), ("M4", high, "high")):
            metal = BARS[row][2]
            x1, x2 = centred((drains[name][0] + drains[name][2]) / 2, 1.2)
            if row == "low":
                drawn.rect("Metal2", x1, y + metal[0], x2, drains[name][1])
            else:
                drawn.rect("Metal2", x1, drains[name][3], x2, y + metal[1])
            via(drawn, "Via1", (x1, y + metal[0], x2, y + metal[1]))
        return drains

    def draw_injector(self, drawn, plan, s_drain):
        """M7 at the lower row's left end: its left column on vb, its right column up to the vcc plate, and its gate
        contacted above the Activ under the Metal2 that carries s from M3's drain to the s drop."""
        x, y = plan["pmos"]["M7"]
        w, l = INJECTOR
        drawn.place("pmosHV", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1}, x, y, "M7")
        vb_column = (x + STRAP_COLUMN[0], y, x + STRAP_COLUMN[1], y + w)
        drawn.rect("Metal1", *vb_column)
        via(drawn, "Via1", (vb_column[0], y, vb_column[2], y + w - 0.15), COLUMN_VIA1)
        vcc_column = (x + pitch(l) + STRAP_COLUMN[0], y, x + pitch(l) + STRAP_COLUMN[1], y + UPPER_BAND[0] + 1.2)
        drawn.rect("Metal1", *vcc_column)
        via(drawn, "Via1", (vcc_column[0], y + UPPER_BAND[0], vcc_column[2], vcc_column[3]), COLUMN_VIA1)

        gate = (x + GATE_START, y + w + GATE_OVERHANG, x + GATE_START + l, y + w + 0.6)
        drawn.rect("GatPoly", *gate)
        middle = (gate[0] + gate[2]) / 2
        drawn.rect("Cont", middle - CONTACT / 2, y + w + 0.36, middle + CONTACT / 2, y + w + 0.52)
        # a short gate would bring the pad within M1.b of the vcc column, so the pad then moves left
        right = min(middle + 0.195, vcc_column[0] - 0.18)
        pad = (right - 0.39, y + w + 0.24, right, y + w + 0.64)
        drawn.rect("Metal1", *pad)
        via(drawn, "Via1", pad, PAD_VIA1)
        drawn.rect("Metal2", plan["s_drop"][0], y + 1.1, s_drain[0] + 0.1, y + 1.7)

        # vb down to its drop
        x1, x2 = plan["vb_drop"]
        drawn.rect("Metal2", x1, y - 1.2, x2 - 0.1, y + w - 0.15)
        via(drawn, "Via2", (x1, y - 1.2, x2 - 0.1, y - 0.4))
        drawn.rect("Metal3", x1, TRACKS["vb"], x2, y - 0.4)

    def draw_pull_down(self, drawn, plan):
        """M8 along the bottom left: its source into the ring, its drain under the s drop, its gate contacted to vcc
        at the left end."""
        x, y = PULL_DOWN_AT
        w, l = PULL_DOWN
        drawn.place("nmosHV", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1}, x, y, "M8")
        drawn.rect("ThickGateOx", x - 0.27, y - 0.52, x + mos_width(1, l) + 0.27, y + 1.9)
        drawn.rect("Metal1", x + 0.02, -0.5, x + 0.28, y + w)

        s1, s2 = plan["s_drop"]
        landing = (s1, y + 0.9, s2, y + 1.8)
        drawn.rect("Metal1", s1, y, s2, landing[3])
        drawn.rect("Metal2", *landing)
        via(drawn, "Via1", landing)
        via(drawn, "Via2", landing)
        drawn.rect("Metal3", s1, landing[1], s2, ROW_LOW + 1.7)
        via(drawn, "Via2", (s1, ROW_LOW + 1.1, s2, ROW_LOW + 1.7))

        drawn.rect("GatPoly", x + GATE_START, y + w + GATE_OVERHANG, x + 1.0, y + 1.45)
        drawn.rect("Cont", x + 0.59, y + 1.2, x + 0.75, y + 1.36)
        pad = (x + 0.5, y + 1.15, x + 0.95, y + 1.8)
        drawn.rect("Metal1", *pad)
        via(drawn, "Via1", pad)
        drawn.rect("Metal2", x + 0.3, pad[1], x + 1.3, ROW_LOW + UPPER_BAND[0] + 0.5)

    def draw_npn(self, drawn, plan):
        """The npn13G2 row, collectors up on Metal2; the stubs that drop to each track are returned as (x1, x2, top)."""
        npn = plan["npn"]
        length, width = EMITTER
        boxes = {}
        for name, _, _, _, nx in self.bipolars():
            q = npn[name]
            drawn.place("npn13G2", {"Nx": nx, "le": f"{length:g}u", "we": f"{width:g}u"}, q, NPN_Y, name)
            boxes[name] = {key: (x1 + q, y1 + NPN_Y, x2 + q, y2 + NPN_Y) for key, (x1, y1, x2, y2) in npn_boxes(nx).items()}
            collector = boxes[name]["collector"]
            via(drawn, "Via1", collector, RAIL_VIA1)
            drawn.rect("Metal2", collector[0], collector[1], collector[2], COLLECTOR_TOP)
        stubs = {net: [] for net in TRACKS}

        # emitters out sideways on Metal2, then down to a track or onto the ring
        for name, side, stub_width, net in (("Q1", -1, NARROW, "gnd"), ("Q2", -1, NARROW, "e2"), ("Q4", -1, 2.0, "gnd"),
                                            ("Q5", 1, NARROW, "vbe")):
            emitter = boxes[name]["emitter"]
            inner = emitter[2] if side > 0 else emitter[0]
            outer = inner + side * (EMITTER_REACH + stub_width - NARROW)
            drawn.rect("Metal2", inner, emitter[1], outer, emitter[3])
            x1, x2 = sorted((outer, outer - side * stub_width))
            if net == "gnd":
                drawn.rect("Metal2", x1, 0.0, x2, emitter[3])
                drawn.rect("Metal1", x1, -0.5, x2, 0.9)
                via(drawn, "Via1", (x1, 0.0, x2, 0.9))
            else:
                stubs[net].append((x1, x2, emitter[3]))

        # Q2's base to vb and Q4's base to bref
        base = boxes["Q2"]["base"]
        x1, x2 = centred((base[0] + base[2]) / 2, 2.0)
        via(drawn, "Via1", (x1, base[1], x2, base[3]), RAIL_VIA1)
        stubs["vb"].append((x1, x2, base_metal2_top(boxes["Q2"])))
        base = boxes["Q4"]["base"]
        via(drawn, "Via1", base, RAIL_VIA1)
        stubs["bref"].append((base[0], base[2], base_metal2_top(boxes["Q4"])))

        # vb on Metal1 along the base rails of Q1 and Q2, taking Q3's emitter from its right side
        q3, q4 = npn["Q3"], npn["Q4"]
        rail, emitter = boxes["Q1"]["base"], boxes["Q3"]["emitter"]
        drawn.rect("Metal1", rail[2], rail[1], boxes["Q2"]["base"][0], rail[3])
        drawn.rect("Metal2", emitter[2], emitter[1], q3 + 2.6, emitter[3])
        drawn.rect("Metal1", q3 + 2.0, rail[1], q3 + 2.6, emitter[3])
        via(drawn, "Via1", (q3 + 2.0, emitter[1], q3 + 2.6, emitter[3]))
        drawn.rect("Metal1", q3 + 2.0, rail[1], rail[0], rail[3])

        # a from Q3's base round the vb pad to Q1's collector, and x from Q5's base round Q4 to Q4's collector
        for base, collector, x in ((boxes["Q3"]["base"], boxes["Q1"]["collector"], q3 + 1.3),
                                   (boxes["Q5"]["base"], boxes["Q4"]["collector"], q4 + 1.6)):
            drawn.rect("Metal1", x, min(base[1], collector[1]), x + 0.4, max(base[3], collector[3]))
            for rail in (base, collector):
                near = rail[0] if rail[0] > x else rail[2]
                drawn.rect("Metal1", min(near, x), rail[1], max(near, x + 0.4), rail[3])
        return stubs

    def draw_resistors(self, drawn, plan):
        """Each rppd with its lower head dropping to a track; R3's upper head joins R4's lower head on Metal2, and the
        upper heads of R1, R2 and R4 rise to the ring on Metal1. The stubs are returned as by draw_npn."""
        resistors = plan["resistors"]
        lower = {"R1": "e2", "R2": "vb", "R3": "bref", "R4": "vbe"}
        height = plan["opening"][3]
        inset, near, _ = RPPD_HEAD
        stubs = {net: [] for net in TRACKS}
        heads = {}
        for name, (x1, y1, x2, y2) in resistors.items():
            drawn.place("rppd", {"w": f"{x2 - x1:g}u", "l": f"{y2 - y1:g}u", "b": 0}, x1, y1, name)
            span = (x1 + inset, x2 - inset)
            heads[name] = strap(drawn, span, y1, -1)
            drawn.rect("Metal2", *heads[name])
            stubs[lower[name]].append((span[0], span[1], heads[name][3]))
            if name == "R3":
                heads["R3 upper"] = strap(drawn, span, y2, 1)
                drawn.rect("Metal2", *heads["R3 upper"])
            else:
                drawn.rect("Metal1", span[0], y2 + near, span[1], height + RING / 2)

        # vbe from R3's upper head down the gap to R4's lower head
        upper, target = heads["R3 upper"], heads["R4"]
        x1, x2 = resistors["R3"][2] + SPACE, resistors["R4"][0] - SPACE
        drawn.rect("Metal2", upper[0], upper[1], x2, upper[3])
        drawn.rect("Metal2", x1, target[1], x2, upper[3])
        drawn.rect("Metal2", x1, target[1], target[2], target[3])
        return stubs

    def draw_drops(self, drawn, plan, drains):
        """Metal3 drops from the pmos drains and the vcc plate onto the collectors, and h on Metal2 along the jog."""
        npn, low = plan["npn"], ROW_LOW

        def drop(x1, x2, tops):
            drawn.rect("Metal3", x1, LANDING, x2, max(box[3] for box in tops))
            for box in tops:
                via(drawn, "Via2", (x1, box[1], x2, box[3]))
            via(drawn, "Via2", (x1, LANDING, x2, COLLECTOR_TOP))

        drop(*centred(npn["Q1"], 1.4), [drains["M1"]])
        drop(max(drains["M2"][0], npn["Q2"] - 0.925) + 0.1, drains["M2"][2] - 0.1, [drains["M2"]])
        drop(*centred(npn["Q5"], 1.4), [(0.0, low + UPPER_BAND[0], 0.0, low + UPPER_BAND[1])])

        # x from M6 through M5 to Q4, wider than Q4's collector
        x1, x2 = centred(npn["Q4"], WIDE)
        drawn.rect("Metal3", x1, LANDING, x2, drains["M6"][3])
        for box in (drains["M5"], drains["M6"]):
            via(drawn, "Via2", (x1, box[1], x2, box[3]))
        x1, x2 = centred(npn["Q4"], 1.85)
        via(drawn, "Via2", (x1, LANDING, x2, COLLECTOR_TOP))

        # h from M4's drain down to the jog, then along it to Q3's collector
        x1, x2 = drains["M4"][0] + 2.6, drains["M4"][0] + 3.6
        drawn.rect("Metal3", x1, JOG[0], x2, drains["M4"][3])
        via(drawn, "Via2", (x1, drains["M4"][1], x2, drains["M4"][3]))
        via(drawn, "Via2", (x1, JOG[0], x2, JOG[1]))
        drawn.rect("Metal2", x1, JOG[0], npn["Q3"], JOG[1])


def draw_fingers(drawn, name, x, y, w, l, ng, drain_band, source_band):
    """A pmosHV with its contact columns widened and tapped by Via1 in their bands; its drain Metal2 is returned."""
    drawn.place("pmosHV", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, y, name)
    for index in range(ng + 1):
        column = x + pitch(l) * index
        box = (column + STRAP_COLUMN[0], y, column + STRAP_COLUMN[1], y + w / ng)
        drawn.rect("Metal1", *box)
        band = source_band if index % 2 == 0 else drain_band
        via(drawn, "Via1", (box[0], y + band[0], box[2], y + band[1]), COLUMN_VIA1)
    last = ng - 1 if ng % 2 == 0 else ng
    drain = (x + pitch(l) + STRAP_COLUMN[0], y + drain_band[0], x + pitch(l) * last + STRAP_COLUMN[1], y + drain_band[1])
    drawn.rect("Metal2", *drain)
    return drain
