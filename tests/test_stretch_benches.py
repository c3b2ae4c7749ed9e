import re

import numpy as np
import pytest
from scipy.optimize import brentq

from bugsizer import bench, design, ngspice, passives
from bugsizer.files import locked_corners

from conftest import HAND_POINT, ROOT

BENCHES = ROOT / "benches"
LINEAR = ROOT / "tests" / "cases" / "linear_amp.spice"
BOLTZMANN = 1.380649e-23
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
TT = locked_corners()["tt"]

# The kit's PSP model gives the HV devices a thermal factor sid / (4kT gm) of 0.82 (M1) and 0.80 (M3) at
# the hand point's operating point at tt (read once with @n.xdut.xpair.xm1_1.nsg13_hv_pmos[sid]).
GAMMA = 0.8

# Output current clipped at irise and ifall, so that each edge slews at its own current into CINT and CL
SLEW_MODEL = """* Amplifier with the core's ports and a clipped output current, for testing the slew bench
.subckt miller inp inn out ibias vdd vss trim0 trim1 trim2 trim3
.param irise=100u ifall=50u cint=10p
bout 0 out i = max(min(10m * (v(inp) - v(inn)), {irise}), -{ifall})
cint out 0 {cint}
rout out 0 1g
rbias ibias vdd 100k
.ends miller
"""


# LINEAR AMPLIFIER
def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"garbled value {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def parameter_line(text):
    return next(line for line in text.splitlines() if line.startswith(".param "))


def linear_params():
    words = parameter_line(LINEAR.read_text()).split()[1:]
    return {name: number(value) for name, value in (word.split("=") for word in words)}


def linear(tmp_path, **changes):
    """tests/cases/linear_amp.spice with some parameters changed: its path and all its parameters."""
    params = linear_params()
    assert set(changes) <= set(params)
    params.update(changes)
    text = LINEAR.read_text()
    path = tmp_path / "linear.spice"
    path.write_text(text.replace(parameter_line(text),
                                 ".param " + " ".join(f"{name}={value:.12g}" for name, value in params.items())))
    return path, params


def swapped_linear(tmp_path):
    path, _ = linear(tmp_path)
    text = path.read_text()
    assert "g1p 0 n1 gate 0 " in text and "g1n n1 0 inn 0 " in text
    path.write_text(text.replace("g1p 0 n1 gate 0 ", "g1p 0 n1 inn 0 ").replace("g1n n1 0 inn 0 ", "g1n n1 0 gate 0 "))
    return path


def transimpedance(params, frequency, cload=10e-12):
    """OUT per current into N1 (ohm), complex."""
    s = 2j * np.pi * frequency
    first = params["r1"] / (1 + s * params["r1"] * params["c1"])
    second = params["r2"] / (1 + s * params["r2"] * (params["c2"] + cload))
    return first * params["gm2"] * second


def pair(params):
    """Transconductances from INP and from INN."""
    return params["gm1"] * (1 + params["delta"] / 2), params["gm1"] * (1 - params["delta"] / 2)


def follower_db(params, frequency):
    gain = transimpedance(params, frequency)
    from_inp, from_inn = pair(params)
    return 20 * np.log10(abs(gain * from_inp / (1 + gain * from_inn)))


def printed(folder, deck):
    return ngspice.figures((folder / f"{deck}.log").read_text())


# PSRR AND CMRR
@pytest.mark.parametrize("gsup", [1e-6, 2e-6])
def test_psrr_against_hand_gm1_over_gsup(tmp_path, gsup):
    """Adm / Avdd = gm1 / gsup, 60 dB, and 6.02 dB less with gsup doubled. The follower's 1 + A and the
    pair's mismatch move the exact figure by under 0.01 dB at 10 kHz."""
    path, params = linear(tmp_path, gsup=gsup)
    values = bench.run(BENCHES / "psrr.sp", path, "tt", tmp_path / "run")
    gain = transimpedance(params, 1e4)
    exact = -20 * np.log10(abs(gain * gsup / (1 + gain * pair(params)[1])))
    assert values["vdd_10khz_db"] == pytest.approx(20 * np.log10(params["gm1"] / gsup), abs=0.05)
    assert values["vdd_10khz_db"] == pytest.approx(exact, abs=0.01)


