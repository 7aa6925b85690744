import dataclasses
import importlib.util
import math
import shutil

import pytest

from conftest import ROOT
from lavwideband import bias, headroom, linemodel, ngspice, rppd, sizing, stability
from lavwideband.library import instances
from lavwideband.primitives.base import ParameterError

spec = importlib.util.spec_from_file_location("headroom_script", ROOT / "scripts" / "headroom.py")
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)

EDGES = (5.2, 7.03)
POINTS = headroom.points(EDGES)
LIMIT = (1.5, 3.6)
LIBRARY = headroom.Divider.default(name="divider_study")


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def at(case, corner, temperature, supply):
    [point] = [point for point in POINTS if (point.case, point.corner, point.temperature, point.supply)
               == (case, corner, temperature, supply)]
    return point


def plain_figures(supply=3.3):
    found = {"supply_ma": 22.0, "divider_ma": 1.4}
    for cell in headroom.CELLS:
        found.update({f"ic{cell}": 6.116, f"ce_vce{cell}": 1.2, f"cb_vce{cell}": 1.2, f"cb_base{cell}": 2.1,
                      f"cb_ib{cell}": 12.0})
    return found


def made_runs(changes=(), reverse=False):
    """Every point with each VCE at 1.2 V, changed where asked: ((point, figure), value) pairs."""
    points = list(reversed(POINTS)) if reverse else POINTS
    runs = {point: plain_figures() for point in points}
    for (point, name), value in changes:
        runs[point][name] = value
    return runs


def summarize(runs, made=LIBRARY):
    return headroom.summarize(made, runs, POINTS, LIMIT, 3.3)


# points and limits

def test_points():
    assert len(POINTS) == len(set(POINTS)) == 39
    reference = [point for point in POINTS if point.current is None]
    assert {(point.corner, point.temperature, point.supply) for point in reference} == {
        (corner, temperature, supply) for corner in ("tt", "slow", "fast") for temperature in (-40.0, 27.0, 85.0)
        for supply in (3.0, 3.3, 3.6)}
    held = [(point.case, point.corner, point.temperature, point.supply, point.current) for point in POINTS
            if point.current is not None]
    assert held == [("low edge", corner, temperature, 3.6, 5.2) for corner in ("tt", "slow", "fast")
                    for temperature in (-40.0, 85.0)] + [("high edge", corner, temperature, 3.0, 7.03)
                                                          for corner in ("tt", "slow", "fast")
                                                          for temperature in (-40.0, 85.0)]
    amplifier = at("low edge", "fast", -40.0, 3.6).amplifier(LIBRARY)
    assert amplifier.reference_cell is None and amplifier.conditions().supply == 3.6
    assert at("reference", "slow", 85.0, 3.0).amplifier(LIBRARY).reference_cell == "bias_reference"


def test_window_is_the_signoff_row():
    """15 % either side of 6.116 mA, rounded inwards to 10 uA: 5.1986 mA up to 5.20, 7.0334 mA down to 7.03."""
    low, high = headroom.window()
    assert (low, high) == EDGES
    assert low == math.ceil(headroom.TYPICAL * 0.85 * 100) / 100
    assert high == math.floor(headroom.TYPICAL * 1.15 * 100) / 100


def test_limits_of_the_lock():
    assert headroom.vce_limit() == (1.5, 3.6)
    assert headroom.power_limit() == (80.0, 3.3)


@pytest.mark.parametrize("text", [
    None,
    "",
    "kind = 'analog'\n",
    "[[spec]]\nname = 'power'\nmax = 80\nat = {vdd = 3.3}\n",
    "[[spec]]\nname = 'vce_limit'\nmax = 1.5\n",
    "[[spec]]\nname = 'vce_limit'\nmax = '1.5 V'\nat = {vdd = 3.6}\n",
    "[[spec]]\nname = 'vce_limit'\nmax = nan\nat = {vdd = 3.6}\n",
    "[[spec]]\nname = 'vce_limit'\nmax = 1.5\nat = {vdd = 3.6}\n[[spec]]\nname = 'vce_limit'\nmax = 1.6\nat = {vdd = 3.6}\n",
    "[[spec]\nname = 'vce_limit'\n",
])
def test_limit_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(headroom.HeadroomError):
        headroom.vce_limit(path)


