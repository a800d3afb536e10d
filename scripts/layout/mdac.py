#!/usr/bin/env python3
"""Layout of the MDAC"""

import argparse
import math
import os
import subprocess
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bootstrap  # noqa: E402
import extract  # noqa: E402
import kit  # noqa: E402
from kit import CAPM, DIFF, LI, MET1, MET2, MET3, MET4, MET5, VIA3, Drawing, boxes, snap  # noqa: E402

ROOT = kit.ROOT
OUTPUT = os.path.join(ROOT, "build", "gds", "mdac.gds")
EXTRACTED = os.path.join(ROOT, "build", "extraction", "mdac.spice")

# Array
COLUMN = 14.5
ROW_ACTIVE = 8.3
ROW_DUMMY = 21.8
PLATE = 5.715
TOP_PLATE = 5.32
SHEET_OVERHANG = 1.5
SHEET_END = 0.45
AXIS_SHIELD = 0.6
LEAD_RISE = 0.35
DROP_END = 0.35
CAPM_CLEARANCE = 1.7

# Channels and banks
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.28
CELL_GAP = 3.0
RAIL_REACH = 0.6

# Names of the N half for every net that has a side
MIRROR = {"inp": "inn", "xp": "xn", "outp": "outn", "tfp": "tfn", "tap": "tan", "tbp": "tbn",
          "sel1b": "sel2b", "sel2": "sel1", "sel3b": "sel4b", "sel4": "sel3",
          "xsfp_top": "xsfn_top", "xsfp_bottom": "xsfn_bottom", "xsap_top": "xsan_top",
          "xsap_bottom": "xsan_bottom", "xsbp_top": "xsbn_top", "xsbp_bottom": "xsbn_bottom"}
PORTS = ["inp", "inn", "xp", "xn", "outp", "outn", "vcmx", "vrefp", "vrefn", "p1", "p1b", "p1e", "p2", "p2b",
         "hold", "holdb", "sel1", "sel1b", "sel2", "sel2b", "sel3", "sel3b", "sel4", "sel4b", "vdd", "vss"]

# A vss track shields the input from the output and the plates, which the OTA holds while the input
# moves on
INNER_ORDER = ["tfp", "tap", "tbp", "outp", "vss", "inp"]
OUTER_ORDER = ["vss", "vdd", "p1", "p1b", "p2", "p2b", "hold", "holdb", "vrefp", "vrefn",
               "sel1b", "sel2", "sel3b", "sel4"]
RISERS = ["p1", "p1b", "vdd", "vss", "vcmx", "p1e", "p2", "p2b", "hold", "holdb", "vrefp", "vrefn"]

# Input switches by plate, named as in the schematic
INPUT_SWITCHES = {"tfp": "xsfp", "tap": "xsap", "tbp": "xsbp"}


def log(message):
    print(f"mdac: {message}", flush=True)


# Device cells

def device_cells():
    requests = {
        "cap_mim_m3_1_w11p03": ("cap_mim_m3_1", {"w": "11.03", "l": "11.03"}),
        "nfet_01v8_w5_l0p15_nf4": ("nfet_01v8", {"w": "5", "l": "0.15", "nf": 4, "guard": 1, "botc": 0}),
        "nfet_01v8_w9_l0p15_nf1": ("nfet_01v8", {"w": "9", "l": "0.15", "nf": 1, "guard": 1, "botc": 0}),
        "pfet_01v8_lvt_w10_l0p35_nf4": ("pfet_01v8_lvt", {"w": "10", "l": "0.35", "nf": 4, "guard": 1, "botc": 0}),
    }
    cells = kit.generate(requests, log=log)
    magic = cells["cap_mim_m3_1_w11p03"]
    capm = boxes(magic, CAPM)[0]
    shift = -(capm[0] + capm[2]) / 2

    # Trim the unit to its plate, without the kit's bottom-plate strip on met4
    # The strip sits beside the next unit's top plate, which would couple each plate to the summing
    # node by how many of its neighbours are active.
    unit = gdstk.Cell("mim_unit")
    for polygon in magic.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        layer = (polygon.layer, polygon.datatype)
        if layer == MET3:
            unit.add(gdstk.rectangle((capm[0] - 0.2 + shift, capm[1] - 0.2), (capm[2] + 0.2 + shift, capm[3] + 0.2),
                                     layer=MET3[0], datatype=MET3[1]))
            continue
        if layer in (MET4, VIA3) and x0 > capm[2]:
            continue
        unit.add(polygon.copy().translate(shift, 0))

    # Tie both plates of a dummy together on met4
    dummy = gdstk.Cell("mim_dummy")
    dummy.add(gdstk.Reference(magic, (shift, 0)))
    metal = boxes(magic, MET4)
    right = max(box[2] for box in metal)
    Drawing(dummy).rect(MET4, -TOP_PLATE, -TOP_PLATE, right + shift, TOP_PLATE)
    (_, _), (extent, _) = magic.bounding_box()
    return {"unit": unit, "dummy": dummy, "dummy_extent": extent + shift,
            "xmb": cells["nfet_01v8_w5_l0p15_nf4"], "dac_n": cells["nfet_01v8_w9_l0p15_nf1"],
            "dac_p": cells["pfet_01v8_lvt_w10_l0p35_nf4"]}


