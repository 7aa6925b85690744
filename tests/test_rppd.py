import re
import shutil

import klayout.db as db
import pytest

from lavwideband import ngspice, rppd
from lavwideband.kit import kit_root
from lavwideband.layers import LAYERS
from lavwideband.library import instances


@pytest.mark.parametrize("width, count", [(0.5, 1), (0.97, 2), (0.98, 3), (1.0, 3), (2.0, 6), (21.0, 61), (33.96, 100)])
def test_contacts_by_hand(width, count):
    """(w - 2 x 0.07 + 0.18) / 0.34, rounded down: 0.98 um holds three 0.16 um contacts and two 0.18 um spaces."""
    assert rppd.contacts(width) == count


@pytest.mark.parametrize("width, rating", [(0.5, 0.3), (1.0, 0.9), (2.0, 1.8), (21.0, 18.3), (33.96, 30.0)])
def test_rating_by_hand(width, rating):
    assert rppd.rating(width) == pytest.approx(rating)


def test_width_rating_binds_only_below_kit_minimum():
    """A contact rates 0.3 mA per 0.34 um, under 1.2 mA per um, so the contacts bind at every legal width. Only under
    the kit's 0.5 um, where the count is held at one contact, does the width bind."""
    assert rppd.rating(0.2) == pytest.approx(1.2 * 0.2)
    for step in range(50, 5001):
        width = step / 100
        assert rppd.rating(width) == pytest.approx(0.3 * rppd.contacts(width)), width


def test_just_past_contact_rating():
    """21 um rates 18.3 mA; 0.01 mA more needs a 62nd contact, at 21.04 um."""
    assert rppd.width_for(18.3) <= 21.0
    assert rppd.width_for(18.31) == pytest.approx(21.04)


def test_just_past_width_rating():
    """Under the kit's minimum the width binds: 0.2 um rates 0.24 mA, so 0.25 mA needs more width."""
    assert rppd.rating(0.2) < 0.25
    assert rppd.width_for(0.25) > 0.2
    assert rppd.rating(rppd.width_for(0.25)) >= 0.25


@pytest.mark.parametrize("current", [0.0, 0.3, 0.31, 1.0, 1.5, 5.0, 18.3, 18.31, 25.5, 30.0, 40.0])
def test_width_for_is_least(current):
    width = rppd.width_for(current)
    assert rppd.rating(width) >= current
    assert width == rppd.MIN_WIDTH or rppd.rating(round(width - 0.01, 6)) < current


@pytest.mark.parametrize("ohms", [20.0, 50.0, 200.0, 394.0, 10000.0])
def test_reach_width_is_least(ohms):
    width = rppd.reach_width(ohms)
    assert rppd.length_for(ohms, width) >= rppd.MIN_LENGTH
    assert width == rppd.MIN_WIDTH or (rppd.length_for(ohms, round(width - 0.01, 6)) or 0.0) < rppd.MIN_LENGTH


def test_output_termination_size():
    """30 mA needs 100 contacts, and 50 ohm at 33.96 um needs 6.265 um of body."""
    assert rppd.size(50.0, 30.0) == (33.96, 6.265)
    assert rppd.size(50.0, 5.0) == (5.74, 0.835)


DECK = """rppd resistance at typ
.lib cornerRES.lib res_typ
{body}
.control
op
let r = 1 / -i(V1)
echo "resistance = $&r"
.endc
.end
"""


def simulated(folder, body):
    """Resistance from node a to ground at res_typ and 27 C, in ohm."""
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    output = ngspice.run(DECK.format(body=body), folder, timeout=120, env={"PDK": "ihp-sg13g2"})
    found = re.search(r"^resistance = (\S+)", output, re.M)
    assert found, output[-2000:]
    return float(found[1])


def test_resistance_against_ngspice(tmp_path):
    value = simulated(tmp_path, "V1 a 0 1\nXR1 a 0 0 rppd w=2e-6 l=5e-6 b=0")
    assert value == pytest.approx(rppd.resistance(2.0, 5.0), rel=0.005)


NM = 1000


def drawn_bodies(built, cell):
    """(width, length) in um of every rppd body of a built cell, bottom first."""
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{cell}.gds"))
    top = layout.cell(cell)
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["PolyRes"]))).merged()
    boxes = sorted((body.bbox() for body in bodies.each()), key=lambda box: box.bottom)
    return [(box.width() / NM, box.height() / NM) for box in boxes]


KINDS = {name: instance.kind for name, instance in instances().items()}
TERMINATIONS = [name for name, kind in KINDS.items() if kind == "termination"]
RESISTORS = [name for name, kind in KINDS.items() if kind in ("termination", "divider")]


@pytest.mark.parametrize("cell", TERMINATIONS)
def test_termination_view_in_ngspice(built, cell, tmp_path):
    """The SPICE view at typ against 260 ohm per square of the drawn body plus 35 ohm um per head."""
    ((width, length),) = drawn_bodies(built, cell)
    hand = 260.0 * length / width + 2 * 35.0 / width
    view = (built / "spice" / f"{cell}.spice").read_text()
    value = simulated(tmp_path, f"{view}\nV1 a 0 1\nXdut a 0 0 {cell}")
    assert value == pytest.approx(hand, rel=0.02)
    assert value == pytest.approx(instances()[cell].resistance, rel=0.02)


@pytest.mark.parametrize("cell", RESISTORS)
def test_drawn_width_carries_current(built, cell):
    bodies = drawn_bodies(built, cell)
    assert len(bodies) == (1 if KINDS[cell] == "termination" else 2)
    for width, _ in bodies:
        assert rppd.rating(width) >= instances()[cell].current
