"""Loss and cut-off of the amplifier's loaded lines from the cascode cell's two-port, the predicted S21 against an
.ac run of the amplifier, and the gain-bandwidth products of the InP DHBT distributed amplifiers paper's Table I."""

import argparse
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lavwideband import device, sizing, stability  # noqa: E402
from lavwideband.report import table  # noqa: E402

CURRENT = 6.116
DECAPS = ("decap_5p", "decap_30p")
FREQUENCIES = (1e9, 10e9, 20e9, 40e9, 60e9, 80e9, 100e9)


def decibels(value):
    return 20 * math.log10(abs(value))


def lines_table(lines, cell):
    rows = []
    for frequency in FREQUENCIES:
        found = sizing.loading(lines, cell.y, frequency)
        rows.append((f"{frequency / 1e9:g}",
                     f"{found.input.impedance:.1f}", f"{found.input.device * 8.686:.3f}",
                     f"{found.input.conductor * 8.686:.3f}", f"{found.input.decibels():.3f}",
                     f"{found.output.impedance:.1f}", f"{found.output.device * 8.686:.3f}",
                     f"{found.output.conductor * 8.686:.3f}", f"{found.output.decibels():.3f}"))
    return table(("GHz", "Z in", "taps", "strip", "in dB", "Z out", "taps", "strip", "out dB"), rows)


def cutoff_table(lines, cell):
    rows = []
    for frequency in (1e9, 40e9, 100e9):
        found = sizing.cutoffs(lines, cell.y, frequency)
        loaded = sizing.loading(lines, cell.y, frequency)
        # a loaded section's delay is sqrt(L C), the inverse of pi times its lumped cut-off
        delays = [1e12 / (math.pi * part.cutoff) for part in (loaded.input, loaded.output)]
        rows.append((f"{frequency / 1e9:g}", *(f"{value / 1e9:.1f}" for pair in found.values() for value in pair),
                     *(f"{delay:.2f}" for delay in delays)))
    return table(("taps read at GHz", "input lumped", "input periodic", "output lumped", "output periodic",
                  "input delay ps", "output delay ps"), rows)


def response_table(lines, cell, runs, cells, terminations):
    rows = []
    for frequency in FREQUENCIES:
        _, predicted = sizing.predicted(lines, cells, sizing.cell_at(cell.y, frequency), frequency, terminations)
        row = [f"{frequency / 1e9:g}", f"{decibels(predicted):.2f}"]
        for scattering in runs.values():
            index = min(range(len(scattering.frequency)), key=lambda at: abs(scattering.frequency[at] - frequency))
            simulated = scattering.s21[index]
            row += [f"{decibels(simulated):.2f}", f"{decibels(predicted) - decibels(simulated):+.2f}"]
        rows.append(row)
    header = ["GHz", "predicted"]
    for decap in runs:
        header += [f"ac run, {decap}", "difference"]
    return table(header, rows)


def products_table():
    rows = []
    for entry in sizing.TABLE_I:
        value, reproduces = sizing.recomputed(entry)
        rows.append((entry.topology, f"{entry.gain_db:g}", f"{entry.bandwidth_ghz:g}", f"{entry.quoted_ghz:g}",
                     f"{value:.1f}", f"{100 * (value / entry.quoted_ghz - 1):+.1f}", "yes" if reproduces else "no"))
    return table(("topology", "gain dB", "bandwidth GHz", "quoted GHz", "recomputed GHz", "percent", "reproduces"),
                 rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=["tt"], help="corners of the locked limits")
    parser.add_argument("--current", type=float, default=CURRENT, help="cell current in mA")
    parser.add_argument("--peaking-length", type=float, default=sizing.LINES.peaking_length, help="um")
    options = parser.parse_args(argv)
    lines = stability.Lines(peaking_length=options.peaking_length)

    with tempfile.TemporaryDirectory(prefix="sizing_") as folder:
        for name in options.corner:
            cell = device.cell_admittance(options.current, name, Path(folder) / name / "cell")
            terminations = tuple(device.resistance(termination, name, Path(folder) / name)
                                 for termination in ("termination_in", "termination_out"))
            runs = {}
            for decap in DECAPS:
                amplifier = stability.Amplifier(name, lines=lines, bias_decap=decap)
                bias = stability.bias(amplifier, options.current, Path(folder) / name / decap / "op")
                runs[decap] = stability.scattering(amplifier, bias.reference, Path(folder) / name / decap / "ac")
            low = sizing.low_frequency_s21(stability.CELLS, sizing.cell_at(cell.y, 1e9), terminations)
            print(f"{name}, {options.current:g} mA per cell, {options.peaking_length:g} um peaking lines\n")
            print(f"cell at 1 GHz: Re y21 {cell.y.transconductance() * 1e3:.2f} mS, Cin "
                  f"{cell.y.input_capacitance() * 1e15:.1f} fF, Gin {cell.y.input_conductance() * 1e3:.3f} mS, "
                  f"r' {cell.y.output_resistance(1e9) / 1e3:.0f} kohm, C' {cell.y.output_capacitance(1e9) * 1e15:.1f} fF; "
                  f"terminations {terminations[0]:.2f} ohm and {terminations[1]:.2f} ohm; "
                  f"low-frequency S21 {decibels(low):.2f} dB\n")
            print("loss per 300 um section, dB\n")
            print(lines_table(lines, cell) + "\n")
            print("line cut-off, GHz\n")
            print(cutoff_table(lines, cell) + "\n")
            print("S21 of the three-cell amplifier in dB, with the CE bias node decoupled by each decap\n")
            print(response_table(lines, cell, runs, stability.CELLS, terminations) + "\n")
    print("gain-bandwidth products of Table I\n")
    print(products_table())


if __name__ == "__main__":
    main()
