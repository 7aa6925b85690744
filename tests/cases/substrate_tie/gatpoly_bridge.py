from . import edit

CELL, NET = "decap_30p", "minus"
COLUMN = (-2.1, -1.5)  # left side of the tie ring, which holds the via stack to minus
GAPS = ((59.5, 60.5), (82.0, 83.0))
POLY = (-3.5, 58.6, -3.1, 61.4)
CONTACTS = ((-3.38, 58.72, -3.22, 58.88), (-3.38, 61.12, -3.22, 61.28))
STUBS = ((-3.6, 58.5, -1.8, 59.1), (-3.6, 60.9, -1.8, 61.5))


def build(built, folder):
    """The ring's left side cut on Activ, Metal1 and Cont above and below the via stack, and the lower cut bridged
    by a field GatPoly wire outside the ring with a contact at each end."""
    cell = edit.Cell(built, CELL)
    cell.cut_side(COLUMN, GAPS)

    cell.add(edit.GATPOLY, *POLY)
    for contact in CONTACTS:
        cell.add(edit.CONT, *contact)
    for stub in STUBS:
        cell.add(edit.METAL1, *stub)
    return cell.write(folder)
