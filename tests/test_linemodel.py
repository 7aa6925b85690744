import cmath
import dataclasses
import importlib.util
import math
import re

import pytest

from conftest import ROOT
from lavwideband import linemodel, magic, ngspice, stack
from lavwideband.linemodel import LineModelError
from lavwideband.primitives import Microstrip
from lavwideband.render import render_gds
from lavwideband.stack import Layer

AMPLIFIER_WIDTHS = (3.0, 4.0, 8.0)


@pytest.fixture(scope="module")
def kit():
    return stack.read()


def restacked(kit, beside=None, cover=None):
    return dataclasses.replace(kit, beside=beside or kit.beside, cover=cover or kit.cover)


# limit cases of the cover weighting

@pytest.mark.parametrize("width", [2.0, 4.0, 8.0, 20.0])
def test_no_cover_gives_the_slab_model(kit, width):
    bare = restacked(kit, beside=Layer("air", kit.strip_thickness, 1.0), cover=(Layer("air", 5.0, 1.0),))
    model = linemodel.line(width, bare)
    assert model.permittivity() == pytest.approx(model.slab(), rel=1e-12)


@pytest.mark.parametrize("width", [2.0, 4.0, 8.0, 20.0])
def test_oxide_everywhere_gives_the_oxide(kit, width):
    oxide = restacked(kit, cover=(Layer("oxide", 5.0, kit.permittivity),))
    assert linemodel.line(width, oxide).permittivity() == pytest.approx(kit.permittivity, rel=1e-12)


def test_cover_raises_the_permittivity_in_order(kit):
    model = linemodel.line(4.0, kit)
    nitride_only = linemodel.line(4.0, restacked(kit, beside=Layer("air", 3.0, 1.0)))
    assert model.slab() < nitride_only.permittivity() < model.permittivity() < kit.permittivity


def test_field_study_of_the_review(kit):
    # quasi-static field solution quoted in the design review: slab 2.5 to 2.8, stack about 3.3, for 3 to 12 um
    for width in (3.0, 12.0):
        model = linemodel.line(width, kit)
        assert 2.45 <= model.slab() <= 2.85
        assert model.permittivity() == pytest.approx(3.3, rel=0.07)


# inductance and resistance against hand formulas

def test_air_impedance_against_the_narrow_strip_formula():
    # L' = mu0 / (2 pi) ln(8 h / w + w / 4 h) for a thin strip with w <= h
    for u in (0.2, 0.4, 1.0):
        hand = linemodel.MU0 / (2 * math.pi) * math.log(8 / u + u / 4)
        assert linemodel.air_impedance(u) / linemodel.C0 == pytest.approx(hand, rel=0.005)


def test_thickness_lowers_the_inductance(kit):
    thick = linemodel.line(4.0, kit).inductance()
    thin = linemodel.air_impedance(4.0 / kit.height) / linemodel.C0
    assert 0.8 * thin < thick < thin


def test_skin_depth_by_hand():
    # copper, 1.72e-8 ohm m, at 1 GHz: 2.09 um
    assert linemodel.skin_depth(1.72e-8, 1e9) == pytest.approx(2.09e-6, rel=0.005)


def test_strip_resistance_follows_the_skin_effect(kit):
    model = linemodel.line(4.0, kit)
    low, _ = model.resistances(40e9)
    high, _ = model.resistances(160e9)
    assert high / low == pytest.approx(2.0, rel=0.01)

    # between the whole perimeter and the bottom face alone carrying the current
    surface = kit.resistivity / linemodel.skin_depth(kit.resistivity, 40e9)
    assert surface / (2 * (4.0 + 3.0) * 1e-6) < low < surface / (4.0e-6)


def test_strip_resistance_never_below_dc(kit):
    strip, _ = linemodel.line(4.0, kit).resistances(1e6)
    assert strip == pytest.approx(kit.strip_sheet_resistance / 4e-6)


