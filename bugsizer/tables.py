import json
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from .files import locked_corners

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "css",
              "cgsol", "cgdol", "cgbol", "cjd", "cjs", "vth", "vdsat", "sid", "sfl")
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "css",
             "cgsol", "cgdol", "cgbol", "cjd", "cjs", "sid", "sfl")
UNITS = {
    "id": "A/um", "gm": "S/um", "gds": "S/um", "gmb": "S/um",
    **{name: "F/um" for name in ("cgg", "cgs", "cgd", "cdd", "css",
                                 "cgsol", "cgdol", "cgbol", "cjd", "cjs")},
    "vth": "V", "vdsat": "V", "sid": "A^2/Hz/um", "sfl": "A^2/Hz/um at 1 Hz",
    "vgs": "V", "vds": "V", "vsb": "V",
}
META = ("device", "length_um", "section", "temp_c", "supply_v", "width_um", "kit_version",
        "grid", "analysis", "command", "units")
AXES = ("vsb", "vds", "vgs")
STENCIL = 4  # cubic across VDS and VSB
SAME = 1e-9
PATTERN = "*_*C_*V_L*.npz"  # file names of the tables


class TableError(ValueError):
    """A table that is unreadable, or a lookup that the table can't answer."""


@dataclass(frozen=True)
class Point:
    """Quantities of one device at one gm/ID, VDS and VSB, all voltages as magnitudes."""
    gmid: float  # 1/V
    vgs: float  # V
    vth: float  # V
    vdsat: float  # V
    density: float  # ID/W, A/um
    gain: float  # gm/gds
    ft: float  # Hz, gm / (2 pi cgg)
    gmb_gm: float
    cgg: float  # F/um, intrinsic and gate overlaps to source, drain and bulk
    cgs: float  # F/um, intrinsic and source overlap
    cgd: float  # F/um, intrinsic and drain overlap
    cdd: float  # F/um, intrinsic, drain overlap and drain junction
    css: float  # F/um, intrinsic, source overlap and source junction
    sid: float  # A^2/Hz/um, thermal
    sfl: float  # A^2/Hz/um, flicker at 1 Hz


