import math
import shutil
from pathlib import Path

import pytest

from lavwideband import ngspice
from lavwideband.ringing import (LIMIT, WINDOW, Fit, RingingError, agree, fitted_decay, read_waveforms, window_ratio,
                                 worst)

CASES = Path(__file__).resolve().parent / "cases" / "ringing"
STEP = 0.1e-12


def sine(decay, frequency=250e9, level=0.0, end=400e-12):
    """A sine from t = 0 whose envelope changes by decay per window. At 250 GHz a window holds 12.5 periods, so each
    window's largest sample sits at the same place in it and the window ratio is decay itself."""
    time = [index * STEP for index in range(round(end / STEP) + 1)]
    return time, [level + decay ** (moment / WINDOW) * math.sin(2 * math.pi * frequency * moment) for moment in time]


def stepped(amplitudes):
    """A 250 GHz sine whose peak is amplitudes[k] throughout window k."""
    time = [index * STEP for index in range(round(len(amplitudes) * WINDOW / STEP) + 1)]
    values = [amplitudes[min(int(moment / WINDOW + 1e-9), len(amplitudes) - 1)] * math.sin(2 * math.pi * 250e9 * moment)
              for moment in time]
    return time, values


# window ratio and fit on single modes

@pytest.mark.parametrize("decay, passes", [(0.49, True), (0.51, False)])
def test_limit_just_under_and_past(decay, passes):
    time, values = sine(decay, level=1.2)
    windows = window_ratio(time, values, 0.0, name="v(c1)")
    assert windows.baseline == 1.2
    assert windows.largest == pytest.approx(decay ** (1e-12 / WINDOW), rel=1e-9)
    assert windows.ratio == pytest.approx(decay, abs=1e-6)
    assert (windows.ratio <= LIMIT) is passes
    assert not windows.decayed

    fit = fitted_decay(time, values, 0.0)
    assert fit.frequency == pytest.approx(250e9, rel=1e-4)
    assert fit.decay == pytest.approx(decay, rel=1e-3)
    assert (fit.decay <= LIMIT) is passes
    assert agree(windows.ratio, fit.decay)


def test_growing_sine():
    time, values = sine(1.3)
    windows = window_ratio(time, values, 0.0)
    fit = fitted_decay(time, values, 0.0)
    assert windows.ratio == pytest.approx(1.3, abs=1e-6)
    assert fit.decay == pytest.approx(1.3, rel=1e-3)
    assert not windows.decayed
    assert windows.ratio > LIMIT and fit.decay > LIMIT


def test_floor_counts_as_decayed():
    """The third window is under 0.1 % of the largest deviation in the first case and just over it in the second."""
    under = window_ratio(*stepped([1.0, 0.2, 0.0009, 0.0008]), 0.0)
    assert under.decayed
    assert under.ratio == pytest.approx(0.2, abs=1e-6)

    over = window_ratio(*stepped([1.0, 0.2, 0.0011, 0.00105]), 0.0)
    assert not over.decayed
    assert over.ratio == pytest.approx(0.00105 / 0.0011, abs=1e-6)


def test_count_stops_at_the_first_decayed_window():
    windows = window_ratio(*stepped([1.0, 0.0009, 0.5, 0.4]), 0.0)
    assert windows.decayed
    assert windows.ratio == 0.0


@pytest.mark.parametrize("amplitudes, ratio", [
    ([1.0, 0.9, 0.27, 0.081], 0.9),
    ([1.0, 0.3, 0.27, 0.081], 0.9),
    ([1.0, 0.3, 0.09, 0.081], 0.9),
    ([0.081, 0.27, 0.9, 1.0], 1 / 0.3),
    ([0.081, 0.09, 0.3, 1.0], 1 / 0.3),
])
def test_largest_ratio_wherever_it_sits(amplitudes, ratio):
    windows = window_ratio(*stepped(amplitudes), 0.0)
    assert windows.amplitudes == pytest.approx(amplitudes, rel=1e-9)
    assert windows.ratio == pytest.approx(ratio, rel=1e-9)


def test_windows_start_at_start():
    time, values = stepped([0.5, 1.0, 0.3, 0.09])
    windows = window_ratio(time, values, WINDOW)
    assert windows.amplitudes == pytest.approx([1.0, 0.3, 0.09], rel=1e-9)
    assert windows.ratio == pytest.approx(0.3, rel=1e-9)


