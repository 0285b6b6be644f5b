import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy

from huesteer import InputError, design as design_input, read_sizing_file
from huesteer.design import IBC_UNITS
from huesteer.models import vth_body
from huesteer.spice import NFET, PFET, Device, finger_name, corners as spec_corners, header, require, run_many

# DESIGN RULES
W_MIN = 0.42
L_MIN = 0.5
L_MAX = 16.0                  # longest fitted length
GRID = 0.01
W_N = 1.0                     # NMOS unit and cascode
W_P = 2.0                     # PMOS unit and cascode
L_CASCODE = 1.0
VOV_N = 0.25                  # NMOS unit overdrive at tt
VOV_P = 0.35                  # PMOS unit overdrive at tt
BOTTOM_WINDOW = (0.100, 0.300)  # aim for a mirror device above its saturation edge
SAT_MIN = 0.050               # every device above its edge, every corner and supply
CURRENT_ERROR_MAX_PCT = 2.0   # IBN and IBC against their design value
SUPPLY_CHANGE_MAX_PCT = 0.25  # IBN and IBC over the supply range
SUPPLY_STEP = 0.02
SCAN_COUNT = 16

CHECK_CORNERS = ("tt", "ss_cold", "ff_hot")
ROLES = {"n": "nfet", "nc": "nfet", "nd": "nfet", "p": "pfet", "pc": "pfet", "pd": "pfet", "pf": "pfet"}
FEED_UNITS = 1                # NMOS units into each cascode bias diode
SPLIT_KEYS = ("input", "main", "diode", "ibn", "ibc")


def say(text):
    print(f"size: tree: {text}", flush=True)


def snap(value):
    return round(round(value / GRID) * GRID, 2)


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 2)


@dataclass(frozen=True)
class Part:
    name: str      # without the X of the kit symbol
    role: str
    drain: str
    gate: str
    source: str
    body: str
    row: str       # n_bottom, n_cascode, p_bottom or p_cascode
    group: str     # margin group


@dataclass
class Tree:
    design: design_input.Design
    devices: dict
    load: dict                      # corner: {"vbn", "vbc"} of the remote bias
    load_devices: dict = field(default_factory=dict)
    copies: int = 2                 # remote M_cs copies on each IBN
    diode_units: int = 1            # PMOS units of the PMOS diode
    margins: dict = field(default_factory=dict)
    bounds: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    matching: object = None         # fullscale.Choice of the sizes
    spreads: dict = field(default_factory=dict)
    gm_over_id: dict = field(default_factory=dict)   # corner: role: 1/V, from the confirmed operating points
    matching_pick: object = None    # the free pick, when the design input fixes N

    @property
    def sites(self):
        return self.design.sites

    @property
    def unit_n(self):
        return self.design.lsb_current

    @property
    def input_units(self):
        return round(self.design.iref / self.unit_n)

    @property
    def unit_p(self):
        return branch_current(self.design)

    @property
    def main_units(self):
        return self.diode_units * round(self.unit_p / self.unit_n)

    @property
    def ibn(self):
        return self.copies * self.unit_n

    @property
    def ibc(self):
        return self.unit_p

    @property
    def counts(self):
        return {"input": self.input_units, "main": self.main_units, "diode": self.diode_units,
                "ibn": pmos_units(self.design, self.copies), "ibc": 1}

    def split(self):
        """IREF and its copies, as (name, NMOS units, current)."""
        rows = [("input diode", self.input_units), ("main leg into the PMOS diode", self.main_units),
                ("VCN feed", FEED_UNITS), ("VCP feed", FEED_UNITS)]
        return [(name, units, units * self.unit_n) for name, units in rows]

    def supply_hand(self):
        """Static supply current from the design currents of every branch that VDD feeds."""
        main = self.main_units * self.unit_n
        vcn_feed = 2 * FEED_UNITS * self.unit_n
        vcp_feed = FEED_UNITS * self.unit_n
        return main + vcn_feed + vcp_feed + self.sites * (self.ibn + self.ibc)

    def ports(self):
        return ports(self.sites)

    def parts(self):
        return parts(self.sites, self.counts)


def branch_current(design):
    """Current of one PMOS unit, which is IBC."""
    return IBC_UNITS * design.lsb_current


def pmos_units(design, copies):
    """PMOS units of one IBN branch of copies unit currents."""
    if isinstance(copies, bool) or not isinstance(copies, int) or copies < IBC_UNITS or copies % IBC_UNITS:
        raise InputError(f"IBN of {copies!r} unit currents: the tree draws IBN from whole PMOS units of "
                         f"{IBC_UNITS} unit currents, so it must be an even number from {IBC_UNITS}")
    return copies // IBC_UNITS


def site_names(sites):
    if sites == 1:
        return [("IBN", "IBC")]
    return [(f"IBN{k}", f"IBC{k}") for k in range(1, sites + 1)]


def ports(sites):
    names = ["IREF"]
    for ibn, ibc in site_names(sites):
        names += [ibn, ibc]
    return names + ["VDD", "VSSB"]


# TOPOLOGY

