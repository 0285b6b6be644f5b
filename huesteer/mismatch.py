import math
import os
import re
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from huesteer import InputError, spice
from huesteer.fullscale import device_sigma
from huesteer.models_file import MARKER, save_png, split, toml_value
from huesteer.spice import ROOT, SpiceError

MODELS = ROOT / "models" / "g5v0d10v5.toml"
DOC = ROOT / "doc"
KINDS = ("nfet", "pfet")
DEVICES = {"nfet": (spice.NFET, 1.0), "pfet": (spice.PFET, -1.0)}

# PAIR PLAN
GEOMETRIES = ((0.84, 1.0), (0.84, 4.0), (2.0, 4.0), (4.0, 8.0))  # W, L in um
OVERDRIVES = (0.05, 0.15, 0.3, 0.5)  # V above the extrapolated threshold of the models tables
PAIRS = 200  # per geometry and overdrive
GM_PAIRS = 20  # pairs per point whose gm is read for gm/I_D
DRAIN = 1.65
CORNER = "tt"
SEED = 4711
BOOTSTRAP = 1000
BOOTSTRAP_SEED = 17
CONFIDENCE = 0.95
CHUNK = 40  # probes per print line

# the plan that the committed models file needs
FULL_PLAN = {"pairs": 200, "geometries": 4, "overdrives": 3}

