import itertools
import json
import math
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import bench, design, mismatch, netlist, ngspice
from .files import locked_corners

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
EXTRACTED = Path("build/signoff/miller/netlists/miller.spice")
CELL = {"M1": "xpair.", "M2": "xpair.", "M3": "xmirror.", "M4": "xmirror."}
MISMATCH_SECTION = "mos_tt_mismatch"

# POLE AND ZERO FIT
# The fit spans 1 Hz to 1 GHz: on a narrower band the second pole, the zero and the RC pole trade
# places and the fit finds another set as good as the right one.
FIT_BAND_HZ = (1.0, 1e9)
FIT_POINTS = 200   # fewest points of the response in the band
FIT_DB = 1.0       # largest misfit of the magnitude, dB
FIT_DEG = 5.0      # largest misfit of the phase, deg

# NODE FIT
NODE_FIT = 0.05    # largest misfit of the admittance over the decade around its -3 dB point
NODE_POINTS = 20   # fewest points of the response in that decade
ROUNDING = 1e-9    # relative, so that a band edge on a grid point of the sweep counts as inside


class VerifyError(RuntimeError):
    """A design point or a run that verify can't use, with the reason."""


@dataclass(frozen=True)
class Quantity:
    name: str       # key of the design point's predictions
    label: str
    unit: str
    absolute: bool  # error as simulated minus predicted in the unit, else as a ratio


QUANTITIES = (
    Quantity("gm1_ms", "gm1", "mS", False),
    Quantity("gm5_ms", "gm5", "mS", False),
    Quantity("gbw_mhz", "GBW, CL {heavy}", "MHz", False),
    Quantity("gbw_1p_mhz", "GBW, CL {light}", "MHz", False),
    Quantity("pm_deg", "phase margin, CL {heavy}", "deg", True),
    Quantity("pm_1p_deg", "phase margin, CL {light}", "deg", True),
    Quantity("dc_gain_db", "DC gain", "dB", True),
    Quantity("second_pole_mhz", "second pole", "MHz", False),
    Quantity("zero_mhz", "zero (negative in the left half-plane)", "MHz", False),
    Quantity("mirror_pole_mhz", "mirror pole", "MHz", False),
    Quantity("idd_ua", "supply current", "uA", False),
    Quantity("sr_vus", "slew rate, CL {heavy}", "V/us", False),
    Quantity("vn_1mhz_nv", "input noise at 1 MHz", "nV/rtHz", False),
)


def spice_load(farad):
    """A load as a SPICE value in pF, such as 10p."""
    return f"{farad * 1e12:g}p"


def labels(loads):
    """The heavy and light load of a design point as the labels name them."""
    return {"heavy": f"{loads[-1] * 1e12:g} pF", "light": f"{loads[0] * 1e12:g} pF"}


def error(quantity, predicted, simulated):
    """Simulated minus predicted: a difference in the unit, or a ratio less one."""
    if predicted is None or simulated is None:
        return None
    if quantity.absolute:
        return simulated - predicted
    if predicted == 0:
        return None
    return simulated / predicted - 1


def shown_error(quantity, value):
    if value is None:
        return "none"
    return f"{value:+.2f} {quantity.unit}" if quantity.absolute else f"{value:+.1%}"


# POLES AND ZEROS
def _response(parameters, frequencies):
    gain, pole1, pole2, pole3, zero, feedthrough = parameters
    s = 1j * frequencies
    poles = np.exp([pole1, pole2, pole3])
    return (gain * (1 - s * zero * 1e-6) * (1 - s * feedthrough * 1e-9)
            / ((1 + s / poles[0]) * (1 + s / poles[1]) * (1 + s / poles[2])))


@dataclass(frozen=True)
class Poles:
    first_hz: float
    second_hz: float
    third_hz: float
    zero_hz: float          # positive in the right half-plane, inf for none
    feedthrough_hz: float   # the far zero of Cgd5, in the other half-plane
    misfit_db: float
    misfit_deg: float


