from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import design as design_point
from . import kit
from .arrays import (
    METAL1, METAL3, METAL4, METAL5, TOP_METAL1, TOP_VIA1, VIA2, VIA3, TRACK_PITCH, TAP_WIDTH, TAP_METAL_INSET, RING_GAP,
    TRACK, WIDE, RULES, Block, Canvas, Side, _row_count, _snap, _um, _unit, spread, write_cell)

# CORE FLOORPLAN
BLOCK_GAP = 2500               # between stacked blocks, room for one wire
COLUMN_GAP = 3000              # own, past NW.b1 between the two NWells
CAP_GAP = 2000                 # own
RC_CLEAR = 1200                # own, M5's oxide to the resistor
TOP_VIA1_SIZE = RULES["TV1_a"]
LANDING = 1200                 # own, Metal5 under the TopVia1 of NZ
LANDING_TOP = 2000             # own, TopMetal1 over it, past TM1.a
LANDING_CLEAR = 1000           # own, landing to the bottom plates
PAD = 3000                     # own, OUT onto the bottom plates


# BLOCKS
PAIR = Block("miller_pair", "pmosHV", "ntap1", "VDD", True,
             (("A", Side("M1", "N1", "INN", "TAIL")), ("B", Side("M2", "N2", "INP", "TAIL"))),
             ("N1", "INN"), ("N2", "INP"),
             (("N1", "top"), ("INN", "bottom"), ("N2", "top"), ("INP", "bottom")))
MIRROR = Block("miller_mirror", "nmosHV", "ptap1", "VSS", False,
               (("A", Side("M3", "N1", "N1", "VSS")), ("B", Side("M4", "N2", "N1", "VSS"))),
               ("N1",), ("N2",), (("N1", "top"), ("N2", "top")))
SOURCES = Block("miller_sources", "pmosHV", "ntap1", "VDD", True,
                (("A", Side("M6", "OUT", "IBIAS", "VDD")), ("B", Side("M7", "TAIL", "IBIAS", "VDD")),
                 ("C", Side("M8", "IBIAS", "IBIAS", "VDD"))),
                ("OUT", "IBIAS"), ("TAIL",), (("OUT", "top"), ("IBIAS", "bottom")), False, ("OUT",))
DRIVER = Block("miller_driver", "nmosHV", "ptap1", "VSS", False,
               (("A", Side("M5", "OUT", "N2", "VSS")),),
               ("OUT",), ("N2",), (("OUT", "through"), ("N2", "bottom")), False, ("OUT",))
PLANS = (PAIR, MIRROR)

# TRIM DAC
# Bit k's 2^k unit sources feed node Sk, which its PMOS pair steers to N1 or N2; the inverter of
# each bit is split between the switch block (PMOS) and a block of its own (NMOS). The blocks are
# stacked with the spines that they share in line.
BITS = range(4)
STEERED = tuple(f"S{bit}" for bit in BITS)
CODES = tuple(net for bit in BITS for net in (f"TRIM{bit}", f"TRIM{bit}B"))
TRIM_UNITS = Block("miller_trim_units", "pmosHV", "ntap1", "VDD", True,
                   tuple((str(bit), Side("MU", f"S{bit}", "IBIAS", "VDD")) for bit in BITS),
                   ("IBIAS",), STEERED, (("IBIAS", "bottom"),) + tuple((net, "top") for net in STEERED), False)
TRIM_SWITCHES = Block("miller_trim_switches", "pmosHV", "ntap1", "VDD", True,
                      tuple((f"{'abcd'[bit]}", Side("MS", "N1", f"TRIM{bit}B", f"S{bit}")) for bit in BITS)
                      + tuple((f"{'efgh'[bit]}", Side("MS", "N2", f"TRIM{bit}", f"S{bit}")) for bit in BITS)
                      + tuple((f"{'ijkl'[bit]}", Side("MIP", f"TRIM{bit}B", f"TRIM{bit}", "VDD")) for bit in BITS),
                      ("N1", "N2"), STEERED + CODES,
                      (("N1", "through"), ("N2", "through")) + tuple((net, "bottom") for net in STEERED)
                      + tuple((net, "top") for net in CODES), False)
TRIM_INVERTERS = Block("miller_trim_inverters", "nmosHV", "ptap1", "VSS", False,
                       tuple((f"{'ijkl'[bit]}", Side("MIN", f"TRIM{bit}B", f"TRIM{bit}", "VSS")) for bit in BITS),
                       (), CODES, tuple((net, "bottom") for net in CODES), False)


