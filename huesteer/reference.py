import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from huesteer import InputError, read_sizing_file, spice
from huesteer.models import Models, vth_body
from huesteer.spice import NFET, PFET, ROOT, Device, SpiceError, model_library, require, run_many, spec_max
from huesteer.tree import Part, read_size

NAME = "beta_reference"
LIMITS = ROOT / "signoff" / "beta_reference.limits.toml"
PORTS = ("IREF", "VDD", "VSSB")
RESISTOR_L_MIN = 2.0         # um, a segment of the snake

# SIZES, um
STACK = Device("nfet", 10.0, 4.0)          # lower diode of the reference side, and the VCP feed
PAIR = Device("nfet", 20.0, 2.0)           # upper diode, and each of the K devices over the resistor
MIRROR = Device("pfet", 8.0, 4.0)
CASCODE = Device("pfet", 8.0, 1.0)
START_N = Device("nfet", 0.42, 1.0)        # start-up injectors
START_SENSE = Device("nfet", 0.42, 4.0)
START_PULL = Device("pfet", 0.42, 1.0)
RATIO = 2                                  # K, the pair's mirror ratio
DIODE_W = 2.0                              # VCP diode
GRID = 0.01
L_MIN, L_MAX = 0.5, 16.0

# BOUNDS
SPREAD_MAX_PCT = 30.0        # IREF against its design value at every locked corner
SAT_MIN = 0.050              # every device that must be saturated, V_DS - V_DSAT
SUPPLY_CHANGE_MAX_PCT = 0.25 # IREF over the supply range
START_OFF_MAX = 1e-3         # start-up current with the loop on, over IREF
MIRROR_MARGIN = 0.20         # aim for the output mirror above its edge
LOAD_VOLTAGE = 1.0           # IREF pin in the sizer's deck, near the tree's input diode

ROLES = {"na": "nfet", "nb": "nfet", "pm": "pfet", "pc": "pfet", "pd": "pfet", "s1": "nfet", "s3": "nfet",
         "s2": "pfet"}
SATURATED = ("MNA", "MNB", "MN2_1", "MPA", "MPAC", "MPB", "MPO", "MPOC", "MPD", "MNF")
LABELS = ("VGA", "VGN", "VGP", "VCP", "RS", "YA", "YO", "S")   # inner nets the benches hold or probe


# RESISTOR KINDS

@dataclass(frozen=True)
class ResistorKind:
    name: str        # as the design input and the sizing file give it
    model: str       # the kit's subcircuit in the sizer's decks
    w: float         # um
    body: bool       # a third terminal, on VSSB
    symbol: str      # xschem symbol, and the model that it netlists with the sky130_fd_pr__ prefix
    values: str      # the symbol's netlist values after the model
    generator: str   # Magic's device generator, sky130::NAME_draw
    segments: int    # of the drawn snake
    bend_um: float   # extracted minus drawn length of that snake
    l_max: float     # um, the longest snake the sizer takes


RESISTORS = {kind.name: kind for kind in (
    ResistorKind("high_po_0p35", "sky130_fd_pr__res_high_po", 0.35, True, "res_high_po_0p35", "L={l} mult=1 m=1",
                 "sky130_fd_pr__res_high_po_0p35", 8, -3.25, 320.0),
    # Unsalicided poly at the generator's least width, where the kit's poly CD moves R by -7.4% to +8.7%
    ResistorKind("generic_po", "sky130_fd_pr__res_generic_po", 0.33, False, "res_generic_po", "W={w} L={l} m=1",
                 "sky130_fd_pr__res_generic_po", 34, -2.92, 1500.0))}


def resistor_kind(name, where):
    if not isinstance(name, str) or name not in RESISTORS:
        raise InputError(f"{where}: resistor {name!r} is not one of {', '.join(RESISTORS)}")
    return RESISTORS[name]


def say(text):
    print(f"size: reference: {text}", flush=True)


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 2)


# INPUT

@dataclass(frozen=True)
class Design:
    iref: float
    supply_min: float
    supply_nominal: float
    supply_max: float
    resistor: str    # a key of RESISTORS

    @property
    def kind(self):
        return resistor_kind(self.resistor, "design")


