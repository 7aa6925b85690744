import dataclasses
import importlib.util
import itertools
import math
import re
import shutil
import sys
import types

import numpy
import pytest

from conftest import ROOT
from lavwideband.primitives import Cascode
from lavwideband import linemodel, ngspice, rppd, stability
from lavwideband.primitives.cascode import mim_capacitance

CASES = ROOT / "tests" / "cases" / "stability"
spec = importlib.util.spec_from_file_location("ringing_study", ROOT / "scripts" / "ringing_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

MIM_SERIES = 0.055  # series resistor of cap_cmim in the kit's model card
LOOPS = stability.Loops(10.0, 3.0, 20.0)  # unequal, so that a swapped part shows


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def top_level(text):
    """The netlist's lines outside every .subckt."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith(".subckt"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif not inside:
            lines.append(line)
    return lines


def inductors(text):
    """{element name: pH} of every inductor on the top level."""
    found = {}
    for line in top_level(text):
        if line.startswith("L"):
            name, _, _, value = line.split()
            found[name] = float(value.rstrip("p"))
    return found


def base_impedance(amplifier, cell, frequency, folder):
    """Impedance into one cell's CB base with both devices of every cascode removed."""
    need_ngspice()
    lines = amplifier.netlist(6.0).splitlines()
    devices = [line for line in lines if line.startswith(("XQ1 mid b gnd gnd ", "XQ2 c bcb mid gnd "))]
    assert len(devices) == 2
    netlist = (stability.corner(amplifier.corner).libraries() + "\n".join(line for line in lines if line not in devices)
               + f"\nItest 0 bcb{cell} dc 0 ac 1\n")
    [(found, [impedance])] = ngspice.ac(netlist, [f"v(bcb{cell})"], f"lin 1 {frequency:g} {frequency:g}",
                                        stability.prepared(folder), timeout=120, env=stability.ENV)
    assert found == pytest.approx(frequency)
    return impedance


def by_hand(loops, frequency, branch=True):
    """L_shared + (L_decap + C_decap) || (L_branch + R + C_damp) || the 1 kohm feed, the caps with their 55 mohm."""
    omega = 2 * math.pi * frequency
    capacitance = mim_capacitance(25.77, 25.77) * 1e-12
    decap = MIM_SERIES + 1j * omega * loops.decap * 1e-12 + 1 / (1j * omega * capacitance)
    damping = rppd.resistance(10.0, 0.5) + MIM_SERIES + 1j * omega * loops.branch * 1e-12 + 1 / (1j * omega * capacitance)
    admittance = 1 / decap + 1 / stability.CB_FEED + (1 / damping if branch else 0)
    return 1j * omega * loops.shared * 1e-12 + 1 / admittance


# cell parts

def test_cell_parts_from_the_cascode():
    parts = stability.cell_parts()
    loops = Cascode.default().loops()
    assert parts.loops == pytest.approx(stability.Loops(*(loops[key].picohenry for key in ("shared", "decap", "branch"))))
    assert parts.nx == 4
    assert ".subckt cascode c b bcb gnd\nXQ1 mid b gnd gnd npn13G2 Nx=4 le=0.9e-6 we=0.07e-6\n" \
           "XQ2 c bcb mid gnd npn13G2 Nx=4 le=0.9e-6 we=0.07e-6\n.ends cascode\n" in parts.spice
    assert ".subckt base_decap p gnd\nXC1 p gnd cap_cmim w=25.77e-6 l=25.77e-6\n.ends base_decap\n" in parts.spice
    assert (".subckt damping p gnd\nXR1 p mid gnd rppd w=10e-6 l=0.5e-6 b=0\n"
            "XC1 mid gnd cap_cmim w=25.77e-6 l=25.77e-6\n.ends damping\n") in parts.spice
    assert " m=" not in parts.spice


def test_cell_parts_follow_the_branch():
    """40 ohm on a 10 um rppd: (40 - 70 / 10) 10.012 / 260 = 1.27 um long."""
    text = stability.cell_parts(40.0, 0.5).spice
    assert "XR1 p mid gnd rppd w=10e-6 l=1.27e-6 b=0\n" in text
    assert "XC1 mid gnd cap_cmim w=18.2e-6 l=18.2e-6\n" in text
    assert "XC1 p gnd cap_cmim w=25.77e-6 l=25.77e-6\n" in text


@pytest.mark.parametrize("resistance, capacitance", [(9.9, 1.0), (40.1, 1.0), (20.0, 0.49), (20.0, 2.01)])
def test_branch_outside_its_range_refused(resistance, capacitance):
    with pytest.raises(ValueError, match="outside its range"):
        stability.cell_parts(resistance, capacitance)


# stitching

def test_stitched_base_by_hand(tmp_path):
    """At 30 GHz the base of cell 2 sees 1.084 - j2.503 ohm with 10, 3 and 20 pH. Every other assignment of the three
    inductances to the three places lies 18 % or more away."""
    impedance = base_impedance(stability.Amplifier("tt", LOOPS), 2, 30e9, tmp_path / "run")
    expected = by_hand(LOOPS, 30e9)
    assert abs(expected - complex(1.084, -2.503)) < 0.002
    assert abs(impedance - expected) < 0.01 * abs(expected)
    for order in itertools.permutations(dataclasses.astuple(LOOPS)):
        if order != dataclasses.astuple(LOOPS):
            assert abs(impedance - by_hand(stability.Loops(*order), 30e9)) > 0.15 * abs(expected)


def test_branch_removed_by_hand(tmp_path):
    """Without the branch the base sees the 20 pH path to the decap alone, 0.060 - j1.534 ohm at 30 GHz, against
    0.265 - j1.460 ohm with the branch kept."""
    options = study.arguments(["--no-branch", "--shared", "3.2", "--decap", "3.1", "--branch", "8.1"])
    case = study.cases(options)[0]
    amplifier = study.amplifier(case, options)
    text = amplifier.netlist(6.0)
    assert not [line for line in top_level(text) if line.startswith(("Lbranch", "Xdamping"))]
    assert sorted(inductors(text)) == sorted(f"{part}{cell}" for part in ("Lshared", "Ldecap")
                                                              for cell in (1, 2, 3))
    loops = stability.Loops(3.2, 16.8, 8.1)
    impedance = base_impedance(amplifier, 3, 30e9, tmp_path / "run")
    expected = by_hand(loops, 30e9, branch=False)
    assert abs(expected - complex(0.060, -1.534)) < 0.002
    assert abs(impedance - expected) < 0.01 * abs(expected)
    assert abs(impedance - by_hand(loops, 30e9)) > 0.1 * abs(expected)


@pytest.mark.parametrize("scale", [1.0, 1.5, 2.0])
def test_scale_multiplies_every_part(scale):
    options = study.arguments(["--scale", f"{scale:g}", "--corner", "tt", "--current", "6.116", "--shared", "3.2",
                               "--decap", "3.1", "--branch", "8.1"])
    [case] = study.cases(options)
    found = inductors(study.amplifier(case, options).netlist(6.0))
    expected = {"Lshared": 3.2, "Ldecap": 3.1, "Lbranch": 8.1}
    assert found == pytest.approx({f"{part}{cell}": value * scale for part, value in expected.items()
                                   for cell in (1, 2, 3)})


def test_loops_from_the_options():
    options = study.arguments(["--shared", "4", "--decap", "5", "--branch", "11", "--scale", "2"])
    amplifier = study.amplifier(study.cases(options)[0], options)
    assert amplifier.loops == stability.Loops(8.0, 10.0, 22.0)


# corners

def test_corners_of_the_lock():
    corners = stability.corners()
    assert corners["tt"] == stability.Corner("tt", "typ", "typ", "typ", 27.0, 3.3, "tt")
    assert corners["slow"] == stability.Corner("slow", "wcs", "wcs", "wcs", 85.0, 3.0, "ss")
    assert corners["fast"] == stability.Corner("fast", "bcs", "bcs", "bcs", -40.0, 3.6, "ff")
    assert corners["fast"].libraries() == (".lib cornerHBT.lib hbt_bcs\n.lib cornerRES.lib res_bcs\n"
                                           ".lib cornerCAP.lib cap_bcs\n.lib cornerMOShv.lib mos_ff\n.temp -40\n")


def test_missing_corner_fails():
    with pytest.raises(stability.StabilityError, match="no corner 'typical'"):
        stability.corner("typical")
    with pytest.raises(stability.StabilityError, match="no corner 'typical'"):
        stability.Amplifier("typical").netlist(6.0)
    with pytest.raises(SystemExit):
        study.arguments(["--corner", "tt", "typical"])


# decks

def test_transient_deck():
    deck = stability.Amplifier("fast").transient_deck(6.0, stability.STIMULI[0])
    assert ".options method=trap\n" in deck
    assert "\ntran 2e-13 5e-10 0 2e-13\n" in deck
    assert "\nwrdata ringing.txt v(c1) v(c2) v(c3) v(bcb1) v(bcb2) v(bcb3)\n" in deck
    assert ".lib cornerHBT.lib hbt_bcs\n" in deck and ".temp -40\n" in deck and "\nVcc vcc 0 3.6\n" in deck
    assert "\nVin src 0 dc 0 pulse(0 0.01 1e-12 5e-13 5e-13 1.5e-12 1)\n" in deck
    assert "Ikick" not in deck


@pytest.mark.parametrize("cell", [1, 2, 3])
def test_kick_into_its_collector(cell):
    deck = stability.Amplifier().transient_deck(6.0, stability.STIMULI[cell])
    assert f"\nIkick 0 c{cell} dc 0 pulse(0 0.0001 1e-12 2e-13 2e-13 8e-13 1)\n" in deck
    assert "\nVin src 0 dc 0\n" in deck
    assert re.search(rf"^Xcell{cell} c{cell} b{cell} bcb{cell} 0 cascode$", deck, re.M)
    assert re.search(rf"^Xpeak{cell} c{cell} o{cell} tl_w3_l60$", deck, re.M)


def test_lines_where_stated():
    text = stability.Amplifier().netlist(6.0)
    for line in ("Xin0 in0 b1 tl_w4_l150", "Xin1 b1 b2 tl_w4_l300", "Xin2 b2 b3 tl_w4_l300", "Xin3 b3 in_end tl_w4_l150",
                 "Xtin in_end vbe 0 termination_in", "Xtout vcc out0 0 termination_out", "Xout0 out0 o1 tl_w8_l150",
                 "Xout3 o3 out tl_w8_l150", "Ibias vcc vbe 6m", "XQbias vbe vbe 0 0 npn13G2 Nx=4",
                 "Rsrc src port_in 50", "Rload port_out 0 50", "Rcb2 cbias s2 1000", "Ecb cbias 0 vcc 0 0.618"):
        assert re.search(rf"^{re.escape(line)}$", text, re.M), line
    assert "* tl_w8_l300: TopMetal2 line 8 um wide, 300 um long, 4 sections\n" in text


def test_window_start_by_hand():
    """Twice 900 um of the 4 um and the 8 um line and 60 um of the 3 um line, at the square roots of their effective
    permittivities (3.384, 3.458 and 3.359) over c: 2 (5.519 + 5.579 + 0.367) ps = 22.93 ps."""
    assert stability.Lines().round_trip() == pytest.approx(22.93e-12, rel=0.002)
    start = stability.Amplifier().start(stability.STIMULI[0])
    assert start == pytest.approx(3.5e-12 + 22.93e-12 + 50e-12, rel=0.001)
    assert stability.Amplifier().start(stability.STIMULI[1]) == pytest.approx(2.2e-12 + 22.93e-12 + 50e-12, rel=0.001)


@pytest.mark.parametrize("loops", [stability.Loops(3.2, 0.0, 8.1), stability.Loops(-1.0, 3.1, 8.1),
                                   stability.Loops(3.2, 3.1, math.nan)])
def test_bad_inductance_refused(loops):
    with pytest.raises(stability.StabilityError, match="inductance"):
        stability.Amplifier(loops=loops).netlist(6.0)


# operating point

def test_figures_read():
    names = [f"{name}{cell}" for cell in (1, 2, 3) for name in ("ic", "ce_vce", "cb_vce", "cb_base")]
    found = stability.figures((CASES / "op_complete.txt").read_text(), names + ["supply_ma", "vbe_v"], "case")
    assert found["ic2"] == 6.116 and found["cb_vce3"] == 1.25 and found["vbe_v"] == 0.912


@pytest.mark.parametrize("case", ["op_missing.txt", "op_garbled.txt", "op_nan.txt", "op_empty.txt"])
def test_figures_missing_or_garbled_fail(case):
    names = [f"{name}{cell}" for cell in (1, 2, 3) for name in ("ic", "ce_vce", "cb_vce", "cb_base")]
    with pytest.raises(stability.StabilityError):
        stability.figures((CASES / case).read_text(), names + ["supply_ma", "vbe_v"], case)


def made_bias(ce_vce=(1.1, 1.1, 1.1), cb_vce=(1.2, 1.2, 1.2), collectors=(6.0, 6.0, 6.0)):
    return stability.Bias("tt", 6.0, 6.0, collectors, ce_vce, cb_vce, (2.0, 2.0, 2.0), 24.0, 1)


@pytest.mark.parametrize("ce_vce, cb_vce, passes", [
    ((0.301, 1.1, 1.1), (1.2, 1.2, 1.2), True),
    ((1.1, 1.1, 0.299), (1.2, 1.2, 1.2), False),
    ((1.1, 1.1, 1.1), (1.2, 1.599, 1.2), True),
    ((1.1, 1.1, 1.1), (1.601, 1.2, 1.2), False),
])
def test_vce_range_edges(ce_vce, cb_vce, passes):
    if passes:
        stability.check_vce(made_bias(ce_vce, cb_vce))
    else:
        with pytest.raises(stability.StabilityError, match="VCE of cell"):
            stability.check_vce(made_bias(ce_vce, cb_vce))


@pytest.mark.parametrize("collectors", [(6.03, 5.94, 6.0), (5.94, 6.03, 6.0)])
def test_deviation_largest_magnitude_either_order(collectors):
    assert made_bias(collectors=collectors).deviation() == pytest.approx(-1.0)


def test_bias_reaches_the_current(tmp_path):
    """At tt every CE device carries 6.116 mA within 1 %. By hand, the supply carries the reference and the three
    CB collector currents, each the CE current less a base current of a few uA. The CB base sits 2.04 V less its base
    current through 1 kohm."""
    need_ngspice()
    result = stability.bias(stability.Amplifier("tt"), 6.116, tmp_path)
    assert all(abs(current / 6.116 - 1) <= 0.01 for current in result.collectors)
    assert (result.supply_current - result.reference) / 3 == pytest.approx(6.116, rel=0.01)
    assert all(2.0 < value < 2.04 for value in result.cb_base)
    assert all(0.9 < value < 1.3 for value in result.ce_vce)


@pytest.mark.parametrize("current", [0.0, -6.116, math.inf])
def test_bad_current_refused(tmp_path, current):
    with pytest.raises(stability.StabilityError, match="cell current"):
        stability.bias(stability.Amplifier("tt"), current, tmp_path)


# study

@pytest.mark.parametrize("argv, count", [([], 36), (["--no-branch"], 9), (["--scale", "1.5"], 9),
                                         (["--scale", "1.5", "--no-branch"], 18),
                                         (["--corner", "fast", "--current", "7.03", "--scale", "1", "2"], 2)])
def test_case_selection(argv, count):
    selected = study.cases(study.arguments(argv))
    assert len(selected) == count == len(set(selected))


@pytest.mark.parametrize("argv", [["--current", "6.1mA"], ["--scale"], ["--scale", "0"], ["--damping-resistance", "45"],
                                  ["--damping-capacitance", "0.4"], ["--shared", "-1"], ["--shared", "3", "--undamped", "2.9"],
                                  ["--feed", "0"], ["--nonsense"]])
def test_garbled_arguments(argv):
    with pytest.raises(SystemExit) as stopped:
        study.arguments(argv)
    assert stopped.value.code != 0


def figures(ratio, decay, node="v(c1)", fit_node="v(bcb1)", frequency=250e9):
    windows = types.SimpleNamespace(ratio=ratio, name=node)
    return stability.Ringing(windows, types.SimpleNamespace(decay=decay, frequency=frequency), fit_node)


@pytest.mark.parametrize("order", [["input", "kick1"], ["kick1", "input"]])
def test_case_figure_either_order(order):
    """The worst window is in one run and the least-damped fit in the other, whichever comes first."""
    made = {"input": figures(0.42, 0.31), "kick1": figures(0.27, 0.38)}
    worst, least = study.case_figure({name: made[name] for name in order})
    assert (worst, least) == ("input", "kick1")


@pytest.fixture
def fake_study(monkeypatch):
    """The study with the bias, the runs and the agreement made up, so that only its own bookkeeping runs."""
    ringing = types.ModuleType("lavwideband.ringing")
    ringing.agree = lambda ratio, decay: abs(ratio - decay) <= 0.05
    monkeypatch.setitem(sys.modules, "lavwideband.ringing", ringing)
    import lavwideband
    monkeypatch.setattr(lavwideband, "ringing", ringing, raising=False)
    monkeypatch.setattr(study.stability, "bias", lambda amplifier, current, folder: stability.Bias(
        amplifier.corner, current, current * 0.99, (current,) * 3, (1.1,) * 3, (1.25,) * 3, (2.0,) * 3, 24.0, 2))
    failing = set()

    def run(case, stimulus, reference, options, root):
        if (case.scale, stimulus.name) in failing:
            raise stability.StabilityError("ngspice exited with 1")
        ratio = 0.1 * (case.scale or 9) + 0.01 * (stimulus.cell or 0)
        return figures(ratio, ratio + 0.02, f"v(c{stimulus.cell or 1})", "v(bcb2)"), 0.5

    monkeypatch.setattr(study, "one_run", run)
    return failing


def table_rows(text):
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()
            if line.startswith("| tt |") and "mA |" in line and "Operating" not in line]


