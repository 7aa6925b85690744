import importlib.util
import math
import shutil
from pathlib import Path

import pytest

from lavwideband import ngspice, rppd
from lavwideband.library import instances
from lavwideband.primitives.cascode import mim_capacitance

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "base_damping"
spec = importlib.util.spec_from_file_location("base_damping", ROOT / "scripts" / "base_damping.py")
base_damping = importlib.util.module_from_spec(spec)
spec.loader.exec_module(base_damping)

MIM_SERIES = 0.055  # series resistor of cap_cmim in the kit's model card


@pytest.fixture
def cell():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return instances()["cascode"].spice()


def test_decap_by_hand(cell, tmp_path):
    """At 1 GHz, with both transistors and the branch removed, the base sees the 25.77 um decap:
    1 / (2 pi 1 GHz 1.0003 pF) = 159.1 ohm."""
    frequency, impedance = base_damping.base_impedance(cell, "typ", 4.33, None, tmp_path / "run")[0]
    assert frequency == pytest.approx(1e9)
    by_hand = 1 / (2 * math.pi * frequency * mim_capacitance(25.77, 25.77) * 1e-12)
    assert by_hand == pytest.approx(159.1, abs=0.05)
    assert -impedance.imag == pytest.approx(by_hand, rel=0.01)
    assert abs(impedance.real) < 1.0


def test_branch_beside_decap_by_hand(cell, tmp_path):
    """At 40 GHz with 20 pH on the decap and 10 pH on the branch, the decap's path is 0.055 + j(5.03 - 3.98) ohm and
    the branch's (19.98 ohm and 1.0003 pF) 20.04 - j1.47 ohm, together 0.11 + j1.05 ohm. Swapping the inductors
    gives 0.16 - j1.45 ohm, and dropping the resistor 1.01 + j3.53 ohm."""
    rows = base_damping.base_impedance(cell, "typ", 20.0, 10.0, tmp_path / "run")
    frequency, impedance = min(rows, key=lambda row: abs(row[0] - 40e9))
    omega = 2 * math.pi * frequency
    capacitance = mim_capacitance(25.77, 25.77) * 1e-12
    decap = MIM_SERIES + 1j * omega * 20e-12 + 1 / (1j * omega * capacitance)
    branch = rppd.resistance(10.0, 0.5) + MIM_SERIES + 1j * omega * 10e-12 + 1 / (1j * omega * capacitance)
    by_hand = decap * branch / (decap + branch)
    assert abs(by_hand - complex(0.11, 1.05)) < 0.01
    assert abs(impedance - by_hand) < 0.05 * abs(by_hand)


def test_undamped_base_goes_negative(cell, tmp_path):
    value, frequency = base_damping.lowest(base_damping.output_impedance(cell, "typ", 20.0, None, tmp_path / "run"))
    assert value < 0


@pytest.mark.xfail(strict=True, reason=(
    "with c held at 2.4 V the branch raises the lowest Re(Zout) at typ and 20 pH only to -4.79 ohm at 67 GHz "
    "(python3 scripts/base_damping.py); it is positive only with c at 3.3 V, where the cb vce is past its rating"))
def test_damped_base_stays_positive(cell, tmp_path):
    branch = round(instances()["cascode"].branch_loop().picohenry, 2)
    value, frequency = base_damping.lowest(base_damping.output_impedance(cell, "typ", 20.0, branch, tmp_path / "run"))
    assert value > 0


@pytest.mark.parametrize("corner", ["typ", "fast"])
def test_estimated_loops_stay_positive(cell, tmp_path, corner):
    cascode = instances()["cascode"]
    rows = base_damping.output_impedance(cell, corner, round(cascode.loop().picohenry, 2),
                                         round(cascode.branch_loop().picohenry, 2), tmp_path / "run")
    value, frequency = base_damping.lowest(rows)
    assert value > 0


def test_bench_copy_keeps_the_product():
    text = instances()["cascode"].spice()
    bench = base_damping.bench_cell(text, 20.0, 10.0)
    assert "Lbase bcb decap_top 20p\n" in bench and "Lbranch bcb branch_top 10p\n" in bench
    assert ".subckt cascode_bench c b bcb gnd\n" in bench
    assert "Lbase" not in text and "Lbranch" not in text
    undamped = base_damping.bench_cell(text, 20.0)
    assert "XR1" not in undamped and "XC2" not in undamped and "Lbranch" not in undamped


@pytest.mark.parametrize("name", ["cascode_no_decap", "cascode_two_branches", "cascode_other_name"])
def test_garbled_cell_refused(name):
    with pytest.raises(base_damping.BenchError):
        base_damping.bench_cell((CASES / f"{name}.spice").read_text(), 20.0, 10.0)


def test_table_covers_every_case(monkeypatch, capsys):
    """Each row's figure is that of its own corner, loop and branch, with made-up impedances that differ in every case."""
    def made(text, corner, base, branch, folder, values):
        real = -base / 10 + (branch or 0) / 100 + (1 if corner == "fast" else 0)
        return [(10e9, complex(real + 1, 0)), (20e9 + base * 1e9, complex(real, 0)), (30e9, complex(real + 2, 0))]

    monkeypatch.setattr(base_damping, "output_impedance", made)
    monkeypatch.setattr(base_damping, "cb_vce", lambda text, corner, folder, values: 1.25 if corner == "typ" else 1.5)
    base_damping.main([])
    lines = capsys.readouterr().out.splitlines()
    header = ["Corner", "c", "CB VCE", "L_b", "Branch", "Lowest Re(Zout)", "At"]
    assert [cell.strip() for cell in lines[0].strip("|").split("|")] == header
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    assert len(rows) == len(base_damping.CORNERS) * 3 * 2
    for corner, collector, vce, base, branch, value, frequency in rows:
        assert vce == ("1.25 V" if corner == "typ" else "1.50 V")
        loop = float(base.split()[0])
        damping = 0.0 if branch == "none" else float(branch.split()[-2])
        expected = -loop / 10 + damping / 100 + (1 if corner == "fast" else 0)
        assert value == f"{expected:+.2f} ohm"
        assert frequency == f"{20 + loop:.0f} GHz"
        assert collector == f"{base_damping.CORNERS[corner]['collector']:g} V"


def failed(*arguments):
    raise ngspice.NgspiceError("ngspice exited with 1")


def test_failed_run_stops(monkeypatch):
    monkeypatch.setattr(base_damping, "cb_vce", lambda *arguments: 1.3)
    monkeypatch.setattr(base_damping, "output_impedance", failed)
    with pytest.raises(SystemExit, match="base_damping: typ, L_b"):
        base_damping.main([])


def test_failed_operating_point_stops(monkeypatch):
    monkeypatch.setattr(base_damping, "cb_vce", failed)
    with pytest.raises(SystemExit, match="base_damping: typ, operating point"):
        base_damping.main([])


def test_cb_vce_by_hand(cell, tmp_path):
    """At typ, c at 2.4 V less the cb base (2 V, a few mV lower for its base current through 1 kohm) plus one VBE of
    0.8 V to 1 V."""
    assert 1.2 < base_damping.cb_vce(cell, "typ", tmp_path / "run") < 1.4


@pytest.mark.parametrize("argv", [["--collector", "3.3V"], ["--collector"], ["--corner", "fast"]])
def test_garbled_arguments(argv):
    with pytest.raises(SystemExit):
        base_damping.main(argv)
