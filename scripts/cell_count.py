"""Cell-count study of the amplifier bench, 2 to 5 cells at equal cell and at equal total current, and the sizing
variants at three cells, as RST tables with the chosen counts."""

import argparse
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lavwideband import cellcount, stability  # noqa: E402
from lavwideband.report import parallel, table  # noqa: E402

WORKERS = 3

COLUMNS = ("Cells", "Current", "Gain", "Bandwidth", "RL in", "RL out", "Delay", "Delay dev", "Least mu", "Power",
           "Area", "Least VCE", "Largest VCE")
UNITS = ("", "mA", "dB", "GHz", "dB", "dB", "ps", "ps", "", "mW", "mm2", "V", "V")


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="keep the run folders here instead of a temporary folder")
    return parser.parse_args(argv)


def headers(first=COLUMNS[0], unit=UNITS[0]):
    names = (first,) + COLUMNS[1:]
    units = (unit,) + UNITS[1:]
    return [f"{name} ({unit})" if unit else name for name, unit in zip(names, units)]


def table_row(case, outcome, first):
    result, error = outcome
    if isinstance(error, stability.VceError):
        vce = error.result.ce_vce + error.result.cb_vce
        return ([first, f"{case.current:.3f}", "not biased"] + [""] * (len(COLUMNS) - 5)
                + [f"{min(vce):.3f}", f"{max(vce):.3f}"])
    if error is not None:
        return [first, f"{case.current:.3f}", "failed"] + [""] * (len(COLUMNS) - 3)
    found = result.figures
    vce = result.bias.ce_vce + result.bias.cb_vce
    return [first, f"{case.current:.3f}", f"{found.s21_mean_db:.2f}", f"{found.bw_3db_ghz:.1f}",
            f"{found.rl_in_db:.1f}", f"{found.rl_out_db:.1f}", f"{found.gd_mean_ps:.2f}", f"{found.gd_dev_ps:.2f}",
            f"{found.mu_min:.2f}", f"{result.power_mw:.1f}", f"{result.area_um2 / 1e6:.3f}", f"{min(vce):.3f}",
            f"{max(vce):.3f}"]


def chosen(outcomes):
    """The chosen count among the cases that ran, from {case: (result, error)}; counts that failed are named."""
    ran = [result for result, error in outcomes.values() if error is None]
    missing = [str(case.cells) for case, (_, error) in outcomes.items() if error is not None]
    word = "failed" if any(not isinstance(error, stability.VceError) for _, error in outcomes.values()
                           if error is not None) else "could not be biased"
    if not ran:
        return "none ran"
    try:
        count = str(cellcount.best([result.summary() for result in ran]))
    except cellcount.StudyError as error:
        count = f"none ({error})"
    if missing:
        count += f" ({', '.join(missing)} cells {word} and are left out)"
    return count


def chosen_over_corners(done, sharing):
    """The count with the greatest least product over the corners, among the counts that ran at every corner."""
    results = {corner: [done[case][0].summary() for case in cellcount.count_cases(corner, sharing)
                        if done[case][1] is None] for corner in cellcount.CORNERS}
    try:
        return str(cellcount.best_over_corners(results))
    except cellcount.StudyError as error:
        return f"none ({error})"


