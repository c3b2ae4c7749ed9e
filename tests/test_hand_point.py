import importlib.util
import shutil

import pytest

from bugsizer import bench, design, hypotheses, netlist, ngspice
from bugsizer.files import locked_corners

from conftest import HAND_POINT, ROOT, m5_alone

CORNERS = locked_corners()
SPEC = importlib.util.spec_from_file_location("sweep", ROOT / "specs" / "hand" / "sweep.py")
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)


def unit_sum(name, point, path=""):
    mos = point.mos(name)
    return " + ".join(f"@n.xdut.{path}x{name.lower()}_{index + 1}.n{mos.kind}[gm]"
                      for index in range(mos.units))


def follower(tmp_path, corner, extra, control):
    """The hand point's core in a unity-gain follower at a corner; returns the printed figures."""
    shutil.copyfile(HAND_POINT, tmp_path / "design.toml")
    netlist.write(tmp_path)
    point = design.load(tmp_path / "design.toml")
    vdd = CORNERS[corner]["vdd"]
    deck = (f"* hand point in a follower at {corner}\n"
            + ngspice.corner_header(corner)
            + f".include {tmp_path / 'miller.spice'}\n"
            f"vdd vdd 0 {vdd}\nibias ibias 0 10u\nvp inp 0 {vdd / 2}\n"
            "xdut inp out out ibias vdd 0 0 0 0 vdd miller\ncl out 0 10p\n" + extra
            + ".control\nop\n" + control(point) + ".endc\n.end\n")
    return point, ngspice.figures(ngspice.run(deck, tmp_path / "run"))


@pytest.mark.parametrize("corner", list(CORNERS))
def test_gm_of_the_hand_point_in_the_whole_core(tmp_path, corner):
    """Second simulation: gm1 and gm5 of the typed point against the whole core."""
    point, values = follower(tmp_path, corner, "", lambda point: (
        f"let gm1_ms = 1000*({unit_sum('M1', point, 'xpair.')})\n"
        f"let gm5_ms = 1000*({unit_sum('M5', point)})\n"
        "print gm1_ms\nprint gm5_ms\n"))
    predicted = point.predictions[corner]
    assert values["gm1_ms"] == pytest.approx(predicted["gm1_ms"], rel=0.05)
    assert values["gm5_ms"] == pytest.approx(predicted["gm5_ms"], rel=0.05)


def test_gbw_at_ss_has_the_margin_of_review_r1(tmp_path):
    """gm1 simulated at ss, CC at its wcs value, crossover factor 0.93: at least 11 MHz."""
    _, values = follower(tmp_path, "ss", "xcc top 0 cap_cmim w=57.7u l=57.7u\nvtop top 0 dc 0 ac 1\n",
                         lambda point: (
        f"let gm1 = {unit_sum('M1', point, 'xpair.')}\n"
        "ac lin 1 1meg 1meg\n"
        "let cc_pf = 2e12*abs(imag(i(vtop)))/(2*pi*1e6)\n"
        "let gbw_mhz = 0.93*op1.gm1/(2*pi*cc_pf*1e-12)/1e6\n"
        "print cc_pf\nprint gbw_mhz\n"))
    assert values["cc_pf"] == pytest.approx(11.0, rel=0.01)
    assert values["gbw_mhz"] >= 11.0


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_gm5_against_a_single_device_run(tmp_path, corner):
    """Review R9: the hand point's gm5 against M5 alone at I5 and VDS = VDD/2, within 3%."""
    point = design.load(HAND_POINT)
    vdd = CORNERS[corner]["vdd"]
    deck = m5_alone(point, corner, "hand point")
    values = ngspice.figures(ngspice.run(deck, tmp_path))
    assert values["vds"] == pytest.approx(vdd / 2, abs=0.02)
    assert point.predictions[corner]["gm5_ms"] == pytest.approx(values["gm5_ms"], rel=0.03)


HOT_BCS = [name for name, table in CORNERS.items()
           if table.get("res") == "bcs" and table["temp"] == max(table["temp"] for table in CORNERS.values())]


@pytest.mark.parametrize("corner", HOT_BCS)
def test_rc_rule_against_the_whole_core(tmp_path, corner):
    """Review R8, R9: the drawn rppd at bcs and 125 C against 1/gm5 of the whole core there.

    mos_ss at 125 C and 3.0 V is the MOS of both ss and ss_bcs, so ss_bcs stands for the largest 1/gm5.
    """
    rc = design.load(HAND_POINT).passives["RC"]
    resistor = f"xr a 0 0 rppd w={rc.w_um}u l={rc.l_um}u b=0\nir 0 a 1m\n"
    _, values = follower(tmp_path, corner, resistor, lambda point: (
        f"let gm5 = {unit_sum('M5', point)}\n"
        "let rc_ohm = v(a)/1m\nlet inverse_gm5_ohm = 1/gm5\n"
        "print rc_ohm\nprint inverse_gm5_ohm\n"))
    rule = hypotheses.zero_rule(values["rc_ohm"], {corner: values["inverse_gm5_ohm"]})
    assert not rule.failed
    assert rule.margin > 0.1