def test_ground_return_against_a_line_current(kit):
    # a line current at height h over a sheet returns with an effective width of 2 pi h
    _, ground = linemodel.line(4.0, kit).resistances(40e9)
    assert ground == pytest.approx(kit.ground_sheet_resistance / (2 * math.pi * kit.height * 1e-6), rel=0.15)


# Magic's total strip capacitance, the second computation of C'

def magic_capacitance(folder, width):
    """Magic's total C' in F/m from two lengths, so that the ends drop out."""
    totals = []
    for length in (150.0, 300.0):
        drawn = Microstrip.default(name="strip", width=width, length=length).drawing()
        gds = folder / f"strip_{width:g}_{length:g}.gds"
        render_gds(drawn).write(str(gds))
        totals.append(magic.strip_capacitance(gds, "strip", folder=folder / f"magic_{width:g}_{length:g}").total)
    return (totals[1] - totals[0]) / 150e-6


@pytest.mark.parametrize("width", [4.0, 8.0])
def test_capacitance_against_magic(kit, tmp_path, width):
    model = linemodel.line(width, kit)
    extracted = magic_capacitance(tmp_path, width)
    assert model.capacitance() == pytest.approx(extracted, rel=0.08, abs=0)

    # the slab model's C' lies outside the same band
    assert model.slab() / model.permittivity() * model.capacitance() < 0.88 * extracted


# validity range

def test_width_just_inside_the_range(kit):
    low, high = (ratio * kit.height for ratio in linemodel.WIDTH_RATIO)
    linemodel.line(math.ceil(low * 1000) / 1000, kit)
    linemodel.line(math.floor(high * 1000) / 1000, kit)


@pytest.mark.parametrize("side", [0, 1])
def test_width_just_outside_the_range(kit, side):
    edge = linemodel.WIDTH_RATIO[side] * kit.height
    width = edge - 0.005 if side == 0 else edge + 0.005
    with pytest.raises(LineModelError, match="outside the model's range"):
        linemodel.line(width, kit)


def test_thick_strip_refused(kit):
    thick = dataclasses.replace(kit, strip_thickness=kit.height * linemodel.THICKNESS_RATIO_MAX + 0.01)
    with pytest.raises(LineModelError, match="thickness ratio"):
        linemodel.line(4.0, thick)


@pytest.mark.parametrize("width", ["4", None, float("nan"), True])
def test_garbled_width(kit, width):
    with pytest.raises((LineModelError, TypeError, ValueError)):
        linemodel.Line(width, kit)


@pytest.mark.parametrize("length", [0, -5.0, "150", float("inf")])
def test_garbled_length(kit, length):
    with pytest.raises(LineModelError):
        linemodel.ladder("bad", linemodel.line(4.0, kit), length)


# the emitted ladder

def ladder_elements(text):
    return [line.split() for line in text.splitlines() if line and line[0] in "RLC"]


@pytest.mark.parametrize("width", AMPLIFIER_WIDTHS)
@pytest.mark.parametrize("length", [5.0, 60.0, 150.0, 300.0, 2000.0])
def test_ladder_sections(kit, width, length):
    model = linemodel.line(width, kit)
    text = linemodel.ladder("tl", model, length)
    limit = model.wavelength(100e9) / 20 / 1e-6
    count = model.sections(length)
    assert length / count <= limit
    assert count == 1 or length / (count - 1) > limit

    elements = ladder_elements(text)

    def total(pattern):
        return sum(float(element[-1]) for element in elements if re.fullmatch(pattern, element[0]))

    skin, skin_inductance, added = model.skin_branch()
    metres = length * 1e-6
    assert total(r"R\d+") == pytest.approx(model.dc_resistance() * metres, rel=1e-5, abs=0)
    assert total(r"Rs\d+") == pytest.approx(skin * metres, rel=1e-5, abs=0)
    assert total(r"Ls\d+") == pytest.approx(skin_inductance * metres, rel=1e-5, abs=0)
    assert total(r"L\d+") == pytest.approx((model.inductance() - added) * metres, rel=1e-5, abs=0)
    assert total(r"C\d+[ab]") == pytest.approx(model.capacitance() * metres, rel=1e-5, abs=0)


