import os
import subprocess
import sys

import pytest

from conftest import ROOT, patched_copy

FAULTS = ROOT / "tests" / "faults"

# each probe is planted in a copy, and the named test must then fail
PROBES = {
    "probe_pins_on_metal3.patch": ("tests/test_views.py", "test_pins_drawn_where_listed"),
    "probe_labels_off_pins.patch": ("tests/test_views.py", "test_labels_on_their_pins"),
    "probe_pins_reversed.patch": ("tests/test_views.py", "test_pin_order_is_port_order"),
    "probe_activ_pin.patch": ("tests/test_views.py", "test_pins_drawn_where_listed"),
    "probe_ports_reordered.patch": ("tests/test_views.py", "test_bench_nodes_follow_ports"),
    "probe_strip_split.patch": ("tests/test_views.py", "test_deviceless_nets"),
    "probe_ground_on_strip.patch": ("tests/test_views.py", "test_deviceless_nets"),
    "probe_rppd_bends.patch": ("tests/test_views.py", "test_device_parameters"),
    "probe_emitter_length.patch": ("tests/test_views.py", "test_device_parameters"),
    "probe_ground_width_loose.patch": ("tests/test_parameters.py", "test_tied_limits"),
    "probe_views_written_early.patch": ("tests/test_write_views.py", "test_gds_write_failure_writes_nothing"),
    "probe_partial_views_left.patch": ("tests/test_write_views.py", "test_failed_copy_writes_nothing"),
    "probe_off_grid_accepted.patch": ("tests/test_parameters.py", "test_off_grid"),
    "probe_limit_rounded.patch": ("tests/test_parameters.py", "test_limits"),
    "probe_table_columns_reversed.patch": ("tests/test_ptat_spread.py", "test_table_cells_under_their_headers"),
    "probe_ptat_current_inverted.patch": ("tests/test_ptat_spread.py", "test_reported_percent_by_hand"),
}


def test_every_probe_listed():
    assert sorted(path.name for path in FAULTS.glob("probe_*.patch")) == sorted(PROBES)


@pytest.mark.parametrize("patch", sorted(PROBES))
def test_probe_fails_its_test(tmp_path, patch):
    copy = patched_copy(tmp_path, patch, parts=("lavwideband", "scripts", "rules", "benches", "tests"))

    path, name = PROBES[patch]
    env = dict(os.environ, PYTHONPATH=str(copy))
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", path, "-k", name],
                         cwd=copy, env=env, capture_output=True, text=True, timeout=600)
    assert run.returncode == 1, run.stdout[-3000:] + run.stderr[-3000:]
    assert f"FAILED {path}::{name}" in run.stdout, run.stdout[-3000:]
    assert "error" not in run.stdout.splitlines()[-1], run.stdout[-3000:]


@pytest.mark.parametrize("patch", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_patch_applies_exactly(tmp_path, patch):
    """A patch whose context went stale may still apply with fuzz, somewhere else than meant."""
    copy = patched_copy(tmp_path, patch, parts=("lavwideband", "scripts"))
    exact = subprocess.run(["patch", "-p1", "-R", "--dry-run", "-F0", "-i", str(FAULTS / patch)], cwd=copy,
                           capture_output=True, text=True)
    assert exact.returncode == 0 and "fuzz" not in exact.stdout, exact.stdout + exact.stderr
