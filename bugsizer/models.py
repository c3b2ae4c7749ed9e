import math

from .design import EXPECTED_KIND
from .files import read_toml

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """Device-model parameters that can't be used, with the reason."""


def polarity(role):
    return EXPECTED_KIND[role].rsplit("_", 1)[1]


def _number(table, key, where, positive=True):
    if key not in table:
        raise ModelError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: '{key}' is not a number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{where}: '{key}' must be positive, not {value!r}")
    return float(value)


class SquareLaw:
    """Long-channel square-law devices from a process table."""

    name = "square-law"

    def __init__(self, params):
        process = params.get("process")
        choices = params.get("choices")
        if not isinstance(process, dict) or not isinstance(choices, dict):
            raise ModelError("the square-law model needs [process.*] and [choices] tables")
        self.device = {}
        for kind in ("nmos", "pmos"):
            table = process.get(kind)
            if not isinstance(table, dict):
                raise ModelError(f"missing table [process.{kind}]")
            where = f"process.{kind}"
            self.device[kind] = {
                "mu_cox": _number(table, "mu_cox_ua_per_v2", where) * 1e-6,
                "cvt": _number(table, "cvt_mv_um", where) * 1e-3 * 1e-6,
                "cbeta": _number(table, "cbeta_um", where) * 1e-6,
                "flicker": _number(table, "flicker_v2_um2", where) * 1e-12,
            }
        common = process.get("common", {})
        self.cox = _number(common, "cox_ff_per_um2", "process.common") * 1e-15 / 1e-12
        self.cj = _number(common, "cj_ff_per_um2", "process.common") * 1e-15 / 1e-12
        self.diffusion = _number(common, "diffusion_length_um", "process.common") * 1e-6
        self.temperature = _number(common, "noise_temperature_k", "process.common")
        overdrive = {role: _number(choices, f"overdrive_{role.lower()}_v", "choices")
                     for role in ("M1", "M3", "M5")}
        if choices.get("overdrive_m6") != "M5":
            raise ModelError("choices: overdrive_m6 must be \"M5\" for the square-law walk")
        overdrive["M6"] = overdrive["M5"]
        self.overdrive = overdrive

    def corner_names(self):
        return []

    def inputs(self):
        return {}

    def area_sigma(self, specified):
        return specified

    def gm_over_id(self, role):
        return 2 / self.overdrive[role]

    def aspect(self, role, gm):
        kind = polarity(role)
        return gm / (self.device[kind]["mu_cox"] * self.overdrive[role])

    def size(self, role, gm, area=None, length=None):
        """Width and length in m for a transconductance, at a gate area or a length."""
        ratio = self.aspect(role, gm)
        if area is not None:
            return math.sqrt(area * ratio), math.sqrt(area / ratio)
        return ratio * length, length

    def offset_coefficient(self, role):
        """Input-referred matching coefficient of one device, V m (threshold and current factor)."""
        device = self.device[polarity(role)]
        return math.hypot(device["cvt"], device["cbeta"] * self.overdrive[role] / 2)

    def gate_capacitance(self, role, width, length):
        return 2 / 3 * self.cox * width * length

    def drain_capacitance(self, role, width):
        return self.cj * self.diffusion * width

    def thermal_noise(self, role, gm, width, length):
        """Drain noise current density, A2/Hz."""
        return 8 / 3 * BOLTZMANN * self.temperature * gm

    def flicker_coefficient(self, role, width, length):
        """Gate-referred flicker density times frequency, V2."""
        return self.device[polarity(role)]["flicker"] / (width * length)


def _gmid(params):
    from .gmid import GmId
    return GmId(params)


MODELS = {"square-law": SquareLaw, "gmid": _gmid}


def load_params(path):
    """Process parameters and design choices from a TOML file."""
    return read_toml(path, ModelError, "parameter")


def build(name, params):
    if name not in MODELS:
        raise ModelError(f"no device model {name!r} (models: {sorted(MODELS)})")
    given = params.get("model", name)
    if given != name:
        raise ModelError(f"the parameters are for the model {given!r}, not {name!r}")
    return MODELS[name](params)
