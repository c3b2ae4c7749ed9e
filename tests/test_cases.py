import importlib.util
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

SOURCE = importlib.util.spec_from_file_location("cases", ROOT / "doc" / "cases.py")
cases = importlib.util.module_from_spec(SOURCE)
SOURCE.loader.exec_module(cases)

HEADER = "row,where,value,unit,netlist\n"


# LIMITS OF A CASE
def rows_of(table):
    return {row["name"]: row for row in table["spec"]}


def test_limits_take_the_case_figures():
    rows = rows_of(cases.limits(cases.load_case("gbw10_cl20")))
    assert (rows["gbw"]["min"], rows["gbw"]["at"]["cload"]) == (10.0, "20p")
    assert rows["phase_margin"]["at"]["cload"] == ["1p", "20p"]
    assert rows["dc_gain"]["at"]["cload"] == "20p"
    assert rows["supply_current"]["max"] == pytest.approx(1000.0)
    assert not set(cases.UNBUILT) & set(rows)


def test_light_load_case_keeps_its_loads_in_order():
    rows = rows_of(cases.limits(cases.load_case("gbw5_cl5")))
    assert rows["phase_margin"]["at"]["cload"] == ["1p", "5p"]


def test_limits_text_reads_back_and_validates(tmp_path):
    table = cases.limits(cases.load_case("gbw5_cl5"))
    path = tmp_path / "limits.toml"
    path.write_text(cases.toml_text(table, "# case limits"))
    assert tomllib.loads(path.read_text()) == table
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the case's limits can't be validated")
    found = subprocess.run(["signoff", "validate", str(path)], capture_output=True, text=True)
    assert found.returncode == 0, found.stdout + found.stderr


def test_unknown_case_is_refused():
    with pytest.raises(cases.CaseError, match="no case 'nokit'"):
        cases.load_case("nokit")


# WORST FIGURE OF A RUN
@pytest.fixture
def run(tmp_path, monkeypatch):
    """A case's build folder and sign-off run with the files that worst() reads."""
    monkeypatch.setattr(cases, "ROOT", tmp_path)
    folder = tmp_path / cases.BUILD / "demo"
    folder.mkdir(parents=True)
    specification = cases.load_case("gbw5_cl5")
    (folder / "limits.toml").write_text(cases.toml_text(cases.limits(specification), "# demo"))
    (folder / "signoff.toml").write_text('[[spec]]\nname = "dc_gain_inverting"\nfigure = "invgain.gain_db"\n'
                                         'min = 66\nstretch = true\n')
    (folder / "design.toml").write_text("[prediction.ss]\ngbw_mhz = 5.75\n[prediction.sf_hot]\npm_deg = 66.0\n"
                                        "pm_1p_deg = 79.0\nidd_ua = 128.6\n")
    signoff = tmp_path / "build" / "signoff" / "case_demo"
    (signoff / "spec").mkdir(parents=True)
    (signoff / "report.json").write_text('{"verdict": "PARTIAL"}')
    return signoff / "spec" / "values.csv"


def values(rows):
    """Every row of the table once, at a passing figure, then the given lines."""
    passing = {"gbw": 6.0, "phase_margin": 70.0, "dc_gain": 80.0, "offset_sigma": 0.7, "residual_offset": 0.2,
               "supply_current": 120.0, "slew_rate": 6.0, "noise_1mhz": 9.0, "psrr_10khz": 90.0,
               "cmrr_10khz": 90.0, "dc_gain_inverting": 80.0}
    lines = [f"{row},tt cload=5p,{value},u,layout\n" for row, value in passing.items()]
    return HEADER + "".join(lines) + "".join(f"{row},{where},{value},u,layout\n" for row, where, value in rows)


def row(table, name):
    return next(entry for entry in table if entry[0] == name)


@pytest.mark.parametrize("order", [(5.67, 5.9), (5.9, 5.67)])
def test_least_of_a_min_row_in_either_order(run, order):
    run.write_text(values([("gbw", "ss cload=5p", order[0]), ("gbw", "ff cload=5p", order[1])]))
    verdict, table = cases.worst("demo")
    name, sense, limit, number, where, margin, predicted, stretch = row(table, "gbw")
    assert verdict == "PARTIAL"
    assert (sense, limit, number) == ("at least", 5.0, 5.67)
    assert where == ("ss cload=5p" if order[0] == 5.67 else "ff cload=5p")
    assert margin == pytest.approx(0.67 / 5.0)


@pytest.mark.parametrize("order", [(128.7, 128.3), (128.3, 128.7)])
def test_greatest_of_a_max_row_in_either_order(run, order):
    run.write_text(values([("supply_current", "sf_hot", order[0]), ("supply_current", "tt", order[1])]))
    _, table = cases.worst("demo")
    entry = row(table, "supply_current")
    assert entry[3] == 128.7 and entry[5] == pytest.approx((250 - 128.7) / 250)
    assert entry[6] == (128.6 if order[0] == 128.7 else None)


@pytest.mark.parametrize("figure, margin", [(59.99, -0.01 / 60), (60.01, 0.01 / 60)])
def test_phase_margin_just_either_side_of_its_limit(run, figure, margin):
    run.write_text(values([("phase_margin", "sf_hot cload=1p", figure)]))
    _, table = cases.worst("demo")
    entry = row(table, "phase_margin")
    assert entry[5] == pytest.approx(margin) and entry[6] == 79.0


@pytest.mark.parametrize("line", ["gbw,tt cload=5p,fast,MHz,layout", "nosuchrow,tt,1.0,u,layout",
                                  "gbw,tt cload=5p"])
def test_garbled_line_fails(run, line):
    run.write_text(values([]) + line + "\n")
    with pytest.raises(cases.CaseError, match="unreadable line"):
        cases.worst("demo")


def test_row_without_a_figure_fails(run):
    run.write_text(HEADER + "gbw,tt cload=5p,6.0,MHz,layout\n")
    with pytest.raises(cases.CaseError, match="no figure of phase_margin"):
        cases.worst("demo")


def test_missing_run_fails(run):
    with pytest.raises(cases.CaseError, match="values.csv is missing"):
        cases.worst("demo")
