import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from huesteer import InputError  # noqa: E402
from huesteer import reference as sizer  # noqa: E402
from huesteer.spice import Device, SpiceError, require, run_many  # noqa: E402

WORK = ROOT / "build" / "beta_reference" / "crossings"
LOW, HIGH = 2.8e-6, 5.2e-6
CENTRE = math.sqrt(LOW * HIGH)     # equal margins to both bounds
CORNERS = sizer.locked_corners() + list(sizer.CROSSINGS)
DESIGN = sizer.read_design(ROOT / "designs" / "reference" / "beta_reference.toml")


# RESISTORS OF THE KIT

@dataclass(frozen=True)
class Kind:
    name: str
    model: str
    w: float
    l: float         # about 240 kohm at tt
    body: str        # "" for a two-terminal model
    tc1: object      # the card's body coefficient, a function of the sheet resistance
    tc2: float
    tnom: float
    probe: str = ""  # current read inside the model


KINDS = (Kind("high_po", "sky130_fd_pr__res_high_po", 0.35, 239.0, "0", lambda sheet: 0.514e-3, 1.22e-6, 30.0),
         Kind("xhigh_po", "sky130_fd_pr__res_xhigh_po", 0.35, 32.0, "0", lambda sheet: -1.47e-3 - 5e-7 * sheet,
              2.7e-6, 25.0),
         Kind("generic_po", "sky130_fd_pr__res_generic_po", 0.33, 1650.0, "", lambda sheet: 8.916e-4, 8.443e-7, 27.0),
         Kind("generic_nd", "sky130_fd_pr__res_generic_nd", 0.42, 840.0, "0", lambda sheet: 1.422e-3, 6.569e-7, 30.0),
         # The source in series reads no current in ngspice 45 though the body carries it, so the body is read
         Kind("generic_pd", "sky130_fd_pr__res_generic_pd", 0.42, 510.0, "vdd", lambda sheet: 1.259e-3, 2.204e-6,
              30.0, "@r.x{index}.r0[i]"))
KIND = {kind.name: kind for kind in KINDS}
XHIGH_SHEET = {"nom": 2000.0, "low": 1700.0, "high": 2300.0}

# Process, passives and temperature one at a time
ALONE = (sizer.Corner("tt_cold", "tt", 3.3, -40, "nom", ""), sizer.Corner("tt_hot", "tt", 3.3, 125, "nom", ""),
         sizer.Corner("tt_passives_low", "tt", 3.3, 27, "low", ""),
         sizer.Corner("tt_passives_high", "tt", 3.3, 27, "high", ""),
         sizer.Corner("ss_room", "ss", 3.3, 27, "nom", ""), sizer.Corner("ff_room", "ff", 3.3, 27, "nom", ""))


def resistor_deck(corner):
    lines = [f"* kit resistors at {corner.name}", sizer.header(corner), "Vdd vdd 0 {vdd}"]
    control = ["op"]
    for index, kind in enumerate(KINDS):
        nodes = f"n{index} 0" + (f" {kind.body}" if kind.body else "")
        lines += [f"V{index} n{index} 0 1", f"X{index} {nodes} {kind.model} W={kind.w:g} L={kind.l:g} mult=1"]
        current = kind.probe.format(index=index) if kind.probe else f"-i(V{index})"
        control.append(f"let r_{kind.name} = 1 / {current}")
    control.append("print " + " ".join(f"r_{kind.name}" for kind in KINDS))
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def measure_resistors():
    corners = CORNERS + list(ALONE)
    jobs = [(resistor_deck(corner), WORK / "resistor" / corner.name, "resistor") for corner in corners]
    table = {}
    for corner, values in zip(corners, run_many(jobs)):
        found = require(values, [f"r_{kind.name}" for kind in KINDS], f"resistors at {corner.name}")
        if not all(value > 0 for value in found):
            raise SpiceError(f"resistors at {corner.name}: {found}")
        table[corner.name] = dict(zip((kind.name for kind in KINDS), found))
    return table


