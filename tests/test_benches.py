import numpy as np
import pytest
from scipy.optimize import brentq

from bugsizer import bench, design, ngspice

from conftest import HAND_POINT, ROOT

BENCHES = ROOT / "benches"
TWO_POLE = ROOT / "tests" / "cases" / "two_pole_amp.spice"
RESONANT = ROOT / "tests" / "cases" / "resonant_amp.spice"
LOADED_INN = ROOT / "tests" / "cases" / "loaded_inn_amp.spice"


def two_pole(cload, gm1=1e-3, r1=1e5, c1=1.5915e-9, gm2=0.1, r2=1e3, c2=4.3e-12):
    """Unity crossing (MHz) and phase margin (deg) of tests/cases/two_pole_amp.spice by hand."""
    gain = gm1 * r1 * gm2 * r2
    pole1 = 1 / (2 * np.pi * r1 * c1)
    pole2 = 1 / (2 * np.pi * r2 * (c2 + cload))
    loop = lambda frequency: gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    unity = brentq(lambda frequency: abs(loop(frequency)) - 1, 1e3, 1e9)
    return unity / 1e6, 180 + np.degrees(np.angle(loop(unity))), 20 * np.log10(gain)


def resonant(cload, gm1=1e-3, r1=1e5, c1=1.5915e-9, rq=23.56, lq=1e-6, cq=28.145e-12, gm2=0.1, r2=1e3):
    """Every falling 0 dB crossing (MHz) of tests/cases/resonant_amp.spice's loop and the phase margin there (deg),
    by hand. The phase is each factor's own lag added up, the resonance's running from 0 to 180 deg."""
    def loop(frequency):
        s = 2j * np.pi * frequency
        return gm1 * r1 / (1 + s * r1 * c1) / (1 + s * rq * cq + s ** 2 * lq * cq) * gm2 * r2 / (1 + s * r2 * cload)

    def phase(frequency):
        w = 2 * np.pi * frequency
        return -np.degrees(np.arctan(w * r1 * c1) + np.arctan2(w * rq * cq, 1 - w ** 2 * lq * cq)
                           + np.arctan(w * r2 * cload))

    grid = np.logspace(3, 9, 60001)
    above = np.abs(loop(grid)) > 1
    falls = [brentq(lambda frequency: abs(loop(frequency)) - 1, grid[index], grid[index + 1])
             for index in np.flatnonzero(above[:-1] & ~above[1:])]
    return [(frequency / 1e6, 180 + phase(frequency)) for frequency in falls]


def loaded_inn(cload, r2=1e3, rinn=2e3, cinn=5e-12):
    """two_pole of tests/cases/loaded_inn_amp.spice: in the follower INN's load lies in parallel with OUT."""
    return two_pole(cload + cinn, r2=r2 * rinn / (r2 + rinn))


def swapped(tmp_path):
    """tests/cases/two_pole_amp.spice with its inputs swapped: the follower's feedback is positive."""
    text = TWO_POLE.read_text()
    assert "g1 0 n1 inp inn " in text
    path = tmp_path / "swapped.spice"
    path.write_text(text.replace("g1 0 n1 inp inn ", "g1 0 n1 inn inp "))
    return path


def model(tmp_path, **values):
    text = TWO_POLE.read_text()
    for name, value in values.items():
        text = text.replace(f"{name}={dict(gm1='1m', r2='1k')[name]}", f"{name}={value}")
    path = tmp_path / "model.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cload, farads", [("1p", 1e-12), ("10p", 10e-12)])
def test_loop_probe_against_hand_two_pole_loop(tmp_path, cload, farads):
    unity, margin, gain = two_pole(farads)
    values = bench.run(BENCHES / "loop.sp", TWO_POLE, "tt", tmp_path, cload=cload)
    assert values["gbw_mhz"] == pytest.approx(unity, rel=0.005)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert values["loop_gain_db"] == pytest.approx(gain, abs=0.05)


def test_loop_probe_near_instability(tmp_path):
    """Ten times the output resistance: the second pole falls under the crossing, a few degrees left."""
    unity, margin, gain = two_pole(10e-12, r2=1e4)
    values = bench.run(BENCHES / "loop.sp", model(tmp_path, r2="10k"), "tt", tmp_path / "run",
                       cload="10p")
    assert (values["gbw_mhz"], values["pm_deg"]) == (pytest.approx(unity, rel=0.01),
                                                     pytest.approx(margin, abs=0.3))


def test_loop_probe_without_a_unity_crossing_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="measure +unity"):
        bench.run(BENCHES / "loop.sp", model(tmp_path, gm1="1n"), "tt", tmp_path / "run", cload="1p")


def test_resonant_loop_by_hand_falls_through_0_db_twice():
    """The hand calculation itself: the first fall gives the old decks' figures (fall = 1, 11.77 MHz and
    82.46 deg), and the last one lies past the resonance with a negative margin."""
    crossings = resonant(1e-12)
    assert len(crossings) == 2
    (first, first_margin), (last, margin) = crossings
    assert (first, first_margin) == (pytest.approx(11.77, abs=0.01), pytest.approx(82.46, abs=0.01))
    assert 30 < last < 40 and margin < -60


