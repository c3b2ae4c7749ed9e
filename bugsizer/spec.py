import math
import re
from dataclasses import dataclass
from decimal import Context, Decimal
from pathlib import Path

from .files import read_toml

PREFIX = {"T": 12, "G": 9, "M": 6, "k": 3, "": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}  # powers of ten
QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([TGMkmunpf]?)([A-Za-z/]+)\s*$")

# key: (base unit, least, greatest) in base units
SPECIFICATION = {
    "gbw": ("Hz", 1e3, 1e10),
    "cload": ("F", 1e-15, 1e-9),
    "phase_margin": ("deg", 30.0, 89.0),
    "offset_sigma": ("V", 1e-6, 1.0),
    "supply_current": ("A", 1e-7, 1.0),
    "vdd": ("V", 0.5, 3.3),
    "vdd_min": ("V", 0.5, 3.3),
    "input_common_mode": ("V", 0.0, 3.3),
    "residual_offset": ("V", 1e-6, 1.0),
}
OPTIONAL = {"residual_offset"}  # only the trim DAC's walk needs it


class SpecError(ValueError):
    """A specification or choice file that can't be used, with the reason."""


def quantity(text, unit, where):
    if isinstance(text, bool) or not isinstance(text, str):
        raise SpecError(f"{where}: {text!r} must be a number with its unit, such as \"10 {unit}\"")
    match = QUANTITY.match(text)
    if not match:
        raise SpecError(f"{where}: {text!r} is not a number with a unit")
    number, prefix, given = match.groups()
    if given != unit:
        raise SpecError(f"{where}: {text!r} is in {given!r}, which is not a unit of {unit}")
    if unit == "deg" and prefix:
        raise SpecError(f"{where}: {text!r} takes no prefix")
    # Scale in decimal so that "3300 mV" is exactly the 3.3 V bound, not a hair above
    # it. Without traps an absurd exponent gives infinity, refused below.
    value = float(Decimal(number).scaleb(PREFIX[prefix], Context(traps=[])))
    if not math.isfinite(value):
        raise SpecError(f"{where}: {text!r} is not finite")
    return value


@dataclass(frozen=True)
class Specification:
    path: Path
    gbw: float
    cload: float
    phase_margin: float
    offset_sigma: float
    supply_current: float
    vdd: float
    vdd_min: float
    input_common_mode: float
    residual_offset: float = None


def load(path):
    path = Path(path)
    data = read_toml(path, SpecError, "specification")
    table = data.get("specification")
    if not isinstance(table, dict):
        raise SpecError(f"{path}: no [specification] table")
    unknown = sorted(set(table) - set(SPECIFICATION))
    if unknown:
        raise SpecError(f"{path}: unknown keys {unknown}")
    values = {}
    for key, (unit, least, greatest) in SPECIFICATION.items():
        if key not in table:
            if key in OPTIONAL:
                continue
            raise SpecError(f"{path}: missing key '{key}'")
        value = quantity(table[key], unit, f"{path}: {key}")
        if not least <= value <= greatest:
            raise SpecError(f"{path}: {key} = {table[key]!r} is impossible (expected {least:g} to {greatest:g} {unit})")
        values[key] = value
    if values["vdd_min"] > values["vdd"]:
        raise SpecError(f"{path}: vdd_min = {table['vdd_min']!r} is above vdd = {table['vdd']!r}")

    # The common mode is one fixed voltage for the whole supply range, so it must fit the lowest.
    if not 0 < values["input_common_mode"] < values["vdd_min"]:
        raise SpecError(f"{path}: input_common_mode = {table['input_common_mode']!r} must lie strictly "
                        f"between 0 V and vdd_min = {table['vdd_min']!r}")
    return Specification(path, **values)
