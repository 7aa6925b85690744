import math
import shutil

import numpy
import pytest

from lavwideband import device, ngspice, stability

CURRENT = 6.116
VCE = 1.2
CARD = ("is", "nf", "ea", "xis", "tnf", "rcx", "rci", "xrcx", "xrci")


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


@pytest.fixture(scope="module")
def alone(tmp_path_factory):
    need_ngspice()
    return device.ce_admittance(4, CURRENT, VCE, "tt", tmp_path_factory.mktemp("alone"))


@pytest.fixture(scope="module")
def card(alone, tmp_path_factory):
    """Model card values that the operating point does not keep, at the same bias."""
    point = alone.point
    corner = stability.corner("tt")
    values = {name: f"@xq:{device.MODEL}[{name}]" for name in CARD}
    deck = (f"* card\n{device.libraries(corner, corner.temperature)}Vb b 0 {point.base:.7g}\nVc c 0 {VCE:g}\n"
            f"XQ c b 0 0 {device.device(4)}\n.control\nop\n{device.echoes(values)}\n.endc\n.end\n")
    folder = tmp_path_factory.mktemp("card")
    return device.figures(device.run(deck, folder, "card.sp"), list(values), folder)


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    need_ngspice()
    return device.cell_admittance(CURRENT, "tt", tmp_path_factory.mktemp("cell"))


@pytest.fixture(scope="module")
def alone_in_cell(cell, tmp_path_factory):
    """The CE device alone at the cell's CE VCE."""
    return device.ce_admittance(4, CURRENT, cell.ce_vce, "tt", tmp_path_factory.mktemp("alone_in_cell"))


def device_kelvin(point):
    return point.temperature + point.rise + device.KELVIN


def degenerated(point, value):
    """value / (1 + gpi rb + (gm + gpi) re), the low-frequency division by the base and emitter resistances."""
    return value / (1 + point.gpi * point.rb + (point.gm + point.gpi) * point.re_t)


# operating point

def test_current_reached(alone, cell):
    assert abs(alone.point.ic / (CURRENT * 1e-3) - 1) <= device.CURRENT_GOAL
    assert abs(cell.ic / (CURRENT * 1e-3) - 1) <= device.CURRENT_GOAL
    assert 1 <= alone.point.runs <= device.CURRENT_RUNS


def test_current_out_of_reach_fails(tmp_path):
    need_ngspice()
    with pytest.raises(device.DeviceError):
        device.small_signal(4, 500.0, VCE, "tt", tmp_path)


def test_device_heats(alone):
    """rth 3.26 K/mW at Nx = 4 times about 7.3 mW."""
    point = alone.point
    assert point.rise == pytest.approx(3.26 * point.ic * 1e3 * VCE, rel=0.1, abs=0)


def test_intrinsic_base_conductance_by_hand(alone, card):
    """1/gx against rbi/qb, qb = itzf/ic with itzf from the card's is, nf, ea, xis and tnf at the device's
    temperature and the printed internal vbe. 2 % separates rbi at the device's temperature with xrb 0.9 (7 %)."""
    point = alone.point
    ratio = device_kelvin(point) / (point.tnom + device.KELVIN)
    thermal = 1.380662e-23 * device_kelvin(point) / 1.602189e-19
    saturation = card["is"] * (ratio ** card["xis"] * math.exp(-card["ea"] * (1 - ratio) / thermal)) ** (1 / card["nf"])
    emission = card["nf"] * (1 + (device_kelvin(point) - point.tnom - device.KELVIN) * card["tnf"])
    qb = saturation * math.exp(point.vbe / (emission * thermal)) / point.ic
    assert point.qb == pytest.approx(qb, rel=0.02, abs=0)
    assert 1 / point.gx == pytest.approx(point.rbi / qb, rel=0.02, abs=0)


