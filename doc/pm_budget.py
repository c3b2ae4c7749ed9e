import argparse
import math
import re
import sys
import tomllib
from dataclasses import fields, replace
from pathlib import Path

import numpy as np

from bugsizer import bench, corners, design, loop, models, ngspice, verify
from bugsizer.files import locked_corners
from bugsizer.netlist import subcircuits

ROOT = Path(__file__).resolve().parents[1]
LOADS = {"10p": 10e-12, "1p": 1e-12}
GRID_HZ = np.logspace(5, 9.3, 1500)
BENCH_MATCH_DEG = 0.2  # the whole nodal model against the loop bench, or no budget is printed
CHARGES = [f"c{first}{second}" for first in "dgsb" for second in "dgsb"]
PAIRS = (("g", "s", "cgsol"), ("g", "d", "cgdol"), ("g", "b", "lp_cgbov"), ("s", "b", "cjs"), ("d", "b", "cjd"))
NAMES = CHARGES + [name for *_, name in PAIRS] + ["gm", "gds", "gmb"]

# Each step takes one term that the loop model leaves out away from the nodal model, in this order, and what
# is left after the last one is set beside the loop model on the operating point.
STEPS = (
    ("trim", "trim DAC on N1, N2 and IBIAS"),
    ("tail", "capacitance at the pair's tail"),
    ("gate_m4", "gate side of Cgd4, N2 into N1"),
    ("transcap_m5", "transcapacitance cdg5 against cgd5"),
)
ELEMENTS = ("gm1", "gm3", "cm", "gm5", "c1", "c2", "cgd5", "g1", "g2", "go", "cdg1", "cdg4", "cin", "gm6", "cgd6",
            "cdg6", "gbias", "cbias")


# NETLIST
def instances(netlist):
    """Every device of the core as (path, kind, nets) with the loop bench's nets at the ports."""
    cells = subcircuits(netlist)
    if "miller" not in cells:
        raise SystemExit(f"{netlist} holds no subcircuit miller")

    found = []

    def walk(cell, prefix, mapping):
        for words in cells[cell]["lines"]:
            nets = [word for word in words[1:] if "=" not in word]
            kind = nets.pop()
            nets = [mapping.get(net, f"{prefix}{net.lower()}") for net in nets]
            path = f"{prefix}{words[0].lower()}"
            if kind in cells:
                walk(kind, path + ".", dict(zip(cells[kind]["ports"], nets)))
            else:
                found.append((path, kind, nets))
    ports = ("inp", "inn", "out", "ibias", "vdd", "0", "0", "0", "0", "vdd")  # register at its reset code 1000
    walk("miller", "xdut.", dict(zip(cells["miller"]["ports"], ports)))
    return found


def role(path):
    match = re.search(r"\.x(m\d)_\d+$", path)
    return match.group(1) if match else None


# OPERATING POINT
def operating_point(netlist, corner, devices, folder):
    """Every MOS instance's charge derivatives, overlaps, junctions and conductances in the follower."""
    table = locked_corners()[corner]
    mos = [path for path, kind, _ in devices if kind.startswith("sg13_hv_")]
    lines = []
    for index, path in enumerate(mos):
        kind = next(kind for name, kind, _ in devices if name == path)
        lines += [f"let v{index}_{name} = @n.{path}.n{kind}[{name}]\nprint v{index}_{name}" for name in NAMES]
    deck = (f"* budget: operating point at {corner}\n" + ngspice.corner_header(corner)
            + f".include {Path(netlist).resolve()}\n"
            f"vdd vdd 0 {table['vdd']}\nibias ibias 0 {table['params']['ibias']}\nvin inp 0 {table['vdd'] / 2}\n"
            "xdut inp out out ibias vdd 0 0 0 0 vdd miller\ncl out 0 10p\n.control\nop\n"
            + "\n".join(lines) + "\n.endc\n.end\n")
    values = ngspice.figures(ngspice.run(deck, folder, name="operating"))
    missing = [f"v{index}_{name}" for index in range(len(mos)) for name in NAMES if f"v{index}_{name}" not in values]
    if missing:
        raise SystemExit(f"the operating point printed no {', '.join(missing[:5])}")
    return {path: {name: values[f"v{index}_{name}"] for name in NAMES} for index, path in enumerate(mos)}


