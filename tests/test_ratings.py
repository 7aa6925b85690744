import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from lavwideband import ngspice, rppd
from lavwideband.kit import kit_root
from lavwideband.ratings import RatingError, devices, measure

CASES = ROOT / "tests" / "cases" / "ratings"
BLOCK = CASES / "block.sp"


def figures(op, deck=BLOCK):
    resistor, transistor = measure(deck, CASES / op)
    return resistor, transistor


def test_netlist_devices():
    found = {item.path: item for item in devices(BLOCK)}
    assert sorted(found) == ["xblock.xq1", "xblock.xq2", "xblock.xr1", "xblock.xr2", "xqbench"]
    assert found["xblock.xr1"].width == 21
    assert found["xblock.xr2"].width == 2
    assert found["xqbench"].bench and not found["xblock.xq1"].bench


def test_emitter_count():
    """Nx = 4 and Nx = 1, where 4 mA over four emitters is less than 2.5 mA over one."""
    found = {item.path: item.emitters for item in devices(BLOCK)}
    assert found["xblock.xq1"] == 4 and found["xblock.xq2"] == 1
    _, transistor = figures("second_worst.op")
    assert transistor.value == pytest.approx(2.5)
    assert transistor.device.path == "xblock.xq2"


def test_contact_rating_just_past():
    """21 um: 61 contacts per head rate 18.3 mA against 25.2 mA by width, so 18.31 mA is just over."""
    assert rppd.contacts(21) == 61
    over, _ = figures("just_over.op")
    under, _ = figures("just_under.op")
    assert over.value == pytest.approx(18.31 / 18.3) and over.value > 1
    assert under.value == pytest.approx(18.29 / 18.3) and under.value < 1


def test_collector_current_just_past():
    _, over = figures("just_over.op")
    _, under = figures("just_under.op")
    assert over.value == pytest.approx(12.01 / 4) and over.value > 3
    assert under.value == pytest.approx(11.99 / 4) and under.value < 3


def test_width_rating_binds_when_contacts_rate_more(monkeypatch):
    """The kit's contact pitch always binds first, so the width case needs a contact rating raised above it."""
    monkeypatch.setattr(rppd, "PER_CONTACT", 1.0)
    resistor, _ = figures("width_rating_over.op")
    assert resistor.value == pytest.approx(25.21 / 25.2) and resistor.value > 1


def test_worst_picked_either_order():
    resistor, transistor = figures("just_over.op")
    assert (resistor.device.path, transistor.device.path) == ("xblock.xr1", "xblock.xq1")
    resistor, transistor = figures("second_worst.op")
    assert (resistor.device.path, transistor.device.path) == ("xblock.xr2", "xblock.xq2")
    assert resistor.value == pytest.approx(1.79 / 1.8)


def test_reverse_collector_current():
    """20 mA out of the collector of xq1 is not 5 mA per emitter into it; xq2's 2 mA into its collector is the worst."""
    _, transistor = figures("reverse_collector.op")
    assert transistor.device.path == "xblock.xq2"
    assert transistor.value == pytest.approx(2.0)


def test_bench_devices_not_judged():
    """The bench's npn13G2 carries 10 mA on one emitter in every case and is never the worst."""
    for op in ("just_over.op", "second_worst.op", "reverse_collector.op"):
        _, transistor = figures(op)
        assert transistor.device.path != "xqbench"
        assert transistor.value < 10


@pytest.mark.parametrize("op, message", [
    ("absent.op", "cannot read"),
    ("empty.op", "no variables"),
    ("missing_collector.op", "xblock.xq2 is in the netlist but not in the operating point"),
    ("missing_rppd.op", "xblock.xr2 is in the netlist but not in the operating point"),
    ("stray_npn.op", "xblock.xq3 is in the operating point but not"),
    ("garbled_number.op", "cannot read '2.0e-3.5'"),
    ("truncated.op", "values for 8 variables"),
    ("two_points.op", "points where an operating point has 1"),
])
def test_bad_operating_point(op, message):
    with pytest.raises(RatingError, match=message):
        figures(op)


@pytest.mark.parametrize("deck, message", [
    ("absent.sp", "cannot read the netlist"),
    ("missing_include.sp", "absent_cells.spice: cannot read"),
    ("no_width.sp", "has no w"),
    ("nx_expression.sp", "cannot read '{emitters}'"),
    ("repeated_m.sp", "repeat the instance"),
])
def test_bad_netlist(deck, message):
    with pytest.raises(RatingError, match=message):
        figures("just_over.op", CASES / deck)


def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "lavwideband.ratings", *map(str, arguments)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_script_prints_figures():
    run = run_script(BLOCK, CASES / "just_over.op")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0] == f"rppd_current_ratio = {18.31 / 18.3:.6g}"
    assert lines[1] == "ic_per_emitter_ma = 3.0025"
    assert "xblock.xr1" in lines[2] and "18.3 mA by 61 contacts" in lines[2]
    assert "xblock.xq1" in lines[3]
    assert not any("=" in line for line in lines[2:])


@pytest.mark.parametrize("op", ["absent.op", "empty.op", "missing_collector.op", "garbled_number.op"])
def test_script_refuses_without_figures(op):
    run = run_script(BLOCK, CASES / op)
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.startswith("ratings: ")


def test_script_reads_signoff_folder(tmp_path):
    shutil.copy(BLOCK, tmp_path / "run.sp")
    shutil.copy(CASES / "block_cells.spice", tmp_path)
    shutil.copy(CASES / "second_worst.op", tmp_path / "op.raw")
    run = run_script(env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[1] == "ic_per_emitter_ma = 2.5"


def test_script_needs_its_inputs():
    run = run_script(env={"PATH": ""})
    assert run.returncode != 0 and run.stdout == ""


def test_hand_check(tmp_path):
    """0.4 V over 4 um by 2 um (11 contacts rate 3.3 mA) and 2 mA into a diode-connected Nx = 2, in ngspice."""
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    ngspice.run((CASES / "hand_check.sp").read_text(), tmp_path, timeout=120, env={"PDK": "ihp-sg13g2"})
    resistor, transistor = measure(tmp_path / "deck.sp", tmp_path / "op.raw")

    assert resistor.device.path == "xcell.xr2"
    assert resistor.current == pytest.approx(0.4 / rppd.resistance(4, 2) * 1e3, rel=0.005)
    assert resistor.value == pytest.approx(0.4 / rppd.resistance(4, 2) * 1e3 / 3.3, rel=0.005)
    assert transistor.device.path == "xcell.xq1"
    assert transistor.value == pytest.approx(2.0 / 2, rel=0.01)
