"""Passives of the core: the R1 string, the R2, R_NL and R_ref array, and the MIM bank."""

import argparse
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

# rhigh sizes on the 5 nm grid. The schematic's segment (15.803 x 18.731 um) and base trim
# (56.478 um) are off it, and these stay well inside the comparison's 1 %.
UNIT_W, UNIT_L = 4.0, 74.0
SEGMENT_W, SEGMENT_L = 15.805, 18.73
R1_TRIM_L = 56.48
R2_TRIM_L = 18.795
DUMMY_L = 2.0

# the kit's rhigh draws its Metal1 contact bar this far from each end of the body
HEAD_M1 = (0.15, 0.41)
BAR_INSET = 0.02

STACK_GAP = 1.6    # body to body along a column, for 0.31 um between the implants
DUMMY_GAP = 2.0    # array body to the dummy rows
RING_WIDTH = 1.0
PIN = 2.0
VSS_PIN = 4.0
TRACK = 0.5

# south edge, ring and long wire, from an array's lowest body
PIN_Y = -11.0
RING_Y = -7.0
LONG_WIRE_Y = -3.0


def um(value):
    return int(round(value * 1000))


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, low, high):
    """Vias from metal index low to high (1 = Metal1) at one place, with a pad on each metal."""
    for level in range(low, high + 1):
        square(cell, METALS[level - 1], x, y, 0.5)
    for level in range(low, high):
        square(cell, VIAS[level - 1], x, y, 0.19)


