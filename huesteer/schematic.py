import math
import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from huesteer import InputError, block as block_input, read_sizing_file, tree
from huesteer.spice import NFET, PFET, SpiceError

MIN_W = 0.42  # um, per finger
MIN_L = 0.5  # um
XSCHEM_LIMIT_S = 60
XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"

STUB = 20  # wire from a pin to its net label
BODY_STUB = 120  # runs between the kit symbol's model and nf texts to a label clear of them
PIN_PITCH = 40  # rows of the port column


class SchematicError(SpiceError):
    pass


# SYMBOLS

@dataclass(frozen=True)
class Symbol:
    path: str  # as an instance refers to it
    pins: tuple  # (name, x, y, side, stub) in the symbol's netlist order


NFET_SYMBOL = Symbol("sky130_fd_pr/nfet_g5v0d10v5.sym", (("D", 20, -30, "up", STUB), ("G", -20, 0, "left", STUB),
                                                        ("S", 20, 30, "down", STUB), ("B", 20, 0, "right", BODY_STUB)))
PFET_SYMBOL = Symbol("sky130_fd_pr/pfet_g5v0d10v5.sym", (("D", 20, 30, "down", STUB), ("G", -20, 0, "left", STUB),
                                                        ("S", 20, -30, "up", STUB), ("B", 20, 0, "right", BODY_STUB)))
MOS = {"nfet": (NFET_SYMBOL, NFET), "pfet": (PFET_SYMBOL, PFET)}
PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}


# CELL DESCRIPTION

@dataclass(frozen=True)
class Size:
    w: float
    l: float
    nf: int
    kind: str | None
    fingers: int = 1  # separate devices of w each


@dataclass(frozen=True)
class Placed:
    """One instance as drawn, with the line that xschem must netlist for it."""
    symbol: Symbol
    x: int
    y: int
    mirror: bool
    properties: tuple  # (key, value) pairs for the instance
    nets: tuple  # in the symbol's pin order
    line: tuple  # expected netlist tokens


@dataclass(frozen=True)
class Mos:
    name: str  # without the X that the kit symbol adds
    role: str  # [device.ROLE] in sizing.toml
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    x: int
    y: int
    mirror: bool = False  # gate on the right

    def place(self, sizes):
        size = sizes[self.role]
        if size.kind is not None and size.kind != self.kind:
            raise InputError(f"[device.{self.role}] has kind {size.kind!r}, but {self.name} needs {self.kind!r}")
        symbol, model = MOS[self.kind]
        terminals = {"D": self.drain, "G": self.gate, "S": self.source, "B": self.body}
        nets = tuple(terminals[pin[0]] for pin in symbol.pins)
        values = (("L", number(size.l)), ("W", number(size.w)), ("nf", str(size.nf)))
        properties = (("name", self.name),) + values + (
            ("mult", "1"), ("model", model.removeprefix("sky130_fd_pr__")), ("spiceprefix", "X"))
        line = ("X" + self.name,) + nets + (model,) + tuple(f"{key}={value}" for key, value in values) + ("m=1",)
        return Placed(symbol, self.x, self.y, self.mirror, properties, nets, line)


@dataclass(frozen=True)
class Instance:
    name: str
    cell: "Cell"
    nets: tuple  # in the cell's port order
    x: int
    y: int
    mirror: bool = False

    def place(self, sizes):
        if len(self.nets) != len(self.cell.pins):
            raise ValueError(f"{self.name}: {len(self.nets)} nets for {len(self.cell.pins)} ports of {self.cell.name}")
        line = (self.name,) + tuple(self.nets) + (self.cell.name,)
        return Placed(cell_symbol(self.cell), self.x, self.y, self.mirror, (("name", self.name),), tuple(self.nets), line)


@dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple  # (name, direction) in port order
    parts: tuple  # Mos and Instance entries

    def subcells(self):
        found = {}
        for part in self.parts:
            if isinstance(part, Instance):
                for cell in part.cell.subcells() + [part.cell]:
                    found.setdefault(cell.name, cell)
        return list(found.values())


