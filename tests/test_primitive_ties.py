import importlib.util

import pytest

from conftest import ROOT, patched_copy, run_klayout
from lavwideband.library import instances

spec = importlib.util.spec_from_file_location("substrate_tie", ROOT / "rules" / "substrate_tie.py")
substrate_tie = importlib.util.module_from_spec(spec)
spec.loader.exec_module(substrate_tie)


@pytest.mark.parametrize("cell", list(instances()))
def test_rule_passes_on_primitive(built, cell):
    net = (built / "ties" / f"{cell}.net").read_text().strip()
    assert net == instances()[cell].tie
    result = substrate_tie.check(built / "gds" / f"{cell}.gds", net=net)
    assert result.passed, substrate_tie.report(result)


def test_devices_found(built):
    kinds = sorted(kind for kind, _, _ in substrate_tie.check(built / "gds" / "cascode.gds").devices)
    assert kinds == ["cap_cmim", "cap_cmim", "npn13G2", "npn13G2", "rppd"]
    assert len(substrate_tie.check(built / "gds" / "microstrip_fixture.gds").devices) == 1


def test_rule_fails_without_ring(tmp_path):
    copy = patched_copy(tmp_path, "no_tie_ring.patch")

    result = run_klayout(copy / "scripts" / "build_primitives.py", root=copy, out=copy / "build", cells="cascode")
    assert result.returncode == 0, result.stdout + result.stderr
    found = substrate_tie.check(copy / "build" / "gds" / "cascode.gds")
    assert not found.passed
    assert len(found.failures) == 5


def test_cascode_distance_by_hand(built):
    """The rppd lies furthest from a tie: its body's side is 1.2 um from the damping ring's opening. Each cap_cmim
    keeps 0.6 um of Metal5 and 0.4 um more to its ring, and each npn13G2 0.25 + 0.9 um to the pair's ring."""
    devices = substrate_tie.check(built / "gds" / "cascode.gds").devices
    worst = max(devices, key=lambda device: device[2])
    assert worst[0] == "rppd"
    assert worst[2] == pytest.approx(1.2, abs=0.001)
    assert [distance for kind, _, distance in devices if kind == "cap_cmim"] == pytest.approx([0.6 + 0.4] * 2, abs=0.001)
    assert [distance for kind, _, distance in devices if kind == "npn13G2"] == pytest.approx([0.9 + 0.25] * 2, abs=0.001)


def test_fixture_distance_by_hand(built):
    """rppd body from x = L + 3.2 to L + 5.2, ring opening from L + 0.3 to L + 7.3 and 3.5 um above and below."""
    worst = substrate_tie.check(built / "gds" / "microstrip_fixture.gds").worst
    assert worst[2] == pytest.approx(min(3.2 - 0.3, 7.3 - 5.2, 3.5 - 1.0), abs=0.001)


def test_decap_distance_by_hand(built):
    """The tie ring's opening lies 1.5 um outside every MIM edge of the array, on minus."""
    found = substrate_tie.check(built / "gds" / "decap_10p.gds", net="minus")
    assert len(found.devices) == 4
    assert [device[2] for device in found.devices] == pytest.approx([1.5] * 4, abs=0.001)


@pytest.mark.parametrize("cell", ["termination", "termination_out", "divider", "divider_high"])
def test_resistor_distance_by_hand(built, cell):
    """The ring opening lies 1.2 um beside each rppd body and 2.03 um beyond its ends; a divider holds two bodies."""
    found = substrate_tie.check(built / "gds" / f"{cell}.gds", net="sub")
    assert len(found.devices) == (1 if cell.startswith("termination") else 2)
    assert found.worst[2] == pytest.approx(1.2, abs=0.001)
