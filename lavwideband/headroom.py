"""VCE headroom of the three-cell amplifier on its lines against the CB-base divider, with the library's bias_reference
over corners, temperature and supply, and with the cell current held at the edges of the reference's window."""
import dataclasses
import math
import re
import tomllib
from pathlib import Path

from . import ngspice, report, sizing, stability
from .primitives.divider import Divider

ROOT = Path(__file__).resolve().parent.parent
PRIMITIVES = ROOT / "signoff" / "primitives.toml"

CORNERS = ("tt", "slow", "fast")
TEMPERATURES = (-40.0, 27.0, 85.0)
SUPPLIES = (3.0, 3.3, 3.6)
EDGE_TEMPERATURES = (-40.0, 85.0)

# cell current of bias_reference at tt, 27 C and 3.3 V, in mA
TYPICAL = 6.116
REFERENCE = "bias_reference"

FLOOR = sizing.CE_FLOOR
FLOOR_POINT = (3.0, 85.0)  # supply and temperature where the CE VCE is judged against the floor

WORKERS = 3
TIMEOUT = 120
STEP = 0.01  # V per step of the supply when a plain op fails
DEVICE_FIGURE = re.compile(r"@[\w.]+\[\w+\]")

CELLS = tuple(range(1, stability.CELLS + 1))
DEVICES = ("CE", "CB")
FIGURES = tuple(f"{name}{cell}" for cell in CELLS for name in ("ic", "ce_vce", "cb_vce", "cb_base", "cb_ib")) + (
    "supply_ma", "divider_ma")


class HeadroomError(RuntimeError):
    pass


# limits

def spec_row(name, path=stability.LIMITS):
    """(max, supply) of one locked spec row."""
    try:
        rows = [row for row in tomllib.loads(Path(path).read_text())["spec"] if row.get("name") == name]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise HeadroomError(f"{path}: cannot read the spec rows ({error})") from None
    if len(rows) != 1:
        raise HeadroomError(f"{path}: {len(rows)} {name} rows, not one")
    try:
        return number(rows[0]["max"], f"{name} max"), number(rows[0]["at"]["vdd"], f"{name} vdd")
    except (KeyError, TypeError):
        raise HeadroomError(f"{path}: the {name} row lacks its max or its supply") from None


def vce_limit(path=stability.LIMITS):
    """(limit in V, supply in V) of the vce_limit row."""
    return spec_row("vce_limit", path)


def power_limit(path=stability.LIMITS):
    """(limit in mW, supply in V) of the power row."""
    return spec_row("power", path)


def window(path=PRIMITIVES):
    """(low, high) cell current in mA of the bias_cell_current row."""
    try:
        rows = [row for row in tomllib.loads(Path(path).read_text())["spec"] if row.get("name") == "bias_cell_current"]
        [row] = rows
        return number(row["min"], "bias_cell_current min"), number(row["max"], "bias_cell_current max")
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise HeadroomError(f"{path}: no single bias_cell_current row with min and max ({error})") from None


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HeadroomError(f"{what} is {value!r}, not a finite number")
    return float(value)


# points

@dataclasses.dataclass(frozen=True)
class Point:
    """One operating point: the corner's model sections at a temperature and supply, with the library's reference
    (current None) or with the cell current held at current mA by the ideal reference of stability.bias."""

    case: str
    corner: str
    temperature: float
    supply: float
    current: float | None = None

    def label(self):
        return f"{self.case}, {self.corner}, {self.temperature:g} C, {self.supply:g} V"

    def folder(self):
        return f"{self.case.replace(' ', '_')}_{self.corner}_{self.temperature:g}C_{self.supply:g}V"

    def amplifier(self, divider):
        cell = REFERENCE if self.current is None else None
        return stability.Amplifier(self.corner, reference_cell=cell, divider=divider, temperature=self.temperature,
                                   supply=self.supply, lines=sizing.LINES, bias_decap=sizing.BIAS_DECAP)


