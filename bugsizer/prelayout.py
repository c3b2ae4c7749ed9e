import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bench
from .files import LIMITS, locked_corners, read_toml

ROOT = Path(__file__).resolve().parents[1]
LOOP = ROOT / "benches" / "loop.sp"
ROWS = ("gbw", "phase_margin")
MOS = re.compile(r"^x\S*\s.*\bsg13_hv_[np]mos\b", re.IGNORECASE)
FLAG = re.compile(r"\bpre_layout\s*=\s*0\b", re.IGNORECASE)


class CheckError(RuntimeError):
    """A pre_layout check that could not run."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str  # the loop bench's figure, such as gbw_mhz
    limit: float
    unit: str
    loads: tuple


@dataclass(frozen=True)
class Verdict:
    row: Row
    worst: float
    corner: str
    load: str

    @property
    def met(self):
        return self.worst >= self.row.limit


def rows(limits=LIMITS):
    """The loop rows of the locked specification, with their limits and loads."""
    specs = {spec.get("name"): spec for spec in read_toml(limits, CheckError, "locked limits").get("spec", [])}
    found = []
    for name in ROWS:
        spec = specs.get(name)
        if spec is None:
            raise CheckError(f"{limits}: no [[spec]] row named {name}")
        bench_name, _, figure = str(spec.get("figure", "")).partition(".")
        loads = spec.get("at", {}).get("cload")
        loads = [loads] if isinstance(loads, str) else loads
        if bench_name != "loop" or not figure or "min" not in spec or not loads:
            raise CheckError(f"{limits}: row {name} is not a lower limit on a loop figure at given loads")
        found.append(Row(name, figure, float(spec["min"]), spec.get("unit", ""), tuple(loads)))
    return found


def restore_flag(text):
    """The netlist with pre_layout=1 on every HV MOS instance, and the count changed.

    Every MOS instance must carry pre_layout=0, as Magic's extraction writes it, so that a
    netlist that already has the flag, or some other netlist, is refused instead of passed.
    """
    lines = text.splitlines()
    logical, changed, unflagged = [], 0, []
    for line in lines:
        if line.startswith("+") and logical:
            logical[-1] += "\n" + line
        else:
            logical.append(line)
    result = []
    for line in logical:
        if MOS.match(line):
            line, count = FLAG.subn("pre_layout=1", line)
            if count != 1:
                unflagged.append(line.split()[0])
            changed += count
        result.append(line)
    if unflagged:
        raise CheckError(f"{len(unflagged)} MOS instances do not carry pre_layout=0 once "
                         f"({', '.join(unflagged[:5])})")
    if not changed:
        raise CheckError("the netlist holds no HV MOS instance")
    return "\n".join(result) + "\n", changed


def judge(figures, found_rows):
    """The worst figure of each row over corners and loads.

    figures maps (corner, load) to the loop bench's printed figures.
    """
    verdicts = []
    for row in found_rows:
        values = []
        for (corner, load), printed in figures.items():
            if load not in row.loads:
                continue
            if row.figure not in printed:
                raise CheckError(f"the loop bench printed no {row.figure} at {corner}, CL {load}")
            values.append((printed[row.figure], corner, load))
        if not values:
            raise CheckError(f"no loop run at the loads of row {row.name}")
        verdicts.append(Verdict(row, *min(values)))
    return verdicts


def check(netlist, folder, workers=None, progress=print, limits=LIMITS):
    """The loop bench at every locked corner on an extracted netlist with pre_layout=1, at the rows' loads."""
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise CheckError(f"{netlist} is missing: run signoff first, which extracts it")
    text, changed = restore_flag(netlist.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    restored = folder / "miller.spice"
    restored.write_text(text)
    progress(f"{netlist}: pre_layout=0 set to 1 on {changed} MOS instances, written to {restored}")

    found_rows = rows(limits)
    loads = sorted({load for row in found_rows for load in row.loads})
    jobs = [(corner, load) for corner in locked_corners() for load in loads]

    def run(job):
        corner, load = job
        return job, bench.run(LOOP, restored, corner, folder / f"{corner}_cload_{load}", cload=load)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        figures = dict(pool.map(run, jobs))
    for (corner, load), printed in figures.items():
        shown = ", ".join(f"{row.figure} {printed.get(row.figure, float('nan')):.4g}" for row in found_rows)
        progress(f"  {corner}, CL {load}: {shown}")
    return changed, judge(figures, found_rows)
