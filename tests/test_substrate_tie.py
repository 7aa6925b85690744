import importlib.util
import math
import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "rules" / "substrate_tie.py"

spec = importlib.util.spec_from_file_location("substrate_tie", SCRIPT)
substrate_tie = importlib.util.module_from_spec(spec)
spec.loader.exec_module(substrate_tie)

KINDS = ("npn13G2", "rppd", "cap_cmim")


class Chip:
    def __init__(self, name="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, datatype=0, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))

    def text(self, string, x, y, layer=8, datatype=25, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(layer, datatype)).insert(db.DText(string, x, y))

    def tie(self, left, bottom, right, top, net="gnd", contact=True, nwell=False, cell=None):
        self.box(1, left, bottom, right, top, cell=cell)
        self.box(14, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1, cell=cell)
        x, y = (left + right) / 2, (bottom + top) / 2
        if contact:
            self.box(6, x - 0.08, y - 0.08, x + 0.08, y + 0.08, cell=cell)
        self.box(8, left, bottom, right, top, cell=cell)
        if net:
            self.text(net, x, y, cell=cell)
        if nwell:
            self.box(31, left - 1, bottom - 1, right + 1, top + 1, cell=cell)

    def device(self, kind, left, bottom, width=2.0, height=2.0):
        right, top = left + width, bottom + height
        if kind == "npn13G2":
            # uncontacted pSD Activ ring 0.2 um outside TRANS, as the kit PCell draws it
            self.box(26, left, bottom, right, top)
            self.box(33, left + 0.9, bottom + 0.5, right - 0.9, top - 0.5)
            self.box(14, left - 0.9, bottom - 0.9, right + 0.9, top + 0.9)
            outer, inner = 0.7, 0.2
            for ring in ((left - outer, bottom - outer, left - inner, top + outer),
                         (right + inner, bottom - outer, right + outer, top + outer),
                         (left - outer, bottom - outer, right + outer, bottom - inner),
                         (left - outer, top + inner, right + outer, top + outer)):
                self.box(1, *ring)
        elif kind == "rppd":
            self.box(5, left, bottom, right, top)
            self.box(128, left, bottom + 0.4, right, top - 0.4)
            self.box(14, left, bottom, right, top)
        else:
            self.box(67, left - 0.6, bottom - 0.6, right + 0.6, top + 0.6)
            self.box(36, left, bottom, right, top)
            self.box(125, left + 0.5, bottom + 0.5, right - 0.5, top - 0.5)
            self.box(126, left, bottom, right, top)

    def write(self, directory, name="chip.gds"):
        path = directory / name
        self.layout.write(str(path))
        return str(path)


def near_and_far(tie_setup):
    # npn 5 um from the tie under test and 55 um from a good gnd tie
    chip = Chip()
    tie_setup(chip)
    chip.tie(-52, 0, -50, 2)
    chip.device("npn13G2", 5, 0)
    return chip


# distance limit

@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("gap, passed", [(19.9, True), (20.0, True), (20.1, False)])
def test_limit(tmp_path, kind, gap, passed):
    chip = Chip()
    chip.tie(-2, 0, 0, 2)
    chip.device(kind, gap, 0)
    result = substrate_tie.check(chip.write(tmp_path))
    assert len(result.devices) == 1
    assert result.worst[0] == kind
    assert result.worst[2] == pytest.approx(gap, abs=1e-6)
    assert result.passed is passed


def test_diagonal_distance(tmp_path):
    chip = Chip()
    chip.tie(-2, -2, 0, 0)
    chip.device("rppd", 12, 16 - 0.4)
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == pytest.approx(20.0, abs=1e-3)


def test_touching_and_overlap_are_zero(tmp_path):
    chip = Chip()
    chip.tie(-2, 0, 0, 2)
    chip.device("cap_cmim", 0, 0)
    chip.tie(20, 20, 24, 24)
    chip.device("cap_cmim", 21, 21)
    result = substrate_tie.check(chip.write(tmp_path))
    assert [device[2] for device in result.devices] == [0.0, 0.0]
    assert result.passed


def test_guard_ring_hole(tmp_path):
    chip = Chip()
    ring = db.Region(db.Box(-30000, -30000, 30000, 30000)) - db.Region(db.Box(-10000, -10000, 10000, 10000))
    chip.top.shapes(chip.layout.layer(1, 0)).insert(ring)
    chip.box(14, -30.1, -30.1, 30.1, 30.1)
    chip.box(6, -20.08, -0.08, -19.92, 0.08)
    chip.box(8, -21, -1, -19, 1)
    chip.text("gnd", -20, 0)
    chip.device("npn13G2", -1, -1)
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == pytest.approx(9.0)


# ties that must not count

def test_uncontacted_tie(tmp_path):
    chip = near_and_far(lambda chip: chip.tie(-2, 0, 0, 2, contact=False))
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == pytest.approx(55.0)
    assert not result.passed


def test_tie_on_other_net(tmp_path):
    chip = near_and_far(lambda chip: chip.tie(-2, 0, 0, 2, net="vdd"))
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == pytest.approx(55.0)


def test_tie_inside_nwell(tmp_path):
    chip = near_and_far(lambda chip: chip.tie(-2, 0, 0, 2, nwell=True))
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == pytest.approx(55.0)


def test_tie_without_psd(tmp_path):
    def setup(chip):
        chip.tie(-2, 0, 0, 2)
        chip.top.shapes(chip.layout.layer(14, 0)).clear()
    chip = near_and_far(setup)
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == pytest.approx(55.0)


def test_npn_ring_alone(tmp_path):
    chip = Chip()
    chip.box(8, -1, -1, 3, 3)
    chip.text("gnd", -0.5, -0.5)
    chip.device("npn13G2", 0, 0)
    result = substrate_tie.check(chip.write(tmp_path))
    assert math.isinf(result.worst[2])
    assert not result.passed
    assert "no contacted tie" in substrate_tie.report(result)[0]


def test_contacted_tie_inside_trans(tmp_path):
    chip = near_and_far(lambda chip: None)
    chip.tie(5.5, 0.2, 6.5, 0.4)
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == pytest.approx(55.0)


def test_tie_through_mim_plate(tmp_path):
    chip = Chip()
    chip.tie(-2, 0, 0, 2, net=None)
    for number in (19, 10, 29, 30, 49, 50, 66):
        chip.box(number, -1.5, 0.5, -0.5, 1.5)
    chip.box(67, -2, 0, 10, 4)
    chip.device("cap_cmim", 6, 1)
    chip.text("gnd", 7, 2, layer=126, datatype=25)
    result = substrate_tie.check(chip.write(tmp_path))
    assert math.isinf(result.worst[2])


def test_tie_through_metal_resistor(tmp_path):
    chip = Chip()
    chip.tie(-2, 0, 0, 2, net=None)
    chip.box(8, -2, 0, 10, 2)
    chip.box(8, 3, 0, 4, 2, datatype=29)
    chip.text("gnd", 8, 1)
    chip.device("rppd", 5, 5)
    result = substrate_tie.check(chip.write(tmp_path))
    assert math.isinf(result.worst[2])


def test_tie_under_diode(tmp_path):
    def setup(chip):
        chip.tie(-2, 0, 0, 2)
        chip.box(99, -2.1, -0.1, 0.1, 2.1, datatype=31)
    chip = near_and_far(setup)
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == pytest.approx(55.0)


def strip_tied_at_far_end(left):
    """A pSD Activ strip from x = left to 0, contacted and labelled gnd over its first 2 um only."""
    chip = Chip()
    chip.box(1, left, 0, 0, 2)
    chip.box(14, left - 0.1, -0.1, 0.1, 2.1)
    chip.box(6, left + 0.92, 0.92, left + 1.08, 1.08)
    chip.box(8, left, 0, left + 2, 2)
    chip.text("gnd", left + 1, 1)
    return chip


@pytest.mark.parametrize("gate, distance", [(False, 5.0), (True, 35.4)])
def test_gate_across_tie(tmp_path, gate, distance):
    """A pSD Activ strip from x = -52 to 0, contacted and labelled at its far end only. A gate at x = -30.4 to -30
    leaves the contacted part ending 35.4 um from the npn13G2."""
    chip = strip_tied_at_far_end(-52)
    if gate:
        chip.box(5, -30.4, -0.3, -30, 2.3)
    chip.device("npn13G2", 5, 0)
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == pytest.approx(distance)


@pytest.mark.parametrize("block, distance", [(False, 5.0), (True, math.inf)])
def test_contact_under_pwell_block(tmp_path, block, distance):
    """A pSD Activ strip contacted and labelled only at its far end, which lies under PWell:block."""
    chip = strip_tied_at_far_end(-30)
    if block:
        chip.box(46, -31, -1, -27, 3, datatype=21)
    chip.device("npn13G2", 5, 0)
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == pytest.approx(distance)


@pytest.mark.parametrize("layer, left, distance", [
    ((46, 21), 3.0, math.inf),
    ((46, 21), -3.0, 5.0),
    ((31, 0), 3.0, 5.0),
], ids=["block_round_device", "block_round_both", "nwell_round_device"])
def test_ring_round_device(tmp_path, layer, left, distance):
    """A PWell:block ring round the npn13G2 alone leaves its substrate without the tie. Round the tie as well, or
    drawn on NWell, it leaves the tie 5 um away."""
    chip = Chip()
    chip.tie(-2, 0, 0, 2)
    chip.device("npn13G2", 5, 0)
    ring = db.Region(db.DBox(left - 0.5, -1.5, 9, 3.5).to_itype(0.001)) - db.Region(
        db.DBox(left, -1, 8.5, 3).to_itype(0.001))
    chip.top.shapes(chip.layout.layer(*layer)).insert(ring)
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == pytest.approx(distance)


STACK = (19, 10, 29, 30, 49, 50, 66, 67, 125, 126, 133, 134)


def strip_to_label(chip, number):
    """An unlabelled tie with a via stack up to metal number, and a strip of that metal out to a gnd text at
    x = 9. An rppd body lies 4.4 um above the tie."""
    chip.tie(-2, 0, 0, 2, net=None)
    for layer in STACK[:STACK.index(number) + 1] if number in STACK else ():
        chip.box(layer, -1.5, 0.5, -0.5, 1.5)
    chip.box(number, -1.5, 0.5, 10, 1.5)
    chip.text("gnd", 9, 1, layer=number, datatype=25)
    chip.device("rppd", -2, 6)


@pytest.mark.parametrize("slit", [False, True])
@pytest.mark.parametrize("number", [8, 10, 30, 50, 67, 126, 134])
def test_slit_cuts_metal(tmp_path, number, slit):
    chip = Chip()
    strip_to_label(chip, number)
    if slit:
        chip.box(number, 4, 0.5, 5, 1.5, datatype=24)
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == (math.inf if slit else pytest.approx(4.4))


@pytest.mark.parametrize("number, cut", [(67, False), (126, True), (134, True)])
def test_inductor_cuts_top_metals(tmp_path, number, cut):
    chip = Chip()
    strip_to_label(chip, number)
    chip.box(27, 3, -1, 6, 3)
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == (math.inf if cut else pytest.approx(4.4))


def test_gnd_label_in_subcell_only(tmp_path):
    chip = Chip()
    child = chip.layout.create_cell("CHILD")
    chip.tie(-2, 0, 0, 2, cell=child)
    chip.top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    chip.device("npn13G2", 5, 0)
    with pytest.raises(substrate_tie.CheckError, match="no text gnd"):
        substrate_tie.check(chip.write(tmp_path))


# ties that count

@pytest.mark.parametrize("via, passed", [(True, True), (False, False)])
def test_tie_through_via1_metal2(tmp_path, via, passed):
    chip = Chip()
    chip.tie(-2, 0, 0, 2, net=None)
    if via:
        chip.box(19, -1.1, 0.9, -0.9, 1.1)
    chip.box(10, -2, 0, 10, 2)
    chip.text("gnd", 8, 1, layer=10, datatype=25)
    chip.device("rppd", 5, 0)
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.passed is passed
    assert result.worst[2] == (pytest.approx(5.0) if via else math.inf)


@pytest.mark.parametrize("marker", [None, (128, 0), (24, 0)])
def test_tie_through_gatpoly(tmp_path, marker):
    """A field GatPoly wire, contacted at each end, from the tie's Metal1 to a labelled Metal1 pad. A resistor
    marker across the wire splits it, because a poly resistor must not join its two heads."""
    chip = Chip()
    chip.tie(-2, 0, 0, 2, net=None)
    chip.box(8, -1.5, 2, -0.9, 3.5)
    chip.box(5, -1.5, 3, 10, 3.4)
    chip.box(6, -1.38, 3.12, -1.22, 3.28)
    chip.box(6, 9.62, 3.12, 9.78, 3.28)
    chip.box(8, 9.4, 2.9, 10.4, 3.6)
    chip.text("gnd", 9.9, 3.25)
    if marker:
        chip.box(marker[0], 3, 2.9, 6, 3.5, datatype=marker[1])
    chip.device("npn13G2", 5, 0)
    result = substrate_tie.check(chip.write(tmp_path))
    npn = [device for device in result.devices if device[0] == "npn13G2"]
    assert npn[0][2] == (pytest.approx(5.0) if marker is None else math.inf)
    assert result.passed is (marker is None)


def test_tie_through_full_stack(tmp_path):
    chip = Chip()
    chip.tie(-2, 0, 0, 2, net=None)
    for number in (19, 10, 29, 30, 49, 50, 66, 67, 125, 126, 133, 134):
        chip.box(number, -1.5, 0.5, -0.5, 1.5)
    chip.text("gnd", -1, 1, layer=134, datatype=2)
    chip.device("npn13G2", 5, 0)
    assert substrate_tie.check(chip.write(tmp_path)).passed


def test_tie_in_subcell_label_in_top(tmp_path):
    chip = Chip()
    child = chip.layout.create_cell("CHILD")
    chip.tie(-2, 0, 0, 2, net=None, cell=child)
    chip.top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(-10000, 0))))
    chip.box(8, -12, 0, -10, 2)
    chip.text("gnd", -11, 1)
    chip.device("npn13G2", 5, 0)
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == pytest.approx(15.0)


