import math
import re
import tomllib
from pathlib import Path

import numpy as np

from huesteer import InputError, read_sizing_file
from huesteer.spice import ROOT, corners as spec_corners, header, run_many

CONFIG = ROOT / "signoff" / "dac6_unary.toml"
ROW = "full_scale_spread"
IOUT_FILE = "linearity_iout.txt"
CODES = 64
FULL_SCALE = 63
STANDARD_ERRORS = 3.0         # bound on measured / predicted sigma

# OWN MONTE CARLO
MC_TREES = 25                 # trees in one deck, each with its own draw of every device
MC_DECKS = 8
MC_SEED = 5113
MC_MEAN_TOLERANCE = 0.05      # the deck's full scale against units x lsb_current, which a lost finger halves


def say(text):
    print(f"check-spread: {text}", flush=True)


def standard_error(samples):
    """Relative standard error of a sample sigma over samples normal draws."""
    if samples < 3:
        raise InputError(f"{samples} samples can't give a sigma")
    return 1 / math.sqrt(2 * (samples - 1))


def bound(samples):
    """Largest |measured / predicted - 1| that the sample count explains, at STANDARD_ERRORS."""
    return STANDARD_ERRORS * standard_error(samples)


# SIGN-OFF RUN FOLDERS

def row_settings(config=CONFIG, row_name=ROW):
    """Samples and corners of one row of a sign-off configuration, full_scale_spread by default."""
    config = Path(config)
    try:
        table = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{config}: can't read the configuration: {error}") from None
    for row in table.get("spec", []):
        if row.get("name") == row_name:
            samples, corners = row.get("samples"), row.get("corners")
            if isinstance(samples, bool) or not isinstance(samples, int) or samples < 3:
                raise InputError(f"{config}: {row_name} samples = {samples!r}")
            if not isinstance(corners, list) or not corners or not all(isinstance(c, str) for c in corners):
                raise InputError(f"{config}: {row_name} corners = {corners!r}")
            return samples, corners
    raise InputError(f"{config}: no [[spec]] row {row_name}")


def read_sweep(folder):
    """Output current at every code of one linearity run, in A."""
    path = Path(folder) / IOUT_FILE
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: can't read the sweep: {getattr(error, 'strerror', None) or error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}: line {number} is not two numbers: {line.strip()[:60]!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}: line {number} is not a code and a current: {line.strip()[:60]!r}")
        rows.append(values)
    codes = [round(code) for code, _ in rows]
    if codes != list(range(CODES)) or any(abs(code - round(code)) > 1e-6 for code, _ in rows):
        raise InputError(f"{path}: holds {len(rows)} rows, not codes 0 to {CODES - 1} in order")
    return np.array([current for _, current in rows])


def read_full_scale(folder):
    """Current at code 63 from one linearity run, in A."""
    current = read_sweep(folder)[FULL_SCALE]
    if current <= 0:
        raise InputError(f"{Path(folder) / IOUT_FILE}: the current at code {FULL_SCALE} is {current:g} A")
    return current


def collect(folder, corners, samples, read=read_full_scale):
    """Full scale (or what read takes from a run folder) of every sample of every corner, {corner: array}."""
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no linearity run folders (run signoff first)")
    found = {}
    pattern = re.compile(r"^(\w+?)_sample_(\d+)$")
    names = {}
    for entry in folder.iterdir():
        match = pattern.match(entry.name)
        if entry.is_dir() and match:
            names.setdefault(match[1], set()).add(int(match[2]))
    for corner in corners:
        present = names.get(corner, set())
        missing = sorted(set(range(1, samples + 1)) - present)
        if missing:
            raise InputError(f"{folder}: {corner} lacks samples {', '.join(map(str, missing[:5]))}"
                             + (" and more" if len(missing) > 5 else ""))
        found[corner] = np.array([read(folder / f"{corner}_sample_{index}")
                                  for index in range(1, samples + 1)])
    return found


def predicted_sigma(sizing, which="built"):
    """Predicted full-scale sigma at each corner in %, and N, of the built tree or of the free pick."""
    table = read_sizing_file(sizing)
    try:
        section = table["tree"]["spread"][which]
    except (KeyError, TypeError):
        raise InputError(f"{sizing}: no [tree.spread.{which}] table (size again)") from None
    found = {}
    for corner, entry in section.items():
        if isinstance(entry, dict):
            value = entry.get("sigma_pct")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise InputError(f"{sizing}: [tree.spread.{which}.{corner}] sigma_pct = {value!r}")
            found[corner] = float(value)
    if not found:
        raise InputError(f"{sizing}: [tree.spread.{which}] holds no corner")
    copies = section.get("copies")
    if isinstance(copies, bool) or not isinstance(copies, int) or copies < 2:
        raise InputError(f"{sizing}: [tree.spread.{which}] copies = {copies!r}")
    return found, copies


def compare(measured, predicted, samples):
    """Rows (corner, mean A, measured sigma %, predicted sigma %, ratio, within) and the worst corner."""
    limit = bound(samples)
    rows = []
    for corner, values in measured.items():
        if corner not in predicted:
            raise InputError(f"no predicted sigma at {corner}")
        mean = float(values.mean())
        sigma = 100 * float(values.std(ddof=1)) / mean
        ratio = sigma / predicted[corner]
        rows.append((corner, mean, sigma, predicted[corner], ratio, abs(ratio - 1) <= limit))
    if not rows:
        raise InputError("no corner to compare")
    return rows, worst(rows)


