import importlib.util
import math

import klayout.db as db
import pytest
from conftest import ROOT, metal_nets

from lavwideband import inductance, stack
from lavwideband.inductance import InductanceError
from lavwideband.layers import LAYERS
from lavwideband.library import instances
from lavwideband.linemodel import C0, ETA0, MU0
from lavwideband.primitives import Cascode
from lavwideband.primitives.cascode import TONGUE_SPACE, corner_spreading, mutual

PARTS = {
    "shared": ["rail", "stub", "via", "coupling"],
    "decap": ["column", "run", "plate", "return", "coupling"],
    "branch": ["strip", "resistor", "rise", "lead", "plate", "return", "coupling"],
}
PH = 1e12
CASCODES = [name for name, instance in instances().items() if instance.kind == "cascode"]


def test_heights_above_metal1():
    """Bottom of each metal over the top of Metal1: 0.42 um of Metal1 inside 0.92 um of ox1, then 1.03 um per level."""
    found = inductance.conductors()
    assert found["Metal2"].bottom == pytest.approx(0.92 - 0.42)
    assert found["Metal5"].bottom == pytest.approx(0.50 + 3 * 1.03)
    assert found["TopMetal1"].bottom == pytest.approx(3.59 + 1.34)
    assert found["TopMetal2"].bottom == pytest.approx(9.73)
    assert found["TopMetal2"].bottom == pytest.approx(stack.read().height)
    assert (found["Metal5"].thickness, found["TopMetal1"].thickness) == (0.49, 2.0)


def test_heights_follow_the_file(tmp_path):
    text = stack.default_file().read_text()
    thicker = text.replace("DIELECTRIC ox5	            {THICKNESS=1.34 ", "DIELECTRIC ox5	            {THICKNESS=2.34 ")
    assert thicker != text
    path = tmp_path / "case.itf"
    path.write_text(thicker)
    assert inductance.conductor("TopMetal1", path).bottom == pytest.approx(5.93)
    assert inductance.conductor("Metal5", path).bottom == pytest.approx(3.59)


def test_missing_file_and_layer(tmp_path):
    with pytest.raises(stack.StackError, match="no such ITF file"):
        inductance.conductors(tmp_path / "none.itf")
    path = tmp_path / "case.itf"
    path.write_text(stack.default_file().read_text().replace("CONDUCTOR TopMetal1", "CONDUCTOR TopMetalX"))
    with pytest.raises(stack.StackError, match="no CONDUCTOR TopMetal1"):
        inductance.conductor("TopMetal1", path)


def test_run_by_hand():
    """10 um wide, 4 um over the plane, thin: Hammerstad's wide-strip form Z0 = eta0 / (u + 1.393 + 0.667 ln(u + 1.444))
    with u = 2.5 gives 78.4 ohm in air, so L' = Z0 / c = 0.261 pH/um."""
    u = 2.5
    by_hand = ETA0 / (u + 1.393 + 0.667 * math.log(u + 1.444)) / C0 * 1e-6 * PH
    assert by_hand == pytest.approx(0.261, rel=0.005)
    assert inductance.strip(1.0, 10.0, 0.0, 4.0) * PH == pytest.approx(by_hand, rel=0.02)
    assert inductance.strip(100.0, 10.0, 0.0, 4.0) * PH == pytest.approx(100 * by_hand, rel=0.02)
    assert inductance.strip(1.0, 10.0, 2.0, 4.0) < inductance.strip(1.0, 10.0, 0.0, 4.0)


def test_column_by_hand():
    """Metal1 to TopMetal1 (4.93 um) through a 2 um square column: the GMD is 0.2235 * 4 = 0.894 um, and Rosa's
    (mu0 l / 2 pi) (ln(2 l / g) - 1 + g / l) gives 2e-7 * 4.93e-6 * (2.400 - 1 + 0.181) = 1.56 pH."""
    length, gmd = 4.93, 0.894
    by_hand = 2e-7 * length * 1e-6 * (math.log(2 * length / gmd) - 1 + gmd / length) * PH
    assert by_hand == pytest.approx(1.56, rel=0.01)
    assert inductance.bar(length, 2.0, 2.0) * PH == pytest.approx(by_hand, rel=0.03)


def filament_average(length, width, thickness, cells=16):
    """The bar's partial self-inductance as the mean mutual inductance of cells x cells filaments, each cell's own
    term taken at the GMD of a square, 0.447 of its side."""
    dx, dy = width / cells, thickness / cells
    centres = [((i + 0.5) * dx, (j + 0.5) * dy) for i in range(cells) for j in range(cells)]
    total = 0.0
    for x1, y1 in centres:
        for x2, y2 in centres:
            distance = math.hypot(x1 - x2, y1 - y2) or 0.447 * dx
            total += inductance.filaments(length, distance)
    return total / len(centres) ** 2


