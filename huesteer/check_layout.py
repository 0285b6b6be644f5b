import math
import os
import re
import time
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from huesteer import grouping as grouping_input

SNAP_NM = 5            # the layout grid, and the centroid tolerance
CLUSTER_NM = 1000      # unit centres closer than this in x (y) share a column (row)
BRIDGE_NM = 2500       # ring gaps up to twice this are located and printed
SHOWN = 8              # failures printed for each check

KIT_LAYERS = {  # our name: the kit's layer name in its KLayout layer table
    "nwell": "nwell.drawing",
    "diff": "diff.drawing",
    "tap": "tap.drawing",
    "poly": "poly.drawing",
    "licon": "licon1.drawing",
    "li": "li1.drawing",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "via": "via.drawing",
    "met2": "met2.drawing",
    "via2": "via2.drawing",
    "met3": "met3.drawing",
    "via3": "via3.drawing",
    "met4": "met4.drawing",
    "nsdm": "nsdm.drawing",
    "psdm": "psdm.drawing",
    "met1_label": "met1.label",
    "met3_label": "met3.label",
    "met4_label": "met4.label",
}
T_METAL = "met4"       # the input pins, T[k] or B[k]
PORTS = {"IOUT": "met3", "IOUTB": "met3", "IBN": "met3", "IBC": "met3", "VDD": "met1", "VSS": "met1"}
CROSSING_LAYERS = ["poly", "li", "met1", "met2", "met3", "met4"]   # bottom to top
NEIGHBOURS = {(-1, 1): "upper left", (0, 1): "above", (1, 1): "upper right", (-1, 0): "left",
              (1, 0): "right", (-1, -1): "lower left", (0, -1): "below", (1, -1): "lower right"}


class CheckError(Exception):
    """The layout can't be judged at all: a missing or unreadable input, or nothing to check."""


def um(value):
    return f"{value / 1000:.3f}"


def where(point):
    return f"({um(point[0])}, {um(point[1])}) um"


def span(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


# INPUTS

def kit_layers(pdk_root=None):
    """GDS numbers of the layers we read, from the kit's own KLayout layer table."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"can't read the kit's layer table {path}: {error}") from None
    table = {name: (int(layer), int(datatype))
             for name, layer, datatype in re.findall(r"<name>\s*([\w.]+)\s+-\s+(\d+)/(\d+)\s*</name>", text)}
    missing = [kit_name for kit_name in KIT_LAYERS.values() if kit_name not in table]
    if missing:
        raise CheckError(f"{path} has no entry for {', '.join(missing)}")
    return {name: table[kit_name] for name, kit_name in KIT_LAYERS.items()}


def read_grouping(path):
    """The grouping of the sizing's [array]: grid, input pins and each input's weight."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CheckError(f"{path}: sizing file not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: can't read the sizing file: {error}") from None
    try:
        return grouping_input.read(table.get("array"), str(path))
    except grouping_input.GroupingError as error:
        raise CheckError(str(error)) from None


def read_gds(path, layers):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: GDS not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: can't read the GDS: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    absent = [f"{KIT_LAYERS[name]} ({layer}/{datatype})" for name, (layer, datatype) in layers.items()
              if layout.find_layer(layer, datatype) is None
              or not any(True for _ in top.begin_shapes_rec(layout.find_layer(layer, datatype)))]
    if absent:
        raise CheckError(f"{path}: no shapes on {', '.join(absent)}")
    return layout, top


def top_labels(layout, top, layer):
    """(text, point in nm) of the labels drawn in the top cell itself, never those of its children."""
    found = []
    for shape in top.shapes(layout.find_layer(*layer)).each():
        if shape.is_text():
            point = shape.text.trans.disp * (layout.dbu * 1000)
            found.append((shape.text.string, (point.x, point.y)))
    return found


# EXTRACTION