def parts(sites, counts):
    found = []
    input_units, main_units = counts["input"], counts["main"]

    def add(name, role, drain, gate, source, row, group):
        body = "VSSB" if ROLES[role] == "nfet" else "VDD"
        found.append(Part(name, role, drain, gate, source, body, row, group))

    # Input diode and main leg interleaved, so the two share one gradient
    order = ["I"] * input_units + ["L"] * main_units
    order = interleave(order)
    counters = {"I": 0, "L": 0}
    for kind in order:
        counters[kind] += 1
        index = counters[kind]
        if kind == "I":
            add(f"MNI{index}", "n", "xin", "IREF", "VSSB", "n_bottom", "n_bottom")
        else:
            add(f"MNL{index}", "n", "xleg", "IREF", "VSSB", "n_bottom", "n_bottom")
    for index in range(1, FEED_UNITS + 1):
        add(f"MNFN{index}", "n", "fn", "IREF", "VSSB", "n_bottom", "n_feed")
        add(f"MNFP{index}", "n", "VCP", "IREF", "VSSB", "n_bottom", "n_feed")

    counters = {"I": 0, "L": 0}
    for kind in order:
        counters[kind] += 1
        index = counters[kind]
        if kind == "I":
            add(f"MNIC{index}", "nc", "IREF", "VCN", "xin", "n_cascode", "n_cascode")
        else:
            add(f"MNLC{index}", "nc", "VGP", "VCN", "xleg", "n_cascode", "n_cascode")
    add("MNDC", "nd", "VCN", "VCN", "VSSB", "n_cascode", "diode")

    # PMOS diode, feeds and the branches of each site, one PMOS unit and its cascode at a time
    for unit in numbered("MPM", counts["diode"]):
        add(unit, "p", "yp", "VGP", "VDD", "p_bottom", "p_bottom")
    add("MPFN", "pf", "fn", "fn", "VDD", "p_bottom", "diode")
    add("MPFC", "pf", "VCN", "fn", "VDD", "p_bottom", "p_feed")
    add("MPDC", "pd", "VCP", "VCP", "VDD", "p_bottom", "diode")
    for unit in numbered("MPMC", counts["diode"]):
        add(unit, "pc", "VGP", "VCP", "yp", "p_cascode", "p_cascode")
    for site, (ibn, ibc) in enumerate(site_names(sites), start=1):
        for unit in numbered(f"MPN{site}", counts["ibn"]):
            add(unit, "p", f"ybn{site}", "VGP", "VDD", "p_bottom", "p_bottom")
        for unit in numbered(f"MPC{site}", counts["ibc"]):
            add(unit, "p", f"ybc{site}", "VGP", "VDD", "p_bottom", "p_bottom")
        for unit in numbered(f"MPNC{site}", counts["ibn"]):
            add(unit, "pc", ibn, "VCP", f"ybn{site}", "p_cascode", "p_cascode")
        for unit in numbered(f"MPCC{site}", counts["ibc"]):
            add(unit, "pc", ibc, "VCP", f"ybc{site}", "p_cascode", "p_cascode")
    return found


def numbered(name, count):
    """Names of count parallel units; a single unit keeps the bare name."""
    if count == 1:
        return [name]
    return [f"{name}_{index}" for index in range(1, count + 1)]


def interleave(order):
    """Spread the minority kind evenly through the row."""
    minority = min(set(order), key=order.count)
    count = order.count(minority)
    rest = [kind for kind in order if kind != minority]
    result = list(rest)
    for index in range(count):
        position = round((index + 0.5) * len(rest) / count) + index
        result.insert(min(position, len(result)), minority)
    return result


# EQUATIONS

def length_for_vov(models, kind, corner, width, current, vov):
    densities = models.table(kind, corner)["density"]
    lengths = [l for l in models.lengths(kind)
               if L_MIN <= l <= L_MAX and densities[0] <= current * l / width <= densities[-1]]
    if not lengths:
        return None
    low, high = min(lengths), max(lengths)

    def error(l):
        return models.vov(kind, corner, l, current * l / width) - vov

    if error(low) > 0 or error(high) < 0:
        return None
    for _ in range(60):
        middle = math.sqrt(low * high)
        if error(middle) > 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def edge(models, device, corner, current):
    return models.vdsat(device.kind, corner, device.l, current * device.l / device.w)


def vgs(models, device, corner, current, vsb=0.0):
    return (vth_body(models, device.kind, corner, device.l, vsb)
            + models.vov(device.kind, corner, device.l, current * device.l / device.w))


def diode_guess(models, kind, unit, cascode, current, feed):
    """L of a cascode bias diode: V_GS = V_TH,cas(V_SB = bottom's V_DS) + V_OV,cas + bottom's V_DS, at tt."""
    bottom_vds = edge(models, unit, "tt", current) + sum(BOTTOM_WINDOW) / 2
    target = vgs(models, cascode, "tt", current, bottom_vds) + bottom_vds
    best = None
    lengths = models.lengths(kind)
    for l in numpy.geomspace(max(L_MIN, min(lengths)), min(L_MAX, max(lengths)), 80):
        try:
            value = models.vth(kind, "tt", l) + models.vov(kind, "tt", l, feed * l / W_MIN)
        except InputError:
            continue
        if best is None or abs(value - target) < best[0]:
            best = (abs(value - target), l)
    return snap(best[1]) if best else L_MAX / 2


def check_inputs(design):
    design_input.iref_units(design.iref, design.lsb_current)


def headroom(tree, models):
    """Supply each stack needs at each corner, as (need, corner, what), from the fitted tables."""
    d = tree.devices
    unit_p, unit_n = tree.unit_p, tree.unit_n
    middle = sum(BOTTOM_WINDOW) / 2
    needs = []
    for corner in CHECK_CORNERS:
        vbc = tree.load[corner]["vbc"]
        p_bottom = edge(models, d["p"], corner, unit_p) + middle
        p_cascode = edge(models, d["pc"], corner, unit_p) + SAT_MIN
        n_bottom = edge(models, d["n"], corner, unit_n) + middle
        n_cascode = edge(models, d["nc"], corner, unit_n) + SAT_MIN
        vsg_p = vgs(models, d["p"], corner, unit_p)
        vsg_feed = vgs(models, d["pf"], corner, unit_n)
        vsg_pd = vgs(models, d["pc"], corner, unit_p, p_bottom) + p_bottom
        n_edge = edge(models, d["n"], corner, unit_n) + SAT_MIN
        needs += [
            (vbc + p_bottom + p_cascode, corner,
             f"the PMOS branch into IBC (VBC {vbc:.3f} V, bottom edge + {middle * 1e3:.0f} mV, cascode edge "
             f"+ {SAT_MIN * 1e3:.0f} mV)"),
            (vsg_p + n_bottom + n_cascode, corner, "the PMOS diode over the cascoded NMOS leg"),
            (vsg_pd + n_edge, corner, "the VCP diode over its NMOS feed"),
            (vsg_feed + n_edge, corner, "the VCN feed diode over its NMOS feed"),
        ]
    return needs