def test_base_resistance_against_ac(alone):
    """Re(1/y11) at 100 GHz against the hybrid-pi of the operating point: rbx, then cbco and cbeo to ground, the rest
    of rb, then cbep to ground, and the intrinsic base (cbe with re and gm behind it, cbc to ground). 2.5 % apart at
    tt. 5 % still catches rb without rbx or rbi without qb."""
    point, frequency = alone.point, 100e9
    omega = 2 * math.pi * frequency

    def parallel(impedance, admittance):
        return 1 / (1 / impedance + admittance)

    intrinsic = 1 / (point.gpi + 1j * omega * (point.cbe + point.cbex))
    impedance = parallel(intrinsic + point.re_t * (1 + point.gm * intrinsic), 1j * omega * point.cbc)
    impedance = parallel(point.rb - point.rbx_t + impedance, 1j * omega * point.cbep)
    impedance = parallel(point.rbx_t + impedance, 1j * omega * (point.cbco + point.cbeo))
    assert (1 / alone.y.at("y11", frequency)).real == pytest.approx(impedance.real, rel=0.05, abs=0)


def test_small_signal_current_gain(alone):
    """gm/gpi against |h21| at 0.1 GHz, an eighth of the beta corner, where |h21| is under 1 % below its flat
    value."""
    point = alone.point
    assert point.gm / point.gpi == pytest.approx(alone.y.current_gain(0.1e9), rel=0.03, abs=0)


def test_printed_beta_is_the_dc_ratio(alone):
    point = alone.point
    assert point.beta == pytest.approx(point.ic / point.ib, rel=1e-3, abs=0)


@pytest.mark.xfail(strict=True, reason="gm/beta is 3.08e-4 S against gpi 4.05e-4 S at tt, 6.116 mA, 1.2 V, because "
                                       "the printed beta is ic/ib (508) and not the small-signal gain gm/gpi (386)")
def test_input_conductance_from_beta(alone):
    point = alone.point
    assert point.gpi == pytest.approx(point.gm / point.beta, rel=0.03, abs=0)


# device two-port

def test_effective_transconductance_by_hand(alone):
    """Re y21 at 1 GHz against gm/(1 + gpi rb + (gm + gpi) re_T), 0.02 % apart at tt. 0.5 % separates re at the
    ambient temperature (1.3 %); the internal gm is twice the figure."""
    point = alone.point
    assert alone.y.transconductance() == pytest.approx(degenerated(point, point.gm), rel=0.005, abs=0)
    assert point.gm > 2 * alone.y.transconductance()


def test_input_conductance_by_hand(alone):
    point = alone.point
    assert alone.y.input_conductance() == pytest.approx(degenerated(point, point.gpi), rel=0.03, abs=0)


def test_feedback_capacitance(alone):
    """Cmu of the operating point against -Im(y12)/w at 1 GHz, 0.5 % apart. Without cbep the sum is about half."""
    point = alone.point
    assert point.cmu == pytest.approx(alone.y.feedback_capacitance(), rel=0.03, abs=0)
    assert point.cbc + point.cbco < 0.7 * point.cmu


def test_input_capacitance_by_hand(alone, card):
    """Im(y11)/w at 1 GHz against Cpi less its overlap part divided by the emitter degeneration, plus the overlap and
    Cmu, plus the swing of the internal collector across cbc (rcx + rci) and cbep (rcx). 0.4 % apart at tt. 1 %
    catches cbep counted in Cpi (5 %) and Cpi without cbeo (1.1 %)."""
    point = alone.point
    gm = alone.y.transconductance()
    ratio = device_kelvin(point) / (point.tnom + device.KELVIN)
    extrinsic = card["rcx"] * ratio ** card["xrcx"]
    intrinsic = card["rci"] * ratio ** card["xrci"]
    expected = ((point.cpi - point.cbeo) / (1 + (point.gm + point.gpi) * point.re_t) + point.cbeo + point.cmu
                + (point.cbc + point.cbcx) * gm * (extrinsic + intrinsic) + point.cbep * gm * extrinsic)
    assert alone.y.input_capacitance() == pytest.approx(expected, rel=0.01, abs=0)


