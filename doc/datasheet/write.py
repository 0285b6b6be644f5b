import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RUNS = HERE / "runs"
CORNERS = ["tt", "ss_cold", "ff_hot"]
CURVES = {"dac": {"linearity": ["tt"], "supply": CORNERS, "compliance": CORNERS},
          "reference": {"reference": CORNERS, "supply": CORNERS, "compliance": CORNERS}}
CURVE_FILES = {"linearity": "linearity_iout.txt", "supply": "supply_iout.txt", "compliance": "compliance_iout.txt",
               "reference": "reference_supply.txt"}
START_UP = ["ramp_fast", "ramp_slow", "held", "dip"]

DESCRIPTIONS = {
    "unary": "{bits}-bit current-steering DAC with {units} thermometer-coded unit cells of {lsb} uA each.",
    "binary": "{bits}-bit binary-weighted current-steering DAC. Input B[k] steers 2^k unit cells of {lsb} uA each.",
    "segmented": "{bits}-bit segmented current-steering DAC. The {unary_bits} upper bits drive {segments} thermometer "
                 "segments T[k] of {segment_units} unit cells each, and the {binary_bits} lower bits drive binary "
                 "inputs B[k] of 2^k unit cells, each unit {lsb} uA.",
}
COMMON = ("Every unit is a cascoded current source with a steering pair to IOUT and IOUTB, on SKY130 "
          "thick-oxide devices (nfet_g5v0d10v5 and pfet_g5v0d10v5). The bias tree {tree} turns the reference "
          "current IREF into IBN and IBC, which feed the remote bias inside the array.")

LEVELS = ". CMOS levels, low at VSS and high at VDD. Logic on a lower supply needs level shifters."
PORTS = {  # name pattern: meaning
    r"T\[(\d+)\]": "thermometer input {0}, high steers its units to IOUT" + LEVELS,
    r"B\[(\d+)\]": "binary input {0}, high steers its 2^{0} units to IOUT" + LEVELS,
    r"IBN": "bias current from the tree into the remote bias, 26 unit currents",
    r"IBC": "cascode bias current from the tree into the remote bias, 2 unit currents",
    r"IOUT": "output, sinks the current of every selected unit",
    r"IOUTB": "complementary output, sinks the current of every other unit",
    r"VDD": "supply",
    r"VSS": "ground of the array",
    r"VSSB": "ground of the bias tree",
    r"IREF": "reference current input, sunk by the tree",
}
DIRECTIONS = {"IOUT": "output", "IOUTB": "output", "VDD": "power", "VSS": "ground", "VSSB": "ground"}

NAMES = {  # sign-off row: parameter
    "dnl": "DNL, mean + 3 sigma over mismatch",
    "inl": "INL against the endpoint line, mean + 3 sigma over mismatch",
    "dnl_nominal": "DNL without mismatch",
    "full_scale": "Full-scale current",
    "full_scale_spread": "Full-scale current over mismatch",
    "fs_supply": "Full-scale change over VDD from 3.0 V to 3.6 V",
    "fs_ground": "Full-scale change with VSS 10 mV off VSSB",
    "fs_compliance": "Full-scale change over IOUT from 0.8 V to 2.5 V",
    "static_current": "Supply current at full scale against the hand sum",
    "settling": "Settling of a full-scale step to 0.5 LSB",
    "bias_kick": "Largest move of VBN or VBC on a full-scale step",
    "carry_glitch": "Glitch area of the code 31 to 32 carry",
    "unit_mismatch": "Unit current error, sigma over mismatch",
    "area": "Layout area, guard rings included",
    "unit_current": "Unit current into IOUT",
    "unit_steering": "Unit current into IOUTB",
    "unit_compliance": "Unit current change over IOUT from 0.8 V to 2.5 V",
    "tree_ibn": "IBN",
    "tree_ibc": "IBC",
    "tree_ibn_supply": "IBN change over VDD from 3.0 V to 3.6 V",
    "tree_ibc_supply": "IBC change over VDD from 3.0 V to 3.6 V",
    "tree_ibn_ground": "IBN change with the remote VSS 10 mV off VSSB",
    "tree_ibc_ground": "IBC change with the remote VSS 10 mV off VSSB",
    "tree_supply_current": "Supply current against the hand sum",
    "tree_startup": "Error of IBN and IBC 10 us after a VDD ramp",
    "iref": "IREF into the tree at the corner supply",
    "iref_supply": "IREF change over VDD from 3.0 V to 3.6 V",
    "start_up_current": "Start-up pull-up current with the loop on, over IREF",
    "start_up_fast": "IREF error 30 us after a 10 us VDD ramp from 0 V",
    "start_up_slow": "IREF error 50 us after a 1 ms VDD ramp from 0 V",
    "start_up_held": "IREF error 30 us after release from the zero-current state",
    "start_up_dip": "IREF error 40 us after a 10 us VDD dip to 1 V",
}
REFERENCE_ROWS = ["iref", "iref_supply", "start_up_current", "start_up_fast", "start_up_slow", "start_up_held",
                  "start_up_dip"]
