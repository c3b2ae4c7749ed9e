import hashlib
import math
import os
import re
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from spicelib import RawRead

from . import kit, ngspice, tables
from .design import MAX_LENGTH_UM, MIN_LENGTH_UM
from .files import locked_corners

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
WIDTH_UM = 10.0
MODEL_FILES = ("cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib")
OPERATING_POINT = {
    "id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb",
    "cgg": "cgg", "cgs": "cgs", "cgd": "cgd", "cdg": "cdg", "cdd": "cdd", "css": "css",
    "cgsol": "cgsol", "cgdol": "cgdol", "cgbol": "lp_cgbov", "cjd": "cjd", "cjs": "cjs",
    "vth": "vth", "vdsat": "vdss", "sid": "sid", "sfl": "sfl",
}
TRACE = re.compile(r"@n\.xm1\.n\w+\[(\w+)\]")
# Threads that read raw files and write tables. glibc gives every thread that allocates its own
# arena, which keeps the freed raw file and table (about 60 MB), so these steps run on two threads
# of their own and not on each worker. Read on eight workers, the pool held 430 MB, not 200 MB.
READERS = 2


class CharacteriseError(ValueError):
    """Characterisation input that can't be used, or a run whose data failed a check."""


class Conditions(NamedTuple):
    temp: float
    supply: float


@dataclass(frozen=True)
class Grid:
    vgs_step: float = 0.025
    vds_step: float = 0.1  # from the last stop of vds_fine to the supply
    vsb_step: float = 0.05
    vsb_max: float = 1.2
    # cgd, cdd and gds bend sharply where the device leaves triode, and the bend widens as
    # VDSAT rises, so the VDS step is finest at low VDS and grows with it.
    vds_fine: tuple = ((0.3, 0.0125), (0.6, 0.025), (1.2, 0.05))  # (stop, step) from 0 V up


def _number(value, what):
    return tables.number(value, what, CharacteriseError)


def section_conditions(section, temp=None):
    """Every distinct temperature and supply at which the locked sign-off corners use a kit section.

    They come sorted by temperature and then supply, whatever the order of the corners. A
    temperature given replaces that of every condition, and conditions that then repeat are kept once.
    """
    try:
        corners = locked_corners()
    except ValueError as error:
        raise CharacteriseError(str(error)) from None
    used = {}
    for name, corner in corners.items():
        used.setdefault(f"mos_{corner.get('process')}", []).append((name, corner))
    if section not in used:
        raise CharacteriseError(f"no locked sign-off corner uses section {section!r} "
                                f"(the corners use {', '.join(sorted(used))})")
    if temp is not None:
        temp = _number(temp, "temperature")

    found = set()
    for name, corner in used[section]:
        value = temp if temp is not None else _number(corner.get("temp"), f"corner {name!r}: temperature")
        found.add(Conditions(value, _number(corner.get("vdd"), f"corner {name!r}: supply")))
    return tuple(sorted(found))


def kit_version():
    """The kit's release heading as 'Unreleased - 2024-10-14'."""
    return kit.release().replace("[", "").replace("]", "")


def models_digest():
    folder = kit.root() / "libs.tech" / "ngspice" / "models"
    digest = hashlib.sha256()
    for name in MODEL_FILES:
        path = folder / name
        if not path.is_file():
            raise kit.KitError(f"the kit has no model file {path}")
        digest.update(path.read_bytes())
    return digest.hexdigest()


def axis(stop, step):
    count = stop / step
    if step <= 0 or abs(count - round(count)) > 1e-6:
        raise CharacteriseError(f"grid step {step} V does not divide {stop} V")
    return np.linspace(0.0, stop, int(round(count)) + 1)


def vds_parts(supply, grid):
    """VDS values and step of each dc sweep, finest first, that together run from 0 V to the supply."""
    bounds = [(float(stop), float(step)) for stop, step in grid.vds_fine] + [(supply, grid.vds_step)]
    parts, start = [], 0.0
    for stop, step in bounds:
        if not start < stop <= supply + 1e-9:
            raise CharacteriseError(f"VDS stop {stop:g} V does not lie between {start:g} V "
                                    f"and the supply {supply:g} V")
        count = (stop - start) / step if step > 0 else math.nan
        if not math.isfinite(count) or abs(count - round(count)) > 1e-6:
            raise CharacteriseError(f"VDS step {step:g} V does not divide {start:g} V to {stop:g} V")
        values = np.linspace(start, stop, int(round(count)) + 1)
        parts.append((values if not parts else values[1:], step))
        start = stop
    return parts


