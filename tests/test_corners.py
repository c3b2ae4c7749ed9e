import copy
import math
import re
import tomllib
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from bugsizer import cli, corners, design, gmid, loop, models, spec, tables, walk

from conftest import ROOT

SPEC = ROOT / "specs" / "miller.toml"
CHOICES = ROOT / "specs" / "miller-gmid.toml"
TABLES = ROOT / "build" / "tables"
EDGE = 1e-3  # relative step just inside or just past a limit
GBW_HZ = {"tt": 15e6, "ss": 11e6, "ff": 19e6, "ss_bcs": 13e6, "ff_hot": 13.5e6, "sf_hot": 13.4e6}


# HYPOTHESIS CLASS
@pytest.mark.parametrize("at_least, factor, fails", [
    (False, 1 - EDGE, False), (False, 1.0, False), (False, 1 + EDGE, True),
    (True, 1 + EDGE, False), (True, 1.0, False), (True, 1 - EDGE, True),
])
def test_hypothesis_at_its_limit(at_least, factor, fails):
    row = walk.Hypothesis("phase margin", "loop model", 60.0 * factor, 60.0, "11", "ss", at_least=at_least)
    assert row.failed == fails
    assert row.margin == pytest.approx(factor - 1 if at_least else 1 - factor)


@pytest.mark.parametrize("at_least", [False, True])
@pytest.mark.parametrize("found, limit", [(math.nan, 1.0), (math.inf, 1.0), (-math.inf, 1.0), (0.5, math.nan)])
def test_hypothesis_without_a_finite_figure_fails(at_least, found, limit):
    assert walk.Hypothesis("offset", "sigma", found, limit, "4", at_least=at_least).failed


@pytest.mark.parametrize("found, status, margin", [(0.19, "holds", "+5%"), (0.21, "FAILED", "-5%")])
def test_report_row_prints_status_and_margin(found, status, margin):
    result = walk.Walk(hypotheses=[walk.Hypothesis("second-stage load", "C2' small beside CL", found, 0.2,
                                                   "11", "ff")])
    row = walk.report(result).splitlines()[-1]
    assert row == (f"| second-stage load | ff | C2' small beside CL | {found:.3f} | 0.200 | {margin} | "
                   f"{status} | 11 |")


# LOOP ELEMENTS FROM THE DEVICES
CHARGES = ("cgg", "cgs", "cgd", "cdg", "cdd", "css")


def ledger():
    """Devices whose capacitances are distinct powers of two (fF), so that every sum names its terms."""
    found = {}
    for index, role in enumerate(corners.ROLES):
        values = {name: 2.0 ** (len(CHARGES) * index + column) * 1e-15 for column, name in enumerate(CHARGES)}
        point = tables.Point(gmid=10.0 + index, vgs=0.8, vth=0.5, vdsat=0.2, density=1e-6, gain=50.0 + 10 * index,
                             ft=1e9, gmb_gm=0.2, sid=1e-24, sfl=1e-18, **values)
        found[role] = gmid.Bias(point, width=1.0, current=(index + 1) * 1e-6, vds=1.0, vsb=0.0)
    return found


def test_elements_take_each_device_term_once():
    found = ledger()

    def c(role, name):
        return found[role].capacitance(name)

    parts = corners.elements(found, 10e-12, 500.0)
    expected = {
        "gm1": found["M1"].gm, "gm3": found["M3"].gm, "gm5": found["M5"].gm,
        "g1": found["M1"].gds + found["M3"].gds, "g2": found["M2"].gds + found["M4"].gds,
        "go": found["M5"].gds + found["M6"].gds,
        "cm": c("M3", "cgg") + c("M3", "cdd") - c("M3", "cgd") - c("M3", "cdg") + c("M4", "cgg") + c("M1", "cdd"),
        "c1": c("M5", "cgg") - c("M5", "cgd") + c("M2", "cdd") + c("M4", "cdd"),
        "c2": c("M5", "cdd") - c("M5", "cgd") + c("M6", "cdd"), "cgd5": c("M5", "cgd"), "cc": 10e-12, "rc": 500.0,
        "cdg1": c("M1", "cdg"), "cdg4": c("M4", "cdg"), "cin": c("M1", "cgg") - c("M1", "cgs") / 2,
        "gm6": found["M6"].gm, "cgd6": c("M6", "cgd"), "cdg6": c("M6", "cdg"),
        "gbias": found["M8"].gm + found["M8"].gds,
        "cbias": c("M6", "cgg") + c("M7", "cgg") + c("M8", "cgg") + c("M8", "cdd") - c("M8", "cgd") - c("M8", "cdg"),
    }
    assert {name: getattr(parts, name) for name in expected} == pytest.approx(expected, rel=1e-12)
    assert set(expected) == {field for field in loop.Elements.__dataclass_fields__}
    gate = corners.gates(found, parts)
    assert (gate.m5, gate.m6) == pytest.approx((c("M5", "cgg") - c("M5", "cgd"), c("M6", "cgg")), rel=1e-12)