def test_ft_against_one_gigahertz(alone):
    """f |h21| at 20 GHz against Re y21 / (2 pi Cin) at 1 GHz, under 1 % apart at tt."""
    ft, slope = alone.y.ft()
    y = alone.y
    assert ft == pytest.approx(y.transconductance() / (2 * math.pi * y.input_capacitance()), rel=0.03, abs=0)
    assert -20 - device.FT_SLOPE <= slope <= -20 + device.FT_SLOPE


def test_ports_not_swapped(alone):
    """y21 carries the gain and y12 the small feedback, and both inputs load their ports capacitively."""
    y = alone.y
    assert y.transconductance() > 100 * abs(y.at("y12", device.LOW))
    assert y.input_capacitance() > 0 and y.output_capacitance(device.LOW) > 0


# cell

def test_cell_stitched_as_the_amplifier(cell):
    """Every cell-1 line of the amplifier's stitching is in the cell's netlist as written there."""
    netlist = device.cell_netlist(stability.cell_parts(), 0.9, 2.4, stability.corner("tt"), 27.0)
    amplifier = stability.Amplifier("tt").netlist(6.0).splitlines()
    names = ("Xcell1 ", "Lshared1 ", "Ldecap1 ", "Xdecap1 ", "Lbranch1 ", "Xdamping1 ")
    stitched = [line for line in amplifier if line.startswith(names)]
    assert len(stitched) == len(names)
    for line in stitched:
        assert line in netlist.splitlines()
    assert f"Rcb1 cbias1 s1 {stability.CB_FEED:g}" in netlist
    assert f"Vcb1 cbias1 0 {stability.CB_BIAS_RATIO * 3.3:.7g}" in netlist
    assert " m=" not in netlist


def test_cell_parts_at_four_are_the_amplifier_s():
    assert stability.cell_parts(nx=4) == stability.cell_parts()
    other = stability.cell_parts(nx=6)
    assert other.nx == 6 and "npn13G2 Nx=6 " in other.spice
    assert other.loops.shared > stability.cell_parts().loops.shared


def test_cell_collector_at_the_termination_drop(cell):
    assert cell.collector == pytest.approx(3.3 - 3 * CURRENT * 1e-3 * 50)
    assert 0.3 < cell.ce_vce < 1.6 and 0.3 < cell.cb_vce < 1.6


def test_cell_vce_by_hand(cell, alone):
    """The CE VCE is the CB base (its source less the base current in the feed) less the CB device's VBE, taken as
    the CE base voltage at the same current. The CB device runs hotter, so 20 mV."""
    cb_base = stability.CB_BIAS_RATIO * 3.3 - stability.CB_FEED * cell.cb_ic / alone.point.beta
    assert cell.ce_vce == pytest.approx(cb_base - cell.base, abs=0.02)
    assert cell.cb_vce == pytest.approx(cell.collector - cell.ce_vce, abs=1e-4)


def current_driven_output(cell, frequency, folder):
    """y22 of the cell from a second run: 1 A ac into the collector, which is fed its DC through 1 H, with the base
    held by its source."""
    corner = stability.corner("tt")
    netlist = device.cell_netlist(stability.cell_parts(), cell.base, cell.collector, corner, corner.temperature)
    feed = f"Vc1 c1 0 {cell.collector:.7g}"
    assert netlist.count(feed) == 1
    netlist = netlist.replace(feed, f"Vc1 feed 0 {cell.collector:.7g}\nLfeed feed c1 1\nIkick 0 c1 dc 0 ac 1")
    [(found, [voltage])] = ngspice.ac(netlist, ["v(c1)"], f"lin 1 {frequency:g} {frequency:g}",
                                      stability.prepared(folder), timeout=120, env=stability.ENV)
    assert found == pytest.approx(frequency)
    return 1 / voltage