def _sweep(frequencies, values, what):
    """Frequencies and complex values of one shape, every value finite and the complex ones nonzero."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequencies.shape != values.shape or frequencies.ndim != 1:
        raise VerifyError(f"the frequencies and the {what} differ in shape")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))) or np.any(values == 0):
        raise VerifyError(f"the {what} holds a value that is not a finite, nonzero number")
    return frequencies, values


def fit_poles(frequencies, response, guess_hz=(40e6, -80e6)):
    """Poles and zeros of the transimpedance from N2 to OUT, by a rational fit.

    The nodes N2 and OUT with CC, RC and Cgd5 between them give three poles (the dominant one,
    the second pole and the pole of RC with CC and the node capacitances), the zero where gm5
    equals the admittance of the bridge. That condition is a quadratic with one zero in each
    half-plane: the nearer is the compensation zero, 1 / (2 pi CC (1/gm5 - RC)) when Cgd5 is small,
    and the farther comes from Cgd5. A current into N2 leaves the pair's signal and the mirror out,
    so no doublet enters.
    """
    frequencies, response = _sweep(frequencies, response, "response")
    band = (frequencies >= FIT_BAND_HZ[0]) & (frequencies <= FIT_BAND_HZ[1])
    if band.sum() < FIT_POINTS or frequencies[band].min() > 1.5 * FIT_BAND_HZ[0] \
            or frequencies[band].max() < FIT_BAND_HZ[1] / 1.5:
        raise VerifyError(f"the response must cover {FIT_BAND_HZ[0]:g} Hz to {FIT_BAND_HZ[1]:g} Hz with at least "
                          f"{FIT_POINTS} points")
    frequencies, response = frequencies[band], response[band]

    def residual(parameters):
        with np.errstate(all="ignore"):
            ratio = np.log(_response(parameters, frequencies) / response)
        ratio = np.where(np.isfinite(ratio), ratio, 1e3)
        return np.concatenate([ratio.real, ratio.imag])

    gain = response[0].real
    dominant = frequencies[np.argmax(np.abs(response) < abs(response[0]) / math.sqrt(2))]
    second, zero = guess_hz
    best = None
    for pole2, zero_inverse, pole3 in itertools.product(
            (second / 2, second, second * 2), (1e6 / zero, 0.0, -1e6 / zero), (3e8, 1e9)):
        start = [gain, math.log(dominant), math.log(pole2), math.log(pole3), zero_inverse, 0.0]
        found = least_squares(residual, start)
        if best is None or found.cost < best.cost:
            best = found
    misfit = residual(best.x)
    count = len(misfit) // 2
    parameters = best.x
    poles = sorted(math.exp(value) for value in parameters[1:4])

    def inverse(value, scale):
        return math.inf if value == 0 else 1 / (value * scale)

    zeros = sorted((inverse(parameters[4], 1e-6), inverse(parameters[5], 1e-9)), key=abs)
    return Poles(first_hz=poles[0], second_hz=poles[1], third_hz=poles[2],
                 zero_hz=zeros[0], feedthrough_hz=zeros[1],
                 misfit_db=float(20 / math.log(10) * np.abs(misfit[:count]).max()),
                 misfit_deg=float(math.degrees(np.abs(misfit[count:]).max())))


def checked_poles(poles):
    if poles.misfit_db > FIT_DB or poles.misfit_deg > FIT_DEG:
        raise VerifyError(f"the pole fit misses the simulated response by {poles.misfit_db:.2f} dB and "
                          f"{poles.misfit_deg:.2f} deg (at most {FIT_DB:g} dB and {FIT_DEG:g} deg)")
    return poles


def wrdata(path):
    """The columns of an ngspice wrdata file, or VerifyError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"{path} is missing")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as failure:
        raise VerifyError(f"{path}: {failure}") from None


def read_bode(path):
    """Frequency and complex response from a wrdata file of magnitude (dB) and phase (deg)."""
    data = wrdata(path)
    if data.shape[1] != 4 or len(data) < 2:
        raise VerifyError(f"{path}: expected four columns (frequency, dB, frequency, deg)")
    return data[:, 0], 10 ** (data[:, 1] / 20) * np.exp(1j * np.radians(data[:, 3]))


# MIRROR NODE
@dataclass(frozen=True)
class NodePole:
    conductance: float  # S
    capacitance: float  # F
    pole_hz: float
    misfit: float       # largest |fitted / simulated admittance - 1| in the band