def points(edges=None):
    """The reference at every corner, temperature and supply, then the two cases of design review T1: the current at
    the window's low edge at 3.6 V and at its high edge at 3.0 V, cold and hot at every corner."""
    low, high = edges or window()
    found = [Point("reference", corner, temperature, supply)
             for corner in CORNERS for temperature in TEMPERATURES for supply in SUPPLIES]
    for case, current, supply in (("low edge", low, max(SUPPLIES)), ("high edge", high, min(SUPPLIES))):
        found += [Point(case, corner, temperature, supply, current)
                  for corner in CORNERS for temperature in EDGE_TEMPERATURES]
    return found


# dividers

LIBRARY_DIVIDER = Divider.default()
RATING_STEP = 0.1  # mA


def total_resistance(made):
    return made.top_resistance + made.bottom_resistance


def divider_ratio(made):
    return made.bottom_resistance / total_resistance(made)


def describe(made):
    return f"{divider_ratio(made):.3f} of {total_resistance(made):g} ohm"


def rating(total):
    """The library divider's current rating scaled to the same supply over total ohm, rounded up to RATING_STEP and
    held to the top of the parameter's range, where the divider's own check must then show whether it suffices."""
    [parameter] = [parameter for parameter in Divider.parameters if parameter.name == "current"]
    scaled = LIBRARY_DIVIDER.current * total_resistance(LIBRARY_DIVIDER) / total
    return min(parameter.high, math.ceil(scaled / RATING_STEP - 1e-9) * RATING_STEP)


def divider(ratio, total, current=None):
    """A Divider of total ohm at typ whose bottom resistor holds ratio of it, rated as rating() gives unless a current
    is given. The Divider's own range checks refuse what it cannot build."""
    bottom = round(ratio * total, 3)
    name = f"divider_r{ratio:g}_t{total:g}".replace(".", "p")
    return Divider.default(name=name, top_resistance=round(total - bottom, 3), bottom_resistance=bottom,
                           current=round(rating(total) if current is None else current, 6))


# runs

def operating_deck(amplifier, reference):
    """stability's operating deck with an ammeter in the divider's top and the CB base currents."""
    deck, names = amplifier.operating_deck(reference)
    if amplifier.divider is None:
        raise HeadroomError("the amplifier has no divider to measure")
    line = f"Xdivider vcc cbias 0 0 {amplifier.divider.name}\n"
    if deck.count(line) != 1:
        raise HeadroomError(f"the operating deck holds {deck.count(line)} divider lines, not one")
    deck = deck.replace(line, f"Vdivider vcc divider_top 0\nXdivider divider_top cbias 0 0 {amplifier.divider.name}\n")
    extra = [f"let cb_ib{cell} = @q.xcell{cell}.xq2.qnpn13g2[ib] * 1e6" for cell in CELLS]
    extra.append("let divider_ma = i(Vdivider) * 1000")
    added = [line.split()[1] for line in extra]
    echoes = "\n".join(extra + [f'echo "{name} = $&{name}"' for name in added])
    if deck.count("\n.endc\n") != 1:
        raise HeadroomError("the operating deck holds no single .endc")
    return deck.replace("\n.endc\n", f"\n{echoes}\n.endc\n"), names + added


def stepped(deck):
    """The deck with its op replaced by a sweep of the supply from 0 V in STEP, each figure read at the last point."""
    head, control = deck.split(".control\n", 1)
    supply = [line for line in head.splitlines() if line.startswith("Vcc vcc 0 ")]
    if len(supply) != 1 or "\nop\n" not in f"\n{control}":
        raise HeadroomError("the operating deck holds no single supply and op to step")
    lines = control.splitlines()
    names = [line.split()[1] for line in lines if line.startswith("let ")]
    # a dc sweep keeps device figures only when they are saved
    devices = sorted(set(DEVICE_FIGURE.findall(control)))
    save = f".save all {' '.join(devices)}\n"
    last = "let last = length(v(vcc)) - 1"
    body = []
    for line in lines:
        if line == "op":
            body += [f"dc Vcc 0 {supply[0].split()[-1]} {STEP:g}", last]
        elif line.startswith("let "):
            body += [line, f"let {line.split()[1]} = {line.split()[1]}[last]"]
        else:
            body.append(line)
    body.insert(body.index(last) + 1, 'let supply_v = v(vcc)[last]\necho "supply_v = $&supply_v"')
    return head + save + ".control\n" + "\n".join(body) + "\n", names