def test_table_rows(fake_study, capsys, tmp_path):
    assert study.main(["--corner", "tt", "--current", "6.116", "--folder", str(tmp_path)]) == 0
    rows = [row for row in table_rows(capsys.readouterr().out) if len(row) == 9]
    assert rows == [
        ["tt", "1", "6.116 mA", "0.130", "0.150", "250 GHz", "v(c3), kick3", "v(bcb2), kick3", "yes"],
        ["tt", "1.5", "6.116 mA", "0.180", "0.200", "250 GHz", "v(c3), kick3", "v(bcb2), kick3", "yes"],
        ["tt", "2", "6.116 mA", "0.230", "0.250", "250 GHz", "v(c3), kick3", "v(bcb2), kick3", "yes"],
        ["tt", "no branch", "6.116 mA", "0.930", "0.950", "250 GHz", "v(c3), kick3", "v(bcb2), kick3", "yes"],
    ]


def test_failed_run_names_the_case(fake_study, capsys, tmp_path):
    fake_study.add((1.5, "kick2"))
    assert study.main(["--corner", "tt", "--current", "6.116", "--folder", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    rows = [row for row in table_rows(out) if len(row) == 9]
    assert [row[1] for row in rows] == ["1", "2", "no branch"]
    assert "ringing_study: tt, scale 1.5, 6.116 mA, kick2 failed: ngspice exited with 1" in err


def test_failed_bias_names_the_point(fake_study, monkeypatch, capsys, tmp_path):
    def refused(amplifier, current, folder):
        raise stability.StabilityError("the CB VCE of cell 1 is 1.601 V")

    monkeypatch.setattr(study.stability, "bias", refused)
    assert study.main(["--corner", "fast", "--current", "5.2", "--folder", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "ringing_study: bias at fast, 5.2 mA failed" in err
    assert "Window ratio" not in out


# measurement of one run

def ringing_file(path, modes):
    """A waveform file as the transient deck writes it, each probe a decaying sine from 5 ps: {probe: (f, decay)};
    a probe without its own mode gets a blip at 300 GHz that decays by 1e-3 per window."""
    step, stop = 0.2e-12, stability.STOP
    names = stability.probes()
    lines = ["time " + " ".join(names)]
    for index in range(round(stop / step) + 1):
        moment = index * step
        row = []
        for name in names:
            value = 1.0
            if moment > 5e-12:
                frequency, decay = modes.get(name, (300e9, 1e-3))
                sigma = -math.log(decay) / stability.WINDOW
                value += 1e-3 * math.exp(-sigma * (moment - 5e-12)) * math.sin(2 * math.pi * frequency * (moment - 5e-12))
            row.append(f"{value:.12e}")
        lines.append(f"{moment:.12e} " + " ".join(row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_measure_takes_the_worst_node_and_the_least_damped_mode(tmp_path):
    """v(c2) rings at 200 GHz and 0.45 per window, v(bcb1) at 250 GHz and 0.3, the rest fall under the floor within
    a window; the run's figures come from v(c2) both ways, and the still nodes need no fit."""
    modes = {"v(c2)": (200e9, 0.45), "v(bcb1)": (250e9, 0.3)}
    found = stability.measure(ringing_file(tmp_path / "run.txt", modes), 30e-12)
    assert found.windows.name == "v(c2)" and found.windows.ratio == pytest.approx(0.45, abs=0.03)
    assert found.fit_node == "v(c2)"
    assert found.fit.decay == pytest.approx(0.45, rel=0.02) and found.fit.frequency == pytest.approx(200e9, rel=0.01)


def test_measure_refuses_a_ringing_node_without_a_mode(tmp_path):
    """A node still ringing at 600 GHz, above the fit's ceiling, has no mode to report, which must not pass as
    decayed."""
    with pytest.raises(Exception, match="rings"):
        stability.measure(ringing_file(tmp_path / "run.txt", {"v(c3)": (600e9, 0.6)}), 30e-12)


# driving-point impedance

def tanks(frequency, *modes):
    """Parallel RLC tanks in series, each (f0, Q, R), whose poles lie at f0 (sqrt(1 - 1/4Q^2) + j/2Q)."""
    return sum(resistance / (1 + 1j * q * (frequency / centre - centre / frequency))
               for centre, q, resistance in modes)


def test_sharpest_peak_of_a_tank():
    """A lone tank's |Z| falls to half power at Q (f/f0 - f0/f) = +-1, exactly f0/Q apart."""
    frequency = numpy.linspace(100e9, 500e9, 4001)
    impedance = tanks(frequency, (160e9, 4.0, 100.0), (250e9, 25.0, 200.0), (400e9, 2.0, 60.0))
    peak, width = stability.sharpest_peak(frequency, impedance)
    assert peak == pytest.approx(250e9, abs=0.1e9)
    assert width == pytest.approx(10e9, rel=0.01)


def test_least_damped_of_overlapping_tanks():
    """Two tanks 4 GHz apart merge into one peak of |Z| whose half-power width is no tank's own. The fit still gives
    250 GHz at Q 25, and not the 254 GHz tank at Q 15."""
    frequency = numpy.linspace(230e9, 270e9, 201)
    impedance = tanks(frequency, (160e9, 4.0, 100.0), (250e9, 25.0, 200.0), (254e9, 15.0, 150.0))
    peak, width = stability.sharpest_peak(frequency, impedance)
    assert abs(peak / width / 25 - 1) > 0.1
    pole = stability.fitted_pole(frequency, impedance)
    assert abs(pole) == pytest.approx(250e9, rel=1e-4)
    assert abs(pole) / (2 * pole.imag) == pytest.approx(25.0, rel=1e-3)


@pytest.mark.parametrize("low, high", [(100e9, 200e9), (246e9, 300e9)])
def test_sweep_without_a_whole_peak_refused(low, high):
    """The first sweep ends below the tank. The second starts above its lower half-power point at 245 GHz."""
    frequency = numpy.linspace(low, high, 401)
    with pytest.raises(stability.StabilityError, match="no peak"):
        stability.sharpest_peak(frequency, tanks(frequency, (250e9, 25.0, 200.0)))


def test_unfitted_sweep_refused():
    frequency = numpy.linspace(230e9, 270e9, 201)
    noise = numpy.array([1, 1j]) @ numpy.random.default_rng(1).normal(size=(2, 201))
    with pytest.raises(stability.StabilityError, match="no rational fit"):
        stability.fitted_pole(frequency, noise)


@pytest.mark.parametrize("corner, run", [
    ("tt", "kick1"), ("fast", "kick1"), ("fast", "input"),
    pytest.param("tt", "input", marks=pytest.mark.xfail(strict=True, reason=(
        "miss: the input run's least-damped fit, the study's figure at tt, reads 0.245 at 254 GHz at v(bcb1), 31 % "
        "above the ac mode's 0.186 at 259.6 GHz. The same record fitted at order 24 instead of the automatic 16 gives "
        "0.194 at 257.3 GHz, so at its own order the pencil does not part that mode from the cells' 254 GHz mode."))),
])
def test_resonance_against_the_kick(tmp_path, corner, run):
    """At 6.116 mA the least-damped pole of v(c1) with 1 A ac into c1 lies at 259.6 GHz, Q 24.3 (tt) and 266.2 GHz,
    Q 79.9 (fast). The transient's 0.2 ps trapezoidal step reads a mode 0.9 % low in frequency and a little less
    damped (the tt mode reads 0.193 at v(c1) after kick1), and at 0.05 ps the kick1 run meets the ac figures within
    0.1 % in frequency and 0.3 % in decay. The least-damped fit over six nodes reads higher still, 0.195 at v(bcb2)
    after kick1 at tt and 0.638 at v(c1) after the input pulse at fast, 5 % and 8 % above the ac figures. So 2 % on the
    frequency and 15 % on the decay leave room for these, while the decay with Q or the frequency off by a factor of 2
    lies outside after kick1 at both corners."""
    need_ngspice()
    amplifier = stability.Amplifier(corner)
    reference = stability.bias(amplifier, 6.116, tmp_path / "bias").reference
    [stimulus] = [stimulus for stimulus in stability.STIMULI if stimulus.name == run]
    transient = stability.measure(stability.transient(amplifier, reference, stimulus, tmp_path / run),
                                  amplifier.start(stimulus))
    found = stability.resonance(amplifier, reference, tmp_path / "ac")
    deck = (tmp_path / "ac" / "fine" / "deck.sp").read_text()
    assert "\nIkick 0 c1 dc 0 ac 1\n" in deck and "pulse" not in deck
    assert found.frequency == pytest.approx(transient.fit.frequency, rel=0.02)
    assert found.decay == pytest.approx(transient.fit.decay, rel=0.15)
