"""Bipolar array of the core: Q1, Q2, the dummy collectors on node a, Q3 and Q4."""

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)

# The kit cell's p+ ring is shared between neighbours at these pitches, so one ring row
# lies between two device rows and carries the substrate contacts of both.
PITCH_X = 5.8
PITCH_Y = 6.21
RING_Y = 3.33

COLUMNS = 21
ROWS = 17

# tracks in the channel above each device row, offsets from the row
TRACK_Y = {"a": 1.23, "dum_e": 1.95, "c3": 2.64, "vss": RING_Y, "bot": 4.06, "q4": 4.79}
TRACK_WIDTH = 0.4

# vertical buses at the array's sides, as (net, centre x, width)
LEFT_BUSES = [("dum_e", -5.0, 1.0), ("bot", -11.0, 1.0), ("a", -17.0, 1.0), ("vss", -24.0, 4.0)]
LAST_X = (COLUMNS - 1) * PITCH_X
RIGHT_BUSES = [("c3", LAST_X + 5.5, 1.0), ("q4", LAST_X + 11.5, 1.0), ("vss", LAST_X + 18.5, 4.0)]
PIN_NETS = ("a", "bot", "c3", "q4", "vss")

# unit terminals, relative to the kit cell's origin
EMITTER_X = 0.0
COLLECTOR_X = 1.525
STUB_WIDTH = 0.4
VIA = 0.19

# roles: net of the collector and base, net of the emitter
ROLES = {
    "q1": ("a", "vss"),
    "q2": ("bot", "vss"),
    "dummy": ("a", "dum_e"),
    "q3": ("c3", "vss"),
    "q4": ("q4", "vss"),
}


def unit_map():
    """Role of every grid place, None where the place stays empty."""
    roles = {}

    # Q1 every third place of the Q2 core, Q3 in pairs about Q4's centre
    q1_places = {(c, r) for c in (1, 4, 7, 10) for r in (1, 4, 7, 10, 13)}
    q3_places = {(1, 1), (3, 1), (1, 5), (3, 5), (0, 3), (4, 3), (2, 2), (2, 4)}
    for col in range(COLUMNS):
        for row in range(ROWS):
            role = "dummy"
            if 1 <= col <= 12 and 1 <= row <= 15:
                role = "q1" if (col - 1, row - 1) in q1_places else "q2"
            elif 14 <= col <= 18 and 5 <= row <= 11:
                role = "q3" if (col - 14, row - 5) in q3_places else "q4"
            roles[(col, row)] = role

    # two corner places left empty: 357 places for 355 units
    roles[(COLUMNS - 1, 0)] = None
    roles[(COLUMNS - 1, ROWS - 1)] = None
    return roles


def kit_cell(layout, name):
    """The kit's fixed cell, copied once into the layout."""
    if layout.has_cell(name):
        return layout.cell(name)
    kit = pya.Layout()
    kit.read(KIT_GDS)
    cell = layout.create_cell(name)
    cell.copy_tree(kit.cell(name))
    return cell


class Painter:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


def draw_unit(paint, x, y):
    """Base tied to collector on Metal1, brought up to Metal3 beside the emitter."""
    paint.box(METAL1, x + 0.9, y - 1.26, x + 1.75, y - 1.02)
    paint.box(METAL1, x + 0.9, y + 1.01, x + 1.75, y + 1.25)
    paint.box(METAL1, x + 1.3, y - 1.26, x + 1.75, y + 1.25)
    paint.square(VIA1, x + COLLECTOR_X, y - 0.35, VIA)
    paint.box(METAL2, x + 1.3, y - 0.6, x + 1.75, y + 0.6)
    paint.square(VIA2, x + COLLECTOR_X, y + 0.3, VIA)
    paint.square(VIA2, x + EMITTER_X, y, VIA)


def stub(paint, x, y_from, y_to):
    half = STUB_WIDTH / 2
    paint.box(METAL3, x - half, y_from - half, x + half, y_to + half)
    paint.square(VIA2, x, y_to, VIA)


