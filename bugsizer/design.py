import math
from dataclasses import dataclass, field
from pathlib import Path

from .files import read_toml

# KIT LIMITS
MOS_KINDS = {"sg13_hv_pmos", "sg13_hv_nmos"}
PASSIVE_KINDS = {"cap_cmim", "rppd"}
MIN_LENGTH_UM = {"sg13_hv_pmos": 0.40, "sg13_hv_nmos": 0.45}
MAX_LENGTH_UM = 10.0  # valid range of the HV models
MIN_FINGER_UM = 0.30
GRID_UM = 0.01
CMIM_MAX_UNIT_PF = 8.0
CMIM_FF_PER_UM2 = 1.5

# DESIGN RULES OF THE BLOCK
PAIR_MAX_FINGERS = 24
CORE_DEVICES = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8")
CORE_PASSIVES = ("CC", "RC")
MATCHED = (("M1", "M2"), ("M3", "M4"))
MIRRORED = ("M6", "M7", "M8")
EXPECTED_KIND = {
    "M1": "sg13_hv_pmos", "M2": "sg13_hv_pmos",
    "M3": "sg13_hv_nmos", "M4": "sg13_hv_nmos", "M5": "sg13_hv_nmos",
    "M6": "sg13_hv_pmos", "M7": "sg13_hv_pmos", "M8": "sg13_hv_pmos",
    "CC": "cap_cmim", "RC": "rppd",
    "MU": "sg13_hv_pmos", "MS": "sg13_hv_pmos", "MIP": "sg13_hv_pmos", "MIN": "sg13_hv_nmos",
}
TRIM_DEVICES = ("MU", "MS", "MIP", "MIN")  # unit sources, switches, the inverters' PMOS and NMOS
CURRENTS = ("ibias_ua", "i0_ua", "i5_ua")
LOCKED_LOADS = (1e-12, 10e-12)  # F, those of the locked phase margin row, for a typed point that names none


class DesignError(ValueError):
    """A design point that can't be used, with the reason."""


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    w_um: float
    l_um: float
    fingers: int
    units: int

    @property
    def unit_w_um(self):
        return self.w_um / self.units

    @property
    def ng(self):
        return self.fingers // self.units

    @property
    def finger_w_um(self):
        return self.w_um / self.fingers


@dataclass(frozen=True)
class Passive:
    name: str
    kind: str
    w_um: float
    l_um: float
    units: int
    bends: int = 0


@dataclass
class Design:
    path: Path
    devices: dict
    passives: dict
    currents: dict
    predictions: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)
    trim: dict = field(default_factory=dict)   # the trim DAC's table, empty without one
    loads: tuple = LOCKED_LOADS   # F, the CL it was sized for, lightest first

    def mos(self, name):
        return self.devices[name]


def _number(where, table, key, kind=float, positive=True):
    if key not in table:
        raise DesignError(f"{where}: missing field '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: field '{key}' is not a number: {value!r}")
    if kind is int and (not isinstance(value, int)):
        raise DesignError(f"{where}: field '{key}' must be a whole number, not {value!r}")
    if isinstance(value, float) and not math.isfinite(value):
        raise DesignError(f"{where}: field '{key}' is not finite: {value!r}")
    if positive and value <= 0:
        raise DesignError(f"{where}: field '{key}' must be positive, not {value!r}")
    return kind(value)


def _on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def _read_mos(name, table):
    where = f"device {name}"
    kind = table.get("kind")
    if kind is None:
        raise DesignError(f"{where}: missing field 'kind'")
    if kind not in MOS_KINDS:
        raise DesignError(f"{where}: unknown kind {kind!r} (expected one of {sorted(MOS_KINDS)})")
    if kind != EXPECTED_KIND[name]:
        raise DesignError(f"{where}: kind {kind!r} does not fit its role, which needs {EXPECTED_KIND[name]}")
    w = _number(where, table, "w_um")
    l = _number(where, table, "l_um")
    fingers = _number(where, table, "fingers", int)
    units = _number(where, table, "units", int)
    if l < MIN_LENGTH_UM[kind] - 1e-9:
        raise DesignError(f"{where}: length {l} um is below the kit's minimum of {MIN_LENGTH_UM[kind]} um for {kind}")
    if l > MAX_LENGTH_UM + 1e-9:
        raise DesignError(f"{where}: length {l} um is above the kit's maximum of {MAX_LENGTH_UM} um for {kind}")
    if fingers % units:
        raise DesignError(f"{where}: {fingers} fingers do not divide into {units} equal units")
    mos = Mos(name, kind, w, l, fingers, units)
    if mos.finger_w_um < MIN_FINGER_UM - 1e-9:
        raise DesignError(f"{where}: finger width {mos.finger_w_um:.3f} um is below {MIN_FINGER_UM} um")
    if not _on_grid(mos.finger_w_um) or not _on_grid(l):
        raise DesignError(f"{where}: finger width {mos.finger_w_um:.4f} um and length {l} um must be multiples of {GRID_UM} um")
    return mos