def node_pole(frequencies, impedance):
    """Conductance, capacitance and pole of a node from its driving-point impedance.

    The admittance is fitted with g + j 2 pi f C over the decade centred on the first point where
    the impedance lies 3 dB under its value at the lowest frequency, each point weighted by the
    inverse of its own magnitude.
    """
    frequencies, impedance = _sweep(frequencies, impedance, "impedance")
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise VerifyError("the frequencies must be positive and rising")

    # DECADE AROUND -3 DB
    magnitude = np.abs(impedance)
    below = np.flatnonzero(magnitude < magnitude[0] / math.sqrt(2))
    if below.size == 0:
        raise VerifyError(f"the impedance never falls 3 dB under its value at {frequencies[0]:g} Hz "
                          f"up to {frequencies[-1]:g} Hz")
    corner = frequencies[below[0]]
    # a decade under the pole the impedance lies within 0.5% of its DC value
    if corner / 10 < frequencies[0] * (1 - ROUNDING):
        raise VerifyError(f"the sweep starts at {frequencies[0]:g} Hz, less than a decade under the -3 dB point "
                          f"at {corner:.4g} Hz")
    low, high = corner / math.sqrt(10), corner * math.sqrt(10)
    if high > frequencies[-1] * (1 + ROUNDING):
        raise VerifyError(f"the decade around the -3 dB point at {corner:.4g} Hz runs past the sweep's end at "
                          f"{frequencies[-1]:g} Hz")
    band = (frequencies >= low * (1 - ROUNDING)) & (frequencies <= high * (1 + ROUNDING))
    if band.sum() < NODE_POINTS:
        raise VerifyError(f"the decade around {corner:.4g} Hz holds {band.sum()} points, fewer than {NODE_POINTS}")

    # ONE-POLE FIT
    admittance = 1 / impedance[band]
    omega = 2 * math.pi * frequencies[band]
    rows = np.column_stack([1 / admittance, 1j * omega / admittance])
    target = np.concatenate([np.ones(len(omega)), np.zeros(len(omega))])
    (conductance, capacitance), *_ = np.linalg.lstsq(np.vstack([rows.real, rows.imag]), target, rcond=None)
    if not (conductance > 0 and capacitance > 0):
        raise VerifyError(f"the one-pole fit gives {conductance:.4g} S and {capacitance:.4g} F, not both positive")
    misfit = np.abs((conductance + 1j * omega * capacitance) / admittance - 1).max()
    return NodePole(conductance=float(conductance), capacitance=float(capacitance),
                    pole_hz=float(conductance / (2 * math.pi * capacitance)), misfit=float(misfit))


def checked_node(found):
    if found.misfit > NODE_FIT:
        raise VerifyError(f"the one-pole fit misses the node's admittance by {found.misfit:.1%} (at most "
                          f"{NODE_FIT:.0%})")
    return found


def read_impedance(path):
    """Frequency and complex impedance from a wrdata file of its real and imaginary parts."""
    data = wrdata(path)
    if data.shape[1] != 4 or len(data) < 2 or not np.array_equal(data[:, 0], data[:, 2]):
        raise VerifyError(f"{path}: expected four columns (frequency, real part, frequency, imaginary part)")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def mirror_deck(netlist_path, corner):
    """A current into N1 with the loop closed at DC only and N2 held at AC ground.

    N2 is held so that the node carries every capacitance to AC ground, as the loop model's cm does.
    With N2 free, Cgd4 couples the high-gain node N2 back into N1, and N1 is then not a single pole.
    """
    table = locked_corners()[corner]
    return (f"* verify: mirror node N1 at {corner}\n" + ngspice.corner_header(corner)
            + f".include {Path(netlist_path).resolve()}\n"
            f"vdd vdd 0 {table['vdd']}\nibias ibias 0 {table['params']['ibias']}\n"
            f"vin inp 0 dc {table['vdd'] / 2}\nxdut inp inn out ibias vdd 0 0 0 0 vdd miller\ncl out 0 10p\n"
            "rf out inn 1g\ncf inn 0 1\nchold xdut.n2 0 1\niinject 0 xdut.n1 dc 0 ac 1\n"
            ".control\nac dec 40 1k 10g\nlet zn1 = v(xdut.n1)\nwrdata mirror.txt real(zn1) imag(zn1)\n"
            "echo mirror_done = 1\n.endc\n.end\n")


