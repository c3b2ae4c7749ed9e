import json
import math
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from .files import locked_corners

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdg", "cdd", "css",
              "cgsol", "cgdol", "cgbol", "cjd", "cjs", "vth", "vdsat", "sid", "sfl")
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdg", "cdd", "css",
             "cgsol", "cgdol", "cgbol", "cjd", "cjs", "sid", "sfl")
UNITS = {
    "id": "A/um", "gm": "S/um", "gds": "S/um", "gmb": "S/um",
    **{name: "F/um" for name in ("cgg", "cgs", "cgd", "cdg", "cdd", "css",
                                 "cgsol", "cgdol", "cgbol", "cjd", "cjs")},
    "vth": "V", "vdsat": "V", "sid": "A^2/Hz/um", "sfl": "A^2/Hz/um at 1 Hz",
    "vgs": "V", "vds": "V", "vsb": "V",
}
META = ("device", "length_um", "section", "temp_c", "supply_v", "width_um", "kit_version",
        "grid", "analysis", "command", "units")
AXES = ("vsb", "vds", "vgs")
LAYOUT = ("vsb", "vds", "quantity", "vgs")  # axes of the data file
DTYPE = np.dtype("<f4")
STENCIL = 4  # cubic across VDS and VSB
SAME = 1e-9
PATTERN = "*_*C_*V_L*.npy"  # data files of the tables, each with its .json beside it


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
    cdg: float  # F/um, intrinsic and drain overlap, -dQd/dVg
    cdd: float  # F/um, intrinsic, drain overlap and drain junction
    css: float  # F/um, intrinsic, source overlap and source junction
    sid: float  # A^2/Hz/um, thermal
    sfl: float  # A^2/Hz/um, flicker at 1 Hz


def _check_meta(meta, name):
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


def _check_axes(axes, meta, name):
    found = {}
    for key in AXES:
        values = np.asarray(axes[key])
        if values.dtype.kind not in "iuf":
            raise TableError(f"{name}: the {key} axis is not a list of numbers")
        if values.ndim != 1 or values.size < 2 or not np.all(np.diff(values) > 0):
            raise TableError(f"{name}: the {key} axis is not a rising list of values")
        if not np.all(np.isfinite(values)) or values[0] != 0:
            raise TableError(f"{name}: the {key} axis must start at 0 V")
        found[key] = values
    for key in ("vgs", "vds"):
        if abs(found[key][-1] - meta["supply_v"]) > 1e-6:
            raise TableError(f"{name}: the {key} axis does not end at the supply {meta['supply_v']} V")


def _check_values(arrays, name, where=""):
    """Every quantity finite, ID and cgg positive; arrays are (VSB, VDS, VGS) without the VDS = 0 row."""
    for key in QUANTITIES:
        if not np.all(np.isfinite(arrays[key])):
            raise TableError(f"{name}: {key} holds values that are not finite{where}")
    if np.any(arrays["id"] <= 0):
        raise TableError(f"{name}: ID is not positive at every VDS above 0{where}")
    if np.any(arrays["cgg"] <= 0):
        raise TableError(f"{name}: cgg is not positive everywhere{where}")


def _check_form(arrays, meta, name):
    missing = [key for key in (*QUANTITIES, *AXES) if key not in arrays]
    if missing:
        raise TableError(f"{name}: missing {', '.join(missing)}")
    _check_meta(meta, name)
    _check_axes(arrays, meta, name)
    shape = tuple(len(arrays[key]) for key in AXES)
    for key in QUANTITIES:
        values = np.asarray(arrays[key])
        if values.shape != shape:
            raise TableError(f"{name}: {key} has shape {values.shape}, expected {shape}")


def check(arrays, meta, name):
    """Raise TableError unless the arrays and metadata form a whole table."""
    _check_form(arrays, meta, name)
    values = {key: np.asarray(arrays[key]) for key in QUANTITIES}
    for key in QUANTITIES:
        if not np.all(np.isfinite(values[key])):
            raise TableError(f"{name}: {key} holds values that are not finite")
    _check_values({key: value[:, 1:, :] for key, value in values.items()}, name)


def write(path, arrays, meta):
    """Store a table at single precision, checked as stored, with its metadata and axes beside it.

    Both files are written in a staging folder and read back before they are renamed, the data
    file last, so a failed write leaves no table.
    """
    path = Path(path)
    _check_form(arrays, meta, path.name)
    values = np.stack([np.asarray(arrays[key], dtype=DTYPE) for key in QUANTITIES], axis=2)
    stored = {key: values[:, :, index, :] for index, key in enumerate(QUANTITIES)}
    check({**stored, **{key: arrays[key] for key in AXES}}, meta, path.name)
    header = {"layout": LAYOUT, "quantities": QUANTITIES,
              "axes": {key: [float(value) for value in arrays[key]] for key in AXES}, "meta": meta}

    staging = path.parent / f".{path.stem}.partial"
    data, sidecar = staging / path.name, (staging / path.name).with_suffix(".json")
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    try:
        np.save(data, values, allow_pickle=False)
        sidecar.write_text(json.dumps(header, indent=1))
        read(data)
        os.replace(sidecar, path.with_suffix(".json"))
        os.replace(data, path)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return path


