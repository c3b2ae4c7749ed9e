import math
from dataclasses import dataclass

import klayout.db as db

from . import design as design_point
from . import kit

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
NWELL = (31, 0)
THICK_OX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)
PIN_LAYER = {METAL1: METAL1_PIN, METAL2: METAL2_PIN, METAL3: METAL3_PIN, METAL4: METAL4_PIN}
STACK = ((METAL1, VIA1), (METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4), (METAL5, None))

# RULES AND PITCHES, nm
RULES = kit.drc_rules()
CONT_SIZE = RULES["Cnt_a"]
CONT_SPACE = RULES["Cnt_b"]
CONT_IN_ACTIV = RULES["Cnt_c"]
VIA_SIZE = RULES["V1_a"]
VIA_SPACE = RULES["V1_b"]
VIA_ARRAY_SPACE = RULES["V1_b1"]
VIA_END = RULES["V1_c1"]       # metal end beyond a via or contact
STUB = 260                     # own, Metal1 stub on a finger strip
TRACK = 500                    # own, Metal2 track and Metal3 spine width
TRACK_SPACE = 400              # own
TRACK_PITCH = TRACK + TRACK_SPACE
SPINE_PITCH = TRACK + 500      # own
UNIT_GAP = 600                 # own, Activ to Activ between units in a row
TAP_WIDTH = RULES["NBL_a"]
TAP_METAL_INSET = 80           # as the tap PCells draw their Metal1
TAP_CLEAR = 1000               # own, unit Activ to a tap column, past NBL.f and pSD
RING_GAP = 1000                # own, wiring to the inner edge of the ring
SPINE_GAP = 1200               # own, dummy Activ to the first spine centre
WELL_OVER_TAP = RULES["NW_e1"]  # the ring is inside ThickGateOx
THICK_OX_OVER_TAP = 300        # own
PSD_TO_TAP = 500               # own
LATCH_UP = min(RULES["LU_a"], RULES["LU_b"])  # any Activ to a tap
WIDE = 3000                    # own, OUT, VDD and VSS

# GATE HEAD, below the Activ of an unflipped unit
HEAD_POLY = (-600, -280)
HEAD_POLY_END = 100            # poly beyond the outer contacts
HEAD_CONT = (-520, -360)
HEAD_METAL = (-540, -340)
GATE_TRACK_TOP = HEAD_METAL[0] - TRACK_SPACE

# SOURCE AND DRAIN CHANNEL, above the Activ
CHANNEL_START = 600            # Activ to the first track
DUMMY_BAR = (250, 510)         # Metal1 bar that ties a dummy's strips

@dataclass(frozen=True)
class Side:
    device: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Block:
    name: str
    pcell: str
    tap: str
    tie: str                   # ring, dummies and bulk
    well: bool
    sides: tuple               # (letter, Side), the letters of the row pattern
    left: tuple                # spine nets left of the array, innermost first
    right: tuple
    exits: tuple               # (net, "top", "bottom" or "through") for spines that reach the boundary
    pins: bool = True
    wide: tuple = ()

    def side(self, letter):
        return dict(self.sides)[letter]

    def nets(self, terminal):
        return list(dict.fromkeys(getattr(side, terminal) for _, side in self.sides))

    @property
    def source(self):
        """The source net on the source track: the tie where any side has it, else the first side's."""
        sources = self.nets("source")
        return self.tie if self.tie in sources else sources[0]

    def channel_nets(self):
        """Nets on the drain tracks: every drain, and the sources that are not on the source track."""
        return list(dict.fromkeys(self.nets("drain") + [net for net in self.nets("source") if net != self.source]))




