import dataclasses
import importlib.util
import math
import re
import shutil

import numpy
import pytest

from conftest import ROOT
from lavwideband import cellcount, figures, linemodel, ngspice, rppd, stability
from lavwideband.cellcount import StudyError
from lavwideband.primitives.cascode import mim_capacitance

spec = importlib.util.spec_from_file_location("cell_count", ROOT / "scripts" / "cell_count.py")
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)

# from doc/bias_reference.rst, its own bench at tt and 3.3 V
REFERENCE_DRAW = 2.061
MIM_SERIES = 0.055


def entry(cells, gain=10.0, bandwidth=60.0, power=70.0):
    return {"cells": cells, "s21_mean_db": gain, "bw_3db_ghz": bandwidth, "pdc_mw": power}


def bias_result(cells=3, supply_current=24.0, reference=6.0):
    return stability.Bias("tt", 6.116, reference, (6.116,) * cells, (1.1,) * cells, (1.2,) * cells, (2.0,) * cells,
                          supply_current, 2)


# the choice

def test_best_ignores_order():
    """Products 253, 318, 346 and 377 GHz; the greatest is 4 cells."""
    results = [entry(2, 12.0, 63.5), entry(3, 14.0, 63.5), entry(4, 15.0, 61.5), entry(5, 16.0, 59.8)]
    assert [round(cellcount.product(result)) for result in results] == [253, 318, 346, 377]
    results[3]["pdc_mw"] = 90.0
    assert cellcount.best(results) == 4
    assert cellcount.best(results[::-1]) == 4
    assert cellcount.best([results[1], results[3], results[0], results[2]]) == 4


def test_best_tie_goes_to_fewer_cells():
    results = [entry(4, 12.0, 50.0), entry(3, 12.0, 50.0), entry(5, 12.0, 50.0), entry(2, 6.0, 100.0)]
    assert cellcount.best(results) == 3
    assert cellcount.best(results[::-1]) == 3


@pytest.mark.parametrize("figure, inside, past", [("s21_mean_db", 8.0, 7.99), ("bw_3db_ghz", 40.0, 39.99),
                                                 ("pdc_mw", 80.0, 80.01)])
def test_best_limit(figure, inside, past):
    """The 4-cell result has the greater product either way; it is chosen at the limit and not just past it."""
    leader = entry(4, 14.0, 80.0)
    other = entry(3, 8.5, 45.0)
    assert cellcount.product({**leader, **{figure: past}}) > cellcount.product(other)
    assert cellcount.best([other, {**leader, figure: inside}]) == 4
    assert cellcount.best([other, {**leader, figure: past}]) == 3


@pytest.mark.parametrize("change", ["missing", "nan", "none", "text", "infinite"])
def test_best_bad_figure_raises(change):
    broken = entry(3)
    if change == "missing":
        del broken["bw_3db_ghz"]
    else:
        broken["bw_3db_ghz"] = {"nan": math.nan, "none": None, "text": "60", "infinite": math.inf}[change]
    with pytest.raises(StudyError, match="bw_3db_ghz"):
        cellcount.best([entry(2), broken])


@pytest.mark.parametrize("cells", [None, 0, 2.0, True])
def test_best_bad_count_raises(cells):
    with pytest.raises(StudyError, match="cell count"):
        cellcount.best([entry(3), entry(cells)])


def test_best_duplicate_count_raises():
    with pytest.raises(StudyError, match="two results for 3 cells"):
        cellcount.best([entry(3, 12.0), entry(2), entry(3, 10.0)])


def test_best_nothing_meets_raises():
    with pytest.raises(StudyError, match="no cell count"):
        cellcount.best([entry(2, 7.0), entry(3, bandwidth=30.0), entry(4, power=95.0)])
    with pytest.raises(StudyError, match="no result"):
        cellcount.best([])


def test_limits_are_the_locked_rows():
    assert cellcount.limits() == {"s21_mean_db": ("min", 8.0), "bw_3db_ghz": ("min", 40.0), "pdc_mw": ("max", 80.0)}


@pytest.mark.parametrize("change", ["drop power", "both sides", "other figure"])
def test_limits_garbled_raise(tmp_path, change):
    text = stability.LIMITS.read_text()
    if change == "drop power":
        text = text.replace('name = "power"', 'name = "power_typ"')
    elif change == "both sides":
        text = text.replace('min = 40\n', 'min = 40\nmax = 200\n')
    else:
        text = text.replace('figure = "ac.s21_mean_db"', 'figure = "ac.s21_max_db"')
    path = tmp_path / "cda.limits.toml"
    path.write_text(text)
    with pytest.raises(StudyError):
        cellcount.limits(path)