def deck(device, length, section, temp, supply, grid):
    """DC sweeps of VGS and VDS inside a loop over VSB, every value as a magnitude."""
    sign = -1 if device == "sg13_hv_pmos" else 1
    inner = f"n.xm1.n{device}"
    bulk = "vbulk b s 0" if sign < 0 else "vbulk s b 0"
    saved = " ".join(f"@{inner}[{name}]" for name in OPERATING_POINT.values())
    values = " ".join(f"{value:g}" for value in axis(grid.vsb_max, grid.vsb_step))

    # The VDS step grows with VDS, so each step gets its own dc. A sweep after the first
    # starts one step above the stop of the one before, so no VDS is swept twice.
    analyses = [f"dc vg 0 {sign * supply:g} {sign * grid.vgs_step:g} "
                f"vd {sign * points[0] + 0.0:g} {sign * points[-1]:g} {sign * step:g}"
                for points, step in vds_parts(supply, grid)]
    analysis = "\n".join(analyses)
    # ngspice keeps every plot in memory until it is destroyed, so each sweep is dropped once
    # written, which takes a run from about 60 MB to 15 MB.
    sweeps = "".join(f"  {line}\n  write sweep.raw\n  destroy all\n" for line in analyses)
    return (f"* {device} characterisation, L {length:g} um, W {WIDTH_UM:g} um, {section}, {temp:g} C, "
            f"{supply:g} V\n"
            f".lib cornerMOShv.lib {section}\n"
            f".temp {temp:g}\n"
            "vd d 0 0\nvg g 0 0\nvs s 0 0\n"
            f"{bulk}\n"
            f"xm1 d g s b {device} w={WIDTH_UM:g}u l={length:g}u ng=1\n"
            ".control\n"
            "set num_threads=1\n"
            "set filetype=binary\n"
            "set appendwrite\n"
            f"save v(g) v(d) v(b) {saved}\n"
            f"foreach vsb {values}\n"
            "  alter vbulk dc = $vsb\n"
            f"{sweeps}"
            "end\n"
            ".endc\n"
            ".end\n"), analysis


def read_sweep(folder, device, temp, vgs, parts, vsb):
    """Arrays of the run, each (VSB, VDS, VGS) and per um of width, after checking them.

    parts holds the VDS values of each dc sweep, which the deck runs in turn at every VSB. The
    arrays are at the tables' precision.
    """
    sign = -1 if device == "sg13_hv_pmos" else 1
    output = "".join((folder / name).read_text() for name in ("deck.log", "deck.out")
                     if (folder / name).is_file())
    temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", output)]
    if not temps or any(abs(value - temp) > 1e-6 for value in temps):
        raise CharacteriseError(f"{folder}: expected every analysis at {temp:g} C, "
                                f"the log shows {sorted(set(temps))}")
    sizes = [len(vgs) * len(part) for part in parts]
    rows = [int(value) for value in re.findall(r"No\. of Data Rows : (\d+)", output)]
    if rows != sizes * len(vsb):
        raise CharacteriseError(f"{folder}: expected {len(vsb)} times the sweeps of {sizes} "
                                f"points, the log shows {rows}")
    path = folder / "sweep.raw"
    if not path.is_file():
        raise CharacteriseError(f"{folder}: ngspice wrote no sweep.raw")
    raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    if len(raw.plots) != len(vsb) * len(parts):
        raise CharacteriseError(f"{path}: {len(raw.plots)} sweeps, expected {len(vsb) * len(parts)}")

    # Each sweep goes straight into arrays at the tables' precision, so a run holds the raw
    # file and one table at a time.
    starts = np.cumsum([0, *(len(part) for part in parts)])
    arrays = {name: np.empty((len(vsb), starts[-1], len(vgs)), dtype=tables.DTYPE) for name in OPERATING_POINT}
    for index, plot in enumerate(raw.plots):
        row, part = divmod(index, len(parts))
        vds = parts[part]
        shape = (len(vds), len(vgs))
        found = {}
        for trace in plot.get_trace_names():
            match = TRACE.search(trace)
            key = match.group(1) if match else trace.lower()
            found[key] = np.asarray(plot.get_wave(trace), dtype=float)
        missing = [name for name in (*OPERATING_POINT.values(), "v(g)", "v(d)", "v(b)")
                   if name not in found]
        if missing:
            raise CharacteriseError(f"{path}: sweep {index} lacks {', '.join(missing)}")
        if any(found[name].size != shape[0] * shape[1] for name in found):
            raise CharacteriseError(f"{path}: sweep {index} has {found['v(g)'].size} points, "
                                    f"expected {shape[0] * shape[1]}")
        # the source is held at 0 V
        bias = {"vgs": sign * found["v(g)"], "vds": sign * found["v(d)"], "vsb": -sign * found["v(b)"]}
        expected = {"vgs": np.broadcast_to(vgs, shape), "vds": np.broadcast_to(vds[:, None], shape),
                    "vsb": np.full(shape, vsb[row])}
        for name, value in bias.items():
            if not np.allclose(value.reshape(shape), expected[name], atol=1e-6, rtol=0):
                raise CharacteriseError(f"{path}: sweep {index} is not on the {name} grid")
        for name, variable in OPERATING_POINT.items():
            scale = WIDTH_UM if name in tables.PER_WIDTH else 1.0
            arrays[name][row, starts[part]:starts[part + 1]] = found[variable].reshape(shape) / scale
    return arrays


