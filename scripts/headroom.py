"""VCE headroom of the three-cell amplifier on its lines against the ratio of the CB-base divider.

python3 scripts/headroom.py                 the ratio sweep at 2800 ohm in 0.005 steps, then in 0.001 steps around
                                            the best, the chosen ratio at 1400 and 5600 ohm, the chosen divider and
                                            its runs
python3 scripts/headroom.py --floor 0.75    the same with another saturation floor for the CE device
"""

import argparse
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lavwideband import headroom  # noqa: E402
from lavwideband.report import table  # noqa: E402
from lavwideband.primitives.base import ParameterError  # noqa: E402

RATIOS = tuple(round(0.600 + 0.005 * step, 3) for step in range(17))
FINE_STEP = 0.001
FINE_STEPS = 4  # on each side of the coarse choice
TOTAL = 2800.0
CHECK_TOTALS = (1400.0, 5600.0)


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ratio", nargs="+", type=float, default=list(RATIOS), help="bottom over total, at --total")
    parser.add_argument("--fine-step", type=float, default=FINE_STEP,
                        help=f"ratio step around the best coarse ratio, {FINE_STEPS} steps each side; 0 for none")
    parser.add_argument("--total", type=float, default=TOTAL, help="ohm at typ, heads included")
    parser.add_argument("--check-total", nargs="*", type=float, default=list(CHECK_TOTALS),
                        help="further totals in ohm, each at the ratio chosen at --total")
    parser.add_argument("--floor", type=float, default=headroom.FLOOR,
                        help="CE VCE in V below which the device counts as saturated")
    parser.add_argument("--folder", type=Path, help="keep the run folders here instead of a temporary folder")
    options = parser.parse_args(argv)
    if not 0 < options.floor < 1.5:
        parser.error(f"--floor {options.floor:g} V is not a VCE")
    if any(not 0 < ratio < 1 for ratio in options.ratio):
        parser.error("--ratio takes values between 0 and 1")
    if not 0 <= options.fine_step < 0.01:
        parser.error(f"--fine-step {options.fine_step:g} is not a step of the ratio under 0.01")
    try:
        options.dividers = [headroom.divider(ratio, options.total) for ratio in dict.fromkeys(options.ratio)]
        for total in options.check_total:
            headroom.divider(0.5, total)
    except ParameterError as error:
        parser.error(str(error))
    return options


def millivolts(value):
    return f"{value * 1000:+.1f} mV"


def sweep_table(summaries, floor, limit_supply, power_supply):
    floor_supply, floor_temperature = headroom.FLOOR_POINT
    headers = ["Ratio", "Total", f"Largest VCE at {limit_supply:g} V", "At",
               f"Lowest CE VCE at {floor_supply:g} V, {floor_temperature:g} C", "At", "Limit margin", "Floor margin",
               f"Divider current at {limit_supply:g} V", "Rating", "Cell current with the reference",
               f"Largest power at {power_supply:g} V", "At"]
    rows = []
    for summary in summaries:
        low, high = summary.spread()
        rows.append([f"{headroom.divider_ratio(summary.divider):.3f}",
                     f"{headroom.total_resistance(summary.divider):g} ohm", f"{summary.largest.value:.4f} V",
                     summary.largest.where(), f"{summary.lowest.value:.4f} V", summary.lowest.where(),
                     millivolts(summary.vce_margin()), millivolts(summary.floor_margin(floor)),
                     f"{summary.divider_current:.3f} mA", f"{summary.divider.current:g} mA",
                     f"{low:+.1f} % to {high:+.1f} %", f"{summary.power_mw:.1f} mW",
                     f"{summary.power.corner}, {summary.power.temperature:g} C"])
    return table(headers, rows)


def listed(found, name, digits):
    return ", ".join(f"{found[f'{name}{cell}']:.{digits}f}" for cell in headroom.CELLS)


def runs_table(runs, selected):
    headers = ["Case", "Corner", "Temperature", "Supply", "Set by", "Cell currents (mA)", "CE VCE (V)", "CB VCE (V)",
               "CB base", "Supply current", "Divider current"]
    rows = []
    for point in selected:
        found = runs[point]
        setting = headroom.REFERENCE if point.current is None else f"{point.current:g} mA held"
        rows.append([point.case, point.corner, f"{point.temperature:g} C", f"{point.supply:g} V", setting,
                     listed(found, "ic", 3), listed(found, "ce_vce", 4), listed(found, "cb_vce", 4),
                     f"{found['cb_base1']:.4f} V", f"{found['supply_ma']:.2f} mA", f"{found['divider_ma']:.3f} mA"])
    return table(headers, rows)


