"""Device rating figures of an operating point: rppd current against its rating, npn13G2 collector current per emitter."""
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from . import rppd
from .ngspice import SCALES

RESISTOR = "rppd"
TRANSISTOR = "npn13g2"

# ngspice names of the kit's inner devices: the r3_cmc resistor NR1 of rppd carries each head's current as a flow
# unknown, and option savecurrents saves the collector current of the VBIC device Qnpn13G2 of npn13G2
HEAD_FLOWS = ("n.{path}.nr1#flow(b_re1)", "n.{path}.nr1#flow(b_re2)")
COLLECTOR = "@q.{path}.qnpn13g2[ic]"
COLLECTOR_PATTERN = re.compile(r"^@q\.(.+)\.qnpn13g2\[ic\]$")

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$")
SCALE = {None: 1.0, **SCALES}
MAX_DEPTH = 32


class RatingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    path: str
    kind: str
    bench: bool
    width: float = 0.0
    emitters: int = 0


@dataclasses.dataclass(frozen=True)
class Worst:
    device: Device
    value: float
    current: float


def number(text, where):
    found = NUMBER.match(text.strip().lower())
    if not found:
        raise RatingError(f"{where}: cannot read '{text}' as a number")
    value = float(found[1]) * SCALE[found[2]]
    if not math.isfinite(value):
        raise RatingError(f"{where}: '{text}' is not a finite number")
    return value


# netlist