@pytest.mark.parametrize("length, width, thickness, low", [(4.93, 2.1, 2.1, 0.03), (3.59, 2.1, 2.1, 0.03), (4.93, 2.1, 6.0, 0.06)])
def test_column_against_filaments(length, width, thickness, low):
    """The GMD form is exact only for a bar much longer than wide; it reads up to 6 % low for the base column, which
    is 6 um deep and 4.93 um tall. The columns' mutual inductance, left out of the loop, outweighs that."""
    closed, summed = inductance.bar(length, width, thickness) * PH, filament_average(length, width, thickness) * PH
    assert summed * (1 - low) <= closed <= summed


def test_plate_by_hand():
    """A square plate from its edge to its centre over a return 0.85 um below: mu0 * 0.85 um / 2 = 0.534 pH."""
    assert inductance.plate(12.885, 25.77, 0.85) * PH == pytest.approx(MU0 * 0.85e-6 / 2 * PH, rel=1e-9)
    assert inductance.plate(12.885, 25.77, 0.85) * PH == pytest.approx(0.534, rel=0.005)


def test_spreading_by_hand():
    """From a 6 um entry out to the centre of the 25.77 um decap, 0.85 um over Metal5:
    4e-7 * 0.85e-6 * ln(12.885 / 3) = 0.494 pH, within 10 % of the full-width plate's 0.534 pH."""
    spread = inductance.spreading(6.0, 12.885, 0.85) * PH
    assert spread == pytest.approx(0.494, rel=0.005)
    assert spread == pytest.approx(inductance.plate(12.885, 25.77, 0.85) * PH, rel=0.1)


def test_rail_by_hand():
    """The default pair's CB base rail, 7.5 um of Metal1 0.24 um wide and 0.42 um thick: the GMD is 0.2235 * 0.66 =
    0.1475 um, Rosa's formula gives 2e-7 * 7.5e-6 * (ln(101.7) - 1 + 0.020) = 5.46 pH, and a rail fed from its end
    with the base current spread evenly along it counts a third, 1.82 pH."""
    gmd = 0.2235 * 0.66
    by_hand = 2e-7 * 7.5e-6 * (math.log(2 * 7.5 / gmd) - 1 + gmd / 7.5) / 3 * PH
    assert by_hand == pytest.approx(1.82, rel=0.005)
    parts = {part.name: part.henry * PH for part in Cascode.default().loops()["shared"].parts}
    assert parts["rail"] == pytest.approx(by_hand, rel=0.03)


def test_coupling_by_hand():
    """The run (TopMetal1, centre 5.93 um over Metal1) over the branch strip (Metal2, centre 0.745 um), 2.99 um apart
    across for 5 um: 1e-7 * ln((6.675^2 + 2.99^2) / (5.185^2 + 2.99^2)) * 5e-6 = 1e-7 * 0.4010 * 5e-6 = 0.2005 pH."""
    by_hand = 1e-7 * math.log((6.675 ** 2 + 2.99 ** 2) / (5.185 ** 2 + 2.99 ** 2)) * 5e-6 * PH
    assert by_hand == pytest.approx(0.2005, rel=0.002)
    assert mutual(5.0, 5.93, 0.745, 2.99) * PH == pytest.approx(by_hand, rel=1e-6)
    loops = Cascode.default().loops()
    parts = {key: {part.name: part.henry * PH for part in loop.parts} for key, loop in loops.items()}
    assert parts["shared"]["coupling"] == pytest.approx(by_hand, rel=0.01)
    assert parts["decap"]["coupling"] == parts["branch"]["coupling"] == -parts["shared"]["coupling"]


def test_mutual_falls_with_distance_and_refuses_garble():
    assert mutual(5.0, 5.93, 0.745, 0.0) > mutual(5.0, 5.93, 0.745, 2.99) > mutual(5.0, 5.93, 0.745, 10.0) > 0
    with pytest.raises(InductanceError):
        mutual(5.0, 5.93, 0.745, -1.0)
    with pytest.raises(InductanceError):
        mutual(0.0, 5.93, 0.745, 1.0)


