#!/usr/bin/env python3
"""Layout of the folded-cascode OTA with its CMFB."""

import argparse
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "layout"))
import kit  # noqa: E402
from kit import (CAPM, DIFF, LI, LICON, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, TAP, VIA1, VIA2,  # noqa: E402
                 VIA3, Drawing, boxes, frange, snap)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "ip", "ota.sp")
DEVICE_DIR = os.path.join(ROOT, "build", "ota_devices")
OUTPUT = os.path.join(ROOT, "build", "gds", "ota.gds")

# Layers (layer, datatype) that only the OTA draws
DNWELL = (64, 18)
LVTN = (125, 44)
MET3_LABEL = (70, 5)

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


# Nets that keep their names in the extracted netlist
LABELS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "p1", "p1b", "p2", "p2b", "vdd", "vss",
          "vcmfb", "cmgate", "vcmref", "tail", "fold1", "fold2", "up1", "up2", "vbn", "vbp", "vcp",
          "vcn1", "vcn2", "bt1", "bt2", "rtail", "ls1", "ls2", "na1", "na2", "rd1", "rd2", "rz"]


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
    return kit.generate(requests, log=log, folder=DEVICE_DIR)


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

    # Join the top-side stripes on met2
    stripe_top = min(box[3] for box in stripes)
    stripe_bottom = max(box[1] for box in stripes)
    y_top = stripe_top - 0.3
    xs = [(box[0] + box[2]) / 2 for box in top_stripes]
    for x in xs:
        draw.via1(x, y_top, 0.13, 0.16)
    draw.rect(MET2, xs[0] - 0.13, y_top - 0.16, xs[-1] + 0.13, y_top + 0.16)
    item.pins.append(Pin(top_net, dx + xs[0], y_top, "top"))

    # Join the bottom-side stripes
    y_bottom = stripe_bottom + 0.3
    xs_bottom = [(box[0] + box[2]) / 2 for box in bottom_stripes]
    for x in xs_bottom:
        draw.via1(x, y_bottom, 0.13, 0.16)
    draw.rect(MET2, xs_bottom[0] - 0.13, y_bottom - 0.16, xs_bottom[-1] + 0.13, y_bottom + 0.16)
    item.pins.append(Pin(bottom_net, dx + xs_bottom[0], y_bottom, "bottom"))

    # Join the gates, with the via clear of the top-side stub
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


def fet_item(device, requests, guard=1, fingers=None, top="s"):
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

    def __init__(self, name, units, body, kind, members, isolated=False):
        self.name, self.units, self.body, self.kind, self.isolated = name, units, body, kind, isolated
        self.members = set(members)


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

    # Draw the shared ring 0.6 um outside the units
    inner = (placed[0][1] + core_outline(placed[0][0])[0], min(bottoms), x - UNIT_GAP, max(tops))
    margin = 0.6
    rx0, ry0, rx1, ry1 = inner[0] - margin, inner[1] - margin, inner[2] + margin, inner[3] + margin
    draw.ring(rx0, ry0, rx1, ry1, group.kind)
    body_pin(item, rx0, ry1, group.body)
    outer = (rx0 - 0.3, ry0 - 0.3, rx1 + 0.3, ry1 + 0.3)
    if group.isolated:
        # Isolate the p-well with deep n-well, closed by an n-well ring tied to vdd
        # The ring's inner edge sits 0.55 um outside the p-tap ring's centre line, the deep n-well
        # edge 1.03 um further out and the ring's outer edge 0.4 um beyond that.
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


def kit_item(device, requests, generator, parameters):
    """An item drawn by one of the kit's generators, keyed by its parameters."""
    key = (generator + "".join(f"_{name}{value:g}" for name, value in parameters.items())).replace(".", "p")
    requests[key] = (generator, {name: f"{value:g}" for name, value in parameters.items()})
    item = Item(device["name"])
    item.key = key
    item.device = device
    return item


def resistor_item(device, requests):
    return kit_item(device, requests, "res_high_po_0p35", {"l": device["l"]})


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
    return kit_item(device, requests, "cap_mim_m3_1", {"w": device["w"], "l": device["l"]})