def check(arrays, meta, name):
    """Raise TableError unless the arrays and metadata form a whole table."""
    missing = [key for key in (*QUANTITIES, *AXES) if key not in arrays]
    if missing:
        raise TableError(f"{name}: missing {', '.join(missing)}")
    absent = [key for key in META if key not in meta]
    if absent:
        raise TableError(f"{name}: metadata lacks {', '.join(absent)}")
    for key in ("length_um", "temp_c", "supply_v", "width_um"):
        value = meta[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{name}: metadata {key} is {value!r}, not a number")
    for key in ("device", "section", "kit_version", "command"):
        if not isinstance(meta[key], str):
            raise TableError(f"{name}: metadata {key} is {meta[key]!r}, not text")
    for key in AXES:
        values = np.asarray(arrays[key], dtype=float)
        if values.ndim != 1 or values.size < 2 or not np.all(np.diff(values) > 0):
            raise TableError(f"{name}: the {key} axis is not a rising list of values")
        if not np.all(np.isfinite(values)) or values[0] != 0:
            raise TableError(f"{name}: the {key} axis must start at 0 V")
    shape = tuple(len(arrays[key]) for key in AXES)
    for key in QUANTITIES:
        values = np.asarray(arrays[key])
        if values.shape != shape:
            raise TableError(f"{name}: {key} has shape {values.shape}, expected {shape}")
        if not np.all(np.isfinite(values)):
            raise TableError(f"{name}: {key} holds values that are not finite")
    conducting = np.asarray(arrays["id"])[:, 1:, :]
    if np.any(conducting <= 0):
        raise TableError(f"{name}: ID is not positive at every VDS above 0")
    if np.any(np.asarray(arrays["cgg"]) <= 0):
        raise TableError(f"{name}: cgg is not positive everywhere")
    for key in ("vgs", "vds"):
        if abs(arrays[key][-1] - meta["supply_v"]) > 1e-6:
            raise TableError(f"{name}: the {key} axis does not end at the supply {meta['supply_v']} V")


# One Table per file and modification for the whole process: a table holds about 50 MB, and the
# walk reads each of the 100 tables many times and from several models.
LOADED = {}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table file {path}")
    stat = path.stat()
    key = (str(path.resolve()), stat.st_mtime_ns, stat.st_size)
    if key not in LOADED:
        LOADED[key] = read(path)
    return LOADED[key]


def read(path):
    """A table read from its file and checked, not kept."""
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {key: np.array(data[key]) for key in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path} is not a readable table: {error}") from error
    if "meta" not in arrays:
        raise TableError(f"{path} has no metadata")
    try:
        meta = json.loads(str(arrays.pop("meta")))
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: garbled metadata: {error}") from error
    if not isinstance(meta, dict):
        raise TableError(f"{path}: garbled metadata")
    check(arrays, meta, path)
    return Table(path, meta, arrays)


def key(device, section, temp, supply):
    return f"{device}_{section}_{temp:g}C_{supply:g}V"


def table_name(device, section, temp, supply, length):
    return f"{key(device, section, temp, supply)}_L{length:g}.npz"


def _condition(temp, supply):
    return f"{temp:g} C and {supply:g} V"


def number(value, what, error=None):
    """A finite number, or `error` (TableError unless given) naming what it should have been."""
    try:
        found = float(value)
    except (TypeError, ValueError):
        found = math.nan
    if isinstance(value, bool) or not math.isfinite(found):
        raise (error or TableError)(f"{what} {value!r} is not a number")
    return found


def find(folder, device, length, section, temp, supply):
    """The table of one device, length and section in a folder, refused at another temperature or supply."""
    length, temp, supply = (number(value, name) for value, name in
                            ((length, "L"), (temp, "temperature"), (supply, "supply")))
    folder = Path(folder)
    path = folder / table_name(device, section, temp, supply, length)
    if path.is_file():
        table = load(path)
        if (table.device != device or table.section != section or abs(table.length - length) > SAME
                or abs(table.temp - temp) > SAME or abs(table.supply - supply) > SAME):
            raise TableError(f"{path} holds {table.device} {table.section} L {table.length:g} um at "
                             f"{_condition(table.temp, table.supply)}, not what its name says")
        return table

    others = [table for table in map(load, sorted(folder.glob(f"{device}_{section}_*C_*V_L*.npz")))
              if table.device == device and table.section == section]
    found = sorted({(table.temp, table.supply) for table in others if abs(table.length - length) < SAME})
    if found:
        raise TableError(f"the {device} L {length:g} um {section} tables in {folder} are at "
                         f"{', '.join(_condition(*pair) for pair in found)}, not {_condition(temp, supply)}; "
                         "a table is never used at another temperature or supply")
    lengths = sorted({table.length for table in others})
    raise TableError(f"no {device} {section} table for L {length:g} um in {folder} "
                     f"(lengths there: {', '.join(f'{value:g}' for value in lengths) or 'none'})")


def for_corner(folder, device, length, corner):
    """The table of one device and length at a locked sign-off corner, found by the corner's name."""
    try:
        corners = locked_corners()
    except ValueError as error:
        raise TableError(str(error)) from None
    if corner not in corners:
        raise TableError(f"no locked sign-off corner {corner!r} "
                         f"(the locked corners are {', '.join(corners)})")
    found = corners[corner]
    temp = number(found.get("temp"), f"locked corner {corner!r}: temperature")
    supply = number(found.get("vdd"), f"locked corner {corner!r}: supply")
    return find(folder, device, length, f"mos_{found.get('process')}", temp, supply)


def _stencil(values, x, name, low):
    """Grid indices and Lagrange weights that interpolate at x, cubic where the grid allows."""
    if not values[low] - SAME <= x <= values[-1] + SAME:
        raise TableError(f"{name} {x:g} V is outside the table's grid "
                         f"({values[low]:g} V to {values[-1]:g} V)")
    exact = np.flatnonzero(np.abs(values - x) < SAME)
    if exact.size:
        return [int(exact[0])], [1.0]
    count = min(STENCIL, len(values) - low)
    start = int(np.searchsorted(values, x)) - count // 2
    start = max(low, min(start, len(values) - count))
    indices = list(range(start, start + count))
    weights = []
    for i in indices:
        weight = 1.0
        for j in indices:
            if j != i:
                weight *= (x - values[j]) / (values[i] - values[j])
        weights.append(weight)
    return indices, weights


class Table:
    def __init__(self, path, meta, arrays):
        self.path = Path(path)
        self.meta = meta
        self.device = meta["device"]
        self.length = float(meta["length_um"])
        self.section = meta["section"]
        self.temp = float(meta["temp_c"])
        self.supply = float(meta["supply_v"])
        self.width = float(meta["width_um"])
        self.vsb, self.vds, self.vgs = (np.asarray(arrays[key], dtype=float) for key in AXES)
        data = {key: np.asarray(arrays[key], dtype=float) for key in QUANTITIES}

        # Every quantity is kept in the form that varies smoothly with VGS, VDS and VSB. The
        # current and the noise densities span many decades, so they are interpolated as logs.
        with np.errstate(divide="ignore", invalid="ignore"):
            self.smooth = {
                "log_id": np.log(data["id"]),
                "gmid": data["gm"] / data["id"],
                "log_gds": np.log(data["gds"]),
                "gmbid": data["gmb"] / data["id"],
                "cgg": data["cgg"] + data["cgsol"] + data["cgdol"] + data["cgbol"],
                "cgs": data["cgs"] + data["cgsol"],
                "cgd": data["cgd"] + data["cgdol"],
                "cdd": data["cdd"] + data["cgdol"] + data["cjd"],
                "css": data["css"] + data["cgsol"] + data["cjs"],
                "vth": data["vth"],
                "vdsat": data["vdsat"],
                "log_sid": np.log(data["sid"]),
                "log_sfl": np.log(data["sfl"]),
            }
        self.data = data

    def __repr__(self):
        return (f"Table({self.device}, L {self.length:g} um, {self.section}, {self.temp:g} C, "
                f"{self.supply:g} V, {self.path.name})")

    def _where(self, vds, vsb):
        return f"at VDS {vds:g} V, VSB {vsb:g} V ({self.path.name})"

    def _smooth_curve(self, vds, vsb):
        """Smooth quantities against VGS at a VDS and VSB, cubic across the grid's VDS and VSB."""
        # The VDS = 0 row carries no current, so a lookup starts at the grid's second VDS.
        rows, row_weights = _stencil(self.vsb, vsb, "VSB", 0)
        columns, column_weights = _stencil(self.vds, vds, "VDS", 1)
        curve = {}
        for key, values in self.smooth.items():
            total = 0.0
            for i, row_weight in zip(rows, row_weights):
                for j, column_weight in zip(columns, column_weights):
                    total = total + row_weight * column_weight * values[i, j]
            curve[key] = total
        return curve

    def _branch(self, curve, vds, vsb):
        """Indices from the gm/ID peak up the VGS axis while gm/ID keeps falling."""
        gmid = curve["gmid"]
        if not np.any(np.isfinite(gmid)):
            raise TableError(f"no finite gm/ID {self._where(vds, vsb)}")
        peak = int(np.nanargmax(gmid))
        end = peak
        while end + 1 < len(gmid) and gmid[end + 1] < gmid[end]:
            end += 1
        if end - peak < 3:
            raise TableError(f"gm/ID falls over only {end - peak + 1} VGS points "
                             f"{self._where(vds, vsb)}")
        return np.arange(peak, end + 1)

    def reach(self, vds, vsb=0.0):
        """Greatest and least gm/ID that a lookup at this VDS and VSB can use."""
        curve = self._smooth_curve(vds, vsb)
        branch = self._branch(curve, vds, vsb)
        return float(curve["gmid"][branch[0]]), float(curve["gmid"][branch[-1]])

    @staticmethod
    def _derive(values):
        density = np.exp(values["log_id"])
        gm = values["gmid"] * density
        return {
            "gmid": values["gmid"],
            "vgs": values["vgs"],
            "vth": values["vth"],
            "vdsat": values["vdsat"],
            "density": density,
            "gain": gm / np.exp(values["log_gds"]),
            "ft": gm / (2 * math.pi * values["cgg"]),
            "gmb_gm": values["gmbid"] / values["gmid"],
            "cgg": values["cgg"],
            "cgs": values["cgs"],
            "cgd": values["cgd"],
            "cdd": values["cdd"],
            "css": values["css"],
            "sid": np.exp(values["log_sid"]),
            "sfl": np.exp(values["log_sfl"]),
        }

    def at_gmid(self, gmid, vds, vsb=0.0):
        """The device at a gm/ID (1/V), VDS and VSB (V, magnitudes), interpolated, never extrapolated."""
        if not gmid > 0:
            raise TableError(f"gm/ID must be positive, not {gmid!r}")
        curve = self._smooth_curve(vds, vsb)
        branch = self._branch(curve, vds, vsb)
        ratio = curve["gmid"][branch]
        if gmid > ratio[0]:
            raise TableError(f"gm/ID {gmid:g} is above the {self.length:g} um {self.device} "
                             f"table's reach {ratio[0]:.4g} {self._where(vds, vsb)}")
        if gmid < ratio[-1]:
            raise TableError(f"gm/ID {gmid:g} is below the {self.length:g} um {self.device} "
                             f"table's least value {ratio[-1]:.4g} {self._where(vds, vsb)}")

        names = list(curve)
        stacked = np.stack([curve[key][branch] for key in names], axis=1)
        if not np.all(np.isfinite(stacked)):
            raise TableError(f"gds or a noise density is not positive on the gm/ID branch "
                             f"{self._where(vds, vsb)}")
        vgs = self.vgs[branch]
        spline = CubicSpline(vgs, stacked, axis=0)
        column = names.index("gmid")
        k = min(max(int(np.searchsorted(-ratio, -gmid)), 1), branch.size - 1)
        root = brentq(lambda value: spline(value)[column] - gmid, vgs[k - 1], vgs[k], xtol=1e-9)
        values = dict(zip(names, spline(root)))
        values["vgs"] = root
        values["gmid"] = gmid
        return Point(**{key: float(value) for key, value in self._derive(values).items()})

    def curve(self, vds, vsb=0.0):
        """Derived quantities along the falling gm/ID branch at a VDS and VSB, for plots."""
        curve = self._smooth_curve(vds, vsb)
        branch = self._branch(curve, vds, vsb)
        values = {key: value[branch] for key, value in curve.items()}
        values["vgs"] = self.vgs[branch]
        return self._derive(values)
