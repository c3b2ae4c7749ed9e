import math
import re
from dataclasses import replace

import pytest
from scipy.optimize import brentq

from bugsizer import cli, design, models, spec, walk

from conftest import ROOT

SPEC = ROOT / "specs" / "miller.toml"
LECTURE = ROOT / "tests" / "cases" / "lecture_params.toml"

# Opamp Design Process, slides 3 to 12
REFERENCE = {
    "A": 74.5, "B": 10.3, "a": 0.37, "WL1": 102, "WL3": 38, "gm5": 1.88, "gm1": 0.63,
    "W/L1": 126, "W/L3": 2.92, "W/L5": 26.1, "W/L6": 125, "W/L7": 28,
    "W1": 114, "L1": 0.9, "W3": 10.5, "L3": 3.6, "W5": 94, "W6": 450, "W7": 101,
    "I0": 63, "I5": 282, "IDD": 408, "RC": 532, "CGS5": 1.4, "C1": 1.67, "C2'": 1.17,
    "vn": 6.7, "fk": 165, "SR": 6.3, "CC": 10, "gm3": 0.21, "L5": 3.6, "L7": 3.6, "IB": 63,
    "CDB2": 0.246, "CDB4": 0.023, "SVth": 4.5e-17, "kF": 7.4e-12,
}


def run_size(capsys, tmp_path, specification=SPEC):
    code = cli.main(["size", "miller", "--spec", str(specification), "--model", "square-law",
                     "--params", str(LECTURE), "--out", str(tmp_path / "out")])
    return code, capsys.readouterr().out


def printed(output):
    values = {}
    for line in output.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 5 and re.match(r"^[-+]?[0-9][0-9.eE+-]*$", cells[2]):
            values[cells[1]] = float(cells[2])
    return values


def test_every_printed_value_against_the_reference(capsys, tmp_path):
    code, output = run_size(capsys, tmp_path)
    assert code == 0
    values = printed(output)
    for symbol, reference in REFERENCE.items():
        assert values[symbol] == pytest.approx(reference, rel=0.02), symbol


def test_hypotheses_of_slide_11_hold_at_the_reference(capsys, tmp_path):
    _, output = run_size(capsys, tmp_path)
    assert "FAILED" not in output
    assert re.search(r"\| first-stage node .*\| 0\.168 \| 0\.200 \| \+16% \| holds \|", output)
    assert re.search(r"\| second-stage load .*\| 0\.118 \| 0\.200 \| \+41% \| holds \|", output)


def test_design_point_of_the_reference_loads(capsys, tmp_path):
    run_size(capsys, tmp_path)
    point = design.load(tmp_path / "out" / "design.toml")
    assert point.mos("M1").w_um == pytest.approx(113.3, rel=0.01)
    assert point.mos("M5").l_um == point.mos("M3").l_um
    assert point.passives["CC"].units == 2
    sides = {name: point.mos(name).w_um / point.mos("M8").w_um for name in ("M6", "M7")}
    assert sides["M7"] == 1 and sides["M6"] == pytest.approx(450 / 101, rel=0.02)


def threshold_gbw():
    """The GBW at which C2' reaches the hypothesis limit of a fifth of CL."""
    params = models.load_params(LECTURE)
    model = models.build("square-law", params)
    base = spec.load(SPEC)
    load = lambda gbw: walk.size(replace(base, gbw=gbw), model, params["choices"]).hypotheses[1]
    return brentq(lambda gbw: load(gbw).found - load(gbw).limit, 11e6, 100e6)


@pytest.mark.parametrize("factor, fails", [(0.99, False), (1.01, True)])
def test_gbw_just_past_a_hypothesis(capsys, tmp_path, factor, fails):
    """Review R2: a failed hypothesis is printed as FAILED and the design point is written all the same."""
    gbw = threshold_gbw() * factor
    text = SPEC.read_text().replace('gbw = "10 MHz"', f'gbw = "{gbw / 1e6:.4f} MHz"')
    path = tmp_path / "miller.toml"
    path.write_text(text)
    code, output = run_size(capsys, tmp_path, path)
    assert code == 0
    assert ("FAILED" in output) == fails
    point = (tmp_path / "out" / "design.toml").read_text()
    assert ('status = "FAILED"' in point) == fails
    design.load(tmp_path / "out" / "design.toml")


def test_the_walk_has_no_branch_on_the_model():
    source = (ROOT / "bugsizer" / "walk.py").read_text()
    assert "square" not in source and "gmid" not in source.lower().replace("gm_over_id", "")


def test_unknown_model(capsys, tmp_path):
    code = cli.main(["size", "miller", "--spec", str(SPEC), "--model", "nokit", "--params", str(LECTURE),
                     "--out", str(tmp_path)])
    assert code == 2
    assert "no device model 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "design.toml").exists()


def test_missing_process_parameter(tmp_path):
    params = models.load_params(LECTURE)
    del params["process"]["pmos"]["cvt_mv_um"]
    with pytest.raises(models.ModelError, match="process.pmos: missing key 'cvt_mv_um'"):
        models.build("square-law", params)


