import math
import shutil
from pathlib import Path

import pytest

from bugsizer import cli, dac, ngspice, trim
from conftest import ROOT

LSB = 0.6


def _dac(untrimmed, lsb=LSB, steps=None):
    """measure(code) of an ideal DAC (or one with the given steps in LSB), offset untrimmed at the reset code."""
    steps = steps or [1.0] * trim.TOP
    levels = [0.0]
    for step in steps:
        levels.append(levels[-1] + step * lsb)
    shift = untrimmed - levels[dac.RESET_CODE]
    return lambda code: dac.SIGN * levels[code] + shift


def _best(measure):
    return min(range(trim.TOP + 1), key=lambda code: abs(measure(code)))


# SEARCH
@pytest.mark.parametrize("untrimmed", [-4.4, -2.05, -0.95, -0.31, -0.29, 0.0, 0.29, 0.31, 0.95, 2.05, 4.4])
def test_finds_the_least_offset_on_either_side(untrimmed):
    measure = _dac(untrimmed)
    found = trim.search(measure)
    assert found.code == _best(measure)
    assert abs(found.residual_mv) <= LSB / 2 + 1e-9
    assert found.in_range
    assert len(found.measured) <= 7


def test_falling_dac_with_its_sign(monkeypatch):
    monkeypatch.setattr(dac, "SIGN", -1)
    for untrimmed in (-2.05, 0.31, 3.3):
        measure = _dac(untrimmed)
        assert trim.search(measure).code == _best(measure)


@pytest.mark.parametrize("past, in_range", [(0.01, False), (-0.01, True)])
def test_offset_just_past_the_top_end(past, in_range):
    """Code 15 left more than half an LSB below zero: a code past 15 would be nearer, so the sample is out of range."""
    untrimmed = -7.5 * LSB - past
    found = trim.search(_dac(untrimmed))
    assert found.code == trim.TOP
    assert found.in_range is in_range


@pytest.mark.parametrize("past, in_range", [(0.01, False), (-0.01, True)])
def test_offset_just_past_the_bottom_end(past, in_range):
    untrimmed = 8.5 * LSB + past
    found = trim.search(_dac(untrimmed))
    assert found.code == 0
    assert found.in_range is in_range


def test_far_outside_the_range_stops_at_the_end_codes():
    assert trim.search(_dac(-20.0)).code == trim.TOP and not trim.search(_dac(-20.0)).in_range
    assert trim.search(_dac(20.0)).code == 0 and not trim.search(_dac(20.0)).in_range


@pytest.mark.parametrize("mid_step", [-0.3, 0.2, 1.6])
@pytest.mark.parametrize("untrimmed", [-0.5, -0.1, 0.1, 0.45, 0.9])
def test_mid_code_step_off_one_lsb(mid_step, untrimmed):
    """A step from 7 to 8 that falls, or is short or long: the code found is the best or within the worst step of it."""
    steps = [1.0] * trim.TOP
    steps[7] = mid_step
    measure = _dac(untrimmed, steps=steps)
    found = trim.search(measure)
    worst = max(abs(step) for step in steps) * LSB
    assert abs(found.residual_mv) <= abs(measure(_best(measure))) + worst + 1e-9


@pytest.mark.parametrize("below, above, expected", [(-0.2, 0.25, 7), (-0.25, 0.2, 8)])
def test_nearer_of_the_codes_around_zero_in_either_order(below, above, expected):
    """The search lands on 7 with code 8 above zero; the smaller magnitude wins in either order."""
    values = {code: (code - 7) * LSB + below if code <= 7 else (code - 8) * LSB + above for code in range(trim.TOP + 1)}
    found = trim.search(values.__getitem__)
    assert found.code == expected
    assert found.residual_mv == values[expected]


def test_equal_neighbours_take_the_lower_code():
    values = {code: (code - 7.5) * LSB for code in range(trim.TOP + 1)}
    assert trim.search(values.__getitem__).code == 7


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, "0.1", True])
def test_missing_or_garbled_measurement_fails(bad):
    measure = _dac(0.2)
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.search(lambda code: bad if code == 4 else measure(code))


# DECK AND READING
def test_deck_loads_the_code_on_the_data_pins():
    text = trim.deck(0b1010, ".include header.spice", Path("cells.spice"))
    assert "vd0 d0 0 {0*vdd}" in text and "vd1 d1 0 {1*vdd}" in text
    assert "vd2 d2 0 {0*vdd}" in text and "vd3 d3 0 {1*vdd}" in text
    assert "xreg clk reset d0 d1 d2 d3 trim0 trim1 trim2 trim3 trim_register" in text
    assert text.splitlines()[0] == "* trim: offset at code 1010"