@pytest.mark.parametrize("role", corners.ROLES)
def test_elements_need_every_device(role):
    found = ledger()
    del found[role]
    with pytest.raises(KeyError, match=role):
        corners.elements(found, 10e-12, 500.0)


# ONE PASS AT THE REAL TABLES
@pytest.fixture(scope="module")
def sized():
    params = models.load_params(CHOICES)
    params["tables"] = str(TABLES)
    model = models.build("gmid", params)
    specification = spec.load(SPEC)
    found = walk.settings(params["choices"])
    first = walk._pass(specification, model, found, walk.Carry(crossover=found.crossover))
    devices, sizes = corners.drawn_sizes(first)
    biases = {}
    for corner in model.corner_names():
        biases[corner, None, None] = model.bias(sizes, corner)
        for vcm in model.input_range:
            biases[corner, specification.vdd_min, vcm] = model.bias(sizes, corner, vdd=specification.vdd_min,
                                                                    vcm=vcm)
    return SimpleNamespace(model=model, spec=specification, settings=found, walk=first, biases=biases,
                           cc_unit=first.values["CC"] / devices["CC"]["units"])


def made_up(corner, cload, changes):
    gbw = GBW_HZ[corner]
    values = {"gbw_hz": gbw, "pm_deg": 75.0, "dc_gain_db": 80.0, "second_pole_hz": 3.0 * gbw,
              "zero_hz": -1e8, "mirror_pole_hz": 6.0 * gbw, "crossover_factor": 0.9}
    values.update(changes.get((corner, cload), {}))
    return loop.Figures(**values)


def analyse(sized, monkeypatch, figures=None, headroom=None, inverse_gm5=None, drain=None, rc=None,
            specification=None, settings=None, values=None):
    """corners.analyse on the fixture's pass with made-up loop figures, passives and chosen device changes.

    figures: (corner, CL): Figures fields; headroom: corner: role: VDS - VDSAT at the low input end;
    inverse_gm5 and drain: corner: 1/gm5 (ohm) and C2 (F); rc: corner or section: RC (ohm).
    """
    model = sized.model
    model.correction = {}
    current = []

    def bias(sizes, corner, vdd=None, vcm=None):
        current[:] = [corner]
        found = dict(sized.biases[corner, vdd, vcm])
        if vdd is not None and vcm == model.input_range[0]:
            for role, value in (headroom or {}).get(corner, {}).items():
                found[role] = replace(found[role], vds=found[role].point.vdsat + value)
        return found

    elements = corners.elements

    def changed(found, cc, resistor):
        parts = elements(found, cc, resistor)
        corner = current[0]
        if corner in (inverse_gm5 or {}):
            parts = replace(parts, gm5=1 / inverse_gm5[corner])
        if corner in (drain or {}):
            parts = replace(parts, c2=drain[corner])
        return parts

    def rppd(width, length, corner=None, section=None, temp=None):
        return (rc or {}).get(corner or section, 5e3)

    monkeypatch.setattr(model, "bias", bias)
    monkeypatch.setattr(model, "cmim_farad", lambda width, length, corner: sized.cc_unit)
    monkeypatch.setattr(model, "rppd_ohm", rppd)
    monkeypatch.setattr(corners, "elements", changed)
    monkeypatch.setattr(loop, "figures", lambda parts, cload: made_up(current[0], cload, figures or {}))
    result = copy.deepcopy(sized.walk)
    result.values.update(values or {})
    following = corners.analyse(result, specification or sized.spec, model, settings or sized.settings,
                                walk.Carry(crossover=sized.settings.crossover))
    return result, following


def rows(result, name):
    return {row.corner: row for row in result.hypotheses if row.name == name}


def failed(result):
    return sorted((row.name, row.corner) for row in result.hypotheses if row.failed)


