"""Ideal PTAT current (absolute temperature over an rppd) at each cornerRES section and temperature, against typ at 27 C."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lavwideband.kit import kit_root  # noqa: E402

SECTIONS = ("typ", "bcs", "wcs")
TEMPERATURES = (-40, 27, 85)

DECK = """rppd at one corner and temperature
.lib cornerRES.lib res_{section}
.temp {temp}
V1 a 0 1
XR1 a 0 0 rppd w=2e-6 l=20e-6 b=0
.control
op
let r = 1 / -i(V1)
echo "resistance = $&r"
.endc
.end
"""


def resistance(folder, section, temp):
    deck = folder / f"{section}_{temp}.sp"
    deck.write_text(DECK.format(section=section, temp=temp))
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True, timeout=120)
    found = re.search(r"^resistance = (\S+)", result.stdout, re.M)
    if result.returncode or not found:
        sys.exit(f"ptat_spread: ngspice failed at res_{section}, {temp} C:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return float(found[1])


def main():
    kit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        shutil.copy(kit, folder / ".spiceinit")
        values = {(section, temp): resistance(folder, section, temp) for section in SECTIONS for temp in TEMPERATURES}
    current = {key: (key[1] + 273.15) / value for key, value in values.items()}
    typical = current["typ", 27]
    print("| cornerRES | " + " | ".join(f"{temp} C" for temp in TEMPERATURES) + " |")
    print("|---|" + "---|" * len(TEMPERATURES))
    for section in SECTIONS:
        print(f"| {section} | " + " | ".join(f"{100 * (current[section, temp] / typical - 1):+.1f} %" for temp in TEMPERATURES) + " |")


if __name__ == "__main__":
    main()
