import importlib.util
import json
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, run_klayout
from lavwideband.layers import gds_layer
from lavwideband.kit import klayout_path
from lavwideband.library import instances

spec = importlib.util.spec_from_file_location("wide_space", ROOT / "rules" / "wide_space.py")
wide_space = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wide_space)

RULES = {rule[0]: rule for rule in wide_space.RULES}
STEP = 0.005  # the project's grid


def layout(boxes, dbu=0.001, name="TOP"):
    """A one-cell layout of (layer, x1, y1, x2, y2) boxes in um."""
    found = db.Layout()
    found.dbu = dbu
    top = found.create_cell(name)
    for layer, *box in boxes:
        top.shapes(found.layer(layer, 0)).insert(db.DBox(*box))
    return found


def write(found, folder, name="case.gds"):
    path = folder / name
    found.write(str(path))
    return path


def pair(rule, wide=None, narrow=None, space=None, run=None, x=0.0):
    """A wide line along x under a narrower line that runs beside it for run um, space apart."""
    _, layer, wider, limit, least = RULES[rule]
    wide = wider + STEP if wide is None else wide
    narrow = min(wider, 1.0) if narrow is None else narrow
    space = least - STEP if space is None else space
    run = limit + STEP if run is None else run
    length = run + 4.0
    return [(layer, x, 0.0, x + length, wide),
            (layer, x + 2.0, wide + space, x + 2.0 + run, wide + space + narrow)]


def found(folder, boxes, **settings):
    return wide_space.check(write(layout(boxes), folder), **settings)


