import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
from dac6_unary_layout import render  # noqa: E402
from huesteer import grouping  # noqa: E402


def grouping_map(found, png):
    """One square per grid place, coloured and labelled by the input that drives it."""
    figure, axes = plt.subplots(figsize=(6.4, 5.0))
    colours = plt.get_cmap("tab10")
    for index, (pin, group) in enumerate(zip(found.inputs, found.groups)):
        for row, column in group:
            axes.add_patch(plt.Rectangle((column, row), 0.95, 0.95, color=colours(index % 10)))
            axes.text(column + 0.475, row + 0.475, pin, ha="center", va="center", fontsize=7)
    for row, column in found.spare:
        axes.add_patch(plt.Rectangle((column, row), 0.95, 0.95, fill=False, hatch="//"))
    axes.set_xlim(0, found.columns)
    axes.set_ylim(0, found.rows)
    axes.set_aspect("equal")
    axes.set_xlabel("column")
    axes.set_ylabel("row")
    axes.set_title(f"{found.architecture} grouping of {found.bits} bits, {found.columns} by {found.rows} grid")
    figure.tight_layout()
    figure.savefig(png, dpi=110)


if __name__ == "__main__":
    grouping_map(grouping.build("binary", 6), ROOT / "doc" / "dac6_binary_grouping.png")
    render(ROOT / "build" / "gds" / "dac6_binary.gds", ROOT / "doc" / "dac6_binary_layout.png")
