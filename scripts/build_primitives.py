# klayout -zz -r scripts/build_primitives.py [-rd out=build] [-rd cells="cascode tie_ring"]
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root))

from lavwideband.library import instances  # noqa: E402

folder = Path(globals().get("out", str(root / "build")))
chosen = globals().get("cells", "").split()
built = instances()
unknown = [name for name in chosen if name not in built]
if unknown:
    print(f"build_primitives: no such cell: {' '.join(unknown)}")
    sys.exit(1)

for name, instance in built.items():
    if chosen and name not in chosen:
        continue
    instance.write_views(folder)
    # the substrate-tie rule reads the net of each cell's tie from here
    (folder / "ties").mkdir(parents=True, exist_ok=True)
    (folder / "ties" / f"{name}.net").write_text(instance.tie + "\n")
    print(f"build_primitives: wrote {name}")