def test_garbled_choice(tmp_path):
    params = models.load_params(LECTURE)
    params["choices"]["second_pole_ratio"] = "three"
    with pytest.raises(models.ModelError, match="second_pole_ratio"):
        walk.size(spec.load(SPEC), models.build("square-law", params), params["choices"])


def test_textbook_predictions_of_the_reference(capsys, tmp_path):
    """The walk's own figures against slides 5 and 12: the second pole at 3 GBW leaves 90 - atan(1/3) deg, RC = 1/gm5
    puts the zero at infinity, and at 1 MHz the flicker corner of 165 kHz adds 16.5% to the thermal density."""
    run_size(capsys, tmp_path)
    predicted = design.load(tmp_path / "out" / "design.toml").predictions["walk"]
    assert predicted["gbw_mhz"] == pytest.approx(10.0, rel=1e-3)
    assert predicted["second_pole_mhz"] == pytest.approx(30.0, rel=1e-3)
    assert predicted["pm_deg"] == pytest.approx(71.57, abs=0.01)
    assert "zero_mhz" not in predicted
    assert predicted["sr_vus"] == pytest.approx(REFERENCE["SR"], rel=0.02)
    assert predicted["vn_1mhz_nv"] == pytest.approx(6.7 * (1 + 0.165) ** 0.5, rel=0.02)
    assert predicted["idd_ua"] == pytest.approx(REFERENCE["IDD"], rel=0.02)
    assert predicted["offset_sigma_mv"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("rc_margin, sign", [(1.5, -1), (0.5, 1)])
def test_textbook_zero_sense(rc_margin, sign):
    """RC over 1/gm5 puts the zero in the left half-plane (negative), RC under it in the right half-plane:
    1 / (2 pi CC (1/gm5 - RC)) is gm5 / (2 pi CC (1 - rc_margin)), 30 MHz either way at the reference."""
    params = models.load_params(LECTURE)
    choices = dict(params["choices"], rc_rule="corners", rc_margin=rc_margin)
    found = walk.size(spec.load(SPEC), models.build("square-law", params), choices)
    gm5, cc = found.values["gm5"], found.values["CC"]
    assert found.own["zero_mhz"] == pytest.approx(sign * gm5 / (2 * math.pi * cc * 0.5) / 1e6, rel=1e-6)
    assert found.own["zero_mhz"] * sign > 0


# SETTLING
STATE_A, STATE_B, STATE_C = (0.45e-6, 1.5e-6), (0.5e-6, 2e-6), (0.6e-6, 2e-6)


@pytest.mark.parametrize("seen, lengths", [
    ([], STATE_A),                          # the first pass
    ([STATE_A], STATE_A),                   # still settling at the same lengths
    ([STATE_A, STATE_B], STATE_C),          # lengths not taken before
    ([STATE_A, STATE_B, STATE_B], STATE_B),
])
def test_no_cycle(seen, lengths):
    assert walk.repeated(seen, lengths) == []


@pytest.mark.parametrize("first, second", [(STATE_A, STATE_B), (STATE_B, STATE_A)])
def test_two_states_are_a_cycle_in_either_order(first, second):
    cycle = walk.repeated([first, second], first)
    assert cycle == [first, second]
    assert tuple(map(max, zip(*cycle))) == STATE_B


def test_three_states_are_a_cycle():
    assert walk.repeated([STATE_C, STATE_A, STATE_B, STATE_C], STATE_A) == [STATE_A, STATE_B, STATE_C]


def test_unsettled_names_what_moved():
    before = walk.Carry(c2=1e-13, gm5_scale=1.30, lengths=STATE_A)
    after = walk.Carry(c2=1e-13 * (1 + 2e-3), gm5_scale=1.30 * (1 + 0.5e-3), lengths=STATE_B)
    assert walk.unsettled(before, after) == f"c2, lengths {STATE_A} to {STATE_B}"
    assert walk.unsettled(before, before) == "nothing moved on the last pass"


# LOADS
@pytest.mark.parametrize("cload, loads", [(10e-12, (1e-12, 10e-12)), (20e-12, (1e-12, 20e-12)),
                                           (1e-12, (1e-12,)), (0.5e-12, (0.5e-12, 1e-12))])
def test_loads_of_the_phase_margin_row(cload, loads):
    assert walk.loads(cload) == loads


@pytest.mark.parametrize("key, value, message", [
    ("supply_margin", 1.0, r"'supply_margin' must lie from 0 to below 1"),
    ("supply_margin", -0.01, r"'supply_margin' must lie from 0 to below 1"),
    ("supply_margin", "2%", r"'supply_margin' is missing or not a number"),
    ("pm_margin_deg", "6 deg", r"'pm_margin_deg' is missing or not a number"),
])
def test_garbled_margin(key, value, message):
    choices = models.load_params(ROOT / "specs" / "miller-gmid.toml")["choices"]
    choices[key] = value
    with pytest.raises(models.ModelError, match=message):
        walk.settings(choices)


def test_margins_are_read():
    found = walk.settings(models.load_params(ROOT / "specs" / "miller-gmid.toml")["choices"])
    assert (found.supply_margin, found.pm_margin) == (0.02, 4.5)
