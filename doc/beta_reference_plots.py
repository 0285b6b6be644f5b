import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "beta_reference"
CORNERS = ("tt", "ss_cold", "ff_hot")
BENCHES = (("ramp_fast", "10 us ramp from every node at 0", 1e6, "us"),
           ("ramp_slow", "1 ms ramp from every node at 0", 1e3, "ms"),
           ("held", "full VDD from the held zero-current state", 1e6, "us"))


def read(folder, name):
    path = folder / name
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        sys.exit(f"{path}: {error}; run `signoff run signoff/beta_reference.toml` first")
    if data.ndim != 2 or data.shape[1] < 4 or len(data) < 10:
        sys.exit(f"{path}: expected time, VDD, time and IREF")
    return data


def main():
    figure, panels = pyplot.subplots(1, 3, figsize=(13.0, 4.0))
    for panel, (bench, title, scale, unit) in zip(panels, BENCHES):
        for corner in CORNERS:
            data = read(RUN / "spec" / bench / corner, f"{bench}.txt")
            panel.plot(scale * data[:, 0], 1e6 * data[:, 3], label=corner)
        if bench == "held":
            data = read(RUN / "faults" / "start_up_removed" / "run" / "spec" / "held" / "ss_cold", "held.txt")
            panel.plot(scale * data[:, 0], 1e6 * data[:, 3], linestyle="--", color="black",
                       label="ss_cold, start-up removed")
        panel.set_title(title, fontsize=10)
        panel.set_xlabel(f"time ({unit})")
        panel.set_ylabel("IREF (uA)")
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("beta_reference_start_up.png"), dpi=110)


if __name__ == "__main__":
    main()