def logical_lines(path, title=True, seen=()):
    """Lines of a SPICE file with continuations joined, comments and .control sections dropped, includes read."""
    path = Path(path)
    if path in seen:
        raise RatingError(f"{path}: includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise RatingError(f"{path}: cannot read the netlist ({error.strerror})") from error
    physical = text.splitlines()
    if title:
        physical = physical[1:]
    lines, control = [], False
    for line_number, text_line in enumerate(physical, 2 if title else 1):
        kept = re.split(r"\s\$\s", text_line.split(";", 1)[0], maxsplit=1)[0].strip()
        line = kept.lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+"):
            if not lines:
                raise RatingError(f"{path}:{line_number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line.split()[0] in (".include", ".inc"):
            name = kept.split(None, 1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
            if not name:
                raise RatingError(f"{path}:{line_number}: .include names no file")
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            lines += logical_lines(included, title=False, seen=(*seen, path))
        elif line.split()[0] == ".end":
            break
        else:
            lines.append((f"{path}:{line_number}", line))
    return lines


def split_netlist(lines):
    """The top-level lines and each subcircuit's lines, by name."""
    top, subcircuits, current = [], {}, None
    for where, line in lines:
        word = line.split()[0]
        if word == ".subckt":
            if current is not None:
                raise RatingError(f"{where}: a subcircuit inside '{current}' is not read")
            fields = line.split()
            if len(fields) < 2:
                raise RatingError(f"{where}: .subckt with no name")
            current = fields[1]
            subcircuits[current] = []
        elif word == ".ends":
            if current is None:
                raise RatingError(f"{where}: .ends with no .subckt")
            current = None
        elif current is None:
            top.append((where, line))
        else:
            subcircuits[current].append((where, line))
    if current is not None:
        raise RatingError(f"subcircuit '{current}' has no .ends")
    return top, subcircuits


def instance(line):
    """Name, subcircuit and parameters of an X line."""
    fields = re.sub(r"\s*=\s*", "=", line).split()
    positional = [field for field in fields[1:] if "=" not in field and field != "params:"]
    parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    if not positional:
        raise RatingError(f"'{line}' names no subcircuit")
    return fields[0], positional[-1], parameters


def device(path, kind, parameters, bench, where):
    if "m" in parameters and number(parameters["m"], where) != 1:
        raise RatingError(f"{where}: {path} has m={parameters['m']}; repeat the instance instead")
    if kind == RESISTOR:
        if "w" not in parameters:
            raise RatingError(f"{where}: rppd {path} has no w")
        width = round(number(parameters["w"], where) * 1e6, 6)
        if width <= 0:
            raise RatingError(f"{where}: rppd {path} has a width of {width:g} um")
        return Device(path, kind, bench, width=width)
    if "nx" not in parameters:
        raise RatingError(f"{where}: npn13G2 {path} has no Nx")
    emitters = number(parameters["nx"], where)
    if emitters < 1 or not emitters.is_integer():
        raise RatingError(f"{where}: npn13G2 {path} has Nx={parameters['nx']}")
    return Device(path, kind, bench, emitters=int(emitters))


def devices(deck):
    """Every rppd and npn13G2 of a deck by its ngspice path; those placed on the deck's top level are the bench's."""
    top, subcircuits = split_netlist(logical_lines(deck))
    found = []

    def walk(lines, prefix, depth):
        if depth > MAX_DEPTH:
            raise RatingError(f"subcircuits nest deeper than {MAX_DEPTH} at {prefix}")
        for where, line in lines:
            if not line.startswith("x"):
                continue
            name, model, parameters = instance(line)
            path = prefix + name
            if model in (RESISTOR, TRANSISTOR):
                found.append(device(path, model, parameters, depth == 0, where))
            elif model in subcircuits:
                walk(subcircuits[model], path + ".", depth + 1)

    walk(top, "", 0)
    return found


# operating point

def read_op(path):
    """Every vector of an ASCII raw file of one operating point, by its lower-case name without v() or i()."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RatingError(f"{path}: cannot read the operating point ({error.strerror})") from error
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise RatingError(f"{path}: no variables; an ASCII raw file of an operating point is needed")
    if header.get("plotname", "").lower() != "operating point":
        raise RatingError(f"{path}: plot '{header.get('plotname', '')}' is not an operating point")
    if header.get("flags", "").lower() != "real":
        raise RatingError(f"{path}: flags '{header.get('flags', '')}' are not real")
    count = number(header.get("no. variables", "x"), f"{path}: No. Variables")
    if header.get("no. points") != "1":
        raise RatingError(f"{path}: {header.get('no. points')} points where an operating point has 1")

    body = lines[index + 1:]
    names = []
    for line in body:
        if line.startswith("Values:"):
            break
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise RatingError(f"{path}: cannot read variable line '{line.strip()}'")
        name = fields[1].lower()
        if re.match(r"^[vi]\(.*\)$", name):
            name = name[2:-1]
        names.append(name)
    else:
        raise RatingError(f"{path}: no values")
    if len(names) != count:
        raise RatingError(f"{path}: {len(names)} variables listed where the header gives {count:g}")

    tokens = " ".join(body[len(names) + 1:]).split()
    if len(tokens) != len(names) + 1 or tokens[0] != "0":
        raise RatingError(f"{path}: {len(tokens) - 1} values for {len(names)} variables")
    values = [number(token, f"{path}: {name}") for name, token in zip(names, tokens[1:])]
    return dict(zip(names, values))


# figures

def rppd_current(op, path, where):
    """Current in mA through an rppd, the larger head current by magnitude."""
    flows = [name.format(path=path) for name in HEAD_FLOWS]
    missing = [name for name in flows if name not in op]
    if missing:
        raise RatingError(f"{where}: rppd {path} is in the netlist but not in the operating point ({missing[0]})")
    return max(abs(op[name]) for name in flows) * 1e3


def collector_current(op, path, where):
    """Current in mA into the collector (SPICE's sign: positive flowing into the terminal)."""
    name = COLLECTOR.format(path=path)
    if name not in op:
        raise RatingError(f"{where}: npn13G2 {path} is in the netlist but not in the operating point ({name})")
    return op[name] * 1e3


def measure(deck, op_path):
    """Worst rppd current ratio and worst collector current per emitter of the devices inside the deck's cells."""
    found = devices(deck)
    op = read_op(op_path)

    known = {item.path for item in found if item.kind == TRANSISTOR}
    for name in op:
        match = COLLECTOR_PATTERN.match(name)
        if match and match[1] not in known:
            raise RatingError(f"{op_path}: npn13G2 {match[1]} is in the operating point but not in {deck}")

    judged = [item for item in found if not item.bench]
    resistors = [item for item in judged if item.kind == RESISTOR]
    transistors = [item for item in judged if item.kind == TRANSISTOR]
    if not resistors:
        raise RatingError(f"{deck}: no rppd inside a cell, so there is no current ratio to judge")
    if not transistors:
        raise RatingError(f"{deck}: no npn13G2 inside a cell, so there is no collector current to judge")

    ratios = []
    for item in resistors:
        current = rppd_current(op, item.path, op_path)
        ratios.append(Worst(item, current / rppd.rating(item.width), current))
    per_emitter = []
    for item in transistors:
        current = collector_current(op, item.path, op_path)
        per_emitter.append(Worst(item, current / item.emitters, current))
    return max(ratios, key=lambda worst: worst.value), max(per_emitter, key=lambda worst: worst.value)


def report(resistor, transistor):
    width = resistor.device.width
    return "\n".join([
        f"rppd_current_ratio = {resistor.value:.6g}",
        f"ic_per_emitter_ma = {transistor.value:.6g}",
        f"worst rppd {resistor.device.path}: {resistor.current:.4g} mA, {width:g} um wide, rated "
        f"{rppd.rating(width):.4g} mA ({rppd.PER_WIDTH * width:.4g} mA by width, "
        f"{rppd.PER_CONTACT * rppd.contacts(width):.4g} mA by {rppd.contacts(width)} contacts per head)",
        f"worst npn13G2 {transistor.device.path}: {transistor.current:.4g} mA into the collector, "
        f"Nx {transistor.device.emitters}",
    ])


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) == 2:
        deck, op_path = arguments
    elif not arguments and os.environ.get("SIGNOFF_DIR"):
        # signoff leaves the deck it ran as run.sp in the run folder; the bench writes op.raw beside it
        folder = Path(os.environ["SIGNOFF_DIR"])
        deck, op_path = folder / "run.sp", folder / "op.raw"
    else:
        sys.exit("usage: python3 -m lavwideband.ratings DECK OP_RAW (or neither, with SIGNOFF_DIR set)")
    try:
        resistor, transistor = measure(deck, op_path)
    except RatingError as error:
        sys.exit(f"ratings: {error}")
    print(report(resistor, transistor))


if __name__ == "__main__":
    main()