def read_design(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: design input not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: can't read the design input: {error}") from None
    unknown = set(table) - {"name", "iref", "resistor", "supply"}
    if unknown:
        raise InputError(f"{path}: unknown key(s) {', '.join(sorted(unknown))}")
    if table.get("name") != NAME:
        raise InputError(f"{path}: name must be {NAME!r}, found {table.get('name')!r}")
    iref = table.get("iref")
    if isinstance(iref, bool) or not isinstance(iref, (int, float)) or not 0.5e-6 <= iref <= 50e-6:
        raise InputError(f"{path}: iref = {iref!r} is not a current from 0.5 uA to 50 uA")
    supply = table.get("supply")
    if not isinstance(supply, dict):
        raise InputError(f"{path}: [supply] is missing")
    values = []
    for key in ("min", "nominal", "max"):
        value = supply.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 1.0 <= value <= 5.5:
            raise InputError(f"{path}: supply.{key} = {value!r} is not a voltage within the devices' 5.5 V rating")
        values.append(float(value))
    if not values[0] <= values[1] <= values[2]:
        raise InputError(f"{path}: supply must hold min <= nominal <= max, found {values}")
    resistor = table.get("resistor")
    if resistor is None:
        raise InputError(f"{path}: resistor is missing, one of {', '.join(RESISTORS)}")
    resistor_kind(resistor, path)
    return Design(float(iref), *values, resistor)


# CORNERS

@dataclass(frozen=True)
class Corner(spice.Corner):
    res: str     # nom, high or low
    tables: str  # the fitted device corner whose tables hold at this one


# Crossings run once outside CI: passives against transistors, and the fast hot corner at the lowest supply
CROSSINGS = (Corner("ss_cold_passives_low", "ss", 3.0, -40, "low", "ss_cold"),
             Corner("ff_hot_low", "ff", 3.0, 125, "low", "ff_hot"),
             Corner("ff_hot_passives_high", "ff", 3.6, 125, "high", "ff_hot"),
             Corner("ff_hot_low_passives_high", "ff", 3.0, 125, "high", "ff_hot"))


def locked_corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: can't read the corners: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "nom"), entry["name"]))
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(f"{path}: a [[corner]] lacks {error}") from None
    names = [corner.name for corner in found]
    if sorted(names) != ["ff_hot", "ss_cold", "tt"]:
        raise InputError(f"{path}: corners {names}, the reference is sized at tt, ss_cold and ff_hot")
    return found


def header(corner, vdd=None):
    """The model library's section for the corner, with the resistors at the corner's passives."""
    if corner.res not in ("nom", "high", "low"):
        raise InputError(f"corner {corner.name}: res = {corner.res!r} is not nom, high or low")
    base = model_library().parent
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {base}/continuous/parameters_fet_{corner.process}.spice",
             f".include {base}/continuous/parameters_res_{corner.res}.spice",
             f".include {base}/continuous/parameters_cap_{corner.res}.spice"]
    lines += [f".include {base}/continuous/models_{part}.spice"
              for part in ("global", "fet", "diodes", "resistors", "capacitors")]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd if vdd is None else vdd:g}"]
    return "\n".join(lines) + "\n"


# TOPOLOGY

