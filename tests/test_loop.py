import dataclasses
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from bugsizer import bench
from bugsizer.loop import GRID_HZ, Elements, LoopError, figures, loop_gain

from conftest import ROOT

LOOP = ROOT / "benches" / "loop.sp"
SMALL_SIGNAL = ROOT / "tests" / "cases" / "small_signal_miller.spice"

# gm1, gm3 and gm5 of the core, with the other conductances, Cgd5, the mirror node, the feedforward, the
# gates of M1 and the bias line all but gone
TWO_POLE = Elements(gm1=1e-3, gm3=0.55e-3, gm5=3.5e-3, g1=1e-9, g2=1e-6, go=3e-6, cm=1e-18, c1=0.6e-12,
                    c2=0.5e-12, cgd5=1e-21, cc=10e-12, rc=0.0, cdg1=1e-21, cdg4=1e-21, cin=1e-21, gm6=1e-9,
                    cgd6=1e-21, cdg6=1e-21, gbias=1e-3, cbias=1e-21)

# values like the core's at tt, no two of a size
TYPICAL = Elements(gm1=1e-3, gm3=0.55e-3, gm5=3.5e-3, g1=0.55e-3 / 50, g2=10e-6, go=30e-6, cm=0.5e-12,
                   c1=0.6e-12, c2=0.5e-12, cgd5=60e-15, cc=10e-12, rc=430.0, cdg1=0.17e-12, cdg4=0.12e-12,
                   cin=0.39e-12, gm6=2.5e-3, cgd6=70e-15, cdg6=0.42e-12, gbias=80e-6, cbias=1.9e-12)

# terms beyond the textbook loop, each dropped or doubled in the bench comparison
TERMS = ("cdg1", "cdg4", "cin", "gm6", "cgd6", "cdg6", "gbias", "cbias")
# the peaking loop of the last-crossing tests, in the textbook structure
PEAKING = dataclasses.replace(TYPICAL, gm5=30e-3, c1=5e-12, rc=1e3,
                              **{name: getattr(TWO_POLE, name) for name in TERMS})


def two_pole(elements, cload):
    """Crossing (Hz), phase margin (deg) and DC gain (dB) of the textbook Miller amplifier: the dominant pole
    g2 go / (gm5 CC), the split second pole and the right-half-plane zero gm5 / CC."""
    e = elements
    gain = e.gm1 * e.gm5 / (e.g2 * e.go)
    c2 = e.c2 + cload
    pole1 = e.g2 * e.go / (2 * math.pi * e.gm5 * e.cc)
    pole2 = e.gm5 * e.cc / (2 * math.pi * (e.c1 * c2 + e.cc * (e.c1 + c2)))
    zero = e.gm5 / (2 * math.pi * e.cc)
    loop = lambda frequency: gain * (1 - 1j * frequency / zero) / ((1 + 1j * frequency / pole1)
                                                                   * (1 + 1j * frequency / pole2))
    unity = brentq(lambda frequency: abs(loop(frequency)) - 1, 1e3, 1e10)
    lag = math.atan(unity / pole1) + math.atan(unity / pole2) + math.atan(unity / zero)
    return unity, 180 - math.degrees(lag), 20 * math.log10(gain)


def netlist(folder, elements):
    """tests/cases/small_signal_miller.spice with the elements' values on its .param line."""
    lines = SMALL_SIGNAL.read_text().splitlines()
    assert sum(line.startswith(".param ") for line in lines) == 1
    values = " ".join(f"{field.name}={getattr(elements, field.name)!r}" for field in dataclasses.fields(Elements))
    path = folder / "small_signal_miller.spice"
    path.write_text("\n".join(f".param {values}" if line.startswith(".param ") else line for line in lines) + "\n")
    return path


