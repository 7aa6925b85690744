# python3 scripts/line_table.py [WIDTH ...]: the line model's figures for the widths the amplifier uses, as an RST table
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lavwideband import linemodel, stack  # noqa: E402

WIDTHS = (3.0, 4.0, 8.0)
COLUMNS = (
    ("Width (um)", "width_um", "{:g}"),
    ("Z0 (ohm)", "z0_ohm", "{:.1f}"),
    ("eps_eff", "permittivity", "{:.3f}"),
    ("eps_eff, slab", "slab_permittivity", "{:.3f}"),
    ("R' at 40 GHz (ohm/mm)", "r_ohm_per_mm", "{:.2f}"),
    ("L' (pH/um)", "l_ph_per_um", "{:.4f}"),
    ("C' (fF/um)", "c_ff_per_um", "{:.4f}"),
    ("Delay (ps/mm)", "delay_ps_per_mm", "{:.3f}"),
)


def rows(widths, kit):
    for width in widths:
        table = linemodel.line(width, kit).table()
        yield [form.format(table[key]) for _, key, form in COLUMNS]


def rst(widths=WIDTHS, kit=None):
    kit = kit or stack.read()
    cells = [[title for title, _, _ in COLUMNS]] + list(rows(widths, kit))
    sizes = [max(len(row[index]) for row in cells) for index in range(len(COLUMNS))]
    rule = "  ".join("=" * size for size in sizes)
    lines = [rule, "  ".join(cell.ljust(size) for cell, size in zip(cells[0], sizes)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(size) for cell, size in zip(row, sizes)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule]) + "\n"


if __name__ == "__main__":
    print(rst(tuple(float(width) for width in sys.argv[1:]) or WIDTHS), end="")
