import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import metal_nets
from lavwideband.layers import LAYERS, METALS, PIN_DATATYPE, SLIT_DATATYPE, TEXT_DATATYPE
from lavwideband.library import instances
from lavwideband.primitives import Microstrip, MicrostripFixture, TieRing
from lavwideband.primitives.cascode import npn_boxes
from lavwideband.primitives.decap import UNIT_AREA_MAX, top_plate_inset
from lavwideband.primitives.microstrip import CORE, FIELD

CELLS = list(instances())
METAL_LAYERS = {LAYERS[name][0] for name in METALS}


def spice_ports(text, cell):
    found = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    assert found, f"no .subckt {cell}"
    return found[1].split()


def read(built, cell):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{cell}.gds"))
    top = layout.cell(cell)
    assert top is not None and [one.name for one in layout.top_cells()] == [cell]
    return layout, top


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def slit_region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(LAYERS[name][0], SLIT_DATATYPE)))


def conductor(layout, cell, name):
    """The drawn metal less its slits, which is how the kit's LVS deck and Magic read it."""
    return (region(layout, cell, name) - slit_region(layout, cell, name)).merged()


def top_labels(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).layer in METAL_LAYERS:
            found |= {text.string for text in db.Texts(cell.shapes(index)).each()}
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_ports_agree(built, cell):
    spice = spice_ports((built / "spice" / f"{cell}.spice").read_text(), cell)
    pins = json.loads((built / "pins" / f"{cell}.json").read_text())["pins"]
    layout, top = read(built, cell)
    assert set(spice) == {pin["net"] for pin in pins} == top_labels(layout, top)
    declared = dict(instances()[cell].ports)
    assert spice == list(declared)
    assert all(pin["direction"] == declared[pin["net"]] for pin in pins)


def transistors(layout, top):
    """Emitter windows in each TRANS marker of the layout."""
    windows = region(layout, top, "EmWind")
    return sorted(windows.interacting(db.Region(marker)).count() for marker in region(layout, top, "TRANS").merged().each())


KINDS = {name: instance.kind for name, instance in instances().items()}


@pytest.mark.parametrize("cell", [name for name, kind in KINDS.items() if kind == "cascode"])
def test_cascode_devices(built, cell):
    text = (built / "spice" / f"{cell}.spice").read_text()
    layout, top = read(built, cell)
    written = sorted(int(value) for value in re.findall(r"npn13G2 Nx=(\d+)", text))
    assert written == transistors(layout, top) == [instances()[cell].nx] * 2


@pytest.mark.parametrize("cell", [name for name, kind in KINDS.items() if kind == "microstrip_fixture"])
def test_fixture_resistor(built, cell):
    text = (built / "spice" / f"{cell}.spice").read_text()
    width, length = (float(value) for value in re.search(r"rppd w=(\S+)e-6 l=(\S+)e-6", text).groups())
    assert (width, length) == (instances()[cell].resistor_width, instances()[cell].resistor_length)
    layout, top = read(built, cell)
    bodies = list(region(layout, top, "PolyRes").merged().each())
    assert len(bodies) == 1
    box = bodies[0].bbox()
    assert (box.width() / 1000, box.height() / 1000) == pytest.approx((width, length), abs=0.005)


def test_fixture_line(built):
    fixture = MicrostripFixture.default()
    layout, top = read(built, "microstrip_fixture")
    strip = region(layout, top, "TopMetal2").merged()
    ground = conductor(layout, top, "Metal1")
    assert strip.bbox().height() / 1000 == pytest.approx(fixture.width)
    assert any(abs(piece.bbox().height() / 1000 - fixture.ground_width) < 0.005 for piece in ground.each())


def test_fixture_holds_defaults():
    """signoff's lvs sees the default strip and ring only inside the fixture, so it must hold their defaults."""
    fixture = MicrostripFixture.default()
    assert fixture.ring().values == TieRing.default().values
    assert fixture.line().values == Microstrip.default().values