def base_devices(design, models):
    """The smallest NMOS and PMOS mirror units, at the tree's overdrive at tt."""
    l_n = length_for_vov(models, "nfet", "tt", W_N, design.lsb_current, VOV_N)
    l_p = length_for_vov(models, "pfet", "tt", W_P, branch_current(design), VOV_P)
    if l_n is None or l_p is None:
        raise InputError(f"lsb_current = {design.lsb_current:g} A: no fitted L gives the tree's overdrive "
                         f"({VOV_N} V NMOS at W = {W_N} um, {VOV_P} V PMOS at W = {W_P} um)")
    return {"n": Device("nfet", W_N, snap_up(l_n)), "p": Device("pfet", W_P, snap_up(l_p))}


def mirror_length(models, kind, current, vov):
    """L on the grid that keeps vov at width W, or None past the fitted lengths."""
    def length(width):
        found = length_for_vov(models, kind, "tt", width, current, vov)
        if found is None or snap_up(found) > L_MAX:
            return None
        return snap_up(found)
    return length


def parallel(device):
    """One device of the fingers' total width, whose area and current density are the fingers' together."""
    return Device(device.kind, round(device.w * device.fingers, 2), device.l)


def matching_inputs(design, models):
    """Pair coefficients, smallest mirror units with the unit counts, currents and lengths of the matching pick."""
    from huesteer import mismatch
    table = mismatch.coefficients(models.source)
    base = dict(base_devices(design, models), input=round(design.iref / design.lsb_current), ibc=1,
                feeds=2 * FEED_UNITS)
    currents = {"n": design.lsb_current, "p": branch_current(design), "cs": design.lsb_current}
    lengths = {"n": mirror_length(models, "nfet", currents["n"], VOV_N),
               "p": mirror_length(models, "pfet", currents["p"], VOV_P)}
    return table, base, currents, lengths


def choose_matching(design, unit_devices, models, copies=None):
    """Remote copies and mirror sizes for the full-scale spread, as (the choice built, the free pick).

    With copies given, the tree keeps the sizes of the free pick and only N changes, so that the
    tree can be built before the remote bias draws the picked N.
    """
    from huesteer import fullscale
    table, base, currents, lengths = matching_inputs(design, models)
    base["cs"] = parallel(unit_devices["cs"])
    cascodes = {"nc": Device("nfet", W_N, L_CASCODE), "pc": Device("pfet", W_P, L_CASCODE),
                "cas": unit_devices["cas"]}
    free = fullscale.pick(models, table, base, currents, cascodes, design.lsb_current, design.units, lengths)
    if copies is None or copies == free.counts.copies:
        return free, free
    built = fullscale.with_copies(models, table, free, copies, pmos_units(design, copies), currents, cascodes)
    return built, free


def full_scale_limits(design, models):
    """Largest unit sigma at each corner for which choose_matching still finds N and a tree."""
    from huesteer import fullscale
    table, base, currents, lengths = matching_inputs(design, models)
    return fullscale.unit_limit(models, table, base, currents, design.lsb_current, design.units, lengths)


def size_equations(design, unit_devices, load, models, matching=None):
    """Tree devices from the tables, or InputError when the inputs can't fit."""
    check_inputs(design)
    missing = [corner for corner in CHECK_CORNERS if corner not in load]
    if missing:
        raise InputError(f"no VBN and VBC of the remote bias at {', '.join(missing)}")
    for corner in CHECK_CORNERS:
        for key in ("vbn", "vbc"):
            value = load[corner].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 5:
                raise InputError(f"{key} of the remote bias at {corner} is {value!r}, not a voltage")

    unit_n = design.lsb_current
    unit_p = branch_current(design)
    base = base_devices(design, models)
    devices = {
        "n": matching.n if matching else base["n"],
        "nc": Device("nfet", W_N, L_CASCODE),
        "p": matching.p if matching else base["p"],
        "pc": Device("pfet", W_P, L_CASCODE),
        "pf": base["p"],
    }
    feed = FEED_UNITS * unit_n
    devices["nd"] = Device("nfet", W_MIN, diode_guess(models, "nfet", devices["n"], devices["nc"], unit_n, feed))
    devices["pd"] = Device("pfet", W_MIN, diode_guess(models, "pfet", devices["p"], devices["pc"], unit_p, feed))
    load = {corner: {"vbn": load[corner]["vbn"], "vbc": load[corner]["vbc"]} for corner in CHECK_CORNERS}
    tree = Tree(design, devices, load, dict(unit_devices))
    if matching:
        tree.copies, tree.diode_units, tree.matching = matching.counts.copies, matching.counts.diode, matching

    tree.bounds = headroom(tree, models)
    need, corner, what = worst_need(tree.bounds)
    if design.supply_min < need:
        raise InputError(f"supply.min = {design.supply_min} V can't hold {what} at {corner}: the tree needs "
                         f"supply.min >= {need:.3f} V")
    return tree


def worst_need(needs):
    return max(needs, key=lambda item: item[0])


# NGSPICE

def subckt(tree, name=None, overrides=None):
    name = name or tree.design.cells["tree"]
    devices = dict(tree.devices, **(overrides or {}))
    lines = [f".subckt {name} {' '.join(tree.ports())}"]
    lines += [devices[part.role].instance("X" + part.name, part.drain, part.gate, part.source, part.body)
              for part in tree.parts()]
    return lines + [".ends"]