def draw(layout):
    cell = layout.create_cell("core_bipolars")
    paint = Painter(layout, cell)
    npn = kit_cell(layout, "npn13G2")
    roles = unit_map()

    # units and their stubs to the channel above
    used = {}
    for (col, row), role in roles.items():
        if role is None:
            continue
        x, y = col * PITCH_X, row * PITCH_Y
        cell.insert(pya.DCellInstArray(npn.cell_index(), pya.DTrans(pya.DVector(x, y))))
        draw_unit(paint, x, y)
        collector, emitter = ROLES[role]
        stub(paint, x + COLLECTOR_X, y + 0.3, y + TRACK_Y[collector])
        stub(paint, x + EMITTER_X, y, y + TRACK_Y[emitter])
        used.setdefault((row, collector), []).append(x + COLLECTOR_X)
        used.setdefault((row, emitter), []).append(x + EMITTER_X)

    # substrate ties along every ring row, from the one under row 0 to the one over the top row
    for ring in range(-1, ROWS):
        y = ring * PITCH_Y + RING_Y
        places = [col for col in range(COLUMNS)
                  if roles.get((col, ring)) is not None or roles.get((col, ring + 1)) is not None]
        for col in places:
            x = col * PITCH_X
            contact = x - 2.4
            while contact <= x + 2.4:
                paint.square(CONT, contact, y, 0.16)
                contact += 0.6
        left = min(places) * PITCH_X - 3.1
        right = max(places) * PITCH_X + 3.1
        paint.box(METAL1, left, y - 0.2, right, y + 0.2)
        for col in places:
            paint.square(VIA1, col * PITCH_X + 2.9, y, VIA)
            paint.square(VIA1, col * PITCH_X - 2.9, y, VIA)
        used.setdefault((ring, "vss"), []).append(left)

    # buses and tracks
    top = (ROWS - 1) * PITCH_Y + TRACK_Y["q4"] + 4.0
    bottom = -PITCH_Y + RING_Y - 2.0
    buses = {}
    for net, x, width in LEFT_BUSES + RIGHT_BUSES:
        buses.setdefault(net, []).append((x, width))
        paint.box(METAL3, x - width / 2, bottom, x + width / 2, top)

    half = TRACK_WIDTH / 2
    for (row, net), xs in sorted(used.items()):
        y = row * PITCH_Y + TRACK_Y[net]
        ends = xs + [x + side * (width / 2 - half) for x, width in buses[net] for side in (-1, 1)]
        paint.box(METAL2, min(ends) - half, y - half, max(ends) + half, y + half)
        for x, width in buses[net]:
            count = max(1, int((width - 0.4) / 0.6) + 1)
            for index in range(count):
                paint.square(VIA2, x + (index - (count - 1) / 2) * 0.6, y, VIA)

    # pins on the north edge
    for net, x, width in LEFT_BUSES + RIGHT_BUSES:
        if net not in PIN_NETS:
            continue
        size = max(width, 2.0)
        paint.box(METAL3, x - size / 2, top - 2.0, x + size / 2, top)
        paint.box(METAL3_PIN, x - size / 2, top - 2.0, x + size / 2, top)
        paint.text(METAL3_TEXT, net, x, top - 1.0)

    return cell


def schematic():
    """The block's part of the core schematic, with Q4's array written out flat."""
    lines = [".subckt core_bipolars a bot c3 q4 vss"]
    with open(os.path.join(ROOT, "spice", "core.spice")) as core:
        lines += [line.strip() for line in core if "npn13G2" in line and line.startswith("x")]
    with open(os.path.join(ROOT, "spice", "resistors.spice")) as resistors:
        inside = False
        for line in resistors:
            if line.startswith(".subckt q4_array"):
                inside = True
            elif line.startswith(".ends"):
                inside = False
            elif inside and "npn13G2" in line:
                lines.append(line.strip())
    lines.append(".ends core_bipolars")
    return "\n".join(lines) + "\n"


CHECK = """name = "core_bipolars"
kind = "analog"
kit = "ihp-sg13g2"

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

[[corner]]
name = "ff_100C_1v32"
process = "ff"
vdd = 1.32
temp = 100

[[cell]]
name = "core_bipolars"
layout = "build/layout/bipolars/core_bipolars.gds"
schematic = "build/layout/bipolars/core_bipolars.spice"
ports = "a bot c3 q4 vss"
"""


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    out = os.path.join(ROOT, "build", "layout", "bipolars")
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, "core_bipolars.gds")
    layout.write(path)

    # block check: the cell against its own part of the schematic
    with open(os.path.join(out, "core_bipolars.spice"), "w") as netlist:
        netlist.write(schematic())
    with open(os.path.join(out, "check.toml"), "w") as check:
        check.write(CHECK)
    box = cell.dbbox()
    counts = {}
    for role in unit_map().values():
        counts[role] = counts.get(role, 0) + 1
    print(f"{path}: {box.width():.2f} um x {box.height():.2f} um, units {counts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
