import functools
import math
from dataclasses import dataclass

import numpy as np

from huesteer import InputError, order as switching

ARCHITECTURES = ("unary", "binary", "segmented")
BITS = (3, 8)


class GroupingError(InputError):
    pass


@dataclass(frozen=True)
class Grouping:
    architecture: str
    bits: int
    unary_bits: int       # thermometer bits of a segmented block, all bits of a unary one, 0 for binary
    rows: int
    columns: int
    inputs: tuple         # pin names, in the order of groups
    groups: tuple         # (row, column) places of each input's units
    spare: tuple          # grid places drawn as dummies

    @property
    def units(self):
        return 2 ** self.bits - 1

    @property
    def centre(self):
        return switching.centre(self.rows, self.columns)

    @property
    def segments(self):
        """Thermometer inputs, which are the first inputs."""
        if self.architecture == "unary":
            return len(self.inputs)
        if self.architecture == "binary":
            return 0
        return 2 ** self.unary_bits - 1

    @property
    def binary_bits(self):
        return self.bits - self.unary_bits if self.architecture != "unary" else 0

    def weight(self, index):
        """Units that input `index` must drive."""
        if index < self.segments:
            return 2 ** self.binary_bits
        return 2 ** (index - self.segments)

    def codes(self):
        """0/1 matrix of the inputs that are on at each code, codes 0 to 2^bits - 1 down, inputs across."""
        count = 2 ** self.bits
        code = np.arange(count)[:, None]
        on = np.zeros((count, len(self.inputs)), int)
        segments, low = self.segments, self.binary_bits
        if segments:
            on[:, :segments] = np.arange(segments)[None, :] < (code >> low)
        if low:
            on[:, segments:] = (code >> np.arange(low)[None, :]) & 1
        return on

    @property
    def unit_code(self):
        """The code whose step from the code below turns on exactly one unit: the middle one of a unary block."""
        return (self.units + 1) // 2 if self.architecture == "unary" else 1

    def places(self):
        return [place for group in self.groups for place in group]


def unary(order, rows, columns):
    """A unary grouping of any switching order, unchecked, as old sizing files and studies give it."""
    units = len(order)
    return Grouping("unary", round(math.log2(units + 1)), round(math.log2(units + 1)), rows, columns,
                    tuple(f"T[{code}]" for code in range(units)), tuple((tuple(place),) for place in order), ())


# GRID

def grid(bits):
    """Rows and columns of the most nearly square odd-by-odd grid with 2^bits - 1 cells or more, rows <= columns."""
    units = 2 ** bits - 1
    rows = 1
    while True:
        for columns in (rows, rows + 2):
            if rows * columns >= units:
                return rows, columns
        rows += 2


def pairs_by_distance(rows, columns):
    """Point-symmetric pairs of places, (squared distance from the centre, place), nearest first."""
    middle_row, middle_column = switching.centre(rows, columns)
    pairs = []
    for row in range(rows):
        for column in range(columns):
            place = (row, column)
            if place < switching.mirror(place, rows, columns):
                pairs.append(((row - middle_row) ** 2 + (column - middle_column) ** 2, place))
    return sorted(pairs)


def used_pairs(rows, columns, units):
    """The pairs that hold units, and the spare places: the outermost pairs are left as dummies."""
    pairs = pairs_by_distance(rows, columns)
    kept = (units - 1) // 2
    spare = [place for _, first in pairs[kept:] for place in (first, switching.mirror(first, rows, columns))]
    return pairs[:kept], sorted(spare)


