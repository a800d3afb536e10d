#!/usr/bin/env python3
"""Layout of the folded-cascode OTA with its CMFB."""

import argparse
import math
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "ip", "ota.sp")
DEVICE_DIR = os.path.join(ROOT, "build", "ota_devices")
OUTPUT = os.path.join(ROOT, "build", "gds", "ota.gds")

# Layers (layer, datatype)
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LVTN = (125, 44)
MET3_LABEL = (70, 5)

GRID = 0.005

# Routing pitches
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 0.8
STUB_WIDTH = 0.28
CHANNEL_MARGIN = 0.6
ITEM_GAP = 1.4
UNIT_GAP = 0.5
ISOLATION_HALO = 2.8

# Fingers drawn where the schematic gives none, at most 10 um each
FINGER_LIMIT = 10.0

# Picture of the layout, drawn by KLayout's Python module, which the kit's Python may lack
PICTURE = """
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 560, 800)
"""

# Nets that keep their names in the extracted netlist
LABELS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "p1", "p1b", "p2", "p2b", "vdd", "vss",
          "vcmfb", "cmgate", "vcmref", "tail", "fold1", "fold2", "up1", "up2", "vbn", "vbp", "vcp",
          "vcn1", "vcn2", "bt1", "bt2", "rtail"]


def snap(value):
    return round(value / GRID) * GRID


def log(message):
    print(f"ota_layout: {message}", flush=True)


# Schematic

def read_schematic(path):
    """Return the OTA's devices as dicts, in the order of the schematic."""
    devices = {}
    inside = False
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if line.lower().startswith(".subckt ota"):
            inside = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
        if not inside or not line.lower().startswith("x"):
            continue
        words = line.split()
        name = words[0].lower()
        model_index = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        nets = [word.lower() for word in words[1:model_index]]
        params = dict(word.split("=") for word in words[model_index + 1:] if "=" in word)
        model = words[model_index].replace("sky130_fd_pr__", "")
        device = {"name": name, "model": model, "nets": nets}
        for key in ("w", "l", "nf"):
            if key in params:
                device[key] = float(params[key])
        devices[name] = device
    return devices


# Device cells from Magic's generators

def fet_key(model, finger_width, length, fingers, guard):
    return f"{model}_w{finger_width:g}_l{length:g}_nf{fingers}_g{guard}".replace(".", "p")


def generate_cells(requests):
    """Draw every device variant with Magic's kit procedures and return name -> gdstk cell."""
    os.makedirs(DEVICE_DIR, exist_ok=True)
    missing = {key: value for key, value in requests.items()
               if not os.path.exists(os.path.join(DEVICE_DIR, key + ".gds"))}
    if missing:
        script = ["proc make {name device params} {",
                  "  load $name",
                  "  set p [sky130::sky130_fd_pr__${device}_defaults]",
                  "  foreach {key value} $params { dict set p $key $value }",
                  "  sky130::sky130_fd_pr__${device}_draw $p",
                  "  gds write $name.gds",
                  "}"]
        for key, (device, params) in sorted(missing.items()):
            flat = " ".join(f"{name} {value}" for name, value in params.items())
            script.append(f"make {key} {device} {{{flat}}}")
        script.append("quit -noprompt")
        with open(os.path.join(DEVICE_DIR, "generate.tcl"), "w") as handle:
            handle.write("\n".join(script) + "\n")
        log(f"drawing {len(missing)} device variants in Magic")
        rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
        with open(os.path.join(DEVICE_DIR, "generate.log"), "w") as handle:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "generate.tcl"],
                           cwd=DEVICE_DIR, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                           check=True)
    cells = {}
    for key in requests:
        path = os.path.join(DEVICE_DIR, key + ".gds")
        if not os.path.exists(path):
            sys.exit(f"ota_layout: Magic did not write {path}")
        library = gdstk.read_gds(path)
        cell = library.top_level()[0]
        cell.name = key
        cells[key] = cell
    return cells


