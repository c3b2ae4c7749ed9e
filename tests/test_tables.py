import json
import re

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import expit

from bugsizer import characterise, tables

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SLOPE = 1.3
DENSITY = 2e-6  # A/um


def threshold(vsb):
    return 0.6 + 0.4 * (np.sqrt(0.8 + vsb) - np.sqrt(0.8))


def saturation(vds, thermal):
    return (1 - np.exp(-vds / thermal)) * (1 + 0.05 * vds)


def capacitances(x, vds, vsb):
    """Intrinsic, overlap and junction capacitances of the model in F/um, no two of a size."""
    flat = 0.0 * (x + vds + vsb)
    return {
        "cgg": 1.0e-15 + 0.5e-15 * expit(x), "cgs": 0.6e-15 + flat, "cgd": 0.05e-15 + flat,
        "cdg": 0.23e-15 + 0.1e-15 * expit(x), "cdd": 0.08e-15 + flat, "css": 0.7e-15 + flat,
        "cgsol": 0.31e-15 + flat, "cgdol": 0.17e-15 + flat, "cgbol": 0.03e-15 + flat,
        "cjd": 0.41e-15 / np.sqrt(1 + (vds + vsb) / 0.8), "cjs": 0.53e-15 / np.sqrt(1 + vsb / 0.8),
    }


def save(path, arrays, meta, axes=None, quantities=tables.QUANTITIES, layout=tables.LAYOUT, dtype=np.float32):
    """A table's two files written as the format lays them out, with no check on the way."""
    values = np.stack([np.asarray(arrays[key], dtype=dtype) for key in quantities], axis=2)
    np.save(path, values)
    header = {"layout": list(layout), "quantities": list(quantities), "meta": meta,
              "axes": {key: [float(value) for value in arrays[key]] for key in tables.AXES}}
    header["axes"].update(axes or {})
    path.with_suffix(".json").write_text(json.dumps(header))
    return path


def model(temp=27.0, supply=3.3, leakage=0.0, upturn=False, vds=None):
    """Arrays of a smooth long-channel model (EKV form), by default on a uniform 50 mV VDS grid."""
    thermal = BOLTZMANN * (temp + 273.15) / CHARGE
    vgs = np.linspace(0, supply, int(round(supply / 0.025)) + 1)
    if vds is None:
        vds = np.linspace(0, supply, int(round(supply / 0.05)) + 1)
    vsb = np.linspace(0, 1.2, 13)
    g, d, b = np.meshgrid(vgs, vds, vsb, indexing="ij")
    g, d, b = (np.moveaxis(value, [0, 1, 2], [2, 1, 0]) for value in (g, d, b))
    x = (g - threshold(b)) / (2 * SLOPE * thermal)
    soft = np.logaddexp(0, x)
    shape = saturation(d, thermal)
    gm = DENSITY * soft * expit(x) / (SLOPE * thermal) * shape
    if upturn:
        gm = gm * (1 + 40 * np.clip(g - 2.8, 0, None) ** 2)
    current = DENSITY * soft ** 2 * shape + leakage
    return {
        "vgs": vgs, "vds": vds, "vsb": vsb,
        "id": current, "gm": gm, "gds": DENSITY * soft ** 2 * 0.05 + 1e-15, "gmb": 0.2 * gm,
        **capacitances(x, d, b),
        "vth": threshold(b) + 0.0 * g, "vdsat": 2 * thermal * (1 + soft),
        "sid": 4 * BOLTZMANN * (temp + 273.15) * 0.7 * gm + 1e-40, "sfl": 1e-20 * gm ** 2 / (gm + 1e-9),
    }


def metadata(device="sg13_hv_nmos", section="mos_tt", temp=27.0, length=1.0, supply=3.3):
    return {"device": device, "length_um": length, "section": section, "temp_c": temp,
            "supply_v": supply, "width_um": 10.0, "kit_version": "test", "grid": {},
            "analysis": "model", "command": "test", "units": tables.UNITS}