def test_label_on_subcell_metal(tmp_path):
    chip = Chip()
    child = chip.layout.create_cell("STRAP")
    chip.box(8, 0, 0, 10, 2, cell=child)
    chip.top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(-12000, 0))))
    chip.tie(-2, 0, 0, 2, net=None)
    chip.text("gnd", -11, 1)
    chip.device("npn13G2", 5, 0)
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == pytest.approx(5.0)


def test_tie_cell_placed_twice(tmp_path):
    chip = Chip()
    child = chip.layout.create_cell("TIE")
    chip.tie(-2, 0, 0, 2, net=None, cell=child)
    for x in (-30000, 40000):
        chip.top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(x, 0))))
    chip.text("gnd", 39, 1)
    chip.device("npn13G2", 45, 0)
    chip.device("npn13G2", -25, 0)
    result = substrate_tie.check(chip.write(tmp_path))
    assert [device[2] for device in result.devices] == [pytest.approx(61.0), pytest.approx(5.0)]


def test_other_net_name(tmp_path):
    chip = Chip()
    chip.tie(-2, 0, 0, 2, net="vss")
    chip.device("npn13G2", 5, 0)
    path = chip.write(tmp_path)
    assert substrate_tie.check(path, net="vss").passed
    with pytest.raises(substrate_tie.CheckError):
        substrate_tie.check(path)


