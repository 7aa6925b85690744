import time
from pathlib import Path

import pytest

from lavwideband.drawing import Drawing
from lavwideband.magic import MagicError, check_overlaps, parse_capacitance, strip_capacitance
from lavwideband.render import render_gds

EPSILON = 8.8541878128e-18 * 4.1  # F/um in the oxide
GAP = 9.73  # TopMetal2 bottom to Metal1 top, um
THICKNESS = 3.0


def plate(folder, side, margin=20.0, name="plate"):
    """A square TopMetal2 plate (net p) over a Metal1 plate (net gnd) wider by margin on every side."""
    drawn = Drawing(name)
    drawn.rect("TopMetal2", 0, 0, side, side)
    drawn.rect("Metal1", -margin, -margin, side + margin, side + margin)
    drawn.pin("p1", "TopMetal2", (0, 0, 1, 1), "inout", net="p")
    drawn.pin("gnd", "Metal1", (-margin, -margin, 1 - margin, 1 - margin), "inout")
    gds = folder / f"{name}.gds"
    render_gds(drawn).write(str(gds))
    return gds


def fake_magic(folder, monkeypatch, body):
    tools = folder / "tools"
    tools.mkdir()
    (tools / "magic").write_text(f"#!/bin/sh\n{body}\n")
    (tools / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))


def test_parallel_plate(tmp_path):
    # the largest square that magic still extracts right, so the plate is as close to ideal as it gets
    side = 231.7
    result = strip_capacitance(plate(tmp_path, side), "plate", timeout=60, folder=tmp_path / "run")

    # abs=0 in every approx below, because its default absolute tolerance of 1e-12 is a whole picofarad
    area = EPSILON * side**2 / GAP
    # fringe per edge from the Sakurai and Tamaru fit, 1.40 (t/h)^0.222 in units of epsilon
    fringe = 4 * side * EPSILON * 1.40 * (THICKNESS / GAP) ** 0.222
    assert sorted(result.nodes) == ["gnd", "sub"] and result.substrate == "sub"
    assert result.total == pytest.approx(area + fringe, rel=0.10, abs=0)
    assert 0.95 * area < result.to("gnd") < 1.05 * (area + fringe)
    assert result.total == pytest.approx(result.to("gnd") + result.to_substrate, rel=1e-9, abs=0)


def test_overlap_limit(tmp_path):
    check_overlaps(plate(tmp_path, 231.70, name="below"), "below")
    with pytest.raises(MagicError, match="Metal1 and TopMetal2 overlap by 53690 um2"):
        check_overlaps(plate(tmp_path, 231.71, name="above"), "above")


def test_parse_both_orders():
    text = "* extracted\nC0 gnd p 14.0962f\nC1 p gnd 2f\nC2 p sub 0.23542p\nc3 sub p 1e-15\nC4 gnd sub 3p **FLOATING\n"
    exactly = {"rel": 1e-9, "abs": 0}
    assert parse_capacitance(text, "p") == {"gnd": pytest.approx(16.0962e-15, **exactly), "sub": pytest.approx(236.42e-15, **exactly)}
    assert parse_capacitance(text, "gnd") == {"p": pytest.approx(16.0962e-15, **exactly), "sub": pytest.approx(3e-12, **exactly)}


@pytest.mark.parametrize("line", [
    "C0 p gnd 14.0962q",
    "C0 p gnd 14.0962ff",
    "C0 p gnd 1.2.3f",
    "C0 p gnd fourteen",
    "C0 p gnd",
    "C0 p gnd 1f 2f",
    "C0 p gnd\n+ 1f",
])
def test_garbled_capacitor(line):
    with pytest.raises(MagicError, match="line 2"):
        parse_capacitance(f"* extracted\n{line}\nC1 p sub 1f\n", "p")


def test_missing_gds(tmp_path):
    with pytest.raises(MagicError, match="does not exist"):
        strip_capacitance(tmp_path / "none.gds", "plate")


def test_wrong_cell(tmp_path):
    with pytest.raises(MagicError, match="has no cell nocell"):
        strip_capacitance(plate(tmp_path, 50.0), "nocell")


def test_missing_net(tmp_path):
    with pytest.raises(MagicError, match="no capacitor on net q"):
        strip_capacitance(plate(tmp_path, 50.0), "plate", net="q")


def test_missing_node(tmp_path):
    result = strip_capacitance(plate(tmp_path, 50.0), "plate")
    with pytest.raises(MagicError, match="no node vss"):
        result.to("vss")


def test_used_folder(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "capacitance.spice").write_text("C0 p gnd 1f\n")
    with pytest.raises(MagicError, match="not empty"):
        strip_capacitance(plate(tmp_path, 50.0), "plate", folder=tmp_path / "run")


def test_magic_missing(tmp_path, monkeypatch):
    gds = plate(tmp_path, 50.0)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(MagicError, match="not on PATH"):
        strip_capacitance(gds, "plate")


@pytest.mark.parametrize(("body", "message"), [
    ("exit 3", "exited with 3"),
    ("echo extracted; exit 0", "wrote no capacitance.spice"),
])
def test_magic_fails(tmp_path, monkeypatch, body, message):
    gds = plate(tmp_path, 50.0)
    fake_magic(tmp_path, monkeypatch, body)
    with pytest.raises(MagicError, match=message):
        strip_capacitance(gds, "plate", timeout=30)


def test_magic_time_out(tmp_path, monkeypatch):
    gds = plate(tmp_path, 50.0)
    fake_magic(tmp_path, monkeypatch, f"/bin/sleep 30 &\necho $! > {tmp_path}/sleep.pid\nwait")
    with pytest.raises(MagicError, match="did not finish plate within 0.5 s"):
        strip_capacitance(gds, "plate", timeout=0.5)

    # a killed child can stay a zombie until init reaps it, which counts as gone
    pid = int((tmp_path / "sleep.pid").read_text())
    for _ in range(100):
        try:
            state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
        except FileNotFoundError:
            break
        if state in ("Z", "X"):
            break
        time.sleep(0.01)
    else:
        pytest.fail(f"process {pid} outlived the time-out")
