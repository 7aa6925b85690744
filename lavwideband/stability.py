"""Amplifier benches on the library's SPICE views and the line model's ladders, for the ringing and sizing studies."""
import dataclasses
import math
import re
import shutil
import tomllib
from pathlib import Path

import numpy

from . import linemodel, ngspice
from .kit import kit_root

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cda.limits.toml"
CELLS = 3
ENV = {"PDK": "ihp-sg13g2"}

# bench elements
PORT = 50.0
DC_BLOCK = 1e-9
CB_FEED = 1000.0
# of the supply: 2.04 V at 3.3 V, which keeps the fast corner's cb vce at 5.2 mA under the model card's 1.6 V
# with the ladders exact at DC (1.589 V)
CB_BIAS_RATIO = 0.618
BIAS_DECAP = "decap_5p"

# bias iteration, percent of the requested cell current
BIAS_GOAL = 0.25
BIAS_LIMIT = 1.0
BIAS_RUNS = 6

# a device under 0.3 V is taken as saturated, and 1.6 V is the model card's vce_max
VCE_RANGE = (0.3, 1.6)

# transient
STOP = 500e-12
MAX_STEP = 0.2e-12
WINDOW = 50e-12
# the ladders' own section modes lie at 605 GHz and up and follow the section count (608 GHz moved to 1124 GHz and
# 948 GHz with two and four times the sections), so the fit looks for the least-damped mode below them
FIT_CEILING = 550e9
SETTLE = 50e-12
PULSE = (10e-3, 1e-12, 0.5e-12, 1.5e-12)  # amplitude, delay, edge, flat top
KICK = (0.1e-3, 1e-12, 0.2e-12, 0.8e-12)
WAVEFORMS = "ringing.txt"
AC_DATA = "ac.txt"

# s-parameters, 100 MHz steps
AC_SWEEP = "lin 1200 0.1e9 120e9"

# driving-point impedance
AC_COARSE = (100e9, 500e9, 401)
AC_FINE_POINTS = 201
AC_SPAN = 2.0  # coarse half-power widths on each side of the peak
# the lowest order that meets the error is kept, because a higher order adds pole-zero pairs next to the real axis
# that would read as undamped modes. A fit of ngspice's ac data levels off near 3e-9 of the largest |Z|.
POLE_ORDERS = range(1, 9)
POLE_ERROR = 1e-6
POLE_NEGLIGIBLE = 1e-3

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class StabilityError(RuntimeError):
    pass