@pytest.mark.parametrize("delta", [1e-3, 2e-3])
def test_cmrr_against_hand_one_over_mismatch(tmp_path, delta):
    """Adm / Acm = 1 / delta, 60 dB, and 6.02 dB less with the mismatch doubled; exactly, OUT / VCM is
    gm1 delta G / (1 + gm1n G) with G the transimpedance from N1 to OUT."""
    path, params = linear(tmp_path, delta=delta)
    values = bench.run(BENCHES / "cmrr.sp", path, "tt", tmp_path / "run")
    gain = transimpedance(params, 1e4)
    exact = -20 * np.log10(abs(gain * params["gm1"] * delta / (1 + gain * pair(params)[1])))
    assert values["cm_10khz_db"] == pytest.approx(-20 * np.log10(delta), abs=0.05)
    assert values["cm_10khz_db"] == pytest.approx(exact, abs=0.01)


@pytest.mark.parametrize("deck, figure", [("psrr", "vdd_10khz_db"), ("cmrr", "cm_10khz_db")])
@pytest.mark.parametrize("follower, prints", [(-0.09, True), (-0.11, False)])
def test_rejection_needs_a_follower_within_0p1_db(tmp_path, deck, figure, follower, prints):
    """A weak amplifier passes little ripple or common mode and would read as a high rejection. gm2 is set so
    that the follower reads 0.09 or 0.11 dB under unity at 10 kHz, each side of the bench's bound."""
    gm2 = brentq(lambda value: follower_db(dict(linear_params(), gm2=value), 1e4) - follower, 1e-4, 1)
    path, params = linear(tmp_path, gm2=gm2)
    if prints:
        values = bench.run(BENCHES / f"{deck}.sp", path, "tt", tmp_path / "run")
        assert values["follower_at_10khz"] == pytest.approx(follower, abs=0.002)
        assert figure in values
    else:
        with pytest.raises(ngspice.NgspiceError, match="does not follow"):
            bench.run(BENCHES / f"{deck}.sp", path, "tt", tmp_path / "run")
        assert figure not in printed(tmp_path / "run", deck)


# NOISE
def test_noise_against_the_input_resistor(tmp_path):
    """RIN (10 kOhm) is the only noise at the input: sqrt(4kT RIN) at tt's 27 C is 12.87 nV/rtHz. R1 and R2
    add 0.1% each in power."""
    path, params = linear(tmp_path)
    values = bench.run(BENCHES / "noise.sp", path, "tt", tmp_path / "run")
    kelvin = TT["temp"] + 273.15
    assert values["vn_1mhz_nv"] == pytest.approx(1e9 * np.sqrt(4 * BOLTZMANN * kelvin * params["rin"]), rel=0.01)


def test_noise_of_a_weak_amplifier_is_high(tmp_path):
    """Output noise over a gain near zero: a figure far over the row's 10 nV/rtHz, never a zero."""
    path, _ = linear(tmp_path, gm2=1e-9)
    assert bench.run(BENCHES / "noise.sp", path, "tt", tmp_path / "run")["vn_1mhz_nv"] > 1e3


def pair_and_mirror_gm(netlist, folder):
    """gm1 and gm3 (S) of the hand core in the follower at tt with VDD/2 in, summed over their units."""
    point = design.load(HAND_POINT)
    sums = {}
    for role, cell in (("M1", "xpair."), ("M3", "xmirror.")):
        mos = point.mos(role)
        sums[role] = " + ".join(f"@n.xdut.{cell}x{role.lower()}_{index + 1}.n{mos.kind}[gm]"
                                for index in range(mos.units))
    deck = ("* hand core in the follower at tt\n" + ngspice.corner_header("tt") + f".include {netlist}\n"
            f"vdd vdd 0 {TT['vdd']}\nibias ibias 0 {TT['params']['ibias']}\nvin inp 0 {TT['vdd'] / 2}\n"
            "xdut inp out out ibias vdd 0 0 0 0 vdd miller\ncl out 0 10p\n"
            f".control\nop\nlet gm1 = {sums['M1']}\nlet gm3 = {sums['M3']}\nprint gm1\nprint gm3\n.endc\n.end\n")
    values = ngspice.figures(ngspice.run(deck, folder, name="op"))
    return values["gm1"], values["gm3"]


def test_noise_of_the_hand_core_against_the_thermal_formula(tmp_path, hand_core):
    """2 (4kT gamma / gm1) (1 + gm3 / gm1) with gm1 = 1.07 mS and gm3 = 0.70 mS gives 6.42 nV/rtHz, and the bench
    reads 6.69. Left out are flicker (the model's corner is at 176 kHz for M1 and 100 kHz for M3), the gate and
    well resistances, and the second stage with the bias line (4% of the power at 1 MHz in ngspice's summary of
    the contributions). A bound of 15% on the density catches a factor of 2 in power."""
    gm1, gm3 = pair_and_mirror_gm(hand_core, tmp_path / "op")
    kelvin = TT["temp"] + 273.15
    thermal = 2 * 4 * BOLTZMANN * kelvin * GAMMA / gm1 * (1 + gm3 / gm1)
    values = bench.run(BENCHES / "noise.sp", hand_core, "tt", tmp_path / "run")
    assert values["vn_1mhz_nv"] == pytest.approx(1e9 * np.sqrt(thermal), rel=0.15)


