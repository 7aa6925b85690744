"""Ideal PTAT current (absolute temperature over an rppd) at each cornerRES section and temperature, against typ at 27 C."""

import re
import shutil
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lavwideband import ngspice  # noqa: E402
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
    try:
        output = ngspice.run(DECK.format(section=section, temp=temp), folder, timeout=120, name=f"{section}_{temp}.sp",
                             env={"PDK": "ihp-sg13g2"})
    except ngspice.NgspiceError as error:
        sys.exit(f"ptat_spread: ngspice failed at res_{section}, {temp} C:\n{error}")
    found = re.search(r"^resistance = (\S+)", output, re.M)
    if not found:
        sys.exit(f"ptat_spread: ngspice failed at res_{section}, {temp} C:\n{output[-2000:]}")
    return float(found[1])


def spread(resistances):
    """Percent change of an ideal PTAT current, absolute temperature over resistance, from its value at typ and 27 C."""
    current = {(section, temp): (temp + 273.15) / value for (section, temp), value in resistances.items()}
    typical = current["typ", 27]
    return {key: 100 * (value / typical - 1) for key, value in current.items()}


def main():
    kit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        shutil.copy(kit, folder / ".spiceinit")
        values = {(section, temp): resistance(folder, section, temp) for section in SECTIONS for temp in TEMPERATURES}
    percent = spread(values)
    print("| cornerRES | " + " | ".join(f"{temp} C" for temp in TEMPERATURES) + " |")
    print("|---|" + "---|" * len(TEMPERATURES))
    for section in SECTIONS:
        print(f"| {section} | " + " | ".join(f"{percent[section, temp]:+.1f} %" for temp in TEMPERATURES) + " |")


if __name__ == "__main__":
    main()
