# python3 scripts/line_table.py [--ladder] [WIDTH ...]: the line model's figures for the widths the amplifier uses, or
# the ladder's series resistance against the model's R', as an RST table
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
    ("R' at DC (ohm/mm)", "r_dc_ohm_per_mm", "{:.3f}"),
    ("R' at 10 GHz (ohm/mm)", "r_passband_ohm_per_mm", "{:.2f}"),
    ("R' at 40 GHz (ohm/mm)", "r_ohm_per_mm", "{:.2f}"),
    ("L' (pH/um)", "l_ph_per_um", "{:.4f}"),
    ("C' (fF/um)", "c_ff_per_um", "{:.4f}"),
    ("Delay (ps/mm)", "delay_ps_per_mm", "{:.3f}"),
)


LADDER_FREQUENCIES = (1, 3, 5, 20, 30, 60, 100, 250)


def rows(widths, kit):
    for width in widths:
        table = linemodel.line(width, kit).table()
        yield [form.format(table[key]) for _, key, form in COLUMNS]


def ladder_rows(widths, kit):
    for width in widths:
        model = linemodel.line(width, kit)
        errors = [model.series_impedance(frequency * 1e9).real / model.resistance(frequency * 1e9) - 1
                  for frequency in LADDER_FREQUENCIES]
        yield [f"{width:g} um"] + [f"{100 * error:+.1f} %" for error in errors]


def grid(cells):
    sizes = [max(len(row[index]) for row in cells) for index in range(len(cells[0]))]
    rule = "  ".join("=" * size for size in sizes)
    lines = [rule, "  ".join(cell.ljust(size) for cell, size in zip(cells[0], sizes)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(size) for cell, size in zip(row, sizes)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule]) + "\n"


def rst(widths=WIDTHS, kit=None):
    kit = kit or stack.read()
    return grid([[title for title, _, _ in COLUMNS]] + list(rows(widths, kit)))


def ladder_rst(widths=WIDTHS, kit=None):
    kit = kit or stack.read()
    return grid([["Frequency (GHz)"] + [f"{frequency:g}" for frequency in LADDER_FREQUENCIES]]
                + list(ladder_rows(widths, kit)))


if __name__ == "__main__":
    arguments = sys.argv[1:]
    table = ladder_rst if "--ladder" in arguments else rst
    print(table(tuple(float(width) for width in arguments if width != "--ladder") or WIDTHS), end="")