@pytest.mark.parametrize("cell", [name for name, kind in KINDS.items() if kind == "cascode"])
def test_npn_geometry_matches_pcell(built, cell):
    """The cascode routes to the PCell's rails from constants; the PCell itself must still put them there."""
    layout, top = read(built, cell)
    boxes = npn_boxes(instances()[cell].nx)
    pins = {layout.get_info(index).layer: db.Region(top.begin_shapes_rec(index)) for index in layout.layer_indexes()
            if layout.get_info(index).datatype == 2 and layout.get_info(index).layer in (8, 10)}
    drawn = {(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for region_ in pins.values() for box in
             (polygon.bbox() for polygon in region_.each())}
    for key in ("base", "collector"):
        assert tuple(round(value, 3) for value in boxes[key]) in drawn, key


@pytest.mark.parametrize("ring", [0.6, 4.0])
def test_tie_activ_near_contacts(ring):
    """LU.d1: no part of the tie's Activ more than 6 um from a contact.

    A contact grown as a square reaches sqrt(2) times further at its corners, so it is grown by 6 / sqrt(2) um.
    """
    drawn = TieRing.default(width=100.0, height=60.0, ring=ring).drawing()

    def drawn_region(layer):
        found = db.Region()
        for rect in drawn.rects:
            if rect.layer == layer:
                found.insert(db.Box(*(round(value * 1000) for value in rect.box)))
        return found

    assert (drawn_region("Activ") - drawn_region("Cont").sized(4240, 4240, 5)).is_empty()


NM = 1000


def um_box(box):
    return tuple(round(value / NM, 3) for value in (box.left, box.bottom, box.right, box.top))


def nm_box(box):
    return db.Box(*(round(value * NM) for value in box))


def pin_list(built, cell):
    pins = json.loads((built / "pins" / f"{cell}.json").read_text())
    assert pins["cell"] == cell
    return pins["pins"]


@pytest.mark.parametrize("cell", CELLS)
def test_pin_order_is_port_order(built, cell):
    ports = spice_ports((built / "spice" / f"{cell}.spice").read_text(), cell)
    nets = [pin["net"] for pin in pin_list(built, cell)]
    assert list(dict.fromkeys(nets)) == ports
    assert nets == sorted(nets, key=ports.index), "pins of one net must follow each other"


@pytest.mark.parametrize("cell", CELLS)
def test_pins_drawn_where_listed(built, cell):
    """Each listed pin is a pin shape of its layer with exactly its box, over drawn metal; no pin shape of the top
    cell, on any layer, is unlisted. The PCells carry pin shapes of their own, which are not the cell's pins."""
    layout, top = read(built, cell)
    pins = pin_list(built, cell)
    listed = sorted((LAYERS[pin["layer"]][0], tuple(round(value, 3) for value in pin["box"])) for pin in pins)
    drawn = sorted((layout.get_info(index).layer, um_box(shape.bbox())) for index in layout.layer_indexes()
                   if layout.get_info(index).datatype == PIN_DATATYPE for shape in top.shapes(index).each())
    assert listed == drawn
    for pin in pins:
        metal = conductor(layout, top, pin["layer"])
        assert (db.Region(nm_box(pin["box"])) - metal).is_empty(), f"pin {pin['name']} is not over {pin['layer']}"


@pytest.mark.parametrize("cell", CELLS)
def test_labels_on_their_pins(built, cell):
    """Every text of the top cell names a net, lies on its pin's text layer and inside that pin's box."""
    layout, top = read(built, cell)
    pins = pin_list(built, cell)
    texts = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        texts += [(info.layer, info.datatype, shape.text) for shape in top.shapes(index).each() if shape.is_text()]
    assert texts, "no label in the top cell"
    for layer, datatype, text in texts:
        position = text.trans.disp
        holders = [pin for pin in pins if pin["net"] == text.string and LAYERS[pin["layer"]][0] == layer
                   and nm_box(pin["box"]).contains(position)]
        assert datatype == TEXT_DATATYPE and holders, f"label {text.string} on {layer}/{datatype} at {position} is on no pin of its net"
    for pin in pins:
        inside = [text for layer, _, text in texts
                  if text.string == pin["net"] and layer == LAYERS[pin["layer"]][0] and nm_box(pin["box"]).contains(text.trans.disp)]
        assert inside, f"pin {pin['name']} has no {pin['net']} label"


@pytest.mark.parametrize("cell", [name for name, kind in KINDS.items() if kind in ("microstrip", "tie_ring")])
def test_deviceless_nets(built, cell):
    """Stands in for lvs, which refuses a cell with no device: the pins of a net share one piece of metal, and
    pieces of different nets are apart. These cells draw no via, so a piece of one layer is a whole net. A slit
    cuts its metal."""
    layout, top = read(built, cell)
    for cut in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
        assert region(layout, top, cut).is_empty(), f"{cell} draws {cut}"
    pieces = {}
    for pin in pin_list(built, cell):
        metal = conductor(layout, top, pin["layer"])
        touching = [piece for piece in metal.each() if db.Region(piece).interacting(db.Region(nm_box(pin["box"]))).count()]
        assert len(touching) == 1, f"pin {pin['name']} touches {len(touching)} pieces of {pin['layer']}"
        pieces.setdefault(pin["net"], set()).add((pin["layer"], str(touching[0])))
    assert all(len(found) == 1 for found in pieces.values()), pieces
    shared = [net for net in pieces for other in pieces if net < other and pieces[net] & pieces[other]]
    assert not shared


@pytest.mark.parametrize("cell", [name for name, kind in KINDS.items() if kind == "connection"])
def test_connection_ends_joined(built, cell):
    """Stands in for lvs on a connection, which holds no device: both ends reach one net through its metal and vias,
    and it draws nothing else."""
    layout, top = read(built, cell)
    net_at = metal_nets(layout, top)
    ends = set()
    for pin in pin_list(built, cell):
        x1, y1, x2, y2 = pin["box"]
        found = net_at(pin["layer"], (x1 + x2) / 2, (y1 + y2) / 2)
        assert found is not None, f"pin {pin['name']} is on no {pin['layer']}"
        ends.add(found)
    assert len(ends) == 1
    drawn = {layout.get_info(index).layer for index in layout.layer_indexes() if not top.shapes(index).is_empty()}
    allowed = {LAYERS[name][0] for name in METALS + CUTS}
    assert drawn <= allowed, sorted(drawn - allowed)


# Slt.i: slit area over the area of any Metal1 plate larger than 35 um by 35 um, at least 6 %. signoff runs it only
# with the density deck, on finished tiles, so it is held here; signoff's drc judges Slt.a, Slt.b, Slt.c and Slt.f
SLT_I, SLT_I_PLATE = 0.06, 35.0
PLANES = [name for name, kind in KINDS.items() if kind in ("microstrip", "microstrip_fixture")]


def line_of(cell):
    instance = instances()[cell]
    return instance.line() if instance.kind == "microstrip_fixture" else instance


def plane_box(line):
    bottom, top = line.plane()
    return nm_box((0.0, bottom, line.length, top))


def slit_share_low(metal, slits):
    """True when the slits fall under Slt.i's share of the plates, which are taken together across the cell."""
    plate = metal.sized(-round(SLT_I_PLATE / 2 * NM)).sized(round(SLT_I_PLATE / 2 * NM))
    held = slits & plate
    return not plate.is_empty() and held.area() < SLT_I * plate.area()


@pytest.mark.parametrize("cell", PLANES)
def test_plane_slit_share(built, cell):
    layout, top = read(built, cell)
    assert not slit_share_low(region(layout, top, "Metal1").merged(), slit_region(layout, top, "Metal1").merged())


def test_slit_share_cases():
    """2.8 um slits in a 94 um plane hold 4.8 % of it, and the same slits in a 60 um plane 7.5 %."""
    rows = [(x, x + 20.0) for x in range(1, 130, 22)]
    thin = db.Region([nm_box((x1, y, x2, y + 2.8)) for x1, x2 in rows for y in (15.0, -17.8)])
    assert slit_share_low(db.Region(nm_box((0.0, -47.0, 150.0, 47.0))), thin)
    assert not slit_share_low(db.Region(nm_box((0.0, -30.0, 150.0, 30.0))), thin)


@pytest.mark.parametrize("cell", PLANES)
def test_slits_where_drawn(built, cell):
    """The slits in the GDS are exactly the boxes that the primitive gives, and nothing else is on Metal1.slit."""
    line = line_of(cell)
    layout, top = read(built, cell)
    drawn = sorted(um_box(polygon.bbox()) for polygon in slit_region(layout, top, "Metal1").each())
    assert drawn == sorted(tuple(round(value, 3) for value in box) for box in line.slits())
    assert all(polygon.is_box() for polygon in slit_region(layout, top, "Metal1").each())


@pytest.mark.parametrize("cell", PLANES)
def test_strip_over_solid_core(built, cell):
    """Under the strip lies solid Metal1 30 um wide, centred on the strip, and the plane reaches the field's 9.73 um
    beyond each strip edge. signoff's drc holds the solid Metal1 to at most 30 um (Slt.c)."""
    line = line_of(cell)
    layout, top = read(built, cell)
    strip = region(layout, top, "TopMetal2") & db.Region(plane_box(line))
    centre = strip.bbox().center().y / NM
    core = db.Region(nm_box((0.0, centre - CORE / 2, line.length, centre + CORE / 2)))
    assert (strip - core).is_empty()
    assert (core - conductor(layout, top, "Metal1")).is_empty(), "slit under the strip's core"
    half = strip.bbox().height() / NM / 2
    plane = region(layout, top, "Metal1") & db.Region(plane_box(line))
    assert plane.bbox().bottom / NM <= centre - half - FIELD and plane.bbox().top / NM >= centre + half + FIELD


@pytest.mark.parametrize("cell", PLANES)
def test_plane_one_piece(built, cell):
    """The plane is one piece of gnd: no slit cuts off a finger, and the pin gnd is on it."""
    line = line_of(cell)
    layout, top = read(built, cell)
    metal = conductor(layout, top, "Metal1")
    (gnd,) = [pin for pin in pin_list(built, cell) if pin["net"] == "gnd"]
    pieces = [piece for piece in metal.each() if db.Region(piece).interacting(db.Region(nm_box(gnd["box"]))).count()]
    assert len(pieces) == 1
    assert ((metal & db.Region(plane_box(line))) - db.Region(pieces[0])).is_empty(), "Metal1 in the plane apart from gnd"


@pytest.mark.parametrize("ground_width", [38.0, 60.0, 80.0])
def test_slit_share_over_lengths(ground_width):
    """Slt.i over lengths that are not built, worked from the primitive's boxes. The least share comes just past a
    whole number of 22 um slit pitches, at 44.005 um."""
    lengths = [5.0, 5.005, 21.995, 22.0, 22.005, 35.0, 35.005, 44.0, 44.005, 66.005, 2000.0]
    lengths += [length / 2 for length in range(10, 601)]
    for length in lengths:
        line = Microstrip.default(width=2.0, length=length, ground_width=ground_width)
        if length > SLT_I_PLATE:
            share = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in line.slits()) / (length * ground_width)
            assert share >= SLT_I, (length, share)


