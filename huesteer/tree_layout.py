import time
from dataclasses import dataclass, field
from pathlib import Path

from huesteer import InputError, layout, read_sizing_file, tree as tree_sizing
from huesteer.design import cell_names
from huesteer.layout import (GRID_NM, LICON, LICON_PITCH, MCON, MCON_PITCH, RISER, RISER_SHIFT, VIA1_PAD, VIA2_PAD,
                             Device, Sheet, _contacts, _snap, draw_devices, gate_strap, row_implants)

# DRAWING RULES, nm
PER_ROW = 8            # devices in one row before it wraps
DIFF_GAP = 1200
TRACK_PITCH = 700
CLEAR = 350            # device body to the nearest track pad
RING = 430             # tap band of a guard ring
RING_IMPLANT = 125     # implant beyond the tap
RING_CLEAR = 900       # ring band to the devices and tracks inside
STRIP_GAP = 400        # tap strip between rows to the channels either side
WELL_OVER_RING = 500   # n-well beyond the n-tap ring
WELL_GAP = 1500        # n-well to the p-tap ring
TRUNK = 400            # met3 vertical
TRUNK_PITCH = 900
TRUNK_START = 1000     # first trunk beyond the rings
EDGE = 400             # outermost drawn shape to the cell boundary

ROW_ORDER = ("n_bottom", "n_cascode", "p_bottom", "p_cascode")


@dataclass
class Row:
    kind: str
    parts: list
    bottom_nets: list = field(default_factory=list)  # gates and sources, below the row
    top_nets: list = field(default_factory=list)     # drains, above the row
    placed: list = field(default_factory=list)
    bottom_tracks: dict = field(default_factory=dict)
    top_tracks: dict = field(default_factory=dict)


def rows_of(parts, roles=tree_sizing.ROLES):
    rows = []
    for name in ROW_ORDER:
        members = [part for part in parts if part.row == name]
        for start in range(0, len(members), PER_ROW):
            chunk = members[start:start + PER_ROW]
            row = Row(roles[chunk[0].role], chunk)
            for part in chunk:
                for net, nets in ((part.gate, row.bottom_nets), (part.source, row.bottom_nets),
                                  (part.drain, row.top_nets)):
                    if net not in nets:
                        nets.append(net)
            rows.append(row)
    return rows


# GUARD RINGS

