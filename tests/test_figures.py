import math

import numpy
import pytest

from lavwideband import figures
from lavwideband.figures import FigureError

# the bench's sweep, 0.1 to 120 GHz in 0.1 GHz steps
FREQUENCY = numpy.arange(1, 1201) * 1e8
GHZ = FREQUENCY / 1e9


def magnitude(db):
    return 10 ** (numpy.asarray(db, dtype=float) / 20)


def response(s21_db=10.0, delay=20e-12, s11_db=-15.0, s22_db=-20.0, s12=1e-3, frequency=FREQUENCY):
    """Ports matched to the given level and a pure delay through, as (frequency, s11, s21, s12, s22)."""
    count = len(frequency)
    through = magnitude(numpy.broadcast_to(s21_db, count)) * numpy.exp(-2j * math.pi * frequency * delay)
    return (frequency, magnitude(numpy.broadcast_to(s11_db, count)).astype(complex), through,
            numpy.full(count, s12, dtype=complex), magnitude(numpy.broadcast_to(s22_db, count)).astype(complex))


def delayed(start, curvature):
    """S21 of unit magnitude whose group delay is start + curvature (f - 2 GHz)^2 in s, from its phase in closed form."""
    offset = FREQUENCY - 2e9
    phase = -2 * math.pi * (start * FREQUENCY + curvature * (offset ** 3 + 2e9 ** 3) / 3)
    return numpy.exp(1j * phase)


# limits, just inside and just past

@pytest.mark.parametrize("gain, passes", [(8.01, True), (7.99, False)])
def test_gain_limit(gain, passes):
    found = figures.measure(*response(s21_db=gain))
    assert found.s21_mean_db == pytest.approx(gain, abs=1e-9)
    assert (found.s21_mean_db >= 8) is passes


@pytest.mark.parametrize("knee, passes", [(37.05, True), (36.95, False)])
def test_bandwidth_limit(knee, passes):
    """Flat at 10 dB, then 1 dB per GHz down from the knee, so the 7 dB level lies 3 GHz past it."""
    frequency, s11, _, s12, s22 = response()
    s21 = magnitude(10 - numpy.maximum(0, GHZ - knee)).astype(complex)
    found = figures.measure(frequency, s11, s21, s12, s22)
    assert found.bw_3db_ghz == pytest.approx(knee + 3, abs=1e-6)
    assert (found.bw_3db_ghz >= 40) is passes


@pytest.mark.parametrize("loss, passes", [(8.01, True), (7.99, False)])
def test_return_loss_limit(loss, passes):
    found = figures.measure(*response(s11_db=-loss, s22_db=-loss - 5))
    assert found.rl_in_db == pytest.approx(loss, abs=1e-9)
    assert found.rl_out_db == pytest.approx(loss + 5, abs=1e-9)
    assert (found.rl_in_db >= 8) is passes

    found = figures.measure(*response(s11_db=-loss - 5, s22_db=-loss))
    assert found.rl_out_db == pytest.approx(loss, abs=1e-9)
    assert (found.rl_out_db >= 8) is passes


@pytest.mark.parametrize("deviation, passes", [(3.99, True), (4.01, False)])
@pytest.mark.parametrize("sense", [1, -1])
def test_delay_deviation_limit(deviation, passes, sense):
    """Delay bending up (or down) from 20 ps at 2 GHz as (f - 2 GHz)^2, so its largest deviation lies at 35 GHz, above
    the mean (or below it), twice as far as the one at 2 GHz."""
    band = (FREQUENCY >= 2e9) & (FREQUENCY <= 35e9)
    square = (FREQUENCY[band] - 2e9) ** 2
    curvature = sense * deviation * 1e-12 / (square.max() - square.mean())
    s21 = delayed(20e-12, curvature)
    frequency, s11, _, s12, s22 = response()
    found = figures.measure(frequency, s11, s21, s12, s22)
    assert found.gd_mean_ps == pytest.approx(20 + curvature * square.mean() * 1e12, abs=1e-4)
    assert found.gd_dev_ps == pytest.approx(deviation, abs=1e-4)
    assert (found.gd_dev_ps <= 4) is passes


@pytest.mark.parametrize("through, passes", [(0.999, True), (1.001, False)])
def test_mu_limit(through, passes):
    """A matched two-port with S21 = S12 = a has mu = 1 / a^2."""
    zero = numpy.zeros(len(FREQUENCY), dtype=complex)
    found = figures.least_mu(FREQUENCY, zero, zero + through, zero + through, zero)
    assert found == pytest.approx(1 / through ** 2, rel=1e-12)
    assert (found >= 1) is passes


