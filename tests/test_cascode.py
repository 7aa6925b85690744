import pytest

from lavwideband import rppd
from lavwideband.primitives import Cascode
from lavwideband.primitives.cascode import MIM_MAX_AREA, damping_resistor, mim_capacitance, mim_side


def test_damping_resistor_by_hand():
    """10 um wide and 0.5 um long: 260 * 0.5 / 10.012 + 70 / 10 = 19.98 ohm."""
    assert damping_resistor(20.0) == (10.0, 0.5)
    assert rppd.resistance(10.0, 0.5) == pytest.approx(19.98, abs=0.005)


@pytest.mark.parametrize("ohms", [10.0, 12.5, 15.0, 20.0, 27.0, 40.0])
def test_damping_resistor_over_the_range(ohms):
    """Widened only where 10 um cannot reach the value at the 0.5 um minimum length (20 um wide at 10 ohm)."""
    width, length = damping_resistor(ohms)
    assert length >= rppd.MIN_LENGTH and width >= 10.0
    assert rppd.resistance(width, length) == pytest.approx(ohms, rel=0.01)
    assert (width > 10.0) == (ohms < rppd.resistance(10.0, rppd.MIN_LENGTH))


def test_mim_side_by_hand():
    """1 pF: 1.5 a^2 + 0.16 a = 1000 fF gives a = 25.77 um."""
    assert mim_side(1.0) == pytest.approx(25.77)
    assert mim_capacitance(25.77, 25.77) == pytest.approx(1.0003, abs=0.0005)


@pytest.mark.parametrize("picofarad", [0.5, 1.0, 1.37, 2.0])
def test_mim_over_the_range(picofarad):
    side = mim_side(picofarad)
    assert mim_capacitance(side, side) == pytest.approx(picofarad, rel=0.002)
    assert side * side <= MIM_MAX_AREA
    assert round(side / 0.01) == pytest.approx(side / 0.01)


def test_spice_sizes_follow_parameters():
    text = Cascode.default(decap=2.0, damping_resistance=10.0, damping_capacitance=0.5).spice()
    assert "XC1 bcb gnd cap_cmim w=36.46e-6 l=36.46e-6\n" in text
    assert "XR1 bcb damp gnd rppd w=20e-6 l=0.5e-6 b=0\n" in text
    assert "XC2 damp gnd cap_cmim w=18.2e-6 l=18.2e-6\n" in text
    assert " m=" not in text