FULL_SCALE_ROWS = ["fs_supply", "fs_ground", "fs_compliance"]
# Rows whose limit holds over fewer conditions than the datasheet's operating conditions: row, where it holds
SCOPES = {"iref": "at the three corners and the listed crossings only"}
ORDER = ["dnl", "inl", "dnl_nominal", "full_scale", "full_scale_spread", "fs_supply", "fs_ground", "fs_compliance",
         "settling", "bias_kick", "carry_glitch", "static_current", "unit_mismatch", "area",
         *REFERENCE_ROWS]

# Own checks of the build and the run: output file, command, what it holds, and a line that its output must hold
STUDY = {
    "dac": [("budget", "huesteer budget", "counts the ngspice runs of the sign-off and the Newton iterations of every "
             "linearity code, against 25 and no fall-back to gmin or source stepping", "ngspice runs"),
            ("check_sigma", "huesteer check-sigma", "compares the unit sigma that the sizer predicts with the pooled "
             "unit sigma of the sign-off's mismatch samples and with the check's own Monte Carlo", "PASS"),
            ("coupling", "huesteer coupling", "sums the extracted capacitance from the switching nets to IBN and IBC",
             "from the switching nets"),
            ("check_spread", "huesteer check-spread", "compares the predicted full-scale sigma with code 63 of the "
             "sign-off's mismatch samples and with the check's own Monte Carlo of the tree", "PASS"),
            ("step_check", "huesteer step-check", "runs the settling deck at tt again at half the time step and holds "
             "its figures within 5%", "PASS")],
    "reference": [("size", "huesteer reference size", "predicts IREF from the fitted tables and confirms it with an "
                   "ngspice operating point of the schematic at every corner and crossing", "IREF"),
                  ("check_dac", "huesteer reference check-dac", "feeds the schematic tree and DAC the smallest and the "
                   "largest IREF of the corners and crossings, each at its own corner, and holds the full scale's "
                   "change over IOUT under the limit of fs_compliance", "full scale")],
}


class DatasheetError(Exception):
    """A run copy that can't give a datasheet, with the reason."""


# READING THE RUN COPY

def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing from the run copy") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML: {error}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text} is not a finite number")
    return value


