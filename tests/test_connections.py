import math
import re
import shutil

import pytest

from conftest import ROOT
from lavwideband import ngspice, rppd
from lavwideband.connections import ConnectionsError, core, model
from lavwideband.kit import kit_root
from lavwideband.primitives.cascode import Cascode, mim_capacitance
from test_xschem import CASES, elements, netlist

SYMBOL = ROOT / "xschem" / "connection.sym"
SPLIT = ROOT / "tests" / "cases" / "connections" / "split.spice"
CELL = "cascode_cell.sch"
LIBRARY = "cascode_library.sch"

# simple values, far enough apart that a swap shows
INDUCTANCES = {"connection_shared": 100e-12, "connection_decap": 200e-12, "connection_branch": 50e-12}
MODELS = list(INDUCTANCES)
MIM_SERIES = 0.055  # series resistor of cap_cmim in the kit's model card


def base_by_hand(frequency, shared, decap, branch):
    """The CB base of the default cell with its transistors removed: the shared inductance in series with the decap's
    path and the branch's path (the 20 ohm rppd) in parallel, each cap_cmim 25.77 um square with its series resistor."""
    omega = 2 * math.pi * frequency
    capacitance = mim_capacitance(25.77, 25.77) * 1e-12
    decap_path = MIM_SERIES + 1j * omega * decap + 1 / (1j * omega * capacitance)
    branch_path = rppd.resistance(10.0, 0.5) + MIM_SERIES + 1j * omega * branch + 1 / (1j * omega * capacitance)
    return 1j * omega * shared + decap_path * branch_path / (decap_path + branch_path)


def devices(text):
    """Instance name to (nodes, model, parameters) for every instance line."""
    found = {}
    for fields in (line.split() for line in text.splitlines()):
        if fields and fields[0][0] in "XRCLQ":
            nodes = [field for field in fields[1:] if "=" not in field]
            found[fields[0]] = (nodes[:-1], nodes[-1], sorted(field for field in fields if "=" in field))
    return found


def pins(found):
    """Net name to the set of (instance, terminal index) on it."""
    nets = {}
    for name, (nodes, _, _) in found.items():
        for index, node in enumerate(nodes):
            nets.setdefault(node, set()).add((name, index))
    return nets


def renumbered(text):
    """The text with xschem's net numbers in reverse order, as an edit of the schematic could leave them."""
    numbers = sorted({int(number) for number in re.findall(r"(?<![\w#])net(\d+)(?!\w)", text)})
    reverse = dict(zip(numbers, reversed(numbers)))
    return re.sub(r"(?<![\w#])net(\d+)(?!\w)", lambda found: f"net{reverse[int(found[1])]}", text)


def test_symbol_has_two_pins_and_is_shorted_for_lvs():
    text = SYMBOL.read_text()
    pins_drawn = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}", text, re.M)
    assert pins_drawn == [("p1", "inout"), ("p2", "inout")]
    assert re.search(r"^lvs_ignore=short$", text, re.M)
    assert 'format="@name @pinlist @model"' in text


def test_simulation_netlist_keeps_the_connections(tmp_path):
    text, status, _ = netlist(tmp_path, CELL, lvs=False)
    found = elements(text)
    assert status == 0
    base, decap_top, branch_end = found["XQ2"][1], found["XC1"][0], found["XR1"][0]
    assert found["XL1"] == [base, "bcb", "connection_shared"]
    assert found["XL2"] == ["bcb", decap_top, "connection_decap"]
    assert found["XL3"] == ["bcb", branch_end, "connection_branch"]
    assert len({base, decap_top, branch_end, "bcb"}) == 4


