import os
import re
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import kit
from .files import locked_corners

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class NgspiceError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def locked(corner):
    """A corner's table: a locked corner by name, or a table given as it is."""
    if isinstance(corner, str):
        table = locked_corners()
        if corner not in table:
            raise NgspiceError(f"unknown corner {corner!r} (the locked corners are {', '.join(table)})")
        corner = table[corner]
    return corner


def sections(corner):
    """Kit sections of the MOS, resistor and capacitor models at a corner (a locked name or a table)."""
    corner = locked(corner)
    process = corner.get("process")
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if process not in PROCESSES:
        raise NgspiceError(f"corner {corner.get('name', '?')!r}: unknown process {process!r} "
                           f"(expected one of {', '.join(PROCESSES)})")
    for kind, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise NgspiceError(f"corner {corner.get('name', '?')!r}: unknown {kind} section {value!r} "
                               f"(expected one of {', '.join(PASSIVES)})")
    return f"mos_{process}", f"res_{res}", f"cap_{cap}"


def corner_header(corner):
    """Model sections and temperature of a corner, as the first lines of a deck."""
    corner = locked(corner)
    mos, res, cap = sections(corner)
    try:
        temp = float(corner["temp"])
    except (KeyError, TypeError, ValueError):
        raise NgspiceError(f"corner {corner.get('name', '?')!r} has no temperature") from None
    return (f".lib cornerMOShv.lib {mos}\n.lib cornerRES.lib {res}\n"
            f".lib cornerCAP.lib {cap}\n.temp {temp:g}\n")


def write_spiceinit(folder):
    """The kit's .spiceinit beside a deck, held to one thread."""
    text = kit.spiceinit().read_text()
    (Path(folder) / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")


def run(deck, folder, name="deck"):
    """Run one deck in its own folder, one thread, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)

    # the kit's .spiceinit reads its paths from PDK
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ["OMP_NUM_THREADS"] = "1"
    # spicelib defaults to an LTspice compatibility mode that breaks the kit's .lib sections
    NGspiceSimulator.set_compatibility_mode("")
    with open(folder / f"{name}.out", "w") as output:
        code = NGspiceSimulator.run(path.name, cwd=folder, stdout=output, stderr=output)
    log = (folder / f"{name}.log").read_text() if (folder / f"{name}.log").is_file() else ""
    text = log + (folder / f"{name}.out").read_text()
    errors = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if code or errors:
        raise NgspiceError(f"ngspice failed in {folder} (exit {code}): " + "; ".join(errors[:5]))
    return log


def figures(log):
    """Every 'name = number' line of a log."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values
