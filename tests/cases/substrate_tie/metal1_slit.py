from . import edit

CELL, NET = "microstrip_fixture", "gnd"
METAL1_SLIT = (8, 24)
SLIT = (74.0, -30.0, 76.0, 30.0)  # the ground plane's full height, halfway along the line


def build(built, folder):
    """A Metal1.slit across the whole ground plane, between the gnd text at its left end and the tie ring beyond
    its right end."""
    cell = edit.Cell(built, CELL)
    cell.add(METAL1_SLIT, *SLIT)
    return cell.write(folder)
