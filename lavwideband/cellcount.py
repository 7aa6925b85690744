"""The cell-count study and the sizing variants at three cells: ac figures, power and area of the amplifier bench."""
import dataclasses
import math
import numbers
import tomllib
from pathlib import Path

from . import figures, ngspice, sizing, stability

PER_CELL = sizing.CELL_CURRENT
REFERENCE_CELLS = sizing.CELLS
TOTAL = REFERENCE_CELLS * PER_CELL
NX = sizing.NX
PER_EMITTER = PER_CELL / NX
COUNTS = (2, 3, 4, 5)
CORNERS = ("tt", "slow", "fast")
SHARINGS = ("cell", "total")
PEAKING_LENGTHS = (60.0, 90.0, 120.0)
NX_RANGE = (3, 4, 5, 6)

# past the locked ac bench's 120 GHz, so that a wide case's bandwidth is read rather than bounded
SWEEP = "lin 2500 0.1e9 250e9"
BIAS_DECAP = sizing.BIAS_DECAP

# the power row is judged at 3.3 V at every corner
POWER_SUPPLY = 3.3

# rows of the locked limits that the choice judges, by the figure each reads
JUDGED = {"gain": "s21_mean_db", "bandwidth": "bw_3db_ghz", "power": "pdc_mw"}


class StudyError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    """One amplifier: corner, cell count, CE current per cell in mA, emitters per device and peaking-line length."""

    corner: str
    cells: int
    current: float
    nx: int = NX
    peaking_length: float = sizing.LINES.peaking_length

    def amplifier(self, supply=None):
        return stability.Amplifier(self.corner, lines=stability.Lines(peaking_length=self.peaking_length),
                                   cells=self.cells, nx=self.nx, supply=supply, bias_decap=BIAS_DECAP)

    def label(self):
        return (f"{self.corner}, {self.cells} cells, {self.current:.4g} mA per cell, Nx {self.nx}, "
                f"{self.peaking_length:g} um peaking lines")

    def folder(self):
        return f"{self.corner}_{self.cells}cells_{self.current:.4f}mA_nx{self.nx}_peak{self.peaking_length:g}"


def cell_current(cells, sharing):
    """mA per cell: the reference design's at equal cell current, its total shared out at equal total current."""
    if sharing == "cell":
        return PER_CELL
    if sharing == "total":
        return round(TOTAL / cells, 9)
    raise StudyError(f"the current is shared per cell or in total, not {sharing!r}")


def count_cases(corner, sharing):
    return [Case(corner, cells, cell_current(cells, sharing)) for cells in COUNTS]


def peaking_cases(corner):
    return [Case(corner, REFERENCE_CELLS, PER_CELL, peaking_length=length) for length in PEAKING_LENGTHS]


def nx_cases(corner="tt"):
    return [Case(corner, REFERENCE_CELLS, round(PER_EMITTER * nx, 9), nx=nx) for nx in NX_RANGE]


def all_cases():
    """Every case of the study once, in the order first asked for."""
    wanted = [case for corner in CORNERS for sharing in SHARINGS for case in count_cases(corner, sharing)]
    wanted += [case for corner in CORNERS for case in peaking_cases(corner)]
    wanted += nx_cases()
    return list(dict.fromkeys(wanted))


# power

@dataclasses.dataclass(frozen=True)
class Overhead:
    """Supply current in mA of the three-cell amplifier biased by the library's bias_reference and divider at tt and
    3.3 V, and the part of it that the CB collectors draw through the output termination."""

    supply_current: float
    collectors: tuple

    @property
    def draw(self):
        """What bias_reference and the divider draw, the CE and CB base currents included."""
        return self.supply_current - sum(self.collectors)


def overhead(folder, timeout=120):
    from .library import instances

    amplifier = stability.Amplifier("tt", reference_cell="bias_reference", divider=instances()["divider"],
                                    supply=POWER_SUPPLY, bias_decap=BIAS_DECAP)
    taps = range(1, amplifier.cells + 1)
    echoes = ["let supply_ma = -i(Vcc) * 1000"] + [f"let cb_ic{cell} = @q.xcell{cell}.xq2.qnpn13g2[ic] * 1000"
                                                    for cell in taps]
    names = [line.split()[1] for line in echoes]
    control = "\n".join(echoes + [f'echo "{name} = $&{name}"' for name in names])
    # bias_reference sets the CE current itself, so the bench's reference argument is unused
    deck = (f"{amplifier.title('operating point, library reference')}{amplifier.netlist(PER_CELL)}"
            f".control\nop\n{control}\n.endc\n.end\n")
    folder = stability.prepared(folder)
    try:
        output = ngspice.run(deck, folder, timeout=timeout, name="op.sp", env=stability.ENV)
    except ngspice.NgspiceError as error:
        raise StudyError(str(error)) from error
    found = stability.figures(output, names, folder)
    result = Overhead(found["supply_ma"], tuple(found[f"cb_ic{cell}"] for cell in taps))
    if not 0 < result.draw < result.supply_current:
        raise StudyError(f"{folder}: the reference and divider would draw {result.draw:g} mA of "
                         f"{result.supply_current:g} mA")
    return result


def power(bench, draw):
    """mW at 3.3 V: the bench's supply current less its ideal reference current, plus the library's draw."""
    return POWER_SUPPLY * (bench.supply_current - bench.reference + draw)


# area

