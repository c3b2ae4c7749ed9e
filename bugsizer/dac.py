import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import passives, tables
from .corners import worst_supply
from .design import GRID_UM, MIN_FINGER_UM
from .models import ModelError
from .walk import Hypothesis

BITS = 4
UNITS = 2 ** BITS - 1   # unit sources, 2^k for bit k
RESET_CODE = 8          # 1000, the register's reset
# Code 1 in a bit steers its units to N1, which raises OUT in the follower: the input offset
# (OUT minus INP) grows with the code by one LSB a step, and the reset code sits half an LSB
# above zero because it steers 8 units to N1 and 7 to N2.
SIGN = 1
STEP_SIGMAS = 3.0       # a step's spread counted in the worst and least step
SWITCH_UM = (1.0, 0.45)       # PMOS switch W, L
INVERTER_P_UM = (1.0, 0.45)
INVERTER_N_UM = (0.5, 0.45)
DEVICE = "sg13_hv_pmos"
# The on switch carries a unit's current with its bulk at VDD, so its threshold is high and its
# drop about 0.55 V at tt; the unit's drain sits that far above N1 or N2.
SWITCH_DROP_V = 0.55
UNIT_RUNS = Path("build") / "passives"


@dataclass(frozen=True)
class Choices:
    lsb: float             # V at the input, at tt
    unit_sigma: float      # largest sigma of one unit's current, as a fraction
    range_sigmas: float    # the range must cover this many designed offset sigmas


def choices(table):
    def number(key):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"choices: '{key}' is missing or not a positive number")
        return float(value)
    return Choices(number("trim_lsb_mv") * 1e-3, number("trim_unit_sigma"), number("trim_range_sigmas"))


def unit_of(index):
    """The bit that unit source index (0 to 14) belongs to: 0 for the first, 1 for the next two, and so on."""
    if not 0 <= index < UNITS:
        raise ValueError(f"unit index {index} is outside 0 to {UNITS - 1}")
    return int(math.log2(index + 1))


def offset(code, lsb):
    """The DAC's input offset (V) at a code, without mismatch: (2 code - 15) half LSBs."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= UNITS:
        raise ValueError(f"trim code {code!r} is outside 0 to {UNITS}")
    return SIGN * (2 * code - UNITS) * lsb / 2


def steps(unit_sigma, lsb, sigmas=STEP_SIGMAS):
    """Each code step's nominal value plus and minus its spread, as (code, least, greatest) in V.

    At the step from code c to c + 1 the units of the bit that rises move from N2 to N1 and those of
    every lower bit move back, 2^(k+1) - 1 units in all for bit k, each with its own draw.
    """
    found = []
    for code in range(UNITS):
        rising = (code ^ (code + 1)).bit_length() - 1
        spread = sigmas * unit_sigma * math.sqrt(2 ** (rising + 1) - 1)
        found.append((code, lsb * (1 - spread), lsb * (1 + spread)))
    return found


def worst_step(found):
    """The greatest step and the least one, each with its code, from steps()."""
    if not found:
        raise ValueError("no steps")
    greatest = max(found, key=lambda step: step[2])
    least = min(found, key=lambda step: step[1])
    return (greatest[0], greatest[2]), (least[0], least[1])


def unit_sigma(fit, gmid, width, length):
    """Sigma of one unit's current (fraction) from the fitted coefficients, width and length in um."""
    area = width * length
    threshold = gmid * fit["a_vt_mv_um"]["value"] * 1e-3 / math.sqrt(area)
    beta = math.sqrt((fit["a_beta_percent_um"]["value"] * 1e-2) ** 2 / area
                     + (fit["width_nm"]["value"] * 1e-3 / width) ** 2
                     + (fit["length_nm"]["value"] * 1e-3 / length) ** 2)
    return math.hypot(threshold, beta)


def density_at(table, vgs, vds):
    """Current per width (A/um) and gm/ID of a table at a VGS, along its gm/ID branch."""
    curve = table.curve(vds, 0.0)
    if not curve["vgs"].min() <= vgs <= curve["vgs"].max():
        raise tables.TableError(f"VSG {vgs:.3f} V lies off the gm/ID branch of {table.path.name}")
    order = np.argsort(curve["vgs"])
    density = float(np.exp(np.interp(vgs, curve["vgs"][order], np.log(curve["density"][order]))))
    gmid = float(np.interp(vgs, curve["vgs"][order], curve["gmid"][order]))
    return density, gmid


def _snap(value):
    return max(round(round(value / GRID_UM) * GRID_UM, 4), MIN_FINGER_UM)


@dataclass
class Sized:
    unit_current: float    # A at tt
    width: float           # um, one unit
    length: float          # um
    sigma: float
    gmid: float


def simulated(width, length, vgs, vds, corner):
    return passives.pmos_unit_ampere(round(width, 4), round(length, 4), round(vgs, 4), round(vds, 4), corner,
                                     UNIT_RUNS)