def ring(sheet, kind, left, bottom, right, top):
    """Tap band around a rectangle, p+ to VSSB or n+ to VDD, with met1 over the whole band."""
    implant = "psdm" if kind == "p" else "nsdm"
    bands = [(left, bottom, right, bottom + RING), (left, top - RING, right, top),
             (left, bottom, left + RING, top), (right - RING, bottom, right, top)]
    for x0, y0, x1, y1 in bands:
        sheet.box(implant, x0 - RING_IMPLANT, y0 - RING_IMPLANT, x1 + RING_IMPLANT, y1 + RING_IMPLANT)
        for layer in ("tap", "li", "met1"):
            sheet.box(layer, x0, y0, x1, y1)
    # Contacts along the long sides stop short of the corners, so they never crowd those of the short sides.
    for y in (bottom + RING // 2, top - RING // 2):
        _contacts(sheet, "licon", left + 130, right - 130, y, LICON, LICON_PITCH)
        _contacts(sheet, "mcon", left + 130, right - 130, y, MCON, MCON_PITCH)
    for x in (left + RING // 2, right - RING // 2):
        _contacts_up(sheet, "licon", bottom + RING + 200, top - RING - 200, x, LICON, LICON_PITCH)
        _contacts_up(sheet, "mcon", bottom + RING + 200, top - RING - 200, x, MCON, MCON_PITCH)


def _contacts_up(sheet, layer, y0, y1, x, size, pitch):
    count = max(1, (y1 - y0 - size) // pitch + 1)
    start = y0 + (y1 - y0 - size - (count - 1) * pitch) // 2
    start -= start % GRID_NM
    for index in range(count):
        low = start + index * pitch
        sheet.box(layer, x - size // 2, low, x + size // 2, low + size)


# ROUTING

def riser(sheet, stripe, track_y, side):
    """Met1 from a source or drain stripe to a track, clear of the gate bars; returns the via's x."""
    if side == "down":
        x0 = stripe.right - RISER_SHIFT - RISER
        sheet.box("met1", x0, track_y - VIA1_PAD // 2, x0 + RISER, stripe.top)
    else:
        x0 = stripe.left + RISER_SHIFT
        sheet.box("met1", x0, stripe.bottom, x0 + RISER, track_y + VIA1_PAD // 2)
    x = x0 + RISER // 2
    x -= x % GRID_NM
    sheet.via1(x, track_y)
    return x


def strip(sheet, kind, left, right, bottom):
    """A tap band across a ring, between two rows, that keeps every device within the latch-up distance of a tap."""
    implant = "psdm" if kind == "p" else "nsdm"
    top = bottom + RING
    sheet.box(implant, left - RING_IMPLANT, bottom - RING_IMPLANT, right + RING_IMPLANT, top + RING_IMPLANT)
    for layer in ("tap", "li", "met1"):
        sheet.box(layer, left, bottom, right, top)
    middle = bottom + RING // 2
    _contacts(sheet, "licon", left + RING + 200, right - RING - 200, middle, LICON, LICON_PITCH)
    _contacts(sheet, "mcon", left + RING + 200, right - RING - 200, middle, MCON, MCON_PITCH)


def region(sheet, rows, devices, left, bottom):
    """Place a stack of rows with their channels from (left, bottom) up; returns the region's top, its right
    edge and the bottom of the tap strip between each pair of rows."""
    y = bottom
    right = left
    strips = []
    for index, row in enumerate(rows):
        if index:
            strips.append(_snap(y + STRIP_GAP))
            y = strips[-1] + RING + STRIP_GAP
        row.bottom_tracks = {net: _snap(y + TRACK_PITCH // 2 + slot * TRACK_PITCH)
                             for slot, net in enumerate(row.bottom_nets)}
        y += len(row.bottom_nets) * TRACK_PITCH
        members = [devices[part.role] for part in row.parts]
        centre = _snap(y + CLEAR - min(device.body.bottom for device in members))
        x = left
        row.placed = []
        for part, device in zip(row.parts, members):
            placed = sheet.place(device, x - device.diff.left, centre)
            row.placed.append(placed)
            x = placed.diff.right + DIFF_GAP
            right = max(right, placed.body.right)
        if row.kind == "nfet":
            row_implants(sheet, row.placed)
        y = centre + max(device.body.top for device in members) + CLEAR
        row.top_tracks = {net: _snap(y + TRACK_PITCH // 2 + slot * TRACK_PITCH)
                          for slot, net in enumerate(row.top_nets)}
        y += len(row.top_nets) * TRACK_PITCH
    return y, right, strips


def connect(sheet, rows):
    """Straps and risers from every device to its tracks; returns the via x positions of each (net, track y)."""
    vias = {}
    for row in rows:
        for part, placed in zip(row.parts, row.placed):
            gate_y = row.bottom_tracks[part.gate]
            gate_strap(sheet, placed.bottom, gate_y)
            gate_x = placed.bottom.center().x
            vias.setdefault((part.gate, gate_y), []).append(gate_x - gate_x % GRID_NM)
            source_y = row.bottom_tracks[part.source]
            vias.setdefault((part.source, source_y), []).append(riser(sheet, placed.left, source_y, "down"))
            drain_y = row.top_tracks[part.drain]
            vias.setdefault((part.drain, drain_y), []).append(riser(sheet, placed.right, drain_y, "up"))
    return vias


def track(sheet, y, x0, x1):
    sheet.box("met2", x0, y - VIA1_PAD // 2, x1, y + VIA1_PAD // 2)


# CELL

def route_tracks(sheet, tracks, supply_rings, trunks):
    """Each met2 track to both supply rings, to its trunk, or across its own vias."""
    for net, found in tracks.items():
        for y, low, high in found:
            if net in supply_rings:
                left_x, right_x = supply_rings[net]
                track(sheet, y, left_x - VIA1_PAD // 2, right_x + VIA1_PAD // 2)
                sheet.via1(left_x, y)
                sheet.via1(right_x, y)
            elif net in trunks:
                track(sheet, y, low - VIA1_PAD // 2, trunks[net] + VIA2_PAD // 2)
                sheet.via2(trunks[net], y)
            else:
                track(sheet, y, low - VIA1_PAD // 2, high + VIA1_PAD // 2)


def outline(trunks, trunk_start, ring_right, p_ring_top):
    """Width and height in nm, on an even grid so that the cell's centre is on the grid."""
    width = _snap((trunk_start + (len(trunks) - 1) * TRUNK_PITCH + TRUNK // 2 if trunks else ring_right) + EDGE + 600)
    height = _snap(p_ring_top + WELL_OVER_RING + EDGE)
    return width + width % (2 * GRID_NM), height + height % (2 * GRID_NM)


def draw_trunks(sheet, trunks, tracks, ports, height):
    """The met3 trunks, those of the ports up to the top edge for the level above."""
    for net, x in trunks.items():
        ys = [y for y, _, _ in tracks[net]]
        top = height - EDGE if net in ports else max(ys) + VIA2_PAD // 2
        sheet.box("met3", x - TRUNK // 2, min(ys) - VIA2_PAD // 2, x + TRUNK // 2, top)


def frame(sheet, width, height, ring_left, ring_right, n_bottom, p_ring_top):
    """The thick-oxide and boundary layers over the cell, and the supply labels on the rings."""
    sheet.box("hvi", 0, 0, width, height)
    sheet.box("boundary", 0, 0, width, height)
    sheet.label("met1", "VSSB", (ring_left + ring_right) // 2 // GRID_NM * GRID_NM, n_bottom + RING // 2)
    sheet.label("met1", "VDD", (ring_left + ring_right) // 2 // GRID_NM * GRID_NM, p_ring_top - RING // 2)


def bias_tree(parts, devices, port_names, name):
    sheet = Sheet(name)
    rows = rows_of(parts)
    n_rows = [row for row in rows if row.kind == "nfet"]
    p_rows = [row for row in rows if row.kind == "pfet"]

    # NMOS REGION inside the p+ ring
    ring_left = EDGE + RING_IMPLANT
    inner_left = ring_left + RING + RING_CLEAR
    n_bottom = EDGE + RING_IMPLANT
    n_top, n_right, n_strips = region(sheet, n_rows, devices, inner_left, n_bottom + RING + RING_CLEAR)
    n_ring_top = n_top + RING_CLEAR + RING

    # PMOS REGION inside the n-well and its n+ ring
    well_bottom = n_ring_top + RING_IMPLANT + WELL_GAP
    p_bottom = well_bottom + WELL_OVER_RING
    p_top, p_right, p_strips = region(sheet, p_rows, devices, inner_left, p_bottom + RING + RING_CLEAR)
    p_ring_top = p_top + RING_CLEAR + RING

    ring_right = _snap(max(n_right, p_right) + RING_CLEAR + RING)
    ring(sheet, "p", ring_left, n_bottom, ring_right, n_ring_top)
    ring(sheet, "n", ring_left, p_bottom, ring_right, p_ring_top)
    for y in n_strips:
        strip(sheet, "p", ring_left, ring_right, y)
    for y in p_strips:
        strip(sheet, "n", ring_left, ring_right, y)
    sheet.box("nwell", ring_left - WELL_OVER_RING, well_bottom, ring_right + WELL_OVER_RING,
              p_ring_top + WELL_OVER_RING)

    # TRACKS
    vias = connect(sheet, rows)
    tracks = {}
    for (net, y), xs in vias.items():
        tracks.setdefault(net, []).append((y, min(xs), max(xs)))
    supply_rings = {"VSSB": (ring_left + RING // 2, ring_right - RING // 2),
                    "VDD": (ring_left + RING // 2, ring_right - RING // 2)}
    trunk_nets = [net for net in tracks if net not in supply_rings and (len(tracks[net]) > 1 or net in port_names)]
    trunk_start = ring_right + WELL_OVER_RING + TRUNK_START
    trunks = {net: trunk_start + index * TRUNK_PITCH for index, net in enumerate(trunk_nets)}
    route_tracks(sheet, tracks, supply_rings, trunks)
    width, height = outline(trunks, trunk_start, ring_right, p_ring_top)
    draw_trunks(sheet, trunks, tracks, port_names, height)

    # LABELS
    frame(sheet, width, height, ring_left, ring_right, n_bottom, p_ring_top)
    for net in port_names:
        if net in trunks:
            ys = [y for y, _, _ in tracks[net]]
            sheet.label("met3", net, trunks[net], min(ys))
    return sheet, (width, height)


# ENTRY POINT

def build(sizing, output):
    """Draw the block's bias tree into output/gds from the sizing's [tree] section; None when it has no tree."""
    start = time.monotonic()
    sizing, output = Path(sizing), Path(output)
    found = tree_sizing.read_tree(sizing)
    if found is None:
        print(f"huesteer layout: {sizing} has no [tree] section, so no bias tree is drawn")
        return None
    design = read_sizing_file(sizing).get("design")
    block = design.get("name") if isinstance(design, dict) else None
    if not isinstance(block, str) or not block.isidentifier():
        raise InputError(f"{sizing}: [design] name must be a plain identifier, found {block!r}")
    name = cell_names(block)["tree"]
    sites, counts, sizes = found
    drawn = {role: layout.Size(size.kind, size.w, size.l, size.nf) for role, size in sizes.items()}
    files = draw_devices(drawn, output / "devices" / name)
    read = {size: Device(size, path, f"{block}_{size.name}") for size, path in files.items()}
    devices = {role: read[size] for role, size in drawn.items()}
    parts = tree_sizing.parts(sites, counts)
    ports = [port for port in tree_sizing.ports(sites) if port not in ("VDD", "VSSB")]
    sheet, (width, height) = bias_tree(parts, devices, ports, name)
    path = output / "gds" / f"{name}.gds"
    sheet.write(path)
    print(f"huesteer layout: wrote {path} ({width / 1000:.2f} x {height / 1000:.2f} um) in "
          f"{time.monotonic() - start:.1f} s")
    return path
