import importlib.util
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from lavwideband.layers import LAYERS
from lavwideband.library import instances
from lavwideband.primitives import Decap

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "decap_capacitance.py"
spec = importlib.util.spec_from_file_location("decap_capacitance", SCRIPT)
decap_capacitance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decap_capacitance)

# cap_cmim at cap_typ (capacitors_mod.lib, cornerCAP.lib): CJ of 1.5 fF/um2 and CJSW of 0.04 fF/um
AREA, EDGE = 1.5e-3, 0.04e-3  # pF
SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def drawn_plates(built, cell):
    """Area and perimeter in um of every MIM plate of the built GDS, summed."""
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{cell}.gds"))
    top = layout.cell(cell)
    plates = list(db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["MIM"]))).merged().each())
    assert plates
    return sum(plate.area() for plate in plates) / 1e6, sum(plate.perimeter() for plate in plates) / 1e3


def simulated(built, cell, section, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return decap_capacitance.capacitance(built / "spice" / f"{cell}.spice", cell, section, folder)


@pytest.mark.parametrize("cell", ["decap_10p", "decap_100f"])
def test_typical_capacitance_by_hand(built, tmp_path, cell):
    """ngspice on the cell's own SPICE view at cap_typ, against the drawn plates' area and perimeter."""
    area, perimeter = drawn_plates(built, cell)
    hand = AREA * area + EDGE * perimeter
    assert simulated(built, cell, "typ", tmp_path) == pytest.approx(hand, rel=1e-4)
    assert instances()[cell].nominal() == pytest.approx(hand, rel=1e-4)
    assert hand == pytest.approx(instances()[cell].capacitance, rel=2e-3)


@pytest.mark.parametrize("section", ["bcs", "wcs"])
def test_corners_scale_the_area_part(built, tmp_path, section):
    """cornerCAP scales CJ by 0.9 at bcs and 1.1 at wcs, and leaves CJSW."""
    area, perimeter = drawn_plates(built, "decap_10p")
    value = simulated(built, "decap_10p", section, tmp_path)
    assert (value - EDGE * perimeter) / (AREA * area) == pytest.approx(SCALE[section], rel=1e-4)


def test_failed_run_stops(built, tmp_path):
    with pytest.raises(SystemExit, match="ngspice failed"):
        decap_capacitance.capacitance(built / "spice" / "decap.spice", "decap", "missing", tmp_path)


def test_one_unit_up_to_mim_g():
    """A 75 um unit holds 8.4495 pF at cap_typ; past that the array is two by two."""
    assert Decap.default(capacitance=8.4495).array() == (1, 75.0)
    assert Decap.default(capacitance=8.45).array() == (2, 37.47)


@pytest.mark.parametrize("capacitance", [0.1, 0.105, 0.5, 1.0, 2.0, 3.333, 8.0, 8.4495, 8.45, 10.0, 17.0, 29.999, 30.0])
def test_drawn_capacitance_near_request(capacitance):
    """Units on 10 nm steps leave the drawn value within 0.2 % of the request, and no MIM beyond MIM.g."""
    decap = Decap.default(capacitance=capacitance)
    count, side = decap.array()
    assert count in (1, 2) and side * side <= 5625.0
    assert decap.nominal() == pytest.approx(capacitance, rel=2e-3)