def mirror_pole(netlist_path, corner, folder):
    """The pole of N1 at a corner, fitted from one run in its own folder."""
    folder = Path(folder)
    log = ngspice.run(mirror_deck(netlist_path, corner), folder, name="mirror")
    need(ngspice.figures(log), ("mirror_done",), f"the mirror run at {corner}")
    return checked_node(node_pole(*read_impedance(folder / "mirror.txt")))


# DECKS
def instance(point, role, index):
    return f"@n.xdut.{CELL.get(role, '')}x{role.lower()}_{index}.n{point.mos(role).kind}"


def operating_deck(point, schematic, corner):
    """The follower's operating point, printing gm1_ms and gm5_ms as the sums of their units."""
    table = locked_corners()[corner]
    sums = {role: " + ".join(f"{instance(point, role, index + 1)}[gm]" for index in range(point.mos(role).units))
            for role in ("M1", "M5")}
    return (f"* verify: follower operating point at {corner}\n" + ngspice.corner_header(corner)
            + f".include {Path(schematic).resolve()}\n"
            f"vdd vdd 0 {table['vdd']}\nibias ibias 0 {table['params']['ibias']}\nvin inp 0 {table['vdd'] / 2}\n"
            "xdut inp out out ibias vdd 0 0 0 0 vdd miller\ncl out 0 10p\n"
            f".control\nop\nlet gm1_ms = 1000*({sums['M1']})\nlet gm5_ms = 1000*({sums['M5']})\n"
            "print gm1_ms\nprint gm5_ms\n.endc\n.end\n")


def transimpedance_deck(netlist_path, corner, cload="10p"):
    """A current into N2 with the loop closed at DC only, as in the open-loop bench."""
    table = locked_corners()[corner]
    return (f"* verify: transimpedance from N2 to OUT at {corner}\n" + ngspice.corner_header(corner)
            + f".include {Path(netlist_path).resolve()}\n"
            f"vdd vdd 0 {table['vdd']}\nibias ibias 0 {table['params']['ibias']}\n"
            f"vin inp 0 dc {table['vdd'] / 2}\nxdut inp inn out ibias vdd 0 0 0 0 vdd miller\ncl out 0 {cload}\n"
            "rf out inn 1g\ncf inn 0 1\niinject 0 xdut.n2 dc 0 ac 1\n"
            ".control\nac dec 40 1 1g\nlet zt = v(out)\nwrdata transimpedance.txt db(zt) 180*cph(zt)/pi\n"
            "echo transimpedance_done = 1\n.endc\n.end\n")


def mismatch_header(seed):
    """Models with the kit's mismatch at tt, its temperature and the seed of one sample."""
    table = locked_corners()["tt"]
    _, res, cap = ngspice.sections("tt")
    return (f".lib cornerMOShv.lib {MISMATCH_SECTION}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n"
            f".temp {table['temp']}\n.option seed={seed}\n")