# NODAL MODEL
class Core:
    """The core's small-signal circuit at the operating point, with the loop bench's probe between INN and OUT."""

    def __init__(self, devices, operating, cc, rc, cload, removed=()):
        self.removed = set(removed)
        if "trim" in self.removed:
            devices = [device for device in devices if ".xtrim." not in device[0]]
        held = {"0", "vdd", "inp"}
        nodes = []
        for _, _, nets in devices:
            nodes += [net for net in nets if net not in held and net not in nodes]
        self.index = {node: number for number, node in enumerate(nodes)}
        size = len(nodes) + 1  # the probe's branch current last
        self.conductance = np.zeros((size, size))
        self.capacitance = np.zeros((size, size))
        for path, kind, nets in devices:
            if kind.startswith("sg13_hv_"):
                self.mos(path, nets, operating[path])
            elif kind == "cap_cmim":
                self.between(nets[0], nets[1], 0.0, cc / sum(other == "cap_cmim" for _, other, _ in devices))
            elif kind == "rppd":
                self.between(nets[0], nets[1], 1 / rc, 0.0)
            else:
                raise SystemExit(f"{path}: no small-signal form of {kind}")
        self.between("out", "0", 0.0, cload)

        # PROBE, v(INN) - v(OUT) set by the branch
        branch, inn, out = len(nodes), self.index["inn"], self.index["out"]
        self.conductance[inn, branch] += 1
        self.conductance[out, branch] -= 1
        self.conductance[branch, inn] += 1
        self.conductance[branch, out] -= 1

    def add(self, matrix, row, column, value):
        if row in self.index and column in self.index:
            matrix[self.index[row], self.index[column]] += value

    def between(self, first, second, conductance, capacitance):
        for matrix, value in ((self.conductance, conductance), (self.capacitance, capacitance)):
            self.add(matrix, first, first, value)
            self.add(matrix, second, second, value)
            self.add(matrix, first, second, -value)
            self.add(matrix, second, first, -value)

    def mos(self, path, nets, values):
        name = role(path)
        terminal = dict(zip("dgsb", nets))
        for row, sign in (("d", 1), ("s", -1)):
            for column, value in (("g", values["gm"]), ("d", values["gds"]), ("b", values["gmb"])):
                self.add(self.conductance, terminal[row], terminal[column], sign * value)
                self.add(self.conductance, terminal[row], terminal["s"], -sign * value)

        # PSP's cxy is -dQx/dVy off the diagonal
        block = {(row, column): values[f"c{row}{column}"] * (1 if row == column else -1)
                 for row in "dgsb" for column in "dgsb"}
        for first, second, key in PAIRS:
            block[first, first] += values[key]
            block[second, second] += values[key]
            block[first, second] -= values[key]
            block[second, first] -= values[key]

        # TERMS TAKEN OUT
        if "tail" in self.removed and name in ("m1", "m2", "m7"):
            for row in "dgsb":
                if terminal[row] == "xdut.tail":
                    for column in "dgsb":
                        block[row, column] = block[column, row] = 0.0
        if "gate_m4" in self.removed and name == "m4":
            block["g", "d"] = 0.0
        if "transcap_m5" in self.removed and name == "m5":
            block["d", "g"] = block["g", "d"]

        for (row, column), value in block.items():
            self.add(self.capacitance, terminal[row], terminal[column], value)

    def loop_gain(self, frequencies):
        """Middlebrook's double injection, as the loop bench computes it."""
        branch, inn, out = len(self.index), self.index["inn"], self.index["out"]
        voltage, current = np.zeros(branch + 1), np.zeros(branch + 1)
        voltage[branch] = 1
        current[inn] = 1
        gains = []
        for frequency in frequencies:
            matrix = self.conductance + 2j * math.pi * frequency * self.capacitance
            first, second = np.linalg.solve(matrix, voltage), np.linalg.solve(matrix, current)
            x, y, through = first[inn], first[out], second[branch]
            gains.append(((through - 1) * x - y * through) / ((2 - through) * x - y + y * through))
        return np.array(gains)


def margin(frequencies, gains):
    """GBW and phase margin at the last falling 0 dB crossing, interpolated in log frequency."""
    magnitude = np.abs(gains)
    phase = np.unwrap(np.angle(gains))
    above = magnitude > 1
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise SystemExit("the nodal model's loop gain has no falling 0 dB crossing")
    index = falls[-1]
    step = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
    frequency = frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** step
    return frequency, 180 + math.degrees(phase[index] + step * (phase[index + 1] - phase[index]))


# LOOP MODEL FROM THE OPERATING POINT
class Summed:
    """One role's instances summed at the operating point, read as corners.elements reads a table's Bias."""

    def __init__(self, values):
        self.values = values
        self.gm = values["gm"]
        self.gds = values["gds"]

    def capacitance(self, name):
        return self.values[name]


