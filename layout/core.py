"""Top of the drawn core: the blocks in rows, wired by net name in the channels between them."""

import importlib
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)

PORTS = ["vdd", "vss", "trim4", "trim3", "trim2", "trim1", "trim0",
         "pg", "pv", "pn", "pcas", "q4", "top", "mid", "released"]
SUPPLIES = ("vdd", "vss")

# Rows from south to north, each a list of (block, mirrored about the x axis). A mirrored block
# turns its north pins to the south, so that they face the channel below it.
FLOORPLAN = [
    [("mos", False), ("bipolars", False)],
    [("passives", False)],
]

BLOCK_GAP = 10.0
CHANNEL_MARGIN = 3.0
SIGNAL_TRACK = 0.6
SUPPLY_TRACK = 3.0
TRACK_SPACE = 0.6
SIGNAL_RISER = 1.0
SUPPLY_RISER = 3.0
RISER_SPACE = 1.5
VIA = 0.19
VIA_PITCH = 0.5
CLEARANCE = 0.4
TRACK_GAP = 1.0


def grid(value):
    return round(value / 0.005) * 0.005


def track_width(net):
    return SUPPLY_TRACK if net in SUPPLIES else SIGNAL_TRACK


def riser_width(net):
    return SUPPLY_RISER if net in SUPPLIES else SIGNAL_RISER


