import klayout.db as db

from . import edit

CELL, NET = "cascode", "gnd"
PWELL_BLOCK = (46, 21)
POLYRES = (128, 0)


def damping_ring(cell):
    """The Activ ring whose opening holds the rppd body."""
    body = cell.region(POLYRES)
    rings = []
    for polygon in cell.region(edit.ACTIV).each():
        hull = db.Polygon(list(polygon.each_point_hull()))
        if polygon.holes() and body.inside(db.Region(hull)).count() == body.count():
            rings.append((hull.area(), polygon))
    if not rings:
        raise ValueError(f"no Activ ring round the rppd of {cell.name}")
    return min(rings, key=lambda ring: ring[0])[1]


def build(built, folder):
    """PWell:block drawn exactly over the Activ of the ring round the rppd, leaving the body and the opening."""
    cell = edit.Cell(built, CELL)
    cell.shapes(PWELL_BLOCK).insert(damping_ring(cell))
    return cell.write(folder)
