"""Cell current of three cascodes biased by bias_reference, over process, temperature and supply, and its start-up."""
import dataclasses
import math
import re
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice
from .kit import kit_root

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bias_reference_op.sp"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
CELLS = ("bias_reference", "termination_in", "termination_out", "divider", "cascode")

LIMIT = 15.0  # percent of the typical cell current
TYPICAL = ("typ", 27.0, 3.3)
TEMPERATURES = (-40.0, -25.0, -10.0, 0.0, 10.0, 27.0, 40.0, 55.0, 70.0, 85.0)
SUPPLIES = (3.0, 3.3, 3.6)
RAMPS = ((1e-9, 1e-6), (1e-6, 3e-6))  # supply rise and run length, seconds
FIGURES = ("supply_v", "cell_current_ma", "reference_ma", "supply_ma", "vbe_v", "ce_vce_v", "cb_vce_v")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class BiasError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Process:
    """Kit model sections of one process case; the capacitors follow the resistors and the pmos the npn13G2."""

    name: str
    hbt: str
    res: str
    mos: str

    def libraries(self):
        return (f".lib cornerHBT.lib hbt_{self.hbt}\n.lib cornerRES.lib res_{self.res}\n"
                f".lib cornerCAP.lib cap_{self.res}\n.lib cornerMOShv.lib mos_{self.mos}\n")


PROCESSES = {
    "typ": Process("typ", "typ", "typ", "tt"),
    "wcs": Process("wcs", "wcs", "wcs", "ss"),
    "bcs": Process("bcs", "bcs", "bcs", "ff"),
    "wcs hbt, bcs res": Process("wcs hbt, bcs res", "wcs", "bcs", "ss"),
    "bcs hbt, wcs res": Process("bcs hbt, wcs res", "bcs", "wcs", "ff"),
}


def locked_corners(path=LIMITS):
    """{corner: (process name, temperature, supply)} from the locked limits file."""
    corners = {}
    for corner in tomllib.loads(Path(path).read_text())["corner"]:
        sections = (corner.get("hbt", "typ"), corner.get("res", "typ"), corner["process"])
        matches = [name for name, process in PROCESSES.items() if (process.hbt, process.res, process.mos) == sections]
        if len(matches) != 1:
            raise BiasError(f"{path}: corner {corner['name']} matches no process case")
        corners[corner["name"]] = (matches[0], float(corner["temp"]), float(corner["vdd"]))
    return corners


# decks

def cells_text(reference=None):
    """The bench's cells from the library, with another bias_reference in place of the default if one is given."""
    from .library import instances
    built = instances()
    missing = [name for name in CELLS if name not in built]
    if missing:
        raise BiasError(f"the library has no {' '.join(missing)}")
    if reference is not None:
        built["bias_reference"] = reference
    return "".join(built[name].spice() for name in CELLS)


def operating_deck(process, temperature, supply, cells=None):
    """The op bench on the schematic views at one process case, temperature and supply."""
    body = BENCH.read_text().split("\n", 1)[1]
    return (f"bias reference, {process.name}, {temperature:g} C, {supply:g} V\n{process.libraries()}"
            f".temp {temperature:g}\n.param vdd={supply:g}\n{cells or cells_text()}\n{body}")


def startup_deck(process, temperature, supply, ramp, stop, cells=None):
    """The op bench's circuit with the supply ramped from 0 V in ramp seconds, run to stop seconds."""
    circuit = BENCH.read_text().split("\n", 1)[1].split(".control", 1)[0]
    circuit = circuit.replace("Vcc vcc 0 {vdd}", f"Vcc vcc 0 pwl(0 0 {ramp:g} {supply:g})")
    if "pwl(" not in circuit:
        raise BiasError(f"{BENCH}: no 'Vcc vcc 0 {{vdd}}' line to ramp")
    # the VBIC thermal node stops the run with 'timestep too small' on coarse steps while the supply rises, seen
    # with 100 ps on the 1 ns ramp and 20 ns on the 1 us ramp, so the step is held to 20 ps or a 500th of the ramp
    step = max(20e-12, min(2e-9, ramp / 500))
    control = (f".control\ntran 1n {stop:g} 0 {step:g}\n"
               f"wrdata startup.txt @q.xdut1.xq1.qnpn13g2[ic] v(vcc)\n.endc\n.end\n")
    return (f"bias reference start-up, {process.name}, {temperature:g} C, {supply:g} V, ramp {ramp:g} s\n"
            f"{process.libraries()}.temp {temperature:g}\n{cells or cells_text()}\n{circuit}{control}")


def figures(output, where, supply=None):
    """Every figure of the bench from the ngspice output; a missing or unreadable one fails, and so does a stepped
    sweep that stopped short of the supply asked for."""
    found = {}
    for name, text in FIGURE_LINE.findall(output):
        if name in FIGURES:
            try:
                value = float(text)
            except ValueError:
                raise BiasError(f"{where}: cannot read {name} = {text}") from None
            if not math.isfinite(value):
                raise BiasError(f"{where}: {name} is {text}")
            found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BiasError(f"{where}: ngspice printed no {' '.join(missing)}")
    if supply is not None and abs(found["supply_v"] - supply) > 1e-6:
        raise BiasError(f"{where}: the sweep ended at {found['supply_v']:g} V, not {supply:g} V")
    return found