def _read_passive(name, table):
    where = f"device {name}"
    kind = table.get("kind")
    if kind is None:
        raise DesignError(f"{where}: missing field 'kind'")
    if kind != EXPECTED_KIND[name]:
        raise DesignError(f"{where}: kind {kind!r} does not fit its role, which needs {EXPECTED_KIND[name]}")
    w = _number(where, table, "w_um")
    l = _number(where, table, "l_um")
    units = _number(where, table, "units", int)
    bends = _number(where, table, "bends", int, positive=False) if "bends" in table else 0
    if not _on_grid(w) or not _on_grid(l):
        raise DesignError(f"{where}: w_um and l_um must be multiples of {GRID_UM} um")
    if kind == "cap_cmim" and w * l * CMIM_FF_PER_UM2 / 1000 > CMIM_MAX_UNIT_PF:
        raise DesignError(f"{where}: a cmim unit of {w} x {l} um is over {CMIM_MAX_UNIT_PF} pF")
    if kind == "rppd" and units != 1:
        raise DesignError(f"{where}: RC must be one rppd body")
    return Passive(name, kind, w, l, units, bends)


def load(path):
    """Read and check a design point file."""
    path = Path(path)
    data = read_toml(path, DesignError, "design point")
    tables = data.get("device")
    if not isinstance(tables, dict):
        raise DesignError(f"{path}: no [device.*] tables")
    for name in tables:
        if name not in EXPECTED_KIND:
            raise DesignError(f"{path}: unknown device {name!r}")
    devices, passives = {}, {}
    for name in CORE_DEVICES + CORE_PASSIVES:
        if name not in tables:
            raise DesignError(f"{path}: device {name} is missing")
        if not isinstance(tables[name], dict):
            raise DesignError(f"{path}: device {name} is not a table")
    try:
        for name in CORE_DEVICES:
            devices[name] = _read_mos(name, tables[name])
        for name in CORE_PASSIVES:
            passives[name] = _read_passive(name, tables[name])
        for left, right in MATCHED:
            a, b = devices[left], devices[right]
            if (a.w_um, a.l_um, a.fingers, a.units) != (b.w_um, b.l_um, b.fingers, b.units):
                raise DesignError(f"{left} and {right} must be drawn alike")
        unit = {(round(devices[name].unit_w_um, 6), devices[name].l_um, devices[name].ng) for name in MIRRORED}
        if len(unit) > 1:
            raise DesignError("M6, M7 and M8 must be built from one unit (the same unit width, length and ng)")
        for name in ("M1", "M2"):
            if devices[name].fingers > PAIR_MAX_FINGERS:
                raise DesignError(
                    f"device {name}: {devices[name].fingers} fingers per side in the input pair, "
                    f"at most {PAIR_MAX_FINGERS} (one finger cut to half must move the merged width by over 2%)")
        present = [name for name in TRIM_DEVICES if name in tables]
        if present and len(present) != len(TRIM_DEVICES):
            raise DesignError(f"the trim DAC needs every one of {', '.join(TRIM_DEVICES)}, not only "
                              f"{', '.join(present)}")
        trim = {}
        if present:
            for name in TRIM_DEVICES:
                if not isinstance(tables[name], dict):
                    raise DesignError(f"device {name} is not a table")
                devices[name] = _read_mos(name, tables[name])
            trim = data.get("trim")
            if not isinstance(trim, dict):
                raise DesignError("the trim DAC's devices need a [trim] table")
            trim = {key: _number("trim", trim, key) for key in ("unit_ua", "lsb_mv")} | {
                "reset_code": _number("trim", trim, "reset_code", int)}
            if devices["MU"].units != 15 or devices["MS"].units != 8 or devices["MIP"].units != 4 \
                    or devices["MIN"].units != 4:
                raise DesignError("the 4-bit trim DAC takes 15 unit sources, 8 switches and 4 inverters")
        elif "trim" in data:
            raise DesignError("a [trim] table without the trim DAC's devices")
        currents = data.get("current")
        if not isinstance(currents, dict):
            raise DesignError("no [current] table")
        currents = {key: _number("current", currents, key) for key in CURRENTS}
        loads = _loads(data.get("design", {}))
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None
    return Design(path, devices, passives, currents,
                  data.get("prediction", {}), data.get("note", {}), trim, loads)