@pytest.mark.parametrize("frequency", [device.LOW, device.HIGH])
def test_cell_output_against_current_drive(cell, frequency, tmp_path):
    """r' and C' against the collector driven by a current source. Both agree within 1e-8 at tt, though Re y22 is
    only 0.5 % of |y22| at 1 GHz."""
    admittance = current_driven_output(cell, frequency, tmp_path)
    omega = 2 * math.pi * frequency
    assert cell.y.output_resistance(frequency) == pytest.approx(1 / admittance.real, rel=0.01, abs=0)
    assert cell.y.output_capacitance(frequency) == pytest.approx(admittance.imag / omega, rel=0.01, abs=0)


def test_cell_against_the_device_alone(cell, alone_in_cell):
    """The cell passes the CE device's Re y21 on through the CB device (alpha near 1) and its Gin unchanged, and its
    Cin is the device's plus one more Cmu, because the CB emitter lets the CE collector swing about as far as the
    base. 0.1 %, 0.6 % and 0.3 % apart at tt."""
    y, alone = cell.y, alone_in_cell.y
    assert y.transconductance() == pytest.approx(alone.transconductance() * cell.cb_ic / cell.ic, rel=0.02, abs=0)
    assert y.input_conductance() == pytest.approx(alone.input_conductance(), rel=0.03, abs=0)
    expected = alone.input_capacitance() + alone.feedback_capacitance()
    assert y.input_capacitance() == pytest.approx(expected, rel=0.02, abs=0)


def test_ft_versus_vce_brackets_its_limit(tmp_path):
    need_ngspice()
    sweep = device.ft_versus_vce(CURRENT, "tt", tmp_path, vces=(0.3, 0.5, 1.2))
    assert sweep.ft[0] < 0.9 * sweep.ft[2] < sweep.ft[1]
    assert 0.3 < sweep.limit < 0.5
    assert sweep.temperature == 27.0


# pure parts

def test_iteration_lands_within_its_goal():
    """Collector current exp((base - 0.8)/0.03) mA, 0.5 mV of base per 0.1 % of current."""
    base, found, runs = device.base_voltage(lambda base, run: {"ic": 1e-3 * math.exp((base - 0.8) / 0.03)}, 6.116,
                                            "model")
    assert abs(found["ic"] / 6.116e-3 - 1) <= device.CURRENT_GOAL
    assert base == pytest.approx(0.8 + 0.03 * math.log(6.116), abs=1e-4)
    assert runs <= 6


@pytest.mark.parametrize("ceiling, reached", [(6.116 * (1 - 0.0011), False), (6.116 * (1 - 0.0009), True)])
def test_iteration_just_past_its_goal(ceiling, reached):
    """A current that levels off 0.11 % under the request is never reached, 0.09 % under it is."""
    def measure(base, run):
        return {"ic": 1e-3 * ceiling * (1 - math.exp(-math.exp((base - 0.8) / 0.03)))}

    if reached:
        assert device.base_voltage(measure, 6.116, "model")[1]["ic"] >= 6.116e-3 * (1 - device.CURRENT_GOAL)
    else:
        with pytest.raises(device.DeviceError, match="not within 0.1 % of 6.116 mA"):
            device.base_voltage(measure, 6.116, "model")


@pytest.mark.parametrize("current", [0.0, -1.0, math.nan, "6"])
def test_iteration_refuses_a_bad_request(current):
    with pytest.raises(device.DeviceError, match="positive"):
        device.base_voltage(lambda base, run: {"ic": 1e-3}, current, "model")


def test_iteration_without_current_fails():
    with pytest.raises(device.DeviceError, match="no collector current"):
        device.base_voltage(lambda base, run: {"ic": 0.0}, 6.116, "model")


GOOD = "ic = 0.00611594\ngm = 0.15631\n"


