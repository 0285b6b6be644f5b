import math
import time
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from huesteer import InputError, block as block_input
from huesteer.layout import (CHANNEL, DIFF_GAP, GRID_NM, JOG, LABELS, LAYERS, LICON, LICON_PITCH, MCON, MCON_PITCH,
                             MET1_SPACE, RISER, SPINE, STRIP, VIA1_PAD, VIA2_PAD, VIA3_LOWER, VIA3_UPPER, Device, Sheet,
                             _middle, _snap, draw_devices, extent, finger_stack, gate_strap, jog, rail, read_sizing,
                             riser_x, row_implants, stack_top, tap_strip, unit_cell)

# FLOORPLAN, nm
N_RING = 2000        # n-well band of the outer ring
RING_GAP = 600
P_RING = 900         # p+ tap band of the inner ring
CLEAR = 1000         # inside the p+ ring, to anything drawn
RING_TAP = 430
SPINE_WIDTH = 600    # VBN, VBC and VDD columns beside the grid, met3
SPINE_PITCH = 1200
HALF_GAP = 1000      # remote half to its spines
GRID_GAP = 900       # innermost spine to the dummy column
TRACK = 300          # T tracks, met4
TRACK_PITCH = 640
SHIELD_SPACE = 400   # met3 wider than 3 um to other met3
LANDING = 500        # met3 under a track's drop, for the 0.24 um2 minimum area
SHIELD_TIES = 3      # vias from each shield to each VSS strip it crosses
STUB_OVERLAP = 500   # met2 from a drop outside the unit's T line into it
BUS = 1000           # IOUT and IOUTB buses above the grid, met2
BUS_GAP = 600
RAIL_COLUMN = 400    # met3 joining the IBN or IBC rails of a remote half's rows
RAIL_COLUMN_SPACE = 400
INPUT_BUS = 400      # met3 joining the tracks of one input below the grid
INPUT_BUS_PITCH = 800


class ArrayError(InputError):
    pass


# REMOTE BIAS HALF