def worst(rows):
    """The corner whose measured sigma is furthest from its prediction, as a ratio."""
    return max(rows, key=lambda row: abs(row[4] - 1))[0]


def check_run(sizing, folder, config=None):
    if config is None:
        name = read_sizing_file(Path(sizing)).get("design", {}).get("name")
        config = ROOT / "signoff" / f"{name}.toml"
        if not isinstance(name, str) or not config.is_file():
            raise InputError(f"{sizing}: no sign-off configuration signoff/{name}.toml for its block")
    samples, corners = row_settings(config)
    measured = collect(folder, corners, samples)
    predicted, _ = predicted_sigma(sizing)
    rows, worst_corner = compare(measured, predicted, samples)
    limit = bound(samples)
    say(f"{samples} samples a corner from {folder}; measured / predicted sigma may differ from 1 by "
        f"{limit:.3f} ({STANDARD_ERRORS:g} standard errors of a sigma over {samples} samples)")
    for corner, mean, sigma, prediction, ratio, within in rows:
        say(f"{corner}: full scale mean {mean * 1e6:.3f} uA, sigma {sigma:.3f}% against {prediction:.3f}% "
            f"predicted, ratio {ratio:.3f}{'' if within else ', OUTSIDE'}")
    say(f"worst corner {worst_corner}")
    failed = [row[0] for row in rows if not row[5]]
    if failed:
        say(f"FAIL: {', '.join(failed)} outside the bound")
        return 1
    say("PASS")
    return 0


# OWN MONTE CARLO ON THE SCHEMATIC

def monte_carlo_deck(tree, corner, trees, seed):
    """trees copies of the bias tree, each feeding its N remote copies and 63 M_cs, every device drawn apart."""
    from huesteer import tree as tree_sizing
    design = tree.design
    cs = tree.load_devices["cs"]
    lines = [f"* full-scale Monte Carlo of the bias tree at {corner.name}", header(corner, mismatch=True).rstrip(),
             f".option seed={seed}"]
    lines += tree_sizing.subckt(tree) + tree_sizing.load_subckt(tree) + ["Vdd vdd 0 {vdd}"]
    for index in range(trees):
        # The units' drains follow V_DS of the first remote copy, as the cascodes of the array hold it there
        lines += [f"Iref{index} vdd iref{index} {design.iref:g}",
                  f"Xtree{index} iref{index} ibn{index} ibc{index} vdd 0 {design.cells['tree']}",
                  f"Xload{index} ibn{index} ibc{index} 0 {design.cells['remote']}",
                  f"Efs{index} d{index} 0 xload{index}.n1 0 1"]
        for unit in range(design.units):
            lines += cs.instances(f"XU{index}_{unit}", f"d{index}", f"ibn{index}", "0", "0")
    control = ["op"] + [f"let fs{index} = -1e6 * i(Efs{index})" for index in range(trees)]
    control += ["print " + " ".join(f"fs{index}" for index in range(start, min(trees, start + 10)))
                for start in range(0, trees, 10)]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def check_mean(values, design, corner):
    """Fail unless the Monte Carlo's mean full scale is the block's, units x lsb_current within MC_MEAN_TOLERANCE."""
    if len(values) == 0:
        raise InputError(f"own Monte Carlo at {corner}: no full-scale values")
    full_scale = design.units * design.lsb_current * 1e6
    mean = float(np.mean(values))
    if not abs(mean / full_scale - 1) <= MC_MEAN_TOLERANCE:
        raise InputError(f"own Monte Carlo at {corner}: full scale mean {mean:.3f} uA is more than "
                         f"{100 * MC_MEAN_TOLERANCE:g}% from {full_scale:g} uA, so the deck does not hold the block")


def monte_carlo(tree, corner_name, workdir, decks=MC_DECKS, trees=MC_TREES, seed=MC_SEED):
    """Full scale of decks x trees independent trees at one corner, in uA."""
    corner = spec_corners()[corner_name]
    jobs = [(monte_carlo_deck(tree, corner, trees, seed + deck), Path(workdir) / f"{corner_name}_{deck}", "spread")
            for deck in range(decks)]
    values = []
    for deck, found in enumerate(run_many(jobs)):
        for index in range(trees):
            key = f"fs{index}"
            if key not in found:
                raise InputError(f"Monte Carlo deck {deck} at {corner_name} printed no {key}")
            values.append(found[key])
    values = np.array(values)
    if not np.all(np.isfinite(values)) or values.min() <= 0:
        raise InputError(f"Monte Carlo at {corner_name}: a tree gave no full scale")
    return values


def check_monte_carlo(sizing, corner, workdir, which="built"):
    from dataclasses import replace
    from huesteer import tree as tree_sizing
    predicted, copies = predicted_sigma(sizing, which)
    if corner not in predicted:
        raise InputError(f"{sizing}: no predicted sigma at {corner}")
    tree = replace(tree_sizing.tree_from_sizing(sizing), copies=copies)
    values = monte_carlo(tree, corner, Path(workdir) / which)
    sigma = 100 * values.std(ddof=1) / values.mean()
    ratio = sigma / predicted[corner]
    check_mean(values, tree.design, corner)
    limit = bound(len(values))
    say(f"own Monte Carlo at {corner}: {len(values)} trees with N = {tree.copies} ({which}), full scale mean "
        f"{values.mean():.3f} uA, sigma {sigma:.3f}% against {predicted[corner]:.3f}% predicted, ratio {ratio:.3f} "
        f"(bound {limit:.3f})")
    if abs(ratio - 1) > limit:
        say("FAIL: outside the bound")
        return 1
    say("PASS")
    return 0