# worst device

@pytest.mark.parametrize("far_first", [False, True])
@pytest.mark.parametrize("far_row", [0, 100])
def test_worst_in_either_order(tmp_path, far_first, far_row):
    chip = Chip()
    chip.tie(-2, 0, 0, 2)
    chip.tie(-2, 100, 0, 102)
    placements = [(8.0, 100 - far_row), (25.0, far_row)]
    if far_first:
        placements.reverse()
    for gap, bottom in placements:
        chip.device("npn13G2", gap, bottom)
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[2] == pytest.approx(25.0)
    assert (result.worst[1].left, result.worst[1].bottom) == (pytest.approx(25.0), pytest.approx(far_row))
    assert [device[2] for device in result.failures] == [pytest.approx(25.0)]


def test_worst_across_kinds(tmp_path):
    chip = Chip()
    chip.tie(-2, 0, 0, 2)
    chip.device("cap_cmim", 3, 0)
    chip.device("rppd", 30, -20)
    chip.device("npn13G2", 12, 0)
    result = substrate_tie.check(chip.write(tmp_path))
    assert result.worst[0] == "rppd"
    assert len(result.devices) == 3


# no device

def test_no_device(tmp_path, capsys):
    chip = Chip()
    chip.tie(-2, 0, 0, 2)
    path = chip.write(tmp_path)
    result = substrate_tie.check(path)
    assert result.passed and result.devices == [] and result.worst is None
    assert substrate_tie.main([path]) == 0
    assert "holds no npn13G2, rppd or cap_cmim" in capsys.readouterr().out


