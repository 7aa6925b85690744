import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from lavwideband import linemodel, ngspice
from lavwideband.kit import kit_root

SYMBOL = ROOT / "xschem" / "microstrip.sym"
CASES = ROOT / "tests" / "cases" / "xschem"


def netlist(tmp_path, schematic, lvs):
    """The netlist text, xschem's exit status and its log."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    name = "lvs.spice" if lvs else "sim.spice"
    command = ["xschem", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-q", "-x", "-n", "-s", "-l", "xschem.log",
               "--tcl", f"set lvs_ignore {int(lvs)}", "-o", str(tmp_path), "-N", name, str(CASES / schematic)]
    env = {"HOME": str(home), "PATH": os.environ["PATH"], "PDK_ROOT": str(kit_root().parent)}
    result = subprocess.run(command, cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    output = tmp_path / name
    assert output.is_file(), result.stdout + result.stderr
    text = output.read_text()
    assert "IS MISSING" not in text, text
    return text, result.returncode, (tmp_path / "xschem.log").read_text()


def elements(text):
    return {fields[0]: fields[1:] for fields in (line.split() for line in text.splitlines())
            if fields and fields[0][0] in "RX"}


def test_symbol_has_exactly_two_pins():
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}", SYMBOL.read_text(), re.M)
    assert pins == [("p1", "inout"), ("p2", "inout")]
    assert re.search(r"^lvs_ignore=short$", SYMBOL.read_text(), re.M)


def test_simulation_netlist_keeps_the_line(tmp_path):
    text, status, _ = netlist(tmp_path, "line_between_loads.sch", lvs=False)
    found = elements(text)
    assert status == 0
    assert found["XT1"][0] == "a" and found["XT1"][2] == "tl_w4_l300"
    assert found["R1"][:2] == ["a", "GND"] and found["R2"][:2] == [found["XT1"][1], "GND"]
    assert found["XT1"][1] != "a"


def test_lvs_netlist_shorts_the_line(tmp_path):
    text, status, _ = netlist(tmp_path, "line_between_loads.sch", lvs=True)
    found = elements(text)
    assert status == 0
    assert "XT1" not in found
    assert found["R1"][0] == found["R2"][0] == "a"


def test_lvs_netlist_refuses_a_line_between_two_labels(tmp_path):
    # a schematic may label a line's net on one side only, because the short joins both names
    _, status, log = netlist(tmp_path, "line_between_labels.sch", lvs=True)
    assert status != 0
    assert "Net shorted: a - b" in log


def test_simulation_netlist_runs_with_the_ladder(tmp_path):
    text, _, _ = netlist(tmp_path, "line_between_loads.sch", lvs=False)
    body = "\n".join(line for line in text.splitlines() if not line.startswith(("**", ".end", ".GLOBAL")))
    model = linemodel.line(4.0)
    ladder = linemodel.ladder(linemodel.ladder_name(4, 300), model, 300.0)
    deck = f"{ladder}\n{body}\nIin 0 a dc 0 ac 1\n".replace("GND", "0")
    [(_, (near, far))] = ngspice.ac(deck, ["v(a)", f"v({elements(text)['XT1'][1]})"], "lin 1 1e9 1e9", tmp_path / "run")

    # at 1 GHz the line is short, so the loads share the current through its resistance
    series = model.series_impedance(1e9).real * 300e-6
    assert abs(near) == pytest.approx(50 * (50 + series) / (100 + series), rel=0.01)
    assert abs(far) == pytest.approx(abs(near) * 50 / (50 + series), rel=0.01)
