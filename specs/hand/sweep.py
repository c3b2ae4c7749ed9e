import functools
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bugsizer import hypotheses, kit, ngspice, passives  # noqa: E402
from bugsizer.files import locked_corners  # noqa: E402

WORK = ROOT / "build" / "hand"
POINT = ROOT / "tests" / "cases" / "miller-hand.toml"
WIDTH_UM = 10.0
RC_MARGIN = 1.2  # RC at bcs, hot, over the largest 1/gm5


class SweepError(ValueError):
    """A value that lies outside what its sweep covers."""


def within(value, axis, values, what):
    """Linear interpolation inside the swept range; np.interp alone would clamp at either end."""
    if not axis[0] <= value <= axis[-1]:
        raise SweepError(f"{what} lies outside the swept range {axis[0]:.4g} to {axis[-1]:.4g}")
    return np.interp(value, axis, values)


def corners():
    return locked_corners()


def sweep(kind, length, corner, vds, vsb, width=WIDTH_UM, ng=1):
    """ID and gm against |VGS| of one device (10 um unless given), VDS and VSB held."""
    section = ngspice.sections(corner)[0]
    temp, vdd = corners()[corner]["temp"], corners()[corner]["vdd"]
    return _sweep(kind, length, section, temp, vdd, round(vds, 6), round(vsb, 6), width, ng)


@functools.cache
def _sweep(kind, length, section, temp, vdd, vds, vsb, width, ng):
    name = f"{kind}_w{width:g}_ng{ng}_l{length:g}_{section}_{temp:g}C_{vdd:g}V_vds{vds:.3f}_vsb{vsb:.3f}"
    if kind == "pmos":
        bias = (f"vs s 0 {vdd}\nvb b 0 {vdd + vsb}\nvd d 0 {vdd - vds}\nvg g 0 {vdd}\n")
        analysis = f"dc vg {vdd} {vdd - 2.0} -0.002\nlet id = -i(vs)\nlet vgs = {vdd} - v(g)"
    else:
        bias = f"vs s 0 0\nvb b 0 {-vsb}\nvd d 0 {vds}\nvg g 0 0\n"
        analysis = "dc vg 0 2.0 0.002\nlet id = i(vs)\nlet vgs = v(g)"
    deck = (f"* {kind} sweep, L {length} um, {section}, {temp:g} C\n"
            f".lib cornerMOShv.lib {section}\n.temp {temp}\n{bias}"
            f"xm1 d g s b sg13_hv_{kind} w={width:g}u l={length:g}u ng={ng}\n"
            f".control\n{analysis}\nwrdata {name}.txt vgs id\n.endc\n.end\n")
    folder = WORK / name
    ngspice.run(deck, folder, "sweep")
    if not (folder / f"{name}.txt").is_file():
        raise ngspice.NgspiceError(f"ngspice wrote no {name}.txt in {folder}")
    data = np.loadtxt(folder / f"{name}.txt")
    vgs, current = data[:, 1], data[:, 3]
    keep = (current > 1e-12) & (vgs > 0.2)
    vgs, current = vgs[keep], current[keep]
    return vgs, current, np.gradient(current, vgs)


def resistance(rc, res, temp):
    """The rppd of the design point at a resistor section and temperature, heads included (ohm)."""
    return passives.rppd_ohm(rc["w_um"], rc["l_um"], res, temp, WORK)


def at_density(kind, length, corner, density_ua_um, vds=1.0, vsb=0.0):
    vgs, current, gm = sweep(kind, length, corner, vds, vsb)
    density = current / WIDTH_UM * 1e6
    order = np.argsort(density)
    level, axis = np.log(density_ua_um), np.log(density[order])
    what = f"{kind} L {length:g} um at {corner}: ln of {density_ua_um:.4g} uA/um"
    return (within(level, axis, vgs[order], what),
            within(level, axis, (gm / current)[order], what))


def at_vgs(kind, length, corner, value, vds=1.0, vsb=0.0):
    vgs, current, gm = sweep(kind, length, corner, vds, vsb)
    what = f"{kind} L {length:g} um at {corner}: |VGS| {value:.4g} V"
    return within(value, vgs, current, what) / WIDTH_UM * 1e6, within(value, vgs, gm / current, what)


