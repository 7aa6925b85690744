from . import edit

CELL, NET = "decap_10p", "minus"
COLUMN = (-2.1, -1.5)  # left side of the tie ring, which holds the via stack to minus
GAPS = ((0.0, 1.0), (81.74, 82.74))
GATE_LENGTH = 0.4
ENDCAP = 0.3  # GatPoly beyond the Activ on either side


def gates():
    middles = [(low + high) / 2 for low, high in GAPS]
    return [(COLUMN[0] - ENDCAP, middle - GATE_LENGTH / 2, COLUMN[1] + ENDCAP, middle + GATE_LENGTH / 2)
            for middle in middles]


def build(built, folder):
    """The ring's left side cut on Metal1 and Cont near both corners, its Activ left whole, and a GatPoly gate across
    the Activ in each cut."""
    cell = edit.Cell(built, CELL)
    for low, high in GAPS:
        cut = (COLUMN[0] - 0.1, low, COLUMN[1] + 0.1, high)
        cell.cut(edit.METAL1, *cut)
        cell.cut_contacts(*cut)
    for gate in gates():
        cell.add(edit.GATPOLY, *gate)
    return cell.write(folder)
