import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import mismatch, ngspice, passives, tables
from .design import EXPECTED_KIND, MAX_LENGTH_UM, MIN_LENGTH_UM
from .files import locked_corners
from .models import ModelError

ROLES = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8")
SOURCES = ("M6", "M7", "M8")  # one PMOS unit
REFERENCE_CORNER = "tt"
PASSIVE_RUNS = Path("build") / "passives"


@dataclass(frozen=True)
class Bias:
    """One device at a corner: its table point and the terminal voltages it was looked up at."""
    point: tables.Point
    width: float  # um
    current: float  # A
    vds: float  # V, magnitude
    vsb: float  # V, magnitude

    @property
    def gm(self):
        return self.point.gmid * self.current

    @property
    def gds(self):
        return self.gm / self.point.gain

    def capacitance(self, name):
        return getattr(self.point, name) * self.width

    @property
    def headroom(self):
        return self.vds - self.point.vdsat


def _number(table, key, where, positive=True):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: '{key}' is missing or not a number")
    if positive and value <= 0:
        raise ModelError(f"{where}: '{key}' must be positive, not {value!r}")
    return float(value)


def _on_branch(table, name, value, vds, vsb, scale=lambda found: found):
    """The table's point where a quantity of the branch above the gm/ID peak reaches a value, with its ends."""
    top, least = table.reach(vds, vsb)
    # the branch's end points themselves lie on the solver's bracket edges
    top, least = top * (1 - 1e-6), least * (1 + 1e-6)
    ends = [getattr(table.at_gmid(ratio, vds, vsb), name) for ratio in (top, least)]
    if not ends[0] <= value <= ends[1]:
        return None, ends
    if value == ends[0]:
        return table.at_gmid(top, vds, vsb), ends
    level = scale(value)
    ratio = brentq(lambda gmid: scale(getattr(table.at_gmid(gmid, vds, vsb), name)) - level, least, top, xtol=1e-9)
    return table.at_gmid(ratio, vds, vsb), ends


def at_density(table, density, vds, vsb):
    """The table's point at a current density (A/um), on the branch above the gm/ID peak."""
    point, ends = _on_branch(table, "density", density, vds, vsb, math.log)
    if point is None:
        raise tables.TableError(f"ID/W {density * 1e6:.4g} uA/um is outside the {table.length:g} um "
                                f"{table.device} table's reach {ends[0] * 1e6:.4g} to {ends[1] * 1e6:.4g} "
                                f"uA/um at VDS {vds:.3f} V, VSB {vsb:.3f} V ({table.path.name})")
    return point


def at_vgs(table, vgs, vds, vsb):
    """The table's point at a VGS (V, magnitude), on the branch above the gm/ID peak."""
    point, ends = _on_branch(table, "vgs", vgs, vds, vsb)
    if point is None:
        raise tables.TableError(f"VGS {vgs:.3f} V lies outside the reach {ends[0]:.3f} V to {ends[1]:.3f} V of "
                                f"{table.path.name} at VDS {vds:.3f} V, VSB {vsb:.3f} V")
    return point