@dataclass
class Device:
    index: int
    kind: str              # NMOS or PMOS
    w: int                 # nm
    l: int
    x: float               # gate centre, nm
    y: float
    source: int            # net ids
    gate: int
    drain: int

    def other(self, net):
        return self.drain if self.source == net else self.source

    def signature(self):
        return self.kind, self.w, self.l


class Netlist:
    """A flat extraction of the whole block, with nets probed at points in nm."""

    def __init__(self, layout, top, layers):
        top.flatten(-1, True)
        self.dbu = layout.dbu
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {name: extractor.make_layer(layout.find_layer(*layers[name]), name)
                       for name in KIT_LAYERS if not name.endswith("_label")}
        drawn = self.layers

        # DEVICE RECOGNITION
        gate = drawn["diff"] & drawn["poly"]
        terminals = drawn["diff"] - drawn["poly"]
        derived = {
            "pgate": gate & drawn["nwell"], "ngate": gate - drawn["nwell"],
            "psd": terminals & drawn["nwell"], "nsd": terminals - drawn["nwell"],
            "ptap": drawn["tap"] & drawn["psdm"], "ntap": drawn["tap"] & drawn["nsdm"],
        }
        for name, region in derived.items():
            extractor.register(region, name)
        self.layers.update(derived)
        layer = self.layers
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                                  {"SD": layer["nsd"], "G": layer["ngate"], "P": layer["poly"]})
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"),
                                  {"SD": layer["psd"], "G": layer["pgate"], "P": layer["poly"]})

        # CONNECTIVITY
        stack = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
        for name in stack + ["psd", "nsd", "ptap", "ntap", "poly", "licon", "nwell"]:
            extractor.connect(layer[name])
        for name in ("psd", "nsd", "ptap", "ntap", "poly", "li"):
            extractor.connect(layer["licon"], layer[name])
        for lower, upper in zip(stack, stack[1:]):
            extractor.connect(layer[lower], layer[upper])
        extractor.connect(layer["ntap"], layer["nwell"])
        extractor.extract_netlist()
        self.extractor = extractor

        # An unconnected terminal gets a negative id of its own, so it never joins another device.
        circuit = extractor.netlist().top_circuit()
        self.devices = []
        for index, device in enumerate(circuit.each_device()):
            nets = [device.net_for_terminal(terminal) for terminal in range(3)]
            position = device.trans.disp
            self.devices.append(Device(
                index, device.device_class().name,
                round(device.parameter("W") * 1000), round(device.parameter("L") * 1000),
                position.x * 1000, position.y * 1000,
                *(net.cluster_id if net is not None else -3 * index - terminal - 1
                  for terminal, net in enumerate(nets))))
        self.on_net = defaultdict(list)     # net id: devices with a source or drain on it
        self.gated = defaultdict(list)      # net id: devices with their gate on it
        for device in self.devices:
            self.on_net[device.source].append(device)
            if device.drain != device.source:
                self.on_net[device.drain].append(device)
            self.gated[device.gate].append(device)

    def net_at(self, layer, point):
        net = self.extractor.probe_net(self.layers[layer], db.DPoint(point[0] / 1000, point[1] / 1000))
        return None if net is None else net.cluster_id

    def net_name(self, net_id):
        net = self.extractor.netlist().top_circuit().net_by_cluster_id(net_id)
        return net.expanded_name() if net is not None else str(net_id)

    def shapes(self, net_id, layer):
        net = self.extractor.netlist().top_circuit().net_by_cluster_id(net_id)
        if net is None:
            return db.Region()
        return self.extractor.shapes_of_net(net, self.layers[layer], True).transformed(db.ICplxTrans(self.dbu * 1000))

    def polygons(self, layer):
        to_nm = db.ICplxTrans(self.dbu * 1000)
        return list(self.layers[layer].transformed(to_nm).merged().each())


# UNITS FROM THEIR INPUT WIRING