def simulate(amplifier, reference, folder):
    """Figures of one operating point. A plain op that fails is repeated with the supply stepped up from 0 V, which
    must reach the supply asked for."""
    folder = stability.prepared(folder)
    deck, names = operating_deck(amplifier, reference)
    try:
        output = ngspice.run(deck, folder, timeout=TIMEOUT, name="op.sp", env=stability.ENV)
        return stability.figures(output, names, folder)
    except (ngspice.NgspiceError, stability.StabilityError) as error:
        first = error
    deck, names = stepped(deck)
    try:
        output = ngspice.run(deck, folder, timeout=TIMEOUT, name="stepped.sp", env=stability.ENV)
        found = stability.figures(output, names + ["supply_v"], folder)
    except (ngspice.NgspiceError, stability.StabilityError) as error:
        raise HeadroomError(f"plain op: {first}; stepped supply: {error}") from error
    supply = amplifier.conditions().supply
    if abs(found.pop("supply_v") - supply) > 1e-6:
        raise HeadroomError(f"{folder}: the stepped supply stopped short of {supply:g} V")
    found["stepped"] = 1.0
    return found


def held(amplifier, current, folder):
    """Figures with every CE device at current mA, set as stability.bias sets it. No VCE range is imposed, because
    a point outside it is what the margins must show."""
    reference = current
    for run in range(1, stability.BIAS_RUNS + 1):
        found = simulate(amplifier, reference, Path(folder) / f"op{run}")
        collectors = [found[f"ic{cell}"] for cell in CELLS]
        if min(collectors) <= 0:
            raise HeadroomError(f"{folder}: a CE device carries no current ({collectors})")
        deviation = max((100 * (value / current - 1) for value in collectors), key=abs)
        if abs(deviation) <= stability.BIAS_GOAL:
            break
        reference *= current / (sum(collectors) / len(collectors))
    if abs(deviation) > stability.BIAS_LIMIT:
        raise HeadroomError(f"{folder}: the CE currents stopped {deviation:+.2f} % from {current:g} mA after "
                            f"{stability.BIAS_RUNS} operating points")
    found["reference_ma"] = reference
    return found


def run_point(made, point, folder):
    amplifier = point.amplifier(made)
    if point.current is None:
        return simulate(amplifier, 1.0, folder)
    return held(amplifier, point.current, folder)


def run_all(dividers, folder, chosen_points=None, workers=WORKERS):
    """{(divider name, point): (figures, None) or (None, error)} of every divider at every point, workers at a time,
    each run in a folder of its own. Every job runs; a failure is kept with its job."""
    chosen_points = chosen_points or points()
    jobs = [(made, point) for made in dividers for point in chosen_points]
    done = report.parallel(jobs, lambda job: run_point(job[0], job[1], Path(folder) / job[0].name / job[1].folder()),
                           workers)
    return {(made.name, point): result for (made, point), result in done.items()}


# summary

@dataclasses.dataclass(frozen=True)
class Place:
    """A VCE and where it sits."""

    value: float
    point: Point
    cell: int
    device: str

    def where(self):
        point = self.point
        return f"{point.case}, {point.corner}, {point.temperature:g} C, cell {self.cell} {self.device}"


@dataclasses.dataclass(frozen=True)
class Summary:
    divider: Divider
    largest: Place  # largest VCE of either device at the limit's supply
    lowest: Place  # lowest CE VCE at FLOOR_POINT
    current_range: tuple  # least and greatest cell current in mA with the reference
    divider_current: float  # largest current in mA through the divider's top at the limit's supply
    limit: float
    power: Point  # the reference run with the largest supply current at the power row's supply
    power_mw: float

    def spread(self):
        """The current range as percent of TYPICAL."""
        return tuple(100 * (value / TYPICAL - 1) for value in self.current_range)

    def vce_margin(self):
        return self.limit - self.largest.value

    def floor_margin(self, floor=FLOOR):
        return self.lowest.value - floor

    def rated(self):
        return self.divider_current <= self.divider.current

    def eligible(self, floor=FLOOR):
        return self.vce_margin() >= 0 and self.floor_margin(floor) >= 0 and self.rated()