def test_simulation_netlist_in_ngspice(tmp_path):
    """The netlist as xschem writes it, with the kit's cap_cmim and rppd, the models prepended and both transistors
    removed, driven from the CB base at 20 GHz. By hand the decap's path is 0.055 + j(25.13 - 7.96) ohm and the
    branch's (19.98 ohm and 1.0003 pF) 20.04 - j1.67 ohm, which with the shared 12.57 ohm gives 9.21 + j22.58 ohm.
    Swapping the decap's and the branch's inductors gives 0.15 + j10.83 ohm, and dropping the shared one
    9.21 + j10.02 ohm."""
    text, _, _ = netlist(tmp_path, CELL, lvs=False)
    base = elements(text)["XQ2"][1]
    body = "\n".join(line for line in text.splitlines() if not line.startswith(("*", ".end", "XQ")))
    models = "".join(model(name, henry) for name, henry in INDUCTANCES.items())
    deck = (f".lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n{models}{body}\n"
            f"Iin gnd {base} dc 0 ac 1\n")
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    [(frequency, [impedance])] = ngspice.ac(deck, [f"v({base})"], "lin 1 20e9 20e9", folder, timeout=120,
                                            env={"PDK": "ihp-sg13g2"})

    by_hand = base_by_hand(frequency, INDUCTANCES["connection_shared"], INDUCTANCES["connection_decap"],
                           INDUCTANCES["connection_branch"])
    assert abs(by_hand - complex(9.21, 22.58)) < 0.01
    assert abs(impedance - by_hand) < 0.01 * abs(by_hand)


def test_lvs_netlist_shorts_the_connections(tmp_path):
    text, status, _ = netlist(tmp_path, CELL, lvs=True)
    found = devices(text)
    assert status == 0
    assert not [name for name in found if name.startswith("XL")]
    assert found["XQ2"][0][1] == found["XC1"][0][0] == found["XR1"][0][0] == "bcb"

    # the same devices on the same nets as the reference, whatever xschem numbered the unlabelled ones
    reference = devices((CASES / "cascode_cell_reference.spice").read_text())
    assert {name: value[1:] for name, value in found.items()} == {name: value[1:] for name, value in reference.items()}
    nets, wanted = pins(found), pins(reference)
    assert sorted(map(sorted, nets.values())) == sorted(map(sorted, wanted.values()))
    for net in ("c", "b", "bcb", "gnd"):
        assert nets[net] == wanted[net]


def test_core_taps_the_connections(tmp_path):
    text, _, _ = netlist(tmp_path, CELL, lvs=False)
    cored = core(text, MODELS)
    lines = cored.splitlines()
    assert lines[0] == ".subckt cascode_cell_core c b bcb gnd XL1_p1 XL2_p2 XL3_p2"
    assert lines[-1] == ".ends cascode_cell_core"
    assert not [line for line in lines if line.startswith("XL") or "connection_" in line]

    # stitched back with its connections, the core is the netlist again
    stitched = cored + ("XL1 XL1_p1 bcb connection_shared\nXL2 bcb XL2_p2 connection_decap\n"
                        "XL3 bcb XL3_p2 connection_branch\n")
    found, original = devices(stitched), devices(text)
    assert {name: value[1:] for name, value in found.items()} == {name: value[1:] for name, value in original.items()}
    assert sorted(map(sorted, pins(found).values())) == sorted(map(sorted, pins(original).values()))


def test_core_stable_under_renumbering(tmp_path):
    text, _, _ = netlist(tmp_path, CELL, lvs=False)
    assert renumbered(text) != text
    cored = core(text, MODELS)
    assert core(renumbered(text), MODELS) == renumbered(cored)
    assert not re.search(r"net\d", cored.splitlines()[0])


def test_core_meeting_ends_give_one_port():
    """net3 holds XL1 p2, XL2 p1 and XL3 p1, and net4 holds XL4 p2 (listed first) and XL3 p2."""
    text = SPLIT.read_text()
    cored = core(text, MODELS)
    assert cored.splitlines()[0] == ".subckt split_core a gnd XL1_p2 XL3_p2 top"
    assert "R2 XL3_p2 gnd 20" in cored.splitlines()
    assert "R3 XL1_p2 net1 20" in cored.splitlines()

    lines = text.splitlines()
    reordered = "\n".join(lines[:4] + lines[4:8][::-1] + lines[8:])
    assert core(reordered, MODELS).splitlines()[0] == cored.splitlines()[0]


# the library's own models

