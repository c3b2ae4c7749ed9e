import re

import pytest

from bugsizer import design
from bugsizer.design import DesignError

from conftest import HAND_POINT


def test_hand_point_loads():
    point = design.load(HAND_POINT)
    assert point.mos("M1").fingers <= design.PAIR_MAX_FINGERS
    assert point.mos("M1").ng * point.mos("M1").units == point.mos("M1").fingers
    assert point.currents["ibias_ua"] == 10.0


def test_round_trip_of_the_test_writer(hand_data, write_point):
    assert design.load(write_point(hand_data)).mos("M5") == design.load(HAND_POINT).mos("M5")


def test_missing_file(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        design.load(tmp_path / "design.toml")


def test_garbled_toml(write_point):
    with pytest.raises(DesignError, match="not readable as TOML"):
        design.load(write_point("[device.M1\nkind = sg13_hv_pmos\n"))


@pytest.mark.parametrize("device, field", [("M3", "l_um"), ("M1", "fingers"), ("M7", "kind"), ("CC", "w_um")])
def test_missing_field(hand_data, write_point, device, field):
    del hand_data["device"][device][field]
    with pytest.raises(DesignError, match=f"device {device}: missing field '{field}'"):
        design.load(write_point(hand_data))


def test_missing_device(hand_data, write_point):
    del hand_data["device"]["M6"]
    with pytest.raises(DesignError, match="device M6 is missing"):
        design.load(write_point(hand_data))


def test_garbled_value(hand_data, write_point):
    hand_data["device"]["M5"]["w_um"] = "272 um"
    with pytest.raises(DesignError, match="device M5: field 'w_um' is not a number"):
        design.load(write_point(hand_data))


def test_negative_width(hand_data, write_point):
    hand_data["device"]["M6"]["w_um"] = -360.0
    with pytest.raises(DesignError, match="device M6: field 'w_um' must be positive"):
        design.load(write_point(hand_data))


def test_fractional_fingers(hand_data, write_point):
    hand_data["device"]["M8"]["fingers"] = 2.5
    with pytest.raises(DesignError, match="whole number"):
        design.load(write_point(hand_data))


@pytest.mark.parametrize("fingers, units, fails", [(24, 12, False), (25, 5, True)])
def test_pair_finger_limit(hand_data, write_point, fingers, units, fails):
    for side in ("M1", "M2"):
        hand_data["device"][side].update(fingers=fingers, units=units)
    path = write_point(hand_data)
    if fails:
        with pytest.raises(DesignError, match="25 fingers per side in the input pair, at most 24"):
            design.load(path)
    else:
        assert design.load(path).mos("M2").fingers == 24


@pytest.mark.parametrize("names, length, fails", [
    ("M1 M2", 0.40, False), ("M1 M2", 0.39, True),
    ("M3 M4", 0.45, False), ("M3 M4", 0.44, True),
    ("M5", 0.45, False), ("M5", 0.44, True)])
def test_minimum_length(hand_data, write_point, names, length, fails):
    names = names.split()
    for name in names:
        hand_data["device"][name]["l_um"] = length
    kind = hand_data["device"][names[0]]["kind"]
    if fails:
        minimum = 0.4 if kind == "sg13_hv_pmos" else 0.45
        with pytest.raises(DesignError, match=re.escape(
                f"device {names[0]}: length {length} um is below the kit's minimum of {minimum} um for {kind}")):
            design.load(write_point(hand_data))
    else:
        assert design.load(write_point(hand_data)).mos(names[-1]).l_um == length


@pytest.mark.parametrize("names, length, fails", [
    ("M1 M2", 10.0, False), ("M1 M2", 10.01, True),
    ("M5", 10.0, False), ("M5", 10.01, True),
    ("M6 M7 M8", 10.0, False), ("M6 M7 M8", 12.0, True)])
def test_maximum_length(hand_data, write_point, names, length, fails):
    names = names.split()
    for name in names:
        hand_data["device"][name]["l_um"] = length
    kind = hand_data["device"][names[0]]["kind"]
    if fails:
        with pytest.raises(DesignError, match=re.escape(
                f"device {names[0]}: length {length} um is above the kit's maximum of 10.0 um for {kind}")):
            design.load(write_point(hand_data))
    else:
        assert design.load(write_point(hand_data)).mos(names[-1]).l_um == length


def test_wrong_kind(hand_data, write_point):
    hand_data["device"]["M3"]["kind"] = "nokit_nmos"
    with pytest.raises(DesignError, match="unknown kind 'nokit_nmos'"):
        design.load(write_point(hand_data))


def test_kind_that_does_not_fit_the_role(hand_data, write_point):
    hand_data["device"]["M5"]["kind"] = "sg13_hv_pmos"
    with pytest.raises(DesignError, match="does not fit its role"):
        design.load(write_point(hand_data))


@pytest.mark.parametrize("changed", ["M1", "M2"])
def test_pair_sides_differ(hand_data, write_point, changed):
    hand_data["device"][changed]["w_um"] = 408.0
    with pytest.raises(DesignError, match="M1 and M2 must be drawn alike"):
        design.load(write_point(hand_data))


def test_fingers_that_do_not_divide_into_units(hand_data, write_point):
    hand_data["device"]["M6"]["units"] = 7
    with pytest.raises(DesignError, match="60 fingers do not divide into 7 equal units"):
        design.load(write_point(hand_data))


@pytest.mark.parametrize("width, fails", [(9.6, False), (9.28, True)])
def test_finger_below_minimum(hand_data, write_point, width, fails):
    hand_data["device"]["M5"]["w_um"] = width
    if fails:
        with pytest.raises(DesignError, match="below 0.3 um"):
            design.load(write_point(hand_data))
    else:
        assert design.load(write_point(hand_data)).mos("M5").finger_w_um == pytest.approx(0.3)


def test_finger_off_grid(hand_data, write_point):
    hand_data["device"]["M8"]["w_um"] = 12.01
    with pytest.raises(DesignError, match="multiples of 0.01 um"):
        design.load(write_point(hand_data))


@pytest.mark.parametrize("side, fails", [(73.0, False), (73.1, True)])
def test_cmim_unit_limit(hand_data, write_point, side, fails):
    hand_data["device"]["CC"].update(w_um=side, l_um=side)
    if fails:
        with pytest.raises(DesignError, match="over 8.0 pF"):
            design.load(write_point(hand_data))
    else:
        assert design.load(write_point(hand_data)).passives["CC"].w_um == side


def test_missing_current(hand_data, write_point):
    del hand_data["current"]["i5_ua"]
    with pytest.raises(DesignError, match="current: missing field 'i5_ua'"):
        design.load(write_point(hand_data))


@pytest.mark.parametrize("name, field, value", [("M7", "l_um", 2.0), ("M6", "w_um", 300.0), ("M8", "fingers", 1)])
def test_bias_mirror_shares_one_unit(hand_data, write_point, name, field, value):
    hand_data["device"][name][field] = value
    with pytest.raises(DesignError, match="M6, M7 and M8 must be built from one unit"):
        design.load(write_point(hand_data))


# LOADS THE POINT WAS SIZED FOR
def test_point_without_loads_takes_the_locked_ones(hand_data, write_point):
    assert design.load(write_point(hand_data)).loads == (1e-12, 10e-12)


def test_loads_are_read_in_farads(hand_data, write_point):
    hand_data["design"] = {"loads_pf": [1.0, 20.0]}
    assert design.load(write_point(hand_data)).loads == pytest.approx((1e-12, 20e-12), rel=1e-12)


@pytest.mark.parametrize("loads, message", [
    ("20 pF", r"loads_pf must be a list"),
    ([], r"loads_pf must be a list"),
    ([1.0, -20.0], r"field 'loads_pf' must be positive"),
    ([1.0, "20p"], r"field 'loads_pf' is not a number"),
    ([20.0, 1.0], r"loads_pf must rise and name each load once"),
    ([1.0, 1.0], r"loads_pf must rise and name each load once"),
])
def test_garbled_loads_are_refused(hand_data, write_point, loads, message):
    hand_data["design"] = {"loads_pf": loads}
    with pytest.raises(design.DesignError, match=message):
        design.load(write_point(hand_data))
