"""Capacitance of each library decap, from ngspice on its SPICE view in the build, at each cornerCAP section."""

import re
import shutil
import sys
import tempfile
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root))

from lavwideband import ngspice  # noqa: E402
from lavwideband.kit import kit_root  # noqa: E402
from lavwideband.library import instances  # noqa: E402

SECTIONS = ("typ", "bcs", "wcs")
FREQUENCY = 1e6

DECK = """decap {cell} at cap_{section}
.lib cornerCAP.lib cap_{section}
.include {cell}.spice
V1 plus 0 dc 0 ac 1
X1 plus 0 {cell}
.control
ac lin 1 {frequency:g} {frequency:g}
let farad = -imag(i(V1)) / (2 * pi * {frequency:g})
print farad
.endc
.end
"""


def capacitance(spice, cell, section, folder):
    """pF of the cell's .subckt between plus and minus, run in a folder of its own under folder.

    The 55 mohm in series with each unit is negligible at 1 MHz.
    """
    folder = Path(folder) / f"{cell}_{section}"
    folder.mkdir(parents=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    shutil.copy(spice, folder / f"{cell}.spice")
    try:
        output = ngspice.run(DECK.format(cell=cell, section=section, frequency=FREQUENCY), folder, timeout=120,
                             name=f"{cell}_{section}.sp", env={"PDK": "ihp-sg13g2"})
    except ngspice.NgspiceError as error:
        sys.exit(f"decap_capacitance: ngspice failed on {cell} at cap_{section}:\n{error}")
    found = re.search(r"^farad = (\S+)", output, re.M)
    if not found:
        sys.exit(f"decap_capacitance: ngspice printed no capacitance for {cell} at cap_{section}:\n{output[-2000:]}")
    return float(found[1]) * 1e12


def main():
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build"
    decaps = {name: instance for name, instance in instances().items() if instance.kind == "decap"}
    print("| Cell | Units | Side | By hand | " + " | ".join(f"cap_{section}" for section in SECTIONS) + " |")
    print("|---|---|---|---|" + "---|" * len(SECTIONS))
    with tempfile.TemporaryDirectory() as name:
        for cell, decap in decaps.items():
            spice = build / "spice" / f"{cell}.spice"
            if not spice.is_file():
                sys.exit(f"decap_capacitance: no {spice}; run make primitives first")
            values = [capacitance(spice, cell, section, name) for section in SECTIONS]
            count, side = decap.array()
            print(f"| {cell} | {count} by {count} | {side:g} um | {decap.nominal():.5g} pF | "
                  + " | ".join(f"{value:.5g} pF" for value in values) + " |")


if __name__ == "__main__":
    main()
