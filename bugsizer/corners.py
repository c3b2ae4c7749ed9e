import math
from dataclasses import dataclass, replace

from . import gmid, hypotheses, loop
from .design import EXPECTED_KIND, draw
from .spec import SpecError
from .walk import LIGHT_LOAD, NOISE_HZ, SETTLED, Carry, Hypothesis, loads

ROLES = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8")


def drawn_sizes(walk):
    """Widths and lengths (um) as the design point draws them, with each device's current (A)."""
    devices = draw(walk)
    half = walk.values["I0"] / 2
    currents = {"M1": half, "M2": half, "M3": half, "M4": half, "M5": walk.values["I5"],
                "M6": walk.values["I5"], "M7": walk.values["I0"], "M8": walk.values["IB"]}
    return devices, {role: (devices[role]["w_um"], devices[role]["l_um"], currents[role]) for role in ROLES}


def diode(device):
    """Capacitance of a device with gate and drain tied, source and bulk at AC ground (F).

    The charge derivatives are not reciprocal, so the shorted pair takes cgd off the gate and cdg off
    the drain. In saturation cdg carries the drain's share of the channel charge and is several times cgd.
    """
    return (device.capacitance("cgg") + device.capacitance("cdd") - device.capacitance("cgd")
            - device.capacitance("cdg"))


def elements(found, cc, rc):
    """The loop model's small-signal elements from the devices at one corner.

    The trim DAC is sized after the walk settles, so the gates of its unit sources are left out of
    the capacitance on IBIAS.
    """
    m1, m2, m3, m4, m5, m6, m7, m8 = (found[role] for role in ROLES)
    cgd5 = m5.capacitance("cgd")
    return loop.Elements(
        gm1=m1.gm, gm3=m3.gm, gm5=m5.gm,
        g1=m1.gds + m3.gds, g2=m2.gds + m4.gds, go=m5.gds + m6.gds,
        cm=diode(m3) + m4.capacitance("cgg") + m1.capacitance("cdd"),
        c1=m5.capacitance("cgg") - cgd5 + m2.capacitance("cdd") + m4.capacitance("cdd"),
        c2=m5.capacitance("cdd") - cgd5 + m6.capacitance("cdd"),
        cgd5=cgd5, cc=cc, rc=rc,
        cdg1=m1.capacitance("cdg"), cdg4=m4.capacitance("cdg"),
        # the tail follows half of INN, so half of cgs1 is bootstrapped
        cin=m1.capacitance("cgg") - m1.capacitance("cgs") / 2,
        gm6=m6.gm, cgd6=m6.capacitance("cgd"), cdg6=m6.capacitance("cdg"),
        gbias=m8.gm + m8.gds,
        cbias=m6.capacitance("cgg") + m7.capacitance("cgg") + diode(m8))


def second_pole_reach(gm5, gate5, drain, cc, cload):
    """The highest second pole (Hz) of loop.figures' closed form that any scale of gm5 gives.

    M5 and M6 keep their densities and lengths, so gm5, the gate load of M5 on N2 (gate5) and
    the drain load on OUT (drain) all grow with the scale x. The second pole
    x gm5 CC / (C1 C2' + CC (C1 + C2')) with C1 = x gate5 and C2' = CL + x drain then peaks at
    x = sqrt(CC CL / (gate5 drain)). The drains of M2 and M4 on N2 are left out of C1, so the
    value is an upper bound whatever gm1 and gm3 become.
    """
    peak = gate5 * cload + cc * (gate5 + drain) + 2 * math.sqrt(gate5 * drain * cc * cload)
    return gm5 * cc / (2 * math.pi * peak)


def supply_current(model, devices, found, corner, reference):
    """IB + I7 + I6 (A) at a corner, M6 and M7 mirrored from M8 by their drawn units at their own VDS."""
    diode = found["M8"]
    total = reference
    for role in ("M6", "M7"):
        table = model.table(EXPECTED_KIND[role], devices[role]["l_um"], corner)
        own = gmid.at_vgs(table, diode.point.vgs, found[role].vds, 0.0).density
        ratio = devices[role]["units"] / devices["M8"]["units"]
        total += reference * ratio * own / diode.point.density
    return total


