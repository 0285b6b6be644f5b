import math
from dataclasses import dataclass, field, replace

from huesteer import InputError
from huesteer.spice import Device

# SPREAD TARGETS, % of full scale
LIMIT_PCT = 5.0               # full_scale_spread row
AIM_PCT = 3.5                 # leaves room for the sigma of 30 samples and the prediction's own error
MEAN_ALLOWANCE_PCT = 0.5      # mean error allowed for before the tree is simulated

COPIES_MAX = 32               # remote M_cs copies on IBN
DIODE_UNITS = (1, 2, 3, 4)    # PMOS units of the PMOS diode
AREA_TOLERANCE = 0.10         # gate area given up for less current
WIDTH_STEP = 0.05
CORNERS = ("tt", "ss_cold", "ff_hot")


@dataclass(frozen=True)
class Counts:
    input: int       # NMOS units of the input diode
    main: int        # NMOS units of the main leg
    diode: int       # PMOS units of the PMOS diode
    ibn: int         # PMOS units of one IBN branch
    ibc: int         # PMOS units of one IBC branch
    copies: int      # remote M_cs copies on IBN
    units: int       # unit cells on one remote bias
    feeds: int = 0   # NMOS units of the cascode bias feeds, the same device as the split


@dataclass
class Spread:
    corner: str
    terms: dict                  # stage: relative sigma
    gm_over_id: dict             # n, p, cs: 1/V
    mean_pct: float = 0.0

    @property
    def sigma_pct(self):
        return 100.0 * math.sqrt(sum(value ** 2 for value in self.terms.values()))

    @property
    def spread_pct(self):
        return abs(self.mean_pct) + 3 * self.sigma_pct


@dataclass
class Choice:
    counts: Counts
    n: Device
    p: Device
    cs: Device = None
    spreads: dict = field(default_factory=dict)
    area: float = 0.0            # gate area of the mirror devices and the remote copies, um2
    current: float = 0.0         # IBN and main leg, A

    @property
    def worst(self):
        return worst_corner(self.spreads)


def worst_corner(spreads):
    """The corner of the widest spread; on a tie, the first given."""
    if not spreads:
        raise InputError("no corner to judge")
    return max(spreads.values(), key=lambda spread: spread.spread_pct).corner


def device_sigma(table, kind, gm_over_id, w, l):
    """Relative sigma of one device's drain current from the pair coefficients.

    The kit draws no beta mismatch, so a negative A_beta intercept is a fit artefact and counts as zero.
    """
    if kind not in table:
        raise InputError(f"no [mismatch.{kind}] table (run huesteer fit --mismatch)")
    if not (gm_over_id > 0 and w > 0 and l > 0):
        raise InputError(f"{kind} {w}/{l} at gm/I_D {gm_over_id}: not a device in saturation")
    beta = max(table[kind].a_beta, 0.0)
    pair = math.hypot(gm_over_id * table[kind].a_vt, beta)
    return pair / math.sqrt(2) / math.sqrt(w * l)


def terms(sigma_n, sigma_p, sigma_u, counts):
    """Relative sigma of full scale from each mirror stage between an ideal IREF and the array."""
    return {
        "nmos_split": sigma_n * math.sqrt(1 / counts.input + 1 / counts.main),
        "pmos_mirror": sigma_p * math.sqrt(1 / counts.diode + 1 / counts.ibn),
        "remote_copies": sigma_u * math.sqrt(1 / counts.copies + 1 / counts.units),
    }


def spread(models, table, corner, devices, currents, counts, gm_over_id=None, mean_pct=0.0):
    """Full-scale spread at one corner; gm_over_id overrides the table value of n, p or cs."""
    values = {}
    for role in ("n", "p", "cs"):
        device, current = devices[role], currents[role]
        given = (gm_over_id or {}).get(role)
        values[role] = given if given is not None else \
            models.gm_over_id(device.kind, corner, device.l, current * device.l / device.w)
    sigmas = {role: device_sigma(table, devices[role].kind, values[role], devices[role].w, devices[role].l)
              for role in values}
    return Spread(corner, terms(sigmas["n"], sigmas["p"], sigmas["cs"], counts), values, mean_pct)


