import argparse
import hashlib
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bugsizer import design, mismatch, tables  # noqa: E402
from bugsizer.files import LimitsError, locked_corners, read_toml  # noqa: E402
from bugsizer.gmid import GmId  # noqa: E402

COMMAND = ".venv/bin/python doc/fit_square_law.py"
CORNER = "tt"
WINDOW_V = 0.3  # VGS span of the fit above the bias point
LEAST_POINTS = 5
FITTED = {"pmos": "M1", "nmos": "M3"}  # role whose length and bias each device is fitted at
DIFFUSION_UM = 0.34  # z1 of the kit's sg13_hv subcircuits, the drain length of the ng=1 table device
TEMPERATURE_K = 300.15  # 27 C, tt

# Lecture rules kept as they are (Opamp Design Process, slides 5 to 11)
LECTURE_CHOICES = (
    ("second_pole_ratio", 3.0, "slide 5"),
    ("cc_over_cl", 1.0, "slide 5, CC = CL"),
    ("gbw_margin", 0.0, "sized for exactly the specified GBW"),
    ("crossover_factor", 1.0, "slide 5 takes the GBW as gm1 / CC"),
    ("length_m5", "L3", "slide 7"),
    ("overdrive_m6", "M5", "slide 8"),
    ("length_m6_m7", "L5", "slide 8"),
)


class FitError(ValueError):
    """A square-law fit that can't be made from the design point and tables."""


class FollowerBias(GmId):
    """The gm/ID model's follower bias at the locked corners.

    GmId.__init__ is skipped because it reads the walk's choices and opens every table of every
    corner, and bias() reads only the table folder and the locked corners.
    """

    def __init__(self, folder):
        self.folder = Path(folder)
        self.corners = locked_corners()


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def currents(point):
    """Drain current of every core device (A), as the walk's corner analysis assigns them."""
    half = point.currents["i0_ua"] * 1e-6 / 2
    tail = point.currents["i0_ua"] * 1e-6
    second = point.currents["i5_ua"] * 1e-6
    return {"M1": half, "M2": half, "M3": half, "M4": half, "M5": second, "M6": second,
            "M7": tail, "M8": point.currents["ibias_ua"] * 1e-6}