def _loads(table):
    """The loads of [design] loads_pf in farads, lightest first, or the locked ones when it names none."""
    if not isinstance(table, dict):
        raise DesignError("[design] is not a table")
    if "loads_pf" not in table:
        return LOCKED_LOADS
    values = table["loads_pf"]
    if not isinstance(values, list) or not values:
        raise DesignError(f"[design] loads_pf must be a list of loads in pF, not {values!r}")
    found = [_number("design", {"loads_pf": value}, "loads_pf") for value in values]
    if found != sorted(set(found)):
        raise DesignError(f"[design] loads_pf must rise and name each load once, not {values!r}")
    return tuple(value * 1e-12 for value in found)


# DRAWING RULES
PAIR_FINGER_UM = 15.0        # widest finger before another is added
MOS_FINGER_UM = 10.0
CMIM_UNIT_PF = 5.0
CMIM_AREA_FF = 1.5           # per um2
CMIM_EDGE_FF = 0.04          # per um
RPPD_WIDTH_UM = 4.0
RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM_UM = 35.0      # each head, divided by the width
RPPD_WIDTH_GROWTH_UM = 0.006
MIRROR_ERROR = 0.02          # largest ratio error of M6 and M7 against M8
MIRROR_SPLITS = 64           # most units tried for M8


def _snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 4)


def _mos(role, width_um, length_um, fingers, units):
    kind = EXPECTED_KIND[role]
    length = max(_snap(length_um), MIN_LENGTH_UM[kind])
    finger = max(_snap(width_um / fingers), MIN_FINGER_UM)
    return {"kind": kind, "w_um": round(finger * fingers, 4), "l_um": length,
            "fingers": fingers, "units": units}


def _fingers(width_um, widest, step):
    return max(step, step * math.ceil(width_um / widest / step))


