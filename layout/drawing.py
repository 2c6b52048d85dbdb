import atexit
import os
import re
import shutil
import sys
import tempfile

os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path[:0] = [os.path.join(KIT, "libs.tech/klayout/python"),
                os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import pya

# The kit's PCell library writes and deletes fixed file names in the temporary
# folder while it loads, so two layout runs at once (parallel fault builds)
# remove each other's files. Each run loads it from a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pycells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: F401, E402, registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PRIMITIVES = os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# LAYERS
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
GDS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
       "TopMetal1": 126, "TopMetal2": 134, "Via1": 19, "Via2": 29, "Via3": 49,
       "Via4": 66, "TopVia1": 125, "TopVia2": 133}
VIAS = [  # name, size, space, lower enclosure, upper enclosure
    ("Via1", 0.19, 0.29, 0.05, 0.05),
    ("Via2", 0.19, 0.29, 0.05, 0.05),
    ("Via3", 0.19, 0.29, 0.05, 0.05),
    ("Via4", 0.19, 0.29, 0.05, 0.05),
    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    ("TopVia2", 0.90, 1.06, 0.50, 0.50),
]
VIA_NAMES = [via[0] for via in VIAS]
MOS_CELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
MIN_WIDTH = {"TopMetal1": 1.9, "TopMetal2": 2.0}   # TopMetal1 encloses TopVia2

# Worst-case sheet and via resistances of the kit's process specification (ohm)
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103}
VIA_OHM = {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0}
HALF_CURRENT = 0.61e-3

# FLOORPLAN
CAP_SPACE = 1.02        # TopMetal1 space less the cmim PCell's 0.31 um top plate inset on both sides
RESISTOR_SPACE = 0.82    # SalBlock space plus the rppd PCell's 0.2 um SalBlock on both sides
FEED_PITCH = 2.0        # rppd pieces of a feed string
LOW_BAND = 5.0          # strap below the peaking caps, for ties and the feed pads
RAIL = 1.0              # Metal3 base and vcas rails


def microns(value):
    value = value.lower()
    return float(value[:-1]) if value.endswith("u") else float(value) * 1e6