PROBE = re.compile(r"^@m\.(x\w+)\.m\w+\[gm\]\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Point:
    width: float
    length: float
    overdrive: float


@dataclass
class Fit:
    kind: str
    points: list
    pairs: int
    ratios: np.ndarray  # dI/I of every pair, [point, pair]
    gm_over_id: np.ndarray  # from the devices' own operating points, [point]
    gm_over_id_table: np.ndarray  # from the models tables at the same density, [point]
    a_vt: float  # per pair, V um
    a_beta: float  # per pair, um, signed root of the intercept
    a_vt_interval: tuple
    a_beta_interval: tuple
    variance_interval: np.ndarray  # [point, 2]

    @property
    def area(self):
        return np.array([point.width * point.length for point in self.points])

    @property
    def variance(self):
        return np.var(self.ratios, axis=1, ddof=1)

    @property
    def a_vt_device(self):
        return self.a_vt / math.sqrt(2)


# KIT
def kit_declared(kind):
    """The kit's sw_mm_vth0 of one device type, sigma of one device's threshold times sqrt(W L), in V um."""
    model = DEVICES[kind][0]
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    path = library / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: can't read the kit's matching constants: {error}") from None
    match = re.search(rf"^\+\s*sw_mm_vth0_{model}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        raise SpiceError(f"{path}: no sw_mm_vth0_{model}")
    return float(match[1])


# DECK
def gate_voltage(models, kind, point):
    return models.vth(kind, CORNER, point.length) + point.overdrive


def instance(index, pair, side):
    return f"x{index}_{pair}{side}"


def probe(kind, name, quantity):
    return f"@m.{name}.m{DEVICES[kind][0]}[{quantity}]"


def deck(kind, points, gates, pairs, seed=SEED, corner=None):
    model, sign = DEVICES[kind]
    corner = corner or spice.corners()[CORNER]
    lines = [f"* mismatch pairs of {model} at {corner.name}",
             spice.header(corner, mismatch=True).rstrip(),
             f".option seed={seed}",
             f"vd d 0 {sign * DRAIN}"]

    # Every device has its own zero-volt drain source, because print all lists their currents at
    # once where a device probe costs a search through every instance.
    for index, (point, gate) in enumerate(zip(points, gates)):
        lines.append(f"vg{index} g{index} 0 {sign * gate:.6f}")
        for pair in range(pairs):
            for side in "ab":
                name = instance(index, pair, side)
                lines += [f"v{name} d{name} d 0",
                          f"{name} d{name} g{index} 0 0 {model} W={point.width:g} L={point.length:g} nf=1 m=1"]

    probes = [probe(kind, instance(index, pair, side), "gm")
              for index in range(len(points)) for pair in range(min(pairs, GM_PAIRS)) for side in "ab"]
    lines += [".control", "set numdgt=10", "op", "print all"]
    lines += ["print " + " ".join(probes[start:start + CHUNK]) for start in range(0, len(probes), CHUNK)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_probes(values, text, points, pairs, source):
    """Drain currents of every pair and gm of the first pairs; a missing or unparsed one fails."""
    found = {}
    for line in text.splitlines():
        if line.startswith("@m."):
            match = PROBE.match(line)
            if not match:
                raise SpiceError(f"{source}: unparsed probe line '{line.strip()}'")
            try:
                found[match[1].lower()] = abs(float(match[2]))
            except ValueError:
                raise SpiceError(f"{source}: unparsed value in '{line.strip()}'") from None
    current = np.zeros((len(points), pairs, 2))
    gm = np.zeros((len(points), min(pairs, GM_PAIRS), 2))
    for index in range(len(points)):
        for pair in range(pairs):
            for column, side in enumerate("ab"):
                name = instance(index, pair, side)
                if f"v{name}#branch" not in values:
                    raise SpiceError(f"{source}: ngspice printed no drain current for {name}")
                current[index, pair, column] = abs(values[f"v{name}#branch"])
                if pair < GM_PAIRS:
                    if name not in found:
                        raise SpiceError(f"{source}: ngspice printed no gm for {name}")
                    gm[index, pair, column] = found[name]
    if not (np.all(np.isfinite(current)) and np.all(current > 0) and np.all(np.isfinite(gm)) and np.all(gm > 0)):
        raise SpiceError(f"{source}: a pair device carries no current or has no gm")
    return current, gm


# FIT
def pair_ratios(current):
    """dI/I of each pair: the difference over the pair's mean current."""
    return (current[..., 0] - current[..., 1]) / current.mean(axis=-1)


def fit_line(x, y, counts):
    """Slope and intercept of y = slope x + intercept by least squares.

    Each point is weighted by the inverse variance of a sample variance, 2 y^2 / (n - 1), taken from
    the fitted line so that a point that happens to read low does not pull the line down.
    """
    x, y, counts = (np.asarray(value, float) for value in (x, y, counts))
    design = np.column_stack([x, np.ones_like(x)])
    estimate = y
    for _ in range(4):
        weight = np.sqrt((counts - 1) / (2 * np.maximum(estimate, 1e-3 * y.max()) ** 2))
        solution, *_ = np.linalg.lstsq(design * weight[:, None], y * weight, rcond=None)
        estimate = design @ solution
    return float(solution[0]), float(solution[1])


def coefficients_from(slope, intercept):
    if slope <= 0:
        raise SpiceError(f"mismatch fit: the slope {slope:.3g} against (gm/I_D)^2 is not positive")
    return math.sqrt(slope), math.copysign(math.sqrt(abs(intercept)), intercept)


def fit_pairs(kind, points, current, gm, models=None, bootstrap=BOOTSTRAP, seed=BOOTSTRAP_SEED):
    """A_VT and A_beta of one device type from the pair currents, with bootstrap intervals."""
    ratios = pair_ratios(current)
    gm_over_id = gm.sum(axis=(1, 2)) / current[:, :gm.shape[1]].sum(axis=(1, 2))
    area = np.array([point.width * point.length for point in points])
    counts = np.full(len(points), ratios.shape[1])
    x = gm_over_id ** 2
    slope, intercept = fit_line(x, np.var(ratios, axis=1, ddof=1) * area, counts)
    a_vt, a_beta = coefficients_from(slope, intercept)

    # Pairs are drawn again with replacement at every point, which keeps the points independent
    generator = np.random.default_rng(seed)
    picks = generator.integers(0, ratios.shape[1], size=(bootstrap, *ratios.shape))
    resampled = np.var(np.take_along_axis(ratios[None], picks, axis=2), axis=2, ddof=1)
    drawn = np.array([coefficients_from(*fit_line(x, row * area, counts)) for row in resampled])
    tail = 100 * (1 - CONFIDENCE) / 2
    a_vt_interval = tuple(float(v) for v in np.percentile(drawn[:, 0], [tail, 100 - tail]))
    a_beta_interval = tuple(float(v) for v in np.percentile(drawn[:, 1], [tail, 100 - tail]))
    variance_interval = np.percentile(resampled, [tail, 100 - tail], axis=0).T

    table = np.full(len(points), np.nan)
    if models is not None:
        for index, point in enumerate(points):
            density = current[index].mean() * point.length / point.width
            table[index] = models.gm_over_id(kind, CORNER, point.length, density)
    return Fit(kind, list(points), ratios.shape[1], ratios, gm_over_id, table, a_vt, a_beta,
               a_vt_interval, a_beta_interval, variance_interval)


# MODELS FILE
def section(fits):
    lines = [f"{MARKER} from pairs of identical devices at {CORNER} with the kit's mismatch models.",
             "# A_VT is per pair (sigma of the threshold difference of two devices times sqrt(W L)). One device",
             "# has A_VT / sqrt(2). A_beta is per pair in the same way. Units are V um for A_VT, um for A_beta,",
             "# um for sizes and 1/V for gm/I_D. variance_area is sigma^2(dI/I) W L in um^2.",
             ""]
    for fit in fits:
        lines += [f"[mismatch.{fit.kind}]",
                  f'corner = "{CORNER}"',
                  f"seed = {SEED}",
                  f"pairs = {fit.pairs}",
                  f"drain = {toml_value(DRAIN)}",
                  f"confidence = {toml_value(CONFIDENCE)}",
                  f"a_vt_pair = {toml_value(fit.a_vt)}",
                  f"a_vt_pair_interval = {toml_value(fit.a_vt_interval)}",
                  f"a_vt_device = {toml_value(fit.a_vt_device)}",
                  f"a_vt_device_interval = {toml_value(np.array(fit.a_vt_interval) / math.sqrt(2))}",
                  f"a_beta = {toml_value(fit.a_beta)}",
                  f"a_beta_interval = {toml_value(fit.a_beta_interval)}",
                  f"kit_a_vt_device = {toml_value(kit_declared(fit.kind))}",
                  f"width = {toml_value([point.width for point in fit.points])}",
                  f"length = {toml_value([point.length for point in fit.points])}",
                  f"overdrive = {toml_value([point.overdrive for point in fit.points])}",
                  f"gm_over_id = {toml_value(fit.gm_over_id)}",
                  f"gm_over_id_table = {toml_value(fit.gm_over_id_table)}",
                  f"variance_area = {toml_value(fit.variance * fit.area)}",
                  f"variance_area_low = {toml_value(fit.variance_interval[:, 0] * fit.area)}",
                  f"variance_area_high = {toml_value(fit.variance_interval[:, 1] * fit.area)}",
                  ""]
    return "\n".join(lines)


def write(fits, output):
    """Put the mismatch section into the models file, in place of an earlier one, and keep the DC tables."""
    output = Path(output)
    before = ""
    if output.is_file():
        before, _ = split(output.read_text(), output)
    kept = {}
    if before:
        kept = tomllib.loads(before)
    text = (before + "\n" if before else "") + section(fits)
    data = tomllib.loads(text)
    if any(data.get(key) != value for key, value in kept.items()):
        raise SpiceError(f"{output}: the DC tables would change; nothing written")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return output


@dataclass(frozen=True)
class Coefficients:
    a_vt: float  # per pair, V um
    a_beta: float  # per pair, um, signed


_READ = {}


def coefficients(path=MODELS):
    """A_VT and A_beta per device type from the [mismatch.*] tables of a models file."""
    path = Path(path)
    try:
        stamp = (str(path.resolve()), path.stat().st_mtime_ns, path.stat().st_size)
    except OSError:
        stamp = None
    # the sizer asks once for every candidate size, so a file is parsed again only when it changes
    if stamp in _READ:
        return _READ[stamp]
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: models file not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: can't read the models file: {error}") from None
    tables = data.get("mismatch")
    if not isinstance(tables, dict):
        raise InputError(f"{path}: no [mismatch] tables (run huesteer fit --mismatch)")
    found = {}
    for kind, table in tables.items():
        if not isinstance(table, dict):
            raise InputError(f"{path}: [mismatch.{kind}] is not a table")
        values = []
        for key in ("a_vt_pair", "a_beta"):
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{path}: [mismatch.{kind}] {key} must be a number, found {value!r}")
            values.append(float(value))
        if values[0] <= 0:
            raise InputError(f"{path}: [mismatch.{kind}] a_vt_pair = {values[0]} is not positive")
        found[kind] = Coefficients(*values)
    if stamp is not None:
        _READ[stamp] = found
    return found


# SIZER
def unit_sigma(models, corner, w, l, current, kind="nfet", table=None):
    """Relative sigma of one device's drain current in saturation, with gm/I_D from the tables at V_DS = drain."""
    table = table or coefficients(models.source)
    if kind not in table:
        raise InputError(f"{models.source}: no [mismatch.{kind}] table (run huesteer fit --mismatch)")
    gm_over_id = models.gm_over_id(kind, corner, l, current * l / w)
    return device_sigma(table, kind, gm_over_id, w, l)


def grow(models, corner, w, l, current, target=None, grid=0.01, l_max=20.0):
    """W and L of M_cs, scaled together to keep its density and so its V_OV, until the unit sigma meets target.

    The result is the narrowest width on the grid that meets it. Without a target the size is kept
    and only its sigma returned.
    """
    table = coefficients(models.source)
    sigma = unit_sigma(models, corner, w, l, current, table=table)
    if target is None or sigma <= target:
        return w, l, sigma
    longest = min(l_max, max(models.lengths("nfet")))
    steps = round(w / grid)

    def size(count):
        width = round(count * grid, 2)
        return width, round(round(width * l / w / grid) * grid, 2)

    def scaled(count):
        width, length = size(count)
        if length > longest:
            raise InputError(f"a unit sigma of {target:.4f} needs M_cs longer than {longest:g} um at the same V_OV "
                             f"(W/L = {w:g}/{l:g} gives {sigma:.4f})")
        return width, length, unit_sigma(models, corner, width, length, current, table=table)

    # The first guess can land past the longest length while a narrower size still meets the target
    count = max(steps + 1, math.ceil(steps * sigma / target))
    while count > steps + 1 and size(count)[1] > longest:
        count -= 1
    while scaled(count)[2] > target:
        count += 1
    while count - 1 > steps and scaled(count - 1)[2] <= target:
        count -= 1
    return scaled(count)


# RUN
def run(output: Path = MODELS, workdir: Path = ROOT / "build" / "fit" / "mismatch", kinds=KINDS, pairs=PAIRS,
        geometries=GEOMETRIES, overdrives=OVERDRIVES, plots: Path | bool = True, progress=print):
    """Simulate the pairs of both devices, fit A_VT and A_beta and write them into the models file."""
    from huesteer.models import Models

    output = Path(output)
    unknown = [kind for kind in kinds if kind not in DEVICES]
    if unknown:
        raise InputError(f"fit --mismatch: unknown device {', '.join(unknown)} (known: {', '.join(DEVICES)})")
    committed = output.resolve() == MODELS.resolve()
    if committed and (pairs < FULL_PLAN["pairs"] or len(geometries) < FULL_PLAN["geometries"]
                      or len(overdrives) < FULL_PLAN["overdrives"] or set(kinds) != set(KINDS)):
        raise InputError(f"fit --mismatch: the committed models file needs both devices, {FULL_PLAN['pairs']} pairs, "
                         f"{FULL_PLAN['geometries']} W L and {FULL_PLAN['overdrives']} V_OV at least")
    if pairs < 2 or not geometries or not overdrives:
        raise InputError("fit --mismatch: needs 2 pairs, one W L and one V_OV at least")

    models = Models.load(output if output.is_file() else MODELS, corners=[CORNER])
    points = [Point(float(w), float(l), float(vov)) for w, l in geometries for vov in overdrives]
    start = time.monotonic()
    jobs = []
    for kind in kinds:
        gates = [gate_voltage(models, kind, point) for point in points]
        jobs.append((deck(kind, points, gates, pairs), Path(workdir) / kind, "pairs"))
    results = spice.run_many(jobs)

    fits = []
    for kind, (_, folder, name), values in zip(kinds, jobs, results):
        source = folder / f"{name}.out"
        current, gm = read_probes(values, source.read_text(), points, pairs, source)
        fit = fit_pairs(kind, points, current, gm, models)
        fits.append(fit)
        kit = kit_declared(kind)
        low, high = fit.a_vt_interval
        progress(f"fit: {kind} A_VT {fit.a_vt * 1e3:.2f} mV um per pair ({low * 1e3:.2f} to {high * 1e3:.2f}), "
                 f"{fit.a_vt_device * 1e3:.2f} per device against the kit's {kit * 1e3:.2f}; "
                 f"A_beta {fit.a_beta * 100:+.3f} % um ({fit.a_beta_interval[0] * 100:+.3f} to "
                 f"{fit.a_beta_interval[1] * 100:+.3f})")

    write(fits, output)
    progress(f"fit: wrote the mismatch tables into {output} in {time.monotonic() - start:.0f} s")
    if plots is True:
        plots = DOC if committed else output.parent
    if plots:
        progress(f"fit: plotted {plot(fits, Path(plots))}")
    return fits


# PLOT
def plot(fits, out_dir=DOC):
    """sigma^2(dI/I) W L against (gm/I_D)^2 per device with the fitted line and the kit's declared value."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_dir.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(1, len(fits), figsize=(4.6 * len(fits), 4.0), squeeze=False)
    for axis, fit in zip(axes[0], fits):
        x = fit.gm_over_id ** 2
        y = fit.variance * fit.area * 1e4
        low = fit.variance_interval[:, 0] * fit.area * 1e4
        high = fit.variance_interval[:, 1] * fit.area * 1e4
        shapes = {}
        for index, point in enumerate(fit.points):
            key = (point.width, point.length)
            marker = "osD^v<>"[len(shapes) % 7] if key not in shapes else shapes[key]
            label = None if key in shapes else f"{point.width:g}/{point.length:g}"
            shapes[key] = marker
            axis.errorbar(x[index], y[index], yerr=[[y[index] - low[index]], [high[index] - y[index]]],
                          fmt=marker, color="C0", markersize=5, capsize=2, label=label)
        line = np.linspace(0, x.max() * 1.05, 50)
        axis.plot(line, (fit.a_vt ** 2 * line + math.copysign(fit.a_beta ** 2, fit.a_beta)) * 1e4, color="C1",
                  label=f"fit, A_VT {fit.a_vt * 1e3:.1f} mV um")
        kit = kit_declared(fit.kind)
        axis.plot(line, 2 * kit ** 2 * line * 1e4, color="C2", linestyle="--",
                  label=f"kit, {kit * 1e3:g} mV um x sqrt(2)")
        axis.set_title(f"{fit.kind}, {fit.pairs} pairs a point, {CORNER}", fontsize=10)
        axis.set_xlabel("(g_m / I_D)^2 (1/V^2)")
        axis.set_ylabel("sigma^2(dI/I) W L (%^2 um^2)")
        axis.set_xlim(left=0)
        axis.set_ylim(bottom=0)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, title="W/L (um)", title_fontsize=7, loc="upper left")
    figure.tight_layout()
    path = out_dir / "fit_mismatch.png"
    save_png(figure, path, {"Software": "huesteer fit --mismatch",
                            "Description": "Generated by huesteer fit --mismatch"})
    plt.close(figure)
    return path