# checks that cannot run

def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(13).randbytes(4096))
    return str(path)


def truncated(tmp_path):
    chip = Chip()
    chip.tie(-2, 0, 0, 2)
    chip.device("npn13G2", 5, 0)
    path = Path(chip.write(tmp_path))
    path.write_bytes(path.read_bytes()[:100])
    return str(path)


def unlabelled(tmp_path):
    chip = Chip()
    chip.tie(-2, 0, 0, 2, net=None)
    chip.text("gnd", 0, 0, layer=1, datatype=0)
    chip.device("npn13G2", 5, 0)
    return chip.write(tmp_path)


def two_tops(tmp_path):
    chip = Chip()
    chip.tie(-2, 0, 0, 2)
    chip.layout.create_cell("OTHER")
    return chip.write(tmp_path)


@pytest.mark.parametrize("make, cell, message", [
    (lambda tmp_path: str(tmp_path / "missing.gds"), None, "no such file"),
    (lambda tmp_path: str(tmp_path), None, "is not a file"),
    (garbled, None, "cannot read"),
    (truncated, None, "cannot read"),
    (unlabelled, None, "no text gnd"),
    (two_tops, None, "2 top cells"),
    (two_tops, "nokit", "no cell nokit"),
])
def test_error(tmp_path, capsys, make, cell, message):
    path = make(tmp_path)
    with pytest.raises(substrate_tie.CheckError, match=message):
        substrate_tie.check(path, cell=cell)
    argv = [path] + (["--cell", cell] if cell else [])
    assert substrate_tie.main(argv) == 2
    out = capsys.readouterr().out.strip().splitlines()
    assert out[-1].startswith("substrate_tie: ERROR")
    assert not any("PASS" in line or "FAIL" in line for line in out)


