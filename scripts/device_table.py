"""Small-signal tables of the npn13G2 and the cascode cell for the sizing study: the CE device's operating point and
terminal figures at the CE VCE that the cell gives it, the cell's two-port figures, and fT against VCE with the CE
saturation limit."""

import argparse
import dataclasses
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lavwideband import device  # noqa: E402
from lavwideband.report import table  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CURRENTS = (5.20, 6.116, 7.03)
NX = 4
OTHER_NX = (3, 5, 6)
PER_EMITTER = 1.529
SATURATION_CASES = (("tt", 27.0), ("tt", 85.0), ("slow", 85.0), ("fast", 85.0))
WORKERS = 3


@dataclasses.dataclass(frozen=True)
class Case:
    corner: str
    nx: int
    current: float

    def folder(self):
        return f"{self.corner}_nx{self.nx}_{self.current:g}mA"


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=list(CORNERS), help="corners of the locked limits")
    parser.add_argument("--current", nargs="+", type=float, default=list(CURRENTS), help="Nx=4 cell currents in mA")
    parser.add_argument("--folder", type=Path, help="where the runs go (a new folder under /tmp by default)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    return parser.parse_args(argv)


def cases(options):
    found = []
    for corner in options.corner:
        found += [Case(corner, NX, current) for current in options.current]
        found += [Case(corner, nx, round(PER_EMITTER * nx, 3)) for nx in OTHER_NX]
    return found


def measure(case, folder):
    """The cell first, then the CE device alone at the cell's CE VCE."""
    folder = folder / case.folder()
    cell = device.cell_admittance(case.current, case.corner, folder / "cell", nx=case.nx)
    alone = device.ce_admittance(case.nx, case.current, cell.ce_vce, case.corner, folder / "alone")
    return cell, alone


def saturation(corner, temperature, current, folder):
    return device.ft_versus_vce(current, corner, folder / f"ft_{corner}_{temperature:g}C_{current:g}mA", temperature)


def label(case):
    return [case.corner, str(case.nx), f"{case.current:g}"]


def operating_table(results):
    rows = []
    for case, (cell, alone) in results:
        point = alone.point
        rows.append(label(case) + [f"{point.vce:.3f}", f"{point.base:.4f}", f"{point.rise:.1f}", f"{point.beta:.0f}",
                                   f"{point.gm * 1e3:.1f}", f"{point.rpi:.0f}", f"{point.cpi * 1e15:.2f}",
                                   f"{point.cmu * 1e15:.2f}", f"{point.rb:.2f}", f"{point.re_t:.2f}",
                                   f"{point.qb:.3f}"])
    return table(["corner", "Nx", "Ic mA", "VCE V", "VB V", "rise K", "beta", "gm mS", "rpi ohm", "Cpi fF", "Cmu fF",
                  "rb ohm", "re ohm", "qb"], rows)


def device_table(results):
    rows = []
    for case, (cell, alone) in results:
        y = alone.y
        ft, slope = y.ft()
        rows.append(label(case) + [f"{alone.point.vce:.3f}", f"{y.transconductance() * 1e3:.2f}",
                                   f"{y.input_conductance() * 1e6:.1f}", f"{y.input_capacitance() * 1e15:.2f}",
                                   f"{y.feedback_capacitance() * 1e15:.2f}", f"{ft / 1e9:.0f}", f"{slope:.1f}"])
    return table(["corner", "Nx", "Ic mA", "VCE V", "Re y21 mS", "Gin uS", "Cin fF", "Cmu fF", "fT GHz", "dB/dec"],
                 rows)


def cell_table(results):
    rows = []
    for case, (cell, alone) in results:
        y = cell.y
        rows.append(label(case) + [f"{cell.collector:.3f}", f"{cell.ce_vce:.3f}", f"{cell.cb_vce:.3f}",
                                   f"{y.output_resistance(device.LOW) / 1e3:.0f}",
                                   f"{y.output_capacitance(device.LOW) * 1e15:.2f}",
                                   f"{y.output_resistance(device.HIGH) / 1e3:.2f}",
                                   f"{y.output_capacitance(device.HIGH) * 1e15:.2f}",
                                   f"{y.input_capacitance() * 1e15:.2f}", f"{y.input_conductance() * 1e6:.1f}",
                                   f"{y.transconductance() * 1e3:.2f}"])
    return table(["corner", "Nx", "Ic mA", "VC V", "CE VCE", "CB VCE", "r' 1G kohm", "C' 1G fF", "r' 40G kohm",
                  "C' 40G fF", "Cin fF", "Gin uS", "Re y21 mS"], rows)


def limit_table(sweeps):
    rows = []
    for sweep in sweeps:
        reference = sweep.ft[sweep.vce.index(device.VCE_REFERENCE)]
        rows.append([sweep.corner, f"{sweep.temperature:g}", f"{sweep.current:g}", f"{reference / 1e9:.0f}",
                     f"{sweep.limit:.3f}"])
    return table(["sections", "temp C", "Ic mA", f"fT at {device.VCE_REFERENCE:g} V GHz", "limit VCE V"], rows)


def ft_table(sweeps):
    headings = ["VCE V"] + [f"{sweep.corner} {sweep.temperature:g}C {sweep.current:g}mA" for sweep in sweeps]
    rows = [[f"{vce:.2f}"] + [f"{sweep.ft[index] / 1e9:.0f}" for sweep in sweeps]
            for index, vce in enumerate(sweeps[0].vce)]
    return table(headings, rows)


def main(argv=None):
    options = arguments(argv)
    folder = options.folder or Path(tempfile.mkdtemp(prefix="device_table-"))
    chosen = cases(options)
    jobs = [(corner, temperature, current) for corner, temperature in SATURATION_CASES for current in options.current]
    with ThreadPoolExecutor(options.workers) as pool:
        measured = list(pool.map(lambda case: measure(case, folder), chosen))
        sweeps = list(pool.map(lambda job: saturation(*job, folder), jobs))
    results = list(zip(chosen, measured))

    print("CE npn13G2 operating point at the cell's CE VCE (Cpi = cbe + cbex + cbeo, Cmu = cbc + cbcx + cbep + cbco, "
          "rb = rbx(T) + 1/gx, re at the device's temperature)\n")
    print(operating_table(results))
    print(f"\nCE npn13G2 at its terminals, 1 GHz (fT from |h21| at {device.FT_POINT / 1e9:g} GHz, slope from "
          f"{device.FT_POINT / 2e9:g} to {device.FT_POINT * 2e-9:g} GHz)\n")
    print(device_table(results))
    print("\nCascode cell, collector at the supply less 3 x Ic x 50 ohm, port 1 the CE base and port 2 the collector\n")
    print(cell_table(results))
    print(f"\nCE saturation limit: the VCE under which fT falls more than {device.FT_DROP * 100:g} % under its "
          f"value at {device.VCE_REFERENCE:g} V, Nx={NX}\n")
    print(limit_table(sweeps))
    print(f"\nfT in GHz against VCE, Nx={NX}\n")
    print(ft_table(sweeps))
    print(f"\nruns in {folder}", file=sys.stderr)


if __name__ == "__main__":
    main()