def device_sums(operating):
    """Per role the summed conductances and capacitances, each with its overlap as tables.py adds it."""
    sums = {}
    for path, values in operating.items():
        name = role(path)
        if name is None:
            continue
        total = sums.setdefault(name.upper(), {})
        for key, value in (("gm", values["gm"]), ("gds", values["gds"]),
                           ("cgg", values["cgg"] + values["cgsol"] + values["cgdol"] + values["lp_cgbov"]),
                           ("cgs", values["cgs"] + values["cgsol"]), ("cgd", values["cgd"] + values["cgdol"]),
                           ("cdg", values["cdg"] + values["cgdol"]),
                           ("cdd", values["cdd"] + values["cgdol"] + values["cjd"])):
            total[key] = total.get(key, 0.0) + value
    return sums


def operating_elements(operating, cc, rc):
    """loop.Elements by corners.elements' formulas on the operating point, the trim DAC left out as the walk does."""
    sums = device_sums(operating)
    return corners.elements({name: Summed(sums[name]) for name in corners.ROLES}, cc, rc)


def node_capacitance(devices, operating, net):
    """Every capacitance from a net to AC ground at the operating point."""
    total = 0.0
    for path, kind, nets in devices:
        if not kind.startswith("sg13_hv_") or net not in nets:
            continue
        values, on = operating[path], {terminal for terminal, name in zip("dgsb", nets) if name == net}
        total += sum(values[f"c{row}{column}"] * (1 if row == column else -1) for row in on for column in on)
        total += sum(values[key] for first, second, key in PAIRS if (first in on) != (second in on))
    return total


# DESIGN POINT
def walk_model(folder):
    point_path = Path(folder) / "design.toml"
    if not point_path.is_file():
        raise SystemExit(f"{point_path} is missing: run make design netlist")
    header = tomllib.loads(point_path.read_text()).get("design", {})
    if header.get("model") != "gmid":
        raise SystemExit(f"{point_path} is not a gm/ID walk's point")
    point = design.load(point_path)
    params = tomllib.loads((ROOT / header["params"]).read_text())
    params["tables"] = str(ROOT / params.get("tables", "build/tables"))
    model = models.build("gmid", params)
    current = {name: value * 1e-6 for name, value in point.currents.items()}
    flows = {"M1": current["i0_ua"] / 2, "M2": current["i0_ua"] / 2, "M3": current["i0_ua"] / 2,
             "M4": current["i0_ua"] / 2, "M5": current["i5_ua"], "M6": current["i5_ua"], "M7": current["i0_ua"],
             "M8": current["ibias_ua"]}
    sizes = {name: (point.mos(name).w_um, point.mos(name).l_um, flow) for name, flow in flows.items()}
    return point, model, sizes


def model_elements(point, model, sizes, corner):
    predicted = point.predictions[corner]
    found = model.bias(sizes, corner)
    parts = corners.elements(found, predicted["cc_pf"] * 1e-12, predicted["rc_ohm"])
    pole = loop.figures(parts, LOADS["10p"]).mirror_pole_hz / 1e6
    if abs(pole / predicted["mirror_pole_mhz"] - 1) > 1e-4:
        raise SystemExit(f"the model's mirror pole at {corner} is {pole:.4f} MHz, not the point's "
                         f"{predicted['mirror_pole_mhz']} MHz: the point was sized from other tables")
    return parts, found


