from pathlib import Path

from . import ngspice
from .files import locked_corners


class BenchError(ValueError):
    """A bench or corner that can't be run."""


def deck(bench, netlist, corner, **params):
    """A bench deck made runnable as signoff runs it: models, temperature, parameters, cells."""
    bench, netlist = Path(bench), Path(netlist)
    for path in (bench, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    table = locked_corners()
    if corner not in table:
        raise BenchError(f"unknown corner {corner!r} (the locked corners are {sorted(table)})")
    values = {"vdd": table[corner]["vdd"], **table[corner].get("params", {}), **params}
    title, _, body = bench.read_text().partition("\n")
    if not title.startswith("*"):
        raise BenchError(f"{bench} has no title line")
    lines = [title, ngspice.corner_header(table[corner]).rstrip()]
    lines += [f".param {name}={value}" for name, value in values.items()]
    lines.append(f".include {netlist.resolve()}")
    return "\n".join(lines) + "\n" + body


def run(bench, netlist, corner, folder, **params):
    log = ngspice.run(deck(bench, netlist, corner, **params), folder, name=Path(bench).stem)
    return ngspice.figures(log)