def checked(runs, expected):
    """Every figure of every expected run as a finite number; a missing or extra run or figure fails."""
    missing = [point.label() for point in expected if point not in runs]
    extra = [str(point) for point in runs if point not in expected]
    if missing or extra:
        raise HeadroomError(f"runs missing: {'; '.join(missing) or 'none'}; "
                            f"runs not expected: {'; '.join(extra) or 'none'}")
    for point, found in runs.items():
        if not isinstance(found, dict):
            raise HeadroomError(f"{point.label()}: no figures ({found!r})")
        for name in FIGURES:
            if name not in found:
                raise HeadroomError(f"{point.label()}: no {name}")
            number(found[name], f"{point.label()}: {name}")
    return runs


def summarize(made, runs, expected=None, limit=None, power_supply=None):
    """The divider's summary over its runs {Point: figures}, against limit (volts, supply), the locked vce_limit row
    unless given. The power drawn at power_supply (the power row's unless given) is reported beside the margins and
    takes no part in the choice. Equal VCE go to the point first in expected, then to the lower cell and to CE before
    CB, whatever order the runs come in."""
    expected = expected or points()
    limit, limit_supply = vce_limit() if limit is None else limit
    power_supply = power_limit()[1] if power_supply is None else power_supply
    runs = checked(runs, expected)
    order = {point: index for index, point in enumerate(expected)}
    floor_supply, floor_temperature = FLOOR_POINT

    def places(selected, devices):
        return [Place(runs[point][f"{device.lower()}_vce{cell}"], point, cell, device)
                for point in selected for cell in CELLS for device in devices]

    def rank(place):
        return order[place.point], place.cell, DEVICES.index(place.device)

    at_limit = [point for point in expected if point.supply == limit_supply]
    at_floor = [point for point in expected if point.supply == floor_supply and point.temperature == floor_temperature]
    with_reference = [point for point in expected if point.current is None]
    at_power = [point for point in with_reference if point.supply == power_supply]
    for what, selected in (("at the limit's supply", at_limit), ("at the floor's point", at_floor),
                           ("with the reference", with_reference), ("with the reference at the power row's supply",
                                                                      at_power)):
        if not selected:
            raise HeadroomError(f"no run {what}")

    candidates = places(at_limit, DEVICES)
    greatest = max(value.value for value in candidates)
    largest = min((place for place in candidates if place.value == greatest), key=rank)
    candidates = places(at_floor, ("CE",))
    least = min(value.value for value in candidates)
    lowest = min((place for place in candidates if place.value == least), key=rank)
    currents = [runs[point][f"ic{cell}"] for point in with_reference for cell in CELLS]
    through = max(runs[point]["divider_ma"] for point in at_limit)
    power = max(at_power, key=lambda point: (runs[point]["supply_ma"], -order[point]))
    power_mw = runs[power]["supply_ma"] * power.supply
    return Summary(made, largest, lowest, (min(currents), max(currents)), through, limit, power, power_mw)


def choose(summaries, floor=FLOOR):
    """The eligible divider whose smaller margin is largest. A divider is eligible when the largest VCE at the limit's
    supply is at most the limit, the lowest CE VCE at FLOOR_POINT is at least the floor, and its top carries no more
    than its current rating. Equal smaller margins go to the larger total resistance, then to the larger ratio."""
    floor = number(floor, "the floor")
    summaries = list(summaries)
    if not summaries:
        raise HeadroomError("no divider to choose from")
    seen = set()
    for summary in summaries:
        if not isinstance(summary, Summary):
            raise HeadroomError(f"{summary!r} is not a divider's summary")
        for what in ("largest", "lowest"):
            number(getattr(summary, what).value, f"{summary.divider.name}: the {what} VCE")
        number(summary.divider_current, f"{summary.divider.name}: the divider current")
        number(summary.limit, f"{summary.divider.name}: the VCE limit")
        key = (summary.divider.top_resistance, summary.divider.bottom_resistance)
        if key in seen:
            raise HeadroomError(f"divider {describe(summary.divider)} given twice")
        seen.add(key)
    eligible = [summary for summary in summaries if summary.eligible(floor)]
    if not eligible:
        raise HeadroomError(f"no divider of {len(summaries)} keeps both margins and its current rating with a floor "
                            f"of {floor:g} V")
    return max(eligible, key=lambda summary: (min(summary.vce_margin(), summary.floor_margin(floor)),
                                              total_resistance(summary.divider), divider_ratio(summary.divider)))