def offset_deck(netlist_path, seed):
    table = locked_corners()["tt"]
    return (f"* verify: offset of mismatch sample {seed} at tt\n" + mismatch_header(seed)
            + f".include {Path(netlist_path).resolve()}\n"
            f"vdd vdd 0 {table['vdd']}\nibias ibias 0 {table['params']['ibias']}\nvin inp 0 {table['vdd'] / 2}\n"
            "xdut inp out out ibias vdd 0 0 0 0 vdd miller\n"
            ".control\nop\nlet vos_mv = 1000*(v(out) - v(inp))\nprint vos_mv\n"
            "echo mismatch_seed = $rndseed\n.endc\n.end\n")


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise VerifyError(f"{where} printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


# NETLISTS
def netlists(folder, extracted=EXTRACTED, progress=print):
    """The schematic (written when missing or older than the design point) and the netlist for the benches."""
    folder = Path(folder)
    point_path = folder / "design.toml"
    if not point_path.is_file():
        raise VerifyError(f"{point_path} is missing: run bugsizer size or bugsizer design first")
    point = design.load(point_path)
    schematic = folder / "miller.spice"
    if not schematic.is_file() or schematic.stat().st_mtime < point_path.stat().st_mtime:
        for path in netlist.write(folder):
            progress(f"wrote {path}")
    extracted = Path(extracted) if extracted else None
    if extracted and extracted.is_file() and extracted.stat().st_mtime > point_path.stat().st_mtime:
        progress(f"benches run on the extracted netlist {extracted}, newer than {point_path}; gm1 and gm5 "
                 f"are read on the schematic {schematic}, because the extraction renames the devices")
        return point, schematic, extracted, "extracted"
    progress(f"benches run on the schematic {schematic}" + (
        f" ({extracted} is missing or older than {point_path})" if extracted else ""))
    return point, schematic, schematic, "schematic"


# RUNS
def jobs_for(point, schematic, used, corner, folder):
    """Each run at a corner: a name, and a function returning the figures it gives."""
    here = Path(folder) / corner

    def run_bench(name, run_folder, **params):
        return bench.run(BENCHES / f"{name}.sp", used, corner, run_folder, **params)

    heavy, light = spice_load(point.loads[-1]), spice_load(point.loads[0])

    # one run serves both loads when the specification's is the light one
    suffixes = {}
    for cload, suffix in ((heavy, ""), (light, "_1p")):
        suffixes.setdefault(cload, []).append(suffix)

    def loop(cload, names):
        def run():
            values = need(run_bench("loop", here / f"loop_{cload}", cload=cload), ("gbw_mhz", "pm_deg"),
                          f"the loop bench at {corner}, CL {cload}")
            return {key: value for suffix in names for key, value in
                    ((f"gbw{suffix}_mhz", values["gbw_mhz"]), (f"pm{suffix}_deg", values["pm_deg"]))}
        return run

    def openloop():
        return {"dc_gain_db": need(run_bench("openloop", here / "openloop", cload=heavy), ("gain_db",),
                                   f"the open-loop bench at {corner}")["gain_db"]}

    def supply():
        return need(run_bench("supply", here / "supply"), ("idd_ua",), f"the supply bench at {corner}")

    def slew():
        return need(run_bench("slew", here / "slew", cload=heavy), ("sr_vus",), f"the slew bench at {corner}")

    def noise():
        return need(run_bench("noise", here / "noise"), ("vn_1mhz_nv",), f"the noise bench at {corner}")

    def operating():
        log = ngspice.run(operating_deck(point, schematic, corner), here / "operating", name="operating")
        return need(ngspice.figures(log), ("gm1_ms", "gm5_ms"), f"the operating point at {corner}")

    def poles():
        run_folder = here / "transimpedance"
        log = ngspice.run(transimpedance_deck(used, corner, heavy), run_folder, name="transimpedance")
        need(ngspice.figures(log), ("transimpedance_done",), f"the transimpedance run at {corner}")
        predicted = point.predictions.get(corner) or point.predictions.get("walk", {})
        guess = (predicted.get("second_pole_mhz", 40.0) * 1e6, predicted.get("zero_mhz", -80.0) * 1e6)
        found = checked_poles(fit_poles(*read_bode(run_folder / "transimpedance.txt"), guess_hz=guess))
        return {"second_pole_mhz": found.second_hz / 1e6, "zero_mhz": found.zero_hz / 1e6,
                "_fit": {"first_hz": found.first_hz, "third_hz": found.third_hz,
                         "feedthrough_hz": found.feedthrough_hz, "misfit_db": found.misfit_db,
                         "misfit_deg": found.misfit_deg}}

    def mirror():
        return {"mirror_pole_mhz": mirror_pole(used, corner, here / "mirror").pole_hz / 1e6}

    loops = {f"loop, CL {cload}F": loop(cload, names) for cload, names in suffixes.items()}
    return {**loops, "open loop": openloop, "supply": supply, "slew": slew, "noise": noise,
            "operating point": operating, "poles": poles,
            "mirror": mirror}


def predictions_for(point, corner):
    """The design point's predictions at a corner, or the walk's own where it has no corners."""
    if corner in point.predictions:
        return point.predictions[corner], corner
    if "walk" in point.predictions:
        return point.predictions["walk"], "walk"
    raise VerifyError(f"{point.path} holds no prediction for {corner} and none of the walk")


def verify(folder, corners, samples=0, seed=11, workers=None, extracted=EXTRACTED, progress=print):
    """Simulate a design point at its corners and Monte Carlo, beside its predictions."""
    table = locked_corners()
    unknown = [corner for corner in corners if corner not in table]
    if unknown or not corners:
        raise VerifyError(f"unknown corner {', '.join(map(repr, unknown)) or 'list'} "
                          f"(the locked corners are {', '.join(table)})")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0 or samples == 1:
        raise VerifyError(f"--mc takes 0 or at least 2 samples, not {samples!r}")
    if samples and not mismatch.SEED_LOW <= seed <= mismatch.SEED_HIGH - samples:
        raise VerifyError(f"--seed must lie from {mismatch.SEED_LOW} to {mismatch.SEED_HIGH - samples}")
    folder = Path(folder)
    point, schematic, used, kind = netlists(folder, extracted, progress)
    runs = folder / "verify"

    tasks = {}
    for corner in corners:
        for name, run in jobs_for(point, schematic, used, corner, runs).items():
            tasks[corner, name] = run
    seeds = [seed + index for index in range(samples)]
    for sample in seeds:
        def offset(sample=sample):
            log = ngspice.run(offset_deck(used, sample), runs / "mc" / f"sample{sample}", name="offset")
            values = need(ngspice.figures(log), ("vos_mv", "mismatch_seed"), f"mismatch sample {sample}")
            if values["mismatch_seed"] != sample:
                raise VerifyError(f"ngspice ran sample {sample} with seed {values['mismatch_seed']:g}")
            return values
        tasks["mc", sample] = offset

    simulated = {corner: {} for corner in corners}
    fits, offsets, failures = {}, {}, []
    done = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run): key for key, run in tasks.items()}
        for future in as_completed(futures):
            key = futures[future]
            done += 1
            try:
                values = future.result()
            except (ngspice.NgspiceError, bench.BenchError, VerifyError, ValueError) as failure:
                failures.append(f"{key[0]} {key[1]}: {failure}")
                progress(f"[{done}/{len(tasks)}] {key[0]} {key[1]}: FAILED")
                continue
            if key[0] == "mc":
                offsets[key[1]] = values["vos_mv"]
            else:
                if "_fit" in values:
                    fits[key[0]] = values.pop("_fit")
                simulated[key[0]].update(values)
            progress(f"[{done}/{len(tasks)}] {key[0]} {key[1]}")

    # TABLES
    report = {"design": str(folder / "design.toml"), "netlist": str(used), "netlist_kind": kind,
              "loads_pf": [load * 1e12 for load in point.loads],
              "corners": {}, "fits": fits, "failures": sorted(failures)}
    for corner in corners:
        predicted, source = predictions_for(point, corner)
        rows = {}
        for quantity in QUANTITIES:
            value = predicted.get(quantity.name)
            found = simulated[corner].get(quantity.name)
            rows[quantity.name] = {"label": quantity.label.format(**labels(point.loads)), "unit": quantity.unit,
                                   "predicted": value, "simulated": found,
                                   "error": error(quantity, value, found), "absolute": quantity.absolute}
        report["corners"][corner] = {"predicted_by": source, "rows": rows}
    if samples:
        predicted, source = predictions_for(point, "tt")
        values = np.array([offsets[sample] for sample in seeds if sample in offsets])
        sigma = float(values.std(ddof=1)) if len(values) >= 2 else None
        expected = predicted.get("offset_sigma_mv")
        report["offset"] = {"samples": samples, "seeds": [seeds[0], seeds[-1]], "ran": len(values),
                            "sigma_mv": sigma, "mean_mv": float(values.mean()) if len(values) else None,
                            "predicted_mv": expected, "predicted_by": source,
                            "predicted_mean_mv": predicted.get("trim_reset_mv", 0.0),
                            "error": None if sigma is None or not expected else sigma / expected - 1,
                            "offsets_mv": {str(sample): offsets[sample] for sample in seeds if sample in offsets}}
    return report


