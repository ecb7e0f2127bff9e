"""MOS block of the BEICOR core (cell core_mos); run with klayout -zz -r and KLAYOUT_PATH on the PDK."""

import re
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
BUILD = ROOT / "build" / "layout" / "mos"

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

# routing pitches, um
STUB = 0.22
TRACK = 0.30
TRACK_PITCH = 0.55
SPINE = 0.30
SPINE_PITCH = 0.60
VIA = 0.19
SWITCH_PITCH = 6.0
PIN = 2.0
SUPPLY_PIN = 4.0
PIN_GAP = 4.0

TAP_PINS = ["b"] + [f"t{k}" for k in range(1, 32)]
# High-impedance nodes of the core. Their spines go nearest the rows, and their tracks, spines and
# pin jogs keep the neighbouring places free, to hold their wiring capacitance down.
QUIET = ["tap", "a_sense", "e", "e_nl", "c3", "a", "b"]
PINS = ["a", "c3", "e", "e_nl", "pg", "pv", "pn", "pcas", "released", "trim0", "trim1", "trim2", "trim3",
        "trim4", "vdd", "vss"]
PORTS = ["vdd", "vss", "trim4", "trim3", "trim2", "trim1", "trim0", "pg", "pv", "pn", "pcas", "released", "a",
         "c3", "e", "e_nl"] + TAP_PINS


# netlists

def read_subcircuits(path):
    subcircuits, name = {}, None
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt":
            name = words[1]
            subcircuits[name] = {"ports": words[2:], "lines": []}
        elif words[0] == ".ends":
            name = None
        elif name:
            subcircuits[name]["lines"].append(words)
    return subcircuits


def size(text):
    return float(text.rstrip("u"))


def flatten(subcircuits, name, prefix="", nets=None):
    """MOS devices of a subcircuit as (name, kind, drain, gate, source, w, l)."""
    nets = nets or {}
    devices = []
    for words in subcircuits[name]["lines"]:
        local = lambda net: nets.get(net, f"{prefix}{net}" if prefix else net)
        if words[5:6] and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            params = dict(word.split("=") for word in words[6:] if "=" in word)
            devices.append((prefix + words[0], words[5][-4], local(words[1]), local(words[2]),
                            local(words[3]), size(params["w"]), size(params["l"])))
        elif words[-1] in subcircuits and words[-1] != name:
            child = subcircuits[words[-1]]
            mapping = {port: local(net) for port, net in zip(child["ports"], words[1:-1])}
            devices += flatten(subcircuits, words[-1], f"{prefix}{words[0]}_", mapping)
    return devices


def core_devices():
    subcircuits = {}
    for file in ("loop_amp.spice", "decoder.spice", "core.spice"):
        subcircuits.update(read_subcircuits(SPICE / file))
    ports = subcircuits["core"]["ports"]
    return {device[0]: device for device in flatten(subcircuits, "core", nets={p: p for p in ports})}


# floorplan

def split(devices, name, parts):
    """Equal parallel parts of one device, each a unit of w / parts."""
    device = devices.pop(name)
    units = [f"{name}#{part}" for part in range(parts)]
    for unit in units:
        devices[unit] = (unit,) + device[1:5] + (device[5] / parts, device[6])
    return units


def common_centroid(first, second):
    """ABBAABBA for a pair split into four parts each."""
    return [first[0], second[0], second[1], first[1], first[2], second[2], second[3], first[3]]


