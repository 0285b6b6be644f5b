"""Plots I_OUT against V_OUT of one extracted unit from `signoff sim signoff/dac6_unary.toml unit`."""
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "dac6_unary.sim.unit" / "spec" / "unit"
CORNERS = ("tt", "ss_cold", "ff_hot")


def read(corner):
    path = RUNS / corner / "unit_iv.txt"
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        sys.exit(f"{path}: {error}; run `signoff sim signoff/dac6_unary.toml unit` first")
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        sys.exit(f"{path}: expected two columns of the output sweep")
    return data[:, 0], data[:, 1]


def main():
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        vout, iout = read(corner)
        middle = numpy.interp(1.65, vout, iout)
        change = 100 * (iout.max() - iout.min()) / middle
        axes.plot(vout, 100 * (iout / middle - 1), label=f"{corner}, {1e6 * middle:.4f} uA at 1.65 V, {change:.3f}% over the range")
    axes.set_xlabel("V(IOUT) (V)")
    axes.set_ylabel("I(IOUT) from its value at 1.65 V (%)")
    axes.set_title("One extracted unit with its remote bias, T high, VDD of the corner")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "unit_cell_iv.png", dpi=120)


if __name__ == "__main__":
    main()