# EVERY CORNER, JUST INSIDE AND JUST PAST
def test_made_up_figures_hold_everywhere(sized, monkeypatch):
    result, _ = analyse(sized, monkeypatch)
    assert failed(result) == []
    assert len(rows(result, "compensation rule")) == len(GBW_HZ)


@pytest.mark.parametrize("factor", [1 + EDGE, 1 - EDGE])
@pytest.mark.parametrize("name, corner, cload, field, limit", [
    ("compensation rule", "ss", 10e-12, "second_pole_hz", 2.5),
    ("mirror pole", "sf_hot", 10e-12, "mirror_pole_hz", 3.0),
])
def test_ratio_to_gbw_at_its_limit(sized, monkeypatch, factor, name, corner, cload, field, limit):
    change = {(corner, cload): {field: limit * factor * GBW_HZ[corner]}}
    result, _ = analyse(sized, monkeypatch, figures=change)
    row = rows(result, name)[corner]
    assert row.found == pytest.approx(limit * factor) and row.limit == limit
    assert failed(result) == ([(name, corner)] if factor < 1 else [])


@pytest.mark.parametrize("factor", [1 + EDGE, 1 - EDGE])
@pytest.mark.parametrize("corner, cload", [("ff", 1e-12), ("ss_bcs", 10e-12)])
def test_phase_margin_at_its_limit(sized, monkeypatch, factor, corner, cload):
    target = sized.spec.phase_margin + sized.settings.pm_margin
    result, _ = analyse(sized, monkeypatch, figures={(corner, cload): {"pm_deg": target * factor}})
    found = [row for row in result.hypotheses if row.name == "phase margin" and row.corner == corner
             and f"CL {cload * 1e12:g} pF," in row.assumed]
    assert [(row.found, row.limit) for row in found] == [(pytest.approx(target * factor), target)]
    assert failed(result) == ([("phase margin", corner)] if factor < 1 else [])


@pytest.mark.parametrize("factor", [1 + EDGE, 1 - EDGE])
@pytest.mark.parametrize("name", ["second-stage load", "first-stage node"])
def test_capacitance_ratio_at_its_limit(sized, monkeypatch, factor, name):
    result, _ = analyse(sized, monkeypatch)
    found = {corner: row.found for corner, row in rows(result, name).items()}
    worst = max(found.values())
    result, _ = analyse(sized, monkeypatch, settings=replace(sized.settings, limit=worst * factor))

    # ss and ss_bcs share their devices, so they tie
    tied = sorted(corner for corner, value in found.items() if math.isclose(value, worst, rel_tol=1e-12))
    assert tied and len(tied) < len(found)
    assert [corner for kind, corner in failed(result) if kind == name] == (tied if factor < 1 else [])


def supplies(monkeypatch, currents):
    monkeypatch.setattr(corners, "supply_current",
                        lambda model, devices, found, corner, reference: currents.get(corner, 300e-6))


@pytest.mark.parametrize("factor", [1 - EDGE, 1 + EDGE])
def test_supply_current_at_its_limit(sized, monkeypatch, factor):
    limit = sized.spec.supply_current * (1 - sized.settings.supply_margin)
    supplies(monkeypatch, {"ff_hot": limit * factor})
    result, _ = analyse(sized, monkeypatch)
    row = rows(result, "supply current")["ff_hot"]
    assert (row.found, row.limit) == (pytest.approx(limit * factor * 1e6), pytest.approx(limit * 1e6))
    assert row.failed == (factor > 1)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_supply_current_takes_the_worst_corner_in_either_order(sized, monkeypatch, order):
    supplies(monkeypatch, dict(zip(order, (480e-6, 470e-6))))
    result, _ = analyse(sized, monkeypatch)
    assert list(rows(result, "supply current")) == [order[0]]
    assert rows(result, "supply current")[order[0]].found == pytest.approx(480.0)
    assert result.predictions[order[1]]["idd_ua"] == pytest.approx(470.0)


@pytest.mark.parametrize("factor", [1 + EDGE, 1 - EDGE])
def test_offset_at_its_limit(sized, monkeypatch, factor):
    result, _ = analyse(sized, monkeypatch)
    sigma = rows(result, "offset")["tt"].found
    monkeypatch.setattr(sized.model, "designed_sigma", sigma * 1e-3 * factor)
    result, _ = analyse(sized, monkeypatch)
    assert rows(result, "offset")["tt"].failed == (factor < 1)