@pytest.mark.parametrize("code", [-1, 16, 3.0, True])
def test_deck_refuses_a_code_outside_the_dac(code):
    with pytest.raises(trim.TrimError, match="outside 0 to 15"):
        trim.deck(code, "", Path("cells.spice"))


@pytest.mark.parametrize("log, message", [
    ("vos_mv = 0.3\n", "no trim_code"),
    ("trim_code = 5\n", "no vos_mv"),
    ("vos_mv = 0.3\ntrim_code = 4.98\n", "reads 4.98"),
    ("vos_mv = 50\ntrim_code = 5\n", "not within 50"),
    ("vos_mv = -50.01\ntrim_code = 5\n", "not within 50"),
    ("vos_mv = 0.3.1\ntrim_code = 5\n", "garbled"),
])
def test_reading_refuses_a_bad_log(log, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.reading(log, 5)


def test_reading_just_inside_its_bounds():
    assert trim.reading("vos_mv = 49.99\ntrim_code = 5.009\n", 5) == pytest.approx(49.99)


def test_residual_limit_of_the_locked_limits(tmp_path):
    assert trim.residual_limit() == 0.5
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]]\nname = 'residual_offset'\nmax = 'half'\n")
    with pytest.raises(trim.TrimError, match="no single residual_offset"):
        trim.residual_limit(garbled)
    with pytest.raises(trim.TrimError, match="not found"):
        trim.residual_limit(tmp_path / "missing.toml")


def test_bench_outside_signoff_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="SIGNOFF_HEADER"):
        trim.bench(environ={"SIGNOFF_DIR": str(tmp_path)})
    environ = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(trim.TrimError, match="header.spice is missing"):
        trim.bench(environ=environ)


# ON THE CORE
@pytest.fixture(scope="module")
def schematic():
    path = ROOT / "build" / "miller" / "miller.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlist first")
    return path


def _signoff_like_header(folder, seed):
    """A header as signoff writes it for a command bench: models with mismatch, seed, parameters, the register."""
    text, vdd, ibias = trim.mismatch_header(seed)
    path = Path(folder) / "header.spice"
    path.write_text(text + f".param vdd={vdd}\n.param ibias={ibias}\n")
    return path


def test_one_sample_keeps_its_mismatch(schematic, tmp_path):
    header, vdd, ibias = trim.mismatch_header(23)
    first = trim.measurer(header, schematic, tmp_path / "a", vdd, ibias)
    again = trim.measurer(header, schematic, tmp_path / "b", vdd, ibias)
    other_header, _, _ = trim.mismatch_header(24)
    other = trim.measurer(other_header, schematic, tmp_path / "c", vdd, ibias)
    assert first(8) == again(8)
    assert abs(first(8) - other(8)) > 1e-3
    assert first(9) - first(8) == pytest.approx(0.604, rel=0.15)


def test_bench_against_a_sweep_of_every_code(schematic, tmp_path, capsys):
    """Second simulation: the bench's code is the best of all 16 codes of the same sample, or within the worst step."""
    header = _signoff_like_header(tmp_path, 31)
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(schematic), "SIGNOFF_DIR": str(tmp_path / "bench")}
    found = trim.bench(environ=environ)
    printed = ngspice.figures(capsys.readouterr().out)
    assert printed["residual_mv"] == pytest.approx(abs(found.residual_mv), rel=1e-5)

    measure = trim.measurer(f".include {header}", schematic, tmp_path / "sweep")
    sweep = {code: measure(code) for code in range(trim.TOP + 1)}
    steps = [sweep[code + 1] - sweep[code] for code in range(trim.TOP)]
    assert min(steps) > 0
    best = min(sweep, key=lambda code: abs(sweep[code]))
    assert found.code == best or abs(sweep[found.code]) <= abs(sweep[best]) + max(steps)
    for code, value in found.measured.items():
        assert value == pytest.approx(sweep[code], abs=1e-6)


def test_cli_reports_a_failed_sample(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "miller"
    folder.mkdir()
    shutil.copyfile(ROOT / "build" / "miller" / "design.toml", folder / "design.toml")

    def sample(netlist, seed, runs):
        if seed == 12:
            raise ngspice.NgspiceError("deliberate failure of sample 12")
        return trim.Sample(seed, 0.4, trim.Trimmed(7, -0.2, True, {8: 0.4, 7: -0.2}))
    monkeypatch.setattr(trim, "trim_sample", sample)
    code = cli.main(["trim", str(folder), "--mc", "3", "--seed", "11", "--extracted", ""])
    assert code == 1
    assert "sample 12: deliberate failure" in capsys.readouterr().err
    rows = (folder / "trim.csv").read_text().splitlines()
    assert rows[0].startswith("sample,untrimmed_mv,code,residual_mv")
    assert [row.split(",")[0] for row in rows[1:]] == ["11", "13"]
