import dataclasses
import json
from pathlib import Path

import pytest

from lavwideband.kit import GRID, KitError, check_kit
from lavwideband.primitives import PRIMITIVES, Cascode, Microstrip, MicrostripFixture, ParameterError, Primitive, TieRing

STEP = {"um": 0.01, "": 1, "pF": 0.001, "ohm": 0.01, "mA": 0.01}


def limit_cases():
    for kind, primitive in PRIMITIVES.items():
        for parameter in primitive.parameters:
            step = STEP[parameter.unit]
            yield kind, parameter.name, parameter.low, parameter.low - step
            yield kind, parameter.name, parameter.high, parameter.high + step
            if parameter.unit == "um":
                yield kind, parameter.name, parameter.low, parameter.low - GRID
                yield kind, parameter.name, parameter.high, parameter.high + GRID


def ranged(kind, name, value):
    """Defaults, with any other parameter moved so that value alone decides."""
    values = {parameter.name: parameter.default for parameter in PRIMITIVES[kind].parameters}
    if name == "width" and kind in ("microstrip", "microstrip_fixture"):
        values["ground_width"] = 80.0
    if name == "ground_width" and kind in ("microstrip", "microstrip_fixture"):
        values["width"] = 2.0
    values[name] = value
    return values


@pytest.mark.parametrize("kind,name,inside,outside", list(limit_cases()))
def test_limits(kind, name, inside, outside, tmp_path):
    PRIMITIVES[kind](ranged(kind, name, inside))
    with pytest.raises(ParameterError, match=f"'{name}'"):
        PRIMITIVES[kind](ranged(kind, name, outside))


@pytest.mark.parametrize("kind", list(PRIMITIVES))
def test_missing_parameter(kind):
    values = {parameter.name: parameter.default for parameter in PRIMITIVES[kind].parameters}
    dropped = PRIMITIVES[kind].parameters[-1].name
    del values[dropped]
    with pytest.raises(ParameterError, match=f"'{dropped}' is missing"):
        PRIMITIVES[kind](values)


@pytest.mark.parametrize("kind", list(PRIMITIVES))
def test_string_for_number(kind):
    name = PRIMITIVES[kind].parameters[0].name
    with pytest.raises(ParameterError, match=f"'{name}' must be a number"):
        PRIMITIVES[kind].default(**{name: "4u"})


@pytest.mark.parametrize("kind,name", [("microstrip", "length"), ("microstrip_fixture", "resistor_length"), ("tie_ring", "width"),
                                              ("decap", "capacitance")])
def test_negative_length(kind, name):
    with pytest.raises(ParameterError, match=f"'{name}' is -"):
        PRIMITIVES[kind].default(**{name: -10.0})


@pytest.mark.parametrize("kind, name, value", [("microstrip_fixture", "resistor_width", 2.003),
                                               ("tie_ring", "height", 7.0025), ("microstrip", "width", 4.001)])
def test_off_grid(kind, name, value):
    with pytest.raises(ParameterError, match=f"'{name}' is {value:g} um, not on the 5 nm grid"):
        PRIMITIVES[kind].default(**{name: value})


def test_on_grid():
    assert MicrostripFixture.default(resistor_width=2.005).resistor_width == 2.005
    assert TieRing.default(height=3 * 1.85).height == pytest.approx(5.55)


def test_whole_number():
    with pytest.raises(ParameterError, match="'nx' must be a whole number"):
        Cascode.default(nx=2.5)
    with pytest.raises(ParameterError, match="'nx' must be a number"):
        Cascode.default(nx=True)


def test_unknown_parameter():
    with pytest.raises(ParameterError, match="'le' is not a parameter"):
        Cascode.default(le=0.9)


def test_ground_short_of_field():
    """The plane must reach 9.73 um beyond each strip edge, and the error gives the range left for this strip."""
    with pytest.raises(ParameterError, match="'ground_width' is 39 um, .* range is 39.46 to 80 um"):
        Microstrip.default(width=20.0, ground_width=39.0)
    with pytest.raises(ParameterError, match="'ground_width' is 39 um, .* range is 39.46 to 80 um"):
        MicrostripFixture.default(width=20.0, ground_width=39.0)


