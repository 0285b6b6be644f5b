import functools
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy
import tomli_w

from huesteer import InputError, design as design_input, grouping as grouping_input
from huesteer import mismatch, predict
from huesteer import tree as tree_sizing
from huesteer.models import Models, vth_body
from huesteer.spice import (NFET, PFET, ROOT, Device, corners as spec_corners, finger_name, header, require, run_many,
                            spec_max)

# DESIGN RULES
W_MIN = 0.42                 # kit minimum W, um
L_MIN = 0.5                  # kit minimum L, um
L_MAX = 20.0                 # longest binned nfet_g5v0d10v5
W_CS_MIN = 2 * W_MIN         # two fingers of the kit minimum
FINGER_W_MAX = 2.0           # M_cs finger, um
L_CAS_MIN = 1.0
VOV_CS_RANGE = (0.20, 0.35)
CS_MARGIN = (0.150, 0.200)   # V_DS,cs above its saturation edge
CAS_MARGIN_MIN = 0.050       # cascode above its edge at the lowest output
SWITCH_DROP_MAX = 0.010      # I R_on at the lowest output
SWITCH_DROP_TARGET = 0.005
W_SWITCH_MAX = 5.0
FS_TARGET_PCT = 0.25         # full scale over the compliance range
FS_ROW = "fs_compliance"     # the specification's row for the same change
UNIT_ERROR_MAX_PCT = 2.0     # unit current against lsb_current
FULL_SCALE_ROW = "full_scale_spread"
GRID = 0.01                  # drawn sizes snap to this, um

# BIAS CURRENTS
# The remote bias holds COPIES full unit stacks, half of them in each point-symmetric half, so IBN
# carries one unit current per copy until the tree's matching picks the count. The cascode bias diode
# has two halves of one unit current each.
COPIES = 2
IBN_UNITS = COPIES
IBC_UNITS = design_input.IBC_UNITS

CHECK_CORNERS = ("tt", "ss_cold", "ff_hot")


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 2)


def snap(value):
    return round(round(value / GRID) * GRID, 2)


@dataclass
class Plan:
    design: design_input.Design
    devices: dict
    vov_cs: float
    estimate: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    prediction: dict = field(default_factory=dict)
    tree: object = None
    copies: int = COPIES
    matching: tuple = None       # (choice built, free pick) of the tree's matching

    @property
    def unit(self):
        return self.design.lsb_current

    @property
    def ibn(self):
        return self.copies * self.unit

    @property
    def ibc(self):
        return IBC_UNITS * self.unit


def say(text):
    print(f"size: {text}", flush=True)


# EQUATIONS

def length_for_vov(models, corner, width, current, vov):
    """L of an nfet of width W that carries the current at overdrive vov."""
    return tree_sizing.length_for_vov(models, "nfet", corner, width, current, vov)


def stack_need(models, corner, cs, cas, current):
    """Output voltage that the stack needs at one corner: M_cs edge plus its upper margin, cascode edge plus margin, switch drop."""
    edge_cs = models.vdsat("nfet", corner, cs.l, current * cs.l / cs.w)
    edge_cas = models.vdsat("nfet", corner, cas.l, current * cas.l / cas.w)
    return edge_cs + CS_MARGIN[1] + edge_cas + CAS_MARGIN_MIN + SWITCH_DROP_MAX


def fs_change_estimate(models, corner, cs, cas, design):
    """Full-scale change over the compliance range from g_ds/I_D of M_cs and M_cas."""
    current = design.lsb_current
    edge_cs = models.vdsat("nfet", corner, cs.l, current * cs.l / cs.w)
    vds_cs = edge_cs + sum(CS_MARGIN) / 2
    gds_cs = models.gds_over_id("nfet", corner, cs.l, vds_cs)
    gm_cas = models.gm_over_id("nfet", corner, cas.l, current * cas.l / cas.w)

    # The switch saturates near the top, so the tail stops about a V_GS below VDD.
    vgs_switch = vth_body(models, "nfet", corner, L_MIN, 1.5) + 0.1
    top = min(design.compliance_max, design.supply_min - vgs_switch) - vds_cs
    bottom = design.compliance_min - SWITCH_DROP_MAX - vds_cs
    fitted = models.table("nfet", corner)["vds"]
    bottom, top = max(bottom, min(fitted)), min(top, max(fitted))
    if top <= bottom:
        return 0.0
    points = numpy.linspace(bottom, top, 41)
    slope = [models.gds_over_id("nfet", corner, cas.l, v) for v in points]
    swing = numpy.trapezoid(slope, points) / gm_cas
    return 100.0 * gds_cs * swing