def load_subckt(tree):
    """The remote bias that takes the tree's IBN, one full unit stack for each unit current of it."""
    d = tree.load_devices
    lines = [f".subckt {tree.design.cells['remote']} IBN IBC VSS"]
    for copy in range(1, tree.copies + 1):
        lines += d["cs"].instances(f"XMCS{copy}", f"n{copy}", "IBN", "VSS", "VSS")
        lines.append(d["cas"].instance(f"XMCAS{copy}", "IBN", "IBC", f"n{copy}", "VSS"))
    lines += [d["bc"].instance(f"XMBC{half}", "IBC", "IBC", "VSS", "VSS") for half in range(1, IBC_UNITS + 1)]
    return lines + [".ends"]


def node(net, instance, outer):
    if outer.get(net) == "0":
        return "0"
    return f"v({outer[net]})" if net in outer else f"v({instance}.{net.lower()})"


def probe(instance, part, quantity):
    model = NFET if ROLES[part.role] == "nfet" else PFET
    return f"@m.{instance}.x{part.name.lower()}.m{model}[{quantity}]"


def margin_lines(tree, instance, outer, suffix=""):
    """let and print lines of every device's saturation margin and overdrive."""
    lets, names = [], []
    for part in tree.parts():
        drain, source = node(part.drain, instance, outer), node(part.source, instance, outer)
        gate = node(part.gate, instance, outer)
        vds = f"({drain} - {source})" if ROLES[part.role] == "nfet" else f"({source} - {drain})"
        vgs = f"({gate} - {source})" if ROLES[part.role] == "nfet" else f"({source} - {gate})"
        key = part.name.lower() + suffix
        lets += [f"let sat_{key} = {vds} - {probe(instance, part, 'vdsat')}",
                 f"let vov_{key} = {vgs} - {probe(instance, part, 'vth')}"]
        names += [f"sat_{key}", f"vov_{key}"]
    prints = [f"print {' '.join(names[index:index + 8])}" for index in range(0, len(names), 8)]
    return lets + prints, names


def bench_lines(tree, instance="xtree", subckt_name=None, suffix=""):
    """Supply, IREF, the tree and one remote bias per site, with sense sources on IBN and IBC."""
    subckt_name = subckt_name or tree.design.cells["tree"]
    outer = {"IREF": f"iref{suffix}", "VDD": "vdd", "VSSB": "0"}
    nets = [f"iref{suffix}"]
    lines = [f"Iref{suffix} vref iref{suffix} {tree.design.iref:g}"]
    for site, (ibn, ibc) in enumerate(site_names(tree.sites), start=1):
        outer[ibn], outer[ibc] = f"ibn{site}{suffix}", f"ibc{site}{suffix}"
        nets += [outer[ibn], outer[ibc]]
        lines += [f"Vsn{site}{suffix} ibn{site}{suffix} ln{site}{suffix} 0",
                  f"Vsc{site}{suffix} ibc{site}{suffix} lc{site}{suffix} 0",
                  f"Xload{site}{suffix} ln{site}{suffix} lc{site}{suffix} vss {tree.design.cells['remote']}"]
    lines.insert(0, f"{instance} {' '.join(nets)} vdd 0 {subckt_name}")
    return lines, outer


