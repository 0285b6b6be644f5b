import json
import math
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from huesteer import InputError, ToolError, mismatch, predict, schematic, spice
from huesteer.models import Models

UNITS = 400
SEED = 1301
OUTPUT_VOLTAGE = 1.65
OWN_TOLERANCE = 0.15  # own Monte Carlo against the prediction
REPORT_FACTOR = 1.5  # sign-off's figure against the prediction, either way
BIAS_ERROR_MAX = 0.10  # mean unit current against lsb_current
ROW = "unit_mismatch"


@dataclass(frozen=True)
class Comparison:
    name: str
    measured: float
    predicted: float
    low: float
    high: float
    unit: str = "%"

    @property
    def ratio(self):
        if not (finite_positive(self.measured) and finite_positive(self.predicted)):
            return math.nan
        return self.measured / self.predicted

    @property
    def passed(self):
        return self.low <= self.ratio <= self.high

    def __str__(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{self.name}: {self.measured:.4g} {self.unit} against predicted {self.predicted:.4g} {self.unit}, "
                f"ratio {self.ratio:.3f} (limits {self.low:.3f} to {self.high:.3f}): {verdict}")


def finite_positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def within(name, measured, predicted, tolerance=OWN_TOLERANCE):
    return Comparison(name, measured, predicted, 1 - tolerance, 1 + tolerance)


def within_factor(name, measured, predicted, factor=REPORT_FACTOR):
    return Comparison(name, measured, predicted, 1 / factor, factor)


def say(text):
    print(f"check-sigma: {text}", flush=True)