# bandwidth, both cases of R5 and the lowest crossing

def test_bandwidth_already_below_at_1ghz():
    """Capacitive feedthrough rising 20 dB per decade lies more than 3 dB under its 1 to 30 GHz mean at 1 GHz."""
    frequency, s11, _, s12, s22 = response()
    s21 = 1j * FREQUENCY / 1e12
    assert figures.decibels(s21[9]) < figures.mean_gain(frequency, s21) - 3
    assert figures.measure(frequency, s11, s21, s12, s22).bw_3db_ghz == 1.0


def test_bandwidth_never_below():
    frequency, s11, _, s12, s22 = response()
    s21 = magnitude(10 + GHZ / 100).astype(complex)
    assert figures.measure(frequency, s11, s21, s12, s22).bw_3db_ghz == 120.0


@pytest.mark.parametrize("dips, expected", [((50.0, 80.0), 50.0), ((80.0,), 80.0)])
def test_bandwidth_lowest_crossing(dips, expected):
    """Notches 10 dB deep and 2 GHz wide; the level is first reached 0.6 GHz before a notch's centre."""
    db = numpy.full(len(FREQUENCY), 10.0)
    for centre in dips:
        db -= numpy.maximum(0, 10 - 10 * numpy.abs(GHZ - centre))
    assert figures.bandwidth(FREQUENCY, magnitude(db)) == pytest.approx(expected - 0.7, abs=1e-6)


# worst point at either end of its band

@pytest.mark.parametrize("first, last", [(-9.0, -12.0), (-12.0, -9.0)])
def test_return_loss_worst_at_band_end(first, last):
    """|S11| linear in dB across 1 to 40 GHz, and much worse just outside the band, which must not count."""
    db = numpy.where((GHZ >= 1) & (GHZ <= 40), first + (last - first) * (GHZ - 1) / 39, -2.0)
    assert db[8] == -2.0 and db[400] == -2.0
    found = figures.return_loss(FREQUENCY, magnitude(db))
    assert found == pytest.approx(9.0, abs=1e-9)


@pytest.mark.parametrize("first, last", [(0.9, 0.8), (0.8, 0.9)])
def test_mu_least_at_band_end(first, last):
    through = numpy.where((GHZ >= 1) & (GHZ <= 100), first + (last - first) * (GHZ - 1) / 99, 2.0)
    zero = numpy.zeros(len(FREQUENCY), dtype=complex)
    assert figures.least_mu(FREQUENCY, zero, through, through, zero) == pytest.approx(1 / 0.9 ** 2, rel=1e-12)


# hand values

def test_return_loss_of_100_ohm_load():
    """A unit source behind 50 ohm into 100 ohm: v = 2/3, S11 = 2v - 1 = 1/3, -9.54 dB."""
    port = 100 / (100 + 50)
    frequency, _, s21, s12, s22 = response(s22_db=-30.0)
    s11 = numpy.full(len(FREQUENCY), 2 * port - 1, dtype=complex)
    found = figures.measure(frequency, s11, s21, s12, s22)
    assert found.rl_in_db == pytest.approx(9.54, abs=0.01)
    assert found.rl_out_db == pytest.approx(30.0, abs=1e-9)


def test_mean_gain_of_flat_response():
    assert figures.mean_gain(FREQUENCY, numpy.full(len(FREQUENCY), 4.0)) == pytest.approx(12.04, abs=0.01)


def test_bandwidth_of_single_pole():
    """|S21| = 1 / sqrt(1 + (f/fp)^2). The figure is 3 dB under the 1 to 30 GHz mean, which itself lies under the DC
    gain by that band's mean roll-off d, so it reads fp sqrt(10^((3 + d)/10) - 1), near fp."""
    pole = 100e9
    s21 = 1 / (1 + 1j * FREQUENCY / pole)
    band = (FREQUENCY >= 1e9) & (FREQUENCY <= 30e9)
    roll_off = numpy.mean(10 * numpy.log10(1 + (FREQUENCY[band] / pole) ** 2))
    by_hand = pole * math.sqrt(10 ** ((3 + roll_off) / 10) - 1) / 1e9
    found = figures.bandwidth(FREQUENCY, s21)
    assert found == pytest.approx(by_hand, rel=2e-3)
    assert found == pytest.approx(pole / 1e9, rel=0.05)