# SATURATION, THE LEAST HEADROOM
@pytest.mark.parametrize("factor", [1 + EDGE, 1 - EDGE])
def test_saturation_at_its_limit(sized, monkeypatch, factor):
    limit = sized.model.headroom_v
    result, _ = analyse(sized, monkeypatch, headroom={"ss": {"M5": limit * factor}})
    row = [row for row in result.hypotheses if row.name == "saturation" and row.corner == "ss"][0]
    assert "(low); least M5" in row.assumed and row.found == pytest.approx(limit * factor)
    assert failed(result) == ([("saturation", "ss")] if factor < 1 else [])


@pytest.mark.parametrize("order", [("M5", "M6"), ("M6", "M5")])
def test_saturation_names_the_least_headroom_in_either_order(sized, monkeypatch, order):
    given = dict(zip(order, (0.09, 0.095)))
    result, _ = analyse(sized, monkeypatch, headroom={"ff_hot": given})
    row = [row for row in result.hypotheses if row.name == "saturation" and row.corner == "ff_hot"][0]
    assert row.assumed.endswith(f"least {order[0]} (V)")
    assert row.found == pytest.approx(0.09) and row.failed


# ZERO AT EVERY CORNER AND THE RULE
@pytest.mark.parametrize("factor", [1 + EDGE, 1 - EDGE])
def test_zero_at_a_corner_at_its_limit(sized, monkeypatch, factor):
    result, _ = analyse(sized, monkeypatch, inverse_gm5={corner: 300.0 for corner in GBW_HZ},
                        rc={"ss": 300.0 * factor, "res_bcs": 400.0})
    row = rows(result, "zero")["ss"]
    assert (row.found, row.limit) == (pytest.approx(300.0 * factor), pytest.approx(300.0))
    assert failed(result) == ([("zero", "ss")] if factor < 1 else [])


@pytest.mark.parametrize("factor", [1 + EDGE, 1 - EDGE])
def test_zero_rule_at_its_limit(sized, monkeypatch, factor):
    inverse = {corner: 300.0 for corner in GBW_HZ} | {"ff_hot": 400.0}
    result, _ = analyse(sized, monkeypatch, inverse_gm5=inverse,
                        rc={"res_bcs": 400.0 * factor, "ff_hot": 500.0})
    row = rows(result, "zero rule")[""]
    assert (row.found, row.limit) == (pytest.approx(400.0 * factor), pytest.approx(400.0))
    assert row.failed == (factor < 1)


@pytest.mark.parametrize("order", [("ss", "sf_hot"), ("sf_hot", "ss")])
def test_zero_rule_takes_the_largest_inverse_gm5_in_either_order(sized, monkeypatch, order):
    inverse = {corner: 300.0 for corner in GBW_HZ} | dict(zip(order, (400.0, 410.0)))
    result, _ = analyse(sized, monkeypatch, inverse_gm5=inverse, rc={"res_bcs": 405.0})
    row = rows(result, "zero rule")[""]
    assert row.limit == pytest.approx(410.0) and row.failed


# WHAT THE NEXT PASS TAKES
@pytest.mark.parametrize("order", [("ss", "ss_bcs"), ("ss_bcs", "ss")])
def test_slow_corner_by_least_gbw_sets_the_next_pass(sized, monkeypatch, order):
    changes = {}
    for corner, gbw, crossover in zip(order, (10e6, 10.5e6), (0.8, 0.85)):
        for cload in corners.loads(sized.spec.cload):
            changes[corner, cload] = {"gbw_hz": gbw, "second_pole_hz": 3 * gbw, "mirror_pole_hz": 6 * gbw,
                                      "crossover_factor": crossover}
    result, following = analyse(sized, monkeypatch, figures=changes)
    slow = order[0]
    assert following.crossover == 0.8
    assert sized.model.correction["M1"] == pytest.approx(
        sized.biases[slow, None, None]["M1"].gm / result.values["gm1"])
    assert sized.model.correction["M5"] == pytest.approx(
        sized.biases[slow, None, None]["M5"].gm / result.values["gm5"])


@pytest.mark.parametrize("order", [("ff", "ff_hot"), ("ff_hot", "ff")])
def test_worst_compensation_rule_sets_the_gm5_factor_in_either_order(sized, monkeypatch, order):
    changes = {(corner, 10e-12): {"second_pole_hz": ratio * GBW_HZ[corner]}
               for corner, ratio in zip(order, (2.3, 2.4))}
    result, following = analyse(sized, monkeypatch, figures=changes)
    assert following.gm5_scale == pytest.approx((1 + walk.SETTLED) * 2.5 / 2.3)
    assert failed(result) == sorted(("compensation rule", corner) for corner in order)