def gate_area(devices, counts, cascodes):
    """Gate area of the tree's mirror devices and cascodes and of the remote copies of M_cs and M_cas, um2."""
    n, p = devices["n"], devices["p"]
    pmos = counts.diode + counts.ibn + counts.ibc
    area = (counts.input + counts.main + counts.feeds) * n.w * n.l + pmos * p.w * p.l
    area += (counts.input + counts.main) * cascodes["nc"].w * cascodes["nc"].l
    area += pmos * cascodes["pc"].w * cascodes["pc"].l
    area += counts.copies * (devices["cs"].w * devices["cs"].l + cascodes["cas"].w * cascodes["cas"].l)
    return area


def ladder(kind, width, step, length_for):
    """Devices of growing W, each with the L that keeps the tree's overdrive, up to the longest fitted L."""
    found = []
    while True:
        length = length_for(width)
        if length is None:
            break
        found.append(Device(kind, round(width, 2), length))
        width += step
    if not found:
        raise InputError(f"no {kind} of W >= {width:g} um keeps the tree's overdrive inside the fitted lengths")
    return found


def pick(models, table, base, currents, cascodes, lsb, units, lengths, mean_pct=None, aim=AIM_PCT,
         copies_max=COPIES_MAX, diodes=DIODE_UNITS):
    """Remote copies N, PMOS diode units and the mirror devices of least gate area whose spread meets aim.

    base holds the smallest n and p, the unit's cs and the input and IBC unit counts; lengths[role](W)
    gives the L at the tree's overdrive, or None past the fitted range. mean_pct is the mean full-scale
    error of each corner in % (default the allowance). Of the choices near the least area, the one of
    least current wins.
    """
    mean_pct = mean_pct or {corner: MEAN_ALLOWANCE_PCT for corner in CORNERS}
    rungs, sigma = tree_rungs(models, table, base, currents, lengths)
    unit = {}
    cs = base["cs"]
    for corner in CORNERS:
        gm = models.gm_over_id(cs.kind, corner, cs.l, currents["cs"] * cs.l / cs.w)
        unit[corner] = device_sigma(table, cs.kind, gm, cs.w, cs.l)

    # A PMOS unit carries IBC, so N steps by its unit currents
    per_unit = round(currents["p"] / lsb)
    options = []
    for diode in diodes:
        for copies in range(per_unit, copies_max + 1, per_unit):
            counts = Counts(input=base["input"], main=diode * round(currents["p"] / currents["n"]), diode=diode,
                            ibn=copies // per_unit, ibc=base["ibc"], copies=copies, units=units,
                            feeds=base.get("feeds", 0))

            def meets(n_index, p_index):
                for corner in CORNERS:
                    found = terms(sigma[("n", corner)][n_index], sigma[("p", corner)][p_index], unit[corner], counts)
                    if abs(mean_pct[corner]) + 300 * rss(found) > aim:
                        return False
                return True

            best = None
            for n_index, n in enumerate(rungs["n"]):
                if not meets(n_index, len(rungs["p"]) - 1):
                    continue
                low, high = 0, len(rungs["p"]) - 1
                while low < high:
                    middle = (low + high) // 2
                    if meets(n_index, middle):
                        high = middle
                    else:
                        low = middle + 1
                p = rungs["p"][low]
                devices = {"n": n, "p": p, "cs": cs}
                area = gate_area(devices, counts, cascodes)
                current = copies * lsb + counts.main * currents["n"]
                if best is None or area < best.area:
                    best = Choice(counts, n, p, cs, area=area, current=current)
            if best is not None:
                options.append(best)
    if not options:
        # The remote copies and the array's own units give a floor that no tree lowers
        floor = {corner: abs(mean_pct[corner]) + 300 * unit[corner] * math.sqrt(1 / copies_max + 1 / units)
                 for corner in CORNERS}
        worst = max(floor, key=floor.get)
        raise InputError(f"no N up to {copies_max} and no tree inside the fitted lengths keeps |mean| + 3 sigma of "
                         f"full scale within {aim}% at every corner (the {units} units and {copies_max} remote copies "
                         f"alone give {floor[worst]:.2f}% at {worst}, unit sigma {100 * unit[worst]:.2f}%)")
    best = cheapest(options)
    best.spreads = spreads(models, table, best, currents, mean_pct)
    return best