def boxes(cell, layer):
    """Bounding boxes of a cell's polygons on one layer."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def outline(cell):
    """Extent of a cell, without its marker layers."""
    xs, ys = [], []
    for polygon in cell.polygons:
        if polygon.layer in (235,):
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        xs += [x0, x1]
        ys += [y0, y1]
    return min(xs), min(ys), max(xs), max(ys)


# Geometry that the script draws

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        x, y = snap(x), snap(y)
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def via1(self, x, y, half_x=0.16, half_y=0.16):
        self.square(VIA1, x, y, 0.075)
        self.square(MET1, x, y, half_x, half_y)
        self.square(MET2, x, y, half_x, half_y)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.1)
        self.square(MET2, x, y, 0.14, 0.185)
        self.square(MET3, x, y, 0.2)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.1)
        self.square(MET3, x, y, 0.2)
        self.square(MET4, x, y, 0.2)

    def mcon(self, x, y):
        self.square(MCON, x, y, 0.085)
        self.square(MET1, x, y, 0.16)

    def ring(self, x0, y0, x1, y1, kind, well=True):
        """Tap ring on the centre line x0..x1, y0..y1, with li and licons, like the kit's guard rings."""
        half = 0.085
        for layer in (TAP, LI):
            self.rect(layer, x0 - half, y1 - half, x1 + half, y1 + half)
            self.rect(layer, x0 - half, y0 - half, x1 + half, y0 + half)
            self.rect(layer, x0 - half, y0 - half, x0 + half, y1 + half)
            self.rect(layer, x1 - half, y0 - half, x1 + half, y1 + half)
        implant = NSDM if kind == "n" else PSDM
        half_implant = 0.21
        self.rect(implant, x0 - half_implant, y1 - half_implant, x1 + half_implant, y1 + half_implant)
        self.rect(implant, x0 - half_implant, y0 - half_implant, x1 + half_implant, y0 + half_implant)
        self.rect(implant, x0 - half_implant, y0 - half_implant, x0 + half_implant, y1 + half_implant)
        self.rect(implant, x1 - half_implant, y0 - half_implant, x1 + half_implant, y1 + half_implant)
        for x in frange(x0 + 0.3, x1 - 0.3, 0.34):
            self.square(LICON, x, y0, half)
            self.square(LICON, x, y1, half)
        for y in frange(y0 + 0.3, y1 - 0.3, 0.34):
            self.square(LICON, x0, y, half)
            self.square(LICON, x1, y, half)
        if kind == "n" and well:
            self.rect(NWELL, x0 - 0.265, y0 - 0.265, x1 + 0.265, y1 + 0.265)


def frange(start, stop, step):
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    first = snap(start + (stop - start - (count - 1) * step) / 2)
    return [first + index * step for index in range(max(count, 0))]


# Placed items: one device, a group of units in a shared ring, or a capacitor

class Pin:
    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, x, y, side


class Item:
    """Something placed in a row: its own geometry in local coordinates and the pins it leaves."""

    def __init__(self, name):
        self.name = name
        self.refs = []          # (cell, x, y)
        self.shapes = []        # (layer, x0, y0, x1, y1)
        self.pins = []          # Pin in local coordinates, launched at y towards side
        self.box = None         # outline in local coordinates
        self.flip = False
        self.x = 0.0
        self.y = 0.0

    def add_shape(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, x0, y0, x1, y1))

    def width(self):
        return self.box[2] - self.box[0]

    def height(self):
        return self.box[3] - self.box[1]


class Collector:
    """Drawing target that records shapes into an item."""

    def __init__(self, item, dx=0.0, dy=0.0):
        self.item, self.dx, self.dy = item, dx, dy

    def add(self, polygon):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        self.item.add_shape((polygon.layer, polygon.datatype), x0 + self.dx, y0 + self.dy,
                            x1 + self.dx, y1 + self.dy)