class GmId:
    """SG13G2 HV devices from the gm/ID tables of every locked corner and the fitted mismatch."""

    name = "gmid"

    def __init__(self, params):
        choices = params.get("choices")
        if not isinstance(choices, dict):
            raise ModelError("the gm/ID model needs a [choices] table")
        folder = params.get("tables", "build/tables")
        if not isinstance(folder, str):
            raise ModelError(f"'tables' must be a folder, not {folder!r}")
        self.folder = Path(folder)
        self.gmid = {role: _number(choices, f"gmid_{role.lower()}", "choices") for role in ("M1", "M3", "M6")}
        self.lengths = choices.get("lengths_um")
        if (not isinstance(self.lengths, list) or not self.lengths
                or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in self.lengths)):
            raise ModelError("choices: 'lengths_um' must be a list of the characterised lengths in um")
        self.lengths = sorted(float(value) for value in self.lengths)
        for value in self.lengths:
            if not MIN_LENGTH_UM["sg13_hv_nmos"] - 1e-9 <= value <= MAX_LENGTH_UM + 1e-9:
                raise ModelError(f"choices: length {value:g} um is outside the HV models' range")
        self.length5 = _number(choices, "length_m5_um", "choices")
        self.length6 = _number(choices, "length_m6_um", "choices")
        self.designed_sigma = _number(choices, "designed_sigma_mv", "choices") * 1e-3
        self.input_range = tuple(_number(choices, key, "choices") for key in ("input_low_v", "input_high_v"))
        if not self.input_range[0] < self.input_range[1]:
            raise ModelError("choices: input_low_v must lie below input_high_v")
        self.headroom_v = _number(choices, "headroom_mv", "choices") * 1e-3
        try:
            self.corners = locked_corners()
        except ValueError as error:
            raise ModelError(str(error)) from None
        if REFERENCE_CORNER not in self.corners:
            raise ModelError(f"the locked corners hold no {REFERENCE_CORNER}")

        # every table that the walk may read, refused here before anything is written
        for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
            for length in {*self.lengths, self.length5, self.length6}:
                for corner in self.corners:
                    self.table(device, length, corner)
        self.fits = {device: mismatch.load(self.folder / f"{device}_mismatch.json")["coefficients"]
                     for device in ("sg13_hv_nmos", "sg13_hv_pmos")}
        self.state = {}
        self.correction = {}
        self.draws = 0.0
        self.held = {}   # role: (least length in um, pass that held it)

    # TABLES
    def table(self, device, length, corner):
        return tables.for_corner(self.folder, device, length, corner)

    def _role_table(self, role, length, corner):
        return self.table(EXPECTED_KIND[role], length, corner)

    def corner_names(self):
        return list(self.corners)

    def inputs(self):
        """What the design point records of the tables it was sized from."""
        table = self.table("sg13_hv_pmos", self.lengths[0], REFERENCE_CORNER)
        return {"tables": str(self.folder), "models_sha256": table.meta.get("models_sha256", ""),
                "kit_version": table.meta.get("kit_version", "")}

    # BIAS AT THE REFERENCE CORNER, USED WHILE SIZING
    def _reference(self, role, length, gmid=None, density=None):
        """A device's point at tt at its usual terminal voltages, by gm/ID or by density."""
        vdd = self.corners[REFERENCE_CORNER]["vdd"]
        vds, vsb = {"M1": (1.5, 0.7), "M3": (0.8, 0.0), "M5": (vdd / 2, 0.0), "M6": (vdd / 2, 0.0)}[role]
        table = self._role_table(role, length, REFERENCE_CORNER)
        if gmid is not None:
            return table.at_gmid(gmid, vds, vsb)
        return at_density(table, density, vds, vsb)

    def _bias_role(self, role):
        return {"M2": "M1", "M4": "M3", "M7": "M6", "M8": "M6"}.get(role, role)

    def _state(self, role, length=None):
        """A device's density, VGS at tt and gm/ID at its slowest corner, at a length (the last chosen)."""
        role = self._bias_role(role)
        if length is None:
            length = self.state.get(role, {}).get("length") or {
                "M1": self.lengths[len(self.lengths) // 2], "M3": self.lengths[len(self.lengths) // 2],
                "M5": self.length5, "M6": self.length6}[role]
        if role == "M5":
            if "M3" not in self.state:
                self.state["M3"] = self._state("M3")
            vgs3 = self.state["M3"]["vgs"]
            table = self._role_table("M5", length, REFERENCE_CORNER)
            point = at_vgs(table, vgs3, self.corners[REFERENCE_CORNER]["vdd"] / 2, 0.0)
        else:
            point = self._reference(role, length, gmid=self.gmid[role])
        slow, corner = self._slowest(role, length, point.density)
        return {"length": length, "density": point.density, "vgs": point.vgs, "slow": slow, "corner": corner}

    def gm_over_id(self, role):
        """gm/ID at the device's slowest corner, at its chosen density and last chosen length."""
        role = self._bias_role(role)
        if role not in self.state:
            self.state[role] = self._state(role)
        return self.state[role]["slow"] * self.correction.get(role, 1.0)

    def _slowest(self, role, length, density):
        """Least gm/ID over the locked corners at one current density, and its corner."""
        found = {}
        for corner, table in self.corners.items():
            vdd = table["vdd"]
            vds, vsb = {"M1": (vdd / 2 + 0.1, vdd / 2 - 0.9), "M3": (0.8, 0.0),
                        "M5": (vdd / 2, 0.0), "M6": (vdd / 2, 0.0)}[role]
            found[corner] = at_density(self._role_table(role, length, corner), density, vds, max(vsb, 0.0)).gmid
        corner = min(found, key=found.get)
        return found[corner], corner

    def size(self, role, gm, area=None, length=None):
        """Width and length (m) for a gm at the device's slowest corner, at a gate area or a length.

        The current is gm over the gm/ID of the last chosen length; with a gate area the shortest tabled
        length whose width at the chosen density gives at least that area is taken.
        """
        role = self._bias_role(role)
        current = gm / self.gm_over_id(role)
        if role in ("M5", "M6"):
            lengths = [self.length5 if role == "M5" else self.length6]
        else:
            lengths = self.lengths if length is None else [length * 1e6]
        if role in self.held:
            lengths = [value for value in lengths if value >= self.held[role][0] - 1e-9]
        for value in lengths:
            state = self._state(role, value)
            width = current / state["density"]
            if area is None or width * value >= area * 1e12 * (1 - 1e-9):
                break
        self.state[role] = state
        return width * 1e-6, value * 1e-6

    def hold_lengths(self, lengths, count):
        """From pass `count` on, no length shorter than the longest of a cycle (m, by role)."""
        for role, length in lengths.items():
            value = round(length * 1e6, 6)
            if value > self.held.get(role, (0.0, 0))[0]:
                self.held[role] = (value, count)

    def aspect(self, role, gm):
        state = self.state[self._bias_role(role)]
        return gm / self.gm_over_id(role) / state["density"] / state["length"]

    # OFFSET
    def offset_coefficient(self, role):
        """Input-referred area coefficient of one side (V m): the pair's threshold and current-factor draws."""
        fit = self.fits[EXPECTED_KIND[role]]
        threshold = fit["a_vt_mv_um"]["value"] * 1e-3 * 1e-6
        beta = fit["a_beta_percent_um"]["value"] * 1e-2 * 1e-6 / self.gmid[self._bias_role(role)]
        return math.sqrt(2) * math.hypot(threshold, beta)

    def area_sigma(self, specified):
        """The sigma left for the area terms once the width and length draws are counted."""
        target = min(self.designed_sigma, specified)
        if self.draws >= target:
            raise ModelError(f"the width and length draws alone give {self.draws * 1e3:.3f} mV, "
                             f"over the designed {target * 1e3:.3f} mV")
        return math.sqrt(target ** 2 - self.draws ** 2)

    def draw_sigma(self, role, width, units):
        """Gate-referred sigma (V) at tt of the width and length draws between the two sides of M1/M2 or M3/M4.

        The length draw's current change is taken from the tables at the device's own bias, by the slope of
        ln ID against ln L between the neighbouring tabled lengths, so the threshold roll-off is counted.
        """
        found = self.state[self._bias_role(role)]
        fit = self.fits[EXPECTED_KIND[role]]
        unit_width = width * 1e6 / units
        length = found["length"]
        width_term = fit["width_nm"]["value"] * 1e-3 / unit_width
        slope = self._length_slope(role, length, found["vgs"])
        length_term = slope * fit["length_nm"]["value"] * 1e-3 / length
        current = math.hypot(width_term, length_term) / math.sqrt(units)
        return math.sqrt(2) * current / self.gmid[self._bias_role(role)]

    def _length_slope(self, role, length, vgs):
        """-d ln ID / d ln L at fixed VGS, from the tabled lengths on either side."""
        vdd = self.corners[REFERENCE_CORNER]["vdd"]
        vds, vsb = {"M1": (1.5, 0.7), "M3": (vgs, 0.0)}[role]
        candidates = sorted({*self.lengths})
        index = candidates.index(length)
        pair = (candidates[max(index - 1, 0)], candidates[min(index + 1, len(candidates) - 1)])
        if pair[0] == pair[1]:
            raise ModelError(f"no second tabled length beside {length:g} um for the length draw")
        logs = []
        for value in pair:
            table = self._role_table(role, value, REFERENCE_CORNER)
            curve = table.curve(min(vds, vdd), vsb)
            if not curve["vgs"][0] <= vgs <= curve["vgs"][-1]:
                raise tables.TableError(f"VGS {vgs:.3f} V lies off the gm/ID branch of {table.path.name}")
            logs.append(np.interp(vgs, curve["vgs"], np.log(curve["density"])))
        return -(logs[1] - logs[0]) / (math.log(pair[1]) - math.log(pair[0]))

    # CAPACITANCES AND NOISE AT THE REFERENCE CORNER
    def _point(self, role):
        role = self._bias_role(role)
        found = self.state[role]
        return self._reference(role, found["length"], density=found["density"])

    def gate_capacitance(self, role, width, length):
        point = self._point(role)
        return (point.cgg - point.cgd) * width * 1e6

    def drain_capacitance(self, role, width):
        return self._point(role).cdd * width * 1e6

    def thermal_noise(self, role, gm, width, length):
        return self._point(role).sid * width * 1e6

    def flicker_coefficient(self, role, width, length):
        point = self._point(role)
        gm = point.gmid * point.density * width * 1e6
        return point.sfl * width * 1e6 / gm ** 2

    # EVERY CORNER
    def bias(self, sizes, corner, vdd=None, vcm=None):
        """Every device at a corner from the drawn widths (um), lengths (um) and currents (A).

        The terminal voltages follow the follower's operating point: N1 at VGS3, N2 at VGS5, OUT at the
        common mode, the pair's source at the common mode plus VSG1 and its bulk at VDD.
        """
        table = self.corners[corner]
        vdd = table["vdd"] if vdd is None else vdd
        vcm = vdd / 2 if vcm is None else vcm

        def look(role, vds, vsb):
            width, length, current = sizes[role]
            point = at_density(self._role_table(role, length, corner), current / width, vds, vsb)
            return Bias(point, width, current, vds, vsb)

        found = {}
        vgs3 = 0.8
        for _ in range(4):
            found["M3"] = look("M3", vgs3, 0.0)
            vgs3 = found["M3"].point.vgs
        vsg8 = 0.9
        for _ in range(4):
            found["M8"] = look("M8", vsg8, 0.0)
            vsg8 = found["M8"].point.vgs
        found["M5"] = look("M5", vcm, 0.0)
        found["M4"] = look("M4", found["M5"].point.vgs, 0.0)
        source = vcm + 0.9
        for _ in range(6):
            found["M1"] = look("M1", source - vgs3, vdd - source)
            source = vcm + found["M1"].point.vgs
        found["M2"] = look("M2", source - found["M5"].point.vgs, vdd - source)
        found["M6"] = look("M6", vdd - vcm, 0.0)
        found["M7"] = look("M7", vdd - source, 0.0)
        return found

    # PASSIVES
    def rppd_ohm(self, width, length, corner=None, section=None, temp=None):
        """The rppd body with its heads (ohm) at a corner's resistor section and temperature, by ngspice."""
        if corner is not None:
            section, temp = ngspice.sections(corner)[1], self.corners[corner]["temp"]
        return passives.rppd_ohm(round(width, 4), round(length, 4), section, float(temp), PASSIVE_RUNS)

    def cmim_farad(self, width, length, corner):
        return passives.cmim_farad(round(width, 4), round(length, 4), ngspice.sections(corner)[2],
                                   float(self.corners[corner]["temp"]), PASSIVE_RUNS)