def evaluate(dividers, expected, root, limit, power_supply):
    """({divider name: Summary}, {divider name: runs}) and a list of failure lines, one per failed run."""
    done = headroom.run_all(dividers, root, expected)
    summaries, runs, failures = {}, {}, []
    for made in dividers:
        found = {}
        for point in expected:
            figures, error = done[made.name, point]
            if error is not None:
                failures.append(f"divider {headroom.describe(made)}, {point.label()} failed: {error}")
            else:
                found[point] = figures
        if len(found) == len(expected):
            runs[made.name] = found
            summaries[made.name] = headroom.summarize(made, found, expected, limit, power_supply)
    return summaries, runs, failures


def fine_ratios(coarse, options):
    if not options.fine_step:
        return []
    known = {round(ratio, 6) for ratio in options.ratio}
    found = [round(coarse + step * options.fine_step, 6) for step in range(-FINE_STEPS, FINE_STEPS + 1)]
    return [ratio for ratio in found if ratio not in known and 0 < ratio < 1]


def report(failures):
    for line in failures:
        print(f"headroom: {line}", file=sys.stderr)
    return 1


def study(options, root):
    limit = headroom.vce_limit()
    power = headroom.power_limit()
    edges = headroom.window()
    expected = headroom.points(edges)
    floor_supply, floor_temperature = headroom.FLOOR_POINT
    print(f"limit: every cascode VCE at most {limit[0]:g} V at {limit[1]:g} V (vce_limit)")
    print(f"floor: CE VCE at least {options.floor:g} V at {floor_supply:g} V and {floor_temperature:g} C (a parameter, "
          f"{headroom.FLOOR:g} V unless --floor is given)")
    print(f"cell current: {headroom.TYPICAL:g} mA typical, held at {edges[0]:g} mA at {max(headroom.SUPPLIES):g} V "
          f"and at {edges[1]:g} mA at {min(headroom.SUPPLIES):g} V by an ideal current into a diode-connected npn13G2")
    print(f"power: the largest supply current with bias_reference at {power[1]:g} V times the supply, against the "
          f"{power[0]:g} mW row, shown only and not part of the choice")
    print(f"{len(expected)} operating points per divider, the amplifier on its lines with "
          f"{headroom.sizing.LINES.peaking_length:g} um peaking lines\n")

    summaries, runs = {}, {}

    def stage(dividers):
        """Run the dividers; the failures of their runs, each naming its case."""
        found, found_runs, failures = evaluate(dividers, expected, root, limit, power[1])
        summaries.update(found)
        runs.update(found_runs)
        return failures

    try:
        failures = stage(options.dividers)
        if failures:
            return report(failures)
        coarse = headroom.choose(list(summaries.values()), options.floor)
        fine = [headroom.divider(value, options.total)
                for value in fine_ratios(round(headroom.divider_ratio(coarse.divider), 6), options)]
        failures = stage(fine)
        if failures:
            return report(failures)
        best = headroom.choose(list(summaries.values()), options.floor)
        ratio = round(headroom.divider_ratio(best.divider), 6)
        failures = stage([headroom.divider(ratio, total) for total in dict.fromkeys(options.check_total)
                          if total != options.total])
        if failures:
            return report(failures)
    except headroom.HeadroomError as error:
        if summaries:
            print(sweep_table(sorted(summaries.values(), key=order), options.floor, limit[1], power[1]))
        return report([str(error)])

    print(sweep_table(sorted(summaries.values(), key=order), options.floor, limit[1], power[1]) + "\n")
    chosen = headroom.choose(list(summaries.values()), options.floor)
    made = chosen.divider
    print(f"chosen: {headroom.describe(made)} ({made.top_resistance:g} ohm over {made.bottom_resistance:g} ohm), "
          f"margins {millivolts(chosen.vce_margin())} to the limit and {millivolts(chosen.floor_margin(options.floor))} "
          f"to the floor")
    print(f"divider current: at most {chosen.divider_current:.3f} mA at {limit[1]:g} V against its rating of "
          f"{made.current:g} mA")
    print(f"power: {chosen.power_mw:.1f} mW at {chosen.power.label()} against the {power[0]:g} mW row\n")
    stepped = [point.label() for point in expected if "stepped" in runs[made.name][point]]
    print("runs with the supply stepped: " + ("; ".join(stepped) or "none, every plain op converged") + "\n")
    print("With bias_reference\n")
    print(runs_table(runs[made.name], [point for point in expected if point.current is None]) + "\n")
    print("With the cell current held\n")
    print(runs_table(runs[made.name], [point for point in expected if point.current is not None]))
    return 0


def order(summary):
    return headroom.total_resistance(summary.divider), headroom.divider_ratio(summary.divider)


def main(argv=None):
    options = arguments(argv)
    try:
        if options.folder is not None:
            options.folder.mkdir(parents=True, exist_ok=True)
            return study(options, options.folder)
        with tempfile.TemporaryDirectory(prefix="headroom-") as root:
            return study(options, root)
    except headroom.HeadroomError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