def test_corner_spreading_by_hand():
    """The decap fed along 8 um of its lower edge from its corner, 14.84 um from the entry's middle to the centre of
    the 25.77 um plate, 0.85 um over Metal5: twice 4e-7 * 0.85e-6 * ln(14.84 / 4) = 0.892 pH."""
    by_hand = 2 * 4e-7 * 0.85e-6 * math.log(14.84 / 4) * PH
    assert corner_spreading(8.0, 14.84, 0.85) * PH == pytest.approx(by_hand, rel=1e-6)
    parts = {part.name: part.henry * PH for part in Cascode.default().loops()["decap"].parts}
    assert parts["plate"] == pytest.approx(by_hand, rel=0.005)
    assert parts["plate"] > inductance.plate(25.77 / 2, 25.77, 0.85) * PH


@pytest.mark.parametrize("cell", CASCODES)
def test_library_loops_in_three_parts(cell):
    loops = instances()[cell].loops()
    assert list(loops) == list(PARTS)
    for key, loop in loops.items():
        assert [part.name for part in loop.parts] == PARTS[key]
        assert all(part.henry > 0 for part in loop.parts if part.name != "coupling"), loop.table()
        assert loop.henry > 0
    coupling = {key: loop.parts[-1].henry for key, loop in loops.items()}
    assert coupling["shared"] > 0 and coupling["decap"] == coupling["branch"] == -coupling["shared"]


def test_default_loops_from_their_geometry():
    """The default cascode, from its plan: the stub 0.725 um, the pad 2.1 by 0.72 um, the decap's rise 2.1 by 5.42 um
    from Metal2, its run 6.65 um to the MIM edge, its return 2.1 um square; the branch strip 8.95 um to the middle of
    the 10 um rppd, 2.56 um down through it, its rise and return 9.96 by 2.1 um, and its lead 5.88 um to the cap."""
    loops = Cascode.default().loops()
    parts = {key: {part.name: part.henry * PH for part in loop.parts} for key, loop in loops.items()}
    expected = {
        ("shared", "stub"): inductance.bar(0.725, 0.72, 0.42),
        ("shared", "via"): inductance.bar(0.5, 2.1, 0.72),
        ("decap", "column"): inductance.bar(4.43, 2.1, 5.42),
        ("decap", "run"): inductance.strip(6.65, 5.42, 2.0, 4.93),
        ("decap", "return"): inductance.bar(3.59, 2.1, 2.1),
        ("branch", "strip"): inductance.strip(8.95, 2.0, 0.49, 0.5),
        ("branch", "resistor"): inductance.bar(2.56, 10.0, 0.5),
        ("branch", "rise"): inductance.bar(4.93, 9.96, 2.1),
        ("branch", "lead"): inductance.strip(5.88, 2.1, 2.0, 4.93),
        ("branch", "return"): inductance.bar(3.59, 9.96, 2.1),
    }
    for (key, name), henry in expected.items():
        assert parts[key][name] == pytest.approx(henry * PH, rel=2e-3), (key, name)


def moved_plan(cascode, key, dx):
    plan = cascode.plan()
    shifted = {name: tuple(value + (dx if index % 2 == 0 else 0.0) for index, value in enumerate(box))
               if isinstance(box, tuple) else box for name, box in plan[key].items()}
    return dict(plan, **{key: shifted})


def test_decap_moved_out_changes_its_own_part_only():
    """A decap 40 um further out lengthens its run: its own part grows by about 40 um of run, the shared part
    by the longer side-by-side coupling only, and the branch is left alone."""
    near, far = Cascode.default(), Cascode.default()
    plan = moved_plan(near, "decap", 40.0)
    plan["run"] = (plan["run"][0], plan["run"][1], plan["run"][2] + 40.0, plan["run"][3])
    far.plan = lambda: plan
    before, after = near.loops(), far.loops()
    run_width = plan["run"][3] - plan["run"][1]
    added = (after["decap"].henry - before["decap"].henry) * PH
    assert added == pytest.approx(40 * inductance.strip(1.0, run_width, 2.0, 4.93) * PH
                                  - (after["shared"].henry - before["shared"].henry) * PH, rel=0.02)
    assert after["branch"].henry - before["branch"].henry == pytest.approx(
        -(after["shared"].henry - before["shared"].henry), rel=1e-6, abs=0)


def test_damping_moved_out_changes_the_branch_only():
    near, far = Cascode.default(), Cascode.default()
    plan = moved_plan(near, "damping", 20.0)
    far.plan = lambda: plan
    before, after = near.loops(), far.loops()
    assert after["decap"].henry == pytest.approx(before["decap"].henry, rel=1e-9, abs=0)
    assert after["shared"].henry == pytest.approx(before["shared"].henry, rel=1e-9, abs=0)
    assert after["branch"].picohenry > before["branch"].picohenry + 1.0


