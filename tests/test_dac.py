import math

import pytest

from bugsizer import dac, design, models
from bugsizer.walk import Hypothesis

LSB = 0.6e-3


# CODES AND UNITS
@pytest.mark.parametrize("index, bit", [(0, 0), (1, 1), (2, 1), (3, 2), (6, 2), (7, 3), (14, 3)])
def test_unit_bits(index, bit):
    assert dac.unit_of(index) == bit


@pytest.mark.parametrize("index", [-1, 15])
def test_unit_index_out_of_range(index):
    with pytest.raises(ValueError):
        dac.unit_of(index)


def test_each_bit_has_its_power_of_two():
    counts = [sum(1 for index in range(dac.UNITS) if dac.unit_of(index) == bit) for bit in range(dac.BITS)]
    assert counts == [1, 2, 4, 8]


def test_offset_by_code():
    assert dac.offset(dac.RESET_CODE, LSB) == pytest.approx(LSB / 2)
    assert dac.offset(0, LSB) == pytest.approx(-7.5 * LSB)
    assert dac.offset(15, LSB) == pytest.approx(7.5 * LSB)
    assert dac.offset(9, LSB) - dac.offset(8, LSB) == pytest.approx(LSB)


@pytest.mark.parametrize("code", [-1, 16, 8.0, True, "8"])
def test_offset_refuses_a_code(code):
    with pytest.raises(ValueError):
        dac.offset(code, LSB)


# STEPS
def test_steps_spread_with_the_units_that_move():
    found = {code: (least, greatest) for code, least, greatest in dac.steps(0.02, LSB)}
    assert found[0][1] == pytest.approx(LSB * (1 + 3 * 0.02 * math.sqrt(1)))
    assert found[1][1] == pytest.approx(LSB * (1 + 3 * 0.02 * math.sqrt(3)))
    assert found[3][1] == pytest.approx(LSB * (1 + 3 * 0.02 * math.sqrt(7)))
    assert found[7][1] == pytest.approx(LSB * (1 + 3 * 0.02 * math.sqrt(15)))
    assert found[7][0] == pytest.approx(LSB * (1 - 3 * 0.02 * math.sqrt(15)))
    assert len(found) == 15


@pytest.mark.parametrize("order", [1, -1])
def test_worst_step_in_both_orders(order):
    steps = [(0, 0.5e-3, 0.7e-3), (1, 0.45e-3, 0.75e-3), (2, 0.55e-3, 0.65e-3)][::order]
    (greatest_code, greatest), (least_code, least) = dac.worst_step(steps)
    assert (greatest_code, greatest) == (1, 0.75e-3)
    assert (least_code, least) == (1, 0.45e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_step_apart_in_both_orders(order):
    steps = [(4, 0.40e-3, 0.70e-3), (5, 0.50e-3, 0.80e-3)][::order]
    (greatest_code, _), (least_code, _) = dac.worst_step(steps)
    assert (greatest_code, least_code) == (5, 4)


def test_worst_step_of_nothing():
    with pytest.raises(ValueError):
        dac.worst_step([])


# HYPOTHESIS LIMITS
def step_row(greatest, residual=0.5):
    return Hypothesis("trim step", "", greatest, 2 * residual, "4", "tt")


@pytest.mark.parametrize("greatest, failed", [(0.999, False), (1.001, True)])
def test_step_just_past_twice_the_residual(greatest, failed):
    assert step_row(greatest).failed is failed


@pytest.mark.parametrize("least, failed", [(0.301, False), (0.299, True)])
def test_monotonic_just_past_half_an_lsb(least, failed):
    assert Hypothesis("trim monotonic", "", least, 0.3, "4", "tt", at_least=True).failed is failed


def test_unit_sigma_of_the_fit():
    fit = {"a_vt_mv_um": {"value": 5.0}, "a_beta_percent_um": {"value": 0.4}, "width_nm": {"value": 3.0},
           "length_nm": {"value": 3.0}}
    expected = math.hypot(8 * 5e-3 / math.sqrt(4.0), math.sqrt((0.4e-2) ** 2 / 4.0 + (3e-3 / 1.0) ** 2
                                                               + (3e-3 / 4.0) ** 2))
    assert dac.unit_sigma(fit, 8.0, 1.0, 4.0) == pytest.approx(expected)
    assert dac.unit_sigma(fit, 8.0, 1.0, 4.0) > dac.unit_sigma(fit, 8.0, 2.0, 4.0)


# CHOICES
@pytest.mark.parametrize("key, value", [("trim_lsb_mv", -0.6), ("trim_unit_sigma", "2.5%"),
                                        ("trim_range_sigmas", None)])
def test_garbled_choice(key, value):
    table = {"trim_lsb_mv": 0.6, "trim_unit_sigma": 0.025, "trim_range_sigmas": 4.0, key: value}
    if value is None:
        del table[key]
    with pytest.raises(models.ModelError, match=key):
        dac.choices(table)


# DESIGN POINT
def trim_devices():
    return {
        "MU": {"kind": "sg13_hv_pmos", "w_um": 21.15, "l_um": 3.0, "fingers": 15, "units": 15},
        "MS": {"kind": "sg13_hv_pmos", "w_um": 8.0, "l_um": 0.45, "fingers": 8, "units": 8},
        "MIP": {"kind": "sg13_hv_pmos", "w_um": 4.0, "l_um": 0.45, "fingers": 4, "units": 4},
        "MIN": {"kind": "sg13_hv_nmos", "w_um": 2.0, "l_um": 0.45, "fingers": 4, "units": 4},
    }


def test_point_with_a_trim_loads(hand_data, write_point):
    hand_data["device"].update(trim_devices())
    hand_data["trim"] = {"unit_ua": 0.317, "lsb_mv": 0.6, "reset_code": 8}
    point = design.load(write_point(hand_data))
    assert point.trim["reset_code"] == 8 and point.mos("MU").units == 15


def test_point_with_part_of_the_trim_is_refused(hand_data, write_point):
    devices = trim_devices()
    del devices["MIN"]
    hand_data["device"].update(devices)
    hand_data["trim"] = {"unit_ua": 0.317, "lsb_mv": 0.6, "reset_code": 8}
    with pytest.raises(design.DesignError, match="needs every one"):
        design.load(write_point(hand_data))


def test_trim_table_without_devices_is_refused(hand_data, write_point):
    hand_data["trim"] = {"unit_ua": 0.317, "lsb_mv": 0.6, "reset_code": 8}
    with pytest.raises(design.DesignError, match="without the trim"):
        design.load(write_point(hand_data))


def test_trim_devices_without_their_table_are_refused(hand_data, write_point):
    hand_data["device"].update(trim_devices())
    with pytest.raises(design.DesignError, match=r"\[trim\] table"):
        design.load(write_point(hand_data))


def test_wrong_unit_count_is_refused(hand_data, write_point):
    devices = trim_devices()
    devices["MU"].update(w_um=19.74, fingers=14, units=14)
    hand_data["device"].update(devices)
    hand_data["trim"] = {"unit_ua": 0.317, "lsb_mv": 0.6, "reset_code": 8}
    with pytest.raises(design.DesignError, match="15 unit sources"):
        design.load(write_point(hand_data))