# cases, power and area

def test_cases():
    assert cellcount.PER_EMITTER == pytest.approx(1.529)
    assert [case.current for case in cellcount.count_cases("tt", "total")] == pytest.approx([9.174, 6.116, 4.587, 3.6696])
    assert [case.current for case in cellcount.nx_cases()] == pytest.approx([4.587, 6.116, 7.645, 9.174])
    found = cellcount.all_cases()
    assert len(found) == len(set(found)) == 21 + 6 + 3
    assert cellcount.Case("slow", 3, 6.116) in found
    with pytest.raises(StudyError):
        cellcount.cell_current(3, "emitter")


def test_power_by_hand():
    """24.34 mA from the bench, 6.02 mA of it the ideal reference, and 3.26 mA drawn by the library's parts."""
    found = cellcount.power(bias_result(supply_current=24.34, reference=6.02), 3.26)
    assert found == pytest.approx(3.3 * 21.58, abs=1e-9)


def test_area_by_hand():
    """(900 + 2 x 147.22) um x (2 x 60 + 61.4 + 120) um at three cells, one decap_30p at each end, and 300 um x
    301.4 um more per cell."""
    assert cellcount.area(3) == pytest.approx(1194.44 * 301.4, abs=0.01)
    assert cellcount.area(4) - cellcount.area(3) == pytest.approx(300 * 301.4, abs=0.01)
    assert cellcount.area(3, peaking_length=60.0) == pytest.approx(1194.44 * 241.4, abs=0.01)


def test_drawn_size_of_nothing_raises():
    class Empty:
        name = "empty"

        def drawing(self):
            return type("Drawn", (), {"rects": []})()

    with pytest.raises(StudyError, match="no shapes"):
        cellcount.drawn_size(Empty())


# the script

def fake_result(case):
    measured = figures.Figures(12.0, 60.0, 15.0, 15.0, 10.0, 1.0, 3.0)
    bench = bias_result(case.cells)
    return cellcount.Result(case, measured, bench, bench, 70.0, cellcount.area(case.cells))


