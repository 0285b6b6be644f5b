"""Plots IBN and IBC against VDD and through the power ramp, from `signoff sim signoff/dac6_unary.toml tree`
and `signoff sim signoff/dac6_unary.toml tree_ramp`."""
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
CORNERS = ("tt", "ss_cold", "ff_hot")


def read(bench, corner, name, columns):
    path = RUNS / f"dac6_unary.sim.{bench}" / "spec" / bench / corner / name
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        sys.exit(f"{path}: {error}; run `signoff sim signoff/dac6_unary.toml {bench}` first")
    if data.ndim != 2 or data.shape[1] < columns or len(data) < 10:
        sys.exit(f"{path}: expected {columns} columns of a sweep")
    return data


def main():
    figure, (supply, ramp) = pyplot.subplots(1, 2, figsize=(10.0, 4.0))
    for corner in CORNERS:
        data = read("tree", corner, "tree_supply.txt", 4)
        vdd, ibn, ibc = data[:, 0], data[:, 1], data[:, 3]
        line, = supply.plot(vdd, 1e6 * ibn, label=f"IBN, {corner}")
        supply.plot(vdd, 1e6 * ibc, linestyle="--", color=line.get_color(), label=f"IBC, {corner}")

        data = read("tree_ramp", corner, "tree_ramp.txt", 6)
        ramp.plot(1e6 * data[:, 0], 1e6 * data[:, 3], color=line.get_color(), label=f"IBN, {corner}")
        ramp.plot(1e6 * data[:, 0], 1e6 * data[:, 5], linestyle="--", color=line.get_color(), label=f"IBC, {corner}")
    supply.set_xlabel("VDD (V)")
    supply.set_ylabel("current into the remote bias (uA)")
    supply.set_title("IBN and IBC against VDD")
    supply.grid(True, alpha=0.3)
    supply.legend(fontsize=7, ncol=2)

    ramp.set_xlabel("time (us)")
    ramp.set_ylabel("current into the remote bias (uA)")
    ramp.set_title("Power-up, VDD from 0 in 10 us")
    ramp.grid(True, alpha=0.3)
    ramp.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "bias_tree.png", dpi=110)


if __name__ == "__main__":
    main()
