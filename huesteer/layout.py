import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from huesteer import InputError, ToolError, read_sizing_file

W_MIN_UM = 0.42
L_MIN_UM = 0.5
GRID_NM = 5
SIZE_GRID_NM = 10    # the kit's generator rounds W and L to this grid, so other values would fail LVS
MAGIC_LIMIT_S = 300

ROLES = {  # sizing table and the kind it must hold
    "cs": "nfet",
    "cas": "nfet",
    "sw": "nfet",
    "invn": "nfet",
    "invp": "pfet",
    "bc": "nfet",
}

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvntm": (125, 20),
    "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# DRAWING RULES, nm
VIA1 = 150
VIA1_PAD = 320
VIA2 = 200
VIA2_PAD = 370
VIA3 = 200
VIA3_LOWER = 400     # met3 over via3, 0.09 um on two adjacent sides
VIA3_UPPER = 340     # met4 over via3
STRAP = 320          # gate strap from a poly contact bar to its rail
JOG = 230            # horizontal wire off a source or drain stripe
RISER = 230
RISER_SHIFT = 100    # keeps a riser 0.15 um clear of the device's own gate bar
SPINE = (300, 600)   # supply spine, from the cell's left or right edge
EDGE = 900           # device keep-out from the side edges
DIFF_GAP = 1200      # diffusion to diffusion in a row
CHANNEL = 700        # between row extents, holds one met2 rail
STRIP = 900          # tap strip and its met1 rail
COLUMN = 400         # met3 output column
TRACK = 500          # met2 pitch of the T and TB lines
MET1_SPACE = 140
N_DIFF_TO_NWELL = 340
NWELL_OVER_P_DIFF = 330
P_DIFF_TO_N_TAP = 370
TAP_EDGE = 350
TAP_HEIGHT = 430
IMPLANT_OVER_TAP = 125  # nsdm or psdm past a tap strip's inner edge (n/psd.5b)
LICON = 170
LICON_PITCH = 340
MCON = 170
MCON_PITCH = 360


class LayoutError(ToolError):
    pass


@dataclass(frozen=True)
class Size:
    kind: str
    w: float
    l: float
    nf: int = 1

    @property
    def name(self):
        def text(value):
            return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")
        return f"{self.kind}_g5v0d10v5_w{text(self.w)}_l{text(self.l)}"


# SIZING INPUT

def _on_grid(value):
    return abs(value * 1000 / SIZE_GRID_NM - round(value * 1000 / SIZE_GRID_NM)) < 1e-6


def read_sizing(path):
    path = Path(path)
    table = read_sizing_file(path)

    devices = table.get("device")
    if not isinstance(devices, dict):
        raise InputError(f"{path}: no [device.*] tables")

    sizes = {}
    for role, kind in ROLES.items():
        where = f"{path}: [device.{role}]"
        entry = devices.get(role)
        if not isinstance(entry, dict):
            raise InputError(f"{where} is missing")
        if entry.get("kind", kind) != kind:
            raise InputError(f"{where}: kind = {entry.get('kind')!r}, the layout needs {kind!r}")
        values = {}
        for key, low in (("w", W_MIN_UM), ("l", L_MIN_UM)):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{where}: {key} = {value!r} is not a size in um")
            if value < low - 1e-9:
                raise InputError(f"{where}: {key} = {value} um is below the kit minimum of {low} um")
            if not _on_grid(value):
                raise InputError(f"{where}: {key} = {value} um is off the {SIZE_GRID_NM} nm grid of the device generator")
            values[key] = float(value)
        nf = entry.get("nf", 1)
        if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
            raise InputError(f"{where}: nf = {nf!r} is not a whole number of fingers")
        if nf != 1:
            raise InputError(f"{where}: nf = {nf}, but the layout draws single-finger devices only")
        sizes[role] = Size(kind, values["w"], values["l"], nf)
    return sizes


# DEVICE GENERATION

def _tail(path, lines=25):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def magic_setup(what):
    """Magic's path, the kit's root and its Magic start-up file, or a LayoutError that names what can't be drawn."""
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError(f"magic not found on PATH, so the {what} can't be drawn")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    rcfile = pdk_root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"Magic start-up file not found: {rcfile} (is PDK_ROOT set?)")
    return magic, pdk_root, rcfile


