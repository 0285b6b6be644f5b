import json
import math
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from huesteer import InputError, ToolError, block, check_spread, mismatch, predict, schematic, spice
from huesteer.design import cell_names
from huesteer.fullscale import device_sigma
from huesteer.models import Models

STANDARD_ERROR = 0.02  # of the own Monte Carlo's sigma
DECKS = 4
# Each deck has its own remote bias, whose draw moves all its units together, so the sigma is pooled
# about each deck's own mean and every deck gives up one degree of freedom.
UNITS_PER_DECK = math.ceil((math.ceil(1 / (2 * STANDARD_ERROR ** 2)) + DECKS) / DECKS)
UNITS = DECKS * UNITS_PER_DECK
SEED = 1301  # first deck; deck k has SEED + k
OUTPUT_VOLTAGE = 1.65
OWN_TOLERANCE = 0.15  # own Monte Carlo against the prediction
REPORT_FACTOR = 1.5  # sign-off's figure against the prediction, either way
POOLED_TOLERANCE = 0.10  # pooled code steps of sign-off's samples against the prediction
GROUP_STANDARD_ERRORS = 3.0  # pooled group currents of a binary or segmented block against the prediction
BIAS_ERROR_MAX = 0.10  # mean unit current against lsb_current
ROW = "unit_mismatch"
SAMPLES_ROW = "dnl"  # the locked row whose linearity samples are pooled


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
def deck(netlists, units, ibn, ibc, seed=SEED, corner=predict.CORNER, drawn=True, cells=None):
    cells = cells or cell_names("dac6_unary")
    corner = spice.corners()[corner]
    lines = [f"* unit currents of {units} unit cells on one remote bias, {'mismatch' if drawn else 'nominal'} "
             f"at {corner.name}",
             spice.header(corner, mismatch=drawn).rstrip(),
             f".option seed={seed}",
             f".include {Path(netlists).resolve() / (cells['remote'] + '.spice')}",
             f".include {Path(netlists).resolve() / (cells['unit'] + '.spice')}",
             "Vdd vdd 0 {vdd}",
             f"Ibn vdd ibn {ibn:g}",
             f"Ibc vdd ibc {ibc:g}",
             f"Xbias ibn ibc 0 {cells['remote']}",
             f"Voutb outb 0 {OUTPUT_VOLTAGE}"]
    for index in range(units):
        lines += [f"Vout{index} out{index} 0 {OUTPUT_VOLTAGE}",
                  f"Xunit{index} vdd ibn ibc out{index} outb vdd 0 {cells['unit']}"]
    probe = f"@m.xunit0.{spice.finger_name('xmcs', 1)}.m{spice.NFET}"
    lines += [".control", "set numdgt=10", "op", "print all",
              f"let cs_gm_over_id = {probe}[gm] / {probe}[id]", "let cs_vds = v(xunit0.ncs)",
              "print cs_gm_over_id cs_vds", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(values, units, source):
    """Unit currents and gm/I_D of the first finger of the first unit's M_cs."""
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


def own_monte_carlo(sizing, workdir, units=UNITS_PER_DECK, decks=DECKS, seed=SEED):
    """Currents of units unit cells in each of decks mismatch decks, [deck, unit], and gm/I_D of the first.

    The netlists are written from the sizing by the schematic writer.
    """
    workdir = Path(workdir)
    ibn, ibc = bias_currents(sizing)
    cells = block.read(sizing).cells
    schematic.write(sizing, workdir / "xschem", workdir / "netlist", cells=(cells["unit"], cells["remote"]))
    jobs = [(deck(workdir / "netlist", units, ibn, ibc, seed + index, cells=cells), workdir / f"spice_{index}",
             "units")
            for index in range(decks)]
    found = [read_currents(values, units, folder / f"{name}.out")
             for (_, folder, name), values in zip(jobs, spice.run_many(jobs))]
    return np.array([currents for currents, _ in found]), found[0][1]


def pooled_deck_sigma(currents):
    """Relative sigma of the unit currents about each deck's own mean."""
    currents = np.atleast_2d(currents)
    errors = currents / currents.mean(axis=1, keepdims=True) - 1
    return math.sqrt(float(np.sum(errors ** 2)) / (errors.size - len(currents)))


def operating_points(sizing, workdir, corners):
    """gm/I_D of one M_cs finger and V_DS of M_cs in a unit on its remote bias, without mismatch, per corner."""
    workdir = Path(workdir)
    ibn, ibc = bias_currents(sizing)
    cells = block.read(sizing).cells
    schematic.write(sizing, workdir / "xschem", workdir / "netlist", cells=(cells["unit"], cells["remote"]))
    jobs = [(deck(workdir / "netlist", 1, ibn, ibc, corner=corner, drawn=False, cells=cells),
             workdir / f"op_{corner}", "unit") for corner in corners]
    found = {}
    for corner, (_, folder, name), values in zip(corners, jobs, spice.run_many(jobs)):
        gm_over_id, vds = spice.require(values, ["cs_gm_over_id", "cs_vds"], folder / f"{name}.out")
        if not (gm_over_id > 0 and vds > 0):
            raise spice.SpiceError(f"{folder / name}.out: M_cs at {corner} has gm/I_D {gm_over_id:g} 1/V and "
                                   f"V_DS {vds:g} V")
        found[corner] = (gm_over_id, vds)
    return found


def predictions(models, array, points):
    """Predicted unit sigma per corner from the fitted nfet coefficients at each corner's operating point."""
    table = mismatch.coefficients(models.source)
    return {corner: device_sigma(table, "nfet", gm_over_id, array.width, array.length)
            for corner, (gm_over_id, _) in points.items()}


# SIGN-OFF RUN FOLDERS
def pooled_sigma(sweeps):
    """Unit sigma relative to the mean LSB, pooled over every code step of every sample, and its step count.

    The endpoint LSB of a sample is the mean of its steps, so each sample gives up one degree of freedom.
    """
    sweeps = np.atleast_2d(np.asarray(sweeps, float))
    steps = np.diff(sweeps, axis=1)
    lsb = steps.mean(axis=1, keepdims=True)
    if sweeps.shape[1] < 3 or not np.all(lsb > 0):
        raise InputError("a linearity sample has no positive LSB")
    errors = steps / lsb - 1
    return math.sqrt(float(np.sum(errors ** 2)) / (errors.size - len(sweeps))), errors.size


def group_steps(grouping):
    """For each input, the first code that turns it on and the code with the same inputs on except that one."""
    codes = grouping.codes()
    found = {tuple(row): code for code, row in enumerate(codes)}
    steps = []
    for index, pin in enumerate(grouping.inputs):
        on = int(np.flatnonzero(codes[:, index])[0])
        below = codes[on].copy()
        below[index] = 0
        if tuple(below) not in found:
            raise InputError(f"no code turns {pin} on alone")
        steps.append((on, found[tuple(below)]))
    return steps


def group_currents(sweeps, grouping):
    """Current of every input group of every sample, [sample, input], from its code currents."""
    sweeps = np.atleast_2d(np.asarray(sweeps, float))
    if sweeps.shape[1] != 2 ** grouping.bits:
        raise InputError(f"a linearity sample holds {sweeps.shape[1]} codes, not the {2 ** grouping.bits} of "
                         f"{grouping.bits} bits")
    on, off = np.array(group_steps(grouping)).T
    return sweeps[:, on] - sweeps[:, off]


def pooled_group_sigma(sweeps, grouping):
    """Unit sigma relative to the mean unit, pooled over the input groups of every sample, and the group count.

    A group of w units carries w times the sample's mean unit current, with an error of sqrt(w) unit sigmas.
    The mean unit is the sum of the group currents over the units, so each sample gives up one degree of
    freedom whatever the weights.
    """
    currents = group_currents(sweeps, grouping)
    weights = np.array([grouping.weight(index) for index in range(len(grouping.inputs))], float)
    unit = currents.sum(axis=1, keepdims=True) / weights.sum()
    if len(weights) < 2 or not np.all(unit > 0):
        raise InputError("a linearity sample has no positive unit current")
    errors = (currents - weights * unit) / (unit * np.sqrt(weights))
    return math.sqrt(float(np.sum(errors ** 2)) / (errors.size - len(currents))), errors.size


def group_bound(freedom):
    """Largest |measured / predicted - 1| of a pooled sigma with this many degrees of freedom."""
    if freedom < 2:
        raise InputError(f"{freedom} degrees of freedom can't give a sigma")
    return GROUP_STANDARD_ERRORS / math.sqrt(2 * freedom)


def pooled_run(folder, limits=spice.LIMITS, grouping=None):
    """Pooled unit sigma of the sign-off run's linearity samples at each corner, {corner: (sigma, count)}.

    A unary block pools its code steps, a binary or segmented one its input groups.
    """
    samples, corners = check_spread.row_settings(limits, SAMPLES_ROW)
    sweeps = check_spread.collect(folder, corners, samples, read=check_spread.read_sweep)
    if grouping is None or grouping.architecture == "unary":
        return {corner: pooled_sigma(values) for corner, values in sweeps.items()}
    return {corner: pooled_group_sigma(values, grouping) for corner, values in sweeps.items()}


def sample_linearity(sweeps):
    """Largest |DNL| and |INL| of each sample, endpoint LSB, as sign-off reads them from its code currents."""
    sweeps = np.atleast_2d(np.asarray(sweeps, float))
    codes = sweeps.shape[1] - 1
    lsb = (sweeps[:, -1] - sweeps[:, 0]) / codes
    if codes < 2 or not np.all(lsb > 0):
        raise InputError("a linearity sample has no positive LSB")
    dnl = np.abs(np.diff(sweeps, axis=1) / lsb[:, None] - 1).max(axis=1)
    inl = np.abs((sweeps - sweeps[:, :1]) / lsb[:, None] - np.arange(codes + 1)).max(axis=1)
    return dnl, inl


def linearity_run(folder, limits, grouping, sigmas):
    """Sign-off's statistic of the largest |DNL| and |INL| at each corner against the prediction through the
    grouping at that corner's unit sigma, as comparisons."""
    samples, corners = check_spread.row_settings(limits, SAMPLES_ROW)
    sweeps = check_spread.collect(folder, corners, samples, read=check_spread.read_sweep)
    found = []
    for corner, values in sweeps.items():
        if corner not in sigmas:
            raise InputError(f"no prediction at {corner}")
        expected = predict.simulate(grouping, sigmas[corner])
        dnl, inl = sample_linearity(values)
        for name, measured, predicted in (("DNL", dnl, expected.dnl_3sigma), ("INL", inl, expected.inl_3sigma)):
            comparison = within_factor(f"largest |{name}| at {corner}, mean + 3 sigma of {len(measured)} samples",
                                       predict.three_sigma(measured), predicted)
            found.append(replace(comparison, unit="LSB"))
    return found


def limits_of(name):
    """The locked limits of a block."""
    path = spice.ROOT / "signoff" / f"{name}.limits.toml"
    if not path.is_file():
        raise InputError(f"{path}: no limits for block {name}")
    return path


def worst(comparisons):
    """The corner of {corner: comparison} whose ratio lies furthest from 1; on a tie, the first given."""
    if not comparisons:
        raise InputError("no corner to compare")
    return max(comparisons, key=lambda corner: abs(comparisons[corner].ratio - 1)
               if math.isfinite(comparisons[corner].ratio) else math.inf)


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
def main(sizing: Path, report: Path | None, workdir: Path, models=None, units=UNITS_PER_DECK,
         folder: Path | None = None):
    comparisons = []
    failures = []
    workdir = Path(workdir)
    try:
        array = predict.read_sizing(sizing)
        models = models or Models.load()
        corners = list(spice.corners())
        points = operating_points(sizing, workdir, corners)
        sigmas = predictions(models, array, points)
    except (InputError, ToolError) as error:
        say(f"no prediction: {error}: FAIL")
        return False
    if predict.CORNER not in sigmas:
        say(f"no prediction at {predict.CORNER}: FAIL")
        return False
    fingers, _ = schematic.read_structure(sizing)
    say(f"M_cs {fingers} x {array.width / fingers:g}/{array.length:g} um at {array.lsb_current * 1e6:g} uA, gm/I_D "
        f"of one finger at the unit's own V_DS, no mismatch:")
    for corner in corners:
        gm_over_id, vds = points[corner]
        table = models.gm_over_id("nfet", corner, array.length, array.lsb_current * array.length / array.width)
        say(f"  {corner}: V_DS {vds:.3f} V, gm/I_D {gm_over_id:.3f} 1/V (tables at {models.drain:g} V: "
            f"{table:.3f}), predicted unit sigma {sigmas[corner] * 100:.3f} %")
    sigma = sigmas[predict.CORNER]

    start = time.monotonic()
    try:
        currents, gm_over_id = own_monte_carlo(sizing, workdir / "monte_carlo", units)
        means = currents.mean(axis=1)
        far = np.abs(means / array.lsb_current - 1) > BIAS_ERROR_MAX
        if np.any(far):
            raise InputError(f"mean unit current {means[far][0] * 1e6:.4f} uA of a deck is more than "
                             f"{BIAS_ERROR_MAX:.0%} from lsb_current, so the bench is not biased as designed")
        measured = pooled_deck_sigma(currents)
        spread = 1.96 / math.sqrt(2 * (currents.size - len(currents)))
        say(f"own Monte Carlo: {len(currents)} decks of {currents.shape[1]} unit cells in "
            f"{time.monotonic() - start:.0f} s, mean {currents.mean() * 1e6:.4f} uA, sigma {measured * 100:.3f} % "
            f"about each deck's mean (95% interval about +-{spread:.1%} of it)")
        say(f"M_cs of the first unit runs at gm/I_D {gm_over_id:.3f} 1/V under mismatch")
        comparisons.append(within(f"own Monte Carlo unit sigma ({currents.size} units, seed {SEED})",
                                  measured * 100, sigma * 100))
    except (InputError, ToolError) as error:
        failures.append(f"own Monte Carlo can't run: {error}")

    if report is not None:
        try:
            name, figure = report_figure(report)
            expected = predict.simulate(array.grouping, sigma).unit_mismatch_pct
            code = array.grouping.unit_code
            comparisons.append(within_factor(f"sign-off {name} (code {code} minus code {code - 1})", figure,
                                             expected))
        except InputError as error:
            failures.append(f"sign-off {ROW} can't be compared: {error}")

    if folder is not None:
        try:
            grouping = array.grouping
            pooled = pooled_run(folder, limits_of(array.name), grouping)
            missing = [corner for corner in pooled if corner not in sigmas]
            if missing:
                raise InputError(f"no prediction at {', '.join(missing)}")
            found = {}
            for corner, (value, count) in pooled.items():
                if grouping.architecture == "unary":
                    name, tolerance = f"pooled code steps at {corner} ({count} steps)", POOLED_TOLERANCE
                else:
                    freedom = count - count // len(grouping.inputs)
                    name = f"pooled group currents at {corner} ({count} groups, {freedom} degrees of freedom)"
                    tolerance = group_bound(freedom)
                found[corner] = within(name, value * 100, sigmas[corner] * 100, tolerance)
            comparisons += found.values()
            say(f"pooled unit sigma of {folder}: worst corner {worst(found)}")
        except InputError as error:
            failures.append(f"pooled unit sigma can't be compared: {error}")
        try:
            comparisons += linearity_run(folder, limits_of(array.name), array.grouping, sigmas)
        except InputError as error:
            failures.append(f"DNL and INL can't be compared with the prediction: {error}")

    for comparison in comparisons:
        say(str(comparison))
    for failure in failures:
        say(f"{failure}: FAIL")
    passed = not failures and bool(comparisons) and all(comparison.passed for comparison in comparisons)
    say("PASS" if passed else "FAIL")
    return passed
