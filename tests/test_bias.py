import math
import shutil
from pathlib import Path

import pytest

from conftest import ROOT
from lavwideband import bias, ngspice
from lavwideband.kit import kit_root
from lavwideband.library import instances

CASES = ROOT / "tests" / "cases" / "bias"


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


# worst deviation

@pytest.mark.parametrize("first, second", [(("a", 6.9), ("b", 5.4)), (("b", 5.4), ("a", 6.9))])
def test_worst_picks_the_larger_magnitude_either_order(first, second):
    """+15 % and -10 % around 6 mA: the positive one is the worst whichever comes first."""
    key, percent = bias.worst(dict([first, second]), 6.0)
    assert key == "a" and percent == pytest.approx(15.0)


@pytest.mark.parametrize("first, second", [(("a", 6.6), ("b", 5.1)), (("b", 5.1), ("a", 6.6))])
def test_worst_keeps_the_sign(first, second):
    key, percent = bias.worst(dict([first, second]), 6.0)
    assert key == "b" and percent == pytest.approx(-15.0)


@pytest.mark.parametrize("current, out", [(6.9006, True), (6.8994, False), (5.0994, True), (5.1006, False)])
def test_window_edges(current, out):
    """0.01 % past +15 % or -15 % of 6 mA is out, 0.01 % inside is in."""
    assert bias.outside({"point": current}, 6.0) == (["point"] if out else [])


@pytest.mark.parametrize("currents, typical", [
    ({}, 6.0),
    ({"a": None}, 6.0),
    ({"a": "6.1x"}, 6.0),
    ({"a": math.nan}, 6.0),
    ({"a": -6.0}, 6.0),
    ({"a": 0.0}, 6.0),
    ({"a": 6.0}, 0.0),
    ({"a": 6.0}, "garbled"),
    ({"a": 6.0}, math.inf),
])
def test_missing_or_garbled_fails(currents, typical):
    with pytest.raises(bias.BiasError):
        bias.worst(currents, typical)
    with pytest.raises(bias.BiasError):
        bias.outside(currents, typical)


# bench output

def test_figures_read():
    output = (CASES / "figures_complete.txt").read_text()
    found = bias.figures(output, "case")
    assert found["cell_current_ma"] == pytest.approx(6.11691) and found["supply_v"] == 3.3


@pytest.mark.parametrize("case", ["figures_missing.txt", "figures_garbled.txt", "figures_nan.txt", "figures_empty.txt"])
def test_figures_incomplete_fail(case):
    with pytest.raises(bias.BiasError):
        bias.figures((CASES / case).read_text(), case)


def test_sweep_stopped_short_fails():
    """A stepped sweep that ngspice left at 1.55 V must not pass for 3.3 V."""
    output = (CASES / "figures_complete.txt").read_text().replace("supply_v = 3.3", "supply_v = 1.55")
    with pytest.raises(bias.BiasError, match="ended at 1.55 V"):
        bias.figures(output, "case", 3.3)
    assert bias.figures(output, "case", 1.55)["supply_v"] == 1.55


def test_startup_waveform_read():
    times, currents, supplies = bias.read_startup(CASES / "startup_complete.txt")
    assert len(times) == 5 and currents[-1] == pytest.approx(6.1) and supplies[-1] == 3.3


@pytest.mark.parametrize("case", ["startup_truncated.txt", "startup_garbled.txt", "startup_one_row.txt",
                                  "startup_absent.txt"])
def test_startup_waveform_bad_fails(case):
    with pytest.raises(bias.BiasError):
        bias.read_startup(CASES / case)


def test_settling_by_hand():
    """Inside 1 % of 6 mA from 30 ns on, with the ramp ending at 10 ns: 20 ns."""
    times = [0.0, 10e-9, 20e-9, 30e-9, 40e-9, 50e-9]
    currents = [0.0, 3.0, 6.2, 6.05, 5.99, 6.0]
    assert bias.settling(times, currents, 6.0, 10e-9) == pytest.approx(20e-9)


def test_settling_left_band_again():
    """A current that leaves the band after entering it settles only from its last entry."""
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    currents = [6.0, 6.0, 6.5, 6.0, 6.0]
    assert bias.settling(times, currents, 6.0, 0.0) == pytest.approx(3.0)


def test_never_settled():
    assert bias.settling([0.0, 1.0, 2.0], [0.0, 3.0, 5.0], 6.0, 0.0) is None


def test_settling_needs_a_final_current():
    with pytest.raises(bias.BiasError):
        bias.settling([0.0, 1.0], [6.0, 6.0], 0.0, 0.0)


# locked corners

def test_locked_corners():
    assert bias.locked_corners() == {"tt": ("typ", 27.0, 3.3), "slow": ("wcs", 85.0, 3.0), "fast": ("bcs", -40.0, 3.6)}


def test_unknown_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "odd"\nprocess = "ss"\nvdd = 3.0\ntemp = 85\nhbt = "bcs"\nres = "bcs"\n')
    with pytest.raises(bias.BiasError):
        bias.locked_corners(limits)


# simulations

@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    """The op bench at every temperature and process case at 3.3 V and at every locked corner and supply."""
    need_ngspice()
    points = list(dict.fromkeys(bias.temperature_points() + bias.supply_points()))
    return bias.run_all(points, tmp_path_factory.mktemp("bias"))


def test_sweep_within_window(sweep):
    """Every process case from -40 C to 85 C at 3.3 V holds the cell current within 15 % of typ, 27 C, 3.3 V."""
    typical = sweep[bias.TYPICAL]["cell_current_ma"]
    at = {key: value["cell_current_ma"] for key, value in sweep.items() if key[2] == bias.TYPICAL[2]}
    assert len(at) == len(bias.PROCESSES) * len(bias.TEMPERATURES)
    assert bias.outside(at, typical) == []