def spice_devices(text, cell):
    """(model, {parameter: value}) of every kit device in the cell's .subckt; an own subcircuit is not a device."""
    own = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    body = re.search(rf"^\.subckt {cell} .*?^\.ends {cell}$", text, re.M | re.S)[0]
    devices = []
    for line in body.splitlines()[1:-1]:
        if not line.startswith("X"):
            continue
        words = line.split()
        model = [word for word in words[1:] if "=" not in word][-1]
        if model in own:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        devices.append((model, {key: float(value) for key, value in values.items()}))
    return devices


def drawn_npn(layout, top):
    windows = region(layout, top, "EmWind")
    found = []
    for marker in region(layout, top, "TRANS").merged().each():
        inside = list(windows.interacting(db.Region(marker)).merged().each())
        sizes = {(piece.bbox().width(), piece.bbox().height(), piece.num_points()) for piece in inside}
        assert len(sizes) == 1, f"emitter windows differ: {sizes}"
        width, height, corners = sizes.pop()
        assert corners == 4
        found.append(("npn13G2", {"Nx": len(inside), "le": height / NM, "we": width / NM}))
    return found


def drawn_rppd(layout, top):
    """w, l and b of each rppd body: a bend adds four corners to the PolyRes outline."""
    found = []
    for body in region(layout, top, "PolyRes").merged().each():
        bends, rest = divmod(body.num_points() - 4, 4)
        assert rest == 0 and bends >= 0, f"rppd body with {body.num_points()} corners"
        if bends:
            pytest.fail("the length of a bent rppd is not measured")
        box = body.bbox()
        found.append(("rppd", {"w": box.width() / NM, "l": box.height() / NM, "b": bends}))
    return found