def build_capacitor_item(item, cells):
    """Both plates brought down to met2 below the bottom plate."""
    cell = cells[item.key]
    top_net, bottom_net = item.device["nets"]
    item.refs.append((cell, 0.0, 0.0))
    draw = Drawing(Collector(item))
    plate = boxes(cell, MET3)[0]
    capm = boxes(cell, CAPM)[0]
    top_metal = [box for box in boxes(cell, MET4) if box[0] < capm[2] and box[2] > capm[0]][0]
    # Bring the top plate down on met4, then through via3 and via2
    # The pad keeps 1.34 um from the capacitor and 1.2 um from the bottom plate.
    x_top = top_metal[0] + 0.6
    y_pad = plate[1] - 1.9
    draw.rect(MET4, x_top - 0.2, y_pad - 0.2, x_top + 0.2, top_metal[1] + 0.3)
    draw.via3(x_top, y_pad)
    draw.square(MET3, x_top, y_pad, 0.3)
    draw.via2(x_top, y_pad)
    item.pins.append(Pin(top_net, x_top, y_pad, "bottom"))
    # Bring the bottom plate down on met3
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

    # Collect the pins of the channels below and above every row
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

    # Place a trunk for every net that meets more than one channel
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

    # Assign tracks in each channel by the left-edge rule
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

    # Stack the channels and rows
    y = 0.0
    for index, row in enumerate(rows):
        below, above = channels[2 * index], channels[2 * index + 1]
        y += 2 * CHANNEL_MARGIN + max(below["count"] - 1, 0) * TRACK_PITCH
        row["y"] = y
        for item in row["items"]:
            item.y = y - item.box[1] if not item.flip else y + item.box[3]
        y += row["height"]
        row["top"] = y
        y += 2 * CHANNEL_MARGIN + max(above["count"] - 1, 0) * TRACK_PITCH
        # Tracks below a row count down from the row, tracks above count up
        below["y"] = {net: row["y"] - CHANNEL_MARGIN - number * TRACK_PITCH
                      for net, number in below["track"].items()}
        above["y"] = {net: row["top"] + CHANNEL_MARGIN + number * TRACK_PITCH
                      for net, number in above["track"].items()}

    # Draw tracks, stubs, vias and trunks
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
        return fet_item(devices[name], requests, **options)

    # Interleave the input pair in ABBA order, with a dummy at each end
    pair = ["xm1", "xm2", "xm2", "xm1"] * 4
    pair_units = [dummy("pfet_01v8_lvt", 10, 0.35, "tail", 2)]
    pair_units += [unit(name, 2) for name in pair]
    pair_units += [dummy("pfet_01v8_lvt", 10, 0.35, "tail", 2)]
    pair_group = Group("pair", pair_units, "tail", "n", pair)

    # Interleave the folding sinks one finger a unit, also ABBA
    sinks = ["xm5", "xm6", "xm6", "xm5"] * 8
    sink_units = [dummy("nfet_01v8", 15, 2, "vss")] + [unit(name, 1) for name in sinks]
    sink_units += [dummy("nfet_01v8", 15, 2, "vss")]
    sink_group = Group("sinks", sink_units, "vss", "p", sinks)

    # Mirror the fixed and CMFB top sources about the centre, two fingers a unit
    half = ["xm11", "xm11", "xm12", "xm12", "xm13", "xm14", "xm11", "xm11", "xm12", "xm12"]
    top_order = half + half[::-1]
    top_units = [dummy("pfet_01v8", 26.5, 4, "vdd")] + [unit(name, 2) for name in top_order]
    top_units += [dummy("pfet_01v8", 26.5, 4, "vdd")]
    top_group = Group("top", top_units, "vdd", "n", top_order)

    # Put the CMFB's NMOS switches in isolated p-wells, one for each body net
    def switch_unit(name):
        device = devices[name]
        key = unit_key(requests, device["model"], device["w"], device["l"], 1)
        drain, gate, source, _ = device["nets"]
        return key, (source, gate, drain)

    islands = []
    for body in ("outp", "outn", "vcm", "vbp"):
        names = [name for name, device in devices.items()
                 if device["model"].startswith("nfet") and device["nets"][3] == body]
        islands.append(Group(f"well_{body}", [switch_unit(name) for name in names], body, "p", names,
                             isolated=True))

    pmos_switches = [name for name, device in devices.items()
                     if device["model"] == "pfet_01v8_lvt" and device["nets"][1] in ("p1b", "p2b")]
    resistors = [name for name, device in devices.items() if device["model"].startswith("res_")]
    capacitors = [name for name, device in devices.items() if device["model"].startswith("cap_")]

    # Stack the rows from the sinks up to the capacitors; the sink row is flipped to face the pair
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

    # Check that every device is placed
    used = set()
    for row in rows:
        for item in row["items"]:
            used.update(item.members if isinstance(item, Group) else {item.name})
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

    # Place, route and label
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

    # Write the library
    library = gdstk.Library("ota")
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.write_gds(OUTPUT)
    width = max(row["width"] for row in rows)
    log(f"wrote {os.path.relpath(OUTPUT, ROOT)}, {width:.1f} x {height:.1f} um")

    # Render the picture
    if options.picture:
        kit.picture(OUTPUT, options.picture, 560, 800)
        log(f"wrote {options.picture}")


if __name__ == "__main__":
    main()