@dataclass(frozen=True)
class Job:
    device: str
    length: float
    section: str
    temp: float
    supply: float


def run_one(job, folder, grid, command, readers):
    name = tables.table_name(job.device, job.section, job.temp, job.supply, job.length)
    path = folder / name
    work = folder / "runs" / Path(name).stem

    # A table of the same name from an earlier call is removed first, so that a failed run
    # leaves no table rather than an old one beside the new ones.
    tables.remove(path)
    for old in ("sweep.raw", "deck.raw", "deck.out", "deck.log"):
        (work / old).unlink(missing_ok=True)

    text, analysis = deck(job.device, job.length, job.section, job.temp, job.supply, grid)
    ngspice.run(text, work, "deck")
    meta = {
        "device": job.device, "length_um": job.length, "section": job.section, "temp_c": job.temp,
        "supply_v": job.supply, "width_um": WIDTH_UM, "ng": 1,
        "kit": "ihp-sg13g2", "kit_version": kit_version(), "kit_version_source": "CHANGELOG.md",
        "models_sha256": models_digest(),
        "grid": asdict(grid), "analysis": analysis, "command": command, "deck": text,
        "units": tables.UNITS,
    }
    return readers.submit(store, job, work, path, grid, meta).result()


def store(job, work, path, grid, meta):
    vgs = axis(job.supply, grid.vgs_step)
    parts = [values for values, _ in vds_parts(job.supply, grid)]
    vsb = axis(grid.vsb_max, grid.vsb_step)
    arrays = read_sweep(work, job.device, job.temp, vgs, parts, vsb)
    tables.write(path, {**arrays, "vgs": vgs, "vds": np.concatenate(parts), "vsb": vsb}, meta)

    # the table holds every value of the raw files
    for raw in ("sweep.raw", "deck.raw"):
        (work / raw).unlink(missing_ok=True)
    return path


