import bisect
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

WINDOW = 50e-12
FLOOR = 1e-3
LIMIT = 0.5
TOLERANCE = 0.05

# matrix pencil settings
STEP = 0.5e-12
SINGULAR = 1e-3
NEGLIGIBLE = 1e-3


class RingingError(ValueError):
    pass


@dataclass(frozen=True)
class Windows:
    name: str
    baseline: float
    largest: float
    amplitudes: tuple
    ratio: float
    decayed: bool


@dataclass(frozen=True)
class Fit:
    frequency: float
    decay: float
    order: int
    step: float


def read_waveforms(path, names, end):
    """Time and the named vectors from a tran file written by wrdata with wr_singlescale and wr_vecnames.
    The file must reach end (s), so that a run which stopped early never passes for a short one."""
    path = Path(path)
    if not path.is_file():
        raise RingingError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise RingingError(f"{path}: empty")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise RingingError(f"{path}: header '{lines[0].strip()}' does not start with time")
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise RingingError(f"{path}: no vector {', '.join(missing)} in the header")
    columns = [header.index(name) for name in names]

    time, values = [], {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise RingingError(f"{path}:{number}: expected {len(header)} columns, found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise RingingError(f"{path}:{number}: cannot read '{line.strip()}'") from error
        if not all(math.isfinite(value) for value in row):
            raise RingingError(f"{path}:{number}: '{line.strip()}' is not a finite number")
        if time and row[0] <= time[-1]:
            raise RingingError(f"{path}:{number}: time {row[0]:g} s does not follow {time[-1]:g} s")
        time.append(row[0])
        for name, column in zip(names, columns):
            values[name].append(row[column])

    if not time:
        raise RingingError(f"{path}: no data rows")
    # the file holds nine significant digits
    if time[-1] < end * (1 - 1e-7):
        raise RingingError(f"{path}: stops at {time[-1]:g} s, before {end:g} s")
    return time, values


def check_record(time, values, start):
    if len(time) != len(values) or len(time) < 2:
        raise RingingError(f"{len(time)} times for {len(values)} values")
    if any(math.isnan(value) for value in list(time) + list(values)):
        raise RingingError("the record holds NaN")
    if not time[0] <= start < time[-1]:
        raise RingingError(f"start {start:g} s lies outside the record ({time[0]:g} s to {time[-1]:g} s)")


def window_ratio(time, values, start, window=WINDOW, floor=FLOOR, name=""):
    """Largest ratio of one window's amplitude to the window before it, over the whole windows from start.

    A window's amplitude is half its peak-to-peak swing, so that a node still settling slowly back to its operating
    point (the CB base's decoupling through its bias feed, or a device's self-heating) is not read as ringing. The
    largest deviation is the largest |v - baseline|, where the baseline is the first sample, which must be the DC point
    before the stimulus. A window under floor times the node's largest deviation counts as decayed. A pair whose later
    window has decayed gives 0, and the count stops at the first decayed window."""
    check_record(time, values, start)
    if window <= 0 or not 0 < floor < 1:
        raise RingingError(f"window {window:g} s and floor {floor:g} are out of range")
    count = math.floor((time[-1] - start) / window + 1e-9)
    if count < 2:
        raise RingingError(f"{name}: {count} whole windows after {start:g} s, at least 2 are needed")

    baseline = float(values[0])
    deviations = [abs(value - baseline) for value in values]
    largest = max(deviations)
    if largest == 0:
        raise RingingError(f"{name}: never leaves its baseline")

    # windows
    amplitudes = []
    for index in range(count):
        first = bisect.bisect_left(time, start + index * window)
        last = bisect.bisect_left(time, start + (index + 1) * window)
        if first == last:
            raise RingingError(f"{name}: no sample in the window from {start + index * window:g} s")
        inside = values[first:last]
        amplitudes.append(float(max(inside) - min(inside)) / 2)

    # ratio
    level = floor * largest
    ratio = 0.0
    for earlier, later in zip(amplitudes, amplitudes[1:]):
        if earlier < level:
            break
        if later >= level:
            ratio = max(ratio, later / earlier)
    decayed = any(amplitude < level for amplitude in amplitudes)
    return Windows(name, baseline, largest, tuple(amplitudes), ratio, decayed)


def fitted_decay(time, values, start, window=WINDOW, order=None, highest=None):
    """Frequency and decay per window of the least-damped mode after start, by the matrix pencil method (Y. Hua and
    T. K. Sarkar, "Matrix pencil method for estimating parameters of exponentially damped/undamped sinusoids in
    noise", IEEE Trans. ASSP, vol. 38, no. 5, 1990).

    The record is resampled from its first sample at or after start, at the largest whole multiple of its median step
    that is no more than 0.5 ps. On a uniform record that keeps the linear interpolation a fixed filter, which leaves
    the modes untouched. The pencil parameter is a third of the samples. Unless order is given, the model order is the
    count of singular values above 1e-3 of the largest, because ngspice's default reltol leaves about three
    significant digits. A mode whose largest magnitude over the record is under 1e-3 of the largest mode's is dropped,
    and so is any mode under one cycle per record, which cannot be told from the settling of the DC point. With highest
    given, modes above that frequency in Hz are dropped too."""
    check_record(time, values, start)
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)

    # resample
    first = int(numpy.searchsorted(time, start))
    median = float(numpy.median(numpy.diff(time[first:]))) if len(time) - first > 1 else 0.0
    if median <= 0:
        raise RingingError(f"too few samples after {start:g} s to fit")
    step = median * max(1, math.floor(STEP / median + 1e-6))
    count = math.floor((time[-1] - time[first]) / step + 1e-6) + 1
    samples = numpy.interp(time[first] + step * numpy.arange(count), time, values) - values[0]
    pencil = count // 3
    if pencil < 4:
        raise RingingError(f"{count} resampled points after {start:g} s are too few to fit")

    # pencil
    hankel = numpy.lib.stride_tricks.sliding_window_view(samples, pencil + 1)
    singular, right = numpy.linalg.svd(hankel, full_matrices=False)[1:]
    if order is None:
        order = int(numpy.sum(singular > SINGULAR * singular[0]))
    if not 0 < order <= pencil:
        raise RingingError(f"model order {order} is outside 1 to {pencil}")
    basis = right[:order]
    poles = numpy.linalg.eigvals(basis[:, 1:] @ numpy.linalg.pinv(basis[:, :-1]))

    # residues
    with numpy.errstate(over="ignore", invalid="ignore"):
        powers = numpy.vander(poles, count, increasing=True).T
    if not numpy.isfinite(powers).all():
        raise RingingError(f"a fitted mode grows past the float range over {count} points")
    residues = numpy.linalg.lstsq(powers, samples, rcond=None)[0]
    magnitudes = numpy.abs(residues) * numpy.maximum(1.0, numpy.abs(poles) ** (count - 1))
    frequencies = numpy.abs(numpy.angle(poles)) / (2 * math.pi * step)
    kept = (magnitudes >= NEGLIGIBLE * magnitudes.max()) & (frequencies >= 1 / (count * step))
    if highest is not None:
        if not highest > 0:
            raise RingingError(f"the highest frequency must be positive, not {highest!r}")
        kept &= frequencies <= highest
    if not kept.any():
        raise RingingError(f"no mode after {start:g} s rings")

    least = max(numpy.flatnonzero(kept), key=lambda index: abs(poles[index]))
    return Fit(float(frequencies[least]), float(abs(poles[least]) ** (window / step)), order, step)


def worst(results):
    """The result with the largest ratio, from Windows or (Windows, Fit) pairs. A tie goes to the larger fitted decay,
    then to the node name first in sort order, so the order of the list never matters."""
    if not results:
        raise RingingError("no results to pick from")

    def key(result):
        windows, fit = result if isinstance(result, tuple) else (result, None)
        return -windows.ratio, -(fit.decay if fit is not None else 0.0), windows.name, windows.amplitudes

    return min(results, key=key)


def agree(ratio, decay, tolerance=TOLERANCE, limit=LIMIT):
    """Whether the window figure and the fitted decay agree: both on the same side of the limit, and no further apart
    than tolerance, in per-window amplitude ratio.

    A window's largest peak can sit up to half a period after the window's start, so for a single mode of decay d the
    window figure reads between d^(1 + T/2W) and d^(1 - T/2W), with T its period and W the window. For a mode at
    100 GHz or above and 50 ps windows that is within d(d^-0.1 - 1) of d, at most 0.039 (at d = 0.35), so the default
    of 0.05 leaves room for sampling. A larger gap means that several modes share the node, such as two that beat."""
    return (ratio <= limit) == (decay <= limit) and abs(ratio - decay) <= tolerance
