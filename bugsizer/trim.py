import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import dac, ngspice

TOP = 2 ** dac.BITS - 1
READ_MV = 50.0          # OUT further than this from INP is a follower that does not follow
REGISTER = Path(__file__).resolve().parents[1] / "benches" / "trim_register.inc"


class TrimError(ValueError):
    """A trim search or measurement that can't go on."""


@dataclass(frozen=True)
class Trimmed:
    code: int
    residual_mv: float
    in_range: bool             # False when an end code leaves over half its last step past zero
    measured: dict             # code to the offset read there (mV)


# SEARCH
def search(measure):
    """The code that leaves the least offset: successive approximation from the MSB, then both neighbours.

    measure(code) returns OUT minus INP of the follower in mV. With dac.SIGN = 1 the offset rises
    with the code, so a bit is kept while the offset with it set still lies below zero.
    """
    measured = {}

    def offset(code):
        if code not in measured:
            value = measure(code)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"the offset measured at code {code:04b} is {value!r}, not a number")
            measured[code] = float(value)
        return measured[code]

    code = 0
    for bit in reversed(range(dac.BITS)):
        trial = code | 1 << bit
        if dac.SIGN * offset(trial) < 0:
            code = trial

    # NEIGHBOURS, for a step that is not exactly one LSB
    nearby = [near for near in (code - 1, code, code + 1) if 0 <= near <= TOP]
    best = min(nearby, key=lambda near: (abs(offset(near)), near))
    return Trimmed(best, offset(best), not _beyond(best, offset), dict(measured))


def _beyond(code, offset):
    """An end code whose offset lies more than half its last step past zero, so a code past it would be nearer."""
    if code == TOP and dac.SIGN * offset(TOP) < 0:
        return abs(offset(TOP)) > abs(offset(TOP) - offset(TOP - 1)) / 2
    if code == 0 and dac.SIGN * offset(0) > 0:
        return abs(offset(0)) > abs(offset(1) - offset(0)) / 2
    return False


# MEASUREMENT
def deck(code, header, netlist, vdd=None, ibias=None):
    """The follower with the register loaded with a code by one clock edge, read 2 us after the edge.

    header is the text that sets models, temperature, seed and parameters; vdd and ibias, when
    given, are written as parameters after it.
    """
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= TOP:
        raise TrimError(f"trim code {code!r} is outside 0 to {TOP}")
    bits = [code >> bit & 1 for bit in range(dac.BITS)]
    lines = [f"* trim: offset at code {code:04b}", header.rstrip("\n")]
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    if ibias is not None:
        lines.append(f".param ibias={ibias}")
    lines += [f".include {netlist}",
              "vdd vdd 0 {vdd}", "ibias ibias 0 {ibias}", "vin inp 0 {vdd/2}",
              "xdut inp out out ibias vdd 0 trim0 trim1 trim2 trim3 miller", "cl out 0 10p", "",
              "* REGISTER, reset until 0.2 us and the code loaded at 0.5 us",
              "vreset reset 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)", "vclk clk 0 pwl(0 0 0.5u 0 0.51u {vdd})"]
    lines += [f"vd{bit} d{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(bits)]
    lines += ["xreg clk reset d0 d1 d2 d3 trim0 trim1 trim2 trim3 trim_register", "",
              ".control", "tran 10n 2.6u",
              "let vos = 1000 * (v(out) - v(inp))",
              "let code = (8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / v(vdd)",
              "meas tran vos_at_read find vos at = 2.5u",
              "meas tran code_at_read find code at = 2.5u",
              "let vos_mv = vos_at_read", "let trim_code = code_at_read",
              "print vos_mv", "print trim_code", ".endc", ".end", ""]
    return "\n".join(lines)


def reading(log, code):
    """The offset (mV) of a measurement's log, once its code and its follower are checked."""
    try:
        values = ngspice.figures(log)
    except ValueError as error:
        raise TrimError(f"code {code:04b}: {error}") from None
    missing = [name for name in ("vos_mv", "trim_code") if name not in values]
    if missing:
        raise TrimError(f"code {code:04b}: the run printed no {' and no '.join(missing)}")
    if abs(values["trim_code"] - code) > 0.01:
        raise TrimError(f"code {code:04b}: the register reads {values['trim_code']:g} after the load edge")
    if not abs(values["vos_mv"]) < READ_MV:
        raise TrimError(f"code {code:04b}: OUT is {values['vos_mv']:g} mV from INP, not within {READ_MV:g} mV")
    return values["vos_mv"]


def measurer(header, netlist, folder, vdd=None, ibias=None):
    """measure(code) for search(): one ngspice run a code, each in its own folder under folder."""
    folder = Path(folder)

    def measure(code):
        log = ngspice.run(deck(code, header, netlist, vdd, ibias), folder / f"code{code:02d}", name="trim")
        return reading(log, code)
    return measure


def residual_limit(limits=None):
    """The residual_offset row's limit (mV) from the locked limits."""
    from .files import LIMITS, read_toml
    rows = read_toml(limits or LIMITS, TrimError, "locked limits").get("spec", [])
    found = [row.get("max") for row in rows if isinstance(row, dict) and row.get("name") == "residual_offset"]
    if len(found) != 1 or isinstance(found[0], bool) or not isinstance(found[0], (int, float)):
        raise TrimError(f"the locked limits hold no single residual_offset row with a max, but {found!r}")
    return float(found[0])


# MONTE CARLO
@dataclass(frozen=True)
class Sample:
    seed: int
    untrimmed_mv: float
    trimmed: Trimmed


def mismatch_header(seed):
    """verify's mismatch header with the register, for our own runs, and the supply and reference at tt."""
    from . import verify
    from .files import locked_corners
    table = locked_corners()["tt"]
    return verify.mismatch_header(seed) + f".include {REGISTER}\n", table["vdd"], table["params"]["ibias"]


def trim_sample(netlist, seed, folder):
    """One mismatch sample: its untrimmed offset at the reset code, and the search."""
    header, vdd, ibias = mismatch_header(seed)
    measure = measurer(header, Path(netlist).resolve(), Path(folder) / f"sample{seed}", vdd, ibias)
    untrimmed = measure(dac.RESET_CODE)
    found = search(lambda code: untrimmed if code == dac.RESET_CODE else measure(code))
    return Sample(seed, untrimmed, found)


def trim_samples(folder, samples, seed=11, workers=None, extracted=None, progress=print):
    """Trim samples seed, seed + 1, ...; returns the samples and the failures, each a line."""
    from concurrent.futures import ThreadPoolExecutor, as_completed

    from . import mismatch, verify
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise TrimError(f"--mc takes at least 1 sample, not {samples!r}")
    if not mismatch.SEED_LOW <= seed <= mismatch.SEED_HIGH - samples:
        raise TrimError(f"--seed must lie from {mismatch.SEED_LOW} to {mismatch.SEED_HIGH - samples}")
    folder = Path(folder)
    _, _, used, _ = verify.netlists(folder, verify.EXTRACTED if extracted is None else extracted, progress)
    point_trim = verify.design.load(folder / "design.toml").trim
    if not point_trim:
        raise TrimError(f"{folder / 'design.toml'} has no trim DAC")
    runs = folder / "trim"
    found, failures = [], []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(trim_sample, used, seed + index, runs): seed + index for index in range(samples)}
        for done, future in enumerate(as_completed(futures), 1):
            sample = futures[future]
            try:
                result = future.result()
            except (TrimError, ngspice.NgspiceError) as failure:
                failures.append(f"sample {sample}: {failure}")
                progress(f"[{done}/{samples}] sample {sample}: FAILED")
                continue
            found.append(result)
            progress(f"[{done}/{samples}] sample {sample}: code {result.trimmed.code:04b}, "
                     f"residual {result.trimmed.residual_mv:+.3f} mV")
    return sorted(found, key=lambda sample: sample.seed), failures