# Drawing with the met2 runs kept for a clash check

class Half:
    """The P half; the N half is its reflection about the axis, with the nets renamed."""

    def __init__(self):
        self.cell = gdstk.Cell("mdac_half")
        self.draw = Drawing(self.cell)
        self.labels = []
        self.runs = []

    def run(self, net, x, y0, y1):
        """Vertical met2 run."""
        y0, y1 = sorted((y0, y1))
        self.draw.rect(MET2, x - STUB_WIDTH / 2, y0, x + STUB_WIDTH / 2, y1)
        self.runs.append((net, x - STUB_WIDTH / 2, y0 - 0.2, x + STUB_WIDTH / 2, y1 + 0.2))

    def label(self, layer, net, x, y):
        self.labels.append((layer, net, x, y))


def check_runs(runs):
    for index, (net, x0, y0, x1, y1) in enumerate(runs):
        for other, a0, b0, a1, b1 in runs[index + 1:]:
            if other != net and x0 < a1 + 0.14 and a0 < x1 + 0.14 and y0 < b1 and b0 < y1:
                sys.exit(f"mdac: met2 runs of {net} and {other} meet near x {x0:.2f}, y {max(y0, b0):.2f}")


def joins(cell):
    """Heights of the source and drain joins in a transistor cell."""
    diff = boxes(cell, DIFF)[0]
    stripes = [box for box in boxes(cell, MET1) if box[1] < diff[3] and box[3] > diff[1]]
    return min(box[3] for box in stripes) - 0.3, max(box[1] for box in stripes) + 0.3


def fet(half, cell, x, y, drain, gate, source, body):
    """Upright transistor: source stripes joined on top, drain stripes at the bottom."""
    half.cell.add(gdstk.Reference(cell, (x, y)))
    draw = Drawing(half.cell)
    diff = boxes(cell, DIFF)[0]
    metal = boxes(cell, MET1)
    stripes = sorted((box for box in metal if box[1] < diff[3] and box[3] > diff[1]), key=lambda box: box[0])
    above = [box for box in metal if box[1] >= diff[3]]
    below = [box for box in metal if box[3] <= diff[1]]
    sources = [(box[0] + box[2]) / 2 for box in stripes[0::2]]
    drains = [(box[0] + box[2]) / 2 for box in stripes[1::2]]

    # Join the stripes on met2
    y_top, y_bottom = joins(cell)
    for xs, y_join in ((sources, y_top), (drains, y_bottom)):
        for stripe in xs:
            draw.via1(x + stripe, y + y_join, 0.13, 0.16)
        draw.rect(MET2, x + xs[0] - 0.13, y + y_join - 0.16, x + xs[-1] + 0.13, y + y_join + 0.16)

    # Join the gates, both rows when the kit alternates them
    gate_x = max(drains[-1], sources[0] + 0.65)
    gate_y0 = min(box[1] for box in above)
    gate_y1 = max(box[3] for box in above)
    draw.rect(MET1, x + min(box[0] for box in above), y + gate_y0,
              x + max(max(box[2] for box in above), gate_x + 0.16), y + gate_y1)
    if below:
        (x0, _), _ = cell.bounding_box()
        strap = x0 - 0.5
        low_y0 = min(box[1] for box in below)
        low_y1 = max(box[3] for box in below)
        draw.rect(MET1, x + strap, y + low_y0, x + max(box[2] for box in below), y + low_y1)
        draw.rect(MET1, x + strap, y + gate_y0, x + min(box[0] for box in above), y + gate_y1)
        draw.rect(MET1, x + strap, y + low_y0, x + strap + 0.26, y + gate_y1)
    draw.via1(x + gate_x, y + gate_y0 + 0.16)

    # Tap the guard ring at its top left corner
    ring = [box for box in boxes(cell, LI) if box[2] - box[0] > 1.0 and box[1] > 0]
    x0, y0, x1, y1 = max(ring, key=lambda box: box[1])
    body_x, body_y = x0 + 0.085, (y0 + y1) / 2
    draw.mcon(x + body_x, y + body_y)
    draw.via1(x + body_x, y + body_y)
    return {drain: (x + drains[0], y + y_bottom), source: (x + sources[0], y + y_top),
            gate: (x + gate_x, y + gate_y0 + 0.16), f"body:{body}": (x + body_x, y + body_y)}