def switch_width(models, design, corner):
    """W of the on switch for I R_on at the target drop, gate at the lowest supply and drain at the lowest output."""
    vsb = design.compliance_min
    overdrive = design.supply_min - vsb - vth_body(models, "nfet", corner, L_MIN, vsb)
    if overdrive <= 0.05:
        return None, overdrive
    r_on = SWITCH_DROP_TARGET / design.lsb_current
    width = L_MIN / (models.mu_cox("nfet", corner, L_MIN) * overdrive * r_on)
    return width, overdrive


def supply_floor(models, design):
    """Lowest supply.min for which the widest allowed switch meets the drop target at every corner."""
    r_on = SWITCH_DROP_TARGET / design.lsb_current
    floor = 0.0
    for corner in CHECK_CORNERS:
        vsb = design.compliance_min
        overdrive = L_MIN / (models.mu_cox("nfet", corner, L_MIN) * W_SWITCH_MAX * r_on)
        floor = max(floor, vsb + vth_body(models, "nfet", corner, L_MIN, vsb) + max(overdrive, 0.05))
    return floor


@functools.cache
def grouping_target(architecture, bits, unary_bits):
    """Largest unit sigma whose mean + 3 sigma of the largest |DNL| and |INL| meets the design targets through
    the grouping, and the row that binds."""
    targets = predict.design_targets()
    found = grouping_input.build(architecture, bits, unary_bits)
    return predict.target_sigma(found, targets["inl"], targets["dnl"])


def unit_target(design):
    """The grouping's target, or the design input's target_sigma where that is tighter."""
    sigma, binding = grouping_target(design.architecture, design.bits, design.unary_bits)
    if design.target_sigma is not None and design.target_sigma < sigma:
        return design.target_sigma, "target_sigma"
    return sigma, binding


def tighter(*targets):
    """The least of several (sigma, binding) targets; on a tie, the first given."""
    return min(targets, key=lambda target: target[0])


def unit_targets(design, limits):
    """Unit target at each corner as (sigma, binding), from the full-scale limits of the tree's matching pick.

    It is the linearity target, unless the pick needs a smaller unit sigma there to hold the full-scale
    spread within its aim. With few units the units' own mismatch sets most of that spread.
    """
    linearity = unit_target(design)
    return {corner: tighter(linearity, (limits[corner], FULL_SCALE_ROW)) if corner in limits else linearity
            for corner in CHECK_CORNERS}


def full_scale_limits(models, design):
    """The full-scale limits of the unit sigma, or none where the tree can't be set up at all.

    The matching pick refuses such a design with the same bound, but only after the unit stack's own
    bounds, so that a unit stack that can't be built is named first.
    """
    try:
        return tree_sizing.full_scale_limits(design, models)
    except InputError:
        return {}


def unit_sigmas(models, design, cs):
    return {corner: mismatch.unit_sigma(models, corner, cs.w, cs.l, design.lsb_current) for corner in CHECK_CORNERS}


def binding_corner(sigmas, targets):
    """The corner whose unit sigma is furthest over, or least under, its target; on a tie, the first."""
    return max(sigmas, key=lambda corner: sigmas[corner] / targets[corner][0])


def matched(models, design, cs, targets):
    """M_cs grown until its unit sigma meets the target of every corner, W and L scaled together to keep
    its V_OV, and its unit sigma at the worst corner."""
    for _ in range(len(CHECK_CORNERS)):
        sigmas = unit_sigmas(models, design, cs)
        corner = binding_corner(sigmas, targets)
        target, binding = targets[corner]
        if sigmas[corner] <= target:
            break
        try:
            width, length, _ = mismatch.grow(models, corner, cs.w, cs.l, design.lsb_current, target, GRID, L_MAX)
        except InputError as error:
            raise InputError(f"the {binding} target of {100 * target:.2f}% unit sigma at {corner} can't be met: "
                             f"{error}") from None
        cs = Device("nfet", width, length)
    sigmas = unit_sigmas(models, design, cs)
    corner = binding_corner(sigmas, targets)
    target, binding = targets[corner]
    if sigmas[corner] > target * (1 + 1e-9):
        raise InputError(f"M_cs {cs.w}/{cs.l} um gives a unit sigma of {sigmas[corner]:.4f} at {corner}, over the "
                         f"{binding} target of {target:.4f}")
    return cs, max(sigmas.values())


def split_fingers(cs):
    """M_cs as an even number of equal fingers, each at least the kit minimum, with at least the area of cs.

    A unit halved in W is then exactly half of its fingers, which a single narrow device is not."""
    count = 2 * max(1, math.ceil(round(cs.w / (2 * FINGER_W_MAX), 6)))
    width = max(W_MIN, snap_up(cs.w / count))
    return Device("nfet", width, cs.l, fingers=count)