def test_cell_option(tmp_path):
    path = two_tops(tmp_path)
    assert substrate_tie.check(path, cell="TOP").passed


# command line

@pytest.mark.parametrize("gap, code, verdict", [(10.0, 0, "PASS"), (20.1, 1, "FAIL")])
def test_command_line(tmp_path, gap, code, verdict):
    chip = Chip()
    chip.tie(-2, 0, 0, 2)
    chip.device("npn13G2", gap, 0)
    path = chip.write(tmp_path)
    run = subprocess.run([sys.executable, str(SCRIPT), path, "--distance", "20"],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == code, run.stdout + run.stderr
    lines = run.stdout.strip().splitlines()
    assert lines[-1].startswith("substrate_tie: %s cell TOP, 1 device, worst %.3f um" % (verdict, gap))
    assert len(lines) == (1 if code == 0 else 2)


def test_command_line_error(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), garbled(tmp_path)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 2
    assert run.stdout.strip().splitlines()[-1].startswith("substrate_tie: ERROR")


@pytest.mark.parametrize("gap, code", [(10.0, 0), (20.1, 1)])
def test_klayout_batch(tmp_path, gap, code):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH; the rule runs in klayout -zz in CI")
    chip = Chip()
    chip.tie(-2, 0, 0, 2)
    chip.device("cap_cmim", gap, 0)
    path = chip.write(tmp_path)
    run = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", "gds=" + path, "-rd", "cell=TOP"],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == code, run.stdout + run.stderr
    assert run.stdout.strip().splitlines()[-1].startswith("substrate_tie: ")
