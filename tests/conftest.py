import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

# the ringing fit's SVDs ran tens of times slower on numpy's threaded BLAS than on one thread, so tests keep to one
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

from lavwideband.kit import klayout_path  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def klayout_env():
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(klayout_path())
    return env


def run_klayout(script, root=ROOT, **values):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH; the layouts need the kit's PCells inside KLayout")
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    # the kit's PCell library writes a module into the temp folder and deletes it while loading, so two KLayout
    # runs that share one temp folder can remove each other's file
    with tempfile.TemporaryDirectory(prefix="lavwideband-klayout-") as temp:
        env = dict(klayout_env(), TMPDIR=temp)
        return subprocess.run(command, cwd=root, env=env, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every library cell built once from source into a folder of its own."""
    folder = tmp_path_factory.mktemp("build")
    result = run_klayout(ROOT / "scripts" / "build_primitives.py", out=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def patched_copy(folder, patch, parts=("lavwideband", "scripts")):
    """A copy of the named parts of the project with a deliberate test bug from tests/faults applied."""
    patch = ROOT / "tests" / "faults" / patch
    assert patch.read_text().startswith("deliberate test bug")
    copy = folder / "copy"
    for part in parts:
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


def metal_nets(layout, top, metals=None):
    """A probe (layer, x, y) -> net id of a flattened cell, the metals less their slits joined through the vias between
    neighbours. With metals given, only those metals and the vias between two of them connect. None where no metal."""
    import klayout.db as db

    from lavwideband.layers import LAYERS, METALS, SLIT_DATATYPE

    cuts = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
    joined = METALS if metals is None else metals
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in METALS:
        layers[name] = l2n.make_polygon_layer(layout.layer(*LAYERS[name])) - l2n.make_polygon_layer(
            layout.layer(LAYERS[name][0], SLIT_DATATYPE))
        l2n.register(layers[name], name)
    for name in joined:
        l2n.connect(layers[name])
    for lower, cut, upper in zip(METALS, cuts, METALS[1:]):
        if lower in joined and upper in joined:
            via = l2n.make_polygon_layer(layout.layer(*LAYERS[cut]))
            l2n.connect(via)
            l2n.connect(layers[lower], via)
            l2n.connect(via, layers[upper])
    l2n.extract_netlist()

    def net_at(layer, x, y):
        found = l2n.probe_net(layers[layer], db.DPoint(x, y))
        return None if found is None else found.cluster_id

    return net_at