# OUTPUT
def table(report, corner):
    entry = report["corners"][corner]
    lines = [f"{corner} (predicted by the design point's {entry['predicted_by']} figures, simulated on the "
             f"{report['netlist_kind']} netlist)", "",
             "| quantity | unit | predicted | simulated | error |", "|---|---|---|---|---|"]
    for quantity in QUANTITIES:
        row = entry["rows"][quantity.name]
        predicted = "none" if row["predicted"] is None else f"{row['predicted']:.4g}"
        simulated = "FAILED" if row["simulated"] is None else f"{row['simulated']:.4g}"
        lines.append(f"| {row['label']} | {row['unit']} | {predicted} | {simulated} | "
                     f"{shown_error(quantity, row['error'])} |")
    return "\n".join(lines)


def offset_table(report):
    offset = report["offset"]
    sigma = "FAILED" if offset["sigma_mv"] is None else f"{offset['sigma_mv']:.4g}"
    error_text = "none" if offset["error"] is None else f"{offset['error']:+.1%}"
    predicted = "none" if offset["predicted_mv"] is None else f"{offset['predicted_mv']:.4g}"
    # the reset code steers one unit more to N1 than to N2
    mean = offset.get("predicted_mean_mv", 0.0)
    return "\n".join([
        f"offset at tt over {offset['ran']} of {offset['samples']} mismatch samples, seeds {offset['seeds'][0]} "
        f"to {offset['seeds'][1]}", "", "| quantity | unit | predicted | simulated | error |", "|---|---|---|---|---|",
        f"| offset sigma | mV | {predicted} | {sigma} | {error_text} |",
        f"| offset mean | mV | {mean:.4g} | {offset['mean_mv']:.4g} | |" if offset["mean_mv"] is not None else
        f"| offset mean | mV | {mean:.4g} | FAILED | |"])