def compliance_floor(models, design, vov_cs=VOV_CS_RANGE[0], l_cas=L_CAS_MIN, targets=None):
    """Lowest compliance.min the stack can serve with the smallest allowed overdrive and cascode."""
    current = design.lsb_current
    length = length_for_vov(models, "tt", W_CS_MIN, current, vov_cs)
    if length is None:
        raise InputError(f"lsb_current = {design.lsb_current:g} A: no fitted L gives V_OV = {vov_cs} V at W = {W_CS_MIN} um")
    targets = targets or unit_targets(design, full_scale_limits(models, design))
    cs, _ = matched(models, design, Device("nfet", W_CS_MIN, snap_up(length)), targets)
    cas = Device("nfet", W_CS_MIN, l_cas)
    return max(stack_need(models, corner, cs, cas, current) for corner in CHECK_CORNERS)


def size_equations(design, models):
    current = design.lsb_current

    # SWITCH
    widths = {}
    for corner in CHECK_CORNERS:
        width, overdrive = switch_width(models, design, corner)
        if width is None or width > W_SWITCH_MAX:
            floor = supply_floor(models, design)
            raise InputError(f"supply.min = {design.supply_min} V can't turn the on switch on at compliance.min = "
                             f"{design.compliance_min} V at {corner} (I R_on <= {SWITCH_DROP_TARGET * 1e3:g} mV needs "
                             f"supply.min >= {floor:.3f} V with W <= {W_SWITCH_MAX} um)")
        widths[corner] = width
    switch = Device("nfet", max(W_MIN, snap_up(max(widths.values()))), L_MIN)

    # CURRENT SOURCE AND CASCODE
    limits = full_scale_limits(models, design)
    targets = unit_targets(design, limits)
    floor = compliance_floor(models, design, targets=targets)
    if design.compliance_min < floor:
        raise InputError(f"compliance.min = {design.compliance_min} V is below what the stack needs ({floor:.3f} V: "
                         f"M_cs edge + {CS_MARGIN[1] * 1e3:g} mV, cascode edge + {CAS_MARGIN_MIN * 1e3:g} mV, "
                         f"switch {SWITCH_DROP_MAX * 1e3:g} mV, worst corner)")
    lengths = [l for l in models.lengths("nfet") if l >= L_CAS_MIN] or [L_CAS_MIN]
    candidates_cas = sorted(set([L_CAS_MIN, 1.5, 2.0, 3.0, 4.0] + lengths))
    best = None
    for l_cas in candidates_cas:
        for step in range(int(round((VOV_CS_RANGE[1] - VOV_CS_RANGE[0]) / 0.01)) + 1):
            vov = round(VOV_CS_RANGE[1] - 0.01 * step, 3)
            length = length_for_vov(models, "tt", W_CS_MIN, current, vov)
            if length is None or snap_up(length) > L_MAX:
                continue
            # A unit grown for matching needs a little more headroom, so it is grown before the stack is judged
            try:
                cs, _ = matched(models, design, Device("nfet", W_CS_MIN, snap_up(length)), targets)
            except InputError:
                continue
            cas = Device("nfet", W_CS_MIN, l_cas)

            # A long cascode at a large unit current runs past the fitted current density, so it is no option
            try:
                need = max(stack_need(models, corner, cs, cas, current) for corner in CHECK_CORNERS)
                if need > design.compliance_min:
                    continue
                change = {corner: fs_change_estimate(models, corner, cs, cas, design) for corner in CHECK_CORNERS}
            except InputError:
                continue
            if max(change.values()) <= FS_TARGET_PCT:
                best = (vov, cs, cas, need, change)
                break
            if best is None or max(change.values()) < max(best[4].values()):
                best = (vov, cs, cas, need, change)
        if best and max(best[4].values()) <= FS_TARGET_PCT:
            break
    if best is None:
        raise InputError(f"compliance.min = {design.compliance_min} V: no V_OV in {VOV_CS_RANGE} V leaves the stack room")
    vov, cs, cas, need, change = best

    # MATCHING
    cs, unit_sigma = matched(models, design, cs, targets)

    # CASCODE BIAS DIODE REACH
    densest = max(models.table("nfet", "tt")["density"]) * W_MIN / (design.lsb_current * IBC_UNITS / 2)
    longest = min(L_MAX, max(models.lengths("nfet")), densest)
    reach = diode_margin(models, "tt", design, cs, cas, longest)
    if reach < CS_MARGIN[0]:
        raise InputError(f"lsb_current = {design.lsb_current:g} A is below what the VBC diode can bias: at W = "
                         f"{W_MIN} um and L up to {longest:g} um, the end of the fitted tables, it holds M_cs "
                         f"{reach * 1e3:.0f} mV above its edge at tt, under the {CS_MARGIN[0] * 1e3:g} mV of its window")

    # INVERTER AND CASCODE BIAS DIODE
    devices = {
        "cs": split_fingers(cs),
        "cas": cas,
        "sw": switch,
        "invn": Device("nfet", W_MIN, L_MIN),
        "invp": Device("pfet", 2 * W_MIN, L_MIN),
        "bc": Device("nfet", W_MIN, bias_diode_guess(models, design, cs, cas)),
    }
    limit = spec_max(FS_ROW)
    worst = max(change, key=change.get)
    if change[worst] > limit:
        raise InputError(f"equations give {change[worst]:.3f}% full-scale change over compliance "
                         f"{design.compliance_min} V to {design.compliance_max} V at {worst}, over the {limit:g}% of "
                         f"the {FS_ROW} row, with the longest cascode tried")

    plan = Plan(design, devices, vov)
    plan.estimate = {"stack_need_v": need, "fs_change_pct": change}
    plan.prediction = prediction(models, design, devices["cs"], limits)
    if plan.prediction["binding"] == FULL_SCALE_ROW:
        linearity, binding = unit_target(design)
        plan.notes.append(f"the full-scale spread sets the unit target, {100 * plan.prediction['target_sigma']:.2f}% "
                          f"at {plan.prediction['target_corner']} under the {binding.upper()} target of "
                          f"{100 * linearity:.2f}%, so that the tree's matching pick can hold |mean| + 3 sigma of "
                          "full scale within its aim")
    if max(change.values()) > FS_TARGET_PCT:
        plan.notes.append(f"equations give {max(change.values()):.3f}% full-scale change, above the "
                          f"{FS_TARGET_PCT}% target, with the longest cascode tried")
    return plan


