import math
from dataclasses import dataclass, field

from .models import ModelError


@dataclass
class Step:
    name: str
    symbol: str
    value: float
    unit: str
    scale: float
    slide: str

    @property
    def shown(self):
        return self.value / self.scale


@dataclass
class Hypothesis:
    name: str
    assumed: str
    found: float
    limit: float
    slide: str
    corner: str = ""
    at_least: bool = False  # the found value must reach the limit, not stay under it

    @property
    def margin(self):
        return self.found / self.limit - 1 if self.at_least else 1 - self.found / self.limit

    @property
    def failed(self):
        if not (math.isfinite(self.found) and math.isfinite(self.limit)):
            return True
        return self.found < self.limit if self.at_least else self.found > self.limit


@dataclass
class Walk:
    steps: list = field(default_factory=list)
    hypotheses: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)   # role: (width, length) in m
    values: dict = field(default_factory=dict)
    predictions: dict = field(default_factory=dict)   # corner: name: value
    own: dict = field(default_factory=dict)   # the walk's textbook figures, for a model without corners
    trim: dict = None   # the trim DAC's devices and figures, when the choices ask for one
    passes: int = 1
    loads: tuple = ()   # F, the CL it was sized for
    held: dict = field(default_factory=dict)   # role: (length in um, pass) held after a cycle

    def step(self, symbol, name, value, unit, scale, slide):
        self.steps.append(Step(name, symbol, value, unit, scale, slide))
        self.values[symbol] = value
        return value


NOISE_HZ = 1e6  # frequency of the input noise figure
LIGHT_LOAD = 1e-12  # F, the light load of the phase margin row
PASSES = 20  # the walk's passes at most; the points of specs and tests/cases settle in 7 to 11
SETTLED = 1e-3


def loads(cload):
    """CL of the phase margin row (F): the light load and the specification's, lightest first."""
    return tuple(sorted({LIGHT_LOAD, cload}))


def _choice(choices, key, positive=True):
    value = choices.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"choices: '{key}' is missing or not a number")
    if positive and value <= 0:
        raise ModelError(f"choices: '{key}' must be positive")
    return float(value)


def _rule(choices, key, words, numbers=False, default=None):
    """A choice that is one of a few words, or a positive number where numbers are allowed."""
    value = choices.get(key, default)
    if value in words:
        return value
    if numbers and not isinstance(value, str):
        return _choice(choices, key)
    raise ModelError(f"choices: '{key}' must be {' or '.join(repr(word) for word in words)}"
                     f"{' or a number' if numbers else ''}, not {value!r}")


@dataclass
class Settings:
    ratio: float
    cc_over_cl: float
    margin: float
    crossover: float
    crossover_from_loop: bool
    limit: float
    length_m5: str
    length_m6_m7: str
    bias_current: object
    load_c2: bool
    rc_margin: float   # 0 for RC = 1/gm5
    mirror_ratio: float
    supply_margin: float   # share of the supply limit kept for the walk's own error
    pm_margin: float   # deg above the specification's phase margin that the loop model must show


def settings(choices):
    crossover = choices.get("crossover_factor")
    from_loop = crossover == "loop"
    rc = _rule(choices, "rc_rule", ("1/gm5", "corners"), default="1/gm5")
    return Settings(
        ratio=_choice(choices, "second_pole_ratio"), cc_over_cl=_choice(choices, "cc_over_cl"),
        margin=_choice(choices, "gbw_margin", positive=False),
        crossover=_choice(choices, "crossover_start" if from_loop else "crossover_factor"),
        crossover_from_loop=from_loop, limit=_choice(choices, "hypothesis_ratio"),
        length_m5=_rule(choices, "length_m5", ("L3", "model")),
        length_m6_m7=_rule(choices, "length_m6_m7", ("L5", "model")),
        bias_current=_rule(choices, "bias_current", ("I0",), numbers=True),
        load_c2=_rule(choices, "second_pole_load", ("CL", "CL + C2"), default="CL") == "CL + C2",
        rc_margin=_choice(choices, "rc_margin") if rc == "corners" else 0.0,
        mirror_ratio=_choice(choices, "mirror_pole_ratio") if "mirror_pole_ratio" in choices else 0.0,
        supply_margin=_margin(choices, "supply_margin"),
        pm_margin=_choice(choices, "pm_margin_deg", positive=False) if "pm_margin_deg" in choices else 0.0,
    )