def loop_table():
    spec = importlib.util.spec_from_file_location("loop_table", ROOT / "scripts" / "loop_table.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


@pytest.mark.parametrize("key", list(PARTS))
def test_loop_tables_list_every_cascode(key):
    lines = loop_table().table(key).splitlines()
    assert [cell.strip() for cell in lines[0].strip("|").split("|")][1:-1] == PARTS[key]
    rows = lines[2:]
    assert [row.split("`")[1] for row in rows] == CASCODES
    for row, name in zip(rows, CASCODES):
        loop = instances()[name].loops()[key]
        cells = [cell.strip() for cell in row.strip("|").split("|")][1:]
        assert cells == [f"{part.henry * PH:.2f} pH" for part in loop.parts] + [f"{loop.picohenry:.2f} pH"]


def test_loop_summary_lists_every_cascode():
    rows = loop_table().summary().splitlines()[2:]
    assert [row.split("`")[1] for row in rows] == CASCODES
    for row, name in zip(rows, CASCODES):
        loops = instances()[name].loops()
        assert row.endswith(" | ".join(f"{loops[key].picohenry:.2f} pH" for key in PARTS) + " |")


def cell_nets(built, cell, metals):
    """Net ids by probe point of a built cell when only the named metals and the vias among them connect."""
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{cell}.gds"))
    net_at = metal_nets(layout, layout.top_cell(), metals)

    def found(name, x, y):
        net = net_at(name, x, y)
        assert net is not None, f"no {name} at {x:g}, {y:g} in {cell}"
        return net

    return found


@pytest.mark.parametrize("cell", CASCODES)
def test_branch_returns_through_its_own_column(built, cell):
    """The damping cap's Metal5 reaches the decap's Metal5 only through the Metal1 ring: over the metals from
    Metal2 up the two plates are apart, and with Metal1 they are one ground. Each plate reaches Metal1 at its own
    return column."""
    plan = instances()[cell].plan()
    decap, damping = plan["decap"]["mim"], plan["damping"]["mim"]
    middle = [((box[0] + box[2]) / 2, (box[1] + box[3]) / 2) for box in (decap, damping)]
    above = cell_nets(built, cell, ["Metal2", "Metal3", "Metal4", "Metal5"])
    assert above("Metal5", *middle[0]) != above("Metal5", *middle[1])
    whole = cell_nets(built, cell, ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
    assert whole("Metal5", *middle[0]) == whole("Metal5", *middle[1])
    for key in ("decap", "damping"):
        column = plan[key]["column" if key == "decap" else "return"]
        centre = ((column[0] + column[2]) / 2, (column[1] + column[3]) / 2)
        assert whole("Metal1", *centre) == whole("Metal5", *middle[0])


@pytest.mark.parametrize("cell", CASCODES)
def test_branch_strip_over_ground(built, cell):
    """The branch strip's estimate is a strip over Metal1: inside the pair's ring the ground is drawn under it up to
    the pad, past the ring it runs over the rings and the rppd's own strap."""
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{cell}.gds"))
    top = layout.top_cell()
    metal1 = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged()
    plan = instances()[cell].plan()
    pad, strip = plan["pad"], plan["strip"]
    under = db.Region(db.DBox(pad[0], strip[1], plan["pair"][2], pad[1] - TONGUE_SPACE).to_itype(layout.dbu))
    assert (under - metal1).is_empty()


@pytest.mark.parametrize("call", [
    lambda: inductance.spreading(6.0, 3.0, 0.85),
    lambda: inductance.bar(0.0, 2.0, 2.0),
    lambda: inductance.bar(4.93, -2.0, 2.0),
    lambda: inductance.strip(1.0, 10.0, -1.0, 4.0),
    lambda: inductance.strip(1.0, 10.0, 2.0, 0.0),
    lambda: inductance.plate(1.0, "10u", 0.85),
    lambda: inductance.plate(1.0, 10.0, math.nan),
])
def test_garbled_sizes(call):
    with pytest.raises(InductanceError):
        call()


def test_stability_doc_quotes_the_loop_table():
    """doc/stability.rst gives each library cascode's three parts as python3 scripts/loop_table.py prints them."""
    text = (ROOT / "doc" / "stability.rst").read_text()
    for name in CASCODES:
        loops = instances()[name].loops()
        wanted = "".join(f"     - {loops[key].picohenry:.2f} pH\n" for key in PARTS)
        assert f"   * - ``{name}``\n{wanted}" in text, name