def worst_supply(predictions):
    """The corner of the greatest predicted supply current, and that current (uA)."""
    if not predictions:
        raise ValueError("no predicted supply current")
    worst = max(predictions, key=lambda corner: predictions[corner]["idd_ua"])
    return worst, predictions[worst]["idd_ua"]


def supply_row(predictions, limit, margin, parts="IB + I6 + I7"):
    """The supply current at its worst corner against the limit less the walk's margin for its own error."""
    corner, value = worst_supply(predictions)
    return Hypothesis("supply current", f"{parts}, drawn mirrors, at most the limit less {margin:.1%} (uA)",
                      value, limit * 1e6 * (1 - margin), "9", corner)


def input_noise(found, frequency):
    """Input-referred noise density (V/rtHz) of the pair and the mirror at a frequency, from the tables."""
    gm1 = found["M1"].gm
    drain = sum(found[role].point.sid * found[role].width for role in ("M1", "M3"))
    flicker = sum(found[role].point.sfl * found[role].width for role in ("M1", "M3")) / frequency
    return math.sqrt(2 * (drain + flicker)) / gm1


def offset_sigma(model, devices, found):
    """Input-referred offset sigma (V) at tt from the fitted draws of the pair and the mirror."""
    terms = {}
    scale = found["M3"].gm / found["M1"].gm
    for role, factor in (("M1", 1.0), ("M3", scale)):
        fit = model.fits[devices[role]["kind"]]
        area = devices[role]["w_um"] * devices[role]["l_um"]
        gmid = found[role].point.gmid
        threshold = math.sqrt(2) * fit["a_vt_mv_um"]["value"] * 1e-3 / math.sqrt(area)
        beta = math.sqrt(2) * fit["a_beta_percent_um"]["value"] * 1e-2 / math.sqrt(area) / gmid
        draws = model.draw_sigma(role, devices[role]["w_um"] * 1e-6, devices[role]["units"]) \
            * model.gmid[role] / gmid
        terms[role] = (factor * math.hypot(threshold, beta), factor * draws)
    area = math.hypot(terms["M1"][0], terms["M3"][0])
    draws = math.hypot(terms["M1"][1], terms["M3"][1])
    return math.hypot(area, draws), draws


