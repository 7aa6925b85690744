"""Cell current set by bias_reference over process, temperature and supply, and its start-up, on the schematic views.

python3 scripts/bias_sweep.py                      the tables of doc/bias_reference.rst
python3 scripts/bias_sweep.py --compensation 50 600  the worst deviation at 3.3 V for other compensation resistors
python3 scripts/bias_sweep.py --operating-point      branch currents and drops at tt, 27 C and 3.3 V
"""

import argparse
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lavwideband import bias, ngspice  # noqa: E402
from lavwideband.primitives.bias_reference import BiasReference  # noqa: E402

def temperature_table(results, typical):
    at = {key[:2]: value["cell_current_ma"] for key, value in results.items() if key[2] == bias.TYPICAL[2]}
    percent = bias.deviations(at, typical)
    lines = ["| Process | " + " | ".join(f"{temperature:g} C" for temperature in bias.TEMPERATURES) + " |",
             "|---|" + "---|" * len(bias.TEMPERATURES)]
    for name in bias.PROCESSES:
        lines.append(f"| {name} | " + " | ".join(f"{percent[name, temperature]:+.1f} %"
                                                  for temperature in bias.TEMPERATURES) + " |")
    key, worst = bias.worst(at, typical)
    lines.append(f"\nworst: {worst:+.2f} % at {key[0]}, {key[1]:g} C")
    return "\n".join(lines)


def supply_table(results, corners, typical):
    lines = ["| Corner | Supply | Cell current | Deviation | Reference | Supply current | CE VCE | CB VCE |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, (name, temperature, _) in corners.items():
        for supply in bias.SUPPLIES:
            found = results[name, temperature, supply]
            deviation = bias.deviations({0: found["cell_current_ma"]}, typical)[0]
            lines.append(f"| {corner} | {supply:g} V | {found['cell_current_ma']:.3f} mA | {deviation:+.1f} % "
                         f"| {found['reference_ma']:.3f} mA | {found['supply_ma']:.2f} mA | {found['ce_vce_v']:.3f} V "
                         f"| {found['cb_vce_v']:.3f} V |")
    return "\n".join(lines)


def startup_table(found):
    lines = ["| Process | Temperature | Supply | Ramp | Settled after the ramp | Current at the end | Operating point |",
             "|---|---|---|---|---|---|---|"]
    for ((name, temperature, supply), ramp), (settle, end, final) in found.items():
        time = "never" if settle is None else f"{settle * 1e9:.1f} ns"
        lines.append(f"| {name} | {temperature:g} C | {supply:g} V | {ramp * 1e9:g} ns | {time} | {end:.3f} mA "
                     f"| {final:.3f} mA |")
    return "\n".join(lines)


def power_line(results):
    at = {key: value for key, value in results.items() if key[2] == bias.TYPICAL[2]}
    key = max(at, key=lambda point: at[point]["supply_ma"])
    found = at[key]
    return (f"largest bench supply current at 3.3 V: {found['supply_ma']:.2f} mA ({found['supply_ma'] * 3.3:.1f} mW) at "
            f"{key[0]}, {key[1]:g} C, of which the reference draws {found['reference_ma']:.3f} mA")


def compensation_table(values, folder):
    lines = ["| Compensation | Typical | Worst | Where |", "|---|---|---|---|"]
    for ohms in values:
        cells = bias.cells_text(BiasReference.default(compensation_resistance=ohms))
        results = bias.run_all(bias.temperature_points(), folder / f"compensation_{ohms:g}", cells=cells)
        typical = results[bias.TYPICAL]["cell_current_ma"]
        key, worst = bias.worst({point: value["cell_current_ma"] for point, value in results.items()}, typical)
        lines.append(f"| {ohms:g} ohm | {typical:.3f} mA | {worst:+.2f} % | {key[0]}, {key[1]:g} C |")
    return "\n".join(lines)


POINT = {
    "PTAT current through R1": ("@q.xref.xq2.qnpn13g2[ic] + @q.xref.xq2.qnpn13g2[ib]", 1e6, "uA"),
    "VBE-derived current, Q3": ("@q.xref.xq3.qnpn13g2[ic]", 1e6, "uA"),
    "base line": ("v(xref.vb)", 1.0, "V"),
    "reference device current, Q4": ("@q.xref.xq4.qnpn13g2[ic]", 1e3, "mA"),
    "cell current": ("@q.xdut1.xq1.qnpn13g2[ic]", 1e3, "mA"),
    "CE base current": ("@q.xdut1.xq1.qnpn13g2[ib]", 1e6, "uA"),
    "Q4 base current": ("@q.xref.xq4.qnpn13g2[ib]", 1e6, "uA"),
    "reference supply current": ("i(Vref)", 1e3, "mA"),
    "drop in the termination": ("v(vbe) - v(in)", 1e3, "mV"),
    "drop in R3": ("v(vbe) - v(xref.bref)", 1e3, "mV"),
    "injector gate below vcc": ("v(vcc) - v(xref.s)", 1.0, "V"),
}


def operating_point_table(folder):
    """One plain op of the bench's circuit at tt, 27 C and 3.3 V, which converges there."""
    name, temperature, supply = bias.TYPICAL
    deck = bias.operating_deck(bias.PROCESSES[name], temperature, supply).split(".control", 1)[0]
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(".save"))
    lets = "".join(f"let point{index} = {vector}\n" for index, (vector, _, _) in enumerate(POINT.values()))
    deck += f"\n.control\nop\n{lets}print {' '.join(f'point{index}' for index in range(len(POINT)))}\n.endc\n.end\n"
    try:
        output = ngspice.run(deck, bias.prepared(folder / "point"), timeout=300, env={"PDK": "ihp-sg13g2"})
    except ngspice.NgspiceError as error:
        raise bias.BiasError(str(error)) from error
    lines = ["| Quantity | Value |", "|---|---|"]
    for index, (label, (_, scale, unit)) in enumerate(POINT.items()):
        found = [line for line in output.splitlines() if line.startswith(f"point{index} = ")]
        if len(found) != 1:
            raise bias.BiasError(f"ngspice printed no {label}")
        lines.append(f"| {label} | {float(found[0].split('=')[1]) * scale:.4g} {unit} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--compensation", type=float, nargs="+", metavar="OHM")
    parser.add_argument("--operating-point", action="store_true")
    options = parser.parse_args()
    corners = bias.locked_corners()
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        try:
            if options.operating_point:
                print(operating_point_table(folder))
                return
            if options.compensation:
                print(compensation_table(options.compensation, folder))
                return
            cells = bias.cells_text()
            ramps = bias.startup_points(corners)
            points = bias.temperature_points() + bias.supply_points(corners) + ramps
            results = bias.run_all(list(dict.fromkeys(points)), folder, cells=cells)
            typical = results[bias.TYPICAL]["cell_current_ma"]
            print(f"typical cell current: {typical:.4f} mA (typ, 27 C, 3.3 V)\n")
            print(temperature_table(results, typical) + "\n")
            print(power_line(results) + "\n")
            print(supply_table(results, corners, typical) + "\n")
            print(startup_table(bias.startups(ramps, results, folder, cells=cells)))
        except (bias.BiasError, ValueError) as error:
            sys.exit(f"bias_sweep: {error}")


if __name__ == "__main__":
    main()