def fet_pins(cell, nets, dx, item):
    """Wire one Magic FET placed at dx in an item and add its pins.

    nets holds the top-side terminal (every even stripe), the gate and the bottom-side terminal
    (every odd stripe)."""
    top_net, gate_net, bottom_net = nets
    draw = Drawing(Collector(item, dx))
    diff = boxes(cell, DIFF)[0]
    stripes = sorted((box for box in boxes(cell, MET1) if box[1] < diff[3] and box[3] > diff[1]),
                     key=lambda box: box[0])
    gates = [box for box in boxes(cell, MET1) if box[1] >= diff[3]]
    top_stripes = stripes[0::2]
    bottom_stripes = stripes[1::2]

    # Top terminal bar
    stripe_top = min(box[3] for box in stripes)
    stripe_bottom = max(box[1] for box in stripes)
    y_top = stripe_top - 0.3
    xs = [(box[0] + box[2]) / 2 for box in top_stripes]
    for x in xs:
        draw.via1(x, y_top, 0.13, 0.16)
    draw.rect(MET2, xs[0] - 0.13, y_top - 0.16, xs[-1] + 0.13, y_top + 0.16)
    item.pins.append(Pin(top_net, dx + xs[0], y_top, "top"))

    # Bottom terminal bar
    y_bottom = stripe_bottom + 0.3
    xs_bottom = [(box[0] + box[2]) / 2 for box in bottom_stripes]
    for x in xs_bottom:
        draw.via1(x, y_bottom, 0.13, 0.16)
    draw.rect(MET2, xs_bottom[0] - 0.13, y_bottom - 0.16, xs_bottom[-1] + 0.13, y_bottom + 0.16)
    item.pins.append(Pin(bottom_net, dx + xs_bottom[0], y_bottom, "bottom"))

    # Gate bar, with its via clear of the top terminal's stub
    gate_x = max(xs_bottom[-1], xs[0] + 0.65)
    gate_y0 = min(box[1] for box in gates)
    gate_y1 = max(box[3] for box in gates)
    draw.rect(MET1, min(box[0] for box in gates), gate_y0, max(max(box[2] for box in gates), gate_x + 0.16),
              gate_y1)
    via_y = gate_y0 + 0.16
    draw.via1(gate_x, via_y)
    item.pins.append(Pin(gate_net, dx + gate_x, via_y, "top"))


def body_pin(item, x, y, net):
    """Contact on a tap ring's li at (x, y), brought out on met2."""
    draw = Drawing(Collector(item))
    draw.mcon(x, y)
    draw.via1(x, y)
    item.pins.append(Pin(net, x, y, "top"))


def fet_item(device, cells, requests, guard=1, fingers=None, top="s"):
    """A standalone transistor with its own guard ring, body tied on the ring."""
    model, width, length = device["model"], device["w"], device["l"]
    fingers = fingers or int(device.get("nf") or max(1, math.ceil(width / FINGER_LIMIT - 1e-9)))
    finger_width = snap(width / fingers)
    key = fet_key(model, finger_width, length, fingers, guard)
    requests[key] = (model, {"w": f"{finger_width:g}", "l": f"{length:g}", "nf": fingers, "guard": guard,
                             "botc": 0})
    item = Item(device["name"])
    item.key = key
    item.device = device
    item.top = top
    return item


def build_fet_item(item, cells):
    cell = cells[item.key]
    drain, gate, source, body = item.device["nets"]
    nets = (source, gate, drain) if item.top == "s" else (drain, gate, source)
    item.refs.append((cell, 0.0, 0.0))
    fet_pins(cell, nets, 0.0, item)
    ring = [box for box in boxes(cell, LI) if box[2] - box[0] > 1.0 and box[1] > 0]
    top_ring = max(ring, key=lambda box: box[1])
    x0, y0, x1, y1 = top_ring
    body_pin(item, x0 + 0.085, (y0 + y1) / 2, body)
    item.box = outline(cell)


class Group:
    """Units side by side in one shared ring, optionally in an isolated p-well."""

    def __init__(self, name, units, body, kind, isolated=False):
        self.name, self.units, self.body, self.kind, self.isolated = name, units, body, kind, isolated


