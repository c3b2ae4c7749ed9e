import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from spicelib import RawRead

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bugsizer import characterise, kit, ngspice, tables  # noqa: E402
from bugsizer.files import locked_corners  # noqa: E402

COMMAND = ".venv/bin/python doc/check_tables.py"
TABLES = ROOT / "build" / "tables"
WORK = ROOT / "build" / "check_tables"
DEVICES = {"sg13_hv_nmos": "NMOS", "sg13_hv_pmos": "PMOS"}
LENGTHS = (0.45, 1.0, 4.0)  # um
SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf")  # each at every condition of its locked corners
# Halfway between grid lines, on both sides of 75, 175, 275 and 425 mV and in the first
# interval above each change of step (300 mV, 600 mV and 1.2 V).
VDS = (0.06875, 0.08125, 0.16875, 0.18125, 0.26875, 0.28125, 0.3125, 0.4125, 0.4375,
       0.625, 0.725, 1.25, 2.05, 2.95)  # V
VSB = (0.025, 0.425, 0.825)  # V, halfway between grid lines
STEP = 0.001  # V, direct VGS sweep
MARGIN = 0.1  # V, VDS above VDSAT for the saturation group
PEAK = 0.95  # share of the table's peak gm/ID
WIDTH = 10.0  # um
FREQUENCY = 1e3  # Hz
AC_LENGTH, AC_CORNER = 1.0, "tt"
AC_VGS, AC_VDS, AC_VSB = 1.0, 1.5, 0.0  # V, magnitudes, on the table's grid
BOUND = 0.01  # lookup against the direct sweep, every quantity in both groups
AC_BOUND = 0.05  # cdd, css and cdg against the AC currents
VARIABLES = ("ids", "gm", "gds", "cgg", "cgd", "cdg", "cdd", "css", "cgsol", "cgdol", "lp_cgbov",
             "cjd", "cjs", "vdss", "sid", "sfl")
QUANTITIES = {"density": "ID/W", "vgs": "VGS", "gain": "gm/gds", "ft": "fT", "cgg": "cgg",
              "cgd": "cgd", "cdg": "cdg", "cdd": "cdd", "css": "css", "sid": "sid", "sfl": "sfl"}
GROUPS = {"saturation": f"VDS >= VDSAT + {MARGIN * 1000:g} mV",
          "near_vdsat": f"VDS within {MARGIN * 1000:g} mV of VDSAT"}
TRACE = re.compile(r"@n\.xm1\.n\w+\[(\w+)\]")
SOURCES = ("bugsizer/characterise.py", "bugsizer/tables.py", "bugsizer/ngspice.py", "bugsizer/kit.py",
           "doc/check_tables.py")  # what the tables and this check run


class CheckError(RuntimeError):
    """A run whose output the check can't use."""


def sign_of(device):
    return -1 if device == "sg13_hv_pmos" else 1


def halfway(values, axis, name):
    for value in values:
        middles = (axis[:-1] + axis[1:]) / 2
        if not np.any(np.abs(middles - value) < 1e-9):
            raise CheckError(f"{name} {value:g} V is not halfway between two grid lines of the table")


def read_log(folder, temp, rows):
    text = "".join((folder / name).read_text() for name in ("deck.log", "deck.out")
                   if (folder / name).is_file())
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", text)}
    if not temps or any(abs(value - temp) > 1e-6 for value in temps):
        raise CheckError(f"{folder}: expected every analysis at {temp:g} C, the log shows {sorted(temps)}")
    found = [int(value) for value in re.findall(r"No\. of Data Rows : (\d+)", text)]
    if found != rows:
        raise CheckError(f"{folder}: expected data rows {rows}, the log shows {found}")


# DIRECT SWEEPS AGAINST THE LOOKUP

def sweep_deck(device, length, section, temp, supply):
    sign = sign_of(device)
    inner = f"@n.xm1.n{device}"
    saved = " ".join(f"{inner}[{name}]" for name in VARIABLES)
    bulk = "vbulk b s 0" if sign < 0 else "vbulk s b 0"

    # The sweep starts half a step above 0 V, so every VGS halfway between the table's
    # 25 mV lines is one of its points.
    sweep = f"dc vg {sign * STEP / 2:g} {sign * (supply - STEP / 2):g} {sign * STEP:g}"
    return (f"* {device} direct sweeps, L {length:g} um, W {WIDTH:g} um, {section}, {temp:g} C\n"
            f".lib cornerMOShv.lib {section}\n"
            f".temp {temp:g}\n"
            "vd d 0 0\nvg g 0 0\nvs s 0 0\n"
            f"{bulk}\n"
            f"xm1 d g s b {device} w={WIDTH:g}u l={length:g}u ng=1\n"
            ".control\n"
            "set num_threads=1\n"
            "set filetype=binary\n"
            "set appendwrite\n"
            f"save v(g) v(d) v(b) {saved}\n"
            f"foreach vsb {' '.join(f'{value:g}' for value in VSB)}\n"
            "  alter vbulk dc = $vsb\n"
            f"  foreach vds {' '.join(f'{sign * value:g}' for value in VDS)}\n"
            "    alter vd dc = $vds\n"
            f"    {sweep}\n"
            "    write sweep.raw\n"
            "  end\n"
            "end\n"
            ".endc\n"
            ".end\n")


