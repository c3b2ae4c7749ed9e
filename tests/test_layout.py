import re
import shutil
import tomllib

import klayout.db as db
import pytest

from bugsizer import arrays, design, layout, netlist
from conftest import HAND_POINT, dump

ACTIV = db.LayerInfo(1, 0)
GATPOLY = db.LayerInfo(5, 0)
METAL1 = db.LayerInfo(8, 0)
NWELL = db.LayerInfo(31, 0)
POLY_RES = db.LayerInfo(128, 0)
WIRING = (5, 6, 8, 19, 10, 29, 30, 49, 50)     # GatPoly up to Metal4
THICK_OX = db.LayerInfo(44, 0)
PIN_LAYERS = {db.LayerInfo(8, 2): db.LayerInfo(8, 0), db.LayerInfo(10, 2): db.LayerInfo(10, 0),
              db.LayerInfo(30, 2): db.LayerInfo(30, 0), db.LayerInfo(50, 2): db.LayerInfo(50, 0)}

CELLS = {
    "miller_pair": ("M1", "pmosHV", "ntap1", netlist.PAIR_PORTS),
    "miller_mirror": ("M3", "nmosHV", "ptap1", netlist.MIRROR_PORTS),
}

# blocks of the core: devices, PCell, tap and tie
BLOCKS = {
    layout.PAIR.name: (("M1", "M2"), "pmosHV", "ntap1", "VDD"),
    layout.MIRROR.name: (("M3", "M4"), "nmosHV", "ptap1", "VSS"),
    layout.SOURCES.name: (("M6", "M7", "M8"), "pmosHV", "ntap1", "VDD"),
    layout.DRIVER.name: (("M5",), "nmosHV", "ptap1", "VSS"),
}

# the walk's trim DAC: unit sources, switches, the inverters' PMOS and NMOS
TRIM_DEVICES = {
    "MU": {"kind": "sg13_hv_pmos", "w_um": 21.15, "l_um": 3.0, "fingers": 15, "units": 15},
    "MS": {"kind": "sg13_hv_pmos", "w_um": 8.0, "l_um": 0.45, "fingers": 8, "units": 8},
    "MIP": {"kind": "sg13_hv_pmos", "w_um": 4.0, "l_um": 0.45, "fingers": 4, "units": 4},
    "MIN": {"kind": "sg13_hv_nmos", "w_um": 2.0, "l_um": 0.45, "fingers": 4, "units": 4},
}
TRIM_BLOCKS = {
    layout.TRIM_UNITS.name: ("pmosHV", "ntap1"),
    layout.TRIM_SWITCHES.name: ("pmosHV", "ntap1"),
    layout.TRIM_INVERTERS.name: ("nmosHV", "ptap1"),
}


def _with_devices(pair, mirror):
    """The hand point with other M1 to M4 tables, each given as (w_um, l_um, fingers, units)."""
    data = tomllib.loads(HAND_POINT.read_text())
    for name, values in (("M1", pair), ("M2", pair), ("M3", mirror), ("M4", mirror)):
        data["device"][name].update(zip(("w_um", "l_um", "fingers", "units"), values))
    return dump(data)


def _build(folder, text=None):
    folder.mkdir(parents=True, exist_ok=True)
    if text is None:
        shutil.copyfile(HAND_POINT, folder / "design.toml")
    else:
        (folder / "design.toml").write_text(text)
    return layout.write(folder)


def _with_trim(text=None):
    """A design point with the walk's trim DAC added."""
    data = tomllib.loads(text or HAND_POINT.read_text())
    data["device"].update(TRIM_DEVICES)
    data["trim"] = {"unit_ua": 0.317195, "lsb_mv": 0.603655, "reset_code": 8}
    return dump(data)


