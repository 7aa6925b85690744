"""The kit's rppd resistor as its model card and PCell describe it, lengths in um."""
import math

from .kit import GRID

# sheet resistance of each cornerRES section, ohm per square
SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}

# res_rppd: the subcircuit widens the body by 6 nm and the model's xw by 6 nm more; each head adds rzspec / w
WIDTH_DELTA = 0.012
HEAD = 35.0  # ohm um

# PCell: one row of contacts across each head, and the current ratings ipspec and ikspec
CONTACT_SIZE, CONTACT_SPACE, POLY_OVER_CONTACT = 0.16, 0.18, 0.07
PER_WIDTH = 1.2  # mA per um
PER_CONTACT = 0.3  # mA per contact of one head

MIN_WIDTH = MIN_LENGTH = 0.5


def contacts(width):
    """Contacts across one head, counted as the PCell's current rating counts them."""
    count = math.floor((width - 2 * POLY_OVER_CONTACT + CONTACT_SPACE + 1e-9) / (CONTACT_SIZE + CONTACT_SPACE))
    return max(1, count)


def rating(width):
    """Largest DC current in mA, the lesser of the width and the head-contact ratings."""
    return min(PER_WIDTH * width, PER_CONTACT * contacts(width))


def width_for(current):
    """Least width on the 10 nm grid (the body is centred on its heads) whose rating carries current mA."""
    step = 2 * GRID
    width = max(MIN_WIDTH, math.ceil(current / PER_WIDTH / step - 1e-9) * step)
    while rating(width) < current:
        width = round(width + step, 6)
    return round(width, 6)


def resistance(width, length, corner="typ"):
    return SHEET[corner] * length / (width + WIDTH_DELTA) + 2 * HEAD / width


def length_for(ohms, width, corner="typ"):
    """Body length on the 5 nm grid closest to ohms at the given width; None when the heads alone exceed it."""
    body = ohms - 2 * HEAD / width
    if body <= 0:
        return None
    return round(round(body * (width + WIDTH_DELTA) / SHEET[corner] / GRID) * GRID, 6)


def reach_width(ohms, corner="typ"):
    """Least width on the 10 nm grid at which ohms is reached with a body of at least the kit's minimum length."""
    step = 2 * GRID
    width = max(MIN_WIDTH, math.ceil(2 * HEAD / ohms / step) * step)
    while (length_for(ohms, width, corner) or 0.0) < MIN_LENGTH:
        width = round(width + step, 6)
    return round(width, 6)


def size(ohms, current):
    """Width and body length of a straight rppd of ohms at typ that carries current mA within its rating."""
    width = max(width_for(current), reach_width(ohms))
    return width, length_for(ohms, width)
