from . import edit

CELL, NET = "decap_10p", "minus"
COLUMN = (-2.1, -1.5)  # left side of the tie ring, which holds the via stack to minus
GAPS = ((0.0, 1.0), (81.74, 82.74))
BRIDGE = (-2.1, -0.8, -1.5, 1.8)
VIAS = ((-1.895, -0.6, -1.705, -0.41), (-1.895, 1.41, -1.705, 1.6))


def build(built, folder):
    """The ring's left side cut on Activ, Metal1 and Cont near both corners, and the lower cut bridged on Metal2
    with a Via1 on either side."""
    cell = edit.Cell(built, CELL)
    cell.cut_side(COLUMN, GAPS)
    cell.add(edit.METAL2, *BRIDGE)
    for via in VIAS:
        cell.add(edit.VIA1, *via)
    return cell.write(folder)