def ladder_s21(sections, inductance, capacitance, frequency, port=50.0):
    """S21 of sections T sections (L/2, shunt C, L/2) between port ohm terminations, from ABCD matrices."""
    omega = 2 * math.pi * frequency
    result = []
    for w in omega:
        half = numpy.array([[1, 1j * w * inductance / 2], [0, 1]])
        shunt = numpy.array([[1, 0], [1j * w * capacitance, 1]])
        (a, b), (c, d) = numpy.linalg.matrix_power(half @ shunt @ half, sections)
        result.append(2 / (a + b / port + c * port + d))
    return numpy.array(result)


def test_group_delay_of_lc_ladder():
    """Ten lossless sections of 50 pH and 20 fF (50 ohm, 1 ps each, cut-off 318 GHz) delay by about 10 ps."""
    sections, inductance, capacitance = 10, 50e-12, 20e-15
    s21 = ladder_s21(sections, inductance, capacitance, FREQUENCY)
    band = (FREQUENCY >= 2e9) & (FREQUENCY <= 35e9)
    assert numpy.abs(s21[band]) == pytest.approx(1.0, abs=1e-3)
    frequency, s11, _, s12, s22 = response()
    found = figures.measure(frequency, s11, s21, s12, s22)
    by_hand = sections * math.sqrt(inductance * capacitance) * 1e12
    assert found.gd_mean_ps == pytest.approx(by_hand, rel=0.02)
    assert found.gd_dev_ps < 0.05 * by_hand


def test_mu_of_matched_attenuator():
    zero = numpy.zeros(len(FREQUENCY), dtype=complex)
    assert figures.least_mu(FREQUENCY, zero, zero + 0.5, zero + 0.5, zero) == pytest.approx(4.0, rel=1e-12)


def test_mu_reads_the_input_port():
    """S11 = 0.5, S22 = 0, S21 = S12 = 0.5: mu = 0.75 / (0.125 + 0.25) = 2, while the output port's mu' is 4/3."""
    zero = numpy.zeros(len(FREQUENCY), dtype=complex)
    half = zero + 0.5
    assert figures.least_mu(FREQUENCY, half, half, half, zero) == pytest.approx(2.0, rel=1e-12)


# inputs that give no figure

def test_nan_raises():
    frequency, s11, s21, s12, s22 = response()
    s21[500] = numpy.nan
    with pytest.raises(FigureError, match="NaN"):
        figures.measure(frequency, s11, s21, s12, s22)
    with pytest.raises(FigureError, match="NaN"):
        figures.mean_gain(numpy.where(GHZ == 5, numpy.nan, FREQUENCY), s11)


def test_empty_raises():
    with pytest.raises(FigureError):
        figures.measure([], [], [], [], [])


def test_mismatched_raises():
    frequency, s11, s21, s12, s22 = response()
    with pytest.raises(FigureError, match="points"):
        figures.measure(frequency, s11, s21[:-1], s12, s22)


@pytest.mark.parametrize("change", ["swap", "repeat", "reverse", "negative"])
def test_unsorted_raises(change):
    frequency, s11, s21, s12, s22 = response()
    frequency = frequency.copy()
    if change == "swap":
        frequency[[300, 301]] = frequency[[301, 300]]
    elif change == "repeat":
        frequency[301] = frequency[300]
    elif change == "reverse":
        frequency = frequency[::-1]
    else:
        frequency = frequency - 1e9
    with pytest.raises(FigureError, match="rise"):
        figures.measure(frequency, s11, s21, s12, s22)


@pytest.mark.parametrize("low, high", [(0.1, 20.0), (50.0, 120.0), (1.05, 120.0), (0.1, 99.9)])
def test_band_missing_raises(low, high):
    keep = (GHZ >= low - 1e-9) & (GHZ <= high + 1e-9)
    with pytest.raises(FigureError, match="cover"):
        figures.measure(*(part[keep] for part in response()))


def test_band_without_point_raises():
    """A sweep that straddles 2 to 35 GHz without a point inside it."""
    frequency = numpy.array([1e9, 1.5e9, 36e9, 120e9])
    with pytest.raises(FigureError, match="no sweep point"):
        figures.delay_figures(frequency, numpy.ones(4))


@pytest.mark.parametrize("garbled", [["a"] * 1200, [[1.0, 2.0]] * 1200, None])
def test_garbled_raises(garbled):
    frequency, s11, s21, s12, s22 = response()
    with pytest.raises(FigureError):
        figures.measure(frequency, s11, garbled, s12, s22)


def test_dead_response_has_figures():
    """Zero everywhere still gives a value for every figure."""
    zero = numpy.zeros(len(FREQUENCY), dtype=complex)
    found = figures.measure(FREQUENCY, zero, zero, zero, zero)
    assert all(math.isfinite(value) for value in vars(found).values())
    assert found.bw_3db_ghz == 120.0