def parse(path):
    """Nets, model and sizes of every instance in the schematic, in um and as written."""
    devices = {}
    for line in open(path):
        line = line.split(";")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        device = {key: microns(params[key]) for key in ("w", "l") if key in params}
        device["text"] = {key: params[key] for key in ("w", "l") if key in params}
        device["params"] = params
        *device["nets"], device["model"] = [word for word in words[1:] if "=" not in word]
        devices[words[0].lower()] = device
    return devices


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.read(PRIMITIVES)
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.npn = self.layout.cell("npn13G2")
        self.pcells = {}

    def layer(self, name, purpose=0):
        return self.layout.layer(GDS[name], purpose)

    def rect(self, name, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(name)).insert(box)

    def label(self, name, text, x1, y1, x2, y2):
        self.rect(name, x1, y1, x2, y2)
        self.top.shapes(self.layer(name, 2)).insert(pya.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layer(name, 2)).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def via_array(self, index, x1, y1, x2, y2):
        """Fill a box with vias of one level, centred, at their minimum pitch."""
        name, size, space, lower, upper = VIAS[index]
        margin = max(lower, upper)
        counts = []
        for a, b in ((x1, x2), (y1, y2)):
            span = b - a - 2 * margin
            counts.append(max(1, int((span + space) // (size + space))))
        nx, ny = counts
        x0 = (x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2
        y0 = (y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.rect(name, x, y, x + size, y + size)

    def stack(self, x, y, low, high, width=1.0):
        """Square via stack centred at (x, y) from metal index low to high."""
        for index in range(low, high + 1):
            w = max(width, MIN_WIDTH.get(METALS[index], 0.0))
            self.rect(METALS[index], x - w / 2, y - w / 2, x + w / 2, y + w / 2)
        for index in range(low, high):
            w = width if index < 4 else 1.0
            self.via_array(index, x - w / 2, y - w / 2, x + w / 2, y + w / 2)

    def pcell(self, name, params, x, y):
        """Place a PCell of the kit, each variant made once, and return it."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(self.pcells[key].cell_index(), pya.DTrans(x, y)))
        return self.pcells[key]

    def cmim(self, device, x, y):
        """MIM with its lower left corner at (x, y)."""
        self.pcell("cmim", dict(device["text"]), x, y)

    def rppd(self, device, x, y):
        """rppd with its body's lower left corner at (x, y)."""
        self.pcell("rppd", dict(device["text"], b="0"), x, y)

    def mos(self, device, x, y):
        """MOS PCell of the device's model, with its w, l and ng as written, origin at (x, y)."""
        params = {key: device["params"][key] for key in ("w", "l", "ng") if key in device["params"]}
        self.pcell(MOS_CELLS[device["model"].lower()], params, x, y)

    def ptap(self, x, y):
        self.pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, y - 0.39)

    def name(self, name, text, x, y):
        """Text that names an inner net, so that extraction keeps the schematic's name for probes."""
        self.top.shapes(self.layer(name, 25)).insert(pya.DText(text, pya.DTrans(x, y)))

    def transistor(self, x, y):
        self.top.insert(pya.DCellInstArray(self.npn.cell_index(), pya.DTrans(x, y)))

    def write(self, path):
        for cell in list(self.layout.top_cells()):
            if cell.cell_index() != self.top.cell_index():
                self.layout.prune_cell(cell.cell_index(), -1)
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


# NPN13G2 CELL GEOMETRY (from sg13g2_pr.gds)
NPN_BOTTOM, NPN_TOP = -3.33, 3.78
BASE_Y = -1.13        # base strip centre


class Row:
    """One row of pair columns sharing a ground strap."""

    def __init__(self, drawing, devices, y0):
        self.d = drawing
        self.y0 = y0
        resistor = max(v["l"] for k, v in devices.items() if k.startswith("xre"))
        cap = max(v["l"] for k, v in devices.items() if k.startswith("xcpk"))
        self.strap_top = y0 + LOW_BAND + 1.2 + cap
        self.re_y = self.strap_top + 0.3
        self.landing = self.re_y + resistor + 1.6
        self.ce_y = self.landing + 1.0 + 1.0 - NPN_BOTTOM
        self.cb_y = self.ce_y + NPN_TOP + 0.6 - NPN_BOTTOM
        self.c_y = self.cb_y + 2.0
        self.top = self.cb_y + NPN_TOP
        self.base_y = self.ce_y + BASE_Y
        self.vcas_y = self.cb_y + BASE_Y

    def half(self, x, side, devices, cell, number):
        """Common-emitter half at x, its base exit on the side (-1 left, 1 right) away from the pair's axis."""
        d = self.d
        resistor = devices[f"xre{cell}_{number}"]
        peak = devices[f"xcpk{cell}_{number}"]

        # peaking cap on the strap, emitter resistor above it
        d.cmim(peak, x - peak["w"] / 2, self.y0 + LOW_BAND + 0.6)
        d.rppd(resistor, x - resistor["w"] / 2, self.re_y)

        # emitter node: resistor head, landing and cap top plate
        head = self.re_y + resistor["l"] + 0.28
        d.rect("Metal2", x - resistor["w"] / 2 + 0.02, head - 0.15, x + resistor["w"] / 2 - 0.02, head + 0.15)
        d.via_array(0, x - resistor["w"] / 2 + 0.02, head - 0.15, x + resistor["w"] / 2 - 0.02, head + 0.15)
        d.stack(x, self.landing, 1, 5, width=1.2)
        d.rect("Metal2", x - 0.4, head, x + 0.4, self.ce_y - 0.6)
        cap_top = self.y0 + LOW_BAND + 0.6 + peak["l"]
        d.rect("TopMetal1", x - 0.82, cap_top - 1.0, x + 0.82, self.landing + 0.95)
        d.name("Metal2", f"emit{cell}_{number}", x, self.ce_y - 2.5)

        d.transistor(x, self.ce_y)
        exit_to_rail(d, x, self.base_y, side)

        # collector pad, joined to the other half's by the mid bar
        d.rect("Metal1", x - 0.9, self.ce_y + 1.0, x + 0.9, self.ce_y + 2.4)
        d.via_array(0, x - 0.9, self.ce_y + 1.5, x + 0.9, self.ce_y + 2.4)

        # ground: resistor foot sits on the strap's Metal1
        d.rect("Metal1", x - resistor["w"] / 2 + 0.02, self.strap_top - 0.2, x + resistor["w"] / 2 - 0.02, self.re_y - 0.13)

    def pair(self, x, spacing, devices, cell, mid, halves):
        """Two halves mirrored about x, the common-base device centred above them."""
        d = self.d
        for side, half in zip((-1, 1), halves):
            self.half(x + side * spacing / 2, side, devices, cell, half)

        # mid node: both collectors to the emitter of the common-base device
        d.rect("Metal2", x - spacing / 2 - 0.9, self.ce_y + 1.5, x + spacing / 2 + 0.9, self.ce_y + 2.4)
        d.rect("Metal2", x - 0.5, self.ce_y + 2.0, x + 0.5, self.cb_y)
        d.name("Metal2", mid, x, (self.ce_y + self.cb_y) / 2)

        d.transistor(x, self.cb_y)
        exit_to_rail(d, x, self.vcas_y, 1)

        # collector stack to the top metal rail
        # Its pads are the smallest that hold four vias a level, because cell 1's tap has little capacitance to spare.
        d.rect("Metal1", x - 0.4, self.cb_y + 1.0, x + 0.4, self.c_y)
        d.stack(x, self.c_y, 0, 6, width=0.8)

    def strap(self, x1, x2, feeds, gaps):
        """Ground strap from x1 to x2 on Metal1 to Metal4, Metal5 under the caps; gaps are (left, right) between caps."""
        d = self.d
        y1, y2 = self.y0, self.strap_top
        for name in METALS[:4]:
            d.rect(name, x1, y1, x2, y2)
        d.rect("Metal5", x1, y1 + LOW_BAND, x2, y2)

        # via rows in the low band and between the caps tie the layers together
        for index in range(3):
            d.via_array(index, x1, y1 + 0.4, x2, y1 + LOW_BAND - 0.4)
        for left, right in gaps:
            for index in range(4):
                d.via_array(index, left, y1 + LOW_BAND + 0.4, right, y2 - 0.4)

        # substrate ties along the strap
        x = x1 + 1.5
        while x < x2 - 1.0:
            if all(abs(x - f) > 3.0 for f in feeds):
                d.ptap(x, y1 + LOW_BAND / 2)
            x += 6.0

        for f in feeds:
            d.label("Metal4", "gnd", f - 1.5, y1 + 0.5, f + 1.5, y1 + LOW_BAND - 0.5)


def exit_to_rail(d, x, y, side):
    """Base or vcas strip of a device at x out to a Metal3 rail at y, on one side."""
    near, far = x + side * 1.2, x + side * 2.3
    d.rect("Metal1", x + side * 0.9, y - 0.12, x + side * 1.3, y + 0.12)
    box = (min(near, far), y - 0.5, max(near, far), y + 0.5)
    d.rect("Metal1", *box)
    d.rect("Metal2", *box)
    d.via_array(0, *box)
    d.via_array(1, *box)


def ground_drop(d, boxes, feet, pins, grid=1.0, current=HALF_CURRENT):
    """Worst half's static ground drop, solved as a resistor grid of the drawn strap.

    The strap (boxes) is cut into squares of the grid on Metal1 to Metal4. A
    square's own metal sets its sheet conductance to its neighbours, the vias drawn
    inside it join the layers, every half sinks its current into Metal1 along its
    resistor's foot, and the Metal4 under every gnd pin is held at 0 V.
    """
    dbu = d.layout.dbu
    x1 = min(b[0] for b in boxes)
    y1 = min(b[1] for b in boxes)
    nx = int(np.ceil((max(b[2] for b in boxes) - x1) / grid))
    ny = int(np.ceil((max(b[3] for b in boxes) - y1) / grid))
    clip = pya.Region()
    for box in boxes:
        clip.insert(pya.DBox(*box).to_itype(dbu))

    def raster(name):
        region = pya.Region(d.top.begin_shapes_rec(d.layer(name))) & clip
        pixels = region.rasterize(pya.DPoint(x1, y1).to_itype(dbu), pya.DVector(grid, grid).to_itype(dbu), nx, ny)
        return np.array(pixels).T * dbu * dbu

    fill = [raster(name) / grid ** 2 > 0.5 for name in METALS[:4]]
    vias = [raster(name) / 0.19 ** 2 for name in VIA_NAMES[:3]]

    def node(k, i, j):
        return (k * nx + i) * ny + j

    edges = []
    for k, name in enumerate(METALS[:4]):
        for i in range(nx):
            for j in range(ny):
                if i + 1 < nx and fill[k][i, j] and fill[k][i + 1, j]:
                    edges.append((node(k, i, j), node(k, i + 1, j), 1 / SHEET[name]))
                if j + 1 < ny and fill[k][i, j] and fill[k][i, j + 1]:
                    edges.append((node(k, i, j), node(k, i, j + 1), 1 / SHEET[name]))
    for k in range(3):
        for i, j in zip(*np.nonzero(vias[k] > 0.5)):
            edges.append((node(k, i, j), node(k + 1, i, j), round(vias[k][i, j]) / VIA_OHM[VIA_NAMES[k]]))

    size = 4 * nx * ny
    sink = np.zeros(size)
    foot_nodes = []
    for x_left, x_right, y_top in feet:
        j = min(ny - 1, int((y_top - y1) / grid - 0.5))
        nodes = [node(0, i, j) for i in range(nx) if x_left <= x1 + (i + 0.5) * grid <= x_right]
        sink[nodes] += current / len(nodes)
        foot_nodes.append(nodes)
    fixed = np.zeros(size, bool)
    for px1, py1, px2, py2 in pins:
        for i in range(nx):
            for j in range(ny):
                if px1 <= x1 + (i + 0.5) * grid <= px2 and py1 <= y1 + (j + 0.5) * grid <= py2 and fill[3][i, j]:
                    fixed[node(3, i, j)] = True

    # conjugate gradients on the grounded Laplacian, held nodes removed
    a, b, g = (np.array(column) for column in zip(*edges))
    a, b = a.astype(int), b.astype(int)
    diagonal = np.bincount(a, g, size) + np.bincount(b, g, size)
    live = (diagonal > 0) & ~fixed

    def apply(v):
        v = np.where(live, v, 0.0)
        out = diagonal * v - np.bincount(a, g * v[b], size) - np.bincount(b, g * v[a], size)
        return np.where(live, out, 0.0)

    volts = np.zeros(size)
    residual = np.where(live, sink, 0.0)
    direction = residual / np.where(live, diagonal, 1.0)
    z = direction.copy()
    rz = residual @ z
    for _ in range(20000):
        q = apply(direction)
        step = rz / (direction @ q)
        volts += step * direction
        residual -= step * q
        if np.abs(residual).max() < 1e-12:
            break
        z = residual / np.where(live, diagonal, 1.0)
        rz, previous = residual @ z, rz
        direction = z + (rz / previous) * direction
    else:
        raise SystemExit("ground drop: the strap's resistor grid did not converge")
    drops = [float(np.mean(volts[nodes])) for nodes in foot_nodes]
    worst = int(np.argmax(drops))
    return drops[worst], worst


def pairs_of(devices, cell):
    """Mid net and the two halves' numbers of every common-base device of a cell, in order."""
    pairs = []
    numbers = sorted(int(m.group(1)) for m in (re.match(rf"xcb{cell}_(\d+)$", k) for k in devices) if m)
    for number in numbers:
        mid = devices[f"xcb{cell}_{number}"]["nets"][2]
        halves = sorted(int(k.split("_")[1]) for k, v in devices.items()
                        if re.match(rf"xce{cell}_\d+$", k) and v["nets"][0] == mid)
        if len(halves) != 2:
            raise SystemExit(f"{mid} has {len(halves)} common-emitter halves, a pair needs two")
        pairs.append((mid, halves))
    return pairs


# MOS ROWS AND ROUTING CHANNEL
BASE = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}
LINE_GAP = 0.7
MOS_GAP = 0.8              # diffusion space between the NMOS pieces of a row


def base(d, name, x1, y1, x2, y2):
    layer = d.layout.layer(*BASE[name])
    d.top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def contact(d, x, y):
    base(d, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def geometry(cell, d):
    """Metal1 columns and gate strips of a MOS PCell, left to right."""
    columns = sorted((s.dbox.left, s.dbox.right) for s in cell.each_shape(d.layer("Metal1")))
    strips = sorted((s.dbox.left, s.dbox.right) for s in cell.each_shape(d.layout.layer(*BASE["GatPoly"])))
    return columns, strips


def um(value):
    return f"{value:.4g}u"


class Channel:
    """Vertical Metal3 lines left of the blocks, one a net, joined to the bars that reach them."""

    def __init__(self, d, nets, widths):
        self.d = d
        self.x = {}
        self.width = {}
        x = 0.0
        for net in nets:
            width = widths.get(net, 0.6)
            self.x[net] = x + width / 2
            self.width[net] = width
            x += width + LINE_GAP
        self.right = x + 1.0
        self.span = {net: [] for net in nets}

    def join(self, net, layer, y1, y2, x_end):
        """Extend a bar on Metal1 or Metal2 from the line of its net to x_end, with a via stack at the line."""
        d = self.d
        x = self.x[net]
        width = self.width[net]
        d.rect(layer, x - width / 2, y1, x_end, y2)
        low = 0 if layer == "Metal1" else 1
        height = y2 - y1
        d.rect("Metal2", x - width / 2, y1, x + width / 2, y2)
        d.rect("Metal3", x - width / 2, y1, x + width / 2, y2)
        for index in range(low, 2):
            d.via_array(index, x - width / 2, y1, x + width / 2, y2)
        if height < 0.29:
            raise SystemExit(f"{net} bar too narrow for its via stack")
        self.span[net].append((y1, y2))

    def draw(self, labels):
        d = self.d
        for net, spans in self.span.items():
            if not spans:
                continue
            y1 = min(s[0] for s in spans)
            y2 = max(s[1] for s in spans)
            x, width = self.x[net], self.width[net]
            if net in labels:
                y1 -= 3.0
                d.label("Metal3", net, x - width / 2, y1, x + width / 2, y1 + 2.0)
            else:
                d.name("Metal3", net, x, (y1 + y2) / 2)
            d.rect("Metal3", x - width / 2, y1, x + width / 2, y2)


class MosRow:
    """MOS pieces side by side that share source and gate, at most one drain net other than the gate."""

    def __init__(self, d, devices, pieces, x0, y, hs=0.6, hd=0.6, tap=True):
        self.d = d
        first = devices[pieces[0][0]]
        self.source, self.gate = first["nets"][2], first["nets"][1]
        self.pmos = "pmos" in first["model"]
        self.drains = {devices[name]["nets"][0] for name, _ in pieces} - {self.gate}
        if len(self.drains) > 1:
            raise SystemExit(f"a row holds one drain net besides its gate, not {sorted(self.drains)}")
        self.y, self.x0, self.hs, self.hd = y, x0, hs, hd
        self.width = None
        x = x0 + (2.6 if self.pmos else 0.0)
        self.taps = [x0 + 0.8] if self.pmos else []
        self.columns = {name: [] for name, _ in pieces}
        for name, fingers in pieces:
            device = devices[name]
            total = int(device["params"].get("ng", "1"))
            finger = device["w"] / total
            if self.width is None:
                self.width = finger
            elif abs(self.width - finger) > 1e-6:
                raise SystemExit(f"{name}: fingers of {finger} um in a row of {self.width} um")
            params = {"w": um(finger * fingers), "l": device["text"]["l"], "ng": str(fingers)}
            cell = d.pcell("pmosHV" if self.pmos else "nmosHV", params, x, y)
            columns, strips = geometry(cell, d)
            self.wire(x, columns, strips, diode=device["nets"][0] == self.gate)
            self.columns[name] += [(x + (a + b) / 2) for a, b in columns[0::2]]
            x += columns[-1][1] + 0.07
            if self.pmos:
                self.taps.append(x + 0.8)
                x += 2.6
            else:
                x += MOS_GAP
        self.right = x - (0.0 if self.pmos else MOS_GAP)

        # wells, taps and the thick-oxide marker over the whole row
        w = self.width
        if self.pmos:
            for tap in self.taps:
                d.pcell("ntap1", {"w": "1u", "l": um(w)}, tap, y)
                d.rect("Metal1", tap + 0.08, y - 0.6, tap + 0.92, y + 0.2)
            base(d, "NWell", x0, y - 0.62, self.right, y + w + 0.72)
            base(d, "ThickGateOx", x0, y - 0.62, self.right, y + w + 0.72)
        else:
            base(d, "ThickGateOx", x0 - 0.27, y - 0.52, self.right + 0.27, y + w + 0.72)
            # An NMOS whose source is not gnd gets no tap under its source bar, which the tap would short.
            if tap:
                d.pcell("ptap1", {"w": um(self.right - x0), "l": "0.78u"}, x0, y - 0.6 - hs - 0.5)
        d.rect("Metal1", x0, y - 0.6 - hs, self.right, y - 0.6)
        if hs > 1.0:
            for index, name in enumerate(("Metal2", "Metal3")):
                d.rect(name, x0, y - 0.6 - hs, self.right, y - 0.6)
                d.via_array(index, x0, y - 0.6 - hs, self.right, y - 0.6)
        d.rect("Metal1", x0, y + w + 0.25, self.right, y + w + 0.65)
        if self.drains:
            d.rect("Metal2", x0, y + w + 1.0, self.right, y + w + 1.0 + hd)
        self.bottom = y - 0.6 - hs - (0.53 if not self.pmos else 0.0)
        self.top = y + w + (1.0 + hd if self.drains else 0.72)

    def wire(self, x, columns, strips, diode):
        d, y, w = self.d, self.y, self.width

        # gate strips joined by a poly bar above the diffusion
        base(d, "GatPoly", x + strips[0][0], y + w + 0.1, x + strips[-1][1], y + w + 0.58)
        for a, b in strips:
            contact(d, x + (a + b) / 2, y + w + 0.38)

        # sources down to the source bar
        for a, b in columns[0::2]:
            d.rect("Metal1", x + a, y - 0.6, x + b, y)

        # drains up on Metal2, to the gate bar for a diode
        top = y + w + (0.65 if diode else 1.0 + self.hd)
        for a, b in columns[1::2]:
            centre = x + (a + b) / 2
            d.rect("Metal1", centre - 0.105, y, centre + 0.105, y + w)
            d.via_array(0, centre - 0.105, y, centre + 0.105, y + w)
            d.rect("Metal2", centre - 0.145, y, centre + 0.145, top)
            if diode:
                d.via_array(0, centre - 0.145, y + w + 0.25, centre + 0.145, y + w + 0.65)

    def join(self, channel):
        y, w = self.y, self.width
        channel.join(self.source, "Metal1", y - 0.6 - self.hs, y - 0.6, self.x0)
        if self.hs > 1.0:
            self.d.rect("Metal2", channel.x[self.source], y - 0.6 - self.hs, self.x0, y - 0.6)
        channel.join(self.gate, "Metal1", y + w + 0.25, y + w + 0.65, self.x0)
        for net in self.drains:
            if net in channel.x:
                channel.join(net, "Metal2", y + w + 1.0, y + w + 1.0 + self.hd, self.x0)

    def source_drop(self, current, feed_x, sheet):
        """Source-bar potential at every source column, fed at feed_x, current shared by the columns."""
        columns = sorted((x, name) for name, xs in self.columns.items() for x in xs)
        share = current / len(columns)
        volts, flowing, last = {}, current, feed_x
        running = 0.0
        for x, name in columns:
            running += flowing * sheet * (x - last) / self.hs
            volts.setdefault(name, []).append(running)
            flowing -= share
            last = x
        return {name: float(np.mean(v)) for name, v in volts.items()}