def direct_values(plot, path, index):
    found = {}
    for trace in plot.get_trace_names():
        match = TRACE.search(trace)
        found[match.group(1) if match else trace.lower()] = np.asarray(plot.get_wave(trace), dtype=float)
    missing = [name for name in (*VARIABLES, "v(g)", "v(d)", "v(b)") if name not in found]
    if missing:
        raise CheckError(f"{path}: sweep {index} lacks {', '.join(missing)}")
    for name, value in found.items():
        if not np.all(np.isfinite(value)):
            raise CheckError(f"{path}: sweep {index} holds values of {name} that are not finite")
    return found


def compare(job):
    device, length, section, temp, supply = job
    sign = sign_of(device)
    table = tables.find(TABLES, device, length, section, temp, supply)
    halfway(VDS, table.vds, "VDS")
    halfway(VSB, table.vsb, "VSB")
    middles = (table.vgs[:-1] + table.vgs[1:]) / 2

    folder = WORK / table.path.stem
    for old in ("sweep.raw", "deck.raw", "deck.out", "deck.log"):
        (folder / old).unlink(missing_ok=True)
    ngspice.run(sweep_deck(device, length, section, temp, supply), folder)
    points = int(round((supply - STEP) / STEP)) + 1
    read_log(folder, temp, [points] * (len(VSB) * len(VDS)))
    path = folder / "sweep.raw"
    raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    if len(raw.plots) != len(VSB) * len(VDS):
        raise CheckError(f"{path}: {len(raw.plots)} sweeps, expected {len(VSB) * len(VDS)}")

    counts = dict.fromkeys((*GROUPS, "triode", "near_peak", "below_reach"), 0)
    worst = {group: {} for group in GROUPS}
    biases = [(vsb, vds) for vsb in VSB for vds in VDS]
    for index, (plot, (vsb, vds)) in enumerate(zip(raw.plots, biases)):
        found = direct_values(plot, path, index)
        vgs = sign * found["v(g)"]
        if (not np.allclose(sign * found["v(d)"], vds, atol=1e-9, rtol=0)
                or not np.allclose(-sign * found["v(b)"], vsb, atol=1e-9, rtol=0)):
            raise CheckError(f"{path}: sweep {index} is not at VDS {vds:g} V, VSB {vsb:g} V")
        if vgs.size != points:
            raise CheckError(f"{path}: sweep {index} has {vgs.size} points, expected {points}")
        if np.any(found["ids"] == 0):
            raise CheckError(f"{path}: sweep {index} carries no current at some VGS")

        # per um of width, as the table stores them
        value = {name: found[name] / WIDTH for name in VARIABLES if name != "vdss"}
        gmid = value["gm"] / value["ids"]
        cgg = value["cgg"] + value["cgsol"] + value["cgdol"] + value["lp_cgbov"]
        direct = {
            "density": value["ids"], "vgs": vgs, "gain": value["gm"] / value["gds"],
            "ft": value["gm"] / (2 * math.pi * cgg), "cgg": cgg,
            "cgd": value["cgd"] + value["cgdol"],
            "cdg": value["cdg"] + value["cgdol"],
            "cdd": value["cdd"] + value["cgdol"] + value["cjd"],
            "css": value["css"] + value["cgsol"] + value["cjs"],
            "sid": value["sid"], "sfl": value["sfl"],
        }
        top, least = table.reach(vds, vsb)
        peak = int(np.argmax(gmid))

        # Near its peak gm/ID hardly moves with VGS, so a lookup by gm/ID can't pin the bias
        # there. Points above 95% of the peak, and those on the rising side, are counted apart.
        for middle in middles:
            k = int(np.argmin(np.abs(vgs - middle)))
            if abs(vgs[k] - middle) > 1e-6:
                raise CheckError(f"{path}: sweep {index} has no point at VGS {middle:g} V")
            overdrive = vds - found["vdss"][k]
            if k <= peak or gmid[k] > PEAK * top:
                counts["near_peak"] += 1
                continue
            if gmid[k] <= least:
                counts["below_reach"] += 1
                continue
            if overdrive <= -MARGIN:
                counts["triode"] += 1
                continue
            group = "saturation" if overdrive >= MARGIN else "near_vdsat"
            counts[group] += 1

            point = table.at_gmid(gmid[k], vds, vsb)
            where = (f"{DEVICES[device]} {length:g} um {section.removeprefix('mos_')} {temp:g} C "
                     f"{supply:g} V, gm/ID {gmid[k]:.1f}, VDS {vds:g}, VSB {vsb:g}")
            for name in QUANTITIES:
                error = getattr(point, name) / direct[name][k] - 1
                if name not in worst[group] or abs(error) > abs(worst[group][name][0]):
                    worst[group][name] = (error, where)

    # the raw file holds nothing the summary needs
    path.unlink()
    return counts, worst