# OWN MONTE CARLO
def deck(netlists, units, ibn, ibc, seed=SEED):
    corner = spice.corners()[predict.CORNER]
    lines = [f"* unit currents of {units} unit cells on one remote bias, mismatch at {corner.name}",
             spice.header(corner, mismatch=True).rstrip(),
             f".option seed={seed}",
             f".include {Path(netlists).resolve() / 'remote_bias.spice'}",
             f".include {Path(netlists).resolve() / 'unit_cell.spice'}",
             "Vdd vdd 0 {vdd}",
             f"Ibn vdd ibn {ibn:g}",
             f"Ibc vdd ibc {ibc:g}",
             "Xbias ibn ibc 0 remote_bias",
             f"Voutb outb 0 {OUTPUT_VOLTAGE}"]
    for index in range(units):
        lines += [f"Vout{index} out{index} 0 {OUTPUT_VOLTAGE}",
                  f"Xunit{index} vdd ibn ibc out{index} outb vdd 0 unit_cell"]
    probe = f"@m.xunit0.{spice.finger_name('xmcs', 1)}.m{spice.NFET}"
    lines += [".control", "set numdgt=10", "op", "print all",
              f"let cs_gm_over_id = {probe}[gm] / {probe}[id]", "print cs_gm_over_id", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(values, units, source):
    """Unit currents and gm/I_D of the first unit's M_cs."""
    names = [f"vout{index}#branch" for index in range(units)]
    # the unit sinks current out of each output source
    currents = -np.array(spice.require(values, names, source))
    if np.any(currents <= 0):
        raise spice.SpiceError(f"{source}: {int(np.sum(currents <= 0))} units carry no current into IOUT")
    gm_over_id, = spice.require(values, ["cs_gm_over_id"], source)
    return currents, gm_over_id


def bias_currents(sizing):
    """IBN and IBC of the sizing; IBN must be one unit current for each remote stack."""
    table = tomllib.loads(Path(sizing).read_text())
    design = table.get("design", {})
    found = []
    for key in ("ibn", "ibc", "lsb_current"):
        value = design.get(key)
        if not finite_positive(value):
            raise InputError(f"{sizing}: [design] {key} must be a positive current, found {value!r}")
        found.append(float(value))
    ibn, ibc, unit = found
    _, copies = schematic.read_structure(sizing)
    if not math.isclose(ibn, copies * unit, rel_tol=1e-6):
        raise InputError(f"{sizing}: [design] ibn = {ibn:g} A, but the remote bias holds {copies} stacks of "
                         f"{unit:g} A")
    return ibn, ibc


def own_monte_carlo(sizing, workdir, units=UNITS, seed=SEED):
    """Currents of units unit cells, written from the sizing by the schematic writer, in one mismatch deck."""
    workdir = Path(workdir)
    ibn, ibc = bias_currents(sizing)
    schematic.write(sizing, workdir / "xschem", workdir / "netlist", cells=("unit_cell", "remote_bias"))
    folder = workdir / "spice"
    values = spice.run(deck(workdir / "netlist", units, ibn, ibc, seed), folder, "units")
    return read_currents(values, units, folder / "units.out")


# SIGN-OFF REPORT
def report_figure(path):
    """The unit_mismatch figure of a sign-off report.json, as (name, sigma in %)."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: no such report") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: can't read the report: {error}") from None
    checks = data.get("checks") if isinstance(data, dict) else None
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict):
        raise InputError(f"{path}: the report has no spec check")
    figures = spec.get("figures")
    if not isinstance(figures, dict):
        raise InputError(f"{path}: the spec check has no figures")

    # an extracted figure is preferred to one taken on the schematic
    for name in (f"spec.{ROW}", f"spec.{ROW}.schematic"):
        if name not in figures:
            continue
        entry = figures[name]
        value = entry.get("value") if isinstance(entry, dict) else None
        if not finite_positive(value):
            raise InputError(f"{path}: {name} is {value!r}, not a positive sigma in %")
        overall = data.get("figures", {}).get(name) if isinstance(data.get("figures"), dict) else None
        if overall is not None and overall != value:
            raise InputError(f"{path}: {name} is {value!r} in the spec check but {overall!r} among the figures")
        return name, float(value)
    notes = [note for note in spec.get("notes", []) if isinstance(note, str) and f"row {ROW}" in note]
    raise InputError(f"{path}: the spec check has no {ROW} figure" + (f" ({notes[0]})" if notes else ""))


# COMMAND
def main(sizing: Path, report: Path | None, workdir: Path, models=None, units=UNITS):
    comparisons = []
    failures = []
    try:
        array = predict.read_sizing(sizing)
        models = models or Models.load()
        sigma = mismatch.unit_sigma(models, predict.CORNER, array.width, array.length, array.lsb_current)
    except (InputError, ToolError) as error:
        say(f"no prediction: {error}: FAIL")
        return False
    say(f"predicted unit sigma {sigma * 100:.3f} % for M_cs {array.width:g}/{array.length:g} um at "
        f"{array.lsb_current * 1e6:g} uA ({predict.CORNER})")

    start = time.monotonic()
    try:
        currents, gm_over_id = own_monte_carlo(sizing, workdir, units)
        mean = currents.mean()
        if abs(mean / array.lsb_current - 1) > BIAS_ERROR_MAX:
            raise InputError(f"mean unit current {mean * 1e6:.4f} uA is more than {BIAS_ERROR_MAX:.0%} from "
                             f"lsb_current, so the bench is not biased as designed")
        measured = currents.std(ddof=1) / mean
        spread = 1.96 / math.sqrt(2 * (units - 1))
        say(f"own Monte Carlo: {units} unit cells in {time.monotonic() - start:.0f} s, mean {mean * 1e6:.4f} uA, "
            f"sigma {measured * 100:.3f} % (95% interval about +-{spread:.0%} of it)")
        table = models.gm_over_id("nfet", predict.CORNER, array.length,
                                  array.lsb_current * array.length / array.width)
        say(f"M_cs of the first unit runs at gm/I_D {gm_over_id:.3f} 1/V, the prediction takes {table:.3f} 1/V "
            f"from the table at V_DS = {models.drain:g} V")
        comparisons.append(within(f"own Monte Carlo unit sigma ({units} units, seed {SEED})",
                                  measured * 100, sigma * 100))
    except (InputError, ToolError) as error:
        failures.append(f"own Monte Carlo can't run: {error}")

    if report is not None:
        try:
            name, figure = report_figure(report)
            expected = predict.simulate(array.order, array.rows, array.columns, sigma).unit_mismatch_pct
            comparisons.append(within_factor(f"sign-off {name}", figure, expected))
        except InputError as error:
            failures.append(f"sign-off {ROW} can't be compared: {error}")

    for comparison in comparisons:
        say(str(comparison))
    for failure in failures:
        say(f"{failure}: FAIL")
    passed = not failures and bool(comparisons) and all(comparison.passed for comparison in comparisons)
    say("PASS" if passed else "FAIL")
    return passed
