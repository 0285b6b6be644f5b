"""Prints the current of a unit with half of its M_cs fingers, and of a single M_cs halved in W, against a full unit."""
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from huesteer import InputError, read_sizing_file, spice  # noqa: E402
from huesteer.schematic import read_structure  # noqa: E402
from huesteer.spice import Device  # noqa: E402

SIZING = ROOT / "build" / "dac6_unary" / "sizing.toml"
WORK = ROOT / "build" / "half_unit"
OUTPUT_VOLTAGE = 1.65


def devices(path):
    table = read_sizing_file(path)
    found = {role: Device(entry["kind"], entry["w"], entry["l"], entry.get("nf", 1), entry.get("fingers", 1))
             for role, entry in table["device"].items()}
    return found, table["design"]["lsb_current"]


def deck(corner, sized, reference, full, half, copies, unit):
    """The remote bias built from reference, with one full and one half unit stack on its VBN and VBC."""
    lines = [f"* half unit at {corner.name}", spice.header(corner).rstrip(), "Vdd vdd 0 {vdd}",
             f"Iibn vdd ibn {copies * unit:g}", f"Iibc vdd ibc {2 * unit:g}"]

    # REMOTE BIAS
    for copy in range(1, copies + 1):
        lines += reference.instances(f"XR{copy}", f"n{copy}", "ibn", "0", "0")
        lines.append(sized["cas"].instance(f"XRC{copy}", "ibn", "ibc", f"n{copy}", "0"))
    for half_diode in (1, 2):
        lines.append(sized["bc"].instance(f"XBC{half_diode}", "ibc", "ibc", "0", "0"))

    # UNITS, cascode drains held at the output voltage
    for name, source in (("full", full), ("half", half)):
        lines += source.instances(f"XS{name}", f"s{name}", "ibn", "0", "0")
        lines += [sized["cas"].instance(f"XC{name}", f"o{name}", "ibc", f"s{name}", "0"),
                  f"V{name} o{name} 0 {OUTPUT_VOLTAGE}"]
    lines += [".control", "op", "let i_full = -i(Vfull)", "let i_half = -i(Vhalf)", "print i_full i_half",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        sized, unit = devices(SIZING)
        fingers, copies = read_structure(SIZING)
    except (InputError, KeyError) as error:
        sys.exit(f"{SIZING}: {error}; run `make size` first")
    cs = sized["cs"]
    single = Device("nfet", cs.w * fingers, cs.l)
    schemes = {
        "fingers": (cs, cs, replace(cs, fingers=fingers // 2)),
        "single": (single, single, Device("nfet", round(single.w / 2, 3), cs.l)),
    }
    print(f"M_cs {fingers} x {cs.w:g}/{cs.l:g} um, remote bias of {copies} stacks, outputs at {OUTPUT_VOLTAGE} V")
    print("corner   | full unit (uA) | half the fingers (uA) | ratio  | single W/2 device (uA) | ratio")
    for name, corner in spice.corners().items():
        found = {}
        for scheme, (reference, full, half) in schemes.items():
            values = spice.run(deck(corner, sized, reference, full, half, copies, unit), WORK / f"{name}_{scheme}",
                               "half")
            found[scheme] = spice.require(values, ["i_full", "i_half"], f"{name} {scheme}")
        (full, half), (single_full, single_half) = found["fingers"], found["single"]
        print(f"{name:8} | {full * 1e6:14.4f} | {half * 1e6:21.4f} | {half / full:.4f} | {single_half * 1e6:22.4f} | "
              f"{single_half / single_full:.4f}")


if __name__ == "__main__":
    main()