@dataclass
class Unit:
    index: int             # of its input in the grouping
    pin: str               # the input's name
    switch: Device
    devices: list
    centre: tuple
    net: int               # the input
    complement: int        # the inverter's output, gating the switch into IOUTB

    @property
    def name(self):
        return self.pin


def stripe_beside(stripes, device):
    """The tap stripe over the device's x that is nearest to it in y."""
    over = [box for box in stripes if box.left <= device.x <= box.right]
    if not over:
        return None
    return min(over, key=lambda box: max(box.bottom - device.y, device.y - box.top, 0))


def pin_forms(grouping):
    """The label forms of the grouping's inputs, such as T[k] and B[k]."""
    return sorted({pin.split("[")[0] for pin in grouping.inputs})


def pin_order(pin):
    form, number = pin.rstrip("]").split("[")
    return form, int(number)


def find_units(netlist, labels, ports, grouping):
    """The units of each input label, from the label's net to the steering switches it gates; failures as text."""
    unary = grouping.architecture == "unary"
    count = len(grouping.inputs)
    whole = "codes" if unary else "inputs"
    forms = pin_forms(grouping)
    failures = []
    pins = defaultdict(list)
    for text, point in labels:
        match = re.fullmatch(r"([A-Z]+)\[(\d+)\]", text)
        if match and match[1] in forms:
            pins[text].append(point)
    if not pins:
        raise CheckError(f"no {' or '.join(form + '[k]' for form in forms)} labels on {T_METAL} in the top cell, "
                         "so there is no array to check")
    for pin, points in sorted(pins.items(), key=lambda item: pin_order(item[0])):
        if len(points) > 1:
            failures.append(f"{pin} is labelled {len(points)} times, at {', '.join(where(p) for p in points)}")
    missing = [pin for pin in grouping.inputs if pin not in pins]
    if missing:
        failures.append(f"no label for {', '.join(missing[:SHOWN])} of the {count} {whole}")
    extra = sorted((pin for pin in pins if pin not in grouping.inputs), key=pin_order)
    if extra:
        failures.append(f"{extra[0]} is past the {count} codes of the sizing's grid" if unary else
                        f"{extra[0]} is not an input of the sizing's grouping")

    taps = {kind: [polygon.bbox() for polygon in netlist.polygons(kind) if polygon.is_box()]
            for kind in ("ptap", "ntap")}
    units, owner = [], {}
    for index, pin in enumerate(grouping.inputs):
        if pin not in pins:
            continue
        point, weight = pins[pin][0], grouping.weight(index)
        net = netlist.net_at(T_METAL, point)
        if net is None:
            failures.append(f"{pin} at {where(point)} is not on {T_METAL}")
            continue
        switches = [device for device in netlist.gated[net]
                    if device.kind == "NMOS" and ports["IOUT"] in (device.source, device.drain)]
        if len(switches) != weight:
            found = ", ".join(where((device.x, device.y)) for device in switches[:SHOWN])
            failures.append(f"{pin}: its net gates {len(switches)} steering switches into IOUT"
                            + (", so it reaches no unit" if not switches else
                               f" ({found})" if weight == 1 else f", its weight is {weight} units"))
            # A group off its weight keeps the units it reaches, so the other parts still see them.
            if weight == 1 or not switches:
                continue
        for switch in switches:
            if switch.index in owner:
                other = owner[switch.index]
                failures.append(f"{pin} reaches {'the unit' if grouping.weight(other) == 1 else 'a unit'} of "
                                f"{grouping.inputs[other]} again, switch at {where((switch.x, switch.y))}")
                continue
            owner[switch.index] = index

            # DEVICES OF THE UNIT
            # The input gates every inverter of its group, so the unit's own inverter is the one that drives the
            # gate of its complementary switch.
            tail = switch.other(ports["IOUT"])
            steered = [device for device in netlist.on_net[tail] if device is not switch]
            paired = [device for device in steered if ports["IOUTB"] in (device.source, device.drain)]
            cascodes = [device for device in steered if device not in paired]
            sources = [device for cascode in cascodes for device in netlist.on_net[cascode.other(tail)]
                       if device is not cascode and device.gate == ports["IBN"]]
            complement = paired[0].gate if paired else None
            inverter = [device for device in netlist.on_net.get(complement, []) if device.gate == net]
            pmos = [device for device in inverter if device.kind == "PMOS"]
            # M_cs is drawn in fingers, so a unit has one current source device or more
            if len(cascodes) != 1 or not sources or len(pmos) != 1:
                failures.append(f"{pin}: the switch at {where((switch.x, switch.y))} leads to {len(cascodes)} "
                                f"cascodes, {len(sources)} current sources on IBN and {len(pmos)} inverter PMOS, "
                                "expected one cascode, one inverter PMOS and at least one current source")
                continue
            devices = [switch] + paired + cascodes + sources + inverter

            # CENTRE FROM THE UNIT'S OWN BODY TIES
            ptap, ntap = stripe_beside(taps["ptap"], sources[0]), stripe_beside(taps["ntap"], pmos[0])
            if ptap is None or ntap is None:
                failures.append(f"{pin}: no {'p+' if ptap is None else 'n+'} tap stripe beside the unit at "
                                f"{where((switch.x, switch.y))}")
                continue
            centre = ((ptap.center().x + ntap.center().x) / 2, (ptap.center().y + ntap.center().y) / 2)
            units.append(Unit(index, pin, switch, devices, centre, net, complement))
    return units, failures