def write(folder, device="sg13_hv_nmos", section="mos_tt", temp=27.0, length=1.0, supply=3.3,
          leakage=0.0, upturn=False, name=None, vds=None, axes=None, **changes):
    """A table of the model; changes replace metadata or quantities, axes replace the stored axes only."""
    arrays = model(temp, supply, leakage, upturn, vds)
    meta = metadata(device, section, temp, length, supply)
    for key, value in changes.items():
        (meta if key in meta else arrays)[key] = value
    path = folder / (name or tables.table_name(device, section, temp, supply, length))
    return save(path, arrays, meta, axes)


def inversion(gmid, temp=27.0):
    thermal = BOLTZMANN * (temp + 273.15) / CHARGE
    return brentq(lambda x: expit(x) / np.logaddexp(0, x) / (SLOPE * thermal) - gmid, -40, 80)


def model_at(gmid, vds, vsb, temp=27.0):
    thermal = BOLTZMANN * (temp + 273.15) / CHARGE
    x = inversion(gmid, temp)
    return (threshold(vsb) + 2 * SLOPE * thermal * x,
            DENSITY * np.logaddexp(0, x) ** 2 * saturation(vds, thermal))


def totals_at(gmid, vds, vsb):
    """The model's capacitances summed as the lookup documents them, in F/um."""
    c = capacitances(inversion(gmid), vds, vsb)
    return {
        "cgg": c["cgg"] + c["cgsol"] + c["cgdol"] + c["cgbol"],
        "cgs": c["cgs"] + c["cgsol"],
        "cgd": c["cgd"] + c["cgdol"],
        "cdg": c["cdg"] + c["cgdol"],
        "cdd": c["cdd"] + c["cgdol"] + c["cjd"],
        "css": c["css"] + c["cgsol"] + c["cjs"],
    }


# INTERPOLATION

@pytest.mark.parametrize("gmid", [5, 10, 15, 20, 25])
def test_lookup_between_nodes_against_the_model(tmp_path, gmid):
    table = tables.load(write(tmp_path))
    point = table.at_gmid(gmid, vds=1.025, vsb=0.35)
    vgs, density = model_at(gmid, 1.025, 0.35)
    assert point.gmid == gmid
    assert point.vgs == pytest.approx(vgs, abs=1e-3)
    assert point.density == pytest.approx(density, rel=0.01)
    gds = density / saturation(1.025, BOLTZMANN * 300.15 / CHARGE) * 0.05 + 1e-15
    assert point.gain == pytest.approx(gmid * density / gds, rel=0.01)


# The lookup agrees with the model to a few zF, so 1 aF is far below the smallest term
# a wrong sum could lose or double (cgbol, 30 aF/um).
CAPACITANCES = ("cgg", "cgs", "cgd", "cdg", "cdd", "css")


def capacitances_of(point):
    return {name: getattr(point, name) for name in CAPACITANCES}


@pytest.mark.parametrize("vds, vsb", [(1.025, 0.35), (0.075, 1.15), (2.975, 0.0)])
@pytest.mark.parametrize("gmid", [5, 15, 25])
def test_lookup_capacitances_against_the_model_sums(tmp_path, gmid, vds, vsb):
    point = tables.load(write(tmp_path)).at_gmid(gmid, vds, vsb)
    assert capacitances_of(point) == pytest.approx(totals_at(gmid, vds, vsb), rel=0, abs=1e-18)


@pytest.mark.parametrize("gmid", [5, 15, 25])
def test_lookup_ft_against_the_model_sum(tmp_path, gmid):
    """fT from the point's gm and the model's total cgg, so a wrong cgg can't cancel out."""
    point = tables.load(write(tmp_path)).at_gmid(gmid, vds=1.025, vsb=0.35)
    total = totals_at(gmid, 1.025, 0.35)["cgg"]
    assert point.ft == pytest.approx(gmid * point.density / (2 * np.pi * total), rel=1e-4)


# TEMPERATURE AND SUPPLY (R5)

def test_table_at_another_temperature_is_refused(tmp_path):
    write(tmp_path, section="mos_ss", temp=125.0, supply=3.0)
    with pytest.raises(tables.TableError, match="at 125 C and 3 V, not 27 C and 3 V; a table is never"):
        tables.find(tmp_path, "sg13_hv_nmos", 1.0, "mos_ss", 27, 3.0)
    assert tables.find(tmp_path, "sg13_hv_nmos", 1.0, "mos_ss", 125, 3.0).temp == 125