class VceError(StabilityError):
    """A device outside VCE_RANGE at the bias point, which the error carries."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


# cell

@dataclasses.dataclass(frozen=True)
class Loops:
    """CB-base loop of one cell in pH: the part shared by both paths, the decap's own and the damping branch's own."""

    shared: float
    decap: float
    branch: float

    def scaled(self, factor):
        return Loops(self.shared * factor, self.decap * factor, self.branch * factor)


@dataclasses.dataclass(frozen=True)
class CellParts:
    spice: str
    loops: Loops
    nx: int


def cell_parts(damping_resistance=20.0, damping_capacitance=1.0, nx=4):
    """The cascode as its devices (cascode), its CB-base decap (base_decap) and its damping branch (damping), with
    the estimates of the three parts of its loop from its drawn plan."""
    from .primitives.cascode import BaseDecap, Cascode, CascodePair, Damping

    cell = Cascode.default(nx=nx, damping_resistance=damping_resistance, damping_capacitance=damping_capacitance)
    text = (CascodePair({"nx": cell.nx}, name="cascode").subcircuits()
            + BaseDecap({"capacitance": cell.decap}, name="base_decap").subcircuits()
            + Damping({"resistance": damping_resistance, "capacitance": damping_capacitance}, name="damping").subcircuits())
    loops = {key: loop.picohenry for key, loop in cell.loops().items()}
    return CellParts(text, Loops(loops["shared"], loops["decap"], loops["branch"]), cell.nx)


# corners

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    hbt: str
    res: str
    cap: str
    temperature: float
    supply: float
    mos: str = "tt"

    def libraries(self):
        return (f".lib cornerHBT.lib hbt_{self.hbt}\n.lib cornerRES.lib res_{self.res}\n"
                f".lib cornerCAP.lib cap_{self.cap}\n.lib cornerMOShv.lib mos_{self.mos}\n.temp {self.temperature:g}\n")


def corners(path=LIMITS):
    """{name: Corner} of the locked limits; a section not named there is typ."""
    found = {}
    for entry in tomllib.loads(Path(path).read_text())["corner"]:
        found[entry["name"]] = Corner(entry["name"], entry.get("hbt", "typ"), entry.get("res", "typ"),
                                      entry.get("cap", "typ"), float(entry["temp"]), float(entry["vdd"]),
                                      entry.get("process", "tt"))
    return found


def corner(name, path=LIMITS):
    known = corners(path)
    if name not in known:
        raise StabilityError(f"no corner '{name}' in {Path(path).name} ({', '.join(known)})")
    return known[name]


# lines

@dataclasses.dataclass(frozen=True)
class Lines:
    """TopMetal2 lines in um: the input and output lines tapped at a pitch with half sections at both ends, and a
    peaking line from each collector to the output line."""

    input_width: float = 4.0
    output_width: float = 8.0
    pitch: float = 300.0
    end: float = 150.0
    peaking_width: float = 3.0
    peaking_length: float = 60.0

    def models(self):
        return {width: linemodel.line(width) for width in {self.input_width, self.output_width, self.peaking_width}}

    def along(self, cells=CELLS):
        """Length in um of the input or the output line."""
        return 2 * self.end + (cells - 1) * self.pitch

    def round_trip(self, cells=CELLS):
        """Twice the unloaded delay in s along the input line, a peaking line and the output line."""
        models = self.models()
        along = self.along(cells)
        path = (along * models[self.input_width].delay() + self.peaking_length * models[self.peaking_width].delay()
                + along * models[self.output_width].delay())
        return 2 * path * 1e-6


# stimuli

@dataclasses.dataclass(frozen=True)
class Stimulus:
    """A pulse into the input port (cell None), a current kick into one cell's collector, or the unit source of an
    .ac run at the input or at the output port."""

    name: str
    cell: int | None = None

    def element(self):
        if self.name in AC_DRIVES:
            return f"Vin src 0 dc 0 ac {int(self.name == 'ac_input')}\nVout load 0 dc 0 ac {int(self.name == 'ac_output')}\n"
        if self.cell is None:
            amplitude, delay, edge, top = PULSE
            return f"Vin src 0 dc 0 pulse(0 {amplitude:g} {delay:g} {edge:g} {edge:g} {top:g} 1)\n"
        amplitude, delay, edge, top = KICK
        return f"Vin src 0 dc 0\nIkick 0 c{self.cell} dc 0 pulse(0 {amplitude:g} {delay:g} {edge:g} {edge:g} {top:g} 1)\n"

    def end(self):
        _, delay, edge, top = PULSE if self.cell is None else KICK
        return delay + 2 * edge + top


STIMULI = (Stimulus("input"),) + tuple(Stimulus(f"kick{cell}", cell) for cell in range(1, CELLS + 1))
AC_DRIVES = ("ac_input", "ac_output")


def probes():
    return [f"v(c{cell})" for cell in range(1, CELLS + 1)] + [f"v(bcb{cell})" for cell in range(1, CELLS + 1)]


# netlist

@dataclasses.dataclass(frozen=True)
class Amplifier:
    """The amplifier at one corner; loops None takes the cell's estimates. The CE bases are held by a current into a
    diode-connected npn13G2 unless a library reference cell (ports vcc, vbe, gnd) is named, and the CB bases by a
    controlled source at CB_BIAS_RATIO of the supply through feed to each cell unless a divider (ports top, mid,
    bottom, sub) is given, which then feeds every cell straight."""

    corner: str = "tt"
    loops: Loops | None = None
    branch: bool = True
    damping_resistance: float = 20.0
    damping_capacitance: float = 1.0
    feed: float = CB_FEED
    lines: Lines = Lines()
    cells: int = CELLS
    nx: int = 4
    reference_cell: str | None = None
    divider: object = None
    temperature: float | None = None
    supply: float | None = None
    bias_decap: str = BIAS_DECAP

    def conditions(self):
        """The corner's model sections at its own temperature and supply unless this amplifier sets either."""
        found = corner(self.corner)
        changes = {name: getattr(self, name) for name in ("temperature", "supply") if getattr(self, name) is not None}
        return dataclasses.replace(found, **changes)

    def parts(self):
        return cell_parts(self.damping_resistance, self.damping_capacitance, self.nx)

    def netlist(self, reference, stimulus=STIMULI[0]):
        """The circuit with the CE bias current reference in mA, without analysis or title."""
        from .library import instances

        parts = self.parts()
        loops = self.loops or parts.loops
        for name, value in dataclasses.asdict(loops).items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise StabilityError(f"the {name} inductance must be a positive number of pH, not {value!r}")
        if not (math.isfinite(reference) and reference > 0):
            raise StabilityError(f"the bias current must be a positive number of mA, not {reference!r}")
        if not (isinstance(self.cells, int) and self.cells >= 1):
            raise StabilityError(f"the cell count must be a positive whole number, not {self.cells!r}")
        supply = self.conditions().supply
        built = instances()
        lines = self.lines
        models = lines.models()
        ladders = {}

        def ladder(width, length, first, second):
            name = linemodel.ladder_name(width, length)
            ladders.setdefault(name, linemodel.ladder(name, models[width], length))
            return f"{first} {second} {name}"

        taps = range(1, self.cells + 1)
        text = [parts.spice, built["termination_in"].spice(), built["termination_out"].spice(),
                built[self.bias_decap].spice()]
        if self.reference_cell is not None:
            text.append(built[self.reference_cell].spice())
        if self.divider is not None:
            text.append(self.divider.spice())
        body = [f"Vcc vcc 0 {supply:g}"]

        body.append("* input port and line")
        body.append(stimulus.element().rstrip())
        body.append(f"Rsrc src port_in {PORT:g}")
        body.append(f"Cin port_in in0 {DC_BLOCK:g}")
        nodes = ["in0"] + [f"b{cell}" for cell in taps] + ["in_end"]
        for index, (first, second) in enumerate(zip(nodes, nodes[1:])):
            length = lines.end if index in (0, self.cells) else lines.pitch
            body.append(f"Xin{index} {ladder(lines.input_width, length, first, second)}")
        body.append("Xtin in_end vbe 0 termination_in")

        body.append("* output line and port")
        body.append("Xtout vcc out0 0 termination_out")
        nodes = ["out0"] + [f"o{cell}" for cell in taps] + ["out"]
        for index, (first, second) in enumerate(zip(nodes, nodes[1:])):
            length = lines.end if index in (0, self.cells) else lines.pitch
            body.append(f"Xout{index} {ladder(lines.output_width, length, first, second)}")
        body.append(f"Cout out port_out {DC_BLOCK:g}")
        if stimulus.name in AC_DRIVES:
            body.append(f"Rload port_out load {PORT:g}")
        else:
            body.append(f"Rload port_out 0 {PORT:g}")

        body.append("* ce bias")
        if self.reference_cell is None:
            body.append(f"Ibias vcc vbe {reference:.6g}m")
            body.append(f"XQbias vbe vbe 0 0 npn13G2 Nx={parts.nx}")
        else:
            body.append(f"Xref vcc vbe 0 {self.reference_cell}")
        body.append(f"Xbias_decap vbe 0 {self.bias_decap}")

        body.append("* cells, each cb base stitched to its decap and damping branch at s")
        if self.divider is None:
            body.append(f"Ecb cbias 0 vcc 0 {CB_BIAS_RATIO:g}")
        else:
            body.append(f"Xdivider vcc cbias 0 0 {self.divider.name}")
            body.append(f"Xcb_decap cbias 0 {self.bias_decap}")
        for cell in taps:
            body.append(f"Xpeak{cell} {ladder(lines.peaking_width, lines.peaking_length, f'c{cell}', f'o{cell}')}")
            body.append(f"Xcell{cell} c{cell} b{cell} bcb{cell} 0 cascode")
            body.append(f"Lshared{cell} bcb{cell} s{cell} {loops.shared:g}p")
            body.append(f"Ldecap{cell} s{cell} pd{cell} {loops.decap:g}p")
            body.append(f"Xdecap{cell} pd{cell} 0 base_decap")
            if self.branch:
                body.append(f"Lbranch{cell} s{cell} pb{cell} {loops.branch:g}p")
                body.append(f"Xdamping{cell} pb{cell} 0 damping")
            if self.divider is None:
                body.append(f"Rcb{cell} cbias s{cell} {self.feed:g}")
            else:
                body.append(f"Vcb{cell} cbias s{cell} 0")
        return "".join(text) + "".join(ladders.values()) + "\n".join(body) + "\n"

    def title(self, what):
        branch = "branch" if self.branch else "no branch"
        conditions = self.conditions()
        return (f"* {self.cells}-cell amplifier {what}, {self.corner}, {conditions.temperature:g} C, "
                f"{conditions.supply:g} V, {branch}\n{conditions.libraries()}")

    def operating_deck(self, reference):
        echoes = []
        for cell in range(1, self.cells + 1):
            echoes += [f"let ic{cell} = @q.xcell{cell}.xq1.qnpn13g2[ic] * 1000",
                       f"let ce_vce{cell} = v(xcell{cell}.mid)",
                       f"let cb_vce{cell} = v(c{cell}) - v(xcell{cell}.mid)",
                       f"let cb_base{cell} = v(bcb{cell})"]
        echoes += ["let supply_ma = -i(Vcc) * 1000", "let vbe_v = v(vbe)", "let cb_bias_v = v(cbias)"]
        names = [line.split()[1] for line in echoes]
        control = "\n".join(echoes + [f'echo "{name} = $&{name}"' for name in names])
        return (f"{self.title('operating point')}{self.netlist(reference)}.control\nop\n{control}\n.endc\n.end\n",
                names)

    def transient_deck(self, reference, stimulus):
        # wrdata keeps nine digits unless told, which is 10 nV on a 2 V node, the size of the late windows at a cb base
        control = (f"set wr_singlescale\nset wr_vecnames\nset numdgt=12\ntran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}\n"
                   f"wrdata {WAVEFORMS} {' '.join(probes())}\n")
        # gear integration at this step damps a mode near 260 GHz by itself, so the trapezoidal rule is kept
        return (f"{self.title(f'transient, {stimulus.name}')}.options method=trap\n"
                f"{self.netlist(reference, stimulus)}.control\n{control}.endc\n.end\n")

    def ac_deck(self, reference, drive, sweep):
        """Port voltages of an .ac run with the unit source behind the input (ac_input) or the output (ac_output)
        port's 50 ohm."""
        if drive not in AC_DRIVES:
            raise StabilityError(f"an ac run is driven at {' or '.join(AC_DRIVES)}, not {drive!r}")
        control = f"set wr_singlescale\nset wr_vecnames\nac {sweep}\nwrdata {AC_DATA} v(port_in) v(port_out)\n"
        return f"{self.title(f'ac, {drive}')}{self.netlist(reference, Stimulus(drive))}.control\n{control}.endc\n.end\n"

    def start(self, stimulus):
        """Where the ringing is measured from: the stimulus's end, the lines' round trip and a margin."""
        return stimulus.end() + self.lines.round_trip(self.cells) + SETTLE


