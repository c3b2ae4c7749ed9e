import re
import tomllib

import pytest

from bugsizer import spec
from bugsizer.spec import SpecError

from conftest import ROOT

SPEC = ROOT / "specs" / "miller.toml"
BASE = tomllib.loads(SPEC.read_text())["specification"]

# RANGES, each bound with the value on it and one just past it
# (key, on the bound, its value, just past, other keys the bound needs)
BOUNDS = [
    ("gbw", "1 kHz", 1e3, "999 Hz", {}),
    ("gbw", "10 GHz", 1e10, "10.1 GHz", {}),
    ("cload", "1 fF", 1e-15, "0.99 fF", {}),
    ("cload", "1 nF", 1e-9, "1.01 nF", {}),
    ("phase_margin", "30 deg", 30.0, "29.9 deg", {}),
    ("phase_margin", "89 deg", 89.0, "89.1 deg", {}),
    ("offset_sigma", "1 uV", 1e-6, "0.99 uV", {}),
    ("offset_sigma", "1 V", 1.0, "1.01 V", {}),
    ("supply_current", "0.1 uA", 1e-7, "99 nA", {}),
    ("supply_current", "1 A", 1.0, "1.01 A", {}),
    ("vdd", "0.5 V", 0.5, "0.49 V", {"vdd_min": "0.5 V", "input_common_mode": "0.25 V"}),
    ("vdd", "3.3 V", 3.3, "3.31 V", {}),
    ("vdd_min", "0.5 V", 0.5, "0.49 V", {"input_common_mode": "0.25 V"}),
    ("vdd_min", "3.3 V", 3.3, "3.31 V", {}),
]


def written(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "miller.toml"
    path.write_text(text.replace(old, new))
    return path


def changed(tmp_path, **changes):
    table = {**BASE, **changes}
    path = tmp_path / "specification.toml"
    path.write_text("[specification]\n" + "".join(f'{key} = "{value}"\n' for key, value in table.items()))
    return path


def test_specification_loads():
    specification = spec.load(SPEC)
    assert specification.gbw == 10e6
    assert specification.cload == pytest.approx(10e-12)
    assert specification.offset_sigma == pytest.approx(1e-3)
    assert specification.vdd_min == 3.0


def test_missing_key(tmp_path):
    with pytest.raises(SpecError, match="missing key 'cload'"):
        spec.load(written(tmp_path, 'cload = "10 pF"', ""))


def test_garbled_number(tmp_path):
    with pytest.raises(SpecError, match="is not a number with a unit"):
        spec.load(written(tmp_path, '"10 MHz"', '"1O MHz"'))


def test_number_without_unit(tmp_path):
    with pytest.raises(SpecError, match="must be a number with its unit"):
        spec.load(written(tmp_path, '"10 MHz"', "10"))


def test_wrong_unit(tmp_path):
    with pytest.raises(SpecError, match="which is not a unit of F"):
        spec.load(written(tmp_path, '"10 pF"', '"10 pH"'))


def test_negative_gbw(tmp_path):
    with pytest.raises(SpecError, match="gbw = '-10 MHz' is impossible"):
        spec.load(written(tmp_path, '"10 MHz"', '"-10 MHz"'))


@pytest.mark.parametrize("key, value, number, others",
                         [(key, on, number, others) for key, on, number, _, others in BOUNDS],
                         ids=[f"{key} {on}" for key, on, *_ in BOUNDS])
def test_value_on_its_bound_loads(tmp_path, key, value, number, others):
    assert getattr(spec.load(changed(tmp_path, **others, **{key: value})), key) == number


@pytest.mark.parametrize("key, value, others", [(key, past, others) for key, _, _, past, others in BOUNDS],
                         ids=[f"{key} {past}" for key, _, _, past, _ in BOUNDS])
def test_value_just_past_its_bound(tmp_path, key, value, others):
    with pytest.raises(SpecError, match=re.escape(f"{key} = '{value}' is impossible")):
        spec.load(changed(tmp_path, **others, **{key: value}))


@pytest.mark.parametrize("key, value, number", [
    ("vdd", "3300 mV", 3.3), ("vdd_min", "3300 mV", 3.3),
    ("supply_current", "100 nA", 1e-7), ("offset_sigma", "1000 nV", 1e-6)])
def test_bound_written_with_another_prefix(tmp_path, key, value, number):
    assert getattr(spec.load(changed(tmp_path, **{key: value})), key) == number


def test_number_past_any_exponent(tmp_path):
    with pytest.raises(SpecError, match="gbw: '1e999999 GHz' is not finite"):
        spec.load(changed(tmp_path, gbw="1e999999 GHz"))


@pytest.mark.parametrize("vdd, vdd_min, fails", [
    ("3 V", "3 V", False), ("3 V", "3.01 V", True), ("0.5 V", "0.5 V", False), ("0.5 V", "0.51 V", True)])
def test_lowest_supply_against_vdd(tmp_path, vdd, vdd_min, fails):
    path = changed(tmp_path, vdd=vdd, vdd_min=vdd_min, input_common_mode="0.25 V")
    if fails:
        with pytest.raises(SpecError, match=re.escape(f"vdd_min = '{vdd_min}' is above vdd = '{vdd}'")):
            spec.load(path)
    else:
        loaded = spec.load(path)
        assert loaded.vdd_min == loaded.vdd


# The common mode is one fixed input voltage for the whole supply range, so it
# is judged against the lowest supply, vdd_min (3 V here, below vdd).
REFUSED = {"range": "is impossible", "supply": "must lie strictly between 0 V and vdd_min = '3.0 V'"}


@pytest.mark.parametrize("value, refused", [
    ("-0.01 V", "range"), ("0 V", "supply"), ("0.01 V", None),
    ("2.99 V", None), ("3 V", "supply"), ("3.1 V", "supply"), ("3.31 V", "range")])
def test_common_mode_inside_the_lowest_supply(tmp_path, value, refused):
    path = changed(tmp_path, input_common_mode=value)
    if refused:
        with pytest.raises(SpecError, match=re.escape(f"input_common_mode = '{value}' {REFUSED[refused]}")):
            spec.load(path)
    else:
        assert spec.load(path).input_common_mode == float(value.removesuffix(" V"))


def test_unknown_key(tmp_path):
    with pytest.raises(SpecError, match="unknown keys"):
        spec.load(written(tmp_path, 'cload = "10 pF"', 'cload = "10 pF"\ngain = "66 dB"'))


def test_missing_and_garbled_file(tmp_path):
    with pytest.raises(SpecError, match="not found"):
        spec.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[specification\n")
    with pytest.raises(SpecError, match="not readable as TOML"):
        spec.load(garbled)
