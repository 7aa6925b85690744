"""Sizing of the distributed amplifier from its cell's small-signal admittances and the line model: attenuation and
cut-off of the loaded lines, the predicted S21, and the gain-bandwidth products of the InP DHBT distributed amplifiers
paper's Table I."""
import cmath
import dataclasses
import math

import numpy

from .stability import Lines

# sizes chosen in doc/sizing.rst
CELLS = 3
NX = 4
CELL_CURRENT = 6.116  # mA, bias_reference at tt, 27 C and 3.3 V
LINES = Lines(peaking_length=120.0)
BIAS_DECAP = "decap_30p"
DIVIDER = "divider_cda"
# the CE device's fT falls more than 10 % under its value at 1.2 V below this VCE, at 85 C and 7.03 mA (the top of
# the reference's window) with the slow corner's sections, the highest of the three corners' (0.671 V), rounded up
CE_FLOOR = 0.68

PORT = 50.0
TERMINATION = 50.0

# the periodic cut-off is searched in these steps up to the ceiling, then bisected
CUTOFF_STEP = 1e9
CUTOFF_CEILING = 5e12

# a recomputed gain-bandwidth product within this share of the quoted one reproduces it
AGREEMENT = 0.01


class SizingError(ValueError):
    pass


def number(value, what, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{what} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise SizingError(f"{what} must be positive, not {value!r}")
    return float(value)


# gain-bandwidth products

@dataclasses.dataclass(frozen=True)
class Published:
    """One amplifier of Table I: its mean gain in dB, its bandwidth and its quoted gain-bandwidth product in GHz."""

    topology: str
    gain_db: float
    bandwidth_ghz: float
    quoted_ghz: float


TABLE_I = (
    Published("conventional DA", 12.8, 180.0, 724.0),
    Published("single-stage DA", 7.5, 192.0, 455.0),
    Published("2-cascaded single-stage DA", 16.0, 235.0, 1480.0),
)


def gain_bandwidth(gain_db, bandwidth_ghz):
    """Voltage gain times bandwidth in GHz."""
    gain = number(gain_db, "the gain in dB", positive=False)
    return 10 ** (gain / 20) * number(bandwidth_ghz, "the bandwidth in GHz")


def recomputed(entry):
    """(recomputed product, whether it reproduces the quoted one)."""
    value = gain_bandwidth(entry.gain_db, entry.bandwidth_ghz)
    quoted = number(entry.quoted_ghz, f"the quoted product of the {entry.topology}")
    return value, abs(value / quoted - 1) <= AGREEMENT


# loaded lines

@dataclasses.dataclass(frozen=True)
class Section:
    """One section of a line loaded at its tap, at one frequency: its loaded impedance in ohm, the attenuation in Np
    of the tap's conductance (device) and of the strip and ground (conductor), and the lumped cut-off in Hz."""

    impedance: float
    device: float
    conductor: float
    cutoff: float

    @property
    def total(self):
        return self.device + self.conductor

    def decibels(self):
        return 20 / math.log(10) * self.total


def section(model, length, frequency, load):
    """A section of length um of a line model, loaded at its tap by a shunt admittance load (S) at frequency (Hz).
    Each loss is half the loaded impedance times the shunt conductance, or half the series resistance over it (the
    InP DHBT distributed amplifiers paper, section III, eq. 4, and its input-line counterpart)."""
    length = number(length, "the section length in um") * 1e-6
    frequency = number(frequency, "the frequency in Hz")
    if not isinstance(load, (int, float, complex)) or not cmath.isfinite(load):
        raise SizingError(f"the tap's admittance must be a finite number, not {load!r}")
    omega = 2 * math.pi * frequency
    inductance = model.inductance() * length
    capacitance = model.capacitance() * length + complex(load).imag / omega
    if capacitance <= 0:
        raise SizingError(f"the tap's admittance {load!r} takes away more than the line's capacitance")
    impedance = math.sqrt(inductance / capacitance)
    resistance = model.series_impedance(frequency).real * length
    return Section(impedance, impedance * complex(load).real / 2, resistance / impedance / 2,
                   1 / (math.pi * math.sqrt(inductance * capacitance)))


def periodic_cutoff(model, length, load_capacitance):
    """The lowest frequency in Hz at which a lossless line of length um, loaded by a shunt capacitance (F) at every
    tap, stops passing: the Bloch condition cos(theta) - (omega C Z0 / 2) sin(theta) = -1, with theta the section's
    electrical length. It tends to the lumped 1/(pi sqrt(L C)) when the section is short."""
    length = number(length, "the section length in um") * 1e-6
    # an unloaded line only touches the Bloch edge at its half-wave frequency, with no stop band to find
    load_capacitance = number(load_capacitance, "the tap's capacitance in F")
    delay, impedance = model.delay() * length, model.impedance()

    def edge(frequency):
        omega = 2 * math.pi * frequency
        theta = omega * delay
        return math.cos(theta) - omega * load_capacitance * impedance / 2 * math.sin(theta) + 1

    low = CUTOFF_STEP
    while edge(low + CUTOFF_STEP) > 0:
        low += CUTOFF_STEP
        if low > CUTOFF_CEILING:
            raise SizingError(f"no cut-off under {CUTOFF_CEILING / 1e9:g} GHz")
    high = low + CUTOFF_STEP
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if edge(middle) > 0 else (low, middle)
    return (low + high) / 2


# predicted response

@dataclasses.dataclass(frozen=True)
class Cell:
    """Two-port admittances of one gain cell at one frequency, port 1 the CE base and port 2 the collector."""

    y11: complex
    y12: complex
    y21: complex
    y22: complex


def low_frequency_s21(cells, cell, terminations=(TERMINATION, TERMINATION)):
    """S21 where the lines are short: the input node holds the port's Norton source against the port, the input
    termination and every cell's input conductance, and every cell's current flows into the output termination, the
    load port and every cell's output conductance. terminations are the input's and the output's in ohm."""
    count = number(cells, "the cell count")
    first, second = (number(value, "a termination in ohm") for value in terminations)
    base = (1 / PORT) / (1 / PORT + 1 / first + count * cell.y11.real)
    collector = -count * cell.y21 * base / (1 / PORT + 1 / second + count * cell.y22.real)
    return 2 * collector


def line_admittance(model, length, frequency):
    """The 2 by 2 admittance matrix of a line of length um at frequency, from the model's series impedance and C'."""
    omega = 2 * math.pi * frequency
    series = model.series_impedance(frequency)
    shunt = 1j * omega * model.capacitance()
    gamma = cmath.sqrt(series * shunt) * length * 1e-6
    characteristic = cmath.sqrt(series / shunt)
    near = 1 / (characteristic * cmath.tanh(gamma))
    far = -1 / (characteristic * cmath.sinh(gamma))
    return numpy.array([[near, far], [far, near]])


def predicted(lines, cells, cell, frequency, terminations=(TERMINATION, TERMINATION)):
    """(S11, S21) of the amplifier from a nodal analysis: the line model's lines between the taps, the cell's
    two-port at each tap, the peaking lines, the input and output terminations (ohm) to signal ground and 50 ohm
    ports."""
    count = int(number(cells, "the cell count"))
    frequency = number(frequency, "the frequency in Hz")
    input_termination, output_termination = (number(value, "a termination in ohm") for value in terminations)
    models = lines.models()
    inputs = ["in0"] + [f"b{k}" for k in range(1, count + 1)] + ["in_end"]
    outputs = ["out0"] + [f"o{k}" for k in range(1, count + 1)] + ["out"]
    collectors = [f"c{k}" for k in range(1, count + 1)]
    index = {name: position for position, name in enumerate(inputs + outputs + collectors)}
    matrix = numpy.zeros((len(index), len(index)), complex)

    def shunt(node, admittance):
        matrix[index[node], index[node]] += admittance

    def line(first, second, width, length):
        block = line_admittance(models[width], length, frequency)
        for row, one in enumerate((first, second)):
            for column, other in enumerate((first, second)):
                matrix[index[one], index[other]] += block[row, column]

    for nodes, width in ((inputs, lines.input_width), (outputs, lines.output_width)):
        for position, (first, second) in enumerate(zip(nodes, nodes[1:])):
            line(first, second, width, lines.end if position in (0, count) else lines.pitch)
    for k in range(1, count + 1):
        base, collector = index[f"b{k}"], index[f"c{k}"]
        matrix[base, base] += cell.y11
        matrix[base, collector] += cell.y12
        matrix[collector, base] += cell.y21
        matrix[collector, collector] += cell.y22
        line(f"c{k}", f"o{k}", lines.peaking_width, lines.peaking_length)
    shunt("in0", 1 / PORT)
    shunt("in_end", 1 / input_termination)
    shunt("out0", 1 / output_termination)
    shunt("out", 1 / PORT)

    current = numpy.zeros(len(index), complex)
    current[index["in0"]] = 1 / PORT
    voltage = numpy.linalg.solve(matrix, current)
    return 2 * voltage[index["in0"]] - 1, 2 * voltage[index["out"]]


# the study on the cell's two-port

def cell_at(two_port, frequency):
    return Cell(*(two_port.at(name, frequency) for name in ("y11", "y12", "y21", "y22")))


def output_tap(lines, cell, frequency):
    """The cell's output admittance seen at the output line through its peaking line."""
    block = line_admittance(lines.models()[lines.peaking_width], lines.peaking_length, frequency)
    return complex(block[1, 1] - block[0, 1] * block[1, 0] / (block[0, 0] + cell.y22))


@dataclasses.dataclass(frozen=True)
class Loading:
    """Both lines at one frequency: each tap's admittance and the section it makes."""

    frequency: float
    input_tap: complex
    output_tap: complex
    input: Section
    output: Section


def loading(lines, two_port, frequency):
    cell = cell_at(two_port, frequency)
    models = lines.models()
    tap = output_tap(lines, cell, frequency)
    return Loading(frequency, cell.y11, tap, section(models[lines.input_width], lines.pitch, frequency, cell.y11),
                   section(models[lines.output_width], lines.pitch, frequency, tap))


def cutoffs(lines, two_port, frequency):
    """{line: (lumped, periodic)} cut-offs in Hz with each tap's capacitance read at frequency."""
    found = loading(lines, two_port, frequency)
    models = lines.models()
    omega = 2 * math.pi * frequency
    result = {}
    for name, width, tap, part in (("input", lines.input_width, found.input_tap, found.input),
                                   ("output", lines.output_width, found.output_tap, found.output)):
        result[name] = (part.cutoff, periodic_cutoff(models[width], lines.pitch, tap.imag / omega))
    return result