@pytest.mark.parametrize("order", [("tt", "sf_hot"), ("sf_hot", "tt")])
def test_largest_device_load_is_carried_in_either_order(sized, monkeypatch, order):
    found = {corner: sized.biases[corner, None, None] for corner in GBW_HZ}
    cgd5 = {corner: found[corner]["M5"].capacitance("cgd") for corner in GBW_HZ}
    drain = dict(zip(order, (2e-12, 1.9e-12)))
    _, following = analyse(sized, monkeypatch, drain=drain)
    assert following.c2 == pytest.approx(2e-12 + cgd5[order[0]])


# GBW OUT OF REACH
def brute_force_second_pole(gm5, gate5, drain, cc, cload):
    scale = np.logspace(-4, 4, 200001)
    c1, c2 = scale * gate5, cload + scale * drain
    return np.max(scale * gm5 * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2))))


@pytest.mark.parametrize("gate5, drain", [(1e-12, 0.3e-12), (0.3e-12, 1e-12), (5e-15, 2e-15)])
def test_second_pole_reach_is_the_peak_over_gm5(gate5, drain):
    reach = corners.second_pole_reach(3e-3, gate5, drain, 10e-12, 10e-12)
    assert reach == pytest.approx(brute_force_second_pole(3e-3, gate5, drain, 10e-12, 10e-12), rel=1e-6)


def least_reach(sized):
    found = {}
    for corner in GBW_HZ:
        devices = sized.biases[corner, None, None]
        parts = corners.elements(devices, sized.walk.values["CC"], 500.0)
        found[corner] = corners.second_pole_reach(parts.gm5, devices["M5"].capacitance("cgg") - parts.cgd5,
                                                  parts.c2, parts.cc, sized.spec.cload)
    corner = min(found, key=found.get)
    return corner, found[corner]


def test_gbw_just_inside_the_reach_goes_on(sized, monkeypatch):
    _, reach = least_reach(sized)
    gbw = reach / sized.settings.ratio * (1 - EDGE)
    analyse(sized, monkeypatch, specification=replace(sized.spec, gbw=gbw))


def test_gbw_just_past_the_reach_is_refused(sized, monkeypatch):
    corner, reach = least_reach(sized)
    gbw = reach / sized.settings.ratio * (1 + EDGE)
    with pytest.raises(spec.SpecError, match=rf"gbw {gbw / 1e6:g} MHz is out of reach: at {corner} "):
        analyse(sized, monkeypatch, specification=replace(sized.spec, gbw=gbw))


# TABLE LOOKUPS
@pytest.fixture(scope="module")
def table():
    return tables.load(TABLES / "sg13_hv_nmos_mos_ss_125C_3V_L1.npy")


def looked_up(table, density):
    return gmid.at_density(table, density, 1.5, 0.2)


def reach_ends(table):
    """Least and greatest density of at_density, whose reach stops 1e-6 inside the branch's gm/ID ends."""
    top, least = table.reach(1.5, 0.2)
    return [table.at_gmid(value, 1.5, 0.2).density for value in (top * (1 - 1e-6), least * (1 + 1e-6))]


@pytest.mark.parametrize("end, factor", [(0, 1.0), (0, 1 + 1e-6), (1, 1.0), (1, 1 - 1e-6)])
def test_density_just_inside_each_end_of_the_reach(table, end, factor):
    density = reach_ends(table)[end] * factor
    point = looked_up(table, density)
    assert point.density == pytest.approx(density, rel=1e-9)
    top, least = table.reach(1.5, 0.2)
    assert least <= point.gmid <= top


@pytest.mark.parametrize("end, factor", [(0, 1 - 1e-6), (1, 1 + 1e-6)])
def test_density_just_past_each_end_of_the_reach(table, end, factor):
    density = reach_ends(table)[end] * factor
    with pytest.raises(tables.TableError, match=r"outside the 1 um sg13_hv_nmos table's reach"):
        looked_up(table, density)


@pytest.mark.parametrize("density", [math.nan, -1e-6, 0.0, math.inf])
def test_garbled_density_is_refused(table, density):
    with pytest.raises(tables.TableError):
        looked_up(table, density)