def draw_devices(sizes, folder):
    """Draws every distinct size once with the kit's generator, in one Magic run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    magic, pdk_root, rcfile = magic_setup("devices")

    distinct = sorted(set(sizes.values()), key=lambda size: size.name)
    lines = ["# Generated by huesteer layout; redrawn on every build", ""]
    for size in distinct:
        # Remove old views first, because Magic's load would reopen a saved cell and draw over it.
        (folder / f"{size.name}.gds").unlink(missing_ok=True)
        (folder / f"{size.name}.mag").unlink(missing_ok=True)
        generator = f"sky130::sky130_fd_pr__{size.kind}_g5v0d10v5"
        lines += [
            f"set p [{generator}_defaults]",
            f"dict set p w {size.w}",
            f"dict set p l {size.l}",
            f"dict set p nf {size.nf}",
            "dict set p m 1",
            "dict set p guard 0",
            "dict set p full_metal 1",
            f"load {size.name} -silent",
            "box 0 0 0 0",
            f"{generator}_draw $p",
            f"save {size.name}",
            f"gds write {size.name}.gds",
            f'puts "huesteer: drew {size.name}"',
            "",
        ]
    lines.append("quit -noprompt")
    script = folder / "draw_devices.tcl"
    script.write_text("\n".join(lines) + "\n")

    log = folder / "magic.log"
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    environment = dict(os.environ, PDK_ROOT=str(pdk_root))
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=MAGIC_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"Magic took longer than {MAGIC_LIMIT_S} s; log {log}:\n{_tail(log)}") from None
    except OSError as error:
        raise LayoutError(f"Magic could not start: {error}") from None

    text = log.read_text(errors="replace")
    missing = [size.name for size in distinct
               if not (folder / f"{size.name}.gds").is_file() or f"huesteer: drew {size.name}" not in text]
    if result.returncode != 0 or missing:
        raise LayoutError(f"Magic failed (exit {result.returncode}, not drawn: {', '.join(missing) or 'none'}); "
                          f"log {log}:\n{_tail(log)}")
    return {size: folder / f"{size.name}.gds" for size in distinct}


# DEVICE GEOMETRY

def read_generated(gds):
    """The layout of one generated cell, its one top cell, and the transformation of its units to nm."""
    source = db.Layout()
    source.read(str(gds))
    tops = source.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{gds}: expected one top cell, found {len(tops)}")
    return source, tops[0], db.ICplxTrans(source.dbu / 0.001)


class Device:
    """A generated device read back, with its terminals in nm about its centre."""

    def __init__(self, size, gds, name=None):
        self.size = size
        self.name = name or size.name   # the cell's name where it is placed
        self.source, self.cell, to_nm = read_generated(gds)

        def boxes(layer):
            index = self.source.find_layer(*LAYERS[layer])
            if index is None:
                return []
            region = db.Region(self.cell.begin_shapes_rec(index)).transformed(to_nm).merged()
            return [polygon.bbox() for polygon in region.each()]

        metal = boxes("met1")
        stripes = sorted((box for box in metal if box.bottom < 0 < box.top), key=lambda box: box.center().x)
        bars = sorted((box for box in metal if box.bottom >= 0 or box.top <= 0), key=lambda box: box.center().y)
        if len(stripes) != 2 or len(bars) != 2:
            raise LayoutError(f"{gds}: expected two source/drain stripes and two gate bars on met1, "
                              f"found {len(stripes)} and {len(bars)}")
        self.left, self.right = stripes
        self.bottom, self.top = bars
        self.diff = boxes("diff")[0]

        body = db.Box()
        for layer in ("diff", "poly", "npc", "li", "met1", "nsdm", "psdm", "hvntm"):
            for box in boxes(layer):
                body += box
        self.body = body
        self.implants = {layer: boxes(layer) for layer in ("nsdm", "hvntm")}

    def copy_into(self, layout):
        found = layout.cell(self.name)
        if found is not None:
            return found
        target = layout.create_cell(self.name)
        target.copy_tree(self.cell)
        return target


class Placed:
    def __init__(self, device, x, y):
        self.device = device
        self.x, self.y = x, y
        shift = db.Trans(x, y)
        for name in ("left", "right", "bottom", "top", "diff", "body"):
            setattr(self, name, getattr(device, name).transformed(shift))
        self.implants = {layer: [box.transformed(shift) for box in boxes]
                         for layer, boxes in device.implants.items()}


def _snap(value):
    return int(math.ceil(value / GRID_NM)) * GRID_NM


# DRAWING

class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.text_layers = {key: self.layout.layer(*value) for key, value in LABELS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        self.square("via1", x, y, VIA1)
        self.square("met1", x, y, VIA1_PAD)
        self.square("met2", x, y, VIA1_PAD)

    def via2(self, x, y):
        self.square("via2", x, y, VIA2)
        self.square("met2", x, y, VIA2_PAD)
        self.square("met3", x, y, VIA2_PAD)

    def via3(self, x, y):
        self.square("via3", x, y, VIA3)
        self.square("met3", x, y, VIA3_LOWER)
        self.square("met4", x, y, VIA3_UPPER)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.text_layers[layer]).insert(db.Text(text, db.Trans(x, y)))

    def place(self, device, x, y):
        x, y = _snap(x), _snap(y)
        instance = device.copy_into(self.layout)
        self.cell.insert(db.CellInstArray(instance.cell_index(), db.Trans(x, y)))
        return Placed(device, x, y)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def _contacts(sheet, layer, x0, x1, y, size, pitch):
    count = max(1, (x1 - x0 - size) // pitch + 1)
    start = x0 + (x1 - x0 - size - (count - 1) * pitch) // 2
    start -= start % GRID_NM
    for index in range(count):
        left = start + index * pitch
        sheet.box(layer, left, y - size // 2, left + size, y + size // 2)


def tap_strip(sheet, width, bottom, top, kind):
    """A full-width tap under a met1 rail, p+ along the bottom edge or n+ in the n-well along the top edge."""
    # Keep the tap 0.35 um in from the edge, so the n-well still encloses an n-tap that ends a mirrored pair of rows.
    if kind == "p":
        implant, inset, tap = "psdm", 200, (bottom + TAP_EDGE, bottom + TAP_EDGE + TAP_HEIGHT)
    else:
        implant, inset, tap = "nsdm", 400, (top - TAP_EDGE - TAP_HEIGHT, top - TAP_EDGE)
    sheet.box(implant, 0, min(bottom, tap[0] - IMPLANT_OVER_TAP), width, max(top, tap[1] + IMPLANT_OVER_TAP))
    sheet.box("tap", inset, tap[0], width - inset, tap[1])
    sheet.box("li", inset, tap[0], width - inset, tap[1])
    middle = _middle(*tap)
    _contacts(sheet, "licon", inset + 120, width - inset - 120, middle, LICON, LICON_PITCH)
    _contacts(sheet, "mcon", inset + 120, width - inset - 120, middle, MCON, MCON_PITCH)
    sheet.box("met1", 0, bottom, width, top)


def row_implants(sheet, row):
    """One nsdm and one hvntm box over a row of NMOS devices, so neighbours never leave a narrow gap."""
    for layer in ("nsdm", "hvntm"):
        merged = db.Box()
        for placed in row:
            for box in placed.implants[layer]:
                merged += box
        if not merged.empty():
            sheet.box(layer, merged.left, merged.bottom, merged.right, merged.top)


def jog(sheet, stripe, x):
    """Horizontal met1 from a source/drain stripe out to x, at the stripe's centre."""
    y = stripe.center().y
    sheet.box("met1", min(x, stripe.left), y - JOG // 2, max(x, stripe.right), y + JOG // 2)


def riser_x(stripe):
    """Left edge of a vertical met1 wire leaving a right-hand stripe clear of the gate bar."""
    return stripe.left + RISER_SHIFT


def gate_strap(sheet, bar, rail_y, x=None):
    """Met1 strap from a gate bar to a met2 rail at rail_y, with its via."""
    x = bar.center().x if x is None else min(max(x, bar.left + STRAP // 2), bar.right - STRAP // 2)
    x -= x % GRID_NM
    if rail_y > bar.center().y:
        sheet.box("met1", x - STRAP // 2, bar.bottom, x + STRAP // 2, rail_y + VIA1_PAD // 2)
    else:
        sheet.box("met1", x - STRAP // 2, rail_y - VIA1_PAD // 2, x + STRAP // 2, bar.top)
    sheet.via1(x, rail_y)


def rail(sheet, width, y, net):
    sheet.box("met2", 0, y - VIA1_PAD // 2, width, y + VIA1_PAD // 2)
    sheet.label("met2", net, width // 2, y)


def _middle(low, high):
    value = (low + high) // 2
    return value - value % GRID_NM


def extent(device, side):
    return device.body.top if side > 0 else -device.body.bottom


# CURRENT SOURCE FINGERS

def finger_pitch(device):
    return device.top.center().y - device.bottom.center().y


def stack_top(device, fingers):
    """Extent above the first finger's centre of a finger stack."""
    return extent(device, 1) + (fingers - 1) * finger_pitch(device)


def finger_stack(sheet, device, fingers, x, y):
    """Fingers stacked upward from (x, y), sources joined on the left and drains on the right.

    Each finger's lower gate bar lies exactly on the upper bar of the one below, so the gates join without a strap.
    The risers keep met1 spacing to the bars, which end only 50 nm short of the source and drain stripes."""
    pitch = finger_pitch(device)
    placed = [sheet.place(device, x, y + k * pitch) for k in range(fingers)]
    first, last = placed[0], placed[-1]
    bar_left = min(first.bottom.left, first.top.left) - MET1_SPACE
    bar_right = max(first.bottom.right, first.top.right) + MET1_SPACE
    sheet.box("met1", min(bar_left - RISER, first.left.left), first.left.bottom, bar_left, last.left.top)
    sheet.box("met1", bar_right, first.right.bottom, max(bar_right + RISER, first.right.right), last.right.top)
    return placed


# UNIT CELL

def unit_cell(devices, fingers, name, dummy=False, gap=0):
    """The unit, or its tied-off dummy; gap is the least room in nm between the IOUTB column of the unit to the left
    and the unit's own IOUT column, where the column's T tracks run."""
    cs, cas, sw, invn, invp = (devices[role] for role in ("cs", "cas", "sw", "invn", "invp"))
    sheet = Sheet(name)
    spine_left, spine_right = SPINE

    # ROWS, bottom to top
    y_a = _snap(STRIP + CHANNEL + max(extent(cs, -1), extent(cas, -1)))
    row_a_top = y_a + max(stack_top(cs, fingers), extent(cas, 1))
    y_b = _snap(row_a_top + CHANNEL + max(extent(sw, -1), extent(invn, -1)))
    row_b_top = y_b + max(extent(sw, 1), extent(invn, 1))
    y_t = _snap(y_b + max(sw.top.bottom, invn.top.bottom) + VIA1_PAD // 2)
    y_tb = y_t + TRACK
    nwell_bottom = _snap(max(row_b_top + 200, y_b + max(sw.diff.top, invn.diff.top) + N_DIFF_TO_NWELL))
    y_c = _snap(max(nwell_bottom + NWELL_OVER_P_DIFF - invp.diff.bottom, y_b + invn.body.top + 300 - invp.body.bottom))

    # COLUMNS
    # Shift the stack right when a short current source would bring the steering pair over the inverter.
    x_inv = _snap(spine_right + 300 - min(invn.body.left, invp.body.left))
    tb_x = x_inv + max(invn.right.left, invp.right.left) + RISER_SHIFT
    x_cs = _snap(spine_right + 300 - cs.body.left)
    x_cas = x_cs + cs.diff.right + DIFF_GAP - cas.diff.left
    tail_centre = x_cas + cas.right.left + RISER_SHIFT + RISER // 2
    x_iout = tail_centre - DIFF_GAP // 2 - sw.diff.right + sw.left.left - 500
    shift = _snap(max(0, tb_x + VIA1_PAD + MET1_SPACE + VIA1_PAD // 2 - x_iout))
    x_cs += shift

    # ROW A: current source fingers into cascode
    m_fingers = finger_stack(sheet, cs, fingers, x_cs, y_a)
    m_cs = m_fingers[0]
    m_cas = sheet.place(cas, m_cs.diff.right + DIFF_GAP - cas.diff.left, y_a)
    row_implants(sheet, m_fingers + [m_cas])

    # ROW B: steering pair straddling the tail riser, inverter NMOS at the left
    tail_x = riser_x(m_cas.right)
    tail_centre = tail_x + RISER // 2
    m_sw = sheet.place(sw, tail_centre - DIFF_GAP // 2 - sw.diff.right, y_b)
    m_swb = sheet.place(sw, tail_centre + DIFF_GAP // 2 - sw.diff.left, y_b)
    m_invn = sheet.place(invn, x_inv, y_b)
    m_invp = sheet.place(invp, x_inv, y_c)
    row_implants(sheet, [m_invn, m_sw, m_swb])
    x_iout = _snap(m_sw.left.left - 500)
    x_ioutb = _snap(m_swb.right.right + 500)

    width = _snap(max(x_ioutb + COLUMN // 2 + 400, m_cas.body.right + 600, m_swb.body.right + EDGE,
                      x_ioutb - x_iout + COLUMN + gap))
    height = _snap(max(y_c + invp.top.top + MET1_SPACE + STRIP, y_c + invp.diff.top + P_DIFF_TO_N_TAP + TAP_HEIGHT + TAP_EDGE))
    height += (2 * GRID_NM - height % (2 * GRID_NM)) % (2 * GRID_NM)
    width += (2 * GRID_NM - width % (2 * GRID_NM)) % (2 * GRID_NM)

    # WELLS, TAPS AND RAILS
    sheet.box("hvi", 0, 0, width, height)
    sheet.box("boundary", 0, 0, width, height)
    sheet.box("nwell", 0, nwell_bottom, width, height)
    tap_strip(sheet, width, 0, STRIP, "p")
    tap_strip(sheet, width, height - STRIP, height, "n")
    sheet.label("met1", "VSS", width // 2, STRIP // 2)
    sheet.label("met1", "VDD", width // 2, height - STRIP // 2)
    y_vbn = _middle(STRIP, y_a - extent(cs, -1))
    y_vbc = _middle(row_a_top, y_b - max(extent(sw, -1), extent(invn, -1)))
    rail(sheet, width, y_vbn, "VBN")
    rail(sheet, width, y_vbc, "VBC")

    # SUPPLY SPINES
    sheet.box("met1", spine_left, 0, spine_right, m_invn.left.center().y + JOG // 2)
    jog(sheet, m_cs.left, spine_left)
    jog(sheet, m_invn.left, spine_left)
    sheet.box("met1", spine_left, m_invp.left.center().y - JOG // 2, spine_right, height)
    jog(sheet, m_invp.left, spine_left)

    # DUMMY TIE-OFF
    # One met1 plate over each row shorts every gate, source and drain to the row's supply spine, so no device conducts.
    if dummy:
        for row in (m_fingers + [m_cas], [m_invn, m_sw, m_swb], [m_invp]):
            plate = db.Box()
            for placed in row:
                for name in ("left", "right", "bottom", "top"):
                    plate += getattr(placed, name)
            sheet.box("met1", plate.left, plate.bottom, plate.right, plate.top)
        return sheet, (width, height)

    # STACK
    gate_strap(sheet, m_cs.bottom, y_vbn)
    gate_strap(sheet, m_cas.top, y_vbc)
    y = m_cs.right.center().y
    sheet.box("met1", m_cs.right.left, y - JOG // 2, m_cas.left.right, y + JOG // 2)
    sheet.box("met1", tail_x, m_cas.right.center().y - JOG // 2, tail_x + RISER, m_sw.right.center().y + JOG // 2)
    y = m_sw.right.center().y
    sheet.box("met1", m_sw.right.left, y - JOG // 2, m_swb.left.right, y + JOG // 2)

    # OUTPUTS
    for stripe, x, net in ((m_sw.left, x_iout, "IOUT"), (m_swb.right, x_ioutb, "IOUTB")):
        jog(sheet, stripe, x)
        sheet.via1(x, stripe.center().y)
        sheet.via2(x, stripe.center().y)
        sheet.box("met3", x - COLUMN // 2, 0, x + COLUMN // 2, height)
        sheet.label("met3", net, x, stripe.center().y)

    # INVERTER AND STEERING GATES
    strap_x = x_inv
    sheet.box("met1", strap_x - STRAP // 2, m_invn.top.bottom, strap_x + STRAP // 2, m_invp.bottom.top)
    sheet.via1(strap_x, y_t)
    sheet.box("met1", tb_x, m_invn.right.center().y - JOG // 2, tb_x + RISER, m_invp.right.center().y + JOG // 2)
    jog(sheet, m_invn.right, tb_x + RISER)
    jog(sheet, m_invp.right, tb_x + RISER)
    tb_via = tb_x + VIA1_PAD // 2
    sheet.box("met1", tb_x, y_tb - VIA1_PAD // 2, tb_x + VIA1_PAD, y_tb + VIA1_PAD // 2)
    sheet.via1(tb_via, y_tb)
    gate_strap(sheet, m_sw.top, y_t)
    gate_strap(sheet, m_swb.top, y_tb)
    sheet.box("met2", strap_x, y_t - VIA1_PAD // 2, m_sw.top.center().x, y_t + VIA1_PAD // 2)
    sheet.box("met2", tb_via, y_tb - VIA1_PAD // 2, m_swb.top.center().x, y_tb + VIA1_PAD // 2)
    sheet.label("met2", "T", strap_x, y_t)
    return sheet, (width, height)