def sizes(found):
    """Instance name to model and parameter values, a multiplier of one left out as the default."""
    return {name: (model, {key: float(value) for key, value in (field.split("=") for field in parameters)
                           if (key, value) != ("m", "1")})
            for name, (_, model, parameters) in found.items()}


def base_impedance(deck, node, folder):
    """Impedance into a node of the deck at 30 GHz and 250 GHz, with the kit's rppd and cap_cmim."""
    folder.mkdir()
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck = f".lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n{deck}"
    found = []
    # a two-point lin sweep in ngspice gives its start only, so each frequency has a run of its own
    for frequency in (30e9, 250e9):
        [(at, [impedance])] = ngspice.ac(deck, [f"v({node})"], f"lin 1 {frequency:g} {frequency:g}", folder,
                                         timeout=120, env={"PDK": "ihp-sg13g2"})
        assert at == pytest.approx(frequency)
        found.append(impedance)
    return found


def test_library_models_match_the_stitched_view(tmp_path):
    """Both transistors are removed and the CB base is driven, in the schematic with the library's connection models
    and in the stitched view. With the default estimates (2.21, 4.79 and 6.35 pH) the base sees 0.864 - j3.616 ohm at
    30 GHz and 1.49 + j9.19 ohm at 250 GHz. Swapping the decap's and the branch's inductors moves it by 7 % and 21 %,
    and scaling the shared part by 1.05 by 0.6 % and 1.9 %."""
    cell = Cascode.default()
    models = cell.connection_models()
    text, status, _ = netlist(tmp_path, LIBRARY, lvs=False)
    found = elements(text)
    assert status == 0
    parts = ("shared", "decap", "branch")
    assert [found[name][-1] for name in ("XL1", "XL2", "XL3")] == [models[part][0] for part in parts]

    base = found["XQ2"][1]
    body = "\n".join(line for line in text.splitlines() if not line.startswith(("*", ".end", "XQ")))
    definitions = "".join(spice for _, spice in models.values())
    schematic = base_impedance(f"{definitions}{body}\nIin gnd {base} dc 0 ac 1\n", base, tmp_path / "schematic")

    # the test current takes the transistors' place inside the pair, so the base is read inside the cell
    pair = cell.parts()["pair"].name
    stitched = cell.stitched().splitlines()
    transistors = [line for line in stitched if line.startswith("XQ")]
    assert len(transistors) == 2
    ends = stitched.index(f".ends {pair}")
    stitched[ends:ends] = ["Itest gnd bcb dc 0 ac 1"]
    deck = "\n".join(line for line in stitched if line not in transistors) + (
        f"\nXcell c b bcb gnd {cell.name}_stitched\n")
    library = base_impedance(deck, "xcell.base", tmp_path / "stitched")

    for from_schematic, from_library in zip(schematic, library):
        assert abs(from_schematic - from_library) < 0.005 * abs(from_library)

    # by hand, the shared part in series with the decap's and the branch's paths in parallel
    henry = {key: loop.henry for key, loop in cell.loops().items()}
    for frequency, impedance in zip((30e9, 250e9), library):
        by_hand = base_by_hand(frequency, henry["shared"], henry["decap"], henry["branch"])
        assert abs(impedance - by_hand) < 0.01 * abs(by_hand)


def test_library_lvs_netlist_is_the_lvs_view(tmp_path):
    text, status, _ = netlist(tmp_path, LIBRARY, lvs=True)
    found = devices(text)
    assert status == 0
    assert not [name for name in found if name.startswith("XL")]

    # the same devices on the same nets as the LVS view, whatever xschem numbered the unlabelled ones
    reference = devices(Cascode.default().subcircuits())
    assert sizes(found) == sizes(reference)
    nets, wanted = pins(found), pins(reference)
    assert sorted(map(sorted, nets.values())) == sorted(map(sorted, wanted.values()))
    for net in ("c", "b", "bcb", "gnd"):
        assert nets[net] == wanted[net]


