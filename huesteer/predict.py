import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from huesteer import InputError, grouping as grouping_input, mismatch, read_sizing_file
from huesteer.spice import LIMITS

DRAWS = 10_000
SEED = 2718
CORNER = "tt"
MARGIN = 0.3  # design targets sit this fraction below the specification's limits
SPEC_ROWS = {"inl": "linearity.inl_lsb", "dnl": "linearity.dnl_lsb"}


@dataclass(frozen=True)
class Array:
    name: str
    lsb_current: float
    width: float  # M_cs, um
    length: float
    grouping: grouping_input.Grouping


@dataclass
class Statistics:
    dnl: np.ndarray  # largest |DNL| of each draw, LSB
    inl: np.ndarray  # largest |INL| of each draw, LSB
    unit_error: np.ndarray  # one unit's step of each draw, % of the mean LSB

    @property
    def dnl_3sigma(self):
        return three_sigma(self.dnl)

    @property
    def inl_3sigma(self):
        return three_sigma(self.inl)

    @property
    def unit_mismatch_pct(self):
        return float(np.std(self.unit_error, ddof=1))


def three_sigma(values):
    """The specification's statistic: mean + 3 sigma over the draws."""
    values = np.asarray(values, float)
    return float(values.mean() + 3 * values.std(ddof=1))


# SIZING FILE
def read_sizing(path):
    path = Path(path)
    table = read_sizing_file(path)

    def section(name):
        part = table.get(name)
        if not isinstance(part, dict):
            raise InputError(f"{path}: no [{name}] table")
        return part

    def positive(part, key, where, integer=False):
        value = part.get(key)
        kinds = (int,) if integer else (int, float)
        if isinstance(value, bool) or not isinstance(value, kinds) or not math.isfinite(value) or value <= 0:
            raise InputError(f"{path}: {where} {key} must be a positive {'whole ' if integer else ''}number, "
                             f"found {value!r}")
        return value

    design = section("design")
    devices = section("device")
    cs = devices.get("cs")
    if not isinstance(cs, dict):
        raise InputError(f"{path}: no [device.cs] table")
    if cs.get("kind", "nfet") != "nfet":
        raise InputError(f"{path}: [device.cs] must be an nfet, found {cs.get('kind')!r}")
    try:
        found = grouping_input.read(table.get("array"), str(path))
    except InputError as error:
        raise InputError(str(error)) from None

    # matching follows the area of all fingers together
    fingers = positive(cs, "fingers", "[device.cs]", integer=True) if "fingers" in cs else 1
    return Array(str(design.get("name", path.stem)), float(positive(design, "lsb_current", "[design]")),
                 fingers * float(positive(cs, "w", "[device.cs]")), float(positive(cs, "l", "[device.cs]")),
                 found)


