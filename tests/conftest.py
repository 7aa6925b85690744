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