def drawn_size(cell):
    """(width, height) in um of a library cell's drawn shapes, from its drawing without a layout tool."""
    rects = cell.drawing().rects
    if not rects:
        raise StudyError(f"{cell.name} draws no shapes")
    return (max(rect.box[2] for rect in rects) - min(rect.box[0] for rect in rects),
            max(rect.box[3] for rect in rects) - min(rect.box[1] for rect in rects))


@dataclasses.dataclass(frozen=True)
class Allowances:
    """um: the line's ground plane, the cascode's height between the lines, and one end's room for a termination and
    its decoupling."""

    plane: float
    cell_height: float
    end: float


def allowances(nx=NX):
    from .library import instances
    from .primitives import Cascode

    built = instances()
    return Allowances(built["microstrip"].ground_width, drawn_size(Cascode.default(nx=nx))[1],
                      drawn_size(built[BIAS_DECAP])[0])


def area(cells, nx=NX, peaking_length=sizing.LINES.peaking_length, lines=sizing.LINES):
    """Estimate in um2: the lines' length plus one end allowance at each end, times the two line planes, the cell's
    height and one peaking line."""
    sizes = allowances(nx)
    length = lines.along(cells) + 2 * sizes.end
    return length * (2 * sizes.plane + sizes.cell_height + peaking_length)


# runs

@dataclasses.dataclass(frozen=True)
class Result:
    case: Case
    figures: figures.Figures
    bias: stability.Bias
    power_bias: stability.Bias
    power_mw: float
    area_um2: float

    def summary(self):
        """The figures by their names in the locked limits, with the cell count."""
        return {"cells": self.case.cells, **dataclasses.asdict(self.figures), "pdc_mw": self.power_mw,
                "area_um2": self.area_um2}


def run(case, folder, draw):
    """Bias the case's amplifier at its corner, take its S-parameters and figures, and its power at 3.3 V with the
    library's draw in mA."""
    folder = Path(folder)
    amplifier = case.amplifier()
    bench = stability.bias(amplifier, case.current, folder / "op")
    found = stability.scattering(amplifier, bench.reference, folder / "ac", sweep=SWEEP)
    measured = figures.measure(found.frequency, found.s11, found.s21, found.s12, found.s22)
    at_supply = bench
    if amplifier.conditions().supply != POWER_SUPPLY:
        at_supply = stability.bias(case.amplifier(POWER_SUPPLY), case.current, folder / "power")
    return Result(case, measured, bench, at_supply, power(at_supply, draw),
                  area(case.cells, case.nx, case.peaking_length))


# choice

def limits(path=stability.LIMITS):
    """{figure: (kind, value)} of the judged rows, kind min or max."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    found = {}
    for name, figure in JUDGED.items():
        if name not in rows:
            raise StudyError(f"{Path(path).name} has no row {name}")
        kinds = [kind for kind in ("min", "max") if kind in rows[name]]
        if len(kinds) != 1 or rows[name]["figure"].split(".")[-1] != figure:
            raise StudyError(f"{Path(path).name}: row {name} must bound {figure} on one side")
        found[figure] = (kinds[0], float(rows[name][kinds[0]]))
    return found


def meets(entry, bounds):
    return all(entry[figure] >= value if kind == "min" else entry[figure] <= value
               for figure, (kind, value) in bounds.items())


def product(entry):
    """Gain-bandwidth product in GHz, the mean gain taken as a voltage ratio."""
    return 10 ** (entry["s21_mean_db"] / 20) * entry["bw_3db_ghz"]


def best(results, path=stability.LIMITS):
    """The cell count with the greatest gain-bandwidth product among those that meet every judged limit, the fewer
    cells on a tie. Each result is a mapping with cells and the judged figures (a Result's summary)."""
    bounds = limits(path)
    entries = [dict(entry) for entry in results]
    if not entries:
        raise StudyError("no result to choose from")
    seen = set()
    for entry in entries:
        cells = entry.get("cells")
        if isinstance(cells, bool) or not isinstance(cells, int) or cells < 1:
            raise StudyError(f"a result's cell count must be a positive whole number, not {cells!r}")
        if cells in seen:
            raise StudyError(f"two results for {cells} cells")
        seen.add(cells)
        for figure in bounds:
            value = entry.get(figure)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise StudyError(f"{cells} cells: {figure} is {value!r}, not a number")
    passing = [entry for entry in entries if meets(entry, bounds)]
    if not passing:
        raise StudyError(f"no cell count of {sorted(seen)} meets "
                         + ", ".join(f"{figure} {'>=' if kind == 'min' else '<='} {value:g}"
                                     for figure, (kind, value) in bounds.items()))
    return min(passing, key=lambda entry: (-product(entry), entry["cells"]))["cells"]


def best_over_corners(results, path=stability.LIMITS):
    """The cell count whose least gain-bandwidth product over the corners is greatest, among counts that ran and meet
    every judged limit at every corner, the fewer cells on a tie. results maps each corner to its results, as best()
    takes them; a count missing at a corner is not eligible."""
    if not results:
        raise StudyError("no corner to choose from")
    bounds = limits(path)
    least = None
    for corner, entries in results.items():
        best(entries, path)
        passing = {entry["cells"]: product(entry) for entry in entries if meets(entry, bounds)}
        if least is None:
            least = passing
        else:
            least = {cells: min(value, passing[cells]) for cells, value in least.items() if cells in passing}
    if not least:
        raise StudyError(f"no cell count meets every judged limit at all of {', '.join(results)}")
    return min(least, key=lambda cells: (-least[cells], cells))