def drawn_cmim(layout, top):
    """w and l of each MIM plate, which must be a rectangle."""
    found = []
    for plate in region(layout, top, "MIM").merged().each():
        assert plate.is_box(), f"MIM plate with {plate.num_points()} corners"
        box = plate.bbox()
        found.append(("cap_cmim", {"w": box.width() / NM, "l": box.height() / NM}))
    return found


def drawn_mos(layout, top):
    """w, l and ng of each MOS device, one to each piece of Activ that GatPoly crosses: ng counts the gates, w sums
    their widths across the channel, and l, which must be the same for every gate, is the length between source and
    drain. pSD over the gates makes it a pmos and ThickGateOx a 3.3 V device."""
    activ = region(layout, top, "Activ").merged()
    poly = region(layout, top, "GatPoly")
    gates, diffusion = (activ & poly).merged(), activ - poly
    psd, thick = region(layout, top, "pSD"), region(layout, top, "ThickGateOx")
    found = []
    for piece in activ.each():
        inside = gates & db.Region(piece)
        if inside.is_empty():
            continue
        widths, lengths = [], set()
        for gate in inside.each():
            assert gate.is_box(), f"gate with {gate.num_points()} corners"
            box = gate.bbox()

            def touches(x1, y1, x2, y2):
                return not diffusion.interacting(db.Region(db.Box(x1, y1, x2, y2))).is_empty()

            if touches(box.left - 1, box.bottom + 1, box.left, box.top - 1) and touches(box.right, box.bottom + 1, box.right + 1, box.top - 1):
                widths.append(box.height())
                lengths.add(box.width())
            elif touches(box.left + 1, box.bottom - 1, box.right - 1, box.bottom) and touches(box.left + 1, box.top, box.right - 1, box.top + 1):
                widths.append(box.width())
                lengths.add(box.height())
            else:
                pytest.fail(f"gate at {box.to_dtype(1 / NM)} has no source and drain on opposite sides")
        assert len(lengths) == 1, f"gates of one device differ in length: {sorted(lengths)}"
        kind = "pmos" if (inside - psd).is_empty() else "nmos"
        oxide = "hv" if (inside - thick).is_empty() else "lv"
        found.append((f"sg13_{oxide}_{kind}", {"w": sum(widths) / NM, "l": lengths.pop() / NM, "ng": len(widths)}))
    return found


