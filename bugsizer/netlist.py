from pathlib import Path

import jinja2

from . import design as design_point

PAIR_PORTS = ("INP", "INN", "TAIL", "N1", "N2", "VDD")
MIRROR_PORTS = ("N1", "N2", "VSS")
TRIM_BITS = ("TRIM0", "TRIM1", "TRIM2", "TRIM3")
CORE_PORTS = ("INP", "INN", "OUT", "IBIAS", "VDD", "VSS") + TRIM_BITS
TRIM_PORTS = ("N1", "N2", "IBIAS", "VDD", "VSS") + TRIM_BITS

# drain, gate, source, bulk of each core device
MOS_NODES = {
    "M1": ("N1", "INN", "TAIL", "VDD"),
    "M2": ("N2", "INP", "TAIL", "VDD"),
    "M3": ("N1", "N1", "VSS", "VSS"),
    "M4": ("N2", "N1", "VSS", "VSS"),
    "M5": ("OUT", "N2", "VSS", "VSS"),
    "M6": ("OUT", "IBIAS", "VDD", "VDD"),
    "M7": ("TAIL", "IBIAS", "VDD", "VDD"),
    "M8": ("IBIAS", "IBIAS", "VDD", "VDD"),
}
# CC top plate first, bottom plate on OUT
PASSIVE_NODES = {"CC": ("NZ", "OUT"), "RC": ("N2", "NZ", "VSS")}


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def mos_lines(mos):
    """One instance line per unit; units are repeated, never multiplied."""
    nodes = " ".join(MOS_NODES[mos.name])
    return [f"X{mos.name}_{index + 1} {nodes} {mos.kind} w={_um(mos.unit_w_um)} "
            f"l={_um(mos.l_um)} ng={mos.ng}"
            for index in range(mos.units)]


def passive_lines(passive):
    nodes = " ".join(PASSIVE_NODES[passive.name])
    if passive.kind == "cap_cmim":
        return [f"X{passive.name}_{index + 1} {nodes} cap_cmim w={_um(passive.w_um)} "
                f"l={_um(passive.l_um)}" for index in range(passive.units)]
    return [f"X{passive.name} {nodes} rppd w={_um(passive.w_um)} l={_um(passive.l_um)} "
            f"b={passive.bends}"]


def trim_lines(point):
    """The trim DAC: bit k has 2^k unit sources into its node Sk, and a PMOS pair steers Sk to N1
    when TRIMk is high (its gate driven low by the bit's inverter) and to N2 when it is low."""
    def line(role, index, nodes):
        mos = point.mos(role)
        return (f"X{role}_{index} {' '.join(nodes)} {mos.kind} w={_um(mos.unit_w_um)} l={_um(mos.l_um)} "
                f"ng={mos.ng}")

    lines = []
    for index in range(point.mos("MU").units):
        bit = (index + 1).bit_length() - 1
        lines.append(line("MU", index + 1, (f"S{bit}", "IBIAS", "VDD", "VDD")))
    for bit, name in enumerate(TRIM_BITS):
        lines.append(line("MS", 2 * bit + 1, ("N1", f"{name}B", f"S{bit}", "VDD")))
        lines.append(line("MS", 2 * bit + 2, ("N2", name, f"S{bit}", "VDD")))
    for bit, name in enumerate(TRIM_BITS):
        lines.append(line("MIP", bit + 1, (f"{name}B", name, "VDD", "VDD")))
        lines.append(line("MIN", bit + 1, (f"{name}B", name, "VSS", "VSS")))
    return lines


def cells(point):
    pair = {"name": "miller_pair", "ports": PAIR_PORTS,
            "lines": mos_lines(point.mos("M1")) + mos_lines(point.mos("M2"))}
    mirror = {"name": "miller_mirror", "ports": MIRROR_PORTS,
              "lines": mos_lines(point.mos("M3")) + mos_lines(point.mos("M4"))}
    core_lines = [
        "Xpair " + " ".join(PAIR_PORTS) + " miller_pair",
        "Xmirror " + " ".join(MIRROR_PORTS) + " miller_mirror",
    ]
    for name in ("M5", "M6", "M7", "M8"):
        core_lines += mos_lines(point.mos(name))
    for name in ("CC", "RC"):
        core_lines += passive_lines(point.passives[name])
    trim = None
    if point.trim:
        trim = {"name": "miller_trim", "ports": TRIM_PORTS, "lines": trim_lines(point)}
        core_lines.insert(2, "Xtrim " + " ".join(TRIM_PORTS) + " miller_trim")
    core = {"name": "miller", "ports": CORE_PORTS, "lines": core_lines}
    return pair, mirror, trim, core


def render(cell_list, source):
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("bugsizer", "templates"),
        undefined=jinja2.StrictUndefined, trim_blocks=True, keep_trailing_newline=True)
    return environment.get_template("cell.spice.j2").render(cells=cell_list, source=source)


def subcircuits(path):
    """Every subcircuit of a SPICE file by name: its ports and the words of each line inside it."""
    found, owner = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            owner = words[1]
            found[owner] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            owner = None
        elif owner is not None:
            found[owner]["lines"].append(words)
    return found


def write(folder):
    """Write the core and its central cells as SPICE beside the design point."""
    folder = Path(folder)
    point = design_point.load(folder / "design.toml")
    source = f"{folder.as_posix()}/design.toml"
    pair, mirror, trim, core = cells(point)
    written = []
    groups = [("miller_pair", [pair]), ("miller_mirror", [mirror])]
    if trim:
        groups.append(("miller_trim", [trim]))
    groups.append(("miller", [cell for cell in (pair, mirror, trim, core) if cell]))
    for name, cell_list in groups:
        path = folder / f"{name}.spice"
        path.write_text(render(cell_list, source))
        written.append(path)
    return written
