import shutil
import statistics
import time
from pathlib import Path

from huesteer import InputError, spice

# Files of a sign-off run folder that the lone run needs: the deck and the netlists it includes
DECK_FILES = ("run.sp", "cells.spice")
# The lone run prints fewer digits than sign-off's log
SAME_FIGURE_REL = 1e-5


def sample_times(folder):
    """(run, seconds) for every run folder of one bench, from its deck to the last line of its log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no run folders (has the sign-off run been made?)")
    times = []
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        deck, log = run / "run.sp", run / "run.log"
        if not deck.is_file() or not log.is_file():
            raise InputError(f"{run}: run.sp or run.log is missing")
        times.append((run.name, log.stat().st_mtime - deck.stat().st_mtime))
    if not times:
        raise InputError(f"{folder}: no run folders")
    return times


def same_figures(signed, alone, source):
    """Fail unless the lone run printed every figure of the sign-off run, to SAME_FIGURE_REL."""
    if not signed:
        raise InputError(f"{source}: the sign-off log holds no figures")
    for name, value in signed.items():
        if name not in alone:
            raise InputError(f"{source}: the lone run printed no {name}")
        if abs(alone[name] - value) > SAME_FIGURE_REL * max(abs(value), abs(alone[name]), 1e-12):
            raise InputError(f"{source}: the lone run gave {name} = {alone[name]:g}, "
                             f"the sign-off run {value:g}")


def run_alone(folder, name, work):
    """Run one sign-off run's deck again by itself, one ngspice thread; its wall time in seconds."""
    source, target = Path(folder) / name, Path(work) / name
    for file in DECK_FILES:
        if not (source / file).is_file():
            raise InputError(f"{source}: {file} is missing")
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for file in DECK_FILES:
        shutil.copy(source / file, target / file)
    signed = spice.parse((source / "run.log").read_text(), source / "run.log")
    start = time.monotonic()
    alone = spice.run((target / "run.sp").read_text(), target, name="run")
    seconds = time.monotonic() - start
    same_figures(signed, alone, source)
    return seconds


def main(folder, budget, work=None):
    times = sample_times(folder)
    seconds = [value for _, value in times]
    longest = max(times, key=lambda item: item[1])
    print(f"{Path(folder).name}: {len(times)} runs, mean {statistics.mean(seconds):.1f} s, "
          f"longest {longest[1]:.1f} s ({longest[0]}), budget {budget:g} s a sample")
    over = [name for name, value in times if value > budget]
    if over:
        # Wall time of parallel runs on a shared machine, so it is reported, not gated
        print(f"note: {len(over)} runs took longer than {budget:g} s: {', '.join(over[:5])}")
    if work is not None:
        seconds = run_alone(folder, longest[0], work)
        print(f"{longest[0]} run again alone: {seconds:.1f} s, the same figures as its sign-off run")
        if seconds > budget:
            print(f"note: {longest[0]} took longer than {budget:g} s alone")
    return over