def prediction(models, design, cs, limits):
    """The [prediction] table: DNL and INL through the grouping at the worst corner's unit sigma, and at each
    corner, with the unit target of the corner nearest its own and the full-scale limit there."""
    grouping = design.grouping
    area = Device("nfet", cs.w * cs.fingers, cs.l)
    sigmas = unit_sigmas(models, design, area)
    worst = max(sigmas, key=sigmas.get)
    targets = unit_targets(design, limits)
    corner = binding_corner(sigmas, targets)
    target, binding = targets[corner]
    table = predict.summary(grouping, sigmas[worst], worst)
    table.update(target_sigma=target, binding=binding, target_corner=corner, architecture=grouping.architecture)
    if corner in limits:
        table["full_scale_sigma"] = limits[corner]
    table["corners"] = {}
    for corner, sigma in sigmas.items():
        found = predict.simulate(grouping, sigma)
        table["corners"][corner] = {"unit_sigma": sigma, "dnl_lsb": found.dnl_3sigma, "inl_lsb": found.inl_3sigma}
    return table


def target_text(design, match):
    """The unit target, the row that binds and the target it is under."""
    corner = match["target_corner"]
    if match["binding"] == FULL_SCALE_ROW:
        linearity, binding = unit_target(design)
        return (f"{100 * match['target_sigma']:.2f}% at {corner}, {FULL_SCALE_ROW.upper()} binds, under the "
                f"{binding.upper()} target of {100 * linearity:.2f}%")
    if "full_scale_sigma" not in match:
        return f"{100 * match['target_sigma']:.2f}%, {match['binding'].upper()} binds"
    return (f"{100 * match['target_sigma']:.2f}%, {match['binding'].upper()} binds, under the "
            f"{100 * match['full_scale_sigma']:.2f}% at {corner} that the full-scale spread allows")


def diode_margin(models, corner, design, cs, cas, length):
    """V_DS,cs - V_DS,sat,cs that a VBC diode half of length L at W_MIN sets, from the fitted tables."""
    current = design.lsb_current * IBC_UNITS / 2
    vbc = models.vth("nfet", corner, length) + models.vov("nfet", corner, length, current * length / W_MIN)
    vov_cas = models.vov("nfet", corner, cas.l, design.lsb_current * cas.l / cas.w)
    edge_cs = models.vdsat("nfet", corner, cs.l, design.lsb_current * cs.l / cs.w)

    # V_DS,cs sets the cascode's body effect, so the source voltage is found by fixed-point steps
    vds = vbc - models.vth("nfet", corner, cas.l) - vov_cas
    for _ in range(30):
        vds = vbc - vth_body(models, "nfet", corner, cas.l, max(vds, 0.0)) - vov_cas
    return vds - edge_cs


