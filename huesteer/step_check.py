import re
import shutil
from pathlib import Path

from huesteer import InputError, spice

DECK_FILES = ("run.sp", "cells.spice")
FIGURES = ("rise_ns", "fall_ns", "settle_ns", "kick_vbn_mv", "kick_vbc_mv")
LIMIT = 0.05                 # relative move of each figure when the step is halved
TRAN = re.compile(r"(?im)^(\s*tran\s+)(\S+)(\s+\S+.*)$")


def say(text):
    print(f"step-check: {text}", flush=True)


def figure_names(text):
    """Figures named on the command line, with commas between them."""
    names = tuple(name.strip() for name in text.split(","))
    if not all(re.fullmatch(r"[a-z_][a-z0-9_]*", name) for name in names):
        raise InputError(f"--figures {text!r} is not a list of figure names with commas between them")
    return names


def seconds(text):
    """A SPICE time such as 0.1n, in seconds."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", text.lower())
    if not match:
        raise InputError(f"tran step {text!r} is not a time")
    return float(match[1]) * scale.get(match[2], 1.0)


def halved(deck, source):
    """The deck with the step of its one tran line halved, and the largest step too where the line gives one."""
    found = TRAN.findall(deck)
    if len(found) != 1:
        raise InputError(f"{source}: {len(found)} tran lines, the check needs exactly one")
    step = seconds(found[0][1])
    times = found[0][2].split()
    flags = [field for field in times if field.lower() == "uic"]
    times = [field for field in times if field.lower() != "uic"]
    if not 1 <= len(times) <= 3:
        raise InputError(f"{source}: the tran line holds {len(times) + 1} times, not step, stop, start and largest step")
    if len(times) == 3:
        times[2] = f"{seconds(times[2]) / 2:g}"
    return TRAN.sub(lambda match: f"{match[1]}{step / 2:g} " + " ".join(times + flags), deck), step


def compare(signed, finer, names=FIGURES, limit=LIMIT):
    """(name, value, value at half the step, relative move) of each figure, and the failures."""
    rows, failures = [], []
    for name in names:
        for values, what in ((signed, "the sign-off run"), (finer, "the run at half the step")):
            if name not in values:
                raise InputError(f"{what} printed no {name}")
        value, fine = signed[name], finer[name]
        if not value > 0 or not fine > 0:
            raise InputError(f"{name} is {value:g} and {fine:g}, not a positive figure")
        move = abs(fine - value) / value
        rows.append((name, value, fine, move))
        if not move < limit:
            failures.append(f"{name} moves {100 * move:.2f}% from {value:g} to {fine:g}, over {100 * limit:g}%")
    return rows, failures


def check(folder, work, names=FIGURES, limit=LIMIT):
    """Run a sign-off settling run again at half its time step and hold every figure within limit."""
    folder, work = Path(folder), Path(work)
    for file in DECK_FILES + ("run.log",):
        if not (folder / file).is_file():
            raise InputError(f"{folder}: {file} is missing (has the sign-off run been made?)")
    signed = spice.parse((folder / "run.log").read_text(), folder / "run.log")
    deck, step = halved((folder / "run.sp").read_text(), folder / "run.sp")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    finer = spice.run(deck, work, name="run")
    rows, failures = compare(signed, finer, names, limit)
    say(f"{folder}: step {step * 1e9:g} ns against {step * 0.5e9:g} ns")
    for name, value, fine, move in rows:
        say(f"  {name}: {value:.4g} against {fine:.4g}, {100 * move:.2f}%")
    for failure in failures:
        say(f"FAIL: {failure}")
    say("FAIL" if failures else "PASS")
    return 1 if failures else 0
