"""Ringing of the three-cell amplifier after a pulse into its input and after a current kick into each collector, by
corner, scale of the CB-base loop and cell current, and with the damping branch removed."""

import argparse
import dataclasses
import os
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# the fit's linear algebra runs three at a time beside ngspice, so each keeps to one thread
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

from lavwideband import stability  # noqa: E402
from lavwideband.report import parallel  # noqa: E402
from lavwideband.primitives.base import ParameterError  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SCALES = (1.0, 1.5, 2.0)
CURRENTS = (5.20, 6.116, 7.03)
UNDAMPED = 20.0
WORKERS = 3


@dataclasses.dataclass(frozen=True)
class Case:
    """scale None is the case without the damping branch."""

    corner: str
    current: float
    scale: float | None

    def label(self):
        loops = "no branch" if self.scale is None else f"scale {self.scale:g}"
        return f"{self.corner}, {loops}, {self.current:g} mA"

    def folder(self):
        loops = "nobranch" if self.scale is None else f"x{self.scale:g}"
        return f"{self.corner}_{loops}_{self.current:g}mA"


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=list(CORNERS), help="corners of the locked limits")
    parser.add_argument("--scale", nargs="+", type=float, help="loop scales with the branch (1, 1.5 and 2 by default)")
    parser.add_argument("--current", nargs="+", type=float, default=list(CURRENTS), help="cell currents in mA")
    parser.add_argument("--no-branch", action="store_true",
                        help="the case without the damping branch, alone unless --scale is given too")
    parser.add_argument("--damping-resistance", type=float, default=20.0, help="ohm, 10 to 40")
    parser.add_argument("--damping-capacitance", type=float, default=1.0, help="pF, 0.5 to 2")
    parser.add_argument("--shared", type=float, help="pH shared by the decap's and the branch's paths")
    parser.add_argument("--decap", type=float, help="pH of the decap's own path")
    parser.add_argument("--branch", type=float, help="pH of the branch's own path")
    parser.add_argument("--undamped", type=float, default=UNDAMPED,
                        help="pH of the decap's whole path without the branch, shared part included")
    parser.add_argument("--feed", type=float, default=stability.CB_FEED, help="ohm from the CB bias source to each s")
    parser.add_argument("--peaking-length", type=float, default=stability.Lines.peaking_length,
                        help="um of each peaking line")
    parser.add_argument("--bias-decap", default=stability.BIAS_DECAP,
                        help="library decap on the CE bias node (the sizing study chooses decap_30p)")
    parser.add_argument("--folder", type=Path, help="keep the run folders here instead of a temporary folder")
    options = parser.parse_args(argv)

    for name in options.corner:
        try:
            stability.corner(name)
        except stability.StabilityError as error:
            parser.error(str(error))
    try:
        parts = stability.cell_parts(options.damping_resistance, options.damping_capacitance)
    except ParameterError as error:
        parser.error(str(error))
    from lavwideband.library import instances
    if not options.bias_decap.startswith("decap") or options.bias_decap not in instances():
        parser.error(f"--bias-decap {options.bias_decap} is not a decap of the library")
    estimates = parts.loops
    options.loops = stability.Loops(*(getattr(options, name) if getattr(options, name) is not None else estimate
                                      for name, estimate in dataclasses.asdict(estimates).items()))
    positive = {"--scale": options.scale or [1.0], "--current": options.current, "--shared": [options.loops.shared],
                "--decap": [options.loops.decap], "--branch": [options.loops.branch], "--feed": [options.feed],
                "--peaking-length": [options.peaking_length]}
    for flag, values in positive.items():
        if any(not value > 0 for value in values):
            parser.error(f"{flag} takes positive values only")
    if not options.undamped > options.loops.shared:
        parser.error(f"--undamped {options.undamped:g} pH must exceed the shared {options.loops.shared:g} pH")
    return options


def cases(options):
    scales = options.scale or ([] if options.no_branch else list(SCALES))
    branches = [None] if options.no_branch or not options.scale else []
    return [Case(corner, current, scale) for corner in options.corner for current in options.current
            for scale in scales + branches]


def amplifier(case, options):
    lines = stability.Lines(peaking_length=options.peaking_length)
    if case.scale is None:
        loops = stability.Loops(options.loops.shared, options.undamped - options.loops.shared, options.loops.branch)
        return stability.Amplifier(case.corner, loops, False, options.damping_resistance, options.damping_capacitance,
                                   options.feed, lines, bias_decap=options.bias_decap)
    return stability.Amplifier(case.corner, options.loops.scaled(case.scale), True, options.damping_resistance,
                               options.damping_capacitance, options.feed, lines, bias_decap=options.bias_decap)


def one_run(case, stimulus, reference, options, root):
    design = amplifier(case, options)
    began = time.monotonic()
    path = stability.transient(design, reference, stimulus, Path(root) / case.folder() / stimulus.name)
    figures = stability.measure(path, design.start(stimulus))
    return figures, time.monotonic() - began


