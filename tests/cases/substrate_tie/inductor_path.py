from . import edit

CELL, NET = "termination_out", "sub"
IND = (27, 0)
TOPMETAL2, TOPMETAL2_TEXT = (134, 0), (134, 25)

# via stack on a Metal1 tab left of the ring, Metal1 to TopMetal2
TAB = (-25.0, 2.0, -21.37, 5.0)
CENTRE = (-23.5, 3.5)
CUTS = (((19, 0), 0.19), ((29, 0), 0.19), ((49, 0), 0.19), ((66, 0), 0.19))
PADS = ((10, 0), (30, 0), (50, 0), (67, 0), (126, 0))
PAD = 2.0
TOPVIA1, TOPVIA2 = ((125, 0), 0.42), ((133, 0), 0.9)
TOP_PAD = (-25.0, 2.0, -22.0, 5.0)

# TopMetal2 strip under the inductor marker, out to the island that holds the text
STRIP = (-40.0, 2.5, -25.0, 4.5)
MARKER = (-40.0, 1.5, -25.0, 5.5)
ISLAND = (-46.0, 0.5, -40.0, 6.5)
LABEL = (-43.0, 3.5)


def square(side, x, y):
    return (x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def build(built, folder):
    """The sub text moved off the ring's Metal1 onto a TopMetal2 island, which reaches a via stack on the ring only
    through a TopMetal2 strip covered by IND."""
    cell = edit.Cell(built, CELL)
    for text in cell.texts(NET):
        text.delete()

    x, y = CENTRE
    cell.add(edit.METAL1, *TAB)
    for spec, side in CUTS:
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                cell.add(spec, *square(side, x + dx, y + dy))
    for spec in PADS:
        cell.add(spec, *square(PAD, x, y))
    for spec, side in (TOPVIA1, TOPVIA2):
        cell.add(spec, *square(side, x, y))
    cell.add(TOPMETAL2, *TOP_PAD)

    cell.add(TOPMETAL2, *STRIP)
    cell.add(IND, *MARKER)
    cell.add(TOPMETAL2, *ISLAND)
    cell.text(TOPMETAL2_TEXT, NET, *LABEL)
    return cell.write(folder)
