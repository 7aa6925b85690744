import cmath
import math
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from lavwideband import device, linemodel, ngspice, sizing, stability

TWO_PI = 2 * math.pi


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def decibels(value):
    return 20 * math.log10(abs(value))


# gain-bandwidth products of table I

def test_two_products_reproduce():
    found = {entry.topology: sizing.recomputed(entry) for entry in sizing.TABLE_I}
    value, reproduces = found["2-cascaded single-stage DA"]
    assert reproduces and value == pytest.approx(10 ** 0.8 * 235)
    value, reproduces = found["single-stage DA"]
    assert reproduces and value == pytest.approx(10 ** 0.375 * 192)


def test_the_conventional_product_does_not():
    value, reproduces = sizing.recomputed(sizing.TABLE_I[0])
    assert not reproduces
    assert value == pytest.approx(785.7, abs=0.1)
    assert value / 724 - 1 > 0.08


def test_agreement_edge():
    quoted = sizing.gain_bandwidth(10.0, 100.0)
    assert sizing.recomputed(sizing.Published("inside", 10.0, 100.0, quoted * 1.0099))[1]
    assert not sizing.recomputed(sizing.Published("past", 10.0, 100.0, quoted * 1.0102))[1]


@pytest.mark.parametrize("gain, bandwidth, quoted", [
    ("16", 235.0, 1480.0), (16.0, "235 GHz", 1480.0), (16.0, -235.0, 1480.0), (16.0, 235.0, math.nan),
    (math.inf, 235.0, 1480.0), (16.0, 235.0, None), (True, 235.0, 1480.0),
])
def test_garbled_entry_fails(gain, bandwidth, quoted):
    with pytest.raises(sizing.SizingError):
        sizing.recomputed(sizing.Published("garbled", gain, bandwidth, quoted))


# loaded lines

def test_section_by_hand():
    model = linemodel.line(4)
    frequency, load = 40e9, complex(1 / 2500, TWO_PI * 40e9 * 35e-15)
    found = sizing.section(model, 300, frequency, load)
    inductance = model.inductance() * 300e-6
    capacitance = model.capacitance() * 300e-6 + 35e-15
    impedance = math.sqrt(inductance / capacitance)
    assert found.impedance == pytest.approx(impedance)
    assert found.device == pytest.approx(impedance / 2500 / 2)
    assert found.conductor == pytest.approx(model.series_impedance(frequency).real * 300e-6 / impedance / 2)
    assert found.cutoff == pytest.approx(1 / (math.pi * math.sqrt(inductance * capacitance)))
    assert found.decibels() == pytest.approx(8.686 * (found.device + found.conductor), rel=1e-4)


def test_more_conductance_more_loss():
    model = linemodel.line(8)
    low = sizing.section(model, 300, 30e9, complex(1e-4, 0.01))
    high = sizing.section(model, 300, 30e9, complex(2e-4, 0.01))
    assert high.device == pytest.approx(2 * low.device)
    assert high.conductor == pytest.approx(low.conductor)


@pytest.mark.parametrize("length, frequency, load", [
    (0, 40e9, 1e-3), (300, -1.0, 1e-3), (300, 40e9, complex(math.nan, 0)), (300, 40e9, "1m"),
    (300, 40e9, complex(0, -1.0)),
])
def test_section_refuses(length, frequency, load):
    with pytest.raises(sizing.SizingError):
        sizing.section(linemodel.line(4), length, frequency, load)


def test_periodic_cutoff_of_a_heavily_loaded_short_section_is_the_lumped_one():
    model = linemodel.line(4)
    inductance, capacitance = model.inductance() * 10e-6, model.capacitance() * 10e-6 + 35e-15
    assert sizing.periodic_cutoff(model, 10, 35e-15) == pytest.approx(linemodel.cutoff(inductance, capacitance),
                                                                       rel=0.01)


def test_periodic_cutoff_of_a_lightly_loaded_section_is_its_half_wave():
    model = linemodel.line(4)
    assert sizing.periodic_cutoff(model, 300, 1e-16) == pytest.approx(1 / (2 * model.delay() * 300e-6), rel=0.01)