# SPICE gives lengths in metres, the drawn figures are in um
MOS = {"w": 1e6, "l": 1e6, "ng": 1}
SCALE = {"npn13G2": {"Nx": 1, "le": 1e6, "we": 1e6}, "rppd": {"w": 1e6, "l": 1e6, "b": 1},
         "cap_cmim": {"w": 1e6, "l": 1e6}, "sg13_hv_pmos": MOS, "sg13_hv_nmos": MOS}


def comparable(devices, scaled=False):
    return sorted((model, tuple(sorted((key, round(value * (SCALE[model][key] if scaled else 1), 3))
                                       for key, value in values.items())))
                  for model, values in devices)


@pytest.mark.parametrize("cell", CELLS)
def test_device_parameters(built, cell):
    """Every parameter that the SPICE gives a kit device equals the one measured on its drawn shapes."""
    written = spice_devices((built / "spice" / f"{cell}.spice").read_text(), cell)
    for model, values in written:
        assert model in SCALE, f"no measurer for {model}"
        assert set(values) == set(SCALE[model]), f"{model} parameters {sorted(values)} against {sorted(SCALE[model])}"
    layout, top = read(built, cell)
    drawn = drawn_npn(layout, top) + drawn_rppd(layout, top) + drawn_cmim(layout, top) + drawn_mos(layout, top)
    assert comparable(written, scaled=True) == comparable(drawn)