def test_cells_equal(sweep):
    """The three cells share one base line, so the bench reads the first; the typical current is the one designed."""
    assert sweep[bias.TYPICAL]["cell_current_ma"] == pytest.approx(6.117, rel=0.01)


def reference_only_deck(process, temperature):
    reference = instances()["bias_reference"]
    return (f"ptat core\n{process.libraries()}.temp {temperature:g}\n{reference.spice()}\n"
            "Vcc vcc 0 3.3\nXref vcc vbe 0 bias_reference\nRload vbe 0 2k\n"
            ".control\nop\nprint @q.xref.xq2.qnpn13g2[ic] @q.xref.xq2.qnpn13g2[ib] v(xref.e2)\n.endc\n.end\n")


def printed(output, vector):
    for line in output.splitlines():
        if line.lower().startswith(vector.lower() + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"ngspice printed no {vector}")


def test_ptat_current_by_hand(tmp_path):
    """The current through R1, Q2's emitter, against n VT ln 8 over R1 less the emitter resistances' difference:
    50.9 uA for 1100 ohm at typ and 27 C.

    Q2's weak avalanche at 1.6 V across its collector junction, self-heating and the mirror halves' drain voltages
    move the core by a few percent, so 5 % is allowed; a lost ln 8, a halved R1 or the wrong branch is far outside.
    """
    need_ngspice()
    folder = bias.prepared(tmp_path)
    output = ngspice.run(reference_only_deck(bias.PROCESSES["typ"], 27.0), folder, timeout=120, env={"PDK": "ihp-sg13g2"})
    reference = instances()["bias_reference"]
    emitter = printed(output, "@q.xref.xq2.qnpn13g2[ic]") + printed(output, "@q.xref.xq2.qnpn13g2[ib]")
    assert emitter * 1e3 == pytest.approx(reference.ptat_current(27.0), rel=0.05)
    assert printed(output, "v(xref.e2)") / emitter == pytest.approx(reference.ptat_resistance, rel=0.005)


def test_stepped_supply_equals_plain_op(tmp_path):
    """The bench steps the supply up from 0 V; at typ, 27 C and 3.3 V a plain op converges and must agree."""
    need_ngspice()
    process = bias.PROCESSES["typ"]
    stepped = bias.operating_point(process, 27.0, 3.3, tmp_path)
    deck = bias.operating_deck(process, 27.0, 3.3).split(".control", 1)[0]
    deck += ".control\nop\nprint @q.xdut1.xq1.qnpn13g2[ic] i(Vref)\n.endc\n.end\n"
    output = ngspice.run(deck, bias.prepared(tmp_path / "plain"), timeout=120, env={"PDK": "ihp-sg13g2"})
    assert stepped["cell_current_ma"] == pytest.approx(printed(output, "@q.xdut1.xq1.qnpn13g2[ic]") * 1e3, rel=1e-3)
    assert stepped["reference_ma"] == pytest.approx(printed(output, "i(vref)") * 1e3, rel=1e-3)


@pytest.fixture(scope="module")
def ramps(sweep, tmp_path_factory):
    """Every start-up point of the bench, each from 0 V in 1 ns and in 1 us."""
    points = bias.startup_points()
    folder = tmp_path_factory.mktemp("startup")
    settled = dict(sweep) | bias.run_all([point for point in points if point not in sweep], folder)
    return bias.startups(points, settled, folder)


def test_starts_up(ramps):
    """At every start-up point the cell current reaches its operating point within 1 % and stays there."""
    assert len(ramps) == len(bias.startup_points()) * len(bias.RAMPS)
    assert [key for key, (settle, _, _) in ramps.items() if settle is None] == []


def start_up_path(process, temperature, supply, folder, holds=""):
    """The reference alone into a 2 kohm load, optionally with core nodes held by bench sources."""
    reference = instances()["bias_reference"]
    deck = (f"start-up path\n{process.libraries()}.temp {temperature:g}\n{reference.spice()}\nVcc vcc 0 {supply:g}\n"
            f"Xref vcc vbe 0 bias_reference\nRload vbe 0 2k\n{holds}"
            ".control\nop\nprint v(xref.s) v(xref.vb)\n.endc\n.end\n")
    output = ngspice.run(deck, bias.prepared(folder), timeout=120, env={"PDK": "ihp-sg13g2"})
    return printed(output, "v(xref.s)"), printed(output, "v(xref.vb)")


def test_startup_injects_when_core_is_off(tmp_path):
    """With both mirrors' gates held at vcc and the follower's base at 0 V, only the injector can lift the base line.

    The ramps alone cannot show this, because in the kit's models the off-state leakage of M1, amplified by Q3, lifts
    the base line and starts the core without the injector.
    """
    need_ngspice()
    holds = "Vhold_g vcc xref.g 0\nVhold_h vcc xref.h 0\nVhold_a xref.a 0 0\n"
    gate, base = start_up_path(bias.PROCESSES["typ"], 27.0, 3.3, tmp_path, holds)
    assert gate < 0.5 and base > 0.5


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_startup_released_in_operation(tmp_path, corner):
    """Running, the injector's gate sits within 0.1 V of vcc, so the injector is off."""
    need_ngspice()
    name, temperature, supply = bias.locked_corners()[corner]
    gate, _ = start_up_path(bias.PROCESSES[name], temperature, supply, tmp_path)
    assert gate > supply - 0.1
