import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from lavwideband.extract import MIN_RATIO, LineError, Tap, measure
from lavwideband.kit import GRID
from lavwideband.layers import LAYERS, TEXT_DATATYPE
from lavwideband.library import instances
from lavwideband.primitives import Microstrip
from lavwideband.render import render_gds

KINDS = {name: instance.kind for name, instance in instances().items()}
CUT = 0.9


def write(path, shapes, texts=(), name="lines"):
    """A one-cell GDS of boxes in um, by layer name, and of TopMetal2 texts (string, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in shapes.items():
        for box in boxes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    for string, x, y in texts:
        cell.shapes(layout.layer(LAYERS["TopMetal2"][0], TEXT_DATATYPE)).insert(db.DText(string, x, y))
    layout.write(str(path))
    return path


def cuts(x, y, columns=1, rows=1, pitch=CUT + 1.06):
    """A TopVia2 array with its lower left cut at (x, y)."""
    return [(x + column * pitch, y + row * pitch, x + column * pitch + CUT, y + row * pitch + CUT)
            for column in range(columns) for row in range(rows)]


def summary(segments):
    return [(segment.start.kind, segment.start.position, segment.end.kind, segment.end.position, segment.length,
             segment.width) for segment in segments]


# library cells

@pytest.mark.parametrize("cell", [name for name, kind in KINDS.items() if kind == "microstrip"])
def test_microstrip_cells(built, cell):
    strip = instances()[cell]
    segments = measure(built / "gds" / f"{cell}.gds")
    assert summary(segments) == [("end", 0.0, "end", strip.length, strip.length, strip.width)]
    assert [(segment.cell, segment.label, segment.axis) for segment in segments] == [(cell, "p", "x")]


FIXTURES = [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=(
    "miss: its TopMetal2 is 7.7 um along the strip and 20 um across, so the measurer takes y as the long axis "
    "and returns two 10 um segments 7.7 um wide")))
    if name == "microstrip_fixture_wide" else name for name, kind in KINDS.items() if kind == "microstrip_fixture"]


@pytest.mark.parametrize("cell", FIXTURES)
def test_fixture_cells(built, cell):
    """The strip runs on past its end into a TopMetal2 stub over the via stack, whose TopVia2 is a tap."""
    fixture = instances()[cell]
    drawn = fixture.drawing()
    metal = [rect.box for rect in drawn.rects if rect.layer == "TopMetal2"]
    start, end = min(box[0] for box in metal), max(box[2] for box in metal)
    (stack,) = [round(instance.x, 3) for instance in drawn.instances if instance.pcell == "via_stack"]
    assert start == 0.0 and fixture.length < stack < end

    segments = measure(built / "gds" / f"{cell}.gds")
    assert summary(segments) == [
        ("end", start, "via", stack, round(stack - start, 3), fixture.width),
        ("via", stack, "end", end, round(end - stack, 3), fixture.width),
    ]
    assert {(segment.label, segment.axis) for segment in segments} == {("p", "x")}


def test_strip_forty_percent_shorter(built, tmp_path):
    """The layout fault of the group-delay miss: the same strip drawn 40 % shorter must measure so."""
    short = Microstrip.default(length=90.0)
    path = tmp_path / "microstrip.gds"
    render_gds(short.drawing()).write(str(path))

    (full,) = measure(built / "gds" / "microstrip.gds")
    (cut,) = measure(path)
    assert cut.length == short.length
    assert cut.length == pytest.approx(0.6 * full.length, abs=GRID / 2)
    assert cut.width == full.width


# drawn inputs

def test_line_along_y(tmp_path):
    path = write(tmp_path / "y.gds", {"TopMetal2": [(10, -40, 14, 60)]}, texts=[("out", 12, 0)])
    (segment,) = measure(path)
    assert (segment.axis, segment.start, segment.end) == ("y", Tap("end", -40.0), Tap("end", 60.0))
    assert (segment.length, segment.width, segment.label) == (100.0, 4.0, "out")


def test_two_via_taps(tmp_path):
    """A 2 by 2 array and a single cut under one line, the far one drawn first."""
    line = (0, -5, 300, 5)
    path = write(tmp_path / "taps.gds", {"TopMetal2": [line], "TopVia2": cuts(199.55, -0.45) + cuts(48, -1.43, 2, 2)})
    segments = measure(path)
    assert summary(segments) == [
        ("end", 0.0, "via", 49.43, 49.43, 10.0),
        ("via", 49.43, "via", 200.0, 150.57, 10.0),
        ("via", 200.0, "end", 300.0, 100.0, 10.0),
    ]
    assert sum(segment.length for segment in segments) == pytest.approx(line[2] - line[0])


def test_via_centre_off_grid_rounds_up(tmp_path):
    path = write(tmp_path / "half.gds", {"TopMetal2": [(0, -5, 100, 5)], "TopVia2": [(50, -0.45, 50.905, 0.45)]})
    assert measure(path)[0].end == Tap("via", 50.455)


@pytest.mark.parametrize("gap, taps", [(2.0, 1), (2.005, 2)])
def test_group_space(tmp_path, gap, taps):
    """Cuts up to 2 um apart are one group, so one tap."""
    second = 50 + CUT + gap
    path = write(tmp_path / "gap.gds", {"TopMetal2": [(0, -5, 100, 5)],
                                        "TopVia2": [(50, -0.45, 50 + CUT, 0.45), (second, -0.45, second + CUT, 0.45)]})
    assert len(measure(path)) == taps + 1


def test_side_by_side_groups_are_one_tap(tmp_path):
    path = write(tmp_path / "across.gds", {"TopMetal2": [(0, -10, 100, 10)], "TopVia2": cuts(50, -9) + cuts(50, 8)})
    assert [segment.end for segment in measure(path)] == [Tap("via", 50.45), Tap("end", 100.0)]


@pytest.mark.parametrize("length, lines", [(8.0, 1), (7.995, 0)])
def test_pad_ratio(tmp_path, length, lines):
    """A rectangle less than twice as long as it is wide is a pad."""
    assert MIN_RATIO == 2.0
    path = write(tmp_path / "pad.gds", {"TopMetal2": [(0, 0, length, 4)]})
    assert len(measure(path, allow_empty=True)) == lines
    if not lines:
        with pytest.raises(LineError, match="no TopMetal2 line"):
            measure(path)


def test_pads_beside_a_line(tmp_path):
    path = write(tmp_path / "pads.gds", {"TopMetal2": [(0, 0, 100, 4), (0, 10, 1, 11), (20, 10, 25, 15)],
                                         "TopVia2": cuts(22, 12)})
    assert summary(measure(path)) == [("end", 0.0, "end", 100.0, 100.0, 4.0)]


def test_caller_ratio(tmp_path):
    path = write(tmp_path / "ratio.gds", {"TopMetal2": [(0, 0, 20, 4)]})
    assert measure(path, min_ratio=5.0)[0].length == 20.0
    assert measure(path, min_ratio=5.005, allow_empty=True) == []
    with pytest.raises(ValueError, match="min_ratio"):
        measure(path, min_ratio=1.0)


@pytest.mark.parametrize("first, second", [((0, 0, 100, 4), (0, 20, 4, 120)), ((0, 20, 4, 120), (0, 0, 100, 4))])
def test_lines_in_order(tmp_path, first, second):
    """Lines come by their lower left corner whichever was drawn first."""
    path = write(tmp_path / "two.gds", {"TopMetal2": [first, second]}, texts=[("b", 2, 60), ("a", 50, 2)])
    assert [(segment.label, segment.axis, segment.box) for segment in measure(path)] == [
        ("a", "x", (0.0, 0.0, 100.0, 4.0)), ("b", "y", (0.0, 20.0, 4.0, 120.0))]


def test_flattened(tmp_path):
    """A line in a child cell placed turned by 90 degrees, with its via in a grandchild."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, child, via = (layout.create_cell(name) for name in ("top", "strip", "via"))
    child.shapes(layout.layer(*LAYERS["TopMetal2"])).insert(db.DBox(0, -2, 80, 2))
    via.shapes(layout.layer(*LAYERS["TopVia2"])).insert(db.DBox(-0.45, -0.45, 0.45, 0.45))
    child.insert(db.DCellInstArray(via.cell_index(), db.DTrans(db.DVector(30, 0))))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(100, 10))))
    path = tmp_path / "flat.gds"
    layout.write(str(path))

    segments = measure(path)
    assert [segment.axis for segment in segments] == ["y", "y"]
    assert summary(segments) == [("end", 10.0, "via", 40.0, 30.0, 4.0), ("via", 40.0, "end", 90.0, 50.0, 4.0)]