DECAPS = [name for name, kind in KINDS.items() if kind == "decap"]


@pytest.mark.parametrize("cell", DECAPS)
def test_mim_within_mim_g(built, cell):
    layout, top = read(built, cell)
    plates = list(region(layout, top, "MIM").merged().each())
    assert plates
    assert all(plate.area() / NM ** 2 <= UNIT_AREA_MAX for plate in plates), [plate.area() / NM ** 2 for plate in plates]


@pytest.mark.parametrize("cell", DECAPS)
def test_decap_plates_joined(built, cell):
    """All top plates are one TopMetal1 rectangle flush with the PCell's own, and all bottom plates one piece of
    Metal5. The primitive draws the TopMetal1 from the PCell's Vmim rules, which this holds to the PCell."""
    decap = instances()[cell]
    layout, top = read(built, cell)
    span, inset = decap.span(), top_plate_inset(decap.array()[1])
    plate = region(layout, top, "TopMetal1").merged()
    assert plate.count() == 1 and next(plate.each()).is_box()
    assert um_box(plate.bbox()) == (inset, inset, round(span - inset, 3), round(span - inset, 3))
    assert region(layout, top, "Metal5").merged().count() == 1


CASCODE_NODES = {"c": "c", "b": "b", "bcb": "bcb", "gnd": "0"}
BENCH_NODES = [
    ("Xterm", "termination_out", {"a": "vcc", "b": "c", "sub": "0"}),
    ("Xdiv", "divider", {"top": "vcc", "mid": "bcb", "bottom": "0", "sub": "0"}),
    ("Xdut1", "cascode", CASCODE_NODES),
    ("Xdut2", "cascode", CASCODE_NODES),
    ("Xdut3", "cascode", CASCODE_NODES),
]


@pytest.mark.parametrize("name, cell, wanted", BENCH_NODES)
def test_bench_nodes_follow_ports(name, cell, wanted):
    """The op bench's instance nodes, taken by position, land each port of the cell's .subckt on its bench net."""
    deck = (Path(__file__).resolve().parents[1] / "benches" / "primitives_op.sp").read_text()
    nodes = re.search(rf"^{name} (.*) {cell}$", deck, re.M)[1].split()
    ports = spice_ports(instances()[cell].spice(), cell)
    assert nodes == [wanted[port] for port in ports]


CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RPPD_CELLS = [name for name in CELLS if " rppd " in instances()[name].spice()]


