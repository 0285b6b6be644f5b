import math
import tomllib
from pathlib import Path

import numpy as np

from huesteer import InputError
from huesteer.spice import ROOT, SpiceError, corners as spec_corners

MODELS = ROOT / "models" / "g5v0d10v5.toml"
KINDS = ("nfet", "pfet")

# TABLE LAYOUT
AXES = ("lengths", "vsb", "density", "vds")
TABLES = {  # name: axes after the length axis
    "vth": ("vsb",),
    "mu_cox": (),
    "vgs_unit": (),
    "vov": ("density",),
    "vdsat": ("density",),
    "gm_over_id": ("density",),
    "gds_over_id": ("vds",),
}
SETTINGS = ("width", "drain", "unit_current")


class Models:
    """Fitted DC tables of the g5v0d10v5 devices, queried by device, corner and length."""

    def __init__(self, tables, settings, source="models"):
        self.tables = tables
        self.source = source
        self.width = settings["width"]
        self.drain = settings["drain"]
        self.unit_current = settings["unit_current"]

    @classmethod
    def load(cls, path=MODELS, corners=None):
        """Read a models file written by the fit; every device needs every corner named in corners.

        Without corners the specification's corners are required.
        """
        path = Path(path)
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise InputError(f"{path}: models file not found (run huesteer fit --dc)") from None
        except OSError as error:
            raise InputError(f"{path}: can't read the models file: {error}") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise InputError(f"{path}: garbled models file: {error}") from None

        if corners is None:
            try:
                corners = list(spec_corners())
            except SpiceError as error:
                raise InputError(str(error)) from None

        fit = data.get("fit")
        if not isinstance(fit, dict):
            raise InputError(f"{path}: no [fit] table")
        settings = {}
        for name in SETTINGS:
            settings[name] = positive(fit.get(name), f"{path}: [fit] {name}")

        tables = {}
        for kind in KINDS:
            device = data.get(kind)
            if not isinstance(device, dict):
                raise InputError(f"{path}: no {kind} tables")
            missing = [corner for corner in corners if corner not in device]
            if missing:
                raise InputError(f"{path}: {kind} has no tables for corner {', '.join(missing)}")
            tables[kind] = {name: check_table(table, f"{path}: [{kind}.{name}]") for name, table in device.items()}
        lengths = {kind: {tuple(table["lengths"]) for table in tables[kind].values()} for kind in KINDS}
        for kind in KINDS:
            if len(lengths[kind]) != 1:
                raise InputError(f"{path}: {kind} corners were fitted at different lengths")
        return cls(tables, settings, str(path))

    # LISTINGS
    def corners(self):
        return list(self.tables[KINDS[0]])

    def lengths(self, kind):
        return list(self.table(kind, self.corners()[0])["lengths"])

    def table(self, kind, corner):
        if kind not in self.tables:
            raise InputError(f"{self.source}: unknown device '{kind}' (known: {', '.join(self.tables)})")
        if corner not in self.tables[kind]:
            raise InputError(f"{self.source}: no {kind} tables for corner '{corner}' "
                             f"(fitted: {', '.join(self.tables[kind])})")
        return self.tables[kind][corner]

    # QUERIES
    def vth(self, kind, corner, l, vsb=0.0):
        return self.lookup(kind, corner, "vth", l, vsb)

    def mu_cox(self, kind, corner, l):
        return self.lookup(kind, corner, "mu_cox", l)

    def vgs_unit(self, kind, corner, l):
        return self.lookup(kind, corner, "vgs_unit", l)

    def vov(self, kind, corner, l, density):
        return self.lookup(kind, corner, "vov", l, density)

    def vdsat(self, kind, corner, l, density):
        return self.lookup(kind, corner, "vdsat", l, density)

    def gm_over_id(self, kind, corner, l, density):
        return self.lookup(kind, corner, "gm_over_id", l, density)

    def gds_over_id(self, kind, corner, l, vds):
        return self.lookup(kind, corner, "gds_over_id", l, vds)

    def lookup(self, kind, corner, name, l, value=None):
        """Interpolate a table in log L and linearly along its second axis, never past the fitted range."""
        table = self.table(kind, corner)
        where = f"{kind} {corner} {name}"
        lower, fraction = locate(np.log(table["lengths"]), math.log(check_number(l, "L", where, positive=True)),
                                 "L", l, table["lengths"], where)
        rows = table[name][lower:lower + 2]
        if TABLES[name]:
            axis_name = TABLES[name][0]
            axis = table[axis_name]
            x = check_number(value, axis_name, where)
            index, part = locate(axis, x, axis_name, x, axis, where)
            rows = [row[index] + part * (row[min(index + 1, len(row) - 1)] - row[index]) for row in rows]
        if fraction == 0.0:
            return float(rows[0])
        return float(rows[0] + fraction * (rows[1] - rows[0]))


# HELPERS
def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise InputError(f"{where} must be a positive number, found {value!r}")
    return float(value)


def check_number(value, name, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise InputError(f"{where}: {name} must be a number, found {value!r}")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise InputError(f"{where}: {name} = {value} is not usable")
    return value


def locate(axis, x, name, shown, labels, where):
    """Index of the grid interval that holds x and the fraction of the way across it."""
    span = axis[-1] - axis[0]
    slack = 1e-9 * max(abs(axis[0]), abs(axis[-1]), span, 1e-30)
    if x < axis[0] - slack or x > axis[-1] + slack:
        raise InputError(f"{where}: {name} = {shown:g} is outside the fitted range {labels[0]:g} to {labels[-1]:g}")
    if len(axis) == 1:
        return 0, 0.0
    index = int(np.clip(np.searchsorted(axis, x, side="right") - 1, 0, len(axis) - 2))
    fraction = float(np.clip((x - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0))
    if fraction == 1.0:
        return index + 1, 0.0
    return index, fraction


def check_table(table, where):
    if not isinstance(table, dict):
        raise InputError(f"{where} is not a table")
    checked = {}
    for name in AXES:
        if name not in table:
            raise InputError(f"{where}: no {name} axis")
        checked[name] = as_array(table[name], f"{where} {name}", 1)
        if len(checked[name]) < 1 or np.any(np.diff(checked[name]) <= 0):
            raise InputError(f"{where}: the {name} axis must be non-empty and strictly rising")
    if np.any(checked["lengths"] <= 0):
        raise InputError(f"{where}: lengths must be positive")
    rows = len(checked["lengths"])
    for name, axes in TABLES.items():
        if name not in table:
            raise InputError(f"{where}: no {name} table")
        shape = (rows,) + tuple(len(checked[axis]) for axis in axes)
        checked[name] = as_array(table[name], f"{where} {name}", len(shape))
        if checked[name].shape != shape:
            raise InputError(f"{where}: {name} has shape {checked[name].shape}, expected {shape}")
    return checked


def as_array(value, where, dimensions):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise InputError(f"{where}: not a rectangular table of numbers") from None
    if array.ndim != dimensions or not np.all(np.isfinite(array)):
        raise InputError(f"{where}: expected a {dimensions}-dimensional table of finite numbers")
    return array


def vth_body(models, kind, corner, l, vsb):
    """Threshold with body effect, extended past the fitted V_SB range along its last slope."""
    try:
        return models.vth(kind, corner, l, vsb)
    except InputError:
        top = max(models.table(kind, corner)["vsb"])
        below = top - 0.2
        slope = (models.vth(kind, corner, l, top) - models.vth(kind, corner, l, below)) / (top - below)
        return models.vth(kind, corner, l, top) + slope * (vsb - top)