# refused inputs

@pytest.mark.parametrize("boxes, bounds", [
    ([(0, 0, 100, 4), (96, 0, 100, 50)], "(0,0;100,50)"),
    ([(0, 0, 100, 4), (48, 4, 52, 40)], "(0,0;100,40)"),
    ([(0, 0, 100, 4), (100, -8, 120, 12)], "(0,-8;120,12)"),
], ids=["bend", "tee", "pad_joined"])
def test_not_a_rectangle(tmp_path, boxes, bounds):
    path = write(tmp_path / "bend.gds", {"TopMetal2": boxes}, name="bend_cell")
    with pytest.raises(LineError, match="not a rectangle") as refused:
        measure(path, allow_empty=True)
    assert "bend_cell" in str(refused.value) and bounds in str(refused.value)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure(tmp_path / "absent.gds", allow_empty=True)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03this is no stream file")
    with pytest.raises(LineError, match="not readable"):
        measure(path, allow_empty=True)


def test_empty_layout(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(LineError, match="0 top cells"):
        measure(path, allow_empty=True)


def test_empty_cell(tmp_path):
    path = write(tmp_path / "empty_cell.gds", {})
    with pytest.raises(LineError, match="no TopMetal2"):
        measure(path)
    assert measure(path, allow_empty=True) == []


def test_no_topmetal2(tmp_path):
    path = write(tmp_path / "low.gds", {"Metal1": [(0, 0, 100, 4)], "TopMetal1": [(0, 0, 100, 4)],
                                        "TopVia2": cuts(10, 1)}, texts=[("p", 1, 1)])
    with pytest.raises(LineError, match="holds no TopMetal2$"):
        measure(path)
    assert measure(path, allow_empty=True) == []


def test_top_cell_choice(tmp_path):
    layout = db.Layout()
    for name, y in (("first", 0), ("second", 20)):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["TopMetal2"])).insert(db.DBox(0, y, 50, y + 4))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    with pytest.raises(LineError, match="2 top cells"):
        measure(path)
    with pytest.raises(LineError, match="no top cell third"):
        measure(path, "third")
    assert measure(path, "second")[0].box == (0.0, 20.0, 50.0, 24.0)