def confirm_deck(tree, corner):
    """Operating points at the lowest and highest supply, then the supply sweep, at one corner."""
    design = tree.design
    lines = [f"* bias tree and remote bias at {corner.name}", header(corner, vdd=design.supply_min)]
    lines += subckt(tree) + load_subckt(tree)
    lines += ["Vdd vdd 0 {vdd}", "Vref vref 0 {vdd}", "Vss vss 0 0"]
    body, outer = bench_lines(tree)
    lines += body
    sites = range(1, tree.sites + 1)
    control = []
    for vdd, suffix in ((design.supply_min, "_lo"), (design.supply_max, "_hi")):
        margins, _ = margin_lines(tree, "xtree", outer, suffix)
        control += [f"alter Vdd {vdd}", f"alter Vref {vdd}", "op"] + margins
        control += [f"let ibn{s}{suffix} = i(Vsn{s})" for s in sites]
        control += [f"let ibc{s}{suffix} = i(Vsc{s})" for s in sites]
        control += [f"let supply{suffix} = -i(Vdd)", f"let vcn{suffix} = v(xtree.vcn)",
                    f"let vcp{suffix} = v(xtree.vcp)", f"let vgp{suffix} = v(xtree.vgp)",
                    f"let viref{suffix} = v(iref)",
                    f"print supply{suffix} vcn{suffix} vcp{suffix} vgp{suffix} viref{suffix}"]
        control += [f"print ibn{s}{suffix} ibc{s}{suffix}" for s in sites]
    control += [f"alter Vdd {corner.vdd}", f"alter Vref {corner.vdd}", "op"]
    control += [f"let gm_id_{role} = {gm} / {current}" for role, (gm, current) in gm_probes(tree).items()]
    control += ["print " + " ".join(f"gm_id_{role}" for role in gm_probes(tree))]
    control += [f"alter Vref {design.supply_min}", f"dc Vdd {design.supply_min} {design.supply_max} {SUPPLY_STEP}"]
    # Stay just inside the sweep, because its last point can fall short of supply.max by rounding.
    at = min(max(corner.vdd, design.supply_min + 1e-4), design.supply_max - 1e-4)
    for site in sites:
        for name, source in ((f"ibn{site}", f"Vsn{site}"), (f"ibc{site}", f"Vsc{site}")):
            control += [f"meas dc {name}_max max i({source})", f"meas dc {name}_min min i({source})",
                        f"meas dc {name}_at find i({source}) at={at:.4f}"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def gm_probes(tree):
    """gm and drain current of the first mirror unit of each kind and of the first remote M_cs, at their own V_DS."""
    found = {}
    for role in ("n", "p"):
        part = next(part for part in tree.parts() if part.role == role)
        found[role] = (probe("xtree", part, "gm"), f"abs({probe('xtree', part, 'id')})")
    cs = tree.load_devices["cs"]
    first = finger_name("xmcs1", 1) if cs.fingers > 1 else "xmcs1"
    device = f"@m.xload1.{first.lower()}.m{NFET}"
    found["cs"] = (f"{device}[gm]", f"abs({device}[id])")
    return found


def read_confirm(tree, values, source, suffix, sweep):
    names = [name for part in tree.parts() for name in (f"sat_{part.name.lower()}", f"vov_{part.name.lower()}")]
    found = dict(zip(names, require(values, [name + suffix for name in names], source)))
    groups = {}
    for part in tree.parts():
        margin = found[f"sat_{part.name.lower()}"]
        if part.group not in groups or margin < groups[part.group]:
            groups[part.group] = margin
    result = {"margin": groups, "devices": found}
    keys = ["supply", "vcn", "vcp", "vgp", "viref"]
    sites = range(1, tree.sites + 1)
    currents = [f"ibn{s}" for s in sites] + [f"ibc{s}" for s in sites]
    result.update(zip(keys, require(values, [key + suffix for key in keys], source)))
    result.update(zip(currents, require(values, [name + suffix for name in currents], source)))
    if sweep:
        changes = {}
        for name in currents:
            top, bottom, at = require(values, [f"{name}_max", f"{name}_min", f"{name}_at"], source)
            if at <= 0:
                raise InputError(f"{source}: {name} at the corner supply is {at:g} A, so the branch is off")
            changes[name] = 100.0 * (top - bottom) / at
            result[f"{name}_at"] = at
        result["supply_change_pct"] = changes
    return result


def supply_label(vdd):
    return f"{vdd:.1f}".replace(".", "v")


def simulate(tree, workdir):
    table = spec_corners()
    d = tree.design
    jobs = [(confirm_deck(tree, table[name]), Path(workdir) / f"tree_{name}", "tree") for name in CHECK_CORNERS]
    results = {}
    for name, values in zip(CHECK_CORNERS, run_many(jobs)):
        for vdd, suffix in ((d.supply_min, "_lo"), (d.supply_max, "_hi")):
            label = f"{name}_{supply_label(vdd)}"
            sweep = suffix == "_lo"
            results[(name, vdd, sweep, label)] = read_confirm(tree, values, f"tree at {label}", suffix, sweep)
        roles = list(gm_probes(tree))
        found = require(values, [f"gm_id_{role}" for role in roles], f"tree at {name}")
        if not all(value > 0 for value in found):
            raise InputError(f"tree at {name}: gm/I_D {found} of the mirror units is not positive")
        tree.gm_over_id[name] = dict(zip(roles, found))
    return results


def scan_deck(tree, corner, candidates):
    design = tree.design
    lines = [f"* bias tree diode scan at {corner.name}", header(corner, vdd=design.supply_min)]
    lines += load_subckt(tree) + ["Vdd vdd 0 {vdd}", "Vref vref 0 {vdd}", "Vss vss 0 0"]
    control = ["op"]
    # Only the vectors that the lets read are saved: a let in a plot of every node and device of the scan's
    # copies took about 20 ms, a third of the deck's time
    saved = {}
    for index, (nd, pd) in enumerate(candidates):
        name = f"{design.cells['tree']}_{index}"
        lines += subckt(tree, name, {"nd": nd, "pd": pd})
        body, outer = bench_lines(tree, f"xtree{index}", name, f"_{index}")
        lines += body
        for part in tree.parts():
            if part.group in ("n_bottom", "p_bottom", "n_cascode", "p_cascode"):
                key = f"{part.name.lower()}_{index}"
                drain = node(part.drain, f"xtree{index}", outer)
                source = node(part.source, f"xtree{index}", outer)
                vds = f"({drain} - {source})" if ROLES[part.role] == "nfet" else f"({source} - {drain})"
                vdsat = probe(f'xtree{index}', part, 'vdsat')
                control += [f"let sat_{key} = {vds} - {vdsat}", f"print sat_{key}"]
                saved.update((vector, None) for vector in (drain, source, vdsat) if vector != "0")
    lines += [f".save {vector}" for vector in saved]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def window_miss(margins):
    low, high = BOTTOM_WINDOW
    return max(max(low - value, value - high, 0.0) for value in margins)


def scan_diodes(tree, workdir):
    """Diode lengths that keep the NMOS and PMOS mirror devices inside their window at every corner."""
    picks = {}
    lengths = {}
    for role in ("nd", "pd"):
        guess = tree.devices[role].l
        span = numpy.geomspace(max(L_MIN, guess / 3), min(L_MAX, guess * 3), SCAN_COUNT)
        lengths[role] = sorted({snap(l) for l in span})
    count = max(len(values) for values in lengths.values())
    candidates = []
    for index in range(count):
        nd = lengths["nd"][min(index, len(lengths["nd"]) - 1)]
        pd = lengths["pd"][min(index, len(lengths["pd"]) - 1)]
        candidates.append((Device("nfet", W_MIN, nd), Device("pfet", W_MIN, pd)))
    # Extra sites only load the gates, so one site stands for all in the scan
    single = replace(tree, design=replace(tree.design, sites=1))
    say(f"scanning {count} VCN diode lengths from {lengths['nd'][0]} to {lengths['nd'][-1]} um and VCP diode "
        f"lengths from {lengths['pd'][0]} to {lengths['pd'][-1]} um at {', '.join(CHECK_CORNERS)}")
    table = spec_corners()
    jobs = [(scan_deck(single, table[name], candidates), Path(workdir) / f"tree_scan_{name}", "scan")
            for name in CHECK_CORNERS]
    outputs = dict(zip(CHECK_CORNERS, run_many(jobs)))
    for role, bottom, cascode, position in (("nd", "n_bottom", "n_cascode", 0), ("pd", "p_bottom", "p_cascode", 1)):
        scored = []
        for index, candidate in enumerate(candidates):
            bottoms, cascodes = [], []
            for name in CHECK_CORNERS:
                for part in single.parts():
                    if part.group in (bottom, cascode):
                        key = f"sat_{part.name.lower()}_{index}"
                        (value,) = require(outputs[name], [key], f"tree scan at {name}")
                        (bottoms if part.group == bottom else cascodes).append(value)
            scored.append((candidate[position], bottoms, cascodes))
        picks[role] = choose(scored)
    tree.devices.update(picks)
    return picks


def choose(scored):
    """The candidate whose cascodes stay saturated and whose mirror devices sit closest to the window's middle."""
    middle = sum(BOTTOM_WINDOW) / 2

    def key(item):
        _, bottoms, cascodes = item
        return (min(cascodes) < SAT_MIN, window_miss(bottoms), max(abs(value - middle) for value in bottoms))

    return min(scored, key=key)[0]


def judge(tree):
    """Failures of the confirmed operating points; what only misses an aim becomes a note."""
    failures = []
    d = tree.design
    for (corner, vdd, sweep, label), result in sorted(tree.margins.items(), key=lambda item: item[0][3]):
        for part in tree.parts():
            margin = result["devices"][f"sat_{part.name.lower()}"]
            if margin < SAT_MIN:
                failures.append(f"{label}: {part.name} is {margin * 1e3:.0f} mV above its saturation edge, "
                                f"under {SAT_MIN * 1e3:g} mV")
        for site in range(1, tree.sites + 1):
            for name, design_value in ((f"ibn{site}", tree.ibn), (f"ibc{site}", tree.ibc)):
                error = 100.0 * (result[name] / design_value - 1)
                if abs(error) > CURRENT_ERROR_MAX_PCT:
                    failures.append(f"{label}: {name} is {result[name] * 1e6:.4f} uA, {error:+.2f}% from "
                                    f"{design_value * 1e6:g} uA")
        for group in ("n_bottom", "p_bottom"):
            if not BOTTOM_WINDOW[0] <= result["margin"][group] <= BOTTOM_WINDOW[1]:
                tree.notes.append(f"{label}: {group} is {result['margin'][group] * 1e3:.0f} mV above its edge, "
                                  f"outside the {BOTTOM_WINDOW[0] * 1e3:g} to {BOTTOM_WINDOW[1] * 1e3:g} mV aim")
        if sweep:
            for name, change in result["supply_change_pct"].items():
                if change > SUPPLY_CHANGE_MAX_PCT:
                    failures.append(f"{corner}: {name} moves {change:.3f}% over {d.supply_min} V to "
                                    f"{d.supply_max} V, over {SUPPLY_CHANGE_MAX_PCT}%")
    return failures


def size_tree(design, unit_devices, load, models, workdir, matching=None):
    """Size, scan and confirm the tree; InputError when it can't be sized or misses a bound.

    matching is (choice built, free pick) from choose_matching.
    """
    built, free = matching or choose_matching(design, unit_devices, models, design.remote_copies)
    tree = size_equations(design, unit_devices, load, models, built)
    need, corner, what = worst_need(tree.bounds)
    split = ", ".join(f"{name} {units}" for name, units, _ in tree.split())
    say(f"{design.sites} site(s), IREF {design.iref * 1e6:g} uA in units of {tree.unit_n * 1e6:g} uA ({split}); "
        f"supply needs {need:.3f} V at {corner} for {what.split(' (')[0]}")
    scan_diodes(tree, workdir)
    say(f"VCN diode {tree.devices['nd'].w}/{tree.devices['nd'].l}, VCP diode {tree.devices['pd'].w}/"
        f"{tree.devices['pd'].l}; confirming at {', '.join(CHECK_CORNERS)}, {design.supply_min} V and "
        f"{design.supply_max} V")
    tree.margins = simulate(tree, workdir)
    sites = range(1, tree.sites + 1)
    for key, result in tree.margins.items():
        groups = ", ".join(f"{group} {value * 1e3:.0f}" for group, value in result["margin"].items())
        ibn = [result[f"ibn{site}"] for site in sites]
        ibc = [result[f"ibc{site}"] for site in sites]
        say(f"{key[3]}: least margin (mV) {groups}; IBN {min(ibn) * 1e6:.4f} to {max(ibn) * 1e6:.4f} uA, "
            f"IBC {min(ibc) * 1e6:.4f} to {max(ibc) * 1e6:.4f} uA, supply {result['supply'] * 1e6:.3f} uA "
            f"(hand sum {tree.supply_hand() * 1e6:.3f} uA)")
        if key[2]:
            changes = result["supply_change_pct"]
            worst_ibn = max(value for name, value in changes.items() if name.startswith("ibn"))
            worst_ibc = max(value for name, value in changes.items() if name.startswith("ibc"))
            say(f"{key[0]}: over {design.supply_min} V to {design.supply_max} V IBN moves {worst_ibn:.4f}% "
                f"and IBC {worst_ibc:.4f}% at most")
    failures = judge(tree)
    if failures:
        raise InputError("the sized tree misses its bounds, nothing written:\n  " + "\n  ".join(failures))
    predict_spread(tree, models, load, free)
    return tree


def predict_spread(tree, models, load, free):
    """Full-scale spread of the built tree and of the free pick, with the simulated gm/I_D and mean error."""
    from huesteer import fullscale, mismatch
    table = mismatch.coefficients(models.source)
    currents = {"n": tree.unit_n, "p": tree.unit_p, "cs": tree.unit_n}
    mean = {}
    for corner in CHECK_CORNERS:
        swept = next(result for key, result in tree.margins.items() if key[0] == corner and key[2])
        unit_error = load[corner].get("unit_error_pct", 0.0)
        mean[corner] = 100.0 * (swept["ibn1_at"] / tree.ibn - 1) + unit_error
    tree.matching_pick = free
    tree.spreads = {"built": fullscale.spreads(models, table, tree.matching, currents, mean, tree.gm_over_id),
                    "pick": fullscale.spreads(models, table, free, currents, mean, tree.gm_over_id)}
    for name, found in tree.spreads.items():
        copies = (tree.matching if name == "built" else free).counts.copies
        say(f"full scale with N = {copies} ({name}): " + ", ".join(
            f"{corner} sigma {value.sigma_pct:.2f}%, |mean| + 3 sigma {value.spread_pct:.2f}%"
            for corner, value in found.items()))
    worst = fullscale.worst_corner(tree.spreads["built"])
    spread = tree.spreads["built"][worst].spread_pct
    if spread > fullscale.LIMIT_PCT:
        tree.notes.append(f"{worst}: |mean| + 3 sigma of full scale is {spread:.2f}% with N = {tree.copies}, over "
                          f"the {fullscale.LIMIT_PCT}% of the full_scale_spread row; the pick N = "
                          f"{free.counts.copies} gives {tree.spreads['pick'][worst].spread_pct:.2f}%")


# SIZING FILE

def sizing_table(tree):
    table = {
        "sites": tree.sites,
        "iref": tree.design.iref,
        "unit_n": tree.unit_n,
        "unit_p": tree.unit_p,
        "supply_hand": round(tree.supply_hand(), 12),
        "ports": " ".join(tree.ports()),
        "copies": tree.copies,
        "split": dict(tree.counts, vcn_feed=FEED_UNITS, vcp_feed=FEED_UNITS),
        "device": {role: {"kind": dev.kind, "w": dev.w, "l": dev.l, "nf": dev.nf} for role, dev in tree.devices.items()},
        "margin": {},
    }
    for (corner, vdd, sweep, label), result in tree.margins.items():
        entry = {group: round(value, 6) for group, value in result["margin"].items()}
        for key in ("supply", "vcn", "vcp", "vgp", "viref"):
            entry[key] = round(result[key], 9 if key == "supply" else 6)
        for site in range(1, tree.sites + 1):
            entry[f"ibn{site}"] = float(f"{result[f'ibn{site}']:.6e}")
            entry[f"ibc{site}"] = float(f"{result[f'ibc{site}']:.6e}")
        if sweep:
            entry["supply_change_pct"] = {name: round(value, 5) for name, value in result["supply_change_pct"].items()}
        table["margin"][label] = entry
    if tree.spreads:
        table["spread"] = spread_table(tree)
    return table


def spread_table(tree):
    found = {}
    for name, spreads in tree.spreads.items():
        choice = tree.matching if name == "built" else tree.matching_pick
        entry = {"copies": choice.counts.copies, "diode": choice.counts.diode, "main": choice.counts.main,
                 "n": [choice.n.w, choice.n.l], "p": [choice.p.w, choice.p.l], "gate_area_um2": round(choice.area, 1),
                 "current_ua": round(choice.current * 1e6, 3)}
        for corner, value in spreads.items():
            entry[corner] = {"sigma_pct": round(value.sigma_pct, 4), "mean_pct": round(value.mean_pct, 4),
                             "spread_pct": round(value.spread_pct, 4),
                             "terms_pct": {stage: round(100 * term, 4) for stage, term in value.terms.items()},
                             "gm_over_id": {role: round(gm, 4) for role, gm in value.gm_over_id.items()}}
        found[name] = entry
    return found


def report_lines(tree):
    lines = ["", "## Bias tree", "",
             f"{tree.sites} site(s). IREF = {tree.design.iref * 1e6:g} uA in NMOS units of {tree.unit_n * 1e6:g} uA; "
             f"PMOS units of {tree.unit_p * 1e6:g} uA.", "",
             "| copy | NMOS units | current (uA) |", "| --- | --- | --- |"]
    lines += [f"| {name} | {units} | {current * 1e6:g} |" for name, units, current in tree.split()]
    lines += ["", "| device | kind | W (um) | L (um) |", "| --- | --- | --- | --- |"]
    lines += [f"| {role} | {dev.kind} | {dev.w:g} | {dev.l:g} |" for role, dev in tree.devices.items()]
    groups = ["n_bottom", "n_cascode", "n_feed", "p_bottom", "p_cascode", "p_feed"]
    lines += ["", "Least margin above the saturation edge in each group (mV), from ngspice with the remote bias as load:", "",
              "| corner, supply | " + " | ".join(groups) + " | IBN (uA) | IBC (uA) | supply (uA) |",
              "| --- " * (len(groups) + 4) + "|"]
    for key, result in tree.margins.items():
        cells = [f"{result['margin'][group] * 1e3:.0f}" for group in groups]
        lines.append(f"| {key[3]} | " + " | ".join(cells) + f" | {result['ibn1'] * 1e6:.4f} | "
                     f"{result['ibc1'] * 1e6:.4f} | {result['supply'] * 1e6:.3f} |")
    lines.append(f"\nHand sum of the branch currents: {tree.supply_hand() * 1e6:.3f} uA.")
    keys = list(tree.margins)
    lines += ["", "Every device, V_DS - vdsat / V_GS - V_TH with body effect (mV):", "",
              "| device | " + " | ".join(key[3] for key in keys) + " |", "| --- " * (len(keys) + 1) + "|"]
    for part in tree.parts():
        name = part.name.lower()
        cells = [f"{tree.margins[key]['devices'][f'sat_{name}'] * 1e3:.0f} / "
                 f"{tree.margins[key]['devices'][f'vov_{name}'] * 1e3:.0f}" for key in keys]
        lines.append(f"| {part.name} | " + " | ".join(cells) + " |")
    lines += spread_report(tree)
    if tree.notes:
        lines += ["", "Notes:", ""] + [f"- {note}" for note in tree.notes]
    return lines


def spread_report(tree):
    if not tree.spreads:
        return []
    lines = ["", "### Full-scale spread", "",
             "Sigma of full scale from the tree's mirror stages and the remote copies of M_cs against the units, "
             "with an ideal IREF, gm/I_D from the operating points above and the mean error of IBN and of one unit "
             "at the corner supply:", "",
             "| N | diode units | n (um) | p (um) | gate area (um2) | corner | NMOS split (%) | PMOS mirror (%) | "
             "remote copies (%) | sigma (%) | mean (%) | abs(mean) + 3 sigma (%) |",
             "| --- " * 12 + "|"]
    for name, spreads in tree.spreads.items():
        choice = tree.matching if name == "built" else tree.matching_pick
        for corner, value in spreads.items():
            terms = [f"{100 * value.terms[stage]:.2f}" for stage in ("nmos_split", "pmos_mirror", "remote_copies")]
            lines.append(f"| {choice.counts.copies} | {choice.counts.diode} | {choice.n.w:g}/{choice.n.l:g} | "
                         f"{choice.p.w:g}/{choice.p.l:g} | {choice.area:.0f} | {corner} | " + " | ".join(terms)
                         + f" | {value.sigma_pct:.2f} | {value.mean_pct:+.2f} | {value.spread_pct:.2f} |")
    return lines


# READING THE SIZING FILE

def read_tree(path):
    """The [tree] section of a sizing file as (sites, unit counts of the split, sizes by role), or None."""
    path = Path(path)
    table = read_sizing_file(path)
    section = table.get("tree")
    if section is None:
        return None
    if not isinstance(section, dict):
        raise InputError(f"{path}: [tree] is not a table")
    sites = section.get("sites")
    if isinstance(sites, bool) or not isinstance(sites, int) or not 1 <= sites <= 64:
        raise InputError(f"{path}: [tree] sites = {sites!r} is not a whole number from 1 to 64")
    split = section.get("split")
    if not isinstance(split, dict):
        raise InputError(f"{path}: [tree.split] is missing")
    counts = {}
    for key in SPLIT_KEYS:
        value = split.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= 32:
            raise InputError(f"{path}: [tree.split] {key} = {value!r} is not a whole number of units from 1 to 32")
        counts[key] = value
    devices = section.get("device")
    if not isinstance(devices, dict):
        raise InputError(f"{path}: no [tree.device.*] tables")
    sizes = {}
    for role, kind in ROLES.items():
        where = f"{path}: [tree.device.{role}]"
        entry = devices.get(role)
        w, l = read_size(entry, where, kind, "the tree")
        nf = entry.get("nf", 1)
        if nf != 1:
            raise InputError(f"{where}: nf = {nf!r}, but the tree is drawn with single-finger devices")
        sizes[role] = Device(kind, w, l, 1)
    return sites, counts, sizes


def read_size(entry, where, kind, owner):
    """W and L in um of one [*.device.ROLE] table, within the kit's minima and on the generator's grid."""
    if not isinstance(entry, dict):
        raise InputError(f"{where} is missing")
    if entry.get("kind") != kind:
        raise InputError(f"{where}: kind = {entry.get('kind')!r}, {owner} needs {kind!r}")
    values = []
    for key, low in (("w", W_MIN), ("l", L_MIN)):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"{where}: {key} = {value!r} is not a size in um")
        if value < low - 1e-9:
            raise InputError(f"{where}: {key} = {value} um is below the kit minimum of {low} um")
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise InputError(f"{where}: {key} = {value} um is off the 10 nm grid of the device generator")
        values.append(float(value))
    return tuple(values)