def case_figure(runs):
    """(worst run, least-damped run) of one case from {run name: Ringing}: the run with the largest window ratio and the
    run with the largest fitted decay. Ties go to the name last in sort order, so the order of the runs never matters."""
    worst = max(runs, key=lambda name: (runs[name].windows.ratio, name))
    fitted = [name for name in runs if runs[name].fit is not None]
    least = max(fitted, key=lambda name: (runs[name].fit.decay, name)) if fitted else None
    return worst, least


def row(case, runs):
    from lavwideband import ringing

    worst, least = case_figure(runs)
    windows = runs[worst].windows
    loops = "no branch" if case.scale is None else f"{case.scale:g}"
    start = f"| {case.corner} | {loops} | {case.current:g} mA | {windows.ratio:.3f} "
    if least is None:
        # every node fell under the floor with no mode left to fit
        return start + f"| none | | {windows.name}, {worst} | | decayed |"
    fit = runs[least].fit
    agree = "yes" if ringing.agree(windows.ratio, fit.decay) else "no"
    return start + (f"| {fit.decay:.3f} | {fit.frequency / 1e9:.0f} GHz | {windows.name}, {worst} "
                    f"| {runs[least].fit_node}, {least} | {agree} |")


def listed(values, unit):
    return ", ".join(f"{value:.3f}" for value in values) + f" {unit}"


def bias_table(found):
    lines = ["| Corner | Cell current | Reference | CE currents | CE VCE | CB VCE | CB base | Operating points |",
             "|---|---|---|---|---|---|---|---|"]
    for (corner, current), result in found.items():
        lines.append(f"| {corner} | {current:g} mA | {result.reference:.4f} mA | {listed(result.collectors, 'mA')} "
                     f"| {listed(result.ce_vce, 'V')} | {listed(result.cb_vce, 'V')} | {listed(result.cb_base, 'V')} "
                     f"| {result.runs} |")
    return "\n".join(lines)


def study(options, root):
    selected = cases(options)
    loops = options.loops
    print(f"loops: {loops.shared:g} pH shared, {loops.decap:g} pH the decap's own, {loops.branch:g} pH the branch's own; "
          f"damping {options.damping_resistance:g} ohm and {options.damping_capacitance:g} pF; without the branch "
          f"{options.undamped:g} pH in the decap's path")
    print(f"cb bias: {stability.CB_BIAS_RATIO:g} of the supply through {options.feed:g} ohm to each s")
    design = stability.Amplifier(lines=stability.Lines(peaking_length=options.peaking_length))
    print(f"peaking lines {design.lines.peaking_length:g} um; windows start {design.lines.round_trip() * 1e12:.1f} ps "
          f"(the lines' round trip) and "
          f"{stability.SETTLE * 1e12:g} ps after the stimulus ends\n")

    # bias
    began = time.monotonic()
    points = list(dict.fromkeys((case.corner, case.current) for case in selected))
    found = parallel(points, lambda point: stability.bias(stability.Amplifier(point[0], feed=options.feed), point[1],
                                                          Path(root) / f"bias_{point[0]}_{point[1]:g}mA"), WORKERS)
    failed = {point: error for point, (_, error) in found.items() if error is not None}
    for (corner, current), error in failed.items():
        print(f"ringing_study: bias at {corner}, {current:g} mA failed: {error}", file=sys.stderr)
    if failed:
        return 1
    biased = {point: result for point, (result, _) in found.items()}
    print(bias_table(biased))
    print(f"\n{len(points)} bias points in {time.monotonic() - began:.1f} s\n")

    # transients
    began = time.monotonic()
    jobs = [(case, stimulus) for case in selected for stimulus in stability.STIMULI]
    done = parallel(jobs, lambda job: one_run(job[0], job[1], biased[job[0].corner, job[0].current].reference,
                                              options, root), WORKERS)
    print("| Corner | Loop scale | Cell current | Window ratio | Fitted decay | Frequency | Worst window at "
          "| Least damped at | Agree |")
    print("|---|---|---|---|---|---|---|---|---|")
    broken = []
    for case in selected:
        runs = {stimulus.name: done[case, stimulus] for stimulus in stability.STIMULI}
        errors = {name: error for name, (_, error) in runs.items() if error is not None}
        if errors:
            broken.append((case, errors))
            continue
        print(row(case, {name: result[0] for name, (result, _) in runs.items()}))
    seconds = [result[1] for result, _ in done.values() if result is not None]
    if seconds:
        print(f"\n{len(jobs)} transient runs in {time.monotonic() - began:.1f} s, {WORKERS} at a time "
              f"({sum(seconds) / len(seconds):.1f} s each on average, {max(seconds):.1f} s the longest)")
    for case, errors in broken:
        for name, error in errors.items():
            print(f"ringing_study: {case.label()}, {name} failed: {error}", file=sys.stderr)
    return 1 if broken else 0


def main(argv=None):
    options = arguments(argv)
    if options.folder is not None:
        options.folder.mkdir(parents=True, exist_ok=True)
        return study(options, options.folder)
    with tempfile.TemporaryDirectory(prefix="ringing_study-") as root:
        return study(options, root)


if __name__ == "__main__":
    sys.exit(main())