@pytest.mark.parametrize("order", [("ss", "sf_hot"), ("sf_hot", "ss")])
def test_slowest_corner_in_either_order(monkeypatch, order):
    values = {"tt": 12.0, "ff": 13.0, "ss_bcs": 11.0, "ff_hot": 11.5} | dict(zip(order, (10.0, 10.5)))
    model = object.__new__(gmid.GmId)
    model.corners = {corner: {"vdd": 3.3} for corner in values}
    model._role_table = lambda role, length, corner: corner
    monkeypatch.setattr(gmid, "at_density", lambda found, density, vds, vsb: SimpleNamespace(gmid=values[found]))
    assert model._slowest("M1", 1.0, 1e-6) == (10.0, order[0])


def test_unknown_corner_is_refused():
    with pytest.raises(tables.TableError, match=r"no locked sign-off corner 'nokit' \(the locked corners are tt, "):
        tables.for_corner(TABLES, "sg13_hv_nmos", 1.0, "nokit")


# REPORT AND DESIGN POINT OF A FAILED HYPOTHESIS
def test_failed_hypothesis_is_printed_and_recorded(sized, monkeypatch):
    result, _ = analyse(sized, monkeypatch, figures={("ss_bcs", 10e-12): {"pm_deg": 57.0}})
    lines = [line for line in walk.report(result).splitlines()
             if line.startswith("| phase margin | ss_bcs | loop model, CL 10 pF")]
    assert lines == ["| phase margin | ss_bcs | loop model, CL 10 pF, the limit and 4.5 deg (deg) | 57.000 | 64.500 | "
                     "-12% | FAILED | 11 |"]
    point = tomllib.loads(design.from_walk(result, "bugsizer size miller", "gmid", {}))
    status = {(row["name"], row.get("corner", "")): row["status"] for row in point["hypothesis"]
              if "CL 10 pF" in row["assumed"] or row["name"] != "phase margin"}
    assert status[("phase margin", "ss_bcs")] == "FAILED"
    assert [key for key, value in status.items() if value == "FAILED"] == [("phase margin", "ss_bcs")]


# BAD INPUT: A CLEAR ERROR, EXIT 2 AND NOTHING WRITTEN
def choices_file(tmp_path, folder, old=None, new=None):
    text = CHOICES.read_text().replace('tables = "build/tables"', f'tables = "{folder}"')
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "choices.toml"
    path.write_text(text)
    return path


