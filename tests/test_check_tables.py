import importlib.util
import math

import pytest

from bugsizer import characterise, tables

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("check_tables", ROOT / "doc" / "check_tables.py")
check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check)


def clean(error=0.001):
    worst = {group: {name: (error, "somewhere") for name in check.QUANTITIES} for group in check.GROUPS}
    currents = {device: {"cdd": (1.0e-15, 1.01e-15), "css": (2.0e-15, 1.98e-15), "cdg": (0.8e-15, 0.79e-15)}
                for device in check.DEVICES}
    return worst, currents


# VERDICT

def test_clean_figures_pass():
    assert check.misses(*clean()) == []


@pytest.mark.parametrize("group", list(check.GROUPS))
@pytest.mark.parametrize("error, fails", [(0.0099, False), (-0.0099, False), (0.0101, True), (-0.0101, True)])
def test_lookup_error_at_the_bound(group, error, fails):
    worst, currents = clean()
    worst[group]["cdd"] = (error, "at the bound")
    found = check.misses(worst, currents)
    assert bool(found) == fails
    if fails:
        assert found[0].startswith(f"{group} cdd:")


@pytest.mark.parametrize("name", ["css", "cdg"])
@pytest.mark.parametrize("ratio, fails", [(1.049, False), (0.951, False), (1.051, True), (0.949, True)])
def test_ac_error_at_the_bound(name, ratio, fails):
    worst, currents = clean()
    currents["sg13_hv_pmos"][name] = (ratio * 2e-15, 2e-15)
    found = check.misses(worst, currents)
    assert bool(found) == fails
    if fails:
        assert found[0].startswith(f"sg13_hv_pmos {name}:")


@pytest.mark.parametrize("change", ["missing quantity", "missing group", "nan", "no ac", "no cdg", "zero current"])
def test_missing_or_garbled_figures_fail(change):
    worst, currents = clean()
    if change == "missing quantity":
        del worst["saturation"]["ft"]
    elif change == "missing group":
        del worst["near_vdsat"]
    elif change == "nan":
        worst["saturation"]["sid"] = (math.nan, "nowhere")
    elif change == "no ac":
        del currents["sg13_hv_nmos"]
    elif change == "no cdg":
        del currents["sg13_hv_pmos"]["cdg"]
    else:
        currents["sg13_hv_nmos"]["cdd"] = (1e-15, 0.0)
    assert check.misses(worst, currents)


@pytest.mark.parametrize("order", [1, -1], ids=["small first", "large first"])
def test_merge_keeps_the_larger_error(order):
    counts = dict.fromkeys((*check.GROUPS, "triode", "near_peak", "below_reach"), 1)
    parts = []
    for error in (0.002, -0.004)[::order]:
        worst = {group: {name: (error, f"{error}") for name in check.QUANTITIES} for group in check.GROUPS}
        parts.append((counts, worst))
    _, worst = check.merge(parts)
    assert worst["saturation"]["gain"] == (-0.004, "-0.004")


def test_merge_of_an_empty_group_fails():
    counts = dict.fromkeys((*check.GROUPS, "triode", "near_peak", "below_reach"), 0)
    with pytest.raises(check.CheckError, match="no points fell in the saturation group"):
        check.merge([(counts, {group: {} for group in check.GROUPS})])


# A SLICE OF THE RUN

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    """Tables of both devices at 1 um and mos_tt on the production grid, made here because CI tests first."""
    folder = tmp_path_factory.mktemp("check_tables")
    characterise.characterise(list(check.DEVICES), [1.0], ["mos_tt"], folder=folder / "tables", workers=2,
                              progress=None)
    return folder


def test_slice_of_the_tables_within_the_bounds(work, monkeypatch):
    """One length at tt for both devices, every VDS and VSB of the full check, against the same bounds."""
    monkeypatch.setattr(check, "TABLES", work / "tables")
    monkeypatch.setattr(check, "WORK", work / "runs")
    results = [check.compare((device, 1.0, "mos_tt", 27.0, 3.3)) for device in check.DEVICES]
    counts, worst = check.merge(results)
    currents = {device: check.compare_ac(device) for device in check.DEVICES}
    assert counts["saturation"] > 1000 and counts["near_vdsat"] > 400
    assert check.misses(worst, currents) == []


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(check, "TABLES", tmp_path)
    monkeypatch.setattr(check, "WORK", tmp_path / "work")
    with pytest.raises(tables.TableError):
        check.compare(("sg13_hv_nmos", 1.0, "mos_tt", 27.0, 3.3))
