import copy
import tomllib
from pathlib import Path

import pytest

from bugsizer import ngspice
from bugsizer.files import locked_corners

ROOT = Path(__file__).resolve().parents[1]
HAND_POINT = ROOT / "tests" / "cases" / "miller-hand.toml"


def _value(value):
    if isinstance(value, str):
        return '"' + value.replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    return repr(value)


def dump(data):
    """TOML text of a design point: two levels of tables holding scalars."""
    lines = []
    for group, tables in data.items():
        for name, table in tables.items():
            if isinstance(table, dict):
                lines.append(f"[{group}.{name}]")
                lines += [f"{key} = {_value(value)}" for key, value in table.items()]
            else:
                lines.append(f"[{group}]")
                lines += [f"{key} = {_value(value)}" for key, value in tables.items()]
                break
            lines.append("")
        lines.append("")
    return "\n".join(lines)


@pytest.fixture(scope="session")
def hand_core(tmp_path_factory):
    """The hand point's core netlist, a fixed test input now that cells/ comes from the walk."""
    import shutil

    from bugsizer import netlist
    folder = tmp_path_factory.mktemp("hand_core")
    shutil.copyfile(HAND_POINT, folder / "design.toml")
    netlist.write(folder)
    return folder / "miller.spice"


@pytest.fixture
def hand_data():
    return copy.deepcopy(tomllib.loads(HAND_POINT.read_text()))


@pytest.fixture
def write_point(tmp_path):
    def write(data, name="design.toml"):
        path = tmp_path / name
        path.write_text(dump(data) if isinstance(data, dict) else data)
        return path
    return write


def m5_alone(point, corner, title):
    """A deck of M5 alone at I5 and VDS = VDD/2 at a corner, printing gm5_ms and vds (review R9)."""
    mos, vdd = point.mos("M5"), locked_corners()[corner]["vdd"]
    units = "".join(f"xm{index} d g 0 0 {mos.kind} w={mos.unit_w_um:g}u l={mos.l_um:g}u ng={mos.ng}\n"
                    for index in range(mos.units))
    gm = " + ".join(f"@n.xm{index}.n{mos.kind}[gm]" for index in range(mos.units))

    # the gate follows the drain, so M5 takes I5 at VDS = VDD/2
    return (f"* {title} M5 alone at {corner}\n" + ngspice.corner_header(corner)
            + f"i5 0 d {point.currents['i5_ua']}u\nvref ref 0 {vdd / 2}\negate g 0 d ref 100\n" + units
            + f".control\nop\nlet gm5_ms = 1000*({gm})\nlet vds = v(d)\nprint gm5_ms\nprint vds\n"
            ".endc\n.end\n")