def test_beating_modes():
    """Modes at 279 and 288 GHz, decaying by 0.41 and 0.2 per 50 ps, start with equal amplitudes in antiphase one
    picosecond after the record starts. The first window holds their null and the second builds towards their sum,
    so the window figure reads 0.79, while the least-damped mode decays at 0.41."""
    time = [index * STEP for index in range(round(400e-12 / STEP) + 1)]
    slow, fast = -math.log(0.41) / WINDOW, -math.log(0.2) / WINDOW
    values = [0.0 if moment < 1e-12 else
              math.exp(-slow * (moment - 1e-12)) * math.sin(2 * math.pi * 279e9 * (moment - 1e-12))
              - math.exp(-fast * (moment - 1e-12)) * math.sin(2 * math.pi * 288e9 * (moment - 1e-12))
              for moment in time]

    windows = window_ratio(time, values, 1e-12)
    fit = fitted_decay(time, values, 1e-12)
    assert windows.ratio == pytest.approx(0.79, abs=0.01)
    assert windows.ratio > LIMIT
    assert fit.decay == pytest.approx(0.41, rel=1e-3)
    assert fit.frequency == pytest.approx(279e9, rel=1e-3)
    assert not agree(windows.ratio, fit.decay)


def test_slow_settling_is_not_ringing():
    """A ring decaying by 0.3 per 50 ps on top of an offset of 1 % of its peak that relaxes with a 2 ns time constant,
    as a CB base does through its bias feed. Measured from the DC point the offset would read about 0.98 per window;
    as half the swing in each window it drops out, and the ring's own 0.3 is read."""
    time = [index * STEP for index in range(round(400e-12 / STEP) + 1)]
    sigma = -math.log(0.3) / WINDOW
    values = [0.0 if moment < 1e-12 else
              math.exp(-sigma * (moment - 1e-12)) * math.sin(2 * math.pi * 250e9 * (moment - 1e-12))
              + 0.01 * math.exp(-(moment - 1e-12) / 2e-9)
              for moment in time]
    windows = window_ratio(time, values, 1e-12)
    assert windows.ratio == pytest.approx(0.3, abs=0.02)
    assert windows.decayed


def test_fit_ceiling_drops_modes_above_it():
    """A mode at 250 GHz decaying by 0.3 per window under one at 600 GHz decaying by 0.5: the fit takes the 600 GHz
    mode as least damped, and with a 450 GHz ceiling the 250 GHz one."""
    time = [index * STEP for index in range(round(400e-12 / STEP) + 1)]
    low, high = -math.log(0.3) / WINDOW, -math.log(0.5) / WINDOW
    values = [0.0 if moment < 1e-12 else
              math.exp(-low * (moment - 1e-12)) * math.sin(2 * math.pi * 250e9 * (moment - 1e-12))
              + 0.2 * math.exp(-high * (moment - 1e-12)) * math.sin(2 * math.pi * 600e9 * (moment - 1e-12))
              for moment in time]
    every = fitted_decay(time, values, 1e-12)
    assert every.frequency == pytest.approx(600e9, rel=1e-3) and every.decay == pytest.approx(0.5, rel=1e-2)
    below = fitted_decay(time, values, 1e-12, highest=450e9)
    assert below.frequency == pytest.approx(250e9, rel=1e-3) and below.decay == pytest.approx(0.3, rel=1e-2)
    with pytest.raises(RingingError):
        fitted_decay(time, values, 1e-12, highest=0.0)
    with pytest.raises(RingingError):
        fitted_decay(time, values, 1e-12, highest=100e9)


def test_agree():
    assert agree(0.46, 0.49) and agree(0.49, 0.46)
    assert agree(0.78, 0.8) and agree(0.8, 0.78)
    assert not agree(0.49, 0.51) and not agree(0.51, 0.49)
    assert not agree(0.2, 0.3) and not agree(0.3, 0.2)
    assert agree(0.2, 0.3, tolerance=0.15)


def test_worst_either_order():
    low = window_ratio(*stepped([1.0, 0.3, 0.09]), 0.0, name="v(b1)")
    high = window_ratio(*stepped([1.0, 0.6, 0.18]), 0.0, name="v(c2)")
    assert worst([low, high]) is high and worst([high, low]) is high

    # a tie goes to the name first in sort order
    twin = window_ratio(*stepped([1.0, 0.6, 0.18]), 0.0, name="v(b3)")
    assert worst([high, twin]) is twin and worst([twin, high]) is twin

    # and before that to the larger fitted decay
    pairs = [(high, Fit(250e9, 0.7, 2, 5e-13)), (twin, Fit(250e9, 0.5, 2, 5e-13))]
    assert worst(pairs) is pairs[0] and worst(pairs[::-1]) is pairs[0]

    with pytest.raises(RingingError):
        worst([])