# limits that tie one parameter to another: values just inside, values one step past (5 nm, or 10 nm for a strip
# width, which must be an even number of grid steps), parameter named
TIES = [
    (kind, inside, past, name)
    for kind in ("microstrip", "microstrip_fixture")
    for inside, past, name in (
        ({"width": 20.0, "ground_width": 39.46}, {"width": 20.0, "ground_width": 39.455}, "ground_width"),
        ({"width": 18.54, "ground_width": 38.0}, {"width": 18.55, "ground_width": 38.0}, "ground_width"),
        ({"width": 19.0, "ground_width": 38.46}, {"width": 19.0, "ground_width": 38.455}, "ground_width"),
        ({"width": 4.01}, {"width": 4.005}, "width"),
        ({"width": 19.99}, {"width": 19.995}, "width"),
    )
] + [
    ("connection", {"length": 4.2, "metal": 2, "start": 1, "end": 3}, {"length": 4.195, "metal": 2, "start": 1, "end": 3}, "length"),
    ("connection", {"width": 1.64, "metal": 6, "start": 2, "end": 6}, {"width": 1.635, "metal": 6, "start": 2, "end": 6}, "width"),
    ("connection", {"width": 0.72, "metal": 3, "start": 2, "end": 3}, {"width": 0.715, "metal": 3, "start": 2, "end": 3}, "width"),
    ("connection", {"width": 0.3, "metal": 2, "start": 2, "end": 2}, {"width": 0.295, "metal": 2, "start": 2, "end": 2}, "width"),
]


@pytest.mark.parametrize("kind, inside, past, name", TIES)
def test_tied_limits(kind, inside, past, name):
    PRIMITIVES[kind].default(**inside)
    with pytest.raises(ParameterError, match=f"'{name}'"):
        PRIMITIVES[kind].default(**past)


# check() of these refuses a resistance that an rppd of the primitive's width cannot reach with the PCell's least body.
# The range stops inside that reach, so the refusal is shown on a copy of the class with the range widened
REACHES = [("bias_reference", "compensation_resistance", 50.0, 49.5)]


@pytest.mark.parametrize("kind, name, end, unreachable", REACHES)
def test_reach_refused(kind, name, end, unreachable):
    primitive = PRIMITIVES[kind]
    primitive.default(**{name: end})
    widened = tuple(dataclasses.replace(parameter, low=0.0) if parameter.name == name else parameter
                    for parameter in primitive.parameters)
    copy = type(primitive.__name__, (primitive,), {"parameters": widened})
    with pytest.raises(ParameterError, match=f"'{name}' is {unreachable:g} ohm, which an rppd"):
        copy.default(**{name: unreachable})


def test_every_tie_has_cases():
    """A primitive with its own check() ties parameters together, so it needs cases in TIES, or in REACHES when its
    check() only refuses a resistance that no rppd reaches."""
    tied = {kind for kind, primitive in PRIMITIVES.items() if primitive.check is not Primitive.check}
    assert tied == {kind for kind, *_ in TIES} | {kind for kind, *_ in REACHES}


def test_nothing_written_on_error(tmp_path):
    """The constructor refuses the value before write_views runs; tests/test_write_views.py fails the write itself."""
    with pytest.raises(ParameterError):
        Microstrip.default(length=2001.0).write_views(tmp_path, gds=False)
    assert list(tmp_path.iterdir()) == []


def test_views_written_without_gds(tmp_path):
    Microstrip.default().write_views(tmp_path, gds=False)
    assert sorted(path.name for path in tmp_path.rglob("*.*")) == ["microstrip.json", "microstrip.spice"]


def test_kit_name():
    assert check_kit("ihp-sg13g2") == "ihp-sg13g2"
    with pytest.raises(KitError, match="nokit"):
        check_kit("nokit")
    with pytest.raises(KitError, match="nokit"):
        TieRing.default().__class__({"width": 7.0, "height": 7.0, "ring": 0.6}, kit="nokit")


CASES = sorted((Path(__file__).parent / "cases" / "parameters").glob("*.json"))


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_written_cases(path, tmp_path):
    case = json.loads(path.read_text())
    primitive = PRIMITIVES[case["kind"]]
    if case["fails_on"] is None:
        primitive(case["values"]).write_views(tmp_path, gds=False)
        assert len(list(tmp_path.rglob("*.*"))) == 2
        return
    with pytest.raises(ParameterError, match=f"'{case['fails_on']}'"):
        primitive(case["values"]).write_views(tmp_path, gds=False)
    assert list(tmp_path.iterdir()) == []


def test_cases_present():
    assert len(CASES) >= 8


def test_range_ends_built():
    """Every parameter of every primitive is built at both ends of its range by some cell of the library."""
    from lavwideband.library import instances

    built = list(instances().values())
    for kind, primitive in PRIMITIVES.items():
        for parameter in primitive.parameters:
            values = {instance.values[parameter.name] for instance in built if instance.kind == kind}
            assert {parameter.low, parameter.high} <= values, f"{kind} {parameter.name}: built {sorted(values)}"