def tree_rungs(models, table, base, currents, lengths):
    """The ladders of NMOS and PMOS mirror units, and the sigma of every rung at every corner."""
    rungs = {role: ladder(base[role].kind, base[role].w, WIDTH_STEP, lengths[role]) for role in ("n", "p")}
    sigma = {}
    for role in ("n", "p"):
        for corner in CORNERS:
            sigma[(role, corner)] = [device_sigma(table, device.kind, models.gm_over_id(
                device.kind, corner, device.l, currents[role] * device.l / device.w), device.w, device.l)
                for device in rungs[role]]
    return rungs, sigma


def unit_budget(tree_sigma, copies, units, mean_pct=MEAN_ALLOWANCE_PCT, aim=AIM_PCT):
    """Largest unit sigma whose remote copies term, on top of the tree's, keeps |mean| + 3 sigma within aim.

    Zero when the tree and the mean alone take the whole aim."""
    sigma = (aim - abs(mean_pct)) / 300
    room = sigma ** 2 - tree_sigma ** 2
    if sigma <= 0 or room <= 0:
        return 0.0
    return math.sqrt(room / (1 / copies + 1 / units))


def unit_limit(models, table, base, currents, lsb, units, lengths, mean_pct=None, aim=AIM_PCT,
               copies_max=COPIES_MAX, diodes=DIODE_UNITS):
    """Largest unit sigma at each corner for which pick still finds N and a tree, with the same arguments.

    Every term of the spread falls as N, the diode units and the mirror units grow, so the limit is set by
    the most copies, the most diode units and the rung of least sigma.
    """
    mean_pct = mean_pct or {corner: MEAN_ALLOWANCE_PCT for corner in CORNERS}
    _, sigma = tree_rungs(models, table, base, currents, lengths)
    per_unit = round(currents["p"] / lsb)
    copies = copies_max // per_unit * per_unit
    if copies < per_unit:
        raise InputError(f"no N up to {copies_max}: IBN is drawn in PMOS units of {per_unit} unit currents")
    diode = max(diodes)
    counts = Counts(input=base["input"], main=diode * round(currents["p"] / currents["n"]), diode=diode,
                    ibn=copies // per_unit, ibc=base["ibc"], copies=copies, units=units, feeds=base.get("feeds", 0))
    tree = {corner: rss(terms(min(sigma[("n", corner)]), min(sigma[("p", corner)]), 0.0, counts)) for corner in CORNERS}
    limits = {corner: unit_budget(tree[corner], copies, units, mean_pct[corner], aim) for corner in CORNERS}
    if min(limits.values()) <= 0:
        floor = {corner: abs(mean_pct[corner]) + 300 * tree[corner] for corner in CORNERS}
        worst = max(floor, key=floor.get)
        raise InputError(f"the bias tree alone, at its largest inside the fitted lengths, gives {floor[worst]:.2f}% "
                         f"of |mean| + 3 sigma of full scale at {worst}, past the {aim}% aim, so no M_cs meets it")
    return limits


def cheapest(options):
    """The option of least current among those within AREA_TOLERANCE of the least gate area, then of least area."""
    least = min(option.area for option in options)
    near = [option for option in options if option.area <= (1 + AREA_TOLERANCE) * least]
    return min(near, key=lambda option: (option.current, option.area, option.counts.copies))


def spreads(models, table, choice, currents, mean_pct=None, gm_over_id=None):
    """Spread of a choice at every corner; gm_over_id[corner] overrides the table values there."""
    devices = {"n": choice.n, "p": choice.p, "cs": choice.cs}
    mean_pct = mean_pct or {corner: 0.0 for corner in CORNERS}
    return {corner: spread(models, table, corner, devices, currents, choice.counts,
                           (gm_over_id or {}).get(corner), mean_pct[corner]) for corner in CORNERS}


def with_copies(models, table, choice, copies, ibn_units, currents, cascodes):
    """The same tree with another number of remote copies."""
    counts = replace(choice.counts, copies=copies, ibn=ibn_units)
    changed = Choice(counts, choice.n, choice.p, cs=choice.cs)
    devices = {"n": choice.n, "p": choice.p, "cs": choice.cs}
    changed.area = gate_area(devices, counts, cascodes)
    changed.current = copies * currents["cs"] + counts.main * currents["n"]
    mean = {corner: value.mean_pct for corner, value in choice.spreads.items()} or None
    changed.spreads = spreads(models, table, changed, currents, mean)
    return changed


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values.values()))
