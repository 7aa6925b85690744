"""The amplifier's ac figures from its S-parameters between 50 ohm ports."""
import dataclasses
import math

import numpy

GAIN_BAND = (1e9, 30e9)
MATCH_BAND = (1e9, 40e9)
DELAY_BAND = (2e9, 35e9)
STABILITY_BAND = (1e9, 100e9)
DROP_DB = 3.0

# a sweep point meant to sit on a band edge can miss it by rounding, so edges are met within this share
EDGE = 1e-9

# a zero magnitude reads as the smallest normal float, so that a dead response still has a figure
TINY = numpy.finfo(float).tiny


class FigureError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Figures:
    """The figures of one response, named as in the locked limits (ac.<name>)."""

    s21_mean_db: float
    bw_3db_ghz: float
    rl_in_db: float
    rl_out_db: float
    gd_mean_ps: float
    gd_dev_ps: float
    mu_min: float


def decibels(values):
    return 20 * numpy.log10(numpy.maximum(numpy.abs(values), TINY))


def checked(frequency, *responses):
    """The frequency axis and each response as arrays; anything that cannot give every figure raises."""
    try:
        frequency = numpy.asarray(frequency, dtype=float)
        responses = [numpy.asarray(response, dtype=complex) for response in responses]
    except (TypeError, ValueError) as error:
        raise FigureError(f"the sweep cannot be read as numbers: {error}") from None
    for name, values in [("frequency", frequency)] + [(f"response {index}", values)
                                                       for index, values in enumerate(responses, 1)]:
        if values.ndim != 1:
            raise FigureError(f"the {name} must be one row of values, not of shape {values.shape}")
        if not numpy.isfinite(values).all():
            raise FigureError(f"the {name} holds {numpy.count_nonzero(~numpy.isfinite(values))} values that are NaN "
                              f"or infinite")
    if len(frequency) < 2:
        raise FigureError(f"the sweep holds {len(frequency)} points, and a group delay needs at least 2")
    lengths = {len(values) for values in responses}
    if lengths != {len(frequency)}:
        raise FigureError(f"the responses hold {sorted(lengths)} points against {len(frequency)} frequencies")
    if frequency[0] <= 0 or (numpy.diff(frequency) <= 0).any():
        raise FigureError("the frequencies must be positive and rise from point to point")
    return (frequency, *responses)


def band(frequency, edges):
    """Which sweep points lie in the band, edges included. The sweep must reach both edges."""
    low, high = edges
    if frequency[0] > low * (1 + EDGE) or frequency[-1] < high * (1 - EDGE):
        raise FigureError(f"the sweep from {frequency[0] / 1e9:g} GHz to {frequency[-1] / 1e9:g} GHz does not cover "
                          f"{low / 1e9:g} GHz to {high / 1e9:g} GHz")
    inside = (frequency >= low * (1 - EDGE)) & (frequency <= high * (1 + EDGE))
    if not inside.any():
        raise FigureError(f"no sweep point lies from {low / 1e9:g} GHz to {high / 1e9:g} GHz")
    return inside


def mean_gain(frequency, s21):
    """Mean of |S21| in dB over the sweep points from 1 to 30 GHz."""
    frequency, s21 = checked(frequency, s21)
    return float(decibels(s21)[band(frequency, GAIN_BAND)].mean())


def bandwidth(frequency, s21):
    """The lowest frequency in GHz from 1 GHz on where |S21| reaches 3 dB under its 1 to 30 GHz mean, linear in
    between sweep points. It is 1 GHz when S21 is already there at 1 GHz, and the sweep's end when it never gets
    there."""
    frequency, s21 = checked(frequency, s21)
    gain = decibels(s21)
    level = gain[band(frequency, GAIN_BAND)].mean() - DROP_DB
    start = int(numpy.argmax(frequency >= GAIN_BAND[0] * (1 - EDGE)))
    if gain[start] <= level:
        return GAIN_BAND[0] / 1e9
    for index in range(start + 1, len(frequency)):
        if gain[index] <= level:
            share = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
            return float(frequency[index - 1] + share * (frequency[index] - frequency[index - 1])) / 1e9
    return float(frequency[-1]) / 1e9


def return_loss(frequency, reflection):
    """Least -20 log10 |S| over the sweep points from 1 to 40 GHz."""
    frequency, reflection = checked(frequency, reflection)
    return float(-decibels(reflection)[band(frequency, MATCH_BAND)].max())


def group_delay(frequency, s21):
    """-d(phase)/d(omega) of the unwrapped S21 phase at every sweep point, in s. The derivative is numpy.gradient's:
    central differences inside the sweep, second order on an uneven step too, and one-sided at its two ends."""
    frequency, s21 = checked(frequency, s21)
    return -numpy.gradient(numpy.unwrap(numpy.angle(s21)), 2 * math.pi * frequency, edge_order=2)


def delay_figures(frequency, s21):
    """(mean, largest deviation from it by magnitude) of the group delay over the points from 2 to 35 GHz, in ps."""
    frequency, s21 = checked(frequency, s21)
    delay = group_delay(frequency, s21)[band(frequency, DELAY_BAND)] * 1e12
    mean = delay.mean()
    return float(mean), float(numpy.abs(delay - mean).max())


def rollett_mu(s11, s21, s12, s22):
    """The single-sided mu of the input port, (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)."""
    delta = s11 * s22 - s12 * s21
    below = numpy.abs(s22 - delta * numpy.conj(s11)) + numpy.abs(s12 * s21)
    return (1 - numpy.abs(s11) ** 2) / numpy.maximum(below, TINY)


def least_mu(frequency, s11, s21, s12, s22):
    """Least mu over the sweep points from 1 to 100 GHz."""
    frequency, s11, s21, s12, s22 = checked(frequency, s11, s21, s12, s22)
    return float(rollett_mu(s11, s21, s12, s22)[band(frequency, STABILITY_BAND)].min())


def measure(frequency, s11, s21, s12, s22):
    """Every figure of one response, frequency in Hz."""
    frequency, s11, s21, s12, s22 = checked(frequency, s11, s21, s12, s22)
    delay, deviation = delay_figures(frequency, s21)
    return Figures(mean_gain(frequency, s21), bandwidth(frequency, s21), return_loss(frequency, s11),
                   return_loss(frequency, s22), delay, deviation, least_mu(frequency, s11, s21, s12, s22))