def build_group(group, cells):
    item = Item(group.name)
    x = 0.0
    placed = []
    for key, nets in group.units:
        cell = cells[key]
        x0, y0, x1, y1 = core_outline(cell)
        dx = x - x0
        placed.append((cell, dx, nets))
        x += (x1 - x0) + UNIT_GAP
    bottoms = [core_outline(cell)[1] for cell, _, _ in placed]
    tops = [core_outline(cell)[3] for cell, _, _ in placed]
    for cell, dx, nets in placed:
        item.refs.append((cell, dx, 0.0))
        fet_pins(cell, nets, dx, item)

    # Merge the units' implants and threshold markers, which would otherwise leave narrow gaps
    draw = Drawing(Collector(item))
    for layer in (NSDM, PSDM, LVTN):
        found = [(box[0] + dx, box[1], box[2] + dx, box[3]) for cell, dx, _ in placed for box in boxes(cell, layer)]
        if found:
            draw.rect(layer, min(box[0] for box in found), min(box[1] for box in found),
                      max(box[2] for box in found), max(box[3] for box in found))
    inner = (placed[0][1] + core_outline(placed[0][0])[0], min(bottoms), x - UNIT_GAP, max(tops))
    # Ring centre line 0.6 um outside the units
    margin = 0.6
    rx0, ry0, rx1, ry1 = inner[0] - margin, inner[1] - margin, inner[2] + margin, inner[3] + margin
    draw.ring(rx0, ry0, rx1, ry1, group.kind)
    body_pin(item, rx0, ry1, group.body)
    outer = (rx0 - 0.3, ry0 - 0.3, rx1 + 0.3, ry1 + 0.3)
    if group.isolated:
        # Deep n-well under the p-well, closed by an n-well ring tied to vdd
        # The ring's hole edge sits 0.5 um outside the p-tap ring, the deep n-well edge 1.03 um
        # further out and the ring's outer edge 0.4 um beyond that.
        hole = 0.55
        edge0 = (rx0 - hole - 1.03, ry0 - hole - 1.03, rx1 + hole + 1.03, ry1 + hole + 1.03)
        draw.rect(DNWELL, *edge0)
        outer_ring = (edge0[0] - 0.4, edge0[1] - 0.4, edge0[2] + 0.4, edge0[3] + 0.4)
        inner_ring = (rx0 - hole, ry0 - hole, rx1 + hole, ry1 + hole)
        for box in ((outer_ring[0], outer_ring[1], inner_ring[0], outer_ring[3]),
                    (inner_ring[2], outer_ring[1], outer_ring[2], outer_ring[3]),
                    (outer_ring[0], outer_ring[1], outer_ring[2], inner_ring[1]),
                    (outer_ring[0], inner_ring[3], outer_ring[2], outer_ring[3])):
            draw.rect(NWELL, *box)
        tap = [(outer_ring[index] + inner_ring[index]) / 2 for index in range(4)]
        draw.ring(*tap, "n", well=False)
        body_pin(item, tap[0], tap[3], "vdd")
        # Keep 6.3 um between deep n-wells and 4.5 um to other n-wells
        outer = tuple(value + sign * ISOLATION_HALO for value, sign in zip(outer_ring, (-1, -1, 1, 1)))
    item.box = outer
    return item


def core_outline(cell):
    """Extent of a unit without its well and implants, for packing units in a shared ring."""
    xs, ys = [], []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) in (NWELL, NSDM, PSDM, (235, 4)):
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        xs += [x0, x1]
        ys += [y0, y1]
    return min(xs), min(ys), max(xs), max(ys)


def unit_key(requests, model, finger_width, length, fingers):
    key = fet_key(model, finger_width, length, fingers, 0)
    requests[key] = (model, {"w": f"{finger_width:g}", "l": f"{length:g}", "nf": fingers, "guard": 0,
                             "botc": 0})
    return key


def resistor_item(device, requests):
    length = device["l"]
    key = f"res_high_po_0p35_l{length:g}".replace(".", "p")
    requests[key] = ("res_high_po_0p35", {"l": f"{length:g}"})
    item = Item(device["name"])
    item.key = key
    item.device = device
    return item


def build_resistor_item(item, cells):
    cell = cells[item.key]
    first, second, body = item.device["nets"]
    item.refs.append((cell, 0.0, 0.0))
    draw = Drawing(Collector(item))
    ends = sorted(boxes(cell, MET1), key=lambda box: box[1])
    low, high = ends[0], ends[-1]
    x = (high[0] + high[2]) / 2
    draw.via1(x, high[3] - 0.2, 0.13, 0.16)
    item.pins.append(Pin(first, x, high[3] - 0.2, "top"))
    draw.via1(x, low[1] + 0.2, 0.13, 0.16)
    item.pins.append(Pin(second, x, low[1] + 0.2, "bottom"))
    ring = [box for box in boxes(cell, LI) if box[2] - box[0] > 1.0 and box[1] > 0]
    x0, y0, x1, y1 = max(ring, key=lambda box: box[1])
    body_pin(item, x0 + 0.085, (y0 + y1) / 2, body)
    item.box = outline(cell)


def capacitor_item(device, requests):
    width, length = device["w"], device["l"]
    key = f"cap_mim_m3_1_w{width:g}_l{length:g}".replace(".", "p")
    requests[key] = ("cap_mim_m3_1", {"w": f"{width:g}", "l": f"{length:g}"})
    item = Item(device["name"])
    item.key = key
    item.device = device
    return item