def plot(report, folder):
    """A Bode plot of the loop gain per corner and the offset histogram; returns the files."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    written = []
    for corner in report["corners"]:
        heavy = spice_load(report["loads_pf"][-1] * 1e-12)
        path = folder / "verify" / corner / f"loop_{heavy}" / "loop_bode.txt"
        if not path.is_file():
            continue
        frequency, response = read_bode(path)
        figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
        top.semilogx(frequency, 20 * np.log10(np.abs(response)))
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))))
        top.axhline(0, color="grey", linewidth=0.5)
        bottom.axhline(-180, color="grey", linewidth=0.5)
        top.set_ylabel("loop gain (dB)")
        bottom.set_ylabel("phase (deg)")
        bottom.set_xlabel("frequency (Hz)")
        row = report["corners"][corner]["rows"]
        top.set_title(f"{corner}, CL {heavy}F: GBW {row['gbw_mhz']['simulated'] or float('nan'):.3g} MHz, "
                      f"phase margin {row['pm_deg']['simulated'] or float('nan'):.3g} deg")
        for axis in (top, bottom):
            axis.grid(True, which="both", linewidth=0.3)
        out = folder / f"verify_bode_{corner}.png"
        figure.tight_layout()
        figure.savefig(out, dpi=100)
        plt.close(figure)
        written.append(out)
    offset = report.get("offset")
    if offset and offset["offsets_mv"]:
        figure, axis = plt.subplots(figsize=(6, 4))
        axis.hist(list(offset["offsets_mv"].values()), bins=max(5, offset["ran"] // 4))
        axis.set_xlabel("input offset at tt (mV)")
        axis.set_ylabel("samples")
        axis.set_title(f"{offset['ran']} samples: sigma {offset['sigma_mv']:.3g} mV, "
                       f"predicted {offset['predicted_mv'] or float('nan'):.3g} mV")
        out = folder / "verify_offset.png"
        figure.tight_layout()
        figure.savefig(out, dpi=100)
        plt.close(figure)
        written.append(out)
    return written


def _plain(value):
    """JSON holds no infinity: a zero at infinity is written as the string "inf"."""
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, float) and not math.isfinite(value):
        return str(value)
    return value


def write(report, folder):
    path = Path(folder) / "verify.json"
    path.write_text(json.dumps(_plain(report), indent=1, allow_nan=False) + "\n")
    return path
