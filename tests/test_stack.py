import pytest

from lavwideband import stack
from lavwideband.primitives import microstrip
from lavwideband.stack import Layer, StackError


@pytest.fixture(scope="module")
def kit_text():
    return stack.default_file().read_text()


def written(tmp_path, text):
    path = tmp_path / "case.itf"
    path.write_text(text)
    return path


def test_kit_stack():
    read = stack.read()
    assert read.strip_thickness == 3.0
    assert read.strip_sheet_resistance == 0.011
    assert read.ground_thickness == 0.42
    assert read.ground_sheet_resistance == 0.110
    assert read.height == pytest.approx(9.73)
    assert read.permittivity == pytest.approx(4.1)
    assert read.beside == Layer("oxTopMetal2", 3.0, 4.1)
    assert read.cover == (Layer("nitTop", 0.4, 6.6), Layer("air", 5.0, 1.0))
    assert read.resistivity == pytest.approx(3.3e-8)


def test_height_sums_the_oxides_above_metal1(tmp_path, kit_text):
    thicker = kit_text.replace("DIELECTRIC oxTopMetal1\t    {THICKNESS=4.8 ", "DIELECTRIC oxTopMetal1\t    {THICKNESS=5.8 ")
    assert thicker != kit_text
    assert stack.read(written(tmp_path, thicker)).height == pytest.approx(10.73)


def test_oxides_of_two_permittivities_add_in_series(tmp_path, kit_text):
    mixed = kit_text.replace("{THICKNESS=4.8    ER=4.1 }", "{THICKNESS=4.8    ER=3.0 }")
    assert mixed != kit_text
    expected = 9.73 / (4.93 / 4.1 + 4.8 / 3.0)
    assert stack.read(written(tmp_path, mixed)).permittivity == pytest.approx(expected, rel=1e-6)


def test_oxide_above_the_strip_becomes_cover(tmp_path, kit_text):
    taller = kit_text.replace("DIELECTRIC oxTopMetal2      {THICKNESS=1.5    ER=4.1  }\n\nDIELECTRIC",
                              "DIELECTRIC oxTopMetal2      {THICKNESS=2.5    ER=4.1  }\n\nDIELECTRIC", 1)
    assert taller != kit_text
    read = stack.read(written(tmp_path, taller))
    assert read.cover[0] == Layer("oxTopMetal2", pytest.approx(1.0), 4.1)
    assert read.cover[1].name == "nitTop"


def test_missing_file(tmp_path):
    with pytest.raises(StackError, match="no such ITF file"):
        stack.read(tmp_path / "absent.itf")


@pytest.mark.parametrize("layer", ["TopMetal2", "Metal1"])
def test_missing_conductor(tmp_path, kit_text, layer):
    text = kit_text.replace(f"CONDUCTOR {layer} ", f"CONDUCTOR Renamed{layer} ")
    with pytest.raises(StackError, match=f"no CONDUCTOR {layer}"):
        stack.read(written(tmp_path, text))


def test_missing_field(tmp_path, kit_text):
    text = kit_text.replace("RPSQ=0.011", "")
    with pytest.raises(StackError, match="RPSQ is missing"):
        stack.read(written(tmp_path, text))


def test_garbled_number(tmp_path, kit_text):
    text = kit_text.replace("DIELECTRIC nitTop           {THICKNESS=0.4 ", "DIELECTRIC nitTop           {THICKNESS=0.4x ")
    with pytest.raises(StackError, match="THICKNESS is missing or not a positive number"):
        stack.read(written(tmp_path, text))


def test_unparsable_line(tmp_path, kit_text):
    text = kit_text.replace("DIELECTRIC ox3", "DIELECTRIC ox3 {", 1)
    with pytest.raises(StackError, match="cannot read"):
        stack.read(written(tmp_path, text))


def test_strip_above_the_oxide(tmp_path, kit_text):
    # the oxide around the strip is thinned to 1.5 um, so the strip's top would stand in the nitride
    text = kit_text.replace("DIELECTRIC oxTopMetal2      {THICKNESS=1.5    ER=4.1  }\n\nDIELECTRIC", "\nDIELECTRIC", 1)
    with pytest.raises(StackError, match="one dielectric"):
        stack.read(written(tmp_path, text))


def test_nothing_above_the_strip(tmp_path, kit_text):
    text = kit_text.replace("DIELECTRIC air", "$").replace("DIELECTRIC nitTop", "$")
    with pytest.raises(StackError, match="nothing is described above"):
        stack.read(written(tmp_path, text))


def test_plane_margin_is_the_kit_height():
    assert microstrip.FIELD == pytest.approx(stack.read().height, abs=1e-9)