def bias_diode_guess(models, design, cs, cas):
    """L of the VBC diode half: V_GS = V_TH,cas(V_SB = V_DS,cs) + V_OV,cas + V_DS,cs at the mid margin (tt)."""
    current = design.lsb_current * IBC_UNITS / 2
    density = design.lsb_current * cs.l / cs.w
    vds_cs = models.vdsat("nfet", "tt", cs.l, density) + sum(CS_MARGIN) / 2
    vth_cas = vth_body(models, "nfet", "tt", cas.l, vds_cs)
    vov_cas = models.vov("nfet", "tt", cas.l, design.lsb_current * cas.l / cas.w)
    vgs = vth_cas + vov_cas + vds_cs
    lengths = models.lengths("nfet")
    best = None
    for l in numpy.geomspace(max(L_MIN, min(lengths)), min(L_MAX, max(lengths)), 60):
        try:
            overdrive = models.vov("nfet", "tt", l, current * l / W_MIN)
        except InputError:
            continue
        error = abs(models.vth("nfet", "tt", l) + overdrive - vgs)
        if best is None or error < best[0]:
            best = (error, l)
    if best is None:
        return L_MAX / 2
    return snap(best[1])


# NGSPICE

def unit_lines(plan, suffix, ibn, ibc, out, vdd, inverter):
    d = plan.devices
    lines = d["cs"].instances(f"XMCS{suffix}", f"ncs{suffix}", ibn, "0", "0") + [
        d["cas"].instance(f"XMCAS{suffix}", f"tail{suffix}", ibc, f"ncs{suffix}", "0"),
        d["sw"].instance(f"XMSW{suffix}", out, vdd, f"tail{suffix}", "0"),
    ]
    if inverter:
        lines += [d["sw"].instance(f"XMSWB{suffix}", f"outb{suffix}", f"tb{suffix}", f"tail{suffix}", "0"),
                  d["invn"].instance(f"XMINN{suffix}", f"tb{suffix}", vdd, "0", "0"),
                  d["invp"].instance(f"XMINP{suffix}", f"tb{suffix}", vdd, vdd, vdd),
                  f"Voutb{suffix} outb{suffix} 0 1.65"]
    else:
        lines.append(d["sw"].instance(f"XMSWB{suffix}", f"outb{suffix}", "0", f"tail{suffix}", "0"))
        lines.append(f"Voutb{suffix} outb{suffix} 0 1.65")
    return lines


def remote_lines(plan, suffix, bc):
    d = plan.devices
    ibn, ibc = f"ibn{suffix}", f"ibc{suffix}"
    lines = [f"Iibn{suffix} vdd {ibn} {plan.ibn:g}", f"Iibc{suffix} vdd {ibc} {plan.ibc:g}"]
    for copy in range(1, plan.copies + 1):
        lines += d["cs"].instances(f"XMCS{copy}{suffix}", f"n{copy}{suffix}", ibn, "0", "0")
        lines.append(d["cas"].instance(f"XMCAS{copy}{suffix}", ibn, ibc, f"n{copy}{suffix}", "0"))
    lines += [bc.instance(f"XMBC{half}{suffix}", ibc, ibc, "0", "0") for half in range(1, IBC_UNITS + 1)]
    return lines, ibn, ibc


def probe(instance, quantity):
    return f"@m.{instance.lower()}.m{NFET}[{quantity}]"


def first(plan, instance):
    """Name of the first finger of an M_cs instance."""
    return finger_name(instance, 1) if plan.devices["cs"].fingers > 1 else instance