def test_table_at_another_supply_is_refused(tmp_path):
    write(tmp_path, section="mos_ff", temp=125.0, supply=3.0)
    with pytest.raises(tables.TableError, match="at 125 C and 3 V, not 125 C and 3.3 V"):
        tables.find(tmp_path, "sg13_hv_nmos", 1.0, "mos_ff", 125, 3.3)
    assert tables.find(tmp_path, "sg13_hv_nmos", 1.0, "mos_ff", 125, 3.0).supply == 3.0


@pytest.mark.parametrize("other", [{"temp": 27.0}, {"supply": 3.3}, {"section": "mos_tt"},
                                   {"length": 2.0}, {"device": "sg13_hv_pmos"}])
def test_renamed_table_is_refused(tmp_path, other):
    """A file under the name of one condition whose metadata hold another."""
    name = tables.table_name("sg13_hv_nmos", "mos_ss", 125, 3.0, 1.0)
    write(tmp_path, **{"section": "mos_ss", "temp": 125.0, "supply": 3.0, "name": name, **other})
    with pytest.raises(tables.TableError, match="not what its name says"):
        tables.find(tmp_path, "sg13_hv_nmos", 1.0, "mos_ss", 125, 3.0)


def test_length_without_table(tmp_path):
    write(tmp_path, length=1.0)
    write(tmp_path, length=4.0)
    with pytest.raises(tables.TableError, match=r"L 2 um .*\(lengths there: 1, 4\)"):
        tables.find(tmp_path, "sg13_hv_nmos", 2.0, "mos_tt", 27, 3.3)


def test_name_carries_the_supply():
    assert tables.table_name("sg13_hv_nmos", "mos_ff", 125, 3.0, 1) == "sg13_hv_nmos_mos_ff_125C_3V_L1.npy"
    assert tables.table_name("sg13_hv_pmos", "mos_ff", -40, 3.3, 0.45) == "sg13_hv_pmos_mos_ff_-40C_3.3V_L0.45.npy"


@pytest.mark.parametrize("order", [("ff", "ff_hot"), ("ff_hot", "ff")])
def test_table_by_corner_name(tmp_path, order):
    """The two mos_ff corners differ in temperature and supply, and each finds its own table."""
    conditions = {"ff": (-40.0, 3.3), "ff_hot": (125.0, 3.0)}
    for corner in order:
        write(tmp_path, section="mos_ff", temp=conditions[corner][0], supply=conditions[corner][1])
    for corner in order:
        table = tables.for_corner(tmp_path, "sg13_hv_nmos", 1.0, corner)
        assert (table.section, table.temp, table.supply) == ("mos_ff", *conditions[corner])


def test_corners_with_the_same_conditions_share_a_table(tmp_path):
    path = write(tmp_path, section="mos_ss", temp=125.0, supply=3.0)
    assert tables.for_corner(tmp_path, "sg13_hv_nmos", 1.0, "ss").path == path
    assert tables.for_corner(tmp_path, "sg13_hv_nmos", 1.0, "ss_bcs").path == path


def test_unknown_corner_name(tmp_path):
    write(tmp_path)
    with pytest.raises(tables.TableError,
                       match=re.escape("no locked sign-off corner 'nokit' (the locked corners are tt, ss, ff,")):
        tables.for_corner(tmp_path, "sg13_hv_nmos", 1.0, "nokit")


def test_corner_without_its_table(tmp_path):
    write(tmp_path, section="mos_ff", temp=-40.0, supply=3.3)
    with pytest.raises(tables.TableError, match="at -40 C and 3.3 V, not 125 C and 3 V"):
        tables.for_corner(tmp_path, "sg13_hv_nmos", 1.0, "ff_hot")
    with pytest.raises(tables.TableError, match=r"no sg13_hv_nmos mos_sf table for L 1 um .*lengths there: none"):
        tables.for_corner(tmp_path, "sg13_hv_nmos", 1.0, "sf_hot")


def test_corner_with_a_garbled_table(tmp_path):
    (tmp_path / tables.table_name("sg13_hv_nmos", "mos_sf", 125, 3.3, 1.0)).write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(tables.TableError, match="sg13_hv_nmos_mos_sf_125C_3.3V_L1.npy is not a readable table"):
        tables.for_corner(tmp_path, "sg13_hv_nmos", 1.0, "sf_hot")


