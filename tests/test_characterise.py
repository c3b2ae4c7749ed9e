import math
import re
import shlex
import sys

import numpy as np
import pytest

from bugsizer import characterise, kit, ngspice, tables

from conftest import ROOT

SMALL = characterise.Grid(vgs_step=0.025, vds_step=0.1, vsb_step=0.4, vds_fine=())
STEPPED = characterise.Grid(vgs_step=0.025, vds_step=0.4, vsb_step=0.4,
                            vds_fine=((0.1, 0.025), (0.5, 0.1)))
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def run(folder, device, length, section, **options):
    return characterise.characterise([device], [length], [section], folder=folder, workers=1,
                                     progress=lambda line: None, grid=SMALL, **options)


def tables_in(folder):
    """Table files, their metadata and staging folders; a run's own folder lies under runs."""
    return sorted(folder.glob("*.npy")) + sorted(folder.glob("*.json")) + sorted(folder.glob(".*partial"))


@pytest.fixture(scope="module")
def nmos_ss(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nmos_ss")
    command = ["bugsizer", "characterise", "--device", "sg13_hv_nmos", "--L", "0.45",
               "--corners", "mos_ss"]
    saved = sys.argv
    sys.argv = command
    try:
        paths = run(folder, "sg13_hv_nmos", 0.45, "mos_ss")
    finally:
        sys.argv = saved
    return paths, command


@pytest.fixture(scope="module")
def nmos_ff_ss(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nmos_ff_ss")
    return folder, characterise.characterise(["sg13_hv_nmos"], [1], ["mos_ff", "mos_ss"], folder=folder,
                                             workers=2, progress=None, grid=SMALL)


def corner(name, process, temp, vdd):
    return name, {"name": name, "process": process, "temp": temp, "vdd": vdd}


# CORNERS

@pytest.mark.parametrize("section, expected", [
    ("mos_tt", [(27, 3.3)]), ("mos_ss", [(125, 3.0)]), ("mos_ff", [(-40, 3.3), (125, 3.0)]),
    ("mos_sf", [(125, 3.3)])])
def test_conditions_of_the_locked_corners(section, expected):
    assert characterise.section_conditions(section) == tuple(expected)


def test_temperature_given_crosses_the_corner():
    assert characterise.section_conditions("mos_ss", 27) == ((27, 3.0),)
    assert characterise.section_conditions("mos_ff", 27) == ((27, 3.0), (27, 3.3))


@pytest.mark.parametrize("reverse", [False, True], ids=["cold first", "hot first"])
def test_conditions_sorted_and_repeats_dropped(monkeypatch, reverse):
    found = [corner("cold", "ff", -40, 3.3), corner("hot", "ff", 125, 3.3), corner("low", "ff", 125, 3.0)]
    monkeypatch.setattr(characterise, "locked_corners", lambda: dict(found[::-1] if reverse else found))
    assert characterise.section_conditions("mos_ff") == ((-40, 3.3), (125, 3.0), (125, 3.3))
    assert characterise.section_conditions("mos_ff", 27) == ((27, 3.0), (27, 3.3))


@pytest.mark.parametrize("section, temp, message", [
    ("nokit", None, "no locked sign-off corner uses section 'nokit' (the corners use mos_ff, mos_sf,"),
    ("mos_ss", "hot", "temperature 'hot' is not a number"),
    ("mos_ss", math.nan, "temperature nan is not a number"),
])
def test_unknown_section_or_garbled_temperature(section, temp, message):
    with pytest.raises(characterise.CharacteriseError, match=re.escape(message)):
        characterise.section_conditions(section, temp)


def test_garbled_locked_corner(monkeypatch):
    monkeypatch.setattr(characterise, "locked_corners", lambda: dict([corner("ff", "ff", -40, "high")]))
    with pytest.raises(characterise.CharacteriseError, match="corner 'ff': supply 'high' is not a number"):
        characterise.section_conditions("mos_ff")


# TABLE AGAINST A SECOND SIMULATION

@pytest.mark.parametrize("device, length, section", [
    ("sg13_hv_nmos", 0.45, "mos_tt"), ("sg13_hv_pmos", 0.40, "mos_tt")])
def test_table_point_against_op_and_ac(tmp_path, device, length, section):
    """gm and gds against an .op, cgg with overlaps and fT against the gate current at 1 kHz, cdg with the
    drain overlap against the drain current of the same gate step.

    The kit's gate resistance delays the channel current behind the gate, which adds gm Rg Cgg to the
    drain's quadrature current (15% of cdg for the NMOS here), so the drain current is read a second time
    with RSHG and RGO at 0. It then reads about 1% under cdg, so cdg is held within 3%, where cgd in its
    place misses by over half and cdg without its overlap by over 30%."""
    path, = run(tmp_path / "tables", device, length, section)
    table = tables.load(path)
    vgs, vds, vsb = 1.0, 1.5, 0.4
    i, j, k = (int(np.argmin(np.abs(axis - value)))
               for axis, value in ((table.vsb, vsb), (table.vds, vds), (table.vgs, vgs)))
    assert (table.vsb[i], table.vds[j], table.vgs[k]) == pytest.approx((vsb, vds, vgs))

    sign = -1 if device == "sg13_hv_pmos" else 1
    inner = f"@n.xm1.n{device}"
    deck = (f"* {device} at one bias\n.lib cornerMOShv.lib {section}\n.temp 27\n"
            f"vd d 0 dc {sign * vds}\nvg g 0 dc {sign * vgs} ac 1\nvs s 0 0\n"
            f"vb b 0 dc {-sign * vsb}\n"
            f"xm1 d g s b {device} w=10u l={length}u ng=1\n"
            ".control\nset num_threads=1\nop\n"
            f"let gm = {inner}[gm]\nlet gds = {inner}[gds]\nlet ids = {inner}[ids]\nprint gm gds ids\n"
            "ac lin 1 1k 1k\nlet cgate = abs(imag(i(vg)))/(2*pi*1k)\nprint cgate\n"
            # i(vd) flows into the drain's source at the top, so -dQd/dVg reads positive
            f"altermod {inner}[rshg]=0\naltermod {inner}[rgo]=0\n"
            "ac lin 1 1k 1k\nlet cdrain = imag(i(vd))/(2*pi*1k)\nprint cdrain\n"
            ".endc\n.end\n")
    values = ngspice.figures(ngspice.run(deck, tmp_path / "op"))

    data = {key: value[i, j, k] * table.width for key, value in table.data.items()}
    assert data["gm"] == pytest.approx(values["gm"], rel=0.02)
    assert data["gds"] == pytest.approx(values["gds"], rel=0.02)
    cgg = data["cgg"] + data["cgsol"] + data["cgdol"] + data["cgbol"]
    # approx adds an absolute tolerance of 1 pF unless told otherwise
    assert cgg == pytest.approx(values["cgate"], rel=1e-4, abs=0)

    # The lookup at the gm/ID of the .op lands on the grid point. cdd and css are held to the
    # table's own terms, because the AC drain and source currents differ from them by a few percent.
    point = table.at_gmid(values["gm"] / values["ids"], vds, vsb)
    assert point.vgs == pytest.approx(vgs, abs=1e-3)
    assert point.cgg * table.width == pytest.approx(values["cgate"], rel=1e-4, abs=0)
    assert point.ft == pytest.approx(values["gm"] / (2 * math.pi * values["cgate"]), rel=1e-4)
    cdd, css = data["cdd"] + data["cgdol"] + data["cjd"], data["css"] + data["cgsol"] + data["cjs"]
    assert point.cdd * table.width == pytest.approx(cdd, rel=1e-4, abs=0)
    assert point.css * table.width == pytest.approx(css, rel=1e-4, abs=0)

    cdg = data["cdg"] + data["cgdol"]
    print(f"{device}: cdg with overlap {cdg * 1e15:.4f} fF, drain current of the gate step "
          f"{values['cdrain'] * 1e15:.4f} fF ({cdg / values['cdrain'] - 1:+.2%})")
    assert point.cdg * table.width == pytest.approx(cdg, rel=1e-4, abs=0)
    assert cdg == pytest.approx(values["cdrain"], rel=0.03, abs=0)
    assert abs(data["cgd"] + data["cgdol"] - values["cdrain"]) > 0.5 * values["cdrain"]
    assert abs(data["cdg"] - values["cdrain"]) > 0.3 * values["cdrain"]


def test_weak_inversion_against_subthreshold_slope(nmos_ss):
    """gm/ID deep in weak inversion against 1/(n UT), n from the slope of ln ID in VGS."""
    (path,), _ = nmos_ss
    table = tables.load(path)
    j = int(np.argmin(np.abs(table.vds - 1.5)))
    density = table.data["id"][0, j]
    deep = np.flatnonzero((density > 1e-12) & (density < 1e-10))
    assert deep.size >= 4

    slope = np.polyfit(table.vgs[deep], np.log(density[deep]), 1)[0]
    thermal = BOLTZMANN * (table.temp + 273.15) / CHARGE
    n = 1 / (slope * thermal)
    assert 1.0 < n < 2.0
    middle = deep[deep.size // 2]
    gmid = table.data["gm"][0, j, middle] / density[middle]
    assert gmid == pytest.approx(1 / (n * thermal), rel=0.05)


def test_stepped_vds_axis_against_op(tmp_path):
    """Three dc sweeps per VSB joined into one VDS axis, each row against an .op at its VDS."""
    path, = characterise.characterise(["sg13_hv_nmos"], [1], ["mos_tt"], folder=tmp_path / "tables",
                                      workers=1, progress=None, grid=STEPPED)
    table = tables.load(path)
    assert table.vds == pytest.approx([0, 0.025, 0.05, 0.075, 0.1, 0.2, 0.3, 0.4, 0.5,
                                       0.9, 1.3, 1.7, 2.1, 2.5, 2.9, 3.3], abs=1e-12)
    assert table.meta["analysis"].splitlines() == ["dc vg 0 3.3 0.025 vd 0 0.1 0.025",
                                                   "dc vg 0 3.3 0.025 vd 0.2 0.5 0.1",
                                                   "dc vg 0 3.3 0.025 vd 0.9 3.3 0.4"]
    assert table.meta["grid"]["vds_fine"] == [[0.1, 0.025], [0.5, 0.1]]

    # one VDS from each sweep, in triode for the first two
    vgs, vsb, biases = 1.0, 0.4, (0.075, 0.2, 2.1)
    inner = "@n.xm1.nsg13_hv_nmos"
    lines = ["* sg13_hv_nmos at three VDS", ".lib cornerMOShv.lib mos_tt", ".temp 27",
             "vd d 0 dc 0", f"vg g 0 dc {vgs}", "vs s 0 0", f"vb b 0 dc {-vsb}",
             "xm1 d g s b sg13_hv_nmos w=10u l=1u ng=1", ".control", "set num_threads=1"]
    for index, vds in enumerate(biases):
        lines += [f"alter vd dc = {vds}", "op", f"let ids{index} = {inner}[ids]",
                  f"let gds{index} = {inner}[gds]", f"print ids{index} gds{index}"]
    lines += [".endc", ".end", ""]
    values = ngspice.figures(ngspice.run("\n".join(lines), tmp_path / "op"))

    i, k = int(np.argmin(np.abs(table.vsb - vsb))), int(np.argmin(np.abs(table.vgs - vgs)))
    for index, vds in enumerate(biases):
        j = int(np.argmin(np.abs(table.vds - vds)))
        assert (table.vsb[i], table.vds[j], table.vgs[k]) == pytest.approx((vsb, vds, vgs))
        assert table.data["id"][i, j, k] * table.width == pytest.approx(values[f"ids{index}"], rel=1e-3)
        assert table.data["gds"][i, j, k] * table.width == pytest.approx(values[f"gds{index}"], rel=1e-3)


@pytest.mark.parametrize("fine, message", [
    (((0.31, 0.025),), "VDS step 0.025 V does not divide 0 V to 0.31 V"),
    (((0.5, 0.1), (0.3, 0.05)), "VDS stop 0.3 V does not lie between 0.5 V"),
    (((3.4, 0.1),), "VDS stop 3.4 V does not lie between 0 V and the supply 3.3 V"),
])
def test_stepped_vds_grid_that_misses(tmp_path, fine, message):
    grid = characterise.Grid(vds_fine=fine)
    with pytest.raises(characterise.CharacteriseError, match=re.escape(message)):
        characterise.characterise(["sg13_hv_nmos"], [1], ["mos_tt"], folder=tmp_path / "tables", grid=grid)
    assert not (tmp_path / "tables").exists()


# NAMING AND METADATA

def test_table_name_and_metadata(nmos_ss):
    (path,), command = nmos_ss
    assert path.name == "sg13_hv_nmos_mos_ss_125C_3V_L0.45.npy"
    meta = tables.load(path).meta
    assert (meta["device"], meta["section"], meta["length_um"]) == ("sg13_hv_nmos", "mos_ss", 0.45)
    assert (meta["temp_c"], meta["supply_v"], meta["width_um"]) == (125, 3.0, 10)
    assert meta["command"] == shlex.join(command)
    assert ".temp 125" in meta["deck"] and ".lib cornerMOShv.lib mos_ss" in meta["deck"]
    assert meta["analysis"] == "dc vg 0 3 0.025 vd 0 3 0.1"
    heading = next(line for line in (kit.root() / "CHANGELOG.md").read_text().splitlines()
                   if line.startswith("## ["))
    release, date = re.match(r"## \[(.+)\] - (\S+)", heading).groups()
    assert meta["kit_version"] == f"{release} - {date}"
    assert meta["grid"]["vsb_step"] == SMALL.vsb_step


def test_section_at_two_conditions(nmos_ff_ss):
    """Two tables of mos_ff at their own conditions, one of mos_ss for its two corners."""
    folder, paths = nmos_ff_ss
    assert [path.name for path in paths] == ["sg13_hv_nmos_mos_ff_-40C_3.3V_L1.npy",
                                             "sg13_hv_nmos_mos_ff_125C_3V_L1.npy",
                                             "sg13_hv_nmos_mos_ss_125C_3V_L1.npy"]
    stamps = [(meta["section"], meta["temp_c"], meta["supply_v"])
              for meta in (tables.load(path).meta for path in paths)]
    assert stamps == [("mos_ff", -40, 3.3), ("mos_ff", 125, 3.0), ("mos_ss", 125, 3.0)]
    assert ".temp -40" in tables.load(paths[0]).meta["deck"]
    assert tables.load(paths[1]).vgs[-1] == pytest.approx(3.0)
    for name, path in (("ff", paths[0]), ("ff_hot", paths[1]), ("ss", paths[2]), ("ss_bcs", paths[2])):
        assert tables.for_corner(folder, "sg13_hv_nmos", 1, name).path == path


def test_plot_per_condition(nmos_ff_ss):
    folder, _ = nmos_ff_ss
    pictures = characterise.plot(folder)
    assert [path.name for path in pictures] == ["sg13_hv_nmos_mos_ff_-40C_3.3V.png",
                                                "sg13_hv_nmos_mos_ff_125C_3V.png",
                                                "sg13_hv_nmos_mos_ss_125C_3V.png"]


def test_temperature_crossing_names_the_table(tmp_path):
    paths = run(tmp_path, "sg13_hv_pmos", 1, "mos_ff", temp=27)
    assert [path.name for path in paths] == ["sg13_hv_pmos_mos_ff_27C_3.3V_L1.npy",
                                             "sg13_hv_pmos_mos_ff_27C_3V_L1.npy"]
    assert [(table.temp, table.supply) for table in map(tables.load, paths)] == [(27, 3.3), (27, 3.0)]


# BAD INPUT

@pytest.mark.parametrize("device, length, section, message", [
    ("nokit", 1, "mos_tt", "unknown device 'nokit'"),
    ("sg13_hv_nmos", 1, "nokit", "section 'nokit'"),
    ("sg13_hv_nmos", 0.449, "mos_tt", "below the kit's minimum 0.45 um"),
    ("sg13_hv_pmos", 0.399, "mos_tt", "below the kit's minimum 0.4 um"),
    ("sg13_hv_pmos", 10.01, "mos_tt", "above the kit's maximum"),
])
def test_bad_input_writes_nothing(tmp_path, device, length, section, message):
    with pytest.raises(characterise.CharacteriseError, match=re.escape(message)):
        run(tmp_path / "tables", device, length, section)
    assert not (tmp_path / "tables").exists()


def test_missing_kit_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="no ihp-sg13g2 kit"):
        run(tmp_path / "tables", "sg13_hv_nmos", 1, "mos_tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        run(tmp_path / "tables", "sg13_hv_nmos", 1, "mos_tt")
    assert not (tmp_path / "tables").exists()


def test_grid_step_that_misses_the_supply(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="does not divide 3.3 V"):
        characterise.characterise(["sg13_hv_nmos"], [1], ["mos_tt"], folder=tmp_path / "tables",
                                  grid=characterise.Grid(vgs_step=0.07))
    assert not (tmp_path / "tables").exists()


def test_failed_run_leaves_no_table(tmp_path, monkeypatch):
    lines = []
    broken = lambda *args: ("* broken\nx1 a 0 nokit\n.control\nop\n.endc\n.end\n", "op")
    monkeypatch.setattr(characterise, "deck", broken)
    with pytest.raises(characterise.CharacteriseError, match="1 of 1 runs failed"):
        characterise.characterise(["sg13_hv_nmos"], [1], ["mos_tt"], folder=tmp_path,
                                  grid=SMALL, progress=lines.append)
    assert tables_in(tmp_path) == []
    assert len(lines) == 1 and "failed" in lines[0]


def test_garbled_sweep_leaves_no_table(tmp_path, monkeypatch):
    original = characterise.read_sweep

    def garbled(*args):
        arrays = original(*args)
        arrays["gds"][0, 3, 7] = math.nan
        return arrays

    monkeypatch.setattr(characterise, "read_sweep", garbled)
    with pytest.raises(characterise.CharacteriseError, match="gds holds values that are not finite"):
        run(tmp_path, "sg13_hv_nmos", 1, "mos_tt")
    assert tables_in(tmp_path) == []


# SWEEPS THAT FAIL A CHECK

def changed(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def plot_starts(raw):
    """Offset of every plot in an ngspice binary raw file of real data."""
    starts, offset = [], 0
    while offset < len(raw):
        starts.append(offset)
        end = raw.index(b"Binary:\n", offset) + len(b"Binary:\n")
        header = raw[offset:end].decode()
        assert "Flags: real" in header
        size = (int(re.search(r"No\. Variables: *(\d+)", header).group(1))
                * int(re.search(r"No\. Points: *(\d+)", header).group(1)))
        offset = end + 8 * size
    assert offset == len(raw)
    return starts


def hotter(text):
    return changed(text, ".temp 27\n", ".temp 28\n")


def between_vds_lines(text):
    return changed(text, " vd 0 3.3 0.1\n", " vd 0.05 3.35 0.1\n")


def row_count_short(folder):
    log = folder / "deck.log"
    log.write_text(changed(log.read_text(), "No. of Data Rows : 4522", "No. of Data Rows : 4521"))


def plot_short(folder):
    raw = folder / "sweep.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[:plot_starts(data)[-1]])


@pytest.mark.parametrize("deck, output, message", [
    (hotter, None, "expected every analysis at 27 C, the log shows [28.0]"),
    (None, row_count_short, "expected 4 times the sweeps of [4522] points, "
                            "the log shows [4521, 4522, 4522, 4522]"),
    (None, plot_short, "sweep.raw: 3 sweeps, expected 4"),
    (between_vds_lines, None, "sweep.raw: sweep 0 is not on the vds grid"),
], ids=["log at 28 C", "row count short", "raw file a plot short", "VDS off the grid"])
def test_sweep_that_fails_a_check_leaves_no_table(tmp_path, monkeypatch, deck, output, message):
    """A real run of a changed deck, or real output changed afterwards, caught by read_sweep."""
    simulate = ngspice.run

    def spoiled(text, folder, name="deck"):
        log = simulate(deck(text) if deck else text, folder, name)
        if output:
            output(folder)
        return log

    monkeypatch.setattr(ngspice, "run", spoiled)
    with pytest.raises(characterise.CharacteriseError, match=re.escape(message)):
        run(tmp_path, "sg13_hv_nmos", 1, "mos_tt")
    assert tables_in(tmp_path) == []


def test_progress_line_per_run_and_plot(tmp_path):
    lines = []
    paths = characterise.characterise(["sg13_hv_nmos"], [1, 2], ["mos_tt"], folder=tmp_path,
                                      workers=2, grid=SMALL, progress=lines.append)
    assert [path.name for path in paths] == ["sg13_hv_nmos_mos_tt_27C_3.3V_L1.npy",
                                             "sg13_hv_nmos_mos_tt_27C_3.3V_L2.npy"]
    assert len(lines) == 2 and all(str(tmp_path) in line and "27 C 3.3 V" in line for line in lines)
    picture, = characterise.plot(tmp_path)
    assert picture.name == "sg13_hv_nmos_mos_tt_27C_3.3V.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