def floorplan(devices):
    """Rows from south to north, each a list of (kind, device names) groups."""
    a1 = common_centroid(split(devices, "xa1_xin_p", 4), split(devices, "xa1_xin_n", 4))
    a2 = common_centroid(split(devices, "xa2_xin_p", 4), split(devices, "xa2_xin_n", 4))
    a3 = common_centroid(split(devices, "xa3_xin_p", 4), split(devices, "xa3_xin_n", 4))

    switches = [f"xsw{k}" for k in range(32)] + ["xsw_a"]
    decoder = [name for name in devices if name.startswith("xdec_")]
    logic_n = [name for name in decoder if devices[name][1] == "n"]
    logic_p = [name for name in decoder if devices[name][1] == "p"]

    # long NMOS: bias, tails and sinks
    bias = ["xnbias", "xncas", "xnbias_v", "xncas_v"]
    a1_tail = [f"xa1_xtail{k}" for k in range(1, 5)]
    sinks = {amp: [f"{amp}_xsink_d", f"{amp}_xsinkc_d", f"{amp}_xsinkc_o", f"{amp}_xsink_o"]
             for amp in ("xa1", "xa2", "xa3")}

    # PMOS sources on the gate lines, interleaved where they are matched
    units = ["xpa_src", "xpb_src", "xpc_src", "xpe1_src", "xpe2_src"]
    a1_sources = [f"xa1_xsrc_{side}{k}" for k in range(1, 6) for side in "do"]
    a2_sources = [f"xa2_xsrc_{side}{k}" for k in range(1, 3) for side in "do"]
    half_sources = ["xpbias_src", "xpbias_v_src"] + a2_sources + a1_sources
    cascodes = ["xpa_cas", "xpb_cas", "xpc_cas", "xpe1_cas", "xpe2_cas", "xpbias_cas", "xpbias_v_cas"]
    cascodes += [f"{amp}_xcas_{side}" for amp in ("xa1", "xa2", "xa3") for side in "do"]
    leaks = ["xa1_xleak1", "xa2_xleak1", "xa2_xleak2"]
    a3_sources = [f"xa3_xsrc_{side}{k}" for k in range(1, 3) for side in "do"]
    nl_units = [f"xpn{k}" for k in range(1, 9)]

    # A2's adaptive bias: the replica pair and its short mirrors, the long tail, x diodes and boosts
    replica = ["xa2_xr_p", "xa2_xr_n", "xa2_xr_n1", "xa2_xr_n1c", "xa2_xr_n2", "xa2_xr_n2c"]
    boost = ["xa2_xr_tail", "xa2_xr_x1", "xa2_xr_b1", "xa2_xr_x2", "xa2_xr_b2"]
    replica_p = ["xa2_xr_d1", "xa2_xr_d2", "xa2_xr_c1a", "xa2_xr_c2a", "xa2_xr_c1b", "xa2_xr_c2b", "xa2_xwake"]

    # north to south
    rows = [
        [("n", switches + a1)],
        [("p", logic_p), ("n", logic_n)],
        [("n", a2 + ["xa2_xtail"] + replica + a3 + ["xa3_xtail"])],
        [("n", bias + a1_tail + sinks["xa1"] + sinks["xa2"] + boost + sinks["xa3"])],
        [("p", leaks + a3_sources + cascodes + replica_p + nl_units)],
        [("p", units + half_sources[:6])],
        [("p", half_sources[6:])],
    ]
    rows.reverse()
    placed = [name for row in rows for _, group in row for name in group]
    missing = set(devices) - set(placed)
    if missing or len(placed) != len(set(placed)):
        sys.exit(f"floorplan: missing {sorted(missing)} or placed twice")
    return rows