def test_ladder_has_two_pins_and_a_global_ground(kit):
    text = linemodel.ladder("tl", linemodel.line(4.0, kit), 300.0)
    assert re.search(r"^\.subckt tl p1 p2$", text, re.M)
    assert text.count(".subckt") == 1 and text.rstrip().endswith(".ends tl")
    for element in ladder_elements(text):
        if element[0][0] == "C":
            assert element[2] == "0"
        nodes = element[1:3]
        assert all(node in ("p1", "p2", "0") or re.fullmatch(r"[nmk]\d+", node) for node in nodes)


# the ladder's form: exact at DC, in the passband and at 40 GHz

def test_dc_resistance_by_hand(kit):
    """rho l / (w t) of the TopMetal2 strip; the unbounded ground of the model adds nothing at DC."""
    model, length = linemodel.line(8.0, kit), 300.0
    resistivity = kit.strip_sheet_resistance * kit.strip_thickness * 1e-6
    by_hand = resistivity * (length * 1e-6) / (8e-6 * kit.strip_thickness * 1e-6) + 0.0
    assert by_hand == pytest.approx(0.4125, rel=1e-3)
    assert model.dc_resistance() * length * 1e-6 == pytest.approx(by_hand, rel=1e-9)
    assert model.series_impedance(0.0) == pytest.approx(model.dc_resistance(), rel=1e-12)


@pytest.mark.parametrize("width", [2.0, 3.0, 4.0, 8.0, 20.0])
@pytest.mark.parametrize("frequency", [linemodel.PASSBAND_FREQUENCY, linemodel.RESISTANCE_FREQUENCY])
def test_series_impedance_at_its_points(kit, width, frequency):
    model = linemodel.line(width, kit)
    impedance = model.series_impedance(frequency)
    assert impedance.real == pytest.approx(model.resistance(frequency), rel=1e-9)
    if frequency == linemodel.RESISTANCE_FREQUENCY:
        assert impedance.imag == pytest.approx(2 * math.pi * frequency * model.inductance(), rel=1e-9)


def test_branch_refuses_a_rise_it_cannot_follow(kit, monkeypatch):
    model = linemodel.line(8.0, kit)
    monkeypatch.setattr(linemodel.Line, "resistance", lambda self, frequency=None: 5000.0)
    with pytest.raises(LineModelError, match="cannot follow"):
        model.skin_branch()


def test_op_drop_through_the_ladder(kit, tmp_path):
    """15 mA through 300 um of the 8 um line drops 15 mA times rho l / (w t), 6.19 mV."""
    model, length, current = linemodel.line(8.0, kit), 300.0, 15e-3
    resistivity = kit.strip_sheet_resistance * kit.strip_thickness * 1e-6
    by_hand = current * resistivity * (length * 1e-6) / (8e-6 * kit.strip_thickness * 1e-6)
    deck = (f"* ladder drop\n{linemodel.ladder('tl', model, length)}Vfeed a 0 dc 1\nXline a b tl\n"
            f"Iload b 0 dc {current}\n.control\nop\nprint v(a)-v(b)\n.endc\n.end\n")
    output = ngspice.run(deck, tmp_path)
    [drop] = re.findall(r"v\(a\)-v\(b\) = (\S+)", output)
    assert float(drop) == pytest.approx(by_hand, rel=0.01)


def open_and_short(folder, subcircuit, name, frequency):
    netlist = (f"{subcircuit}\nIopen 0 a dc 0 ac 1\nXopen a b {name}\n"
               f"Ishort 0 c dc 0 ac 1\nXshort c d {name}\nVshort d 0 0\n")
    [(_, (open_end, shorted))] = ngspice.ac(netlist, ["v(a)", "v(c)"], f"lin 1 {frequency} {frequency}", folder)
    return open_end, shorted