def card_factor(kind, corner):
    """Body resistance at the corner's temperature over that at 27 C, by the model card's coefficients."""
    kind = KIND[kind]
    slope = kind.tc1(XHIGH_SHEET[corner.res])

    def factor(temp):
        return 1 + slope * (temp - kind.tnom) + kind.tc2 * (temp - kind.tnom) ** 2

    return factor(corner.temp) / factor(27.0)


def process_factor(table, kind, process):
    return 1.0 if process == "tt" else table[f"{process}_room"][kind] / table["tt"][kind]


def profiles(table):
    """R at each corner over R at tt, for each resistor and mix, as ngspice gives it and as the cards declare it."""
    found = {kind.name: {corner.name: table[corner.name][kind.name] / table["tt"][kind.name] for corner in CORNERS}
             for kind in KINDS}
    # ngspice applies no temperature coefficient to the body of res_xhigh_po
    found["xhigh_po declared"] = {corner.name: found["xhigh_po"][corner.name] * card_factor("xhigh_po", corner)
                                  for corner in CORNERS}
    found["generic_po without its process term"] = {
        corner.name: found["generic_po"][corner.name] / process_factor(table, "generic_po", corner.process)
        for corner in CORNERS}
    for share in MIXES:
        for suffix in ("", " declared"):
            found[mix_name(share) + suffix] = {
                corner.name: share * found["high_po"][corner.name] + (1 - share) * found["xhigh_po" + suffix][corner.name]
                for corner in CORNERS}
    return found


def mix_name(share):
    return f"{share:g} high_po + {1 - share:g} xhigh_po"


# LOOPS WITH AN IDEAL R1, estimate only

SWEEP = [float(f"{10e3 * 1.06 ** step:.4g}") for step in range(80)]     # 10 kohm to 1 Mohm


@dataclass(frozen=True)
class Loop:
    name: str
    ratio: int
    stack: Device
    lifted: bool = True


STANDARD = {"na": sizer.STACK, "nb": sizer.PAIR, "pm": sizer.MIRROR, "pc": sizer.CASCODE,
            "pd": Device("pfet", sizer.DIODE_W, 4.45), "s1": sizer.START_N, "s3": sizer.START_SENSE,
            "s2": sizer.START_PULL}


def loop_subckt(loop):
    """The cell with R1 ideal, or a plain cascoded beta multiplier with MNA, MS1 to MS4 left out."""
    sizes = dict(STANDARD, na=loop.stack)
    lines = [f".subckt {sizer.NAME} {' '.join(sizer.PORTS)}"]
    if loop.lifted:
        lines += [sizes[part.role].instance("X" + part.name, part.drain, part.gate, part.source, part.body)
                  for part in sizer.parts(loop.ratio)]
    else:
        lines += [sizer.PAIR.instance("XMNB", "VGN", "VGN", "VSSB", "VSSB"),
                  sizer.PAIR.instance("XMNF", "VCP", "VGN", "VSSB", "VSSB")]
        lines += [sizer.PAIR.instance(f"XMN2_{index}", "VGP", "VGN", "RS", "VSSB")
                  for index in range(1, loop.ratio + 1)]
        for part in sizer.parts(loop.ratio, start_up=False):
            if part.role in ("pm", "pc", "pd"):
                lines.append(sizes[part.role].instance("X" + part.name, part.drain, part.gate, part.source, part.body))
    return lines + ["R1 RS VSSB 200k", ".ends"]