def unary_order(rows, columns, pairs):
    """Centre, then pairs alternating between the inside and the outside of the used places."""
    order = [(rows // 2, columns // 2)]
    inside, outside, take_inside = 0, len(pairs) - 1, True
    while inside <= outside:
        if take_inside:
            place = pairs[inside][1]
            inside += 1
        else:
            place = pairs[outside][1]
            outside -= 1
        order += [place, switching.mirror(place, rows, columns)]
        take_inside = not take_inside
    return order


def code_errors(groups, codes, middle):
    """Error of every code in units, endpoint line, for a quadratic gradient of 1 per pitch^2."""
    weights = np.array([sum((row - middle[0]) ** 2 + (column - middle[1]) ** 2 for row, column in group)
                        for group in groups], float)
    sizes = np.array([len(group) for group in groups], float)
    return codes @ weights - (codes @ sizes) * (weights.sum() / sizes.sum())


def balanced_groups(grouping):
    """The groups with pairs swapped between them while a swap lowers the worst code's quadratic error.

    The groups start as runs of the unary order, which alternates inside and outside pairs. Point-symmetric
    pairs cancel a linear gradient, and the swaps spread a quadratic one over the codes."""
    codes, middle = grouping.codes(), grouping.centre
    groups = [list(group) for group in grouping.groups]

    def score(candidate):
        error = np.abs(code_errors(candidate, codes, middle))
        return round(float(error.max()), 9), round(float(error.sum()), 9)

    best = score(groups)
    improved = True
    while improved:
        improved = False
        for first in range(len(groups)):
            for second in range(first + 1, len(groups)):
                for one in range(0, len(groups[first]) - 1, 2):
                    for other in range(0, len(groups[second]) - 1, 2):
                        trial = [list(group) for group in groups]
                        trial[first][one:one + 2], trial[second][other:other + 2] = \
                            groups[second][other:other + 2], groups[first][one:one + 2]
                        found = score(trial)
                        if found < best:
                            best, groups, improved = found, trial, True
    return tuple(tuple(group) for group in groups)


def runs(order, weights, single):
    """Runs of the order with the given sizes, the group of one unit at `single` taking the centre."""
    groups, start = [None] * len(weights), 1
    groups[single] = (order[0],)
    for index in sorted(range(len(weights)), key=lambda index: weights[index]):
        if index == single:
            continue
        groups[index] = tuple(order[start:start + weights[index]])
        start += weights[index]
    return tuple(groups)


def build(architecture, bits, unary_bits=None):
    """The grouping of a block: its grid, input pins and the places of each input's units."""
    if architecture not in ARCHITECTURES:
        raise GroupingError(f"architecture = {architecture!r} is none of {', '.join(ARCHITECTURES)}")
    if type(bits) is not int or not BITS[0] <= bits <= BITS[1]:
        raise GroupingError(f"bits = {bits!r} is outside the built sizes {BITS[0]} to {BITS[1]}")
    if architecture == "unary":
        unary_bits = bits
    elif architecture == "binary":
        unary_bits = 0
    elif type(unary_bits) is not int or not 1 <= unary_bits <= bits - 1:
        raise GroupingError(f"unary_bits = {unary_bits!r} does not fit a segmented block of bits = {bits} "
                            f"(1 to {bits - 1})")
    return _build(architecture, bits, unary_bits)


# The pair swaps of an 8-bit grouping take seconds, and every reader of a sizing file builds the grouping again
@functools.cache
def _build(architecture, bits, unary_bits):
    rows, columns = grid(bits)
    units = 2 ** bits - 1
    pairs, spare = used_pairs(rows, columns, units)

    if architecture == "unary":
        order = unary_order(rows, columns, pairs)
        inputs = tuple(f"T[{code}]" for code in range(units))
        groups = tuple((place,) for place in order)
    else:
        low = bits - unary_bits
        segments = 2 ** unary_bits - 1 if architecture == "segmented" else 0
        weights = [2 ** low] * segments + [2 ** bit for bit in range(low)]
        inputs = tuple(f"T[{index}]" for index in range(segments)) + tuple(f"B[{bit}]" for bit in range(low))
        groups = runs(unary_order(rows, columns, pairs), weights, weights.index(1))
        groups = balanced_groups(Grouping(architecture, bits, unary_bits, rows, columns, inputs, groups, ()))
    found = Grouping(architecture, bits, unary_bits, rows, columns, inputs, groups, tuple(spare))
    failures = check(found)
    if failures:
        raise GroupingError(f"{architecture} grouping of {bits} bits fails its own check: {failures[0]}")
    return found


# CHECKS

def check(grouping):
    """Failures of a grouping: a place missing or repeated, a group off its weight, or an on-set off the centre.

    A unary block holds its odd codes at the centre, the others every group and so every code."""
    failures = []
    rows, columns = grouping.rows, grouping.columns
    everything = {(row, column) for row in range(rows) for column in range(columns)}
    places = grouping.places() + list(grouping.spare)
    if len(places) != len(everything) or set(places) != everything:
        missing, outside = sorted(everything - set(places)), sorted(set(places) - everything)
        failures.append(f"the grouping holds {len(places)} places for the {columns} by {rows} grid"
                        + (f", {outside[0]} is outside it" if outside else
                           f", missing {missing[:3]}" if missing else ", with repeats"))
        return failures
    for place in grouping.spare:
        if switching.mirror(place, rows, columns) not in grouping.spare:
            failures.append(f"spare place {place} has no point-symmetric partner")
    if len(grouping.inputs) != len(grouping.groups):
        failures.append(f"{len(grouping.inputs)} inputs for {len(grouping.groups)} groups")
        return failures
    for index, (pin, group) in enumerate(zip(grouping.inputs, grouping.groups)):
        if len(group) != grouping.weight(index):
            failures.append(f"{pin} drives {len(group)} units, its weight is {grouping.weight(index)}")
    if failures:
        return failures

    middle = grouping.centre
    sums = np.array([[sum(row for row, _ in group), sum(column for _, column in group), len(group)]
                     for group in grouping.groups], float)
    if grouping.architecture != "unary":
        for pin, (row_sum, column_sum, count) in zip(grouping.inputs, sums):
            offset = (row_sum / count - middle[0], column_sum / count - middle[1])
            if max(map(abs, offset)) > 1e-9:
                failures.append(f"{pin}: group centroid is {offset[0]:+.3f} rows, {offset[1]:+.3f} columns "
                                "from the centre")
    for code, on in enumerate(grouping.codes()):
        row_sum, column_sum, count = on @ sums
        if not count or (grouping.architecture == "unary" and code % 2 == 0):
            continue
        offset = (row_sum / count - middle[0], column_sum / count - middle[1])
        if max(map(abs, offset)) > 1e-9:
            failures.append(f"code {code}: on-set centroid is {offset[0]:+.3f} rows, {offset[1]:+.3f} columns "
                            "from the centre")
    return failures


def quadratic_error(grouping):
    """Largest |INL| in LSB over the codes, endpoint line, for a quadratic gradient of 1 per pitch^2."""
    return float(np.abs(code_errors(grouping.groups, grouping.codes(), grouping.centre)).max())


# SIZING FILE

def table(grouping):
    """The [array] table of a sizing file."""
    return {"architecture": grouping.architecture, "bits": grouping.bits, "unary_bits": grouping.unary_bits,
            "rows": grouping.rows, "columns": grouping.columns, "inputs": list(grouping.inputs),
            "groups": [[list(place) for place in group] for group in grouping.groups],
            "spare": [list(place) for place in grouping.spare]}


def _places(value, where):
    if not isinstance(value, list) or not all(
            isinstance(place, list) and len(place) == 2 and all(type(number) is int for number in place)
            for place in value):
        raise GroupingError(f"{where} must be a list of [row, column] pairs of whole numbers")
    return tuple(tuple(place) for place in value)


def read(array, where):
    """A grouping from the [array] table of a sizing file, refused unless its check passes.

    An [array] with only rows, columns and order is a unary block of that switching order."""
    if not isinstance(array, dict):
        raise GroupingError(f"{where}: no [array] table, so the grouping is unknown")
    rows, columns = array.get("rows"), array.get("columns")
    if not all(type(value) is int and value >= 1 and value % 2 for value in (rows, columns)):
        raise GroupingError(f"{where}: [array] needs odd whole rows and columns, found {rows!r} by {columns!r}")
    if "groups" not in array and "order" in array:
        order = _places(array["order"], f"{where}: [array] order")
        units = len(order)
        bits = round(math.log2(units + 1))
        if 2 ** bits - 1 != units:
            raise GroupingError(f"{where}: [array] order holds {units} places, not 2^bits - 1")
        found = unary(order, rows, columns)
    else:
        architecture = array.get("architecture")
        if architecture not in ARCHITECTURES:
            raise GroupingError(f"{where}: [array] architecture = {architecture!r} is none of "
                                f"{', '.join(ARCHITECTURES)}")
        bits, unary_bits = array.get("bits"), array.get("unary_bits")
        if type(bits) is not int or type(unary_bits) is not int or not 0 <= unary_bits <= bits:
            raise GroupingError(f"{where}: [array] bits = {bits!r} and unary_bits = {unary_bits!r} are not whole "
                                "numbers with unary_bits <= bits")
        inputs = array.get("inputs")
        if not isinstance(inputs, list) or not all(isinstance(pin, str) for pin in inputs):
            raise GroupingError(f"{where}: [array] inputs must be a list of pin names")
        groups = array.get("groups")
        if not isinstance(groups, list):
            raise GroupingError(f"{where}: [array] groups must be a list of groups of [row, column] pairs")
        groups = tuple(_places(group, f"{where}: [array] groups[{index}]") for index, group in enumerate(groups))
        spare = _places(array.get("spare", []), f"{where}: [array] spare")
        found = Grouping(architecture, bits, unary_bits, rows, columns, tuple(inputs), groups, spare)
        expected = build(architecture, bits, unary_bits if architecture == "segmented" else None).inputs \
            if BITS[0] <= bits <= BITS[1] else None
        if expected is not None and found.inputs != expected:
            raise GroupingError(f"{where}: [array] inputs are not the pins of a {architecture} block of {bits} bits")
    failures = check(found)
    if failures:
        raise GroupingError(f"{where}: [array] grouping is refused: " + "; ".join(failures[:3])
                            + (f"; and {len(failures) - 3} more" if len(failures) > 3 else ""))
    return found