def analyse(walk, spec, model, settings, carry):
    """Every hypothesis at every locked corner, the predictions, and what the next pass needs."""
    devices, sizes = drawn_sizes(walk)
    cc_units = devices["CC"]["units"]
    rc_size = (devices["RC"]["w_um"], devices["RC"]["l_um"])
    rows, predictions, figures_at, biases = [], {}, {}, {}
    inverse_gm5, rc_at, gates_at = {}, {}, {}
    heavy_load = spec.cload
    sized_for = loads(heavy_load)

    for corner in model.corner_names():
        found = model.bias(sizes, corner)
        biases[corner] = found
        cc = model.cmim_farad(devices["CC"]["w_um"], devices["CC"]["l_um"], corner) * cc_units
        rc = model.rppd_ohm(*rc_size, corner=corner)
        parts = elements(found, cc, rc)

        # A GBW past this reach makes the walk raise gm5 pass after pass until the loop model
        # breaks, so it is refused here with the reason.
        grows = gates(found, parts)
        reach = second_pole_reach(parts.gm5, grows.m5, parts.c2, cc, heavy_load)
        if reach < settings.ratio * spec.gbw:
            raise SpecError(f"{spec.path}: gbw {spec.gbw / 1e6:g} MHz is out of reach: at {corner} no gm5 "
                            f"puts the second pole above {reach / 1e6:.4g} MHz with CL {heavy_load * 1e12:g} pF, "
                            f"under {settings.ratio:g} times the GBW, because the load of M5 and M6 on N2 "
                            "and OUT grows with gm5")
        try:
            results = {cload: loop.figures(parts, cload) for cload in sized_for}
        except loop.LoopError as error:
            # a walk that runs away (gm5 grown pass after pass) ends here, so the GBW is named
            raise SpecError(f"{spec.path}: gbw {spec.gbw / 1e6:g} MHz is out of reach: at {corner} the loop "
                            f"model fails on pass {walk.passes} of the walk ({error})") from None
        figures_at[corner] = (parts, results)
        gates_at[corner] = grows
        inverse_gm5[corner] = 1 / parts.gm5
        rc_at[corner] = rc
        heavy = results[heavy_load]
        c1 = parts.c1
        c2 = parts.c2 + parts.cgd5
        rows += [
            Hypothesis("second-stage load", "C2' = CDB5 + CDB6 small beside CL", c2 / spec.cload,
                       settings.limit, "11", corner),
            Hypothesis("first-stage node", "C1 small beside CC", c1 / cc, settings.limit, "11", corner),
            Hypothesis("compensation rule", f"second pole at least {settings.ratio:g} GBW "
                       f"(CL {heavy_load * 1e12:g} pF)",
                       heavy.second_pole_hz / heavy.gbw_hz, settings.ratio, "5", corner, at_least=True),
        ]
        for cload, result in results.items():
            rows.append(Hypothesis("phase margin", f"loop model, CL {cload * 1e12:g} pF, the limit and "
                                   f"{settings.pm_margin:g} deg (deg)", result.pm_deg,
                                   spec.phase_margin + settings.pm_margin, "11", corner, at_least=True))
        if settings.mirror_ratio:
            rows.append(Hypothesis("mirror pole", "gm3 / C at N1 against the GBW",
                                   heavy.mirror_pole_hz / heavy.gbw_hz, settings.mirror_ratio, "11",
                                   corner, at_least=True))
        predictions[corner] = {
            "gm1_ms": parts.gm1 * 1e3, "gm5_ms": parts.gm5 * 1e3, "gbw_mhz": heavy.gbw_hz / 1e6,
            "pm_deg": heavy.pm_deg, "pm_1p_deg": results[LIGHT_LOAD].pm_deg,
            "gbw_1p_mhz": results[LIGHT_LOAD].gbw_hz / 1e6, "dc_gain_db": heavy.dc_gain_db,
            "second_pole_mhz": heavy.second_pole_hz / 1e6, "zero_mhz": heavy.zero_hz / 1e6,
            "mirror_pole_mhz": heavy.mirror_pole_hz / 1e6, "rc_ohm": rc, "cc_pf": cc * 1e12,
            "idd_ua": supply_current(model, devices, found, corner, walk.values["IB"]) * 1e6,
            "sr_vus": walk.values["I0"] / cc / 1e6,
            "vn_1mhz_nv": input_noise(found, NOISE_HZ) * 1e9,
        }

    # ZERO, EVERY CORNER AND THE RULE
    for row in hypotheses.zero_at_corners(rc_at, inverse_gm5):
        row.corner = row.name.removeprefix("zero at ")
        row.name = "zero"
        row.at_least = True
        row.found, row.limit = row.limit, row.found
        row.assumed = "RC at the corner at least 1/gm5 (ohm)"
        rows.append(row)
    hottest = max(model.corners[corner]["temp"] for corner in model.corner_names())
    rule_value = model.rppd_ohm(*rc_size, section="res_bcs", temp=hottest)
    rule = hypotheses.zero_rule(rule_value, inverse_gm5)
    rule.found, rule.limit, rule.at_least = rule.limit, rule.found, True
    largest = max(inverse_gm5, key=inverse_gm5.get)
    rule.assumed = f"RC at res_bcs, {hottest:g} C, at least the largest 1/gm5, at {largest} (ohm)"
    rows.append(rule)

    # SATURATION AT THE LOWEST SUPPLY AND BOTH ENDS OF THE INPUT RANGE
    for corner in model.corner_names():
        for end, vcm in zip(("low", "high"), model.input_range):
            found = model.bias(sizes, corner, vdd=spec.vdd_min, vcm=vcm)
            role = min(found, key=lambda name: found[name].headroom)
            rows.append(Hypothesis("saturation", f"VDS - VDSAT of every device at {spec.vdd_min:g} V, "
                                   f"input {vcm:g} V ({end}); least {role} (V)",
                                   found[role].headroom, model.headroom_v, "11", corner, at_least=True))

    # OFFSET AND SUPPLY CURRENT
    sigma, draws = offset_sigma(model, devices, biases["tt"])
    predictions["tt"]["offset_sigma_mv"] = sigma * 1e3
    rows.append(Hypothesis("offset", "designed sigma at tt (mV)", sigma * 1e3,
                           min(model.designed_sigma, spec.offset_sigma) * 1e3, "4", "tt"))
    rows.append(supply_row(predictions, spec.supply_current, settings.supply_margin))

    # the corner rows take the place of the reference ones of the pass
    walk.hypotheses = rows
    walk.predictions = predictions

    # NEXT PASS: THE SLOW CORNER SETS GM1 AND GM5
    slow = min(predictions, key=lambda corner: predictions[corner]["gbw_mhz"])
    parts, results = figures_at[slow]
    heavy = results[heavy_load]
    model.correction["M1"] = model.correction.get("M1", 1.0) * (
        parts.gm1 / walk.values["gm1"])
    model.correction["M5"] = model.correction.get("M5", 1.0) * (
        parts.gm5 / walk.values["gm5"])
    worst = max(inverse_gm5.values())
    rc_typical = settings.rc_margin * worst * model.rppd_ohm(*rc_size, section="res_typ", temp=27.0) \
        / rule_value if settings.rc_margin else 0.0

    # GM5 FOR THE RULE AND THE PHASE MARGIN AT THEIR WORST CORNERS
    # aimed a settling tolerance above both, so that a settled walk meets them
    rule_shortfall = max(walk.values["rule"] * result[heavy_load].gbw_hz / result[heavy_load].second_pole_hz
                         for _, result in figures_at.values())
    phase_shortfall = phase_step({(corner, cload): (parts, gates_at[corner])
                                  for corner, (parts, results) in figures_at.items() for cload in results},
                                 spec.phase_margin + settings.pm_margin)
    shortfall = (1 + SETTLED) * max(rule_shortfall, phase_shortfall)
    return Carry(
        c2=max(figures_at[corner][0].c2 + figures_at[corner][0].cgd5 for corner in figures_at),
        cc_scale=figures_at[slow][0].cc / walk.values["CC"],
        crossover=heavy.crossover_factor,
        rc_gm5=rc_typical * walk.values["gm5"], draws=draws, gm5_scale=carry.gm5_scale * shortfall,
        lengths=(walk.values["L1"], walk.values["L3"]))


