from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
CONTACT_SPACE = 0.07  # Activ and Metal1 kept round a contact next to a cut


class Cell:
    """A built library cell read from its GDS and flattened, so that a cut reaches the shapes of its PCells too."""

    def __init__(self, built, name):
        path = Path(built) / "gds" / f"{name}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"no built cell {path}")
        self.name = name
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.cell(name)
        if self.top is None:
            raise ValueError(f"no cell {name} in {path}")
        self.top.flatten(-1, True)

    def box(self, left, bottom, right, top):
        return db.DBox(left, bottom, right, top).to_itype(self.layout.dbu)

    def shapes(self, spec):
        return self.top.shapes(self.layout.layer(*spec))

    def region(self, spec):
        return db.Region(self.shapes(spec)).merged()

    def add(self, spec, *box):
        self.shapes(spec).insert(self.box(*box))

    def cut(self, spec, *box):
        kept = self.region(spec) - db.Region(self.box(*box))
        shapes = self.shapes(spec)
        shapes.clear()
        shapes.insert(kept)

    def cut_contacts(self, *box):
        near = db.Region(self.box(*box)).sized(round(CONTACT_SPACE / self.layout.dbu))
        kept = db.Region(self.shapes(CONT)).not_interacting(near)
        shapes = self.shapes(CONT)
        shapes.clear()
        shapes.insert(kept)

    def cut_side(self, column, gaps):
        """Activ, Metal1 and Cont cut across a vertical side of a tie ring at each gap (low, high)."""
        for low, high in gaps:
            cut = (column[0] - 0.1, low, column[1] + 0.1, high)
            self.cut(ACTIV, *cut)
            self.cut(METAL1, *cut)
            self.cut_contacts(*cut)

    def texts(self, string):
        found = []
        for index in self.layout.layer_indexes():
            for shape in self.top.shapes(index).each(db.Shapes.STexts):
                if shape.text_string == string:
                    found.append(shape)
        return found

    def text(self, spec, string, x, y):
        self.shapes(spec).insert(db.DText(string, x, y))

    def write(self, folder):
        path = Path(folder) / f"{self.name}.gds"
        self.layout.write(str(path))
        return path