# dividers

def test_divider_of_ratio_and_total():
    """0.646 of 2800 ohm: 1808.8 ohm below, 991.2 ohm above; the library's 2 mA per 2800 ohm scales to 4 mA at
    1400 ohm, held to the range's 3 mA, and to 1 mA at 5600 ohm."""
    made = headroom.divider(0.646, 2800.0)
    assert (made.top_resistance, made.bottom_resistance, made.current) == (991.2, 1808.8, 2.0)
    assert headroom.divider_ratio(made) == pytest.approx(0.646)
    assert headroom.divider(0.646, 1400.0).current == 3.0
    assert headroom.divider(0.646, 5600.0).current == 1.0
    assert headroom.divider(0.6, 2000.0).current == 2.8


@pytest.mark.parametrize("ratio, total, current", [(0.6, 400.0, None), (0.96, 2800.0, None), (0.6, 20000.0, None),
                                                   (0.6, 2800.0, 3.1)])
def test_divider_outside_its_range_refused(ratio, total, current):
    with pytest.raises(ParameterError, match="outside its range"):
        headroom.divider(ratio, total, current)


# summary

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_largest_either_order(reverse, swap):
    """1.47 V on cell 1's CB at the low edge and 1.46 V on cell 3's CE with the reference, either way round and in
    either order of the runs. 1.55 V at 3.3 V and 3.0 V lies off the limit's supply."""
    first = (at("low edge", "fast", -40.0, 3.6), "cb_vce1")
    second = (at("reference", "tt", 85.0, 3.6), "ce_vce3")
    high, low = (1.46, 1.47) if swap else (1.47, 1.46)
    changes = [(first, high), (second, low), ((at("reference", "fast", 85.0, 3.3), "cb_vce2"), 1.55),
               ((at("high edge", "slow", 85.0, 3.0), "ce_vce1"), 1.55)]
    found = summarize(made_runs(changes, reverse)).largest
    assert found.value == 1.47
    if swap:
        assert found.where() == "reference, tt, 85 C, cell 3 CE"
    else:
        assert found.where() == "low edge, fast, -40 C, cell 1 CB"


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_lowest_ce_either_order(reverse, swap):
    """0.95 V on cell 3's CE at the high edge and 0.97 V on cell 1's CE with the reference, at 3.0 V and 85 C. A lower
    CB VCE there, and a lower CE VCE at 27 C or at 3.3 V, take no part."""
    first = (at("high edge", "slow", 85.0, 3.0), "ce_vce3")
    second = (at("reference", "fast", 85.0, 3.0), "ce_vce1")
    low, high = (0.97, 0.95) if swap else (0.95, 0.97)
    changes = [(first, low), (second, high), ((at("reference", "slow", 85.0, 3.0), "cb_vce2"), 0.5),
               ((at("reference", "slow", 27.0, 3.0), "ce_vce2"), 0.5),
               ((at("reference", "slow", 85.0, 3.3), "ce_vce2"), 0.5)]
    found = summarize(made_runs(changes, reverse)).lowest
    assert found.value == 0.95
    if swap:
        assert found.where() == "reference, fast, 85 C, cell 1 CE"
    else:
        assert found.where() == "high edge, slow, 85 C, cell 3 CE"


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_vce_go_to_the_first_place(reverse):
    """1.47 V on both devices of cell 2 at the low edge and on cell 1's CB at the fast corner's reference run: the
    reference run comes first in points(), and there CE comes before CB."""
    low_edge, reference = at("low edge", "tt", -40.0, 3.6), at("reference", "fast", 85.0, 3.6)
    changes = [((low_edge, "cb_vce2"), 1.47), ((low_edge, "ce_vce2"), 1.47), ((reference, "cb_vce1"), 1.47),
               ((reference, "ce_vce3"), 1.47)]
    assert summarize(made_runs(changes, reverse)).largest.where() == "reference, fast, 85 C, cell 1 CB"
    changes = changes[:2]
    assert summarize(made_runs(changes, reverse)).largest.where() == "low edge, tt, -40 C, cell 2 CE"


