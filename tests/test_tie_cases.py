import importlib.util
import math

import klayout.db as db
import pytest

from cases.substrate_tie import (edit, gate_over_tie, gatpoly_bridge, inductor_path, metal1_slit, pwell_block,
                                 via1_bridge)
from conftest import ROOT, metal_nets

spec = importlib.util.spec_from_file_location("substrate_tie", ROOT / "rules" / "substrate_tie.py")
substrate_tie = importlib.util.module_from_spec(spec)
spec.loader.exec_module(substrate_tie)

CASES = (gatpoly_bridge, pwell_block, gate_over_tie, metal1_slit, inductor_path, via1_bridge)


@pytest.fixture(scope="module")
def cases(built, tmp_path_factory):
    """Each case's layout, edited from the built cell into a folder of its own."""
    paths = {}
    for case in CASES:
        name = case.__name__.rsplit(".", 1)[-1]
        paths[name] = case.build(built, tmp_path_factory.mktemp(name))
    return paths


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    top.flatten(-1, True)
    return layout, top


def region(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def box(layout, *corners):
    return db.Region(db.DBox(*corners).to_itype(layout.dbu))


def kinds_and_distances(result):
    return [(kind, distance) for kind, _, distance in result.devices]


def assert_side_cut(layout, top, gaps):
    """The ring in two pieces of Activ and of Metal1, with no contact left in a gap of its left side."""
    assert region(layout, top, edit.ACTIV).count() == 2
    assert region(layout, top, edit.METAL1).count() == 2
    contacts = region(layout, top, edit.CONT)
    for low, high in gaps:
        assert contacts.interacting(box(layout, -2.1, low, -1.5, high)).is_empty()
    return contacts


def test_case_on_a_missing_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gatpoly_bridge.build(tmp_path, tmp_path)


# valid: a tie rejoined through field GatPoly

def test_edit_gatpoly_bridge(cases):
    layout, top = read(cases["gatpoly_bridge"])
    contacts = assert_side_cut(layout, top, gatpoly_bridge.GAPS)

    poly = region(layout, top, edit.GATPOLY)
    assert (poly & region(layout, top, edit.ACTIV)).is_empty()
    ends = [contacts.interacting(box(layout, *contact)) for contact in gatpoly_bridge.CONTACTS]
    assert all(end.count() == 1 and end.inside(poly).count() == 1 for end in ends)

    # the labelled piece holds the via stack, and no metal joins it to the rest
    net_at = metal_nets(layout, top)
    labelled, rest = net_at("Metal1", -1.8, 70.0), net_at("Metal1", -1.8, 50.0)
    assert labelled != rest
    assert net_at("Metal5", -1.05, 71.26) == labelled
    assert [net_at("Metal1", -3.3, y) for y in (58.8, 61.2)] == [rest, labelled]


def test_gatpoly_bridge(cases):
    """The GatPoly wire joins the labelled piece to the rest of the ring, so every cap keeps the 1.5 um from its
    MIM edge to the ring's opening. Cut off, the far column's caps would be 71.86 + 1.5 = 73.36 um from the
    labelled piece's inner edge at x = -1.5."""
    result = substrate_tie.check(cases["gatpoly_bridge"], net=gatpoly_bridge.NET)
    assert result.passed
    assert kinds_and_distances(result) == [("cap_cmim", pytest.approx(1.5, abs=0.001))] * 4


# wrong: PWell:block over the ring round the rppd

def test_edit_pwell_block(cases):
    layout, top = read(cases["pwell_block"])
    block = region(layout, top, pwell_block.PWELL_BLOCK)
    activ = region(layout, top, edit.ACTIV)
    body = region(layout, top, pwell_block.POLYRES)
    assert block.count() == 1
    assert (block ^ activ.interacting(block)).is_empty()
    assert (block & body).is_empty()

    # the ring cuts the substrate into the cell's rest and its opening, which holds no contacted tie
    pieces = list((db.Region(top.bbox()) - block).merged().each())
    assert len(pieces) == 2
    opening = db.Region(min(pieces, key=lambda piece: piece.area()))
    assert body.inside(opening).count() == 1
    ties = activ & region(layout, top, edit.PSD) & opening
    assert ties.interacting(region(layout, top, edit.CONT)).is_empty()


def test_pwell_block_over_damping_ring(cases):
    """The damping branch's rppd and cap_cmim lie in the blocked ring's opening, whose substrate holds no tie.
    The pair's ring stays 0.25 + 0.9 um from each npn13G2 and the base decap's ring 0.6 + 0.4 um from its
    cap_cmim."""
    result = substrate_tie.check(cases["pwell_block"], net=pwell_block.NET)
    assert not result.passed
    assert kinds_and_distances(result) == [
        ("npn13G2", pytest.approx(1.15, abs=0.001)),
        ("npn13G2", pytest.approx(1.15, abs=0.001)),
        ("rppd", math.inf),
        ("cap_cmim", pytest.approx(1.0, abs=0.001)),
        ("cap_cmim", math.inf),
    ]
    assert "rppd at (12.15,3.8;22.15,4.3) has no contacted tie" in substrate_tie.report(result)[0]


# wrong: gates across the ring's Activ

def test_edit_gate_over_tie(cases, tmp_path):
    layout, top = read(cases["gate_over_tie"])
    activ = region(layout, top, edit.ACTIV)
    gates = region(layout, top, edit.GATPOLY)
    assert activ.count() == 1
    assert (activ - gates).merged().count() == 2
    assert (gates & region(layout, top, edit.METAL1)).is_empty()
    contacts = region(layout, top, edit.CONT)
    for low, high in gate_over_tie.GAPS:
        assert contacts.interacting(box(layout, -2.1, low, -1.5, high)).is_empty()

    # only the continuous Activ joins the labelled side to the rest
    net_at = metal_nets(layout, top)
    labelled, rest = net_at("Metal1", -1.8, 40.0), net_at("Metal1", -1.8, -1.8)
    assert labelled != rest
    assert net_at("Metal5", -1.05, 41.37) == labelled
    top.shapes(layout.layer(*edit.GATPOLY)).clear()
    gateless = tmp_path / "gateless.gds"
    layout.write(str(gateless))
    result = substrate_tie.check(gateless, net=gate_over_tie.NET)
    assert result.passed and result.worst[2] == pytest.approx(1.5, abs=0.001)


def test_gates_across_ring(cases):
    """Under the gates the Activ is no tie, so only the labelled left side ties minus. The right column's caps
    then lie from x = 40.77 + 1.2 = 41.97 to the left side's inner edge at x = -1.5, 43.47 um."""
    result = substrate_tie.check(cases["gate_over_tie"], net=gate_over_tie.NET)
    assert not result.passed
    assert kinds_and_distances(result) == [
        ("cap_cmim", pytest.approx(1.5, abs=0.001)),
        ("cap_cmim", pytest.approx(1.5, abs=0.001)),
        ("cap_cmim", pytest.approx(43.47, abs=0.001)),
        ("cap_cmim", pytest.approx(43.47, abs=0.001)),
    ]
    assert [device[1].left for device in result.failures] == [pytest.approx(41.97)] * 2


# wrong: a Metal1.slit across the ground

def test_edit_metal1_slit(built, cases):
    text, ring = (0.5, -29.5), (157.6, 0.0)
    layout, top = read(cases["metal1_slit"])
    net_at = metal_nets(layout, top)
    assert net_at("Metal1", *text) != net_at("Metal1", *ring)
    original = metal_nets(*read(built / "gds" / "microstrip_fixture.gds"))
    assert original("Metal1", *text) == original("Metal1", *ring)

    # the text's side of the plane holds no Activ
    metal = region(layout, top, edit.METAL1) - region(layout, top, metal1_slit.METAL1_SLIT)
    side = metal.merged().interacting(box(layout, text[0] - 0.1, text[1] - 0.1, text[0] + 0.1, text[1] + 0.1))
    assert side.count() == 1
    assert (side & region(layout, top, edit.ACTIV)).is_empty()


def test_slit_across_ground(cases):
    """The slit leaves the gnd text on a plane without Activ, so the rppd has no contacted tie on gnd."""
    result = substrate_tie.check(cases["metal1_slit"], net=metal1_slit.NET)
    assert not result.passed
    assert kinds_and_distances(result) == [("rppd", math.inf)]


# wrong: the ground reaches the ring only through TopMetal2 under IND

def test_edit_inductor_path(cases):
    layout, top = read(cases["inductor_path"])
    texts = [(layout.get_info(shape.layer), shape.text.x * layout.dbu, shape.text.y * layout.dbu)
             for index in layout.layer_indexes() for shape in top.shapes(index).each(db.Shapes.STexts)
             if shape.text_string == inductor_path.NET]
    assert [(info.layer, info.datatype, x, y) for info, x, y in texts] == [
        (134, 25, pytest.approx(inductor_path.LABEL[0]), pytest.approx(inductor_path.LABEL[1]))]

    topmetal = region(layout, top, inductor_path.TOPMETAL2)
    marker = region(layout, top, inductor_path.IND)
    assert topmetal.count() == 1
    assert (box(layout, *inductor_path.STRIP) - marker).is_empty()
    pieces = (topmetal - marker).merged()
    assert pieces.count() == 2
    x, y = inductor_path.LABEL
    label = box(layout, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    topvia2 = region(layout, top, inductor_path.TOPVIA2[0])
    assert pieces.interacting(label).interacting(topvia2).is_empty()
    assert pieces.not_interacting(label).interacting(topvia2).count() == 1

    # read through the marker, the text's TopMetal2 reaches the ring's Metal1
    net_at = metal_nets(layout, top)
    assert net_at("TopMetal2", *inductor_path.LABEL) == net_at("Metal1", 21.37, 3.0)


def test_ground_through_inductor(cases):
    """The kit leaves TopMetal2 under IND out of the net, so the sub text reaches no tie."""
    result = substrate_tie.check(cases["inductor_path"], net=inductor_path.NET)
    assert not result.passed
    assert kinds_and_distances(result) == [("rppd", math.inf)]


# valid: a tie rejoined through Metal2 and Via1

def test_edit_via1_bridge(cases):
    layout, top = read(cases["via1_bridge"])
    assert_side_cut(layout, top, via1_bridge.GAPS)

    metal1 = metal_nets(layout, top, metals=["Metal1"])
    assert metal1("Metal1", -1.8, 40.0) != metal1("Metal1", -1.8, -1.8)
    joined = metal_nets(layout, top)
    assert joined("Metal1", -1.8, 40.0) == joined("Metal1", -1.8, -1.8)


def test_via1_bridge(cases):
    """Metal2 and Via1 join the labelled side to the rest of the ring, so every cap keeps its 1.5 um."""
    result = substrate_tie.check(cases["via1_bridge"], net=via1_bridge.NET)
    assert result.passed
    assert kinds_and_distances(result) == [("cap_cmim", pytest.approx(1.5, abs=0.001))] * 4