def characterise(devices, lengths, sections, temp=None, folder="build/tables", workers=None,
                 progress=print, grid=None):
    """Sweep every device, length and condition of each section in its own ngspice run, one table each."""
    grid = grid or Grid()
    progress = progress or (lambda line: None)
    devices, lengths, sections = list(devices), list(lengths), list(sections)

    # INPUT CHECKS
    if not devices or not lengths or not sections:
        raise CharacteriseError("at least one device, one length and one section are needed")
    for device in devices:
        if device not in DEVICES:
            raise CharacteriseError(f"unknown device {device!r} (expected {' or '.join(DEVICES)})")
    try:
        lengths = [float(length) for length in lengths]
        temp = None if temp is None else float(temp)
    except (TypeError, ValueError) as error:
        raise CharacteriseError(f"a length or the temperature is not a number: {error}") from error
    for device in devices:
        for length in lengths:
            if not np.isfinite(length) or length < MIN_LENGTH_UM[device] - 1e-9:
                raise CharacteriseError(f"L {length:g} um is below the kit's minimum "
                                        f"{MIN_LENGTH_UM[device]} um for {device}")
            if length > MAX_LENGTH_UM + 1e-9:
                raise CharacteriseError(f"L {length:g} um is above the kit's maximum "
                                        f"{MAX_LENGTH_UM} um for {device}")
    conditions = {section: section_conditions(section, temp) for section in sections}
    for supply in {value.supply for values in conditions.values() for value in values}:
        axis(supply, grid.vgs_step)
        vds_parts(supply, grid)
    axis(grid.vsb_max, grid.vsb_step)
    if workers is not None and (isinstance(workers, bool) or int(workers) != workers or workers < 1):
        raise CharacteriseError(f"workers must be a whole number of at least 1, not {workers!r}")
    kit.spiceinit()
    kit_version()
    models_digest()

    jobs = list(dict.fromkeys(Job(device, length, section, *condition)
                              for device in devices for length in lengths for section in sections
                              for condition in conditions[section]))
    names = [tables.table_name(job.device, job.section, job.temp, job.supply, job.length) for job in jobs]
    if len(set(names)) != len(names):
        raise CharacteriseError("two conditions of a section round to the same table name "
                                f"({', '.join(sorted({name for name in names if names.count(name) > 1}))})")
    folder = Path(folder)
    (folder / "runs").mkdir(parents=True, exist_ok=True)
    command = shlex.join(sys.argv)
    workers = min(int(workers or os.cpu_count() or 1), len(jobs))

    # RUNS
    written, failed = [], []
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=READERS) as readers, ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_one, job, folder, grid, command, readers): job for job in jobs}
        for count, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            label = f"{job.device} L {job.length:g} um {job.section} {job.temp:g} C {job.supply:g} V"
            try:
                path = future.result()
            except Exception as error:  # noqa: BLE001  every failure is listed below
                failed.append(f"{label}: {error}")
                progress(f"[{count}/{len(jobs)}] {label} failed: {error}")
                continue
            written.append(path)
            progress(f"[{count}/{len(jobs)}] {label} -> {path} "
                     f"({time.monotonic() - started:.1f} s)")
    if failed:
        raise CharacteriseError(f"{len(failed)} of {len(jobs)} runs failed and wrote no table: "
                                + "; ".join(failed))
    return sorted(written)


def plot(folder):
    """gm/ID against current density, gm/gds and fT against gm/ID per device and condition, as PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    groups = {}
    for path in sorted(folder.glob(tables.PATTERN)):
        table = tables.read(path)
        groups.setdefault((table.device, table.section, table.temp, table.supply), []).append(table)
    if not groups:
        raise tables.TableError(f"no tables in {folder} to plot")

    written = []
    for (device, section, temp, supply), members in sorted(groups.items()):
        figure, axes = plt.subplots(1, 3, figsize=(15, 4.5))
        vds = supply / 2
        for table in sorted(members, key=lambda table: table.length):
            curve = table.curve(vds, 0.0)
            label = f"L {table.length:g} um"
            axes[0].semilogx(curve["density"] * 1e6, curve["gmid"], label=label)
            axes[1].semilogy(curve["gmid"], curve["gain"], label=label)
            axes[2].semilogy(curve["gmid"], curve["ft"] / 1e9, label=label)
        axes[0].set_xlabel("ID/W (uA/um)")
        axes[0].set_ylabel("gm/ID (1/V)")
        axes[1].set_xlabel("gm/ID (1/V)")
        axes[1].set_ylabel("gm/gds")
        axes[2].set_xlabel("gm/ID (1/V)")
        axes[2].set_ylabel("fT (GHz)")
        for item in axes:
            item.grid(True, which="both", alpha=0.3)
            item.legend()
        figure.suptitle(f"{device}, {section}, {temp:g} C, supply {supply:g} V, VDS {vds:g} V, VSB 0 V")
        figure.tight_layout()
        path = folder / f"{tables.key(device, section, temp, supply)}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        written.append(path)
    return written