def remove(path):
    """A table's data file and its metadata deleted, where they exist."""
    path = Path(path)
    path.unlink(missing_ok=True)
    path.with_suffix(".json").unlink(missing_ok=True)


# One Table per file and modification for the whole process. A Table maps its data file and reads
# only the slices that its lookups need, so it holds a few MB at most.
LOADED = {}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table file {path}")
    stamps = tuple((stat.st_mtime_ns, stat.st_size)
                   for stat in (candidate.stat() for candidate in (path, path.with_suffix(".json"))
                                if candidate.is_file()))
    key = (str(path.resolve()), stamps)
    if key not in LOADED:
        LOADED[key] = read(path)
    return LOADED[key]


def read(path):
    """A table opened from its files, with its header, shape, metadata and axes checked.

    The values themselves were checked when the table was written, and each lookup checks the
    slice it reads. Reading every value here would page the whole table into memory.
    """
    path = Path(path)
    try:
        values = np.lib.format.open_memmap(path, mode="r")
    except (OSError, ValueError, EOFError) as error:
        raise TableError(f"{path} is not a readable table: {error}") from error
    sidecar = path.with_suffix(".json")
    try:
        header = json.loads(sidecar.read_text())
    except FileNotFoundError:
        raise TableError(f"{path} has no metadata ({sidecar.name} is missing)") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: garbled metadata in {sidecar.name}: {error}") from error
    if not isinstance(header, dict) or not all(isinstance(header.get(key), kind) for key, kind in (
            ("meta", dict), ("axes", dict), ("quantities", list), ("layout", list))):
        raise TableError(f"{path}: garbled metadata in {sidecar.name}")
    if tuple(header["layout"]) != LAYOUT:
        raise TableError(f"{path}: data laid out as {header['layout']}, not {list(LAYOUT)}")

    quantities, axes, meta = header["quantities"], header["axes"], header["meta"]
    missing = [key for key in QUANTITIES if key not in quantities] + [key for key in AXES if key not in axes]
    if missing:
        raise TableError(f"{path}: missing {', '.join(missing)}")
    for key in AXES:
        if not isinstance(axes[key], list) or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) for value in axes[key]):
            raise TableError(f"{path}: the {key} axis is not a list of numbers")
    _check_meta(meta, path)
    _check_axes(axes, meta, path)
    if values.dtype != DTYPE or not values.flags.c_contiguous:
        raise TableError(f"{path}: the data are {values.dtype} in "
                         f"{'C' if values.flags.c_contiguous else 'Fortran'} order, not {DTYPE} in C order")
    shape = (len(axes["vsb"]), len(axes["vds"]), len(quantities), len(axes["vgs"]))
    if values.shape != shape:
        raise TableError(f"{path}: the data have shape {values.shape}, expected {shape}")
    index = {key: quantities.index(key) for key in QUANTITIES}
    return Table(path, meta, axes, values, index)


def key(device, section, temp, supply):
    return f"{device}_{section}_{temp:g}C_{supply:g}V"


def table_name(device, section, temp, supply, length):
    return f"{key(device, section, temp, supply)}_L{length:g}.npy"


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

    others = [table for table in map(load, sorted(folder.glob(f"{device}_{section}_*C_*V_L*.npy")))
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
    def __init__(self, path, meta, axes, values, index):
        self.path = Path(path)
        self.meta = meta
        self.device = meta["device"]
        self.length = float(meta["length_um"])
        self.section = meta["section"]
        self.temp = float(meta["temp_c"])
        self.supply = float(meta["supply_v"])
        self.width = float(meta["width_um"])
        self.vsb, self.vds, self.vgs = (np.asarray(axes[key], dtype=float) for key in AXES)
        self.values = values  # (VSB, VDS, quantity, VGS), mapped
        self.index = index
        self.data = {key: values[:, :, column, :] for key, column in index.items()}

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
        block = np.array(self.values[rows[0]:rows[-1] + 1, columns[0]:columns[-1] + 1], dtype=float)
        data = {key: block[:, :, column] for key, column in self.index.items()}
        _check_values(data, self.path.name, f" near VDS {vds:g} V, VSB {vsb:g} V")

        # Every quantity is interpolated in the form that varies smoothly with VGS, VDS and VSB.
        # The current and the noise densities span many decades, so they are interpolated as logs.
        with np.errstate(divide="ignore", invalid="ignore"):
            smooth = {
                "log_id": np.log(data["id"]),
                "gmid": data["gm"] / data["id"],
                "log_gds": np.log(data["gds"]),
                "gmbid": data["gmb"] / data["id"],
                "cgg": data["cgg"] + data["cgsol"] + data["cgdol"] + data["cgbol"],
                "cgs": data["cgs"] + data["cgsol"],
                "cgd": data["cgd"] + data["cgdol"],
                "cdg": data["cdg"] + data["cgdol"],
                "cdd": data["cdd"] + data["cgdol"] + data["cjd"],
                "css": data["css"] + data["cgsol"] + data["cjs"],
                "vth": data["vth"],
                "vdsat": data["vdsat"],
                "log_sid": np.log(data["sid"]),
                "log_sfl": np.log(data["sfl"]),
            }
            weights = np.outer(row_weights, column_weights)
            return {key: np.tensordot(weights, value, axes=2) for key, value in smooth.items()}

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
            "cdg": values["cdg"],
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