# CHECKS

def check_centroid(units, grouping):
    """Failures, notes and the array centre: every odd code's on-set centroid of a unary block, or the centroid of
    every group of a grouped one, against the centroid of all units."""
    count, rows, columns = grouping.units, grouping.rows, grouping.columns
    if grouping.architecture == "unary":
        return odd_codes(units, count, rows, columns)
    sizes = [sum(1 for unit in units if unit.index == index) for index in range(len(grouping.inputs))]
    if sizes != [grouping.weight(index) for index in range(len(grouping.inputs))]:
        return [f"{len(units)} units found in groups of {', '.join(map(str, sizes))} for the "
                f"{', '.join(str(grouping.weight(index)) for index in range(len(sizes)))} of the grouping, "
                "so no centroid can be judged"], [], None
    centre = (sum(unit.centre[0] for unit in units) / count, sum(unit.centre[1] for unit in units) / count)
    failures, worst = [], (-1.0, "")
    for index, pin in enumerate(grouping.inputs):
        group = [unit for unit in units if unit.index == index]
        dx = sum(unit.centre[0] for unit in group) / len(group) - centre[0]
        dy = sum(unit.centre[1] for unit in group) / len(group) - centre[1]
        offset = math.hypot(dx, dy)
        if offset > worst[0]:
            worst = (offset, pin)
        if offset > SNAP_NM + 1e-6:
            failures.append(f"{pin}: group centroid of {len(group)} units is {offset:.2f} nm from the array centre "
                            f"({dx:+.2f} nm in x, {dy:+.2f} nm in y)")
    notes = [f"largest group offset {worst[0]:.2f} nm ({worst[1]}), array centre {where(centre)}"]
    return failures, notes, centre


def odd_codes(units, count, rows, columns):
    """Failures and notes: every odd code's on-set centroid against the centroid of all units."""
    if sorted(unit.index for unit in units) != list(range(count)):
        return [f"{len(units)} units found for the {count} codes of a {columns} by {rows} grid, "
                "so no centroid can be judged"], [], None
    centre = (sum(unit.centre[0] for unit in units) / count, sum(unit.centre[1] for unit in units) / count)
    failures, worst = [], (-1.0, 0)
    x_sum = y_sum = 0.0
    for unit in sorted(units, key=lambda unit: unit.index):
        x_sum += unit.centre[0]
        y_sum += unit.centre[1]
        code = unit.index + 1
        if code % 2 == 0:
            continue
        dx, dy = x_sum / code - centre[0], y_sum / code - centre[1]
        offset = math.hypot(dx, dy)
        if offset > worst[0]:
            worst = (offset, code)
        if offset > SNAP_NM + 1e-6:
            failures.append(f"code {code}: on-set centroid is {offset:.2f} nm from the array centre "
                            f"({dx:+.2f} nm in x, {dy:+.2f} nm in y)")
    notes = [f"largest odd-code offset {worst[0]:.2f} nm (code {worst[1]}), "
             f"array centre {where(centre)}"]
    return failures, notes, centre