def spec_limits(path=LIMITS):
    """Largest |INL| and |DNL| that the specification allows, in LSB."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: can't read the limits: {error}") from None
    found = {}
    for row in table.get("spec", []):
        for name, figure in SPEC_ROWS.items():
            if row.get("figure") == figure and isinstance(row.get("max"), (int, float)):
                found[name] = float(row["max"])
    missing = [name for name in SPEC_ROWS if name not in found]
    if missing:
        raise InputError(f"{path}: no limit for {', '.join(missing)}")
    return found


# MONTE CARLO
def simulate(grouping, sigma, draws=DRAWS, seed=SEED, linear=(0.0, 0.0), quadratic=0.0):
    """Largest |DNL| and |INL| of each draw through the grouping's codes, with endpoint LSB.

    Units carry independent errors of relative sigma, plus an optional gradient over the grid:
    linear is the change per row and per column and quadratic the change per pitch^2 of distance
    from the centre, both as fractions of one unit.
    """
    rows, columns = grouping.rows, grouping.columns
    units = grouping.units
    rng = np.random.default_rng(seed)
    middle_row, middle_column = (rows - 1) / 2, (columns - 1) / 2
    row, column = np.mgrid[0:rows, 0:columns]
    gradient = (linear[0] * (row - middle_row) + linear[1] * (column - middle_column)
                + quadratic * ((row - middle_row) ** 2 + (column - middle_column) ** 2))
    cells = 1 + gradient + sigma * rng.standard_normal((draws, rows, columns))
    currents = np.stack([cells[:, [place[0] for place in group], [place[1] for place in group]].sum(axis=1)
                         for group in grouping.groups], axis=1)

    codes = currents @ grouping.codes().T
    lsb = codes[:, -1] / units
    inl = codes / lsb[:, None] - np.arange(units + 1)
    dnl = np.diff(codes, axis=1) / lsb[:, None] - 1
    return Statistics(dnl=np.abs(dnl).max(axis=1), inl=np.abs(inl).max(axis=1),
                      unit_error=100 * dnl[:, grouping.unit_code - 1])


def target_sigma(grouping, inl_target, dnl_target, draws=DRAWS, seed=SEED):
    """Largest unit sigma whose mean + 3 sigma meets both targets, and the row that binds."""
    sigma = 0.01
    for _ in range(4):
        found = simulate(grouping, sigma, draws, seed)
        scale = min(inl_target / found.inl_3sigma, dnl_target / found.dnl_3sigma)
        sigma *= scale
        if abs(scale - 1) < 1e-4:
            break
    found = simulate(grouping, sigma, draws, seed)
    binding = "inl" if inl_target / found.inl_3sigma < dnl_target / found.dnl_3sigma else "dnl"
    return sigma, binding


def design_targets(limits=None):
    limits = limits or spec_limits()
    return {name: (1 - MARGIN) * value for name, value in limits.items()}


def summary(grouping, sigma, corner=CORNER):
    """The [prediction] figures of a sizing at one unit sigma."""
    found = simulate(grouping, sigma)
    return {"corner": corner, "unit_sigma": sigma, "draws": DRAWS, "seed": SEED,
            "dnl_lsb": found.dnl_3sigma, "inl_lsb": found.inl_3sigma, "unit_mismatch_pct": found.unit_mismatch_pct}


# COMMAND
def say(text):
    print(f"predict: {text}", flush=True)


def main(sizing: Path, models=None, linear=(0.0, 0.0), quadratic=0.0):
    from huesteer.models import Models

    array = read_sizing(sizing)
    models = models or Models.load()
    table = mismatch.coefficients(models.source)
    sigma = mismatch.unit_sigma(models, CORNER, array.width, array.length, array.lsb_current, table=table)
    gm_over_id = models.gm_over_id("nfet", CORNER, array.length, array.lsb_current * array.length / array.width)
    found = simulate(array.grouping, sigma, linear=linear, quadratic=quadratic)
    limits = spec_limits()
    targets = design_targets(limits)
    target, binding = target_sigma(array.grouping, targets["inl"], targets["dnl"])

    gradient = "no gradient" if not (any(linear) or quadratic) else \
        f"gradient {linear[0]:g} per row, {linear[1]:g} per column, {quadratic:g} per pitch^2"
    say(f"{array.name}: M_cs {array.width:g}/{array.length:g} um at {array.lsb_current * 1e6:g} uA, "
        f"gm/I_D {gm_over_id:.2f} 1/V at {CORNER}, A_VT {table['nfet'].a_vt * 1e3:.2f} mV um per pair")
    say(f"unit sigma {sigma * 100:.3f} % of the unit current")
    say(f"{DRAWS} draws, seed {SEED}, {gradient}, {array.grouping.columns} by {array.grouping.rows} grid in the "
        f"sizing's {array.grouping.architecture} grouping")
    for name, values in (("DNL", found.dnl), ("INL", found.inl)):
        key = name.lower()
        say(f"largest |{name}| mean {values.mean():.4f}, sigma {values.std(ddof=1):.4f}, "
            f"mean + 3 sigma {three_sigma(values):.4f} LSB (limit {limits[key]:g}, design target {targets[key]:.2f})")
    say(f"unit_mismatch, code {array.grouping.unit_code} minus code {array.grouping.unit_code - 1}: sigma {found.unit_mismatch_pct:.3f} % of the mean LSB")
    say(f"target_sigma for the design targets: {target:.4f} ({binding.upper()} binds)")
    return {"unit_sigma": sigma, "gm_over_id": gm_over_id, "statistics": found, "target_sigma": target,
            "binding": binding}
