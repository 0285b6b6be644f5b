import re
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
TIMED = ("ramp_fast", "ramp_slow", "held", "dip")
BAND = 0.02      # of the operating point, as the start-up rows


def read(folder, name):
    path = folder / name
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        sys.exit(f"{path}: {error}; run `signoff run signoff/beta_reference.toml` first")
    if data.ndim != 2 or data.shape[1] < 4 or len(data) < 10:
        sys.exit(f"{path}: expected time, VDD, time and IREF")
    return data


def operating_point(folder):
    """IREF (A) of the bench's own operating point, from its run log."""
    path = folder / "run.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        sys.exit(f"{path}: {error}")
    found = re.findall(r"^iref_ua\s*=\s*(\S+)\s*$", text, re.M)
    try:
        value = float(found[-1]) * 1e-6
    except (IndexError, ValueError):
        sys.exit(f"{path}: no iref_ua printed")
    if not value > 0:
        sys.exit(f"{path}: iref_ua = {found[-1]} is not a current")
    return value


def settled(data, target):
    """(time, VDD) of the first sample from which IREF stays within BAND of target."""
    outside = numpy.flatnonzero(numpy.abs(data[:, 3] / target - 1) > BAND)
    start = 0 if len(outside) == 0 else outside[-1] + 1
    if start >= len(data):
        raise ValueError(f"IREF ends {100 * (data[-1, 3] / target - 1):+.2f}% from its operating point")
    return data[start, 0], data[start, 1]


def times(run):
    """Print when each start-up bench settles at every corner of a sign-off run."""
    found = {bench: sorted(path.name for path in (run / "spec" / bench).glob("*") if path.is_dir()) for bench in TIMED}
    if not any(found.values()):
        sys.exit(f"{run / 'spec'}: no start-up bench run; run signoff first")
    for bench, corners in found.items():
        if not corners:
            print(f"{bench:10} not in this run")
        for corner in corners:
            folder = run / "spec" / bench / corner
            try:
                time, vdd = settled(read(folder, f"{bench}.txt"), operating_point(folder))
            except ValueError as error:
                sys.exit(f"{folder}: {error}")
            line = f"{bench:10} {corner:26} within {100 * BAND:g}% from {time * 1e6:9.2f} us, VDD {vdd:.2f} V"
            if bench == "dip":
                line += f", least IREF {read(folder, 'dip.txt')[:, 3].min() * 1e6:.3f} uA"
            print(line)


def main():
    if sys.argv[1:2] == ["--times"]:
        times(Path(sys.argv[2]) if len(sys.argv) > 2 else RUN)
        return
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