def _margin(choices, key):
    """A share below one, zero when the choices leave it out."""
    if key not in choices:
        return 0.0
    value = _choice(choices, key, positive=False)
    if not 0 <= value < 1:
        raise ModelError(f"choices: '{key}' must lie from 0 to below 1, not {value!r}")
    return value


@dataclass
class Carry:
    """What one pass of the walk hands the next: figures found at the corners."""
    c2: float = 0.0       # F, second-stage device load at the slow corner
    cc_scale: float = 1.0  # CC at the slow corner over its drawn value
    crossover: float = 1.0
    rc_gm5: float = 0.0   # typical RC by the rule times the walk's gm5, so that RC follows gm5 in the same pass
    gm5_scale: float = 1.0  # gm5 over the second-pole rule at CL, for the rule to hold at every corner
    draws: float = 0.0    # V, input-referred width and length draws
    lengths: tuple = ()

    def close(self, other):
        pairs = [(self.c2, other.c2), (self.cc_scale, other.cc_scale), (self.crossover, other.crossover),
                 (self.gm5_scale, other.gm5_scale),
                 (self.rc_gm5, other.rc_gm5), (self.draws, other.draws)]
        return self.lengths == other.lengths and all(
            abs(a - b) <= SETTLED * max(abs(a), abs(b), 1e-30) for a, b in pairs)


def size(spec, model, choices):
    """The sizing walk of Opamp Design Process, slides 2 to 12, for any device model.

    A model with corners is walked again with the figures that its corners give (C2, CC at the slow corner,
    the crossover factor, RC and the offset draws) until they settle, at most PASSES times. A walk that
    does not settle is refused, so that no design point mixes two passes.
    """
    found = settings(choices)
    corners = model.corner_names()
    carry = Carry(crossover=found.crossover)
    seen = []
    for count in range(1, PASSES + 1):
        walk = _pass(spec, model, found, carry)
        walk.passes = count
        walk.loads = loads(spec.cload)
        if not corners:
            return walk
        from . import corners as analysis
        following = analysis.analyse(walk, spec, model, found, carry)
        if following.close(carry):
            break
        cycle = repeated(seen, following.lengths)
        if cycle:
            model.hold_lengths(dict(zip(LENGTH_ROLES, map(max, zip(*cycle)))), count)
        seen.append(following.lengths)
        carry, previous = following, carry
    else:
        raise ModelError(f"{spec.path}: the walk did not settle in {PASSES} passes "
                         f"({unsettled(previous, carry)}); no design point is written")
    walk.held = dict(model.held)
    if "trim_lsb_mv" in choices:
        from . import dac
        dac.size(walk, spec, model, choices, analysis.drawn_sizes(walk)[1])
    return walk


LENGTH_ROLES = ("M1", "M3")  # the lengths that the area optimum picks, in Carry.lengths


def repeated(seen, lengths):
    """The lengths of every pass of a cycle that returns to `lengths`, or nothing.

    A pass whose lengths equal those of the pass before is still settling. One that returns to the
    lengths of an earlier pass, with others between, has entered a cycle that more passes won't leave.
    """
    if not seen or lengths == seen[-1] or lengths not in seen:
        return []
    start = len(seen) - 1 - seen[::-1].index(lengths)
    return seen[start:]


def unsettled(before, after):
    """The carried figures that still moved on the last pass, with their relative change."""
    moved = [name for name in ("c2", "cc_scale", "crossover", "gm5_scale", "rc_gm5", "draws")
             if abs(getattr(before, name) - getattr(after, name))
             > SETTLED * max(abs(getattr(before, name)), abs(getattr(after, name)), 1e-30)]
    if before.lengths != after.lengths:
        moved.append(f"lengths {before.lengths} to {after.lengths}")
    return ", ".join(moved) or "nothing moved on the last pass"