def loop_deck(loop, corner):
    lines = [f"* {loop.name} at {corner.name} with an ideal R1", sizer.header(corner)] + loop_subckt(loop)
    lines += ["Vdd vdd 0 {vdd}", "Xref iref vdd 0 " + sizer.NAME, f"Vload iref 0 {sizer.LOAD_VOLTAGE:g}",
              ".options rshunt=1e12"]
    if loop.lifted:
        lines.append(".nodeset v(xref.vgn)=2 v(xref.vga)=1 v(xref.vgp)={vdd-1.3} v(xref.vcp)={vdd-1.7}")
    else:
        lines.append(".nodeset v(xref.vgn)=1.1 v(xref.vgp)={vdd-1.3} v(xref.vcp)={vdd-1.7}")
    control = []
    for index, value in enumerate(SWEEP):
        control += [f"alter r.xref.r1 {value:g}", "op", f"let iref_{index} = i(Vload)", f"print iref_{index}"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def measure_loops(loops):
    jobs = [(loop_deck(loop, corner), WORK / "loop" / loop.name / corner.name, "loop")
            for loop in loops for corner in CORNERS]
    results = iter(run_many(jobs))
    curves = {}
    for loop in loops:
        for corner in CORNERS:
            names = [f"iref_{index}" for index in range(len(SWEEP))]
            found = require(next(results), names, f"{loop.name} at {corner.name}")
            if not all(value > 1e-9 for value in found):
                raise SpiceError(f"{loop.name} at {corner.name}: the loop sat off at some R1")
            if any(later >= earlier for earlier, later in zip(found, found[1:])):
                raise SpiceError(f"{loop.name} at {corner.name}: IREF does not fall as R1 rises")
            curves[loop.name, corner.name] = found
    return curves


def current(curve, resistance):
    """IREF at a resistance, log-log between swept points."""
    if not SWEEP[0] <= resistance <= SWEEP[-1]:
        raise InputError(f"R1 = {resistance / 1e3:.1f} kohm is outside the sweep")
    for index in range(len(SWEEP) - 1):
        if resistance <= SWEEP[index + 1]:
            step = math.log(resistance / SWEEP[index]) / math.log(SWEEP[index + 1] / SWEEP[index])
            return math.exp(math.log(curve[index]) + step * math.log(curve[index + 1] / curve[index]))
    raise InputError(f"R1 = {resistance:g} ohm is outside the sweep")


def centred(curves, loop, profile):
    """R1 at tt that leaves equal margins to both bounds, and IREF at each corner."""

    def spread(at_tt):
        values = {corner.name: current(curves[loop.name, corner.name], at_tt * profile[corner.name])
                  for corner in CORNERS}
        return values, math.log(max(values.values()) * min(values.values()) / CENTRE ** 2)

    low, high = SWEEP[0] / min(profile.values()) * 1.0001, SWEEP[-1] / max(profile.values()) * 0.9999
    if not spread(low)[1] > 0 > spread(high)[1]:
        raise InputError(f"{loop.name}: no R1 within the sweep centres IREF")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if spread(middle)[1] > 0:
            low = middle
        else:
            high = middle
    return middle, spread(middle)[0]


def margin(values):
    return min(HIGH / max(values), min(values) / LOW) - 1


# KIT RESISTORS IN THE SIZER'S OWN DECK

def resistor_lines(segments, corner, declared, per_um):
    """R1 as series segments (kind, length) from RS to VSSB; declared stretches xhigh_po by its card's factor."""
    nets = ["RS"] + [f"RM{index}" for index in range(1, len(segments))] + ["VSSB"]

    # Without a start for RS and the joints, some operating points with xhigh_po settle far off the loop's own
    shares = [per_um[kind] * length for kind, length in segments]
    guesses = [sum(shares[index:]) / sum(shares) for index in range(len(segments))]
    nodeset = ".nodeset " + " ".join(f"v(xref.{net.lower()})={guess:.3f}" for net, guess in zip(nets, guesses))
    lines = []
    for index, (kind, length) in enumerate(segments):
        model = KIND[kind]
        if declared and kind == "xhigh_po":
            length *= card_factor(kind, corner)
        body = " VSSB" if model.body else ""
        lines.append(f"XR1_{index + 1} {nets[index]} {nets[index + 1]}{body} {model.model} W={model.w:g} "
                     f"L={length:.3f} mult=1")
    return "\n".join(lines), nodeset


def direct(name, ratio, stack, segments, target, declared, per_um):
    """Trim the segments together at tt to the target IREF, if one is given, then run every corner."""
    reference = sizer.Reference(DESIGN, dict(STANDARD, na=stack), 1.0, ratio)
    placeholder = sizer.resistor_instance(reference.kind, "XR1", "RS", "VSSB", 1.0)
    folder = WORK / "direct" / name.replace(" ", "_")

    def run(corners, segments):
        jobs, names = [], None
        for corner in corners:
            deck, names = sizer.confirm_deck(reference, corner, DESIGN)
            if placeholder not in deck:
                raise InputError("the sizer's deck no longer holds its resistor line")
            lines, nodeset = resistor_lines(segments, corner, declared, per_um)
            deck = deck.replace(placeholder, lines).replace("\n.control\n", f"\n{nodeset}\n.control\n", 1)
            jobs.append((deck, folder / corner.name, "confirm"))
        found = {}
        steps = len(sizer.supply_steps(DESIGN))
        for corner, values in zip(corners, run_many(jobs)):
            entry = dict(zip(names, require(values, names, f"{name} at {corner.name}")))
            swept = require(values, [f"swept_{index}" for index in range(steps)], f"{name} at {corner.name}")
            entry["supply_change_pct"] = 100.0 * (max(swept) - min(swept)) / entry["iref"]
            found[corner.name] = entry
        return found

    for _ in range(3 if target else 0):
        scale = run(CORNERS[:1], segments)["tt"]["iref"] / target
        if not 0.7 < scale < 1.4:
            raise SpiceError(f"{name}: IREF at tt is {scale:.3f} of its target, off the loop's operating point")
        segments = [(kind, length * scale) for kind, length in segments]
    return segments, run(CORNERS, segments)


# CANDIDATES

MIXES = (0.25, 0.3)
LOOPS = (Loop("K2", 2, sizer.STACK), Loop("K8", 8, sizer.STACK), Loop("K12", 12, sizer.STACK),
         Loop("K16", 16, sizer.STACK), Loop("K2_stack4x8", 2, Device("nfet", 4.0, 8.0)),
         Loop("K2_stack2x8", 2, Device("nfet", 2.0, 8.0)), Loop("plain_K8", 8, sizer.STACK, lifted=False))
ESTIMATES = (("K2", "high_po"), ("K8", "high_po"), ("K16", "high_po"), ("K2", "xhigh_po"), ("K2", "xhigh_po declared"),
             ("K2", "generic_po"), ("K2", "generic_po without its process term"), ("K2", "generic_nd"),
             ("K2", "generic_pd"), ("K2", mix_name(0.25)), ("K2", mix_name(0.25) + " declared"),
             ("K12", mix_name(0.25)), ("K12", mix_name(0.25) + " declared"), ("K16", mix_name(0.3)),
             ("K16", mix_name(0.3) + " declared"), ("K2_stack4x8", "high_po"), ("K2_stack2x8", "high_po"),
             ("plain_K8", "high_po"), ("plain_K8", "generic_nd"))
# Name, K, MNA, segments near their R1, declared; K2 high_po keeps the signed-off length untrimmed
DIRECT = (("K2 high_po", 2, sizer.STACK, [("high_po", 238.82)], False),
          ("K2 generic_po", 2, sizer.STACK, [("generic_po", 1356.0)], False),
          ("K12 0.25 high_po + 0.75 xhigh_po", 12, sizer.STACK, [("high_po", 66.0), ("xhigh_po", 26.8)], False),
          ("K12 0.25 high_po + 0.75 xhigh_po declared", 12, sizer.STACK, [("high_po", 66.0), ("xhigh_po", 26.8)],
           True),
          ("K16 0.3 high_po + 0.7 xhigh_po", 16, sizer.STACK, [("high_po", 80.0), ("xhigh_po", 25.3)], False),
          ("K16 0.3 high_po + 0.7 xhigh_po declared", 16, sizer.STACK, [("high_po", 80.0), ("xhigh_po", 25.3)], True),
          ("K2_stack4x8 high_po", 2, Device("nfet", 4.0, 8.0), [("high_po", 305.0)], False),
          ("K2_stack2x8 high_po", 2, Device("nfet", 2.0, 8.0), [("high_po", 348.0)], False))


def print_resistors(table):
    print("R (kohm) at the drawn length, ngspice operating point with 1 V across")
    print(f"{'corner':26}" + "".join(f"{kind.name:>12}" for kind in KINDS))
    for name, values in table.items():
        print(f"{name:26}" + "".join(f"{values[kind.name] / 1e3:12.2f}" for kind in KINDS))
    print("\nTemperature coefficient at tt (ppm/K), ngspice and the card's body tc1")
    for kind in KINDS:
        cold = (table["tt"][kind.name] / table["tt_cold"][kind.name] - 1) / 67 * 1e6
        hot = (table["tt_hot"][kind.name] / table["tt"][kind.name] - 1) / 98 * 1e6
        print(f"{kind.name:12} -40 to 27 C {cold:6.0f}   27 to 125 C {hot:6.0f}   card {kind.tc1(2000.0) * 1e6:6.0f}")
    print("\nProcess alone at 27 C, R over R at tt")
    for process in ("ss", "ff"):
        print(f"{process:4}" + "".join(f"{kind.name:>12} {process_factor(table, kind.name, process):.3f}"
                                       for kind in KINDS))


def row(label, values, extra=""):
    names = [corner.name for corner in CORNERS]
    ratio = max(values.values()) / min(values.values())
    print(f"{label:58}" + "".join(f"{values[name] * 1e6:8.3f}" for name in names)
          + f"{ratio:8.3f}{100 * margin(values.values()):7.1f}%{extra}")


def header_line():
    print(f"{'':58}" + "".join(f"{name[:7]:>8}" for name in (corner.name for corner in CORNERS))
          + f"{'max/min':>8}{'margin':>8}")


def main():
    table = measure_resistors()
    print_resistors(table)

    curves = measure_loops(LOOPS)
    shapes = profiles(table)
    loops = {loop.name: loop for loop in LOOPS}
    print("\nEstimate: IREF (uA) from the loop's ngspice curve with an ideal R1, read at R1 times the resistor's "
          "R over its tt value, R1 set for equal margins")
    header_line()
    targets = {}
    for loop_name, label in ESTIMATES:
        resistance, values = centred(curves, loops[loop_name], shapes[label])
        targets[loop_name, label] = values["tt"]
        row(f"{loop_name} {label} (R1 {resistance / 1e3:.1f} kohm at tt)", values)

    print("\nDirect: the sizer's confirm deck with the kit resistors, trimmed at tt to the estimate's tt value")
    header_line()
    for name, ratio, stack, segments, declared in DIRECT:
        loop_name, label = name.removesuffix(" declared").split(" ", 1)
        target = None if name == "K2 high_po" else targets[loop_name, label]
        per_um = {kind.name: table["tt"][kind.name] / kind.l for kind in KINDS}
        segments, found = direct(name, ratio, stack, segments, target, declared, per_um)
        values = {corner: entry["iref"] for corner, entry in found.items()}
        least = min((value, key[4:].upper(), corner) for corner, entry in found.items()
                    for key, value in entry.items() if key.startswith("sat_"))
        locked = sizer.judge(sizer.Reference(DESIGN, {}, 1.0, ratio, confirmed=found), CORNERS[:3])
        supply = max((entry["supply_change_pct"], corner) for corner, entry in found.items())
        row(name, values)
        print(f"{'':4}segments {', '.join(f'{kind} {length:.2f} um' for kind, length in segments)}; least margin "
              f"{least[0] * 1e3:.0f} mV ({least[1]} at {least[2]}); largest change over the supply "
              f"{supply[0]:.3f}% at {supply[1]}")
        print(f"{'':4}sizer's bounds at the locked corners: {'; '.join(locked) if locked else 'met'}")


if __name__ == "__main__":
    try:
        main()
    except (InputError, SpiceError) as error:
        sys.exit(f"beta_reference_crossings: {error}")
