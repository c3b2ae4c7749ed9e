"""Tables of the bench figures of a signoff run, extracted beside schematic, and the loop
bench also on the extracted netlist with pre_layout=1.

Run `signoff run signoff/miller.toml`, `signoff sim signoff/miller.toml BENCH --schematic`
for each bench and `make prelayout` first, then: .venv/bin/python doc/figures.py
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bugsizer import ngspice  # noqa: E402
from bugsizer.files import locked_corners  # noqa: E402

RUNS = ROOT / "build" / "signoff"
PRELAYOUT = ROOT / "build" / "prelayout"
FIGURES = {
    "loop": ("gbw_mhz", "pm_deg", "loop_gain_db"),
    "openloop": ("gain_db", "unity_mhz", "open_pm_deg"),
    "supply": ("idd_ua", "startup_us", "out_error_mv", "bias_error_mv"),
}
CORNER_ORDER = tuple(locked_corners())


def read(folder, pattern="*/run.log"):
    """Figures of every run folder below a bench folder, keyed by the folder's name."""
    values = {}
    for log in sorted(Path(folder).glob(pattern)):
        values.setdefault(log.parent.name, {}).update(ngspice.figures(log.read_text()))
    return values


def order(name):
    corner = name.partition("_cload_")[0]
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), name)


def main():
    for bench, names in FIGURES.items():
        columns = {"schematic": read(RUNS / f"miller.sim.{bench}" / "spec" / bench),
                   "extracted": read(RUNS / "miller" / "spec" / bench)}
        if bench == "loop":
            columns["pre_layout=1"] = read(PRELAYOUT, "*/loop.log")
        if not all(columns.values()):
            sys.exit(f"no runs of the bench {bench}: run signoff run, signoff sim --schematic "
                     "and make prelayout first")
        print(f"\n| {bench} | " + " | ".join(f"{name} {column}" for name in names for column in columns) + " |")
        print("|---" * (1 + len(columns) * len(names)) + "|")
        runs = set().union(*columns.values())
        for run in sorted(runs, key=order):
            cells = []
            for name in names:
                for values in columns.values():
                    value = values.get(run, {}).get(name)
                    cells.append("missing" if value is None else f"{value:.4g}")
            print(f"| {run.replace('_cload_', ', CL ')} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
