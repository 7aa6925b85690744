import os
from pathlib import Path

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
GRID = 0.005


class KitError(ValueError):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported; lavwideband is drawn for {KIT} only")
    return name


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def klayout_path():
    return kit_root() / "libs.tech" / "klayout"