def prepared(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def operating_point(process, temperature, supply, folder, cells=None):
    folder = prepared(Path(folder) / f"{process.hbt}_{process.res}_{temperature:g}_{supply:g}")
    try:
        output = ngspice.run(operating_deck(process, temperature, supply, cells), folder, timeout=300, name="op.sp",
                             env={"PDK": "ihp-sg13g2"})
    except ngspice.NgspiceError as error:
        raise BiasError(str(error)) from error
    return figures(output, folder, supply)


def run_all(points, folder, workers=8, cells=None):
    """{(process name, temperature, supply): figures} for every point, one ngspice run and folder each."""
    cells = cells or cells_text()
    with ThreadPoolExecutor(workers) as pool:
        results = pool.map(lambda point: operating_point(PROCESSES[point[0]], point[1], point[2], folder, cells), points)
        return dict(zip(points, results))


def temperature_points():
    return [(name, temperature, TYPICAL[2]) for name in PROCESSES for temperature in TEMPERATURES]


def supply_points(corners=None):
    corners = corners or locked_corners()
    return [(name, temperature, supply) for name, temperature, _ in corners.values() for supply in SUPPLIES]


# measurement

def positive(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BiasError(f"{what} '{value}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BiasError(f"{what} {value} is not a positive number")
    return value


def deviations(currents, typical):
    """Percent deviation of each current from the typical one; a missing, unreadable or non-positive value fails."""
    if not currents:
        raise BiasError("no cell current to judge")
    typical = positive(typical, "the typical cell current")
    return {key: 100.0 * (positive(value, f"{key}: the cell current") / typical - 1.0) for key, value in currents.items()}


def worst(currents, typical):
    """(key, percent) of the current furthest from the typical one, by magnitude."""
    found = deviations(currents, typical)
    key = max(found, key=lambda name: abs(found[name]))
    return key, found[key]


def outside(currents, typical, limit=LIMIT):
    """Keys whose deviation lies beyond the limit either way; a deviation of exactly the limit is inside."""
    return sorted(key for key, value in deviations(currents, typical).items() if abs(value) > limit)


# start-up

def read_startup(path):
    """(times, cell currents in mA, supplies) from the wrdata file of a start-up run."""
    path = Path(path)
    if not path.is_file():
        raise BiasError(f"{path}: ngspice wrote no waveform")
    times, currents, supplies = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4:
            raise BiasError(f"{path}:{number}: expected 4 columns, found {len(fields)}")
        try:
            time, current, _, supply = (float(field) for field in fields)
        except ValueError:
            raise BiasError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        times.append(time)
        currents.append(current * 1e3)
        supplies.append(supply)
    if len(times) < 2:
        raise BiasError(f"{path}: no waveform")
    return times, currents, supplies


def settling(times, currents, final, ramp, band=0.01):
    """Time after the ramp's end from which the current stays within band of final; None if it never settles."""
    if final <= 0:
        raise BiasError(f"the settled cell current {final} is not positive")
    inside = [abs(current / final - 1.0) <= band for current in currents]
    if not inside[-1]:
        return None
    index = len(inside) - 1
    while index > 0 and inside[index - 1]:
        index -= 1
    return max(0.0, times[index] - ramp)


def startup(process, temperature, supply, ramp, stop, folder, cells=None):
    """(times, cell currents in mA) of one supply ramp from 0 V, which must run to stop."""
    folder = prepared(Path(folder) / f"startup_{process.hbt}_{process.res}_{temperature:g}_{supply:g}_{ramp:g}")
    try:
        ngspice.run(startup_deck(process, temperature, supply, ramp, stop, cells), folder, timeout=900,
                    name="startup.sp", env={"PDK": "ihp-sg13g2"})
    except ngspice.NgspiceError as error:
        raise BiasError(str(error)) from error
    times, currents, _ = read_startup(folder / "startup.txt")
    if times[-1] < stop * 0.999:
        raise BiasError(f"{folder}: the run stopped at {times[-1]:g} s of {stop:g} s")
    return times, currents


def startup_points(corners=None):
    """Each locked corner at its own temperature and supply, then every process case cold and hot at 3.0 V."""
    corners = corners or locked_corners()
    points = [(name, temperature, supply) for name, temperature, supply in corners.values()]
    points += [(name, temperature, min(SUPPLIES)) for name in PROCESSES for temperature in (-40.0, 85.0)]
    return list(dict.fromkeys(points))


def startups(points, settled, folder, workers=8, cells=None):
    """{(point, ramp): (settling time or None, current at the end, operating point)} of every supply ramp."""
    cells = cells or cells_text()
    jobs = [(point, ramp, stop) for point in points for ramp, stop in RAMPS]

    def one(job):
        (name, temperature, supply), ramp, stop = job
        times, currents = startup(PROCESSES[name], temperature, supply, ramp, stop, folder, cells)
        final = settled[name, temperature, supply]["cell_current_ma"]
        return settling(times, currents, final, ramp), currents[-1], final

    with ThreadPoolExecutor(workers) as pool:
        return {(job[0], job[1]): result for job, result in zip(jobs, pool.map(one, jobs))}