def kit_library():
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        sys.path += [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        library = db.Library.library_by_name("SG13_dev")
    return library


def device(layout, name, **sizes):
    kit_library()
    params = {key: f"{value:g}u" for key, value in sizes.items()}
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit's {name} PCell was not found")
    return cell


class Sheet:
    """One part drawn flat into a cell at an offset, with the pins that it leaves."""

    def __init__(self, cell, dx, dy):
        self.cell, self.dx, self.dy = cell, dx, dy
        self.pins = []
        self.cache = {}

    def rect(self, layer, x1, y1, x2, y2):
        rect(self.cell, layer, x1 + self.dx, y1 + self.dy, x2 + self.dx, y2 + self.dy)

    def via(self, x, y, low, high):
        via_stack(self.cell, x + self.dx, y + self.dy, low, high)

    def resistor(self, x, y, width, length):
        """rhigh with its body's lower left corner at x, y; returns the centre lines of its bars."""
        key = ("rhigh", width, length)
        if key not in self.cache:
            self.cache[key] = device(self.cell.layout(), "rhigh", w=width, l=length)
        self.cell.insert(db.CellInstArray(self.cache[key].cell_index(),
                                          db.Trans(um(x + self.dx), um(y + self.dy))))
        return y - sum(HEAD_M1) / 2, y + length + sum(HEAD_M1) / 2

    def capacitor(self, x, y, side):
        key = ("cmim", side)
        if key not in self.cache:
            self.cache[key] = device(self.cell.layout(), "cmim", w=side, l=side)
        self.cell.insert(db.CellInstArray(self.cache[key].cell_index(),
                                          db.Trans(um(x + self.dx), um(y + self.dy))))

    def dummy(self, x, y, width, length):
        """A resistor with both ends on one Metal1 sheet, which the comparison drops."""
        self.resistor(x, y, width, length)
        self.rect(METAL1, x + BAR_INSET, y - HEAD_M1[1], x + width - BAR_INSET, y + length + HEAD_M1[1])

    def track(self, x, y1, y2, layer=METAL2, width=TRACK):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def wire(self, y, x1, x2, layer=METAL3, width=TRACK):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def pin(self, net, x, y_edge, width=PIN, north=False):
        """A Metal3 pin touching the edge at y_edge, reached from a Metal2 track at x."""
        y1, y2 = (y_edge - PIN, y_edge) if north else (y_edge, y_edge + PIN)
        self.rect(METAL3, x - width / 2, y1, x + width / 2, y2)
        self.pins.append((net, db.DBox(x - width / 2 + self.dx, y1 + self.dy, x + width / 2 + self.dx, y2 + self.dy)))

    def ring(self, x1, y1, x2, y2):
        """Substrate tie around a part, its centre line on the given box."""
        half = RING_WIDTH / 2
        for box in ((x1 - half, y1 - half, x2 + half, y1 + half), (x1 - half, y2 - half, x2 + half, y2 + half),
                    (x1 - half, y1 - half, x1 + half, y2 + half), (x2 - half, y1 - half, x2 + half, y2 + half)):
            self.rect(ACTIV, *box)
            self.rect(METAL1, *box)
            self.rect(PSD, box[0] - 0.2, box[1] - 0.2, box[2] + 0.2, box[3] + 0.2)
        for xa, ya, xb, yb in ((x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1 + 1, x1, y2 - 1), (x2, y1 + 1, x2, y2 - 1)):
            count = int(round(max(xb - xa, yb - ya) / 0.5))
            for k in range(count + 1):
                x, y = (xa + 0.5 * k, ya) if yb == ya else (xa, ya + 0.5 * k)
                square(self.cell, CONT, x + self.dx, y + self.dy, 0.16)


# R1 string

# Columns repeat every 24 um, so the taps keep the 6 um pitch of the selector switches. A unit
# sits 2.095 um left of a column and 2.1 um right of it, to stay on the 5 nm grid.
R1_GAP = 2.1
R1_GAP_BEFORE_COLUMN = 2.095
TAP_PITCH = 6.0
TAP_OFFSET = -1.05
R1_COLUMNS = 8
R1_HEIGHT = 4 * SEGMENT_L + 3 * STACK_GAP


def _columns_before(slots):
    """For each slot, how many columns start at or before it."""
    seen, counts = 0, []
    for kind, _, _ in slots:
        seen += kind == "column"
        counts.append(seen)
    return counts


def draw_r1(sheet):
    """Eight columns of four segments, with the base units between them; taps on the south edge."""
    unit_y = (R1_HEIGHT - UNIT_L) / 2
    slots, x = [], 0.0
    for kind in ["end"] + sum((["unit", "column"] for _ in range(R1_COLUMNS)), []) + ["unit", "trim", "end"]:
        width = SEGMENT_W if kind == "column" else UNIT_W
        slots.append((kind, x, width))
        x += width + R1_GAP
    slots = [(kind, x - n_before * (R1_GAP - R1_GAP_BEFORE_COLUMN), w)
             for (kind, x, w), n_before in zip(slots, _columns_before(slots))]
    width = slots[-1][1] + slots[-1][2]

    # dummy rows below and above, ends at full height
    for kind, x, w in slots:
        sheet.dummy(x, -DUMMY_GAP - DUMMY_L, w, DUMMY_L)
        sheet.dummy(x, R1_HEIGHT + DUMMY_GAP, w, DUMMY_L)
        sheet.rect(METAL1, x + BAR_INSET, RING_Y, x + w - BAR_INSET, -DUMMY_GAP - DUMMY_L)
        sheet.rect(METAL1, x + BAR_INSET, R1_HEIGHT + DUMMY_GAP + DUMMY_L, x + w - BAR_INSET, R1_HEIGHT + 8)
        if kind == "end":
            sheet.dummy(x, 0, w, R1_HEIGHT)
            sheet.rect(METAL1, x + BAR_INSET, -DUMMY_GAP, x + w - BAR_INSET, 0)
            sheet.rect(METAL1, x + BAR_INSET, R1_HEIGHT, x + w - BAR_INSET, R1_HEIGHT + DUMMY_GAP)

    columns = [x for kind, x, _ in slots if kind == "column"]
    units = [x for kind, x, _ in slots if kind == "unit"]
    trim = next(x for kind, x, _ in slots if kind == "trim")
    taps = {}

    # segments, t0 (b) at the bottom of column 0
    for j, x in enumerate(columns):
        tracks = [x + TAP_OFFSET + k * TAP_PITCH for k in range(4)]
        left, right = tracks[0], tracks[3]
        count = 4 if j < R1_COLUMNS - 1 else 3
        bars = [sheet.resistor(x, k * (SEGMENT_L + STACK_GAP), SEGMENT_W, SEGMENT_L) for k in range(count)]
        if count == 3:
            sheet.dummy(x, 3 * (SEGMENT_L + STACK_GAP), SEGMENT_W, SEGMENT_L)
            sheet.rect(METAL1, x + BAR_INSET, R1_HEIGHT, x + SEGMENT_W - BAR_INSET, R1_HEIGHT + DUMMY_GAP)

        # bottom bar to the column's tap on its left
        bottom = bars[0][0]
        sheet.rect(METAL1, left - 0.25, bottom - 0.13, x + 1, bottom + 0.13)
        sheet.via(left, bottom, 1, 2)
        taps.setdefault(4 * j, (left, bottom))

        # junctions inside the column
        for k in range(1, count):
            low, high = bars[k - 1][1], bars[k][0]
            sheet.rect(METAL1, x + BAR_INSET, low - 0.13, x + SEGMENT_W - BAR_INSET, high + 0.13)
            y = (low + high) / 2
            if k == 3:
                sheet.rect(METAL1, x + SEGMENT_W - 1, y - 0.25, right + 0.25, y + 0.25)
            sheet.via(tracks[k], y, 1, 2)
            taps[4 * j + k] = (tracks[k], y)

        # The two taps inside the column run on over its upper segments to the top bar, so that
        # every segment lies under the same Metal2.
        top = bars[-1][1]
        for k in range(1, 3):
            sheet.track(tracks[k], taps[4 * j + k][1], top)

        # top bar onto the next column's tap, or t31 on the right
        reach = columns[j + 1] + TAP_OFFSET if count == 4 else right
        sheet.rect(METAL1, x + 1, top - 0.13, reach + 0.25, top + 0.13)
        sheet.via(reach, top, 1, 2)
        taps[4 * j + count] = (reach, top)

    # base units from t31 to bot, rising and falling in turn
    chain = units + [trim]
    ends = []
    for x in chain:
        length = R1_TRIM_L if x == trim else UNIT_L
        ends.append(sheet.resistor(x, unit_y, UNIT_W, length))
    sheet.dummy(trim, unit_y + R1_TRIM_L + STACK_GAP, UNIT_W, UNIT_L - R1_TRIM_L - STACK_GAP)
    sheet.rect(METAL1, trim + BAR_INSET, unit_y + UNIT_L, trim + UNIT_W - BAR_INSET, R1_HEIGHT + DUMMY_GAP)
    centre = [x + UNIT_W / 2 for x in chain]
    for k in range(len(chain) - 1):
        side = 1 if k % 2 == 0 else 0
        a, b = ends[k][side], ends[k + 1][side]
        sheet.via(centre[k], a, 1, 3)
        sheet.via(centre[k + 1], b, 1, 3)
        sheet.wire(a, centre[k], centre[k + 1])
        if b != a:
            sheet.track(centre[k + 1], b, a, METAL3)

    # t31 to U0 along the long wire under the array
    t31_x = taps[31][0]
    sheet.via(centre[0], ends[0][0], 1, 3)
    sheet.track(centre[0], LONG_WIRE_Y, ends[0][0], METAL3)
    sheet.wire(LONG_WIRE_Y, centre[0] - TRACK / 2, t31_x + TRACK / 2)
    sheet.via(t31_x, LONG_WIRE_Y, 2, 3)

    # bot from the trim unit's lower bar
    sheet.via(centre[-1], ends[-1][0], 1, 2)
    pins = [("b" if n == 0 else f"t{n}", *taps[n]) for n in range(32)] + [("bot", centre[-1], ends[-1][0])]

    for net, x, y in pins:
        sheet.track(x, PIN_Y + PIN / 2, y)
        sheet.via(x, PIN_Y + PIN / 2, 2, 3)
        sheet.pin(net, x, PIN_Y)

    # substrate ring and its vss pins
    ring = (-3.0, RING_Y, width + 3.0, R1_HEIGHT + 8)
    sheet.ring(*ring)
    for x in (-0.5, width + 1.0):
        sheet.via(x, RING_Y, 1, 2)
        sheet.track(x, PIN_Y + PIN / 2, RING_Y)
        sheet.via(x, PIN_Y + PIN / 2, 2, 3)
        sheet.pin("vss", x, PIN_Y, VSS_PIN)
    return ring[0] - RING_WIDTH, PIN_Y, ring[2] + RING_WIDTH, ring[3] + RING_WIDTH


# R2, R_NL and R_ref

ARRAY_GAP = 1.6
TRACK_PITCH = 0.8
ARRAY_UNITS = {"r2": 45, "nl": 26, "ref": 22}
CHAINS = ["r2", "nl", "refh", "refl"]


def spread(counts):
    """Kinds in a row of sum(counts) slots, each kind spread evenly."""
    total = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    order = []
    for slot in range(total):
        kind = max(counts, key=lambda name: (slot + 1) * counts[name] / total - placed[name])
        placed[kind] += 1
        order.append(kind)
    return order


def array_order():
    """Unit kinds along the row: one half mirrored about a centre R2 unit, so every resistor
    has its centroid in the middle. R_ref's upper and lower halves alternate H L L H along the row."""
    half = spread({kind: count // 2 for kind, count in ARRAY_UNITS.items()})
    centre = [kind for kind, count in ARRAY_UNITS.items() if count % 2]
    order = half + centre + half[::-1]
    rank = 0
    for n, kind in enumerate(order):
        if kind == "ref":
            order[n] = "refh" if rank % 4 in (0, 3) else "refl"
            rank += 1
    return order


def draw_array(sheet):
    """One row of 4 x 74 um units, a Metal3 track for each chain above and below the row."""
    order = array_order()
    slots = ["end"] + order + ["trim", "end"]
    pitch = UNIT_W + ARRAY_GAP
    width = len(slots) * pitch - ARRAY_GAP

    for n, kind in enumerate(slots):
        x = n * pitch
        sheet.dummy(x, -DUMMY_GAP - DUMMY_L, UNIT_W, DUMMY_L)
        sheet.dummy(x, UNIT_L + DUMMY_GAP, UNIT_W, DUMMY_L)
        sheet.rect(METAL1, x + BAR_INSET, RING_Y, x + UNIT_W - BAR_INSET, -DUMMY_GAP - DUMMY_L)
        sheet.rect(METAL1, x + BAR_INSET, UNIT_L + DUMMY_GAP + DUMMY_L, x + UNIT_W - BAR_INSET, UNIT_L + 8)
        if kind == "end":
            sheet.dummy(x, 0, UNIT_W, UNIT_L)
            sheet.rect(METAL1, x + BAR_INSET, -DUMMY_GAP, x + UNIT_W - BAR_INSET, 0)
            sheet.rect(METAL1, x + BAR_INSET, UNIT_L, x + UNIT_W - BAR_INSET, UNIT_L + DUMMY_GAP)

    # chains in slot order, R_ref's lower half from the right
    chains = {kind: [n for n, slot in enumerate(slots) if slot == kind] for kind in CHAINS}
    chains["r2"].append(len(slots) - 2)
    chains["refl"].reverse()
    starts_at_top = {"refl"}

    ends = {}
    for n, kind in enumerate(slots):
        if kind in CHAINS or kind == "trim":
            ends[n] = sheet.resistor(n * pitch, 0, UNIT_W, R2_TRIM_L if kind == "trim" else UNIT_L)

    def centre(n):
        return n * pitch + UNIT_W / 2

    def link(a, b, top, track):
        for n in (a, b):
            bar = ends[n][1 if top else 0]
            sheet.via(centre(n), bar, 1, 2)
            sheet.track(centre(n), min(bar, track), max(bar, track), width=0.4)
            sheet.via(centre(n), track, 2, 3)
        sheet.wire(track, min(centre(a), centre(b)) - 0.25, max(centre(a), centre(b)) + 0.25, width=0.4)

    drops = {}
    for row, kind in enumerate(CHAINS):
        members = chains[kind]
        top_track = UNIT_L + 1.0 + row * TRACK_PITCH
        bottom_track = -1.0 - row * TRACK_PITCH
        for k in range(len(members) - 1):
            top = (k % 2 == 0) != (kind in starts_at_top)
            link(members[k], members[k + 1], top, top_track if top else bottom_track)
        first, last = members[0], members[-1]
        if kind in ("r2", "nl", "refh"):
            drops[{"r2": "e", "nl": "e_nl", "refh": "top"}[kind]] = (centre(first), ends[first][0])
        if kind == "nl":
            drops["q4"] = (centre(last), ends[last][0])
        if kind in ("r2", "refl"):
            sheet.rect(METAL1, last * pitch + BAR_INSET, -DUMMY_GAP, last * pitch + UNIT_W - BAR_INSET, ends[last][0])

    # mid joins the halves of R_ref on the upper half's track, and drops in the gap beside it
    high, low = chains["refh"][-1], chains["refl"][0]
    track = UNIT_L + 1.0 + CHAINS.index("refh") * TRACK_PITCH
    link(high, low, True, track)
    drops["mid"] = (max(high, low) * pitch - ARRAY_GAP / 2, track)
    sheet.via(*drops["mid"], 2, 3)

    # the trim unit's column filled up with a dummy
    trim = (len(slots) - 2) * pitch
    sheet.dummy(trim, R2_TRIM_L + STACK_GAP, UNIT_W, UNIT_L - R2_TRIM_L - STACK_GAP)
    sheet.rect(METAL1, trim + BAR_INSET, UNIT_L, trim + UNIT_W - BAR_INSET, UNIT_L + DUMMY_GAP)

    # pins 4 um apart or more, moved right where neighbours crowd them
    jog, placed = PIN_Y + PIN + 0.6, -VSS_PIN
    for net, (x, y) in sorted(drops.items(), key=lambda item: item[1][0]):
        if net != "mid":
            sheet.via(x, y, 1, 2)
        target = max(x, placed + PIN + 4.2)
        placed = target
        sheet.track(x, jog, y, width=0.4)
        if target != x:
            sheet.wire(jog, x - 0.2, target + 0.2, METAL2, 0.4)
        sheet.track(target, PIN_Y + PIN / 2, jog, width=0.4)
        sheet.via(target, PIN_Y + PIN / 2, 2, 3)
        sheet.pin(net, target, PIN_Y)

    ring = (-3.0, RING_Y, width + 3.0, UNIT_L + 8)
    sheet.ring(*ring)
    for x in (-0.5, width + 1.0):
        sheet.via(x, RING_Y, 1, 2)
        sheet.track(x, PIN_Y + PIN / 2, RING_Y)
        sheet.via(x, PIN_Y + PIN / 2, 2, 3)
        sheet.pin("vss", x, PIN_Y, VSS_PIN)
    return ring[0] - RING_WIDTH, PIN_Y, ring[2] + RING_WIDTH, ring[3] + RING_WIDTH


# MIM bank

PLATE = 0.6        # the PCell's Metal5 beyond its MIM
CAP_SPACE = 1.8    # Metal5 plate to plate
TAB = 3.0
ISLAND = (1.0, 3.4)
BUS = 1.0


def draw_bank(sheet):
    """pv caps in the south row, pg and pn caps in the north row, pins on the north edge.

    A cap_cmim's first node is its top plate (TopMetal1) in the kit's LVS and in signoff's, so the
    gate lines sit on the top plates and the bottom plates' substrate capacitance goes to vdd."""
    sizes = {}
    for _, top, _, size in capacitors():
        sizes.setdefault(top, []).append(float(size.split("=")[1].split("u")[0]))
    south = [("pv", side) for side in sizes.pop("pv")]
    north_row = [(net, side) for net in ("pg", "pn") for side in sizes.pop(net)]
    if sizes:
        raise RuntimeError(f"no place in the bank for the caps on {', '.join(sizes)}")
    rows = [(4.0, south), (4.0 + max(side for _, side in south) + 8.0, north_row)]
    top_buses, vdd_buses, ends = {}, [], []
    for y, caps in rows:
        x = 0.0
        for net, side in caps:
            sheet.capacitor(x, y, side)
            centre = x + side / 2

            # bottom plate down to the row's vdd bus
            vdd_y = y - PLATE - 1.2
            sheet.rect(METAL5, centre - TAB / 2, y - PLATE - 2.4, centre + TAB / 2, y)
            sheet.via(centre, vdd_y, 3, 5)
            vdd_buses.append((vdd_y, centre))

            # top plate over a tab onto a Metal5 island, and down to the net's bus
            island = y + side + PLATE
            bus_y = island + sum(ISLAND) / 2
            sheet.rect(TOPMETAL1, centre - TAB / 2, y + side - 5, centre + TAB / 2, island + ISLAND[1])
            sheet.rect(METAL5, centre - TAB / 2, island + ISLAND[0], centre + TAB / 2, island + ISLAND[1])
            square(sheet.cell, TOPVIA1, centre - 0.6 + sheet.dx, bus_y + sheet.dy, 0.42)
            sheet.via(centre + 0.8, bus_y, 3, 5)
            top_buses.setdefault(net, []).append((bus_y, centre + 0.8))
            x += side + 2 * PLATE + CAP_SPACE
        ends.append(x - 2 * PLATE - CAP_SPACE)

    east = max(ends) + 2.0
    north = rows[1][0] + max(side for _, side in north_row) + PLATE + ISLAND[1] + 3.0
    west = -2.5

    # vdd buses to the west, with the vdd pin at the top of that column
    for y in sorted({y for y, _ in vdd_buses}):
        xs = [x for bus_y, x in vdd_buses if bus_y == y]
        sheet.wire(y, west - VSS_PIN / 2, max(xs) + 0.25, width=BUS)
    sheet.rect(METAL3, west - VSS_PIN / 2, min(y for y, _ in vdd_buses) - BUS / 2, west + VSS_PIN / 2, north)
    sheet.pin("vdd", west, north, VSS_PIN, north=True)

    for net, points in top_buses.items():
        y = points[0][0]
        xs = [x for _, x in points]
        if net == "pv":
            sheet.wire(y, min(xs) - 0.25, east + 0.5, width=BUS)
            sheet.track(east, y - BUS / 2, north, METAL3, BUS)
            sheet.pin(net, east, north, north=True)
        else:
            sheet.wire(y, min(xs) - 0.25, max(xs) + 0.25, width=BUS)
            sheet.track(xs[0], y, north, METAL3, BUS)
            sheet.pin(net, xs[0], north, north=True)
    return west - VSS_PIN / 2, 0.0, east + 1.0, north


def label(cell, pins):
    pin_layer, text_layer = cell.layout().layer(*METAL3_PIN), cell.layout().layer(*METAL3_TEXT)
    for net, box in pins:
        cell.shapes(pin_layer).insert(box)
        cell.shapes(text_layer).insert(db.DText(net, box.center().x, box.center().y))


PARTS = {"r1": draw_r1, "array": draw_array, "bank": draw_bank}
SPACE = 4.0


def draw_part(layout, part):
    """One part alone, labelled, for its own checks."""
    cell = layout.create_cell(f"core_passives_{part}")
    sheet = Sheet(cell, 0, 0)
    PARTS[part](sheet)
    label(cell, sheet.pins)
    return cell


def extent(part):
    scratch = db.Layout()
    scratch.dbu = 0.001
    return PARTS[part](Sheet(scratch.create_cell("scratch"), 0, 0))


def draw(layout):
    """The R1 string and the resistor array side by side on the south edge, the MIM bank above them."""
    cell = layout.create_cell("core_passives")
    pins = []
    r1, array, bank = (extent(part) for part in PARTS)
    r1_x, array_x = -r1[0], r1[2] - r1[0] + SPACE - array[0]
    for part, x, box in (("r1", r1_x, r1), ("array", array_x, array)):
        sheet = Sheet(cell, x, -box[1])
        PARTS[part](sheet)
        pins += sheet.pins

    # one substrate ring net across the gap
    rect(cell, METAL1, r1_x + r1[2] - RING_WIDTH, RING_Y - PIN_Y - RING_WIDTH / 2,
         array_x + array[0] + RING_WIDTH, RING_Y - PIN_Y + RING_WIDTH / 2)
    top = max(r1[3] - r1[1], array[3] - array[1]) + SPACE
    sheet = Sheet(cell, -bank[0], top - bank[1])
    PARTS["bank"](sheet)
    pins += sheet.pins
    label(cell, pins)
    return cell


R1_PORTS = ["b"] + [f"t{n}" for n in range(1, 32)] + ["bot", "vss"]
ARRAY_PORTS = ["e", "e_nl", "q4", "top", "mid", "vss"]
BANK_PORTS = ["pg", "pv", "pn", "vdd"]


def subcircuits(path, names):
    """The named .subckt blocks of a SPICE file, as text."""
    kept, keep = [], False
    for line in open(path):
        words = line.split()
        if words[:1] == [".subckt"]:
            keep = words[1] in names
        if keep:
            kept.append(line.rstrip("\n"))
        if words[:1] == [".ends"]:
            keep = False
    return kept


def capacitors():
    """Every cap_cmim of the core and its loop amplifiers, with the core's nets on the amplifiers' outputs."""
    outputs = {"loop_amp_ptat": "pg", "loop_amp_vbe": "pv", "loop_amp_nl": "pn"}
    found, part = [], None
    for name in ("core.spice", "loop_amp.spice"):
        for line in open(os.path.join(ROOT, "spice", name)):
            words = line.split()
            if words[:1] == [".subckt"]:
                part = words[1]
            if len(words) > 3 and words[3] == "cap_cmim":
                top = outputs.get(part, words[1]) if words[1] == "out" else words[1]
                found.append((words[0] if part == "core" else f"x{part}_{words[0][1:]}", top, words[2], " ".join(words[4:6])))
    return found


def write_check(folder):
    """A schematic of the passives alone and a configuration that checks each part and the whole."""
    resistors = os.path.join(ROOT, "spice", "resistors.spice")
    caps = [f"{name} {top} {bottom} cap_cmim {size}" for name, top, bottom, size in capacitors()]
    lines = ["* Passives of the BEICOR core, written by layout/passives.py from spice/", ""]
    lines += subcircuits(resistors, {"r1_string", "r_array"}) + [""]
    lines += [".subckt core_passives_r1 " + " ".join(R1_PORTS),
              "xr1 " + " ".join(R1_PORTS[:-1]) + " vss r1_string", ".ends", ""]
    lines += [".subckt core_passives_array " + " ".join(ARRAY_PORTS),
              "xres e e_nl q4 top mid vss r_array", ".ends", ""]
    lines += [".subckt core_passives_bank " + " ".join(BANK_PORTS)] + caps + [".ends", ""]
    lines += [".subckt core_passives " + " ".join(R1_PORTS[:-1] + ARRAY_PORTS[:-1] + BANK_PORTS + ["vss"]),
              "xr1 " + " ".join(R1_PORTS[:-1]) + " vss r1_string",
              "xres e e_nl q4 top mid vss r_array"] + caps + [".ends", ""]
    with open(os.path.join(folder, "passives.spice"), "w") as out:
        out.write("\n".join(lines))

    corners = """
[[corner]]
name = "tt_27C_1v20"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_m20C_1v14"
process = "ss"
vdd = 1.14
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_100C_1v32"
process = "ff"
vdd = 1.32
temp = 100
res = "bcs"
cap = "bcs"
hbt = "bcs"
"""
    taps = " ".join(R1_PORTS[1:-2])
    with open(os.path.join(folder, "resistance.sp"), "w") as out:
        out.write(f"""* Passives: resistance of each string and array resistor, and the mid tap's ratio

vb b 0 1
vbot bot 0 0
ve e 0 1
venl e_nl 0 1
vq4 q4 0 0
vtop top 0 1
vpg pg 0 0
vpv pv 0 0
vpn pn 0 0
vvdd vdd 0 0
xdut b {taps} bot e e_nl q4 top mid pg pv pn vdd 0 core_passives

.control
op
let r1_kohm = -1e-3 / vb#branch
let r2_kohm = -1e-3 / ve#branch
let r_nl_kohm = -1e-3 / venl#branch
let r_ref_kohm = -1e-3 / vtop#branch
let mid_ratio = v(mid)
let tap16_ratio = v(t16)
print r1_kohm r2_kohm r_nl_kohm r_ref_kohm mid_ratio tap16_ratio
.endc
.end
""")

    relative = os.path.relpath(folder, ROOT)
    with open(os.path.join(folder, "check.toml"), "w") as out:
        out.write(f'''# drc and lvs of the passives, each part alone and the whole block
name = "passives"
kind = "analog"
kit = "ihp-sg13g2"
{corners}
[library]
cells = ["core_passives_r1", "core_passives_array", "core_passives_bank", "core_passives"]
layout = "{relative}/{{cell}}.gds"
schematic = "{relative}/passives.spice"

# resistance from the extracted block, or from the schematic with --schematic
[[bench]]
name = "resistance"
deck = "{relative}/resistance.sp"
''')


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--part", choices=sorted(PARTS), help="one part alone, as core_passives_PART")
    parser.add_argument("--check", action="store_true", help="every part and the whole, with a schematic and check.toml")
    parser.add_argument("--out", default=os.path.join(ROOT, "build/layout/passives"))
    args, _ = parser.parse_known_args()  # klayout -zz -r passes its own options too

    os.makedirs(args.out, exist_ok=True)
    parts = sorted(PARTS) if args.check else [args.part] if args.part else []
    for part in parts + ([None] if args.check or not args.part else []):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw_part(layout, part) if part else draw(layout)
        path = os.path.join(args.out, f"{cell.name}.gds")
        layout.write(path)
        box = cell.dbbox()
        print(f"{path}: {box.width():.2f} x {box.height():.2f} um")
    if args.check:
        write_check(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