def size_unit(model, settings, gm1, vgs8, vds):
    """The unit source: current from gm1 and the LSB, the shortest tabled length whose unit matches.

    The width starts from the table's density and is then scaled once by a run of the unit itself,
    because a unit this narrow carries more current per width than the wide table device.
    """
    current = settings.lsb * gm1 / 2
    fit = model.fits[DEVICE]
    for length in model.lengths:
        table = model.table(DEVICE, length, "tt")
        density, gmid = density_at(table, vgs8, vds)
        width = _snap(current / density)
        sigma = unit_sigma(fit, gmid, width, length)
        if sigma <= settings.unit_sigma:
            break
    width = _snap(width * current / simulated(width, length, vgs8, vds, "tt"))
    sigma = unit_sigma(fit, gmid, width, length)
    return Sized(current, width, length, sigma, gmid)


def size(walk, spec, model, table, sizes):
    """Size the trim DAC on a settled walk, add its devices, predictions and hypotheses."""
    settings = choices(table)
    if spec.residual_offset is None:
        raise ModelError(f"{spec.path}: the trim DAC needs residual_offset in the specification")
    found = model.bias(sizes, "tt")
    vdd = model.corners["tt"]["vdd"]
    vgs8 = found["M8"].point.vgs
    vds = vdd - found["M3"].point.vgs - SWITCH_DROP_V
    unit = size_unit(model, settings, found["M1"].gm, vgs8, vds)

    # EVERY CORNER
    lsb_at = {}
    for corner in model.corner_names():
        here = found if corner == "tt" else model.bias(sizes, corner)
        corner_vdd = model.corners[corner]["vdd"]
        current = simulated(unit.width, unit.length, here["M8"].point.vgs,
                            corner_vdd - here["M3"].point.vgs - SWITCH_DROP_V, corner)
        lsb_at[corner] = 2 * current / here["M1"].gm
        prediction = walk.predictions.setdefault(corner, {})
        prediction["trim_lsb_mv"] = lsb_at[corner] * 1e3
        prediction["trim_range_mv"] = UNITS / 2 * lsb_at[corner] * 1e3
        prediction["trim_ua"] = UNITS * current * 1e6
        prediction["idd_ua"] = prediction.get("idd_ua", walk.values["IDD"] * 1e6) + prediction["trim_ua"]
    walk.predictions["tt"]["trim_reset_mv"] = offset(RESET_CODE, lsb_at["tt"]) * 1e3
    walk.predictions["tt"]["trim_unit_sigma"] = unit.sigma

    # HYPOTHESES
    (greatest_code, greatest), (least_code, least) = worst_step(steps(unit.sigma, lsb_at["tt"]))
    designed = min(model.designed_sigma, spec.offset_sigma)
    walk.hypotheses += [
        Hypothesis("trim unit", "sigma of one unit's current (fraction)", unit.sigma, settings.unit_sigma,
                   "4", "tt"),
        Hypothesis("trim step", f"greatest step, {STEP_SIGMAS:g} sigma, code {greatest_code} to "
                   f"{greatest_code + 1}, at most twice the residual (mV)", greatest * 1e3,
                   2 * spec.residual_offset * 1e3, "4", "tt"),
        Hypothesis("trim monotonic", f"least step, {STEP_SIGMAS:g} sigma, code {least_code} to "
                   f"{least_code + 1}, at least half an LSB (mV)", least * 1e3, lsb_at["tt"] / 2 * 1e3,
                   "4", "tt", at_least=True),
        Hypothesis("trim range", f"half range against {settings.range_sigmas:g} designed sigmas (mV)",
                   UNITS / 2 * lsb_at["tt"] * 1e3, settings.range_sigmas * designed * 1e3, "4", "tt",
                   at_least=True),
    ]
    for row in walk.hypotheses:
        if row.name == "supply current":
            row.corner, row.found = worst_supply(walk.predictions)
            row.assumed = row.assumed.replace("IB + I6 + I7", "IB + I6 + I7 + the trim DAC")

    # DEVICES
    walk.trim = {
        "unit_ua": unit.unit_current * 1e6, "lsb_mv": lsb_at["tt"] * 1e3, "reset_code": RESET_CODE,
        "devices": {
            "MU": {"kind": DEVICE, "w_um": round(unit.width * UNITS, 4), "l_um": unit.length,
                   "fingers": UNITS, "units": UNITS},
            "MS": {"kind": DEVICE, "w_um": SWITCH_UM[0] * 2 * BITS, "l_um": SWITCH_UM[1],
                   "fingers": 2 * BITS, "units": 2 * BITS},
            "MIP": {"kind": DEVICE, "w_um": INVERTER_P_UM[0] * BITS, "l_um": INVERTER_P_UM[1],
                    "fingers": BITS, "units": BITS},
            "MIN": {"kind": "sg13_hv_nmos", "w_um": INVERTER_N_UM[0] * BITS, "l_um": INVERTER_N_UM[1],
                    "fingers": BITS, "units": BITS},
        },
    }
    return walk