# BUDGET
def budget(folder, corner, point, model, sizes):
    netlist = Path(folder) / "miller.spice"
    runs = Path(folder) / "budget" / corner
    parts, found = model_elements(point, model, sizes, corner)
    devices = instances(netlist)
    operating = operating_point(netlist, corner, devices, runs / "operating")
    simulated = operating_elements(operating, parts.cc, parts.rc)
    node = verify.mirror_pole(netlist, corner, runs / "mirror")
    print(f"## {corner}\n")
    print(f"Mirror node: modelled gm3 {parts.gm3 * 1e3:.4f} mS, cm {parts.cm * 1e15:.1f} fF, pole "
          f"{parts.gm3 / (2 * math.pi * parts.cm) / 1e6:.2f} MHz; fitted g {node.conductance * 1e3:.4f} mS, "
          f"C {node.capacitance * 1e15:.1f} fF, pole {node.pole_hz / 1e6:.2f} MHz, misfit {node.misfit:.2%}; "
          f"operating point of every device on N1 {node_capacitance(devices, operating, 'xdut.n1') * 1e15:.1f} fF; "
          f"loop model's formula on the operating point cm {simulated.cm * 1e15:.1f} fF\n")

    sums = device_sums(operating)
    print("| device capacitance on N1 (fF) | tables | operating point |\n|---|---|---|")
    for name, key in (("M1", "cdd"), ("M3", "cgg"), ("M3", "cdd"), ("M3", "cgd"), ("M3", "cdg"), ("M4", "cgg")):
        print(f"| {key}{name[1]} | {found[name].capacitance(key) * 1e15:.1f} | {sums[name][key] * 1e15:.1f} |")
    print(f"\nIBIAS at the operating point: {node_capacitance(devices, operating, 'ibias') * 1e15:.1f} fF with the "
          f"trim DAC, {simulated.cbias * 1e15:.1f} fF without it as the loop model takes it\n")

    print("| element | model | operating point | model / operating point |\n|---|---|---|---|")
    for field in fields(loop.Elements):
        value, found = getattr(parts, field.name), getattr(simulated, field.name)
        print(f"| {field.name} | {value:.4g} | {found:.4g} | {value / found - 1:+.1%} |")
    print()

    for load, cload in LOADS.items():
        values = bench.run(ROOT / "benches" / "loop.sp", netlist, corner, runs / f"loop_{load}", cload=load)
        measured = verify.need(values, ("gbw_mhz", "pm_deg"), f"the loop bench at {corner}, CL {load}")
        predicted = loop.figures(parts, cload)
        rows = [("loop bench", measured["gbw_mhz"] * 1e6, measured["pm_deg"])]

        removed = []
        whole = margin(GRID_HZ, Core(devices, operating, parts.cc, parts.rc, cload).loop_gain(GRID_HZ))
        if abs(whole[1] - measured["pm_deg"]) > BENCH_MATCH_DEG:
            raise SystemExit(f"the nodal model reads {whole[1]:.3f} deg at {corner}, CL {load}, against the bench's "
                             f"{measured['pm_deg']:.3f} deg: past {BENCH_MATCH_DEG} deg, so no budget is printed")
        rows.append(("nodal model of every device", *whole))
        for step, label in STEPS:
            removed.append(step)
            rows.append((f"less the {label}",
                         *margin(GRID_HZ, Core(devices, operating, parts.cc, parts.rc, cload, removed).loop_gain(GRID_HZ))))
        found = loop.figures(simulated, cload)
        rows.append(("loop model, operating-point elements", found.gbw_hz, found.pm_deg))
        structure = found
        elements = simulated
        for name in ELEMENTS:
            elements = replace(elements, **{name: getattr(parts, name)})
            found = loop.figures(elements, cload)
            rows.append((f"{name} from the tables", found.gbw_hz, found.pm_deg))
        rows.append(("loop model (the walk's prediction)", predicted.gbw_hz, predicted.pm_deg))

        print(f"CL {load}F\n\n| model | GBW (MHz) | phase margin (deg) | step (deg) |\n|---|---|---|---|")
        previous = None
        for label, gbw, pm in rows:
            step = "" if previous is None else f"{pm - previous:+.2f}"
            print(f"| {label} | {gbw / 1e6:.3f} | {pm:.2f} | {step} |")
            previous = pm

        # the fitted node in place of the modelled one
        fitted = loop.figures(replace(parts, cm=node.capacitance, gm3=node.conductance - parts.g1), cload)
        print(f"\nThe fitted N1 in the loop model: phase margin {fitted.pm_deg:.2f} deg "
              f"({fitted.pm_deg - predicted.pm_deg:+.2f} deg)")
        for label, figure in (("operating-point elements", structure), ("tables' elements", predicted)):
            print(f"The loop model with the {label}: GBW {figure.gbw_hz / 1e6:.3f} MHz "
                  f"({figure.gbw_hz / (measured['gbw_mhz'] * 1e6) - 1:+.1%}), phase margin {figure.pm_deg:.2f} deg "
                  f"({figure.pm_deg - measured['pm_deg']:+.2f} deg against the bench)")
        print()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin of the loop model against the loop bench, term by term")
    parser.add_argument("folder", help="build folder of the gm/ID walk's point, such as build/miller")
    parser.add_argument("--corners", default="tt", help="locked corners, such as tt,sf_hot")
    args = parser.parse_args(argv)
    point, model, sizes = walk_model(args.folder)
    for corner in args.corners.split(","):
        budget(args.folder, corner, point, model, sizes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