# drawing helpers

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = {}

    def box(self, layer, x1, y1, x2, y2):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        dbu = self.layout.dbu
        self.cell.shapes(self.layers[layer]).insert(pya.Box(
            round(min(x1, x2) / dbu), round(min(y1, y2) / dbu),
            round(max(x1, x2) / dbu), round(max(y1, y2) / dbu)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def text(self, layer, x, y, label):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        dbu = self.layout.dbu
        self.cell.shapes(self.layers[layer]).insert(pya.Text(label, round(x / dbu), round(y / dbu)))

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)

    def stub(self, x, y1, y2):
        """Metal2 from a via at y1 to a via at y2, with the via end caps."""
        self.box(METAL2, x - STUB / 2, min(y1, y2) - 0.15, x + STUB / 2, max(y1, y2) + 0.15)


def grid(value):
    return round(value / 0.005) * 0.005


class Device:
    """One PCell transistor with its three landing points on Metal1."""

    def __init__(self, record, layout):
        self.name, self.kind, self.drain, self.gate, self.source, self.w, self.l = record
        pcell = "nmos" if self.kind == "n" else "pmos"
        self.variant = layout.create_cell(pcell, "SG13_dev", {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": 1})
        if self.variant is None:
            sys.exit(f"PCell {pcell} refused {self.name}")
        active = self.variant.dbbox_per_layer(layout.layer(*ACTIV))
        poly = self.variant.dbbox_per_layer(layout.layer(*GATPOLY))
        self.width = active.width()
        self.gate_left, self.gate_right = poly.left, poly.right
        self.minimum = self.l < 0.3
        self.top = max(self.w, 0.3)
        # the landings of a short device are pulled out sideways, so that the stubs keep their pitch
        self.margin = 0.45 if self.minimum else 0.0

    def footprint(self):
        return self.width + 2 * self.margin

    def draw(self, canvas, x, y):
        """Place with the active area's lower left at (x + margin, y); return the landings."""
        x0 = x + self.margin
        dbu = canvas.layout.dbu
        canvas.cell.insert(pya.CellInstArray(self.variant.cell_index(),
                                             pya.Trans(round(x0 / dbu), round(y / dbu))))

        # gate contact above the channel
        gate_left, gate_right = x0 + self.gate_left, x0 + self.gate_right
        gate_x = grid((gate_left + gate_right) / 2)
        canvas.box(GATPOLY, gate_left, y + self.w, gate_right, y + self.top + 0.55)
        if self.l < 0.36:
            canvas.box(GATPOLY, gate_x - 0.15, y + self.top + 0.1, gate_x + 0.15, y + self.top + 0.55)
        contact_y = y + self.top + 0.34
        canvas.square(CONT, gate_x, contact_y, 0.16)
        canvas.box(METAL1, gate_x - 0.18, y + self.top + 0.19, gate_x + 0.18, y + self.top + 0.49)
        canvas.via1(gate_x, contact_y)

        # source and drain landings
        source_stripe, drain_stripe = x0 + 0.15, x0 + self.width - 0.15
        if self.minimum:
            stripe_low, stripe_high = y + 0.02, y + 0.28
            source_x, drain_x = grid(x0 - 0.25), grid(x0 + self.width + 0.25)
            canvas.box(METAL1, x0 - 0.45, stripe_low, source_stripe + 0.08, stripe_high)
            canvas.box(METAL1, drain_stripe - 0.08, stripe_low, x0 + self.width + 0.45, stripe_high)
            landing_y = y + 0.15
        else:
            source_x, drain_x = grid(source_stripe), grid(drain_stripe)
            canvas.box(METAL1, source_x - 0.15, y + self.w - 0.32, source_x + 0.15, y + self.w)
            canvas.box(METAL1, drain_x - 0.15, y + self.w - 0.32, drain_x + 0.15, y + self.w)
            landing_y = y + self.w - 0.16
        canvas.via1(source_x, landing_y)
        canvas.via1(drain_x, landing_y)
        return [(self.source, source_x, landing_y), (self.gate, gate_x, contact_y),
                (self.drain, drain_x, landing_y)]


def pack(intervals):
    """Track levels by left edge. A quiet net keeps the levels next to it free where it runs."""
    levels = []

    def free(level, left, right, quiet):
        for near in (level - 1, level, level + 1):
            for start, end, other in levels[near] if 0 <= near < len(levels) else []:
                if left < end + 0.4 and start < right + 0.4 and (near == level or quiet or other):
                    return False
        return True

    tracks = {}
    for left, right, net in sorted(intervals, key=lambda item: (item[2] not in QUIET, item[0])):
        quiet = net in QUIET
        level = 0
        while not free(level, left, right, quiet):
            level += 1
        while len(levels) <= level:
            levels.append([])
        levels[level].append((left, right, quiet))
        tracks[net] = (level, left, right)
    return tracks


# block

class Block:
    def __init__(self, layout, heights=None):
        self.layout = layout
        self.cell = layout.create_cell("core_mos")
        self.canvas = Canvas(layout, self.cell)
        self.devices = core_devices()
        self.rows = floorplan(self.devices)
        self.heights = heights
        self.channels = []
        self.taps = {}

    def draw_group(self, kind, names, x, y, stubs):
        """A line of devices over its own tap stripe: substrate ties for NMOS, an n-well for PMOS."""
        canvas = self.canvas
        devices = [Device(self.devices[name], self.layout) for name in names]
        device_y = y + 2.2
        start = x + 1.4
        cursor = start
        for device in devices:
            if re.fullmatch(r"xsw\d+", device.name):
                cursor = start + int(device.name[3:]) * SWITCH_PITCH
            for net, landing_x, landing_y in device.draw(canvas, cursor, device_y):
                stubs.append((net, landing_x, landing_y, device.name))
            cursor += device.footprint() + (0.5 if device.minimum else 0.8)
        end = cursor - 0.5
        top = device_y + max(device.top for device in devices) + 0.55

        # tap stripe, 1 um of active area
        canvas.box(ACTIV, x, y, end, y + 1.0)
        canvas.box(METAL1, x, y + 0.3, end, y + 0.7)
        for k in range(int((end - x - 0.4) / 0.5)):
            canvas.square(CONT, x + 0.3 + 0.5 * k, y + 0.5, 0.16)
        if kind == "n":
            canvas.box(PSD, x - 0.2, y - 0.2, end + 0.2, y + 1.2)
        else:
            canvas.box(NWELL, x - 0.5, y - 0.5, end + 0.5, device_y + max(d.w for d in devices) + 0.5)
        canvas.box(METAL1, x + 0.35, y + 0.25, x + 0.85, y + 0.75)
        canvas.via1(x + 0.6, y + 0.5)
        stubs.append(("vss" if kind == "n" else "vdd", x + 0.6, y + 0.5, "tap"))
        return end, top

    def draw_rows(self):
        y = 1.0
        last = len(self.rows) - 1
        for index, row in enumerate(self.rows):
            stubs, x, top = [], 0.0, y
            for kind, names in row:
                end, group_top = self.draw_group(kind, names, x, y, stubs)
                x, top = end + 2.5, max(top, group_top)
            base = top + 0.6
            channel = {"base": base, "nets": {}, "stubs": []}
            for net, landing_x, landing_y, device in stubs:
                if index == last and net in TAP_PINS and device.startswith("xsw"):
                    self.taps[net] = (landing_x, landing_y)
                    continue
                channel["nets"].setdefault(net, []).append(landing_x)
                channel["stubs"].append((net, landing_x, landing_y))
            self.channels.append(channel)
            y = base + (self.heights[index] if self.heights else 0.0) + 0.6

    def assign(self):
        """Pins along the north edge, spines east of the rows, then each channel's tracks."""
        spans = {}
        for index, channel in enumerate(self.channels):
            for net in channel["nets"]:
                spans.setdefault(net, []).append(index)
        right = max(x for channel in self.channels for _, x, _ in channel["stubs"]) + 2.0

        # tap pins sit on the switches' drains, the others follow them at the same spacing
        self.pins = {net: (x, PIN) for net, (x, _) in self.taps.items()}
        x = max(x for x, _ in self.pins.values()) + PIN / 2 + PIN_GAP
        for net in PINS:
            width = SUPPLY_PIN if net in ("vdd", "vss") else PIN
            centre = x + width / 2
            if right - 0.5 < centre < right + 0.3:
                centre = right + 0.3
            self.pins[net] = (grid(centre), width)
            x = self.pins[net][0] + width / 2 + PIN_GAP

        # a pin over the spines takes its spine straight up, the rest reach theirs on a jog
        spined = sorted((net for net, channels in spans.items() if len(channels) > 1 or net in self.pins),
                        key=lambda net: (net not in QUIET, net))
        self.direct = [net for net in spined if net in self.pins and self.pins[net][0] > right]
        self.spine_x = {net: self.pins[net][0] for net in self.direct}
        slot = grid(right)
        for net in spined:
            if net in self.spine_x:
                continue
            while any(abs(slot - used) < SPINE_PITCH - 0.001 for used in self.spine_x.values()):
                slot = grid(slot + 0.1)
            self.spine_x[net] = slot
            slot = grid(slot + SPINE_PITCH * (2 if net in QUIET else 1))
        self.jogs = sorted((net for net in spined if net in self.pins and net not in self.direct),
                           key=lambda net: self.pins[net][0])

        for channel in self.channels:
            intervals = []
            for net, xs in channel["nets"].items():
                xs = xs + ([self.spine_x[net]] if net in self.spine_x else [])
                intervals.append((min(xs) - 0.3, max(xs) + 0.3, net))
            channel["track"] = pack(intervals)
            channel["height"] = 0.4 + TRACK_PITCH * (1 + max(level for level, _, _ in channel["track"].values()))
        return [channel["height"] for channel in self.channels]

    def draw_routes(self):
        canvas = self.canvas
        spine_ends = {}
        for channel in self.channels:
            channel["y"] = {}
            for net, (level, left, right) in channel["track"].items():
                y = grid(channel["base"] + 0.5 + TRACK_PITCH * level)
                canvas.box(METAL3, left, y - TRACK / 2, right, y + TRACK / 2)
                channel["y"][net] = y
                if net in self.spine_x:
                    canvas.via2(self.spine_x[net], y)
                    spine_ends.setdefault(net, []).append(y)
            for net, x, y in channel["stubs"]:
                canvas.stub(x, y, channel["y"][net])
                canvas.via2(x, channel["y"][net])

        # pin strip: the leftmost jog on the lowest level, so that no jog crosses a riser
        strip = self.channels[-1]["base"] + self.channels[-1]["height"] + 0.6
        levels, level = {}, 0
        for net in self.jogs:
            levels[net] = level
            level += 2 if net in QUIET else 1
        top = grid(strip + TRACK_PITCH * level + PIN + 0.5)
        for net in self.jogs:
            x, spine = self.pins[net][0], self.spine_x[net]
            y = grid(strip + TRACK_PITCH * levels[net])
            spine_ends[net].append(y)
            canvas.via2(spine, y)
            canvas.box(METAL3, x - TRACK / 2, y - TRACK / 2, spine + 0.3, y + TRACK / 2)
            canvas.box(METAL3, x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, top - PIN / 2)
        for net in self.direct:
            spine_ends[net].append(top - PIN / 2)
            canvas.via2(self.spine_x[net], top - PIN / 2)
        for net, (x, landing_y) in self.taps.items():
            canvas.stub(x, landing_y, top - PIN / 2)
            canvas.via2(x, top - PIN / 2)
        for net, (x, width) in self.pins.items():
            self.pin(net, x, top - PIN / 2, width)

        for net, ys in spine_ends.items():
            x = self.spine_x[net]
            canvas.box(METAL2, x - SPINE / 2, min(ys) - 0.15, x + SPINE / 2, max(ys) + 0.15)
        return top

    def pin(self, net, x, y, width):
        canvas = self.canvas
        canvas.box(METAL3, x - width / 2, y - PIN / 2, x + width / 2, y + PIN / 2)
        canvas.box(METAL3_PIN, x - width / 2, y - PIN / 2, x + width / 2, y + PIN / 2)
        canvas.text(METAL3_TEXT, x, y, net)


def draw(layout):
    """Builds core_mos in layout. A first pass on a scratch layout sizes the channels."""
    scratch = pya.Layout()
    scratch.dbu = layout.dbu
    sizing = Block(scratch)
    sizing.draw_rows()
    heights = sizing.assign()

    block = Block(layout, heights)
    block.draw_rows()
    block.assign()
    block.draw_routes()
    return block.cell


# block check: the core's MOS alone, without capacitors and wire loads

CHECK = """kind = "analog"
kit = "ihp-sg13g2"
name = "core_mos"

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

[[cell]]
name = "core_mos"
layout = "build/layout/mos/core_mos.gds"
schematic = "build/layout/mos/core_mos.spice"
"""


def schematic():
    kept = []
    for line in (SPICE / "core.spice").read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            kept.append(".subckt core_mos " + " ".join(PORTS))
        elif words[:1] == [".ends"]:
            kept.append(".ends core_mos")
        elif len(words) > 5 and (words[5].startswith("sg13_lv") or words[-1].startswith(("loop_amp", "decoder"))):
            kept.append(line)
    amplifiers = [line for line in (SPICE / "loop_amp.spice").read_text().splitlines()
                  if "cap_cmim" not in line]
    decoder = (SPICE / "decoder.spice").read_text().splitlines()
    return "\n".join(["* core_mos: MOS devices of the core, read from spice/ by layout/mos.py", ""]
                     + kept + [""] + amplifiers + [""] + decoder) + "\n"


if __name__ == "__main__":
    BUILD.mkdir(parents=True, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    layout.write(str(BUILD / "core_mos.gds"))
    (BUILD / "core_mos.spice").write_text(schematic())
    (BUILD / "check.toml").write_text(CHECK)
    box = cell.dbbox()
    print(f"core_mos: {box.width():.1f} um x {box.height():.1f} um")
