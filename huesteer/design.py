import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from huesteer import InputError, grouping as grouping_input

# g5v0d10v5 devices are rated for 5 V across the gate oxide
DEVICE_RATING_V = 5.0

INPUT_UNITS_MAX = 16    # NMOS units of the tree's input diode
IBC_UNITS = 2           # unit currents of IBC, one into each half of the cascode bias diode

KEYS = {"name", "architecture", "bits", "unary_bits", "lsb_current", "iref", "sites", "target_sigma", "remote_copies",
        "supply", "compliance"}


@dataclass(frozen=True)
class Design:
    name: str
    bits: int
    lsb_current: float
    iref: float
    sites: int
    supply_nominal: float
    supply_min: float
    supply_max: float
    compliance_min: float
    compliance_max: float
    target_sigma: float | None = None
    remote_copies: int | None = None   # remote M_cs copies on IBN, else the sizer's pick
    architecture: str = "unary"
    unary_bits: int | None = None      # thermometer bits of a segmented block

    @property
    def units(self):
        return 2 ** self.bits - 1

    @property
    def grouping(self):
        return grouping_input.build(self.architecture, self.bits, self.unary_bits)

    @property
    def cells(self):
        return cell_names(self.name)


def cell_names(block):
    """Names of a block's own cells, so that two blocks in one build never share a cell."""
    return {"array": block, "unit": f"{block}_unit", "dummy": f"{block}_dummy", "remote": f"{block}_remote",
            "half": f"{block}_remote_half", "tree": f"{block}_tree"}


def _number(table, key, where, low=None, high=None, integer=False, low_name=None, high_name=None):
    if key not in table:
        raise InputError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (integer and not isinstance(value, int)):
        raise InputError(f"{where}: {key} = {value!r} is not a {'whole ' if integer else ''}number")
    if not math.isfinite(value):
        raise InputError(f"{where}: {key} = {value!r} is not finite")
    if low is not None and value < low:
        raise InputError(f"{where}: {key} = {value} is below {_bound(low, low_name)}")
    if high is not None and value > high:
        raise InputError(f"{where}: {key} = {value} is above {_bound(high, high_name)}")
    return value


def _bound(value, name):
    return f"{name} = {value}" if name else f"{value}"


def iref_units(iref, lsb_current):
    """NMOS units of the tree's input diode, or InputError when iref is not a whole number of them."""
    units = iref / lsb_current
    if abs(units - round(units)) > 1e-6 or round(units) < 1:
        raise InputError(f"iref = {iref:g} A is not a whole number of lsb_current = {lsb_current:g} A "
                         f"units, so the input diode can't be drawn from unit devices")
    if round(units) > INPUT_UNITS_MAX:
        raise InputError(f"iref = {iref:g} A needs {round(units)} input units, more than {INPUT_UNITS_MAX}")
    return round(units)


def _range(table, key, where):
    part = table.get(key)
    if not isinstance(part, dict):
        raise InputError(f"{where}: [{key}] table is missing")
    unknown = set(part) - {"nominal", "min", "max"}
    if unknown:
        raise InputError(f"{where}: unknown key {key}.{sorted(unknown)[0]}")
    return part


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: can't read the design input ({error.strerror})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML ({error})") from None
    return parse(table, str(path))


def parse(table, where="design"):
    unknown = set(table) - KEYS
    if unknown:
        raise InputError(f"{where}: unknown key {sorted(unknown)[0]}")
    name = table.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise InputError(f"{where}: name must be a plain identifier, such as dac6_unary")

    architecture = table.get("architecture", "unary")
    if architecture not in grouping_input.ARCHITECTURES:
        raise InputError(f"{where}: architecture = {architecture!r} is none of "
                         f"{', '.join(grouping_input.ARCHITECTURES)}")
    low, high = grouping_input.BITS
    bits = _number(table, "bits", where, low, high, integer=True, low_name="the smallest built size",
                   high_name="the largest built size")
    unary_bits = table.get("unary_bits")
    if architecture == "segmented":
        unary_bits = _number(table, "unary_bits", where, 1, bits - 1, integer=True, high_name="bits - 1")
    elif unary_bits is not None:
        raise InputError(f"{where}: unary_bits is for a segmented block, this one is {architecture}")
    lsb = _number(table, "lsb_current", where, 0.1e-6, 10e-6)
    iref = _number(table, "iref", where, 0.1e-6, 100e-6)
    iref_units(iref, lsb)
    sites = _number(table, "sites", where, 1, 64, integer=True)
    sigma = table.get("target_sigma")
    if sigma is not None:
        sigma = _number(table, "target_sigma", where, 1e-4, 0.2)
    copies = table.get("remote_copies")
    if copies is not None:
        copies = _number(table, "remote_copies", where, 2, 64, integer=True)
        if copies % 2:
            raise InputError(f"{where}: remote_copies = {copies} is odd, but IBN comes in PMOS units of two unit currents")

    supply = _range(table, "supply", where)
    supply_min = _number(supply, "min", f"{where} [supply]", 0.0)
    supply_max = _number(supply, "max", f"{where} [supply]", 0.0, DEVICE_RATING_V, high_name="the device rating")
    if supply_min >= supply_max:
        raise InputError(f"{where} [supply]: min = {supply_min} V must be below max = {supply_max} V")
    supply_nominal = _number(supply, "nominal", f"{where} [supply]", supply_min, supply_max, low_name="supply.min",
                             high_name="supply.max")

    compliance = _range(table, "compliance", where)
    compliance_min = _number(compliance, "min", f"{where} [compliance]", 0.0)
    compliance_max = _number(compliance, "max", f"{where} [compliance]", 0.0, supply_min, high_name="supply.min")
    if compliance_min >= compliance_max:
        raise InputError(f"{where} [compliance]: min = {compliance_min} V must be below max = {compliance_max} V")

    return Design(name, bits, float(lsb), float(iref), sites, float(supply_nominal), float(supply_min),
                  float(supply_max), float(compliance_min), float(compliance_max),
                  None if sigma is None else float(sigma), copies, architecture, unary_bits)
