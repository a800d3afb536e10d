"""SKY130 layers, Magic's device generators and drawing helpers"""

import math
import os
import subprocess

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DEVICE_DIR = os.path.join(ROOT, "build", "layout_devices")

# Layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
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
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

GRID = 0.005

# Pictures are rendered with KLayout's Python module ($PYTHON_EXE)
PICTURE = """
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], int(sys.argv[3]), int(sys.argv[4]))
"""


def snap(value):
    return round(value / GRID) * GRID


def frange(start, stop, step):
    """Points step apart, centred in start..stop."""
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    first = snap(start + (stop - start - (count - 1) * step) / 2)
    return [first + index * step for index in range(max(count, 0))]


def generate(requests, log=print, folder=DEVICE_DIR):
    """Draw each device variant with Magic's kit procedures; requests maps name -> (device, params)."""
    os.makedirs(folder, exist_ok=True)
    missing = {name: value for name, value in requests.items()
               if not os.path.exists(os.path.join(folder, name + ".gds"))}
    if missing:
        script = ["proc make {name device params} {",
                  "  load $name",
                  "  set p [sky130::sky130_fd_pr__${device}_defaults]",
                  "  foreach {key value} $params { dict set p $key $value }",
                  "  sky130::sky130_fd_pr__${device}_draw $p",
                  "  gds write $name.gds",
                  "}"]
        for name, (device, params) in sorted(missing.items()):
            flat = " ".join(f"{key} {value}" for key, value in params.items())
            script.append(f"make {name} {device} {{{flat}}}")
        script.append("quit -noprompt")
        tcl = os.path.join(folder, f"generate_{os.getpid()}.tcl")
        with open(tcl, "w") as handle:
            handle.write("\n".join(script) + "\n")
        log(f"drawing {len(missing)} device variants in Magic")
        rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
        with open(tcl[:-4] + ".log", "w") as handle:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, os.path.basename(tcl)],
                           cwd=folder, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                           check=True, timeout=600)
    cells = {}
    for name in requests:
        path = os.path.join(folder, name + ".gds")
        if not os.path.exists(path):
            raise RuntimeError(f"Magic did not write {path}")
        cell = gdstk.read_gds(path).top_level()[0]
        cell.name = name
        cells[name] = cell
    return cells


def picture(gds, png, width, height):
    """Write a PNG of a layout."""
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, "-c", PICTURE, gds, png, str(width), str(height)], check=True)


def boxes(cell, layer):
    """Bounding boxes of a cell's own polygons on one layer."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


class Drawing:
    """Rectangles and vias on the grid, added to one cell."""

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

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))

    def mcon(self, x, y):
        self.square(MCON, x, y, 0.085)
        self.square(MET1, x, y, 0.16)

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

    def via4(self, x, y):
        self.square(VIA4, x, y, 0.4)
        self.square(MET4, x, y, 0.6)
        self.square(MET5, x, y, 0.72)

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