UNIT_PINS = (("T", "in"), ("VBN", "in"), ("VBC", "in"), ("IOUT", "out"), ("IOUTB", "out"), ("VDD", "inout"),
             ("VSS", "inout"))
FINGER_PITCH = 200
TREE_ROW_Y = {"p_bottom": -700, "p_cascode": -400, "n_cascode": 0, "n_bottom": 300}
TREE_COLUMN_X = 320


def current_source(name, drain, gate, fingers, x, y):
    """M_cs as separate kit devices side by side, MCSF1 to MCSF<fingers>."""
    return tuple(Mos(f"{name}F{k}", "cs", "nfet", drain, gate, "VSS", "VSS", x + FINGER_PITCH * (k - 1), y)
                 for k in range(1, fingers + 1))


def unit_cell(fingers, name="dac6_unary_unit"):
    return Cell(name, UNIT_PINS, current_source("MCS", "ncs", "VBN", fingers, 220, 320) + (
        Mos("MCAS", "cas", "nfet", "tail", "VBC", "ncs", "VSS", 220, 160),
        Mos("MSW", "sw", "nfet", "IOUT", "T", "tail", "VSS", 0, 0),
        Mos("MSWB", "sw", "nfet", "IOUTB", "TB", "tail", "VSS", 440, 0, mirror=True),
        Mos("MINN", "invn", "nfet", "TB", "T", "VSS", "VSS", -300, 160),
        Mos("MINP", "invp", "pfet", "TB", "T", "VDD", "VDD", -300, 0),
    ))


def remote_bias(fingers, copies, name="dac6_unary_remote"):
    """copies full unit stacks on IBN, each M_cs gated by the drain of its cascode, and the VBC diode in two halves."""
    pitch = FINGER_PITCH * fingers + 100
    parts = ()
    for copy in range(1, copies + 1):
        x = pitch * (copy - 1)
        parts += current_source(f"MCS{copy}", f"n{copy}", "IBN", fingers, x, 160)
        parts += (Mos(f"MCAS{copy}", "cas", "nfet", "IBN", "IBC", f"n{copy}", "VSS", x, 0),)
    x = pitch * copies
    parts += (Mos("MBC1", "bc", "nfet", "IBC", "IBC", "VSS", "VSS", x, 80),
              Mos("MBC2", "bc", "nfet", "IBC", "IBC", "VSS", "VSS", x + 300, 80))
    return Cell(name, (("IBN", "inout"), ("IBC", "inout"), ("VSS", "inout")), parts)


