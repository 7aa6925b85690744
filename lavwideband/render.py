import klayout.db as db

from .kit import KIT, PCELL_LIBRARY
from .layers import gds_layer

DBU = 0.001


def nm(value):
    return int(round(value / DBU))


def pcell_value(value):
    """The kit's PCells take lengths as strings with units; a float gives a broken cell."""
    if isinstance(value, float):
        return f"{value:g}u"
    return value


def render(drawing, layout):
    library = db.Library.library_by_name(PCELL_LIBRARY)
    if drawing.instances and library is None:
        raise RuntimeError(f"the {PCELL_LIBRARY} PCell library is not loaded; run in klayout -zz with KLAYOUT_PATH set to the kit's libs.tech/klayout")
    cell = layout.create_cell(drawing.name)
    for rect in drawing.rects:
        x1, y1, x2, y2 = rect.box
        cell.shapes(layout.layer(*gds_layer(rect.layer))).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    for instance in drawing.instances:
        params = {key: pcell_value(value) for key, value in instance.params.items()}
        child = layout.create_cell(instance.pcell, PCELL_LIBRARY, params)
        if child is None:
            raise RuntimeError(f"{drawing.name}: the kit has no PCell {instance.pcell} taking {params}")
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans(nm(instance.x), nm(instance.y))))
    for label in drawing.labels:
        cell.shapes(layout.layer(*gds_layer(label.layer))).insert(db.Text(label.text, db.Trans(nm(label.x), nm(label.y))))
    return cell


def render_gds(drawing):
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = KIT.replace("ihp-", "")
    render(drawing, layout)
    return layout