def test_corner_with_a_garbled_condition(tmp_path, monkeypatch):
    corners = {"ff": {"name": "ff", "process": "ff", "temp": "cold", "vdd": 3.3}}
    monkeypatch.setattr(tables, "locked_corners", lambda: corners)
    with pytest.raises(tables.TableError, match="locked corner 'ff': temperature 'cold' is not a number"):
        tables.for_corner(tmp_path, "sg13_hv_nmos", 1.0, "ff")


# RANGE OF A LOOKUP

@pytest.mark.parametrize("leakage", [0.0, 1e-12], ids=["peak at VGS 0", "peak inside"])
def test_gmid_just_past_the_greatest(tmp_path, leakage):
    """The reach is the greatest gm/ID of the curve whether it lies at VGS 0 or further up."""
    table = tables.load(write(tmp_path, leakage=leakage))
    ratio = table.data["gm"][0, 20] / table.data["id"][0, 20]
    first, greatest = ratio[0], ratio.max()
    assert (first == greatest) == (leakage == 0)
    assert table.reach(1.0, 0.0)[0] == pytest.approx(greatest)
    with pytest.raises(tables.TableError, match="above the 1 um sg13_hv_nmos table's reach"):
        table.at_gmid(greatest * 1.001, 1.0, 0.0)
    point = table.at_gmid(greatest * 0.999, 1.0, 0.0)
    assert point.vgs >= table.vgs[np.argmax(ratio)] - 0.025


@pytest.mark.parametrize("upturn", [False, True], ids=["least at the supply", "least inside"])
def test_gmid_just_past_the_least(tmp_path, upturn):
    """The falling branch ends at the supply, or earlier where gm/ID turns up again."""
    table = tables.load(write(tmp_path, upturn=upturn))
    ratio = table.data["gm"][0, 20] / table.data["id"][0, 20]
    least = ratio.min()
    assert (ratio[-1] == least) == (not upturn)
    assert table.reach(1.0, 0.0)[1] == pytest.approx(least)
    with pytest.raises(tables.TableError, match="below the 1 um sg13_hv_nmos table's least"):
        table.at_gmid(least * 0.999, 1.0, 0.0)
    assert table.at_gmid(least * 1.001, 1.0, 0.0).vgs <= table.vgs[np.argmin(ratio)] + 1e-9


@pytest.mark.parametrize("vds, vsb, message", [
    (1.0, 1.201, "VSB 1.201 V is outside"),
    (1.0, -0.001, "VSB -0.001 V is outside"),
    (3.301, 0.0, "VDS 3.301 V is outside"),
    (0.049, 0.0, "VDS 0.049 V is outside"),
])
def test_bias_just_outside_the_grid(tmp_path, vds, vsb, message):
    table = tables.load(write(tmp_path))
    with pytest.raises(tables.TableError, match=message):
        table.at_gmid(10, vds, vsb)


@pytest.mark.parametrize("vds, vsb", [(1.0, 1.2), (1.0, 0.0), (3.3, 0.6), (0.05, 0.6)])
def test_bias_on_the_edge_of_the_grid(tmp_path, vds, vsb):
    assert tables.load(write(tmp_path)).at_gmid(10, vds, vsb).gmid == 10


# STEPPED VDS AXIS

def stepped(supply=3.3):
    return np.concatenate([points for points, _ in characterise.vds_parts(supply, characterise.Grid())])


@pytest.mark.parametrize("vds", [0.10625, 0.3125, 0.6125, 0.625, 1.25, 2.95])
def test_lookup_on_the_stepped_vds_axis(tmp_path, vds):
    """Halfway between lines of each step, and in the first interval above each change of step."""
    table = tables.load(write(tmp_path, vds=stepped()))
    assert np.any(np.isclose(np.diff(table.vds), 0.0125)) and np.any(np.isclose(np.diff(table.vds), 0.1))
    for gmid in (5, 15, 25):
        point = table.at_gmid(gmid, vds=vds, vsb=0.35)
        expected_vgs, density = model_at(gmid, vds, 0.35)
        assert point.vgs == pytest.approx(expected_vgs, abs=1e-3)
        assert point.density == pytest.approx(density, rel=0.01)
        assert capacitances_of(point) == pytest.approx(totals_at(gmid, vds, 0.35), rel=0, abs=1e-18)


