import statistics
from pathlib import Path

from huesteer import InputError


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


def main(folder, budget):
    times = sample_times(folder)
    seconds = [value for _, value in times]
    longest = max(times, key=lambda item: item[1])
    print(f"{Path(folder).name}: {len(times)} runs, mean {statistics.mean(seconds):.1f} s, "
          f"longest {longest[1]:.1f} s ({longest[0]}), budget {budget:g} s a sample")
    over = [name for name, value in times if value > budget]
    if over:
        # Wall time of parallel runs on a shared machine, so it is reported, not gated
        print(f"note: {len(over)} runs took longer than {budget:g} s: {', '.join(over[:5])}")
    return over