def npn_terminals(layout, top):
    """(name, layer, x, y) of a point on the PCell's own metal of each npn13G2's collector, base and emitter, placed
    from the centre of the device's first emitter window, which is its origin."""
    windows = region(layout, top, "EmWind")
    points = []
    for marker in region(layout, top, "TRANS").merged().each():
        inside = sorted(windows.interacting(db.Region(marker)).merged().each(), key=lambda window: window.bbox().left)
        origin = inside[0].bbox().center()
        boxes = npn_boxes(len(inside))
        for terminal, key, layer in (("C", "collector", "Metal1"), ("B", "base", "Metal1"), ("E", "emitter", "Metal2")):
            x1, y1, x2, y2 = boxes[key]
            points.append((f"npn13G2 Nx={len(inside)} {terminal}", layer, origin.x / NM + (x1 + x2) / 2,
                           origin.y / NM + (y1 + y2) / 2))
    return points


def head_nets(built, cell):
    """For each drawn rppd body, its width, length and the nets that its two heads reach through metal and vias, each
    named by its pins, or when it has none by the npn13G2 terminals on it."""
    layout, top = read(built, cell)
    net_at = metal_nets(layout, top)

    pins = {}
    for pin in pin_list(built, cell):
        x1, y1, x2, y2 = pin["box"]
        pins.setdefault(net_at(pin["layer"], (x1 + x2) / 2, (y1 + y2) / 2), set()).add(pin["net"])
    terminals = {}
    for name, layer, x, y in npn_terminals(layout, top):
        net = net_at(layer, x, y)
        assert net is not None, f"{name} at {x:g}, {y:g} is on no {layer}"
        terminals.setdefault(net, []).append(name)

    def name_of(net):
        if net in pins:
            return "/".join(sorted(pins[net]))
        return "/".join(sorted(terminals.get(net, ["?"])))

    ends = []
    for body in region(layout, top, "PolyRes").merged().each():
        box = body.bbox()
        centre = box.center().x / NM
        nets = [net_at("Metal1", centre, y) for y in (box.bottom / NM - 0.28, box.top / NM + 0.28)]
        named = tuple(sorted(name_of(net) for net in nets))
        ends.append((named, round(box.width() / NM, 3), round(box.height() / NM, 3)))
    return sorted(ends)


@pytest.mark.parametrize("cell", RPPD_CELLS)
def test_rppd_ends_on_their_nets(built, cell):
    """Each rppd of the SPICE, by the nets of its two ends, has its w and l on the body drawn between those nets.
    test_device_parameters compares sizes only, so it cannot see two resistors whose lengths change places. Two inner
    nets are told apart by their npn13G2 terminals, so the bias reference's R1 (e2, Q2's emitter) and R2 (vb, the
    core's bases) are, although both end on gnd."""
    text = (built / "spice" / f"{cell}.spice").read_text()
    ports = spice_ports(text, cell)
    lines = [line.split() for line in re.search(rf"^\.subckt {cell} .*?^\.ends {cell}$", text, re.M | re.S)[0].splitlines()]
    devices = [(words, dict(word.split("=", 1) for word in words if "=" in word)) for words in lines
               if words and words[0].startswith("X")]

    # an inner net has no pin, so it is named on both sides by the npn13G2 terminals on it, or "?" when it has none
    terminals = {}
    for words, values in devices:
        if "npn13G2" in words:
            for terminal, net in zip("CBE", words[1:4]):
                terminals.setdefault(net, []).append(f"npn13G2 Nx={int(values['Nx'])} {terminal}")
    written = []
    for words, values in devices:
        if "rppd" in words:
            nets = tuple(sorted(net if net in ports else "/".join(sorted(terminals.get(net, ["?"]))) for net in words[1:3]))
            written.append((nets, round(float(values["w"]) * 1e6, 3), round(float(values["l"]) * 1e6, 3)))
    assert written and sorted(written) == head_nets(built, cell)
