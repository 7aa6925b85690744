#!/usr/bin/env python3
"""The kit's space rules beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), measured without shielding.

The kit's KLayout deck measures each of these rules from a metal layer to its own wide part, with KLayout's default
shielding. Where both lines are wider than the rule's width, each wide part lies on its own polygon, which shields
it, and the deck finds no violation however near the lines are. Here the measurement looks through the layer's own
shapes.
"""
import argparse
import os
import sys

try:
    import klayout.db as db
except ImportError:
    print("wide_space: ERROR klayout.db cannot be imported by %s" % sys.executable)
    sys.exit(2)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_rule import CheckError, load as _load, verdict  # noqa: E402

# name, GDS layer, a line wider than (um), parallel run more than (um), least space (um); the values of the kit's
# rule table (sg13g2_tech_default.json), which tests/test_wide_space.py compares with the installed kit
RULES = (
    ("M1.e", 8, 0.30, 1.0, 0.22),
    ("M1.f", 8, 10.0, 10.0, 0.60),
) + tuple(
    ("M%d.%s" % (level, letter), layer, wider, run, space)
    for level, layer in ((2, 10), (3, 30), (4, 50), (5, 67))
    for letter, wider, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))
) + (
    ("TM2.bR", 134, 5.0, 50.0, 5.0),
)


class Violation:
    def __init__(self, rule, space, box):
        self.rule = rule
        self.space = space
        self.box = box

    def __repr__(self):
        return "Violation(%s, %.3f, %s)" % (self.rule[0], self.space, self.box)


class Result:
    def __init__(self, cell, judged, violations):
        self.cell = cell
        self.judged = judged
        self.violations = violations
        self.passed = not violations

    @property
    def worst(self):
        """The violation with the least space, or None."""
        return min(self.violations, key=lambda violation: violation.space) if self.violations else None


def _units(value, dbu):
    units = value / dbu
    if abs(units - round(units)) > 1e-6:
        raise CheckError("%g um is not a whole number of database units of %g um" % (value, dbu))
    return int(round(units))


def check(path, cell=None, rules=RULES):
    """Every pair of facing edges nearer than a rule's space, where one edge is a wide line's and the two run side
    by side for more than the rule's run."""
    layout, top = _load(path, cell)
    dbu = layout.dbu
    violations, judged = [], []
    for rule in rules:
        name, number, wider, run, space = rule
        index = layout.find_layer(number, 0)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index)).merged()
        if metal.is_empty():
            continue
        judged.append(name)
        # opening by half the width keeps the parts wider than it; a part exactly that wide vanishes
        half = _units(wider / 2, dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, _units(space, dbu), False, db.Metrics.Euclidian, None,
                                       _units(run, dbu) + 1, None, False)
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            if (box.left, box.bottom, box.right, box.top) in seen:
                continue
            seen.add((box.left, box.bottom, box.right, box.top))
            violations.append(Violation(rule, round(pair.distance() * dbu, 6), box.to_dtype(dbu)))
    violations.sort(key=lambda violation: (violation.rule[0], violation.box.left, violation.box.bottom))
    return Result(top.name, judged, violations)


def report(result):
    lines = []
    for violation in result.violations:
        name, _, wider, run, space = violation.rule
        centre = violation.box.center()
        lines.append("violation: %s space %.3f um at (%.3f, %.3f) beside a line wider than %g um over more than "
                     "%g um, limit %g um" % (name, violation.space, centre.x, centre.y, wider, run, space))
    if result.passed:
        judged = ", ".join(result.judged) if result.judged else "none, no metal of theirs"
        lines.append("wide_space: PASS cell %s, rules judged: %s" % (result.cell, judged))
    else:
        worst = result.worst
        lines.append("wide_space: FAIL cell %s, %d violation(s), worst %s %.3f um against %g um"
                     % (result.cell, len(result.violations), worst.rule[0], worst.space, worst.rule[4]))
    return lines


def main(argv=None, settings=None):
    """Judge each GDS named; the status is the worst of theirs (2 when any could not be judged)."""
    if settings is None:
        parser = argparse.ArgumentParser(prog="wide_space")
        parser.add_argument("gds", nargs="+")
        parser.add_argument("--cell")
        settings = vars(parser.parse_args(argv))
    paths = settings["gds"].split() if isinstance(settings["gds"], str) else settings["gds"]
    if not paths:
        print("wide_space: ERROR no GDS named")
        return 2
    cell = settings.get("cell") or None
    return max(verdict("wide_space", lambda: check(path, cell), report) for path in paths)


if __name__ == "__main__":
    # klayout -zz -r passes its -rd values as globals and leaves no arguments; -rd gds may name several files
    if len(sys.argv) <= 1 and "gds" in globals():
        sys.exit(main(settings={"gds": gds, "cell": globals().get("cell")}))
    sys.exit(main())
