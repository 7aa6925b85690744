"""Collector current of the op bench's ce devices against their mirror reference, with and without self-heating."""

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

BENCH = root / "benches" / "primitives_op.sp"
CELLS = ("termination_out", "divider", "cascode")
CORNERS = {"tt": ("typ", 27), "slow": ("wcs", 85), "fast": ("bcs", -40)}
VDD = 3.6
PROBES = {"reference": "@q.xqref.qnpn13g2[ic]", "ce": "@q.xdut1.xq1.qnpn13g2[ic]"}


def deck(corner, heating):
    """The op bench on the cells' schematic views, every npn13G2 with selft set."""
    section, temp = CORNERS[corner]
    bench = BENCH.read_text()
    body = bench[bench.index(".param"):]
    body = body.replace("write op.raw", "print " + " ".join(PROBES.values()))
    cells = "".join(instances()[name].spice() for name in CELLS)
    text = (f"op bench at {corner}, selft={heating}\n"
            f".lib cornerHBT.lib hbt_{section}\n.lib cornerRES.lib res_{section}\n.lib cornerCAP.lib cap_{section}\n"
            f".temp {temp}\n.param vdd={VDD}\n{cells}\n{body}")
    text, count = re.subn(r"(npn13G2 Nx=\d+)", rf"\1 selft={heating}", text)
    if count < 3:
        raise RuntimeError(f"found {count} npn13G2 instances in the bench and cells, expected the reference and two per cascode")
    return text


def currents(corner, heating, folder):
    """mA of the reference diode and of the first ce device."""
    folder = Path(folder) / f"{corner}_selft{heating}"
    folder.mkdir(parents=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    output = ngspice.run(deck(corner, heating), folder, timeout=120, name="op.sp", env={"PDK": "ihp-sg13g2"})
    found = {}
    for name, vector in PROBES.items():
        match = re.search(rf"^{re.escape(vector)} = (\S+)$", output, re.M | re.I)
        if not match:
            raise ngspice.NgspiceError(f"ngspice printed no {vector} in {folder}")
        found[name] = float(match[1]) * 1e3
    return found


def main():
    print("| Corner | Self-heating | Reference | CE device | Ratio |")
    print("|---|---|---|---|---|")
    with tempfile.TemporaryDirectory() as folder:
        for corner in CORNERS:
            for heating in (1, 0):
                try:
                    found = currents(corner, heating, folder)
                except ngspice.NgspiceError as error:
                    sys.exit(f"mirror_heating: {error}")
                print(f"| {corner} | {'on' if heating else 'off'} | {found['reference']:.4g} mA | {found['ce']:.4g} mA "
                      f"| {found['ce'] / found['reference']:.4f} |")


if __name__ == "__main__":
    main()
