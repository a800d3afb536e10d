#!/usr/bin/env python3
"""Bootstrapped switch cells"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import CAPM, DIFF, LI, LICON, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, TAP  # noqa: E402

OUTPUT_DIR = os.path.join(kit.ROOT, "build", "gds")

# Sizes in um: main switch finger width and count, boost capacitor side, other devices
SIZES = {
    "bootstrap_w12": {"main": (3, 4), "cap": 15.58, "charge": 1.2, "ground": 1.2, "cascode": 1.2,
                      "discharge": 1.2, "boost": 2.4, "follow": 2.4},
    "bootstrap_w6": {"main": (3, 2), "cap": 11.02, "charge": 1, "ground": 1, "cascode": 1, "discharge": 1,
                     "boost": 1.2, "follow": 1.2},
    "bootstrap_w2": {"main": (2, 1), "cap": 3.82, "charge": 1, "ground": 1, "cascode": 1, "discharge": 1,
                     "boost": 1, "follow": 1},
    "bootstrap_w1": {"main": (1, 1), "cap": 6.97, "charge": 1, "ground": 1, "cascode": 1, "discharge": 1,
                     "boost": 1, "follow": 1},
}
STEERING_WIDTH = 0.5
LENGTH = 0.15

# Devices: model and the nets of the left stripe, the gate and the right stripe
DEVICES = {
    "ground": ("nfet_01v8", ("bottom", "clkb", "vss")),
    "discharge": ("nfet_01v8", ("vss", "clkb", "middle")),
    "cascode": ("nfet_01v8", ("middle", "vdd", "gate")),
    "track": ("nfet_01v8", ("bottom", "gate", "control")),
    "kick": ("nfet_01v8", ("control", "clk", "bottom")),
    "release": ("pfet_01v8", ("control", "clk", "vdd")),
    "charge": ("pfet_01v8", ("vdd", "gate", "top")),
    "boost": ("pfet_01v8", ("top", "control", "gate")),
    "follow": ("nfet_01v8", ("bottom", "gate", "in")),
}

# The row from left to right, with the gap in um between neighbouring diffusion edges or column centres
ROW = [
    ("column", "clk"), 0.5, ("device", "kick"), 0.7, ("device", "release"), 0.4, ("tap", "vdd"), 0.5,
    ("column", "clkb"), 0.5, ("device", "ground"), 0.4, ("device", "discharge"), 0.5, ("column", "vdd"), 0.5,
    ("device", "cascode"), 0.5, ("column", "gate"), 0.5, ("device", "track"), 0.5, ("column", "control"), 0.7,
    ("device", "charge"), 0.4, ("device", "boost"), 0.4, ("tap", "top"), 0.9, ("device", "follow"), 0.4,
    ("device", "main"),
]

# Tracks below the row (drains and sources) and above it (gates), counted from the row outwards
LOWER_TRACK = {"gate": 0, "control": 1, "top": 1, "middle": 2, "bottom": 3}
UPPER_TRACK = {"clkb": 0, "vdd": 0, "clk": 0, "gate": 0, "control": 1}

# Columns through the row: lower end, upper end
COLUMNS = {"clkb": ("pin", "upper"), "clk": ("pin", "upper"), "vdd": ("rail", "upper"),
           "gate": ("lower", "upper"), "control": ("lower", "upper")}

# Inner nets labelled in the written cells, so that the extracted netlist keeps their names
INNER_NETS = ["gate", "top", "bottom", "middle", "control"]

# Heights in um
VSS_RAIL = (0.0, 0.9)
VDD_RAIL = (1.2, 2.1)
HOP_Y = 2.6
LOWER_Y = 3.3
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
ROW_CLEARANCE = 0.6
UPPER_CLEARANCE = 1.0
MARGIN = 0.3
COLUMN_SPACE = 0.5
PIN_HEIGHT = 1.2
SIGNAL_WIDTH = 1.1
CLOCK_WIDTH = 0.6
TAP_WIDTH = 0.41
WELL_ENCLOSURE = 0.2
IMPLANT_ENCLOSURE = 0.125

# The top plate's pad sits this far below the bottom plate to keep the 1.34 um of capm.11 from capm
TOP_PAD_DROP = 1.9

_cells = {}
_switches = {}


def log(message):
    print(f"bootstrap: {message}", flush=True)


class Switch:
    def __init__(self, cell, width, height, pins, nets):
        self.cell, self.width, self.height, self.pins = cell, width, height, pins
        self.nets = nets


def device_key(model, width, fingers):
    return f"bootstrap_{model}_w{width:g}_nf{fingers}".replace(".", "p")


def capacitor_key(side):
    return f"bootstrap_cap_{side:g}".replace(".", "p")


def device_cells():
    """Every variant that any size needs, drawn once by Magic."""
    if not _cells:
        requests = {}
        widths = {(model, STEERING_WIDTH, 1) for model in ("nfet_01v8", "pfet_01v8")}
        for sizes in SIZES.values():
            widths.add(("nfet_01v8", *sizes["main"]))
            for name, (model, _) in DEVICES.items():
                widths.add((model, sizes.get(name, STEERING_WIDTH), 1))
            requests[capacitor_key(sizes["cap"])] = ("cap_mim_m3_1", {"w": f"{sizes['cap']:g}",
                                                                      "l": f"{sizes['cap']:g}"})
        for model, width, fingers in widths:
            requests[device_key(model, width, fingers)] = (model, {"w": f"{width:g}", "l": f"{LENGTH:g}",
                                                                   "nf": fingers, "guard": 0, "botc": 0})
        _cells.update(kit.generate(requests, log=log))
    return _cells


def span(boxes):
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def shifted(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


class Placed:
    """A generated device placed with its diffusion's top edge on the row line."""

    def __init__(self, name, model, nets, cell, center, row_top):
        self.name, self.model, self.cell, self.nets = name, model, cell, nets
        diff = kit.boxes(cell, DIFF)[0]
        self.dx = center - (diff[0] + diff[2]) / 2
        self.dy = row_top - diff[3]
        self.diff = shifted(diff, self.dx, self.dy)
        metal = [shifted(box, self.dx, self.dy) for box in kit.boxes(cell, MET1)]
        self.stripes = sorted((box for box in metal if box[1] < self.diff[3] and box[3] > self.diff[1]),
                              key=lambda box: box[0])
        self.top_pads = [box for box in metal if box[1] >= self.diff[3]]
        self.bottom_pads = [box for box in metal if box[3] <= self.diff[1]]
        implant = NSDM if model.startswith("nfet") else PSDM
        self.implant = shifted(kit.boxes(cell, implant)[0], self.dx, self.dy)
        self.well = [shifted(box, self.dx, self.dy) for box in kit.boxes(cell, NWELL)]