# runs

def prepared(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def figures(output, names, where):
    found = {}
    for name, text in FIGURE_LINE.findall(output):
        if name in names:
            try:
                found[name] = float(text)
            except ValueError:
                raise StabilityError(f"{where}: cannot read {name} = {text}") from None
            if not math.isfinite(found[name]):
                raise StabilityError(f"{where}: {name} is {text}")
    missing = [name for name in names if name not in found]
    if missing:
        raise StabilityError(f"{where}: ngspice printed no {' '.join(missing)}")
    return found


def operating_point(amplifier, reference, folder, timeout=120):
    folder = prepared(folder)
    deck, names = amplifier.operating_deck(reference)
    try:
        output = ngspice.run(deck, folder, timeout=timeout, name="op.sp", env=ENV)
    except ngspice.NgspiceError as error:
        raise StabilityError(str(error)) from error
    return figures(output, names, folder)


@dataclasses.dataclass(frozen=True)
class Bias:
    corner: str
    target: float
    reference: float
    collectors: tuple
    ce_vce: tuple
    cb_vce: tuple
    cb_base: tuple
    supply_current: float
    runs: int

    def deviation(self):
        """Largest CE current deviation from the target, percent, by magnitude."""
        return max((100 * (current / self.target - 1) for current in self.collectors), key=abs)


def bias(amplifier, current, folder):
    """Set the CE bias reference so that every CE device carries current mA, by repeated operating points."""
    if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
        raise StabilityError(f"the cell current must be a positive number of mA, not {current!r}")
    reference = current
    for run in range(1, BIAS_RUNS + 1):
        found = operating_point(amplifier, reference, Path(folder) / f"op{run}")
        taps = range(1, amplifier.cells + 1)
        collectors = tuple(found[f"ic{cell}"] for cell in taps)
        result = Bias(amplifier.corner, current, reference, collectors, tuple(found[f"ce_vce{cell}"] for cell in taps),
                      tuple(found[f"cb_vce{cell}"] for cell in taps), tuple(found[f"cb_base{cell}"] for cell in taps),
                      found["supply_ma"], run)
        if min(collectors) <= 0:
            raise StabilityError(f"{folder}: a CE device carries no current ({collectors})")
        if abs(result.deviation()) <= BIAS_GOAL:
            break
        reference *= current / (sum(collectors) / amplifier.cells)
    if abs(result.deviation()) > BIAS_LIMIT:
        raise StabilityError(f"{amplifier.corner}, {current:g} mA: the CE currents stopped {result.deviation():+.2f} % "
                             f"from the request after {BIAS_RUNS} operating points")
    check_vce(result)
    return result


def check_vce(result):
    """Every device must sit between saturation and the model card's vce_max."""
    low, high = VCE_RANGE
    for name, values in (("CE", result.ce_vce), ("CB", result.cb_vce)):
        for cell, value in enumerate(values, 1):
            if not low <= value <= high:
                raise VceError(f"{result.corner}, {result.target:g} mA: the {name} VCE of cell {cell} is "
                               f"{value:.3f} V, outside {low:g} V to {high:g} V", result)


def transient(amplifier, reference, stimulus, folder, timeout=600):
    """Run one transient; the path of its waveforms is returned."""
    folder = prepared(folder)
    try:
        ngspice.run(amplifier.transient_deck(reference, stimulus), folder, timeout=timeout, name="tran.sp", env=ENV)
    except ngspice.NgspiceError as error:
        raise StabilityError(str(error)) from error
    return folder / WAVEFORMS


@dataclasses.dataclass(frozen=True)
class Scattering:
    """S-parameters of the amplifier between its 50 ohm ports, per frequency in Hz."""

    frequency: numpy.ndarray
    s11: numpy.ndarray
    s21: numpy.ndarray
    s12: numpy.ndarray
    s22: numpy.ndarray


def scattering(amplifier, reference, folder, sweep=AC_SWEEP, timeout=300):
    """Both drives of the .ac run. With a unit source behind 50 ohm, twice the far port's voltage is the
    transmission and twice the near port's voltage less one the reflection."""
    ports = {}
    for drive in AC_DRIVES:
        run = prepared(Path(folder) / drive)
        try:
            ngspice.run(amplifier.ac_deck(reference, drive, sweep), run, timeout=timeout, name="ac.sp", env=ENV)
            rows = ngspice.read_complex(run / AC_DATA, ["v(port_in)", "v(port_out)"])
        except ngspice.NgspiceError as error:
            raise StabilityError(str(error)) from error
        ports[drive] = rows
    frequency = numpy.array([row[0] for row in ports["ac_input"]])
    if not numpy.array_equal(frequency, [row[0] for row in ports["ac_output"]]):
        raise StabilityError(f"{folder}: the two ac runs do not share their frequencies")

    def column(drive, name):
        return numpy.array([row[1][name] for row in ports[drive]])

    return Scattering(frequency, 2 * column("ac_input", "v(port_in)") - 1, 2 * column("ac_input", "v(port_out)"),
                      2 * column("ac_output", "v(port_in)"), 2 * column("ac_output", "v(port_out)") - 1)


@dataclasses.dataclass(frozen=True)
class Ringing:
    """One run's figures: the node with the largest window ratio, and the least-damped fitted mode and its node."""

    windows: object
    fit: object
    fit_node: str


def measure(path, start):
    """The run's worst window figure over every collector and CB base, and its least-damped fitted mode. A node whose
    windows fell under the floor may have no mode left to fit; a node that still rings must give one."""
    from . import ringing

    names = probes()
    time, values = ringing.read_waveforms(path, names, STOP)
    results = []
    for name in names:
        windows = ringing.window_ratio(time, values[name], start, WINDOW, name=name)
        try:
            fit = ringing.fitted_decay(time, values[name], start, WINDOW, highest=FIT_CEILING)
        except ringing.RingingError:
            if not windows.decayed:
                raise
            fit = None
        results.append((windows, fit))
    windows, _ = ringing.worst(results)
    fitted = [index for index, (_, fit) in enumerate(results) if fit is not None]
    if not fitted:
        return Ringing(windows, None, None)
    least = max(fitted, key=lambda index: (results[index][1].decay, names[index]))
    return Ringing(windows, results[least][1], names[least])


# driving-point impedance

@dataclasses.dataclass(frozen=True)
class Resonance:
    """The least-damped mode near the sharpest peak of a collector's impedance: frequency in Hz, its Q from the fitted
    pole and from the half-power width of |Z|, and the decay per window. A growing mode has a negative Q and a decay
    above 1."""

    node: str
    frequency: float
    q: float
    half_power_q: float
    decay: float


def driving_point(amplifier, reference, cell, start, stop, points, folder, timeout=120):
    """Frequencies and v(c<cell>) of the amplifier at its bias point with 1 A ac into that collector."""
    kick = STIMULI[cell]
    lines = amplifier.netlist(reference, kick).splitlines()
    source = [index for index, line in enumerate(lines) if line.startswith("Ikick ")]
    if len(source) != 1:
        raise StabilityError(f"the netlist holds {len(source)} kick sources, not one")
    lines[source[0]] = f"Ikick 0 c{cell} dc 0 ac 1"
    netlist = amplifier.title("driving-point impedance") + "\n".join(lines) + "\n"
    try:
        rows = ngspice.ac(netlist, [f"v(c{cell})"], f"lin {points} {start:.6g} {stop:.6g}", prepared(folder),
                          timeout=timeout, env=ENV)
    except ngspice.NgspiceError as error:
        raise StabilityError(str(error)) from error
    return numpy.array([row[0] for row in rows]), numpy.array([row[1][0] for row in rows])


def sharpest_peak(frequency, impedance):
    """(frequency, half-power width) in Hz of the local maximum of |Z| with the highest Q."""
    magnitude = numpy.abs(impedance)
    found = []
    for index in range(1, len(magnitude) - 1):
        if not magnitude[index - 1] < magnitude[index] >= magnitude[index + 1]:
            continue
        half = magnitude[index] / math.sqrt(2)
        edges = []
        for step in (-1, 1):
            inner = index
            while 0 <= inner + step < len(magnitude) and magnitude[inner + step] > half:
                inner += step
            outer = inner + step
            if 0 <= outer < len(magnitude):
                share = (magnitude[inner] - half) / (magnitude[inner] - magnitude[outer])
                edges.append(frequency[inner] + share * (frequency[outer] - frequency[inner]))
        if len(edges) == 2:
            found.append((frequency[index], edges[1] - edges[0]))
    if not found:
        raise StabilityError(f"no peak of |Z| with both half-power points from {frequency[0]:g} Hz to "
                             f"{frequency[-1]:g} Hz")
    return max(found, key=lambda peak: peak[0] / peak[1])


def fitted_pole(frequency, impedance):
    """The least-damped pole of a rational fit of Z over the sweep, as a complex frequency in Hz whose imaginary
    part is the decay rate over 2 pi. The fit is the iteration of C. K. Sanathanan and J. Koerner ("Transfer function
    synthesis as a ratio of two complex polynomials", IEEE Trans. Automatic Control, vol. 8, no. 1, 1963) in the
    frequency offset from the sweep's centre. A pole whose own peak is under 1e-3 of the largest |Z| is dropped."""
    centre = (frequency[0] + frequency[-1]) / 2
    half_span = (frequency[-1] - frequency[0]) / 2
    offset = (frequency - centre) / half_span
    for order in POLE_ORDERS:
        powers = numpy.vander(offset, order + 1, increasing=True)
        weight = numpy.ones(len(offset))
        for _ in range(5):
            system = numpy.hstack([powers, -impedance[:, None] * powers[:, 1:]]) * weight[:, None]
            solution = numpy.linalg.lstsq(system, impedance * weight, rcond=None)[0]
            numerator = solution[:order + 1]
            denominator = numpy.concatenate([[1], solution[order + 1:]])
            weight = 1 / numpy.abs(powers @ denominator)
        error = numpy.abs(powers @ numerator / (powers @ denominator) - impedance).max()
        if error <= POLE_ERROR * numpy.abs(impedance).max():
            break
    else:
        raise StabilityError(f"no rational fit of order {POLE_ORDERS[-1]} or less meets {POLE_ERROR:g} from "
                             f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz")

    roots = numpy.roots(denominator[::-1])
    residues = numpy.polyval(numerator[::-1], roots) / numpy.polyval(numpy.polyder(denominator[::-1]), roots)
    heights = numpy.abs(residues) / numpy.maximum(numpy.abs(roots.imag), 1e-12)
    kept = (numpy.abs(roots.real) <= 1) & (heights >= POLE_NEGLIGIBLE * numpy.abs(impedance).max())
    if not kept.any():
        raise StabilityError(f"no pole of the fit lies from {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    least = min(roots[kept], key=lambda root: root.imag)
    return complex(centre + half_span * least)


def resonance(amplifier, reference, folder, cell=1):
    """The collector's driving-point resonance: a coarse sweep finds the sharpest peak, and a fine sweep around it is
    fitted for its least-damped pole."""
    start, stop, points = AC_COARSE
    frequency, impedance = driving_point(amplifier, reference, cell, start, stop, points, Path(folder) / "coarse")
    peak, width = sharpest_peak(frequency, impedance)

    frequency, impedance = driving_point(amplifier, reference, cell, peak - AC_SPAN * width, peak + AC_SPAN * width,
                                         AC_FINE_POINTS, Path(folder) / "fine")
    peak, width = sharpest_peak(frequency, impedance)
    pole = fitted_pole(frequency, impedance)
    natural = abs(pole)
    q = natural / (2 * pole.imag) if pole.imag else math.inf
    return Resonance(f"v(c{cell})", natural, q, peak / width, math.exp(-math.pi * natural * WINDOW / q))
