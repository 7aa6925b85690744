import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from lavwideband.layers import LAYERS, METALS
from lavwideband.library import instances
from lavwideband.primitives import Microstrip, MicrostripFixture, TieRing
from lavwideband.primitives.cascode import npn_boxes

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
    ground = region(layout, top, "Metal1").merged()
    assert strip.bbox().height() / 1000 == pytest.approx(fixture.width)
    assert any(abs(piece.bbox().height() / 1000 - fixture.ground_width) < 0.005 for piece in ground.each())


def test_fixture_holds_defaults():
    """tie_ring and microstrip are judged by signoff only inside the fixture, so it must hold their defaults."""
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


def test_bench_emitters_match_default():
    """benches/cascode_op.sp divides the collector current by the default cascode's emitter count."""
    deck = (Path(__file__).resolve().parents[1] / "benches" / "cascode_op.sp").read_text()
    assert int(re.search(r"^\.csparam emitters=(\d+)", deck, re.M)[1]) == instances()["cascode"].nx
    assert re.search(r"^Xdut c b bcb 0 cascode$", deck, re.M)