class Router:
    """Stubs, tracks and columns on met1 and met2, each drawn where the script says."""

    def __init__(self, draw, lower, upper):
        self.draw, self.lower, self.upper = draw, lower, upper
        self.points = {}

    def track_y(self, side, net):
        if side == "lower":
            return self.lower - LOWER_TRACK[net] * TRACK_PITCH
        return self.upper + UPPER_TRACK[net] * TRACK_PITCH

    def land(self, side, net, x):
        """Via down to met1 at x on the net's track."""
        y = self.track_y(side, net)
        self.draw.via1(x, y, 0.13, 0.16)
        self.points.setdefault((side, net), []).append(x)
        return y

    def drop(self, net, x, y_from):
        """Met1 from y_from down to the net's lower track, the vdd rail or the vss hop."""
        if net == "vdd":
            self.draw.rect(MET1, x - 0.115, VDD_RAIL[1] - 0.1, x + 0.115, y_from)
        elif net == "vss":
            self.draw.rect(MET1, x - 0.115, HOP_Y, x + 0.115, y_from)
            self.hop(x, "vss")
        else:
            y = self.land("lower", net, x)
            self.draw.rect(MET1, x - 0.115, y, x + 0.115, y_from)

    def rise(self, net, x, y_from):
        y = self.land("upper", net, x)
        self.draw.rect(MET1, x - 0.115, y_from, x + 0.115, y)

    def hop(self, x, net):
        """Via1 at the hop height and met2 down across the vdd rail."""
        self.draw.via1(x, HOP_Y, 0.13, 0.16)
        if net == "vss":
            y = (VSS_RAIL[0] + VSS_RAIL[1]) / 2
            self.draw.via1(x, y, 0.13, 0.16)
            self.draw.rect(MET2, x - 0.13, y, x + 0.13, HOP_Y)
        else:
            self.draw.rect(MET2, x - CLOCK_WIDTH / 2, 0.0, x + CLOCK_WIDTH / 2, HOP_Y + 0.16)

    def tracks(self):
        """Draw every track and return a point on each for its net's label."""
        points = {}
        for (side, net), xs in self.points.items():
            y = self.track_y(side, net)
            self.draw.rect(MET2, min(xs) - 0.16, y - TRACK_WIDTH / 2, max(xs) + 0.16, y + TRACK_WIDTH / 2)
            points.setdefault(net, (MET2, kit.snap(min(xs)), kit.snap(y)))
        return points


