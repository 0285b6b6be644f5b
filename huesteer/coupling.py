import math
import re
from collections import defaultdict
from pathlib import Path

from huesteer import InputError

BIAS = ("IBN", "IBC")
SWITCHING = {"T": re.compile(r"[TB]\[\d+\]"), "_tb": re.compile(r"\S+_tb")}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


class CouplingError(InputError):
    pass


def farads(text):
    """A SPICE capacitance such as 4.6882e-16, 0.07422f or 12fF, in F."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    value = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise ValueError(text)
    return value


def kind(net, complements=()):
    if net in complements:
        return "_tb"
    return next((name for name, pattern in SWITCHING.items() if pattern.fullmatch(net)), None)


# NETLIST

def read(path):
    """Capacitance between each pair of nets in F, summed over the capacitors between them, and every net named."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CouplingError(f"{path}: netlist not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"{path}: can't read the netlist: {error}") from None

    pairs, nets, capacitors = defaultdict(float), set(), defaultdict(int)
    complements = set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+")):
            continue
        if fields[0].lower() == ".subckt":
            nets.update(fields[2:])
            continue
        # The extraction names most complements after their place, so they are found as the gates of the
        # switches into IOUTB.
        if fields[0][0] in "Xx" and len(fields) >= 6 and "IOUTB" in (fields[1], fields[3]):
            complements.add(fields[2])
            continue
        if fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise CouplingError(f"{path}:{number}: a capacitor needs two nets and a value: {line.strip()}")
        try:
            value = farads(fields[3])
        except ValueError:
            raise CouplingError(f"{path}:{number}: {fields[3]!r} is not a capacitance: {line.strip()}") from None
        first, second = fields[1], fields[2]
        nets.update((first, second))
        capacitors[first] += 1
        capacitors[second] += 1
        if first != second:
            pairs[frozenset((first, second))] += value
    return pairs, nets, capacitors, complements


# REPORT

def couplings(path):
    """{bias net: {switching net: F}} for IBN and IBC, refused when a bias net or every switching net is absent."""
    pairs, nets, capacitors, complements = read(path)
    for net in BIAS:
        if net not in nets:
            raise CouplingError(f"{path}: no net {net}, so this is not an extraction of a DAC block")
        if not capacitors[net]:
            raise CouplingError(f"{path}: no capacitor on {net}, so the netlist holds no parasitics")
    switching = sorted(net for net in nets if kind(net, complements))
    if not switching:
        raise CouplingError(f"{path}: no T[k], B[k] or complement net, so there is no switching net to report")
    found = {net: {other: pairs.get(frozenset((net, other)), 0.0) for other in switching} for net in BIAS}
    return found, switching, complements


def fF(value):
    return f"{value * 1e15:.3f} fF"


def main(path):
    path = Path(path)
    found, switching, complements = couplings(path)
    counts = {name: sum(1 for net in switching if kind(net, complements) == name) for name in SWITCHING}
    print(f"huesteer coupling: {path}, {counts['T']} input nets and {counts['_tb']} complement nets")
    for bias, values in found.items():
        parts = {name: sum(value for net, value in values.items() if kind(net, complements) == name)
                 for name in SWITCHING}
        net, largest = max(values.items(), key=lambda item: (item[1], item[0]))
        named = f"largest {fF(largest)} from {net}" if largest > 0 else "no switching net has any"
        print(f"  {bias}: {fF(sum(values.values()))} from the switching nets "
              f"({fF(parts['T'])} from the inputs, {fF(parts['_tb'])} from the complements), {named}")
    return found
