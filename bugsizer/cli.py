import argparse
import hashlib
import shutil
import sys
from pathlib import Path

from . import design, files


def _design(args):
    point = design.load(args.point)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(point.path, folder / "design.toml")
    print(f"design point {point.path} written to {folder / 'design.toml'}")


def _netlist(args):
    from . import netlist
    for path in netlist.write(args.folder):
        print(f"wrote {path}")


def _layout(args):
    from . import layout
    for path in layout.write(args.folder):
        print(f"wrote {path}")


def _list(text):
    return [item.strip() for item in text.split(",") if item.strip()]


def _lengths(text):
    try:
        return [float(item) for item in _list(text)]
    except ValueError:
        raise argparse.ArgumentTypeError(f"--L takes lengths in um separated by commas, not {text!r}") from None


def _characterise(args):
    from . import characterise, mismatch
    if args.samples:
        mismatch.check_devices(args.device)
    tables = characterise.characterise(args.device, args.L, args.corners, temp=args.temp,
                                       folder=args.out, workers=args.workers)
    for path in tables:
        print(f"wrote {path}")
    characterise.plot(args.out)
    if args.samples:
        for path in mismatch.fit(args.device, folder=args.out, samples=args.samples, seed=args.seed,
                                 workers=args.workers):
            print(f"wrote {path}")


EXTRACTED = "build/signoff/miller/netlists/miller.spice"
PARAMS = {"gmid": "specs/miller-gmid.toml"}  # the choices a model reads when --params is not given


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _size(args):
    from . import models, spec, walk
    if args.block != "miller":
        raise models.ModelError(f"no sizing walk for the block {args.block!r} (blocks: miller)")
    specification = spec.load(args.spec)
    params_path = args.params or PARAMS.get(args.model)
    if params_path is None:
        raise models.ModelError(f"the {args.model!r} model needs --params")
    params = models.load_params(params_path)
    model = models.build(args.model, params)
    result = walk.size(specification, model, params.get("choices", {}))
    print(walk.report(result))
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    command = " ".join(["bugsizer", "size", args.block, "--spec", args.spec, "--model", args.model,
                        "--params", params_path])
    inputs = {"spec": str(args.spec), "spec_sha256": _digest(args.spec), "params": str(params_path),
              "params_sha256": _digest(params_path), **model.inputs()}
    (folder / "design.toml").write_text(design.from_walk(result, command, args.model, inputs))
    failed = sorted({f"{row.name} at {row.corner}" if row.corner else row.name
                     for row in result.hypotheses if row.failed})
    if failed:
        print(f"FAILED hypotheses: {', '.join(failed)}; the design point is written all the same")
    print(f"wrote {folder / 'design.toml'} after {result.passes} passes of the walk")


def _prelayout(args):
    from . import prelayout
    changed, verdicts = prelayout.check(args.netlist, args.out, workers=args.workers, limits=args.limits)
    print()
    print("| row | limit | worst | corner | CL | margin | status |")
    print("|---|---|---|---|---|---|---|")
    for verdict in verdicts:
        row = verdict.row
        print(f"| {row.name} | at least {row.limit:g} {row.unit} | {verdict.worst:.4g} {row.unit} "
              f"| {verdict.corner} | {verdict.load} | {verdict.worst - row.limit:+.3g} {row.unit} "
              f"| {'met' if verdict.met else 'MISSED'} |")
    missed = [verdict.row.name for verdict in verdicts if not verdict.met]
    if missed:
        print(f"pre_layout check FAILED: {', '.join(missed)} missed with pre_layout=1")
        return 1
    print(f"pre_layout check passed: {len(verdicts)} rows met at every locked corner "
          f"with pre_layout=1 on {changed} MOS instances")
    return 0


def _verify(args):
    from . import verify
    corners = args.corners
    report = verify.verify(args.folder, corners, samples=args.mc, seed=args.seed, workers=args.workers,
                           extracted=args.extracted)
    for corner in corners:
        print()
        print(verify.table(report, corner))
    if args.mc:
        print()
        print(verify.offset_table(report))
    print()
    print(f"wrote {verify.write(report, args.folder)}")
    for path in verify.plot(report, args.folder):
        print(f"wrote {path}")
    if report["failures"]:
        print(f"verify FAILED: {len(report['failures'])} runs failed", file=sys.stderr)
        for failure in report["failures"]:
            print(f"  {failure}", file=sys.stderr)
        return 1
    return 0


def _trim(args):
    from . import trim
    found, failures = trim.trim_samples(args.folder, args.mc, seed=args.seed, workers=args.workers,
                                        extracted=args.extracted)
    print()
    print(trim.table(found))
    limit = trim.residual_limit()
    if found:
        worst = max(found, key=lambda sample: abs(sample.trimmed.residual_mv))
        outside = [sample.seed for sample in found if not sample.trimmed.in_range]
        print(f"\nworst residual {worst.trimmed.residual_mv:+.4f} mV at sample {worst.seed}"
              + (f", limit {limit:g} mV" if limit is not None else "")
              + (f"; past the DAC's range: samples {', '.join(map(str, outside))}" if outside else ""))
    folder = Path(args.folder)
    print(f"wrote {trim.write_csv(found, folder / 'trim.csv')}")
    print(f"wrote {trim.plot(found, folder / 'trim_residuals.png', limit)}")
    if failures:
        print(f"trim FAILED: {len(failures)} samples failed", file=sys.stderr)
        for failure in failures:
            print(f"  {failure}", file=sys.stderr)
        return 1
    return 0


