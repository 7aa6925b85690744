"""Lowest output resistance at c of the default cascode, with ideal inductors for the base loop and the damping branch."""

import argparse
import re
import shutil
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lavwideband import ngspice  # noqa: E402
from lavwideband.kit import kit_root  # noqa: E402
from lavwideband.library import instances  # noqa: E402

CELL = "cascode"
BENCH = "cascode_bench"
SWEEP = "dec 200 1e9 500e9"
EMITTER_CURRENT = 1.5e-3
FIXED_LOOPS = (20.0, 40.0)

# c is held 0.9 V under the supply, the drop of three cells at 1.5 mA per emitter (18 mA) in the 50 ohm output
# termination, and the cb bias source follows the supply
CORNERS = {
    "typ": {"hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ", "temp": 27, "vdd": 3.3, "bias": 2.0, "collector": 2.4},
    "fast": {"hbt": "hbt_bcs", "res": "res_bcs", "cap": "cap_bcs", "temp": -40, "vdd": 3.6, "bias": 2.2, "collector": 2.7},
}

OUTPUT = """.lib cornerHBT.lib {hbt}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temp}
{cell}
* bench bias: a diode-connected npn13G2 mirrors its current into the ce emitters, the cb base is fed through 1 kohm
Iref vdd b {current:g}
XQref b b 0 0 npn13G2 Nx=1
Vdd vdd 0 {vdd:g}
Vbias bias 0 {bias:g}
Rbias bias bcb 1k
Vc c 0 dc {collector:g} ac 1
X1 c b bcb 0 {bench}
"""

BASE = """.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temp}
{cell}
Vt bcb 0 dc 0 ac 1
X1 c b bcb 0 {bench}
"""


class BenchError(RuntimeError):
    pass


def swap(lines, start, replacement):
    found = [index for index, line in enumerate(lines) if line.startswith(start)]
    if len(found) != 1:
        raise BenchError(f"expected one line starting '{start}' in the cell's .subckt, found {len(found)}")
    lines[found[0]:found[0] + 1] = replacement(lines[found[0]])


def bench_cell(text, base_inductance, branch_inductance=None, transistors=True):
    """A bench copy of the cell's .subckt with an ideal inductor (pH) in series with the decap and another in series
    with the damping branch. No branch inductance drops the branch."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    swap(lines, f".subckt {CELL} ", lambda line: [line.replace(f".subckt {CELL} ", f".subckt {BENCH} ", 1)])
    swap(lines, f".ends {CELL}", lambda line: [f".ends {BENCH}"])
    swap(lines, "XC1 bcb gnd ", lambda line: [f"Lbase bcb decap_top {base_inductance:g}p",
                                               line.replace("XC1 bcb ", "XC1 decap_top ", 1)])
    if branch_inductance is None:
        swap(lines, "XR1 bcb damp ", lambda line: [])
        swap(lines, "XC2 damp gnd ", lambda line: [])
    else:
        swap(lines, "XR1 bcb damp ", lambda line: [f"Lbranch bcb branch_top {branch_inductance:g}p",
                                                   line.replace("XR1 bcb ", "XR1 branch_top ", 1)])
    if not transistors:
        swap(lines, "XQ1 ", lambda line: [])
        swap(lines, "XQ2 ", lambda line: [])
    return "\n".join(lines) + "\n"


def run_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def run_ac(netlist, vector, folder):
    rows = ngspice.ac(netlist, [vector], SWEEP, run_folder(folder), timeout=120, env={"PDK": "ihp-sg13g2"})
    return [(frequency, value) for frequency, [value] in rows]


def cb_vce(text, corner, folder, values=None):
    """VCE of the cb device at the operating point of the output bench."""
    cell = bench_cell(text, 1.0)
    netlist = OUTPUT.format(cell=cell, bench=BENCH, current=EMITTER_CURRENT, **(values or CORNERS[corner]))
    deck = f"* cb vce\n{netlist}\n.control\nop\nlet vce = v(c) - v(x1.mid)\necho \"vce = $&vce\"\n.endc\n.end\n"
    output = ngspice.run(deck, run_folder(folder), timeout=120, env={"PDK": "ihp-sg13g2"})
    found = re.search(r"^vce = (\S+)", output, re.M)
    if not found:
        raise ngspice.NgspiceError(f"no cb vce printed in {folder}")
    return float(found[1])


def output_impedance(text, corner, base_inductance, branch_inductance, folder, values=None):
    """Zout at c per frequency, with c held by a source and the cell biased as in the block."""
    cell = bench_cell(text, base_inductance, branch_inductance)
    netlist = OUTPUT.format(cell=cell, bench=BENCH, current=EMITTER_CURRENT, **(values or CORNERS[corner]))
    return run_ac(netlist, "v(c) / -i(Vc)", folder)


def base_impedance(text, corner, base_inductance, branch_inductance, folder):
    """Impedance from the cb base to ground with both transistors removed."""
    cell = bench_cell(text, base_inductance, branch_inductance, transistors=False)
    return run_ac(BASE.format(cell=cell, bench=BENCH, **CORNERS[corner]), "v(bcb) / -i(Vt)", folder)


def lowest(rows):
    frequency, value = min(rows, key=lambda row: row[1].real)
    return value.real, frequency


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collector", type=float, help="hold c at this voltage at every corner instead")
    arguments = parser.parse_args(argv)
    corners = {name: dict(corner) for name, corner in CORNERS.items()}
    if arguments.collector is not None:
        for corner in corners.values():
            corner["collector"] = arguments.collector

    cascode = instances()[CELL]
    text = cascode.spice()
    estimate, branch = cascode.loop().picohenry, cascode.branch_loop().picohenry
    parts = f"{cascode.damping_resistance:g} ohm and {cascode.damping_capacitance:g} pF"
    print("| Corner | c | CB VCE | L_b | Branch | Lowest Re(Zout) | At |")
    print("|---|---|---|---|---|---|---|")
    with tempfile.TemporaryDirectory() as name:
        for corner, values in corners.items():
            try:
                vce = cb_vce(text, corner, Path(name) / f"{corner}_op", values)
            except (ngspice.NgspiceError, BenchError) as error:
                sys.exit(f"base_damping: {corner}, operating point: {error}")
            for base in (round(estimate, 2), *FIXED_LOOPS):
                for damping in (None, round(branch, 2)):
                    folder = Path(name) / f"{corner}_{base:g}_{damping or 'none'}"
                    try:
                        rows = output_impedance(text, corner, base, damping, folder, values)
                    except (ngspice.NgspiceError, BenchError) as error:
                        sys.exit(f"base_damping: {corner}, L_b {base:g} pH: {error}")
                    value, frequency = lowest(rows)
                    about = "none" if damping is None else f"{parts} in {damping:g} pH"
                    print(f"| {corner} | {values['collector']:g} V | {vce:.2f} V | {base:g} pH | {about} "
                          f"| {value:+.2f} ohm | {frequency / 1e9:.0f} GHz |")


if __name__ == "__main__":
    main()