class Painter:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.DBox(grid(min(x1, x2)), grid(min(y1, y2)),
                                                grid(max(x1, x2)), grid(max(y1, y2))))

    def text(self, layer, name, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.DText(name, pya.DTrans(pya.DVector(grid(x), grid(y)))))

    def vias(self, x1, y1, x2, y2):
        """Via3 on a grid over the overlap of a stub and a track, 0.1 um inside it."""
        x1, x2 = min(x1, x2) + 0.1, max(x1, x2) - 0.1
        y1, y2 = min(y1, y2) + 0.1, max(y1, y2) - 0.1
        columns = max(1, int((x2 - x1 - VIA) / VIA_PITCH) + 1)
        rows = max(1, int((y2 - y1 - VIA) / VIA_PITCH) + 1)
        x0 = (x1 + x2) / 2 - (columns - 1) * VIA_PITCH / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * VIA_PITCH / 2
        for column in range(columns):
            for row in range(rows):
                # centre on the grid, so that both edges round the same way
                x, y = grid(x0 + column * VIA_PITCH), grid(y0 + row * VIA_PITCH)
                self.box(VIA3, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


# blocks and their pins

def block_pins(layout, cell):
    """Pins of a block as (net, x1, x2, edge): labelled Metal3 on its north or south edge."""
    box = cell.dbbox()
    pin_shapes = pya.Region(cell.begin_shapes_rec(layout.layer(*METAL3_PIN)))
    metal = pya.Region(cell.begin_shapes_rec(layout.layer(*METAL3))).merged()
    dbu = layout.dbu
    pins = []
    for shape in cell.shapes(layout.layer(*METAL3_TEXT)).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        found = pin_shapes.interacting(probe)
        if found.is_empty():
            found = metal.interacting(probe)
        if found.is_empty():
            sys.exit(f"{cell.name}: label {shape.text.string} is on no Metal3")
        outline = found.bbox().to_dtype(dbu)
        if abs(outline.top - box.top) < 1e-3:
            edge, band = "north", pya.DBox(box.left, box.top - 2.0, box.right, box.top)
        elif abs(outline.bottom - box.bottom) < 1e-3:
            edge, band = "south", pya.DBox(box.left, box.bottom, box.right, box.bottom + 2.0)
        else:
            sys.exit(f"{cell.name}: pin {shape.text.string} is on neither edge")
        part = (found & pya.Region(band.to_itype(dbu))).bbox().to_dtype(dbu)
        pins.append((shape.text.string, part.left, part.right, edge))
    return pins


def load_blocks(layout):
    blocks = {}
    for row in FLOORPLAN:
        for name, _ in row:
            try:
                module = importlib.import_module(name)
            except ImportError:
                module = None
            if not hasattr(module, "draw"):
                print(f"core: layout/{name}.py draws nothing yet, its place stays empty")
                continue
            cell = module.draw(layout)
            blocks[name] = (cell, block_pins(layout, cell))
    return blocks


# tracks

def conflicts(below, above):
    """Pairs (low, high): a stub of net low rising from the row below passes under the place
    where a stub of net high comes down from the row above, so low must take the lower track."""
    pairs = set()
    for net_low, x1, x2 in below:
        for net_high, u1, u2 in above:
            if net_low != net_high and x1 < u2 + CLEARANCE and u1 < x2 + CLEARANCE:
                pairs.add((net_low, net_high))
    return pairs


def assign_levels(spans, pairs):
    """Level of every net in a channel, or None where the conflicts form a loop. Nets whose
    spans leave room between them share a level."""
    after = {net: set() for net in spans}
    waiting = dict.fromkeys(spans, 0)
    for low, high in pairs:
        if high not in after[low]:
            after[low].add(high)
            waiting[high] += 1
    ready = [net for net in spans if waiting[net] == 0]
    level, used = {}, []
    while ready:
        ready.sort(key=lambda net: spans[net])
        net = ready.pop(0)
        lowest = max([level[other] + 1 for other, later in after.items() if net in later], default=0)
        left, right = spans[net]
        for index in range(lowest, len(used) + 1):
            if index == len(used):
                used.append([])
            if all(right + TRACK_GAP < start or stop + TRACK_GAP < left for start, stop in used[index]):
                used[index].append((left, right))
                level[net] = index
                break
        for later in after[net]:
            waiting[later] -= 1
            if waiting[later] == 0:
                ready.append(later)
    return level if len(level) == len(spans) else None


def row_pins(row, edge):
    return [(net, x1, x2) for block in row for net, x1, x2, side in block["pins"] if side == edge]


def align(below, above):
    """Shifts of the row above, best first: those that put the most pins of one net over each other."""
    score = {}
    for net, x1, _ in below:
        for other, u1, _ in above:
            if net == other:
                shift = grid(x1 - u1)
                score[shift] = score.get(shift, 0) + 1
    return sorted(score, key=lambda shift: (-score[shift], abs(shift)))


def place_rows(blocks):
    rows = []
    for row in FLOORPLAN:
        placed = []
        x = 0.0
        for name, mirrored in row:
            if name not in blocks:
                continue
            cell, pins = blocks[name]
            box = cell.dbbox()
            dx = grid(x - box.left)
            flip = {"north": "south", "south": "north"}
            placed.append({"cell": cell, "mirrored": mirrored, "dx": dx,
                           "box": box, "height": box.height(),
                           "pins": [(net, x1 + dx, x2 + dx, flip[edge] if mirrored else edge)
                                    for net, x1, x2, edge in pins]})
            x += box.width() + BLOCK_GAP
        if placed:
            rows.append(placed)
    return rows


def shift_row(row, shift):
    for block in row:
        block["dx"] += shift
        block["pins"] = [(net, x1 + shift, x2 + shift, edge) for net, x1, x2, edge in block["pins"]]


def draw(layout):
    top = layout.create_cell("core")
    paint = Painter(layout, top)
    rows = place_rows(load_blocks(layout))

    # each row shifted over the one below it, so that pins of one net meet where they can
    for k in range(1, len(rows)):
        below, above = row_pins(rows[k - 1], "north"), row_pins(rows[k], "south")
        for shift in align(below, above) + [0.0]:
            moved = [(net, x1 + shift, x2 + shift) for net, x1, x2 in above]
            nets = {net for net, _, _ in below + moved}
            if assign_levels(dict.fromkeys(nets, (0.0, 0.0)), conflicts(below, moved)) is not None:
                shift_row(rows[k], shift)
                break

    # channel k lies below row k, channel len(rows) above the last row
    channels = []
    for k in range(len(rows) + 1):
        below = row_pins(rows[k - 1], "north") if k > 0 else []
        above = row_pins(rows[k], "south") if k < len(rows) else []
        channels.append({"below": below, "above": above, "nets": sorted({net for net, _, _ in below + above})})

    # nets of several channels rise on Metal3 west of the rows
    seen = {}
    for k, channel in enumerate(channels):
        for net in channel["nets"]:
            seen.setdefault(net, []).append(k)
    west = min(block["dx"] + block["box"].left for row in rows for block in row) - CHANNEL_MARGIN
    riser_x = {}
    for net in sorted(net for net in seen if len(seen[net]) > 1):
        width = riser_width(net)
        riser_x[net] = grid(west - width / 2)
        west -= width + RISER_SPACE

    # tracks: their spans, levels and heights
    y = 0.0
    for k, channel in enumerate(channels):
        spans = {}
        for net, x1, x2 in channel["below"] + channel["above"]:
            left, right = spans.get(net, (x1, x2))
            spans[net] = (min(left, x1), max(right, x2))
        for net in spans:
            if net in riser_x:
                spans[net] = (riser_x[net] - riser_width(net) / 2, spans[net][1])
        level = assign_levels(spans, conflicts(channel["below"], channel["above"]))
        if level is None:
            sys.exit(f"core: the stubs of channel {k} cross in a loop; move a row or a pin")
        channel["spans"], channel["y"] = spans, {}
        if spans:
            heights = [0.0] * (max(level.values()) + 1)
            for net, index in level.items():
                heights[index] = max(heights[index], track_width(net))
            centre, cursor = [], y + CHANNEL_MARGIN
            for height in heights:
                centre.append(grid(cursor + height / 2))
                cursor += height + TRACK_SPACE
            channel["y"] = {net: centre[index] for net, index in level.items()}
            y = cursor - TRACK_SPACE + CHANNEL_MARGIN
        if k < len(rows):
            for block in rows[k]:
                block["y"] = y
            y += max(block["height"] for block in rows[k])

    # blocks, each flush with the channel below its row
    for row in rows:
        for block in row:
            box = block["box"]
            if block["mirrored"]:
                dy = grid(block["y"] + box.top)
                block["south_y"] = dy - box.top
            else:
                dy = grid(block["y"] - box.bottom)
                block["south_y"] = dy + box.bottom
            block["north_y"] = block["south_y"] + block["height"]
            trans = pya.DCplxTrans(1.0, 0.0, block["mirrored"], block["dx"], dy)
            top.insert(pya.DCellInstArray(block["cell"].cell_index(), trans))

    # stubs from every pin to its net's track, 0.1 um into the pin over any rounding of the outline
    for k, row in enumerate(rows):
        for block in row:
            for net, x1, x2, edge in block["pins"]:
                half = track_width(net) / 2
                if edge == "north":
                    track_y = channels[k + 1]["y"][net]
                    paint.box(METAL3, x1, block["north_y"] - 0.1, x2, track_y + half)
                else:
                    track_y = channels[k]["y"][net]
                    paint.box(METAL3, x1, track_y - half, x2, block["south_y"] + 0.1)
                paint.vias(x1, track_y - half, x2, track_y + half)

    # tracks and risers
    for channel in channels:
        for net, (x1, x2) in channel["spans"].items():
            y = channel["y"][net]
            half = track_width(net) / 2
            paint.box(METAL4, x1, y - half, x2, y + half)
            if net in riser_x:
                paint.vias(x1, y - half, x1 + riser_width(net), y + half)
    for net, x in riser_x.items():
        ys = [channels[k]["y"][net] for k in seen[net]]
        half = track_width(net) / 2
        width = riser_width(net)
        paint.box(METAL3, x - width / 2, min(ys) - half, x + width / 2, max(ys) + half)

    # ports, labelled on their lowest track at its west end
    for net in PORTS:
        if net not in seen:
            print(f"core: port {net} has no pin in any block yet")
            continue
        channel = channels[seen[net][0]]
        y = channel["y"][net]
        half = track_width(net) / 2
        x = channel["spans"][net][0]
        paint.box(METAL4_PIN, x, y - half, x + 2.0, y + half)
        paint.text(METAL4_TEXT, net, x + 1.0, y)
    return top


CHECK = """include = "signoff/core.limits.toml"

[[cell]]
name = "core"
layout = "build/layout/core.gds"
schematic = "spice/core.spice"
ports = "vdd vss trim4 trim3 trim2 trim1 trim0 pg pv pn pcas q4 top mid released"
"""


def render(path, width=1000, height=800):
    """PNG of the written GDS with the metals, vias, poly and active area shown."""
    view = pya.LayoutView()
    view.load_layout(path)
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    view.load_layer_props(os.path.join(kit, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (49, 0), (50, 0), (67, 0), (126, 0)}
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        view.set_layer_properties(layers, properties)
        layers.next()
    view.zoom_fit()
    return view.get_image(width, height)


def drawn_reference():
    """The reference's configuration with the drawn core in place of its schematic."""
    with open(os.path.join(ROOT, "signoff", "beicor.toml")) as reference:
        lines = [line for line in reference if not line.startswith("#")]
    return ("# BEICOR with the drawn core, written by layout/core.py from signoff/beicor.toml\n"
            'name = "beicor_drawn"\n' + "".join(lines) + "\n" + CHECK[CHECK.index("[[cell]]"):])


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    out = os.path.join(ROOT, "build", "layout")
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, "core.gds")
    layout.write(path)
    with open(os.path.join(out, "core.toml"), "w") as check:
        check.write(CHECK)
    with open(os.path.join(out, "beicor_drawn.toml"), "w") as reference:
        reference.write(drawn_reference())

    # The picture is tracked in doc/, so a plain run leaves it alone and a clean checkout stays clean.
    if globals().get("picture"):
        picture = os.path.join(ROOT, "doc", "layout", "core.png")
        os.makedirs(os.path.dirname(picture), exist_ok=True)
        render(path).save(picture, "PNG")
        print(f"{picture} written")
    box = cell.dbbox()
    print(f"{path}: {box.width():.1f} um x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