def read_like_the_bench(elements, cload):
    """Last falling crossing (MHz) and phase margin (deg) read as the loop bench reads them: 40 points a decade
    from 1 Hz to 1 GHz, linear in frequency between the two points either side."""
    grid = np.logspace(0, 9, 361)
    response = loop_gain(elements, cload, grid)
    gain = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    index = np.flatnonzero((gain[:-1] > 0) & (gain[1:] <= 0))[-1]
    low, high = grid[index], grid[index + 1]
    unity = low + gain[index] / (gain[index] - gain[index + 1]) * (high - low)
    margin = 180 + phase[index] + (unity - low) / (high - low) * (phase[index + 1] - phase[index])
    return unity / 1e6, margin


# HAND CALCULATION

@pytest.mark.parametrize("cload", [1e-12, 10e-12])
def test_two_pole_loop_against_hand(cload):
    """With RC 0, Cgd5 and the mirror node all but gone the model is the textbook two-pole amplifier. Its dominant
    pole leaves out g2 (C2' + CC) + go (C1 + CC) beside gm5 CC, up to 0.15% here, hence 0.2% and 0.1 deg. The right-
    half-plane zero alone is worth 16 to 17 deg of margin, so a zero on the wrong side would miss by over 30."""
    unity, margin, gain = two_pole(TWO_POLE, cload)
    found = figures(TWO_POLE, cload)
    assert found.gbw_hz == pytest.approx(unity, rel=0.002)
    assert found.pm_deg == pytest.approx(margin, abs=0.1)
    assert found.dc_gain_db == pytest.approx(gain, abs=0.01)
    assert found.crossover_factor == pytest.approx(unity * 2 * math.pi * TWO_POLE.cc / TWO_POLE.gm1, rel=0.002)

    c2 = TWO_POLE.c2 + cload
    assert found.second_pole_hz == pytest.approx(
        TWO_POLE.gm5 * TWO_POLE.cc / (2 * math.pi * (TWO_POLE.c1 * c2 + TWO_POLE.cc * (TWO_POLE.c1 + c2))), rel=1e-6)
    assert found.zero_hz == pytest.approx(TWO_POLE.gm5 / (2 * math.pi * TWO_POLE.cc), rel=1e-9)
    assert found.mirror_pole_hz == pytest.approx(TWO_POLE.gm3 / (2 * math.pi * TWO_POLE.cm), rel=1e-9)


def test_figures_agree_with_the_response_at_the_crossing():
    found = figures(TYPICAL, 10e-12)
    response = loop_gain(TYPICAL, 10e-12, [found.gbw_hz])[0]
    assert abs(response) == pytest.approx(1, rel=1e-9)
    assert math.remainder(found.pm_deg - 180 - math.degrees(np.angle(response)), 360) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("cload", [1e-12, 10e-12])
@pytest.mark.parametrize("side, factor", [("left", 1.5), ("right", 0.5)])
def test_zero_side_moves_the_margin(cload, side, factor):
    """RC half as large again as 1/gm5 puts the zero of RC and CC in the left half-plane at 111 MHz, and half 1/gm5
    puts it in the right at the same frequency: the margin against RC = 1/gm5 (no zero) rises or falls by the
    zero's own phase at the crossing, 8 deg, to 0.3 deg, the rest being the pole of RC and C1."""
    reference = figures(dataclasses.replace(TWO_POLE, rc=1 / TWO_POLE.gm5), cload)
    found = figures(dataclasses.replace(TWO_POLE, rc=factor / TWO_POLE.gm5), cload)
    assert reference.zero_hz == math.inf
    assert (found.zero_hz < 0) == (side == "left")
    assert (found.pm_deg > reference.pm_deg) == (side == "left")
    lead = -math.degrees(math.atan(reference.gbw_hz / found.zero_hz))
    assert found.pm_deg - reference.pm_deg == pytest.approx(lead, abs=0.3)


@pytest.mark.parametrize("cload", [1e-12, 10e-12])
def test_zero_side_with_cgd5_and_the_doublet(cload):
    """RC from under 1/gm5 to over it raises the margin, and back lowers it, with Cgd5 and the mirror doublet."""
    margins = [figures(dataclasses.replace(TYPICAL, rc=factor / TYPICAL.gm5), cload).pm_deg
               for factor in (0.5, 1, 1.5)]
    assert margins[0] < margins[1] < margins[2]