@pytest.mark.parametrize("vce, eligible", [(1.5001, False), (1.4999, True)])
def test_limit_edges(vce, eligible):
    summary = summarize(made_runs([((at("low edge", "slow", 85.0, 3.6), "cb_vce2"), vce)]))
    assert summary.vce_margin() == pytest.approx(1.5 - vce)
    assert summary.eligible(0.6) == eligible


@pytest.mark.parametrize("vce, floor, eligible", [(0.5999, 0.6, False), (0.6001, 0.6, True), (0.6501, 0.65, True),
                                                  (0.6499, 0.65, False)])
def test_floor_edges(vce, floor, eligible):
    summary = summarize(made_runs([((at("high edge", "tt", 85.0, 3.0), "ce_vce1"), vce)]))
    assert summary.floor_margin(floor) == pytest.approx(vce - floor)
    assert summary.eligible(floor) == eligible


@pytest.mark.parametrize("reverse", [False, True])
def test_current_range_with_the_reference(reverse):
    """5.3 mA and 7.3 mA with the reference are -13.3 % and +19.4 % of 6.116 mA; the held runs' 4 mA and 8 mA take no
    part."""
    changes = [((at("reference", "slow", 85.0, 3.0), "ic2"), 5.3), ((at("reference", "fast", 85.0, 3.6), "ic1"), 7.3),
               ((at("low edge", "tt", 85.0, 3.6), "ic1"), 4.0), ((at("high edge", "tt", 85.0, 3.0), "ic3"), 8.0)]
    summary = summarize(made_runs(changes, reverse))
    assert summary.current_range == (5.3, 7.3)
    assert summary.spread() == pytest.approx((-13.34, 19.36), abs=0.01)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_divider_current_and_power_either_order(reverse, swap):
    """The divider's largest current at 3.6 V, and the largest supply current with the reference at 3.3 V times
    3.3 V. Larger values at other supplies, or held, take no part."""
    first, second = at("reference", "fast", -40.0, 3.6), at("low edge", "fast", -40.0, 3.6)
    hot, cold = at("reference", "fast", 85.0, 3.3), at("reference", "tt", -40.0, 3.3)
    more, less = (1.44, 1.45) if swap else (1.45, 1.44)
    changes = [((first, "divider_ma"), more), ((second, "divider_ma"), less),
               ((at("reference", "fast", -40.0, 3.3), "divider_ma"), 1.6),
               ((hot, "supply_ma"), 24.0 if swap else 24.1), ((cold, "supply_ma"), 24.1 if swap else 24.0),
               ((at("reference", "fast", 85.0, 3.6), "supply_ma"), 26.0),
               ((at("high edge", "fast", 85.0, 3.0), "supply_ma"), 30.0)]
    summary = summarize(made_runs(changes, reverse))
    assert summary.divider_current == 1.45
    assert summary.power == (cold if swap else hot)
    assert summary.power_mw == pytest.approx(24.1 * 3.3)


