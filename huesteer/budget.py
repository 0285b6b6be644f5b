import re
from pathlib import Path

from huesteer import InputError

CODES = 64
ITERATION_LIMIT = 25          # Newton iterations of one code of the linearity deck
TOTAL = re.compile(r"Total iterations = (\d+)")
# ngspice notes every gmin or source stepping it starts, in a sweep point's fallback as in an operating point
FALLBACK = re.compile(r"gmin|source stepping", re.IGNORECASE)


def code_iterations(log):
    """Newton iterations of every code of one linearity run, and the codes that fell back to stepping.

    The deck prints ngspice's running total once before its first code and once after each code."""
    log = Path(log)
    try:
        text = log.read_text()
    except OSError as error:
        raise InputError(f"{log}: can't read the log: {error.strerror or error}") from None
    totals, fallbacks = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        if "Total iterations" in line:
            match = TOTAL.fullmatch(line.strip())
            if not match:
                raise InputError(f"{log}: line {number} is not an iteration count: {line.strip()[:60]!r}")
            totals.append(int(match.group(1)))
        elif totals and FALLBACK.search(line):
            fallbacks.append(len(totals) - 1)
    if len(totals) != CODES + 1:
        raise InputError(f"{log}: {len(totals)} iteration counts, not {CODES + 1} (one before the codes and one a code)")
    counts = [after - before for before, after in zip(totals, totals[1:])]
    if any(count <= 0 for count in counts):
        raise InputError(f"{log}: the iteration count does not grow from code to code")
    return counts, sorted(set(fallbacks))


def worst_code(folder):
    """(iterations, run, code) of the code with the most Newton iterations over every run of the bench,
    and the (run, code) pairs that fell back to stepping."""
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no run folders (has the sign-off run been made?)")
    runs = sorted(path for path in folder.iterdir() if path.is_dir())
    if not runs:
        raise InputError(f"{folder}: no run folders")
    worst, fallbacks = None, []
    for run in runs:
        counts, fell = code_iterations(run / "run.log")
        fallbacks += [(run.name, code) for code in fell]
        code = max(range(CODES), key=lambda index: counts[index])
        if worst is None or counts[code] > worst[0]:
            worst = (counts[code], run.name, code)
    return worst, fallbacks, len(runs)


def ngspice_runs(folder):
    """Number of ngspice runs in a sign-off run folder, one deck each."""
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no sign-off run folder")
    runs = sum(1 for _ in folder.rglob("run.sp"))
    if not runs:
        raise InputError(f"{folder}: holds no ngspice run")
    return runs


def main(folder, bench="spec/linearity"):
    """Print the run count of one block's sign-off; True if every linearity code held the iteration limit."""
    folder = Path(folder)
    print(f"{folder.name} sign-off: {ngspice_runs(folder)} ngspice runs")
    (iterations, run, code), fallbacks, runs = worst_code(folder / bench)
    print(f"{bench}: {runs} runs, worst code {iterations} Newton iterations ({run}, code {code}), "
          f"limit {ITERATION_LIMIT}")
    passed = True
    if iterations > ITERATION_LIMIT:
        print(f"FAIL: {run} code {code} took {iterations} Newton iterations, over {ITERATION_LIMIT}")
        passed = False
    if fallbacks:
        named = ", ".join(f"{name} code {index}" for name, index in fallbacks[:5])
        print(f"FAIL: {len(fallbacks)} codes fell back to gmin or source stepping: {named}")
        passed = False
    return passed