def report(done, overhead):
    sizes = cellcount.allowances()
    bounds = cellcount.limits()
    print(f"bench: the amplifier of lavwideband.stability with an ideal CE reference current and an ideal CB bias "
          f"({stability.CB_BIAS_RATIO:g} of the supply through {stability.CB_FEED:g} ohm), Nx {cellcount.NX} unless "
          f"given, {cellcount.sizing.LINES.peaking_length:g} um peaking lines unless given, each corner at its own "
          f"temperature and supply; the least and largest VCE are of any CE or CB device there")
    print(f"power: {cellcount.POWER_SUPPLY:g} V times the bench's supply current less its ideal reference current, "
          f"read at {cellcount.POWER_SUPPLY:g} V at every corner, plus {overhead.draw:.3f} mA for bias_reference and "
          f"the divider; that draw is the tt operating point of the three-cell amplifier biased by them "
          f"({overhead.supply_current:.3f} mA) less its CB collector currents ({sum(overhead.collectors):.3f} mA), "
          f"and is used at every corner and cell count")
    print(f"area: estimate, not a layout: (line length + 2 x {sizes.end:g} um) x (2 x {sizes.plane:g} um + "
          f"{sizes.cell_height:g} um + peaking line); {sizes.plane:g} um is the microstrip's ground plane, "
          f"{sizes.cell_height:g} um the cascode's drawn height (Cascode.default(nx).drawing(), the same for Nx 3 to "
          f"6) and {sizes.end:g} um one {cellcount.BIAS_DECAP} at each end for a termination and its decoupling")
    print(f"bandwidth: {float(cellcount.SWEEP.split()[-1]) / 1e9:g} GHz is the sweep's end, where S21 never fell 3 dB "
          f"under its 1 to 30 GHz mean, so the bandwidth and the product of such a case are lower bounds")
    print("the choice: greatest 10^(gain/20) x bandwidth among counts with "
          + ", ".join(f"{figure} {'>=' if kind == 'min' else '<='} {value:g}" for figure, (kind, value) in bounds.items())
          + ", fewer cells on a tie\n")

    choices = []
    for sharing, title in (("cell", f"equal cell current, {cellcount.PER_CELL:g} mA per cell"),
                           ("total", f"equal total current, {cellcount.TOTAL:g} mA shared")):
        for corner in cellcount.CORNERS:
            outcomes = {case: done[case] for case in cellcount.count_cases(corner, sharing)}
            print(f"Cell count at {corner}, {title}\n")
            print(table(headers(), [table_row(case, outcome, str(case.cells)) for case, outcome in outcomes.items()]))
            print()
            choices.append([sharing, corner, chosen(outcomes)])
        choices.append([sharing, "least over the corners", chosen_over_corners(done, sharing)])
    print("Chosen cell count\n")
    print(table(["Current", "Corner", "Cells"], choices))
    print()

    print(f"Peaking-line length, {cellcount.REFERENCE_CELLS} cells, {cellcount.PER_CELL:g} mA per cell\n")
    rows = [table_row(case, done[case], f"{case.corner} {case.peaking_length:g}") for corner in cellcount.CORNERS
            for case in cellcount.peaking_cases(corner)]
    print(table(headers("Corner, length", "um"), rows))
    print()

    print(f"Nx at {cellcount.PER_EMITTER:g} mA per emitter, {cellcount.REFERENCE_CELLS} cells, tt\n")
    print(table(headers("Nx"), [table_row(case, done[case], str(case.nx)) for case in cellcount.nx_cases()]))


def study(root):
    began = time.monotonic()
    try:
        overhead = cellcount.overhead(Path(root) / "overhead")
    except Exception as error:
        print(f"cell_count: the operating point with bias_reference and the divider failed: {error}", file=sys.stderr)
        return 1
    cases = cellcount.all_cases()
    done = parallel(cases, lambda case: cellcount.run(case, Path(root) / case.folder(), overhead.draw), WORKERS)
    report(done, overhead)
    print(f"\n{len(cases)} cases and the reference's operating point in {time.monotonic() - began:.1f} s, "
          f"{WORKERS} at a time")
    # a case whose devices leave the model card's VCE range is a result of the study and is named in its table;
    # any other failure fails the study
    for case, (_, error) in done.items():
        if isinstance(error, stability.VceError):
            print(f"{case.label()} is not biased: {error}")
    failed = {case: error for case, (_, error) in done.items()
              if error is not None and not isinstance(error, stability.VceError)}
    for case, error in failed.items():
        print(f"cell_count: {case.label()} failed: {error}", file=sys.stderr)
    return 1 if failed else 0


def main(argv=None):
    options = arguments(argv)
    if options.folder is not None:
        options.folder.mkdir(parents=True, exist_ok=True)
        return study(options.folder)
    with tempfile.TemporaryDirectory(prefix="cell_count-") as root:
        return study(root)


if __name__ == "__main__":
    sys.exit(main())
