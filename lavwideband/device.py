"""Small-signal values of the npn13G2 and of the cascode cell for the sizing study, from ngspice runs of the kit's
VBIC model."""
import dataclasses
import math
from pathlib import Path

import numpy

from . import ngspice, stability
from .primitives.cascode import EMITTER

TIMEOUT = 120
TERMINATION = 50.0
KELVIN = 273.15

# base voltage iteration
CURRENT_GOAL = 1e-3
CURRENT_RUNS = 10
FIRST_BASE = 0.85
FIRST_SLOPE = 0.04  # V per neper of collector current, only for the second point
LARGEST_STEP = 0.1
BASE_LIMIT = 1.3

# small-signal sweeps
SWEEP = "lin 1200 0.1e9 120e9"  # 0.1 GHz steps, so 1, 10, 20 and 40 GHz are points of it
LOW = 1e9
HIGH = 40e9
# |h21| of a CE device near 0.3 V falls to 1 by about 80 GHz, so fT is read well under that
FT_POINT = 20e9
FT_SLOPE = 2.0  # dB per decade either side of -20
FT_SWEEP = "lin 4 10e9 40e9"

# saturation limit
VCE_SWEEP = tuple(round(0.3 + 0.05 * step, 3) for step in range(25))
VCE_REFERENCE = 1.2
FT_DROP = 0.10