def walk_choices(path):
    """The gm/ID of M1 and M3 that the design point was walked with, from the params it records."""
    data = read_toml(path, FitError, "design point")
    record = data.get("design")
    if not isinstance(record, dict):
        raise FitError(f"{path}: no [design] table, so the walk's choices are unknown")
    if record.get("model") != "gmid":
        raise FitError(f"{path} was sized by the {record.get('model')!r} model, not the gm/ID walk")
    params = record.get("params")
    if not isinstance(params, str):
        raise FitError(f"{path}: [design] names no params file")
    if not Path(params).is_file():
        raise FitError(f"{path}: its params file {params} is not there")
    if digest(params) != record.get("params_sha256"):
        raise FitError(f"{params} has changed since {path} was sized (params_sha256 differs)")
    choices = read_toml(params, FitError, "parameter").get("choices", {})
    found = {}
    for role in ("M1", "M3"):
        value = choices.get(f"gmid_{role.lower()}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise FitError(f"{params}: gmid_{role.lower()} is missing or not a positive number")
        found[role] = float(value)
    return params, found


# FIT
def line_fit(vgs, density, length_um, low, high):
    """mu Cox (uA/V2) and VT magnitude (V) of a straight sqrt(ID/W) against VGS over low to high."""
    vgs = np.asarray(vgs, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (vgs >= low - 1e-9) & (vgs <= high + 1e-9)
    count = int(inside.sum())
    if count < LEAST_POINTS:
        raise FitError(f"the window VGS {low:.3f} to {high:.3f} V holds {count} table points, "
                       f"at least {LEAST_POINTS} are needed")
    if not np.all(np.isfinite(density[inside])) or np.any(density[inside] <= 0):
        raise FitError(f"ID/W is not positive over VGS {low:.3f} to {high:.3f} V")
    slope, intercept = np.polyfit(vgs[inside], np.sqrt(density[inside]), 1)
    if not slope > 0:
        raise FitError(f"sqrt(ID/W) against VGS has slope {slope:.4g} over VGS {low:.3f} to "
                       f"{high:.3f} V, so no square law fits there")

    # ID/W = (mu Cox / 2) (1/L) (VGS - VT)^2, density in A/um and L in um
    mu_cox = 2 * slope ** 2 * length_um * 1e6
    return mu_cox, -intercept / slope, count


def device_fit(table, bias, window):
    curve = table.curve(bias.vds, bias.vsb)
    low = bias.point.vgs
    mu_cox, vt, count = line_fit(curve["vgs"], curve["density"], table.length, low, low + window)
    return {"mu_cox": mu_cox, "vt": vt, "points": count, "low": low, "high": low + window}


def gate_oxide(table):
    """Intrinsic cgg per gate area (fF/um2), VGS (V) and VDS (V) at full VGS, the first VDS step and VSB 0."""
    return table.data["cgg"][0, 1, -1] / table.length * 1e15, table.vgs[-1], table.vds[1]


def flicker(point, length_um):
    """Gate-referred flicker density times frequency and W L (V2 um2): sfl / gm^2 times W L."""
    gm = point.gmid * point.density
    return point.sfl * length_um / gm ** 2


def fit(design_path, folder, window=WINDOW_V):
    point = design.load(design_path)
    params, gmid = walk_choices(design_path)
    if CORNER not in locked_corners():
        raise FitError(f"the locked corners hold no {CORNER}")
    drain = currents(point)
    sizes = {role: (point.mos(role).w_um, point.mos(role).l_um, current) for role, current in drain.items()}
    found = FollowerBias(folder).bias(sizes, CORNER)

    devices = {}
    for kind, role in FITTED.items():
        mos = point.mos(role)
        table = tables.for_corner(folder, mos.kind, mos.l_um, CORNER)
        path = Path(folder) / f"{mos.kind}_mismatch.json"
        matching = mismatch.load(path)
        if matching["device"] != mos.kind:
            raise FitError(f"{path} holds the fit of {matching['device']}, not {mos.kind}")
        coefficients = matching["coefficients"]
        bias = found[role]
        devices[kind] = {
            "role": role, "device": mos.kind, "table": table, "bias": bias,
            **device_fit(table, bias, window),
            "a_vt": coefficients["a_vt_mv_um"]["value"],
            "a_beta": coefficients["a_beta_percent_um"]["value"],
            "flicker": flicker(bias.point, mos.l_um),
            "cdd": bias.point.cdd * 1e15,
            "cox": gate_oxide(table),
        }
    gmid5 = found["M5"].point.gmid
    return {"design": str(design_path), "params": params,
            "tables": str(folder), "window": window, "devices": devices, "gmid": gmid, "gmid5": gmid5,
            "ibias": point.currents["ibias_ua"], "l5": point.mos("M5").l_um}


# OUTPUT
def value_text(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, int):
        return str(value)
    return f"{float(f'{value:.5g}')!r}"


def entry(key, value, note=None):
    text = f"{key} = {value_text(value)}"
    return f"{text:<28} # {note}" if note else text


def render(result, command):
    nmos, pmos = result["devices"]["nmos"], result["devices"]["pmos"]
    lines = [
        f"# Generated by {command}",
        "# Square-law parameters of the SG13G2 HV devices, fitted from the tt tables at the",
        "# follower bias of the gm/ID walk's design point: the PMOS at the length of M1 and the",
        "# NMOS at the length of M3. Choices follow Opamp Design Process, slides 2 to 11, with the",
        "# overdrives of the gm/ID walk.",
        "",
        entry("model", "square-law"),
        "",
        "# FIT",
        "[fit]",
        entry("design", result["design"]),
        entry("params", result["params"]),
        entry("tables", result["tables"]),
        entry("window_v", result["window"], "VGS span above the bias point"),
        "",
    ]
    for kind in ("nmos", "pmos"):
        found = result["devices"][kind]
        lines += [
            f"[fit.{kind}]",
            entry("role", found["role"]),
            entry("table", found["table"].path.name),
            entry("vds_v", found["bias"].vds),
            entry("vsb_v", found["bias"].vsb),
            entry("vgs_low_v", found["low"], "bias point"),
            entry("vgs_high_v", found["high"]),
            entry("points", found["points"]),
            "",
        ]

    lines.append("# PROCESS")
    for kind in ("nmos", "pmos"):
        found = result["devices"][kind]
        role = found["role"]
        sign = 1 if kind == "nmos" else -1
        lines += [
            f"[process.{kind}]",
            entry("mu_cox_ua_per_v2", found["mu_cox"], f"sqrt(ID/W) line over the window, L of {role}"),
            entry("vt_v", sign * found["vt"], "intercept of the same line"),
            # a_vt and a_beta are the sigma of one device, CVT and Cbeta that of the pair's difference
            entry("cvt_mv_um", math.sqrt(2) * found["a_vt"],
                  f"sqrt(2) a_vt_mv_um, {value_text(found['a_vt'])}"),
            entry("cbeta_um", math.sqrt(2) * found["a_beta"] * 1e-2,
                  f"sqrt(2) a_beta_percent_um / 100, {value_text(found['a_beta'])}"),
            entry("flicker_v2_um2", found["flicker"], f"sfl / gm^2 times W L at the bias of {role}"),
            "",
        ]

    lines += [
        "[process.common]",
        entry("cox_ff_per_um2", nmos["cox"][0], f"NMOS intrinsic cgg / (W L) at VGS {nmos['cox'][1]:g} V, "
              f"VDS {nmos['cox'][2] * 1e3:g} mV, VSB 0 (PMOS {value_text(pmos['cox'][0])})"),
        "# Only cj times the diffusion length is used. It is the mean of the tables' cdd per width",
        f"# at the bias, with overlap and junction: {value_text(nmos['cdd'])} fF/um for the NMOS and "
        f"{value_text(pmos['cdd'])} fF/um for the PMOS.",
        entry("cj_ff_per_um2", (nmos["cdd"] + pmos["cdd"]) / 2 / DIFFUSION_UM),
        entry("diffusion_length_um", DIFFUSION_UM, "z1 of the kit's HV subcircuits"),
        entry("noise_temperature_k", TEMPERATURE_K, "27 C, tt"),
        "",
        "# CHOICES",
        "[choices]",
        entry("overdrive_m1_v", 2 / result["gmid"]["M1"], f"2/(gm/ID), gmid_m1 {value_text(result['gmid']['M1'])}"),
        entry("overdrive_m3_v", 2 / result["gmid"]["M3"], f"2/(gm/ID), gmid_m3 {value_text(result['gmid']['M3'])}"),
        entry("overdrive_m5_v", 2 / result["gmid5"], f"2/(gm/ID), M5 at its tt bias in the design point, "
              f"{value_text(result['gmid5'])}"),
        *(entry(key, value, note) for key, value, note in LECTURE_CHOICES),
        "# IB = I0 (slide 9) would need a reference of I0, and the benches supply 10 uA at IBIAS",
        entry("bias_current", result["ibias"], "uA"),
        entry("hypothesis_ratio", 0.2, "slide 11"),
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND, description="Square-law process parameters fitted from the gm/ID tables")
    parser.add_argument("design", help="the gm/ID walk's design point, such as build/miller/design.toml")
    parser.add_argument("tables", help="table folder, such as build/tables")
    parser.add_argument("--window", type=float, default=WINDOW_V,
                        help=f"VGS span of the fit above the bias point, V (default {WINDOW_V})")
    args = parser.parse_args(argv)
    command = " ".join([COMMAND, args.design, args.tables]
                       + ([f"--window {args.window:g}"] if args.window != WINDOW_V else []))
    try:
        if not args.window > 0:
            raise FitError(f"--window must be positive, not {args.window:g}")
        text = render(fit(args.design, args.tables, args.window), command)
    except (FitError, design.DesignError, tables.TableError, mismatch.MismatchError, LimitsError) as error:
        print(f"fit_square_law: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