def build_capacitor_item(item, cells):
    """Both plates brought down to met2 below the bottom plate."""
    cell = cells[item.key]
    top_net, bottom_net = item.device["nets"]
    item.refs.append((cell, 0.0, 0.0))
    draw = Drawing(Collector(item))
    plate = boxes(cell, MET3)[0]
    capm = boxes(cell, CAPM)[0]
    top_metal = [box for box in boxes(cell, MET4) if box[0] < capm[2] and box[2] > capm[0]][0]
    # Top plate: met4 tab down past the bottom plate, then via3 and via2
    # The pad keeps 1.34 um from the capacitor and 1.2 um from the bottom plate.
    x_top = top_metal[0] + 0.6
    y_pad = plate[1] - 1.9
    draw.rect(MET4, x_top - 0.2, y_pad - 0.2, x_top + 0.2, top_metal[1] + 0.3)
    draw.via3(x_top, y_pad)
    draw.square(MET3, x_top, y_pad, 0.3)
    draw.via2(x_top, y_pad)
    item.pins.append(Pin(top_net, x_top, y_pad, "bottom"))
    # Bottom plate: met3 tab down, then via2
    x_bottom = plate[2] - 0.6
    draw.rect(MET3, x_bottom - 0.2, y_pad - 0.2, x_bottom + 0.2, plate[1] + 0.1)
    draw.via2(x_bottom, y_pad)
    item.pins.append(Pin(bottom_net, x_bottom, y_pad, "bottom"))
    x0, y0, x1, y1 = outline(cell)
    item.box = (x0, y_pad - 0.5, x1, y1)


# Placement and routing

def place_rows(rows):
    """Give every item its x and the row its height; items sit on the row's bottom edge."""
    for row in rows:
        x = 0.0
        for item in row["items"]:
            item.x = x - item.box[0]
            x += item.width() + row.get("gap", ITEM_GAP)
        row["width"] = x - row.get("gap", ITEM_GAP)
        row["height"] = max(item.height() for item in row["items"])


def local_to_global(item, x, y):
    if item.flip:
        return item.x + x, item.y - y
    return item.x + x, item.y + y