def reflected_pins(drawn, x, y):
    """Pins of a switch cell placed at (x, y) upside down."""
    return {port: (layer, (x + x0, y - y1, x + x1, y - y0)) for port, (layer, (x0, y0, x1, y1)) in drawn.pins.items()}


# The capacitor array

def draw_array(half, cells):
    draw = half.draw
    log("placing 4 units and 8 dummies in the P half")

    # Place the units, mirroring the left column of dummies
    for column in range(6):
        x = column * COLUMN
        half.cell.add(gdstk.Reference(cells["dummy"], (x, ROW_DUMMY), rotation=math.pi if column == 0 else 0,
                                      x_reflection=column == 0))
        if column in (0, 5):
            half.cell.add(gdstk.Reference(cells["dummy"], (x, ROW_ACTIVE), rotation=math.pi if column == 0 else 0,
                                          x_reflection=column == 0))
        else:
            half.cell.add(gdstk.Reference(cells["unit"], (x, ROW_ACTIVE)))

    # Join the dummies on met4 and down to the axis shield
    for column in range(5):
        draw.rect(MET4, column * COLUMN, ROW_DUMMY - 3, (column + 1) * COLUMN, ROW_DUMMY + 3)
    for column in (0, 5):
        x = column * COLUMN
        draw.rect(MET4, x - 3, 0, x + 3, ROW_DUMMY)

    # Cover the active row with one summing-node sheet
    # The sheet spans every gap in the row, the two beside the end dummies too, so that each plate
    # edge sees the same fringe to it and Cf and Cs gain alike.
    sheet = (TOP_PLATE + SHEET_END, ROW_ACTIVE - PLATE - SHEET_OVERHANG,
             5 * COLUMN - TOP_PLATE - SHEET_END, ROW_ACTIVE + PLATE + SHEET_OVERHANG)
    draw.rect(MET4, *sheet)
    clearance = min(sheet[0] - TOP_PLATE, 5 * COLUMN - TOP_PLATE - sheet[2], sheet[1] - AXIS_SHIELD,
                    ROW_DUMMY - TOP_PLATE - sheet[3])
    if clearance < 0.4:
        sys.exit(f"mdac: the summing-node sheet comes {clearance:.2f} um from the dummies")

    # Bring each bottom plate up under the dummy above it
    leads = []
    for column, net in zip(range(1, 5), ("tfp", "tap", "tbp", "tfp")):
        x = column * COLUMN
        top = ROW_ACTIVE + PLATE
        draw.rect(MET3, x - 0.2, top - 0.2, x + 0.2, top + LEAD_RISE + 0.2)
        draw.via2(x, top + LEAD_RISE)
        leads.append((net, x, top + LEAD_RISE))
    return sheet, leads


# The switch bank