def _um(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


def _snap(nm, grid=10):
    return int(round(nm / grid)) * grid


def rows(units):
    """Two rows of A and B units, the second being the first with the sides exchanged.

    An odd count leaves the first row with one A more than B, so the two
    sides then share a centroid in x only.
    """
    first = "".join("A" if index % 4 in (0, 3) else "B" for index in range(units))
    second = first.translate(str.maketrans("AB", "BA"))
    return [first, second]


def spread(counts, row_count):
    """Rows of unit letters with every device in pairs of places mirrored through the array centre.

    Two devices of odd count share one such pair, the pair nearest the
    centre, so each of them misses the centre by one place over its count.
    Places left over become inner dummies (D) in the pairs farthest out.
    """
    total = sum(counts.values())
    columns = -(-total // row_count)
    spare = row_count * columns - total

    def partner(place):
        return row_count - 1 - place[0], columns - 1 - place[1]

    def distance(pair):
        row, column = pair[0]
        return ((row - (row_count - 1) / 2) ** 2 + (column - (columns - 1) / 2) ** 2, pair)

    pairs = sorted({tuple(sorted((place, partner(place))))
                    for place in ((row, column) for row in range(row_count) for column in range(columns))},
                   key=distance)
    grid = [[None] * columns for _ in range(row_count)]
    counts = dict(counts, D=spare) if spare else dict(counts)

    def give(pair, first, second):
        grid[pair[0][0]][pair[0][1]] = first
        grid[pair[1][0]][pair[1][1]] = second

    # ODD COUNTS, real devices nearest the centre and dummies farthest out
    odd = sorted((letter for letter, count in counts.items() if count % 2),
                 key=lambda letter: (letter == "D", counts[letter]))
    for first, second in zip(odd[0::2], odd[1::2]):
        give(pairs.pop(-1 if "D" in (first, second) else 0), first, second)
    halves = {letter: count // 2 for letter, count in counts.items()}
    for _ in range(halves.pop("D", 0)):
        give(pairs.pop(-1), "D", "D")

    # EVEN PAIRS, interleaved outwards in proportion to each count
    goal = sum(halves.values())
    given = {letter: 0 for letter in halves}
    for index, pair in enumerate(pairs):
        letter = max(halves, key=lambda key: (halves[key] * (index + 1) / goal - given[key], halves[key]))
        given[letter] += 1
        give(pair, letter, letter)
    return ["".join(row) for row in grid]


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.regions = {}

    def box(self, layer, x1, y1, x2, y2, trans=None):
        shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if trans is not None:
            shape = shape.transformed(trans)
        self.regions.setdefault(layer, db.Region()).insert(shape)

    def via(self, layer, x, y, trans=None):
        half = VIA_SIZE // 2
        self.box(layer, x - half, y - half, x + half, y + half, trans)

    def cuts(self, layer, box, size=VIA_SIZE, space=VIA_SPACE, enclosure=VIA_END):
        """An array of cuts centred in box with the given metal enclosure."""
        inner = box.enlarged(-enclosure)
        pitch = size + space
        across = max(1, (inner.width() + space) // pitch)
        up = max(1, (inner.height() + space) // pitch)
        if across > 3 and up > 3:
            # V1.b1 to V4.b1 space out arrays of more than three rows and columns
            space = VIA_ARRAY_SPACE
            pitch = size + space
            across = max(1, (inner.width() + space) // pitch)
            up = max(1, (inner.height() + space) // pitch)
        x0 = _snap(box.center().x - (across * pitch - space) / 2, 5)
        y0 = _snap(box.center().y - (up * pitch - space) / 2, 5)
        for column in range(across):
            for row in range(up):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def stack(self, box, lowest, highest):
        """Metal pads on box from one level to another with vias between them."""
        levels = [metal for metal, _ in STACK]
        for index in range(levels.index(lowest), levels.index(highest) + 1):
            metal, cut = STACK[index]
            self.box(metal, box.left, box.bottom, box.right, box.top)
            if metal != highest:
                self.cuts(cut, box)

    def pin(self, layer, name, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        pin_layer = self.layout.layer(*PIN_LAYER[layer])
        self.cell.shapes(pin_layer).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        text = db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2))
        text.size = 200
        self.cell.shapes(pin_layer).insert(text)

    def commit(self):
        for layer, region in self.regions.items():
            self.cell.shapes(self.layout.layer(*layer)).insert(region.merged())


@dataclass
class Unit:
    cell: object
    width: int                 # Activ
    height: int
    fingers: list              # GatPoly boxes, left to right
    strips: list               # Metal1 boxes, left to right, sources at even places


def _unit(layout, block, mos):
    params = {"w": _um(_snap(mos.unit_w_um * 1000)), "l": _um(_snap(mos.l_um * 1000)), "ng": str(mos.ng)}
    cell = layout.create_cell(block.pcell, "SG13_dev", params)
    activ = cell.bbox_per_layer(layout.layer(*ACTIV))
    if activ.left != 0 or activ.bottom != 0:
        raise design_point.DesignError(f"{block.pcell} {params} is not drawn from the origin")
    fingers = sorted((shape.box for shape in cell.each_shape(layout.layer(*GATPOLY))), key=lambda box: box.left)
    strips = sorted((shape.box for shape in cell.each_shape(layout.layer(*METAL1))), key=lambda box: box.left)
    if len(fingers) != mos.ng or len(strips) != mos.ng + 1:
        raise design_point.DesignError(
            f"{block.pcell} {params} drew {len(fingers)} gates and {len(strips)} strips, not {mos.ng} and {mos.ng + 1}")
    return Unit(cell, activ.width(), activ.height(), fingers, strips)


def _gate_head(canvas, unit, x, trans):
    left = x + unit.fingers[0].left
    right = x + unit.fingers[-1].right
    canvas.box(GATPOLY, left, HEAD_POLY[0], right, HEAD_POLY[1], trans)
    for finger in unit.fingers:
        canvas.box(GATPOLY, x + finger.left, HEAD_POLY[1], x + finger.right, finger.bottom, trans)
    start, end = _head_contacts(unit, x)
    pitch = CONT_SIZE + CONT_SPACE
    for contact in range(start, end, pitch):
        canvas.box(CONT, contact, HEAD_CONT[0], contact + CONT_SIZE, HEAD_CONT[1], trans)
    canvas.box(METAL1, start - VIA_END, HEAD_METAL[0], end - CONT_SPACE + VIA_END, HEAD_METAL[1], trans)


def _head_contacts(unit, x):
    """First contact and the end of the contact row of a gate head."""
    left = x + unit.fingers[0].left
    right = x + unit.fingers[-1].right
    pitch = CONT_SIZE + CONT_SPACE
    count = max(1, (right - left - 2 * HEAD_POLY_END + CONT_SPACE) // pitch)
    start = (left + right - count * pitch + CONT_SPACE) // 2
    return start, start + count * pitch


def _stub(canvas, x, y1, y2, trans):
    canvas.box(METAL1, x - STUB // 2, y1, x + STUB // 2, y2, trans)


def _tie_dummy(canvas, unit, x, tie_x, trans):
    strips = [x + strip.center().x for strip in unit.strips]
    for strip_x in strips:
        _stub(canvas, strip_x, unit.height - STUB, unit.height + DUMMY_BAR[1], trans)
    bar = [min(strips) - STUB // 2, max(strips) + STUB // 2, tie_x]
    canvas.box(METAL1, min(bar), unit.height + DUMMY_BAR[0], max(bar), unit.height + DUMMY_BAR[1], trans)
    head = [x + unit.fingers[0].left, x + unit.fingers[-1].right, tie_x]
    canvas.box(METAL1, min(head), HEAD_METAL[0], max(head), HEAD_METAL[1], trans)


def _tie_inner_dummy(canvas, unit, x, source_y, trans):
    """A dummy inside a row: every strip on the source track, which is the tie, and the gate on the first strip."""
    for strip in unit.strips:
        strip_x = x + strip.center().x
        _stub(canvas, strip_x, unit.height - STUB, source_y + VIA_SIZE // 2 + VIA_END, trans)
        canvas.via(VIA1, strip_x, source_y, trans)
    first = unit.strips[0]
    start, _ = _head_contacts(unit, x)
    canvas.box(METAL1, x + first.left, HEAD_METAL[0], x + first.right, first.bottom + STUB, trans)
    canvas.box(METAL1, x + first.left, HEAD_METAL[0], start, HEAD_METAL[1], trans)


# FLOOR OF AN ARRAY

@dataclass
class Floor:
    xs: list                   # Activ left edge of every column
    places: list               # per column, the index into a row's letters, or None for an end dummy
    ties: list                 # per column, the tap that an end dummy is tied to
    columns: list              # left edges of the tap columns
    bases: list                # first row's Activ bottom of every pair of rows
    segments: list             # (bottom, top) of the side strips
    pair_height: int           # first row's Activ bottom to second row's Activ top
    near_drain: int
    source_y: int
    near_gate: int
    left: int                  # inner edges of the ring
    right: int
    array_right: int
    reach: int                 # farthest Activ from its nearest tap

    @property
    def bottom(self):
        return self.segments[0][0]

    @property
    def top(self):
        return self.segments[-1][1]

    @property
    def tap_rows(self):
        return len(self.segments) > 1

    def horizontal(self):
        """Tap strips across the array, ring included."""
        full = (self.left - TAP_WIDTH, self.right + TAP_WIDTH)
        strips = [db.Box(full[0], self.bottom - TAP_WIDTH, full[1], self.bottom)]
        strips += [db.Box(full[0], below[1], full[1], above[0]) for below, above in zip(self.segments, self.segments[1:])]
        strips.append(db.Box(full[0], self.top, full[1], self.top + TAP_WIDTH))
        return strips

    def vertical(self):
        """Tap strips up the array between the horizontal ones, ring sides included."""
        strips = []
        for bottom, top in self.segments:
            strips += [db.Box(self.left - TAP_WIDTH, bottom, self.left, top), db.Box(self.right, bottom, self.right + TAP_WIDTH, top)]
            strips += [db.Box(column, bottom, column + TAP_WIDTH, top) for column in self.columns]
        return strips


def _spine_offsets(nets, wide):
    """Distance of each spine centre from the array edge, and the outer edge of the last one."""
    offsets = {}
    edge = SPINE_GAP - TRACK // 2
    for net in nets:
        width = WIDE if net in wide else TRACK
        offsets[net] = (edge + width // 2, width)
        edge += width + SPINE_PITCH - TRACK
    return offsets, edge - (SPINE_PITCH - TRACK)


def _splits(length, pieces):
    """Places between units for tap columns, mirrored about the middle of the row."""
    cuts = set()
    for index in range(1, pieces):
        if 2 * index <= pieces:
            cuts.add(index * length // pieces)
        else:
            cuts.add(length - (pieces - index) * length // pieces)
    return sorted(cut for cut in cuts if 0 < cut < length)


def _farthest(low, high, strips):
    """Largest distance from a point of [low, high] to the nearest of the strips."""
    strips = sorted(strips)
    points = {low, high}
    for (_, first), (second, _) in zip(strips, strips[1:]):
        middle = (first + second) / 2
        if low < middle < high:
            points.add(middle)
    return max(min(max(start - point, point - end, 0) for start, end in strips) for point in points)


def _channels(block, unit):
    """First drain track, source track, pair height, first gate track and the depth of the gate channel."""
    near_drain = unit.height + CHANNEL_START + TRACK // 2
    source_y = near_drain + len(block.channel_nets()) * TRACK_PITCH
    near_gate = GATE_TRACK_TOP - TRACK // 2
    far_gate = near_gate - (len(block.nets("gate")) - 1) * TRACK_PITCH
    return near_drain, source_y, 2 * source_y, near_gate, TRACK // 2 - far_gate


def _floor(block, unit, pattern, tap_rows, pieces):
    near_drain, source_y, pair_height, near_gate, outer = _channels(block, unit)

    # SPINES AND RING SIDES
    _, left_extent = _spine_offsets(block.left, block.wide)
    _, right_extent = _spine_offsets(block.right, block.wide)
    margin = max(left_extent, right_extent) + RING_GAP

    # COLUMNS
    length = len(pattern[0])
    cuts = _splits(length, pieces)
    xs, places, columns, pieces_of = [], [], [], []
    cursor = 0
    for piece, (start, end) in enumerate(zip([0] + cuts, cuts + [length])):
        if piece:
            columns.append(cursor - UNIT_GAP + TAP_CLEAR)
            cursor = columns[-1] + TAP_WIDTH + TAP_CLEAR
        for place in [None] + list(range(start, end)) + [None]:
            xs.append(cursor)
            places.append(place)
            pieces_of.append(piece)
            cursor += unit.width + UNIT_GAP
    array_right = xs[-1] + unit.width
    left, right = -margin, array_right + margin
    taps = [left - TAP_WIDTH // 2] + [column + TAP_WIDTH // 2 for column in columns] + [right + TAP_WIDTH // 2]
    ties = []
    for column, piece in enumerate(pieces_of):
        first = column == 0 or pieces_of[column - 1] != piece
        ties.append(taps[piece] if first else taps[piece + 1])

    # PAIRS OF ROWS
    pairs = len(pattern) // 2
    if tap_rows:
        low, high = _fit_ring(-outer - RING_GAP, pair_height + outer + RING_GAP)
        step = high - low + TAP_WIDTH
        bases = [pair * step for pair in range(pairs)]
        segments = [(base + low, base + high) for base in bases]
    else:
        step = pair_height + 2 * outer + TRACK_SPACE
        bases = [pair * step for pair in range(pairs)]
        segments = [_fit_ring(-outer - RING_GAP, bases[-1] + pair_height + outer + RING_GAP)]

    floor = Floor(xs, places, ties, columns, bases, segments, pair_height, near_drain, source_y, near_gate,
                  left, right, array_right, 0)

    # LATCH-UP REACH
    across = [(box.left, box.right) for box in floor.vertical()]
    up = [(box.bottom, box.top) for box in floor.horizontal()]
    reach = 0
    for base in bases:
        for low, high in ((base, base + unit.height), (base + pair_height - unit.height, base + pair_height)):
            vertical = _farthest(low, high, up)
            for x in xs:
                reach = max(reach, min(vertical, _farthest(x, x + unit.width, across)))
    floor.reach = reach
    return floor


def _fit_ring(bottom, top):
    """Grow a side strip so that it gets whole contact rows with room at the ends.

    The side strips abut the strips across the array, and a contact array
    that fills a side strip tightly would sit under 0.18 um from the
    contacts of the strip it abuts (Cnt.b).
    """
    pitch = CONT_SIZE + CONT_SPACE
    length = top - bottom
    while (length - 2 * CONT_IN_ACTIV + CONT_SPACE) % pitch < 120:
        length += 10
    extra = length - (top - bottom)
    return bottom - (extra // 20) * 10, top + extra - (extra // 20) * 10


def _plan(block, unit, pattern):
    """The floor of an array with the tap rows and tap columns that latch-up needs."""
    floor = _floor(block, unit, pattern, False, 1)
    if floor.reach > LATCH_UP and len(pattern) > 2:
        floor = _floor(block, unit, pattern, True, 1)
    pieces = 1
    while floor.reach > LATCH_UP:
        pieces += 1
        if pieces > len(pattern[0]):
            device = block.sides[0][1].device
            raise design_point.DesignError(
                f"device {device}: a unit of {unit.width / 1000:g} um by {unit.height / 1000:g} um puts Activ of "
                f"{block.name} {floor.reach / 1000:g} um from the nearest tap even with a tap column beside every "
                f"unit, over the {LATCH_UP / 1000:g} um of LU.a and LU.b; use fewer or narrower fingers per unit")
        floor = _floor(block, unit, pattern, floor.tap_rows, pieces)
    return floor


def _row_count(block, unit, total):
    """Even number of rows that brings the array nearest to a square, with fewer inner dummies between near ties."""
    _, _, pair_height, _, outer = _channels(block, unit)

    def shape(row_count):
        columns = -(-total // row_count)
        width = (columns + 2) * (unit.width + UNIT_GAP)
        height = row_count // 2 * (pair_height + 2 * outer + TRACK_SPACE)
        return round(abs(math.log(width / height)), 1), row_count * columns - total

    return min(range(2, total + 2, 2), key=shape)


# DRAWING OF AN ARRAY

@dataclass
class Drawn:
    cell: object
    boundary: db.Box
    ring: db.Box               # outer edge of the guard ring
    spines: dict               # net to its Metal3 box
    sources: list              # Metal2 source tracks

    def moved(self, trans):
        return Drawn(self.cell, self.boundary.transformed(trans), self.ring.transformed(trans),
                     {net: box.transformed(trans) for net, box in self.spines.items()},
                     [box.transformed(trans) for box in self.sources])


def write_cell(layout, block, mos, pattern=None):
    unit = _unit(layout, block, mos)
    if pattern is None:
        pattern = rows(mos.units)
    floor = _plan(block, unit, pattern)
    cell = layout.create_cell(block.name)
    canvas = Canvas(layout, cell)
    height = unit.height
    drains, gates = block.channel_nets(), block.nets("gate")
    exits = dict(block.exits)

    # The second row of a pair is mirrored in y, so its gates face the outer
    # channel and both rows reach the middle channel with sources and drains.
    transforms = []
    for base in floor.bases:
        transforms += [db.Trans(0, base), db.Trans(db.Trans.M0, 0, base + floor.pair_height)]

    # SPINES
    spines = {}
    for nets, edge, direction in ((block.left, 0, -1), (block.right, floor.array_right, 1)):
        offsets, _ = _spine_offsets(nets, block.wide)
        for net, (offset, width) in offsets.items():
            spines[net] = (edge + direction * offset, width)

    # RING BOX
    ring_outer = db.Box(floor.left - TAP_WIDTH, floor.bottom - TAP_WIDTH, floor.right + TAP_WIDTH,
                        floor.top + TAP_WIDTH)
    boundary = ring_outer.enlarged(WELL_OVER_TAP if block.well else THICK_OX_OVER_TAP)

    # DEVICES
    # Each row turns the order of the tracks by one, so every side sees the
    # same mix of short and long stubs over the rows.
    tracks = []
    for row, letters in enumerate(pattern):
        trans = transforms[row]
        drain_y = {net: floor.near_drain + index * TRACK_PITCH for index, net in enumerate(_turned(drains, row))}
        gate_y = {net: floor.near_gate - index * TRACK_PITCH for index, net in enumerate(_turned(gates, row))}
        used = set()
        for x, place, tie_x in zip(floor.xs, floor.places, floor.ties):
            cell.insert(db.CellInstArray(unit.cell.cell_index(), trans * db.Trans(x, 0)))
            _gate_head(canvas, unit, x, trans)
            if place is None:
                _tie_dummy(canvas, unit, x, tie_x, trans)
                continue
            if letters[place] == "D":
                _tie_inner_dummy(canvas, unit, x, floor.source_y, trans)
                continue
            side = block.side(letters[place])
            used.update({("drain", side.drain), ("gate", side.gate)})
            if side.source != block.source:
                used.add(("drain", side.source))
            centre = x + unit.width // 2
            _stub(canvas, centre, HEAD_METAL[1], gate_y[side.gate] - VIA_SIZE // 2 - VIA_END, trans)
            canvas.via(VIA1, centre, gate_y[side.gate], trans)
            for index, strip in enumerate(unit.strips):
                strip_x = x + strip.center().x
                if index % 2:
                    track_y = drain_y[side.drain]
                else:
                    track_y = floor.source_y if side.source == block.source else drain_y[side.source]
                _stub(canvas, strip_x, height - STUB, track_y + VIA_SIZE // 2 + VIA_END, trans)
                canvas.via(VIA1, strip_x, track_y, trans)
        for terminal, places in (("drain", drain_y), ("gate", gate_y)):
            tracks += [(net, trans.trans(db.Point(0, y)).y) for net, y in places.items() if (terminal, net) in used]

    # TRACKS
    for net, y in tracks:
        x, width = spines[net]
        canvas.box(METAL2, min(x - width // 2, 0), y - TRACK // 2, max(x + width // 2, floor.array_right), y + TRACK // 2)
        canvas.cuts(VIA2, db.Box(x - width // 2, y - TRACK // 2, x + width // 2, y + TRACK // 2))

    sources = []
    source = block.source
    tie_xs = sorted(set(floor.ties))
    for base in floor.bases:
        y = base + floor.source_y
        if source == block.tie:
            sources.append(db.Box(tie_xs[0] - TRACK // 2, y - TRACK // 2, tie_xs[-1] + TRACK // 2, y + TRACK // 2))
            for x in tie_xs:
                canvas.via(VIA1, x, y)
        else:
            sources.append(db.Box(boundary.left, y - TRACK // 2, boundary.right, y + TRACK // 2))
            if block.pins:
                canvas.pin(METAL2, source, boundary.left, y - TRACK // 2, boundary.left + 2 * TRACK, y + TRACK // 2)
        canvas.box(METAL2, sources[-1].left, sources[-1].bottom, sources[-1].right, sources[-1].top)

    # PORTS ON THE SPINES
    spine_boxes = {}
    for net, (x, width) in spines.items():
        ys = [y for track_net, y in tracks if track_net == net]
        low, high = min(ys) - TRACK // 2, max(ys) + TRACK // 2
        way = exits.get(net)
        if way in ("bottom", "through"):
            low = boundary.bottom
        if way in ("top", "through"):
            high = boundary.top
        canvas.box(METAL3, x - width // 2, low, x + width // 2, high)
        spine_boxes[net] = db.Box(x - width // 2, low, x + width // 2, high)
        if block.pins and way == "top":
            canvas.pin(METAL3, net, x - width // 2, boundary.top - 2 * TRACK, x + width // 2, boundary.top)
        elif block.pins and way == "bottom":
            canvas.pin(METAL3, net, x - width // 2, boundary.bottom, x + width // 2, boundary.bottom + 2 * TRACK)

    # GUARD RING
    _ring(layout, cell, canvas, block, floor)
    if block.pins:
        corner = ring_outer.enlarged(-TAP_METAL_INSET)
        canvas.pin(METAL1, block.tie, corner.left, corner.bottom,
                   corner.left + TAP_WIDTH - 2 * TAP_METAL_INSET, corner.bottom + TAP_WIDTH - 2 * TAP_METAL_INSET)

    # WELL, IMPLANT AND OXIDE
    # The PCells' own pSD boxes stop 0.24 um apart between units (pSD.b), so
    # one pSD is drawn over the whole array, clear of the taps inside it.
    if block.well:
        canvas.box(NWELL, boundary.left, boundary.bottom, boundary.right, boundary.top)
        implant = db.Region(db.Box(floor.left, floor.bottom, floor.right, floor.top).enlarged(-PSD_TO_TAP))
        for strip in floor.horizontal()[1:-1] + floor.vertical():
            implant -= db.Region(strip.enlarged(PSD_TO_TAP))
        canvas.regions.setdefault(PSD, db.Region()).insert(implant)
    canvas.box(THICK_OX, boundary.left, boundary.bottom, boundary.right, boundary.top)
    canvas.commit()
    return Drawn(cell, boundary, ring_outer, spine_boxes, sources)


def _turned(nets, row):
    shift = row % len(nets)
    return nets[shift:] + nets[:shift]


def _ring(layout, cell, canvas, block, floor):
    strips = floor.horizontal()
    strips = strips[:1] + strips[-1:] + strips[1:-1] + floor.vertical()
    taps = db.Region()
    for strip in strips:
        tap_cell = layout.create_cell(block.tap, "SG13_dev", {"w": _um(strip.width()), "l": _um(strip.height())})
        cell.insert(db.CellInstArray(tap_cell.cell_index(), db.Trans(strip.left, strip.bottom)))
        taps.insert(strip)

    # closed Metal1 over the strips
    canvas.regions.setdefault(METAL1, db.Region()).insert(taps.merged().sized(-TAP_METAL_INSET))