def route(rows, draw):
    """Channel routing: met2 stubs into each channel, met3 tracks, met4 trunks between channels."""
    width = max(row["width"] for row in rows)
    for row in rows:
        shift = (width - row["width"]) / 2
        for item in row["items"]:
            item.x += shift

    # Pins of each channel: below and above every row
    channels = []
    for index, row in enumerate(rows):
        below = {"pins": [], "row": index, "side": "bottom"}
        above = {"pins": [], "row": index, "side": "top"}
        for item in row["items"]:
            for pin in item.pins:
                x, y = local_to_global(item, pin.x, pin.y)
                side = pin.side
                if item.flip:
                    side = "bottom" if side == "top" else "top"
                (above if side == "top" else below)["pins"].append((pin.net, x, item, pin))
        channels += [below, above]

    # Trunk position of each net that meets more than one channel
    presence = {}
    for number, channel in enumerate(channels):
        for net, x, _, _ in channel["pins"]:
            presence.setdefault(net, {}).setdefault(number, []).append(x)
    trunks = {}
    for net, where in presence.items():
        if len(where) > 1:
            xs = sorted(x for values in where.values() for x in values)
            trunks[net] = xs[len(xs) // 2]
    previous = None
    for net in sorted(trunks, key=lambda name: trunks[name]):
        if previous is not None and trunks[net] < previous + TRUNK_PITCH:
            trunks[net] = previous + TRUNK_PITCH
        previous = trunks[net]

    # Tracks in each channel by the left-edge rule
    for channel in channels:
        spans = {}
        for net, x, _, _ in channel["pins"]:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            if net in trunks:
                low, high = spans[net]
                spans[net] = (min(low, trunks[net]), max(high, trunks[net]))
        ends = []
        channel["track"] = {}
        for net in sorted(spans, key=lambda name: spans[name][0]):
            low, high = spans[net]
            for number, end in enumerate(ends):
                if low - 0.35 > end + 0.35 + TRACK_PITCH - TRACK_WIDTH:
                    ends[number] = high
                    channel["track"][net] = number
                    break
            else:
                channel["track"][net] = len(ends)
                ends.append(high)
        channel["spans"] = spans
        channel["count"] = len(ends)

    # Vertical stacking
    y = 0.0
    for index, row in enumerate(rows):
        below, above = channels[2 * index], channels[2 * index + 1]
        below["base"] = y + CHANNEL_MARGIN
        y += 2 * CHANNEL_MARGIN + max(below["count"] - 1, 0) * TRACK_PITCH
        row["y"] = y
        for item in row["items"]:
            item.y = y - item.box[1] if not item.flip else y + item.box[3]
        y += row["height"]
        row["top"] = y
        above["base"] = y + CHANNEL_MARGIN
        y += 2 * CHANNEL_MARGIN + max(above["count"] - 1, 0) * TRACK_PITCH
        # Tracks below a row count down from the row, tracks above count up
        below["y"] = {net: row["y"] - CHANNEL_MARGIN - number * TRACK_PITCH
                      for net, number in below["track"].items()}
        above["y"] = {net: row["top"] + CHANNEL_MARGIN + number * TRACK_PITCH
                      for net, number in above["track"].items()}

    # Tracks, stubs and vias
    reach = {}
    for number, channel in enumerate(channels):
        for net, (low, high) in channel["spans"].items():
            y_track = channel["y"][net]
            draw.rect(MET3, low - 0.35, y_track - TRACK_WIDTH / 2, high + 0.35, y_track + TRACK_WIDTH / 2)
            low_y, high_y = reach.get(net, (y_track, y_track))
            reach[net] = (min(low_y, y_track), max(high_y, y_track))
            if net in trunks:
                draw.via3(trunks[net], y_track)
        for net, x, item, pin in channel["pins"]:
            _, y_start = local_to_global(item, pin.x, pin.y)
            y_track = channel["y"][net]
            draw.rect(MET2, x - STUB_WIDTH / 2, min(y_start, y_track), x + STUB_WIDTH / 2, max(y_start, y_track))
            draw.via2(x, y_track)
    for net, x in trunks.items():
        low_y, high_y = reach[net]
        draw.rect(MET4, x - TRUNK_WIDTH / 2, low_y - 0.2, x + TRUNK_WIDTH / 2, high_y + 0.2)
    return channels, y


def label_nets(channels, cell):
    done = set()
    for channel in channels:
        for net, (low, high) in channel["spans"].items():
            if net in LABELS and net not in done:
                cell.add(gdstk.Label(net, (snap(low), snap(channel["y"][net])), layer=MET3_LABEL[0],
                                     texttype=MET3_LABEL[1]))
                done.add(net)
    missing = [net for net in LABELS if net not in done]
    if missing:
        sys.exit(f"ota_layout: no track to label for {missing}")


# The OTA

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--picture", help="also write a PNG of the layout here (doc/ota_layout.png)")
    options = parser.parse_args()
    devices = read_schematic(SCHEMATIC)
    requests = {}
    log(f"read {len(devices)} devices from {os.path.relpath(SCHEMATIC, ROOT)}")

    def unit(name, fingers):
        device = devices[name]
        finger_width = snap(device["w"] / (device.get("nf") or 1))
        key = unit_key(requests, device["model"], finger_width, device["l"], fingers)
        drain, gate, source, _ = device["nets"]
        return key, (source, gate, drain)

    def dummy(model, finger_width, length, net, fingers=1):
        return unit_key(requests, model, finger_width, length, fingers), (net, net, net)

    def single(name, **options):
        return fet_item(devices[name], None, requests, **options)

    # Input pair, common centroid in ABBA order with a dummy at each end
    pair = ["xm1", "xm2", "xm2", "xm1"] * 4
    pair_units = [dummy("pfet_01v8_lvt", 10, 0.35, "tail", 2)]
    pair_units += [unit(name, 2) for name in pair]
    pair_units += [dummy("pfet_01v8_lvt", 10, 0.35, "tail", 2)]
    pair_group = Group("pair", pair_units, "tail", "n")

    # Folding sinks, one finger a unit in ABBA order
    sinks = ["xm5", "xm6", "xm6", "xm5"] * 7
    sink_units = [dummy("nfet_01v8", 10, 2, "vss")] + [unit(name, 1) for name in sinks]
    sink_units += [dummy("nfet_01v8", 10, 2, "vss")]
    sink_group = Group("sinks", sink_units, "vss", "p")

    # Top current sources: fixed and CMFB halves, each pair symmetric about the centre
    top_order = ["xm11", "xm13", "xm12", "xm14", "xm14", "xm12", "xm13", "xm11"]
    top_units = [dummy("pfet_01v8", 10, 2, "vdd")] + [unit(name, 2) for name in top_order]
    top_units += [dummy("pfet_01v8", 10, 2, "vdd")]
    top_group = Group("top", top_units, "vdd", "n")

    # CMFB switches in isolated p-wells, one well for each body net
    def switch_unit(name):
        device = devices[name]
        key = unit_key(requests, device["model"], device["w"], device["l"], 1)
        drain, gate, source, _ = device["nets"]
        return key, (source, gate, drain)

    islands = []
    for body in ("outp", "outn", "vcm", "vbp"):
        names = [name for name, device in devices.items()
                 if device["model"].startswith("nfet") and device["nets"][3] == body]
        islands.append(Group(f"well_{body}", [switch_unit(name) for name in names], body, "p", isolated=True))

    pmos_switches = [name for name, device in devices.items()
                     if device["model"] == "pfet_01v8_lvt" and device["l"] == 0.35 and device["w"] == 2]
    resistors = [name for name, device in devices.items() if device["model"].startswith("res_")]
    capacitors = [name for name, device in devices.items() if device["model"].startswith("cap_")]

    rows = [
        {"items": [single("xmnd"), single("xmbp"), single("xmbq"), single("xmbt1"), sink_group,
                   single("xm7", top="d"), single("xm8", top="d"), single("xmbt2")]},
        {"items": [single("xmpref"), single("xmbn"), pair_group, single("xmtail")]},
        {"items": [single("xmpd"), single("xm9"), top_group, single("xm10"), single("xmcp")]},
        {"items": [single("xmba1"), single("xmbb1"), single("xmba2"), single("xmbb2"), single("xmr3"),
                   single("xmr4"), single("xmr6")]
         + [resistor_item(devices[name], requests) for name in resistors]},
        {"items": [single(name) for name in ("xmbf", "xmfsr", "xmfs1", "xmfs2", "xmfr", "xmf1", "xmf2",
                                             "xmla1", "xmlb1", "xmla2", "xmlb2", "xmrt", "xmr1", "xmr2",
                                             "xmr7")]},
        {"items": [single(name) for name in pmos_switches] + islands},
        {"items": [capacitor_item(devices[name], requests) for name in capacitors], "gap": 2.0},
    ]

    # Every device drawn exactly once
    used = set()
    for name in pair + sinks + top_order:
        used.add(name)
    for group in islands:
        used.update(name for name, device in devices.items()
                    if device["model"].startswith("nfet") and device["nets"][3] == group.body)
    for row in rows:
        for item in row["items"]:
            if isinstance(item, Item):
                used.add(item.name)
    unused = sorted(set(devices) - used)
    if unused:
        sys.exit(f"ota_layout: devices not placed: {unused}")

    # Draw the devices
    cells = generate_cells(requests)
    for row in rows:
        built = []
        for item in row["items"]:
            if isinstance(item, Group):
                built.append(build_group(item, cells))
            elif item.key.startswith("res_"):
                build_resistor_item(item, cells)
                built.append(item)
            elif item.key.startswith("cap_"):
                build_capacitor_item(item, cells)
                built.append(item)
            else:
                build_fet_item(item, cells)
                built.append(item)
        row["items"] = built
        if row is rows[0]:
            for item in built:
                item.flip = True

    # Place and route
    place_rows(rows)
    top = gdstk.Cell("ota")
    draw = Drawing(top)
    channels, height = route(rows, draw)
    for row in rows:
        for item in row["items"]:
            for cell, dx, dy in item.refs:
                x, y = local_to_global(item, dx, dy)
                top.add(gdstk.Reference(cell, (snap(x), snap(y)), x_reflection=item.flip))
            for layer, x0, y0, x1, y1 in item.shapes:
                gx0, gy0 = local_to_global(item, x0, y0)
                gx1, gy1 = local_to_global(item, x1, y1)
                draw.rect(layer, gx0, gy0, gx1, gy1)
    label_nets(channels, top)

    library = gdstk.Library("ota")
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.write_gds(OUTPUT)
    width = max(row["width"] for row in rows)
    log(f"wrote {os.path.relpath(OUTPUT, ROOT)}, {width:.1f} x {height:.1f} um")

    # Picture
    if options.picture:
        python = os.environ.get("PYTHON_EXE", "python3")
        subprocess.run([python, "-c", PICTURE, OUTPUT, options.picture], check=True)
        log(f"wrote {options.picture}")


if __name__ == "__main__":
    main()