def row_counts(stacks, rows):
    """Stacks in each row, bottom to top, the lower rows taking one more when rows does not divide stacks."""
    if type(stacks) is not int or type(rows) is not int or not 1 <= rows <= stacks:
        raise ArrayError(f"{stacks!r} remote stacks can't be drawn in {rows!r} rows")
    return [stacks // rows + (1 if row < stacks % rows else 0) for row in range(rows)]


def half_rows(devices, fingers, stacks, grid_rows):
    """The row count that gives the narrowest half no taller than the grid and its dummy rows, fewest rows on a tie."""
    _, (_, unit_height) = unit_cell(devices, fingers, "unit")
    limit = (grid_rows + 2) * unit_height
    best = None
    for rows in range(1, stacks + 1):
        _, (width, height), _ = remote_half(devices, fingers, stacks, rows, "half")
        if height <= limit and (best is None or width < best[1]):
            best = rows, width
    if best is None:
        raise ArrayError(f"no row count fits {stacks} remote stacks into the grid's {limit / 1000:.2f} um")
    return best[0]


def remote_half(devices, fingers, stacks, rows, name):
    """stacks full unit stacks in rows, M_cs fingers under each cascode's drain, and one half of the VBC diode above.

    Each row has its own p+ tap strip and IBN and IBC rails, and two met3 columns at the right join the rails."""
    cs, cas, bc = devices["cs"], devices["cas"], devices["bc"]
    counts = row_counts(stacks, rows)
    sheet = Sheet(name)

    # ROWS, bottom to top, each from its tap strip to the IBC channel above its stacks
    below = max(extent(cs, -1), extent(cas, -1))
    stack_height = max(stack_top(cs, fingers), extent(cas, 1))
    y_a = _snap(STRIP + CHANNEL + below)
    pitch = _snap(y_a + stack_height + CHANNEL)
    pitch += (2 * GRID_NM - pitch % (2 * GRID_NM)) % (2 * GRID_NM)
    rails = {"IBN": [], "IBC": []}
    for row in range(rows):
        base = row * pitch
        rails["IBN"].append(base + _middle(STRIP, y_a - below))
        rails["IBC"].append(base + _middle(y_a + stack_height, pitch))
    y_b = _snap((rows - 1) * pitch + y_a + stack_height + CHANNEL + extent(bc, -1))
    height = _snap(y_b + extent(bc, 1) + 600)
    height += (2 * GRID_NM - height % (2 * GRID_NM)) % (2 * GRID_NM)
    rails["IBC"][-1] = _middle((rows - 1) * pitch + y_a + stack_height, y_b - extent(bc, -1))

    # STACKS, each with its IBN riser at the right
    cascodes, right = [], 0
    for row, count in enumerate(counts):
        base, y_ibn, y_ibc = row * pitch, rails["IBN"][row], rails["IBC"][row]
        x = SPINE[1] + 300 - cs.body.left
        placed = []
        for stack in range(count):
            m_fingers = finger_stack(sheet, cs, fingers, x, base + y_a)
            m_cs = m_fingers[0]
            m_cas = sheet.place(cas, m_cs.diff.right + DIFF_GAP - cas.diff.left, base + y_a)
            placed += m_fingers + [m_cas]
            cascodes.append(m_cas)

            y = m_cs.right.center().y
            sheet.box("met1", m_cs.right.left, y - JOG // 2, m_cas.left.right, y + JOG // 2)
            gate_strap(sheet, m_cs.bottom, y_ibn)
            gate_strap(sheet, m_cas.top, y_ibc)
            ibn_x = _snap(m_cas.right.right + 300)
            jog(sheet, m_cas.right, ibn_x + VIA1_PAD)
            sheet.box("met1", ibn_x, y_ibn - VIA1_PAD // 2, ibn_x + VIA1_PAD, m_cas.right.center().y + JOG // 2)
            sheet.via1(ibn_x + VIA1_PAD // 2, y_ibn)
            right = max(right, m_cas.body.right, ibn_x + VIA1_PAD)

            # The first stack's sources reach the supply spine, the others run down their riser to the tap strip.
            if stack == 0:
                jog(sheet, m_cs.left, SPINE[0])
            else:
                riser = min(m_cs.bottom.left, m_cs.top.left) - MET1_SPACE
                sheet.box("met1", riser - RISER, base + STRIP // 2, riser, m_cs.left.center().y)
            x = _snap(max(m_cas.diff.right + DIFF_GAP, ibn_x + VIA1_PAD + 900) - cs.body.left)
        row_implants(sheet, placed)
    top_cascode = cascodes[-counts[-1]]

    # DIODE HALF
    m_bc = sheet.place(bc, SPINE[1] + 300 - bc.body.left, y_b)
    row_implants(sheet, [m_bc])
    ibc_x = riser_x(m_bc.right)
    right = max(right, m_bc.body.right, ibc_x + VIA1_PAD)

    # RAIL COLUMNS
    columns = {}
    if rows > 1:
        columns["IBN"] = _snap(right + 600 + RAIL_COLUMN // 2)
        columns["IBC"] = columns["IBN"] + RAIL_COLUMN + RAIL_COLUMN_SPACE
        right = columns["IBC"] + RAIL_COLUMN // 2
    width = _snap(right + 600)
    width += (2 * GRID_NM - width % (2 * GRID_NM)) % (2 * GRID_NM)

    # WELLS, TAPS AND RAILS
    sheet.box("hvi", 0, 0, width, height)
    sheet.box("boundary", 0, 0, width, height)
    for row in range(rows):
        tap_strip(sheet, width, row * pitch, row * pitch + STRIP, "p")
        for net in ("IBN", "IBC"):
            rail(sheet, width, rails[net][row], net)
    sheet.label("met1", "VSS", width // 2, STRIP // 2)
    for net, x in columns.items():
        sheet.box("met3", x - RAIL_COLUMN // 2, rails[net][0] - VIA2_PAD // 2,
                  x + RAIL_COLUMN // 2, rails[net][-1] + VIA2_PAD // 2)
        for y in rails[net]:
            sheet.via2(x, y)

    # SUPPLY SPINE
    sheet.box("met1", SPINE[0], 0, SPINE[1], m_bc.left.center().y + JOG // 2)
    jog(sheet, m_bc.left, SPINE[0])

    # BIAS DIODE
    # Land the diode's strap on the cascode's via, because a second via beside it breaks via spacing.
    y_ibc = rails["IBC"][-1]
    gate_strap(sheet, m_bc.bottom, y_ibc, top_cascode.top.center().x)
    sheet.box("met1", ibc_x, y_ibc - VIA1_PAD // 2, ibc_x + RISER, m_bc.right.center().y + JOG // 2)
    sheet.box("met1", ibc_x, y_ibc - VIA1_PAD // 2, ibc_x + VIA1_PAD, y_ibc + VIA1_PAD // 2)
    sheet.via1(ibc_x + VIA1_PAD // 2, y_ibc)
    jog(sheet, m_bc.right, ibc_x + RISER)
    return sheet, (width, height), dict(rails, VSS=STRIP // 2)


def remote_bias(devices, block):
    """Both remote halves side by side, each row's rails and tap strip abutting, drawn in the rows of the block."""
    stacks = block.copies // 2
    rows = half_rows(devices, block.fingers, stacks, block.grouping.rows)
    half, (width, height), rails = remote_half(devices, block.fingers, stacks, rows, block.cells["half"])
    sheet = Sheet(block.cells["remote"])
    cell = adopt(sheet, half)
    for index in range(2):
        sheet.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(index * width, 0)))
    sheet.box("boundary", 0, 0, 2 * width, height)
    sheet.label("met1", "VSS", width, rails["VSS"])
    sheet.label("met2", "IBN", width, rails["IBN"][0])
    sheet.label("met2", "IBC", width, rails["IBC"][0])
    return sheet, (2 * width, height)


# ANCHORS READ BACK FROM A CELL

@dataclass
class Anchors:
    labels: dict          # net: (x, y) of the cell's own label
    t_line: db.Box        # met2 line of T
    iout_column: db.Box   # met3 column of IOUT
    ioutb_column: db.Box  # met3 column of IOUTB


def anchors(sheet):
    layout, cell = sheet.layout, sheet.cell
    labels = {}
    for layer in LABELS.values():
        for shape in cell.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                labels[shape.text.string] = (shape.text.x, shape.text.y)

    def holding(layer, point):
        region = db.Region(cell.shapes(layout.layer(*LAYERS[layer]))).merged()
        found = [polygon.bbox() for polygon in region.each() if polygon.bbox().contains(db.Point(*point))]
        if not found:
            raise ArrayError(f"{sheet.name}: no {layer} under its label at {point}")
        return max(found, key=lambda box: box.width())

    return Anchors(labels, holding("met2", labels["T"]), holding("met3", labels["IOUT"]),
                   holding("met3", labels["IOUTB"]))


def adopt(top, sheet):
    """Copy a cell drawn on its own sheet into the top layout, sharing device cells by name."""
    layout = top.layout
    cell = layout.create_cell(sheet.name)
    for index in sheet.layout.layer_indexes():
        cell.shapes(layout.layer(sheet.layout.get_info(index))).insert(sheet.cell.shapes(index))
    for instance in sheet.cell.each_inst():
        child = sheet.layout.cell(instance.cell_index)
        target = layout.cell(child.name)
        if target is None:
            target = layout.create_cell(child.name)
            target.copy_tree(child)
        cell.insert(db.CellInstArray(target.cell_index(), instance.trans))
    return cell


# RINGS

def _contact_row(sheet, layer, size, pitch, start, stop, across, vertical):
    """Contacts of one size along a segment from start to stop, centred on across."""
    count = max(1, (stop - start - size) // pitch + 1)
    first = start + (stop - start - size - (count - 1) * pitch) // 2
    first -= first % GRID_NM
    for index in range(count):
        low = first + index * pitch
        if vertical:
            sheet.box(layer, across - size // 2, low, across + size // 2, low + size)
        else:
            sheet.box(layer, low, across - size // 2, low + size, across + size // 2)


def ring(sheet, outer, band, kind):
    """A tap ring in a band inside the box outer, met1 and implant over the whole band, the tap along its middle."""
    middle = outer.enlarged(-band // 2, -band // 2)
    half = RING_TAP // 2
    tap_outer, tap_inner = middle.enlarged(half, half), middle.enlarged(-half, -half)
    layers = ["met1", "nsdm", "nwell"] if kind == "n" else ["met1", "psdm"]
    for box in _frame(outer, band):
        for layer in layers:
            sheet.box(layer, box.left, box.bottom, box.right, box.top)
    for box in _frame(tap_outer, RING_TAP):
        sheet.box("tap", box.left, box.bottom, box.right, box.top)
        sheet.box("li", box.left, box.bottom, box.right, box.top)

    # Horizontal sides run corner to corner and vertical ones stop short, so no two contacts meet at a corner.
    for layer, size, pitch in (("licon", LICON, LICON_PITCH), ("mcon", MCON, MCON_PITCH)):
        for y in (middle.bottom, middle.top):
            _contact_row(sheet, layer, size, pitch, tap_outer.left + 120, tap_outer.right - 120, y, False)
        for x in (middle.left, middle.right):
            _contact_row(sheet, layer, size, pitch, tap_inner.bottom + 2 * pitch, tap_inner.top - 2 * pitch, x, True)


def _frame(outer, width):
    inner = outer.enlarged(-width, -width)
    return [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top)]


# ARRAY

def track_band(unit, width):
    """x span of a column's shield, from the IOUTB column of the unit to its left to the unit's own IOUT column."""
    return unit.ioutb_column.right - width + SHIELD_SPACE, unit.iout_column.left - SHIELD_SPACE


def track_gap(rows):
    """Room between a unit's IOUTB column and the next unit's IOUT column for the T tracks of a column of rows."""
    return (rows - 1) * TRACK_PITCH + TRACK + 2 * SHIELD_SPACE + 2 * GRID_NM


def track_offsets(unit, width, rows):
    """x of the T track of each row within a unit, counted from its left edge and centred on the shield."""
    left, right = track_band(unit, width)
    first = (left + right) // 2 - (rows - 1) * TRACK_PITCH // 2
    first -= first % GRID_NM

    # Give the two outer places to the shortest tracks, because an outer track's fringe reaches past the shield's
    # edge to the rails of every row it crosses.
    places, inner = [], [0, rows - 1]
    for row in range(rows):
        places.append(inner[row % 2])
        inner[row % 2] += 1 if row % 2 == 0 else -1
    offsets = [first + place * TRACK_PITCH for place in places]
    if min(offsets) - TRACK // 2 < left or max(offsets) + TRACK // 2 > right:
        raise ArrayError(f"the {rows} T tracks need {(rows - 1) * TRACK_PITCH + TRACK} nm, "
                         f"the shield between the IOUTB and IOUT columns is {right - left} nm wide")
    return offsets


def stub_clearance(y, turned, rails, same_net):
    """Least distance from a half's stub, on either side, to the grid rails it could touch; a rail of its own net
    that the stub meets exactly counts as clear."""
    gaps = [abs(stub - rail_y) for stub in (y, turned) for rail_y in rails]
    if same_net:
        gaps = [gap for gap in gaps if gap]
    return min(gaps, default=math.inf)


def draw(devices, block):
    """The whole block: units, dummies, remote halves, rings, input routing and pins."""
    grouping, cells_named = block.grouping, block.cells
    top = Sheet(cells_named["array"])

    gap = track_gap(grouping.rows)
    unit_sheet, unit_size = unit_cell(devices, block.fingers, cells_named["unit"], gap=gap)
    dummy_sheet, _ = unit_cell(devices, block.fingers, cells_named["dummy"], dummy=True, gap=gap)
    stacks = block.copies // 2
    half_sheet, (half_width, half_height), half_rails = remote_half(
        devices, block.fingers, stacks, half_rows(devices, block.fingers, stacks, grouping.rows), cells_named["half"])
    unit = anchors(unit_sheet)
    cells = {role: adopt(top, sheet) for role, sheet in (("unit", unit_sheet), ("dummy", dummy_sheet),
                                                        ("half", half_sheet))}
    width, height = unit_size
    rows, columns = grouping.rows + 2, grouping.columns + 2
    buses = [index for index, group in enumerate(grouping.groups) if len(group) > 1]

    # FLOORPLAN
    ring_inside = N_RING + RING_GAP + P_RING
    x_half = ring_inside + CLEAR
    spines = {"VBN": x_half + half_width + HALF_GAP + SPINE_WIDTH // 2}
    spines["VBC"] = spines["VBN"] + SPINE_PITCH
    spines["VDD"] = spines["VBC"] + SPINE_PITCH
    grid_x = spines["VDD"] + SPINE_WIDTH // 2 + GRID_GAP
    grid_y = ring_inside + CLEAR + len(buses) * INPUT_BUS_PITCH
    grid_top = grid_y + rows * height
    bus_y = {"IOUT": grid_top + BUS_GAP + BUS // 2}
    bus_y["IOUTB"] = bus_y["IOUT"] + BUS + BUS_GAP
    block_width = 2 * grid_x + columns * width
    block_height = bus_y["IOUTB"] + BUS // 2 + CLEAR + ring_inside
    centre = db.Point(grid_x + columns * width // 2, grid_y + rows * height // 2)
    turn = db.Trans(db.Trans.R180, 2 * centre.x, 2 * centre.y)

    def row_y(row, y):
        """Block y of a unit's own y in cell row `row`, whose odd rows are mirrored."""
        return grid_y + row * height + (height - y if row % 2 else y)

    # UNITS AND DUMMIES
    spare = set(grouping.spare)
    for row in range(rows):
        for column in range(columns):
            inner = 0 < row < rows - 1 and 0 < column < columns - 1 and (row - 1, column - 1) not in spare
            name = "unit" if inner else "dummy"
            x, y = grid_x + column * width, grid_y + row * height
            trans = db.Trans(db.Trans.M0, x, y + height) if row % 2 else db.Trans(x, y)
            top.cell.insert(db.CellInstArray(cells[name].cell_index(), trans))

    # REMOTE BIAS HALVES
    y_half = centre.y - half_height // 2
    y_half -= y_half % GRID_NM
    here = db.Trans(x_half, y_half)
    for trans in (here, turn * here):
        top.cell.insert(db.CellInstArray(cells["half"].cell_index(), trans))

    def both(layer, box):
        for shape in (box, box.transformed(turn)):
            top.box(layer, shape.left, shape.bottom, shape.right, shape.top)

    # A rail that meets a spine within a via of another rail of its net shares that via, because two would overlap.
    spine_vias = {}

    def spine_via(x, y):
        taken = spine_vias.setdefault(x, [])
        if all(abs(y - other) >= 2 * VIA2_PAD for other in taken):
            taken.append(y)
            top.via2(x, y)

    # Each net leaves its half on the one row rail whose stub, and the stub's turned copy, clear the grid's
    # rails best, because the IBC stub runs under the VBN spine where the VBN rails start.
    grid_rails = {net: [row_y(row, unit.labels[net][1]) for row in range(rows)] for net in ("VBN", "VBC")}

    def clearance(net, y):
        turned = 2 * centre.y - y
        if net == "IBN":
            return stub_clearance(y, turned, grid_rails["VBN"], True)
        return min(stub_clearance(y, turned, grid_rails["VBN"], False),
                   stub_clearance(y, turned, grid_rails["VBC"], True))

    right_edge = x_half + half_width
    half_vias = []
    for net, spine in (("IBN", spines["VBN"]), ("IBC", spines["VBC"])):
        y = max((y_half + rail_y for rail_y in half_rails[net]), key=lambda y: clearance(net, y))
        if clearance(net, y) < VIA2_PAD + MET1_SPACE:
            raise ArrayError(f"no {net} rail of the remote half clears the grid's rails by "
                             f"{(VIA2_PAD + MET1_SPACE) / 1000:.2f} um")
        both("met2", db.Box(right_edge - 100, y - VIA1_PAD // 2, spine, y + VIA1_PAD // 2))
        half_vias += [db.Point(spine, y), turn * db.Point(spine, y)]
    y = y_half + half_rails["VSS"]
    both("met1", db.Box(ring_inside - 100, y - STRIP // 2, x_half + 100, y + STRIP // 2))

    # SPINES
    mirror_x = 2 * centre.x
    for net, x in spines.items():
        bottom, top_end = grid_y, grid_top
        if net == "VDD":
            bottom, top_end = N_RING // 2, block_height - N_RING // 2
        for centre_x in (x, mirror_x - x):
            stop = block_height if net != "VDD" and centre_x == x else top_end
            top.box("met3", centre_x - SPINE_WIDTH // 2, bottom, centre_x + SPINE_WIDTH // 2, stop)
    for end in (N_RING // 2, block_height - N_RING // 2):
        for centre_x in (spines["VDD"], mirror_x - spines["VDD"]):
            top.via1(centre_x, end)
            top.via2(centre_x, end)

    # ROW RAILS TO SPINES AND RING
    vbn, vbc = unit.labels["VBN"][1], unit.labels["VBC"][1]
    for row in range(rows):
        for net, y_cell in (("VBN", vbn), ("VBC", vbc)):
            y = row_y(row, y_cell)
            for x in (spines[net], mirror_x - spines[net]):
                left, right = sorted((x, grid_x if x < centre.x else block_width - grid_x))
                top.box("met2", left, y - VIA1_PAD // 2, right, y + VIA1_PAD // 2)
                spine_via(x, y)
    for point in half_vias:
        spine_via(point.x, point.y)
    vss_rails = {}
    for boundary in range(rows + 1):
        low = grid_y + boundary * height - (STRIP if boundary else 0)
        high = grid_y + boundary * height + (STRIP if boundary < rows else 0)
        middle = _middle(low, high)
        if boundary % 2:
            for x in (spines["VDD"], mirror_x - spines["VDD"]):
                left, right = sorted((x, grid_x if x < centre.x else block_width - grid_x))
                top.box("met1", left - SPINE_WIDTH // 2, low, right + SPINE_WIDTH // 2, high)
                top.via1(x, middle)
                top.via2(x, middle)
        else:
            vss_rails[boundary] = (low, high)

    # VSS RAILS PAST THE HALVES
    # A VSS rail that would cross a half stops at a met1 bar in the gap beside the half, and the bar runs down to
    # the p+ ring, so the grid keeps its ground with or without the halves.
    for side in (1, -1):
        span = (y_half, y_half + half_height) if side > 0 else (2 * centre.y - y_half - half_height, 2 * centre.y - y_half)
        blocked = {boundary for boundary, (low, high) in vss_rails.items()
                   if low < span[1] + CLEAR and high > span[0] - CLEAR}
        bar = sorted(mirror_x // 2 + side * (edge - mirror_x // 2) for edge in (right_edge - 100, right_edge + 500))
        ring_edge = ring_inside - 100 if side > 0 else block_width - ring_inside + 100
        grid_edge = grid_x if side > 0 else block_width - grid_x
        if blocked:
            top.box("met1", bar[0], ring_inside - 100, bar[1], max(vss_rails[boundary][1] for boundary in blocked))
        for boundary, (low, high) in vss_rails.items():
            start = (bar[0] if side > 0 else bar[1]) if boundary in blocked else ring_edge
            top.box("met1", start, low, grid_edge, high)

    # T TRACKS
    # Each track drops by via3 and via2 through an opening in its column's shield onto the unit's T line. A lone
    # unit's track runs on to its pin at the bottom edge. The tracks of a larger group end on their input's met3 bus
    # below the grid, where no bias line runs, and the track of the group's first unit carries the pin.
    offsets = track_offsets(unit, width, grouping.rows)
    t_y = unit.labels["T"][1]
    line = unit.t_line
    drops = defaultdict(list)
    bus_of = {index: ring_inside + CLEAR // 2 + INPUT_BUS // 2 + level * INPUT_BUS_PITCH
              for level, index in enumerate(buses)}
    for index, (pin, group) in enumerate(zip(grouping.inputs, grouping.groups)):
        xs = []
        for place, (unit_row, unit_column) in enumerate(group):
            column = unit_column + 1
            x = grid_x + column * width + offsets[unit_row]
            y = row_y(unit_row + 1, t_y)
            drops[column].append((x, y))
            xs.append(x)
            top.via2(x, y)
            top.square("met3", x, y, LANDING)
            top.via3(x, y)
            line_left = grid_x + column * width + line.left + STUB_OVERLAP
            line_right = grid_x + column * width + line.right - STUB_OVERLAP
            if not line_left <= x <= line_right:
                end = line_left if x < line_left else line_right
                top.box("met2", x, y - line.height() // 2, end, y + line.height() // 2)
            foot = 0 if place == 0 else bus_of[index] - VIA3_UPPER // 2
            top.box("met4", x - TRACK // 2, foot, x + TRACK // 2, y + VIA3_UPPER // 2)
            if index in bus_of:
                top.via3(x, bus_of[index])
        if index in bus_of:
            top.box("met3", min(xs) - VIA3_LOWER // 2, bus_of[index] - INPUT_BUS // 2,
                    max(xs) + VIA3_LOWER // 2, bus_of[index] + INPUT_BUS // 2)
        top.label("met4", pin, xs[0], N_RING // 2)

    # SHIELDS UNDER THE TRACKS
    # A met3 plate on VSS fills each column's track band over every row that its tracks cross, so no track sees
    # VBN or VBC. It is tied by via2 and via1 to each VSS strip it crosses.
    band = track_band(unit, width)
    shield_top = grid_top - height + STRIP
    vss_strips = [grid_y + STRIP // 2] + [grid_y + boundary * height for boundary in range(2, rows, 2)]
    for column, points in sorted(drops.items()):
        left, right = (grid_x + column * width + edge for edge in band)
        shield = db.Region(db.Box(left, grid_y, right, shield_top))
        for x, y in points:
            shield -= db.Region(db.Box(x, y, x, y).enlarged(LANDING // 2 + SHIELD_SPACE, LANDING // 2 + SHIELD_SPACE))
        top.cell.shapes(top.layers["met3"]).insert(shield)
        step = (right - left - 2 * SHIELD_SPACE) // (SHIELD_TIES - 1)
        for index in range(SHIELD_TIES):
            x = left + SHIELD_SPACE + index * step
            x -= x % GRID_NM
            for y in vss_strips:
                top.via1(x, y)
                top.via2(x, y)

    # OUTPUT COLUMNS AND BUSES
    # A column's output lines start at the top of its highest unit, which is below the dummy row where the top
    # place of the column is spare.
    outputs = {net: unit.labels[net][0] for net in ("IOUT", "IOUTB")}
    half_column = unit.iout_column.width() // 2
    highest = defaultdict(int)
    for unit_row, unit_column in grouping.places():
        highest[unit_column + 1] = max(highest[unit_column + 1], unit_row + 1)
    for net, x_cell in outputs.items():
        xs = [grid_x + column * width + x_cell for column in range(1, columns - 1)]
        y = bus_y[net]
        top.box("met2", xs[0] - VIA2_PAD, y - BUS // 2, xs[-1] + VIA2_PAD, y + BUS // 2)
        for column, x in enumerate(xs, start=1):
            top.box("met3", x - half_column, grid_y + (highest[column] + 1) * height, x + half_column, y + BUS // 2)
            for step in (-BUS // 4, BUS // 4):
                top.via2(x, y + step)
        pin = xs[len(xs) // 2]
        top.box("met3", pin - half_column, y, pin + half_column, block_height)
        top.label("met3", net, pin, block_height - N_RING // 2)

    # RINGS
    outer = db.Box(0, 0, block_width, block_height)
    ring(top, outer, N_RING, "n")
    ring(top, outer.enlarged(-N_RING - RING_GAP, -N_RING - RING_GAP), P_RING, "p")
    top.label("met1", "VDD", N_RING // 2, block_height // 2)
    top.label("met1", "VSS", N_RING + RING_GAP + P_RING // 2, block_height // 2)
    for net in ("IBN", "IBC"):
        x = spines["VBN" if net == "IBN" else "VBC"]
        top.label("met3", net, x, block_height - N_RING // 2)

    top.box("hvi", 0, 0, block_width, block_height)
    top.box("boundary", 0, 0, block_width, block_height)
    return top, (block_width, block_height)


def write(devices, block, folder):
    top, size = draw(devices, block)
    path = Path(folder) / f"{block.cells['array']}.gds"
    top.write(path)
    return path, size


# ENTRY POINT

def build(sizing: Path, output: Path):
    """Draw the block's unit cell, remote bias and array into output/gds, its devices into output/devices/NAME."""
    start = time.monotonic()
    sizing, output = Path(sizing), Path(output)
    sizes = read_sizing(sizing)
    block = block_input.read(sizing)
    distinct = sorted(set(sizes.values()), key=lambda size: size.name)
    print(f"huesteer layout: {sizing}, block {block.name}, {len(distinct)} distinct devices")

    folder = output / "devices" / block.name
    print(f"huesteer layout: drawing devices with Magic into {folder}")
    files = draw_devices(sizes, folder)
    read = {size: Device(size, path, f"{block.name}_{size.name}") for size, path in files.items()}
    devices = {role: read[size] for role, size in sizes.items()}

    written = []
    for sheet, (width, height) in (unit_cell(devices, block.fingers, block.cells["unit"],
                                             gap=track_gap(block.grouping.rows)),
                                   remote_bias(devices, block)):
        path = output / "gds" / f"{sheet.name}.gds"
        sheet.write(path)
        written.append(path)
        print(f"huesteer layout: wrote {path} ({width / 1000:.2f} x {height / 1000:.2f} um)")
    path, (width, height) = write(devices, block, output / "gds")
    written.append(path)
    print(f"huesteer layout: wrote {path} ({width / 1000:.2f} x {height / 1000:.2f} um)")
    print(f"huesteer layout: done in {time.monotonic() - start:.1f} s")
    return written