def test_script_fails_on_a_failed_case(monkeypatch, tmp_path, capsys):
    broken = cellcount.Case("slow", 4, cellcount.PER_CELL)

    def run(case, folder, draw):
        if case == broken:
            raise stability.StabilityError("ngspice exited with 1")
        return fake_result(case)

    monkeypatch.setattr(cellcount, "overhead", lambda folder: cellcount.Overhead(21.57, (6.1, 6.1, 6.1)))
    monkeypatch.setattr(cellcount, "run", run)
    assert script.main(["--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert f"cell_count: {broken.label()} failed: ngspice exited with 1" in captured.err
    assert "4 cells failed and are left out" in captured.out

    monkeypatch.setattr(cellcount, "run", lambda case, folder, draw: fake_result(case))
    assert script.main(["--folder", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    assert captured.out.count("Chosen cell count") == 1


def test_a_case_outside_the_vce_range_is_a_row(monkeypatch, tmp_path, capsys):
    """A case whose devices leave the model card's range is named with its VCEs and left out of the choice, and the
    script still passes; the same case failing in any other way fails it."""
    high = cellcount.Case("fast", 2, cellcount.PER_CELL)

    def run(case, folder, draw, error=stability.VceError):
        if case == high:
            bench = bias_result(2)
            raise error("fast, 6.116 mA: the CB VCE of cell 1 is 1.743 V, outside 0.3 V to 1.6 V",
                        dataclasses.replace(bench, cb_vce=(1.743, 1.70)))
        return fake_result(case)

    monkeypatch.setattr(cellcount, "overhead", lambda folder: cellcount.Overhead(21.57, (6.1, 6.1, 6.1)))
    monkeypatch.setattr(cellcount, "run", run)
    assert script.main(["--folder", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    assert f"{high.label()} is not biased: fast, 6.116 mA: the CB VCE of cell 1 is 1.743 V" in captured.out
    assert "2 cells could not be biased and are left out" in captured.out
    row = [line for line in captured.out.splitlines() if "not biased" in line and line.startswith("2 ")]
    assert len(row) == 1 and row[0].split()[-1] == "1.743"

    monkeypatch.setattr(cellcount, "run", lambda case, folder, draw: run(case, folder, draw,
                                                                          lambda message, _: StudyError(message)))
    assert script.main(["--folder", str(tmp_path)]) == 1


def test_script_fails_without_the_overhead(monkeypatch, tmp_path, capsys):
    def broken(folder):
        raise StudyError("no supply_ma")

    monkeypatch.setattr(cellcount, "overhead", broken)
    assert script.main(["--folder", str(tmp_path)]) == 1
    assert "bias_reference and the divider failed: no supply_ma" in capsys.readouterr().err


# ngspice

def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


@pytest.fixture(scope="module")
def three_cells(tmp_path_factory):
    need_ngspice()
    folder = tmp_path_factory.mktemp("three_cells")
    amplifier = stability.Amplifier("tt", cells=3)
    bench = stability.bias(amplifier, cellcount.PER_CELL, folder / "op")
    return amplifier, bench, stability.scattering(amplifier, bench.reference, folder / "ac"), folder


def devices(amplifier, reference, folder):
    """The small-signal values of the first CE device and of the bench's bias diode as ngspice prints them (show and
    showmod), by device."""
    parameters = ("gm", "gpi", "cbe", "cbep", "cbc", "cbcp")
    model = ("re", "rbx", "rbi")
    names = {"cell": "q.xcell1.xq1.qnpn13g2", "diode": "q.xqbias.qnpn13g2"}
    control = "".join(f"show {device} : {' '.join(parameters)}\nshowmod {device} : {' '.join(model)}\n"
                      for device in names.values())
    deck = f"{amplifier.title('op')}{amplifier.netlist(reference)}.control\nop\n{control}.endc\n.end\n"
    output = ngspice.run(deck, stability.prepared(folder), name="op.sp", env=stability.ENV)
    found = {}
    for key, device in names.items():
        block = re.search(rf"device\s+{re.escape(device)}\n(.*?)\n\n", output, re.S)
        assert block, f"ngspice printed no show block for {device}"
        values = dict(re.findall(r"^\s+(\w+)\s+(\S+)\s*$", block.group(1), re.M))
        found[key] = {name: float(values[name]) for name in parameters}
    models = re.findall(r"^\s+model \S+\n\n(.*?)\n\n", output, re.S | re.M)
    assert len(models) == 2, "ngspice printed no showmod block for each device"
    for key, block in zip(names, models):
        values = dict(re.findall(r"^\s+(\w+)\s+(\S+)\s*$", block, re.M))
        found[key].update({name: float(values[name]) for name in model})
    return found


def test_port_sense(three_cells):
    """Reverse transmission lies tens of dB under forward over 1 to 100 GHz."""
    _, _, found, _ = three_cells
    band = (found.frequency >= 1e9) & (found.frequency <= 100e9)
    isolation = figures.decibels(found.s21[band]) - figures.decibels(found.s12[band])
    assert isolation.min() > 40


def test_input_match_at_1ghz_by_hand(three_cells):
    """S11 at 1 GHz from the input node. The termination returns to vbe, which the bench's bias diode (re + 1/gm +
    rb/beta) and the 5 pF decap hold; the three cells each add rb + Zpi + re (1 + gm Zpi) and their Cmu; the input line
    is its total series R and L split about its total C. A termination straight to ground in parallel with rpi / 3
    would read -30.7 dB."""
    amplifier, bench, found, folder = three_cells
    values = devices(amplifier, bench.reference, folder / "show")
    omega = 2 * math.pi * 1e9
    diode, cell = values["diode"], values["cell"]

    def base(device):
        return device["rbx"] + device["rbi"]

    termination = rppd.resistance(5.74, 0.835)
    decap = MIM_SERIES + 1 / (1j * omega * mim_capacitance(57.68, 57.68) * 1e-12)
    held = diode["re"] + 1 / (diode["gm"] + diode["gpi"]) + base(diode) * diode["gpi"] / diode["gm"]
    vbe = 1 / (1 / held + 1 / decap)
    pi = 1 / (cell["gpi"] + 1j * omega * (cell["cbe"] + cell["cbep"]))
    each = 1 / (base(cell) + pi + cell["re"] * (1 + cell["gm"] * pi)) + 1j * omega * (cell["cbc"] + cell["cbcp"])
    line = linemodel.line(amplifier.lines.input_width)
    length = amplifier.lines.along(amplifier.cells) * 1e-6
    series, capacitance = line.series_impedance(1e9) * length, line.capacitance() * length
    end = series / 2 + termination + vbe
    node = 1 / (1j * omega * capacitance + amplifier.cells * each + 1 / end)
    port = 1 / (1j * omega * stability.DC_BLOCK) + series / 2 + node
    by_hand = figures.decibels((port - 50) / (port + 50))

    at = int(numpy.argmin(numpy.abs(found.frequency - 1e9)))
    assert found.frequency[at] == pytest.approx(1e9)
    assert figures.decibels(found.s11[at]) == pytest.approx(by_hand, abs=0.5)
    assert figures.decibels(found.s22[at]) < by_hand - 10


def test_power_against_reference_bench(tmp_path):
    """The library's draw against its parts: 2.061 mA for bias_reference and 3.3 V over the divider's 2.8 kohm, and
    the three-cell tt power against 3.3 V x (3 x 6.116 mA + that)."""
    need_ngspice()
    found = cellcount.overhead(tmp_path / "overhead")
    divider = 3.3 / 2800 * 1e3
    assert found.draw == pytest.approx(REFERENCE_DRAW + divider, rel=0.03)
    result = cellcount.run(cellcount.Case("tt", 3, cellcount.PER_CELL), tmp_path / "tt", found.draw)
    assert result.power_mw == pytest.approx(3.3 * (3 * cellcount.PER_CELL + REFERENCE_DRAW + divider), rel=0.02)
    assert result.summary()["cells"] == 3


@pytest.mark.parametrize("printed", ["ic1 = 6.1\nic2 = 6.1\n", "ic1 = 6.1\nic2 = nan\nic3 = 6.1\n",
                                     "ic1 = 6.1\nic2 = 6.1x\nic3 = 6.1\n"])
def test_a_missing_or_garbled_operating_point_fails_the_case(monkeypatch, tmp_path, printed):
    """The study's operating point with a figure missing or unreadable, as ngspice might print it."""
    found = {"ce_vce": 1.1, "cb_vce": 1.2, "cb_base": 2.0}
    lines = "".join(f"{name}{cell} = {value}\n" for name, value in found.items() for cell in (1, 2, 3))
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: printed + lines + "supply_ma = 24\nvbe_v = 0.9\n"
                        "cb_bias_v = 2.0\n")
    with pytest.raises(stability.StabilityError):
        cellcount.run(cellcount.Case("tt", 3, cellcount.PER_CELL), tmp_path, 3.262)


def figures_of(cells, gain, bandwidth, power=70.0):
    return {"cells": cells, "s21_mean_db": gain, "bw_3db_ghz": bandwidth, "pdc_mw": power}


def test_best_over_corners_takes_the_worst_corner():
    """At tt 5 cells have the greatest product (759 against 641 GHz), at slow 3 cells (477 against 374 GHz); the
    least over the corners is 3 cells' 477 GHz, whichever order the corners and the counts come in."""
    tt = [figures_of(3, 14.33, 123.3), figures_of(4, 15.69, 122.9), figures_of(5, 16.66, 111.5)]
    slow = [figures_of(3, 12.81, 109.1), figures_of(4, 14.03, 86.2), figures_of(5, 14.90, 67.3)]
    assert cellcount.best(tt) == 5 and cellcount.best(slow) == 3
    assert cellcount.best_over_corners({"tt": tt, "slow": slow}) == 3
    assert cellcount.best_over_corners({"slow": slow[::-1], "tt": tt[::-1]}) == 3


def test_best_over_corners_needs_every_corner():
    # 5 cells lead everywhere they ran, but miss the power row at slow, so 4 cells are chosen
    tt = [figures_of(4, 15.0, 100.0), figures_of(5, 16.0, 100.0)]
    slow = [figures_of(4, 14.0, 90.0), figures_of(5, 15.0, 90.0, power=80.01)]
    assert cellcount.best_over_corners({"tt": tt, "slow": slow}) == 4
    assert cellcount.best_over_corners({"tt": tt, "slow": slow[:1]}) == 4
    with pytest.raises(StudyError):
        cellcount.best_over_corners({"tt": tt[1:], "slow": slow[:1]})
    with pytest.raises(StudyError):
        cellcount.best_over_corners({})
    with pytest.raises(StudyError):
        cellcount.best_over_corners({"tt": tt, "slow": [figures_of(4, math.nan, 90.0)]})


def test_best_over_corners_tie_goes_to_fewer_cells():
    corners = {"tt": [figures_of(4, 14.0, 100.0), figures_of(3, 14.0, 100.0)],
               "slow": [figures_of(3, 12.0, 80.0), figures_of(4, 12.0, 80.0)]}
    assert cellcount.best_over_corners(corners) == 3