def draw_bank(half, cells, y_inner):
    """Switches in a row above the inner channel, pads facing the array."""
    items = [("boot", "bootstrap_w12", {"in": "inp", "out": "tfp", "clk": "p1", "clkb": "p1b"}),
             ("boot", "bootstrap_w6", {"in": "outp", "out": "tfp", "clk": "p2", "clkb": "p2b"}),
             ("boot", "bootstrap_w6", {"in": "inp", "out": "tap", "clk": "p1", "clkb": "p1b"}),
             ("boot", "bootstrap_w6", {"in": "outp", "out": "tap", "clk": "hold", "clkb": "holdb"}),
             ("fet", "dac_p", ("tap", "sel1b", "vrefp", "vrefp")),
             ("fet", "dac_n", ("tap", "sel2", "vrefn", "vss")),
             ("boot", "bootstrap_w6", {"in": "inp", "out": "tbp", "clk": "p1", "clkb": "p1b"}),
             ("boot", "bootstrap_w6", {"in": "outp", "out": "tbp", "clk": "hold", "clkb": "holdb"}),
             ("fet", "dac_p", ("tbp", "sel3b", "vrefp", "vrefp")),
             ("fet", "dac_n", ("tbp", "sel4", "vrefn", "vss"))]
    draw = half.draw
    drawn = {}
    inner, outer = [], []
    x = start = -cells["dummy_extent"]
    top = y_inner
    for kind, name, nets in items:
        if kind == "boot":
            if name not in drawn:
                drawn[name] = bootstrap.draw(name)
            cell = drawn[name]
            half.cell.add(gdstk.Reference(cell.cell, (x, y_inner + cell.height), x_reflection=True))
            pins = reflected_pins(cell, x, y_inner + cell.height)

            # Name the boost plates of the input switches, which the noise bench holds charged
            # Sign-off names an inner net of a flat extraction instance_net, so the labels take that form.
            if nets["clk"] == "p1":
                instance = INPUT_SWITCHES[nets["out"]]
                cx, cy = boost_centre(cell)
                half.label(MET4, f"{instance}_top", x + cx, y_inner + cell.height - cy)
                half.label(MET3, f"{instance}_bottom", x + cx, y_inner + cell.height - cy)
            for port, net in nets.items():
                layer, (x0, y0, x1, y1) = pins[port]
                centre = (x0 + x1) / 2
                if layer == MET3:
                    half_width = max((x1 - x0) / 2, 0.2)
                    draw.rect(MET3, centre - half_width, y_inner - 0.8, centre + half_width, y0 + 0.1)
                    draw.via2(centre, y_inner - 0.5)
                    inner.append((net, centre, y_inner - 0.5))
                else:
                    outer.append((net, centre, y1 - 0.3))

            # Reach the rails beside the cell, vss on the right and vdd on the left
            for port, side in (("vss", 1), ("vdd", -1)):
                layer, (x0, y0, x1, y1) = pins[port]
                end = x1 if side > 0 else x0
                reach = end + side * RAIL_REACH
                draw.rect(MET1, end, y0, end + side * (RAIL_REACH + 0.3), y1)
                draw.via1(reach, (y0 + y1) / 2)
                outer.append((port, reach, (y0 + y1) / 2))
            x += cell.width + CELL_GAP
            top = max(top, y_inner + cell.height)
        else:
            cell = cells[name]
            (x0, y0), (x1, y1) = cell.bounding_box()
            drain, gate, source, body = nets
            pins = fet(half, cell, x - x0, y_inner - y0, drain, gate, source, body)
            for net, (px, py) in pins.items():
                net = net.split(":")[-1]
                (inner if net == drain else outer).append((net, px, py))
            x += x1 - x0 + CELL_GAP
            top = max(top, y_inner + y1 - y0)
    log(f"placed {len(items)} switches in a bank {x - CELL_GAP - start:.1f} um wide")
    return start, x - CELL_GAP, top, inner, outer