def draw(walk):
    """Drawable devices of the design point from the walk's widths and lengths."""
    size = {role: (width * 1e6, length * 1e6) for role, (width, length) in walk.devices.items()}
    devices = {}

    # PAIR AND MIRROR, two fingers a unit and an even count of units, so that each side has as
    # many units in both rows and the sides share a centroid in x and y
    for roles in (("M1", "M2"), ("M3", "M4")):
        width, length = size[roles[0]]
        fingers = _fingers(width, PAIR_FINGER_UM, 4)
        if roles[0] == "M1" and fingers > PAIR_MAX_FINGERS:
            fingers = PAIR_MAX_FINGERS
        for role in roles:
            devices[role] = _mos(role, width, length, fingers, fingers // 2)

    # SECOND STAGE, four fingers a unit
    width, length = size["M5"]
    fingers = _fingers(width, MOS_FINGER_UM, 4)
    devices["M5"] = _mos("M5", width, length, fingers, fingers // 4)

    # PMOS SOURCES, one unit for M6, M7 and M8
    width8, length = size["M8"]
    for split in range(1, MIRROR_SPLITS + 1):
        unit = width8 / split
        counts = {role: max(1, round(size[role][0] / unit)) for role in ("M6", "M7")}
        if all(abs(counts[role] * unit / size[role][0] - 1) <= MIRROR_ERROR for role in counts):
            break
    else:
        raise DesignError(f"M6 and M7 are no whole multiple, within {MIRROR_ERROR:.0%}, of any of "
                          f"{MIRROR_SPLITS} splits of M8")
    counts["M8"] = split
    ng = max(1, math.ceil(unit / MOS_FINGER_UM))
    finger = max(_snap(unit / ng), MIN_FINGER_UM)
    for role in ("M6", "M7", "M8"):
        devices[role] = _mos(role, finger * ng * counts[role], length, ng * counts[role], counts[role])

    # MILLER CAPACITOR, square cmim units
    total_ff = walk.values["CC"] * 1e15
    units = max(1, math.ceil(total_ff / (CMIM_UNIT_PF * 1000)))
    each = total_ff / units
    side = (-4 * CMIM_EDGE_FF + math.sqrt((4 * CMIM_EDGE_FF) ** 2 + 4 * CMIM_AREA_FF * each)) / (2 * CMIM_AREA_FF)
    devices["CC"] = {"kind": "cap_cmim", "w_um": _snap(side), "l_um": _snap(side), "units": units}

    # NULLING RESISTOR, one straight rppd
    resistance = walk.values["RC"]
    heads = 2 * RPPD_HEAD_OHM_UM / RPPD_WIDTH_UM
    length = (resistance - heads) * (RPPD_WIDTH_UM + RPPD_WIDTH_GROWTH_UM) / RPPD_SHEET_OHM
    devices["RC"] = {"kind": "rppd", "w_um": RPPD_WIDTH_UM, "l_um": max(_snap(length), 0.5), "units": 1}
    return devices


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return repr(float(f"{value:.6g}"))
    return str(value)


def from_walk(walk, command, model, inputs=None):
    """The text of a design point file for a sizing walk, with the inputs that made it."""
    lines = [f"# Generated by {command}", "[design]", f'model = "{model}"', f"passes = {walk.passes}"]
    lines.append("loads_pf = [" + ", ".join(_value(load * 1e12) for load in walk.loads) + "]")
    for role, (length, count) in sorted(walk.held.items()):
        lines.append(f"held_l{role[1]}_um = {_value(length)}   # from pass {count}, after a cycle of lengths")
    lines += [f"{key} = {_value(value)}" for key, value in (inputs or {}).items()]
    lines.append("")
    for role, table in draw(walk).items():
        lines.append(f"[device.{role}]")
        lines += [f"{key} = {_value(value)}" for key, value in table.items()]
        lines.append("")
    lines.append("[current]")
    lines.append(f"ibias_ua = {_value(walk.values['IB'] * 1e6)}")
    lines.append(f"i0_ua = {_value(walk.values['I0'] * 1e6)}")
    lines.append(f"i5_ua = {_value(walk.values['I5'] * 1e6)}")
    lines.append("")
    if walk.trim:
        for role, table in walk.trim["devices"].items():
            lines.append(f"[device.{role}]")
            lines += [f"{key} = {_value(value)}" for key, value in table.items()]
            lines.append("")
        lines.append("[trim]")
        lines += [f"{key} = {_value(walk.trim[key])}" for key in ("unit_ua", "lsb_mv", "reset_code")]
        lines.append("")
    lines.append("[prediction.walk]")
    for symbol in ("gm1", "gm5"):
        lines.append(f"{symbol}_ms = {_value(walk.values[symbol] * 1e3)}")
    lines.append(f"rc_ohm = {_value(walk.values['RC'])}")
    lines.append(f"c1_pf = {_value(walk.values['C1'] * 1e12)}")
    lines += [f"{name} = {_value(float(value))}" for name, value in walk.own.items()]
    lines.append("")
    for corner, values in walk.predictions.items():
        lines.append(f"[prediction.{corner}]")
        lines += [f"{name} = {_value(float(value))}" for name, value in values.items()]
        lines.append("")
    for hypothesis in walk.hypotheses:
        lines.append("[[hypothesis]]")
        lines.append(f'name = "{hypothesis.name}"')
        if hypothesis.corner:
            lines.append(f'corner = "{hypothesis.corner}"')
        lines.append(f'assumed = "{hypothesis.assumed}"')
        lines.append(f"found = {_value(float(hypothesis.found))}")
        lines.append(f"limit = {_value(float(hypothesis.limit))}")
        lines.append(f"margin = {_value(float(hypothesis.margin))}")
        lines.append(f'status = "{"FAILED" if hypothesis.failed else "holds"}"')
        lines.append("")
    return "\n".join(lines)