@pytest.mark.parametrize("width", AMPLIFIER_WIDTHS)
def test_ladder_impedance_and_delay_in_ngspice(kit, tmp_path, width):
    model, length, frequency = linemodel.line(width, kit), 300.0, 40e9
    open_end, shorted = open_and_short(tmp_path, linemodel.ladder("tl", model, length), "tl", frequency)

    impedance = cmath.sqrt(open_end * shorted)
    propagation = cmath.atanh(cmath.sqrt(shorted / open_end))
    delay = propagation.imag / (2 * math.pi * frequency) / (length * 1e-6)
    assert abs(impedance) == pytest.approx(math.sqrt(model.inductance() / model.capacitance()), rel=0.01)
    assert delay == pytest.approx(math.sqrt(model.inductance() * model.capacitance()), rel=0.01)
    assert propagation.real / (length * 1e-6) == pytest.approx(model.resistance() / (2 * model.impedance()), rel=0.02)

    # series impedance per metre, gamma Z0
    series = propagation * impedance / (length * 1e-6)
    assert series.real == pytest.approx(model.resistance(), rel=0.02)
    assert series.imag == pytest.approx(2 * math.pi * frequency * model.inductance(), rel=0.005)


def test_ladder_against_the_lossy_line_of_ngspice(kit, tmp_path):
    model, length, frequency = linemodel.line(8.0, kit), 300.0, 40e9
    ladder = open_and_short(tmp_path / "ladder", linemodel.ladder("tl", model, length), "tl", frequency)
    # the lossy line has no DC path of its own at an open end, so both ends get 1 Tohm to ground
    ltra = (f".subckt ltra p1 p2\nO1 p1 0 p2 0 line\nRdc1 p1 0 1e12\nRdc2 p2 0 1e12\n"
            f".model line ltra r={model.resistance():.6e} l={model.inductance():.6e} g=0 "
            f"c={model.capacitance():.6e} len={length * 1e-6:.6e}\n.ends ltra")
    lossy = open_and_short(tmp_path / "ltra", ltra, "ltra", frequency)
    for own, other in zip(ladder, lossy):
        assert abs(own - other) / abs(other) < 0.02


# loaded sections

def loaded_ladder(subcircuit, name, load, impedance, count=40):
    netlist = [subcircuit, "Vsource source 0 dc 0 ac 1", f"Rsource source t0 {impedance:.4f}"]
    netlist += [f"X{index} t{index} t{index + 1} {name}" for index in range(count)]
    netlist += [f"Cload{index} t{index} 0 {load / 2 if index in (0, count) else load:.6e}" for index in range(count + 1)]
    netlist.append(f"Rload t{count} 0 {impedance:.4f}")
    return netlist


def measured_cutoff(folder, netlist, start, stop):
    """Lowest frequency where 20 sections deep in the ladder pass less than -40 dB."""
    rows = ngspice.ac("\n".join(netlist), ["v(t10)", "v(t30)"], f"lin 1201 {start} {stop}", folder)
    for frequency, (near, far) in rows:
        if 20 * math.log10(abs(far / near)) < -40:
            return frequency
    pytest.fail(f"no cut-off between {start:g} and {stop:g} Hz")


def test_cutoff_of_sections_loaded_by_cells(kit, tmp_path):
    model, pitch = linemodel.line(8.0, kit), 300.0
    inductance, line = (value * pitch * 1e-6 for value in (model.inductance(), model.capacitance()))
    # the cells' capacitance ten times the line's, so that the section is nearly lumped
    load = 10 * line
    expected = linemodel.cutoff(inductance, line + load)
    netlist = loaded_ladder(linemodel.ladder("tl", model, pitch), "tl", load,
                            math.sqrt(inductance / (line + load)))
    assert measured_cutoff(tmp_path, netlist, 0.5 * expected, 1.5 * expected) == pytest.approx(expected, rel=0.03)


