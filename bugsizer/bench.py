import os
from pathlib import Path

from . import ngspice
from .files import locked_corners, read_toml

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "miller.toml"


class BenchError(ValueError):
    """A bench or corner that can't be run."""


def spice_includes(config=CONFIG):
    """The files of the configuration's [spice] include, which signoff adds to every simulation."""
    config = Path(config)
    spice = read_toml(config, BenchError, "signoff configuration").get("spice", {})
    names = spice.get("include", []) if isinstance(spice, dict) else None
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise BenchError(f"{config}: [spice] include must be a list of paths, not {names!r}")
    paths = [ROOT / os.path.expandvars(name) for name in names]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path} is missing (named by [spice] include in {config})")
    return paths


def deck(bench, netlist, corner, config=CONFIG, **params):
    """A bench deck made runnable as signoff runs it: models, temperature, parameters, the files of
    [spice] include, cells."""
    bench, netlist = Path(bench), Path(netlist)
    for path in (bench, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    includes = spice_includes(config)
    table = locked_corners()
    if corner not in table:
        raise BenchError(f"unknown corner {corner!r} (the locked corners are {sorted(table)})")
    values = {"vdd": table[corner]["vdd"], **table[corner].get("params", {}), **params}
    title, _, body = bench.read_text().partition("\n")
    if not title.startswith("*"):
        raise BenchError(f"{bench} has no title line")
    lines = [title, ngspice.corner_header(table[corner]).rstrip()]
    lines += [f".param {name}={value}" for name, value in values.items()]
    lines += [f".include {path.resolve()}" for path in includes]
    lines.append(f".include {netlist.resolve()}")
    return "\n".join(lines) + "\n" + body


def run(bench, netlist, corner, folder, config=CONFIG, **params):
    log = ngspice.run(deck(bench, netlist, corner, config, **params), folder, name=Path(bench).stem)
    return ngspice.figures(log)
