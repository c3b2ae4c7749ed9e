import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
import pytest

from bugsizer import bench, cli, corners, design, models, netlist, ngspice, spec, walk
from bugsizer.files import locked_corners

from conftest import ROOT, m5_alone

CORNERS = locked_corners()
SPEC = ROOT / "specs" / "miller.toml"
PARAMS = ROOT / "specs" / "miller-gmid.toml"
ROLES = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8")
CELL = {"M1": "xpair.", "M2": "xpair.", "M3": "xmirror.", "M4": "xmirror."}
WORKERS = 2  # ngspice runs at once, one thread each
LOADS = {"10p": "", "1p": "_1p"}  # bench CL: suffix of its figures in the design point

# GOALS OF THE PLAN
GBW_GOAL = 0.03
PM_GOAL_DEG = 2.0
SUPPLY_GOAL = 0.01


@dataclass
class Walked:
    folder: object
    point: design.Design
    hypotheses: list
    model: object
    walk: walk.Walk


def printed(log, names):
    """The named figures of a log; a name that was not printed is an error, never a zero."""
    values = ngspice.figures(log)
    missing = [name for name in names if name not in values]
    if missing:
        raise ngspice.NgspiceError(f"the deck printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


def instance(point, role, index=1):
    mos = point.mos(role)
    return f"@n.xdut.{CELL.get(role, '')}x{role.lower()}_{index}.n{mos.kind}"


def unit_sum(point, role):
    return " + ".join(f"{instance(point, role, index + 1)}[gm]" for index in range(point.mos(role).units))


# THE WALK, ONCE A SESSION
@pytest.fixture(scope="module")
def walked(tmp_path_factory):
    """The gm/ID walk through the command line, with the model and the walk it built kept for R5.

    The walk runs in its own folder so that its rppd and cmim runs stay out of the repository's
    build/passives, which other sessions use. The tables are linked in, because the params name
    them relative to the folder the walk runs in.
    """
    folder = tmp_path_factory.mktemp("gmid_walk")
    (folder / "build").mkdir()
    (folder / "build" / "tables").symlink_to(ROOT / "build" / "tables")
    kept = {}
    build, size = models.build, walk.size

    def keep_model(*args, **kwargs):
        kept["model"] = build(*args, **kwargs)
        return kept["model"]

    def keep_walk(*args, **kwargs):
        kept["walk"] = size(*args, **kwargs)
        return kept["walk"]

    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(folder)
        patch.setattr(models, "build", keep_model)
        patch.setattr(walk, "size", keep_walk)
        code = cli.main(["size", "miller", "--spec", str(SPEC), "--model", "gmid", "--params", str(PARAMS),
                         "--out", str(folder / "point")])
    assert code == 0
    netlist.write(folder / "point")
    data = tomllib.loads((folder / "point" / "design.toml").read_text())
    return Walked(folder / "point", design.load(folder / "point" / "design.toml"), data["hypothesis"],
                  kept["model"], kept["walk"])


# FOLLOWER OPERATING POINT
def follower_names():
    names = ["gm1_ms", "gm5_ms", "vgs3", "vgs5", "vout", "vsb_m1"]
    for role in ROLES:
        names += [f"vds_{role.lower()}", f"vdsat_{role.lower()}"]
    return names


def follower_deck(walked, corner, vdd, vin):
    point = walked.point
    lines = [f"let gm1_ms = 1000*({unit_sum(point, 'M1')})", f"let gm5_ms = 1000*({unit_sum(point, 'M5')})",
             "let vgs3 = v(xdut.n1)", "let vgs5 = v(xdut.n2)", "let vout = v(out)",
             f"let vsb_m1 = {instance(point, 'M1')}[vsb]"]
    for role in ROLES:
        lines += [f"let vds_{role.lower()} = {instance(point, role)}[vds]",
                  f"let vdsat_{role.lower()} = {instance(point, role)}[vdss]"]
    # one name a print line, so that ngspice prints the bare name and no plot prefix
    lines += [f"print {name}" for name in follower_names()]
    return (f"* gm/ID walk point in a follower at {corner}, VDD {vdd:g} V, input {vin:g} V\n"
            + ngspice.corner_header(corner)
            + f".include {walked.folder / 'miller.spice'}\n"
            f"vdd vdd 0 {vdd}\nibias ibias 0 {CORNERS[corner]['params']['ibias']}\nvp inp 0 {vin}\n"
            "xdut inp out out ibias vdd 0 0 0 0 vdd miller\ncl out 0 10p\n"
            ".control\nop\n" + "\n".join(lines) + "\n.endc\n.end\n")


@pytest.fixture(scope="module")
def follower(walked, tmp_path_factory):
    """Operating points of the follower by corner, supply and input, each run once."""
    runs = {}

    def operate(corner, vdd=None, vin=None):
        vdd = CORNERS[corner]["vdd"] if vdd is None else vdd
        vin = vdd / 2 if vin is None else vin
        key = (corner, vdd, vin)
        if key not in runs:
            folder = tmp_path_factory.mktemp(f"follower_{corner}")
            log = ngspice.run(follower_deck(walked, corner, vdd, vin), folder)
            runs[key] = printed(log, follower_names())
            assert runs[key]["vout"] == pytest.approx(vin, abs=0.01)
        return runs[key]
    return operate


# LOOP BENCHES
@pytest.fixture(scope="module")
def loop_bench(walked, tmp_path_factory):
    runs = {}

    def measure(corner, cload):
        if (corner, cload) not in runs:
            folder = tmp_path_factory.mktemp(f"loop_{corner}_{cload}")
            log = ngspice.run(bench.deck(ROOT / "benches" / "loop.sp", walked.folder / "miller.spice", corner,
                                         cload=cload), folder, name="loop")
            runs[corner, cload] = printed(log, ["gbw_mhz", "pm_deg"])
        return runs[corner, cload]
    return measure


# GM OF PAIR AND SECOND STAGE
@pytest.mark.parametrize("corner", list(CORNERS))
def test_gm_against_the_follower(walked, follower, corner):
    """gm1 and gm5 of the walk's loop model against the whole core in a follower, within 3%."""
    values = follower(corner)
    predicted = walked.point.predictions[corner]
    for name in ("gm1_ms", "gm5_ms"):
        print(f"{corner} {name}: predicted {predicted[name]:.4f}, simulated {values[name]:.4f}, "
              f"error {predicted[name] / values[name] - 1:+.2%}")
    assert predicted["gm1_ms"] == pytest.approx(values["gm1_ms"], rel=0.03)
    assert predicted["gm5_ms"] == pytest.approx(values["gm5_ms"], rel=0.03)


# GBW AND PHASE MARGIN AGAINST THE LOOP BENCH
LOOP_CASES = [(corner, cload) for corner in ("tt", "ss", "ff") for cload in LOADS]


@pytest.mark.parametrize("corner, cload", LOOP_CASES)
def test_loop_gbw_against_the_bench(walked, loop_bench, corner, cload):
    predicted = walked.point.predictions[corner][f"gbw{LOADS[cload]}_mhz"]
    simulated = loop_bench(corner, cload)["gbw_mhz"]
    error = predicted / simulated - 1
    print(f"{corner} CL {cload}: GBW predicted {predicted:.3f} MHz, simulated {simulated:.3f} MHz, "
          f"error {error:+.2%}")
    assert abs(error) <= GBW_GOAL


@pytest.mark.parametrize("corner, cload", LOOP_CASES)
def test_loop_phase_margin_against_the_bench(walked, loop_bench, corner, cload):
    predicted = walked.point.predictions[corner][f"pm{LOADS[cload]}_deg"]
    simulated = loop_bench(corner, cload)["pm_deg"]
    print(f"{corner} CL {cload}: PM predicted {predicted:.2f} deg, simulated {simulated:.2f} deg, "
          f"error {predicted - simulated:+.2f} deg")
    assert abs(predicted - simulated) <= PM_GOAL_DEG


def test_dc_gain_against_the_open_loop_bench(walked, tmp_path):
    predicted = walked.point.predictions["tt"]["dc_gain_db"]
    log = ngspice.run(bench.deck(ROOT / "benches" / "openloop.sp", walked.folder / "miller.spice", "tt",
                                 cload="10p"), tmp_path, name="openloop")
    simulated = printed(log, ["gain_db"])["gain_db"]
    print(f"tt: DC gain predicted {predicted:.2f} dB, simulated {simulated:.2f} dB, "
          f"error {predicted - simulated:+.2f} dB")
    assert predicted == pytest.approx(simulated, abs=1.0)


# OFFSET
def test_offset_sigma_against_monte_carlo(walked, tmp_path):
    """Review R7: the walk's offset sigma against 200 mismatch samples of the whole core at tt, within 10%."""
    corner = CORNERS["tt"]
    _, res, cap = ngspice.sections("tt")
    vdd = corner["vdd"]

    def sample(seed):
        deck = (f"* gm/ID walk point offset, mismatch sample {seed}\n"
                f".lib cornerMOShv.lib mos_tt_mismatch\n.lib cornerRES.lib {res}\n"
                f".lib cornerCAP.lib {cap}\n.temp {corner['temp']}\n.option seed={seed}\n"
                f".include {walked.folder / 'miller.spice'}\n"
                f"vdd vdd 0 {vdd}\nibias ibias 0 {corner['params']['ibias']}\nvp inp 0 {vdd / 2}\n"
                "xdut inp out out ibias vdd 0 0 0 0 vdd miller\n"
                ".control\nop\nlet vos_mv = 1000*(v(out) - v(inp))\nprint vos_mv\n.endc\n.end\n")
        return printed(ngspice.run(deck, tmp_path / f"sample{seed}"), ["vos_mv"])["vos_mv"]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        offsets = np.array(list(pool.map(sample, range(1001, 1201))))
    predicted = walked.point.predictions["tt"]["offset_sigma_mv"]
    simulated = offsets.std(ddof=1)
    print(f"tt: offset sigma predicted {predicted:.4f} mV, 200 samples {simulated:.4f} mV, "
          f"error {predicted / simulated - 1:+.2%}, mean {offsets.mean():+.4f} mV")
    assert len(set(offsets)) == len(offsets)
    assert predicted == pytest.approx(simulated, rel=0.10)


# DESIGN REVIEW
def test_gbw_at_ss_has_the_margin_of_review_r1(walked):
    predicted = walked.point.predictions["ss"]["gbw_mhz"]
    print(f"ss: GBW predicted {predicted:.3f} MHz against at least 11 MHz")
    assert predicted >= 11.0


@pytest.mark.parametrize("corner", list(CORNERS))
def test_vgs5_follows_vgs3(walked, follower, corner):
    """Review R3: M5 is short with VGS5 = VGS3, so in the follower the two gates sit within 20 mV."""
    values = follower(corner)
    print(f"{corner}: VGS3 {values['vgs3']:.4f} V, VGS5 {values['vgs5']:.4f} V, "
          f"difference {1000 * (values['vgs5'] - values['vgs3']):+.1f} mV")
    assert walked.point.mos("M5").l_um < walked.point.mos("M3").l_um
    assert values["vgs5"] == pytest.approx(values["vgs3"], abs=0.020)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_gm5_against_a_single_device_run(walked, tmp_path, corner):
    """Review R9: the walk's gm5 against M5 alone at I5 and VDS = VDD/2, within 3%."""
    point = walked.point
    vdd = CORNERS[corner]["vdd"]
    deck = m5_alone(point, corner, "gm/ID walk")
    values = printed(ngspice.run(deck, tmp_path), ["gm5_ms", "vds"])
    predicted = point.predictions[corner]["gm5_ms"]
    print(f"{corner}: gm5 predicted {predicted:.4f} mS, M5 alone {values['gm5_ms']:.4f} mS, "
          f"error {predicted / values['gm5_ms'] - 1:+.2%}")
    assert values["vds"] == pytest.approx(vdd / 2, abs=0.02)
    assert predicted == pytest.approx(values["gm5_ms"], rel=0.03)


# The walk takes N1 at VGS3, N2 at VGS5 and the tail at the input plus VSG1 from its own lookups, and
# VDSAT is interpolated between the tables' VDS and VSB grid lines. With 30 mV of error a device that
# meets the walk's 100 mV headroom still keeps 70 mV out of triode in simulation.
HEADROOM_TOLERANCE_V = 0.030
VSB_TOLERANCE_V = 0.030


@pytest.mark.parametrize("end", [0, 1], ids=["low", "high"])
def test_saturation_at_ss_against_the_follower(walked, follower, end):
    """Review R5: VDS - VDSAT of every device and the pair's VSB at the lowest supply, ss, both input ends."""
    vdd = spec.load(SPEC).vdd_min
    vin = walked.model.input_range[end]
    _, sizes = corners.drawn_sizes(walked.walk)
    found = walked.model.bias(sizes, "ss", vdd=vdd, vcm=vin)

    # the figures are those of the design point's hypothesis row
    least = min(found, key=lambda role: found[role].headroom)
    rows = [row for row in walked.hypotheses if row["name"] == "saturation" and row["corner"] == "ss"
            and f"input {vin:g} V" in row["assumed"]]
    assert len(rows) == 1
    assert rows[0]["assumed"].endswith(f"least {least} (V)")
    assert found[least].headroom == pytest.approx(rows[0]["found"], rel=1e-5)

    values = follower("ss", vdd, vin)
    errors = {}
    for role in ROLES:
        simulated = values[f"vds_{role.lower()}"] - values[f"vdsat_{role.lower()}"]
        errors[role] = found[role].headroom - simulated
        print(f"ss, {vdd:g} V, input {vin:g} V, {role}: VDS - VDSAT walk {1000 * found[role].headroom:.1f} mV, "
              f"simulated {1000 * simulated:.1f} mV, error {1000 * errors[role]:+.1f} mV")
    vsb_error = found["M1"].vsb - values["vsb_m1"]
    print(f"ss, {vdd:g} V, input {vin:g} V: pair VSB walk {found['M1'].vsb:.4f} V, "
          f"simulated {values['vsb_m1']:.4f} V, error {1000 * vsb_error:+.1f} mV")
    assert {role: error for role, error in errors.items() if abs(error) > HEADROOM_TOLERANCE_V} == {}
    assert abs(vsb_error) <= VSB_TOLERANCE_V


# FIGURE READER
def test_printed_refuses_a_figure_the_deck_did_not_print():
    with pytest.raises(ngspice.NgspiceError, match="printed no vdsat_m7"):
        printed("vds_m7 = 6.155695e-01\n", ["vds_m7", "vdsat_m7"])


def test_printed_refuses_a_garbled_figure():
    with pytest.raises(ValueError, match="garbled number"):
        printed("vds_m7 = 6.15.5e-01\n", ["vds_m7"])


def test_printed_refuses_a_figure_that_is_not_a_number():
    with pytest.raises(ngspice.NgspiceError, match="printed no gain_db"):
        printed("gain_db = nan\n", ["gain_db"])


def test_printed_reads_every_named_figure():
    assert printed("gm1_ms = 1.0e+00\nvgs3 = -2.5e-01\n", ["gm1_ms", "vgs3"]) == {"gm1_ms": 1.0, "vgs3": -0.25}


# DRAWN
def test_design_point_is_drawn(walked):
    """The walk's units and fingers are ones the layout generator accepts, with the pair inside 24 fingers."""
    from bugsizer import layout
    paths = layout.write(walked.folder)
    assert {path.name for path in paths} >= {"miller.gds", "miller_pair.gds", "miller_mirror.gds"}
    assert walked.point.mos("M1").fingers <= 24
    assert all(row["status"] == "holds" for row in walked.hypotheses)


def test_design_point_records_its_loads(walked):
    assert walked.point.loads == (1e-12, 10e-12)
    assert {cload for cload in LOADS} == {f"{load * 1e12:g}p" for load in walked.point.loads}


# SUPPLY CURRENT OF THE DRAWN MIRRORS
@pytest.mark.parametrize("corner", ["tt", "sf_hot"])
def test_supply_current_against_the_supply_bench(walked, tmp_path, corner):
    """IB and M6, M7 mirrored by their drawn units at their own VDS, and the DAC, within 1% of the bench.

    The walk keeps 2% of the supply limit for this error.
    """
    predicted = walked.point.predictions[corner]["idd_ua"]
    log = ngspice.run(bench.deck(ROOT / "benches" / "supply.sp", walked.folder / "miller.spice", corner),
                      tmp_path, name="supply")
    simulated = printed(log, ["idd_ua"])["idd_ua"]
    print(f"{corner}: supply predicted {predicted:.2f} uA, simulated {simulated:.2f} uA, "
          f"error {predicted / simulated - 1:+.2%}")
    assert predicted == pytest.approx(simulated, rel=SUPPLY_GOAL)


# SLEW RATE AND NOISE AGAINST THEIR BENCHES
def test_noise_against_the_noise_bench(walked, tmp_path):
    """The tables' drain noise of M1 to M4 referred to the input, within 10% of the noise bench at tt."""
    predicted = walked.point.predictions["tt"]["vn_1mhz_nv"]
    log = ngspice.run(bench.deck(ROOT / "benches" / "noise.sp", walked.folder / "miller.spice", "tt"), tmp_path,
                      name="noise")
    simulated = printed(log, ["vn_1mhz_nv"])["vn_1mhz_nv"]
    print(f"tt: noise at 1 MHz predicted {predicted:.3f}, simulated {simulated:.3f} nV/rtHz, "
          f"error {simulated / predicted - 1:+.1%}")
    assert simulated == pytest.approx(predicted, rel=0.10)


def test_slew_rate_against_the_slew_bench(walked, tmp_path):
    """I0/CC at the corner's CC against the smaller edge of the slew bench at tt, CL 10 pF. The bench reads about
    15% low on the rising edge (doc/verify.md); a bound of 25% still catches a factor of 2."""
    predicted = walked.point.predictions["tt"]["sr_vus"]
    log = ngspice.run(bench.deck(ROOT / "benches" / "slew.sp", walked.folder / "miller.spice", "tt", cload="10p"),
                      tmp_path, name="slew")
    values = printed(log, ["sr_vus", "sr_fall_vus"])
    print(f"tt: slew rate predicted {predicted:.3f}, simulated {values['sr_vus']:.3f} V/us "
          f"(falling edge {values['sr_fall_vus']:.3f}), error {values['sr_vus'] / predicted - 1:+.1%}")
    assert values["sr_vus"] == pytest.approx(predicted, rel=0.25)
    assert values["sr_fall_vus"] == pytest.approx(predicted, rel=0.10)


# TRIM DAC
def test_trim_transfer_against_an_operating_point_sweep(walked, tmp_path):
    """The 16 codes at tt without mismatch, TRIM pins held by sources: monotonic, the mean step within 5% of the
    walk's LSB, and the reset code half an LSB above the midpoint of codes 7 and 8."""
    vdd = CORNERS["tt"]["vdd"]
    lines = ["* gm/ID walk point, trim transfer at tt", ngspice.corner_header("tt"),
             f".include {walked.folder / 'miller.spice'}", f"vdd vdd 0 {vdd}",
             f"ibias ibias 0 {CORNERS['tt']['params']['ibias']}", f"vin inp 0 {vdd / 2}",
             "xdut inp out out ibias vdd 0 trim0 trim1 trim2 trim3 miller"]
    lines += [f"vtrim{bit} trim{bit} 0 0" for bit in range(4)]
    lines.append(".control")
    for code in range(16):
        lines += [f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        lines += ["op", f"let vos{code} = 1000*(v(out) - v(inp))", f"print vos{code}"]
    lines += [".endc", ".end"]
    offsets = np.array(list(printed(ngspice.run("\n".join(lines) + "\n", tmp_path),
                                    [f"vos{code}" for code in range(16)]).values()))
    steps = np.diff(offsets)
    lsb = walked.point.trim["lsb_mv"]
    print(f"tt: trim offsets {np.round(offsets, 3)} mV, steps {np.round(steps, 4)}, walk's LSB {lsb:.4f} mV, "
          f"mean step {steps.mean():.4f} mV ({steps.mean() / lsb - 1:+.2%})")
    assert np.all(steps > 0)
    assert steps.mean() == pytest.approx(lsb, rel=0.05)
    assert offsets[8] - (offsets[7] + offsets[8]) / 2 == pytest.approx(lsb / 2, rel=0.05)
    assert walked.point.trim["reset_code"] == 8