def test_rule_values_are_the_kits():
    """Each rule's width, run and space as the installed kit's rule table gives them, on the metal the name says."""
    table = json.loads((klayout_path() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())
    values = table["drc_rules"]
    for name, layer, wider, run, space in wide_space.RULES:
        key = {"M1": "M1", "TM2": "TM2"}.get(name.split(".")[0], "Mn") + "_" + name.split(".")[1]
        assert (values[key + "_w"], values[key + "_cr"], values[key]) == (wider, run, space), name
        metal = "TopMetal2" if name.startswith("TM2") else "Metal" + name[1]
        assert gds_layer(metal) == (layer, 0), name
    assert sorted(RULES) == sorted(["M1.e", "M1.f", "TM2.bR"] + [f"M{n}.{k}" for n in range(2, 6) for k in "ef"])


@pytest.mark.parametrize("rule", sorted(RULES))
def test_space_under_the_limit_fails(tmp_path, rule):
    """One grid step under the space, beside a line one step wider than the rule's width, over one step more than
    its run: one violation, whose space is the drawn gap."""
    result = found(tmp_path, pair(rule))
    assert not result.passed
    assert [violation.rule[0] for violation in result.violations] == [rule]
    assert result.violations[0].space == pytest.approx(RULES[rule][4] - STEP, abs=1e-6)


@pytest.mark.parametrize("rule", sorted(RULES))
def test_space_at_the_limit_passes(tmp_path, rule):
    result = found(tmp_path, pair(rule, space=RULES[rule][4]))
    assert result.passed, wide_space.report(result)
    assert rule in result.judged


@pytest.mark.parametrize("rule", sorted(RULES))
def test_run_of_exactly_the_limit_passes(tmp_path, rule):
    """The rule asks for a run of more than its length."""
    result = found(tmp_path, pair(rule, run=RULES[rule][3]))
    assert result.passed, wide_space.report(result)


@pytest.mark.parametrize("rule", sorted(RULES))
def test_lines_exactly_that_wide_pass(tmp_path, rule):
    """The rule asks for a line wider than its width."""
    wider = RULES[rule][2]
    result = found(tmp_path, pair(rule, wide=wider, narrow=wider))
    assert result.passed, wide_space.report(result)


@pytest.mark.parametrize("rule", sorted(RULES))
def test_both_lines_wide_fail(tmp_path, rule):
    """Both lines one step wider than the rule's width: the case that the kit's deck does not see."""
    wider = RULES[rule][2]
    result = found(tmp_path, pair(rule, narrow=wider + STEP))
    assert [violation.rule[0] for violation in result.violations] == [rule]
    assert result.violations[0].space == pytest.approx(RULES[rule][4] - STEP, abs=1e-6)


def test_narrow_lines_keep_their_own_space(tmp_path):
    """Two lines 0.39 um wide at Metal2's plain space (M2.b, 0.21 um) over a long run are no concern of these rules."""
    result = found(tmp_path, pair("M2.e", wide=0.39, narrow=0.39, space=0.21, run=20.0))
    assert result.passed, wide_space.report(result)


def test_notch_of_one_polygon_fails(tmp_path):
    """A U of Metal2 whose wide arm faces its narrow arm across 0.22 um for 3 um: a notch, not a space between two
    polygons, which the rule also holds."""
    boxes = [(10, 0.0, 0.0, 1.0, 3.0), (10, 1.22, 0.0, 1.52, 3.0), (10, 0.0, -0.5, 1.52, 0.0)]
    result = found(tmp_path, boxes)
    assert [violation.rule[0] for violation in result.violations] == ["M2.e"]
    assert result.violations[0].space == pytest.approx(0.22, abs=1e-6)


def test_line_of_a_wide_polygon_kept_apart_by_its_narrow_part(tmp_path):
    """A polygon wide at one end and 0.3 um wide where it passes another line: the narrow part may keep the plain
    space (M2.b), since no line there is wider than 0.39 um."""
    boxes = [(10, 0.0, 0.0, 5.0, 0.3), (10, 5.0, 0.0, 7.0, 2.0), (10, 0.5, 0.51, 4.0, 0.81)]
    result = found(tmp_path, boxes)
    assert result.passed, wide_space.report(result)


@pytest.mark.parametrize("order", ["nearer first", "nearer last"])
def test_worst_is_least_space(tmp_path, order):
    near = pair("M2.e", space=0.225)
    far = pair("M2.e", space=0.235, x=40.0)
    if order == "nearer last":
        near = pair("M2.e", space=0.225, x=40.0)
        far = pair("M2.e", space=0.235)
    result = found(tmp_path, near + far)
    assert len(result.violations) == 2
    assert result.worst.space == pytest.approx(0.225, abs=1e-6)
    assert "worst M2.e 0.225 um" in wide_space.report(result)[-1]


def test_each_pair_is_reported_once(tmp_path):
    """Both lines wide: the two measurements of one gap are one violation."""
    result = found(tmp_path, pair("M3.e", narrow=1.0))
    assert len(result.violations) == 1


def test_no_metal_passes_with_nothing_judged(tmp_path):
    result = found(tmp_path, [(1, 0.0, 0.0, 1.0, 1.0)])
    assert result.passed and result.judged == []
    assert "rules judged: none" in wide_space.report(result)[-1]


def test_missing_file_fails(tmp_path, capsys):
    assert wide_space.main([str(tmp_path / "absent.gds")]) == 2
    assert "wide_space: ERROR no such file" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream")
    assert wide_space.main([str(path)]) == 2
    assert "wide_space: ERROR cannot read" in capsys.readouterr().out


def test_two_top_cells_fail_without_a_choice(tmp_path, capsys):
    found_layout = layout(pair("M2.e"))
    found_layout.create_cell("OTHER")
    path = write(found_layout, tmp_path)
    assert wide_space.main([str(path)]) == 2
    assert "2 top cells" in capsys.readouterr().out
    assert wide_space.main([str(path), "--cell", "TOP"]) == 1
    assert wide_space.main([str(path), "--cell", "NONE"]) == 2


def test_database_unit_off_the_rule_grid_fails(tmp_path, capsys):
    """Half of 0.39 um is no whole number of 0.01 um units, so the wide part cannot be found exactly."""
    path = write(layout([(10, 0.0, 0.0, 5.0, 1.0)], dbu=0.01), tmp_path)
    assert wide_space.main([str(path)]) == 2
    assert "not a whole number of database units" in capsys.readouterr().out


@pytest.mark.parametrize("cases, status", [(["fails"], 1), (["passes"], 0), (["passes", "fails"], 1)])
def test_runs_in_klayout(tmp_path, cases, status):
    """As make rules runs it: klayout -zz -r with the GDS files as -rd gds, apart by spaces."""
    paths = []
    for case in cases:
        space = RULES["M1.e"][4] - (STEP if case == "fails" else 0.0)
        paths.append(str(write(layout(pair("M1.e", space=space)), tmp_path, f"{case}.gds")))
    result = run_klayout(ROOT / "rules" / "wide_space.py", gds=" ".join(paths))
    assert result.returncode == status, result.stdout + result.stderr
    assert result.stdout.count("wide_space: PASS") == cases.count("passes"), result.stdout
    assert result.stdout.count("wide_space: FAIL") == cases.count("fails"), result.stdout


@pytest.mark.parametrize("names, status", [
    (["fails", "passes"], 1), (["passes", "fails"], 1), (["passes", "passes"], 0),
    (["fails", "absent"], 2), (["absent", "fails"], 2), (["passes", "absent"], 2),
])
def test_several_files_take_the_worst_status(tmp_path, capsys, names, status):
    """make rules names every built GDS in one run: one failing file fails it, and one that cannot be read makes it
    an error, in either order."""
    files = {"fails": write(layout(pair("M2.e")), tmp_path, "fails.gds"),
             "passes": write(layout(pair("M2.e", space=0.24)), tmp_path, "passes.gds"),
             "absent": tmp_path / "absent.gds"}
    assert wide_space.main([str(files[name]) for name in names]) == status
    assert len(capsys.readouterr().out.splitlines()) >= len(names)


def test_empty_list_of_files_fails(capsys):
    assert wide_space.main(settings={"gds": "  "}) == 2
    assert "no GDS named" in capsys.readouterr().out


@pytest.mark.parametrize("cell", list(instances()))
def test_rule_passes_on_primitive(built, cell):
    result = wide_space.check(built / "gds" / f"{cell}.gds")
    assert result.passed, wide_space.report(result)


def test_wide_neighbours_by_hand(built):
    """The gaps beside wide lines that sit at their limits: the cascode's ground tongue under the CB base pad (0.72 um
    tall) at M1.e, and the Metal2 over a base rail under the PCell's emitter Metal2 (1.555 um tall) at Mn.e."""
    def gap(cell, layer, x, below, above):
        """Height of the gap that a vertical cut at x meets between below and above."""
        found_layout = db.Layout()
        found_layout.read(str(built / "gds" / f"{cell}.gds"))
        metal = db.Region(found_layout.top_cell().begin_shapes_rec(found_layout.find_layer(layer, 0))).merged()
        cut = db.Region(db.DBox(x, below, x + 0.001, above).to_itype(found_layout.dbu))
        gaps = [polygon.bbox().height() * found_layout.dbu for polygon in (cut - metal).each()]
        assert len(gaps) == 1, gaps
        return gaps[0]

    assert gap("cascode", 8, 8.2, 5.3, 5.7) == pytest.approx(0.22, abs=1e-6)
    assert gap("cascode", 10, 2.775, -1.1, -0.7) == pytest.approx(0.24, abs=1e-6)
    assert gap("bias_reference", 10, 38.465, 8.4, 8.8) == pytest.approx(0.24, abs=1e-6)
    assert gap("bias_reference", 10, 51.615, 8.4, 8.8) == pytest.approx(0.24, abs=1e-6)


@pytest.mark.parametrize("narrow, items", [(0.39, 1), (0.395, 0)])
def test_kit_deck_misses_two_wide_lines(tmp_path, narrow, items):
    """Why the rule is ours: the kit's run_drc.py (its metaln table) finds M2.e beside a line just 0.39 um wide, and
    nothing where both lines are 0.395 um wide; this rule fails both."""
    path = write(layout(pair("M2.e", narrow=narrow)), tmp_path)
    deck = klayout_path() / "tech" / "drc" / "run_drc.py"
    run = subprocess.run([sys.executable, str(deck), f"--path={path}", f"--run_dir={tmp_path / 'drc'}",
                          "--table=metaln", "--no_density"], capture_output=True, text=True, timeout=300)
    reports = list((tmp_path / "drc").glob("*.lyrdb"))
    assert len(reports) == 1, run.stdout[-2000:] + run.stderr[-2000:]
    assert reports[0].read_text().count("<category>'M2.e'</category>") == items
    assert run.returncode == (1 if items else 0), run.stdout[-2000:]
    assert not wide_space.check(path).passed