def tap(draw, x0, y0, x1, y1, kind):
    """Tap with licons, li, mcons and met1 along its long side."""
    draw.rect(TAP, x0, y0, x1, y1)
    draw.rect(NSDM if kind == "n" else PSDM, x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE,
              x1 + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE)
    if x1 - x0 >= y1 - y0:
        y = (y0 + y1) / 2
        draw.rect(LI, x0, y - 0.085, x1, y + 0.085)
        draw.rect(MET1, x0, y - 0.145, x1, y + 0.145)
        for x in kit.frange(x0 + 0.2, x1 - 0.2, 0.4):
            draw.square(LICON, x, y, 0.085)
            draw.square(MCON, x, y, 0.085)
    else:
        x = (x0 + x1) / 2
        draw.rect(LI, x - 0.085, y0, x + 0.085, y1)
        draw.rect(MET1, x - 0.145, y0, x + 0.145, y1)
        for y in kit.frange(y0 + 0.2, y1 - 0.2, 0.4):
            draw.square(LICON, x, y, 0.085)
            draw.square(MCON, x, y, 0.085)


def draw(name):
    """The switch cell without labels, its outline from (0, 0) to (width, height)."""
    if name not in _switches:
        _switches[name] = build(name)
    return _switches[name]


def build(name):
    sizes = SIZES[name]
    cells = device_cells()
    finger_width, fingers = sizes["main"]
    widths = {device: sizes.get(device, STEERING_WIDTH) for device in DEVICES}
    device_cell = {device: cells[device_key(DEVICES[device][0], widths[device], 1)] for device in DEVICES}
    device_cell["main"] = cells[device_key("nfet_01v8", finger_width, fingers)]

    # Set the heights of the row and its tracks
    lower = LOWER_Y + max(LOWER_TRACK.values()) * TRACK_PITCH
    tallest = max(kit.boxes(device_cell[device], DIFF)[0][3] - kit.boxes(device_cell[device], DIFF)[0][1]
                  for device in DEVICES)
    row_top = lower + ROW_CLEARANCE + tallest
    upper = row_top + UPPER_CLEARANCE

    # Place the row from left to right
    centers, columns, taps = {}, {}, {}
    x = 0.0
    for item in ROW:
        if not isinstance(item, tuple):
            x += item
            continue
        kind, label = item
        if kind == "column":
            columns[label] = x
        elif kind == "tap":
            taps[label] = x
            x += TAP_WIDTH
        else:
            diff = kit.boxes(device_cell[label], DIFF)[0]
            centers[label] = x + (diff[2] - diff[0]) / 2
            x += diff[2] - diff[0]

    # Put the capacitor left of the signal columns, and move everything right where it does not fit
    capacitor = cells[capacitor_key(sizes["cap"])]
    plate = kit.boxes(capacitor, MET3)[0]
    cap_dx = centers["main"] - 0.2 - SIGNAL_WIDTH - COLUMN_SPACE - plate[2]
    left = min(plate[0] + cap_dx, min(columns.values()) - CLOCK_WIDTH / 2,
               min(centers[label] - kit.boxes(device_cell[label], DIFF)[0][2] for label in centers) - 0.2)
    shift = kit.snap(max(0.0, MARGIN + 0.3 - left))
    cap_dx = kit.snap(cap_dx + shift)
    columns = {net: value + shift for net, value in columns.items()}
    taps = {net: (value + shift, value + shift + TAP_WIDTH) for net, value in taps.items()}
    placed = {label: Placed(label, *DEVICES.get(label, ("nfet_01v8", None)), device_cell[label], center + shift,
                            row_top)
              for label, center in centers.items()}
    main = placed["main"]
    main_x = centers["main"] + shift
    in_column = (main_x - 0.2 - SIGNAL_WIDTH, main_x - 0.2)
    out_column = (main_x + 0.2, main_x + 0.2 + SIGNAL_WIDTH)
    top_track_y = lower - LOWER_TRACK["top"] * TRACK_PITCH
    cap_dy = kit.snap(top_track_y + TOP_PAD_DROP - plate[1])

    cell = gdstk.Cell(name)
    drawing = kit.Drawing(cell)
    router = Router(drawing, lower, upper)

    # Place the devices and the capacitor
    for device in placed.values():
        cell.add(gdstk.Reference(device.cell, (kit.snap(device.dx), kit.snap(device.dy))))
    cell.add(gdstk.Reference(capacitor, (cap_dx, cap_dy)))

    # Wire the stripes and gates of the small devices
    for label, device in placed.items():
        if label == "main":
            continue
        left_net, gate_net, right_net = device.nets
        for stripe, net in zip(device.stripes, (left_net, right_net)):
            sx = (stripe[0] + stripe[2]) / 2
            if net == "in":
                continue
            router.drop(net, sx, stripe[1] + 0.1)
        pad = device.top_pads[0]
        router.rise(gate_net, (pad[0] + pad[2]) / 2, pad[1])

    # Join the main switch's stripes, in on the even ones and out on the odd ones
    in_y = row_top - 0.2
    out_y = main.diff[1] + 0.2
    follow_x = (placed["follow"].stripes[1][0] + placed["follow"].stripes[1][2]) / 2
    in_xs = [follow_x] + [(box[0] + box[2]) / 2 for box in main.stripes[0::2]]
    out_xs = [(box[0] + box[2]) / 2 for box in main.stripes[1::2]]
    for sx in in_xs:
        drawing.via1(sx, in_y, 0.13, 0.16)
    for sx in out_xs:
        drawing.via1(sx, out_y, 0.13, 0.16)
    in_via = main_x - 0.7
    out_via = main_x + 0.7
    drawing.rect(MET2, min(in_xs + [in_via]) - 0.13, in_y - 0.16, max(in_xs + [in_via]) + 0.13, in_y + 0.16)
    drawing.rect(MET2, min(out_xs + [out_via]) - 0.13, out_y - 0.16, max(out_xs + [out_via]) + 0.13, out_y + 0.16)
    drawing.via2(in_via, in_y)
    drawing.via2(out_via, out_y)

    # Join the main switch's gate contacts above and below, around its right side
    top_bar = span(main.top_pads)
    drawing.rect(MET1, *top_bar)
    if main.bottom_pads:
        bottom_bar = span(main.bottom_pads)
        side = main.stripes[-1][2] + 0.25 + 0.115
        drawing.rect(MET1, bottom_bar[0], bottom_bar[1], side + 0.115, bottom_bar[3])
        drawing.rect(MET1, top_bar[0], top_bar[1], side + 0.115, top_bar[3])
        drawing.rect(MET1, side - 0.115, bottom_bar[1], side + 0.115, top_bar[3])
    first_pad = min(main.top_pads, key=lambda box: box[0])
    router.rise("gate", (first_pad[0] + first_pad[2]) / 2, first_pad[1])

    # Run the columns between the tracks, the rail and the clock pins
    pins = {}
    for net, x in columns.items():
        low, high = COLUMNS[net]
        y_high = router.land("upper", net, x)
        if low == "lower":
            y_low = router.land("lower", net, x)
        elif low == "rail":
            y_low = VDD_RAIL[1] - 0.1
        else:
            y_low = HOP_Y
            router.hop(x, net)
            pins[net] = (MET2, (kit.snap(x - CLOCK_WIDTH / 2), 0.0, kit.snap(x + CLOCK_WIDTH / 2), PIN_HEIGHT))
        drawing.rect(MET1, x - 0.115, y_low, x + 0.115, y_high)

    # Tie the wells through their taps
    for net, (x0, x1) in taps.items():
        y0 = row_top - max(1.0, tallest)
        tap(drawing, x0, y0, x1, row_top, "n")
        router.drop(net, (x0 + x1) / 2, y0 + 0.1)

    # Draw the wells and merge the implants of neighbouring devices
    wells = {"vdd": ["release"], "top": ["charge", "boost"]}
    for net, members in wells.items():
        x0, x1 = taps[net]
        boxes = [box for label in members for box in placed[label].well]
        boxes += [(x0 - WELL_ENCLOSURE, row_top - max(1.0, tallest) - WELL_ENCLOSURE, x1 + WELL_ENCLOSURE,
                   row_top + WELL_ENCLOSURE)]
        drawing.rect(NWELL, *span(boxes))
    for group, layer in ((["ground", "discharge", "cascode", "track"], NSDM), (["follow", "main"], NSDM),
                         (["charge", "boost"], PSDM)):
        drawing.rect(layer, *span([placed[label].implant for label in group]))

    # Bring the top plate down to its track, on met4 beside the bottom plate
    plate_box = shifted(plate, cap_dx, cap_dy)
    capm = shifted(kit.boxes(capacitor, CAPM)[0], cap_dx, cap_dy)
    top_metal = [box for box in (shifted(box, cap_dx, cap_dy) for box in kit.boxes(capacitor, MET4))
                 if box[0] < capm[2] and box[2] > capm[0]][0]
    charge_x = (placed["charge"].stripes[1][0] + placed["charge"].stripes[1][2]) / 2
    top_x = kit.snap(min(max(charge_x + 0.5, top_metal[0] + 0.4), top_metal[2] - 0.4))
    top_y = top_track_y
    drawing.via2(top_x, top_y)
    drawing.square(MET3, top_x, top_y, 0.3)
    drawing.via3(top_x, top_y)
    drawing.rect(MET4, top_x - 0.2, top_y - 0.2, top_x + 0.2, top_metal[1] + 0.3)

    # Bring the bottom plate down to its track on met3
    bottom_x = kit.snap(plate_box[2] - 0.4)
    bottom_y = router.track_y("lower", "bottom")
    drawing.rect(MET3, bottom_x - 0.2, bottom_y - 0.2, bottom_x + 0.2, plate_box[1] + 0.1)
    drawing.via2(bottom_x, bottom_y)

    # Draw the tracks
    router.points[("lower", "top")].append(top_x)
    router.points[("lower", "bottom")].append(bottom_x)
    track_points = router.tracks()
    nets = {net: track_points[net] for net in INNER_NETS}

    # Draw the rails, the substrate tap under vss
    width = kit.snap(max(out_column[1], main.implant[2], main.stripes[-1][2] + 0.6) + MARGIN)
    height = kit.snap(max(plate_box[3], upper + max(UPPER_TRACK.values()) * TRACK_PITCH + 0.16) + MARGIN)
    drawing.rect(MET1, 0, VSS_RAIL[0], width, VSS_RAIL[1])
    drawing.rect(MET1, 0, VDD_RAIL[0], width, VDD_RAIL[1])
    tap(drawing, 0.5, 0.23, width - 0.5, 0.67, "p")

    # Run the signal columns up to the top edge
    drawing.rect(MET3, in_column[0], in_y - 0.2, in_column[1], height)
    drawing.rect(MET3, out_column[0], out_y - 0.2, out_column[1], height)
    pins["in"] = (MET3, (kit.snap(in_column[0]), kit.snap(height - PIN_HEIGHT), kit.snap(in_column[1]), height))
    pins["out"] = (MET3, (kit.snap(out_column[0]), kit.snap(height - PIN_HEIGHT), kit.snap(out_column[1]), height))
    pins["vss"] = (MET1, (0.0, VSS_RAIL[0], width, VSS_RAIL[1]))
    pins["vdd"] = (MET1, (0.0, VDD_RAIL[0], width, VDD_RAIL[1]))

    cell.flatten()
    pins = {net: (layer, tuple(round(value, 3) for value in box)) for net, (layer, box) in pins.items()}
    width, height = round(width, 3), round(height, 3)
    (x0, y0), (x1, y1) = cell.bounding_box()
    if x0 < -1e-6 or y0 < -1e-6 or x1 > width + 1e-6 or y1 > height + 1e-6:
        raise RuntimeError(f"{name}: shapes reach ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) "
                           f"outside {width:.3f} x {height:.3f}")
    return Switch(cell, width, height, pins, nets)


def main():
    os.makedirs(OUTPUT_DIR, exist_ok=True)
    for name in SIZES:
        switch = draw(name)
        cell = switch.cell.copy(name)
        drawing = kit.Drawing(cell)
        for net, (layer, (x0, y0, x1, y1)) in switch.pins.items():
            drawing.label(layer, net, (x0 + x1) / 2, (y0 + y1) / 2)
        for net, (layer, x, y) in switch.nets.items():
            drawing.label(layer, net, x, y)
        library = gdstk.Library(name)
        library.add(cell)
        path = os.path.join(OUTPUT_DIR, name + ".gds")
        library.write_gds(path)
        log(f"wrote {os.path.relpath(path, kit.ROOT)}, {switch.width:.2f} x {switch.height:.2f} um")


if __name__ == "__main__":
    main()
