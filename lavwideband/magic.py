import dataclasses
import itertools
import os
import re
import shutil
import signal
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from .kit import KIT, kit_root
from .layers import LAYERS, METALS
from .ngspice import SCALES

NETLIST = "capacitance.spice"
LOG = "magic.log"

# magic keeps the area of one overlap of two layers in 32 bits of its 5 nm units, so a larger one wraps and
# both the split and the total come out wrong (a 232 um square plate over Metal1 puts 5 % of its C on gnd)
OVERLAP_LIMIT = 2**31 * 0.005**2
CONDUCTORS = ["Activ", "GatPoly", "NWell", *METALS]

# a failing command only ends the script, after which magic reads stdin and exits 0, so every step sits in one catch
SCRIPT = """\
if {[catch {
    gds read $env(LAVWIDEBAND_GDS)
    load $env(LAVWIDEBAND_CELL)
    extract style ngspice()
    extract do capacitance
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice -o %s
} message]} {
    puts stderr "lavwideband extraction failed: $message"
    exit 1
}
quit -noprompt
""" % NETLIST

CAPACITOR = re.compile(r"(?P<name>[cC]\S*)\s+(?P<first>\S+)\s+(?P<second>\S+)\s+"
                       r"(?P<number>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?P<scale>meg|[tgkmunpfa])?"
                       r"(?:\s+[*$].*)?", re.I)


class MagicError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class NetCapacitance:
    """Capacitance in farads from one net to every other node of the extracted netlist."""

    net: str
    substrate: str
    nodes: dict

    def to(self, node):
        if node not in self.nodes:
            raise MagicError(f"net {self.net}: no node {node} in the extracted netlist ({' '.join(sorted(self.nodes))})")
        return self.nodes[node]

    @property
    def to_substrate(self):
        return self.to(self.substrate)

    @property
    def total(self):
        return sum(self.nodes.values())


def farads(number, scale):
    return float(number) * SCALES[scale.lower()] if scale else float(number)


def parse_capacitance(text, net):
    """Sum every capacitor of the netlist text by the node on its far side from net; other nodes get 0."""
    nodes, capacitor = {}, False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if capacitor:
                raise MagicError(f"line {number}: a capacitor continued on a second line: {stripped}")
            continue
        capacitor = stripped[:1] in ("c", "C")
        if not capacitor:
            continue
        found = CAPACITOR.fullmatch(stripped)
        if not found:
            raise MagicError(f"line {number}: cannot read the capacitor: {stripped}")
        value = farads(found["number"], found["scale"])
        first, second = found["first"], found["second"]
        for node in (first, second):
            nodes.setdefault(node, 0.0)
        if first == net and second != net:
            nodes[second] += value
        elif second == net and first != net:
            nodes[first] += value
    if net not in nodes:
        raise MagicError(f"no capacitor on net {net} in the extracted netlist")
    del nodes[net]
    return nodes


def substrate_node(ext, nodes):
    """The substrate's name in the netlist, read from the top cell's .ext file."""
    found = re.search(r'^substrate\s+"([^"]+)"', ext.read_text(), re.M)
    if not found:
        raise MagicError(f"{ext}: no substrate line")
    # ext2spice drops the trailing ! of a global name such as sub!
    names = [name for name in (found[1], found[1].rstrip("!")) if name in nodes]
    if not names:
        raise MagicError(f"the substrate {found[1]} of {ext.name} is not a node of the extracted netlist")
    return names[0]


def check_overlaps(gds, cell):
    """Refuse a layout in which two conductor layers overlap by more than magic can hold."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise MagicError(f"{gds} has no cell {cell}")
    regions = {}
    for name in CONDUCTORS:
        index = layout.find_layer(*LAYERS[name])
        if index is not None:
            regions[name] = db.Region(top.begin_shapes_rec(index))
    for first, second in itertools.combinations(regions, 2):
        for polygon in (regions[first] & regions[second]).each():
            area = polygon.area() * layout.dbu**2
            if area >= OVERLAP_LIMIT:
                where = polygon.bbox().to_dtype(layout.dbu)
                raise MagicError(f"{cell}: {first} and {second} overlap by {area:.0f} um2 at {where}, "
                                 f"at or above the {OVERLAP_LIMIT:.0f} um2 that magic extracts correctly")


def magicrc():
    path = kit_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not path.is_file():
        raise MagicError(f"{path} does not exist")
    return path


def run_magic(gds, cell, folder, timeout):
    """Extract cell from gds in folder, which must be new or empty, and return the netlist's path."""
    gds, folder = Path(gds).resolve(), Path(folder)
    if not gds.is_file():
        raise MagicError(f"{gds} does not exist")
    check_overlaps(gds, cell)
    executable = shutil.which("magic")
    if executable is None:
        raise MagicError("magic is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    # refused, because a netlist left by an earlier run would be read as this one's
    if any(folder.iterdir()):
        raise MagicError(f"{folder} is not empty; every extraction needs a run folder of its own")
    script = folder / "extract.tcl"
    script.write_text(SCRIPT)

    env = dict(os.environ, LAVWIDEBAND_GDS=str(gds), LAVWIDEBAND_CELL=cell)
    command = [executable, "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name]
    with open(folder / LOG, "w") as log:
        process = subprocess.Popen(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            code = None
    tail = "\n".join((folder / LOG).read_text(errors="replace").splitlines()[-15:])
    if code is None:
        raise MagicError(f"magic did not finish {cell} within {timeout:g} s:\n{tail}")
    if code != 0:
        raise MagicError(f"magic exited with {code} on {cell}:\n{tail}")
    netlist = folder / NETLIST
    if not netlist.is_file():
        raise MagicError(f"magic wrote no {NETLIST} for {cell}:\n{tail}")
    return netlist


def strip_capacitance(gds, cell, net="p", timeout=60.0, folder=None):
    """Capacitance of net to every other node, extracted by magic without resistance."""
    if folder is None:
        with tempfile.TemporaryDirectory(prefix=f"magic-{cell}-") as scratch:
            return strip_capacitance(gds, cell, net, timeout, scratch)
    netlist = run_magic(gds, cell, folder, timeout)
    nodes = parse_capacitance(netlist.read_text(), net)
    ext = netlist.parent / f"{cell}.ext"
    if not ext.is_file():
        raise MagicError(f"magic wrote no {ext.name}")
    return NetCapacitance(net, substrate_node(ext, nodes), nodes)