def _extracted_option(command):
    command.add_argument("--extracted", default=str(EXTRACTED),
                         help="extracted netlist used for the benches when newer than the design point "
                              "(default %(default)s; '' for none)")


def _errors():
    """Errors that carry a message for the user rather than a trace."""
    from . import (bench, characterise, hypotheses, kit, loop, mismatch, models, ngspice, prelayout, spec, tables,
                   trim, verify)
    return (design.DesignError, verify.VerifyError, trim.TrimError, kit.KitError, ngspice.NgspiceError, bench.BenchError, loop.LoopError,
            hypotheses.RuleError,
            characterise.CharacteriseError, tables.TableError, mismatch.MismatchError,
            spec.SpecError, models.ModelError, prelayout.CheckError, files.LimitsError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bugsizer", description="Miller op-amp sizing on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("design", help="check a typed design point and place it in a build folder")
    command.add_argument("point", help="design point file, such as tests/cases/miller-hand.toml")
    command.add_argument("folder", help="build folder, such as build/miller")
    command.set_defaults(run=_design)

    command = commands.add_parser("size", help="size a block from its specification with a device model")
    command.add_argument("block", help="the block, miller")
    command.add_argument("--spec", required=True, help="specification, such as specs/miller.toml")
    command.add_argument("--model", required=True, help="device model: square-law or gmid")
    command.add_argument("--params", help="process parameters and design choices "
                                          f"(default for gmid: {PARAMS['gmid']})")
    command.add_argument("--out", default="build/miller", help="build folder (default build/miller)")
    command.set_defaults(run=_size)

    command = commands.add_parser("netlist", help="write the schematic SPICE of the core and its central cells")
    command.add_argument("folder", help="build folder holding design.toml")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("layout", help="draw the core and its central cells in KLayout from the design point")
    command.add_argument("folder", help="build folder holding design.toml")
    command.set_defaults(run=_layout)

    command = commands.add_parser("characterise", help="gm/ID tables and mismatch coefficients from the kit's models")
    command.add_argument("--device", type=_list, required=True, help="sg13_hv_nmos,sg13_hv_pmos")
    command.add_argument("--L", type=_lengths, required=True, help="lengths in um, such as 0.45,1,2,4")
    command.add_argument("--corners", type=_list, required=True,
                         help="kit sections, such as mos_tt,mos_ss,mos_ff,mos_sf, each swept at every "
                              "temperature and supply of the locked corners that use it")
    command.add_argument("--temp", type=float,
                         help="temperature in C for a corner crossing, in place of that of every corner")
    command.add_argument("--out", default="build/tables", help="table folder (default build/tables)")
    command.add_argument("--workers", type=int, help="parallel ngspice runs (default: every core)")
    command.add_argument("--samples", type=int, default=200, help="Monte Carlo pairs per area, 0 to skip the fit")
    command.add_argument("--seed", type=int, default=11, help="mismatch seed")
    command.set_defaults(run=_characterise)

    command = commands.add_parser("prelayout", help="the loop bench on an extracted netlist with pre_layout=1")
    command.add_argument("netlist", help="extracted core, such as build/signoff/miller/netlists/miller.spice")
    command.add_argument("--out", default="build/prelayout", help="run folder (default build/prelayout)")
    command.add_argument("--limits", default=str(files.LIMITS),
                         help="limits whose gbw and phase_margin rows are held (default the locked ones)")
    command.add_argument("--workers", type=int, help="parallel ngspice runs (default: every core)")
    command.set_defaults(run=_prelayout)

    command = commands.add_parser("verify", help="simulate a design point beside the walk's predictions")
    command.add_argument("folder", help="build folder holding design.toml, such as build/miller")
    command.add_argument("--corners", type=_list, default=["tt", "ss", "ff"],
                         help="locked corners, such as tt,ss,ff (default)")
    command.add_argument("--mc", type=int, default=0, help="mismatch samples of the offset at tt (default 0)")
    command.add_argument("--seed", type=int, default=11, help="seed of the first mismatch sample (default 11)")
    command.add_argument("--workers", type=int, help="parallel ngspice runs (default: every core)")
    _extracted_option(command)
    command.set_defaults(run=_verify)

    command = commands.add_parser("trim", help="the trim search on mismatch samples of a design point")
    command.add_argument("folder", help="build folder holding design.toml, such as build/miller")
    command.add_argument("--mc", type=int, default=40, help="mismatch samples at tt (default 40)")
    command.add_argument("--seed", type=int, default=11, help="seed of the first sample (default 11)")
    command.add_argument("--workers", type=int, help="samples searched at once (default: every core)")
    _extracted_option(command)
    command.set_defaults(run=_trim)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except _errors() as error:
        print(f"bugsizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