# CORE

def _cap_columns(count, pitch, width, height):
    """Columns of CC units that give the smallest core above a block area of width by height."""
    def area(columns):
        return max(width, columns * pitch[0]) * (height + CAP_GAP + -(-count // columns) * pitch[1])
    return min(range(1, count + 1), key=area)


@dataclass
class Trim:
    cell: object
    boundary: db.Box
    rings: dict                # net to the outer edges of its guard rings
    spines: dict               # N1, N2 and IBIAS, Metal3
    codes: dict                # TRIM0 to TRIM3, Metal4 to the right edge

    def moved(self, trans):
        return Trim(self.cell, self.boundary.transformed(trans),
                    {net: [box.transformed(trans) for box in boxes] for net, boxes in self.rings.items()},
                    {net: box.transformed(trans) for net, box in self.spines.items()},
                    {net: box.transformed(trans) for net, box in self.codes.items()})


def _place(cell, drawn, trans):
    cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
    return drawn.moved(trans)


def _array(layout, block, mos, counts):
    return write_cell(layout, block, mos, spread(counts, _row_count(block, _unit(layout, block, mos), sum(counts.values()))))


def write_trim(layout, point):
    """The trim DAC: unit sources at the bottom, the switches over them and the inverters' NMOS on top."""
    switch, inverter_p = point.mos("MS"), point.mos("MIP")
    if (switch.unit_w_um, switch.l_um, switch.ng) != (inverter_p.unit_w_um, inverter_p.l_um, inverter_p.ng):
        raise design_point.DesignError("devices MS and MIP must be built from one unit to share an array")
    units = _array(layout, TRIM_UNITS, point.mos("MU"), {str(bit): 2 ** bit for bit in BITS})
    switches = _array(layout, TRIM_SWITCHES, switch, {letter: 1 for letter, _ in TRIM_SWITCHES.sides})
    inverters = _array(layout, TRIM_INVERTERS, point.mos("MIN"), {letter: 1 for letter, _ in TRIM_INVERTERS.sides})

    cell = layout.create_cell("miller_trim")
    canvas = Canvas(layout, cell)

    def place(drawn, trans):
        return _place(cell, drawn, trans)

    # PLACEMENT, shared spines in line
    units = place(units, db.Trans(-units.boundary.left, -units.boundary.bottom))
    switches = place(switches, db.Trans(units.spines["S0"].left - switches.spines["S0"].left,
                                        units.boundary.top + BLOCK_GAP - switches.boundary.bottom))
    inverters = place(inverters, db.Trans(switches.spines["TRIM0"].left - inverters.spines["TRIM0"].left,
                                          switches.boundary.top + BLOCK_GAP - inverters.boundary.bottom))
    for net, low, high in [(net, units, switches) for net in STEERED] + [(net, switches, inverters) for net in CODES]:
        below, above = low.spines[net], high.spines[net]
        canvas.box(METAL3, below.left, below.top, below.right, above.bottom)

    # VDD, the two NWell rings joined on their left sides
    left = max(units.ring.left, switches.ring.left)
    canvas.box(METAL1, left + TAP_METAL_INSET, units.ring.top - TAP_WIDTH + TAP_METAL_INSET,
               left + WIDE, switches.ring.bottom + TAP_WIDTH - TAP_METAL_INSET)
    if left + WIDE > min(units.ring.right, switches.ring.right) - TAP_WIDTH:
        raise design_point.DesignError("the trim DAC's unit and switch blocks overlap too little to join their rings")

    # PINS
    boundary = units.boundary + switches.boundary + inverters.boundary
    corner = units.ring.enlarged(-TAP_METAL_INSET)
    canvas.pin(METAL1, "VDD", corner.left, corner.bottom, corner.left + TAP_WIDTH - 2 * TAP_METAL_INSET,
               corner.bottom + TAP_WIDTH - 2 * TAP_METAL_INSET)
    corner = inverters.ring.enlarged(-TAP_METAL_INSET)
    canvas.pin(METAL1, "VSS", corner.left, corner.bottom, corner.left + TAP_WIDTH - 2 * TAP_METAL_INSET,
               corner.bottom + TAP_WIDTH - 2 * TAP_METAL_INSET)
    spines = {"IBIAS": units.spines["IBIAS"], "N1": switches.spines["N1"], "N2": switches.spines["N2"]}
    ibias = spines["IBIAS"]
    canvas.pin(METAL3, "IBIAS", ibias.left, ibias.bottom, ibias.right, ibias.bottom + 2 * TRACK)
    for net in ("N1", "N2"):
        spine = spines[net]
        canvas.pin(METAL3, net, spine.left, spine.top - 2 * TRACK, spine.right, spine.top)

    # TRIM0 TO TRIM3, Metal4 from the inverters' spines out to the right edge
    codes = {}
    for bit in BITS:
        spine = inverters.spines[f"TRIM{bit}"]
        y = inverters.boundary.bottom + TRACK + bit * TRACK_PITCH
        canvas.via(VIA3, spine.center().x, y)
        codes[f"TRIM{bit}"] = db.Box(spine.left, y - TRACK // 2, boundary.right, y + TRACK // 2)
        canvas.pin(METAL4, f"TRIM{bit}", boundary.right - 2 * TRACK, y - TRACK // 2, boundary.right, y + TRACK // 2)
        canvas.box(METAL4, spine.left, y - TRACK // 2, boundary.right, y + TRACK // 2)
    canvas.commit()
    rings = {"VDD": [units.ring, switches.ring], "VSS": [inverters.ring]}
    return Trim(cell, boundary, rings, spines, codes)


def vss_strap(driver, mirror, heads):
    """The Metal1 strap from the M5 ring to the mirror ring, or None where no level is clear.

    It crosses RC above its top head or, for an RC longer than the M5 block, over its body
    between the heads, and it must lie inside both rings' height.
    """
    def strap_at(top):
        return db.Box(driver.right - TAP_WIDTH + TAP_METAL_INSET, top - WIDE,
                      mirror.left + TAP_WIDTH - TAP_METAL_INSET, top)

    def clear(box):
        return (box.bottom >= max(mirror.bottom, driver.bottom) + TAP_METAL_INSET
                and all(box.bottom >= head.top + RING_GAP or box.top <= head.bottom - RING_GAP for head in heads))

    highest = min(driver.top, mirror.top) - TAP_METAL_INSET
    tops = [highest] + [head.bottom - RING_GAP for head in reversed(heads) if head.bottom - RING_GAP < highest]
    return next((strap_at(top) for top in tops if clear(strap_at(top))), None)


def write_core(layout, point):
    """The whole core: both central cells, the M5 array, the M6 to M8 array, CC and RC, wired."""
    units = [point.mos(name) for name in ("M6", "M7", "M8")]
    # unit widths are quotients of drawn totals, so they are compared as design.load compares them
    if len({(round(mos.unit_w_um, 6), mos.l_um, mos.ng) for mos in units}) > 1:
        raise design_point.DesignError("devices M6, M7 and M8 must be built from one unit to share an array")
    rc = point.passives["RC"]
    if rc.bends:
        raise design_point.DesignError(f"device RC: the layout draws RC straight, not with {rc.bends} bends")

    # BLOCKS
    pair = write_cell(layout, PAIR, point.mos("M1"))
    mirror = write_cell(layout, MIRROR, point.mos("M3"))
    counts = {letter: point.mos(side.device).units for letter, side in SOURCES.sides}
    row_count = _row_count(SOURCES, _unit(layout, SOURCES, units[0]), sum(counts.values()))
    sources = write_cell(layout, SOURCES, units[0], spread(counts, row_count))
    m5 = point.mos("M5")
    driver = write_cell(layout, DRIVER, m5, spread({"A": m5.units}, _row_count(DRIVER, _unit(layout, DRIVER, m5), m5.units)))

    cell = layout.create_cell("miller")
    canvas = Canvas(layout, cell)

    def place(drawn, trans):
        return _place(cell, drawn, trans)

    # PLACEMENT
    # M6 to M8 at the bottom left with M5 above them, OUT spines in line.
    # The pair is mirrored in x and the mirror turned over it, so N2 of
    # both faces M5 and RC across the gap between the columns.
    sources = place(sources, db.Trans(-sources.boundary.left, -sources.boundary.bottom))
    driver = place(driver, db.Trans(sources.spines["OUT"].center().x - driver.spines["OUT"].center().x,
                                    sources.boundary.top + BLOCK_GAP - driver.boundary.bottom))

    resistor = layout.create_cell("rppd", "SG13_dev", {"w": _um(_snap(rc.w_um * 1000)),
                                                       "l": _um(_snap(rc.l_um * 1000)), "b": "0"})
    extent = resistor.bbox()
    at = db.Trans(driver.boundary.right + RC_CLEAR - extent.left, driver.boundary.bottom - extent.bottom)
    cell.insert(db.CellInstArray(resistor.cell_index(), at))
    heads = sorted((shape.box.transformed(at) for shape in resistor.each_shape(layout.layer(*METAL1))),
                   key=lambda box: box.bottom)

    column_b = max(sources.boundary.right, extent.transformed(at).right + RC_CLEAR) + COLUMN_GAP
    pair = place(pair, db.Trans(db.Trans.M90, column_b + pair.boundary.right, -pair.boundary.bottom))
    # A tall M6 to M8 array lifts M5 past the mirror, and the mirror is then raised until the
    # VSS strap between their rings finds a level clear of RC's heads.
    turned = db.Trans(db.Trans.R180, pair.spines["N2"].center().x + mirror.spines["N2"].center().x,
                      pair.boundary.top + BLOCK_GAP + mirror.boundary.top)
    lift = 0
    while vss_strap(driver.ring, mirror.moved(db.Trans(0, lift) * turned).ring, heads) is None:
        lift += TRACK
        if lift > driver.ring.height() + mirror.ring.height():
            raise design_point.DesignError("RC and the mirror load do not leave room for VSS beside M5")
    mirror = place(mirror, db.Trans(0, lift) * turned)

    # CC ABOVE THE BLOCKS
    cap = point.passives["CC"]
    cap_cell = layout.create_cell("cmim", "SG13_dev", {"w": _um(_snap(cap.w_um * 1000)),
                                                       "l": _um(_snap(cap.l_um * 1000))})
    plate = cap_cell.bbox_per_layer(layout.layer(*METAL5))
    top_plate = cap_cell.bbox_per_layer(layout.layer(*TOP_METAL1))
    # TRIM DAC, a third column right of the pair and the mirror
    trim = None
    if point.trim:
        trim = write_trim(layout, point)
        column_c = max(pair.boundary.right, mirror.boundary.right) + COLUMN_GAP
        trim = place(trim, db.Trans(column_c - trim.boundary.left, -trim.boundary.bottom))

    blocks_top = max(driver.boundary.top, mirror.boundary.top, extent.transformed(at).top)
    blocks_right = max(pair.boundary.right, mirror.boundary.right)
    if trim:
        blocks_top = max(blocks_top, trim.boundary.top)
        blocks_right = trim.boundary.right
    columns = _cap_columns(cap.units, (plate.width(), plate.height()), blocks_right, blocks_top)
    plates_bottom = blocks_top + CAP_GAP
    top_plates = []
    for index in range(cap.units):
        column, row = index % columns, index // columns
        trans = db.Trans(column * plate.width() - plate.left, plates_bottom + row * plate.height() - plate.bottom)
        cell.insert(db.CellInstArray(cap_cell.cell_index(), trans))
        top_plates.append(((column, row), top_plate.transformed(trans)))

    # The bottom plates abut into one Metal5 plate on OUT, and TopMetal1
    # bridges join the top plates on NZ.
    placed = dict(top_plates)
    for (column, row), box in top_plates:
        right, above = placed.get((column + 1, row)), placed.get((column, row + 1))
        third = box.height() // 3
        if right is not None:
            canvas.box(TOP_METAL1, box.right - TRACK, box.bottom + third, right.left + TRACK, box.top - third)
        if above is not None:
            third = box.width() // 3
            canvas.box(TOP_METAL1, box.left + third, box.top - TRACK, box.right - third, above.bottom + TRACK)

    # VDD
    # Both NWell rings sit on the core's bottom edge, joined by Metal1.
    bridge = db.Box(sources.ring.right - TAP_WIDTH + TAP_METAL_INSET, 0,
                    pair.ring.left + TAP_WIDTH - TAP_METAL_INSET, sources.ring.bottom + TAP_WIDTH - TAP_METAL_INSET)
    canvas.box(METAL1, bridge.left, bridge.bottom, bridge.right, bridge.top)
    canvas.box(METAL1, sources.ring.right - TAP_METAL_INSET, 0, pair.ring.left + TAP_METAL_INSET, WIDE)
    middle = (sources.ring.right + pair.ring.left) // 2
    canvas.pin(METAL1, "VDD", middle - WIDE // 2, 0, middle + WIDE // 2, TRACK)

    # VSS
    # Metal1 from the M5 ring to the mirror ring, then out to the left edge.
    strap = vss_strap(driver.ring, mirror.ring, heads)
    if strap is None:
        raise design_point.DesignError("RC and the mirror load do not leave room for VSS beside M5")
    canvas.box(METAL1, strap.left, strap.bottom, strap.right, strap.top)
    middle = driver.ring.center().y
    canvas.box(METAL1, 0, middle - WIDE // 2, driver.ring.left + TAP_WIDTH - TAP_METAL_INSET, middle + WIDE // 2)
    canvas.pin(METAL1, "VSS", 0, middle - WIDE // 2, TRACK, middle + WIDE // 2)

    # OUT
    # The OUT spines of M6 and M5 meet across the gap between them, and the
    # same gap takes OUT to the left edge. The M5 spine goes on up to the
    # bottom plates.
    out = driver.spines["OUT"]
    canvas.box(METAL3, out.left, sources.boundary.top, out.right, driver.boundary.bottom)
    canvas.box(METAL3, 0, sources.boundary.top, out.left, driver.boundary.bottom)
    canvas.pin(METAL3, "OUT", 0, sources.boundary.top, 2 * TRACK, driver.boundary.bottom)
    canvas.box(METAL3, out.left, out.top, out.right, plates_bottom + LANDING_CLEAR + PAD)
    pad = db.Box(out.left, plates_bottom + LANDING_CLEAR, out.right, plates_bottom + LANDING_CLEAR + PAD)
    canvas.stack(pad, METAL3, METAL5)

    # IBIAS, INP AND INN
    for net, drawn in (("IBIAS", sources), ("INP", pair), ("INN", pair)):
        spine = drawn.spines[net]
        canvas.pin(METAL3, net, spine.left, 0, spine.right, 2 * TRACK)

    # TAIL
    # Metal3 from the M7 spine over both rings onto the pair's TAIL track.
    tail = pair.sources[0]
    spine = sources.spines["TAIL"]
    canvas.box(METAL3, spine.left, min(spine.bottom, tail.bottom), spine.right, max(spine.top, tail.top))
    landing = db.Box(pair.boundary.left, tail.bottom, pair.ring.left + TAP_WIDTH, tail.top)
    canvas.box(METAL3, spine.left, tail.bottom, landing.right, tail.top)
    canvas.cuts(VIA2, landing)

    # N1 AND N2 BETWEEN THE PAIR AND THE MIRROR
    gap = (pair.boundary.top + mirror.boundary.bottom) // 2
    for net in ("N1", "N2"):
        low, high = pair.spines[net], mirror.spines[net]
        canvas.box(METAL3, low.left, low.top, low.right, gap + TRACK // 2)
        canvas.box(METAL3, high.left, gap - TRACK // 2, high.right, high.bottom)
        canvas.box(METAL3, min(low.left, high.left), gap - TRACK // 2, max(low.right, high.right), gap + TRACK // 2)

    # N2 TO M5 AND RC
    # Down the gap between the columns and along the gap under M5, where
    # the bottom head of RC meets it.
    channel = (sources.boundary.right + pair.boundary.left) // 2
    under = (sources.boundary.top + driver.boundary.bottom) // 2
    gate = driver.spines["N2"]
    canvas.box(METAL3, channel - TRACK // 2, gap - TRACK // 2, pair.spines["N2"].left, gap + TRACK // 2)
    canvas.box(METAL3, channel - TRACK // 2, min(gap, under) - TRACK // 2, channel + TRACK // 2, max(gap, under) + TRACK // 2)
    canvas.box(METAL3, gate.left, under - TRACK // 2, channel + TRACK // 2, under + TRACK // 2)
    canvas.box(METAL3, gate.left, under - TRACK // 2, gate.right, gate.bottom)
    canvas.stack(heads[0], METAL1, METAL3)
    canvas.box(METAL3, heads[0].left, under - TRACK // 2, heads[0].right, heads[0].top)

    # NZ
    # From the top head of RC up Metal4 to a Metal5 landing under the top
    # plates, and TopMetal1 from there into the nearest one.
    canvas.stack(heads[1], METAL1, METAL4)
    bottom_row = [box for (column, row), box in top_plates if row == 0]
    riser = heads[1].center().x
    nearest = min(bottom_row, key=lambda box: abs(min(max(riser, box.left + LANDING_TOP), box.right - LANDING_TOP) - riser))
    spot = min(max(riser, nearest.left + LANDING_TOP), nearest.right - LANDING_TOP)
    level = plates_bottom - LANDING_CLEAR - LANDING // 2
    canvas.box(METAL4, riser - TRACK // 2, heads[1].bottom, riser + TRACK // 2, level)
    canvas.box(METAL4, min(riser, spot) - TRACK // 2, level - TRACK // 2, max(riser, spot) + TRACK // 2, level + TRACK // 2)
    island = db.Box(spot - LANDING // 2, level - LANDING // 2, spot + LANDING // 2, level + LANDING // 2)
    canvas.stack(island, METAL4, METAL5)
    canvas.box(TOP_VIA1, spot - TOP_VIA1_SIZE // 2, level - TOP_VIA1_SIZE // 2, spot + TOP_VIA1_SIZE // 2,
               level + TOP_VIA1_SIZE // 2)
    canvas.box(TOP_METAL1, spot - LANDING_TOP // 2, level - LANDING_TOP // 2, spot + LANDING_TOP // 2,
               nearest.bottom + LANDING_TOP)

    if trim:
        _wire_trim(canvas, cell, trim, pair, mirror, sources)

    canvas.commit()
    return cell


def _wire_trim(canvas, cell, trim, pair, mirror, sources):
    """VDD, VSS, IBIAS, N1 and N2 to the trim DAC, and its TRIM0 to TRIM3 out to the right edge."""
    # VDD, Metal1 from the pair's ring to the unit sources' ring
    units = trim.rings["VDD"][0]
    canvas.box(METAL1, pair.ring.right - TAP_WIDTH + TAP_METAL_INSET, units.bottom + TAP_METAL_INSET,
               units.left + TAP_WIDTH - TAP_METAL_INSET, units.bottom + WIDE)

    # VSS, Metal1 up the right side of the mirror's ring and across to the inverters' ring
    inverters = trim.rings["VSS"][0]
    level = inverters.center().y
    side = mirror.ring.right - TAP_WIDTH + TAP_METAL_INSET
    canvas.box(METAL1, side, min(level - WIDE // 2, mirror.ring.bottom + TAP_METAL_INSET),
               mirror.ring.right - TAP_METAL_INSET, max(level + WIDE // 2, mirror.ring.top - TAP_METAL_INSET))
    canvas.box(METAL1, side, level - WIDE // 2, inverters.left + TAP_WIDTH - TAP_METAL_INSET, level + WIDE // 2)
    if level - WIDE // 2 < trim.rings["VDD"][1].top + RING_GAP:
        raise design_point.DesignError("the VSS strap to the trim DAC's inverters would cross its switch block")

    # IBIAS, Metal4 along the bottom edge from the M8 spine
    source, dac = sources.spines["IBIAS"], trim.spines["IBIAS"]
    y = source.bottom + TRACK
    for spine in (source, dac):
        canvas.via(VIA3, spine.center().x, y)
    canvas.box(METAL4, source.left, y - TRACK // 2, dac.right, y + TRACK // 2)

    # N1 AND N2, Metal4 over the gap between the pair and the mirror
    gap = (pair.boundary.top + mirror.boundary.bottom) // 2
    for net, y in (("N1", gap), ("N2", gap - TRACK - TRACK_PITCH)):
        low, dac = pair.spines[net], trim.spines[net]
        if not dac.bottom + TRACK <= y <= dac.top - TRACK:
            raise design_point.DesignError(f"the trim DAC's {net} spine does not reach the pair's {net} at "
                                           f"{y / 1000:g} um")
        for spine in (low, dac):
            canvas.via(VIA3, spine.center().x, y)
        canvas.box(METAL4, low.left, y - TRACK // 2, dac.right, y + TRACK // 2)

    # TRIM0 TO TRIM3 AT THE EDGE
    edge = max(cell.bbox().right, trim.boundary.right)
    for net, line in trim.codes.items():
        canvas.box(METAL4, line.left, line.bottom, edge, line.top)
        canvas.pin(METAL4, net, edge - 2 * TRACK, line.bottom, edge, line.top)


def _new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write(folder):
    """Draw the central cells and the whole core of the design point as GDS."""
    folder = Path(folder)
    point = design_point.load(folder / "design.toml")
    kit.pcell_library()
    written = []
    for block in PLANS:
        layout = _new_layout()
        write_cell(layout, block, point.mos(block.sides[0][1].device))
        path = folder / f"{block.name}.gds"
        layout.write(str(path))
        written.append(path)
    if point.trim:
        layout = _new_layout()
        write_trim(layout, point)
        path = folder / "miller_trim.gds"
        layout.write(str(path))
        written.append(path)
    layout = _new_layout()
    write_core(layout, point)
    path = folder / "miller.gds"
    layout.write(str(path))
    written.append(path)
    return written