def channel(half, pins, order, y_first, step, reach):
    """One met3 track a net, stepping away from y_first; met2 runs from each pin to its track."""
    draw = half.draw
    spans = {}
    for net, x, _ in pins:
        spans.setdefault(net, []).append(x)
    for net, xs in reach.items():
        spans.setdefault(net, []).extend(xs)
    tracks = {}
    for index, net in enumerate(order):
        if net not in spans:
            continue
        y = y_first + step * index * TRACK_PITCH
        tracks[net] = y
        xs = spans[net]
        draw.rect(MET3, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
    unknown = set(spans) - set(tracks)
    if unknown:
        sys.exit(f"mdac: no track for {sorted(unknown)}")
    for net, x, y in pins:
        half.run(net, x, y, tracks[net])
        draw.via2(x, tracks[net])
    return tracks


# The P half

def draw_half(cells, w2):
    half = Half()
    draw = half.draw
    sheet, leads = draw_array(half, cells)
    array_right = 5 * COLUMN + cells["dummy_extent"]
    array_left = -cells["dummy_extent"]

    # Place the bank above the inner channel
    y_channel = ROW_DUMMY + PLATE + CAPM_CLEARANCE
    y_inner = y_channel + (len(INNER_ORDER) - 1) * TRACK_PITCH + 1.8
    bank_left, bank_right, bank_top, inner, outer = draw_bank(half, cells, y_inner)

    # Set out the right side: the output drop, the switch column and the risers
    x_right0 = max(bank_right, array_right) + 2.0
    x_drop = x_right0 + 0.5
    x_column = x_right0 + 5.0
    xmb = cells["xmb"]
    (mx0, my0), (mx1, my1) = xmb.bounding_box()
    column_width = max(mx1 - mx0, w2.height)
    x_risers = [x_column + column_width + 2.0 + index * TRACK_PITCH for index in range(len(RISERS))]
    riser = dict(zip(RISERS, x_risers))
    x_edge = x_risers[-1] + 1.5
    x_left = min(bank_left, array_left) - 1.5 - RAIL_REACH

    # Route the inner channel: plate leads from below, pads and drains from above
    reach = {"inp": [x_left + 0.3], "outp": [x_edge - 0.3, x_drop], "vss": [x_left + 0.3, riser["vss"]]}
    inner_tracks = channel(half, inner + leads, INNER_ORDER, y_channel, 1, reach)
    draw.via2(riser["vss"], inner_tracks["vss"])
    for net in ("tfp", "tap", "tbp"):
        half.label(MET3, net, min(x for n, x, _ in inner + leads if n == net), inner_tracks[net])
    half.label(MET3, "inp", x_left + 0.1, inner_tracks["inp"])
    half.label(MET3, "outp", x_edge - 0.1, inner_tracks["outp"])

    # Route the outer channel: clocks, rails, references and DAC selects, to the left edge or the risers
    y_outer = bank_top + 1.2
    reach = {net: [x_left + 0.3] for net in ("sel1b", "sel2", "sel3b", "sel4")}
    reach.update({net: [riser[net]] for net in OUTER_ORDER if net in riser})
    outer_tracks = channel(half, outer, OUTER_ORDER, y_outer, 1, reach)
    for net in ("sel1b", "sel2", "sel3b", "sel4"):
        half.label(MET3, net, x_left + 0.1, outer_tracks[net])
    y_top = max(outer_tracks.values()) + 1.0

    # Run the risers from the top edge to the axis, where the reflection continues them
    for net, x in riser.items():
        half.run(net, x, -0.3, y_top)
        if net in outer_tracks:
            draw.via2(x, outer_tracks[net])
        half.label(MET2, net, x, y_top - 0.1)

    # Drop the output to the short at the axis
    half.run("outp", x_drop, DROP_END, inner_tracks["outp"])
    draw.via2(x_drop, inner_tracks["outp"])

    # Take the summing node on met5 from the sheet, up over the dummy column, to the switch and the edge
    # The short's cell reaches into this half, so the met5 passes 3 um above it.
    y_switch = max(ROW_ACTIVE, short_origin(w2) + 4.0)
    y_sheet = min(y_switch, sheet[3] - 1.0)
    via_xs = [sheet[2] - 1.0 - index * 1.6 for index in range(3)]
    for x in via_xs:
        draw.via4(x, y_sheet)
    x_jog = 5 * COLUMN
    draw.rect(MET5, via_xs[-1] - 0.8, y_sheet - 1.0, x_jog + 1.0, y_sheet + 1.0)
    draw.rect(MET5, x_jog - 1.0, y_sheet - 1.0, x_jog + 1.0, y_switch + 1.0)
    draw.rect(MET5, x_jog - 1.0, y_switch - 1.0, x_edge, y_switch + 1.0)
    half.label(MET5, "xp", x_edge - 0.1, y_switch)

    # Place the bottom-plate switch with its drain under the met5
    y_fet = y_switch - joins(xmb)[1]
    fet_pins = fet(half, xmb, x_column - mx0, y_fet, "xp", "p1e", "vcmx", "vss")
    drain_x, drain_y = fet_pins["xp"]
    draw.via2(drain_x, drain_y)
    draw.via3(drain_x, drain_y)
    draw.square(MET3, drain_x, drain_y, 0.3)
    draw.via4(drain_x, drain_y)
    level = y_fet + my1 + 0.8
    for net in ("vcmx", "p1e", "body:vss"):
        px, py = fet_pins[net]
        net = net.split(":")[-1]
        half.run(net, px, py, level)
        draw.via2(px, level)
        draw.via2(riser[net], level)
        draw.rect(MET3, px - 0.2, level - 0.2, riser[net] + 0.2, level + 0.2)
        level += TRACK_PITCH

    # Tie the dummy ring to the vss riser
    x = riser["vss"]
    y = ROW_DUMMY + 4.0
    draw.rect(MET4, 5 * COLUMN, y - 0.3, x + 0.2, y + 0.3)

    # Shield the output drop where the summing node crosses it
    draw.rect(MET4, x_drop - 1.5, y_switch - 1.5, x_drop + 1.5, y)
    draw.via3(x, y)
    draw.via2(x, y)
    draw.square(MET3, x, y, 0.3)

    check_runs(half.runs)
    return half, {"x_drop": x_drop, "x_column": x_column, "riser": riser, "array": (array_left, array_right)}


def boost_centre(cell):
    """Centre of a switch cell's boost capacitor, where both of its plates lie."""
    (x0, y0, x1, y1), = kit.boxes(cell.cell, kit.CAPM)
    return (x0 + x1) / 2, (y0 + y1) / 2


def short_origin(w2):
    """Where the turned short's pads straddle the axis."""
    centres = [(w2.pins[port][1][0] + w2.pins[port][1][2]) / 2 for port in ("in", "out")]
    return snap(sum(centres) / 2)


def draw_short(top, w2, layout):
    """The output short, turned so that its pads face the drops astride the axis, in above out."""
    draw = Drawing(top)
    x0 = layout["x_column"] + w2.height
    y0 = short_origin(w2)
    top.add(gdstk.Reference(w2.cell, (x0, y0), rotation=-math.pi / 2, x_reflection=True))
    pins = {}
    for port, (layer, (a, b, c, d)) in w2.pins.items():
        (p, q), (r, s) = [(x0 - y, y0 - x) for x, y in ((a, b), (c, d))]
        pins[port] = (layer, (min(p, r), min(q, s), max(p, r), max(q, s)))
    riser = layout["riser"]
    x_drop = layout["x_drop"]

    # Name the boost plates
    cx, cy = boost_centre(w2)
    for layer, net in ((MET4, "xrs_top"), (MET3, "xrs_bottom")):
        mark = kit.LABELS[layer]
        top.add(gdstk.Label(net, (snap(x0 - cy), snap(y0 - cx)), layer=mark[0], texttype=mark[1]))

    # Join the pads to the drops
    for port in ("in", "out"):
        layer, (a, b, c, d) = pins[port]
        y = (b + d) / 2
        if abs(y) < DROP_END + 0.2:
            sys.exit(f"mdac: the short's {port} pad sits {y:.2f} um from the axis")
        draw.rect(MET3, x_drop - 0.2, y - 0.2, c - 0.1, y + 0.2)
        draw.via2(x_drop, y)

    # Bring the clocks to their risers
    for port, net in (("clk", "p1"), ("clkb", "p1b")):
        layer, (a, b, c, d) = pins[port]
        y = (b + d) / 2
        draw.rect(MET2, a + 0.1, y - 0.14, c + 0.8, y + 0.14)
        draw.via2(c + 0.6, y)
        draw.rect(MET3, c + 0.6, y - 0.2, riser[net] + 0.2, y + 0.2)
        draw.via2(riser[net], y)

    # Bring the rails to their risers, vdd past the upper end and vss past the lower
    for port, side in (("vdd", 1), ("vss", -1)):
        layer, (a, b, c, d) = pins[port]
        x = (a + c) / 2
        end = d if side > 0 else b
        y = end + side * RAIL_REACH
        draw.rect(MET1, a, end, c, end + side * (RAIL_REACH + 0.3))
        draw.via1(x, y)
        draw.via2(x, y)
        draw.rect(MET3, x - 0.2, y - 0.2, riser[port] + 0.2, y + 0.2)
        draw.via2(riser[port], y)


def draw_axis(top, layout):
    """Shield between the rows, on met3 and met4, tied to the dummy columns."""
    draw = Drawing(top)
    left, right = layout["array"]
    draw.rect(MET3, left, -AXIS_SHIELD, right, AXIS_SHIELD)
    draw.rect(MET4, left, -AXIS_SHIELD, right, AXIS_SHIELD)
    for x in kit.frange(left + 1.0, right - 1.0, 2.0):
        draw.via3(x, 0)


# Extraction report

def couplings(path):
    """Wiring capacitance between each pair of nets of the merged extraction."""
    with open(path) as handle:
        elements = extract.read_netlist(handle.read())
    total = {}
    for element in elements:
        if element.name[0].upper() == "C":
            pair = frozenset(element.nodes)
            total[pair] = total.get(pair, 0.0) + extract.number(element.model)
    return total


def report(path):
    total = couplings(path)

    def coupling(a, b):
        return total.get(frozenset((a, b)), 0.0) * 1e15

    for side, own, other, outputs in (("xp", ("tfp", "tap", "tbp"), ("tfn", "tan", "tbn"), ("outp", "outn")),
                                      ("xn", ("tfn", "tan", "tbn"), ("tfp", "tap", "tbp"), ("outn", "outp"))):
        values = [coupling(side, net) for net in own]
        log(f"{side} to its own plates: {own[0]} {values[0]:.3f} fF, {own[1]} {values[1]:.3f} fF, "
            f"{own[2]} {values[2]:.3f} fF (Cs less Cf {values[1] + values[2] - values[0]:+.3f} fF)")
        values = [coupling(side, net) for net in other]
        log(f"{side} to the other plates: " + ", ".join(f"{net} {value:.3f} fF" for net, value in zip(other, values)))
        values = [coupling(side, net) for net in outputs]
        log(f"{side} to the outputs: " + ", ".join(f"{net} {value:.3f} fF" for net, value in zip(outputs, values)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--picture", help="also write a PNG of the layout here (doc/mdac_layout.png)")
    options = parser.parse_args()

    # Draw the devices and the P half
    cells = device_cells()
    w2 = bootstrap.draw("bootstrap_w2")
    half, layout = draw_half(cells, w2)

    # Reflect the half and add what sits on the axis
    top = gdstk.Cell("mdac")
    top.add(gdstk.Reference(half.cell, (0, 0)))
    top.add(gdstk.Reference(half.cell, (0, 0), x_reflection=True))
    draw_axis(top, layout)
    draw_short(top, w2, layout)

    # Label the ports and the plates on both sides
    done = set()
    for layer, net, x, y in half.labels:
        mark = kit.LABELS[layer]
        top.add(gdstk.Label(net, (snap(x), snap(y)), layer=mark[0], texttype=mark[1]))
        done.add(net)
        if net in MIRROR:
            top.add(gdstk.Label(MIRROR[net], (snap(x), snap(-y)), layer=mark[0], texttype=mark[1]))
            done.add(MIRROR[net])
    missing = [port for port in PORTS if port not in done]
    if missing:
        sys.exit(f"mdac: ports without a label: {missing}")

    # Write the library
    library = gdstk.Library("mdac")
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    log(f"wrote {os.path.relpath(OUTPUT, ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")

    # Extract and report the summing-node couplings
    log("extracting")
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "layout", "extract.py"), "mdac"], check=True)
    report(EXTRACTED)

    # Render the picture
    if options.picture:
        kit.picture(OUTPUT, options.picture, 800, 760)
        log(f"wrote {options.picture}")


if __name__ == "__main__":
    main()