DEVICE_FIGURES = ("ic", "ib", "beta", "gm", "go", "gpi", "gx", "vbe", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp")
MODEL_FIGURES = ("cbeo", "cbco", "re", "rbx", "rbi", "xre", "xrbx", "xrbi", "tnom")
MODEL = "npn13g2_nx_vbic"


class DeviceError(RuntimeError):
    pass


def device(nx):
    length, width = EMITTER
    return f"npn13G2 Nx={nx} le={length:g}e-6 we={width:g}e-6"


def libraries(corner, temperature):
    return dataclasses.replace(corner, temperature=temperature).libraries()


def setting(corner, temperature):
    try:
        found = stability.corner(corner) if isinstance(corner, str) else corner
    except stability.StabilityError as error:
        raise DeviceError(str(error)) from None
    return found, found.temperature if temperature is None else float(temperature)


def positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise DeviceError(f"the {name} must be a positive number, not {value!r}")


def figures(output, names, where):
    """{name: value} of the lines 'name = value' that a deck echoed; a missing, unreadable or non-finite figure
    raises."""
    try:
        return stability.figures(output, names, where)
    except stability.StabilityError as error:
        raise DeviceError(str(error)) from None


def run(deck, folder, name):
    try:
        return ngspice.run(deck, stability.prepared(folder), timeout=TIMEOUT, name=name, env=stability.ENV)
    except ngspice.NgspiceError as error:
        raise DeviceError(str(error)) from error


def echoes(values):
    """Control lines that echo each {name: expression} as 'name = value'."""
    lines = [f"let f_{name} = {expression}" for name, expression in values.items()]
    lines += [f'echo "{name} = $&f_{name}"' for name in values]
    return "\n".join(lines)


def base_voltage(measure, current, where):
    """Iterate the base voltage until measure(base, run)['ic'] is within CURRENT_GOAL of current mA: Newton's method
    on the logarithm of the current, its slope taken from the last two points. (base, figures, runs) is returned."""
    positive("collector current in mA", current)
    target = current * 1e-3
    points = []
    base = FIRST_BASE
    for count in range(1, CURRENT_RUNS + 1):
        found = measure(base, count)
        collector = found["ic"]
        if not collector > 0:
            raise DeviceError(f"{where}: no collector current at a base of {base:.4f} V")
        if abs(collector / target - 1) <= CURRENT_GOAL:
            return base, found, count
        points.append((base, math.log(collector)))

        slope = FIRST_SLOPE
        if len(points) > 1:
            (first, first_log), (second, second_log) = points[-2:]
            # a current that no longer moves gives an infinite slope, which the step limit turns into a full step
            found_slope = (second - first) / (second_log - first_log) if second_log != first_log else math.inf
            slope = found_slope if found_slope > 0 else FIRST_SLOPE
        step = slope * (math.log(target) - points[-1][1])
        base += max(-LARGEST_STEP, min(LARGEST_STEP, step))
        if base > BASE_LIMIT:
            break
    raise DeviceError(f"{where}: the collector current stopped at {collector * 1e3:.4g} mA, not within "
                      f"{CURRENT_GOAL * 100:g} % of {current:g} mA, after {count} operating points (base {base:.4f} V)")


# device alone

@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    """The CE npn13G2 at its bias: figures of the VBIC instance in A, S, F and V, and the model card's values at
    tnom (resistances in ohm, capacitances in F). temperature is the ambient in C and rise the device's own in K.

    gx is the intrinsic base conductance qb/rbi. The card's xrb is ngspice's alias of xrbx, so rbi does not follow
    temperature (xrbi 0). cbep lies between the extrinsic base and the parasitic base, which ties to the collector
    through rbp, so it shows at the terminals as base-collector capacitance. cbcp is the collector to substrate
    junction. The overlap capacitances cbeo and cbco are not printed by the instance and come from the card.
    """

    corner: str
    temperature: float
    nx: int
    vce: float
    base: float
    runs: int
    rise: float
    ic: float
    ib: float
    beta: float
    gm: float
    go: float
    gpi: float
    gx: float
    vbe: float
    cbe: float
    cbex: float
    cbc: float
    cbcx: float
    cbep: float
    cbcp: float
    cbeo: float
    cbco: float
    re: float
    rbx: float
    rbi: float
    xre: float
    xrbx: float
    xrbi: float
    tnom: float

    def scaled(self, value, exponent):
        """A card value at the device's temperature."""
        kelvin = self.temperature + self.rise + KELVIN
        return value * (kelvin / (self.tnom + KELVIN)) ** exponent

    @property
    def rpi(self):
        return 1 / self.gpi

    @property
    def cpi(self):
        return self.cbe + self.cbex + self.cbeo

    @property
    def cmu(self):
        return self.cbc + self.cbcx + self.cbep + self.cbco

    @property
    def re_t(self):
        return self.scaled(self.re, self.xre)

    @property
    def rbx_t(self):
        return self.scaled(self.rbx, self.xrbx)

    @property
    def rb(self):
        return self.rbx_t + 1 / self.gx

    @property
    def qb(self):
        return self.scaled(self.rbi, self.xrbi) * self.gx


def device_deck(nx, base, vce, corner, temperature):
    values = {name: f"@q.xq.qnpn13g2[{name}]" for name in DEVICE_FIGURES}
    values["rise"] = "v(xq.t)"
    values.update({name: f"@xq:{MODEL}[{name}]" for name in MODEL_FIGURES})
    return (f"* npn13G2 operating point\n{libraries(corner, temperature)}"
            f"Vb b 0 {base:.7g}\nVc c 0 {vce:.7g}\nXQ c b 0 0 {device(nx)}\n"
            f".control\nop\n{echoes(values)}\n.endc\n.end\n"), list(values)


def small_signal(nx, current, vce, corner, folder, temperature=None):
    """The CE npn13G2 (emitter and substrate grounded) at current mA and vce V, its base voltage iterated to the
    current."""
    found_corner, ambient = setting(corner, temperature)
    positive("collector-emitter voltage in V", vce)
    where = f"{found_corner.name}, {ambient:g} C, Nx={nx}, {current:g} mA, {vce:g} V"

    def measure(base, count):
        deck, names = device_deck(nx, base, vce, found_corner, ambient)
        return figures(run(deck, Path(folder) / f"op{count}", "op.sp"), names, where)

    base, found, runs = base_voltage(measure, current, where)
    return OperatingPoint(found_corner.name, ambient, nx, vce, base, runs, **found)


# two-ports

@dataclasses.dataclass(frozen=True)
class TwoPort:
    """y-parameters in S per frequency in Hz, port 1 the base and port 2 the collector."""

    frequency: numpy.ndarray
    y11: numpy.ndarray
    y12: numpy.ndarray
    y21: numpy.ndarray
    y22: numpy.ndarray

    def index(self, frequency):
        found = numpy.flatnonzero(numpy.isclose(self.frequency, frequency, rtol=1e-6, atol=0))
        if len(found) != 1:
            raise DeviceError(f"{frequency:g} Hz is not a point of the sweep ({self.frequency[0]:g} Hz to "
                              f"{self.frequency[-1]:g} Hz, {len(self.frequency)} points)")
        return found[0]

    def at(self, name, frequency):
        return complex(getattr(self, name)[self.index(frequency)])

    def input_capacitance(self, frequency=LOW):
        return self.at("y11", frequency).imag / (2 * math.pi * frequency)

    def input_conductance(self, frequency=LOW):
        return self.at("y11", frequency).real

    def transconductance(self, frequency=LOW):
        """Re y21, the part in phase with the input."""
        return self.at("y21", frequency).real

    def output_resistance(self, frequency):
        return 1 / self.at("y22", frequency).real

    def output_capacitance(self, frequency):
        return self.at("y22", frequency).imag / (2 * math.pi * frequency)

    def feedback_capacitance(self, frequency=LOW):
        return -self.at("y12", frequency).imag / (2 * math.pi * frequency)

    def current_gain(self, frequency):
        return abs(self.at("y21", frequency) / self.at("y11", frequency))

    def ft(self, frequency=FT_POINT):
        """(fT, slope) from |h21| at frequency; the slope in dB per decade from half to twice the frequency must lie
        within FT_SLOPE of -20."""
        slope = (20 * math.log10(self.current_gain(2 * frequency) / self.current_gain(frequency / 2))
                 / math.log10(4))
        if abs(slope + 20) > FT_SLOPE:
            raise DeviceError(f"|h21| falls at {slope:.1f} dB per decade about {frequency / 1e9:g} GHz, not -20")
        return frequency * self.current_gain(frequency), slope


def two_port(netlist, sweep, folder):
    """The rows of an .ac run of a netlist that holds the sources Vb1 and Vc1 (ac on the base) and Vb2 and Vc2 (ac on
    the collector)."""
    try:
        rows = ngspice.ac(netlist, ["-i(vb1)", "-i(vc1)", "-i(vb2)", "-i(vc2)"], sweep, stability.prepared(folder),
                          timeout=TIMEOUT, env=stability.ENV)
    except ngspice.NgspiceError as error:
        raise DeviceError(str(error)) from error
    values = numpy.array([row[1] for row in rows])
    return TwoPort(numpy.array([row[0] for row in rows]), values[:, 0], values[:, 2], values[:, 1], values[:, 3])


def excited(port, excitation):
    return " ac 1" if port == excitation else ""


@dataclasses.dataclass(frozen=True)
class DeviceAdmittance:
    point: OperatingPoint
    y: TwoPort


def ce_admittance(nx, current, vce, corner, folder, temperature=None, sweep=SWEEP):
    """The CE npn13G2 of small_signal as a two-port: a copy with the ac source on the base and one with it on the
    collector, each other port held by its DC source."""
    point = small_signal(nx, current, vce, corner, folder, temperature)
    found_corner, ambient = setting(corner, temperature)
    body = [libraries(found_corner, ambient).rstrip()]
    for copy in (1, 2):
        body += [f"Vb{copy} b{copy} 0 {point.base:.7g}{excited(1, copy)}",
                 f"Vc{copy} c{copy} 0 {vce:.7g}{excited(2, copy)}",
                 f"XQ{copy} c{copy} b{copy} 0 0 {device(nx)}"]
    return DeviceAdmittance(point, two_port("\n".join(body), sweep, Path(folder) / "ac"))


# cell

def collector_voltage(corner, current):
    """The corner's supply less the drop of three cells' current in a 50 ohm output termination."""
    return corner.supply - 3 * current * 1e-3 * TERMINATION


def cell_netlist(parts, base, collector, corner, temperature, excitations=(None,)):
    """One copy of the cell per excitation, with its ac source on port 1 (the base), port 2 (the collector) or
    neither (None)."""
    loops = parts.loops
    body = [libraries(corner, temperature) + parts.spice.rstrip()]
    for copy, excitation in enumerate(excitations, 1):
        body += [f"Vb{copy} b{copy} 0 {base:.7g}{excited(1, excitation)}",
                 f"Vc{copy} c{copy} 0 {collector:.7g}{excited(2, excitation)}",
                 f"Vcb{copy} cbias{copy} 0 {stability.CB_BIAS_RATIO * corner.supply:.7g}",
                 f"Rcb{copy} cbias{copy} s{copy} {stability.CB_FEED:g}",
                 f"Xcell{copy} c{copy} b{copy} bcb{copy} 0 cascode",
                 f"Lshared{copy} bcb{copy} s{copy} {loops.shared:g}p",
                 f"Ldecap{copy} s{copy} pd{copy} {loops.decap:g}p",
                 f"Xdecap{copy} pd{copy} 0 base_decap",
                 f"Lbranch{copy} s{copy} pb{copy} {loops.branch:g}p",
                 f"Xdamping{copy} pb{copy} 0 damping"]
    return "\n".join(body) + "\n"


@dataclasses.dataclass(frozen=True)
class CellAdmittance:
    """The cascode cell at its bias, with the CE and CB currents in A, VCEs in V and self-heating in K, and its
    two-port (port 1 the CE base b, port 2 the collector c)."""

    corner: str
    temperature: float
    nx: int
    collector: float
    base: float
    runs: int
    ic: float
    cb_ic: float
    ce_vce: float
    cb_vce: float
    ce_rise: float
    cb_rise: float
    y: TwoPort


CELL_FIGURES = {"ic": "@q.xcell1.xq1.qnpn13g2[ic]", "cb_ic": "@q.xcell1.xq2.qnpn13g2[ic]",
                "ce_vce": "v(xcell1.mid)", "cb_vce": "v(c1) - v(xcell1.mid)",
                "ce_rise": "v(xcell1.xq1.t)", "cb_rise": "v(xcell1.xq2.t)"}


def cell_admittance(current, corner, folder, nx=4, collector=None, temperature=None, sweep=SWEEP):
    """The cascode cell as the amplifier holds it (decap and damping branch behind the three loop inductances, CB base
    fed through CB_FEED from CB_BIAS_RATIO of the supply), its CE base iterated to current mA and its collector at
    collector V (collector_voltage() unless given)."""
    found_corner, ambient = setting(corner, temperature)
    collector = collector_voltage(found_corner, current) if collector is None else collector
    positive("collector voltage in V", collector)
    parts = stability.cell_parts(nx=nx)
    where = f"cell, {found_corner.name}, {ambient:g} C, Nx={nx}, {current:g} mA"

    def measure(base, count):
        deck = (f"* cascode cell operating point\n{cell_netlist(parts, base, collector, found_corner, ambient)}"
                f".control\nop\n{echoes(CELL_FIGURES)}\n.endc\n.end\n")
        return figures(run(deck, Path(folder) / f"op{count}", "op.sp"), list(CELL_FIGURES), where)

    base, found, runs = base_voltage(measure, current, where)
    netlist = cell_netlist(parts, base, collector, found_corner, ambient, (1, 2))
    return CellAdmittance(found_corner.name, ambient, nx, collector, base, runs, **found,
                          y=two_port(netlist, sweep, Path(folder) / "ac"))


# saturation

@dataclasses.dataclass(frozen=True)
class FtSweep:
    """fT in Hz against VCE for one case, and the VCE under which fT falls more than FT_DROP below its value at
    VCE_REFERENCE (linear between the two points that straddle it)."""

    corner: str
    temperature: float
    current: float
    nx: int
    vce: tuple
    ft: tuple
    limit: float


def saturation_limit(vce, ft):
    """The VCE, going down from VCE_REFERENCE, where fT first falls under 1 - FT_DROP of its value there."""
    if len(vce) != len(ft) or VCE_REFERENCE not in vce:
        raise DeviceError(f"the sweep must pair every VCE with an fT and hold {VCE_REFERENCE:g} V")
    order = sorted(zip(vce, ft), reverse=True)
    start = [value for value, _ in order].index(VCE_REFERENCE)
    floor = (1 - FT_DROP) * order[start][1]
    for (upper, upper_ft), (lower, lower_ft) in zip(order[start:], order[start + 1:]):
        if lower_ft < floor:
            return lower + (upper - lower) * (floor - lower_ft) / (upper_ft - lower_ft)
    raise DeviceError(f"fT stays within {FT_DROP * 100:g} % of its value at {VCE_REFERENCE:g} V down to "
                      f"{order[-1][0]:g} V")


def ft_versus_vce(current, corner, folder, temperature=None, nx=4, vces=VCE_SWEEP):
    found_corner, ambient = setting(corner, temperature)
    values = []
    for vce in vces:
        result = ce_admittance(nx, current, vce, found_corner, Path(folder) / f"vce{vce:g}", ambient, FT_SWEEP)
        try:
            values.append(result.y.ft()[0])
        except DeviceError as error:
            raise DeviceError(f"{found_corner.name}, {ambient:g} C, {current:g} mA, {vce:g} V: {error}") from None
    return FtSweep(found_corner.name, ambient, current, nx, tuple(vces), tuple(values),
                   saturation_limit(vces, values))


# terminations

def resistance(cell, corner, folder, current=1.0, temperature=None):
    """DC resistance in ohm of a two-terminal library cell (ports a, b, sub) at a corner, from current mA through it."""
    from .library import instances

    found_corner, ambient = setting(corner, temperature)
    built = instances()
    if cell not in built:
        raise DeviceError(f"the library has no cell {cell}")
    positive("current in mA", current)
    deck = (f"* {cell} resistance\n{libraries(found_corner, ambient)}{built[cell].spice()}"
            f"I1 0 a {current:g}m\nXR a 0 0 {cell}\n.control\nop\n{echoes({'drop': 'v(a)'})}\n.endc\n.end\n")
    found = figures(run(deck, Path(folder) / cell, "op.sp"), ["drop"], f"{cell}, {found_corner.name}")
    return found["drop"] / (current * 1e-3)