def draw_shifts(kind, mos, corner, current_ua, vds, vsb, length_draw_um, width_draw_um):
    """Relative current change of one unit for the kit's width and length draws, at its own bias.

    A length draw also moves the threshold (roll-off), which a plain W/L scaling misses.
    """
    width, length, ng = mos["w_um"] / mos["units"], mos["l_um"], mos["fingers"] // mos["units"]
    vgs, current, _ = sweep(kind, length, corner, vds, vsb, width, ng)
    bias = within(np.log(current_ua * 1e-6), np.log(current), vgs,
                  f"{kind} unit at {corner}: ln of {current_ua:.4g} uA")
    nominal = np.interp(bias, vgs, current)
    shifts = []
    for drawn in ((width, length + length_draw_um), (width + width_draw_um, length)):
        other_vgs, other_current, _ = sweep(kind, drawn[1], corner, vds, vsb, drawn[0], ng)
        what = f"{kind} W {drawn[0]:g} um L {drawn[1]:g} um at {corner}: |VGS| {bias:.4g} V"
        shifts.append(within(bias, other_vgs, other_current, what) / nominal - 1)
    return shifts


def mismatch_coefficients():
    """Per-instance one-sigma draws of the kit's HV MOS mismatch section."""
    path = kit.root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
    values = {}
    for line in path.read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0] == ".param":
            values[words[1]] = float(words[2])
    return values


def offset_budget(device, currents, ratio1, ratio3, vsb1):
    """Input-referred offset sigma in mV at tt, from the kit's per-instance draws."""
    kit = mismatch_coefficients()
    half = currents["i0_ua"] / 2
    terms = {}
    for name, role, kind, ratio, vds, vsb in (("pair", "M1", "pmos", ratio1, 1.0, vsb1),
                                              ("mirror", "M3", "nmos", ratio3, 0.7, 0.0)):
        mos = device[role]
        units = mos["units"]
        unit_area = mos["w_um"] / units * mos["l_um"]
        scale = 1.0 if name == "pair" else ratio3 / ratio1
        length_shift, width_shift = draw_shifts(kind, mos, "tt", half / units, vds, vsb,
                                                kit[f"sg13g2_hv_{kind}_dl_mm"] * 1e6,
                                                kit[f"sg13g2_hv_{kind}_dw_mm"] * 1e6)
        vth = kit[f"sg13g2_hv_{kind}_delvto_mm"] / np.sqrt(unit_area * units)
        beta = kit[f"sg13g2_hv_{kind}_factuo_mm"] / np.sqrt(unit_area * units) / ratio
        # a current error of the unit, over the units in parallel, over gm/ID
        length = abs(length_shift) / np.sqrt(units) / ratio
        width = abs(width_shift) / np.sqrt(units) / ratio
        # a pair has root 2 times each device's draw
        terms[f"{name} threshold"] = np.sqrt(2) * vth * scale * 1e3
        terms[f"{name} current factor"] = np.sqrt(2) * beta * scale * 1e3
        terms[f"{name} length"] = np.sqrt(2) * length * scale * 1e3
        terms[f"{name} width"] = np.sqrt(2) * width * scale * 1e3
    return terms


def corner_rows(device, current):
    """Bias, gm/ID and gm of the pair, mirror, M5 and M8 at every locked corner."""
    half = current["i0_ua"] / 2
    rows = {}
    for corner, table in corners().items():
        vdd = table["vdd"]

        # pair at its own source-bulk voltage, common mode at VDD/2
        vsb = 0.6
        for _ in range(3):
            vsg1, ratio1 = at_density("pmos", device["M1"]["l_um"], corner,
                                      half / device["M1"]["w_um"], vsb=vsb)
            vsb = vdd - (vdd / 2 + vsg1)
        vgs3, ratio3 = at_density("nmos", device["M3"]["l_um"], corner, half / device["M3"]["w_um"],
                                  vds=0.7)
        density5, _ = at_vgs("nmos", device["M5"]["l_um"], corner, vgs3, vds=vdd / 2)
        vgs5, ratio5 = at_density("nmos", device["M5"]["l_um"], corner,
                                  current["i5_ua"] / device["M5"]["w_um"], vds=vdd / 2)
        vsg8, ratio8 = at_density("pmos", device["M8"]["l_um"], corner,
                                  current["ibias_ua"] / device["M8"]["w_um"], vds=0.9)
        rows[corner] = {
            "temp": table["temp"], "vdd": vdd, "vsg1": vsg1, "vsb1": vsb, "ratio1": ratio1,
            "gm1": ratio1 * half * 1e-3, "vgs3": vgs3, "ratio3": ratio3,
            "i5_at_vgs3": density5 * device["M5"]["w_um"], "vgs5": vgs5, "ratio5": ratio5,
            "gm5": ratio5 * current["i5_ua"] * 1e-3, "vsg8": vsg8, "ratio8": ratio8,
        }
    return rows