def stack_deck(plan, corner, diodes, inverter):
    """Remote stack and one unit for each candidate diode, at the lowest supply and output, then the output sweep."""
    design = plan.design
    body = [f"* remote stack and unit at {corner.name}", header(corner, vdd=design.supply_min),
            "Vdd vdd 0 {vdd}", f"Vout out 0 {design.compliance_min}"]
    control = ["op"]
    for index, diode in enumerate(diodes):
        suffix = f"_{index}"
        lines, ibn, ibc = remote_lines(plan, suffix, diode)
        body += lines
        body += [f"Vsense{suffix} out out{suffix} 0"]
        body += unit_lines(plan, suffix, ibn, ibc, f"out{suffix}", "vdd", inverter)
        cs, cas, sw = f"XMCS{suffix}", f"XMCAS{suffix}", f"XMSW{suffix}"
        control += [
            f"let cs_margin{suffix} = v(ncs{suffix}) - {probe(first(plan, cs), 'vdsat')}",
            f"let cas_margin{suffix} = v(tail{suffix}) - v(ncs{suffix}) - {probe(cas, 'vdsat')}",
            f"let switch_drop{suffix} = v(out{suffix}) - v(tail{suffix})",
            f"let remote_cs_margin{suffix} = v(n1{suffix}) - {probe(first(plan, 'XMCS1' + suffix), 'vdsat')}",
            f"let remote_cas_margin{suffix} = v(ibn{suffix}) - v(n1{suffix}) - {probe('XMCAS1' + suffix, 'vdsat')}",
            f"let vbn{suffix} = v(ibn{suffix})",
            f"let vbc{suffix} = v(ibc{suffix})",
            f"print cs_margin{suffix} cas_margin{suffix} switch_drop{suffix} remote_cs_margin{suffix} "
            f"remote_cas_margin{suffix} vbn{suffix} vbc{suffix}",
        ]
    control.append(f"dc Vout {design.compliance_min} {design.compliance_max} 0.01")
    for index in range(len(diodes)):
        suffix = f"_{index}"
        control += [f"meas dc imax{suffix} max i(Vsense{suffix})", f"meas dc imin{suffix} min i(Vsense{suffix})",
                    f"meas dc imid{suffix} find i(Vsense{suffix}) at=1.65"]
    return "\n".join(body) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def read_stack(values, count, source):
    results = []
    for index in range(count):
        suffix = f"_{index}"
        names = [f"cs_margin{suffix}", f"cas_margin{suffix}", f"switch_drop{suffix}", f"remote_cs_margin{suffix}",
                 f"remote_cas_margin{suffix}", f"vbn{suffix}", f"vbc{suffix}", f"imax{suffix}", f"imin{suffix}",
                 f"imid{suffix}"]
        cs, cas, drop, rcs, rcas, vbn, vbc, imax, imin, imid = require(values, names, source)
        if imid <= 0:
            raise InputError(f"{source}: unit current at 1.65 V is {imid:g} A, so the stack is off")
        results.append({"cs_margin": cs, "cas_margin": cas, "switch_drop": drop, "remote_cs_margin": rcs,
                        "remote_cas_margin": rcas, "vbn": vbn, "vbc": vbc, "unit_current": imid,
                        "fs_change_pct": 100.0 * (imax - imin) / imid})
    return results


def simulate(plan, diodes, inverter, workdir, label):
    table = spec_corners()
    jobs = [(stack_deck(plan, table[name], diodes, inverter), Path(workdir) / f"{label}_{name}", label)
            for name in CHECK_CORNERS]
    outputs = run_many(jobs)
    return {name: read_stack(values, len(diodes), f"{label} at {name}")
            for name, values in zip(CHECK_CORNERS, outputs)}


def badness(results):
    low, high = CS_MARGIN
    worst = 0.0
    for result in results:
        worst = max(worst, low - result["cs_margin"], result["cs_margin"] - high)
    return worst


def scan_bias_diode(plan, workdir):
    """Pick the diode L that keeps M_cs inside its margin window at every corner, from one deck per corner."""
    guess = plan.devices["bc"].l
    lengths = sorted({snap(l) for l in numpy.geomspace(max(L_MIN, guess / 2.5), min(L_MAX, guess * 2.5), 24)})
    diodes = [Device("nfet", W_MIN, l) for l in lengths]
    say(f"scanning {len(diodes)} VBC diode lengths from {lengths[0]} to {lengths[-1]} um at {', '.join(CHECK_CORNERS)}")
    # Scan with the fewest remote copies, because every copy is the same stack on one unit current, so the
    # margins don't depend on their number, while a deck of 24 diodes with 26 copies each ran near ngspice's limit.
    results = simulate(replace(plan, copies=COPIES), diodes, False, workdir, "scan")
    scored = []
    for index, diode in enumerate(diodes):
        per_corner = [results[name][index] for name in CHECK_CORNERS]
        worst_cas = min(r["cas_margin"] for r in per_corner)
        worst_fs = max(r["fs_change_pct"] for r in per_corner)
        scored.append((badness(per_corner), worst_cas < CAS_MARGIN_MIN, worst_fs, diode))
    scored.sort(key=lambda item: (item[1], item[0], item[2]))
    plan.devices["bc"] = scored[0][3]
    return scored[0]


def confirm(plan, workdir):
    """Operating point of the remote stack and one whole unit at the written sizes, at every corner."""
    results = simulate(plan, [plan.devices["bc"]], True, workdir, "confirm")
    plan.margins = {name: results[name][0] for name in CHECK_CORNERS}
    return judge(plan)