def parts(ratio=RATIO, start_up=True):
    """Every MOS device of the cell; the resistor runs from RS to VSSB."""
    found = []

    def add(name, role, drain, gate, source, row, group):
        body = "VSSB" if ROLES[role] == "nfet" else "VDD"
        found.append(Part(name, role, drain, gate, source, body, row, group))

    # Reference side (VGA, VGN) and the pair over the resistor
    add("MNA", "na", "VGA", "VGA", "VSSB", "n_bottom", "stack")
    add("MNF", "na", "VCP", "VGA", "VSSB", "n_bottom", "stack")
    add("MNB", "nb", "VGN", "VGN", "VGA", "n_cascode", "pair")
    for index in range(1, ratio + 1):
        add(f"MN2_{index}", "nb", "VGP", "VGN", "RS", "n_cascode", "pair")

    # PMOS mirror, the cascoded copies into VGN and IREF, and the VCP diode
    add("MPA", "pm", "YA", "VGP", "VDD", "p_bottom", "mirror")
    add("MPB", "pm", "VGP", "VGP", "VDD", "p_bottom", "mirror")
    add("MPO", "pm", "YO", "VGP", "VDD", "p_bottom", "mirror")
    add("MPD", "pd", "VCP", "VCP", "VDD", "p_bottom", "diode")
    add("MPAC", "pc", "VGN", "VCP", "YA", "p_cascode", "cascode")
    add("MPOC", "pc", "IREF", "VCP", "YO", "p_cascode", "cascode")

    if start_up:
        add("MS1", "s1", "VGP", "S", "VGN", "n_bottom", "start")
        add("MS4", "s1", "VCP", "S", "VSSB", "n_bottom", "start")
        add("MS3", "s3", "S", "VGA", "VSSB", "n_bottom", "start")
        # Its source is VGP, not VDD, so that it is off once VGN sits above VGP less a threshold
        found.append(Part("MS2", "s2", "S", "VGN", "VGP", "VDD", "p_cascode", "start"))
    return found


# REFERENCE

@dataclass
class Reference:
    design: Design
    devices: dict                      # role: Device
    resistor_l: float
    ratio: int = RATIO
    predicted: dict = field(default_factory=dict)   # corner: {iref, vr, vga, vgn}
    confirmed: dict = field(default_factory=dict)   # corner: values from ngspice
    sheet: dict = field(default_factory=dict)       # corner: (ohm a um of body, ohm of the heads)
    notes: list = field(default_factory=list)

    def parts(self, start_up=True):
        return parts(self.ratio, start_up)

    @property
    def kind(self):
        return self.design.kind

    def resistance(self, corner):
        per_um, heads = self.sheet[corner]
        return per_um * self.resistor_l + heads


def resistor_instance(kind, name, plus, minus, length, body="VSSB"):
    terminals = f"{plus} {minus} {body}" if kind.body else f"{plus} {minus}"
    return f"{name} {terminals} {kind.model} W={kind.w:g} L={length:g} mult=1"


def subckt(reference, name=NAME, start_up=True):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    lines += [reference.devices[part.role].instance("X" + part.name, part.drain, part.gate, part.source, part.body)
              for part in reference.parts(start_up)]
    lines.append(resistor_instance(reference.kind, "XR1", "RS", "VSSB", reference.resistor_l))
    return lines + [".ends"]


# RESISTOR FROM THE KIT'S MODEL