# SLEW
@pytest.fixture(scope="module")
def hand_slew(tmp_path_factory):
    """I0, I5 (A) of the hand point and its CC (F), two cmim units read from the kit at tt."""
    point = design.load(HAND_POINT)
    cc = point.passives["CC"]
    unit = passives.cmim_farad(cc.w_um, cc.l_um, ngspice.sections("tt")[2], float(TT["temp"]),
                               tmp_path_factory.mktemp("cmim"))
    return point.currents["i0_ua"] * 1e-6, point.currents["i5_ua"] * 1e-6, unit * cc.units


def test_slew_rate_of_the_hand_core_against_the_hand_limit(tmp_path, hand_core, hand_slew):
    """min(I0 / CC, I5 / (CC + CL)) at CL 10 pF: I5 (300 uA) covers I0 (1 + CL / CC) (260 uA), so both edges are
    held to I0 / CC, 13.0 V/us with CC at 10.0 pF. The bench reads 11.3 on the rising edge, where the tail rises
    with OUT toward VDD: M7 loses about 10 uA to its shorter drain-source voltage and to a 10 mV rise of the bias
    line (OUT's edge through M6's gate-drain overlap), and the tail node takes a few uA more. A bound of 20%
    catches a factor of 2."""
    i0, i5, cc = hand_slew
    cload = 10e-12
    values = bench.run(BENCHES / "slew.sp", hand_core, "tt", tmp_path, cload="10p")
    assert values["sr_vus"] == pytest.approx(min(i0 / cc, i5 / (cc + cload)) / 1e6, rel=0.2)


def test_slew_edges_of_the_hand_core(tmp_path, hand_core, hand_slew):
    """Which edge is which, at CL 20 pF where they differ. OUT falls as fast as M2 steers I0 into N2 and CC, because M5
    can sink far more than I0: I0 / CC, 13.0 V/us. OUT rises only as fast as M6 charges CL with M5 off, and the
    mirror keeps pulling I0 through CC out of I5 while N2 falls: min(I0 / CC, (I5 - I0) / CL), 8.5 V/us. The
    usual I5 / (CC + CL) holds only while N2 stands still, and would give 10.0 V/us against the bench's 8.2.
    Edges swapped in the bench would put each 35% off its hand value."""
    i0, i5, cc = hand_slew
    cload = 20e-12
    values = bench.run(BENCHES / "slew.sp", hand_core, "tt", tmp_path, cload="20p")
    assert values["sr_fall_vus"] == pytest.approx(i0 / cc / 1e6, rel=0.1)
    assert values["sr_rise_vus"] == pytest.approx(min(i0 / cc, (i5 - i0) / cload) / 1e6, rel=0.1)
    assert values["sr_vus"] == values["sr_rise_vus"]


@pytest.mark.parametrize("irise, ifall", [(100e-6, 50e-6), (50e-6, 100e-6)])
def test_slew_bench_against_clipped_currents(tmp_path, irise, ifall):
    """Each edge slews at its current over CINT + CL (20 pF), and sr_vus is the smaller, in either order."""
    path = tmp_path / "slew_model.spice"
    path.write_text(SLEW_MODEL.replace("irise=100u ifall=50u", f"irise={irise:g} ifall={ifall:g}"))
    values = bench.run(BENCHES / "slew.sp", path, "tt", tmp_path / "run", cload="10p")
    assert values["sr_rise_vus"] == pytest.approx(irise / 20e-12 / 1e6, rel=0.01)
    assert values["sr_fall_vus"] == pytest.approx(ifall / 20e-12 / 1e6, rel=0.01)
    assert values["sr_vus"] == pytest.approx(min(irise, ifall) / 20e-12 / 1e6, rel=0.01)


@pytest.mark.parametrize("short, prints", [(0.006, True), (0.010, False)])
def test_slew_bench_needs_a_settled_step(tmp_path, short, prints):
    """A rising edge too slow to finish in the 1.98 us before the high level is read leaves OUT 6 or 10 mV short
    of the 0.8 V step, each side of the bench's 1% bound."""
    irise = (0.8 - short) / 1.98e-6 * 20e-12
    path = tmp_path / "slew_model.spice"
    path.write_text(SLEW_MODEL.replace("irise=100u", f"irise={irise:.6g}"))
    if prints:
        values = bench.run(BENCHES / "slew.sp", path, "tt", tmp_path / "run", cload="10p")
        assert values["out_high"] - values["out_low"] == pytest.approx(0.8 - short, abs=0.001)
        assert values["sr_rise_vus"] == pytest.approx(irise / 20e-12 / 1e6, rel=0.01)
    else:
        with pytest.raises(ngspice.NgspiceError, match="did not settle"):
            bench.run(BENCHES / "slew.sp", path, "tt", tmp_path / "run", cload="10p")
        assert not {"sr_rise_vus", "sr_fall_vus", "sr_vus"} & set(printed(tmp_path / "run", "slew"))