def judge(plan):
    """Failures of the confirmed margins; what only misses an aim becomes a note."""
    failures = []
    limit = spec_max(FS_ROW)
    for name, margin in plan.margins.items():
        if margin["fs_change_pct"] > limit:
            failures.append(f"{name}: one unit moves {margin['fs_change_pct']:.3f}% over the compliance range, over "
                            f"the {limit:g}% of the {FS_ROW} row")
        if margin["cs_margin"] < CS_MARGIN[0]:
            failures.append(f"{name}: M_cs is {margin['cs_margin'] * 1e3:.0f} mV above its edge, under {CS_MARGIN[0] * 1e3:g} mV")
        if margin["cas_margin"] < 0:
            failures.append(f"{name}: the cascode is {-margin['cas_margin'] * 1e3:.0f} mV into triode at the lowest output")
        if margin["switch_drop"] > SWITCH_DROP_MAX:
            failures.append(f"{name}: switch drop {margin['switch_drop'] * 1e3:.1f} mV is over {SWITCH_DROP_MAX * 1e3:g} mV")
        if margin["remote_cas_margin"] < 0 or margin["remote_cs_margin"] < 0:
            failures.append(f"{name}: a remote stack device is out of saturation")
        error = 100.0 * (margin["unit_current"] / plan.unit - 1)
        margin["unit_error_pct"] = error
        if abs(error) > UNIT_ERROR_MAX_PCT:
            failures.append(f"{name}: unit current {margin['unit_current'] * 1e6:.4f} uA is {error:+.2f}% from lsb_current")
        if margin["cs_margin"] > CS_MARGIN[1]:
            plan.notes.append(f"{name}: M_cs is {margin['cs_margin'] * 1e3:.0f} mV above its edge, over the "
                              f"{CS_MARGIN[1] * 1e3:g} mV aim")
        if FS_TARGET_PCT < margin["fs_change_pct"] <= limit:
            plan.notes.append(f"{name}: one unit moves {margin['fs_change_pct']:.3f}% over the compliance range, "
                              f"over the {FS_TARGET_PCT}% target")
    return failures


# OUTPUT

def device_entry(device):
    entry = {"kind": device.kind, "w": device.w, "l": device.l, "nf": device.nf}
    if device.fingers > 1:
        entry["fingers"] = device.fingers
    return entry


def sizing_table(plan, design_path):
    d = plan.design
    table = {
        "design": {"name": d.name, "source": str(design_path), "architecture": d.architecture, "bits": d.bits,
                   "units": d.units,
                   "lsb_current": d.lsb_current, "ibn": plan.ibn, "ibc": plan.ibc, "remote_copies": plan.copies,
                   "iref": d.iref, "sites": d.sites,
                   "supply_min": d.supply_min, "supply_nominal": d.supply_nominal, "supply_max": d.supply_max,
                   "compliance_min": d.compliance_min, "compliance_max": d.compliance_max},
        "device": {name: device_entry(dev) for name, dev in plan.devices.items()},
        "remote": {"copies": plan.copies},
        "choice": {"vov_cs": plan.vov_cs, "stack_need_v": round(plan.estimate["stack_need_v"], 4),
                   "fs_change_estimate_pct": {k: round(v, 4) for k, v in plan.estimate["fs_change_pct"].items()}},
        "margin": {name: {key: round(value, 6) for key, value in margin.items()} for name, margin in plan.margins.items()},
        "array": grouping_input.table(d.grouping),
    }
    if plan.tree is not None:
        table["tree"] = tree_sizing.sizing_table(plan.tree)
    if plan.prediction:
        table["prediction"] = {key: round(value, 6) if isinstance(value, float) else value
                               for key, value in plan.prediction.items()}
    if plan.notes:
        table["notes"] = plan.notes
    return table