def test_last_crossing_is_judged():
    """RC thirty times 1/gm5 with C1 at 5 pF: the left-half-plane zero at 16 MHz holds the loop near 0 dB, so it
    first falls through at 47 MHz with 148 deg, and a peak lifts it back to fall again at 322 MHz."""
    elements = PEAKING
    above = np.abs(loop_gain(elements, 1e-12, GRID_HZ)) > 1
    falls = GRID_HZ[np.flatnonzero(above[:-1] & ~above[1:])]
    assert len(falls) == 2 and 40e6 < falls[0] < 60e6
    found = figures(elements, 1e-12)
    assert found.gbw_hz == pytest.approx(322.2e6, rel=0.001)
    assert found.pm_deg == pytest.approx(61.8, abs=0.1)


# SECOND SIMULATION

@pytest.mark.parametrize("changes, cload", [
    ({}, "1p"),
    ({}, "10p"),
    ({"cm": 2e-12}, "10p"),
    ({"rc": 150.0}, "10p"),
], ids=["typical-1p", "typical-10p", "mirror-pole-near-3-gbw", "rc-under-inverse-gm5"])
def test_loop_model_against_loop_bench(tmp_path, changes, cload):
    """The same small-signal circuit in the loop bench. The bench reads its crossing between points 40 a decade,
    which puts it at most 0.04% and 0.004 deg from the exact figures here. Halving gm5 moves the margin by 19 to
    25 deg, the zero on the other side of the plane (RC mirrored about 1/gm5) by 14 to 16 deg and the mirror
    doublet left out by 2.2 to 2.4 deg (8.1 deg with the mirror pole at 3 GBW), each well past the bounds."""
    elements = dataclasses.replace(TYPICAL, **changes)
    farads = float(cload[:-1]) * 1e-12
    values = bench.run(LOOP, netlist(tmp_path, elements), "tt", tmp_path / "run", cload=cload)
    found = figures(elements, farads)
    assert values["gbw_mhz"] == pytest.approx(found.gbw_hz / 1e6, rel=0.005)
    assert values["pm_deg"] == pytest.approx(found.pm_deg, abs=0.3)
    assert values["loop_gain_db"] == pytest.approx(found.dc_gain_db, abs=0.05)

    wrong = [dataclasses.replace(elements, gm5=elements.gm5 / 2),
             dataclasses.replace(elements, rc=2 / elements.gm5 - elements.rc),
             dataclasses.replace(elements, cm=1e-18)]
    for model in wrong:
        assert abs(figures(model, farads).pm_deg - values["pm_deg"]) > 3 * 0.3


# The model read as the bench reads must meet it to these bounds, and every term dropped or doubled must miss
# by three times as much in one figure or the other.
BENCH_GBW = 0.0005
BENCH_PM_DEG = 0.05
FEEDFORWARD = dataclasses.replace(TYPICAL, gm6=0.5e-3, cgd6=0.3e-12, cdg6=5e-12)


CORE_TERMS = tuple(name for name in TERMS if name != "cdg6")


@pytest.mark.parametrize("elements, cload, terms", [(TYPICAL, "1p", CORE_TERMS), (TYPICAL, "10p", CORE_TERMS),
                                                    (FEEDFORWARD, "10p", ("cdg6",))],
                         ids=["typical-1p", "typical-10p", "bias-line-feedforward-10p"])