# refusals

def test_window_ratio_refusals():
    time, values = sine(0.5)
    for start in (-1e-12, 400e-12, 310e-12):
        with pytest.raises(RingingError):
            window_ratio(time, values, start)
    with pytest.raises(RingingError, match="NaN"):
        window_ratio(time, values[:100] + [math.nan] + values[101:], 0.0)
    with pytest.raises(RingingError, match="no sample"):
        gap = [moment for moment in time if not 45e-12 < moment < 105e-12]
        window_ratio(gap, [values[round(moment / STEP)] for moment in gap], 0.0)
    with pytest.raises(RingingError, match="baseline"):
        window_ratio(time, [0.3] * len(time), 0.0)


def test_fit_refusals():
    time, values = sine(0.5)
    with pytest.raises(RingingError):
        fitted_decay(time, values, 400e-12)
    with pytest.raises(RingingError, match="NaN"):
        fitted_decay(time, values[:100] + [math.nan] + values[101:], 0.0)
    with pytest.raises(RingingError):
        fitted_decay(time, [0.3] * len(time), 0.0)


# waveform files

def test_read_waveforms():
    time, values = read_waveforms(CASES / "tran.txt", ["v(b1)", "v(c1)"], end=4e-12)
    assert time == [0.0, 1e-12, 2e-12, 3e-12, 4e-12]
    assert values["v(c1)"] == [1.2, 1.21, 1.19, 1.205, 1.201]
    assert values["v(b1)"] == [0.85, 0.84, 0.855, 0.848, 0.8505]


@pytest.mark.parametrize("name", ["missing", "empty", "no_header", "truncated", "cut_row", "garbled", "backwards"])
def test_bad_file_fails(name):
    with pytest.raises(RingingError):
        read_waveforms(CASES / f"{name}.txt", ["v(c1)", "v(b1)"], end=4e-12)


def test_vector_missing_from_header_fails():
    with pytest.raises(RingingError, match="v\\(c9\\)"):
        read_waveforms(CASES / "tran.txt", ["v(c1)", "v(c9)"], end=4e-12)


# tank in ngspice

def test_tank_ring_down_in_ngspice(tmp_path):
    """A parallel RLC tank (R = 315 ohm, L = 20 pH, C = 20.2 fF) is kicked by a 0.3 ps current pulse at 1 ps.
    By hand, Q = R sqrt(C/L) = 10.01, f0 = 1 / (2 pi sqrt(LC)) = 250.40 GHz, the damped ring is at
    f0 sqrt(1 - 1/(4 Q^2)) = 250.09 GHz, and the envelope falls by exp(-pi f0 50 ps / Q) = 0.0197 per window.
    C is 20.2 fF rather than 20 fF so that a window holds 12.5 periods of the damped ring, and every window's
    largest peak then sits at the same place in it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    resistance, inductance, capacitance = 315.0, 20e-12, 20.2e-15
    quality = resistance * math.sqrt(capacitance / inductance)
    frequency = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    damped = frequency * math.sqrt(1 - 1 / (4 * quality ** 2))
    decay = math.exp(-math.pi * frequency * WINDOW / quality)
    assert quality == pytest.approx(10.01, abs=0.01)
    assert frequency == pytest.approx(250.40e9, rel=1e-4)
    assert damped == pytest.approx(250.09e9, rel=1e-4)
    assert decay == pytest.approx(0.0197, abs=1e-4)

    deck = ("* parallel rlc tank ring-down\n"
            "I1 0 tank pulse(0 1m 1p 0.1p 0.1p 0.2p 1)\n"
            "R1 tank 0 315\nL1 tank 0 20p\nC1 tank 0 20.2f\n"
            ".options method=trap\n"
            ".control\nset wr_singlescale\nset wr_vecnames\ntran 0.05p 400p 0 0.05p\nwrdata tank.txt v(tank)\n"
            ".endc\n.end\n")
    ngspice.run(deck, tmp_path)
    time, values = read_waveforms(tmp_path / "tank.txt", ["v(tank)"], end=400e-12)

    windows = window_ratio(time, values["v(tank)"], 2e-12, name="v(tank)")
    fit = fitted_decay(time, values["v(tank)"], 2e-12)
    assert windows.baseline == 0.0
    assert windows.decayed
    assert windows.ratio == pytest.approx(decay, rel=0.05)
    assert fit.decay == pytest.approx(decay, rel=0.05)
    assert fit.frequency == pytest.approx(damped, rel=0.01)
    assert agree(windows.ratio, fit.decay)
