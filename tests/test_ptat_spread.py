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


# rppd model card (resistors_mod.lib, cornerRES.lib): sheet resistance per section, body temperature
# coefficients about 27 C, and 35 ohm um of head resistance at each end
SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
TC1, TC2, HEAD_TC1 = 170e-6, 0.4e-6, -950e-6


def by_hand(section, temp):
    """The 2 um by 20 um rppd from its sheet resistance, ten squares and two 17.5 ohm heads."""
    rise = temp - 27
    return SHEET[section] * 10 * (1 + TC1 * rise + TC2 * rise ** 2) + 2 * 17.5 * (1 + HEAD_TC1 * rise)


@pytest.mark.parametrize("section, temp", [("bcs", 27), ("typ", 85)])
def test_reported_percent_by_hand(tmp_path, section, temp):
    """bcs at 27 C reads +10.9 % (the resistance alone moves) and typ at 85 C +18.1 % (the temperature as well)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    points = {("typ", 27), (section, temp)}
    reported = ptat_spread.spread({point: ptat_spread.resistance(tmp_path, *point) for point in points})
    hand = 100 * ((temp + 273.15) / by_hand(section, temp) / (300.15 / by_hand("typ", 27)) - 1)
    assert reported[section, temp] == pytest.approx(hand, abs=0.3)
    assert reported["typ", 27] == 0


def test_spread_needs_typical():
    with pytest.raises(KeyError):
        ptat_spread.spread({("bcs", 27): 2400.0})


def test_table_cells_under_their_headers(monkeypatch, capsys):
    """Each printed cell is the spread of its own row and column, with resistances that differ at every point."""
    made = {(section, temp): 2000.0 + 100 * index + temp for index, section in enumerate(ptat_spread.SECTIONS)
            for temp in ptat_spread.TEMPERATURES}
    monkeypatch.setattr(ptat_spread, "resistance", lambda folder, section, temp: made[section, temp])
    ptat_spread.main()
    lines = capsys.readouterr().out.splitlines()
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    assert header == ["cornerRES"] + [f"{temp} C" for temp in ptat_spread.TEMPERATURES]
    percent = ptat_spread.spread(made)
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    assert [row[0] for row in rows] == list(ptat_spread.SECTIONS)
    for row in rows:
        for temp, cell in zip(ptat_spread.TEMPERATURES, row[1:]):
            assert cell == f"{percent[row[0], temp]:+.1f} %"