def spec_file(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "miller.toml"
    path.write_text(text.replace(old, new))
    return path


def linked_tables(tmp_path, skip=(), swap=None):
    """A table folder of links to build/tables without some files, and one table pointed at another's files."""
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in TABLES.iterdir():
        if path.is_file() and path.name not in skip:
            (folder / path.name).symlink_to(path)
    if swap:
        name, other = swap
        for suffix in (".npy", ".json"):
            link = (folder / name).with_suffix(suffix)
            link.unlink()
            link.symlink_to((TABLES / other).with_suffix(suffix))
    return folder


def size(capsys, tmp_path, specification=SPEC, params=CHOICES):
    code = cli.main(["size", "miller", "--spec", str(specification), "--model", "gmid", "--params", str(params),
                     "--out", str(tmp_path / "out")])
    output = capsys.readouterr()
    assert not (tmp_path / "out" / "design.toml").exists()
    return code, output.err


@pytest.mark.parametrize("old, new, message", [
    ('vdd_min = "3.0 V"\n', "", r"missing key 'vdd_min'"),
    ('gbw = "10 MHz"', 'gbw = "1O MHz"', r"gbw: '1O MHz' is not a number with a unit"),
    ('gbw = "10 MHz"', 'gbw = "10 Mhz"', r"gbw: '10 Mhz' is in 'hz', which is not a unit of Hz"),
    ('cload = "10 pF"', 'cload = "10 pFarad"', r"cload: '10 pFarad' is in 'Farad', which is not a unit of F"),
])
def test_bad_specification(capsys, tmp_path, old, new, message):
    code, error = size(capsys, tmp_path, specification=spec_file(tmp_path, old, new))
    assert code == 2
    assert re.search(message, error)


@pytest.mark.parametrize("old, new, message", [
    ("gmid_m1 = 16.0", 'gmid_m1 = "sixteen"', r"choices: 'gmid_m1' is missing or not a number"),
    ("second_pole_ratio = 2.5", 'second_pole_ratio = "2.5x"',
     r"choices: 'second_pole_ratio' is missing or not a number"),
])
def test_garbled_choice(capsys, tmp_path, old, new, message):
    code, error = size(capsys, tmp_path, params=choices_file(tmp_path, TABLES, old, new))
    assert code == 2
    assert re.search(message, error)


def test_table_missing_for_one_corner(capsys, tmp_path):
    folder = linked_tables(tmp_path, skip={"sg13_hv_pmos_mos_ss_125C_3V_L1.npy"})
    code, error = size(capsys, tmp_path, params=choices_file(tmp_path, folder))
    assert code == 2
    assert f"no sg13_hv_pmos mos_ss table for L 1 um in {folder}" in error


def test_table_at_the_wrong_temperature(capsys, tmp_path):
    name = "sg13_hv_nmos_mos_ff_-40C_3.3V_L1.npy"
    folder = linked_tables(tmp_path, swap=(name, "sg13_hv_nmos_mos_ff_125C_3V_L1.npy"))
    code, error = size(capsys, tmp_path, params=choices_file(tmp_path, folder))
    assert code == 2
    assert f"{folder / name} holds sg13_hv_nmos mos_ff L 1 um at 125 C and 3 V, not what its name says" in error


@pytest.mark.parametrize("gbw, message", [
    # the second pole's reach itself is under the rule
    ("2 GHz", r"gbw 2000 MHz is out of reach: at \w+ no gm5 puts the second pole above [0-9.]+ MHz"),
    # the reach passes, gm5 grows pass after pass and the loop model breaks
    ("100 MHz", r"gbw 100 MHz is out of reach: at \w+ the loop model fails on pass \d+"),
])
def test_gbw_that_no_device_reaches(capsys, tmp_path, monkeypatch, gbw, message):
    monkeypatch.chdir(ROOT)
    code, error = size(capsys, tmp_path, specification=spec_file(tmp_path, 'gbw = "10 MHz"', f'gbw = "{gbw}"'),
                       params=choices_file(tmp_path, TABLES))
    assert code == 2
    assert re.search(message, error)


# THE SPECIFICATION'S LOAD
def test_loads_follow_the_specification(sized, monkeypatch):
    """With CL 20 pF every load-dependent row, the reach and the predictions take 20 pF and 1 pF."""
    asked, reached = set(), set()
    reach = corners.second_pole_reach

    def record_reach(gm5, gate5, drain, cc, cload):
        reached.add(cload)
        return reach(gm5, gate5, drain, cc, cload)

    monkeypatch.setattr(corners, "second_pole_reach", record_reach)
    heavy = 20e-12
    changes = {(corner, heavy): {"pm_deg": 70.0 + index} for index, corner in enumerate(GBW_HZ)}
    result, _ = analyse(sized, monkeypatch, figures=changes, specification=replace(sized.spec, cload=heavy))
    for row in result.hypotheses:
        if row.name in ("compensation rule", "phase margin"):
            asked.add(re.search(r"CL (\d+) pF", row.assumed).group(1))
    assert asked == {"1", "20"} and reached == {heavy}
    assert all("CL 20 pF" in row.assumed for row in result.hypotheses if row.name == "compensation rule")
    for index, corner in enumerate(GBW_HZ):
        assert result.predictions[corner]["pm_deg"] == 70.0 + index
        assert result.predictions[corner]["pm_1p_deg"] == 75.0


# GM5 FOR THE PHASE MARGIN TARGET
def two_stage(sized):
    devices = sized.biases["ss_bcs", None, None]
    parts = corners.elements(devices, 9e-12, 500.0)
    return parts, corners.gates(devices, parts)


def test_grown_stage_matches_the_reach_formula(sized):
    """The grown elements' second pole is the closed form that second_pole_reach maximises."""
    parts, gate = two_stage(sized)
    for scale in (0.5, 1.0, 2.0):
        found = loop.figures(corners.grown(parts, gate, scale), 10e-12).second_pole_hz
        c1, c2 = parts.c1 + (scale - 1) * gate.m5, 10e-12 + scale * parts.c2
        assert found == pytest.approx(scale * parts.gm5 * parts.cc / (2 * math.pi * (c1 * c2 + parts.cc * (c1 + c2))),
                                      rel=1e-12)
        assert corners.grown(parts, gate, scale).rc * scale == pytest.approx(parts.rc, rel=1e-12)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_grown_stage_carries_m6_onto_the_bias_line(sized, scale):
    """M6 grows with M5: its gm and its capacitances to OUT with it, and its gates onto IBIAS beside M7 and M8,
    whose conductance stays. The first stage and the gates of M1 stay."""
    parts, gate = two_stage(sized)
    found = corners.grown(parts, gate, scale)
    for name in ("gm6", "cgd6", "cdg6"):
        assert getattr(found, name) == pytest.approx(scale * getattr(parts, name), rel=1e-12)
    assert found.cbias == pytest.approx(parts.cbias + (scale - 1) * gate.m6, rel=1e-12)
    assert gate.m6 < parts.cbias
    for name in ("gbias", "gm1", "gm3", "cm", "cdg1", "cdg4", "cin", "cc"):
        assert getattr(found, name) == getattr(parts, name)


def test_phase_step_grows_the_stage_when_short_and_shrinks_it_when_over(sized):
    parts, gate = two_stage(sized)
    margin = loop.figures(parts, 10e-12).pm_deg
    at = {("ss_bcs", 10e-12): (parts, gate)}
    assert corners.phase_step(at, margin + 1.0) > 1 > corners.phase_step(at, margin - 1.0)
    assert corners.phase_step(at, margin) == pytest.approx(1.0, abs=1e-9)


def test_phase_step_lands_near_the_target(sized):
    """Half a Newton step in log, so two steps bring the margin within a tenth of the shortfall."""
    parts, gate = two_stage(sized)
    margin = loop.figures(parts, 10e-12).pm_deg
    target = margin + 3.0
    scale = 1.0
    for _ in range(2):
        scale *= corners.phase_step({("ss_bcs", 10e-12): (corners.grown(parts, gate, scale), gate)}, target)
    reached = loop.figures(corners.grown(parts, gate, scale), 10e-12).pm_deg
    assert margin + 3.0 * 0.5 < reached < target + 0.3


@pytest.mark.parametrize("shortfall, step", [(90.0, corners.PHASE_STEP), (-90.0, 1 / corners.PHASE_STEP)])
def test_phase_step_is_held_either_way(sized, shortfall, step):
    parts, gate = two_stage(sized)
    margin = loop.figures(parts, 10e-12).pm_deg
    assert corners.phase_step({("ss_bcs", 10e-12): (parts, gate)}, margin + shortfall) == step


@pytest.mark.parametrize("order", [("ss_bcs", "sf_hot"), ("sf_hot", "ss_bcs")])
def test_phase_step_takes_the_least_margin_in_either_order(sized, order):
    parts, gate = two_stage(sized)
    weak = replace(parts, rc=0.0)  # zero at 1/gm5 in the right half-plane, less phase
    at = {(order[0], 10e-12): (weak, gate), (order[1], 10e-12): (parts, gate)}
    target = loop.figures(weak, 10e-12).pm_deg + 1.0
    assert corners.phase_step(at, target) == corners.phase_step({(order[0], 10e-12): (weak, gate)}, target)


def test_phase_step_needs_figures():
    with pytest.raises(ValueError, match="no loop elements"):
        corners.phase_step({}, 66.0)


# SETTLING
def test_walk_that_does_not_settle_is_refused(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(walk, "PASSES", 3)
    code, error = size(capsys, tmp_path, params=choices_file(tmp_path, TABLES))
    assert code == 2
    assert re.search(r"the walk did not settle in 3 passes \(.*gm5_scale.*\); no design point is written", error)


def test_two_state_walk_holds_the_longer_lengths(capsys, tmp_path, monkeypatch):
    """GBW 20 MHz: the pair and the mirror alternate between 0.45 um and 1.5 um, and 0.5 um and 2 um."""
    monkeypatch.chdir(ROOT)
    specification = ROOT / "tests" / "cases" / "spec_gbw20_cl10.toml"
    code = cli.main(["size", "miller", "--spec", str(specification), "--model", "gmid", "--params",
                     str(choices_file(tmp_path, TABLES)), "--out", str(tmp_path / "out")])
    capsys.readouterr()
    assert code == 0
    data = tomllib.loads((tmp_path / "out" / "design.toml").read_text())
    assert (data["design"]["held_l1_um"], data["design"]["held_l3_um"]) == (0.5, 2.0)
    assert (data["device"]["M1"]["l_um"], data["device"]["M3"]["l_um"]) == (0.5, 2.0)
    assert data["design"]["passes"] < walk.PASSES
    offset, = [row for row in data["hypothesis"] if row["name"] == "offset"]
    assert offset["status"] == "holds"