def load_from_sizing(path):
    """Design, unit devices and the remote bias's VBN and VBC from a sizing file that the sizer wrote."""
    path = Path(path)
    table = read_sizing_file(path)
    try:
        source = table["design"]
        design = design_input.parse({
            "name": source["name"], "bits": source["bits"], "lsb_current": source["lsb_current"],
            "architecture": source.get("architecture", "unary"),
            **({"unary_bits": table["array"]["unary_bits"]} if source.get("architecture") == "segmented" else {}),
            "iref": source["iref"], "sites": source["sites"], "remote_copies": source.get("remote_copies"),
            "supply": {"nominal": source["supply_nominal"], "min": source["supply_min"], "max": source["supply_max"]},
            "compliance": {"min": source["compliance_min"], "max": source["compliance_max"]}}, str(path))
        devices = {role: Device(entry["kind"], float(entry["w"]), float(entry["l"]), int(entry.get("nf", 1)),
                                int(entry.get("fingers", 1)))
                   for role, entry in table["device"].items() if role in ("cs", "cas", "bc")}
        load = {corner: {"vbn": table["margin"][corner]["vbn"], "vbc": table["margin"][corner]["vbc"]}
                for corner in CHECK_CORNERS}
    except (KeyError, TypeError) as error:
        raise InputError(f"{path}: the sizing lacks {error} for the tree") from None
    if set(devices) != {"cs", "cas", "bc"}:
        raise InputError(f"{path}: the sizing lacks the remote bias devices cs, cas and bc")
    return design, devices, load


def tree_from_sizing(path):
    """The sized tree and its remote bias from a sizing file, for decks outside the sizer."""
    design, devices, load = load_from_sizing(path)
    found = read_tree(path)
    if found is None:
        raise InputError(f"{path}: no [tree] section")
    _, counts, sizes = found
    copies = read_sizing_file(Path(path))["tree"].get("copies")
    if copies is None:
        raise InputError(f"{path}: [tree] copies is missing")
    if pmos_units(design, copies) != counts["ibn"]:
        raise InputError(f"{path}: [tree] copies = {copies} does not match {counts['ibn']} PMOS units of IBN")
    tree = Tree(design, sizes, load, devices, copies=copies, diode_units=counts["diode"])
    if counts != tree.counts:
        raise InputError(f"{path}: [tree.split] {counts} does not follow from its design and copies")
    return tree