def test_periodic_cutoff_lies_above_the_lumped_one_on_a_long_section():
    model = linemodel.line(4)
    lumped = linemodel.cutoff(model.inductance() * 300e-6, model.capacitance() * 300e-6 + 35e-15)
    found = sizing.periodic_cutoff(model, 300, 35e-15)
    assert 1.1 * lumped < found < 1.3 * lumped
    assert sizing.periodic_cutoff(model, 300, 70e-15) < found


@pytest.mark.parametrize("length, load", [(300, 0.0), (300, -1e-15), (-300, 35e-15), (300, math.nan)])
def test_periodic_cutoff_refuses(length, load):
    with pytest.raises(sizing.SizingError):
        sizing.periodic_cutoff(linemodel.line(4), length, load)


# predicted response

def ideal_cell(frequency, gm=0.08, input_resistance=2500.0, input_capacitance=35e-15, output_resistance=10e3,
               output_capacitance=20e-15):
    omega = TWO_PI * frequency
    return sizing.Cell(complex(1 / input_resistance, omega * input_capacitance), 0j, complex(gm, 0),
                       complex(1 / output_resistance, omega * output_capacitance))


def test_terminations_at_their_corner():
    # a resistor of 60 ohm at the input raises the input node, one at the output raises the load
    cell = ideal_cell(1e6)
    even = abs(sizing.low_frequency_s21(3, cell))
    assert abs(sizing.low_frequency_s21(3, cell, (60.0, 50.0))) > even
    assert abs(sizing.low_frequency_s21(3, cell, (50.0, 60.0))) > even
    s21 = sizing.predicted(stability.Lines(), 3, cell, 1e6, (60.0, 40.0))[1]
    assert decibels(s21) == pytest.approx(decibels(sizing.low_frequency_s21(3, cell, (60.0, 40.0))), abs=0.01)
    with pytest.raises(sizing.SizingError):
        sizing.low_frequency_s21(3, cell, (50.0, 0.0))


def test_termination_resistance_at_tt(tmp_path):
    need_ngspice()
    assert device.resistance("termination_out", "tt", tmp_path) == pytest.approx(50.0, rel=0.01)
    assert device.resistance("termination_in", "fast", tmp_path) < 48.0
    with pytest.raises(device.DeviceError):
        device.resistance("nocell", "tt", tmp_path)


def test_low_frequency_s21_by_hand():
    # 25 ohm at the input node less the cells' 2500/3 ohm, and 25 ohm at the output less 10k/3
    cell = ideal_cell(1e6)
    base = 1 / (1 / 50 + 1 / 50 + 3 / 2500)
    collector = 1 / (2 / 50 + 3 / 10e3)
    assert sizing.low_frequency_s21(3, cell) == pytest.approx(-2 * 3 * 0.08 * base / 50 * collector, rel=1e-9)


def test_nodal_model_meets_the_low_frequency_one():
    cell = ideal_cell(10e6)
    s11, s21 = sizing.predicted(stability.Lines(), 3, cell, 10e6)
    assert decibels(s21) == pytest.approx(decibels(sizing.low_frequency_s21(3, cell)), abs=0.01)
    assert abs(s11) < 0.05


def test_nodal_model_follows_the_cell_count():
    one = sizing.predicted(stability.Lines(), 1, ideal_cell(1e9), 1e9)[1]
    three = sizing.predicted(stability.Lines(), 3, ideal_cell(1e9), 1e9)[1]
    assert abs(three) / abs(one) == pytest.approx(3, rel=0.05)