def array(name, grouping, unit, bias):
    """The block: one unit instance for each unit of each input's group, and the remote bias."""
    instances, index = (), 0
    for pin, group in zip(grouping.inputs, grouping.groups):
        for _ in group:
            instances += (Instance(f"XU{index}", unit, (pin, "IBN", "IBC", "IOUT", "IOUTB", "VDD", "VSS"),
                                   400 * (index % 9), 300 * (index // 9)),)
            index += 1
    return Cell(
        name,
        tuple((pin, "in") for pin in grouping.inputs)
        + (("IBN", "inout"), ("IBC", "inout"), ("IOUT", "out"), ("IOUTB", "out"), ("VDD", "inout"), ("VSS", "inout")),
        instances + (Instance("XBIAS", bias, ("IBN", "IBC", "VSS"), -400, 0),),
    )


def sized_cells(block):
    unit = unit_cell(block.fingers, block.cells["unit"])
    bias = remote_bias(block.fingers, block.copies, block.cells["remote"])
    return unit, bias, array(block.name, block.grouping, unit, bias)


def tree_cell(sites, counts, name):
    columns = {}
    placed = []
    for part in tree.parts(sites, counts):
        column = columns.get(part.row, 0)
        columns[part.row] = column + 1
        placed.append(Mos(part.name, part.role, tree.ROLES[part.role], part.drain, part.gate, part.source, part.body,
                          column * TREE_COLUMN_X, TREE_ROW_Y[part.row]))
    directions = {"IREF": "in", "VDD": "inout", "VSSB": "inout"}
    pins = tuple((pin, directions.get(pin, "out")) for pin in tree.ports(sites))
    return Cell(name, pins, tuple(placed))


def tree_schematic(path, name):
    """The tree cell and its sizes from a sizing file, or None when the sizing has no tree."""
    found = tree.read_tree(path)
    if found is None:
        return None
    sites, counts, devices = found
    sizes = {role: Size(device.w, device.l, device.nf, device.kind) for role, device in devices.items()}
    return tree_cell(sites, counts, name), sizes


def number(value):
    return f"{value:.6g}"


# SIZING

def read_sizing(path):
    path = Path(path)
    table = read_sizing_file(path)

    devices = table.get("device")
    if not isinstance(devices, dict) or not devices:
        raise InputError(f"{path}: no [device.*] tables")
    return {role: device_size(path, role, entry) for role, entry in devices.items()}


def read_structure(path):
    """Fingers of M_cs and the number of full remote stacks, from [device.cs] and [remote]."""
    found = block_input.read(path)
    return found.fingers, found.copies


def device_size(path, role, entry):
    where = f"{path}: [device.{role}]"
    if not isinstance(entry, dict):
        raise InputError(f"{where} is not a table")

    def dimension(key):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise InputError(f"{where}: {key} must be a number in um, found {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise InputError(f"{where}: {key} = {value} is not a positive size")
        return float(value)

    w = dimension("w")
    l = dimension("l")
    nf = entry.get("nf", 1)
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise InputError(f"{where}: nf must be a whole number of fingers, found {nf!r}")
    fingers = entry.get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise InputError(f"{where}: fingers must be a whole number of devices, found {fingers!r}")
    kind = entry.get("kind")
    if kind is not None and kind not in MOS:
        raise InputError(f"{where}: kind {kind!r} is neither nfet nor pfet")

    # W is the total width, as the kit symbol takes it, so the minimum applies to each finger
    if w / nf < MIN_W - 1e-9:
        raise InputError(f"{where}: finger width {number(w / nf)} um is below the minimum {MIN_W} um")
    if l < MIN_L - 1e-9:
        raise InputError(f"{where}: l = {number(l)} um is below the minimum {MIN_L} um")
    return Size(w, l, nf, kind, fingers)


def place(cell, sizes, path):
    placed = []
    for part in cell.parts:
        if isinstance(part, Mos) and part.role not in sizes:
            raise InputError(f"{path}: [device.{part.role}] is missing ({cell.name} {part.name})")
        try:
            placed.append(part.place(sizes))
        except InputError as error:
            raise InputError(f"{path}: {error}") from None
    return placed


# DRAWING

def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def version_block(note):
    return "v {" + XSCHEM_VERSION + "\n* " + escape(note) + "\n}\nG {}\n"


def pin_position(placed, pin):
    name, x, y, side, stub = pin
    if placed.mirror:
        x = -x
        side = {"left": "right", "right": "left"}.get(side, side)
    return placed.x + x, placed.y + y, side, stub


def stub_end(x, y, side, stub):
    step = {"up": (0, -stub), "down": (0, stub), "left": (-stub, 0), "right": (stub, 0)}[side]
    return x + step[0], y + step[1]


def render_schematic(cell, placed, note):
    wires, instances, labels = [], [], []

    # DEVICES
    for part in placed:
        properties = "\n".join(f"{key}={value}" for key, value in part.properties)
        instances.append(f"C {{{part.symbol.path}}} {part.x} {part.y} 0 {int(part.mirror)} {{{properties}}}")

    # NET LABELS
    for part in placed:
        for pin, net in zip(part.symbol.pins, part.nets):
            x, y, side, stub = pin_position(part, pin)
            end_x, end_y = stub_end(x, y, side, stub)
            wires.append(f"N {x} {y} {end_x} {end_y} {{lab={net}}}")
            flip = int(side == "right")
            labels.append(f"C {{devices/lab_pin.sym}} {end_x} {end_y} 0 {flip} "
                          f"{{name=l{len(labels) + 1} sig_type=std_logic lab={net}}}")

    # PORTS
    left = min(part.x for part in placed) - 240
    top = min(part.y for part in placed) - 40
    ports = [f"C {{{PORT_SYMBOLS[direction]}}} {left} {top + index * PIN_PITCH} 0 0 {{name=p{index + 1} lab={name}}}"
             for index, (name, direction) in enumerate(cell.pins)]

    texts = [f"T {{{escape(cell.name)}}} {left} {top - 140} 0 0 0.6 0.6 {{}}",
             f"T {{{escape(note)}}} {left} {top - 90} 0 0 0.3 0.3 {{}}"]
    body = texts + wires + ports + instances + labels
    return version_block(note) + "K {}\nV {}\nS {}\nE {}\n" + "\n".join(body) + "\n"


def symbol_geometry(cell):
    """Inputs on the left, every other port on the right, each side from the top down."""
    left = [name for name, direction in cell.pins if direction == "in"]
    right = [name for name, direction in cell.pins if direction != "in"]
    half_height = 10 * max(len(left), len(right)) + 10
    pins = []
    for name, direction in cell.pins:
        column, x, side = (left, -100, "left") if direction == "in" else (right, 100, "right")
        pins.append((name, x, -half_height + 20 + 20 * column.index(name), side, STUB))
    return tuple(pins), half_height


def cell_symbol(cell):
    pins, _ = symbol_geometry(cell)
    return Symbol(f"{cell.name}.sym", pins)


def render_symbol(cell, note):
    pins, half_height = symbol_geometry(cell)
    directions = dict(cell.pins)
    corners = [(-80, -half_height), (80, -half_height), (80, half_height), (-80, half_height)]
    lines = [f"L 4 {x1} {y1} {x2} {y2} {{}}" for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1])]
    for name, x, y, side, _ in pins:
        edge = -80 if side == "left" else 80
        lines.append(f"L 4 {edge} {y} {x} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={directions[name]}}}")
        if side == "left":
            lines.append(f"T {{{name}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{name}}} 75 {y - 6} 0 1 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} 0 {-half_height - 45} 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {-half_height - 25} 0 0 0.2 0.2 {{hcenter=true}}")
    kind = 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n'
    return version_block(note) + kind + "V {}\nS {}\nE {}\n" + "\n".join(lines) + "\n"


# NETLISTING

def kit_rcfile():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise SchematicError(f"xschem setup of the kit not found: {path} (is PDK_ROOT set?)")
    return path


def run_xschem(schematic, library):
    """Netlist one schematic for LVS and return the netlist text and xschem's output."""
    rcfile = kit_rcfile()
    # xschem can exit 1 without a netlist when $HOME/.xschem is missing, as it is in CI, so each run gets its own
    with tempfile.TemporaryDirectory(prefix="huesteer-xschem-") as scratch:
        home = Path(scratch)
        (home / ".xschem").mkdir()
        output = home / "netlist"
        output.mkdir()
        # The kit's xschemrc opens a TCP port for a waveform viewer, which a batch run does not need
        setup = (f"set lvs_netlist 1; set undo_type memory; set bespice_listen_port {{}}; "
                 f"append XSCHEM_LIBRARY_PATH {{:{library}}}")
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "-o", str(output),
                   "--tcl", setup, str(schematic)]
        try:
            result = subprocess.run(command, cwd=library, capture_output=True, text=True, timeout=XSCHEM_LIMIT_S,
                                    env={**os.environ, "HOME": str(home)})
        except FileNotFoundError:
            raise SchematicError("xschem is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise SchematicError(f"{schematic}: xschem ran past {XSCHEM_LIMIT_S} s") from None

        log = (result.stdout + result.stderr).strip() or "(no output)"
        if result.returncode != 0:
            raise SchematicError(f"{schematic}: xschem exited {result.returncode}\n{log}")
        netlist = output / f"{schematic.stem}.spice"
        if not netlist.is_file():
            raise SchematicError(f"{schematic}: xschem wrote no netlist\n{log}")
        return netlist.read_text(), log


def subcircuits(text):
    """Every .subckt in a netlist as name -> (ports, element lines), continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1:
            current = tokens[1]
            found[current] = (tuple(tokens[2:]), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current][1].append(tuple(tokens))
    return found


def check_netlist(text, cell, placements):
    """The problems found in a netlist of cell, an empty list when it matches the drawing."""
    blocks = subcircuits(text)
    problems = []
    for block in [cell] + cell.subcells():
        ports = tuple(name for name, _ in block.pins)
        if block.name not in blocks:
            problems.append(f"no .subckt {block.name}")
            continue
        found_ports, elements = blocks[block.name]
        if found_ports != ports:
            problems.append(f".subckt {block.name} has ports {' '.join(found_ports)}, expected {' '.join(ports)}")
        expected = placements[block.name]
        if len(elements) != len(expected):
            problems.append(f".subckt {block.name} holds {len(elements)} devices, expected {len(expected)}")
        found_lines = {element[0]: element for element in elements}
        for part in expected:
            found = found_lines.get(part.line[0])
            if found is None:
                problems.append(f".subckt {block.name} lacks {part.line[0]}")
            elif found != part.line:
                problems.append(f"{block.name}: '{' '.join(found)}', expected '{' '.join(part.line)}'")
    return problems


# WRITER

def write(sizing: Path, xschem_dir: Path, netlist_dir: Path, cells=None):
    """Schematics, symbols and netlists of the sized cells; cells picks some of them by name, or gives others."""
    sizing, xschem_dir, netlist_dir = Path(sizing), Path(xschem_dir).resolve(), Path(netlist_dir)
    sizes = read_sizing(sizing)
    block = block_input.read(sizing)
    sized = {cell.name: cell for cell in sized_cells(block)}
    if cells is None:
        cells = tuple(sized.values())
    else:
        cells = tuple(sized[cell] if isinstance(cell, str) else cell for cell in cells)
    found = tree_schematic(sizing, block.cells["tree"])
    if found is not None:
        cells = tuple(cells) + (found[0],)
        sizes.update(found[1])
    drawn = {}
    for cell in cells:
        for needed in cell.subcells() + [cell]:
            drawn.setdefault(needed.name, needed)
    placements = {name: place(cell, sizes, sizing) for name, cell in drawn.items()}
    note = f"Generated by huesteer schematic --sizing {sizing}, edits are overwritten"

    # SCHEMATICS AND SYMBOLS
    xschem_dir.mkdir(parents=True, exist_ok=True)
    for cell in drawn.values():
        (xschem_dir / f"{cell.name}.sch").write_text(render_schematic(cell, placements[cell.name], note))
        (xschem_dir / f"{cell.name}.sym").write_text(render_symbol(cell, note))

    # NETLISTS
    netlist_dir.mkdir(parents=True, exist_ok=True)
    for cell in drawn.values():
        target = netlist_dir / f"{cell.name}.spice"
        target.unlink(missing_ok=True)
        schematic = xschem_dir / f"{cell.name}.sch"
        text, log = run_xschem(schematic, xschem_dir)
        problems = check_netlist(text, cell, placements)
        if problems:
            raise SchematicError(f"{schematic}: the netlist does not match the drawing\n  "
                                 + "\n  ".join(problems) + f"\nxschem output:\n{log}\nnetlist:\n{text}")
        header = f"* Generated by huesteer schematic --sizing {sizing}, netlisted by xschem from {schematic.name}\n"
        target.write_text(header + text)
