import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from .kit import GRID
from .layers import LAYERS, TEXT_DATATYPE

# a rectangle less than twice as long as it is wide is a pad (a pin box or a via landing), not a line
MIN_RATIO = 2.0
# cuts under two different TopMetal2 shapes are at least 3 um apart (TM2.b space and TV2.d enclosure on both sides),
# so grouping cuts up to 2 um apart keeps an array at the kit's 1.06 um TopVia2 space whole and never joins two lines
GROUP_SPACE = 2.0


class LineError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Tap:
    kind: str
    position: float


@dataclasses.dataclass(frozen=True)
class Segment:
    cell: str
    label: str
    axis: str
    box: tuple
    start: Tap
    end: Tap
    length: float
    width: float

    @property
    def line(self):
        return self.label or "at {:g},{:g}".format(*self.box[:2])


def um(steps):
    return round(steps * GRID, 3)


class Grid:
    """Database units to whole 5 nm steps; a coordinate off the grid is refused."""

    def __init__(self, cell, dbu):
        self.cell, self.dbu = cell, dbu

    def steps(self, value, what):
        exact = value * self.dbu / GRID
        if abs(exact - round(exact)) > 1e-6:
            raise LineError(f"{self.cell}: {what} has a coordinate of {value * self.dbu:g} um, "
                            f"off the {GRID * 1000:g} nm grid")
        return round(exact)

    def box(self, box, what):
        return tuple(self.steps(value, what) for value in (box.left, box.bottom, box.right, box.top))


def top_cell(layout, path, name):
    tops = [cell.name for cell in layout.top_cells()]
    if name is None:
        if len(tops) != 1:
            raise LineError(f"{path}: {len(tops)} top cells ({' '.join(tops) or 'none'}), name the one to measure")
        name = tops[0]
    if name not in tops:
        raise LineError(f"{path}: no top cell {name} (top cells: {' '.join(tops) or 'none'})")
    return layout.cell(name)


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region(), db.Texts()
    return db.Region(cell.begin_shapes_rec(index)), db.Texts(cell.begin_shapes_rec(index))


def via_taps(grid, cuts, line, axis):
    """Positions of the TopVia2 groups under one line, each the centre of its cuts' bounding box."""
    under = cuts.inside(line)
    stray = cuts.overlapping(line) - under
    if not stray.is_empty():
        raise LineError(f"{grid.cell}: a TopVia2 cut in {stray.bbox().to_dtype(grid.dbu)} um lies partly outside "
                        "its TopMetal2 line")

    half = round(GROUP_SPACE / 2 / grid.dbu)
    positions = set()
    for group in under.sized(half).merged().each():
        x1, y1, x2, y2 = grid.box(under.interacting(db.Region(group)).bbox(), "a TopVia2 cut")
        low, high = (x1, x2) if axis == "x" else (y1, y2)
        # an array centre can fall half-way between grid points; it is rounded up
        positions.add((low + high + 1) // 2)
    return positions


def line_segments(grid, box, cuts, texts, min_ratio):
    """The segments of one merged TopMetal2 rectangle, or none when it is a pad."""
    x1, y1, x2, y2 = grid.box(box, "TopMetal2")
    axis = "x" if x2 - x1 > y2 - y1 else "y"
    start, end = (x1, x2) if axis == "x" else (y1, y2)
    width = y2 - y1 if axis == "x" else x2 - x1
    if end - start < min_ratio * width:
        return []

    labels = {text.string for text in texts.each() if box.contains(text.position())}
    if len(labels) > 1:
        raise LineError(f"{grid.cell}: the TopMetal2 line in {box.to_dtype(grid.dbu)} um carries the labels "
                        f"{' '.join(sorted(labels))}")
    label = labels.pop() if labels else ""

    taps = [("end", start)] + [("via", position) for position in sorted(via_taps(grid, cuts, db.Region(box), axis))]
    taps.append(("end", end))
    outline = (um(x1), um(y1), um(x2), um(y2))
    return [Segment(grid.cell, label, axis, outline, Tap(low[0], um(low[1])), Tap(high[0], um(high[1])),
                    um(high[1] - low[1]), um(width))
            for low, high in zip(taps, taps[1:])]


def measure(gds, cell=None, min_ratio=MIN_RATIO, allow_empty=False):
    """Every TopMetal2 line segment of a top cell between its taps, lines ordered by their lower left corner."""
    if min_ratio <= 1:
        raise ValueError(f"min_ratio must be above 1, not {min_ratio!r}, or a square would have no direction")
    path = Path(gds)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LineError(f"{path}: not readable as a layout ({error})") from None
    top = top_cell(layout, path, cell)
    grid = Grid(top.name, layout.dbu)

    # flattened shapes
    metal, _ = flat(layout, top, LAYERS["TopMetal2"])
    cuts, _ = flat(layout, top, LAYERS["TopVia2"])
    _, texts = flat(layout, top, (LAYERS["TopMetal2"][0], TEXT_DATATYPE))
    if metal.is_empty() and not allow_empty:
        raise LineError(f"{path}: cell {top.name} holds no TopMetal2")

    segments = []
    for polygon in sorted(metal.merged().each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom)):
        if not polygon.is_box():
            raise LineError(f"{top.name}: the TopMetal2 polygon in {polygon.bbox().to_dtype(layout.dbu)} um is not "
                            "a rectangle, so no length can be measured along it")
        segments += line_segments(grid, polygon.bbox(), cuts, texts, min_ratio)
    if not segments and not allow_empty:
        raise LineError(f"{path}: cell {top.name} holds no TopMetal2 line, only pads shorter than "
                        f"{min_ratio:g} times their width")
    return segments


def table(segments):
    rows = [("line", "from", "to", "length", "width")]
    for segment in segments:
        start, end = (f"{tap.kind} {tap.position:.3f}" for tap in (segment.start, segment.end))
        rows.append((segment.line, start, end, f"{segment.length:.3f}", f"{segment.width:.3f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() for row in rows) + "\n"


def main(arguments):
    if not 1 <= len(arguments) <= 2:
        print("usage: python3 -m lavwideband.extract GDS [CELL]", file=sys.stderr)
        return 2
    try:
        segments = measure(*arguments)
    except (OSError, LineError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(table(segments))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