def report(plan):
    lines = [f"# Sizing of {plan.design.name}", "",
             f"V_OV of M_cs is {plan.vov_cs:.2f} V (tt). The remote bias holds {plan.copies} unit stacks, "
             f"IBN = {plan.ibn * 1e6:g} uA, IBC = {plan.ibc * 1e6:g} uA.", "",
             "| device | kind | fingers | W of a finger (um) | L (um) |", "| --- | --- | --- | --- | --- |"]
    for name, dev in plan.devices.items():
        lines.append(f"| {name} | {dev.kind} | {dev.fingers} | {dev.w:g} | {dev.l:g} |")
    lines += ["", f"Operating point at supply.min = {plan.design.supply_min} V and IOUT = {plan.design.compliance_min} V, "
              "remote stack and one unit, from ngspice:", "",
              "| corner | M_cs margin (mV) | cascode margin (mV) | switch drop (mV) | unit current (uA) | unit error (%) | full-scale change (%) |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for name, m in plan.margins.items():
        lines.append(f"| {name} | {m['cs_margin'] * 1e3:.1f} | {m['cas_margin'] * 1e3:.1f} | {m['switch_drop'] * 1e3:.2f} | "
                     f"{m['unit_current'] * 1e6:.4f} | {m['unit_error_pct']:+.3f} | {m['fs_change_pct']:.3f} |")
    match = plan.prediction
    if match:
        lines += ["", f"Matching through the {match['architecture']} grouping ({match['draws']} numpy draws, seed "
                  f"{match['seed']}): the unit target is {target_text(plan.design, match)}, and mean + 3 sigma of "
                  "the largest |DNL| and |INL| at each corner's unit sigma is:", "",
                  "| corner | unit sigma (%) | DNL (LSB) | INL (LSB) |", "| --- | --- | --- | --- |"]
        for corner, value in match["corners"].items():
            lines.append(f"| {corner} | {value['unit_sigma'] * 100:.3f} | {value['dnl_lsb']:.3f} | {value['inl_lsb']:.3f} |")
    if plan.notes:
        lines += ["", "Notes:", ""] + [f"- {note}" for note in plan.notes]
    if plan.tree is not None:
        lines += tree_sizing.report_lines(plan.tree)
    return "\n".join(lines) + "\n"


def size(design_path, models=None, workdir=None, design=None):
    design = design or design_input.load(design_path)
    models = models or Models.load()
    workdir = Path(workdir or ROOT / "build" / design.name / "spice")
    say(f"{design.name}: {design.units} units of {design.lsb_current * 1e6:g} uA, outputs {design.compliance_min} V to "
        f"{design.compliance_max} V, supply {design.supply_min} V to {design.supply_max} V")
    plan = size_equations(design, models)
    cs = plan.devices["cs"]
    say(f"equations: V_OV,cs = {plan.vov_cs:.2f} V, M_cs {cs.fingers} x {cs.w}/{cs.l}, "
        f"M_cas {plan.devices['cas'].w}/{plan.devices['cas'].l}, switch {plan.devices['sw'].w}/{plan.devices['sw'].l}, "
        f"diode guess {plan.devices['bc'].w}/{plan.devices['bc'].l}")
    match = plan.prediction
    say(f"matching: {match['architecture']} grouping, unit sigma {match['unit_sigma'] * 100:.2f}% at {match['corner']} "
        f"(target {target_text(design, match)}), predicted mean + 3 sigma of the largest |DNL| and |INL|: "
        + ", ".join(f"{corner} {value['dnl_lsb']:.3f} and {value['inl_lsb']:.3f} LSB"
                    for corner, value in match["corners"].items()))
    plan.matching = tree_sizing.choose_matching(design, plan.devices, models, design.remote_copies)
    built, free = plan.matching
    plan.copies = built.counts.copies
    say(f"matching: N = {free.counts.copies} remote copies of M_cs, {free.counts.diode} PMOS diode unit(s), "
        f"tree units {free.n.w}/{free.n.l} and {free.p.w}/{free.p.l}, |mean| + 3 sigma of full scale "
        + ", ".join(f"{corner} {value.spread_pct:.2f}%" for corner, value in free.spreads.items()))
    if built is not free:
        say(f"matching: built with N = {built.counts.copies} (remote_copies of the design input): "
            + ", ".join(f"{corner} {value.spread_pct:.2f}%" for corner, value in built.spreads.items()))
    scan_bias_diode(plan, workdir)
    say(f"diode {plan.devices['bc'].w}/{plan.devices['bc'].l}; confirming at {', '.join(CHECK_CORNERS)}")
    failures = confirm(plan, workdir)
    for name, m in plan.margins.items():
        say(f"{name}: M_cs {m['cs_margin'] * 1e3:.0f} mV, cascode {m['cas_margin'] * 1e3:.0f} mV, switch "
            f"{m['switch_drop'] * 1e3:.2f} mV, unit {m['unit_current'] * 1e6:.4f} uA, full scale {m['fs_change_pct']:.3f}%")
    if failures:
        raise InputError("the sized stack misses its margins, nothing written:\n  " + "\n  ".join(failures))
    plan.tree = tree_sizing.size_tree(design, plan.devices, plan.margins, models, workdir, plan.matching)
    return plan


OUTPUTS = ("sizing.toml", "sizing_report.md")


def main(design_path, output=None):
    folder = Path(output) if output else None

    # A refused run removes the sizing of an earlier run, so that nothing downstream reads it as this one's
    try:
        design = design_input.load(design_path)
        folder = folder or ROOT / "build" / design.name
        plan = size(design_path, workdir=folder / "spice", design=design)
        texts = {"sizing.toml": f"# Generated by huesteer size {design_path}; do not edit.\n"
                                + tomli_w.dumps(sizing_table(plan, design_path)),
                 "sizing_report.md": report(plan)}
    except BaseException:
        for name in OUTPUTS if folder else ():
            (folder / name).unlink(missing_ok=True)
        raise

    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        (folder / f".{name}.partial").write_text(texts[name])
    for name in OUTPUTS:
        (folder / f".{name}.partial").replace(folder / name)
    say(f"wrote {folder / 'sizing.toml'} and {folder / 'sizing_report.md'}")
    for note in plan.notes:
        say(f"note: {note}")
    return plan
