"""What the project's rules share: one cell of a readable GDS (or an error that says why not), and the exit status
of a run."""
import os

import klayout.db as db


class CheckError(Exception):
    pass


def load(path, cell):
    """(layout, top cell) of the GDS at path; the named cell, or else its only top cell."""
    path = str(path)
    if not os.path.exists(path):
        raise CheckError("no such file %s" % path)
    if not os.path.isfile(path):
        raise CheckError("%s is not a file" % path)
    if not os.access(path, os.R_OK):
        raise CheckError("cannot read %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError("cannot read %s (%s)" % (path, str(error).splitlines()[0]))

    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise CheckError("no cell %s in %s" % (cell, path))
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise CheckError("no cell in %s" % path)
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CheckError("%d top cells in %s (%s), choose one with --cell" % (len(tops), path, names))
    return layout, tops[0]


def verdict(name, judge, report):
    """Run judge(), print report(result) and return 0 when it passed and 1 when it failed, or print the error and
    return 2 when it could not judge."""
    try:
        result = judge()
    except (CheckError, RuntimeError) as error:
        print("%s: ERROR %s" % (name, error))
        return 2
    for line in report(result):
        print(line)
    return 0 if result.passed else 1