def test_library_core_taps_the_connections(tmp_path):
    text, _, _ = netlist(tmp_path, LIBRARY, lvs=False)
    cored = core(text, [name for name, _ in Cascode.default().connection_models().values()])
    lines = cored.splitlines()
    assert lines[0] == ".subckt cascode_library_core c b bcb gnd XL1_p1 XL2_p2 XL3_p2"
    assert lines[-1] == ".ends cascode_library_core"
    assert not [line for line in lines if line.startswith("XL") or "_loop" in line]

    # each tap on the device that its connection reaches in the stitched view
    found = elements(cored)
    assert found["XQ2"][1] == "XL1_p1"
    assert found["XC1"][0] == "XL2_p2"
    assert found["XR1"][0] == "XL3_p2"


def test_model_text():
    wanted = ".subckt connection_decap p1 p2\nL1 p1 p2 4.33e-12\n.ends connection_decap\n"
    assert model("connection_decap", 4.33e-12) == wanted
    assert "L1 p1 p2 1e-18" in model("_x1", 1e-18)
    assert "L1 p1 p2 1" in model("x", 1)


@pytest.mark.parametrize("name, henry", [
    ("connection_decap", 0.0),
    ("connection_decap", -0.0),
    ("connection_decap", -1e-12),
    ("connection_decap", math.inf),
    ("connection_decap", math.nan),
    ("connection_decap", "4.33p"),
    ("connection_decap", None),
    ("connection_decap", True),
    ("1connection", 1e-12),
    ("connection-decap", 1e-12),
    ("connection decap", 1e-12),
    ("", 1e-12),
    ("connection_decap\n", 1e-12),
    (None, 1e-12),
])
def test_model_refuses(name, henry):
    with pytest.raises(ConnectionsError):
        model(name, henry)


def edited(old, new):
    text = SPLIT.read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text, models, message", [
    (lambda: edited("XL2 net3 top connection_decap", "XL2 net3 top gnd connection_decap"), MODELS, "has 3 pins"),
    (lambda: edited("XL2 net3 top connection_decap", "XL2 net3 connection_decap"), MODELS, "has 1 pins"),
    (lambda: SPLIT.read_text(), MODELS + ["connection_other"], "uses no connection_other"),
    (lambda: SPLIT.read_text(), [], "no connection model"),
    (lambda: edited(".end\n", ""), MODELS, "does not end with .end"),
    (lambda: edited(".end\n", ".end\nR9 a gnd 1\n"), MODELS, "does not end with .end"),
    (lambda: edited("**.subckt split a gnd\n", ""), MODELS, "found 0"),
    (lambda: edited("**.subckt split a gnd\n", "**.subckt split a gnd\n**.subckt other a\n"), MODELS, "found 2"),
    (lambda: edited("**.ends", ".include models.spice"), MODELS, "cannot take '.include"),
    (lambda: edited("C1 net1 gnd 1p", "C1 net1"), MODELS, "cannot take 'C1 net1'"),
    (lambda: edited("**.ends", "?? garbled"), MODELS, "cannot take '?? garbled'"),
    (lambda: edited("C1 net1 gnd 1p", "R1 net1 gnd 1p"), MODELS, "used twice"),
    (lambda: edited("XL2 net3 top", "XL2 net3 0"), MODELS, "global net 0"),
    (lambda: edited("**.ends", "**.ends\n.GLOBAL GND").replace("XL2 net3 top", "XL2 net3 GND"), MODELS,
     "global net GND"),
    (lambda: edited("C1 net1 gnd 1p", "C1 net1 XL1_p2 1p"), MODELS, "XL1_p2 is already a net"),
], ids=["three_pins", "one_pin", "unused_model", "no_model", "no_end", "after_end", "no_ports", "two_headers",
        "control_line", "truncated", "garbled", "duplicate", "on_ground", "on_global", "tap_name_taken"])
def test_core_refuses(text, models, message):
    with pytest.raises(ConnectionsError, match=re.escape(message)):
        core(text(), models)


def test_core_accepts_the_unedited_case():
    """The refusals above are each one edit away from this."""
    assert core(SPLIT.read_text(), MODELS).startswith(".subckt split_core ")
