# python3 scripts/loop_table.py: the three parts of the CB-base loop of every library cascode, as Markdown tables
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lavwideband.library import instances  # noqa: E402

PARTS = {
    "shared": ("rail", "stub", "via", "coupling"),
    "decap": ("column", "run", "plate", "return", "coupling"),
    "branch": ("strip", "resistor", "rise", "lead", "plate", "return", "coupling"),
}
TITLES = {"shared": "Shared", "decap": "Decap's own", "branch": "Branch's own"}


def cascodes():
    return {name: instance for name, instance in instances().items() if instance.kind == "cascode"}


def figures(loop, names):
    parts = {part.name: part.henry * 1e12 for part in loop.parts}
    if list(parts) != list(names):
        raise ValueError(f"loop parts {list(parts)} are not the table's {list(names)}")
    return " | ".join(f"{parts[name]:.2f} pH" for name in names) + f" | {loop.picohenry:.2f} pH |"


def table(key):
    names = PARTS[key]
    lines = ["| Cell | " + " | ".join(names) + f" | {TITLES[key]} |", "|---|" + "---|" * (len(names) + 1)]
    for name, instance in cascodes().items():
        lines.append(f"| `{name}` | {figures(instance.loops()[key], names)}")
    return "\n".join(lines)


def summary():
    lines = ["| Cell | Shared | Decap's own | Branch's own |", "|---|---|---|---|"]
    for name, instance in cascodes().items():
        loops = instance.loops()
        lines.append(f"| `{name}` | " + " | ".join(f"{loops[key].picohenry:.2f} pH" for key in PARTS) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    print("\n\n".join([summary()] + [table(key) for key in PARTS]))