@pytest.mark.parametrize("fault", ["missing run", "extra run", "no cb_vce2", "nan", "string", "none", "not a dict"])
def test_bad_runs_fail(fault):
    runs = made_runs()
    point = at("reference", "slow", 27.0, 3.3)
    if fault == "missing run":
        del runs[point]
    elif fault == "extra run":
        runs[headroom.Point("reference", "tt", 0.0, 3.3)] = plain_figures()
    elif fault == "no cb_vce2":
        del runs[point]["cb_vce2"]
    elif fault == "nan":
        runs[point]["ce_vce1"] = math.nan
    elif fault == "string":
        runs[point]["ic3"] = "6.1x"
    elif fault == "none":
        runs[point]["divider_ma"] = None
    else:
        runs[point] = [1.2, 1.2]
    with pytest.raises(headroom.HeadroomError):
        summarize(runs)


# choice

def made_summary(ratio, total, largest, lowest, through=0.0, current=None):
    """A summary whose divider carries through mA, or 70 % of its rating if through is 0."""
    made = headroom.divider(ratio, total, current)
    through = through or 0.7 * made.current
    point = POINTS[0]
    return headroom.Summary(made, headroom.Place(largest, point, 1, "CB"), headroom.Place(lowest, point, 1, "CE"),
                            (5.5, 7.0), through, 1.5, point, 75.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_larger_smaller_margin_either_order(reverse):
    """Smaller margins of 10 mV (the limit's, with 40 mV to the floor), 6 mV and 3 mV: the first wins."""
    summaries = [made_summary(0.640, 2800.0, 1.490, 0.640), made_summary(0.645, 2800.0, 1.494, 0.900),
                 made_summary(0.650, 2800.0, 1.497, 1.000)]
    if reverse:
        summaries.reverse()
    assert headroom.choose(summaries, 0.6).divider.bottom_resistance == 1792.0


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_floor_bound_either_order(reverse):
    """15 mV to the limit with 4 mV to the floor, against 6 mV to the limit with 300 mV to the floor: the second."""
    summaries = [made_summary(0.640, 2800.0, 1.485, 0.604), made_summary(0.645, 2800.0, 1.494, 0.900)]
    if reverse:
        summaries.reverse()
    assert headroom.divider_ratio(headroom.choose(summaries, 0.6).divider) == pytest.approx(0.645)


def test_floor_is_a_parameter():
    """With a floor of 0.6 V the first keeps 20 mV either way; at 0.65 V it falls out."""
    summaries = [made_summary(0.640, 2800.0, 1.480, 0.620), made_summary(0.645, 2800.0, 1.490, 0.900)]
    assert headroom.divider_ratio(headroom.choose(summaries, 0.6).divider) == pytest.approx(0.640)
    assert headroom.divider_ratio(headroom.choose(summaries, 0.65).divider) == pytest.approx(0.645)


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_goes_to_the_larger_total(reverse):
    summaries = [made_summary(0.645, 1400.0, 1.495, 0.9), made_summary(0.645, 5600.0, 1.495, 0.9),
                 made_summary(0.645, 2800.0, 1.495, 0.9)]
    if reverse:
        summaries.reverse()
    assert headroom.total_resistance(headroom.choose(summaries, 0.6).divider) == 5600.0


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_at_one_total_goes_to_the_larger_ratio(reverse):
    summaries = [made_summary(0.645, 2800.0, 1.495, 0.9), made_summary(0.646, 2800.0, 1.495, 0.9)]
    if reverse:
        summaries.reverse()
    assert headroom.divider_ratio(headroom.choose(summaries, 0.6).divider) == pytest.approx(0.646)


def test_over_its_rating_not_chosen():
    """1.9 mA through a 2 mA divider is fine; 2.01 mA through another with more margin is not."""
    summaries = [made_summary(0.640, 2800.0, 1.495, 0.9, 1.9), made_summary(0.645, 2800.0, 1.480, 0.9, 2.01)]
    assert headroom.divider_ratio(headroom.choose(summaries, 0.6).divider) == pytest.approx(0.640)
    with pytest.raises(headroom.HeadroomError, match="no divider"):
        headroom.choose(summaries[1:], 0.6)


@pytest.mark.parametrize("summaries", [
    [],
    [made_summary(0.640, 2800.0, 1.5001, 0.9), made_summary(0.645, 2800.0, 1.48, 0.5999)],
])
def test_none_eligible_raises(summaries):
    with pytest.raises(headroom.HeadroomError, match="no divider"):
        headroom.choose(summaries, 0.6)


@pytest.mark.parametrize("fault", ["nan largest", "nan lowest", "none current", "not a summary", "twice", "floor"])
def test_choose_refuses_bad_input(fault):
    good = made_summary(0.645, 2800.0, 1.49, 0.9)
    floor = 0.6
    if fault == "nan largest":
        bad = made_summary(0.640, 2800.0, math.nan, 0.9)
    elif fault == "nan lowest":
        bad = made_summary(0.640, 2800.0, 1.49, math.nan)
    elif fault == "none current":
        bad = dataclasses.replace(made_summary(0.640, 2800.0, 1.49, 0.9), divider_current=None)
    elif fault == "not a summary":
        bad = {"ratio": 0.64}
    elif fault == "twice":
        bad = made_summary(0.645, 2800.0, 1.48, 0.9)
    else:
        bad, floor = made_summary(0.640, 2800.0, 1.49, 0.9), math.nan
    with pytest.raises(headroom.HeadroomError):
        headroom.choose([good, bad], floor)


# decks

def test_operating_deck_measures_the_divider():
    amplifier = at("reference", "tt", 27.0, 3.3).amplifier(LIBRARY)
    deck, names = headroom.operating_deck(amplifier, 1.0)
    assert "\nVdivider vcc divider_top 0\nXdivider divider_top cbias 0 0 divider_study\n" in deck
    assert "Xdivider vcc cbias" not in deck
    assert "\nlet cb_ib2 = @q.xcell2.xq2.qnpn13g2[ib] * 1e6\n" in deck
    assert "\nlet divider_ma = i(Vdivider) * 1000\n" in deck
    assert set(headroom.FIGURES) <= set(names)


def test_operating_deck_needs_a_divider():
    with pytest.raises(headroom.HeadroomError, match="no divider"):
        headroom.operating_deck(stability.Amplifier("tt"), 6.116)


def test_stepped_deck():
    deck, _ = headroom.operating_deck(at("reference", "fast", -40.0, 3.6).amplifier(LIBRARY), 1.0)
    stepped, names = headroom.stepped(deck)
    assert "\ndc Vcc 0 3.6 0.01\n" in stepped and "\nop\n" not in stepped
    assert "@q.xcell3.xq1.qnpn13g2[ic]" in stepped.split(".control")[0].splitlines()[-1]
    assert "\nlet cb_vce2 = cb_vce2[last]\n" in stepped
    assert names[:2] == ["ic1", "ce_vce1"]


def output(found):
    return "ngspice output\n" + "".join(f"{name} = {value}\n" for name, value in found.items())


def test_output_without_a_figure_fails(tmp_path, monkeypatch):
    """An op whose output lacks cb_vce2 is repeated stepped; when that lacks it too, the run fails."""
    found = dict(plain_figures(), vbe_v=0.9, cb_bias_v=2.1, supply_v=3.3)
    del found["cb_vce2"]
    monkeypatch.setattr(headroom.ngspice, "run", lambda *args, **kwargs: output(found))
    with pytest.raises(headroom.HeadroomError, match="cb_vce2"):
        headroom.simulate(at("reference", "tt", 27.0, 3.3).amplifier(LIBRARY), 1.0, tmp_path)


@pytest.mark.parametrize("reached, passes", [(3.3, True), (3.29, False)])
def test_stepped_supply_must_arrive(tmp_path, monkeypatch, reached, passes):
    found = dict(plain_figures(), vbe_v=0.9, cb_bias_v=2.1, supply_v=reached)
    calls = []

    def run(deck, folder, timeout, name, env):
        calls.append(name)
        if name == "op.sp":
            raise ngspice.NgspiceError("ngspice reported 'doAnalyses: iteration limit reached'")
        return output(found)

    monkeypatch.setattr(headroom.ngspice, "run", run)
    amplifier = at("reference", "tt", 27.0, 3.3).amplifier(LIBRARY)
    if passes:
        assert headroom.simulate(amplifier, 1.0, tmp_path)["stepped"] == 1.0
    else:
        with pytest.raises(headroom.HeadroomError, match="short of 3.3 V"):
            headroom.simulate(amplifier, 1.0, tmp_path)
    assert calls == ["op.sp", "stepped.sp"]


# against ngspice

def test_stepped_equals_plain_op(tmp_path):
    """The stepped supply reaches the plain op's point at tt, 27 C and 3.6 V within ngspice's own tolerance. The run
    gave currents 0.02 % lower and the CB VCE 0.2 mV higher; the fast corner at -40 C and 85 C differs by 0.04 % and
    0.36 mV."""
    need_ngspice()
    amplifier = at("reference", "tt", 27.0, 3.6).amplifier(LIBRARY)
    deck, names = headroom.operating_deck(amplifier, 1.0)
    folder = stability.prepared(tmp_path / "stepped")
    plain = headroom.simulate(amplifier, 1.0, tmp_path / "plain")
    assert "stepped" not in plain
    deck, names = headroom.stepped(deck)
    found = stability.figures(ngspice.run(deck, folder, name="stepped.sp", env=stability.ENV), names + ["supply_v"],
                              folder)
    assert found["supply_v"] == pytest.approx(3.6, abs=1e-6)
    for name in headroom.FIGURES:
        if name.startswith(("ce_vce", "cb_vce", "cb_base")):
            assert found[name] == pytest.approx(plain[name], abs=1e-3), name
        else:
            assert found[name] == pytest.approx(plain[name], rel=1e-3), name


def test_held_equals_stability_bias(tmp_path):
    """The held current is set as stability.bias sets it: 6.116 mA at tt, 27 C and 3.3 V with the library's divider
    gives the same reference and figures."""
    need_ngspice()
    amplifier = stability.Amplifier("tt", divider=LIBRARY, temperature=27.0, supply=3.3)
    found = headroom.held(amplifier, 6.116, tmp_path / "held")
    result = stability.bias(amplifier, 6.116, tmp_path / "bias")
    assert found["reference_ma"] == pytest.approx(result.reference, rel=1e-9)
    for cell, current in enumerate(result.collectors, 1):
        assert found[f"ic{cell}"] == pytest.approx(current, rel=1e-5)
        assert abs(found[f"ic{cell}"] / 6.116 - 1) <= stability.BIAS_GOAL / 100
    for name, values in (("ce_vce", result.ce_vce), ("cb_vce", result.cb_vce), ("cb_base", result.cb_base)):
        assert [found[f"{name}{cell}"] for cell in headroom.CELLS] == pytest.approx(values, rel=1e-5)
    assert found["supply_ma"] == pytest.approx(result.supply_current, rel=1e-5)


def test_operating_point_by_hand(tmp_path):
    """At tt, 27 C and 3.6 V with bias_reference and the library's divider (1000 ohm over 1800 ohm):

    - CB base: 3.6 V times the drawn rppd ratio 1799.73 / 2799.67, less the three CB base currents (13.0 uA each)
      through the divider's 642.9 ohm Thevenin resistance, 25 mV. The run gave 2.28914 V against 2.28915 V.
    - divider: the supply less the CB base over the top's 999.94 ohm.
    - collector of cell 1: the supply less the three CB collector currents through termination_out's 50.00 ohm and
      the output line's first 150 um (0.206 ohm), less cell 1's current through its 120 um peaking line (0.44 ohm),
      0.968 V in all.
    - CE VCE: the CB base less one VBE, taken from vbe (the same device and current); 1.3894 V against 1.3896 V,
      while the CB VCE is 1.243 V.

    The load term carries 25 mV and the drop 967 mV, so a factor of 2 or a sign in either lies far outside."""
    need_ngspice()
    amplifier = at("reference", "tt", 27.0, 3.6).amplifier(LIBRARY)
    deck, names = headroom.operating_deck(amplifier, 1.0)
    folder = stability.prepared(tmp_path / "run")
    found = stability.figures(ngspice.run(deck, folder, name="op.sp", env=stability.ENV), names, folder)

    (top_width, top_length), (bottom_width, bottom_length) = LIBRARY.sizes()
    top, bottom = rppd.resistance(top_width, top_length), rppd.resistance(bottom_width, bottom_length)
    base_currents = sum(found[f"cb_ib{cell}"] for cell in headroom.CELLS) * 1e-6
    thevenin = top * bottom / (top + bottom)
    assert base_currents * thevenin == pytest.approx(0.025, abs=0.002)
    for cell in headroom.CELLS:
        assert found[f"cb_base{cell}"] == pytest.approx(3.6 * bottom / (top + bottom) - base_currents * thevenin,
                                                        abs=0.5e-3)
    assert found["divider_ma"] == pytest.approx((3.6 - found["cb_base1"]) / top * 1e3, rel=1e-3)

    termination = rppd.resistance(*instances()["termination_out"].size())
    line = linemodel.line(8.0).dc_resistance() * 150e-6
    peaking = linemodel.line(3.0).dc_resistance() * sizing.LINES.peaking_length * 1e-6
    collectors = [found[f"ic{cell}"] * 1e-3 - found[f"cb_ib{cell}"] * 1e-6 for cell in headroom.CELLS]
    hand = 3.6 - sum(collectors) * (termination + line) - collectors[0] * peaking
    assert 3.6 - hand == pytest.approx(0.967, abs=0.005)
    assert found["ce_vce1"] + found["cb_vce1"] == pytest.approx(hand, abs=1e-3)

    assert found["ce_vce1"] == pytest.approx(found["cb_base1"] - found["vbe_v"], abs=5e-3)
    assert found["cb_vce1"] < found["ce_vce1"] - 0.1


def test_reference_against_its_own_bench(tmp_path):
    """At tt, 27 C and 3.3 V the cell current on the lines meets that of bias_reference's own bench (no lines) within
    0.5 %, and the supply less the divider and the three CB collectors leaves the reference's own supply current,
    2.061 mA on its bench."""
    need_ngspice()
    bench = bias.operating_point(bias.PROCESSES["typ"], 27.0, 3.3, tmp_path / "bench")
    found = headroom.simulate(at("reference", "tt", 27.0, 3.3).amplifier(LIBRARY), 1.0, tmp_path / "amplifier")
    for cell in headroom.CELLS:
        assert found[f"ic{cell}"] == pytest.approx(bench["cell_current_ma"], rel=0.005)
    collectors = sum(found[f"ic{cell}"] - found[f"cb_ib{cell}"] * 1e-3 for cell in headroom.CELLS)
    assert found["supply_ma"] - found["divider_ma"] - collectors == pytest.approx(bench["reference_ma"], rel=0.01)


# script

@pytest.mark.parametrize("argv", [["--ratio", "1.2"], ["--floor", "0"], ["--floor", "nan"], ["--total", "100000"],
                                  ["--check-total", "300"], ["--fine-step", "0.05"], ["--ratio", "0.6x"]])
def test_garbled_arguments(argv):
    with pytest.raises(SystemExit) as stopped:
        script.arguments(argv)
    assert stopped.value.code != 0


def modelled(made, point, folder):
    """A stand-in for the runs: the CB base at the ratio of the supply less 40 uA through the Thevenin resistance, one
    VBE of 0.9 V, and the collector 0.95 V under the supply; the held runs' currents as held."""
    ratio, total = headroom.divider_ratio(made), headroom.total_resistance(made)
    base = ratio * point.supply - 40e-6 * ratio * (1 - ratio) * total
    found = {"supply_ma": 22.0, "divider_ma": 1000 * point.supply / total}
    for cell in headroom.CELLS:
        found.update({f"ic{cell}": point.current or 6.116, f"ce_vce{cell}": base - 0.9,
                      f"cb_vce{cell}": point.supply - 0.95 - (base - 0.9), f"cb_base{cell}": base,
                      f"cb_ib{cell}": 13.0})
    return found


def test_script_tables(monkeypatch, capsys, tmp_path):
    """With the stand-in, CE and CB meet at 3.6 V near 0.625 of 2800 ohm, 174 mV under the limit. The same ratio keeps
    163 mV at 1400 ohm, where the smaller load lifts the CE, and 148 mV at 5600 ohm, where the CB rises."""
    monkeypatch.setattr(headroom, "run_point", modelled)
    assert script.main(["--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    rows = [line.split() for line in out.splitlines() if line.startswith("0.6")]
    assert [(row[0], row[1]) for row in rows if row[1] != "2800"] == [("0.625", "1400"), ("0.625", "5600")]
    assert len(rows) == 17 + 8 + 2
    assert "chosen: 0.625 of 2800 ohm" in out
    margins = {line.split()[1]: line for line in out.splitlines() if line.startswith("0.625 ")}
    assert "  +173.7 mV  " in margins["2800"] and " cell 1 CB " in margins["2800"]
    assert "  +163.1 mV  " in margins["1400"] and " cell 1 CE " in margins["1400"]
    assert "  +147.5 mV  " in margins["5600"] and " cell 1 CB " in margins["5600"]
    assert len([line for line in out.splitlines() if line.startswith("reference ")]) == 27
    assert len([line for line in out.splitlines() if line.startswith(("low edge ", "high edge "))]) == 12


def test_failed_run_names_the_case(monkeypatch, capsys, tmp_path):
    def run(made, point, folder):
        if made.name == "divider_r0p6_t2800" and point.label() == "low edge, fast, -40 C, 3.6 V":
            raise stability.StabilityError("ngspice exited with 1")
        return modelled(made, point, folder)

    monkeypatch.setattr(headroom, "run_point", run)
    assert script.main(["--folder", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "headroom: divider 0.600 of 2800 ohm, low edge, fast, -40 C, 3.6 V failed: ngspice exited with 1" in err
    assert "chosen:" not in out


def test_none_eligible_fails_the_script(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(headroom, "run_point", modelled)
    assert script.main(["--folder", str(tmp_path), "--ratio", "0.60", "0.68", "--fine-step", "0", "--floor", "1.2"]) == 1
    out, err = capsys.readouterr()
    assert "headroom: no divider of 2" in err
    assert "chosen:" not in out and "0.680" in out


def test_the_block_s_divider_keeps_both_margins(tmp_path):
    """The sizing's divider is the ratio the study chose, and on the chosen lines it keeps every cascode VCE under the
    locked limit at 3.6 V and the CE VCE over the floor at 3.0 V and 85 C, over all 39 points."""
    need_ngspice()
    made = instances()[sizing.DIVIDER]
    chosen = headroom.divider(0.646, 2800.0)
    assert (made.top_resistance, made.bottom_resistance, made.current) == (
        chosen.top_resistance, chosen.bottom_resistance, chosen.current)
    done = headroom.run_all([made], tmp_path, POINTS)
    failed = [point.label() for (_, point), (_, error) in done.items() if error is not None]
    assert not failed
    summary = headroom.summarize(made, {point: found for (_, point), (found, _) in done.items()}, POINTS)
    assert summary.eligible(sizing.CE_FLOOR)
    assert 0 < summary.vce_margin() < 0.02
    assert summary.largest.point.case == "low edge"