def test_every_term_against_loop_bench(tmp_path, elements, cload, terms):
    """The feedforward of M1 and M4, the gates of M1 on OUT and the bias line in the small-signal core. Each
    term dropped or doubled moves the margin by 0.5 to 0.9 deg or the GBW by 0.6% to 2.4% at the core's values,
    except M6's own feedforward cdg6, worth 0.02 deg there. The third case lowers gm6 and raises Cgd6 and cdg6
    until cdg6 is worth 1.1 deg."""
    farads = float(cload[:-1]) * 1e-12
    values = bench.run(LOOP, netlist(tmp_path, elements), "tt", tmp_path / "run", cload=cload)
    unity, margin = read_like_the_bench(elements, farads)
    print(f"{cload}: bench {values['gbw_mhz']:.4f} MHz, {values['pm_deg']:.3f} deg; model read as the bench "
          f"{unity:.4f} MHz, {margin:.3f} deg")
    assert values["gbw_mhz"] == pytest.approx(unity, rel=BENCH_GBW)
    assert values["pm_deg"] == pytest.approx(margin, abs=BENCH_PM_DEG)

    for name in terms:
        for factor in (1e-6, 2.0):
            wrong = read_like_the_bench(dataclasses.replace(elements, **{name: getattr(elements, name) * factor}),
                                        farads)
            missed = (abs(wrong[0] / values["gbw_mhz"] - 1) > 3 * BENCH_GBW
                      or abs(wrong[1] - values["pm_deg"]) > 3 * BENCH_PM_DEG)
            assert missed, f"{name} times {factor:g} is not told apart from the bench"


def test_last_crossing_against_loop_bench(tmp_path):
    """The peaking loop of test_last_crossing_is_judged in the bench. Its phase falls 10 deg between sweep points
    near 322 MHz, so the bench's reading lies 0.18% and 0.44 deg from the exact figures; the model read the same
    way must meet it to 0.05% and 0.05 deg. The first crossing (47 MHz, 148 deg) would miss by far."""
    elements = PEAKING
    values = bench.run(LOOP, netlist(tmp_path, elements), "tt", tmp_path / "run", cload="1p")
    unity, margin = read_like_the_bench(elements, 1e-12)
    assert values["gbw_mhz"] == pytest.approx(unity, rel=0.0005)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.05)
    found = figures(elements, 1e-12)
    assert values["gbw_mhz"] == pytest.approx(found.gbw_hz / 1e6, rel=0.005)
    assert values["loop_gain_db"] == pytest.approx(found.dc_gain_db, abs=0.05)


# BAD INPUT

@pytest.mark.parametrize("name, value", [
    (field.name, value) for field in dataclasses.fields(Elements) for value in (0.0, -1e-3, math.nan, math.inf, "1m")
    if (field.name, value) != ("rc", 0.0)])
def test_bad_element_is_refused(name, value):
    with pytest.raises(LoopError, match=name):
        figures(dataclasses.replace(TYPICAL, **{name: value}), 10e-12)
    with pytest.raises(LoopError, match=name):
        loop_gain(dataclasses.replace(TYPICAL, **{name: value}), 10e-12, [1e6])


@pytest.mark.parametrize("cload", [0.0, -10e-12, math.nan])
def test_bad_load_is_refused(cload):
    with pytest.raises(LoopError, match="cload"):
        figures(TYPICAL, cload)


def test_negative_frequency_is_refused():
    with pytest.raises(LoopError, match="frequencies"):
        loop_gain(TYPICAL, 10e-12, [-1.0, 1e6])


def test_loop_under_0_db_is_refused():
    with pytest.raises(LoopError, match="not above 0 dB"):
        figures(dataclasses.replace(TYPICAL, gm1=1e-9), 10e-12)


def test_loop_without_a_crossing_in_the_grid_is_refused():
    """Femtofarads everywhere put the crossing near 1 THz, past the grid's 10 GHz."""
    tiny = dict(cm=1e-16, c1=1e-16, c2=1e-16, cgd5=1e-18, cc=1e-16)
    with pytest.raises(LoopError, match="no last falling 0 dB crossing"):
        figures(dataclasses.replace(TYPICAL, **tiny), 1e-16)


def test_dominant_pole_under_the_grid_is_refused():
    """Output conductances of 0.1 uS put the dominant pole near 0.05 Hz, so the phase at 1 Hz is near -90 deg."""
    with pytest.raises(LoopError, match="loop phase at 1 Hz"):
        figures(dataclasses.replace(TYPICAL, g2=1e-7, go=1e-7), 10e-12)