def test_figures_read():
    assert device.figures(GOOD, ["ic", "gm"], "canned") == {"ic": 0.00611594, "gm": 0.15631}


@pytest.mark.parametrize("output, message", [
    ("ic = 0.00611594\n", "printed no gm"),
    ("ic = 0.00611594\ngm = nan\n", "gm is nan"),
    ("ic = 0.00611594\ngm = inf\n", "gm is inf"),
    ("ic = 0.00611594\ngm = 0.1abc\n", "cannot read gm"),
    ("ic = 0.00611594\ngm = S\n", "cannot read gm"),
    ("ic = 0.00611594\ngm = 0.15 0.16\n", "printed no gm"),
    ("", "printed no ic gm"),
])
def test_figures_missing_or_garbled(output, message):
    with pytest.raises(device.DeviceError, match=message):
        device.figures(output, ["ic", "gm"], "canned")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(device.DeviceError, match="no corner 'nocorner'"):
        device.small_signal(4, CURRENT, VCE, "nocorner", tmp_path)


def synthetic(slope, frequencies=(10e9, 20e9, 40e9), ft=330e9):
    """A two-port whose |h21| falls at slope dB per decade through ft/20 GHz at 20 GHz."""
    frequency = numpy.array(frequencies)
    gain = ft / 20e9 * (frequency / 20e9) ** (slope / 20)
    ones = numpy.ones(len(frequency), complex)
    return device.TwoPort(frequency, ones, ones * 0, gain * ones, ones)


@pytest.mark.parametrize("slope, passes", [(-20.0, True), (-18.1, True), (-17.9, False), (-21.9, True),
                                           (-22.1, False)])
def test_ft_slope_just_past_its_limit(slope, passes):
    if passes:
        ft, found = synthetic(slope).ft()
        assert ft == pytest.approx(330e9) and found == pytest.approx(slope)
    else:
        with pytest.raises(device.DeviceError, match="dB per decade"):
            synthetic(slope).ft()


def test_frequency_off_the_sweep_fails():
    with pytest.raises(device.DeviceError, match="not a point of the sweep"):
        synthetic(-20.0, (10e9, 21e9, 40e9)).ft()


VCES = (0.3, 0.4, 0.5, 1.0, 1.2, 1.5)


@pytest.mark.parametrize("order", [1, -1])
def test_saturation_limit_in_either_order(order):
    """A fall of 20 % at 0.4 V from 100 at 1.2 V crosses 90 half way from 0.5 V (100) down to 0.4 V (80)."""
    ft = (10.0, 80.0, 100.0, 100.0, 100.0, 110.0)
    assert device.saturation_limit(VCES[::order], ft[::order]) == pytest.approx(0.45)


@pytest.mark.parametrize("lowest, found", [(89.9, 0.3), (90.1, None)])
def test_saturation_limit_just_past_the_drop(lowest, found):
    ft = (lowest, 95.0, 95.0, 100.0, 100.0, 100.0)
    if found is None:
        with pytest.raises(device.DeviceError, match="stays within 10 %"):
            device.saturation_limit(VCES, ft)
    else:
        assert device.saturation_limit(VCES, ft) == pytest.approx(0.3, abs=0.002)


def test_saturation_limit_takes_the_first_fall_below_the_reference():
    """fT dips under 90 at 1.0 V, recovers at 0.5 V and falls again at 0.3 V; the limit is the dip."""
    ft = (50.0, 95.0, 95.0, 80.0, 100.0, 100.0)
    assert device.saturation_limit(VCES, ft) == pytest.approx(1.0 + 0.2 * (90 - 80) / (100 - 80))


@pytest.mark.parametrize("vce, ft", [((0.3, 0.5, 1.0), (10.0, 50.0, 100.0)), (VCES, (1.0,) * 5)])
def test_saturation_limit_without_reference_fails(vce, ft):
    with pytest.raises(device.DeviceError, match="must pair"):
        device.saturation_limit(vce, ft)