def check_bias(netlist, units, ports, centre):
    """The remote halves' devices on IBN and on IBC, outside every unit, centred on the array."""
    if centre is None:
        return ["no array centre, so the remote bias can't be judged"], []
    taken = {device.index for unit in units for device in unit.devices}
    failures, notes = [], []
    for port, role in (("IBN", "M_cs fingers"), ("IBC", "cascode and diode copies")):
        devices = [device for device in netlist.gated[ports[port]] if device.index not in taken]
        if len(devices) < 2:
            failures.append(f"{len(devices)} {role} gated by {port} outside the units, so the remote halves "
                            "can't be found")
            continue
        x = sum(device.x for device in devices) / len(devices)
        y = sum(device.y for device in devices) / len(devices)
        offset = math.hypot(x - centre[0], y - centre[1])
        text = f"{len(devices)} {role} on {port}, centroid {offset:.2f} nm from the array centre"
        if offset > SNAP_NM + 1e-6:
            failures.append(f"{text} ({x - centre[0]:+.2f} nm in x, {y - centre[1]:+.2f} nm in y)")
        else:
            notes.append(text)
    return failures, notes


def lattice(values, expected, axis):
    """First place and pitch of the units' columns or rows, each unit's centre grouped with those within CLUSTER_NM."""
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] <= CLUSTER_NM:
            groups[-1].append(value)
        else:
            groups.append([value])
    if len(groups) != expected:
        raise CheckError(f"the units form {len(groups)} {axis}, the sizing's grid has {expected}")
    means = [sum(group) / len(group) for group in groups]
    return means[0], (means[-1] - means[0]) / (expected - 1)


def check_dummies(netlist, units, ports, rows, columns):
    """Failures: a unit whose neighbour place on the pitch holds neither a unit nor a tied-off copy of one."""
    try:
        left, step_x = lattice([unit.centre[0] for unit in units], columns, "columns")
        bottom, step_y = lattice([unit.centre[1] for unit in units], rows, "rows")
    except CheckError as error:
        return [str(error)], []
    placed = {(round((unit.centre[0] - left) / step_x), round((unit.centre[1] - bottom) / step_y)): unit
              for unit in units}
    taken = {device.index for unit in units for device in unit.devices}
    loose = [device for device in netlist.devices if device.index not in taken]
    ties = {"NMOS": ports["VSS"], "PMOS": ports["VDD"]}

    empty = defaultdict(list)       # place: units beside it
    failures, dummies = [], set()
    for (column, row), unit in sorted(placed.items(), key=lambda item: (item[1].index, item[0])):
        for (across, up), side in NEIGHBOURS.items():
            place = (column + across, row + up)
            if place in placed:
                continue
            x, y = left + place[0] * step_x, bottom + place[1] * step_y
            inside = [device for device in loose if abs(device.x - x) < step_x / 2 and abs(device.y - y) < step_y / 2]
            if not inside:
                empty[(x, y)].append(f"{unit.name} {side}")
                continue
            if place in dummies:
                continue
            dummies.add(place)
            wanted = sorted(device.signature() for device in unit.devices)
            live = [device for device in inside
                    if any(net != ties[device.kind] for net in (device.source, device.gate, device.drain))]
            if sorted(device.signature() for device in inside) != wanted:
                failures.append(f"{where((x, y))} ({unit.name} {side}): {len(inside)} devices that are not a copy "
                                f"of the unit's {len(wanted)}")
            elif live:
                failures.append(f"{where((x, y))} ({unit.name} {side}): dummy device at "
                                f"{where((live[0].x, live[0].y))} is not tied off (gate on "
                                f"{netlist.net_name(live[0].gate)})")
    for place, beside in empty.items():
        failures.append(f"no unit or dummy at {where(place)}, beside {', '.join(beside)}")
    return failures, [f"{len(dummies)} dummies, pitch {um(step_x)} by {um(step_y)} um"]