def periodic_cutoff(model, pitch, load):
    """Lowest frequency where a line loaded by a shunt C at every tap stops passing: cos(beta d) reaches -1."""

    def trace(frequency):
        omega = 2 * math.pi * frequency
        electrical = omega * model.delay() * pitch * 1e-6
        return math.cos(electrical) - omega * load * model.impedance() / 2 * math.sin(electrical)

    low, high = 1e9, 1e9
    while trace(high) > -1:
        low, high = high, high * 1.05
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if trace(middle) > -1 else (low, middle)
    return low


def test_cutoff_of_the_output_section(kit, tmp_path):
    # 8 um line, 300 um between taps, 26 fF of cell: the line's own capacitance is about half of the section's
    model, pitch, load = linemodel.line(8.0, kit), 300.0, 26e-15
    inductance, line = (value * pitch * 1e-6 for value in (model.inductance(), model.capacitance()))
    expected = periodic_cutoff(model, pitch, load)
    netlist = loaded_ladder(linemodel.ladder("tl", model, pitch), "tl", load,
                            math.sqrt(inductance / (line + load)))
    measured = measured_cutoff(tmp_path, netlist, 0.5 * expected, 1.5 * expected)
    assert measured == pytest.approx(expected, rel=0.02)
    assert linemodel.cutoff(inductance, line + load) < 0.9 * measured


def shunted_sections(name, series, capacitance, resistance, count):
    """count symmetric sections: half shunts at both ends, full ones at the inner taps."""
    lines = [f".subckt {name} t0 t{count}"]
    for index in range(count + 1):
        share = 0.5 if index in (0, count) else 1.0
        lines += [f"C{index} t{index} 0 {capacitance * share:.6e}", f"R{index} t{index} 0 {resistance / share:.6e}"]
    lines += [f"X{index} t{index} t{index + 1} {series}" for index in range(count)]
    lines.append(f".ends {name}")
    return "\n".join(lines)


def attenuation(folder, netlist, name, count, frequency):
    open_end, shorted = open_and_short(folder, netlist, name, frequency)
    return cmath.atanh(cmath.sqrt(shorted / open_end)).real / count


def test_output_attenuation_of_the_paper(kit, tmp_path):
    # lossless inductance of the line between taps, and the cascode's r' and C' at each tap
    model, pitch, capacitance, resistance, count = linemodel.line(8.0, kit), 300.0, 26e-15, 1500.0, 10
    inductance = model.inductance() * pitch * 1e-6
    netlist = (f".subckt coil a b\nL1 a b {inductance:.6e}\n.ends coil\n"
               + shunted_sections("output", "coil", capacitance, resistance, count))
    measured = attenuation(tmp_path, netlist, "output", count, 10e9)
    assert measured == pytest.approx(linemodel.attenuation_per_section(inductance, capacitance, resistance), rel=0.03)


def test_output_attenuation_with_the_line_ladder(kit, tmp_path):
    # the line's own capacitance joins C' and its resistance at 10 GHz adds R / 2 Z
    model, pitch, capacitance, resistance, count = linemodel.line(8.0, kit), 300.0, 26e-15, 1500.0, 10
    frequency = 10e9
    impedance = model.series_impedance(frequency) * pitch * 1e-6
    inductance, series = impedance.imag / (2 * math.pi * frequency), impedance.real
    line = model.capacitance() * pitch * 1e-6
    netlist = linemodel.ladder("tl", model, pitch) + shunted_sections("output", "tl", capacitance, resistance, count)
    measured = attenuation(tmp_path, netlist, "output", count, frequency)
    impedance = math.sqrt(inductance / (line + capacitance))
    expected = linemodel.attenuation_per_section(inductance, line + capacitance, resistance) + series / (2 * impedance)
    assert measured == pytest.approx(expected, rel=0.05)


def test_documented_table_is_the_script_output():
    spec = importlib.util.spec_from_file_location("line_table", ROOT / "scripts" / "line_table.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    text = (ROOT / "doc" / "line_model.rst").read_text()
    for marker, table in (("line-table", script.rst), ("ladder-table", script.ladder_rst)):
        documented = text.split(f".. {marker}-start\n", 1)[1].split(f".. {marker}-end", 1)[0].strip("\n")
        assert documented == table().strip("\n")
