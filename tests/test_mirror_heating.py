import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("mirror_heating", ROOT / "scripts" / "mirror_heating.py")
mirror_heating = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mirror_heating)


def test_mirror_exact_without_self_heating(tmp_path):
    """Equal devices at one VBE carry one current; the Early effect over 0.44 V more VCE adds 0.2 % at VEF = 189 V."""
    found = mirror_heating.currents("fast", 0, tmp_path)
    assert found["ce"] / found["reference"] == pytest.approx(1.0, abs=0.005)


def test_self_heating_raises_the_ce_current(tmp_path):
    found = mirror_heating.currents("fast", 1, tmp_path)
    assert found["ce"] / found["reference"] > 1.05


def test_every_device_gets_selft():
    """The reference diode and the two npn13G2 of the cascode subcircuit, which the bench places three times."""
    devices = [line for line in mirror_heating.deck("tt", 0).splitlines() if line.startswith("X") and " npn13G2 " in line]
    assert len(devices) == 3 and all("selft=0" in line for line in devices)