# AC CURRENTS AGAINST CDD, CSS AND CDG

def ac_deck(device, section, temp):
    sign = sign_of(device)
    inner = f"@n.xm1.n{device}"
    return (f"* {device} drain and source currents at {FREQUENCY:g} Hz, L {AC_LENGTH:g} um, "
            f"W {WIDTH:g} um, {section}, {temp:g} C\n"
            f".lib cornerMOShv.lib {section}\n"
            f".temp {temp:g}\n"
            f"vd d 0 dc {sign * AC_VDS:g} ac 1\n"
            f"vg g 0 dc {sign * AC_VGS:g} ac 0\n"
            "vs s 0 dc 0 ac 0\n"
            f"vb b 0 dc {-sign * AC_VSB:g}\n"
            f"xm1 d g s b {device} w={WIDTH:g}u l={AC_LENGTH:g}u ng=1\n"
            ".control\n"
            "set num_threads=1\n"
            "op\n"
            f"let gm = {inner}[gm]\n"
            f"let ids = {inner}[ids]\n"
            "print gm ids\n"
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            f"let drain = abs(imag(i(vd))) / (2 * pi * {FREQUENCY:g})\n"
            "print drain\n"
            "alter vd acmag = 0\n"
            "alter vs acmag = 1\n"
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            f"let source = abs(imag(i(vs))) / (2 * pi * {FREQUENCY:g})\n"
            "print source\n"
            # The gate resistance delays the channel current behind the gate step and adds gm Rg Cgg
            # to the drain current, so it is taken out for the cdg run.
            "alter vs acmag = 0\n"
            "alter vg acmag = 1\n"
            f"altermod {inner}[rshg] = 0\n"
            f"altermod {inner}[rgo] = 0\n"
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            f"let transfer = abs(imag(i(vd))) / (2 * pi * {FREQUENCY:g})\n"
            "print transfer\n"
            ".endc\n"
            ".end\n")


def compare_ac(device):
    table = tables.for_corner(TABLES, device, AC_LENGTH, AC_CORNER)
    folder = WORK / f"ac_{device}"
    for old in ("deck.raw", "deck.out", "deck.log"):
        (folder / old).unlink(missing_ok=True)
    log = ngspice.run(ac_deck(device, table.section, table.temp), folder)
    read_log(folder, table.temp, [1, 1, 1, 1])
    figures = ngspice.figures(log)
    missing = [name for name in ("gm", "ids", "drain", "source", "transfer") if name not in figures]
    if missing:
        raise CheckError(f"{folder}: the log has no {', '.join(missing)}")

    point = table.at_gmid(figures["gm"] / figures["ids"], AC_VDS, AC_VSB)
    if abs(point.vgs - AC_VGS) > 1e-3:
        raise CheckError(f"{table.path.name}: the lookup lands at VGS {point.vgs:.4f} V, "
                         f"not at the grid point {AC_VGS:g} V")
    return {"cdd": (point.cdd, figures["drain"] / WIDTH), "css": (point.css, figures["source"] / WIDTH),
            "cdg": (point.cdg, figures["transfer"] / WIDTH)}


# VERDICT

def misses(worst, currents):
    """Every worst error past its bound, one line each; a figure that is missing or not finite misses too."""
    found = []
    for group in GROUPS:
        for name in QUANTITIES:
            if name not in worst.get(group, {}):
                found.append(f"{group} {name}: no point compared")
                continue
            error, where = worst[group][name]
            if not abs(error) <= BOUND:
                found.append(f"{group} {name}: {100 * error:+.2f}% at {where}, past {100 * BOUND:g}%")
    for device in DEVICES:
        for name in ("cdd", "css", "cdg"):
            if name not in currents.get(device, {}):
                found.append(f"{device} {name}: no AC comparison")
                continue
            looked_up, measured = currents[device][name]
            error = looked_up / measured - 1 if measured > 0 else math.nan
            if not abs(error) <= AC_BOUND:
                found.append(f"{device} {name}: {100 * error:+.2f}% against the AC current, "
                             f"past {100 * AC_BOUND:g}%")
    return found


# SUMMARY

def commit():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, check=True, capture_output=True,
                          text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES],
                             cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()
    return f"{head} with local changes" if changed else head