def test_cut_partly_off_line(tmp_path):
    path = write(tmp_path / "edge.gds", {"TopMetal2": [(0, -2, 100, 2)], "TopVia2": [(50, 1.5, 50.9, 2.4)]})
    with pytest.raises(LineError, match="partly outside"):
        measure(path)


@pytest.mark.parametrize("shapes", [
    {"TopMetal2": [(0, 0, 100.002, 4)]},
    {"TopMetal2": [(0, 0, 100, 4)], "TopVia2": [(50.001, 1, 50.901, 1.9)]},
], ids=["line", "cut"])
def test_off_grid(tmp_path, shapes):
    with pytest.raises(LineError, match="off the 5 nm grid"):
        measure(write(tmp_path / "grid.gds", shapes))


def test_two_labels_on_one_line(tmp_path):
    path = write(tmp_path / "labels.gds", {"TopMetal2": [(0, 0, 100, 4)]}, texts=[("in", 1, 2), ("out", 99, 2)])
    with pytest.raises(LineError, match="labels in out"):
        measure(path)


def test_label_off_the_line(tmp_path):
    path = write(tmp_path / "off.gds", {"TopMetal2": [(0, 0, 100, 4), (0, 10, 1, 11)]}, texts=[("pad", 0.5, 10.5)])
    assert measure(path)[0].label == ""


# command line

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "lavwideband.extract", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_line(built):
    printed = run(built / "gds" / "microstrip_fixture.gds", "microstrip_fixture")
    assert printed.returncode == 0, printed.stderr
    assert [line.split() for line in printed.stdout.splitlines()] == [
        ["line", "from", "to", "length", "width"],
        ["p", "end", "0.000", "via", "151.700", "151.700", "4.000"],
        ["p", "via", "151.700", "end", "152.700", "1.000", "4.000"],
    ]


def test_command_line_refusals(tmp_path):
    missing = run(tmp_path / "absent.gds")
    assert missing.returncode == 1 and "no GDS file" in missing.stderr and not missing.stdout
    bend = run(write(tmp_path / "bend.gds", {"TopMetal2": [(0, 0, 100, 4), (96, 0, 100, 50)]}))
    assert bend.returncode == 1 and "not a rectangle" in bend.stderr
    assert run().returncode == 2