def test_slew_bench_without_a_falling_edge(tmp_path):
    path = tmp_path / "slew_model.spice"
    path.write_text(SLEW_MODEL.replace("ifall=50u", "ifall=0"))
    with pytest.raises(ngspice.NgspiceError, match="fall_start"):
        bench.run(BENCHES / "slew.sp", path, "tt", tmp_path / "run", cload="10p")
    assert "sr_vus" not in printed(tmp_path / "run", "slew")


# INVERTING INPUT
def test_invgain_and_openloop_against_hand_gains(tmp_path):
    """With the pair's transconductances 20% apart, invgain must read gm1n's path and openloop gm1p's, 1.74 dB
    higher. The RF and CF loop changes neither by more than 1e-5 dB at 1 Hz."""
    path, params = linear(tmp_path, delta=0.2)
    from_inp, from_inn = pair(params)
    inverting = bench.run(BENCHES / "invgain.sp", path, "tt", tmp_path / "inv", cload="10p")
    direct = bench.run(BENCHES / "openloop.sp", path, "tt", tmp_path / "open", cload="10p")
    for values, transconductance in ((inverting, from_inn), (direct, from_inp)):
        for figure, frequency in (("gain_db", 1), ("gain_1khz_db", 1e3)):
            hand = 20 * np.log10(abs(transimpedance(params, frequency) * transconductance))
            assert values[figure] == pytest.approx(hand, abs=0.01)


def test_invgain_against_openloop_on_the_hand_core(tmp_path, hand_core):
    """The two single-ended gains are Adm + Acm / 2 and Adm - Acm / 2, so they differ by about 8.7 dB / CMRR:
    under 0.001 dB where the cmrr bench reads over 100 dB. Slide 15's difference lies well above the dominant
    pole (near 1.1 kHz), where the tail and the mirror act, so 1 kHz still shows none of it."""
    inverting = bench.run(BENCHES / "invgain.sp", hand_core, "tt", tmp_path / "inv", cload="10p")
    direct = bench.run(BENCHES / "openloop.sp", hand_core, "tt", tmp_path / "open", cload="10p")
    assert inverting["gain_1khz_db"] == pytest.approx(direct["gain_1khz_db"], abs=0.5)
    assert inverting["gain_db"] == pytest.approx(direct["gain_db"], abs=0.01)


def test_invgain_refuses_swapped_inputs(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="positive feedback"):
        bench.run(BENCHES / "invgain.sp", swapped_linear(tmp_path), "tt", tmp_path / "run", cload="10p")
    assert not {"gain_db", "gain_1khz_db"} & set(printed(tmp_path / "run", "invgain"))


@pytest.mark.parametrize("lag, prints", [(89.0, True), (91.0, False)])
def test_invgain_sense_bound_at_90_deg(tmp_path, lag, prints):
    """Two poles under and near 1 Hz lag -OUT / INN by 89 or 91 deg there, each side of the bench's bound: N1's
    pole at 0.1 Hz (84.29 deg) and OUT's set for the rest."""
    first = 0.1
    second = 1 / np.tan(np.radians(lag - np.degrees(np.arctan(1 / first))))
    base = linear_params()
    path, _ = linear(tmp_path, c1=1 / (2 * np.pi * base["r1"] * first),
                     c2=1 / (2 * np.pi * base["r2"] * second) - 10e-12)
    if prints:
        assert "gain_db" in bench.run(BENCHES / "invgain.sp", path, "tt", tmp_path / "run", cload="10p")
    else:
        with pytest.raises(ngspice.NgspiceError, match="positive feedback"):
            bench.run(BENCHES / "invgain.sp", path, "tt", tmp_path / "run", cload="10p")
        assert "gain_db" not in printed(tmp_path / "run", "invgain")


# MISSING INPUTS
@pytest.mark.parametrize("deck", ["invgain", "slew", "noise", "psrr", "cmrr"])
def test_stretch_bench_with_a_missing_netlist(tmp_path, deck):
    with pytest.raises(bench.BenchError, match="is missing"):
        bench.deck(BENCHES / f"{deck}.sp", tmp_path / "nothing.spice", "tt", cload="10p")