def test_hand_sweep_refuses_an_rc_that_breaks_the_rule(tmp_path, monkeypatch, hand_data, write_point):
    """The hand sweep stops with the rule's shortfall for the first point's RC (3.8 um, 264 ohm)."""
    hand_data["device"]["RC"]["l_um"] = 3.8
    monkeypatch.setattr(sweep, "POINT", write_point(hand_data))
    monkeypatch.setattr(sweep, "WORK", tmp_path / "hand")
    with pytest.raises(SystemExit, match="breaks the rule by 36"):
        sweep.main()


def _reach(kind):
    vgs, current, _ = sweep.sweep(kind, 1.0, "tt", 1.0, 0.0)
    return vgs, current / sweep.WIDTH_UM * 1e6


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("end, outside, inside", [("least", 0.99, 1.01), ("greatest", 1.01, 0.99)])
def test_hand_sweep_refuses_a_density_past_its_range(kind, end, outside, inside):
    _, density = _reach(kind)
    edge = getattr(density, "min" if end == "least" else "max")()
    sweep.at_density(kind, 1.0, "tt", edge * inside)
    with pytest.raises(sweep.SweepError, match="outside the swept range"):
        sweep.at_density(kind, 1.0, "tt", edge * outside)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("end, outside, inside", [("least", -0.001, 0.001), ("greatest", 0.001, -0.001)])
def test_hand_sweep_refuses_a_vgs_past_its_range(kind, end, outside, inside):
    vgs, _ = _reach(kind)
    edge = vgs[0] if end == "least" else vgs[-1]
    sweep.at_vgs(kind, 1.0, "tt", edge + inside)
    with pytest.raises(sweep.SweepError, match="outside the swept range"):
        sweep.at_vgs(kind, 1.0, "tt", edge + outside)


def test_hand_sweep_refuses_a_current_density_no_vgs_reaches():
    """5000 uA/um lies above the 2 V sweep; np.interp alone answered with its last VGS, 2.0 V."""
    with pytest.raises(sweep.SweepError, match="5000 uA/um lies outside"):
        sweep.at_density("nmos", 1.0, "tt", 5000)


def test_hand_sweep_refuses_a_unit_current_past_its_range():
    mos = {"w_um": 10.0, "l_um": 1.0, "fingers": 1, "units": 1}
    with pytest.raises(sweep.SweepError, match="outside the swept range"):
        sweep.draw_shifts("nmos", mos, "tt", 1e5, 1.0, 0.0, 0.003, 0.003)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_vgs5_follows_vgs3(tmp_path, corner):
    """Review R3: M5 short with VGS5 = VGS3; in the follower the two gates sit within 20 mV."""
    point, values = follower(tmp_path, corner, "", lambda point: (
        "let vgs3 = v(xdut.n1)\nlet vgs5 = v(xdut.n2)\nprint vgs3\nprint vgs5\n"))
    assert point.mos("M5").l_um < point.mos("M3").l_um
    assert values["vgs5"] == pytest.approx(values["vgs3"], abs=0.020)


def test_offset_sigma_against_monte_carlo(tmp_path):
    """Review R7: the hand budget against 200 mismatch samples of the whole core at tt, within 10%."""
    from concurrent.futures import ThreadPoolExecutor

    import numpy as np

    shutil.copyfile(HAND_POINT, tmp_path / "design.toml")
    netlist.write(tmp_path)
    point = design.load(tmp_path / "design.toml")
    vdd = CORNERS["tt"]["vdd"]

    def sample(seed):
        deck = (f"* hand point offset, mismatch sample {seed}\n"
                ".lib cornerMOShv.lib mos_tt_mismatch\n.lib cornerRES.lib res_typ\n"
                f".lib cornerCAP.lib cap_typ\n.temp {CORNERS['tt']['temp']}\n.option seed={seed}\n"
                f".include {tmp_path / 'miller.spice'}\n"
                f"vdd vdd 0 {vdd}\nibias ibias 0 10u\nvp inp 0 {vdd / 2}\n"
                "xdut inp out out ibias vdd 0 0 0 0 vdd miller\n"
                ".control\nop\nlet vos_mv = 1000*(v(out) - v(inp))\nprint vos_mv\n.endc\n.end\n")
        return ngspice.figures(ngspice.run(deck, tmp_path / f"sample{seed}"))["vos_mv"]

    with ThreadPoolExecutor() as pool:
        offsets = np.array(list(pool.map(sample, range(1001, 1201))))
    assert len(set(offsets)) == len(offsets)
    assert offsets.std(ddof=1) == pytest.approx(point.predictions["tt"]["offset_sigma_mv"], rel=0.10)


@pytest.mark.parametrize("corner", HOT_BCS)
def test_gm5_third_misses_the_phase_margin_when_hot(tmp_path, corner):
    """Review R9: with gm5 a third and RC three times, the loop bench at schematic level misses
    60 deg when hot with bcs passives, so the rule's larger RC does not hide the gm5_factor fault."""
    shutil.copyfile(ROOT / "tests" / "cases" / "hand_gm5_third.toml", tmp_path / "design.toml")
    netlist.write(tmp_path)
    values = bench.run(ROOT / "benches" / "loop.sp", tmp_path / "miller.spice", corner, tmp_path / "run",
                       cload="10p")
    assert values["pm_deg"] < 55