def table(found):
    lines = ["| sample | untrimmed (mV) | code | residual (mV) | in range |", "|---|---|---|---|---|"]
    for sample in found:
        lines.append(f"| {sample.seed} | {sample.untrimmed_mv:+.4f} | {sample.trimmed.code:04b} | "
                     f"{sample.trimmed.residual_mv:+.4f} | {'yes' if sample.trimmed.in_range else 'no'} |")
    return "\n".join(lines)


def write_csv(found, path):
    rows = ["sample,untrimmed_mv,code,residual_mv,in_range,measurements"]
    rows += [f"{sample.seed},{sample.untrimmed_mv:.6g},{sample.trimmed.code},{sample.trimmed.residual_mv:.6g},"
             f"{int(sample.trimmed.in_range)},{len(sample.trimmed.measured)}"
             for sample in found]
    Path(path).write_text("\n".join(rows) + "\n")
    return Path(path)


def plot(found, path, limit_mv=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(7, 4))
    residuals = [sample.trimmed.residual_mv for sample in found]
    untrimmed = [sample.untrimmed_mv for sample in found]
    axes.hist(untrimmed, bins=20, alpha=0.5, label="untrimmed, reset code 1000")
    axes.hist(residuals, bins=20, alpha=0.8, label="after the trim search")
    if limit_mv is not None:
        for edge in (-limit_mv, limit_mv):
            axes.axvline(edge, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("OUT minus INP in the follower (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Input offset of {len(found)} mismatch samples at tt")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return Path(path)


# SIGNOFF BENCH
def bench(environ=None, out=None):
    """The trim bench of signoff: one sample, trimmed with the decks that signoff's header and netlist make."""
    environ = os.environ if environ is None else environ
    out = sys.stdout if out is None else out
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise TrimError(f"the trim bench runs under signoff, and {', '.join(missing)} is not set")
    header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise TrimError(f"{path} is missing")
    measure = measurer(f".include {header.resolve()}", netlist.resolve(), environ["SIGNOFF_DIR"])
    found = search(measure)
    for code, value in sorted(found.measured.items()):
        print(f"* code {code:04b}: {value:.5g} mV", file=out)
    print(f"untrimmed_mv = {found.measured[dac.RESET_CODE]:.6g}", file=out)
    print(f"code = {found.code}", file=out)
    if not found.in_range:
        print(f"* the offset lies past the DAC's range, so the search stops at code {found.code:04b}", file=out)
    print(f"residual_mv = {abs(found.residual_mv):.6g}", file=out)
    return found


def main():
    try:
        bench()
    except (TrimError, ngspice.NgspiceError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