def _pass(spec, model, found, carry):
    walk = Walk()
    model.draws = carry.draws

    # OFFSET, AREA OPTIMUM
    mirror_ratio = model.gm_over_id("M3") / model.gm_over_id("M1")
    pair = walk.step("A", "pair offset coefficient", model.offset_coefficient("M1") ** 2,
                     "mV2 um2", 1e-18, "3")
    mirror = walk.step("B", "mirror offset coefficient",
                       (mirror_ratio * model.offset_coefficient("M3")) ** 2, "mV2 um2", 1e-18, "3")
    walk.step("F", "gm3/gm1", mirror_ratio, "", 1, "3")
    walk.step("a", "optimum area ratio (WL)3/(WL)1", math.sqrt(mirror / pair), "", 1, "4")
    sigma = model.area_sigma(spec.offset_sigma)
    if carry.draws:
        walk.step("sA", "sigma left for the area terms", sigma, "mV", 1e-3, "4")
    area1 = walk.step("WL1", "(WL)1", (pair + math.sqrt(pair * mirror)) / sigma ** 2, "um2", 1e-12, "4")
    area3 = walk.step("WL3", "(WL)3", area1 * math.sqrt(mirror / pair), "um2", 1e-12, "4")

    # GBW AND SECOND POLE
    cload = spec.cload
    cc = walk.step("CC", "Miller capacitor", found.cc_over_cl * cload, "pF", 1e-12, "5")
    gbw = spec.gbw * (1 + found.margin)
    load = cload
    if found.load_c2:
        walk.step("C2d", "device load on OUT at the slow corner", carry.c2, "pF", 1e-12, "5")
        load += carry.c2
    if carry.gm5_scale != 1.0:
        walk.step("s5", "gm5 factor for the rule and the phase margin at their worst corners", carry.gm5_scale,
                  "", 1, "5")
    rule = found.ratio  # second pole over the GBW
    walk.values["rule"] = rule
    gm5 = walk.step("gm5", "gm5 from the second pole",
                    rule * 2 * math.pi * gbw * load * carry.gm5_scale, "mS", 1e-3, "5")
    if carry.cc_scale != 1.0 or found.crossover_from_loop:
        walk.step("CCs", "CC at the slow corner", cc * carry.cc_scale, "pF", 1e-12, "5")
        walk.step("k", "crossover factor at the slow corner", carry.crossover, "", 1, "5")
    gm1 = walk.step("gm1", "gm1 from the GBW", 2 * math.pi * gbw * cc * carry.cc_scale / carry.crossover,
                    "mS", 1e-3, "5")
    gm3 = walk.step("gm3", "gm3", mirror_ratio * gm1, "mS", 1e-3, "6")

    # SIZES
    width1, length1 = model.size("M1", gm1, area=area1)
    width3, length3 = model.size("M3", gm3, area=area3)
    width5, length5 = model.size("M5", gm5, length=length3 if found.length_m5 == "L3" else None)
    for role, gm in (("M1", gm1), ("M3", gm3), ("M5", gm5)):
        walk.step(f"W/L{role[1]}", f"W/L of {role}", model.aspect(role, gm), "", 1, "6")
    walk.step("W1", "W1", width1, "um", 1e-6, "7")
    walk.step("L1", "L1", length1, "um", 1e-6, "7")
    walk.step("W3", "W3", width3, "um", 1e-6, "7")
    walk.step("L3", "L3", length3, "um", 1e-6, "7")
    walk.step("L5", "L5 = L3" if found.length_m5 == "L3" else "L5, short with VGS5 = VGS3", length5,
              "um", 1e-6, "7")
    walk.step("W5", "W5", width5, "um", 1e-6, "7")

    # CURRENTS
    current1 = walk.step("I1", "I1", gm1 / model.gm_over_id("M1"), "uA", 1e-6, "9")
    current0 = walk.step("I0", "tail current I0", 2 * current1, "uA", 1e-6, "9")
    current5 = walk.step("I5", "second-stage current I5", gm5 / model.gm_over_id("M5"), "uA", 1e-6, "9")

    # M6, M7 AND M8
    gm6 = current5 * model.gm_over_id("M6")
    gm7 = current0 * model.gm_over_id("M6")
    length = length5 if found.length_m6_m7 == "L5" else None
    width6, length6 = model.size("M6", gm6, length=length)
    width7, length7 = model.size("M6", gm7, length=length)
    walk.step("W/L6", "W/L of M6", width6 / length6, "", 1, "8")
    walk.step("W/L7", "W/L of M7", width7 / length7, "", 1, "8")
    walk.step("W6", "W6", width6, "um", 1e-6, "8")
    walk.step("W7", "W7", width7, "um", 1e-6, "8")
    walk.step("L7", "L6 = L7 = L5" if found.length_m6_m7 == "L5" else "L6 = L7 = L8", length7, "um", 1e-6, "8")
    reference = current0 if found.bias_current == "I0" else found.bias_current * 1e-6
    bias = walk.step("IB", "reference current IB = I0" if found.bias_current == "I0" else "reference current IB",
                     reference, "uA", 1e-6, "9")
    walk.step("IDD", "total supply current", current0 + current5 + bias, "uA", 1e-6, "9")
    width8 = width7 * bias / current0
    walk.devices = {"M1": (width1, length1), "M2": (width1, length1), "M3": (width3, length3),
                    "M4": (width3, length3), "M5": (width5, length5), "M6": (width6, length6),
                    "M7": (width7, length7), "M8": (width8, length7)}

    # COMPENSATION
    if found.rc_margin:
        rc = (carry.rc_gm5 or found.rc_margin) / gm5
        walk.step("RC", f"RC typical, {found.rc_margin:g} times the rule", rc, "ohm", 1, "10")
    else:
        walk.step("RC", "RC = 1/gm5", 1 / gm5, "ohm", 1, "10")

    # HYPOTHESES
    cgs5 = walk.step("CGS5", "CGS5", model.gate_capacitance("M5", width5, length5), "pF", 1e-12, "11")
    cdb2 = walk.step("CDB2", "CDB2", model.drain_capacitance("M2", width1), "pF", 1e-12, "11")
    cdb4 = walk.step("CDB4", "CDB4", model.drain_capacitance("M4", width3), "pF", 1e-12, "11")
    c1 = walk.step("C1", "C1 = CGS5 + CDB2 + CDB4", cgs5 + cdb2 + cdb4, "pF", 1e-12, "11")
    c2 = walk.step("C2'", "C2' = CDB5 + CDB6",
                   model.drain_capacitance("M5", width5) + model.drain_capacitance("M6", width6),
                   "pF", 1e-12, "11")
    walk.hypotheses = [
        Hypothesis("first-stage node", "C1 small beside CC", c1 / cc, found.limit, "11"),
        Hypothesis("second-stage load", "C2 = CL", c2 / cload, found.limit, "11"),
    ]

    # NOISE AND SLEW RATE
    thermal = 2 * (model.thermal_noise("M1", gm1, width1, length1)
                   + model.thermal_noise("M3", gm3, width3, length3)) / gm1 ** 2
    walk.step("SVth", "thermal noise density", thermal, "V2/Hz", 1, "12")
    walk.step("vn", "thermal noise", math.sqrt(thermal), "nV/rtHz", 1e-9, "12")
    flicker = 2 * (model.flicker_coefficient("M1", width1, length1)
                   + mirror_ratio ** 2 * model.flicker_coefficient("M3", width3, length3))
    walk.step("kF", "flicker coefficient", flicker, "V2", 1, "12")
    walk.step("fk", "flicker corner", flicker / thermal, "kHz", 1e3, "12")
    walk.step("SR", "slew rate I0/CC", current0 / cc, "V/us", 1e6, "12")

    # TEXTBOOK FIGURES
    # The zero's sign follows loop.Figures: positive in the right half-plane.
    second = gm5 / (2 * math.pi * load)
    offset = 1 / gm5 - walk.values["RC"]
    zero = math.inf if abs(offset) * gm5 < 1e-9 else 1 / (2 * math.pi * cc * offset)
    walk.own = {
        "gbw_mhz": gbw / 1e6, "second_pole_mhz": second / 1e6,
        "pm_deg": 90 - math.degrees(math.atan(gbw / second)) - math.degrees(math.atan(gbw / zero)),
        "sr_vus": current0 / cc / 1e6, "vn_1mhz_nv": math.sqrt(thermal + flicker / NOISE_HZ) * 1e9,
        "idd_ua": walk.values["IDD"] * 1e6,
        "offset_sigma_mv": math.hypot(math.sqrt(pair / area1 + mirror / area3), model.draws) * 1e3,
    }
    if math.isfinite(zero):
        walk.own["zero_mhz"] = zero / 1e6
    return walk


def report(walk):
    lines = ["| step | symbol | value | unit | slide |", "|---|---|---|---|---|"]
    for step in walk.steps:
        lines.append(f"| {step.name} | {step.symbol} | {step.shown:.4g} | {step.unit} | {step.slide} |")
    lines += ["", "| hypothesis | corner | assumed | found | limit | margin | status | slide |",
              "|---|---|---|---|---|---|---|---|"]
    for hypothesis in walk.hypotheses:
        status = "FAILED" if hypothesis.failed else "holds"
        lines.append(f"| {hypothesis.name} | {hypothesis.corner} | {hypothesis.assumed} | {hypothesis.found:.3f} | "
                     f"{hypothesis.limit:.3f} | {hypothesis.margin:+.0%} | {status} | {hypothesis.slide} |")
    if walk.predictions:
        names = list(next(iter(walk.predictions.values())))
        lines += ["", "| corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        for corner, values in walk.predictions.items():
            lines.append(f"| {corner} | " + " | ".join(f"{values[name]:.4g}" if name in values else ""
                                                          for name in names) + " |")
    return "\n".join(lines)