def ideal_amplifier(lines, cells, frequency):
    """The nodal model's circuit in SPICE: the line model's ladders, and each cell as a transconductance with its
    input and output resistance and capacitance."""
    models = lines.models()
    cell = ideal_cell(frequency)
    omega = TWO_PI * frequency
    ladders = {}
    body = ["Vin src 0 dc 0 ac 1", "Rsrc src in0 50", "Rtin in_end 0 50", "Rtout out0 0 50", "Rload out 0 50"]

    def ladder(width, length, first, second, name):
        key = linemodel.ladder_name(width, length)
        ladders.setdefault(key, linemodel.ladder(key, models[width], length))
        body.append(f"X{name} {first} {second} {key}")

    for prefix, tap, width, end in (("in", "b", lines.input_width, "in_end"), ("out", "o", lines.output_width, "out")):
        nodes = [f"{prefix}0"] + [f"{tap}{k}" for k in range(1, cells + 1)] + [end]
        for index, (first, second) in enumerate(zip(nodes, nodes[1:])):
            ladder(width, lines.end if index in (0, cells) else lines.pitch, first, second, f"{prefix}{index}")
    for k in range(1, cells + 1):
        body += [f"Rin{k} b{k} 0 {1 / cell.y11.real:g}", f"Cin{k} b{k} 0 {cell.y11.imag / omega:g}",
                 f"Gm{k} c{k} 0 b{k} 0 {cell.y21.real:g}", f"Rout{k} c{k} 0 {1 / cell.y22.real:g}",
                 f"Cout{k} c{k} 0 {cell.y22.imag / omega:g}"]
        ladder(lines.peaking_width, lines.peaking_length, f"c{k}", f"o{k}", f"peak{k}")
    return "".join(ladders.values()) + "\n".join(body) + "\n"


@pytest.mark.parametrize("frequency", [1e9, 40e9])
def test_nodal_model_against_ngspice_on_the_ladders(tmp_path, frequency):
    need_ngspice()
    lines, cells = stability.Lines(), 3
    netlist = ideal_amplifier(lines, cells, frequency)
    rows = ngspice.ac(netlist, ["2 * v(out)"], f"lin 1 {frequency:g} {frequency:g}", tmp_path)
    spice = rows[0][1][0]
    _, s21 = sizing.predicted(lines, cells, ideal_cell(frequency), frequency)
    assert decibels(s21) == pytest.approx(decibels(spice), abs=0.2)
    # both sides take y21 as the current out of the collector node, so the phases agree
    assert abs(cmath.phase(s21 / spice)) < 0.1


# the prediction against the amplifier

def test_predicted_s21_at_1_ghz_against_the_amplifier(tmp_path):
    """The nodal model with the cell's two-port from its own .ac, against an .ac run of the three-cell amplifier on
    the library's views and the ladders, with the terminations' resistance at the corner. The CE bias node is
    decoupled by 30 pF, as the sizing study chooses; with 5 pF it lifts the amplifier's S21 at 1 GHz by 0.66 dB."""
    need_ngspice()
    sweep = "lin 1 1e9 1e9"
    cell = device.cell_admittance(6.116, "tt", tmp_path / "cell", sweep=sweep)
    terminations = tuple(device.resistance(name, "tt", tmp_path) for name in ("termination_in", "termination_out"))
    _, predicted = sizing.predicted(stability.Lines(), stability.CELLS, sizing.cell_at(cell.y, 1e9), 1e9, terminations)
    amplifier = stability.Amplifier("tt", bias_decap="decap_30p")
    bias = stability.bias(amplifier, 6.116, tmp_path / "op")
    found = stability.scattering(amplifier, bias.reference, tmp_path / "ac", sweep=sweep)
    assert found.frequency[0] == 1e9
    assert abs(decibels(predicted) - decibels(found.s21[0])) <= 1.0


def test_ce_floor_from_the_device(tmp_path):
    """The floor is the highest VCE, over the three corners' sections at 85 C and the top of the reference's window,
    below which the CE device's fT falls more than 10 % under its value at 1.2 V, rounded up to 10 mV."""
    need_ngspice()

    def limit(corner):
        return device.ft_versus_vce(7.03, corner, tmp_path / corner, temperature=85.0).limit

    with ThreadPoolExecutor(3) as pool:
        limits = dict(zip(("tt", "slow", "fast"), pool.map(limit, ("tt", "slow", "fast"))))
    assert max(limits, key=limits.get) == "slow"
    assert math.ceil(max(limits.values()) * 100 - 1e-9) / 100 == sizing.CE_FLOOR