def rule_conditions():
    """The rppd's section and temperature of the RC rule: bcs at the hottest locked corner."""
    return "res_bcs", max(table["temp"] for table in corners().values())


def main():
    point = tomllib.loads(POINT.read_text())
    device, current = point["device"], point["current"]
    rows = corner_rows(device, current)

    print("| corner | T (C) | VDD (V) | VSG1 (V) | VSB1 (V) | gm1/ID | gm1 (mS) | VGS3 (V) | gm3/ID "
          "| I5 at VGS3 (uA) | VGS5 (V) | gm5/ID | gm5 (mS) | VSG8 (V) | gm8/ID |")
    print("|" + "---|" * 15)
    for corner, row in rows.items():
        print(f"| {corner} | {row['temp']:g} | {row['vdd']:g} | {row['vsg1']:.3f} | {row['vsb1']:.3f} "
              f"| {row['ratio1']:.2f} | {row['gm1']:.3f} | {row['vgs3']:.3f} | {row['ratio3']:.2f} "
              f"| {row['i5_at_vgs3']:.0f} | {row['vgs5']:.3f} | {row['ratio5']:.2f} | {row['gm5']:.2f} "
              f"| {row['vsg8']:.3f} | {row['ratio8']:.2f} |")

    # ZERO, RC AGAINST 1/GM5
    rc = device["RC"]
    inverse = {corner: 1e3 / row["gm5"] for corner, row in rows.items()}
    at_corner = {corner: resistance(rc, ngspice.sections(corner)[1], corners()[corner]["temp"])
                 for corner in rows}
    section, hot = rule_conditions()
    typical = resistance(rc, "res_typ", 27)
    rule_value = resistance(rc, section, hot)
    print()
    print("| corner | resistor | 1/gm5 (ohm) | RC (ohm) | RC gm5 | zero |")
    print("|---|---|---|---|---|---|")
    for row in hypotheses.zero_at_corners(at_corner, inverse):
        corner = row.name.removeprefix("zero at ")
        print(f"| {corner} | {ngspice.sections(corner)[1]}, {corners()[corner]['temp']:g} C "
              f"| {row.found:.0f} | {row.limit:.0f} | {row.limit / row.found:.2f} "
              f"| {'right half-plane' if row.failed else 'left half-plane'} |")
    rule = hypotheses.zero_rule(rule_value, inverse)
    needed = rule.found * typical / rule_value
    print()
    print(f"RC {rc['w_um']:g} um x {rc['l_um']:g} um: {typical:.0f} ohm typical at 27 C, "
          f"{rule_value:.0f} ohm at {section} and {hot:g} C")
    print(f"rule: RC at {section}, {hot:g} C = {rule.limit:.0f} ohm against the largest 1/gm5 "
          f"= {rule.found:.0f} ohm ({rule.assumed.split(' at ')[-1]}), margin {rule.margin:+.1%}, "
          f"{'FAILED' if rule.failed else 'holds'}")
    print(f"typical RC for the rule: at least {needed:.0f} ohm, {RC_MARGIN:g} times that is "
          f"{RC_MARGIN * needed:.0f} ohm")

    budget = offset_budget(device, current, rows["tt"]["ratio1"], rows["tt"]["ratio3"], rows["tt"]["vsb1"])
    print()
    print("| offset term at tt | sigma (mV) |")
    print("|---|---|")
    for term, value in budget.items():
        print(f"| {term} | {value:.3f} |")
    total = np.sqrt(sum(value ** 2 for value in budget.values()))
    print(f"| total | {total:.3f} |")
    if rule.failed:
        sys.exit(f"the hand point's RC breaks the rule by {-rule.margin:.1%}")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, ngspice.NgspiceError) as error:
        sys.exit(f"sweep: {error}")
