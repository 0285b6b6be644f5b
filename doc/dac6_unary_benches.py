"""Draws the bench plots in doc/ from the run folders of `signoff run signoff/dac6_unary.toml`."""
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "dac6_unary" / "spec"
CORNERS = ("tt", "ss_cold", "ff_hot")
UNITS = 63


def read(path, rows=None):
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        sys.exit(f"{path}: {error}; run `signoff run signoff/dac6_unary.toml` first")
    if data.ndim != 2 or data.shape[1] < 2 or (rows and len(data) != rows):
        sys.exit(f"{path}: expected two columns{f' and {rows} rows' if rows else ''}")
    return data[:, 0], data[:, 1]


def full_scale(bench, x_label, name):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        x, current = read(RUNS / bench / corner / f"{bench}_iout.txt")
        axes.plot(x, 1e6 * current, label=corner)
    axes.set_xlabel(x_label)
    axes.set_ylabel("full-scale current (uA)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=110)


def linearity(corner="tt"):
    folders = sorted((RUNS / "linearity").glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        sys.exit(f"{RUNS / 'linearity'}: no {corner} samples")
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    codes = numpy.arange(UNITS + 1)
    for folder in folders:
        _, current = read(folder / "linearity_iout.txt", UNITS + 1)
        lsb = (current[-1] - current[0]) / UNITS
        upper.plot(codes[1:], numpy.diff(current) / lsb - 1, color="tab:blue", alpha=0.3, linewidth=0.8)
        lower.plot(codes, (current - current[0]) / lsb - codes, color="tab:orange", alpha=0.3, linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"{len(folders)} mismatch samples at {corner}, extracted tree and array")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "dac6_unary_linearity.png", dpi=110)


def main():
    full_scale("supply", "VDD (V)", "dac6_unary_supply.png")
    full_scale("compliance", "V(IOUT) (V)", "dac6_unary_compliance.png")
    linearity()


if __name__ == "__main__":
    main()