def read_values(path):
    """{row: [(where, value, unit)]} in the order of the file."""
    rows = {}
    reader = csv.DictReader(read_text(path).splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise DatasheetError(f"{path}: no row, where, value and unit columns")
    for line, record in enumerate(reader, start=2):
        if not record["row"]:
            raise DatasheetError(f"{path}:{line}: no row name")
        value = number(record["value"], f"{path}:{line} ({record['row']})")
        rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return rows


def read_table(path):
    """Rows of sign-off's table.md as dicts of its columns."""
    lines = [line for line in read_text(path).splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table")
    split = lambda line: [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
    header = split(lines[0])
    return [dict(zip(header, split(line))) for line in lines[2:]]


def read_curve(path):
    points = []
    for number_, line in enumerate(read_text(path).splitlines(), start=1):
        words = line.split()
        if len(words) != 2:
            raise DatasheetError(f"{path}:{number_}: expected two columns")
        points.append(tuple(number(word, f"{path}:{number_}") for word in words))
    if not points:
        raise DatasheetError(f"{path}: no points")
    return points


class Run:
    def __init__(self, block, folder=None):
        self.block = block
        self.folder = Path(folder or RUNS / block)
        if not self.folder.is_dir():
            raise DatasheetError(f"{self.folder}: no run copy of {block}")
        self.about = read_toml(self.folder / "run.toml")
        for key in ("run", "commit", "verdict"):
            if not self.about.get(key):
                raise DatasheetError(f"{self.folder / 'run.toml'}: no {key}")
        self.design = read_toml(self.folder / "design.toml")
        self.kind = "dac" if "architecture" in self.design else "reference"
        self.config = read_toml(self.folder / "signoff.toml")
        self.limits = read_toml(self.folder / "limits.toml")
        self.values = read_values(self.folder / "values.csv")
        self.table = read_table(self.folder / "table.md")
        self.specs = {spec["name"]: spec for spec in self.limits.get("spec", []) + self.config.get("spec", [])}
        self.corners = {corner["name"]: corner for corner in self.limits.get("corner", [])}
        if list(self.corners) != CORNERS:
            raise DatasheetError(f"{self.folder / 'limits.toml'}: corners {list(self.corners)}, not {CORNERS}")
        self.check_rows()

    def check_rows(self):
        """Every sign-off row has figures, and table.md lists the same rows in the same order."""
        for name in self.specs:
            if name not in self.values:
                raise DatasheetError(f"{self.folder / 'values.csv'}: no figure of row {name}")
        if len(self.table) != len(self.values):
            raise DatasheetError(f"{self.folder}: table.md has {len(self.table)} rows, values.csv {len(self.values)}")
        for (name, figures), row in zip(self.values.items(), self.table):
            worst = number(row.get("Worst", ""), f"{self.folder / 'table.md'} ({name})")
            if not any(math.isclose(worst, value, rel_tol=1e-4, abs_tol=1e-12) for _, value, _ in figures):
                raise DatasheetError(f"{self.folder}: table.md's worst {worst} of {name} is none of its values")
            row["name"] = name

    def figures(self, name):
        """{corner: [values]} of one row; a row with no corner (the area) comes back under None."""
        found = {}
        for where, value, _ in self.values[name]:
            corner = where.split(",")[0].strip()
            found.setdefault(corner if corner in self.corners else None, []).append(value)
        return found

    def curve(self, bench, corner):
        return read_curve(self.folder / f"{bench}_{corner}.txt")


# FORMATTING

def figure(value):
    return f"{value:.5g}"


def volts(value):
    return f"{value:.2f}"


def limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{figure(low)} to {figure(high)}"
    if high is not None:
        return f"at most {figure(high)}"
    if low is not None:
        return f"at least {figure(low)}"
    return "none (stretch)"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


# SECTIONS

def description(run):
    design = run.design
    bits = design["bits"]
    unary_bits = design.get("unary_bits", 0)
    values = {"bits": bits, "units": 2 ** bits - 1, "lsb": figure(design["lsb_current"] * 1e6),
              "unary_bits": unary_bits, "segments": 2 ** unary_bits - 1,
              "segment_units": 2 ** (bits - unary_bits), "binary_bits": bits - unary_bits}
    text = DESCRIPTIONS[design["architecture"]].format(**values)
    return [text + " " + COMMON.format(tree=f"{run.block}_tree"), ""]


def reference_description(run):
    iref = figure(run.design["iref"] * 1e6)
    resistor = run.design.get("resistor")
    if not resistor:
        raise DatasheetError(f"{run.folder / 'design.toml'}: no resistor")
    return [f"Beta-multiplier current reference with a start-up circuit, on SKY130 thick-oxide devices "
            f"(nfet_g5v0d10v5 and pfet_g5v0d10v5) and one res_{resistor} poly resistor. It sources {iref} uA through "
            f"a cascoded PMOS copy into the input diode of a bias tree, and its start-up circuit draws picoamperes "
            f"once the loop is on. Its benches feed the extracted dac6_unary_tree and dac6_unary, so that the "
            f"full-scale rows hold with no ideal current anywhere.", ""]


REFERENCE_PORTS = [["``IREF``", "output", "reference current into the tree's input diode"],
                   ["``VDD``", "power", "supply, ties the n-well"],
                   ["``VSSB``", "ground", "ground of the reference and the tree, the only net that taps the substrate"]]


def cell_ports(run, cell):
    """Port names of one [[cell]] entry of the run's sign-off configuration."""
    entry = next((entry for entry in run.config.get("cell", []) if entry.get("name") == cell), None)
    if entry is None:
        raise DatasheetError(f"{run.folder / 'signoff.toml'}: no [[cell]] {cell}")
    return entry["ports"].split() if isinstance(entry["ports"], str) else entry["ports"]


def reference_ports(run):
    names = cell_ports(run, run.block)
    if names != [row[0].strip("`") for row in REFERENCE_PORTS]:
        raise DatasheetError(f"{run.folder / 'signoff.toml'}: ports {names} of {run.block} have no description")
    return list_table(["Port", "Direction", "Description"], REFERENCE_PORTS, [14, 12, 74])


def port_meaning(port):
    for pattern, meaning in PORTS.items():
        match = re.fullmatch(pattern, port)
        if match:
            return meaning.format(*match.groups())
    raise DatasheetError(f"no description of port {port}")


def ports(run):
    rows = []
    for cell in (run.block, f"{run.block}_tree"):
        names = cell_ports(run, cell)
        thermometer = [name for name in names if name.startswith("T[")]
        for name in names:
            if name in thermometer[1:]:
                continue
            way = DIRECTIONS.get(name) or ("output" if cell.endswith("_tree") and name in ("IBN", "IBC") else "input")
            if name in thermometer and len(thermometer) > 1:
                shown, meaning = (f"T[0] to T[{len(thermometer) - 1}]",
                                  "thermometer inputs, high steers the units to IOUT" + LEVELS)
            else:
                shown, meaning = name, port_meaning(name)
            rows.append([cell, f"``{shown}``", way, meaning])
    return list_table(["Cell", "Port", "Direction", "Description"], rows, [18, 20, 10, 52])


def inputs(run):
    """The block's digital inputs as a reader names them: 'T[0] to T[62]', 'T[0] to T[6] and B[0] to B[2]'."""
    names = cell_ports(run, run.block)
    groups = []
    for letter in ("T", "B"):
        count = len([name for name in names if re.fullmatch(rf"{letter}\[\d+\]", name)])
        if count == 1:
            groups.append(f"{letter}[0]")
        elif count:
            groups.append(f"{letter}[0] to {letter}[{count - 1}]")
    if not groups:
        raise DatasheetError(f"{run.folder / 'signoff.toml'}: {run.block} has no T[k] or B[k] input")
    return " and ".join(groups)


def conditions(run):
    design = run.design
    supply, compliance = design["supply"], design["compliance"]
    rows = [["Supply VDD", volts(supply["min"]), volts(supply["nominal"]), volts(supply["max"]), "V"],
            ["Temperature", figure(min(c["temp"] for c in run.corners.values())), figure(run.corners["tt"]["temp"]),
             figure(max(c["temp"] for c in run.corners.values())), "°C"],
            ["Output voltage IOUT, IOUTB", volts(compliance["min"]), volts((compliance["min"] + compliance["max"]) / 2),
             volts(compliance["max"]), "V"]]
    lines = list_table(["Condition", "Min", "Typ", "Max", "Unit"], rows)
    lines += [f"IREF is {figure(design['iref'] * 1e6)} uA, and one unit carries {figure(design['lsb_current'] * 1e6)} uA. "
              "The benches feed IREF from an ideal current source and hold the outputs at the typical voltage unless "
              "they sweep it.", "",
              f"{inputs(run)} are CMOS inputs of the block's own supply, low at VSS and high at VDD, because each "
              "unit's inverter runs on VDD. Logic on a lower supply must drive them through level shifters. A high "
              "level well below VDD can leave part of a unit's current on IOUTB, and it makes the unit inverters draw "
              "supply current.", ""]
    corners = [[name, corner["process"], figure(corner["vdd"]), figure(corner["temp"])]
               for name, corner in run.corners.items()]
    lines += ["The characteristics are simulated at three corners of the kit's models:", ""]
    return lines + list_table(["Corner", "Process", "VDD (V)", "Temperature (°C)"], corners)


def reference_conditions(run):
    supply = run.design["supply"]
    rows = [["Supply VDD", volts(supply["min"]), volts(supply["nominal"]), volts(supply["max"]), "V"],
            ["Temperature", figure(min(c["temp"] for c in run.corners.values())), figure(run.corners["tt"]["temp"]),
             figure(max(c["temp"] for c in run.corners.values())), "°C"]]
    lines = list_table(["Condition", "Min", "Typ", "Max", "Unit"], rows)
    lines += [f"The design current is {figure(run.design['iref'] * 1e6)} uA. The full-scale rows are those of the "
              "DAC fed by the reference through the tree, with the outputs held at 1.65 V unless the bench sweeps "
              "them. The characteristics are simulated at three corners of the kit's models:", ""]
    corners = [[name, corner["process"], corner.get("res", "typical"), figure(corner["vdd"]), figure(corner["temp"])]
               for name, corner in run.corners.items()]
    lines += list_table(["Corner", "Process", "Passives", "VDD (V)", "Temperature (°C)"], corners)
    spec = run.specs.get("iref")
    if spec is None or spec.get("min") is None or spec.get("max") is None or not spec.get("unit"):
        raise DatasheetError(f"{run.folder}: no iref row with a min, a max and a unit")
    low, high, unit = figure(spec["min"]), figure(spec["max"]), spec["unit"]
    return lines + [f"The limit of the IREF row, {low} {unit} to {high} {unit}, holds at these "
                    "three corners and at the four crossings that the design note Beta-multiplier reference lists "
                    "(section Current over corners and crossings), not at every pairing of the conditions above. "
                    "With the slow corner's high passives at 125 °C, or the fast corner's low passives at -40 °C, "
                    "IREF leaves it, and full scale follows IREF.", ""]


def characteristic_rows(run, cells):
    rows = []
    ordered = sorted(run.table, key=lambda row: ORDER.index(row["name"]) if row["name"] in ORDER else len(ORDER))
    for row in ordered:
        name = row["name"]
        spec = run.specs.get(name)
        if spec is None:
            raise DatasheetError(f"{run.folder / 'values.csv'}: row {name} is in no [[spec]] of the run")
        if spec.get("cell", run.block) not in cells and name not in cells:
            continue
        found = run.figures(name)
        unit = run.values[name][0][2]
        parameter = NAMES.get(name, row["Row"])
        if None in found:
            value = found[None]
            if len(value) != 1:
                raise DatasheetError(f"row {name}: {len(value)} figures with no corner")
            rows.append([parameter] + [figure(value[0])] * 3 + [unit, limit(spec)])
            continue
        if "tt" not in found:
            raise DatasheetError(f"{run.folder / 'values.csv'}: row {name} has no tt figure")
        spread = spec.get("statistic") == "3sigma"
        for corner, values in found.items():
            if spread and len(values) != 2:
                raise DatasheetError(f"row {name}: {len(values)} figures at {corner}, not mean - and + 3 sigma")
            if not spread and len(values) != 1:
                raise DatasheetError(f"row {name}: {len(values)} figures at {corner}")
        ends = [(" (mean + 3 sigma)" if "min" in spec else "", 1)] if spread else [("", 0)]
        if spread and "min" in spec:
            ends.insert(0, (" (mean - 3 sigma)", 0))
        for suffix, end in ends:
            values = {corner: sorted(values)[end] if spread else values[0] for corner, values in found.items()}
            scope = f", {SCOPES[name]}" if name in SCOPES else ""
            rows.append([parameter + suffix, figure(min(values.values())), figure(values["tt"]),
                         figure(max(values.values())), unit, limit(spec) + scope])
    return rows


def characteristics(run):
    lines = []
    header = ["Parameter", "Min", "Typ (tt)", "Max", "Unit", "Limit"]
    widths = [40, 10, 10, 10, 8, 22]
    groups = [("Converter", {run.block}), ("Unit cell", {f"{run.block}_unit"}), ("Bias tree", {f"{run.block}_tree"})]
    if run.kind == "reference":
        groups = [("Reference", set(REFERENCE_ROWS)), ("Full scale fed by the reference", set(FULL_SCALE_ROWS))]
        listed = set(REFERENCE_ROWS + FULL_SCALE_ROWS)
        others = [name for name in run.values if name not in listed]
        if others:
            raise DatasheetError(f"{run.folder / 'values.csv'}: rows {', '.join(others)} belong to no table")
    for title, cells in groups:
        rows = characteristic_rows(run, cells)
        if not rows:
            raise DatasheetError(f"{run.folder}: no figures of the {title.lower()}")
        lines += heading(title, "~") + list_table(header, rows, widths)
    return lines


# PLOTS

def samples(run):
    count = run.specs["dnl"].get("samples", 0)
    if not count:
        raise DatasheetError(f"{run.folder / 'limits.toml'}: row dnl names no samples")
    return [f"tt_sample_{number_}" for number_ in range(1, count + 1)]


def linearity(run, corner="tt"):
    currents = [current for _, current in run.curve("linearity", corner)]
    if len(currents) != 2 ** run.design["bits"]:
        raise DatasheetError(f"{run.folder}: linearity_{corner}.txt has {len(currents)} codes")
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    dnl = [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, len(currents))]
    inl = [(currents[code] - currents[0]) / lsb - code for code in range(len(currents))]
    return dnl, inl


def draw_plots(run, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    paths = {}
    if run.kind == "dac":
        paths["linearity"] = draw_linearity(run, output, plt)
    sweeps = [("supply", "VDD (V)", "full scale (uA)"), ("compliance", "IOUT (V)", "full scale (uA)")]
    if run.kind == "reference":
        sweeps.insert(0, ("reference", "VDD (V)", "IREF (uA)"))
    for bench, label, quantity in sweeps:
        figure_, axis = plt.subplots(figsize=(7, 3.5))
        for corner in CORNERS:
            points = run.curve(bench, corner)
            axis.plot([x for x, _ in points], [current * 1e6 for _, current in points], marker=".", label=corner)
        axis.set_xlabel(label)
        axis.set_ylabel(quantity)
        axis.grid(True, alpha=0.3)
        axis.legend()
        paths[bench] = output / f"{run.block}_{bench}.png"
        figure_.tight_layout()
        figure_.savefig(paths[bench], dpi=100)
        plt.close(figure_)
    return paths


def draw_linearity(run, output, plt):
    figure_, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for corner in samples(run):
        dnl, inl = linearity(run, corner)
        axes[0].plot(range(1, len(dnl) + 1), dnl, color="0.7", linewidth=0.6)
        axes[1].plot(range(len(inl)), inl, color="0.7", linewidth=0.6)
    dnl, inl = linearity(run)
    axes[0].plot(range(1, len(dnl) + 1), dnl, color="C0")
    axes[1].plot(range(len(inl)), inl, color="C0")
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    path = output / f"{run.block}_linearity.png"
    figure_.tight_layout()
    figure_.savefig(path, dpi=100)
    plt.close(figure_)
    return path


def copied_figure(run, name, caption):
    if not (run.folder / name).is_file():
        raise DatasheetError(f"{run.folder / name}: missing from the run copy")
    return [f".. figure:: runs/{run.block}/{name}", "", f"   {caption}", ""]


def plots(run):
    for bench, corners in CURVES[run.kind].items():
        for corner in corners:
            run.curve(bench, corner)
    commit = run.about["commit"]
    lines = []
    if run.kind == "dac":
        for corner in ["tt"] + samples(run):
            linearity(run, corner)
        lines += [f".. figure:: {run.block}_linearity.png", "",
                  f"   DNL and INL of every code at tt, for each of the {len(samples(run))} mismatch samples (grey) "
                  f"and without mismatch (blue), from the linearity bench of commit {commit}.", ""]
    else:
        lines += [f".. figure:: {run.block}_reference.png", "",
                  f"   IREF into the tree against VDD at each corner, from the reference bench of commit {commit}.", ""]
    lines += [f".. figure:: {run.block}_supply.png", "",
              f"   Full-scale current against VDD at each corner, from the supply bench of commit {commit}.", "",
              f".. figure:: {run.block}_compliance.png", "",
              f"   Full-scale current against the output voltage at each corner, from the compliance bench of commit "
              f"{commit}.", ""]
    if run.kind == "dac":
        carry = " and the worst code step (right)" if run.design["architecture"] != "unary" else ""
        lines += copied_figure(run, "settling.png",
                               f"Output current after the full-scale steps (left){carry} at each corner, and its "
                               f"error in LSB against the settled value, from the settling bench of commit {commit}. "
                               f"The dashed lines mark 0.5 LSB.")
    else:
        lines += copied_figure(run, "start_up.png",
                               f"IREF after a 10 us and a 1 ms VDD ramp from 0 V, after release from the held "
                               f"zero-current state, and after a 10 us dip to 1 V, at each corner, from the start-up "
                               f"benches of commit {commit}.")
    return lines + copied_figure(run, "layout.png", f"Layout of {run.block} as built by the same run (commit {commit}).")


# OWN CHECKS

def study_output(run, name, needed):
    path = run.folder / f"study_{name}.txt"
    lines = read_text(path).splitlines()
    if not any(needed in line for line in lines):
        raise DatasheetError(f"{path}: no line with {needed!r}, so the check did not finish")
    failed = [line for line in lines if re.search(r"\bFAIL\b", line)]
    if failed:
        raise DatasheetError(f"{path}: the check failed: {failed[0].strip()}")
    return lines


def own_checks(run):
    lines = [f"The project's own checks ran on the same build and sign-off run (commit {run.about['commit']}). "
             "Their output follows as printed.", ""]
    for name, command, holds, needed in STUDY[run.kind]:
        output = study_output(run, name, needed)
        lines += [f"``{command}`` {holds}.", "", ".. code-block:: text", ""]
        lines += [f"   {line}".rstrip() for line in output] + [""]
    return lines


# DATASHEET

def render(run):
    about = run.about
    lines = [f".. Generated by doc/datasheet/write.py from doc/datasheet/runs/{run.block}, do not edit.", ""]
    lines += heading(f"{run.block} datasheet", "=")
    lines += description(run) if run.kind == "dac" else reference_description(run)
    lines += [f"Every figure below comes from the {about['run']} of commit {about['commit']}, whose sign-off of "
              f"{run.block} ended in {about['verdict']}. Min and Max are the least and greatest over the three "
              f"corners, and Typ is the tt figure."]
    if run.kind == "dac":
        lines[-1] += (" The unit current error is measured at tt only and the area once, so their one figure fills "
                      "every column. Every figure is of the extracted layout.")
    else:
        lines[-1] += " Every figure is of the extracted reference, tree and DAC."
    lines.append("")
    if run.kind == "dac":
        lines += heading("Ports", "-") + ports(run)
        lines += heading("Operating conditions", "-") + conditions(run)
    else:
        lines += heading("Ports", "-") + reference_ports(run)
        lines += heading("Operating conditions", "-") + reference_conditions(run)
    lines += heading("Characteristics", "-") + characteristics(run)
    lines += heading("Plots", "-") + plots(run)
    lines += heading("Own checks", "-") + own_checks(run)
    return "\n".join(lines).rstrip() + "\n"


def write(block, folder=None, draw=True):
    run = Run(block, folder)
    text = render(run)
    if draw:
        draw_plots(run, HERE)
    path = HERE / f"{block}.rst"
    path.write_text(text)
    return path


# COPYING A RUN

def read_waveform(path):
    """Time and every vector of a wrdata file, which repeats the time before each vector."""
    import numpy

    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: not a waveform: {error}") from None
    if not text.strip():
        raise DatasheetError(f"{path}: no points")
    try:
        table = numpy.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: not a waveform: {error}") from None
    if table.shape[0] < 2 or table.shape[1] % 2:
        raise DatasheetError(f"{path}: {table.shape[1]} columns in {table.shape[0]} lines, not pairs of time and value")
    return table[:, 0], [table[:, column] for column in range(1, table.shape[1], 2)]


def draw_settling(spec, design, output):
    """Edges of the settling bench at every corner: current above, error in LSB below."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    steps = 2 ** design["bits"] - 1
    # edge name, output column, edge time, window of the settled value, all in ns
    edges = [("code 0 to {0}".format(steps), 0, 100, (900, 1100)), ("code {0} to 0".format(steps), 1, 1100, (1900, 2100))]
    if design["architecture"] != "unary":
        top = 2 ** (design["bits"] - 1)
        edges.append((f"code {top - 1} to {top}", 0, 2400, (2600, 2700)))
    figure_, axes = plt.subplots(2, len(edges), figsize=(4 * len(edges), 5.5), sharex="col")
    limits = [(math.inf, -math.inf)] * len(edges)
    for corner in CORNERS:
        time, (iout, ioutb) = read_waveform(spec / "settling" / corner / "settling_iout.txt")
        time = time * 1e9

        def settled(wave, window):
            inside = (time >= window[0]) & (time <= window[1])
            if not inside.any():
                raise DatasheetError(f"{spec / 'settling' / corner}: no points from {window[0]} to {window[1]} ns")
            return wave[inside].mean()

        lsb = (settled(iout, (900, 1100)) - settled(iout, (1900, 2100))) / steps
        for column, (name, wave, edge, window) in enumerate(edges):
            current = (iout, ioutb)[wave]
            final = settled(current, window)
            shown = (time >= edge - 10) & (time <= edge + 90)
            before = settled(current, (edge - 100, edge))
            # The switching spike reaches ten times full scale; the axis holds the step and 8 LSB or a quarter around it
            margin = max(0.25 * abs(final - before), 8 * lsb)
            limits[column] = (min(limits[column][0], min(before, final) - margin),
                              max(limits[column][1], max(before, final) + margin))
            axes[0][column].plot(time[shown] - edge, current[shown] * 1e6, label=corner)
            axes[1][column].plot(time[shown] - edge, (current[shown] - final) / lsb, label=corner)
            axes[0][column].set_title(f"{name} on {('IOUT', 'IOUTB')[wave]}")
    for column in range(len(edges)):
        axes[0][column].set_ylim(limits[column][0] * 1e6, limits[column][1] * 1e6)
        axes[0][column].set_ylabel("current (uA)")
        axes[1][column].set_ylabel("error (LSB)")
        axes[1][column].set_ylim(-4, 4)
        axes[1][column].set_xlabel("time from the edge (ns)")
        for level in (-0.5, 0.5):
            axes[1][column].axhline(level, color="0.4", linestyle="--", linewidth=0.8)
        for axis in (axes[0][column], axes[1][column]):
            axis.grid(True, alpha=0.3)
    axes[0][0].legend()
    figure_.tight_layout()
    figure_.savefig(output, dpi=100)
    plt.close(figure_)


def draw_start_up(spec, output):
    """IREF of the four start-up benches at every corner, with VDD dashed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    titles = {"ramp_fast": "10 us ramp from 0 V", "ramp_slow": "1 ms ramp from 0 V",
              "held": "release from the zero-current state", "dip": "10 us dip to 1 V"}
    figure_, axes = plt.subplots(2, 2, figsize=(10, 6.5))
    for axis, bench in zip(axes.flat, START_UP):
        supply = axis.twinx()
        for index, corner in enumerate(CORNERS):
            time, (vdd, iref) = read_waveform(spec / bench / corner / f"{bench}.txt")
            scale, unit = (1e3, "ms") if time[-1] > 200e-6 else (1e6, "us")
            axis.plot(time * scale, iref * 1e6, color=f"C{index}", label=corner)
            supply.plot(time * scale, vdd, color=f"C{index}", linestyle="--", linewidth=0.8)
        axis.set_title(titles[bench])
        axis.set_xlabel(f"time ({unit})")
        axis.set_ylabel("IREF (uA), solid")
        supply.set_ylabel("VDD (V), dashed")
        axis.grid(True, alpha=0.3)
    axes[0][0].legend(loc="lower right")
    figure_.tight_layout()
    figure_.savefig(output, dpi=100)
    plt.close(figure_)


def copy_run(source, block, label):
    """Copies the files of one sign-off run that a datasheet needs into runs/BLOCK."""
    source = Path(source)
    spec = source / "build" / "signoff" / block / "spec"
    target = RUNS / block
    design = source / "designs" / f"{block}.toml"
    if not design.is_file():
        design = source / "designs" / "reference" / f"{block}.toml"
    kind = "dac" if "architecture" in read_toml(design) else "reference"
    target.mkdir(parents=True, exist_ok=True)
    pairs = [(spec / "table.md", "table.md"), (spec / "values.csv", "values.csv"), (design, "design.toml"),
             (source / "signoff" / f"{block}.toml", "signoff.toml"),
             (source / "signoff" / f"{block}.limits.toml", "limits.toml")]
    pairs += [(spec / bench / corner / CURVE_FILES[bench], f"{bench}_{corner}.txt")
              for bench, corners in CURVES[kind].items() for corner in corners]
    if kind == "dac":
        count = tomllib.loads((source / "signoff" / f"{block}.limits.toml").read_text())
        count = next(spec["samples"] for spec in count["spec"] if spec["name"] == "dnl")
        pairs += [(spec / "linearity" / f"tt_sample_{number_}" / "linearity_iout.txt",
                   f"linearity_tt_sample_{number_}.txt") for number_ in range(1, count + 1)]
    pairs += [(source / "build" / block / "study" / f"{name}.txt", f"study_{name}.txt")
              for name, *_ in STUDY[kind]]
    for path, name in pairs:
        if not path.is_file():
            raise DatasheetError(f"{path}: missing from the run")
        shutil.copyfile(path, target / name)
    # The checks print some paths whole, which would name the folder of the run
    for name, *_ in STUDY[kind]:
        path = target / f"study_{name}.txt"
        path.write_text(path.read_text().replace(f"{source.resolve()}/", ""))

    # Waveforms stay in the build; only their plots are copied
    if kind == "dac":
        draw_settling(spec, read_toml(design), target / "settling.png")
    else:
        draw_start_up(spec, target / "start_up.png")

    report = json.loads((source / "build" / "signoff" / block / "report.json").read_text())
    verdict = report.get("verdict")
    if not verdict:
        raise DatasheetError(f"{source}: report.json of {block} has no verdict")
    commit = subprocess.run(["git", "-C", str(source), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    (target / "run.toml").write_text(f'run = "{label}"\ncommit = "{commit}"\nverdict = "SIGNOFF {verdict}"\n')

    sys.path.insert(0, str(ROOT / "doc"))
    from dac6_unary_layout import render as render_layout
    render_layout(source / "build" / "gds" / f"{block}.gds", target / "layout.png", width=1200)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheets from committed copies of a sign-off run")
    parser.add_argument("blocks", nargs="+")
    parser.add_argument("--copy", metavar="FOLDER", help="first copy the run of this project folder into runs/BLOCK")
    parser.add_argument("--label", default="clean-clone CI run", help="how the datasheet names the copied run")
    args = parser.parse_args(argv)
    try:
        for block in args.blocks:
            if args.copy:
                copy_run(args.copy, block, args.label)
            print(f"write.py: wrote {write(block)}")
    except DatasheetError as error:
        print(f"write.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