@pytest.mark.parametrize("deck, gbw, pm", [("loop", "gbw_mhz", "pm_deg"), ("openloop", "unity_mhz", "open_pm_deg")])
def test_benches_judge_the_last_crossing_of_a_resonant_loop(tmp_path, deck, gbw, pm):
    """Q 8 at 30 MHz lifts the loop back over 0 dB after its first crossing; the margin is where it last falls.
    The benches read between points 6% apart (40 a decade), which near the peak puts the crossing 0.04% and
    the margin 0.15 deg off the hand values, within bounds of 0.5% and 0.5 deg."""
    last, margin = resonant(1e-12)[-1]
    values = bench.run(BENCHES / f"{deck}.sp", RESONANT, "tt", tmp_path, cload="1p")
    assert values[gbw] == pytest.approx(last, rel=0.005)
    assert values[pm] == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("cload, farads", [("1p", 1e-12), ("10p", 10e-12)])
def test_loop_probe_against_hand_loop_with_a_loaded_inn(tmp_path, cload, farads):
    """INN draws current, so the probe's current injection counts. INN's load is worth 3.5 dB, a crossing 35 to 48%
    lower and 2 to 10 deg more margin than the unloaded two_pole; -v(out) / v(inn) alone (the voltage run only)
    read 80.00 dB, 8.49 MHz and 103.0 deg at 1 pF, and 7.50 MHz and 80.5 deg at 10 pF."""
    unity, margin, gain = loaded_inn(farads)
    unloaded = two_pole(farads)
    assert abs(unloaded[0] - unity) > 0.05 * unity and abs(unloaded[1] - margin) > 2 and abs(unloaded[2] - gain) > 3
    values = bench.run(BENCHES / "loop.sp", LOADED_INN, "tt", tmp_path, cload=cload)
    assert values["gbw_mhz"] == pytest.approx(unity, rel=0.005)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert values["loop_gain_db"] == pytest.approx(gain, abs=0.05)


@pytest.mark.parametrize("deck, figures", [("loop", ("gbw_mhz", "pm_deg", "loop_gain_db")),
                                           ("openloop", ("gain_db", "unity_mhz", "open_pm_deg"))])
def test_benches_refuse_a_swapped_loop(tmp_path, deck, figures):
    """Swapped inputs read 180 deg at 1 Hz where a right loop reads near 0: an error line, and no figure."""
    with pytest.raises(ngspice.NgspiceError, match="positive feedback"):
        bench.run(BENCHES / f"{deck}.sp", swapped(tmp_path), "tt", tmp_path / "run", cload="1p")
    printed = ngspice.figures((tmp_path / "run" / f"{deck}.log").read_text())
    assert not set(figures) & set(printed)


def test_openloop_bench_against_hand_gain(tmp_path):
    unity, margin, gain = two_pole(1e-12)
    values = bench.run(BENCHES / "openloop.sp", TWO_POLE, "tt", tmp_path, cload="1p")
    assert values["gain_db"] == pytest.approx(gain, abs=0.05)
    assert values["open_pm_deg"] == pytest.approx(margin, abs=0.2)


def test_phase_margin_of_open_loop_bench_against_loop_probe_at_tt(tmp_path, hand_core):
    """Second simulation of the core: slide 13's bench against the Tian probe, within 3 deg."""
    loop = bench.run(BENCHES / "loop.sp", hand_core, "tt", tmp_path / "loop", cload="10p")
    open_loop = bench.run(BENCHES / "openloop.sp", hand_core, "tt", tmp_path / "open", cload="10p")
    assert open_loop["open_pm_deg"] == pytest.approx(loop["pm_deg"], abs=3)
    assert open_loop["unity_mhz"] == pytest.approx(loop["gbw_mhz"], rel=0.03)
    assert open_loop["gain_db"] == pytest.approx(loop["loop_gain_db"], abs=0.5)


def test_supply_current_against_the_design_currents(tmp_path, hand_core):
    """Hand sum of IBIAS, I0 and I5 against the supply bench at tt, within 3%."""
    currents = design.load(HAND_POINT).currents
    values = bench.run(BENCHES / "supply.sp", hand_core, "tt", tmp_path)
    assert values["idd_ua"] == pytest.approx(sum(currents.values()), rel=0.03)
    assert values["idd_end_ua"] == pytest.approx(values["idd_ua"], rel=0.001)
    assert abs(values["out_error_mv"]) < 1
    assert abs(values["bias_error_mv"]) < 1


def test_startup_against_the_ramp(tmp_path, hand_core):
    """A follower of VDD/2 that keeps up with a 5 us ramp crosses 99% of its final value at 4.95 us."""
    values = bench.run(BENCHES / "supply.sp", hand_core, "tt", tmp_path)
    assert values["startup_us"] == pytest.approx(0.99 * 5.0, abs=0.05)


def test_bench_with_a_missing_netlist(tmp_path):
    with pytest.raises(bench.BenchError, match="is missing"):
        bench.deck(BENCHES / "loop.sp", tmp_path / "nothing.spice", "tt", cload="1p")


def test_bench_at_an_unknown_corner(hand_core):
    with pytest.raises(bench.BenchError, match="unknown corner 'nokit'"):
        bench.deck(BENCHES / "loop.sp", hand_core, "nokit", cload="1p")


def test_bench_without_a_title_line(tmp_path, hand_core):
    deck = tmp_path / "untitled.sp"
    deck.write_text("vdd vdd 0 {vdd}\n.end\n")
    with pytest.raises(bench.BenchError, match="no title line"):
        bench.deck(deck, hand_core, "tt")
