from ..drawing import Drawing, snap
from .base import Parameter, Primitive

CONTACT = 0.16
CONTACT_PITCH = 0.36
PSD_MARGIN = 0.25
CONTACT_INSET = 0.1  # Cnt.c asks for 0.07 um of Activ around a contact


class TieRing(Primitive):
    """A closed pSD Activ ring with a continuous row of contacts, tied to gnd on Metal1."""

    kind = "tie_ring"
    parameters = (
        Parameter("width", 7.0, 2.0, 500.0, about="inner opening of the Activ ring, along x"),
        Parameter("height", 7.0, 2.0, 500.0, about="inner opening of the Activ ring, along y"),
        Parameter("ring", 0.6, 0.6, 4.0, about="Activ and Metal1 width of the ring"),
    )
    ports = (("gnd", "inout"),)

    def outline(self):
        """Outer pSD edge, with the opening's lower left corner at the origin."""
        edge = self.ring + PSD_MARGIN
        return (-edge, -edge, self.width + edge, self.height + edge)

    def drawing(self):
        drawn = Drawing(self.name)
        self.draw(drawn, 0.0, 0.0)
        ring = self.ring
        drawn.pin("gnd", "Metal1", (-ring, 0.0, 0.0, min(self.height, 2.0)), "inout")
        return drawn

    def draw(self, drawn, x, y):
        """Draw the ring with its opening's lower left corner at (x, y)."""
        width, height, ring = self.width, self.height, self.ring
        rows = [
            (x - ring, y - ring, x + width + ring, y),
            (x - ring, y + height, x + width + ring, y + height + ring),
        ]
        columns = [
            (x - ring, y, x, y + height),
            (x + width, y, x + width + ring, y + height),
        ]
        sides = rows + columns
        for box in sides:
            drawn.rect("Activ", *box)
            drawn.rect("Metal1", *box)
        for x1, y1, x2, y2 in sides:
            drawn.rect("pSD", x1 - PSD_MARGIN, y1 - PSD_MARGIN, x2 + PSD_MARGIN, y2 + PSD_MARGIN)

        # contacts along the centre line of each side
        for x1, y1, x2, y2 in sides:
            along_x = (x1, y1, x2, y2) in rows
            length = (x2 - x1) if along_x else (y2 - y1)
            # the side rows stop short of the corners, which the top and bottom rows hold
            usable = length - 2 * CONTACT_INSET if along_x else length - 0.2
            count = int((usable - CONTACT) // CONTACT_PITCH) + 1
            start = snap(((x1 if along_x else y1) + (x2 if along_x else y2) - (count - 1) * CONTACT_PITCH - CONTACT) / 2)
            middle = snap(((y1 + y2) if along_x else (x1 + x2)) / 2 - CONTACT / 2)
            for index in range(count):
                low = start + index * CONTACT_PITCH
                if along_x:
                    drawn.rect("Cont", low, middle, low + CONTACT, middle + CONTACT)
                else:
                    drawn.rect("Cont", middle, low, middle + CONTACT, low + CONTACT)
        left, bottom, right, top = self.outline()
        return left + x, bottom + y, right + x, top + y

    def subcircuits(self):
        return f".subckt {self.name} gnd\n* substrate tie only: no device\n.ends {self.name}\n"