PHASE_STEP = 2.0     # greatest change of the second-pole ratio in one pass, either way
PHASE_PROBE = 1.02   # scale of the second stage for the slope of the phase margin
# Half the Newton step: RC and the gm/ID corrections follow gm5 a pass late, and the full step rings.
PHASE_DAMPING = 0.5


@dataclass(frozen=True)
class Gates:
    """Gate capacitances (F) that grow with the second stage."""
    m5: float  # on N2, without Cgd5
    m6: float  # on IBIAS


def gates(found, parts):
    return Gates(found["M5"].capacitance("cgg") - parts.cgd5, found["M6"].capacitance("cgg"))


def grown(parts, gate, x):
    """The loop's elements with M5 and M6 grown x times at their densities, RC following 1/gm5.

    M8 keeps its size, so the bias line's conductance stays and its capacitance takes M6's gates.
    """
    return replace(parts, gm5=parts.gm5 * x, go=parts.go * x, c1=parts.c1 + (x - 1) * gate.m5,
                   c2=parts.c2 * x, cgd5=parts.cgd5 * x, rc=parts.rc / x, gm6=parts.gm6 * x,
                   cgd6=parts.cgd6 * x, cdg6=parts.cdg6 * x, cbias=parts.cbias + (x - 1) * gate.m6)


def phase_step(elements_at, target):
    """The growth of the second stage that brings the least phase margin to the target.

    elements_at holds (loop.Elements, Gates) by (corner, CL). At the corner and load of the least phase
    margin, the slope of the margin against the size of the second stage gives a Newton step, damped
    and held to PHASE_STEP either way.
    """
    if not elements_at:
        raise ValueError("no loop elements")
    margins = {key: loop.figures(parts, key[1]).pm_deg for key, (parts, _) in elements_at.items()}
    worst = min(margins, key=margins.get)
    parts, gate = elements_at[worst]
    slope = (loop.figures(grown(parts, gate, PHASE_PROBE), worst[1]).pm_deg - margins[worst]) \
        / math.log(PHASE_PROBE)
    shortfall = target - margins[worst]
    if slope <= 0:
        return PHASE_STEP if shortfall > 0 else 1 / PHASE_STEP
    return min(max(math.exp(PHASE_DAMPING * shortfall / slope), 1 / PHASE_STEP), PHASE_STEP)
