import importlib.util
import shutil
from pathlib import Path

import pytest

from lavwideband.kit import kit_root

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "ptat_spread.py"
spec = importlib.util.spec_from_file_location("ptat_spread", SCRIPT)
ptat_spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ptat_spread)


def test_typical_resistance_by_sheet(tmp_path):
    """rppd of 2 um by 20 um at typ and 27 C: 260 ohm/sq times 10 squares, heads adding about one percent."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    assert ptat_spread.resistance(tmp_path, "typ", 27) == pytest.approx(260.0 * 20 / 2, rel=0.03)


def test_failed_run_stops(tmp_path):
    with pytest.raises(SystemExit, match="ngspice failed"):
        ptat_spread.resistance(tmp_path, "missing", 27)