@pytest.fixture(scope="module", params=["hand", "other", "trim"])
def built(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    text = None
    if request.param == "other":
        text = _with_devices((180.0, 0.6, 18, 6), (72.0, 1.5, 6, 2))
    elif request.param == "trim":
        text = _with_trim()
    paths = _build(folder, text)
    return folder, paths, design.load(folder / "design.toml")


@pytest.fixture(scope="module")
def core(built):
    """The core of a build with its wired devices, read once."""
    folder, _, point = built
    source, cell = _read(folder, "miller")
    devices = _devices(source, cell)
    trim = [instance.bbox() for instance in cell.each_inst() if instance.cell.name == "miller_trim"]
    assert len(trim) == (1 if point.trim else 0)
    if trim:
        devices = [device for device in devices if not trim[0].contains(device[1].center())]
    return point, source, cell, devices


def _read(folder, name):
    source = db.Layout()
    source.read(str(folder / f"{name}.gds"))
    return source, source.cell(name)


def _instances(source, cell, kind, trans=None):
    """Every instance of a PCell kind under cell, as its cell, its transformation into cell and its Activ."""
    trans = trans or db.ICplxTrans()
    found = []
    for instance in cell.each_inst():
        child = instance.cell
        here = trans * instance.cplx_trans
        if not child.is_pcell_variant():
            found += _instances(source, child, kind, here)
        elif child.pcell_declaration().name() == kind:
            found.append((child, here, child.bbox_per_layer(source.layer(ACTIV)).transformed(here)))
    return found


def _block(cell, name):
    """The single instance of a block in the core, as its cell and its transformation."""
    instances = [instance for instance in cell.each_inst() if instance.cell.name == name]
    assert len(instances) == 1, f"{len(instances)} instances of {name}"
    return instances[0].cell, instances[0].cplx_trans


def _wiring(source, cell):
    """Nets of poly, contacts, metals and vias, named by the pin texts of the cell and its subcells.

    The cell is flattened first, because a hierarchical extraction names a
    net of the top circuit by the top cell's own texts only.
    """
    flat = db.Layout()
    flat.dbu = source.dbu
    top = flat.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(True)
    source, cell = flat, top
    nets = db.LayoutToNetlist(db.RecursiveShapeIterator(source, cell, []))
    stack = [nets.make_layer(source.layer(layer, 0)) for layer in WIRING]
    for lower, upper in zip(stack, stack[1:]):
        nets.connect(lower)
        nets.connect(lower, upper)
    nets.connect(stack[-1])
    for pin_layer, metal_layer in PIN_LAYERS.items():
        index = source.find_layer(pin_layer)
        if index is not None:
            nets.connect(stack[WIRING.index(metal_layer.layer)], nets.make_text_layer(index))
    nets.extract_netlist()
    return nets, stack[0], stack[2]


def _devices(source, cell, kinds=("pmosHV", "nmosHV")):
    """Kind, Activ box and the nets of gate, drains and sources of every MOS unit under cell."""
    nets, poly, metal1 = _wiring(source, cell)
    devices = []
    for kind in kinds:
        for child, trans, activ in _instances(source, cell, kind):
            gates = [shape.box for shape in child.each_shape(source.layer(GATPOLY))]
            strips = sorted((shape.box for shape in child.each_shape(source.layer(METAL1))), key=lambda box: box.left)

            def named(layer, boxes):
                return {nets.probe_net(layer, trans * box.center()).expanded_name() for box in boxes}

            devices.append((kind, activ, named(poly, gates), named(metal1, strips[1::2]),
                            named(metal1, strips[0::2])))
    return devices


def _inside(box, region):
    return (db.Region(box) - region).is_empty()


def _side_of(gates, drains, sources):
    """The device whose schematic nets these are, or None for a dummy."""
    for name, (drain, gate, source, _) in netlist.MOS_NODES.items():
        if (gates, drains, sources) == ({gate}, {drain}, {source}):
            return name
    return None


# CENTRAL CELLS

@pytest.mark.parametrize("name", CELLS)
def test_units_and_dummies(built, name):
    folder, _, point = built
    device, kind, tap, _ = CELLS[name]
    mos = point.mos(device)
    source, cell = _read(folder, name)

    units = _instances(source, cell, kind)
    columns = len(_instances(source, cell, tap)) - 4
    assert columns >= 0
    assert len(units) == 2 * mos.units + 2 * 2 * (columns + 1)
    for child, _, _ in units:
        parameters = child.pcell_parameters_by_name()
        assert float(parameters["w"].rstrip("u")) == pytest.approx(mos.unit_w_um)
        assert float(parameters["l"].rstrip("u")) == pytest.approx(mos.l_um)
        assert int(parameters["ng"]) == mos.ng

    tie = netlist.MOS_NODES[device][3]
    rows = {}
    for _, activ, gates, drains, sources in _devices(source, cell, (kind,)):
        rows.setdefault(activ.center().y, []).append((activ.left, gates | drains | sources == {tie}))
    assert len(rows) == 2
    for row in rows.values():
        assert _dummies_close_every_piece(row, columns + 1)


@pytest.mark.parametrize("name", CELLS)
def test_sides_share_a_centroid(built, name):
    folder, _, point = built
    device, kind, _, _ = CELLS[name]
    source, cell = _read(folder, name)
    sides = {}
    for first, second in design.MATCHED:
        for side in (first, second):
            drain, gate, source_net, _ = netlist.MOS_NODES[side]
            sides[(frozenset([gate]), frozenset([drain]), frozenset([source_net]))] = side
    centres = {side: [] for side in sides.values()}
    tie = netlist.MOS_NODES[device][3]
    for _, activ, gates, drains, sources in _devices(source, cell, (kind,)):
        if gates | drains | sources == {tie}:
            continue
        key = (frozenset(gates), frozenset(drains), frozenset(sources))
        assert key in sides, f"a unit at {activ} is wired to {key}"
        centres[sides[key]].append(activ.center())
    matched = next(pair for pair in design.MATCHED if device in pair)
    left, right = (centres[side] for side in matched)
    assert len(left) == len(right) == point.mos(device).units
    assert sum(centre.x for centre in left) == sum(centre.x for centre in right)
    assert sum(centre.y for centre in left) == sum(centre.y for centre in right)


def _ring(source, cell, tap, trans=None):
    ring = db.Region()
    for _, _, activ in _instances(source, cell, tap, trans):
        ring.insert(activ)
    return ring.merged()


def _dummies_close_every_piece(row, pieces=None):
    """A row reads dummy, units, dummy once for each piece between tap columns."""
    pattern = "".join("D" if dummy else "U" for _, dummy in sorted(row))
    found = re.findall(r"DU+D", pattern)
    return "".join(found) == pattern and (pieces is None or len(found) == pieces)


def _holes(ring):
    holes = db.Region()
    for polygon in ring.each():
        for hole in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return holes


@pytest.mark.parametrize("name", CELLS)
def test_guard_ring_is_closed(built, name):
    folder, _, _ = built
    _, kind, tap, _ = CELLS[name]
    source, cell = _read(folder, name)
    ring = _ring(source, cell, tap)
    assert ring.count() == 1
    columns = len(_instances(source, cell, tap)) - 4
    assert next(iter(ring.each())).holes() == columns + 1
    hole = _holes(ring)
    for _, _, activ in _instances(source, cell, kind):
        assert _inside(activ, hole)


@pytest.mark.parametrize("name", CELLS)
def test_one_thick_oxide_over_everything(built, name):
    folder, _, _ = built
    source, cell = _read(folder, name)
    oxide = db.Region(cell.begin_shapes_rec(source.layer(THICK_OX))).merged()
    assert oxide.count() == 1
    activ = db.Region(cell.begin_shapes_rec(source.layer(ACTIV)))
    assert (activ - oxide).is_empty()


def _pins(source, cell):
    """Port name to its pin box, for the pin texts of the cell itself, each checked to sit on a pin box on metal."""
    pins = {}
    for pin_layer, metal_layer in PIN_LAYERS.items():
        index = source.find_layer(pin_layer)
        if index is None:
            continue
        boxes = db.Region(cell.shapes(index))
        metal = db.Region(cell.begin_shapes_rec(source.layer(metal_layer)))
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            spot = shape.text.trans.disp
            under = boxes.interacting(db.Region(db.Box(spot, spot).enlarged(1)))
            assert not under.is_empty(), f"{shape.text.string} has no pin box"
            assert (under - metal).is_empty(), f"{shape.text.string} pin is off its metal"
            pins[shape.text.string] = under.bbox()
    return pins


@pytest.mark.parametrize("name", CELLS)
def test_every_port_pinned_on_metal(built, name):
    folder, _, _ = built
    source, cell = _read(folder, name)
    assert set(_pins(source, cell)) == set(CELLS[name][3])


@pytest.mark.parametrize("units", [2, 4, 6, 10, 12, 24])
def test_rows_share_a_centroid(units):
    _check_centroid(arrays.rows(units))


@pytest.mark.xfail(raises=AssertionError, reason="an odd unit count can't be balanced between two rows", strict=True)
@pytest.mark.parametrize("units", [1, 3, 5])
def test_rows_share_a_centroid_odd(units):
    _check_centroid(arrays.rows(units))


def _check_centroid(pattern):
    places = {"A": [], "B": []}
    for row, letters in enumerate(pattern):
        for column, letter in enumerate(letters):
            places[letter].append((column, row))
    assert len(places["A"]) == len(places["B"])
    for axis in (0, 1):
        assert sum(place[axis] for place in places["A"]) == sum(place[axis] for place in places["B"])


def test_missing_design_point(tmp_path):
    with pytest.raises(design.DesignError, match="design point file not found"):
        layout.write(tmp_path)


# LATCH-UP REACH

LONG_WIDE = ((408.0, 0.5, 24, 24), (120.0, 2.0, 8, 4))
TOO_WIDE = ((720.0, 2.0, 24, 1), (120.0, 2.0, 8, 4))


def _out_of_reach(source, cell, kind, tap, trans=None):
    """Activ of the units that lies more than 20 um from every tap of the block."""
    reach = _ring(source, cell, tap, trans).sized(arrays.LATCH_UP)
    activ = db.Region()
    for _, _, box in _instances(source, cell, kind, trans):
        activ.insert(box)
    return activ - reach


@pytest.mark.parametrize("name", CELLS)
def test_central_cells_within_latch_up_reach(built, name):
    folder, _, _ = built
    _, kind, tap, _ = CELLS[name]
    source, cell = _read(folder, name)
    assert _out_of_reach(source, cell, kind, tap).is_empty()


def test_long_wide_array_gets_tap_rows(tmp_path):
    _build(tmp_path, _with_devices(*LONG_WIDE))
    source, cell = _read(tmp_path, "miller_pair")
    assert _out_of_reach(source, cell, "pmosHV", "ntap1").is_empty()
    ring = _ring(source, cell, "ntap1")
    assert ring.count() == 1
    assert next(iter(ring.each())).holes() > 1
    hole = _holes(ring)
    for _, _, activ in _instances(source, cell, "pmosHV"):
        assert _inside(activ, hole)


def test_refuses_a_unit_out_of_latch_up_reach(tmp_path):
    with pytest.raises(design.DesignError, match="LU.a"):
        _build(tmp_path, _with_devices(*TOO_WIDE))


# CORE

def test_core_pcell_counts(core):
    point, source, cell, devices = core
    for kind in ("pmosHV", "nmosHV"):
        expected = 0
        for name, (names, block_kind, _, _) in BLOCKS.items():
            if block_kind != kind:
                continue
            expected += sum(point.mos(device).units for device in names)
        ties = {BLOCKS[name][3] for name in BLOCKS if BLOCKS[name][1] == kind}
        working = [device for device in devices
                   if device[0] == kind and not (device[2] | device[3] | device[4]) <= ties]
        assert len(working) == expected

    cc, rc = point.passives["CC"], point.passives["RC"]
    caps = _instances(source, cell, "cmim")
    assert len(caps) == cc.units
    for child, _, _ in caps:
        parameters = child.pcell_parameters_by_name()
        assert float(parameters["w"].rstrip("u")) == pytest.approx(cc.w_um)
        assert float(parameters["l"].rstrip("u")) == pytest.approx(cc.l_um)
    resistors = _instances(source, cell, "rppd")
    assert len(resistors) == 1
    parameters = resistors[0][0].pcell_parameters_by_name()
    assert float(parameters["w"].rstrip("u")) == pytest.approx(rc.w_um)
    assert float(parameters["l"].rstrip("u")) == pytest.approx(rc.l_um)
    assert int(parameters["b"]) == rc.bends


def test_core_places_the_central_cells(built):
    folder, _, _ = built
    source, cell = _read(folder, "miller")
    for name in CELLS:
        child, _ = _block(cell, name)
        alone, alone_cell = _read(folder, name)
        for index in alone.layer_indexes():
            info = alone.get_info(index)
            mine = db.Region(child.begin_shapes_rec(source.layer(info)))
            theirs = db.Region(alone_cell.begin_shapes_rec(index))
            assert (mine ^ theirs).is_empty(), f"{name} in the core differs on {info}"


def test_core_devices_on_their_nets(core):
    point, _, _, devices = core
    found = {}
    for kind, activ, gates, drains, sources in devices:
        side = _side_of(gates, drains, sources)
        if side is None:
            assert len(gates | drains | sources) == 1, f"a unit at {activ} is wired to {gates}, {drains}, {sources}"
            continue
        assert design.EXPECTED_KIND[side] == {"pmosHV": "sg13_hv_pmos", "nmosHV": "sg13_hv_nmos"}[kind]
        found[side] = found.get(side, 0) + 1
    assert found == {name: point.mos(name).units for name in design.CORE_DEVICES}


@pytest.mark.parametrize("name", BLOCKS)
def test_core_dummies_at_row_ends(core, name):
    _, source, cell, devices = core
    _, kind, _, tie = BLOCKS[name]
    child, trans = _block(cell, name)
    block = _ring(source, child, BLOCKS[name][2], trans).bbox()
    rows = {}
    for unit_kind, activ, gates, drains, sources in devices:
        if unit_kind == kind and block.contains(activ.center()):
            rows.setdefault(activ.center().y, []).append((activ.left, gates | drains | sources == {tie}))
    assert rows
    for row in rows.values():
        assert _dummies_close_every_piece(row)


@pytest.mark.parametrize("name", BLOCKS)
def test_core_guard_rings_closed(core, name):
    _, source, cell, _ = core
    _, kind, tap, _ = BLOCKS[name]
    _check_ring_around_block(source, cell, name, kind, tap)


def _check_ring_around_block(source, cell, name, kind, tap):
    """One closed ring around every unit of a placed block, none out of latch-up reach."""
    child, trans = _block(cell, name)
    ring = _ring(source, child, tap, trans)
    assert ring.count() == 1
    hole = _holes(ring)
    units = _instances(source, child, kind, trans)
    assert units
    for _, _, activ in units:
        assert _inside(activ, hole)
    assert _out_of_reach(source, child, kind, tap, trans).is_empty()


def test_core_taps_tied(core):
    """ptap1 on VSS is the only substrate tie, and every ntap1 sits in NWell on VDD."""
    _, source, cell, _ = core
    nets, _, metal1 = _wiring(source, cell)
    well = db.Region(cell.begin_shapes_rec(source.layer(NWELL))).merged()
    for tap, tie in (("ptap1", "VSS"), ("ntap1", "VDD")):
        strips = _instances(source, cell, tap)
        assert strips
        for _, _, activ in strips:
            assert nets.probe_net(metal1, activ.center()).name == tie
            if tap == "ntap1":
                assert _inside(activ, well)
            else:
                assert db.Region(activ).interacting(well).is_empty()
    body = db.Region(cell.begin_shapes_rec(source.layer(POLY_RES)))
    assert not body.is_empty()
    assert body.interacting(well).is_empty()


def test_core_ports_pinned_at_the_edge(core):
    point, source, cell, _ = core
    pins = _pins(source, cell)
    ports = netlist.CORE_PORTS if point.trim else tuple(set(netlist.CORE_PORTS) - set(netlist.TRIM_BITS))
    assert set(pins) == set(ports)
    edge = cell.bbox()
    for name, box in pins.items():
        assert edge.left == box.left or edge.bottom == box.bottom or edge.right == box.right \
            or edge.top == box.top, f"{name} pin at {box} is off the edge of {edge}"


def test_sources_share_the_centre(core):
    """M6, M7 and M8 centred on their array, each within half the middle row spacing over its count in y."""
    point, source, cell, devices = core
    child, trans = _block(cell, layout.SOURCES.name)
    array = db.Box()
    centres = {"M6": [], "M7": [], "M8": []}
    rows = set()
    for _, _, activ in _instances(source, child, "pmosHV", trans):
        array += activ
        rows.add(activ.center().y)
    for kind, activ, gates, drains, sources in devices:
        side = _side_of(gates, drains, sources)
        if side in centres:
            centres[side].append(activ.center())
    rows = sorted(rows)
    half = (rows[len(rows) // 2] - rows[len(rows) // 2 - 1]) / 2
    for name, points in centres.items():
        assert len(points) == point.mos(name).units
        assert 2 * sum(spot.x for spot in points) == len(points) * (array.left + array.right)
        offset = sum(spot.y for spot in points) / len(points) - array.center().y
        assert abs(offset) <= half / len(points) + 1


@pytest.mark.parametrize("counts, row_count", [({"A": 30, "B": 13, "C": 1}, 4), ({"A": 20, "B": 10, "C": 2}, 4),
                                               ({"A": 7, "B": 5, "C": 1, "E": 3}, 4), ({"A": 8}, 2)])
def test_spread_centres_every_device(counts, row_count):
    pattern = arrays.spread(counts, row_count)
    middle = ((row_count - 1) / 2, (len(pattern[0]) - 1) / 2)
    for letter, count in counts.items():
        places = [(row, column) for row, letters in enumerate(pattern)
                  for column, found in enumerate(letters) if found == letter]
        assert len(places) == count
        for axis in (0, 1):
            assert abs(sum(place[axis] for place in places) / count - middle[axis]) <= 0.5 / count + 1e-9


def test_spread_puts_spare_places_at_the_row_ends():
    pattern = arrays.spread({"A": 31, "B": 13, "C": 1}, 4)
    spare = [column for letters in pattern for column, letter in enumerate(letters) if letter == "D"]
    assert len(spare) == 3
    assert set(spare) <= {0, len(pattern[0]) - 1}


@pytest.mark.xfail(raises=design.DesignError, reason="RC is drawn straight only", strict=True)
def test_bent_rc_is_drawn(tmp_path):
    data = tomllib.loads(HAND_POINT.read_text())
    data["device"]["RC"]["bends"] = 1
    _build(tmp_path, dump(data))


# DESIGN POINTS OF THE WALK
def test_sources_whose_unit_widths_differ_only_by_rounding(tmp_path):
    """M8 as 3 units of 19.53 um in all gives 6.510000000000001 um a unit, M6 and M7 6.51 um."""
    data = tomllib.loads(HAND_POINT.read_text())
    for name, units in (("M6", 30), ("M7", 13), ("M8", 3)):
        data["device"][name].update(w_um=round(6.51 * units, 4), fingers=units, units=units)
    assert round(6.51 * 3, 4) / 3 != 6.51
    paths = _build(tmp_path, dump(data))
    assert "miller.gds" in {path.name for path in paths}


def test_rc_longer_than_the_m5_block(tmp_path):
    """The gm5_factor fault's point: a small M5 beside an RC of 20.5 um, with VSS strapped over its body."""
    data = tomllib.loads(HAND_POINT.read_text())
    data["device"]["M5"].update(w_um=57.2, fingers=8, units=2)
    data["device"]["RC"].update(l_um=20.5)
    paths = _build(tmp_path, dump(data))
    source, cell = _read(tmp_path, "miller")
    assert "miller.gds" in {path.name for path in paths} and cell is not None


# TRIM DAC

@pytest.fixture(scope="module")
def trimmed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trimmed")
    _build(folder, _with_trim())
    source, cell = _read(folder, "miller_trim")
    return design.load(folder / "design.toml"), source, cell, _devices(source, cell)


def _trim_units(point, devices):
    """Unit sources by their steered node, and the Activ of every unit source and dummy beside them."""
    length = point.mos("MU").l_um * 1000
    steered, array = {}, db.Box()
    for kind, activ, gates, drains, sources in devices:
        if kind != "pmosHV" or activ.width() <= length:
            continue
        array += activ
        if gates | drains | sources == {"VDD"}:
            continue
        assert (gates, sources) == ({"IBIAS"}, {"VDD"}), f"a unit source at {activ} is wired to {gates}, {sources}"
        (drain,) = drains
        steered.setdefault(drain, []).append(activ.center())
    return steered, array


def test_trim_devices_on_their_nets(trimmed):
    """Bit k: 2^k unit sources into one node, a switch from it to N1 gated by the inverted TRIMk, one to N2 by TRIMk."""
    point, _, _, devices = trimmed
    steered, _ = _trim_units(point, devices)
    assert sorted(len(places) for places in steered.values()) == [1, 2, 4, 8]
    working = [device for device in devices if not (device[2] | device[3] | device[4]) <= {"VDD", "VSS"}]
    assert len(working) == sum(point.mos(name).units for name in design.TRIM_DEVICES)
    for node, places in steered.items():
        bit = f"TRIM{len(places).bit_length() - 1}"
        switches = {next(iter(drains)): gates for kind, _, gates, drains, sources in working
                    if kind == "pmosHV" and sources == {node}}
        assert set(switches) == {"N1", "N2"}
        assert switches["N2"] == {bit}
        (inverted,) = switches["N1"]
        inverter = {(kind, next(iter(sources))) for kind, _, gates, drains, sources in working
                    if drains == {inverted} and gates == {bit}}
        assert inverter == {("pmosHV", "VDD"), ("nmosHV", "VSS")}


def test_trim_bits_share_the_centre(trimmed):
    """Bits 1 to 3 have their centroid on the centre of the unit array; bit 0 shares a mirrored pair with a dummy."""
    point, _, _, devices = trimmed
    steered, array = _trim_units(point, devices)
    for places in steered.values():
        if len(places) == 1:
            continue
        assert abs(2 * sum(spot.x for spot in places) - len(places) * (array.left + array.right)) <= len(places)
        assert abs(2 * sum(spot.y for spot in places) - len(places) * (array.bottom + array.top)) <= len(places)


@pytest.mark.parametrize("name", TRIM_BLOCKS)
def test_trim_guard_rings_closed(trimmed, name):
    _, source, cell, _ = trimmed
    kind, tap = TRIM_BLOCKS[name]
    _check_ring_around_block(source, cell, name, kind, tap)


def test_trim_ports_pinned_on_metal(trimmed):
    _, source, cell, _ = trimmed
    assert set(_pins(source, cell)) == set(netlist.TRIM_PORTS)


def test_trim_refuses_switches_and_inverters_of_two_units(tmp_path):
    data = tomllib.loads(_with_trim())
    data["device"]["MIP"]["l_um"] = 0.5
    with pytest.raises(design.DesignError, match="MS and MIP"):
        _build(tmp_path, dump(data))


# VSS STRAP BETWEEN M5 AND THE MIRROR
def rings(mirror_bottom, mirror_top):
    return db.Box(0, 100_000, 40_000, 160_000), db.Box(80_000, mirror_bottom, 140_000, mirror_top)


def test_strap_lies_inside_both_rings_and_clear_of_the_heads():
    driver, mirror = rings(60_000, 140_000)
    heads = [db.Box(42_000, 99_900, 46_000, 100_200), db.Box(42_000, 130_000, 46_000, 130_300)]
    strap = layout.vss_strap(driver, mirror, heads)
    assert strap.top <= min(driver.top, mirror.top) and strap.bottom >= max(driver.bottom, mirror.bottom)
    assert all(strap.bottom >= head.top + arrays.RING_GAP or strap.top <= head.bottom - arrays.RING_GAP
               for head in heads)


@pytest.mark.parametrize("mirror_top, found", [(100_000 + arrays.WIDE + 2 * arrays.TAP_METAL_INSET + 10, True),
                                               (100_000 + arrays.WIDE + 2 * arrays.TAP_METAL_INSET - 10, False)])
def test_strap_needs_the_rings_to_overlap_by_its_width(mirror_top, found):
    driver, mirror = rings(60_000, mirror_top)
    assert (layout.vss_strap(driver, mirror, []) is not None) == found
