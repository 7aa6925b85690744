# python3 scripts/loop_table.py: the CB-base loop and the damping branch's loop of every library cascode, as Markdown tables
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lavwideband.library import instances  # noqa: E402

PARTS = ("column", "run", "plate", "return")
BRANCH_PARTS = ("column", "feed", "drop", "resistor", "rise", "lead", "plate", "return")


def cascodes():
    return {name: instance for name, instance in instances().items() if instance.kind == "cascode"}


def figures(loop, names):
    parts = {part.name: part.henry * 1e12 for part in loop.parts}
    return " | ".join(f"{parts[name]:.2f} pH" for name in names) + f" | {loop.picohenry:.2f} pH"


def table():
    lines = ["| Cell | Decap | " + " | ".join(PARTS) + " | L_b |", "|---|---|" + "---|" * (len(PARTS) + 1)]
    for name, instance in cascodes().items():
        lines.append(f"| `{name}` | {instance.decap:g} pF | {figures(instance.loop(), PARTS)} |")
    return "\n".join(lines)


def branch_table():
    lines = ["| Cell | " + " | ".join(BRANCH_PARTS) + " | Branch |", "|---|" + "---|" * (len(BRANCH_PARTS) + 1)]
    for name, instance in cascodes().items():
        lines.append(f"| `{name}` | {figures(instance.branch_loop(), BRANCH_PARTS)} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table())
    print()
    print(branch_table())