def merge(results):
    counts = dict.fromkeys(results[0][0], 0)
    worst = {group: {} for group in GROUPS}
    for part_counts, part_worst in results:
        for key, value in part_counts.items():
            counts[key] += value
        for group, found in part_worst.items():
            for name, (error, where) in found.items():
                if name not in worst[group] or abs(error) > abs(worst[group][name][0]):
                    worst[group][name] = (error, where)
    for group in GROUPS:
        if counts[group] == 0:
            raise CheckError(f"no points fell in the {group} group")
    return counts, worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1,
                        help="parallel ngspice runs (default: every core)")
    args = parser.parse_args()
    if args.workers < 1:
        raise CheckError(f"--workers must be at least 1, not {args.workers}")

    started = time.monotonic()
    revision = commit()
    conditions = [(section, *condition) for section in SECTIONS
                  for condition in characterise.section_conditions(section)]
    jobs = [(device, length, *condition) for device in DEVICES for length in LENGTHS for condition in conditions]
    WORK.mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(max_workers=min(args.workers, len(jobs) + len(DEVICES))) as pool:
        ac_futures = {device: pool.submit(compare_ac, device) for device in DEVICES}
        sweep_futures = [pool.submit(compare, job) for job in jobs]
        sweeps = [future.result() for future in sweep_futures]
        currents = {device: future.result() for device, future in ac_futures.items()}
    counts, worst = merge(sweeps)
    corner = locked_corners()[AC_CORNER]

    print(f"command = {' '.join([COMMAND, *sys.argv[1:]])}")
    print(f"commit = {revision}")
    print(f"devices = {', '.join(DEVICES)}")
    print(f"lengths_um = {', '.join(f'{length:g}' for length in LENGTHS)}")
    print(f"conditions = {', '.join(f'{section} {temp:g} C {supply:g} V' for section, temp, supply in conditions)}")
    print(f"vds_v = {', '.join(f'{value:g}' for value in VDS)}")
    print(f"vsb_v = {', '.join(f'{value:g}' for value in VSB)}")
    print(f"ngspice_runs = {len(jobs) + len(DEVICES)}")
    for key, value in counts.items():
        print(f"points_{key} = {value}")
    for group in GROUPS:
        for name in QUANTITIES:
            print(f"{group}_worst_{name}_pct = {100 * worst[group][name][0]:+.2f}")
    for device, found in currents.items():
        label = DEVICES[device].lower()
        for name, (looked_up, measured) in found.items():
            print(f"{label}_{name}_against_ac_pct = {100 * (looked_up / measured - 1):+.2f}")
            print(f"{label}_{name}_minus_ac_af_per_um = {1e18 * (looked_up - measured):+.1f}")
    failures = misses(worst, currents)
    print(f"misses = {len(failures)}")
    print(f"wall_s = {time.monotonic() - started:.1f}")

    print()
    print("Looked-up quantity against the direct sweep, worst relative error (table / direct - 1):")
    print()
    heading = " | ".join(f"{text} ({counts[group]} points) | worst at" for group, text in GROUPS.items())
    print(f"| quantity | {heading} |")
    print("|---" * (1 + 2 * len(GROUPS)) + "|")
    for name, label in QUANTITIES.items():
        cells = " | ".join(f"{100 * worst[group][name][0]:+.2f}% | {worst[group][name][1]}"
                           for group in GROUPS)
        print(f"| {label} | {cells} |")
    print()
    print(f"Not compared: {counts['triode']} points at least {MARGIN * 1000:g} mV below VDSAT, "
          f"{counts['near_peak']} points below the gm/ID peak in VGS or above {100 * PEAK:g}% of it, "
          f"{counts['below_reach']} points below the table's least gm/ID.")

    print()
    print(f"Table against the AC current at {FREQUENCY:g} Hz, L {AC_LENGTH:g} um, corner {AC_CORNER} "
          f"(mos_{corner['process']}, {corner['temp']:g} C), |VGS| {AC_VGS:g} V, |VDS| {AC_VDS:g} V, "
          f"VSB {AC_VSB:g} V:")
    print()
    print("| device | record | table (fF/um) | AC current (fF/um) | table - AC (aF/um) | difference |")
    print("|---|---|---|---|---|---|")
    for device, found in currents.items():
        for name, (looked_up, measured) in found.items():
            print(f"| {device} | {name} | {1e15 * looked_up:.3f} | {1e15 * measured:.3f} | "
                  f"{1e18 * (looked_up - measured):+.1f} | {100 * (looked_up / measured - 1):+.2f}% |")
    if failures:
        raise CheckError(f"{len(failures)} figures past their bounds: " + "; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (CheckError, tables.TableError, ngspice.NgspiceError, characterise.CharacteriseError,
            kit.KitError) as error:
        sys.exit(f"check_tables: {error}")