@pytest.mark.parametrize("vds, message", [
    (0.0124, "VDS 0.0124 V is outside the table's grid (0.0125 V to 3.3 V)"),
    (3.3001, "VDS 3.3001 V is outside"),
])
def test_vds_just_past_the_stepped_axis(tmp_path, vds, message):
    table = tables.load(write(tmp_path, vds=stepped()))
    assert table.at_gmid(10, 0.0125, 0.0).gmid == 10
    with pytest.raises(tables.TableError, match=re.escape(message)):
        table.at_gmid(10, vds, 0.0)


def test_vds_repeated_where_the_step_changes(tmp_path):
    axis = stepped()
    join = int(np.flatnonzero(np.isclose(axis, 0.3))[0])
    with pytest.raises(tables.TableError, match="vds axis is not a rising list"):
        tables.load(write(tmp_path, vds=np.insert(axis, join, 0.3)))


def test_gmid_not_positive(tmp_path):
    with pytest.raises(tables.TableError, match="must be positive"):
        tables.load(write(tmp_path)).at_gmid(0, 1.0, 0.0)


# GARBLED FILES

def test_garbled_file(tmp_path):
    path = tmp_path / "sg13_hv_nmos_mos_tt_27C_3.3V_L1.npy"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.load(path)


def test_truncated_file(tmp_path):
    path = write(tmp_path)
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.load(path)


def test_missing_file(tmp_path):
    with pytest.raises(tables.TableError, match="no table file"):
        tables.load(tmp_path / "sg13_hv_nmos_mos_tt_27C_3.3V_L1.npy")


def test_missing_metadata_file(tmp_path):
    path = write(tmp_path)
    path.with_suffix(".json").unlink()
    with pytest.raises(tables.TableError, match=r"has no metadata \(sg13_hv_nmos_mos_tt_27C_3.3V_L1.json is missing\)"):
        tables.load(path)


@pytest.mark.parametrize("changes, message", [
    ({"axes": {"vgs": list(np.linspace(0, 3.3, 67))}},
     r"the data have shape \(13, 67, 19, 133\), expected \(13, 67, 19, 67\)"),
    ({"temp_c": "hot"}, "temp_c is 'hot', not a number"),
    ({"axes": {"vsb": [0.0, 0.6, 0.4] + [1.2] * 10}}, "vsb axis is not a rising list"),
    ({"axes": {"vds": "0 to 3.3"}}, "vds axis is not a list of numbers"),
    ({"axes": {"vgs": ["0", "3.3"]}}, "vgs axis is not a list of numbers"),
    ({"axes": {"vsb": [0.0, True]}}, "vsb axis is not a list of numbers"),
])
def test_incomplete_or_garbled_content(tmp_path, changes, message):
    with pytest.raises(tables.TableError, match=message):
        tables.load(write(tmp_path, **changes))


@pytest.mark.parametrize("options, message", [
    ({"dtype": np.float64}, "the data are float64 in C order, not float32 in C order"),
    ({"layout": ("vsb", "vds", "vgs", "quantity")}, "data laid out as"),
])
def test_data_of_another_kind(tmp_path, options, message):
    path = tmp_path / tables.table_name("sg13_hv_nmos", "mos_tt", 27, 3.3, 1.0)
    save(path, model(), metadata(), **options)
    with pytest.raises(tables.TableError, match=message):
        tables.load(path)


def test_data_in_fortran_order(tmp_path):
    path = write(tmp_path)
    np.save(path, np.asfortranarray(np.load(path)))
    with pytest.raises(tables.TableError, match="in Fortran order, not float32 in C order"):
        tables.load(path)


