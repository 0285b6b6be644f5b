import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from huesteer import InputError, ToolError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dac6_unary.limits.toml"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# ngspice stops a run that takes longer than this; a run that hits it fails
RUN_LIMIT_S = 600

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# name = value, as print, echo and meas write it (meas adds "at= ..." or "from= ... to= ...")
VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]@#:]*)\s*=\s*([-+0-9.eE]+|nan|inf)(\s+(at|from|to|targ|trig)\s*=.*)?\s*$")


class SpiceError(ToolError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    nf: int = 1
    fingers: int = 1  # separate devices in parallel, w each

    def instance(self, name, drain, gate, source, body):
        model = NFET if self.kind == "nfet" else PFET
        return f"{name} {drain} {gate} {source} {body} {model} W={self.w:g} L={self.l:g} nf={self.nf} m=1"

    def instances(self, name, drain, gate, source, body):
        """One line per finger, each a kit device of its own."""
        if self.fingers == 1:
            return [self.instance(name, drain, gate, source, body)]
        return [self.instance(finger_name(name, k), drain, gate, source, body) for k in range(1, self.fingers + 1)]


def finger_name(name, finger):
    return f"{name}F{finger}"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """The specification's corners, read from the locked limits."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: can't read the corners: {error}") from None
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in table.get("corner", [])]
    if not found:
        raise SpiceError(f"{path}: no [[corner]] entries")
    return {corner.name: corner for corner in found}


def spec_max(name, path=LIMITS):
    """max of one row of the locked limits."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: can't read the row {name}: {error}") from None
    rows = [row for row in table.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1:
        raise SpiceError(f"{path}: {len(rows)} rows named {name}, expected one")
    value = rows[0].get("max")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SpiceError(f"{path}: row {name} has max = {value!r}, not a positive number")
    return float(value)


def model_library():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"model library not found: {path} (is PDK_ROOT set?)")
    return path


def header(corner, vdd=None, mismatch=False):
    section = corner.process + ("_mm" if mismatch else "")
    return (f".lib {model_library()} {section}\n"
            f".temp {corner.temp}\n"
            f".param vdd={corner.vdd if vdd is None else vdd}\n")


def run(deck, folder, name="deck"):
    """Run one deck in batch mode in its own folder and return the printed name = value pairs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_LIMIT_S, env={**os.environ, "HOME": str(folder)})
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice ran past {RUN_LIMIT_S} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)\berror\b|could not find|singular matrix|no convergence|timestep too small", line)]
    if result.returncode != 0 or bad:
        raise SpiceError(f"{path}: ngspice failed (exit {result.returncode}): {' | '.join(bad[:3])}")
    return parse(log, path)


def parse(text, source="output"):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            key = match[1].lower()
            try:
                values[key] = float(match[2])
            except ValueError:
                raise SpiceError(f"{source}: unparsed value in '{line.strip()}'") from None
    return values


def require(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{source}: ngspice printed no value for {', '.join(missing)}")
    bad = [name for name in names if values[name] != values[name] or abs(values[name]) == float("inf")]
    if bad:
        raise SpiceError(f"{source}: non-finite value for {', '.join(bad)}")
    return [values[name] for name in names]


def workers():
    """ngspice runs at a time: HUESTEER_JOBS, or the cores that this process may run on.

    os.cpu_count() counts every core of the machine, so a run confined to two of eight cores (taskset, a CI
    runner's cpuset) would start eight decks on two cores, each taking about 30% more CPU time (design review).
    """
    found = os.environ.get("HUESTEER_JOBS")
    if found is None:
        return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)
    try:
        jobs = int(found)
    except ValueError:
        raise InputError(f"HUESTEER_JOBS = {found!r} is not a whole number of ngspice runs") from None
    if jobs < 1:
        raise InputError(f"HUESTEER_JOBS = {jobs} is under one ngspice run")
    return jobs


def run_many(jobs):
    """Run (deck, folder, name) jobs, one ngspice thread each, and return their values in order."""
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