def resistor_deck(kind, corner):
    lines = [f"* {kind.name} at {corner.name}", header(corner), "Va a 0 1", "Vb b 0 1"]
    lines += [resistor_instance(kind, "XRA", "a", "0", 10, "0"), resistor_instance(kind, "XRB", "b", "0", 20, "0")]
    control = ["op", "let r_short = -1 / i(Va)", "let r_long = -1 / i(Vb)", "print r_short r_long"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def sheet_values(kind, corners, workdir):
    """Resistance per um of body and of the two heads together, at each corner, from two lengths."""
    jobs = [(resistor_deck(kind, corner), Path(workdir) / "resistor" / corner.name, "resistor") for corner in corners]
    found = {}
    for corner, values in zip(corners, run_many(jobs)):
        short, long = require(values, ["r_short", "r_long"], f"resistor at {corner.name}")
        per_um = (long - short) / 10.0
        if not per_um > 0:
            raise SpiceError(f"resistor at {corner.name}: {short:g} ohm at 10 um and {long:g} ohm at 20 um")
        found[corner.name] = (per_um, short - 10.0 * per_um)
    return found


# EQUATIONS

def vgs(models, device, corner, current, vsb=0.0):
    return (vth_body(models, device.kind, corner, device.l, vsb)
            + models.vov(device.kind, corner, device.l, current * device.l / device.w))


def resistor_voltage(models, corner, current, ratio=RATIO):
    """V_R = V_GS,A + V_GS,B(V_SB = V_GA) - V_GS,2(I / K, V_SB = V_R), by fixed point; also V_GA and V_GN."""
    vga = vgs(models, STACK, corner, current)
    vgn = vga + vgs(models, PAIR, corner, current, vga)
    vr = 0.5 * vga
    for _ in range(60):
        step = vgn - vgs(models, PAIR, corner, current / ratio, vr)
        if abs(step - vr) < 1e-7:
            break
        vr = step
    return vr, vga, vgn


def square_law_step(models, corner, current, ratio=RATIO):
    """The pair's share of V_R by the square law, sqrt(2 I / (mu C_ox W / L)) (1 - 1 / sqrt(K))."""
    beta = models.mu_cox(PAIR.kind, corner, PAIR.l) * PAIR.w / PAIR.l
    return math.sqrt(2 * current / beta) * (1 - 1 / math.sqrt(ratio))


def solve_current(models, corner, resistance, ratio=RATIO):
    """IREF where V_R(I) = I R, by bisection in log I."""
    low, high = 0.2e-6, 40e-6
    for _ in range(80):
        middle = math.sqrt(low * high)
        vr = resistor_voltage(models, corner, middle, ratio)[0]
        if vr > middle * resistance:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def diode_length(models, design):
    """L of the VCP diode: V_SG,D = V_SG,OC(V_BS = V_SD,O) + V_SD,O with the output mirror MIRROR_MARGIN above its edge."""
    current = design.iref
    edge = models.vdsat("pfet", "tt", MIRROR.l, current * MIRROR.l / MIRROR.w)
    vsd = edge + MIRROR_MARGIN
    target = vgs(models, CASCODE, "tt", current, vsd) + vsd
    best = None
    for step in range(int(L_MIN / GRID), int(L_MAX / GRID) + 1, 5):
        length = step * GRID
        try:
            value = vgs(models, Device("pfet", DIODE_W, length), "tt", current)
        except InputError:
            continue
        if best is None or abs(value - target) < best[0]:
            best = (abs(value - target), length)
    if best is None:
        raise InputError("no fitted length gives the VCP diode its voltage")
    return round(best[1], 2), target


def size_equations(design, models, sheet):
    """Devices and resistor length from the fitted tables and the kit's resistor, with IREF predicted."""
    vr, vga, vgn = resistor_voltage(models, "tt", design.iref)
    per_um, heads = sheet["tt"]
    length = snap_up((vr / design.iref - heads) / per_um)
    check_length(design.kind, length, f"iref = {design.iref:g} A")
    diode, target = diode_length(models, design)
    devices = {"na": STACK, "nb": PAIR, "pm": MIRROR, "pc": CASCODE, "pd": Device("pfet", DIODE_W, diode),
               "s1": START_N, "s3": START_SENSE, "s2": START_PULL}
    reference = Reference(design, devices, length, sheet=sheet)
    say(f"V_R = {vr:.4f} V at tt for {design.iref * 1e6:g} uA (V_GA {vga:.3f} V, V_GN {vgn:.3f} V, the pair's "
        f"square-law share {square_law_step(models, 'tt', design.iref):.4f} V): {design.resistor} of {length} um; "
        f"VCP diode {DIODE_W}/{diode} um for {target:.3f} V")
    return reference


def check_length(kind, length, what):
    shortest = kind.segments * RESISTOR_L_MIN + kind.bend_um
    if not shortest <= length <= kind.l_max:
        raise InputError(f"{what} needs {kind.name} of {length} um, outside the {shortest:g} um to {kind.l_max:g} um "
                         f"that its {kind.segments}-segment snake can hold")


def predict(reference, models, corners):
    for corner in corners:
        resistance = reference.resistance(corner.name)
        current = solve_current(models, corner.tables, resistance, reference.ratio)
        vr, vga, vgn = resistor_voltage(models, corner.tables, current, reference.ratio)
        reference.predicted[corner.name] = {"iref": current, "vr": vr, "vga": vga, "vgn": vgn,
                                            "resistance": resistance}


# NGSPICE CONFIRMATION

def probe(part, quantity):
    model = NFET if ROLES[part.role] == "nfet" else PFET
    return f"@m.xref.x{part.name.lower()}.m{model}[{quantity}]"


def node(net):
    return {"VDD": "v(vdd)", "VSSB": "0", "IREF": "v(iref)"}.get(net, f"v(xref.{net.lower()})")


def confirm_deck(reference, corner, design):
    lines = [f"* {NAME} at {corner.name}", header(corner)] + subckt(reference)
    lines += ["Vdd vdd 0 {vdd}", "Xref iref vdd 0 " + NAME, f"Vload iref 0 {LOAD_VOLTAGE:g}"]
    # A cold operating point could settle with RS at 22 kV, where the resistor model's voltage coefficient leaves it
    # almost open, so every node gets a 1 Tohm shunt
    lines.append(".options rshunt=1e12")
    lines.append(".nodeset v(xref.vgn)=2 v(xref.vga)=1 v(xref.vgp)={vdd-1.3} v(xref.vcp)={vdd-1.7}")
    control = ["op", "let iref = i(Vload)", "let supply = -i(Vdd)"]
    names = ["iref", "supply"]
    for net in ("VGA", "VGN", "VGP", "VCP", "RS"):
        control.append(f"let v_{net.lower()} = {node(net)}")
        names.append(f"v_{net.lower()}")
    for part in reference.parts():
        if part.name not in SATURATED:
            continue
        drain, source = node(part.drain), node(part.source)
        vds = f"({drain} - {source})" if ROLES[part.role] == "nfet" else f"({source} - {drain})"
        key = f"sat_{part.name.lower()}"
        control.append(f"let {key} = {vds} - {probe(part, 'vdsat')}")
        names.append(key)
    start = [part for part in reference.parts() if part.group == "start"]
    terms = " + ".join(f"abs({probe(part, 'id')})" for part in start)
    control += [f"let start_up = {terms}"]
    names.append("start_up")
    control += [f"print {' '.join(names[index:index + 6])}" for index in range(0, len(names), 6)]
    # One operating point a supply step, each from the last, because a DC sweep in HSPICE mode starts every
    # point cold and can land off the loop's operating point
    for index, vdd in enumerate(supply_steps(design)):
        control += [f"alter Vdd {vdd:g}", "op", f"let swept_{index} = i(Vload)", f"print swept_{index}"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n", names


def supply_steps(design, count=13):
    step = (design.supply_max - design.supply_min) / (count - 1)
    return [round(design.supply_min + index * step, 4) for index in range(count)]


def confirm(reference, corners, workdir):
    jobs, names = [], None
    for corner in corners:
        deck, names = confirm_deck(reference, corner, reference.design)
        jobs.append((deck, Path(workdir) / "confirm" / corner.name, "confirm"))
    for corner, values in zip(corners, run_many(jobs)):
        source = f"reference at {corner.name}"
        found = dict(zip(names, require(values, names, source)))
        swept = require(values, [f"swept_{index}" for index in range(len(supply_steps(reference.design)))], source)
        found["supply_change_pct"] = 100.0 * (max(swept) - min(swept)) / found["iref"]
        reference.confirmed[corner.name] = found


def judge(reference, locked):
    failures = []
    target = reference.design.iref
    for corner in locked:
        found = reference.confirmed[corner.name]
        error = 100.0 * (found["iref"] / target - 1)
        if abs(error) > SPREAD_MAX_PCT:
            failures.append(f"{corner.name}: IREF {found['iref'] * 1e6:.3f} uA is {error:+.1f}% from "
                            f"{target * 1e6:g} uA, past +-{SPREAD_MAX_PCT}%")
        for key, value in found.items():
            if key.startswith("sat_") and value < SAT_MIN:
                failures.append(f"{corner.name}: {key[4:].upper()} is {value * 1e3:.0f} mV above its edge, "
                                f"under {SAT_MIN * 1e3:.0f} mV")
        if found["supply_change_pct"] > SUPPLY_CHANGE_MAX_PCT:
            failures.append(f"{corner.name}: IREF moves {found['supply_change_pct']:.3f}% over the supply range, "
                            f"over {SUPPLY_CHANGE_MAX_PCT}%")
        if found["start_up"] > START_OFF_MAX * found["iref"]:
            failures.append(f"{corner.name}: the start-up devices carry {found['start_up'] * 1e9:.3f} nA with the "
                            f"loop on, over {START_OFF_MAX:.1%} of IREF")
    return failures


def crossing_notes(reference, crossings):
    """The crossings' misses of the locked corners' IREF and saturation bounds, which the sizer only notes."""
    notes = []
    target = reference.design.iref
    for corner in crossings:
        found = reference.confirmed[corner.name]
        error = 100.0 * (found["iref"] / target - 1)
        if abs(error) > SPREAD_MAX_PCT:
            notes.append(f"crossing {corner.name}: IREF is {error:+.1f}% from {target * 1e6:g} uA")
        for key, value in sorted(found.items()):
            if key.startswith("sat_") and value < SAT_MIN:
                notes.append(f"crossing {corner.name}: {key[4:].upper()} is {value * 1e3:.0f} mV above its edge, "
                             f"under {SAT_MIN * 1e3:.0f} mV")
    return notes


def size_reference(design, models, workdir):
    locked = locked_corners()
    everything = locked + list(CROSSINGS)
    sheet = sheet_values(design.kind, everything, workdir)
    reference = size_equations(design, models, sheet)

    # The tables' V_GS misses the pair's body effect by some mV, so the length is trimmed once by ngspice at tt
    confirm(reference, locked[:1], workdir)
    found = reference.confirmed["tt"]["iref"]
    per_um, heads = sheet["tt"]
    trimmed = snap_up(((reference.resistance("tt")) * found / design.iref - heads) / per_um)
    check_length(design.kind, trimmed, "the trim at tt")
    say(f"ngspice gives {found * 1e6:.3f} uA at tt with {reference.resistor_l} um, so the resistor is {trimmed} um")
    reference.resistor_l = trimmed
    predict(reference, models, everything)
    confirm(reference, everything, workdir)
    for corner in everything:
        predicted, found = reference.predicted[corner.name], reference.confirmed[corner.name]
        least = min((value, key[4:].upper()) for key, value in found.items() if key.startswith("sat_"))
        say(f"{corner.name}: IREF {predicted['iref'] * 1e6:.3f} uA predicted, {found['iref'] * 1e6:.3f} uA by "
            f"ngspice, R {predicted['resistance'] / 1e3:.1f} kohm, least margin {least[0] * 1e3:.0f} mV "
            f"({least[1]}), over the supply {found['supply_change_pct']:.3f}%, start-up "
            f"{found['start_up'] * 1e12:.2f} pA")
    reference.notes += crossing_notes(reference, CROSSINGS)
    failures = judge(reference, locked)
    if failures:
        raise InputError("the sized reference misses its bounds, nothing written:\n  " + "\n  ".join(failures))
    return reference


# THE DAC AT THE SMALLEST AND LARGEST IREF

DAC = "dac6_unary"
FULL_SCALE = 63e-6           # A, with the design IREF
COMPLIANCE = (0.8, 2.5)
COMPLIANCE_STEPS = 18


def dac_deck(corner, iref, netlists):
    """The tree and the DAC from their schematic netlists, fed iref, with IOUT stepped over the compliance range."""
    gates = " ".join(["vdd"] * 63)
    lines = [f"* {DAC} fed {iref * 1e6:.3f} uA at {corner.name}", header(corner)]
    lines += [f".include {netlists / f'{DAC}.spice'}", f".include {netlists / f'{DAC}_tree.spice'}"]
    lines += ["Vdd vdd 0 {vdd}", f"Iref vdd iref {iref:.6g}", f"Xtree iref ibn ibc vdd 0 {DAC}_tree",
              f"Xdac {gates} ibn ibc out outb vdd 0 {DAC}", "Vout out 0 1.65", "Voutb outb 0 1.65"]
    control = ["op", "let fs_mid = -i(Vout)", "print fs_mid"]
    low, high = COMPLIANCE
    for index in range(COMPLIANCE_STEPS):
        level = low + index * (high - low) / (COMPLIANCE_STEPS - 1)
        control += [f"alter Vout {level:.4f}", "op", f"let fs_{index} = -i(Vout)", f"print fs_{index}"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def extremes(table, path):
    """(corner, IREF) of the smallest and largest IREF that ngspice gave over the corners and crossings."""
    corners = table.get("reference", {}).get("corner")
    if not isinstance(corners, dict) or not corners:
        raise InputError(f"{path}: no [reference.corner.*] results")
    found = []
    for name, entry in corners.items():
        value = entry.get("ngspice_ua") if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise InputError(f"{path}: [reference.corner.{name}] ngspice_ua = {value!r} is not a current")
        found.append((value * 1e-6, name))
    return min(found), max(found)


def check_dac(sizing, netlists, workdir):
    """Full scale of the DAC over IOUT at the smallest and largest IREF, each at its own corner; the failures."""
    sizing, netlists = Path(sizing), Path(netlists)
    for cell in (DAC, f"{DAC}_tree"):
        if not (netlists / f"{cell}.spice").is_file():
            raise InputError(f"{netlists / f'{cell}.spice'} is missing: run make schematic first")
    limit = spec_max("fs_compliance", LIMITS)
    corners = {corner.name: corner for corner in locked_corners() + list(CROSSINGS)}
    table = read_sizing_file(sizing)
    design_iref = table.get("design", {}).get("iref")
    if isinstance(design_iref, bool) or not isinstance(design_iref, (int, float)) or not design_iref > 0:
        raise InputError(f"{sizing}: [design] iref = {design_iref!r} is not a current")
    cases = []
    for iref, name in extremes(table, sizing):
        if name not in corners:
            raise InputError(f"{sizing}: corner {name} is neither locked nor a crossing")
        cases.append((corners[name], iref))
    jobs = [(dac_deck(corner, iref, netlists.resolve()), Path(workdir) / "dac" / corner.name, "dac")
            for corner, iref in cases]
    failures = []
    for (corner, iref), values in zip(cases, run_many(jobs)):
        names = ["fs_mid"] + [f"fs_{index}" for index in range(COMPLIANCE_STEPS)]
        found = require(values, names, f"{DAC} at {corner.name}")
        middle, swept = found[0], found[1:]
        change = 100.0 * (max(swept) - min(swept)) / middle
        expected = FULL_SCALE * iref / design_iref
        say(f"{DAC} fed {iref * 1e6:.3f} uA at {corner.name}: full scale {middle * 1e6:.2f} uA "
            f"({100 * (middle / expected - 1):+.2f}% from {FULL_SCALE * 1e6:g} uA scaled by IREF), {change:.3f}% over IOUT "
            f"{COMPLIANCE[0]} V to {COMPLIANCE[1]} V")
        failures += judge_dac(corner.name, iref, change, limit)
    return failures


def judge_dac(name, iref, change, limit):
    if change <= limit:
        return []
    return [f"{name}: {DAC}'s full scale moves {change:.3f}% over IOUT with IREF {iref * 1e6:.3f} uA, over the "
            f"{limit}% of fs_compliance"]


def check_dac_main(sizing, netlists, workdir):
    failures = check_dac(sizing, netlists, workdir)
    if failures:
        raise InputError("the DAC misses its compliance at the reference's extremes:\n  " + "\n  ".join(failures))


# SIZING FILE

def sizing_text(reference, source):
    lines = [f"# Generated by huesteer reference size {source}; do not edit", "",
             "[design]", f'name = "{NAME}"', f"iref = {reference.design.iref:g}",
             f"supply_min = {reference.design.supply_min:g}", f"supply_nominal = {reference.design.supply_nominal:g}",
             f"supply_max = {reference.design.supply_max:g}", f'resistor = "{reference.design.resistor}"', "",
             "[reference]", f"ratio = {reference.ratio}", f'ports = "{" ".join(PORTS)}"', "",
             "[reference.resistor]", f'kind = "{reference.kind.name}"', f"w = {reference.kind.w:g}",
             f"l = {reference.resistor_l:g}", f"segments = {reference.kind.segments}", ""]
    for role, device in reference.devices.items():
        lines += [f"[reference.device.{role}]", f'kind = "{device.kind}"', f"w = {device.w:g}", f"l = {device.l:g}", ""]
    for name, predicted in reference.predicted.items():
        found = reference.confirmed[name]
        lines += [f"[reference.corner.{name}]", f"predicted_ua = {predicted['iref'] * 1e6:.4f}",
                  f"ngspice_ua = {found['iref'] * 1e6:.4f}", f"resistance_kohm = {predicted['resistance'] / 1e3:.3f}",
                  f"supply_change_pct = {found['supply_change_pct']:.4f}", f"start_up_pa = {found['start_up'] * 1e12:.3f}"]
        lines += [f"{key} = {value:.4f}" for key, value in found.items() if key.startswith(("v_", "sat_"))]
        lines.append("")
    return "\n".join(lines)


def report_lines(reference):
    lines = [f"# {NAME} sizing", "", "| device | role | kind | W (um) | L (um) |", "| --- | --- | --- | --- | --- |"]
    sizes = reference.devices
    lines += [f"| {part.name} | {part.role} | {sizes[part.role].kind} | {sizes[part.role].w:g} | {sizes[part.role].l:g} |"
              for part in reference.parts()]
    kind = reference.kind
    lines += ["", f"Resistor {kind.name}, W = {kind.w} um, L = {reference.resistor_l} um in {kind.segments} "
              "segments, from RS to VSSB.", "",
              "| corner | R (kohm) | IREF predicted (uA) | IREF ngspice (uA) | over the supply (%) | start-up (pA) |",
              "| --- | --- | --- | --- | --- | --- |"]
    for name, predicted in reference.predicted.items():
        found = reference.confirmed[name]
        lines.append(f"| {name} | {predicted['resistance'] / 1e3:.1f} | {predicted['iref'] * 1e6:.3f} | "
                     f"{found['iref'] * 1e6:.3f} | {found['supply_change_pct']:.3f} | {found['start_up'] * 1e12:.2f} |")
    if reference.notes:
        lines += ["", "Notes:", ""] + [f"- {note}" for note in reference.notes]
    return lines + [""]


def read_reference(path):
    """Ratio, resistor kind and length, and sizes from a sizing file that the reference sizer wrote."""
    path = Path(path)
    table = read_sizing_file(path)
    section = table.get("reference")
    if not isinstance(section, dict):
        raise InputError(f"{path}: no [reference] section")
    ratio = section.get("ratio")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or not 1 <= ratio <= 16:
        raise InputError(f"{path}: [reference] ratio = {ratio!r} is not a whole number from 1 to 16")
    resistor = section.get("resistor")
    if not isinstance(resistor, dict):
        raise InputError(f"{path}: no [reference.resistor] table")
    drawn = resistor_kind(resistor.get("kind"), f"{path}: [reference.resistor]")
    for key in ("w", "segments"):
        if resistor.get(key) != getattr(drawn, key):
            raise InputError(f"{path}: [reference.resistor] {key} = {resistor.get(key)!r}, but {drawn.name} is drawn "
                             f"with {getattr(drawn, key)}")
    length = resistor.get("l")
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length):
        raise InputError(f"{path}: [reference.resistor] l = {length!r} is not a length in um")
    check_length(drawn, length, f"{path}: [reference.resistor] l")
    entries = section.get("device")
    if not isinstance(entries, dict):
        raise InputError(f"{path}: no [reference.device.*] tables")
    devices = {role: Device(kind, *read_size(entries.get(role), f"{path}: [reference.device.{role}]", kind,
                                             "the reference"))
               for role, kind in ROLES.items()}
    return ratio, drawn, float(length), devices


def main(design_path, output=None):
    design = read_design(design_path)
    models = Models.load()
    output = Path(output) if output else ROOT / "build" / NAME
    reference = size_reference(design, models, output / "work")
    output.mkdir(parents=True, exist_ok=True)
    (output / "sizing.toml").write_text(sizing_text(reference, design_path))
    (output / "sizing.md").write_text("\n".join(report_lines(reference)))
    say(f"wrote {output / 'sizing.toml'}")
    return reference