def check_shield(netlist, units, ports):
    """Failures: a switching net above or below IBN or IBC, on any two layers, with no VSS metal between them."""
    switching = {unit.net: unit.name for unit in units}
    switching.update({unit.complement: f"{unit.name}'s complement" for unit in units if unit.complement is not None})
    own = {net: {layer: netlist.shapes(net, layer) for layer in CROSSING_LAYERS} for net in switching}
    every = {layer: db.Region() for layer in CROSSING_LAYERS}
    for shapes in own.values():
        for layer, region in shapes.items():
            every[layer] += region
    vss = {layer: netlist.shapes(ports["VSS"], layer) for layer in CROSSING_LAYERS}
    bias = {port: {layer: netlist.shapes(ports[port], layer) for layer in CROSSING_LAYERS} for port in ("IBN", "IBC")}

    failures, crossings = [], 0
    for high in reversed(range(len(CROSSING_LAYERS))):
        for low in reversed(range(high)):
            upper, lower = CROSSING_LAYERS[high], CROSSING_LAYERS[low]
            cover = db.Region()
            for layer in CROSSING_LAYERS[low + 1:high]:
                cover += vss[layer]
            for port, theirs in bias.items():
                for above, overlap in ((True, every[upper] & theirs[lower]), (False, theirs[upper] & every[lower])):
                    crossings += overlap.count()
                    bare = overlap - cover
                    if bare.is_empty():
                        continue
                    for net, name in sorted(switching.items(), key=lambda item: item[1]):
                        found = bare & own[net][upper if above else lower]
                        if found.is_empty():
                            continue
                        over = f"{name} on {upper} over {port} on {lower}" if above else \
                            f"{port} on {upper} over {name} on {lower}"
                        failures.append((name, len(failures), f"{over} with no VSS metal between, {found.count()} "
                                         f"places, first at {span(next(found.each()).bbox())}"))
    failures = [text for _, _, text in sorted(failures)]
    return failures, [f"{len(switching)} switching nets, {crossings} crossings of IBN or IBC, every one under VSS metal"]


def check_ring(netlist, layer, title, net, devices):
    """Failures: no closed polygon of the layer with every device in its hole, on the given net."""
    points = [db.Point(round(device.x), round(device.y)) for device in devices]
    polygons = netlist.polygons(layer)

    def enclosed(polygon):
        """The polygon's hole that holds the most devices, and those devices."""
        best = (None, [])
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            inside = [point for point in points if hole.inside(point)]
            if len(inside) > len(best[1]):
                best = (hole, inside)
        return best

    found = [(polygon, len(enclosed(polygon)[1])) for polygon in polygons]
    rings = [polygon for polygon, count in found if count == len(points)]
    if not rings:
        partial = [(count, index) for index, (polygon, count) in enumerate(found) if count]
        if partial:
            ring = found[max(partial)[1]][0]
            inside = {(point.x, point.y) for point in enclosed(ring)[1]}
            outside = [point for point in points if (point.x, point.y) not in inside]
            return [f"{title} {span(ring.bbox())} leaves {len(outside)} devices outside, "
                    f"first at {where((outside[0].x, outside[0].y))}"], []
        around = [polygon for polygon in polygons if all(polygon.bbox().contains(point) for point in points)]
        if not around:
            return [f"no {title} around the devices"], []
        ring = max(around, key=lambda polygon: polygon.bbox().area())
        closed = db.Region(ring).sized(BRIDGE_NM).sized(-BRIDGE_NM)
        if any(len(enclosed(polygon)[1]) == len(points) for polygon in closed.each()):
            gaps = closed - db.Region(ring)
            return [f"{title} is open, gap at " + ", ".join(span(polygon.bbox()) for polygon in gaps.each())], []
        return [f"{title} {span(ring.bbox())} is open and has no hole around the devices"], []

    failures = []
    for ring in rings:
        inside = ring.decompose_trapezoids()[0].bbox().center()
        tied = netlist.net_at(layer, (inside.x, inside.y))
        if tied != net:
            failures.append(f"{title} at {where((inside.x, inside.y))} is on net "
                            f"{netlist.net_name(tied) if tied is not None else 'none'}, not on its supply")
    return failures, [f"closed around all {len(devices)} devices"]