def test_missing_quantity_and_metadata(tmp_path):
    path = tmp_path / "sg13_hv_nmos_mos_tt_27C_3.3V_L1.npy"
    save(path, model(), metadata(), quantities=tables.QUANTITIES[2:])
    with pytest.raises(tables.TableError, match="missing id, gm"):
        tables.load(path)
    path.with_suffix(".json").write_text("{not json")
    with pytest.raises(tables.TableError, match="garbled metadata"):
        tables.load(path)
    path.with_suffix(".json").write_text(json.dumps({"device": "sg13_hv_nmos"}))
    with pytest.raises(tables.TableError, match="garbled metadata"):
        tables.load(path)


# VALUES, CHECKED AS WRITTEN AND IN EACH LOOKUP'S SLICE

def test_value_not_finite_in_the_slice(tmp_path):
    """A lookup that reads the bad value is refused, one whose stencil misses it goes on."""
    arrays = model()
    arrays["cgd"][3, 4, 5] = np.inf
    table = tables.load(write(tmp_path, cgd=arrays["cgd"]))
    with pytest.raises(tables.TableError, match=r"cgd holds values that are not finite near VDS 0.2 V, VSB 0.3 V"):
        table.at_gmid(10, 0.2, 0.3)
    with pytest.raises(tables.TableError, match="cgd holds values that are not finite near VDS 0.175 V"):
        table.curve(0.175, 0.35)
    assert table.at_gmid(10, 1.0, 0.3).gmid == 10
    assert table.at_gmid(10, 0.2, 0.8).gmid == 10


@pytest.mark.parametrize("value, message", [
    (0.0, "ID is not positive at every VDS above 0 near VDS 1 V"),
    (-1e-12, "ID is not positive at every VDS above 0 near VDS 1 V"),
    (np.nan, "id holds values that are not finite near VDS 1 V"),
])
def test_current_not_positive_in_the_slice(tmp_path, value, message):
    arrays = model()
    arrays["id"][0, 20, 0] = value
    table = tables.load(write(tmp_path, id=arrays["id"]))
    with pytest.raises(tables.TableError, match=message):
        table.reach(1.0, 0.0)


def test_writer_checks_every_value(tmp_path):
    arrays = model()
    path = tmp_path / tables.table_name("sg13_hv_nmos", "mos_tt", 27, 3.3, 1.0)
    arrays["cgd"][3, 4, 5] = np.nan
    with pytest.raises(tables.TableError, match="cgd holds values that are not finite"):
        tables.write(path, arrays, metadata())
    arrays = model()
    arrays["cgg"][7, 30, 0] = 0.0
    with pytest.raises(tables.TableError, match="cgg is not positive everywhere"):
        tables.write(path, arrays, metadata())
    arrays = model()
    arrays["gds"] = np.zeros(3)
    with pytest.raises(tables.TableError, match="gds has shape"):
        tables.write(path, arrays, metadata())
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("value, fails", [(3.0e38, False), (3.5e38, True)], ids=["inside", "past"])
def test_writer_checks_at_the_stored_precision(tmp_path, value, fails):
    """A value past the single-precision range turns infinite when stored, so it is refused."""
    arrays = model()
    arrays["cdd"][1, 2, 3] = value
    path = tmp_path / tables.table_name("sg13_hv_nmos", "mos_tt", 27, 3.3, 1.0)
    if fails:
        with pytest.warns(RuntimeWarning, match="overflow"), \
                pytest.raises(tables.TableError, match="cdd holds values that are not finite"):
            tables.write(path, arrays, metadata())
        assert list(tmp_path.iterdir()) == []
    else:
        table = tables.load(tables.write(path, arrays, metadata()))
        assert table.data["cdd"][1, 2, 3] == pytest.approx(value, rel=1e-7)
        assert sorted(item.name for item in tmp_path.iterdir()) == [path.with_suffix(".json").name, path.name]


def test_written_table_reads_back(tmp_path):
    arrays = model()
    path = tables.write(tmp_path / tables.table_name("sg13_hv_nmos", "mos_tt", 27, 3.3, 1.0), arrays, metadata())
    table = tables.load(path)
    assert table.values.dtype == np.float32 and isinstance(table.values, np.memmap)
    for key in tables.QUANTITIES:
        assert np.array_equal(table.data[key], arrays[key].astype(np.float32)), key
    for key in tables.AXES:
        assert np.array_equal(getattr(table, key), arrays[key]), key
    assert table.meta == metadata()