# ENTRY POINT

def judge(gds, sizing):
    """Prints every check and returns the names of those that failed."""
    start = time.monotonic()
    grouping = read_grouping(sizing)
    rows, columns = grouping.rows, grouping.columns
    layers = kit_layers()
    layout, top = read_gds(gds, layers)
    labels = {metal: top_labels(layout, top, layers[f"{metal}_label"]) for metal in ("met1", "met3", T_METAL)}
    netlist = Netlist(layout, top, layers)
    if not netlist.devices:
        raise CheckError(f"{gds}: no transistors found")

    ports = {}
    for name, metal in PORTS.items():
        points = [point for text, point in labels[metal] if text == name]
        net = netlist.net_at(metal, points[0]) if points else None
        if net is None:
            raise CheckError(f"no {name} label on {metal} in the top cell, or none over {metal}")
        ports[name] = net
    units, failures = find_units(netlist, labels[T_METAL], ports, grouping)
    if not units:
        forms = pin_forms(grouping)
        found = len([1 for text, _ in labels[T_METAL] if text.split("[")[0] in forms])
        raise CheckError(f"no unit found from the {found} {' or '.join(forms)} labels: " + "; ".join(failures[:3]))

    wiring = "T wiring" if grouping.architecture == "unary" else f"wiring of {len(grouping.inputs)} inputs"
    results = {"units": (failures, [f"{len(units)} units from their {wiring}, {len(netlist.devices)} transistors"])}
    centroid_failures, notes, centre = check_centroid(units, grouping)
    results["centroid"] = (centroid_failures, notes)
    results["remote bias"] = check_bias(netlist, units, ports, centre)
    results["dummies"] = check_dummies(netlist, units, ports, rows, columns)
    results["shield"] = check_shield(netlist, units, ports)
    results["p+ tap ring"] = check_ring(netlist, "ptap", "p+ tap ring", ports["VSS"], netlist.devices)
    results["n-well ring"] = check_ring(netlist, "nwell", "n-well ring", ports["VDD"], netlist.devices)

    print(f"huesteer check-layout: {gds}, {grouping.architecture} block on a {columns} by {rows} grid from {sizing}")
    failed = []
    for name, (failures, notes) in results.items():
        if failures:
            failed.append(name)
            print(f"  {name}: FAIL")
            for line in failures[:SHOWN]:
                print(f"    {line}")
            if len(failures) > SHOWN:
                print(f"    and {len(failures) - SHOWN} more")
        else:
            print(f"  {name}: pass, {'; '.join(notes)}")
    print(f"huesteer check-layout: {'FAIL (' + ', '.join(failed) + ')' if failed else 'PASS'} "
          f"in {time.monotonic() - start:.1f} s")
    return failed


def main(gds: Path, sizing: Path) -> bool:
    try:
        return not judge(Path(gds), Path(sizing))
    except CheckError as error:
        print(f"huesteer check-layout: FAIL, {error}")
        return False
